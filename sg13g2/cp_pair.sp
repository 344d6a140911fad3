* Pump pair on SG13G2: integration pump and lowpass pump, one reference, 1.2 V
* SPDX-License-Identifier: Apache-2.0
.subckt cp_pair up upb dn dnb en iref outint outlp vdd vss

* shared reference, 400 uA into iref
* Every switching of gn takes xdn's gate charge (about 70 fC) from this node, 18 uA at 250 MHz.
* The reference runs at 80 times the pump current to hold that droop to a few percent.
* The nmos mirror devices use 4.6 um by 6 um fingers, so the ratios are finger counts.
Xbn iref iref refn vss sg13_lv_nmos w=368u l=6u ng=80      ; 5 uA a finger, the density of xdn
Xrefn refn vdd vss vss sg13_lv_nmos w=232u l=0.13u ng=8    ; xfootn's current density, within a mV of its drop
Xtankn vss iref vss vss sg13_lv_nmos w=40u l=5u            ; charge tank, holds iref while gn is connected

* integration pump, up reference
Xcopy bp iref refn vss sg13_lv_nmos w=138u l=6u ng=30       ; 150 uA, 30 with xmul's 32 centres B over the corners
Xbp bp bp refp vdd sg13_lv_pmos w=60u l=0.5u ng=30         ; 5 uA a finger, the density of xup
Xrefp refp vss vdd vdd sg13_lv_pmos w=60u l=0.13u ng=4     ; the current density of xheadp
Xtankp vdd bp vdd vdd sg13_lv_pmos w=40u l=5u              ; charge tank, holds bp while gp is connected

* enable
Xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
Xinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u

* integration pump stack switches
* In search the inner nodes are pulled to the far rail, so xup and xdn see reverse gate drive.
Xheadp upsrc enb vdd vdd sg13_lv_pmos w=2u l=0.13u         ; a fraction of a mV at 5 uA
Xlowerp upsrc enb vss vss sg13_lv_nmos w=0.3u l=0.13u      ; holds upsrc at vss in search
Xfootn dnsrc en vss vss sg13_lv_nmos w=8u l=0.13u          ; wide, so dnsrc recovers fast from xdn's gate edge
Xliftn dnsrc en vdd vdd sg13_lv_pmos w=0.3u l=0.13u        ; holds dnsrc at vdd in search

* integration pump up: source into outint
Xup outint gp upsrc vdd sg13_lv_pmos w=2u l=0.5u            ; 5 uA, within 8 % down to 0.23 V across it
Xswp gp upb bp vdd sg13_lv_pmos w=8u l=0.13u ng=8           ; sets gp inside the 300 ps pulse
Xpu gp up vdd vdd sg13_lv_pmos w=1u l=0.13u                 ; off state, holds gp at vdd
Xdump gp up gp vdd sg13_lv_pmos w=4u l=0.13u ng=4           ; half of xswp, switched the other way

* integration pump down: sink from outint
Xdn outint gn dnsrc vss sg13_lv_nmos w=4.6u l=6u              ; 5 uA, long for flatness down to 0.23 V
Xswn gn dn iref vss sg13_lv_nmos w=6u l=0.13u ng=6          ; sets gn inside the 300 ps pulse
Xpd gn dnb vss vss sg13_lv_nmos w=1.1u l=0.13u ng=2         ; off state, weak so that gn falls as slowly as it rose
Xdumn gn dnb gn vss sg13_lv_nmos w=3u l=0.13u ng=3          ; half of xswn, switched the other way

* lowpass pump reference, 160 uA into xlbp and 320 uA into xlbn, 160 uA into each output
* Every pulse charges the gates of xsink and xsrc from nb and pb, and the branch current must
* be large against that charge times 250 MHz, or the pulsed current falls short of the DC one.
* The tanks keep 5 um channels and take their area in 40 um fingers, since a 10 um channel
* would take a good part of the 4 ns period to charge.
Xmul pb iref refn vss sg13_lv_nmos w=147.2u l=6u ng=32       ; 32:80 with xbn, 32 centres B over the corners
Xlbp pb pb vdd vdd sg13_lv_pmos w=13u l=0.5u ng=2          ; same finger as xsrc; its Vsg may differ, xlcopy and xsrc have alike drains
Xtanklp vdd pb vdd vdd sg13_lv_pmos w=200u l=5u ng=5       ; charge tank, keeps each pulse's step on pb small
Xlcopy nb pb vdd vdd sg13_lv_pmos w=26u l=0.5u ng=4        ; twice xlbp, so the nb branch restores the gate charge each pulse takes
Xlbn nb nb vss vss sg13_lv_nmos w=18u l=1u ng=18          ; 2:1 with xsink at the density that puts nb near sinkd at tt
Xtankln vss nb vss vss sg13_lv_nmos w=200u l=5u ng=5       ; charge tank, keeps each pulse's step on nb small

* lowpass pump stack switches
* outlp sits at vdd/2, so the stack devices have only half the supply of gate drive.
Xstackn outlp en sinkd vss sg13_lv_nmos w=40u l=0.13u ng=5    ; about 30 mV at 150 uA
Xstackp outlp enb srcd vdd sg13_lv_pmos w=80u l=0.13u ng=10   ; twice xstackn for the holes
Xlliftn sinkd en vdd vdd sg13_lv_pmos w=0.3u l=0.13u      ; holds sinkd at vdd in search
Xllowerp srcd enb vss vss sg13_lv_nmos w=0.3u l=0.13u     ; holds srcd at vss in search

* lowpass pump up: sink from outlp
Xsink sinkd gln vss vss sg13_lv_nmos w=9u l=1u ng=9       ; 9:18 with xlbn; a small gate with area enough for lp_mismatch
Xswnn gln up nb vss sg13_lv_nmos w=8u l=0.13u ng=2        ; transmission gate, gln settles in 150 ps; wider injects more
Xswnp gln upb nb vdd sg13_lv_pmos w=8u l=0.13u ng=2
Xlpd gln upb vss vss sg13_lv_nmos w=0.3u l=0.13u          ; off state, holds gln at vss
Xdumnn gln upb gln vss sg13_lv_nmos w=4u l=0.13u          ; half of xswnn, switched the other way
Xdumnp gln up gln vdd sg13_lv_pmos w=4u l=0.13u           ; half of xswnp, switched the other way

* lowpass pump down: source into outlp
Xsrc srcd glp vdd vdd sg13_lv_pmos w=13u l=0.5u ng=2      ; 1:1 with xlbp; short and strongly inverted for a small gate
Xswpn glp dn pb vss sg13_lv_nmos w=8u l=0.13u ng=2        ; as xswnn, so dn loads its driver as up does
Xswpp glp dnb pb vdd sg13_lv_pmos w=8u l=0.13u ng=2
Xlpu glp dn vdd vdd sg13_lv_pmos w=0.3u l=0.13u           ; off state, holds glp at vdd
Xdumpn glp dnb glp vss sg13_lv_nmos w=4u l=0.13u          ; half of xswpn, switched the other way
Xdumpp glp dn glp vdd sg13_lv_pmos w=4u l=0.13u           ; half of xswpp, switched the other way
.ends cp_pair
