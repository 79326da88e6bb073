new_cell pump_drive

# rows, bottom up: vss rail, two metal2 tracks, nmos row, gap, pmos row, vdd rail.
# The nmos tops and the pmos bottoms are level, so that every gate joins across the gap
array set dv {vss 0.2 low 0.7 high 1.15 n_top 4.24 p_bottom 5.44 gap 4.84 vdd 9.52}

# column centres of one channel from its outer switch inwards: nmos switch, inv4, pass gate,
# inv1, inv2, inv3, pmos switch. The switches are the pump's; the other channel is the mirror image
set dv(offsets) {0 2.2 4.25 6.3 8.35 10.4 12.6}
# the two pmos switches stand back to back between the channels; their lvt devices' 0.35 um gates
# need 0.2 um more than the 0.15 um ones did
set dv(width) 27.45

proc drive_x {side k} {
    global dv
    set x [lindex $dv(offsets) $k]
    expr {$side > 0 ? $x : $dv(width) - $x}
}

# centres that put the ring edges on the row lines; a device with one gate contact has a
# ring 0.175 (pmos) or 0.155 (nmos) shorter at each end
proc n_centre {w {contacts 2}} { global dv; expr {$dv(n_top) - $w / 2.0 - ($contacts == 2 ? 0.87 : 0.715)} }

proc p_centre {w {contacts 1}} { global dv; expr {$dv(p_bottom) + $w / 2.0 + ($contacts == 2 ? 0.915 : 0.74)} }

proc pad_y {g side} {
    set p [lindex [dict get $g ${side}_pads] 0]
    expr {([lindex $p 1] + [lindex $p 3]) / 2}
}

proc ring_side {g side} {
    set ring [dict get $g ring]
    expr {$side < 0 ? [lindex $ring 0] + 0.085 : [lindex $ring 2] - 0.085}
}

# both ring sides carried to the rail, away from the gap
proc drive_ring_tie {g y} {
    set ring [dict get $g ring]
    foreach side {-1 1} {
        set x [ring_side $g $side]
        set y0 [expr {$y > [lindex $ring 3] ? [lindex $ring 3] - 0.3 : [lindex $ring 1] + 0.3}]
        vline metal1 $x $y0 $y 0.23
        via1 $x $y
    }
}

# an inverter column: gate joined across the gap in metal1, drains in metal2 on the drain side d
proc inverter {names wp wn x d} {
    global dv
    lassign $names pname nname
    set yp [p_centre $wp]
    set yn [n_centre $wn]
    set p [mos $pname pfet_01v8 $wp 0.15 1 $x $yp {topc 0}]
    set n [mos $nname nfet_01v8 $wn 0.15 1 $x $yn]
    vline metal1 $x [pad_y $p bottom] [pad_y $n top] 0.23
    set xd [expr {$x + $d * 0.22}]
    via1 $xd $yp
    via1 $xd $yn
    vline metal2 $xd $yn $yp 0.26
    foreach g [list $p $n] y [list $yp $yn] {
        hline metal1 [ring_side $g [expr {-$d}]] [expr {$x - $d * 0.22}] $y 0.29
    }
    drive_ring_tie $p $dv(vdd)
    drive_ring_tie $n $dv(vss)
    return [dict create drain $xd yp $yp yn $yn input [pad_y $n bottom]]
}

# an input reaching a gate from a bottom track: via at (x, y), metal1 up to the pad
proc gate_in {x y pad} {
    via1 $x $y
    vline metal1 $x $y $pad 0.23
}

# one channel; side 1 draws A to SOP and SON, side -1 the mirror image, AB to SRP and SRN
proc channel {side first input outp outn} {
    global dv
    set s $side
    foreach k {0 1 2 3 4 5 6} { set x($k) [drive_x $side $k] }
    set names {}
    foreach k {1 2 3 4 5 6 7 8 9 10} { lappend names xm[expr {$first + $k - 1}] }

    set inv1 [inverter [lrange $names 0 1] 1.5 1 $x(3) $s]
    set inv2 [inverter [lrange $names 2 3] 1.5 0.75 $x(4) $s]
    set inv3 [inverter [lrange $names 4 5] 2 1 $x(5) $s]
    set inv4 [inverter [lrange $names 8 9] 2 1 $x(1) [expr {-$s}]]

    # pass gate: pmos gate on vss, nmos gate on vdd, both tied across the gap to the rings
    set yp [p_centre 0.84]
    set yn [n_centre 0.42 1]
    set pp [mos [lindex $names 6] pfet_01v8 0.84 0.15 1 $x(2) $yp {topc 0}]
    set pn [mos [lindex $names 7] nfet_01v8 0.42 0.15 1 $x(2) $yn {botc 0}]
    set x_n3 [expr {$x(2) - $s * 0.22}]
    set x_n1 [expr {$x(2) + $s * 0.22}]

    # the columns' vias are staggered towards the side without a gate contact, past the
    # ends of the small diffusions
    set v3p [expr {$yp - 0.05}]
    set v1p [expr {$yp + 0.4}]
    set v1n [expr {$yn - 0.3}]
    set v3n [expr {$yn - 0.75}]
    rect metal1 [expr {$x_n1 - 0.115}] [expr {$yp + 0.2}] [expr {$x_n1 + 0.115}] [expr {$v1p + 0.16}]
    rect metal1 [expr {$x_n1 - 0.115}] [expr {$v1n - 0.16}] [expr {$x_n1 + 0.115}] [expr {$yn - 0.1}]
    rect metal1 [expr {$x_n3 - 0.115}] [expr {$v3n - 0.16}] [expr {$x_n3 + 0.115}] [expr {$yn - 0.1}]
    foreach xc [list $x_n3 $x_n1 $x_n1 $x_n3] yc [list $v3p $v1p $v1n $v3n] { via1 $xc $yc }
    vline metal2 $x_n1 $v1n $v1p 0.26
    set y_a [expr {$dv(p_bottom) - 0.24}]
    set y_b [expr {$dv(n_top) + 0.21}]
    set x_vss [ring_side $pn [expr {-$s}]]
    set x_vdd [ring_side $pp $s]
    vline metal1 $x(2) [pad_y $pp bottom] $y_a 0.23
    hline metal1 $x(2) $x_vss $y_a 0.23
    vline metal1 $x_vss [expr {$y_a + 0.115}] [expr {$dv(n_top) - 0.2}] 0.23
    vline metal1 $x(2) [pad_y $pn top] $y_b 0.23
    hline metal1 $x(2) $x_vdd $y_b 0.23
    vline metal1 $x_vdd [expr {$y_b - 0.115}] [expr {$dv(p_bottom) + 0.2}] 0.23
    drive_ring_tie $pp $dv(vdd)
    drive_ring_tie $pn $dv(vss)

    # n1: inv1 to the pass gate across the gap, and to inv2 on the low track
    set d1 [dict get $inv1 drain]
    hline metal2 $x_n1 $d1 $dv(gap) 0.26
    vline metal2 $d1 $dv(low) [dict get $inv1 yn] 0.26
    hline metal2 $d1 $x(4) $dv(low) 0.26
    gate_in $x(4) $dv(low) [dict get $inv2 input]

    # n2: inv2 to inv3 on the high track
    set d2 [dict get $inv2 drain]
    vline metal2 $d2 $dv(high) [dict get $inv2 yn] 0.26
    hline metal2 $d2 $x(5) $dv(high) 0.26
    gate_in $x(5) $dv(high) [dict get $inv3 input]

    # n3: pass gate to inv4 on the high track
    vline metal2 $x_n3 $dv(high) $v3p 0.26
    hline metal2 $x_n3 $x(1) $dv(high) 0.26
    gate_in $x(1) $dv(high) [dict get $inv4 input]

    # input from below the rail, to inv1
    vline metal1 $x(3) 0 [dict get $inv1 input] 0.23
    pin $input metal1 [expr {$x(3) - 0.115}] 0 [expr {$x(3) + 0.115}] 0.4

    # outputs: inv3 at the nmos row beside the pmos switch, inv4 across the gap beside the nmos switch
    set d3 [dict get $inv3 drain]
    set y3 [dict get $inv3 yn]
    hline metal2 $d3 $x(6) $y3 0.26
    via1 $x(6) $y3
    pin $outp metal2 [expr {$x(6) - 0.16}] [expr {$y3 - 0.13}] [expr {$x(6) + 0.16}] [expr {$y3 + 0.13}]
    hline metal2 [dict get $inv4 drain] $x(0) $dv(gap) 0.26
    via1 $x(0) $dv(gap)
    pin $outn metal2 [expr {$x(0) - 0.16}] [expr {$dv(gap) - 0.13}] [expr {$x(0) + 0.16}] [expr {$dv(gap) + 0.13}]
}

channel 1 1 A SOP SON
channel -1 11 AB SRP SRN

# one well over the pmos row, and the switches' gap between the channels
set left [expr {[drive_x 1 1] - 1.055}]
set right [expr {[drive_x -1 1] + 1.055}]
rect nwell $left [expr {$dv(p_bottom) - 0.18}] $right [expr {$dv(p_bottom) + 3.48 + 0.18}]

# rails
set x1 [expr {[drive_x 1 1] - 0.875}]
set x2 [expr {[drive_x -1 1] + 0.875}]
pin VSS metal2 $x1 [expr {$dv(vss) - 0.2}] $x2 [expr {$dv(vss) + 0.2}]
pin VDD metal2 $x1 [expr {$dv(vdd) - 0.2}] $x2 [expr {$dv(vdd) + 0.2}]
