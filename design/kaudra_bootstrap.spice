.subckt kaudra_bootstrap in boost clk vdda vss
* clock complement
XMi1p clkb clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi1n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* gcb, clkb delayed by four inverters: cbot is freed only after the
* gate line has gone down into it, and held until Min lifts it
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


* bootstrap capacitor, about 300 fF, VB ~ 0.9*VDDA
XMcb0 cbot ctop cbot vss sky130_fd_pr__nfet_01v8 w=6 l=6
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
* recharge of ctop, n-well on ctop
XMct ctop boost vdda ctop sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* cbot to vss, 2.4x Min so it wins above vdda - Vt
XMcb cbot gcb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* lift cbot to in
XMin cbot boost in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42


* pass device
XMp boost pg ctop ctop sky130_fd_pr__pfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
* gate of the pass device, held at cbot by Mpk while on
XMpu pg clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd pg clk cbot vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpk pg boost cbot vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58


* gate-line pull-down into cbot, so no device holds more than max(VB, VDDA)
XMprot boost vdda mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn mid clkb cbot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmid mid clkb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends kaudra_bootstrap
