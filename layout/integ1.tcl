# SETUP
source [file join [file dirname [file normalize [info script]]] devices.tcl]
set out [setup integ1 build/layout]

# GEOMETRY
set pitch 1.0                       ;# track pitch, metal3 0.4 wide
set margin 2.0                      ;# channel edge to the nearest track or device
set gap 2.0                         ;# between device cells; keeps separate n-wells apart

# PLAN
# Row 0: input and DAC resistors, CMFB resistors, nulling resistors, Miller and CMFB MIM capacitors,
# C1 array and group switches.
# Sixteen 25 k segments, P and N alternating and mirrored about the centre; each chain of four
# turns at alternate ends. Top terminal first. The generator draws no dummies, so the end
# segments are tied to VSS at both ends and LVS drops them.
set segments {
    VSS VSS
    VINP RIP1  VINN RIN1  DACN RDN1  DACP RDP1  RIP2 RIP1  RIN2 RIN1  RDN2 RDN1  RDP2 RDP1
    RDP2 RDP3  RDN2 RDN3  RIN2 RIN3  RIP2 RIP3  SN RDP3    SP RDN3    SN RIN3    SP RIP3
    VSS VSS
}
set cmfb {XRSP X1P CMS  XRSN X1N CMS  XRRP DACP CMR  XRRN DACN CMR}
set nulling {X1P ZP  X1N ZN}

# C1 as five-unit columns, P and N interleaved P N N P P N N P P N N P. Each column has one top plate
# and at most two runs: the lower run is strapped down to channel 0, the upper one up to channel 1.
# The array is point-symmetric about its middle, so each group of an even count has its centroid
# there on both sides. The odd ones, group 0 and the 15 fixed units, differ by one unit, and group 0
# sits beside the middle on both sides. A column of shorted dummies, tied to VSS, closes each end.
# Column: unit side, top plate, then runs from the bottom: bottom plate, units, strap direction.
set array {
    16.95 VSS {VSS 5 down}
    16.95 SP {BP3 4 down BP1 1 up}
    16.95 SN {BN3 4 down BN1 1 up}
    16.95 SN {BN2 2 down X1P 3 up}
    16.95 SP {BP2 2 down X1N 3 up}
    16.95 SP {X1N 5 down}
    16.95 SN {X1P 5 down}
    16.95 SN {X1P 4 down BN0 1 up}
    16.95 SP {X1N 4 down BP0 1 up}
    16.95 SP {X1N 3 down BP2 2 up}
    16.95 SN {X1P 3 down BN2 2 up}
    16.95 SN {BN1 1 down BN3 4 up}
    16.95 SP {BP1 1 down BP3 4 up}
    16.95 VSS {VSS 5 down}
}

# Group switches beside the array, in the same format as the rows below. Each group's transmission
# gate joins its bottom plate to the output across from its summing node.
set switches {
    XMB3PN nfet_01v8_lvt 14 0.35 8 BP3 SW3 X1N VSS
    XMB2PN nfet_01v8_lvt 14 0.35 4 BP2 SW2 X1N VSS
    XMB1PN nfet_01v8_lvt 14 0.35 2 BP1 SW1 X1N VSS
    XMB0PN nfet_01v8_lvt 14 0.35 1 BP0 SW0 X1N VSS
    XMB0NN nfet_01v8_lvt 14 0.35 1 BN0 SW0 X1P VSS
    XMB1NN nfet_01v8_lvt 14 0.35 2 BN1 SW1 X1P VSS
    XMB2NN nfet_01v8_lvt 14 0.35 4 BN2 SW2 X1P VSS
    XMB3NN nfet_01v8_lvt 14 0.35 8 BN3 SW3 X1P VSS
    XMB3PP pfet_01v8_lvt 14 0.35 8 BP3 SWB3 X1N VDD
    XMB2PP pfet_01v8_lvt 14 0.35 4 BP2 SWB2 X1N VDD
    XMB1PP pfet_01v8_lvt 14 0.35 2 BP1 SWB1 X1N VDD
    XMB0PP pfet_01v8_lvt 14 0.35 1 BP0 SWB0 X1N VDD
    XMB0NP pfet_01v8_lvt 14 0.35 1 BN0 SWB0 X1P VDD
    XMB1NP pfet_01v8_lvt 14 0.35 2 BN1 SWB1 X1P VDD
    XMB2NP pfet_01v8_lvt 14 0.35 4 BN2 SWB2 X1P VDD
    XMB3NP pfet_01v8_lvt 14 0.35 8 BN3 SWB3 X1P VDD
}

# The Miller capacitors two units a side, then the CMFB bypass and filter units. They sit next to the
# resistors, which keeps D1P and D1N short.
set columns {
    22.29 D1P {ZP 2 down}   22.29 D1N {ZN 2 down}
    7 X1P {CMS 1 down}   7 X1N {CMS 1 down}   15 CMR {VSS 1 down}
}

# Rows 1 to 4: name, device, finger width, length, fingers, drain, gate, source, body.
# The input pairs are common-centroid, ABBA over BAAB, with a dummy at each end.
set mosrows {
    {
        DUMMY1 nfet_01v8 12 3 1 VSS VSS VSS VSS
        XMIP1 nfet_01v8 12 3 4 D1P SP TAIL VSS
        XMIN1 nfet_01v8 12 3 4 D1N SN TAIL VSS
        XMIN2 nfet_01v8 12 3 4 D1N SN TAIL VSS
        XMIP2 nfet_01v8 12 3 4 D1P SP TAIL VSS
        DUMMY2 nfet_01v8 12 3 1 VSS VSS VSS VSS
    } {
        DUMMY3 nfet_01v8 12 3 1 VSS VSS VSS VSS
        XMIN3 nfet_01v8 12 3 4 D1N SN TAIL VSS
        XMIP3 nfet_01v8 12 3 4 D1P SP TAIL VSS
        XMIP4 nfet_01v8 12 3 4 D1P SP TAIL VSS
        XMIN4 nfet_01v8 12 3 4 D1N SN TAIL VSS
        DUMMY4 nfet_01v8 12 3 1 VSS VSS VSS VSS
    } {
        XMT nfet_01v8 4 1 4 TAIL IB VSS VSS
        XMTC nfet_01v8 4 1 2 TAIL CMN VSS VSS
        XMCT nfet_01v8 4 1 2 CMT IB VSS VSS
        XMCS nfet_01v8 4 1 1 CMO CMS CMT VSS
        XMCR nfet_01v8 4 1 1 CMX CMR CMT VSS
        XMCN nfet_01v8 4 1 1 CMN CMN VSS VSS
        XMNB nfet_01v8 4 1 2 IB IB VSS VSS
        XMNPB nfet_01v8 4 1 2 PB IB VSS VSS
        XMNPL nfet_01v8 4 1 2 PL IB VSS VSS
        XM2P nfet_01v8 3 0.5 2 X1P D1P VSS VSS
        XM2N nfet_01v8 3 0.5 2 X1N D1N VSS VSS
        XMSPN nfet_01v8_lvt 2 0.15 1 SP RSTE X1N VSS
        XMSNN nfet_01v8_lvt 2 0.15 1 SN RSTE X1P VSS
        XMIRN nfet_01v8 0.42 0.5 1 RSTB RST VSS VSS
        XMIPN nfet_01v8 0.42 0.5 1 PDB PD VSS VSS
        XMNR3 nfet_01v8 0.42 0.5 1 RSTE RSTB VSS VSS
        XMNR4 nfet_01v8 0.42 0.5 1 RSTE PD VSS VSS
        XMREN nfet_01v8 0.42 0.5 1 RSTEB RSTE VSS VSS
        XMDB nfet_01v8 1 0.15 1 IB PD VSS VSS
        XMDCN nfet_01v8 1 0.15 1 CMN PD VSS VSS
        XMDGP nfet_01v8 1 0.15 1 D1P PD VSS VSS
        XMDGN nfet_01v8 1 0.15 1 D1N PD VSS VSS
        XMG0C nfet_01v8 1 0.5 1 SWB0 TUNE0 VSS VSS
        XMG0D nfet_01v8 1 0.5 1 SWB0 RSTE VSS VSS
        XMG0F nfet_01v8 1 0.5 1 SW0 SWB0 VSS VSS
        XMG1C nfet_01v8 1 0.5 1 SWB1 TUNE1 VSS VSS
        XMG1D nfet_01v8 1 0.5 1 SWB1 RSTE VSS VSS
        XMG1F nfet_01v8 1 0.5 1 SW1 SWB1 VSS VSS
        XMG2C nfet_01v8 1 0.5 1 SWB2 TUNE2 VSS VSS
        XMG2D nfet_01v8 1 0.5 1 SWB2 RSTE VSS VSS
        XMG2F nfet_01v8 1 0.5 1 SW2 SWB2 VSS VSS
        XMG3C nfet_01v8 1 0.5 1 SWB3 TUNE3 VSS VSS
        XMG3D nfet_01v8 1 0.5 1 SWB3 RSTE VSS VSS
        XMG3F nfet_01v8 1 0.5 1 SW3 SWB3 VSS VSS
    } {
        XMLP pfet_01v8 12 6 3 D1P PL VDD VDD
        XMLN pfet_01v8 12 6 3 D1N PL VDD VDD
        XMPL pfet_01v8 12 6 2 PL PL VDD VDD
        XML2P pfet_01v8 4 0.5 10 X1P PB VDD VDD
        XML2N pfet_01v8 4 0.5 10 X1N PB VDD VDD
        XMPB pfet_01v8 4 0.5 1 PB PB VDD VDD
        XMCO pfet_01v8 4 1 1 CMO CMO VDD VDD
        XMCX pfet_01v8 4 1 1 CMX CMX VDD VDD
        XMCM pfet_01v8 4 1 1 CMN CMX VDD VDD
        XMSPP pfet_01v8 2 0.15 1 SP RSTEB X1N VDD
        XMSNP pfet_01v8 2 0.15 1 SN RSTEB X1P VDD
        XMIRP pfet_01v8_hvt 0.42 1 1 RSTB RST VDD VDD
        XMIPP pfet_01v8_hvt 0.42 1 1 PDB PD VDD VDD
        XMNR1 pfet_01v8_hvt 0.42 1 1 NR1 RSTB VDD VDD
        XMNR2 pfet_01v8_hvt 0.42 1 1 RSTE PD NR1 VDD
        XMREP pfet_01v8_hvt 0.42 1 1 RSTEB RSTE VDD VDD
        XMDPB pfet_01v8 1 0.15 1 PB PDB VDD VDD
        XMDCO pfet_01v8 1 0.15 1 CMO PDB VDD VDD
        XMDCX pfet_01v8 1 0.15 1 CMX PDB VDD VDD
        XMDPL pfet_01v8 1 0.15 1 PL PDB VDD VDD
        XMG0A pfet_01v8_hvt 2 1 1 NG0 TUNE0 VDD VDD
        XMG0B pfet_01v8_hvt 2 1 1 SWB0 RSTE NG0 VDD
        XMG0E pfet_01v8_hvt 2 1 1 SW0 SWB0 VDD VDD
        XMG1A pfet_01v8_hvt 2 1 1 NG1 TUNE1 VDD VDD
        XMG1B pfet_01v8_hvt 2 1 1 SWB1 RSTE NG1 VDD
        XMG1E pfet_01v8_hvt 2 1 1 SW1 SWB1 VDD VDD
        XMG2A pfet_01v8_hvt 2 1 1 NG2 TUNE2 VDD VDD
        XMG2B pfet_01v8_hvt 2 1 1 SWB2 RSTE NG2 VDD
        XMG2E pfet_01v8_hvt 2 1 1 SW2 SWB2 VDD VDD
        XMG3A pfet_01v8_hvt 2 1 1 NG3 TUNE3 VDD VDD
        XMG3B pfet_01v8_hvt 2 1 1 SWB3 RSTE NG3 VDD
        XMG3E pfet_01v8_hvt 2 1 1 SW3 SWB3 VDD VDD
    }
}

# TRACKS
# Each row has a channel of metal3 tracks below it. Gates and top resistor ends are strapped up
# on metal2 to the lower tracks of the channel above, everything else down to the upper tracks of
# the channel below, so no two straps cross. The MIM units are strapped on metal4. Tracks of
# one net in several channels meet on a metal2 spine left of the rows.
foreach {top bottom} [concat $segments $nulling] {need 1 lower $top; need 0 upper $bottom}
foreach {name top bottom} $cmfb {need 1 lower $top; need 0 upper $bottom}
foreach {side top runs} [concat $array $columns] {
    foreach {bottom count way} $runs {
        if {$way eq "down"} {need 0 upper $top; need 0 upper $bottom} else {need 1 lower $top; need 1 lower $bottom}
    }
}
foreach {name device w l nf drain gate source body} $switches {
    need 1 lower $gate
    foreach net [list $drain $source $body] {need 0 upper $net}
}
need 0 upper VSS
need 4 upper VSS
set row 1
foreach devices $mosrows {
    foreach {name device w l nf drain gate source body} $devices {
        need [expr {$row + 1}] lower $gate
        foreach net [list $drain $source $body] {need $row upper $net}
    }
    incr row
}
set channels $row
order $channels

# ROW 0
set pins {}
set y [channel 0 0]
set x 0
set rowtop $y
set x [resistor RIN res_high_po_1p41 $x $y {l 107.35 nx 18} $segments]
foreach {name top bottom} $cmfb {
    set x [resistor $name res_high_po_0p69 [expr {$x + $gap}] $y {l 105.94 nx 5 snake 1} [list $top $bottom]]
}
set x [resistor RZ res_high_po_1p41 [expr {$x + $gap}] $y {l 16 nx 2} $nulling]

# MIM columns, then the group switches.
set units 0
set x [mims $columns [expr {$x + 3 * $gap}] $y]
set x [mims $array [expr {$x + 2 * $gap}] $y]
set x [expr {$x + $gap}]
foreach {name device w l nf drain gate source body} $switches {
    set x [mos $name $device $w $l $nf $x $y [list $drain $gate $source $body] 0]
    set rowtop [expr {max($rowtop, $y + [lindex $::fixed 3] - [lindex $::fixed 1])}]
    set x [expr {$x + $gap}]
}

# ROWS 1 TO 4
set row 1
set ybase [expr {$rowtop + $margin}]
foreach devices $mosrows {
    set y [channel $row $ybase]
    set x 0
    set ytop $y
    foreach {name device w l nf drain gate source body} $devices {
        set x [mos $name $device $w $l $nf $x $y [list $drain $gate $source $body] $row]
        set ytop [expr {max($ytop, $y + [lindex $::fixed 3] - [lindex $::fixed 1])}]
        set x [expr {$x + $gap}]
    }
    set extent($row) [list [expr {$x - $gap}] $y $ytop]
    set ybase [expr {$ytop + $margin}]
    incr row
}
channel $row $ybase

# GUARD RINGS
# A p+ tap ring around the input pairs and one around each other row, tied to VSS in the channel
# below. The devices keep their own rings too.
foreach {first last} {1 2 3 3 4 4} {
    set x2 [expr {max([lindex $extent($first) 0], [lindex $extent($last) 0])}]
    ring -1.5 [expr {[lindex $extent($first) 1] - 1.0}] [expr {$x2 + 1.0}] [expr {[lindex $extent($last) 2] + 1.0}] $first
}

# STRAPS
straps

# TRACKS AND SPINES
spines

# LABELS
set ports {VINP VINN DACP DACN X1P X1N RST PD TUNE0 TUNE1 TUNE2 TUNE3 IB VDD VSS}
set probes {SP SN D1P D1N TAIL CMS CMO CMT}
labels $ports $probes

select top cell
writeall force
gds write integ1.gds
quit -noprompt
