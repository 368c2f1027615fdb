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
     - Bias and comparator enable. The comparator's out rests low while en is low
   * - vsel0 to vsel4
     - in
     - Preset tap k from 0 to 31, vpre = vdd (0.2525 + 0.0065 k) / 0.7 (0.2525 to 0.454 V at
       0.7 V), and the comparator's reference
   * - hold
     - in
     - Ties vctrl and the C1 node to the preset tap
   * - park
     - in
     - Holds the PFD in reset
   * - rst_n
     - in
     - Divider and clock gate reset, active low
   * - clk_en
     - in
     - Clock gate enable, synchronised on ckdiv; clk stops low while it is low
   * - band0 to band3
     - in
     - Band code, band 0 lowest
   * - p0 to p2
     - in
     - Divider code p = P - 4 (000 for P = 4, 100 for P = 8)
   * - up_wide, dn_wide
     - out
     - Set when the last UP or DN pulse outlasted the delay of four inverters
   * - comp_clk
     - in
     - Comparator clock, ref/64 or slower
   * - comp_out
     - out
     - High when the C1 node was above vpre at the last rising edge of comp_clk
   * - sleep
     - in
     - High asleep (the logic's asleep); the buffer's feedback resistors open and clk and ckdiv
       rest low
   * - vdd, vss
     - supply
     - 0.7 V

The divider code is P - 4 because three bits cannot carry P = 8. The control logic must send the
same code.

The comparator (tavlok_vcomp) reads the C1 node rather than vctrl. Its input pair adds about
0.56 pF, more than C2, which at vctrl would lower the loop's high pole, while on C1 it adds about
2 % to 25 pF. In lock no net current flows through R, so the mean of vctrl is the voltage of C1.
The clock gate (tavlok_clkgate) drives a NAND2 that takes the place of the middle inverter of the
buffer's clock chain, so the gate adds no stage. Its latch is open only while the NAND2's clock
input is low, so the tile sees whole pulses or none.

A DVFS step raises hold and park, restarts the dividers and presets Vctrl at the stored tap of
the new N. After 16 reference cycles hold and rst_n are released on a rising ref edge and park on
the next falling edge, so the first comparison pairs matching edges. The two step modes are
described under DVFS modes. At power-up the sequencer must wait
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
   * - step_mode
     - in
     - Read at each accepted request: 0 for a running step, 1 for a gated step
   * - sleep
     - in
     - Sleep request, asynchronous, synchronised by two flip-flops; high sleeps, low wakes
   * - comp_out
     - in
     - Comparator decision, synchronised by two flip-flops
   * - band[3:0], p[2:0]
     - out
     - Band code and divider code to tavlok_pll
   * - vsel[4:0]
     - out
     - Preset tap, and the tap under test during a read or a tracking move
   * - comp_clk
     - out
     - Comparator clock, period 64 reference cycles, high for 32, running only while hold is low
       during a tap read or tracking
   * - clk_en
     - out
     - Tile clock enable, low from reset through calibration, through each gated step, and from
       sleep until the lock after wake
   * - asleep
     - out
     - High while the analog blocks sleep, from two cycles after clk_en falls until wake
   * - code_edge
     - out
     - Set while the running tap is within 2 taps of either end of the ladder (tap 0 to 1 or 30
       to 31)
   * - hold, park, div_rst_n, bias_en
     - out
     - Preset of Vctrl, PFD reset, divider restart and bias enable
   * - lock, lock_lost, cal_busy, cal_fail, bad_request
     - out
     - Status
   * - code_rdata[9:0]
     - out
     - {valid, tap[4:0], band[3:0]} of the code at code_addr, 0 at addresses 5 to 7

The five code registers, one for each p from 0 to 4, hold a valid bit, a 4-bit band and a tap
position. Calibration writes them, tracking shifts the tap positions, and reset clears them.
They are read through code_addr and code_rdata with no clock latency, and tap is the tap that a
step to that N loads.

.. list-table:: Code registers of tavlok_ctrl
   :header-rows: 1

   * - code_addr
     - N
     - code_rdata[9]
     - code_rdata[8:4]
     - code_rdata[3:0]
     - Reset
   * - 0 to 4
     - 8, 10, 12, 14, 16
     - valid, set when calibration stores a band and a tap for this N
     - tap read at calibration, moved by tracking
     - band stored by calibration
     - 0
   * - 5 to 7
     - none
     - 0
     - 0
     - 0
     - 0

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
   * - Tap read of one N after the band search: preset with clk gated, wait for lock (at most
       1,024), settle, then five decisions of 64 cycles
     - 16, up to 1,024, 128, 320
   * - Calibration, rst_n released to the end of the last tap read (logic bench)
     - 6,405
   * - Running step to a tap at or above the running tap: n_req to the release of hold and
       div_rst_n on a rising edge, with band, p and vsel loaded at the request
     - 16
   * - Running step to a tap below the running tap: vsel and hold at the request, band and p
       loaded, release
     - 0, 16, 18
   * - Gated step: clk_en falls at the request, band, p, hold and vsel change, release, clk_en
       rises after lock
     - 0, 2, 18, lock + 1
   * - After each lock: settle, a five-decision read of the running tap, then tracking
     - 128, 320
   * - Sleep: sleep rises to clk_en low (synchroniser), then asleep high with bias_en, div_rst_n
       and lock low
     - 3, 2
   * - Wake: sleep falls to asleep low with bias_en high, then the step to the wake target's code
       (its settings, then release)
     - 3, 64, 80 (66 and 82 in gated mode)
   * - Release of park, on the falling edge after that
     - 0.5
   * - Lock, from the first cycle after release with no wide pulse
     - two windows of exactly 64 counts

Calibration searches the bands at the 0.35 V tap for the two that bracket a count of 64, then
counts both at 0.27 and 0.43 V. A band reaches the target when it counts at most 64 at 0.27 V
and at least 64 at 0.43 V, and of the two the band with the larger margin on its short side is
stored. When neither reaches, cal_fail is set and no code is stored for that N. After
calibration each N is locked once more with clk gated, from its band and the 0.35 V tap, and
the tap just below its lock voltage is read by successive approximation through the comparator.
The N on n_sel is then loaded by a DVFS step, and clk_en rises at its lock. n_req is ignored
while cal_busy is high.

While locked, the logic compares the C1 node with the running tap and the tap above it, one
decision per comp_clk period, and moves the running tap by one after two decisions in a row
outside that window. Each move shifts every other stored tap by the same ratio of
(55 + tap), because temperature and supply move the lock voltages of all bands by nearly the same
ratio. A request that arrives while a move is written to the code registers is taken at most five
cycles later, and lock_lost is masked for each move.

On sleep the logic closes the clock gate first, and two cycles later raises asleep, drops
bias_en and holds the dividers in reset. Park rises and hold stays low, so Vctrl keeps its level
on the filter. The codes and their tracked taps are kept. On wake, asleep falls and bias_en rises
on the same edge, and after the 64-cycle bias wait the logic runs a step to the wake target
without calibration, in the step_mode on the pins. The clock was stopped, so clk_en rises one
cycle after lock in either mode. The wake target is the N of the last accepted request. A valid
request made while asleep replaces it, and a request for a code that does not exist sets
bad_request and leaves it as it was. The model bench wakes to each of the five N at every corner
and locks within 0.904 us of the fall of sleep (0.940 us when the ring's fit has moved to the
other temperature end during the sleep, with no tracking), against the project's 1.5 us (model
bench at every corner, clean-clone CI run of commit 4b88706). The model applies no leakage to the filter
while asleep, so these figures hold for a sleep short enough that Vctrl stays within about a
tap of its level. Asleep, tavlok_buffer opens its feedback resistors and pulls its first stages
to vdd, so clk and ckdiv rest low, and tavlok_vcomp is off with en. Their rows read 0.0045 uW
asleep for the buffer and 0.074 uW with en low for the comparator at tt, and 0.066 and 0.723 uW
at ss_hot (signoff sim of each bench, commit 6f2924d with the fault entry added). The ring does
not take asleep yet, so tavlok_pll still draws 567.6 uW asleep at tt, 465.6 uW at ss_hot, 742.4 uW
at ff_cold and 897 uW at ff, 0.735 V, 100 C, nearly all of it the ring's, against the project's
20 uW (sleep bench, signoff sim at each corner on commit b695587). clk gave no pulse asleep
at any of them (Open items).

.. list-table:: Sleep in other states
   :header-rows: 1

   * - Case
     - Outcome
   * - Sleep during calibration or the start wait
     - Taken once calibration ends. The load of n_sel becomes the wake target, and clk_en never
       rises before the sleep.
   * - Sleep during a step, in either mode
     - The step is dropped, clk_en falls at once, and the wake goes to the new N.
   * - rst_n while asleep
     - Everything clears, asleep and the codes too, and a full calibration runs at release with
       clk_en low. A sleep still high is taken once calibration ends.
   * - sleep falling before asleep has risen
     - The sleep completes with asleep high for at least one cycle, and the wake follows.
   * - sleep rising again during the bias wait
     - The sleep sequence runs again.
   * - A sleep pulse shorter than about two reference cycles
     - May be missed by the synchroniser.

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
is 28 um square with the cells at about 58 % of the core, and repair and timing run at the slow
and fast Liberty corners with a 5 % derate (flow/constraint.sdc). ref_clk has a 4 ns period. fb
is constrained at 800 ps rather than its 4 ns in lock, because a calibration trial counts it on
any band, up to 0.95 GHz at ff_cold. Paths between the two clocks are bounded at one fb period
with no hold check, because the Gray count is sampled through two flip-flops.

.. list-table:: Routed tavlok_ctrl, flow bench on commit 85cbdbe
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Detailed-route violations, design rules and antennas
     - 0
     - 0
   * - Worst setup slack, slow corner (ns)
     - 0.0845
     - ≥ 0
   * - Worst setup slack, fast corner (ns)
     - 0.493
     - ≥ 0
   * - Worst hold slack, slow corner (ns)
     - 0.057
     - ≥ 0
   * - Worst hold slack, fast corner (ns)
     - 0.0196
     - ≥ 0
   * - Cell area (um^2)
     - 423.9
     -
   * - Power at the typical corner (uW)
     - 159.7
     -
   * - Flow CPU time (s), with the detailed route on four threads
     - 1,125
     -

The power is OpenSTA's vectorless estimate on the routed netlist with its extracted parasitics,
with both clocks at 250 MHz and OpenSTA's default switching activity on every other net.

DVFS modes
----------

A DVFS step changes N on a request (n_req with n_sel) and relocks from the band and tap stored
for the new N. step_mode, read at each accepted request, chooses how the tile clock behaves
through the step.

In running mode (step_mode low) the clock runs through the step and is never gated. When the new
N's stored tap is at or above the running tap, band, p and vsel are loaded at the request with
hold and park raised, and the loop is released 16 cycles later. The tile then sees the new band
at a Vctrl within about a tap of its lock voltage. When the new tap lies below the running tap,
the new band at the old Vctrl would run above both targets, so only vsel and hold change at the
request and Vctrl falls on the old band. The new band and p are loaded 16 cycles later and the
loop is released two cycles after that. The peak of the frequency over each reference cycle from
the request to lock stays within 1 % of the larger of the old and new targets. The first
comparison after release lags by the divider's start and puts a short spike on Vctrl, so a
single ring period can read up to 2.3 % above the target for about 1.4 ns.

In gated mode (step_mode high) clk_en falls at the request. tavlok_clkgate closes after the pulse
in flight, so clk rests low, and band, p, hold and vsel change two reference cycles later, once
the gate is closed. clk_en rises one cycle after lock, and the gate opens on a whole low phase of
the clock, so the first pulse the tile sees is a full pulse at the new frequency. A request that
comes during a gated step is taken at once. Calibration runs with clk_en low, so a reset never
reaches the tile, and the first step after calibration opens the gate at its lock in either mode.

In both modes lock asserts within 1 us of n_req, and lock_lost is masked from the request to the
release and through every tracking move. While locked, the logic walks the running tap to Vctrl
and applies the same shift to every stored tap, so the taps follow temperature and supply. The
comparator is clocked at ref/64 only while hold is low, and its kickback makes sidebands at the
harmonics of ref/64 below -60 dBc at 4 GHz. code_edge is set when the running tap comes within two
taps of either end of the ladder. Vctrl is then near the end of the band's reach, and the tile
should be given a reset, whose calibration chooses the bands again, before a further drift.

.. list-table:: DVFS figures, clean-clone CI run of commit 4b88706
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - Run
   * - Peak f over each reference cycle over the larger target, running mode, worst of 20 steps
     - [≤ 1.01]
     - 1.00643
     - 1.00523
     - 1.00565
     - model bench
   * - The same over single ring periods (figure, not a row)
     -
     - 1.01875
     - 1.01364
     - 1.02293
     - model bench
   * - Lock after n_req, running mode (us) (model, with the wide flags set 100 ps past the
       reset; the transistor PFD flags smaller errors, so lock can come later)
     - ≤ 1
     - 0.640
     - 0.612
     - 0.640
     - model bench
   * - Lock after n_req, gated mode (us) (the same model; lock and clk_en can come later)
     - [≤ 1]
     - 0.640
     - 0.620
     - 0.640
     - model bench
   * - Relock from the tracked taps after 0 to 100 C drift, worst of 20 steps (us)
     - [≤ 0.5]
     - 0.275
     - 0.323
     - 0.203
     - model bench
   * - Relock from the tracked taps after a move from the other supply end (us)
     - [≤ 0.5]
     - 0.263
     - 0.355
     - 0.199
     - model bench
   * - Stored tap against the tap nearest the lock voltage, after both moves (taps)
     - [≤ 1]
     - 1
     - 1
     - 1
     - model bench
   * - Sideband at 4 GHz from the comparator's kickback (dBc)
     - [≤ -60]
     - -63.9
     - -64.3
     - -64.8
     - model bench
   * - clk pulses from a gated request to lock, and pulses shorter than 45 % of the target
       period after
     - [0 and 0]
     - 0, 0
     - 0, 0
     - 0, 0
     - gated bench
   * - Delay added by the gate's NAND2 (ps)
     - [≤ 10]
     - 2.22
     - 2.67
     - 1.91
     - buffer bench

The gated bench runs the transistor ring, buffer and tavlok_clkgate through an upward gated step
from N = 8 to 16, with clk_en, band, p, hold and vsel from tavlok_ctrl's RTL in d_cosim and the
loop ideal.
The plot below is the step with the largest gap between lock voltages at tt (N = 16 to 12) in
each mode, from the model bench in the same run.

.. image:: plots/dvfs_tt.png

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
     - 193
     - Steering pump, UP source 228 slvt fins by 15 in series, DN source 125 lvt fins by 20,
       32-fin steering pairs driven over about 0.4 V between stacked rvt rail diodes, a replica
       branch held at v(c1) for Vbp by an amplifier with 16-fin by 8 inputs and 8-fin by 4
       loads, and a two-stage dummy buffer. Each pair turns its dummy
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

The figures are from one run of ``.ci/run`` on a clean clone of commit 4b88706, which runs
``signoff run signoff/tavlok.toml`` at tt (0.70 V, 25 °C), ss_hot (0.665 V, 100 °C, resistors
+20 %, capacitors +15 %) and ff_cold (0.735 V, 0 °C, resistors -20 %, capacitors -15 %). Every
figure is from a schematic with estimated wire loads of 0.15 fF a net, and none is from an
extracted layout. Limits in brackets are the project's own rows beyond the specification. The
pump's rows are from its benches on commit cf0955d, as their Run column says.

The loop bench closes the loop on transistors at N = 16 and N = 8. Its settling runs use the
transistor PFD, pump, filter and bias with the Verilog-A oscillator fitted to the ring at that
corner, on the band that calibration would store for 4 GHz and for 2 GHz, and its ten-cycle run
uses all 796 transistors of tavlok_pll at N = 16, started in lock with a 25 ps lag. The
model bench measures the blocks at the corner (the ring's 16 bands and gain, the shifts to the
other temperature and supply ends, the pump's currents and in-lock ripple, R, C1 and C2 from an
AC run of the filter, the PFD's reset width and the hold switch). It then runs the behavioural
loop around tavlok_ctrl's RTL in d_cosim through a cold start that calibrates all five N, the 20
ordered DVFS steps, and a cold start at the other temperature end and at the other supply end
followed by five steps each. Bandwidth and phase margin come from the open-loop gain with the
fitted block figures at each N's lock point, including the Tref/2 sampling lag, and the
predicted overshoot of a 100 ps phase step at N = 16 agrees with the behavioural loop's own
(9.72 % against 9.63 % at tt).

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
     - 2.82
     - 2.74
     - 2.48
     - loop bench, settling run
   * - Static phase error at N = 8 (ps)
     - [≤ 20]
     - 3.03
     - 2.92
     - 2.63
     - loop bench, settling run
   * - Power at 4 GHz (mW)
     - ≤ 12 at tt [≤ 1.0 at tt]
     - 0.969
     - 
     - 
     - loop bench, ten-cycle run
   * - Model against transistors, 100 ps step (% of step)
     - ≤ 20
     - 2.04
     - 2.14
     - 2.27
     - loop bench
   * - Noise budget's loop against transistors (% of step)
     - ≤ 20
     - 1.81
     - 1.75
     - 1.95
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
     - 64.5
     - 64.4
     - model bench
   * - Reference spur at 4 GHz (dBc)
     - ≤ -32
     - -63.3
     - -65.7
     - -63.0
     - model bench
   * - Relock, worst of 20 DVFS steps (us)
     - ≤ 1
     - 0.235
     - 0.255
     - 0.187
     - model bench
   * - Relock after 0 to 100 C drift (us)
     - ≤ 1
     - 0.275
     - 0.323
     - 0.203
     - model bench
   * - Relock from codes stored at the other supply end (us)
     - ≤ 1
     - 0.263
     - 0.355
     - 0.199
     - model bench
   * - Lock asserted after n_req, running and gated mode (us) (model, with the wide flags set
       100 ps past the reset; the transistor PFD flags smaller errors, so lock and, in gated
       mode, clk_en can come later)
     - ≤ 1 [≤ 1]
     - 0.640, 0.640
     - 0.612, 0.620
     - 0.640, 0.640
     - model bench
   * - Peak f over each reference cycle over the larger target, running steps
     - [≤ 1.01]
     - 1.00643
     - 1.00523
     - 1.00565
     - model bench
   * - Relock from the tracked taps after drift and after a supply move (us)
     - [≤ 0.5]
     - 0.275, 0.263
     - 0.323, 0.355
     - 0.203, 0.199
     - model bench
   * - Stored tap against the nearest tap after both moves (taps)
     - [≤ 1]
     - 1
     - 1
     - 1
     - model bench
   * - Sideband from the comparator's kickback at 4 GHz (dBc)
     - [≤ -60]
     - -63.9
     - -64.3
     - -64.8
     - model bench
   * - Wake to lock, and after 0 to 100 C drift asleep (us)
     - [≤ 1.5]
     - 0.904, 0.940
     - 0.876, 0.940
     - 0.896, 0.912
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
     - 1.21
     - model bench, noise budget
   * - Figure of merit, jitter and the loop's power (dB)
     - [≤ -234 at tt]
     - -237.2
     - 
     - 
     - model and loop benches
   * - Lowest frequency, band 0 (GHz)
     - ≤ 2 [≤ 1.7 at ff_cold]
     - 1.16
     - 0.852
     - 1.67
     - ring bench
   * - Highest frequency, band 15 (GHz)
     - ≥ 4 [≥ 4.6 at ss_hot]
     - 6.38
     - 4.75
     - 8.44
     - ring bench
   * - Band overlap (% of a step)
     - ≥ 20
     - 100
     - 65.5
     - 131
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
     - 0.960
     - ring bench
   * - Ring shift, 0 to 100 C (%)
     - ≤ 3
     - 1.64
     - 1.53
     - 1.90
     - ring bench
   * - Reach margin each side of 0.35 V (%)
     - ≥ 0
     - 3.27
     - 0.604
     - 4.71
     - ring bench
   * - Ring power at 4 GHz (mW)
     - ≤ 2.5 at tt
     - 0.564
     - 
     - 
     - ring bench
   * - clk duty cycle (%)
     - 45 to 55
     - 50.4 to 50.7
     - 50.3 to 50.6
     - 50.2 to 50.8
     - ring bench
   * - Buffer power at 4 GHz (uW)
     - ≤ 1000
     - 60.3
     - 52.8
     - 71.4
     - buffer bench
   * - Ring to ckdiv delay (ps)
     - ≤ 100
     - 12.6
     - 17.1
     - 9.24
     - buffer bench
   * - clk edge, 20 to 80 % (ps)
     - ≤ 25
     - 14.0
     - 20.6
     - 10.2
     - buffer bench
   * - Delay added by the clock gate (ps)
     - [≤ 10]
     - 2.22
     - 2.67
     - 1.91
     - buffer bench
   * - clk pulses in a gated step, and short pulses after lock
     - [0 and 0]
     - 0, 0
     - 0, 0
     - 0, 0
     - gated bench
   * - UP/DN mismatch, 0.25 to 0.45 V (%)
     - ≤ 5
     - 0.00517
     - 0.0267
     - 0.00210
     - pump bench, cf0955d
   * - UP/DN mismatch, worst of 20 seeds (%)
     - ≤ 5 [≤ 4.25]
     - 1.66
     - 1.58
     - 1.80
     - pump_mismatch bench, cf0955d
   * - Pump over bias current
     - ≤ 8
     - 5.47
     - 5.28
     - 5.66
     - pump bench, cf0955d
   * - Static phase offset, 0.25 to 0.45 V (ps)
     - ≤ 10
     - 2.20
     - 2.86
     - 1.92
     - offset bench, cf0955d
   * - PFD reset width (ps)
     - 40 to 80
     - 53.1 to 53.1
     - 70.8 to 70.8
     - 43.6 to 43.6
     - pfd bench
   * - vpre error sinking 50 uA (mV)
     - ≤ 5
     - 1.14
     - 1.59
     - 0.948
     - bias bench
   * - vpre error sourcing 50 uA (mV)
     - ≤ 5
     - 0.816
     - 1.21
     - 0.654
     - bias bench
   * - vpre error over the 32 taps, with no load and under 50 uA (mV)
     - [≤ 3]
     - 1.16
     - 1.64
     - 0.967
     - bias bench
   * - Taps of vsel that miss their own tap
     - [0]
     - 0
     - 0
     - 0
     - bias bench
   * - Bias settling after en (ns)
     - ≤ 256
     - 66.6
     - 110
     - 41.7
     - bias bench
   * - Bias power (mW)
     - ≤ 0.2
     - 0.110
     - 0.102
     - 0.143
     - bias bench
   * - Comparator offset, 3 x worst of 20 seeds (mV)
     - [≤ 3 at tt]
     - 2.38
     - 
     - 
     - vcomp_mismatch bench
   * - Comparator kickback into vctrl (mV)
     - [≤ 0.1]
     - 0.0332
     - 0.0159
     - 0.0661
     - vcomp bench
   * - Preset error after 16 cycles, from 0.45 V (mV)
     - ≤ 5
     - 0.195
     - 1.76
     - 0.0104
     - filter bench
   * - Vctrl to vpre at release (mV)
     - ≤ 5
     - 0.144
     - 1.02
     - 0.00100
     - sequence bench
   * - Vctrl drift over a trial (mV)
     - ≤ 2
     - 0.466
     - 0.390
     - 0.562
     - sequence bench
   * - Start-up, en to Vctrl on vpre (ns)
     - ≤ 256
     - 51.7
     - 58.9
     - 37.0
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
     - 0.0845
     - 
     - 
     - flow bench
   * - Hold slack, slow and fast corners (ns)
     - ≥ 0
     - 0.0196
     - 
     - 
     - flow bench

In the same run the loop bench took 1,379 to 1,727 CPU seconds a corner and the model bench 725
to 985 s. The divider_logic bench drives the transistor ring,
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

Power by block
--------------

At 4 GHz and tt the loop draws 0.969 mW in the ten-cycle transistor run of the loop bench (loop
bench at tt on commit fbd59d3), within the project's 1.0 mW row, and the control logic adds
0.160 mW (flow bench on commit 85cbdbe), so the IP takes 1.129 mW against the specification's
12 mW. The block figures below are from the clean-clone CI run of commit 4b88706.
Each analog figure below is from the block's own bench with the block on its own supply, which
is why they add up to 0.956 mW and not to the loop's figure exactly.

.. list-table:: Power at tt, 0.70 V, 25 °C
   :header-rows: 1

   * - Block
     - Power (uW)
     - Budget (uW)
     - Run
   * - tavlok_ring at the 4 GHz lock point
     - 564.2
     - 2500
     - ring bench, clean-clone run of 4b88706
   * - tavlok_pump with its dummy buffer and replica amplifier, pulsing as in lock
     - 207.9
     - 300
     - pump bench, clean-clone run of 4b88706
   * - tavlok_bias, core and vpre buffer
     - 110.2
     - 200
     - bias bench, clean-clone run of 4b88706
   * - tavlok_buffer into 20 fF and the divider
     - 60.3
     - 1000
     - buffer bench, clean-clone run of 4b88706
   * - tavlok_div2 and tavlok_divp, N = 16
     - 8.5
     - 1000
     - divider bench, clean-clone run of 4b88706, 16.1 uW at 7.58 GHz scaled to 4 GHz
   * - tavlok_pfd in lock
     - 4.6
     - 100
     - pfd bench, clean-clone run of 4b88706
   * - tavlok_pll, all blocks
     - 969
     - 1000
     - loop bench, ten-cycle run, at tt on commit fbd59d3
   * - tavlok_ctrl, routed
     - 159.7
     - 
     - flow bench on commit 85cbdbe, vectorless
   * - Total
     - 1129
     - 12000
     - 

The divider bench clocks the dividers from the ring at band 15 with Vctrl at vdd, so its row
holds the 16.1 uW at 7.58 GHz, and the 4 GHz figure is that one scaled by frequency without a
leakage term. The ring takes 2.3 times its first current for the jitter (Phase noise and jitter).
The logic is 14 % of the total.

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

.. list-table:: Random jitter by source, ps rms, 1 to 125 MHz at 4 GHz (model bench, clean-clone run of 4b88706)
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
     - 1.21
   * - Phase noise at 1 MHz (dBc/Hz)
     - -109.1
     - -107.5
     - -111.1
   * - Figure of merit (dB)
     - -237.2
     - -236.9
     - -237.2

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

.. list-table:: Supply pushing at 4 GHz (model bench, clean-clone run of 4b88706)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Pushing at 10 Hz, held ring (MHz/V)
     - 645
     - 1128
     - 404
   * - Bank switches that are on (MHz/V)
     - -66 (bit 1)
     - none on (band 15)
     - -45 (bits 0 and 2)
   * - Pushing at dc, the sum (MHz/V)
     - 580
     - 1128
     - 359
   * - Its gap to ring runs 5 mV either side of the supply (%, row supply_agreement, at most 20)
     - 3.6
     - 4.7
     - 13.2
   * - Pushing at 1 and 10 MHz (MHz/V)
     - 150, 150
     - 290, 357
     - 153, 152
   * - Jitter from 1 mV rms of white supply noise, 1 to 125 MHz (ps)
     - 0.20
     - 0.46
     - 0.20
   * - Spur at 4 GHz from a 5 mV tone at its worst frequency (dBc)
     - -31.4 at 5.6 MHz
     - -24.9 at 8.9 MHz
     - -31.5 at 6.3 MHz

The tile's supply near the loop bandwidth must be held well under a millivolt for the clock to
stay clean, because a 5 mV tone there makes a spur of -25 to -32 dBc. The remaining gap to the
ring runs, up to 13.2 % at ff_cold, is not explained (design notes, "Supply pushing against the
ring runs at ff_cold"), so the supply figures carry about 13 % of doubt.

Model against the transistors
-----------------------------

The loop bench runs the behavioural loop of ``model/loop.sp`` and the noise budget's sampled loop
with the block figures that it measured at the corner, from the same 100 ps phase step at N = 16
as its transistor settling run. The largest gap at any reference cycle is at most 2.27 % of the
step for the model and 1.95 % for the budget's loop over the corners (rows model_agreement and
budget_agreement, at most 20 %; clean-clone CI run of 4b88706). The continuous loop with a lag of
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
every bias voltage where it was. Near 0.45 V at ss_hot the UP stack is close to triode and its
current follows its drain, so the replica passes any offset of its amplifier on to the output as
UP/DN mismatch. The amplifier's inputs and loads are therefore stacks on several times the area
of a plain pair (16 fins by 8 and 8 fins by 4). The preset switch needs complementary gate drive at
Vctrl near mid-rail, so the filter takes vdd as well as the planned ports.

Area
----

Every capacitor is a metal finger capacitor on M1 to M7, at 13.6 fF/um^2 from the coupling
figures of the asap7 platform's extraction rules, so no capacitor leaks and the ideal elements of
the netlists stand for them. The kit has no resistor device, so every resistor is priced as a
metal meander at 5.46 kOhm/um^2. A transistor takes its fingers of up to three fins and two
diffusion breaks, each gate pitch taking 54 by 135 nm, half of a 270 nm row, and the sum is divided by 0.7 for
routing. C1 (25 pF) alone takes 1,839 um^2. As a thin-oxide device it would save no area under
the same rule and would leak 44 to 126 nA at ff, 100 °C, so it stays a metal capacitor. The table
is written by ``make area`` (benches/area.py) from the netlists of commit cf0955d, with tavlok_ctrl at its routed die
from the flow bench on commit 85cbdbe. It is an estimate from the
schematics, and no layout exists.

.. list-table:: Area estimate by cell (um^2)
   :header-rows: 1

   * - Cell
     - Transistors
     - Devices
     - Capacitors
     - Resistors
     - Total
   * - tavlok_pfd
     - 110
     - 3.9
     - 0.4
     - 0
     - 4.4
   * - tavlok_pump
     - 193
     - 68.0
     - 338.5
     - 0
     - 406.5
   * - tavlok_filter
     - 6
     - 0.7
     - 1868.9
     - 0.6
     - 1870.3
   * - tavlok_bias
     - 166
     - 10.1
     - 382.6
     - 14.1
     - 406.8
   * - tavlok_ring
     - 89
     - 18.4
     - 762.3
     - 588.8
     - 1369.5
   * - tavlok_buffer
     - 22
     - 0.9
     - 0.9
     - 55.0
     - 56.8
   * - tavlok_clkgate
     - 56
     - 1.7
     - 0
     - 0
     - 1.7
   * - tavlok_vcomp
     - 60
     - 191.3
     - 164.1
     - 223.6
     - 579.0
   * - tavlok_div2
     - 20
     - 0.6
     - 0
     - 0
     - 0.6
   * - tavlok_divp
     - 156
     - 4.9
     - 0
     - 0
     - 4.9
   * - tavlok_pll
     - 878
     - 300.8
     - 3517.6
     - 882.2
     - 4700.5
   * - tavlok_ctrl
     -
     - 423.9
     - 0
     - 0
     - 784.0
   * - tavlok
     -
     - 724.7
     - 3517.6
     - 882.2
     - 5484.5

The ring's megohm resistors (Rstart, Rcas, Rcasf and Rfil, 589 um^2 as metal) and the buffer's
150 kOhm feedback resistors, whose meanders would load a0 and b0 with about 12 fF, are still to
become devices (Open items).

Open items
----------

Every row of the specification is met at every corner. Two items in ``signoff/pending`` are shown
out of reach by analysis and three attempts recorded in the design notes, and one more is open
until the ring's enable of the sleep work gives it a port. None is a row of the specification's
own. The ring's side of sleep and the short pulses at wake are not built yet, so the power asleep is
still the ring's, and the area estimate still prices the megohm
resistors as metal. Both stand in the same list. The project's row tap_error reads 3 at ss_hot
against its limit of 1 (model bench at ss_hot on 2290b13). It read 2 in the clean-clone CI run
of 39cc19d, after the buffer took sleep, and one tap more with the rebuilt replica amplifier
(design notes, Tap error at ss_hot after the buffer's sleep switches, and Replica amplifier offset
at ss_hot).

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
