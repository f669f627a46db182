timber-twostep power-up, calibration and eight DC inputs

.param t_release=300n preload=0 ripple=0
.func corner_word() {0}
.include $ROOT/circuits/adc_core.spice
.include $ROOT/benches/converter.inc

* DC INPUTS AT CODE CENTRES
* 40 to 980 across full scale, then large residues of both signs: 380 and 700 (+12.5 LSB from
* the coarse cell's centre), 221 (2.5 LSB below a coarse threshold) and 802 (2.5 LSB above one)
.param lsb={1.6/1024}
.param code1=40 code2=360 code3=660 code4=980 code5=380 code6=700 code7=221 code8=802
* one conversion a level, changed while the TGs are open
.param t1=1745n t2=1945n t3=2145n t4=2345n t5=2545n t6=2745n t7=2945n t8=3145n
.param v1={(code1+0.5-512)*lsb/2} v2={(code2+0.5-512)*lsb/2}
.param v3={(code3+0.5-512)*lsb/2} v4={(code4+0.5-512)*lsb/2}
.param v5={(code5+0.5-512)*lsb/2} v6={(code6+0.5-512)*lsb/2}
.param v7={(code7+0.5-512)*lsb/2} v8={(code8+0.5-512)*lsb/2}
.csparam stim_code1={code1} stim_code2={code2} stim_code3={code3} stim_code4={code4}
.csparam stim_code5={code5} stim_code6={code6} stim_code7={code7} stim_code8={code8}
.csparam stim_t1={t1} stim_t2={t2} stim_t3={t3} stim_t4={t4}
.csparam stim_t5={t5} stim_t6={t6} stim_t7={t7} stim_t8={t8}
vinp_source inp_source 0 pwl(0 0 {ramp} {0.6+v1} {t1} {0.6+v1} {t1+1n} {0.6+v2}
+ {t2} {0.6+v2} {t2+1n} {0.6+v3} {t3} {0.6+v3} {t3+1n} {0.6+v4}
+ {t4} {0.6+v4} {t4+1n} {0.6+v5} {t5} {0.6+v5} {t5+1n} {0.6+v6}
+ {t6} {0.6+v6} {t6+1n} {0.6+v7} {t7} {0.6+v7} {t7+1n} {0.6+v8})
rinp inp_source vinp 50
vinn_source inn_source 0 pwl(0 0 {ramp} {0.6-v1} {t1} {0.6-v1} {t1+1n} {0.6-v2}
+ {t2} {0.6-v2} {t2+1n} {0.6-v3} {t3} {0.6-v3} {t3+1n} {0.6-v4}
+ {t4} {0.6-v4} {t4+1n} {0.6-v5} {t5} {0.6-v5} {t5+1n} {0.6-v6}
+ {t6} {0.6-v6} {t6+1n} {0.6-v7} {t7} {0.6-v7} {t7+1n} {0.6-v8})
rinn inn_source vinn 50

.control
set num_threads=1
save vdd vrefp vrefn vcm vocm ibias i(vsupply) i(vrefp_source) i(vrefn_source) i(vcm_source) i(vocm_source)
* Steps of at most 0.4 ns: with the amplifier's bias filter, 0.5 ns steps stopped on a too small
* time step at 461 ns at ss_cold, at no cost in CPU time.
tran 0.5n 3250n 0 0.4n

* ANALOG POWER WHILE CONVERTING
let p_core = v(vdd)*(-i(vsupply)) + v(vrefp)*(-i(vrefp_source)) + v(vrefn)*(-i(vrefn_source))
let p_bias = v(vcm)*(-i(vcm_source)) + v(vocm)*(-i(vocm_source)) + v(vdd)*20u
let p_total = p_core + p_bias
let analog_power_mw = -1
meas tran p_average avg p_total from=1650n to=2450n
let analog_power_mw = p_average*1e3
echo "analog_power_mw = $&analog_power_mw"

* REFERENCE AT THE CLOCK EDGES
* spread of vrefp - vrefn at the comparator's rising clock edges over the first four DC conversions
let reference = v(vrefp) - v(vrefn)
let ref_low = 10
let ref_high = -10
let edge_count = 0
while edge_count < 80
  let edge_time = 1655.05n + edge_count * 10n
  let ref_at = -10
  meas tran ref_at find reference at=$&edge_time
  if ref_at < 0
    echo "no reference value at $&edge_time"
    quit 1
  end
  if ref_at < ref_low
    let ref_low = ref_at
  end
  if ref_at > ref_high
    let ref_high = ref_at
  end
  let edge_count = edge_count + 1
end
let ref_spread_mv = (ref_high - ref_low) * 1e3
echo "ref_spread_mv = $&ref_spread_mv"

* CODES AND STIMULUS FOR THE REPORT
eprvcd rst_n cal_done valid sample_top over_range word_error
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9
+ d1_0 d1_1 d1_2 d1_3 d1_4 d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6
+ gain_word0 gain_word1 gain_word2 gain_word3 gain_word4
+ gain_word5 gain_word6 gain_word7 gain_word8 gain_word9 > codes.vcd
echo level 0 $&stim_t1 $&stim_code1 > stimulus.txt
echo level $&stim_t1 $&stim_t2 $&stim_code2 >> stimulus.txt
echo level $&stim_t2 $&stim_t3 $&stim_code3 >> stimulus.txt
echo level $&stim_t3 $&stim_t4 $&stim_code4 >> stimulus.txt
echo level $&stim_t4 $&stim_t5 $&stim_code5 >> stimulus.txt
echo level $&stim_t5 $&stim_t6 $&stim_code6 >> stimulus.txt
echo level $&stim_t6 $&stim_t7 $&stim_code7 >> stimulus.txt
echo level $&stim_t7 $&stim_t8 $&stim_code8 >> stimulus.txt
.endc
.end
