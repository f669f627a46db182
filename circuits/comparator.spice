.subckt comparator coarsep coarsen finep finen clock enable select decision vdd vss

* INPUT PAIRS
* nmos pairs: the inputs sit at 0.53 to 0.6 V, where an nmos at L 0.5u or more still has 0.2 V over
* its threshold at ss_cold and a pmos has under 0.1 V. Separate devices on each side so that the
* mismatch draws stay independent.
xmc1 dp coarsep tc vss sg13_lv_nmos w=30u l=1u ng=8 as=6.375p ad=5.1p ps=40.9u pd=32.72u $ WL 30 um2, 1.0 mV pair sigma from 3.9 mV um, gm/ID 5.4 at Vgs 0.6 V (data/gmid/nmos_tt.csv)
xmc2 dn coarsen tc vss sg13_lv_nmos w=30u l=1u ng=8 as=6.375p ad=5.1p ps=40.9u pd=32.72u
xmf1 dp finep tf vss sg13_lv_nmos w=6u l=0.5u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u $ fine offset is a common shift of all fine codes
xmf2 dn finen tf vss sg13_lv_nmos w=6u l=0.5u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
xmtc tc evc vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ narrow tail lifts the source node and the pair gm/ID, so the latch offset is divided by more
xmtf tf evf vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* LATCH
xmn3 outa outb dp vss sg13_lv_nmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ L 0.4u keeps the 2 nm length mismatch small
xmn4 outb outa dn vss sg13_lv_nmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp3 outa outb vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp4 outb outa vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* RESET
xmr0 outa ev vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr1 outb ev vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr2 dp ev vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr3 dn ev vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* CLOCK BUFFER
* enable and select change only while the clock is high, where ev is low whatever they do,
* so the gated tails see no glitch.
xmn_enb enb enable vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_enb enb enable vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_ev_1 ev_x clock vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp_ev_2 ev enb ev_x vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn_ev_1 ev clock vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_ev_2 ev enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_evb evb ev vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_evb evb ev vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_selb selb select vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_selb selb select vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_sel sel selb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_sel sel selb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_evc_1 evc_x evb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmp_evc_2 evc selb evc_x vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmn_evc_1 evc evb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmn_evc_2 evc selb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmp_evf_1 evf_x evb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp_evf_2 evf sel evf_x vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn_evf_1 evf evb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_evf_2 evf sel vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT LATCH
* Equal inverters buffer outa and outb. A latch gate on them directly loads them by its held
* state and gave 2.8 mV of hysteresis. The NOR pair holds the decision through reset.
xmn_ia seta outa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_ia seta outa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_ib setb outb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_ib setb outb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_sq_1 sq_x setb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_sq_2 q qb sq_x vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_sq_1 q setb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_sq_2 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_sqb_1 sqb_x seta vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_sqb_2 qb q sqb_x vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_sqb_1 qb seta vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_sqb_2 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_dq qload q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the load on qb
xmp_dq qload q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_dqb decision qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_dqb decision qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* WIRE LOADS
xw_coarsep coarsep vss cparasitic c=5f
xw_coarsen coarsen vss cparasitic c=5f
xw_finep finep vss cparasitic c=5f
xw_finen finen vss cparasitic c=5f
xw_clock clock vss cparasitic c=5f

.ends comparator
