KAUDRA samp_delay: supply sensitivity of the stage-1 sampling instant (analog part)
.include $ROOT/design/kaudra_core.spice
.include $ROOT/benches/bench_ctrl.spice

.param dv = 0.05
Vdda vdda 0 pwl(0 {vdd} 290n {vdd} 291n {vdd + dv} 390n {vdd + dv} 391n {vdd - dv})
Vddd vddd 0 pwl(0 {vddd} 290n {vddd} 291n {vddd + dv} 390n {vddd + dv} 391n {vddd - dv})
Vrp vrp_s 0 {vrefp}
Rrp vrp_s vrefp {rref}
Vrn vrn_s 0 {vrefn}
Rrn vrn_s vrefn {rref}
Vsp vinp_s 0 {vcm_in}
Vsn vinn_s 0 {vcm_in}
Rsp vinp_s vinp {rsig}
Rsn vinn_s vinn {rsig}

Xctl vddd sample1 tp1 d13 d12 d11 d10 shift ra_rst ra_amp samp2 tp2
+ d24 d23 d22 d21 d20 clk_c1 clk_c2 rst_n bench_ctrl b3=1 b2=0 b1=0 b0=0
Xcore vinp vinn vrefp vrefn sample1 tp1 d13 d12 d11 d10 shift ra_rst ra_amp samp2 tp2
+ d24 d23 d22 d21 d20 clk_c1 clk_c2 cmp1 rdy1 cmp2 rdy2 rst_n vcm vr vdda 0 kaudra_core

Bth th 0 V = v(vcm) + 0.5
Bhalf half 0 V = 0.5 * v(vddd)
Bdt dt 0 V = v(xcore.bstcm) - v(th)
Bdp dp 0 V = v(tp1) - v(half)

.tran 10p 0.43u
.save v(dt) v(dp)
.meas tran t1a when v(dp)=0 fall=1 td=220n
.meas tran t1b when v(dt)=0 fall=1 td=220n
.meas tran t2a when v(dp)=0 fall=1 td=320n
.meas tran t2b when v(dt)=0 fall=1 td=320n
.meas tran t3a when v(dp)=0 fall=1 td=420n
.meas tran t3b when v(dt)=0 fall=1 td=420n
.meas tran tp_delay_ps param='(t1b - t1a) * 1e12'
.meas tran tp_delay_sens_ps param='max(abs(t2b - t2a - t1b + t1a), abs(t3b - t3a - t1b + t1a)) * 1e12'
.end
