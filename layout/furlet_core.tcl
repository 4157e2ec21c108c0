# furlet_core layout: regulation amplifier and output mirror as one flat block

load furlet_core
drc off
units internal
snap internal

# drawing helpers, in um

# Magic's internal grid is 5 nm; box values takes it silently
proc grid {value} {
    return [expr {round($value * 200.0)}]
}

proc rect {layer x1 y1 x2 y2} {
    set left [grid [expr {min($x1, $x2)}]]
    set right [grid [expr {max($x1, $x2)}]]
    set bottom [grid [expr {min($y1, $y2)}]]
    set top [grid [expr {max($y1, $y2)}]]
    box values $left $bottom $right $top
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    pad metal1 $x $y 0.19
    pad metal2 $x $y 0.19
    pad via1 $x $y 0.13
}

proc via2 {x y} {
    pad metal2 $x $y 0.19
    pad metal3 $x $y 0.2
    pad via2 $x $y 0.14
}

proc via3 {x y} {
    pad metal3 $x $y 0.25
    pad metal4 $x $y 0.25
    pad via3 $x $y 0.16
}

# kit devices, placed by the lower left corner of their frame

proc device {cell name x y args} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    magic::gencell sky130::sky130_fd_pr__$cell $name {*}$args
}

# frame of a one-finger fet with its guard ring, as the kit's PCell draws it

proc halfwidth {l} {
    return [expr {$l / 2.0 + 0.715}]
}

proc halfheight {cell w} {
    return [expr {$w / 2.0 + ([string match pfet* $cell] ? 0.83 : 0.785)}]
}

# floorplan

set gap 1.4
set pitch 0.8
set vss_x 1.5
set left_x 4.0
set unit_pitch 17.43
set array_right [expr {$left_x + 10 * $unit_pitch}]

# Nets that leave a row run on m2 spines right of the array, one per net,
# with G, WE and WE_SENSE nearest. VSS and VDD take the left and right edges.

set spine_nets {G WE WE_SENSE IOUT VCASP NB_M ENB_M A VRA NB_R VR ENB_R FA FB VCP NA IB_MIR IB_REG VREF EN}
set x [expr {$array_right + 1.5}]
foreach net $spine_nets {
    set spine($net) $x
    set hits($net) {}
    set ends($net) {}
    set x [expr {$x + 1.0}]
}
set vdd_x [expr {$x + 1.0}]
set right_x [expr {$vdd_x + 1.5}]

# rows of small devices
#
# A device is {name cell w l left gate right}. A terminal on the row's own
# supply drops to the rail at the foot of the row, every other terminal gets
# a via and an m2 stub up into the channel above.

proc row {name x y devices} {
    global gap pins rowtop vss_x vdd_x
    set supply [expr {[string match pfet* [lindex $devices 0 1]] ? "VDD" : "VSS"}]
    set pins($name) {}
    set top $y
    set start $x
    foreach entry $devices {
        lassign $entry inst cell w l left gate right
        set half_width [halfwidth $l]
        set half_height [halfheight $cell $w]
        device $cell $inst $x $y w $w l $l nf 1 m 1 guard 1 viagb 100
        set cx [expr {$x + $half_width}]
        set cy [expr {$y + $half_height}]
        set edge [expr {$cy + $w / 2.0}]
        foreach side {-1 1} net [list $left $right] {
            set inner [expr {$cx + $side * ($l / 2.0 + 0.03)}]
            if {$net eq $supply} {
                set foot [expr {$cy - $w / 2.0 + 0.3}]
                set outer [expr {$cx + $side * ($l / 2.0 + 0.6)}]
                rect metal1 $inner [expr {$cy - $w / 2.0}] $outer $foot
                rect metal1 [expr {$cx + $side * ($l / 2.0 + 0.3)}] $y $outer $foot
            } else {
                set via_x [expr {$cx + $side * ($l / 2.0 + 1.0)}]
                set via_y [expr {$edge - 0.2}]
                rect metal1 $inner [expr {$edge - 0.4}] $via_x $edge
                via1 $via_x $via_y
                lappend pins($name) [list $net $via_x $via_y]
            }
        }
        rect metal1 [expr {$cx - 0.19}] [expr {$edge + 0.15}] [expr {$cx + 0.19}] [expr {$edge + 0.71}]
        via1 $cx [expr {$edge + 0.52}]
        lappend pins($name) [list $gate $cx [expr {$edge + 0.52}]]
        set top [expr {max($top, $y + 2 * $half_height)}]
        set x [expr {$x + 2 * $half_width + $gap}]
    }
    set end [expr {$x - $gap}]
    set rowtop($name) $top

    # rail over the guard rings, out to the supply spine
    if {$supply eq "VDD"} {
        rect nwell [expr {$start - 0.3}] [expr {$y - 0.3}] [expr {$end + 0.3}] [expr {$top + 0.3}]
        rect metal1 $start [expr {$y - 0.2}] $vdd_x [expr {$y + 0.115}]
        via1 $vdd_x [expr {$y - 0.05}]
    } else {
        rect metal1 $vss_x [expr {$y - 0.2}] $end [expr {$y + 0.115}]
        via1 $vss_x [expr {$y - 0.05}]
    }
}

# m3 tracks above a row, one per net, listed bottom to top; returns the channel top

proc channel {name nets} {
    global pins rowtop track spine hits pitch vdd_x
    set y [expr {$rowtop($name) + 0.9}]
    foreach net $nets {
        set track($name,$net) $y
        set span($net) {}
        if {[info exists spine($net)]} {
            lappend span($net) $spine($net)
            lappend hits($net) $y
        }
        if {$net eq "VDD"} {
            lappend span($net) $vdd_x
        }
        set y [expr {$y + $pitch}]
    }
    foreach pin $pins($name) {
        lassign $pin net x via_y
        if {![info exists track($name,$net)]} {
            error "channel $name has no track for $net"
        }
        set track_y $track($name,$net)
        vwire metal2 $x $via_y [expr {$track_y + 0.19}]
        via2 $x $track_y
        lappend span($net) $x
    }
    foreach net $nets {
        set from [tcl::mathfunc::min {*}$span($net)]
        set to [tcl::mathfunc::max {*}$span($net)]
        if {$to - $from < 1.0} {
            set to [expr {$from + 1.0}]
        }
        hwire metal3 $track($name,$net) $from $to
    }
    return [expr {$y + 0.3}]
}

# MIM bank
#
# Columns 0 to 3 hold CWE (WE on the top plate, VSS below), column 4 holds
# CVRA (VRA on top, VDD below). Bottom plates are joined as one m3 sheet per
# net, top plates by m4 straps between rows and one bar above the bank.

set mim_dx 33.06
set mim_dy 31.6
set bank_y 0.0
set index 0
for {set column 0} {$column < 5} {incr column} {
    for {set level 0} {$level < 3} {incr level} {
        set x [expr {$left_x + $column * $mim_dx}]
        set y [expr {$bank_y + $level * $mim_dy}]
        if {$column < 4} {
            set name CWE$index
            incr index
        } else {
            set name CVRA$level
        }
        device cap_mim_m3_1 $name $x $y w 30 l 30
        set cx [expr {$x + 15.93}]
        set cy [expr {$y + 15.2}]
        if {$level < 2} {
            rect metal4 [expr {$cx - 12}] [expr {$cy + 14.0}] [expr {$cx + 10}] [expr {$cy + $mim_dy - 14.0}]
        } else {
            rect metal4 [expr {$cx - 12}] [expr {$cy + 14.0}] [expr {$cx + 10}] [expr {$cy + 16.4}]
        }
    }
}
set bank_top [expr {$bank_y + 2 * $mim_dy + 30.4}]
set bar_y [expr {$bank_top + 0.8}]
set cvra_x [expr {$left_x + 4 * $mim_dx}]

rect metal3 [expr {$vss_x - 1.0}] $bank_y [expr {$cvra_x - 1.2}] $bank_top
rect metal3 $cvra_x $bank_y [expr {$cvra_x + 31.86}] $bank_top
hwire metal4 $bar_y [expr {$left_x + 0.5}] [expr {$cvra_x - 3.0}] 0.8
hwire metal4 $bar_y [expr {$cvra_x + 0.5}] $spine(VRA) 0.8

# CVRA's bottom plate reaches the VDD spine over the load resistor
hwire metal3 [expr {$bank_y + 47.0}] [expr {$cvra_x + 30.0}] $vdd_x 2.0
via2 $vdd_x [expr {$bank_y + 46.5}]
via2 $vdd_x [expr {$bank_y + 47.5}]
foreach y {10 30 50 70 90} {
    via2 $vss_x [expr {$bank_y + $y}]
}
via3 $spine(VRA) $bar_y
via2 $spine(VRA) $bar_y
lappend ends(VRA) $bar_y

# load resistor RL, 20 strips of 60.08 um in a snake (1200 um as extracted)
#
# Both ends sit at the foot. VRA takes the right end and A the left one, so
# their m2 jogs from the spines never cross.

set rl_x [expr {($spine(A) + $spine(VRA)) / 2.0}]
set rl_y [expr {$bank_y + 1.0}]
device res_high_po_0p35 RL [expr {$rl_x - 8.625}] $rl_y l 60.08 nx 20 snake 1 guard 1 viagb 100
set jog_y [expr {$rl_y + 1.6}]
foreach side {-1 1} net {A VRA} {
    set end_x [expr {$rl_x + $side * 7.885}]
    rect mcon [expr {$end_x - 0.085}] [expr {$rl_y + 0.7}] [expr {$end_x + 0.085}] [expr {$rl_y + 2.6}]
    rect metal1 [expr {$end_x - 0.175}] [expr {$rl_y + 0.64}] [expr {$end_x + 0.175}] [expr {$rl_y + 2.66}]
    via1 $end_x $jog_y
    hwire metal2 $jog_y $end_x $spine($net) 0.4
    lappend ends($net) $jog_y
}
via1 $rl_x [expr {$rl_y - 0.1}]
vwire metal2 $rl_x [expr {$rl_y - 0.1}] [expr {$bank_y - 1.5}] 0.4
rect metal2 [expr {$vss_x - 1.0}] [expr {$bank_y - 2.0}] [expr {$rl_x + 0.2}] [expr {$bank_y - 1.0}]

# cascodes MC1 (A, source D1, drain WE) and MC2 (B, source D2, drain IOUT)
#
# Each is four W 5 units in the order ABBAABBA, centred under the array, so
# both halves see the same gradient.

set middle_x [expr {$left_x + 5 * $unit_pitch}]
set cascode_y [expr {$bar_y + 1.7}]
set units {}
set count(A) 0
set count(B) 0
foreach unit {A B B A A B B A} {
    if {$unit eq "A"} {
        lappend units [list MC1_[incr count(A)] pfet_01v8 5 1 D1 VCASP WE]
    } else {
        lappend units [list MC2_[incr count(B)] pfet_01v8 5 1 D2 VCASP IOUT]
    }
}
set cascode_x [expr {$middle_x - (8 * 2.43 + 7 * $gap) / 2.0}]
row cascode $cascode_x $cascode_y $units
set cascode_top [channel cascode {D1 D2 WE IOUT VCASP}]

# WE reaches the CWE top plates straight down on m4, onto the last column's strap
set we_x [expr {$left_x + 3 * $mim_dx + 10.0}]
via3 $we_x $track(cascode,WE)
vwire metal4 $we_x $bar_y $track(cascode,WE) 1.0

# sense and copy array
#
# A is a sense unit (MS, drain D1), B a copy unit (MK, drain D2), D a dummy.
# The two rows ABBAABBA and BAABBAAB put both centroids at the array's
# middle in x and y. A dummy at each end of each row gives the outer units
# the same neighbours as the inner ones.

set array_y [expr {$cascode_top + 1.2}]
set patterns {{D A B B A A B B A D} {D B A A B B A A B D}}
set count(A) 0
set count(B) 0
set count(D) 0
for {set level 0} {$level < 2} {incr level} {
    set cy [expr {$array_y + 2.83 + 5.66 * $level}]
    set tier [expr {$level == 0 ? -1 : 1}]
    set lane($level,VDD) [expr {$cy + 1.2 * $tier}]
    set lane($level,D1) $cy
    set lane($level,D2) [expr {$cy - 1.2 * $tier}]
    set column 0
    foreach unit [lindex $patterns $level] {
        set cx [expr {$left_x + 8.715 + $unit_pitch * $column}]
        switch $unit {
            A {set name MS$count(A); set drain D1}
            B {set name MK$count(B); set drain D2}
            D {set name DUMMY$count(D); set drain VDD}
        }
        incr count($unit)
        device pfet_01v8 $name [expr {$cx - 8.715}] [expr {$cy - 2.83}] w 4 l 16 nf 1 m 1 guard 1

        # source on the left, drain on the right
        foreach side {-1 1} net [list VDD $drain] {
            set terminal_x [expr {$cx + $side * 8.145}]
            via1 $terminal_x $lane($level,$net)
            via2 $terminal_x $lane($level,$net)
            lappend reach($level,$net) $terminal_x
        }

        if {$unit eq "D"} {
            # dummy gate tied to its source and the ring
            if {$level == 0} {
                rect metal1 [expr {$cx - 8.26}] [expr {$cy - 2.83}] [expr {$cx - 7.9}] [expr {$cy + 2.435}]
            } else {
                rect metal1 [expr {$cx - 8.26}] [expr {$cy - 2.435}] [expr {$cx - 7.9}] [expr {$cy + 2.83}]
            }
        } else {
            via1 $cx [expr {$cy - 2.32 * $tier}]
        }
        incr column
    }
}
set array_top [expr {$array_y + 11.32}]

# n-well ties along the outer ring edges
foreach y [list $array_y $array_top] {
    rect mcon [expr {$left_x + 0.1}] [expr {$y - 0.085}] [expr {$array_right - 0.1}] [expr {$y + 0.085}]
    rect metal1 [expr {$left_x + 0.04}] [expr {$y - 0.115}] [expr {$array_right - 0.04}] [expr {$y + 0.115}]
}

# array tracks, and D1 and D2 down to the cascodes on m4 either side of the middle
set d1_x [expr {$middle_x - 2.0}]
set d2_x [expr {$middle_x + 2.0}]
for {set level 0} {$level < 2} {incr level} {
    lappend reach($level,VDD) $vdd_x
    lappend reach($level,D1) $d1_x
    lappend reach($level,D2) $d2_x
    foreach net {VDD D1 D2} {
        hwire metal3 $lane($level,$net) [tcl::mathfunc::min {*}$reach($level,$net)] [tcl::mathfunc::max {*}$reach($level,$net)]
    }
    via2 $vdd_x $lane($level,VDD)
    via3 $d1_x $lane($level,D1)
    via3 $d2_x $lane($level,D2)
}
foreach net {D1 D2} x [list $d1_x $d2_x] {
    via3 $x $track(cascode,$net)
    vwire metal4 $x $track(cascode,$net) $lane(1,$net) 0.5
}

# gate bus G between the two rows, out to its spine
set g_low [expr {$array_y + 2.83 + 2.13}]
set g_high [expr {$array_y + 2.83 + 3.53}]
rect metal2 [expr {$left_x + $unit_pitch - 0.5}] $g_low [expr {$spine(G) + 0.15}] $g_high
lappend ends(G) [expr {($g_low + $g_high) / 2.0}]

# regulation amplifier and mirror bias, in four rows above the array
#
# The rows are flush with the spines on the right, and the devices on G and
# WE_SENSE sit at that end, so both nets reach their spines in a few um.

proc rowwidth {devices} {
    global gap
    set width [expr {-$gap}]
    foreach entry $devices {
        set width [expr {$width + 2 * [halfwidth [lindex $entry 3]] + $gap}]
    }
    return $width
}

set devices {
    {R_MIB pfet_01v8 1 4 VDD IB_REG IB_REG}
    {R_MPB pfet_01v8 1 4 VDD IB_REG NB_R}
    {R_MPRF1 pfet_01v8 1 4 VDD IB_REG VRA}
    {R_MPRF0 pfet_01v8 1 4 VDD IB_REG VRA}
    {R_MREP1 pfet_01v8 4 4 VDD VR VR}
    {R_MREP2 pfet_01v8 4 4 VDD VR VR}
    {R_MPUB pfet_01v8 0.42 0.5 VDD EN IB_REG}
    {R_MPUR pfet_01v8 0.42 0.5 VDD EN VR}
    {R_MPUA pfet_01v8 0.42 0.5 VDD EN A}
    {R_MINP pfet_01v8 0.42 0.5 VDD EN ENB_R}
    {M_MIB pfet_01v8 1 4 VDD IB_MIR IB_MIR}
    {M_MPB pfet_01v8 1 4 VDD IB_MIR NB_M}
    {M_MPUB pfet_01v8 0.42 0.5 VDD EN IB_MIR}
    {M_MINP pfet_01v8 0.42 0.5 VDD EN ENB_M}
    {M_MPUC pfet_01v8 0.42 0.5 VDD EN VCASP}
    {M_MRS pfet_01v8 0.42 16 VDD VCASP X}
    {M_MRC pfet_01v8 2 1 X VCASP VCASP}
    {M_MPUG pfet_01v8 0.42 0.5 VDD EN G}
}
set y [expr {$array_top + 2.0}]
row bias_p [expr {$array_right - [rowwidth $devices]}] $y $devices
set y [channel bias_p {EN ENB_R IB_REG NB_R VRA VR A IB_MIR NB_M ENB_M X VCASP G}]

# MF is three W 4 fingers and MFS ten W 1 sinks, all on G
set devices {
    {M_MNB nfet_01v8 1 4 VSS NB_M NB_M}
    {M_MNS nfet_01v8 1 4 VSS NB_M VCASP}
    {M_MPDN nfet_01v8 0.42 0.5 VSS ENB_M NB_M}
    {M_MINN nfet_01v8 0.42 0.5 VSS EN ENB_M}
}
for {set i 9} {$i >= 0} {incr i -1} {
    lappend devices [list R_MFS$i nfet_01v8 1 4 VSS NB_R G]
}
for {set i 1} {$i <= 3} {incr i} {
    lappend devices [list R_MF$i nfet_01v8_lvt 4 1 G A VDD]
}
set y [expr {$y + 1.2}]
row follower_n [expr {$array_right - [rowwidth $devices]}] $y $devices
set y [channel follower_n {EN ENB_M NB_M VCASP NB_R A VDD G}]
via2 $vdd_x $track(follower_n,VDD)

# input pair MI1 (WE_SENSE) and MI2 (VREF) on one tail
#
# Each side is two W 3.5 units in the order ABBA, so a linear gradient across
# the row shifts both sides alike.
set devices {
    {R_MNB nfet_01v8 1 4 VSS NB_R NB_R}
    {R_MNV nfet_01v8 1 4 VSS NB_R VCP}
    {R_MPDN nfet_01v8 0.42 0.5 VSS ENB_R NB_R}
    {R_MINN nfet_01v8 0.42 0.5 VSS EN ENB_R}
    {R_MNR2 nfet_01v8 1 4 VSS NB_R VR}
    {R_MNR1 nfet_01v8 1 4 VSS NB_R VR}
    {R_MNR0 nfet_01v8 1 4 VSS NB_R VR}
    {R_MRF nfet_01v8_lvt 4 1 VR VRA VRA}
    {R_MM1 nfet_01v8 1.5 4 VSS NA NA}
    {R_MM2 nfet_01v8 1.5 4 VSS NA A}
    {R_MT1 nfet_01v8 1 4 VSS NB_R TAIL}
    {R_MI1A nfet_01v8 3.5 2 TAIL WE_SENSE FA}
    {R_MI2A nfet_01v8 3.5 2 TAIL VREF FB}
    {R_MI2B nfet_01v8 3.5 2 TAIL VREF FB}
    {R_MI1B nfet_01v8 3.5 2 TAIL WE_SENSE FA}
    {R_MT0 nfet_01v8 1 4 VSS NB_R TAIL}
}
set y [expr {$y + 1.2}]
row input_n [expr {$array_right - [rowwidth $devices]}] $y $devices
set y [channel input_n {EN ENB_R NB_R VCP VR VRA NA A TAIL FA FB VREF WE_SENSE}]

# fold sources and folding cascodes, FA and FB mirrored about the middle
set devices {
    {R_MPV pfet_01v8 0.5 20 VDD VCP VCP}
    {R_MFA2 pfet_01v8 1 4 VDD IB_REG FA}
    {R_MFA1 pfet_01v8 1 4 VDD IB_REG FA}
    {R_MFA0 pfet_01v8 1 4 VDD IB_REG FA}
    {R_MC1 pfet_01v8 6 1 FA VCP NA}
    {R_MC2 pfet_01v8 6 1 FB VCP A}
    {R_MFB0 pfet_01v8 1 4 VDD IB_REG FB}
    {R_MFB1 pfet_01v8 1 4 VDD IB_REG FB}
    {R_MFB2 pfet_01v8 1 4 VDD IB_REG FB}
}
set y [expr {$y + 1.2}]
row fold_p [expr {$array_right - [rowwidth $devices]}] $y $devices
set y [channel fold_p {IB_REG VCP NA A FA FB}]
set top_y [expr {$y + 1.0}]

# spines and supplies

set ports {WE WE_SENSE IOUT IB_REG IB_MIR VREF EN}
foreach net $spine_nets {
    set points [concat $hits($net) $ends($net)]
    set low [tcl::mathfunc::min {*}$points]
    set high [tcl::mathfunc::max {*}$points]
    if {$net in $ports} {
        set high $top_y
    }
    vwire metal2 $spine($net) [expr {$low - 0.19}] [expr {$high + 0.19}]
    foreach y $hits($net) {
        via2 $spine($net) $y
    }
}
rect metal2 [expr {$vss_x - 1.0}] [expr {$bank_y - 2.0}] [expr {$vss_x + 1.0}] $top_y
rect metal2 [expr {$vdd_x - 1.0}] [expr {$bank_y + 45.0}] [expr {$vdd_x + 1.0}] $top_y

# pins on the top edge

proc pin {name x index} {
    global top_y
    rect metal2 [expr {$x - 0.15}] [expr {$top_y - 1.0}] [expr {$x + 0.15}] $top_y
    box values [grid [expr {$x - 0.15}]] [grid [expr {$top_y - 1.0}]] [grid [expr {$x + 0.15}]] [grid $top_y]
    label $name n metal2
    port make $index
}
pin VDD $vdd_x 1
pin VSS $vss_x 2
pin EN $spine(EN) 3
pin VREF $spine(VREF) 4
pin WE $spine(WE) 5
pin WE_SENSE $spine(WE_SENSE) 6
pin IOUT $spine(IOUT) 7
pin IB_REG $spine(IB_REG) 8
pin IB_MIR $spine(IB_MIR) 9

# output
#
# Magic's full-rule DRC runs on the GDS in a separate session (signoff's drc
# check has one). Run here, before gds write, it left res_high_po without its
# rpm implant in the GDS, so RL was extracted as a generic poly resistor.

puts "furlet_core: [format %.2f [expr {$right_x - $vss_x + 1.0}]] x [format %.2f [expr {$top_y - $bank_y + 2.0}]] um"
gds write furlet_core
quit -noprompt
