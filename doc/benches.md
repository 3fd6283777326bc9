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
