.subckt kaudra_vcm vrefp vrefn vdda vctref vrref vbl vss
* stage-1 top-plate level, midway between the references
XRV1 vrefp vctref vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XRV2 vctref vrefn vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XCV vss vctref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* booster level, 0.45 of VDDA
* The boosters of the VCM and VR switches lift their capacitors from vbl, so
* their charge (about 0.3 uA a booster) stays off the buffered levels.
XRL1 vdda vbl vss sky130_fd_pr__res_xhigh_po_0p35 l=38.5
XRL2 vbl vss vss sky130_fd_pr__res_xhigh_po_0p35 l=31.5
XCL vss vbl vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* amplifier output level from a replica of its input device
* The replica (same L and body on source as the pair, 1/32 of its width)
* follows the top-plate level down to the pair's source level, and the
* divider sets VR at 0.46 of the way from there to VDDA.
XMR vdda vctref vsr vsr sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRA vdda vrref vss sky130_fd_pr__res_xhigh_po_0p35 l=94
XRB vrref vsr vss sky130_fd_pr__res_xhigh_po_0p35 l=80
XRS vsr vss vss sky130_fd_pr__res_xhigh_po_0p35 l=12
XCR vss vrref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends kaudra_vcm
