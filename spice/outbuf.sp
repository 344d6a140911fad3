* Fabric clock output buffer with enable
.subckt outbuf in en out vdd vss

* gate: n1 = nand(in, en)
Ngp1 n1 in vdd vdd pmos_lvt l=20n nfin=1   ; 1 fin: light load on the ring's quadrature node
Ngp2 n1 en vdd vdd pmos_lvt l=20n nfin=1   ; 1 fin: as Ngp1
Ngn1 n1 in g1 vss nmos_lvt l=20n nfin=2    ; 2 fins: stacked pair matches the single pull-up
Ngn2 g1 en vss vss nmos_lvt l=20n nfin=2   ; 2 fins: as Ngn1

* taper, about 3x a stage
Nip1 n2 n1 vdd vdd pmos_lvt l=20n nfin=3   ; 3 fins: equal fins keep rise and fall matched
Nin1 n2 n1 vss vss nmos_lvt l=20n nfin=3   ; 3 fins: as Nip1
Nip2 n3 n2 vdd vdd pmos_lvt l=20n nfin=8   ; 8 fins: about 3x the stage before
Nin2 n3 n2 vss vss nmos_lvt l=20n nfin=8   ; 8 fins: as Nip2
Nip3 out n3 vdd vdd pmos_lvt l=20n nfin=20  ; 20 fins: 30 fF in about 20 ps at ss_hot
Nin3 out n3 vss vss nmos_lvt l=20n nfin=20  ; 20 fins: as Nip3

Cw_n1 n1 vss {0.15f*wscale}
Cw_n2 n2 vss {0.15f*wscale}
Cw_n3 n3 vss {0.15f*wscale}
Cw_g1 g1 vss {0.15f*wscale}
.ends outbuf
