KAUDRA ra_supply: residue shift under a 100 mV supply step during amplification
.include $ROOT/design/kaudra_core.spice
.include $ROOT/benches/bench_ctrl.spice

.param ds = 0.1
Vdda vdda 0 pwl(0 {vdd}
+ 377n {vdd} {377n + tedge} {vdd + ds} 390n {vdd + ds} {390n + tedge} {vdd}
+ 577n {vdd} {577n + tedge} {vdd - ds} 590n {vdd - ds} {590n + tedge} {vdd}
+ 977n {vdd} {977n + tedge} {vdd + ds} 990n {vdd + ds} {990n + tedge} {vdd}
+ 1177n {vdd} {1177n + tedge} {vdd - ds} 1190n {vdd - ds} {1190n + tedge} {vdd})
Vddd vddd 0 pwl(0 {vddd}
+ 377n {vddd} {377n + tedge} {vddd + ds} 390n {vddd + ds} {390n + tedge} {vddd}
+ 577n {vddd} {577n + tedge} {vddd - ds} 590n {vddd - ds} {590n + tedge} {vddd}
+ 977n {vddd} {977n + tedge} {vddd + ds} 990n {vddd + ds} {990n + tedge} {vddd}
+ 1177n {vddd} {1177n + tedge} {vddd - ds} 1190n {vddd - ds} {1190n + tedge} {vddd})
Vrp vrp_s 0 {vrefp}
Rrp vrp_s vrefp {rref}
Vrn vrn_s 0 {vrefn}
Rrn vrn_s vrefn {rref}

* rho = 75 mV - Vin: +100 mV for frames 1..6, -100 mV for frames 7..12
Vvd vd 0 pwl(0 {0.075 - 0.100} 660n {0.075 - 0.100} 661n {0.075 + 0.100})
Bsp vinp_s 0 V = vcm_in + 0.5*v(vd)
Bsn vinn_s 0 V = vcm_in - 0.5*v(vd)
Rsp vinp_s vinp {rsig}
Rsn vinn_s vinn {rsig}

Xctl vddd sample1 tp1 d13 d12 d11 d10 shift ra_rst ra_amp samp2 tp2
+ d24 d23 d22 d21 d20 clk_c1 clk_c2 rst_n bench_ctrl b3=1 b2=0 b1=0 b0=0
Xcore vinp vinn vrefp vrefn sample1 tp1 d13 d12 d11 d10 shift ra_rst ra_amp samp2 tp2
+ d24 d23 d22 d21 d20 clk_c1 clk_c2 cmp1 rdy1 cmp2 rdy2 rst_n vcm vr vdda 0 kaudra_core

.tran 50p 1.29u
.save v(xcore.op) v(xcore.on)
.control
run
let vo = vector(13)
let n = 1
while n < 13
  let tread = n * 100e-9 + 87.45e-9
  meas tran vop find v(xcore.op) at=$&tread
  meas tran von find v(xcore.on) at=$&tread
  let vo[n] = vop - von
  let n = n + 1
end
let g = -(vo[1] - vo[7]) / 0.200
let lsb = 2.4 / 256
let w = 0
compose steps values 3 4 5 6 9 10 11 12
let k = 0
while k < 8
  let m = steps[k]
  let r = 1
  if m > 6
    let r = 7
  end
  let d = abs(vo[m] - vo[r])
  if d > w
    let w = d
  end
  let k = k + 1
end
let shift = w / g / lsb
let drift = max(abs(vo[2] - vo[1]), abs(vo[8] - vo[7])) / g / lsb
echo "gain_estimate = $&g"
echo "ref_drift_lsb = $&drift"
echo "shift_lsb = $&shift"
.endc
.end
