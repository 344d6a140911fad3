* Integration pump, 5 uA, switched at the mirror gates
.subckt cp_int up upb dn dnb out iref vdd vss

* reference and charge tanks
* Tanks and dummies are capacitors: a kit device with drain and source on one node left the
* whole loop's operating point singular at ff_cold.
Nbn iref iref vss vss nmos_lvt l=40n nfin=24     ; 0.2 uA a fin keeps it weakly inverted, so ndn saturates at 0.15 V
Ctankn iref vss {100f*cscale}                   ; holds iref within a few mV when gn is connected
Ncopy bp iref vss vss nmos_lvt l=40n nfin=24     ; same as nbn
Nbp bp bp vdd vdd pmos_lvt l=40n nfin=18         ; 18:16 with nup centres the up current at vdd/2 against the drain-voltage gain of ncopy
Ctankp bp vdd {180f*cscale}                     ; holds bp when gp is connected

* up: source into out
Nup out gp vdd vdd pmos_lvt l=40n nfin=16        ; saturated down to 0.165 V across it
Nswp gp upb bp vdd pmos_lvt l=20n nfin=4         ; sets gp within 25 ps at ss_hot
Npu gp up vdd vdd pmos_lvt l=20n nfin=2          ; off state, holds gp at vdd
Cdump gp up {0.08f*cscale}                      ; gate capacitance of half of nswp, cancels its feedthrough

* down: sink from out
Ndn out gn vss vss nmos_lvt l=40n nfin=23        ; 23:24 with nbn centres the down current at vdd/2
Nswn gn dn iref vss nmos_lvt l=20n nfin=4        ; sets gn within 25 ps at ss_hot
Npd gn dnb vss vss nmos_lvt l=20n nfin=2         ; off state, holds gn at vss
Cdumn gn dnb {0.08f*cscale}                     ; gate capacitance of half of nswn, cancels its feedthrough

Cw_bp bp vss {0.15f*wscale}
Cw_gp gp vss {0.15f*wscale}
Cw_gn gn vss {0.15f*wscale}
.ends cp_int
