KAUDRA samp_delay: supply sensitivity of the stage-1 sampling instant (analog part)
* Second-review case: supply ripple moves the sampling instant. With bottom-
* plate sampling the instant is the opening of the stage-1 top-plate switches:
* tp1 falls at c2 rising, and the VCM booster (kaudra_bootstrap, clk = tp1)
* pulls their gate (bstcm) down. This bench measures the delay from tp1 at
* half VDDD to bstcm falling through VCM + 0.5 V (the switch is off below
* about VCM + Vth), with VDDA and VDDD both at the corner's value (frame 1),
* 50 mV above it (frame 2) and 50 mV below it (frame 3), held over each whole
* frame. kaudra_core with ideal control (bench_ctrl); stage-1 input 0.
* Figures: tp_delay_ps (frame 1), tp_delay_sens_ps (the larger |change| for
* +-50 mV). The logic's share (CLK to tp1 through the routed clock tree
* against VDDD) comes from the routed netlist, a later build step; the model's
* ripple run adds both.
.include $ROOT/design/kaudra_core.spice
.include $ROOT/benches/core_ic.spice
.include $ROOT/benches/bench_ctrl.spice

.param dv = 0.05
Vdda vdda 0 pwl(0 {vdd} 190n {vdd} 191n {vdd + dv} 290n {vdd + dv} 291n {vdd - dv})
Vddd vddd 0 pwl(0 {vddd} 190n {vddd} 191n {vddd + dv} 290n {vddd + dv} 291n {vddd - dv})
Vrp vrp_s 0 {vrefp}
Rrp vrp_s vrefp {rref}
Vrn vrn_s 0 {vrefn}
Rrn vrn_s vrefn {rref}
Vsp vinp_s 0 {vcm_in}
Vsn vinn_s 0 {vcm_in}
Rsp vinp_s vinp {rsig}
Rsn vinn_s vinn {rsig}

Xctl vddd sample1 tp1 d13 d12 d11 d10 shift ra_rst ra_amp samp2 tp2
+ d24 d23 d22 d21 d20 clk_c1 clk_c2 bench_ctrl b3=1 b2=0 b1=0 b0=0
Xcore vinp vinn vrefp vrefn sample1 tp1 d13 d12 d11 d10 shift ra_rst ra_amp samp2 tp2
+ d24 d23 d22 d21 d20 clk_c1 clk_c2 cmp1 rdy1 cmp2 rdy2 vcm vr vdda 0 kaudra_core

Bth th 0 V = v(vcm) + 0.5
Bhalf half 0 V = 0.5 * v(vddd)
Bdt dt 0 V = v(xcore.bstcm) - v(th)
Bdp dp 0 V = v(tp1) - v(half)

.tran 10p 0.33u
.save v(dt) v(dp)
.meas tran t1a when v(dp)=0 fall=1 td=120n
.meas tran t1b when v(dt)=0 fall=1 td=120n
.meas tran t2a when v(dp)=0 fall=1 td=220n
.meas tran t2b when v(dt)=0 fall=1 td=220n
.meas tran t3a when v(dp)=0 fall=1 td=320n
.meas tran t3b when v(dt)=0 fall=1 td=320n
.meas tran tp_delay_ps param='(t1b - t1a) * 1e12'
.meas tran tp_delay_sens_ps param='max(abs(t2b - t2a - t1b + t1a), abs(t3b - t3a - t1b + t1a)) * 1e12'
.end
