KAUDRA bias_startup: kaudra_bias from a supply ramped up with a real edge
Vdda vdda 0 pwl(0 0 1u {vdd} 3u {vdd})
Xbias vdda vbn vbp vbc vbpc vctref vrref 0 kaudra_bias

* copy of the reference current
Vm1 m1 0 0.5
XMr m1 xbias.ng 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=2 ad=0.49 as=0.49 pd=3.94 ps=3.94

.tran 2n 3u
.control
run
meas tran ib find i(vm1) at=2.95e-6
meas tran vn find v(vbn) at=2.95e-6
let ibu = -1e6 * ib
let ok = 0
if ibu > 0.5
  let ok = 1
end
echo "startup_ok = $&ok"
echo "ibias_ua = $&ibu"
echo "vbn_v = $&vn"
.endc
.end
