# KAUDRA crossing runs

The locked corners pair slow silicon with high passives and fast silicon with
low passives. Before those corners count as closed, the shortest bench of each
block is run once at two crossings that the specification's ranges also allow.
The first two crossings hold VDDA and VDDD at 1.62 V. The other two pair
cold silicon with the upper and the nominal supply, where the bias
generator's start-up branch once stayed on (section Bias at the upper supply).

| Corner | Process | VDDA, VDDD | Temperature | res, cap |
|---|---|---|---|---|
| ss_cold_low | ss | 1.62 V | -40 C | low |
| ff_hot_low | ff | 1.62 V | 85 C | high |
| ff_cold_high | ff | 1.98 V | -40 C | low |
| tt_cold | tt | 1.8 V | -40 C | nominal |

The crossings live in a configuration outside `signoff/`, because CI runs
every configuration there. `crossings/kaudra_crossings.toml` includes
`signoff/kaudra.toml` and adds the two corners, whose other parameters are
those of the locked corners.

```toml
include = "signoff/kaudra.toml"

[[corner]]
name = "ss_cold_low"
process = "ss"
vdd = 1.62
temp = -40
res = "low"
cap = "low"
params = {vddd = 1.62, vrefp = 1.5, vrefn = 0.3, vcm_in = 0.9, rref = 100, rsig = 50, fclk = 80e6, tedge = 2e-10}

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.62
temp = 85
res = "high"
cap = "high"
params = {vddd = 1.62, vrefp = 1.5, vrefn = 0.3, vcm_in = 0.9, rref = 100, rsig = 50, fclk = 80e6, tedge = 2e-10}
```

The file also holds ff_cold_high and tt_cold, written the same way with the
values of the table above.

## Commands

The runs of bias, bias_startup, refbuf_stab and cmp_decide were made from
the project root at commit 31ccb66. Commit 9fe5791 then made the stage-1
top-plate switches low-threshold devices (over-range fix), and 4d7c540 did
the same in the block deck, so the benches that hold those switches or the
block deck (adc_dc, switch_ron, samp_delay, ra_offset) were run again at
4d7c540. The blocks of the other four benches did not change between the two
commits. Both sets ran after `make build` (the logic for the co-simulating
benches) and `make layout` (`build/layout/kaudra_resamp.gds`). Every bench
that holds the residue amplifier (ra_offset, samp_delay, adc_dc) therefore
simulates it from its extraction, and every other block from its schematic.
Note that the benches with XSPICE logic need ngspice's own start-up file, so
`SPICE_SCRIPTS` must not point elsewhere. The bias bench also runs the 30
mismatch samples of row bias_spread at each crossing.

```sh
make build layout
signoff sim crossings/kaudra_crossings.toml bias --corner ss_cold_low,ff_hot_low -j 1 --out build/hB/xm_bias
signoff sim crossings/kaudra_crossings.toml bias_startup --corner ss_cold_low,ff_hot_low -j 1 --out build/hB/xm_bias_startup
signoff sim crossings/kaudra_crossings.toml refbuf_stab --corner ss_cold_low,ff_hot_low -j 1 --out build/hB/xm_refbuf_stab
signoff sim crossings/kaudra_crossings.toml cmp_decide --corner ss_cold_low,ff_hot_low -j 1 --out build/hB/xm_cmp_decide
# at 4d7c540
signoff sim crossings/kaudra_crossings.toml adc_dc --corner ss_cold_low,ff_hot_low -j 2 --out build/s/xdc10
signoff sim crossings/kaudra_crossings.toml samp_delay --corner ss_cold_low,ff_hot_low -j 2 --out build/s/xsd10
signoff sim crossings/kaudra_crossings.toml ra_offset --corner ss_cold_low,ff_hot_low --samples 0 -j 2 --out build/s/xrb10
signoff sim crossings/kaudra_crossings.toml switch_ron --corner ss_cold_low,ff_hot_low -j 1 --out build/s/xsw9
```

## Results

Verdicts are those of the `row` lines that signoff printed. Note that the
locked file limits dc_typical to tt, and `--corner` replaces a row's own
corners, so signoff judged it at the crossings as well. No row of
`signoff/kaudra.toml` reads ra_offset. Its gain (the slope over +-75 mV of
residue) is judged by block_gain (7.52 to 8.48) in
`signoff/kaudra_resamp.toml` at that configuration's own corners, and it is
listed here against that range. The bias and buffer rows of this table are
those of the earlier bias start-up. Their present figures are in section Bias
at the upper supply.

| Bench | Row | Figure | Limit | ss_cold_low | ff_hot_low | Source | Verdict |
|---|---|---|---|---|---|---|---|
| ra_offset | (block_gain) | gain | 7.52 to 8.48 | 6.77 | 7.13 | extracted amplifier | below the range at both, not judged |
| ra_offset | none | offset_mv | | -1.61 | -0.93 | extracted amplifier | not judged |
| bias | bias_current | ibias_ua | 0.6 to 1.2 uA | 0.918 | 0.812 | schematic | met |
| bias | bias_spread | sigma/mean of ibias_ua, 30 samples | at most 0.2 | 0.179 | 0.136 | schematic | met |
| bias_startup | bias_startup | startup_ok | at least 1 | 1 | 1 | schematic | met |
| refbuf_stab | buf_pm | phase_margin_deg | at least 45 deg | 69.5 | 64.5 | schematic | met |
| refbuf_stab | buf_precharge | reset_error_mv | at most 5 mV | 1.82 | 3.33 | schematic | met |
| cmp_decide | cmp_time | t_decide_ns | at most 3 ns | 1.61 | 1.04 | schematic | met |
| cmp_decide | cmp_wrong | wrong_decisions | at most 0 | 0 | 0 | schematic | met |
| cmp_decide | cmp_hold | hold_ns | at least 1 ns | 6.56 | 6.42 | schematic | met |
| cmp_decide | cmp_noise | noise_mv | at most 1 mV | 0.282 | 0.392 | schematic | met |
| switch_ron | flat_s1in | ron_s1in_flat_pct | at most 20 % | 1.57 | 0.359 | schematic | met |
| switch_ron | flat_s1cm | ron_s1cm_flat_pct | at most 20 % | 9.68 | 5.42 | schematic | met |
| switch_ron | flat_s2bus | ron_s2bus_flat_pct | at most 20 % | 1.41 | 0.516 | schematic | met |
| switch_ron | flat_s2vr | ron_s2vr_flat_pct | at most 20 % | 19.63 | 9.22 | schematic | met |
| samp_delay | samp_delay_sens | tp_delay_sens_ps | at most 100 ps | 48.9 | 37.6 | extracted amplifier | met |
| adc_dc | dc_typical | max_error_lsb | at most 1 LSB | 2 | 1 | extracted amplifier | missed at ss_cold_low |
| adc_dc | dc_corners | max_error_lsb | at most 2 LSB | 2 | 1 | extracted amplifier | met |
| adc_dc | overrange | overrange_errors | at most 0 | 0 | 0 | extracted amplifier | met |
| adc_dc | reset_levels | level_error_mv | at most 2 mV | 0.043 | 0.043 | extracted amplifier | met |
| adc_dc | wakeup | wakeup_ns | at most 300 ns | 158 | 158 | extracted amplifier | met |

One row misses at a crossing: dc_typical at ss_cold_low, a row that the
specification judges at tt only. The amplifier's block gain is below
block_gain's range at both crossings.

## Bias at the upper supply

The bias benches and the buffers' bench ran at the four crossings after the
start-up fix, and ra_offset at the two new ones, from the project root on the
work branch of the fix (`make build layout` first). Rows bias_startup and
bias_steady sweep VDDA over 1.62, 1.8 and 1.98 V at each crossing, so the
table gives their worst value.

```sh
signoff sim crossings/kaudra_crossings.toml bias bias_step bias_startup refbuf_stab --corner ss_cold_low,ff_hot_low,ff_cold_high,tt_cold -j 5 --out build/s17/x1
signoff sim crossings/kaudra_crossings.toml ra_offset --corner ff_cold_high,tt_cold --samples 0 -j 2 --out build/s17/x2
```

| Bench | Row | Figure | Limit | ss_cold_low | ff_hot_low | ff_cold_high | tt_cold | Verdict |
|---|---|---|---|---|---|---|---|---|
| bias | bias_current | ibias_ua | 0.6 to 1.2 uA | 0.918 | 0.812 | 0.887 | 0.745 | met |
| bias | bias_spread | sigma/mean of ibias_ua, 30 samples | at most 0.2 | 0.179 | 0.136 | 0.179 | 0.187 | met |
| bias_startup | bias_startup | startup_ok, worst of three supplies | at least 1 | 1 | 1 | 1 | 1 | met |
| bias_startup | none | t_start_ns at 1.62 V | | 28.8 | 21.4 | 23.0 | 25.6 | not judged |
| bias_step | bias_steady | core_ripple_pct, worst of three supplies | at most 1 % | 0.0034 | 0.0008 | 0.0019 | 0.0032 | met |
| refbuf_stab | buf_pm | phase_margin_deg | at least 45 deg | 69.5 | 64.5 | 61.5 | 66.3 | met |
| refbuf_stab | buf_precharge | reset_error_mv | at most 5 mV | 2.17 | 3.26 | 1.32 | 1.13 | met |
| ra_offset | (block_gain) | gain | 7.52 to 8.48 | | | 7.96 | 7.84 | within the range, not judged |

Every row is met at the four crossings. The sources are the schematic, and
the extracted amplifier for ra_offset. Before the fix (run folder
build/s17/old_x) bias_steady read 60.2% at ff_cold_high and 1.98 V and 6.6%
at tt_cold and 1.8 V, and bias_startup failed at both at 1.98 V.

## Rows missed at a crossing

**dc_typical at ss_cold_low, and the block gain.** The worst code is 2 LSB
off (code 47 reads 45), at the end of a stage-1 interval, where a low
interstage gain shows first. dc_corners (2 LSB) is met at its limit. The
block gain is 6.77 at ss_cold_low (6.83 at 31ccb66). Three more ra_offset runs at ss, -40 C and
1.62 V, one from `signoff/kaudra.toml` at ss_cold and two from a scratch
configuration like the one above, separate the two kinds of passive.

| res | cap | block gain | run |
|---|---|---|---|
| high | high | 7.65 | `signoff sim signoff/kaudra.toml ra_offset --corner ss_cold --samples 0` (build/hB/ram_ss) |
| low | high | 7.46 | build/hB/splitm_reslow |
| high | low | 7.09 | build/hB/splitm_caplow |
| low | low | 6.83 | build/hB/xm_ra_offset |

Low resistors raise the bias current (0.92 uA at ss_cold_low against
0.65 uA at ss_cold) and lift VCT (1.024 V against 0.991 V), and a higher VCT
costs gain (record of attempts, row gain, attempt 16). How low capacitors
cost 7% of a gain that should follow a capacitor ratio was not traced. At
ff_hot_low the block gain is 7.13. With the passives low at ff, 85 C and
1.62 V it is 6.20 (build/hB/ram_ff_hot_162), and at the locked ff_hot corner
(1.98 V) 7.65 (build/hB/ram_ff_hot), so there the low supply, which row gain
already misses, is the cause. Not mended, because the cause is in the
amplifier and its bias.

**flat_s1cm at ss_cold_low (mended).** 21.98% at 31ccb66, as at the locked
ss_cold corner (21.9%), from the stage-1 top-plate switches' body effect.
With the low-threshold switches of the over-range fix it reads 9.68%.

## Mended

**reset_levels not measured.** In a first run of adc_dc at commit 5dce02c
(build/hB/x_adc_dc, before the bias change of commit e255ddd) signoff
printed no verdict for reset_levels, because level_error_mv read 0.049 and
0.040 mV against a limit of 2 mV at both crossings, and signoff takes a
figure that far below its limit for one that may have lost its unit prefix.
The deck prints the error in mV. `as_printed = ["level_error_mv"]` in the
adc_dc bench of `signoff/kaudra.toml` lets signoff judge it as printed.

## Earlier runs

The same benches ran at commit 5dce02c, before the bias generator's core
moved to 2 um devices (build/hB/x_*, with adc_dc repeated at b2a1e5a in
build/hB/x_adc_dc2). They missed bias_current (0.576 uA) at ff_hot_low, and
dc_typical and dc_corners (3 LSB), overrange (2), and flat_s1cm at
ss_cold_low, and the block gain was 5.66 at ss_cold_low and 7.52 at
ff_hot_low. The first runs, at commit 3a27351 on the schematic before the
amplifier's redesign, also missed wakeup (758 ns) at ss_cold_low and
samp_delay_sens at both crossings. samp_delay now reads one
frame later and the reservoir is charged through the reset (design
failures), and both rows are met at both crossings.
