#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# schematics.py    Cell tables and xschem drawing of the leaf cells
# ------------------------------------------------------------------------------
"""Writes xschem/NAME.sch for every leaf cell from the tables below. Each
device row reads like a netlist line: kind, name, pins (MOS: d g s b,
resistor and capacitor: plus minus), parameters, and after ';' the reason for
its size, which is drawn beside the device. Devices connect through net labels
placed on their pins.

    python3 xschem/schematics.py            write every .sch
    python3 xschem/schematics.py --check    exit 1 if a committed .sch differs
"""

import argparse
import dataclasses
import sys
from pathlib import Path

FOLDER = Path(__file__).resolve().parent

SYMBOLS = {
    "ln":  ("sg13g2_pr/sg13_lv_nmos.sym", "sg13_lv_nmos", ((20, -30), (-20, 0), (20, 30), (20, 0))),
    "lp":  ("sg13g2_pr/sg13_lv_pmos.sym", "sg13_lv_pmos", ((20, 30), (-20, 0), (20, -30), (20, 0))),
    "hn":  ("sg13g2_pr/sg13_hv_nmos.sym", "sg13_hv_nmos", ((20, -30), (-20, 0), (20, 30), (20, 0))),
    "hp":  ("sg13g2_pr/sg13_hv_pmos.sym", "sg13_hv_pmos", ((20, 30), (-20, 0), (20, -30), (20, 0))),
    "res": ("sg13g2_pr/rppd.sym",         "rppd",         ((0, -30), (0, 30))),
    "cap": ("sg13g2_pr/cap_cmim.sym",     "cap_cmim",     ((0, -30), (0, 30))),
}
PINS = {"in": "ipin.sym", "out": "opin.sym", "io": "iopin.sym"}


@dataclasses.dataclass
class Cell:
    title: str
    ports: str
    devices: str
    notes: list = dataclasses.field(default_factory=list)


CELLS = {}

CELLS["bias"] = Cell(
    "Reference current mirror with power-down",
    ports="iref:io pd:in ibias1:io ibias2:io vdd:io vss:io",
    devices="""
        lp   MPI   pdb     pd      vdd     vdd     w=0.5u     l=0.13u
        ln   MNI   pdb     pd      vss     vss     w=0.3u     l=0.13u
        ln   M0    iref    iref    vss     vss     w=2u       l=2u       ; 2/2: takes iref awake and asleep, pin near 0.5 V
        ln   M1    a1      iref    vss     vss     w=2u       l=2u       ; 1:1 mirror
        ln   M2    a2      iref    vss     vss     w=2u       l=2u       ; 1:1 mirror
        ln   MS1   ibias1  pdb     a1      vss     w=2u       l=0.5u     ; L 0.5: low leakage when cut
        ln   MS2   ibias2  pdb     a2      vss     w=2u       l=0.5u     ; L 0.5: low leakage when cut
    """)

CELLS["comparator"] = Cell(
    "Continuous-time comparator with regenerative load",
    ports="inp:in inm:in out:out ibias:io pd:in vdd:io vss:io",
    notes=["sleep holds d1, d2 and o2 low, which sets f high and out low"],
    devices="""
        lp   MPD   pdb     pd      vdd     vdd     w=0.5u     l=0.13u
        ln   MND   pdb     pd      vss     vss     w=0.3u     l=0.13u
        lp   MB    ibias   ibias   vdd     vdd     w=2u       l=0.5u     ; 2/0.5: takes the 10 uA reference
        lp   MBU   ibias   pdb     vdd     vdd     w=0.5u     l=0.13u    ; stops the mirror in sleep
        lp   MT    cs      ibias   vdd     vdd     w=16u      l=0.5u     ng=8 ; 8 x MB: 80 uA tail
        lp   M1    d1      inp     cs      cs      w=10u      l=0.5u     ng=2 ; 10/0.5 in two fingers: pair alone 1.4 mV sigma
        lp   M2    d2      inm     cs      cs      w=10u      l=0.5u     ng=2 ; 10/0.5 in two fingers: pair alone 1.4 mV sigma
        ln   M3    d1      d1      vss     vss     w=1u       l=0.25u    ; diode load
        ln   M4    d2      d2      vss     vss     w=1u       l=0.25u    ; diode load
        ln   M5    d1      d2      vss     vss     w=0.5u     l=0.25u    ; half of M3: gain 2, no hysteresis
        ln   M6    d2      d1      vss     vss     w=0.5u     l=0.25u    ; half of M4: gain 2, no hysteresis
        ln   MZ1   d1      pd      vss     vss     w=0.3u     l=0.13u
        ln   MZ2   d2      pd      vss     vss     w=0.3u     l=0.13u
        ln   M7    e       d2      vss     vss     w=1.2u     l=0.25u    ; 1.2 x M4: idle while inp is below inm
        ln   M8    o2      d1      vss     vss     w=1.2u     l=0.25u    ; 1.2 x M3
        lp   M9    e       e       vdd     vdd     w=1.5u     l=0.13u
        lp   M10   o2      e       vdd     vdd     w=1.5u     l=0.13u
        ln   MZO   o2      pd      vss     vss     w=0.3u     l=0.13u
        ln   MZOD  o2      pdb     o2      vss     w=0.15u    l=0.13u    ; dummy: takes up the charge MZO leaves on o2 at wake
        lp   M11   f       o2      vdd     vdd     w=0.75u    l=0.13u    ; half of M10: replica stage, trips at o2 = e
        ln   M12   f       d2      vss     vss     w=0.6u     l=0.25u    ; half of M7
        lp   MPO   out     f       vdd     vdd     w=1.5u     l=0.13u    ; 1.5/0.13: sharp rise into the toggle input and wire
        ln   MNO   out     f       vss     vss     w=0.4u     l=0.13u    ; 0.4/0.13: release edge only, light load on f
    """)

CELLS["clamp"] = Cell(
    "Overvoltage clamp for a unit-capacitor node",
    ports="node:io vss:io",
    devices="""
        hp   MD1   a       vss     node    node    w=0.5u     l=1u       ; detector stack, gates at vss
        hp   MD2   b       vss     a       node    w=0.5u     l=1u       ; three in series: onset near 1.4 V
        hp   MD3   x       vss     b       node    w=0.5u     l=1u
        res  RX    x       vss                     w=0.5e-6   l=1000e-6  body=vss ; about 460 kOhm: leakage below 1 nA at 0.35 V
        hn   MN2   y       x       vss     vss     w=1u       l=0.45u
        res  RY    node    y                       w=0.5e-6   l=200e-6   body=vss
        hp   MP3   g       y       node    node    w=4u       l=0.4u     ; pulls the clamp gate to node
        res  RG    g       vss                     w=0.5e-6   l=100e-6   body=vss
        hn   MM    node    g       vss     vss     w=40u      l=0.45u    ng=4 ; 40 um: about 3 mA at 1.5 V
    """)

CELLS["toggle"] = Cell(
    "Path-swap state latch and packet pulse",
    ports="cmp1:in cmp2:in run:in state:out stateb:out pkt:out vdd:io vss:io",
    notes=["state is set by cmp1 and cleared by cmp2 or by run low",
           "runb holds pkt low before state falls, so a run-low reset gives no pkt"],
    devices="""
        lp   MP1   runb    run     vdd     vdd     w=0.6u     l=0.13u    ; 0.6/0.13: runb, light load
        ln   MN1   runb    run     vss     vss     w=0.3u     l=0.13u
        ln   MN2   stateb  cmp1    set1    vss     w=1.5u     l=0.13u    ; 1.5/0.13: set stack, 0.2 ns at ss
        ln   MN3   set1    run     vss     vss     w=1.5u     l=0.13u
        ln   MN4   stateb  state   vss     vss     w=0.3u     l=0.13u    ; 0.3/0.13: hold only, low leakage
        lp   MP2   setp    cmp1    vdd     vdd     w=1u       l=0.13u    ; 1/0.13: stateb rise, off the loop path
        lp   MP3   setp    run     vdd     vdd     w=1u       l=0.13u
        lp   MP4   stateb  state   setp    vdd     w=1u       l=0.13u
        ln   MN5   state   cmp2    vss     vss     w=0.8u     l=0.13u    ; 0.8/0.13: reset by cmp2
        ln   MN6   state   runb    vss     vss     w=0.3u     l=0.13u    ; 0.3/0.13: run-low clear, slow is fine
        ln   MN7   state   stateb  vss     vss     w=0.3u     l=0.13u
        lp   MP5   rst1    runb    vdd     vdd     w=2.5u     l=0.13u    ; 2.5/0.13: stack of three, stateb at output
        lp   MP6   rst2    cmp2    rst1    vdd     w=2.5u     l=0.13u
        lp   MP7   state   stateb  rst2    vdd     w=2.5u     l=0.13u
        lp   MP8   drive   state   vdd     vdd     w=0.5u     l=0.13u    ; 0.5/0.13: drives the RC
        ln   MN8   drive   state   vss     vss     w=0.3u     l=0.13u
        res  R1    drive   rc                      w=0.5u     l=30u      body=vss ; rppd 0.5/30 um: pkt width 2.1 to 4 ns
        cap  C1    rc      vss                     w=10u      l=10u      ; 10 x 10 um: 0.15 pF
        lp   MP9   delay   rc      vdd     vdd     w=1u       l=0.5u     ; 1/0.5 over 0.15/0.5: mid-rail threshold, slow edge
        ln   MN9   delay   rc      vss     vss     w=0.15u    l=0.5u
        lp   MP10  delayb  delay   vdd     vdd     w=0.6u     l=0.13u    ; 0.6/0.13: delay complement
        ln   MN10  delayb  delay   vss     vss     w=0.3u     l=0.13u
        ln   MN11  equal   state   xn1     vss     w=0.5u     l=0.13u    ; 0.5/0.13: xnor of state and delay
        ln   MN12  xn1     delayb  vss     vss     w=0.5u     l=0.13u
        ln   MN13  equal   stateb  xn2     vss     w=0.5u     l=0.13u
        ln   MN14  xn2     delay   vss     vss     w=0.5u     l=0.13u
        lp   MP11  xp      state   vdd     vdd     w=0.8u     l=0.13u    ; 0.8/0.13: xnor pull-up
        lp   MP12  xp      delayb  vdd     vdd     w=0.8u     l=0.13u
        lp   MP13  equal   stateb  xp      vdd     w=0.8u     l=0.13u
        lp   MP14  equal   delay   xp      vdd     w=0.8u     l=0.13u
        ln   MN15  pkt     equal   vss     vss     w=0.5u     l=0.13u    ; 0.5/0.13: pkt held low while run is low
        ln   MN16  pkt     runb    vss     vss     w=0.5u     l=0.13u
        lp   MP15  pk1     runb    vdd     vdd     w=1u       l=0.13u    ; 1/0.13: drives the sequencer clock
        lp   MP16  pkt     equal   pk1     vdd     w=1u       l=0.13u
    """)

CELLS["level_shifter"] = Cell(
    "1.2 V to VDDH shifter, fast",
    ports="in:in out:out outb:out vdd:io vddh:io vss:io",
    devices="""
        lp   MP1   inb     in      vdd     vdd     w=2u       l=0.13u    ; 2/0.13: own input inverter
        ln   MN1   inb     in      vss     vss     w=1u       l=0.13u
        ln   MN2   x1      in      vss     vss     w=6u       l=0.13u    ng=2 ; 6/0.13: lv pull-down, full 1.08 V drive
        hn   MN3   a       vdd     x1      vss     w=10u      l=0.45u    ng=2 ; 10/0.45: cascode at vdd, x1 stays below 1.1 V
        ln   MN4   x2      inb     vss     vss     w=6u       l=0.13u    ng=2 ; mirror of MN2 and MN3
        hn   MN5   b       vdd     x2      vss     w=10u      l=0.45u    ng=2
        hp   MP2   a       b       vddh    vddh    w=0.6u     l=0.4u     ; 0.6/0.4: weak load, loses to the pull-down at ss
        hp   MP3   b       a       vddh    vddh    w=0.6u     l=0.4u
        hp   MP4   out     a       vddh    vddh    w=2u       l=0.4u     ; 2/0.4 over 1/0.45: output inverters
        hn   MN6   out     a       vss     vss     w=1u       l=0.45u
        hp   MP5   outb    b       vddh    vddh    w=2u       l=0.4u
        hn   MN7   outb    b       vss     vss     w=1u       l=0.45u
        hn   MN8   b       a       vss     vss     w=1u       l=0.45u    ; 1/0.45: b low while a is high, so out stays low while VDD is down
    """)

CELLS["level_shifter_en"] = Cell(
    "1.2 V to VDDH shifter, powers up low",
    ports="in:in out:out outb:out vdd:io vddh:io vss:io",
    devices="""
        lp   MP1   inb     in      vdd     vdd     w=1u       l=0.13u    ; 1/0.13: own input inverter
        ln   MN1   inb     in      vss     vss     w=0.5u     l=0.13u
        ln   MN2   x1      in      vss     vss     w=4u       l=0.13u    ; 4/0.13: lv pull-down, full 1.08 V drive
        hn   MN3   a       vdd     x1      vss     w=8u       l=0.45u    ng=2 ; 8/0.45: cascode at vdd, x1 stays below 1.1 V
        ln   MN4   x2      inb     vss     vss     w=4u       l=0.13u    ; mirror of MN2 and MN3
        hn   MN5   b       vdd     x2      vss     w=8u       l=0.45u    ng=2
        hp   MP2   a       b       vddh    vddh    w=0.5u     l=0.4u     ; 0.5/0.4: a side wins at power-up
        hp   MP3   b       a       vddh    vddh    w=0.3u     l=1u       ; 0.3/1: weak, b stays low at power-up
        hp   MP4   out     a       vddh    vddh    w=1u       l=0.4u     ; 1/0.4 over 0.5/0.45: output inverters
        hn   MN6   out     a       vss     vss     w=0.5u     l=0.45u
        hp   MP5   outb    b       vddh    vddh    w=1u       l=0.4u
        hn   MN7   outb    b       vss     vss     w=0.5u     l=0.45u
        hn   MN8   b       a       vss     vss     w=1u       l=0.45u    ; 1/0.45: pulls b low while a is high, so out powers up low
    """)

CELLS["bbm"] = Cell(
    "Break-before-make gating of ST and RS",
    ports="s:in sb:in r:in rb:in fst1:in fst2:in frs1:in frs2:in ost1:out ost2:out ors1:out ors2:out vddh:io vss:io",
    notes=["Each output closes its switch only after the driven gates",
           "of the conflicting switches have fallen below the hv NMOS threshold."],
    devices="""
        hn   MN1   ost1    fst2    vss     vss     w=2u       l=0.45u    ; ost1 = !(r (s + frs1) + fst2), 2/0.45
        hn   MN2   ost1    s       o1n     vss     w=1u       l=0.45u
        hn   MN3   ost1    frs1    o1n     vss     w=1u       l=0.45u
        hn   MN4   o1n     r       vss     vss     w=1u       l=0.45u
        hp   MP1   o1a     r       vddh    vddh    w=2u       l=0.4u     ; 2/0.4: pull-ups, fst2 at output
        hp   MP2   o1b     s       vddh    vddh    w=2u       l=0.4u
        hp   MP3   o1a     frs1    o1b     vddh    w=2u       l=0.4u
        hp   MP4   ost1    fst2    o1a     vddh    w=2u       l=0.4u
        hn   MN5   ost2    sb      vss     vss     w=1u       l=0.45u    ; ost2 = !(sb + rb + fst1 + frs2), 1/0.45
        hn   MN6   ost2    rb      vss     vss     w=1u       l=0.45u
        hn   MN7   ost2    fst1    vss     vss     w=2u       l=0.45u    ; 2/0.45: ost2 rises only below 0.15 V on fst1
        hn   MN8   ost2    frs2    vss     vss     w=2u       l=0.45u
        hp   MP5   o2a     rb      vddh    vddh    w=3u       l=0.4u
        hp   MP6   o2b     sb      o2a     vddh    w=3u       l=0.4u
        hp   MP7   o2c     frs2    o2b     vddh    w=3u       l=0.4u
        hp   MP8   ost2    fst1    o2c     vddh    w=3u       l=0.4u     ; 3/0.4: stack of four, late inputs at output
        hn   MN9   ors1    sb      r1n     vss     w=1u       l=0.45u    ; ors1 = !(r (sb + fst1)), 1/0.45
        hn   MN10  ors1    fst1    r1n     vss     w=1u       l=0.45u
        hn   MN11  r1n     r       vss     vss     w=1u       l=0.45u
        hp   MP9   ors1    r       vddh    vddh    w=2u       l=0.4u     ; 2/0.4: run low closes RS1 at once
        hp   MP10  r1a     sb      vddh    vddh    w=2u       l=0.4u
        hp   MP11  ors1    fst1    r1a     vddh    w=2u       l=0.4u
        hn   MN12  ors2    fst2    vss     vss     w=2u       l=0.45u    ; ors2 = !(s r + fst2), 2/0.45
        hn   MN13  ors2    s       r2n     vss     w=1u       l=0.45u
        hn   MN14  r2n     r       vss     vss     w=1u       l=0.45u
        hn   MN15  r2n     rb      vss     vss     w=0.5u     l=0.45u    ; 0.5/0.45: holds the stack node at VSS while run is low
        hp   MP12  r2a     s       vddh    vddh    w=2u       l=0.4u     ; 2/0.4: pull-ups, fst2 at output
        hp   MP13  r2a     r       vddh    vddh    w=2u       l=0.4u
        hp   MP14  ors2    fst2    r2a     vddh    w=2u       l=0.4u
    """)

CELLS["driver"] = Cell(
    "Tapered gate driver for hv switches",
    ports="in:in out:out outb:out vddh:io vss:io",
    devices="""
        hp   MP1   mid     in      vddh    vddh    w=3u       l=0.4u     ; 3/0.4 over 1.2/0.45: first stage
        hn   MN1   mid     in      vss     vss     w=1.2u     l=0.45u
        hp   MP2   out     mid     vddh    vddh    w=10u      l=0.4u     ng=2 ; 10/0.4 over 4/0.45: NMOS gate, taper 3.3
        hn   MN2   out     mid     vss     vss     w=4u       l=0.45u    ng=2
        hp   MP3   outb    out     vddh    vddh    w=3u       l=0.4u     ; 3/0.4 over 1.2/0.45: small PMOS gate
        hn   MN3   outb    out     vss     vss     w=1.2u     l=0.45u
    """)

CELLS["switch_bridge"] = Cell(
    "hv transmission gate for the bridge",
    ports="a:io b:io gn:in gp:in vddh:io vss:io",
    devices="""
        hn   MN1   a       gn      b       vss     w=20u      l=0.45u    ng=4 ; 20/0.45: 70 to 280 Ohm over 0 to 3 V at ss
        hp   MP1   a       gp      b       vddh    w=40u      l=0.4u     ng=8 ; 40/0.4: carries the upper rail
    """)

CELLS["switch_short"] = Cell(
    "hv transmission gate for SH1 and SH2",
    ports="a:io b:io gn:in gp:in vddh:io vss:io",
    devices="""
        hn   MN1   a       gn      b       vss     w=3u       l=0.45u    ; 3/0.45: 0.5 to 2 kOhm, small against the 10 kOhm electrode
        hp   MP1   a       gp      b       vddh    w=24u      l=0.4u     ng=4 ; 24/0.4: its gate overlap returns the charge MN1 leaves on a at opening
    """)

CELLS["switch_steer"] = Cell(
    "hv transmission gate for ST1 and ST2",
    ports="a:io b:io gn:in gp:in vddh:io vss:io",
    devices="""
        hn   MN1   a       gn      b       vss     w=10u      l=0.45u    ng=2 ; 10/0.45: 160 Ohm at 0.3 V, light gate
        hp   MP1   a       gp      b       vddh    w=1u       l=0.4u     ; 1/0.4: only for a clamped node
    """)

CELLS["switch_reset"] = Cell(
    "hv transmission gate for RS1 and RS2",
    ports="a:io b:io gn:in gp:in vddh:io vss:io",
    devices="""
        hn   MN1   a       gn      b       vss     w=16u      l=0.45u    ng=4 ; 16/0.45: 8 pF from 0.6 V to 0.5 mV in 5 ns at ff
        hp   MP1   a       gp      b       vddh    w=1u       l=0.4u     ; 1/0.4: token PMOS
    """)

CELLS["capacitor_array"] = Cell(
    "Two interleaved 8 pF unit capacitors",
    ports="c1:io c2:io vss:io",
    notes=["Instances are listed in placement order, four rows of eight,",
           "ABBA BAAB by row (A on c1, B on c2) for a common centroid.",
           "18.2 x 18.2 um, 0.5 pF each, 16 per side for 8.0 pF."],
    devices="""
        cap  CA1   c1      vss                     w=18.2u    l=18.2u
        cap  CB1   c2      vss                     w=18.2u    l=18.2u
        cap  CB2   c2      vss                     w=18.2u    l=18.2u
        cap  CA2   c1      vss                     w=18.2u    l=18.2u
        cap  CA3   c1      vss                     w=18.2u    l=18.2u
        cap  CB3   c2      vss                     w=18.2u    l=18.2u
        cap  CB4   c2      vss                     w=18.2u    l=18.2u
        cap  CA4   c1      vss                     w=18.2u    l=18.2u
        cap  CB5   c2      vss                     w=18.2u    l=18.2u
        cap  CA5   c1      vss                     w=18.2u    l=18.2u
        cap  CA6   c1      vss                     w=18.2u    l=18.2u
        cap  CB6   c2      vss                     w=18.2u    l=18.2u
        cap  CB7   c2      vss                     w=18.2u    l=18.2u
        cap  CA7   c1      vss                     w=18.2u    l=18.2u
        cap  CA8   c1      vss                     w=18.2u    l=18.2u
        cap  CB8   c2      vss                     w=18.2u    l=18.2u
        cap  CA9   c1      vss                     w=18.2u    l=18.2u
        cap  CB9   c2      vss                     w=18.2u    l=18.2u
        cap  CB10  c2      vss                     w=18.2u    l=18.2u
        cap  CA10  c1      vss                     w=18.2u    l=18.2u
        cap  CA11  c1      vss                     w=18.2u    l=18.2u
        cap  CB11  c2      vss                     w=18.2u    l=18.2u
        cap  CB12  c2      vss                     w=18.2u    l=18.2u
        cap  CA12  c1      vss                     w=18.2u    l=18.2u
        cap  CB13  c2      vss                     w=18.2u    l=18.2u
        cap  CA13  c1      vss                     w=18.2u    l=18.2u
        cap  CA14  c1      vss                     w=18.2u    l=18.2u
        cap  CB14  c2      vss                     w=18.2u    l=18.2u
        cap  CB15  c2      vss                     w=18.2u    l=18.2u
        cap  CA15  c1      vss                     w=18.2u    l=18.2u
        cap  CA16  c1      vss                     w=18.2u    l=18.2u
        cap  CB16  c2      vss                     w=18.2u    l=18.2u
    """)

# ------------------------------------------------------------------ drawing

def rows(cell):
    for line in cell.devices.strip().split("\n"):
        body, _, note = line.partition(";")
        words = body.split()
        kind, name = words[0], words[1]
        pins = [word for word in words[2:] if "=" not in word]
        parameters = dict(word.split("=", 1) for word in words[2:] if "=" in word)
        if kind not in SYMBOLS or len(pins) != len(SYMBOLS[kind][2]):
            raise ValueError(f"bad device row: {line.strip()}")
        yield kind, name, pins, parameters, note.strip()


def attributes(kind, name, parameters):
    model = SYMBOLS[kind][1]
    if kind == "cap":
        # The symbol's format has no mm_ok, and cap_cmim draws mismatch only with it.
        return (f"name={name} model={model} w={parameters['w']} l={parameters['l']} m=1 spiceprefix=X\n"
                f'format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"')
    if kind == "res":
        return (f"name={name} w={parameters['w']} l={parameters['l']} model={model} "
                f"body={parameters.get('body', 'vss')} spiceprefix=X b=0 m=1")
    return (f"name={name} l={parameters['l']} w={parameters['w']} ng={parameters.get('ng', 1)} "
            f"m=1 model={model} spiceprefix=X")


def drawing(name, cell):
    rule = "-" * 60
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{rule}\n{name}.sch    {cell.title}\n{rule}}} -420 -360 0 0 0.3 0.3 {{}}",
             "T {Drawn by schematics.py from its cell table} -420 -280 0 0 0.2 0.2 {}"]
    for index, note in enumerate(cell.notes):
        lines.append(f"T {{{note}}} -420 {-250 + 30 * index} 0 0 0.25 0.25 {{}}")
    ports = [word.split(":") for word in cell.ports.split()]
    for index, (net, direction) in enumerate(ports):
        lines.append(f"C {{{PINS[direction]}}} -360 {-160 + 40 * index} 0 0 {{name=p{index + 1} lab={net}}}")

    devices = list(rows(cell))
    columns = 8 if len(devices) > 24 else 6
    label = len(ports) + 1
    for index, (kind, device, pins, parameters, note) in enumerate(devices):
        x, y = 260 * (index % columns), 200 * (index // columns)
        symbol, _, offsets = SYMBOLS[kind]
        lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes(kind, device, parameters)}}}")
        for net, (dx, dy) in zip(pins, offsets):
            flip = 0 if dx < 0 else 1
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} lab={net}}}")
            label += 1
        if note:
            lines.append(f"T {{{note}}} {x + 30} {y - 70} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the leaf schematics")
    parser.add_argument("--check", action="store_true", help="compare with the files instead of writing them")
    arguments = parser.parse_args(argv)
    differ = []
    for name, cell in CELLS.items():
        path = FOLDER / f"{name}.sch"
        text = drawing(name, cell)
        if arguments.check:
            if not path.is_file() or path.read_text() != text:
                differ.append(path.name)
        else:
            path.write_text(text)
    if differ:
        print("differs from its cell table: " + " ".join(differ), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
