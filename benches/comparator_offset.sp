comparator offset on the coarse pair, at its gates and referred to the converter input

* Nodes that only hold charge leak too little at ss_cold to pin the operating point.
.options rshunt=1e12

* The configuration's tolerances (reltol=1e-4): over five seeds at tt, the thresholds lay within
* 16 uV of a run at reltol=1e-5, against a sigma of about 1.2 mV. chgtol=1e-13 moved them by up to 41 uV and stopped
* on a too small time step at ss_cold, and trtol=20 moved them by up to 0.11 mV.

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
* bias source as on the converter's board, from vdd
ibias_source vdd ibias 20u
ribias vdd ibias 1meg
cibias vdd ibias 1p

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

* INPUT SEARCH
* The differential input is v(search), which starts at zero and moves after each decision from
* 25 ns on by half the previous step towards the threshold: 6 mV, 3 mV and so on, so ten
* decisions bracket a threshold within plus or minus 12 mV to 23 uV (a tenth step after the last
* decision is not read). A step is taken
* from 8.4 ns to 9.5 ns into the clock period, after the decision of the falling edge at 5 ns and
* before the next reset, and the input settles for 5.5 ns before the next decision. The coarse
* pair sits on topn and topp as in the converter, so its input rises while the tracked input
* falls, and a high decision lowers the input.
vwindow window 0 pulse(0 1 8.4n 100p 100p 0.9n 10n)
csearch search 0 1p
bsearch 0 search i = 1p * 12m / 1n * v(window) * u(time - 25n)
+ * pow(2, -1 - floor((time - 25n) / 10n))
+ * (v(decision) > v(vdd) / 2 ? -1 : 1)
bvinp vinp_s 0 v = 0.6 - v(search) / 2
rvinp vinp_s vinp 50
bvinn vinn_s 0 v = 0.6 + v(search) / 2
rvinn vinn_s vinn 50

* BLOCKS ON THE SUMMING NODES
* coarse DAC tracking, amplifier in reset as during the coarse SAR, comparator on the coarse pair
xcoarse vinp vinn vrefp vrefn vcm topp topn high sample_top high low low low low low vdd 0 coarse_dac
xamp topp topn outp outn cmctl cmbias ibias high low low vdd 0 residue_amp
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
tran 0.5n 120n
let gates = v(topn) - v(topp)
let input = v(vinn) - v(vinp)
meas tran supply find v(vdd) at=20n
let half = supply / 2

* DECISIONS
* Gates and input at each falling clock edge, and the decision 4.5 ns later. The threshold lies
* between the lowest gate voltage decided high and the highest decided low. The attenuation is
* the slope of a straight-line fit of the gates against the input over the ten decisions.
let lowest_high = 1
let highest_low = -1
let sum_x = 0
let sum_y = 0
let sum_xx = 0
let sum_xy = 0
let failures = 0
let k = 0
repeat 10
  let edge = 25n + k * 10n
  let probe = edge + 4.5n
  let gate_at = -10
  let input_at = -10
  let decided = -10
  meas tran gate_at find gates at=$&edge
  meas tran input_at find input at=$&edge
  meas tran decided find v(decision) at=$&probe
  if gate_at < -1 or input_at < -1 or decided < -0.5
    echo "decision $&k: no value"
    let failures = failures + 1
  end
  if decided > half
    if gate_at < lowest_high
      let lowest_high = gate_at
    end
  else
    if gate_at > highest_low
      let highest_low = gate_at
    end
  end
  let sum_x = sum_x + input_at
  let sum_y = sum_y + gate_at
  let sum_xx = sum_xx + input_at * input_at
  let sum_xy = sum_xy + input_at * gate_at
  let k = k + 1
end
if failures > 0
  quit 1
end
if lowest_high > 0.999 or highest_low < -0.999
  echo "every decision the same: threshold outside plus or minus 12 mV of input"
  quit 1
end
let attenuation = (10 * sum_xy - sum_x * sum_y) / (10 * sum_xx - sum_x * sum_x)
let offset_mv = (lowest_high + highest_low) / 2 * 1e3
let step_mv = (lowest_high - highest_low) * 1e3
let offset_input_mv = offset_mv / attenuation
echo "offset_mv = $&offset_mv"
echo "attenuation = $&attenuation"
echo "offset_input_mv = $&offset_input_mv"
echo "step_mv = $&step_mv"
.endc
.end
