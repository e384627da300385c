# Drawing procedures
# The layout scripts run from the project's root and source this file.

# Snap to the 5 nm grid
proc grid {v} {return [expr {round($v * 200.0) / 200.0}]}

# Paint, label and port
proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}
proc pin {name layer x1 y1 x2 y2 index} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    select area label
    port make $index
    select clear
}
proc tag {name layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
}
