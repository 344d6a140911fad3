* Band-search bench: detector disabled, preset on, feedback 5 % off for 160 reference cycles
* SPDX-License-Identifier: Apache-2.0
Vdd vdd 0 {vdd}

* reference and a feedback clock 5 % fast, through real source impedances
Vref_clk ref_s 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
Rref_clk ref_s ref 200
Vfb_clk fb_s 0 pulse(0 {vdd} 1.7n 20p 20p 1.885n 3.8095n)
Rfb_clk fb_s fb 200

* search-mode controls
Ven en_s 0 0
Ren en_s en 1k
Vpreset preset_s 0 {vdd}
Rpreset preset_s preset 1k
Vpresetb presetb_s 0 0
Rpresetb presetb_s presetb 1k
Vbias_en bias_en_s 0 {vdd}
Rbias_en bias_en_s bias_en 1k

* blocks, with ammeters on both pump outputs
xbias bias_en iint ilp iamp ivco vref vdd 0 bias
Nivco ivco ivco 0 0 nmos_lvt l=20n nfin=4
xpfd ref fb en up upb dn dnb vdd 0 pfd
xcpint up upb dn dnb en vc_pump iint vdd 0 cp_int
Vq_int vc_pump vc 0
xcplp up upb dn dnb en vg_pump ilp vdd 0 cp_lp
Vq_lp vg_pump vg 0
xamp vref vg vlp iamp vdd 0 opamp
xlpf vg vlp vc preset presetb vdd 0 lpf

* oscillator control gate and wire loads
Cvco vc 0 40f
Cw_ref ref 0 {5f*wscale}
Cw_fb fb 0 {5f*wscale}
Cw_up up 0 {1f*wscale}
Cw_upb upb 0 {1f*wscale}
Cw_dn dn 0 {1f*wscale}
Cw_dnb dnb 0 {1f*wscale}
Cw_vc vc 0 {1f*wscale}
Cw_vg vg 0 {1f*wscale}
Cw_vlp vlp 0 {1f*wscale}
Cw_vref vref 0 {1f*wscale}
Cw_iint iint 0 {1f*wscale}
Cw_ilp ilp 0 {1f*wscale}
Cw_iamp iamp 0 {1f*wscale}
Cw_ivco ivco 0 {1f*wscale}

* A DC path on every node (1 pA at 1 V), and KLU, since Sparse lost the operating point of the
* pfdcp deck with the pumps' MOS tanks and dummies at ff_cold (doc/failures.rst).
.options rshunt=1e12 klu

.control
set num_threads=1
tran 2p 650n 0 10p
meas tran q_int integ i(Vq_int) from=10n to=650n
meas tran q_lp integ i(Vq_lp) from=10n to=650n
let charge_fc = (abs(q_int) + abs(q_lp))*1e15
let offset = abs(v(vc) - v(vref))
meas tran offset_max max offset from=10n to=650n
let vc_offset_mv = offset_max*1e3
print charge_fc vc_offset_mv
.endc
.end
