KAUDRA comparator: input-referred offset by binary search
* One seeded sample per run (signoff --samples N). The inputs are the same
* 300 fF floating top-plate model as in cmp_decide, set through 100 ohm while
* clk is low, at cm vcm_in. Each step is one fresh decision from the reset
* state (a transient from the operating point, clk low 1 ns, then high);
* the differential input is moved by `alter` (the mismatch draw is kept).
* Search: 14 halvings of +/-60 mV, resolution 7 uV.
* Figures:
*   offset_mv   signed, the differential input v(inp)-v(inn) at which the
*               decision flips (outp = 1 above it)
*   undecided   steps where rdy was still 0 at the end of the step (a step
*               this close to the threshold counts as outp = 0)

.param vd0 = 0
Vdda vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 1n {tedge} {tedge} 20n 40n)
Vsp sp 0 {vcm_in + vd0/2}
Vsn sn 0 {vcm_in - vd0/2}
.model tpsw sw vt={-vdd/2} vh=0.05 ron=100 roff=1e12
S1 sp inp 0 clk tpsw
S2 sn inn 0 clk tpsw
Cp inp 0 300f
Cn inn 0 300f

Xdut inp inn clk outp outn rdy vdd 0 kaudra_comparator
Clp outp 0 10f
Cln outn 0 10f
Clr rdy 0 10f

.csparam vdd = {vdd}
.csparam vcm = {vcm_in}
.options method=gear

.control
save outp outn rdy
let vh = vdd/2
let lo = -0.06
let hi = 0.06
let undecided = 0
repeat 14
  let x = (lo + hi)/2
  let xp = vcm + x/2
  let xn = vcm - x/2
  alter vsp dc = $&xp
  alter vsn dc = $&xn
  tran 5p 5n
  let n = length(time) - 1
  let op = v(outp)[n]
  let on = v(outn)[n]
  let ry = v(rdy)[n]
  if ry lt vh
    let undecided = undecided + 1
  end
  if (ry gt vh) & (op gt vh) & (on lt vh)
    let hi = x
  else
    let lo = x
  end
  destroy all
end
let offset_mv = (lo + hi)/2*1e3
print offset_mv
print undecided
.endc
.end
