.subckt coarse_dac vinp vinn vrefp vrefn vcm topp topn sample sample_top code4 code3 code2 code1 code0 dummy_step vdd vss

* P SIDE ARRAY
* Unit cells of 5.16u square, so the edge term scales with the weight at every cap corner
xcp4_0 topp bp4 cap_cmim w=5.16u l=5.16u $ bit 4, 16 units
xcp4_1 topp bp4 cap_cmim w=5.16u l=5.16u $ bit 4, 16 units
xcp4_2 topp bp4 cap_cmim w=5.16u l=5.16u $ bit 4, 16 units
xcp4_3 topp bp4 cap_cmim w=5.16u l=5.16u $ bit 4, 16 units
xcp4_4 topp bp4 cap_cmim w=5.16u l=5.16u $ bit 4, 16 units
xcp4_5 topp bp4 cap_cmim w=5.16u l=5.16u $ bit 4, 16 units
xcp4_6 topp bp4 cap_cmim w=5.16u l=5.16u $ bit 4, 16 units
xcp4_7 topp bp4 cap_cmim w=5.16u l=5.16u $ bit 4, 16 units
xcp4_8 topp bp4 cap_cmim w=5.16u l=5.16u $ bit 4, 16 units
xcp4_9 topp bp4 cap_cmim w=5.16u l=5.16u $ bit 4, 16 units
xcp4_10 topp bp4 cap_cmim w=5.16u l=5.16u $ bit 4, 16 units
xcp4_11 topp bp4 cap_cmim w=5.16u l=5.16u $ bit 4, 16 units
xcp4_12 topp bp4 cap_cmim w=5.16u l=5.16u $ bit 4, 16 units
xcp4_13 topp bp4 cap_cmim w=5.16u l=5.16u $ bit 4, 16 units
xcp4_14 topp bp4 cap_cmim w=5.16u l=5.16u $ bit 4, 16 units
xcp4_15 topp bp4 cap_cmim w=5.16u l=5.16u $ bit 4, 16 units
xcp3_0 topp bp3 cap_cmim w=5.16u l=5.16u $ bit 3, 8 units
xcp3_1 topp bp3 cap_cmim w=5.16u l=5.16u $ bit 3, 8 units
xcp3_2 topp bp3 cap_cmim w=5.16u l=5.16u $ bit 3, 8 units
xcp3_3 topp bp3 cap_cmim w=5.16u l=5.16u $ bit 3, 8 units
xcp3_4 topp bp3 cap_cmim w=5.16u l=5.16u $ bit 3, 8 units
xcp3_5 topp bp3 cap_cmim w=5.16u l=5.16u $ bit 3, 8 units
xcp3_6 topp bp3 cap_cmim w=5.16u l=5.16u $ bit 3, 8 units
xcp3_7 topp bp3 cap_cmim w=5.16u l=5.16u $ bit 3, 8 units
xcp2_0 topp bp2 cap_cmim w=5.16u l=5.16u $ bit 2, 4 units
xcp2_1 topp bp2 cap_cmim w=5.16u l=5.16u $ bit 2, 4 units
xcp2_2 topp bp2 cap_cmim w=5.16u l=5.16u $ bit 2, 4 units
xcp2_3 topp bp2 cap_cmim w=5.16u l=5.16u $ bit 2, 4 units
xcp1_0 topp bp1 cap_cmim w=5.16u l=5.16u $ bit 1, 2 units
xcp1_1 topp bp1 cap_cmim w=5.16u l=5.16u $ bit 1, 2 units
xcp0_0 topp bp0 cap_cmim w=5.16u l=5.16u $ bit 0, 1 unit
xcpd topp bpd cap_cmim w=5.16u l=5.16u $ dummy

* N SIDE ARRAY
xcn4_0 topn bn4 cap_cmim w=5.16u l=5.16u $ bit 4, 16 units
xcn4_1 topn bn4 cap_cmim w=5.16u l=5.16u $ bit 4, 16 units
xcn4_2 topn bn4 cap_cmim w=5.16u l=5.16u $ bit 4, 16 units
xcn4_3 topn bn4 cap_cmim w=5.16u l=5.16u $ bit 4, 16 units
xcn4_4 topn bn4 cap_cmim w=5.16u l=5.16u $ bit 4, 16 units
xcn4_5 topn bn4 cap_cmim w=5.16u l=5.16u $ bit 4, 16 units
xcn4_6 topn bn4 cap_cmim w=5.16u l=5.16u $ bit 4, 16 units
xcn4_7 topn bn4 cap_cmim w=5.16u l=5.16u $ bit 4, 16 units
xcn4_8 topn bn4 cap_cmim w=5.16u l=5.16u $ bit 4, 16 units
xcn4_9 topn bn4 cap_cmim w=5.16u l=5.16u $ bit 4, 16 units
xcn4_10 topn bn4 cap_cmim w=5.16u l=5.16u $ bit 4, 16 units
xcn4_11 topn bn4 cap_cmim w=5.16u l=5.16u $ bit 4, 16 units
xcn4_12 topn bn4 cap_cmim w=5.16u l=5.16u $ bit 4, 16 units
xcn4_13 topn bn4 cap_cmim w=5.16u l=5.16u $ bit 4, 16 units
xcn4_14 topn bn4 cap_cmim w=5.16u l=5.16u $ bit 4, 16 units
xcn4_15 topn bn4 cap_cmim w=5.16u l=5.16u $ bit 4, 16 units
xcn3_0 topn bn3 cap_cmim w=5.16u l=5.16u $ bit 3, 8 units
xcn3_1 topn bn3 cap_cmim w=5.16u l=5.16u $ bit 3, 8 units
xcn3_2 topn bn3 cap_cmim w=5.16u l=5.16u $ bit 3, 8 units
xcn3_3 topn bn3 cap_cmim w=5.16u l=5.16u $ bit 3, 8 units
xcn3_4 topn bn3 cap_cmim w=5.16u l=5.16u $ bit 3, 8 units
xcn3_5 topn bn3 cap_cmim w=5.16u l=5.16u $ bit 3, 8 units
xcn3_6 topn bn3 cap_cmim w=5.16u l=5.16u $ bit 3, 8 units
xcn3_7 topn bn3 cap_cmim w=5.16u l=5.16u $ bit 3, 8 units
xcn2_0 topn bn2 cap_cmim w=5.16u l=5.16u $ bit 2, 4 units
xcn2_1 topn bn2 cap_cmim w=5.16u l=5.16u $ bit 2, 4 units
xcn2_2 topn bn2 cap_cmim w=5.16u l=5.16u $ bit 2, 4 units
xcn2_3 topn bn2 cap_cmim w=5.16u l=5.16u $ bit 2, 4 units
xcn1_0 topn bn1 cap_cmim w=5.16u l=5.16u $ bit 1, 2 units
xcn1_1 topn bn1 cap_cmim w=5.16u l=5.16u $ bit 1, 2 units
xcn0_0 topn bn0 cap_cmim w=5.16u l=5.16u $ bit 0, 1 unit
xcnd topn bnd cap_cmim w=5.16u l=5.16u $ dummy

* INPUT TRANSMISSION GATES
* Per unit: nmos 4.75u at L 0.4u and pmos 14.25u at L 0.2u. Summed over a side this gives about 90 ohm
* of Ron spread over 0.2 to 1.0 V at ss_cold. The longer nmos has the lower threshold, which closes the
* mid-rail gap. A pmos ratio of 3 is the flattest per gate area found in dc sweeps. Fingers
* stay at or under 4u (nmos) and 12u (pmos) because wider single fingers lose most of their
* mid-rail conductance in the kit models.
xmtnp4 bp4 tgn vinp vss sg13_lv_nmos w=76u l=0.4u ng=19 as=13.6p ad=13.6p ps=86.8u pd=86.8u $ bit 4, 16 units
xmtpp4 bp4 tgp vinp vdd sg13_lv_pmos w=228u l=0.2u ng=19 as=40.8p ad=40.8p ps=246.8u pd=246.8u $ bit 4, 16 units
xmtnp3 bp3 tgn vinp vss sg13_lv_nmos w=38u l=0.4u ng=10 as=7.752p ad=6.46p ps=49.68u pd=41.4u $ bit 3, 8 units
xmtpp3 bp3 tgp vinp vdd sg13_lv_pmos w=114u l=0.2u ng=10 as=23.256p ad=19.38p ps=140.88u pd=117.4u $ bit 3, 8 units
xmtnp2 bp2 tgn vinp vss sg13_lv_nmos w=19u l=0.4u ng=5 as=3.876p ad=3.876p ps=24.84u pd=24.84u $ bit 2, 4 units
xmtpp2 bp2 tgp vinp vdd sg13_lv_pmos w=57u l=0.2u ng=5 as=11.628p ad=11.628p ps=70.44u pd=70.44u $ bit 2, 4 units
xmtnp1 bp1 tgn vinp vss sg13_lv_nmos w=9.5u l=0.4u ng=3 as=2.1533p ad=2.1533p ps=14.0267u pd=14.0267u $ bit 1, 2 units
xmtpp1 bp1 tgp vinp vdd sg13_lv_pmos w=28.5u l=0.2u ng=3 as=6.46p ad=6.46p ps=39.36u pd=39.36u $ bit 1, 2 units
xmtnp0 bp0 tgn vinp vss sg13_lv_nmos w=4.75u l=0.4u ng=2 as=1.615p ad=0.8075p ps=10.86u pd=5.43u $ bit 0, 1 unit
xmtpp0 bp0 tgp vinp vdd sg13_lv_pmos w=14.25u l=0.2u ng=2 as=4.845p ad=2.4225p ps=29.86u pd=14.93u $ bit 0, 1 unit
xmtnpd bpd tgn vinp vss sg13_lv_nmos w=4.75u l=0.4u ng=2 as=1.615p ad=0.8075p ps=10.86u pd=5.43u $ dummy, 1 unit
xmtppd bpd tgp vinp vdd sg13_lv_pmos w=14.25u l=0.2u ng=2 as=4.845p ad=2.4225p ps=29.86u pd=14.93u $ dummy, 1 unit
xmtnn4 bn4 tgn vinn vss sg13_lv_nmos w=76u l=0.4u ng=19 as=13.6p ad=13.6p ps=86.8u pd=86.8u $ bit 4, 16 units
xmtpn4 bn4 tgp vinn vdd sg13_lv_pmos w=228u l=0.2u ng=19 as=40.8p ad=40.8p ps=246.8u pd=246.8u $ bit 4, 16 units
xmtnn3 bn3 tgn vinn vss sg13_lv_nmos w=38u l=0.4u ng=10 as=7.752p ad=6.46p ps=49.68u pd=41.4u $ bit 3, 8 units
xmtpn3 bn3 tgp vinn vdd sg13_lv_pmos w=114u l=0.2u ng=10 as=23.256p ad=19.38p ps=140.88u pd=117.4u $ bit 3, 8 units
xmtnn2 bn2 tgn vinn vss sg13_lv_nmos w=19u l=0.4u ng=5 as=3.876p ad=3.876p ps=24.84u pd=24.84u $ bit 2, 4 units
xmtpn2 bn2 tgp vinn vdd sg13_lv_pmos w=57u l=0.2u ng=5 as=11.628p ad=11.628p ps=70.44u pd=70.44u $ bit 2, 4 units
xmtnn1 bn1 tgn vinn vss sg13_lv_nmos w=9.5u l=0.4u ng=3 as=2.1533p ad=2.1533p ps=14.0267u pd=14.0267u $ bit 1, 2 units
xmtpn1 bn1 tgp vinn vdd sg13_lv_pmos w=28.5u l=0.2u ng=3 as=6.46p ad=6.46p ps=39.36u pd=39.36u $ bit 1, 2 units
xmtnn0 bn0 tgn vinn vss sg13_lv_nmos w=4.75u l=0.4u ng=2 as=1.615p ad=0.8075p ps=10.86u pd=5.43u $ bit 0, 1 unit
xmtpn0 bn0 tgp vinn vdd sg13_lv_pmos w=14.25u l=0.2u ng=2 as=4.845p ad=2.4225p ps=29.86u pd=14.93u $ bit 0, 1 unit
xmtnnd bnd tgn vinn vss sg13_lv_nmos w=4.75u l=0.4u ng=2 as=1.615p ad=0.8075p ps=10.86u pd=5.43u $ dummy, 1 unit
xmtpnd bnd tgp vinn vdd sg13_lv_pmos w=14.25u l=0.2u ng=2 as=4.845p ad=2.4225p ps=29.86u pd=14.93u $ dummy, 1 unit

* TOP-PLATE SWITCHES
* About 1 kohm at vcm at ss_cold. The resistance is constant, so it only adds a fixed tracking delay,
* while its junctions load the top plate.
xmsnp topp ts vcm vss sg13_lv_nmos w=12u l=0.5u ng=3 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ L 0.5u: Vth 0.36 V at ss_cold, 0.50 V at L 0.13u
xmspp topp tsb vcm vdd sg13_lv_pmos w=36u l=0.3u ng=3 as=8.16p ad=8.16p ps=49.36u pd=49.36u $ L 0.3u: Vth 0.45 V at ss_cold, 0.52 V at L 0.13u
xmsnn topn ts vcm vss sg13_lv_nmos w=12u l=0.5u ng=3 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ as xmsnp
xmspn topn tsb vcm vdd sg13_lv_pmos w=36u l=0.3u ng=3 as=8.16p ad=8.16p ps=49.36u pd=49.36u $ as xmspp

* REFERENCE SWITCHES
* Per unit: nmos 0.5u (3 kohm at vrefn) and pmos 1u (3 kohm at vrefp), so every bit settles with
* the same time constant, 0.12 ns for the unit cell. Each bit is an inverter between its side's
* local reference rails, driven by the code alone.
xmrpp4 bp4 cb4 rpp vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u $ bit 4, 16 units
xmrnp4 bp4 cb4 rnp vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u $ bit 4, 16 units
xmrpp3 bp3 cb3 rpp vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ bit 3, 8 units
xmrnp3 bp3 cb3 rnp vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ bit 3, 8 units
xmrpp2 bp2 cb2 rpp vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ bit 2, 4 units
xmrnp2 bp2 cb2 rnp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ bit 2, 4 units
xmrpp1 bp1 cb1 rpp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ bit 1, 2 units
xmrnp1 bp1 cb1 rnp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bit 1, 2 units
xmrpp0 bp0 cb0 rpp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bit 0, 1 unit
xmrnp0 bp0 cb0 rnp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ bit 0, 1 unit
xmrpn4 bn4 cc4 rpn vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u $ bit 4, 16 units
xmrnn4 bn4 cc4 rnn vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u $ bit 4, 16 units
xmrpn3 bn3 cc3 rpn vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ bit 3, 8 units
xmrnn3 bn3 cc3 rnn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ bit 3, 8 units
xmrpn2 bn2 cc2 rpn vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ bit 2, 4 units
xmrnn2 bn2 cc2 rnn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ bit 2, 4 units
xmrpn1 bn1 cc1 rpn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ bit 1, 2 units
xmrnn1 bn1 cc1 rnn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bit 1, 2 units
xmrpn0 bn0 cc0 rpn vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bit 0, 1 unit
xmrnn0 bn0 cc0 rnn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ bit 0, 1 unit
xmrnpd bpd vdd rnp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ dummy P stays on vrefn
xmrpnd bnd step rpn vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ dummy N, 1 unit
xmrnnd bnd step rnn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ dummy N, 1 unit

* RAIL SWITCHES
* The local rails float while the TGs are closed. The bottom plates of one side then only see
* each other at the same input voltage. Sized at 75 ohm, a quarter of the MSB switch.
xmhpp rpp holdb vrefp vdd sg13_lv_pmos w=40u l=0.13u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u $ 40 pmos units, 10u fingers
xmhnp rnp hold vrefn vss sg13_lv_nmos w=20u l=0.13u ng=5 as=4.08p ad=4.08p ps=26.04u pd=26.04u $ 40 nmos units, 4u fingers
xmhpn rpn holdb vrefp vdd sg13_lv_pmos w=40u l=0.13u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u $ as xmhpp
xmhnn rnn hold vrefn vss sg13_lv_nmos w=20u l=0.13u ng=5 as=4.08p ad=4.08p ps=26.04u pd=26.04u $ as xmhnp

* TOP-PLATE DRIVER
xmn_st1 st1 sample_top vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, drives st2 only
xmp_st1 st1 sample_top vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2:1 pull-up
xmn_st2 ts st1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 24u of switch gate at L 0.5u
xmp_st2 ts st1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2:1 pull-up
xmn_st3 tsb ts vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 72u of switch gate at L 0.3u
xmp_st3 tsb ts vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2:1 pull-up

* TRANSMISSION-GATE DRIVER
* The slow chain (L 0.4u in its first stages) holds the gates closed until the top plates have
* opened, so the sampling instant belongs to sample_top alone.
xmn_sd1 sd1 sample vss vss sg13_lv_nmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ delay stage, L 0.4u
xmp_sd1 sd1 sample vdd vdd sg13_lv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ delay stage, L 0.4u
xmn_sd2 sd2 sd1 vss vss sg13_lv_nmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ delay stage, L 0.4u
xmp_sd2 sd2 sd1 vdd vdd sg13_lv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ delay stage, L 0.4u
xmn_sd3 sd3 sd2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fanout 3 into sd4
xmp_sd3 sd3 sd2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2:1 pull-up
xmn_sd4 sd4 sd3 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 45u of gate: tgp driver, sd5
xmp_sd4 sd4 sd3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 2:1 pull-up
xmn_sd5 sd5 sd4 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 36u of tgn driver gate
xmp_sd5 sd5 sd4 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 2:1 pull-up
xmn_tgp tgp sd4 vss vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ about 1.8 pF of pmos gate
xmp_tgp tgp sd4 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=2 as=8.16p ad=4.08p ps=49.36u pd=24.68u $ 2:1 pull-up, 12u fingers
xmn_tgn tgn sd5 vss vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ about 1.4 pF of nmos gate
xmp_tgn tgn sd5 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=2 as=8.16p ad=4.08p ps=49.36u pd=24.68u $ 2:1 pull-up, 12u fingers

* HOLD
* The references are released only once the nmos gate of the TGs has fallen, which gives the
* break before make in both directions.
xmp_hd_1 hd_x sample vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked pull-up, 2x width
xmp_hd_2 hd1 tgn hd_x vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked pull-up, 2x width
xmn_hd_1 hd1 sample vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, parallel pull-down
xmn_hd_2 hd1 tgn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, light tap on tgn
xmn_hd2 holdb hd1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 80u of rail switch gate
xmp_hd2 holdb hd1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2:1 pull-up
xmn_hd3 hold holdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 40u of rail switch gate
xmp_hd3 hold holdb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2:1 pull-up

* CODE DRIVERS
xmn_cb4 cb4 code4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 27u of gate: P switches, cc4
xmp_cb4 cb4 code4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2:1 pull-up
xmn_cc4 cc4 cb4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 24u of N switch gate
xmp_cc4 cc4 cb4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2:1 pull-up
xmn_cb3 cb3 code3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bit 4 size, 15u of gate
xmp_cb3 cb3 code3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2:1 pull-up
xmn_cc3 cc3 cb3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bit 4 size, 12u of gate
xmp_cc3 cc3 cb3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2:1 pull-up
xmn_cb2 cb2 code2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bit 4 size, 9u of gate
xmp_cb2 cb2 code2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2:1 pull-up
xmn_cc2 cc2 cb2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bit 4 size, 6u of gate
xmp_cc2 cc2 cb2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2:1 pull-up
xmn_cb1 cb1 code1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bit 4 size, 6u of gate
xmp_cb1 cb1 code1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2:1 pull-up
xmn_cc1 cc1 cb1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bit 4 size, 3u of gate
xmp_cc1 cc1 cb1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2:1 pull-up
xmn_cb0 cb0 code0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bit 4 size, 4.5u of gate
xmp_cb0 cb0 code0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2:1 pull-up
xmn_cc0 cc0 cb0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bit 4 size, 1.5u of gate
xmp_cc0 cc0 cb0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2:1 pull-up
xmn_db stepb dummy_step vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, drives ds only
xmp_db stepb dummy_step vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2:1 pull-up
xmn_ds step stepb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, 1.5u of dummy switch gate
xmp_ds step stepb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2:1 pull-up

* WIRE LOADS
xw_vinp vinp vss cparasitic c=20f $ input bus past six TGs
xw_vinn vinn vss cparasitic c=20f $ input bus past six TGs
xw_topp topp vss cparasitic c=10f $ top plate across the array
xw_topn topn vss cparasitic c=10f $ top plate across the array
xw_vrefp vrefp vss cparasitic c=30f $ to the rail switches of both sides
xw_vrefn vrefn vss cparasitic c=30f $ to the rail switches of both sides
xw_vcm vcm vss cparasitic c=10f $ to four top-plate switches
xw_tgn tgn vss cparasitic c=30f $ gate line across both arrays
xw_tgp tgp vss cparasitic c=30f $ gate line across both arrays
xw_hold hold vss cparasitic c=10f $ to both nmos rail switches
xw_holdb holdb vss cparasitic c=10f $ to both pmos rail switches
xw_rpp rpp vss cparasitic c=15f $ local rail along one side
xw_rnp rnp vss cparasitic c=15f $ local rail along one side
xw_rpn rpn vss cparasitic c=15f $ local rail along one side
xw_rnn rnn vss cparasitic c=15f $ local rail along one side

.ends coarse_dac
