coarse DAC input TG on-resistance over the input range while tracking

.param vin_dc=0.6

* SUPPLIES
vsup vdd_src 0 {vdd}
rsup vdd_src vdd_l 0.5
lsup vdd_l vdd 1n
vrefps vrefp_src 0 1.0
rrefp vrefp_src vrefp_l 1
lrefp vrefp_l vrefp 1n
vrefns vrefn_src 0 0.2
rrefn vrefn_src vrefn_l 1
lrefn vrefn_l vrefn 1n

* ON-CHIP DECOUPLING
xdecap vdd vrefp vrefn 0 decap

vcms vcm_src 0 0.6
rcms vcm_src vcm 50

* INPUTS
* Both sides sit at vin_dc and carry opposite small signals, so no signal current reaches vcm.
vinps vinp_src 0 dc {vin_dc} ac 1
rinp vinp_src vinp 50
vinns vinn_src 0 dc {vin_dc} ac 1 180
rinn vinn_src vinn 50

* CONTROLS
* Tracking configuration with the trial code on the idle reference switches.
vsample sample_src 0 {vdd}
rsample sample_src sample 50
vsampletop sample_top_src 0 {vdd}
rsampletop sample_top_src sample_top 50
vcode4 code4_src 0 {vdd}
rcode4 code4_src code4 50
rcode3 0 code3 50
rcode2 0 code2 50
rcode1 0 code1 50
rcode0 0 code0 50
rstep 0 dummy_step 50

xdac vinp vinn vrefp vrefn vcm topp topn sample sample_top code4 code3 code2 code1 code0 dummy_step vdd 0 coarse_dac

* comparator and amplifier inputs on the top plates
xwtp topp 0 cparasitic c=200f
xwtn topn 0 cparasitic c=200f

.control
set num_threads=1
save v(vinp) v(topp) v(xdac.bp4)
set ron_max = 0
set ron_min = 1e9
foreach dc 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0
  alterparam vin_dc=$dc
  reset
  ac lin 1 10meg 10meg
  * the sampled voltage lags the port by one pole, the TG and top switch against the array
  let h = (v(xdac.bp4) - v(topp)) / v(vinp)
  let tau = -imag(h) / real(h) / (2 * pi * 10e6)
  * one side holds 32 equal unit cells
  let csample = 32 * @c.xdac.xcp0_0.c1[capacitance]
  let ron = real(tau) / csample
  echo "input $dc V: $&ron ohm"
  if ron > $ron_max
    set ron_max = "$&ron"
  end
  if ron < $ron_min
    set ron_min = "$&ron"
  end
end
let ron_max_ohm = $ron_max
let ron_min_ohm = $ron_min
let ron_spread_ohm = ron_max_ohm - ron_min_ohm
echo "ron_spread_ohm = $&ron_spread_ohm"
echo "ron_max_ohm = $&ron_max_ohm"
echo "ron_min_ohm = $&ron_min_ohm"
.endc
.end
