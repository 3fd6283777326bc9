* kaudra_resamp: capacitively degenerated dynamic residue amplifier, gain -8.
* (outp - outn) = -G * (inp - inn), G = (2*CS/CL)*(1-exp(-x))*(1-m)/(1+(G0+1)*gds/gm).
* Ports: inp inn (stage-1 top plates XP XN), outp outn (stage-2 bottom-plate bus
* OP ON), vr (output level), rst (reset, high from c7 falling to c6 rising),
* amp (high for c6), bst (boosted gate of the VR switches, VR + VDDA while rst
* is high, from a kaudra_bootstrap with in = VR, clk = rst), vbn vbp (bias from
* kaudra_bias; added ports), vdda, vss.
*
* Structure. An NMOS pair (M1) with CS floating between its sources (sp, sn);
* current-source tails (MT) below, PMOS current-source loads (ML) above, both
* on a floating reservoir CR (rtop, rbot) recharged to VDDA/VSS during reset.
* While amplifying the reservoir floats: what the loads take from rtop the
* tails give to rbot, so the outputs' common mode keeps its charge. NMOS
* cascodes (MC), gated by the delayed amp, isolate the pair's drains during
* reset (so the sources can sit at VSS with no current while the inputs swing
* 0.3 to 1.5 V) and raise the pair's output resistance while amplifying.
.subckt kaudra_resamp inp inn outp outn vr rst rstb ampd ampb ampc bst vbn vbp vdda vss

* --- input pair: W*L = 16 um2 for offset sigma ~0.85 mV per device
* (3.36 mV*um); W = 16 keeps Cgd (Miller loss G*Cgd/C(XP)) near 5%; L = 1 um
* keeps DIBL small (the pair's drains follow the outputs through the triode
* cascode). Body on source (isolated p-well in deep n-well): with the body on
* VSS the sources follow the gates only by gm/(gm+gmb) ~ 0.75, which would be
* a corner- and level-dependent gain loss. 4 fingers of 4 um.
XM1p dp inp sp sp sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.32 as=3.48 pd=17.16 ps=25.74
XM1n dn inn sn sn sky130_fd_pr__nfet_01v8 w=16 l=1 ad=2.32 as=3.48 pd=17.16 ps=25.74

* --- degeneration CS: 160 stage-2 unit cells (2x2 um MIM, ~9.2 fF) between the
* sources, half in each orientation so the bottom-plate parasitic is balanced.
* 2*CS/CL = 2*160/32.5 = 9.8 before the exp, Miller, tracking and gds losses
* (first cut: centre incremental gain 7.9 at tt).
XCSa sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=80
XCSb sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=80

* --- common-mode charge compensation: when amplification starts the sources
* rise from VSS to ~0.25 V and the pair's drains from VSS to the outputs; the
* charge on their capacitance to outside nodes (Cgs to XP, junctions) comes
* out of the floating island and would pull the outputs' common mode ~0.2 V
* below VR (and load VR with ~3 uA). Five unit cells from each source to
* ampd (which rises by VDDA on the same edge) put that charge back.
* Their clock is ampc, which rises with ampd but falls ~1.5 ns after it: at
* the end of amplification the cascodes, tail and load switches open first,
* and only then does the falling edge kick the (by then isolated) sources
* down. Kicked while the cascodes still conducted, the pair discharged both
* outputs by ~1 V before the stage-2 bus had opened (adc_dc, tt).
XCKp sp ampc sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=5
XCKn sn ampc sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=5

* --- cascodes / drain switches: gate at VDDA while amplifying; wide and short
* so that in triode (lowest output) they drop < 10 mV; 2 fingers of 4 um.
XMCp outp ampd dp vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMCn outn ampd dn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=1.16 as=2.32 pd=8.58 ps=17.16

* --- tails: current sources, 40x the bias diode (W 1.5, L 1). The pair's
* sources sit only ~0.2 V above rbot (gate CM 0.94 V less the pair's Vgs), so
* the tails run near weak inversion (W/L = 60, Vdsat < 0.1 V) to stay
* saturated there: their gds is a differential path across CS through tcm.
* 12 fingers of 5 um.
XMTp sp vbn tcm vss sky130_fd_pr__nfet_01v8 w=60 l=1 ad=8.7 as=10.15 pd=63.5 ps=74.1
XMTn sn vbn tcm vss sky130_fd_pr__nfet_01v8 w=60 l=1 ad=8.7 as=10.15 pd=63.5 ps=74.1
* tail switch to the reservoir bottom (on while amplifying)
XMST tcm ampd rbot vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=2.9 pd=10.58 ps=21.16

* --- loads: PMOS current sources, 40x the bias diode (W 1, L 2); L = 2 um for
* low gds (its leak gds*T/CL is a gain loss); source and well on the floating
* rtop. Their gate gp is sampled from VBP during reset and floats while
* amplifying, so Vsg (and the current) is held against rtop, and no island node
* with a large capacitance to an outside node moves when amplification starts
* (that charge would land on the outputs' common mode).
XMLp ldp gp rtop rtop sky130_fd_pr__pfet_01v8 w=40 l=2 ad=5.8 as=7.25 pd=42.3 ps=52.9
XMLn ldn gp rtop rtop sky130_fd_pr__pfet_01v8 w=40 l=2 ad=5.8 as=7.25 pd=42.3 ps=52.9
XMGS gp rst vbp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* load switches to the outputs (on while amplifying; below ~1 V out they act
* as PMOS cascodes with gate at 0)
XMSLp outp ampb ldp rtop sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMSLn outn ampb ldn rtop sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=1.45 as=2.9 pd=10.58 ps=21.16

* --- reservoir CR: PMOS inversion capacitor, ~12 pF (15 x 100 um2), gate on
* rbot, channel and well on rtop; droops ~2*I*T/CR ~ 0.1 V per amplification.
XCR rtop rbot rtop rtop sky130_fd_pr__pfet_01v8 w=10 l=10 m=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* recharge switches (during reset)
XMRT rtop rstb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRB rbot rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- reset: drains to VR through boosted NMOS switches; both sources (both
* plates of CS) to VSS, which shorts CS and holds one level with no current.
XMRDp outp bst vr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRDn outn bst vr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRSp sp rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRSn sn rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends kaudra_resamp
