KAUDRA design review table
==========================

The design review of the plan found R1 to R9, the review after the first cut
found R10 to R17, a second review of the plan added S1 and S2, and the review
of the amplifier's second revision found R18 to R22 and one minor case (M1), and a
later run of the bias at the upper supply found B1. Each row gives the failing case, the fix, the bench or run that
covers it and its status. "Whole run" is the CI run named in the README's
results, and figures without a run named come from it.

.. list-table::
   :header-rows: 1
   :widths: 5 7 24 24 20 20

   * - Case
     - Severity
     - Failing case
     - Fix
     - Bench or run
     - Status
   * - R1
     - Serious
     - The amplifier's output window cannot carry the residue range (falling
       output leaves saturation near 0.48 V at tt)
     - Own output level VR, mid-window, from a replica of the pair and VDDA;
       redundancy sum completed
     - ra_gain prints ``linear_range_mv``, ``out_low_v``, ``out_high_v``
     - Open: the window is about 0.8 V at 1.62 V (rows gain, gain_nominal pending)
   * - R2
     - Serious
     - Switches that pass mid-rail levels are off at ss_cold
     - Boosted NMOS switches on every signal, VCM and VR path; switched
       p-wells on the input and bus switches
     - switch_ron (rows flat_s1in, flat_s1cm, flat_s2bus, flat_s2vr);
       adc_dc codes 127 and 128 at ss_cold
     - Met except flat_s1cm at ss_cold (pending after four attempts)
   * - R3
     - Serious
     - CS and CL of different MIM shapes move apart over the cap corners
     - CS is built of the stage-2 unit (2 x 2 um), whole units
     - Rows gain, gain_nominal at ss_cold and ff_hot; the netlist
     - Structure met; gain pending
   * - R4
     - Serious
     - Four events on the c7 rising edge disturb the stage-2 sample
     - Only the amplifier's stop and the stage-2 top plates share c7 rising;
       ordering delays inside the cells
     - adc_dc point order with full-scale jumps; tests/ctrl_timing_tb.sv
     - Met
   * - R5
     - Serious
     - Gain anchored at tt with no defined current
     - Constant-gm bias (kaudra_bias) with a resistor whose temperature
       coefficient ngspice applies; start-up bench
     - bias (rows bias_current, bias_spread), bias_startup (row
       bias_startup), gain rows at nine points
     - Bias met (0.65 to 1.18 uA over the corners, 15% sigma under mismatch,
       run build/s17/rows1 of 2026-12-24); gain pending
   * - R6
     - Serious
     - Pair cannot meet settling, Miller loss and offset together
     - Miller loss inside the ratio; offset on a block bench
     - Rows offset, block_offset, gain_nominal on one sizing
     - offset and block_offset met (2.44 mV on the extraction, CI run of
       df17ec7) once the bias core moved to 2 um devices; gain pending
   * - R7
     - Serious
     - The reset cleared only the outputs, so CS kept charge from the trials
     - Reset shorts CS and holds both sources at VSS, static during the trials
     - ra_gain drives four real trials before each amplification; adc_dc
     - Met: dc_corners within 1 LSB at the three corners on the extracted
       amplifier once the reservoir is charged through the reset
   * - R8
     - Serious
     - No control for stage-2 sampling or the booster's complement
     - ``samp2`` in kaudra_ctrl; boosters make their own complement
     - adc_dc at typical
     - Met
   * - R9
     - Serious
     - Logic power at 80 MHz does not fit
     - Clock gating; logic budget 200 uW
     - power (row power, from the routed logic's report)
     - Pending: the routed logic's report comes with the logic's flow
   * - R10
     - Serious
     - Gain set by gm and timing, not by the ratio (6.84 / 6.79 / 5.80)
     - Redesigned amplifier: biased cascodes, fixed-gate tails and loads on
       the floating reservoir, constant-gm bias, CS centred on the block
     - ra_gain at nine points (rows gain, gain_nominal); ra_block (row
       block_gain, extracted)
     - Open: gain_nominal met at 3 of 9 points (5.93 to 8.05, CI run of
       df17ec7); block_gain met (7.62 to 7.68); pending with its record of
       attempts (18)
   * - R11
     - Serious
     - VR follows the residue history (0.92 to 0.75 V over a sweep)
     - VR and VCM from buffers (kaudra_refbuf) with a stability bench
     - ra_order (row gain_order), ra_gain ``vr_drift_mv`` (row vr_drift),
       refbuf_stab (row buf_pm)
     - gain_order missed (1.06%, pending; 1.0% before the bias change);
       buf_pm met (61 to 69 deg); vr_drift met (6.0 to 8.2 mV), CI run of
       df17ec7
   * - R12
     - Serious
     - A lower gate level or a kicked reservoir moves the window without
       widening it
     - VCT from a replica of the pair's Vgs plus the tails' headroom; only a
       reservoir taller than VDDA widens the window
     - ra_gain prints ``res_height_v``, ``tail_vds_v`` and the window's edges
     - Reservoir above VDDA simulated (record of attempts, attempt 15):
       7.62 over +-150 mV at ss_cold 1.62 V, but 2.15 V across devices at
       1.8 V and 139 to 232 uW more; not adopted
   * - R13
     - Serious
     - Redundancy sum does not close at ss_cold, 1.62 V
     - Comparator 1 offset at most 8 mV at 3 sigma
     - cmp_offset (row cmp_offset, 8 mV)
     - Met (6.7 mV at 3 sigma, 30 samples)
   * - R14
     - Serious
     - Input division left out of the gain split
     - Own share of 1%; printed at nine points
     - ra_gain ``gate_div``
     - Printed (0.88 to 0.93); gain pending
   * - R15
     - Serious
     - A fault planted in a drawn block's netlist is never simulated
     - The circuit slip patches the netlist and the layout script together
     - Fault cs_to_vss of signoff/kaudra_resamp.toml (row block_gain)
     - Built
   * - R16
     - Serious
     - The revised runs double CI time
     - Order check at tt only, offset on a block bench, reset state instead
       of settling frames
     - The whole run's wall and CPU time (README)
     - Met: 13 min 47 s and 101 core-minutes on 8 cores (CI run of df17ec7),
       after the block deck went to four frames at a 200 ps step and ra_gain
       and ra_order to a 200 ps step (31 min 25 s and 212 core-minutes at
       2bcb176)
   * - R17
     - Serious
     - Slow references and an undefined reset state
     - Reset state in kaudra_ctrl, buffer precharge, no initial conditions
     - adc_dc (rows reset_levels, wakeup), refbuf_stab (row buf_precharge)
     - reset_levels met; wakeup met (158 ns at the three corners);
       buf_precharge met (1.4 to 3.3 mV), CI run of df17ec7
   * - S1
     - Serious
     - The comparator's reset could clear rdy before the routed logic
       captures it
     - rdy and the outputs held in latches closed before the StrongARM resets
     - cmp_decide ``hold_ns`` (row cmp_hold)
     - Met in the cell; in the routed control, cmp and rdy are timed from
       the routed comparator clocks with hold_ns: hold slack 0.845 ns at
       slow and 0.263 ns at fast over the whole control (ctrl_flow after
       ``make flow`` at 26f5b74)
   * - S2
     - Serious
     - Supply ripple moves the sampling instant
     - The instant's analog delay measured against the supplies
     - samp_delay (row samp_delay_sens)
     - Analog part met (20 to 52 ps, CI run of df17ec7); the logic's share
       and the model's ripple run pending
   * - R18
     - Serious
     - Without its cascode the pair loses about G*gds/gm (16% at a gm/gds
       of 50) and the swing returns to its Cgd
     - The NMOS cascode stays, with its headroom in the budget
     - Block bench headroom margin at the nine points; gain_nominal
     - Open: the redesigned cell (not released) keeps the cascode; its
       margin is 0.02 to 0.07 V on the falling side at ss_cold and ff_hot,
       1.62 V (block runs e1), and both cascodes still lose 0.01 to 0.06 V at
       ff_hot 1.62 V in the later attempts (record of attempts, row
       gain_nominal, attempts 26 to 30). The headroom bench of the second
       revision (ra_headroom, schematic, design of attempt 32, runs hr1)
       reads -0.043 to 0.101 V over the nine points, met at four; the NMOS
       cascode holds it at 1.62 V and at ff_hot, the loads at ss_cold
   * - R19
     - Serious
     - VCT as the pair's Vgs plus the tails' Vdsat leaves the tails at the
       edge of saturation at the end of a frame
     - VCT from the headroom rule, about 0.17 V higher at ss_cold;
       comparator 1 and the VCT switch checked at that level
     - Headroom margin; cmp rows at the new level; gain_nominal at ff_hot
     - Open: in the second revision VCT was first raised (rsr 400), then lowered
       again below main's level (rsr 160) once the tails kept 0.07 to 0.3 V
       of margin and the cascodes ran short; comparator 1 and the VCT switch
       not rerun at that level
   * - R20
     - Serious
     - The +-150 mV window does not fit at 1.62 or 1.8 V
     - Row gain carries out_of_reach; gain_nominal is the gated gain row
     - ra_gain prints gain at the nine points with its best figure
     - Taken: row gain out of reach (pending, printed at every point)
   * - R21
     - Serious
     - The bias-scaling row fails at ss_cold from settling alone at x = 4.1
     - Current chosen for x >= 5.5 at ss_cold, 1.62 V over 25 ns
     - Bench ra_bias (row gain_bias), built with the second revision and not released
     - Open: in the second revision the gain moved by 3.9 / 2.1 / 9.0% at tt /
       ss_cold / ff_hot 1.62 V for bias x0.8 and x1.25 (attempt 22, the
       output conductance of the loads, not the settling, dominates); not
       rerun on the later attempts, whose block x_settle reads 2.87 at
       ss_cold 1.62 V and 4.6 at 1.98 V (attempt 33, runs b2)
   * - R22
     - Serious
     - Tails that run through reset draw about 73 uW
     - Tails and loads off at their gates in reset; tails on about 1 ns
       after c4 rising with CS shorted and the drains on VR
     - Power bench's amplifier share; idle current in reset
     - Open: in the second revision nothing conducts in reset, first with the
       tails and loads off at their gates, whose charge starved the bias
       lines (KAUDRA design failures, residue amplifier), then with the
       cascodes off at their gates; the analog power at tt is then 266 uW
       against 221 uW on main (power bench, schematic, record of attempts,
       attempt 30), and the tails now start at c3 rising (attempts 31 to
       34), so they run for half of each conversion
   * - M1
     - Minor
     - Joining the stage-2 bus at c4 falling kicks about 1.7 mV into
       comparator 1's inputs at its last decision
     - Join just after c4 rising, the delay inside the cdac5 driver
     - adc_dc codes at the stage-1 boundaries
     - Open: the control's new timing, not released, joins at c4
       rising; cdac5 opens its references 0.31 ns and closes its bus switches
       0.69 ns after samp2 rises (scratch whole-core run at tt); not on main
   * - B1
     - Serious
     - Bias core oscillates at 1.98 V and at cold, start-up never off
     - Pull-up gated by ng, sink six times the core current
     - bias_step (row bias_steady), bias_startup over a window, both at three supplies
     - Met
