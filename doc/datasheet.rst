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

::

               up, upb                 vctrl                 clk
    ref ──►┌─────┐────►┌──────────┐──────────►┌───────────┐─────►┌────────┐──► tile clock
           │ PFD │     │ steering │  R-C1-C2  │ ring with │      │ buffer │
      ┌───►└──▲──┘────►│   pump   │◄── c1     │ 4-bit C   │      └───┬────┘
      │  park ┘ dn, dnb└────▲─────┘    ▲      │ band bank │          │ ckdiv
      │                     │ ibias    │ hold └─────▲─────┘      ┌───▼────┐
      │                 ┌───┴──┐ vpre  │            │ band[3:0]  │ TSPC ÷2│
      │                 │ bias ├───────┘            │            └───┬────┘
      │                 └──────┘               control logic     ┌───▼────┐
      └──────── fb ◄──────────────────────────── (p, band) ─────►│ ÷P 4-8 │
                                                                 └───┬────┘
                                                                     │ fb

The PFD compares ref with fb and drives a current-steering pump of about 53 uA into a passive
R-C1-C2 filter (3.5 kOhm, 25 pF, 0.4 pF). The pump's dummy branch is held at the C1 node by a buffer,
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

Control logic
-------------

tavlok_ctrl is synthesisable SystemVerilog on the reference clock (rtl/). It enables the bias,
calibrates a band for each of the five N at start-up, sequences every DVFS step and detects lock.
It is not part of the transistor loop. The model bench runs it inside the behavioural loop through
d_cosim, and the logic bench runs it in Icarus around a real-number model of the loop.

.. list-table:: tavlok_ctrl ports
   :header-rows: 1

   * - Port
     - Dir
     - Meaning
   * - ref_clk, rst_n
     - in
     - 250 MHz reference, and an asynchronous reset with synchronous release
   * - fb
     - in
     - Feedback clock, counted by a Gray counter in its own domain and sampled on the falling
       edge of ref_clk through two flip-flops
   * - up_wide, dn_wide
     - in
     - Wide-pulse flags of the PFD, synchronised by two flip-flops
   * - n_sel[2:0], n_req
     - in
     - Requested divider code p = P - 4 (N = 2P), and its request pulse of one ref_clk cycle
   * - code_addr[2:0]
     - in
     - Read address of the code registers (the p code)
   * - band[3:0], p[2:0]
     - out
     - Band code and divider code to tavlok_pll
   * - vsel[1:0]
     - out
     - Preset tap: 00 for 0.27 V, 01 for 0.35 V, 10 for 0.43 V
   * - hold, park, div_rst_n, bias_en
     - out
     - Preset of Vctrl, PFD reset, divider restart and bias enable
   * - lock, lock_lost, cal_busy, cal_fail, bad_request
     - out
     - Status
   * - code_rdata[4:0]
     - out
     - {valid, band[3:0]} of the code at code_addr, 0 at addresses 5 to 7

The five code registers, one for each p from 0 to 4, hold a valid bit and a 4-bit band. Only
calibration writes them, and reset clears them. They are read through code_addr and code_rdata
with no clock latency.

.. list-table:: Code registers of tavlok_ctrl
   :header-rows: 1

   * - code_addr
     - N
     - code_rdata[4]
     - code_rdata[3:0]
     - Reset
   * - 0 to 4
     - 8, 10, 12, 14, 16
     - valid, set when calibration stores a band for this N
     - band stored by calibration
     - 00000
   * - 5 to 7
     - none
     - 0
     - 0
     - 00000

.. list-table:: Sequences, in reference cycles
   :header-rows: 1

   * - Step
     - Cycles
   * - rst_n released to bias_en
     - 3
   * - bias_en to the first trial's preset
     - 64
   * - Trial preset (hold and park high, dividers in reset)
     - 16
   * - Trial count window (park high), opening on the second cycle after release
     - 64
   * - Trials for one N
     - 4 or 5 at 0.35 V, then up to 4 at 0.27 and 0.43 V
   * - DVFS step, n_req to the release of hold and div_rst_n on a rising edge
     - 16
   * - Release of park, on the falling edge after that
     - 0.5
   * - Lock, from the first cycle after release with no wide pulse
     - two windows of exactly 64 counts

Calibration searches the bands at the 0.35 V tap for the two that bracket a count of 64, then
counts both at 0.27 and 0.43 V. A band reaches the target when it counts at most 64 at 0.27 V
and at least 64 at 0.43 V, and of the two the band with the larger margin on its short side is
stored. When neither reaches, cal_fail is set and no code is stored for that N. After
calibration the N on n_sel is loaded by a DVFS step. n_req is ignored while cal_busy is high.

lock_lost is set by any slip of the running ref-minus-fb count while locked. It is masked while
hold or cal_busy is high, and the count is re-based when park is released. It stays set until the
next accepted request or a reset, while lock may assert again after two clean windows.
bad_request is set by a code of 101 to 111 or by an N without a stored code. The loop, its lock
and the stored codes are left as they were, and bad_request clears at the next accepted request.
Only rst_n clears cal_fail, and it also starts a new calibration.

Implementation of the logic
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make flow`` (flow/run.py) takes tavlok_ctrl through the stock asap7 flow of
OpenROAD-flow-scripts. Synthesis reads rtl/ with the slang front end at the slow corner, the die
is 24 um square with the cells at about 43 % of the core, and repair and timing run at the slow
and fast Liberty corners with a 5 % derate (flow/constraint.sdc). ref_clk has a 4 ns period. fb
is constrained at 800 ps rather than its 4 ns in lock, because a calibration trial counts it on
any band, up to 0.95 GHz at ff_cold. Paths between the two clocks are bounded at one fb period
with no hold check, because the Gray count is sampled through two flip-flops.

.. list-table:: Routed tavlok_ctrl, flow bench, clean-clone CI run of commit 12df3b5
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Detailed-route violations, design rules and antennas
     - 0
     - 0
   * - Worst setup slack, slow corner (ns)
     - 0.160
     - ≥ 0
   * - Worst setup slack, fast corner (ns)
     - 0.494
     - ≥ 0
   * - Worst hold slack, slow corner (ns)
     - 0.055
     - ≥ 0
   * - Worst hold slack, fast corner (ns)
     - 0.019
     - ≥ 0
   * - Cell area (um^2)
     - 207.3
     -
   * - Flip-flops (clean-clone CI run of 1c04de3, from the same RTL, not printed by the flow bench)
     - 198
     -
   * - Power at the typical corner (uW)
     - 191.6
     -
   * - Flow CPU time (s)
     - 382
     - 600

The power is OpenSTA's vectorless estimate on the routed netlist with its extracted parasitics,
with both clocks at 250 MHz and OpenSTA's default switching activity on every other net. The
clock tree and the flip-flops take 62 % of it.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 14 8 50

   * - Cell
     - Devices
     - Implementation
   * - tavlok_pfd
     - 110
     - Two master-slave transmission-gate flip-flops with D tied high and an asynchronous
       clear. A NAND of UP and DN, one inverter and a NOR with park clear both, giving a
       reset width of 44 to 71 ps over the corners. Each wide flag samples its pulse, delayed
       by four inverters, as the pulse ends.
   * - tavlok_pump
     - 173
     - Steering pump, UP source 228 slvt fins by 15 in series, DN source 125 lvt fins by 20,
       32-fin steering pairs driven over about 0.4 V between stacked rvt rail diodes, a replica
       branch held at v(c1) for Vbp and a two-stage dummy buffer. Each pair turns its dummy
       switch off before its output switch on. Every device carries a mismatch draw behind
       ``mismatch=0``.
   * - tavlok_filter
     - 6
     - R 3.5 kOhm, C1 25 pF, C2 0.4 pF (zero at 1.8 MHz, pole at 116 MHz), and an rvt
       transmission gate of 40 fin pairs per line for the preset (625 Ohm at ss_hot).
   * - tavlok_bias
     - 53
     - Constant-gm core at 10 uA with start-up and enable, a 1:1 copy into ibias, and a 70 kOhm
       ladder into a two-stage vpre buffer with a 96-fin lvt output device.
   * - tavlok_ring
     - 89
     - Eight 55-fin slvt inverters at the minimum length in a pseudo-differential loop, with
       cross-coupling at three quarters of the main path, fed at vtop by two cascoded PMOS
       sources. The V-to-I share, a degenerated device on Vctrl, reaches vtop through a 1:2
       mirror. The fixed share, a threshold over a resistor, has a source of its own whose gate
       is filtered by 800 kOhm and 5 pF (40 kHz at tt), and the cascode gates are filtered too.
       The current therefore depends on Vctrl and that reference and not on vdd. A binary bank
       of 6.4 fF units and 16.5 fF of fixed load on each of the eight stage nodes set the band.
   * - tavlok_buffer
     - 12
     - Two chains of three lvt inverters: 3, 6 and 16 fins to the tile clock, 3, 2 and 3 fins to
       the divider. Each chain takes the ring through 6 fF, and 150 kOhm from the first
       inverter's output holds its input at its own threshold, so the ring's swing of about
       0.4 V gives a clock near 50 % duty cycle.
   * - tavlok_div2
     - 20
     - TSPC divide-by-2 with reset. ckb is not used.
   * - tavlok_divp
     - 156
     - Three-bit down counter of transmission-gate flip-flops that reloads P - 1 at its
       terminal count, and a retiming flip-flop for fb. The first ck edge after rst_n rises
       raises fb.

Results
-------

The figures are from one run of ``.ci/run`` on a clean clone of commit 12df3b5, which runs
``signoff run signoff/tavlok.toml`` at tt (0.70 V, 25 °C), ss_hot (0.665 V, 100 °C, resistors
+20 %, capacitors +15 %) and ff_cold (0.735 V, 0 °C, resistors -20 %, capacitors -15 %). Every
figure is from a schematic with estimated wire loads of 0.15 fF a net, and none is from an
extracted layout. Limits in brackets are the project's own rows beyond the specification.

The loop bench closes the loop on transistors at N = 16 and N = 8. Its settling runs use the
transistor PFD, pump, filter and bias with the Verilog-A oscillator fitted to the ring at that
corner, on the band that calibration would store for 4 GHz and for 2 GHz, and its ten-cycle run
uses all 619 transistors of tavlok_pll at N = 16, started in lock with a 25 ps lag. The
model bench measures the blocks at the corner (the ring's 16 bands and gain, the shifts to the
other temperature and supply ends, the pump's currents and in-lock ripple, R, C1 and C2 from an
AC run of the filter, the PFD's reset width and the hold switch). It then runs the behavioural
loop around tavlok_ctrl's RTL in d_cosim through a cold start that calibrates all five N, the 20
ordered DVFS steps, and a cold start at the other temperature end and at the other supply end
followed by five steps each. Bandwidth and phase margin come from the open-loop gain with the
fitted block figures at each N's lock point, including the Tref/2 sampling lag, and the
predicted overshoot of a 100 ps phase step at N = 16 agrees with the behavioural loop's own
(9.72 % against 9.64 % at tt).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - Run
   * - Locked at N = 16 and N = 8
     - 1
     - 1, 1
     - 1, 1
     - 1, 1
     - loop bench
   * - Static phase error at N = 16 (ps)
     - ≤ 20
     - 2.83
     - 2.74
     - 2.47
     - loop bench, settling run
   * - Static phase error at N = 8 (ps)
     - [≤ 20]
     - 3.03
     - 2.91
     - 2.63
     - loop bench, settling run
   * - Power at 4 GHz (mW)
     - ≤ 12 at tt [≤ 1.0 at tt]
     - 0.961
     - 0.767
     - 1.272
     - loop bench, ten-cycle run
   * - Model against transistors, 100 ps step (% of step)
     - ≤ 20
     - 2.14
     - 2.14
     - 2.16
     - loop bench
   * - Noise budget's loop against transistors (% of step)
     - ≤ 20
     - 1.79
     - 1.75
     - 1.97
     - loop bench
   * - Loop bandwidth over the five N (MHz)
     - 6 to 20
     - 13.2 to 13.7
     - 13.7 to 14.5
     - 13.0 to 13.9
     - model bench
   * - Phase margin, worst N (deg)
     - ≥ 50 [≥ 57.5]
     - 65.8
     - 64.6
     - 64.4
     - model bench
   * - Reference spur at 4 GHz (dBc)
     - ≤ -32
     - -63.3
     - -65.6
     - -63.0
     - model bench
   * - Relock, worst of 20 DVFS steps (us)
     - ≤ 1
     - 0.343
     - 0.407
     - 0.259
     - model bench
   * - Relock after 0 to 100 C drift (us)
     - ≤ 1
     - 0.339
     - 0.403
     - 0.259
     - model bench
   * - Relock from codes stored at the other supply end (us)
     - ≤ 1
     - 0.339
     - 0.403
     - 0.259
     - model bench
   * - Lock asserted after n_req (us)
     - ≤ 1
     - 0.740
     - 0.748
     - 0.708
     - model bench
   * - Calibration misses
     - 0
     - 0
     - 0
     - 0
     - model bench
   * - Random jitter, 1 to 125 MHz, estimate (ps)
     - ≤ 5 at tt [≤ 2.0 at tt, ≤ 2.5]
     - 1.39
     - 1.63
     - 1.22
     - model bench, noise budget
   * - Figure of merit (dB)
     - [≤ -234 at tt]
     - -237.3
     - -236.9
     - -237.2
     - model and loop benches
   * - Lowest frequency, band 0 (GHz)
     - ≤ 2 [≤ 1.7 at ff_cold]
     - 1.16
     - 0.852
     - 1.67
     - ring bench
   * - Highest frequency, band 15 (GHz)
     - ≥ 4 [≥ 4.6 at ss_hot]
     - 6.39
     - 4.75
     - 8.44
     - ring bench
   * - Band overlap (% of a step)
     - ≥ 20
     - 100.6
     - 65.5
     - 131.4
     - ring bench
   * - Ring gain kv (per V)
     - 0.8 to 2.2
     - 1.45 to 1.93
     - 1.24 to 1.72
     - 1.49 to 2.01
     - ring bench
   * - Ring shift, 0.665 to 0.735 V (%)
     - ≤ 2
     - 1.13
     - 1.49
     - 0.958
     - ring bench
   * - Ring shift, 0 to 100 C (%)
     - ≤ 3
     - 1.64
     - 1.54
     - 1.90
     - ring bench
   * - Reach margin each side of 0.35 V (%)
     - ≥ 0
     - 3.28
     - 0.608
     - 4.72
     - ring bench
   * - Ring power at 4 GHz (mW)
     - ≤ 2.5 at tt
     - 0.564
     - 
     - 
     - ring bench
   * - clk duty cycle (%)
     - 45 to 55
     - 50.3 to 50.6
     - 50.2 to 50.4
     - 50.1 to 50.6
     - ring bench
   * - Buffer power at 4 GHz (uW)
     - ≤ 1000
     - 57.4
     - 50.3
     - 67.8
     - buffer bench
   * - Ring to ckdiv delay (ps)
     - ≤ 100
     - 11.2
     - 15.4
     - 8.12
     - buffer bench
   * - clk edge, 20 to 80 % (ps)
     - ≤ 25
     - 13.8
     - 20.4
     - 10.1
     - buffer bench
   * - UP/DN mismatch, 0.25 to 0.45 V (%)
     - ≤ 5
     - 0.016
     - 0.031
     - 0.006
     - pump bench
   * - UP/DN mismatch, worst of 20 seeds (%)
     - ≤ 5 [≤ 4.25]
     - 2.97
     - 
     - 
     - pump_mismatch bench
   * - Pump over bias current
     - ≤ 8
     - 5.48
     - 5.28
     - 5.66
     - pump bench
   * - Static phase offset, 0.25 to 0.45 V (ps)
     - ≤ 10
     - 2.19
     - 2.88
     - 1.91
     - offset bench
   * - PFD reset width (ps)
     - 40 to 80
     - 53.1
     - 70.8
     - 43.6
     - pfd bench
   * - vpre error sinking 50 uA (mV)
     - ≤ 5
     - 1.67
     - 2.30
     - 1.21
     - bias bench
   * - vpre error sourcing 50 uA (mV)
     - ≤ 5
     - 0.663
     - 0.948
     - 0.433
     - bias bench
   * - Bias settling after en (ns)
     - ≤ 256
     - 87.9
     - 133.5
     - 61.1
     - bias bench
   * - Bias power (mW)
     - ≤ 0.2
     - 0.111
     - 0.102
     - 0.143
     - bias bench
   * - Preset error after 16 cycles, from 0.45 V (mV)
     - ≤ 5
     - 0.195
     - 1.76
     - 0.010
     - filter bench
   * - Vctrl to vpre at release (mV)
     - ≤ 5
     - 0.163
     - 0.968
     - 0.001
     - sequence bench
   * - Vctrl drift over a trial (mV)
     - ≤ 2
     - 0.463
     - 0.390
     - 0.559
     - sequence bench
   * - Start-up, en to Vctrl on vpre (ns)
     - ≤ 256
     - 61.8
     - 93.3
     - 39.2
     - sequence bench
   * - Divider miscounts, band 15, Vctrl at vdd
     - 0
     - 0
     - 0
     - 0
     - divider bench
   * - Divider miscounts on the logic's own codes, 20 DVFS steps
     - 0
     - 0
     - 0
     - 0
     - divider_logic bench
   * - Logic bench failures
     - 0
     - 0
     - 
     - 
     - logic bench
   * - Unknown outputs after reset
     - 0
     - 0
     - 
     - 
     - logic bench
   * - Route violations of tavlok_ctrl
     - 0
     - 0
     - 
     - 
     - flow bench
   * - Setup slack, slow and fast corners (ns)
     - ≥ 0
     - 0.160
     - 
     - 
     - flow bench
   * - Hold slack, slow and fast corners (ns)
     - ≥ 0
     - 0.019
     - 
     - 
     - flow bench

In the same run the loop bench took 910 to 1,182 CPU seconds a corner and the model bench 624 to
705 s. The divider_logic bench drives the transistor ring,
buffer and dividers with p and div_rst_n from tavlok_ctrl in d_cosim through the 20 ordered DVFS
steps, with the ring at band 15 and Vctrl at vdd. Its stored codes come from a calibration of
the same RTL in Icarus alone, loaded by a backdoor, and the logic's reference runs at 16 GHz in
that run so that each 16-cycle hold costs 1 ns of ring time. It counted no wrong feedback period
(473 to 641 CPU seconds a corner). The routed logic's figures
are under Implementation of the logic.

Every row at each corner
~~~~~~~~~~~~~~~~~~~~~~~~

The table below gives every row of signoff/tavlok.toml with its figure and, in parentheses, its
margin to the nearer limit in the row's unit, at each corner where the row holds. It is written
by ``make results`` from one run's values.csv, named in its first line.

.. include:: results.rst

.. image:: plots/tuning_tt.png

.. image:: plots/tuning_ss_hot.png

.. image:: plots/tuning_ff_cold.png

.. image:: plots/lock_tt.png

.. image:: plots/dvfs_tt.png

The DVFS plot is the slowest of the 20 steps at tt in the model bench. Hold and park rise at
n_req, hold is released after 16 cycles on a rising ref edge and park on the next falling edge,
and lock asserts after two clean count windows.

Power by block
--------------

At 4 GHz and tt the loop draws 0.961 mW in the ten-cycle transistor run of the loop bench, within
the project's 1.0 mW row, and the control logic adds 0.192 mW, so the IP takes 1.153 mW against
the specification's 12 mW.
Each analog figure below is from the block's own bench with the block on its own supply, which
is why they add up to 0.954 mW and not to the loop's figure exactly.

.. list-table:: Power at tt, 0.70 V, 25 °C
   :header-rows: 1

   * - Block
     - Power (uW)
     - Budget (uW)
     - Run
   * - tavlok_ring at the 4 GHz lock point
     - 564.2
     - 2500
     - ring bench, clean-clone run of 12df3b5
   * - tavlok_pump with its dummy buffer and replica amplifier, pulsing as in lock
     - 208.4
     - 300
     - pump bench, clean-clone run of 12df3b5
   * - tavlok_bias, core and vpre buffer
     - 110.8
     - 200
     - bias bench, clean-clone run of 12df3b5
   * - tavlok_buffer into 20 fF and the divider
     - 57.4
     - 1000
     - buffer bench, clean-clone run of 12df3b5
   * - tavlok_div2 and tavlok_divp, N = 16
     - 8.5
     - 1000
     - divider bench, clean-clone run of 12df3b5, 16.1 uW at 7.58 GHz scaled to 4 GHz
   * - tavlok_pfd in lock
     - 4.6
     - 100
     - pfd bench, clean-clone run of 12df3b5
   * - tavlok_pll, all blocks
     - 961
     - 1000
     - loop bench, ten-cycle run, clean-clone run of 12df3b5
   * - tavlok_ctrl, routed
     - 191.6
     - 
     - flow bench, clean-clone run of 12df3b5, vectorless
   * - Total
     - 1153
     - 12000
     - 

The divider bench clocks the dividers from the ring at band 15 with Vctrl at vdd, so its row
holds the 16.1 uW at 7.58 GHz, and the 4 GHz figure is that one scaled by frequency without a
leakage term. The ring takes 2.3 times its first current for the jitter (Phase noise and jitter).
The logic is 17 % of the total, and its clock tree and flip-flops take 62 % of the
logic's share.

Phase noise and jitter
----------------------

Random jitter and phase noise are estimates from simulated sensitivities and device noise,
because ngspice has no periodic noise analysis and its devices are silent in transient. The
model bench measures the ring's impulse sensitivity at the N = 16 band and lock voltage of the
corner from 20 charge kicks of 0.2 fC over one cycle, in one transient for each of p1, its pair
n1 and vtop. The ring is then held at 16 points of its cycle, and ``.noise`` gives each device's
thermal and flicker current into the node it drives. The ring's bias, the filter's R and the
hold switches enter as noise at Vctrl through kvco, and the pump and its bias as current into the
filter, scaled by the on-time of the switches in lock. The PFD and the feedback path (the
buffer's divider chain, the divide-by-2 and the divide-by-P's retiming flip-flop) are held at each
stage's crossing in a transient in lock, and ``.noise`` with the stage's charging current and
slope gives its timing noise, sampled once a reference period. The reference is a white floor of
-150 dBc/Hz at the ref pin from 100 kHz to 125 MHz, which the IP requires of its 250 MHz
reference. Each source is shaped by the sampled loop with the fitted block figures at N = 16
(pump current, R, C1, C2 and kvco). Jitter is the phase noise at 4 GHz integrated from 1 to
125 MHz.

.. list-table:: Random jitter by source, ps rms, 1 to 125 MHz at 4 GHz (model bench, clean-clone run of 12df3b5)
   :header-rows: 1

   * - Source
     - tt
     - ss_hot
     - ff_cold
   * - Ring devices
     - 0.83
     - 1.09
     - 0.69
   * - Ring bias (V-to-I, its 1:2 mirror, the filtered fixed source)
     - 0.83
     - 0.88
     - 0.75
   * - Filter R
     - 0.71
     - 0.76
     - 0.62
   * - Pump
     - 0.17
     - 0.19
     - 0.14
   * - Reference floor
     - 0.14
     - 0.14
     - 0.14
   * - Dividers and the buffer's divider chain
     - 0.12
     - 0.19
     - 0.10
   * - PFD
     - 0.08
     - 0.13
     - 0.06
   * - Bias block and hold switches
     - 0.003
     - 0.003
     - 0.002
   * - Total
     - 1.39
     - 1.63
     - 1.22
   * - Phase noise at 1 MHz (dBc/Hz)
     - -109.1
     - -107.5
     - -111.1
   * - Figure of merit (dB)
     - -237.3
     - -236.9
     - -237.3

The rows jitter_quiet (at most 2.0 ps at tt) and jitter_corners (at most 2.5 ps) are met, and so
are the specification's row and its stretch row. The ring's devices, its bias and R now share the
jitter nearly equally. The figure of merit is 10 log10((jitter / 1 s)^2 x power / 1 mW) with the
loop bench's power at the same corner (0.961, 0.767 and 1.272 mW), against the project's
-234 dB at tt.

.. image:: plots/phase_noise_tt.png

The supply is not a source of random jitter and is given apart. The ring, held at the same 16
points, takes an AC source on vdd from 10 Hz to 200 MHz, with the high band bits following vdd
as the logic drives them, and the current that vdd drives into p1, n1 and vtop, folded with their
impulse sensitivity, gives the held ring's pushing. A bank switch that is on puts its capacitor
in through a resistance that the supply sets, which a held node cannot see, so ring runs with
the gates of those switches 20 mV either side give that share, flat over the band. The loop's
1 - H carries the sum to the output. The gate filters of the ring's fixed source and cascodes
cut the pushing above their 29 to 58 kHz corners.

.. list-table:: Supply pushing at 4 GHz (model bench, clean-clone run of 12df3b5)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Pushing at 10 Hz, held ring (MHz/V)
     - 646
     - 1128
     - 403
   * - Bank switches that are on (MHz/V)
     - -63 (bit 1)
     - none on (band 15)
     - -45 (bits 0 and 2)
   * - Pushing at dc, the sum (MHz/V)
     - 583
     - 1128
     - 357
   * - Its gap to ring runs 5 mV either side of the supply (%, row supply_agreement, at most 20)
     - 1.4
     - 4.4
     - 10.9
   * - Pushing at 1 and 10 MHz (MHz/V)
     - 153, 153
     - 290, 357
     - 152, 151
   * - Jitter from 1 mV rms of white supply noise, 1 to 125 MHz (ps)
     - 0.20
     - 0.46
     - 0.20
   * - Spur at 4 GHz from a 5 mV tone at its worst frequency (dBc)
     - -31.2 at 5.6 MHz
     - -24.9 at 8.9 MHz
     - -31.5 at 6.3 MHz

The tile's supply near the loop bandwidth must be held well under a millivolt for the clock to
stay clean, because a 5 mV tone there makes a spur of -25 to -32 dBc. The remaining gap to the
ring runs, up to 10.9 % at ff_cold, is not explained (design notes, "Supply pushing against the
ring runs at ff_cold"), so the supply figures carry about 10 % of doubt.

Model against the transistors
-----------------------------

The loop bench runs the behavioural loop of ``model/loop.sp`` and the noise budget's sampled loop
with the block figures that it measured at the corner, from the same 100 ps phase step at N = 16
as its transistor settling run. The largest gap at any reference cycle is at most 2.16 % of the
step for the model and 1.97 % for the budget's loop over the corners (rows model_agreement and
budget_agreement, at most 20 %; clean-clone CI run of 12df3b5). The continuous loop with a lag of
half a reference period misses by 24.4 to 26.5 %, so the budget shapes its sources with the
sampled loop. The phase
margin row keeps the lag, which reads about 6 degrees lower at the crossover.

.. include:: crossings.rst

.. include:: wire_margins.rst

What 0.7 V forced out
---------------------

The published steering pump assumes 1.8 V with cascoded sources. At 0.7 V a source, a switch and
a cascode cannot all stay saturated over 0.25 to 0.45 V of Vctrl, so the sources are long fin
stacks (228 fins by 15 in series for UP, 125 by 20 for DN) whose output resistance comes from
length and whose matching comes from area, with no servo and no trim. The switch gates swing
about 0.4 V between rvt diode rails, so an on switch also acts as a cascode. The dummy
buffer needs two stages to hold 50 uA, where the published form uses a single-stage OTA. The bias
branch runs at 10 uA against 53 uA in the pump, a ratio of 5.3. That is within the specification's
1:8 but below the 1:6 to 1:8 of Lecture 56, Circuit-level Design of Charge Pump: Part VI (bias
branch noise), which warns that a starved bias branch leaves Vbp and Vbn noisy. The stronger
branch costs about 2 uA more than a 1:6 branch would and lowers the bias noise further. The DN mirror reference has the area of its
source, and the ratio is set by length. The UP source was widened from 130 to 182 fins so that
the replica amplifier keeps Vbp above its floor at ss with the resistors low, and the UP
mirror reference kept its 130 fins. The UP, DN and replica stacks were then grown at the same
W/L to about 1.57 times their area, so that the 20-seed mismatch run keeps its margin, with
every bias voltage where it was. The preset switch needs complementary gate drive at
Vctrl near mid-rail, so the filter takes vdd as well as the planned ports.

Open items
----------

Every row of the specification is met at every corner. Two items in ``signoff/pending`` are shown
out of reach by analysis and three attempts recorded in the design notes, and one more is open
until the ring's enable of the sleep work gives it a port. None is a row of the specification's
own. The DVFS modes (the vpre ladder, tavlok_vcomp, tavlok_clkgate, step_mode and tracking), sleep
and the area estimate are not built yet and stand in the same list.

.. list-table::
   :header-rows: 1

   * - Item
     - Best figure
     - Target
     - Reason
   * - ring_gain, the ring gain budget
     - kv 1.238 to 2.010 per V with the rebuilt ring (1.235 to 2.057 on the first ring), 1.318 to
       2.022 in the best attempt
     - 1.2 to 1.6 per V at every band and corner, spread at most 1.3
     - kv at ff_cold is 14 to 20 % above ss_hot, mostly from temperature, and the reach and
       temperature rows leave no room to trim it. The rows ring_gain_low and ring_gain_high
       (0.8 to 2.2 per V), the bandwidth and the phase margin are met.
   * - ring_passives, the ring with R and C against the transistors
     - at ss, 0.665 V, 100 °C with R 0.8 and C 0.85: supply move 4.21 %, temperature move
       3.02 %, reach margin -5.37 %. At ff, 0.735 V, 0 °C with R 1.2 and C 1.15: kv 2.59 per V
       (make crossings, commit d03269b)
     - the ring rows at the corners (2 %, 3 %, 0 %, 2.2 per V)
     - The fixed share of the ring current is a threshold over Rref, so it follows R, and the
       cascoded mirror has no headroom left at 0.665 V. These pairings are outside the corners.

.. list-table:: Open until the ring has an enable
   :header-rows: 1

   * - Item
     - Figure
     - Reason
   * - ring_powerup, settling of the ring's filtered fixed source
     - time constant 4 us at tt and 5.5 us at ss_hot, about 40 us to 0.1 %
     - The sequencer's 64-cycle start wait does not cover it, so after power-up rst_n must be held
       low for at least 50 us. A pre-charge of the filter during the start wait needs a port on
       tavlok_ring, which the ring's enable for sleep adds.

Every figure is from a schematic with estimated wire loads, because the analog blocks have no
layout. A second, narrower bandwidth is not built, because in this loop it raises the jitter
(design notes, Later work).
