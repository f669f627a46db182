.subckt fine_dac outp outn vrefp vrefn finep finen track fcode6 fcode5 fcode4 fcode3 fcode2 fcode1 fcode0 dither_p1 dither_p0 dither_n1 dither_n0 vdd vss

* CAPACITOR ARRAY
* One square a bit, sized so that area and edge together give the weight times 16 fF
xcp6 finep bp6 cap_cmim w=13.011u l=13.011u
xcp5 finep bp5 cap_cmim w=9.184u l=9.184u
xcp4 finep bp4 cap_cmim w=6.479u l=6.479u
xcp3 finep bp3 cap_cmim w=4.566u l=4.566u
xcp2 finep bp2 cap_cmim w=3.213u l=3.213u
xcp1 finep bp1 cap_cmim w=2.257u l=2.257u
xcph finep bph cap_cmim w=2.257u l=2.257u
xcpd1 finep bdp1 cap_cmim w=1.16u l=1.16u
xcpd0 finep bdp0 cap_cmim w=1.16u l=1.16u

xcn6 finen bn6 cap_cmim w=13.011u l=13.011u
xcn5 finen bn5 cap_cmim w=9.184u l=9.184u
xcn4 finen bn4 cap_cmim w=6.479u l=6.479u
xcn3 finen bn3 cap_cmim w=4.566u l=4.566u
xcn2 finen bn2 cap_cmim w=3.213u l=3.213u
xcn1 finen bn1 cap_cmim w=2.257u l=2.257u
xcnh finen vrefn cap_cmim w=2.257u l=2.257u
xcnd1 finen bdn1 cap_cmim w=1.16u l=1.16u
xcnd0 finen bdn0 cap_cmim w=1.16u l=1.16u

* TRACK SWITCHES
* Same geometry as the coarse TGs, 1.5 kohm at mid-rail at ss_cold (0.8 ns into the array). Kept
* small because their channel charge lands on the held top plates as a signal-dependent step.
xmtnp finep tn outp vss sg13_lv_nmos w=6u l=0.4u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
xmtpp finep tp outp vdd sg13_lv_pmos w=18u l=0.2u ng=2 as=6.12p ad=3.06p ps=37.36u pd=18.68u
xmtnn finen tn outn vss sg13_lv_nmos w=6u l=0.4u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
xmtpn finen tp outn vdd sg13_lv_pmos w=18u l=0.2u ng=2 as=6.12p ad=3.06p ps=37.36u pd=18.68u

* BOTTOM-PLATE DRIVERS
* Inverters between vrefp and vrefn. Per unit nmos 0.3u and pmos 0.6u (5 kohm), 0.08 ns into 16 fF.
* The half units and the dither capacitors use the minimum width.
xmbpp6 bp6 gp6 vrefp vdd sg13_lv_pmos w=9.6u l=0.13u ng=1 as=3.264p ad=3.264p ps=19.88u pd=19.88u
xmbnp6 bp6 gp6 vrefn vss sg13_lv_nmos w=4.8u l=0.13u ng=2 as=1.632p ad=0.816p ps=10.96u pd=5.48u
xmbpn6 bn6 gn6 vrefp vdd sg13_lv_pmos w=9.6u l=0.13u ng=1 as=3.264p ad=3.264p ps=19.88u pd=19.88u
xmbnn6 bn6 gn6 vrefn vss sg13_lv_nmos w=4.8u l=0.13u ng=2 as=1.632p ad=0.816p ps=10.96u pd=5.48u
xmbpp5 bp5 gp5 vrefp vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
xmbnp5 bp5 gp5 vrefn vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmbpn5 bn5 gn5 vrefp vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
xmbnn5 bn5 gn5 vrefn vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmbpp4 bp4 gp4 vrefp vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmbnp4 bp4 gp4 vrefn vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmbpn4 bn4 gn4 vrefp vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmbnn4 bn4 gn4 vrefn vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmbpp3 bp3 gp3 vrefp vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmbnp3 bp3 gp3 vrefn vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmbpn3 bn3 gn3 vrefp vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmbnn3 bn3 gn3 vrefn vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmbpp2 bp2 gp2 vrefp vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmbnp2 bp2 gp2 vrefn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmbpn2 bn2 gn2 vrefp vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmbnn2 bn2 gn2 vrefn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmbpp1 bp1 gp1 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmbnp1 bp1 gp1 vrefn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmbpn1 bn1 gn1 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmbnn1 bn1 gn1 vrefn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmbpph bph gph vrefp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmbnph bph gph vrefn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmbppd1 bdp1 gdp1 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmbnpd1 bdp1 gdp1 vrefn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmbppd0 bdp0 gdp0 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmbnpd0 bdp0 gdp0 vrefn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmbpnd1 bdn1 gdn1 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmbnnd1 bdn1 gdn1 vrefn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmbpnd0 bdn0 gdn0 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmbnnd0 bdn0 gdn0 vrefn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* TRACK DRIVER
xmn_t1 t1 track vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_t1 t1 track vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_t2 t2 t1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_t2 t2 t1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_tn tn t1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 12u of nmos gate at L 0.4u
xmp_tn tn t1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_tp tp t2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_tp tp t2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* RELEASE
* Every code and dither line is gated with free, which rises only after the nmos gate of the
* track switches has fallen. While track is high the array is forced to the tracking pattern.
xmp_fr_1 fr_x track vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_fr_2 fr1 tn fr_x vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_fr_1 fr1 track vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_fr_2 fr1 tn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_fr2 frb fr1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_fr2 frb fr1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_fr3 free frb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_fr3 free frb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* CODE LOGIC
xmn_f6b f6b fcode6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_f6b f6b fcode6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_gp6_1 gp6 f6b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bit 6 is on while tracking
xmp_gp6_2 gp6 free vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_gp6_1 gp6 f6b gp6_x vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_gp6_2 gp6_x free vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_gn6 gn6 gp6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_gn6 gn6 gp6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_gn5_1 gn5 fcode5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_gn5_2 gn5 free vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_gn5_1 gn5 fcode5 gn5_x vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_gn5_2 gn5_x free vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_gp5 gp5 gn5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_gp5 gp5 gn5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_gn4_1 gn4 fcode4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_gn4_2 gn4 free vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_gn4_1 gn4 fcode4 gn4_x vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_gn4_2 gn4_x free vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_gp4 gp4 gn4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_gp4 gp4 gn4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_gn3_1 gn3 fcode3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_gn3_2 gn3 free vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_gn3_1 gn3 fcode3 gn3_x vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_gn3_2 gn3_x free vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_gp3 gp3 gn3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_gp3 gp3 gn3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_gn2_1 gn2 fcode2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_gn2_2 gn2 free vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_gn2_1 gn2 fcode2 gn2_x vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_gn2_2 gn2_x free vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_gp2 gp2 gn2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_gp2 gp2 gn2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_gn1_1 gn1 fcode1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_gn1_2 gn1 free vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_gn1_1 gn1 fcode1 gn1_x vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_gn1_2 gn1_x free vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_gp1 gp1 gn1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_gp1 gp1 gn1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_gh_1 ghb fcode0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_gh_2 ghb free vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_gh_1 ghb fcode0 gh_x vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_gh_2 gh_x free vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_gph gph ghb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_gph gph ghb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* DITHER LOGIC
xmp_gdp1_1 gdp1 dither_p1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_gdp1_2 gdp1 free vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_gdp1_1 gdp1 dither_p1 gdp1_x vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_gdp1_2 gdp1_x free vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_gdp0_1 gdp0 dither_p0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_gdp0_2 gdp0 free vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_gdp0_1 gdp0 dither_p0 gdp0_x vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_gdp0_2 gdp0_x free vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_dn1_1 dn1b dither_n1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_dn1_2 dn1b free vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_dn1_1 dn1b dither_n1 dn1_x vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_dn1_2 dn1_x free vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_gdn1 gdn1 dn1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_gdn1 gdn1 dn1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_dn0_1 dn0b dither_n0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_dn0_2 dn0b free vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_dn0_1 dn0b dither_n0 dn0_x vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_dn0_2 dn0_x free vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_gdn0 gdn0 dn0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_gdn0 gdn0 dn0b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
xw_outp outp vss cparasitic c=10f
xw_outn outn vss cparasitic c=10f
xw_finep finep vss cparasitic c=8f
xw_finen finen vss cparasitic c=8f
xw_vrefp vrefp vss cparasitic c=20f
xw_vrefn vrefn vss cparasitic c=20f
xw_tn tn vss cparasitic c=10f
xw_tp tp vss cparasitic c=10f
xw_free free vss cparasitic c=10f

.ends fine_dac
