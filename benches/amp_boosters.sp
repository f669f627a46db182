Gain booster loops of the residue amplifier

.param vac=0 iac=0 aid_ohms=1meg inject_u=0 inject_l=0

* Nodes that only hold charge (fine top plates, coarse rails while sampling) leak too little at
* ss_cold to pin the operating point; a 1 Tohm shunt on every node does it.
.options rshunt=1e12

* SUPPLIES AND REFERENCES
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

* INPUT
vinp_source vinp_s 0 0.6
rvinp vinp_s vinp 50
vinn_source vinn_s 0 0.6
rvinn vinn_s vinn 50

* CONTROL LINES
* amplification phase: top plates open, D1 = 16 with the dummy step, fine DAC tracking
vsample sample_s 0 0
rsample sample_s sample 50
vsample_top sample_top_s 0 0
rsample_top sample_top_s sample_top 50
vrefresh refresh_s 0 0
rrefresh refresh_s refresh 50
vdummy_step dummy_step_s 0 {vdd}
rdummy_step dummy_step_s dummy_step 50
vreset reset_s 0 0
rreset reset_s reset 50
* connect is held low so that the probe closes the loop in place of the connect switch, whose
* resistance with Cf lies above 1 GHz
vconnect connect_s 0 0
rconnect connect_s connect 50
vtrack track_s 0 {vdd}
rtrack track_s track 50
vhigh high_s 0 {vdd}
rhigh high_s high 50
vlow low_s 0 0
rlow low_s low 50

* BLOCKS
xcoarse vinp vinn vrefp vrefn vcm topp topn sample sample_top high low low low low dummy_step vdd 0 coarse_dac
xamp topp topn outp outn cmctl cmbias ibias reset connect low vdd 0 residue_amp
xcmfb outp outn cmctl vocm cmbias refresh 0 vdd 0 cmfb
xfine outp outn vrefp vrefn finep finen track high low low low low low low low low low low vdd 0 fine_dac
xcomparator topn topp finep finen high low low decision vdd 0 comparator

* ROUTING BETWEEN BLOCKS
xwtopp topp 0 cparasitic c=12f
xwtopn topn 0 cparasitic c=12f
xwoutp outp 0 cparasitic c=10f
xwoutn outn 0 cparasitic c=10f
xwfinep finep 0 cparasitic c=6f
xwfinen finen 0 cparasitic c=6f
xwcmctl cmctl 0 cparasitic c=4f

* OPERATING POINT OF THE FLOATING NODES
* The summing nodes and cmctl hold charge in the amplification phase and have no DC path. Each gets
* one through a 1 GH inductor, open at every frequency analysed: the summing nodes near vcm with a
* weak feedback path that holds the outputs at the offset, and cmctl at the level where the refreshed
* sense capacitors hold the common mode at vocm.
lholdp topp holdp 1g
rholdp holdp vcm_p {aid_ohms}
lholdn topn holdn 1g
rholdn holdn vcm_n {aid_ohms}

* The hold path runs through the same unity followers as in amp_stability, whose operating point
* converges at ss_cold where a direct tie to vcm did not.
bholdp vcm_p 0 v=v(vcm)
bholdn vcm_n 0 v=v(vcm)
lfeedp topp feedp 1g
rfeedp feedp outp {10*aid_ohms}
lfeedn topn feedn 1g
rfeedn feedn outn {10*aid_ohms}
baid aid 0 v=v(cmbias)+0.5*v(outp)+0.5*v(outn)-v(vocm)
raid aid aid_r {aid_ohms/1e6}
laid aid_r cmctl 1g

* LOOP PROBES
* The differential probe stays in place with no stimulus. Each booster senses its node through a
* 20 ohm strap. A current across the strap is a series voltage in the booster loop, and the gate
* load is far above the strap, so the loop gain is the ratio of the voltages on the two ends.
vprobep xamp.fbp outp dc 0 ac {vac}
vproben xamp.fbn outn dc 0 ac {vac} 180
iinjectp 0 outp dc 0 ac {iac}
iinjectn 0 outn dc 0 ac {iac} 180
iupper xamp.foldp xamp.senseup dc 0 ac {inject_u}
ilower xamp.srcp xamp.senselp dc 0 ac {inject_l}

.control
set num_threads=1
alterparam inject_u = 1
reset
save v(xamp.foldp) v(xamp.senseup)
ac dec 20 100k 2g
set upper_plot = $curplot
alterparam inject_u = 0
alterparam inject_l = 1
reset
save v(xamp.srcp) v(xamp.senselp)
ac dec 20 100k 2g
let upper = -{$upper_plot}.v(xamp.foldp)/{$upper_plot}.v(xamp.senseup)
let lower = -v(xamp.srcp)/v(xamp.senselp)
let upper_db = db(upper)
let lower_db = db(lower)
let upper_deg = 180/pi*cph(upper)
let lower_deg = 180/pi*cph(lower)
let upper_dc_db = upper_db[0]
let lower_dc_db = lower_db[0]
let upper_unity = 0
let lower_unity = 0
meas ac upper_unity when upper_db=0 fall=1
meas ac lower_unity when lower_db=0 fall=1
if upper_unity <= 0
  echo "no unity crossing of the upper booster"
  quit 1
end
if lower_unity <= 0
  echo "no unity crossing of the lower booster"
  quit 1
end
meas ac upper_phase find upper_deg at=upper_unity
meas ac lower_phase find lower_deg at=lower_unity
let upper_margin_deg = 180 + upper_phase
let lower_margin_deg = 180 + lower_phase
let booster_margin_deg = min(upper_margin_deg, lower_margin_deg)
let upper_unity_mhz = upper_unity/1e6
let lower_unity_mhz = lower_unity/1e6
echo "upper_margin_deg = $&upper_margin_deg"
echo "lower_margin_deg = $&lower_margin_deg"
echo "booster_margin_deg = $&booster_margin_deg"
echo "upper_unity_mhz = $&upper_unity_mhz"
echo "lower_unity_mhz = $&lower_unity_mhz"
echo "upper_dc_gain_db = $&upper_dc_db"
echo "lower_dc_gain_db = $&lower_dc_db"
.endc
.end
