# FLECAM

FLECAM is a voltage-mode stimulator output macro for an implantable neural
stimulator on IHP SG13G2. It connects an electrode straight to a stimulation
rail through an sg13_hv switch bridge and meters the delivered charge in
packets of nominally 2.4 pC (8 pF times a 0.3 V reference). The low side of
the electrode returns through one of two 8 pF cap_cmim unit capacitors. A
continuous-time comparator watches each capacitor, and when the active one
reaches VREF a toggle swaps the paths, the full capacitor is reset and a 12-bit
up/down counter in the sequencer records one packet. The cathodic phase counts
up to the target and the anodic phase counts back to zero, which balances each
biphasic pulse.

## 1. Block diagram

The signal path is shown below. Analog blocks are transistor-level xschem
cells; the sequencer is SystemVerilog, simulated in ngspice through d_cosim and
Verilator. Each unit capacitor sits behind a sense resistor R (rppd, about
240 Ohm) from its sensed node S, which carries the steering switch, the
comparator input and the clamp, so that the comparator trips early by R C and
the packet charge hardly moves with the electrode voltage.

```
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
```

## 2. Results

The table below gives the worst figure of each row of the specification and of
the project's own rows over the corners typical (tt, 1.2 V, 3.3 V, 27 C),
slow_cold (ss, 1.08 V, 3.0 V, 0 C) and fast_hot (ff, 1.32 V, 3.6 V, 85 C), at
the 1.0 V rail (rail 0) and at the switch supply (rail 1). The figures come
from `signoff run signoff/flecam.toml` in the CI run (`.ci/run` in a fresh
clone) of commit 7155431 on 2026-12-23, whose benches are those of this tree.
In that run the metering core and its drawn leaves are simulated as extracted
by Magic with wiring capacitance, and the bias block, the bridge with its
shifters and drivers, and the sequencer from their schematics (signoff labels
such rows "on the schematic"). The model, mc, logic, reset and flow rows come
from the project's own command benches in the same run. Figures of the earlier
designs are kept in `doc/design_review.rst`.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| loop_delay | at most 5 ns | 3.59 ns | slow_cold, rail 0 | met |
| swap_gap | at most 1 ns | 0 ns | every corner and rail | met |
| residual | -4 to 4 pC | -0.0095 pC | fast_hot, rail 1 | met |
| residual_mismatch | -4 to 4 pC (3 sigma) | -0.0117 pC | typical, rail 1, 30 samples (model) | met |
| wake_time | at most 1000 ns | 6.80 ns | slow_cold | met |
| wake_spurious | 0 | 0 | every corner | met |
| powerdown_current | at most 1 uA | 0.424 uA, IREF pin counted | fast_hot | met |
| pulsing_power | at most 1.4 mW | 0.915 mW | typical, rail 1 | met |
| model_delivered | -3 to 3 % | -0.31 % | fast_hot, rail 1 (model) | met |
| pulse_count | 0 | 0 | typical, both rails | met |
| pulse_complete | 1 | 1 | every corner and rail | met |
| logic_bench, logic_reset | 0 | 0, 0 | no corners | met |
| flow_violations, flow_slack | 0, at least 0 ns | 0, 0.13 ns | fast corner, hold | met |
| model_residual_4095 (project) | -4 to 4 pC | -15.0 pC | typical, rail 1 (model) | open |
| loop_delay_stretch | at most 3 ns | 3.59 ns | slow_cold, rail 0 | missed (stretch, gates nothing) |
| residual_stretch | -1 to 1 pC | -0.0095 pC | fast_hot, rail 1 | met (stretch) |
| break_margin (project) | at least 0 ns | 0.247 ns | fast_hot, rail 0 | met |
| terminal_overrun (project) | 0 | 0 | every corner and rail | met |
| charge_slope (project) | -20 to 20 fC/V | -19.7 fC/V (up to +18.3) | typical, rail 1 | met |
| pkt_width (project) | at least 2 ns | 2.66 ns | fast_hot, rail 1 | met |
| loop_delay_mismatch (project) | at most 5 ns, 10 seeds | 3.62 ns | slow_cold, rail 0 | met |
| comparator_offset (project) | 3 sigma within 30 mV, 30 seeds | -19.7 to 16.1 mV | typical | met |
| wake_spurious_mismatch (project) | 0, 10 seeds | 0 | typical | met |
| clamp_peak (project) | at most 1.32 V | 1.14 V | fast_hot, rail 1 | met |
| comparator_delay (project) | at most 1.4 ns | 1.60 ns | slow_cold | open |
| iref_pin_asleep (project) | -10 to 50 mV below VDD | 0.0001 to 0.007 mV | slow_cold, fast_hot | met |
| iref_current_asleep (project) | -0.01 to 0.01 uA | 0.0005 uA | fast_hot | met |
| stress_lv (project) | at most 1.32 V | 1.3221 V | fast_hot, rail 0 | open, out of reach |
| stress_hv (project) | at most 3.6 V | 3.6027 V | fast_hot, rail 1 | open, out of reach |
| stress_lv_pulse (project) | at most 1.32 V | 1.3221 V | fast_hot, rail 0 | open |
| stress_hv_pulse (project) | at most 3.6 V | 3.6098 V | fast_hot, rail 0 | open |
| stress_lv_clamp (project) | at most 1.32 V | 1.3224 V | fast_hot, rail 1 | open |
| stress_hv_clamp (project) | at most 3.6 V | 3.6140 V | fast_hot, rail 1 | open |

The loop delay is counted from the comparator's input: from the VREF crossing
of S at a corner, and in a mismatch sample from the crossing of VREF plus that
sample's own comparator offset (section 2.3). The residual is small because
both phases use each path equally often. The charge slope is measured from two
loop runs 0.1 V apart at a tolerance of 1e-4 over every packet both runs
complete, and runs from -19.7 fC/V (typical, rail 1) to +18.3 fC/V. It was
-21.2 fC/V before the bridge driver of section 2.3 and the redrawn clamp. At
every corner rail 1 lies about 20 fC/V below rail 0, so the row holds with
little margin and no value of the sense resistor centres both rails. The
comparator alone takes 1.46 to 1.60 ns on its extracted layout against its
1.4 ns budget, while the loop it feeds holds with 28 % margin.

The stress rows miss only at fast_hot, where VDD and VDDH equal their limits:
by 2.1 to 2.4 mV on the lv side, across comparator 1's MND, whose pdb node
sits a few mV above VDD after the power-down release, and by 2.7 to 14 mV on
the hv side. `stress_lv` and `stress_hv` carry `out_of_reach` with the records
of three attempts (`doc/attempts/`). The pulse and clamp rows stay open with
their causes in `signoff/pending`.

The `clamp_peak` row holds S1 and S2 to the 1.32 V that the thin-oxide stress
rating allows the comparator input. The clamp gives 1.05 V at typical, 0.98 V
at slow_cold and 1.14 V at fast_hot in the CI run (1.15 V at fast_cold and
0.96 V at fast_hot_low from `signoff sim` runs of the clamp bench outside CI).
A capacitive step detector lifts the clamp's gate above 0.8 V within 0.5 ns of
S passing 0.9 V at fast_hot, and a level detector behind 3 MOhm of rhigh holds
it on for slow rises. A DC sweep of the clamp schematic alone, run by hand with
the kit's corner models and not part of CI, gives a static onset (10 uA) of
1.07 to 1.12 V over typical, slow_cold, fast_hot and fast_cold, and at
fast_hot a leakage of 0.42 nA with S at 0.361 V, the highest S of normal
metering on the loop bench, staying below 1 nA up to 0.436 V.

In power-down the bias block cuts the reference current and lifts IREF to VDD,
and every bench feeds IREF from a PMOS mirror on its own supply, so that
`powerdown_current` counts the pin with VDD and VDDH.

### 2.1 Layout of the metering core

The metering core is drawn by one Magic Tcl script (`layout/flecam_core.tcl`)
that places the ten drawn leaves and wires them by hand. The capacitor array,
2 x 16 units in common centroid inside a ring of shorted dummies, takes the top.
Below it, each path has its reset switch, sense resistor, steering switch and
comparator under its plate's trunk, with its clamp beside the array, and path 2
is path 1 mirrored about the array's centre line. The toggle, its two level
shifters, the break-before-make logic and the four drivers sit between the
comparators. The gate lines run on Metal3 above the switches, RET on Metal5 and
the pins on the lower edge. The picture below is written by `make layout-png`.

![metering core](doc/layout_flecam_core.png)

The run `signoff run signoff/flecam_core.toml` in the CI run of commit 40086d9 found
the core and each leaf clean in the kit's KLayout DRC deck and matched in LVS,
and the planted layout fault caught. Its loop bench simulates the extracted
core alone, with ideal stand-ins for the bias block and the bridge, which are
not drawn. The areas below are that run's figures.

| Cell | Area (um2) |
|---|---|
| flecam_core | 53,552 (272.6 x 196.4 um) |
| capacitor_array | 32,295 |
| clamp | 1,949 |
| comparator | 637 |
| toggle | 287 |
| bbm | 234 |
| level_shifter | 194 |
| switch_reset | 84 |
| switch_steer | 77 |
| driver | 65 |
| sense_resistor | 32 |

The core's own rows in that run are listed below.

| Row | Limit | Worst, extracted core | Where | Status |
|---|---|---|---|---|
| core_loop_delay | at most 5 ns | 3.57 ns | slow_cold, rail 0 | met |
| core_swap_gap | at most 1 ns | 0 ns | every corner and rail | met |
| core_loop_delay_stretch | at most 3 ns | 3.57 ns | slow_cold, rail 0 | missed (stretch) |

The loop delay of the core rows is counted from the VREF crossing of S, as
for `loop_delay`, and runs from 2.40 to 3.57 ns over the corners and rails in
the CI run of commit 40086d9 (`signoff run signoff/flecam_core.toml`, SIGNOFF
PASS, with the redrawn clamp and the toggle keepers).

`signoff extract` writes the core as one flat subcircuit in which a net x1/n of
the schematic is named x1_n, so that the node `xdut.xcore.xcmp1.d1` of a
schematic run becomes `xdut.xcore.xcmp1_d1`. The loop, pulse, clamp and
electrode-fault decks save every device node of the macro under both names,
and `model/measure.py` and `model/stress.py` take the schematic name where it
exists and the flat one otherwise. A node found under neither fails the run.
The saved nodes stand in a generated block between two marker lines in each of
these decks, and `make save-lines` rewrites every such block from the
schematic netlists. It must be run whenever a net under the macro instance
changes.

The typical pulse at the 3.3 V rail is plotted in `doc/pulse_typical.png`
(`make pulse`, extracted core). It shows 64 packets up and 64 down, no packet
after either terminal edge and the counter back at zero.

### 2.2 Sequencer

The sequencer (`rtl/flecam_seq.sv`) aborts a pulse in two cases. The
over-rate abort counts PKT edges in the PKT domain, in two thermometer
counters that take turns, each counting one clock period while the other is
cleared. The edge after 12 counted edges in one clock period sets a flag that
drops EN and RUN at once, as the terminal flag does. The timeout abort fires
when no packet is counted for `timeout_cycles` clock periods of a phase (8 in
the cosimulation top, 0 turns it off). Either abort opens EN, drops RUN,
shorts the electrode for the short length, raises error and returns to sleep.
The special cases are defined in the table below.

| Case | Result |
|---|---|
| start during a pulse | ignored; a pulse starts only on a rising edge of start seen in sleep |
| start held high | one pulse |
| target of 0 | no wake-up; done rises at the next clock with error low |
| target of 4095 | a whole pulse of 4095 packets a phase |
| PKT edges after the terminal count | not counted |
| target changed during a pulse | no effect; the target is taken at start |

The Verilator testbench (`make logic`, bench `logic`) runs 355 cases against a
C++ reference model, with PKT periods of 8 to 35 ns at random phase, and gave
no failure. The Icarus reset test (`make reset-test`, bench `reset`) found no
unknown output. The stock OpenROAD flow (`make flow`, bench `flow`) routed the
sequencer with no violation, and the worst slack with a 5 % derate was
0.13 ns (hold, fast corner; setup 1.91 ns at the slow corner). These figures are from `signoff sim` runs of the
logic, reset and flow benches of 2026-12-22.

### 2.3 Loop delay and device stress

The loop delay runs from the old path's sensed node crossing its comparator's
threshold, before that comparator's output decides, to the new plate rising
3 mV. At a corner the threshold is VREF. In a mismatch sample it is VREF plus
the sample's own offset, which the loop deck measures in a third run with the
rail held at 0.36 V, where S nears VREF at 0.5 to 0.7 mV/ns. The offset is the
level of S above VREF where the comparator's output passes half of VDD,
extrapolated to zero slope from this run and the loop run, because the output
lags the input by 1.2 to 1.7 ns. The first stage balances 0.5 ns after the
input crosses, and the delay from that balance is still printed as
`delay_trip_ns`, without a row. The table below gives the loop runs of
2026-12-22 on the extracted core.

| Run | delay_ns | delay_trip_ns | Offsets (mV) | Comparator lag (ns) |
|---|---|---|---|---|
| typical, rail 0 | 2.88 | 2.36 | 0.17, 0.20 | 1.41 |
| typical, rail 1 | 2.57 | 2.08 | 0.31, 0.34 | 1.16 |
| slow_cold, rail 0 | 3.59 | 3.05 | 0.02, 0.07 | 1.60 |
| slow_cold, rail 1 | 3.22 | 2.72 | 0.19, 0.23 | 1.29 |
| fast_hot, rail 0 | 2.69 | 2.13 | 0.63, 0.65 | 1.39 |
| fast_hot, rail 1 | 2.36 | 1.83 | 0.77, 0.79 | 1.16 |
| slow_cold, rail 0, 10 seeds | 3.54 to 3.62 | 2.47 to 3.80 | -14.5 to +14.8 | 1.57 to 1.66 |

Under mismatch the delay from the input hardly moves, while the first stage's
balance wanders with the second stage's own offset. The offset run adds 11 to
25 s of analysis to the 86 to 150 s of the two loop runs. The lag is not quite
constant: a second offset run with the rail at 0.33 V (slow_cold, rail 0, by
hand outside CI) put the offset at zero slope 0.45 to 0.5 mV below the figure
printed, so a sample's delay may read up to 0.07 ns short.

`model/stress.py` reads every terminal voltage of the macro's transistors in
the loop, pulse, clamp and electrode-fault decks and prints three figures for
the lv and for the hv devices: the worst voltage held for 1 ns
(`stress_lv_v`, `stress_hv_v`, which the rows judge), the instantaneous peak
(`stress_lv_peak_v`, `stress_hv_peak_v`) and the longest time that any one
terminal pair stays without a break more than 1 uV beyond 1.32 V or 3.6 V
(`stress_lv_beyond_ns`, `stress_hv_beyond_ns`). The post log names the device
of each. The 1 uV keeps a node held at a rail equal to the limit, which reads
a few tenths of a uV above it, from counting for its whole high time. The
worst held figures of each deck are listed below, first from the `signoff sim`
runs of 2026-12-22 that found the faults, then from the CI run of commit
7155431 with the toggle keepers and the bridge driver.

| Deck | Held lv, hv (V), before | Held lv, hv (V), CI run | Worst devices in the CI run |
|---|---|---|---|
| loop | 1.3220, 3.6102 | 1.3221, 3.6027 | comparator 1 MND; bridge gates |
| pulse | 1.4168, 3.6259 | 1.3221, 3.6098 | comparator 1 MND; SH1 PMOS |
| clamp | 1.3221, 3.6171 | 1.3224, 3.6140 | comparator 1 MND; LS1 driver output PMOS |

Every worst figure comes from fast_hot. In the pulse deck the toggle's stack
node set1 floated 0.12 to 0.14 V below VSS for tens of ns after RUN fell at
the end of each phase, so MN2 held 1.4168 V (1.3350 V at typical). Two keepers
(MN17 and MP17, 0.15/0.13 um, on while RUN is low) now hold set1 and rst1, and
MN2 holds 1.3200 V. When EN opened, the HS1 driver's gate ghs1b was held 26 mV
below VSS by the channel charge of the 40/0.4 um PMOS switch through the
driver's 1.2/0.45 um last NMOS. The bridge now has its own driver cell
(`bridge_driver`, schematic only) with a 32/0.45 um last NMOS and a 16/0.4 um
last PMOS. What remains is the polarity change, where the NMOS channels of HS2
and LS1 leave TOP and E1 10 mV below VSS behind the electrode (3.6098 V across
the SH1 and EN PMOS), and the shorted electrode's step, which lifts the on NMOS
gates 12 to 14 mV above VDDH (3.6140 V). The lv peak is the comparator's pdb
dipping 0.19 V below VSS at the power-down release, and the hv peak is the ST1
driver's gate gst1b dipping 0.42 V below VSS as ST1 closes, each for 0.2 to
0.3 ns. The electrode-fault decks were recorded before the keepers and the
bridge driver (`doc/electrode_faults.txt`), and the shorted electrode at
fast_hot then held 1.3916 V and 3.7198 V. With the bridge driver it holds
3.6140 V on the hv side (`signoff sim`, outside CI).

The saved nodes make the pulse raw file 39 MB at rail 1 and 63 to 67 MB at
rail 0 (171 vectors), against 6.7 MB before, and the clamp raw file 12 MB. The
typical pulse at rail 1 took 431 s of analysis with every node saved and 451 s
without, run side by side, which is within the spread between runs. The check
itself takes a few seconds.

### 2.4 Electrode range

A low electrode resistance is not metered as the packet charge assumes. Below
about VSTIM R / VREF (2.6 kOhm at a 3.3 V rail, with R the sense resistor),
S already stands above VREF when a path closes, so each packet lasts one loop
delay and holds the current times that delay. Somewhat above it, the packet
rate rises until the over-rate abort (more than 12 packets in one clock
period) stops a pulse whose packets are still correct. `make electrode-faults`
runs whole pulses at rail 1 into 1 to 10 kOhm with 100 nF at every corner and
judges each against the 10 kOhm electrode of its corner. A pulse counts as
metered when it completes without error and its charge per packet lies within
10 % of that electrode's. The record was made on the extracted core before the
toggle keepers and the bridge driver were added (commit ba287b1,
`doc/electrode_faults.txt`), and the range is listed below.

| Corner | Smallest metered | Largest not metered | Below the smallest metered |
|---|---|---|---|
| typical | 5 kOhm | 4 kOhm | 1 to 4 kOhm aborted by the over-rate check |
| slow_cold | 4 kOhm | 3 kOhm | 3 kOhm aborted; 2 kOhm completes with 5.2 pC a packet and 1 kOhm with 6.8 pC, without an abort |
| fast_hot | 6 kOhm | 5 kOhm | 1 to 5 kOhm aborted by the over-rate check |

The electrode must therefore be at least 6 kOhm in series with its
capacitance. The shorted electrode is aborted after 13 packets at slow_cold
and fast_hot, but at typical it gives exactly 12 packets a clock period, so the
over-rate check does not fire and the pulse completes with 8.7 pC a packet
(556 pC a phase). Detecting a comparator that is already high when its path
closes needs the judgement window of the planned packet servo (architecture
section 9) and is not built, so both cases stand in `signoff/pending`.

## 3. Pins

The macro pins are listed below. Digital inputs are 1.2 V and come from the
sequencer.

| Pin | Type | Description |
|---|---|---|
| VDD, VDDH, VSS | supply | 1.08 to 1.32 V core, 3.0 to 3.6 V switch supply, ground. VDD must be up before VDDH and VSTIM. |
| VSTIM | supply | stimulation rail, 1.0 V up to VDDH and never above it |
| E1, E2 | analog | electrode terminals |
| IREF | input | 10 uA reference current sunk by the macro while awake, near 0.5 V. In power-down the macro cuts it and lifts the pin to VDD, so that a reference mirrored from VDD delivers nothing. |
| VREF | input | comparator threshold, 0.3 V |
| PD | input | high puts the analog blocks to sleep |
| RUN | input | high lets the toggle meter, low resets both capacitors and selects path 1 |
| EN | input | closes the VSTIM switch |
| POL | input | 0 is cathodic (VSTIM to E2, E1 to RET), 1 is anodic |
| SHORT | input | connects E1 and E2 to VSS |
| PKT | output | one rising edge per swap |

## 4. Use

Two commands do all the set-up on a fresh machine. The first runs the main job,
the typical pulse, and writes its figures and `doc/pulse_typical.png`. The
second runs the tests and the sign-off.

```
make setup pulse
make setup test
```

`make setup` installs the Python packages of `requirements.txt` and stops if a
tool is missing. The project needs these tools on the machine: ngspice 45 with
XSPICE d_cosim and its `vlnggen` script, xschem, Verilator, Icarus Verilog,
Magic, KLayout, GNU make and g++, the IHP SG13G2 kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off command. `make test` runs the pytest tests
and then `signoff run` on every configuration in `signoff/`. The last line that
`signoff` prints is its verdict, and only a last line of `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failed item is on the list of open
items, `signoff/pending`, which the run prints.

To place the macro in a schematic of your own, add the project's `xschem/`
folder to xschem's library path and insert the symbol `flecam.sym`. Its pins
follow the pin table and the order of `.subckt flecam` in
`spice/flecam.spice`, and it netlists as an instance of that subcircuit. The
deck must then include `spice/flecam.spice` and the leaf netlists that
`make netlists` writes into `build/xschem/` (or the extracted core that
`signoff extract` writes), as the benches do:

```
xschem --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc \
       --tcl 'append XSCHEM_LIBRARY_PATH :/path/to/flecam/xschem' top.sch

* in the deck, beside the kit's model libraries
.include /path/to/flecam/build/xschem/comparator.spice
* ... one line for each leaf in build/xschem/
.include /path/to/flecam/spice/flecam.spice
```

The sequencer's default wake-up is 4 clocks (200 ns at 20 MHz), set from the
slowest measured wake-up of 6.80 ns (slow_cold, CI run of commit 7155431) with a wide margin.

Runs too long for CI are make targets whose output is kept in `doc/`:
`make -j 3 crossings` runs the loop, wake and standby benches at the crossing
corners of `benches/records.toml` (`doc/crossings.txt`), and `make long-pulse`
runs a 64-packet pulse from an electrode precharged to its voltage after 4095
packets (`doc/long_pulse.txt`). `make clock-phase` steps the electrode
resistance so that the terminal PKT edge lands at six phases of the clock
(`doc/clock_phase.txt`), `make power-up` brings VDDH and VSTIM up before VDD
(`doc/power_up.txt`), and `make electrode-faults` runs whole pulses into a
shorted electrode and into 1 to 10 kOhm at every corner, and prints the
electrode range (`doc/electrode_faults.txt`, decks in
`tests/cases/`).

## 5. Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, each drawn by hand and the one source of its cell |
| spice/ | metering core, macro and sequencer wrapper as hand-written SPICE |
| layout/ | one Magic Tcl script for each drawn leaf and for the core's top cell, and shared procedures |
| rtl/ | sequencer and its cosimulation top |
| benches/ | ngspice decks, and the configuration of the recorded runs |
| model/ | waveform measurement, stress check and plot scripts |
| tests/ | known-answer tests (own inputs in tests/cases/, planted faults in tests/faults/) |
| signoff/ | sign-off configurations, locked limits and open items |
| doc/ | design review, recorded runs and plots |

Netlists, layouts and the cosimulation library are built by make into `build/`.

## 6. Open items

Every row not met and every part of the specification not built yet is listed
in `signoff/pending`, which `make test` prints before the sign-off run. The
main open parts are the delivery sweep and the document of the error model,
a model of the current term that meets the precharged long-pulse check, the
injection at the phase edges of each polarity in the Monte Carlo, the comparator
noise estimate, the circuit fault that moves a figure of the model, the
electrodes below the metered range that are neither metered nor aborted
(section 2.4), the stress rows that the loop, pulse and clamp decks miss at
fast_hot, and the datasheet.
