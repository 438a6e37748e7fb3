* comparator: input offset by a binary search, resolve time at 1 mV overdrive
.param lp_cm=0.55
.include cir/comparator.spice

vdd vdd 0 {vdd}

* filter output stand-in: 400 kOhm a side, 3.8 pF across and 0.5 pF a side
vsp srcp 0 dc {lp_cm}
vsn srcn 0 dc {lp_cm}
xrp srcp lp_p 0 rppd w=0.5u l=770u
xrn srcn lp_n 0 rppd w=0.5u l=770u
xcd lp_p lp_n cap_cmim w=50.3u l=50.3u
xcp lp_p 0 cap_cmim w=18.3u l=18.3u
xcn lp_n 0 cap_cmim w=18.3u l=18.3u

* strobe at 100 ns for 250 ns; cmp is read 250 ns after it falls
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n 249n 1u)
rclk clk_src cmp_clk 200

xdut lp_p lp_n cmp_clk cmp vdd 0 comparator

.csparam half={vdd/2}
.csparam cm={lp_cm}
.save v(cmp) v(cmp_clk) v(lp_p) v(lp_n) v(xdut.outp) v(xdut.outn) i(vdd)

.control
* Each trial starts from its own operating point, so lp is settled at the
* trial's input and no kickback carries over from the trial before.
let lo = -10e-3
let hi = 10e-3
repeat 14
  let mid = (lo + hi) / 2
  let vp = cm + mid / 2
  let vn = cm - mid / 2
  alter vsp dc = $&vp
  alter vsn dc = $&vn
  tran 0.2n 610n
  meas tran decision find v(cmp) at=601n
  if decision gt half
    let hi = mid
  else
    let lo = mid
  end
  destroy all
end
let vos_mv = (lo + hi) / 2 * 1e3
echo "vos_mv = $&vos_mv"

* 1 mV beyond the threshold on each side; a wrong decision counts as 1000 ns.
* kick_uv is the largest move of v(lp_p, lp_n) from its input during the trial.
let t_resolve_ns = 0
let kick_uv = 0
let idd_ua = 0
foreach side 1 -1
  let vin = vos_mv * 1e-3 + $side * 1e-3
  let vp = cm + vin / 2
  let vn = cm - vin / 2
  alter vsp dc = $&vp
  alter vsn dc = $&vn
  tran 0.05n 610n
  meas tran tclk when v(cmp_clk) = half rise=1
  let split = abs(v(xdut.outp) - v(xdut.outn))
  meas tran tsplit when split = half rise=1
  meas tran decision find v(cmp) at=601n
  let delay = (tsplit - tclk) * 1e9
  let correct = ($side gt 0 and decision gt half) or ($side lt 0 and decision lt half)
  if correct = 0
    let delay = 1000
  end
  if delay gt t_resolve_ns
    let t_resolve_ns = delay
  end
  let kick = abs(v(lp_p) - v(lp_n) - vin) * 1e6
  meas tran kickmax max kick from=90n to=610n
  if kickmax gt kick_uv
    let kick_uv = kickmax
  end
  meas tran idle avg i(vdd) from=50n to=100n
  let idd_ua = -idle * 1e6
  destroy all
end
echo "t_resolve_ns = $&t_resolve_ns"
echo "kick_uv = $&kick_uv"
echo "idd_ua = $&idd_ua"
.endc
.end
