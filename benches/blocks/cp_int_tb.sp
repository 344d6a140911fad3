cp_int testbench: pump currents and charge per pulse with out held at 0.15 V, vdd/2 and 0.50 V
* SPDX-License-Identifier: Apache-2.0
.options method=trap rshunt=1e12 klu

* switch drivers, each a kit inverter fed from a 15 ps edge source
.subckt tb_drive a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=3
Np y a vdd vdd pmos_lvt l=20n nfin=3
.ends tb_drive

* drive pattern: long up, long dn, 300 ps up, 300 ps dn, 100 ps both
.subckt tb_pump_case out vdd vddp vss
Vupn upn 0 pwl(0 {vdd} 2n {vdd} 2.015n 0 6n 0 6.015n {vdd} 14n {vdd} 14.015n 0 14.3n 0 14.315n {vdd}
+ 22n {vdd} 22.015n 0 22.1n 0 22.115n {vdd})
Vupp upp 0 pwl(0 0 2n 0 2.015n {vdd} 6n {vdd} 6.015n 0 14n 0 14.015n {vdd} 14.3n {vdd} 14.315n 0
+ 22n 0 22.015n {vdd} 22.1n {vdd} 22.115n 0)
Vdnn dnn 0 pwl(0 {vdd} 8n {vdd} 8.015n 0 12n 0 12.015n {vdd} 18n {vdd} 18.015n 0 18.3n 0 18.315n {vdd}
+ 22n {vdd} 22.015n 0 22.1n 0 22.115n {vdd})
Vdnp dnp 0 pwl(0 0 8n 0 8.015n {vdd} 12n {vdd} 12.015n 0 18n 0 18.015n {vdd} 18.3n {vdd} 18.315n 0
+ 22n 0 22.015n {vdd} 22.1n {vdd} 22.115n 0)
Xdu upn up vdd vss tb_drive
Xdub upp upb vdd vss tb_drive
Xdd dnn dn vdd vss tb_drive
Xddb dnp dnb vdd vss tb_drive
* the other pump's switches and 1 fF of wire
Cup up vss 4f
Cupb upb vss 4f
Cdn dn vss 4f
Cdnb dnb vss 4f
Iref vdd iref 5u
Xpump up upb dn dnb vdd out iref vddp vss cp_int
.ends tb_pump_case

Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}
Vlo olo 0 0.15
Vmid omid 0 {vdd/2}
Vhi ohi 0 0.50
Xlo olo vdd vddp 0 tb_pump_case
Xmid omid vdd vddp 0 tb_pump_case
Xhi ohi vdd vddp 0 tb_pump_case

.control
tran 0.5p 26n

* pump supply (reference excluded) and iref at idle
meas tran idd_idle avg i(vddp) from=1n to=1.9n
meas tran viref avg v(xmid.iref) from=1n to=1.9n
let idd_ua = -idd_idle/3*1e6
let iref_mv = viref*1e3
print iref_mv idd_ua

* up and dn edges at the pump
meas tran vdd_level find v(vdd) at=1n
let half = vdd_level/2
meas tran tup_edge when v(xmid.up)=$&half rise=1
meas tran tdn_edge when v(xmid.dn)=$&half rise=1

* out 0.15 V
meas tran leak_lo avg i(vlo) from=1n to=1.9n
meas tran iup_lo avg i(vlo) from=5n to=5.9n
meas tran idn_lo avg i(vlo) from=11n to=11.9n
meas tran qup_lo integ i(vlo) from=13.9n to=17n
meas tran qdn_lo integ i(vlo) from=17.9n to=21n
meas tran qboth_lo integ i(vlo) from=21.9n to=25n
let thr_up = 0.9*iup_lo
let thr_dn = 0.9*idn_lo
meas tran tup90_lo when i(vlo)=$&thr_up rise=1 from=2n
meas tran tdn90_lo when i(vlo)=$&thr_dn fall=1 from=8n
let iup_lo_ua = (iup_lo-leak_lo)*1e6
let idn_lo_ua = -(idn_lo-leak_lo)*1e6
let mismatch_lo_pct = 200*(iup_lo_ua-idn_lo_ua)/(iup_lo_ua+idn_lo_ua)
let qup_lo_fc = (qup_lo-leak_lo*3.1n)*1e15
let qdn_lo_fc = -(qdn_lo-leak_lo*3.1n)*1e15
let qboth_lo_fc = (qboth_lo-leak_lo*3.1n)*1e15
let qmismatch_lo_pct = 200*(qup_lo_fc-qdn_lo_fc)/(qup_lo_fc+qdn_lo_fc)
let tonup_lo_ps = (tup90_lo-tup_edge)*1e12
let tondn_lo_ps = (tdn90_lo-tdn_edge)*1e12
print iup_lo_ua idn_lo_ua mismatch_lo_pct qup_lo_fc qdn_lo_fc qmismatch_lo_pct qboth_lo_fc tonup_lo_ps tondn_lo_ps

* out vdd/2
meas tran leak_mid avg i(vmid) from=1n to=1.9n
meas tran iup_mid avg i(vmid) from=5n to=5.9n
meas tran idn_mid avg i(vmid) from=11n to=11.9n
meas tran qup_mid integ i(vmid) from=13.9n to=17n
meas tran qdn_mid integ i(vmid) from=17.9n to=21n
meas tran qboth_mid integ i(vmid) from=21.9n to=25n
let thr_up = 0.9*iup_mid
let thr_dn = 0.9*idn_mid
meas tran tup90_mid when i(vmid)=$&thr_up rise=1 from=2n
meas tran tdn90_mid when i(vmid)=$&thr_dn fall=1 from=8n
let iup_mid_ua = (iup_mid-leak_mid)*1e6
let idn_mid_ua = -(idn_mid-leak_mid)*1e6
let mismatch_mid_pct = 200*(iup_mid_ua-idn_mid_ua)/(iup_mid_ua+idn_mid_ua)
let qup_mid_fc = (qup_mid-leak_mid*3.1n)*1e15
let qdn_mid_fc = -(qdn_mid-leak_mid*3.1n)*1e15
let qboth_mid_fc = (qboth_mid-leak_mid*3.1n)*1e15
let qmismatch_mid_pct = 200*(qup_mid_fc-qdn_mid_fc)/(qup_mid_fc+qdn_mid_fc)
let tonup_mid_ps = (tup90_mid-tup_edge)*1e12
let tondn_mid_ps = (tdn90_mid-tdn_edge)*1e12
print iup_mid_ua idn_mid_ua mismatch_mid_pct qup_mid_fc qdn_mid_fc qmismatch_mid_pct qboth_mid_fc tonup_mid_ps tondn_mid_ps

* out 0.50 V
meas tran leak_hi avg i(vhi) from=1n to=1.9n
meas tran iup_hi avg i(vhi) from=5n to=5.9n
meas tran idn_hi avg i(vhi) from=11n to=11.9n
meas tran qup_hi integ i(vhi) from=13.9n to=17n
meas tran qdn_hi integ i(vhi) from=17.9n to=21n
meas tran qboth_hi integ i(vhi) from=21.9n to=25n
let thr_up = 0.9*iup_hi
let thr_dn = 0.9*idn_hi
meas tran tup90_hi when i(vhi)=$&thr_up rise=1 from=2n
meas tran tdn90_hi when i(vhi)=$&thr_dn fall=1 from=8n
let iup_hi_ua = (iup_hi-leak_hi)*1e6
let idn_hi_ua = -(idn_hi-leak_hi)*1e6
let mismatch_hi_pct = 200*(iup_hi_ua-idn_hi_ua)/(iup_hi_ua+idn_hi_ua)
let qup_hi_fc = (qup_hi-leak_hi*3.1n)*1e15
let qdn_hi_fc = -(qdn_hi-leak_hi*3.1n)*1e15
let qboth_hi_fc = (qboth_hi-leak_hi*3.1n)*1e15
let qmismatch_hi_pct = 200*(qup_hi_fc-qdn_hi_fc)/(qup_hi_fc+qdn_hi_fc)
let tonup_hi_ps = (tup90_hi-tup_edge)*1e12
let tondn_hi_ps = (tdn90_hi-tdn_edge)*1e12
print iup_hi_ua idn_hi_ua mismatch_hi_pct qup_hi_fc qdn_hi_fc qmismatch_hi_pct qboth_hi_fc tonup_hi_ps tondn_hi_ps

.endc
.end
