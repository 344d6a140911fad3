* Reference chain bench case: a small vco and bias with the names the bench relies on
.subckt vco vc ibias b0 en out outb vdd vss
Ndio ibias ibias vss vss nmos_lvt l=40n nfin=2        ; the diode
Rflt ibias nbias {160k*rscale}
Cflt nbias vss {10p*cscale}
Nmir tail nbias vss vss nmos_lvt l=40n
+ nfin=2700                                           ; continued
Nvc tail vc vcs vss nmos_lvt l=40n nfin=280
Rdeg vcs vss {220*rscale}
Nen vsr en tail vss nmos_lvt l=20n nfin=3000
Xs1 outb out p1 n1 b0 vsr vdd vss stage
Xs2 p1 n1 out outb b0 vsr vdd vss stage
Cw_tail tail vss {0.15f*wscale}
.ends vco

.subckt stage inp inn outp outn b0 vsr vdd vss
Npp outp inp vdd vdd pmos_lvt l=20n nfin=4
Nnp outp inp vsr vss nmos_lvt l=20n nfin=3
Npn outn inn vdd vdd pmos_lvt l=20n nfin=4
Nnn outn inn vsr vss nmos_lvt l=20n nfin=3
.ends stage

.subckt bias en iint ilp iamp ivco vref vdd vss
Nunit vbn vbn vss vss nmos_lvt l=40n nfin=20
Nout ivco vbn vss vss nmos_lvt l=40n nfin=8
Rref vdd vref {150k*rscale}
.ends bias
