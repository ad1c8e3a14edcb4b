# SETUP
source [file join [file dirname [file normalize [info script]]] devices.tcl]
set out [setup comp build/layout/comp]
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

# GEOMETRY
set pitch 1.0                       ;# track pitch, metal3 0.4 wide
set margin 2.0                      ;# channel edge to the nearest track or device
set gap 2.0                         ;# between device cells; keeps separate n-wells apart
set stripe 1.17                     ;# resistor stripe pitch, the same as inside a snake
set strap 0.3                       ;# metal2 strap width, as wide as a via2 landing

# PLAN
# Row 0: the summing divider, one row of equal stripes. Each 444 k leg is two snakes of 13 stripes
# in series, placed in the order XR2 XR4 XR1 XR3 XR4 XR2, so both 444 k legs have their centroid
# at the middle of the row and the two 18 k stripes sit on either side of it. A single stripe tied
# to VSS closes each end. The last snake is mirrored to bring both gate ends near the middle.
# Name, stripe length, stripes, centre stripe, mirrored, top net, bottom net.
set resistors {
    RDUM1 36.246 1 0 0 VSS VSS
    XR2A 36.246 13 7 0 DN RPM
    XR4A 36.246 13 20 0 DP RNM
    XR1 37.1 1 27 0 GP INP
    XR3 37.1 1 28 0 GN INN
    XR4B 36.246 13 35 0 GN RNM
    XR2B 36.246 13 48 1 GP RPM
    RDUM2 36.246 1 55 0 VSS VSS
}

# Rows 1 to 3: the StrongARM, mirrored about the middle of the divider; the devices right of the
# middle are drawn mirrored too. Name, device, finger width, length, fingers, diffusion stripes
# from the left, gates from the left, body. Gates are strapped down to the channel below the row
# and the rest up to the one above.
# The input pair is one diffusion of eight 1 um fingers, XM1 XM2 XM2 XM1 in pairs around a drain,
# so DA and DB get equal drain area. A dummy closes each end. The tail XM0 is two single fingers:
# at this length the generator would put the gate contacts of two fingers on opposite sides.
set mosrows {
    {
        DUMMY1 nfet_01v8 2 0.5 1 {VSS VSS} {VSS} VSS
        XM12 nfet_01v8 1 0.5 8 {TAIL DA TAIL DB TAIL DB TAIL DA TAIL} {GP GP GN GN GN GN GP GP} VSS
        DUMMY2 nfet_01v8 2 0.5 1 {VSS VSS} {VSS} VSS
    } {
        XM3 nfet_01v8 2 0.15 1 {DA OA} {OB} VSS
        XM0L nfet_01v8 2 0.15 1 {VSS TAIL} {CKSA} VSS
        XM0R nfet_01v8 2 0.15 1 {TAIL VSS} {CKSA} VSS
        XM4 nfet_01v8 2 0.15 1 {OB DB} {OA} VSS
    } {
        XM9 pfet_01v8 1 0.15 1 {VDD DA} {CKSA} VDD
        XM7 pfet_01v8 1 0.15 1 {VDD OA} {CKSA} VDD
        XM5 pfet_01v8 2 0.15 1 {VDD OA} {OB} VDD
        XM6 pfet_01v8 2 0.15 1 {OB VDD} {OA} VDD
        XM8 pfet_01v8 1 0.15 1 {OB VDD} {CKSA} VDD
        XM10 pfet_01v8 1 0.15 1 {DB VDD} {CKSA} VDD
    }
}
# Row 4: the kit's cells in one row, every pin strapped down. The buffers and the SR latch are
# mirrored about the middle, X5 and X8 flipped, so OA and OB see equal wiring. Name, cell,
# flipped, nets in the order of the pin list below.
set logic {
    TAPL tapvpwrvgnd_1 0 {}
    X1 inv_1 0 {PD PDB}
    X2 nand2_1 0 {CLK PDB CKN}
    X3 inv_4 0 {CKN CKSA}
    X4 nor2_1 0 {CLK PD CKFF}
    X7 nand2_1 0 {SA QB Q}
    X5 buf_1 1 {OA SA}
    X6 buf_1 0 {OB SB}
    X8 nand2_1 1 {SB Q QB}
    TAPM tapvpwrvgnd_1 0 {}
    X9 dfxtp_1 0 {CKFF Q QR}
    X10 inv_1 0 {QR QRN}
    X11 inv_2 0 {QRN BS}
    X12 inv_2 0 {QR BSB}
    TAPR tapvpwrvgnd_1 0 {}
}

# Contact points of the kit cells' pins in um of the cell. Each lies on the pin's own li1 and
# keeps the landing pad clear of the cell's metal1; in dfxtp_1 that moves D below and Q above the
# label.
set kitpins {
    inv_1 {A {0.445 1.19} Y {0.905 1.19}}
    inv_2 {A {0.23 1.19} Y {0.69 1.19}}
    inv_4 {A {0.23 1.19} Y {2.07 1.19}}
    nand2_1 {A {1.145 1.19} B {0.225 1.19} Y {0.685 1.19}}
    nor2_1 {A {1.15 1.19} B {0.23 1.19} Y {0.69 1.58}}
    buf_1 {A {0.23 1.19} X {1.14 1.87}}
    dfxtp_1 {CLK {0.23 1.19} D {1.51 1.0} Q {7.05 1.80}}
    tapvpwrvgnd_1 {}
}

# DEVICES
# A generated device gets a name of this block and is placed by its origin, which the generator
# puts at the middle of the device.
proc make {name type params} {
    set p [sky130::sky130_fd_pr__${type}_defaults]
    foreach {key value} $params {dict set p $key $value}
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$p
    set cell [instance list celldef $name]
    select cell $name
    delete
    if {![string match comp_* $cell]} {
        cellname rename $cell comp_$cell
        set cell comp_$cell
    }
    writeall force $cell
    return $cell
}

proc put {cell name x y {mirror 0}} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [q $x]um [q $y]um
    identify $name
    if {$mirror} {
        select cell $name
        sideways
    }
}

# Bounding box of the listed layers of a cell, in um of the cell.
proc extent {cell layers} {
    set all {}
    foreach layer $layers {lappend all {*}[shapes $cell $layer]}
    list [tcl::mathfunc::min {*}[lmap r $all {lindex $r 0}]] [tcl::mathfunc::min {*}[lmap r $all {lindex $r 1}]] \
        [tcl::mathfunc::max {*}[lmap r $all {lindex $r 2}]] [tcl::mathfunc::max {*}[lmap r $all {lindex $r 3}]]
}

# TRACKS
# A pin is a terminal strapped on metal2 to its net's metal3 track in a channel, below row c.
proc pin {channel net x y kind} {
    lappend ::pins [list $channel $net $x $y $kind]
}

proc need {channel net} {
    set ::needs($channel,$net) 1
}

foreach {name length count centre mirror top bottom} $resistors {
    need 1 $top
    need 0 $bottom
}
need 0 VSS
set row 1
foreach devices $mosrows {
    foreach {name type w l nf stripes gates body} $devices {
        foreach net $gates {need $row $net}
        foreach net [concat $stripes $body] {need [expr {$row + 1}] $net}
    }
    incr row
}
need 1 VSS
foreach {name cell flipped nets} $logic {
    foreach net $nets {need 4 $net}
}
need 4 VSS
need 4 VDD

# Track order from the bottom where it matters, the rest above in name order. A strap must not
# pass a track of another net that a strap from the other side reaches at the same place, which
# the clearance check below enforces.
# The pair and latch nodes lie in adjacent pairs between static tracks. A moving net beside such
# a pair gets a second, unstrapped track (NET+) the same distance away on the other side, so that
# both nodes of the pair couple to it alike; VSS+ is a shield. DA and DB swap places in channel 2,
# where the pair has two straps each, so that their straps add up to the same length.
set orders {
    1 {DN DP GP GN VSS}
    2 {TAIL VSS DB DA VSS+ TAIL+ VSS+ CKSA+ VSS+ OA OB VSS+ CKSA}
    3 {TAIL VSS DA DB VSS+ TAIL+ VSS+ CKSA+ VSS+ OA OB VSS+ CKSA}
    4 {VSS+ DA DB VSS+ OA OB VDD VSS+}
}
set channels 5
for {set c 0} {$c < $channels} {incr c} {
    set order {}
    set copies 0
    if {[dict exists $orders $c]} {
        foreach net [dict get $orders $c] {
            lappend order [expr {[string match *+ $net] ? "$net[incr copies]" : $net}]
        }
    }
    foreach key [lsort [array names needs $c,*]] {
        set net [lindex [split $key ,] 1]
        if {$net ni $order} {lappend order $net}
    }
    set tracks($c) $order
}

proc channel {c y} {
    global tracks trackY pitch margin
    set i 0
    foreach net $tracks($c) {
        set trackY($c,$net) [expr {$y + $margin + $i * $pitch}]
        incr i
    }
    expr {$y + 2 * $margin + max(0, $i - 1) * $pitch}
}

# ROW 0
set pins {}
set y [channel 0 0]
set half 0
set cells {}
foreach {name length count centre mirror top bottom} $resistors {
    set cell [make $name res_high_po_0p69 [list l $length nx $count snake [expr {$count > 1}] guard 0]]
    lassign [extent $cell {xpolycontact ppolyres}] x1 y1 x2 y2
    set half [expr {max($half, $y2)}]
    lappend cells $cell
}
set ycentre [expr {$y + $half}]
foreach {name length count centre mirror top bottom} $resistors cell $cells {
    set x [expr {$centre * $stripe}]
    put $cell $name $x $ycentre $mirror
    set sign [expr {$mirror ? -1 : 1}]
    set vias [shapes $cell viali]
    foreach r [shapes $cell xpolycontact] {
        lassign [center $r] cx cy
        set px [expr {$x + $sign * $cx}]
        set py [expr {$ycentre + $cy}]
        # The snake has no li to metal1 via at its ends.
        set covered 0
        foreach v $vias {
            lassign [center $v] vx vy
            if {abs($vx - $cx) < 0.3 && abs($vy - $cy) < 1.5} {set covered 1}
        }
        if {!$covered} {
            square metal1 $px $py 0.37 1.2
            square mcon $px $py 0.25 1.0
        }
        if {$cy > 0} {pin 1 $top $px $py via} else {pin 0 $bottom $px $py via}
    }
}
set xcentre [expr {27.5 * $stripe}]
set array [list -0.345 [expr {$ycentre - $half}] [expr {55 * $stripe + 0.345}] [expr {$ycentre + $half}]]

# ROWS 1 TO 3
# Places a transistor with the lower edge of its fixed box at y and its middle at x, mirrored if
# asked, and pins its gates to the channel below and the rest to the one above.
proc mos {name cell x y stripes gates body row mirror} {
    shapes $cell FIXED_BBOX
    lassign $::fixed fx1 fy1 fx2 fy2
    if {$mirror} {lassign [list [expr {-$fx2}] [expr {-$fx1}]] fx1 fx2}
    set oy [expr {$y - $fy1}]
    put $cell $name $x $oy $mirror
    set gatepads {}
    set stripepads {}
    foreach r [shapes $cell viali] {
        lassign $r x1 y1 x2 y2
        if {$mirror} {set r [list [expr {-$x2}] $y1 [expr {-$x1}] $y2]}
        lassign [center $r] cx cy
        if {abs($cx - $fx1) < 0.2 || abs($cx - $fx2) < 0.2} continue
        if {$y2 - $y1 < 0.2} {lappend gatepads $r} else {lappend stripepads [list $cx $cy]}
    }
    set gatepads [lsort -real -index 0 $gatepads]

    # Gates of one net joined on metal1 and strapped once, others strapped one by one.
    if {[llength [lsort -unique $gates]] == 1} {
        set gx1 [tcl::mathfunc::min {*}[lmap r $gatepads {lindex $r 0}]]
        set gx2 [tcl::mathfunc::max {*}[lmap r $gatepads {lindex $r 2}]]
        lassign [lindex $gatepads 0] - gy1 - gy2
        if {[llength $gatepads] > 1} {
            rect metal1 [expr {$x + $gx1 - 0.03}] [expr {$oy + $gy1 - 0.03}] [expr {$x + $gx2 + 0.03}] [expr {$oy + $gy2 + 0.03}]
        }
        pin $row [lindex $gates 0] [expr {$x + ($gx1 + $gx2) / 2.0}] [expr {$oy + ($gy1 + $gy2) / 2.0}] gate
    } else {
        foreach r $gatepads net $gates {
            lassign [center $r] cx cy
            pin $row $net [expr {$x + $cx}] [expr {$oy + $cy}] gate
        }
    }

    foreach s [lsort -real -index 0 $stripepads] net $stripes {
        pin [expr {$row + 1}] $net [expr {$x + [lindex $s 0]}] [expr {$oy + [lindex $s 1]}] via
    }
    set ring [expr {$mirror ? $fx2 : $fx1}]
    pin [expr {$row + 1}] $body [expr {$x + $ring}] [expr {$oy + $fy2 - 0.6}] via
    expr {$oy + $fy2}
}

set row 1
set ybase [expr {$ycentre + $half + $margin}]
foreach devices $mosrows {
    set y [channel $row $ybase]
    set width [expr {-$gap}]
    set placed {}
    foreach {name type w l nf stripes gates body} $devices {
        set cell [make $name $type [list w $w l $l nf $nf topc 0 botc 1 viagl 100]]
        shapes $cell FIXED_BBOX
        set size [expr {[lindex $::fixed 2] - [lindex $::fixed 0]}]
        set width [expr {$width + $size + $gap}]
        lappend placed [list $name $cell $size $stripes $gates $body]
    }
    set x [expr {$xcentre - $width / 2.0}]
    set ytop $y
    foreach item $placed {
        lassign $item name cell size stripes gates body
        set middle [expr {$x + $size / 2.0}]
        set top [mos $name $cell $middle $y $stripes $gates $body $row [expr {$middle > $xcentre + 0.01}]]
        set ytop [expr {max($ytop, $top)}]
        set x [expr {$x + $size + $gap}]
    }
    set extent($row) [list [expr {$xcentre - $width / 2.0}] $y [expr {$xcentre + $width / 2.0}] $ytop]
    set ybase [expr {$ytop + $margin}]
    incr row
}

# ROW 4
set y [channel 4 $ybase]
set widths {}
foreach {name cell flipped nets} $logic {
    set file [open $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__$cell.mag]
    regexp {FIXED_BBOX 0 0 (\d+) } [read $file] -> size
    close $file
    lappend widths [expr {$size * 0.005}]
}
set split 0
foreach {name cell flipped nets} $logic size $widths {
    if {$name eq "X6"} break
    set split [expr {$split + $size}]
}
set x [expr {$xcentre - $split}]
set logicleft $x
foreach {name cell flipped nets} $logic size $widths {
    put sky130_fd_sc_hd__$cell $name $x $y $flipped
    set places [dict get $kitpins $cell]
    foreach {port point} $places net $nets {
        lassign $point px py
        set px [expr {$flipped ? $size - $px : $px}]
        pin 4 $net [expr {$x + $px}] [expr {$y + $py}] li
    }
    # Rails are strapped at the taps, VPWR at the left and the middle, VGND at the right.
    if {$name in {TAPL TAPM}} {pin 4 VDD [expr {$x + 0.23}] [expr {$y + 2.72}] via}
    if {$name eq "TAPR"} {pin 4 VSS [expr {$x + 0.23}] $y via}
    set x [expr {$x + $size}]
}
set logictop [expr {$y + 2.72}]

# GUARD RINGS
# A p+ tap ring around the divider and one around the StrongARM, each tied to VSS in the channel
# below it. The transistors keep their own rings too.
proc ring {x1 y1 x2 y2 channel} {
    pin $channel VSS {*}[guard $x1 $y1 $x2 $y2] via
}

lassign $array x1 y1 x2 y2
ring [expr {$x1 - 1.0}] [expr {$y1 - 1.0}] [expr {$x2 + 1.0}] [expr {$y2 + 1.0}] 0
set left [tcl::mathfunc::min {*}[lmap r {1 2 3} {lindex $extent($r) 0}]]
set right [tcl::mathfunc::max {*}[lmap r {1 2 3} {lindex $extent($r) 2}]]
ring [expr {$left - 1.0}] [expr {[lindex $extent(1) 1] - 1.0}] [expr {$right + 1.0}] [expr {[lindex $extent(3) 3] + 1.0}] 1

# CLEARANCE
# Two straps of different nets in one channel must not meet. Stops the script if they would.
foreach p $pins {
    lassign $p c net x y kind
    set ty $trackY($c,$net)
    set span [expr {$ty > $y ? [list [expr {$y - 0.16}] [expr {$ty + 0.2}]] : [list [expr {$ty - 0.2}] [expr {$y + 0.16}]]}]
    lappend spans($c) [list $net $x {*}$span]
}
foreach c [array names spans] {
    set list $spans($c)
    set n [llength $list]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $list $i] net1 x1 lo1 hi1
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $list $j] net2 x2 lo2 hi2
            if {$net1 eq $net2 || abs($x1 - $x2) >= 0.435} continue
            if {$lo1 < $hi2 + 0.14 && $lo2 < $hi1 + 0.14} {
                error "straps of $net1 and $net2 meet in channel $c at x $x1 and $x2"
            }
        }
    }
}

# STRAPS
set count 0
foreach p $pins {
    lassign $p c net x y kind
    set ty $trackY($c,$net)
    lappend reach($c,$net) $x
    # Short overhang at the terminal end, to clear the gate strap of a small device.
    if {$ty > $y} {
        set lo [expr {$y - 0.16}]
        set hi [expr {$ty + 0.2}]
    } else {
        set lo [expr {$ty - 0.2}]
        set hi [expr {$y + 0.16}]
    }
    switch $kind {
        via {square metal1 $x $y 0.26 0.32}
        gate {square metal1 $x $y 0.32 0.26}
        li {
            square mcon $x $y 0.17 0.17
            square metal1 $x $y 0.26 0.32
        }
    }
    square via1 $x $y 0.26 0.26
    rect metal2 [expr {$x - $strap / 2}] $lo [expr {$x + $strap / 2}] $hi

    # Straps of one net that nearly touch are merged, and share one via2.
    set shared 0
    foreach other [array names landed $c,$net,*] {
        lassign $landed($other) ox olo ohi
        if {abs($ox - $x) >= 0.44 || $lo >= $ohi || $olo >= $hi} continue
        rect metal2 [expr {min($x, $ox) - $strap / 2}] [expr {max($lo, $olo)}] [expr {max($x, $ox) + $strap / 2}] [expr {min($hi, $ohi)}]
        set shared 1
    }
    set landed($c,$net,[incr count]) [list $x $lo $hi]
    if {!$shared} {square via2 $x $ty 0.28 0.28}
}

# TRACKS AND SPINES
# A net with tracks in several channels joins them on metal2 spines beside the rows it crosses.
# The pair and latch nodes get one spine each, A left and B right at mirrored places and of equal
# length; every other such net gets one on either side, so that it passes both halves alike.
set pairs {DA DB OA OB}
foreach key [array names trackY] {
    lassign [split $key ,] c entry
    dict lappend used [lindex [split $entry +] 0] $key
}
set spines {}
foreach net [concat $pairs [lsort [lmap net [dict keys $used] {if {$net in $pairs} continue; set net}]]] {
    set keys [lsort [dict get $used $net]]
    set reached [lsort -unique -integer [lmap key $keys {lindex [split $key ,] 0}]]
    if {[llength $reached] < 2} continue
    set radius 0
    foreach p $pins {
        lassign $p c - x
        if {$c >= [lindex $reached 0] && $c <= [lindex $reached end]} {
            set radius [expr {max($radius, abs($x - $xcentre))}]
        }
    }
    set ys [lmap key $keys {set trackY($key)}]
    if {$net in $pairs} {
        set mate [lindex $pairs [expr {[lsearch $pairs $net] ^ 1}]]
        lappend ys {*}[lmap key [dict get $used $mate] {set trackY($key)}]
    }
    set ylo [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set yhi [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    set sides [expr {$net in $pairs ? ($net in {DB OB} ? 1 : -1) : {-1 1}}]
    foreach side $sides {
        set offset [expr {$radius + $margin}]
        while 1 {
            set sx [expr {$xcentre + $side * $offset}]
            set clear 1
            foreach s $spines {
                lassign $s ox olo ohi
                if {abs($ox - $sx) < 0.6 && $ylo < $ohi + 0.2 && $olo < $yhi + 0.2} {set clear 0}
            }
            if {$clear} break
            set offset [expr {$offset + $pitch}]
        }
        lappend spines [list $sx $ylo $yhi]
        rect metal2 [expr {$sx - 0.15}] $ylo [expr {$sx + 0.15}] $yhi
        foreach key $keys {
            square via2 $sx $trackY($key) 0.28 0.28
            lappend reach($key) $sx
        }
    }
}

# Static tracks run the whole width of their channel, and copies from spine to spine. The tracks
# of a pair are widened to mirror each other.
foreach key [array names trackY] {
    lassign [split $key ,] c entry
    set net [lindex [split $entry +] 0]
    if {$net in {VSS VDD}} {
        set xs {}
        foreach other [array names reach $c,*] {lappend xs {*}$reach($other)}
        foreach s $spines {
            lassign $s sx lo hi
            if {$lo <= $trackY($key) && $trackY($key) <= $hi} {lappend xs $sx}
        }
        set reach($key) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
}
foreach {a b} $pairs {
    for {set c 0} {$c < $channels} {incr c} {
        if {![info exists reach($c,$a)] || ![info exists reach($c,$b)]} continue
        set mirrorA [lmap v $reach($c,$a) {expr {2 * $xcentre - $v}}]
        set mirrorB [lmap v $reach($c,$b) {expr {2 * $xcentre - $v}}]
        lappend reach($c,$a) {*}$mirrorB
        lappend reach($c,$b) {*}$mirrorA
    }
}
foreach key [array names trackY] {
    set ty $trackY($key)
    rect metal3 [expr {[tcl::mathfunc::min {*}$reach($key)] - 0.3}] [expr {$ty - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$reach($key)] + 0.3}] [expr {$ty + 0.2}]
}

# LABELS
set ports {INP INN DP DN CLK PD BS BSB VDD VSS}
set probes {Q GP GN}
foreach net [concat $ports $probes] {
    set key [lindex [lsort [array names trackY *,$net]] 0]
    set lx [expr {[tcl::mathfunc::min {*}$reach($key)] - 0.22}]
    set ly $trackY($key)
    box values [q $lx]um [q $ly]um [q $lx]um [q $ly]um
    label $net c metal3
    if {$net in $ports} {port make}
}

select top cell
save comp
gds write ../comp.gds
quit -noprompt
