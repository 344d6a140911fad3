* Tristate phase-frequency detector with a delayed reset and an enable
* SPDX-License-Identifier: Apache-2.0
.subckt pfd ref fb en up upb dn dnb vdd vss

* ref flip-flop, dynamic, set on the rising edge
Nupa1 upa1 rst vdd vdd pmos_lvt l=20n nfin=1     ; precharge only, no speed needed
Nupa2 upa ref upa1 vdd pmos_lvt l=20n nfin=1
Nupan upa rst vss vss nmos_lvt l=20n nfin=2      ; reset edge, inside the reset pulse
Nupbp upset upa vdd vdd pmos_lvt l=20n nfin=3    ; clears upset, ends the reset pulse
Nupb1 upset ref upb1 vss nmos_lvt l=20n nfin=2   ; set edge from ref
Nupb2 upb1 upa vss vss nmos_lvt l=20n nfin=2

* ref outputs, one inverter plus a pass gate against two inverters, so up and upb switch together
Nupin upinv upset vss vss nmos_lvt l=20n nfin=2
Nupip upinv upset vdd vdd pmos_lvt l=20n nfin=2
Nupbn upb upinv vss vss nmos_lvt l=20n nfin=4    ; drives both pumps' switches and 1 fF
Nupbq upb upinv vdd vdd pmos_lvt l=20n nfin=4
Nuptn upset vdd uppass vss nmos_lvt l=20n nfin=2 ; matches the delay of upinv
Nuptp upset vss uppass vdd pmos_lvt l=20n nfin=2
Nupon up uppass vss vss nmos_lvt l=20n nfin=4    ; drives both pumps' switches and 1 fF
Nupop up uppass vdd vdd pmos_lvt l=20n nfin=4

* fb flip-flop, dynamic, set on the rising edge
Ndna1 dna1 rst vdd vdd pmos_lvt l=20n nfin=1     ; precharge only, no speed needed
Ndna2 dna fb dna1 vdd pmos_lvt l=20n nfin=1
Ndnan dna rst vss vss nmos_lvt l=20n nfin=2      ; reset edge, inside the reset pulse
Ndnbp dnset dna vdd vdd pmos_lvt l=20n nfin=3    ; clears dnset, ends the reset pulse
Ndnb1 dnset fb dnb1 vss nmos_lvt l=20n nfin=2    ; set edge from fb
Ndnb2 dnb1 dna vss vss nmos_lvt l=20n nfin=2

* fb outputs
Ndnin dninv dnset vss vss nmos_lvt l=20n nfin=2
Ndnip dninv dnset vdd vdd pmos_lvt l=20n nfin=2
Ndnbn dnb dninv vss vss nmos_lvt l=20n nfin=4    ; drives both pumps' switches and 1 fF
Ndnbq dnb dninv vdd vdd pmos_lvt l=20n nfin=4
Ndntn dnset vdd dnpass vss nmos_lvt l=20n nfin=2 ; matches the delay of dninv
Ndntp dnset vss dnpass vdd pmos_lvt l=20n nfin=2
Ndnon dn dnpass vss vss nmos_lvt l=20n nfin=4    ; drives both pumps' switches and 1 fF
Ndnop dn dnpass vdd vdd pmos_lvt l=20n nfin=4

* reset when both are set or en is low
Nrsn1 rstraw en rsx vss nmos_lvt l=20n nfin=1
Nrsn2 rsx upset vss vss nmos_lvt l=20n nfin=1
Nrsn3 rsx dnset vss vss nmos_lvt l=20n nfin=1
Nrsp1 rstraw en vdd vdd pmos_lvt l=20n nfin=1
Nrsp2 rsy upset vdd vdd pmos_lvt l=20n nfin=2    ; stacked pair, doubled to keep its edge short
Nrsp3 rstraw dnset rsy vdd pmos_lvt l=20n nfin=2

* reset delay
* Most of the reset pulse is one fin discharging the gate of a long load inverter. The gate charge
* and the drain current both scale with the overdrive, so the delay moves little with process and
* temperature. The load is an inverter with its own output node rather than a MOS capacitor,
* because a kit device with drain tied to source left the whole loop's operating point singular.
Nrd1n rstdel rstraw vss vss nmos_lvt l=20n nfin=1
Nrd1p rstdel rstraw vdd vdd pmos_lvt l=20n nfin=2 ; recharges rstdel before the next edge
Nrdln rstload rstdel vss vss nmos_lvt l=200n nfin=20 ; gate load, about 75 ps with nrd1n at tt
Nrdlp rstload rstdel vdd vdd pmos_lvt l=20n nfin=2 ; only holds rstload high between pulses
Nrd2n rst rstdel vss vss nmos_lvt l=20n nfin=1
Nrd2p rst rstdel vdd vdd pmos_lvt l=20n nfin=2   ; trips early on the slow falling rstdel

Cw_upa upa vss {0.15f*wscale}
Cw_upa1 upa1 vss {0.15f*wscale}
Cw_upset upset vss {0.15f*wscale}
Cw_upb1 upb1 vss {0.15f*wscale}
Cw_upinv upinv vss {0.15f*wscale}
Cw_uppass uppass vss {0.15f*wscale}
Cw_dna dna vss {0.15f*wscale}
Cw_dna1 dna1 vss {0.15f*wscale}
Cw_dnset dnset vss {0.15f*wscale}
Cw_dnb1 dnb1 vss {0.15f*wscale}
Cw_dninv dninv vss {0.15f*wscale}
Cw_dnpass dnpass vss {0.15f*wscale}
Cw_rstraw rstraw vss {0.15f*wscale}
Cw_rsx rsx vss {0.15f*wscale}
Cw_rsy rsy vss {0.15f*wscale}
Cw_rstdel rstdel vss {0.15f*wscale}
Cw_rst rst vss {0.15f*wscale}
Cw_rstload rstload vss {0.15f*wscale}
.ends pfd
