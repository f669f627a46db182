cosim smoke test of the adc_controller through d_cosim

.param vdd=1.2
.param half={vdd/2}

* CLOCK AND RESET
* Rising edges cross half supply at 5.05 ns + n 10 ns. Reset is released at
* 52.05 ns, so edge 1 of the controller is at 55.05 ns.
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 52n 0 52.1n {vdd})
rrst rst_source rst_n 50
vlow low_source 0 0
rlow low_source low 50

* DECISION PATTERN
* High through the level-15 calibration frames (0, 3, 4, 7) and low through the
* level-16 ones, so every D2 is 127 or 0 and W = 4 * 127 = 508.
* Conversion 1 then reads coarse bits 4 to 0 at 1415.05 ns to 1455.05 ns. The
* decision crosses half supply 150 ps after the first two of these edges and
* 150 ps before the next two, so D1 = 01100 only if every edge takes the level
* held just before it.
* Fine bits 6 to 0 read at 1515.05 ns to 1575.05 ns are 1110011 (D2 = 115).
vdecision decision_source 0 pwl(
+ 0 0 50n 0 50.1n {vdd} 220n {vdd} 220.1n 0
+ 540n 0 540.1n {vdd} 860n {vdd} 860.1n 0
+ 1180n 0 1180.1n {vdd} 1340n {vdd} 1340.1n 0
+ 1415.15n 0 1415.25n {vdd} 1425.15n {vdd} 1425.25n 0
+ 1434.85n 0 1434.95n {vdd} 1444.85n {vdd} 1444.95n 0
+ 1510n 0 1510.1n {vdd} 1540n {vdd} 1540.1n 0
+ 1560n 0 1560.1n {vdd} 1580n {vdd} 1580.1n 0)
rdecision decision_source decision 50

* BRIDGES AND CONTROLLER
abridge_in [clk rst_n decision low] [dclk drst_n ddecision dlow] bridge_in
.model bridge_in adc_bridge in_low={half} in_high={half} rise_delay=10p fall_delay=10p

* Pins are listed from the most significant bit of each vector down.
acontroller
+ [dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow ddecision drst_n dclk]
+ [ddata6 ddata5 ddata4 ddata3 ddata2 ddata1 ddata0 ddither_n1 ddither_n0
+  ddither_p1 ddither_p0 dfcode6 dfcode5 dfcode4 dfcode3 dfcode2 dfcode1 dfcode0
+  dtrack drefresh dconnect dreset dselect denable ddummy_step
+  dcode4 dcode3 dcode2 dcode1 dcode0 dsample_top dsample
+  dpreset dd2_6 dd2_5 dd2_4 dd2_3 dd2_2 dd2_1 dd2_0 dd1_4 dd1_3 dd1_2 dd1_1 dd1_0
+  dword_error dover_range dgain_word9 dgain_word8 dgain_word7 dgain_word6
+  dgain_word5 dgain_word4 dgain_word3 dgain_word2 dgain_word1 dgain_word0
+  dcal_done dvalid ddata9 ddata8 ddata7] controller
.model controller d_cosim simulation="build/cosim/adc_cosim.so" delay=200p

abridge_out
+ [dsample dsample_top dcode4 dcode3 dcode2 dcode1 dcode0 ddummy_step denable
+  dselect dreset dconnect drefresh dpreset dtrack dfcode6 dfcode0 ddither_p0 ddither_p1
+  dcal_done dvalid dword_error dgain_word9 dgain_word8 dgain_word7 dgain_word6
+  dgain_word5 dgain_word4 dgain_word3 dgain_word2 dgain_word1 dgain_word0
+  ddata9 ddata8 ddata7 ddata6 ddata5 ddata4 ddata3 ddata2 ddata1 ddata0]
+ [sample sample_top code4 code3 code2 code1 code0 dummy_step enable
+  select reset connect refresh preset track fcode6 fcode0 dither_p0 dither_p1
+  cal_done valid word_error gain_word9 gain_word8 gain_word7 gain_word6
+  gain_word5 gain_word4 gain_word3 gain_word2 gain_word1 gain_word0
+  data9 data8 data7 data6 data5 data4 data3 data2 data1 data0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

.control
set num_threads=1
save clk decision sample sample_top code4 code3 code2 code1 code0 dummy_step
+ enable select reset connect refresh preset track fcode6 fcode0 dither_p0 dither_p1
+ cal_done valid word_error gain_word9 gain_word8 gain_word7 gain_word6
+ gain_word5 gain_word4 gain_word3 gain_word2 gain_word1 gain_word0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
tran 20p 1600n

* EDGE TIMES
* Edge n of the controller is at edge_time + n period. Each measure starts
* from -1, because a failed measure keeps its old value.
let period = 10n
let edge_time = 45.05n
let threshold = 0.6
let failures = 0

let t_first_sample = -1
let t_sample_fall = -1
let t_sample_top_fall = -1
let t_second_sample = -1
let t_enable_rise = -1
let t_enable_fall = -1
let t_select_rise = -1
let t_select_fall = -1
let t_dummy_rise = -1
let t_track_rise = -1
let t_track_fall = -1
let t_reset_fall = -1
let t_reset_rise = -1
let t_connect_fall = -1
let t_refresh_fall = -1
let t_cal_track_fall = -1
let t_cal_reset_rise = -1
let t_cal_top_fall = -1
let t_cal_dither = -1
let t_cal_select_rise = -1
let t_cal_select_fall = -1
let t_cal_dummy_rise = -1
let t_cal_reset_fall = -1
let t_cal_done = -1
let t_valid = -1
let t_preset_fall = -1
let preset_in_reset = -1

meas tran t_first_sample when v(sample)=0.6 rise=1
meas tran t_sample_fall when v(sample)=0.6 fall=1
meas tran t_sample_top_fall when v(sample_top)=0.6 fall=1 td=1340n
meas tran t_second_sample when v(sample)=0.6 rise=2
meas tran t_enable_rise when v(enable)=0.6 rise=1 td=1340n
meas tran t_enable_fall when v(enable)=0.6 fall=1 td=1340n
meas tran t_select_rise when v(select)=0.6 rise=1 td=1340n
meas tran t_select_fall when v(select)=0.6 fall=1 td=1340n
meas tran t_dummy_rise when v(dummy_step)=0.6 rise=1 td=1340n
meas tran t_track_rise when v(track)=0.6 rise=1 td=1340n
meas tran t_track_fall when v(track)=0.6 fall=1 td=1340n
meas tran t_reset_fall when v(reset)=0.6 fall=1 td=1340n
meas tran t_reset_rise when v(reset)=0.6 rise=1 td=1340n
meas tran t_connect_fall when v(connect)=0.6 fall=1 td=1340n
meas tran t_refresh_fall when v(refresh)=0.6 fall=1 td=1340n
meas tran t_cal_top_fall when v(sample_top)=0.6 fall=1 td=60n
meas tran t_cal_track_fall when v(track)=0.6 fall=1 td=60n
meas tran t_cal_reset_rise when v(reset)=0.6 rise=1 td=60n
meas tran t_cal_select_rise when v(select)=0.6 rise=1
meas tran t_cal_select_fall when v(select)=0.6 fall=1
meas tran t_cal_dummy_rise when v(dummy_step)=0.6 rise=1
meas tran t_cal_reset_fall when v(reset)=0.6 fall=1 td=60n
meas tran t_cal_dither when v(dither_p0)=0.6 rise=1
meas tran t_cal_done when v(cal_done)=0.6 rise=1
meas tran t_valid when v(valid)=0.6 rise=1
meas tran t_preset_fall when v(preset)=0.6 fall=1
meas tran preset_in_reset find v(preset) at=50n

* Edge to output delay, measured on the first conversion's sample line
let output_delay = t_first_sample - (edge_time + 129 * period)
echo "smoke output delay after the clock edge: $&output_delay s"
if output_delay lt 0 or output_delay gt 1n
  echo "smoke FAIL: output delay out of 0 to 1 ns"
  let failures = failures + 1
end

* Edge number of every measured line change, against the table
let edges = vector(22)
let expected = vector(22)
let edges[0] = t_first_sample
let expected[0] = 129
let edges[1] = t_sample_top_fall
let expected[1] = 135
let edges[2] = t_second_sample
let expected[2] = 149
let edges[3] = t_enable_rise
let expected[3] = 136
let edges[4] = t_enable_fall
let expected[4] = 141
let edges[5] = t_select_rise
let expected[5] = 135
let edges[6] = t_select_fall
let expected[6] = 142
let edges[7] = t_dummy_rise
let expected[7] = 141
let edges[8] = t_track_rise
let expected[8] = 142
let edges[9] = t_track_fall
let expected[9] = 146
let edges[10] = t_reset_fall
let expected[10] = 141
let edges[11] = t_reset_rise
let expected[11] = 147
let edges[12] = t_connect_fall
let expected[12] = 147
let edges[13] = t_refresh_fall
let expected[13] = 135
let edges[14] = t_cal_top_fall
let expected[14] = 3
let edges[15] = t_cal_track_fall
let expected[15] = 10
let edges[16] = t_cal_reset_rise
let expected[16] = 11
let edges[17] = t_cal_dither
let expected[17] = 42
let edges[18] = t_cal_select_rise
let expected[18] = 3
let edges[19] = t_cal_select_fall
let expected[19] = 6
let edges[20] = t_cal_dummy_rise
let expected[20] = 4
let edges[21] = t_cal_reset_fall
let expected[21] = 5
let edge_numbers = (edges - edge_time - output_delay) / period
let index = 0
repeat 22
  let measured_edge = edge_numbers[index]
  let expected_edge = expected[index]
  if abs(measured_edge - expected_edge) gt 0.01
    echo "smoke FAIL: line change $&index at edge $&measured_edge, expected $&expected_edge"
    let failures = failures + 1
  end
  let index = index + 1
end

* CMFB preset through reset, released at edge 1
if preset_in_reset lt threshold
  echo "smoke FAIL: preset low in reset"
  let failures = failures + 1
end
if abs((t_preset_fall - edge_time - output_delay) / period - 1) gt 0.01
  echo "smoke FAIL: preset does not fall at edge 1"
  let failures = failures + 1
end

* sample stays low through calibration and falls with sample_top
if abs(t_sample_fall - t_sample_top_fall) gt 1p
  echo "smoke FAIL: sample and sample_top fall apart"
  let failures = failures + 1
end

* calibration time from reset release
let cal_cycles = (t_cal_done - 52.05n) / period
echo "smoke cal_done after $&cal_cycles cycles from reset release"
if cal_cycles lt 0 or cal_cycles gt 144
  echo "smoke FAIL: cal_done not within 144 cycles"
  let failures = failures + 1
end
if abs((t_valid - edge_time - output_delay) / period - 153) gt 0.01
  echo "smoke FAIL: valid does not rise at edge 153"
  let failures = failures + 1
end

* Input sampling: D1 of conversion 1, shown during cycle 12
let bit4 = -1
let bit3 = -1
let bit2 = -1
let bit1 = -1
meas tran bit4 find v(code4) at=1460n
meas tran bit3 find v(code3) at=1460n
meas tran bit2 find v(code2) at=1460n
meas tran bit1 find v(code1) at=1460n
echo "smoke coarse bits 4 to 1 taken near the edges: $&bit4 $&bit3 $&bit2 $&bit1 V"
if bit4 gt threshold or bit3 lt threshold or bit2 lt threshold or bit1 gt threshold
  echo "smoke FAIL: decision not taken as held just before the edge"
  let failures = failures + 1
end

* Gain word 508 and the first data, 32 12 + 16 + floor(32 206 / 508) = 412
let last = length(time) - 1
let gain = 512 * (v(gain_word9)[last] gt threshold) + 256 * (v(gain_word8)[last] gt threshold)
let gain = gain + 128 * (v(gain_word7)[last] gt threshold) + 64 * (v(gain_word6)[last] gt threshold)
let gain = gain + 32 * (v(gain_word5)[last] gt threshold) + 16 * (v(gain_word4)[last] gt threshold)
let gain = gain + 8 * (v(gain_word3)[last] gt threshold) + 4 * (v(gain_word2)[last] gt threshold)
let gain = gain + 2 * (v(gain_word1)[last] gt threshold) + (v(gain_word0)[last] gt threshold)
let data = 512 * (v(data9)[last] gt threshold) + 256 * (v(data8)[last] gt threshold)
let data = data + 128 * (v(data7)[last] gt threshold) + 64 * (v(data6)[last] gt threshold)
let data = data + 32 * (v(data5)[last] gt threshold) + 16 * (v(data4)[last] gt threshold)
let data = data + 8 * (v(data3)[last] gt threshold) + 4 * (v(data2)[last] gt threshold)
let data = data + 2 * (v(data1)[last] gt threshold) + (v(data0)[last] gt threshold)
echo "smoke gain word $&gain, first data $&data"
if gain ne 508 or v(word_error)[last] gt threshold
  echo "smoke FAIL: gain word"
  let failures = failures + 1
end
if data ne 412 or v(valid)[last] lt threshold
  echo "smoke FAIL: first data"
  let failures = failures + 1
end

if failures eq 0
  echo "smoke passed"
else
  echo "smoke failed, $&failures checks"
end
quit
.endc

.end
