# SETUP
# Opens an empty top cell in the given folder, after deleting the cells and extraction files that an
# earlier run left there. Returns the folder.
proc setup {cell folder} {
    set out [file normalize $folder]
    file mkdir $out
    foreach f [glob -nocomplain $out/*.mag $out/*.ext] {file delete $f}
    cd $out
    drc off
    units internal
    snap internal
    cellname rename (UNNAMED) $cell
    load $cell
    return $out
}

# GEOMETRY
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

# PLAN
# The rows of a block are separated by channels of metal3 tracks, one track a net. Each channel c
# below row c holds a lower group of tracks, for the row below it, and an upper group, for the row
# above. ::tracks(c) holds the nets of each group, and ::trackY the height of each track.

# A pin is a terminal to be strapped: channel, group (lower tracks serve the row below, upper
# tracks the row above), net, position and strap kind.
proc pin {channel group net x y kind} {
    lappend ::pins [list $channel $group $net $x $y $kind]
}

proc need {channel group net} {
    dict lappend ::tracks($channel) $group $net
}

# Orders the tracks of channels 0 to last: the lower group first, each group's nets sorted once.
proc order {last} {
    global tracks
    for {set c 0} {$c <= $last} {incr c} {
        if {![info exists tracks($c)]} {set tracks($c) {}}
        set order {}
        foreach group {lower upper} {
            if {[dict exists $tracks($c) $group]} {
                foreach net [lsort -unique [dict get $tracks($c) $group]] {lappend order $group $net}
            }
        }
        set tracks($c) $order
    }
}

# Places channel c with its lower edge at y and fixes its track heights. Returns its upper edge.
proc channel {c y} {
    global tracks trackY pitch margin
    set i 0
    foreach {group net} $tracks($c) {
        set trackY($c,$group,$net) [expr {$y + $margin + $i * $pitch}]
        incr i
    }
    expr {$y + 2 * $margin + max(0, $i - 1) * $pitch}
}

# DEVICES
# Places a transistor with the lower left corner of its fixed box at x y, and pins its gate to the
# channel above the row and its other terminals to the one below. Returns the right edge.
proc mos {name device w l nf x y nets row} {
    lassign $nets drain gate source body
    lassign [place $name $device $x $y [list w $w l $l nf $nf botc 0 viagl 100]] cell ox oy
    set left [expr {$ox + [lindex $::fixed 0]}]
    set gates {}
    set stripes {}
    set found {}
    foreach r [shapes $cell viali] {
        lassign [center $r] cx cy
        if {abs($cx - [lindex $::fixed 0]) < 0.2} continue
        lappend found [list $cx $cy $r]
    }
    set highest [tcl::mathfunc::max {*}[lmap f $found {lindex $f 1}]]
    foreach f $found {
        if {[lindex $f 1] > $highest - 0.01} {lappend gates [lindex $f 2]} else {lappend stripes $f}
    }

    # Gate contacts joined on metal1 when there are several fingers.
    set gx1 [tcl::mathfunc::min {*}[lmap r $gates {lindex $r 0}]]
    set gx2 [tcl::mathfunc::max {*}[lmap r $gates {lindex $r 2}]]
    lassign [lindex $gates 0] - gy1 - gy2
    if {$nf > 1} {
        rect metal1 [expr {$ox + $gx1 - 0.03}] [expr {$oy + $gy1 - 0.03}] [expr {$ox + $gx2 + 0.03}] [expr {$oy + $gy2 + 0.03}]
    }
    pin [expr {$row + 1}] lower $gate [expr {$ox + ($gx1 + $gx2) / 2.0}] [expr {$oy + ($gy1 + $gy2) / 2.0}] gate

    set i 0
    foreach s [lsort -real -index 0 $stripes] {
        set net [expr {$i % 2 ? $drain : $source}]
        pin $row upper $net [expr {$ox + [lindex $s 0]}] [expr {$oy + [lindex $s 1]}] via
        incr i
    }
    pin $row upper $body $left [expr {$oy + [lindex $::fixed 1] + 0.6}] via
    expr {$ox + [lindex $::fixed 2]}
}

# Places a resistor array in row 0 with the lower left corner of its fixed box at x y. nets holds
# the top and bottom net of each stripe from the left: top ends are pinned to channel 1, bottom ends
# and the ring to channel 0. Raises ::rowtop to the array's top. Returns the right edge.
proc resistor {name device x y params nets} {
    lassign [place $name $device $x $y [concat $params {viagl 100}]] cell ox oy
    set contacts [lmap r [shapes $cell xpolycontact] {center $r}]
    set vias [shapes $cell viali]
    set top [lsort -real -index 0 [lmap c $contacts {if {[lindex $c 1] > 0} {set c} else continue}]]
    set bottom [lsort -real -index 0 [lmap c $contacts {if {[lindex $c 1] < 0} {set c} else continue}]]
    set i 0
    foreach {a b} $nets {
        foreach end [list [lindex $top $i] [lindex $bottom $i]] net [list $a $b] channel {1 0} group {lower upper} {
            lassign $end cx cy
            set px [expr {$ox + $cx}]
            set py [expr {$oy + $cy}]
            # The snaked resistor has no li to metal1 via at its ends.
            set covered 0
            foreach v $vias {
                lassign [center $v] vx vy
                if {abs($vx - $cx) < 0.3 && abs($vy - $cy) < 1.5} {set covered 1}
            }
            if {!$covered} {
                square metal1 $px $py 0.37 1.2
                square mcon $px $py 0.25 1.0
            }
            pin $channel $group $net $px $py via
        }
        incr i
    }
    pin 0 upper VSS [expr {$ox + [lindex $::fixed 0]}] [expr {$oy + [lindex $::fixed 1] + 1.0}] via
    set ::rowtop [expr {max($::rowtop, $oy + [lindex $::fixed 3])}]
    expr {$ox + [lindex $::fixed 2]}
}

# MIM columns from x, starting at y: unit side, top plate, then runs from the bottom (bottom plate,
# units, strap direction). Each unit is strapped on metal4 down to channel 0 or up to channel 1 as
# its run goes. Units are named C1, C2 and on through ::units. Returns the right edge.
proc mims {columns x y} {
    global gap
    foreach {side top runs} $columns {
        set cy $y
        foreach {bottom count way} $runs {
            lassign [expr {$way eq "down" ? {0 upper} : {1 lower}}] channel group
            for {set i 0} {$i < $count} {incr i} {
                lassign [place C[incr ::units] cap_mim_m3_1 $x $cy [list w $side l $side]] cell ox oy
                lassign [center [lindex [shapes $cell mimcapcontact] 0]] tx ty
                lassign [center [lindex [shapes $cell via3] 0]] bx by
                pin $channel $group $top [expr {$ox + $tx}] [expr {$oy + $ty}] top
                pin $channel $group $bottom [expr {$ox + $bx}] [expr {$oy + $by}] bottom
                set cy [expr {$cy + [lindex $::fixed 3] - [lindex $::fixed 1] + $gap}]
            }
        }
        set ::rowtop [expr {max($::rowtop, $cy)}]
        set x [expr {$x + [lindex $::fixed 2] - [lindex $::fixed 0] + $gap + 1.5}]
    }
    return $x
}

# A p+ tap ring on the box x1 y1 x2 y2. Returns the point of its VSS contact.
proc guard {x1 y1 x2 y2} {
    set h 0.085
    set sides [list \
        [list $x1 $y1 $x2 $y1] [list $x1 $y2 $x2 $y2] [list $x1 $y1 $x1 $y2] [list $x2 $y1 $x2 $y2]]
    foreach side $sides {
        lassign $side a b c d
        foreach layer {psd locali} {
            rect $layer [expr {$a - $h}] [expr {$b - $h}] [expr {$c + $h}] [expr {$d + $h}]
        }
        set inset [expr {$b == $d ? [list 0.3 0] : [list 0 0.3]}]
        lassign $inset dx dy
        rect psc [expr {$a + $dx - $h}] [expr {$b + $dy - $h}] [expr {$c - $dx + $h}] [expr {$d - $dy + $h}]
    }
    square mcon [expr {$x1 + 0.6}] $y1 0.17 0.17
    return [list [expr {$x1 + 0.6}] $y1]
}

# The tap ring, tied to VSS in the given channel below it.
proc ring {x1 y1 x2 y2 channel} {
    pin $channel upper VSS {*}[guard $x1 $y1 $x2 $y2] via
}

# WIRING
# Straps every pin of ::pins to its track: metal2 from a device terminal, metal4 from a MIM plate.
# Each strap's x is kept in ::reach for the tracks.
proc straps {} {
    global pins trackY reach
    foreach p $pins {
        lassign $p c group net x y kind
        set ty $trackY($c,$group,$net)
        lappend reach($c,$group,$net) $x
        # Short overhang at the terminal end, to clear the gate strap of a small device.
        if {$ty > $y} {
            set lo [expr {$y - 0.16}]
            set hi [expr {$ty + 0.2}]
        } else {
            set lo [expr {$ty - 0.2}]
            set hi [expr {$y + 0.16}]
        }
        switch $kind {
            via {
                square metal1 $x $y 0.26 0.32
                square via1 $x $y 0.26 0.26
                rect metal2 [expr {$x - 0.15}] $lo [expr {$x + 0.15}] $hi
                square via2 $x $ty 0.28 0.28
            }
            gate {
                square metal1 $x $y 0.32 0.26
                square via1 $x $y 0.26 0.26
                rect metal2 [expr {$x - 0.15}] $lo [expr {$x + 0.15}] $hi
                square via2 $x $ty 0.28 0.28
            }
            top {
                rect metal4 [expr {$x - 1.0}] $lo [expr {$x + 1.0}] $hi
                square via3 $x $ty 0.32 0.32
            }
            bottom {
                rect metal4 [expr {$x - 0.3}] $lo [expr {$x + 0.3}] $hi
                square via3 $x $ty 0.32 0.32
            }
        }
    }
}

# Draws each track over the straps that reach it. Tracks of one net in several channels meet on a
# metal2 spine, one a net, leftwards from x = -margin at the track pitch; a net's track reaches
# its spine. ::labelY holds the left end of each net's first track, for its label.
proc spines {} {
    global trackY reach margin pitch labelY
    foreach key [array names trackY] {
        lassign [split $key ,] c group net
        dict lappend used $net $key
    }
    set column 0
    dict for {net keys} $used {
        set xs {}
        foreach key $keys {lappend xs {*}$reach($key)}
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        if {[llength $keys] > 1} {
            set sx [expr {-$margin - $column * $pitch}]
            incr column
            set x1 $sx
            set ys [lmap key $keys {set trackY($key)}]
            rect metal2 [expr {$sx - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
                [expr {$sx + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
            foreach ty $ys {square via2 $sx $ty 0.28 0.28}
        }
        foreach key $keys {
            set ty $trackY($key)
            set tx1 [tcl::mathfunc::min {*}[concat $reach($key) $x1]]
            if {[llength $keys] == 1} {set tx1 $x1}
            rect metal3 [expr {$tx1 - 0.3}] [expr {$ty - 0.2}] [expr {[tcl::mathfunc::max {*}$reach($key)] + 0.3}] [expr {$ty + 0.2}]
        }
        set labelY($net) [list [expr {$x1 - 0.22}] $trackY([lindex $keys 0])]
    }
}

# Labels each net on metal3 at the left end of its track; ports become ports of the cell.
proc labels {ports probes} {
    foreach net [concat $ports $probes] {
        lassign $::labelY($net) lx ly
        box values [q $lx]um [q $ly]um [q $lx]um [q $ly]um
        label $net c metal3
        if {$net in $ports} {port make}
    }
}
