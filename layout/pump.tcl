set here [file dirname [info script]]
source $here/place.tcl

set straps {}

proc hline {layer x1 x2 y h} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $h / 2}] [expr {max($x1, $x2)}] [expr {$y + $h / 2}]
}

proc vline {layer x y1 y2 w} {
    rect $layer [expr {$x - $w / 2}] [expr {min($y1, $y2)}] [expr {$x + $w / 2}] [expr {max($y1, $y2)}]
}

# a metal2 run that a trunk may land on later
proc strap {net y x1 x2} {
    global straps
    hline metal2 $x1 $x2 $y 0.26
    dict lappend straps $net [list $y [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]]
}

# vertical metal3 at x over every run of the net, each run stretched to reach it
proc trunk {nets x} {
    global straps
    set ys {}
    set runs {}
    foreach net $nets { lappend runs {*}[dict get $straps $net] }
    foreach run $runs {
        lassign $run y x1 x2
        if {$x < $x1 + 0.14 || $x > $x2 - 0.14} { hline metal2 $x $x1 $y 0.26; hline metal2 $x $x2 $y 0.26 }
        via2 $x $y
        lappend ys $y
    }
    vline metal3 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.165}] [expr {[tcl::mathfunc::max {*}$ys] + 0.165}] 0.33
}

# ring side metal1 carried up or down to a rail or line at y, with a via1 there
proc ring_tie {g y {sides {0 2}}} {
    set ring [dict get $g ring]
    foreach side $sides {
        set x [expr {$side == 0 ? [lindex $ring 0] + 0.085 : [lindex $ring 2] - 0.085}]
        set y0 [expr {($y > [lindex $ring 3]) ? [lindex $ring 3] - 0.3 : [lindex $ring 1] + 0.3}]
        vline metal1 $x $y0 $y 0.23
        via1 $x $y
    }
}

# one row of fingers: cols and gates name the net of every column and finger,
# levels gives the strap height (from the row centre) of each net that is strapped
proc row {name model w l x y cols gates levels {options {}}} {
    set g [mos $name $model $w $l [llength $gates] $x $y $options]
    set xs [dict get $g columns]
    dict for {net level} $levels {
        set found {}
        foreach cx $xs cn $cols { if {$cn eq $net} { via1 $cx [expr {$y + $level}]; lappend found $cx } }
        if {[llength $found]} {
            strap $net [expr {$y + $level}] [expr {[lindex $found 0] - 0.16}] [expr {[lindex $found end] + 0.16}]
        }
    }
    dict set g cols $cols
    dict set g gates $gates
    dict set g y $y
    return $g
}

# gates joined by a metal1 bar over the top pads; the odd fingers at the ends
# (dummies and diodes) are tied to their outer column instead
proc gate_bar {g main} {
    set pads [dict get $g top_pads]
    set xs [dict get $g columns]
    set cols [dict get $g cols]
    set gates [dict get $g gates]
    set first [lsearch -exact $gates $main]
    set last [lsearch -exact -all $gates $main]
    set last [lindex $last end]
    set p [lindex $pads 0]
    set ybar [expr {([lindex $p 1] + [lindex $p 3]) / 2}]
    set top [lindex [dict get $g diff] 1]
    foreach k [list 0 [expr {[llength $gates] - 1}]] col [list 0 end] {
        if {[lindex $gates $k] ne $main && [lindex $gates $k] eq [lindex $cols $col]} {
            set p [lindex $pads $k]
            set cx [lindex $xs $col]
            hline metal1 [expr {$cx + ($col eq "0" ? -0.115 : 0.115)}] [lindex $p [expr {$col eq "0" ? 2 : 0}]] $ybar 0.23
            vline metal1 $cx [expr {$top - 0.2}] [expr {$ybar + 0.115}] 0.23
        }
    }
    if {$first < 0} { return $ybar }
    set x1 [lindex $pads $first 0]
    set x2 [lindex $pads $last 2]
    hline metal1 $x1 $x2 $ybar 0.23
    set p [lindex $pads [expr {($first + $last) / 2}]]
    set xv [expr {([lindex $p 0] + [lindex $p 2]) / 2}]
    via1 $xv $ybar
    strap $main $ybar [expr {$xv - 0.16}] [expr {$xv + 0.16}]
    return $ybar
}

# source column of a single-finger device bridged to its ring side in metal1
proc source_tie {g col y} {
    set ring [dict get $g ring]
    set cx [lindex [dict get $g columns] $col]
    set rx [expr {$col == 0 ? [lindex $ring 0] + 0.085 : [lindex $ring 2] - 0.085}]
    hline metal1 $rx $cx $y 0.29
}

new_cell pump

# source mirrors on IB: unit fingers 3/1, drains interdigitated about XM5
set drains {XP CMP XC CMP XP CMP XC CMP VCN CMP XC CMP XP CMP XC CMP XP CMP}
set cols {VDD VDD}
foreach d $drains { lappend cols $d VDD }
lappend cols VDD
set gates [concat VDD [lrepeat 36 IB] VDD]
set mirror_p [row xm1 pfet_01v8 3 1 0 0 $cols $gates {VDD -1.0 XP -0.5 XC 0 VCN 0.5 CMP 1.0}]
set ybar_ib [gate_bar $mirror_p IB]
set ring [dict get $mirror_p ring]
via1 [expr {[lindex $ring 0] + 0.085}] -1.0
via1 [expr {[lindex $ring 2] - 0.085}] -1.0
hline metal2 [lindex $ring 0] [lindex $ring 2] -1.0 0.26

# supply rail and the line below the mirrors
set x_left -27.0
set x_right 27.0
set y_vdd 3.6
hline metal1 $x_left $x_right $y_vdd 0.8
hline metal2 $x_left $x_right $y_vdd 0.8
ring_tie $mirror_p $y_vdd
set y_vdd2 -3.2
hline metal2 $x_left $x_right $y_vdd2 0.4
ring_tie $mirror_p $y_vdd2

# source band: half branches, XR1, cascodes, XM6
set y2 -7.0
set x_half -15.75
set half_p [row xm12 pfet_01v8 4 0.5 $x_half $y2 \
    {CMP CMP UP1 CMP UP2 CMP UP2 CMP UP1 CMP CMP} {CMP GP GP GP GP GP GP GP GP CMP} \
    {CMP 0 UP1 -1.2 UP2 1.2}]
set ybar_gp [gate_bar $half_p GP]
set casc_a [row xm2 pfet_01v8 3 0.5 0 $y2 {XP IB XP IB XP IB XP IB XP} [lrepeat 8 VCP] {XP -0.6 IB 0.6}]
set ybar_vcp [gate_bar $casc_a VCP]
set casc_b [row xm4 pfet_01v8 3 0.5 9.5 $y2 {XC VGN XC VGN XC VGN XC VGN XC} [lrepeat 8 VCP] {XC -0.6 VGN 0.6}]
gate_bar $casc_b VCP
set diode_p [row xm6 pfet_01v8 3 2 17 $y2 {VDD VCP} {VCP} {}]
gate_bar $diode_p ""
source_tie $diode_p 0 $y2
via1 [lindex [dict get $diode_p columns] 1] $ybar_vcp
hline metal2 -3.0 [lindex [dict get $diode_p columns] 1] $ybar_vcp 0.26
set y3 -10.6
hline metal2 -24.2 -7.0 $y3 0.4
foreach g [list $half_p $casc_a $casc_b $diode_p] { ring_tie $g $y_vdd2 }
ring_tie $half_p $y3

# steering switches: the half-size dummy sits between the two halves of its switch
proc steer {name model w x y near far gate dummy} {
    global zones
    set g [row $name $model $w 0.15 $x $y [list $near $far $far $near] [list $gate $dummy $gate] {}]
    set xs [dict get $g columns]
    via1 [lindex $xs 1] $y
    via1 [lindex $xs 2] $y
    strap $far.[string index $name end] $y [expr {[lindex $xs 1] - 0.16}] [expr {[lindex $xs 2] + 0.16}]
    foreach col {0 3} part {a b} {
        via1 [lindex $xs $col] $y
        strap $near.$part $y [expr {[lindex $xs $col] - 0.16}] [expr {[lindex $xs $col] + 0.16}]
    }
    foreach side {top bottom} {
        foreach p [dict get $g ${side}_pads] {
            set px [expr {([lindex $p 0] + [lindex $p 2]) / 2}]
            set py [expr {([lindex $p 1] + [lindex $p 3]) / 2}]
            set k [expr {int(floor(($px - [lindex $xs 0]) / ([lindex $xs 1] - [lindex $xs 0])))}]
            set net [lindex [list $gate $dummy $gate] $k]
            set zone [lindex [dict get $zones $name] [expr {$side eq "top" ? 0 : 1}]]
            set ly [dict get $zones $zone $net]
            vline metal1 $px $py $ly 0.23
            via1 $px $ly
            dict lappend zones $zone.$net $px
        }
    }
    return $g
}

set y_b3 -14.6
set y_b4 -21.42
set zones [dict create \
    top {UP -11.2 DN -11.7 UPB -12.2 DNB -12.7} \
    middle {UP -16.6 UPB -17.1 DN -17.6 DNB -18.1} \
    bottom {UP -23.6 DN -24.1 UPB -24.6 DNB -25.1}]
set y_out -18.8
set y_ref -19.6
set x_sw -22.5
set pitch_sw 4.5
foreach k {0 1 2 3} near {UP1 DN1 UP2 DN2} far {OUT OUT REF REF} \
        pgate {UPB DNB UP DN} pdummy {UP DN UPB DNB} ngate {UP DN UPB DNB} ndummy {UPB DNB UP DN} {
    set x [expr {$x_sw + $k * $pitch_sw}]
    dict set zones sp$k {top middle}
    dict set zones sn$k {middle bottom}
    set sp($k) [steer sp$k pfet_01v8 1 $x $y_b3 $near $far $pgate $pdummy]
    set sn($k) [steer sn$k nfet_01v8 0.5 $x $y_b4 $near $far $ngate $ndummy]
    ring_tie $sp($k) $y3
}
set y_vss4 -22.95
hline metal2 -24.2 -7.0 $y_vss4 0.4
foreach k {0 1 2 3} { ring_tie $sn($k) $y_vss4 }

# gate lines of the switches, one trunk a net at the left
foreach net {UP UPB DN DNB} x {-24.0 -24.8 -25.6 -26.4} {
    foreach zone {top middle bottom} {
        set xs [dict get $zones $zone.$net]
        set y [dict get $zones $zone $net]
        strap $net.$zone $y [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
    }
    trunk [list $net.top $net.middle $net.bottom] $x
}

# sink band: half branches, XR2, XM8, XM9
set y5 -28.1
set half_n [row xm19 nfet_01v8 3 0.5 $x_half $y5 \
    {CMN CMN DN1 CMN DN2 CMN DN2 CMN DN1 CMN CMN} {CMN GN GN GN GN GN GN GN GN CMN} \
    {CMN 0 DN1 -1.0 DN2 1.0}]
set ybar_gn [gate_bar $half_n GN]
set casc_n [row xm8 nfet_01v8 2 0.5 2 $y5 {YN VGN YN VGN YN} [lrepeat 4 VCN] {YN -0.5 VGN 0.5}]
gate_bar $casc_n VCN
set diode_n [row xm9 nfet_01v8 0.6 2 11.355 $y5 {VSS VCN} {VCN} {}]
set ybar_vcn [gate_bar $diode_n ""]
source_tie $diode_n 0 $y5
set cx [lindex [dict get $diode_n columns] 1]
via1 $cx $ybar_vcn
strap VCN $ybar_vcn [expr {$cx - 0.16}] [expr {$cx + 0.16}]
set y_vss5 -31.1
hline metal2 -22.0 14.0 $y_vss5 0.4
ring_tie $half_n $y_vss4
foreach g [list $half_n $casc_n $diode_n] { ring_tie $g $y_vss5 }

# sink mirrors on VGN: unit fingers 2/1, XM7 and XM18 interleaved
set y6 -33.5
set mirror_n [row xm18 nfet_01v8 2 1 -8.0 $y6 \
    {CMN CMN VSS CMN VSS YN VSS CMN VSS CMN VSS YN VSS CMN VSS VCP VCP} \
    [concat CMN [lrepeat 14 VGN] VCP] {VSS -0.6 YN -0.2 CMN 0.2 VCP 0.6}]
gate_bar $mirror_n VGN
set ring [dict get $mirror_n ring]
via1 [expr {[lindex $ring 0] + 0.085}] [expr {$y6 - 0.6}]
hline metal2 [lindex $ring 0] [lindex [dict get $mirror_n columns] 2] [expr {$y6 - 0.6}] 0.26
set y_vss -36.4
hline metal1 $x_left $x_right $y_vss 0.8
hline metal2 $x_left $x_right $y_vss 0.8
ring_tie $mirror_n $y_vss5
ring_tie $mirror_n $y_vss

# resistors beside their half branches
proc resistor {name x y} {
    set params [dict merge [sky130::sky130_fd_pr__res_high_po_1p41_defaults] {l 1 guard 0}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 scratch {*}$params
    set def [instance list celldef scratch]
    select cell scratch
    delete
    box [iu $x] [iu $y] [iu $x] [iu $y]
    getcell $def child 0 0
    identify $name
    select clear
}
resistor xr1 -6.5 $y2
via1 -6.5 [expr {$y2 + 1.2}]
via1 -6.5 [expr {$y2 - 1.2}]
strap UP2.r [expr {$y2 + 1.2}] -6.66 -6.34
strap UP1.r [expr {$y2 - 1.2}] -6.66 -6.34
resistor xr2 -6.5 $y5
via1 -6.5 [expr {$y5 + 1.0}]
via1 -6.5 [expr {$y5 - 1.0}]
strap DN2.r [expr {$y5 + 1.0}] -6.66 -6.34
strap DN1.r [expr {$y5 - 1.0}] -6.66 -6.34

# output and reference lines between the switch rows
hline metal2 [expr {$x_sw - 0.4}] $x_right $y_out 0.6
hline metal2 [expr {$x_sw + 2 * $pitch_sw - 0.4}] $x_right $y_ref 0.4
dict lappend straps OUT.line [list $y_out [expr {$x_sw - 0.4}] $x_right]
dict lappend straps REF.line [list $y_ref [expr {$x_sw + 2 * $pitch_sw - 0.4}] $x_right]

# trunks
foreach k {0 1 2 3} near {UP1 DN1 UP2 DN2} far {OUT OUT REF REF} {
    set xs [dict get $sp($k) columns]
    set x [expr {$x_sw + $k * $pitch_sw}]
    trunk [list $near $near.a] [lindex $xs 0]
    trunk [list $near $near.b $near.r] [lindex $xs 3]
    trunk [list $far.$k $far.line] $x
}
trunk XP -2.0
trunk IB -1.0
trunk XC 10.5
trunk VCN 12.5
trunk CMP $x_half
trunk CMN $x_half
trunk VCP 4.0
trunk VGN 5.5
trunk YN 0.4
