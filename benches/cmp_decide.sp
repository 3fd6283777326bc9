KAUDRA comparator: decision time, polarity, output hold after clk falls, power
.param per = {1/fclk}
.param t0 = 5n
* differential input of cycle k
.param d0 = 1m  d1 = -1m d2 = 1m  d3 = -1m d4 = 1.2
.param d5 = -1m d6 = -1.2 d7 = 1m d8 = -1m d9 = 1m d10 = 1m

Vdda vdd 0 {vdd}
Vclk clk0 0 pulse(0 {vdd} {t0} {tedge} {tedge} {per/2 - tedge} {per})
* en = 0 holds the first comparator in reset during the noise run
Ven en 0 1
Bclk clk 0 V = v(clk0)*v(en)

* inputs change in the middle of clk low, 200 ps edges
.param ta = {t0 - per/4}
Vsp sp 0 pwl(0 {vcm_in + d0/2}
+ {ta + 1*per} {vcm_in + d0/2}  {ta + 1*per + tedge} {vcm_in + d1/2}
+ {ta + 2*per} {vcm_in + d1/2}  {ta + 2*per + tedge} {vcm_in + d2/2}
+ {ta + 3*per} {vcm_in + d2/2}  {ta + 3*per + tedge} {vcm_in + d3/2}
+ {ta + 4*per} {vcm_in + d3/2}  {ta + 4*per + tedge} {vcm_in + d4/2}
+ {ta + 5*per} {vcm_in + d4/2}  {ta + 5*per + tedge} {vcm_in + d5/2}
+ {ta + 6*per} {vcm_in + d5/2}  {ta + 6*per + tedge} {vcm_in + d6/2}
+ {ta + 7*per} {vcm_in + d6/2}  {ta + 7*per + tedge} {vcm_in + d7/2}
+ {ta + 8*per} {vcm_in + d7/2}  {ta + 8*per + tedge} {vcm_in + d8/2}
+ {ta + 9*per} {vcm_in + d8/2}  {ta + 9*per + tedge} {vcm_in + d9/2}
+ {ta + 10*per} {vcm_in + d9/2} {ta + 10*per + tedge} {vcm_in + d10/2})
Vsn sn 0 pwl(0 {vcm_in - d0/2}
+ {ta + 1*per} {vcm_in - d0/2}  {ta + 1*per + tedge} {vcm_in - d1/2}
+ {ta + 2*per} {vcm_in - d1/2}  {ta + 2*per + tedge} {vcm_in - d2/2}
+ {ta + 3*per} {vcm_in - d2/2}  {ta + 3*per + tedge} {vcm_in - d3/2}
+ {ta + 4*per} {vcm_in - d3/2}  {ta + 4*per + tedge} {vcm_in - d4/2}
+ {ta + 5*per} {vcm_in - d4/2}  {ta + 5*per + tedge} {vcm_in - d5/2}
+ {ta + 6*per} {vcm_in - d5/2}  {ta + 6*per + tedge} {vcm_in - d6/2}
+ {ta + 7*per} {vcm_in - d6/2}  {ta + 7*per + tedge} {vcm_in - d7/2}
+ {ta + 8*per} {vcm_in - d7/2}  {ta + 8*per + tedge} {vcm_in - d8/2}
+ {ta + 9*per} {vcm_in - d8/2}  {ta + 9*per + tedge} {vcm_in - d9/2}
+ {ta + 10*per} {vcm_in - d9/2} {ta + 10*per + tedge} {vcm_in - d10/2})

* top-plate model: 300 fF, tracking while clk is low, floating while high
.model tpsw sw vt={-vdd/2} vh=0.05 ron=100 roff=1e12
S1 sp inp 0 clk tpsw
S2 sn inn 0 clk tpsw
Cp inp 0 300f
Cn inn 0 300f

Xdut inp inn clk outp outn rdy vdd 0 kaudra_comparator
* the logic's inputs and wiring
Clp outp 0 10f
Cln outn 0 10f
Clr rdy 0 10f

* ---- noise estimate: replica for gm, and a second comparator --------------
* replica stack: tail on, two input devices with their drains at vdd
Vddr vddr 0 {vdd}
XRt rt vddr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1 vddr rg rt 0 sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR2 vddr rg rt 0 sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vrg rg 0 {vcm_in}
* one input device with its source forced to the stack's tail node
Vgm gg 0 {vcm_in}
Vgs gs 0 0.3
Vgd gd 0 {vdd}
Vgi gd gdi 0
XR3 gdi gg gs 0 sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* noise comparator: 5 ns period, input alternating +a/-a each cycle
.param pn = 5n
.param nnz = 160
.param an = 0.3m
Vddn vddn 0 {vdd}
Vclkn clkn 0 pulse(0 {vdd} {pn} {tedge} {tedge} {pn/2 - tedge} {pn})
Vnp np0 0 pulse({vcm_in + an/2} {vcm_in - an/2} {pn*1.75} {tedge} {tedge} {pn - tedge} {2*pn})
Vnn nn0 0 pulse({vcm_in - an/2} {vcm_in + an/2} {pn*1.75} {tedge} {tedge} {pn - tedge} {2*pn})
Vknz knz 0 0
Vzp zp 0 dc 0 trrandom(2 40p 3.7p 1 0)
Vzn zn 0 dc 0 trrandom(2 40p 3.7p 1 0)
Bzp np np0 V = v(knz)*v(zp)
Bzn nn nn0 V = v(knz)*v(zn)
Xnz np nn clkn noutp noutn nrdy vddn 0 kaudra_comparator
Cnp noutp 0 10f
Cnn noutn 0 10f
Cnr nrdy 0 10f
.csparam pn = {pn}
.csparam an = {an}
.csparam nnz = {nnz}
Btk ktemp 0 V = temper

.csparam per = {per}
.csparam tmain = {t0 + 11*per + 4n}
.csparam t0 = {t0}
.csparam tedge = {tedge}
.csparam vdd = {vdd}
.csparam vcm_in_c = {vcm_in}
.csparam d0 = {d0}
.csparam d1 = {d1}
.csparam d2 = {d2}
.csparam d3 = {d3}
.csparam d4 = {d4}
.csparam d5 = {d5}
.csparam d6 = {d6}
.csparam d7 = {d7}
.csparam d8 = {d8}
.csparam d9 = {d9}

.options method=gear

.control
* gm of one input device at the start of integration
let gm_us = 0
let snz = 0
let tk = 0
let vt = 0
let vgp = 0
let vgn = 0
let i1 = 0
let i2 = 0
op
let tk = (v(ktemp) + 273.15)*1.380649e-23
let vt = v(rt)
alter vgs dc = $&vt
let vgp = vcm_in_c + 1m
let vgn = vcm_in_c - 1m
alter vgm dc = $&vgp
op
let i1 = i(vgi)
alter vgm dc = $&vgn
op
let i2 = i(vgi)
let gm_us = abs(i1 - i2)/2m*1e6
let snz = sqrt(4*tk/(gm_us*1e-6)/(2*40p))
* first run: the first comparator, no noise
setplot const
let t_decide_ns = 0
let wrong_decisions = 0
let hold_ns = 1e3
let latch_margin_ns = 1e3
let kick_mv = 0
let undecided = 0
let power_uw = 0
let noise_mv = 0
let ones_p = 0
let ones_n = 0
let vh = vdd/2
save clk inp inn outp outn rdy xdut.ckb xdut.rn i(vdda) noutp
tran 5p $&tmain
let dk = vector(10)
let dk[0] = d0
let dk[1] = d1
let dk[2] = d2
let dk[3] = d3
let dk[4] = d4
let dk[5] = d5
let dk[6] = d6
let dk[7] = d7
let dk[8] = d8
let dk[9] = d9
let vh = vdd/2
let vhi = 0.9*vdd
let vlo = 0.1*vdd
let vd = v(inp) - v(inn)
let k = 0
while k lt 10
  let tr = t0 + k*per + tedge/2
  let tf = tr + per/2
  let small = abs(dk[k]) lt 0.1
  * decision time: search the samples first, so that no measure fails
  let m = (time gt tr) & (time lt tf) & (v(rdy) gt vh)
  let t1 = vecmin(m*time + (1 - m))
  let decided = t1 lt 1
  if decided
    let tdec = -1
    meas tran tdec when v(rdy)=$&vh rise=1 td=$&tr
    let tdn = (tdec - tr)*1e9
    if small & (tdn gt t_decide_ns)
      let t_decide_ns = tdn
    end
    * kickback: differential input at the decision against clk rising
    if small
      let v1 = 0
      let v2 = 0
      meas tran v1 find vd at=$&tr
      meas tran v2 find vd at=$&tdec
      let kk = abs(v2 - v1)*1e3
      if kk gt kick_mv
        let kick_mv = kk
      end
    end
  else
    let undecided = undecided + 1
    if small
      let t_decide_ns = 1e3
    end
  end
  * polarity and rdy at the capture edge and 1 ns later
  let ts = tf
  repeat 2
    let op = -1
    let on = -1
    let ry = -1
    meas tran op find v(outp) at=$&ts
    meas tran on find v(outn) at=$&ts
    meas tran ry find v(rdy) at=$&ts
    let good = (ry gt vh) & (((dk[k] gt 0) & (op gt vh) & (on lt vh)) | ((dk[k] lt 0) & (op lt vh) & (on gt vh)))
    if good eq 0
      let wrong_decisions = wrong_decisions + 1
    end
    let ts = ts + 1e-9
  end
  * hold: first sample after clk falls where rdy, outp or outn has moved
  * by 10% of vdd from its value at clk falling
  let r0 = 0
  let p0 = 0
  let n0 = 0
  meas tran r0 find v(rdy) at=$&tf
  meas tran p0 find v(outp) at=$&tf
  meas tran n0 find v(outn) at=$&tf
  let m = (time gt tf) & ((abs(v(rdy) - r0) gt vlo) | (abs(v(outp) - p0) gt vlo) | (abs(v(outn) - n0) gt vlo))
  let th = vecmin(m*time + (1 - m))
  if th lt 1
    let hn = (th - tf)*1e9
    if hn lt hold_ns
      let hold_ns = hn
    end
  end
  * internal race: the rdy latch closes (ckb rises), then the StrongARM's
  * reset reaches the latch's data rn
  if decided
    let tc = -1
    let tn = -1
    meas tran tc when v(xdut.ckb)=$&vh rise=1 td=$&tf
    meas tran tn when v(xdut.rn)=$&vh rise=1 td=$&tf
    let lm = (tn - tc)*1e9
    if lm lt latch_margin_ns
      let latch_margin_ns = lm
    end
  end
  let k = k + 1
end
* power over cycles 2..9
let ta = t0 + 2*per
let tb = t0 + 10*per
let iavg = 0
meas tran iavg avg i(vdda) from=$&ta to=$&tb
let power_uw = -iavg*vdd*1e6
* second run: the noise comparator, with noise, the first one held in reset
alter vknz dc = $&snz
alter ven dc = 0
let tstop = (nnz + 2)*pn
tran 20p $&tstop
* shares of outp = 1 at +a (even cycles) and -a (odd)
let nc = nnz
let even = 1
let j = 0
while j lt nc
  let tcap = (j + 1.5)*pn + tedge/2
  let o = 0
  meas tran o find v(noutp) at=$&tcap
  if o gt vh
    if even
      let ones_p = ones_p + 1
    else
      let ones_n = ones_n + 1
    end
  end
  let even = 1 - even
  let j = j + 1
end
* shares, kept off 0 and 1 by half a count
let pp = (ones_p + 0.5)/(nc/2 + 1)
let pm = (ones_n + 0.5)/(nc/2 + 1)
* inverse normal, A&S 26.2.23: for q <= 0.5, x = t - (c0+c1 t+c2 t^2)/(1+d1 t+d2 t^2+d3 t^3)
let qq = pp
if pp gt 0.5
  let qq = 1 - pp
end
let tq = sqrt(-2*ln(qq))
let xp = tq - (2.515517 + 0.802853*tq + 0.010328*tq*tq)/(1 + 1.432788*tq + 0.189269*tq*tq + 0.001308*tq*tq*tq)
if pp lt 0.5
  let xp = -xp
end
let qq = pm
if pm gt 0.5
  let qq = 1 - pm
end
let tq = sqrt(-2*ln(qq))
let xm = tq - (2.515517 + 0.802853*tq + 0.010328*tq*tq)/(1 + 1.432788*tq + 0.189269*tq*tq + 0.001308*tq*tq*tq)
if pm lt 0.5
  let xm = -xm
end
let noise_mv = 1e3*2*an/(xp - xm)
echo "gm_us = $&gm_us"
echo "ones_p = $&ones_p"
echo "ones_n = $&ones_n"
echo "t_decide_ns = $&t_decide_ns"
echo "wrong_decisions = $&wrong_decisions"
echo "hold_ns = $&hold_ns"
echo "latch_margin_ns = $&latch_margin_ns"
echo "kick_mv = $&kick_mv"
echo "power_uw = $&power_uw"
echo "undecided = $&undecided"
echo "noise_mv = $&noise_mv"
.endc
.end
