comparator offset on the coarse pair, at its gates and referred to the converter input

.param center=0 span=24m

* Nodes that only hold charge leak too little at ss_cold to pin the operating point.
.options rshunt=1e12

* SUPPLIES, REFERENCES AND BIAS
vsupply supply 0 {vdd}
rsupply supply supply_r 0.5
lsupply supply_r vdd 1n
vrefp_source refp_s 0 1.0
rrefp refp_s refp_r 1
lrefp refp_r vrefp 1n
vrefn_source refn_s 0 0.2
rrefn refn_s refn_r 1
lrefn refn_r vrefn 1n

* ON-CHIP DECOUPLING
xdecap vdd vrefp vrefn 0 decap

vcm_source vcm_s 0 0.6
rvcm vcm_s vcm 50
vocm_source vocm_s 0 0.53
rvocm vocm_s vocm 50
ibias_source 0 ibias 20u
ribias ibias 0 1meg
cibias ibias 0 1p

* CLOCK AND CONTROL LINES
* The TGs stay closed while the top plates float from 15 ns on, so the bottom plates follow the
* input and the gates move by the summing-node attenuation times the input.
vclk clock_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clock_src clock 50
vsample_top sample_top_s 0 pwl(0 {vdd} 15n {vdd} 15.1n 0)
rsample_top sample_top_s sample_top 50
vhigh high_s 0 {vdd}
rhigh high_s high 50
vlow low_s 0 0
rlow low_s low 50

* INPUT RAMP
* The input falls across the span from 20 ns to 20 ns + length. The coarse pair sits on topn and
* topp as in the converter, so its input rises while the tracked input falls.
.param length=80n
vinp_source vinp_s 0 pwl(0 0.6 16n 0.6 16.1n {0.6-center/2+span/4} 20n {0.6-center/2+span/4}
+ {20e-9+length} {0.6-center/2-span/4})
rvinp vinp_s vinp 50
vinn_source vinn_s 0 pwl(0 0.6 16n 0.6 16.1n {0.6+center/2-span/4} 20n {0.6+center/2-span/4}
+ {20e-9+length} {0.6+center/2+span/4})
rvinn vinn_s vinn 50

* BLOCKS ON THE SUMMING NODES
* coarse DAC tracking, amplifier in reset as during the coarse SAR, comparator on the coarse pair
xcoarse vinp vinn vrefp vrefn vcm topp topn high sample_top high low low low low low vdd 0 coarse_dac
xamp topp topn outp outn cmctl cmbias ibias high low vdd 0 residue_amp
xcmfb outp outn cmctl vocm cmbias high low vdd 0 cmfb
xcomparator topn topp finep finen clock high high decision vdd 0 comparator

* fine DAC top plates as the amplifier's load and the fine pair's gates
xcop outp 0 cap_cmim w=18.5u l=18.5u
xcon outn 0 cap_cmim w=18.5u l=18.5u
xcfp finep 0 cap_cmim w=18.5u l=18.5u
xcfn finen 0 cap_cmim w=18.5u l=18.5u
rfp vocm finep 50
rfn vocm finen 50

* ROUTING BETWEEN BLOCKS
xwtopp topp 0 cparasitic c=12f
xwtopn topn 0 cparasitic c=12f
xwoutp outp 0 cparasitic c=10f
xwoutn outn 0 cparasitic c=10f
xwcmctl cmctl 0 cparasitic c=4f
xwd decision 0 cparasitic c=10f

* CMFB START STATE
* The operating point ties cmctl to the level at which the refreshed charge holds the common
* mode at vocm, and the tie lets go as soon as time advances.
baid aid 0 v=v(cmbias)+0.5*v(outp)+0.5*v(outn)-v(vocm)
bhold cmctl 0 i=(1-u(time))*(v(cmctl)-v(aid))

.control
set num_threads=1
save v(topp) v(topn) v(vinp) v(vinn) v(decision) v(vdd)

* COARSE PASS
* 24 mV of input in steps of 3 mV. The first high decision fixes the centre of the fine pass.
tran 0.5n 102n
let gates = v(topn) - v(topp)
let input = v(vinn) - v(vinp)
meas tran supply find v(vdd) at=20n
let half = supply / 2
let t_first = -1
meas tran t_first when v(decision)=$&half rise=1 from=26n
if t_first < 0
  echo "no flip over the coarse ramp"
  quit 1
end
let edge = floor((t_first - 5n) / 10n) * 10n + 5n
let input_high = 0
meas tran input_high find input at=$&edge

* Attenuation from the gates' ramp against the input's, both read with the clock high
let gates_start = 0
let gates_end = 0
let input_start = 0
let input_end = 0
meas tran gates_start find gates at=24n
meas tran gates_end find gates at=94n
meas tran input_start find input at=24n
meas tran input_end find input at=94n
let attenuation = (gates_end - gates_start) / (input_end - input_start)
let ramp_center = input_high - 1.5m
set attenuation_found = "$&attenuation"
alterparam center=$&ramp_center
alterparam span=3.6m
alterparam length=100n
reset

* FINE PASS
* 3.6 mV of input in steps of 0.36 mV
tran 0.5n 122n
let attenuation = $attenuation_found
let gates = v(topn) - v(topp)
meas tran supply_fine find v(vdd) at=20n
let half = supply_fine / 2
let first = -1
let t_flip = -1
meas tran first find v(decision) at=29n
meas tran t_flip when v(decision)=$&half rise=1 from=26n
if t_flip < 0 or first < -0.5 or first > half
  echo "threshold outside the fine ramp"
  quit 1
end
let edge = floor((t_flip - 5n) / 10n) * 10n + 5n
let before = edge - 10n
let gates_high = 0
let gates_low = 0
meas tran gates_high find gates at=$&edge
meas tran gates_low find gates at=$&before
let offset_mv = (gates_high + gates_low) / 2 * 1e3
let step_mv = (gates_high - gates_low) * 1e3
let offset_input_mv = offset_mv / attenuation
echo "offset_mv = $&offset_mv"
echo "attenuation = $&attenuation"
echo "offset_input_mv = $&offset_input_mv"
echo "step_mv = $&step_mv"
.endc
.end
