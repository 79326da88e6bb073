set here [file dirname [info script]]
source $here/place.tcl

# the subcells are drawn first and saved, so that their pins can be read back
foreach cell {pump_amp pump_buffer} {
    source $here/$cell.tcl
    writeall force $cell
}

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

# pins of a saved cell, name -> {x1 y1 x2 y2} in um
proc ports {cell} {
    set found {}
    set file [open $cell.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^flabel \S+ (\S+) (\S+) (\S+) (\S+) .* (\S+)$} $line -> x1 y1 x2 y2 name]} {
            dict set found $name [list [um $x1] [um $y1] [um $x2] [um $y2]]
        }
    }
    close $file
    return $found
}

proc place_cell {cell name x y} {
    box [iu $x] [iu $y] [iu $x] [iu $y]
    getcell $cell child 0 0
    identify $name
    select clear
}

# a metal2 run from (x1, y1) to a metal3 riser at xm, and on at y2 to x2
proc jog {x1 y1 xm y2 x2} {
    hline metal2 $x1 $xm $y1 0.26
    via2 $xm $y1
    vline metal3 $xm [expr {$y1 - 0.165}] [expr {$y2 + ($y2 > $y1 ? 0.165 : -0.165)}] 0.33
    via2 $xm $y2
    hline metal2 $xm $x2 $y2 0.26
}

proc pin_y {pins name} {
    set r [dict get $pins $name]
    expr {([lindex $r 1] + [lindex $r 3]) / 2}
}

new_cell pump

# source mirrors on IB: XM3 and XM11 in one row of unit fingers 7.75/2 on a common centroid
# (to a ninth of a column), XM1 and XM5 in an L = 1 row beside it, their gate bars level.
# The rows run on over the buffer and clear the output line at 1.5 um
set y_m 7.4
set cols {VDD VDD}
foreach d [split ABBAABBAABBAABBAAB ""] { lappend cols [expr {$d eq "A" ? "XC" : "CMP"}] VDD }
lappend cols VDD
set gates [concat VDD [lrepeat 36 IB] VDD]
set mirror_p [row xm3 pfet_01v8 7.75 2 30.65 $y_m $cols $gates {VDD -1.0 XC 0 CMP 2.0}]
set ybar_ib [gate_bar $mirror_p IB]
set ring [dict get $mirror_p ring]
set y_m1 [expr {$y_m + (7.75 - 6) / 2}]
set x_m1 [expr {[lindex $ring 2] + 8.15}]
set ref_p [row xm1 pfet_01v8 6 1 $x_m1 $y_m1 {VCN VCN VDD XP VDD XP VDD VDD} {VCN IB IB IB IB IB VDD} \
    [dict create VDD [expr {$y_m - 1.0 - $y_m1}] XP [expr {$y_m - 0.5 - $y_m1}] VCN [expr {$y_m + 0.5 - $y_m1}]]]
gate_bar $ref_p IB
set ring_m1 [dict get $ref_p ring]
foreach x [list [expr {[lindex $ring 0] + 0.085}] [expr {[lindex $ring 2] - 0.085}] \
        [expr {[lindex $ring_m1 0] + 0.085}] [expr {[lindex $ring_m1 2] - 0.085}]] {
    via1 $x [expr {$y_m - 1.0}]
}
hline metal2 [lindex $ring 0] [lindex $ring 2] [expr {$y_m - 1.0}] 0.26
hline metal2 [lindex $ring_m1 0] [lindex $ring_m1 2] [expr {$y_m - 1.0}] 0.26
rect nwell [expr {[lindex $ring 2] - 0.5}] [expr {[lindex $ring_m1 1] - 0.18}] \
    [expr {[lindex $ring_m1 0] + 0.5}] [expr {[lindex $ring_m1 3] + 0.18}]

# supply rail and the line below the mirrors
set y_vdd [expr {[lindex $ring 3] + 1.2}]
ring_tie $mirror_p $y_vdd
ring_tie $ref_p $y_vdd
set y_vdd2 -1.5
hline metal2 -20.6 14.5 $y_vdd2 0.4
ring_tie $mirror_p $y_vdd2 {0}
set y_ib [expr {$y_vdd + 1.2}]
set y_vcn [expr {$y_vdd + 2.0}]

# source band: half branches, XR1, cascodes, XM6
set y2 -6.0
set x_half -15.75
set half_p [row xm12 pfet_01v8 4 0.5 $x_half $y2 \
    {CMP CMP UP1 CMP UP2 CMP UP2 CMP UP1 CMP CMP} {CMP GP GP GP GP GP GP GP GP CMP} \
    {CMP 0 UP1 -1.2 UP2 1.2}]
set ybar_gp [gate_bar $half_p GP]
set casc_a [row xm2 pfet_01v8 6 0.5 0 $y2 {XP XP IB XP IB XP XP} [concat XP [lrepeat 4 VCP] XP] {XP -0.6 IB 0.6}]
set ybar_vcp [gate_bar $casc_a VCP]
set casc_b [row xm4 pfet_01v8 6 0.5 12.95 $y2 {XC XC VGN XC VGN XC VGN XC VGN XC VGN VGN} \
    [concat XC [lrepeat 9 VCP] VGN] {XC -0.6 VGN 0.6}]
gate_bar $casc_b VCP
set diode_p [row xm6 pfet_01v8 3 2 5.5 $y2 {VDD VCP} {VCP} {}]
set ybar_m6 [gate_bar $diode_p ""]
source_tie $diode_p 0 $y2
vline metal1 [lindex [dict get $diode_p columns] 1] $ybar_m6 $ybar_vcp 0.23
via1 [lindex [dict get $diode_p columns] 1] $ybar_vcp
hline metal2 -3.0 [lindex [dict get $diode_p columns] 1] $ybar_vcp 0.26
set y3 -10.6
hline metal2 -24.2 -5.0 $y3 0.4
foreach g [list $half_p $casc_a $casc_b $diode_p] { ring_tie $g $y_vdd2 }

# one well from the cascodes up to the mirror, since XM6 between the cascodes and the gap
# below the mirror are closer than the well spacing
rect nwell [expr {[lindex [dict get $casc_a ring] 0] - 0.18}] [lindex [dict get $casc_a ring] 1] \
    [expr {[lindex [dict get $casc_b ring] 2] + 0.18}] [lindex [dict get $mirror_p ring] 1]
ring_tie $half_p $y3 {2}

# steering switches: each is one finger of the schematic's width, with its half-width
# dummy in a ring of its own on the far side
proc steer {name model w x y near far gate dummy tie side zone} {
    global zones
    set switch [row $name $model $w 0.15 [expr {$x - 1.025}] $y [list $near $far] [list $gate] {}]
    set half [row ${name}d $model [expr {$w / 2.0}] 0.15 [expr {$x + 1.025}] $y [list $far $far] [list $dummy] {}]
    set xs [dict get $switch columns]
    set xd [dict get $half columns]

    # the two columns of one finger are too close for vias side by side, so they are staggered
    via1 [lindex $xs 0] [expr {$y + 0.25}]
    strap $near.a [expr {$y + 0.25}] [expr {[lindex $xs 0] - 0.16}] [expr {[lindex $xs 0] + 0.16}]
    via1 [lindex $xs 1] [expr {$y - 0.25}]
    foreach cx $xd { via1 $cx $y }
    rect metal2 [expr {[lindex $xd 0] - 0.16}] [expr {$y - 0.38}] [expr {[lindex $xd 1] + 0.16}] [expr {$y + 0.13}]
    strap $far.[string index $name end] [expr {$y - 0.25}] [expr {[lindex $xs 1] - 0.16}] [expr {[lindex $xd 1] + 0.16}]

    # one gate contact a finger, on the side away from the other row
    foreach g [list $switch $half] net [list $gate $dummy] {
        set p [lindex [dict get $g ${side}_pads] 0]
        set px [expr {([lindex $p 0] + [lindex $p 2]) / 2}]
        set py [expr {([lindex $p 1] + [lindex $p 3]) / 2}]
        set ly [dict get $zones $zone $net]
        vline metal1 $px $py $ly 0.23
        via1 $px $ly
        dict lappend zones $zone.$net $px
        ring_tie $g $tie

        # the unused contact at the other end needs more metal1 for the area rule
        set q [lindex [dict get $g [expr {$side eq "top" ? "bottom" : "top"}]_pads] 0]
        set qy [expr {$side eq "top" ? [lindex $q 3] : [lindex $q 1]}]
        set out [expr {$side eq "top" ? -0.3 : 0.3}]
        rect metal1 [expr {$px - 0.115}] [expr {min($qy, $qy + $out)}] [expr {$px + 0.115}] [expr {max($qy, $qy + $out)}]
    }
    set ring [dict get $switch ring]
    set outer [dict get $half ring]
    return [dict replace $switch ring [list [lindex $ring 0] [lindex $ring 1] [lindex $outer 2] [lindex $ring 3]]]
}

set y_b3 -15.1
set y_b4 -20.47
# UP and DN switch together and against UPB and DNB, so each line has exactly one
# neighbour of the other phase, and UP and DN see equal loads at the PFD
set zones [dict create \
    top {UP -11.2 UPB -11.7 DNB -12.2 DN -12.7} \
    bottom {UP -22.9 UPB -23.4 DNB -23.9 DN -24.4}]
set y_out -17.8
set y_ref -18.6
set y_vss4 -22.25
set x_sw -21.8
set pitch_sw 4.8
foreach k {0 1 2 3} near {UP1 DN1 UP2 DN2} far {OUT OUT REF REF} \
        pgate {UPB DNB UP DN} pdummy {UP DN UPB DNB} ngate {UP DN UPB DNB} ndummy {UPB DNB UP DN} {
    set x [expr {$x_sw + $k * $pitch_sw}]
    set sp($k) [steer sp$k pfet_01v8 2 $x $y_b3 $near $far $pgate $pdummy $y3 top top]
    set sn($k) [steer sn$k nfet_01v8 1 $x $y_b4 $near $far $ngate $ndummy $y_vss4 bottom bottom]
}

# one well under the switch row, since the rings stand closer than the well spacing
set left [dict get $sp(0) ring]
set right [dict get $sp(3) ring]
rect nwell [expr {[lindex $left 0] - 0.18}] [expr {[lindex $left 1] - 0.18}] [expr {[lindex $right 2] + 0.18}] [expr {[lindex $left 3] + 0.18}]
hline metal2 -24.2 -5.0 $y_vss4 0.4

# gate lines of the switches, one trunk a net at the left, all four lines of a row
# as long as the longest so that their wiring loads are equal
foreach zone {top bottom} {
    set reach($zone) {}
    foreach net {UP UPB DN DNB} { lappend reach($zone) {*}[dict get $zones $zone.$net] }
    set reach($zone) [expr {[tcl::mathfunc::max {*}$reach($zone)] + 0.16}]
}
# a supply line on each side of both rows of gate lines, at the spacing of the existing one,
# so that the outer lines UP and DN see the same surroundings
hline metal2 -24.2 -5.0 -13.3 0.4
via2 -5.2 -13.3
via2 -5.2 $y3
vline metal3 -5.2 -13.3 $y3 0.33
hline metal2 -24.2 -5.0 -25.05 0.4
via2 -5.2 -25.05
via2 -5.2 $y_vss4
vline metal3 -5.2 -25.05 $y_vss4 0.33

foreach net {UP UPB DNB DN} x {-24.0 -24.8 -25.6 -26.4} {
    foreach zone {top bottom} {
        set xs [dict get $zones $zone.$net]
        set y [dict get $zones $zone $net]
        strap $net.$zone $y [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] $reach($zone)
    }
    trunk [list $net.top $net.bottom] $x
}

# sink band: half branches, XR2, XM8, XM9. The half branches have three drain columns
# each, so they share a centroid only to within a third of a finger
set y5 -27.5
set half_n [row xm19 nfet_01v8 2 0.5 $x_half $y5 \
    {CMN CMN DN1 CMN DN2 CMN DN2 CMN DN1 CMN DN2 CMN DN1 CMN CMN} [concat CMN [lrepeat 12 GN] CMN] \
    {CMN 0 DN1 -0.7 DN2 0.7}]
set ybar_gn [gate_bar $half_n GN]
set casc_n [row xm8 nfet_01v8 2 0.5 0.5 $y5 {YN VGN YN VGN YN VGN YN VGN YN VGN} [lrepeat 9 VCN] {YN -0.5 VGN 0.5}]
gate_bar $casc_n VCN
set diode_n [row xm9 nfet_01v8 0.6 2 11.355 $y5 {VSS VCN} {VCN} {}]
set ybar_vcn [gate_bar $diode_n ""]
source_tie $diode_n 0 $y5
set cx [lindex [dict get $diode_n columns] 1]
via1 $cx $ybar_vcn
strap VCN $ybar_vcn [expr {$cx - 0.16}] [expr {$cx + 0.16}]
set y_vss5 -30.0
hline metal2 -22.0 14.0 $y_vss5 0.4
ring_tie $half_n $y_vss4 {2}
foreach g [list $half_n $casc_n $diode_n] { ring_tie $g $y_vss5 }

# sink mirrors on VGN: unit fingers of 4 um length, XM7 and XM18 interleaved, each odd count
# taking one end. The row runs on under the buffer, so the reference returns above it
set w_n 4.75
set y6 [expr {-30.63 - $w_n / 2 - 0.87}]
set mirror_n [row xm18 nfet_01v8 $w_n 4 14.25 $y6 \
    {CMN CMN VSS CMN VSS YN VSS CMN VSS YN VSS YN VSS CMN VSS YN VSS CMN VSS YN YN} \
    [concat CMN [lrepeat 18 VGN] YN] {VSS -1.2 YN -0.4 CMN 0.4}]
set ybar_vgn [gate_bar $mirror_n VGN]
set ring [dict get $mirror_n ring]
via1 [expr {[lindex $ring 0] + 0.085}] [expr {$y6 - 1.2}]
hline metal2 [lindex $ring 0] [lindex [dict get $mirror_n columns] 2] [expr {$y6 - 1.2}] 0.26
set y_vss [expr {[lindex $ring 1] - 1.0}]
ring_tie $mirror_n $y_vss5 {0}
ring_tie $mirror_n $y_vss

# XM10 and the start-up diode left of the row, their VCP columns strapped level with a free
# height of the row, and the gate bar of XM10 level with the row's
set x_m10 [expr {[lindex $ring 0] - 2.1}]
set y_m10 [expr {$y6 + $w_n / 2 - 1.0}]
set bias_n [row xm10 nfet_01v8 2 1 $x_m10 $y_m10 {VSS VCP} {VGN} [list VCP [expr {$y6 + 1.2 - $y_m10}]]]
gate_bar $bias_n VGN
source_tie $bias_n 0 $y_m10
set diode_su [row xm33 nfet_01v8 1 2 [expr {$x_m10 - 3.9}] [expr {$y6 + 1.2}] {VSS VCP} {VCP} {VCP 0}]
gate_bar $diode_su ""
source_tie $diode_su 0 [expr {$y6 + 1.2}]
foreach g [list $bias_n $diode_su] {
    ring_tie $g $y_vss5
    ring_tie $g $y_vss
}
hline metal2 [expr {[lindex [dict get $diode_su ring] 0] - 0.2}] -22.0 $y_vss5 0.4

# resistors beside their half branches
proc resistor {name x y} { kit_cell $name res_high_po_1p41 $x $y {l 1 guard 0} }
resistor xr1 -6.5 $y2
via1 -6.5 [expr {$y2 + 1.2}]
via1 -6.5 [expr {$y2 - 1.2}]
strap UP2.r [expr {$y2 + 1.2}] -6.66 -6.34
strap UP1.r [expr {$y2 - 1.2}] -6.66 -6.34
resistor xr2 -6.5 $y5
via1 -6.5 [expr {$y5 + 0.7}]
via1 -6.5 [expr {$y5 - 0.7}]
strap DN2.r [expr {$y5 + 0.7}] -6.66 -6.34
strap DN1.r [expr {$y5 - 0.7}] -6.66 -6.34

# output and reference lines between the switch rows
set buf_x 21.4
set x_ref 18.6
hline metal2 [expr {$x_sw - 0.4}] [expr {$buf_x + 0.3}] $y_out 0.6
hline metal2 [expr {$x_sw + 2 * $pitch_sw - 0.4}] [expr {$x_ref + 0.2}] $y_ref 0.4
dict lappend straps OUT.line [list $y_out [expr {$x_sw - 0.4}] $buf_x]
dict lappend straps REF.line [list $y_ref [expr {$x_sw + 2 * $pitch_sw - 0.4}] $x_ref]

# subcells: pump_amp left of the core, near the half branches, and pump_buffer right of it
set amp [ports pump_amp]
set amp_w [lindex [dict get $amp VDD] 2]
set amp_h [lindex [dict get $amp VDD] 3]
set amp_x [expr {-29.6 - $amp_w}]
set amp_y [expr {$y_vdd + 0.4 - $amp_h}]
place_cell pump_amp x1 $amp_x $amp_y
set buf [ports pump_buffer]
set buf_w [lindex [dict get $buf VDD] 2]
set buf_h [lindex [dict get $buf VDD] 3]
set buf_y [expr {$y_out - [pin_y $buf IN]}]
place_cell pump_buffer x2 $buf_x $buf_y
set edge_left [expr {$amp_x - 4.2}]
set edge_right [expr {$buf_x + $buf_w + 1.4}]
proc amp_pin {name} { global amp amp_y; expr {$amp_y + [pin_y $amp $name]} }
proc buf_pin {name} { global buf buf_y; expr {$buf_y + [pin_y $buf $name]} }

# amplifier, right side
set ax [expr {$amp_x + $amp_w}]
jog $ax [amp_pin CMP] -29.15 [expr {$y_m + 2.0}] [expr {$x_half + 0.3}]
dict lappend straps CMP [list [expr {$y_m + 2.0}] -29.15 [expr {$x_half + 0.3}]]
jog $ax [amp_pin VCP] -28.45 $ybar_vcp -3.0
jog $ax [amp_pin GP] -27.75 $ybar_gp [lindex [dict get $straps GP] 0 2]
jog $ax [amp_pin VBN] -27.05 -10.05 5.7
dict lappend straps VGN [list -10.05 -27.05 5.7]

# amplifier, left side
jog $amp_x [amp_pin VBP] [expr {$amp_x - 1.6}] $y_ib 20.0
hline metal2 $edge_left [expr {$amp_x - 1.6}] $y_ib 0.26
dict lappend straps IB [list $y_ib -1.2 -0.8]
jog $amp_x [amp_pin VCN] [expr {$amp_x - 2.3}] $y_vcn 12.7
dict lappend straps VCN [list $y_vcn 12.3 12.7]
jog $amp_x [amp_pin GN] [expr {$amp_x - 3.0}] $ybar_gn [lindex [dict get $straps GN] 0 2]
# CMN runs under the switches' gate lines, so it crosses in metal4 to keep their kicks off it
set xm [expr {$amp_x - 3.7}]
set y [amp_pin CMN]
hline metal2 $amp_x $xm $y 0.26
via2 $xm $y
vline metal3 $xm $y -25.05 0.33
via3 $xm -25.05
hline metal4 $xm $x_half -25.05 0.4
via3 $x_half -25.05
vline metal3 $x_half -25.05 -27.5 0.33

# buffer: bias, input, and the reference brought back round its lower edge
jog 20.0 $y_ib 20.0 [buf_pin VBP] [expr {$buf_x + 0.3}]
jog 5.5 $ybar_vgn 20.7 [buf_pin VBN] [expr {$buf_x + 0.3}]
set x_back [expr {$buf_x + $buf_w + 0.7}]
jog $x_ref $y_ref $x_ref $y_vss5 $x_back
jog $x_back $y_vss5 $x_back [buf_pin OUT] [expr {$buf_x + $buf_w - 0.3}]
jog 19.3 $y_out 19.3 1.5 $edge_right
hline metal2 19.3 $edge_right 1.5 1.0

# rails, joined to the subcells' own rails by metal1 straps
hline metal1 $edge_left $edge_right $y_vdd 0.8
hline metal2 $edge_left $edge_right $y_vdd 0.8
hline metal1 $edge_left $edge_right $y_vss 0.8
hline metal2 $edge_left $edge_right $y_vss 0.8
foreach x [list [expr {$amp_x + 0.5}] [expr {$ax - 14.5}]] {
    rect metal1 $x $y_vss [expr {$x + 2.0}] [expr {$amp_y + 0.5}]
}
foreach x [list [expr {[lindex [dict get $mirror_n ring] 2] + 1.0}] [expr {$buf_x + $buf_w - 2.0}]] {
    rect metal1 $x $y_vss [expr {$x + 2.0}] [expr {$buf_y + 0.5}]
}
# the source mirror rows stand over the buffer, so one supply strap comes up between them
rect metal1 [expr {[lindex [dict get $mirror_p ring] 2] + 0.5}] [expr {$buf_y + $buf_h - 0.5}] \
    [expr {[lindex $ring_m1 0] - 0.5}] $y_vdd
set x [expr {$buf_x + $buf_w - 2.0}]
rect metal1 $x [expr {$buf_y + $buf_h - 0.5}] [expr {$x + 2.0}] $y_vdd

# trunks
foreach k {0 1 2 3} near {UP1 DN1 UP2 DN2} far {OUT OUT REF REF} {
    set xs [dict get $sp($k) columns]
    set x [expr {$x_sw + $k * $pitch_sw}]
    trunk [list $near $near.a $near.r] [lindex $xs 0]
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

# ports
foreach net {UP UPB DNB DN} x {-24.0 -24.8 -25.6 -26.4} {
    set y [dict get $zones bottom $net]
    hline metal2 $edge_left $x $y 0.26
    pin $net metal2 $edge_left [expr {$y - 0.13}] [expr {$edge_left + 0.4}] [expr {$y + 0.13}]
}
pin IB metal2 $edge_left [expr {$y_ib - 0.13}] [expr {$edge_left + 0.4}] [expr {$y_ib + 0.13}]
pin OUT metal2 [expr {$edge_right - 0.6}] 1.0 $edge_right 2.0
pin VDD metal1 $edge_left [expr {$y_vdd - 0.4}] $edge_right [expr {$y_vdd + 0.4}]
pin VSS metal1 $edge_left [expr {$y_vss - 0.4}] $edge_right [expr {$y_vss + 0.4}]

writeall force
gds write pump.gds
quit -noprompt
