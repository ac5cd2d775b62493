===================
kimpad design notes
===================

kimpad's blocks were built in passes, and each pass was judged by the benches of
the sign-off configuration on the schematic. A failure met on the way is kept
here with its cause and its fix. The figures come from schematic runs, either a
design run of one block outside CI or the bench that the note names, unless a
note says that it used the extracted core.

1 Logic
=======

1.1 Sign of the quadrature count
--------------------------------

Q first took its sign from a Gray-code parity on a binary quarter counter, which
gives the wrong pattern. The error was found by reading the code before the first
run. Q now subtracts the counts of quarters 1 and 2, as the pattern + - - +
requires.

1.2 Snapshot taken from the counter output
------------------------------------------

The snapshot register first loaded the counter's present value. At each quarter
boundary that adds one count of the old direction, so P read 4 counts low and the
decoded phase moved by about 0.17 deg in the self-checking test. The snapshot now
loads the counter's next value, so each quarter holds exactly the CCO edges
between its two boundaries.

1.3 Counter release one edge early
----------------------------------

A counter clear released one CCO edge ahead of the quarter index counted once in
the old direction, which could leave x0 at 511 (code 3) instead of 512. The clear
now passes a three-flop chain of the same depth as the quarter synchroniser, the
counter waits in an up-direction state, and the carry prediction sees the held
counter on the last cleared edge.

1.4 Library name from vlnggen
-----------------------------

ngspice's vlnggen script names its library after a ``*.v`` argument. With only
SystemVerilog sources it writes a file called ``.so``. The Makefile runs it in an
empty folder and renames the result.

1.5 Comment read as a pragma
----------------------------

A comment that began with the word "Verilator's" was read by Verilator as a
pragma (BADVLTPRAGMA). The comment was rephrased.

1.6 Table parameter in Icarus
-----------------------------

Icarus has no unpacked-array parameters, so the arctangent table of the CORDIC
is written as a function.

1.7 Module name shared with the analog core
-------------------------------------------

The logic's named-port module was first called kimpad_core, the name of the
analog gm-stage and CCO subcircuit. A synthesised netlist of the logic would
then clash with the analog netlist in one deck. The module is now
kimpad_converter.

1.8 F_NOM readout blind above 598.5 MHz
---------------------------------------

The first readout held 10 bits with an LSB of F_IN/2 from the cycle count P of
every window, so it read 1023 at 600, 650 and 750 MHz, and a stretched window
lengthened P by up to half a tick (0.4%). It now sums quarters 0 and 2 of every
window, the two quarters that a code step never stretches. With both CCO edges
counted that sum is F_VCO/F_IN per window, and the word is its mean over the
conversion: 11 bits with an LSB of F_IN (1.17 MHz), up to 2,395 MHz. The FM's
fundamental cancels between the two quarters, which lie half a window apart.

1.9 Quadrature count of stretched windows
-----------------------------------------

A window stretched by a code step d lengthens quarters 1 and 3 by d/2 tick each.
With e = d x 5.625 deg and theta the input phase less the window's effective
DAC phase, the signal parts are I = 2(1 + cos e) K sin(theta) and
Q = 2 K cos(theta)(1 + sin e + cos e) - I sin e/(1 + cos e), so Q carried about
4.8% more gain than I for a step of one and a share of I. That biased the
decoded phase by -0.02 to -0.08 deg. Each window's Q now gets
B(d)(I - Q)/1024 added, with B(d) = round(1024 sin e/(1 + sin e + cos e)), which
gives it the gain of I exactly for a sinusoidal FM (B is -571 to 270 for steps
of -7 to 7). On a whole-count plan with stretched windows the rounding of this
weight by up to half a count a window put the decoded word 0.052 deg from the
real-valued formula, so the logic bench holds the 0.05 deg case to a plan
without stretched windows and the stretched plans to a limit worked out from
that rounding.

1.10 Size of the decoder and the second counter path
----------------------------------------------------

A Yosys synthesis with abc on the typical library, hierarchy kept, gave 2,668
cells before these changes and 2,658 after. The CORDIC now shares one shifter
and one adder between x and y, with z on its own adder (decoder 1,531 to 1,155
cells), and the sum of I is the unwrapped last sample less the first. The
decimator grew from 818 to 1,050 cells for the stretch weight and the second
snapshot, and the CCO domain from 102 to 190 cells for the falling-edge path,
so the flops rose from 307 to 420 and the area from 39,834 to 44,092 um2. A
CORDIC with one adder for x, y and z took three ticks a rotation and made done
1.65 us late, which every transistor conversion would have simulated. z kept
its own adder, and a rotation takes two ticks.

1.11 Both edges and the test plans
----------------------------------

With both CCO edges counted, a quarter boundary at a half-cycle phase falls
exactly on a falling edge, so the logic bench's whole-count plans put every
boundary a quarter cycle from any edge and check the closest approach. The old
plan that steps the code through -7 to +7 used 180 cycles a quarter, which with
both edges is more than the 511 counts that a 10-bit difference holds. Its base
is now 120 cycles.

1.12 Output vector wider than 32 bits
-------------------------------------

The first top of the repaired logic carried all 37 outputs in one vector. The
shim that vlnggen builds for d_cosim sets each bit with an int shift, so bits
32 to 36 wrapped onto bits 0 to 4: in the conversion bench the phase word's top
five bits read back as fnom's low five, while the lower twelve phase bits
agreed with the counts rebuilt from the wave. The top now has a 32-bit word
vector and a 5-bit status vector. Verilator lists the narrower port first, so
a d_cosim output list begins with the status pins, and the smoke deck's test
checks the quarter pins' boundaries and the F_NOM word through both vectors.

1.13 Enum assignment refused by Icarus
--------------------------------------

Icarus 13 refused the decoder's state update from a conditional expression
with "This assignment requires an explicit cast", since an enum variable takes
an arbitrary expression only through a cast (IEEE 1800-2017, Section 6.19.3).
The line now casts to state_t. An if and else would have sent an unknown x to
NORMALIZE silently, while the cast keeps it visible to the reset test.

1.14 Counter timing at 800 MHz
------------------------------

The split counter missed 800 MHz on the slow library (OpenSTA WNS -1.07 ns on a
plain Yosys netlist, -0.51 ns after the flow's floorplan repair), because the
upper seven bits were a one-cycle incrementer and the snapshot loaded the
combinational next count. Only about 0.6 ns of logic fits between clock-to-Q
and setup there, and ABC, which is told the whole 1,250 ps is available, keeps
ripple chains. Four attempts were timed on the routed netlist of the stock
flow (python3 flow/run_flow.py, worst setup slack at the slow corner with the
5% derate):

.. list-table:: Counter attempts at 800 MHz (stock flow, slow corner, routed)
   :header-rows: 1

   * - Attempt
     - Change
     - Setup slack
   * - 1
     - Two-bit full-rate stage, carry decoded from registers one edge early,
       snapshot from the registered count
     - -0.49 ns, on the 8-bit increment of the upper bits
   * - 2
     - Three-bit low stage running 0 to 6, high+1 and high-1 precomputed in
       registers, crossing bound corrected (note 1.16)
     - -0.38 ns, on the high-1 decrementer, built as a ripple chain
   * - 3
     - Low stage 0 to 7, so the upper bits step at most once in three edges,
       and their toggle masks registered in two steps
     - +0.0096 ns
   * - 4
     - Carry and borrow decoded from the present low value and direction,
       clock-tree buffer distance 50 um (note 1.17)
     - +0.1066 ns

The counter now holds a redundant count, 4 high + low - 3 modulo 1024. low runs
from 0 to 7, and reaching either end schedules a carry or borrow that moves four
counts into high on the next edge. The snapshot stores high and low as they
are, and the binary count is formed after the snapshot register on the crossing
into clk_ref, where it is held for a whole quarter. The logic bench
(python3 tests/logic/logic_bench.py) printed the same 280 checks with no
failure before and after, and every phase, code and fnom word was unchanged.
The overrange flag of five cases sets one or two reference ticks later in the
middle of a conversion, with the same value at done.

1.15 Synchroniser depth
-----------------------

The quarter index entered each counter path through two flops before logic.
The MTBF of one path is exp(t_r/tau) / (T_w f_clk f_data) with tau = 248 ps
(sg13g2_dfrbpq_1 at ss_cold, transistor runs), f_clk = 800 MHz, the highest
CCO frequency the counter is timed at, f_data = 4.68 MHz (four index changes
a window of 32 ticks), T_w = 0.13 ns (setup plus hold of the slow Liberty,
taken as an upper bound of the aperture) and t_r = (n - 1) t_stage for n flops
ahead of logic, where t_stage = 1.25 - 0.32 - 0.19 = 0.74 ns (slow Liberty
clock-to-Q with the 1.05 derate, and setup). The two paths fail independently.

.. list-table:: MTBF of the index synchronisers at 800 MHz and tau = 248 ps
   :header-rows: 1

   * - Flops ahead of logic
     - One path
     - Both paths
   * - 2
     - 41 us
     - 20 us
   * - 12
     - 3.7e8 s
     - 5.8 years
   * - 13
     - 7.2e9 s
     - 114 years

Thirteen flops are the least that give ten years, and each path's reset
synchroniser and counter release chain have the same depth, so the first count
still lands on the edge of the first quarter boundary. The ready flags into
clk_ref keep two flops (t_stage = 26.2 ns, about 3e41 s). The pairing of
ss_cold's tau with 800 MHz, the counter's timing bound, is the worst case, but
not one the ring reaches: at ss_cold the fastest of 20 mismatch samples at
5 mV runs below 500 MHz (mean plus 3 sigma 499 MHz, doc/mismatch_table.rst),
where seven flops would give 235 years. The deeper chain has two costs. The
index now takes 15.5 CCO edges to reach the snapshot, so a window's code
reaches the sequencer by tick 10 only above about 75 MHz. The logic bench's
machinery run by hand with a 16-window tone decoded like the model at 75 MHz
and 1.3 deg off at 72 and 70 MHz, against 25 MHz for two flops, which leaves
one tick of margin at the specified 100 MHz. About 90 more flops run on the
CCO clocks, which the power bench will see.

1.16 Crossing bound into clk_ref
--------------------------------

Bounding the clk_cco to clk_ref crossing to one CCO period made the
decimator's snapshot adder miss by 1.99 ns, since that adder sits between the
snapshot registers and the sample register. The snapshot is sampled at least
two reference edges after its ready flag, so that direction is bounded to one
reference period. The clk_ref to clk_cco direction keeps one CCO period, so
both index bits reach their first flops within one edge, and neither
direction has a hold check.

1.17 Clock root over its fanout limit
-------------------------------------

With CTS_BUF_DISTANCE at 100 um the clock root drove 16 buffers against the
Liberty's fanout limit of 8. At 50 um the tree has no fanout, slew or
capacitance violation.

1.18 Synchronisers cut to seven flops
-------------------------------------

The thirteen-flop chains of note 1.15 put 190 flops on clk_cco. Each corner is
now paired with its own tau and the highest CCO frequency it reaches, mean plus
3 sigma over the 20 mismatch samples of doc/mismatch_table.rst, with
t_stage = 1/f - 0.51 ns and the other terms of note 1.15.

.. list-table:: MTBF of both index synchronisers at each corner's highest frequency
   :header-rows: 1

   * - Corner
     - tau
     - Highest frequency
     - Six flops
     - Seven flops
   * - ss_cold
     - 248 ps
     - 499.2 MHz
     - 0.62 years
     - 255 years
   * - tt
     - 58 ps
     - 708.9 MHz
     - 1.9e20 years
     - 1.1e27 years
   * - ff_hot
     - 31 ps
     - 964.2 MHz
     - 2.3e23 years
     - 5.5e30 years

Seven flops are the least that give ten years at every corner. The counter
release chain keeps the index chain's depth. The reset-release synchroniser of
each CCO path is two flops, because every flop it releases holds its reset value
until the quarter index first moves, at least two reference periods after rst_n
rises. The flops on clk_cco fell from 190 to 132. The logic bench printed the
same 280 checks with no failure, and every phase, code and fnom word and its
time were unchanged. In five cases the overrange flag now sets one reference
tick earlier in mid-conversion, with the same value at done, because the
snapshot reaches the decimator one tick sooner. The flow closed at 800 MHz with
+0.109 ns of setup and +0.086 ns of hold slack. The index now reaches the
snapshot 9.5 CCO edges after a boundary against 15.5, so the lowest CCO
frequency at which a window's code arrives by tick 10 scales from about 75 MHz
to about 46 MHz. That figure is scaled, not run.

1.19 Clock tree built from sg13g2_buf_16
----------------------------------------

The routed netlist held 143 sg13g2_buf_16 cells, every one of them in a clock
tree (43 on clk_cco, 100 on clk_ref). With no buffer list, CTS builds every
level from the largest buffer, whose 17 fF of input capacitance and internal
energy made the clock tree about 2.5 times the flops' own power at the CCO rate
(OpenSTA report_power at tt, relative only). Cutting 58 flops did not lower it,
because CTS added ten more buffers. CTS_BUF_LIST is now sg13g2_buf_4, and the
clock-tree power of clk_cco at 405 MHz fell from 4.19 to 1.40 mW by the same
estimate, with no slew, capacitance or fanout violation. Setup and hold slack
read +0.115 and +0.061 ns.

1.20 Shared falling-edge inverter
---------------------------------

The flow clocks each falling-edge flop through an inverter of its own (66 on
clk_cco after note 1.18). A dont_touch inverter stopped CTS, which must
reconnect its input (ODB-0370). A sg13g2_buf_4 behind it made CTS take the
inverted net as already buffered (CTS-0105), leaving 66 flops on one buffer. A
sg13g2_buf_2 behind it passed, but the two trees then needed more buffers and
dummy loads than the inverters they replaced, the estimate did not fall, and
setup slack dropped to +0.019 ns. The per-flop inverters stay.

1.21 Clock gate on the snapshot
-------------------------------

Two sg13g2_lgcp_1 gates on each path's snapshot and ready flops (one gate for
all twelve broke the fanout limit of 8 on the falling path, where CTS builds no
tree under the gate) closed timing with +0.128 and +0.080 ns and left the logic
bench's records byte-identical, for about 0.9 pJ a CCO cycle less by the
Liberty estimate. The reset test's routed netlist then finished with final
words other than the RTL's in all three cases. The gates were left out. Two
gates added by hand to a routed netlist, with the enable on load, agree with
the RTL in all three cases (design review E5), so the defect was in this
attempt's own RTL or netlist, not in the simulator's cell models.

1.22 Fanout violation read as a pass
------------------------------------

flow/flow_report.py reads slack, clock and routing violations only. A trial of
note 1.20 with one buffer driving 66 flops was reported as a pass, although
both corner reports listed the fanout violation.

2 gm-stage and CCO
==================

2.1 Ring held at its balanced point
-----------------------------------

At ss_cold the ring sat at its symmetric operating point for about 36 ns before
it oscillated. The tuning bench starts the ring from ``.ic v(cco_out)=0``, and
the conversion bench reaches the ring through the supply ramp.

2.2 Crowbar current of dummy tap loads
--------------------------------------

Dummy inverters on the four inner taps, meant to balance the ring, drew about
10 uA each through the slow starved edges. They were first turned into MOS
capacitor loads and then removed, because an unequal tap load only moves the
duty cycle of one tap, which edge counting does not see.

2.3 Pair out of saturation
--------------------------

With an NMOS diode at ictrl, the output node sat near 0.45 V, below the source
of the input pair at ff_hot with 0.65 V common mode. The CCO input became a PMOS
diode and the gm-stage sinks its signal current from it.

2.4 Signal current lost in the output conductance
-------------------------------------------------

The output conductance of the folded stage (about 0.055 mS) was comparable to
that of the CCO input diode (about 0.09 mS), so about 40% of the signal current
was lost and K_VCO came out near half its aim. A wider pair with lower
degeneration recovered part of it. K_VCO remains near 25 MHz/mV at tt against an
aim of 30, which is inside the specification's limit of 16.

2.5 Offset of the fold over corners
-----------------------------------

A PMOS load at L = 0.5 um against a CCO diode at L = 0.13 um gave a standing
offset of -1.2 to +2.5 uA over the corners, so F_NOM ran from 125 to 660 MHz.
The load now runs at the current density and length of the CCO diode, so the
two drains track.

2.6 F_NOM collapse at ss_cold
-----------------------------

A CCO diode at L = 0.3 um mirrored into starving devices at L = 0.13 um gave
0.36 times the typical F_NOM at ss_cold. The diode and the starving devices now
have the same length.

2.7 Tail margin at ss_cold
--------------------------

The tails had -12 mV of saturation margin at ss_cold with 0.55 V common mode.
They were widened to run near weak inversion.

2.8 AC analysis of a ring
-------------------------

An AC analysis at the ring's balanced operating point puts the starving devices
in triode and gives wrong delays. The delay is taken from the tuning transient
only.

2.9 Control-path delay of 1.3 ns
--------------------------------

The first cut delayed the frequency by 1.3 ns after the input, which is 0.55 deg
of decoded phase. The causes were the gate area of long control mirrors on ictrl
and vbn, the drain of the wide input pair on ictrl, and the pair's gate
capacitance against the 500 ohm source. The control mirrors moved to L = 0.13 um,
the pair became smaller and shorter, and the NMOS bias copy runs at twice the
diode current. The delay is now about 0.5 ns at tt.

2.10 Delay against tuning gain
------------------------------

More standing current at the CCO diode shortens the control pole, but every
microampere needs more gm-stage current, whose drain capacitance and output
conductance divide the signal current with the diode. Raising the diode current
1.5 times barely moved the delay. A PMOS cascode on the fold, or a fully mirrored
output, are the options left open.

2.11 F_NOM spread from mismatch
-------------------------------

Ten mismatch samples at tt spread F_NOM with a sigma of about 63 MHz (319 to 502
MHz), against about 9% planned. The pair offset and the mismatch of the fold
mirror, which carries 20 times the diode current, both land on the 6 uA standing
current of the CCO diode. K_VCO spread little (sigma 0.8 MHz/mV). Note 2.16 follows it up.

2.12 Long pair and long fold in the control path
------------------------------------------------

A gm-stage with 25 uA per side, a pair of 48/1.5 um and a fold of 1.5/0.5 um
units raised the share of signal current that reaches the CCO diode to about
90%, but delayed the frequency by 1.27 ns at tt (design run, 1.7 us tuning
deck, schematic). The pair's channel charge in series with the 500 ohm source cost 0.49 ns
against a 0.25 um pair, and a high-impedance ictrl made each femtofarad there
cost 9 ps instead of 4 ps. The pair stays short (L = 0.35 um) and the fold stays
at the density and length of the CCO diode, so ictrl keeps a low impedance.

2.13 Centre frequency set by the sink alone
-------------------------------------------

With a long fold the standing current of the CCO diode came from xnref alone,
and F_NOM ran from 273 MHz (ss_cold) to 643 MHz (ff_hot), beyond 590 MHz. The
tuning gain fell to 12.5 MHz/mV at ss, 85 C, 1.08 V (design runs). The fold
at the diode's density carries a systematic part that tracks the ring over the
corners, so it was kept and drawn as unit devices instead.

2.14 Tail margin at ss_cold
---------------------------

The tails kept 17 mV of saturation margin at ss_cold with 0.55 V common mode,
and the reference xnb sat at 0.353 V. The reference and the tails now use the
same 4 um fingers at L = 0.5 um and a ratio of 10, near weak inversion. The
tails keep 52 mV at ss_cold and 60 mV at ss, 85 C, 1.08 V, both at 0.55 V
common mode (operating-point deck of the design runs).

2.15 Tuning gain at the slow hot crossing
-----------------------------------------

K_VCO read 15.62 MHz/mV at ss, 85 C, 1.08 V, below the specification's limit
of 16. A wider pair (64/0.35 um) with 155 ohm of degeneration raised it to
16.23 MHz/mV there (tuning bench, schematic with its first wire-load estimates
of 0.5 to 3 fF a net). Over seven sizings the ratio of
K_VCO at ff, -40 C, 1.32 V to that at ss, 85 C, 1.08 V stayed between 2.44 and
2.58, wider than the 2.5 that 16 to 40 MHz/mV allows, so the fast cold crossing
reads 41.8 MHz/mV. This is open.

2.16 F_NOM spread by device group
---------------------------------

With one device group at a time left with mismatch (nine samples at tt, 160 ns
runs), the pair gave a sigma of 33 MHz, the control mirrors xpctl, xpbn and
xnbn 23 MHz, the fold 18 MHz, and the sink chain and the ring 7 to 8 MHz each.
F_NOM spread is K_VCO times the input-referred offset, so a larger pair is the
main lever, and its drain capacitance on ictrl and its channel charge both add
control-path delay. The fold is drawn as eight units per side and the sink
chain at twice the length.

2.17 Starving devices in a switching ring
-----------------------------------------

At the DC balanced point of the ring the starving devices sit in triode, so the
operating-point margins of the ring are not meaningful. In a transient at tt the
starving devices xps and xns run at -18 to 0 mV of margin (median) while they
carry more than half of their peak current, because the inverter devices are
small. Widening the inverter devices would load the taps and move F_NOM, so
this is open.

2.18 Tail margin at the fast-resistor cold crossing
---------------------------------------------------

make headroom (benches/headroom.sp, schematic core, run on the working tree of
commit 1ac525e with the bench added, build/headroom) reads the saturation
margin of every device that must stay saturated at 0.55, 0.6 and 0.65 V of
common mode with -5 and +5 mV across the input, at the three CI corners and the
six crossings. Every device keeps at least 51.5 mV except the tails xt1 and xt2 at ss,
-40 C, 1.08 V with the fast passives (ss_cold_rfast), which keeps 44.7 mV at
0.55 V of common mode, where the pair's threshold is highest and its source
sits lowest. The tails carry only the common-mode current, and the degeneration
sets the differential gain. A tuning run at that crossing and 0.55 V (signoff
sim of the tuning bench with vcm=0.55, extracted core) read K_VCO 18.23 MHz/mV,
F_NOM 265.5 MHz and HD3 -51.5 dB, against 18.06 MHz/mV, 266.3 MHz and -51.6 dB
at 0.6 V, so the lower margin moves no row. A wider tail would lower its vdsat
only slowly near weak inversion and needs a new drawing and extraction, so the
device runs with 44.7 mV there, and the figure stands in signoff/pending.
Diode-connected devices are left out of the check, since with vds = vgs they
cannot leave saturation; the ring's devices and the bias's start-up devices
switch and are left out too (note 2.17). With the bias and CCO diode of note
3.14 the same target read 44.4 mV there and at least 51.2 mV everywhere else
(commit 02ca463). That deck printed only the worst device, so xt2 went
unnamed. With one line a device and the extracted wire loads on the schematic
(note 5.12), make headroom reads 44.4 mV for xt1 and 44.5 mV for xt2 at
ss_cold_rfast, at least 51.2 mV for the tails elsewhere (ss_cold) and at least
68.7 mV for every other listed device (xm2 at ss_hot).

3 Bias and buffer
=================

3.1 Width scaling of wide fingers
---------------------------------

A PMOS drawn as one 100 um finger gave 2.7 nA where ten 10 um fingers gave
1.24 uA at the same bias. Every matched device uses fingers of 5 um or less with
equal finger width.

3.2 NMOS weak-inversion core without headroom
---------------------------------------------

The low threshold of the lv NMOS left a weak-inversion NMOS diode at a Vgs of
0.13 V (0.03 V at ff_hot), with no saturation margin for its mirror. The
weak-inversion pair of the beta multiplier is PMOS (Vsg 0.26 to 0.36 V) and the
NMOS mirror runs in moderate inversion at L = 8 um.

3.3 Output conductance of weak-inversion NMOS
---------------------------------------------

Weak-inversion lv NMOS at L = 1 to 4 um changed current by 25 to 50% between
Vds of 0.13 and 0.6 V. The output mirrors run in moderate inversion with long
devices; ib_cco still moves about 5% over 0.3 to 0.8 V.

3.4 Effective ratio of the beta multiplier
------------------------------------------

The measured I·R equals Vt·ln(10.4) instead of Vt·ln(8), mostly from the Vds
difference of the two NMOS mirror devices. It holds within 1.5% over corners and
was taken into the value of R.

3.5 Buffer edges at ss_cold
---------------------------

The first driver (8/4 um) rose in 134 ps at ss_cold. It was widened to 14/6 um
for 97 ps, which costs current (about 84 uA at tt).

3.6 Centre frequency at the edges of its range
----------------------------------------------

With a PTAT ib_cco (-32% at ss_cold, +35% at ff_hot) and the CCO's own loss of
frequency per microampere when cold, F_NOM sat at 250.8 MHz at ss_cold and
570.7 MHz at ff_hot, on the edges of 250 to 590 MHz.

3.7 Voltage-over-resistor ib_cco
--------------------------------

ib_cco now comes from a weak-inversion NMOS voltage held across a second rppd by
a small loop, so it rises at ss and cold and falls at ff and hot, against the
CCO's own trend. The spread of F_NOM over the corners and crossings fell from
0.48 to 1.60 of its tt value to 0.64 to 1.39 (startup bench, 0.1 us ramp). The
rest of the spread sits in the CCO, whose frequency follows ib_cco only to the
power 0.2 to 0.4, because the fold of the gm-stage sets much of the standing
current at the CCO diode. F_NOM at ss_cold is 252 MHz, 2 MHz inside its range.

3.8 Ringing of the ib_cco loop
------------------------------

Without compensation the ib_cco loop overshot by about 40% and rang at ss_cold,
because the pole at the second resistor lies near the loop's unity-gain
frequency. A 1.3 pF MIM capacitor across the weak-inversion device keeps the
overshoot under 25% at ss_cold and under 2% at tt and ff_hot.

3.9 False stall of a ring fed from ideal sources
------------------------------------------------

A scratch deck that fed the CCO from an ideal current and ramped the supply
without any disturbance never oscillated at ff_hot, because the ring stayed at
its symmetric DC point. A 1 ns current kick started it. The benches feed the CCO
from the real bias through a supply ramp.

3.10 Start-up fault not seen by the benches
-------------------------------------------

With the start-up pull-up disabled (its gate on vdd), the bias still reached its
operating point on both supply ramps at tt, ss_cold and ff_hot, so the planted
fault of that kind was first listed as a miss. Leakage did not start it. The
supply ramp itself pulls the bias out of its zero-current state, so a ramp
cannot show whether the start-up circuit works. With the fault, the bias settled
3.2 us after the 0.1 us ramp and 2.5 us after the 10 us ramp at ss_cold. The
startup bench now has a third case (zero_start = 1) that holds the bias nodes
at their zero-current values for the initial operating point and releases them
with the supply already at vdd. From that state the faulty bias still carried
under 1 nA of ib_gm at the end of the 5.5 us run at tt and ss_cold, and the
startup_zero row catches it. At ff_hot leakage started it in 2.83 us. The intact
bias settles from the same state in 0.74 us at tt, 1.13 us at ss_cold and
1.01 us at ff_hot. cco_out is held low in that initial state as well, because
at ff, -40 C, 1.32 V the ring otherwise stayed at its balanced point after the
bias had settled.

3.11 Start-up window shorter than its limit
-------------------------------------------

The startup deck first stopped 3 us after the ramp, so settle_us could never
read above its 5 us limit, and it watched ib_gm alone while ib_cco settles
later. The run now ends 5.5 us after the supply reaches 95%, and settle_us is
the later of the two currents. On the 0.1 us ramp at ss_cold it reads 1.30 us.

3.12 Phase margin of the ib_cco loop
------------------------------------

The ib_cco loop, broken at the gate of xn8 and measured with Tian's two
injections, had 48.9 deg of phase margin at ss_cold and 57.2 deg at ff, -40 C,
1.32 V (bias_loop bench). The Miller capacitor xc1 feeds the signal forward past
xn7, which places a right-half-plane zero a few times above the crossover. A
1 um by 100 um rppd (xr3) in series with xc1 moves the zero into the left
half-plane. The following table gives the margin, the unity-gain frequency and
the overshoot of ib_cco after a 25 nA step into vx, before and after xr3.

.. list-table:: ib_cco loop before and after the nulling resistor (bias_loop bench, schematic)
   :header-rows: 1

   * - Corner
     - Margin before
     - Margin after
     - Unity gain
     - Overshoot before
     - Overshoot after
   * - tt
     - 64.4 deg
     - 77.1 deg
     - 1.07 MHz
     - 0.81%
     - 0.002%
   * - ss_cold
     - 48.9 deg
     - 70.3 deg
     - 1.42 MHz
     - 17.3%
     - 0.54%
   * - ff_hot
     - 76.2 deg
     - 83.1 deg
     - 0.74 MHz
     - 0.0002%
     - 0.001%
   * - ss, 85 C, 1.08 V
     - 69.4 deg
     - 79.9 deg
     - 0.73 MHz
     - 0%
     - 0.0005%
   * - ff, -40 C, 1.32 V
     - 57.2 deg
     - 73.2 deg
     - 1.69 MHz
     - 7.4%
     - 0.03%
   * - ff, 85 C, 1.08 V
     - 76.2 deg
     - 82.9 deg
     - 0.71 MHz
     - 0%
     - 0.001%

A 150 um resistor gave 79.7 deg at ss_cold but settled more slowly (573 ns
against 542 ns at ff_hot), so 100 um was kept.

3.13 Buffer edges behind the real ring
--------------------------------------

Driven by the CCO itself rather than an ideal 400 ps pulse, the buffer's edges
into 90 fF exceeded 100 ps where the ring is slowest. At ss_cold and -5 mV
(171.6 MHz) the clock rose in 104.2 ps and fell in 102.1 ps, and at ss, 85 C,
1.08 V in 111.4 and 107.4 ps. The starved ring's slow edge passes through the
minimum first stage, and the taper behind it was steep. The second stage went
from 4.5/2 um to 8/3.5 um and the driver from 14/6 um to 26/12 um. The edges
are now 90.9 and 84.0 ps at ss_cold and 95.3 and 86.9 ps at ss, 85 C, 1.08 V,
both at -5 mV (buffer bench). The buffer draws 84 to 160 uA at tt between the
two ends of the tuning range.

3.14 Centre frequency below its range on the extracted core
-----------------------------------------------------------

With every converter row on the extracted core (note 5.10), the clean-clone CI
run of commit 76ebcda failed the project row startup_cco: the CCO at rest ran
at 226.4 MHz at ss_cold after the 0.1 us ramp, below the 250 MHz of the plan's
range, while ff_hot read 513.0 MHz against 590. The drawn ring taps and ictrl
carry more capacitance than the schematic's estimates. The ring's standing
current follows ib_cco through xnref, so the bias's output xn9 grew, the only
change outside the drawn core. With nine units in place of eight (ib_cco up by
12%) the startup bench read 239.5 MHz at ss_cold and 518.1 MHz at ff_hot (10 us
ramp), since F_NOM moves with about 0.4 of the current's change at ss_cold and
0.09 at ff_hot. With eleven units it reads 270.8 MHz at ss_cold and 536.9 MHz
at ff_hot, near the geometric centre of 250 to 590 MHz. At ss_cold the tuning
bench then reads K_VCO 17.06 MHz/mV (17.24 before), F_NOM 271.8 MHz, fmin 186.2
MHz (145.9 before) and 13.99 MHz/mV at 85 C (14.06 before), and the ib_cco loop
keeps 67.5 deg of phase margin (70.3 before). All of these are signoff sim runs
of one bench at one corner on the extracted core. A run of make headroom with
eleven units then found xn9 itself at -4.7 mV of saturation margin at
ss_cold_rfast, where ib_cco is largest: the core's PMOS diode xpib, one 4 um
finger at L = 2 um, needed so much Vsg at 24 uA and 1.08 V that the bias output
lost its headroom. xpib is now two 4 um fingers and xpsk one of 4 um, the same
ratio of one half, which brought xn9 back above the tail's 44.4 mV, the
smallest margin at that crossing (make headroom). The drawn core grew by one
finger within the same outline and passes DRC and LVS (signoff run of
signoff/core.toml with --only drc,lvs,pex). The startup bench then reads 268.9
MHz at ss_cold and 533.7 MHz at ff_hot after the 0.1 us ramp, and the tuning
bench at ff_hot reads fmax 705.2 MHz, K_VCO 30.15 MHz/mV and 37.71 MHz/mV at
-40 C.

4 Benches
=========

4.1 Measures read in the control section
----------------------------------------

Results of netlist ``.meas`` lines cannot be read in a ``.control`` section that
runs its own ``tran``. The decks take parameters into the control section with
``.csparam`` and measure there.

4.2 Output redirection in control expressions
---------------------------------------------

In an ngspice control section ``>`` redirects output, so a comparison written
with it created stray files in the project root. Comparisons use ``gt``.

4.3 Run time of the conversion bench
------------------------------------

A 2 us slice of the conversion bench took 259 s of CPU at reltol 1e-4, so a
whole 17.4 us conversion ran for about 30 to 40 minutes. A coarser step limit
(100 ps) and removing the seeded noise source each saved under 5%; reltol 1e-3
saved about 40%. Every simulation now runs at method=gear, reltol=1e-3. The
tuning figures at tt moved by under 0.03% with this (HD3 by 0.6 dB). The
conversion start was also brought forward, with a 0.2 us supply ramp and reset
released at 1.3 us, so the run ends at 17.4 us.

4.4 Conversion run time against its numerical scatter
-----------------------------------------------------

One conversion takes 700 to 1,160 s of CPU in CI, against an aim of 480 s, and a
faster setting was to move no decoded phase by more than 0.03 deg at the same
seed. A profile of a 3 us slice at tt (ngspice rusage) gave 141,098 time points
for 3 us, 3.3 Newton iterations a point and 92% of the time in device
evaluation, so the matrix solver (KLU) cannot help and only fewer time points
can. ngspice lowers trtol from 7 to 1 for the whole circuit once an XSPICE
device is present, which the other benches do not see. Every setting below was
run on the same schematic (commit 77a6a52) at tt and 73.125 deg with seed 1,
one conversion each, on a host running eight other simulations, so the CPU
figures are high against CI's.

.. list-table:: Conversion at tt, 73.125 deg, seed 1, schematic
   :header-rows: 1

   * - Setting
     - CPU s
     - Decoded phase
     - Move
   * - gear, reltol 1e-3, trtol 1 (the bench as committed)
     - 1,673
     - 73.663 deg
     - reference
   * - the same with xtrtol 7
     - 1,172
     - 73.128 deg
     - -0.536 deg
   * - the same with xtrtol 3
     - 1,472
     - 73.427 deg
     - -0.236 deg
   * - trapezoidal integration, reltol 1e-3, trtol 1
     - 1,345
     - 73.246 deg
     - -0.418 deg
   * - gear, reltol 5e-4, trtol 1 (accuracy check)
     - 2,150
     - 73.397 deg
     - -0.266 deg

No faster setting stays within 0.03 deg, and the tighter tolerance itself moves
the phase by 0.27 deg. A 16-window conversion therefore carries about 0.3 deg
of numerical scatter, because one count in one quarter moves the phase by about
0.04 deg and a code change one window earlier by about 0.5 deg. The bench keeps
its settings. The scatter is taken from the phase rows' margin (0.54 deg of
error at tt against the limit of 1.0 deg), and the run time stays open with its
best figure, 1,172 s at xtrtol 7 on a loaded host.

The 0.3 deg that this note took for numerical scatter is the converter's own
rounding. A 16-window conversion is one draw of the counter's rounding, and
any setting that moves the mean CCO frequency by about 0.2% draws it again, so
the word moves by a few tenths of a degree while the unrounded phase moves by
a few hundredths. The mechanism given above is wrong as well: in exact counts
a code change one window earlier moves the word by 0.004 deg, and one count
moves it by 0.07 to 0.09 deg (design review, finding D10). Simulator settings
are therefore judged on the unrounded decoded phase (note 4.8), never on the
word.

4.5 Conversion time-out in CI
-----------------------------

In a clean-clone CI run of commit 5d6bb40 the conversion at ff_hot had not
finished after its 60 minute time-out, while the other four conversions and
every other bench had; ten simulations shared the host's eight cores (the
converter's runs beside the core's configuration on two). The fast ring takes
the most time steps. The bench's time-out is now 90 minutes; its circuit,
settings and rows are unchanged. CI's time with it is in README.

4.6 Three-sigma rows in the sweep tables
----------------------------------------

The first run of make mismatch ended without its table: signoff writes a
three-sigma row as two values at "CORNER, 3sigma of N samples", and
tools/values_table.py read "ss_cold," as a corner and refused it. The script
now reads the pair as the row's two ends, mean minus and mean plus three
sigma, and refuses a pair with one value or an unknown corner (tests in
tests/test_values_table.py).

4.7 Device names in the control language
----------------------------------------

The first headroom deck read no margin at all: ngspice took "$dev.nsg13_lv_nmos"
as one variable name, printed an error for each device and went on to a
margin of 1000 mV. The deck now pastes the name from two variables, and a
device whose margin cannot be read ends the run with an error.

4.8 Conversion settings judged on the unrounded phase
-----------------------------------------------------

The conversion bench prints the unrounded decoded phase as unrounded_deg
beside the word. The deck writes clk_cco, clk_ref and the quarter index pins
to conversion_wave.txt, and benches/conversion_post.py takes each change of
the quarter index after the arming one as a quarter boundary. Each boundary is
put back on the clk_ref edge that made it, because the logic's outputs reach
their pins about 1.05 ns late (the d_cosim output delay). The CCO phase at each
boundary is interpolated between clk_cco's rising crossings, and the decode
follows the logic in real arithmetic: two counts a cycle, the stretch of each
window from its own boundary spacing, the exact stretch weights, atan2 and the
same DELAY. The model bench imports the same decode.

The deck now sets trapezoidal integration, xtrtol = 7 and a 80 ps step limit
in its control section, so the other benches keep the configuration's gear
integration. ngspice forces trtol to 1 once XSPICE devices are present
("Override trtol to 7 for xspice 'A' devices" in the log confirms the undo).
The run stops 20 ns after done rises. The power-up ahead of window 0 was kept:
the start request waits out one frame (0.85 us), and at ss_cold the CCO
frequency overshoots by 2.8% near 2.1 us and only settles near B0 at 2.32 us.

The runs of the table below were signoff sim of the conversion at 73.125 deg
with noise record 1 on the merged extracted core. They used the logic of the
port-vector change (the arithmetic of commit df1edb9), whose word lost its
upper five bits in the d_cosim shim (note 1.12), so the word shown is rebuilt
from the twelve bits that were read. CPU time and time points are ngspice's
rusage, on a host running three to five other simulations.

.. list-table:: Conversion settings, extracted core, logic arithmetic of df1edb9
   :header-rows: 1

   * - Corner
     - Setting
     - CPU s
     - Time points
     - Word
     - Unrounded
     - Move
   * - tt
     - gear, trtol 1, 50 ps (old)
     - 1,010
     - 925,004
     - 73.872 deg
     - 73.2473 deg
     - reference
   * - tt
     - trap, xtrtol 7, 50 ps
     - 527
     - 448,269
     - 73.622 deg
     - 73.2602 deg
     - +0.013 deg
   * - tt
     - trap, xtrtol 7, 70 ps
     - 479
     - 374,037
     - 73.765 deg
     - 73.2637 deg
     - +0.016 deg
   * - tt
     - trap, xtrtol 7, 80 ps (new)
     - 486
     - 350,708
     - 73.474 deg
     - 73.2676 deg
     - +0.020 deg
   * - tt
     - trap, xtrtol 7, 100 ps
     - 406
     - 320,902
     - 73.364 deg
     - 73.2763 deg
     - +0.029 deg
   * - ss_cold
     - gear, trtol 1, 50 ps (old)
     - 760
     - 717,012
     - 73.875 deg
     - 73.2925 deg
     - reference
   * - ss_cold
     - trap, xtrtol 7, 70 ps
     - 383
     - 336,286
     - 73.545 deg
     - 73.2860 deg
     - -0.007 deg
   * - ss_cold
     - trap, xtrtol 7, 80 ps (new)
     - 403
     - 311,294
     - 73.589 deg
     - 73.2884 deg
     - -0.004 deg
   * - ff_hot
     - gear, trtol 1, 50 ps (old)
     - 1,342
     - 1,190,896
     - 73.630 deg
     - 73.1865 deg
     - reference
   * - ff_hot
     - trap, xtrtol 7, 70 ps
     - 547
     - 412,449
     - 73.422 deg
     - 73.1889 deg
     - +0.002 deg
   * - ff_hot
     - trap, xtrtol 7, 80 ps (new)
     - 564
     - 391,562
     - 73.334 deg
     - 73.1842 deg
     - -0.002 deg

The word moves by up to 0.51 deg between settings whose unrounded phase
moves by at most 0.029 deg. The CPU time of equal runs varied by 10% with the
host's load, so the time points are the firmer figure.

The repaired logic (both CCO edges counted, the decode 2.27 us after the last
boundary, done at 18.02 us) lengthens the run by 0.96 us. With it and the new
settings, noise record 1 took 465 s and 370,509 time points at tt, 377 s and
328,982 at ss_cold, and 552 s and 414,866 at ff_hot. Equal runs at tt took
463 to 510 s as the load rose from about 3 to 5. The seeded noise source adds
a breakpoint every nanosecond: with its step at 1 us a run at 70 ps needed
13% fewer time points, but a new step is a new noise record, and records
differ by a standard deviation of 0.075 deg in the unrounded phase, so the
step was left at 1 ns.

4.9 Mean unrounded phase over noise records
-------------------------------------------

noise_seed selects the noise record. The sign-off refuses setseed in a deck,
because it sets a deck's seed itself, so the deck takes (noise_seed - 1) x
100,000 Gaussian draws from the seeded stream and drops them before the run.
Records 1 to 5 gave different unrounded phases at every corner, so the
parameter reaches the record.

The table below gives the unrounded phase of conversions at 73.125 deg with
the repaired logic (commit 5c7209a), the new settings, and DELAY = 1602 in
both the logic and the script, on the merged extracted core (signoff sim, one
run per record). The last column is a run with the input noise off
(en_if = 0).

.. list-table:: Unrounded phase at 73.125 deg, repaired logic, extracted core
   :header-rows: 1

   * - Corner
     - Records 1 to 5
     - Mean
     - Standard deviation
     - Mean minus 73.125
     - Noise off
   * - tt
     - 73.2157, 73.0743, 73.0558, 73.1789, 73.0815 deg
     - 73.1212 deg
     - 0.071 deg
     - -0.004 deg
     - 73.163 deg (+0.038)
   * - ss_cold
     - 73.2765, 73.1201, 73.1142, 73.2264, 73.1095 deg
     - 73.1693 deg
     - 0.077 deg
     - +0.044 deg
     - 73.213 deg (+0.088)
   * - ff_hot
     - 73.1877, 73.0296, 73.0283, 73.1142, 73.0106 deg
     - 73.0741 deg
     - 0.075 deg
     - -0.051 deg
     - 73.128 deg (+0.003)

With DELAY = 1608, which the logic and the script now hold, every mean is
0.001 deg lower: -0.005, +0.043 and -0.052 deg. The means hold 0.05 deg at tt
and ss_cold and miss it by 0.002 deg at ff_hot, within the 0.034 deg standard
error of a five-record mean. The five records are the same at every corner, so their mean carries
a common noise term, and the runs without noise put every corner about
0.045 deg higher. Without noise, ss_cold misses 0.05 deg by 0.038 deg. The
spread between ss_cold and ff_hot (0.085 deg with or without noise) is larger
than the 0.063 deg that the control-path delays of the corners explain. The
constant stays the mean control-path delay of the tuning bench (note 5.11)
rather than a figure fitted to these runs, and the miss stands in
signoff/pending.

4.10 Noise amplitude in the mean's place
----------------------------------------

When the noise source got its start time, the amplitude went into the mean's
slot of trrandom(type ts td sigma mean). The input then carried a 0.45 mV
offset, F_NOM read about 10 MHz high and the word moved, in a design run of
the conversion bench at tt. The arguments are in the order ngspice takes them,
and the conversion at tt in the clean-clone CI run of f9484cd read F_NOM as
403.65 MHz against the tuning bench's 404.9 MHz (extracted core).

4.11 Bias loop of the wrong sign
--------------------------------

With the loop gain negated in a copy, the bias_loop deck read a phase margin
of 255 deg, which the locked row accepts. The margin was 180 deg plus the
phase at unity gain, never wrapped, and the phase at low frequency was never
looked at. The deck now writes the return ratio T (closed loop A/(1 + T), so T
is positive at low frequency) and benches/bias_loop_post.py takes the margin.
It refuses a loop whose phase at the lowest frequency is more than 45 deg from
0 or whose gain crosses 0 dB other than once, follows the phase continuously
from the low end and wraps the margin, not the phase, into (-180, 180], since
a wrapped phase would turn a 200 deg lag into a 340 deg margin. Known-answer
loops of two and three poles read 45.06, 30.005 and -19.98 deg against 45.06,
30.0 and -20.0, and both negated. The loop as built reads 75.142, 67.626 and
81.954 deg at tt, ss_cold and ff_hot as before, and the negated copy now
stops the bench (signoff sim of the bias_loop bench at each corner).

4.12 Measurement scripts that passed their mutants
--------------------------------------------------

Fourteen of 35 one-line mutations of layout/merge_fingers.py,
tools/values_table.py and benches/tuning_post.py passed their tests. The worst
was a changed hierarchy separator in the merge: the eight fold units would
fall into one device with one mismatch draw and the build would still exit 0.
merge_fingers.py now exits 1 and writes nothing when the extracted finger count
of a group differs from the schematic's nf and m, when fingers cannot be split
into the schematic's devices, or when a device has no finger, and
values_table.py fails on two values for one row at one corner. Cases were added
for a sub-cell with an inner net, summed perimeters, a wave with a sixth
harmonic, the tone during settling, edges past the window, fmax and fmin to
0.1%, a small swing and a repeated time point. Each of the 14 mutations,
applied one at a time to a copy outside the repository, now fails the tests.

4.13 Phase-noise deck
---------------------

The first static tuning gain of benches/phase_noise.sp read 46.8 MHz/mV at tt
against the tuning bench's 23.2, because the difference of the two points
4 mV apart was divided by the 2 mV step. It now divides by twice the step and
agrees with the tuning bench within 0.6% at the three corners. temper is not
defined in .param or .csparam, so the temperature reaches the control section
through a behavioural source read after op. Each tran opens a new plot, so the
figures of the noise run and the first transient are kept in control-language
variables. vbn is named differently in the schematic and the extraction, so the
deck probes ictrl only. A probe of vbn on the extraction at tt put its share at
0.1 to 0.4 dB of the estimate.

4.14 Power bench on the routed cells
------------------------------------

The logic decks did not find an operating point in minutes, even with KLU,
because of gmin stepping over thousands of cells. They now start with uic from
the levels that an Icarus run of the routed netlist recorded, with .ic on every
net and on each flop's storage nodes, and leave one cycle to settle before the
measured one. A whole reference-domain deck of 3,522 cells took 600 CPU s a
cycle type, so gates whose fan-in cone does not move in the window are left
out and their Liberty leakage is added, which agreed with the whole deck to
0.1% on one cycle. With a quarter clk_ref period (6.7 ns) as the step limit the
window-end and sample decks stopped at their second clock edge with "Timestep
too small", which neither rshunt, trapezoidal integration nor a larger gmin
cured. A 1 ns limit runs every deck and moved the window-end energy by 0.05%
against 50 ps. On the first logic the bench read 6.7 mW, 5.17 mW of it in the
CCO domain (12.8 pJ a cycle), which led to notes 1.18 to 1.21.

5 Layout
========

5.1 Ring slowed by full-width tap tracks
----------------------------------------

The first drawing ran every ring tap along the whole ring on its gate tracks.
Extracted, each tap carried 14 fF of wiring and ictrl 38 fF, and the ring ran
near 106 MHz at tt (tuning bench, extracted), so the measurement refused the
run for too few CCO periods. The ring's own tap capacitance is only about 3 fF,
so wiring set its frequency. The stages were folded in the order 1 5 2 4 3 with
each tap padded to two stage places, and the taps now reach their column
through a via stack on the drains. Tap wiring fell to 3.0 to 3.2 fF.

5.2 Drain-to-source coupling of generated stripes
-------------------------------------------------

The kit's MOS generator puts via1 and Metal2 on every source and drain stripe.
In the pair and the fold this doubled the drain-to-source coupling, and ictrl
carried 10 fF to s2 and 12 fF to vdd (extracted). The stripes now stay on
Metal1 and reach Metal2 beside the device, which took ictrl from 38 to 26 fF in
that version.

5.3 Crowded contacts on narrow devices
--------------------------------------

On the 0.3 um ring NMOS the generator's stripe vias sat closer to the gate via
than the rules allow (Magic M2.b and V1.b). The same Metal1 connection beside
the device removed the errors.

5.4 Metal2 area at narrow devices
---------------------------------

The kit's KLayout deck found five M2.d errors (minimum area 0.144 um2) on
0.2 by 0.6 um stubs at the ring's narrow devices. Stubs are now at least
0.75 um long.

5.5 Wire loads refused by LVS
-----------------------------

LVS refused the schematic's estimated wire loads in the gm-stage and CCO as
ideal elements. The make target of the layout writes an LVS view of each
netlist without them (build/lvs), which the core's configuration compares with
the layout, while the converter's schematic runs keep them.

5.6 Magic script errors pass silently
-------------------------------------

Magic exits with status 0 after a Tcl error in a batch script. The make target
removes the GDS first and checks that it was written.

5.7 Row type overwritten in the script
--------------------------------------

A loop variable overwrote each row's well type, so the NWell and its taps were
never drawn (Magic NW.b and NW.d errors). The variable was renamed.

5.8 Simulation time of the extracted core
-----------------------------------------

Magic extracts every finger of the drawn core as its own device, so the
extracted core holds 209 MOS instances against 73 in the schematic, and every
bench that runs it takes about three times the CPU of the schematic (a tuning
run about 10 minutes instead of 3, a conversion over 36 minutes, both on a
loaded host, in the sign-off run of commit 62336dc). The five conversions were
still running after 60 minutes, so a CI run with every converter row on the
extracted core would pass CI's time limit. The converter's rows therefore stay
on the schematic core with its estimated wire loads, and the drawn core is
signed off in its own configuration. Merging the parallel fingers in the
extracted netlist is left open.

5.9 Fingers merged again for the converter's runs
-------------------------------------------------

layout/merge_fingers.py gathers the fingers of Magic's extraction back into
the schematic's instances (207 fingers into 50 devices at the time, 208 since
note 3.14 added a finger, 4 shorted dummies
dropped); make core-extracted writes build/layout/kimpad_core.merged.spice.
A tuning run at tt on it (signoff sim with the core as an extracted cell,
14 runs with 10 mismatch samples) read K_VCO 23.286 MHz/mV, equal to the
23.3 of the core's sign-off on one finger per device, in 42 CPU minutes for
the 14 runs, about the schematic's time. On it cco_fmin_mismatch at tt read
64.4 MHz against 100 (F_NOM sigma 69.7 MHz). The converter's configuration
does not use it yet: a whole run on it has not been made.

The merge step first sat in make layout. With the core's planted layout
fault applied, signoff extract refuses the unmatched layout, so the fault's
build (make layout) failed instead of reaching its LVS check. The step now
has its own target, core-extracted, which make all runs.

5.10 Converter rows on the merged extracted core
------------------------------------------------

With the fingers merged (note 5.9), the converter's configuration now takes the
core as one leaf cell with its layout, so every converter row (conversion,
tuning, gm_noise, startup, buffer, bias_loop) runs the extracted core, and the
schematic's estimated wire loads on the drawn nets are gone. One conversion at
tt on it (signoff sim of the conversion bench at commit aca11ba,
build/run_conv_tt, two runs side by side on a host running eight simulations)
took 1,045 to 1,058 s of CPU for each of the three phases, within the 692 to
1,159 s that the schematic took in CI, and decoded 28.034, 50.647 and
73.477 deg, errors of 0.091, 0.022 and 0.352 deg against the 1.0 deg of
phase16_typical. The run time stays open against the aim of 480 s (note 4.4).

5.11 Control-path delay of the two extracted netlists
-----------------------------------------------------

The tuning bench at tt read a control-path delay of 0.6525 ns on the merged
extraction (signoff sim of signoff/kimpad.toml) and 0.7668 ns on Magic's
finger-by-finger extraction (signoff sim of signoff/core.toml), while K_VCO
agreed to five digits (23.196 MHz/mV). Both waveforms give the same delay within
2 ps whichever IF period is fitted, so the fit is not the cause. An AC run of
both netlists at the operating point put the same 0.05 deg (0.119 ns) between
their phases of ictrl at 1.17 MHz, and swapping only the input pair's 32
fingers for the two merged devices moved the finger-by-finger netlist onto the
merged one. The kit's model sets the outer fringe capacitance of a transistor
as cfrw = 2e-16/ng for the NMOS (1e-16/ng for the PMOS), so it expects a
multi-finger transistor as one instance with its finger count. A finger
extracted as its own instance with ng = 1 carries the fringe of a whole
single-finger device. On one 64/0.35 um input device biased as in the core, an
AC run read 146.2 fF of gate capacitance and 56.1 fF from gate to drain with
ng = 16, against 170.1 and 68.2 fF for 16 separate fingers. The extra 24 fF on
each input and 12 fF from the input pair onto ictrl make the 0.117 ns. The
merged extraction, which gives the model each device with its ng, is the one
the kit's model is written for, so its delay is taken. The merge step needs no
repair. The AC runs were scratch decks outside the project.

The tuning bench on the merged extraction reads 0.6525, 0.7309 and 0.5823 ns at
tt, ss_cold and ff_hot (signoff sim of the tuning bench at each corner). Their
mean, 0.6552 ns or 0.276 deg of the IF, is the decoder's constant correction,
1608 units of 2^-21 turn (DELAY in the RTL and the model). Halving the tuning
bench's step limit to 20 ps moved the delay at tt by 3 ps.

5.12 Schematic runs without wire loads
--------------------------------------

The converter's configuration named the LVS views, with every wire load
deleted, as the core's schematic, so signoff sim --schematic read F_NOM 804 MHz
and K_VCO 44.0 MHz/mV at tt against 404.9 and 23.20 extracted. It now names
the schematic with its wire loads, and only signoff/core.toml, which runs
LVS, keeps the LVS views. The converter's configuration has no LVS check, and
its match of the extraction against the schematic leaves capacitors out. Each
wire load is its net's total in the merged extraction, except the ring taps.
With every net at its extracted total the schematic read 379.5 MHz and
21.76 MHz/mV, 6% slow, because the kit's pre-layout device model already adds
about 0.6 fF at each tap that the extraction (pre_layout = 0) gives to the
wiring, and the coupling between neighbouring taps acts twice. Taps of 2.0,
2.4 and 2.8 fF were run, and 2.8 fF gives 401.8 MHz and 22.91 MHz/mV at tt,
within 0.8% and 1.3% of the extraction (signoff sim of the tuning bench with
and without --schematic). The schematic's control-path delay stays 0.78 ns
against 0.65 ns, since the same device capacitance sits on ictrl and the input
pair, and no positive wire load takes it out. The merged extraction is
byte-identical before and after.

6 Model
=======

6.1 Delay measured at the ring tap
----------------------------------

The model's unrounded phase first read 0.09 to 0.11 deg below the transistor
conversion's at all three corners. The tuning bench measures the delay at the
ring tap cco_out, while the counter counts the buffered clk, which lags it by
0.22 to 0.28 ns. The model bench now measures its tuning figures on clk
(0.877, 1.008 and 0.766 ns at tt, ss_cold and ff_hot), and the unrounded gap at
tt fell from 0.093 to 0.0015 deg (model bench). The decoder's constant keeps
the control-path delay of the tuning bench (design note 5.11), so the buffer's
0.09 to 0.12 deg stays in the word with the decoder's own residual (note 6.5).

6.2 Transistor conversion one frame late
----------------------------------------

The model bench's transistor conversion first ended with "done never rose".
The start request arrives at tick 0.5 of the frame, so the conversion begins
one frame later, and done rose at 18.05 us against the deck's stop time of
18 us at that time. The comparison now runs on the conversion bench's own
run, which stops at done. model.gap finds the frame from the quarter index and
the CCO's starting phase from clk_cco, and reads back the input noise that the
deck applied, on the deck's own time axis.

6.3 Reference case at 600 MHz
-----------------------------

The reference paper's case first ran at F_NOM = 600 MHz, where a quarter holds
128 counts against the 127 that the decimator's signed 8-bit difference holds,
so the quarter counts aliased. F_NOM is drawn from 300 to 500 MHz.

6.4 Reference case without dither
---------------------------------

With no noise the reference case's rounding is coherent, 140 to 150 mdeg rms
over F_NOM with biases up to 170 mdeg, because the rounding of each window is
deterministic and correlated with the next. 40 nV/rtHz of input noise, about
0.26 CCO cycle a half window, brings it to 37 to 40 mdeg, and noise_mdeg
compares the word with the unrounded phase of the same conversion, so the
noise itself is kept out of it.

6.5 Decoder residual at the ends of the range
---------------------------------------------

After 16 windows with no noise the model's unrounded phase is off by +0.08,
+0.15 and +0.22 deg at 0.75 deg and by -0.02, -0.05 and -0.10 deg at 78.0 deg
for K_VCO of 17.1, 23.2 and 30.1 MHz/mV. Between 28.125 and 73.125 deg it
stays within 0.04 deg. The decoder adds the arithmetic mean of the codes to the
atan2 of the summed vectors, which is the circular mean of the residues, and
the two differ while the loop is still leaving code 4 over windows whose
residues are large. The plan's budget line for the decoder residual is 0.08
deg, so the ends of the range stand in signoff/pending.

6.6 A test that passed a factor of 2
------------------------------------

A test of the noise density did not catch a doubled variance, because
pytest.approx kept an absolute tolerance of 1e-12, which swallows values near
1e-23. The test compares a ratio.

6.7 Model against the conversion bench's own run
-------------------------------------------------

model.gap runs the model on the noise record that the conversion deck wrote.
Its first known-answer test, a wave made from the model itself, read a CCO
phase 0.50 cycle off, because the test's clk_cco began on a falling edge and
the decode counts rising ones. The test now starts the clock on the edge the
model gives. A 0.0024-cycle offset stays, constant over the conversion: the
starting phase is read linear between clk_cco edges, which the input noise
bends. The test bounds the offset and its spread separately.

The record was first resampled on a 10 ps grid. On the tt run of the
clean-clone CI of a76889b that moved its integral by up to 1.4e-13 V s
(0.003 CCO cycles) at 10, 20 and 40 ps alike, because ngspice's 1 ps steps
after each noise step fall between grid points. The model now reads the
record at the run's own time points (model.cco.SampledNoise), exactly as the
simulator integrated it.

The gap's figures, the model against the extracted core, moved with the
record: 0.115, 0.390 and 0.091 deg at tt, ss_cold and ff_hot in that CI run,
against 0.022, 0.387 and 0.184 deg in the clean-clone CI run of d33d706, when
the model bench drew its own record. The unrounded gaps read 0.0004, 0.014 and
0.0006 deg (0.006, 0.017 and 0.006 deg then), so the difference is the
counter's rounding drawn again.
