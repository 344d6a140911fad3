* Dual-path loop filter with the vc preset switch
* SPDX-License-Identifier: Apache-2.0
.subckt lpf vg vlp vc preset presetb vdd vss

* lowpass path
R1 vg vlp {3.3k*rscale}
C1 vg vlp {1.2p*cscale}

* integration path
C2 vc vlp {2.0p*cscale}

* preset
Nswitchn vc preset vlp vss nmos_lvt l=40n nfin=40    ; 40 fins: with Nswitchp, settles C2 to 5 mV in under 5 ns
Nswitchp vc presetb vlp vdd pmos_lvt l=40n nfin=40   ; 40 fins: as Nswitchn
.ends lpf
