.subckt cmfb outp outn cmctl vocm cmbias refresh preset vdd vss

* SENSE CAPACITORS
* 60 fF per side against about 0.3 pF of sink gates on cmctl
xcsp cmctl outp cap_cmim w=6.32u l=6.32u
xcsn cmctl outn cap_cmim w=6.32u l=6.32u

* REFRESH CAPACITORS
* Half the sense value, so an error left after power-up shrinks by about a third every conversion
xcrp rbp rap cap_cmim w=4.47u l=4.47u
xcrn rbn ran cap_cmim w=4.47u l=4.47u

* OUTPUT SIDE SWITCHES
* transmission gates for outputs anywhere in 0.23 to 0.83 V
xs1 rap refresh_b outp vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2 rap refresh_t outp vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs3 ran refresh_b outn vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs4 ran refresh_t outn vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 0.2 um over xs11 and xs12, so the extra plate charge offsets the common-mode rise into amplification,
* which grows with the overdrive as the charge does (4 to 7 mV)
xs5 rbp to_cmctl cmctl vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xs6 rbn to_cmctl cmctl vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
* xs5 and xs6 together, returns the charge they draw from cmctl at the first refresh after preset
xs14 cmctl to_cmbias cmctl vss sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u

* REFRESH SIDE SWITCHES
* vocm at 0.53 V is mid-rail at 1.08 V: transmission gates at L 0.3u for the lower threshold
xs7 rap refresh_t vocm vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs8 rap refresh_b vocm vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs9 ran refresh_t vocm vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs10 ran refresh_b vocm vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* minimum size, and an nmos alone is on at cmbias (0.3 to 0.45 V)
xs11 rbp to_cmbias cmbias vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs12 rbn to_cmbias cmbias vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* PRESET SWITCHES
* While the controller is in reset, cmctl is held on cmbias and both outputs on vocm, so the sense
* capacitors start with the charge of the balanced loop.
* L 0.3u for the lower threshold, since at 0.13u it barely conducted near 0.45 V at ss_cold
xs13 cmctl preset_t cmbias vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* about half of xs13, 0.6 um because at 0.5 um the benches of signoff/cmfb.toml found no operating
* point at tt and ss_hot (the comparator's latch, see the design notes)
xs15 cmctl preset_b cmctl vss sg13_lv_nmos w=0.6u l=0.3u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* wide for the amplifier's common-mode current imbalance before the loop runs (about 6 uA), and
* at L 0.3u, so they still hold the outputs near 0.53 V at ss_cold
xs18 outp preset_t vocm vss sg13_lv_nmos w=10u l=0.3u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
xs19 outp preset_b vocm vdd sg13_lv_pmos w=20u l=0.3u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u
xs20 outn preset_t vocm vss sg13_lv_nmos w=10u l=0.3u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
xs21 outn preset_b vocm vdd sg13_lv_pmos w=20u l=0.3u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u

* REFRESH PHASES
* A plate's switch to cmctl or cmbias must open before any output-side switch moves and close after
* they all have, so that the plate carries only the charge of its own two switches. to_cmbias falls
* two gates after refresh, one ahead of refresh_b, and to_cmctl falls one gate after refresh. Each
* rises only after the output side has switched, so the plates never join cmctl and cmbias at once.
xd1 early_b refresh vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd2 early_b refresh vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd9 early_t early_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd10 early_t early_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd11 refresh_b early_t vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd12 refresh_b early_t vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd3 refresh_t refresh_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd4 refresh_t refresh_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Each gate is a NOR whose pmos takes its source from an earlier inverter that is high exactly when
* the gate may rise, so no node of the gate floats in either steady state (a series pmos pair left a
* floating node that stopped the operating point).
xd13 to_cmbias early_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd14 to_cmbias refresh_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd16 to_cmbias refresh_b early_t vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd17 to_cmctl refresh vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd18 to_cmctl refresh_t vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd20 to_cmctl refresh_t early_b vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PRESET DRIVERS
xd5 preset_b preset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd6 preset_b preset vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd7 preset_t preset_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd8 preset_t preset_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends
