div69 testbench: all four ratios over a clock sweep, each run from a different power-up state
* SPDX-License-Identifier: Apache-2.0
.param per=500p m0v=0 m1v=0 sa=0 sb=0 sc=0 sd=0
Vsup vdd 0 {vdd}
Vdiv vdddiv 0 {vdd}

* clock with 20 ps edges through a 3-fin inverter
Vsrc src 0 pulse(0 {vdd} 0 20p 20p {per/2-20p} {per})
Ndrvp ck src vdd vdd pmos_lvt l=20n nfin=3
Ndrvn ck src 0 0 nmos_lvt l=20n nfin=3
Cw_ck ck 0 1f

* static ratio select
Vm0 m0s 0 {m0v*vdd}
Vm1 m1s 0 {m1v*vdd}
Rm0 m0s m0 1k
Rm1 m1s m1 1k

Xdiv ck m0 m1 fb vdddiv 0 div69

* detector input and feedback wire
Cw_fb fb 0 5f
Cpfd fb 0 0.5f

* power-up state of the prescaler (a, b) and counter (c, d) flops
* Every run starts with uic from these values, because the dynamic nodes have no DC operating point.
.ic v(xdiv.a)={sa*vdd} v(xdiv.bb)={(1-sb)*vdd} v(xdiv.b)={sb*vdd}
.ic v(xdiv.c)={sc*vdd} v(xdiv.db)={(1-sd)*vdd} v(xdiv.d)={sd*vdd}

.control
let flist = vector(4)
compose flist values 2e9 4.5e9 7e9 9e9
* states as a*8 + b*4 + c*2 + d: 1111, 1100, 0011 and 0110
let slist = vector(4)
compose slist values 15 12 3 6
let failed = vector(4)*0
let mode = 0
while mode < 4
  let m0 = mode - 2*floor(mode/2)
  let m1 = floor(mode/2)
  let nexp = 6 + m0 + 2*m1
  alterparam m0v = $&m0
  alterparam m1v = $&m1
  let k = 0
  while k < length(flist)
    let s = slist[(mode + k) - 4*floor((mode + k)/4)]
    let sa = floor(s/8)
    let sb = floor(s/4) - 2*sa
    let sc = floor(s/2) - 4*sa - 2*sb
    let sd = s - 2*floor(s/2)
    alterparam sa = $&sa
    alterparam sb = $&sb
    alterparam sc = $&sc
    alterparam sd = $&sd
    let f = flist[k]
    let p = 1/f
    alterparam per = $&p
    reset
    let dt = p/80
    if dt > 3e-12
      let dt = 3e-12
    end
    let tstop = (8*nexp + 4)*p
    tran $&dt $&tstop 0 $&dt uic
    let vh = v(vdd)[0]/2
    let va = v(xdiv.a)[0]
    let vb = v(xdiv.b)[0]
    let vc = v(xdiv.c)[0]
    let vd = v(xdiv.d)[0]
    let seen = 8*(va gt vh) + 4*(vb gt vh) + 2*(vc gt vh) + (vd gt vh)

    * five single output periods after the first edge
    let edges = vector(6)*0
    let j = 0
    while j < 6
      let r = j + 2
      meas tran tedge when v(fb)=$&vh rise=$&r
      if tedge > 0
        let edges[j] = tedge
      end
      let tedge = 0
      let j = j + 1
    end
    let spread = 0
    let worst = 0
    let j = 0
    while j < 5
      let period = (edges[j+1] - edges[j])/p
      if abs(period - nexp) > worst
        let worst = abs(period - nexp)
      end
      let j = j + 1
    end
    let ratio = (edges[5] - edges[0])/5/p
    if edges[0] = 0
      let ratio = 0
      let worst = nexp
    end
    let fghz = f/1e9
    echo "div69_n = $&nexp"
    echo "div69_f_ghz = $&fghz"
    echo "div69_start_state = $&s"
    echo "div69_start_state_seen = $&seen"
    echo "div69_ratio = $&ratio"
    echo "div69_worst_period_error = $&worst"
    if worst > 0.01
      let failed[k] = 1
    end
    if fghz = 2
      echo "div69_ratio_n$&nexp = $&ratio"
      if nexp = 8
        let tfirst = edges[0]
        let tlast = edges[5]
        meas tran idiv avg i(vdiv) from=$&tfirst to=$&tlast
        let pw = -idiv*v(vdd)[0]*1e6
        echo "div69_power_n16_uw = $&pw"
      end
    end
    let k = k + 1
  end
  let mode = mode + 1
end

* highest grid frequency below which every ratio divides correctly
let fmax = 0
let k = 0
while k < length(flist)
  if failed[k] > 0
    break
  end
  let fmax = flist[k]/1e9
  let k = k + 1
end
echo "div69_fmax_ghz = $&fmax"
.endc
.end
