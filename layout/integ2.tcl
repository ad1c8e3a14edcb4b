# SETUP
source [file join [file dirname [file normalize [info script]]] devices.tcl]
# The generated cells go to a folder of their own, so that this script's clean-up leaves the
# other blocks' cells in build/layout alone; the GDS goes beside theirs.
set out [setup integ2 build/layout/integ2]

# GEOMETRY
set pitch 1.0                       ;# track pitch, metal3 0.4 wide
set margin 2.0                      ;# channel edge to the nearest track or device
set gap 2.0                         ;# between device cells; keeps separate n-wells apart

# PLAN
# Row 0: input, DAC and x1 resistors, CMFB resistors, nulling resistors, Miller and CMFB MIM
# capacitors, C2 array and group switches.
# The input and DAC resistors: twenty 100 k segments, five a chain, in one array. P and N alternate,
# P N P N over the left half and N P N P over the right half, so both sides have their centroid at
# the middle. Within a side the two chains' centroids lie a tenth of a stripe either side of it, the
# nearest that five stripes allow, and IP matches IN and DN matches DP. Each chain turns at
# alternate ends, from its top terminal down to the summing node. Top terminal first. The end
# stripes are dummies tied to VSS at both ends, which LVS drops.
# Stripes: IP IN DN DP IP IN DN DP DN IN | DP IP DP DN IN IP DP IP IN DN
set segments {
    VSS VSS
    VINP RIP1  VINN RIN1  DACN RDN1  DACP RDP1  RIP2 RIP1  RIN2 RIN1  RDN2 RDN1  RDP2 RDP1
    RDN2 RDN3  RIN2 RIN3  RDP2 RDP3  RIP2 RIP3  RDP4 RDP3  RDN4 RDN3  RIN4 RIN3  RIP4 RIP3
    RDP4 ICLN  RIP4 ICLP  RIN4 ICLN  RDN4 ICLP
    VSS VSS
}
# The x1 resistors: ten 50 k segments, five a chain, P N N P P N N P P N, in an array of the same
# width of stripe beside the first, with a dummy at each end.
set x1segments {
    VSS VSS
    X1P RXP1  X1N RXN1  RXN2 RXN1  RXP2 RXP1  RXP2 RXP3  RXN2 RXN3  RXN4 RXN3  RXP4 RXP3
    RXP4 ICLP  RXN4 ICLN
    VSS VSS
}
set cmfb {XRSP X2P CMS  XRSN X2N CMS  XRRP DACP CMR  XRRN DACN CMR}
set nulling {X2P ZP  X2N ZN}

# C2 as five-unit columns, P N N P P N N P P N N P, as C1 of the first integrator: each column has
# one top plate on a summing node and at most two runs, the lower run strapped down to channel 0 and
# the upper one up to channel 1. The array is point-symmetric about its middle, so each group of an
# even count has its centroid there on both sides; the odd ones, group 0 and the 15 fixed units,
# differ by one unit, and group 0 sits beside the middle on both sides. A column of shorted dummies,
# tied to VSS, closes each end.
# Column: unit side, top plate, then runs from the bottom: bottom plate, units, strap direction.
# The unit is the schematic's, smaller than the drawn C2 alone would need: the tracks under the top
# plates add about 5 % in the layout.
set unit 10.92
set array [subst {
    $unit VSS {VSS 5 down}
    $unit ICLP {BP3 4 down BP1 1 up}
    $unit ICLN {BN3 4 down BN1 1 up}
    $unit ICLN {BN2 2 down X2P 3 up}
    $unit ICLP {BP2 2 down X2N 3 up}
    $unit ICLP {X2N 5 down}
    $unit ICLN {X2P 5 down}
    $unit ICLN {X2P 4 down BN0 1 up}
    $unit ICLP {X2N 4 down BP0 1 up}
    $unit ICLP {X2N 3 down BP2 2 up}
    $unit ICLN {X2P 3 down BN2 2 up}
    $unit ICLN {BN1 1 down BN3 4 up}
    $unit ICLP {BP1 1 down BP3 4 up}
    $unit VSS {VSS 5 down}
}]

# Group switches beside the array, in the same format as the rows below. Each group's transmission
# gate joins its bottom plate to the output across from its summing node.
set switches {
    XMB3PN nfet_01v8_lvt 7 0.35 8 BP3 SW3 X2N VSS
    XMB2PN nfet_01v8_lvt 7 0.35 4 BP2 SW2 X2N VSS
    XMB1PN nfet_01v8_lvt 7 0.35 2 BP1 SW1 X2N VSS
    XMB0PN nfet_01v8_lvt 7 0.35 1 BP0 SW0 X2N VSS
    XMB0NN nfet_01v8_lvt 7 0.35 1 BN0 SW0 X2P VSS
    XMB1NN nfet_01v8_lvt 7 0.35 2 BN1 SW1 X2P VSS
    XMB2NN nfet_01v8_lvt 7 0.35 4 BN2 SW2 X2P VSS
    XMB3NN nfet_01v8_lvt 7 0.35 8 BN3 SW3 X2P VSS
    XMB3PP pfet_01v8_lvt 7 0.35 8 BP3 SWB3 X2N VDD
    XMB2PP pfet_01v8_lvt 7 0.35 4 BP2 SWB2 X2N VDD
    XMB1PP pfet_01v8_lvt 7 0.35 2 BP1 SWB1 X2N VDD
    XMB0PP pfet_01v8_lvt 7 0.35 1 BP0 SWB0 X2N VDD
    XMB0NP pfet_01v8_lvt 7 0.35 1 BN0 SWB0 X2P VDD
    XMB1NP pfet_01v8_lvt 7 0.35 2 BN1 SWB1 X2P VDD
    XMB2NP pfet_01v8_lvt 7 0.35 4 BN2 SWB2 X2P VDD
    XMB3NP pfet_01v8_lvt 7 0.35 8 BN3 SWB3 X2P VDD
}

# The Miller capacitors, one unit a side with the top plate on the zero node, then the CMFB bypass
# and filter units. They sit next to the resistors, which keeps D1P and D1N short.
set columns {
    22.3 ZP {D1P 1 down}   22.3 ZN {D1N 1 down}
    7 X2P {CMS 1 down}   7 X2N {CMS 1 down}   15 CMR {VSS 1 down}
}

# Rows 1 to 3: name, device, finger width, length, fingers, drain, gate, source, body.
# The input pair is common-centroid, ABBA, with a dummy at each end.
set mosrows {
    {
        DUMMY1 nfet_01v8 16 1 1 VSS VSS VSS VSS
        XMIP1 nfet_01v8 16 1 1 D1P ICLP TAIL VSS
        XMIN1 nfet_01v8 16 1 1 D1N ICLN TAIL VSS
        XMIN2 nfet_01v8 16 1 1 D1N ICLN TAIL VSS
        XMIP2 nfet_01v8 16 1 1 D1P ICLP TAIL VSS
        DUMMY2 nfet_01v8 16 1 1 VSS VSS VSS VSS
    } {
        XMT nfet_01v8 4 1 2 TAIL IB VSS VSS
        XMTC nfet_01v8 4 1 2 TAIL CMN VSS VSS
        XMCT nfet_01v8 4 1 2 CMT IB VSS VSS
        XMCS nfet_01v8 4 1 1 CMO CMS CMT VSS
        XMCR nfet_01v8 4 1 1 CMX CMR CMT VSS
        XMCN nfet_01v8 4 1 1 CMN CMN VSS VSS
        XMUD nfet_01v8 1 1 1 SU CMS VSS VSS
        XMUR nfet_01v8 0.5 1 1 SU SU VSS VSS
        XMUP nfet_01v8 10 1 1 D1P SU VSS VSS
        XMUN nfet_01v8 10 1 1 D1N SU VSS VSS
        XMDU nfet_01v8 0.42 0.15 1 SU PD VSS VSS
        XMNB nfet_01v8 4 1 2 IB IB VSS VSS
        XMNPB nfet_01v8 4 1 2 PB IB VSS VSS
        XMNPL nfet_01v8 4 1 2 PL IB VSS VSS
        XM2P nfet_01v8 2 0.5 2 X2P D1P VSS VSS
        XM2N nfet_01v8 2 0.5 2 X2N D1N VSS VSS
        XMSPN nfet_01v8_lvt 2 0.15 1 ICLP RSTE X2N VSS
        XMSNN nfet_01v8_lvt 2 0.15 1 ICLN RSTE X2P VSS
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
        XMLP pfet_01v8 12 6 2 D1P PL VDD VDD
        XMLN pfet_01v8 12 6 2 D1N PL VDD VDD
        XMPL pfet_01v8 12 6 2 PL PL VDD VDD
        XML2P pfet_01v8 4 0.5 6 X2P PB VDD VDD
        XML2N pfet_01v8 4 0.5 6 X2N PB VDD VDD
        XMPB pfet_01v8 4 0.5 1 PB PB VDD VDD
        XMCO pfet_01v8 4 1 1 CMO CMO VDD VDD
        XMCX pfet_01v8 4 1 1 CMX CMX VDD VDD
        XMCM pfet_01v8 4 1 1 CMN CMX VDD VDD
        XMUS pfet_01v8 0.42 1 1 SU PB VDD VDD
        XMSPP pfet_01v8 2 0.15 1 ICLP RSTEB X2N VDD
        XMSNP pfet_01v8 2 0.15 1 ICLN RSTEB X2P VDD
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
foreach {top bottom} [concat $segments $x1segments $nulling] {need 1 lower $top; need 0 upper $bottom}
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
need 3 upper VSS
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
set x [resistor RIN res_high_po_0p69 $x $y {l 211.21 nx 22} $segments]
set x [resistor RX res_high_po_0p69 [expr {$x + $gap}] $y {l 105.05 nx 12} $x1segments]
foreach {name top bottom} $cmfb {
    set x [resistor $name res_high_po_0p69 [expr {$x + $gap}] $y {l 105.94 nx 5 snake 1} [list $top $bottom]]
}
set x [resistor RZ res_high_po_1p41 [expr {$x + $gap}] $y {l 20 nx 2} $nulling]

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

# ROWS 1 TO 3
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
# A p+ tap ring around the input pair and one around each other row, tied to VSS in the channel
# below. The devices keep their own rings too.
foreach {first last} {1 1 2 2 3 3} {
    set x2 [expr {max([lindex $extent($first) 0], [lindex $extent($last) 0])}]
    ring -1.5 [expr {[lindex $extent($first) 1] - 1.0}] [expr {$x2 + 1.0}] [expr {[lindex $extent($last) 2] + 1.0}] $first
}

# STRAPS
straps

# TRACKS AND SPINES
spines

# LABELS
# ICLP and ICLN are ports: the clamp drives the summing nodes.
set ports {VINP VINN X1P X1N DACP DACN ICLP ICLN X2P X2N RST PD TUNE0 TUNE1 TUNE2 TUNE3 IB VDD VSS}
set probes {D1P D1N TAIL CMS CMO CMT SU}
labels $ports $probes

select top cell
writeall force
gds write ../integ2.gds
quit -noprompt
