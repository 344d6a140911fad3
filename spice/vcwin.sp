* Window comparators on vc: hi above 0.67 of vdd, lo below 0.33, sampled on the rising edge of ck
* SPDX-License-Identifier: Apache-2.0
.subckt vcwin ck vc hi lo vdd vss

* thresholds, a ladder across the supply so that they track vdd
Rtop vdd thhi {33k*rscale}
Rmid thhi thlo {34k*rscale}
Rbot thlo vss {33k*rscale}
Cthhi thhi vss {50f*cscale}   ; takes the latch's kickback, 1.1 ns with the 22 kOhm tap
Cthlo thlo vss {50f*cscale}   ; as Cthhi

* clock: ckb times the PMOS latch, ckd the NMOS latch
Nck1p ckb ck vdd vdd pmos_lvt l=20n nfin=2      ; 2 fins: the only load on the reference clock
Nck1n ckb ck vss vss nmos_lvt l=20n nfin=2      ; as Nck1p
Nck2p ckd ckb vdd vdd pmos_lvt l=20n nfin=3     ; 3 fins: drives the NMOS latch's tail and resets
Nck2n ckd ckb vss vss nmos_lvt l=20n nfin=3     ; as Nck2p

* upper comparator, NMOS-input StrongARM latch (its input sits at 0.67 of vdd)
Nhtail htail ckd vss vss nmos_lvt l=20n nfin=4  ; 4 fins: decides in well under half a cycle at ss -40 C
Nhin1 hx1 vc htail vss nmos_lvt l=20n nfin=4    ; 4 fins: 11 mV offset sigma, under 1 fF on vc
Nhin2 hx2 thhi htail vss nmos_lvt l=20n nfin=4  ; as Nhin1
Nhn1 hon hop hx1 vss nmos_lvt l=20n nfin=2      ; 2 fins: regeneration, its offset divided by the input pair's gain
Nhn2 hop hon hx2 vss nmos_lvt l=20n nfin=2      ; as Nhn1
Nhp1 hon hop vdd vdd pmos_lvt l=20n nfin=2      ; 2 fins: as Nhn1
Nhp2 hop hon vdd vdd pmos_lvt l=20n nfin=2      ; as Nhp1
Nhr1 hon ckd vdd vdd pmos_lvt l=20n nfin=1      ; 1 fin: reset within the low half cycle
Nhr2 hop ckd vdd vdd pmos_lvt l=20n nfin=1      ; as Nhr1
Nhr3 hx1 ckd vdd vdd pmos_lvt l=20n nfin=1      ; 1 fin: clears the memory of the last decision
Nhr4 hx2 ckd vdd vdd pmos_lvt l=20n nfin=1      ; as Nhr3

* upper outputs; the inverters give both latch outputs the same load whatever the flag holds
Nhi1p hsn hon vdd vdd pmos_lvt l=20n nfin=1      ; 1 fin: smallest load on the latch
Nhi1n hsn hon vss vss nmos_lvt l=20n nfin=1      ; as Nhi1p
Nhi2p hsp hop vdd vdd pmos_lvt l=20n nfin=1      ; as Nhi1p
Nhi2n hsp hop vss vss nmos_lvt l=20n nfin=1      ; as Nhi1p

* upper set-reset latch, NOR; hsn rises when vc is above thhi
Nhs1n hq hsn vss vss nmos_lvt l=20n nfin=1      ; 1 fin: drives only the latch and one inverter
Nhs2n hq hqb vss vss nmos_lvt l=20n nfin=1      ; as Nhs1n
Nhs1p hq hsn hs1 vdd pmos_lvt l=20n nfin=2      ; 2 fins: stacked pair against the single pull-down
Nhs2p hs1 hqb vdd vdd pmos_lvt l=20n nfin=2     ; as Nhs1p
Nhs3n hqb hsp vss vss nmos_lvt l=20n nfin=1     ; as Nhs1n
Nhs4n hqb hq vss vss nmos_lvt l=20n nfin=1      ; as Nhs1n
Nhs3p hqb hsp hs2 vdd pmos_lvt l=20n nfin=2     ; as Nhs1p
Nhs4p hs2 hq vdd vdd pmos_lvt l=20n nfin=2      ; as Nhs1p
Nhop hi hq vdd vdd pmos_lvt l=20n nfin=2        ; 2 fins: drives the logic's input and its wire
Nhon hi hq vss vss nmos_lvt l=20n nfin=2        ; as Nhop

* lower comparator, PMOS-input StrongARM latch (its input sits at 0.33 of vdd)
Nltail ltail ckb vdd vdd pmos_lvt l=20n nfin=4  ; 4 fins: as Nhtail
Nlin1 lx1 vc ltail vdd pmos_lvt l=20n nfin=4    ; 4 fins: as Nhin1
Nlin2 lx2 thlo ltail vdd pmos_lvt l=20n nfin=4  ; as Nlin1
Nlp1 lon lop lx1 vdd pmos_lvt l=20n nfin=2      ; 2 fins: as Nhn1
Nlp2 lop lon lx2 vdd pmos_lvt l=20n nfin=2      ; as Nlp1
Nln1 lon lop vss vss nmos_lvt l=20n nfin=2      ; 2 fins: as Nhn1
Nln2 lop lon vss vss nmos_lvt l=20n nfin=2      ; as Nln1
Nlr1 lon ckb vss vss nmos_lvt l=20n nfin=1      ; 1 fin: as Nhr1
Nlr2 lop ckb vss vss nmos_lvt l=20n nfin=1      ; as Nlr1
Nlr3 lx1 ckb vss vss nmos_lvt l=20n nfin=1      ; 1 fin: as Nhr3
Nlr4 lx2 ckb vss vss nmos_lvt l=20n nfin=1      ; as Nlr3

* lower outputs, as the upper ones
Nli1p lsn lon vdd vdd pmos_lvt l=20n nfin=1      ; as Nhi1p
Nli1n lsn lon vss vss nmos_lvt l=20n nfin=1      ; as Nhi1p
Nli2p lsp lop vdd vdd pmos_lvt l=20n nfin=1      ; as Nhi1p
Nli2n lsp lop vss vss nmos_lvt l=20n nfin=1      ; as Nhi1p

* lower set-reset latch, NAND; lsn falls when vc is below thlo
Nls1p lq lsn vdd vdd pmos_lvt l=20n nfin=1      ; 1 fin: drives only the latch and one inverter
Nls2p lq lqb vdd vdd pmos_lvt l=20n nfin=1      ; as Nls1p
Nls1n lq lsn ls1 vss nmos_lvt l=20n nfin=2      ; 2 fins: stacked pair against the single pull-up
Nls2n ls1 lqb vss vss nmos_lvt l=20n nfin=2     ; as Nls1n
Nls3p lqb lsp vdd vdd pmos_lvt l=20n nfin=1     ; as Nls1p
Nls4p lqb lq vdd vdd pmos_lvt l=20n nfin=1      ; as Nls1p
Nls3n lqb lsp ls2 vss nmos_lvt l=20n nfin=2     ; as Nls1n
Nls4n ls2 lq vss vss nmos_lvt l=20n nfin=2      ; as Nls1n
Nlop lo lqb vdd vdd pmos_lvt l=20n nfin=2       ; 2 fins: as Nhop
Nlon lo lqb vss vss nmos_lvt l=20n nfin=2       ; as Nlop

Cw_thhi thhi vss {0.15f*wscale}
Cw_thlo thlo vss {0.15f*wscale}
Cw_ckb ckb vss {0.15f*wscale}
Cw_ckd ckd vss {0.15f*wscale}
Cw_htail htail vss {0.15f*wscale}
Cw_hx1 hx1 vss {0.15f*wscale}
Cw_hx2 hx2 vss {0.15f*wscale}
Cw_hon hon vss {0.15f*wscale}
Cw_hop hop vss {0.15f*wscale}
Cw_hsn hsn vss {0.15f*wscale}
Cw_hsp hsp vss {0.15f*wscale}
Cw_hq hq vss {0.15f*wscale}
Cw_hqb hqb vss {0.15f*wscale}
Cw_hs1 hs1 vss {0.15f*wscale}
Cw_hs2 hs2 vss {0.15f*wscale}
Cw_ltail ltail vss {0.15f*wscale}
Cw_lx1 lx1 vss {0.15f*wscale}
Cw_lx2 lx2 vss {0.15f*wscale}
Cw_lon lon vss {0.15f*wscale}
Cw_lop lop vss {0.15f*wscale}
Cw_lsn lsn vss {0.15f*wscale}
Cw_lsp lsp vss {0.15f*wscale}
Cw_lq lq vss {0.15f*wscale}
Cw_lqb lqb vss {0.15f*wscale}
Cw_ls1 ls1 vss {0.15f*wscale}
Cw_ls2 ls2 vss {0.15f*wscale}
.ends vcwin
