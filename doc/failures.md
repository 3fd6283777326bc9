# KAUDRA design failures

## Residue amplifier (kaudra_resamp)

**MOS capacitors wired as diodes.** The reservoir drooped 0.4 V per
amplification and the bias decoupling acted like a few fF (block bench, tt).
The plate was on the drain pin instead of the gate (pins are d g s b). The
gate is now one plate, and drain, source and body the other.

**Output common mode pulled down by the loads' gate capacitance.** The output
common mode fell 0.43 V below VR, and the bias nodes kicked about 0.2 V, so
the currents ran about four times too high (block bench, tt). The load's
source switch made a large node jump at the start of amplification, and the
load's Cgs to the outside bias node pulled charge out of the floating part.
The load gate is now sampled from VBP during reset and floats while
amplifying, and the load switch is on the drain.

**Sources track the gates by only about 75%.** The gain stayed far below
2*CS/CL (block bench, tt), because body effect lets the sources follow only by
gm/(gm+gmb). The pair's body on its source (isolated p-well in deep n-well)
gives about 84%. The rest was a low-side device near triode.

**Common-mode drop when amplification starts.** The outputs sat about 0.2 V
below VR, which would load VR with about 3 uA (block bench, tt). The rising
sources and pair drains take their charge from the floating part. Five unit
cells from each source to the delayed amp clock put it back.

**"timestep too small" at a reset edge.** A 15-conversion bench stopped at a
reset edge (node ampd) with the default largest step. The benches now use a
50 ps step.

**Linear range far short of +-150 mV (open).** The first cut keeps its
incremental gain within 1% only to about +-37 mV (block bench). In the whole
core the slope over +-150 mV is 6.34 at tt, 1.8 V (row 7.52 to 8.48), with a
centre gain near 7 (ra_gain, tt). The outputs saturate near +-0.95 V
differential where +-1.2 V is needed. The falling output leaves the linear
region near Vg - Vth of the higher-gate pair device (about 0.5 V) and the
rising one near 1.52 V (the load's headroom under the reservoir's droop), a
window of about 1.0 V for a swing of 1.2 V. See row gain in the record of
attempts.

**Offset at the limit (open).** The offset sigma read 2.77 mV on one draw of
30 seeded samples and 3.49 mV on another, against 3 mV (ra_offset, tt, the
second in the whole CI run). From the kit's mismatch coefficient the pair
gives about 1.2 mV, and the rest is the tail and load current sources'
mismatch integrated over the 12.5 ns window, with the tails near weak
inversion (an estimate, not split by simulation). See row offset in the record
of attempts.

**Reservoir kick above VDDA (not adopted).** The kicked copy of the cell
(record of attempts, row gain, attempt 15) met four failures:

- A fast kick driver lifted rtop to 2.98 V, because a 4 um XMRB could not hold
  rbot. A slower driver and a 100 um XMRB fixed it.
- Kicked on rst, the kick kept the load switches on after amplification, since
  ampb at VDDA cannot turn off a PMOS whose source is above VDDA. The kick now
  follows ampd.
- With rbot on VSS throughout, the outputs' common mode fell 20 mV/ns, because
  the tail current could not follow the load current. rbot is held only while
  the kick moves.
- A fixed kick capacitor lifts rtop by a fixed share of VDDA and put 2.15 V
  across the load switch and the reservoir at 1.8 V. No supply-dependent kick
  was designed.

**Block bench kinder than the core.** The block bench read 8.08 at tt and the
whole core 5 to 27% less (record of attempts, row gain, attempt 13). In the
bench VCT sagged to 0.94 V, where the core's buffered VCT holds 1.01 V, and
comparator 1 and the stage-2 reference switches were missing (their shares are
under attempt 16). ra_block now matches the core and reads within 0 to 5% of
it at tt and ss_cold. At ff_hot the core is still 15% lower (open).

**First conversion after the reset differs (open).** ra_supply read 0.65 LSB
at tt, because its reference frame, the first after the reset, reads 38 mV of
output apart from the second (record of attempts, row supply_step, attempt 6).
The cascode sources cp and cn are not reset. They carry about 0.81 V from one
conversion into the next, but the long reset lets the cascodes pull them up to
1.04 V (copy of the bench without steps, tt). Resetting them brings the first
two conversions within 0.03 LSB at tt and ff_hot but costs other rows at
ss_cold 1.62 V (attempts 7 to 9 and the next three entries).

**Cascode sources reset to VR (not adopted).** ra_supply read 0.60 LSB at
ff_hot (build/hA/rs_ff). VR stands 0.29 V (tt) to 0.44 V (ff_hot) above the
sources' level after a conversion, so the outputs' common mode rose by 62 to
93 mV (supply_step, attempt 7).

**Cascode source sink loads VR (reverted).** With a 0.5/4 um sink, ra_gain at
ss_cold 1.62 V read vr_drift 10.3 mV and gain_nominal 7.516 (build/hA/rg9_ss,
supply_step, attempt 9). The sink draws about 0.6 uA a side from VR at ss_cold
for the whole reset, and the lower output common mode costs gain where the low
output compresses.

**Output common mode moves with a supply step (open).** With the reference
frame fixed, ra_supply still read 0.70 LSB at ss_cold with the sink of attempt
8 and 0.44 with that of attempt 9. A step of either sign moves the output
difference by 25 to 32 mV, where the frames around it agree within 3 mV,
because a 100 mV step moves the outputs' common mode by 20 to 40 mV (copies of
the run decks, build/hA/scr). At ff_hot about 15 mV of it comes through ampd
and ampc, whose high level is VDDA, about 7 mV through the pair's deep n-well,
and the rest from VR, which rises 24 mV within the amplification. The low
output compresses at ss_cold and the high one at ff_hot, and no reset level of
the sources suits both (record of attempts, row supply_step). Drivers for ampd
and ampc on a quiet supply cut the kick at ff_hot from 38 to 23 mV in a copy
of the deck. A wider output window (row gain) would remove the sensitivity.

**Bench traps (bench_ctrl, ra_block).** bench_ctrl held ra_rst, tp1, tp2 and
samp2 high from the operating point, so their boosters never charged and the
outputs sat at 0.99 V instead of VR. Its signals now rise 1 ns in, as the
logic's do. ra_block stopped with "timestep too small" in a stage-2 booster at
a sampling edge that closes onto a far level (three of nine points). It now
runs gear with more iterations a step and tighter charge and current
tolerances.

### Second revision (not released)

**Loads turned on after the reservoir floats.** The outputs' common mode fell
0.5 V within 1 ns of amplification (block bench, tt). The loads' gates swing
about 1.2 V against rtop, and the floating reservoir's common mode has well
under 1 pF to ground. The loads now turn on while the reservoir is held, and
the reservoir is released 0.5 ns later.

**Switched gates starve their bias lines.** vbn fell 68 mV at each turn-on and
drifted over the frames, and long loads switched at their gate pushed vbp up
by 80 mV at tt, so the outputs fell to 0.3 V. The gates draw about 1 to 3 pC
per conversion from replicas of 1 to 20 uA. The tail gate is now sampled onto
a MIM, and the loads sit at a DC gate under PMOS cascodes switched at their
gate. The bias lines are still open.

**Tail sampling switch off at ss_cold.** The tail gate settled 40 mV under vbn
(block bench, ss_cold), because an nfet_01v8 with its source near 0.75 V and
its gate at 1.62 V is below threshold at -40 C. The switch is an
nfet_01v8_lvt.

**Offset from the tails.** The offset sigma was 5.45 mV with tails of 30 um2 a
side (30 samples, tt), since the tails' current mismatch integrates over
25 ns. Tails of 80 um2 a side gave 3.69 mV, still above the 3 mV row, so the
revision stays off main.

**Common mode from replicas.** With tails and loads at fixed gates the
outputs' common mode moved 0.15 to 0.4 V over a frame, up at tt and ff_hot and
down at ss_cold (block bench). The reservoir corrects a load to tail mismatch
only by shifting its own common mode, and the replicas' ratio changes twofold
between corners. Each load is now set to its own tail's current in every
reset.

**Narrow CS short.** The gain lost 30% (block bench, tt), because the pair's
imbalance in reset left 20 mV across a 700 ohm CS short. A 40 um short brings
the loss to about 1.5%.

**Loads set away from their working voltages.** The offset sigma read 7.7,
then 4.4 mV (30 samples, tt), because the loads, then the tails, were set at
drain voltages 0.3 to 0.8 V from their working ones. Setting the loads through
their cascodes with the sources held near their level gave 2.55 mV on the
block (record of attempts, row gain_nominal).

**Cascode-gate lines pumped by their gates.** With the PMOS and NMOS cascode
lines at four and three mirror units, the loads' drains rose by 0.2 V over the
17 frames of ra_gain and the loads ran out of headroom (whole core, tt, run
g6; gain_nominal 4.93 to 8.51). Each conversion the two switched cascode gates
move 0.3 to 0.4 pF by 0.5 to 0.9 V, which averages 2 to 3 uA into a line of
3 to 4 uA. The block bench, four frames long, did not show it. The lines are
back at eight and twelve units.

**Tail line slow out of the reset.** At ss_cold vbn took about 900 ns to
settle after RST_N rose (whole core, ra_gain), and the first conversions read
little gain. The tails' 12 pF of gate and the line's 13 pF of decoupling
charge from a replica of about 5 uA. The line now runs at sixteen times its
current while RST_N is low (attempt 34); wakeup and tt 1.62 V are still open.

**Gain still set partly by current (open).** x_settle reads 2.87 at ss_cold
1.62 V and 4.6 at 1.98 V on the block (runs b2), so gain_nominal moves from
7.19 to 8.90 with the supply at ss_cold and the extracted block's gain from
7.48 to 9.25 between corners. The pair needs more transconductance for its
current, or the tails more current.

**Outputs off VR with the stage-2 plates on the bus (open).** In the whole
core vr_drift read 9 to 23 mV and gain_nominal 6.2 to 7.5, where the block
bench read 6.25 to 8.26. The stage-2 bottom plates join the bus at c4 rising,
so while the loads are set with the outputs off VR, their code-dependent
charge lands in the outputs and then in VR.

## Bias (kaudra_bias)

**Bias current under mismatch.** Over 30 seeded samples the bias bench's
current ran from 0.08 to 2.4 uA (68% sigma) and the block gain from 2.8 to 7.9
at tt. The constant-gm core's 0.42/0.5 um reference devices have about 18 mV
sigma of threshold mismatch, a third of the 60 mV across its resistor, and the
mirrors copied them. The nfets on the core's gate node are now 1.68/2 um and
the PMOS mirrors 2/2 um (13% sigma, gain 5.7 to 8.2). The start-up slowed (VCT
180 mV off at the end of the reset with 2/4 um PMOS mirrors), so the pull-up
is shorter and the kick device longer.

**Start-up branch on at the upper supply and at cold.** After a 10 mV
supply step the core current swung by 14% peak to peak at tt 1.98 V, 7.9% at
ss_cold 1.8 V and 76% at ss_cold 1.98 V, at about 25 MHz, and did not decay.
vctref swung by up to 220 mV (bias_step, run folder build/s17/old_rows). The
pull-up (0.42/4 um, gate on VSS) sourced 1.6 to 4.9 uA, while the sink
(4/0.5 um on ng) took only 3.5 to 4 times the core current, not the 9.5 times
of its W/L, because of its short channel (operating-point probe, run folder
build/s17/p0). su then stayed between 0.3 and 0.6 V (build/s17/g0), so the kick device stayed half on and closed a loop with the core.
bias_startup had read the current at one instant, and no bias run paired the
upper supply with cold or typical silicon. A first fix, a pull-up of four
0.42/8 um devices in series, held the core still, but the channel's transit
time delayed the start to 90 to 180 ns after a 10 ns ramp (build/s17/su1),
which left VCT 114 to 370 mV off at the end of the 200 ns reset
(buf_precharge, run folder build/s17/new_bias). The pull-up is now 0.42/4 um with its gate on ng, so it
weakens once the core runs, and the sink is 6.72/1 um, about six times the
core current (probe at 1.98 V, build/s17/p4). su stays within 16 mV of VSS and the core current within
0.0003% peak to peak over tt, ss and ff with the passives low and high, -40,
27 and 85 C and 1.62, 1.8 and 1.98 V, and the core starts within 15 to 29 ns
of a 10 ns ramp (scratch configuration build/s17/xg.toml, run folders
build/s17/g3 and build/s17/su3).

**gain_order after the bias change (open).** ra_order at tt read 1.044%
against 0.997% before the 2 um core (record of attempts, row gain_order). The
cause is not traced. A memory of the previous residue in the undriven cascode
sources cp and cn is suspected, not shown.

## Reference buffers and reset state (kaudra_refbuf, kaudra_ctrl)

**VR droops under the conversions' charge.** VR fell from 0.90 to 0.75 V over
the 17 frames of ra_gain (tt). Current probes on a copy of the core (tt) show
about 80 fC a conversion, mostly through the amplifier's reset switches when
the stage-2 bus joins at c5, and the rest through the stage-2 top plates,
which return about 0.1 V below VR because the outputs' common mode rises about
0.1 V while amplifying. A 250 kOhm divider cannot supply it (record of
attempts, row gain, attempt 5), so VR and VCM come from buffers
(kaudra_refbuf). At 2.5 kOhm VR still moved 10 mV, since the buffer sources
nothing in reset and 3.4 uA in conversion, and the precharged level sat 5 mV
high. The VR buffer's output ratio and decoupling are doubled (1.35 kOhm at
tt) and its pull-down cut to a third of a unit, so the precharged and loaded
levels agree within 0.7 mV and vr_drift_mv reads 5.2 to 8.6 over the nine
points (ra_gain, schematic amplifier, 2026-12-23). A divider four times
stiffer had held VR at 0.84 V. bench_ctrl held every stage-2 bit at 0, driving
the top plates 0.3 V below ground, and now holds the first trial (d4 = 1).

**Power-up took 2.5 us.** With the supply ramped at 0, VR and VCM reached 1 mV
of their levels only after 2.5 us (refbuf_stab, tt), because the 0.5 uA bias
had to charge about 1.9 pF of mirror gates and decoupling. The mirror units
are smaller (W 0.5, L 2), and the bias is precharged at twenty times its
current while rst_n is low.

**Level in reset 7 mV above the level after it.** VR settled to 0.942 V in
reset and drifted to 0.936 V over 1 us after the release (tt), because the
first stage's mirror and output diode had different lengths. Both are at
L = 0.5 um, with widths in the ratio of their currents.

**VR kicked by 15 mV at the release.** VR rose 15 mV within 20 ns of rst_n
rising and took 0.5 us to return (refbuf_stab, tt). The bias fell twentyfold
in about 5 ns and coupled through the pair's Cgs into the high-impedance
reference input. The precharge device's gate now rises through an RC of about
1 us, and a small capacitor on the reference input leaves a 2.5 mV step at tt.

**VR fell 13 mV after the wake-up.** VR fell from 0.942 to 0.931 V over the
first six frames of the residue sweep, then stayed within 1.5 mV (tt), because
the amplifier's reset draws about 2.5 uA from VR. The VR buffer's tail is 2 uA
and its decoupling 32 pF.

**Buffers' precharge slow at ss_cold.** After a supply ramp at ss_cold, VCT
was 153 mV and VR 0.4 mV from their levels at the end of a 200 ns reset
(refbuf_stab). The constant-gm core started only at 85 ns, because its
start-up pull-up (three l=8 PMOS in series) was too weak against XMS2, whose
gate the ramp had coupled to 0.33 V. Started early, VCT still missed by 56 mV,
because under the twentyfold precharge at -40 C the VCM buffer's mirror load
needed 1.28 V of source-gate voltage and put its feedback-side input device in
triode. One l=12 pull-up (the core starts 14 to 23 ns into the ramp) and a VCM
buffer mirror and output ratio doubled gave reset_error_mv 2.8 / 3.5 / 3.1 at
tt / ss_cold / ff_hot (refbuf_stab runs of 2026-12-23). The bias levels of
attempt 17 of row gain then put VCT 6.9 mV off at ss_cold (CI run of fd1bcb9).
Alone, kaudra_bias settles vctref within 0.2 mV by 100 ns, but vctref is a
diode branch of about 400 kOhm, and the VCM buffer's start-up swings reach it
through the pair's gate capacitance (ngspice on copies of the refbuf_stab deck
at ss_cold). The VCM buffer's pair is now half as wide (2/1 um). Its figures
are under row buf_precharge in the record of attempts.

**Floating nodes at the operating point.** A whole-converter run stopped early
with "timestep too small", and so did ra_offset sample 29 (tt, the whole run
before this fix), which gave no value. With the control idle at the operating
point, the amplifier's outputs, sources and reservoir and both arrays' top
plates float on leakage (-0.61 V seen on the outputs), and the deck printed
-300 mV from its failed measures, a run that signoff voided. A reset state
replaced the benches' initial conditions. While RST_N is low, kaudra_ctrl
holds sample1, tp1, ra_rst, samp2 and tp2 high, so every floating node sits on
VCM or VR, and the buffers precharge VCM and VR. adc_dc prints the level error
at the end of the reset (0.02 to 0.37 mV).

**reset_levels not measured at the crossings.** adc_dc at ss_cold_low and
ff_hot_low printed level_error_mv = 0.049 and 0.040, and signoff gave
reset_levels no verdict (build/hB/x_adc_dc). Signoff takes a figure that far
below its limit (2 mV) for one that lost its unit prefix unless the bench
lists it as printed. The adc_dc bench lists level_error_mv in `as_printed`,
and the row is met at both crossings (build/hB/x_adc_dc2).

**First codes after a power-up wrong (open).** With both supplies ramped from
zero and RST_N released 200 ns later, the first codes can be wrong, at
ss_cold with UNDEC clear. The amplifier's bias lines (vbn, vbc, vbpc) are
decoupled by MOS capacitors and charged by mirror branches of about 1 uA, and
nothing precharges them, so they settle only microseconds after the ramp.
adc_dc starts from the operating point, where these lines have settled, so
its wakeup row cannot see this. The power-up run that showed it is not part
of the project and was not repeated here. The datasheet gives the reset time
after power-up as not characterised. A precharge of the bias lines while
RST_N is low, and a power-up row, are not built.

## Comparator (kaudra_comparator)

**Two nodes with one name.** In reset the operating point had the pair drain
at 0.82 V and drew 117 uA (cmp_decide, tt), because the input pair's drain and
the RS latch's output shared a name. The latch nodes are now lq and lqb.

**Thin margin against a hung latch.** At ss_cold the decision detectors
switched at 0.70 V, only 43 mV below the level where a balanced (metastable)
latch settles, so a hung comparator could raise rdy and set both outputs. The
detector PMOS (0.42/0.15) was too strong. At 0.5 um length it switches at
0.63 V, 113 mV of margin at ss_cold, for 0.37 ns more decision time there
(1.27 to 1.64 ns).

**Bench traps (cmp_decide).** The ideal top-plate switch had its control
reversed and was on during evaluation, so the kickback read 1.2 V. Clock edges
and noise-source steps on one 10 ps grid stopped the run with "timestep too
small", so the noise sources start off the grid. A measure that found no
second crossing voided the run, so the crossing is found from the simulated
points first. In ngspice's control language `<` and `>` are file redirections,
and the deck uses lt and gt.

## Bootstrap and CDACs (kaudra_bootstrap, kaudra_cdac4, kaudra_cdac5)

**Gate-line pull-down over its voltage limit.** The device that discharges the
boosted gate line held up to 3.3 V (boosted full scale) at turn-off (block
bench), because it pulled the line straight to VSS. It now ends on the
capacitor's bottom plate (cbot), with a protection device, gated at VDDA while
on, sharing the drop, so no device holds more than max(VB, VDDA).

**Input shorted to ground at turn-off.** The sampled input lost tens of mV
when tracking ended (block bench), because cbot was pulled to VSS while the
input device (gate on the line, from cbot to `in`) was still on. cbot is now
pulled down ~0.3 ns after the line begins to fall (gcb).

**Stage-2 reference PMOS too slow at ss_cold.** A stage-2 trial passing 1.5 V
settled late (block bench, ss_cold), with only ~0.4 V of overdrive on the PMOS
to VREFP. The largest groups are 2, 1 and 0.5 um wide, checked against the
share of CL their junctions add.

**References joining while the bus switches were still half on.** The
amplifier's outputs were pulled toward VREFN at stage 2's first trial (adc_dc,
tt). refen followed sampd by four inverters of L = 0.5 um (~0.6 ns), less than
the bus booster's turn-off. The inverters are now L = 1 um (~1.2 ns at tt).

**Boosted switches not flat at ss_cold.** Three of the four switch groups
varied by more than 20% in on-resistance over 0.3 to 1.5 V (switch_ron,
ss_cold, figures under rows flat_s1in to flat_s2vr in the record of attempts).
With the wells on VSS, body effect raises the threshold with the passed level
even at constant Vgs. The input and bus switches of each side now sit in a
switched p-well (isolated, in deep n-well), tied to the passed level through a
small switch on the boosted gate while on and to VSS while off. Its drive lets
go of VSS one gate after the clock rises and takes it again ~0.6 ns after it
falls.

**Switched well of the top-plate switches ran away (open).** With the
top-plate switches (to VCM, to VR) in a switched well too, adc_dc at tt
stopped with "timestep too small", and that well and the stage-1 top plates
climbed to 10 V during tracking. The well started at 1.9 V at the operating
point with its pull-down on, and the top plates, whose junctions sit in it,
followed. The cause was not found. A model that lets a well reached only
through a switch float up is suspected, not shown. Those wells stay on VSS,
and a well of their own for the stage-1 top-plate switches failed the same way
(record of attempts, rows flat_s1in to flat_s2vr, attempts 2 and 4).

**Over-range at ss_cold: stage-1 top plates not reset during tracking.**
-1.3 V coded 7 (schematic) or 22 (extraction) instead of 0, and the code-127
point after it was off by 6 to 12 LSB (adc_dc, ss_cold, with 2 and 123 in
build/hC/dc_ss). When tracking starts the bottom plates move to the new input
within about 1 ns and the top plates follow them (nodes saved in
build/hC/or/full.sp). After the +1.3 V frame xn jumped to 2.1 V and still
stood 0.85 V above VCT when the -1.3 V frame began. Its only junctions, the n+
drains of XMtp and XMtn on a p-well at VSS, stay reverse biased. The 2 um
top-plate switch has its booster lifted from vbl, which is 0.45 VDDA (0.73 V)
unloaded but falls to 0.50 V under its three boosters within about 1 us of the
reset. The gate then sits at 2.06 V against a VCT of 1.07 V, near threshold
(5.4 kOhm at a gate of 2.06 V, 14.8 kOhm at 2.00 V, operating points at
ss_cold). xn decayed with a time constant of 7 to 12 ns and still stood 106 mV
above VCT at the end of tracking, so the -1.3 V residue was about 0.09 V short
and the next frame's xp was sampled 31 mV high. XMtp and XMtn are now
nfet_01v8_lvt devices of the same size (1.6 kOhm at a gate of 2.06 V, 2.6 kOhm
at 2.00 V), with the levels unchanged (record of attempts, row overrange).
switch_ron missed the weakness, because it lifts the top-plate booster from
the passed level rather than from vbl.

**Top-plate booster on VCT made VCT drift (not adopted).** Lifting the
top-plate booster from VCT gave the switch its full boost (gate 2.59 V,
0.52 kOhm at ss_cold) and met the over-range row, but the booster's charge
moved VCT and gain_order missed (record of attempts, row overrange, attempt
2).

**VR switches' boosters on a drooped vbl (open).** The amplifier's reset
switches and the stage-2 top-plate switches pass VR (0.99 V at ss_cold) from
boosters lifted from vbl, which sits at about 0.50 V instead of 0.73 V in
operation at ss_cold, so their gates stand only about 1.1 V above VR. No
failure has been traced to them yet. A stiffer vbl costs static current in its
divider, and a higher vbl changes every row that holds those switches.

## Layout (layout/kaudra_resamp.tcl)

**Metal-3 area at the array's via stacks.** drc failed (m3.6 in KLayout's
deck, met3.6 in Magic's rules) at the array's channel, because a via2 stacked
on a via3 leaves a 0.16 um2 metal-3 island. Every stack has a 0.6 x 0.6 um
metal-3 pad.

**First extraction far from the schematic.** ra_block at tt gave gain 7.05 and
offset_mv -14.1 on the extracted block, against 7.97 and 0.11 on the
schematic. Every trunk ran to a label row at the top of the cell (64 fF on
each output), only the p-side pair wells held dummies, and every array column
had its bottom-plate line on the same side. The trunks now span only their own
tracks, the pair sits in four p-wells of one width ([dummy, A A] [dummy, B B]
[B B, dummy] [A A, dummy]), and the right half of the array is mirrored (gain
8.05, offset_mv 1.30 at tt).

**Compensation nets shorted.** lvs failed with cp and cn merged into ampc,
because the two centre columns put their bottom-plate lines into one gap. The
mirrored half moves right by one line and its spacing.

**Gain above the schematic's.** ra_block read 8.48 at tt and 8.73 at ff_hot on
the extraction, which adds about 180 fF between the sources (the units'
neighbours and the column lines, 11% of CS). An earlier track order had hidden
it behind a differential load of each p net beside its n net. Narrower
top-plate lines and bottom-plate lines over the units' own contacts give 8.31
at tt and 8.55 at ff_hot. The unit count is not yet centred on the extraction
(pending, row block_gain).

**Offset of the second revision's first extraction.** ra_block at tt read an
offset of 41.6 mV on the extracted block of the amplifier's second revision,
against 0.95 mV on its schematic. Every trunk stood on the left, so the n-side
tracks crossed the p side, and the floating load gates picked up as much as
3 fF from switched nets (ncg, tbb, rstb) on one side and 0.24 fF on the other.
With the n-side trunks mirrored on the right, VSS shields beside the shared
tracks, stubs as long as their mates and the load setting switches beside the
loads, the offset read 0.16 mV (that layout is not released).

## Whole converter (kaudra_core, adc_dc)

**VCM collapsed from 0.90 to 0.64 V.** Codes were off by up to 3 LSB with 17
undecided stage-2 comparisons, and comparator 2 saw a common mode of 0.54 V
(adc_dc, tt, first whole run). The boosters of the VCM and VR switches took
their `in` from VCM and VR and each drew about 0.3 uA, which a 1.15 MOhm
divider could not supply. kaudra_vcm now gives the boosters their own level
vbl (0.45*VDDA from its own divider), and the VCM divider is 200 kOhm with
10 pF of decoupling.

**The residue amplifier stopped while the stage-2 sample was still being
taken.** The amplifier's outputs moved by 20 mV while the stage-2 top plates
were closing, and by about 0.8 V before the bus had opened (adc_dc, tt),
because the amplifier switched off on the amp edge that also opens the stage-2
top plates. ampd now falls ~2.5 ns after amp (a slow inverter chain inside
kaudra_resamp) and ampc ~1.5 ns after that.

**Benches read before the core had settled.** With the same devices,
ra_offset's gain estimate read 8.3 or 5.6 and ra_supply 0.35 or 1.42 LSB at
tt, depending only on the floating nodes' start. Both read the first frames
while VR, VCM and the bias settled (the output at a fixed residue moved 200 mV
over five frames), and ra_supply counted that as a supply shift. Both now let
four frames settle, and ra_supply compares each step frame with the mean of
its neighbours.

**The extracted amplifier fails at ss_cold.** In the whole converter at
ss_cold the extracted amplifier gave 6 LSB on the DC points and a wake-up of
1658 ns, against 2 LSB and 158 ns for the schematic. With ra_rst not yet
driven at the operating point, rtop floats (0.19 V in the extraction, 0.54 V
in the schematic), and the first reset's step to VDDA reaches VBP through the
loads' gate capacitance (about 0.15 of it). VBP rests at 0.29 V but stood at
0.50 V at the first amplification and recovered with a time constant of about
0.65 us on the replica's 0.8 uA. The output common mode fell to 0.55 V and the
pair's drain sat 19 mV above its source, so the first conversions had almost
no gain. The parasitics are not the cause. kaudra_ratiming now takes RST_N and
holds rstb low while ra_rst is high or RST_N is low, so the reservoir is
charged from the operating point on. adc_dc at ss_cold then reads 2 LSB and
158 ns on the extraction (run of 2026-12-23 on the work branch hC, before the
bias change of attempt 17).

**samp_delay read the first frame after the reset.** The sampling instant's
supply sensitivity read 116 ps at tt and 100000 ps at ss_cold once the benches
started from the reset state. That frame followed 100 ns of tracking with tp1
high, and at ss_cold its booster's gate line did not cross VCT + 0.5 V. The
steps and reads moved one frame later (25 to 56 ps).

**adc_dc at a 200 ps maximum step.** A copy of the tt run deck with its
maximum step raised from 50 ps to 200 ps coded every frame 0 and read a
reset-level error of 1070 mV. The cause is not traced, since the same change
left ra_gain and ra_order within 0.005 of their figures. adc_dc keeps its
50 ps step.

## Model and logic (kaudra/, flow/)

**SNDR short of 45 dB.** The model reads 44.33 / 44.85 / 41.96 dB at tt /
ss_cold / ff_hot (model bench, run mdl of 2026-12-24; the model was taken off main again after a CI run in which its model_match runs timed out). The amplifier's
compression costs most of it: with the same parameters and no curvature it
reads 47.96 / 48.17 / 45.13 dB, and with gain 8 as well about 48.9 dB. The
fix is the amplifier's (row gain_nominal), not the model's.

**Power 13 uW over 0.5 mW.** The routed control draws 292 uW at tt (flow of
26f5b74), of which the flops take 144 uW and the clock tree 72 uW, because
every flop sees the 80 MHz clock. A clock gate on the alignment and output
registers, which load once a conversion, is the next step.
