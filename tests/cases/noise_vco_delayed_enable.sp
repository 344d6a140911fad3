* ring with a delayed bypass enable
.subckt vco vc ibias b0 b1 b2 b3 b4 b5 b6 en out outb outq outqb vdd vss
Rdel en endel 1meg
Cdel endel vss 150f
Ninvp enb endel vdd vdd pmos_lvt l=20n nfin=1
Ninvn enb endel vss vss nmos_lvt l=20n nfin=1
Nbypass ibias enb nbias vss nmos_lvt l=20n nfin=4
.ends vco
