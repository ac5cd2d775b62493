# kimpad

kimpad is a phase-to-digital converter for the low-IF receiver of a 2.4 GHz radio on IHP SG13G2. It resolves the phase of the 1.17 MHz IF against the 37.44 MHz chip reference. A resistively degenerated gm-stage turns the IF into a control current, a current-starved ring CCO near 400 MHz turns that current into frequency, and a 10-bit up/down counter demodulates and integrates it as a first-order phase-domain sigma-delta loop. The decoded phase adds the counter's residue to the mean phase DAC code and normalises it by a quadrature count from the same counter, so it needs neither trim nor knowledge of the CCO's gain.

```
 IF 5 mV pk  --[500R]--+  +----------+ ictrl +---------+ out +----------+ clk_cco +-----------------------+
 cm 0.6 V              +->| kimpad_gm|------>|kimpad_cco|---->|kimpad_   |-------->| kimpad_logic          |
             --[500R]--+  +----------+       +---------+     | buffer   |         | synchroniser, counter,|
                               ^ ib_gm          ^ ib_cco     +----------+         | snapshots             |
                               |                |                 ^ ib_buf        |  - - - - - - - - - - -|
                          +----+----------------+-----------------+--+  clk_ref ->| sequencer, DAC, sums, |--> phase, code,
                          |  kimpad_bias, weak-inversion beta multiplier|  37.44 MHz| CORDIC decoder        |    done, overrange,
                          +--------------------------------------------+          +-----------------------+    fnom
```

## 1 Blocks

The analog blocks are hand-written SPICE subcircuits in `analog/`, one block a file. The gm-stage and CCO form the core, which is drawn in Magic by `layout/kimpad_core.tcl` from the kit's device generators (`make layout` writes build/layout/kimpad_core.gds). The core's own configuration (signoff/core.toml) signs it off with DRC, LVS and the tuning gain on its extracted netlist (capacitance only). The converter's rows run the same extracted core, with its fingers merged back into the schematic's devices by `layout/merge_fingers.py` (`make core-extracted`), beside the bias and buffer schematics. The logic is synthesisable SystemVerilog in `logic/` and runs inside ngspice through d_cosim with Verilator. `make all` also runs it through the kit's stock OpenROAD flow (`flow/`, clk_cco at 800 MHz and clk_ref at 37.44 MHz, slow and fast library corners with a 5% derate), whose routed netlist the Icarus reset test reads. It counts both edges of the CCO clock with two 10-bit up/down counters, one on each edge, whose snapshots the reference domain adds. The Python model in `model/` is bit-true to the logic and integrates the CCO phase from the tuning bench's figures with the circuit's own input noise.

| Block | File | Function |
|---|---|---|
| kimpad_bias | analog/kimpad_bias.spice | beta multiplier in weak inversion with an rppd resistor and a start-up path |
| kimpad_gm | analog/kimpad_gm.spice | NMOS pair with rppd degeneration, mirror fold into one control current |
| kimpad_cco | analog/kimpad_cco.spice | five-stage current-starved ring |
| kimpad_buffer | analog/kimpad_buffer.spice | inverter taper to a rail-to-rail clock root |
| kimpad_core | analog/kimpad_core.spice, layout/kimpad_core.tcl | gm-stage and CCO, drawn (60.6 by 61.0 um) |
| kimpad_logic | logic/kimpad_logic.sv | one input vector and two output vectors of at most 32 bits for d_cosim |
| model | model/logic.py, model/cco.py, model/bench.py, model/gap.py | bit-true logic, CCO phase with noise, the model bench, the model beside each transistor conversion |

The logic's outputs are listed below. A d_cosim pin list of kimpad_logic starts with pins_status, because Verilator lists the narrower port first.

| Output | Vector | Bits | Meaning |
|---|---|---|---|
| phase | pins_out[31:15] | 17 | decoded phase, LSB 360/2^17 deg, untrimmed |
| code | pins_out[14:12] | 3 | phase DAC code |
| fnom | pins_out[11:1] | 11 | CCO centre frequency, LSB F_IN (1.17 MHz) |
| done | pins_out[0] | 1 | the words are valid |
| quarter | pins_status[4:3] | 2 | Gray quarter index, for benches |
| overrange | pins_status[2] | 1 | the counter crossed its wrap at a window start |
| busy | pins_status[1] | 1 | a start request is held or a conversion runs |
| miscount | pins_status[0] | 1 | the conversion took other than 4N+1 samples |

## 2 Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the pins, the operation, every row at every corner with the run that made it, the power, the phase-noise estimate, the main curves and the open items. The short table below is kept beside it.

The figures below come from the clean-clone CI run of commit d33d706 (`signoff run signoff/kimpad.toml` and `signoff run signoff/core.toml` inside `make test`), which read every figure of the earlier run of f9484cd again and added the reset test and the flow's rows. Every converter row runs the drawn core's extracted netlist (capacitance only, fingers merged), with the bias and buffer as schematics and the logic in d_cosim for the conversions; the column Netlist says so row by row, and "model" marks a figure of the Python model. The figures marked "tuning" and "startup" without a row of their own are printed by those benches in the same run. The crossings, the mismatch sweep and the saturation margins are in doc/crossings.rst, the model's rounding sweep in doc/rounding_sweep.rst, both from the make targets named there.

| Row | Netlist | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|
| Decoded phase error after 16 windows at 28.125 deg | core extracted | at most 1.0 deg (tt) | 0.18 deg | | | conversion |
| Decoded phase error after 16 windows at 50.625 deg | core extracted | at most 1.0 deg (tt) | 0.10 deg | | | conversion |
| Decoded phase error after 16 windows at 73.125 deg | core extracted | at most 1.0 deg (tt), 1.5 deg | 0.05 deg | 0.02 deg | 0.20 deg | conversion |
| Unrounded decoded phase at 73.125 deg, printed | core extracted | | 73.215 deg | 73.276 deg | 73.187 deg | conversion |
| Resolution in 500 Hz at OSR 1024, worst of five mismatch states | model | at most 100 mdeg, 50 (tt, stretch) | 15.9 mdeg | 18.9 mdeg | 14.0 mdeg | model |
| Model against transistors, 16 windows at 73.125 deg | model and core extracted | at most 0.75 deg | 0.022 deg | 0.387 deg | 0.184 deg | model |
| The same, unrounded phases, printed | model and core extracted | | 0.006 deg | 0.017 deg | 0.006 deg | model |
| Quantization noise of the reference paper's case | model | 30.4 to 45.6 mdeg | 39.95 mdeg | | | model_reference |
| Failures of the logic bench, 280 checks against the model | RTL in Verilator | 0 | 0 | | | logic |
| Tuning gain at 5 mV | core extracted | at least 16 MHz/mV | 23.2 | 17.1 | 30.1 | tuning |
| Tuning gain at 5 mV, core alone | core extracted | at least 16 MHz/mV | 23.2 | 17.1 | 30.1 | tuning (signoff/core.toml) |
| Tuning gain, least of ten mismatch samples | core extracted | at least 16 MHz/mV | 22.4 | | | tuning |
| Tuning gain at ss, 85 C, 1.08 V | core extracted | at least 16 MHz/mV (project) | | 14.0, open | | tuning |
| Tuning gain at ff, -40 C, 1.32 V | core extracted | at most 40 MHz/mV (project) | | | 37.7 | tuning |
| Input-referred noise at 1.17 MHz | core extracted | at most 30 nV/rtHz | 18.9 | 16.8 | 20.9 | gm_noise |
| Bias settling after the supply ramp, 0.1 and 10 us | core extracted | at most 5 us | 0.73, 0.57 us | 1.40, 0.61 us | 0.96, 0.54 us | startup |
| Start-up from the forced zero state | core extracted | at most 5 us (project) | 0.73 us | 1.23 us | 1.04 us | startup |
| CCO at rest after the 0.1 us ramp | core extracted | 250 to 590 MHz (project) | 396.5 MHz | 268.9 MHz | 533.7 MHz | startup |
| Phase margin of the ib_cco loop | core extracted | at least 45 deg | 75.1 | 67.6 | 82.0 | bias_loop |
| Overshoot of the ib_cco loop's step | core extracted | at most 5% (project) | 0.0% | 2.0% | 0.0% | bias_loop |
| Centre frequency F_NOM under the 5 mV tone | core extracted | | 404.9 MHz | 271.0 MHz | 554.6 MHz | tuning |
| Highest and lowest frequency at 5 mV | core extracted | 100 to 800 MHz (project) | 289 to 520 | 185 to 356 | 404 to 705 | tuning |
| Lowest and highest frequency at 3 sigma, ten samples | core extracted | 100 to 800 MHz (project) | 90.5 (open) to 737 | | | tuning |
| Third harmonic of the frequency at 5 mV | core extracted | at most -43 dB (project) | -52.3 dB | -53.6 dB | -52.5 dB | tuning |
| Delay from the IF input to the CCO frequency | core extracted | | 0.65 ns | 0.73 ns | 0.58 ns | tuning |
| Current of gm-stage and CCO | core extracted | | 279 uA | 183 uA | 408 uA | tuning |
| Clock rise and fall at the lowest frequency | core extracted | at most 100 ps (project) | 69, 66 ps | 88, 81 ps | 54, 56 ps | buffer |
| Unknown output bits after reset, three cases | RTL and routed netlist in Icarus | 0 | 0 | | | logic_reset |
| Counter clock of the flow | routed netlist | at least 800 MHz | 800 MHz | | | flow |
| Worst setup and hold slack, slow and fast library, 5% derate | routed netlist | at least 0 ns | +0.115, +0.061 ns (signoff sim at 67124af) | | | flow |
| Pins over the Liberty's slew, capacitance or fanout limits | routed netlist | 0 (project) | 0 (signoff sim at 67124af) | | | flow |
| CCO phase noise at 1.17 MHz offset, .noise estimate | core extracted | at most -65 dBc/Hz (project, goal) | -71.5 | -75.2 | -68.3 | phase_noise (signoff sim at 67124af) |
| Violations after detailed routing | routed netlist | 0 | 0 | | | flow |
| Total power, logic included | core extracted, routed cells | at most 2.0 mW (tt) | 3.82 mW: analog 0.51, CCO-domain logic 2.66, reference-domain logic 0.65 | | | power (signoff sim at aef43f6), open |

The drawn core passes the kit's DRC deck with no error and matches its schematic in LVS. It measures 60.6 by 61.0 um, and its extracted wiring puts 29.0 fF on ictrl and 8.2 fF on vbn. At the six crossings every row holds except the tuning gain at ss, 85 C, 1.08 V (14.0 MHz/mV), and one conversion at each crossing decoded within 0.24 to 0.51 deg with the logic as it was before both CCO edges were counted (doc/crossings.rst). Over 20 mismatch samples the three-sigma tuning range reaches 57 MHz at ss_cold and 964 MHz at ff_hot, against 100 to 800 MHz. `signoff/pending` lists every row and part that is open with its best figure. Power is measured on transistors and is not met with this logic, and clock gates are its next attempt (datasheet, Section 6). `signoff run signoff/kimpad.toml` therefore ends in SIGNOFF OPEN, while `signoff run signoff/core.toml` ends in SIGNOFF PASS.

The decoded phase is untrimmed. A 16-window conversion's word is one draw of the counter's rounding, which any change of about 0.2% in the mean CCO frequency draws again, so simulator settings are judged on the unrounded phase that the conversion bench prints beside the word (design notes 4.4 and 4.8). The decoder subtracts the mean control-path delay of the tuning bench on the merged extraction at tt, ss_cold and ff_hot (0.655 ns, design note 5.11) as a constant; Magic's finger-by-finger extraction reads 0.117 ns more at tt because the kit's model scales the fringe capacitance by the finger count.

The model bench runs the tuning and gm_noise decks at its corner and takes the model's parameters from them, measured on the buffered clock that the counter counts. The spread of F_NOM and K_VCO from the core's mismatch reaches the model through four more tuning runs of the same bench, with the corner's model sections switched to their mismatch variants and fixed seeds 1 to 4; the resolution printed is the worst of the nominal run and the four samples. No table of mismatch figures is committed.

The model's agreement with the transistors is measured on the conversion bench's own runs. After each conversion, `python3 -m model.gap` runs the tuning deck at the run's corner on the run's cells, takes the model's parameters from it, and converts with the model on the input noise that the deck applied, read back from the run (conversion_noise.txt). It prints gap_deg, the distance between the model's word and the transistor word, and unrounded_gap_deg beside it. The figures in the table above come from the run of d33d706, in which the model bench made the same comparison with a transistor conversion of its own.

## 3 Use

The project needs the sign-off command `signoff`, which is installed on the project's machines. It judges every bench at the corners of the specification; only a run that ends in SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failing item is on the pending list in `signoff/pending`.

On a fresh machine, the first command installs what is missing, builds the logic and runs one conversion at the typical corner. The second runs the project's own tests and the whole sign-off.

```
bash tools/setup.sh && make conversion PHASE=73.125
make test
```

`make test` is also what CI runs (`.ci/run`), which prints its wall time, the core count and the CPU time of the run at its end. The clean-clone CI run of commit a76889b (empty HOME) took 3,612 s on 8 cores, with 18,109 CPU seconds in its child processes (user 17,877 s, system 233 s). pytest passed 289 tests. The converter ended SIGNOFF OPEN with 30 of 33 specification items met in 2,025 s, every failing item on the pending list, and the planted faults caught in 907 s. The drawn core ended SIGNOFF PASS. This is still over the 30-minute aim (ci-time in signoff/pending). The last whole clean-clone CI run before the power and phase-noise benches (commit c515284, empty HOME) took 3,619 s on 8 cores, with 12,500 CPU seconds in its child processes (user 12,357 s, system 143 s); the converter ended SIGNOFF OPEN with 29 of 32 specification items met, every failing item on the pending list and every planted fault caught, and the drawn core SIGNOFF PASS. This is over the 30-minute aim. Set-up, build and pytest took about 435 s of it, the OpenROAD flow (about 600 CPU s on two threads) the largest part of the build. The specification rows took 1,624 s and the planted faults 1,589 s. The longest path of that run was the model bench, whose four mismatch tuning runs and transistor conversion ran one after another at each corner, and the model's planted fault, which runs that bench again at every corner. The model bench now runs no transistor conversion, and the conversion bench runs one tuning deck after each conversion. The power bench adds 2,618 CPU s of ngspice in three parallel runs (17.4 minutes of wall time on its own, signoff sim on the working tree of aef43f6) and the phase-noise bench about 20 CPU s a corner. Running the model bench's mismatch samples in parallel, and planting the model fault at one corner, would shorten CI the most. A tt conversion took 620 to 644 s of ngspice analysis time in an earlier CI run on eight loaded cores, and 463 to 475 s on a host at a load of 3 to 5 (design note 4.8).
