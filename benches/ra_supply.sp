KAUDRA ra_supply: residue shift under a 100 mV supply step during amplification
* kaudra_core with ideal control (bench_ctrl), as in ra_gain. VDDA and VDDD
* step together by +100 mV or -100 mV (tedge edges) 2 ns into the
* amplification (c6) and return 2.5 ns after stage 2 has sampled (c7 rising);
* each step frame sits between two reference frames at the same residue.
* Frames: 1..4 settle at rho = +100 mV (VR, VCM and the bias settle from the
* operating point), 5 ref, 6 up, 7 ref, 8 down, 9 ref; 10, 11 settle at
* rho = -100 mV, 12 ref, 13 up, 14 ref, 15 down, 16 ref.
* Figure: shift_lsb = the worst |change of (OP - ON)| of a step frame against
* the mean of the frames before and after it (so the slow settling of VR
* does not count as a shift), referred to the input through the gain
* measured between the two residues, in LSB of 9.375 mV. Compared with the
* frame before only, and read from frame 1, the figure moved from 0.35 to
* 1.42 LSB at tt with the floating nodes' start alone.
.include $ROOT/design/kaudra_core.spice
.include $ROOT/benches/core_ic.spice
.include $ROOT/benches/bench_ctrl.spice

.param ds = 0.1
Vdda vdda 0 pwl(0 {vdd}
+ 677n {vdd} {677n + tedge} {vdd + ds} 690n {vdd + ds} {690n + tedge} {vdd}
+ 877n {vdd} {877n + tedge} {vdd - ds} 890n {vdd - ds} {890n + tedge} {vdd}
+ 1377n {vdd} {1377n + tedge} {vdd + ds} 1390n {vdd + ds} {1390n + tedge} {vdd}
+ 1577n {vdd} {1577n + tedge} {vdd - ds} 1590n {vdd - ds} {1590n + tedge} {vdd})
Vddd vddd 0 pwl(0 {vddd}
+ 677n {vddd} {677n + tedge} {vddd + ds} 690n {vddd + ds} {690n + tedge} {vddd}
+ 877n {vddd} {877n + tedge} {vddd - ds} 890n {vddd - ds} {890n + tedge} {vddd}
+ 1377n {vddd} {1377n + tedge} {vddd + ds} 1390n {vddd + ds} {1390n + tedge} {vddd}
+ 1577n {vddd} {1577n + tedge} {vddd - ds} 1590n {vddd - ds} {1590n + tedge} {vddd})
Vrp vrp_s 0 {vrefp}
Rrp vrp_s vrefp {rref}
Vrn vrn_s 0 {vrefn}
Rrn vrn_s vrefn {rref}

* rho = 75 mV - Vin: +100 mV for frames 0..9, -100 mV for frames 10..16
Vvd vd 0 pwl(0 {0.075 - 0.100} 960n {0.075 - 0.100} 961n {0.075 + 0.100})
Bsp vinp_s 0 V = vcm_in + 0.5*v(vd)
Bsn vinn_s 0 V = vcm_in - 0.5*v(vd)
Rsp vinp_s vinp {rsig}
Rsn vinn_s vinn {rsig}

Xctl vddd sample1 tp1 d13 d12 d11 d10 shift ra_rst ra_amp samp2 tp2
+ d24 d23 d22 d21 d20 clk_c1 clk_c2 bench_ctrl b3=1 b2=0 b1=0 b0=0
Xcore vinp vinn vrefp vrefn sample1 tp1 d13 d12 d11 d10 shift ra_rst ra_amp samp2 tp2
+ d24 d23 d22 d21 d20 clk_c1 clk_c2 cmp1 rdy1 cmp2 rdy2 vcm vr vdda 0 kaudra_core

.tran 50p 1.69u
.save v(xcore.op) v(xcore.on)
.control
run
let vo = vector(17)
let n = 1
while n < 17
  let tread = n * 100e-9 + 87.45e-9
  meas tran vop find v(xcore.op) at=$&tread
  meas tran von find v(xcore.on) at=$&tread
  let vo[n] = vop - von
  let n = n + 1
end
let g = -(vo[5] - vo[12]) / 0.200
let w = 0
compose steps values 6 8 13 15
let k = 0
while k < 4
  let m = steps[k]
  let d = abs(vo[m] - 0.5 * (vo[m - 1] + vo[m + 1]))
  if d > w
    let w = d
  end
  let k = k + 1
end
let shift = w / g / (2.4 / 256)
echo "ra_supply gain estimate $&g"
echo "shift_lsb = $&shift"
.endc
.end
