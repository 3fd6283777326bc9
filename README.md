# KAUDRA

KAUDRA is an 8-bit, 10 MS/s two-stage pipelined SAR ADC on SKY130 at 1.8 V
(VDDA and VDDD 1.62 to 1.98 V, -40 to 85 C), the monitor converter of an
optical-link receiver that sits beside the SerDes logic. Stage 1 resolves
4 bits on a MIM capacitor array, a capacitively degenerated dynamic residue
amplifier amplifies the residue by 8, stage 2 resolves 5 bits, and digital
correction (`D = 16*D1 + D2 - 8`, clipped to 0..255) gives the 8-bit code.
Full scale is 2.4 V differential (references 1.5 V and 0.3 V), one LSB is
9.375 mV, and a conversion takes eight clocks of an 80 MHz clock with a
latency of two conversions.

Every analog block is hand-written transistor-level SPICE. The residue
amplifier is drawn in Magic from the kit's generators, passes DRC and LVS,
and is simulated from its capacitance extraction in every row that holds it.
The conversion control is synthesisable SystemVerilog, co-simulated with the
transistors.

## Block diagram

```
 VREFP VREFN (100 ohm each)           VDDA VDDD VSS               CLK 80 MHz, RST_N
   |     |                                                            |
   |   [kaudra_bias] constant-gm: vbn vbp vbc vbpc, vctref vrref      v
   |        |                                                  [kaudra_ctrl] SystemVerilog
   |   [kaudra_refbuf] buffers: VCT (stage-1 top plates), VR     (reset state while RST_N low)
   |        |   precharged while RST_N is low                          |
 VINP -50R-+--[kaudra_bootstrap: boosted input switches]               |
 VINN -50R-+                 v                                          |
        [kaudra_cdac4] XP,XN ----> [kaudra_resamp] OP,ON ----> [kaudra_cdac5] X2P,X2N
         4 b, 16 units/side,       drawn and extracted,         5 b, 32 units/side,
         top plates at VCT         CS = 172 units, G = 8        top plates at VR
              |                    [kaudra_ratiming] its clocks         |
      [kaudra_comparator 1] -- cmp1, rdy1 --> ctrl <-- cmp2, rdy2 -- [kaudra_comparator 2]
      ctrl --> sample1 tp1 d1[3:0] shift ra_rst ra_amp samp2 tp2 d2[4:0] clk_c1 clk_c2
           --> DOUT[7:0] DVALID UNDEC
```

Seven `kaudra_bootstrap` instances boost every switch that passes the input,
VCT, VR or the amplifier's output. Only the reference switches are
transmission gates. `design/kaudra_core.spice` wires the analog blocks and
has no devices of its own.

## Results

Every row whose bench holds the bias generator comes from `signoff sim`
runs of 2026-12-24 on the design released here, after the generator's
start-up fix: `signoff sim signoff/kaudra.toml BENCH` for the converter's
rows (run folders build/s17/rows1, rows2 and rows3) and `signoff run
signoff/kaudra_resamp.toml` for the drawn amplifier (lock, DRC, LVS, block
rows and faults, verdict SIGNOFF PASS). The comparator, switch and logic rows,
whose benches hold no bias cell, come from `.ci/run` on a clean clone of
commit df17ec7 on 2026-12-24 (the whole `signoff run` of both
configurations, with the shared folder beside the clone and an empty HOME).
In every run the residue amplifier is simulated from its extracted layout and
every other block as schematic transistors, with the logic co-simulated in
Icarus, at the three locked corners (tt 1.8 V 27 C; ss_cold 1.62 V -40 C;
ff_hot 1.98 V 85 C).

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| gain, VDDA 1.62 / 1.8 / 1.98 V (extracted) | 7.52 to 8.48 | 5.66 / 6.37 / 6.86 | 6.30 / 6.87 / 7.27 | 4.60 / 5.55 / 6.27 | out of reach (pending, printed) |
| gain_nominal, same points (extracted) | 7.52 to 8.48 | 7.01 / 7.47 / 7.76 | 7.50 / 7.80 / 8.03 | 5.93 / 6.87 / 7.36 | missed at 6 of 9 (pending) |
| block_gain, the amplifier alone (extracted) | 7.52 to 8.48 | 7.68 | 7.62 | 7.66 | met |
| block_gain_spread, sigma/mean of 30 samples (extracted, printed only) | 2% | 6.3% | - | - | stretch, missed |
| supply_step (extracted) | <= 0.25 LSB | 0.78 | 0.22 | 0.72 | missed (pending) |
| offset and block_offset, sigma of 30 samples (extracted) | <= 3 mV | 2.42 | - | - | met |
| dc_typical | <= 1 LSB | 1 | - | - | met |
| dc_corners | <= 2 LSB | 1 | 1 | 1 | met |
| overrange | 0 errors | 0 | 0 | 0 | met |
| wakeup, from a reset with the supplies up and the bias settled, not from power-up | <= 300 ns | 158 | 158 | 158 | met |
| reset_levels | <= 2 mV | 0.004 | 0.039 | 0.036 | met |
| gain_order, sweep up and down | <= 1% | 1.057 | - | - | missed (pending) |
| vr_drift, nine points | <= 10 mV | 6.1 to 7.1 | 5.4 to 8.2 | 6.7 to 7.2 | met |
| buf_pm | >= 45 deg | 62.8 | 69.4 | 60.7 | met |
| buf_precharge | <= 5 mV | 3.5 | 2.6 | 3.3 | met |
| bias_startup at 1.62, 1.8 and 1.98 V; bias_current | 1; 0.6 to 1.2 uA | 1; 0.886 | 1; 0.646 | 1; 1.183 | met |
| bias_steady, worst of 1.62, 1.8 and 1.98 V | <= 1% | 0.0007 | 0.0037 | 0.0012 | met |
| bias_spread, sigma/mean of 30 samples | <= 0.2 | 0.151 | - | - | met |
| cmp_offset, 3 sigma of 30 samples | <= 8 mV | 6.74 | - | - | met |
| cmp_time, cmp_wrong, cmp_hold, cmp_noise | 3 ns, 0, >= 1 ns, 1 mV | 1.06, 0, 6.43, 0.31 | 1.61, 0, 6.56, 0.28 | 0.80, 0, 6.37, 0.39 | met |
| flat_s1in, flat_s1cm, flat_s2bus, flat_s2vr | <= 20% | 0.3, 5.8, 0.3, 9.9 | 1.4, 9.7, 1.3, 19.4 | 0.2, 4.5, 0.3, 5.0 | met |
| samp_delay_sens | <= 100 ps | 31.8 | 52.0 | 20.6 | met |
| power (run build/s17/rows1, with the routed logic of `make flow` of 2026-12-24, control of 26f5b74, added by benches/power_post.py) | <= 0.5 mW | 0.508: analog 216.3 uW, routed logic 292 uW | - | - | missed (pending) |
| logic_bench, failures over 1840 conversions of the model's converter | 0 | 0 | - | - | met |
| logic_reset, unknown outputs over 994 checks | 0 | 0 | - | - | met |
| route_violations; setup and hold slack at slow and fast (`make flow` at 26f5b74, then ctrl_flow alone) | 0; >= 0 ns | 0; 0.151 / 0.845 ns slow, 1.112 / 0.263 ns fast | - | - | met |
| sndr, ripple, model_match | | not built | | | pending |

The layout of kaudra_resamp (42401 um2) passes DRC in KLayout's kit deck and
Magic's rules and matches its schematic, and both of its faults are caught
(a swapped pair gate by lvs, CS tied to VSS by block_gain), as is the
dropped -8 in the correction (by logic_bench). The analog power
at tt is VDDA 191.4 uW, VREFP 20.9 uW and VREFN 4.1 uW.

Codes of the eight DC points (two conversions each), then +1.3 V, -1.3 V and
the code-127 point again (adc_dc, run folder build/s17/rows3):

| corner | codes | max error |
|---|---|---|
| tt | 3 3, 46 46, 64 64, 100 100, 127 127, 128 128, 191 191, 252 252; 255, 0, 127 | 1 LSB |
| ss_cold | 3 3, 46 46, 65 64, 100 100, 127 127, 129 128, 191 191, 252 252; 255, 0, 126 | 1 LSB |
| ff_hot | 3 3, 46 46, 65 65, 100 100, 127 127, 129 129, 191 191, 252 252; 255, 0, 127 | 1 LSB |

## Commands

On a fresh machine with the tools below:

    make adc      # the whole converter at typical: codes of the eight DC points,
                  # over-range, recovery and wake-up
    make flow     # the conversion control placed and routed on sky130hd, with
                  # its power at typical, in build/flow/kaudra_ctrl/
    make check    # what CI runs: the logic's build, the layout, the flow, the
                  # project's tests, `signoff run` on every configuration in signoff/,
                  # and the pending list

`.ci/run` installs the Debian packages that the checks use and calls
`make check`. `make layout` draws the residue amplifier into `build/layout/`.

Tools the project needs on the machine: ngspice 45 (with d_cosim and Icarus'
`ivlng` interface), Icarus Verilog, Magic 8.3, Netgen 1.5, KLayout 0.30, Yosys
with read_slang, OpenROAD with OpenSTA, OpenROAD-flow-scripts under
`$FLOW_HOME`, python3 with pytest and NumPy, the SKY130 kit (sky130A) under
`$PDK_ROOT`, and `signoff`, the sign-off command. The last line of
`signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in `signoff/pending`.

## Blocks

| file | block | ports |
|---|---|---|
| design/kaudra_bootstrap.spice | constant-Vgs gate booster, boost = in + ~0.9 VDDA while clk is high | in boost clk vdda vss |
| design/kaudra_cdac4.spice | stage-1 CDAC, 8-4-2-1-1 units of 4 x 4 um MIM a side, bottom-plate sampling, half-LSB shift; input switches in switched p-wells, low-threshold top-plate switches | xp xn inp inn bstp bstn vrefp vrefn vcm bstcm samp tp d3 d2 d1 d0 shift sampd vdda vss (`vcm` carries VCT) |
| design/kaudra_comparator.spice | StrongARM with NOR RS latch and a ready flag held through reset | inp inn clk outp outn rdy vdd vss |
| design/kaudra_resamp.spice | capacitively degenerated dynamic residue amplifier on a floating reservoir, the drawn cell | inp inn outp outn vr rst rstb ampd ampb ampc bst vbn vbp vbc vbpc vdda vss |
| design/kaudra_ratiming.spice | the amplifier's clocks (delayed amp, complements, compensation clock) | amp rst rst_n ampd ampb ampc rstb vdda vss |
| design/kaudra_bias.spice | constant-gm bias (2 um reference devices) with a res_high_po resistor, start-up, cascode gates, VCT and VR reference levels | vdda vbn vbp vbc vbpc vctref vrref vss |
| design/kaudra_refbuf.spice | two-stage buffers of VR and VCT, precharged while rst_n is low | vrref vctref rst_n vr vct vdda vss |
| design/kaudra_vcm.spice | level of the boosters that switch VCT and VR (0.45 VDDA) | vdda vbl vss |
| design/kaudra_cdac5.spice | stage-2 CDAC, 16-8-4-2-1-1 units of 2 x 2 um MIM a side, bottom plates on the amplifier's bus | x2p x2n op on bstp bstn vrefp vrefn vr bstr samp tp d4 d3 d2 d1 d0 sampd vdda vss |
| design/kaudra_core.spice | the analog top, wiring only | vinp vinn vrefp vrefn, the controls of kaudra_ctrl, cmp1 rdy1 cmp2 rdy2 rst_n vcm vr vdda vss |
| rtl/kaudra_ctrl.sv | sequencer, both SAR registers, alignment, correction, output register, reset state | clk rst_n cmp1 rdy1 cmp2 rdy2, controls, dout dvalid undec |
| rtl/kaudra_ctrl_cosim.sv | d_cosim wrapper, one input and one output vector | |
| layout/kaudra_resamp.tcl | the amplifier's layout (Magic, kit generators) | |
| design/gen/gen_cdac.py | generator of the two CDAC netlists | |
| kaudra/model.py | behavioural model of the converter: SAR stages with unit weights and comparator offsets, amplifier gain, offset and compression, correction | |
| kaudra/ctrl_vectors.py | the model's comparator decisions and codes for ctrl_bench | |

The benches are plain ngspice decks in `benches/` (*KAUDRA testbenches*).
`signoff/kaudra.toml` (kind models) holds every row of the converter and
simulates the amplifier from its extraction; `signoff/kaudra_resamp.toml`
(kind analog) holds the drawn amplifier's DRC, LVS, extraction, block rows and
faults. `crossings/kaudra_crossings.toml` adds the crossing corners for runs
outside CI.

## Status

`signoff/pending` lists every row not yet met, with its best figure and
reason, and every part of the specification not built yet. `make check`
prints it. The converter codes its eight DC points within 1 LSB at the three
corners. The interstage gain over +-75 mV is within 6% of 8 at three of the
nine corner and supply points and varies by about +-15% over them, so the
amplifier is not yet ratio-set at ff_hot and at 1.62 V. The +-150 mV slope
(row gain) is out of reach at 1.62 and 1.8 V and stays printed. A second
revision of the amplifier, with two clocks of amplification, nothing
conducting in reset and every node reset in each conversion, was simulated
with the control's new timing but is not released (KAUDRA design notes,
section Residue amplifier, second revision). Its best form so far (schematic,
record of attempts, attempt 30) reaches an offset of 2.85 mV sigma on the
block and a gain over +-75 mV within 6% of 8 at five of the nine points in
the whole converter, but its analog power at tt is 266 uW against 221 uW
here, and it is not yet drawn, extracted or run through CI. The conversion
control passes its self-checking bench around the model's converter and its
reset test in Icarus, and a dropped -8 in its correction is caught. The
control is placed and routed on sky130hd with no violations and meets setup
and hold at the slow and fast corners, with cmp and rdy timed from its
routed comparator clocks. With its 292 uW the total power at tt is
0.508 mW, over the 0.5 mW row, since every flop sees the 80 MHz clock. The
model's parameters from block simulations, its spectrum and ripple runs and
the stage-2 CDAC fault come later. sndr: the model is not built; the
amplifier's present gain already misses the row at ff_hot and at tt 1.62 V
through the gain error alone.

The documents are in `doc/`: *KAUDRA design notes*, *KAUDRA testbenches*,
*KAUDRA design review table*, *KAUDRA design failures*, *KAUDRA: record of
attempts on missed rows* and *KAUDRA crossing runs*.
