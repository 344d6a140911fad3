* Divide by 6 + m0 + 2*m1: a TSPC 2/3 prescaler swallowing one cycle per turn of a 3/4 counter
* SPDX-License-Identifier: Apache-2.0
.subckt div69 ck m0 m1 out vdd vss

* prescaler flop a: a+ = nor(a, b & swallow & m0)
Nap1 ap1 a vdd vdd pmos_lvt l=20n nfin=1        ; 1 fin: light gate loads only
Nap2 ap2 b ap1 vdd pmos_lvt l=20n nfin=1        ; 1 fin: parallel branch, off-state leakage only
Nap3 ap2 swallow ap1 vdd pmos_lvt l=20n nfin=1  ; 1 fin: as Nap2
Nap4 ap2 m0 ap1 vdd pmos_lvt l=20n nfin=1       ; 1 fin: as Nap2
Nap5 a1 ck ap2 vdd pmos_lvt l=20n nfin=1        ; 1 fin: clock switch next to a1 to shield it from the stack
Nan1 a1 a vss vss nmos_lvt l=20n nfin=1         ; 1 fin: single pull-down
Nan2 a1 m0 an1 vss nmos_lvt l=20n nfin=1        ; 1 fin: static inputs at the top of the stack keep its inner nodes off a1
Nan3 an1 swallow an2 vss nmos_lvt l=20n nfin=1  ; 1 fin: as Nan2
Nan4 an2 b vss vss nmos_lvt l=20n nfin=1        ; 1 fin: b toggles at the bottom so the stack nodes drain every cycle
Nap6 a2 ck vdd vdd pmos_lvt l=20n nfin=1        ; 1 fin: precharge of a2
Nan5 a2 a1 an3 vss nmos_lvt l=20n nfin=1        ; 1 fin: evaluate pair
Nan6 an3 ck vss vss nmos_lvt l=20n nfin=1       ; 1 fin: evaluate pair
Nap7 a a2 vdd vdd pmos_lvt l=20n nfin=1         ; 1 fin: output latch, drives flop b and its own input
Nan7 a ck an4 vss nmos_lvt l=20n nfin=1         ; 1 fin: output latch stack
Nan8 an4 a2 vss vss nmos_lvt l=20n nfin=1       ; 1 fin: output latch stack

* prescaler flop b: bb+ = not a
Nbp1 bp1 a vdd vdd pmos_lvt l=20n nfin=1        ; 1 fin: input latch as in flop a
Nbp2 b1 ck bp1 vdd pmos_lvt l=20n nfin=1        ; 1 fin: clock switch
Nbn1 b1 a vss vss nmos_lvt l=20n nfin=1         ; 1 fin: single pull-down
Nbp3 b2 ck vdd vdd pmos_lvt l=20n nfin=1        ; 1 fin: precharge of b2
Nbn2 b2 b1 bn1 vss nmos_lvt l=20n nfin=1        ; 1 fin: evaluate pair
Nbn3 bn1 ck vss vss nmos_lvt l=20n nfin=1       ; 1 fin: evaluate pair
Nbp4 bb b2 vdd vdd pmos_lvt l=20n nfin=1        ; 1 fin: output latch into one inverter
Nbn4 bb ck bn2 vss nmos_lvt l=20n nfin=1        ; 1 fin: output latch stack
Nbn5 bn2 b2 vss vss nmos_lvt l=20n nfin=1       ; 1 fin: output latch stack
Nbp5 b bb vdd vdd pmos_lvt l=20n nfin=2      ; 2 fins: b also clocks the counter
Nbn6 b bb vss vss nmos_lvt l=20n nfin=2      ; 2 fins: as Nbp5

* counter flop c, clocked by b: c+ = nor(c & mode3, d)
Ncp1 cp1 d vdd vdd pmos_lvt l=20n nfin=1        ; 1 fin: the counter runs at half of ck or less
Ncp2 cp2 c cp1 vdd pmos_lvt l=20n nfin=1        ; 1 fin: parallel branch
Ncp3 cp2 mode3 cp1 vdd pmos_lvt l=20n nfin=1    ; 1 fin: parallel branch
Ncp4 c1 b cp2 vdd pmos_lvt l=20n nfin=1         ; 1 fin: clock switch next to c1
Ncn1 c1 d vss vss nmos_lvt l=20n nfin=1         ; 1 fin: single pull-down
Ncn2 c1 mode3 cn1 vss nmos_lvt l=20n nfin=1     ; static mode3 at the top of the stack, as in flop a
Ncn3 cn1 c vss vss nmos_lvt l=20n nfin=1        ; 1 fin: stack bottom
Ncp5 c2 b vdd vdd pmos_lvt l=20n nfin=1         ; 1 fin: precharge of c2
Ncn4 c2 c1 cn2 vss nmos_lvt l=20n nfin=1        ; 1 fin: evaluate pair
Ncn5 cn2 b vss vss nmos_lvt l=20n nfin=1        ; 1 fin: evaluate pair
Ncp6 c c2 vdd vdd pmos_lvt l=20n nfin=1         ; 1 fin: output latch, drives the output driver and logic
Ncn6 c b cn3 vss nmos_lvt l=20n nfin=1          ; 1 fin: output latch stack
Ncn7 cn3 c2 vss vss nmos_lvt l=20n nfin=1       ; 1 fin: output latch stack

* counter flop d, clocked by b: db+ = not c
Ndp1 dp1 c vdd vdd pmos_lvt l=20n nfin=1        ; 1 fin: slow counter domain
Ndp2 d1 b dp1 vdd pmos_lvt l=20n nfin=1         ; 1 fin: clock switch
Ndn1 d1 c vss vss nmos_lvt l=20n nfin=1         ; 1 fin: single pull-down
Ndp3 d2 b vdd vdd pmos_lvt l=20n nfin=1         ; 1 fin: precharge of d2
Ndn2 d2 d1 dn1 vss nmos_lvt l=20n nfin=1        ; 1 fin: evaluate pair
Ndn3 dn1 b vss vss nmos_lvt l=20n nfin=1        ; 1 fin: evaluate pair
Ndp4 db d2 vdd vdd pmos_lvt l=20n nfin=1        ; 1 fin: output latch into one inverter
Ndn4 db b dn2 vss nmos_lvt l=20n nfin=1         ; 1 fin: output latch stack
Ndn5 dn2 d2 vss vss nmos_lvt l=20n nfin=1       ; 1 fin: output latch stack
Ndp5 d db vdd vdd pmos_lvt l=20n nfin=1         ; 1 fin: three gate loads at the counter rate
Ndn6 d db vss vss nmos_lvt l=20n nfin=1         ; 1 fin: as Ndp5

* swallow in counter state 00, mode3 = not m1
Nsp1 sp1 c vdd vdd pmos_lvt l=20n nfin=1        ; 1 fin: swallow has a whole ck cycle to settle
Nsp2 swallow d sp1 vdd pmos_lvt l=20n nfin=1    ; 1 fin: as Nsp1
Nsn1 swallow c vss vss nmos_lvt l=20n nfin=1    ; 1 fin: as Nsp1
Nsn2 swallow d vss vss nmos_lvt l=20n nfin=1    ; 1 fin: as Nsp1
Nmp1 mode3 m1 vdd vdd pmos_lvt l=20n nfin=1     ; 1 fin: static select
Nmn1 mode3 m1 vss vss nmos_lvt l=20n nfin=1     ; 1 fin: static select

* output driver
Nop1 out c vdd vdd pmos_lvt l=20n nfin=3      ; 3 fins: 5 fF of wire plus the detector input
Non1 out c vss vss nmos_lvt l=20n nfin=3      ; 3 fins: as Nop1

Cw_a a vss {0.15f*wscale}
Cw_a1 a1 vss {0.15f*wscale}
Cw_a2 a2 vss {0.15f*wscale}
Cw_ap1 ap1 vss {0.15f*wscale}
Cw_ap2 ap2 vss {0.15f*wscale}
Cw_an1 an1 vss {0.15f*wscale}
Cw_an2 an2 vss {0.15f*wscale}
Cw_an3 an3 vss {0.15f*wscale}
Cw_an4 an4 vss {0.15f*wscale}
Cw_b b vss {0.15f*wscale}
Cw_bb bb vss {0.15f*wscale}
Cw_b1 b1 vss {0.15f*wscale}
Cw_b2 b2 vss {0.15f*wscale}
Cw_bp1 bp1 vss {0.15f*wscale}
Cw_bn1 bn1 vss {0.15f*wscale}
Cw_bn2 bn2 vss {0.15f*wscale}
Cw_c c vss {0.15f*wscale}
Cw_c1 c1 vss {0.15f*wscale}
Cw_c2 c2 vss {0.15f*wscale}
Cw_cp1 cp1 vss {0.15f*wscale}
Cw_cp2 cp2 vss {0.15f*wscale}
Cw_cn1 cn1 vss {0.15f*wscale}
Cw_cn2 cn2 vss {0.15f*wscale}
Cw_cn3 cn3 vss {0.15f*wscale}
Cw_d d vss {0.15f*wscale}
Cw_db db vss {0.15f*wscale}
Cw_d1 d1 vss {0.15f*wscale}
Cw_d2 d2 vss {0.15f*wscale}
Cw_dp1 dp1 vss {0.15f*wscale}
Cw_dn1 dn1 vss {0.15f*wscale}
Cw_dn2 dn2 vss {0.15f*wscale}
Cw_swallow swallow vss {0.15f*wscale}
Cw_sp1 sp1 vss {0.15f*wscale}
Cw_mode3 mode3 vss {0.15f*wscale}
.ends div69
