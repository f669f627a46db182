.subckt coarse_dac vinp vinn vrefp vrefn vcm topp topn sample sample_top code4 code3 code2 code1 code0 dummy_step vdd vss

* P SIDE ARRAY
* Unit cells of 5.16u square, so the edge term scales with the weight at every cap corner
xcp4_0 topp bp4 cap_cmim w=5.16u l=5.16u
xcp4_1 topp bp4 cap_cmim w=5.16u l=5.16u
xcp4_2 topp bp4 cap_cmim w=5.16u l=5.16u
xcp4_3 topp bp4 cap_cmim w=5.16u l=5.16u
xcp4_4 topp bp4 cap_cmim w=5.16u l=5.16u
xcp4_5 topp bp4 cap_cmim w=5.16u l=5.16u
xcp4_6 topp bp4 cap_cmim w=5.16u l=5.16u
xcp4_7 topp bp4 cap_cmim w=5.16u l=5.16u
xcp4_8 topp bp4 cap_cmim w=5.16u l=5.16u
xcp4_9 topp bp4 cap_cmim w=5.16u l=5.16u
xcp4_10 topp bp4 cap_cmim w=5.16u l=5.16u
xcp4_11 topp bp4 cap_cmim w=5.16u l=5.16u
xcp4_12 topp bp4 cap_cmim w=5.16u l=5.16u
xcp4_13 topp bp4 cap_cmim w=5.16u l=5.16u
xcp4_14 topp bp4 cap_cmim w=5.16u l=5.16u
xcp4_15 topp bp4 cap_cmim w=5.16u l=5.16u
xcp3_0 topp bp3 cap_cmim w=5.16u l=5.16u
xcp3_1 topp bp3 cap_cmim w=5.16u l=5.16u
xcp3_2 topp bp3 cap_cmim w=5.16u l=5.16u
xcp3_3 topp bp3 cap_cmim w=5.16u l=5.16u
xcp3_4 topp bp3 cap_cmim w=5.16u l=5.16u
xcp3_5 topp bp3 cap_cmim w=5.16u l=5.16u
xcp3_6 topp bp3 cap_cmim w=5.16u l=5.16u
xcp3_7 topp bp3 cap_cmim w=5.16u l=5.16u
xcp2_0 topp bp2 cap_cmim w=5.16u l=5.16u
xcp2_1 topp bp2 cap_cmim w=5.16u l=5.16u
xcp2_2 topp bp2 cap_cmim w=5.16u l=5.16u
xcp2_3 topp bp2 cap_cmim w=5.16u l=5.16u
xcp1_0 topp bp1 cap_cmim w=5.16u l=5.16u
xcp1_1 topp bp1 cap_cmim w=5.16u l=5.16u
xcp0_0 topp bp0 cap_cmim w=5.16u l=5.16u
xcpd topp bpd cap_cmim w=5.16u l=5.16u $ dummy

* N SIDE ARRAY
xcn4_0 topn bn4 cap_cmim w=5.16u l=5.16u
xcn4_1 topn bn4 cap_cmim w=5.16u l=5.16u
xcn4_2 topn bn4 cap_cmim w=5.16u l=5.16u
xcn4_3 topn bn4 cap_cmim w=5.16u l=5.16u
xcn4_4 topn bn4 cap_cmim w=5.16u l=5.16u
xcn4_5 topn bn4 cap_cmim w=5.16u l=5.16u
xcn4_6 topn bn4 cap_cmim w=5.16u l=5.16u
xcn4_7 topn bn4 cap_cmim w=5.16u l=5.16u
xcn4_8 topn bn4 cap_cmim w=5.16u l=5.16u
xcn4_9 topn bn4 cap_cmim w=5.16u l=5.16u
xcn4_10 topn bn4 cap_cmim w=5.16u l=5.16u
xcn4_11 topn bn4 cap_cmim w=5.16u l=5.16u
xcn4_12 topn bn4 cap_cmim w=5.16u l=5.16u
xcn4_13 topn bn4 cap_cmim w=5.16u l=5.16u
xcn4_14 topn bn4 cap_cmim w=5.16u l=5.16u
xcn4_15 topn bn4 cap_cmim w=5.16u l=5.16u
xcn3_0 topn bn3 cap_cmim w=5.16u l=5.16u
xcn3_1 topn bn3 cap_cmim w=5.16u l=5.16u
xcn3_2 topn bn3 cap_cmim w=5.16u l=5.16u
xcn3_3 topn bn3 cap_cmim w=5.16u l=5.16u
xcn3_4 topn bn3 cap_cmim w=5.16u l=5.16u
xcn3_5 topn bn3 cap_cmim w=5.16u l=5.16u
xcn3_6 topn bn3 cap_cmim w=5.16u l=5.16u
xcn3_7 topn bn3 cap_cmim w=5.16u l=5.16u
xcn2_0 topn bn2 cap_cmim w=5.16u l=5.16u
xcn2_1 topn bn2 cap_cmim w=5.16u l=5.16u
xcn2_2 topn bn2 cap_cmim w=5.16u l=5.16u
xcn2_3 topn bn2 cap_cmim w=5.16u l=5.16u
xcn1_0 topn bn1 cap_cmim w=5.16u l=5.16u
xcn1_1 topn bn1 cap_cmim w=5.16u l=5.16u
xcn0_0 topn bn0 cap_cmim w=5.16u l=5.16u
xcnd topn bnd cap_cmim w=5.16u l=5.16u $ dummy

* INPUT TRANSMISSION GATES
* Per unit: nmos 4.75u at L 0.4u and pmos 14.25u at L 0.2u. Summed over a side this gives about 90 ohm
* of Ron spread over 0.2 to 1.0 V at ss_cold. The longer nmos has the lower threshold, which closes the
* mid-rail gap. A pmos ratio of 3 is the flattest per gate area found in dc sweeps. Fingers
* stay at or under 4u (nmos) and 12u (pmos) because wider single fingers lose most of their
* mid-rail conductance in the kit models.
xmtnp4 bp4 tgn vinp vss sg13_lv_nmos w=76u l=0.4u ng=19 as=13.6p ad=13.6p ps=86.8u pd=86.8u
xmtpp4 bp4 tgp vinp vdd sg13_lv_pmos w=228u l=0.2u ng=19 as=40.8p ad=40.8p ps=246.8u pd=246.8u
xmtnp3 bp3 tgn vinp vss sg13_lv_nmos w=38u l=0.4u ng=10 as=7.752p ad=6.46p ps=49.68u pd=41.4u
xmtpp3 bp3 tgp vinp vdd sg13_lv_pmos w=114u l=0.2u ng=10 as=23.256p ad=19.38p ps=140.88u pd=117.4u
xmtnp2 bp2 tgn vinp vss sg13_lv_nmos w=19u l=0.4u ng=5 as=3.876p ad=3.876p ps=24.84u pd=24.84u
xmtpp2 bp2 tgp vinp vdd sg13_lv_pmos w=57u l=0.2u ng=5 as=11.628p ad=11.628p ps=70.44u pd=70.44u
xmtnp1 bp1 tgn vinp vss sg13_lv_nmos w=9.5u l=0.4u ng=3 as=2.1533p ad=2.1533p ps=14.0267u pd=14.0267u
xmtpp1 bp1 tgp vinp vdd sg13_lv_pmos w=28.5u l=0.2u ng=3 as=6.46p ad=6.46p ps=39.36u pd=39.36u
xmtnp0 bp0 tgn vinp vss sg13_lv_nmos w=4.75u l=0.4u ng=2 as=1.615p ad=0.8075p ps=10.86u pd=5.43u
xmtpp0 bp0 tgp vinp vdd sg13_lv_pmos w=14.25u l=0.2u ng=2 as=4.845p ad=2.4225p ps=29.86u pd=14.93u
xmtnpd bpd tgn vinp vss sg13_lv_nmos w=4.75u l=0.4u ng=2 as=1.615p ad=0.8075p ps=10.86u pd=5.43u
xmtppd bpd tgp vinp vdd sg13_lv_pmos w=14.25u l=0.2u ng=2 as=4.845p ad=2.4225p ps=29.86u pd=14.93u
xmtnn4 bn4 tgn vinn vss sg13_lv_nmos w=76u l=0.4u ng=19 as=13.6p ad=13.6p ps=86.8u pd=86.8u
xmtpn4 bn4 tgp vinn vdd sg13_lv_pmos w=228u l=0.2u ng=19 as=40.8p ad=40.8p ps=246.8u pd=246.8u
xmtnn3 bn3 tgn vinn vss sg13_lv_nmos w=38u l=0.4u ng=10 as=7.752p ad=6.46p ps=49.68u pd=41.4u
xmtpn3 bn3 tgp vinn vdd sg13_lv_pmos w=114u l=0.2u ng=10 as=23.256p ad=19.38p ps=140.88u pd=117.4u
xmtnn2 bn2 tgn vinn vss sg13_lv_nmos w=19u l=0.4u ng=5 as=3.876p ad=3.876p ps=24.84u pd=24.84u
xmtpn2 bn2 tgp vinn vdd sg13_lv_pmos w=57u l=0.2u ng=5 as=11.628p ad=11.628p ps=70.44u pd=70.44u
xmtnn1 bn1 tgn vinn vss sg13_lv_nmos w=9.5u l=0.4u ng=3 as=2.1533p ad=2.1533p ps=14.0267u pd=14.0267u
xmtpn1 bn1 tgp vinn vdd sg13_lv_pmos w=28.5u l=0.2u ng=3 as=6.46p ad=6.46p ps=39.36u pd=39.36u
xmtnn0 bn0 tgn vinn vss sg13_lv_nmos w=4.75u l=0.4u ng=2 as=1.615p ad=0.8075p ps=10.86u pd=5.43u
xmtpn0 bn0 tgp vinn vdd sg13_lv_pmos w=14.25u l=0.2u ng=2 as=4.845p ad=2.4225p ps=29.86u pd=14.93u
xmtnnd bnd tgn vinn vss sg13_lv_nmos w=4.75u l=0.4u ng=2 as=1.615p ad=0.8075p ps=10.86u pd=5.43u
xmtpnd bnd tgp vinn vdd sg13_lv_pmos w=14.25u l=0.2u ng=2 as=4.845p ad=2.4225p ps=29.86u pd=14.93u

* TOP-PLATE SWITCHES
* About 1 kohm at vcm at ss_cold. The resistance is constant, so it only adds a fixed tracking delay,
* while its junctions load the top plate.
xmsnp topp ts vcm vss sg13_lv_nmos w=12u l=0.5u ng=3 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xmspp topp tsb vcm vdd sg13_lv_pmos w=36u l=0.3u ng=3 as=8.16p ad=8.16p ps=49.36u pd=49.36u
xmsnn topn ts vcm vss sg13_lv_nmos w=12u l=0.5u ng=3 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xmspn topn tsb vcm vdd sg13_lv_pmos w=36u l=0.3u ng=3 as=8.16p ad=8.16p ps=49.36u pd=49.36u

* REFERENCE SWITCHES
* Per unit: nmos 0.5u (3 kohm at vrefn) and pmos 1u (3 kohm at vrefp), so every bit settles with
* the same time constant, 0.12 ns for the unit cell. Each bit is an inverter between its side's
* local reference rails, driven by the code alone.
xmrpp4 bp4 cb4 rpp vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u
xmrnp4 bp4 cb4 rnp vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xmrpp3 bp3 cb3 rpp vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmrnp3 bp3 cb3 rnp vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrpp2 bp2 cb2 rpp vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrnp2 bp2 cb2 rnp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrpp1 bp1 cb1 rpp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrnp1 bp1 cb1 rnp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrpp0 bp0 cb0 rpp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrnp0 bp0 cb0 rnp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrpn4 bn4 cc4 rpn vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u
xmrnn4 bn4 cc4 rnn vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xmrpn3 bn3 cc3 rpn vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmrnn3 bn3 cc3 rnn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrpn2 bn2 cc2 rpn vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrnn2 bn2 cc2 rnn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrpn1 bn1 cc1 rpn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrnn1 bn1 cc1 rnn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrpn0 bn0 cc0 rpn vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrnn0 bn0 cc0 rnn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrnpd bpd vdd rnp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ dummy P stays on vrefn
xmrpnd bnd step rpn vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrnnd bnd step rnn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* RAIL SWITCHES
* The local rails float while the TGs are closed. The bottom plates of one side then only see
* each other at the same input voltage. Sized at 75 ohm, a quarter of the MSB switch.
xmhpp rpp holdb vrefp vdd sg13_lv_pmos w=40u l=0.13u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
xmhnp rnp hold vrefn vss sg13_lv_nmos w=20u l=0.13u ng=5 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xmhpn rpn holdb vrefp vdd sg13_lv_pmos w=40u l=0.13u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
xmhnn rnn hold vrefn vss sg13_lv_nmos w=20u l=0.13u ng=5 as=4.08p ad=4.08p ps=26.04u pd=26.04u

* TOP-PLATE DRIVER
xmn_st1 st1 sample_top vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_st1 st1 sample_top vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_st2 ts st1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 24u of switch gate at L 0.5u
xmp_st2 ts st1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn_st3 tsb ts vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_st3 tsb ts vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* TRANSMISSION-GATE DRIVER
* The slow chain (L 0.4u in its first stages) holds the gates closed until the top plates have
* opened, so the sampling instant belongs to sample_top alone.
xmn_sd1 sd1 sample vss vss sg13_lv_nmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_sd1 sd1 sample vdd vdd sg13_lv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_sd2 sd2 sd1 vss vss sg13_lv_nmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_sd2 sd2 sd1 vdd vdd sg13_lv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_sd3 sd3 sd2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_sd3 sd3 sd2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_sd4 sd4 sd3 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmp_sd4 sd4 sd3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmn_sd5 sd5 sd4 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmp_sd5 sd5 sd4 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmn_tgp tgp sd4 vss vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ about 1.8 pF of pmos gate
xmp_tgp tgp sd4 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=2 as=8.16p ad=4.08p ps=49.36u pd=24.68u
xmn_tgn tgn sd5 vss vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ about 1.4 pF of nmos gate
xmp_tgn tgn sd5 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=2 as=8.16p ad=4.08p ps=49.36u pd=24.68u

* HOLD
* The references are released only once the nmos gate of the TGs has fallen, which gives the
* break before make in both directions.
xmp_hd_1 hd_x sample vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_hd_2 hd1 tgn hd_x vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_hd_1 hd1 sample vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_hd_2 hd1 tgn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_hd2 holdb hd1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 80u of rail switch gate
xmp_hd2 holdb hd1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn_hd3 hold holdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_hd3 hold holdb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* CODE DRIVERS
xmn_cb4 cb4 code4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_cb4 cb4 code4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_cc4 cc4 cb4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_cc4 cc4 cb4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_cb3 cb3 code3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_cb3 cb3 code3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_cc3 cc3 cb3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_cc3 cc3 cb3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_cb2 cb2 code2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_cb2 cb2 code2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_cc2 cc2 cb2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_cc2 cc2 cb2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_cb1 cb1 code1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_cb1 cb1 code1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_cc1 cc1 cb1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_cc1 cc1 cb1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_cb0 cb0 code0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_cb0 cb0 code0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_cc0 cc0 cb0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_cc0 cc0 cb0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_db stepb dummy_step vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_db stepb dummy_step vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_ds step stepb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_ds step stepb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
xw_vinp vinp vss cparasitic c=20f
xw_vinn vinn vss cparasitic c=20f
xw_topp topp vss cparasitic c=10f
xw_topn topn vss cparasitic c=10f
xw_vrefp vrefp vss cparasitic c=30f
xw_vrefn vrefn vss cparasitic c=30f
xw_vcm vcm vss cparasitic c=10f
xw_tgn tgn vss cparasitic c=30f
xw_tgp tgp vss cparasitic c=30f
xw_hold hold vss cparasitic c=10f
xw_holdb holdb vss cparasitic c=10f
xw_rpp rpp vss cparasitic c=15f
xw_rnp rnp vss cparasitic c=15f
xw_rpn rpn vss cparasitic c=15f
xw_rnn rnn vss cparasitic c=15f

.ends coarse_dac
