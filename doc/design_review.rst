FLECAM design review
====================

1. Findings against the plan
----------------------------

The plan was read by reviewers who had no part in it, working concrete cases by
hand. Each finding below was accepted with its failing case and changed the
plan before any circuit was drawn. The table gives the failing case, its
severity, the fix and the run that covers it. A run named as pending is on the
list in ``signoff/pending`` and is not yet made.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - EN opens at the 64th crossing but RUN waits for the next clock edge.
       The drained bridge charge crosses VREF again, the count reaches 65 and
       the anodic end wraps.
     - serious
     - One terminal flop clocked by PKT drops EN and RUN together without a
       clock. The counter saturates at the target and at zero, and the
       toggle emits no PKT when RUN falls.
     - pulse bench figures ``packets_after_terminal`` (row
       ``terminal_overrun``) and ``count_error`` at every corner and rail.
       ``make clock-phase`` (extracted core, typical, rail 1) put the
       terminal PKT edge at six phases of the 50 ns clock, 3.3 to 46.6 ns
       after the preceding clock edge, with 64 packets a phase, the pulse
       complete and the residual within -0.031 to -0.019 pC at each. The
       sequencer testbench case is pending.
   * - R2
     - The packet formula C VREF + I x loop delay ignores the low electrode
       pin on RET, about 1.2 pF, and over-predicts by 7 to 8 %.
     - serious
     - The loop bench prints ``t_off_ns`` and ``charge_pc``. The error model
       takes C_low from the netlist with the first-packet and drain terms.
     - loop bench at every corner. The error model and its row
       ``model_delivered`` are pending.
   * - R3
     - At slow_cold with the 1.0 V rail the capacitor slews at only
       6.8 mV/ns, and a plain 10/0.5 pair at 25 uA a side takes 2 to 3.7 ns.
     - serious
     - A wide-band PMOS preamplifier ahead of the latch, with the pair's
       n-well on its source and about 100 uA in the comparator.
     - comparator bench (6.8 mV/ns into the toggle input, row
       ``comparator_delay``) and loop bench at slow_cold, rail 0.
   * - R4
     - A non-overlap made at 1.2 V does not survive level shifters whose
       rising and falling delays differ by 0.85 ns at slow_cold, so ST_new can
       close while RS_new still conducts.
     - moderate
     - One shifter per path. Break-before-make is made in the VDDH domain
       from the driven gate levels, and ST1 and ST2 never conduct together.
     - loop bench figure ``break_margin_ns`` (row ``break_margin``, zero or
       above) at every corner and rail.
   * - R5
     - A shorted or 1 kOhm electrode at fast_hot charges the unit capacitor to
       several volts within one loop delay and overstresses the thin-oxide
       comparator input.
     - serious
     - An hv clamp on each unit-capacitor node, and sequencer aborts for
       over-rate and timeout.
     - clamp bench with a 0 Ohm electrode at rail 1 (row ``clamp_peak``, at
       most 1.32 V on S1 and S2) at every corner. ``make electrode-faults``
       (extracted core with the redrawn clamp, rail 1, every corner, with
       the over-rate abort in the RTL) runs whole pulses into a 0 Ohm
       electrode and into 1 to 10 kOhm. S1 and S2 peaked at 1.145 V at most.
       The over-rate abort ended the shorted electrode's cathodic phase after
       13 packets at slow_cold and fast_hot, but at typical the short gives
       exactly 12 packets a clock period and completes with 8.7 pC a packet.
       1 and 2 kOhm at slow_cold are metered wrongly without an abort
       (finding A7, section 8). Both cases stay open.
   * - R6
     - A combinational terminal decode of the PKT counter glitches at
       multi-bit steps and reaches the clock domain unsynchronised.
     - serious
     - EN and RUN come from the registered terminal flag, which reaches the
       clock domain through two flops. Direction and clear change only while
       RUN is low.
     - pulse bench at every corner. The randomised PKT-period testbench and
       the flow's crossing constraints are pending.
   * - R7
     - With VDDH and VSTIM up and VDD absent, the shifters can power up with
       the bridge closed.
     - serious
     - VDD must be up first (datasheet). The EN shifter is asymmetric and
       powers up with EN open.
     - ``level_shifter_en`` in the schematic, and a keeper (MN8) in every
       other shifter, which holds its output low while VDD is down. A scratch
       run at fast_hot, rail 1, with VDDH 200 ns ahead of VDD drew 9.2 nA
       from VDDH (245 uA before the keeper). ``make power-up`` (extracted
       core, fast_hot and slow_cold, both rails, VDD held at 0 V for 0.9 us
       after VDDH and VSTIM settle, then ramped over 1 us) measured at most
       8.3 nA from VDDH and 1.1 nA from VSTIM while VDD was down, and at
       most 0.0022 pC through the electrode in either window. VDDH drew
       28.3 pC (2.9 mA peak) during the VDD ramp at fast_hot, while the
       shifters pass their threshold, none of which reached the electrode.
   * - R8
     - In power-down the IREF source has nowhere to go, rises or clamps into
       VDD and hides up to 10 uA of leakage.
     - moderate
     - IREF is steered to VSS through an on NMOS and every mirror branch is
       cut. Benches feed IREF from its own supply node.
     - standby bench figures ``idd_vdd_ua``, ``idd_vddh_ua`` with sign and
       ``iref_v``.

2. Findings of the second review
--------------------------------

A second reading of the plan and the specification raised the two cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A 4095-packet pulse (9.8 nC) charges the electrode capacitor to
       about 100 mV, which opposes the rail in the cathodic phase and aids
       it in the anodic one. The current term of the packet then differs
       between the phases, about 106 fC/V of electrode voltage in the first
       cut, and some 50 pC over the pulse. The 64-packet rows see only
       0.03 pC of it.
     - serious for long pulses
     - A sense resistor in series with each unit capacitor, between the
       sensed node and the plate, so that the comparator trips early by
       R C (section 3). The error model takes the electrode voltage into I.
     - loop bench figure ``charge_slope_fc_per_v`` (row ``charge_slope``,
       within 20 fC/V) at every corner and rail, and the precharged
       long-pulse run (``make long-pulse``, section 4). The 4095-packet
       residual from the model is pending.
   * - S2
     - Both phases start on path 1 and use the same packets, so a model that
       only draws path mismatch subtracts two equal sums and prints 0 pC
       whatever the draw. The terms that do not cancel (E1 against E2
       capacitance, bridge injection, current and terminal overshoot) have
       no polarity-specific parameters.
     - serious for the ``residual_mismatch`` row
     - The mc bench must draw pin capacitance, bridge resistance, injection
       and terminal delay for each polarity separately, from mismatch runs of
       the bridge and its drivers.
     - pending with the mc bench.

3. Review of the long-pulse change
----------------------------------

The sense resistor proposed for S1 was read once more by a reviewer who had no
part in it, by hand calculation. The five findings below changed the plan
before the resistor was placed. The runs named in the last column are those of
section 4 and of the sign-off run of this tree.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The plate peaks within a few mV of VREF by design, so figures taken
       on it find no crossing, start the loop delay at the ST opening and
       miss the gate voltage of the comparator.
     - serious
     - The sensed nodes S1 and S2 (ST, comparator input, clamp) are named
       apart from the plates C1 and C2 (capacitor array, RS). Crossings and
       clamp peaks are taken on S, charge from the electrode current, and
       packets from the plate resets.
     - loop, pulse and clamp benches; known-answer tests of the trip, the
       plate-reset count and the VREF crossing on S in ``tests/test_measure.py``.
   * - L2
     - A poly R and a MIM C follow the passive corner while t_off follows
       the transistors, so the charge slope changes sign between the passive
       crossings.
     - serious
     - R is chosen and sized by measurement (section 4). The crossings are
       recorded, and the error model is to bound the longest pulse within
       4 pC where the slope is largest.
     - row ``charge_slope`` at every corner and rail; ``doc/crossings.txt``
       (from -38.9 fC/V at fast_slow_passives, rail 1, to +60.4 fC/V at slow_fast_passives, rail 0, on the schematic with 210 Ohm; from -67.8 to +66.8 fC/V at the same crossings on the extracted core with 240 Ohm). The model's bound is pending.
   * - L3
     - The current term was written I (t_off C / (C + C_low) - R C); during
       the ramp the current through R is I C / C_tot.
     - moderate
     - Q = C (VREF + Vos) + I (C / C_tot) (t_off - R C) - Q_inj.
     - pending with the error model and its row ``model_delivered``.
   * - L4
     - The compensated packet at fast_hot, rail 1, falls to about 2.2 pC and
       6.1 ns, so nine PKT edges can fall in one clock, and an over-rate
       limit of 8 aborts healthy phases.
     - serious
     - The over-rate limit is more than 12 packets per clock.
     - pending with the sequencer aborts. The loop bench at fast_hot, rail 1,
       shows packets 7.03 to 7.06 ns apart.
   * - L5
     - With a 0 Ohm electrode S jumps by I R when a path closes and was
       estimated to reach 1.8 V before the swap.
     - moderate
     - The clamp sits on S, and a capacitive step detector turns it on.
     - row ``clamp_peak``: 0.98 V at slow_cold to 1.14 V at fast_hot, rail 1
       (extracted core). The clamp's gate passes 0.8 V within 0.31 to 0.48 ns
       of S passing 0.9 V at fast_hot. The estimate of 1.8 V was not
       reproduced.

4. Repairs of the first landing
-------------------------------

The table below lists the repairs made after the review of the first landing,
each with the run that shows it. Figures come from the sign-off run of this
tree (``signoff run signoff/flecam.toml``, schematic) unless another run is
named.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Repair
     - Change
     - Run
   * - Leaf schematics
     - The cell-table generator and its test are retired. Every leaf .sch is
       drawn by hand with supplies at top and bottom, signal from left to
       right, PMOS over NMOS, matched devices placed symmetrically and the
       reason for each size beside its device.
     - Before any size changed, netgen (``netgen -batch lvs`` with the kit's
       setup file) reported each of the ten cells drawn first equal to the
       netlist of its generated cell ("Netlists match uniquely", no property
       errors): capacitor_array, switch_bridge, switch_steer, switch_reset,
       driver, bias, level_shifter, level_shifter_en, toggle and comparator.
       bbm and clamp were drawn after the stress repairs and matched the
       netlist of that moment in the same way. After the merge, netgen
       reported all thirteen cells equal to the netlists built just before.
   * - Long pulses
     - A sense resistor between each sensed node and its plate. It was sized
       from the measured charge slope: 180 Ohm and 173 Ohm with the
       first-cut comparator, 205 Ohm and 210 Ohm (rppd 4 x 2.92 um) after
       the comparator's loads were enlarged, and finally 4 x 3.45 um (about
       240 Ohm) on the extracted core (section 7).
     - Charge slope from -15.6 fC/V (typical, rail 1) to +15.5 fC/V (fast_hot, rail 0) at the sign-off corners on the schematic with 210 Ohm, against about 106 fC/V before; -21.2 to +19.2 fC/V on the extracted core with 240 Ohm (section 7). Precharged 64-packet pulse at typical, rail 1
       (``make long-pulse``, ``doc/long_pulse.txt``): +2.02 pC on the first
       cut, +0.38 pC with 173 Ohm, +0.24 pC with 210 Ohm on the schematic,
       and +0.18 pC with 240 Ohm on the extracted core.
   * - Wake-up
     - The sequencer's default wake is 4 clocks (200 ns) against 4 ns
       measured. The wake bench holds the comparator inputs 40 mV either
       side of VREF, more than three sigma of offset.
     - Row ``wake_spurious_mismatch`` (10 seeds at typical): 0 spurious
       edges. Wake 3.15 to 3.99 ns (slow_cold).
   * - Measurements
     - The decks print their electrode (``electrode_ohm``,
       ``electrode_farad``) and the post script reads it from the log.
       Packets are counted from the plate resets. The loop delay starts at
       the comparator's own trip, the balance of its first stage, and the
       delay from the VREF crossing of S is printed beside it. Both were
       replaced by the delay from the comparator's input (section 8, A4).
     - Known-answer tests with a 4.7 kOhm, 47 nF electrode, with offsets of
       +44 mV and -30 mV in the loop and pulse waveforms, and with missing
       electrode lines. In the nominal runs the first stage balances
       0.36 to 0.44 ns after S crosses VREF, so ``delay_ns`` reads that much less than
       ``delay_vref_ns``; both have rows. Under mismatch the second stage's
       own offset, divided by the first stage's gain of about 2, still adds
       some ramp time to ``delay_ns`` (row ``loop_delay_mismatch``:
       2.24 to 4.05 ns over the ten seeds).
   * - Device stress
     - ``model/stress.py`` reads every terminal voltage of the core and the
       bridge in the loop bench and prints the worst voltage held for 1 ns
       across any lv and any hv device. The causes found were mended: a
       sleep dummy beside each pull-down switch of the comparator (MZ1D,
       MZ2D, MZOD), a keeper in the level shifter (MN8) and in the
       break-before-make stack (MN15), and the short switches moved to their
       own cell (``switch_short``, 3/0.45 NMOS and 24/0.4 PMOS, whose gate
       overlap returns the charge that the NMOS leaves on the pins).
     - Rows ``stress_lv`` and ``stress_hv`` on the schematic: lv 1.085 V at slow_cold to 1.3233 V at fast_hot (toggle MP9), hv 3.049 V to 3.6104 V at fast_hot (LS2 driver MN3); on the extracted core 1.3220 V (comparator MND) and 3.6101 V. At fast_hot the
       limits equal the supplies (1.32 V and 3.6 V), so a few mV of coupling
       held for 1 ns misses them. Both stay open with their figures.
   * - CI time
     - The loop bench runs with a 100 ps print step (20 ps before, which
       also capped the internal step) and 100 ns of preamble; the pulse ends
       after the short that follows the anodic phase; the wake is 4 clocks.
     - The loop bench took 22 to 47 s a transient at typical, against 96 to
       190 s before. Whole CI (``.ci/run`` in a fresh clone) before the core
       was drawn: 18 min 2 s of wall time on 8 cores and 49 min 45 s under
       ``taskset -c 0,1``. With the extracted core, the loop bench at reltol
       1e-4 and the pulse stopping at done with a 100 ps step (section 7):
       18 min 47 s on 8 cores and 64 min 46 s under ``taskset -c 0,1``, of
       which the flecam.toml benches took 60 min. Both pairs of runs gave
       the same figures on 8 and on 2 cores.

5. Corners and mismatch
-----------------------

The rows below were added for the corners and for mismatch. The crossings were
run once outside CI (``make crossings``), with every result kept in
``doc/crossings.txt``.

.. list-table::
   :header-rows: 1
   :widths: 26 40 34

   * - Row or run
     - What it holds
     - Result
   * - ``comparator_offset``
     - Offset of one comparator on a 0.1 mV/ns ramp, 30 seeds at typical,
       3 sigma about the mean within 30 mV.
     - 3 sigma from -15.2 to +15.7 mV about the mean, against 10.6 mV sigma before. The NMOS loads M3 to M8 and M12 were given four times their
       area, and the tail went from 80 to 100 uA to keep the delay.
   * - ``loop_delay_mismatch``
     - Loop delay from the comparator's own trip, 10 seeds at slow_cold,
       rail 0, at most 5 ns.
     - 2.24 to 4.05 ns over the ten seeds on the schematic, 2.47 to
       3.80 ns on the extracted core.
   * - ``pkt_width``
     - Narrowest PKT pulse, at least 2 ns at every corner and rail.
     - 2.37 ns at fast_hot, rail 1, to 4.71 ns at slow_cold, rail 0, on the schematic (2.66 ns to 5.32 ns on the extracted core). The toggle's delay resistor went from 30 to 44 um.
   * - crossings
     - Loop, wake and standby at slow_hot, fast_cold, fast_hot_low (ff,
       1.08 V, 3.0 V, 85 C) and the two passive crossings, both rails.
     - On the schematic every row held there except these, which are open
       items: the charge slope (from -38.9 fC/V at fast_slow_passives, rail 1, to +60.4 fC/V at slow_fast_passives, rail 0), and the stress rows at fast_cold and
       fast_slow_passives, where VDD and VDDH equal their limits (3.640 V on
       a break-before-make PMOS during the VDDH ramp at fast_cold). The PKT
       pulse was 2.33 ns at its narrowest (fast_cold, rail 1). On the
       extracted core the same rows are open (below), and the PKT pulse is
       2.62 ns at its narrowest (fast_cold, rail 1).

The charge slope with and without the sense resistor is compared below. The
runs without it used a scratch copy of this tree in which each sense resistor
was replaced by a 0 V source (loop bench, ``signoff sim``, schematic); the runs
with it are the sign-off run (three corners) and ``make crossings``.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - Without, rail 0 (fC/V)
     - Without, rail 1 (fC/V)
     - With, rail 0 (fC/V)
     - With, rail 1 (fC/V)
   * - typical
     - 141.0
     - 127.2
     - 5.2
     - -15.6
   * - slow_cold
     - 172.4
     - 158.3
     - 6.4
     - -3.8
   * - fast_hot
     - 125.2
     - 109.3
     - 15.5
     - -13.2
   * - slow_hot
     - 183.5
     - 157.6
     - 27.0
     - 8.8
   * - fast_cold
     - 113.4
     - 100.2
     - 2.9
     - -29.0
   * - fast_hot_low
     - 140.9
     - 113.4
     - 29.8
     - -9.2
   * - slow_fast_passives
     - 156.0
     - 148.3
     - 60.4
     - 40.0
   * - fast_slow_passives
     - 127.4
     - 103.7
     - -33.6
     - -38.9

With the core drawn and extracted and the resistor at 240 Ohm, the slope is
listed below, from the sign-off run for the three sign-off corners and from
``make crossings`` for the others (loop bench at reltol 1e-4,
``doc/crossings.txt``). Every locked row still holds at the crossings; the
charge slope and the stress rows (1.3233 V and 3.6056 V at fast_cold,
1.3230 V and 3.6102 V at fast_slow_passives) do not.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - Rail 0 (fC/V)
     - Rail 1 (fC/V)
   * - typical
     - 2.6
     - -21.2
   * - slow_cold
     - 9.0
     - -16.1
   * - fast_hot
     - 19.2
     - -2.2
   * - slow_hot
     - 26.1
     - 0.6
   * - fast_cold
     - 3.5
     - -15.7
   * - fast_hot_low
     - 37.0
     - 17.2
   * - slow_fast_passives
     - 66.8
     - 47.3
   * - fast_slow_passives
     - -42.0
     - -67.8

6. Design failures met while building
-------------------------------------

Each note gives the failure, its cause and the fix. The figures come from
scratch runs of the block on its schematic at the corner named, from the
bench named (``signoff sim``), or for layouts from ``signoff run`` of a
configuration of the cells alone.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Block
     - Failure and cause
     - Fix
   * - comparator
     - The output inverter's trip point did not follow the mirror's balance
       voltage, which gave -9 to +10 mV of offset across corners and an
       early, misleading trip.
     - A replica stage copies the mirror branch, so the output trips where
       the second stage balances.
   * - comparator
     - A cross-coupled load ratio of 0.8 delayed the first stage's zero
       crossing by about 0.9 ns, and a ratio above 1 gave 27 mV of
       hysteresis and 4.7 ns of delay.
     - Ratio 0.5, for a gain of 2 with no hysteresis.
   * - comparator
     - A positive-feedback PMOS on the output latched it high, so it never
       returned low after the reset.
     - Removed.
   * - comparator
     - A single high-gain output node fed from a copy of the tail had
       +-11 mV of offset across corners and was slower.
     - Removed in favour of the mirrored second stage.
   * - comparator
     - More current in the second stage loaded the first stage and made the
       comparator slower.
     - The current went into a 60 uA tail instead, 0.28 ns faster.
   * - comparator
     - The first cut took 1.58 ns at slow_cold against the 1.4 ns budget,
       because the signal passed five lagging nodes (preamplifier, second
       stage, replica stage and two inverters).
     - The second stage was turned round so that the replica stage's output
       falls, and one output inverter gives a sharp edge. The tail went to
       80 uA. 1.05 ns at slow_cold.
   * - comparator
     - Driving the output inverter straight from the second stage tripped
       early or late by corner, because its threshold does not follow the
       stage's balance point.
     - The replica stage is kept.
   * - comparator
     - Removing both inverters gave 1.30 ns at half swing, but the output
       reached 90 % only at 1.94 ns, so the loop gained only 0.06 ns.
     - The turned-round second stage with one inverter, 90 % at 1.22 ns.
   * - comparator
     - Larger output devices and longer PMOS mirrors made it slower, because
       they load the second-stage nodes.
     - Half-size replica devices and 0.13 um mirrors.
   * - clamp
     - A stack of two diode-connected hv NMOS (100 um) leaked 9.7 nA at
       0.35 V and held only 0.38 mA at 1.5 V at fast_hot.
     - A 40 um hv NMOS whose gate is driven by a detector.
   * - clamp
     - A detector of two stacked hv NMOS diodes reached only 0.1 V and never
       turned the clamp on.
     - Three hv PMOS in series with their gates at VSS.
   * - clamp
     - Leakage grew with the detector width (2.9 nA at 2 um).
     - 0.5 um detector devices and 460 kOhm of rppd.
   * - toggle
     - PKT stuck at the level of RUN because the delay-line nets had swapped
       polarity.
     - The receiver output is the delayed state and its complement follows.
   * - toggle
     - PKT width was uneven (5.4 and 3.6 ns at slow_cold) because the delay
       receiver's threshold was low.
     - Receiver PMOS 1/0.5 over NMOS 0.15/0.5 and a 30 um rppd.
   * - level_shifter
     - 1.27 to 1.5 ns at slow_cold, because the 3 um lv pull-down and 4 um
       cascode lost to the PMOS loads.
     - 6 um pull-down and 10 um cascode (two fingers), 0.34 and 0.72 ns.
   * - level_shifter_en
     - The EN shifter did not switch at slow_cold with 1 um pull-downs, and
       powered up with its output high because a keeper gated by outb never
       engaged when both nodes rose with VDDH.
     - 4 um lv pull-down and 8 um cascode, and a pull-down on the b side
       gated by a with a weak b-side PMOS, so the output powers up low.
   * - switch_reset
     - Reset of 8 pF took 6.7 ns at fast_hot with 12 um.
     - 16 um, 5.0 ns, which adds 0.02 ns to the loop delay.
   * - benches
     - The whole macro's operating point failed (gmin and source stepping),
       with trouble reported at VSTIM, while any single block alone
       converged.
     - Every bench ramps its supplies from zero (VDD first) and starts the
       transient with ``uic``, so the latches start from a defined
       power-up.
   * - benches
     - ngspice reads ``ne`` as the not-equal operator, so a vector of the
       electrode's middle node named ``ne`` broke the ``write`` line.
     - The node is ``emid``.
   * - benches
     - An included SPICE level that starts with a title line has that line
       read as a circuit line.
     - The SPICE levels open with a comment.
   * - sequencer
     - PD and SHORT read 0 for the first 13 ns of a cosimulation, because
       no reset event reaches Verilator at time zero.
     - Both are stored inverted, so cleared registers hold the sleep state.
   * - sequencer
     - A comment starting with the simulator's own name was read as a
       pragma and failed lint. Icarus 13 has no ``inside`` operator.
     - Reworded, and plain comparisons used.
   * - comparator
     - Loads of four times the area (offset 5.5 mV sigma) slowed it to
       1.33 ns at slow_cold against the 1.4 ns row. A larger second stage
       alone did not help (1.34 ns).
     - The tail went from 80 to 100 uA: 1.22 ns.
   * - comparator
     - At power-down release o2 sat 64 mV below VSS for 1.7 ns, and d1 and
       d2 about 18 mV, because the sleep pull-downs MZO, MZ1 and MZ2 leave
       their channel charge on nodes that nothing drives at that moment.
     - Sleep dummies MZOD, MZ1D and MZ2D, switched by pdb, take the charge
       back.
   * - level_shifter
     - With VDDH up before VDD the shifters sat at mid-rail, drew 245 uA
       from VDDH, and stepped when VDD rose, which pumped the
       break-before-make PMOS stack to 4.08 V across MP8.
     - Keeper MN8 holds b low while a is high, so the output stays low
       without VDD: 9.2 nA from VDDH.
   * - bbm
     - The stack node r2n floated at -21 mV from the VDDH ramp until RUN.
     - Keeper MN15 holds r2n at VSS while RUN is low.
   * - bbm
     - The outputs undershoot to -0.27 V at a swap, below -0.1 V for only
       0.06 to 0.11 ns, because the state line and both feedback gates fall
       together. 10 fF on each output cut it to -0.225 V but cost 0.15 ns of
       loop delay.
     - Not mended. It stays below the 1 ns that the stress rows count.
   * - switch_short
     - After SHORT opened, E2 and TOP sat 24 mV below VSS for
       microseconds, held only through the 10 kOhm electrode, from the
       channel charge of the 20 um NMOS.
     - A cell of its own: 3/0.45 NMOS and 24/0.4 PMOS, whose gate overlap
       returns about the charge that the NMOS leaves.
   * - sense_resistor
     - 180 Ohm over-compensated at typical, rail 1 (-10.2 fC/V), and after
       the comparator's loads were enlarged 173 Ohm left +32 fC/V at
       fast_hot, rail 0.
     - 205 Ohm, then 210 Ohm for margin on both sides.
   * - toggle
     - After the comparator was resized the PKT pulse fell to 1.93 ns at
       fast_hot, rail 1, against the 2 ns minimum.
     - The delay resistor went from 30 to 38 um (2.19 ns), then to 44 um
       (2.37 ns).
   * - measurements
     - At fast_hot, rail 0, the comparator's first-stage difference crossed
       zero twice for one packet, because S falls back by I R when ST opens,
       and the charge slope read 13,301 fC/V.
     - A trip re-arms only after the difference falls 0.25 V below zero,
       about half its reset level.
   * - measurements
     - The charge slope differs by 2 to 5 fC/V between runs with a 20 ps
       and a 100 ps print step, or with reltol 1e-4 (-14.6 against
       -16.4 fC/V at typical, rail 1), because 1 fC/V is only 0.1 fC of a
       2.5 pC packet.
     - Noted. The row's margin is kept above that.
   * - layout
     - Magic's serpentine rppd (snake 1) extracted as a resistor of
       negative width, which LVS refused.
     - Straight bars joined in series on metal (clamp, toggle).
   * - layout
     - Magic writes rppd without EXTBlock (111/0), so the kit's decks saw no
       resistor. Blocks drawn 0.18 um round each bar of an array then broke
       the EXTBlock space rule.
     - ``layout/extblock.py`` adds the layer to the GDS and closes gaps
       under 0.16 um. The toggle sets Magic's MASKHINTS_EXTBLOCK instead.
   * - comparator layout
     - On the extracted core the loop ran far slower than on the schematic
       (typical, rail 0: t_off 2.36 ns and a charge slope of 56 fC/V). The
       second stage's NMOS sat 10 to 16 um left of their PMOS, so o2, e and
       f ran as 16 um Metal3 bars beside each other and beside pd and pdb,
       with 10.7, 8.9 and 8.1 fF of wiring. At fast_hot, rail 0, pd pulled
       d2 below VSS through 3 fF at power-down release and held 1.41 V
       across M7 for 1 ns.
     - The second stage's NMOS moved onto a gate line of their own under
       their PMOS, with each column's drains on one Metal2 line, e joined on
       Metal1 along the PMOS gate line, MZO and MZOD hung on o2's line, and
       d2 three tracks from pd. Wiring fell to 3.2 fF on o2, 2.6 fF on e and
       f, and t_off to 1.85 ns, 2.42 ns and 1.65 ns at typical, slow_cold and
       fast_hot, rail 0 (loop bench, ``signoff sim signoff/flecam.toml loop
       --samples 0``, before and after). The release stress is gone. A
       scratch copy of that netlist without the comparators' wiring
       capacitors gives 1.55 ns and 2.08 ns at typical and slow_cold, and
       the schematic 1.38 ns and 1.82 ns. The rest comes from the core's own
       wiring, such as 8 fF on out1. The charge slope is still above the
       20 fC/V row at most corners (31.6 fC/V at typical, rail 0).
   * - capacitor_array
     - The array takes 0.032 mm2 against the plan's 0.014 mm2, because of
       the ring of 28 full-size dummies and the bus channels. The extracted
       array shows 107 fF between c1 and c2, the same for both paths.
     - Not changed yet. A grounded shield between the buses would remove
       about 32 fF of it.
   * - toggle
     - The delay node of the PKT pulse sat 3.3 mV below VSS for 1 ns at
       fast_hot (row ``stress_lv``, 1.3233 V across MP9, loop bench at
       fast_hot, rail 0, ``signoff sim``). While rc falls, the Miller
       capacitance of MP9 and MN9 carries about 0.3 uA into delay, and the
       0.15/0.5 MN9 holds it through some 14 kOhm, so the offset lasts as
       long as the slope of rc.
     - Not mended. MN9 at 0.15/0.13 left 0.26 mV but lowered the
       receiver's threshold, and the PKT pulse fell to 2.09 ns at fast_hot,
       rail 1 (1.78 ns with MP9 at 1/0.13 as well). The next sources, about
       0.1 to 0.36 mV on comparator pdb, delayb and stateb, would still
       fail the row, whose limit is VDD itself. The attempts are listed in
       ``signoff/pending``.
   * - driver, switch_bridge
     - When EN closes at rail 1, gls2b rose 42 mV above VDDH and stayed
       10.4 mV above it 1 ns later (row ``stress_hv``, 3.6104 V across the
       LS2 driver's MN3, loop bench at fast_hot, rail 1). The overlap of the
       40 um LS2 PMOS couples the step of E2 into a gate held by the 3/0.4
       output PMOS of the driver. The gates of the on NMOS switches follow
       their channels in the same way (ghs2 3.9 mV, gls1 1.3 mV, gst1
       0.5 mV during the metering ramp).
     - Not mended. An outb stage (MP3, MN3) of 10/0.4 over 4/0.45 left 1.8 mV on
       gls2b and does not fit the drawn driver. Cross-coupled 4/0.4 hv PMOS
       holders at each bridge switch left 4.6 mV. A rerun with reltol 1e-4
       gave 3.6103 V, so the excursions come from the circuit and not from
       the solver.
   * - bbm
     - During the VDDH ramp every gate of the ost2 and ors1 PMOS stacks is
       high, so their inner nodes float. At fast_cold, rail 1, o2c stayed
       40 mV above VDDH from the end of the ramp until RUN (3.6403 V across
       MP8, loop bench of ``benches/records.toml``), and r1a 214 mV.
     - Not mended in the drawn cell. In the schematic, 0.5/0.4 hv PMOS
       keepers gated by r on o2a, o2b, o2c and r1a gave 3.6056 V at
       fast_cold, rail 1, with the break margin unchanged (0.191 ns), the
       rest being the bridge gates above. The four devices do not fit the
       outline of the drawn bbm.

7. The drawn core
-----------------

The core's top cell (``layout/flecam_core.tcl``) places the ten drawn leaves
in the coordinates of the capacitor array and wires them by hand. Each path's
reset switch, sense resistor and steering switch sit in a row under its
plate's TopMetal1 trunk, which drops to Metal2 through one via stack, with the
comparator beside them and the clamp beside the array; path 2 is path 1
mirrored about the array's centre line. The switching column (drivers and
break-before-make in one row, the toggle between its two level shifters in
the next) sits between the comparators. Metal3 carries the four gate lines
of each path above the switches, the level-shifter outputs between the two
rows and the comparator outputs, RUN, the toggle state, VREF, PD and VDD in a
channel under the column. Metal4 makes every vertical hop, and RET runs on
Metal5 from ST1 to ST2. The estimated wire loads left ``spice/flecam_core.spice``
with the drawing, since LVS refuses ideal elements.

The checks and runs are listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 40 34

   * - Check or run
     - What was done
     - Result
   * - DRC and LVS
     - ``signoff run signoff/flecam_core.toml``, the kit's KLayout deck
       (front end, back end and the maximal deck) and Magic with netgen.
     - Clean and matched on the first complete drawing, apart from eight
       Metal1 notches at the driver inputs (below). Core 53,552 um2.
   * - Extracted loop, first drawing
     - Loop bench at typical, rail 0, with the core extracted
       (``signoff sim signoff/flecam.toml loop``).
     - Loop delay 3.23 ns and t_off 2.72 ns, against 2.00 ns and 1.55 ns on
       the schematic; charge slope 86 fC/V. Scratch copies of the netlist
       without the capacitors of one group of nets gave 2.07 ns without the
       comparators' wiring, 2.43 ns without the core's routing, 2.06 ns
       without that of the comparators' e, f, o2 and pdb, and 3.19 ns with
       the sleep dummies' junction areas set to their drawn size.
   * - Comparator channel order
     - The Metal3 bars were reordered so that no stage's input bar runs
       beside its output (inp inm cs ibias d1 f pd d2 o2 pdb e out). A
       scratch script tried every order of the free bars against the
       drawn risers: 96 orders keep risers from above and below apart, and
       four of them also keep every stage's input and output apart.
     - 2.88 ns and t_off 2.36 ns at typical, rail 0.
   * - Comparator second stage
     - The second stage's NMOS moved under their PMOS (section 6).
     - 2.37 ns and t_off 1.85 ns at typical, rail 0; 3.06 ns at slow_cold,
       rail 0.
   * - Sense resistor on the extracted core
     - With t_off longer than on the schematic, the resistor was set again
       from the charge slope: 4 x 3.6 um, 3.5 um, 3.55 um and 3.45 um.
       At the default tolerance the slope moved by up to 17 fC/V between
       nearly equal resistors, because a packet differs by about 0.1 %
       between the two runs; with reltol 1e-4 three of them agreed within
       4.3 fC/V, so the loop bench runs at that tolerance and the slope takes
       every packet both runs complete, in an even number.
     - 4 x 3.45 um (about 240 Ohm): -21.2 to +19.2 fC/V. 4 x 3.55 um gave
       -26.3 to +15.8 fC/V. Rail 1 lies 21 to 25 fC/V below rail 0 at every
       corner, so the row stays open.
   * - Core rows
     - ``benches/core_loop.sp``: the extracted core alone, 10 uA into each
       comparator for the bias block, and for the bridge 230 Ohm and 73 Ohm
       (EN with HS2 at 3.3 V, LS1 at 0.15 V, from ``switch_bridge`` at
       typical) and 90 fF on RET. signoff judges a row on the schematic as
       long as its bench holds a cell that is not drawn, which the macro's
       loop bench does.
     - core_loop_delay 3.03 ns at slow_cold, rail 0; core_swap_gap 0 at
       every corner and rail.
   * - Pulse runs
     - The pulse stops when the sequencer raises ``done`` and runs at a
       100 ps step (50 ps before). At typical, rail 1, the residual moved
       from -0.0197 pC to -0.0199 pC and the power from 0.8887 mW to
       0.8885 mW, with every count the same.
     - 452 s of analysis at 100 ps against 586 s at 50 ps on the extracted
       core, and the run ends at 2.41 us instead of 2.74 us.

Design failures met while drawing the core are noted below.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Block
     - Failure and cause
     - Fix
   * - flecam_core
     - Eight Metal1 spacing errors (M1.b) at the driver inputs. The driver's
       input bar is 0.3 um wide between its gate contacts, which are 0.4 um
       wide, so the Metal1 tab from the via stack beside the cell left a
       notch of 0.15 um against the contacts.
     - The tab covers the whole input pin, contacts included, from
       0.9 um into the cell.
   * - comparator
     - Reordering the channel bars freely shorted risers: a riser from
       above and one from below at the same x overlapped whenever the upper
       net's bar lay below the lower net's (LVS mismatch on d1, d2 and pdb).
     - The order was taken from the scratch script's check of every riser
       pair against each candidate order.

8. Review of the model and sequencer landing
--------------------------------------------

The landed design was read again as netlists, benches and waveforms. The
findings below were repaired in the circuit (A1, A2) or in the measurements
(A3, A4), and A7 is recorded. The figures are from ``signoff sim`` runs of
2026-12-22 on the extracted core, with the bias block and the bridge on their
schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The bias block's input diode took the 10 uA reference awake and
       asleep, and the standby bench fed IREF from an ideal source of its
       own and left the pin out of ``idd_ua``. The sleeping macro took 10 uA
       through its reference pin against the 1 uA of ``powerdown_current``.
     - serious
     - In power-down a PMOS switch (MPS, 4/0.5 um, n-well on its source)
       opens between the pin and the mirror, a PMOS (MPU) lifts the pin to
       VDD and an NMOS (MNG) holds the mirror gates at VSS. Every bench
       feeds IREF from a PMOS mirror on its own supply, which delivers
       nothing once the pin sits at VDD, and ``idd_ua`` adds the pin's
       current to VDD and VDDH. This replaces the fix of R8.
     - Row ``powerdown_current``: 0.411 uA at fast_hot with the pin counted
       (0.5 nA into the pin, pin 7 uV below VDD). Rows ``iref_pin_asleep``
       and ``iref_current_asleep`` replace the old pin-level row. Awake the
       pin sits at 0.52 to 0.62 V with 9.9 to 10.1 uA, and falls from VDD
       within 0.3 ns of the release (a scratch run of the wake deck). Row
       ``wake_time``: 5.69 to 6.80 ns over the corners, against 5.03 ns
       before, no spurious edge, also over 10 seeds at each corner. The
       planted fault is now ``bias_switch_gate_on_pdb`` (MPS gated by pdb),
       which conducts asleep and gives 27 to 45 uA of standby current.
   * - A2
     - The clamp's onset was near 1.4 V. With a shorted electrode at
       fast_hot, rail 1, its gate peaked at 0.28 V while S1 reached
       1.350 V, and the comparator's input PMOS saw 1.345 V gate to drain.
     - serious
     - A new clamp, redrawn in the same outline: a capacitive step detector
       (20 fF) turns it on within 0.5 ns of a step on S, and a 0.5/8 um
       PMOS level detector behind about 3 MOhm of rhigh holds it on for slow
       rises, both pulling the gate of a 20 um hv NMOS through a PMOS stage.
       ``clamp_peak`` is judged against 1.32 V.
     - Row ``clamp_peak``: 1.049 V at typical, 0.982 V at slow_cold and
       1.144 V at fast_hot, against 1.153, 0.983 and 1.350 V before.
       Static onset (10 uA) 1.07 to 1.12 V, and 0.42 nA of leakage at
       fast_hot at 0.361 V, the highest S of normal metering (a DC sweep of
       the clamp alone, outside CI). The loop bench moved by at most 4.8 fC
       a packet and 2.5 fC/V of slope. DRC and LVS clean, core extracted
       again (``signoff run signoff/flecam_core.toml``, SIGNOFF PASS).
   * - A3
     - Stress was measured on the loop bench alone. The clamp deck gives
       3.6171 V across the LS2 driver's MN3 at fast_hot, rail 1, against
       3.6102 V on the loop bench, and no deck with both phases, the drains
       and sleep was measured.
     - moderate
     - The pulse, clamp and electrode-fault decks save every device node
       and run ``model/stress.py``, which also prints the instantaneous peak
       and the longest time beyond 1.32 V or 3.6 V of each kind. The saved
       nodes stand in generated blocks that ``make save-lines`` rewrites.
     - Rows ``stress_lv_pulse``, ``stress_hv_pulse``, ``stress_lv_clamp``
       and ``stress_hv_clamp``: 1.4168 V, 3.6259 V, 1.3221 V and 3.6171 V
       at fast_hot, all open. Known-answer tests of the peak, the time
       beyond and the block rewrite.
   * - A4
     - The loop delay started where the comparator's first stage balances,
       0.4 to 0.55 ns after S crosses VREF: 3.05 ns printed against 3.59 ns
       from the input at slow_cold, rail 0.
     - moderate
     - The delay starts at the last VREF crossing of S before the
       comparator's output decides, and in a mismatch sample at VREF plus
       that sample's own offset. The loop deck measures both offsets in a
       third run with the rail at 0.36 V, where S nears VREF at 0.5 to
       0.7 mV/ns. The offset is read where the output passes half of VDD and
       extrapolated to zero slope with the loop run, because the output lags
       the input by 1.2 to 1.7 ns. The first stage's balance is not used,
       because the second stage's own offset moves the decision away from
       it by up to 15 mV under mismatch.
     - Rows ``loop_delay`` (2.36 to 3.59 ns over the corners and rails) and
       ``loop_delay_mismatch`` (3.54 to 3.62 ns over the ten seeds, offsets
       -14.5 to +14.8 mV, against 2.47 to 3.80 ns from the first stage's
       balance). The row ``loop_delay_from_vref`` is gone, and
       ``delay_trip_ns`` is printed without a row. Known-answer tests with a
       lagging first stage, offsets of both signs and ringing on S.
   * - A7
     - With an electrode below about VSTIM R / VREF, S starts above VREF,
       every packet lasts one loop delay, and the 1 kOhm electrode at
       slow_cold delivered 440 pC a phase with no abort. Above that, a lower
       resistance raises the packet rate toward the over-rate limit.
     - Nothing is built, because detecting the immediate trip needs the
       judgement window of the packet servo. The range that meters
       correctly is recorded, so that the datasheet can state it.
     - ``make electrode-faults`` (1 to 10 kOhm at every corner, rail 1,
       ``doc/electrode_faults.txt``): metered from 5 kOhm at typical,
       4 kOhm at slow_cold and 6 kOhm at fast_hot, within 10 % of the
       10 kOhm packet. Below that the over-rate check aborts, except 1 and
       2 kOhm at slow_cold (6.8 and 5.2 pC a packet) and the shorted
       electrode at typical (12 packets a clock, 8.7 pC a packet), which
       are neither metered nor aborted. Listed in ``signoff/pending``.

The whole CI (``.ci/run`` in a fresh clone with an empty HOME) was run on the
repaired circuit twice at the same time on one eight-core machine: on six
cores (``taskset -c 2-7``, commit 40086d9) it was green in 30 min 2 s, with
SIGNOFF OPEN on flecam.toml and SIGNOFF PASS on flecam_core.toml, and under
``taskset -c 0,1`` (commit 7155431, which differs only in one open item) it
ran 72 min 8 s to the end of flecam.toml's sign-off, which failed there only
on the open item of the charge slope that 40086d9 removes, so flecam_core.toml
was not reached. That configuration took about 1.5 min of the six-core run and
would take about 5 min on two cores, so the two-core CI is near 77 min, over
its 75 min target. The loop bench's third run, the full saves of the pulse
deck and the clamp deck at rail 0 add to the earlier 64 min 46 s on two
cores.

The stress check on the pulse and electrode-fault decks found the failures
below, which the loop bench cannot reach because RUN never falls there and EN
never opens on a moving electrode. The figures are from ``signoff sim`` runs of
the pulse bench and the shorted-electrode deck at fast_hot on the extracted
core.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Block
     - Failure and cause
     - Fix
   * - toggle
     - 1.4144 V across MN2 at fast_hot, 1.3350 V at typical. When RUN falls
       at the end of a phase, MN3 (gate RUN) and MP5 (gate runb) turn off
       and leave the stack nodes set1 and rst1 floating. The clear couples
       set1 0.12 V below VSS for about 29 ns and rst1 up to 1.434 V.
     - Two keepers, MN17 (0.15/0.13, set1 to VSS, gate runb) and MP17
       (0.15/0.13, rst1 to VDD, gate run), off while RUN is high. MN2 now
       holds 1.3200 V at fast_hot and 1.2000 V at typical, set1 dips 89 mV
       for 0.11 ns. Loop delay and PKT width moved by under 2 ps. Drawn
       inside the toggle's outline, DRC and LVS clean.
   * - bridge driver
     - 3.6259 V across the HS1 driver's output PMOS at fast_hot, rail 1, and
       3.7198 V across the HS2 driver's on the shorted electrode at the
       over-rate abort. When EN opens, TOP and the pins fall, the 40/0.4 PMOS
       of HS1 loses its inversion charge through ghs1b, and the driver's
       1.2/0.45 last NMOS (about 1.2 kOhm) holds ghs1b at C dV/dt R below
       VSS (-26 mV, and -136 to -144 mV at the abort) for as long as the pins
       fall.
     - A bridge driver cell of its own (``bridge_driver``, schematic only),
       with a 32/0.45 last NMOS and a 16/0.4 last PMOS, and its middle
       NMOS at 6/0.45 so that the switch opens no later. The drawn core
       keeps its driver. Worst hv on the pulse deck 3.6098 V at fast_hot
       (both rails), on the shorted electrode 3.6140 V. Residual -0.008 pC
       and power 1.2607 mW at fast_hot rail 1, 0.9149 mW at typical rail 1.
   * - bridge
     - 3.6098 V across the SH1 and EN PMOS at fast_hot after the mend above.
       At the polarity change the bridge makes before it breaks, the NMOS
       channels of HS2 and LS1 dump their charge onto TOP and E1, which
       float behind the 10 kOhm electrode, and hold them 10 mV below VSS
       for tens of ns.
     - Not mended. A charge-cancelling dummy in ``switch_bridge``, or the
       short switches closed across the change, are the candidates. Both
       change the metered path and need whole pulses at every corner.
   * - bridge driver
     - 3.6140 V on the shorted electrode. When EN closes, the pins rise
       2.5 V in 1.5 ns, and the on NMOS of LS1 and HS2 return channel
       charge through their gates against the 10/0.4 output PMOS, 12 to
       14 mV above VDDH.
     - Not mended. A stronger output stage slowed the opening by 70 to
       220 ps at slow_cold, because the drawn level shifter cannot drive a
       larger first stage.
   * - clamp
     - The first clamp already leaked 0.9 nA at 0.35 V and 2 nA at 0.40 V
       at fast_hot, about 1 nA at the highest S of normal metering, because
       its detector acted as a 0.5/3 um PMOS.
     - A 0.5/8 um detector, below 1 nA up to 0.436 V.
   * - clamp
     - A level detector alone cannot be fast and leak little. To stay below
       0.5 nA at 0.4 V it passes only about 0.3 uA near 1.1 V, and its
       resistor's own capacitance then takes tens of ns to charge.
     - 3 MOhm of rhigh for slow rises, and a capacitive step detector for
       the steps of a shorted electrode.
   * - clamp
     - The first step detector, with a resistor to VSS, never fired: the
       short repeats every 4 ns, so the detector node's average drifted up
       and its steps peaked at only 0.3 to 0.5 V (S 1.290 V).
     - An off hv NMOS (MR) only stops the node going below VSS, so it
       follows S up from its last low point.
   * - clamp
     - Metal2 minimum-area errors on the two unconnected pads of MR.
     - The pads were lengthened.
   * - bias
     - With the mirror gates held at VSS asleep, the planted slip of the
       mirror switch gates on pd no longer raised the standby current,
       because the mirrors it left on carry nothing. Awake it left the
       comparators without tail current, but a missing decision prints no
       figure, and signoff counts a row with no value as an error, not a
       catch.
     - The planted slip is the reference switch MPS gated by pdb, which
       conducts asleep, so that ``powerdown_current`` reads 27 to 45 uA.
   * - loop delay
     - The offset run first read the trip at the first stage's balance, but
       under mismatch the second stage decided first, so two samples showed
       no trip. Extrapolating the output's decision to zero slope leaves the
       offset 0.45 to 0.5 mV high (a second offset run at 0.33 V, by hand,
       slow_cold), up to 0.07 ns of delay in a sample.
     - The offset is read at the output's half-VDD edge and extrapolated
       with the loop run as the second point. The remaining error is stated,
       not mended.
