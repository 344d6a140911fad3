outbuf testbench: driven like the ring's outq, duty, delay and power into 30 fF, stop and start, enable toggled at random phases
* SPDX-License-Identifier: Apache-2.0
.param per=250p vlow=0.29 enlevel=1
Vsup vdd 0 {vdd}
Vbuf vddbuf 0 {vdd}

* The ring's outq swings from its tail voltage (vlow, 0.18 to 0.29 V over the corners) to vdd,
* with 20-80 % edges of about 9 % of a period, rise a little slower than fall. Its node is a
* large capacitance behind the stage devices, so 200 ohm stands for it here.
Vsrc src 0 pulse({vlow} {vdd} {per/4} {0.155*per} {0.14*per} {per/2-0.1475*per} {per})
Rsrc src in 200
Cin in 0 1f
Ven ens 0 {enlevel*vdd}
Ren ens en 1k

Xbuf in en out vddbuf 0 outbuf
Cload out 0 30f

* enable toggled at fixed pseudo-random phases against 4 GHz (uniform 2 to 4 ns apart, seed 1), through 1 kOhm
* as from the reference-domain logic; it ends low so that every pulse on gout is complete
Vgsrc gsrc 0 pulse(0.29 {vdd} 62.5p 39p 35p 88p 250p)
Rgsrc gsrc gin 200
Cgin gin 0 1f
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

* the ring stopped with outq near vdd and en low, then started at 10 ns
Vssrc ssrc 0 pulse({vdd} 0.29 10n 35p 39p 88p 250p)
Rssrc ssrc sin 200
Csin sin 0 1f
Xstart sin 0 sout vdds 0 outbuf
Vdds vdds 0 {vdd}
Csload sout 0 30f

* Runs start with uic. With en low the latch's stacked devices sit at zero drain-source voltage,
* which left the operating point singular at ss -40 C 0.665 V, with rshunt as well.
.control
let failures = 0
let flist = vector(4)
compose flist values 3e9 4e9 4.5e9 6.5e9
let lowlist = vector(2)
compose lowlist values 0.18 0.29
let dutymin = 100
let dutymax = 0
let k = 0
while k < length(flist)
  let j = 0
  while j < length(lowlist)
    let f = flist[k]
    let p = 1/f
    let low = lowlist[j]
    alterparam per = $&p
    alterparam vlow = $&low
    reset
    let dt = p/100
    let tstop = 8n + 7*p
    tran $&dt $&tstop 0 $&dt uic
    let vh = v(vdd)[0]/2
    let vmid = (low + v(vdd)[0])/2
    let tfrom = 8n
    * duty of the settled receiver, and its drift over the next four periods
    meas tran tr1 when v(out)=$&vh rise=1 td=$&tfrom
    meas tran tf1 when v(out)=$&vh fall=1 td=$&tr1
    meas tran tr2 when v(out)=$&vh rise=1 td=$&tf1
    let tlater = tr1 + 4*p
    meas tran tr3 when v(out)=$&vh rise=1 td=$&tlater
    meas tran tf3 when v(out)=$&vh fall=1 td=$&tr3
    meas tran tr4 when v(out)=$&vh rise=1 td=$&tf3
    meas tran tin when v(in)=$&vmid rise=1 td=$&tfrom
    meas tran tout when v(out)=$&vh rise=1 td=$&tin
    meas tran ibuf avg i(vbuf) from=$&tfrom to=$&tstop
    meas tran outmax max v(out) from=$&tfrom to=$&tstop
    meas tran outmin min v(out) from=$&tfrom to=$&tstop
    let duty = 100*(tf1 - tr1)/(tr2 - tr1)
    let drift = 100*(tf3 - tr3)/(tr4 - tr3) - duty
    let fghz = f/1e9
    let swing = (outmax - outmin)/v(vdd)[0]
    echo "outbuf_f_ghz = $&fghz"
    echo "outbuf_low_v = $&low"
    echo "outbuf_duty_pct = $&duty"
    echo "outbuf_duty_drift_pct = $&drift"
    echo "outbuf_swing = $&swing"
    if fghz = 4
      let delay_ps = (tout - tin)*1e12
      let power_uw = -ibuf*v(vdd)[0]*1e6
      echo "outbuf_delay_ps = $&delay_ps"
      echo "outbuf_power_4ghz_uw = $&power_uw"
    end
    if duty < 45 | duty > 55 | swing < 0.9 | abs(drift) > 0.5
      echo "Error: outbuf duty $&duty %, swing $&swing or drift $&drift % at $&fghz GHz from $&low V"
      let failures = failures + 1
    end
    if duty < dutymin
      let dutymin = duty
    end
    if duty > dutymax
      let dutymax = duty
    end
    let j = j + 1
  end
  let k = k + 1
end
echo "outbuf_duty_min_pct = $&dutymin"
echo "outbuf_duty_max_pct = $&dutymax"

* disabled: out held low
alterparam enlevel = 0
alterparam per = 250p
alterparam vlow = 0.29
reset
tran 2.5p 14n 0 2.5p uic
meas tran offmax max v(out) from=2n to=14n
meas tran ioff avg i(vbuf) from=10n to=14n
let off_mv = offmax*1e3
let off_uw = -ioff*v(vdd)[0]*1e6
echo "outbuf_disabled_max_mv = $&off_mv"
echo "outbuf_disabled_power_uw = $&off_uw"
if offmax > 0.1*v(vdd)[0]
  echo "Error: outbuf disabled output reaches $&off_mv mV"
  let failures = failures + 1
end

* Stopped, then started at 10 ns, with en low. The uic start leaves the latch holding q high with ck
* near vdd, and while stopped ck settles at mid-rail, where en must still be written. From 8 ns:
* cin biased at the threshold, no pulse on sout, and ck at full swing within 3.5 ns of the start.
let vs = v(vdds)[0]
meas tran stopmax max v(sout) from=8n to=14n
meas tran istop avg i(vdds) from=9n to=10n
meas tran cin_stop find v(xstart.cin) at=9.9n
meas tran rn_stop find v(xstart.rn) at=9.9n
meas tran ckmin min v(xstart.ck) from=13.5n to=14n
meas tran ckmax max v(xstart.ck) from=13.5n to=14n
let stop_mv = stopmax*1e3
let stop_uw = -istop*vs*1e6
let ck_swing = (ckmax - ckmin)/vs
echo "outbuf_stopped_cin_v = $&cin_stop"
echo "outbuf_stopped_rn_v = $&rn_stop"
echo "outbuf_stopped_power_uw = $&stop_uw"
echo "outbuf_start_max_mv = $&stop_mv"
echo "outbuf_start_ck_swing = $&ck_swing"
if stopmax > 0.1*vs | abs(cin_stop - rn_stop) > 0.01 | ck_swing < 0.9
  echo "Error: outbuf stop and start: sout $&stop_mv mV, cin $&cin_stop V, rn $&rn_stop V, ck swing $&ck_swing"
  let failures = failures + 1
end

* enable toggles: pulses counted at 20, 50 and 80 % of vdd, so a runt shows as a count difference,
* from 1 ns on, after the uic start has settled (en first rises at 6 ns)
alterparam enlevel = 1
reset
tran 2.5p 76n 0 2.5p uic
let vs = v(vddg)[0]
let vo = v(gout)
let settled = time gt 1n
let npts = length(vo)
let level = 0.2*vs
let up = (vo gt level)*settled
let rise20 = mean(up[1,npts-1] gt up[0,npts-2])*(npts-1)
let level = 0.5*vs
let up = (vo gt level)*settled
let rise50 = mean(up[1,npts-1] gt up[0,npts-2])*(npts-1)
let level = 0.8*vs
let up = (vo gt level)*settled
let rise80 = mean(up[1,npts-1] gt up[0,npts-2])*(npts-1)
let runts = rise20 - rise80
let vh = 0.5*vs
let narrow = 1
let total = 0
let k = 1
while k <= rise50
  meas tran tr when v(gout)=$&vh rise=$&k td=1n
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
if rise50 < 100 | runts <> 0 | gate_narrowest_ps < 112.5 | gate_duty_pct < 45 | gate_duty_pct > 55
  echo "Error: outbuf gate: $&gate_pulses pulses, $&runts runts, narrowest $&gate_narrowest_ps ps"
  let failures = failures + 1
end
echo "outbuf_failures = $&failures"
.endc
.end
