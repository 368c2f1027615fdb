Design notes
============

Each note records a failure met while the blocks and benches were built, with its cause and the
fix that is in the design now. Notes are grouped by block.

Loop filter
-----------

Phase margin at ss_hot with the new ring
   With the supply-independent ring, kv at the lock points rose to 1.5 to 1.6 per V at ss_hot,
   and with R at 4 kOhm the crossover came to 12.2 to 14.8 MHz. At ss_hot R and C1 put the zero
   at 1.44 MHz and the pole at 30 MHz, so the crossover sat far above their geometric mean of
   6.6 MHz and the margin with the Tref/2 lag read 47.7 to 52.4 degrees (model bench at ss_hot).
   The loop gain at the model bench's ss_hot lock points, worked at 2.7 to 4 kOhm with the gain
   and pump current scaled for tt and ff_cold, gave the best worst case at 3 kOhm, so R was set to
   3 kOhm with C1 and C2 unchanged. The values changed again for the ring's whole gain range (next
   note).

Phase margin over the ring's gain range
   With R 3 kOhm, C1 20 pF and C2 1 pF the worst margin with the Tref/2 lag was 57.2 degrees
   (tt), 55.5 degrees (ss_hot) and 54.9 degrees (ff_cold), short of the 57.5 degrees of
   phase_margin_quiet (clean-clone CI run of 1c04de3). With b = 21 the filter's phase peaks at
   65.4 degrees, and the lag takes 0.72 degrees a MHz, so the margin holds only in a narrow band of
   crossover. Worked with loop_gain.margins at the pump currents of the pump bench (53.5, 53.4 and
   64.7 uA at tt, ss_hot and ff_cold) over the ring rows' kv of 0.8 to 2.2 per V, those values
   gave 47.5 to 59.7 degrees and 5.4 to 15.1 MHz. R 3.5 kOhm, C1 25 pF and C2 0.4 pF put the zero
   at 1.8 MHz and the pole at 116 MHz (b = 63.5) and give at least 59.7 degrees and 6.1 to 18.9
   MHz over the same range, so a ring rebuilt anywhere inside its rows keeps the margin. At the
   present lock points the model bench reads 64.0 to 66.5 degrees and 12.5 to 15.0 MHz (commit
   2e5ebbd).

   The lower zero lengthens the end of a relock, because the pump must move 25 % more charge onto
   C1. The worst relock went from 0.255 to 0.359 us (tt), 0.359 to 0.503 us (ss_hot) and 0.195 to
   0.271 us (ff_cold), and lock_time from 0.72 to 0.768 us, 0.78 to 0.86 us and 0.684 to 0.716 us
   (clean-clone run of 1c04de3 against the model bench at 2e5ebbd). In the cycle-by-cycle loop of
   loop_gain.step_response, started 50 mV off the lock point, R 3.6 kOhm, C1 22 pF and C2
   0.35 pF settle to 20 ps about 10 % sooner at ss_hot, with 58.7 degrees and up to 19.5 MHz over
   the gain range. The wider margin was kept.

   The smaller C2 takes the hold switch's charge at release with less capacitance, so trial_drift
   reads 0.463 mV (tt), 0.39 mV (ss_hot) and 0.559 mV (ff_cold) against 0.189, 0.158 and 0.234 mV
   (sequence bench at 2e5ebbd). The ripple at out rises as well, and the spur reads -66.4 dBc
   (tt), -72.5 dBc (ss_hot) and -64.4 dBc (ff_cold) against -76.7, -86.2 and -72.8 dBc. The wider
   loop lowers the jitter at tt from 4.42 to 3.74 ps, with the share of R at 0.690 ps against
   0.71 ps. filter_preset_high reads 1.76 mV at ss_hot against 0.62 mV, from the larger C1 on the
   same switch.
   The transistor loop still locks at the three corners, with a static phase error of 2.54 ps
   (tt), 2.26 ps (ss_hot) and 2.69 ps (ff_cold) and model_agreement of 2.12, 1.48 and 2.19 %
   (loop bench at 2d81147).

Hold switch without a supply
   The planned ports (out, c1, hold, vpre, vss) leave the switch NMOS-only. At ss_hot with vpre
   on the 0.43 V tap its gate overdrive is 0.235 V, and one rvt fin conducts about 380 kOhm, so
   a 700 Ohm switch would need over 500 fins. The filter takes vdd as well, inverts hold and
   uses an rvt transmission gate of 40 fin pairs (25 kOhm a pair at ss_hot, 625 Ohm).

Charge pump
-----------

Single-stage dummy buffer
   A single-stage OTA could not hold the dummy node against 50 uA. The dummy sat 80 to 100 mV
   off c1, and the off switch leaked into out (5.4 % mismatch at 0.45 V). The dummy is held by
   a two-stage buffer whose output stage is a 64-fin slvt PMOS against a 100 uA sink.

Replica amplifier floor
   The replica amplifier's output cannot go below its tail node, so Vbp stuck near 0.28 V at
   ss_hot (4 % mismatch at 0.45 V). The UP source, replica and mirror are slvt, which raises Vbp
   by about 60 mV.

Switch leakage at 100 C
   With gates swinging from 0 to 0.3 V, the UP pair's source node rose to 0.52 V at 100 C and
   the off switch leaked 5 uA into out. Level-shifted rails keep the 0.3 V swing 0.15 V inside
   each rail, and the switches are 32 fins. The replica uses the same gate levels.

Static phase offset
   The offset bench read 7.7 to 8.7 ps at tt and up to 36.7 ps at ss_hot with fb leading, while
   the DC mismatch was under 1.4 %. Two causes were found. At tt the UP pair turned its dummy
   switch off one inverter delay before turning its output switch on, so the charge that the UP
   source left on its drain (a 0.09 V rise) reached out, while the DN pair switched the other way
   round. The UP output switch delivered 2.63 fC a cycle against 2.17 fC for DN. The DN output
   switch now takes its own inverter of dn, so both pairs turn their dummy side off first, which
   alone cut the tt offset from 8.6 to 4.1 ps. At 100 C and 0.45 V the off UP output switch leaked
   0.21 uA into out, because its gate stopped at 0.458 V with the source node at 0.506 V. The
   diodes that set the switch rails are stacked rvt pairs, which widens the gate swing to about
   0.4 V. The offset is at most 3.31 ps (tt), 3.86 ps (ss_hot), 3.26 ps (ff_cold) and 4.08 ps at
   ff, 100 C, 0.665 V (offset bench). The wider swing raised the pump's ripple from 0.19 to
   0.27 mV at tt, inside the 0.5 mV budget.

Single rvt rail diode
   With one rvt fin per rail diode the swing was 0.36 V, and the offset still read 11.2 ps at
   0.45 V at ff, 100 C, 0.665 V. Each diode is now two rvt fins in series.

Mismatch run after the 32-tap ladder
   The larger bias ladder changed the draws of the mismatch seeds, and the mismatch run read
   4.581 % (seed 20) against the 4.25 % margin row (pump_mismatch bench, tt, commit c5a3c9a).
   The replica amplifier's input pair is now stacked four high, 4 x 8 slvt fins a side, which
   halves its offset, and the run reads 2.692 % (seed 20) at commit 73ae66e. The pump bench at
   that commit reads 0.0102, 0.0737 and 0.0046 % mismatch at tt, ss_hot and ff_cold, and 0.817 %
   at ss_hot with R low.

Replica amplifier offset at ss_hot
   Once the mismatch run was held at every corner, it read 6.369 % at ss_hot against 5 % (seed 20
   at 0.45 V, pump_mismatch bench at ss_hot on commit 7f68e30), with 2.692 % at tt and 1.755 % at
   ff_cold. Near 0.45 V at ss_hot the UP stack keeps about 0.16 V from drain to source, too little
   to stay saturated, so its current follows its drain voltage. The replica sets Vbp with its own
   drain at rep, which the replica amplifier holds on c1 only to within its offset, and over the
   20 seeds rep sat up to 26 mV off c1, mostly from the 2-fin loads. In seed 20 rep was 23 mV
   above c1 and the mismatch rose from 2.2 % at 0.35 V to 6.4 % at 0.45 V. The input pair is now
   8 x 16 slvt fins a side and each load 4 x 8 lvt fins, the W/L of the old devices on four and
   sixteen times the area. Over the 20 seeds at ss_hot rep now stays within 9 mV of c1, and the
   run reads 1.662 % (tt), 1.580 % (ss_hot) and 1.796 % (ff_cold) on commit cf0955d. A copy of
   the bench's deck with the loads changed alone read 4.04 % at ss_hot. On seeds 21 to 100 of the
   same deck no seed exceeds 5 % at any corner. The worst, seed 31, reads 4.49 % at ff_cold and is
   flat over Vctrl, so it comes from the sources and not from the amplifier. The pump bench reads
   0.00517, 0.02666 and 0.002101 % (tt, ss_hot, ff_cold) and 0.570 % at ss with R low, and the
   offset bench 2.197, 2.864 and 1.919 ps (commit cf0955d). At doubled wire loads (0.3 fF) the
   mismatch run and the pump bench read the same mismatch, and the offset bench 1.872, 2.106 and
   1.745 ps (signoff sim of the three benches at each corner with wire_cap at 0.3 fF, cf0955d).
   tap_error, pending since the clean-clone CI run of 39cc19d, read 2 at ss_hot there and reads 3
   now (model bench at ss_hot on 2290b13). After the temperature move N = 10 stores tap 24 where
   it stored 25, against the same lock voltage at tap 26.56. Every other row of the model bench
   holds there and at tt and ff_cold (model bench on 03682fc). Why the tracking lands one tap
   lower has not been traced.

Ripple deck stalled at ff_cold with the new replica amplifier
   With the larger replica amplifier the model and loop benches stopped at ff_cold, because their
   ripple deck at 0.27 V ended with "timestep too small" at 0.36 ns on node ref (signoff sim of
   both benches at ff_cold on commit cf0955d). The same deck with the old pump runs through, and
   with ``set ngdebug`` both report a NaN on ref in the operating point's first iterations, the
   solver fault of the note "Ten-cycle stall traced to a NaN". 1 TOhm from each node to ground
   (rshunt), which the pump bench's own ripple deck already carries, lets the deck run through at
   all three points, as does a third of the time step at 0.27 V. The deck now carries rshunt. At tt it
   leaves the pulse widths and the charge per cycle unchanged to 0.001 ps and 0.0001 fC and moves
   the ripple amplitude by at most 0.16 % (the tt decks of the same run, with and without it).
   rshunt did not mend the cause. In the clean-clone CI run of 13174fe, fault_filter (C2 drawn
   at 25 pF) was not caught, because its model bench stopped at ff_cold when the ripple deck at
   0.43 V stalled at 0.43 ns with rshunt in place. Up to the stall every node probed in the pump
   and PFD stayed within 0.1 mV of its operating point, so the NaN arose in a circuit at rest, 1.6 ns
   before the first clock edge. The same deck runs through with gear, with a third of the step,
   or with the old pump. Its source has not been found, as in the ten-cycle stall. The bench now
   repeats a stalled ripple run at a third of the step, as the sequence, ring and divider benches
   do.

Bias
----

The vpre preset comes from a ladder of 32 taps between vdd and a footer on en. Tap k sits at
vdd (0.2525 + 0.0065 k) / 0.7, which is 0.2525 to 0.454 V in steps of 6.5 mV at 0.7 V, and tap 15
is 0.35 V. The old presets of 0.27, 0.35 and 0.43 V are now taps 3, 15 and 27, and every bench
deck that holds one tap keeps the tap it had. The taps divide vdd on purpose. The control logic
walks the running tap to Vctrl through the comparator while locked and shifts every stored tap
by the same amount, so a supply move is carried in the stored taps as a temperature move is
(design review, LR-6). The ladder draws 10 uA at 0.7 V.

.. list-table:: Ladder and select tree
   :header-rows: 1

   * - Part
     - Devices
     - Reason
   * - Rtop
     - 24.6 kOhm
     - 0.246 V above tap 31 at 0.7 V
   * - Rtap1 to Rtap31
     - 650 Ohm each
     - one tap, 6.5 mV at 0.7 V
   * - Rbottom
     - 25.17 kOhm
     - 0.2525 V below tap 0, less the footer's 83 Ohm at tt
   * - Nfoot
     - lvt, 64 fins, gate on en
     - 83 Ohm at tt and 114 Ohm at ss_hot, and no ladder current with en low
   * - select tree
     - five levels of slvt pass pairs, 2 fins each side
     - one level a vsel bit, from vsel0 at the taps to vsel4 at vref
   * - select complements
     - one lvt inverter a bit
     - local to the tree

The tree drives only the buffer's input gate and Cref, so it carries no dc current. A pair of
one slvt fin a side measured 5 to 9 kOhm at 0.25 and 0.45 V with its gates at the corner's
supply, at all three corners, in a deck outside the benches. The buffer is the two-stage
follower of the three-tap design with its output PMOS at 240 fins and its diode loads at 12
fins, so both run at about 0.42 uA a fin.

The bias deck holds each tap for three 120 ns windows (no load, sinking 50 uA, sourcing 50 uA)
and reads vpre at the end of each window. vsel counts up from tap 0, so every step is one tap.
The run is 11.8 us on a 1 ns print step (14948 time points at tt) and takes about 65 s of CPU
for each case at tt, against about 16 s for the three-tap deck (bias bench, tt, commits 73ae66e
and 9961d37). Signoff runs the typical and the low passive case side by side. With vsel2 and
vsel3 swapped at the bias instance, a copy of the deck read tap_select 16 and vpre_error
27.1 mV at tt, so the two rows catch a select tree that reaches the wrong tap.

.. list-table:: Bias deck at commit 73ae66e
   :header-rows: 1

   * - Row
     - tt
     - ss_hot
     - ff_cold
     - ss_hot, R 0.8, C 0.85
   * - vpre_error (mV)
     - 1.161
     - 1.638
     - 0.967
     - 1.291
   * - tap_select
     - 0
     - 0
     - 0
     - 0
   * - vpre_sink (mV)
     - 1.142
     - 1.592
     - 0.948
     - 1.028
   * - vpre_source (mV)
     - 0.816
     - 1.214
     - 0.654
     - 1.060
   * - bias_settle (ns)
     - 66.6
     - 109.9
     - 41.7
     - 60.3
   * - bias_power (mW)
     - 0.110
     - 0.102
     - 0.143
     - 0.154

With en low, bias, pump and filter drew 0.06 uA at tt and 0.83 uA at ss_hot from the bias
supply with the hold switch open, against 10.0 and 9.9 uA for the three-tap ladder. These
figures come from a deck outside the benches on the netlists of commits c5a3c9a and 9961d37.

Operating point with en low
   The operating point of bias, pump and filter did not converge with en low. Park devices were
   added on ibias, vpre and the buffer's second-stage gate. Decks that start with en low ramp the
   supply from zero.

Time step too small at logic edges
   Gate-only nets held less charge than ngspice's default charge tolerance, and runs stalled at
   en and vsel edges. Input ports carry wire capacitance, the configuration sets
   ``chgtol=1e-17``, and the start-up pull-up is two rvt devices in place of an eight-device
   stack.

vpre buffer at ss_hot
   The vpre buffer lost gain at ss_hot (10 mV offset, 41 mV error while sourcing at the high
   tap). Its output PMOS went from 16 to 32 fins and its tail from 3 to 10 uA.

Mismatch seed ignored
   The mismatch bench's check of the draws found that ``.option seed=N`` after the signoff header
   was ignored, because ngspice keeps the first seed it reads. The seed line goes ahead of the
   header.

vpre buffer offset
   The bias deck's new rows found vpre 6.24 mV off its tap while sinking 50 uA at ss_hot, with
   3.65 mV of that at no load. The slvt output PMOS needed a different gate voltage from the lvt
   diode loads at its current, which unbalanced the first stage. The output PMOS is now lvt with
   48 fins, and the worst error is 4.05 mV sinking and 3.53 mV sourcing at ss_hot. The bias deck
   presets through the real tavlok_filter in place of two 700 Ohm resistors.

vpre error at ss_hot with R low
   The first runs of the 32-tap deck, with the 96-fin output PMOS of the three-tap buffer, read
   a worst vpre error of 3.30 mV against the 3 mV row at ss_hot with R at 0.8 and C at 0.85, and
   two taps lay nearer a neighbour's target than their own. The error is the input step that
   the first stage needs to move the output PMOS's current by 50 uA. The output PMOS is now 240
   fins and the diode loads 12 fins, at one current density, and the same run read 1.30 mV. Both runs used
   80 ns windows on the working tree before commit c5a3c9a.

Load windows of 80 ns
   With 80 ns windows the bias deck read the sink error 0.1 mV low, because vpre had not
   settled from the 50 uA step through the filter preset path. At ss, 0.665 V, 100 C with R and
   C at their typical values, windows of 80, 120 and 200 ns read 1.22, 1.33 and 1.32 mV. The
   deck uses 120 ns windows.

Ring oscillator
---------------

Time step collapse on the buffer edges
   Runs stopped with "timestep too small" when one 12.5 ps step spanned a whole buffer edge at
   50 steps a cycle. The ring bench takes 70 steps a cycle, and a failed run is repeated alone at a
   third of the step.

Top bands did not overlap
   A bank ratio of about 5.5 (3.6 fF unit) made the top steps 23 to 28 %, and the overlap read
   -7 % at tt. The unit went to 2.4 fF (ratio about 3.8) and the source from 80 to 100 fins.
   The bank's unit is 2.6 fF in the present ring.

Slow start from the common-mode state
   With the cross-coupling at half the main path, the ring took 3 to 6 ns to leave a forced
   common-mode state. Coupling at three quarters of the main path starts both forced states within
   about 0.3 ns.

Overlap at ss_hot
   kv fell to about 0.83 per V at ss_hot while cap_scale 1.15 enlarged the top step, and the
   overlap read 9.9 %. The V-to-I devices went from 4 to 6 fins (28.6 % at ss_hot), which raised
   kv_max at tt to 1.89 per V.

Source headroom
   A stacked PMOS source went into triode with its drain near 0.6 V in band 15. The source is a
   single length.

Ring current followed the supply
   The fixed share of the starving current was (vdd - Vsg)/Rfix, and the single source sat
   within 0.15 V of vdd in band 15, so the ring moved 6.7 to 8.0 % between 0.665 and 0.735 V.
   The fixed share is now the Vgs of an slvt stack at 2 uA a fin over Rref, carried by a follower
   into the diode of a cascoded 1:8 mirror. The ring moves at most 1.5 % at every corner (ring
   bench).

Cascode bias found a zero-current state
   A cascode bias built as an NMOS mirror of the reference let the operating point settle with
   no current, with vcas at 0.63 V cutting off the diode. vcas now comes from a PMOS diode fed by
   that mirror, with 400 kOhm to vss.

Reference feed in triode
   An lvt reference (0.29 V) under the follower (0.25 V) put the high node 30 mV below the feed
   cascode, and the feed current moved 10 to 23 % over the supply. An slvt reference and a
   32-fin follower stack bring the node to about 0.45 V.

Temperature drift
   At fixed current the two-length ring slowed by 3 % (band 0) to 8 % (band 15) from 0 to 100 C,
   and with the threshold reference band 15 drifted by -9 to -12 %. A reference on the difference
   of rvt and slvt Vgs overshot to +4 to +10 %. The single-length ring with the threshold
   reference and the degenerated V-to-I moves at most 2.0 % at every corner and crossing.

Source headroom at ss_hot
   With two-length ring devices, vtop reached 0.47 to 0.50 V at ss_hot, and the supply shift
   there was 3.3 %. The ring devices are single length, and a fixed 8 fF on each node brings the
   bank ratio back from about 8 to about 4. This gives up the twice-minimum length that the plan
   prefers for flicker noise, which the noise budget will have to show.

Operating point at low Vctrl
   The reference loop also has a zero-current solution. At Vctrl 0.3 V and below, gmin stepping
   failed and source stepping took about 1.2 s a run. 500 kOhm from vdd to the follower's gate
   lets dynamic gmin stepping finish in about 0.4 s.

Clock duty cycle
   The ring swings only to vtop, below the buffer's threshold, so clk was high 55.6 to 58.8 % of
   its period. Each buffer chain is now ac-coupled into an inverter held at its own threshold,
   and clk is high 50.1 to 50.6 % at every corner and crossing. With the divide-by-2 attached
   the operating point failed at ss, 0 C, so the duty runs start from the forced ring state with
   ``uic``.

Reach at ss_hot
   With 11 kOhm of degeneration and 5 fF of fixed load, the reach at ss_hot fell 2.8 % short of
   the requirement. With a narrower V-to-I, 5.5 kOhm and 8 fF, the margin at ss_hot is 2.1 %.

Clock edge at ss_hot
   The 16-fin last stage rose in 29.9 ps into 20 fF. With 20 and 24 fins and an 8-fin middle
   stage it rises in 20.4 ps.

Ring edges under vdd/2
   The ring now swings from 0 to 0.31 to 0.38 V, so a level of vdd/2 on outp found no edge. The
   ring bench, the model bench and the ten-cycle run read the ring where outp crosses outn.

Gain budget of 1.2 to 1.6 per V
   The budget holds kv between 1.2 and 1.6 per V at every band and corner, with a spread of at
   most 1.3 over 0.25 to 0.45 V. The ring at commit c6e38d6 gives 1.437 to 1.989 per V at tt,
   1.235 to 1.798 at ss_hot and 1.481 to 2.057 at ff_cold, with spreads of 1.282, 1.333 and 1.280
   (ring bench). The highest segment is always band 0 or 1 from 0.25 to 0.30 V, and the lowest is
   band 15 from 0.40 to 0.45 V.

   With the V-to-I's gain g added to a fixed share, kv(V) = g(V)/I(V). For a constant g the
   ratio kv(0.25)/kv(0.45) within one corner equals I(0.45)/I(0.25), and the reach row bounds it
   from below. At ss_hot the reach must be 12.70 % each side (half the 16.03 % top step, one count
   of 1.56 %, 1.62 % of temperature move and 1.50 % of supply move), so with f following I the
   current must span at least 1.127/0.873 = 1.29 over the range. Over the bench's 0.05 V segments
   a linear I that meets this reach and a kv_min of 1.2 gives 1.20 to 1.46 per V (spread 1.22),
   which leaves 9 % for the moves between bands and corners. In terms of kv, the reach at ss_hot
   needs a mean of at least 1.358 per V from 0.25 to 0.35 V and 1.196 from 0.35 to 0.45 V.

   The ring does not follow I. A dc sweep of the ring's bias outside the bench at c6e38d6 gives
   d ln I/dVctrl of 2.85 falling to 2.41 per V at tt, against 1.97 falling to 1.57 for kv at band 8,
   so f goes as about I to the power 0.65, and that power falls as the current and the band rise.
   Between corners kv moves by 14 % (band 1, 0.25 to 0.30 V) to 20 % (band 15, 0.40 to 0.45 V)
   from ss_hot to ff_cold. Runs of bands 0 and 15 on the tt models outside the bench at c6e38d6
   put 7 to 13 % of that on temperature alone (kv lower at 100 °C than at 0 °C), while the
   frequency at 0.35 V moves by at most 1.0 %. With a constant g, kv·I is constant, so a bias
   current that moved kv with temperature would move the frequency by as much, which the 3 %
   row on temperature does not allow.

   Scaling the present shape by a factor s shows the conflict. The reach at ss_hot (band 14, mean
   1.655 per V below 0.35 V) needs s of at least 0.821, kv_max at ff_cold (2.057) needs at most
   0.778, and kv_min at ss_hot (1.235) needs at least 0.972. Over all three corners the ring spans
   2.057/1.235 = 1.67 against the budget's 1.33. The highest segment at ff_cold is 1.14 times the
   same segment at ss_hot, and at ss_hot band 1 runs 1.09 times faster in kv than band 15, which
   leaves 1.333/(1.14 · 1.09) = 1.07 for the spread inside a band, where the reach alone sets
   about 1.2.

   Three attempts were made on the V-to-I. Each was committed, run with the ring bench and then
   reverted.

   .. list-table:: Ring bench runs of the attempts (kv in per V)
      :header-rows: 1

      * - Attempt and commit
        - Corner
        - kv_min
        - kv_max
        - kv_spread
        - Rows missed
      * - Present ring, c6e38d6
        - ss_hot, tt, ff_cold
        - 1.235, 1.437, 1.481
        - 1.798, 1.989, 2.057
        - 1.333, 1.282, 1.280
        - none
      * - 1, 7553004
        - ss_hot, tt, ff_cold
        - 1.273, 1.501, 1.555
        - 1.687, 1.940, 2.018
        - 1.193, 1.177, 1.183
        - ring_reach (-0.01 %) and ring_temperature (3.09 %) at ss_hot
      * - 2, ab9527d
        - ss_hot
        - 1.031
        - 1.686
        - 1.471
        - ring_reach (-0.72 %) at ss_hot
      * - 3, 868cae7
        - ss_hot, tt, ff_cold
        - 1.318, 1.526, 1.571
        - 1.724, 1.952, 2.022
        - 1.197, 1.181, 1.174
        - none

   Attempt 1 made the V-to-I lightly degenerated (2 fins a device over 1.5 kOhm in place of 4
   fins over 5.5 kOhm) so that its gain rises with Vctrl and offsets the ring's compression at
   high current, and raised the fixed share (Rref 11 kOhm) to bring kv down. The spread fell to
   1.18 to 1.19, but the gain of the lightly degenerated device follows gm, so kv_max fell 6 % at
   ss_hot and only 2 to 3 % at tt and ff_cold. The larger, falling fixed share moved band 15 by
   -3.09 % from 0 to 100 °C at ss_hot, which raised the required reach to 14.31 % against a reach
   of 14.30 %.

   Attempt 2 made the gain 1/R like the fixed share, with 16 fins a device over 9 kOhm, so that
   g/I would not follow the corner. I(V) became linear, the spread rose to 1.47 as the analysis
   predicts for a constant g, and the reach at ss_hot fell to 12.32 % against 13.03 %. Runs of
   bands 1 and 15 at ff_cold outside the bench, on the netlist of ab9527d, gave kv from 1.30 to
   1.96 per V, so the ff_cold/ss_hot move was no smaller. tt and ff_cold were not run on the
   bench.

   Attempt 3 kept the lightly degenerated device of attempt 1 at 2.5 kOhm with the 12 kOhm fixed
   share, which restores the temperature balance and the reach. Every ring row is met at the three
   corners (reach margin 1.17 % and temperature move 2.35 % at ss_hot, power 0.201 mW at tt). The
   spread is 1.17 to 1.20 and kv_max at ss_hot is 1.724, but the corner move is as before, so kv
   spans 1.318 to 2.022 per V over the corners, a ratio of 1.53.

   No attempt meets the budget, and the ring is as at c6e38d6. The budget item stands in the
   pending list with the figures of attempt 3.

Ring bias
---------

The ring draws its current from vtop, which two cascoded PMOS sources feed in parallel. The
V-to-I share comes from Nvi0 and Nvi1 (45 fins each) over Rvi (505 Ohm); its drain current runs
the diode Ndio (106 fins) and is mirrored 1:2 into vtop by Nsrc (212 fins). The fixed share is
the Vgs of the Nref stack over Rref (12 kOhm), carried by the follower Nfol into a diode of its
own, Nfd (16 fins). That diode's gate reaches the fixed source Nfs (259 fins, 1:16) through Rfil
(800 kOhm) and Cfil (5 pF to vdd), which puts the corner at 40 kHz at tt, 29 kHz at ss_hot and
58 kHz at ff_cold. The cascode gates see the same kind of filter (Rcasf 1 MOhm, Ccasf 4 pF). The
only paths that can discharge Cfil are Rfil and the gate leakage of Nfs, so a sleep switch in
series with Rfil will hold the fixed source's gate while the bias is off. At 4 GHz and tt the
ring takes 0.564 mW, bias included (ring bench, commit 32913fe).

At power-up Cfil holds the fixed source off, and the gate settles with a time constant of
4 us at tt and 5.5 us at ss_hot. The fixed share is within 0.1 % of its value after seven time
constants, about 40 us, so calibration must not start earlier. Simulations that skip the
operating point (the duty runs of the ring bench, the divider and divider_logic benches) start
the bias from an operating point of the ring alone for the same reason.

The sizes come from .noise runs of the bias alone, with vtop held at 0.375 V, Vctrl at 0.35 V,
and the noise current into vtop referred to Vctrl through the gain from Vctrl. These runs were
made with a deck outside the benches on the netlist of commit 32913fe; the first loop's bias
(commit 1c04de3) was run the same way for comparison.

.. list-table:: Bias noise at Vctrl (nV/sqrt(Hz)), Vctrl 0.35 V
   :header-rows: 1

   * - Corner
     - 1 MHz
     - 10 MHz
     - 10 MHz, 1c04de3
     - Gain from Vctrl (mS)
   * - tt
     - 15.1
     - 8.3
     - 37.5
     - 1.84
   * - ss_hot
     - 13.9
     - 9.8
     - 45.5
     - 1.42
   * - ff_cold
     - 18.3
     - 7.5
     - 33.1
     - 2.35

At 10 MHz and tt the largest terms are the mirror's diode (4.0 and 2.7 from its two devices),
the fixed source (3.3 and 2.3), Rvi (2.9), the mirror's source (2.9 and 1.9) and the V-to-I
devices (2.3 and 1.4). Below about 2 MHz Rfil leads (12.3 at 1 MHz), where the loop suppresses
it. The devices run in weak inversion, so their current noise is close to shot noise. The
mirror weighs six times the V-to-I's current and the fixed source once its own, and the noise
at Vctrl falls only with the square root of the ring current. A stronger-inversion mirror or
degeneration resistors would need the headroom that the V-to-I has at 0.665 V. The ring current
was therefore raised in three steps, each run with the ring bench at every corner and the model
bench at tt.

.. list-table:: Ring current and jitter at tt (ps, 1 to 125 MHz at 4 GHz)
   :header-rows: 1

   * - Commit
     - Current against 1c04de3
     - Ring bias
     - Ring devices
     - Total
     - Ring power (mW)
     - Rows missed
   * - ade3f2b
     - 1.6
     - 1.181
     - 1.213
     - 1.845
     - not run
     - ring_reach at ss_hot (-0.19 %)
   * - 4f26100
     - 1.84
     - 1.092
     - 1.115
     - 1.730
     - 0.457
     - none
   * - 32913fe
     - 2.3
     - 0.982
     - 0.990
     - 1.581
     - 0.564
     - none

The model bench of 4f26100 ran with Rstart at 2 MOhm, before the change noted below. The whole
loop at 4 GHz and tt takes 0.853 mW at 4f26100 and 0.961 mW at 32913fe (loop bench), against the
1.0 mW row, so a larger ring current would leave no margin on power.

Gate leakage of the fixed source
   The gates of Nfs leak 0.19 nA at tt and 0.32 nA at ss_hot into the filtered node (operating
   point of the ring alone, from the drop across Rfil). With Rfil opened, Cfil would drift toward
   vdd by about 56 mV a millisecond at ss_hot, and 1 mV moves the fixed share by about 2 %, so a
   held gate stays within that for about 20 us. A longer sleep needs a refresh of the gate or a
   new calibration after wake-up.

Fixed share followed the supply
   With cascodes of half their stacks' fins and a 2-fin feed cascode, the fixed share moved
   +4.0 % at tt and +5.4 % at ss_hot between vdd 0.665 and 0.735 V, against +1.7 % and +2.3 %
   for the first loop's bias (dc runs of the bias alone, Vctrl 0.2 V). The narrow cascodes sat high
   and left the source stacks too little drain voltage, and the feed's cascode ran near triode.
   Each cascode now has as many fins as its stack, and the feed cascode has 4 fins.

Operating point at ss, 0 C
   With Rstart at 2 MOhm the operating point failed at ss, 0 C in band 0 (ring bench at ss_hot,
   temperature run). Rstart is 1 MOhm, and the ring bench's supply shift at ss_hot is 1.49 %.

Fixed source in stronger inversion
   A 10-fin diode and a 112-fin source cut the fixed source's noise by a fifth, but the source
   lost headroom at ss_hot, where the fixed share fell 8 % against tt (dc runs of the bias
   alone). The source stays in weak inversion.

Noise through the cascode gates
   Unfiltered, the cascode gate line carried the reference's noise into vtop: 11.8 against
   10.2 nV/sqrt(Hz) at 10 MHz and tt, from Nref, Ncas and Nfeed. vcas is now filtered.

uic runs with the filtered gates
   The duty runs start with uic, which charged Cfil and Ccasf from zero and started both gates at
   vdd. The sources were off, and the duty runs found no clk edge. Runs that skip the operating
   point now set the supply and every bias node of the ring from an operating point of the ring
   alone (``ring.bias_state``).

Reach at ss_hot with a wider bank
   The bank ratio was raised for fmax at ss_hot and fmin at ff_cold, and the top step at ss_hot
   grew to 20.3 %. The reach margin read -0.19 % (ring bench at ss_hot, ade3f2b). A 6.4 fF
   unit with 16.5 fF of fixed load gives a top step of 19.5 % and a margin of 0.61 %, with fmax
   4.753 GHz at ss_hot and fmin 1.668 GHz at ff_cold (ring bench, 32913fe).

Phase detector and dividers
---------------------------

Kit flip-flops in the loop decks
   The first PFD and divider used kit flip-flops, whose extracted netlists found no dc operating
   point in ngspice and made up about 2,800 of the 3,800 equations of the settling run. With them
   the start-up, trial and DVFS bench took 1,250 CPU seconds at tt. The PFD and the divide-by-P
   are built from lvt transistors (master-slave transmission-gate flip-flops with reset) and find
   an operating point. With them, a reference that idles until the DVFS step and a looser charge
   tolerance, the same bench takes 74 s.

Reset width over corners
   Four delay stages after the reset NAND gave 106 ps at ss_hot against 58 ps at ff_cold. One
   inverter between the NAND and the reset NOR gives 77 ps at ss_hot, 57 ps at tt and 45 ps at
   ff_cold (PFD bench).

Kit cell port order
   AOI21x1 has its ports in the order B A1 A2, unlike AOI21xp5, so park landed on the wrong pin and
   neither park nor reset worked. This was found in the kit-cell PFD, before it was replaced.

Loop bench
----------

Time step too small at the reference edges
   With ngspice's default charge tolerance the runs stalled on the first reference edge after a
   long quiet interval, and with ``chgtol=1e-17`` the same bench took ten times as many points.
   The configuration sets ``chgtol=1e-16``, and the runs limit their step to 50 ps (sequence),
   100 ps (settling runs) and 5 ps (ten-cycle run).

Feedback edge after the divider reset
   The divide-by-P raises fb on the first clock edge after rst_n rises, about 0.1 ns after
   release. The ten-cycle run first placed its reference against the next feedback edge, after a
   parked find pass of 6.5 ns. The reference idles high and can first rise half a period into the
   run, so the divider is released at 2.05 ns, just after the earliest time at which the
   reference can lead fb by 25 ps. The reference is placed against the first feedback edge, the
   find pass stops 1 ns after release, and the run lasts 10.25 reference periods from that edge.

CPU time of the ten-cycle run
   With the configuration's reltol=1e-4 the ten-cycle run took steps of about 1.5 ps on the ring
   edges, well under its 5 ps limit (29,012 points in 47.6 ns, 632 CPU seconds at tt, first
   ring). With reltol=1e-3 most steps reached the limit (9,646 points in 43.1 ns, 187 s), the
   parked ring ran 0.15 % slower (a first feedback period of 4,000.8 ps against 3,994.8 ps), and
   the counts, the correction sign and the power (0.662 and 0.663 mW) held. A 10 ps limit
   stopped the run at 0.3 ns with "timestep too small" in the PFD. The decks now set reltol=2e-4
   (see "Ten-cycle decks stalled at ff_cold").

Tolerances of the settling run
   Raising chgtol to 1e-15 in the settling run cut its points from 26,304 to 15,919 at ss_hot,
   but moved the static phase error from 18.84 to 19.31 ps and the settling time from 280 to
   308 ns. reltol=1e-3 moved the static phase error at tt from 9.95 to 10.42 ps. The settling
   run keeps the configuration's tolerances and is now the larger part of the loop bench's CPU
   time.

Settling run stalled on a reference edge
   With the offset-repaired pump, the 3 kOhm filter and the new ring's fit, the settling run at tt
   stopped at 73 ns with "timestep too small" on the reference node, and again with chgtol at
   1e-17 and with R at 4 kOhm. With the step limited to 100 ps in place of 200 ps it runs through
   (31,927 points against about 26,600), settling in 212 ns with a static phase error of 3.4 ps.

Ring timed during its start
   With the new ring the ten-cycle run at ss_hot read a correction of the wrong sign. The fb
   period was 3.968 ns in place of 4.000 ns, so the ring ran 0.8 % fast at the lock voltage that
   the model's block runs had given. A ring started from a forced state runs about 1.2 % slow in
   its first two cycles, while vtop and the bias loop settle through the 400 and 500 kOhm
   resistors of the cascode bias and the start-up path (3.760 GHz over the first five cycles
   against 3.804 GHz from 2 to 12 ns, band 15 at 0.35 V, ss_hot). The block runs measured those
   first cycles and set the lock voltage too high. A step of Vctrl by 20 mV moves the frequency
   within 0.5 ns, so the slow part belongs to the start only and not to the loop's tuning path.
   The model's ring runs are now timed from 4 ns, and the ten-cycle run releases the divider at
   6.05 ns. The ring bench still times its runs from the start and reads about 1 % low, which
   is on the safe side for range_high and has not been changed.

Ten-cycle decks stalled at ff_cold
   At reltol=1e-3 the find pass at ff_cold stopped at 0.46 ns with "timestep too small", naming a
   node of the PFD. It ran at 1e-4 (1,731 points over 3 ns), at 2e-4 (1,343) and with gear at
   1e-3 (1,029). The ten-cycle decks use reltol=2e-4.

Ten-cycle stall traced to a NaN
   The stall was reproduced at tt on the find pass at reltol=1e-3 with a 10 ps limit. It stopped at
   1.497 ns with "timestep too small", a last step of 1.25e-23 s and "trouble with node ref". With
   ``set ngdebug`` ngspice reports that the solution holds a NaN. The node it names is the first row
   that it checks and not the cause: with a resistor in place of the reference driver, or with a
   capacitor on fb, the same stall names xpfd.upckb. At 1.497 ns the reference idles high and the
   PFD is parked, while ckdiv rises. Without the dividers the deck still stops (1.37 ns), and so it
   does when the PFD or the buffer's tile-clock chain is also taken out. When the buffer's
   divider-clock chain is taken out it runs through. A deck of the ring and that chain alone, Vctrl
   from a source, stops at 0.63 ns, and runs through with a 5 ps limit. In the deck without
   dividers, 1 fF more on b1, b2 or ckdiv lets it run through, and 1 fF on b0 does not. ngspice's
   OSDI load (src/osdi/osdiload.c) evaluates each device from the last Newton iterate, so once that
   iterate holds a NaN every retry fails, and the step is cut eightfold until it falls below 1e-11
   of the limit. The kit's BSIM-CMG source has no limiting of its own. The NaN therefore starts on
   the buffer's divider-clock chain and not in the decks. Whether a device or the linear solve first
   gives it was not found, and a DC sweep of nmos_lvt and pmos_lvt over -40 to 40 V on drain and
   gate gives none. Nothing has been mended. The decks keep reltol=2e-4 and the 5 ps limit. At 2e-4
   a 10 ps limit runs through at tt but saves nothing (36.5 s against 35.8 s for the find pass).

Settling step of 200 ps revisited
   The stall of "Settling run stalled on a reference edge" did not come back. At tt a 200 ps limit
   runs through with the present blocks and fit (172 s against 176 s at 100 ps), and also with the
   PFD, pump and bias as they stood before commit 5ea97df and the present fit (36,301 points,
   163 s). At ff_cold it runs through in 193 s against 205 s. The fit of that time was not kept, so
   the stall could not be reproduced. The node it named, ref, is the first row that ngspice checks,
   as in the ten-cycle stall, so it may have been the same NaN, which has not been shown. The
   100 ps limit stays.

Settling run at N = 8
   The 2 GHz end of the range had been judged on the model alone. The loop bench now repeats the
   settling run at N = 8, on the band nearest 2 GHz at 0.35 V (band 6 at tt, 10 at ss_hot and 0 at
   ff_cold) and its lock point, with the same 100 ps step. It runs for 400 ns in place of 500 ns,
   because it feeds no cycle-by-cycle comparison. The static phase error from 400 ns read 2.50 ps at
   tt and 2.494 ps at ff_cold, against 2.48 and 2.492 ps from 500 ns. The error still decays in the
   last 100 ns at ss_hot, so there a shorter run reads high: the N = 16 run gives 1.89 ps over 300
   to 400 ns against 1.74 ps over 400 to 500 ns, and 2.64 ps over 200 to 300 ns, which is why the
   run is not cut to 300 ns. The run adds 136 s of CPU time at tt, 126 s at ss_hot and 163 s at
   ff_cold, and the whole loop bench took 800, 677 and 897 s (cpu_s). The ten-cycle run stays at N =
   16, because another one at N = 8 would add about 300 s a corner to the longest bench of CI.

Operating point at ff_cold with the rebuilt ring
   With the rebuilt ring the ten-cycle run's find pass stopped at ff_cold before its first step
   ("Transient op failed, timestep too small", every node of the ring bias at NaN), in the loop
   bench of the merged tree. The same deck with the first loop's ring
   converged. A deck of the ring, the buffer and the divide-by-2 alone, Vctrl from a source,
   fails its operating point in the same way while the divider is held in reset with its clock
   at the buffer's mid-rail bias, and converges with the reset released or the clock tied low.
   Gmin and source stepping, rshunt, gear, more iterations and nodesets from the ring's own
   operating point all failed. abstol 10 pA and vntol 10 uV in place of 1 pA and 1 uV converge,
   and the ten-cycle decks now use them. That is a tolerance chosen to pass, and the cause, the
   same NaN as in "Ten-cycle stall traced to a NaN", is not mended.

Supply pushing against the ring runs at ff_cold
   With the rebuilt ring the held ring's pushing at 10 kHz read 403.8 MHz/V at ff_cold against
   322 MHz/V from the ring runs 5 mV either side, 25 % apart, and the budget stopped the model
   bench (tt 11 %, ss_hot 9 %, model bench runs of the merged tree). The gap became the row
   supply_agreement (at most 20 %), so that a miss no longer hides the jitter and loop figures.

   The ring runs were not the cause: the same two runs at a 1 ps step over 24 ns read 324.9 MHz/V,
   and 20 mV either side 328.8 MHz/V (ngspice runs of the CI run's push deck at ff_cold, commit
   f1f2704). The gap follows the bank: ss_hot locks on band 15 with every capacitor out and reads
   low by 9 %, tt on band 13 with 12.8 fF a node in reads high by 11 %, and ff_cold on band 10
   with 32 fF in reads high by 25 %. A bank switch that is on puts its capacitor in through a
   resistance set by its gate drive, which is the supply, so a higher supply slows the ring. A
   held node carries no current through a capacitor at dc, so the held ring cannot see it. Ring
   runs with only the gates of the bits that are low moved 20 mV either side read -44.7 MHz/V at
   ff_cold. The budget now adds that share, flat over the modulation band because the switch
   follows the supply at once, and drives the high band bits from vdd in the held run, as the
   logic does. Its sweep starts at 10 Hz, below the gate filters' corners, where the held ring
   reads 403.0 MHz/V. At ff_cold the sum, 357.6 MHz/V, is 11.05 % above the ring runs (model
   bench at ff_cold, commit f857d2e), within the row. The rest of the gap, about 10 % at each
   corner and of either sign, is not explained; a dependence of the ring devices' capacitances
   on vdd through their body terminal is one candidate, and it has not been tested.

Ring band frequencies in the loop bench
   Sixteen 9 ns runs to find the loop's band took about five minutes. The bench searches the bands
   at 0.35 V as calibration does, in four or five runs of 5 ns. The loop bench now shares the
   model bench's block runs, which measure all 16 bands in five-cycle runs, and takes the band
   nearest 4 GHz from them.

   Those block runs also measured the gain of all twelve bands that calibration can pick and the
   shifts to the other temperature and supply ends, which only the model bench uses; the loop
   bench's settling runs take the laws of two bands. The loop bench now measures the gain of the
   bands nearest 4 GHz and 2 GHz alone and no shifts. At tt it picks the same bands with the same
   laws, its ring runs take 139 CPU s in place of 251, and model_error_pct and budget_error_pct
   move by 0.014 % of the step (loop bench at tt on b3fc52e with the change, against the
   clean-clone CI run of 12df3b5).

Trial drift at ss_hot, attempt 1
   The sequence bench reads 2.015 mV of drift over the 64-cycle trial at ss_hot, against the
   project's 2 mV row. The waveform shows a step of about 0.8 mV within 50 ns of hold opening,
   which is the channel charge of the 40-fin preset gates, and then a steady rise of 0.3 mV per
   50 ns at 0.41 V, a leakage of about 0.1 uA into vctrl at 100 C. Neither part has been reduced
   yet, and the row stands in the pending list.

Trial drift at ss_hot, attempt 2
   The 0.8 mV step of attempt 1 was not the preset gates' channel charge. After hold opened,
   Vctrl rose 0.12 mV in 0.5 ns, 0.38 mV by 5 ns and 0.81 mV by 50 ns, which is the pump's
   off-switch leakage of about 0.12 uA settling across R1 into C2 and then charging C1. With the
   switch rails of the offset repair the leakage is about 17 nA, and the drift reads 0.192 mV
   (tt), 0.160 mV (ss_hot) and 0.235 mV (ff_cold) on the sequence bench, so the row is met.

Clock gate flops at mid-rail in the ten-cycle start
   With tavlok_clkgate in the buffer, the ten-cycle deck's find pass stopped with no operating
   point (NaN), because the gate's synchroniser flops and the NAND2 input chain start from ckdiv at
   mid-rail and have no unique dc state. The start now sets the buffer's gate nodes a0 and b0 low
   in its .ic, as the gate leaves them after reset, and the find pass reaches ten_done at tt (loop
   bench at tt on commit fbd59d3).

Control logic
-------------

Load after calibration read an empty code
   The sequencer loaded n_sel in the same cycle that stored the last code (N = 16), so a start-up
   with n_sel at N = 16 read an invalid code, set bad_request and left the loop parked. The load
   now has its own state, one cycle after the last code is stored.

Loop model stuck at time zero
   The logic bench's loop model chose its step length from park, which is unknown until the reset
   reaches the flip-flops, and the unknown condition gave a zero step. The model takes the long
   step unless park is known to be low, and the testbench drives rst_n low at 0.1 ns so that the
   asynchronous reset sees an edge.

Preset of 17 cycles between two values of N
   At the change to the next N during calibration, and at the load after calibration, hold rises
   one decision cycle before band and p change, so hold lasts 17 cycles there. The bench checks
   that vsel is steady for at least 16 cycles and band and p for at least two before every
   release, and that each DVFS step releases exactly 16 cycles after the accepting edge, or 18 for
   a gated step and for a running step to a lower tap.

Band-edge case too close to the reach
   A target 8.7 % above band 15's 0.35 V frequency left less than one count of reach at 0.43 V,
   so the set-up check of that case failed. The target is now 7.5 % above, past the half step of
   7.0 % and inside the 9.6 % reach less one count, and the bench checks its own set-up.

Band-0 cases tied to one ring table
   The cases below band 0 scaled the model's bands by fixed factors chosen for the first ring.
   With the ring table retyped from the new ring, band 0 at 0.27 V came to 1.955 GHz, under the
   case's own set-up bound of 2.03 GHz, and low_edge_outside_sets_cal_fail failed. Both band-0
   cases now derive their scale from the table, as the band-15 cases do.

Lock asserted for one cycle at the end of calibration
   With the tap reads, the loop is locked on N = 16 when calibration ends. cal_busy fell in the
   cycle that stored the last tap, while the lock detector still held that lock, so the lock port
   rose for one cycle before the first load, and the testbench's wait for lock returned at once
   (dr1_inside_locks and two other checks failed). cal_busy now falls with the first load, and the
   lock port is also gated by the states in which the loop runs.

First load took a held request
   The request held over a tracking move shares the code address with n_sel. The first version
   took the held address whenever no new request was present, so the load after calibration read
   code 0 whatever n_sel was, and a cold start with n_sel at N = 16 locked on N = 8. The held
   address is now used only while a held request is pending.

Drift before tracking starts is not carried to the other codes
   After each lock the running N's tap is read again, which takes the 128-cycle settle and five
   decisions, about 450 cycles, before tracking starts. A ring drift in that time enters the
   running tap through the read and is not applied to the other stored taps. The logic bench's 5 %
   drift, ramped at 0.1 % every 64 cycles from the lock, left three codes one tap low for that
   reason. The read is kept, so that a step never shifts the other codes by the error of the tap
   it was preset from, and the bench now ramps its drift once tracking runs, where every tap
   matches (logic bench, commit 730d646). Thermal drift over 1.8 us is far below one tap.

Logic bench hung under fault_logic
   With the band search reversed, no code is valid, the request made during a tracking move is never
   accepted, and the testbench's wait for that acceptance never returned, so the bench reached the
   900 s time-out it was started with instead of reporting its failures. The wait is now bounded by
   a count of reference cycles, and a run past 1.5 ms of simulated time (about three times a normal
   run) ends with a failed check. fault_logic now ends with 98 failed checks.

Die fill with sleep
   The sleep synchroniser, the three sleep states, the wake target and asleep take the synthesised
   cell area from 380.7 to 393.8 um^2, and the 24 um die came to 87 % after global route. The flow
   bench then ran out of its 20 minutes in detailed routing, in the second iteration with 71
   violations left at 70 % (flow bench on b93e97c, with the machine shared). A 25 um die (79 % at
   synthesis, 81 % after global route) routes with no violation in four iterations and keeps
   83.7 ps of setup at the slow corner and 18.3 ps of hold at the fast corner, with 419.3 um^2 of
   cells (flow bench on 8863478 with the 25 um die). The flow now uses the 28 um die of Detailed
   route of the grown logic, which holds the sleep logic too.

fault_flow on a die that routes
   With the 25 um die the die-cut fault_flow no longer applied, and its cut had to go to about
   91 % fill to miss setup. At 23.5 um (91 %) the flow bench ran out of its 20 minutes in detailed
   routing, in the third iteration with 136 violations (flow bench on a copy of d9d3d4e), and a
   run that times out is not a catch. fault_flow now keeps the die and carries the fb counter four
   bits wider than the count it delivers. The count is the same, the cell area rises to 429.9 um^2,
   and the longer ripple carry misses setup at the slow corner by 170.7 ps after routing, with no
   route violation and hold met (flow bench on a copy of d9d3d4e with the patch).

Calibration length after a reset while asleep
   The first version of reset_while_asleep_recalibrates asked for the same calibration length as
   the cold start (6,405 reference cycles) and failed at 6,402 (logic bench on the working tree
   of b93e97c). The tap reads lock from the Vctrl that the previous case left in the loop model, so
   their lock times differ by a few cycles between runs. The check now holds the recalibration to
   the 7,000-cycle bound of calibration_length.

Request on the cycle a tap read starts
   With the new replica amplifier's fit, the model bench's drift run at ss_hot issued its N = 14 to
   10 request exactly 128 cycles after lock, in the cycle in which StSettle raises read_o. The
   step was accepted and abort raised, but read_o stayed high, so tavlok_tap_track started a
   successive-approximation read that ran on through the preset and drove vsel with its probe
   taps. N = 10 was preset at tap 16 for its stored 24, and the model bench read tap_error 11 and
   drift_relock_tracked 0.527 us against 0.5 us (model bench at ss_hot on commit 03682fc). The
   branch that accepts a request now clears read_o. The logic bench's case
   request_on_read_start_n12_to_n16 makes a running request in that cycle and checks vsel and the
   tracker through the hold. It failed before the change (vsel off its tap for all 17 cycles of
   hold, with a read running, and comp_clk_with_hold_low failed with it) and passes after it
   (logic bench in Icarus on the working tree of 03682fc and on 2290b13).

Behavioural model
-----------------

Oscillator time steps
   Steps grew to 150 ps on a 4 GHz output and the output overshot, because ngspice did not refine
   steps on the smooth output by itself. The model bounds its own step from its phase. A step that
   landed on the edge of the window then limited the next one to zero, so the bound has a floor
   of a quarter of the rise time.

Excess phase at the operating point
   The excess-phase node reached -1.5e12, because the switch that holds it at zero in the
   operating point never fired. ngspice's operating point before a transient raises no dc flag
   that the model can see. The switch tests ``$abstime <= 0``.

Reference jitter in the behavioural loop
   A PULSE reference sampled by the adc_bridge jittered by one time step. The reference is the
   same Verilog-A model at 250 MHz, as an early and a late copy switched while both are low.

Kit flip-flop with its clock low
   The kit flip-flop finds no operating point with its clock low and set and reset released. Decks
   start the clocks that reach a kit flip-flop high.

Array parameters in Icarus
   Icarus rejects packed and unpacked array parameters, so the model driver's order of DVFS steps
   is a packed vector inside a function.

End of the behavioural run
   ngspice's ``stop when`` ends a batch run with "simulation interrupted", which the bench runner
   takes as a failed run. The model driver waits fixed counts instead (7,200 reference cycles for
   calibration with its tap reads, 250 for the first lock, 1,000 for a move of the fit and 300
   between requests), so the length of every run is known before it starts. A calibration that
   outlasts its allowance pushes the last step past the end, and the bench fails saying so.

First feedback edge after release
   The held excess phase was first a fixed share of a reference period, so the first edge came
   125 ps after release at 200 MHz instead of 100 ps. The held phase is now scaled by the divided
   frequency.

Ring block runs of the model bench
   Sixteen bands, the gain on nine bands and six shift runs took 194 CPU seconds at tt with eight
   cycles a run. Five cycles a run, with each run's window taken from the band below, bring this
   to 93 to 142 s.

Ripple run step
   With a 4 ps step limit each Vctrl point took 30 s. A 25 ps limit gives the same net charge
   (0.4525 against 0.4531 fC) and ripple (138.0 against 138.1 uV) in 12 s.

Ripple drift removal
   A least-squares line fitted over whole cycles removed part of the fundamental, and a test sine
   read 4 % low. The drift is now taken from the two ends of the window, which lie whole cycles
   apart.

Relock from codes stored at the other end, attempt 1
   At ss_hot, codes stored at 0 C or at 0.735 V put N = 12 and 14 on bands 12 and 13, while at the
   corner the same N use bands 13 and 14. At 100 C and 0.665 V those bands lock at Vctrl 0.42 to
   0.44 V, where the pump and PFD deliver a net 1.32 fC a cycle against 0.61 fC at 0.35 V. The loop
   settles 20 to 24 ps off and never enters the 20 ps window, so drift_relock_us and
   supply_relock_us read 1.196 us (model bench at ss_hot, block figures of the first loop). The
   model reads this offset from the block runs at the corner and is not changed. The causes are
   the ring's drift (band 15 moves 10.3 % between 100 and 0 C) and the pump's offset charge.

Runs of the DVFS modes
   The running, gated, temperature and supply cases first ran as four runs of twenty steps, each
   with its own calibration, and took 451 of the bench's 1,048 CPU seconds at tt. Calibration
   with its tap reads takes about 6,450 reference cycles, half of each run. The cases now share two
   runs of forty steps (running then gated, and supply then temperature), which take 262 to 359
   CPU seconds of the bench's 712 to 759 at the three corners (model bench, commit e68641a).

Relock read past the request spacing
   The last running step and the last supply step read a relock of 5.087 us at tt (model bench,
   commit 155836c), because their windows ran on through the tail at N = 16 and through the
   temperature move, where the kicks of a 5 fC placeholder charge and the moving Vctrl took the
   phase out of the 20 ps window. Each step's relock and lock are now read within the 300 cycles
   after its request.

Kick spur with the placeholder charge
   With 5 fC a decision the kick spur read -29.8 dBc at tt (commit 155836c). The comparator
   bench gives 0.0373 fC at its worst corner, and with it the model reads -63.2 dBc at tt,
   -63.9 dBc at ss_hot and -64.5 dBc at ff_cold (commit e68641a). The same tt run with no kick
   reads -79.5 dBc, the floor that the comparator's clocking and the tracking moves leave in the
   model.

Reset gate of the model's PFD
   The AND that resets the model's PFD has a fall delay (1 ps) far shorter than its rise delay (the
   reset width, about 50 ps), which was read as a possible glitch: a rise still pending when an
   input falls could land after the fall and hold the flops in reset. A deck of the same d_and
   with one input high for 20 ps inside the 50 ps rise delay gives no output pulse, because
   XSPICE drops a pending output event once a later evaluation posts an earlier one. The delays
   are kept, so the reset pulse stays as wide as the measured reset.

Step overshoot at the first comparison after release, attempt 1
   On every upward running step the per-cycle frequency peaks 1.4 to 2.3 % above the new target
   about 3 ns after hold is released, and step_overshoot reads 1.01869 at tt (commit 155836c). The
   preset itself lands within a tap below the lock voltage and the old band is kept on downward
   taps, so the ring never leaves the hold above its target. The peak comes from the first
   comparison after park falls. The model's divided output starts 100 ps after the release edge,
   so the first feedback edge compared lags its reference edge by about 96 ps, and the 54 uA UP
   pulse puts about 5 fC on C2 (0.4 pF), a 13 mV step of Vctrl that decays with R times C2
   (1.4 ns, about six cycles at 4 GHz).

Step overshoot at the first comparison after release, attempt 2
   With the comparator's own kick charge nothing in the step changed: 1.01873 at tt, 1.01366 at
   ss_hot and 1.02291 at ff_cold, where the pump gives 64.7 uA (model bench, commit e68641a). The
   step with the largest gap between lock voltages is N 12 to 16 at tt (21.7 mV, 1.01836) and at
   ss_hot (33.7 mV, 1.01255), and N 8 to 14 at ff_cold (38.0 mV, 1.02198). The row stays
   missed. The spike scales with the first phase error and the pump current over C2, so it needs
   a release whose first comparison lags by less than about 50 ps, or a preset on upward steps
   one tap below the stored tap, so that the spike rides on a frequency 0.6 to 1.2 % below the
   target. Both are changes to the
   control logic. The 100 ps start of the model's divider is a model value, and the divider
   bench's own schedule places the first feedback edge about two ring cycles after release.

Step overshoot over each reference cycle
   The first measure of step_overshoot took the frequency of single ring cycles, which is stricter
   than the row, whose frequency is taken over each reference cycle. The bench now counts the
   ring cycles in each reference cycle from n_req to lock, and prints the single-cycle peak apart
   as step_cycle_overshoot. The 13 mV spike of the first comparison decays in about 1.4 ns, a third
   of a reference cycle, so over a reference cycle it adds about a third of its single-cycle
   peak. step_overshoot reads 1.00643 at tt, 1.00523 at ss_hot and 1.00565 at ff_cold, and the
   row is met, while step_cycle_overshoot reads 1.01875, 1.01364 and 1.02293 (model bench at each
   corner on commit 3682674). The step with the largest gap between lock voltages reads 0.95981
   (N 16 to 12, 21.7 mV) at tt, 0.95026 (N 16 to 12, 33.7 mV) at ss_hot and 1.00201 (N 8 to 14,
   38.1 mV) at ff_cold. The first comparison's lag is left as it is.

Tap error after the moves
   The tap loaded at each step is compared with the ladder tap nearest the lock voltage the step
   settles at, taken at the supply of the moment. The worst error of each N is below (model
   bench, commit e68641a). At ss_hot the taps stored at 0.735 V put N = 16 on a band that locks at
   0.438 V at 0.665 V, beyond tap 31 (0.431 V there), where the running tap stops, and the
   nearest tap there is taken as tap 31.

   .. list-table:: Worst tap error of each N, supply move and temperature move
      :header-rows: 1

      * - Corner
        - N = 8
        - 10
        - 12
        - 14
        - 16
      * - tt
        - -1, 0
        - 0, 0
        - -1, -1
        - -1, -1
        - 0, 0
      * - ss_hot
        - -2, -2
        - -1, -1
        - -1, -1
        - -1, -1
        - -1, 0
      * - ff_cold
        - +1, +1
        - 0, 0
        - 0, 0
        - +1, +1
        - 0, -1

   The running tap is kept on the highest tap below Vctrl, so it reads 0 to 1 tap under the
   nearest one by itself, and the other taps take the running tap's shift as a ratio of tap
   voltages. At ss_hot N = 8 lands 1.5 taps under its lock voltage (tap 23 against 24.5 after the
   supply move, 23 against 25.0 after the temperature move), so tap_error reads 2 there, and at
   ff_cold the ratio shift leaves N = 8 and 14 up to 1.1 taps above theirs. Rounding the stored
   taps to the nearest tap, and applying the shift of the other taps rounded rather than cut,
   would take out the half tap that the rule adds. The row stays missed at ss_hot.

Tap error after the moves, attempt 2
   The code registers now load the tap nearest each stored position, with a tie going to the
   lower tap, so a code just read still loads the tap its read found, and a position moved by
   tracking is rounded rather than cut (commit 3682674). tap_error reads 1 at tt, ss_hot and
   ff_cold, and the row is met (model bench at each corner on 3682674). The worst errors of each N
   are below, and logic_tap_error stays at 1 (logic bench on the merge of that commit).

   .. list-table:: Worst tap error of each N with the nearest tap loaded, supply move and
      temperature move
      :header-rows: 1

      * - Corner
        - N = 8
        - 10
        - 12
        - 14
        - 16
      * - tt
        - -1, 0
        - +1, +1
        - 0, 0
        - -1, -1
        - 0, 0
      * - ss_hot
        - -1, -1
        - -1, -1
        - 0, 0
        - -1, -1
        - -1, 0
      * - ff_cold
        - +1, +1
        - 0, 0
        - 0, 0
        - +1, +1
        - 0, -1

Wakes in the behavioural runs
   Each of the two behavioural runs ends with five wakes, one to each N from N = 8 up, each
   requested while asleep and taken alternately in running and gated mode. Each sleep lasts 32
   reference cycles. In the moved run the ring's fit moves between the corner's temperature and
   the other end during each sleep, over 40 ns and with no tracking, so every wake starts from taps
   tracked at the other temperature. The wakes add 2,270 reference cycles (9.1 us) to each run,
   about 11 % of its length, and no calibration.

   Asleep, the model's pump gives no current, hold is open, the dividers are in reset and the
   ring's frequency reads zero. No leakage is applied, so Vctrl keeps its level on C1 and C2. A
   wake from a drained filter was not run. The wake step presets Vctrl through the hold switch
   for 64 ns, which from 0 V leaves about 1 mV at tt (hold_r_ohm 445, C1 25.0 pF) and about
   10 mV at ss_hot (628 Ohm, 28.75 pF), one and a half taps.

   About 0.33 us of each wake is fixed: the synchroniser, the 64-cycle bias wait and the 16-cycle
   preset (two cycles more in gated mode). The rest is acquisition and the two exact windows of
   the lock detector.

   .. list-table:: Wake to lock from the fall of sleep, worst of five (model bench, commit 8863478)
      :header-rows: 1

      * - Corner
        - wake_lock_us
        - wake_lock_drift_us
        - cpu_model_s
        - cpu_s
      * - tt
        - 0.904
        - 0.940
        - 259.1
        - 930.0
      * - ss_hot
        - 0.876
        - 0.940
        - 288.4
        - 743.9
      * - ff_cold
        - 0.896
        - 0.912
        - 320.5
        - 1074.8

   A second tt run on 4d81435, the same model and logic, gave the same wake figures with 340.5 and
   1,019.7 CPU seconds, so the CPU figures move by up to a third with the load of the shared
   machine.


Benches
-------

Falling gate sweep of the stacked lvt pmos
   In the gm/ID table the stack of four lvt pmos at tt read currents of up to 3e8 uA a fin and
   negative gm/ID, because the falling dc sweep of its gate gave a current linear in the gate
   voltage, while an operating point at the same bias reads 0.92 uA. The gate is now swept upward
   for both polarities, and the table generator stops when the drain current does not rise with
   overdrive over the rows it writes. The regenerated table adds 36 rows that the falling sweep's
   rounding had dropped (benches/kit_tables.py).

Loop bench past its time-out in CI
   In the clean-clone CI run of 561bc9f the loop bench at tt had not finished after its
   30 minutes, with every bench of the configuration running at once. Alone at tt it took 25.6
   minutes of wall time (1,654 CPU seconds, on fbd59d3), because the settling runs at N = 16 and
   N = 8 (413 and 311 s), the find pass (100 s) and the ten-cycle run (625 s, 796 transistors) ran
   one after another. The three chains share no result, so they now run together, and the
   bench's time-out is 45 minutes.

CI past 45 minutes
   The clean-clone CI run of 23d4e33 took 59 minutes (spec 2,150 s, faults 1,065 s). signoff keeps
   eight benches running, in the order in which their rows first appear, and the long benches
   started four ngspice runs each, so some twenty-five runs shared the eight cores and each ran
   slower for the others' use of the caches. Every ngspice run of the benches now holds one of
   eight machine-wide slots (lock files that the kernel frees when the holder ends), and a bench may
   use all eight when the others leave them free. The clean-clone CI run of 50530d0 then took 54.5
   minutes (spec 2,046 s, faults 1,146 s). The spec stage was still bound by CPU, about 14,800
   CPU seconds on eight cores, and the faults stage by fault_filter, whose three model runs signoff
   makes one after another. So the work itself was cut:

   * the comparator's 20 mismatch seeds run at tt only, as a bench of their own (vcomp_mismatch),
     since their row is read at tt, which saves about 500 CPU seconds at ss_hot and ff_cold;
   * the logic bench's rows are read at tt only, as its other rows are, since no corner bears on
     RTL, which saves two runs of about 160 s;
   * the divider-logic bench's row comes first among the project's rows, so its three runs of 10
     to 12 CPU minutes start early instead of last. Its step limit does not set its cost. With 40
     steps a ring cycle in place of 70 it took 716 CPU seconds at ff_cold against 724, and the
     divider bench 252 at tt against 275 (signoff sim at 50530d0 with the change), so both keep 70;
   * the model bench starts the noise budget and phase step at the band nearest 4 GHz at 0.35 V
     alongside the behavioural runs, since calibration stores that band for N = 16 at every corner,
     and runs them again only for a band stored otherwise; this takes about 100 s off each model
     run, and three times that off fault_filter;
   * the model bench's gain runs are shared over eight sessions instead of four, which takes about
     15 s off its block runs. The grouping moves the fitted gains in their seventh digit, and the
     kickback sideband at tt from -64.4 to -63.9 dBc, whose largest harmonic changed.

   The clean-clone CI run of 4b88706 still took 53.5 minutes (spec 2,083 s, faults 1,039 s), so
   the 45 minutes are not met. The spec stage ran about 14,700 CPU seconds again. The cuts were
   taken up by the loop bench, at 1,287 to 1,762 CPU seconds a corner against 1,010 at ss_hot on
   a machine half loaded, since eight runs of its 796-transistor decks at once slow each other in
   the shared cache. The order did not help either. The limits' own benches come first, and their
   loop and model runs took up to eight slots each, so the ring runs waited 12 to 16 minutes and
   the divider-logic runs, which wait for a free bench behind them, started 18 minutes in and
   ended last. In the faults stage the first of fault_filter's model runs took 7.3 minutes beside
   the other faults. What is left to try: a slot for a bench's first run ahead of another
   bench's extra runs, fewer devices in the tap ladder, which every deck holding tavlok_bias
   carries, and a shorter path to the first fb edge of the ten-cycle run.

   The clean-clone CI run of 39cc19d, which adds the sleep bench and fault_sleep, took 45.6
   minutes (spec 1,806 s, faults 867 s, from the start of .ci/run to its last line), with one
   other ngspice run on the machine for most of it. No change to the order or the work was made
   for it, so the 45 minutes are still not met, and the spread between runs is not known.

fault_filter at ss_hot after the wakes
   With C2 drawn equal to C1 the model bench reads 13.4 to 14.8 degrees of phase margin at tt and
   ff_cold, so phase_margin fails there. At ss_hot the slower loop takes the moved run past its
   95.35 us, which is the calibration allowance of 7,200 cycles plus the moves, the steps and the
   five wakes, and the bench stops with an error, so signoff reads the row at ss_hot as having no
   value and does not count the fault as caught (clean-clone CI run of 23d4e33). Fix: a run whose
   last step does not end now prints its figures as unmet instead of stopping the bench. Each wake
   and relock time of the moved run reads as the run's length, each wake counts as an error, and
   tap_error, with nothing to read it from, is not printed, so its row fails as unmeasured. The
   patched copy's model bench at ss_hot (signoff sim at commit 5605a88 with the patch applied) now
   ends normally and reads 11.8 to 12.2 degrees of phase margin, so phase_margin fails at every corner.

Stacked rvt inverter chains
   The kit tables' stacked rvt chains found no dc operating point. Those runs start from zero and
   measure in their second period.

Swapped steering gates stopped the pump bench
   With the PMOS steering gates swapped, the pump bench stopped on its sign check and printed no
   mismatch. It now takes UP and DN as steps from the idle current, so a reversed pump reads 200 %
   and fails pump_mismatch. Subtracting the idle current adds 0.2 % to the mismatch at ss_hot.

Repeated time stamps in the phase-step run
   With C2 drawn equal to C1 (fault_filter), the model's phase-step run at ff_cold took two
   steps less than a femtosecond apart at a digital edge. wrdata prints nine digits, so both
   rows read 205.704200 ns, and the crossing finder stopped with "time does not increase". The
   fault was then reported as a crash and not caught by phase_margin. The waveform reader now
   keeps the later of two rows with the same time and still fails on a time that goes back. The
   patched copy then reads 15.2 to 15.5 degrees of phase margin and 68.2 % overshoot against the
   predicted 67.9 % (model bench at ff_cold).

Noise budget
------------

The budget's figures are estimates from simulated sensitivities and device noise, because
ngspice devices are silent in transient. The runs named below are model bench runs of commit
2b54fe1 on the noise branch unless a note says otherwise.

Period drift read as kick steps
   A single period fitted over the whole kick run read every step about 300 fs early, because
   the ring's period still fell by about 0.3 ps over 12 ns as its bias settled. Each kick is now
   fitted with the edges on either side of it and a quadratic in the edge count. The rising and
   falling edges then give the same steps within 5 fs, with fit residuals under 2 fs (trial
   kick run at tt, band 13, 0.385 V).

Neighbouring kicks inside a fit window
   The first kick on vtop read about 40 % low, because each node's kicks were fitted
   on their own and the window before the first one held the last kick on the node before it.
   Every kick now bounds the windows of its neighbours, whichever node it strikes, and the kick
   phase keeps advancing from one node to the next, so no two kicks are less than five periods
   apart.

   Each kicked node now has a run of its own, so that the three runs can go together: at
   ff_cold the one run of 60 kicks took 143 s, the longest stretch of the model bench (clean-clone
   CI run of f1f2704). In each run the kicks are five periods apart as before, and the window of
   each is bounded by its neighbours on the same node. The jitter at tt moved from 1.3947 to
   1.3929 ps and the vtop sensitivity from -981.1 to -986 s/C (model bench at tt, with the change
   on commit b8b9ba3).

Ring pmos noise taken from vtop
   The first budget put the noise of each ring pmos into its drain node alone and read 2.58 ps
   for the ring at tt. A pmos takes its noise charge from vtop, and vtop's sensitivity is flat
   over the cycle at about -2,086 s/C. The budget now kicks vtop as well and weighs each pmos by
   the difference of the two sensitivities, which gives 1.68 ps. The mean of the vtop kicks
   agrees with kvco over the gain of the ring's bias to 0.1 % at tt, 4 % at ss_hot and 0.6 % at
   ff_cold. Kicks of 0.1 fC in place of 0.2 fC moved the ring's share from 1.681 to 1.679 ps.

Jitter at tt and the ring's bias
   The budget gives 4.89 ps at tt against the specification's 5 ps, so the jitter row is met
   with 0.11 ps to spare, and the 4 ps stretch row is missed. It gives 5.24 ps at ss_hot and
   4.46 ps at ff_cold, where the row is printed only. The ring's own bias is the largest source
   at every corner (4.52 ps of the 4.89 ps at tt). At tt its noise reads 36 nV/sqrt(Hz) at Vctrl
   above 1 MHz, mostly from the 1:8 mirror's diode (ndio0 and ndio1), Rref and Rvi, against
   7 nV/sqrt(Hz) from the filter's R. No sizing has been changed. A 1:4 mirror would about halve
   the diode's share of the noise power, at the cost of more current in the diode branch. The
   fixed share of the ring current needs no bandwidth, so an RC on its reference would remove the
   Rref part. A lower kv lowers every source on the Vctrl side, but the bandwidth row holds kv
   above 0.8 per V.

Detector and divider edges
   The PFD and the feedback path are taken at their switching points, as the ring is. One
   transient of each block in lock gives the crossing and slope of every stage on the edge that
   sets the pump's timing: ref through the up flip-flop to up, fb through the dn flip-flop to dn,
   and the ring's outn through the buffer's divider chain (b1, b2, ckdiv), the divide-by-2 (d,
   half) and the divide-by-P's retiming flip-flop (ckb, f3s, fbq, fbb, fb). At each crossing
   every node of the block is held at its transient voltage. .noise then gives the noise current
   into the stage's node from the devices on it, and the operating point gives the current that
   charges the node. Noise charge gathered while the edge swings from its rail to the crossing
   (half the supply over the slope) moves the crossing by that charge over the charging current.
   Thermal noise gives a white jitter an edge, sampled once a reference period, and flicker moves
   the edge by its whole window. The timing PSD at the detector's input reaches the output through
   the sampled loop's H, which multiplies it by N in phase. The charging current over the slope
   gives 0.3 to 1.5 fF on every stage at tt, the gates and wire on those nodes (model bench at tt,
   commit 4affddb). The largest stages are the slave nodes of the flip-flops (ups and dns 95 fs an
   edge, f3s 133 fs) and b1 (141 fs), whose input is the ring's slow swing.

   The reset path ends both pump pulses together and puts no net charge into the filter, so it
   is not counted. The buffer's node b0 is driven through Cinb from the ring and has no charging
   current of its own. Its only noise is the 150 kOhm Rfbb, which by hand moves the edge by under
   1 fs, and it is left out. The divider run counts by P = 4, because fb is retimed on half for
   every P, and it takes the last fb edge after 3 ns. A 0.5 ps step limit in place of 2 ps (PFD)
   and 2.5 times finer steps (dividers) moved each path's jitter by under 0.6 % (trial runs of
   the two decks at tt, band 13, 0.3848 V). The runs add 5 s (PFD), 16 s (dividers) and 12 s
   (supply) of CPU time at tt.

Reference floor
   The IP requires of its 250 MHz reference a phase-noise floor of -150 dBc/Hz or lower at the ref
   pin from 100 kHz to 125 MHz (about 0.3 ps rms from 1 to 125 MHz on the reference itself). The
   budget takes it as a white floor, which the loop passes as N squared (+24 dB) inside its
   bandwidth. The bench's four-fin reference driver, taken as the PFD stages are, adds 0.017 ps
   at tt (model bench at tt, commit 4affddb). It stands in for the integrator's clock buffer,
   which the floor covers, and is not counted.

Supply pushing
   The ring is held at the 16 points of its cycle that the budget already uses, with an AC source
   on vdd, and an AC run from 10 kHz to 200 MHz gives the current into the held p1, n1 and vtop
   per volt of supply. Folded with each node's impulse sensitivity over the cycle (four stages
   for p1 and n1), it gives the frequency pushing at each modulation frequency. At 10 kHz it must
   agree within 20 % with ring runs at the lock point 5 mV either side of the corner's supply, the
   buffer kept at the corner's supply, and the bench fails otherwise. The loop's 1 - H carries
   the pushing to the output. The budget prints the jitter from 1 mV rms of white supply noise
   spread over 1 to 125 MHz, and the largest spur at 4 GHz from a 5 mV peak tone between 100 kHz
   and 100 MHz, with its frequency. These are not random jitter from devices and stay out of
   jitter_ps.

   The sweep now starts at 10 Hz, and the switches of the bank that are on add a share of their
   own, measured by ring runs and flat over the band (see "Supply pushing against the ring runs
   at ff_cold").

   Nearly all of the pushing is the current that vdd drives into vtop through the ring's cascoded
   mirror (83 uA/V at tt, model bench at tt, commit 4affddb). The bank capacitors switched to vdd
   add 6 MHz/V at 10 MHz and 55 MHz/V at 100 MHz, near quadrature. The worst tone lies at 5.6 to
   7.1 MHz over the corners, where the loop's 1 - H peaks. The tile's supply near the loop's bandwidth must stay
   well under a millivolt, or the ring's current source must stop following vdd. Nothing has been
   changed for it.

Supply pushing against the ring runs
   The dc check first compared the held ring with the model bench's ring run at the other end of
   the supply range, and failed at ss_hot: 1,197 MHz/V against 791 MHz/V (model bench at ss_hot,
   commit 6faece1). The pushing is not flat over 70 mV. Ring runs at the lock point (band 15,
   0.3841 V) read 1,180 MHz/V over the first 5 mV above 0.665 V and 881 MHz/V over the whole step
   to 0.735 V. The check then took two ring runs 5 mV apart and failed at tt, 690 against
   566 MHz/V (model bench at tt, commit 6c1fc25). Those runs moved the buffer's supply with the
   ring's, and the buffer loads the ring: with the buffer at 0.7 V the same runs read 629 MHz/V.
   The check now takes the ring 5 mV either side of the corner's supply with the buffer at the
   corner's own. The held ring reads 1.11, 0.96 and 1.08 times these runs at tt, ss_hot and
   ff_cold (model bench, commit 4affddb), and the tt runs read the same with an 8 ns settle and
   16 cycles. The cause of the gap has not been found, so the supply figures carry about 10 % of
   doubt. The gap is the row supply_agreement (at most 20 %, see "Supply pushing against the ring runs at ff_cold"). The range's shift at 0.35 V is still printed beside it.

Edge noise by corner
   Model bench runs of commit 4affddb (jitter in ps from 1 to 125 MHz at 4 GHz, N = 16). The
   supply rows give the held ring's pushing and, after it, the ring runs 5 mV either side. The
   three new sources add in power to the ring's bias, so jitter_ps at tt moves only from 4.419 ps
   (model bench at tt, commit 8d2e3c8) to 4.423 ps.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss_hot
        - ff_cold
      * - jitter_pfd_ps
        - 0.077
        - 0.117
        - 0.061
      * - jitter_dividers_ps
        - 0.112
        - 0.169
        - 0.093
      * - jitter_reference_ps
        - 0.130
        - 0.126
        - 0.138
      * - jitter_ps, every source
        - 4.423
        - 4.777
        - 3.960
      * - supply_pushing_mhz_per_v at 10 kHz, ring runs
        - 690, 621
        - 1,197, 1,244
        - 494, 456
      * - supply_jitter_ps_per_mv
        - 1.05
        - 1.94
        - 0.72
      * - supply_spur_dbc at supply_spur_mhz
        - -15.2 at 6.3
        - -10.3 at 5.6
        - -18.5 at 7.1
      * - CPU added (s)
        - 32.8
        - 29.6
        - 34.4

Model against the transistors
-----------------------------

Reference edge a step late in the behavioural loop
   In a 0.5 us phase-step run of model/loop.sp with the pump's mismatch and offset charge (f0
   4.2 GHz, kv2 -1.5 per V squared, 0.5 fC and 4 % mismatch), the second reference edge reached
   the detector 4.8 ps late. The run's gap to the cycle-by-cycle loop was 5.3 % of the step at
   that edge and under 1 % elsewhere. The oscillator model steps by a quarter of its rise time
   from one rise time before each crossing, so its fourth step can end exactly on the crossing,
   and an adc_bridge does not switch on a level of exactly its threshold. The edge was then seen
   one step later. A step that would end on the crossing or just short of it now ends a
   hundredth of the rise time past it, in tavlok_vco and tavlok_divphase, and the same run holds
   every reference period within 0.2 ps (test_behavioural_loop_with_offset_and_mismatch). The
   model bench's relock and lock figures are unchanged at the three corners (relock 0.251, 0.359
   and 0.195 us, lock 0.720, 0.780 and 0.684 us, model bench at commit bfef256).

Operating point of the settling run
   With the lock voltage solved exactly in place of on the 0.1 mV grid of fits.lock_voltage, the
   settling run at tt (Vctrl 0.3848043 V in place of 0.3848 V) found no operating point. Dynamic
   gmin, true gmin and source stepping and the transient start all failed (loop bench at tt,
   commit 77295eb). The deck fails the same way with Vctrl and the C1 node forced by sources in
   place of .ic, and passes when any one of the PFD, the pump, the filter or the oscillator is
   taken out. With KLU it passes at 0.3848043 V and needs source stepping at 0.38 V. The cause
   has not been found. The lock voltage stays on its grid, so the settling run starts up to
   1e-4 off in frequency, and the model and the budget's loop are started with the same offset.

Continuous loop against the sampled one
   The noise budget's T(s) stands in for the sampling with a lag of half a reference period.
   Sampled at the reference edges, its response to the 100 ps step misses the settling run by
   20.9 % (tt), 21.2 % (ss_hot) and 21.8 % (ff_cold) of the step, largest two cycles after the
   step. One cycle after the step it has corrected 3 to 6 % of the step, where the transistors
   have corrected 18 to 27 %. The cycle-by-cycle form of the same loop, which puts each edge's
   charge into the filter at the edge, meets the settling run within 2.2 % (loop bench at the
   three corners, commit bfef256). The noise budget now shapes its sources with that sampled
   loop, the lag-free T summed over its images at every multiple of the reference
   (loop_gain.sampled_loop), whose response at the edges is the cycle-by-cycle loop's to within
   1e-15 s (test_sampled_loop_has_the_cycle_by_cycle_step_response). budget_agreement is judged
   on that loop, and the continuous gap is still printed as budget_continuous_error_pct. The
   phase margin row keeps the Tref/2 lag, which gives about 6 degrees less margin at 10 MHz than
   the sampled loop.

Doubled wire loads
------------------

Wire loads in the deck benches
   signoff refuses ``--at wire_cap`` for a deck that never names {wire_cap}, even when the blocks
   it holds do, so the pfd, bias and filter benches could not run at 0.3 fF. Each deck now puts a
   wire capacitor on the nets between its drivers and the block, as the buffer deck does. At
   0.15 fF this moves the reset width at tt from 56.755 to 56.754 ps, bias_settle at tt from 95.768
   to 95.769 ns and filter_preset_high at ss_hot from 0.62186 to 0.62191 mV (CI run of 04ea073
   against the pfd, bias and filter benches at ded5194).

Reset width at doubled wire loads
   At 0.3 fF the reset width read 89.9 ps at ss_hot against the 80 ps limit, 13.0 ps more than at
   0.15 fF (pfd bench, ``make wires`` at 2985c0c). The NAND, the d3 inverter and the clear path
   were built of 1- and 2-fin devices, so wire was a large share of each node. Runs of the pfd
   deck at ss_hot with the wire of one node held at 0.15 fF put 3.8 ps of the rise on d3, 3.5 ps
   on both and about 1 ps each on rstb, rst, upq, ups and up.

   The limits allow a 2:1 spread, and the lvt loop spreads 1.7:1 between ss_hot and ff_cold at a
   fixed load, so the wire's share had to come down without shortening the width at ff_cold.
   Widening only the NAND and d3 gave 80.4 ps at ss_hot with 41.6 ps at ff_cold. slvt devices in the
   reset path spread as much. A delay set by gate load spreads less over the corners than one set
   by wire or a fixed capacitor, so the clear devices, the output stages and the NAND are now
   three times as wide, d3 has 2 fins, and d3 drives a NOR of 22 and 44 fins whose gates carry the
   delay. The PFD's supply rises from 3.0 to 4.6 uW at tt.

   .. list-table:: Reset width after the change (pfd bench at ded5194)
      :header-rows: 1

      * - Wire load
        - tt
        - ss_hot
        - ff_cold
      * - 0.15 fF
        - 53.1 ps
        - 70.8 ps
        - 43.6 ps
      * - 0.3 fF
        - 56.0 ps
        - 75.0 ps
        - 45.7 ps

   Every bench that holds the PFD was rerun at 0.15 fF at tt, ss_hot and ff_cold (pfd, divider,
   offset, sequence, loop and model at ded5194, 67 CPU minutes), and every row of them is met. The
   wider output stages cut the pump's offset charge at 0.35 V and tt from 0.117 to 0.017 fC a
   cycle and its ripple from 36.2 to 6.5 uV. The rows that moved are below. The other rows of those
   benches moved by less than 2 %. The benches other than pfd were not rerun at 0.3 fF after the
   change.

   .. list-table:: Rows that moved, CI run of 04ea073 against ded5194, at 0.15 fF
      :header-rows: 1

      * - Row
        - tt
        - ss_hot
        - ff_cold
      * - static_offset (ps)
        - 3.31 to 1.33
        - 3.85 to 0.90
        - 3.26 to 1.43
      * - static_phase_error (ps)
        - 3.34 to 1.62
        - 3.51 to 1.10
        - 3.79 to 2.16
      * - reference_spur (dBc)
        - -67.8 to -81.4
        - -70.2 to -79.1
        - -63.9 to -77.1

Crossings
---------

The notes below come from ``make crossings``, which runs each block's shortest bench at ss,
0.665 V, 0 °C; at ff, 0.665 V, 100 °C; and at ss and ff with R and C scaled against the
transistors (doc/crossings.rst).

Passive scales in the deck benches
   signoff refuses ``--at res_scale`` and ``--at cap_scale`` for a deck whose own text never uses
   the key, although the cells read both from the header. The buffer, PFD, bias and filter decks
   print the scales they were given, and the filter bench measures R1 with 10 uA into out. It
   reads 2.40 kOhm at res_scale 0.8 and 3.60 kOhm at 1.2 (filter bench at the four crossings,
   commit 30d7343).

Buffer deck at ss, 0 °C
   The buffer deck found no operating point at ss, 0.665 V, 0 °C. The self-biased first stage puts
   ckdiv at mid-rail in the operating point, and there gmin and source stepping found no solution
   for the divide-by-2. The deck ramps its supplies from zero over 200 ps, which moves the divider
   delay by 0.22 to 0.29 ps at the three corners, leaves clock_edge as it was and moves
   buffer_power by less than 0.001 uW (buffer bench on 04ea073 and 1e62080). clock_edge_cold keeps
   the case.

Divider bench at ss, 0 °C
   At ss, 0 °C the ring and its bias start slowly from the forced state, and ckdiv first toggles
   0.7 ns into the run. The divider bench timed the ring from 0.5 to 1.5 ns, found three edges and
   stopped (commit 749a6c3). The pre-run lasts 3 ns and is timed from 1 ns, and the bench counts
   no error at ss, 0 °C or at the corners (commits 1e62080 and 30d7343). divider_count_cold keeps
   the case.

Pump and offset decks at ss, 0 °C
   With the rebuilt pump (source stacks at 1.57 times the area) the pump bench's ripple deck and
   the offset bench's deck at 0.30 V found no operating point at ss, 0.665 V, 0 °C: the first
   iterations ran every node to NaN, and gmin and source stepping started from there and failed
   (make crossings at commit d03269b). Skipping the first iterations (noopiter) mended the
   ripple deck and not the offset deck. 1 TOhm from each node to ground (rshunt) mends both; it
   draws at most 0.7 pA a node. Both decks now carry it. At tt it leaves every pump figure as it
   was and moves the offsets by 0.008 ps at most (pump and offset benches at tt, commit
   e3846d3 with the change). pump_mismatch_cold and static_offset_cold keep the case. The loop
   bench's ten-cycle operating point, which also ran to NaN, still fails with noopiter in place
   of its tolerances (its deck at ff_cold from the CI run of f1f2704).

Pump at ss with R low
   The constant-gm bias gives a current that follows T/R, so at ss, 100 °C with R at 0.8 the pump
   runs at 74 uA against 53 uA at ss_hot. The replica amplifier then held vbp at 0.278 V, its
   floor, and the UP current fell 6.25 % short of DN at Vctrl 0.45 V (pump bench, commit 749a6c3).
   The UP and replica stacks went from 130 to 182 fins a device, which lifts vbp to 0.328 V in the
   bench's operating point at 0.45 V and gives 1.32 % (commit 30d7343). At the corners the mismatch is 0.017 % (tt), 0.030 %
   (ss_hot) and 0.007 % (ff_cold), and the 20-seed run reads 4.30 % at tt (pump and pump_mismatch
   benches, commit 1e62080). The larger source node raised the static offset to 4.22 ps (tt),
   4.94 ps (ss_hot) and 3.96 ps (ff_cold) (offset bench, commit 1e62080), against the 3.31, 3.86
   and 3.26 ps of the note on the static phase offset.
   pump_mismatch_passives_low keeps the case.

Mismatch run margin
   The 20-seed run read 4.304 % at tt (seed 5) against the 4.25 % of pump_mismatch_run_margin
   (pump_mismatch bench, commit 8d2e3c8). Copies of the run's deck that kept the draws of one
   group of devices and set the others to zero, with the same seeds and draws, gave RMS
   contributions at 0.35 V of 0.66 % (UP source), 0.89 % (its replica), 0.87 % (DN source) and
   0.96 % (its replica). The replica amplifier gave 0.05 % at 0.35 V but reached 1.31 % at 0.25 V
   in one seed, and the switches and the dummy buffer stayed under 0.13 %. In seed 5 all four
   sources pulled the same way. The UP, DN and replica stacks and the vbn diode now keep their
   W/L on about 1.57 times the area (15 x 228 fins for 12 x 182, 20 x 125 fins for 16 x 100), so
   vbp, vbn and every device biased from vbn stay where they were. The run reads 2.965 % (seed 20,
   at 0.25 V) at commit 613cc17. The pump bench reads 0.016 % (tt), 0.031 % (ss_hot), 0.006 %
   (ff_cold) and 1.307 % at ss with R low, with the pump current at 53.5, 53.4 and 64.7 uA and
   the power at 208.4 uW at tt. The larger source nodes raise the static offset to 2.193 ps (tt),
   2.881 ps (ss_hot) and 1.911 ps (ff_cold), against 1.874, 2.293 and 1.753 ps (offset bench at
   2e5ebbd and the clean-clone run of 1c04de3).

vpre buffer at ss with R low
   At the same crossing vpre read 7.04 mV off the 0.43 V tap while sinking 50 uA and 5.61 mV while
   sourcing (bias bench, commit 749a6c3). The 48-fin output PMOS needed its gate near 0.29 V for
   160 to 210 uA, which left the input pair about 60 mV from drain to source, in triode. The output
   PMOS is 96 fins and the loads 4 fins, so their current densities still match. The worst error
   there is 2.51 mV sinking and 0.97 mV sourcing (commit 30d7343), and at ss_hot 2.38 and 1.05 mV
   (bias bench, commit 1e62080) against 4.02 and 3.53 mV with the old sizes (bias deck, commit
   749a6c3). A 32-fin input pair made it
   worse (11.6 mV). vpre_sink_passives_low and vpre_source_passives_low keep the case.

Sequence deck stalled at ss, 0 °C
   With the wider pump and vpre buffer the sequence deck stopped at 1.05 ns, during the supply
   ramp, with "timestep too small" on ref (commit 30d7343). With either block at its old size,
   with gear, with chgtol at 1e-17 or with a third of the 50 ps step the same deck ran through.
   The bench repeats a stalled run at a third of the step, as the ring and divider benches do.
   At ss, 0 °C it then reads 1.72 mV of preset error and 0.16 mV of trial drift (commit 43f23e6).
   At the corners no run stalls, and the only figure that moved is first_pulse at tt, from 1.0013
   to 1.0006 (sequence bench, commits 1e62080 and 43f23e6).

Ring at ss with R and C low
   At ss, 0.665 V, 100 °C with R at 0.8 and C at 0.85 the ring moves 3.36 % between 0.665 and
   0.735 V and 4.33 % between 0 and 100 °C, and its reach falls 5.84 % short (ring bench, commit
   30d7343). The fixed share of the ring current is a threshold over Rref, so with R low the ring
   draws 41 % more current than at ss_hot (band 15, 0.35 V) and vtop rises from 0.34 to 0.39 V. The feed into the reference (fix at
   0.51 V against vcas at 0.28 V) and the source cascode then leave saturation at 0.665 V, and from
   0.665 to 0.735 V the feed current rises 16 % and the mirror ratio 2.2 %. kv is also low there,
   0.84 to 1.24 per V, so the reach of ±0.1 V is 9.9 % against a top step of 13.1 %. Attempts, in
   ring and buffer runs outside the bench (band 15, 0.35 V): a follower of 128 fins in place of 32
   cut the supply move from 3.26 to 2.62 % and left the temperature move as it was; diodes of 8
   fins in the cascode bias raised vcas and starved the stacks (9.2 % here, 29.5 % at tt); the
   128-fin follower with 3-fin diodes gave 2.86 %. No change was kept. A fix needs a ring current
   that does not follow R, or more headroom in the source than the cascoded mirror has at 0.665 V,
   and the case stands in the pending list.

   The rebuilt ring (its own fixed source, the 1:2 V-to-I mirror, 2.3 times the current) moves
   4.21 % over the supply and 3.02 % over temperature here and falls 5.37 % short of its reach
   (make crossings, commit d03269b). Its fixed share is still a threshold over Rref, so the cause
   above stands, and the case stays in the pending list.

Ring at ff with R and C high
   At ff, 0.735 V, 0 °C with R at 1.2 and C at 1.15 kv reaches 2.55 per V and the ring moves
   3.29 % between 0 and 100 °C (ring bench, commit 30d7343). The threshold over Rref falls with R
   faster than the V-to-I current, whose gain is set partly by the devices' gm, so at band 8 from
   0.25 to 0.30 V d ln I/dVctrl is 3.33 per V at R 1.2 against 2.84 at R 0.8. kv at this crossing
   and at ss with R low spans a ratio of 3.0, while the rows allow 0.8 to 2.2 (2.75), so no
   scaling of the V-to-I meets both. No change was made, and the case stands in the pending list.
   With the rebuilt ring kv reaches 2.59 per V here and the temperature move is within its row
   (make crossings, commit d03269b).

Dividers on the logic's codes
-----------------------------

What the logic drives and what the bench drives
   The divider-logic bench (row divider_codes) runs the transistor ring, buffer, divide-by-2 and
   divide-by-P with p and div_rst_n from rtl/ as built, compiled by Icarus and run inside ngspice
   through d_cosim. At every DVFS step the logic loads p and pulls div_rst_n low on one reference
   edge, and releases div_rst_n sixteen cycles later. The transistor divide-by-P drives the
   logic's fb input, and the bench counts each fb period against the N requested, so a wrong p
   from the logic fails the row as a miscounting divider would. Three things come from the bench
   because of the transistor ring's cost, 3 to 7 CPU seconds for each nanosecond. Calibration
   takes 3,353 reference cycles (13.4 us), so it runs first in an Icarus-only pass against the
   real-number loop model, and a backdoor loads its five codes into tavlok_code_regs and puts
   tavlok_seq in StLoad with cal_busy low, the state in which a calibration ends. The reference
   runs at 16 GHz and not 250 MHz, so that each 16-cycle hold costs 1 ns of ring time and not
   64 ns. The dividers are in reset through the hold, and the divide-by-2 output stands still for
   at least 974 ps of it before every release (reset_quiet_ps), so the shorter hold does not
   change what they count. The ring runs at band 15 with Vctrl at vdd, the divider's worst case
   (DR-9), and the logic's band output is logged but not connected. Each step waits for two fb
   periods after its release before the next request.

   .. list-table:: divider_logic bench at commit b73879f, 20 steps and 42 periods at each corner
      :header-rows: 1

      * - Figure
        - tt
        - ss_hot
        - ff_cold
      * - code_errors
        - 0
        - 0
        - 0
      * - ring_ghz
        - 7.219
        - 5.127
        - 9.867
      * - reset_quiet_ps
        - 986.7
        - 974.6
        - 1012.1
      * - cpu_s
        - 536.6
        - 483.7
        - 577.5

   A two-step run at ss_hot with a copy of tavlok_seq patched to send p + 1 counted 10, 12 and
   10 ring cycles where N = 8, 10 and 8 were requested. Its periods outlast the run length set
   from the requested codes, so the bench stops with a run cut short and names its bad periods.

Unknown p at the divider
   The first co-simulation read p0 as unknown for 1.5 ns after each change, and the divider
   counted 8 cycles for N = 10. The d_cosim output node and the divider's analog pin had the same
   name (p0), so XSPICE resolved one node between a digital and an analog driver. The digital
   nodes now have names of their own (pcode0 to pcode2, div_rst_d).

Time reversal in the Icarus shim
   With the reference generated inside Icarus, an output of the logic that came between two
   ngspice time points made d_cosim cut the step back to it after Icarus had run past it, and the
   run ended with "time reversal in Icarus Shim VPI" (ss_hot, one step). The d_cosim model has an
   output delay of 10 ps, longer than the largest time step, so each output is scheduled ahead
   and no step is cut. The reference stays inside Icarus because as an ngspice source each of its
   edges set a breakpoint.

Time points with XSPICE devices
   ngspice lowers trtol from 7 to 1 when a circuit holds XSPICE devices. At ss_hot the chain then
   took 5.0 CPU seconds for each nanosecond against 2.9 at trtol 7, the setting of the divider
   bench that runs the same chain without them. The deck sets xtrtol to 7.

OpenROAD flow
-------------

Slack by corner in the final report
   The flow's OpenROAD (26Q2) has no -corner option on report_worst_slack, and report_units and
   report_design_area write only to the log. The final report's hook (flow/figures.tcl) writes its
   own lines from sta::worst_slack with -scene for each of slow and fast, the time unit and
   rsz::design_area, in the same session as the stock report, after the parasitics are read.

No die is both placeable and too small to route
   fault_flow was meant to shrink the die until flow_routing failed, but the router cleared every
   die that placement accepted. With PLACE_DENSITY_LB_ADDON set, placement stopped at 89 %
   utilization (FLW-0024, place density above 1.0), and with the platform's own density it
   stopped below 16.8 um (GPL-0301, utilization 102.3, 103.1 and 106.3 % at 16.6, 16.45 and
   16.3 um). A 16.8 um die, 95 % after repair, routed with no violation in four detailed-route
   iterations, and a 17 um die in four as well (flow/run.py on copies of the flow, outside CI).
   Both missed setup at the slow corner on the fb counter's carry chain, by 259 and 93 ps, where
   the 24 um die meets it with 160 ps to spare. A die too small to route therefore stops at
   placement, where flow_routing has no figure at all. The config keeps the platform's density,
   the 17 um die is the fault, and it is aimed at flow_setup, which measures it.

Die fill with the tap reads and tracking
   The tap reads, the comparator sequencing and the stored tap positions with their shared
   multiplier take the cell area from 207.3 um^2 (datasheet) to 399.4 um^2, so the 24 um die is 83 %
   full after routing. It still routes with no violation, and the fb counter's carry chain
   (binary_q[0] to binary_q[9]) keeps 70 ps of setup slack at the slow corner against 150 ps before,
   with hold at 18 ps (flow bench on the logic of commit f94f0a9). The 17 um die of fault_flow no
   longer places, and a 22.5 um die stopped at placement (GPL-0301, 103.4 % with the pin density
   adjustment). fault_flow now cuts the die to 23 um, 92 % full, which routes with no violation and
   misses setup on the same carry chain by 263 ps (flow bench on a copy of the same logic with the
   patch applied).

Detailed route of the grown logic
   With the DVFS modes the cells take 408.8 um^2, and the 24 um die held them at 83 % of the core.
   The detailed route then took 15.5 minutes and the flow 1,194 CPU seconds, next to the bench's
   20-minute time-out, and setup kept 6.7 ps at the slow corner (flow bench on 20a1f0b). The die
   is now 28 um square, 58 % full, and the router runs four threads. Setup keeps 82.5 ps and hold
   18.6 ps, with the same figures on one, two and four threads (flow bench on 10ba45e with the new
   die, and on cbc150f), and the detailed route takes 4 minutes on four threads. The time-out of the flow bench is 30 minutes, because under a full
   machine a two-thread run took 20 minutes of wall time. A cut of the die from 28 to 23 um still
   routed with no violation and missed setup by 130 ps at the slow corner (flow bench on a copy of
   cbc150f with the cut, two threads), but with the sleep logic a die cut no longer routes within
   the time-out (fault_flow on a die that routes), so fault_flow is the wider fb counter.
   With the sleep logic on the 28 um die the cells take 423.9 um^2, setup keeps 84.5 ps and hold
   19.6 ps, and the wider fb counter of fault_flow misses setup by 58.8 ps with no route violation
   (flow bench on 85cbdbe, and on a copy with the patch applied, four threads).

Comparator
----------

tavlok_vcomp has two static preamplifiers (an rvt PMOS pair of 16,000 fins a side into 70 kOhm,
then an slvt NMOS pair of 3,200 fins into 100 kOhm), a StrongARM latch on a buffered clock, and a
NOR SR latch behind inverters. A first-edge flag clears the SR latch until clk has been high once,
so out starts low without an initial condition. The flag node armed is charged through a 2-fin
pmos_sram switch while clk is high, held on 30 fF, and pulled towards vss by the leak of an off
8-fin nmos_lvt keeper. The vcomp bench gave the figures below (commit db386df).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Three sigma of 20 seeds, mV
     - 0.975
     - 1.057
     - 0.953
   * - Three times the worst seed, mV
     - 2.379
     - 2.449
     - 2.309
   * - Kickback on Vctrl, mV
     - 0.0332
     - 0.0159
     - 0.0661
   * - Kick charge a decision, fC
     - 0.0214
     - 0.0112
     - 0.0374
   * - Wrong decisions at 1 mV
     - 0
     - 0
     - 0
   * - Supply power at ref/64, uW
     - 5.51
     - 5.75
     - 7.11
   * - Bench CPU, s
     - 254
     - 234
     - 416

The input pair loads Vctrl with 564 fF at tt (526 fF at ss_hot, 643 fF at ff_cold), from an ac run
at 0.35 V with clk low at a62535e, which is more than the filter's C2. The kickback deck carries
it. Its gate current is 22 pA at tt and 169 pA at ss_hot. The kickback deck at ff_cold read 0.0660
mV with reltol 1e-5 against 0.0661 mV at the project's 1e-4 (a62535e).

Bias mirrors in weak inversion
   The first draft took its tail currents from a 2-fin diode through 4- and 12-fin mirrors, all
   in weak inversion. Under mismatch the tail current came out about twice its design value
   (seed 3 at tt), and the first stage's loads dropped 0.39 V where 0.15 V was meant. In weak
   inversion a 25 mV/sqrt(nfin) threshold step moves the current by about 4 % a mV, so every
   mirror device is now a stack of four with 250 to 2,000 fins a device, about 3 % of current at
   one sigma (vcomp bench at tt, draft before 7b5f43e).

NMOS input pair out of headroom at 0.45 V
   With an rvt NMOS first stage and resistor loads to vdd, the tail sat at 0.41 V with the inputs
   at 0.45 V at ss_hot, and the input devices had 52 mV across them. The first stage is now an
   rvt PMOS pair with its loads to vss, and the second an slvt NMOS pair whose sources sit above
   its 0.15 V gates. With 100 kOhm loads the PMOS pair had only 35 mV across it at 0.25 V at
   ss_hot, so the loads were cut to 70 kOhm (operating points at the three corners, draft before
   7b5f43e).

Kickback from the latch tail
   With the preamplifiers biased for the whole period, the clock still pulled 1 fC through the
   latch's 64-fin input pair when its tail fell. The second stage's outputs dipped 47 mV, the
   first stage's 14 mV, and Vctrl on C2 moved 2.56 mV (vcomp bench at tt, draft before
   7b5f43e). The second stage now runs at four times the current into 100 kOhm, and both stages'
   outputs carry capacitors. With 250 fF on the second stage kickback read 0.121 mV at ff_cold
   (vcomp bench, draft between 5b5bdf8 and 619e887), so it carries 500 fF and the first stage
   600 fF.

Supply power from a start-up leak
   An on rvt stack from the SR latch's output to vss, meant to pull out low before the first
   edge, drew several uA whenever out was high, and the supply power read 10.2 uW at tt (draft
   before 7b5f43e). It was removed, and the first-edge flag sets the start state.

Output undefined at the operating point
   With sizes alone holding the SR latch low, seed 5 at ff_cold found an operating point with out
   at 0.696 V, and its offset runs stalled 14 ps into every transient (vcomp bench at 5b5bdf8).
   The flag node armed is now charged while clk is high and held on 10 fF, and 100 MOhm to vss
   holds it low before the first edge, where it clears the SR latch. A stacked pair of switches
   onto armed left a node between two off devices, and the operating point failed at ff_cold
   (draft before 619e887), so the switch is a single device. With 40 fF on armed, out stayed low
   for the whole 1 ns after the first edge at ss_hot (seed 13, vcomp bench, draft after 4572cdb). With 10 fF out
   followed the first decision within 0.3 ns for seeds 1, 5, 13 and 17 at ss_hot (15ddfb7). With
   clk held low armed falls after about 0.7 us, and out then reads low until the next edge.

Flag resistor as a device
   Priced as a metal meander, Rarm (100 MOhm) took 18,328 um^2, 78 % of the IP (benches/area.py
   on 730e5c0). It is now an off nmos_lvt keeper of 8 fins, and the switch Narm is a 2-fin
   pmos_sram device in place of one rvt fin. The keeper must leak more than the off switch at every
   corner, so that armed has its one operating point near vss, and little enough that Carm still
   holds armed through the low half of the clock. At 100 C an off nmos_lvt fin with 0.1 V across
   it leaks 6.3 (ss) to 8.6 (ff, 0.735 V) times as much as an off pmos_sram fin with the rest of
   the supply across it, against 1.8 to 2.3 times over a pmos_rvt fin. The keeper then holds its
   margin at under a third of the leak that an slvt keeper would need over a 2-fin rvt switch, and
   Carm stays small enough for the switch to charge at once. A deck outside
   the benches on the netlist of db386df gave the figures below. With both devices 3 sigma adverse,
   armed sits at 20 mV at ss_hot, and at the end of the low half it stays at 0.52 V at ff, 100 C.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss_hot
        - ff_cold
        - ff, 0.735 V, 100 C
      * - armed at the operating point, mV
        - 0.33
        - 1.37
        - 0.19
        - 1.03
      * - armb low after the first clock edge, ns
        - 0.28
        - 0.47
        - 0.17
        - 0.19
      * - armed at the end of the low half, V
        - 0.696
        - 0.636
        - 0.733
        - 0.638
      * - out low after clk stops, us
        - 13.3
        - 1.66
        - 23.3
        - 0.56

   The vcomp bench at ff, 0.735 V, 100 C (ff_cold with temp = 100) read 2.449 mV for three times
   the worst seed, 0.0521 mV of kickback and no wrong decision (db386df). Against the figures of
   a62535e, three times the worst seed moved from 2.402 to 2.449 mV at ss_hot, one step of the
   narrow search on seed 6 at 0.25 V, and the kickback did not change.

Bias resistor kept
   Rb (880 kOhm, 161 um^2) stays a resistor, because the load drops of both preamplifiers follow
   its ratio to R1 and R2. A stack of 24 one-fin nmos_sram devices with their gates at vdd gave the
   same 0.5 uA at tt, but the drop across R1a then ran from 0.058 V at ss, 0 C to 0.228 V at ff,
   100 C (0.094 to 0.183 V with Rb), which left the input pair 27 mV at 0.25 V, and the operating
   point failed at ff_cold (deck outside the benches on the netlist of 10ba45e). The preamplifier
   loads stay resistors as well, because a transistor load adds its threshold mismatch to the
   offset.

Stall as the flag decays
   A deck outside the benches that holds clk low after one edge stopped with "timestep too small"
   at node clk as armb rose and cleared the SR latch, at 0.92 us with Rarm (10ba45e) and at 13.5
   us with the keeper (db386df), both at tt with gear and the project's reltol of 1e-4. Both ran
   through with reltol 1e-6, and out then fell as the table gives. No bench holds clk low that
   long, since the vcomp decks clock it every 256 ns and the ten-cycle run of tavlok_pll lasts
   about 42 ns.

Solver stalls at the clock edge
   The offset bisection stopped with "timestep too small" at node clk, 40 ps after the rising
   edge, for an input within a few uV of the offset (seed 1 at tt with trapezoidal steps, draft
   before 7b5f43e), and the decision deck did the same at ff_cold (draft before 619e887). Every
   deck was moved to gear, after which seed 19 at tt stalled the same way (15ddfb7). Each stall
   was repeatable at its input, and a 1 ps step or reltol 1e-5 also ran it through. The latch's
   tail pulls on its gate as it regenerates, and with the latch driven straight from the clk pin
   that moved the pin itself. The latch now takes its clock from an inverter pair inside the
   block. With a buffer in place seed 19's input ran with gear and with trapezoidal steps (draft
   after 15ddfb7), and the runs at a62535e met no stall at any corner. The kickback deck stalled
   at 21 ns while its hold switch (1 Ohm) still held Vctrl, because C2 and the input gates made a
   1 ps pole (vcomp bench at tt, draft after 7b5f43e), so the switch has 10 kOhm on.

Systematic offset from the SR latch
   With the NAND SR latch on la and lb, the side that had to flip the latch saw its Miller load,
   and the offset with no mismatch read 0.15 mV (offset deck at tt, draft after 15ddfb7). The
   latch outputs now drive equal inverters into a NOR SR latch, and the offset with no mismatch
   reads -0.01 mV (a62535e).

Offset search window
   The outer levels are searched in a window around the offset at 0.35 V. At ss_hot the offset at
   0.25 V lies up to 0.22 mV from it, because the first stage has only about 90 mV across its
   pair there, and a 0.12 mV window failed (4572cdb), so the window is 0.5 mV.

Offset against the worst of 20 seeds
   The vcomp_offset row reads the worst seed as one sigma, so three times the worst offset must
   stay within 3 mV. The figure moves by a few tenths of a mV whenever a device is added, because
   the seeds then hand out other draws.

   Attempt 1: 8,000-fin input devices. Three sigma of the seeds read 1.615 mV and three times
   the worst seed 3.305 mV (vcomp bench at tt, 7b5f43e).

   Attempt 2: 16,000-fin input devices, with 600 fF on the first stage so that kickback holds.
   Three times the worst seed read 2.789 mV at tt (5b5bdf8), and with the present latch 2.379 mV
   (tt), 2.402 mV (ss_hot) and 2.309 mV (ff_cold) at a62535e.

Comparator on vctrl
   The first tavlok_pll deck took the comparator's input from vctrl. Its input pair loads a node
   with about 0.56 pF (ac run of the comparator bench at tt), more than C2 (0.4 pF), so on vctrl
   it would move the loop's high pole to about 40 % of its place and take phase margin. The
   comparator now reads the C1 node, where the same load adds about 2 % to C1. In lock no net
   current flows through R, so the mean of vctrl is the voltage of C1 and the tap read is the
   same.

Clock gate
----------

tavlok_clkgate takes clk_en from the logic through two flip-flops on the falling edge of ckdiv and
then through a latch that is transparent while gate_ck is low. gate_ck is the output of the first
stage of the clk chain, and the latch drives gate_en into the NAND2 that replaced the chain's
middle inverter. While gate_ck is low the NAND2's output is high whatever gate_en does, so gate_en
can only change between clk pulses and the tile sees a whole pulse or none. ckdiv falls two stages
after gate_ck rises, so the synchroniser's output moves while the latch is closed. rst_n low clears
both flip-flops and the latch, so gate_en stays low through reset with or without a clock.

The buffer bench compares the gated chain, with tavlok_clkgate holding gate_en high, against a
copy of the former chain of three inverters in the same deck. The gated bench runs the ring, the
buffer and tavlok_clkgate on transistors with band, p, hold, vsel and clk_en from tavlok_ctrl
through d_cosim, around an ideal loop, through one gated step from N = 8 to 16. The reference runs
at its real 4 ns period from the request until two cycles after the step's change and 64 times
faster elsewhere, and the run keeps six clk cycles after each lock at 40 time steps a cycle of the
fastest ring frequency. At 70 steps a cycle the tt run gave the same figures, with the clk pulses
after lock within 0.01 ps of the 40-step run and the gate's closing 4 ps earlier (gated bench, tt,
2cfbf58 with 70 steps, 168.7 CPU-s). A downward step from 16 to 8, run by hand with ``--step 16:8``
at tt on 2cfbf58, also read 0 gated and 0 short pulses, with the gate closed 7.57 ns ahead of the
change. The ring bench at tt on 4a07d73 read a clk duty cycle of 50.38
to 50.74 %, and the buffer's supply, gate included, reads 60.3, 52.8 and 71.4 uW at tt, ss_hot and
ff_cold (buffer bench, a4c85aa).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - gate_delay, ps (buffer, a4c85aa)
     - 2.22
     - 2.67
     - 1.91
   * - gated_pulses (gated bench, tt and ss_hot on 3bb7953 and ff_cold on d77f11e)
     - 0
     - 0
     - 0
   * - gated_short_pulses (gated, same runs)
     - 0
     - 0
     - 0
   * - pulses_after_request (gated, same runs)
     - 2
     - 3
     - 2
   * - gate closed ahead of the change, ns (gated, same runs)
     - 6.87
     - 6.70
     - 6.99
   * - CPU of the gated bench, s (same runs)
     - 153.7
     - 114.8
     - 174.4

Clock ran through the step with the logic's ports alone
   With the logic of the ports-only change (clk_en high from the end of calibration and never
   dropped at a request), the gated bench at tt counted 121 clk pulses between the step's change
   of band, p and hold and lock, because the settings changed at the accepting edge with the gate
   open. The logic now drops clk_en at an accepted gated request and changes the settings two
   reference cycles later, and the gate closes 6.87 ns ahead of the change at tt.

Logic lines shorted to the ring's band pins
   The first gated deck gave the logic's digital band lines and the ring's analog band pins the
   same names, and the event trace showed the lines undefined around each change. The ring's pins
   are now separate nodes, driven from the lines through kit inverters as a flip-flop of the logic
   would drive them.

Latch open while gate_ck is high
   This is the fault of fault_clkgate, run at tt on 3bb7953 and on f567b7f with the patch applied
   to a copy. With the latch's clocks swapped, gate_en moves half a cycle early, in the middle of a
   clk pulse. The first pulse after each opening read 198.6 ps at 2 GHz and 68.9 ps at 4 GHz, and
   the last pulse before the closing 98.3 ps, so gated_short_pulses read 2 on both runs.

Sleep
-----

Asleep, tavlok_buffer opens Rfba and Rfbb through pass gates and pulls a0 and b0 to vdd through
1-fin PMOS devices, so no inverter of either chain rests at its threshold and clk and ckdiv rest
low. tavlok_vcomp takes en from the bias enable, which opens Rb, takes both mirror gates to their
rails and discharges the flag, so out rests low. The buffer bench gave 0.0045 uW asleep at tt and
0.066 uW at ss_hot, with gate_delay 2.92 and 3.51 ps, and the vcomp bench 0.074 uW with en low
at tt and 0.723 uW at ss_hot (signoff sim of each bench at one corner, on 6f2924d with the
fault entry added). The buffer's pass gates moved the ring bench's clk duty at tt from 50.38 to
50.18 % (low) and from 50.74 to 50.52 % (high).

Ring asleep
   The first design of the ring's sleep switches opened vctrl's path to the V-to-I gates through
   a pass gate and pulled those gates low, put pmos_lvt headers in series with the fixed share's
   source (259 fins) and its mirror (16 fins), isolated Rfil and Rcasf from their capacitors
   through stacked rvt pass gates that a delayed link signal closes on wake, and pulled outp and
   outn low. Its ring bench at tt found no operating point ("singular matrix" at a node of the
   main path, then "timestep too small" at band0), so it is not on the ring, and the ring runs
   on asleep (ring bench at tt on a branch of 4b88706 with the design). Besides the failed
   operating point, the 259-fin header takes headroom from the fixed source at 0.665 V, where
   the ring's reach is read. The cause of the failure is not found yet.

Operating point of the sleep bench
   The first sleep bench of tavlok_pll started asleep, with en and rst_n low from the operating
   point, and at tt found none ("timestep too small" at the initial time point, at node ref and
   then at a node of the PFD). With en low the lines of the bias, pump and ladder are held by
   leakage alone, and with en high it converged. The bench now starts awake with the dividers and
   the gate in reset, and sleep rises and en falls at 2 ns, as the logic sends them. At tt and
   100 C the operating point still failed with the reference idling low, and at ff_cold with it
   idling high, as it does at ff_cold for the whole loop (loop bench, ten-cycle run). The deck now
   uses the ten-cycle run's reference and tolerances (abstol 10 pA, vntol 10 uV), which let it
   converge at ff_cold in a hand run of the deck. As there, this is a tolerance chosen to pass,
   not a mended cause.

Tap error at ss_hot after the buffer's sleep switches
   In the clean-clone CI run of 39cc19d tap_error read 2 at ss_hot, against 1 in the run of
   4b88706 before the buffer took sleep. After the temperature move N = 10 loads tap 25 against a
   lock voltage at tap 26.56 there, which rounds to 27. The other worst errors at ss_hot are -1
   (N = 8, 12 and 14 after both moves, N = 10 after the supply move) and 0 (N = 16). The buffer's
   pass gates and pull-ups add a little load on a0 and b0, which the ring sees through the
   coupling capacitors, and the model bench's ring fits move with it, so the tracked tap of
   N = 10 now lies 0.06 tap past the rounding point. The row is met at tt and ff_cold (1 at both)
   and stays in the pending list with this figure. The tracking rule itself, with the running tap
   kept on the highest tap below Vctrl and the other taps shifted by the ratio of (55 + tap),
   leaves up to about 1.5 taps at ss_hot. A third attempt at the rule has not been made.

Comparator preamplifiers switched off
   With en low the comparator's two tail stacks still leak about 1 uA at ss_hot, which gives the
   0.723 uW above. An nmos_lvt foot of 16 fins under R1a and R1b and a pmos_lvt head above R2a
   and R2b took the off power at tt from 0.074 to 0.0155 uW, but the offset bisection of seed 20 at tt then
   stopped with "timestep too small" 0.78 ns into one of its steps (vcomp_mismatch at tt on a copy
   of 6f2924d with the switches). This is the stall of "Solver stalls at the clock edge" at a new
   input, since the switches moved every seed's offset a little. The switches were left out, and
   vcomp_off_power keeps 28 % margin at ss_hot without them.

Rfba left connected asleep
   This is the fault of fault_sleep, run at tt on a copy of 6f2924d with the patch applied. With
   the pass gate in series with Rfba held on, Rfba carries current from a0, pulled to vdd, into
   gate_ck, which rests low, and buffer_sleep_power read 2.94 uW against the 2 uW of the row.

Capacitors and area
-------------------

Every capacitor of the blocks is a metal finger (MOM) capacitor, so the ideal elements of the
netlists stand for them as drawn and no bench carries a leakage element for them. Every resistor
is a metal meander, because the kit has no resistor device, its model cards carry no resistor
and its DRM defines no resistor layer. ``make area`` (benches/area.py) reads every block, expands
the tavlok_* instances of tavlok_pll and writes doc/tables/area.csv under the rules below.
tavlok_ctrl enters with the flow bench's cell area and the die of flow/config.mk (28 x 28 um).

.. list-table::
   :header-rows: 1
   :widths: 18 50 32

   * - Element
     - Rule
     - Source
   * - Transistor
     - ceil(nfin/3) x nf fingers, plus two gate pitches of diffusion break, each pitch 54 x 135 nm
       (half a 270 nm row), then divided by 0.7 for routing, taps and dummies
     - DRM FIN.S.1 (27 nm) and GATE.S.1 (54 nm). The library's 7.5-track row is ten fin
       pitches, holds fingers of at most 3 fins (asap7sc7p5t_28_R.sp), and INVx1 is 3 gate
       pitches wide. 0.7 is the routed tavlok_ctrl's fill, 399.4 of 576 um^2
   * - MOM capacitor
     - 13.59 fF/um^2: fingers at minimum width and pitch on M1 to M7, each layer's lateral
       coupling only
     - coupling per length in $FLOW_HOME/platforms/asap7/rcx_patterns.rules, widths and pitches
       of the DRM (table below)
   * - Resistor
     - 5.456 kOhm/um^2: meanders in series on M1 to M7 at minimum width and pitch
     - per-layer resistance in $FLOW_HOME/platforms/asap7/setRC.tcl (kOhm/um)
   * - Wire capacitor ({wire_cap})
     - no area, because it stands for the routing itself
     -

The DRM under $PDK_ROOT (asap7_drm_201207a.pdf) gives the widths, spacings and track pitches of
the metals but no thickness or dielectric, and the Calibre extraction deck that the kit's install
notes name is not installed here. The OpenRCX rules of the asap7 platform were extracted from the
kit's stack, so their coupling figures carry its thickness and dielectric, and the density rests
on them. The tables used are those of a line between full layers above and below (Metal N OVER
N-1 UNDER N+1, and Metal 1 UNDER 2), at the spacing of the minimum pitch. M6 and M7 run at 32 nm
spacing, between the rules' 24 and 48 nm rows, and are interpolated on a log-log line. The
crossings of the orthogonal layers and the diagonal coupling are left out, so the density is a
floor. M8 and M9 are left to the tile's power grid. The rules give capacitance in pF/um, as the
platform's setRC.tcl confirms: a minimum M2 line between two neighbours sums to 0.195 fF/um in the
rules and 0.185 fF/um there. Every transistor gets its own two breaks, also inside a series stack
where a layout would share the diffusion, so the stacked mirrors of the pump are overstated.

.. list-table::
   :header-rows: 1

   * - Layer
     - Width, pitch (nm)
     - Coupling at minimum spacing (aF/um)
     - MOM density (fF/um^2)
     - Resistance (Ohm/um)
     - Resistor density (kOhm/um^2)
   * - M1
     - 18, 36
     - 87.9
     - 2.442
     - 70.4
     - 1.956
   * - M2
     - 18, 36
     - 81.3
     - 2.257
     - 46.2
     - 1.284
   * - M3
     - 18, 36
     - 81.3
     - 2.258
     - 36.3
     - 1.009
   * - M4
     - 24, 48
     - 92.9
     - 1.936
     - 20.3
     - 0.423
   * - M5
     - 24, 48
     - 95.3
     - 1.986
     - 19.3
     - 0.402
   * - M6
     - 32, 64
     - 80.0
     - 1.250
     - 11.9
     - 0.185
   * - M7
     - 32, 64
     - 93.6
     - 1.462
     - 12.5
     - 0.196

.. list-table:: Kind of every capacitor
   :header-rows: 1
   :widths: 22 14 14 18 32

   * - Capacitor
     - Cell
     - Value
     - Between
     - Why not a device
   * - C1
     - tavlok_filter
     - 25 pF
     - c1, vss
     - leaks 7 to 126 nA and varies 1.6 times over the Vctrl range (below)
   * - C2
     - tavlok_filter
     - 0.4 pF
     - out, vss
     - its leak is the loop's, as for C1
   * - Cbp10 to Cbn43 (32)
     - tavlok_ring
     - 6.4 to 51.2 fF
     - ring node, bank switch
     - the binary steps need a capacitor that stays linear over the swing, with a plate that
       floats while the switch is off
   * - Cfixp1 to Cfixoutn (8)
     - tavlok_ring
     - 16.5 fF
     - ring node, vss
     - a fixed load that must stay linear over the swing
   * - Ccasf, Cfil
     - tavlok_ring
     - 4 pF, 5 pF
     - vdd, vcas and vfil
     - behind 1 MOhm and 800 kOhm, where a PMOS device's 0.5 to 1 pA a fin (67,000 to 84,000 fins)
       would move the bias by tens of mV, and only Rfil may discharge Cfil asleep
   * - Cdec
     - tavlok_ring
     - 460 fF
     - vtop, vss
     - would serve as a device (about 2 nA against the ring's current)
   * - Cina, Cinb
     - tavlok_buffer
     - 6 fF
     - ring output, a0 and b0
     - a series coupler with signal on both plates
   * - Cbn, Cbp, Cpre
     - tavlok_bias
     - 1, 1 and 2 pF
     - vbn, vbp, vpre
     - would serve as devices (diode and buffer outputs)
   * - Cref
     - tavlok_bias
     - 0.2 pF
     - vref, vss
     - fed through the select tree, where a leak is an error of vpre
   * - Cc
     - tavlok_bias
     - 1 pF
     - ib, vpre
     - compensation with signal on both plates
   * - Cbp0, Cbn
     - tavlok_pump
     - 1 pF each
     - ibias, vbn
     - would serve as devices (diode nodes)
   * - Cm, Cc
     - tavlok_pump
     - 0.5, 0.3 pF
     - vbp and rep, db and dummy
     - compensation with signal on both plates
   * - Cdum
     - tavlok_pump
     - 1 pF
     - dummy, vss
     - the dummy tracks c1, and its leak would add to the pump's mismatch
   * - Cph, Cpl, Cnh, Cnl
     - tavlok_pump
     - 0.2 pF
     - switch levels, vss
     - the levels come from stacks of a few uA or less
   * - C1a, C1b, C2a, C2b
     - tavlok_vcomp
     - 600, 500 fF
     - preamplifier outputs, vss
     - a leak mismatch between the sides is an input offset
   * - Carm
     - tavlok_vcomp
     - 30 fF
     - armed, vss
     - it holds armed against the keeper's leak of a few nA, so its own leak must stay far under that
   * - Cupw1 to Cdnw3 (6)
     - tavlok_pfd
     - 1 fF
     - flag delay nodes
     - a delay load, too small to matter

The capacitors that would serve as devices (Cdec, Cbn, Cbp, Cpre, Cbp0 and the pump's Cbn, 6.46 pF)
take 475 um^2 as MOM and about 210 um^2 as thin-oxide devices. Each would then have to be a
transistor in its netlist, so that its leakage runs in every bench, and the saving does not pay
for that today.

C1 as a kit device
   benches/moscap_leak.sp, run by hand with ngspice on 730e5c0, measures a thin-oxide capacitor
   of 1000 fins with its gate on the c1 side and its channel at vss (n) or vdd (p) at ff, 0.735 V
   and 100 C, with igcmod = 1 as the kit sets it. Sized for 25 pF at the lowest Vctrl (0.25 V),
   the best flavour is nmos_lvt:

   .. list-table::
      :header-rows: 1

      * - Flavour
        - aF a fin, 0.25 to 0.45 V
        - Fins for 25 pF
        - Leak at 0.35 V (nA)
        - Leak at 0.45 V (nA)
        - Area, table rule, dense (um^2)
      * - nmos_lvt
        - 45.1 to 71.7
        - 554,158
        - 44.4
        - 126.0
        - 1924, 808
      * - nmos_rvt
        - 31.7 to 66.0
        - 789,448
        - 26.5
        - 111.9
        - 2741, 1151
      * - nmos_slvt
        - 56.5 to 75.6
        - 442,543
        - 59.5
        - 145.1
        - 1536, 645
      * - pmos_lvt (to vdd)
        - 76.7 to 59.3
        - 421,365
        - 418.7
        - 219.6
        - 1463, 614

   The dense figure packs one fin a fin pitch under every gate pitch (1.458e-3 um^2 a fin) with
   no break or routing. As MOM, C1 takes 1839 um^2. In the loop, a leak I from c1 must be made up
   by the pump each reference cycle. The static phase error grows by I/Icp x Tref, and the pump's
   pulses put a ripple of 2 I times the filter's impedance at 250 MHz (1445 Ohm) on Vctrl. With
   the pump bench's 64.7 uA at ff_cold and kv 2.01 per V at 4 GHz (ring bench, ff_cold), the
   nmos_lvt C1 adds 2.75 ps of static phase error at 0.35 V and 7.79 ps at 0.45 V, against the
   plan's 5 ps budget for the PFD, the pump and switch leakage. Taken as narrowband FM from the
   ripple's first harmonic, the spur comes to -53.7 and -44.6 dBc, against -63.0 dBc at ff_cold
   today and the -32 dBc row. Its capacitance also rises to 39.7 pF at 0.45 V, which moves the
   loop's zero from 1.8 to 1.1 MHz. The device saves at most 1031 um^2, and nothing under the
   table's own device rule, so C1 stays a MOM capacitor.

Resistors as metal
   The metal meanders give 5.456 kOhm/um^2, so the megohm resistors dominate the table
   (benches/area.py on 730e5c0). Rarm (100 MOhm, tavlok_vcomp) alone took 18,328 um^2, 78 %
   of the IP, and is now an off transistor (Comparator, Flag resistor as a device). The
   ring's Rstart, Rcasf, Rfil and Rcas (3.2 MOhm) take 589 um^2. Rfba and
   Rfbb (150 kOhm, tavlok_buffer) are each 764 um of M1 in metal, with about 11.6 fF to the
   substrate (Metal 1 OVER 0 at 18 nm spacing in the OpenRCX rules), twice the 6 fF capacitor
   that couples the ring into a0 and b0, and no bench has that load. These resistors need a
   device in place of the ideal element, such as a long transistor biased in triode or an off
   one, which the table does not price.

Later work
----------

A narrower bandwidth raises the jitter
   A second, narrower bandwidth was to serve tiles that value jitter over relock. In this loop the
   ring's own bias is the largest noise source at every corner, and it enters at Vctrl, so the
   loop high-passes it and a narrower loop lets more of it through. ``make bandwidth`` (model/
   bandwidth_jitter.py) moves each source of the model bench's budget to another pump current
   and R. On the model runs of the clean-clone CI run of af95ce8 it gives the figures below
   (jitter in ps from 1 to 125 MHz at 4 GHz, bandwidth in MHz, margin in degrees with the Tref/2
   lag).

   .. list-table::
      :header-rows: 1

      * - Pump current, R
        - tt
        - ss_hot
        - ff_cold
      * - 2 x, 1 x
        - 3.26, 19.6, 48.8
        - 3.62, 19.0, 45.4
        - 2.84, 20.8, 50.1
      * - 1 x, 1 x (as built)
        - 4.42, 10.4, 57.6
        - 4.77, 10.3, 57.7
        - 3.96, 11.1, 54.9
      * - 0.5 x, 1.41 x
        - 5.33, 7.4, 59.8
        - 5.74, 7.3, 59.9
        - 4.79, 7.8, 57.3
      * - 0.5 x, 1 x
        - 6.12, 5.7, 55.0
        - 6.49, 5.5, 59.0
        - 5.56, 6.2, 49.0
      * - 0.25 x, 2 x
        - 6.38, 5.2, 61.4
        - 6.85, 5.1, 61.4
        - 5.76, 5.5, 58.9

   Every narrower setting misses the specification's 5 ps at tt. The sources that a narrower loop
   filters (the pump and its bias) give 0.16 ps at tt as built, and the reference, the PFD and the dividers
   were not in the budget of that run. The narrower mode is not built. Lower jitter needs a quieter ring bias
   (an RC on the fixed share's reference, or a 1:4 mirror, as in "Jitter at tt and the ring's
   bias"), or a wider loop, which loses its margin at tt and ss_hot.

