* Copy of sg13g2/cp_pair.sp at commit 5da6b1a, for checking the layout until the two are merged
* Pump pair on SG13G2: integration pump and lowpass pump, one reference, 1.2 V
.subckt cp_pair up upb dn dnb en iref outint outlp vdd vss

* shared reference, 25 uA into iref
* Every nmos mirror device uses 1 um by 2 um fingers, so the ratios are finger counts.
Xbn iref iref refn vss sg13_lv_nmos w=10u l=2u ng=10     ; 2.5 uA a finger, moderate inversion
Xrefn refn vdd vss vss sg13_lv_nmos w=32u l=0.13u ng=32  ; 80 uA at the density of xfootn, copies its drop
Xtankn vss iref vss vss sg13_lv_nmos w=20u l=5u ng=4     ; charge tank, holds iref while gn is connected

* integration pump, up reference
Xcopy bp iref refn vss sg13_lv_nmos w=10u l=2u ng=10     ; as xbn, 25 uA into xbp
Xbp bp bp refp vdd sg13_lv_pmos w=20u l=1u ng=20         ; 1.25 uA a finger, the density of xup
Xrefp refp vss vdd vdd sg13_lv_pmos w=10u l=0.13u ng=10  ; 25 uA at the density of xheadp
Xtankp vdd bp vdd vdd sg13_lv_pmos w=20u l=5u ng=4       ; charge tank, holds bp while gp is connected

* enable
Xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
Xinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u

* integration pump stack switches
* In search the inner nodes are pulled to the far rail, so xup and xdn see reverse gate drive.
Xheadp upsrc enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2  ; full gate drive, a few mV at 5 uA
Xlowerp upsrc enb vss vss sg13_lv_nmos w=0.3u l=0.13u    ; holds upsrc at vss in search
Xfootn dnsrc en vss vss sg13_lv_nmos w=2u l=0.13u ng=2    ; as xheadp
Xliftn dnsrc en vdd vdd sg13_lv_pmos w=0.3u l=0.13u      ; holds dnsrc at vdd in search

* integration pump up: source into outint
Xup outint gp upsrc vdd sg13_lv_pmos w=4u l=1u ng=4       ; 5 uA, saturated down to 0.2 V across it
Xswp gp upb bp vdd sg13_lv_pmos w=1u l=0.13u ng=2         ; sets gp well inside the 300 ps pulse
Xpu gp up vdd vdd sg13_lv_pmos w=0.3u l=0.13u             ; off state, holds gp at vdd
Xdump gp up gp vdd sg13_lv_pmos w=0.5u l=0.13u            ; half of xswp, switched the other way

* integration pump down: sink from outint
Xdn outint gn dnsrc vss sg13_lv_nmos w=2u l=2u ng=2       ; 5 uA, one fifth of xbn
Xswn gn dn iref vss sg13_lv_nmos w=1u l=0.13u ng=2        ; sets gn well inside the 300 ps pulse
Xpd gn dnb vss vss sg13_lv_nmos w=0.3u l=0.13u            ; off state, holds gn at vss
Xdumn gn dnb gn vss sg13_lv_nmos w=0.5u l=0.13u           ; half of xswn, switched the other way

* lowpass pump reference, 30 uA
Xmul pb iref refn vss sg13_lv_nmos w=12u l=2u ng=12      ; 12:10 with xbn gives 30 uA
Xlbp pb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=2           ; 15 uA a finger, the density of xsrc
Xtanklp vdd pb vdd vdd sg13_lv_pmos w=20u l=5u ng=4      ; charge tank on pb
Xlcopy nb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=2         ; as xlbp
Xlbn nb nb vss vss sg13_lv_nmos w=4u l=1u ng=2           ; 15 uA a finger, the density of xsink
Xtankln vss nb vss vss sg13_lv_nmos w=20u l=5u ng=4      ; charge tank on nb

* lowpass pump stack switches
* outlp sits at vdd/2, so the stack devices have only half the supply of gate drive.
Xstackn outlp en sinkd vss sg13_lv_nmos w=40u l=0.13u ng=20   ; a few tens of mV at 150 uA
Xstackp outlp enb srcd vdd sg13_lv_pmos w=80u l=0.13u ng=40   ; twice xstackn for the holes
Xlliftn sinkd en vdd vdd sg13_lv_pmos w=0.3u l=0.13u      ; holds sinkd at vdd in search
Xllowerp srcd enb vss vss sg13_lv_nmos w=0.3u l=0.13u     ; holds srcd at vss in search

* lowpass pump up: sink from outlp
Xsink sinkd gln vss vss sg13_lv_nmos w=20u l=1u ng=10     ; 10:2 with xlbn gives 150 uA
Xswnn gln up nb vss sg13_lv_nmos w=2u l=0.13u ng=2        ; transmission gate, nb sits near mid-supply
Xswnp gln upb nb vdd sg13_lv_pmos w=2u l=0.13u ng=2
Xlpd gln upb vss vss sg13_lv_nmos w=0.3u l=0.13u          ; off state, holds gln at vss
Xdumnn gln upb gln vss sg13_lv_nmos w=1u l=0.13u          ; half of xswnn, switched the other way
Xdumnp gln up gln vdd sg13_lv_pmos w=1u l=0.13u           ; half of xswnp, switched the other way

* lowpass pump down: source into outlp
Xsrc srcd glp vdd vdd sg13_lv_pmos w=20u l=1u ng=10       ; 10:2 with xlbp gives 150 uA
Xswpn glp dn pb vss sg13_lv_nmos w=2u l=0.13u ng=2        ; transmission gate, pb sits near mid-supply
Xswpp glp dnb pb vdd sg13_lv_pmos w=2u l=0.13u ng=2
Xlpu glp dn vdd vdd sg13_lv_pmos w=0.3u l=0.13u           ; off state, holds glp at vdd
Xdumpn glp dnb glp vss sg13_lv_nmos w=1u l=0.13u          ; half of xswpn, switched the other way
Xdumpp glp dn glp vdd sg13_lv_pmos w=1u l=0.13u           ; half of xswpp, switched the other way
.ends cp_pair
