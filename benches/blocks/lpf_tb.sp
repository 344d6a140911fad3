lpf testbench
* SPDX-License-Identifier: Apache-2.0
Vsup vdd 0 {vdd}
Vref vref 0 {vdd/2}

* transimpedance vc/I with an ideal op-amp, B = 30, preset off
Eideal vlpz 0 vref vgz 1e5
Xfilter vgz vlpz vcz 0 vdd vdd 0 lpf
Ilp vgz 0 dc 0 ac 30
Iint 0 vcz dc 0 ac 1
Rdcz vcz vlpz 1g
* lowpass branch alone, vlp held at vref
Xz1 vgy vref vcy 0 vdd vdd 0 lpf
Iz1 0 vgy dc 0 ac 1
Rdcy vcy vref 1g

* preset with the real op-amp, vc starting at both ends of its range
Iref1 vdd iref1 5u
Xamp1 vref vg1 vlp1 iref1 vdd 0 opamp
Xlpf1 vg1 vlp1 vc1 preset presetb vdd 0 lpf
Cpump1 vg1 0 100f
Cvc1 vc1 0 100f
Iref2 vdd iref2 5u
Xamp2 vref vg2 vlp2 iref2 vdd 0 opamp
Xlpf2 vg2 vlp2 vc2 preset presetb vdd 0 lpf
Cpump2 vg2 0 100f
Cvc2 vc2 0 100f
.ic v(vc1)=0.5 v(vc2)=0.15

* preset and presetb from kit inverters
Vctl ctl 0 pulse(0 {vdd} 10n 15p 15p 140n 1)
Nctlp presetb ctl vdd vdd pmos_lvt l=20n nfin=4
Nctln presetb ctl 0 0 nmos_lvt l=20n nfin=4
Nbufp preset presetb vdd vdd pmos_lvt l=20n nfin=4
Nbufn preset presetb 0 0 nmos_lvt l=20n nfin=4

* off-state leakage, vc held at each end of its range
Xleak1 vref vref vcl1 0 vdd vdd 0 lpf
Vleak1 vcl1 0 0.5
Xleak2 vref vref vcl2 0 vdd vdd 0 lpf
Vleak2 vcl2 0 0.15

.control
set num_threads=1
op
let leak_high_na = -1e9*i(vleak1)
let leak_low_na = 1e9*i(vleak2)
print leak_high_na leak_low_na

ac dec 50 10k 10g
let z = v(vcz)
let zph = 180/pi*cph(z)
let z1 = mag(v(vgy) - v(vref))
meas ac zero_hz when zph=-45
let zmag = mag(z)
meas ac z_1mhz_ohm find zmag at=1meg
meas ac z1_low_ohm find z1 at=10k
let z1_3db = z1_low_ohm/sqrt(2)
meas ac pole_hz when z1=z1_3db
print zero_hz pole_hz z1_low_ohm z_1mhz_ohm

tran 2p 300n
let err1 = abs(v(vc1) - v(vlp1))
let err2 = abs(v(vc2) - v(vlp2))
meas tran settle_high_s when err1=5m fall=last from=10n to=150n
meas tran settle_low_s when err2=5m fall=last from=10n to=150n
let preset_high_ns = 1e9*(settle_high_s - 10n)
let preset_low_ns = 1e9*(settle_low_s - 10n)
let dvc1 = 1000*(v(vc1) - v(vref))
let dvc2 = 1000*(v(vc2) - v(vref))
meas tran vc_high_mv find dvc1 at=145n
meas tran vc_low_mv find dvc2 at=145n
let step1 = 1000*(v(vc1) - v(vlp1))
meas tran release_step_mv find step1 at=250n
meas tran drift_a find step1 at=200n
meas tran drift_b find step1 at=300n
let drift_mv_us = 10*(drift_b - drift_a)
print preset_high_ns preset_low_ns vc_high_mv vc_low_mv release_step_mv drift_mv_us
.endc
.end
