====================
kimpad design review
====================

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
       overrange; tests/test_model.py, 1024-window cases at 0.75 and 78.0 deg
       at three corners.
   * - R3
     - A strong-inversion bias spreads F_NOM 2.7 to 1 over temperature, past
       800 MHz hot and near stall cold.
     - breaks counter timing
     - Bias core in weak inversion; F_NOM ± 5 mV·K_VCO kept within 100 to
       800 MHz.
     - Project rows cco_fmax and cco_fmin from the tuning bench at every
       corner; make crossings (doc/crossings.rst).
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
     - Logic self-check, equivalence with a plain up/down counter; rows
       counter_clock, setup_slack and hold_slack from the flow.
   * - R6
     - Power with all logic as standard cells needs about 7,000 devices and
       hours of CPU.
     - blocks CI time
     - Split power bench of two one-window runs.
     - Power row from the power bench (3.82 mW, open in signoff/pending),
       whose parallel parts took 2,618 CPU s (power-bench-cpu in
       signoff/pending).
   * - R7
     - A noiseless transient rounds coherently, up to 1.7 deg for unlucky
       F_NOM.
     - fails phase rows
     - Seeded input noise from the gm_noise result at the IF input of the
       conversion bench.
     - Conversion rows; make rounding-sweep (doc/rounding_sweep.rst).
   * - R8
     - K varying ±40% takes K_VCO to 18 or 42 MHz/mV.
     - degrades margin
     - K_VCO held to 20 to 40 MHz/mV jointly with F_NOM.
     - tuning_gain rows and the project row tuning_gain_max.
   * - R9
     - The model missed the analog delay and the distortion at 5 mV.
     - degrades model agreement
     - Tuning bench measures K_VCO, delay and HD3 with a 5 mV tone.
     - Tuning bench figures; row model_agreement, which the conversion bench
       measures on its own noise record (model.gap).
   * - R10
     - Logic power was under-budgeted at 0.5 mW.
     - degrades power margin
     - Logic budget 0.85 mW; only the synchroniser and counter run at the CCO
       rate.
     - Power row from the power bench, open in signoff/pending (3.82 mW).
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
       corner. The planted fault that disables the start-up path is caught by
       the startup_zero row, which starts the bias from its forced
       zero-current state (C9).

3 Review of the first-cut circuit
=================================

The whole circuit at its first cut was read against the specification, and
its netlists were rerun one block at a time at the crossings and under
mismatch. Each finding below names the fix that was built. Four of them stay
open after it: C2 (conversion run time), C7 (tuning gain at the slow hot
crossing), C8 (F_NOM spread under mismatch) and C11 (tail headroom at one
crossing), each with its item in signoff/pending. The findings on the logic,
the model, the flow and the power bench (C13 to C17) are listed in Section 4.

.. list-table:: Findings on the first-cut circuit
   :header-rows: 1
   :widths: 5 40 12 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The startup deck stopped 3 us after the ramp, so settle_us could not
       read above its 5 us limit, and ib_cco was not watched.
     - start-up failure not caught
     - The run ends 5.5 us after the ramp, settle_us is the later of ib_gm and
       ib_cco, and a start from the forced zero-current state is added.
     - Rows startup and startup_zero at every corner; crossings in
       doc/crossings_table.rst.
   * - C2
     - Five conversions took 4,547 of a whole run's 6,600 CPU s.
     - blocks the CI time aim
     - Trapezoidal integration with xtrtol = 7, an 80 ps step and the run
       stopped at done (design notes 4.4 and 4.8, finding D11). The 0.3 deg
       that was first read as numerical scatter is the converter's own
       rounding (finding D10).
     - Conversion bench; conversion-runtime in signoff/pending.
   * - C3
     - The logic fault was pending although the self-checking bench existed.
     - minor
     - Planted fault logic_quadrature_sign in the decimator.
     - Fault entry run by the self-checking Verilator bench.
   * - C4
     - Five one-line mutations of tuning_post.py passed every test.
     - measurement error not caught
     - Cases for the worst value in both halves of the window, a bad period
       before settling, a non-finite value, a falling time axis, a silent tone
       and a slow ring.
     - tests/test_tuning_post.py; each mutation was applied to a copy and
       failed the tests.
   * - C5
     - make signoff failed on an empty pending list; set-up ran inside make,
       numpy was unpinned.
     - CI fault
     - Set-up runs before make, numpy is pinned, an empty list prints
       "(none)".
     - .ci/run.
   * - C6
     - README's CI time, the notes' order, two banners and a title line.
     - minor
     - Measured CI time with its core count; notes renumbered.
     - README, design notes.
   * - C7
     - K_VCO was 15.62 MHz/mV at ss, 85 C, 1.08 V.
     - fails tuning_gain at a crossing
     - Wider pair with less degeneration, fold drawn as unit devices.
     - Project rows tuning_gain_slow_hot (at least 16; 14.00 MHz/mV on the
       extracted core, open) and tuning_gain_max_fast_cold (at most 40; 37.71,
       met), both in CI; make crossings (doc/crossings.rst).
   * - C8
     - F_NOM sigma of 67 MHz at tt and about 155 MHz at ff_hot.
     - stall or overspeed under mismatch
     - Fold as eight unit devices a side, sink chain at twice the length, two
       units for the vbn copies. The sigma stayed near 60 MHz at tt on the
       extracted core (make mismatch, design note 2.16), and the trim from the
       fnom readout is not built.
     - Project rows cco_fmax_mismatch and cco_fmin_mismatch (3 sigma, ten
       samples at tt); make mismatch, 20 samples at three corners
       (doc/mismatch_table.rst); open in signoff/pending.
   * - C9
     - The planted start-up fault was missed, because the supply ramp starts
       the bias.
     - start-up failure not caught
     - The zero-current start in the startup bench.
     - Fault startup_pullup_off, caught by startup_zero.
   * - C10
     - The ib_cco loop had 48.8 deg of phase margin at ss_cold.
     - degrades stability margin
     - Nulling resistor xr3 in series with xc1 (design note 3.12).
     - bias_loop bench, rows bias_loop_stability and bias_loop_overshoot.
   * - C11
     - Tails at 17 mV of margin at ss_cold, starving devices at 15 mV.
     - degrades headroom
     - Tails and reference on 4 um fingers at L = 0.5 um, ratio 10 (design
       note 2.14). The starving devices of the switching ring stay open
       (design note 2.17).
     - make headroom (benches/headroom.sp) at the three corners and six
       crossings (doc/crossings.rst); the tail keeps 44.4 mV at ss_cold_rfast
       (design note 2.18); open in signoff/pending.
   * - C12
     - No wire loads on the gm-stage and CCO, the buffer bench driven by an
       ideal pulse, the CCO under-loaded in two benches.
     - optimistic figures
     - Wire loads on the undrawn nets, then the drawn core's extraction; the
       buffer bench driven by the real ring at both ends of its tuning range;
       the real buffer and clock load behind the CCO in every bench.
     - Wire loads in every schematic bench and the tuning row on the
       extracted core (signoff/core.toml); rows clock_rise, clock_fall and
       clock_duty at vin_mv of -5 and +5.

4 Review of the drawn core and the logic
========================================

The corners, crossings, mismatch sweeps and the drawn core were read again
with short runs of one bench at one corner, and the first-cut logic was read
with Verilator runs of ideal FM edge streams. The findings below that concern
the model, the logic's arithmetic and the conversion bench were mended with
the model, and those on the counter's timing, the synchroniser and the
analog benches with the flow and the bench repairs. The others stay open and
are listed after them with the row or item of signoff/pending that holds
each.

.. list-table:: Findings mended
   :header-rows: 1
   :widths: 5 40 12 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D9
     - The control-path delay read 0.65 ns on the merged extraction and
       0.767 ns on Magic's finger-by-finger one at tt, with the same K_VCO.
     - 0.049 deg of decoded phase
     - The kit's model scales the outer fringe capacitance as 2e-16/ng, so
       every finger extracted as its own device carries a whole device's
       fringe. The merged netlist is the one the model is written for; its
       delay is taken (design note 5.11). The stale documents were
       corrected.
     - signoff sim of the tuning bench on both netlists, AC runs of the pair
       (design note 5.11).
   * - D10
     - The 0.3 deg of "numerical scatter" of a conversion is the converter's
       own rounding, redrawn by a 0.2% move of the mean CCO frequency.
     - wrong conclusion, slow CI
     - The conversion bench prints unrounded_deg beside the word, and
       simulator settings are judged on it (design note 4.4).
     - conversion bench, benches/conversion_post.py and its tests.
   * - D11
     - A conversion took 1,108 CPU s at tt with gear and idled before window 0
       and after done.
     - CI time
     - Trapezoidal integration with xtrtol = 7 and the run stopped at done
       (design note 4.8).
     - conversion bench at tt, ss_cold and ff_hot (design note 4.8): 1,010
       to 486 CPU s at tt with an unrounded move of 0.020 deg.
   * - D12
     - The F_NOM readout saturated at 598.5 MHz, and stretched windows biased
       it by 0.4%.
     - trim blind for fast parts
     - 11 bits with an LSB of F_IN, from quarters 0 and 2 of every window,
       which are never stretched (design note 1.8).
     - logic bench case at 750 MHz; model bench figures.
   * - D13
     - A fixed +0.2 deg stayed in the decoded phase: the control-path delay
       and the quadrature count of stretched windows.
     - phase error margin
     - Q of each window weighted for its stretch, exact for a sinusoidal FM,
       and the mean control-path delay of the three corners (1608 units of
       2^-21 turn, 0.276 deg) subtracted as a constant (design notes 1.9,
       5.11).
     - logic bench against the model; the mean unrounded phase over five
       noise records at three corners (design note 4.9), -0.005, +0.043 and
       -0.052 deg at tt, ss_cold and ff_hot, open in signoff/pending.
   * - D14
     - A start request during a conversion was dropped, and no output said
       that the converter was busy.
     - lost request
     - The request is held until idle, and a busy output is added.
     - logic bench case of a start during a conversion.
   * - D15
     - Without dither the rounding of 16 windows has heavy tails.
     - phase rows at unlucky F_NOM
     - The model sweep of F_NOM with the circuit's own noise exceeded the
       budget line when one edge was counted (99% at 0.478 deg at tt and
       0.717 deg at ss_cold), so both CCO edges are counted, which brings it
       to 0.236 and 0.326 deg.
     - make rounding-sweep (doc/rounding_sweep.rst).
   * - C15
     - One lost quarter boundary or a stalled CCO left the sequencer waiting
       until reset.
     - logic hangs
     - A conversion ends on the sequencer's own window count, and a sample
       count other than 4N+1 raises miscount.
     - logic bench cases of a lost boundary, a lost toggle and a stalled CCO.
   * - C16
     - The logic bench tested neither the clearing of the overrange flag, a
       lost toggle nor a release skewed against the quarter index, and only
       its FM cases were known answers.
     - weak test
     - The logic bench runs the RTL in Verilator on the model's CCO edges and
       compares every output with the model's logic, with those cases added.
     - logic_bench row.
   * - C17
     - The logic had 2,634 cells, 88% of them in the decoder and decimator.
     - power and area
     - The CORDIC shares one shifter and one adder for x and y, and the sum
       of I is taken from the snapshots. The decoder fell from 1,531 to 1,155
       cells, but the second counter path of the falling edge keeps the
       total at 2,658 cells with 420 flops (Yosys and abc on the typical
       library, design note 1.10). Power on transistors is measured with the
       power bench.
     - Power row from the power bench, open in signoff/pending (3.82 mW).
   * - C13
     - The counter missed 800 MHz on the slow library (WNS -1.07 ns).
     - blocks setup slack
     - A redundant count whose low stage runs 0 to 7, so the upper bits step
       at most once in three edges, and the snapshot from registers (design
       note 1.14).
     - Rows counter_clock, setup_slack, hold_slack and route_violations from
       the flow bench: +0.107 ns setup, +0.099 ns hold, no violation.
   * - C14
     - The synchroniser's second flop drove logic.
     - rare wrong word
     - Seven flops ahead of logic and the counter release at the same depth,
       255 years for both paths at ss_cold's highest CCO frequency with
       tau = 248 ps and more at tt and ff_hot; two flops for the reset
       release (design notes 1.15 and 1.18).
     - logic bench (no word moved); logic_reset row on the RTL and the
       routed netlist.
   * - D3
     - signoff sim --schematic ran the drawn core's LVS view with no wire
       loads.
     - misleading design runs
     - The converter's configuration names the schematic with the extracted
       wire loads, the LVS views stay in the core's own configuration
       (design note 5.12).
     - signoff sim of the tuning bench with --schematic at tt: 401.8 MHz and
       22.91 MHz/mV against 404.9 and 23.20 extracted.
   * - D6
     - The headroom deck printed only the worst device.
     - unsupported claim
     - One line and one row a device (design note 2.18).
     - make headroom (doc/headroom_table.rst).
   * - D7
     - The bias loop's margin measurement passed a loop of the wrong sign.
     - stability check can pass a wrong loop
     - The low-frequency phase checked, the margin wrapped, in a post script
       (design note 4.11).
     - bias_loop bench; known-answer loops in both signs in
       tests/test_bias_loop_post.py.
   * - D8
     - 14 of 35 one-line mutations of three measurement scripts passed their
       tests.
     - weak tests
     - Cases that catch each of them; the merge fails on a count mismatch
       (design note 4.12).
     - tests/test_merge_fingers.py, test_values_table.py and
       test_tuning_post.py; each mutation applied to a copy fails them.
   * - D16
     - The datasheet named neither the clk_ref edge starting tick 0 nor
       start's minimum width. Misreading either costs a tick or a conversion.
     - wrong phase or no conversion
     - Pins and Operation state both.
     - The datasheet, read against the RTL.

The findings that stay open are listed with the run that shows them.

.. list-table:: Findings left open
   :header-rows: 1
   :widths: 5 40 12 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1, D2
     - The degeneration barely acts and the starved ring follows the supply,
       so K_VCO spans 14.00 to 37.71 MHz/mV over the crossings, a ratio of
       2.69 against 2.5.
     - fails tuning_gain at a crossing
     - A current-fed ring and a pair degenerated to gm Rs/2 of at least 2,
       with the next core.
     - Project rows tuning_gain_slow_hot (open) and tuning_gain_max_fast_cold
       in CI; make crossings.
   * - D4, D5
     - The CCO's control mirror is unmatched, and F_NOM's mismatch spread is
       K_VCO times the input offset.
     - fails the 3-sigma range
     - A centre-frequency trim from the F_NOM readout, with the next core.
     - Project row cco_fmin_mismatch (open) in CI; make mismatch;
       fnom-mismatch in signoff/pending.

5 Review of the first whole build
=================================

The model, the logic with its bench, reset test and flow, the power bench, the
phase-noise estimate and the datasheet were reviewed with short runs of each
and a clean-clone CI run. Two findings are mended, as below.

.. list-table:: Findings mended
   :header-rows: 1
   :widths: 5 40 12 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E9
     - Eight covers of the review of the plan still read "pending" after
       their benches had landed.
     - stale document
     - Covers updated to the rows and runs that hold them.
     - Sections 1 and 4 of this review.
   * - E12
     - The model bench repeated the conversion bench's transistor run at
       73.125 deg at every corner, 55% of its CPU.
     - CI time
     - The conversion bench measures model_agreement on its own run.
       model.gap runs the tuning deck at the run's corner on the run's cells
       and the model on the noise record that the deck wrote.
     - Row model_agreement, the model against the extracted core (0.115,
       0.390 and 0.091 deg in the clean-clone CI of a76889b);
       tests/test_model_gap.py.

The other twelve stay open, each with the item of signoff/pending that holds
it and names its next attempt.

.. list-table:: Findings left open
   :header-rows: 1
   :widths: 5 40 12 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1, E2
     - About 35 flops a path need not see every CCO edge, and the reference
       domain's floor is its clock tree, so power is not out of reach.
     - fails power
     - Clock gates on the counter's upper bits, snapshot and ready, one
       shared synchroniser, and gated datapath groups in the reference
       domain.
     - Row power, open with that attempt in signoff/pending.
   * - E3
     - The synchroniser depth rests on a tau read where the curve still
       bends; the MTBF may be 9 to 52 years, not 255.
     - rare wrong word
     - A metastability bench with tau from the asymptotic slope.
     - metastability-bench in signoff/pending.
   * - E4
     - The power bench loads the buffer with 90 fF where the routed root
       has one pin and 11.2 fF, and takes 2,779 CPU s.
     - CI time, 0.04 mW high
     - The routed root's load, fewer measured cycles, near-plain cycle types
       priced as plain.
     - power-bench-cpu in signoff/pending.
   * - E5
     - The clock-gate attempt was blamed on a simulator race that hand-gated
       netlists do not show.
     - wrong conclusion
     - A clock-gate module mapped to lgcp_1, clock-gating checks, and
       final_words_differ as a row.
     - snapshot-clock-gate in signoff/pending; design note 1.21 corrected.
   * - E6
     - The resolution row is met at 1024 windows, but the delivered logic
       has 16.
     - row not met by the delivered build
     - The window count as a run-time input.
     - resolution-window-count in signoff/pending.
   * - E7
     - Figures of different runs and logic share the README's and
       datasheet's tables.
     - unsupported figures
     - Tables regenerated from one landed commit's CI.
     - figures-one-run in signoff/pending.
   * - E8
     - The model's sine law and the counter's wrap have no known-answer
       test.
     - weak test
     - Known-answer cases for both.
     - model-known-answers in signoff/pending.
   * - E10
     - The phase-noise row is the control path's noise, and the ring's own
       term is an order-of-magnitude estimate.
     - mislabelled figure
     - Label the row; the ring's term from .noise of its devices.
     - phase-noise-label in signoff/pending.
   * - E11, E13, E14
     - The model fault reruns the model bench at three corners, the model
       bench runs its tunings one after another, and every tuning run
       settles for two IF periods.
     - CI time
     - A project row at ss_cold for the fault, parallel tunings, one
       period of settling, pytest beside the flow.
     - ci-time in signoff/pending.
