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

The analog blocks are hand-written SPICE subcircuits in `analog/`, one block a file. The logic is synthesisable SystemVerilog in `logic/` and runs inside ngspice through d_cosim with Verilator.

| Block | File | Function |
|---|---|---|
| kimpad_bias | analog/kimpad_bias.spice | beta multiplier in weak inversion with an rppd resistor and a start-up path |
| kimpad_gm | analog/kimpad_gm.spice | NMOS pair with rppd degeneration, mirror fold into one control current |
| kimpad_cco | analog/kimpad_cco.spice | five-stage current-starved ring |
| kimpad_buffer | analog/kimpad_buffer.spice | inverter taper to a rail-to-rail clock root |
| kimpad_core | analog/kimpad_core.spice | gm-stage and CCO, the cell to be drawn |
| kimpad_logic | logic/kimpad_logic.sv | one input and one output vector for d_cosim |

## 2 Results

RESULTS

## 3 Use

The project needs the sign-off command `signoff`, which is installed on the project's machines. It judges every bench at the corners of the specification; only a run that ends in SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failing item is on the pending list in `signoff/pending`.

On a fresh machine, the first command installs what is missing, builds the logic and runs one conversion at the typical corner. The second runs the project's own tests and the whole sign-off.

```
make conversion PHASE=73.125
make test
```

`make test` is also what CI runs (`.ci/run`).
