* kaudra_bootstrap: constant-VGS gate booster for NMOS signal switches.
* boost = in + VB while clk is high (VB = VDDA*Cb/(Cb + Cpar), ~0.9*VDDA),
* 0 (vss) while clk is low.
*
* Ports: in    passed level (VINP, VINN, VCM, OP, ON or VR), 0.3 to 1.5 V
*        boost gate line of the switches it drives
*        clk   high = switches on (from the logic or a CDAC's sampd)
*        vdda  analog supply 1.62 to 1.98 V
*        vss   ground
*
* Load sized for: 8 um of nfet_01v8 gate at L = 0.15 um (~20 fF: one side
* of the stage-1 input switches, 4+2+1+0.5+0.5 um, or the two 4 um stage-1
* top-plate switches). Twice that still gives VB > 0.85*VDDA.
*
* Nodes: cbot/ctop the plates of Cb; pg the gate of the pass device Mp;
* mid the node between the two devices of the gate-line pull-down.
*
* On (clk rises): Mpd pulls pg to cbot, Mp joins ctop to boost, Min lifts
*   cbot to in, so boost = in + VB; Mpk (gate boost) keeps pg at cbot at
*   any level, so Mp sees Vsg = VB. gcb falls ~0.2 ns later and frees cbot.
* Off (clk falls): Mpu takes pg to vdda; clkb turns Mdn on, whose source is
*   cbot (not vss): the gate line is discharged through Mprot and Mdn into
*   cbot, then, once gcb rises (~0.3 ns later), with cbot to vss through
*   Mcb. Mct refills ctop to vdda.
* Device limit: the pull-down ends on cbot and boost <= ctop = cbot + VB,
*   so Mprot + Mdn together never hold more than VB; while on, Mmid holds
*   mid at vdda, so Mprot sees boost - vdda = in + VB - vdda < 1.5 V and Mdn
*   vdda - in. pg stays within [cbot, vdda]. Every |Vgs|, |Vgd|, |Vds| is
*   thus at most max(VB, VDDA) <= 1.98 V at ff_hot, at full scale too
*   (boost up to in + VB = 3.3 V at in = 1.5 V).
*
* Cb: an NMOS capacitor in inversion (gate = ctop, channel = cbot). The
* voltage across it stays near VB > 1.3 V in both phases, far above
* threshold, so it is a constant capacitance. It is a charge reservoir whose
* value only sets the boost efficiency (not a precision ratio), 4x denser
* than MIM, and its channel/junction parasitic hangs on cbot (driven by in),
* not on ctop, so it costs no efficiency.
*
.subckt kaudra_bootstrap in boost clk vdda vss
* clock complement (made here): drives Mdn and Mmid
XMi1p clkb clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi1n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* gcb: clkb delayed by four more inverters (~0.2 ns at tt), so cbot is
* held at vss until Min has started to lift it (no undershoot) and is
* released only after the gate line has gone down into cbot. Each stage
* drives a larger one (its edge cannot overshoot the rails through the
* gate-drain charge of a lightly loaded output).
XMi2p c2 clkb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMi2n c2 clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi3p c3 c2 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMi3n c3 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMi4p c4 c3 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi4n c4 c3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi5p gcb c4 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi5n gcb c4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* Bootstrap capacitor, ~300 fF (6 x 6 um): VB ~ 0.9*VDDA with 8 um of load
XMcb0 cbot ctop cbot vss sky130_fd_pr__nfet_01v8 w=6 l=6
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
* Recharge of ctop to vdda while off: PMOS gated by boost (0 while off,
* = ctop while on), n-well on ctop (its highest node). 1 um refills the
* charge lost per cycle in ~1 ns, well within the shortest off time (31 ns)
XMct ctop boost vdda ctop sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* cbot to vss while off. 1 um: 2.4x Min, so that at levels above
* vdda - Vt (where Mprot cannot conduct into cbot = in) it drags cbot, and
* the gate line with it, down against Min
XMcb cbot gcb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* On: lift cbot to in (gate on boost, Vgs = VB)
XMin cbot boost in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* Pass device ctop -> boost. 3 um: charges ~25 fF of gate line in ~0.2 ns
XMp boost pg ctop ctop sky130_fd_pr__pfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
* Gate of Mp: to vdda while off (Mp off, ctop = vdda); to cbot while on,
* first through Mpd (gate clk), then held there by Mpk (gate boost), which
* also passes levels above vdda - Vt
XMpu pg clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd pg clk cbot vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpk pg boost cbot vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* Gate-line pull-down, into cbot: Mprot (gate at vdda) and Mdn (gate clkb);
* Mmid holds mid at vdda while on. 1 um each: ~0.2 ns fall.
XMprot boost vdda mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn mid clkb cbot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmid mid clkb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends kaudra_bootstrap
