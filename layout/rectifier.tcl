# rectifier layout

# Sizes
# The schematic holds the same sizes, and LVS compares them. Each diode is two
# single-finger slices of slice_width, so diode_width = 2 slice_width.
set slice_width 7.0         ;# diode slice width, um
set diode_length 0.5        ;# diode gate length, um
set coupling_side 25.0      ;# C1 to C4 side, um
set store_side 19.85        ;# CS1 to CS3 side, um
set output_store_side 15.66 ;# CS4 side, um
set sense_width 0.42        ;# ML1 to ML3 width, um
set sense_length 2.0        ;# ML1 to ML3 length, um
set shunt_finger 5.0        ;# MLS width a finger, um
set shunt_fingers 8         ;# MLS fingers
set shunt_length 0.5        ;# MLS length, um

# Floorplan
set pitch 28.0              ;# stage column pitch, um
set west 3.0                ;# C1 west edge, um
set plate 0.2               ;# metal3 around a MIM
set bus_top 3.0             ;# vss bus, metal3 to metal5
set store_y 4.0             ;# store MIM south edge
set well_y 28.0             ;# p-well south edge
set coupling_y 39.0         ;# coupling MIM south edge

# Resistance in the RF current's path
# Sheets from the kit's Magic tech file: metal5 0.029, metal4 and metal3
# 0.047, metal2 and metal1 0.125 ohm a square. Cuts: via1 4.5, via2 3.41,
# via3 and the MIM contact 4.5, via4 0.38 ohm. The current is taken as
# shared by the four columns, and in each column as passing one diode at a
# time, so a diode's part counts a sixteenth and the four columns a quarter.
# A sheet fed along its length counts a third of its squares.
#
# | Segment                          | Drawn                              | Squares or cuts         | Ohm   |
# |----------------------------------|------------------------------------|-------------------------|-------|
# | rf pin to the four columns       | metal5, 112 long, 27.4 wide        | 4.1 sq, a quarter off   | 0.041 |
# |                                  |                                    | at each column          |       |
# | metal5 to metal4                 | via4 row north of each MIM         | 12 cuts a column        | 0.008 |
# | metal4 down each top plate       | 25 by 25 with its MIM contact      | 0.33 sq, 3721 cuts      | 0.004 |
# | pump plate to the diode bars     | metal3, 25.4 wide, fed along       | 0.45 sq a column        | 0.005 |
# | diode bars, pump side            | via2, via1                         | 50, 78 cuts a diode     | 0.032 |
# | diode bars, stage side           | via1, via2, via3                   | 78, 50, 40 cuts a diode | 0.060 |
# | stage plates to the stores       | metal4 from the bars to the plate  | about 1 sq a diode      | 0.012 |
# | store bottoms to the vss pin     | metal3 and metal5 sheets, 24 wide  | 2.2 sq at 0.018         | 0.040 |
# | vss sheets joined                | via3, via4 along the bus           | 2052, 68 cuts           | 0.008 |
# | Feed and return, whole rectifier |                                    |                         | 0.21  |
#
# The 0.5 ohm of review S2 holds with 0.29 to spare. The contact stripes of
# the slices are not feed: 19 licon cuts a stripe (9.7 ohm) add to each
# diode's own resistance. One extraction with resistance (parasitics "rc",
# outside CI) gave 0.054 ohm from the rf pin to the four top plates, as
# counted, but 0.18 ohm from the vss pin to the four store bottoms against
# 0.048 counted; with Magic's return the whole is 0.34 ohm, still under 0.5.

source layout/drawing.tcl

# Diode drawing frame
# A diode is drawn in its p-well's frame: u east from the well's west edge,
# v north from its south edge, mirrored north to south when flip is 1.
# The well is the slice plus 0.34 of n-well spacing at each end (difftap.9).
set well_height [expr {$slice_width + 0.68}]
set frame {0 0 0}
proc drect {layer u1 v1 u2 v2} {
    global frame well_height
    lassign $frame x y flip
    if {$flip} {
        set w1 [expr {$well_height - $v2}]
        set w2 [expr {$well_height - $v1}]
    } else {
        set w1 $v1
        set w2 $v2
    }
    rect $layer [expr {$x + $u1}] [expr {$y + $w1}] [expr {$x + $u2}] [expr {$y + $w2}]
}

# One diode: two slices of slice_width between three p-tap strips
# Anode (taps, drains, gates) on the bar 0.5 north of the well, cathode on
# the bar 0.5 south of it. The p-well is 4.37 wide: n-diffusion 0.34 from
# the n-well ring, p-taps 0.13 from it.
proc diode {x y flip well} {
    global frame slice_width diode_length well_height
    set frame [list $x $y $flip]
    set h $well_height
    set top [expr {0.34 + $slice_width}]
    set bar [expr {$h + 0.5}]
    set reach [expr {$h + 1.0}]
    if {$well} {drect pwell 0 0 4.37 $h}

    # P-tap strips
    foreach u {0.13 2.04 3.95} {
        drect psubdiff $u 0.13 [expr {$u + 0.29}] [expr {$h - 0.13}]
        drect psc [expr {$u + 0.06}] 0.25 [expr {$u + 0.23}] [expr {$h - 0.25}]
        drect li [expr {$u + 0.06}] 0.17 [expr {$u + 0.23}] [expr {$h - 0.17}]
        drect mcon [expr {$u + 0.06}] 0.25 [expr {$u + 0.23}] [expr {$h - 0.25}]
        drect m1 [expr {$u + 0.03}] 0.19 [expr {$u + 0.26}] $reach
    }

    # Slices, drain outward, source toward the middle tap
    foreach {drain gate source} [list 0.69 0.98 1.48 3.39 2.89 2.60] {
        set g2 [expr {$gate + $diode_length}]
        set d1 [expr {min($drain, $source)}]
        set d2 [expr {max($drain, $source) + 0.29}]
        drect ndiff $d1 0.34 $d2 $top
        drect nfetlvt $gate 0.34 $g2 $top
        foreach {u net} [list $drain anode $source cathode] {
            set c1 [expr {$u + 0.06}]
            set c2 [expr {$u + 0.23}]
            drect ndiffc $c1 0.40 $c2 [expr {$top - 0.06}]
            drect li $c1 0.32 $c2 [expr {$top + 0.02}]
            drect mcon $c1 0.40 $c2 [expr {$top - 0.06}]
            if {$net eq "anode"} {
                drect m1 [expr {$c1 - 0.03}] 0.34 [expr {$c2 + 0.03}] $reach
            } else {
                drect m1 [expr {$c1 - 0.03}] -2.5 [expr {$c2 + 0.03}] $top
            }
        }

        # Gate contact over the ring, on the anode bar
        set gc [expr {$gate + $diode_length / 2.0}]
        drect poly $gate 0.21 $g2 0.34
        drect poly $gate $top $g2 [expr {$top + 0.68}]
        drect pc [expr {$gc - 0.085}] [expr {$top + 0.43}] [expr {$gc + 0.085}] [expr {$top + 0.60}]
        drect li [expr {$gc - 0.085}] [expr {$top + 0.35}] [expr {$gc + 0.085}] $reach
        drect mcon [expr {$gc - 0.085}] [expr {$bar + 0.165}] [expr {$gc + 0.085}] [expr {$bar + 0.335}]
    }

    # Anode and cathode bars, metal1 to metal3
    # Each bar carries its diode's whole current: 2 um tall for four rows
    # of via2 and via3 and eight of via1.
    foreach v [list $bar -2.5] {
        drect m1 0.03 $v 4.34 [expr {$v + 2.0}]
        drect via1 0.1 [expr {$v + 0.05}] 4.27 [expr {$v + 1.95}]
        drect m2 0.03 $v 4.34 [expr {$v + 2.0}]
        drect via2 0.1 [expr {$v + 0.05}] 4.27 [expr {$v + 1.95}]
        drect m3 0.03 $v 4.34 [expr {$v + 2.0}]
    }
}

# N-tap strip on vstore, stacked up to the metal4 rail at its middle
proc ntap {x y} {
    global well_height
    set h $well_height
    rect nsubdiff $x [expr {$y + 0.13}] [expr {$x + 0.29}] [expr {$y + $h - 0.13}]
    rect nsc [expr {$x + 0.06}] [expr {$y + 0.25}] [expr {$x + 0.23}] [expr {$y + $h - 0.25}]
    rect li [expr {$x + 0.06}] [expr {$y + 0.17}] [expr {$x + 0.23}] [expr {$y + $h - 0.17}]
    rect mcon [expr {$x + 0.06}] [expr {$y + 0.25}] [expr {$x + 0.23}] [expr {$y + $h - 0.25}]
    rect m1 [expr {$x + 0.03}] [expr {$y + 0.19}] [expr {$x + 0.26}] [expr {$y + $h - 0.19}]
    set x1 [expr {$x - 0.15}]
    set x2 [expr {$x + 0.44}]
    set y1 [expr {$y + $h / 2.0 - 0.5}]
    set y2 [expr {$y + $h / 2.0 + 0.5}]
    foreach layer {m1 m2 m3} {rect $layer $x1 $y1 $x2 $y2}
    rect via1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    rect via2 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    rect via3 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}

# One MIM: plate, contact and top metal4
proc mim {x y side} {
    global plate
    rect m3 [expr {$x - $plate}] [expr {$y - $plate}] [expr {$x + $side + $plate}] [expr {$y + $side + $plate}]
    rect mimcap $x $y [expr {$x + $side}] [expr {$y + $side}]
    rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $side - 0.2}] [expr {$y + $side - 0.2}]
    rect m4 [expr {$x + 0.195}] [expr {$y + 0.195}] [expr {$x + $side - 0.195}] [expr {$y + $side - 0.195}]
}

drc off
cellname rename (UNNAMED) rectifier
load rectifier

# Column places
for {set k 1} {$k <= 4} {incr k} {
    set cx [expr {$west + ($k - 1) * $pitch}]
    set centre [expr {$cx + $coupling_side / 2.0}]
    lappend centres $centre
    set boundary [expr {$west + $k * $pitch - ($pitch - $coupling_side) / 2.0}]
    lappend boundaries $boundary
}
set bar_low [expr {$well_y - 2.5}]
set bar_high [expr {$well_y - 0.5}]
set rail_y1 [expr {$well_y + $well_height / 2.0 - 0.6}]
set rail_y2 [expr {$well_y + $well_height / 2.0 + 0.6}]
set ring 1.03

# Diodes and their deep n-wells
# Column k holds MC_k west and MR_k east of its centre. MC1 sits on the
# substrate, 1.5 um further west; the others share their column's deep n-well.
for {set k 1} {$k <= 4} {incr k} {
    set centre [lindex $centres [expr {$k - 1}]]
    set mc_x [expr {$centre - 0.75 - 4.37}]
    set mr_x [expr {$centre + 0.75}]
    if {$k == 1} {
        set mc_x [expr {$mc_x - 1.5}]
        set dn_x1 [expr {$mr_x - $ring}]
    } else {
        set dn_x1 [expr {$mc_x - $ring}]
    }
    set dn_x2 [expr {$mr_x + 4.37 + $ring}]
    set dn_y1 [expr {$well_y - $ring}]
    set dn_y2 [expr {$well_y + $well_height + $ring}]
    rect dnwell $dn_x1 $dn_y1 $dn_x2 $dn_y2
    rect nwell [expr {$dn_x1 - 0.4}] [expr {$dn_y1 - 0.4}] [expr {$dn_x2 + 0.4}] [expr {$dn_y2 + 0.4}]

    diode $mc_x $well_y 1 [expr {$k > 1}]
    diode $mr_x $well_y 0 1
    lappend mc_places $mc_x
    lappend mr_places $mr_x

    # N-taps on both long sides of each p-well
    if {$k > 1} {
        ntap [expr {$mc_x - 0.86}] $well_y
        ntap [expr {$centre - 0.145}] $well_y
    } else {
        ntap [expr {$mr_x - 0.86}] $well_y
    }
    ntap [expr {$mr_x + 4.37 + 0.57}] $well_y

}

# Coupling MIMs C1 to C4, top plate on rf
# Each bottom plate reaches down over its column's pump bars. The top plates
# rise north of the MIMs to a via4 row under the rf sheet.
set pump_bottom [expr {$well_y + $well_height + 0.42}]
set via_y [expr {$coupling_y + $coupling_side + 0.6}]
set feed_top [expr {$via_y + 1.6}]
for {set k 1} {$k <= 4} {incr k} {
    set cx [expr {$west + ($k - 1) * $pitch}]
    mim $cx $coupling_y $coupling_side
    rect m3 [expr {$cx - $plate}] $pump_bottom [expr {$cx + $coupling_side + $plate}] $coupling_y
    tag pump$k m3 [expr {$cx - $plate}] $pump_bottom [expr {$cx + 0.8}] [expr {$pump_bottom + 0.5}]
    rect m4 [expr {$cx + 0.195}] [expr {$coupling_y + $coupling_side - 1.0}] [expr {$cx + $coupling_side - 0.195}] [expr {$feed_top - 0.2}]
    for {set x [expr {$cx + 0.5}]} {$x + 1.18 < $cx + $coupling_side - 0.4} {set x [expr {$x + 2.0}]} {
        rect via4 $x $via_y [expr {$x + 1.18}] [expr {$via_y + 1.18}]
    }
}
set east_coupling [expr {$west + 3 * $pitch + $coupling_side}]
rect m4 [expr {$west + 0.195}] [expr {$via_y - 0.2}] [expr {$east_coupling - 0.195}] [expr {$feed_top - 0.2}]
rect m5 0.0 [expr {$coupling_y - $plate}] [expr {$east_coupling + $plate}] $feed_top

# Store MIMs CS1 to CS4 on one vss plate
# CS_k sits under the boundary of columns k and k+1, where its stage's
# diodes meet; its top plate rises to their bars.
set limiter_x [expr {[lindex $boundaries 3] + $output_store_side / 2.0 + 2.0}]
set cell_east [expr {$limiter_x + 14.0}]
for {set k 1} {$k <= 4} {incr k} {
    set side [expr {$k < 4 ? $store_side : $output_store_side}]
    set boundary [lindex $boundaries [expr {$k - 1}]]
    set sx [expr {$boundary - $side / 2.0}]
    mim $sx $store_y $side
    # Stage plate from MR_k's cathode bar to MC_(k+1)'s anode bar
    # Metal4 from the bars' via3 rows down onto the top plate, so that the
    # diode current crosses about one square.
    set from [expr {[lindex $mr_places [expr {$k - 1}]] + 0.03}]
    if {$k < 4} {
        set to [expr {[lindex $mc_places $k] + 4.34}]
        rect m4 $from [expr {$store_y + $side - 1.0}] $to $bar_high
        foreach x [list $from [expr {$to - 4.31}]] {
            rect via3 [expr {$x + 0.07}] [expr {$bar_low + 0.07}] [expr {$x + 4.24}] [expr {$bar_high - 0.07}]
        }
        tag stage$k m4 $from $bar_low [expr {$from + 0.5}] $bar_high
    } else {
        set to [expr {$limiter_x + 5.6}]
        rect m4 $from [expr {$store_y + $side - 1.0}] [expr {$boundary + 1.5}] $bar_high
        rect m4 [expr {$boundary - 1.5}] $bar_high [expr {$boundary + 1.5}] $rail_y2
        rect via3 [expr {$from + 0.07}] [expr {$bar_low + 0.07}] [expr {$from + 4.24}] [expr {$bar_high - 0.07}]
    }

    # Metal2 along the stage as well; for stage 4 it feeds the limiter
    rect m2 $from $bar_low $to $bar_high
}
set store_top [expr {$store_y + $store_side + $plate}]
rect m3 0.0 0.0 $cell_east $store_top

# Vstore rail over the wells, joined to CS4's top plate
rect m4 [expr {[lindex $mr_places 0] - 1.2}] $rail_y1 [expr {[lindex $boundaries 3] + 1.5}] $rail_y2

# MC1 anode down to the vss plate, on its bar's metal3
set mc1 [lindex $mc_places 0]
rect m3 [expr {$mc1 + 0.03}] [expr {$store_top - 1.0}] [expr {$mc1 + 4.34}] $bar_high

# Vss bus, metal3 to metal5
rect m4 0.0 0.0 $cell_east $bus_top
rect via3 0.2 0.2 [expr {$cell_east - 0.2}] [expr {$bus_top - 0.2}]
rect m5 0.0 0.0 $cell_east $store_top
for {set x 0.4} {$x + 1.18 < $cell_east - 0.2} {set x [expr {$x + 2.0}]} {
    rect via4 $x 0.9 [expr {$x + 1.18}] 2.08
}

# Limiter on vstore
# ML1 to ML3 stacked west, ML2 mirrored so that each source meets the next
# drain; MLS east. Bodies on the substrate with p-taps on vss.
set ly 12.0
set lx $limiter_x
proc sense {x y mirror} {
    global sense_width sense_length
    set len [expr {0.9 + $sense_length}]
    set top [expr {$y + $sense_width}]
    rect ndiff $x $y [expr {$x + $len}] $top
    rect nfet [expr {$x + 0.45}] $y [expr {$x + 0.45 + $sense_length}] $top
    rect poly [expr {$x + 0.45}] [expr {$y - 0.13}] [expr {$x + 0.45 + $sense_length}] $y
    rect poly [expr {$x + 0.45}] $top [expr {$x + 0.45 + $sense_length}] [expr {$top + 0.75}]
    foreach u [list 0.14 [expr {$len - 0.31}]] {
        rect ndiffc [expr {$x + $u}] [expr {$y + 0.06}] [expr {$x + $u + 0.17}] [expr {$top - 0.06}]
    }
    # Drain end, gate contact beside it
    set du [expr {$mirror ? 0.14 : $len - 0.31}]
    set pu [expr {$mirror ? 0.65 : $len - 0.82}]
    rect pc [expr {$x + $pu}] [expr {$top + 0.45}] [expr {$x + $pu + 0.17}] [expr {$top + 0.62}]
    set l1 [expr {min($du, $pu)}]
    set l2 [expr {max($du, $pu) + 0.17}]
    rect li [expr {$x + $l1}] [expr {$top + 0.37}] [expr {$x + $l2}] [expr {$top + 0.70}]
    rect li [expr {$x + $du}] [expr {$y - 0.02}] [expr {$x + $du + 0.17}] [expr {$top + 0.70}]
    set su [expr {$mirror ? $len - 0.31 : 0.14}]
    rect li [expr {$x + $su}] [expr {$y - 0.02}] [expr {$x + $su + 0.17}] [expr {$top + 0.02}]
}
set sx [expr {$lx + 0.8}]
set slen [expr {0.9 + $sense_length}]
sense $sx [expr {$ly + 0.3}] 0
sense $sx [expr {$ly + 2.3}] 1
sense $sx [expr {$ly + 4.3}] 0
set west_c [expr {$sx + 0.14}]
set east_c [expr {$sx + $slen - 0.31}]
# ML1 source to ML2 drain, west
rect li $west_c [expr {$ly + 2.28}] [expr {$west_c + 0.17}] [expr {$ly + 4.74}]
tag limit1 li $west_c [expr {$ly + 3.5}] [expr {$west_c + 0.17}] [expr {$ly + 3.67}]
# ML2 source to ML3 drain, east
rect li $east_c [expr {$ly + 0.28}] [expr {$east_c + 0.17}] [expr {$ly + 2.74}]
# ML3 source to vss bar
rect li $west_c [expr {$ly - 0.6}] [expr {$west_c + 0.17}] [expr {$ly + 0.74}]
rect mcon $west_c [expr {$ly - 0.6}] [expr {$west_c + 0.17}] [expr {$ly - 0.43}]
# ML1 drain and gate to vstore bar
rect li $east_c [expr {$ly + 4.28}] [expr {$east_c + 0.17}] [expr {$ly + 6.6}]
rect mcon $east_c [expr {$ly + 6.35}] [expr {$east_c + 0.17}] [expr {$ly + 6.52}]

# MLS fingers, sources on vss, drains on vstore
set mx [expr {$lx + 4.6}]
set mtop [expr {$ly + $shunt_finger}]
set mlen [expr {($shunt_fingers + 1) * 0.45 + $shunt_fingers * $shunt_length}]
rect ndiff $mx $ly [expr {$mx + $mlen}] $mtop
for {set i 0} {$i <= $shunt_fingers} {incr i} {
    set u [expr {$mx + $i * (0.45 + $shunt_length)}]
    set c [expr {$u + 0.14}]
    rect ndiffc $c [expr {$ly + 0.06}] [expr {$c + 0.17}] [expr {$mtop - 0.06}]
    rect li $c [expr {$ly - 0.02}] [expr {$c + 0.17}] [expr {$mtop + 0.02}]
    rect mcon $c [expr {$ly + 0.06}] [expr {$c + 0.17}] [expr {$mtop - 0.06}]
    if {$i % 2} {
        rect m1 [expr {$c - 0.03}] $ly [expr {$c + 0.2}] [expr {$ly + 6.8}]
    } else {
        rect m1 [expr {$c - 0.03}] [expr {$ly - 0.9}] [expr {$c + 0.2}] $mtop
    }
    if {$i < $shunt_fingers} {
        set g [expr {$u + 0.45}]
        rect nfet $g $ly [expr {$g + $shunt_length}] $mtop
        rect poly $g [expr {$ly - 0.13}] [expr {$g + $shunt_length}] $ly
        rect poly $g $mtop [expr {$g + $shunt_length}] [expr {$mtop + 0.63}]
    }
}
# Gate strap to limit2 at ML2's source
set gx [expr {$east_c + 0.5}]
rect poly [expr {$gx - 0.08}] [expr {$mtop + 0.3}] [expr {$mx + $mlen - 0.45}] [expr {$mtop + 0.63}]
rect pc $gx [expr {$mtop + 0.38}] [expr {$gx + 0.17}] [expr {$mtop + 0.55}]
rect li $gx [expr {$mtop + 0.30}] [expr {$gx + 0.17}] [expr {$mtop + 0.63}]
rect li $gx [expr {$ly + 1.1}] [expr {$gx + 0.17}] [expr {$mtop + 0.63}]
rect li $east_c [expr {$ly + 1.1}] [expr {$gx + 0.17}] [expr {$ly + 1.4}]
tag limit2 li $east_c [expr {$ly + 1.1}] [expr {$gx + 0.17}] [expr {$ly + 1.4}]

# Substrate taps on vss, west and east of the limiter
foreach tx [list $lx [expr {$mx + $mlen + 0.27}]] {
    rect psubdiff $tx $ly [expr {$tx + 0.29}] $mtop
    rect psc [expr {$tx + 0.06}] [expr {$ly + 0.12}] [expr {$tx + 0.23}] [expr {$mtop - 0.12}]
    rect li [expr {$tx + 0.06}] [expr {$ly + 0.04}] [expr {$tx + 0.23}] [expr {$mtop - 0.04}]
    rect mcon [expr {$tx + 0.06}] [expr {$ly + 0.12}] [expr {$tx + 0.23}] [expr {$mtop - 0.12}]
    rect m1 [expr {$tx + 0.03}] [expr {$ly - 0.9}] [expr {$tx + 0.26}] [expr {$mtop - 0.06}]
}

# Limiter bars: vss down to the plate, vstore to the stage 4 wire
set lx2 [expr {$mx + $mlen + 0.6}]
rect m1 $lx [expr {$ly - 0.9}] $lx2 [expr {$ly - 0.4}]
rect via1 [expr {$lx + 0.07}] [expr {$ly - 0.86}] [expr {$lx2 - 0.07}] [expr {$ly - 0.44}]
rect m2 $lx [expr {$ly - 0.9}] $lx2 [expr {$ly - 0.4}]
rect via2 [expr {$lx + 0.07}] [expr {$ly - 0.86}] [expr {$lx2 - 0.07}] [expr {$ly - 0.44}]
rect m1 [expr {$east_c - 0.1}] [expr {$ly + 6.3}] $lx2 [expr {$ly + 6.8}]
rect via1 [expr {$mx}] [expr {$ly + 6.34}] [expr {$lx2 - 0.07}] [expr {$ly + 6.76}]
rect m2 $mx [expr {$ly + 6.3}] [expr {$mx + 1.0}] $bar_high
rect m2 $mx [expr {$ly + 6.3}] $lx2 [expr {$ly + 6.8}]

# Ports
# rf and vss face the bank on the west side.
pin rf m5 0.0 [expr {$coupling_y - $plate}] 1.5 $feed_top 1
pin vstore m4 [expr {[lindex $boundaries 3] - 1.5}] $rail_y1 [expr {[lindex $boundaries 3] + 1.5}] $rail_y2 2
pin vss m5 0.0 0.0 1.5 $store_top 3

# Write the cell
file mkdir build/layout
cd build/layout
gds write rectifier.gds
save rectifier
cd ../..
