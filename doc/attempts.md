# KAUDRA: record of attempts on missed rows

Each attempt on a row that is still missed, with what changed, the run that
gave its figures, and why it fell short. A row stays in the pending list, with
its best figure, until it is met; the specification's limits are not eased.

## Row gain (interstage gain 7.52 to 8.48 at every corner and supply)

The gain row is read by ra_gain: the stage-1 CDAC runs four real trials, the
residue amplifier drives the stage-2 CDAC, and `gain` is the slope of
(OP - ON) over +-150 mV of ideal residue, so it includes the stage-1 CDAC's
attenuation (about 0.93 from its top-plate parasitics).

| # | what was tried | run | gain at tt, VDDA 1.62 / 1.8 / 1.98 V | outcome |
|---|---|---|---|---|
| 1 | First cut (design/kaudra_resamp.spice): NMOS pair 16/1 with body on source, CS = 160 stage-2 units, NMOS tails and PMOS loads on a floating reservoir, five CM compensation units | block bench of the amplifier with an ideal source and load (not kept) | 6.29 / 7.02 / - (ff_hot 1.62 V: 4.94); 1% linear range about +-37 mV | short: output swing |
| 2 | Same cell in the whole core, real CDACs and bias | `signoff sim signoff/kaudra.toml ra_gain --corner tt`, 2026-12-23 | 5.67 / 6.34 / 6.83 | short: the outputs saturate near +-0.95 V differential where +-1.2 V is needed |
| 3 | Three common-mode compensation units a side in place of five | same bench, a variant of the cell | 5.08 / 6.10 / 6.96 | worse: output common mode lower, falling side floors sooner |
| 4 | Four units a side | same bench, a variant | 5.42 / 6.27 / 6.95 | worse |
| 5 | VR divider four times stiffer (replica 2 um, 25 kOhm Thevenin), VR drooped 0.90 to 0.75 V over the sweep in attempt 2 | same bench, a variant | 5.95 / 6.45 / 6.29 (VR lost its level at 1.98 V) | not adopted: +20 uW for 0.1 of gain; the droop is not the limit |
| 6 | Second topology: per-side floating islands, folded PMOS cascode with NMOS sink, lvt pair 60/0.35 (bias and VR cells for it not written; ideal bias) | block bench (not kept) | 7.41 / 7.52 / - (ff_hot 1.62 V: 6.96); linear range +-100 mV at tt; offset sigma 2.12 mV; supply step 0.36 LSB | not adopted: misses gain at ff_hot and the supply row, and needs cells that were not built; its source was in a scratch folder that no longer exists |
| 7 | Folded output on one island: NMOS pair into fold nodes fed by PMOS current sources, PMOS cascodes to the outputs, NMOS sinks (bias cell with L = 2 tails); a PMOS input pair was rejected first, since its sources would need ~1.9 V (pfet_01v8 |Vth| 0.98 V at tt) and an lvt pair leaves the tails no headroom at ss_cold | `signoff sim` ra_gain at tt on a variant configuration, 2026-12-23 | best version 2.71 / 2.51 / 2.25 (earlier ones 1.92 / 2.31 / 2.81) | not adopted: the fold nodes' reset charge lands in the outputs' common mode (+0.45 V), and the sampled fold-source gates are kicked into 1.5 times their current |
| 8 | Redesign, first form: cascode gates switched between their bias and the rails, sources reset to VSS, tails behind a series switch | block bench ra_block with inner probes, tt | gain 6.05, x 2.3 | not adopted: the switched cascode gates drew more average charge than the 1 uA bias branches give, so vbc fell and the pair went into triode |
| 9 | Tail gate sampled against rbot | same, tt | gain 11, no settling | not adopted: rbot climbed to 0.16 V, the tails went into triode and made a resistive path across CS |
| 10 | Tail and load replicas as ten series fingers; fixed cascode gates with drain and load switches | same, tt | settled (x 4.6), output common mode 0.41 V below VR | not adopted as is |
| 11 | Sources reset to VR so that the pair is off in reset | same, tt | amplification delayed by 3 ns | reverted |
| 12 | Four compensation units on the cascode sources; loads switched at their drains; CS 170, then 178 units | same, tt 1.8 V, ss_cold 1.62 V, ff_hot 1.62 V | block gain 7.68 / 7.55 / 7.56 (CS 170), 7.97 / 7.81 / 7.79 (CS 178) | adopted (design/kaudra_resamp.spice) |
| 13 | Attempt 12 in the whole core, with the reference buffers and the reset state | `signoff sim signoff/kaudra.toml ra_gain` at the nine points, 2026-12-23 | gain 5.25 to 7.39, gain_nominal 5.69 to 8.09 (within 6% only at ss_cold 1.62, 1.8 and 1.98 V) | short: the whole core reads 5 to 27% below the block bench; not traced |
| 14 | Attempt 12 drawn and extracted; CS cut from 178 to 172 units so that the extracted block is centred (the extraction adds about 8% to CS) | `signoff sim signoff/kaudra_resamp.toml ra_block --corner tt,ss_cold,ff_hot --samples 0`, 2026-12-23 | block gain 8.08 / 7.67 / 8.30 at tt / ss_cold / ff_hot (8.31 / 7.83 / 8.55 with 178 units) | adopted (row block_gain met); the whole core's gain is lower by the same 3% |

The reservoir charged above VDDA (rbot driven below VSS while rtop is held)
has not been simulated, so neither its gain nor its power is measured. It is
the lever that the window analysis below leaves for the +-150 mV slope at
1.62 V, and it stays the next attempt.

Window analysis of the redesign (attempt 13's runs): at 1.62 V the outputs
span about 0.52 V (the pair's drain level plus the NMOS cascode's saturation
voltage) to 1.28 to 1.36 V (rtop less the load, its switch and the PMOS
cascode), about 0.8 V. That is +-100 mV of residue at a gain of 8, where the
+-150 mV slope needs 1.2 V of output swing.

## Row supply_step (0.25 LSB)

| # | what | run | shift_lsb | outcome |
|---|---|---|---|---|
| 1 | First cut on its block bench | block bench (not kept) | 0.158 | met there |
| 2 | Same cell in the whole core | `signoff sim signoff/kaudra.toml ra_supply --corner tt`, 2026-12-23 | 0.35 (1.00 ss_cold, 2.31 ff_hot) | read as missed, but the bench counted the core's settling from one frame to the next as a shift (KAUDRA design failures: benches read before the core had settled) |
| 3 | Same cell; the bench lets four frames settle and compares each step frame with the mean of its neighbours | whole signoff run in CI, 2026-12-23 | 0.14 tt, 0.15 ss_cold, 0.24 ff_hot | met, with little margin at ff_hot |
| 4 | Redesigned amplifier (attempt 12 of row gain), load gate vbp and PMOS cascode gate decoupled to VDDA; the bench now starts from the reset state and compares each step frame with a reference frame that has no step next to it | `signoff sim signoff/kaudra.toml ra_supply --corner tt`, 2026-12-23 | 0.48 tt | missed: the loads sit on the floating reservoir, which does not follow VDDA during amplification, while their gates did, so a 100 mV step moved the loads' Vsg by 100 mV |
| 5 | vbp and vbpc decoupled to VSS (8 NMOS capacitors of 10 x 10 um each) instead of VDDA, so their gates hold during a fast step as the reservoir does | `signoff sim signoff/kaudra.toml ra_supply --corner tt,ff_hot --schematic`, 2026-12-23 | 0.090 tt, 0.103 ff_hot | met |

## Rows flat_s1in, flat_s1cm, flat_s2bus, flat_s2vr (project rows, 20%)

| # | what | run | flatness at ss_cold, s1in / s1cm / s2bus / s2vr | outcome |
|---|---|---|---|---|
| 1 | Boosted NMOS switches, wells on VSS | `signoff run signoff/kaudra.toml`, 2026-12-23 (before the switched wells) | 23.6 / 21.9 / 22.0 / 19.4 % | three missed: body effect |
| 2 | Every group of boosted switches in a switched p-well (tied to the passed level while on, to VSS while off) | `signoff sim signoff/kaudra.toml switch_ron --corner ss_cold`, 2026-12-23 | 1.4 / 1.4 / 1.3 / 1.3 % | not adopted as a whole: the top-plate switches' well ran away to 10 V in adc_dc (tt) |
| 3 | Switched wells on the input and bus switches only | same bench | 1.4 / 21.9 / 1.3 / 19.4 % | adopted; flat_s1cm still missed |
| 4 | The stage-1 top-plate switches in their own switched p-well, released by a drive of their own clock tp (offt, one gate after tp rises, ~0.6 ns after it falls) rather than the input switches' sampd | `signoff sim signoff/kaudra.toml switch_ron --corner ss_cold` and `... adc_dc --corner tt` on a copy of the generator, 2026-12-23 | 1.4 / 1.4 / 1.3 / 19.4 % | not adopted: adc_dc at tt stopped with "timestep too small" at 131 ns; at its operating point the well sat at 1.95 V with its pull-down on, the symptom of attempt 2 |

## Row offset (sigma at most 3 mV over 30 seeded samples)

| # | what | run | sigma | outcome |
|---|---|---|---|---|
| 1 | First cut on its block bench | block bench (not kept) | 3.74 mV | missed |
| 2 | Same cell in the whole core, read after four settling frames | `signoff sim signoff/kaudra.toml ra_offset --corner tt --samples 30`, 2026-12-23 | 2.77 mV | met |
| 3 | Same cell; the CDACs gained their well switches, which renumbered the mismatch draws (a new draw of the same devices) | whole signoff run in CI, 2026-12-23 | 3.49 mV | missed |
| 4 | Redesigned amplifier (attempt 12 of row gain): pair of 4 x 8/0.5 um a side, tails of 8 x 5/2 um and loads of 9 x 8/1.5 um out of weak inversion, every unit its own instance; the offset read on the block bench ra_block (ra_offset is the same deck) | `signoff sim signoff/kaudra.toml ra_block --corner tt --samples 30`, schematic, 2026-12-23 | 2.71 mV (standard deviation of the printed values, 28 of 30 samples; two voided by a log of a negative number in x_settle, clamped since) | met on the schematic, little margin |

Analysis: two draws of 30 samples, 2.77 and 3.49 mV, put the sigma near 3 mV,
at the limit. From the kit's mismatch coefficient, the pair alone gives about 1.2 mV (W*L = 16 um2 a
device); the rest is the mismatch of the tail and load current sources,
whose difference is integrated over the 12.5 ns window (the tails run near
weak inversion, so their current matches poorly). A redesign with current
sources of lower gm/Id and larger area must keep the output window, which
row gain already finds too narrow.
