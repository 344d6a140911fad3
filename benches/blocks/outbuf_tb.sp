outbuf testbench: duty, delay and power into 30 fF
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
.endc
.end
