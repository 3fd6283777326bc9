KAUDRA ra_block: residue amplifier alone between the stage-1 and stage-2 arrays
.include $ROOT/design/kaudra_bias.spice
.include $ROOT/design/kaudra_ratiming.spice
.include $ROOT/design/kaudra_bootstrap.spice
.include $ROOT/design/kaudra_refbuf.spice
.include $ROOT/design/kaudra_comparator.spice

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* bias and the buffered levels, as in the core
Vrstn rst_n 0 {vddd}
Xbias vdda vbn vbp vbc vbpc vctref vrref 0 kaudra_bias
Xref vrref vctref rst_n vr vct vdda 0 kaudra_refbuf

Vbl vbl 0 {0.45*vdd}

* control, frames of 50 ns; the top plates rejoin VCT with the reset, as in the core
Vtp tpw 0 pulse(1 0 20n {tedge} {tedge} {28.75n - tedge} 50n)
Vrs rsw 0 pulse(1 0 30n {tedge} {tedge} {18.75n - tedge} 50n)
Vam amw 0 pulse(0 1 30n {tedge} {tedge} {12.5n - tedge} 50n)
Vs2 s2w 0 pulse(0 1 17.5n {tedge} {tedge} {25n - tedge} 50n)
Btp tp1 0 V = v(vddd) * v(tpw)
Brs rst 0 V = v(vddd) * v(rsw)
Bam amp 0 V = v(vddd) * v(amw)
Bs2 samp2 0 V = v(vddd) * v(s2w)

* residue: the stage-1 bottom plates step by +-rho/2 once the top plates are open;
* frames 0 and 2 hold zero residue
Vres res 0 pwl(0 0 72n 0 73n 0.075 96n 0.075 97n 0 172n 0 173n -0.075 196n -0.075 197n 0)
Bbp bp_s 0 V = vcm_in + 0.5*v(res)
Bbn bn_s 0 V = vcm_in - 0.5*v(res)
Rbp bp_s bp1 {rref}
Rbn bn_s bn1 {rref}

* stage-1 arrays and their top-plate switches
XC1p0 xp bp1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1p1 xp bp1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1p2 xp bp1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1p3 xp bp1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1p4 xp bp1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1p5 xp bp1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1p6 xp bp1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1p7 xp bp1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1p8 xp bp1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1p9 xp bp1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1p10 xp bp1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1p11 xp bp1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1p12 xp bp1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1p13 xp bp1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1p14 xp bp1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1p15 xp bp1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1n0 xn bn1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1n1 xn bn1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1n2 xn bn1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1n3 xn bn1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1n4 xn bn1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1n5 xn bn1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1n6 xn bn1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1n7 xn bn1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1n8 xn bn1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1n9 xn bn1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1n10 xn bn1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1n11 xn bn1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1n12 xn bn1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1n13 xn bn1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1n14 xn bn1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1n15 xn bn1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Xbs1 vbl bst1 tp1 vdda 0 kaudra_bootstrap
XMtp xp bst1 vct 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtn xn bst1 vct 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* comparator 1 on the top plates, idle
Xcmp1 xn xp 0 c1p c1n c1r vdda 0 kaudra_comparator

* amplifier
Xbsr vbl bst rst vdda 0 kaudra_bootstrap
Xrat amp rst rst_n ampd ampb ampc rstb vdda 0 kaudra_ratiming
Xra xp xn op on vr rst rstb ampd ampb ampc bst vbn vbp vbc vbpc vdda 0 kaudra_resamp

* stage-2 arrays, top plates on VR, and the bus switches
Xbs2p op bst2p samp2 vdda 0 kaudra_bootstrap
Xbs2n on bst2n samp2 vdda 0 kaudra_bootstrap
XMi4p b4p bst2p op 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2p4_0 vr b4p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2p4_1 vr b4p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2p4_2 vr b4p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2p4_3 vr b4p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2p4_4 vr b4p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2p4_5 vr b4p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2p4_6 vr b4p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2p4_7 vr b4p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2p4_8 vr b4p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2p4_9 vr b4p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2p4_10 vr b4p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2p4_11 vr b4p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2p4_12 vr b4p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2p4_13 vr b4p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2p4_14 vr b4p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2p4_15 vr b4p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMi3p b3p bst2p op 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2p3_0 vr b3p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2p3_1 vr b3p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2p3_2 vr b3p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2p3_3 vr b3p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2p3_4 vr b3p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2p3_5 vr b3p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2p3_6 vr b3p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2p3_7 vr b3p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMi2p b2p bst2p op 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XC2p2_0 vr b2p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2p2_1 vr b2p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2p2_2 vr b2p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2p2_3 vr b2p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMi1p b1p bst2p op 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2p1_0 vr b1p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2p1_1 vr b1p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMi0p b0p bst2p op 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2p0_0 vr b0p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMixp bxp bst2p op 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2px_0 vr bxp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMi4n b4n bst2n on 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2n4_0 vr b4n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2n4_1 vr b4n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2n4_2 vr b4n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2n4_3 vr b4n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2n4_4 vr b4n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2n4_5 vr b4n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2n4_6 vr b4n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2n4_7 vr b4n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2n4_8 vr b4n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2n4_9 vr b4n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2n4_10 vr b4n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2n4_11 vr b4n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2n4_12 vr b4n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2n4_13 vr b4n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2n4_14 vr b4n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2n4_15 vr b4n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMi3n b3n bst2n on 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2n3_0 vr b3n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2n3_1 vr b3n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2n3_2 vr b3n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2n3_3 vr b3n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2n3_4 vr b3n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2n3_5 vr b3n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2n3_6 vr b3n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2n3_7 vr b3n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMi2n b2n bst2n on 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XC2n2_0 vr b2n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2n2_1 vr b2n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2n2_2 vr b2n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2n2_3 vr b2n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMi1n b1n bst2n on 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2n1_0 vr b1n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2n1_1 vr b1n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMi0n b0n bst2n on 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2n0_0 vr b0n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMixn bxn bst2n on 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2nx_0 vr bxn sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* reference switches of the stage-2 groups, held open
XMRp4p b4p vdda vrefp vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRn4p b4p 0 vrefn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRp3p b3p vdda vrefp vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRn3p b3p 0 vrefn 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRp2p b2p vdda vrefp vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRn2p b2p 0 vrefn 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRp1p b1p vdda vrefp vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRn1p b1p 0 vrefn 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRp0p b0p vdda vrefp vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRn0p b0p 0 vrefn 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRpxp bxp vdda vrefp vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRnxp bxp 0 vrefn 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRp4n b4n vdda vrefp vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRn4n b4n 0 vrefn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRp3n b3n vdda vrefp vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRn3n b3n 0 vrefn 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRp2n b2n vdda vrefp vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRn2n b2n 0 vrefn 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRp1n b1n vdda vrefp vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRn1n b1n 0 vrefn 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRp0n b0n vdda vrefp vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRn0n b0n 0 vrefn 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRpxn bxn vdda vrefp vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRnxn bxn 0 vrefn 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vrp vrp_s 0 {vrefp}
Rrp vrp_s vrefp {rref}
Vrn vrn_s 0 {vrefn}
Rrn vrn_s vrefn {rref}

* gear, more iterations a step and tighter charge and current tolerances:
* without them the run stops at a stage-2 sampling edge onto a far level
.option method=gear itl4=100 chgtol=1e-16 abstol=1e-13
.tran 200p 200n
.save v(op) v(on)
.control
run
meas tran opa find v(op) at=92.45e-9
meas tran ona find v(on) at=92.45e-9
meas tran opz find v(op) at=142.45e-9
meas tran onz find v(on) at=142.45e-9
meas tran opb find v(op) at=192.45e-9
meas tran onb find v(on) at=192.45e-9
let voa = opa - ona
let voz = opz - onz
let vob = opb - onb
let slope = (voa - vob) / 0.15
let gain = -slope
let os = 1000 * ((voa + voz + vob) / 3) / slope
* settling from the +-75 mV frames, halfway and at the end
meas tran oph find v(op) at=86.25e-9
meas tran onh find v(on) at=86.25e-9
meas tran obh find v(op) at=186.25e-9
meas tran nbh find v(on) at=186.25e-9
let dend = voa - vob
let dmid = (oph - onh) - (obh - nbh)
let rs = (dend - dmid) / dend
let rs = max(min(rs, 0.99), 0.01)
let xs = 2 * ln((1 - rs) / rs)
echo "gain = $&gain"
echo "offset_mv = $&os"
echo "x_settle = $&xs"
.endc
.end
