div2 testbench: division and power over a clock sweep, loaded by div69
* SPDX-License-Identifier: Apache-2.0
.param per=250p
Vsup vdd 0 {vdd}
Vdiv2 vdddiv2 0 {vdd}
Vdiv69 vdddiv69 0 {vdd}

* clock with 20 ps edges through a 3-fin inverter
Vsrc src 0 pulse(0 {vdd} 0 20p 20p {per/2-20p} {per})
Ndrvp ck src vdd vdd pmos_lvt l=20n nfin=3
Ndrvn ck src 0 0 nmos_lvt l=20n nfin=3
Cw_ck ck 0 1f

Xdiv2 ck q qb vdddiv2 0 div2
Cw_q q 0 1f
Cqb qb 0 0.5f

* next stage at N = 16
Vm0 m0s 0 0
Vm1 m1s 0 {vdd}
Rm0 m0s m0 1k
Rm1 m1s m1 1k
Xdiv69 q m0 m1 fb vdddiv69 0 div69
Cw_fb fb 0 5f

* Runs start with uic because the dynamic nodes have no DC operating point. Steps above 3 ps stall the solver at the low end.
.control
let flist = vector(7)
compose flist values 1.5e9 4e9 6e9 9e9 10.5e9 12e9 14e9
let fmax = 0
let failed = 0
let k = 0
while k < length(flist)
  let f = flist[k]
  let p = 1/f
  alterparam per = $&p
  reset
  let dt = p/80
  if dt > 3e-12
    let dt = 3e-12
  end
  let tstop = 36*p
  tran $&dt $&tstop 0 $&dt uic
  let vh = v(vdd)[0]/2
  let ratio = 0
  let swing = 0
  meas tran t5 when v(q)=$&vh rise=5
  meas tran t15 when v(q)=$&vh rise=15
  if t15 > t5
    meas tran qmax max v(q) from=$&t5 to=$&t15
    meas tran qmin min v(q) from=$&t5 to=$&t15
    let ratio = (t15 - t5)/10/p
    let swing = (qmax - qmin)/v(vdd)[0]
  end
  let fghz = f/1e9
  echo "div2_f_ghz = $&fghz"
  echo "div2_ratio = $&ratio"
  echo "div2_swing = $&swing"
  if abs(ratio - 2) < 0.01 & swing > 0.8
    if failed = 0
      let fmax = fghz
    end
  else
    let failed = 1
  end
  if fghz = 4
    meas tran i2 avg i(vdiv2) from=$&t5 to=$&t15
    meas tran i69 avg i(vdiv69) from=$&t5 to=$&t15
    let p2 = -i2*v(vdd)[0]*1e6
    let p69 = -i69*v(vdd)[0]*1e6
    echo "div2_power_4ghz_uw = $&p2"
    echo "div2_next_stage_power_uw = $&p69"
  end
  let k = k + 1
end
echo "div2_fmax_ghz = $&fmax"
.endc
.end
