KAUDRA switch_ron: on-resistance of the boosted switches as they sit in the cells
* ramp through each booster-driven switch into its own units
Vdda vdda 0 {vdd}
Vrp vrefp 0 {vrefp}
Vrn vrefn 0 {vrefn}
* tracking from 2 ns on (boosters switched on by a real edge), bits low
Vsamp samp 0 pwl(0 0 2n 0 {2n + tedge} {vdd})
Vlo lo 0 0
* the ramp and the fixed levels
Vramp ramp 0 pwl(0 0.2 10n 0.2 24n 1.6 30n 1.6)
Vfix9 fix9 0 {0.9 + 0}
Vfix11 fix11 0 {1.1 + 0}
* s1in: ramp on inp (and its booster); top plates on vcm = 0.9 V
Xb1p ramp bst1p sampd1 vdda 0 kaudra_bootstrap
Xb1n fix9 bst1n sampd1 vdda 0 kaudra_bootstrap
Xb1c fix9 bst1c samp vdda 0 kaudra_bootstrap
X1 xp1 xn1 ramp fix9 bst1p bst1n vrefp vrefn fix9 bst1c samp samp lo lo lo lo lo
+ sampd1 vdda 0 kaudra_cdac4
* s1cm: ramp on vcm (and its booster); inputs at 0.9 V
Xb2p fix9 bst2p sampd2 vdda 0 kaudra_bootstrap
Xb2n fix9 bst2n sampd2 vdda 0 kaudra_bootstrap
Xb2c ramp bst2c samp vdda 0 kaudra_bootstrap
X2 xp2 xn2 fix9 fix9 bst2p bst2n vrefp vrefn ramp bst2c samp samp lo lo lo lo lo
+ sampd2 vdda 0 kaudra_cdac4
* s2bus: ramp on op (and its booster); top plates on vr = 1.1 V
Xb3p ramp bst3p sampd3 vdda 0 kaudra_bootstrap
Xb3n fix11 bst3n sampd3 vdda 0 kaudra_bootstrap
Xb3r fix11 bst3r samp vdda 0 kaudra_bootstrap
X3 x2p3 x2n3 ramp fix11 bst3p bst3n vrefp vrefn fix11 bst3r samp samp lo lo lo lo lo
+ sampd3 vdda 0 kaudra_cdac5
* s2vr: ramp on vr (and its booster); bus at 1.1 V
Xb4p fix11 bst4p sampd4 vdda 0 kaudra_bootstrap
Xb4n fix11 bst4n sampd4 vdda 0 kaudra_bootstrap
Xb4r ramp bst4r samp vdda 0 kaudra_bootstrap
X4 x2p4 x2n4 fix11 fix11 bst4p bst4n vrefp vrefn ramp bst4r samp samp lo lo lo lo lo
+ sampd4 vdda 0 kaudra_cdac5
* reference copies of the groups' units, each charged by 1 uA
Ir8 0 r8 1u
Ir16 0 r16 1u
Iq16 0 q16 1u
Iq32 0 q32 1u
XCr8_0 r8 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCr8_1 r8 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCr8_2 r8 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCr8_3 r8 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCr8_4 r8 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCr8_5 r8 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCr8_6 r8 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCr8_7 r8 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCr16_0 r16 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCr16_1 r16 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCr16_2 r16 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCr16_3 r16 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCr16_4 r16 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCr16_5 r16 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCr16_6 r16 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCr16_7 r16 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCr16_8 r16 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCr16_9 r16 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCr16_10 r16 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCr16_11 r16 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCr16_12 r16 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCr16_13 r16 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCr16_14 r16 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCr16_15 r16 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCq16_0 q16 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCq16_1 q16 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCq16_2 q16 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCq16_3 q16 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCq16_4 q16 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCq16_5 q16 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCq16_6 q16 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCq16_7 q16 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCq16_8 q16 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCq16_9 q16 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCq16_10 q16 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCq16_11 q16 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCq16_12 q16 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCq16_13 q16 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCq16_14 q16 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCq16_15 q16 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCq32_0 q32 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCq32_1 q32 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCq32_2 q32 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCq32_3 q32 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCq32_4 q32 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCq32_5 q32 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCq32_6 q32 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCq32_7 q32 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCq32_8 q32 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCq32_9 q32 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCq32_10 q32 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCq32_11 q32 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCq32_12 q32 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCq32_13 q32 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCq32_14 q32 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCq32_15 q32 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCq32_16 q32 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCq32_17 q32 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCq32_18 q32 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCq32_19 q32 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCq32_20 q32 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCq32_21 q32 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCq32_22 q32 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCq32_23 q32 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCq32_24 q32 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCq32_25 q32 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCq32_26 q32 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCq32_27 q32 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCq32_28 q32 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCq32_29 q32 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCq32_30 q32 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCq32_31 q32 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* drops and slopes of the voltage across each group (for the top-plate
* switches the group is the whole side: its bottom plates sit at a fixed level)
Bd1 d1 0 V = v(ramp) - v(x1.b3p)
Bs1 s1 0 V = ddt(v(x1.b3p) - v(xp1))
Bd2 d2 0 V = v(ramp) - v(xp2)
Bs2 s2 0 V = ddt(v(xp2) - v(x2.b3p))
Bd3 d3 0 V = v(ramp) - v(x3.b4p)
Bs3 s3 0 V = ddt(v(x3.b4p) - v(x2p3))
Bd4 d4 0 V = v(ramp) - v(x2p4)
Bs4 s4 0 V = ddt(v(x2p4) - v(x4.b4p))
.options reltol=1e-5 abstol=1e-14 vntol=1e-8
.tran 5p 26n
.control
run
* capacitances: 1 uA into each copy, slope over 2..8 ns
foreach c r8 r16 q16 q32
  meas tran va_$c find v($c) at=2n
  meas tran vb_$c find v($c) at=8n
  let c_$c = 1e-6 * 6e-9 / (vb_$c - va_$c)
end
let cg1 = c_r8
let cg2 = c_r16
let cg3 = c_q16
let cg4 = c_q32
print cg1 cg2 cg3 cg4
foreach k 1 2 3 4
  let rmin = 1e9
  let rmax = 0
  foreach lv 0.3 0.5 0.7 0.9 1.1 1.3 1.5
    meas tran dr find v(d$k) when v(ramp)=$lv
    meas tran sl find v(s$k) when v(ramp)=$lv
    let r = dr / (cg$k * sl)
    echo "switch $k level $lv ron is $&r"
    if r > rmax
      let rmax = r
    end
    if r < rmin
      let rmin = r
    end
  end
  let rmax$k = rmax
  let flat$k = 100 * (rmax - rmin) / rmin
end
echo "ron_s1in_max_ohm = $&rmax1"
echo "ron_s1in_flat_pct = $&flat1"
echo "ron_s1cm_max_ohm = $&rmax2"
echo "ron_s1cm_flat_pct = $&flat2"
echo "ron_s2bus_max_ohm = $&rmax3"
echo "ron_s2bus_flat_pct = $&flat3"
echo "ron_s2vr_max_ohm = $&rmax4"
echo "ron_s2vr_flat_pct = $&flat4"
.endc
.end
