* Two-stage Miller op-amp, NMOS input, class A output with a coupled sink
* SPDX-License-Identifier: Apache-2.0
.subckt opamp inp inn out iref vdd vss

* bias
Nref iref iref vss vss nmos_lvt l=40n nfin=4       ; 4 fins: 1.25 uA a fin, same density as every NMOS mirror
Ntail tail iref vss vss nmos_lvt l=40n nfin=16     ; 16 fins: 20 uA tail, low density leaves headroom at ss and -40 C

* input stage
Nin1 x inp tail vss nmos_lvt l=20n nfin=40         ; 40 fins: 0.25 uA a fin keeps the pair in weak inversion
Nin2 d inn tail vss nmos_lvt l=20n nfin=40         ; 40 fins: as Nin1
Nload1 d d vdd vdd pmos_lvt l=40n nfin=4           ; 4 fins: 2.5 uA a fin, as the output device
Nload2 x d vdd vdd pmos_lvt l=40n nfin=4           ; 4 fins: as Nload1

* output stage
Nout out x vdd vdd pmos_lvt l=40n nfin=86          ; 86 fins: 215 uA at the load's density, so no systematic offset
Nsink out nb vss vss nmos_lvt l=40n nfin=172       ; 172 fins: 215 uA, sets the 200 uA sink capability

* The sink gate follows x above a few MHz, so a short pump pulse is sunk
* as fast as it is sourced. Its DC bias still comes from iref through Rb.
Rb iref nb {200k*rscale}
Cb x nb {100f*cscale}

* compensation
Rz x z {700*rscale}
Cc z out {75f*cscale}

Cw_tail tail vss {0.15f*wscale}
Cw_x x vss {0.15f*wscale}
Cw_d d vss {0.15f*wscale}
Cw_z z vss {0.15f*wscale}
Cw_nb nb vss {0.15f*wscale}
.ends opamp
