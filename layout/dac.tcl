# SETUP
source [file join [file dirname [file normalize [info script]]] devices.tcl]
set out [setup dac build/layout/dac]
set kit $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
addpath $kit

# GEOMETRY
set gap 1.0                         ;# between transistor cells in a row
set selgap 2.0                      ;# between selectors
set space 0.5                       ;# between tracks
set margin 1.0                      ;# channel edge to the nearest track
set tab 0.3                         ;# metal2 strap width
set drop 0.6                        ;# metal4 drop width, references twice that

# Metal4 drops of the gate lines, outputs and references, in um from the selector's centre
set drops {G1N -9 G1P -7 DP -5 VREFP -2.5 VREFN 2.5 DN 5 G0P 7 G0N 9}

proc hline {layer y x1 x2 width} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $width / 2.0}] [expr {max($x1, $x2)}] [expr {$y + $width / 2.0}]
}

proc vline {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $width / 2.0}] [expr {max($y1, $y2)}]
}

# Stacks a channel's tracks, each a net and a width, upward from y and returns its top.
proc channel {name tracks y} {
    global trackY trackW space margin
    set y [expr {$y + $margin}]
    set first 1
    foreach {net width} $tracks {
        if {!$first} {set y [expr {$y + $space}]}
        set trackY($name,$net) [expr {$y + $width / 2.0}]
        set trackW($name,$net) $width
        set y [expr {$y + $width}]
        set first 0
    }
    expr {$y + $margin}
}

# Each track piece is drawn at the end, from the leftmost to the rightmost point that reaches it.
# A piece is the selector's number, or 0 for a track that the selectors share.
proc reach {channel net piece x} {
    lappend ::reach($channel,$net,$piece) $x
}

# Metal2 strap from a terminal at x y to a track, with its via2.
proc strap {x y channel net piece} {
    set ty $::trackY($channel,$net)
    set y2 [expr {$ty > $y ? $ty + 0.2 : $ty - 0.2}]
    vline metal2 $x $y $y2 $::tab
    square metal2 $x $y $::tab 0.38
    square via2 $x $ty 0.28 0.28
    reach $channel $net $piece $x
}

# Via3 from a metal4 drop to a track.
proc land {x width channel net piece} {
    square via3 $x $::trackY($channel,$net) $width [expr {$::trackW($channel,$net) - 0.04}]
    reach $channel $net $piece $x
}

# Kit cell width and pin centres from its layout, in um of the cell.
proc kitcell {name} {
    set file [open $::kit/sky130_fd_sc_hd__$name.mag]
    set lines [split [read $file] \n]
    close $file
    set pins {}
    foreach line $lines {
        if {[lindex $line 0] eq "flabel" && [lindex $line 1] eq "locali"} {
            lassign [lrange $line 3 6] x1 y1 x2 y2
            dict lappend pins [lindex $line end] [list [expr {($x1 + $x2) * 0.0025}] [expr {($y1 + $y2) * 0.0025}]]
        } elseif {[lindex $line 1] eq "FIXED_BBOX"} {
            set width [expr {[lindex $line 4] * 0.005}]
        }
    }
    list $width $pins
}

# TRANSISTORS
# Places a generated transistor with one side of its fixed box at x (align left or right) and its
# bottom at y. Returns its record, with the origin, the fixed box and the shapes that the drawing
# needs.
proc mosplace {name device w nf x y align} {
    set guard [expr {[string match p* $device] ? "viagt" : "viagb"}]
    lassign [place $name $device $x $y [list w $w l 0.15 nf $nf $guard 100]] cell ox oy
    set box $::fixed
    set layer [expr {[string match p* $device] ? "pmos" : "nmos"}]
    set record [dict create name $name device $device w $w nf $nf ox $ox oy $oy box $box \
        fingers [shapes $cell $layer] heads [shapes $cell polycont] contacts [shapes $cell viali]]
    cellname rename $cell dac_${device}_[incr ::cells]
    if {$align eq "right"} {
        dict set record ox [shift $name [expr {[lindex $box 0] - [lindex $box 2]}] 0 $ox]
    }
    return $record
}

# Moves a placed instance and returns the new x or y of its origin.
proc shift {name dx dy origin} {
    select cell $name
    if {$dx != 0} {move e [expr {round($dx * 200)}]}
    if {$dy != 0} {move n [expr {round($dy * 200)}]}
    select clear
    expr {$origin + $dx + $dy}
}

proc bounds {record} {
    lassign [dict get $record box] x1 y1 x2 y2
    set ox [dict get $record ox]
    set oy [dict get $record oy]
    list [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]
}

# With 0.15 um fingers the generator puts the gate contacts on alternate ends, so a poly strip
# joins every finger at the gate side and a metal1 bar joins the contacts there. Sources and drains
# are gathered by metal2 bars across the stripes. PMOS gates and sources leave upward and drains
# downward, NMOS the other way round. Returns the straps as net, x, y and way.
proc mosdraw {record nets} {
    lassign $nets drain gate source
    dict with record {}
    set side [expr {[string match p* $device] ? 1 : -1}]
    set heads [lmap r $heads {if {[lindex [center $r] 1] * $side > 0} {set r} else continue}]
    set stripes [lsort -real [lmap r $contacts {
        lassign $r x1 y1 x2 y2
        if {$y2 - $y1 > 1.0} {lindex [center $r] 0} else continue
    }]]

    # Gate side
    set hx1 [tcl::mathfunc::min {*}[lmap r $heads {lindex $r 0}]]
    set hx2 [tcl::mathfunc::max {*}[lmap r $heads {lindex $r 2}]]
    lassign [lindex $heads 0] - hy1 - hy2
    set hy [expr {($hy1 + $hy2) / 2.0}]
    if {$nf > 1} {
        set px1 [tcl::mathfunc::min {*}[lmap r $fingers {lindex $r 0}] [expr {$hx1 - 0.08}]]
        set px2 [tcl::mathfunc::max {*}[lmap r $fingers {lindex $r 2}] [expr {$hx2 + 0.08}]]
        if {$side > 0} {
            rect poly [expr {$ox + $px1}] [expr {$oy + $w / 2.0 + 0.08}] [expr {$ox + $px2}] [expr {$oy + $hy2 + 0.08}]
        } else {
            rect poly [expr {$ox + $px1}] [expr {$oy + $hy1 - 0.08}] [expr {$ox + $px2}] [expr {$oy - $w / 2.0 - 0.08}]
        }
    }
    set gx [expr {[lindex $stripes end] + 0.2}]
    rect metal1 [expr {$ox + $hx1 - 0.03}] [expr {$oy + $hy1 - 0.03}] [expr {$ox + $gx + 0.16}] [expr {$oy + $hy2 + 0.03}]
    square metal1 [expr {$ox + $gx}] [expr {$oy + $hy}] 0.32 0.26
    square via1 [expr {$ox + $gx}] [expr {$oy + $hy}] 0.26 0.26
    set straps [list [list $gate [expr {$ox + $gx}] [expr {$oy + $hy}] $side]]

    # The contacts on the far end only need enough metal1 to meet the minimum area.
    set far [lmap r [dict get $record heads] {if {[lindex [center $r] 1] * $side < 0} {set r} else continue}]
    if {[llength $far]} {
        set fx1 [tcl::mathfunc::min {*}[lmap r $far {lindex $r 0}]]
        set fx2 [tcl::mathfunc::max {*}[lmap r $far {lindex $r 2}]]
        lassign [lindex $far 0] - fy1 - fy2
        rect metal1 [expr {$ox + $fx1 - 0.03}] [expr {$oy + $fy1 - 0.03}] [expr {$ox + max($fx2 + 0.03, $fx1 + 0.37)}] [expr {$oy + $fy2 + 0.03}]
    }

    # Source and drain bars, sources on the outer stripes
    foreach net [list $source $drain] parity {0 1} way [list $side [expr {-$side}]] {
        set xs {}
        set i 0
        foreach sx $stripes {
            if {$i % 2 == $parity} {lappend xs $sx}
            incr i
        }
        set by [expr {$oy + $way * $w / 4.0}]
        hline metal2 $by [expr {$ox + [lindex $xs 0] - 0.2}] [expr {$ox + [lindex $xs end] + 0.2}] 1.0
        foreach sx $xs {
            foreach dy {-0.25 0.25} {
                square metal1 [expr {$ox + $sx}] [expr {$by + $dy}] 0.26 0.32
                square via1 [expr {$ox + $sx}] [expr {$by + $dy}] 0.26 0.26
            }
            if {$way == $side && abs($sx - $gx) < 0.5} continue
            lappend straps [list $net [expr {$ox + $sx}] $by $way]
        }
    }
    return $straps
}

# SELECTOR PLAN
# Each half of a selector drives one output, the same half in both rows, and is placed outward
# from the selector's centre. Name (k is the selector), device, finger width, fingers, side, and
# nets drain gate source.
set pmosrow {
    XPk4 pfet_01v8 4 2 left {DP G0P VREFN}
    XPk1 pfet_01v8 5 12 left {DP G1P VREFP}
    XPk2 pfet_01v8 4 2 right {DN G1P VREFN}
    XPk3 pfet_01v8 5 12 right {DN G0P VREFP}
}
set nmosrow {
    XNk4 nfet_01v8 5 4 left {DP G0N VREFN}
    XNk1 nfet_01v8 4 1 left {DP G1N VREFP}
    XNk2 nfet_01v8 5 4 right {DN G1N VREFN}
    XNk3 nfet_01v8 4 1 right {DN G0N VREFP}
}

# Places one row of one selector about its centre and returns the records.
proc row {devices k centre y} {
    set records {}
    set left [expr {$centre - $::gap / 2.0}]
    set right [expr {$centre + $::gap / 2.0}]
    foreach {name device w nf side nets} $devices {
        set name [string map [list k $k] $name]
        if {$side eq "left"} {
            set record [mosplace $name $device $w $nf $left $y right]
            set left [expr {[lindex [bounds $record] 0] - $::gap}]
        } else {
            set record [mosplace $name $device $w $nf $right $y left]
            set right [expr {[lindex [bounds $record] 2] + $::gap}]
        }
        lappend records [dict replace $record nets $nets k $k]
    }
    return $records
}

# CHANNELS BELOW THE ROWS
# The reference ports sit in the lowest channel, where the three selectors' branches meet.
set y [channel port {VREFP 1.0 VREFN 1.0} 0.0]
set y [channel bottom {VSS 1.0 G0N 0.5 G1N 0.5 VREFN 1.0 VREFP 1.0} $y]

# NMOS ROW
# Bottoms aligned, so the guard rings' metal1 meets in one VSS rail.
set cells 0
set nmos [row $nmosrow 1 0 $y]
set nmosY $y
set nmosTop $y
foreach r $nmos {set nmosTop [expr {max($nmosTop, [lindex [bounds $r] 3])}]}
set y [channel middle {DN 0.6 DP 0.6} $nmosTop]

# PMOS ROW
# Tops aligned for the VDD rail. The first selector sets the pitch.
set pmos [row $pmosrow 1 0 $y]
set x1 [tcl::mathfunc::min {*}[lmap r $pmos {lindex [bounds $r] 0}]]
set x2 [tcl::mathfunc::max {*}[lmap r $pmos {lindex [bounds $r] 2}]]
set pitch [expr {$x2 - $x1 + $selgap}]
set half [expr {($x2 - $x1) / 2.0}]
foreach k {2 3} {
    set c [expr {($k - 1) * $pitch}]
    lappend nmos {*}[row $nmosrow $k $c $nmosY]
    lappend pmos {*}[row $pmosrow $k $c $y]
}
set pmosTop $y
foreach r $pmos {set pmosTop [expr {max($pmosTop, [lindex [bounds $r] 3])}]}
set pmos [lmap r $pmos {
    set top [lindex [bounds $r] 3]
    dict set r oy [shift [dict get $r name] 0 [expr {$pmosTop - $top}] [dict get $r oy]]
}]
set pmosY [tcl::mathfunc::min {*}[lmap r $pmos {lindex [bounds $r] 1}]]
set left [expr {-$half}]
set right [expr {2 * $pitch + $half}]

# One n-well over every PMOS
rect nwell [expr {$left - 0.265}] [expr {$pmosY - 0.265}] [expr {$right + 0.265}] [expr {$pmosTop + 0.265}]

# CHANNELS ABOVE THE ROWS
set y [channel top {VREFP 1.0 VREFN 1.0 G1P 0.5 G0P 0.5 VDD 1.0} $pmosTop]
set y [channel spread {MB2 0.5 MA2 0.5 MB1 0.5 MA1 0.5 G0N 0.5 G1N 0.5 G0P 0.5 G1P 0.5} $y]
set y [channel trunk {G1P 0.5 G1N 0.5 G0P 0.5 G0N 0.5} $y]
set rowY [expr {$y + 0.24}]
channel input {PD 0.5 BSB 0.5 BS 0.5} [expr {$rowY + 2.96}]

# SELECTOR STRAPS
foreach r [concat $nmos $pmos] {
    set k [dict get $r k]
    set outer [expr {[string match p* [dict get $r device]] ? "top" : "bottom"}]
    foreach strap [mosdraw $r [dict get $r nets]] {
        lassign $strap net x sy way
        if {$net in {DP DN}} {
            strap $x $sy middle $net $k
        } else {
            strap $x $sy $outer $net $k
        }
    }
}

# WELL AND SUBSTRATE RAILS
# The guard rings' metal1 runs on as one rail along each row, strapped to VDD or VSS at both ends
# and between the selectors.
set ends [list [expr {$left - 0.7}] [expr {$pitch - $half - $selgap / 2.0}] \
    [expr {2 * $pitch - $half - $selgap / 2.0}] [expr {$right + 0.7}]]
foreach {ry channel net} [list $pmosTop top VDD $nmosY bottom VSS] {
    hline metal1 $ry [expr {$left - 1.0}] [expr {$right + 1.0}] 0.29
    foreach x $ends {
        square metal1 $x $ry 0.26 0.32
        square via1 $x $ry 0.26 0.26
        strap $x $ry $channel $net 0
    }
}

# REFERENCES AND OUTPUTS
# Each selector takes its references on its own pair of metal4 drops, and they meet the other
# selectors' only at the port, the middle selector's drop, so no wire carries two selectors' current.
foreach k {1 2 3} {
    set c [expr {($k - 1) * $pitch}]
    foreach net {VREFP VREFN} {
        set x [expr {$c + [dict get $drops $net]}]
        vline metal4 $x $trackY(top,$net) $trackY(port,$net) [expr {2 * $drop}]
        land $x [expr {2 * $drop}] top $net $k
        land $x [expr {2 * $drop}] bottom $net $k
        land $x [expr {2 * $drop}] port $net 0
        if {$k == 2} {set portX($net) $x}
    }
    foreach net {DP DN} {
        set x [expr {$c + [dict get $drops $net]}]
        vline metal4 $x $trackY(middle,$net) 0.0 $drop
        land $x $drop middle $net $k
        set name [string map [list P ${k}P N ${k}N] D[string index $net 1]]
        set portX($name) [list $x 0.3]
    }
}

# GATE LINES
# Every gate line reaches the three selectors by branches of equal length from one point above the
# middle selector. The outer branches run a pitch sideways on one track and drop. The middle branch
# makes the same pitch as a hairpin on two lower tracks, half a pitch out and back, then drops.
foreach {net target first second way} {
    G1P top MA1 MA2 -1
    G0P top MA1 MA2 1
    G1N bottom MB1 MB2 -1
    G0N bottom MB1 MB2 1
} {
    set dx [dict get $drops $net]
    set ys $trackY(spread,$net)
    set yt $trackY($target,$net)
    set star [expr {$pitch + $dx}]
    hline metal3 $ys [expr {$dx - 0.35}] [expr {2 * $pitch + $dx + 0.35}] 0.5
    foreach k {1 3} {
        set x [expr {($k - 1) * $pitch + $dx}]
        vline metal4 $x $ys $yt $drop
        square via3 $x $ys $drop 0.46
        land $x $drop $target $net $k
    }
    set turn [expr {$star + $way * $pitch / 2.0}]
    set y1 $trackY(spread,$first)
    set y2 $trackY(spread,$second)
    vline metal4 $star $trackY(trunk,$net) $y1 $drop
    square via3 $star $ys $drop 0.46
    land $star $drop trunk $net 0
    set ends [list [expr {$star - $way * 0.35}] [expr {$turn + $way * 0.35}]]
    hline metal3 $y1 {*}$ends 0.5
    vline metal4 $turn $y1 $y2 $drop
    hline metal3 $y2 {*}$ends 0.5
    foreach point [list [list $star $y1] [list $turn $y1] [list $turn $y2] [list $star $y2]] {
        square via3 {*}$point $drop 0.46
    }
    vline metal4 $star $y2 $yt $drop
    land $star $drop $target $net 2
}

# ENABLES AND DRIVERS
# Two mirrored chains with the drivers' outputs at the middle, the G1 chain on the left. Kit cell,
# instance, mirrored.
set chain {
    tapvpwrvgnd_1 T1 0
    nor3_1 X1 0
    inv_2 X3 0
    inv_4 X4 0
    inv_8 X5 0
    inv_4 X6 0
    tapvpwrvgnd_1 T2 0
    inv_4 X10 1
    inv_8 X9 1
    inv_4 X8 1
    inv_2 X7 1
    nor3_1 X2 1
    tapvpwrvgnd_1 T3 0
}
set rowWidth 0
foreach {name instance mirrored} $chain {
    lassign [kitcell $name] w pins
    set rowWidth [expr {$rowWidth + $w}]
}
set x [expr {$pitch - $rowWidth / 2.0}]
set rowLeft $x
foreach {name instance mirrored} $chain {
    lassign [kitcell $name] w pins
    box values [expr {round($x * 200)}] [expr {round($rowY * 200)}] [expr {round($x * 200)}] [expr {round($rowY * 200)}]
    getcell sky130_fd_sc_hd__$name
    identify $instance
    if {$mirrored} {sideways}
    select clear
    dict for {pin points} $pins {
        set pin$instance.$pin [lmap p $points {
            lassign $p px py
            list [expr {$x + ($mirrored ? $w - $px : $px)}] [expr {$rowY + $py}]
        }]
    }
    set x [expr {$x + $w}]
}
set rowRight $x

# The pin of a kit cell nearest one side: leftmost or rightmost.
proc pin {instance name which} {
    set points [lsort -real -index 0 [set ::pin$instance.$name]]
    expr {$which eq "left" ? [lindex $points 0] : [lindex $points end]}
}

proc contact {point} {
    lassign $point x y
    square mcon $x $y 0.17 0.17
    square metal1 $x $y 0.29 0.23
}

# Metal1 from one pin along its own height, then up or down to the other.
proc link {from to} {
    contact $from
    contact $to
    lassign $from x1 y1
    lassign $to x2 y2
    set overhang [expr {$x2 > $x1 ? 0.145 : -0.145}]
    hline metal1 $y1 $x1 [expr {$x2 + $overhang}] 0.23
    if {$y2 != $y1} {
        vline metal1 $x2 [expr {$y1 + ($y2 > $y1 ? -0.115 : 0.115)}] $y2 0.29
    }
}

# A pin strapped on metal2 to a track of a channel above or below the row.
proc lift {point channel net} {
    lassign $point x y
    contact $point
    square metal1 $x $y 0.26 0.32
    square via1 $x $y 0.26 0.26
    strap $x $y $channel $net 0
}

link [pin X1 Y left] [pin X3 A left]
link [pin X3 Y left] [pin X4 A left]
link [pin X4 Y left] [pin X5 A left]
link [pin X5 Y right] [pin X6 A left]
link [pin X2 Y left] [pin X7 A right]
link [pin X7 Y left] [pin X8 A right]
link [pin X8 Y left] [pin X9 A right]
link [pin X9 Y left] [pin X10 A right]

lift [pin X1 A left] input BSB
lift [pin X1 B left] input PD
lift [pin X2 A left] input BS
lift [pin X2 B left] input PD
lift [pin X1 C left] trunk G0N
lift [pin X2 C left] trunk G1N
lift [pin X5 Y right] trunk G1P
lift [pin X6 Y left] trunk G1N
lift [pin X9 Y left] trunk G0P
lift [pin X10 Y left] trunk G0N
foreach net {PD BSB BS} {
    reach input $net 0 [expr {$rowLeft + 0.3}]
    reach input $net 0 [expr {$rowRight - 0.3}]
}

# POWER
# The cell row's rails run left to two metal2 spines that drop to the VDD and VSS tracks.
set vddX [expr {$left - 4.5}]
set vssX [expr {$left - 3.0}]
hline metal1 [expr {$rowY + 2.72}] $vddX $rowLeft 0.48
hline metal1 $rowY $vssX $rowLeft 0.48
foreach {x ry channel net} [list $vddX [expr {$rowY + 2.72}] top VDD $vssX $rowY bottom VSS] {
    square metal1 $x $ry 0.26 0.48
    square via1 $x $ry 0.26 0.26
    strap $x $ry $channel $net 0
}

# TRACKS
foreach key [array names reach] {
    lassign [split $key ,] channel net piece
    set xs $reach($key)
    set ty $trackY($channel,$net)
    set w $trackW($channel,$net)
    hline metal3 $ty [expr {[tcl::mathfunc::min {*}$xs] - 0.35}] [expr {[tcl::mathfunc::max {*}$xs] + 0.35}] $w
}

# LABELS
set places [dict create \
    BS [list [expr {$rowLeft + 0.3}] $trackY(input,BS)] \
    BSB [list [expr {$rowLeft + 0.3}] $trackY(input,BSB)] \
    PD [list [expr {$rowLeft + 0.3}] $trackY(input,PD)] \
    VREFP [list $portX(VREFP) $trackY(port,VREFP)] \
    VREFN [list $portX(VREFN) $trackY(port,VREFN)] \
    VDD [list $vddX $trackY(top,VDD)] \
    VSS [list $vssX $trackY(bottom,VSS)]]
foreach net {D1P D1N D2P D2N D3P D3N} {dict set places $net $portX($net)}
foreach net {BS BSB PD VREFP VREFN D1P D1N D2P D2N D3P D3N VDD VSS} {
    lassign [dict get $places $net] lx ly
    box values [expr {round($lx * 200)}] [expr {round($ly * 200)}] [expr {round($lx * 200)}] [expr {round($ly * 200)}]
    label $net c [expr {[string match D* $net] ? "metal4" : "metal3"}]
    port make
}

select top cell
writeall force dac
gds write [file join [file dirname $out] dac.gds]
quit -noprompt
