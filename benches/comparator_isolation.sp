comparator threshold of each pair at the two ends of the other pair's gate range

.param span=12m c0=0 c1=0 c2=0 c3=0

* SUPPLIES
vsup vdd_src 0 {vdd}
rsup vdd_src vdd_l 0.5
lsup vdd_l vdd 1n

* CLOCK AND CONTROLS
vclk clock_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clock_src clock 50
ven enable_src 0 {vdd}
ren enable_src enable 50
vsel select_src 0 pwl(0 {vdd} 301n {vdd} 301.1n 0)
rsel select_src select 50

* GATES
* Four segments of 140 ns: the coarse pair decides with the fine gates at -0.8 V and then +0.8 V
* differential, and the fine pair with the coarse gates at -0.6 V and +0.6 V. Each segment steps
* the other gates while the clock is high, then ramps the selected pair over 12 decisions. The
* fine gates cover the fine DAC's top-plate range (vocm plus or minus 0.4 V a side) and the
* coarse gates more than the summing nodes reach (0.8 V of input times about 0.65).
vcp coarsep_src 0 pwl(
+ 0 0.6 21n 0.6 22n {0.6+(c0-span/2)/2} 40n {0.6+(c0-span/2)/2} 160n {0.6+(c0+span/2)/2}
+ 161n {0.6+(c0+span/2)/2} 162n {0.6+(c1-span/2)/2} 180n {0.6+(c1-span/2)/2}
+ 300n {0.6+(c1+span/2)/2} 301n {0.6+(c1+span/2)/2} 302n 0.3 441n 0.3 442n 0.9)
rcp coarsep_src coarsep 50
vcn coarsen_src 0 pwl(
+ 0 0.6 21n 0.6 22n {0.6-(c0-span/2)/2} 40n {0.6-(c0-span/2)/2} 160n {0.6-(c0+span/2)/2}
+ 161n {0.6-(c0+span/2)/2} 162n {0.6-(c1-span/2)/2} 180n {0.6-(c1-span/2)/2}
+ 300n {0.6-(c1+span/2)/2} 301n {0.6-(c1+span/2)/2} 302n 0.9 441n 0.9 442n 0.3)
rcn coarsen_src coarsen 50
xcsp coarsep 0 cap_cmim w=29.2u l=29.2u
xcsn coarsen 0 cap_cmim w=29.2u l=29.2u

vfp finep_src 0 pwl(
+ 0 0.53 21n 0.53 22n 0.13 161n 0.13 162n 0.93 301n 0.93 302n {0.53+(c2-span/2)/2}
+ 320n {0.53+(c2-span/2)/2} 440n {0.53+(c2+span/2)/2} 441n {0.53+(c2+span/2)/2}
+ 442n {0.53+(c3-span/2)/2} 460n {0.53+(c3-span/2)/2} 580n {0.53+(c3+span/2)/2})
rfp finep_src finep 50
vfn finen_src 0 pwl(
+ 0 0.53 21n 0.53 22n 0.93 161n 0.93 162n 0.13 301n 0.13 302n {0.53-(c2-span/2)/2}
+ 320n {0.53-(c2-span/2)/2} 440n {0.53-(c2+span/2)/2} 441n {0.53-(c2+span/2)/2}
+ 442n {0.53-(c3-span/2)/2} 460n {0.53-(c3-span/2)/2} 580n {0.53-(c3+span/2)/2})
rfn finen_src finen 50
xcfp finep 0 cap_cmim w=18.5u l=18.5u
xcfn finen 0 cap_cmim w=18.5u l=18.5u

* COMPARATOR
xdut coarsep coarsen finep finen clock enable select decision vdd 0 comparator
xwd decision 0 cparasitic c=10f

.control
set num_threads=1
save v(coarsep) v(coarsen) v(finep) v(finen) v(decision) v(vdd)
let starts = vector(4) * 140n + 20n
let centers = vector(4) * 0
let thresholds = vector(4) * 0
let failures = 0

* COARSE PASS
* 12 mV ramps find each segment's flip to within 1 mV.
tran 0.5n 580n
let vin_coarse = v(coarsep) - v(coarsen)
let vin_fine = v(finep) - v(finen)
meas tran supply find v(vdd) at=10n
let half = supply / 2
let k = 0
repeat 4
  let t_from = starts[k] + 20n
  let t_to = starts[k] + 140n
  let t_flip = -1
  meas tran t_flip when v(decision)=$&half rise=1 from=$&t_from to=$&t_to
  if t_flip < 0
    echo "segment $&k: no flip over the coarse ramp"
    let failures = failures + 1
  else
    let edge = floor((t_flip - 5n) / 10n) * 10n + 5n
    let v_high = 0
    if k < 2
      meas tran v_high find vin_coarse at=$&edge
    else
      meas tran v_high find vin_fine at=$&edge
    end
    let centers[k] = v_high - 0.5m
  end
  let k = k + 1
end
if failures > 0
  quit
end
let c0 = centers[0]
let c1 = centers[1]
let c2 = centers[2]
let c3 = centers[3]
alterparam span=1.2m
alterparam c0=$&c0
alterparam c1=$&c1
alterparam c2=$&c2
alterparam c3=$&c3
reset

* FINE PASS
* 1.2 mV ramps in steps of 0.1 mV. The threshold lies between the last low and the first high
* decision, and the first decision of each ramp must be low.
tran 0.5n 580n
let vin_coarse = v(coarsep) - v(coarsen)
let vin_fine = v(finep) - v(finen)
meas tran supply_fine find v(vdd) at=10n
let half = supply_fine / 2
let k = 0
repeat 4
  let t_from = starts[k] + 20n
  let t_to = starts[k] + 140n
  let probe = t_from + 9n
  let first = -1
  let t_flip = -1
  meas tran first find v(decision) at=$&probe
  meas tran t_flip when v(decision)=$&half rise=1 from=$&t_from to=$&t_to
  if t_flip < 0 or first > half or first < 0
    echo "segment $&k: threshold outside the fine ramp"
    let failures = failures + 1
  else
    let edge = floor((t_flip - 5n) / 10n) * 10n + 5n
    let before = edge - 10n
    let v_high = 0
    let v_low = 0
    if k < 2
      meas tran v_high find vin_coarse at=$&edge
      meas tran v_low find vin_coarse at=$&before
    else
      meas tran v_high find vin_fine at=$&edge
      meas tran v_low find vin_fine at=$&before
    end
    let thresholds[k] = (v_high + v_low) / 2
  end
  let k = k + 1
end
if failures > 0
  quit
end

let coarse_shift_mv = abs(thresholds[1] - thresholds[0]) * 1e3
let fine_shift_mv = abs(thresholds[3] - thresholds[2]) * 1e3
let threshold_shift_mv = coarse_shift_mv
if fine_shift_mv > coarse_shift_mv
  let threshold_shift_mv = fine_shift_mv
end
let coarse_threshold_mv = thresholds[0] * 1e3
let fine_threshold_mv = thresholds[2] * 1e3
echo "coarse_shift_mv = $&coarse_shift_mv"
echo "fine_shift_mv = $&fine_shift_mv"
echo "threshold_shift_mv = $&threshold_shift_mv"
echo "coarse_threshold_mv = $&coarse_threshold_mv"
echo "fine_threshold_mv = $&fine_threshold_mv"
.endc
.end
