timber-twostep power-up, calibration and 16 conversions of a full-scale tone

.param t_release=300n preload=0 ripple=0
.func corner_word() {0}
.include $ROOT/circuits/adc_core.spice
.include $ROOT/benches/converter.inc

* TONE AT 7/16 OF THE SAMPLE RATE
* 0.78 V differential amplitude, 0.2 dB below full scale
.param tone=2.1875meg amplitude=0.78 count=16
.csparam stim_tone={tone} stim_count={count}
vinp_source inp_source 0 sin(0.6 {amplitude/2} {tone} 0 0 0)
rinp inp_source vinp 50
vinn_source inn_source 0 sin(0.6 {-amplitude/2} {tone} 0 0 0)
rinn inn_source vinn 50

.control
set num_threads=1
save vdd
tran 0.5n 4850n
eprvcd rst_n cal_done valid sample_top over_range word_error
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9
+ d1_0 d1_1 d1_2 d1_3 d1_4 d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6
+ gain_word0 gain_word1 gain_word2 gain_word3 gain_word4
+ gain_word5 gain_word6 gain_word7 gain_word8 gain_word9 > codes.vcd
echo tone $&stim_tone > stimulus.txt
echo count $&stim_count >> stimulus.txt
.endc
.end
