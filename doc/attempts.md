# KAUDRA: record of attempts on missed rows

A row stays in the pending list, with its best figure, until it is met, and
the specification's limits are not eased. A run given as a bench and corners
(ra_gain, tt) is `signoff sim signoff/kaudra.toml ra_gain --corner tt`, and
ra_block with options is `signoff sim signoff/kaudra_resamp.toml ra_block`
with those options. Runs are of 2026-12-23 unless dated otherwise.

## Residue amplifier

### Row gain (interstage gain 7.52 to 8.48 at every corner and supply)

ra_gain reads the row. The stage-1 CDAC runs four real trials and the residue
amplifier drives the stage-2 CDAC. `gain` is the slope of (OP - ON) over
+-150 mV of ideal residue, so it includes the stage-1 CDAC's attenuation
(about 0.93 from its top-plate parasitics). Gains at tt are given at VDDA 1.62
/ 1.8 / 1.98 V.

| # | Change | Run | Figures | Outcome |
|---|---|---|---|---|
| 1 | First cut (design/kaudra_resamp.spice): NMOS pair 16/1 with body on source, CS = 160 stage-2 units, NMOS tails and PMOS loads on a floating reservoir, five CM compensation units | Block bench with an ideal source and load (not kept) | 6.29 / 7.02 / - (ff_hot 1.62 V: 4.94), 1% linear range about +-37 mV | Short of output swing |
| 2 | Same cell in the whole core, real CDACs and bias | ra_gain, tt | 5.67 / 6.34 / 6.83 | Short. The outputs saturate near +-0.95 V differential, +-1.2 V is needed. |
| 3 | Three common-mode compensation units a side in place of five | Same bench, a variant of the cell | 5.08 / 6.10 / 6.96 | Worse. The output common mode is lower and the falling side floors sooner. |
| 4 | Four units a side | Same bench, a variant | 5.42 / 6.27 / 6.95 | Worse |
| 5 | VR divider four times stiffer (replica 2 um, 25 kOhm Thevenin), since VR drooped 0.90 to 0.75 V over the sweep in attempt 2 | Same bench, a variant | 5.95 / 6.45 / 6.29 (VR lost its level at 1.98 V) | Not adopted. It costs 20 uW for 0.1 of gain, and the droop is not the limit. |
| 6 | Second topology: per-side floating islands, folded PMOS cascode with NMOS sink, lvt pair 60/0.35, ideal bias (its bias and VR cells not written) | Block bench (not kept) | 7.41 / 7.52 / - (ff_hot 1.62 V: 6.96), linear range +-100 mV at tt, offset sigma 2.12 mV, supply step 0.36 LSB | Not adopted. It misses gain at ff_hot and the supply row and needs cells never built, and its source is lost. |
| 7 | Folded output on one island: NMOS pair into fold nodes fed by PMOS current sources, PMOS cascodes to the outputs, NMOS sinks (bias cell with L = 2 tails). A PMOS input pair was rejected first, since its sources would need ~1.9 V (pfet_01v8 \|Vth\| 0.98 V at tt), and an lvt pair leaves the tails no headroom at ss_cold. | ra_gain at tt on a variant configuration | Best version 2.71 / 2.51 / 2.25 (earlier ones 1.92 / 2.31 / 2.81) | Not adopted. The fold nodes' reset charge lands in the outputs' common mode (+0.45 V), and the sampled fold-source gates are kicked into 1.5 times their current. |
| 8 | Redesign, first form: cascode gates switched between their bias and the rails, sources reset to VSS, tails behind a series switch | ra_block with inner probes, tt | Gain 6.05, x 2.3 | Not adopted. The switched cascode gates drew more average charge than the 1 uA bias branches give, so vbc fell and the pair went into triode. |
| 9 | Tail gate sampled against rbot | Same, tt | Gain 11, no settling | Not adopted. rbot climbed to 0.16 V, and the tails went into triode and made a resistive path across CS. |
| 10 | Tail and load replicas as ten series fingers, fixed cascode gates with drain and load switches | Same, tt | Settled (x 4.6), output common mode 0.41 V below VR | Not adopted as is |
| 11 | Sources reset to VR so that the pair is off in reset | Same, tt | Amplification delayed by 3 ns | Reverted |
| 12 | Four compensation units on the cascode sources, loads switched at their drains, CS 170, then 178 units | Same, tt 1.8 V, ss_cold 1.62 V, ff_hot 1.62 V | Block gain 7.68 / 7.55 / 7.56 (CS 170), 7.97 / 7.81 / 7.79 (CS 178) | Adopted (design/kaudra_resamp.spice) |
| 13 | Attempt 12 in the whole core, with the reference buffers and the reset state | ra_gain at the nine points | Gain 5.25 to 7.39, gain_nominal 5.69 to 8.09 (within 6% only at ss_cold 1.62, 1.8 and 1.98 V) | Short. The whole core reads 5 to 27% below the block bench (traced in attempt 16). |
| 14 | Attempt 12 drawn and extracted, CS cut from 178 to 172 units to centre the extracted block (the extraction adds about 8% to CS) | ra_block `--corner tt,ss_cold,ff_hot --samples 0` | Block gain 8.08 / 7.67 / 8.30 at tt / ss_cold / ff_hot (8.31 / 7.83 / 8.55 with 178 units) | Adopted, row block_gain met. The whole core's gain is lower by the same 3%. |
| 15 | Reservoir charged above VDDA by a 10 pF MIM kick capacitor from rtop to a node driven to VDDA while ampd is high, with rbot held at VSS while the kick moves (XMRB 100 um), the load and cascode gate lines sampled and tied to rtop, and two units a side from the kick to the cascode sources. Cell copy kaudra_resamp_hv, block bench copy with +-112.5 and +-150 mV frames. | ngspice on copies of the run decks of ra_block `--schematic --samples 0` at ss_cold 1.62 V, tt 1.8 V and ff_hot 1.62 V, 2026-12-23 (cell and bench on the work branch hB, not in the product) | Slope over +-150 mV at ss_cold 1.62 V 7.62 (6.21 without the kick), block gain 8.00. At tt 1.8 V 7.29 and at ff_hot 1.62 V 7.46 (block gain) | Not adopted. The fixed kick puts 2.15 V across the load switch and the reservoir at tt 1.8 V (1.98 V allowed), and sized for 1.8 V (4 pF) it still misses at 1.98 V. It costs 139 uW at tt and 232 uW at ss_cold 1.62 V at 10 MS/s (halved from the bench's 20 MHz frames, a calculation), against 190 uW for the whole analog part. The slope at ss_cold moves by 0.6 with the release time of rbot. |
| 16 | Block bench made to match the core, with levels from kaudra_refbuf instead of the bias outputs with their own decoupling, comparator 1 idle on the top plates, the stage-2 reference switches open on the bottom plates, and the top plates rejoining VCT with the amplifier's reset (1.25 ns later before, which left VCT 65 mV low). | ra_block `--corner tt,ss_cold,ff_hot --at vdd=1.62,1.8,1.98 --samples 0` | Block gain 6.92 / 7.48 / 7.71 at tt, 7.24 / 7.83 / 8.09 at ss_cold, 6.55 / 6.92 / 7.16 at ff_hot. The whole core (attempt 13) read 6.56 / 7.18 / 7.47 at tt, 7.80 / 8.09 at ss_cold 1.8 / 1.98 V and 5.66 at ff_hot 1.62 V. | Bench adopted, as it explains most of the gap of attempt 13. The core's 65 mV higher top plates cost 6.6% (VCT offset in the old bench), comparator 1's inputs 2.5% and the reference switches 1%. |
| 17 | Tail and load currents up by half (their replicas in kaudra_bias are fifteen fingers in series instead of ten), VCT 25 mV lower (rsr 330), the cascode gate 20 mV lower (rnc 700), VR at 0.61 VDDA instead of 0.58 (rr1 320). Chosen from block runs of VCT -0.1 V, VR 0.62 VDDA and currents x1.5 and x2 alone. | Block as in attempt 16. Core ra_gain `--corner tt,ss_cold,ff_hot` | Block 7.40 / 7.76 / 7.98 (tt), 7.69 / 8.08 / 8.26 (ss_cold), 7.66 / 8.02 / 8.30 (ff_hot), x_settle 4.0 to 4.4 at tt and ss_cold, 3.2 to 3.4 at ff_hot. Core gain_nominal 6.98 / 7.43 / 7.72 (tt), 7.57 / 8.04 / 8.24 (ss_cold), 6.48 / 6.91 / 7.25 (ff_hot), gain 5.69 to 7.37 | Adopted. gain_nominal is met at four of nine points (two before). VCT lower by 0.1 V gave block gains up to 8.70 with x_settle 2.5 at ff_hot, where the tails leave saturation and the gain grows with time instead of settling. Twice the current did the same at ff_hot. |
| 18 | Bias generator's core at 2 um instead of 0.5 um (row offset, attempt 7), cutting the bias current's mismatch spread from 68% to 13% sigma, but the current follows the corners (0.65 / 0.89 / 1.18 uA at ss_cold / tt / ff_hot, from 0.80 / 0.85 / 0.87). | ra_gain `--corner tt,ss_cold,ff_hot -j 2`, run folder build/s/rg7 | Gain 5.66 / 6.37 / 6.77 at tt, 6.30 / 6.91 / 6.82 at ss_cold, 4.59 / 5.55 / 6.27 at ff_hot. gain_nominal 7.00 / 7.47 / 7.76 at tt, 7.50 / 7.93 / 8.04 at ss_cold, 5.92 / 6.87 / 7.35 at ff_hot | Adopted. Under mismatch the block gain at tt runs from 5.7 to 8.2 (2.8 to 7.9 before). gain_nominal is met at 3 of 9 points (4 before), with ff_hot 1.62 V 0.57 lower, because the tails carry more current there. |

The whole core still reads below the block bench at ff_hot (6.48 against 7.66
at 1.62 V). Its gate division there is 0.86 against 0.93 at ss_cold, and its
sources reach only 78% of the gate step by the end of amplification. The gain
varies by about +-12% over the nine points, twice the row's window, so no
choice of CS centres it. The spread comes from the tails' headroom at ff_hot
and the output window at 1.62 V.

In attempt 13's runs at 1.62 V the outputs span from about 0.52 V (the pair's
drain level plus the NMOS cascode's saturation voltage) to 1.28 to 1.36 V
(rtop less the load, its switch and the PMOS cascode), about 0.8 V. That holds
+-100 mV of residue at a gain of 8, where the +-150 mV slope needs 1.2 V of
output swing.

### Row gain_nominal: the amplifier's second revision (not released)

The second revision amplifies for two clocks (c5 and c6, 25 ns), turns the
tails and loads off at their gates in reset, and resets every node of the
amplifier in each conversion. It was simulated with the control's new timing; its cell and layout are not
released, and its last form is described in KAUDRA design notes, section
Residue amplifier, second revision. The figures come from a
copy of the block bench with 75 ns frames (ra_block's circuit on the new
timing, schematic amplifier), run with `signoff sim ... --schematic --samples
0` on 2026-12-24 at tt 1.8 V, ss_cold 1.62 V and ff_hot 1.62 V. Runs are named
by their folders under build/s. Gains are slopes over +-75 mV of residue.

| # | Change | Runs | Block gain tt / ss_cold / ff_hot | Outcome |
|---|---|---|---|---|
| 19 | Tails and loads switched at their gates from vbn and vbp, loads on at c5, after the reservoir floats | b1, b2 | 4.4 to 6.3 / 5.7 / 5.6 | Not adopted. The loads' gate swing kicked the reservoir by 0.17 V and the outputs' common mode fell 0.5 V. With the loads on from c4, vbn fell 68 mV each conversion and drifted. |
| 20 | Tail gate sampled from vbn while the tails run in reset, then floating on a 20 x 20 um MIM against rbot, low-threshold sampling switch, replicas at ten units | b4 to b8 | 6.0 to 6.3 / 4.2 to 6.2 / 5.6 to 5.9 | Not adopted. The tail current was 40 to 55% of its replica's at ss_cold (tails near weak inversion, gate charge on vbn), x 0.5 to 2.2 there. |
| 21 | Replicas in stacks of three at 24 units, loads on at c5 with the reservoir released 0.5 ns later | b9, c1 | 6.5 to 6.8 / 6.3 to 6.5 / 6.6 to 8.1 | Not adopted. The tails sit at the edge of triode (margin 0.002 / 0.015 / -0.026 V), so their output conductance shunts CS, and at ff_hot the gain grows with time instead of settling. |
| 22 | VCT 60 mV higher (rsr 400), cascodes 40 um, VR at 0.63 VDDA, CS 216 units, reservoir 60 units. Long loads switched at their gate (c5) moved vbp by 80 mV at tt with 3 pC of gate charge and the outputs fell to 0.3 V, so the loads sit at a DC gate under PMOS cascodes switched at their gate. | c2 to c9, d1 | 7.03 / 7.02 / 5.86 | Not adopted. Offset sigma 5.45 mV (30 samples at tt, run mc1). The gain with the bias x0.8 and x1.25 moves 3.9 / 2.1 / 9.0% (bench ra_bias, runs rbias). The PMOS cascode of the rising side is in triode at ff_hot (-0.14 V). |
| 23 | Tails back to eight fingers of 5/2 um a side | e1, mc2 | 7.13 / 7.10 / 6.43 (7.31 extracted at tt) | Not released. Offset sigma 3.69 mV (mc2), gain sigma/mean 4.3%, headroom -0.054 / 0.026 / -0.134 V |
| 24 | Cascodes switched at their gates instead of tails and loads, which keep DC gates. No current flows in reset, with the sources and rbot at VSS and both cascodes off. The loads' vbp comes from a replica carrying a tail replica's current. | f1 to f5 | 3.9 to 6.5 / 5.3 to 6.8 / 0.9 to 5.1 | Not adopted. The outputs' common mode moved 0.15 to 0.4 V (up at tt and ff_hot, down at ss_cold), since the load to tail ratio of the replicas changes about twofold between corners. |
| 25 | Loads set to their own side's tail current in every reset. While the tails run, each load is diode-connected and feeds its tail through a bypass switch from its drain (phase A), then the outputs stay on VR with CS shorted (phase B). The CS short is 40 um, since the pair's imbalance across a 2 um short left 20 mV on CS and cost 30% of the gain. | h1 to h12 | h12: 7.75 / 7.87 / 6.15 | Not adopted. Offset sigma 7.7 mV with loads 0.5 um long (mc3, their output conductance at a drain voltage 0.5 V from the working one), 2.43 mV with loads 1 um long, load gates left floating through the reset and phase A of 5 ns (mc7, h12). ff_hot 1.62 V is short of headroom. |
| 26 | Levels moved for ff_hot 1.62 V (VCT and the NMOS cascode gate lower, VR at 0.55 VDDA, tails 20/2 um, loads 15/1 um, reservoir 80 units, CS 200 units), then the bypass taken from the output, so each load is set through its PMOS cascode | n1 to n5 | Nine points 8.21 to 9.09 (n3), 7.01 to 7.51 (n5) | Not adopted. Offset sigma 4.94 mV (mc9) and 4.37 mV (mc10, n5). In phase A the sources sit at the loads' diode level, 0.3 to 0.45 V above their working level, and the tails' output conductance differs between sides. |
| 27 | Tails longer (3 um, then 4 um) for less output conductance, a poly resistor in the bypass to bring the sources down, a dummy pair with its gate on VCT, then on VR, to hold the sources at their working level | n8 to n13, p1 | Nine points 6.85 to 7.72 (p1, 3 um tails) | Not adopted. Offset sigma 3.36 mV at best (p1). The resistor's drop and the diode level follow VDDA differently, and the dummy lets the residue steer the sources. |
| 28 | Bypass around the pair only, with the NMOS cascodes on in phase A (p2, offset sigma 7.6 mV, phase A not settled), then the bypass from the output again with phase A lengthened to about 7 ns (p3) | p2, p3 | p3: 7.57 to 8.26 / 7.49 to 8.06 / 6.25 to 7.60 | Not released. Block offset sigma 2.55 mV (mc18, p3), but in the whole core (ra_gain at the nine points, schematic) gain_nominal reads 6.20 to 7.45 and vr_drift 9 to 23 mV. The outputs leave VR in phase A while the stage-2 bottom plates, joined at c4 rising, are on the bus, so their code-dependent charge disturbs both VR and the loads' setting. |
| 29 | The stage-2 bus switches clocked from the end of phase A instead of samp2, so the bottom plates join with the outputs back on VR | p4, g4 | nine points 0.8 to 8.2 | Not adopted. The 1.62 V points fail and vr_drift reads 8.9 to 19.9 mV in the whole core (run g4), cause not traced. |
| 30 | The bypass from each load's drain with both cascodes off, so the outputs and the stage-2 plates stay on VR while the loads are set; phase A of 10.0 ns at tt 1.8 V, 13.7 ns at ss_cold 1.62 V and 8.0 ns at ff_hot 1.98 V (lb 2.6) | q1, mc19, g5 | nine points 7.39 to 8.73 | Not released. Offset sigma 2.85 mV (mc19). Whole core (ra_gain, schematic, run g5): gain_nominal met at 5 of 9 points (6.40 at ss_cold 1.62 V, where phase A ends after the amplification starts, and 8.50 to 8.92 at 1.98 V), vr_drift 1.8 to 7.7 mV. With phase A shortened (lb 1.7, q2) ss_cold 1.62 V reads 8.40 but the offset sigma is 6.06 mV (mc20), so phase A needs about 8 to 10 ns at every corner. The analog power at tt is 266 uW (VDDA 240 uW, power bench, schematic, run pw1), above the 221 uW of the amplifier on main, mostly in the bias lines of the switched cascode gates and the tail replica. |
| 31 | Attempt 30 with the tails started at c3 rising plus 1 ns instead of c4 (a separate pre pulse in the block bench), so the setting phase ends before c4 falls at every corner | r1, mc21 | nine points 8.08 to 8.81 | Block only, not in the whole core (the control has no c3 output yet). Offset sigma 2.63 mV (mc21), gain sigma/mean 3.7%. The block draws 17 uA more from VDDA at tt (iavg 144 against 127 uA, runs r1 and q1), on top of the 266 uW of attempt 30. |
| 32 | Attempt 31 with the bias lines of the switched cascode gates at three and four mirror units instead of eight and twelve (their resistors scaled to keep the levels) | r2, mc22 | nine points 8.03 to 8.77 | Block only. Offset sigma 2.65 mV (mc22). The block draws 11 uA less from VDDA at tt than in attempt 31 (iavg 133 uA, run r2); the tails, which now run for about half of each conversion, remain the largest share. |
| 33 | Attempt 31 in the whole converter: the control's output ra_on (c3 rising to c7 rising, in place of ra_amp) starts the tails, and the cascode-gate lines go back to eight and twelve units. At three and four units (attempt 32) the switched cascode gates pumped the PMOS cascode line up, the loads' drains rose by 0.2 V over the 17 frames of ra_gain, and the whole core read 4.93 to 8.51 (run g6). | g7, g8, g9, b2, s1, a1 | whole core, 1.62 / 1.8 / 1.98 V: tt 8.10 / 8.17 / 8.50, ss_cold 7.19 / 8.14 / 8.90, ff_hot 8.02 / 8.26 / 8.40 | Not released. gain_nominal met at 6 of 9 points (3 on main), gain (+-150 mV) 5.37 to 7.90, vr_drift 2.2 to 11.3 mV (over 10 at ss_cold 1.62 V). ra_order at tt 0.455% (s1). The block's x_settle reads 2.87 at ss_cold 1.62 V, 3.75 at tt 1.62 V and 4.6 at 1.98 V (b2), under the 5.5 that the revision asks, so the gain still follows the current and the supply. adc_dc (a1): max_error_lsb 3 / 5 / 1 and wakeup_ns 258 / 658 / 158 at tt / ss_cold / ff_hot, the first conversions after the reset being wrong, and each corner took about 28 minutes with three runs in parallel (about 6 on main). The layout drawn for this cell (DRC zero in Magic and KLayout, LVS match, 56,060 um2) gives an extracted block gain of 9.02 / 7.48 / 9.25 at tt / ss_cold / ff_hot, 1.8 V, against 8.62 / 8.03 / 8.62 on the schematic (ra_block, no samples). |
| 34 | The tail line runs at sixteen times its current while RST_N is low (fifteen more replica fingers and 120 mirror units switched in), since the tails' 12 pF of gate and the line's 13 pF of decoupling took about 900 ns to charge from the reset state at ss_cold | g10, s2, a2 | ss_cold 1.62 V 7.34, tt 1.62 V 7.48 | Not released. vr_drift 10.8 mV at ss_cold 1.62 V. supply_step at tt 0.23 LSB (s2, reference frames 0.45 LSB apart). adc_dc at ss_cold (a2): max_error_lsb 1 and wakeup_ns 158, against 5 and 658 without the boost. tt 1.62 V fell from 8.10 to 7.48 with the boost; the cause is not traced. |

A tail current mismatch integrated over 25 ns is the offset (sigma(dI/I) times
I*T/2CS, about 0.4 V), so the tails need their area back. The gates switched
in every conversion draw their charge from the bias lines (about 1 pC for
tails of that area), which the 1 uA replicas cannot supply. With tails and
loads at fixed gates, the outputs' common mode follows the ratio of the
replicas, which changes twofold between corners. Setting each load to its own
tail's current in the reset holds the common mode and cancels the load and
tail mismatch (attempts 25 to 30), provided that every device is set near its
working voltages, the outputs stay on VR, and the setting phase lasts about
8 to 10 ns at every corner. Between c4 rising plus 1 ns and c5 rising that does not
fit at ss_cold, 1.62 V. Started at c3 rising (attempt 31) the block holds
the nine points within 8.08 to 8.81 with an offset sigma of 2.63 mV. In the
whole converter with the control's ra_on output (attempts 33 and 34) the
revision meets gain_nominal at 6 of the 9 points, but its x_settle is 2.9 to
4.6, so the gain is still partly set by the current, the extracted block's
gain spreads from 7.48 to 9.25 between corners, and the first conversions
after the reset are wrong at ss_cold. The rows that main meets and the
revision misses (block_gain, vr_drift at ss_cold 1.62 V, wakeup, dc_corners)
keep it off main. The next steps are more transconductance for the same
current (x at least 5.5 at ss_cold, 1.62 V), the start-up of the tail line,
and the power of the tails, which run for half of each conversion.

### Row gain_order (slopes of the sweep up and down within 1%)

No change has been aimed at this row yet. Its figure moved with changes made
for other rows.

| Design | Run | order_diff_pct |
|---|---|---|
| Before the bias change of attempt 18 of row gain | CI run of 2bcb176 | 0.997 |
| Stage-1 top-plate booster lifted from VCT (row overrange, attempt 2, reverted) | build/hC/a1_order, before the bias change | 1.29 |
| New bias core, bench at its old 50 ps step | ngspice on a copy of the run deck (scratch), 2026-12-24 | 1.044 |
| New bias core, bench at 200 ps | ra_order, tt, build/s/ro200 | 1.054 |
| With the low-threshold top-plate switches | build/s/ro9, CI run of 5df0edf | 1.057 |

### Row offset (sigma at most 3 mV over 30 seeded samples)

| # | Change | Run | Sigma | Outcome |
|---|---|---|---|---|
| 1 | First cut on its block bench | Block bench (not kept) | 3.74 mV | Missed |
| 2 | Same cell in the whole core, read after four settling frames | ra_offset, tt, `--samples 30` | 2.77 mV | Met |
| 3 | Same cell. The CDACs gained their well switches, which renumbered the mismatch draws (a new draw of the same devices). | Whole signoff run in CI | 3.49 mV | Missed |
| 4 | Redesigned amplifier (attempt 12 of row gain): pair of 4 x 8/0.5 um a side, tails of 8 x 5/2 um and loads of 9 x 8/1.5 um out of weak inversion, every unit its own instance. The offset is read on ra_block (ra_offset is the same deck). | `signoff sim signoff/kaudra.toml ra_block --corner tt --samples 30`, schematic | 2.71 mV (standard deviation of the printed values, 28 of 30 samples, two voided by a log of a negative number in x_settle, clamped since) | Met on the schematic, little margin |
| 5 | Tail and load currents up by half (attempt 17 of row gain) | ra_block `--corner tt` (30 samples) | 3.11 mV | Missed |
| 6 | Same cell. The block deck now holds the reference buffers, comparator 1 and the stage-2 reference switches (attempt 16 of row gain), so the buffers' mismatch moves VR and VCT too. | Same command | 3.45 mV | Missed |
| 7 | Same amplifier. The block deck shortened to four frames at a 200 ps step (gain from the +-75 mV frames), then the bias generator's core moved from 0.5 um to 2 um devices, which cut the bias current's spread from 68% to 13% sigma. | ra_offset, tt (30 samples), run folders build/s/rbmc (shortened deck, old bias) and build/s/rb7mc (new bias) | 3.43 mV, then 2.99 mV (gain over the samples 2.8 to 7.9, then 5.7 to 8.2) | Met by 0.01 mV at tt |
| 8 | Same design with the VCM buffer's narrower input pair (row buf_precharge, attempt 2) | ra_offset, tt, and ra_block (30 samples), run folders build/s/rb8mc and build/s/rbr8, 2026-12-24 | 2.88 mV in both configurations (block gain over the samples 5.8 to 8.2, 6.0% sigma over mean) | Met |
| 9 | The block deck's stage-1 top-plate switches made low-threshold devices, as in the core (row overrange, attempt 3). Their mismatch parameters differ, so every sample is a new draw. | ra_block (30 samples), run folder build/s/rbr10, 2026-12-24 | 2.44 mV (block gain 7.69 / 7.62 / 7.66 at tt / ss_cold / ff_hot, 6.0% sigma over mean under mismatch) | Met |

Draws of 30 samples have ranged from 2.44 to 3.49 mV, so the sigma lies near
3 mV and a new draw can still miss. A seeded run of 20 pairs of single
8/0.5 um fingers gave a gate-voltage difference of 3.6 mV sigma, so the pair
of four fingers a side alone gives about 1.8 mV. The rest is the mismatch of
the tail and load current sources, whose difference is integrated over the
12.5 ns window. The tails run near weak inversion, so their current matches
poorly. A redesign with current sources of lower gm/Id and larger area must
keep the output window, which row gain already finds too narrow.

### Row supply_step (0.25 LSB)

| # | Change | Run | shift_lsb | Outcome |
|---|---|---|---|---|
| 1 | First cut on its block bench | Block bench (not kept) | 0.158 | Met there |
| 2 | Same cell in the whole core | ra_supply, tt | 0.35 (1.00 ss_cold, 2.31 ff_hot) | Read as missed, but the bench counted the core's settling from one frame to the next as a shift (KAUDRA design failures: benches read before the core had settled) |
| 3 | Same cell. The bench lets four frames settle and compares each step frame with the mean of its neighbours. | Whole signoff run in CI | 0.14 tt, 0.15 ss_cold, 0.24 ff_hot | Met, with little margin at ff_hot |
| 4 | Redesigned amplifier (attempt 12 of row gain), load gate vbp and PMOS cascode gate decoupled to VDDA. The bench now starts from the reset state and compares each step frame with a reference frame that has no step next to it. | ra_supply, tt | 0.48 tt | Missed. The loads sit on the floating reservoir, which does not follow VDDA during amplification, while their gates did, so a 100 mV step moved the loads' Vsg by 100 mV. |
| 5 | vbp and vbpc decoupled to VSS (8 NMOS capacitors of 10 x 10 um each) instead of VDDA, so their gates hold during a fast step as the reservoir does | ra_supply `--corner tt,ff_hot --schematic` | 0.090 tt, 0.103 ff_hot | Met |
| 6 | Attempt 17 of row gain, the reservoir charged through the reset, and bench_ctrl's reset windows rising 1 ns in as the logic's do | ra_supply `--corner tt,ss_cold,ff_hot` | 0.65 tt, 0.45 ss_cold, 0.61 ff_hot | Missed. The stepped frames differ from their neighbours by about 0.1 LSB at tt, but the first conversion after the reset, the reference frame, differs from the second because the cascode sources are not reset (design failures). |
| 7 | The cascode sources cp and cn tied to VR while bst is high (nfet 0.5/0.15 a side, drawn in the cascode row) | ra_supply, tt (then ss_cold, ff_hot), runs build/hA/rs_tt, rs_ss, rs_ff | 0.240 tt, 0.227 ss_cold, 0.603 ff_hot | Not adopted. The reference frame now matches the second at tt and ff_hot (ref_drift 0.020 and 0.033 LSB), but VR is 0.29 V (tt) to 0.44 V (ff_hot) above the level the sources hold after a conversion. The output common mode rose 62 mV at tt and 93 mV at ff_hot, the bench's gain estimate fell from 6.94 to 6.45 at tt, and at ff_hot the high output compressed under the step (design failures). |
| 8 | The sources pulled during rst through a switch (nfet 0.5/0.15) to a sink (nfet 0.5/2, gate vbn) instead. Each settles within a few ns where its cascode carries the sink's current (0.71 V at tt, 0.74 V at ss_cold, 0.65 V at ff_hot), whatever the reset's length. Layout 43575 um2, drc, lvs and pex pass (build/hA/lay4). | Same command, runs build/hA/rs8_tt, rs8_ss, rs8_ff | 0.090 tt, 0.695 ss_cold, 0.208 ff_hot | Not adopted, missed at ss_cold. The reference frame matches at tt and ff_hot, but at ss_cold the lower output common mode (0.89 V against 0.96 V in attempt 7) leaves the low output where the gain follows the common mode, and the step moves the common mode by about 20 to 30 mV. ra_gain at tt (build/hA/rg8_tt) reads gain 5.73 / 6.51 / 7.02, gain_nominal 6.88 / 7.38 / 7.66 at 1.62 / 1.8 / 1.98 V and vr_drift 9.8 / 8.4 / 8.0 mV (the sink draws about 1.4 uA a side from VR during the reset at tt). |
| 9 | The sink halved (nfet 0.5/4, about 0.7 uA a side at tt) to raise the sources' level and halve the load on VR, and the pair's deep n-well tied to rtop instead of VDDA, which took about 7 mV of the common-mode kick at ff_hot (copies of the run decks in build/hA/scr). drc, lvs and pex pass (build/hA/lay9). | Same command, runs build/hA/rs9_tt, rs9_ss, rs9_ff | 0.100 tt, 0.441 ss_cold, 0.215 ff_hot | Reverted. It misses at ss_cold for the cause of attempt 8 (design failures, output common mode moves with a supply step), and two met figures were lost at ss_cold 1.62 V. ra_offset with `--samples 0` (build/hA/ro9_tt, ro9_ss, ro9_ff) gives block gain 7.71 / 7.61 / 8.26 and offset -1.77 / -1.19 / -1.73 mV at tt / ss_cold / ff_hot, against 7.76 / 7.69 / 8.30 and -1.31 / -0.91 / -1.19 mV before (build/hA/ro_base). ra_gain (build/hA/rg9_tt, rg9_ss) gives gain_nominal 6.92 / 7.38 / 7.65 at tt and 7.52 / 8.00 / 8.20 at ss_cold for 1.62 / 1.8 / 1.98 V, and vr_drift 8.2 / 7.2 / 6.9 and 10.3 / 7.5 / 6.6 mV. Before the change ss_cold 1.62 V read gain_nominal 7.61 and vr_drift 8.9 mV (build/hA/rg_base_ss), so vr_drift went over its 10 mV and gain_nominal under 7.52 (7.516) there. The sink's load on VR during the reset and the lower common mode at ss_cold cause both. |

The reset level trades ss_cold against ff_hot. Each volt on the sources at the
end of the reset lifts the outputs' common mode by about 0.2 V. Interpolating
attempts 7 and 8, ss_cold needs a common mode of at least 0.95 V (sources near
0.96 V) and ff_hot at most 1.17 V (sources below about 0.67 V), so no single
level meets both. The booster level vbl (0.45 VDDA) was tried as the reset
level in copies of the tt and ff_hot run decks and not kept. It sags by about
80 mV under the boosters' load over the first frames after the reset, so the
reference frame still differed from the second (0.09 LSB at tt, 0.18 at
ff_hot).

A weaker sink lifts the level at ss_cold only slowly (about 30 mV for a
fourfold cut in current). With 0.5/8 um the copies of the run decks read
0.59 LSB at ss_cold and 0.26 at ff_hot. Attempt 7 draws no static current from
VR and needs no sink, but its common mode is too high at tt and ff_hot.

With the bias core of attempt 18 of row gain and no change to the amplifier,
the row reads 0.77 LSB at tt, 0.22 at ss_cold and 0.71 at ff_hot, against
0.65, 0.45 and 0.61 before it (ra_supply `--corner tt,ss_cold,ff_hot`, run
folder build/s/rs8, 2026-12-24).

## Bias

### Rows bias_steady and bias_startup (core current still within 1% over a late microsecond at 1.62, 1.8 and 1.98 V)

Runs of 2026-12-24. The scratch grid is a configuration outside the project
(build/s17/xg.toml) that runs the bias cell alone at tt, ss and ff with the
passives low and high, at -40, 27 and 85 C and 1.62, 1.8 and 1.98 V. Buffer
precharge is refbuf_stab at the three corners.

| # | Change | Run | Figures | Outcome |
|---|---|---|---|---|
| 1 | Start-up of the first cut: pull-up 0.42/4 um gate on VSS, sink 4/0.5 um on ng | bias_step and bias_startup at the three corners (build/s17/old_rows) | bias_steady 14.1% at tt 1.98 V, 7.9% and 76.5% at ss_cold 1.8 and 1.98 V; bias_startup 0 at tt and ss_cold 1.98 V | Missed. The sink takes 3.5 to 4 times the core current, the pull-up 1.6 to 4.9 uA. |
| 2 | Pull-up four 0.42/8 um in series, sink 6.72/2 um | Scratch grid (build/s17/g1, su1); refbuf_stab (build/s17/new_bias) | Still everywhere, su below 10 mV; start 74 to 177 ns; buf_precharge 114 to 370 mV | Not adopted. The stack's channel transit time delays the start. |
| 3 | Single pull-up 0.42/8 um with its gate on ng, sink 6.72/2 um | Scratch grid (g2, su2); refbuf_stab (new_bias2) | Still everywhere; start 23 to 56 ns; buf_precharge 6.1 to 24.6 mV | Not adopted. The large sink gate on ng adds to the start's overshoot. |
| 4 | Pull-up 0.42/4 um on ng, sink 6.72/2 um, kick 0.42/2, 0.42/4 or 0.42/1 um | eval runs A, B, C (build/s17/e_*) | buf_precharge 3.3 to 6.7 mV, moving with the start time by a few ns | Not adopted |
| 5 | Pull-up 0.42/4 um on ng, sink 3.36/1 um | eval run E (build/s17/e_E), probe p3 | buf_precharge 2.0 / 2.3 / 3.3 mV; the sink outruns the pull-up only 1.9 times at ff, 85 C, 1.98 V with the passives high | Not adopted, too little margin |
| 6 | Pull-up 0.42/4 um on ng, sink 6.72/1 um (about six times the core current) | Scratch grid (g3, su3); rows at the three corners (build/s17/rows1) and four crossings (x1) | bias_steady at most 0.004%, su at most 16 mV, start 15 to 29 ns, buf_precharge 3.5 / 2.6 / 3.3 mV | Met, adopted |

## Reference buffers

### Row buf_precharge (at most 5 mV at the end of a 200 ns reset)

The row reads refbuf_stab's reset_error_mv, the larger of the VR and VCT
errors at the release of a 200 ns reset that starts with a 10 ns supply ramp,
against their levels at 2.4 us.

| # | Change | Run | reset_error_mv at tt / ss_cold / ff_hot | Outcome |
|---|---|---|---|---|
| 1 | VCM buffer's sink XMDS a whole unit (l = 2 instead of 4) | CI run of ab35d55 | 1.9 / 2.6 / 3.4 | Not adopted. VCT is 12 mV higher, the block gain falls by up to 7% at ff_hot, and gain_order reads 1.12%. |
| 2 | VCM buffer's input pair half as wide (2/1 um instead of 4/1 um), sink back at half a unit | refbuf_stab at ss_cold (build/hB/rb_ss), tt (rb_tt) and ff_hot (rb_ff_hot). ra_offset, tt, `--samples 0` (build/hB/ra_tt) and at ff_hot (ra_ff_hot) | 2.70 / 1.99 / 3.34. With the bias core of attempt 18 of row gain (merge 31ccb66, build/hB/rbm_tt, rbm_ss, rbm_ff_hot) 1.43 / 2.08 / 3.34 | Adopted. VCT is within 0.16 mV of its level before, and the block gain is 7.76 at tt and 8.30 at ff_hot as before, 7.68 and 7.65 after the merge (build/hB/ram_tt, ram_ff_hot), as on main. |

With the bias core of attempt 18 of row gain and the 4/1 um pair, the error at
ss_cold is 8.48 mV (ngspice on a copy of the run deck of build/hB/rbm_ss), so
the narrower pair is still needed. Before attempt 2 the error at ss_cold came
through vctref. The pair's gate charge during the buffer's start-up left
vctref 3.2 mV low at 200 ns, and VCT, still following its swing, stood 3.7 mV
lower again. With the narrower pair vctref is within 0.4 mV of its level at
200 ns. The rest of the error at tt and ff_hot is the difference between the
buffers' offsets at the precharge current and at the normal one, and at ff_hot
the larger error is VR's (3.34 mV).

The narrower pair raises the VCM buffer's phase margin by about 3 degrees
(72.5, 68.6 and 66.5 at ss_cold, tt and ff_hot) and its output resistance by 4
to 11%, so a 1 uA step settles to 0.5 mV in 301 ns at ss_cold instead of
224 ns. No row reads that settling. The VCM buffer's offset sigma rises from
8.5 to 9.4 mV (30 seeded samples of the buffer alone on an ideal reference at
tt, operating points in ngspice). adc_dc at tt and ss_cold (build/hB/adc_tt
and adc_ss) reads as before, with 1 and 0 LSB, a wake-up of 158 ns and the two
over-range errors at ss_cold.

## Bootstrap and CDACs

### Rows flat_s1in, flat_s1cm, flat_s2bus, flat_s2vr (project rows, 20%)

| # | Change | Run | Flatness at ss_cold, s1in / s1cm / s2bus / s2vr | Outcome |
|---|---|---|---|---|
| 1 | Boosted NMOS switches, wells on VSS | `signoff run signoff/kaudra.toml`, 2026-12-23 (before the switched wells) | 23.6 / 21.9 / 22.0 / 19.4 % | Three missed, from body effect |
| 2 | Every group of boosted switches in a switched p-well (tied to the passed level while on, to VSS while off) | switch_ron, ss_cold | 1.4 / 1.4 / 1.3 / 1.3 % | Not adopted as a whole. The top-plate switches' well ran away to 10 V in adc_dc (tt). |
| 3 | Switched wells on the input and bus switches only | Same bench | 1.4 / 21.9 / 1.3 / 19.4 % | Adopted, flat_s1cm still missed |
| 4 | The stage-1 top-plate switches in their own switched p-well, released by a drive of their own clock tp (offt, one gate after tp rises, ~0.6 ns after it falls) rather than the input switches' sampd | switch_ron, ss_cold, and adc_dc, tt, on a copy of the generator | 1.4 / 1.4 / 1.3 / 19.4 % | Not adopted. adc_dc at tt stopped with "timestep too small" at 131 ns, and at its operating point the well sat at 1.95 V with its pull-down on, the symptom of attempt 2. |
| 5 | The stage-1 top-plate switches as nfet_01v8_lvt devices of the same size, wells on VSS (row overrange, attempt 3) | switch_ron `--corner ss_cold,tt,ff_hot` (build/hC/a3_ron), 2026-12-24 | 1.4 / 9.7 / 1.3 / 19.4 % (s1cm 5.8% at tt, 4.5% at ff_hot) | Met. With the lower threshold, the body effect's share of the overdrive is smaller. |

### Row overrange (+-1.3 V code 255 and 0, and the next conversion is right)

The cause is in *KAUDRA design failures* (over-range at ss_cold). The short
copies are ngspice runs of the adc_dc deck at ss_cold with the stage-1 nodes
saved and the over-range frames 1.1 us earlier (v5 three times, v8, +1.3 V,
-1.3 V, v5 twice). The unchanged design codes them 255, 0, 126 there
(build/hC/or/or2.sp), since vbl has not yet drooped to its final 0.50 V.

| # | Change | Run | Codes at ss_cold (+1.3 V, -1.3 V, code-127 point) | Outcome |
|---|---|---|---|---|
| 0 | Design as merged from main | adc_dc, ss_cold, `--out build/hC/dc_ss` | 255, 2, 123 (overrange_errors 2) | Baseline |
| 1 | Stage-1 top-plate switches XMtp and XMtn 6 um instead of 2 um | Short copy, build/hC/v1 | 255, 0, 127, top plates within 0.1 mV of VCT at the sampling instant | Not adopted. The wider gates load vbl further (booster gate 2.016 V after 0.9 us against 2.068 V unchanged). In the whole bench vbl settles lower, which would leave the 6 um switch near 5 kOhm again (an estimate from operating points at a 2.0 V gate, not run). |
| 2 | The top-plate booster Xbscm lifts from VCT instead of vbl (design/kaudra_core.spice) | Short copy, build/hC/v2. adc_dc at ss_cold (build/hC/a1_ss), tt (build/hC/a1_tt) and ff_hot (build/hC/a1_ff), ra_order, tt (build/hC/a1_order) | 255, 0, 127 at ss_cold, tt and ff_hot (overrange_errors 0), max_error_lsb 0 / 0 / 1, wakeup_ns 158.0 at each | Reverted. VCT now carries the booster's charge and moved by 13.7 mV over the conversions at ss_cold (5.5 before), so the residue swept down read a higher gain than the one swept up. gain_order read 1.29% at tt (6.487 up, 6.570 down), where 1% is allowed. |
| 3 | XMtp and XMtn as nfet_01v8_lvt devices of the same size, booster on vbl as before (design/gen/gen_cdac.py) | Copy of the whole bench with the stage-1 nodes saved, build/hC/v3. adc_dc at ss_cold (build/hC/a3_ss), tt (build/hC/a3_tt) and ff_hot (build/hC/a3_ff), ra_order, tt (build/hC/a3_order), samp_delay `--corner ss_cold,tt,ff_hot` (build/hC/a3_sd), 2026-12-24 | 255, 0, 127 at ss_cold, tt and ff_hot (overrange_errors 0), max_error_lsb 0 / 1 / 1 at ss_cold / tt / ff_hot, wakeup_ns 158.0 at each, level_error_mv 0.050 / 0.008 / 0.035 | Adopted (see below) |

In the whole-bench copy of attempt 3, xn starts the -1.3 V frame's tracking
0.40 V above VCT and ends it within 0.1 mV. The residue before amplification
is 0.192 V (0.102 V before). gain_order reads 0.9997% at tt (6.427 up, 6.491
down), against 0.9968% for the design as merged (the same bench on an export
of eb14b94, build/hC/base), and samp_delay_sens reads 50.3 / 31.8 / 20.9 ps.
With the schematic amplifier (`--schematic`, build/hC/a3_ss_sch) ss_cold codes
255, 0, 126, and its code-127 DC frames read 126 too (max_error_lsb 1). At the
crossing corner ss_cold_low (`signoff sim crossings/kaudra_crossings.toml
adc_dc --corner ss_cold_low`, build/hC/a3_xss) -1.3 V codes 0 and the code-127
point 125, as its two DC frames do there (max_error_lsb 3), so that overrange
count of 1 is the corner's DC error.
