* Behavioural stand-ins for closing the loop while the transistor blocks are built
* SPDX-License-Identifier: Apache-2.0
* Same names and ports as spice/*.sp. Development only: never in a signoff bench.

.subckt pfd ref fb en up upb dn dnb vdd vss
aref [ref fb en] [dref dfb den] sb_adc
aup one dref null rst dup dupb sb_dff
adn one dfb null rst ddn ddnb sb_dff
aboth [dup ddn] both sb_and
aoff den dis sb_inv
arst [both dis] rst sb_or
aone one sb_high
aout [dup dupb ddn ddnb] [up upb dn dnb] sb_dac
.model sb_adc adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model sb_dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p)
.model sb_and d_and(rise_delay=100p fall_delay=20p)
.model sb_or d_or(rise_delay=1p fall_delay=1p)
.model sb_inv d_inverter(rise_delay=1p fall_delay=1p)
.model sb_high d_pullup
.model sb_dac dac_bridge(out_low=0 out_high={vdd} t_rise=15p t_fall=15p)
.ends pfd

.subckt cp_int up upb dn dnb en out iref vdd vss
Bpump vdd out I = 5u*(v(up)-v(dn))/{vdd}
Rref iref vss 60k
.ends cp_int

.subckt cp_lp up upb dn dnb en out iref vdd vss
Bpump out vss I = 150u*(v(up)-v(dn))/{vdd}
Rref iref vss 60k
.ends cp_lp

.subckt opamp inp inn out iref vdd vss
Gin vss x inp inn 1m
Rx x vss 100k
Cx x vss 530f
Eout y vss x vss 1
Rout y out 100
Rref iref vss 60k
.ends opamp

.subckt lpf vg vlp vc preset presetb vdd vss
R1 vg vlp {3.3k*rscale}
C1 vg vlp {1.2p*cscale}
C2 vc vlp {2.0p*cscale}
Spre vc vlp preset vss sb_switch
.model sb_switch sw(vt={vdd/2} vh=0.01 ron=1k roff=1e12)
.ends lpf

.subckt bias en iint ilp iamp ivco vref vdd vss
I1 vdd iint 5u
I2 vdd ilp 5u
I3 vdd iamp 5u
I4 vdd ivco 5u
Rtop vdd vref 200k
Rbot vref vss 200k
Cref vref vss 10p
.ends bias

* Frequency per code at vc = vdd/2 and gain per volt, as the band plan gives them
.subckt vco vc ibias b0 b1 b2 b3 b4 b5 b6 en out outb outq outqb vdd vss
Bf vss phase I = (time > 0)*6.1e9/(1 + 1.9*(v(b0)+2*v(b1)+4*v(b2)+8*v(b3)+16*v(b4)+32*v(b5)+64*v(b6))/({vdd}*127))*(1 + 0.25*(v(vc)-{vdd/2}))*(v(en)>{vdd/2})
Cphase phase vss 1
Rphase phase vss 1e15
Bo out vss V = {vdd/2}*(1 + tanh(8*sin(6.2831853*v(phase))))
Bob outb vss V = {vdd/2}*(1 - tanh(8*sin(6.2831853*v(phase))))
Boq outq vss V = {vdd/2}*(1 + tanh(8*cos(6.2831853*v(phase))))
Boqb outqb vss V = {vdd/2}*(1 - tanh(8*cos(6.2831853*v(phase))))
Rib ibias vss 60k
.ends vco

.subckt div2 ck q qb vdd vss
ain [ck] [dck] sb_adc2
adiv dck dq sb_div2
aout [dq] [q] sb_dac2
Binv qb vss V = {vdd} - v(q)
.model sb_adc2 adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model sb_div2 d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=5p fall_delay=5p)
.model sb_dac2 dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.ends div2

.subckt div69 ck m0 m1 out vdd vss
ain [ck] [dck] sb_adc3
adiv dck dout sb_div8
aout [dout] [out] sb_dac3
.model sb_adc3 adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model sb_div8 d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=5p fall_delay=5p)
.model sb_dac3 dac_bridge(out_low=0 out_high={vdd} t_rise=15p t_fall=15p)
.ends div69

.subckt outbuf in en out vdd vss
Bbuf out vss V = v(in)*(v(en)>{vdd/2})
.ends outbuf

.subckt vcwin ck vc hi lo vdd vss
Bhi hi vss V = {vdd}*(v(vc) > {0.67*vdd})
Blo lo vss V = {vdd}*(v(vc) < {0.33*vdd})
.ends vcwin
