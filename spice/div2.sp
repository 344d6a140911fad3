* TSPC divide-by-2
.subckt div2 ck q qb vdd vss

* input latch, transparent while ck is low
Np1 x1 state vdd vdd pmos_lvt l=20n nfin=2   ; 2 fins: series pair must pull a up within half a 10 GHz cycle
Np2 a ck x1 vdd pmos_lvt l=20n nfin=2        ; 2 fins: matches Np1
Nn1 a state vss vss nmos_lvt l=20n nfin=1    ; 1 fin: only discharges a while ck is high

* precharge stage
Np3 b ck vdd vdd pmos_lvt l=20n nfin=2       ; 2 fins: precharges b in the low half cycle
Nn2 b a x2 vss nmos_lvt l=20n nfin=2         ; 2 fins: stacked evaluate pair
Nn3 x2 ck vss vss nmos_lvt l=20n nfin=2      ; 2 fins: stacked evaluate pair

* output latch, transparent while ck is high
Np4 state b vdd vdd pmos_lvt l=20n nfin=2    ; 2 fins: drives the feedback and the output buffer
Nn4 state ck x3 vss nmos_lvt l=20n nfin=2    ; 2 fins: stacked pull-down
Nn5 x3 b vss vss nmos_lvt l=20n nfin=2       ; 2 fins: stacked pull-down

* output buffers
Nqbp qb state vdd vdd pmos_lvt l=20n nfin=1  ; 1 fin: keeps the load on the state node light
Nqbn qb state vss vss nmos_lvt l=20n nfin=1  ; 1 fin: as Nqbp
Nqp q qb vdd vdd pmos_lvt l=20n nfin=3       ; 3 fins: drives the div69 clock and 1 fF of wire
Nqn q qb vss vss nmos_lvt l=20n nfin=3       ; 3 fins: as Nqp

Cw_a a vss {0.15f*wscale}
Cw_b b vss {0.15f*wscale}
Cw_state state vss {0.15f*wscale}
Cw_x1 x1 vss {0.15f*wscale}
Cw_x2 x2 vss {0.15f*wscale}
Cw_x3 x3 vss {0.15f*wscale}
.ends div2
