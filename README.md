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

The analog blocks are hand-written SPICE subcircuits in `analog/`, one block a file. The gm-stage and CCO form the core, which is drawn in Magic by `layout/kimpad_core.tcl` from the kit's device generators (`make layout` writes build/layout/kimpad_core.gds). The core's own configuration (signoff/core.toml) signs it off with DRC, LVS and the tuning gain on its extracted netlist (capacitance only). The converter's rows run the same extracted core, with its fingers merged back into the schematic's devices by `layout/merge_fingers.py` (`make core-extracted`), beside the bias and buffer schematics. The logic is synthesisable SystemVerilog in `logic/` and runs inside ngspice through d_cosim with Verilator.

| Block | File | Function |
|---|---|---|
| kimpad_bias | analog/kimpad_bias.spice | beta multiplier in weak inversion with an rppd resistor and a start-up path |
| kimpad_gm | analog/kimpad_gm.spice | NMOS pair with rppd degeneration, mirror fold into one control current |
| kimpad_cco | analog/kimpad_cco.spice | five-stage current-starved ring |
| kimpad_buffer | analog/kimpad_buffer.spice | inverter taper to a rail-to-rail clock root |
| kimpad_core | analog/kimpad_core.spice, layout/kimpad_core.tcl | gm-stage and CCO, drawn (60.6 by 61.0 um) |
| kimpad_logic | logic/kimpad_logic.sv | one input and one output vector for d_cosim |

## 2 Results

The converter's figures below come from one `signoff run signoff/kimpad.toml` on the working tree of commit 0aa98cd, on the schematic: every analog block as transistors, with estimated wire loads, and the logic in d_cosim for the conversions. The extracted figures come from `signoff run signoff/core.toml` on the drawn core (capacitance only). No figure here comes from the model. The table gives each row, its limit and its figure at each corner.

| Row | Netlist | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|
| Decoded phase error after 16 windows at 28.125 deg | schematic | at most 1.0 deg (tt) | 0.16 deg | | | conversion |
| Decoded phase error after 16 windows at 50.625 deg | schematic | at most 1.0 deg (tt) | 0.22 deg | | | conversion |
| Decoded phase error after 16 windows at 73.125 deg | schematic | at most 1.0 deg (tt), 1.5 deg | 0.34 deg | 0.59 deg | 0.10 deg | conversion |
| Tuning gain at 5 mV | schematic | at least 16 MHz/mV | 26.4 | 19.9 | 33.4 | tuning |
| Tuning gain at 5 mV | extracted | at least 16 MHz/mV | 23.3 | 17.2 | 30.2 | tuning (core) |
| Tuning gain at ss, 85 C, 1.08 V | schematic | at least 16 MHz/mV (project) | | 16.2 | | tuning |
| Tuning gain at ff, -40 C, 1.32 V | schematic | at most 40 MHz/mV (project) | | | 41.8, open | tuning |
| Input-referred noise at 1.17 MHz | schematic | at most 30 nV/rtHz | 18.7 | 16.3 | 20.9 | gm_noise |
| Bias settling after the supply ramp, 0.1 and 10 us | schematic | at most 5 us | 0.69, 0.57 us | 1.30, 0.61 us | met | startup |
| Phase margin of the ib_cco loop | schematic | at least 45 deg | 77.1 | 70.3 | 83.1 | bias_loop |
| Centre frequency F_NOM under the 5 mV tone | schematic | | 418 MHz | 265 MHz | 584 MHz | tuning |
| Centre frequency F_NOM under the 5 mV tone | extracted | | 374 MHz | 232 MHz | 534 MHz | tuning (core) |
| Highest and lowest frequency at 5 mV | schematic | 100 to 800 MHz (project) | 287 to 550 | 167 to 365 | 418 to 752 | tuning |
| Third harmonic of the frequency at 5 mV | schematic | at most -43 dB (project) | -49.9 dB | -50.0 dB | -49.7 dB | tuning |
| Delay from the IF input to the CCO frequency | schematic | | 0.67 ns | 0.77 ns | 0.59 ns | tuning |
| Delay from the IF input to the CCO frequency | extracted | | 0.79 ns | 0.90 ns | 0.70 ns | tuning (core) |
| Current of gm-stage and CCO | schematic | | 266 uA | 167 uA | 400 uA | tuning |
| Total power, logic included | | at most 2.0 mW (tt) | not measured | | | power, pending |

The drawn core passes the kit's DRC deck with no error and matches its schematic in LVS. It measures 60.6 by 61.0 um, and its extracted wiring puts 28.9 fF on ictrl and 8.2 fF on vbn. The crossings, the mismatch sweep and the remaining rows are described in doc/crossings.rst, doc/design_notes.rst and `signoff/pending`, which lists every row and part that is open with its best figure. The model, the logic's bench around the model, its reset test, the OpenROAD flow and the power bench are not built yet. `signoff run signoff/kimpad.toml` therefore ends in SIGNOFF OPEN, while `signoff run signoff/core.toml` ends in SIGNOFF PASS.

The decoded phase is untrimmed. A 16-window conversion carries about 0.3 deg of numerical scatter from the simulator's tolerances (design note 4.4), which is taken from the margin of the phase rows.

## 3 Use

The project needs the sign-off command `signoff`, which is installed on the project's machines. It judges every bench at the corners of the specification; only a run that ends in SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failing item is on the pending list in `signoff/pending`.

On a fresh machine, the first command installs what is missing, builds the logic and runs one conversion at the typical corner. The second runs the project's own tests and the whole sign-off.

```
bash tools/setup.sh && make conversion PHASE=73.125
make test
```

`make test` is also what CI runs (`.ci/run`), which prints its wall time, the core count and the CPU time of the run at its end. The last whole clean-clone CI run (commit fd13100, empty HOME) took 4,835 s on 8 cores, with 27,878 CPU seconds in its child processes (user 27,696 s, system 182 s); the converter ended SIGNOFF OPEN and the drawn core SIGNOFF PASS. The sign-off run of commit 0aa98cd took about 60 minutes on 8 cores, faults included, most of it in the five conversion transients of about 30 minutes of CPU each, which run side by side, and the core's configuration runs beside it on two cores.
