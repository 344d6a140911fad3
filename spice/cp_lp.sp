* Lowpass pump, 150 uA into the op-amp's virtual ground, switched at the mirror gates
.subckt cp_lp up upb dn dnb out iref vdd vss

* reference, multiplied by 6 to 30 uA
* Tanks and dummies are capacitors, as in cp_int (a kit device with drain tied to source stalls
* the whole loop's operating point).
Nref iref iref vss vss nmos_lvt l=40n nfin=16    ; large and weakly inverted for matching with nmul
Nmul pb iref vss vss nmos_lvt l=40n nfin=96      ; 96:16 gives 30 uA
Nbp pb pb vdd vdd pmos_lvt l=20n nfin=6          ; 5 uA a fin, the density of nsrc
Ctankp pb vdd {200f*cscale}                     ; charge tank and filter on pb
Ncopy nb pb vdd vdd pmos_lvt l=20n nfin=6        ; same as nbp
Nbn nb nb vss vss nmos_lvt l=20n nfin=6          ; 5 uA a fin, the density of nsink
Ctankn nb vss {200f*cscale}                     ; charge tank and filter on nb

* up: sink from out
Nsink out gn vss vss nmos_lvt l=20n nfin=30      ; 30:6 with nbn gives 150 uA
Nswnn gn up nb vss nmos_lvt l=20n nfin=4         ; transmission gate, because nb sits near mid-supply
Nswnp gn upb nb vdd pmos_lvt l=20n nfin=4
Npd gn upb vss vss nmos_lvt l=20n nfin=2         ; off state, holds gn at vss
Cdumnn gn upb {0.08f*cscale}                    ; gate capacitance of half of nswnn, switched the other way
Cdumnp gn up {0.08f*cscale}                     ; as cdumnn, for nswnp

* down: source into out
Nsrc out gp vdd vdd pmos_lvt l=20n nfin=30       ; 30:6 with nbp gives 150 uA
Nswpn gp dn pb vss nmos_lvt l=20n nfin=4         ; transmission gate, because pb sits near mid-supply
Nswpp gp dnb pb vdd pmos_lvt l=20n nfin=4
Npu gp dn vdd vdd pmos_lvt l=20n nfin=2          ; off state, holds gp at vdd
Cdumpn gp dnb {0.08f*cscale}                    ; gate capacitance of half of nswpn, switched the other way
Cdumpp gp dn {0.08f*cscale}                     ; as cdumpn, for nswpp

Cw_pb pb vss {0.15f*wscale}
Cw_nb nb vss {0.15f*wscale}
Cw_gn gn vss {0.15f*wscale}
Cw_gp gp vss {0.15f*wscale}
.ends cp_lp
