# KAUDRA

KAUDRA is an 8-bit, 10 MS/s two-stage pipelined SAR ADC on SKY130 at 1.8 V
(VDDA and VDDD 1.62 to 1.98 V, -40 to 85 C): the monitor converter of an
optical-link receiver, beside the SerDes logic. Stage 1 resolves 4 bits on a
MIM capacitor array, a capacitively degenerated dynamic residue amplifier
(designed for a gain of 8) amplifies the residue, stage 2 resolves 5 bits,
and digital correction
(`D = 16*D1 + D2 - 8`, clipped to 0..255) gives the 8-bit code. Full scale is
2.4 V differential (references 1.5 V and 0.3 V), one LSB 9.375 mV; a
conversion takes eight clocks of an 80 MHz clock, latency two conversions.

This is the first cut: every analog block is hand-written transistor-level
SPICE, the conversion control is synthesisable SystemVerilog co-simulated with
the transistors, and the whole converter codes its eight DC points within
1 LSB at typical and 2 LSB at the slow and fast corners. The interstage gain
falls short of its row (the amplifier's output window is too narrow), and the
model, the logic's flow, the amplifier's layout and the planted faults are not
built yet (see Status).

## Block diagram

```
 VREFP VREFN (100 ohm each)    VDDA  VSS                       CLK 80 MHz, RST_N
   |     |                                                        |
 [kaudra_vcm] VCM 0.9 V, VR (RA output level), vbl (booster level) v
   |                                                     [kaudra_ctrl] SystemVerilog
 VINP -50R-+--[kaudra_bootstrap x2: boosted input switches]        |
 VINN -50R-+                 v                                      |
        [kaudra_cdac4] XP,XN ----> [kaudra_resamp] OP,ON ----> [kaudra_cdac5] X2P,X2N
         4 b, 16 units/side,        CS = 160 units, G ~ 8,       5 b, 32 units/side,
         top plates at VCM          output level VR              top plates at VR
              |                      ^ vbn vbp [kaudra_bias]           |
      [kaudra_comparator 1] -- cmp1, rdy1 --> ctrl <-- cmp2, rdy2 -- [kaudra_comparator 2]
      ctrl --> sample1 tp1 d1[3:0] shift ra_rst ra_amp samp2 tp2 d2[4:0] clk_c1 clk_c2
           --> DOUT[7:0] DVALID UNDEC
```

Seven `kaudra_bootstrap` instances boost every switch that passes the input,
VCM, VR or the amplifier's output; only the reference switches are
transmission gates. `design/kaudra_core.spice` wires the analog blocks and has
no devices of its own.

## Results

All figures below come from one run unless a row says otherwise: the whole
`signoff run signoff/kaudra.toml` that CI (`make check`) made on a clean clone
on 2026-12-23, every analog block as schematic transistors, the logic
co-simulated in Icarus, at the three locked corners (tt 1.8 V 27 C; ss_cold
1.62 V -40 C; ff_hot 1.98 V 85 C). Its verdict is SIGNOFF OPEN.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| gain (VDDA 1.62 / 1.8 / 1.98 V) | 7.52 to 8.48 | 5.38 / 5.98 / 6.25 | 6.17 / 6.68 / 6.91 | 4.29 / 5.07 / 5.48 | missed (pending) |
| supply_step | <= 0.25 LSB | 0.14 | 0.15 | 0.24 | met |
| offset, sigma of 30 seeded samples | <= 3 mV | 3.49 | - | - | missed (pending) |
| dc_typical | <= 1 LSB | 1 | - | - | met |
| dc_corners | <= 2 LSB | 1 | 1 | 2 | met |
| power | <= 0.5 mW | not yet: analog share 151.7 uW | - | - | pending: the routed logic's report |
| sndr, ripple, model_match | | not built | | | pending |
| logic_bench, logic_reset, route and timing rows | | not built | | | pending |
| overrange (project row) | 0 errors | 0 | 0 | 0 | met |
| flat_s1in, flat_s2bus (project rows) | <= 20% | 0.3, 0.3 | 1.4, 1.3 | 0.2, 0.3 | met |
| flat_s1cm, flat_s2vr (project rows) | <= 20% | 11.1, 9.9 | 21.9, 19.4 | 5.1, 5.0 | s1cm missed at ss_cold (pending) |
| cmp_time, cmp_wrong, cmp_hold, cmp_noise (project rows) | 3 ns, 0, >= 1 ns, 1 mV | 1.02 ns, 0, 6.43 ns, 0.33 mV | 1.64, 0, 6.56, 0.31 | 0.76, 0, 6.37, 0.46 | met |
| cmp_offset, 3 sigma of 30 samples (project row) | <= 20 mV | 12.8 | - | - | met |
| samp_delay_sens (project row) | <= 100 ps | 35.3 | 56.8 | 23.2 | met |

Codes of the eight DC points (centres of codes 3, 47, 64, 100, 127, 128, 191,
252, two conversions each), then +1.3 V, -1.3 V and the code-127 point again,
same run:

| corner | codes | max error |
|---|---|---|
| tt | 4 3, 46 46, 65 65, 100 100, 126 126, 129 129, 190 190, 252 252; 255, 0, 126 | 1 LSB |
| ss_cold | 3 3, 46 46, 65 65, 100 100, 126 126, 129 129, 190 190, 251 251; 255, 0, 126 | 1 LSB |
| ff_hot | 5 4, 45 45, 65 65, 100 100, 126 126, 129 129, 190 190, 251 251; 255, 0, 126 | 2 LSB |

The pattern (codes below mid-scale low, above it high, by up to 2 LSB) is the
interstage gain error of row gain.

Run times, same machine (8 cores): the whole CI run took 18 min 23 s, of
which the sign-off's spec check took 1100 s (an earlier whole run of the same
design and benches took 21 min 8 s, 1264 s); `make adc` (adc_dc at tt on one
core, nothing else running) took 5 min 35 s on 2026-12-23.


## Commands

On a fresh machine with the tools below:

    make adc      # the whole converter at typical: codes of the eight DC points,
                  # over-range and recovery (about 6 minutes on one core)
    make check    # what CI runs: builds the logic for the co-simulating benches,
                  # runs the project's tests, runs `signoff run` on every
                  # configuration in signoff/, prints signoff/pending

`.ci/run` installs the Debian packages that the checks use and calls
`make check`.

Tools the project needs on the machine: ngspice 45 (with d_cosim and Icarus'
`ivlng` interface), Icarus Verilog, python3 with pytest and NumPy, the SKY130
kit (sky130A) under `$PDK_ROOT`, and `signoff`, the sign-off command. The last
line of `signoff run` is the verdict: only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`;
this first cut is OPEN.

## Blocks

| file | block | ports, and changes from the plan |
|---|---|---|
| design/kaudra_bootstrap.spice | constant-Vgs gate booster, boost = in + ~0.9 VDDA while clk is high; makes its own clock complement | in boost clk vdda vss |
| design/kaudra_cdac4.spice | stage-1 4-bit differential CDAC, 8-4-2-1-1 units of 4 x 4 um MIM a side, bottom-plate sampling, half-LSB shift; the input switches sit in switched p-wells (tied to the input while on) | plan's ports plus output `sampd`: samp delayed inside the cell, which clocks the input boosters so the bottom plates leave the input a fixed delay after the top plates open (design review R4) |
| design/kaudra_comparator.spice | StrongARM with NOR RS latch and a held ready flag | inp inn clk outp outn rdy vdd vss; rdy and the outputs are held through the reset phase until the next decision (second review, case S1) |
| design/kaudra_resamp.spice | capacitively degenerated dynamic residue amplifier on a floating reservoir | plan's ports plus `bst` (the boosted gate of its VR reset switches, from a kaudra_bootstrap) and `vbn vbp` (bias from kaudra_bias) |
| design/kaudra_bias.spice | resistor-referenced bias of the amplifier's tails and loads | new leaf cell: vdda vbn vbp vss. Not self-biased (no start-up state), so it has no start-up bench |
| design/kaudra_cdac5.spice | stage-2 5-bit CDAC, 16-8-4-2-1-1 units of 2 x 2 um MIM a side, bottom plates on the amplifier's bus through switches in switched p-wells | plan's ports plus output `sampd`, which clocks the bus boosters (top plates open first) |
| design/kaudra_vcm.spice | VCM divider between the references; VR from a replica of the pair's source; booster level | plan's ports plus output `vbl`: the boosters of the VCM and VR switches take their `in` from it, since their charge pulled VCM from 0.90 to 0.64 V when they took it from VCM (see *KAUDRA design failures*) |
| design/kaudra_core.spice | the analog top, wiring only | vinp vinn vrefp vrefn, the controls of kaudra_ctrl, cmp1 rdy1 cmp2 rdy2, vcm vr vdda vss |
| rtl/kaudra_ctrl.sv | sequencer (divide by 8), both SAR registers, alignment, correction, output register | plan's ports plus output `undec`: the conversion had an undecided comparator, whose bit was taken as 0 |
| rtl/kaudra_ctrl_cosim.sv | d_cosim wrapper, one input vector and one output vector | |
| design/gen/gen_cdac.py | generator of the two CDAC netlists (each unit its own instance, so each has its own mismatch draw) | |

Benches (`benches/`, plain ngspice decks; figures printed as `name = number`):
ra_gain, ra_supply, ra_offset (the amplifier in the whole core with ideal
control, benches/bench_ctrl.spice), adc_dc and power (the whole converter with
kaudra_ctrl co-simulated in Icarus), switch_ron, samp_delay, cmp_decide,
cmp_offset. `signoff/kaudra.toml` lists the cells, the benches and the
project's own rows; `signoff/kaudra.limits.toml` is the locked copy of the
specification's limits.

## Status

`signoff/pending` lists every row not yet met, with its best figure and
reason, and every part of the specification not built yet; `make check`
prints it. In short:

- Missed, with records of attempts: the interstage gain (the amplifier's
  outputs saturate near +-0.95 V differential where +-1.2 V is needed), the
  amplifier's offset sigma (3.49 mV against 3 mV, at the limit over two
  draws), and the stage-1 top-plate switch's flatness at ss_cold (21.9%).
- Not built yet: the Python model and its rows (sndr, ripple, model_match),
  the logic's benches and its OpenROAD flow (which also brings the logic's
  power share and the constraint of the comparators' outputs), the residue
  amplifier's layout, and the four planted faults.
- Known weaknesses without a row of their own: VR and VCM are dividers with
  microsecond time constants, so the core takes several conversions to settle
  after power-up; each comparator draws about 21 uW at tt (cmp_decide, same whole
  run), twice the plan's share.


In `docs/` and `doc/`: *KAUDRA design failures* (each failure met on the
way, with its cause and fix), *KAUDRA: record of attempts on missed rows*,
*KAUDRA review table* (findings R1 to R9 of the design review of the plan and
the second review's cases, with their tests) and *KAUDRA: cases of the second
review of the plan*.
