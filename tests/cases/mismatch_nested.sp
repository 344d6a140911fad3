.subckt top a y vdd vss
Xone a y vdd vss inv
.ends top
