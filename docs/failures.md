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
