* a top level of two blocks
.subckt pll ref fb vdd vss
xbias en iint vdd vss bias
xpfd ref fb up dn vdd vss pfd
Cw_up up vss {1f*wscale}
.ends pll
