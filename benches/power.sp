KAUDRA power: the whole converter converting a -1 dBFS near-Nyquist sine at typical
.include $ROOT/design/kaudra_core.spice

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vrp vrp_s 0 {vrefp}
Rrp vrp_s vrefp {rref}
Vrn vrn_s 0 {vrefn}
Rrn vrn_s vrefn {rref}

* -1 dBFS: 1.2 V * 10^(-1/20) differential peak
.param amp = {1.2 * pow(10, -1/20)}
.param fin = {2047/4096 * 10e6}
Bsp vinp_s 0 V = vcm_in + 0.5*amp*sin(2*pi*fin*time)
Bsn vinn_s 0 V = vcm_in - 0.5*amp*sin(2*pi*fin*time)
Rsp vinp_s vinp {rsig}
Rsn vinn_s vinn {rsig}

* 80 MHz clock, reset for the first frame
Vclk clk 0 pulse(0 {vddd} 0 {tedge} {tedge} {0.5/fclk - tedge} {1/fclk})
Vrst rst_n 0 pwl(0 0 105n 0 {105n + tedge} {vddd})

Xcore vinp vinn vrefp vrefn sample1 tp1 d13 d12 d11 d10 shift ra_rst ra_amp samp2 tp2
+ d24 d23 d22 d21 d20 clk_c1 clk_c2 cmp1 rdy1 cmp2 rdy2 rst_n vcm vr vdda 0 kaudra_core

* logic: analog -> digital at half VDDD, the co-simulated control, digital -> analog
aain [clk rst_n cmp1 rdy1 cmp2 rdy2] [dclk drst dcmp1 drdy1 dcmp2 drdy2] a2d
.model a2d adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
actl [dclk drst dcmp1 drdy1 dcmp2 drdy2]
+ [dsample1 dtp1 dd13 dd12 dd11 dd10 dshift dra_rst dra_amp dsamp2 dtp2
+  dd24 dd23 dd22 dd21 dd20 dclk_c1 dclk_c2
+  do7 do6 do5 do4 do3 do2 do1 do0 ddvalid dundec] ctl
* delay: clock to output of a flip-flop and its output buffer (tt estimate)
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/kaudra_ctrl.vvp"] delay=300p
aout [dsample1 dtp1 dd13 dd12 dd11 dd10 dshift dra_rst dra_amp dsamp2 dtp2
+  dd24 dd23 dd22 dd21 dd20 dclk_c1 dclk_c2]
+ [sample1 tp1 d13 d12 d11 d10 shift ra_rst ra_amp samp2 tp2
+  d24 d23 d22 d21 d20 clk_c1 clk_c2] d2a
aobs [do7 do6 do5 do4 do3 do2 do1 do0 ddvalid dundec]
+ [o7 o6 o5 o4 o3 o2 o1 o0 dvalid undec] d2a
.model d2a dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p

.tran 50p 1.7u
.save i(vdda) i(vddd) i(vrp) i(vrn)
.meas tran ia avg i(vdda) from=100n to=1.7u
.meas tran id avg i(vddd) from=100n to=1.7u
.meas tran ip avg i(vrp) from=100n to=1.7u
.meas tran in avg i(vrn) from=100n to=1.7u
.meas tran p_vdda_uw param='abs(ia*vdd)*1e6'
.meas tran p_vddd_uw param='abs(id*vddd)*1e6'
.meas tran p_vrefp_uw param='abs(ip*vrefp)*1e6'
.meas tran p_vrefn_uw param='abs(in*vrefn)*1e6'
.meas tran analog_uw param='p_vdda_uw + p_vddd_uw + p_vrefp_uw + p_vrefn_uw'
.end
