KAUDRA bias: currents and levels of kaudra_bias
Vdda vdda 0 {vdd}
Xbias vdda vbn vbp vbc vbpc vctref vrref 0 kaudra_bias

* copies of the reference and of one tail
Vm1 m1 0 0.5
XMr m1 xbias.ng 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=2 ad=0.49 as=0.49 pd=3.94 ps=3.94
Vm2 m2 0 0.25
XMt m2 vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58

* one load at its operating point
Vm3 m3 0 {vdd - 0.3}
XMl m3 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1.5 m=9 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pair device at the tail current
Vgp gp 0 0.9
Vdp dp 0 0.6
Fcp 0 sp Vm2 1
XMp dp gp sp sp sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=66.6 ps=66.6
Fcq 0 sq Vm2 1.05
XMq dp gp sq sq sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=66.6 ps=66.6

.op
.control
run
let ib = -1e6 * i(vm1)
let it = -1e6 * i(vm2)
let gm = -1e3 * 0.05 * i(vm2) / (v(sp) - v(sq))
let vsp = v(sp)
let idd = -1e6 * i(vdda)
echo "ibias_ua = $&ib"
echo "itail_ua = $&it"
let il = 1e6 * i(vm3)
echo "iload_ua = $&il"
echo "pair_gm_ms = $&gm"
echo "pair_source_v = $&vsp"
echo "vbn_v = $&v(vbn)"
echo "vbp_v = $&v(vbp)"
echo "vbc_v = $&v(vbc)"
echo "vbpc_v = $&v(vbpc)"
echo "vctref_v = $&v(vctref)"
echo "vrref_v = $&v(vrref)"
echo "idd_ua = $&idd"
print v(xbias.ng) v(xbias.pg) v(xbias.nr) v(xbias.su)
.endc
.end
