Pump pair on SG13G2: currents, flatness, ratio and charge against the UP-DN offset
* SPDX-License-Identifier: Apache-2.0

.param vref={vdd/2}
.param c2=2p
.csparam c2={c2}
.param iref=400u

* supplies and reference
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iref 0 iref {iref}

* pump pair
Xdut up upb dn dnb en iref outint outlp vdd 0 cp_pair

* drives: 1 kOhm source impedance, 50 ps edges
* A hold source forces a state for the DC sweeps, and the pulse source drives the transient.
Vholdup holdup 0 0
Vholddn holddn 0 0
Bup upd 0 V={vdd}*max(max(v(pup), v(settle)), v(holdup))
Bupb upbd 0 V={vdd}-v(upd)
Bdn dnd 0 V={vdd}*max(max(v(pdn), v(settle)), v(holddn))
Bdnb dnbd 0 V={vdd}-v(dnd)
Rup upd up 1k
Rupb upbd upb 1k
Rdn dnd dn 1k
Rdnb dnbd dnb 1k

* pulse pairs every 4 ns (250 MHz), the later pulse 300 ps long at 50 %
* The tanks on nb and pb settle with a time constant of 15 to 20 ns, so 12 pairs at zero offset
* come first; with three the lowpass pump's slope read about 4 points high.
Vsettle settle 0 pulse(0 1 1n 50p 50p 250p 4n 12)

* then offsets of -200, -100, 0, 100 and 200 ps, positive when UP leads
Vpup pup 0 pwl(0 0 49.00n 0 49.05n 1 49.30n 1 49.35n 0 53.00n 0 53.05n 1 53.30n 1 53.35n 0
+ 57.00n 0 57.05n 1 57.30n 1 57.35n 0 60.90n 0 60.95n 1 61.30n 1 61.35n 0
+ 64.80n 0 64.85n 1 65.30n 1 65.35n 0)
Vpdn pdn 0 pwl(0 0 48.80n 0 48.85n 1 49.30n 1 49.35n 0 52.90n 0 52.95n 1 53.30n 1 53.35n 0
+ 57.00n 0 57.05n 1 57.30n 1 57.35n 0 61.00n 0 61.05n 1 61.30n 1 61.35n 0
+ 65.00n 0 65.05n 1 65.30n 1 65.35n 0)

* lowpass output held at Vref, as by the op-amp's virtual ground
Vref vrefn 0 {vref}
Vslp outlp vrefn 0

* lowpass charge on a 1 pF integrator
* meas integ on the sparse points of a long step read the slope up to a point low.
.param cq=1p
.csparam cq={cq}
Flp 0 qlp vslp 1
Cq qlp 0 {cq}
Sq qlp 0 hold 0 swhold

* integration output on C2
* The switch holds outint at a fraction of vdd for the DC sweeps and for the transient's operating
* point, and opens at 0.4 ns, before the first pulse.
Vslint outint c2top 0
C2 c2top 0 {c2}
Vfrac frac 0 0.5
Eforce force 0 frac 0 {vdd}
Vhold hold 0 pwl(0 1 0.4n 1 0.45n 0)
Shold c2top force hold 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=1 roff=1e13

* meas keeps about seven digits, so C2's voltage is read against Vref to resolve its microvolt steps
Ec2 c2rel 0 c2top vrefn 1

.control
set num_threads=1

* up held on, outint swept from 0.2 to 0.8 of vdd
alter vholdup dc=1
dc vfrac 0.2 0.8 0.025
meas dc iup_mid find i(vslint) at=0.5
meas dc iup_max max i(vslint)
meas dc iup_min min i(vslint)
meas dc ilpup find i(vslp) at=0.5

* down held on
alter vholdup dc=0
alter vholddn dc=1
dc vfrac 0.2 0.8 0.025
meas dc idn_mid find i(vslint) at=0.5
meas dc idn_max max i(vslint)
meas dc idn_min min i(vslint)
meas dc ilpdn find i(vslp) at=0.5

* pulse pairs, charge on C2 over each 4 ns window
alter vholddn dc=0
* A tight reltol with a 200 ps step limit reads every figure within 0.2 of a 5 ps step, for a
* sixth of its cost. The run ends after the last read, since a read at the stop time can fail.
option reltol=5e-5
tran 200p 69n
meas tran v0 find v(c2rel) at=48.5n
meas tran v1 find v(c2rel) at=52.5n
meas tran v2 find v(c2rel) at=56.5n
meas tran v3 find v(c2rel) at=60.5n
meas tran v4 find v(c2rel) at=64.5n
meas tran v5 find v(c2rel) at=68.5n
meas tran lq0 find v(qlp) at=48.5n
meas tran lq1 find v(qlp) at=52.5n
meas tran lq2 find v(qlp) at=56.5n
meas tran lq3 find v(qlp) at=60.5n
meas tran lq4 find v(qlp) at=64.5n
meas tran lq5 find v(qlp) at=68.5n
let lpm2 = cq * (lq1 - lq0)
let lp0 = cq * (lq3 - lq2)
let lpp2 = cq * (lq5 - lq4)
let qm2 = c2 * (v1 - v0)
let qm1 = c2 * (v2 - v1)
let q0 = c2 * (v3 - v2)
let qp1 = c2 * (v4 - v3)
let qp2 = c2 * (v5 - v4)

* figures
* Up sources into outint and down sinks from it; the lowpass pump's up sinks from outlp.
let iup = dc1.iup_mid
let idn = -dc2.idn_mid
let ilpu = -dc1.ilpup
let ilpd = dc2.ilpdn
let ratio_up = ilpu / iup
let ratio_dn = ilpd / idn
let above = abs(dc1.iup_max - dc1.iup_mid)
let below = abs(dc1.iup_min - dc1.iup_mid)
let dev_up = 50 * (above + below + abs(above - below)) / iup
let above = abs(dc2.idn_max - dc2.idn_mid)
let below = abs(dc2.idn_min - dc2.idn_mid)
let dev_dn = 50 * (above + below + abs(above - below)) / idn
let slope_up = (qp2 - q0) / 200e-12
let slope_dn = (q0 - qm2) / 200e-12
let gain_up = 100 * abs(slope_up / iup - 1)
let gain_dn = 100 * abs(slope_dn / idn - 1)
if q0 > 0
  let offset = -100 * q0 / (q0 - qm1)
else
  let offset = -100 * q0 / (qp1 - q0)
end
let offset_abs = abs(offset)
let lp_mismatch = 200 * abs(ilpu - ilpd) / (ilpu + ilpd)

* lowpass pump's charge slope in the same pulse pairs, as a share of its DC current
let lp_pulsed_up = 100 * (lp0 - lpp2) / 200e-12 / ilpu
let lp_pulsed_dn = 100 * (lpm2 - lp0) / 200e-12 / ilpd
if lp_pulsed_up < lp_pulsed_dn
  let lp_pulsed_min = lp_pulsed_up
else
  let lp_pulsed_min = lp_pulsed_dn
end

let iint_up_ua = 1e6 * iup
let iint_dn_ua = 1e6 * idn
let ilp_up_ua = 1e6 * ilpu
let ilp_dn_ua = 1e6 * ilpd
echo "ratio = $&ratio_up"
echo "ratio = $&ratio_dn"
echo "int_dev_pct = $&dev_up"
echo "int_dev_pct = $&dev_dn"
echo "int_gain_err_pct = $&gain_up"
echo "int_gain_err_pct = $&gain_dn"
echo "int_offset_ps = $&offset_abs"
echo "lp_mismatch_pct = $&lp_mismatch"
echo "int_offset_signed_ps = $&offset"
echo "iint_up_ua = $&iint_up_ua"
echo "iint_dn_ua = $&iint_dn_ua"
echo "ilp_up_ua = $&ilp_up_ua"
echo "ilp_dn_ua = $&ilp_dn_ua"
echo "lp_pulsed_up_pct = $&lp_pulsed_up"
echo "lp_pulsed_dn_pct = $&lp_pulsed_dn"
echo "lp_pulsed_min_pct = $&lp_pulsed_min"
.endc
.end
