.subckt decap vdd vrefp vrefn vss

* SUPPLY
* 100 pF of thin-oxide gate held in inversion by vdd; 3.3 ohm in series damps the bond wire's
* 1 nH against it (sqrt(L/C) = 3.2 ohm, Q about 0.9 with the source's 0.5 ohm)
xrsupply vdd supply_gate vss rsil w=10u l=3.5u
xmsupply vss supply_gate vss vss sg13_lv_nmos w=10u l=4u ng=1 m=200 as=2.6p ad=2.6p ps=20.52u pd=20.52u

* REFERENCES
* vrefp at 1.0 V keeps an nmos gate in inversion; 20 pF with 6.7 ohm against 1 nH
xrrefp vrefp refp_gate vss rsil w=6u l=4.5u
xmrefp vss refp_gate vss vss sg13_lv_nmos w=10u l=4u ng=1 m=40 as=2.6p ad=2.6p ps=20.52u pd=20.52u
* vrefn at 0.2 V is below threshold, so it gets MIM, which also keeps vdd off it
xrrefn vrefn refn_plate vss rsil w=6u l=4.5u
xcrefn1 refn_plate vss cap_cmim w=57.7u l=57.7u
xcrefn2 refn_plate vss cap_cmim w=57.7u l=57.7u
xcrefn3 refn_plate vss cap_cmim w=57.7u l=57.7u
xcrefn4 refn_plate vss cap_cmim w=57.7u l=57.7u
.ends
