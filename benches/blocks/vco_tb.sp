vco block testbench: enable, start-up, one band near 4 GHz, vc input capacitance
* SPDX-License-Identifier: Apache-2.0

Xvco vc ibias b0 b1 b2 b3 b4 b5 b6 en out outb outq outqb vdd 0 vco
Vdd vdd 0 {vdd}

* the ring's reference from the bias block, enabled, as the ring sees it in the loop; the pump and
* op-amp references into diodes, as in the ring's start testbench. The bias block has its own
* source, so that idle_ua and power_mw are the ring's draw without its reference current
Vddb vddb 0 {vdd}
Xbias vddb iint ilp iamp ibias vref vddb 0 bias
Nint iint iint 0 0 nmos_lvt l=40n nfin=2
Nlp ilp ilp 0 0 nmos_lvt l=40n nfin=2
Namp iamp iamp 0 0 nmos_lvt l=40n nfin=2
Cw_ibias ibias 0 {1f*wscale}
Cw_vref vref 0 {1f*wscale}
.nodeset v(xbias.vbn)=0.23 v(xbias.vbp)={vdd-0.3}
Vvc vc 0 dc {vdd/2} ac 1

* code 38 (0100110), the band nearest 4 GHz at tt
Vb0 b0 0 0
Vb1 b1 0 {vdd}
Vb2 b2 0 {vdd}
Vb3 b3 0 0
Vb4 b4 0 0
Vb5 b5 0 {vdd}
Vb6 b6 0 0

* en rises at 2 ns through a real source impedance
Ven ensrc 0 pwl(0 0 2n 0 2.015n {vdd})
Ren ensrc en 1k

* div2 clock input and buffer input, each with 1 fF of wire
Cdiv out 0 2f
Cbuf outq 0 2.5f

.options method=trap
.control
let vsup = @vdd[dc]

* vc input capacitance at the op point, ring disabled and enabled
ac lin 1 1meg 1meg
let cvc_off_ff = abs(imag(i(vvc))) / (2 * pi * 1e6) * 1e15
print cvc_off_ff
alter @ven[pwl] = [ 0 $&vsup 1 $&vsup ]
ac lin 1 1meg 1meg
let cvc_on_ff = abs(imag(i(vvc))) / (2 * pi * 1e6) * 1e15
print cvc_on_ff

alter @ven[pwl] = [ 0 0 2n 0 2.015n $&vsup ]
tran 0.5p 14n 0 3p
let vd = v(out) - v(outb)
meas tran idle_a avg i(vdd) from=0.5n to=1.9n
meas tran idle_hi max v(out) from=0.5n to=1.9n
meas tran idle_lo min v(out) from=0.5n to=1.9n
meas tran ta when vd=0 rise=1 td=8n
meas tran tb when vd=0 rise=11 td=8n
meas tran run_a avg i(vdd) from=ta to=tb
meas tran tfirst when vd=0 rise=1 td=2n

let idle_ua = -idle_a * 1e6
let idle_swing_mv = (idle_hi - idle_lo) * 1e3
let f_ghz = 10 / (tb - ta) / 1e9
let power_mw = -run_a * vsup * 1e3
let start_ns = (tfirst - 2e-9) * 1e9
print idle_ua idle_swing_mv start_ns f_ghz power_mw
.endc
.end
