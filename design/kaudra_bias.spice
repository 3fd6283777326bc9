* kaudra_bias: resistor-referenced bias for the residue amplifier (kaudra_resamp).
* Iref = (VDDA - Vgs(MD))/R into a diode NMOS gives VBN; a copy of Iref into a
* diode PMOS gives VBP. Neither node is self-biased: no start-up circuit is
* needed. Iref rises with VDDA (1.62 to 1.98 V) while gm/Id falls with
* temperature; first cut, its spread over corners is not yet characterised.
* Ports: vdda, vbn (tail gate bias), vbp (load gate bias), vss.
.subckt kaudra_bias vdda vbn vbp vss
* R = 100 um of xhigh poly (2 kOhm/sq, w = 0.35): ~0.58 MOhm, Iref ~1.9 uA at tt.
XR1 vdda rb vss sky130_fd_pr__res_xhigh_po_0p35 l=100
XR2 rb vbn vss sky130_fd_pr__res_xhigh_po_0p35 l=1
* Reference diode: same L as the RA tails (1 um), 1/40 of one tail's width.
XMD vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* Copy of Iref for the PMOS reference: same device as MD.
XMC vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* PMOS diode: same L as the RA loads (2 um), 1/40 of one load's width.
XMP vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Decoupling (MOS capacitors, ~5 pF each, biased into inversion): VBN
* (~0.7 V) on an NMOS to VSS, VBP (VDDA - 1.2 V) on a PMOS to VDDA, so that VBP
* moves with VDDA as the load diode does. Each bias node feeds switched
* current sources; 5 pF keeps the kick of each amplification start small.
XCN vss vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCP vdda vbp vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=10 m=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends kaudra_bias
