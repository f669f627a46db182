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
* cmctl sits near 0.3 to 0.45 V, so an nmos alone is on; minimum size for little charge on cmctl
xs5 rbp refresh_b cmctl vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs6 rbn refresh_b cmctl vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Half-size dummies on the opposite phase take back the channel charge that xs5, xs6 and xs13 leave
* on cmctl when they open, which otherwise settles as a common-mode error.
xs14 cmctl refresh_t cmctl vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs15 cmctl preset_b cmctl vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u

* REFRESH SIDE SWITCHES
* vocm at 0.53 V is mid-rail at 1.08 V: transmission gates at L 0.3u for the lower threshold
xs7 rap refresh_t vocm vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs8 rap refresh_b vocm vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs9 ran refresh_t vocm vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs10 ran refresh_b vocm vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs11 rbp refresh_t cmbias vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs12 rbn refresh_t cmbias vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs16 rbp refresh_b rbp vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xs17 rbn refresh_b rbn vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u

* PRESET SWITCHES
* While the controller is in reset, cmctl is held on cmbias and both outputs on vocm, so the sense
* capacitors start with the charge of the balanced loop. The output gates are wide because the
* amplifier's common-mode current imbalance flows through them, about 6 uA before the loop runs.
xs13 cmctl preset_t cmbias vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs18 outp preset_t vocm vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
xs19 outp preset_b vocm vdd sg13_lv_pmos w=20u l=0.13u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u
xs20 outn preset_t vocm vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
xs21 outn preset_b vocm vdd sg13_lv_pmos w=20u l=0.13u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u

* DRIVERS
xd1 refresh_b refresh vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd2 refresh_b refresh vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd3 refresh_t refresh_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd4 refresh_t refresh_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd5 preset_b preset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd6 preset_b preset vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd7 preset_t preset_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd8 preset_t preset_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends
