# KAUDRA datasheet

KAUDRA is an 8-bit, 10 MS/s two-stage pipelined SAR analog-to-digital
converter on SKY130 (sky130A) for a 1.8 V supply. It is the monitor converter
of an optical-link receiver and sits beside the SerDes logic. Stage 1 resolves
4 bits on a MIM capacitor array, a capacitively degenerated dynamic residue
amplifier amplifies the residue by 8, stage 2 resolves 5 bits, and digital
correction gives the 8-bit code. One conversion takes eight cycles of an
80 MHz clock.

## Pins

| pin | direction | supply | description |
|---|---|---|---|
| VINP, VINN | analog in | VDDA | differential input, 2.4 V full scale around VCM_IN (0.9 V typical) |
| VREFP, VREFN | analog in | | references, 1.5 V and 0.3 V, each through 100 ohm at most |
| CLK | in | VDDD | 80 MHz clock, both edges used |
| RST_N | in | VDDD | active-low reset; while low, the reference buffers and the arrays' floating nodes are precharged (the amplifier's bias lines are not) |
| DOUT[7:0] | out | VDDD | corrected code, offset binary (0 for -1.2 V, 255 for +1.2 V) |
| DVALID | out | VDDD | high for one clock when DOUT is new |
| UNDEC | out | VDDD | a comparator of this code did not decide in time |
| VCM, VR | analog out | VDDA | buffered stage-1 top-plate level and stage-2 level, for observation only |
| VDDA | supply | | analog supply, 1.62 to 1.98 V |
| VDDD | supply | | logic supply, 1.62 to 1.98 V |
| VSS | ground | | common ground |

## Timing

A conversion is eight clocks, c0 to c7. The input is sampled at the rising
edge of c2, and its code leaves on DOUT at c5 of the next conversion, with
DVALID high during that clock.

| figure | value |
|---|---|
| clock | 80 MHz, 12.5 ns |
| conversion rate | 10 MS/s |
| sampling instant | CLK rising at the start of c2 |
| tracking time | c7 falling to c2 rising, 31.25 ns |
| latency | sampling instant to DOUT, 11 clocks (137.5 ns) |
| DOUT, DVALID, UNDEC | change on CLK rising |
| RST_N low | at least 200 ns with the supplies up and the bias settled. After a power-up, the first codes after a 200 ns reset are wrong, because the amplifier's bias lines take microseconds to settle. The reset time needed after power-up is not characterised. |
| wake-up | RST_N rising to the first code within 1 LSB, from a reset with the supplies up and the bias settled, not from power-up (table of characteristics) |

The control's own outputs to the analog core are listed in *KAUDRA design
notes*, section Conversion control.

## Operation

While RST_N is low, stage 1 tracks, the residue amplifier is held in reset,
the stage-2 plates sit on the amplifier's bus and VR, and the reference
buffers run at about twenty times their current, so that VCM, VR and the
arrays' floating nodes have their levels before the first conversion. The
amplifier's bias lines are not precharged, so after a power-up they settle
only microseconds later (section Timing).

In a conversion, stage 1 samples the input on its bottom plates and tries its
four bits against the references. Its residue is shifted by half a stage-1
LSB and amplified by 8 onto the stage-2 array, which samples it at c7 rising
and resolves five bits. The correction is D = 16 D1 + D2 - 8, clipped to 0 and
255, so a stage-1 decision error of up to half a stage-1 LSB is corrected by
stage 2. Inputs beyond full scale code as 0 or 255, and the next conversion is
unaffected. A comparator that has not decided when its bit is captured gives a
0 and sets UNDEC for that code.

## Electrical characteristics

The figures are filled from the CI run named in the README; each names its
source (schematic, extracted layout or model).

## Input common mode

The eight DC points and the over-range inputs were run at tt with the input
common mode moved (adc_dc, extracted amplifier, `signoff sim
signoff/kaudra.toml adc_dc --corner tt --at vcm_in=0.7,0.8,1.0,1.1`, run
folder build/s17/cm of 2026-12-24, on the converter released here, with the
bias start-up fix). The 0.9 V row is adc_dc at tt in run folder
build/s17/rows3.

| VCM_IN | max_error_lsb | overrange_errors | wakeup_ns |
|---|---|---|---|
| 0.7 V | 5 | 3 | 1758 |
| 0.8 V | 3 | 1 | 758 |
| 0.9 V | 1 | 0 | 158 |
| 1.0 V | 1 | 0 | 158 |
| 1.1 V | 1 | 0 | 158 |

The DC rows hold from 0.9 to 1.1 V at tt. The other corners were not run
away from 0.9 V.

## Known limits

The residue amplifier's gain is not yet set by its capacitor ratio at every
corner and supply. Its ±150 mV slope is out of reach at 1.62 and 1.8 V,
and its ±75 mV slope is within 6% of 8 at only some of the nine corner and
supply points (README, Results). The redundancy delivered at each corner is
therefore smaller than the design's 130 mV.

![layout of the residue amplifier](kaudra_resamp_layout.png)
