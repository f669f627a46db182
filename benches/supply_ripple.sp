timber-twostep ten mid-scale conversions under supply ripple, gain word preloaded

* 30 mV peak-to-peak square ripple at 37 MHz with 1 ns edges in series with vdd
.param t_release=300n preload=1 ripple=30m
.include $ROOT/benches/ripple_words.inc
.include $ROOT/circuits/adc_core.spice
.include $ROOT/benches/converter.inc

* MID-SCALE INPUT AT THE CENTRE OF CODE 512
* The CMFB is preset in reset, so the ten conversions start with the first one.
.param count=10 warmup=0 vmid={(512+0.5-512)*1.6/1024/2}
.csparam stim_count={count} stim_skip={warmup}
vinp_source inp_source 0 pwl(0 0 {ramp} {0.6+vmid})
rinp inp_source vinp 50
vinn_source inn_source 0 pwl(0 0 {ramp} {0.6-vmid})
rinn inn_source vinn 50

.control
set num_threads=1
save vdd
* Steps of at most 0.4 ns: with the amplifier's bias filter, 0.5 ns steps stopped on a too small
* time step at 782 ns at ss_cold.
tran 0.5n 2370n 0 0.4n
wrdata supply.txt v(vdd)
eprvcd rst_n cal_done valid sample_top over_range word_error
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9
+ d1_0 d1_1 d1_2 d1_3 d1_4 d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6
+ gain_word0 gain_word1 gain_word2 gain_word3 gain_word4
+ gain_word5 gain_word6 gain_word7 gain_word8 gain_word9 > codes.vcd
echo count $&stim_count > stimulus.txt
echo skip $&stim_skip >> stimulus.txt
.endc
.end
