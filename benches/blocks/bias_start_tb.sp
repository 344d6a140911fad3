bias start-up: supply ramp with en high, and en rising at 0.665 V
* SPDX-License-Identifier: Apache-2.0
* (a) vdd ramps from 0 over 10 us with en tied to the supply through 1 kOhm
Vramp vdda 0 pwl(0 0 10u {vdd})
Rena vdda ena 1k
Cena ena 0 1f
Xbiasa ena iinta ilpa iampa ivcoa vrefa vdda 0 bias
Vma ivcoa dvcoa 0
Nla dvcoa dvcoa 0 0 nmos_lvt l=300n nfin=1000
Nlinta iinta iinta 0 0 nmos_lvt l=20n nfin=2
Nllpa ilpa ilpa 0 0 nmos_lvt l=20n nfin=20
Nlampa iampa iampa 0 0 nmos_lvt l=40n nfin=4
Cvrefa vrefa 0 1f

* (b) vdd held at 0.665 V, en rising at 1 us through 1 kOhm
Vlow vddb 0 0.665
* a point every 2.5 ps through the edge, as in the bias testbench
Venb enbs 0 pwl(0 0 1u 0 1.0000025u 0.110833 1.000005u 0.221667 1.0000075u 0.3325 1.00001u 0.443333
+ 1.0000125u 0.554167 1.000015u 0.665)
Renb enbs enb 1k
Cenb enb 0 1f
Xbiasb enb iintb ilpb iampb ivcob vrefb vddb 0 bias
Vmb ivcob dvcob 0
Nlb dvcob dvcob 0 0 nmos_lvt l=300n nfin=1000
Nlintb iintb iintb 0 0 nmos_lvt l=20n nfin=2
Nllpb ilpb ilpb 0 0 nmos_lvt l=20n nfin=20
Nlampb iampb iampb 0 0 nmos_lvt l=40n nfin=4
Cvrefb vrefb 0 1f

* (c) and (d): en high from the op point, at the corner's supply and at 0.665 V, the currents each start must reach
Vsupc vddc 0 {vdd}
Xbiasc vddc iintc ilpc iampc ivcoc vrefc vddc 0 bias
Vmc ivcoc dvcoc 0
Nlc dvcoc dvcoc 0 0 nmos_lvt l=300n nfin=1000
Nlintc iintc iintc 0 0 nmos_lvt l=20n nfin=2
Nllpc ilpc ilpc 0 0 nmos_lvt l=20n nfin=20
Nlampc iampc iampc 0 0 nmos_lvt l=40n nfin=4
Cvrefc vrefc 0 1f
.nodeset v(xbiasc.vbp)={vdd-0.3} v(xbiasc.vbn)=0.22

Vsupd vddd 0 0.665
Xbiasd vddd iintd ilpd iampd ivcod vrefd vddd 0 bias
Vmd ivcod dvcod 0
Nld dvcod dvcod 0 0 nmos_lvt l=300n nfin=1000
Nlintd iintd iintd 0 0 nmos_lvt l=20n nfin=2
Nllpd ilpd ilpd 0 0 nmos_lvt l=20n nfin=20
Nlampd iampd iampd 0 0 nmos_lvt l=40n nfin=4
Cvrefd vrefd 0 1f
.nodeset v(xbiasd.vbp)=0.365 v(xbiasd.vbn)=0.22

.options method=trap
.control
* en rising at 0.665 V, with the step that the en edge needs
tran 5p 2u 0 10p
let ib_ua = 1e6*i(vmb)
let id_ua = 1e6*i(vmd)
meas tran en_end avg ib_ua from=1.9u to=2u
meas tran held_low avg id_ua from=1.9u to=2u
* A start is read at a fifth of the final current, since the ring's reference leaks a few uA
* with en low at 125 C.
let start_level = 0.2*held_low
meas tran en_start when ib_ua=$&start_level rise=1
let en_start_ns = 1e9*(en_start - 1u)
let en_ratio = en_end/held_low
print en_end held_low en_ratio en_start_ns
set en_result = "$&en_end $&held_low $&en_ratio $&en_start_ns"
destroy all

* supply ramp with en high, en of the second copy held low
alter @venb[pwl] = [ 0 0 1 0 ]
tran 20p 14u 0 100p
let ia_ua = 1e6*i(vma)
let ic_ua = 1e6*i(vmc)
meas tran ramp_end avg ia_ua from=13u to=14u
meas tran held_end avg ic_ua from=13u to=14u
let ramp_level = 0.2*held_end
meas tran ramp_start when ia_ua=$&ramp_level rise=1
meas tran ramp_vdd_start find v(vdda) at=ramp_start
let ramp_ratio = ramp_end/held_end
print ramp_end held_end ramp_ratio ramp_vdd_start
echo en rising at 0.665 V (end, held, ratio, start ns): $en_result
.endc
.end
