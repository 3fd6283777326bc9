# KAUDRA design notes

The reasons behind the blocks' structure and sizes, block by block. The
netlists in `design/` carry only short labels; what they do not say is
here.

## Bootstrap (kaudra_bootstrap)

The booster gives a constant-Vgs gate, boost = in + VB while clk is high
(VB = VDDA*Cb/(Cb + Cpar), about 0.9*VDDA) and 0 while clk is low. It is
sized for 8 um of nfet_01v8 gate at L = 0.15 um (about 20 fF), which is one
side of the stage-1 input switches or the two stage-1 top-plate switches;
twice that load still gives VB above 0.85*VDDA.

When clk rises, Mpd pulls the pass device's gate to cbot, the pass device
joins ctop to the gate line, and Min lifts cbot to `in`, so boost = in + VB.
Mpk, gated by the line itself, keeps the pass gate at cbot at any level.
gcb falls about 0.2 ns later and frees cbot. When clk falls, Mpu takes the
pass gate to VDDA and the line is discharged through Mprot and Mdn into
cbot (not VSS), then, once gcb rises, with cbot to VSS. Mct refills ctop to
VDDA. Because the pull-down ends on cbot and boost never exceeds ctop =
cbot + VB, Mprot and Mdn together never hold more than VB. While on, Mmid
holds their middle node at VDDA, so Mprot sees boost - VDDA below 1.5 V. Every
|Vgs|, |Vgd| and |Vds| is thus at most max(VB, VDDA), 1.98 V at ff_hot, at
full scale too (the line reaches 3.3 V at in = 1.5 V).

Cb is an NMOS capacitor in inversion, gate on ctop and channel on cbot. The
voltage across it stays near VB, far above threshold, so it is a constant
capacitance. Its value only sets the boost efficiency, it is four times
denser than MIM, and its channel and junction parasitic hangs on cbot,
which is driven by `in`, so it costs no efficiency.

## Stage-1 CDAC (kaudra_cdac4)

Each side has groups of 8, 4, 2 and 1 units and one dummy unit of
cap_mim_m3_1 4 x 4 um (34.4 fF nominal, 550 fF a side). Each unit is its own
instance, so each has its own mismatch draw as drawn. The MIM's top plate
(capm) is on XP or XN and its bottom plate (met3) on the driven node. The
dummy samples the input like the other units, then `shift` = 0 puts its
P side on VREFN and its N side on VREFP, and `shift` = 1 both on VREFP
(+75 mV differential). A bit d = 1 puts the P-side group on VREFP and the
N-side group on VREFN, so (XP - XN) = T(D1) - (VINP - VINN) with
T = 1.2 V * sum(+-C_k)/16.

| port | use |
|---|---|
| xp, xn | top plates, read by comparator 1 and the residue amplifier |
| inp, inn | the input behind the source's 50 ohm |
| bstp, bstn | boosted gates of the input switches (booster in = VINP/VINN, clk = sampd) |
| vrefp, vrefn | references, 1.5 V and 0.3 V behind 100 ohm each |
| vcm, bstcm | top-plate level and its boosted gate (booster clk = tp) |
| samp, tp | tracking, from the logic |
| d3..d0, shift | trial and result bits, half-LSB shift |
| sampd | output: samp delayed (about 0.65 ns at ss_cold), which clocks the input boosters so that the bottom plates open a fixed delay after the top plates |

The input switches have widths in proportion to their groups (4, 2, 1, 0.5,
0.5 um, 8 um a side), so every group has the same time constant (about 65 ps
at tt) and the groups track a fast input alike. The top-plate switch is 2 um
(about 420 ohm at tt with a full boost) for little channel charge at the
sampling instant. It is a low-threshold device (nfet_01v8_lvt). Its booster
lifts from vbl, which sits below VCT and droops under its boosters, so at
ss_cold the gate stands only about 1 V above VCT. A standard device is near
threshold there (5.4 kOhm against 1.6 kOhm), and the top plates did not
return to VCT within tracking after an over-range frame. The reference
switches are a PMOS to VREFP (gate at 0 V, so Vsg is 1.5 V even at ss_cold)
and an NMOS to VREFN, with a group time constant of at most about 0.3 ns at
ss_cold, so a trial settles well within 4.75 ns with the 100 ohm reference
impedance. No transmission gate is needed there, because a PMOS alone passes
1.5 V and an NMOS alone 0.3 V. The references join only after the boosted
switches have opened (refen).

The input switches of each side sit in one isolated p-well (deep n-well),
tied through a small switch to the passed level while they are on and to
VSS while they are off. With the well on VSS, body effect made Ron 24% less
flat over 0.3 to 1.5 V at ss_cold; with the switched well it is 1.4%
(switch_ron). The top-plate switches keep their wells on VSS, because a
switched well there ran away (*KAUDRA design failures*).

## Stage-2 CDAC (kaudra_cdac5)

Each side has groups of 16, 8, 4, 2 and 1 units and a fixed dummy unit of
cap_mim_m3_1 2 x 2 um (9.2 fF nominal, 294 fF a side), each its own
instance. The bottom plates are sampled from the residue amplifier's
outputs through boosted bus switches and are the amplifier's load CL. The
top plates sit at VR through 1 um switches while the bottom plates are on
the bus. The dummy then sits with its P side on VREFN and N side on VREFP.

The non-MIM share of CL is about 12 fF a side (bus switch sources about
3.5 fF, reference switch drains about 6 fF, and the bus switches' overlap
and channel while on), about 4% of CL. This is an estimate from the junction
areas. The bus switches (2, 1, 0.5, 0.42, 0.42, 0.42 um) give the MSB group
about 60 ps of time constant at tt and are no larger, since their junctions
load CL. The reference switches settle a trial within 1/8 LSB2 in 4.75 ns at
ss_cold, where the PMOS passing 1.5 V has only about 0.4 V of overdrive.

## Residue amplifier (kaudra_resamp, kaudra_ratiming)

The amplifier is an NMOS pair (four fingers of 8/0.5 um a side, each
side's body on its own source) with CS, 172 stage-2 unit cells, between its
sources. The gain is `G = (2*CS/CL) * (1 - exp(-x)) * (1 - m) / (1 +
(G0 + 1)*gds/gm)` with `x = T*gm/(2*CS)` and T = 12.5 ns. Because CS is built
of the unit of the stage-2 array, which is the load CL, the ratio holds over
the cap corners. The unit count is centred on the extracted block, whose
wiring adds about 8% to CS.

The tails (eight fingers of 5/2 um a side, gate vbn fixed against VSS, about
100 uA a side at tt) sit
directly on the reservoir's bottom plate rbot, so they need no switch.
During reset both sources and rbot are at VSS and the tails carry no
current. The pair's drains reach the outputs through NMOS drain switches
(16/0.15 um, gate ampd) and NMOS cascodes with a fixed gate vbc. The loads
(nine fingers of 8/1.5 um a side) sit on the reservoir's top plate rtop and
reach the outputs through PMOS switches (gate ampb) and PMOS cascodes with a
fixed gate vbpc. No cascode gate is switched, because switched cascode gates
drew more charge than the 1 uA bias branches supply.

The reservoir (45 MOS capacitors of 10 x 10 um, about 38 pF) is recharged to
VDDA during reset and floats while the amplifier works, so the charge that
the loads take from rtop reaches rbot through the tails and the outputs'
common mode keeps its charge. Its level settles where the load current equals
the tail current. Four unit cells from each cascode source to ampc put back
the charge that the start of amplification takes from the outputs.

The load and PMOS cascode gates are decoupled to VSS rather than VDDA. The
loads' sources sit on the floating reservoir, which does not follow a supply
step during amplification, so gates that followed VDDA moved the loads'
current with the step.

kaudra_ratiming makes ampd (amp delayed, so the current paths open after the
reset switches are off and close about 2.5 ns after amp falls, once stage 2
has sampled), ampb, ampc and rstb. rstb is also held low while rst_n is low,
so the reservoir is already charged at the operating point. Otherwise it
floats there (the logic's outputs are still low), and its first recharge
couples about 0.15 of rtop's rise into vbp through the loads' gates, which
the load replica takes about 0.65 us to remove at ss_cold. It is a leaf
cell of its own so that the drawn cell holds only the amplifier's analog
devices.

## Residue amplifier, second revision (in development)

A second revision of the amplifier, which works for two clocks (c5 and c6) and
resets every node in each conversion, was simulated on the schematic block
and in the whole converter but is not part of this release (record of
attempts, row gain_nominal, attempts 19 to 30). Its last form (attempt 30)
is given here, because its netlist lives only in that record.

| device | size a side | connection |
|---|---|---|
| pair | four fingers of 8/0.5 um, as now | drain dp, source sp |
| CS | 200 stage-2 unit cells | sp to sn |
| NMOS cascode | 60/0.3 um | gate ncg: vbc from tb, VSS otherwise |
| tails | eight fingers of 30/3 um | gate tg, on vbn in reset, floating on a 20 x 20 um MIM to rbot while amplifying |
| loads | ten fingers of 15/1 um, source rtop | gate lgp (lgn), floating except in phase A |
| PMOS cascode | 80/0.3 um | gate pcg: vbpc from tb, rtop otherwise |
| load setting | 1/0.15 um gate switch, 4/0.15 um bypass | in phase A, lgp to qp and qp to sp |
| CS short | 40/0.15 um | in reset except in phase A |
| sources hold | 1/0.15 um to VSS | until the tails run |
| reservoir | 80 MOS units of 10 x 10 um | recharge as now |

kaudra_ratiming makes ton (samp2, that is c4 rising, delayed about 1 ns), the
end of phase A (ton delayed by four inverters of 0.42/2.6 um: 10.0 ns at tt 1.8 V, 13.7 ns at ss_cold 1.62 V and 8.0 ns at ff_hot 1.98 V, block runs q1),
the delayed reset and their complements. From c7 falling to c4 rising nothing
conducts: the sources and rbot sit at VSS and both cascodes are off. In phase
A the outputs stay on VR and each load feeds its own tail through the bypass
as a diode, so its gate takes the voltage that carries that tail's current,
mismatch included. In phase B the cascodes run, CS is shorted and the
sources move to their working level; the amplifier works from c5 rising plus
0.5 ns. The bias cell's tail replica is one tail finger on eight mirror units,
and the vbc and vbpc lines run at eight and twelve units for the cascode
gates' charge. Phase A does not fit between c4 rising and c5 rising at
ss_cold, 1.62 V; with the tails started at c3 rising the block holds the nine
points within 8.08 to 8.81 (record of attempts, attempt 31). In the whole
converter the tails start from a control output of their own, ra_on (c3
rising to c7 rising, in place of ra_amp), and the tail line runs at sixteen
times its current while RST_N is low, so that the tails' gate is charged
within the reset (attempts 33 and 34).

## Bias (kaudra_bias)

A constant-gm generator (beta multiplier, K = 4) whose reference devices have
the pair's W/L at four times its length (1.68/2 um), so the pair's gm still
follows 1/R to within about 10% over the corners. R is a res_high_po
resistor, whose temperature coefficient ngspice applies. The replicas of the
tails and loads are fifteen real fingers in series, so each tail or load
finger carries fifteen times the reference current and the narrow-width shift
matches. With single narrow replicas the load current came out at 0.42 to
0.65 of the tail current.

A start-up branch kicks the core out of its zero-current state. A PMOS
pull-up (0.42/4 um) raises the node su, and su pulls the core's PMOS gate
down through a 0.42/2 um device. The pull-up's gate is on ng, so it weakens
to at most 1.1 uA once the core runs, while the sink on su (6.72/1 um, gate on
ng) takes about six times the core current (operating-point probe at 1.98 V,
run folder build/s17/p4). su then sits within 16 mV of VSS
and the branch is off at tt, ss and ff, at -40 to 85 C and at 1.62 to 1.98 V,
with the passives low and high. The core starts within 15 to 29 ns of a 10 ns
supply ramp and holds its current within 0.0003% peak to peak after a 10 mV
supply step over the same points (scratch configuration build/s17/xg.toml,
run folders build/s17/g3 and build/s17/su3). In CI, bias_steady and
bias_startup judge the core current over a late microsecond at 1.62, 1.8 and
1.98 V at the three corners.

At the pair's own length (0.42/0.5 um reference, K = 4 at 0.5 um) the
generator held its current within 0.80 to 0.87 uA over the corners, but the
threshold mismatch of its small devices moved it by 68% sigma over 30 seeded
samples, and the amplifier's gain with it (2.8 to 7.9 at tt). The longer
devices give 15% sigma (`signoff sim signoff/kaudra.toml bias --corner tt
--samples 30`, run folder build/s17/rows1) and 0.646 / 0.886 / 1.183 uA at
ss_cold / tt / ff_hot (same run).

The cell also gives the cascode gates, the stage-1 top-plate level vctref (a
pair replica above the tails' headroom) and vrref (0.61 VDDA). The tail current, vctref, the cascode gate
and vrref were set on the block bench at the nine points (record of
attempts, row gain, attempt 17): a lower vctref widens the output window but
leaves the tails without saturation at ff_hot, where the gain then grows with
time instead of settling to the capacitor ratio.

## Reference buffers (kaudra_refbuf)

VR and VCT are driven by two buffers, each a two-stage amplifier in unity
gain: an NMOS pair with a PMOS mirror, a diode on the first stage's output
that holds its gain near 3, and a PMOS common-source output stage against an
NMOS sink. MOS decoupling on each output (32 pF on VR, 13 pF on VCT) sets the
dominant pole. While rst_n is low the bias runs at about twenty times its
current, which precharges both levels. At the release it returns through an
RC of about 1 us, so the levels are not kicked. The VCT buffer's input pair is
2/1 um where VR's is 4/1 um. vctref comes from a diode branch of about
400 kOhm, and the wider pair's gate charge during the start-up left it 3 mV
low at the end of the reset at ss_cold.

## Residue amplifier layout (layout/kaudra_resamp.tcl)

The script draws the amplifier from the kit's generators and routes it on a
regular grid. A table of drawn pieces (device, finger width, length, fingers
and terminals) is followed by the rows of the floorplan and the column order
of the capacitor array. Each row is centred on the pair's axis with the
p-side devices on the left and the n-side devices mirrored on the right.

| rows | content |
|---|---|
| 1 to 5 | reservoir, 15 pieces of 3 fingers of 10 x 10 um (n-well on rtop) |
| 6 | loads, load switches, recharge switch in its own n-well on vdda |
| 7 | PMOS cascodes |
| 8 | reset switches, NMOS cascodes |
| 9 | drain switches |
| 10 | input pair, ABBA, in one deep n-well with four isolated p-wells |
| 11 | tails, rbot recharge switch, source reset switches |
| array | 24 columns by 11 rows of 2 x 2 um MIM units |

The pair reads [dummy, A A] [dummy, B B] [B B, dummy] [A A, dummy]. The outer
p-wells hold side p (body and dummies on sp) and the inner ones side n, and
all four have one width so that both sources see the same well capacitance.
The array holds the CS units in columns ordered ABBA from the centre outwards
(A with its top plate on sp, B on sn), the compensation units in the two
centre columns, a dummy column at each end and a dummy row at top and bottom.
A unit beyond its kind's count is a dummy shorted to its column's top plate.
The right half of the array is mirrored, so sp and sn see the same
surroundings. In every routing channel the p-side tracks come first and the
n-side ones follow in mirror order, so no p net runs beside its n net. Every
port is labelled on its metal-3 trunk in the top cell.

![layout](kaudra_resamp_layout.png)

## Conversion control (rtl/kaudra_ctrl.sv)

One conversion is eight clocks c0 to c7 of the 80 MHz CLK. The counter `ph`
holds k during clock ck. Every analog control leaves the module from a flop,
or as the OR of two overlapping flops, so no decode glitch reaches a switch.

| output | meaning | timing |
|---|---|---|
| sample1, tp1 | stage-1 tracking | c7 falling to c2 rising |
| d1, shift | stage-1 trials | c2 to c5 rising; final code and shift at c6 rising |
| clk_c1 | comparator 1 fires | CLK low in c2 to c5 |
| ra_rst | amplifier reset | c7 falling to c6 rising |
| ra_amp | amplifier works | c6 rising to c7 rising |
| samp2, tp2 | stage-2 sampling | c5 rising to c7 rising |
| d2 | stage-2 trials | c7, c0, c1, c2, c3 rising; final at c4 rising |
| clk_c2 | comparator 2 fires | CLK low in c7 and c0 to c3 |
| dout, dvalid, undec | corrected code | loaded at c5 rising, dvalid high for c5 |

While RST_N is low, sample1, tp1, ra_rst, samp2 and tp2 are high and ra_amp
and the comparator clocks are low. A bit is captured at the rising edge
after its comparator fired. A comparator whose rdy is low at capture gives a
fixed 0 and flags the conversion (`undec`). The correction is
D = 16*D1 + D2 - 8, clipped to 0..255, and the code of the sample taken at
c2 of frame n leaves at c5 of frame n+1. Only the counter, the enable flops
and the active SAR bits change on most clocks. The alignment and output
registers load once a conversion.

## Conversion control flow (flow/)

`make flow` runs `flow/run.sh`, which takes kaudra_ctrl through the stock
OpenROAD flow on sky130hd into `build/flow/kaudra_ctrl/`, runs the routed
netlist in Icarus and writes its power report at tt. The die is 80 x 80 um
with a 70 x 70 um core; the 38 flops and their logic take 2412 um2, 51% of
the core by the flow's count. The flow repairs at the slow
(ss_n40C_1v60) and fast (ff_n40C_1v95) Liberty corners together, with
0.1 ns of hold margin. Its clock tree uses clkbuf_2 and clkbuf_4 only: the
default tree of clkbuf_16 took 173 uW at tt, the smaller one 72 uW.

The constraints are in `flow/kaudra_ctrl.sdc`. clk_c1 and clk_c2 are
generated clocks on their output ports, combinational and inverted, so
their latency runs through the routed clock buffers and gate and not
through the enable flops. cmp and rdy arrive at most 1.61 ns after their
comparator clock rises (t_decide_ns at ss_cold) and move no sooner than
6.37 ns after it falls (hold_ns at ff_hot). The capture at the rising CLK
edge, which is also the comparator clock's falling edge, is thus checked
against the comparator's hold (review case S1). The trials d1 and d2 and
the plate and amplifier controls must reach the core 4.75 ns before the next
rise of their stage's comparator clock, the architecture's 1.5 ns of logic
and 4.75 ns of settling, and the trials hold while the comparator decides.
The code outputs and rst_n have a fifth of the period. The SDC sets 5%
early and late derates on cells and nets.

With both corners in one session the flow mixes them in the comparator
clocks' latency, so its own final report is not the judge. The bench
ctrl_flow times the routed database one corner a session, with parasitics
from the kit's calibre rules (max at slow, min at fast) and propagated
clocks, and counts the router's and the antenna checker's violations on
the final database. `make flow` at commit 26f5b74 on 2026-12-24 took
2 min 18 s of wall time on 3 cores, and `signoff sim signoff/kaudra.toml
ctrl_flow` then gave 0 violations, setup and hold slack of 0.151 and
0.845 ns at slow and 1.112 and 0.263 ns at fast. The worst setup path
is sample1 and tp1 from the set flop trk_p, whose clock to output takes
1.33 ns at slow.

The activity run converts 64 samples of the power bench's -1 dBFS sine
with ideal comparators that decide 1 ns after their clock and hold for
6.4 ns after it falls, and every code matches the input. At tt the routed
logic takes 292 uW: 144 uW in the flops, 72 uW in the clock tree and 76 uW
in the gates and port buffers. The power bench (run folder build/s/pw_flow)
adds 221 uW of analog power for a total of 0.513 mW, over the 0.5 mW row.
Every flop sees the 80 MHz clock, since the control has no clock gate, and
each costs about 3.8 uW.
