.subckt fine_dac outp outn vrefp vrefn finep finen track fcode6 fcode5 fcode4 fcode3 fcode2 fcode1 fcode0 dither_p1 dither_p0 dither_n1 dither_n0 vdd vss

* CAPACITOR ARRAY
* One square a bit, sized so that area and edge together give the weight times 16 fF
xcp6 finep bp6 cap_cmim w=13.011u l=13.011u $ bit 6, 16 units
xcp5 finep bp5 cap_cmim w=9.184u l=9.184u $ bit 5, 8 units
xcp4 finep bp4 cap_cmim w=6.479u l=6.479u $ bit 4, 4 units
xcp3 finep bp3 cap_cmim w=4.566u l=4.566u $ bit 3, 2 units
xcp2 finep bp2 cap_cmim w=3.213u l=3.213u $ bit 2, 1 unit
xcp1 finep bp1 cap_cmim w=2.257u l=2.257u $ bit 1, 0.5 unit
xcph finep bph cap_cmim w=2.257u l=2.257u $ h, 0.5 unit, P side switched
xcpd1 finep bdp1 cap_cmim w=1.16u l=1.16u $ dither, 1/8 unit (2 fF)
xcpd0 finep bdp0 cap_cmim w=1.16u l=1.16u $ dither, 1/8 unit (2 fF)

xcn6 finen bn6 cap_cmim w=13.011u l=13.011u $ bit 6, 16 units
xcn5 finen bn5 cap_cmim w=9.184u l=9.184u $ bit 5, 8 units
xcn4 finen bn4 cap_cmim w=6.479u l=6.479u $ bit 4, 4 units
xcn3 finen bn3 cap_cmim w=4.566u l=4.566u $ bit 3, 2 units
xcn2 finen bn2 cap_cmim w=3.213u l=3.213u $ bit 2, 1 unit
xcn1 finen bn1 cap_cmim w=2.257u l=2.257u $ bit 1, 0.5 unit
xcnh finen vrefn cap_cmim w=2.257u l=2.257u $ h, 0.5 unit, held on vrefn
xcnd1 finen bdn1 cap_cmim w=1.16u l=1.16u $ dither, 1/8 unit (2 fF)
xcnd0 finen bdn0 cap_cmim w=1.16u l=1.16u $ dither, 1/8 unit (2 fF)

* TRACK SWITCHES
* Same geometry as the coarse TGs, 1.5 kohm at mid-rail at ss_cold (0.8 ns into the array). Kept
* small because their channel charge lands on the held top plates as a signal-dependent step.
xmtnp finep tn outp vss sg13_lv_nmos w=6u l=0.4u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u $ 6u keeps injection a gain error
xmtpp finep tp outp vdd sg13_lv_pmos w=18u l=0.2u ng=2 as=6.12p ad=3.06p ps=37.36u pd=18.68u $ 18u keeps injection a gain error
xmtnn finen tn outn vss sg13_lv_nmos w=6u l=0.4u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u $ as xmtnp
xmtpn finen tp outn vdd sg13_lv_pmos w=18u l=0.2u ng=2 as=6.12p ad=3.06p ps=37.36u pd=18.68u $ as xmtpp

* BOTTOM-PLATE DRIVERS
* Inverters between vrefp and vrefn. Per unit nmos 0.3u and pmos 0.6u (5 kohm), 0.08 ns into 16 fF.
* The half units and the dither capacitors use the minimum width.
xmbpp6 bp6 gp6 vrefp vdd sg13_lv_pmos w=9.6u l=0.13u ng=1 as=3.264p ad=3.264p ps=19.88u pd=19.88u $ bit 6, 16 units
xmbnp6 bp6 gp6 vrefn vss sg13_lv_nmos w=4.8u l=0.13u ng=2 as=1.632p ad=0.816p ps=10.96u pd=5.48u $ bit 6, 16 units
xmbpn6 bn6 gn6 vrefp vdd sg13_lv_pmos w=9.6u l=0.13u ng=1 as=3.264p ad=3.264p ps=19.88u pd=19.88u $ bit 6, 16 units
xmbnn6 bn6 gn6 vrefn vss sg13_lv_nmos w=4.8u l=0.13u ng=2 as=1.632p ad=0.816p ps=10.96u pd=5.48u $ bit 6, 16 units
xmbpp5 bp5 gp5 vrefp vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u $ bit 5, 8 units
xmbnp5 bp5 gp5 vrefn vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ bit 5, 8 units
xmbpn5 bn5 gn5 vrefp vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u $ bit 5, 8 units
xmbnn5 bn5 gn5 vrefn vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ bit 5, 8 units
xmbpp4 bp4 gp4 vrefp vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ bit 4, 4 units
xmbnp4 bp4 gp4 vrefn vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ bit 4, 4 units
xmbpn4 bn4 gn4 vrefp vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ bit 4, 4 units
xmbnn4 bn4 gn4 vrefn vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ bit 4, 4 units
xmbpp3 bp3 gp3 vrefp vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ bit 3, 2 units
xmbnp3 bp3 gp3 vrefn vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ bit 3, 2 units
xmbpn3 bn3 gn3 vrefp vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ bit 3, 2 units
xmbnn3 bn3 gn3 vrefn vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ bit 3, 2 units
xmbpp2 bp2 gp2 vrefp vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ bit 2, 1 unit
xmbnp2 bp2 gp2 vrefn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ bit 2, 1 unit
xmbpn2 bn2 gn2 vrefp vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ bit 2, 1 unit
xmbnn2 bn2 gn2 vrefn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ bit 2, 1 unit
xmbpp1 bp1 gp1 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ bit 1, 0.5 unit, minimum width
xmbnp1 bp1 gp1 vrefn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ bit 1, 0.5 unit, minimum width
xmbpn1 bn1 gn1 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ bit 1, 0.5 unit, minimum width
xmbnn1 bn1 gn1 vrefn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ bit 1, 0.5 unit, minimum width
xmbpph bph gph vrefp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ h, minimum width
xmbnph bph gph vrefn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ h, minimum width
xmbppd1 bdp1 gdp1 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ dither, minimum width
xmbnpd1 bdp1 gdp1 vrefn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ dither, minimum width
xmbppd0 bdp0 gdp0 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ dither, minimum width
xmbnpd0 bdp0 gdp0 vrefn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ dither, minimum width
xmbpnd1 bdn1 gdn1 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ dither, minimum width
xmbnnd1 bdn1 gdn1 vrefn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ dither, minimum width
xmbpnd0 bdn0 gdn0 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ dither, minimum width
xmbnnd0 bdn0 gdn0 vrefn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ dither, minimum width

* TRACK DRIVER
xmn_t1 t1 track vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, drives t2 and tn
xmp_t1 t1 track vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2:1 pull-up
xmn_t2 t2 t1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, drives tp stage only
xmp_t2 t2 t1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2:1 pull-up
xmn_tn tn t1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 12u of nmos gate at L 0.4u
xmp_tn tn t1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2:1 pull-up
xmn_tp tp t2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 36u of pmos gate at L 0.2u
xmp_tp tp t2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2:1 pull-up

* RELEASE
* Every code and dither line is gated with free, which rises only after the nmos gate of the
* track switches has fallen. While track is high the array is forced to the tracking pattern.
xmp_fr_1 fr_x track vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked pull-up, 2x width
xmp_fr_2 fr1 tn fr_x vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked pull-up, 2x width
xmn_fr_1 fr1 track vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, parallel pull-down
xmn_fr_2 fr1 tn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, light tap on tn
xmn_fr2 frb fr1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fanout 2 into fr3
xmp_fr2 frb fr1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2:1 pull-up
xmn_fr3 free frb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 22u of gate, eleven NAND inputs
xmp_fr3 free frb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2:1 pull-up

* CODE LOGIC
xmn_f6b f6b fcode6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, flips bit 6 sense
xmp_f6b f6b fcode6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2:1 pull-up
xmp_gp6_1 gp6 f6b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bit 6 is on while tracking
xmp_gp6_2 gp6 free vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parallel pull-up, free side
xmn_gp6_1 gp6 f6b gp6_x vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pull-down, 2x width
xmn_gp6_2 gp6_x free vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pull-down, 2x width
xmn_gn6 gn6 gp6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, 14.4u of driver gate
xmp_gn6 gn6 gp6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2:1 pull-up
xmp_gn5_1 gn5 fcode5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parallel pull-up, 8.7u load
xmp_gn5_2 gn5 free vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parallel pull-up, free side
xmn_gn5_1 gn5 fcode5 gn5_x vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pull-down, 2x width
xmn_gn5_2 gn5_x free vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pull-down, 2x width
xmn_gp5 gp5 gn5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, 7.2u of driver gate
xmp_gp5 gp5 gn5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2:1 pull-up
xmp_gn4_1 gn4 fcode4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parallel pull-up, 5.1u load
xmp_gn4_2 gn4 free vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parallel pull-up, free side
xmn_gn4_1 gn4 fcode4 gn4_x vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pull-down, 2x width
xmn_gn4_2 gn4_x free vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pull-down, 2x width
xmn_gp4 gp4 gn4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, 3.6u of driver gate
xmp_gp4 gp4 gn4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2:1 pull-up
xmp_gn3_1 gn3 fcode3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parallel pull-up, 3.3u load
xmp_gn3_2 gn3 free vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parallel pull-up, free side
xmn_gn3_1 gn3 fcode3 gn3_x vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pull-down, 2x width
xmn_gn3_2 gn3_x free vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pull-down, 2x width
xmn_gp3 gp3 gn3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, 1.8u of driver gate
xmp_gp3 gp3 gn3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2:1 pull-up
xmp_gn2_1 gn2 fcode2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parallel pull-up, 2.4u load
xmp_gn2_2 gn2 free vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parallel pull-up, free side
xmn_gn2_1 gn2 fcode2 gn2_x vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pull-down, 2x width
xmn_gn2_2 gn2_x free vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pull-down, 2x width
xmn_gp2 gp2 gn2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, 0.9u of driver gate
xmp_gp2 gp2 gn2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2:1 pull-up
xmp_gn1_1 gn1 fcode1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parallel pull-up, 1.95u load
xmp_gn1_2 gn1 free vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parallel pull-up, free side
xmn_gn1_1 gn1 fcode1 gn1_x vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pull-down, 2x width
xmn_gn1_2 gn1_x free vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pull-down, 2x width
xmn_gp1 gp1 gn1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, 0.45u of driver gate
xmp_gp1 gp1 gn1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2:1 pull-up
xmp_gh_1 ghb fcode0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parallel pull-up, 1.5u load
xmp_gh_2 ghb free vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parallel pull-up, free side
xmn_gh_1 ghb fcode0 gh_x vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pull-down, 2x width
xmn_gh_2 gh_x free vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pull-down, 2x width
xmn_gph gph ghb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, 0.45u of driver gate
xmp_gph gph ghb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2:1 pull-up

* DITHER LOGIC
xmp_gdp1_1 gdp1 dither_p1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parallel pull-up, 0.45u load
xmp_gdp1_2 gdp1 free vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parallel pull-up, free side
xmn_gdp1_1 gdp1 dither_p1 gdp1_x vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pull-down, 2x width
xmn_gdp1_2 gdp1_x free vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pull-down, 2x width
xmp_gdp0_1 gdp0 dither_p0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parallel pull-up, 0.45u load
xmp_gdp0_2 gdp0 free vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parallel pull-up, free side
xmn_gdp0_1 gdp0 dither_p0 gdp0_x vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pull-down, 2x width
xmn_gdp0_2 gdp0_x free vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pull-down, 2x width
xmp_dn1_1 dn1b dither_n1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parallel pull-up, 1.5u load
xmp_dn1_2 dn1b free vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parallel pull-up, free side
xmn_dn1_1 dn1b dither_n1 dn1_x vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pull-down, 2x width
xmn_dn1_2 dn1_x free vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pull-down, 2x width
xmn_gdn1 gdn1 dn1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, 0.45u of driver gate
xmp_gdn1 gdn1 dn1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2:1 pull-up
xmp_dn0_1 dn0b dither_n0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parallel pull-up, 1.5u load
xmp_dn0_2 dn0b free vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parallel pull-up, free side
xmn_dn0_1 dn0b dither_n0 dn0_x vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pull-down, 2x width
xmn_dn0_2 dn0_x free vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pull-down, 2x width
xmn_gdn0 gdn0 dn0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, 0.45u of driver gate
xmp_gdn0 gdn0 dn0b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2:1 pull-up

* WIRE LOADS
xw_outp outp vss cparasitic c=10f $ amplifier output to track switch
xw_outn outn vss cparasitic c=10f $ amplifier output to track switch
xw_finep finep vss cparasitic c=8f $ top plate across the array
xw_finen finen vss cparasitic c=8f $ top plate across the array
xw_vrefp vrefp vss cparasitic c=20f $ reference along the drivers
xw_vrefn vrefn vss cparasitic c=20f $ reference along the drivers
xw_tn tn vss cparasitic c=10f $ gate line to both switches
xw_tp tp vss cparasitic c=10f $ gate line to both switches
xw_free free vss cparasitic c=10f $ release line to eleven gates

.ends fine_dac
