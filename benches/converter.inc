* timber-twostep converter harness: supplies, references, clock, controller

* Decks set t_release, preload and ripple, and define corner_word().

* Looser tolerances here alone: reltol=1e-3 and chgtol=1e-13 give every code of reltol=1e-4 in a
* whole calibrate_dc at each corner, with the gain word one count lower at tt, ss_cold and ff_hot
* (make solver-check at cdc4a79; the codes of the CI run R19 also equal those of the reltol=1e-4
* runs of the check at abeda52, the same circuit). reltol=1e-4 with chgtol=1e-13 gave every code and word of
* reltol=1e-4 (make solver-check at abeda52), but the whole CI then took 220 CPU minutes, past its
* bound of 200. The block benches lose their operating point at ss_cold at reltol=1e-3, and
* chgtol=1e-12 stopped on a too small time step.
.options reltol=1e-3 chgtol=1e-13
.param half={vdd/2}
.param ramp=200n
.param ripple_period={1/37meg}

* SUPPLY WITH RIPPLE
vsupply vdd_source 0 pwl(0 0 {ramp} {vdd})
vripple vdd_ripple vdd_source pulse({-ripple/2} {ripple/2} 0 1n 1n {ripple_period/2-1n} {ripple_period})
rvdd vdd_ripple vdd_wire 0.5
lvdd vdd_wire vdd 1n

* REFERENCES AND BIAS
vrefp_source refp_source 0 pwl(0 0 {ramp} 1.0)
rrefp refp_source refp_wire 1
lrefp refp_wire vrefp 1n
vrefn_source refn_source 0 pwl(0 0 {ramp} 0.2)
rrefn refn_source refn_wire 1
lrefn refn_wire vrefn 1n
vcm_source cm_source 0 pwl(0 0 {ramp} 0.6)
rcm cm_source vcm 50
vocm_source ocm_source 0 pwl(0 0 {ramp} 0.53)
rocm ocm_source vocm 50
iibias vdd ibias pwl(0 0 {ramp} 20u)
ribias vdd ibias 1meg
cibias vdd ibias 1p

* CLOCK AND STATIC CONTROLS
* rising clock edges cross half supply at 5.05 ns + n 10 ns
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 {t_release} 0 {t_release+100p} {vdd})
rrst rst_source rst_level 50
vpreload preload_source 0 {preload*vdd}
rpreload preload_source preload_level 50
vlow low_source 0 0
rlow low_source low_level 50

* preloaded gain word, one level per bit
* corner_word() is the deck's; a behavioural source because it may read temper
bword word_value 0 v = corner_word()
bword0 word_level0 0 v = {vdd}*(floor(v(word_value)/1)-2*floor(v(word_value)/2))
bword1 word_level1 0 v = {vdd}*(floor(v(word_value)/2)-2*floor(v(word_value)/4))
bword2 word_level2 0 v = {vdd}*(floor(v(word_value)/4)-2*floor(v(word_value)/8))
bword3 word_level3 0 v = {vdd}*(floor(v(word_value)/8)-2*floor(v(word_value)/16))
bword4 word_level4 0 v = {vdd}*(floor(v(word_value)/16)-2*floor(v(word_value)/32))
bword5 word_level5 0 v = {vdd}*(floor(v(word_value)/32)-2*floor(v(word_value)/64))
bword6 word_level6 0 v = {vdd}*(floor(v(word_value)/64)-2*floor(v(word_value)/128))
bword7 word_level7 0 v = {vdd}*(floor(v(word_value)/128)-2*floor(v(word_value)/256))
bword8 word_level8 0 v = {vdd}*(floor(v(word_value)/256)-2*floor(v(word_value)/512))
bword9 word_level9 0 v = {vdd}*(floor(v(word_value)/512)-2*floor(v(word_value)/1024))

* CONTROLLER
abridge_in [clk rst_level decision preload_level low_level
+ word_level0 word_level1 word_level2 word_level3 word_level4
+ word_level5 word_level6 word_level7 word_level8 word_level9]
+ [clk_d rst_n decision_d preload_d low_d
+ word_in0 word_in1 word_in2 word_in3 word_in4
+ word_in5 word_in6 word_in7 word_in8 word_in9] bridge_in
.model bridge_in adc_bridge in_low={half} in_high={half} rise_delay=10p fall_delay=10p

* pins run from the most significant bit of each vector down
acontroller
+ [word_in9 word_in8 word_in7 word_in6 word_in5 word_in4 word_in3 word_in2 word_in1 word_in0
+  low_d low_d preload_d decision_d rst_n clk_d]
+ [data6 data5 data4 data3 data2 data1 data0 dither_n1 dither_n0
+  dither_p1 dither_p0 fcode6 fcode5 fcode4 fcode3 fcode2 fcode1 fcode0
+  track refresh connect reset select enable dummy_step
+  code4 code3 code2 code1 code0 sample_top sample
+  preset d2_6 d2_5 d2_4 d2_3 d2_2 d2_1 d2_0 d1_4 d1_3 d1_2 d1_1 d1_0
+  word_error over_range gain_word9 gain_word8 gain_word7 gain_word6
+  gain_word5 gain_word4 gain_word3 gain_word2 gain_word1 gain_word0
+  cal_done valid data9 data8 data7] controller
.model controller d_cosim simulation="$ROOT/build/cosim/adc_cosim.so" delay=200p

* Control lines leave the logic as standard-cell outputs would, with 100 ps edges.
abridge_out
+ [sample sample_top code4 code3 code2 code1 code0 dummy_step enable select
+  reset connect refresh preset track fcode6 fcode5 fcode4 fcode3 fcode2 fcode1 fcode0
+  dither_p1 dither_p0 dither_n1 dither_n0]
+ [a_sample a_sample_top a_code4 a_code3 a_code2 a_code1 a_code0 a_dummy_step
+  a_enable a_select a_reset a_connect a_refresh a_preset a_track
+  a_fcode6 a_fcode5 a_fcode4 a_fcode3 a_fcode2 a_fcode1 a_fcode0
+  a_dither_p1 a_dither_p0 a_dither_n1 a_dither_n0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* ANALOG CORE
xcore vinp vinn vrefp vrefn vcm vocm ibias clk
+ a_sample a_sample_top a_code4 a_code3 a_code2 a_code1 a_code0 a_dummy_step
+ a_enable a_select a_reset a_connect a_refresh a_preset
+ a_track a_fcode6 a_fcode5 a_fcode4 a_fcode3 a_fcode2 a_fcode1 a_fcode0
+ a_dither_p1 a_dither_p0 a_dither_n1 a_dither_n0 decision vdd 0 adc_core
