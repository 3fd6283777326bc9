KAUDRA refbuf_stab: loop gain, load steps and power-up of the reference buffers
Vdda vdda 0 {vdd}
Vrp vrp_s 0 {vrefp}
Rrp vrp_s vrefp {rref}
Vrn vrn_s 0 {vrefn}
Rrn vrn_s vrefn {rref}
Xlev vdda lbn lbp lbc lbpc vctref vrref 0 kaudra_bias
Vrun run 0 {vddd}
Xbias vbn run vdda 0 kaudra_refbuf_bias

* loop broken at each buffer's feedback gate
Xar vrref fbr vr vbn vdda 0 kaudra_refbuf_amp nt=20 wm=4.2 k=60 ns=20 nc=76 lp=0.15 ls=6
Vpr fbr vr dc 0 ac 1
Xac vctref fbc vct vbn vdda 0 kaudra_refbuf_amp wi=2 nt=5 wm=2.1 k=30 ns=15 nc=16 ls=4
Vpc fbc vct dc 0 ac 1

* load steps of 1 uA, sourced then sunk
Xsr vrref vrs vrs vbn vdda 0 kaudra_refbuf_amp nt=20 wm=4.2 k=60 ns=20 nc=76 lp=0.15 ls=6
Isr vrs 0 pwl(0 0 1u 0 1.002u 1u 3u 1u 3.002u 0 5u 0 5.002u -1u 7u -1u 7.002u 0)
Xsc vctref vcs vcs vbn vdda 0 kaudra_refbuf_amp wi=2 nt=5 wm=2.1 k=30 ns=15 nc=16 ls=4
Isc vcs 0 pwl(0 0 1u 0 1.002u 1u 3u 1u 3.002u 0 5u 0 5.002u -1u 7u -1u 7.002u 0)

* power-up with the reset held
Vddp vddp 0 pwl(0 0 10n {vdd})
Vddq vddq 0 pwl(0 0 10n {vdd})
Vrstp rstp 0 pwl(0 0 200n 0 200.2n {vddd})
Xlevp vddq lbnp lbpp lbcp lbpcp vctrefp vrrefp 0 kaudra_bias
Xrefp vrrefp vctrefp rstp vrp vctp vddp 0 kaudra_refbuf

.control
ac dec 40 100 1g
let tr = -v(vr)/v(fbr)
let tc = -v(vct)/v(fbc)
let tdbr = db(tr)
let tdbc = db(tc)
let tphr = 180/pi*cph(tr)
let tphc = 180/pi*cph(tc)
meas ac gr0 find tdbr at=100
meas ac gc0 find tdbc at=100
meas ac ugr when tdbr=0 fall=1
meas ac ugc when tdbc=0 fall=1
meas ac phr find tphr at=ugr
meas ac phc find tphc at=ugc
let pmr = 180 + phr
let pmc = 180 + phc
let pm = min(pmr, pmc)
let ug = min(ugr, ugc) / 1e6
let g0 = min(gr0, gc0)
echo "pm_vr_deg = $&pmr"
echo "pm_vct_deg = $&pmc"
echo "phase_margin_deg = $&pm"
echo "unity_gain_mhz = $&ug"
echo "loop_gain_db = $&g0"

tran 1n 8u
meas tran vr0 find v(vrs) at=0.99u
meas tran vr1 find v(vrs) at=2.99u
meas tran vr3 find v(vrs) at=6.99u
meas tran vc0 find v(vcs) at=0.99u
meas tran vc1 find v(vcs) at=2.99u
meas tran vc3 find v(vcs) at=6.99u
let rout_vr = abs(vr1 - vr0) / 1e-6 / 1e3
let rout_vct = abs(vc1 - vc0) / 1e-6 / 1e3
echo "rout_vr_kohm = $&rout_vr"
echo "rout_vct_kohm = $&rout_vct"
let esr = abs(v(vrs) - vr1)
let esc = abs(v(vcs) - vc1)
meas tran tsr when esr=0.5m cross=last from=1u to=2.99u
meas tran tsc when esc=0.5m cross=last from=1u to=2.99u
let settle = (max(tsr, tsc) - 1u) * 1e9
echo "settle_ns = $&settle"

* power-up: ramp at 0, reset released at 200 ns
meas tran vrf find v(vrp) at=2.4u
meas tran vcf find v(vctp) at=2.4u
let er = abs(v(vrp) - vrf)
let ec = abs(v(vctp) - vcf)
meas tran tr when er=2m cross=last from=0 to=2.4u
meas tran tc when ec=2m cross=last from=0 to=2.4u
let tpre = max(tr, tc) * 1e9
meas tran rr find er at=200n
meas tran rc find ec at=200n
let rerr = max(rr, rc) * 1e3
meas tran wr max er from=200n to=2.4u
meas tran wc max ec from=200n to=2.4u
let wake = max(wr, wc) * 1e3
echo "powerup_ns = $&tpre"
echo "reset_error_mv = $&rerr"
echo "release_step_mv = $&wake"
let pwb = -v(vddp) * i(vddp)
let pwl = -v(vddq) * i(vddq)
meas tran pb avg pwb from=2.0u to=2.4u
meas tran pl avg pwl from=2.0u to=2.4u
let pbuf = pb * 1e6
let plev = pl * 1e6
echo "buffer_power_uw = $&pbuf"
echo "standin_power_uw = $&plev"
.endc
.end
