KAUDRA ra_gain_rev: interstage gain with the residue swept in the other order
.include $ROOT/design/kaudra_core.spice
.include $ROOT/benches/bench_ctrl.spice

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vrp vrp_s 0 {vrefp}
Rrp vrp_s vrefp {rref}
Vrn vrn_s 0 {vrefn}
Rrn vrn_s vrefn {rref}

* input of frame n, changed 60 ns into frame n-1
Vvd vd 0 pwl(0 {0.075 - (0.200)}
+ 160n {0.075 - (0.200)} 161n {0.075 - (0.175)}
+ 260n {0.075 - (0.175)} 261n {0.075 - (0.150)}
+ 360n {0.075 - (0.150)} 361n {0.075 - (0.125)}
+ 460n {0.075 - (0.125)} 461n {0.075 - (0.100)}
+ 560n {0.075 - (0.100)} 561n {0.075 - (0.075)}
+ 660n {0.075 - (0.075)} 661n {0.075 - (0.050)}
+ 760n {0.075 - (0.050)} 761n {0.075 - (0.025)}
+ 860n {0.075 - (0.025)} 861n {0.075 - (0.000)}
+ 960n {0.075 - (0.000)} 961n {0.075 - (-0.025)}
+ 1060n {0.075 - (-0.025)} 1061n {0.075 - (-0.050)}
+ 1160n {0.075 - (-0.050)} 1161n {0.075 - (-0.075)}
+ 1260n {0.075 - (-0.075)} 1261n {0.075 - (-0.100)}
+ 1360n {0.075 - (-0.100)} 1361n {0.075 - (-0.125)}
+ 1460n {0.075 - (-0.125)} 1461n {0.075 - (-0.150)}
+ 1560n {0.075 - (-0.150)} 1561n {0.075 - (-0.175)}
+ 1660n {0.075 - (-0.175)} 1661n {0.075 - (-0.200)})
Bsp vinp_s 0 V = vcm_in + 0.5*v(vd)
Bsn vinn_s 0 V = vcm_in - 0.5*v(vd)
Rsp vinp_s vinp {rsig}
Rsn vinn_s vinn {rsig}

Xctl vddd sample1 tp1 d13 d12 d11 d10 shift ra_rst ra_amp samp2 tp2
+ d24 d23 d22 d21 d20 clk_c1 clk_c2 rst_n bench_ctrl b3=1 b2=0 b1=0 b0=0
Xcore vinp vinn vrefp vrefn sample1 tp1 d13 d12 d11 d10 shift ra_rst ra_amp samp2 tp2
+ d24 d23 d22 d21 d20 clk_c1 clk_c2 cmp1 rdy1 cmp2 rdy2 rst_n vcm vr vdda 0 kaudra_core

.tran 50p 1.79u
.save v(xcore.op) v(xcore.on) v(vr) v(xcore.xp) v(xcore.xn)
+ v(xcore.xra.rtop) v(xcore.xra.rbot) v(xcore.xra.sp) v(xcore.xra.sn)
.control
run

* each frame read 50 ps before c7 rising, when stage 2 samples
meas tran op0 find v(xcore.op) at=187.45e-9
meas tran on0 find v(xcore.on) at=187.45e-9
meas tran op1 find v(xcore.op) at=287.45e-9
meas tran on1 find v(xcore.on) at=287.45e-9
meas tran op2 find v(xcore.op) at=387.45e-9
meas tran on2 find v(xcore.on) at=387.45e-9
meas tran op3 find v(xcore.op) at=487.45e-9
meas tran on3 find v(xcore.on) at=487.45e-9
meas tran op4 find v(xcore.op) at=587.45e-9
meas tran on4 find v(xcore.on) at=587.45e-9
meas tran op5 find v(xcore.op) at=687.45e-9
meas tran on5 find v(xcore.on) at=687.45e-9
meas tran op6 find v(xcore.op) at=787.45e-9
meas tran on6 find v(xcore.on) at=787.45e-9
meas tran op7 find v(xcore.op) at=887.45e-9
meas tran on7 find v(xcore.on) at=887.45e-9
meas tran op8 find v(xcore.op) at=987.45e-9
meas tran on8 find v(xcore.on) at=987.45e-9
meas tran op9 find v(xcore.op) at=1087.45e-9
meas tran on9 find v(xcore.on) at=1087.45e-9
meas tran op10 find v(xcore.op) at=1187.45e-9
meas tran on10 find v(xcore.on) at=1187.45e-9
meas tran op11 find v(xcore.op) at=1287.45e-9
meas tran on11 find v(xcore.on) at=1287.45e-9
meas tran op12 find v(xcore.op) at=1387.45e-9
meas tran on12 find v(xcore.on) at=1387.45e-9
meas tran op13 find v(xcore.op) at=1487.45e-9
meas tran on13 find v(xcore.on) at=1487.45e-9
meas tran op14 find v(xcore.op) at=1587.45e-9
meas tran on14 find v(xcore.on) at=1587.45e-9
meas tran op15 find v(xcore.op) at=1687.45e-9
meas tran on15 find v(xcore.on) at=1687.45e-9
meas tran op16 find v(xcore.op) at=1787.45e-9
meas tran on16 find v(xcore.on) at=1787.45e-9

* outputs sorted by residue, -200 to +200 mV
let vo0 = op16 - on16
let vo1 = op15 - on15
let vo2 = op14 - on14
let vo3 = op13 - on13
let vo4 = op12 - on12
let vo5 = op11 - on11
let vo6 = op10 - on10
let vo7 = op9 - on9
let vo8 = op8 - on8
let vo9 = op7 - on7
let vo10 = op6 - on6
let vo11 = op5 - on5
let vo12 = op4 - on4
let vo13 = op3 - on3
let vo14 = op2 - on2
let vo15 = op1 - on1
let vo16 = op0 - on0

* least-squares slopes over +-150 mV and +-75 mV
let sy = vo2 + vo3 + vo4 + vo5 + vo6 + vo7 + vo8 + vo9 + vo10 + vo11 + vo12 + vo13 + vo14
let sxy = (-0.150) * vo2 + (-0.125) * vo3 + (-0.100) * vo4 + (-0.075) * vo5 + (-0.050) * vo6 + (-0.025) * vo7 + (0.000) * vo8 + (0.025) * vo9 + (0.050) * vo10 + (0.075) * vo11 + (0.100) * vo12 + (0.125) * vo13 + (0.150) * vo14
let gain = -(13 * sxy - (0.0000) * sy) / (13 * 0.113750 - (0.0000)^2)

echo "gain = $&gain"
.endc
.end
