* Fabric clock output buffer with a glitch-free enable
.subckt outbuf in en out vdd vss

* enable latch, transparent only while in is low, so that en changes the gate between pulses
Ninp inb in vdd vdd pmos_lvt l=20n nfin=1  ; 1 fin: light load on the ring's quadrature node
Ninn inb in vss vss nmos_lvt l=20n nfin=1  ; 1 fin: as Ninp
Ndp1 dp en vdd vdd pmos_lvt l=20n nfin=1   ; 1 fin: en comes from slow logic
Ndp2 x in dp vdd pmos_lvt l=20n nfin=1     ; 1 fin: opens the latch while in is low
Ndn2 x inb dn vss nmos_lvt l=20n nfin=1    ; 1 fin: as Ndp2
Ndn1 dn en vss vss nmos_lvt l=20n nfin=1   ; 1 fin: as Ndp1
Nqp q x vdd vdd pmos_lvt l=20n nfin=1      ; 1 fin: drives the gate's two inputs and the keeper
Nqn q x vss vss nmos_lvt l=20n nfin=1      ; 1 fin: as Nqp
Nkp1 kp q vdd vdd pmos_lvt l=20n nfin=1    ; 1 fin: keeper, holds x while in is high
Nkp2 x inb kp vdd pmos_lvt l=20n nfin=1    ; 1 fin: as Nkp1
Nkn2 x in kn vss nmos_lvt l=20n nfin=1     ; 1 fin: as Nkp1
Nkn1 kn q vss vss nmos_lvt l=20n nfin=1    ; 1 fin: as Nkp1

* gate: n1 = nand(in, q)
Ngp1 n1 in vdd vdd pmos_lvt l=20n nfin=1   ; 1 fin: light load on the ring's quadrature node
Ngp2 n1 q vdd vdd pmos_lvt l=20n nfin=1    ; 1 fin: as Ngp1
Ngn1 n1 in g1 vss nmos_lvt l=20n nfin=2    ; 2 fins: stacked pair matches the single pull-up
Ngn2 g1 q vss vss nmos_lvt l=20n nfin=2    ; 2 fins: as Ngn1

* taper, about 3x a stage
Nip1 n2 n1 vdd vdd pmos_lvt l=20n nfin=3   ; 3 fins: equal fins keep rise and fall matched
Nin1 n2 n1 vss vss nmos_lvt l=20n nfin=3   ; 3 fins: as Nip1
Nip2 n3 n2 vdd vdd pmos_lvt l=20n nfin=8   ; 8 fins: about 3x the stage before
Nin2 n3 n2 vss vss nmos_lvt l=20n nfin=8   ; 8 fins: as Nip2
Nip3 out n3 vdd vdd pmos_lvt l=20n nfin=20  ; 20 fins: 30 fF in about 20 ps at ss_hot
Nin3 out n3 vss vss nmos_lvt l=20n nfin=20  ; 20 fins: as Nip3

Cw_inb inb vss {0.15f*wscale}
Cw_dp dp vss {0.15f*wscale}
Cw_dn dn vss {0.15f*wscale}
Cw_x x vss {0.15f*wscale}
Cw_q q vss {0.15f*wscale}
Cw_kp kp vss {0.15f*wscale}
Cw_kn kn vss {0.15f*wscale}
Cw_n1 n1 vss {0.15f*wscale}
Cw_n2 n2 vss {0.15f*wscale}
Cw_n3 n3 vss {0.15f*wscale}
Cw_g1 g1 vss {0.15f*wscale}
.ends outbuf
