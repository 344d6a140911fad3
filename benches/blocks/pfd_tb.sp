pfd testbench: reset pulse, 200 ps lead and lag, enable, loaded by both pumps
* SPDX-License-Identifier: Apache-2.0
.options method=trap rshunt=1e12 klu

* ref and fb through 1 kOhm with the top-level 5 fF
Vrefs refs 0 pwl(0 0 2.000n 0 2.015n {vdd} 4.000n {vdd} 4.015n 0 6.000n 0 6.015n {vdd} 8.000n {vdd} 8.015n 0
+ 10.000n 0 10.015n {vdd} 12.000n {vdd} 12.015n 0 14.000n 0 14.015n {vdd} 16.000n {vdd} 16.015n 0
+ 18.000n 0 18.015n {vdd} 20.000n {vdd} 20.015n 0 22.000n 0 22.015n {vdd} 24.000n {vdd} 24.015n 0
+ 26.000n 0 26.015n {vdd} 28.000n {vdd} 28.015n 0 30.000n 0 30.015n {vdd} 32.000n {vdd} 32.015n 0
+ 34.000n 0 34.015n {vdd} 36.000n {vdd} 36.015n 0 38.000n 0 38.015n {vdd} 40.000n {vdd} 40.015n 0
+ 42.000n 0 42.015n {vdd} 44.000n {vdd} 44.015n 0)
Vfbs fbs 0 pwl(0 0 2.000n 0 2.015n {vdd} 4.000n {vdd} 4.015n 0 6.000n 0 6.015n {vdd} 8.000n {vdd} 8.015n 0
+ 10.200n 0 10.215n {vdd} 12.200n {vdd} 12.215n 0 14.200n 0 14.215n {vdd} 16.200n {vdd} 16.215n 0
+ 17.800n 0 17.815n {vdd} 19.800n {vdd} 19.815n 0 21.800n 0 21.815n {vdd} 23.800n {vdd} 23.815n 0
+ 26.200n 0 26.215n {vdd} 28.200n {vdd} 28.215n 0 30.200n 0 30.215n {vdd} 32.200n {vdd} 32.215n 0
+ 34.200n 0 34.215n {vdd} 36.200n {vdd} 36.215n 0 38.200n 0 38.215n {vdd} 40.200n {vdd} 40.215n 0
+ 42.000n 0 42.015n {vdd} 44.000n {vdd} 44.015n 0)
Rref refs ref 1k
Rfb fbs fb 1k
Cref ref 0 5f
Cfb fb 0 5f
* en starts low, because the flip-flops' floating nodes have no operating point otherwise
Vens ens 0 pwl(0 0 1n 0 1.015n {vdd} 25n {vdd} 25.015n 0 37n 0 37.015n {vdd})
Ren ens en 1k

Vdd vdd 0 {vdd}
Xpfd ref fb en up upb dn dnb vdd 0 pfd

* loads: both pumps and 1 fF of wire on each output
Cup up 0 1f
Cupb upb 0 1f
Cdn dn 0 1f
Cdnb dnb 0 1f
Vddp vddp 0 {vdd}
Iint vddp iint 5u
Ilp vddp ilp 5u
Vvc vc 0 {vdd/2}
Vvg vg 0 {vdd/2}
Xint up upb dn dnb en vc iint vddp 0 cp_int
Xlp up upb dn dnb en vg ilp vddp 0 cp_lp

.control
save all @n.xint.nup[ids] @n.xint.ndn[ids] @n.xlp.nsink[ids] @n.xlp.nsrc[ids]
tran 1p 46n
meas tran vdd_level find v(vdd) at=1n
let half = vdd_level/2

* detector supply over the first six cycles
meas tran idd_pfd avg i(vdd) from=2n to=26n
let idd_ua = -idd_pfd*1e6
print idd_ua

* aligned edges, second cycle
meas tran ual_r when v(up)=$&half rise=1 td=5.5n
meas tran ual_f when v(up)=$&half fall=1 td=5.5n
meas tran dal_r when v(dn)=$&half rise=1 td=5.5n
meas tran dal_f when v(dn)=$&half fall=1 td=5.5n
meas tran ubal_f when v(upb)=$&half fall=1 td=5.5n
meas tran ubal_r when v(upb)=$&half rise=1 td=5.5n
meas tran dbal_f when v(dnb)=$&half fall=1 td=5.5n
meas tran dbal_r when v(dnb)=$&half rise=1 td=5.5n
let reset_ps = (min(ual_f,dal_f)-max(ual_r,dal_r))*1e12
let up_skew_rise_ps = (ubal_f-ual_r)*1e12
let up_skew_fall_ps = (ubal_r-ual_f)*1e12
let dn_skew_rise_ps = (dbal_f-dal_r)*1e12
let dn_skew_fall_ps = (dbal_r-dal_f)*1e12
print reset_ps up_skew_rise_ps up_skew_fall_ps dn_skew_rise_ps dn_skew_fall_ps

* pump currents inside the reset pulse
meas tran int_up_peak min @n.xint.nup[ids] from=5.5n to=7n
meas tran int_dn_peak max @n.xint.ndn[ids] from=5.5n to=7n
meas tran lp_up_peak max @n.xlp.nsink[ids] from=5.5n to=7n
meas tran lp_dn_peak min @n.xlp.nsrc[ids] from=5.5n to=7n

* ref leads by 200 ps, fourth cycle
meas tran ule_r when v(up)=$&half rise=1 td=13.5n
meas tran ule_f when v(up)=$&half fall=1 td=13.5n
meas tran dle_r when v(dn)=$&half rise=1 td=13.5n
meas tran dle_f when v(dn)=$&half fall=1 td=13.5n
let up_ps = (ule_f-ule_r)*1e12
let dn_lag_ps = (dle_f-dle_r)*1e12
let late = ule_f-20p
meas tran int_up_full find @n.xint.nup[ids] at=$&late
meas tran lp_up_full find @n.xlp.nsink[ids] at=$&late
print up_ps dn_lag_ps

* fb leads by 200 ps, sixth cycle
meas tran ufl_r when v(up)=$&half rise=1 td=21.5n
meas tran ufl_f when v(up)=$&half fall=1 td=21.5n
meas tran dfl_r when v(dn)=$&half rise=1 td=21.5n
meas tran dfl_f when v(dn)=$&half fall=1 td=21.5n
let dn_ps = (dfl_f-dfl_r)*1e12
let up_lag_ps = (ufl_f-ufl_r)*1e12
let late = dfl_f-20p
meas tran int_dn_full find @n.xint.ndn[ids] at=$&late
meas tran lp_dn_full find @n.xlp.nsrc[ids] at=$&late
print dn_ps up_lag_ps

let int_up_reset_pct = 100*int_up_peak/int_up_full
let int_dn_reset_pct = 100*int_dn_peak/int_dn_full
let lp_up_reset_pct = 100*lp_up_peak/lp_up_full
let lp_dn_reset_pct = 100*lp_dn_peak/lp_dn_full
print int_up_reset_pct int_dn_reset_pct lp_up_reset_pct lp_dn_reset_pct

* en low from 25 to 37 ns while ref leads
meas tran up_enlow max v(up) from=25.5n to=37n
meas tran dn_enlow max v(dn) from=25.5n to=37n
meas tran q_enlow integ i(vvc) from=25.5n to=37n
let up_enlow_mv = up_enlow*1e3
let dn_enlow_mv = dn_enlow*1e3
let q_enlow_fc = q_enlow*1e15
print up_enlow_mv dn_enlow_mv q_enlow_fc

* enabled again, aligned edges at 42 ns
meas tran uen_r when v(up)=$&half rise=1 td=41.5n
meas tran uen_f when v(up)=$&half fall=1 td=41.5n
meas tran den_r when v(dn)=$&half rise=1 td=41.5n
meas tran den_f when v(dn)=$&half fall=1 td=41.5n
let reset_after_en_ps = (min(uen_f,den_f)-max(uen_r,den_r))*1e12
print reset_after_en_ps
.endc
.end
