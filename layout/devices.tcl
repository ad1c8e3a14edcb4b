# Drawing procedures shared by the block scripts. Coordinates are in um, and every procedure
# draws at the place that its caller gives.

proc q {v} {expr {round($v * 200) / 200.0}}

proc rect {layer x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

proc square {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Rectangles of one layer of a generated cell, in um of the cell.
proc shapes {cell layer} {
    set file [open $cell.mag]
    set lines [split [read $file] \n]
    close $file
    set inside 0
    set result {}
    foreach line $lines {
        if {[regexp {^<< (.*) >>$} $line -> name]} {
            set inside [expr {$name eq $layer}]
        } elseif {$inside && [lindex $line 0] eq "rect"} {
            lappend result [lmap v [lrange $line 1 4] {expr {$v * 0.005}}]
        } elseif {[lindex $line 1] eq "FIXED_BBOX"} {
            set ::fixed [lmap v [lrange $line 2 5] {expr {$v * 0.005}}]
        }
    }
    return $result
}

proc center {r} {
    lassign $r x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}

# Places a generated device with the lower left corner of its fixed box at x y. Returns the cell
# and the offset of its origin; ::fixed holds the fixed box.
proc place {name device x y params} {
    set p [sky130::sky130_fd_pr__${device}_defaults]
    foreach {key value} $params {dict set p $key $value}
    box values [q $x]um [q $y]um [q $x]um [q $y]um
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$p
    set cell [instance list celldef $name]
    writeall force $cell
    shapes $cell FIXED_BBOX
    list $cell [expr {$x - [lindex $::fixed 0]}] [expr {$y - [lindex $::fixed 1]}]
}
