outbuf testbench: duty, delay and power into 30 fF, and the enable toggled at random phases
.param per=154p enlevel=1
Vsup vdd 0 {vdd}
Vbuf vddbuf 0 {vdd}

* 50 % clock with 25 ps edges through 500 ohm
Vsrc src 0 pulse(0 {vdd} {per/4} 25p 25p {per/2-25p} {per})
Rsrc src in 500
Ven ens 0 {enlevel*vdd}
Ren ens en 1k

Xbuf in en out vddbuf 0 outbuf
Cload out 0 30f

* enable toggled at fixed pseudo-random phases against 4 GHz (uniform 2 to 4 ns apart, seed 1), through 1 kOhm
* as from the reference-domain logic; it ends low so that every pulse on gout is complete
Vgsrc gsrc 0 pulse(0 {vdd} 62.5p 25p 25p 100p 250p)
Rgsrc gsrc gin 500
Vgen gens 0 pwl(0 0 6024p 0 6044p {vdd} 9925p {vdd} 9945p 0 12213p 0 12233p {vdd} 16110p {vdd}
+ 16130p 0 18734p 0 18754p {vdd} 21581p {vdd} 21601p 0 25236p 0 25256p {vdd} 28054p {vdd} 28074p 0
+ 31153p 0 31173p {vdd} 33209p {vdd} 33229p 0 36716p 0 36736p {vdd} 39792p {vdd} 39812p 0 42451p 0
+ 42471p {vdd} 46028p {vdd} 46048p 0 48635p 0 48655p {vdd} 51542p {vdd} 51562p 0 53810p 0
+ 53830p {vdd} 56616p {vdd} 56636p 0 59023p 0 59043p {vdd} 61547p {vdd} 61567p 0 65048p 0
+ 65068p {vdd} 67609p {vdd} 67629p 0 70579p 0 70599p {vdd} 74541p {vdd} 74561p 0)
Rgen gens gen 1k
Vgbuf vddg 0 {vdd}
Xgate gin gen gout vddg 0 outbuf
Cgload gout 0 30f

.control
let flist = vector(3)
compose flist values 3e9 4e9 6.5e9
let dutymin = 100
let dutymax = 0
let k = 0
while k < length(flist)
  let f = flist[k]
  let p = 1/f
  alterparam per = $&p
  reset
  let dt = p/100
  let tstop = 20*p
  tran $&dt $&tstop 0 $&dt uic
  let vh = v(vdd)[0]/2
  let tfrom = 10*p
  meas tran tr1 when v(out)=$&vh rise=8
  meas tran tf1 when v(out)=$&vh fall=8
  meas tran tr2 when v(out)=$&vh rise=9
  meas tran tin when v(in)=$&vh rise=8
  meas tran tout when v(out)=$&vh td=$&tin rise=1
  meas tran ibuf avg i(vbuf) from=$&tfrom to=$&tstop
  meas tran outmax max v(out) from=$&tfrom to=$&tstop
  meas tran outmin min v(out) from=$&tfrom to=$&tstop
  if tf1 > tr1
    let duty = (tf1 - tr1)/(tr2 - tr1)
  else
    let duty = 1 - (tr1 - tf1)/(tr2 - tr1)
  end
  let fghz = f/1e9
  let duty = duty*100
  let swing = (outmax - outmin)/v(vdd)[0]
  echo "outbuf_f_ghz = $&fghz"
  echo "outbuf_duty_pct = $&duty"
  echo "outbuf_swing = $&swing"
  if fghz = 4
    let delay_ps = (tout - tin)*1e12
    let power_uw = -ibuf*v(vdd)[0]*1e6
    echo "outbuf_delay_ps = $&delay_ps"
    echo "outbuf_power_4ghz_uw = $&power_uw"
  end
  if duty < dutymin
    let dutymin = duty
  end
  if duty > dutymax
    let dutymax = duty
  end
  let k = k + 1
end
echo "outbuf_duty_min_pct = $&dutymin"
echo "outbuf_duty_max_pct = $&dutymax"

* disabled: out held low
alterparam enlevel = 0
alterparam per = 154p
reset
tran 1.5p 3n 0 1.5p uic
meas tran offmax max v(out) from=1n to=3n
meas tran ioff avg i(vbuf) from=1n to=3n
let off_mv = offmax*1e3
let off_uw = -ioff*v(vdd)[0]*1e6
echo "outbuf_disabled_max_mv = $&off_mv"
echo "outbuf_disabled_power_uw = $&off_uw"

* enable toggles: pulses counted at 20, 50 and 80 % of vdd, so a runt shows as a count difference
alterparam enlevel = 1
reset
tran 2.5p 76n 0 2.5p uic
let vs = v(vddg)[0]
let vo = v(gout)
let npts = length(vo)
let level = 0.2*vs
let up = vo gt level
let rise20 = mean(up[1,npts-1] gt up[0,npts-2])*(npts-1)
let level = 0.5*vs
let up = vo gt level
let rise50 = mean(up[1,npts-1] gt up[0,npts-2])*(npts-1)
let level = 0.8*vs
let up = vo gt level
let rise80 = mean(up[1,npts-1] gt up[0,npts-2])*(npts-1)
let runts = rise20 - rise80
let vh = 0.5*vs
let narrow = 1
let total = 0
let k = 1
while k <= rise50
  meas tran tr when v(gout)=$&vh rise=$&k
  meas tran tf when v(gout)=$&vh fall=1 td=$&tr
  let width = tf - tr
  let total = total + width
  if width < narrow
    let narrow = width
  end
  let k = k + 1
end
let gate_pulses = rise50
let gate_narrowest_ps = narrow*1e12
let gate_duty_pct = 100*total/rise50/250e-12
echo "outbuf_gate_pulses = $&gate_pulses"
echo "outbuf_gate_runts = $&runts"
echo "outbuf_gate_narrowest_ps = $&gate_narrowest_ps"
echo "outbuf_gate_duty_pct = $&gate_duty_pct"
.endc
.end
