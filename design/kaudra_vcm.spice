* kaudra_vcm: VCM = (VREFP + VREFN)/2 and VR, the residue amplifier's output
* level. No feedback amplifier.
* Ports: vrefp vrefn vdda vcm vr vbl vss. vbl (a port added to the plan's
* list) is the level that the boosters of the VCM and VR switches take as
* their `in`: a booster lifts its capacitor's bottom plate from `in` each
* cycle, and that charge (about 0.3 uA a booster at 10 MS/s) on VCM or VR
* themselves pulled VCM from 0.90 to 0.64 V (adc_dc, tt, first cut). The
* switches pass a fixed level, so a gate of vbl + 0.9*VDDA serves as well.
.subckt kaudra_vcm vrefp vrefn vdda vcm vr vbl vss
* --- VCM: two equal xhigh-poly resistors (2 kOhm/sq, w 0.35, l 17.5 um each,
* ~100 kOhm) between the references: 200 kOhm, 6 uA, loads each 100 ohm
* reference by 0.6 mV (the plan's figure). Same width and length, so the
* ratio holds over corners. Thevenin 50 kOhm: the stage-1 top plates return
* about 40 fC of common-mode charge each conversion (the half-LSB shift moves
* one side only), which then costs VCM about 20 mV.
XRV1 vrefp vcm vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XRV2 vcm vrefn vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5
* decoupling, ~10 pF NMOS in inversion (gate at 0.9 V): a conversion's
* charge moves VCM by < 5 mV
XCV vss vcm vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
* --- vbl: booster level, 0.45*VDDA from a 400 kOhm divider (4.5 uA): the
* switch gates sit at vbl + 0.9*VDDA, so Vgs = vbl + 0.9*VDDA - VCM stays
* below 1.98 V at ff_hot (1.97 V) and above 1.4 V at ss_cold. The boosters
* draw about 1 uA in all from it: about 0.1 V of droop, which only lowers
* those switches' Vgs. Decoupled by ~3 pF.
XRL1 vdda vbl vss sky130_fd_pr__res_xhigh_po_0p35 l=38.5
XRL2 vbl vss vss sky130_fd_pr__res_xhigh_po_0p35 l=31.5
XCL vss vbl vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* --- VR: a replica of the RA's input device (same L, same body-on-source,
* 1/32 of its width) as a follower from VCM gives VSR ~ the pair's source
* level; VR = VSR + 0.46*(VDDA - VSR), mid-window between the falling output's
* floor (pair's source + swing) and the rising output's ceiling (VDDA less the
* load's headroom), so it tracks the pair's Vgs and VDDA.
XMR vdda vcm vsr vsr sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRA vdda vr vss sky130_fd_pr__res_xhigh_po_0p35 l=94
XRB vr vsr vss sky130_fd_pr__res_xhigh_po_0p35 l=80
* replica sink: ~3.5 uA at VSR ~ 0.25 V (2.2 uA through the replica, the rest
* from the divider)
XRS vsr vss vss sky130_fd_pr__res_xhigh_po_0p35 l=12
* decoupling of VR: ~6 pF NMOS in inversion (gate at ~1 V); VR recharges the RA
* drains and the stage-2 top plates each conversion
XCR vss vr vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends kaudra_vcm
