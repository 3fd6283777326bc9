KAUDRA ra_supply: residue shift under a 100 mV supply step during amplification
* kaudra_core with ideal control (bench_ctrl), as in ra_gain. VDDA and VDDD
* step together by +100 mV or -100 mV (tedge edges) 2 ns into the
* amplification (c6) and return 2.5 ns after stage 2 has sampled (c7 rising);
* every step frame follows a reference frame at the same residue.
* Frames: 1 ref, 2 up, 3 ref, 4 down at rho = +100 mV; 5 ref, 6 up, 7 ref,
* 8 down at rho = -100 mV.
* Figure: shift_lsb = the worst |change of (OP - ON)| against the frame before,
* referred to the input through the gain measured between the two residues,
* in LSB of 9.375 mV.
.include $ROOT/design/kaudra_core.spice
.include $ROOT/benches/core_ic.spice
.include $ROOT/benches/bench_ctrl.spice

.param ds = 0.1
Vdda vdda 0 pwl(0 {vdd}
+ 277n {vdd} {277n + tedge} {vdd + ds} 290n {vdd + ds} {290n + tedge} {vdd}
+ 477n {vdd} {477n + tedge} {vdd - ds} 490n {vdd - ds} {490n + tedge} {vdd}
+ 677n {vdd} {677n + tedge} {vdd + ds} 690n {vdd + ds} {690n + tedge} {vdd}
+ 877n {vdd} {877n + tedge} {vdd - ds} 890n {vdd - ds} {890n + tedge} {vdd})
Vddd vddd 0 pwl(0 {vddd}
+ 277n {vddd} {277n + tedge} {vddd + ds} 290n {vddd + ds} {290n + tedge} {vddd}
+ 477n {vddd} {477n + tedge} {vddd - ds} 490n {vddd - ds} {490n + tedge} {vddd}
+ 677n {vddd} {677n + tedge} {vddd + ds} 690n {vddd + ds} {690n + tedge} {vddd}
+ 877n {vddd} {877n + tedge} {vddd - ds} 890n {vddd - ds} {890n + tedge} {vddd})
Vrp vrp_s 0 {vrefp}
Rrp vrp_s vrefp {rref}
Vrn vrn_s 0 {vrefn}
Rrn vrn_s vrefn {rref}

* rho = 75 mV - Vin: +100 mV for frames 0..4, -100 mV for frames 5..8
Vvd vd 0 pwl(0 {0.075 - 0.100} 460n {0.075 - 0.100} 461n {0.075 + 0.100})
Bsp vinp_s 0 V = vcm_in + 0.5*v(vd)
Bsn vinn_s 0 V = vcm_in - 0.5*v(vd)
Rsp vinp_s vinp {rsig}
Rsn vinn_s vinn {rsig}

Xctl vddd sample1 tp1 d13 d12 d11 d10 shift ra_rst ra_amp samp2 tp2
+ d24 d23 d22 d21 d20 clk_c1 clk_c2 bench_ctrl b3=1 b2=0 b1=0 b0=0
Xcore vinp vinn vrefp vrefn sample1 tp1 d13 d12 d11 d10 shift ra_rst ra_amp samp2 tp2
+ d24 d23 d22 d21 d20 clk_c1 clk_c2 cmp1 rdy1 cmp2 rdy2 vcm vr vdda 0 kaudra_core

.tran 50p 0.9u
.save v(xcore.op) v(xcore.on)
.control
run
let vo = vector(9)
let n = 1
while n < 9
  let tread = n * 100e-9 + 87.45e-9
  meas tran vop find v(xcore.op) at=$&tread
  meas tran von find v(xcore.on) at=$&tread
  let vo[n] = vop - von
  let n = n + 1
end
let g = -(vo[1] - vo[5]) / 0.200
let w = abs(vo[2] - vo[1])
if abs(vo[4] - vo[3]) > w
  let w = abs(vo[4] - vo[3])
end
if abs(vo[6] - vo[5]) > w
  let w = abs(vo[6] - vo[5])
end
if abs(vo[8] - vo[7]) > w
  let w = abs(vo[8] - vo[7])
end
let shift = w / g / (2.4 / 256)
echo "ra_supply gain estimate $&g"
echo "shift_lsb = $&shift"
.endc
.end
