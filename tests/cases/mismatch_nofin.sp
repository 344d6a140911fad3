.subckt bad d g s
Nb d g s s nmos_lvt l=20n
.ends bad
