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

The input switches have widths in proportion to their groups (4, 2, 1,
0.5, 0.5 um, 8 um a side), so every group has the same time constant (about
65 ps at tt) and the groups track a fast input alike. The top-plate switch
is 2 um (430 to 480 ohm at tt) for little channel charge at the sampling
instant. The reference switches are a PMOS to VREFP (gate at 0 V, so Vsg is
1.5 V even at ss_cold) and an NMOS to VREFN, with a group time constant of
at most about 0.3 ns at ss_cold, so a trial settles well within 4.75 ns with
the 100 ohm reference impedance. No transmission gate is needed there,
because a PMOS alone passes 1.5 V and an NMOS alone 0.3 V. The references
join only after the boosted switches have opened (refen).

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
