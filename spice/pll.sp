* Fabric-clock PLL top level: block wiring and inter-block wire loads
* SPDX-License-Identifier: Apache-2.0
.subckt pll ref m0 m1 b0 b1 b2 b3 b4 b5 b6 bias_en vco_en cp_en preset presetb out_en fb clk_out hi lo vdd vss

* bias and references
xbias bias_en iint ilp iamp ivco vref vdd vss bias

* detector, pumps and filter
xpfd ref fb cp_en up upb dn dnb vdd vss pfd
xcpint up upb dn dnb cp_en vc iint vdd vss cp_int
xcplp up upb dn dnb cp_en vg ilp vdd vss cp_lp
xamp vref vg vlp iamp vdd vss opamp
xlpf vg vlp vc preset presetb vdd vss lpf

* oscillator, dividers and output
xvco vc ivco b0 b1 b2 b3 b4 b5 b6 vco_en out outb outq outqb vdd vss vco
xdiv2 out ck2 ck2b vdd vss div2
xdiv69 ck2 m0 m1 fb vdd vss div69
xbuf outq out_en clk_out vdd vss outbuf

* window comparators on vc, sampled on the reference
xvcwin ref vc hi lo vdd vss vcwin

* wire loads between blocks
Cw_iint iint vss {1f*wscale}
Cw_ilp ilp vss {1f*wscale}
Cw_iamp iamp vss {1f*wscale}
Cw_ivco ivco vss {1f*wscale}
Cw_vref vref vss {1f*wscale}
Cw_up up vss {1f*wscale}
Cw_upb upb vss {1f*wscale}
Cw_dn dn vss {1f*wscale}
Cw_dnb dnb vss {1f*wscale}
Cw_vc vc vss {1f*wscale}
Cw_vg vg vss {1f*wscale}
Cw_vlp vlp vss {1f*wscale}
Cw_out out vss {1f*wscale}
Cw_outb outb vss {1f*wscale}
Cw_outq outq vss {1f*wscale}
Cw_outqb outqb vss {1f*wscale}
Cw_ck2 ck2 vss {1f*wscale}
Cw_ck2b ck2b vss {1f*wscale}

* control inputs
Cw_m0 m0 vss {1f*wscale}
Cw_m1 m1 vss {1f*wscale}
Cw_b0 b0 vss {1f*wscale}
Cw_b1 b1 vss {1f*wscale}
Cw_b2 b2 vss {1f*wscale}
Cw_b3 b3 vss {1f*wscale}
Cw_b4 b4 vss {1f*wscale}
Cw_b5 b5 vss {1f*wscale}
Cw_b6 b6 vss {1f*wscale}
Cw_bias_en bias_en vss {1f*wscale}
Cw_vco_en vco_en vss {1f*wscale}
Cw_cp_en cp_en vss {1f*wscale}
Cw_preset preset vss {1f*wscale}
Cw_presetb presetb vss {1f*wscale}
Cw_out_en out_en vss {1f*wscale}
Cw_hi hi vss {1f*wscale}
Cw_lo lo vss {1f*wscale}

* reference, feedback and clock output
Cw_ref ref vss {5f*wscale}
Cw_fb fb vss {5f*wscale}
Cw_clk clk_out vss {5f*wscale}
.ends pll
