Common-mode loop gain of the residue amplifier and its CMFB

.param vac=1 iac=0 aid_ohms=1meg line_dc=0 supply_start={vdd} calibrating=0
.param t_release=300n t0=310n
.param period={calibrating ? 160n : 200n}
.param top_end={calibrating ? 20n : 60n}
.param reset_fall={calibrating ? 30n : 120n}
.param dummy_rise={calibrating ? 30n : 120n}
.param connect_rise={calibrating ? 40n : 130n}

* Nodes that only hold charge (fine top plates, coarse rails while sampling) leak too little at
* ss_cold to pin the operating point; a 1 Tohm shunt on every node does it.
.options rshunt=1e12

* SUPPLIES AND REFERENCES
vsupply supply 0 pwl(0 {supply_start} 200n {vdd})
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
* AC: amplification phase. Transient: the controller holds every line idle and preset high through
* the supply ramp until t_release. From the next clock edge (t0) the lines follow either normal
* conversions of 20 cycles (a preloaded word) or calibration frames of 16 cycles, with D1 = 16 and a
* zero input.
vsample sample_s 0 pulse(0 {vdd*line_dc*(1-calibrating)} {t0} 100p 100p 59.9n {period})
rsample sample_s sample 50
vsample_top sample_top_s 0 pulse({vdd*line_dc} 0 {t0+top_end} 100p 100p {period-top_end-0.1n} {period})
rsample_top sample_top_s sample_top 50
vrefresh refresh_s 0 pulse({vdd*line_dc} 0 {t0+top_end} 100p 100p {period-top_end-0.1n} {period})
rrefresh refresh_s refresh 50
vreset reset_s 0 pulse({vdd*line_dc} 0 {t0+reset_fall} 100p 100p 59.9n {period})
rreset reset_s reset 50
vdummy_step dummy_step_s 0 pulse({vdd*(1-line_dc)} {vdd} {t0+dummy_rise} 100p 100p {period-dummy_rise-0.1n} {period})
rdummy_step dummy_step_s dummy_step 50
vconnect connect_s 0 pulse({vdd*(1-line_dc)} {vdd} {t0+connect_rise} 100p 100p 49.9n {period})
rconnect connect_s connect 50
vtrack track_s 0 pulse({vdd*(1-line_dc)} {vdd} {t0+connect_rise} 100p 100p 39.9n {period})
rtrack track_s track 50
vpreset preset_s 0 pwl(0 0 200n {vdd*line_dc} {t_release} {vdd*line_dc} {t_release+100p} 0)
rpreset preset_s preset 50
vhigh high_s 0 {vdd}
rhigh high_s high 50
vlow low_s 0 0
rlow low_s low 50

* BLOCKS
xcoarse vinp vinn vrefp vrefn vcm topp topn sample sample_top high low low low low dummy_step vdd 0 coarse_dac
xamp topp topn outp outn cmctl_amp cmbias ibias reset connect preset vdd 0 residue_amp
xcmfb outp outn cmctl_fb vocm cmbias refresh preset vdd 0 cmfb
xfine outp outn vrefp vrefn finep finen track high low low low low low low low low low low vdd 0 fine_dac
xcomparator topn topp finep finen high low low decision vdd 0 comparator

* ROUTING BETWEEN BLOCKS
xwtopp topp 0 cparasitic c=12f
xwtopn topn 0 cparasitic c=12f
xwoutp outp 0 cparasitic c=10f
xwoutn outn 0 cparasitic c=10f
xwfinep finep 0 cparasitic c=6f
xwfinen finen 0 cparasitic c=6f
xwcmctl cmctl_amp 0 cparasitic c=4f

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
laid aid_r cmctl_amp 1g

* LOOP PROBE
* Middlebrook probe on cmctl between the CMFB and the sink gates
vprobe cmctl_amp cmctl_fb dc 0 ac {vac}
iinject 0 cmctl_fb dc 0 ac {iac}

.control
set num_threads=1
save v(cmctl_amp) v(cmctl_fb) i(vprobe)
ac dec 20 10k 10g
let tv = -v(cmctl_fb)/v(cmctl_amp)
alterparam vac = 0
alterparam iac = 1
reset
save v(cmctl_amp) v(cmctl_fb) i(vprobe)
ac dec 20 10k 10g
let shunt = -i(vprobe)
let ti = (1 - shunt)/shunt
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let cm_dc_gain_db = loop_db[0]
let f_unity = 0
meas ac f_unity when loop_db=0 fall=1
if f_unity <= 0
  echo "no unity crossing"
  quit 1
end
meas ac phase_unity find loop_deg at=f_unity
let phase_margin_deg = 180 + phase_unity
let cm_bw_mhz = f_unity/1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "cm_bw_mhz = $&cm_bw_mhz"
echo "cm_dc_gain_db = $&cm_dc_gain_db"
.endc
.end
