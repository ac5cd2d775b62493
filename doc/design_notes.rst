===================
kimpad design notes
===================

Each note records a design failure met while the blocks were built, its cause
and the fix that was taken. The runs named are schematic runs unless stated.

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
