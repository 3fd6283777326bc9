KAUDRA: cases of the second review of the plan
==============================================

The second review read the plan and the specification; it simulated nothing.
Both of its cases held for the plan as written. They are rows S1 and S2 of
the project's review table (*KAUDRA review table*), which names the bench that
answers each and its figure.

Case 1: the comparator's reset can clear ``rdy`` before the logic captures it
------------------------------------------------------------------------------

A comparator fires while its clock (``clk_c1``, ``clk_c2``) is high, and the
clock returns low on the very CLK edge at which the SAR registers capture
``cmp`` and ``rdy``. In the plan, the comparator's reset dropped ``rdy`` a few
hundred picoseconds after that edge. Routed flip-flops behind a clock gate and
a clock tree capture later than the RTL co-simulation shows, so they could
read ``rdy = 0`` and take the bit as 0; nothing in the timing constraints
would have seen the path. The fix in the cell: ``kaudra_comparator`` holds
``rdy`` and both outputs in latches that close before its StrongARM resets,
until its next evaluation (``cmp_decide`` prints ``hold_ns``; row
``cmp_hold``). The logic's flow still has to constrain ``cmp`` and ``rdy``
from the routed ``clk_c`` edges with that measured hold time; that part comes
with the flow and stands in the pending list.

Case 2: supply ripple also moves the sampling instant
-----------------------------------------------------

The ripple row, as planned, applied the supply only through the amplifier's
measured sensitivity, from a bench that steps the supply during amplification
under ideal control. The stage-1 sampling instant, though, is the opening of
the top-plate switches, reached through VDDD logic, VDDA drivers and a
booster; supply ripple modulates that delay, and on a near-Nyquist tone the
timing modulation becomes a voltage error that the row left out. The analog
part is now measured (``samp_delay`` prints the delay from ``tp1`` to the
booster's gate falling and its change for +-50 mV on both supplies; row
``samp_delay_sens``). The logic's share through the routed clock tree, and
adding the modulation to the model's ripple run, come with the flow and the
model and stand in the pending list.
