* timber-twostep analog core

.subckt adc_core vinp vinn vrefp vrefn vcm vocm ibias clock
+ sample sample_top code4 code3 code2 code1 code0 dummy_step
+ enable select reset connect refresh preset
+ track fcode6 fcode5 fcode4 fcode3 fcode2 fcode1 fcode0
+ dither_p1 dither_p0 dither_n1 dither_n0 decision vdd vss

* COARSE STAGE
xcoarse vinp vinn vrefp vrefn vcm topp topn sample sample_top
+ code4 code3 code2 code1 code0 dummy_step vdd vss coarse_dac

* coarse pair crossed, so a high decision keeps the bit under trial
xcomparator topn topp finep finen clock enable select decision vdd vss comparator

* RESIDUE AMPLIFIER
xamp topp topn outp outn cmctl cmbias ibias reset connect preset vdd vss residue_amp
xcmfb outp outn cmctl vocm cmbias refresh preset vdd vss cmfb

* FINE STAGE
xfine outp outn vrefp vrefn finep finen track
+ fcode6 fcode5 fcode4 fcode3 fcode2 fcode1 fcode0
+ dither_p1 dither_p0 dither_n1 dither_n0 vdd vss fine_dac

* SUPPLY AND REFERENCE DECOUPLING
xdecap vdd vrefp vrefn vss decap

* ROUTING BETWEEN BLOCKS
* summing nodes run from the DAC array past the comparator to the amplifier
xwtopp topp vss cparasitic c=12f
xwtopn topn vss cparasitic c=12f
xwoutp outp vss cparasitic c=10f
xwoutn outn vss cparasitic c=10f
xwfinep finep vss cparasitic c=6f
xwfinen finen vss cparasitic c=6f
xwcmctl cmctl vss cparasitic c=4f
.ends
