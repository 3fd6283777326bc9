# KAUDRA crossing runs

The locked corners pair slow silicon with high passives and fast silicon with
low passives. Before those corners count as closed, the shortest bench of each
block is run once at two crossings that the specification's ranges also allow.
Both crossings hold VDDA and VDDD at 1.62 V.

| Corner | Process | VDDA, VDDD | Temperature | res, cap |
|---|---|---|---|---|
| ss_cold_low | ss | 1.62 V | -40 C | low |
| ff_hot_low | ff | 1.62 V | 85 C | high |

The crossings live in a scratch configuration outside `signoff/`, because CI
runs every configuration there. It includes `signoff/kaudra.toml` and adds two
corners whose other parameters are those of the locked corners.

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

## Commands

Every bench was run once from the project root at commit 3a27351, with the
file above from a scratch folder; it is committed unchanged as
`crossings/kaudra_crossings.toml`, which `signoff validate` accepts, and the
commands below name it there. Every command carries `--schematic`, because `signoff/kaudra.toml`
gives kaudra_resamp a layout (`build/layout/kaudra_resamp.gds`) that was not
built, and without the flag adc_dc gave no value at either corner. Every
figure below therefore comes from the schematic. The adc_dc run used two cores
and ran beside the others, which used one each, one after another.

```sh
signoff sim crossings/kaudra_crossings.toml ra_offset --corner ss_cold_low,ff_hot_low --schematic --samples 0 -j 1 --out build/crossings/ra_block
signoff sim crossings/kaudra_crossings.toml bias --corner ss_cold_low,ff_hot_low --schematic -j 1 --out build/crossings/bias
signoff sim crossings/kaudra_crossings.toml bias_startup --corner ss_cold_low,ff_hot_low --schematic -j 1 --out build/crossings/bias_startup
signoff sim crossings/kaudra_crossings.toml refbuf_stab --corner ss_cold_low,ff_hot_low --schematic -j 1 --out build/crossings/refbuf_stab
signoff sim crossings/kaudra_crossings.toml cmp_decide --corner ss_cold_low,ff_hot_low --schematic -j 1 --out build/crossings/cmp_decide
signoff sim crossings/kaudra_crossings.toml switch_ron --corner ss_cold_low,ff_hot_low --schematic -j 1 --out build/crossings/switch_ron
signoff sim crossings/kaudra_crossings.toml samp_delay --corner ss_cold_low,ff_hot_low --schematic -j 1 --out build/crossings/samp_delay
signoff sim crossings/kaudra_crossings.toml adc_dc --corner ss_cold_low,ff_hot_low --schematic -j 2 --out build/crossings/adc_dc
```

Later commits (97895cb, d51d27d) changed `design/kaudra_bias.spice`,
`design/kaudra_vcm.spice`, `design/kaudra_core.spice` and
`benches/refbuf_stab.sp`. The runs predate them.

## Results

Verdicts are those of the `row` lines that signoff printed.

| Bench | Row | Figure | Limit | ss_cold_low | ff_hot_low | Source | Verdict |
|---|---|---|---|---|---|---|---|
| ra_block | none | gain | | 6.25 | 7.74 | schematic | not judged |
| ra_block | none | offset_mv | | 1.21 | -0.093 | schematic | not judged |
| bias | bias_current | ibias_ua | 0.6 to 1.2 uA | 1.13 | 0.576 | schematic | missed at ff_hot_low |
| bias_startup | bias_startup | startup_ok | at least 1 | 1 | 1 | schematic | met |
| refbuf_stab | buf_pm | phase_margin_deg | at least 45 deg | 67.4 | 66.9 | schematic | met |
| refbuf_stab | buf_precharge | reset_error_mv | at most 5 mV | 1.13 | 2.31 | schematic | met |
| cmp_decide | cmp_time | t_decide_ns | at most 3 ns | 1.61 | 1.04 | schematic | met |
| cmp_decide | cmp_wrong | wrong_decisions | at most 0 | 0 | 0 | schematic | met |
| cmp_decide | cmp_hold | hold_ns | at least 1 ns | 6.56 | 6.42 | schematic | met |
| cmp_decide | cmp_noise | noise_mv | at most 1 mV | 0.282 | 0.392 | schematic | met |
| switch_ron | flat_s1in | ron_s1in_flat_pct | at most 20 % | 1.53 | 0.404 | schematic | met |
| switch_ron | flat_s1cm | ron_s1cm_flat_pct | at most 20 % | 21.98 | 9.32 | schematic | missed at ss_cold_low |
| switch_ron | flat_s2bus | ron_s2bus_flat_pct | at most 20 % | 1.41 | 0.516 | schematic | met |
| switch_ron | flat_s2vr | ron_s2vr_flat_pct | at most 20 % | 19.63 | 9.22 | schematic | met |
| samp_delay | samp_delay_sens | tp_delay_sens_ps | at most 100 ps | 100000 | 155 | schematic | missed at both |
| adc_dc | dc_typical | max_error_lsb | at most 1 LSB | 5 | 2 | schematic | missed at both |
| adc_dc | dc_corners | max_error_lsb | at most 2 LSB | 5 | 2 | schematic | missed at ss_cold_low |
| adc_dc | overrange | overrange_errors | at most 0 | 2 | 0 | schematic | missed at ss_cold_low |
| adc_dc | reset_levels | level_error_mv | at most 2 mV | 0.326 | 0.0305 | schematic | met |
| adc_dc | wakeup | wakeup_ns | at most 300 ns | 758 | 158 | schematic | missed at ss_cold_low |

Seven rows miss at a crossing: bias_current, flat_s1cm, samp_delay_sens,
dc_typical, dc_corners, overrange and wakeup. Note that the locked file
limits dc_typical to tt, and `--corner` replaces a row's own corners, so
signoff judged it at the crossings as well.

The deck benches/ra_block.sp has since been renamed in `signoff/kaudra.toml`
to the bench ra_offset, which is how the command above reaches it now.
No row of `signoff/kaudra.toml` judged ra_block then, so signoff printed no verdict
for it. Its gain and offset are judged by block_gain (7.52 to 8.48) and
block_offset (sigma of 30 samples, at most 3 mV) in
`signoff/kaudra_resamp.toml`, on the extracted block at that configuration's
own corners, which were not run here. The gain printed at ss_cold_low (6.25)
is below block_gain's lower limit.

At ss_cold_low, samp_delay found the first fall of bstcm through its threshold
after 120 ns (t1b) at 225.6 ns, in the second frame, where the other corner
found it at 125.4 ns. Its tp_delay_ps reads 100481 and tp_delay_sens_ps
100000 there. At ff_hot_low, tp_delay_ps is 289.

## Runs not made as asked

The first adc_dc run, without `--schematic`, gave no value at either corner.

```sh
signoff sim crossings/kaudra_crossings.toml adc_dc --corner ss_cold_low,ff_hot_low -j 2 --out build/crossings/adc_dc
```

signoff printed `layout of kaudra_resamp: there is no file
build/layout/kaudra_resamp.gds` for both runs. The layout is made by
`make layout`, which was not run. The run was repeated with `--schematic`, as
above. Every bench was known to the configuration, and every other run
completed at both crossings.
