#-------------------------------------------------------------------------------
# comparator.tcl    Comparator with regenerative load, placement
#-------------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]
layout::start comparator

set nmos sg13g2::sg13_lv_nmos
set pmos sg13g2::sg13_lv_pmos

#------------------------------------------------------------------ input pair
# M1 and M2 share one diffusion as A B B A (strips d1 cs d2 cs d1), with a
# shorted dummy at each end, in an n-well of their own tied to cs.
layout::place $pmos dl   0.0  4.0 {w 5 l 0.5 nf 1}
layout::place $pmos pair 2.3  4.0 {w 5 l 0.5 nf 4}
layout::place $pmos dr   7.24 4.0 {w 5 l 0.5 nf 1}
layout::paint nwell         -0.5  3.5   9.54 11.7
layout::paint nsubdiff       0.0  10.2  9.04 11.2
layout::paint nsubdiffcont   0.2  10.4  8.84 11.0

#------------------------------------------------------------------ tail and bias
layout::place $pmos mt   0.0  14.5 {w 2 l 0.5 nf 10}
layout::place $pmos mb  10.5  14.5 {w 2 l 0.5 nf 1}
layout::place $pmos mbu 12.8  14.5 {w 0.5 l 0.13 nf 1}
layout::place $pmos mpd 14.6  14.5 {w 0.5 l 0.13 nf 1}

#------------------------------------------------------------------ second stage, pull-ups
layout::place $pmos m9  16.4  14.5 {w 1.5 l 0.13 nf 1}
layout::place $pmos m10 18.3  14.5 {w 1.5 l 0.13 nf 1}
layout::place $pmos m11 20.2  14.5 {w 0.75 l 0.13 nf 1}
layout::place $pmos mpo 22.0  14.5 {w 1.5 l 0.13 nf 1}
layout::paint nwell         -0.5  14.0  23.6  19.5
layout::paint nsubdiff       0.0  18.0  23.1  19.0
layout::paint nsubdiffcont   0.2  18.2  22.9  18.8

#------------------------------------------------------------------ loads
# Mirror-symmetric about the pair's centre line: M3 M5 | M6 M4.
layout::place $nmos m3   0.0  -1.0 {w 2 l 0.5 nf 1}
layout::place $nmos m5   1.7  -1.0 {w 1 l 0.5 nf 1}
layout::place $nmos m6   6.4  -1.0 {w 1 l 0.5 nf 1}
layout::place $nmos m4   8.1  -1.0 {w 2 l 0.5 nf 1}
layout::place $nmos mz1  3.4  -1.0 {w 0.3 l 0.13 nf 1}
layout::place $nmos mz2  4.9  -1.0 {w 0.3 l 0.13 nf 1}
layout::place $nmos mz1d 3.4   0.9 {w 0.3 l 0.13 nf 1}
layout::place $nmos mz2d 4.9   0.9 {w 0.3 l 0.13 nf 1}

#------------------------------------------------------------------ second stage, pull-downs
layout::place $nmos m7   11.0 -1.0 {w 2.4 l 0.5 nf 1}
layout::place $nmos m8   12.9 -1.0 {w 2.4 l 0.5 nf 1}
layout::place $nmos m12  14.8 -1.0 {w 1.2 l 0.5 nf 1}
layout::place $nmos mzo  16.7 -1.0 {w 0.3 l 0.13 nf 1}
layout::place $nmos mzod 18.2 -1.0 {w 0.15 l 0.13 nf 1}
layout::place $nmos mnd  19.7 -1.0 {w 0.3 l 0.13 nf 1}
layout::place $nmos mno  21.2 -1.0 {w 0.4 l 0.13 nf 1}

#------------------------------------------------------------------ substrate tie
layout::paint metal1        -0.5  -3.0  23.6  -2.0
layout::paint psubdiff       0.0  -2.9  23.1  -2.1
layout::paint psubdiffcont   0.2  -2.7  22.9  -2.3

#------------------------------------------------------------------ ports
layout::pin metal1 -0.5 -3.0  0.5 -2.0 vss 7
layout::paint metal1 -0.5 18.2 23.6 18.8
layout::pin metal1 -0.5 18.2  0.5 18.8 vdd 6

layout::finish
