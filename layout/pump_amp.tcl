new_cell pump_amp

proc amp_via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# kit mim cap with its origin at (x, y); returns the capm rectangle
proc mim {name w l x y} {
    set def [kit_cell $name cap_mim_m3_1 $x $y [list w $w l $l]]
    set xs {}; set ys {}
    foreach r [cell_rects $def mimcap] { lappend xs [lindex $r 0] [lindex $r 2]; lappend ys [lindex $r 1] [lindex $r 3] }
    return [list [expr {$x + [tcl::mathfunc::min {*}$xs]}] [expr {$y + [tcl::mathfunc::min {*}$ys]}] \
                 [expr {$x + [tcl::mathfunc::max {*}$xs]}] [expr {$y + [tcl::mathfunc::max {*}$ys]}]]
}

# metal2 strap at height y joining the columns at xs, stretched to x1 and x2
proc amp_strap {y xs {x1 {}} {x2 {}}} {
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.16}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
    if {$x1 ne {}} { set left $x1 }
    if {$x2 ne {}} { set right $x2 }
    rect metal2 $left [expr {$y - 0.13}] $right [expr {$y + 0.13}]
    foreach x $xs { via1 $x $y }
}

proc amp_vline {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}]
}

proc amp_hline {y x1 x2} {
    rect metal1 [expr {min($x1, $x2)}] [expr {$y - 0.13}] [expr {max($x1, $x2)}] [expr {$y + 0.13}]
}

# metal1 bar over the gate pads first..last; returns its centre height
proc amp_gate_bar {pads first last} {
    set a [lindex $pads $first]; set b [lindex $pads $last]
    rect metal1 [lindex $a 0] [expr {[lindex $a 1] - 0.03}] [lindex $b 2] [expr {[lindex $a 3] + 0.03}]
    expr {([lindex $a 1] + [lindex $a 3]) / 2.0}
}

# floorplan
set width 39.45
set vss_top 0.9
set yn 2.85
set yp 24.85
set ycap 13.0
set vdd_bottom [expr {$yp + 5.25}]
set height [expr {$vdd_bottom + 0.9}]

# the generators shift the diffusion away from the single pad row
set ndiff_low [expr {$yn - 1.155}]
set pdiff_high [expr {$yp + 3.18}]

set strap_low [expr {$yn - 0.355}]
set strap_high [expr {$yn + 0.045}]
set t1 [expr {$yp + 1.2}]
set t2 [expr {$yp + 0.6}]
set t3 [expr {$yp + 0.0}]
set nch1 [expr {$yn + 2.1}]
set nch2 [expr {$yn + 2.6}]
# the VCP strap sits lower than its pitch asks, so its jog in the pump clears the cascode gate bar
set pch1 [expr {$yp - 4.1}]
set pch2 [expr {$yp - 4.8}]

set x_a1n 3.69
set x_gn 17.84
set x_a1p 23.69
set x_gp 38.84

# rows: sink amplifier left, source amplifier right, pmos above the caps and nmos below
# every device is drawn with its schematic finger width, because the models bin on the width of one finger.
# XM2, XM5 and XM7 are fingers of the pump's tail units, so that their currents follow the tails';
# the taller ones keep their pad rows level with the others
set x_m3 1.695
set x_mp 10.765
set x_m9 21.695
set x_m6 25.685
set x_m1 1.695
set x_m4 5.685
set x_m8 21.695
set x_m7 27.0
set x_m10 31.7
set m3 [mos xm3 pfet_01v8 6 0.5 1 $x_m3 $yp {topc 0}]
set mp [mos xm2m5 pfet_01v8 7.75 2 4 $x_mp [expr {$yp + 0.875}] {topc 0}]
set m9 [mos xm9 pfet_01v8 6 0.5 1 $x_m9 $yp {topc 0}]
set m6 [mos xm6 pfet_01v8 6 0.5 1 $x_m6 $yp {topc 0}]
set m1 [mos xm1 nfet_01v8 2 0.5 1 $x_m1 $yn {botc 0}]
set m4 [mos xm4 nfet_01v8 2 0.5 1 $x_m4 $yn {botc 0}]
set m8 [mos xm8 nfet_01v8 2 0.5 1 $x_m8 $yn {botc 0}]
set m7 [mos xm7 nfet_01v8 4.75 4 1 $x_m7 [expr {$yn + 1.375}] {botc 0}]
set m10 [mos xm10 nfet_01v8 2 1 1 $x_m10 $yn {botc 0}]

# the caps are 20.05 um apart, the least that keeps each bottom plate's contact strip 1.34 um
# from the other capm, so the source amplifier sits under the left half of its cap
set c1 [mim xc1 17 17 9.73 $ycap]
set c2 [mim xc2 17 17 29.78 $ycap]

rect nwell 0.07 [expr {$yp - 3.92}] 27.31 [expr {$yp + 3.92}]

# rails and ring ties
rect metal1 0 0 $width $vss_top
rect metal1 0 $vdd_bottom $width $height
foreach g [list $m1 $m4 $m8 $m7 $m10] {
    lassign [dict get $g ring] x1 y1 x2 y2
    rect metal1 $x1 $vss_top [expr {$x1 + 0.17}] [expr {($y1 + $y2) / 2}]
    rect metal1 [expr {$x2 - 0.17}] $vss_top $x2 [expr {($y1 + $y2) / 2}]
}
foreach g [list $m3 $mp $m9 $m6] {
    lassign [dict get $g ring] x1 y1 x2 y2
    rect metal1 $x1 [expr {($y1 + $y2) / 2}] [expr {$x1 + 0.17}] $vdd_bottom
    rect metal1 [expr {$x2 - 0.17}] [expr {($y1 + $y2) / 2}] $x2 $vdd_bottom
}
foreach x [list [col $mp 1] [col $mp 3] [col $m9 0]] {
    rect metal1 [expr {$x - 0.115}] $pdiff_high [expr {$x + 0.115}] $vdd_bottom
}
foreach x [list [col $m4 0] [col $m7 1] [col $m10 0]] {
    rect metal1 [expr {$x - 0.115}] $vss_top [expr {$x + 0.115}] $ndiff_low
}

# XM2 at both ends of its row around XM5, which shares the two source columns

# sink amplifier, pmos row
amp_strap $t1 [list [col $m3 0] [col $mp 0] [col $mp 4]]
amp_strap $t2 [list [col $m3 1] $x_a1n]
amp_strap $t2 [list [col $mp 2] $x_gn]
set y [amp_gate_bar [dict get $mp bottom_pads] 0 3]
amp_vline $x_mp $y $pch1
amp_strap $pch1 [list $x_mp] 0
set y [amp_gate_bar [dict get $m3 bottom_pads] 0 0]
amp_vline $x_m3 $y $pch2
amp_strap $pch2 [list $x_m3 $x_m6] {} $width

# source amplifier, pmos row
amp_strap $t1 [list [col $m6 1]] {} $width
amp_strap $t2 [list [col $m6 0] $x_a1p]
amp_strap $t3 [list [col $m9 1] $x_gp]
set y [amp_gate_bar [dict get $m9 bottom_pads] 0 0]
amp_vline $x_m9 $y $pch1
amp_hline $pch1 $x_m9 $x_a1p
set y [amp_gate_bar [dict get $m6 bottom_pads] 0 0]
amp_vline $x_m6 $y $pch2

# sink amplifier, nmos row
amp_strap $strap_low [list [col $m1 0]] 0
amp_strap $strap_high [list [col $m1 1] $x_a1n]
amp_strap $strap_low [list [col $m4 1] $x_gn]
set y [amp_gate_bar [dict get $m4 top_pads] 0 0]
amp_vline $x_m4 $y $nch1
amp_hline $nch1 $x_m4 $x_a1n
set y [amp_gate_bar [dict get $m1 top_pads] 0 0]
amp_vline $x_m1 $y $nch2
amp_strap $nch2 [list $x_m1 $x_m8] 0

# source amplifier, nmos row
amp_strap $strap_low [list [col $m8 0] [col $m7 0]]
amp_strap $strap_high [list [col $m8 1] $x_a1p]
amp_strap $strap_high [list [col $m10 1] $x_gp]
set y [amp_gate_bar [dict get $m8 top_pads] 0 0]
amp_vline $x_m8 $y $nch2
foreach g [list $m7 $m10] x [list $x_m7 $x_m10] {
    set y [amp_gate_bar [dict get $g top_pads] 0 0]
    amp_vline $x $y $nch2
}
amp_strap $nch2 [list $x_m7 $x_m10] {} $width

# verticals between the rows
amp_vline $x_a1n $strap_high $t2
amp_vline $x_gn $strap_low $t2
amp_vline $x_a1p $strap_high $t2
amp_vline $x_gp $strap_high $t3

# miller caps
# the top plates come down in the pmos row gaps because other metal3 must keep 1.34 um from a capm.
foreach cap [list $c1 $c2] x [list $x_a1n $x_a1p] {
    rect metal4 [expr {$x - 0.25}] [expr {[lindex $cap 3] - 0.4}] [expr {$x + 0.25}] [expr {$t2 + 0.25}]
    amp_via3 $x $t2
    via2 $x $t2
}
set ymid $ycap
set x_plate [expr {[lindex $c1 2] + 1.34}]
amp_strap $ymid [list $x_gn] 0
amp_strap $ymid [list $x_gp] {} $width

# nulling resistors under the caps, two in series on each bottom plate
set y_plate [expr {$ycap + 5.3}]
set y_out [expr {$ycap + 4.7}]
set y_join [expr {$ycap - 4.5}]
foreach {near far plate out} [list xr1 xr2 $x_plate $x_gn xr3 xr4 $x_gp $x_gp] x_near {15.5 36.5} {
    set x_far [expr {$x_near - 2.0}]
    kit_cell $near res_high_po_0p35 $x_near $ycap {l 7.5}
    kit_cell $far res_high_po_0p35 $x_far $ycap {l 7.5}
    amp_hline $y_join $x_far $x_near
    amp_strap $y_plate [list $x_near] {} [expr {$plate + 0.14}]
    via2 $plate $y_plate
    amp_strap $y_out [list $x_far $out]
}

# ports
pin CMN metal2 0 [expr {$strap_low - 0.13}] 0.4 [expr {$strap_low + 0.13}]
pin VCN metal2 0 [expr {$nch2 - 0.13}] 0.4 [expr {$nch2 + 0.13}]
pin GN metal2 0 [expr {$ymid - 0.13}] 0.4 [expr {$ymid + 0.13}]
pin VBP metal2 0 [expr {$pch1 - 0.13}] 0.4 [expr {$pch1 + 0.13}]
pin VBN metal2 [expr {$width - 0.4}] [expr {$nch2 - 0.13}] $width [expr {$nch2 + 0.13}]
pin GP metal2 [expr {$width - 0.4}] [expr {$ymid - 0.13}] $width [expr {$ymid + 0.13}]
pin VCP metal2 [expr {$width - 0.4}] [expr {$pch2 - 0.13}] $width [expr {$pch2 + 0.13}]
pin CMP metal2 [expr {$width - 0.4}] [expr {$t1 - 0.13}] $width [expr {$t1 + 0.13}]
pin VDD metal1 0 $vdd_bottom $width $height
pin VSS metal1 0 0 $width $vss_top
