Residue amplifier differential loop gain

.param vac=1 iac=0 aid_ohms=1meg swing=0

* Nodes that only hold charge (fine top plates, coarse rails while sampling) leak too little at
* ss_cold to pin the operating point; a 10 Gohm shunt on every node does it. With the bias source
* on vdd and the bias filter, 1 Tohm lost the operating point of the schematic at ss_cold.
.options rshunt=1e10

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

* OUTPUT SWING
* A small DC offset on the hold path moves the outputs by about ten times its value, so the loop
* gain is also read with the outputs near 0.53 plus and minus 0.3 V per side. One polarity puts one
* output at each edge of the swing; the other polarity only swaps the sides and gave the same
* figures, so it is not run.
bswingp vcm_p 0 v=v(vcm)-{swing}/20
bswingn vcm_n 0 v=v(vcm)+{swing}/20
lfeedp topp feedp 1g
rfeedp feedp outp {10*aid_ohms}
lfeedn topn feedn 1g
rfeedn feedn outn {10*aid_ohms}
baid aid 0 v=v(cmbias)+0.5*v(outp)+0.5*v(outn)-v(vocm)
raid aid aid_r {aid_ohms/1e6}
laid aid_r cmctl 1g

* LOOP PROBE
* Differential Middlebrook probe between the amplifier outputs and the output plates of Cf: a
* series voltage and a shunt current, each in antiphase on the two sides
vprobep xamp.fbp outp dc 0 ac {vac}
vproben xamp.fbn outn dc 0 ac {vac} 180
iinjectp 0 outp dc 0 ac {iac}
iinjectn 0 outn dc 0 ac {iac} 180

.control
set num_threads=1
let worst_loop_db = 1000
let worst_open_db = 1000
foreach swing 0 0.6
  alterparam swing = $swing
  alterparam vac = 1
  alterparam iac = 0
  reset
  save v(outp) v(outn) v(topp) v(topn) v(xamp.fbp) v(xamp.fbn) i(vprobep) i(vproben)
  op
  let out_dc = v(outp) - v(outn)
  set out_dc_text = "$&out_dc"
  ac dec 10 10k 10g
  set voltage_plot = $curplot
  let tv = -(v(outp) - v(outn))/(v(xamp.fbp) - v(xamp.fbn))
  let open_db = db((v(outp) - v(outn))/(v(topp) - v(topn)))
  alterparam vac = 0
  alterparam iac = 1
  reset
  save v(outp) v(outn) v(xamp.fbp) v(xamp.fbn) i(vprobep) i(vproben)
  ac dec 10 10k 10g
  let shunt = (i(vproben) - i(vprobep))/2
  let ti = (1 - shunt)/shunt
  let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let dc_loop_db = loop_db[0]
  let dc_open_db = {$voltage_plot}.open_db[0]
  echo "swing $swing: output $out_dc_text V, loop gain $&dc_loop_db dB, open-loop gain $&dc_open_db dB"
  if dc_loop_db < worst_loop_db
    let worst_loop_db = dc_loop_db
  end
  if dc_open_db < worst_open_db
    let worst_open_db = dc_open_db
  end
  if $swing = 0
    let f_unity = 0
    meas ac f_unity when loop_db=0 fall=1
    if f_unity <= 0
      echo "no unity crossing"
      quit 1
    end
    meas ac phase_unity find loop_deg at=f_unity
    let phase_margin_deg = 180 + phase_unity
    let loop_bw_mhz = f_unity/1e6
    set margin_text = "$&phase_margin_deg"
    set bandwidth_text = "$&loop_bw_mhz"
  end
end
echo "phase_margin_deg = $margin_text"
echo "loop_bw_mhz = $bandwidth_text"
echo "dc_loop_gain_db = $&worst_loop_db"
echo "open_loop_gain_db = $&worst_open_db"
.endc
.end
