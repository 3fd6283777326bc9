KAUDRA adc_dc: the whole converter on eight DC points, over-range and recovery
.include $ROOT/design/kaudra_core.spice

* supplies, references behind rref, the signal behind rsig
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vrp vrp_s 0 {vrefp}
Rrp vrp_s vrefp {rref}
Vrn vrn_s 0 {vrefn}
Rrn vrn_s vrefn {rref}

.param lsb = {2.4/256}
.param v1 = {-1.2 + 3.5*lsb}
.param v2 = {-1.2 + 47.5*lsb}
.param v3 = {-1.2 + 64.5*lsb}
.param v4 = {-1.2 + 100.5*lsb}
.param v5 = {-1.2 + 127.5*lsb}
.param v6 = {-1.2 + 128.5*lsb}
.param v7 = {-1.2 + 191.5*lsb}
.param v8 = {-1.2 + 252.5*lsb}
.param vo = 1.3
* the input moves at 60 ns into the frame before (after that frame's sample,
* before the next tracking starts), with a 1 ns edge
Vvd vd 0 pwl(0 {v1}
+ 260n {v1} 261n {v2} 460n {v2} 461n {v3} 660n {v3} 661n {v4} 860n {v4} 861n {v5}
+ 1060n {v5} 1061n {v6} 1260n {v6} 1261n {v7} 1460n {v7} 1461n {v8} 1660n {v8} 1661n {vo}
+ 1760n {vo} 1761n {-vo} 1860n {-vo} 1861n {v5})
Bsp vinp_s 0 V = vcm_in + 0.5*v(vd)
Bsn vinn_s 0 V = vcm_in - 0.5*v(vd)
Rsp vinp_s vinp {rsig}
Rsn vinn_s vinn {rsig}

* 80 MHz clock, reset for the first frame
Vclk clk 0 pulse(0 {vddd} 0 {tedge} {tedge} {0.5/fclk - tedge} {1/fclk})
Vrst rst_n 0 pwl(0 0 105n 0 {105n + tedge} {vddd})

Xcore vinp vinn vrefp vrefn sample1 tp1 d13 d12 d11 d10 shift ra_rst ra_amp samp2 tp2
+ d24 d23 d22 d21 d20 clk_c1 clk_c2 cmp1 rdy1 cmp2 rdy2 rst_n vcm vr vdda 0 kaudra_core

* logic: analog -> digital at half VDDD, the co-simulated control, digital -> analog
aain [clk rst_n cmp1 rdy1 cmp2 rdy2] [dclk drst dcmp1 drdy1 dcmp2 drdy2] a2d
.model a2d adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
actl [dclk drst dcmp1 drdy1 dcmp2 drdy2]
+ [dsample1 dtp1 dd13 dd12 dd11 dd10 dshift dra_rst dra_amp dsamp2 dtp2
+  dd24 dd23 dd22 dd21 dd20 dclk_c1 dclk_c2
+  do7 do6 do5 do4 do3 do2 do1 do0 ddvalid dundec] ctl
* delay: clock to output of a flip-flop and its output buffer (tt estimate)
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/kaudra_ctrl.vvp"] delay=300p
aout [dsample1 dtp1 dd13 dd12 dd11 dd10 dshift dra_rst dra_amp dsamp2 dtp2
+  dd24 dd23 dd22 dd21 dd20 dclk_c1 dclk_c2]
+ [sample1 tp1 d13 d12 d11 d10 shift ra_rst ra_amp samp2 tp2
+  d24 d23 d22 d21 d20 clk_c1 clk_c2] d2a
aobs [do7 do6 do5 do4 do3 do2 do1 do0 ddvalid dundec]
+ [o7 o6 o5 o4 o3 o2 o1 o0 dvalid undec] d2a
.model d2a dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p
Bcode code 0 V = 128*(v(o7)>0.9) + 64*(v(o6)>0.9) + 32*(v(o5)>0.9) + 16*(v(o4)>0.9)
+ + 8*(v(o3)>0.9) + 4*(v(o2)>0.9) + 2*(v(o1)>0.9) + (v(o0)>0.9)

.tran 50p 2.08u
.save v(code) v(dvalid) v(undec) v(vr) v(vcm) v(xcore.vrref) v(xcore.vctref)
+ v(xcore.op) v(xcore.on) v(xcore.xp) v(xcore.xn) v(xcore.x2p) v(xcore.x2n)
+ v(xcore.xdac2.b4p) v(xcore.xdac2.b4n) v(xcore.xdac2.b0p) v(xcore.xdac2.b0n)
.control
run

* levels of the floating nodes at the end of the reset
let tl = 100e-9
meas tran lvr find v(vr) at=$&tl
meas tran lvcm find v(vcm) at=$&tl
meas tran lrr find v(xcore.vrref) at=$&tl
meas tran lcr find v(xcore.vctref) at=$&tl
let dev = vector(10)
meas tran l0 find v(xcore.op) at=$&tl
meas tran l1 find v(xcore.on) at=$&tl
meas tran l2 find v(xcore.x2p) at=$&tl
meas tran l3 find v(xcore.x2n) at=$&tl
meas tran l4 find v(xcore.xdac2.b4p) at=$&tl
meas tran l5 find v(xcore.xdac2.b4n) at=$&tl
meas tran l6 find v(xcore.xdac2.b0p) at=$&tl
meas tran l7 find v(xcore.xdac2.b0n) at=$&tl
meas tran l8 find v(xcore.xp) at=$&tl
meas tran l9 find v(xcore.xn) at=$&tl
let dev[0] = abs(l0 - lvr)
let dev[1] = abs(l1 - lvr)
let dev[2] = abs(l2 - lvr)
let dev[3] = abs(l3 - lvr)
let dev[4] = abs(l4 - lvr)
let dev[5] = abs(l5 - lvr)
let dev[6] = abs(l6 - lvr)
let dev[7] = abs(l7 - lvr)
let dev[8] = abs(l8 - lvcm)
let dev[9] = abs(l9 - lvcm)
let level_err = 1e3 * vecmax(dev)
echo "vr_reset = $&lvr"
echo "vcm_reset = $&lvcm"
let vr_offset = 1e3 * (lvr - lrr)
let vcm_offset = 1e3 * (lvcm - lcr)
echo "level_error_mv = $&level_err"
echo "vr_offset_mv = $&vr_offset"
echo "vcm_offset_mv = $&vcm_offset"

* VR and VCM over the conversions, read as each amplification starts
let vrmin = 10
let vrmax = -10
let vcmin = 10
let vcmax = -10
let n = 1
while n < 20
  let ta = n * 100e-9 + 75e-9
  meas tran vra find v(vr) at=$&ta
  meas tran vca find v(vcm) at=$&ta
  let vrmin = min(vrmin, vra)
  let vrmax = max(vrmax, vra)
  let vcmin = min(vcmin, vca)
  let vcmax = max(vcmax, vca)
  let n = n + 1
end
let vr_span = 1e3 * (vrmax - vrmin)
let vcm_span = 1e3 * (vcmax - vcmin)
echo "vr_span_mv = $&vr_span"
echo "vcm_span_mv = $&vcm_span"

compose want values 0 3 3 47 47 64 64 100 100 127 127 128 128 191 191 252 252 255 0 127
let maxerr = 0
let overr = 0
let undecided = 0
let nvalid = 0
let wake = 0
let n = 1
while n < 20
  let tread = (n + 1) * 100e-9 + 70e-9
  meas tran cval find v(code) at=$&tread
  meas tran vval find v(dvalid) at=$&tread
  meas tran uval find v(undec) at=$&tread
  let c = floor(cval + 0.5)
  if vval > 0.9
    let nvalid = nvalid + 1
  end
  if uval > 0.9
    let undecided = undecided + 1
  end
  let e = abs(c - want[n])
  if wake = 0
    if e < 1.5
      let wake = n
    end
  end
  let lim = 0
  if n > 18
    let lim = 1
  end
  if n > 16
    if e > lim + 0.5
      let overr = overr + 1
    end
  end
  if n < 17
    if e > maxerr
      let maxerr = e
    end
  end
  echo "code_$&n = $&c"
  let n = n + 1
end
if nvalid < 19
  echo "adc_dc: dvalid missing in $&nvalid of 19 reads"
  let maxerr = 255
end
echo "max_error_lsb = $&maxerr"
* wake-up: from the release to the first code read within 1 LSB
if wake > 0
  meas tran tdv when v(dvalid)=0.9 rise=$&wake
  let wakeup = (tdv - 105e-9) * 1e9
else
  let wakeup = 1e4
end
echo "wakeup_ns = $&wakeup"
echo "overrange_errors = $&overr"
echo "undecided = $&undecided"
.endc
.end
