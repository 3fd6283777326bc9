.subckt kaudra_vcm vdda vbl vss
* booster level, 0.45 of VDDA
* The boosters of the VCM and VR switches lift their capacitors from vbl, so
* their charge stays off the buffered levels. Under that load vbl sits well
* below 0.45 VDDA (about 0.5 V at ss_cold).
XRL1 vdda vbl vss sky130_fd_pr__res_xhigh_po_0p35 l=38.5
XRL2 vbl vss vss sky130_fd_pr__res_xhigh_po_0p35 l=31.5
XCL vss vbl vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends kaudra_vcm
