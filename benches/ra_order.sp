KAUDRA ra_order: interstage gain with the residue swept up, then down
.include $ROOT/design/kaudra_core.spice
.include $ROOT/benches/bench_ctrl.spice

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vrp vrp_s 0 {vrefp}
Rrp vrp_s vrefp {rref}
Vrn vrn_s 0 {vrefn}
Rrn vrn_s vrefn {rref}

* residue -200 to +200 mV, then back; each input changes 60 ns into the frame before
Vvd vd 0 pwl(0 {0.075 - (-0.200)}
+ 160n {0.075 - (-0.200)} 161n {0.075 - (-0.175)}
+ 260n {0.075 - (-0.175)} 261n {0.075 - (-0.150)}
+ 360n {0.075 - (-0.150)} 361n {0.075 - (-0.125)}
+ 460n {0.075 - (-0.125)} 461n {0.075 - (-0.100)}
+ 560n {0.075 - (-0.100)} 561n {0.075 - (-0.075)}
+ 660n {0.075 - (-0.075)} 661n {0.075 - (-0.050)}
+ 760n {0.075 - (-0.050)} 761n {0.075 - (-0.025)}
+ 860n {0.075 - (-0.025)} 861n {0.075 - (0.000)}
+ 960n {0.075 - (0.000)} 961n {0.075 - (0.025)}
+ 1060n {0.075 - (0.025)} 1061n {0.075 - (0.050)}
+ 1160n {0.075 - (0.050)} 1161n {0.075 - (0.075)}
+ 1260n {0.075 - (0.075)} 1261n {0.075 - (0.100)}
+ 1360n {0.075 - (0.100)} 1361n {0.075 - (0.125)}
+ 1460n {0.075 - (0.125)} 1461n {0.075 - (0.150)}
+ 1560n {0.075 - (0.150)} 1561n {0.075 - (0.175)}
+ 1660n {0.075 - (0.175)} 1661n {0.075 - (0.200)}
+ 1760n {0.075 - (0.200)} 1761n {0.075 - (0.200)}
+ 1860n {0.075 - (0.200)} 1861n {0.075 - (0.175)}
+ 1960n {0.075 - (0.175)} 1961n {0.075 - (0.150)}
+ 2060n {0.075 - (0.150)} 2061n {0.075 - (0.125)}
+ 2160n {0.075 - (0.125)} 2161n {0.075 - (0.100)}
+ 2260n {0.075 - (0.100)} 2261n {0.075 - (0.075)}
+ 2360n {0.075 - (0.075)} 2361n {0.075 - (0.050)}
+ 2460n {0.075 - (0.050)} 2461n {0.075 - (0.025)}
+ 2560n {0.075 - (0.025)} 2561n {0.075 - (0.000)}
+ 2660n {0.075 - (0.000)} 2661n {0.075 - (-0.025)}
+ 2760n {0.075 - (-0.025)} 2761n {0.075 - (-0.050)}
+ 2860n {0.075 - (-0.050)} 2861n {0.075 - (-0.075)}
+ 2960n {0.075 - (-0.075)} 2961n {0.075 - (-0.100)}
+ 3060n {0.075 - (-0.100)} 3061n {0.075 - (-0.125)}
+ 3160n {0.075 - (-0.125)} 3161n {0.075 - (-0.150)}
+ 3260n {0.075 - (-0.150)} 3261n {0.075 - (-0.175)}
+ 3360n {0.075 - (-0.175)} 3361n {0.075 - (-0.200)})
Bsp vinp_s 0 V = vcm_in + 0.5*v(vd)
Bsn vinn_s 0 V = vcm_in - 0.5*v(vd)
Rsp vinp_s vinp {rsig}
Rsn vinn_s vinn {rsig}

Xctl vddd sample1 tp1 d13 d12 d11 d10 shift ra_rst ra_amp samp2 tp2
+ d24 d23 d22 d21 d20 clk_c1 clk_c2 rst_n bench_ctrl b3=1 b2=0 b1=0 b0=0
Xcore vinp vinn vrefp vrefn sample1 tp1 d13 d12 d11 d10 shift ra_rst ra_amp samp2 tp2
+ d24 d23 d22 d21 d20 clk_c1 clk_c2 cmp1 rdy1 cmp2 rdy2 rst_n vcm vr vdda 0 kaudra_core

.tran 200p 3.49u
.save v(xcore.op) v(xcore.on)
.control
run

* each frame read 50 ps before c7 rising
meas tran op0 find v(xcore.op) at=187.45e-9
meas tran on0 find v(xcore.on) at=187.45e-9
let vo0 = op0 - on0
meas tran op1 find v(xcore.op) at=287.45e-9
meas tran on1 find v(xcore.on) at=287.45e-9
let vo1 = op1 - on1
meas tran op2 find v(xcore.op) at=387.45e-9
meas tran on2 find v(xcore.on) at=387.45e-9
let vo2 = op2 - on2
meas tran op3 find v(xcore.op) at=487.45e-9
meas tran on3 find v(xcore.on) at=487.45e-9
let vo3 = op3 - on3
meas tran op4 find v(xcore.op) at=587.45e-9
meas tran on4 find v(xcore.on) at=587.45e-9
let vo4 = op4 - on4
meas tran op5 find v(xcore.op) at=687.45e-9
meas tran on5 find v(xcore.on) at=687.45e-9
let vo5 = op5 - on5
meas tran op6 find v(xcore.op) at=787.45e-9
meas tran on6 find v(xcore.on) at=787.45e-9
let vo6 = op6 - on6
meas tran op7 find v(xcore.op) at=887.45e-9
meas tran on7 find v(xcore.on) at=887.45e-9
let vo7 = op7 - on7
meas tran op8 find v(xcore.op) at=987.45e-9
meas tran on8 find v(xcore.on) at=987.45e-9
let vo8 = op8 - on8
meas tran op9 find v(xcore.op) at=1087.45e-9
meas tran on9 find v(xcore.on) at=1087.45e-9
let vo9 = op9 - on9
meas tran op10 find v(xcore.op) at=1187.45e-9
meas tran on10 find v(xcore.on) at=1187.45e-9
let vo10 = op10 - on10
meas tran op11 find v(xcore.op) at=1287.45e-9
meas tran on11 find v(xcore.on) at=1287.45e-9
let vo11 = op11 - on11
meas tran op12 find v(xcore.op) at=1387.45e-9
meas tran on12 find v(xcore.on) at=1387.45e-9
let vo12 = op12 - on12
meas tran op13 find v(xcore.op) at=1487.45e-9
meas tran on13 find v(xcore.on) at=1487.45e-9
let vo13 = op13 - on13
meas tran op14 find v(xcore.op) at=1587.45e-9
meas tran on14 find v(xcore.on) at=1587.45e-9
let vo14 = op14 - on14
meas tran op15 find v(xcore.op) at=1687.45e-9
meas tran on15 find v(xcore.on) at=1687.45e-9
let vo15 = op15 - on15
meas tran op16 find v(xcore.op) at=1787.45e-9
meas tran on16 find v(xcore.on) at=1787.45e-9
let vo16 = op16 - on16
meas tran op17 find v(xcore.op) at=1887.45e-9
meas tran on17 find v(xcore.on) at=1887.45e-9
let vo17 = op17 - on17
meas tran op18 find v(xcore.op) at=1987.45e-9
meas tran on18 find v(xcore.on) at=1987.45e-9
let vo18 = op18 - on18
meas tran op19 find v(xcore.op) at=2087.45e-9
meas tran on19 find v(xcore.on) at=2087.45e-9
let vo19 = op19 - on19
meas tran op20 find v(xcore.op) at=2187.45e-9
meas tran on20 find v(xcore.on) at=2187.45e-9
let vo20 = op20 - on20
meas tran op21 find v(xcore.op) at=2287.45e-9
meas tran on21 find v(xcore.on) at=2287.45e-9
let vo21 = op21 - on21
meas tran op22 find v(xcore.op) at=2387.45e-9
meas tran on22 find v(xcore.on) at=2387.45e-9
let vo22 = op22 - on22
meas tran op23 find v(xcore.op) at=2487.45e-9
meas tran on23 find v(xcore.on) at=2487.45e-9
let vo23 = op23 - on23
meas tran op24 find v(xcore.op) at=2587.45e-9
meas tran on24 find v(xcore.on) at=2587.45e-9
let vo24 = op24 - on24
meas tran op25 find v(xcore.op) at=2687.45e-9
meas tran on25 find v(xcore.on) at=2687.45e-9
let vo25 = op25 - on25
meas tran op26 find v(xcore.op) at=2787.45e-9
meas tran on26 find v(xcore.on) at=2787.45e-9
let vo26 = op26 - on26
meas tran op27 find v(xcore.op) at=2887.45e-9
meas tran on27 find v(xcore.on) at=2887.45e-9
let vo27 = op27 - on27
meas tran op28 find v(xcore.op) at=2987.45e-9
meas tran on28 find v(xcore.on) at=2987.45e-9
let vo28 = op28 - on28
meas tran op29 find v(xcore.op) at=3087.45e-9
meas tran on29 find v(xcore.on) at=3087.45e-9
let vo29 = op29 - on29
meas tran op30 find v(xcore.op) at=3187.45e-9
meas tran on30 find v(xcore.on) at=3187.45e-9
let vo30 = op30 - on30
meas tran op31 find v(xcore.op) at=3287.45e-9
meas tran on31 find v(xcore.on) at=3287.45e-9
let vo31 = op31 - on31
meas tran op32 find v(xcore.op) at=3387.45e-9
meas tran on32 find v(xcore.on) at=3387.45e-9
let vo32 = op32 - on32
meas tran op33 find v(xcore.op) at=3487.45e-9
meas tran on33 find v(xcore.on) at=3487.45e-9
let vo33 = op33 - on33

* least-squares slopes over +-150 mV, each order
let sy = vo2 + vo3 + vo4 + vo5 + vo6 + vo7 + vo8 + vo9 + vo10 + vo11 + vo12 + vo13 + vo14
let sxy = (-0.150)*vo2 + (-0.125)*vo3 + (-0.100)*vo4 + (-0.075)*vo5 + (-0.050)*vo6 + (-0.025)*vo7 + (0.000)*vo8 + (0.025)*vo9 + (0.050)*vo10 + (0.075)*vo11 + (0.100)*vo12 + (0.125)*vo13 + (0.150)*vo14
let gain_up = -(13*sxy - (0.0000)*sy)/(13*0.113750 - (0.0000)^2)
let sy = vo19 + vo20 + vo21 + vo22 + vo23 + vo24 + vo25 + vo26 + vo27 + vo28 + vo29 + vo30 + vo31
let sxy = (0.150)*vo19 + (0.125)*vo20 + (0.100)*vo21 + (0.075)*vo22 + (0.050)*vo23 + (0.025)*vo24 + (0.000)*vo25 + (-0.025)*vo26 + (-0.050)*vo27 + (-0.075)*vo28 + (-0.100)*vo29 + (-0.125)*vo30 + (-0.150)*vo31
let gain_down = -(13*sxy - (-0.0000)*sy)/(13*0.113750 - (-0.0000)^2)
let order_diff_pct = 100*abs(gain_up - gain_down)/gain_up
echo "gain_up = $&gain_up"
echo "gain_down = $&gain_down"
echo "order_diff_pct = $&order_diff_pct"
.endc
.end
