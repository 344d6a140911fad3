* ring with its enable on the tail switch only, and a stage that names enb elsewhere
.subckt vco vc ibias b0 b1 b2 b3 b4 b5 b6 en out outb outq outqb vdd vss
Nen vsr en tail vss nmos_lvt l=20n nfin=3000
.ends vco
.subckt other a b
Ninv enb endel vdd vdd pmos_lvt l=20n nfin=1
.ends other
