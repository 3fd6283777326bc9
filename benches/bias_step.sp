KAUDRA bias_step: kaudra_bias after a 10 mV supply step, with its loads
.include $ROOT/design/kaudra_refbuf.spice
.include $ROOT/design/kaudra_vcm.spice
.include $ROOT/design/kaudra_bootstrap.spice
.include $ROOT/design/kaudra_ratiming.spice

Vdda vdda 0 pwl(0 {vdd} 100n {vdd} 101n {vdd + 0.01})
Xbias vdda vbn vbp vbc vbpc vctref vrref 0 kaudra_bias

* loads: both buffers running, the amplifier held in reset
Vrstn rst_n 0 {vddd}
Xref vrref vctref rst_n vr vct vdda 0 kaudra_refbuf
Xvcm vdda vbl 0 kaudra_vcm
Vrs rst 0 pwl(0 0 20n 0 {20n + tedge} {vddd})
Xbsr vbl bst rst vdda 0 kaudra_bootstrap
Xrat 0 rst rst_n ampd ampb ampc rstb vdda 0 kaudra_ratiming
Xra vct vct op on vr rst rstb ampd ampb ampc bst vbn vbp vbc vbpc vdda 0 kaudra_resamp

.tran 1n 3u 0 0.25n
.control
save @m.xbias.xmp1.msky130_fd_pr__pfet_01v8[id] v(vctref) v(xbias.su)
run

* core current over the last microsecond
let icore = @m.xbias.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran imax max icore from=2u to=3u
meas tran imin min icore from=2u to=3u
meas tran iavg avg icore from=2u to=3u
meas tran vmax max v(vctref) from=2u to=3u
meas tran vmin min v(vctref) from=2u to=3u
meas tran su avg v(xbias.su) from=2u to=3u
let ripple = 100 * (imax - imin) / iavg
let icore_ua = 1e6 * iavg
let vctref_pp = 1e3 * (vmax - vmin)
echo "core_ripple_pct = $&ripple"
echo "icore_ua = $&icore_ua"
echo "vctref_pp_mv = $&vctref_pp"
echo "su_v = $&su"
.endc
.end
