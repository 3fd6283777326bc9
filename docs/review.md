# KAUDRA review table

The project's answer to each serious finding of the design review of the plan
(findings R1 to R9), and to the cases of the second review of the plan (S1,
S2). Each row names the bench or test that answers it, its figure with the run
that made it, and its status: met, pending (with its reason, as in the pending
list), or brought by a later issue. "The whole run" is `signoff run
signoff/kaudra.toml` of 2026-12-23 (made by CI on a clean clone); "tt run" is `signoff sim
signoff/kaudra.toml BENCH --corner tt` of the same day.

| finding | bench or test | figure | status |
|---|---|---|---|
| R1 RA swing: output level VR, linear range | ra_gain prints `linear_range_mv` at every corner and supply; VR from kaudra_vcm (replica of the pair's source, mid-window) | linear_range_mv 0 / 25 / 25 at tt (VDDA 1.62 / 1.8 / 1.98 V), 0 / 0 / 0 at ss_cold, 0 / 25 / 50 at ff_hot; gain 5.98 at tt, 1.8 V (whole run) | pending: the output window is about 1.0 V where 1.2 V is needed (record of attempts, row gain) |
| R2 mid-rail switches off at ss_cold | switch_ron: on-resistance of each boosted switch over 0.3 to 1.5 V, flatness at every corner (project rows flat_s1in, flat_s1cm, flat_s2bus, flat_s2vr, 20%); adc_dc codes 127 and 128 at ss_cold; every signal, VCM and VR switch is a boosted NMOS (design/kaudra_cdac4, kaudra_cdac5, kaudra_resamp) | flatness at ss_cold: stage-1 input 1.4%, stage-1 top plate 21.9%, stage-2 bus 1.3%, stage-2 top plate 19.4% (the input and bus switches sit in switched p-wells); adc_dc ss_cold codes 126 126 and 129 129 for 127 and 128 (whole run) | met, except flat_s1cm at ss_cold (pending) |
| R3 CS and CL of different shapes | CS is 160 stage-2 unit cells (cap_mim_m3_1 2 x 2 um, XCSa/XCSb in kaudra_resamp), the same unit as the stage-2 array; the gain row at ss_cold and ff_hot | gain at ss_cold 6.17 to 6.91, at ff_hot 4.29 to 5.48 (whole run) | structure met; gain pending (row gain) |
| R4 four events on the c7 rising edge | adc_dc's point order puts full-scale jumps between samples; the stage-2 bus leaves after its top plates inside kaudra_cdac5 (sampd), the RA stops ~2.5 ns after amp inside kaudra_resamp, stage-1 tracking starts at c7 falling (tests/ctrl_timing_tb.sv) | adc_dc tt: each repeated point within 1 LSB of its twin, max error 1 LSB | met at tt; comparison with the model's spectrum brought by a later issue (the model) |
| R5 gain anchored at tt, no defined current | the gain row at its nine points; kaudra_bias is resistor-referenced (Iref = (VDDA - Vgs)/R), not self-biased, so it has no start-up state and needs no start-up bench | gain 4.29 to 6.91 over the nine points (whole run) | pending (row gain) |
| R6 pair: x, Miller and offset together | the offset row (30 seeded samples) and the gain row on one sizing (pair 16/1) | offset sigma 3.49 mV (whole run, 30 samples); gain as R1 | pending: offset 3.49 mV against 3 (2.77 mV on an earlier draw) and gain short, on one sizing |
| R7 RA reset cleared only its outputs | ra_gain drives the stage-1 CDAC through four real trials before each amplification; the reset shorts CS and holds both sources at VSS (XMRSp/XMRSn); adc_dc at every corner | adc_dc: max error 1 LSB at tt, 1 at ss_cold, 2 at ff_hot; every repeated point coded within 1 LSB of its twin; no undecided comparison (whole run) | met at every corner (dc_corners); the gain row it also feeds is pending |
| R8 no stage-2 sampling control | `samp2` in kaudra_ctrl and in the d_cosim vector; adc_dc at typical | adc_dc tt: max error 1 LSB, over-range errors 0, recovery right | met |
| R9 logic power at 80 MHz | the power row; the power bench's post script prints the analog share | analog share 151.7 uW at tt (VDDA, VDDD, VREFP, VREFN; whole run) | pending: `total_mw` needs the routed logic's power report, brought by a later issue (the logic's flow) |
| S1 comparator reset could clear rdy before the routed logic captures it | cmp_decide `hold_ns`: time from the comparator's clock falling until rdy, outp or outn moves; kaudra_comparator holds rdy and its outputs in latches closed before its StrongARM resets, until the next decision | hold_ns 6.43 / 6.56 / 6.37 at tt / ss_cold / ff_hot (whole run; row cmp_hold, at least 1 ns) ns | fixed in the cell; the OpenSTA constraint of cmp and rdy from the routed clk_c edges comes with the logic's flow (pending) |
| S2 supply ripple moves the sampling instant | samp_delay: delay from tp1 (half VDDD) to the stage-1 top-plate switches' gate falling through VCM + 0.5 V, and its change for +-50 mV on VDDA and VDDD | delay 413 / 547 / 341 ps, change for +-50 mV 35 / 57 / 23 ps at tt / ss_cold / ff_hot (whole run; row samp_delay_sens, at most 100 ps) | analog part built; the logic's share (routed clock tree) and the model's ripple run come with the model and the flow (pending) |

The second review's cases, in the project's words, are in *KAUDRA: cases of
the second review of the plan*; both
held for the plan as written, and this table carries them as rows S1 and S2.
