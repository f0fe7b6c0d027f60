# Kabsar design failures

Each failure met while building Kabsar is kept here with its cause and its fix.

## 1. Controller outputs wider than 32 bits in d_cosim

The first wrapper had one 37-bit output port. In a 40-bit counter test through ngspice's
Icarus interface the upper bits came out wrong, because the interface handles at most 32 bits
a port. The wrapper now has two output ports (24 control bits and 13 status bits), which
ngspice still sees as one output vector of 37 nodes.

## 2. Controller testbench expected codes without the residual offset

The self-checking testbench at first compared each conversion with the ideal code of its input
and ignored the offset left after calibration. Beyond the trim range (±30 mV of raw offset)
that offset is large, and 80 checks failed although the logic was right. The expected code now
includes the residual offset that the trim search leaves.

## 3. A missing controller image passes silently

When build/rtl/kabsar_ctrl_cosim.vvp is missing, d_cosim prints "Unable to open input file"
and ngspice still exits 0 (and hangs where the deck calls quit). Every deck that runs the
controller therefore prints a figure that only a running controller can produce, such as the
time at which cal_done rises, so a missing image fails the run.
