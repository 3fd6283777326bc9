* kaudra_comparator: StrongARM latch, NOR RS latch, held ready flag.
*
* Ports: inp inn clk outp outn rdy vdd vss
*   clk high = evaluate (fires at clk rising), clk low = reset.
*   outp = 1, outn = 0 when v(inp) > v(inn) at the decision; both held by
*   the RS latch until the next decision.
*   rdy = 0 shortly after clk rises, 1 once decided; held through the reset
*   phase by a latch that is transparent while clk is high. The StrongARM
*   clock (ckd) follows clk four gates late, so the rdy latch is closed
*   before the StrongARM resets: nothing read by the logic moves when clk
*   falls. A metastable latch keeps a and b above the detector threshold,
*   so rdy stays 0.
*
* Junction areas: one finger of width W, ad = as = 0.29*W, pd = ps = 2*(W+0.29).
* All devices are thin-oxide 1.8 V, standard Vt; no node leaves 0..vdd.

.subckt kaudra_comparator inp inn clk outp outn rdy vdd vss

* ---- clock: local buffer and the delayed StrongARM clock ----------------
* Minimum inverters: the clock input loads the logic with ~1.5 fF only.
XC1n ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC1p ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* ck drives the rdy latch's pass gate and the delay chain.
XC2n ck ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC2p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* Delay chain ck -> d1 -> d2 -> d3 -> ckd: four gates between the closing
* of the rdy latch and the StrongARM's reset (hold margin); costs ~0.2 ns
* of decision time at ss_cold. Minimum devices: each costs ~1 uW at 80 MHz.
* Measured margin (rdy latch closed to its data moving): 0.36 ns tt,
* 0.25 ns ff_hot, 0.59 ns ss_cold (benches/cmp_decide.sp).
XC3n d1 ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC3p d1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XC4n d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC4p d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XC5n d3 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC5p d3 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* Last stage drives the tail and the four reset switches (3.7 um of gate);
* minimum size: a slower ckd edge costs little, and saves ~1 uW.
XC6n ckd d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC6p ckd d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ---- StrongARM core -------------------------------------------------------
* Tail: sets the integration current (~0.13 mA peak per side). W = 2
* decides 1 mV in 1.0 ns at tt and 1.6 ns at ss_cold (budget 3 ns), and the
* short integration still keeps the input pair's noise at ~0.3-0.45 mV rms.
XMT t ckd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Input pair: W*L = 1.2 um2 each, sigma(Vth) ~3 mV each from the kit's
* slope (3.4 mV*um), so the pair gives ~4.3 mV of the 6.7 mV offset sigma
* budget (measured, 30 samples: 4.6 mV). Gate ~10 fF: small against the
* 300 fF CDAC top plate; differential kickback below 0.1 mV there.
XM1 p inp t vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 q inn t vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Cross-coupled NMOS: a falls when inp > inn (M1 pulls p down first).
* Modest W: their mismatch is divided by the pair's integration gain.
XM3 a b p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 b a q vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Cross-coupled PMOS: regeneration to the rail; W = 1 keeps a, b light.
XM5 a b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 b a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Reset switches to vdd on a, b and on the pair's drains p, q (no memory
* of the last decision). Minimum width: 6 ns of reset is long.
XM7 a ckd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM8 b ckd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM9 p ckd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM10 q ckd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- decision detectors ---------------------------------------------------
* Skewed inverters (n 1/0.15, p 0.42/0.5): threshold 0.68 V at tt
* (0.63 ss_cold, 0.71 ff_hot), below the level where a and b sit when the
* latch hangs balanced (0.86 V tt, 0.74 ss_cold, 0.99 ff_hot, from an
* operating point with a tied to b), so only a true decision sets sp or
* sn and a metastable comparator keeps rdy at 0. Equal loads on a and b.
XD1n sp a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1p sp a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD2n sn b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2p sn b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- RS latch (NOR): sp = 1 sets lq, sn = 1 clears it ----------------------
* lq = NOR(sn, lqb), lqb = NOR(sp, lq). Minimum NOR: series p 0.84, parallel n 0.42.
XR1n1 lq sn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR1n2 lq lqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR1p1 r1 sn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XR1p2 lq lqb r1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XR2n1 lqb sp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR2n2 lqb lq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR2p1 r2 sp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XR2p2 lqb lq r2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* Output buffers: outp = NOT lqb = lq, outn = NOT lq; keep the latch nodes
* free of the logic's wiring; drive ~10 fF in well under 0.2 ns.
XO1n outp lqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XO1p outp lqb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XO2n outn lq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XO2p outn lq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ---- ready: rn = NOR(sp, sn) is 0 once decided -----------------------------
XY1n1 rn sp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XY1n2 rn sn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XY1p1 y1 sp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XY1p2 rn sn y1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* Latch, transparent while clk is high: pass gate rn -> m (ck, ckb) ...
XY2n m ck rn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XY2p m ckb rn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ... and a clocked keeper m = NOT rdy, on only while clk is low (no fight
* with the pass gate).
XY3p1 y3 rdy vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XY3p2 m ck y3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XY3n2 m ckb y4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XY3n1 y4 rdy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Output: rdy = NOT m, drives the keeper and the logic's ~10 fF.
XY4n rdy m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XY4p rdy m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends kaudra_comparator
