# qvco_core: both tanks, their banks and varactors, the coupling pairs and the tail.
# Run by the Makefile in build/layout as:
#   magic -dnull -noconsole -rcfile <kit magicrc> layout/qvco_core.tcl
# with build/layout/kit_cells.gds written first by layout/kit_cells.py.
# The I tank is drawn once in the cell qvco_half (x < 0) and placed twice, the Q copy mirrored about x = 0,
# so the two tanks differ only in the crossing of the coupling-gate wires at the centre.

drc off
snap internal
crashbackups stop
gds readonly true
gds rescale false
gds read kit_cells.gds

# grid and shapes

proc r {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [r $x1]um [r $y1]um [r $x2]um [r $y2]um
    paint $layer
}

proc place {cell x y {orient ""}} {
    box [r $x]um [r $y]um [r $x]um [r $y]um
    if {$orient eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
}

proc tag {name layer x1 y1 x2 y2} {
    box [r $x1]um [r $y1]um [r $x2]um [r $y2]um
    label $name c $layer
}

# vias: a cut area with a pad on each metal, the pads 0.05 past the cuts on every side
set metals {metal1 metal2 metal3 metal4 metal5}
set cuts {via1 via2 via3 via4}

proc stack {x y from to {size 0.3}} {
    global metals cuts
    set half [expr {$size / 2.0}]
    set pad [expr {$half + 0.05}]
    for {set level $from} {$level < $to} {incr level} {
        rect [lindex $metals [expr {$level - 1}]] [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        rect [lindex $metals $level] [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        rect [lindex $cuts [expr {$level - 1}]] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# TopVia1 from metal5 to TopMetal1
proc topvia {x y} {
    rect metal5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect metal6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# One diffusion island of fingers. gates holds the net of each gate, strips the net of each source or drain
# strip (one more than gates). Each strip rises in metal1 to a via on the metal2 bus row of its net (busy),
# each gate falls in poly to a contact on the metal1 bus row of its net (gatey). The caller draws the buses.
# Returns the x of the island's right edge.
proc island {kind x y w l gates strips busy gatey} {
    set pitch [expr {$l + 0.38}]
    set count [llength $gates]
    if {[llength $strips] != $count + 1} {
        error "island at $x $y: [llength $strips] strips for $count gates"
    }
    if {$kind eq "n"} {
        set diff ndiff
        set cont ndc
    } else {
        set diff pdiff
        set cont pdc
    }
    set right [expr {$x + $count * $pitch + 0.30}]
    rect $diff $x $y $right [expr {$y + $w}]

    for {set i 0} {$i <= $count} {incr i} {
        set xc [expr {$x + 0.15 + $i * $pitch}]
        set yb [dict get $busy [lindex $strips $i]]
        rect $cont [expr {$xc - 0.08}] [expr {$y + 0.07}] [expr {$xc + 0.08}] [expr {$y + $w - 0.07}]
        rect metal1 [expr {$xc - 0.08}] [expr {$y + 0.02}] [expr {$xc + 0.08}] $yb
        rect metal1 [expr {$xc - 0.15}] [expr {$yb - 0.15}] [expr {$xc + 0.15}] [expr {$yb + 0.15}]
        rect via1 [expr {$xc - 0.1}] [expr {$yb - 0.1}] [expr {$xc + 0.1}] [expr {$yb + 0.1}]
    }

    for {set j 0} {$j < $count} {incr j} {
        set x1 [expr {$x + 0.34 + $j * $pitch}]
        set xg [expr {$x1 + $l / 2.0}]
        set yg [dict get $gatey [lindex $gates $j]]
        set half [expr {max(0.15, $l / 2.0)}]
        rect poly $x1 [expr {$yg - 0.15}] [expr {$x1 + $l}] [expr {$y + $w + 0.18}]
        rect poly [expr {$xg - $half}] [expr {$yg - 0.15}] [expr {$xg + $half}] [expr {$yg + 0.15}]
        rect pc [expr {$xg - 0.08}] [expr {$yg - 0.08}] [expr {$xg + 0.08}] [expr {$yg + 0.08}]
    }
    return $right
}

# island width for a finger count
proc span {count l} {
    return [expr {$count * ($l + 0.38) + 0.30}]
}

# rows of buses: gate rows below the diffusion, strip rows above
proc gate_rows {y nets} {
    set rows {}
    set k 0
    foreach net $nets {
        dict set rows $net [expr {$y - 0.6 - 0.6 * $k}]
        incr k
    }
    return $rows
}

proc bus_rows {top nets} {
    set rows {}
    set k 0
    foreach net $nets {
        dict set rows $net [expr {$top + 0.6 + 0.8 * $k}]
        incr k
    }
    return $rows
}

proc gate_bus {y x1 x2} {
    rect metal1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc strip_bus {y x1 x2} {
    rect metal2 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}

# substrate tie along a row, metal1 on vss
proc tap {x1 x2 y} {
    rect psd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect psc [expr {$x1 + 0.1}] [expr {$y - 0.08}] [expr {$x2 - 0.1}] [expr {$y + 0.08}]
    rect metal1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# ---------------------------------------------------------------- half: the I tank
# x from X_OUT to 0; the rows end at ROW_END, leaving the inner column for the coupling-gate crossing

set X_OUT -62.0
set ROW_X -58.0
set ROW_END -6.2
set X_A_STRAP -5.6
set X_B_STRAP -4.8
set SHIELD -4.0
set N_STRAP -3.2
set P_STRAP -2.4
set VSS_RAIL -61.2
set SLOT 1.2
set STRAP_NETS {tail s_p s_n p n}

load qvco_half -silent

# vss rail on the outer edge in metal1, fed by the row taps, so the bias rails in metal2 can pass over it
proc tap_row {y} {
    global X_OUT ROW_END
    tap [expr {$X_OUT + 0.2}] $ROW_END $y
}

# strap columns: x of every strap of a net
proc strap_columns {net} {
    global ROW_X ROW_END SLOT STRAP_NETS
    set index [lsearch $STRAP_NETS $net]
    set columns {}
    for {set x [expr {$ROW_X + 0.6 + $index * $SLOT}]} {$x < $ROW_END - 0.6} {set x [expr {$x + $SLOT * [llength $STRAP_NETS]}]} {
        lappend columns $x
    }
    return $columns
}

proc strap {net y1 y2} {
    foreach x [strap_columns $net] {
        rect metal3 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    }
}

# via2 from a metal2 bus to every strap of its net
proc strap_to_bus {net y} {
    foreach x [strap_columns $net] {
        stack $x $y 2 3
    }
}

# via1 and via2 from a metal1 gate bus to every strap of its net
proc strap_to_gate {net y} {
    foreach x [strap_columns $net] {
        stack $x $y 1 3
    }
}

set y 0.0
set HALF_BOTTOM $y
tap_row [expr {$y + 0.5}]

# coupling pairs: M5 (gate X_A, drain s_p) and M6 (gate X_B, drain s_n) share the tail as source. Each device
# is 16 units of four fingers, each unit its own diffusion island and so its own instance in the extraction,
# in two rows of 16 islands, ABBA ... in the first and BAAB ... in the second, so the pair is common-centroid
set W_CPL 9.375
set L_CPL 0.13
set UNIT_GAP 0.8
set coupling_rows {}
foreach first {A B} {
    set gy [expr {$y + 2.0}]
    set dy [expr {$gy + 1.2}]
    set gates [gate_rows $dy {X_A X_B}]
    set buses [bus_rows [expr {$dy + $W_CPL}] {tail s_p s_n}]
    set second [expr {$first eq "A" ? "B" : "A"}]
    set x $ROW_X
    for {set unit 0} {$unit < 16} {incr unit} {
        set kind [expr {($unit % 4 == 0 || $unit % 4 == 3) ? $first : $second}]
        set drain [expr {$kind eq "A" ? "s_p" : "s_n"}]
        set x [island n $x $dy $W_CPL $L_CPL [lrepeat 4 X_$kind] [list tail $drain tail $drain tail] $buses $gates]
        set x [expr {$x + $UNIT_GAP}]
    }
    gate_bus [dict get $gates X_A] [expr {$ROW_X - 0.1}] [expr {$X_A_STRAP + 0.2}]
    gate_bus [dict get $gates X_B] [expr {$ROW_X - 0.1}] [expr {$X_B_STRAP + 0.2}]
    stack $X_A_STRAP [dict get $gates X_A] 1 3
    stack $X_B_STRAP [dict get $gates X_B] 1 3
    foreach net {tail s_p s_n} {
        strip_bus [dict get $buses $net] [expr {$ROW_X - 0.1}] [expr {$ROW_END - 0.3}]
        strap_to_bus $net [dict get $buses $net]
    }
    lappend coupling_rows $gates $buses
    set y [expr {[dict get $buses s_n] + 0.25}]
    tap_row [expr {$y + 0.7}]
    set y [expr {$y + 1.0}]
}

# switch pair: M1 (drain p, gate n, source s_p) and M2 (drain n, gate p, source s_n), 40 fingers each
# as four units of ten, a diffusion island each, ABBA ABBA
set W_SW 3.0
set L_SW 0.13
set dy [expr {$y + 2.0}]
set sw_gates [gate_rows $dy {n p}]
set sw_buses [bus_rows [expr {$dy + $W_SW}] {s_p s_n p n}]
set x $ROW_X
for {set k 0} {$k < 8} {incr k} {
    set kind [expr {($k % 4 == 0 || $k % 4 == 3) ? "A" : "B"}]
    if {$kind eq "A"} {
        set x [island n $x $dy $W_SW $L_SW [lrepeat 10 n] [concat [lrepeat 5 s_p p] s_p] $sw_buses $sw_gates]
    } else {
        set x [island n $x $dy $W_SW $L_SW [lrepeat 10 p] [concat [lrepeat 5 s_n n] s_n] $sw_buses $sw_gates]
    }
    set x [expr {$x + $UNIT_GAP}]
}
gate_bus [dict get $sw_gates n] [expr {$ROW_X - 0.1}] [expr {$N_STRAP + 0.2}]
gate_bus [dict get $sw_gates p] [expr {$ROW_X - 0.1}] [expr {$P_STRAP + 0.2}]
stack $N_STRAP [dict get $sw_gates n] 1 3
stack $P_STRAP [dict get $sw_gates p] 1 3
strap_to_gate n [dict get $sw_gates n]
strap_to_gate p [dict get $sw_gates p]
foreach net {s_p s_n} {
    strip_bus [dict get $sw_buses $net] [expr {$ROW_X - 0.1}] [expr {$ROW_END - 0.3}]
    strap_to_bus $net [dict get $sw_buses $net]
}
strip_bus [dict get $sw_buses n] [expr {$ROW_X - 0.1}] [expr {$N_STRAP + 0.25}]
strip_bus [dict get $sw_buses p] [expr {$ROW_X - 0.1}] [expr {$P_STRAP + 0.25}]
strap_to_bus n [dict get $sw_buses n]
strap_to_bus p [dict get $sw_buses p]
stack $N_STRAP [dict get $sw_buses n] 2 3
stack $P_STRAP [dict get $sw_buses p] 2 3

# straps between the rows
lassign $coupling_rows c1_gates c1_buses c2_gates c2_buses
strap tail $HALF_BOTTOM [expr {[dict get $c2_buses tail] + 0.25}]
strap s_p [expr {[dict get $c1_buses s_p] - 0.25}] [expr {[dict get $sw_buses s_p] + 0.25}]
strap s_n [expr {[dict get $c1_buses s_n] - 0.25}] [expr {[dict get $sw_buses s_n] + 0.25}]

# neutralising MIMs over the coupling rows, X_A to s_n over the first and X_B to s_p over the second: each
# cancels most of a coupling device's gate-drain capacitance, through which the other tank drives this tank's
# source node. The lower plate drops to the gate bus, the upper plate to the source bus, at columns that the
# p and n straps leave free in the coupling rows
set NEUT_X -20.0
set NEUT_GATE_X -17.8
set NEUT_SOURCE_X -16.6
foreach {gates buses gate source} [list $c1_gates $c1_buses X_A s_n $c2_gates $c2_buses X_B s_p] {
    set base [expr {[dict get $gates X_A] + 3.4}]
    place cap_neut $NEUT_X $base
    set yg [dict get $gates $gate]
    set ys [dict get $buses $source]
    stack $NEUT_GATE_X $yg 1 5
    rect metal5 [expr {$NEUT_GATE_X - 0.5}] [expr {$yg - 0.2}] [expr {$NEUT_GATE_X + 0.5}] [expr {$base - 0.5}]
    stack $NEUT_SOURCE_X $ys 2 5
    topvia $NEUT_SOURCE_X $ys
    rect metal6 [expr {$NEUT_SOURCE_X - 1.0}] [expr {$base + 1.0}] [expr {$NEUT_SOURCE_X + 1.0}] [expr {$ys + 1.0}]
}

# tank buses in metal5 above the switch rows, fed by the p and n straps
set y [expr {[dict get $sw_buses n] + 0.25}]
# the two buses are kept 3.5 um apart, since their coupling loads the tank twice
set M5_P [expr {$y + 1.5}]
set M5_N [expr {$y + 6.5}]
rect metal5 [expr {$ROW_X - 0.1}] [expr {$M5_P - 0.75}] [expr {$P_STRAP + 0.5}] [expr {$M5_P + 0.75}]
rect metal5 [expr {$ROW_X - 0.1}] [expr {$M5_N - 0.75}] [expr {$P_STRAP + 0.5}] [expr {$M5_N + 0.75}]
strap p [expr {[dict get $sw_gates p] - 0.25}] [expr {$M5_P + 0.25}]
strap n [expr {[dict get $sw_gates n] - 0.25}] [expr {$M5_N + 0.25}]
foreach x [strap_columns p] { stack $x $M5_P 3 5 }
foreach x [strap_columns n] { stack $x $M5_N 3 5 }

# inner column: the crossing straps run from the coupling gates up to the tank buses
set c1_low [dict get $c1_gates X_B]
rect metal3 [expr {$X_A_STRAP - 0.25}] [expr {$c1_low - 1.0}] [expr {$X_A_STRAP + 0.25}] [expr {[dict get $c2_gates X_A] + 0.25}]
rect metal3 [expr {$X_B_STRAP - 0.25}] [expr {$c1_low - 1.0}] [expr {$X_B_STRAP + 0.25}] [expr {[dict get $c2_gates X_B] + 0.25}]
rect metal3 [expr {$N_STRAP - 0.25}] [expr {$c1_low - 1.0}] [expr {$N_STRAP + 0.25}] [expr {$M5_N + 0.25}]
rect metal3 [expr {$P_STRAP - 0.25}] [expr {$c1_low - 1.0}] [expr {$P_STRAP + 0.25}] [expr {$M5_P + 0.25}]
stack $N_STRAP $M5_N 3 5
stack $P_STRAP $M5_P 3 5
set CROSS_LOW [expr {$c1_low - 1.0}]


# bank and varactor lines: one metal4 line a capacitor's lower plate, from its switch or varactor up through
# its bias resistor to the capacitor; bank lines at the bank capacitors' centres, p to the left of n
set BANK_LINES {b3p -55.0 b2p -49.0 b1p -43.0 b0p -37.0 b0n -31.0 b1n -25.0 b2n -19.0 b3n -13.0}
set VAR_LINES {ga_p -52.0 gb_p -46.0 gb_n -16.0 ga_n -10.0}
set LINES [dict merge $BANK_LINES $VAR_LINES]

# bank switches: bit k has 2^(k+1) fingers of 3.92 um between its p and n lower plates
set y [expr {$M5_N + 0.75 + 0.9}]
tap_row $y
set y [expr {$y + 0.6}]
set W_BANK 3.92
set dy [expr {$y + 2.0}]
set bank_gates [gate_rows $dy {g}]
set bank_nets {b3p b3n b2p b2n b1p b1n b0p b0n}
set bank_buses [bus_rows [expr {$dy + $W_BANK}] $bank_nets]
# each bit's gate rises in metal3 at a column between the lines
set bank_x {3 -47.0 -40.0 2 -36.0 -34.0 1 -29.2 -28.0 0 -22.66 -22.0}
set bank_centres {}
foreach {bit x column} $bank_x {
    set count [expr {2 << $bit}]
    set gates [lrepeat $count g]
    set strips {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend strips [expr {$i % 2 ? "b${bit}n" : "b${bit}p"}]
    }
    set right [island n $x $dy $W_BANK 0.13 $gates $strips $bank_buses $bank_gates]
    dict set bank_centres $bit $column
    gate_bus [dict get $bank_gates g] [expr {$x - 0.1}] [expr {$right + 0.1}]
    stack $column [dict get $bank_gates g] 1 3
    foreach net [list b${bit}p b${bit}n] {
        set line [dict get $LINES $net]
        set yb [dict get $bank_buses $net]
        strip_bus $yb [expr {min($x, $line) - 0.3}] [expr {max($right, $line) + 0.3}]
        stack $line $yb 2 4
    }
}
set bank_top [expr {[dict get $bank_buses b0n] + 0.25}]
set BANK_GATE_Y [dict get $bank_gates g]

# isolated p-well around an active box: nBuLay, and an n-well ring over its edge with an n-tap and metal1
# ring; returns where the ring's tie to vdd starts. The p-well's area and perimeter are kept for its
# junction to the nBuLay, which the extraction lacks.
proc isolation {x1 y1 x2 y2} {
    global wells
    set inner [list [expr {$x1 - 0.6}] [expr {$y1 - 1.0}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]]
    lassign $inner a b c d
    lappend wells [expr {($c - $a) * ($d - $b)}] [expr {2.0 * ($c - $a + $d - $b)}]
    rect dnwell [expr {$a - 0.7}] [expr {$b - 0.7}] [expr {$c + 0.7}] [expr {$d + 0.7}]
    foreach {layer from to} {nwell 0.0 1.65 nsd 0.85 1.35 metal1 0.95 1.25} {
        rect $layer [expr {$a - $to}] [expr {$b - $to}] [expr {$c + $to}] [expr {$b - $from}]
        rect $layer [expr {$a - $to}] [expr {$d + $from}] [expr {$c + $to}] [expr {$d + $to}]
        rect $layer [expr {$a - $to}] [expr {$b - $from}] [expr {$a - $from}] [expr {$d + $from}]
        rect $layer [expr {$c + $from}] [expr {$b - $from}] [expr {$c + $to}] [expr {$d + $from}]
    }
    rect nsc [expr {$a - 1.18}] [expr {$b - 1.18}] [expr {$c + 1.18}] [expr {$b - 1.02}]
    rect nsc [expr {$a - 1.18}] [expr {$d + 1.02}] [expr {$c + 1.18}] [expr {$d + 1.18}]
    rect nsc [expr {$a - 1.18}] [expr {$b - 0.6}] [expr {$a - 1.02}] [expr {$d + 0.6}]
    rect nsc [expr {$c + 1.02}] [expr {$b - 0.6}] [expr {$c + 1.18}] [expr {$d + 0.6}]
    return [list [expr {$a + 1.0}] [expr {$d + 1.1}]]
}

# varactors: two sections a tank node, gates AC-coupled, drains and sources on vtune. The upper sections
# (ga) sit each in its own isolated p-well, bulk on vtune through a p-tap row over the fingers, so that
# their gates, which swing about vdd, see vdd less vtune across the oxide and not vdd.
set y [expr {$bank_top + 0.8}]
tap_row $y
set y [expr {$y + 0.6}]
set W_VAR 4.32
set L_VAR 0.25
set dy [expr {$y + 2.6}]
set var_gates [gate_rows $dy {g}]
set var_buses [bus_rows [expr {$dy + $W_VAR + 0.8}] {vtune}]
set well_ties {}
set wells {}
set var_list {ga_p -58.0 14 gb_p -44.3 12 gb_n -24.0 12 ga_n -12.5 14}
foreach {net x count} $var_list {
    set right [island n $x $dy $W_VAR $L_VAR [lrepeat $count g] [lrepeat [expr {$count + 1}] vtune] $var_buses $var_gates]
    set line [dict get $LINES $net]
    gate_bus [dict get $var_gates g] [expr {min($x, $line) - 0.1}] [expr {max($right, $line) + 0.1}]
    stack $line [dict get $var_gates g] 1 4
    if {[string match ga_* $net]} {
        set tap_y [expr {$dy + $W_VAR + 0.7}]
        tap $x $right $tap_y
        lappend well_ties {*}[isolation $x $dy $right [expr {$tap_y + 0.25}]]
    }
}
set VTUNE_Y [dict get $var_buses vtune]
strip_bus $VTUNE_Y [expr {$ROW_X - 0.1}] 0.0

# bias rails in metal2, across the half to the centre line, where the mirrored half continues them
set y [expr {$VTUNE_Y + 2.4}]
tap_row $y
set RAILS {vdd vlow b0_b b1_b b2_b b3_b b0 b1 b2 b3}
set rail_y [bus_rows [expr {$y + 0.2}] $RAILS]
foreach net $RAILS {
    strip_bus [dict get $rail_y $net] [expr {$X_OUT + 1.5}] 0.0
}

# the n-well rings up to vdd in metal2
foreach {tie_x tie_y} $well_ties {
    stack $tie_x $tie_y 1 2
    rect metal2 [expr {$tie_x - 0.25}] $tie_y [expr {$tie_x + 0.25}] [dict get $rail_y vdd]
}

# bank gates up to their rails in metal3
foreach bit {0 1 2 3} {
    set x [dict get $bank_centres $bit]
    rect metal3 [expr {$x - 0.25}] [expr {$BANK_GATE_Y - 0.25}] [expr {$x + 0.25}] [expr {[dict get $rail_y b$bit] + 0.25}]
    stack $x [dict get $rail_y b$bit] 2 3
}

# bias resistors, each on its line: the lower end to its rail in metal1, the upper end to the line
set RES_BOTTOM [expr {[dict get $rail_y b3] + 0.25 + 1.5}]
set resistors {ga_p res_7p63 7.63 vdd ga_n res_7p63 7.63 vdd gb_p res_9p26 9.26 vlow gb_n res_9p26 9.26 vlow}
foreach bit {0 1 2 3} {
    lappend resistors b${bit}p res_38 38.0 b${bit}_b b${bit}n res_38 38.0 b${bit}_b
}
foreach {net cell length rail} $resistors {
    set line [dict get $LINES $net]
    place $cell [expr {$line - 0.25}] $RES_BOTTOM
    set low [expr {$RES_BOTTOM - 0.28}]
    set high [expr {$RES_BOTTOM + $length + 0.28}]
    set yr [dict get $rail_y $rail]
    rect metal1 [expr {$line - 0.15}] [expr {$yr - 0.15}] [expr {$line + 0.15}] $low
    stack $line $yr 1 2
    stack $line $high 1 4
}
set res_top [expr {$RES_BOTTOM + 38.0 + 0.61}]

# capacitors: rows A (21.61 um) and B (19.43 um) hold the varactor sections, row C the bank; each lower plate
# (metal5) has a tab down to a via onto its line, in the gap below its row
set cap_rows {
    A {ga_p cap_21p61 -57.6 21.61 ga_n cap_21p61 -25.6 21.61}
    B {gb_p cap_19p43 -56.0 19.43 gb_n cap_19p43 -24.0 19.43}
    C {}
}
foreach {net line} $BANK_LINES {
    set bit [string index $net 1]
    set length [dict get {0 4.97 1 8.73 2 17.15 3 33.97} $bit]
    dict lappend cap_rows C $net cap_bit$bit [expr {$line - 1.875}] $length
}
set y [expr {$res_top + 1.0}]
set line_top {}
foreach row {A B C} {
    set base [expr {$y + 2.0}]
    set height 0.0
    foreach {net cell x length} [dict get $cap_rows $row] {
        place $cell $x $base
        set line [dict get $LINES $net]
        rect metal5 [expr {$line - 0.5}] [expr {$base - 1.6}] [expr {$line + 0.5}] [expr {$base - 0.5}]
        stack $line [expr {$base - 1.1}] 4 5
        dict set line_top $net [expr {$base - 1.1}]
        set height [expr {max($height, $length)}]
    }
    dict set cap_base $row $base
    set y [expr {$base + $height + 0.6}]
}
set CAP_TOP $y

# the lines themselves
foreach {net line} $LINES {
    if {[dict exists $BANK_LINES $net]} {
        set low [dict get $bank_buses $net]
    } else {
        set low [dict get $var_gates g]
    }
    rect metal4 [expr {$line - 0.25}] [expr {$low - 0.25}] [expr {$line + 0.25}] [expr {[dict get $line_top $net] + 0.25}]
}

# tank nodes: a TopMetal1 sheet over each side's capacitors, with two straps down onto the metal5 bus
set CAP_LOW [expr {[dict get $cap_base A] - 0.3}]
set P_SHEET {-58.4 -34.6}
set N_SHEET {-32.9 -3.2}
rect metal6 [lindex $P_SHEET 0] $CAP_LOW [lindex $P_SHEET 1] $CAP_TOP
rect metal6 [lindex $N_SHEET 0] $CAP_LOW [lindex $N_SHEET 1] $CAP_TOP
foreach {x bus} [list -56.0 $M5_P -38.0 $M5_P -28.0 $M5_N -6.0 $M5_N] {
    rect metal6 [expr {$x - 1.0}] [expr {$bus - 1.0}] [expr {$x + 1.0}] $CAP_LOW
    topvia $x $bus
}
set HALF_TOP $CAP_TOP
rect metal1 [expr {$VSS_RAIL - 0.4}] $HALF_BOTTOM [expr {$VSS_RAIL + 0.4}] $HALF_TOP

save qvco_half

# ---------------------------------------------------------------- top: both tanks, tail, crossing, bias

load qvco_core -silent
place qvco_half 0 0
place qvco_half 0 0 h

proc both {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# tail: M9, 240 fingers of 2 um at 0.5 um, in two rows of 120 across both tanks, vss and tail strips alternating
set W_TAIL 2.0
set L_TAIL 0.5
set tail_width [span 120 $L_TAIL]
set tail_x [expr {-$tail_width / 2.0}]
set y -3.0
set tail_buses {}
set tail_gates {}
foreach row {0 1} {
    set bus_top $y
    set tail_rows [bus_rows 0 {tail vss}]
    set height [expr {[dict get $tail_rows vss] + 0.25}]
    set dy [expr {$y - $height - $W_TAIL}]
    set buses [bus_rows [expr {$dy + $W_TAIL}] {tail vss}]
    set gates [gate_rows $dy {nbias}]
    set strips {vss}
    for {set k 0} {$k < 120} {incr k} {
        lappend strips [expr {$k % 2 ? "vss" : "tail"}]
    }
    island n $tail_x $dy $W_TAIL $L_TAIL [lrepeat 120 nbias] $strips $buses $gates
    strip_bus [dict get $buses tail] [expr {$tail_x - 0.1}] [expr {-$tail_x + 0.1}]
    strip_bus [dict get $buses vss] [expr {$VSS_RAIL - 0.4}] [expr {-$VSS_RAIL + 0.4}]
    foreach x [list $VSS_RAIL [expr {-$VSS_RAIL}]] { stack $x [dict get $buses vss] 1 2 }
    gate_bus [dict get $gates nbias] [expr {$tail_x - 0.1}] [expr {-$tail_x + 0.1}]
    lappend tail_buses [dict get $buses tail]
    if {$row == 0} {
        set TAIL_VSS [dict get $buses vss]
    }
    lappend tail_gates [dict get $gates nbias]
    set NBIAS_Y [dict get $gates nbias]
    set y [expr {$NBIAS_Y - 0.15 - 0.8}]
    tap [expr {$VSS_RAIL - 0.4}] [expr {-$VSS_RAIL + 0.4}] $y
    set y [expr {$y - 0.8}]
}
set TOP_BOTTOM [expr {$y - 0.5}]
both metal1 [expr {$VSS_RAIL - 0.4}] $TOP_BOTTOM [expr {$VSS_RAIL + 0.4}] 0.0

# tail straps continue down from both tanks onto the two tail buses
foreach x [strap_columns tail] {
    both metal3 [expr {$x - 0.25}] [expr {[lindex $tail_buses 1] - 0.25}] [expr {$x + 0.25}] 0.0
    foreach yb $tail_buses {
        stack $x $yb 2 3
        stack [expr {-$x}] $yb 2 3
    }
}

# coupling-gate crossing below the tanks: each coupling gate takes the other tank's node, i_n and i_p
# swapping sides on the way to Q. The I tank's lines cross in metal4 above the Q tank's in metal2, neither
# over the other, and each column stops at its own line, so that only four crossing points face the other tank
foreach {y from to layer} [list \
        -0.5 $N_STRAP [expr {-$X_A_STRAP}] metal4 \
        -1.1 $P_STRAP [expr {-$X_B_STRAP}] metal4 \
        -1.8 $X_A_STRAP [expr {-$P_STRAP}] metal2 \
        -2.4 $X_B_STRAP [expr {-$N_STRAP}] metal2] {
    rect $layer [expr {min($from, $to) - 0.15}] [expr {$y - 0.15}] [expr {max($from, $to) + 0.15}] [expr {$y + 0.15}]
    foreach x [list $from $to] {
        rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$CROSS_LOW + 0.25}]
        if {$layer eq "metal2"} {
            stack $x $y 2 3
        } else {
            stack $x $y 3 4
        }
    }
}

# grounded metal3 shield in each half between the coupling-gate columns and the tank's own columns, from the
# upper tail row's vss bus to the top of the coupling rows
set shield_top [expr {[dict get $c2_gates X_A] + 0.5}]
both metal3 [expr {$SHIELD - 0.25}] [expr {$TAIL_VSS - 0.25}] [expr {$SHIELD + 0.25}] $shield_top
stack $SHIELD $TAIL_VSS 2 3
stack [expr {-$SHIELD}] $TAIL_VSS 2 3

# the two n sheets face each other across the centre: a grounded TopMetal1 strip between them, on a metal5
# spine from the same vss bus, clear of the centre tap's piece
rect metal5 -0.5 [expr {$TAIL_VSS - 0.25}] 0.5 [expr {$CAP_LOW + 1.5}]
stack 0.0 $TAIL_VSS 2 5
rect metal6 -1.0 $CAP_LOW 1.0 [expr {$CAP_TOP - 5.7}]
topvia 0.0 [expr {$CAP_LOW + 1.0}]

# both rows of the tail gate joined at the left
set x [expr {$tail_x - 0.8}]
lassign $tail_gates gate_high gate_low
foreach yg [list $gate_low $gate_high] {
    gate_bus $yg [expr {$x - 0.2}] $tail_x
    stack $x $yg 1 3
}
rect metal3 [expr {$x - 0.25}] [expr {$gate_low - 0.25}] [expr {$x + 0.25}] [expr {$gate_high + 0.25}]

# ---------------------------------------------------------------- bias of the banks and the varactors
# left of the I tank: the 0.65 VDD ladder for the second varactor sections, the 0.5 VDD supply of the
# bank inverters, their two decoupling capacitors and the four inverters

set RES_Y 2.0
set RES_X0 -64.5
set RES_PITCH 2.0
# ladder: nine 129 um pieces in series from vvar (top of piece 0) to vss (foot of piece 8). Piece 2 is two
# stacked pieces, 63.81 um above the vlow tap and 62.69 um below it, which puts vlow at 6.5 / 9 of vvar
# and leaves room for the gap between them.
set pieces {}
for {set i 0} {$i < 11} {incr i} {
    lappend pieces [expr {$RES_X0 - $RES_PITCH * $i}]
}
proc piece_x {i} {
    global pieces
    return [expr {[lindex $pieces $i] + 0.25}]
}
for {set i 0} {$i < 9} {incr i} {
    if {$i != 2} {
        place res_129 [lindex $pieces $i] $RES_Y
    }
}
place res_62p69 [lindex $pieces 2] $RES_Y
place res_63p81 [lindex $pieces 2] [expr {$RES_Y + 129.0 - 63.81}]
set VLOW_LOW [expr {$RES_Y + 62.69 + 0.28}]
set VLOW_HIGH [expr {$RES_Y + 129.0 - 63.81 - 0.28}]
place res_155 [lindex $pieces 9] $RES_Y
place res_155 [lindex $pieces 10] $RES_Y
set foot [expr {$RES_Y - 0.28}]
set head_129 [expr {$RES_Y + 129.0 + 0.28}]
set head_155 [expr {$RES_Y + 155.0 + 0.28}]
proc jumper {a b y} {
    rect metal1 [expr {[piece_x $a] - 0.15}] [expr {$y - 0.15}] [expr {[piece_x $b] + 0.15}] [expr {$y + 0.15}]
}
for {set i 0} {$i < 8} {incr i} {
    jumper $i [expr {$i + 1}] [expr {$i % 2 ? $head_129 : $foot}]
}
# vbank divider: piece 9 from vdd (head) to vbank (foot), piece 10 from vbank (foot) to vss (head)
jumper 9 10 $foot

# rails continue left over the bias pieces
set BLOCK_X -108.0
foreach net $RAILS {
    strip_bus [dict get $rail_y $net] $BLOCK_X [expr {$X_OUT + 1.6}]
}

proc rise {x y1 y2} {
    rect metal3 [expr {$x - 0.25}] [expr {min($y1, $y2) - 0.25}] [expr {$x + 0.25}] [expr {max($y1, $y2) + 0.25}]
}

# vlow: the joint inside piece 2, across to its rise, up to its rail and on to its capacitor
set VLOW_X [expr {([piece_x 2] + [piece_x 3]) / 2.0}]
set VLOW_Y [expr {($VLOW_LOW + $VLOW_HIGH) / 2.0}]
set C21_Y 100.0
rect metal1 [expr {[piece_x 2] - 0.15}] [expr {$VLOW_LOW - 0.15}] [expr {[piece_x 2] + 0.15}] [expr {$VLOW_HIGH + 0.15}]
rect metal1 $VLOW_X [expr {$VLOW_Y - 0.15}] [piece_x 2] [expr {$VLOW_Y + 0.15}]
stack $VLOW_X $VLOW_Y 1 3
stack $VLOW_X [dict get $rail_y vlow] 2 3
rise $VLOW_X $VLOW_Y [expr {$C21_Y - 2.0}]

# vdd: the head of piece 9 down to its rail
set VDD_X [piece_x 9]
stack $VDD_X $head_155 1 3
stack $VDD_X [dict get $rail_y vdd] 2 3
rise $VDD_X [dict get $rail_y vdd] $head_155

# vss: the foot of piece 8 and the head of piece 10, in metal2 to the rail
set VSS_LOW [expr {$foot - 1.4}]
rect metal1 [expr {[piece_x 8] - 0.15}] $VSS_LOW [expr {[piece_x 8] + 0.15}] $foot
stack [piece_x 8] $VSS_LOW 1 2
strip_bus $VSS_LOW [expr {[piece_x 8] - 0.3}] [expr {$VSS_RAIL + 0.3}]
stack $VSS_RAIL $VSS_LOW 1 2
set VSS_HIGH [expr {$head_155 + 1.4}]
rect metal1 [expr {[piece_x 10] - 0.15}] $head_155 [expr {[piece_x 10] + 0.15}] $VSS_HIGH
stack [piece_x 10] $VSS_HIGH 1 2
strip_bus $VSS_HIGH [expr {[piece_x 10] - 0.3}] [expr {$VSS_RAIL + 0.3}]
stack $VSS_RAIL $VSS_HIGH 1 2
rect metal1 [expr {$VSS_RAIL - 0.4}] 0.0 [expr {$VSS_RAIL + 0.4}] [expr {$VSS_HIGH + 0.4}]

# vvar: the head of piece 0
set VVAR_X [piece_x 0]
stack $VVAR_X $head_129 1 3

# vbank: the foot of pieces 9 and 10, up the left edge to the inverters and its capacitor
set VBANK_X [expr {([piece_x 9] + [piece_x 10]) / 2.0}]
set C26_Y 135.0
stack $VBANK_X $foot 1 3
rise $VBANK_X $foot [expr {$C26_Y - 2.0}]

# decoupling: C21 (vlow) and C26 (vbank) over the pieces, lower plates to the vss rail
foreach {cell x y top_x} [list cap_20 -84.0 $C21_Y $VLOW_X cap_10 -84.0 $C26_Y $VBANK_X] {
    place $cell $x $y
    set size [expr {$cell eq "cap_20" ? 20.0 : 10.0}]
    # lower plate tab to the rail
    rect metal5 [expr {$x + $size}] [expr {$y + 1.0}] [expr {$VSS_RAIL + 0.5}] [expr {$y + 2.0}]
    stack $VSS_RAIL [expr {$y + 1.5}] 1 5
    # upper plate down to its node
    rect metal6 [expr {$top_x - 1.0}] [expr {$y - 3.0}] [expr {$top_x + 1.0}] [expr {$y + 2.0}]
    topvia $top_x [expr {$y - 2.0}]
    stack $top_x [expr {$y - 2.0}] 3 5
}

# bank inverters, one a bit, stacked below the rails: nmos to vss, pmos to vbank, in and out rising in metal3
# to their rails on the left
set VSS_SPINE -90.5
set VBANK_SPINE -89.5
set inverter_low 0.0
foreach bit {0 1 2 3} {
    set yk [expr {[dict get $rail_y vdd] - 5.0 - 6.0 * $bit}]
    set buses [dict create out [expr {$yk + 1.6}] vss [expr {$yk + 2.4}] vbank [expr {$yk + 3.2}]]
    set gates [dict create in [expr {$yk - 0.6}]]
    island n -99.0 $yk 0.5 0.13 {in} {vss out} $buses $gates
    island p -95.5 $yk 1.0 0.13 {in} {vbank out} $buses $gates
    rect nwell -96.4 [expr {$yk - 0.4}] -92.0 [expr {$yk + 1.6}]
    rect nsd -93.6 [expr {$yk + 0.1}] -92.6 [expr {$yk + 1.1}]
    rect nsc -93.3 [expr {$yk + 0.4}] -92.9 [expr {$yk + 0.8}]
    rect metal1 -93.4 [expr {$yk + 0.3}] -92.8 [expr {$yk + 0.9}]
    stack -93.1 [expr {$yk + 0.6}] 1 2
    rect metal2 -93.3 [expr {$yk + 0.4}] [expr {$VBANK_SPINE + 0.2}] [expr {$yk + 0.8}]

    set x_in [expr {-101.0 - 2.0 * $bit}]
    set x_out [expr {-102.0 - 2.0 * $bit}]
    gate_bus [dict get $gates in] [expr {$x_in - 0.2}] -94.5
    stack $x_in [dict get $gates in] 1 3
    rise $x_in [dict get $gates in] [dict get $rail_y b$bit]
    stack $x_in [dict get $rail_y b$bit] 2 3
    strip_bus [dict get $buses out] [expr {$x_out - 0.3}] -94.4
    stack $x_out [dict get $buses out] 2 3
    rise $x_out [dict get $buses out] [dict get $rail_y b${bit}_b]
    stack $x_out [dict get $rail_y b${bit}_b] 2 3

    strip_bus [dict get $buses vss] -99.1 [expr {$VSS_SPINE + 0.2}]
    stack $VSS_SPINE [dict get $buses vss] 1 2
    strip_bus [dict get $buses vbank] -95.6 [expr {$VBANK_SPINE + 0.25}]
    tap -99.5 [expr {$VSS_SPINE + 0.2}] [expr {$yk - 1.5}]
    set inverter_low [expr {$yk - 1.5}]
}
set inverter_high [expr {[dict get $rail_y vdd] - 5.0 + 3.2}]

# spines: vss in metal1 down to the vss line at the foot of the ladder, vbank in metal2 across to its rise
rect metal1 [expr {$VSS_SPINE - 0.2}] [expr {$VSS_LOW - 0.2}] [expr {$VSS_SPINE + 0.2}] [expr {$inverter_high - 0.8}]
strip_bus $VSS_LOW [expr {$VSS_SPINE - 0.2}] [expr {[piece_x 8] + 0.3}]
stack $VSS_SPINE $VSS_LOW 1 2
set vbank_join [expr {$inverter_low - 2.0}]
rect metal2 [expr {$VBANK_SPINE - 0.25}] [expr {$vbank_join - 0.25}] [expr {$VBANK_SPINE + 0.25}] [expr {$inverter_high + 0.25}]
strip_bus $vbank_join [expr {$VBANK_SPINE - 0.25}] [expr {$VBANK_X + 0.3}]
stack $VBANK_X $vbank_join 2 3

# ---------------------------------------------------------------- ports, on metal in the top cell

set sheet_y [expr {$CAP_TOP - 1.0}]
foreach {name x} {i_p -46.5 i_n -18.0 q_p 46.5 q_n 18.0} {
    tag $name metal6 [expr {$x - 0.5}] $sheet_y [expr {$x + 0.5}] $CAP_TOP
}
# the coils' centre tap passes through the block on its own piece of TopMetal1
rect metal6 -1.0 [expr {$CAP_TOP - 4.0}] 1.0 $CAP_TOP
tag ctap metal6 -0.5 [expr {$CAP_TOP - 1.0}] 0.5 $CAP_TOP
tag vtune metal2 -0.5 [expr {$VTUNE_Y - 0.25}] 0.5 [expr {$VTUNE_Y + 0.25}]
foreach net {vdd b0 b1 b2 b3} {
    set yr [dict get $rail_y $net]
    tag $net metal2 $BLOCK_X [expr {$yr - 0.25}] [expr {$BLOCK_X + 0.5}] [expr {$yr + 0.25}]
}
tag vss metal1 [expr {$VSS_RAIL - 0.4}] 10.0 [expr {$VSS_RAIL + 0.4}] 11.0
tag nbias metal1 [expr {$tail_x - 1.0}] [expr {$NBIAS_Y - 0.15}] [expr {$tail_x - 0.5}] [expr {$NBIAS_Y + 0.15}]
tag vvar metal3 [expr {$VVAR_X - 0.2}] [expr {$head_129 - 0.2}] [expr {$VVAR_X + 0.2}] [expr {$head_129 + 0.2}]

# inner nets, named as in the schematic so that benches can probe them in the extraction
foreach {name x y layer} [list \
        tail [expr {$tail_x + 1.0}] [lindex $tail_buses 0] metal2 \
        si_p [expr {$ROW_X + 1.0}] [dict get $c1_buses s_p] metal2 \
        si_n [expr {$ROW_X + 1.0}] [dict get $c1_buses s_n] metal2 \
        sq_p [expr {-$ROW_X - 1.0}] [dict get $c1_buses s_p] metal2 \
        sq_n [expr {-$ROW_X - 1.0}] [dict get $c1_buses s_n] metal2 \
        vlow [expr {$BLOCK_X + 1.0}] [dict get $rail_y vlow] metal2 \
        vbank $VBANK_SPINE [expr {$inverter_high - 1.0}] metal2 \
        vmid_ladder [expr {([piece_x 5] + [piece_x 6]) / 2.0}] $head_129 metal1] {
    tag $name $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
foreach bit {0 1 2 3} {
    set yr [dict get $rail_y b${bit}_b]
    tag b${bit}_b metal2 [expr {$BLOCK_X + 0.9}] [expr {$yr - 0.1}] [expr {$BLOCK_X + 1.1}] [expr {$yr + 0.1}]
}
set line_y [expr {$RES_BOTTOM - 0.6}]
foreach {net i_name q_name} {ga_p ga_ip ga_qp ga_n ga_in ga_qn gb_p gb_ip gb_qp gb_n gb_in gb_qn
        b0p bi0_p bq0_p b0n bi0_n bq0_n b1p bi1_p bq1_p b1n bi1_n bq1_n
        b2p bi2_p bq2_p b2n bi2_n bq2_n b3p bi3_p bq3_p b3n bi3_n bq3_n} {
    set x [dict get $LINES $net]
    tag $i_name metal4 [expr {$x - 0.1}] [expr {$line_y - 0.1}] [expr {$x + 0.1}] [expr {$line_y + 0.1}]
    tag $q_name metal4 [expr {-$x - 0.1}] [expr {$line_y - 0.1}] [expr {-$x + 0.1}] [expr {$line_y + 0.1}]
}

save qvco_core
select top cell
gds write qvco_core.gds

# the isolated p-wells of both tanks, as isolated net, ring net, area (um2) and perimeter (um)
set listing [open qvco_core_wells.txt w]
foreach copy {i q} {
    foreach {area perimeter} $wells {
        puts $listing [format "vtune vdd %.4f %.4f" $area $perimeter]
    }
}
close $listing
quit -noprompt
