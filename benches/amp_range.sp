Residue amplifier gain at 0.4 V and 0.6 V output with the supply 15 mV low

.param vdiff=0.0535

* Nodes that only hold charge (fine top plates, coarse rails while sampling) leak too little at
* ss_cold to pin the operating point; a 1 Tohm shunt on every node does it.
.options rshunt=1e12

* SUPPLIES AND REFERENCES
vsupply supply 0 {vdd-0.015}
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
* D1 = 16 centres the residue at 25 mV of input. Residues of plus or minus 28.5 mV and 43 mV give
* outputs near plus or minus 0.4 V and 0.6 V at the closed-loop gain of about 14.
vinp_source vinp_s 0 {0.6+vdiff/2}
rvinp vinp_s vinp 50
vinn_source vinn_s 0 {0.6-vdiff/2}
rvinn vinn_s vinn 50

* CONTROL LINES
* cycles of 10 ns: sampling 0 to 5, reset released in 12, connect and track from 13
vsample sample_s 0 pwl(0 {vdd-0.015} 60n {vdd-0.015} 60.1n 0)
rsample sample_s sample 50
vsample_top sample_top_s 0 pwl(0 {vdd-0.015} 60n {vdd-0.015} 60.1n 0)
rsample_top sample_top_s sample_top 50
vrefresh refresh_s 0 pwl(0 {vdd-0.015} 60n {vdd-0.015} 60.1n 0)
rrefresh refresh_s refresh 50
vdummy_step dummy_step_s 0 pwl(0 0 120n 0 120.1n {vdd-0.015})
rdummy_step dummy_step_s dummy_step 50
vreset reset_s 0 pwl(0 {vdd-0.015} 120n {vdd-0.015} 120.1n 0)
rreset reset_s reset 50
vconnect connect_s 0 pwl(0 0 130n 0 130.1n {vdd-0.015})
rconnect connect_s connect 50
vtrack track_s 0 pwl(0 0 130n 0 130.1n {vdd-0.015})
rtrack track_s track 50
vhigh high_s 0 {vdd-0.015}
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

* COMPARATOR LATCH START STATE
* The output latch's midpoint is a DC solution. Resolving from it in the first nanoseconds stopped
* the transient on a too small time step at tt and ss_hot once the bias source hung on vdd.
.nodeset v(xcomparator.q)=0 v(xcomparator.qb)=1

* CMFB START STATE
* The sense capacitors carry charge from earlier conversions, which a DC operating point cannot
* know. The operating point ties cmctl to the level at which the refreshed charge holds the common
* mode at vocm, and the tie lets go as soon as time advances.
baid aid 0 v=v(cmbias)+0.5*v(outp)+0.5*v(outn)-v(vocm)
bhold cmctl 0 i=(1-u(time))*(v(cmctl)-v(aid))

.control
set num_threads=1
* four conversions, each read at the end of the 40 ns window
alterparam vdiff = 0.0535
reset
save v(outp) v(outn)
tran 0.5n 172n
let vout = v(outp) - v(outn)
let window_v = 0
meas tran window_v find vout at=170n
set out_p04 = $&window_v
destroy all
alterparam vdiff = -0.0035
reset
save v(outp) v(outn)
tran 0.5n 172n
let vout = v(outp) - v(outn)
let window_v = 0
meas tran window_v find vout at=170n
set out_m04 = $&window_v
destroy all
alterparam vdiff = 0.068
reset
save v(outp) v(outn)
tran 0.5n 172n
let vout = v(outp) - v(outn)
let window_v = 0
meas tran window_v find vout at=170n
set out_p06 = $&window_v
destroy all
alterparam vdiff = -0.018
reset
save v(outp) v(outn)
tran 0.5n 172n
let vout = v(outp) - v(outn)
let window_v = 0
meas tran window_v find vout at=170n
set out_m06 = $&window_v
destroy all
let gain_04 = ($out_p04 - $out_m04)/0.057
let gain_06 = ($out_p06 - $out_m06)/0.086
let gain_droop_pct = 100*abs(1 - gain_06/gain_04)
echo "gain_04 = $&gain_04"
echo "gain_06 = $&gain_06"
echo "gain_droop_pct = $&gain_droop_pct"
.endc
.end
