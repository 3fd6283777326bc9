# Notes hC: the extracted residue amplifier at ss_cold in the whole converter

## Failure: load gate VBP displaced for microseconds after the first reset

Symptom. adc_dc at ss_cold with the extracted amplifier codes the eight DC
points 7 7, 41 41, 70 69, 102 102, 123 124, 131 130, 188 189, 250 252
(max_error_lsb 6, wakeup_ns 1658). The errors are the same in both
conversions of a point and shrink from frame to frame, and the amplifier's
gain (OP - ON over XP - XN at the end of amplification) climbs from 0.9 in
frame 1 to about 8 in frame 15. With the schematic amplifier the same bench
gives 4 4, 45 45, 66 65, 100 100, 126 126, 129 129, 190 190, 251 252
(max_error_lsb 2, wakeup_ns 158), and its gain climbs from 6.4 to 8.2.

Cause. The node that differs is the loads' gate, VBP (kaudra_bias), and it
differs because of the reservoir's level at the operating point. The
operating point is solved before the co-simulated logic drives its outputs,
so ra_rst is low at t = 0, MRT and MRB are off and the reservoir floats.
Leakage leaves rtop at 0.187 V in the extraction and at 0.537 V in the
schematic (rbot 0 V in both). When the logic asserts ra_rst at 1 ns, MRT
charges rtop to VDDA, and the loads' gate capacitance (18 fingers of
8 x 1.5 um) carries about 0.15 of rtop's rise into VBP. VBP is held only by
the ten-finger replica at the bias current (about 0.8 uA at ss_cold) and by
XCP, an NMOS capacitor to VSS that is in depletion at 0.3 to 0.5 V, so it
returns with a time constant of about 0.65 us. While VBP is high the loads
are weak, the outputs' common mode falls, and the pair's drains land on its
sources.

| figure (adc_dc, ss_cold, extracted amplifier) | schematic | extracted | extracted, reservoir charged at t = 0 |
|---|---|---|---|
| rtop at t = 0 | 0.537 V | 0.187 V | 1.62 V |
| VBP at t = 0 | 0.294 V | 0.294 V | 0.292 V |
| VBP at the first amplification (175 ns) | 0.440 V | 0.497 V | 0.292 V |
| VBP at the 19th amplification | 0.310 V | 0.319 V | 0.303 V |
| output common mode, end of first amplification | 0.745 V | 0.545 V | 0.865 V |
| dp - sp (smaller side), same instant | 87 mV | 19 mV | 118 mV |
| gain, frame 1 / frame 8 / frame 15 | 6.4 / 8.1 / 8.3 | 0.9 / 4.9 / 9.2 | 8.5 / 8.2 / 9.6 |
| max_error_lsb, wakeup_ns | 2, 158 | 6, 1658 | 2, 158 |

The extraction itself adds no missing connection or floating node. Its
largest new element is 0.80 pF from rtop to VSS (the reservoir's n-well),
against 0.23 pF from rbot to rtop and 0.10 pF from rbot to VSS. That well
capacitance plays no part in the operating point, and the ratio of the VBP
kick to rtop's swing is the same in both netlists (0.15), so the difference
between the two runs is the floating reservoir's starting level, not a
parasitic. The schematic suffers the same drift, only from a smaller swing.

Fix (proposed on branch hC). kaudra_ratiming takes rst_n and makes
rstb = nor(rst, not rst_n), so MRT recharges the reservoir whenever rst_n is
low, including at the operating point (kaudra_core passes rst_n, ra_block
ties it to VDDA). rtop is then at VDDA at t = 0 and VBP stays at its level.
The extracted cell and its layout do not change. rstb's rising edge moves
from 175.749 to 175.787 ns at ss_cold, still 0.33 ns before ampd rises.
Charging the reservoir at t = 0 by `.ic` gives the same codes, which
confirms the cause.

## Separate failure: negative over-range and the conversion after it

Symptom. At -1.3 V the code is 22 (extracted) or 7 (schematic), and the
code-127 point after it gives 115 or 121. This stays when the reservoir is
charged at t = 0, so it is not the VBP drift. Cause (seen, not traced). The
stage-1 top plates do not carry the over-range residue: at the start of
amplification XP - XN is +0.030 V (extracted) and +0.0003 V (schematic),
where the +1.3 V point gives -0.147 V, and their common mode is 1.154 V and
1.116 V against 1.060 V in every other frame. In the next frame the common
mode is still 1.108 V and 1.081 V, which raises the pair's sources and
leaves dp - sp at 56 mV, so the gain of that conversion is 5.8. The residue
is already wrong when amplification starts, so it is lost on the stage-1
top plates before the amplifier acts, with either amplifier netlist. During the -1.3 V conversion xn reaches 1.94 V and xp 1.59 V
(VDDA 1.62 V), against at most 1.61 V at +1.3 V, so charge may leave the top
plates through a forward-biased junction or switch. That was not checked,
and nothing was changed for it.

## Separate failure: supply_step at ss_cold is mostly a first-frame offset

Symptom. ra_supply at ss_cold gives shift_lsb 2.67 with the extracted
amplifier (2.668 with the change of attempt 7 too). Cause (seen, not
traced). The reference frame 1 is not like the frames after it. With the
supply steps removed from a copy of the deck (ds = 0), shift_lsb is still
2.07 and ref_drift_lsb 1.63. In frame 1 the stage-1 top plates' common mode
at the start of amplification is 0.949 V, and in frames 2 to 12 it is 1.083
to 1.089 V. The pair's drains then sit 131 mV above its sources in frame 1
and 57 to 62 mV in the others, and OP - ON at the read moves from -0.719 V
(frame 1) to -0.592 V (frame 6) with no step at all. VBP moves only from
0.294 to 0.302 V over the twelve frames. The steps themselves add at most
0.6 LSB (frame 5: 2.67 against 2.08 LSB without the step). The low common
mode of frame 1 points to the level of VCT at the end of the reset (the
buf_precharge row, 152.8 mV at ss_cold in the README), which was not
checked. The decks are /work/scratch/hC-runs/sup/step.sp and nostep.sp
(copies of the run of attempt 12 with inner nodes saved).

## Attempts

All runs are adc_dc with the extracted amplifier at ss_cold (ss, 1.62 V,
-40 C) unless a row says otherwise, full length (2.08 us).
Debug decks are copies of signoff's run.sp with extra `.save` lines and
`write`, run with `ngspice -b` and signoff's start-up file
(`SPICE_USERINIT_DIR=<run>/spice`), in /work/scratch/hC-runs/dbg.

| # | what changed | command or deck | codes of the eight points; +1.3, -1.3, recovery | max_error_lsb, overrange_errors, wakeup_ns |
|---|---|---|---|---|
| 1 | none, extracted amplifier | `signoff sim signoff/kaudra.toml adc_dc --corner ss_cold -j 1 --out /work/scratch/hC-runs/adc_ext` | 7 7, 41 41, 70 69, 102 102, 123 124, 131 130, 188 189, 250 252; 255, 22, 115 | 6, 2, 1658 |
| 2 | none, schematic amplifier | same with `--schematic --out /work/scratch/hC-runs/adc_sch` | 4 4, 45 45, 66 65, 100 100, 126 126, 129 129, 190 190, 251 252; 255, 7, 121 | 2, 2, 158 |
| 3 | runs 1 and 2 again with inner nodes saved | dbg/ext_full.sp, dbg/sch_full.sp | same codes as runs 1 and 2 | same |
| 4 | diagnostic only: `.ic` rtop = VDDA, rbot = 0 | dbg/ext_ic.sp | 3 3, 46 46, 65 65, 100 100, 126 126, 129 129, 189 190, 250 252; 255, 22, 115 | 2, 2, 158 |
| 5 | XCP (VBP decoupling) as a PMOS capacitor to VDDA, same size | dbg/ext_pcap.sp (kaudra_bias edited in a copy of cells.spice) | 6 6, 42 43, 68 68, 101 101, 124 125, 130 130, 188 189, 250 252; 255, 22, 115 | 5, 2, 758 |
| 6 | stiffer VBP: replica current and width four times (XMN3 w = 1.68, XMPL* w = 32) and XCP as a PMOS capacitor to VDDA | dbg/ext_v5.sp | 4 3, 46 46, 65 65, 100 100, 127 127, 128 128, 189 191, 250 252; 255, 22, 114 | 2, 2, 158 |
| 7 | rstb held low while rst_n is low (kaudra_ratiming, kaudra_core) | dbg/ext_v4.sp | 3 3, 46 46, 65 65, 100 100, 126 126, 129 129, 189 190, 250 252; 255, 22, 115 | 2, 2, 158 |
| 8 | attempt 7 in the design files of branch hC | `signoff sim signoff/kaudra.toml adc_dc --corner ss_cold -j 1 --out /work/scratch/hC-runs/fix_ss` | 3 3, 46 46, 65 65, 100 100, 126 126, 129 129, 189 190, 250 252; 255, 22, 115 | 2, 2, 158 (dc_corners, wakeup and reset_levels met, overrange missed) |
| 9 | same, at tt | same with `--corner tt --out /work/scratch/hC-runs/fix_tt` | 3 3, 46 46, 65 65, 100 100, 127 127, 129 129, 191 191, 252 252; 255, 0, 127 | 1, 0, 158 |
| 10 | same, at ff_hot | same with `--corner ff_hot --out /work/scratch/hC-runs/fix_ff` | 4 4, 46 46, 65 65, 101 101, 126 126, 129 129, 190 190, 252 252; 255, 0, 126 | 1, 0, 158 |
| 11 | block bench with rst_n tied to VDDA | `signoff sim signoff/kaudra_resamp.toml ra_block --corner tt --samples 0 -j 1 --out /work/scratch/hC-runs/fix_block_tt` | block_gain 8.080 (met), offset_mv -1.03 | - |
| 12 | attempt 7, supply step bench | `signoff sim signoff/kaudra.toml ra_supply --corner ss_cold -j 1 --out /work/scratch/hC-runs/fix_supply_ss` | shift_lsb 2.668, ref_drift_lsb 1.629, gain_estimate 6.51 (row supply_step missed) | - |

Attempt 5 leaves VBP 0.137 V high at the first amplification and makes it
return more slowly. Attempt 6 is not proposed: it costs 4.6 uA of VDDA at
ss_cold (80.6 against 76.0 uA mean over 1 to 2 us), moves VBP's level from
0.294 to 0.264 V and so the load current, and decouples VBP to VDDA, which
the design notes reject for the supply-step row. Attempt 7 changes nothing
after the reset: its VDDA current (76.0 uA) and per-frame levels equal those
of the `.ic` run.

With the change, the tt and ff_hot codes (attempts 9 and 10) equal those of
the CI run of 351ba0a in the README, and the block gain at tt equals the
README's 8.08.

## Not run

ra_gain, ra_offset, power, samp_delay and ra_order with the change; any
mismatch sample; the supply points of the rows (`--at vdd=...`); the
crossing corners; `signoff run` on either configuration. Why the extracted
reservoir settles at 0.187 V and the schematic one at 0.537 V at the
operating point was not traced beyond noting that nothing but leakage and
the solver's conductances hold the reservoir there. The layout script was
not changed and DRC was not rerun. The ra_block run of attempt 11 extracted
the unchanged layout, and its LVS matched uniquely.
