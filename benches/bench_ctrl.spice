.subckt bench_ctrl vddd sample1 tp1 d13 d12 d11 d10 shift ra_rst ra_amp samp2 tp2
+ d24 d23 d22 d21 d20 clk_c1 clk_c2 rst_n b3=1 b2=0 b1=0 b0=0
.param te = {tedge}
.param tw = {12.5n - tedge}
* windows of the conversions
Vt3 t3 0 pulse(0 1 125n {te} {te} {tw} 100n)
Vh3 h3 0 pulse(0 1 137.5n {te} {te} {87.5n - tedge} 100n)
Vt2 t2 0 pulse(0 1 137.5n {te} {te} {tw} 100n)
Vh2 h2 0 pulse(0 1 150n {te} {te} {75n - tedge} 100n)
Vt1 t1 0 pulse(0 1 150n {te} {te} {tw} 100n)
Vh1 h1 0 pulse(0 1 162.5n {te} {te} {62.5n - tedge} 100n)
Vt0 t0 0 pulse(0 1 162.5n {te} {te} {tw} 100n)
Vh0 h0 0 pulse(0 1 175n {te} {te} {50n - tedge} 100n)
Vsh sh 0 pulse(0 1 175n {te} {te} {50n - tedge} 100n)
Vtr tr 0 pulse(0 1 193.75n {te} {te} {31.25n - tedge} 100n)
Vrs rs 0 pulse(0 1 193.75n {te} {te} {81.25n - tedge} 100n)
Vam am 0 pulse(0 1 175n {te} {te} {tw} 100n)
Vs2 s2 0 pulse(0 1 162.5n {te} {te} {25n - tedge} 100n)
* reset windows: tracking to c2, amplifier reset to c6, stage-2 plates to c1;
* they rise 1 ns in, as the logic's outputs do, so the boosters see an edge
Vzr zr 0 pwl(0 0 1n 0 {1n + te} 1 {112.5n} 1 {112.5n + te} 0)
Vztr ztr 0 pwl(0 0 1n 0 {1n + te} 1 {125n} 1 {125n + te} 0)
Vzrs zrs 0 pwl(0 0 1n 0 {1n + te} 1 {175n} 1 {175n + te} 0)
Vzn zn 0 pwl(0 1 {105n} 1 {105n + te} 0)
Bn rst_n 0 V = v(vddd) * (1 - v(zn))

* levels at vddd
Bd13 d13 0 V = v(vddd) * (v(t3) + b3*v(h3))
Bd12 d12 0 V = v(vddd) * (v(t2) + b2*v(h2))
Bd11 d11 0 V = v(vddd) * (v(t1) + b1*v(h1))
Bd10 d10 0 V = v(vddd) * (v(t0) + b0*v(h0))
Bshift shift 0 V = v(vddd) * v(sh)
Bsamp1 sample1 0 V = v(vddd) * min(1, v(tr) + v(ztr))
Btp1 tp1 0 V = v(vddd) * min(1, v(tr) + v(ztr))
Brs ra_rst 0 V = v(vddd) * min(1, v(rs) + v(zrs))
Bamp ra_amp 0 V = v(vddd) * v(am)
Bsamp2 samp2 0 V = v(vddd) * min(1, v(s2) + v(zr))
Btp2 tp2 0 V = v(vddd) * min(1, v(s2) + v(zr))
Bd24 d24 0 V = v(vddd)
Vd23 d23 0 0
Vd22 d22 0 0
Vd21 d21 0 0
Vd20 d20 0 0
Vc1 clk_c1 0 0
Vc2 clk_c2 0 0
.ends bench_ctrl
