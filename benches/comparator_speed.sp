comparator decision time for 0.2 mV on the coarse pair

* SUPPLIES
vsup vdd_src 0 {vdd}
rsup vdd_src vdd_l 0.5
lsup vdd_l vdd 1n

* ON-CHIP DECOUPLING
* no references on this bench, so the reference branches are tied off
xdecap vdd 0 0 0 decap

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

* COARSE INPUTS
* The gates are driven through 50 ohm into 1.28 pF of cap_cmim each, so the 0.2 mV reaches them
* exactly. A 2 mV cycle first clears the latch, then +0.2 mV (falling edge at 35 ns) and -0.2 mV
* (45 ns) follow.
vinp coarsep_src 0 pwl(0 0.6 20.3n 0.6 20.4n 0.599 30.3n 0.599 30.4n 0.6001 40.3n 0.6001 40.4n 0.5999)
rinp coarsep_src coarsep 50
vinn coarsen_src 0 pwl(0 0.6 20.3n 0.6 20.4n 0.601 30.3n 0.601 30.4n 0.5999 40.3n 0.5999 40.4n 0.6001)
rinn coarsen_src coarsen 50
xcsp coarsep 0 cap_cmim w=29.2u l=29.2u
xcsn coarsen 0 cap_cmim w=29.2u l=29.2u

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
save v(coarsep) v(coarsen) v(decision) v(clock) v(vdd)
tran 5p 52n
let vin = v(coarsep) - v(coarsen)

meas tran vin_pos find vin at=35n
meas tran vin_neg find vin at=45n
meas tran clear find v(decision) at=34n
meas tran supply find v(vdd) at=34n
let half = supply / 2
meas tran t_pos when v(decision)=$&half rise=1 from=35n to=45n
meas tran t_neg when v(decision)=$&half fall=1 from=45n to=52n
let rise_ns = (t_pos - 35.05n) * 1e9
let fall_ns = (t_neg - 45.05n) * 1e9
let decision_ns = rise_ns
if fall_ns > rise_ns
  let decision_ns = fall_ns
end
let input_pos_mv = vin_pos * 1e3
let input_neg_mv = vin_neg * 1e3
echo "decision_ns = $&decision_ns"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "input_pos_mv = $&input_pos_mv"
echo "input_neg_mv = $&input_neg_mv"
echo "cleared_v = $&clear"
.endc
.end
