* Fabric clock output buffer with a glitch-free enable
* SPDX-License-Identifier: Apache-2.0
.subckt outbuf in en out vdd vss

* receiver: outq swings from the ring's tail voltage (0.18 to 0.29 V) to vdd, and an inverter on it
* held clk_out high for 61 to 66 % of the cycle. outq is AC coupled into an inverter biased through
* Rself. No DC flows in Rself, so cin's mean equals rn's, which keeps rn high for close to half the
* cycle whatever the swing. The squarer has the same ratio, so it switches at that bias.
* While the ring is stopped, cin and rn rest at the threshold and ck at mid-rail, so no gate floats.
Ccouple in cin {10f*cscale}                ; 10 fF: passes about 97 % of the swing against cin's gate and wire
Rself cin rn {200k*rscale}                 ; 200 kOhm: the bias settles in about 2 ns, with under 50 mV of droop in a 3 GHz half cycle
Nrp rn cin vdd vdd pmos_lvt l=20n nfin=1   ; 1 fin: full swing at ss_hot, and little current at mid-rail while the ring is stopped
Nrn rn cin vss vss nmos_lvt l=20n nfin=1   ; 1 fin: as Nrp, equal fins put the bias near vdd/2
Nsp ck rn vdd vdd pmos_lvt l=20n nfin=1    ; 1 fin: same ratio as Nrp and Nrn, so it switches at their bias
Nsn ck rn vss vss nmos_lvt l=20n nfin=1    ; 1 fin: as Nsp

* enable latch, transparent only while ck is low, so that en changes the gate between pulses
* The keeper's q-driven devices are long so that en is still written while the ring is stopped and
* ck rests at mid-rail. With a keeper as strong as the write path, a latch left holding q high kept
* clk_out high with en low at ss -40 C and at ff_cold.
Ninp inb ck vdd vdd pmos_lvt l=20n nfin=1  ; 1 fin: light load on ck
Ninn inb ck vss vss nmos_lvt l=20n nfin=1  ; 1 fin: as Ninp
Ndp1 dp en vdd vdd pmos_lvt l=20n nfin=1   ; 1 fin: en comes from slow logic
Ndp2 x ck dp vdd pmos_lvt l=20n nfin=1     ; 1 fin: opens the latch while ck is low
Ndn2 x inb dn vss nmos_lvt l=20n nfin=1    ; 1 fin: as Ndp2
Ndn1 dn en vss vss nmos_lvt l=20n nfin=1   ; 1 fin: as Ndp1
Nqp q x vdd vdd pmos_lvt l=20n nfin=1      ; 1 fin: drives the gate's two inputs and the keeper
Nqn q x vss vss nmos_lvt l=20n nfin=1      ; 1 fin: as Nqp
Nkp1 kp q vdd vdd pmos_lvt l=40n nfin=1    ; 1 fin at 40 nm: a keeper weaker than the write path
Nkp2 x inb kp vdd pmos_lvt l=20n nfin=1    ; 1 fin: the keeper's switch, on while ck is high
Nkn2 x ck kn vss nmos_lvt l=20n nfin=1     ; 1 fin: as Nkp2
Nkn1 kn q vss vss nmos_lvt l=40n nfin=1    ; 1 fin at 40 nm: as Nkp1

* gate: n1 = nand(ck, q)
Ngp1 n1 ck vdd vdd pmos_lvt l=20n nfin=1   ; 1 fin: light load on ck
Ngp2 n1 q vdd vdd pmos_lvt l=20n nfin=1    ; 1 fin: as Ngp1
Ngn1 n1 ck g1 vss nmos_lvt l=20n nfin=2    ; 2 fins: stacked pair matches the single pull-up
Ngn2 g1 q vss vss nmos_lvt l=20n nfin=2    ; 2 fins: as Ngn1

* taper, about 3x a stage
Nip1 n2 n1 vdd vdd pmos_lvt l=20n nfin=3   ; 3 fins: equal fins keep rise and fall matched
Nin1 n2 n1 vss vss nmos_lvt l=20n nfin=3   ; 3 fins: as Nip1
Nip2 n3 n2 vdd vdd pmos_lvt l=20n nfin=8   ; 8 fins: about 3x the stage before
Nin2 n3 n2 vss vss nmos_lvt l=20n nfin=8   ; 8 fins: as Nip2
Nip3 out n3 vdd vdd pmos_lvt l=20n nfin=20  ; 20 fins: 30 fF in about 20 ps at ss_hot
Nin3 out n3 vss vss nmos_lvt l=20n nfin=20  ; 20 fins: as Nip3

Cw_cin cin vss {0.15f*wscale}
Cw_rn rn vss {0.15f*wscale}
Cw_ck ck vss {0.15f*wscale}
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
