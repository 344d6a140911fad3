* Beta-multiplier bias with dynamic start-up and the vdd/2 reference
* SPDX-License-Identifier: Apache-2.0
.subckt bias en iint ilp iamp ivco vref vdd vss

* enable
Nenp enb en vdd vdd pmos_lvt l=20n nfin=1            ; 1 fin: drives only gates
Nenn enb en vss vss nmos_lvt l=20n nfin=1            ; 1 fin: as Nenp

* core, both NMOS devices in weak inversion
Nunit vbn vbn vss vss nmos_lvt l=40n nfin=20          ; 20 fins: 0.25 uA a fin at 5 uA
Nwide vbp vbn src vss nmos_lvt l=40n nfin=160         ; 160 fins: K = 8 against Nunit
Rcore src vss {12.2k*rscale}
Nmirror vbn vbp vdd vdd pmos_lvt l=150n nfin=16      ; 16 fins, 150 nm: matches the output mirrors
Ndiode vbp vbp vdd vdd pmos_lvt l=150n nfin=16       ; 16 fins, 150 nm: as Nmirror

* outputs
* Both pump references take the same share of the Vgs/R current below, so B holds. The ring's slope
* falls about 1.4 times from -40 to 125 C, and the pumps rise as much, so the loop's gain holds over
* temperature: about two thirds PTAT and one third Vgs/R at 25 C, 1.33 times from cold to hot.
Noutint iint vbp vdd vdd pmos_lvt l=150n nfin=12     ; 12 fins, 150 nm: 3.7 uA PTAT, low flicker
Nintctat iint vd vdd vdd pmos_lvt l=150n nfin=10     ; 10 fins: 1.7 uA of Vgs/R at tt 25 C
Noutlp ilp vbp vdd vdd pmos_lvt l=150n nfin=12       ; as Noutint
Nlpctat ilp vd vdd vdd pmos_lvt l=150n nfin=10       ; as Nintctat
Noutamp iamp vbp vdd vdd pmos_lvt l=150n nfin=16     ; 16 fins, 150 nm: 5 uA PTAT, output resistance

* ring reference, half PTAT and half Vgs over a resistor
* A PTAT reference alone makes the ring faster when hot, because the ring follows its tail current
* more strongly than its devices slow down. The Vgs/R half falls with temperature and flattens it.
Noutvco ivco vbp vdd vdd pmos_lvt l=150n nfin=8      ; 8 fins: 2.5 uA of PTAT current
Nfeed vx vbp vdd vdd pmos_lvt l=150n nfin=3          ; 3 fins: 0.9 uA keeps Nvgs in weak inversion
Nvgs vx vy vss vss nmos_lvt l=40n nfin=16            ; 16 fins: low density, so Vgs falls 0.45 mV/K
Nfollow vd vx vy vss nmos_lvt l=40n nfin=12          ; 12 fins: low density, 0.1 V to spare at ss -40 C 0.665 V
Rvgs vy vss {70k*rscale}
Nctdiode vd vd vdd vdd pmos_lvt l=150n nfin=16       ; 16 fins, 150 nm: matches the output mirrors
Noutctat ivco vd vdd vdd pmos_lvt l=150n nfin=13     ; 13 fins: 2.3 uA at tt 25 C, balances fmin and fmax

* disable
Noffp vbp en vdd vdd pmos_lvt l=20n nfin=2           ; 2 fins: holds every PMOS off while en is low
Noffn vbn enb vss vss nmos_lvt l=20n nfin=2          ; 2 fins: holds the NMOS core off while en is low

* start-up
* The kick node is pulled up for as long as the core carries no current, and Nsense,
* which sees the core's own gate voltage, pulls it down once current flows. The start
* then does not depend on how en and the supply rise.
Rstart vdd kick {2meg*rscale}
Nkick vbp kick enb vss nmos_lvt l=20n nfin=1        ; 1 fin: tens of uA into the core until it runs
Nsense kick vbn vss vss nmos_lvt l=40n nfin=8        ; 8 fins: 0.4 of the core's current, several times Rstart's

* reference, vdd/2 through an RC filter
Rtop vdd mid {150k*rscale}
Rbottom mid bottom {150k*rscale}
Nrefoff bottom en vss vss nmos_lvt l=20n nfin=4     ; 4 fins: under 2 mV of error on vref
Rfilter mid vref {25k*rscale}
Cfilter vref vss {1p*cscale}

Cw_enb enb vss {0.15f*wscale}
Cw_vbn vbn vss {0.15f*wscale}
Cw_vbp vbp vss {0.15f*wscale}
Cw_src src vss {0.15f*wscale}
* The fit's bias start-up deck stalled at the en edge with several nearby sizes of Cvx, Nfeed and
* Nfollow, so rerun it at every corner after any change to this branch.
Cvx vx vss {10f*cscale}                              ; dominant pole of the Nvgs and Nfollow loop
Cw_vy vy vss {0.15f*wscale}
Cw_vd vd vss {0.15f*wscale}
Cw_kick kick vss {0.15f*wscale}
Cw_mid mid vss {0.15f*wscale}
Cw_bottom bottom vss {0.15f*wscale}
.ends bias
