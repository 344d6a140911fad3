* a top level of two blocks, one of them twice through a subcircuit
.subckt top a b vdd vss
xone a b vdd vss leaf
xtwo a b vdd vss pair
.ends top

.subckt pair a b vdd vss
x1 a b vdd vss leaf
x2 a b vdd vss leaf
.ends pair

.subckt leaf a b vdd vss
N1 a b vss vss nmos_lvt l=20n nfin=8        ; 8 fins
N2 a b vdd vdd pmos_lvt l=40n nfin=4 nf=2   ; two fingers of 4, two gates in series
C1 a vss {lots}
Cw_a a vss {0.15f*wscale}
R1 a b {1.2k*rscale}
.ends leaf
