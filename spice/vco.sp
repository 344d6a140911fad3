* Four-stage pseudo-differential ring with a 7-bit switched-capacitor bank
* SPDX-License-Identifier: Apache-2.0
.subckt vco vc ibias b0 b1 b2 b3 b4 b5 b6 en out outb outq outqb vdd vss

* bias and control
* The reference is mirrored 8.84 : 1 from a diode of 1000 fins, long devices so that the diode's
* 0.7 mA buys its matching. Rflt and Cflt, with Nmir's 2 pF of gate, put the pole near 15 kHz, and
* Rflt is large because its own noise sets most of the tail's share of the jitter.
* Nmir's gate leakage (3.6 nA at ss_hot) would drop 2 mV across Rflt, so Ndio's gate sits behind
* a copy of the filter scaled by the fin ratio. Both gates then drop alike, at every time after
* the bypass opens, and the first band trial sees the final current.
* The bypass shorts both filters while en is low, so the diode charges Cflt during the bias wait.
* It opens about 0.5 us after en rises, once the diode has absorbed the kick through Nmir's
* gate-drain capacitance. A kick left in the filter decays with 11 us.
Rdel en endelay {2meg*rscale}
Cdel endelay vss {400f*cscale}
Ninvp bypass endelay vdd vdd pmos_lvt l=20n nfin=1    ; 1 fin: drives only the bypass gate
Ninvn bypass endelay vss vss nmos_lvt l=20n nfin=1    ; 1 fin: as Ninvp
Ndio ibias gdio vss vss nmos_lvt l=300n nfin=1000     ; 1000 fins: Nmir's density, 0.9 % sigma against Nmir at ff_cold
Rdio ibias gdio {4.243meg*rscale}                     ; Rflt times 8.84
Cdio ibias gdio {2.262p*cscale}                       ; Cflt over 8.84, so both filters settle alike
Nbydio ibias bypass gdio vss nmos_lvt l=20n nfin=2    ; 2 fins: Nbypass over 8.84, for the same charge step
Rflt ibias nbias {480k*rscale}
Nbypass ibias bypass nbias vss nmos_lvt l=20n nfin=16 ; 16 fins: charges Cflt and Nmir's gate in well under 0.1 us
Cflt nbias vss {20p*cscale}
Nmir tail nbias vss vss nmos_lvt l=300n nfin=8840     ; 8840 fins: most of the 6.8 mA ring current at 4 GHz, 300 nm like Ndio

* vc path, a complementary pair on the tail node
* An NMOS on vc alone turns off below about 0.3 V when cold, where the window's lower edge lies, so its
* slope fell 15 : 1 across the window at ss -40 C. The PMOS feeds the tail node from the supply, which
* takes current from the ring, and gives most of the slope at low vc, while the NMOS gives it at high vc.
Nvc tail vc vcs vss nmos_lvt l=40n nfin=280           ; 280 fins: with Rdeg, the upper half of the slope
Rdeg vcs vss {220*rscale}
Npvc tail vc vps vdd pmos_lvt l=40n nfin=100          ; 100 fins: with Rpdeg, the lower half, about equal to the NMOS's at mid-window
Rpdeg vdd vps {320*rscale}

Nen vsr en tail vss nmos_lvt l=20n nfin=3000          ; 3000 fins: a switch, keeps its drop small against the tail's
Nkick n1 en vdd vdd pmos_lvt l=20n nfin=4             ; 4 fins: holds n1 high while en rises

* ring, crossed between stage 4 and stage 1
Xs1 outb out p1 n1 b0 b1 b2 b3 b4 b5 b6 vsr vdd vss vco_stage
Xs2 p1 n1 outq outqb b0 b1 b2 b3 b4 b5 b6 vsr vdd vss vco_stage
Xs3 outq outqb p3 n3 b0 b1 b2 b3 b4 b5 b6 vsr vdd vss vco_stage
Xs4 p3 n3 out outb b0 b1 b2 b3 b4 b5 b6 vsr vdd vss vco_stage

Cw_nbias nbias vss {0.15f*wscale}
Cw_gdio gdio vss {0.15f*wscale}
Cw_bypass bypass vss {0.15f*wscale}
Cw_endelay endelay vss {0.15f*wscale}
Cw_tail tail vss {0.15f*wscale}
Cw_vcs vcs vss {0.15f*wscale}
Cw_vps vps vss {0.15f*wscale}
Cw_vsr vsr vss {0.15f*wscale}
Cw_p1 p1 vss {0.15f*wscale}
Cw_n1 n1 vss {0.15f*wscale}
Cw_p3 p3 vss {0.15f*wscale}
Cw_n3 n3 vss {0.15f*wscale}
.ends vco

.subckt vco_stage inp inn outp outn b0 b1 b2 b3 b4 b5 b6 vsr vdd vss

* inverter pair
Npp outp inp vdd vdd pmos_lvt l=20n nfin=400          ; 400 fins: with the loads below, 6.3 GHz at code 0 at tt
Nnp outp inp vsr vss nmos_lvt l=20n nfin=300          ; 300 fins: the tail, not this device, sets most of the current
Npn outn inn vdd vdd pmos_lvt l=20n nfin=400          ; 400 fins: as Npp
Nnn outn inn vsr vss nmos_lvt l=20n nfin=300          ; 300 fins: as Nnp

* latch, as strong as the inverters because a latch of a third of their
* size let the ring latch up in common mode at start-up
Nlpp outp outn vdd vdd pmos_lvt l=20n nfin=400        ; 400 fins: latch to inverter ratio 1
Nlnp outp outn vsr vss nmos_lvt l=20n nfin=300        ; 300 fins: latch to inverter ratio 1
Nlpn outn outp vdd vdd pmos_lvt l=20n nfin=400        ; 400 fins: as Nlpp
Nlnn outn outp vsr vss nmos_lvt l=20n nfin=300        ; 300 fins: as Nlnp

* fixed load, with the bank sets the 6.3 to 2.1 GHz band plan at tt
Cfp outp vss {105f*cscale}
Cfn outn vss {105f*cscale}

* band bank, one switch shared by the pair. The pull-downs are scaled with the
* bit so that every floating node settles with a time constant near 1 ns.
Cbp0 outp x0 {3.5f*cscale}
Cbn0 y0 outn {3.5f*cscale}
Nsw0 x0 b0 y0 vss nmos_lvt l=20n nfin=1               ; 1 fin per 3.5 fF: on-resistance small against the capacitor
Rx0 x0 vss {280k*rscale}
Ry0 y0 vss {280k*rscale}

Cbp1 outp x1 {7f*cscale}
Cbn1 y1 outn {7f*cscale}
Nsw1 x1 b1 y1 vss nmos_lvt l=20n nfin=2               ; 2 fins: binary
Rx1 x1 vss {140k*rscale}
Ry1 y1 vss {140k*rscale}

Cbp2 outp x2 {14f*cscale}
Cbn2 y2 outn {14f*cscale}
Nsw2 x2 b2 y2 vss nmos_lvt l=20n nfin=4               ; 4 fins: binary
Rx2 x2 vss {70k*rscale}
Ry2 y2 vss {70k*rscale}

Cbp3 outp x3 {28f*cscale}
Cbn3 y3 outn {28f*cscale}
Nsw3 x3 b3 y3 vss nmos_lvt l=20n nfin=8               ; 8 fins: binary
Rx3 x3 vss {35k*rscale}
Ry3 y3 vss {35k*rscale}

Cbp4 outp x4 {56f*cscale}
Cbn4 y4 outn {56f*cscale}
Nsw4 x4 b4 y4 vss nmos_lvt l=20n nfin=16              ; 16 fins: binary
Rx4 x4 vss {17.5k*rscale}
Ry4 y4 vss {17.5k*rscale}

Cbp5 outp x5 {112f*cscale}
Cbn5 y5 outn {112f*cscale}
Nsw5 x5 b5 y5 vss nmos_lvt l=20n nfin=32              ; 32 fins: binary
Rx5 x5 vss {8.75k*rscale}
Ry5 y5 vss {8.75k*rscale}

Cbp6 outp x6 {224f*cscale}
Cbn6 y6 outn {224f*cscale}
Nsw6 x6 b6 y6 vss nmos_lvt l=20n nfin=64              ; 64 fins: binary
Rx6 x6 vss {4.4k*rscale}
Ry6 y6 vss {4.4k*rscale}

Cw_x0 x0 vss {0.15f*wscale}
Cw_y0 y0 vss {0.15f*wscale}
Cw_x1 x1 vss {0.15f*wscale}
Cw_y1 y1 vss {0.15f*wscale}
Cw_x2 x2 vss {0.15f*wscale}
Cw_y2 y2 vss {0.15f*wscale}
Cw_x3 x3 vss {0.15f*wscale}
Cw_y3 y3 vss {0.15f*wscale}
Cw_x4 x4 vss {0.15f*wscale}
Cw_y4 y4 vss {0.15f*wscale}
Cw_x5 x5 vss {0.15f*wscale}
Cw_y5 y5 vss {0.15f*wscale}
Cw_x6 x6 vss {0.15f*wscale}
Cw_y6 y6 vss {0.15f*wscale}
.ends vco_stage
