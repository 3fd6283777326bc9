.subckt kaudra_refbuf_amp in fb out vbn vdda vss wi=4 li=1 nt=5 wm=1.05 k=10 ns=10 nc=16 lp=0.5 ls=2
* input pair on nt bias units
XM1a da fb tail vss sky130_fd_pr__nfet_01v8 w={wi} l={li} ad={0.29*wi} as={0.29*wi} pd={2*wi + 0.58} ps={2*wi + 0.58}
XM1b n1 in tail vss sky130_fd_pr__nfet_01v8 w={wi} l={li} ad={0.29*wi} as={0.29*wi} pd={2*wi + 0.58} ps={2*wi + 0.58}
XMT tail vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m={nt} ad=0.145 as=0.145 pd=1.58 ps=1.58

* mirror load, its width in the ratio of its current to the diode's
XM3a da da vdda vdda sky130_fd_pr__pfet_01v8 w={wm} l=0.5 ad={0.29*wm} as={0.29*wm} pd={2*wm + 0.58} ps={2*wm + 0.58}
XM3b n1 da vdda vdda sky130_fd_pr__pfet_01v8 w={wm} l=0.5 ad={0.29*wm} as={0.29*wm} pd={2*wm + 0.58} ps={2*wm + 0.58}

* The diode on n1 keeps the first stage's gain low, and short devices keep
* the gate capacitance of n1 small, so its pole stays well above the output
* pole that the decoupling sets.
XMD n1 n1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l={lp} ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDS n1 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l={ls} ad=0.145 as=0.145 pd=1.58 ps=1.58

* output stage, k times the diode, against ns bias units
XM2 out n1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l={lp} m={k} ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS out vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m={ns} ad=0.145 as=0.145 pd=1.58 ps=1.58

* decoupling, about 0.83 pF a unit
XCO vss out vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m={nc} ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends kaudra_refbuf_amp

.subckt kaudra_refbuf_bias vbn rst_n vdda vss
* about 0.5 uA at tt
XRB1 vdda rb1 vss sky130_fd_pr__res_xhigh_po_0p35 l=105
XRB2 rb1 rb2 vss sky130_fd_pr__res_xhigh_po_0p35 l=105
XRB3 rb2 rb3 vss sky130_fd_pr__res_xhigh_po_0p35 l=105
XRB4 rb3 vbn vss sky130_fd_pr__res_xhigh_po_0p35 l=105
XMB vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCB vss vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge, twenty times the bias while rst_n is low
* At power-up the bias alone takes about 2 us to charge the mirror gates, so
* the buffers run on twenty times their current until the reset is released.
* Its gate rises through an RC of about 1 us, so the buffers follow the bias
* down at the release. Cut at once, the bias kicked VR by 15 mV.
XRPG rst_n pg vss sky130_fd_pr__res_xhigh_po_0p35 l=175
XCPG vss pg vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPR rp pg vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRPR rp vbn vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5
.ends kaudra_refbuf_bias

.subckt kaudra_refbuf vrref vctref rst_n vr vct vdda vss
Xbias vbn rst_n vdda vss kaudra_refbuf_bias
* vr buffer, about 1.4 kohm for the 3.4 uA that conversions draw
* XMDS at a third of a unit balances the pair at zero load, so the precharged level is the normal one.
Xbr vrref vr vr vbn vdda vss kaudra_refbuf_amp nt=20 wm=4.2 k=60 ns=20 nc=76 lp=0.15 ls=6
* vct buffer
* The mirror is twice as wide as its current asks, so the pair stays out of triode under the precharge at -40 C.
* The pair is half width because vctref comes from a diode of several hundred kilohms.
* The full pair's gate charge at start-up left vctref 3 mV low at the end of the reset at -40 C.
Xbc vctref vct vct vbn vdda vss kaudra_refbuf_amp wi=2 nt=5 wm=2.1 k=30 ns=15 nc=16 ls=4
.ends kaudra_refbuf
