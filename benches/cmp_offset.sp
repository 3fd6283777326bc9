KAUDRA comparator: input-referred offset by binary search
* binary search of the flip point, one seeded sample a run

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
echo "offset_mv = $&offset_mv"
echo "undecided = $&undecided"
.endc
.end
