* Lowpass pump, 150 uA into the op-amp's virtual ground, switched at the mirror gates
* SPDX-License-Identifier: Apache-2.0
.subckt cp_lp up upb dn dnb en out iref vdd vss

* reference, multiplied by 6 to 30 uA
* Tanks and dummies with drain tied to source, as in cp_int.
Nref iref iref vss vss nmos_lvt l=40n nfin=16    ; large and weakly inverted for matching with nmul
Nmul pb iref vss vss nmos_lvt l=40n nfin=98      ; 98:16 gives 30.6 uA, 2 % over to make up the drain stack's drop
Nbp pb pb vdd vdd pmos_lvt l=20n nfin=6          ; 5 uA a fin, the density of nsrc
Ntankp vdd pb vdd vdd pmos_lvt l=1u nfin=124     ; charge tank and filter, 200 fF at pb (vdd - 0.37 V at tt)
Ncopy nb pb vdd vdd pmos_lvt l=20n nfin=6        ; same as nbp
Nbn nb nb vss vss nmos_lvt l=20n nfin=6          ; 5 uA a fin, the density of nsink
Ntankn vss nb vss vss nmos_lvt l=1u nfin=144     ; charge tank and filter, 200 fF at nb (0.34 V at tt)

* output stack, off while the detector is disabled
* In search the inner nodes are pulled to the far rail, so both stack devices see 0.33 V of
* reverse gate drive from out and the pump's leakage into the virtual ground falls a thousandfold.
Ninvn enb en vss vss nmos_lvt l=20n nfin=1       ; static inverter for the stack gates
Ninvp enb en vdd vdd pmos_lvt l=20n nfin=1
Nstackn out en sinkd vss nmos_lvt l=20n nfin=90  ; only 0.33 V of gate drive, so wide: 28 mV at 150 uA at ss_hot
Nstackp out enb srcd vdd pmos_lvt l=20n nfin=180 ; twice nstackn for the slower holes, 22 mV at ss_hot
Nliftn sinkd en vdd vdd pmos_lvt l=20n nfin=1    ; holds sinkd at vdd in search, outruns nsink's leakage
Nlowerp srcd enb vss vss nmos_lvt l=20n nfin=1   ; holds srcd at vss in search, as nliftn

* up: sink from out
Nsink sinkd gn vss vss nmos_lvt l=20n nfin=30    ; 30:6 with nbn gives 150 uA
Nswnn gn up nb vss nmos_lvt l=20n nfin=4         ; transmission gate, because nb sits near mid-supply
Nswnp gn upb nb vdd pmos_lvt l=20n nfin=4
Npd gn upb vss vss nmos_lvt l=20n nfin=2         ; off state, holds gn at vss
Ndumnn gn upb gn vss nmos_lvt l=20n nfin=2       ; half of nswnn, switched the other way
Ndumnp gn up gn vdd pmos_lvt l=20n nfin=2        ; half of nswnp, switched the other way

* down: source into out
Nsrc srcd gp vdd vdd pmos_lvt l=20n nfin=30     ; 30:6 with nbp gives 150 uA
Nswpn gp dn pb vss nmos_lvt l=20n nfin=4         ; transmission gate, because pb sits near mid-supply
Nswpp gp dnb pb vdd pmos_lvt l=20n nfin=4
Npu gp dn vdd vdd pmos_lvt l=20n nfin=2          ; off state, holds gp at vdd
Ndumpn gp dnb gp vss nmos_lvt l=20n nfin=2       ; half of nswpn, switched the other way
Ndumpp gp dn gp vdd pmos_lvt l=20n nfin=2        ; half of nswpp, switched the other way

Cw_pb pb vss {0.15f*wscale}
Cw_nb nb vss {0.15f*wscale}
Cw_gn gn vss {0.15f*wscale}
Cw_gp gp vss {0.15f*wscale}
Cw_enb enb vss {0.15f*wscale}
Cw_sinkd sinkd vss {0.15f*wscale}
Cw_srcd srcd vss {0.15f*wscale}
.ends cp_lp
