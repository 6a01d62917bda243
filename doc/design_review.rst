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
       The five-step clock-phase run and the sequencer testbench case are
       pending.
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
       most 1.5 V on S1 and S2) at every corner. The 1 kOhm electrode runs
       and the abort cases of the sequencer testbench are pending.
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
       from VDDH (245 uA before the keeper). The recorded power-up run is
       pending.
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

3. Design failures met while building
-------------------------------------

Each note gives the failure, its cause and the fix. The figures come from
scratch runs of the block on its schematic at the corner named, and for the
comparator from its own bench (``signoff sim`` of the comparator bench).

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
