KAUDRA ra_offset: input-referred offset of the residue amplifier, one sample
* kaudra_core with ideal control (bench_ctrl): the amplifier with its real
* source (the stage-1 array after four trials and the shift) and its real load
* (the stage-2 array). Frames 1 to 4 take rho = 0 and let VR, VCM and the
* bias settle from the operating point (read right after it, the gain came
* out 8.3 or 5.6 with the same devices, by the floating nodes' start);
* frames 5 and 6 take rho = +50 and -50 mV and give the gain; frame 7 takes
* rho = 0. offset_mv = -(OP - ON)/gain at rho = 0, signed,
* referred to the ideal residue: it holds the amplifier's own offset and
* charge injection, and the stage-1 array's share at its mid code (so it reads
* slightly high for the amplifier alone). Run with 30 fixed-seed samples.
.include $ROOT/design/kaudra_core.spice
.include $ROOT/benches/core_ic.spice
.include $ROOT/benches/bench_ctrl.spice

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vrp vrp_s 0 {vrefp}
Rrp vrp_s vrefp {rref}
Vrn vrn_s 0 {vrefn}
Rrn vrn_s vrefn {rref}

* rho = 75 mV - Vin
Vvd vd 0 pwl(0 0.075 460n 0.075 461n {0.075 - 0.050} 560n {0.075 - 0.050}
+ 561n {0.075 + 0.050} 660n {0.075 + 0.050} 661n 0.075)
Bsp vinp_s 0 V = vcm_in + 0.5*v(vd)
Bsn vinn_s 0 V = vcm_in - 0.5*v(vd)
Rsp vinp_s vinp {rsig}
Rsn vinn_s vinn {rsig}

Xctl vddd sample1 tp1 d13 d12 d11 d10 shift ra_rst ra_amp samp2 tp2
+ d24 d23 d22 d21 d20 clk_c1 clk_c2 bench_ctrl b3=1 b2=0 b1=0 b0=0
Xcore vinp vinn vrefp vrefn sample1 tp1 d13 d12 d11 d10 shift ra_rst ra_amp samp2 tp2
+ d24 d23 d22 d21 d20 clk_c1 clk_c2 cmp1 rdy1 cmp2 rdy2 vcm vr vdda 0 kaudra_core

.tran 50p 0.79u
.save v(xcore.op) v(xcore.on)
.control
run
let vo = vector(4)
let n = 1
while n < 4
  let tread = (n + 4) * 100e-9 + 87.45e-9
  meas tran vop find v(xcore.op) at=$&tread
  meas tran von find v(xcore.on) at=$&tread
  let vo[n] = vop - von
  let n = n + 1
end
let g = -(vo[1] - vo[2]) / 0.100
let os = -1000 * vo[3] / g
echo "ra_offset gain estimate $&g"
echo "offset_mv = $&os"
.endc
.end
