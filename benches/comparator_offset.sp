comparator input offset on the coarse pair from a slow differential ramp

.param center=0 span=16m
* SUPPLIES
vsup vdd_src 0 {vdd}
rsup vdd_src vdd_l 0.5
lsup vdd_l vdd 1n
vcms vcm_src 0 0.6
rcms vcm_src vcm 50
vocms vocm_src 0 0.53
rocms vocm_src vocm 50

* CLOCK AND CONTROLS
vclk clock_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clock_src clock 50
ven enable_src 0 {vdd}
ren enable_src enable 50
vsel select_src 0 {vdd}
rsel select_src select 50

* COARSE TOP-PLATE FIXTURE
* 1.28 pF of cap_cmim per side with its bottom plate on the ramp source, sampled on vcm by a TG
* that opens at 15 ns, so the gates float like the coarse DAC top plates.
vtop top_src 0 pwl(0 {vdd} 15n {vdd} 15.1n 0)
rtop top_src top 50
vtopb topb_src 0 pwl(0 0 15n 0 15.1n {vdd})
rtopb topb_src topb 50
vbp botp_src 0 pwl(0 0.6 16n 0.6 16.1n {0.6+center/2-span/4} 20n {0.6+center/2-span/4} 180n {0.6+center/2+span/4})
vbn botn_src 0 pwl(0 0.6 16n 0.6 16.1n {0.6-center/2+span/4} 20n {0.6-center/2+span/4} 180n {0.6-center/2-span/4})
rbp botp_src botp 50
rbn botn_src botn 50
xcsp coarsep botp cap_cmim w=29.2u l=29.2u
xcsn coarsen botn cap_cmim w=29.2u l=29.2u
xsnp coarsep top vcm 0 sg13_lv_nmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xspp coarsep topb vcm vdd sg13_lv_pmos w=36u l=0.3u ng=1 as=12.24p ad=12.24p ps=72.68u pd=72.68u
xsnn coarsen top vcm 0 sg13_lv_nmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xspn coarsen topb vcm vdd sg13_lv_pmos w=36u l=0.3u ng=1 as=12.24p ad=12.24p ps=72.68u pd=72.68u
xwtp coarsep 0 cparasitic c=200f
xwtn coarsen 0 cparasitic c=200f

* FINE TOP PLATES
xcfp finep 0 cap_cmim w=18.5u l=18.5u
xcfn finen 0 cap_cmim w=18.5u l=18.5u
rfp vocm finep 50
rfn vocm finen 50

* COMPARATOR
xdut coarsep coarsen finep finen clock enable select decision vdd 0 comparator
xwd decision 0 cparasitic c=10f

.control
set num_threads=1
save v(coarsep) v(coarsen) v(decision) v(vdd)

* COARSE PASS
* 16 decisions over 16 mV at the bottom plates. The decision that first comes out high fixes the
* centre of a second ramp of 2 mV.
tran 10p 182n
let vin = v(coarsep) - v(coarsen)
meas tran supply find v(vdd) at=20n
let half = supply / 2
meas tran t_first when v(decision)=$&half rise=1 from=26n
let edge = floor((t_first - 5n) / 10n) * 10n + 5n
let ramp_center = (edge - 5n - 20n) / 160n * 16m - 8m
echo "coarse pass flip near $&ramp_center V at the bottom plates"
alterparam center=$&ramp_center
alterparam span=2m
reset

* FINE PASS
tran 10p 182n
let vin = v(coarsep) - v(coarsen)
meas tran supply_fine find v(vdd) at=20n
let half = supply_fine / 2
meas tran first find v(decision) at=29n
meas tran t_flip when v(decision)=$&half rise=1 from=26n
let edge = floor((t_flip - 5n) / 10n) * 10n + 5n
let before = edge - 10n
meas tran vin_high find vin at=$&edge
meas tran vin_low find vin at=$&before
let offset_mv = (vin_high + vin_low) / 2 * 1e3
let step_mv = (vin_high - vin_low) * 1e3
echo "offset_mv = $&offset_mv"
echo "step_mv = $&step_mv"
echo "first_decision_v = $&first"
.endc
.end
