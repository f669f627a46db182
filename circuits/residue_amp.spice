.subckt residue_amp topp topn outp outn cmctl cmbias ibias reset connect vdd vss

* The input gates stay on the top plates at all times, so no switch touches the summing nodes while
* the coarse SAR moves them. During reset the output plate of Cf is shorted to its top plate, which
* empties Cf without loading the summing node, and the outputs are shorted together while the CMFB
* holds their common mode. At connect the output plate moves onto the amplifier output and the
* top-plate charge transfers onto Cf. The connect switch is the only device in series with Cf.

* INPUT PAIR AND TAIL
* gm/ID 15.6 at L 0.5u, 2.8 uA/um (data/gmid/nmos_tt.csv): 4.3 mS, 560 MHz into the 1.2 pF of
* fine DAC, CMFB, Cf and junctions; 50 um2 per side keeps the pair's own offset near 0.55 mV sigma
xm1 foldp topp tail vss sg13_lv_nmos w=100u l=0.5u ng=10 as=20.4p ad=17p ps=124.1u pd=103.4u
xm2 foldn topn tail vss sg13_lv_nmos w=100u l=0.5u ng=10 as=20.4p ad=17p ps=124.1u pd=103.4u
* 28 units of xmb0 (560 uA), gm/ID 16 at 2.67 uA/um; 0.19 V across it at ss_cold
xm0 tail ibias vss vss sg13_lv_nmos w=210u l=0.5u ng=28 as=38.25p ad=35.7p ps=235.2u pd=219.5u

* FOLDING CURRENT SOURCES
* 19 units of xmb2 (380 uA), gm/ID 15.5 at L 0.5u, 0.83 uA/um (data/gmid/pmos_tt.csv)
xm3 foldp vbp vdd vdd sg13_lv_pmos w=456u l=0.5u ng=38 as=81.6p ad=77.52p ps=493.6u pd=468.9u
xm4 foldn vbp vdd vdd sg13_lv_pmos w=456u l=0.5u ng=38 as=81.6p ad=77.52p ps=493.6u pd=468.9u

* CASCODES
* gm/ID 18 at L 0.3u, 0.83 uA/um (data/gmid/pmos_tt.csv), 100 uA
xm5 outp vcp foldp vdd sg13_lv_pmos w=120u l=0.3u ng=12 as=23.8p ad=20.4p ps=144.8u pd=124.1u
xm6 outn vcp foldn vdd sg13_lv_pmos w=120u l=0.3u ng=12 as=23.8p ad=20.4p ps=144.8u pd=124.1u
* gm/ID 18 at L 0.5u, 1.85 uA/um (data/gmid/nmos_tt.csv)
xm7 outp vcn srcp vss sg13_lv_nmos w=54u l=0.5u ng=6 as=12.24p ad=9.18p ps=74.72u pd=56.04u
xm8 outn vcn srcn vss sg13_lv_nmos w=54u l=0.5u ng=6 as=12.24p ad=9.18p ps=74.72u pd=56.04u

* OUTPUT SINKS
* gm/ID 18 at L 0.5u, 1.85 uA/um (data/gmid/nmos_tt.csv); cmctl sets their current
xm9 srcp cmctl vss vss sg13_lv_nmos w=54u l=0.5u ng=6 as=12.24p ad=9.18p ps=74.72u pd=56.04u
xm10 srcn cmctl vss vss sg13_lv_nmos w=54u l=0.5u ng=6 as=12.24p ad=9.18p ps=74.72u pd=56.04u

* BIAS
* diode for the 20 uA ibias, gm/ID 16 at L 0.5u, 2.67 uA/um (data/gmid/nmos_tt.csv)
xmb0 ibias ibias vss vss sg13_lv_nmos w=7.5u l=0.5u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u
xmb1 vbp ibias vss vss sg13_lv_nmos w=7.5u l=0.5u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u
* 20 uA pmos unit, gm/ID 15.5 at L 0.5u (data/gmid/pmos_tt.csv)
xmb2 vbp vbp vdd vdd sg13_lv_pmos w=24u l=0.5u ng=2 as=8.16p ad=4.08p ps=49.36u pd=24.68u
* Starved diodes (13 and 11 uA/um, gm/ID below 10) put the cascode gates one saturation voltage
* beyond the cascode's own gate-source voltage: 0.15 to 0.18 V across xm3 and 0.13 to 0.15 V
* across xm9 at every corner.
xmb4 vcp ibias vss vss sg13_lv_nmos w=7.5u l=0.5u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u
xmb3 vcp vcp vdd vdd sg13_lv_pmos w=1.5u l=0.2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmb5 vcn vbp vdd vdd sg13_lv_pmos w=24u l=0.5u ng=2 as=8.16p ad=4.08p ps=49.36u pd=24.68u
xmb6 vcn vcn vss vss sg13_lv_nmos w=1.8u l=0.3u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u

* CMBIAS REPLICA
* Output branch at a tenth of its current. Its gate voltage is the cmctl level that balances the
* branch, which the CMFB takes as its reference. The pmos unit sees 0.5 V more than xm3 and the
* tail is not replicated, so the common mode settles within 16 mV of vocm rather than on it.
xmr1 cmbias vbp vdd vdd sg13_lv_pmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmr2 cmbias vcn replica vss sg13_lv_nmos w=5.4u l=0.5u ng=1 as=1.836p ad=1.836p ps=11.48u pd=11.48u
xmr3 replica cmbias vss vss sg13_lv_nmos w=5.4u l=0.5u ng=1 as=1.836p ad=1.836p ps=11.48u pd=11.48u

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
xms8 outp connect_b fbp vdd sg13_lv_pmos w=20u l=0.3u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xms9 outn connect_t fbn vss sg13_lv_nmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xms10 outn connect_b fbn vdd sg13_lv_pmos w=20u l=0.3u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* DRIVERS
xmd1 reset_b reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd2 reset_b reset vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmd3 reset_t reset_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmd4 reset_t reset_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmd5 connect_b connect vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd6 connect_b connect vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmd7 connect_t connect_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmd8 connect_t connect_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* WIRE LOADS
xwfoldp foldp vss cparasitic c=6f
xwfoldn foldn vss cparasitic c=6f
xwtail tail vss cparasitic c=4f
xwoutp outp vss cparasitic c=8f
xwoutn outn vss cparasitic c=8f
xwfbp fbp vss cparasitic c=4f $ Cf bottom plate and strap
xwfbn fbn vss cparasitic c=4f
xwvbp vbp vss cparasitic c=10f
xwvcp vcp vss cparasitic c=10f
xwvcn vcn vss cparasitic c=10f
xwcmbias cmbias vss cparasitic c=6f
xwcmctl cmctl vss cparasitic c=6f
.ends
