cp_lp testbench: pump currents and charge per pulse with out held at vdd/2
* SPDX-License-Identifier: Apache-2.0
.options method=trap rshunt=1e12 klu

* switch drivers, each a kit inverter fed from a 15 ps edge source
.subckt tb_drive a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=3
Np y a vdd vdd pmos_lvt l=20n nfin=3
.ends tb_drive

* drive pattern: long up, long dn, 300 ps up, 300 ps dn, 100 ps both
Vupn upn 0 pwl(0 {vdd} 2n {vdd} 2.015n 0 6n 0 6.015n {vdd} 14n {vdd} 14.015n 0 14.3n 0 14.315n {vdd}
+ 22n {vdd} 22.015n 0 22.1n 0 22.115n {vdd})
Vupp upp 0 pwl(0 0 2n 0 2.015n {vdd} 6n {vdd} 6.015n 0 14n 0 14.015n {vdd} 14.3n {vdd} 14.315n 0
+ 22n 0 22.015n {vdd} 22.1n {vdd} 22.115n 0)
Vdnn dnn 0 pwl(0 {vdd} 8n {vdd} 8.015n 0 12n 0 12.015n {vdd} 18n {vdd} 18.015n 0 18.3n 0 18.315n {vdd}
+ 22n {vdd} 22.015n 0 22.1n 0 22.115n {vdd})
Vdnp dnp 0 pwl(0 0 8n 0 8.015n {vdd} 12n {vdd} 12.015n 0 18n 0 18.015n {vdd} 18.3n {vdd} 18.315n 0
+ 22n 0 22.015n {vdd} 22.1n {vdd} 22.115n 0)
Vdd vdd 0 {vdd}
Xdu upn up vdd 0 tb_drive
Xdub upp upb vdd 0 tb_drive
Xdd dnn dn vdd 0 tb_drive
Xddb dnp dnb vdd 0 tb_drive

* the other pump's switches and 1 fF of wire
Cup up 0 4f
Cupb upb 0 4f
Cdn dn 0 4f
Cdnb dnb 0 4f

* the op-amp holds out at vref
Vddp vddp 0 {vdd}
Iref vdd iref 5u
Vout vg 0 {vdd/2}
Xpump up upb dn dnb vdd vg iref vddp 0 cp_lp

.control
tran 0.5p 26n

* pump supply (reference excluded) and iref at idle
meas tran idd_idle avg i(vddp) from=1n to=1.9n
meas tran viref avg v(iref) from=1n to=1.9n
let idd_ua = -idd_idle*1e6
let iref_mv = viref*1e3
print iref_mv idd_ua

* up and dn edges at the pump
meas tran vdd_level find v(vdd) at=1n
let half = vdd_level/2
meas tran tup_edge when v(up)=$&half rise=1
meas tran tdn_edge when v(dn)=$&half rise=1

* currents, charges and turn-on; the pump sinks on up
meas tran leak avg i(vout) from=1n to=1.9n
meas tran iup avg i(vout) from=5n to=5.9n
meas tran idn avg i(vout) from=11n to=11.9n
meas tran qup integ i(vout) from=13.9n to=17n
meas tran qdn integ i(vout) from=17.9n to=21n
meas tran qboth integ i(vout) from=21.9n to=25n
let thr_up = 0.9*iup
let thr_dn = 0.9*idn
meas tran tup90 when i(vout)=$&thr_up fall=1 from=2n
meas tran tdn90 when i(vout)=$&thr_dn rise=1 from=8n
let iup_ua = -(iup-leak)*1e6
let idn_ua = (idn-leak)*1e6
let mismatch_pct = 200*(iup_ua-idn_ua)/(iup_ua+idn_ua)
let qup_fc = -(qup-leak*3.1n)*1e15
let qdn_fc = (qdn-leak*3.1n)*1e15
let qboth_fc = (qboth-leak*3.1n)*1e15
let qmismatch_pct = 200*(qup_fc-qdn_fc)/(qup_fc+qdn_fc)
let tonup_ps = (tup90-tup_edge)*1e12
let tondn_ps = (tdn90-tdn_edge)*1e12
print iup_ua idn_ua mismatch_pct qup_fc qdn_fc qmismatch_pct qboth_fc tonup_ps tondn_ps
.endc
.end
