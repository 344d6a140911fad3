* Beta-multiplier bias with dynamic start-up and the vdd/2 reference
* SPDX-License-Identifier: Apache-2.0
.subckt bias en iint ilp iamp ivco vref vdd vss

* enable
Nenp enb en vdd vdd pmos_lvt l=20n nfin=1            ; 1 fin: drives only gates
Nenn enb en vss vss nmos_lvt l=20n nfin=1            ; 1 fin: as Nenp

* core, both NMOS devices in weak inversion
* The pair's offset sets the ring's PTAT half, so it is large against the 58 mV across Rcore.
Nunit vbn vbn vss vss nmos_lvt l=150n nfin=900        ; 900 fins: 67 nA a fin at 60 uA, the old core's density
Nwide vbp vbn src vss nmos_lvt l=150n nfin=7200       ; 7200 fins: K = 8 against Nunit
Rcore src vss {960*rscale}

* PMOS mirror and outputs, every one degenerated at the same density and drop
* Each PMOS carries 188 nA a fin over 533 kOhm a fin (0.1 V at 25 C), so a threshold offset moves
* its current about a third as much as in a plain weakly inverted mirror. More drop would starve Nwide
* at ss_hot.
Ndiode vbp vbp pd vdd pmos_lvt l=300n nfin=320       ; 320 fins: 60 uA, the reference of every output
Rdiode vdd pd {1.667k*rscale}
Nmirror vbn vbp pm vdd pmos_lvt l=300n nfin=320      ; as Ndiode
Rmirror vdd pm {1.667k*rscale}

* outputs
* Both pump references take the same share of the Vgs/R current below, so B holds. The ring's slope
* falls about 1.4 times from -40 to 125 C, and the pumps rise as much, so the loop's gain holds over
* temperature: about two thirds PTAT and one third Vgs/R at 25 C, 1.33 times from cold to hot.
Noutint iint vbp pint vdd pmos_lvt l=300n nfin=20    ; 20 fins: 3.75 uA PTAT
Rint vdd pint {26.67k*rscale}
Nintctat iint vd vdd vdd pmos_lvt l=150n nfin=10     ; 10 fins: 1.7 uA of Vgs/R at tt 25 C
Noutlp ilp vbp plp vdd pmos_lvt l=300n nfin=20       ; as Noutint
Rlp vdd plp {26.67k*rscale}
Nlpctat ilp vd vdd vdd pmos_lvt l=150n nfin=10       ; as Nintctat
Noutamp iamp vbp pamp vdd pmos_lvt l=300n nfin=27    ; 27 fins: 5 uA PTAT
Ramp vdd pamp {19.75k*rscale}

* pumps' Vgs/R share
Nfeed vx vbp pfeed vdd pmos_lvt l=300n nfin=5        ; 5 fins: 0.94 uA keeps Nvgs in weak inversion
Rfeed vdd pfeed {106.7k*rscale}
Nvgs vx vy vss vss nmos_lvt l=40n nfin=16            ; 16 fins: low density, so Vgs falls 0.45 mV/K
Nfollow vd vx vy vss nmos_lvt l=40n nfin=12          ; 12 fins: low density, 0.1 V to spare at ss -40 C 0.665 V
Rvgs vy vss {70k*rscale}
Nctdiode vd vd vdd vdd pmos_lvt l=150n nfin=16       ; 16 fins, 150 nm: matches the output mirrors

* ring reference, half PTAT and half Vsg over a resistor, 0.73 mA into the ring's 1000-fin diode
* A PTAT reference alone makes the ring faster when hot, because the ring follows its tail current
* more strongly than its devices slow down. The Vsg/R half falls with temperature and flattens it.
Noutvco ivco vbp pvco vdd pmos_lvt l=300n nfin=2298  ; 2298 fins: 0.43 mA of PTAT current
Rvco vdd pvco {232.1*rscale}

* The Vsg/R half needs no mirror. Npass carries Rsg's current straight into ivco, and the loop through
* Nsg holds Rsg at the Vsg of Nsg, so only Nsg and Nsink set it.
Nsink gx vbn vss vss nmos_lvt l=150n nfin=800        ; 800 fins: 53 uA, offset below Nsg's
Nsg gx gy vdd vdd pmos_lvt l=40n nfin=300            ; 300 fins: 180 nA a fin sets the old Vgs/R slope, 0.87 mV of offset
Rsg vdd gy {734*rscale}
Npass ivco gx gy vdd pmos_lvt l=20n nfin=1200        ; 1200 fins: 0.3 mA with under 0.1 V across it at ss -40 C
Ngxoff gx en vdd vdd pmos_lvt l=20n nfin=4           ; 4 fins: holds Npass off while en is low

* disable
Noffp vbp en vdd vdd pmos_lvt l=20n nfin=2           ; 2 fins: holds every PMOS off while en is low
Noffn vbn enb vss vss nmos_lvt l=20n nfin=2          ; 2 fins: holds the NMOS core off while en is low

* start-up
* The kick node is pulled up for as long as the core carries no current, and Nsense,
* which sees the core's own gate voltage, pulls it down once current flows. The start
* then does not depend on how en and the supply rise.
Rstart vdd kick {2meg*rscale}
Nkick vbp kick enb vss nmos_lvt l=20n nfin=1        ; 1 fin: tens of uA into the core until it runs
Nsense kick vbn vss vss nmos_lvt l=40n nfin=8        ; 8 fins: sinks several times Rstart's current once the core runs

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
Cw_pd pd vss {0.15f*wscale}
Cw_pm pm vss {0.15f*wscale}
Cw_pint pint vss {0.15f*wscale}
Cw_plp plp vss {0.15f*wscale}
Cw_pamp pamp vss {0.15f*wscale}
Cw_pfeed pfeed vss {0.15f*wscale}
Cw_pvco pvco vss {0.15f*wscale}
* The fit's bias start-up deck stalled at the en edge with several nearby sizes of Cvx, Nfeed and
* Nfollow, so rerun it at every corner after any change to this branch.
Cvx vx vss {10f*cscale}                              ; dominant pole of the Nvgs and Nfollow loop
Cw_vy vy vss {0.15f*wscale}
Cw_vd vd vss {0.15f*wscale}
Cw_gx gx vss {0.15f*wscale}
Cw_gy gy vss {0.15f*wscale}
Cw_kick kick vss {0.15f*wscale}
Cw_mid mid vss {0.15f*wscale}
Cw_bottom bottom vss {0.15f*wscale}
.ends bias
