bias testbench
* SPDX-License-Identifier: Apache-2.0
Vsup vdd 0 {vdd}

* en through a 1 kOhm source impedance and 1 fF of wire
* Each point of the edge is a breakpoint that holds the step. Across a plain 15 ps pulse edge the
* step grew, and at ff 125 C 0.665 V Newton diverged in the kit's models, which have no limiting.
Ven enin 0 pwl(0 0 20n 0 20.0025n {vdd/6} 20.005n {vdd/3} 20.0075n {vdd/2} 20.01n {2*vdd/3}
+ 20.0125n {5*vdd/6} 20.015n {vdd})
Ren enin en 1k
Cen en 0 1f

* outputs into NMOS diodes of 2 to 20 fins, ivco into a copy of the ring's 1000-fin diode
Xbias en iint ilp iamp ivco vref vdd 0 bias
Vmint iint dint 0
Vmlp ilp dlp 0
Vmamp iamp damp 0
Vmvco ivco dvco 0
Nlint dint dint 0 0 nmos_lvt l=20n nfin=2
Nllp dlp dlp 0 0 nmos_lvt l=20n nfin=20
Nlamp damp damp 0 0 nmos_lvt l=40n nfin=4
Nlvco dvco dvco 0 0 nmos_lvt l=300n nfin=1000
Cload vref 0 1f

* outputs held at a swept voltage
Vsup2 vdd2 0 {vdd}
Xsweep vdd2 s1 s2 s3 s4 vrefs vdd2 0 bias
Vs1 s1 vo 0
Vs2 s2 vo 0
Vs3 s3 vo 0
Vs4 s4 vo 0
Vo vo 0 dc 0.2 ac 1
.nodeset v(xsweep.vbp)=0.4 v(xsweep.vbn)=0.25
Hsense nsense 0 Vs1 1
Cvrefs vrefs 0 1f

.control
set num_threads=1
op
let off_ua = 1e6*(i(vmint) + i(vmlp) + i(vmamp) + i(vmvco))
let off_supply_ua = -1e6*i(vsup)
print off_ua off_supply_ua

* Branch currents ring from step to step under trap, so they are averaged
* and the settling is read from the core's resistor voltage.
tran 10p 1.2u
let iint_ua = 1e6*i(vmint)
let ilp_ua = 1e6*i(vmlp)
let iamp_ua = 1e6*i(vmamp)
let ivco_ua = 1e6*i(vmvco)
let supply = -1e6*i(vsup)
meas tran iint_end avg iint_ua from=1.1u to=1.2u
meas tran ilp_end avg ilp_ua from=1.1u to=1.2u
meas tran iamp_end avg iamp_ua from=1.1u to=1.2u
meas tran ivco_end avg ivco_ua from=1.1u to=1.2u
meas tran supply_ua avg supply from=1.1u to=1.2u
meas tran vref_end find v(vref) at=1.19u
meas tran vdd_end find v(vdd) at=1.19u
meas tran src_end find v(xbias.src) at=1.19u
meas tran kick_end find v(xbias.kick) at=1.19u
let src_dev = abs(v(xbias.src)/src_end - 1)
meas tran core_settle when src_dev=0.01 cross=last
let vref_dev = abs(v(vref) - vref_end)
meas tran vref_settle when vref_dev=1m cross=last
let core_settle_ns = 1e9*(core_settle - 20n)
let vref_settle_ns = 1e9*(vref_settle - 20n)
let vref_error_mv = 1000*(vref_end - vdd_end/2)
print iint_end ilp_end iamp_end ivco_end supply_ua vref_end vref_error_mv core_settle_ns vref_settle_ns kick_end

dc vo 0.1 0.35 0.01
let isweep = 0.25e6*(i(vs1) + i(vs2) + i(vs3) + i(vs4))
meas dc iout_010 find isweep at=0.1
meas dc iout_035 find isweep at=0.35
meas dc iout_max max isweep
meas dc iout_min min isweep
let iout_spread_pct = 100*(iout_max - iout_min)/iout_035
print iout_010 iout_035 iout_spread_pct

* output current and vref noise at 0.2 V, 10 kHz to 100 MHz
noise v(nsense) vo dec 20 10k 100meg
let in_rms_na = 1e9*onoise_total
print in_rms_na
setplot previous
let in_10k_pa = 1e12*onoise_spectrum[0]
let in_1m_pa = 1e12*onoise_spectrum[40]
print frequency[0] frequency[40] in_10k_pa in_1m_pa
noise v(vrefs) vo dec 20 10k 100meg
let vref_noise_uv = 1e6*onoise_total
print vref_noise_uv

* resistor spread at this corner's process and temperature
alterparam rscale=0.8
reset
op
let iout_r08 = 0.25e6*(i(vs1) + i(vs2) + i(vs3) + i(vs4))
print iout_r08
set r08 = "$&iout_r08"
alterparam rscale=1.2
reset
op
let iout_r12 = 0.25e6*(i(vs1) + i(vs2) + i(vs3) + i(vs4))
let ir_ratio = 1.2*iout_r12/(0.8*$r08)
print iout_r12 ir_ratio
.endc
.end
