* two small cells for the delvtrand writer
.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2 ; pull-up
Nn y a vss vss nmos_lvt
+ l=20n nfin=1
Cw y vss {0.15f*wscale}
.ends inv

.subckt wide d g s
* one wide device
Nw d g s s nmos_lvt l=20n nfin=16
.ends wide
