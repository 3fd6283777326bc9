KAUDRA ref_sweep: VR and VCM over a sweep of residues
* kaudra_core with ideal control (bench_ctrl), frame 0 the reset. Frame n
* (n = 1..17) samples Vin = 75 mV - rho_n, rho_n = +200 .. -200 mV in 25 mV
* steps. VR is read as the amplifier's reset ends (c6 rising) and as the
* stage-2 top plates open (c7 rising), VCM as the stage-1 top plates open
* (c2 rising); each span is the largest less the smallest over the sweep.
.include $ROOT/design/kaudra_core.spice
.include $ROOT/benches/bench_ctrl.spice

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vrp vrp_s 0 {vrefp}
Rrp vrp_s vrefp {rref}
Vrn vrn_s 0 {vrefn}
Rrn vrn_s vrefn {rref}

* Vin of frame n changes at 60 ns into frame n-1, with a 1 ns edge
Vvd vd 0 pwl(0 {0.075 + 0.200}
+ 160n {0.075 + 0.200} 161n {0.075 + 0.175} 260n {0.075 + 0.175} 261n {0.075 + 0.150}
+ 360n {0.075 + 0.150} 361n {0.075 + 0.125} 460n {0.075 + 0.125} 461n {0.075 + 0.100}
+ 560n {0.075 + 0.100} 561n {0.075 + 0.075} 660n {0.075 + 0.075} 661n {0.075 + 0.050}
+ 760n {0.075 + 0.050} 761n {0.075 + 0.025} 860n {0.075 + 0.025} 861n {0.075 + 0.000}
+ 960n {0.075 + 0.000} 961n {0.075 - 0.025} 1060n {0.075 - 0.025} 1061n {0.075 - 0.050}
+ 1160n {0.075 - 0.050} 1161n {0.075 - 0.075} 1260n {0.075 - 0.075} 1261n {0.075 - 0.100}
+ 1360n {0.075 - 0.100} 1361n {0.075 - 0.125} 1460n {0.075 - 0.125} 1461n {0.075 - 0.150}
+ 1560n {0.075 - 0.150} 1561n {0.075 - 0.175} 1660n {0.075 - 0.175} 1661n {0.075 - 0.200})
Bsp vinp_s 0 V = vcm_in + 0.5*v(vd)
Bsn vinn_s 0 V = vcm_in - 0.5*v(vd)
Rsp vinp_s vinp {rsig}
Rsn vinn_s vinn {rsig}

Xctl vddd sample1 tp1 d13 d12 d11 d10 shift ra_rst ra_amp samp2 tp2
+ d24 d23 d22 d21 d20 clk_c1 clk_c2 rst_n bench_ctrl b3=1 b2=0 b1=0 b0=0
Xcore vinp vinn vrefp vrefn sample1 tp1 d13 d12 d11 d10 shift ra_rst ra_amp samp2 tp2
+ d24 d23 d22 d21 d20 clk_c1 clk_c2 cmp1 rdy1 cmp2 rdy2 rst_n vcm vr vdda 0 kaudra_core

.tran 50p 1.79u
.save v(vr) v(vcm)
.control
run
let lo = 10
let hi = -10
let clo = 10
let chi = -10
let n = 1
while n < 18
  let t6 = n * 100e-9 + 75e-9
  let t7 = n * 100e-9 + 87.5e-9
  let t2 = n * 100e-9 + 25e-9
  meas tran a6 find v(vr) at=$&t6
  meas tran a7 find v(vr) at=$&t7
  meas tran c2 find v(vcm) at=$&t2
  let lo = min(lo, min(a6, a7))
  let hi = max(hi, max(a6, a7))
  let clo = min(clo, c2)
  let chi = max(chi, c2)
  let n = n + 1
end
let vr_span = 1e3 * (hi - lo)
let vcm_span = 1e3 * (chi - clo)
echo "vr_span_mv = $&vr_span"
echo "vcm_span_mv = $&vcm_span"
.endc
.end
