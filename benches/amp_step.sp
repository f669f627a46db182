Residue amplifier step from reset into amplification

.param vdiff=0.067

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
* 67 mV at D1 = 16 leaves a residue of 42 mV. The extracted amplifier's closed-loop gain is 14.4
* to 14.7 rather than 16, so this ends at 0.606 to 0.62 V over the corners and the crossings
* (66.5 mV gave 0.599 V at ff, 1.08 V, -40 C). A larger step puts the outputs beyond 0.53 plus or
* minus 0.3 V per side, where the cascodes leave saturation at ss_hot.
vinp_source vinp_s 0 {0.6+vdiff/2}
rvinp vinp_s vinp 50
vinn_source vinn_s 0 {0.6-vdiff/2}
rvinn vinn_s vinn 50

* CONTROL LINES
* cycles of 10 ns: sampling 0 to 5, reset released in 12, connect and track from 13
vsample sample_s 0 pwl(0 {vdd} 60n {vdd} 60.1n 0)
rsample sample_s sample 50
vsample_top sample_top_s 0 pwl(0 {vdd} 60n {vdd} 60.1n 0)
rsample_top sample_top_s sample_top 50
vrefresh refresh_s 0 pwl(0 {vdd} 60n {vdd} 60.1n 0)
rrefresh refresh_s refresh 50
vdummy_step dummy_step_s 0 pwl(0 0 120n 0 120.1n {vdd})
rdummy_step dummy_step_s dummy_step 50
vreset reset_s 0 pwl(0 {vdd} 120n {vdd} 120.1n 0)
rreset reset_s reset 50
vconnect connect_s 0 pwl(0 0 130n 0 130.1n {vdd})
rconnect connect_s connect 50
vtrack track_s 0 pwl(0 0 130n 0 130.1n {vdd})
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

* CMFB START STATE
* The sense capacitors carry charge from earlier conversions, which a DC operating point cannot
* know. The operating point ties cmctl to the level at which the refreshed charge holds the common
* mode at vocm, and the tie lets go as soon as time advances.
baid aid 0 v=v(cmbias)+0.5*v(outp)+0.5*v(outn)-v(vocm)
bhold cmctl 0 i=(1-u(time))*(v(cmctl)-v(aid))

.control
set num_threads=1
save v(outp) v(outn) i(vsupply)
tran 0.1n 300n
let vout = v(outp) - v(outn)
let final_v = vout[length(vout)-1]
let error = abs(vout - final_v)
let band = 0*error + 0.005*abs(final_v)
let t_settled = 0
meas tran t_settled when error=band cross=last from=130n
if t_settled < 130n
  echo "settling measure failed"
  quit 1
end
let settle_ns = (t_settled - 130n)*1e9
echo "settle_ns = $&settle_ns"
echo "final_v = $&final_v"
if abs(final_v) < 0.6
  echo "the output ends below 0.6 V, so the step is smaller than the row's"
  quit 1
end
meas tran start_v find vout at=130n
echo "start_v = $&start_v"
meas tran supply_amps avg i(vsupply) from=140n to=160n
let supply_ua = -supply_amps*1e6
echo "supply_ua = $&supply_ua"
.endc
.end
