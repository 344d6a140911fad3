opamp testbench
* SPDX-License-Identifier: Apache-2.0
Vsup vdd 0 {vdd}
Vref vref 0 {vdd/2}

* loop gain with the input broken at the gate of inn, in the real feedback
Iref1 vdd iref1 5u
Xloop vref inn1 vlp1 iref1 vdd 0 opamp
Vinj inn1 vg1 dc 0 ac 1
R1a vg1 vlp1 {3.3k*rscale}
C1a vg1 vlp1 {1.2p*cscale}
Cpump1 vg1 0 100f
C2a vc1 vlp1 {2.0p*cscale}
Cvc1 vc1 0 100f
* vc has no DC path of its own, so 1 GOhm to vlp sets it
Rvc1 vc1 vlp1 1g

* unity feedback for offset and quiescent current, on its own supply
Vq vddq 0 {vdd}
Iref2 vdd iref2 5u
Xfollow vref out2 out2 iref2 vddq 0 opamp
Cout2 out2 0 100f

* unity feedback sourcing and sinking 200 uA
Iref3 vdd iref3 5u
Xsource vref out3 out3 iref3 vdd 0 opamp
Iload3 out3 0 200u
Iref4 vdd iref4 5u
Xsink vref out4 out4 iref4 vdd 0 opamp
Iload4 vdd out4 200u

* pump pulses into vg through the filter, sink on UP then source on DN
Iref5 vdd iref5 5u
Xpulse vref vg5 vlp5 iref5 vdd 0 opamp
R1b vg5 vlp5 {3.3k*rscale}
C1b vg5 vlp5 {1.2p*cscale}
Cpump5 vg5 0 100f
C2b vc5 vlp5 {2.0p*cscale}
Cvc5 vc5 0 100f
Rvc5 vc5 vlp5 1g
Iup vg5 0 pulse(0 150u 10n 20p 20p 1n 1)
Idn 0 vg5 pulse(0 150u 30n 20p 20p 1n 1)
Ibig vg5 0 pulse(0 200u 50n 20p 20p 1n 1)
Ibig2 0 vg5 pulse(0 200u 60n 20p 20p 1n 1)

.control
set num_threads=1
op
let offset_mv = 1000*(v(out2) - v(vref))
let iq_ua = -1e6*i(vq)
let source_err_mv = 1000*(v(out3) - v(vref))
let sink_err_mv = 1000*(v(out4) - v(vref))
let tail_v = v(xfollow.tail)
let x_v = v(xfollow.x)
print offset_mv iq_ua source_err_mv sink_err_mv tail_v x_v

ac dec 40 1k 10g
let t = -v(vg1)/v(inn1)
let a = -v(vlp1)/v(inn1)
let tdb = db(t)
let adb = db(a)
let tph = 180/pi*cph(t)
meas ac a0_db find adb at=1k
meas ac ugf_hz when adb=0
meas ac tcross_hz when tdb=0
meas ac tph_cross find tph when tdb=0
let pm_deg = 180 + tph_cross
print a0_db ugf_hz tcross_hz pm_deg

tran 2p 80n
let dvg = 1000*(v(vg5) - v(vref))
let dvlp = 1000*(v(vlp5) - v(vref))
meas tran up_vg_min_mv min dvg from=10n to=14n
meas tran up_vlp_mv find dvlp at=11n
meas tran dn_vg_max_mv max dvg from=30n to=34n
meas tran dn_vlp_mv find dvlp at=31n
meas tran big_vg_min_mv min dvg from=50n to=54n
meas tran big_vlp_mv find dvlp at=51n
meas tran big2_vg_max_mv max dvg from=60n to=64n
meas tran big2_vlp_mv find dvlp at=61n
meas tran settle_vg_mv find dvg at=79n
print up_vg_min_mv up_vlp_mv dn_vg_max_mv dn_vlp_mv big_vg_min_mv big_vlp_mv big2_vg_max_mv big2_vlp_mv settle_vg_mv
.endc
.end
