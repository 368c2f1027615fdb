Design review
=============

The plan was reviewed before any design work, by reviewers who had only the requirements and the
plan, and again in a second pass that worked cases from the plan and the specification without
simulation. The first loop on transistors was then reviewed from its netlists, benches and
waveforms, and its logic and model plan once more from worked cases. Each finding below was checked against the plan before it was accepted. The table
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
       ``band15_mid_ghz``). Logic bench cases ``dr1_inside_*`` (a target above band 15's half
       step stores a code) and ``dr1_outside_*`` (cal_fail), ``code_larger_margin_n*``.
       ``calibration_misses`` = 0 in the model bench at every corner (row calibration).
   * - DR-2
     - fatal
     - A plain starving device gives kv from 2.6 to 0.57 per V, so a lock at 0.45 V gives
       fc = 4.8 MHz. The pump's sampling costs 7 to 9 degrees that a continuous model misses.
     - A linear V-to-I added to a fixed current holds kv at 1.24 to 2.06 per V over the corners
       (the planned 1.2 to 1.6 is out of reach, design notes). The filter is
       4 kOhm, 20 pF, 1 pF (b = 21). The model takes its margin from the sampled loop. R is now
       3 kOhm, set from the measured gain of the supply-independent ring.
     - Ring bench ``kv_min``, ``kv_max`` and ``kv_spread`` at five Vctrl points. Model bench
       ``bandwidth_mhz`` and ``phase_margin_deg`` from the loop gain with the Tref/2 lag at each
       N's lock point and at both ends of each stored band's reach, checked against the overshoot
       of the behavioural phase step (``predicted_overshoot_pct``, ``phase_step_overshoot_pct``).
       Loop bench ``model_error_pct`` and ``budget_error_pct`` (rows model_agreement and
       budget_agreement) at every corner: the behavioural loop and the noise budget's sampled
       loop against the transistor settling run's 100 ps step, cycle by cycle.
   * - DR-3
     - fatal
     - A code stored at 0 C leaves N = 16 needing Vctrl of 0.49 to 0.53 V at 100 C.
     - Reach each side of 0.35 V at least half a step, one count and the drift. The ring's
       fixed current is temperature-compensated. A relock from a code stored at the other
       temperature end is a binding row.
     - Ring bench ``reach_pct``, ``temp_shift_pct`` and ``reach_margin_pct`` at every corner.
       Model bench ``drift_relock_us`` (row relock_drift): calibration at the other temperature
       end, the oscillator's fit switched to the corner's temperature, then a step.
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
       ``first_pulse_ratio``). Logic bench checks ``parked_whenever_hold``, ``release_order``,
       ``preset_at_least_16_cycles`` and the 16-cycle release of every ``dvfs_step_*``. The
       model bench runs the same sequence through the RTL in d_cosim.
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
     - PFD bench (``up_wide`` after a 200 ps lag). Logic bench cases ``capped_*_never_locks``
       (the model ring 0.5, 1, 2 and 3 % short on each side) and ``jump_*_sets_lock_lost``.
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
     - Loop bench ``cpu_settle_s``, ``cpu_ten_s`` and ``cpu_s``, and model bench ``cpu_s``, in
       the CI log.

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
       held on the first ring (6.7 to 7.4 % between 0.665 and 0.735 V against a reach of 10.8 to
       13.0 %). The ring's current now depends on Vctrl and a local reference only (R3-1).
     - Ring bench ``supply_shift_pct`` (row ring_supply) and ``reach_margin_pct`` at every
       corner. Model bench ``supply_relock_us`` (row supply_relock): calibration with the ring
       fitted at the other supply end, the fit switched, then a step.
   * - R2-2
     - serious
     - Three bits cannot carry P = 8. If the logic sends P - 4 and the divider reads P, N = 16
       locks at 2 GHz with lock asserted.
     - One code for both ports: p = P - 4, 000 for P = 4 to 100 for P = 8. The unused codes divide
       by 8. The divider takes a new code only at its terminal count.
     - Divider bench at every corner, on the transistor ring, buffer and dividers, through the five
       codes and the changes between them (``count_errors``). In the logic bench p equals n_sel
       at every ``dvfs_step_*``. Divider-logic bench ``code_errors`` (row divider_codes) at every
       corner: the transistor ring, buffer and dividers with p and div_rst_n from tavlok_ctrl in
       d_cosim, through the twenty ordered DVFS steps.
   * - R2-3
     - serious
     - At cold start the first calibration trial counts after 64 ns, before ibias, vpre and the
       filter have settled, so the binary search can discard the right half and set cal_fail.
     - The sequencer waits 64 reference cycles (256 ns) after en before its first trial, longer
       than the settling that the sequence bench measures on transistors.
     - Sequence bench ``startup_ns`` (row startup_settle) and bias deck ``settle_ns`` (row
       bias_settle), each at most 256 ns at every corner. Logic bench check
       ``wait_before_first_trial``.

Review of the first loop
------------------------

The first loop was read from its netlists, its benches and the waveforms of a clean-clone CI run,
and its logic and model plan was worked through with the measured figures.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R3-1
     - serious
     - The ring's fixed current was (vdd - Vsg)/Rfix, so the ring moved 6.7 to 8.0 % between
       0.665 and 0.735 V, and at ff, 0.665 V, 100 C kv fell to 0.68 per V with 8.8 % of reach.
     - The ring is starved from a cascoded mirror of a threshold-referenced current inside the
       block and a degenerated V-to-I on Vctrl, so neither share follows the supply.
     - Ring bench ``supply_shift_pct`` (row ring_supply, at most 2 %), ``temp_shift_pct`` (at
       most 3 %), ``reach_margin_pct`` and the gain rows, at every corner. ``make crossings``
       runs the ring bench at the four crossings (doc/crossings.rst). With the resistors and
       capacitors against the transistors the ring misses its supply, temperature, reach and
       gain rows, which stand in ``signoff/pending`` as ring_passives. Model bench supply_relock
       and relock_drift.
   * - R3-2
     - serious
     - The ring swung 0 to about 0.5 V into an inverter whose threshold is near vdd/2, so clk
       was high 55.6 to 58.8 % of its period. The buffer bench drove full-swing edges.
     - The buffer's first stage is ac-coupled and self-biased at its own threshold.
     - Ring bench ``clk_duty_min_pct`` and ``clk_duty_max_pct`` (rows clk_duty_low and
       clk_duty_high, 45 to 55 %) from the transistor ring driving the buffer and divide-by-2
       with 20 fF on clk, at every corner.
   * - R3-3
     - serious
     - A static offset of 8.8 to 18.8 ps at N = 16 against a 5 ps budget, moving with the lock
       voltage, while the DC mismatch was under 1 %.
     - Both steering pairs turn their dummy switch off before their output switch on, and the
       switch rails come from stacked rvt diodes so the off switches stay cut at 100 C.
     - Offset bench ``static_offset_ps`` over Vctrl 0.25 to 0.45 V (row static_offset, at most
       10 ps) at every corner.
   * - R3-4
     - minor
     - A false sentence on the bias ratio in the datasheet, a dead timer in the bench runner,
       and the bias and buffer decks without rows.
     - Sentence and runner corrected. The decks have rows.
     - Bias deck rows vpre_sink, vpre_source, bias_settle and bias_power, and buffer deck rows
       buffer_power, buffer_delay and clock_edge, at every corner in ``signoff run``.
   * - R4-1
     - serious
     - At ss_hot a step to N = 14 could assert lock 0.86 to 1.11 us after n_req.
     - Windows are counted from the first reference cycle after release with no wide pulse.
     - Model bench ``lock_us`` (row lock_time, at most 1 us) at every corner. Logic bench
       ``dvfs_step_*``, each within 1 us.
   * - R4-2
     - serious
     - With an 18.8 ps offset a relock judged to 20 ps takes 0.73 us, and the time grows without
       bound as the offset nears 20 ps.
     - As R3-3.
     - Offset bench, and model bench ``relock_us`` with the pump's net charge per cycle taken
       from its block run at the corner.
   * - R4-3
     - serious
     - A DVFS step stops fb for 16 cycles while ref counts on, so lock_lost fired at every step
       and trial.
     - lock_lost is masked while hold or cal_busy is high, and the count is re-based when park
       is released.
     - Logic bench: no lock_lost through calibration and the 20 ``dvfs_step_*``, and
       ``capped_*_never_locks``. Model bench ``lock_lost_events`` = 0.
   * - R4-4
     - serious
     - Repeating the ring bench's 160 transients at two temperatures cost about 10 CPU-minutes
       before the model started.
     - Short block runs: 16 bands at 0.35 V, the gain on the bands in use, the shifts on three
       bands, five cycles a run.
     - Model bench ``cpu_s`` in the CI log, at most 10 minutes a corner.
   * - R4-5
     - serious
     - With the ring fitted at the corner's supply only, supply_relock stored the same band both
       times and passed by construction.
     - The ring is fitted at the other supply end too, calibrated there, and the fit switched
       before the step.
     - Model bench ``supply_relock_us`` at every corner, with the fitted shift of each band to
       the other supply end printed in its log.

Review of the later work
------------------------

The plan for a second, narrower bandwidth (Icp halved through the bias copy, R raised to
4.24 kOhm by a switched segment, a bw_narrow input on tavlok_ctrl, and rows in the model) was
reviewed from the specification and the plan alone, with loop and noise calculations and no
circuit simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - LW-1
     - fatal
     - Every source in the budget but the pump reaches the output through the loop's high-pass,
       so the narrow mode raises the jitter. At tt it goes from 4.42 to 5.17 ps in the review's
       calculation, over the 5 ps row, and the planned row (narrow below wide) fails.
     - None. The narrow mode is not built, because the premise fails while the ring's bias
       dominates (design notes, Later work).
     - ``make bandwidth``, the budget's own sources moved to the narrow loop: 5.33, 5.74 and
       4.79 ps at tt, ss_hot and ff_cold against 4.42, 4.77 and 3.96 ps.
   * - LW-2
     - major
     - Scaling the measured 10.3 to 12.2 MHz by 0.707 gives 7.28 to 8.63 MHz, so a row set from
       the planned 7.3 to 7.8 MHz fails at the highest kv.
     - A narrow row would be set from the measured wide range. Not built.
     - None, as LW-1.
   * - LW-3
     - minor
     - The shorting switch leaves its on resistance in series with R in the wide mode. At
       300 Ohm the wide loop moves from 12.2 to 13.0 MHz and loses 0.8 degrees, at 3 kOhm it
       loses 4.4 degrees.
     - A switch below 300 Ohm at ss, 0 °C, 0.665 V. Not built.
     - None, as LW-1.
   * - LW-4
     - minor
     - At 26.8 uA a fixed 100 nA offset costs 14.9 ps of static phase error against 7.5 ps in
       the wide mode, and random mismatch grows by up to 1.41.
     - Pump rows at the narrow current. Not built.
     - None, as LW-1.

Review of the specification as built
------------------------------------

The design as it met every binding row (commit d9d2c03) was reviewed from its netlists, benches,
datasheet and a clean-clone CI run, and the plan for a quieter ring was reviewed from worked
cases. The findings that this stage of the design closes are below. The figures are from the
clean-clone CI run of 12df3b5 unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R5-1
     - serious
     - On a fresh machine ``make test`` and ``make loop`` stopped at the first import, because
       only the CI script installed the Python packages.
     - ``requirements.txt`` pins the packages, and ``make test``, ``make loop`` and every other
       target that runs Python install them into the Python that runs make.
     - ``.ci/run`` makes a fresh virtual environment and runs ``make test`` in it, and signoff
       runs the benches with the same environment.
   * - R5-2
     - serious
     - The noise budget left out the PFD, the dividers and the reference.
     - The PFD and the feedback path from the ring through the buffer and both dividers are held
       at each stage's crossing of a transient in lock and taken with ``.noise``. The reference
       is a white floor of -150 dBc/Hz at the ref pin, stated as the IP's requirement on its
       reference.
     - Model bench ``jitter_pfd_ps``, ``jitter_dividers_ps`` and ``jitter_reference_ps`` at every
       corner, in the jitter table and the phase noise plot. The budget stops with one line when
       a table is missing (tests/test_noise_budget.py).
   * - R5-3
     - serious
     - The ring's supply pushing was known only at dc, and a 5 mV tone near the loop bandwidth
       could make a large spur.
     - The ring held at 16 points of its cycle takes an AC source on vdd from 10 Hz to 200 MHz,
       folded with the impulse sensitivity of the nodes it drives, and the bank switches that
       are on add the share of their gate drive, from ring runs; the sum is carried to the
       output through 1 - H. The rebuilt ring's filtered bias gates cut the pushing above their
       corner.
     - Model bench ``supply_jitter_ps_per_mv``, ``supply_spur_dbc`` and ``supply_spur_mhz`` at
       every corner (figures, not rows), and row supply_agreement against ring runs 5 mV either
       side of the supply at every corner.
   * - R5-4
     - serious
     - The datasheet was silent on the tile clock during a DVFS step. A step preset Vctrl at
       0.35 V with the stored band, so the clock left the hold up to a band's reach from its
       target, several percent above it for part of the relock, and there was no gated mode.
     - The DVFS modes: a running mode whose clock never runs above the larger of its old and new
       targets by more than 1 %, and a gated mode in which no pulse reaches the tile from the
       request to lock. Each step presets Vctrl at the stored tap of its N, read at calibration
       and tracked in lock (LR-1 to LR-3, LR-6).
     - The rows of LR-1 to LR-3 and LR-6 below, and the datasheet's section on the DVFS modes.
   * - R5-5
     - minor
     - C1, C2, the bank and the coupling capacitors were ideal elements of no stated kind, and no
       area was given.
     - Every capacitor is a metal finger capacitor on M1 to M7, so none leaks and the ideal
       elements stand for them. C1 as a thin-oxide device would leak 44 to 126 nA at ff, 100 C,
       adding up to 7.8 ps of static phase error, for no saving in area. ``make area``
       (benches/area.py) estimates every cell from its fins, the kit's gate and fin pitch, and the
       capacitors and resistors at densities from the asap7 platform's extraction rules, and the
       comparator's 100 MOhm keeper became an off transistor.
     - doc/tables/area.csv and the datasheet's area table, tests/test_area.py on small netlists
       and on the blocks themselves, and the design notes (Capacitors and area).
   * - R5-6
     - serious
     - At ss_hot the 20-seed run read 6.37 % (7f68e30), as the replica amplifier's offset moved
       rep off c1 where the UP current follows its drain.
     - Amplifier inputs 16 fins by 8, loads 8 fins by 4.
     - ``pump_mismatch_run`` at every corner, ``pump_mismatch_run_hot``.
   * - R5-7
     - minor
     - The datasheet put the wide flags 100 ps past the reset and took lock after n_req from a
       model flagging there; four inverters flag smaller errors.
     - Port table says four inverters; lock rows name their model.
     - Documents only.
   * - LR-1
     - fatal
     - On an upward step whose new lock voltage lies 0.1 V below the old one, the new band would
       run at the old Vctrl, 1.15 to 1.23 times its target, until vpre had moved the filter.
     - Where the new tap lies below the running tap, a running step presets Vctrl with the old
       band kept, loads the new band 16 cycles later, and releases two cycles after that.
     - Model bench ``step_overshoot`` at every corner, the peak over each reference cycle of the
       twenty ordered running steps, with the step of the largest gap between lock voltages
       printed apart (``gap_step_overshoot``) and the single ring period printed as
       ``step_cycle_overshoot``. The logic bench runs both modes through the twenty steps.
   * - LR-2
     - major
     - A tap interpolated from 64-cycle counts would be up to 1.56 % off, and stored taps go
       stale with temperature and supply, so a step would start up to 4.7 % above its target.
     - Calibration ends by locking each N once with clk gated and reading its tap by
       successive approximation through tavlok_vcomp. In lock the running tap follows the C1
       node through the comparator, and every stored tap takes the same shift. The ladder has 32
       taps, 6.5 mV apart, and the comparator's offset is at most 3 mV at 3 sigma.
     - Model bench ``tap_error``, ``drift_relock_tracked`` and ``supply_relock_tracked`` at every
       corner, bias bench ``vpre_error`` and ``tap_select``, comparator bench ``vcomp_offset``
       (tt, 20 seeds), ``vcomp_kickback`` and ``vcomp_decisions``, model bench
       ``kickback_spur``, and logic bench ``logic_tap_error``.
   * - LR-3
     - fatal
     - A gate whose enable passed a synchroniser after band and hold had changed would let the
       step's transient pulses reach the tile, and a gate after the buffer would add two stages.
     - In gated mode clk_en falls at the request, and band, p, hold and vsel change two reference
       cycles later. clk_en resets low. tavlok_clkgate synchronises clk_en on ckdiv and holds it
       in a latch transparent while the clock chain's input is low, and its enable drives a NAND2
       that replaces the middle inverter of the clk chain.
     - Gated bench on transistors at every corner (``gated_pulses`` and
       ``gated_short_pulses``), buffer bench ``gate_delay`` and the ring bench's duty rows, the
       planted fault fault_clkgate (a latch transparent while the clock is high, caught by
       ``gated_short_pulses``), and the logic bench's reset and gated-step cases.
   * - LR-4
     - major
     - Asleep with the ring stopped, the buffer's self-biased first stages would rest at their
       thresholds, at least 50 uW against the 20 uW asleep, and the tap ladder would draw 7 to
       10 uW.
     - tavlok_buffer takes sleep. Pass gates open Rfba and Rfbb and 1-fin PMOS devices pull a0
       and b0 to vdd, so clk and ckdiv rest low. The ladder has a footer on en, the comparator is
       off with en, the dividers are held in reset and the gate closes first. The ring does not
       take sleep yet, so the whole loop's power asleep is still open.
     - Buffer bench ``buffer_sleep_power`` and comparator bench ``vcomp_off_power`` at every
       corner, the planted fault fault_sleep (Rfba left connected asleep, caught by
       ``buffer_sleep_power``), and the sleep bench of tavlok_pll on transistors at every corner
       (``sleep_pulses``, met, and ``sleep_power`` with ``sleep_power_hot``, pending while the
       ring does not sleep). Short pulses at wake have no transistor bench yet.
   * - LR-5
     - major
     - A 1:4 mirror with a stacked diode would leave 1.45 to 1.95 ps of bias jitter at 1.6 times
       the ring current, and the stacked diode takes the V-to-I's headroom at 0.665 V.
     - The fixed share has its own source into vtop with a gate filtered at 29 to 58 kHz, only
       the V-to-I share is mirrored, at 1:2, and the ring current is 2.3 times the first loop's,
       sized from ``.noise`` of the branch (design notes, Ring bias).
     - Model bench ``jitter_ring_bias_ps`` and ``jitter_ps`` at every corner (rows jitter_quiet
       and jitter_corners), every ring row at every corner, and fault_ring_filter. The crossings
       (doc/crossings.rst) and doubled wire loads (doc/wire_margins.rst) are rerun for the new
       ring.
   * - LR-6
     - major
     - The vpre taps divide vdd, so ±5 % moves the 0.35 V tap by ±17.5 mV, 2.7 taps, and a tap
       stored at one supply end would start a step 3 to 5 % off at the other.
     - The taps stay a fraction of vdd, and tracking covers the supply as it covers temperature.
       The ring's lock voltages move with the supply by nearly the same ratio as the taps, and
       every stored tap takes the running tap's shift (design notes, Tap error after the moves).
     - Model bench ``tap_error`` and ``supply_relock_tracked`` after the supply has moved from
       the other end of its range, at every corner.
