# KAUDRA design failures

Each failure met while designing, with its symptom, cause and fix. Figures
name the bench and corner that showed them.

## Residue amplifier (kaudra_resamp, kaudra_bias, kaudra_vcm)

**MOS capacitors wired as diodes.** Symptom: the reservoir and the bias
decoupling behaved like a few fF; the reservoir drooped 0.4 V per
amplification (block bench, tt). Cause: the MOS capacitors' plate was written
on the drain pin instead of the gate (pins are d g s b). Fix: gate on one
plate; drain, source and body on the other.

**Output common mode pulled down by the loads' gate capacitance.** Symptom:
the output common mode fell 0.43 V below VR, and the bias nodes kicked about
0.2 V so that the currents ran about four times too high (block bench, tt).
Cause: the load's source switch made a large node jump when amplification
started, and the load's Cgs to the outside bias node pulled charge out of the
floating part of the circuit. Fix: the load gate is sampled from VBP during
reset and floats while amplifying; the load switch moved to the drain.

**Sources track the gates only by about 75%.** Symptom: gain far below
2*CS/CL (block bench, tt). Cause: body effect, the sources follow the gates
only by gm/(gm+gmb). Fix (partial): the pair's body on its source (isolated
p-well in deep n-well), about 84%; the rest was a low-side device near
triode.

**Common-mode drop when amplification starts.** Symptom: outputs about 0.2 V
below VR, which would load VR with about 3 uA (block bench, tt). Cause: the
sources and the pair's drains rise at the start of amplification and take
their charge from the floating part of the circuit. Fix: five unit cells
from each source to the delayed amp clock put that charge back.

**Bench stopped with "timestep too small".** Symptom: a 15-conversion bench
died at a reset edge (node ampd). Cause: the default largest step with sharp
switched edges. Fix in the benches: the transient's step is 50 ps.

**Linear range far short of +-150 mV (open).** Symptom: the first cut's
incremental gain stays within 1% only to about +-37 mV, and the gain slope
over +-150 mV is 7.02 at tt, 1.8 V (row 7.52 to 8.48). Cause (analysis, being
checked by simulation): the current-source loads' and the pair's output
conductance turn the output voltage into a current that is integrated for the
rest of the window (a leak with time constant CL/g), growing as the devices
approach triode; and +-0.6 V per output side leaves little headroom at
1.62 V. Fix: open; see the pending list and the record of attempts.

## Comparator (kaudra_comparator)

**Two nodes with one name.** Symptom: in reset the operating point had the
pair drain at 0.82 V and drew 117 uA (cmp_decide, tt). Cause: one name for
the input pair's drain and the RS latch's output. Fix: the latch nodes are
named apart (lq, lqb).

**Thin margin against a hung latch.** Symptom: at ss_cold the decision
detectors switched at 0.70 V, only 43 mV below the level where a balanced
(metastable) latch settles, so a hung comparator could raise rdy and set
both outputs. Cause: the detector PMOS (0.42/0.15) was too strong. Fix: its
length is 0.5 um: switching point 0.63 V, 113 mV of margin at ss_cold, at a
cost of 0.37 ns of decision time there (1.27 to 1.64 ns).

**Bench traps (cmp_decide).** The ideal top-plate switch of the bench was on
while the comparator evaluated, so the kickback read 1.2 V: its control was
reversed. Clock edges and noise-source steps on one 10 ps grid stopped the
run with "timestep too small": the noise sources start off the grid. A
measure that found no second crossing voided the run: the crossing is found
from the simulated points before a measure is asked for. In ngspice's
control language `<` and `>` are file redirections (the deck uses lt, gt).

## Bootstrap and CDACs (kaudra_bootstrap, kaudra_cdac4, kaudra_cdac5)

**Gate-line pull-down over its voltage limit.** Symptom: the device that
discharges the boosted gate line held up to 3.3 V (boosted full scale) when
the switch turned off (block bench). Cause: it pulled the line
straight to VSS. Fix: the pull-down ends on the capacitor's bottom plate
(cbot), and a protection device whose gate is held at VDDA while on shares the
drop, so no device holds more than max(VB, VDDA).

**Input shorted to ground at turn-off.** Symptom: the sampled input lost tens
of mV when tracking ended (block bench). Cause: cbot was pulled to VSS
while the input device (gate on the line, from cbot to `in`) was still on, so
`in` saw a path to ground. Fix: cbot is pulled down only ~0.3 ns after the
line has begun to fall (gcb), once that device is off.

**Stage-2 reference PMOS too slow at ss_cold.** Symptom: a stage-2 trial
passing 1.5 V settled late (block bench, ss_cold). Cause: the PMOS to VREFP
has only ~0.4 V of overdrive there. Fix: widths 2, 1, 0.5 um on the largest
groups, checked against the share of CL their junctions add.

**References joining while the bus switches were still half on.** Symptom:
the residue amplifier's outputs were pulled toward VREFN when stage 2 began
its first trial (adc_dc, tt, whole converter). Cause: refen, the enable of the
stage-2 reference switches, followed sampd by four inverters of L = 0.5 um
(~0.6 ns), less than the bus booster's turn-off. Fix: the four inverters are
L = 1 um (~1.2 ns at tt).

## Whole converter (kaudra_core, adc_dc)

**VCM collapsed from 0.90 to 0.64 V.** Symptom: codes off by up to 3 LSB and
17 undecided stage-2 comparisons (adc_dc, tt, first whole run); comparator 2
saw a common mode of 0.54 V. Cause: the boosters of the VCM and VR switches
took their `in` from VCM and VR; each lifts its capacitor's bottom plate from
`in` every cycle, about 0.3 uA a booster, which a 1.15 MOhm divider could not
supply. Fix: a separate booster level vbl (0.45*VDDA from its own divider) in
kaudra_vcm, and the VCM divider at 200 kOhm with 10 pF of decoupling.

**The residue amplifier stopped while the stage-2 sample was still being
taken.** Symptom: the RA outputs moved by 20 mV while the stage-2 top plates
were closing, and by about 0.8 V before the bus had opened (adc_dc, tt).
Cause: the amplifier's current paths and its common-mode compensation
capacitors switched on the amp edge itself, the same edge that opens the
stage-2 top plates. Fix: ampd falls ~2.5 ns after amp (a slow inverter chain
inside kaudra_resamp) and the compensation clock ampc ~1.5 ns after that, so
the amplifier stops after the stage-2 sample has been taken.

**Floating outputs at the operating point.** Symptom: "timestep too small"
early in a whole-converter run. Cause: the RA outputs are floating nodes in the
DC operating point and could start far outside the rails (-0.67 V seen).
Fix: the benches' largest step is 50 ps; the whole-converter runs since
(adc_dc, ra_gain, tt) have started without the error.

**VR drooped over the gain sweep (bench trap).** Symptom: VR fell from 0.90 to
0.74 V over the 17 frames of ra_gain and the gain read 6.33 with no linear
range (ra_gain, tt). Cause: the bench held every stage-2 bit at 0, a trial at
full scale, so the stage-2 top plates were driven 0.3 V below ground and above
VDDA each frame, and their switches' junctions leaked charge that VR (a
250 kOhm divider) replaced. In a conversion the SAR keeps the top plates near
VR (VR held 0.90 V in adc_dc, tt). Fix: bench_ctrl holds stage 2 at its first
trial (d4 = 1).

## Residue amplifier, attempt 7 (folded output, not adopted)

**Fold-node charge in the output common mode (open).** Symptom: the outputs
jumped +0.45 V when amplification started (ra_gain, tt, variant). Cause: the
fold nodes sit at VDDA during reset and their ~150 fF empties through the
cascodes into the outputs. A series switch on the fold sources was kicked to
1.99 V by its clock edge; compensation units on the falling clock were too
few.

**Sampled current-source gates kicked (open).** Symptom: fold current about
1.5 times the design value and the reservoir sagging 0.25 V in 12 ns. Cause:
the fold devices start in triode, so their whole channel couples to the
falling fold node and raises Vsg by ~40 mV. With the gates on VBP directly,
VBP dropped 43 mV and recovered only over ~1 us (16 pF through a 2 uA diode).

**The island gave no common-mode stiffness.** Symptom: the whole floating
island shifted about 0.2 V down. Cause: its well and junction capacitance to
the substrate was comparable to CL, so charge moved between them.
