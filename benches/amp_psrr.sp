Residue amplifier differential supply rejection in closed loop

.param signal_ac=1 supply_ac=0 aid_ohms=1meg

* Nodes that only hold charge (fine top plates, coarse rails while sampling) leak too little at
* ss_cold to pin the operating point; a 10 Gohm shunt on every node does it. With the bias source
* on vdd, 1 Tohm lost the operating point for some seeds at ss_cold and ff_hot.
.options rshunt=1e10

* SUPPLIES AND REFERENCES
vsupply supply 0 {vdd} ac {supply_ac}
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

* The coarse DAC gets its own vrefp, which carries the signal. At D1 = 16 it sits under 16 units of
* the P side and 15 of the N side, so 1 V on it is a residue of 1/32 V at the converter input.
vcoarse_refp_source crefp_s 0 1.0 ac {signal_ac}
rcoarse_refp crefp_s crefp_r 1
lcoarse_refp crefp_r coarse_refp 1n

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
vconnect connect_s 0 {vdd}
rconnect connect_s connect 50
vtrack track_s 0 {vdd}
rtrack track_s track 50
vhigh high_s 0 {vdd}
rhigh high_s high 50
vlow low_s 0 0
rlow low_s low 50

* BLOCKS
xcoarse vinp vinn coarse_refp vrefn vcm topp topn sample sample_top high low low low low dummy_step vdd 0 coarse_dac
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
rholdp holdp vcm {aid_ohms}
lholdn topn holdn 1g
rholdn holdn vcm {aid_ohms}
lfeedp topp feedp 1g
rfeedp feedp outp {10*aid_ohms}
lfeedn topn feedn 1g
rfeedn feedn outn {10*aid_ohms}
baid aid 0 v=v(cmbias)+0.5*v(outp)+0.5*v(outn)-v(vocm)
raid aid aid_r {aid_ohms/1e6}
laid aid_r cmctl 1g

.control
set num_threads=1
save v(outp) v(outn)
ac dec 10 1meg 100meg
let signal_gain = abs(v(outp) - v(outn))*32
alterparam signal_ac = 0
alterparam supply_ac = 1
reset
save v(outp) v(outn)
ac dec 10 1meg 100meg
let supply_gain = abs(v(outp) - v(outn))
let rejection = db(ac1.signal_gain/supply_gain)
let gain_db = db(ac1.signal_gain)
meas ac psrr_db find rejection at=10meg
meas ac psrr37_db find rejection at=37meg
meas ac signal_gain_db find gain_db at=10meg
.endc
.end
