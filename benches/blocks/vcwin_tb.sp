vcwin testbench: both thresholds from slow ramps of vc, supply current, input capacitance on vc
* SPDX-License-Identifier: Apache-2.0
* rshunt gives every node a DC path (1 pA at 1 V)
.options method=trap rshunt=1e12

* reference clock, 250 MHz with 20 ps edges through 1 kOhm and 1 fF of wire
Vcks cks 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
Rck cks ck 1k
Cck ck 0 1f

* vc through 1 kOhm onto 2 pF, as C2 holds it; 1 mV a cycle, up and down across each threshold
Vdd1 vdd1 0 {vdd}
Vvc1 vc1s 0 dc {0.67*vdd-0.02} ac 1 pwl(0 {0.67*vdd-0.02} 2n {0.67*vdd-0.02} 162n {0.67*vdd+0.02} 322n {0.67*vdd-0.02})
Rvc1 vc1s vc1 1k
Cvc1 vc1 0 2p
Xwin1 ck vc1 hi1 lo1 vdd1 0 vcwin
* the same source and load without the comparators, for the input capacitance
Vvc0 vc0s 0 dc {0.67*vdd-0.02} ac 1
Rvc0 vc0s vc0 1k
Cvc0 vc0 0 2p
Vdd2 vdd2 0 {vdd}
Vvc2 vc2s 0 pwl(0 {0.33*vdd+0.02} 2n {0.33*vdd+0.02} 162n {0.33*vdd-0.02} 322n {0.33*vdd+0.02})
Rvc2 vc2s vc2 1k
Cvc2 vc2 0 2p
Xwin2 ck vc2 hi2 lo2 vdd2 0 vcwin

* Both set-reset latches are symmetric while ck is low, so the operating point can sit at their
* metastable point and the transient stalls resolving it. Every flag starts low (a .nodeset was not
* enough), 2 % inside the rails, since a device at zero drain-source voltage can make the operating
* point singular.
.ic v(xwin1.hq)={0.98*vdd} v(xwin1.hqb)={0.02*vdd} v(xwin1.lq)={0.02*vdd} v(xwin1.lqb)={0.98*vdd}
.ic v(xwin2.hq)={0.98*vdd} v(xwin2.hqb)={0.02*vdd} v(xwin2.lq)={0.02*vdd} v(xwin2.lqb)={0.98*vdd}

* the logic's inputs and 1 fF of wire
Chi1 hi1 0 1.5f
Clo1 lo1 0 1.5f
Chi2 hi2 0 1.5f
Clo2 lo2 0 1.5f

.control
set num_threads=1

* input capacitance on vc with the clock low, against the bench's own 2 pF
op
ac lin 1 1meg 1meg
let cin_ff = (abs(imag(i(vvc1))) - abs(imag(i(vvc0))))/(2*pi*1e6)*1e15
print cin_ff

* Largest steps of 5 to 20 ps stalled the run a few ps after a clock edge (Timestep too small at ck),
* with trap and gear and with a tighter reltol; 4 ps ran at tt, and 2.5 ps is kept for margin.
tran 1p 322n 0 2.5p
let vsup = v(vdd1)[0]
let vh = vsup/2
let tedge0 = 1.01e-9

* the sampling edge before each output change, and vc there
meas tran thi_up when v(hi1)=$&vh rise=1 from=5n
meas tran thi_dn when v(hi1)=$&vh fall=1 from=162n
meas tran tlo_dn when v(lo2)=$&vh rise=1 from=5n
meas tran tlo_up when v(lo2)=$&vh fall=1 from=162n
let e1 = tedge0 + 4e-9*floor((thi_up - tedge0)/4e-9)
let e2 = tedge0 + 4e-9*floor((thi_dn - tedge0)/4e-9)
let e3 = tedge0 + 4e-9*floor((tlo_dn - tedge0)/4e-9)
let e4 = tedge0 + 4e-9*floor((tlo_up - tedge0)/4e-9)
meas tran vhi_up find v(vc1) at=$&e1
meas tran vhi_dn find v(vc1) at=$&e2
meas tran vlo_dn find v(vc2) at=$&e3
meas tran vlo_up find v(vc2) at=$&e4
let hi_delay_ps = (thi_up - e1)*1e12
let lo_delay_ps = (tlo_dn - e3)*1e12
let thhi_v = (vhi_up + vhi_dn)/2
let thlo_v = (vlo_dn + vlo_up)/2
let thhi_ratio = thhi_v/vsup
let thlo_ratio = thlo_v/vsup
let hyst_hi_mv = (vhi_up - vhi_dn)*1e3
let hyst_lo_mv = (vlo_up - vlo_dn)*1e3
let window_mv = (thhi_v - thlo_v)*1e3
let centre_mv = ((thhi_v + thlo_v)/2 - vsup/2)*1e3
print thhi_v thlo_v thhi_ratio thlo_ratio window_mv centre_mv hyst_hi_mv hyst_lo_mv hi_delay_ps lo_delay_ps

* the other flag of each ramp stays low
meas tran lo1_max max v(lo1) from=10n to=320n
meas tran hi2_max max v(hi2) from=10n to=320n
let stray_flag_mv = max(lo1_max, hi2_max)*1e3
print stray_flag_mv

* supply over the first 20 cycles, vc in the window
meas tran idd1 avg i(vdd1) from=2n to=82n
let supply_ua = -idd1*1e6
let power_uw = supply_ua*vsup
print supply_ua power_uw
.endc
.end
