===================
kimpad design review
===================

1 Review of the plan
====================

The plan was read against the specification before any circuit was drawn, and
each failing case below was worked through in arithmetic or by a small script of the
plan's own equations. Nothing was simulated at that stage. The table gives each
case, its severity, the fix taken into the plan, and the run or test of the
project that covers it now. A cover marked "pending" is listed with its reason in
signoff/pending.

.. list-table:: Findings on the plan
   :header-rows: 1
   :widths: 5 40 12 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A synchroniser latency term in the phase word added 1.6 deg at 400 MHz
       and 2.5 deg at 250 MHz, although the latency in whole CCO edges cancels
       in every count.
     - blocks the phase rows
     - Term removed; the decoder is s Σc_eff/N + atan2(ΣI, ΣQ) alone.
     - Logic self-check, quarter-wise constant frequency case within 0.05 deg;
       conversion rows phase16_typical and phase16_corners.
   * - R2
     - An input at the old top of the range plus the analog delay walks the
       counter into its wrap after about 400 windows.
     - stops inside the range
     - Range 0.75 to 78.0 deg; sticky overrange flag on a wrap at a window
       start.
     - Logic self-check, 1024-window case beyond the range must raise
       overrange. Model cases at 0.75 and 78.0 deg pending with the model.
   * - R3
     - A strong-inversion bias spreads F_NOM 2.7 to 1 over temperature, past
       800 MHz hot and near stall cold.
     - breaks counter timing
     - Bias core in weak inversion; F_NOM ± 5 mV·K_VCO kept within 100 to
       800 MHz.
     - Project rows cco_fmax and cco_fmin from the tuning bench at every
       corner. Crossings outside CI pending.
   * - R4
     - The bias outputs for the CCO and buffer had no port to go to.
     - minor
     - ib ports on kimpad_cco and kimpad_buffer, ib_gm and ib_cco on
       kimpad_core.
     - Conversion bench, every block biased from kimpad_bias after a supply
       ramp.
   * - R5
     - A single-cycle 10-bit up/down counter misses 800 MHz on the slow
       library.
     - blocks setup slack
     - Fast 3-bit stage, registered carry from the early direction of the
       second synchroniser flop.
     - Logic self-check, equivalence with a plain up/down counter. Flow slack
       pending with the flow.
   * - R6
     - Power with all logic as standard cells needs about 7,000 devices and
       hours of CPU.
     - blocks CI time
     - Split power bench of two one-window runs.
     - Power row, pending until the bench is built. A hand synthesis of the
       converter logic (Yosys synth and abc on the typical sg13g2 library)
       gave 2634 cells, about three times the plan's estimate.
   * - R7
     - A noiseless transient rounds coherently, up to 1.7 deg for unlucky
       F_NOM.
     - fails phase rows
     - Seeded input noise from the gm_noise result at the IF input of the
       conversion bench.
     - Conversion rows. The model sweep of F_NOM is pending with the model.
   * - R8
     - K varying ±40% takes K_VCO to 18 or 42 MHz/mV.
     - degrades margin
     - K_VCO held to 20 to 40 MHz/mV jointly with F_NOM.
     - tuning_gain rows and the project row tuning_gain_max.
   * - R9
     - The model missed the analog delay and the distortion at 5 mV.
     - degrades model agreement
     - Tuning bench measures K_VCO, delay and HD3 with a 5 mV tone.
     - Tuning bench figures; model_agreement pending with the model.
   * - R10
     - Logic power was under-budgeted at 0.5 mW.
     - degrades power margin
     - Logic budget 0.85 mW; only the synchroniser and counter run at the CCO
       rate.
     - Power row, pending with its bench.
   * - R11
     - HD3 of -40 dB adds 0.145 deg through the residue.
     - minor
     - HD3 at most -43 dB at 5 mV.
     - Project row cco_hd3 from the tuning bench.

2 Second review of the plan
===========================

Two further cases were found by reading the plan and the specification.

.. list-table:: Findings of the second reading
   :header-rows: 1
   :widths: 5 40 12 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Tick 0 was tied to no port. With a tick counter restarted by start, two
       conversions of a steady IF could differ by multiples of 11.25 deg.
     - wrong result between conversions
     - A modulo-32 tick counter released by rst_n and never restarted; each
       conversion begins at the next frame.
     - Logic self-check, two conversions started at different ticks agree
       within 0.05 deg.
   * - S2
     - The start-up row passed when the bias never started, because the final
       current of a dead bias is settled at once.
     - start-up failure not caught
     - The startup bench also reports the final bias current and the CCO
       frequency, held by project rows to the operating band and to 250 to
       590 MHz.
     - Project rows startup_current and startup_cco on both ramps at every
       corner. A planted fault that disables the start-up path is a listed
       miss, because the bias still starts through leakage at every corner.
