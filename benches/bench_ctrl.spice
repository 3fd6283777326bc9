* bench_ctrl: ideal conversion control for the residue-amplifier benches
* (ra_gain, ra_supply, ra_offset). It drives kaudra_core's control inputs with
* the timing of kaudra_ctrl (frames of 100 ns, clocks c0..c7 of 12.5 ns, frame
* 0 starting at time 0), with tedge edges and levels that follow the node
* vddd. Stage 1 runs its four real trials towards the fixed code b3 b2 b1 b0
* in every frame (design review R7); the comparators are not clocked; stage 2
* samples the residue at c7 rising and its bits stay at the first trial
* (d4 = 1, the others 0), so that its top plates sit within a residue of VR,
* as in a conversion. With all bits 0 they were driven 0.3 V below ground and
* 0.3 V above VDDA each frame (ra_gain, tt), which a conversion never does.
*
* Windows (ns into the frame): trial of bit k at its clock, then the bit's
* value until c2 of the next frame; shift c6..c2; tracking c7 falling..c2;
* RA reset c7 falling..c6; RA amplifies c6; stage-2 sampling c5..c7.
.subckt bench_ctrl vddd sample1 tp1 d13 d12 d11 d10 shift ra_rst ra_amp samp2 tp2
+ d24 d23 d22 d21 d20 clk_c1 clk_c2 b3=1 b2=0 b1=0 b0=0
.param te = {tedge}
.param tw = {12.5n - tedge}
* 0/1 windows
Vt3 t3 0 pulse(0 1 25n   {te} {te} {tw} 100n)
Vh3 h3 0 pulse(0 1 37.5n {te} {te} {87.5n - tedge} 100n)
Vt2 t2 0 pulse(0 1 37.5n {te} {te} {tw} 100n)
Vh2 h2 0 pulse(0 1 50n   {te} {te} {75n - tedge} 100n)
Vt1 t1 0 pulse(0 1 50n   {te} {te} {tw} 100n)
Vh1 h1 0 pulse(0 1 62.5n {te} {te} {62.5n - tedge} 100n)
Vt0 t0 0 pulse(0 1 62.5n {te} {te} {tw} 100n)
Vh0 h0 0 pulse(0 1 75n   {te} {te} {50n - tedge} 100n)
Vsh sh 0 pulse(0 1 75n   {te} {te} {50n - tedge} 100n)
Vtr tr 0 pulse(0 1 93.75n {te} {te} {31.25n - tedge} 100n)
Vrs rs 0 pulse(0 1 93.75n {te} {te} {81.25n - tedge} 100n)
Vam am 0 pulse(0 1 75n   {te} {te} {tw} 100n)
Vs2 s2 0 pulse(0 1 62.5n {te} {te} {25n - tedge} 100n)
* levels at vddd
Bd13 d13 0 V = v(vddd) * (v(t3) + b3*v(h3))
Bd12 d12 0 V = v(vddd) * (v(t2) + b2*v(h2))
Bd11 d11 0 V = v(vddd) * (v(t1) + b1*v(h1))
Bd10 d10 0 V = v(vddd) * (v(t0) + b0*v(h0))
Bshift shift 0 V = v(vddd) * v(sh)
Bsamp1 sample1 0 V = v(vddd) * v(tr)
Btp1 tp1 0 V = v(vddd) * v(tr)
Brst ra_rst 0 V = v(vddd) * v(rs)
Bamp ra_amp 0 V = v(vddd) * v(am)
Bsamp2 samp2 0 V = v(vddd) * v(s2)
Btp2 tp2 0 V = v(vddd) * v(s2)
Bd24 d24 0 V = v(vddd)
Vd23 d23 0 0
Vd22 d22 0 0
Vd21 d21 0 0
Vd20 d20 0 0
Vc1 clk_c1 0 0
Vc2 clk_c2 0 0
.ends bench_ctrl
