==================
kimpad datasheet
==================

1 Design
========

kimpad is a phase-to-digital converter for the 1.17 MHz IF of a low-IF 2.4 GHz
receiver on IHP SG13G2. It resolves the phase of the IF against the 37.44 MHz
chip reference, with 0.75 to 78.0 deg as its input range.

The differential IF drives a resistively degenerated NMOS gm-stage, whose
folded output current starves a five-stage ring CCO near 400 MHz. A buffer
restores one ring tap to a rail-to-rail clock (clk_cco). The logic counts both
edges of clk_cco with two 10-bit up/down counters, up in the first half and down
in the second half of each demodulation window of 32 reference ticks, so the
CCO's centre frequency cancels and the net count of a window follows the sine
of the phase error. The counter's three MSBs at each window start choose the
phase DAC code, which moves the demodulation in 11.25 deg steps of the
reference. Over 16 windows this is an incremental first-order phase-domain
sigma-delta loop, as analysed in *Analysis and Design of VCO-Based Phase-Domain
Sigma-Delta Modulators* (Sections II to IV).

The decoded phase adds the mean DAC code to the circular mean of the counter's
residues, atan2(ΣI, ΣQ), where I and Q come from the counter's snapshots at the
five quarter boundaries of each window. It therefore needs neither a trim nor
the CCO's gain, and the synchroniser's latency in whole CCO edges cancels. The
decoder subtracts the mean control-path delay of the analog blocks (0.655 ns)
as a constant.

.. list-table:: Blocks
   :header-rows: 1

   * - Block
     - Source
     - Function
   * - kimpad_bias
     - analog/kimpad_bias.spice
     - beta multiplier in weak inversion with an rppd resistor and a start-up path
   * - kimpad_core
     - analog/kimpad_core.spice, layout/kimpad_core.tcl
     - kimpad_gm and kimpad_cco, the one drawn cell (60.6 by 61.0 um)
   * - kimpad_gm
     - analog/kimpad_gm.spice
     - NMOS pair with rppd degeneration, mirrors folding into one control current
   * - kimpad_cco
     - analog/kimpad_cco.spice
     - five-stage current-starved ring
   * - kimpad_buffer
     - analog/kimpad_buffer.spice
     - inverter taper to the clock root
   * - kimpad_logic
     - logic/\*.sv, flow/
     - synchronisers, counters, sequencer, decimator and CORDIC decoder,
       placed and routed by the kit's stock OpenROAD flow

2 Pins
======

The analog blocks connect as in the conversion testbench (benches/conversion.sp).
The pins of the converter are listed below.

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Direction
     - Width
     - Description
   * - vdd, vss
     - supply
     - 1
     - 1.2 V nominal, 1.08 to 1.32 V
   * - inp, inn
     - analog input
     - 1
     - IF, 5 mV peak differential, 0.6 V common mode, 500 ohm source on each side
   * - clk_ref
     - input
     - 1
     - 37.44 MHz reference, duty cycle 50 +- 2 %, both edges used
   * - rst_n
     - input
     - 1
     - asynchronous reset, active low. Tick 0 of the IF phase reference starts
       on the second rising clk_ref edge after rst_n rises, so rst_n must be
       released clear of a rising clk_ref edge (the conversion testbench
       releases it on a falling edge).
   * - start
     - input
     - 1
     - rising edge requests a conversion. start is sampled on rising clk_ref
       edges, so it must stay high for more than one clk_ref period (26.7 ns)
       and low as long before the next request. A request during a conversion
       is held.
   * - phase
     - output
     - 17
     - decoded phase, LSB 360/2^17 deg, untrimmed
   * - code
     - output
     - 3
     - phase DAC code, 11.25 deg a step
   * - fnom
     - output
     - 11
     - CCO centre frequency, LSB 1.17 MHz, 100 to 1,000 MHz
   * - done
     - output
     - 1
     - phase, code and fnom are valid
   * - overrange
     - output
     - 1
     - the counter crossed its wrap at a window start
   * - busy
     - output
     - 1
     - a start request is held or a conversion runs
   * - miscount
     - output
     - 1
     - the conversion took other than 4N+1 snapshot samples
   * - quarter
     - output
     - 2
     - Gray quarter index, for testbenches

In the d_cosim testbenches the logic's pins are packed into kimpad_logic's three
vectors, as the README lists them.

3 Operation
===========

The IF phase is the delay of the differential IF's positive peak after the
reference edge that starts tick 0, the second rising clk_ref edge after rst_n
rises. A start request is synchronised to clk_ref and taken at the next frame
end. Window 0 starts at tick 4 with the counters released from their reset
values and code 4 (45 deg). Each window lasts 32 ticks (854.7 ns). A code step
is applied by stretching both halves of the window by half the step, so up and
down time stay equal. After 16 windows and a drain of 20 ticks the decoder runs,
and done rises 16.65 us after the start request in the conversion testbench at
tt (the clean-clone CI run of c515284, extracted core).

The CCO must run above about 46 MHz at every instant for a window's code to
reach the sequencer in time (scaled from a run at the synchronisers' earlier
depth, design note 1.18), and at most 800 MHz, the frequency the counters are
timed at.

4 Results
=========

The table below is generated by tools/datasheet_table.py (make datasheet) from
the values that signoff's runs wrote (spec/values.csv), and its column Run names
the run of each row. Most rows come from the clean-clone CI run of commit
c515284. The rows of the flow, the logic, the reset test, the phase noise and
the power come from signoff sim runs on the working trees of commits 67124af
and aef43f6 (the power bench as committed in aef43f6), after the synchronisers
were cut to seven flops and the clock trees were built from sg13g2_buf_4. The
conversion and model rows of c515284 ran the logic with thirteen-flop
synchronisers, and the logic bench read every word unchanged after the cut
(design note 1.18). Every row is listed at every corner it is specified at. The column Netlist says what was simulated: "extracted" is the
drawn core's C-only extraction with its fingers merged, beside the bias and
buffer schematics (the logic in d_cosim for a conversion); "schematic" is the
schematic core with the extracted wire loads; "model" is the Python model with
the block figures of the same run at that corner; "RTL" and "routed netlist" are
the logic. A limit of the project is set where the specification is silent,
so that every block holds its operating range at every corner. A row marked "goal"
gates nothing.

.. include:: datasheet_results.rst

The corners are tt (1.20 V, 27 C), ss_cold (ss, 1.08 V, -40 C, slow passives)
and ff_hot (ff, 1.32 V, 85 C, fast passives). The six crossings that CI does not
run, the mismatch sweep of 20 samples at three corners and the saturation
margins are in the crossing and mismatch report (doc/crossings.rst), with the
tables from make crossings, make crossings-conversion and make mismatch at commit
02ca463 and make headroom at commit 7514f6e. The model's rounding sweep over
F_NOM is in the rounding report (doc/rounding_sweep.rst, make rounding-sweep).

5 Curves
========

The plots below are made by tools/datasheet_plots.py (make datasheet-plots) from
the same run as the results table, and each names its run and netlist in its
last line. The decoded phase follows the input over the whole range. The model's
curve is the mean of 128 seeded 16-window conversions a phase at the tt block
figures, and each transistor point is one conversion with noise record 1.

.. image:: plot_transfer.png

The error against the input phase shows the model's residual at the ends of the
range (design note 6.5) beside the transistor conversions.

.. image:: plot_error.png

The CCO frequency against a static differential input is swept from -6 to
+6 mV on the extracted core at the three corners (benches/cco_sweep.sp on that
run's netlists).

.. image:: plot_tuning.png

The model's resolution in 500 Hz falls with the oversampling ratio, against the
specification's 100 mdeg limit and its 50 mdeg goal. The model holds at most 1,024
windows a conversion, so the curve ends there.

.. image:: plot_resolution.png

F_NOM and the tuning range at -5 and +5 mV over the corners and over 20
mismatch samples a corner (make mismatch at commit 02ca463) show the spread
that the centre-frequency trim of the next core must take up.

.. image:: plot_fnom.png

5.1 Phase noise
---------------

The CCO's phase noise at 1.17 MHz offset is a .noise estimate
(benches/phase_noise.sp). The noise that reaches the ring's control node at the
DC operating point is referred to the input, turned into frequency noise through
the static tuning gain, and given as L = S_f / (2 df^2). A .noise at a DC
operating point cannot see the ring's own switching noise, so an
order-of-magnitude term for it from the ring-oscillator formula of Hajimiri,
Limotyrakis and Lee is printed beside it. The CCO's phase noise would reach the
decoded phase only above -65 dBc/Hz (*Analysis and Design of VCO-Based
Phase-Domain Sigma-Delta Modulators*, Section III, equation 16), so the row is a
goal and gates nothing.

.. image:: plot_phase_noise.png

6 Power
=======

Power is measured on transistors at tt, 1.2 V and 27 C by the power bench
(benches/power.py), in parallel runs. The analog blocks run for one IF period
with the extracted core, each on its own supply. The CCO-domain cells of the
routed netlist, clock tree included, run as the kit's cell subcircuits for 64
CCO cycles at the analog run's mean frequency, across a quarter boundary. The
reference-domain cells run each cycle type of a conversion from the flop states
that an Icarus run of the routed netlist recorded, and each type is weighted by
its count in one conversion. The table gives the signoff sim run on the working
tree of commit 67124af.

.. list-table:: Power at tt, 1.2 V, 27 C (transistors)
   :header-rows: 1

   * - Part
     - Power
     - Note
   * - Bias
     - 0.034 mW
     - schematic
   * - gm-stage and CCO
     - 0.334 mW
     - extracted core
   * - Buffer
     - 0.142 mW
     - schematic, 90 fF clock root
   * - CCO-domain logic
     - 2.658 mW
     - 6.57 pJ a CCO cycle at 404.9 MHz, 541 cells, 132 flops
   * - Reference-domain logic
     - 0.648 mW
     - 15 to 25 pJ a clk_ref cycle by type, 3,417 cells
   * - Total
     - 3.817 mW
     - limit 2.0 mW, not met

The CCO domain sets the total. Both CCO edges are counted, each by a redundant
counter timed at 800 MHz behind seven-flop synchronisers, so 132 flops and
their clock tree run at the CCO rate. Cutting the synchronisers from thirteen
flops and building the clock trees from sg13g2_buf_4 took it from 12.8 to
6.6 pJ a cycle (design notes 1.18 to 1.21). About half of those flops need not
see every edge, because the counter's upper bits step at most once in three
edges and the snapshot and ready change only at a boundary. Clock gates on
them and on the reference domain's datapath groups are the next attempt at the
limit (design review E1 and E2).

7 Layout
========

The core is drawn by layout/kimpad_core.tcl from the kit's device generators
and measures 60.6 by 61.0 um. The input pair is a common-centroid ABBA quad with
dummies, the mirrors are interdigitated, and the degeneration resistor is split
into matched segments. It passes the kit's DRC deck with no error and matches
its schematic in LVS (signoff/core.toml, SIGNOFF PASS in CI). The extracted
wiring puts 29.0 fF on ictrl and 8.2 fF on vbn.

.. image:: kimpad_core_layout.png
   :width: 60%

The logic is placed and routed by the stock OpenROAD flow of the kit on
sg13g2_stdcell, with clk_cco timed at 800 MHz and clk_ref at 37.44 MHz on the
slow and fast libraries with a 5% derate.

8 Open items
============

Every row that is not met, and every project item still open, stands in
signoff/pending with its best figure and its next attempt, and CI prints that
list. The specification's power row and two of the project's own rows are not
met after the attempts that the design notes record.

.. list-table:: Rows not met
   :header-rows: 1

   * - Row
     - Best figure
     - Limit
     - Why it is not met
   * - Total power at tt
     - 3.82 mW, signoff sim on the working tree of aef43f6
     - at most 2.0 mW
     - The CCO domain takes 2.66 mW, and every one of its 132 flops is
       clocked at the CCO rate (design notes 1.18 to 1.21). Clock gates are
       the next attempt (design review E1 and E2).
   * - Tuning gain at ss, 85 C, 1.08 V (crossing)
     - 14.00 MHz/mV, extracted, make crossings at 02ca463
     - at least 16 MHz/mV
     - Seven sizings held the ratio of the fast cold to the slow hot gain at
       2.44 to 2.58 against the 2.5 that 16 to 40 MHz/mV allows (design note
       2.15).
   * - Lowest CCO frequency at 5 mV, mean minus 3 sigma at tt
     - 90.5 MHz, extracted, CI run of c515284
     - at least 100 MHz
     - F_NOM's spread is K_VCO times the input-referred offset; three sizings
       did not bring it in (design notes 2.11 and 2.16).

The next core feeds the control current into a current-fed ring behind the
level-restoring buffer, degenerates the pair so that its transconductance
follows the resistor, and centres F_NOM with a current trim set once from the
fnom readout. The tuning gain at the slow hot crossing, the F_NOM spread under
mismatch, the tails' saturation margin of 44.4 mV at ss_cold with the fast
passives (against 50 mV), the starving devices' margin and the buffer's current
wait for it. The decoder's residual at the ends of the input range (up to
+0.22 deg at 0.75 deg in the model, design note 6.5) and the mean phase over
noise records at ff_hot (-0.052 deg against +-0.05 deg, design note 4.9) are
open as well.
