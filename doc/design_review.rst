Design review
=============

The plan was reviewed before any design work, by reviewers who had only the requirements and the
plan, and again in a second pass that worked cases from the plan and the specification without
simulation. Each finding below was checked against the plan before it was accepted. The table
keeps the failing case, its severity, the fix and the test or run that covers it. A finding whose
part is not built yet says so, and its case stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - fatal
     - Bands sized at the Vctrl ends, while calibration judged the end bands at 0.35 V. At
       ff_cold band 0 at 0.25 V reached 2.02 GHz and N = 8 got cal_fail; N = 16 failed the
       same way at ss_hot.
     - Band 0 at most 1.35 GHz at 0.25 V and band 15 at least 5.7 GHz at 0.45 V at tt, with
       the bank capacitors' corner scaling included. Calibration keeps the bracketing band
       with the larger reach margin.
     - Ring bench at every corner (``fmin_ghz``, ``fmax_ghz``, ``band0_mid_ghz``,
       ``band15_mid_ghz``). The calibration half is not covered yet, because the logic and
       the model are not built.
   * - DR-2
     - fatal
     - A plain starving device gives kv from 2.6 to 0.57 per V, so a lock at 0.45 V gives
       fc = 4.8 MHz. The pump's sampling costs 7 to 9 degrees that a continuous model misses.
     - A linear V-to-I added to a fixed current holds kv at 1.2 to 1.6 per V. The filter is
       4 kOhm, 20 pF, 1 pF (b = 21). The model takes its margin from the sampled loop.
     - Ring bench ``kv_min``, ``kv_max`` and ``kv_spread`` at five Vctrl points. The model
       half is not covered yet.
   * - DR-3
     - fatal
     - A code stored at 0 C leaves N = 16 needing Vctrl of 0.49 to 0.53 V at 100 C.
     - Reach each side of 0.35 V at least half a step, one count and the drift. The ring's
       fixed current is temperature-compensated. A relock from a code stored at the other
       temperature end is a binding row.
     - Ring bench ``reach_pct``. relock_drift is not covered yet (the model is not built).
   * - DR-4
     - fatal
     - hold reached only the filter, so the PFD drove vpre during every calibration trial,
       a one-cycle hold needed an 86 Ohm switch, and the first comparison after release
       was a whole period.
     - park holds the PFD in reset. vpre is a buffered tap. Hold lasts 16 cycles through a
       switch of at most 700 Ohm. Release order: hold and the dividers on a rising ref edge,
       park on the next falling edge.
     - Filter bench (preset from 0.25 and 0.45 V), sequence bench (start-up, one trial and
       one DVFS step on transistors: ``preset_error_mv``, ``trial_drift_mv``,
       ``first_pulse_ratio``). The logic half is not covered yet.
   * - DR-5
     - serious
     - Untrimmed, a 50 uA pair of small devices mismatches by about 10 % per sigma, and
       the plan met the row only through a servo.
     - No servo. Sources sized for the row untrimmed (long fin stacks), mirror references of
       the same area, a replica branch held at v(c1).
     - Pump bench and pump_mismatch bench as built, with no trim. A test in which a planted
       10 % offset reads 10 +- 1 %.
   * - DR-6
     - serious
     - The servo wound to a rail during start-up and calibration.
     - Resolved by DR-5 and DR-4.
     - Sequence bench.
   * - DR-7
     - serious
     - A dc sweep cannot run a servo.
     - Resolved by DR-5.
     - Pump bench.
   * - DR-8
     - serious
     - A one-count window accepts a loop 1 to 3 % off frequency.
     - Gray count sampled on the falling ref edge, two exact windows and no wide pulse for
       lock, lock_lost on any slip. up_wide and dn_wide come from the PFD.
     - PFD bench (``up_wide`` after a 200 ps lag). The logic half is not covered yet.
   * - DR-9
     - serious
     - A divider that miscounts at the ring's top makes acquisition run away.
     - Both dividers count correctly up to band 15 with Vctrl at vdd at ff_cold.
     - Divider bench at every corner (``count_errors``).
   * - DR-10
     - serious
     - A pseudo-differential ring whose coupling is stronger than the starved path can latch.
     - Size the coupling against the starved path at the lowest current.
     - Ring bench ``latch_free`` from both latch states at 0.2 V and at vdd, every corner.
   * - DR-11
     - serious
     - A smooth 4 GHz oscillator output made the settling run 25 minutes a corner.
     - The oscillator emits the divided phase at 250 MHz, the settling run lasts 0.5 us, and
       every run prints its CPU time.
     - Loop bench ``cpu_settle_s``, ``cpu_ten_s`` and ``cpu_s`` in the CI log. The settling run
       took 349 to 389 CPU seconds in the CI run of commit 26ff99b, but the ten-cycle run on all 609
       transistors took 703 to 1,037 s, so the loop bench ran 21 to 28 minutes a corner, over the
       15-minute aim. This
       stands in the pending list.

Second review
-------------

The second pass worked three cases through the plan. Each was then run on the shortest bench
that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R2-1
     - serious
     - A band code stored at 0.735 V is reused at 0.665 V. Reach from 0.35 V is 12 to 16 %, and
       half the top step, one count and the temperature drift use about 14 % of it, while a ring
       with a fixed current and full swing moves about 10 % with that supply change. No row
       relocks at the other supply.
     - Add the supply shift to the reach budget, meet it with a supply-compensated ring and even
       band steps, and relock from codes stored at the opposite supply and temperature. The case
       holds on transistors: the ring moves 6.7 to 7.4 % between 0.665 and 0.735 V, and its reach
       is 10.8 to 13.0 %. Not fixed yet.
     - Ring bench ``supply_shift_pct`` and ``reach_pct`` at every corner. The relock run needs the
       model bench, which is not built.
   * - R2-2
     - serious
     - Three bits cannot carry P = 8. If the logic sends P - 4 and the divider reads P, N = 16
       locks at 2 GHz with lock asserted.
     - One code for both ports: p = P - 4, 000 for P = 4 to 100 for P = 8. The unused codes divide
       by 8. The divider takes a new code only at its terminal count.
     - Divider bench at every corner, on the transistor ring, buffer and dividers, through the five
       codes and the changes between them (``count_errors``). The run driven by the logic's own
       codes waits for the logic.
   * - R2-3
     - serious
     - At cold start the first calibration trial counts after 64 ns, before ibias, vpre and the
       filter have settled, so the binary search can discard the right half and set cal_fail.
     - The sequencer waits 64 reference cycles (256 ns) after en before its first trial, longer
       than the settling that the sequence bench measures on transistors.
     - Sequence bench ``startup_ns`` (row startup_settle, at most 256 ns) at every corner. The
       wait itself belongs to the logic, which is not built.
