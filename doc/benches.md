# KAUDRA testbenches

Every bench is a plain ngspice deck in `benches/`, run by `signoff` at the
corners of `signoff/kaudra.limits.toml`. Each prints its figures as
`name = number`. This page gives what each deck holds and how its figures
are defined.

## Comparator

**cmp_decide** fires the comparator at 80 MHz, with the clock high for half
of each period as clk_c1 and clk_c2 are. Each input is a 300 fF capacitor
(the stage-2 top plate, the lighter one and so the worse for kickback),
charged from the source through 100 ohm while the clock is low and left
floating while it is high. The differential inputs of the cycles are
+1, -1, +1, -1 mV, +1.2 V, -1 mV, -1.2 V, +1, -1, +1, +1 mV at a common
mode of 0.9 V. The full-scale cycles put the inputs at 1.5 V and 0.3 V, and
the 1 mV cycle after each shows that no memory is left.

| figure | definition |
|---|---|
| t_decide_ns | worst time from the clock's 50% point to rdy's, 1 mV cycles |
| wrong_decisions | cycles in which, at the clock's fall and 1 ns later, rdy is not 1 or the outputs disagree with the input's sign |
| hold_ns | least time from the clock's fall until rdy, outp or outn moves by 10% of VDDA |
| latch_margin_ns | least time from the rdy latch closing to its data moving |
| kick_mv | largest change of the floating differential input between the clock edge and the decision |
| power_uw | average VDDA power over eight cycles at 80 MHz |
| noise_mv | input-referred noise, an estimate (below) |

ngspice has no device noise in a transient, and trnoise cannot be seeded, so
the noise is an estimate. The input pair's channel noise is referred to its
gates as 4kT*gamma/gm each, with gamma = 1, and injected as seeded trrandom
sources (40 ps steps) in series with the inputs of a second comparator. gm
is that of one input device at the start of integration, from a replica
stack. That comparator fires 160 times at 200 MHz with its input
alternating between +0.3 and -0.3 mV. With P+ and P- the shares of ones,
noise_mv = 2a/(Q(P+) - Q(P-)), Q the inverse normal (Abramowitz and Stegun,
26.2.23). The latch devices' noise is left out, and 80 cycles a side leave
about 20% of statistical error.

**cmp_offset** finds the input at which the decision flips by a binary
search of 14 halvings over +-60 mV (7 uV resolution), each step a fresh
decision from reset on the same 300 fF inputs at the bench's input common
mode. One run is one seeded mismatch sample; `offset_mv` is signed.

## Switches and sampling instant

**switch_ron** drives each boosted switch from a real kaudra_bootstrap and
passes a slow ramp of its level (0.2 to 1.6 V in 14 ns, the slope of a
full-scale 5 MHz sine) into its own group of MIM units. The current is
C*dV/dt of the units, the drop is the level less the inner node, and
Ron = drop/current is read where the level crosses 0.3, 0.5, ... 1.5 V. C is
measured in the same run on a copy of the units, charged by a known
current. The switches are the stage-1 input switch of the MSB group (s1in),
the stage-1 top-plate switch (s1cm, 16 units), the stage-2 bus switch of the
MSB group (s2bus) and the stage-2 top-plate switch to VR (s2vr, 32 units).
Figures: `ron_NAME_max_ohm` and `ron_NAME_flat_pct` = 100*(Rmax - Rmin)/Rmin.

**samp_delay** measures the stage-1 sampling instant's analog delay: from
tp1 at half VDDD to the top-plate switches' gate (bstcm) falling through
VCM + 0.5 V, in three frames with VDDA and VDDD at the corner's value,
50 mV above it and 50 mV below it. Figures: `tp_delay_ps` and
`tp_delay_sens_ps`, the larger change for +-50 mV. The logic's share, CLK
to tp1 through the routed clock tree, comes from the routed netlist.

## Residue amplifier

**ra_gain** holds kaudra_core with ideal control (`benches/bench_ctrl.spice`):
frame 0 is the reset state, then in every frame stage 1 samples the input,
runs its four real trials towards D1 = 8 and shifts by half an LSB1, so the
ideal residue is rho = 75 mV - Vin, and stage 2 stays at its first trial.
Seventeen frames sweep rho from -200 to +200 mV in 25 mV steps, and the
outputs are read 50 ps before c7 rising, when stage 2 samples them. It runs at
every corner and VDDA of 1.62, 1.8 and 1.98 V.

| figure | definition |
|---|---|
| gain | least-squares slope of -(OP - ON) against rho over +-150 mV |
| gain_nominal | the same over +-75 mV |
| linear_range_mv | least |rho| at which a 25 mV step's incremental gain leaves 1% of the centre gain |
| gate_div | differential gate swing over the ideal residue, +-75 mV frames |
| res_height_v, tail_vds_v | reservoir height and the tails' lowest Vds at the end of amplification |
| out_low_v, out_high_v | lowest and highest output over the sweep |
| vr_drift_mv | span of VR over the sweep |

**ra_order** runs the same sweep up and then down in one transient at tt and
prints `gain_up`, `gain_down` and `order_diff_pct`, so that a dependence of
the output on the residue history shows as a difference of the two slopes.

**ra_supply** steps VDDA and VDDD together by +100 mV or -100 mV (tedge
edges) 2 ns into amplification (c6) and returns them 2.5 ns after stage 2
has sampled (c7 rising). At rho = +100 mV frame 1 is the reference, 2 plain,
3 stepped up, 4 plain, 5 stepped down and 6 plain; frames 7 to 12 repeat
this at rho = -100 mV. Each stepped frame and the plain frame after it are
compared with the reference frame, which has no step next to it, so a step
that leaves memory in the next frame is counted. `shift_lsb` is the worst
change of the residue, referred to the input.

The whole-converter benches with ideal control (`benches/bench_ctrl.spice`)
hold RST_N low for the first 105 ns, so frame 0 is the reset state of
kaudra_ctrl, as in the co-simulated benches. Stage 1 runs its four
trials towards the fixed code b3..b0 in every frame, and stage 2 stays at its
first trial so that its top plates sit within a residue of VR.

**ra_block** (run as ra_offset in the models configuration) holds the amplifier alone
between the stage-1 array's equivalent (16 units of 4 x 4 um a side with a
boosted top-plate switch and comparator 1 idle on the top plates) and the
stage-2 array's (16, 8, 4, 2, 1, 1 units of 2 x 2 um a side behind bus
switches of the cell's sizes, with the reference switch devices of
kaudra_cdac5 held open on the bottom plates), with kaudra_bias, kaudra_refbuf for VR
and VCT, kaudra_ratiming and boosters. The top plates rejoin VCT together
with the amplifier's reset, as in the core. The residue is a step on the
stage-1 bottom plates. After a warm-up frame, three frames of 50 ns take
rho = +75, 0 and -75 mV, at a maximum step of 200 ps. `gain` is the slope
between the +-75 mV frames, `offset_mv` the mean of the three outputs referred
to the input, and `x_settle` is read from the outputs of the +-75 mV frames at
half and at the end of the window. The five-frame form at 20 ps gave 7.76 /
7.69 / 8.30 at tt / ss_cold / ff_hot, the four-frame form 7.72 / 7.66 / 8.28
(run folder build/s/rbnew, 2026-12-23, before the bias change). It reads only the outputs,
so it runs on the extraction.

## Bias and references

**bias** prints the reference current `ibias_ua` of kaudra_bias.
**bias_startup** ramps two copies of the cell from 0, one in 10 ns and one in
10 us, and prints `startup_ok`, which is 1 only where each core current stays
above 0.5 uA and within 1% peak to peak over a late microsecond (2 to 3 us and
12 to 13 us), with the settled currents and `t_start_ns`, the fast copy's
time to 90% of its current. **bias_step** holds the cell with its loads (both
buffers running, the amplifier in reset with its inputs on VCT), steps
VDDA by 10 mV at 100 ns and prints `core_ripple_pct`, the peak to peak over
the mean of the core current (XMP1's drain) from 2 to 3 us, and the start-up
node's level `su_v`. Both rows run at 1.62, 1.8 and 1.98 V at every corner.
**refbuf_stab** opens each buffer's loop at its
feedback gate with an AC probe and prints `phase_margin_deg`,
`unity_gain_mhz` (the lower loop) and `loop_gain_db`; a 1 uA load step gives
`settle_ns` and the output resistance; a supply ramp with RST_N held low for
200 ns gives `reset_error_mv`, the levels' distance from their final values
at the release. The buffers take their inputs from kaudra_bias, as in the
core.

## Whole converter

**adc_dc** holds kaudra_core with kaudra_ctrl co-simulated in Icarus. RST_N
is low for the first 105 ns. Frames 1 to 16 take the centres of codes 3, 47,
64, 100, 127, 128, 191 and 252, two conversions each (full-scale jumps
between samples), frame 17 +1.3 V, frame 18 -1.3 V and frame 19 the centre of
code 127 again. Figures: `code_N`, `max_error_lsb` over frames 1 to 16,
`overrange_errors` (frames 17 to 19), `undecided`, `level_error_mv` (the
floating nodes' distance from VR and VCT at the end of the reset),
`wakeup_ns` (RST_N released to the first code within 1 LSB), and VR's and
VCT's spans.

**power** converts a -1 dBFS sine near Nyquist for 16 conversions at tt and
prints the average power of VDDA, VDDD, VREFP and VREFN (`analog_uw`), each
as the mean of |V * I|, so a reference that sinks current is charged for it.
The logic runs as an Icarus model and draws nothing from VDDD in this
bench. Its post script adds the Total of the routed logic's power report
(`build/flow/kaudra_ctrl/power_tt.rpt`, made by `make flow`) and prints
`logic_mw` and `total_mw`.

## Conversion control

**ctrl_reset** runs kaudra_ctrl alone in Icarus (`benches/ctrl_reset_tb.sv`)
and counts every output bit that is unknown or floating, 3 ns after each
clock edge. RST_N starts unknown and falls at 1.7 ns, with the comparator
inputs unknown for the whole reset. It is released off a clock edge, and
forty conversions follow with seeded comparator decisions. RST_N then falls
again in the middle of a conversion, with the comparator inputs unknown
again, and twenty conversions follow the second release. Figures: `checks`
(994) and `unknowns`. A copy of kaudra_ctrl with the reset of one comparator
clock enable removed gave 8 unknowns, all during the reset (run once by hand,
not kept as a fault).

**ctrl_bench** runs kaudra_ctrl alone in Icarus (`benches/ctrl_bench_tb.sv`)
on the comparator decisions of the model's converter (`kaudra/model.py`).
`kaudra/ctrl_vectors.py` writes one line a conversion: both stages'
decisions, their ready flags and the code and undecided flag that the model
gives. It converts the centres of the 256 codes, 200 seeded random inputs
over +-1.35 V and four over-range inputs with four converters: the ideal
design, a stage-1 comparator offset of +40 mV, one of -40 mV with a gain of
7.4, and a gain of 8.6 with amplifier and stage-2 offsets and 3% compression,
so the stage-2 codes use the redundancy at both ends. About 3% of the
conversions carry an undecided decision, for which the bench drives the
comparator's output high with its ready flag low. Each stage's decisions are
taken from the control's clock index when its comparator clock rises, and
every output code and undecided flag is compared with the model's. Figures:
`conversions` and `checks` (1840) and `failures`. The planted fault
ctrl_no_minus8 (`tests/faults/ctrl_no_minus8.patch`) drops the correction's
-8, which gave 1747 failures (run once by hand on a copy).

**ctrl_flow** reads the products of `make flow` (KAUDRA design notes,
section Conversion control flow). It runs OpenROAD on the routed database
once at the slow and once at the fast Liberty corner
(`benches/ctrl_flow.tcl`), with parasitics from the kit's calibre rules,
the flow's SDC and propagated clocks. Figures: `violations` (the router's
check and the antenna check on the final database, added) and
`setup_slack_slow_ns`, `hold_slack_slow_ns`, `setup_slack_fast_ns`,
`hold_slack_fast_ns`. A missing database, an OpenROAD error or a figure
not found fails the bench.
