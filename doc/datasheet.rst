FLECAM stimulator output macro
==============================

1. Description
--------------

FLECAM is a voltage-mode stimulator output macro for implantable neural
stimulators on IHP SG13G2. It connects an electrode straight to a stimulation
rail through an sg13_hv switch bridge, so it needs none of the headroom of a
current source, and meters the delivered charge in packets of nominally 2.4 pC.
The low side of the electrode returns through one of two 8 pF cap_cmim unit
capacitors. A continuous-time comparator watches each capacitor against VREF.
When the active one reaches VREF, a toggle swaps the paths, the full capacitor
is reset and a 12-bit up/down counter in the sequencer records one packet. The
cathodic phase counts up to the target and the anodic phase counts back to
zero, which balances a 64-packet biphasic pulse to within 4 pC at every
sign-off corner. Longer pulses drift: the error model puts the longest pulse
within 4 pC at 2120 packets (typical, rail at VDDH) and leaves -15.0 pC after
4095 packets there (model bench of the sign-off run of commit 6093d4b,
extracted core). Between pulses the macro sleeps, and it wakes within 1 us.

Each unit capacitor sits behind a sense resistor of about 240 Ohm (rppd) from
its sensed node, which carries the steering switch, the comparator input and
the clamp. The comparator therefore trips early by R C, which cancels most of
the loop delay's share of the packet and keeps the packet nearly independent
of the electrode voltage.

2. Block diagram
----------------

The signal path is shown below. The analog blocks are transistor-level xschem
cells, and the metering core is drawn in Magic. The sequencer is SystemVerilog.

.. code-block:: text

    VSTIM --[EN]-- TOP --+--[HS1]-- E1 ==(electrode)== E2 --[HS2]--+-- TOP
                         |          |  \--[SH1]-- VSS  VSS --[SH2]--/  |
                         |          +--[LS1]--+           +--[LS2]-----+
                         |                    +--- RET ---+
                         |            [ST1]---+           +---[ST2]
                         |     S1 --[R]-- C1 (8 pF, RS1)  S2 --[R]-- C2 (8 pF, RS2)
                         |     S1: clamp, [CMP1: S1 > VREF]   S2: clamp, [CMP2: S2 > VREF]
     IREF, PD --> [bias] +--> comparator tails  |               |
                                           [toggle, 1.2 V] <----+   RUN
                                                |  PKT --> sequencer counter
                        [level shifters] --> [break-before-make, VDDH] --> [drivers] --> ST1 ST2 RS1 RS2
     sequencer: PD RUN EN POL SHORT --> [level shifters] --> [drivers] --> bridge gates

The blocks are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Block
     - Devices
     - Function
   * - bias
     - sg13_lv
     - Mirrors IREF to both comparators. In power-down the reference
       current is cut, the pin is lifted to VDD and every branch after it
       is cut.
   * - comparator (2)
     - sg13_lv
     - PMOS-input preamplifier and cross-coupled regenerative load, about
       100 uA, output forced low in power-down.
   * - clamp (2)
     - sg13_hv
     - Holds S1 and S2 below 1.32 V with a shorted electrode, with an onset near 1.1 V.
   * - toggle
     - sg13_lv
     - Path state set by CMP1 and cleared by CMP2, one PKT edge per swap.
   * - level shifters (5)
     - sg13_hv
     - Cross-coupled 1.2 V to VDDH shifters for the path state, RUN, EN, POL
       and SHORT. The EN shifter powers up with EN open.
   * - break-before-make
     - sg13_hv
     - Makes the ST and RS gates from the shifted state, so that RS is off
       before ST closes and ST is off before RS closes.
   * - drivers
     - sg13_hv
     - Tapered inverter chains for every switch gate.
   * - switches
     - sg13_hv
     - EN, the bridge HS1, HS2, LS1, LS2, the shorts SH1, SH2, steering ST1,
       ST2 and reset RS1, RS2.
   * - unit capacitors
     - cap_cmim, rppd
     - 2 x 16 units of 0.5 pF in common centroid, each plate behind its
       sense resistor.
   * - sequencer
     - SystemVerilog
     - Wake, short, cathodic, drain, interphase, anodic, drain and short,
       with the packet counter and the aborts.

3. Pins
-------

The macro pins are listed below in the order of the subcircuit ``flecam`` in
``spice/flecam.spice`` and of the symbol ``xschem/flecam.sym``. Digital inputs
are 1.2 V and come from the sequencer.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Type
     - Description
   * - E1, E2
     - analog
     - electrode terminals
   * - VSTIM
     - supply
     - stimulation rail
   * - IREF
     - input
     - reference current, sunk by the macro while awake; cut in
       power-down, with the pin lifted to VDD
   * - VREF
     - input
     - comparator threshold
   * - PD
     - input
     - high puts the analog blocks to sleep
   * - RUN
     - input
     - high lets the toggle meter, low resets both capacitors and selects
       path 1
   * - EN
     - input
     - closes the VSTIM switch
   * - POL
     - input
     - 0 is cathodic (VSTIM to E2, E1 to RET), 1 is anodic (VSTIM to E1, E2
       to RET)
   * - SHORT
     - input
     - connects E1 and E2 to VSS
   * - PKT
     - output
     - one rising edge per swap, at VDD level
   * - VDD
     - supply
     - core supply
   * - VDDH
     - supply
     - switch supply
   * - VSS
     - supply
     - ground

4. Operating conditions
-----------------------

The macro is specified over the conditions below. The sign-off corners are
typical (tt, 1.2 V, 3.3 V, 27 C), slow_cold (ss, 1.08 V, 3.0 V, 0 C) and
fast_hot (ff, 1.32 V, 3.6 V, 85 C), each at the 1.0 V rail (rail 0) and at the
switch supply (rail 1).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VDD, core supply
     - 1.08
     - 1.2
     - 1.32
     - V
   * - VDDH, switch supply
     - 3.0
     - 3.3
     - 3.6
     - V
   * - VSTIM, stimulation rail (never above VDDH)
     - 1.0
     -
     - VDDH
     - V
   * - Temperature
     - 0
     - 27
     - 85
     - C
   * - IREF, reference current
     -
     - 10
     -
     - uA
   * - VREF, comparator threshold
     -
     - 0.3
     -
     - V
   * - Sequencer clock
     -
     - 20
     -
     - MHz
   * - Electrode, series resistance (rail at VDDH)
     - 6
     - 10
     -
     - kOhm
   * - Electrode, series capacitance
     -
     - 100
     -
     - nF

VDD must be up before VDDH and VSTIM are applied. With VDD down the EN
shifter holds EN open, so the rail cannot reach the electrode, but the
sequencer's outputs are undefined until VDD is up and rst_n has been applied.
The power-up with VDDH and VSTIM first is recorded in doc/power_up.txt (make power-up).

The smallest electrode resistance follows from ``make electrode-faults``
(extracted core, rail 1, commit ba287b1, ``doc/electrode_faults.txt``), which
judged whole pulses into 1 to 10 kOhm against the 10 kOhm electrode of each
corner. Pulses were metered within 10 % from 5 kOhm at typical, 4 kOhm at
slow_cold and 6 kOhm at fast_hot. Below that range the over-rate abort stops
most pulses, but 1 and 2 kOhm at slow_cold and a shorted electrode at typical
are neither metered nor aborted, so a lower resistance must be excluded by the
system.

