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

The analog blocks are hand-written SPICE subcircuits in `analog/`, one block a file. The gm-stage and CCO form the core, which is drawn in Magic by `layout/kimpad_core.tcl` from the kit's device generators (`make layout` writes build/layout/kimpad_core.gds). The core's own configuration (signoff/core.toml) signs it off with DRC, LVS and the tuning gain on its extracted netlist (capacitance only). The converter's rows still run the core's schematic with estimated wire loads, because the extracted core holds every finger as its own device and takes about three times the CPU. The logic is synthesisable SystemVerilog in `logic/` and runs inside ngspice through d_cosim with Verilator.

| Block | File | Function |
|---|---|---|
| kimpad_bias | analog/kimpad_bias.spice | beta multiplier in weak inversion with an rppd resistor and a start-up path |
| kimpad_gm | analog/kimpad_gm.spice | NMOS pair with rppd degeneration, mirror fold into one control current |
| kimpad_cco | analog/kimpad_cco.spice | five-stage current-starved ring |
| kimpad_buffer | analog/kimpad_buffer.spice | inverter taper to a rail-to-rail clock root |
| kimpad_core | analog/kimpad_core.spice, layout/kimpad_core.tcl | gm-stage and CCO, drawn (60.6 by 61.0 um) |
| kimpad_logic | logic/kimpad_logic.sv | one input and one output vector for d_cosim |

## 2 Results

The figures below come from `signoff run signoff/kimpad.toml` in a clean clone (the CI run), on the schematic: every analog block as transistors, with estimated wire loads and no layout yet. The conversion runs hold the logic in d_cosim. No figure here comes from the model or from an extracted layout.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Decoded phase error after 16 windows at 28.125 deg | at most 1.0 deg (tt) | 0.29 deg | | | conversion |
| Decoded phase error after 16 windows at 50.625 deg | at most 1.0 deg (tt) | 0.21 deg | | | conversion |
| Decoded phase error after 16 windows at 73.125 deg | at most 1.0 deg (tt), 1.5 deg | 0.54 deg | 0.16 deg | 0.11 deg | conversion |
| Tuning gain at 5 mV | at least 16 MHz/mV | 24.8 | 19.1 | 31.0 | tuning |
| Tuning gain over 10 mismatch samples at tt | at least 16 MHz/mV | 23.5 to 25.8 | | | tuning |
| Input-referred noise at 1.17 MHz | at most 30 nV/rtHz | 20.3 | 17.7 | 22.4 | gm_noise |
| Bias settling after the supply ramp (worst of 0.1 and 10 us) | at most 5 us | 0.66 us | 0.61 us | 0.54 us | startup |
| CCO frequency at the end of the supply ramp, no tone | 250 to 590 MHz (project) | 393 MHz | 252 MHz | 545 MHz | startup |
| Centre frequency F_NOM, mean under the 5 mV tone | | 420 MHz | 266 MHz | 576 MHz | tuning |
| Highest and lowest frequency at 5 mV | 100 to 800 MHz (project) | 297 to 545 | 172 to 362 | 422 to 732 | tuning |
| Third harmonic of the frequency at 5 mV | at most -43 dB (project) | -52.7 dB | -49.9 dB | -52.8 dB | tuning |
| Clock root rise and fall into 90 fF | at most 100 ps (project) | 70 and 67 ps | 97 and 96 ps | 55 and 56 ps | buffer |
| Clock root duty cycle from a 400 MHz tap | 45 to 55% (project) | 50.5% | 51.2% | 50.8% | buffer |
| Delay from the IF input to the CCO frequency | | 0.51 ns | 0.59 ns | 0.45 ns | tuning |
| Current of gm-stage and CCO | | 259 uA | 165 uA | 374 uA | tuning |
| Bias current ib_gm at the end of the ramp | 5.5 to 16.5 uA (project) | 10.2 uA | 6.95 uA | 13.8 uA | startup |
| Total power, logic included | at most 2.0 mW (tt) | not measured | | | power, pending |

The model, the logic's bench around the model, its reset test, the OpenROAD flow and the drawn core are not built yet, and their rows stand in `signoff/pending` together with the power bench and every other open item. `signoff run signoff/kimpad.toml` therefore ends in SIGNOFF OPEN.

The decoded phase is untrimmed. All five conversions decode late by 0.1 to 0.5 deg, about 0.2 deg of which is the 0.5 ns delay of the control path; the rest is counter rounding dithered by the seeded input noise (20 nV/rtHz, the gm_noise result at tt).

## 3 Use

The project needs the sign-off command `signoff`, which is installed on the project's machines. It judges every bench at the corners of the specification; only a run that ends in SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failing item is on the pending list in `signoff/pending`.

On a fresh machine, the first command installs what is missing, builds the logic and runs one conversion at the typical corner. The second runs the project's own tests and the whole sign-off.

```
bash tools/setup.sh && make conversion PHASE=73.125
make test
```

`make test` is also what CI runs (`.ci/run`). A whole run took 46 minutes on 8 cores, most of it in the five conversion transients of about 30 minutes of CPU each, which run side by side.
