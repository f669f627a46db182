.subckt residue_amp topp topn outp outn cmctl cmbias ibias reset connect preset vdd vss

* The input gates stay on the top plates at all times, so no switch touches the summing nodes while
* the coarse SAR moves them. During reset the output plate of Cf is shorted to its top plate, which
* empties Cf without loading the summing node, and the outputs are shorted together while the CMFB
* holds their common mode. At connect the output plate moves onto the amplifier output and the
* top-plate charge transfers onto Cf. The connect switch is the only device in series with Cf.

* INPUT PAIR AND TAIL
* gm/ID 15.6 at L 0.5u, 2.8 uA/um (data/gmid/nmos_tt.csv): 4.3 mS, 560 MHz into the 1.2 pF of
* fine DAC, CMFB, Cf and junctions; 50 um2 per side keeps the pair's own offset near 0.55 mV sigma
xm1 foldp topp tail vss sg13_lv_nmos w=100u l=0.5u ng=6 as=22.67p ad=17p ps=136.1u pd=102u
xm2 foldn topn tail vss sg13_lv_nmos w=100u l=0.5u ng=6 as=22.67p ad=17p ps=136.1u pd=102u
* 28 units of xmb0 (560 uA), gm/ID 16 at 2.67 uA/um; 0.19 V across it at ss_cold. Drawn as 38
* fingers, so that one finger is the replica's tail.
xm0 tail vbn vss vss sg13_lv_nmos w=210u l=0.5u ng=38 as=37.58p ad=35.7p ps=234.7u pd=222.9u

* FOLDING CURRENT SOURCES
* 19 units of xmb2 (380 uA), gm/ID 15.5 at L 0.5u, 0.83 uA/um (data/gmid/pmos_tt.csv)
xm3 foldp vbp vdd vdd sg13_lv_pmos w=456u l=0.5u ng=38 as=81.6p ad=77.52p ps=493.6u pd=468.9u
xm4 foldn vbp vdd vdd sg13_lv_pmos w=456u l=0.5u ng=38 as=81.6p ad=77.52p ps=493.6u pd=468.9u

* CASCODES
* Each gate is driven by its own booster, which holds the source on the replica's level.
* gm/ID 18 at L 0.3u, 0.83 uA/um (data/gmid/pmos_tt.csv), 100 uA. Ten fingers of 12 um, the
* widest that the PMOS model follows. They need not have the replica's width, because the booster
* sets the gate.
xm5 outp boostpp foldp vdd sg13_lv_pmos w=120u l=0.3u ng=10 as=24.48p ad=20.4p ps=148.1u pd=123.4u
xm6 outn boostpn foldn vdd sg13_lv_pmos w=120u l=0.3u ng=10 as=24.48p ad=20.4p ps=148.1u pd=123.4u
* gm/ID 18 at L 0.5u, 1.85 uA/um (data/gmid/nmos_tt.csv). Three 18 um fingers, whose lower
* threshold the booster takes up.
xm7 outp boostnp srcp vss sg13_lv_nmos w=54u l=0.5u ng=3 as=12.24p ad=12.24p ps=73.36u pd=73.36u
xm8 outn boostnn srcn vss sg13_lv_nmos w=54u l=0.5u ng=3 as=12.24p ad=12.24p ps=73.36u pd=73.36u

* OUTPUT SINKS
* gm/ID 18 at L 0.5u, 1.85 uA/um (data/gmid/nmos_tt.csv); cmctl sets their current. The 19
* fingers have the width of xmr9, because the NMOS threshold moves with the finger width.
xm9 srcp cmctl vss vss sg13_lv_nmos w=54u l=0.5u ng=19 as=9.663p ad=9.663p ps=63.64u pd=63.64u
xm10 srcn cmctl vss vss sg13_lv_nmos w=54u l=0.5u ng=19 as=9.663p ad=9.663p ps=63.64u pd=63.64u

* BIAS
* diode for the 20 uA ibias, gm/ID 16 at L 0.5u, 2.67 uA/um (data/gmid/nmos_tt.csv)
xmb0 ibias ibias vss vss sg13_lv_nmos w=7.5u l=0.5u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u
* The board's 1 pF from vdd couples supply current into the pin. 50 kohm against 2 pF and the mirror
* gates' 1 to 1.6 pF put the filter's corner near 1 MHz. rppd, because rhigh's spread and -2300 ppm/K
* would more than double tau from ff_hot to ss_cold. Eight segments and six plates fit the row depth.
* tau reaches about 200 ns at ss_cold, so the first calibration frames would run on a starved bias.
* xmbf shorts the filter while preset is high, until the first clock edge after reset release. It
* conducts only once vdd clears the pin by a threshold, near 0.95 V at ss_cold; 8 um catches the
* gates up before the CMFB's preset ends, where 2 um left a common-mode bump across reset release.
xmbf ibias preset_t vbn vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrf1 ibias vbn1 vss rppd w=0.5u l=12u
xrf2 vbn1 vbn2 vss rppd w=0.5u l=12u
xrf3 vbn2 vbn3 vss rppd w=0.5u l=12u
xrf4 vbn3 vbn4 vss rppd w=0.5u l=12u
xrf5 vbn4 vbn5 vss rppd w=0.5u l=12u
xrf6 vbn5 vbn6 vss rppd w=0.5u l=12u
xrf7 vbn6 vbn7 vss rppd w=0.5u l=12u
xrf8 vbn7 vbn vss rppd w=0.5u l=12u
xcf1 vbn vss cap_cmim w=14.9u l=14.9u
xcf2 vbn vss cap_cmim w=14.9u l=14.9u
xcf3 vbn vss cap_cmim w=14.9u l=14.9u
xcf4 vbn vss cap_cmim w=14.9u l=14.9u
xcf5 vbn vss cap_cmim w=14.9u l=14.9u
xcf6 vbn vss cap_cmim w=14.9u l=14.9u
xmb1 vbp vbn vss vss sg13_lv_nmos w=7.5u l=0.5u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u
* 20 uA pmos unit, gm/ID 15.5 at L 0.5u (data/gmid/pmos_tt.csv)
xmb2 vbp vbp vdd vdd sg13_lv_pmos w=24u l=0.5u ng=2 as=8.16p ad=4.08p ps=49.36u pd=24.68u
* Starved diodes bias the replica's cascodes and the boosters' folded branches. They set refp and
* refn, and so the voltage across xm3 and xm9, to about 0.13 V and 0.12 V at ss_hot. The nmos diode
* doubles as the cascode bias of the boosters' mirrors.
xmb4 vcp vbn vss vss sg13_lv_nmos w=7.5u l=0.5u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u
xmb3 vcp vcp vdd vdd sg13_lv_pmos w=2.5u l=0.2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmb5 vcn vbp vdd vdd sg13_lv_pmos w=24u l=0.5u ng=2 as=8.16p ad=4.08p ps=49.36u pd=24.68u
xmb6 vcn vcn vss vss sg13_lv_nmos w=1.8u l=0.3u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u

* REPLICA BRANCH
* One output branch at 1/19, with the half tail taken out through its own input pair at the summing
* nodes. Its fold node (refp) and sink drain (refn) are the targets the boosters hold foldp and srcp
* on, so every main device sees the replica's voltages and cmbias is the sink gate level that
* balances the branch.
xmr3 refp vbp vdd vdd sg13_lv_pmos w=24u l=0.5u ng=2 as=8.16p ad=4.08p ps=49.36u pd=24.68u
xmr1 refp topp rtail vss sg13_lv_nmos w=2.63u l=0.5u ng=1 as=0.894p ad=0.894p ps=6.04u pd=6.04u
xmr2 refp topn rtail vss sg13_lv_nmos w=2.63u l=0.5u ng=1 as=0.894p ad=0.894p ps=6.04u pd=6.04u
xmr0 rtail vbn vss vss sg13_lv_nmos w=5.526u l=0.5u ng=1 as=1.879p ad=1.879p ps=11.73u pd=11.73u
xmr5 cmbias vcp refp vdd sg13_lv_pmos w=6.316u l=0.3u ng=1 as=2.147p ad=2.147p ps=13.31u pd=13.31u
xmr7 cmbias vcn refn vss sg13_lv_nmos w=2.842u l=0.5u ng=1 as=0.9663p ad=0.9663p ps=6.364u pd=6.364u
xmr9 refn cmbias vss vss sg13_lv_nmos w=2.842u l=0.5u ng=1 as=0.9663p ad=0.9663p ps=6.364u pd=6.364u

* PMOS CASCODE BOOSTERS
* Folded stages: an NMOS pair takes foldp and refp near vdd less 0.13 V, and PMOS cascodes on vcp
* fold its current down to a cascoded NMOS mirror whose output sits at the cascode gate level near
* 0.45 V.
* 20 uA a side in the pair and 10 uA in each folded branch put the booster's unity-gain frequency
* above the main loop's at ff_hot.
xmbp0 tailbp vbn vss vss sg13_lv_nmos w=15u l=0.5u ng=2 as=5.1p ad=2.55p ps=31.36u pd=15.68u
xmbp1 foldrpu refp tailbp vss sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u
xmbp2 foldspu senseup tailbp vss sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u
xmbp3 mirbp vcn mircbp vss sg13_lv_nmos w=5.4u l=0.5u ng=1 as=1.836p ad=1.836p ps=11.48u pd=11.48u
xmbp4 boostpp vcn mirobp vss sg13_lv_nmos w=5.4u l=0.5u ng=1 as=1.836p ad=1.836p ps=11.48u pd=11.48u
xmbp9 mircbp mirbp vss vss sg13_lv_nmos w=2.7u l=0.5u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u
xmbp10 mirobp mirbp vss vss sg13_lv_nmos w=2.7u l=0.5u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u
xmbp5 mirbp vcp foldrpu vdd sg13_lv_pmos w=12u l=0.3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmbp6 boostpp vcp foldspu vdd sg13_lv_pmos w=12u l=0.3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmbp7 foldrpu vbp vdd vdd sg13_lv_pmos w=36u l=0.5u ng=3 as=8.16p ad=8.16p ps=49.36u pd=49.36u
xmbp8 foldspu vbp vdd vdd sg13_lv_pmos w=36u l=0.5u ng=3 as=8.16p ad=8.16p ps=49.36u pd=49.36u
xmbn0 tailbn vbn vss vss sg13_lv_nmos w=15u l=0.5u ng=2 as=5.1p ad=2.55p ps=31.36u pd=15.68u
xmbn1 foldrnu refp tailbn vss sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u
xmbn2 foldsnu senseun tailbn vss sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u
xmbn3 mirbn vcn mircbn vss sg13_lv_nmos w=5.4u l=0.5u ng=1 as=1.836p ad=1.836p ps=11.48u pd=11.48u
xmbn4 boostpn vcn mirobn vss sg13_lv_nmos w=5.4u l=0.5u ng=1 as=1.836p ad=1.836p ps=11.48u pd=11.48u
xmbn9 mircbn mirbn vss vss sg13_lv_nmos w=2.7u l=0.5u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u
xmbn10 mirobn mirbn vss vss sg13_lv_nmos w=2.7u l=0.5u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u
xmbn5 mirbn vcp foldrnu vdd sg13_lv_pmos w=12u l=0.3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmbn6 boostpn vcp foldsnu vdd sg13_lv_pmos w=12u l=0.3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmbn7 foldrnu vbp vdd vdd sg13_lv_pmos w=36u l=0.5u ng=3 as=8.16p ad=8.16p ps=49.36u pd=49.36u
xmbn8 foldsnu vbp vdd vdd sg13_lv_pmos w=36u l=0.5u ng=3 as=8.16p ad=8.16p ps=49.36u pd=49.36u

* BOOSTER COMPENSATION
* The second pole of each booster loop lies near 250 MHz. These capacitors bring the boosters'
* unity-gain frequency down towards 80 MHz, still four times the main loop's, for 60 degrees.
* The PMOS cascodes' caps go to vdd, so their gates ride with the supply like their sources; tied
* to vss they held the gates still against 37 MHz ripple, and the worst amp_psrr37 of 10 seeds
* was 5 dB lower.
xcbpp boostpp vdd cap_cmim w=10u l=10u
xcbpn boostpn vdd cap_cmim w=10u l=10u
xcbnp boostnp vss cap_cmim w=12.9u l=12.9u
xcbnn boostnn vss cap_cmim w=12.9u l=12.9u

* BOOSTER SENSE RESISTORS
* About 20 ohm of silicided poly in each sense line. They cost nothing at the booster gates and give
* the booster bench a place to break each booster loop.
xrsenseup foldp senseup vss rsil w=1u l=2u
xrsenseun foldn senseun vss rsil w=1u l=2u
xrsenselp srcp senselp vss rsil w=1u l=2u
xrsenseln srcn senseln vss rsil w=1u l=2u

* NMOS CASCODE BOOSTERS
* Folded stages: a PMOS pair takes srcp and refn near 0.12 V directly, and NMOS cascodes on vcn fold
* its current up to a cascoded PMOS mirror whose output sits at the cascode gate level near 0.5 V.
xmcp0 tailcp vbp vdd vdd sg13_lv_pmos w=48u l=0.5u ng=4 as=12.24p ad=8.16p ps=74.04u pd=49.36u
xmcp1 foldrp refn tailcp vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u
xmcp2 foldsp senselp tailcp vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u
xmcp3 mircp vcp mirccp vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmcp4 boostnp vcp mirocp vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmcp9 mirccp mircp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcp10 mirocp mircp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcp5 mircp vcn foldrp vss sg13_lv_nmos w=5.4u l=0.5u ng=1 as=1.836p ad=1.836p ps=11.48u pd=11.48u
xmcp6 boostnp vcn foldsp vss sg13_lv_nmos w=5.4u l=0.5u ng=1 as=1.836p ad=1.836p ps=11.48u pd=11.48u
xmcp7 foldrp vbn vss vss sg13_lv_nmos w=11.25u l=0.5u ng=1 as=3.825p ad=3.825p ps=23.18u pd=23.18u
xmcp8 foldsp vbn vss vss sg13_lv_nmos w=11.25u l=0.5u ng=1 as=3.825p ad=3.825p ps=23.18u pd=23.18u
xmcn0 tailcn vbp vdd vdd sg13_lv_pmos w=48u l=0.5u ng=4 as=12.24p ad=8.16p ps=74.04u pd=49.36u
xmcn1 foldrn refn tailcn vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u
xmcn2 foldsn senseln tailcn vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u
xmcn3 mircn vcp mirccn vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmcn4 boostnn vcp mirocn vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmcn9 mirccn mircn vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcn10 mirocn mircn vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcn5 mircn vcn foldrn vss sg13_lv_nmos w=5.4u l=0.5u ng=1 as=1.836p ad=1.836p ps=11.48u pd=11.48u
xmcn6 boostnn vcn foldsn vss sg13_lv_nmos w=5.4u l=0.5u ng=1 as=1.836p ad=1.836p ps=11.48u pd=11.48u
xmcn7 foldrn vbn vss vss sg13_lv_nmos w=11.25u l=0.5u ng=1 as=3.825p ad=3.825p ps=23.18u pd=23.18u
xmcn8 foldsn vbn vss vss sg13_lv_nmos w=11.25u l=0.5u ng=1 as=3.825p ad=3.825p ps=23.18u pd=23.18u

* FEEDBACK CAPACITORS
* 2 Cu1 per side, the coarse array's own unit, so the gain of 16 is a unit ratio
xcfp1 topp fbp cap_cmim w=5.16u l=5.16u
xcfp2 topp fbp cap_cmim w=5.16u l=5.16u
xcfn1 topn fbn cap_cmim w=5.16u l=5.16u
xcfn2 topn fbn cap_cmim w=5.16u l=5.16u

* RESET SWITCHES
* Cf discharge near 0.6 V. L 0.5u for the lower threshold, and minimum width so that little charge
* lands on the top plates when it opens.
xms1 fbp reset_t topp vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms2 fbp reset_b topp vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms3 fbn reset_t topn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms4 fbn reset_b topn vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* output short around 0.53 V
xms5 outp reset_t outn vss sg13_lv_nmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xms6 outp reset_b outn vdd sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* CONNECT SWITCHES
* Below 2 kohm from 0.23 to 0.83 V at 1.065 V, which keeps the zero with Cf above 1 GHz
xms7 outp connect_t fbp vss sg13_lv_nmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xms8 outp connect_b fbp vdd sg13_lv_pmos w=20u l=0.3u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u
xms9 outn connect_t fbn vss sg13_lv_nmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xms10 outn connect_b fbn vdd sg13_lv_pmos w=20u l=0.3u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u

* DRIVERS
xmd1 reset_b reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd2 reset_b reset vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmd3 reset_t reset_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmd4 reset_t reset_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmd5 connect_b connect vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd6 connect_b connect vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmd7 connect_t connect_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmd8 connect_t connect_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmd9 preset_b preset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd10 preset_b preset vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmd11 preset_t preset_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd12 preset_t preset_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends
