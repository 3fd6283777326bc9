KAUDRA bias_startup: kaudra_bias from a fast and a slow supply ramp
Vfast vfast 0 pwl(0 0 10n {vdd})
Vslow vslow 0 pwl(0 0 10u {vdd})
Xfast vfast fbn fbp fbc fbpc fctref frref 0 kaudra_bias
Xslow vslow sbn sbp sbc sbpc sctref srref 0 kaudra_bias

.tran 2n 13u 0 0.5n
.control
save @m.xfast.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xslow.xmp1.msky130_fd_pr__pfet_01v8[id]
run
let ifast = 1e6 * @m.xfast.xmp1.msky130_fd_pr__pfet_01v8[id]
let islow = 1e6 * @m.xslow.xmp1.msky130_fd_pr__pfet_01v8[id]

* each core judged over a late microsecond: above 0.5 uA and within 1% peak to peak
meas tran fmax max ifast from=2u to=3u
meas tran fmin min ifast from=2u to=3u
meas tran favg avg ifast from=2u to=3u
meas tran smax max islow from=12u to=13u
meas tran smin min islow from=12u to=13u
meas tran savg avg islow from=12u to=13u
let fpp = 100 * (fmax - fmin) / favg
let spp = 100 * (smax - smin) / savg
let ok = 0
if fmin > 0.5 & smin > 0.5 & fpp < 1 & spp < 1
  let ok = 1
end

* start time of the fast ramp's core, to 90% of its late mean
let fend = 0.9 * favg
meas tran tstart when ifast=fend cross=1
let tstart_ns = 1e9 * tstart

echo "startup_ok = $&ok"
echo "ibias_fast_ua = $&favg"
echo "ibias_slow_ua = $&savg"
echo "ripple_fast_pct = $&fpp"
echo "ripple_slow_pct = $&spp"
echo "t_start_ns = $&tstart_ns"
.endc
.end
