KAUDRA ra_gain: interstage gain, linear range and window of the residue amplifier
.include $ROOT/design/kaudra_core.spice
.include $ROOT/benches/bench_ctrl.spice

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vrp vrp_s 0 {vrefp}
Rrp vrp_s vrefp {rref}
Vrn vrn_s 0 {vrefn}
Rrn vrn_s vrefn {rref}

* input of frame n, changed 60 ns into frame n-1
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
+ 1660n {0.075 - (0.175)} 1661n {0.075 - (0.200)})
Bsp vinp_s 0 V = vcm_in + 0.5*v(vd)
Bsn vinn_s 0 V = vcm_in - 0.5*v(vd)
Rsp vinp_s vinp {rsig}
Rsn vinn_s vinn {rsig}

Xctl vddd sample1 tp1 d13 d12 d11 d10 shift ra_rst ra_amp samp2 tp2
+ d24 d23 d22 d21 d20 clk_c1 clk_c2 rst_n bench_ctrl b3=1 b2=0 b1=0 b0=0
Xcore vinp vinn vrefp vrefn sample1 tp1 d13 d12 d11 d10 shift ra_rst ra_amp samp2 tp2
+ d24 d23 d22 d21 d20 clk_c1 clk_c2 cmp1 rdy1 cmp2 rdy2 rst_n vcm vr vdda 0 kaudra_core

.tran 200p 1.79u
.save v(xcore.op) v(xcore.on) v(vr) v(xcore.xp) v(xcore.xn)
+ v(xcore.xra.rtop) v(xcore.xra.rbot) v(xcore.xra.sp) v(xcore.xra.sn)
.control
run

* each frame read 50 ps before c7 rising, when stage 2 samples
meas tran op0 find v(xcore.op) at=187.45e-9
meas tran on0 find v(xcore.on) at=187.45e-9
meas tran vr0 find v(vr) at=187.45e-9
meas tran xp0 find v(xcore.xp) at=187.45e-9
meas tran xn0 find v(xcore.xn) at=187.45e-9
let xd0 = xp0 - xn0
meas tran rt0 find v(xcore.xra.rtop) at=187.45e-9
meas tran rb0 find v(xcore.xra.rbot) at=187.45e-9
meas tran sp0 find v(xcore.xra.sp) at=187.45e-9
meas tran sn0 find v(xcore.xra.sn) at=187.45e-9
meas tran op1 find v(xcore.op) at=287.45e-9
meas tran on1 find v(xcore.on) at=287.45e-9
meas tran vr1 find v(vr) at=287.45e-9
meas tran xp1 find v(xcore.xp) at=287.45e-9
meas tran xn1 find v(xcore.xn) at=287.45e-9
let xd1 = xp1 - xn1
meas tran rt1 find v(xcore.xra.rtop) at=287.45e-9
meas tran rb1 find v(xcore.xra.rbot) at=287.45e-9
meas tran sp1 find v(xcore.xra.sp) at=287.45e-9
meas tran sn1 find v(xcore.xra.sn) at=287.45e-9
meas tran op2 find v(xcore.op) at=387.45e-9
meas tran on2 find v(xcore.on) at=387.45e-9
meas tran vr2 find v(vr) at=387.45e-9
meas tran xp2 find v(xcore.xp) at=387.45e-9
meas tran xn2 find v(xcore.xn) at=387.45e-9
let xd2 = xp2 - xn2
meas tran rt2 find v(xcore.xra.rtop) at=387.45e-9
meas tran rb2 find v(xcore.xra.rbot) at=387.45e-9
meas tran sp2 find v(xcore.xra.sp) at=387.45e-9
meas tran sn2 find v(xcore.xra.sn) at=387.45e-9
meas tran op3 find v(xcore.op) at=487.45e-9
meas tran on3 find v(xcore.on) at=487.45e-9
meas tran vr3 find v(vr) at=487.45e-9
meas tran xp3 find v(xcore.xp) at=487.45e-9
meas tran xn3 find v(xcore.xn) at=487.45e-9
let xd3 = xp3 - xn3
meas tran rt3 find v(xcore.xra.rtop) at=487.45e-9
meas tran rb3 find v(xcore.xra.rbot) at=487.45e-9
meas tran sp3 find v(xcore.xra.sp) at=487.45e-9
meas tran sn3 find v(xcore.xra.sn) at=487.45e-9
meas tran op4 find v(xcore.op) at=587.45e-9
meas tran on4 find v(xcore.on) at=587.45e-9
meas tran vr4 find v(vr) at=587.45e-9
meas tran xp4 find v(xcore.xp) at=587.45e-9
meas tran xn4 find v(xcore.xn) at=587.45e-9
let xd4 = xp4 - xn4
meas tran rt4 find v(xcore.xra.rtop) at=587.45e-9
meas tran rb4 find v(xcore.xra.rbot) at=587.45e-9
meas tran sp4 find v(xcore.xra.sp) at=587.45e-9
meas tran sn4 find v(xcore.xra.sn) at=587.45e-9
meas tran op5 find v(xcore.op) at=687.45e-9
meas tran on5 find v(xcore.on) at=687.45e-9
meas tran vr5 find v(vr) at=687.45e-9
meas tran xp5 find v(xcore.xp) at=687.45e-9
meas tran xn5 find v(xcore.xn) at=687.45e-9
let xd5 = xp5 - xn5
meas tran rt5 find v(xcore.xra.rtop) at=687.45e-9
meas tran rb5 find v(xcore.xra.rbot) at=687.45e-9
meas tran sp5 find v(xcore.xra.sp) at=687.45e-9
meas tran sn5 find v(xcore.xra.sn) at=687.45e-9
meas tran op6 find v(xcore.op) at=787.45e-9
meas tran on6 find v(xcore.on) at=787.45e-9
meas tran vr6 find v(vr) at=787.45e-9
meas tran xp6 find v(xcore.xp) at=787.45e-9
meas tran xn6 find v(xcore.xn) at=787.45e-9
let xd6 = xp6 - xn6
meas tran rt6 find v(xcore.xra.rtop) at=787.45e-9
meas tran rb6 find v(xcore.xra.rbot) at=787.45e-9
meas tran sp6 find v(xcore.xra.sp) at=787.45e-9
meas tran sn6 find v(xcore.xra.sn) at=787.45e-9
meas tran op7 find v(xcore.op) at=887.45e-9
meas tran on7 find v(xcore.on) at=887.45e-9
meas tran vr7 find v(vr) at=887.45e-9
meas tran xp7 find v(xcore.xp) at=887.45e-9
meas tran xn7 find v(xcore.xn) at=887.45e-9
let xd7 = xp7 - xn7
meas tran rt7 find v(xcore.xra.rtop) at=887.45e-9
meas tran rb7 find v(xcore.xra.rbot) at=887.45e-9
meas tran sp7 find v(xcore.xra.sp) at=887.45e-9
meas tran sn7 find v(xcore.xra.sn) at=887.45e-9
meas tran op8 find v(xcore.op) at=987.45e-9
meas tran on8 find v(xcore.on) at=987.45e-9
meas tran vr8 find v(vr) at=987.45e-9
meas tran xp8 find v(xcore.xp) at=987.45e-9
meas tran xn8 find v(xcore.xn) at=987.45e-9
let xd8 = xp8 - xn8
meas tran rt8 find v(xcore.xra.rtop) at=987.45e-9
meas tran rb8 find v(xcore.xra.rbot) at=987.45e-9
meas tran sp8 find v(xcore.xra.sp) at=987.45e-9
meas tran sn8 find v(xcore.xra.sn) at=987.45e-9
meas tran op9 find v(xcore.op) at=1087.45e-9
meas tran on9 find v(xcore.on) at=1087.45e-9
meas tran vr9 find v(vr) at=1087.45e-9
meas tran xp9 find v(xcore.xp) at=1087.45e-9
meas tran xn9 find v(xcore.xn) at=1087.45e-9
let xd9 = xp9 - xn9
meas tran rt9 find v(xcore.xra.rtop) at=1087.45e-9
meas tran rb9 find v(xcore.xra.rbot) at=1087.45e-9
meas tran sp9 find v(xcore.xra.sp) at=1087.45e-9
meas tran sn9 find v(xcore.xra.sn) at=1087.45e-9
meas tran op10 find v(xcore.op) at=1187.45e-9
meas tran on10 find v(xcore.on) at=1187.45e-9
meas tran vr10 find v(vr) at=1187.45e-9
meas tran xp10 find v(xcore.xp) at=1187.45e-9
meas tran xn10 find v(xcore.xn) at=1187.45e-9
let xd10 = xp10 - xn10
meas tran rt10 find v(xcore.xra.rtop) at=1187.45e-9
meas tran rb10 find v(xcore.xra.rbot) at=1187.45e-9
meas tran sp10 find v(xcore.xra.sp) at=1187.45e-9
meas tran sn10 find v(xcore.xra.sn) at=1187.45e-9
meas tran op11 find v(xcore.op) at=1287.45e-9
meas tran on11 find v(xcore.on) at=1287.45e-9
meas tran vr11 find v(vr) at=1287.45e-9
meas tran xp11 find v(xcore.xp) at=1287.45e-9
meas tran xn11 find v(xcore.xn) at=1287.45e-9
let xd11 = xp11 - xn11
meas tran rt11 find v(xcore.xra.rtop) at=1287.45e-9
meas tran rb11 find v(xcore.xra.rbot) at=1287.45e-9
meas tran sp11 find v(xcore.xra.sp) at=1287.45e-9
meas tran sn11 find v(xcore.xra.sn) at=1287.45e-9
meas tran op12 find v(xcore.op) at=1387.45e-9
meas tran on12 find v(xcore.on) at=1387.45e-9
meas tran vr12 find v(vr) at=1387.45e-9
meas tran xp12 find v(xcore.xp) at=1387.45e-9
meas tran xn12 find v(xcore.xn) at=1387.45e-9
let xd12 = xp12 - xn12
meas tran rt12 find v(xcore.xra.rtop) at=1387.45e-9
meas tran rb12 find v(xcore.xra.rbot) at=1387.45e-9
meas tran sp12 find v(xcore.xra.sp) at=1387.45e-9
meas tran sn12 find v(xcore.xra.sn) at=1387.45e-9
meas tran op13 find v(xcore.op) at=1487.45e-9
meas tran on13 find v(xcore.on) at=1487.45e-9
meas tran vr13 find v(vr) at=1487.45e-9
meas tran xp13 find v(xcore.xp) at=1487.45e-9
meas tran xn13 find v(xcore.xn) at=1487.45e-9
let xd13 = xp13 - xn13
meas tran rt13 find v(xcore.xra.rtop) at=1487.45e-9
meas tran rb13 find v(xcore.xra.rbot) at=1487.45e-9
meas tran sp13 find v(xcore.xra.sp) at=1487.45e-9
meas tran sn13 find v(xcore.xra.sn) at=1487.45e-9
meas tran op14 find v(xcore.op) at=1587.45e-9
meas tran on14 find v(xcore.on) at=1587.45e-9
meas tran vr14 find v(vr) at=1587.45e-9
meas tran xp14 find v(xcore.xp) at=1587.45e-9
meas tran xn14 find v(xcore.xn) at=1587.45e-9
let xd14 = xp14 - xn14
meas tran rt14 find v(xcore.xra.rtop) at=1587.45e-9
meas tran rb14 find v(xcore.xra.rbot) at=1587.45e-9
meas tran sp14 find v(xcore.xra.sp) at=1587.45e-9
meas tran sn14 find v(xcore.xra.sn) at=1587.45e-9
meas tran op15 find v(xcore.op) at=1687.45e-9
meas tran on15 find v(xcore.on) at=1687.45e-9
meas tran vr15 find v(vr) at=1687.45e-9
meas tran xp15 find v(xcore.xp) at=1687.45e-9
meas tran xn15 find v(xcore.xn) at=1687.45e-9
let xd15 = xp15 - xn15
meas tran rt15 find v(xcore.xra.rtop) at=1687.45e-9
meas tran rb15 find v(xcore.xra.rbot) at=1687.45e-9
meas tran sp15 find v(xcore.xra.sp) at=1687.45e-9
meas tran sn15 find v(xcore.xra.sn) at=1687.45e-9
meas tran op16 find v(xcore.op) at=1787.45e-9
meas tran on16 find v(xcore.on) at=1787.45e-9
meas tran vr16 find v(vr) at=1787.45e-9
meas tran xp16 find v(xcore.xp) at=1787.45e-9
meas tran xn16 find v(xcore.xn) at=1787.45e-9
let xd16 = xp16 - xn16
meas tran rt16 find v(xcore.xra.rtop) at=1787.45e-9
meas tran rb16 find v(xcore.xra.rbot) at=1787.45e-9
meas tran sp16 find v(xcore.xra.sp) at=1787.45e-9
meas tran sn16 find v(xcore.xra.sn) at=1787.45e-9

* outputs sorted by residue, -200 to +200 mV
let vo0 = op0 - on0
let vo1 = op1 - on1
let vo2 = op2 - on2
let vo3 = op3 - on3
let vo4 = op4 - on4
let vo5 = op5 - on5
let vo6 = op6 - on6
let vo7 = op7 - on7
let vo8 = op8 - on8
let vo9 = op9 - on9
let vo10 = op10 - on10
let vo11 = op11 - on11
let vo12 = op12 - on12
let vo13 = op13 - on13
let vo14 = op14 - on14
let vo15 = op15 - on15
let vo16 = op16 - on16

* least-squares slopes over +-150 mV and +-75 mV
let sy = vo2 + vo3 + vo4 + vo5 + vo6 + vo7 + vo8 + vo9 + vo10 + vo11 + vo12 + vo13 + vo14
let sxy = (-0.150) * vo2 + (-0.125) * vo3 + (-0.100) * vo4 + (-0.075) * vo5 + (-0.050) * vo6 + (-0.025) * vo7 + (0.000) * vo8 + (0.025) * vo9 + (0.050) * vo10 + (0.075) * vo11 + (0.100) * vo12 + (0.125) * vo13 + (0.150) * vo14
let gain = -(13 * sxy - (0.0000) * sy) / (13 * 0.113750 - (0.0000)^2)
let sy = vo5 + vo6 + vo7 + vo8 + vo9 + vo10 + vo11
let sxy = (-0.075) * vo5 + (-0.050) * vo6 + (-0.025) * vo7 + (0.000) * vo8 + (0.025) * vo9 + (0.050) * vo10 + (0.075) * vo11
let gnom = -(7 * sxy - (0.0000) * sy) / (7 * 0.017500 - (0.0000)^2)

* linear range: 25 mV steps within 1% of the centre slope
let gc = -(vo9 - vo7) / 0.050
let up = 0
let ok = 1
let gi = -(vo9 - vo8) / 0.025
if abs(gi / gc - 1) > 0.01
  let ok = 0
end
if ok > 0
  let up = 0.025
end
let gi = -(vo10 - vo9) / 0.025
if abs(gi / gc - 1) > 0.01
  let ok = 0
end
if ok > 0
  let up = 0.050
end
let gi = -(vo11 - vo10) / 0.025
if abs(gi / gc - 1) > 0.01
  let ok = 0
end
if ok > 0
  let up = 0.075
end
let gi = -(vo12 - vo11) / 0.025
if abs(gi / gc - 1) > 0.01
  let ok = 0
end
if ok > 0
  let up = 0.100
end
let gi = -(vo13 - vo12) / 0.025
if abs(gi / gc - 1) > 0.01
  let ok = 0
end
if ok > 0
  let up = 0.125
end
let gi = -(vo14 - vo13) / 0.025
if abs(gi / gc - 1) > 0.01
  let ok = 0
end
if ok > 0
  let up = 0.150
end
let gi = -(vo15 - vo14) / 0.025
if abs(gi / gc - 1) > 0.01
  let ok = 0
end
if ok > 0
  let up = 0.175
end
let gi = -(vo16 - vo15) / 0.025
if abs(gi / gc - 1) > 0.01
  let ok = 0
end
if ok > 0
  let up = 0.200
end
let dn = 0
let ok = 1
let gi = -(vo8 - vo7) / 0.025
if abs(gi / gc - 1) > 0.01
  let ok = 0
end
if ok > 0
  let dn = 0.025
end
let gi = -(vo7 - vo6) / 0.025
if abs(gi / gc - 1) > 0.01
  let ok = 0
end
if ok > 0
  let dn = 0.050
end
let gi = -(vo6 - vo5) / 0.025
if abs(gi / gc - 1) > 0.01
  let ok = 0
end
if ok > 0
  let dn = 0.075
end
let gi = -(vo5 - vo4) / 0.025
if abs(gi / gc - 1) > 0.01
  let ok = 0
end
if ok > 0
  let dn = 0.100
end
let gi = -(vo4 - vo3) / 0.025
if abs(gi / gc - 1) > 0.01
  let ok = 0
end
if ok > 0
  let dn = 0.125
end
let gi = -(vo3 - vo2) / 0.025
if abs(gi / gc - 1) > 0.01
  let ok = 0
end
if ok > 0
  let dn = 0.150
end
let gi = -(vo2 - vo1) / 0.025
if abs(gi / gc - 1) > 0.01
  let ok = 0
end
if ok > 0
  let dn = 0.175
end
let gi = -(vo1 - vo0) / 0.025
if abs(gi / gc - 1) > 0.01
  let ok = 0
end
if ok > 0
  let dn = 0.200
end
let lr = 1000 * up
if dn < up
  let lr = 1000 * dn
end

* gate division, window and level drift
let gd0 = xd0
let gd1 = xd1
let gd2 = xd2
let gd3 = xd3
let gd4 = xd4
let gd5 = xd5
let gd6 = xd6
let gd7 = xd7
let gd8 = xd8
let gd9 = xd9
let gd10 = xd10
let gd11 = xd11
let gd12 = xd12
let gd13 = xd13
let gd14 = xd14
let gd15 = xd15
let gd16 = xd16
let sy = gd5 + gd6 + gd7 + gd8 + gd9 + gd10 + gd11
let sxy = (-0.075) * gd5 + (-0.050) * gd6 + (-0.025) * gd7 + (0.000) * gd8 + (0.025) * gd9 + (0.050) * gd10 + (0.075) * gd11
let gdiv = -(7 * sxy - (0.0000) * sy) / (7 * 0.017500 - (0.0000)^2)
let gdiv = -gdiv
let hmin = rt0 - rb0
let tmin = sp0 - rb0
let olo = op0
let ohi = op0
let vrlo = vr0
let vrhi = vr0
let hmin = min(hmin, rt0 - rb0)
let tmin = min(tmin, min(sp0, sn0) - rb0)
let vrlo = min(vrlo, vr0)
let vrhi = max(vrhi, vr0)
let hmin = min(hmin, rt1 - rb1)
let tmin = min(tmin, min(sp1, sn1) - rb1)
let vrlo = min(vrlo, vr1)
let vrhi = max(vrhi, vr1)
let hmin = min(hmin, rt2 - rb2)
let tmin = min(tmin, min(sp2, sn2) - rb2)
let vrlo = min(vrlo, vr2)
let vrhi = max(vrhi, vr2)
let hmin = min(hmin, rt3 - rb3)
let tmin = min(tmin, min(sp3, sn3) - rb3)
let vrlo = min(vrlo, vr3)
let vrhi = max(vrhi, vr3)
let hmin = min(hmin, rt4 - rb4)
let tmin = min(tmin, min(sp4, sn4) - rb4)
let vrlo = min(vrlo, vr4)
let vrhi = max(vrhi, vr4)
let hmin = min(hmin, rt5 - rb5)
let tmin = min(tmin, min(sp5, sn5) - rb5)
let vrlo = min(vrlo, vr5)
let vrhi = max(vrhi, vr5)
let hmin = min(hmin, rt6 - rb6)
let tmin = min(tmin, min(sp6, sn6) - rb6)
let vrlo = min(vrlo, vr6)
let vrhi = max(vrhi, vr6)
let hmin = min(hmin, rt7 - rb7)
let tmin = min(tmin, min(sp7, sn7) - rb7)
let vrlo = min(vrlo, vr7)
let vrhi = max(vrhi, vr7)
let hmin = min(hmin, rt8 - rb8)
let tmin = min(tmin, min(sp8, sn8) - rb8)
let vrlo = min(vrlo, vr8)
let vrhi = max(vrhi, vr8)
let hmin = min(hmin, rt9 - rb9)
let tmin = min(tmin, min(sp9, sn9) - rb9)
let vrlo = min(vrlo, vr9)
let vrhi = max(vrhi, vr9)
let hmin = min(hmin, rt10 - rb10)
let tmin = min(tmin, min(sp10, sn10) - rb10)
let vrlo = min(vrlo, vr10)
let vrhi = max(vrhi, vr10)
let hmin = min(hmin, rt11 - rb11)
let tmin = min(tmin, min(sp11, sn11) - rb11)
let vrlo = min(vrlo, vr11)
let vrhi = max(vrhi, vr11)
let hmin = min(hmin, rt12 - rb12)
let tmin = min(tmin, min(sp12, sn12) - rb12)
let vrlo = min(vrlo, vr12)
let vrhi = max(vrhi, vr12)
let hmin = min(hmin, rt13 - rb13)
let tmin = min(tmin, min(sp13, sn13) - rb13)
let vrlo = min(vrlo, vr13)
let vrhi = max(vrhi, vr13)
let hmin = min(hmin, rt14 - rb14)
let tmin = min(tmin, min(sp14, sn14) - rb14)
let vrlo = min(vrlo, vr14)
let vrhi = max(vrhi, vr14)
let hmin = min(hmin, rt15 - rb15)
let tmin = min(tmin, min(sp15, sn15) - rb15)
let vrlo = min(vrlo, vr15)
let vrhi = max(vrhi, vr15)
let hmin = min(hmin, rt16 - rb16)
let tmin = min(tmin, min(sp16, sn16) - rb16)
let vrlo = min(vrlo, vr16)
let vrhi = max(vrhi, vr16)
let olo = min(olo, min(op2, on2))
let ohi = max(ohi, max(op2, on2))
let olo = min(olo, min(op3, on3))
let ohi = max(ohi, max(op3, on3))
let olo = min(olo, min(op4, on4))
let ohi = max(ohi, max(op4, on4))
let olo = min(olo, min(op5, on5))
let ohi = max(ohi, max(op5, on5))
let olo = min(olo, min(op6, on6))
let ohi = max(ohi, max(op6, on6))
let olo = min(olo, min(op7, on7))
let ohi = max(ohi, max(op7, on7))
let olo = min(olo, min(op8, on8))
let ohi = max(ohi, max(op8, on8))
let olo = min(olo, min(op9, on9))
let ohi = max(ohi, max(op9, on9))
let olo = min(olo, min(op10, on10))
let ohi = max(ohi, max(op10, on10))
let olo = min(olo, min(op11, on11))
let ohi = max(ohi, max(op11, on11))
let olo = min(olo, min(op12, on12))
let ohi = max(ohi, max(op12, on12))
let olo = min(olo, min(op13, on13))
let ohi = max(ohi, max(op13, on13))
let olo = min(olo, min(op14, on14))
let ohi = max(ohi, max(op14, on14))
let vrd = 1000 * (vrhi - vrlo)

echo "gain = $&gain"
echo "gain_nominal = $&gnom"
echo "linear_range_mv = $&lr"
echo "gate_div = $&gdiv"
echo "res_height_v = $&hmin"
echo "tail_vds_v = $&tmin"
echo "out_low_v = $&olo"
echo "out_high_v = $&ohi"
echo "vr_drift_mv = $&vrd"
.endc
.end
