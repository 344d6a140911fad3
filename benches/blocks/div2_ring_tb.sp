* Divide-by-2 clocked like the ring: low level 0.29 V, 30 ps edges, 4 GHz
* SPDX-License-Identifier: Apache-2.0
Vdd vdd 0 {vdd}
Vck cks 0 pulse(0.29 {vdd} 0.1n 30p 30p 95p 250p)
Rck cks ck 200
Cck ck 0 1f
x1 ck q qb vdd 0 div2
Cq q 0 2f
.ic v(x1.state)=0
.control
tran 1p 10n 0 3p uic
meas tran t1 when v(q)={vdd/2} rise=5
meas tran t2 when v(q)={vdd/2} rise=15
let ratio = (t2-t1)/10/250p
print ratio
.endc
.end
