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

The design as it stands, in the whole `signoff run signoff/kaudra.toml` of CI
on a clean clone (2026-12-23): gain 5.38 / 5.98 / 6.25 at tt, 6.17 / 6.68 /
6.91 at ss_cold, 4.29 / 5.07 / 5.48 at ff_hot (VDDA 1.62 / 1.8 / 1.98 V). It
differs from attempt 2 in that the benches now start from set levels of the
core's floating nodes and the CDACs' input and bus switches sit in switched
wells.

Analysis of the limit (from attempt 2's waveforms, read at each frame): the output
must swing +-0.6 V on each side around VR (+-1.2 V differential for +-150 mV
of residue at a gain of 8). The falling output leaves the linear region near
Vg - Vth of the pair device with the higher gate, about 0.5 V with the stage-1
top plates at VCM; the rising output stops near 1.52 V at 1.8 V (the load's
headroom under the reservoir's droop), and near 1.37 V at 1.62 V. The window
is about 1.0 V at 1.8 V, so the slope over +-150 mV is compressed whatever the
centre gain (7.1 at tt, 1.8 V, including the CDAC's attenuation). The next
attempt must widen the window (an input pair whose limit lies on the other
rail, or a lower input common mode).

## Row supply_step (0.25 LSB)

| # | what | run | shift_lsb | outcome |
|---|---|---|---|---|
| 1 | First cut on its block bench | block bench (not kept) | 0.158 | met there |
| 2 | Same cell in the whole core | `signoff sim signoff/kaudra.toml ra_supply --corner tt`, 2026-12-23 | 0.35 (1.00 ss_cold, 2.31 ff_hot) | read as missed, but the bench counted the core's settling from one frame to the next as a shift (KAUDRA design failures: benches read before the core had settled) |
| 3 | Same cell; the bench lets four frames settle and compares each step frame with the mean of its neighbours | whole signoff run in CI, 2026-12-23 | 0.14 tt, 0.15 ss_cold, 0.24 ff_hot | met, with little margin at ff_hot |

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

Analysis: two draws of 30 samples, 2.77 and 3.49 mV, put the sigma near 3 mV,
at the limit. From the kit's mismatch coefficient, the pair alone gives about 1.2 mV (W*L = 16 um2 a
device); the rest is the mismatch of the tail and load current sources,
whose difference is integrated over the 12.5 ns window (the tails run near
weak inversion, so their current matches poorly). A redesign with current
sources of lower gm/Id and larger area must keep the output window, which
row gain already finds too narrow.
