* TSPC divide-by-2
* SPDX-License-Identifier: Apache-2.0
.subckt div2 ck q qb vdd vss

* clock receiver: the ring swings from its tail voltage (about 0.25 to 0.3 V) to vdd,
* which leaves the TSPC's clocked NMOS devices on and made it pass the clock through at
* ff_cold. The clock is AC coupled into a self-biased inverter and squared by a second one.
Ccouple ck cin {20f*cscale}
Rself cin ckn {100k*rscale}
Nrp ckn cin vdd vdd pmos_lvt l=20n nfin=2    ; 2 fins: small, since it draws current at mid-rail
Nrn ckn cin vss vss nmos_lvt l=20n nfin=2    ; 2 fins: as Nrp, so Rself biases the pair near vdd/2
Nsp ckr ckn vdd vdd pmos_lvt l=20n nfin=3    ; 3 fins: drives the four clocked TSPC gates
Nsn ckr ckn vss vss nmos_lvt l=20n nfin=2    ; 2 fins: as Nsp

* input latch, transparent while ckr is low
Np1 x1 state vdd vdd pmos_lvt l=20n nfin=2   ; 2 fins: series pair must pull a up within half a 10 GHz cycle
Np2 a ckr x1 vdd pmos_lvt l=20n nfin=2        ; 2 fins: matches Np1
Nn1 a state vss vss nmos_lvt l=20n nfin=1    ; 1 fin: only discharges a while ckr is high

* precharge stage
Np3 b ckr vdd vdd pmos_lvt l=20n nfin=2       ; 2 fins: precharges b in the low half cycle
Nn2 b a x2 vss nmos_lvt l=20n nfin=2         ; 2 fins: stacked evaluate pair
Nn3 x2 ckr vss vss nmos_lvt l=20n nfin=2      ; 2 fins: stacked evaluate pair

* output latch, transparent while ckr is high
Np4 state b vdd vdd pmos_lvt l=20n nfin=2    ; 2 fins: drives the feedback and the output buffer
Nn4 state ckr x3 vss nmos_lvt l=20n nfin=2    ; 2 fins: stacked pull-down
Nn5 x3 b vss vss nmos_lvt l=20n nfin=2       ; 2 fins: stacked pull-down

* output buffers
Nqbp qb state vdd vdd pmos_lvt l=20n nfin=1  ; 1 fin: keeps the load on the state node light
Nqbn qb state vss vss nmos_lvt l=20n nfin=1  ; 1 fin: as Nqbp
Nqp q qb vdd vdd pmos_lvt l=20n nfin=3       ; 3 fins: drives the div69 clock and 1 fF of wire
Nqn q qb vss vss nmos_lvt l=20n nfin=3       ; 3 fins: as Nqp

Cw_cin cin vss {0.15f*wscale}
Cw_ckn ckn vss {0.15f*wscale}
Cw_ckr ckr vss {0.15f*wscale}
Cw_a a vss {0.15f*wscale}
Cw_b b vss {0.15f*wscale}
Cw_state state vss {0.15f*wscale}
Cw_x1 x1 vss {0.15f*wscale}
Cw_x2 x2 vss {0.15f*wscale}
Cw_x3 x3 vss {0.15f*wscale}
.ends div2
