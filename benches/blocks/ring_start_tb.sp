Ring start from the sequencer's enables: frequency against time from vco_en at band code 64
* SPDX-License-Identifier: Apache-2.0
Vdd vdd 0 {vdd}

* bias_en at 10 ns, vco_en 512 reference cycles later, each through 1 kOhm with 1 fF of wire
Vbe be_s 0 pwl(0 0 10n 0 10.02n {vdd})
Rbe be_s bias_en 1k
Cbe bias_en 0 1f
Ven en_s 0 pwl(0 0 2.058u 0 2.05802u {vdd})
Ren en_s vco_en 1k
Cen vco_en 0 1f

* the bias block, with the pump and op-amp references into diodes
Xbias bias_en iint ilp iamp ivco vref vdd 0 bias
Nint iint iint 0 0 nmos_lvt l=40n nfin=2
Nlp ilp ilp 0 0 nmos_lvt l=40n nfin=2
Namp iamp iamp 0 0 nmos_lvt l=40n nfin=2
Cw_ivco ivco 0 {1f*wscale}
Cw_iint iint 0 {1f*wscale}
Cw_ilp ilp 0 {1f*wscale}
Cw_iamp iamp 0 {1f*wscale}
Cw_vref vref 0 {1f*wscale}

* the ring at the first search trial's code (1000000), vc preset to vdd/2
Xvco vc ivco b0 b1 b2 b3 b4 b5 b6 vco_en out outb outq outqb vdd 0 vco
Vvc vc 0 {vdd/2}
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Vb5 b5 0 0
Vb6 b6 0 {vdd}

* loads: divide-by-2 and output buffer, as in the oscillator bench
Xdiv2 out ck2 ck2b vdd 0 div2
Xbuf outq vco_en clk vdd 0 outbuf
Cclk clk 0 30f
Cload_out out 0 1f
Cload_outq outq 0 1f
Cload_ck2 ck2 0 1f

* The ring starts from a 30 ps current kick from outb into out, never from outputs held near
* mid-supply, and div2 from a legal state 2 % inside the rails. rshunt gives every node a DC path.
Ikick outb out pwl(0 0 10p 0 20p 200u 40p 200u 50p 0)
.ic v(xdiv2.state)={0.02*vdd} v(xdiv2.a)={0.98*vdd} v(xdiv2.b)={0.98*vdd} v(ck2)={0.02*vdd} v(ck2b)={0.98*vdd}
* The buffer's enable latch starts in its en-low state. Left half open while the ring is stopped,
* it kept the start run's operating point from converging at ss -40 C and ff_cold.
.ic v(xbuf.x)={0.98*vdd} v(xbuf.q)={0.02*vdd}
* The enables' nodesets let the operating point converge at ff_cold, where gmin and source stepping failed
.nodeset v(xbias.vbn)=0.23 v(xbias.vbp)={vdd-0.3} v(bias_en)={vdd} v(vco_en)={vdd}

* In the final run the tail's rise from its operating point kicks nbias through Nmir's gate-drain
* capacitance, and the filter keeps that kick for microseconds. This switch holds nbias at its
* operating point for the first 20 ns, so that the final run sees the filter's DC value.
Snbias xvco.nbias nbhold nbctl 0 swhold
Vnbhold nbhold 0 0
Vnbctl nbctl 0 pwl(0 0 1 0)
.model swhold sw vt=0.5 vh=0.1 ron=1 roff=1e15

.options method=trap rshunt=1e10
.control
let vsup = @vdd[dc]
save out outb outq outqb xvco.nbias

* final frequency: both enables high from the start, nbias held at its DC value through the tail's kick
alter @vbe[pwl] = [ 0 $&vsup 1 $&vsup ]
alter @ven[pwl] = [ 0 $&vsup 1 $&vsup ]
tran 0.5p 1p
let nbias_dc = v(xvco.nbias)[0]
set nbdc = "$&nbias_dc"
destroy all
alter @vnbhold[dc] = $nbdc
alter @vnbctl[pwl] = [ 0 1 20n 1 20.02n 0 ]
tran 0.5p 40n 0 2.5p
let vd = v(out) - v(outb)
let vq = v(outq) - v(outqb)
meas tran fa when vd=0 rise=1 td=20n
meas tran fb when vd=0 rise=33 td=20n
meas tran fq when vq=0 rise=1 td=fa
meas tran nbias_final find v(xvco.nbias) at=39n
let f_final = 32/(fb - fa)
let f_final_ghz = f_final/1e9
let mode = (fq - fa)*f_final
set ffinal = "$&f_final"
print f_final_ghz mode nbias_final
destroy all

* start as the sequencer drives it
alter @vbe[pwl] = [ 0 0 10n 0 10.02n $&vsup ]
alter @ven[pwl] = [ 0 0 2.058u 0 2.05802u $&vsup ]
alter @ikick[pwl] = [ 0 0 2.05803u 0 2.05804u 200u 2.05806u 200u 2.05807u 0 ]
alter @vnbctl[pwl] = [ 0 0 1 0 ]
tran 0.5p 2.83u 0 2.5p
let f_final = $ffinal
let vd = v(out) - v(outb)
meas tran nbias_en find v(xvco.nbias) at=2.058u
meas tran nbias_end find v(xvco.nbias) at=2.824u

* rising edges counted over the first trial's window, 256 to 768 ns after vco_en
let high = vd gt 0
let n = length(high)
let inside = (time[1,n-1] ge 2.314u) * (time[1,n-1] lt 2.826u)
let edges = (high[1,n-1] - high[0,n-2] gt 0.5) * inside
let count = mean(edges)*length(edges)
let count_final = 512n*f_final
let window_dev_pct = 100*(count/count_final - 1)

* 32-cycle frequencies after vco_en (ns)
meas tran ta20 when vd=0 rise=1 td=2.078e-06
meas tran tb20 when vd=0 rise=33 td=2.078e-06
let dev20 = 100*(32/(tb20 - ta20)/f_final - 1)
meas tran ta50 when vd=0 rise=1 td=2.108e-06
meas tran tb50 when vd=0 rise=33 td=2.108e-06
let dev50 = 100*(32/(tb50 - ta50)/f_final - 1)
meas tran ta100 when vd=0 rise=1 td=2.158e-06
meas tran tb100 when vd=0 rise=33 td=2.158e-06
let dev100 = 100*(32/(tb100 - ta100)/f_final - 1)
meas tran ta150 when vd=0 rise=1 td=2.208e-06
meas tran tb150 when vd=0 rise=33 td=2.208e-06
let dev150 = 100*(32/(tb150 - ta150)/f_final - 1)
meas tran ta200 when vd=0 rise=1 td=2.258e-06
meas tran tb200 when vd=0 rise=33 td=2.258e-06
let dev200 = 100*(32/(tb200 - ta200)/f_final - 1)
meas tran ta256 when vd=0 rise=1 td=2.314e-06
meas tran tb256 when vd=0 rise=33 td=2.314e-06
let dev256 = 100*(32/(tb256 - ta256)/f_final - 1)
meas tran ta320 when vd=0 rise=1 td=2.378e-06
meas tran tb320 when vd=0 rise=33 td=2.378e-06
let dev320 = 100*(32/(tb320 - ta320)/f_final - 1)
meas tran ta384 when vd=0 rise=1 td=2.442e-06
meas tran tb384 when vd=0 rise=33 td=2.442e-06
let dev384 = 100*(32/(tb384 - ta384)/f_final - 1)
meas tran ta448 when vd=0 rise=1 td=2.506e-06
meas tran tb448 when vd=0 rise=33 td=2.506e-06
let dev448 = 100*(32/(tb448 - ta448)/f_final - 1)
meas tran ta512 when vd=0 rise=1 td=2.57e-06
meas tran tb512 when vd=0 rise=33 td=2.57e-06
let dev512 = 100*(32/(tb512 - ta512)/f_final - 1)
meas tran ta576 when vd=0 rise=1 td=2.634e-06
meas tran tb576 when vd=0 rise=33 td=2.634e-06
let dev576 = 100*(32/(tb576 - ta576)/f_final - 1)
meas tran ta640 when vd=0 rise=1 td=2.698e-06
meas tran tb640 when vd=0 rise=33 td=2.698e-06
let dev640 = 100*(32/(tb640 - ta640)/f_final - 1)
meas tran ta704 when vd=0 rise=1 td=2.762e-06
meas tran tb704 when vd=0 rise=33 td=2.762e-06
let dev704 = 100*(32/(tb704 - ta704)/f_final - 1)
meas tran ta736 when vd=0 rise=1 td=2.794e-06
meas tran tb736 when vd=0 rise=33 td=2.794e-06
let dev736 = 100*(32/(tb736 - ta736)/f_final - 1)
print count count_final window_dev_pct nbias_en nbias_end
print dev20 dev50 dev100 dev150 dev200 dev256 dev320 dev384 dev448 dev512 dev576 dev640 dev704 dev736

* drift left over the window, and the worst 32-cycle deviation inside it, against half a band step
let drift_pct = dev736 - dev256
let devs = unitvec(9)
let devs[0] = abs(dev256)
let devs[1] = abs(dev320)
let devs[2] = abs(dev384)
let devs[3] = abs(dev448)
let devs[4] = abs(dev512)
let devs[5] = abs(dev576)
let devs[6] = abs(dev640)
let devs[7] = abs(dev704)
let devs[8] = abs(dev736)
let worst_pct = vecmax(devs)
let within = (abs(window_dev_pct) lt 0.7) * (worst_pct lt 0.7)
print drift_pct worst_pct within
.endc
.end
