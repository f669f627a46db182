comparator threshold of each pair at the two ends of the other pair's gate range

.param pass=1 c0=0 c1=0 c2=0 c3=0 s0=0 s1=0 s2=0 s3=0

* SUPPLIES
vsup vdd_src 0 {vdd}
rsup vdd_src vdd_l 0.5
lsup vdd_l vdd 1n

* ON-CHIP DECOUPLING
* no references on this bench, so the reference branches are tied off
xdecap vdd 0 0 0 decap

* CLOCK AND CONTROLS
vclk clock_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clock_src clock 50
ven enable_src 0 {vdd}
ren enable_src enable 50
vsel select_src 0 pwl(0 {vdd} 421n {vdd} 421.1n 0)
rsel select_src select 50

* GATES
* Four segments of 200 ns: the coarse pair decides with the fine gates at -0.8 V and then +0.8 V
* differential, and the fine pair with the coarse gates at -0.6 V and +0.6 V. The fine gates
* cover the fine DAC's top-plate range (vocm plus or minus 0.4 V a side) and the coarse gates more
* than the summing nodes reach (0.8 V of input times about 0.65). Each segment steps the other
* gates, then gives the selected pair 18 decisions, every step taken while the clock is high.
* The first pass (pass=1) puts them on a ladder from -300 mV to +300 mV that is densest near zero,
* so a large shift is still found. The second pass (pass=2) spreads them evenly across the
* segment's bracket, from c - s/2 to c + s/2.
vcp coarsep_src 0 pwl(
+ 0n 0.6 21n 0.6 22n {0.6+((2-pass)*-300e-3+(pass-1)*(c0+-0.5*s0))/2}
+ 51n {0.6+((2-pass)*-300e-3+(pass-1)*(c0+-0.5*s0))/2}
+ 52n {0.6+((2-pass)*-120e-3+(pass-1)*(c0+-0.4412*s0))/2}
+ 61n {0.6+((2-pass)*-120e-3+(pass-1)*(c0+-0.4412*s0))/2}
+ 62n {0.6+((2-pass)*-50e-3+(pass-1)*(c0+-0.3824*s0))/2}
+ 71n {0.6+((2-pass)*-50e-3+(pass-1)*(c0+-0.3824*s0))/2}
+ 72n {0.6+((2-pass)*-20e-3+(pass-1)*(c0+-0.3235*s0))/2}
+ 81n {0.6+((2-pass)*-20e-3+(pass-1)*(c0+-0.3235*s0))/2}
+ 82n {0.6+((2-pass)*-10e-3+(pass-1)*(c0+-0.2647*s0))/2}
+ 91n {0.6+((2-pass)*-10e-3+(pass-1)*(c0+-0.2647*s0))/2}
+ 92n {0.6+((2-pass)*-5e-3+(pass-1)*(c0+-0.2059*s0))/2}
+ 101n {0.6+((2-pass)*-5e-3+(pass-1)*(c0+-0.2059*s0))/2}
+ 102n {0.6+((2-pass)*-2.5e-3+(pass-1)*(c0+-0.1471*s0))/2}
+ 111n {0.6+((2-pass)*-2.5e-3+(pass-1)*(c0+-0.1471*s0))/2}
+ 112n {0.6+((2-pass)*-1.2e-3+(pass-1)*(c0+-0.08824*s0))/2}
+ 121n {0.6+((2-pass)*-1.2e-3+(pass-1)*(c0+-0.08824*s0))/2}
+ 122n {0.6+((2-pass)*-0.4e-3+(pass-1)*(c0+-0.02941*s0))/2}
+ 131n {0.6+((2-pass)*-0.4e-3+(pass-1)*(c0+-0.02941*s0))/2}
+ 132n {0.6+((2-pass)*0.4e-3+(pass-1)*(c0+0.02941*s0))/2}
+ 141n {0.6+((2-pass)*0.4e-3+(pass-1)*(c0+0.02941*s0))/2}
+ 142n {0.6+((2-pass)*1.2e-3+(pass-1)*(c0+0.08824*s0))/2}
+ 151n {0.6+((2-pass)*1.2e-3+(pass-1)*(c0+0.08824*s0))/2}
+ 152n {0.6+((2-pass)*2.5e-3+(pass-1)*(c0+0.1471*s0))/2}
+ 161n {0.6+((2-pass)*2.5e-3+(pass-1)*(c0+0.1471*s0))/2}
+ 162n {0.6+((2-pass)*5e-3+(pass-1)*(c0+0.2059*s0))/2}
+ 171n {0.6+((2-pass)*5e-3+(pass-1)*(c0+0.2059*s0))/2}
+ 172n {0.6+((2-pass)*10e-3+(pass-1)*(c0+0.2647*s0))/2}
+ 181n {0.6+((2-pass)*10e-3+(pass-1)*(c0+0.2647*s0))/2}
+ 182n {0.6+((2-pass)*20e-3+(pass-1)*(c0+0.3235*s0))/2}
+ 191n {0.6+((2-pass)*20e-3+(pass-1)*(c0+0.3235*s0))/2}
+ 192n {0.6+((2-pass)*50e-3+(pass-1)*(c0+0.3824*s0))/2}
+ 201n {0.6+((2-pass)*50e-3+(pass-1)*(c0+0.3824*s0))/2}
+ 202n {0.6+((2-pass)*120e-3+(pass-1)*(c0+0.4412*s0))/2}
+ 211n {0.6+((2-pass)*120e-3+(pass-1)*(c0+0.4412*s0))/2}
+ 212n {0.6+((2-pass)*300e-3+(pass-1)*(c0+0.5*s0))/2}
+ 221n {0.6+((2-pass)*300e-3+(pass-1)*(c0+0.5*s0))/2}
+ 222n {0.6+((2-pass)*-300e-3+(pass-1)*(c1+-0.5*s1))/2}
+ 251n {0.6+((2-pass)*-300e-3+(pass-1)*(c1+-0.5*s1))/2}
+ 252n {0.6+((2-pass)*-120e-3+(pass-1)*(c1+-0.4412*s1))/2}
+ 261n {0.6+((2-pass)*-120e-3+(pass-1)*(c1+-0.4412*s1))/2}
+ 262n {0.6+((2-pass)*-50e-3+(pass-1)*(c1+-0.3824*s1))/2}
+ 271n {0.6+((2-pass)*-50e-3+(pass-1)*(c1+-0.3824*s1))/2}
+ 272n {0.6+((2-pass)*-20e-3+(pass-1)*(c1+-0.3235*s1))/2}
+ 281n {0.6+((2-pass)*-20e-3+(pass-1)*(c1+-0.3235*s1))/2}
+ 282n {0.6+((2-pass)*-10e-3+(pass-1)*(c1+-0.2647*s1))/2}
+ 291n {0.6+((2-pass)*-10e-3+(pass-1)*(c1+-0.2647*s1))/2}
+ 292n {0.6+((2-pass)*-5e-3+(pass-1)*(c1+-0.2059*s1))/2}
+ 301n {0.6+((2-pass)*-5e-3+(pass-1)*(c1+-0.2059*s1))/2}
+ 302n {0.6+((2-pass)*-2.5e-3+(pass-1)*(c1+-0.1471*s1))/2}
+ 311n {0.6+((2-pass)*-2.5e-3+(pass-1)*(c1+-0.1471*s1))/2}
+ 312n {0.6+((2-pass)*-1.2e-3+(pass-1)*(c1+-0.08824*s1))/2}
+ 321n {0.6+((2-pass)*-1.2e-3+(pass-1)*(c1+-0.08824*s1))/2}
+ 322n {0.6+((2-pass)*-0.4e-3+(pass-1)*(c1+-0.02941*s1))/2}
+ 331n {0.6+((2-pass)*-0.4e-3+(pass-1)*(c1+-0.02941*s1))/2}
+ 332n {0.6+((2-pass)*0.4e-3+(pass-1)*(c1+0.02941*s1))/2}
+ 341n {0.6+((2-pass)*0.4e-3+(pass-1)*(c1+0.02941*s1))/2}
+ 342n {0.6+((2-pass)*1.2e-3+(pass-1)*(c1+0.08824*s1))/2}
+ 351n {0.6+((2-pass)*1.2e-3+(pass-1)*(c1+0.08824*s1))/2}
+ 352n {0.6+((2-pass)*2.5e-3+(pass-1)*(c1+0.1471*s1))/2}
+ 361n {0.6+((2-pass)*2.5e-3+(pass-1)*(c1+0.1471*s1))/2}
+ 362n {0.6+((2-pass)*5e-3+(pass-1)*(c1+0.2059*s1))/2}
+ 371n {0.6+((2-pass)*5e-3+(pass-1)*(c1+0.2059*s1))/2}
+ 372n {0.6+((2-pass)*10e-3+(pass-1)*(c1+0.2647*s1))/2}
+ 381n {0.6+((2-pass)*10e-3+(pass-1)*(c1+0.2647*s1))/2}
+ 382n {0.6+((2-pass)*20e-3+(pass-1)*(c1+0.3235*s1))/2}
+ 391n {0.6+((2-pass)*20e-3+(pass-1)*(c1+0.3235*s1))/2}
+ 392n {0.6+((2-pass)*50e-3+(pass-1)*(c1+0.3824*s1))/2}
+ 401n {0.6+((2-pass)*50e-3+(pass-1)*(c1+0.3824*s1))/2}
+ 402n {0.6+((2-pass)*120e-3+(pass-1)*(c1+0.4412*s1))/2}
+ 411n {0.6+((2-pass)*120e-3+(pass-1)*(c1+0.4412*s1))/2}
+ 412n {0.6+((2-pass)*300e-3+(pass-1)*(c1+0.5*s1))/2}
+ 421n {0.6+((2-pass)*300e-3+(pass-1)*(c1+0.5*s1))/2} 422n 0.3 621n 0.3 622n 0.9)
rcp coarsep_src coarsep 50
vcn coarsen_src 0 pwl(
+ 0n 0.6 21n 0.6 22n {0.6-((2-pass)*-300e-3+(pass-1)*(c0+-0.5*s0))/2}
+ 51n {0.6-((2-pass)*-300e-3+(pass-1)*(c0+-0.5*s0))/2}
+ 52n {0.6-((2-pass)*-120e-3+(pass-1)*(c0+-0.4412*s0))/2}
+ 61n {0.6-((2-pass)*-120e-3+(pass-1)*(c0+-0.4412*s0))/2}
+ 62n {0.6-((2-pass)*-50e-3+(pass-1)*(c0+-0.3824*s0))/2}
+ 71n {0.6-((2-pass)*-50e-3+(pass-1)*(c0+-0.3824*s0))/2}
+ 72n {0.6-((2-pass)*-20e-3+(pass-1)*(c0+-0.3235*s0))/2}
+ 81n {0.6-((2-pass)*-20e-3+(pass-1)*(c0+-0.3235*s0))/2}
+ 82n {0.6-((2-pass)*-10e-3+(pass-1)*(c0+-0.2647*s0))/2}
+ 91n {0.6-((2-pass)*-10e-3+(pass-1)*(c0+-0.2647*s0))/2}
+ 92n {0.6-((2-pass)*-5e-3+(pass-1)*(c0+-0.2059*s0))/2}
+ 101n {0.6-((2-pass)*-5e-3+(pass-1)*(c0+-0.2059*s0))/2}
+ 102n {0.6-((2-pass)*-2.5e-3+(pass-1)*(c0+-0.1471*s0))/2}
+ 111n {0.6-((2-pass)*-2.5e-3+(pass-1)*(c0+-0.1471*s0))/2}
+ 112n {0.6-((2-pass)*-1.2e-3+(pass-1)*(c0+-0.08824*s0))/2}
+ 121n {0.6-((2-pass)*-1.2e-3+(pass-1)*(c0+-0.08824*s0))/2}
+ 122n {0.6-((2-pass)*-0.4e-3+(pass-1)*(c0+-0.02941*s0))/2}
+ 131n {0.6-((2-pass)*-0.4e-3+(pass-1)*(c0+-0.02941*s0))/2}
+ 132n {0.6-((2-pass)*0.4e-3+(pass-1)*(c0+0.02941*s0))/2}
+ 141n {0.6-((2-pass)*0.4e-3+(pass-1)*(c0+0.02941*s0))/2}
+ 142n {0.6-((2-pass)*1.2e-3+(pass-1)*(c0+0.08824*s0))/2}
+ 151n {0.6-((2-pass)*1.2e-3+(pass-1)*(c0+0.08824*s0))/2}
+ 152n {0.6-((2-pass)*2.5e-3+(pass-1)*(c0+0.1471*s0))/2}
+ 161n {0.6-((2-pass)*2.5e-3+(pass-1)*(c0+0.1471*s0))/2}
+ 162n {0.6-((2-pass)*5e-3+(pass-1)*(c0+0.2059*s0))/2}
+ 171n {0.6-((2-pass)*5e-3+(pass-1)*(c0+0.2059*s0))/2}
+ 172n {0.6-((2-pass)*10e-3+(pass-1)*(c0+0.2647*s0))/2}
+ 181n {0.6-((2-pass)*10e-3+(pass-1)*(c0+0.2647*s0))/2}
+ 182n {0.6-((2-pass)*20e-3+(pass-1)*(c0+0.3235*s0))/2}
+ 191n {0.6-((2-pass)*20e-3+(pass-1)*(c0+0.3235*s0))/2}
+ 192n {0.6-((2-pass)*50e-3+(pass-1)*(c0+0.3824*s0))/2}
+ 201n {0.6-((2-pass)*50e-3+(pass-1)*(c0+0.3824*s0))/2}
+ 202n {0.6-((2-pass)*120e-3+(pass-1)*(c0+0.4412*s0))/2}
+ 211n {0.6-((2-pass)*120e-3+(pass-1)*(c0+0.4412*s0))/2}
+ 212n {0.6-((2-pass)*300e-3+(pass-1)*(c0+0.5*s0))/2}
+ 221n {0.6-((2-pass)*300e-3+(pass-1)*(c0+0.5*s0))/2}
+ 222n {0.6-((2-pass)*-300e-3+(pass-1)*(c1+-0.5*s1))/2}
+ 251n {0.6-((2-pass)*-300e-3+(pass-1)*(c1+-0.5*s1))/2}
+ 252n {0.6-((2-pass)*-120e-3+(pass-1)*(c1+-0.4412*s1))/2}
+ 261n {0.6-((2-pass)*-120e-3+(pass-1)*(c1+-0.4412*s1))/2}
+ 262n {0.6-((2-pass)*-50e-3+(pass-1)*(c1+-0.3824*s1))/2}
+ 271n {0.6-((2-pass)*-50e-3+(pass-1)*(c1+-0.3824*s1))/2}
+ 272n {0.6-((2-pass)*-20e-3+(pass-1)*(c1+-0.3235*s1))/2}
+ 281n {0.6-((2-pass)*-20e-3+(pass-1)*(c1+-0.3235*s1))/2}
+ 282n {0.6-((2-pass)*-10e-3+(pass-1)*(c1+-0.2647*s1))/2}
+ 291n {0.6-((2-pass)*-10e-3+(pass-1)*(c1+-0.2647*s1))/2}
+ 292n {0.6-((2-pass)*-5e-3+(pass-1)*(c1+-0.2059*s1))/2}
+ 301n {0.6-((2-pass)*-5e-3+(pass-1)*(c1+-0.2059*s1))/2}
+ 302n {0.6-((2-pass)*-2.5e-3+(pass-1)*(c1+-0.1471*s1))/2}
+ 311n {0.6-((2-pass)*-2.5e-3+(pass-1)*(c1+-0.1471*s1))/2}
+ 312n {0.6-((2-pass)*-1.2e-3+(pass-1)*(c1+-0.08824*s1))/2}
+ 321n {0.6-((2-pass)*-1.2e-3+(pass-1)*(c1+-0.08824*s1))/2}
+ 322n {0.6-((2-pass)*-0.4e-3+(pass-1)*(c1+-0.02941*s1))/2}
+ 331n {0.6-((2-pass)*-0.4e-3+(pass-1)*(c1+-0.02941*s1))/2}
+ 332n {0.6-((2-pass)*0.4e-3+(pass-1)*(c1+0.02941*s1))/2}
+ 341n {0.6-((2-pass)*0.4e-3+(pass-1)*(c1+0.02941*s1))/2}
+ 342n {0.6-((2-pass)*1.2e-3+(pass-1)*(c1+0.08824*s1))/2}
+ 351n {0.6-((2-pass)*1.2e-3+(pass-1)*(c1+0.08824*s1))/2}
+ 352n {0.6-((2-pass)*2.5e-3+(pass-1)*(c1+0.1471*s1))/2}
+ 361n {0.6-((2-pass)*2.5e-3+(pass-1)*(c1+0.1471*s1))/2}
+ 362n {0.6-((2-pass)*5e-3+(pass-1)*(c1+0.2059*s1))/2}
+ 371n {0.6-((2-pass)*5e-3+(pass-1)*(c1+0.2059*s1))/2}
+ 372n {0.6-((2-pass)*10e-3+(pass-1)*(c1+0.2647*s1))/2}
+ 381n {0.6-((2-pass)*10e-3+(pass-1)*(c1+0.2647*s1))/2}
+ 382n {0.6-((2-pass)*20e-3+(pass-1)*(c1+0.3235*s1))/2}
+ 391n {0.6-((2-pass)*20e-3+(pass-1)*(c1+0.3235*s1))/2}
+ 392n {0.6-((2-pass)*50e-3+(pass-1)*(c1+0.3824*s1))/2}
+ 401n {0.6-((2-pass)*50e-3+(pass-1)*(c1+0.3824*s1))/2}
+ 402n {0.6-((2-pass)*120e-3+(pass-1)*(c1+0.4412*s1))/2}
+ 411n {0.6-((2-pass)*120e-3+(pass-1)*(c1+0.4412*s1))/2}
+ 412n {0.6-((2-pass)*300e-3+(pass-1)*(c1+0.5*s1))/2}
+ 421n {0.6-((2-pass)*300e-3+(pass-1)*(c1+0.5*s1))/2} 422n 0.9 621n 0.9 622n 0.3)
rcn coarsen_src coarsen 50
xcsp coarsep 0 cap_cmim w=29.2u l=29.2u
xcsn coarsen 0 cap_cmim w=29.2u l=29.2u

vfp finep_src 0 pwl(
+ 0n 0.53 21n 0.53 22n 0.13 221n 0.13 222n 0.93 421n 0.93
+ 422n {0.53+((2-pass)*-300e-3+(pass-1)*(c2+-0.5*s2))/2}
+ 451n {0.53+((2-pass)*-300e-3+(pass-1)*(c2+-0.5*s2))/2}
+ 452n {0.53+((2-pass)*-120e-3+(pass-1)*(c2+-0.4412*s2))/2}
+ 461n {0.53+((2-pass)*-120e-3+(pass-1)*(c2+-0.4412*s2))/2}
+ 462n {0.53+((2-pass)*-50e-3+(pass-1)*(c2+-0.3824*s2))/2}
+ 471n {0.53+((2-pass)*-50e-3+(pass-1)*(c2+-0.3824*s2))/2}
+ 472n {0.53+((2-pass)*-20e-3+(pass-1)*(c2+-0.3235*s2))/2}
+ 481n {0.53+((2-pass)*-20e-3+(pass-1)*(c2+-0.3235*s2))/2}
+ 482n {0.53+((2-pass)*-10e-3+(pass-1)*(c2+-0.2647*s2))/2}
+ 491n {0.53+((2-pass)*-10e-3+(pass-1)*(c2+-0.2647*s2))/2}
+ 492n {0.53+((2-pass)*-5e-3+(pass-1)*(c2+-0.2059*s2))/2}
+ 501n {0.53+((2-pass)*-5e-3+(pass-1)*(c2+-0.2059*s2))/2}
+ 502n {0.53+((2-pass)*-2.5e-3+(pass-1)*(c2+-0.1471*s2))/2}
+ 511n {0.53+((2-pass)*-2.5e-3+(pass-1)*(c2+-0.1471*s2))/2}
+ 512n {0.53+((2-pass)*-1.2e-3+(pass-1)*(c2+-0.08824*s2))/2}
+ 521n {0.53+((2-pass)*-1.2e-3+(pass-1)*(c2+-0.08824*s2))/2}
+ 522n {0.53+((2-pass)*-0.4e-3+(pass-1)*(c2+-0.02941*s2))/2}
+ 531n {0.53+((2-pass)*-0.4e-3+(pass-1)*(c2+-0.02941*s2))/2}
+ 532n {0.53+((2-pass)*0.4e-3+(pass-1)*(c2+0.02941*s2))/2}
+ 541n {0.53+((2-pass)*0.4e-3+(pass-1)*(c2+0.02941*s2))/2}
+ 542n {0.53+((2-pass)*1.2e-3+(pass-1)*(c2+0.08824*s2))/2}
+ 551n {0.53+((2-pass)*1.2e-3+(pass-1)*(c2+0.08824*s2))/2}
+ 552n {0.53+((2-pass)*2.5e-3+(pass-1)*(c2+0.1471*s2))/2}
+ 561n {0.53+((2-pass)*2.5e-3+(pass-1)*(c2+0.1471*s2))/2}
+ 562n {0.53+((2-pass)*5e-3+(pass-1)*(c2+0.2059*s2))/2}
+ 571n {0.53+((2-pass)*5e-3+(pass-1)*(c2+0.2059*s2))/2}
+ 572n {0.53+((2-pass)*10e-3+(pass-1)*(c2+0.2647*s2))/2}
+ 581n {0.53+((2-pass)*10e-3+(pass-1)*(c2+0.2647*s2))/2}
+ 582n {0.53+((2-pass)*20e-3+(pass-1)*(c2+0.3235*s2))/2}
+ 591n {0.53+((2-pass)*20e-3+(pass-1)*(c2+0.3235*s2))/2}
+ 592n {0.53+((2-pass)*50e-3+(pass-1)*(c2+0.3824*s2))/2}
+ 601n {0.53+((2-pass)*50e-3+(pass-1)*(c2+0.3824*s2))/2}
+ 602n {0.53+((2-pass)*120e-3+(pass-1)*(c2+0.4412*s2))/2}
+ 611n {0.53+((2-pass)*120e-3+(pass-1)*(c2+0.4412*s2))/2}
+ 612n {0.53+((2-pass)*300e-3+(pass-1)*(c2+0.5*s2))/2}
+ 621n {0.53+((2-pass)*300e-3+(pass-1)*(c2+0.5*s2))/2}
+ 622n {0.53+((2-pass)*-300e-3+(pass-1)*(c3+-0.5*s3))/2}
+ 651n {0.53+((2-pass)*-300e-3+(pass-1)*(c3+-0.5*s3))/2}
+ 652n {0.53+((2-pass)*-120e-3+(pass-1)*(c3+-0.4412*s3))/2}
+ 661n {0.53+((2-pass)*-120e-3+(pass-1)*(c3+-0.4412*s3))/2}
+ 662n {0.53+((2-pass)*-50e-3+(pass-1)*(c3+-0.3824*s3))/2}
+ 671n {0.53+((2-pass)*-50e-3+(pass-1)*(c3+-0.3824*s3))/2}
+ 672n {0.53+((2-pass)*-20e-3+(pass-1)*(c3+-0.3235*s3))/2}
+ 681n {0.53+((2-pass)*-20e-3+(pass-1)*(c3+-0.3235*s3))/2}
+ 682n {0.53+((2-pass)*-10e-3+(pass-1)*(c3+-0.2647*s3))/2}
+ 691n {0.53+((2-pass)*-10e-3+(pass-1)*(c3+-0.2647*s3))/2}
+ 692n {0.53+((2-pass)*-5e-3+(pass-1)*(c3+-0.2059*s3))/2}
+ 701n {0.53+((2-pass)*-5e-3+(pass-1)*(c3+-0.2059*s3))/2}
+ 702n {0.53+((2-pass)*-2.5e-3+(pass-1)*(c3+-0.1471*s3))/2}
+ 711n {0.53+((2-pass)*-2.5e-3+(pass-1)*(c3+-0.1471*s3))/2}
+ 712n {0.53+((2-pass)*-1.2e-3+(pass-1)*(c3+-0.08824*s3))/2}
+ 721n {0.53+((2-pass)*-1.2e-3+(pass-1)*(c3+-0.08824*s3))/2}
+ 722n {0.53+((2-pass)*-0.4e-3+(pass-1)*(c3+-0.02941*s3))/2}
+ 731n {0.53+((2-pass)*-0.4e-3+(pass-1)*(c3+-0.02941*s3))/2}
+ 732n {0.53+((2-pass)*0.4e-3+(pass-1)*(c3+0.02941*s3))/2}
+ 741n {0.53+((2-pass)*0.4e-3+(pass-1)*(c3+0.02941*s3))/2}
+ 742n {0.53+((2-pass)*1.2e-3+(pass-1)*(c3+0.08824*s3))/2}
+ 751n {0.53+((2-pass)*1.2e-3+(pass-1)*(c3+0.08824*s3))/2}
+ 752n {0.53+((2-pass)*2.5e-3+(pass-1)*(c3+0.1471*s3))/2}
+ 761n {0.53+((2-pass)*2.5e-3+(pass-1)*(c3+0.1471*s3))/2}
+ 762n {0.53+((2-pass)*5e-3+(pass-1)*(c3+0.2059*s3))/2}
+ 771n {0.53+((2-pass)*5e-3+(pass-1)*(c3+0.2059*s3))/2}
+ 772n {0.53+((2-pass)*10e-3+(pass-1)*(c3+0.2647*s3))/2}
+ 781n {0.53+((2-pass)*10e-3+(pass-1)*(c3+0.2647*s3))/2}
+ 782n {0.53+((2-pass)*20e-3+(pass-1)*(c3+0.3235*s3))/2}
+ 791n {0.53+((2-pass)*20e-3+(pass-1)*(c3+0.3235*s3))/2}
+ 792n {0.53+((2-pass)*50e-3+(pass-1)*(c3+0.3824*s3))/2}
+ 801n {0.53+((2-pass)*50e-3+(pass-1)*(c3+0.3824*s3))/2}
+ 802n {0.53+((2-pass)*120e-3+(pass-1)*(c3+0.4412*s3))/2}
+ 811n {0.53+((2-pass)*120e-3+(pass-1)*(c3+0.4412*s3))/2}
+ 812n {0.53+((2-pass)*300e-3+(pass-1)*(c3+0.5*s3))/2})
rfp finep_src finep 50
vfn finen_src 0 pwl(
+ 0n 0.53 21n 0.53 22n 0.93 221n 0.93 222n 0.13 421n 0.13
+ 422n {0.53-((2-pass)*-300e-3+(pass-1)*(c2+-0.5*s2))/2}
+ 451n {0.53-((2-pass)*-300e-3+(pass-1)*(c2+-0.5*s2))/2}
+ 452n {0.53-((2-pass)*-120e-3+(pass-1)*(c2+-0.4412*s2))/2}
+ 461n {0.53-((2-pass)*-120e-3+(pass-1)*(c2+-0.4412*s2))/2}
+ 462n {0.53-((2-pass)*-50e-3+(pass-1)*(c2+-0.3824*s2))/2}
+ 471n {0.53-((2-pass)*-50e-3+(pass-1)*(c2+-0.3824*s2))/2}
+ 472n {0.53-((2-pass)*-20e-3+(pass-1)*(c2+-0.3235*s2))/2}
+ 481n {0.53-((2-pass)*-20e-3+(pass-1)*(c2+-0.3235*s2))/2}
+ 482n {0.53-((2-pass)*-10e-3+(pass-1)*(c2+-0.2647*s2))/2}
+ 491n {0.53-((2-pass)*-10e-3+(pass-1)*(c2+-0.2647*s2))/2}
+ 492n {0.53-((2-pass)*-5e-3+(pass-1)*(c2+-0.2059*s2))/2}
+ 501n {0.53-((2-pass)*-5e-3+(pass-1)*(c2+-0.2059*s2))/2}
+ 502n {0.53-((2-pass)*-2.5e-3+(pass-1)*(c2+-0.1471*s2))/2}
+ 511n {0.53-((2-pass)*-2.5e-3+(pass-1)*(c2+-0.1471*s2))/2}
+ 512n {0.53-((2-pass)*-1.2e-3+(pass-1)*(c2+-0.08824*s2))/2}
+ 521n {0.53-((2-pass)*-1.2e-3+(pass-1)*(c2+-0.08824*s2))/2}
+ 522n {0.53-((2-pass)*-0.4e-3+(pass-1)*(c2+-0.02941*s2))/2}
+ 531n {0.53-((2-pass)*-0.4e-3+(pass-1)*(c2+-0.02941*s2))/2}
+ 532n {0.53-((2-pass)*0.4e-3+(pass-1)*(c2+0.02941*s2))/2}
+ 541n {0.53-((2-pass)*0.4e-3+(pass-1)*(c2+0.02941*s2))/2}
+ 542n {0.53-((2-pass)*1.2e-3+(pass-1)*(c2+0.08824*s2))/2}
+ 551n {0.53-((2-pass)*1.2e-3+(pass-1)*(c2+0.08824*s2))/2}
+ 552n {0.53-((2-pass)*2.5e-3+(pass-1)*(c2+0.1471*s2))/2}
+ 561n {0.53-((2-pass)*2.5e-3+(pass-1)*(c2+0.1471*s2))/2}
+ 562n {0.53-((2-pass)*5e-3+(pass-1)*(c2+0.2059*s2))/2}
+ 571n {0.53-((2-pass)*5e-3+(pass-1)*(c2+0.2059*s2))/2}
+ 572n {0.53-((2-pass)*10e-3+(pass-1)*(c2+0.2647*s2))/2}
+ 581n {0.53-((2-pass)*10e-3+(pass-1)*(c2+0.2647*s2))/2}
+ 582n {0.53-((2-pass)*20e-3+(pass-1)*(c2+0.3235*s2))/2}
+ 591n {0.53-((2-pass)*20e-3+(pass-1)*(c2+0.3235*s2))/2}
+ 592n {0.53-((2-pass)*50e-3+(pass-1)*(c2+0.3824*s2))/2}
+ 601n {0.53-((2-pass)*50e-3+(pass-1)*(c2+0.3824*s2))/2}
+ 602n {0.53-((2-pass)*120e-3+(pass-1)*(c2+0.4412*s2))/2}
+ 611n {0.53-((2-pass)*120e-3+(pass-1)*(c2+0.4412*s2))/2}
+ 612n {0.53-((2-pass)*300e-3+(pass-1)*(c2+0.5*s2))/2}
+ 621n {0.53-((2-pass)*300e-3+(pass-1)*(c2+0.5*s2))/2}
+ 622n {0.53-((2-pass)*-300e-3+(pass-1)*(c3+-0.5*s3))/2}
+ 651n {0.53-((2-pass)*-300e-3+(pass-1)*(c3+-0.5*s3))/2}
+ 652n {0.53-((2-pass)*-120e-3+(pass-1)*(c3+-0.4412*s3))/2}
+ 661n {0.53-((2-pass)*-120e-3+(pass-1)*(c3+-0.4412*s3))/2}
+ 662n {0.53-((2-pass)*-50e-3+(pass-1)*(c3+-0.3824*s3))/2}
+ 671n {0.53-((2-pass)*-50e-3+(pass-1)*(c3+-0.3824*s3))/2}
+ 672n {0.53-((2-pass)*-20e-3+(pass-1)*(c3+-0.3235*s3))/2}
+ 681n {0.53-((2-pass)*-20e-3+(pass-1)*(c3+-0.3235*s3))/2}
+ 682n {0.53-((2-pass)*-10e-3+(pass-1)*(c3+-0.2647*s3))/2}
+ 691n {0.53-((2-pass)*-10e-3+(pass-1)*(c3+-0.2647*s3))/2}
+ 692n {0.53-((2-pass)*-5e-3+(pass-1)*(c3+-0.2059*s3))/2}
+ 701n {0.53-((2-pass)*-5e-3+(pass-1)*(c3+-0.2059*s3))/2}
+ 702n {0.53-((2-pass)*-2.5e-3+(pass-1)*(c3+-0.1471*s3))/2}
+ 711n {0.53-((2-pass)*-2.5e-3+(pass-1)*(c3+-0.1471*s3))/2}
+ 712n {0.53-((2-pass)*-1.2e-3+(pass-1)*(c3+-0.08824*s3))/2}
+ 721n {0.53-((2-pass)*-1.2e-3+(pass-1)*(c3+-0.08824*s3))/2}
+ 722n {0.53-((2-pass)*-0.4e-3+(pass-1)*(c3+-0.02941*s3))/2}
+ 731n {0.53-((2-pass)*-0.4e-3+(pass-1)*(c3+-0.02941*s3))/2}
+ 732n {0.53-((2-pass)*0.4e-3+(pass-1)*(c3+0.02941*s3))/2}
+ 741n {0.53-((2-pass)*0.4e-3+(pass-1)*(c3+0.02941*s3))/2}
+ 742n {0.53-((2-pass)*1.2e-3+(pass-1)*(c3+0.08824*s3))/2}
+ 751n {0.53-((2-pass)*1.2e-3+(pass-1)*(c3+0.08824*s3))/2}
+ 752n {0.53-((2-pass)*2.5e-3+(pass-1)*(c3+0.1471*s3))/2}
+ 761n {0.53-((2-pass)*2.5e-3+(pass-1)*(c3+0.1471*s3))/2}
+ 762n {0.53-((2-pass)*5e-3+(pass-1)*(c3+0.2059*s3))/2}
+ 771n {0.53-((2-pass)*5e-3+(pass-1)*(c3+0.2059*s3))/2}
+ 772n {0.53-((2-pass)*10e-3+(pass-1)*(c3+0.2647*s3))/2}
+ 781n {0.53-((2-pass)*10e-3+(pass-1)*(c3+0.2647*s3))/2}
+ 782n {0.53-((2-pass)*20e-3+(pass-1)*(c3+0.3235*s3))/2}
+ 791n {0.53-((2-pass)*20e-3+(pass-1)*(c3+0.3235*s3))/2}
+ 792n {0.53-((2-pass)*50e-3+(pass-1)*(c3+0.3824*s3))/2}
+ 801n {0.53-((2-pass)*50e-3+(pass-1)*(c3+0.3824*s3))/2}
+ 802n {0.53-((2-pass)*120e-3+(pass-1)*(c3+0.4412*s3))/2}
+ 811n {0.53-((2-pass)*120e-3+(pass-1)*(c3+0.4412*s3))/2}
+ 812n {0.53-((2-pass)*300e-3+(pass-1)*(c3+0.5*s3))/2})
rfn finen_src finen 50
xcfp finep 0 cap_cmim w=18.5u l=18.5u
xcfn finen 0 cap_cmim w=18.5u l=18.5u

* COMPARATOR
xdut coarsep coarsen finep finen clock enable select decision vdd 0 comparator
xwd decision 0 cparasitic c=10f

.control
set num_threads=1
save v(coarsep) v(coarsen) v(finep) v(finen) v(decision) v(vdd)
let starts = vector(4) * 200n + 20n
let centers = vector(4) * 0
let spans = vector(4) * 0
let thresholds = vector(4) * 0
let failures = 0

* LADDER PASS
* The threshold lies between the inputs of the last low and the first high decision. A first value
* of -1 marks a failed measure; a low decision can settle a few nV below zero at ss_cold.
tran 0.5n 820n
let vin_coarse = v(coarsep) - v(coarsen)
let vin_fine = v(finep) - v(finen)
meas tran supply find v(vdd) at=10n
let half = supply / 2
let k = 0
repeat 4
  let t_from = starts[k] + 20n
  let t_to = starts[k] + 200n
  let probe = t_from + 9n
  let first = -1
  let t_flip = -1
  meas tran first find v(decision) at=$&probe
  meas tran t_flip when v(decision)=$&half rise=1 from=$&t_from to=$&t_to
  if t_flip < 0 or first < -0.5 or first > half
    echo "segment $&k: no flip over the ladder"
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
    let centers[k] = (v_high + v_low) / 2
    let spans[k] = (v_high - v_low) * 1.25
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
let s0 = spans[0]
let s1 = spans[1]
let s2 = spans[2]
let s3 = spans[3]
alterparam pass=2
alterparam c0=$&c0
alterparam c1=$&c1
alterparam c2=$&c2
alterparam c3=$&c3
alterparam s0=$&s0
alterparam s1=$&s1
alterparam s2=$&s2
alterparam s3=$&s3
reset

* BRACKET PASS
tran 0.5n 820n
let vin_coarse = v(coarsep) - v(coarsen)
let vin_fine = v(finep) - v(finen)
meas tran supply_fine find v(vdd) at=10n
let half = supply_fine / 2
let k = 0
repeat 4
  let t_from = starts[k] + 20n
  let t_to = starts[k] + 200n
  let probe = t_from + 9n
  let first = -1
  let t_flip = -1
  meas tran first find v(decision) at=$&probe
  meas tran t_flip when v(decision)=$&half rise=1 from=$&t_from to=$&t_to
  if t_flip < 0 or first < -0.5 or first > half
    echo "segment $&k: threshold outside its bracket"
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
let resolution_mv = vecmax(spans) / 17 * 1e3
echo "coarse_shift_mv = $&coarse_shift_mv"
echo "fine_shift_mv = $&fine_shift_mv"
echo "threshold_shift_mv = $&threshold_shift_mv"
echo "coarse_threshold_mv = $&coarse_threshold_mv"
echo "fine_threshold_mv = $&fine_threshold_mv"
echo "resolution_mv = $&resolution_mv"
.endc
.end
