# tuning_bank layout

# RF path sizes
# The RF path sweep may change these three. Change the schematic to match,
# since LVS compares the sizes. Units below 2.2 um leave no room for the
# switches of bits 0 and 1 under their column, and the script stops.
set unit 2.2            ;# unit MIM side, um
set finger 3.3          ;# switch width a unit, one finger each, um
set c1_side 4.85        ;# C1 side, um

# Floorplan spacing
set plate 0.2           ;# metal3 around a MIM
set same_gap 0.84       ;# MIM to MIM on one plate (capm.2a)
set other_gap 1.54      ;# MIM to MIM on separate plates (capm.11 plus the plate)
set drain_width 0.33    ;# drain between two gates, one contact column
set source_width 0.7    ;# source between two gates, two contact columns

# Resistance in the RF current's path, at unit 2.2 and finger 3.3
# Sheets from the kit's Magic tech file: metal5 0.029, metal4 and metal3
# 0.047, metal2 and metal1 0.125 ohm a square. Cuts: licon to diffusion 185,
# mcon 9.3, via1 4.5, via2 3.41, via3 on the MIM 4.5, via4 0.38 ohm.
#
# | Segment                          | Drawn                          | Squares or cuts    | Ohm   |
# |----------------------------------|--------------------------------|--------------------|-------|
# | rfrec pin to array               | metal5, 2.0 long, 12.7 wide    | 0.16 sq            | 0.005 |
# | rfrec over the array             | metal5, 26.3 long, 12.7 wide   | 2.1 sq, fed along  | 0.020 |
# | metal5 to metal4                 | via4 between rows              | 32 cuts            | 0.012 |
# | metal4 to the 31 top plates      | via3, 16 a unit                | 496 cuts           | 0.009 |
# | ground bar to the vss pin        | metal2 to metal5, 30.5 by 3.15 | 9.7 sq, fed along  | 0.050 |
# | ground bar layers                | via2, via3, via4               | 532, 525, 30 cuts  | 0.020 |
# | Feed and return, whole bank      |                                |                    | 0.12  |
# | Drain stripe, one a finger pair  | licon, mcon, via1, via2, metal | 9, 9, 4, 4 cuts    | 24.2  |
# | Source stripe, one a finger pair | licon, mcon, via1, metal2      | 18, 9, 4 cuts, 4 sq| 13.3  |
# | Bit 4, 16 fingers                | 8 drain, 10 source stripes     |                    | 4.4   |
# | Bit 0, 1 finger                  | 1 drain, 2 source stripes      |                    | 30.9  |
#
# Feed and return hold 0.12 ohm against 0.5 (review S2). The switch contacts
# are not feed: they add to each switch's on resistance and lower the bit Q.
# One extraction with resistance gave 6.0 ohm for bit 4 and 32.7 for bit 0
# (from the Q with and without it), and 0.05 ohm on rfrec.

# Array blocks
# Bit, columns and unit rows, west to east. Bits 4 and 3 share the array's
# centre, bit 4 at both ends and bit 3 in the middle. Bit 0 takes the top
# row of the bit 1 column.
set blocks {{4 2 {0 1 2 3}} {2 1 {0 1 2 3}} {3 2 {0 1 2 3}} {1 1 {0 1}} {4 2 {0 1 2 3}}}
set bit0_row 3

source layout/drawing.tcl
proc tap {type contact x y} {
    rect $type $x $y [expr {$x + 0.41}] [expr {$y + 0.41}]
    rect $contact [expr {$x + 0.12}] [expr {$y + 0.12}] [expr {$x + 0.29}] [expr {$y + 0.29}]
    rect li [expr {$x + 0.04}] [expr {$y + 0.12}] [expr {$x + 0.37}] [expr {$y + 0.29}]
    rect mcon [expr {$x + 0.12}] [expr {$y + 0.12}] [expr {$x + 0.29}] [expr {$y + 0.29}]
}
# One small transistor: source at x, gate at x + 0.33, drain at x + 0.48,
# further fingers every 0.48 um
proc device {diff contact x y width {fingers 1}} {
    rect $diff $x $y [expr {$x + 0.33 + 0.48 * $fingers}] [expr {$y + $width}]
    for {set i 0} {$i <= $fingers} {incr i} {
        set sx [expr {$x + 0.48 * $i}]
        rect $contact [expr {$sx + 0.08}] [expr {$y + 0.06}] [expr {$sx + 0.25}] [expr {$y + $width - 0.06}]
    }
}

drc off
cellname rename (UNNAMED) tuning_bank
load tuning_bank

# Floorplan, south to north
# Drivers, gate straps and ground, switches, clamps, array, bus, C1
set driver_top 5.4
set strap_bottom [expr {$driver_top + 0.3}]
set switch_y [expr {$strap_bottom + 2.5}]
set switch_top [expr {$switch_y + $finger}]
set switch_mid [expr {$switch_y + $finger / 2.0}]
set bias_y [expr {$switch_top + 0.44}]
set array_y [expr {$switch_top + 3.4}]
set row_pitch [expr {$unit + $same_gap}]
set array_top [expr {$array_y + 3 * $row_pitch + $unit}]
set bus_y [expr {$array_top + 1.6}]
set west 11.0

set x $west
set block_x {}
foreach block $blocks {
    lassign $block bit columns rows
    set x2 [expr {$x + $columns * $unit + ($columns - 1) * $same_gap}]
    lappend block_x [list $x $x2]
    set x [expr {$x2 + $other_gap}]
}
set array_east [expr {$x - $other_gap}]
set cell_east [expr {$array_east + 3.0}]
set mixed [lsearch -index 0 $blocks 1]
lassign [lindex $block_x $mixed] mixed_x1 mixed_x2

# Switch places
# Each switch is centred under its block. In the mixed column bit 1 sits west
# and bit 0 east, with the drain of bit 0 just east of the bit 1 plate.
proc switch_width {fingers} {
    global source_width drain_width
    set sources [expr {$fingers / 2 + 1}]
    return [expr {$sources * $source_width + ($fingers + 1 - $sources) * $drain_width + $fingers * 0.15}]
}
set switches {}
foreach block $blocks span $block_x {
    lassign $block bit columns rows
    lassign $span x1 x2
    set fingers [expr {$columns * [llength $rows]}]
    set width [switch_width $fingers]
    if {$bit == 1} {
        set bit0_xl [expr {$x2 + 0.44 + $drain_width / 2.0 - [switch_width 1]}]
        lappend switches [list 0 1 [expr {round($bit0_xl * 100) / 100.0}]]
        set xl [expr {$bit0_xl - 0.3 - $width}]
    } else {
        set xl [expr {($x1 + $x2 - $width) / 2.0}]
    }
    lappend switches [list $bit $fingers [expr {round($xl * 100) / 100.0}]]
}

# Switch spacing guard
set edges {}
foreach switch $switches {
    lassign $switch bit fingers xl
    lappend edges [list $xl [expr {$xl + [switch_width $fingers]}]]
}
set edges [lsort -real -index 0 $edges]
foreach left [lrange $edges 0 end-1] right [lrange $edges 1 end] {
    if {[lindex $right 0] - [lindex $left 1] < 0.27} {
        puts "tuning_bank: switches closer than 0.27 um (difftap.3) at unit $unit; no layout written"
        quit -noprompt
    }
}

# MIM units
foreach block $blocks span $block_x {
    lassign $block bit columns rows
    lassign $span x1 x2
    set top [expr {$array_y + [lindex $rows end] * $row_pitch + $unit}]
    set plate_top [expr {$bit == 4 ? $bus_y + 0.3 : $top + $plate}]
    rect m3 [expr {$x1 - $plate}] [expr {$array_y - $plate}] [expr {$x2 + $plate}] $plate_top
    set reach [expr {$bit == 1 ? $x2 - 0.5 : $x2 + $plate}]
    rect m3 [expr {$x1 - $plate}] [expr {$switch_mid + 0.25}] $reach $array_y
    tag bottom$bit m3 [expr {$x1 - $plate}] [expr {$switch_mid + 0.25}] [expr {$x1 + 0.3}] [expr {$switch_mid + 0.6}]
    if {$bit == 1} {lappend rows $bit0_row}

    # Top plate vias, clear of the MIM contacts
    for {set c 0} {$c < $columns} {incr c} {
        set cx [expr {$x1 + $c * ($unit + $same_gap)}]
        set mx [expr {$cx + $unit / 2.0}]
        foreach r $rows {
            set cy [expr {$array_y + $r * $row_pitch}]
            rect mimcap $cx $cy [expr {$cx + $unit}] [expr {$cy + $unit}]
            rect mimcc [expr {$cx + 0.2}] [expr {$cy + 0.2}] [expr {$cx + $unit - 0.2}] [expr {$cy + $unit - 0.2}]
        }
        set north [expr {$array_y + [lindex $rows end] * $row_pitch + $unit + 1.05}]
        rect m4 [expr {$cx + 0.195}] [expr {$array_y + 0.195}] [expr {$cx + $unit - 0.195}] $north
        for {set r 1} {$r <= [lindex $rows end] + 1} {incr r} {
            set gy [expr {$array_y + $r * $row_pitch - $same_gap / 2.0}]
            rect via4 [expr {$mx - 0.59}] [expr {$gy - 0.59}] [expr {$mx + 0.59}] [expr {$gy + 0.59}]
        }
    }
}
rect m5 [expr {$west - $plate}] [expr {$array_y - $plate}] $cell_east [expr {$array_top + 1.2}]

# Bit 4 halves joined
rect m3 [expr {$west - $plate}] $bus_y [expr {$array_east + $plate}] [expr {$bus_y + 0.3}]

# Bit 0 plate and drop
# Bit 0 is an island above bit 1 and drops east of the bit 1 plate on metal2.
set b0_y [expr {$array_y + $bit0_row * $row_pitch}]
set drop [expr {$mixed_x2 + 0.44}]
rect m3 [expr {$mixed_x1 - $plate}] [expr {$b0_y - $plate}] [expr {$mixed_x2 + $plate}] [expr {$b0_y + $unit + $plate}]
tag bottom0 m3 [expr {$mixed_x1 - $plate}] [expr {$b0_y - $plate}] [expr {$mixed_x1 + 0.3}] [expr {$b0_y + 0.2}]
rect m3 [expr {$mixed_x2 - 0.5}] [expr {$b0_y - 0.8}] [expr {$mixed_x2 + $plate}] $b0_y
rect m2 [expr {$mixed_x2 - 0.2}] [expr {$b0_y - 0.745}] [expr {$drop + 0.14}] [expr {$b0_y - 0.375}]
rect via2 [expr {$mixed_x2 - 0.2}] [expr {$b0_y - 0.7}] [expr {$mixed_x2 + 0.08}] [expr {$b0_y - 0.42}]
rect m2 [expr {$drop - 0.14}] [expr {$switch_mid + 0.25}] [expr {$drop + 0.14}] [expr {$b0_y - 0.375}]

# Switches
# One finger a unit, sources outermost; drains strap up, sources down.
foreach switch $switches {
    lassign $switch bit fingers xl
    set width [switch_width $fingers]
    set xr [expr {$xl + $width}]
    rect ndiff $xl $switch_y $xr $switch_top
    set x $xl
    set gates {}
    for {set i 0} {$i <= $fingers} {incr i} {
        set drain [expr {$i % 2}]
        set w [expr {$drain ? $drain_width : $source_width}]
        set c [expr {$x + $w / 2.0}]
        # Source and drain contacts
        # Sources get two contact columns, since a contact is 185 ohm; this added
        # 1.3 fF at rfrec with every bit off. Drains keep one column for their capacitance.
        set half [expr {$drain ? 0.085 : 0.255}]
        rect ndiffc [expr {$c - $half}] [expr {$switch_y + 0.06}] [expr {$c + $half}] [expr {$switch_top - 0.06}]
        rect li [expr {$c - $half - 0.03}] [expr {$switch_y - 0.02}] [expr {$c + $half + 0.03}] [expr {$switch_top + 0.02}]
        rect mcon [expr {$c - 0.085}] [expr {$switch_y + 0.1}] [expr {$c + 0.085}] [expr {$switch_top - 0.1}]
        rect m1 [expr {$c - 0.13}] [expr {$switch_y + 0.04}] [expr {$c + 0.13}] [expr {$switch_top - 0.04}]
        if {$drain} {
            rect via1 [expr {$c - 0.13}] [expr {$switch_mid + 0.3}] [expr {$c + 0.13}] [expr {$switch_top - 0.07}]
            rect m2 [expr {$c - 0.14}] [expr {$switch_mid + 0.25}] [expr {$c + 0.14}] [expr {$switch_top + 0.6}]
            if {$bit != 0} {
                rect via2 [expr {$c - 0.14}] [expr {$switch_mid + 0.3}] [expr {$c + 0.14}] [expr {$switch_top + 0.5}]
            }
        } else {
            rect via1 [expr {$c - 0.13}] [expr {$switch_y + 0.07}] [expr {$c + 0.13}] [expr {$switch_mid - 0.3}]
            rect m2 [expr {$c - 0.13}] [expr {$switch_y - 0.4}] [expr {$c + 0.13}] [expr {$switch_mid - 0.25}]
        }
        set x [expr {$x + $w}]
        if {$i < $fingers} {
            rect poly $x [expr {$switch_y - 0.47}] [expr {$x + 0.15}] [expr {$switch_top + 0.13}]
            lappend gates $x
            set x [expr {$x + 0.15}]
        }
    }

    # Gate strap
    set pad [expr {([lindex $gates 0] + [lindex $gates end] + 0.15) / 2.0 - 0.165}]
    rect poly [lindex $gates 0] [expr {$switch_y - 0.47}] [expr {[lindex $gates end] + 0.15}] [expr {$switch_y - 0.1}]
    rect poly $pad [expr {$switch_y - 0.47}] [expr {$pad + 0.33}] [expr {$switch_y - 0.1}]
    rect pc [expr {$pad + 0.08}] [expr {$switch_y - 0.37}] [expr {$pad + 0.25}] [expr {$switch_y - 0.2}]
    rect li $pad [expr {$switch_y - 0.37}] [expr {$pad + 0.33}] [expr {$switch_y - 0.2}]
    lappend gate_pads($bit) [expr {$pad + 0.165}]
    lappend switch_edges [list $xl $xr]
}

# Ground bar, metal2 to metal5
set ground_west [expr {$west - 1.2}]
set ground_top [expr {$switch_y - 0.25}]
foreach layer {m2 m3 m4 m5} {
    rect $layer $ground_west [expr {$driver_top - 0.6}] $cell_east $ground_top
}
rect via2 [expr {$ground_west + 0.1}] [expr {$driver_top - 0.5}] [expr {$cell_east - 0.1}] [expr {$ground_top - 0.1}]
rect via3 [expr {$ground_west + 0.1}] [expr {$driver_top - 0.5}] [expr {$cell_east - 0.1}] [expr {$ground_top - 0.1}]
for {set x [expr {$ground_west + 0.2}]} {$x + 1.18 < $cell_east - 0.2} {set x [expr {$x + 2.0}]} {
    for {set y [expr {$driver_top - 0.45}]} {$y + 1.18 < $ground_top - 0.1} {set y [expr {$y + 1.6}]} {
        rect via4 $x $y [expr {$x + 1.18}] [expr {$y + 1.18}]
    }
}

# Switch substrate ties
set switch_edges [lsort -real -index 0 $switch_edges]
set ties [list [expr {[lindex $switch_edges 0 0] - 0.7}]]
foreach left [lrange $switch_edges 0 end-1] right [lrange $switch_edges 1 end] {
    if {[lindex $right 0] - [lindex $left 1] > 1.0} {
        lappend ties [expr {([lindex $left 1] + [lindex $right 0]) / 2.0 - 0.2}]
    }
}
lappend ties [expr {[lindex $switch_edges end 1] + 0.3}]
foreach tx $ties {
    set tx [expr {round($tx * 100) / 100.0}]
    rect psubdiff $tx $switch_y [expr {$tx + 0.4}] $switch_top
    rect psc [expr {$tx + 0.115}] [expr {$switch_y + 0.12}] [expr {$tx + 0.285}] [expr {$switch_top - 0.12}]
    rect li [expr {$tx + 0.085}] [expr {$switch_y - 0.02}] [expr {$tx + 0.315}] [expr {$switch_top + 0.02}]
    rect mcon [expr {$tx + 0.115}] [expr {$switch_y + 0.1}] [expr {$tx + 0.285}] [expr {$switch_top - 0.1}]
    rect m1 [expr {$tx + 0.07}] [expr {$switch_y + 0.04}] [expr {$tx + 0.33}] [expr {$switch_top - 0.04}]
    rect via1 [expr {$tx + 0.07}] [expr {$switch_y + 0.07}] [expr {$tx + 0.33}] [expr {$switch_mid - 0.3}]
    rect m2 [expr {$tx + 0.07}] [expr {$switch_y - 0.4}] [expr {$tx + 0.33}] [expr {$switch_mid - 0.25}]
}
set west_tie [expr {round([lindex $ties 0] * 100) / 100.0 + 0.07}]

# Bit drivers
# Input inverter, then switch driver, each pair near its switch. The
# pull-down grows with the switch in 1 um fingers, since it sets the off Q.
set sizes {{0.42 0.84 0.42 0.84 1} {0.42 0.84 0.42 0.84 1} {0.42 0.84 1.0 0.84 1} {0.42 0.84 1.0 2.0 2} {0.42 0.84 1.0 2.0 4}}
set driver_x [list [expr {$mixed_x1 + 1.5}] [expr {$mixed_x1 - 1.5}]]
foreach bit {2 3 4} {lappend driver_x [expr {[lindex $gate_pads($bit) 0] - 1.0}]}
set pmos_y 0.8
set nmos_y 3.5
set vss_rail [expr {$driver_top - 0.6}]
rect nwell 0.5 -0.15 $cell_east 3.0
rect m1 0.5 0.0 $cell_east 0.5
rect m1 2.0 $vss_rail $cell_east [expr {$vss_rail + 0.5}]
for {set x 10.0} {$x + 0.26 < $cell_east - 0.2} {set x [expr {$x + 0.6}]} {
    rect via1 $x [expr {$vss_rail + 0.12}] [expr {$x + 0.26}] [expr {$vss_rail + 0.38}]
}
set track [expr {$strap_bottom + 0.1}]

# Select columns
# Each bit's select climbs on metal1 in the gap west of its switch.
set m1_edges {}
foreach e $switch_edges {lappend m1_edges [expr {[lindex $e 1] - 0.22}]}
foreach tx $ties {lappend m1_edges [expr {round($tx * 100) / 100.0 + 0.33}]}
set select_x {}
for {set bit 0} {$bit < 5} {incr bit} {
    set right [expr {[lindex $switches [lsearch -index 0 $switches $bit] 2] + 0.22}]
    set left [tcl::mathfunc::max {*}[lmap e $m1_edges {expr {$e < $right ? $e : 0}}]]
    if {$right - $left < 0.45} {
        puts "tuning_bank: no room for the select of bit $bit west of its switch; no layout written"
        quit -noprompt
    }
    lappend select_x [expr {round(($left + $right) * 100) / 200.0}]
}
set select_y [expr {$track + 0.6}]
set clamp_y [expr {$switch_top + 0.23}]
set pad_y1 [expr {$switch_y - 0.37}]
set pad_y2 [expr {$switch_y - 0.2}]

for {set bit 0} {$bit < 5} {incr bit} {
    set xd [lindex $driver_x $bit]
    lassign [lindex $sizes $bit] input_n input_p driver_n driver_p fingers

    device pdiff pdiffc $xd $pmos_y $input_p
    device ndiff ndiffc $xd $nmos_y $input_n
    device pdiff pdiffc [expr {$xd + 1.3}] $pmos_y $driver_p
    device ndiff ndiffc [expr {$xd + 1.3}] $nmos_y $driver_n $fingers
    foreach gx [list [expr {$xd + 0.33}] [expr {$xd + 1.63}]] wn [list $input_n $driver_n] {
        rect poly $gx [expr {$pmos_y - 0.13}] [expr {$gx + 0.15}] [expr {$nmos_y + $wn + 0.13}]
    }

    # Sources to the rails
    foreach sx [list $xd [expr {$xd + 1.3}]] wp [list $input_p $driver_p] {
        rect li [expr {$sx + 0.05}] 0.1 [expr {$sx + 0.28}] [expr {$pmos_y + $wp + 0.02}]
        rect mcon [expr {$sx + 0.08}] 0.165 [expr {$sx + 0.25}] 0.335
        rect li [expr {$sx + 0.05}] [expr {$nmos_y - 0.02}] [expr {$sx + 0.28}] [expr {$vss_rail + 0.4}]
        rect mcon [expr {$sx + 0.08}] [expr {$vss_rail + 0.165}] [expr {$sx + 0.25}] [expr {$vss_rail + 0.335}]
    }

    # Pull-down fingers
    # Sources to the rail, drains joined on li under the device
    for {set f 1} {$f < $fingers} {incr f} {
        set gx [expr {$xd + 1.63 + 0.48 * $f}]
        rect poly $gx 3.0 [expr {$gx + 0.15}] [expr {$nmos_y + $driver_n + 0.13}]
        set cx [expr {$gx + 0.15}]
        if {$f % 2} {
            rect li [expr {$cx + 0.05}] [expr {$nmos_y - 0.02}] [expr {$cx + 0.28}] [expr {$vss_rail + 0.4}]
            rect mcon [expr {$cx + 0.08}] [expr {$vss_rail + 0.165}] [expr {$cx + 0.25}] [expr {$vss_rail + 0.335}]
        } else {
            rect li [expr {$cx + 0.05}] 3.08 [expr {$cx + 0.28}] [expr {$nmos_y + $driver_n + 0.02}]
            rect li [expr {$xd + 1.83}] 3.08 [expr {$cx + 0.28}] 3.25
        }
    }
    rect poly [expr {$xd + 1.63}] 3.0 [expr {$xd + 1.78 + 0.48 * ($fingers - 1)}] 3.33

    # Select to driver gate
    rect li [expr {$xd + 0.53}] [expr {$pmos_y - 0.02}] [expr {$xd + 0.76}] [expr {$nmos_y + $input_n + 0.02}]
    rect poly [expr {$xd + 0.92}] 3.0 [expr {$xd + 1.78}] 3.33
    rect pc [expr {$xd + 1.0}] 3.08 [expr {$xd + 1.17}] 3.25
    rect li [expr {$xd + 0.53}] 3.08 [expr {$xd + 1.25}] 3.25

    # Bit input on metal2
    rect poly [expr {$xd - 0.27}] 3.0 [expr {$xd + 0.48}] 3.33
    rect pc [expr {$xd - 0.19}] 3.08 [expr {$xd - 0.02}] 3.25
    rect li [expr {$xd - 0.27}] 3.08 [expr {$xd + 0.06}] 3.25
    rect mcon [expr {$xd - 0.19}] 3.08 [expr {$xd - 0.02}] 3.25
    rect m1 [expr {$xd - 0.235}] 3.005 [expr {$xd + 0.025}] 3.325
    rect via1 [expr {$xd - 0.235}] 3.035 [expr {$xd + 0.025}] 3.295
    rect m2 [expr {$xd - 0.235}] 0.0 [expr {$xd + 0.025}] 3.325
    set input_x($bit) [list [expr {$xd - 0.235}] [expr {$xd + 0.025}]]

    # Rail taps
    foreach tx [list [expr {$xd - 0.6}] [expr {$xd + 0.8}]] {
        tap nsubdiff nsc $tx 0.045
        tap psubdiff psc $tx [expr {$vss_rail + 0.045}]
    }

    # Driver output to gate strap
    set out [expr {$xd + 1.83}]
    rect li $out [expr {$pmos_y - 0.02}] [expr {$out + 0.23}] [expr {$nmos_y + $driver_n + 0.02}]
    if {$bit < 4} {
        set pad [lindex $gate_pads($bit) 0]
        rect li $out $nmos_y [expr {$out + 0.23}] $pad_y2
        set x1 [expr {min($out, $pad - 0.165)}]
        set x2 [expr {max($out + 0.23, $pad + 0.165)}]
        rect li $x1 $pad_y1 $x2 $pad_y2
    } else {
        rect li $out $nmos_y [expr {$out + 0.23}] [expr {$track + 0.3}]
        rect mcon [expr {$out + 0.03}] [expr {$track + 0.065}] [expr {$out + 0.2}] [expr {$track + 0.235}]
        foreach pad $gate_pads(4) {
            rect li [expr {$pad - 0.115}] $track [expr {$pad + 0.115}] $pad_y2
            rect mcon [expr {$pad - 0.085}] [expr {$track + 0.065}] [expr {$pad + 0.085}] [expr {$track + 0.235}]
        }
        rect m1 [expr {[lindex $gate_pads(4) 0] - 0.2}] $track [expr {[lindex $gate_pads(4) end] + 0.2}] [expr {$track + 0.3}]
        tag gate4 m1 [expr {[lindex $gate_pads(4) 0] - 0.2}] $track [expr {[lindex $gate_pads(4) 0] + 0.2}] [expr {$track + 0.3}]
    }

    # Select up to the clamp row
    set sx [expr {$xd + 0.5}]
    set c [lindex $select_x $bit]
    rect li $sx [expr {$nmos_y + $input_n - 0.1}] [expr {$sx + 0.17}] [expr {$select_y + 0.2}]
    rect li [expr {min($c - 0.13, $sx)}] [expr {$select_y - 0.03}] [expr {max($c + 0.13, $sx + 0.17)}] [expr {$select_y + 0.2}]
    rect m1 [expr {$c - 0.085}] $select_y [expr {$c + 0.085}] $clamp_y
    foreach y [list $select_y $clamp_y] {
        rect mcon [expr {$c - 0.085}] $y [expr {$c + 0.085}] [expr {$y + 0.17}]
        rect m1 [expr {$c - 0.13}] [expr {$y - 0.06}] [expr {$c + 0.13}] [expr {$y + 0.23}]
    }
}

# Trough clamps
# One nfet a bit from select to the bottom plate, gate on middle. Bit 0's
# drain lands on the bit 0 drop.
set middle_y [expr {$bias_y + 1.78}]
set py [expr {$bias_y + 0.28}]
set clamp_x [list [expr {$drop - 0.645}] [expr {$mixed_x1 + 0.55}]]
foreach bit {2 3 4} {lappend clamp_x [expr {[lindex $block_x [lsearch -index 0 $blocks $bit] 0] + 0.75}]}
rect li 0.5 $middle_y [expr {[lindex $clamp_x 0] + 0.23}] [expr {$middle_y + 0.17}]
tag middle li 0.5 $middle_y 0.9 [expr {$middle_y + 0.17}]
for {set bit 0} {$bit < 5} {incr bit} {
    set xm [lindex $clamp_x $bit]
    device ndiff ndiffc $xm $py 0.42
    rect poly [expr {$xm + 0.33}] [expr {$py - 0.13}] [expr {$xm + 0.48}] [expr {$bias_y + 1.25}]
    rect poly [expr {$xm - 0.1}] [expr {$bias_y + 0.92}] [expr {$xm + 0.48}] [expr {$bias_y + 1.25}]
    rect pc [expr {$xm - 0.02}] [expr {$bias_y + 1.0}] [expr {$xm + 0.15}] [expr {$bias_y + 1.17}]
    rect li [expr {$xm - 0.1}] [expr {$bias_y + 1.0}] [expr {$xm + 0.23}] [expr {$middle_y + 0.17}]

    # Source from the select column
    set c [lindex $select_x $bit]
    rect li [expr {$c - 0.13}] [expr {$clamp_y - 0.03}] [expr {$xm + 0.28}] [expr {$clamp_y + 0.2}]
    rect li [expr {$xm + 0.05}] [expr {$clamp_y - 0.03}] [expr {$xm + 0.28}] [expr {$py + 0.44}]

    # Drain to bottom plate
    rect li [expr {$xm + 0.53}] [expr {$py - 0.02}] [expr {$xm + 0.76}] [expr {$bias_y + 1.6}]
    rect mcon [expr {$xm + 0.56}] [expr {$bias_y + 1.3}] [expr {$xm + 0.73}] [expr {$bias_y + 1.47}]
    rect m1 [expr {$xm + 0.515}] [expr {$bias_y + 1.22}] [expr {$xm + 0.775}] [expr {$bias_y + 1.55}]
    rect via1 [expr {$xm + 0.515}] [expr {$bias_y + 1.255}] [expr {$xm + 0.775}] [expr {$bias_y + 1.515}]
    rect m2 [expr {$xm + 0.505}] [expr {$bias_y + 1.2}] [expr {$xm + 0.785}] [expr {$bias_y + 1.57}]
    if {$bit != 0} {
        rect via2 [expr {$xm + 0.505}] [expr {$bias_y + 1.245}] [expr {$xm + 0.785}] [expr {$bias_y + 1.525}]
    }
}

# Mid-rail divider
set long 8.0
set mx 1.4
rect pdiff $mx $pmos_y [expr {$mx + 0.66 + $long}] [expr {$pmos_y + 0.42}]
rect poly [expr {$mx + 0.33}] [expr {$pmos_y - 0.13}] [expr {$mx + 0.33 + $long}] [expr {$pmos_y + 0.55}]
rect poly [expr {$mx + 0.33}] [expr {$pmos_y + 0.55}] [expr {$mx + 0.66}] 1.8
foreach sx [list $mx [expr {$mx + 0.33 + $long}]] {
    rect pdiffc [expr {$sx + 0.08}] [expr {$pmos_y + 0.06}] [expr {$sx + 0.25}] [expr {$pmos_y + 0.36}]
}
rect pc [expr {$mx + 0.41}] 1.55 [expr {$mx + 0.58}] 1.72
rect li [expr {$mx + 0.05}] 1.55 [expr {$mx + 0.66}] 1.72
rect li [expr {$mx + 0.05}] [expr {$pmos_y - 0.02}] [expr {$mx + 0.28}] 1.72
set sx [expr {$mx + 0.33 + $long}]
rect li [expr {$sx + 0.05}] 0.1 [expr {$sx + 0.28}] [expr {$pmos_y + 0.44}]
rect mcon [expr {$sx + 0.08}] 0.165 [expr {$sx + 0.25}] 0.335
rect mcon [expr {$mx + 0.08}] 1.0 [expr {$mx + 0.25}] 1.17
rect m1 [expr {$mx + 0.035}] 0.94 [expr {$mx + 0.295}] [expr {$middle_y + 0.23}]
rect mcon [expr {$mx + 0.08}] $middle_y [expr {$mx + 0.25}] [expr {$middle_y + 0.17}]
tap nsubdiff nsc 0.7 0.045

set my [expr {$bias_y + 0.28}]
rect pdiff 0.9 $my [expr {0.9 + 0.66 + $long}] [expr {$my + 0.42}]
rect poly [expr {0.9 + 0.33}] [expr {$my - 0.13}] [expr {0.9 + 0.33 + $long}] [expr {$my + 0.55}]
rect poly [expr {0.9 + $long}] [expr {$my + 0.55}] [expr {0.9 + 0.33 + $long}] [expr {$bias_y + 1.25}]
foreach sx [list 0.9 [expr {0.9 + 0.33 + $long}]] {
    rect pdiffc [expr {$sx + 0.08}] [expr {$my + 0.06}] [expr {$sx + 0.25}] [expr {$my + 0.36}]
}
rect li 0.95 [expr {$my - 0.02}] 1.18 [expr {$middle_y + 0.17}]
set sx [expr {0.9 + 0.33 + $long}]
rect pc [expr {0.9 + $long + 0.08}] [expr {$bias_y + 1.0}] [expr {0.9 + $long + 0.25}] [expr {$bias_y + 1.17}]
rect li [expr {0.9 + $long}] [expr {$bias_y + 1.0}] [expr {$sx + 0.28}] [expr {$bias_y + 1.17}]
rect li [expr {$sx + 0.05}] [expr {$my - 0.02}] [expr {$sx + 0.28}] [expr {$bias_y + 1.6}]
rect mcon [expr {$sx + 0.08}] [expr {$bias_y + 1.3}] [expr {$sx + 0.25}] [expr {$bias_y + 1.47}]

# Mid-rail well and its tie
rect nwell 0.5 $bias_y [expr {$sx + 1.27}] [expr {$bias_y + 0.88}]
rect nsubdiff [expr {$sx + 0.63}] $my [expr {$sx + 1.04}] [expr {$my + 0.41}]
rect nsc [expr {$sx + 0.75}] [expr {$my + 0.12}] [expr {$sx + 0.92}] [expr {$my + 0.29}]
rect li [expr {$sx + 0.67}] [expr {$my + 0.04}] [expr {$sx + 1.0}] [expr {$middle_y + 0.17}]

# Divider to ground tie
rect m1 [expr {$sx + 0.035}] [expr {$bias_y + 1.22}] [expr {$west_tie + 0.26}] [expr {$bias_y + 1.55}]
rect m1 $west_tie [expr {$switch_top - 0.3}] [expr {$west_tie + 0.26}] [expr {$bias_y + 1.55}]

# C1 and its ground
set c1_x [expr {$array_east - $c1_side}]
set c1_y [expr {$bus_y + 0.3 + $other_gap}]
set c1_top [expr {$c1_y + $c1_side}]
rect m3 [expr {$c1_x - $plate}] [expr {$c1_y - $plate}] [expr {$array_east + $plate}] [expr {$c1_top + $plate}]
rect m3 $array_east [expr {$c1_y - $plate}] [expr {$cell_east - 0.1}] [expr {$c1_y + 1.0}]
rect mimcap $c1_x $c1_y $array_east $c1_top
rect mimcc [expr {$c1_x + 0.2}] [expr {$c1_y + 0.2}] [expr {$array_east - 0.2}] [expr {$c1_top - 0.2}]
rect m4 [expr {$c1_x + 0.195}] [expr {$c1_y + 0.195}] [expr {$array_east + 1.06}] [expr {$c1_top - 0.195}]
for {set y [expr {$c1_y + 0.3}]} {$y + 1.18 < $c1_top - 0.2} {set y [expr {$y + 2.0}]} {
    rect via4 [expr {$array_east - 0.17}] $y [expr {$array_east + 1.01}] [expr {$y + 1.18}]
}
rect m5 [expr {$c1_x - $plate}] [expr {$c1_y - 0.2}] $cell_east [expr {$c1_top + 0.2}]
set ground_x [expr {$cell_east - 1.3}]
rect via2 $ground_x [expr {$c1_y - 0.1}] [expr {$ground_x + 1.1}] [expr {$c1_y + 0.9}]
rect m2 [expr {$ground_x - 0.05}] [expr {$ground_top - 0.5}] [expr {$ground_x + 1.15}] [expr {$c1_y + 0.95}]

# Ports
# The schematic's order; rfin and rfrec face the rectifier on the east side.
set east_pin [expr {$cell_east - 1.0}]
pin rfin m5 $east_pin [expr {$c1_y - 0.2}] $cell_east [expr {$c1_top + 0.2}] 1
pin rfrec m5 $east_pin [expr {$array_y - $plate}] $cell_east [expr {$array_top + 1.2}] 2
for {set bit 0} {$bit < 5} {incr bit} {
    lassign $input_x($bit) x1 x2
    pin b$bit m2 $x1 0.0 $x2 0.3 [expr {$bit + 3}]
}
pin vdd m1 0.5 0.0 1.5 0.5 8
pin vss m5 $east_pin [expr {$driver_top - 0.6}] $cell_east $ground_top 9

# Write the cell
file mkdir build/layout
cd build/layout
gds write tuning_bank.gds
save tuning_bank
cd ../..
