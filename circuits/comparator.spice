.subckt comparator coarsep coarsen finep finen clock enable select decision vdd vss

* INPUT PAIRS
* nmos pairs: the inputs sit at 0.53 to 0.6 V, where an nmos at L 0.5u or more still has 0.2 V over
* its threshold at ss_cold and a pmos has under 0.1 V. Separate devices on each side so that the
* mismatch draws stay independent.
xmc1 dcp coarsep tc vss sg13_lv_nmos w=60u l=1u ng=16 as=11.475p ad=10.2p ps=73.62u pd=65.44u $ 60 um2: offset over attenuation falls as the pair grows
xmc2 dcn coarsen tc vss sg13_lv_nmos w=60u l=1u ng=16 as=11.475p ad=10.2p ps=73.62u pd=65.44u $ matches xmc1
xmf1 dfp finep tf vss sg13_lv_nmos w=6u l=0.5u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u $ fine offset is a common shift of all fine codes
xmf2 dfn finen tf vss sg13_lv_nmos w=6u l=0.5u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u $ matches xmf1
xmtc tc evc vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ narrow tail lifts the source node and the pair gm/ID, so the latch offset is divided by more
xmtf tf evf vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same 2u tail as xmtc

* SELECT SWITCHES
* Each pair reaches the latch through its own series switches, and the unselected pair's are open.
* With its tail off alone, a pair still conducts from its source into a drain that falls below its
* gate voltage less a threshold, so the held voltage of the other stage moved the threshold.
xmsc1 dp selc dcp vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u $ cascode of the coarse pair
xmsc2 dn selc dcn vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u $ matches xmsc1
xmsf1 dp self dfp vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ fine pair carries the same tail
xmsf2 dn self dfn vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ same size as xmsf1

* LATCH
xmn3 outa outb dp vss sg13_lv_nmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ L 0.4u for latch matching
xmn4 outb outa dn vss sg13_lv_nmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches xmn3
xmp3 outa outb vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ L 0.3u for matching
xmp4 outb outa vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches xmp3

* RESET
xmr0 outa ev vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small: outa light, 5 ns to reset
xmr1 outb ev vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, keeps outb light
xmr2 dp ev vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, keeps dp light
xmr3 dn ev vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, keeps dn light

* CLOCK BUFFER
* enable and select change only while the clock is high, where ev is low whatever they do,
* so the gated tails see no glitch.
xmn_enb enb enable vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, enable settles in reset
xmp_enb enb enable vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2:1 pull-up
xmp_ev_1 ev_x clock vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ stacked 2x: ev rise starts evaluation
xmp_ev_2 ev enb ev_x vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ stacked pull-up, 2x width
xmn_ev_1 ev clock vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 7u of gate: reset and evb
xmn_ev_2 ev enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parallel pull-down
xmn_evb evb ev vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 12.5u of gate: evc and evf
xmp_evb evb ev vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2:1 pull-up
xmn_selb selb select vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, select settles in reset
xmp_selb selb select vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2:1 pull-up
xmn_sel sel selb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, select settles in reset
xmp_sel sel selb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2:1 pull-up
xmn_selc selc selb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 12u of coarse switch gate
xmp_selc selc selb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2:1 pull-up
xmn_self self sel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 6u of fine switch gate
xmp_self self sel vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2:1 pull-up
xmp_evc_1 evc_x evb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ stacked, 1.5x evf: coarse edge is timed
xmp_evc_2 evc selb evc_x vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ stacked pull-up, 2x width
xmn_evc_1 evc evb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ parallel pull-down
xmn_evc_2 evc selb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ parallel pull-down
xmp_evf_1 evf_x evb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ stacked pull-up, 2x width
xmp_evf_2 evf sel evf_x vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ stacked pull-up, 2x width
xmn_evf_1 evf evb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parallel pull-down
xmn_evf_2 evf sel vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parallel pull-down

* OUTPUT LATCH
* Equal inverters buffer outa and outb. A latch gate on them directly loads them by its held
* state and gave 2.8 mV of hysteresis. The NOR pair holds the decision through reset.
xmn_ia seta outa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, light on outa
xmp_ia seta outa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2:1 pull-up
xmn_ib setb outb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, light on outb
xmp_ib setb outb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2:1 pull-up
xmp_sq_1 sq_x setb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, keeps the latch light
xmp_sq_2 q qb sq_x vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, keeps the latch light
xmn_sq_1 q setb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, sets the latch
xmn_sq_2 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, feedback only
xmp_sqb_1 sqb_x seta vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, keeps the latch light
xmp_sqb_2 qb q sqb_x vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, keeps the latch light
xmn_sqb_1 qb seta vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, sets the latch
xmn_sqb_2 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, feedback only
xmn_dq qload q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the load on qb
xmp_dq qload q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xmp_dqb
xmn_dqb decision qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives decision off the block
xmp_dqb decision qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2:1 pull-up

* WIRE LOADS
xw_coarsep coarsep vss cparasitic c=5f $ stub to the pair gate
xw_coarsen coarsen vss cparasitic c=5f $ stub to the pair gate
xw_finep finep vss cparasitic c=5f $ stub to the pair gate
xw_finen finen vss cparasitic c=5f $ stub to the pair gate
xw_clock clock vss cparasitic c=5f $ stub to the ev gate

.ends comparator
