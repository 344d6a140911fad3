* Integration pump, 5 uA, switched at the mirror gates
* SPDX-License-Identifier: Apache-2.0
.subckt cp_int up upb dn dnb en out iref vdd vss

* reference, charge tanks and the stack's copies
* The tanks and dummies have drain tied to source. With Sparse a deck that holds them can lose its
* operating point at their internal nodes, so the pump decks solve with KLU.
Nbn iref iref refn vss nmos_lvt l=40n nfin=24    ; 0.2 uA a fin keeps it weakly inverted, so ndn saturates at 0.15 V
Ntankn vss iref vss vss nmos_lvt l=1u nfin=250   ; 100 fF at iref (0.23 V at tt), holds it within a few mV when gn is connected
Ncopy bp iref refn vss nmos_lvt l=40n nfin=24    ; same as nbn
Nrefn refn vdd vss vss nmos_lvt l=20n nfin=64    ; always on, copies nfootn's drop at twice its current
Nbp bp bp refp vdd pmos_lvt l=40n nfin=18        ; 18:16 with nup centres the up current at vdd/2 against the drain-voltage gain of ncopy
Ntankp vdd bp vdd vdd pmos_lvt l=1u nfin=218     ; 180 fF at bp (vdd - 0.24 V at tt), holds it when gp is connected
Nrefp refp vss vdd vdd pmos_lvt l=20n nfin=36    ; always on, copies nheadp's drop, 9:8 as nbp to nup

* source stack, off while the detector is disabled
* In search the inner nodes are pulled to the far rail, so nup and ndn see 0.33 V of reverse gate
* drive from out. The switches sit at the sources to keep the output's headroom.
Ninvn enb en vss vss nmos_lvt l=20n nfin=1       ; static inverter for the stack gates
Ninvp enb en vdd vdd pmos_lvt l=20n nfin=1
Nheadp upsrc enb vdd vdd pmos_lvt l=20n nfin=32  ; full gate drive, 1.0 to 1.6 mV at 5 uA
Nlowerp upsrc enb vss vss nmos_lvt l=20n nfin=1  ; holds upsrc at vss in search, outruns nheadp's leakage
Nfootn dnsrc en vss vss nmos_lvt l=20n nfin=32   ; as nheadp
Nliftn dnsrc en vdd vdd pmos_lvt l=20n nfin=1    ; holds dnsrc at vdd in search

* The sources swing from rail to rail when en rises. With wire capacitance alone ngspice stalled on
* that edge at a 5 ps step in 12 of 20 mismatch samples (the kick reaches gn through ndn's gate).
Cupsrc upsrc vdd {2f*cscale}                    ; slows upsrc's swing at en
Cdnsrc dnsrc vss {2f*cscale}                    ; slows dnsrc's swing at en

* up: source into out
Nup out gp upsrc vdd pmos_lvt l=40n nfin=16      ; saturated down to 0.165 V across it
Nswp gp upb bp vdd pmos_lvt l=20n nfin=4         ; sets gp within 25 ps at ss_hot
Npu gp up vdd vdd pmos_lvt l=20n nfin=2          ; off state, holds gp at vdd
Ndump gp up gp vdd pmos_lvt l=20n nfin=2         ; half of nswp, cancels its feedthrough

* down: sink from out
Ndn out gn dnsrc vss nmos_lvt l=40n nfin=23      ; 23:24 with nbn centres the down current at vdd/2
Nswn gn dn iref vss nmos_lvt l=20n nfin=4        ; sets gn within 25 ps at ss_hot
Npd gn dnb vss vss nmos_lvt l=20n nfin=2         ; off state, holds gn at vss
Ndumn gn dnb gn vss nmos_lvt l=20n nfin=2        ; half of nswn, cancels its feedthrough

Cw_bp bp vss {0.15f*wscale}
Cw_gp gp vss {0.15f*wscale}
Cw_gn gn vss {0.15f*wscale}
Cw_enb enb vss {0.15f*wscale}
Cw_upsrc upsrc vss {0.15f*wscale}
Cw_dnsrc dnsrc vss {0.15f*wscale}
.ends cp_int
