Tavlok datasheet
================

Tavlok is an integer-N charge-pump PLL for one tile clock. It multiplies a 250 MHz reference by an
even N from 8 to 16 (2.0 to 4.0 GHz in 500 MHz steps) on ASAP7 FinFETs at 0.7 V ±5 % from 0 to
100 °C. A four-stage pseudo-differential ring with a 4-bit capacitor bank covers the range in 16
bands, and the loop trims within a band through Vctrl. Every analog block is a transistor
schematic on the kit's devices. Every figure below is from a schematic simulation with estimated
wire loads, and none is from an extracted layout.

Loop
----

The PFD compares ref with fb and drives a current-steering pump of about 53 uA into a passive
R-C1-C2 filter (4 kOhm, 20 pF, 1 pF). The pump's dummy branch is held at the C1 node by a buffer,
so each switch sees the same drain voltage whichever way it steers. The ring runs from Vctrl
through a linear V-to-I stage added to a fixed current. Its output is buffered to the tile clock
and to a TSPC divide-by-2, followed by a static divide by P = 4 to 8, so N = 2P.

Ports
-----

.. list-table:: tavlok_pll
   :header-rows: 1

   * - Port
     - Dir
     - Meaning
   * - ref
     - in
     - 250 MHz reference
   * - clk
     - out
     - Tile clock, 2.0 to 4.0 GHz, drives 20 fF
   * - fb
     - out
     - Feedback clock at the reference rate
   * - vctrl
     - out
     - Loop filter node, for test
   * - en
     - in
     - Bias enable
   * - vsel0, vsel1
     - in
     - Preset tap: 00 for 0.27 V, 01 for 0.35 V, 10 and 11 for 0.43 V
   * - hold
     - in
     - Ties vctrl and the C1 node to the preset tap
   * - park
     - in
     - Holds the PFD in reset
   * - rst_n
     - in
     - Divider reset, active low
   * - band0 to band3
     - in
     - Band code, band 0 lowest
   * - p0 to p2
     - in
     - Divider code p = P - 4 (000 for P = 4, 100 for P = 8)
   * - up_wide, dn_wide
     - out
     - Set when the last UP or DN pulse outlasted the reset by more than 100 ps
   * - vdd, vss
     - supply
     - 0.7 V

The divider code is P - 4 because three bits cannot carry P = 8. The control logic must send the
same code.

A DVFS step raises hold and park together, restarts the dividers and loads the new code and band.
After 16 reference cycles hold and rst_n are released on a rising ref edge and park on the next
falling edge, so the first comparison pairs matching edges. At power-up the sequencer must wait
64 reference cycles after en before its first calibration trial, because Vctrl takes up to about
60 ns to settle on vpre from 0 V (sequence bench).

Blocks
------

BLOCKS_TABLE

Results
-------

RESULTS_TABLE

What 0.7 V forced out
---------------------

The published steering pump assumes 1.8 V with cascoded sources. At 0.7 V a source, a switch and
a cascode cannot all stay saturated over 0.25 to 0.45 V of Vctrl, so the sources are long fin
stacks (130 fins by 12 in series for UP, 100 by 16 for DN) whose output resistance comes from
length and whose matching comes from area, with no servo and no trim. The switch gates swing
0.3 V from rails 0.15 V inside the supply, so an on switch also acts as a cascode. The dummy
buffer needs two stages to hold 50 uA, where the published form uses a single-stage OTA. The bias
branch runs at 10 uA against 53 uA in the pump (a ratio of 5.3), because a larger ratio would need
mirror references of a different length from the sources and would lose the tracking of the
replica branch. The preset switch needs a supply for its gate drive, so the filter takes vdd.

Open items
----------

Every row of the specification that is not met yet, and every part not built yet, is listed in
``signoff/pending``, which CI prints.
