KAUDRA ra_gain: interstage gain and linear range of the residue amplifier
* kaudra_core with ideal control (bench_ctrl): stage 1 samples the input,
* runs four real trials towards D1 = 8 (trial level 0 V) and shifts by half
* an LSB1, so the ideal residue is rho = 75 mV - Vin. The residue amplifier
* puts -8 rho on the stage-2 bottom plates. Frame n (n = 1..17) samples
* Vin = 75 mV - rho_n, rho_n = -200 .. +200 mV in 25 mV steps; (OP - ON) is
* read 50 ps before c7 rising, when stage 2 samples it.
* Figures: gain = -slope of (OP - ON) against rho, least squares over
* |rho| <= 150 mV; linear_range_mv = the least |rho| on either side where the
* incremental gain of a 25 mV step first leaves 1% of the gain at the centre
* (the outer end of the last good step); out_cm_mv = output common mode shift
* from VR at the sample, worst over the sweep.
.include $ROOT/design/kaudra_core.spice
.include $ROOT/benches/core_ic.spice
.include $ROOT/benches/bench_ctrl.spice

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vrp vrp_s 0 {vrefp}
Rrp vrp_s vrefp {rref}
Vrn vrn_s 0 {vrefn}
Rrn vrn_s vrefn {rref}

* Vin of frame n changes at 60 ns into frame n-1, with a 1 ns edge
.param r0 = 0.025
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
+ d24 d23 d22 d21 d20 clk_c1 clk_c2 bench_ctrl b3=1 b2=0 b1=0 b0=0
Xcore vinp vinn vrefp vrefn sample1 tp1 d13 d12 d11 d10 shift ra_rst ra_amp samp2 tp2
+ d24 d23 d22 d21 d20 clk_c1 clk_c2 cmp1 rdy1 cmp2 rdy2 vcm vr vdda 0 kaudra_core

.tran 50p 1.79u
.save v(xcore.op) v(xcore.on) v(vr)
.control
run
let np = 17
let rho = vector(np)
let vo = vector(np)
let cm = vector(np)
let k = 0
while k < np
  let n = k + 1
  let tread = n * 100e-9 + 87.45e-9
  meas tran vop find v(xcore.op) at=$&tread
  meas tran von find v(xcore.on) at=$&tread
  meas tran vvr find v(vr) at=$&tread
  let rho[k] = -0.200 + 0.025 * k
  let vo[k] = vop - von
  let cm[k] = 0.5 * (vop + von) - vvr
  let k = k + 1
end
* least squares over the 13 points with |rho| <= 150 mV (k = 2 .. 14)
let sx = 0
let sy = 0
let sxy = 0
let sxx = 0
let k = 2
while k < 15
  let sx = sx + rho[k]
  let sy = sy + vo[k]
  let sxy = sxy + rho[k] * vo[k]
  let sxx = sxx + rho[k] * rho[k]
  let k = k + 1
end
let gain = -(13 * sxy - sx * sy) / (13 * sxx - sx * sx)
* incremental gains of the 16 steps; the centre is steps 7 and 8 (-25..0..25 mV)
let gc = -(vo[9] - vo[7]) / 0.050
let up = 0
let k = 8
let ok = 1
while k < 16
  let gi = -(vo[k+1] - vo[k]) / 0.025
  if abs(gi / gc - 1) > 0.01
    let ok = 0
  end
  if ok > 0
    let up = rho[k+1]
  end
  let k = k + 1
end
let dn = 0
let k = 7
let ok = 1
while k >= 0
  let gi = -(vo[k+1] - vo[k]) / 0.025
  if abs(gi / gc - 1) > 0.01
    let ok = 0
  end
  if ok > 0
    let dn = -rho[k]
  end
  let k = k - 1
end
let lr = 1000 * up
if dn < up
  let lr = 1000 * dn
end
let cmw = 1000 * vecmax(abs(cm))
echo "gain = $&gain"
echo "linear_range_mv = $&lr"
echo "out_cm_mv = $&cmw"
.endc
.end
