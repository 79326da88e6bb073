set here [file dirname [info script]]
source $here/place.tcl

# the subcells are drawn first and saved, so that their pins can be read back
foreach cell {pump_amp pump_buffer pump_drive} {
    source $here/$cell.tcl
    writeall force $cell
}

set straps {}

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
hline metal2 -30.8 14.5 $y_vdd2 0.4
ring_tie $mirror_p $y_vdd2 {0}
set y_ib [expr {$y_vdd + 1.2}]
set y_vcn [expr {$y_vdd + 2.0}]

# drain columns of a half-branch row: two devices of twelve fingers on one centroid,
# by the pattern of their twelve drain columns, a shorted dummy finger at each end
proc half_cols {tail a b pattern} {
    set cols [list $tail $tail]
    foreach d [split $pattern ""] { lappend cols [expr {$d eq "A" ? $a : $b}] $tail }
    lappend cols $tail
}

# source band: half branches, XR1, cascodes, XM6
set y2 -6.0
set x_half -19.5
set half_p [row xm12 pfet_01v8 4 0.5 $x_half $y2 [half_cols CMP UP1 UP2 ABBAABBAABBA] \
    [concat CMP [lrepeat 24 GP] CMP] {CMP 0 UP1 -1.2 UP2 1.2}]
set ybar_gp [gate_bar $half_p GP]
set casc_a [row xm2 pfet_01v8 6 0.5 0 $y2 {XP XP IB XP IB XP XP} [concat XP [lrepeat 4 VCP] XP] {XP -0.6 IB 0.6}]
set ybar_vcp [gate_bar $casc_a VCP]
set casc_b [row xm4 pfet_01v8 6 0.5 12.95 $y2 {XC XC VGN XC VGN XC VGN XC VGN XC VGN VGN} \
    [concat XC [lrepeat 9 VCP] VGN] {XC -0.6 VGN 0.6}]
gate_bar $casc_b VCP
set diode_p [row xm6 pfet_01v8 6 2 5.5 $y2 {VDD VCP} {VCP} {}]
set ybar_m6 [gate_bar $diode_p ""]
source_tie $diode_p 0 $y2
vline metal1 [lindex [dict get $diode_p columns] 1] $ybar_m6 $ybar_vcp 0.23
via1 [lindex [dict get $diode_p columns] 1] $ybar_vcp
hline metal2 -3.0 [lindex [dict get $diode_p columns] 1] $ybar_vcp 0.26
foreach g [list $half_p $casc_a $casc_b $diode_p] { ring_tie $g $y_vdd2 }

# one well from the cascodes up to the mirror, since XM6 between the cascodes and the gap
# below the mirror are closer than the well spacing; its foot is level with the cascodes' wells
rect nwell [expr {[lindex [dict get $casc_a ring] 0] - 0.18}] [expr {[lindex [dict get $casc_a ring] 1] - 0.18}] \
    [expr {[lindex [dict get $casc_b ring] 2] + 0.18}] [lindex [dict get $mirror_p ring] 1]

# switch bands: a pump_drive row under each half-branch row, with the four steering switches
# in it, nmos at the ends and pmos in the middle, each beside the inverter that drives it.
# The sink band is the source band mirrored about the output lines, so that the source and
# sink gate nets are drawn alike
set drive [ports pump_drive]
set x_band [expr {$x_half - $dv(width) / 2}]
set y3 -10.6
set y_src [expr {$y3 - $dv(vdd)}]
set y_axis [expr {$y_src - 2.58}]
set y_snk [expr {2 * $y_axis - $y_src}]
set y_out [expr {$y_axis + 0.4}]
set y_ref [expr {$y_axis - 0.4}]
place_cell pump_drive x3 $x_band $y_src
box [iu $x_band] [iu $y_snk] [iu $x_band] [iu $y_snk]
getcell pump_drive v child 0 0
identify x4
select clear

# a height in the drive cell's frame, in either band
proc band_y {band y} {
    global y_src y_snk
    expr {$band eq "src" ? $y_src + $y : $y_snk - $y}
}

proc drive_pin {band name} {
    global drive x_band
    lassign [dict get $drive $name] x1 y1 x2 y2
    list [expr {$x_band + ($x1 + $x2) / 2}] [band_y $band [expr {($y1 + $y2) / 2}]]
}

# steering switches: low-threshold devices, so that a gate still conducts with its branch node
# near mid-rail at ss, 1.71 V and -40 C; the lvt pmos has a 0.35 um minimum length
array set sw {nmodel nfet_01v8_lvt wn 1 ln 0.15 pmodel pfet_01v8_lvt wp 4 lp 0.35}

# one switch: the near column (branch node) leaves towards the half branches, the far one
# (OUT or REF) towards the output lines. The nmos far column steps outwards first, clear of the near via
proc steer {band name kind col near far gate label} {
    global x_band trunks dv sw
    set edge [lindex $dv(offsets) 6]
    set x [expr {$x_band + [lindex [list 0 $edge [expr {$dv(width) - $edge}] $dv(width)] $col]}]
    set out [lindex {-1 1 -1 1} $col]
    set up [expr {$band eq "src" ? 1 : -1}]
    if {$kind eq "n"} {
        set yc [band_y $band [n_centre $sw(wn) 1]]
        set facing [expr {$up > 0 ? "top" : "bottom"}]
        set g [mos $name $sw(nmodel) $sw(wn) $sw(ln) 1 $x $yc [list topc [expr {$up > 0}] botc [expr {$up < 0}]]]
        set xn [col $g [expr {$out > 0 ? 0 : 1}]]
        set xf [col $g [expr {$out > 0 ? 1 : 0}]]
        set yn [expr {$yc + $up * 0.15}]
        set yf [expr {$yc - $up * 0.3}]
        set xt [expr {$x + $out * 0.7}]
        via1 $xf $yf
        strap $far.$band.$col $yf $xf $xt
        ring_tie $g [band_y $band $dv(vss)]
    } else {
        # the gate's side of the diffusion stays where the 4 um device had it, 1.26 um past the row
        set yc [band_y $band [expr {$dv(p_bottom) - 1.26 + $sw(wp) / 2.0}]]
        set dy [expr {min(1.0, $sw(wp) / 2.0 - 0.45)}]
        set facing [expr {$up > 0 ? "bottom" : "top"}]
        set g [mos $name $sw(pmodel) $sw(wp) $sw(lp) 1 $x $yc [list topc [expr {$up < 0}] botc [expr {$up > 0}]]]
        set xn [col $g [expr {$out > 0 ? 0 : 1}]]
        set xf [col $g [expr {$out > 0 ? 1 : 0}]]
        set yn [expr {$yc + $up * $dy}]
        set yf [expr {$yc - $up * $dy}]
        set xt $xf
        via1 $xf $yf
        strap $far.$band.$col $yf [expr {$xf - 0.16}] [expr {$xf + 0.16}]
        ring_tie $g [band_y $band $dv(vdd)]
    }
    via1 $xn $yn
    strap $near.$col $yn [expr {$xn - 0.16}] [expr {$xn + 0.16}]
    dict set trunks $near.$col $xn
    dict set trunks $far.$col $xt

    # gate riser from the driver's output via onto the switch's gate contact
    lassign [drive_pin $band $gate] xp yp
    set p [lindex [dict get $g ${facing}_pads] 0]
    set ypad [expr {([lindex $p 1] + [lindex $p 3]) / 2}]
    vline metal1 $x $yp $ypad 0.23
    tag $label metal1 $x [expr {($yp + $ypad) / 2}]
    return $g
}

proc tag {net layer x y} {
    box [iu [expr {$x - 0.05}]] [iu [expr {$y - 0.05}]] [iu [expr {$x + 0.05}]] [iu [expr {$y + 0.05}]]
    label $net FreeSans 0.2 0 0 0 c $layer
}

set trunks {}
steer src xm15 n 0 UP1 OUT SON USON
steer src xm14 p 1 UP1 OUT SOP USOP
steer src xm16 p 2 UP2 REF SRP USRP
steer src xm17 n 3 UP2 REF SRN USRN
steer snk xm21 n 0 DN1 OUT SON DSON
steer snk xm22 p 1 DN1 OUT SOP DSOP
steer snk xm24 p 2 DN2 REF SRP DSRP
steer snk xm23 n 3 DN2 REF SRN DSRN

# one well over each band's pmos row, joined with the drive cell's
foreach band {src snk} {
    set ya [band_y $band [expr {$dv(p_bottom) - 0.18}]]
    set yb [band_y $band [expr {$dv(p_bottom) + 3.48 + 0.18}]]
    set edge [lindex $dv(offsets) 6]
    rect nwell [expr {$x_band + $edge - 1.055}] [expr {min($ya, $yb)}] \
        [expr {$x_band + $dv(width) - $edge + 1.055}] [expr {max($ya, $yb)}]
}

# band rails, and the lines between the bands: UP and UPB (DN and DNB) run from the ports
# to the drivers between the drive rail and a shield, at one length, so that each line has
# exactly one neighbour of the other phase and the PFD sees four equal loads
set x_vdd -4.3
set x_vss -3.6
set y_vdd_snk [band_y snk $dv(vdd)]
hline metal2 [expr {$x_band - 0.875}] [expr {$x_vdd + 0.2}] $y3 0.4
hline metal2 [expr {$x_band - 0.875}] [expr {$x_vdd + 0.2}] $y_vdd_snk 0.4
set vss_lines {}
foreach band {src src snk snk} dy {0 -1.7 -1.7 0} { lappend vss_lines [band_y $band [expr {$dv(vss) + $dy}]] }
set x_inputs [expr {$x_band + $dv(width) - [lindex $dv(offsets) 3] + 0.16}]

# dummy switches on OUT, right of each band: a low-threshold pmos (1.5 of the output pmos's 4 um) and
# an nmos (half of the output nmos), each with both ends on OUT, turned by a chain of two small
# inverters from the idle nmos switch's gate SRN, so that SRN carries one small gate more and a
# short line. Heights are in the drive cell's frame: the nmos row at 2.9, the pmos row at 6.6,
# SRN and the chain's lines across at 4.3
proc face_y {g band facing} {
    # centre height of the gate pad that faces the frame's up or down side
    set side [expr {($band eq "src") == ($facing eq "up") ? "top_pads" : "bottom_pads"}]
    set p [lindex [dict get $g $side] 0]
    expr {([lindex $p 1] + [lindex $p 3]) / 2}
}
proc face_options {band facing} {
    set top [expr {($band eq "src") == ($facing eq "up")}]
    list topc $top botc [expr {!$top}]
}
# an inverter column at x, input on the gate line, drains joined in metal2 at x_out
proc dummy_inverter {name wp wn x x_out band yn ynv yp ypv yvss yvdd} {
    set n [mos ${name}n nfet_01v8 $wn 0.15 1 $x $yn [face_options $band up]]
    set p [mos ${name}p pfet_01v8 $wp 0.15 1 $x $yp [face_options $band down]]
    vline metal1 $x [face_y $n $band up] [face_y $p $band down] 0.23
    source_tie $n 0 $ynv
    source_tie $p 0 $ypv
    ring_tie $n $yvss
    ring_tie $p $yvdd
    set xd [col $n 1]
    via1 $xd $ynv
    via1 $xd $ypv
    hline metal2 $xd $x_out $ynv 0.26
    hline metal2 $xd $x_out $ypv 0.26
    vline metal2 $x_out $ynv $ypv 0.26
    return [list $n $p]
}
proc dummies {band} {
    global dv x_band y_out sw
    set pre [expr {$band eq "src" ? "u" : "d"}]
    set yn [band_y $band 2.9]
    # straps on the nmos row sit 0.1 below its centre, clear of the gate pads above
    set ynv [band_y $band 2.8]
    set yp [band_y $band 6.6]
    # and the inverters' straps on the pmos row 0.1 above it, clear of their gate pads below
    set ypv [band_y $band 6.7]
    set yline [band_y $band 4.3]
    set yvss [band_y $band $dv(vss)]
    set yvdd [band_y $band $dv(vdd)]
    set x_sw [expr {$x_band + $dv(width)}]
    set x_a -3.7
    set x_b -1.6
    set x_dn 0.5
    set x_dp 2.55

    hline metal2 [expr {$x_sw + 2.0}] [expr {$x_dn + 1.0}] $yvss 0.4
    hline metal2 [expr {$x_sw + 1.5}] [expr {$x_dp + 1.1}] $yvdd 0.4

    # SRN from the idle nmos switch's gate riser into the first inverter; its output (rising as the
    # output switches close) turns the pmos dummy and the second inverter, whose output turns the nmos
    lassign [dummy_inverter xm_${pre}a 1 0.5 $x_a -3.0 $band $yn $ynv $yp $ypv $yvss $yvdd] an ap
    lassign [dummy_inverter xm_${pre}b 0.42 0.42 $x_b -0.9 $band $yn $ynv $yp $ypv $yvss $yvdd] bn bp
    via1 $x_sw $yline
    hline metal2 $x_sw $x_a $yline 0.26
    via1 $x_a $yline
    hline metal2 -3.0 $x_b $yline 0.26
    via1 $x_b $yline
    tag [string toupper $pre]DM metal2 -2.3 $yline

    # the output switches' own models and lengths, so that the dummies' channel charge follows theirs
    set gn [mos xm_${pre}dn $sw(nmodel) 0.5 $sw(ln) 1 $x_dn $yn [face_options $band up]]
    set gd [mos xm_${pre}dp $sw(pmodel) 1.5 $sw(lp) 1 $x_dp $yp [face_options $band up]]
    ring_tie $gn $yvss
    ring_tie $gd $yvdd
    set ra [dict get $ap ring]
    set rd [dict get $gd ring]
    rect nwell [expr {[lindex $ra 0] - 0.18}] [expr {min([lindex $rd 1], [lindex $ra 1]) - 0.18}] \
        [expr {[lindex $rd 2] + 0.18}] [expr {max([lindex $rd 3], [lindex $ra 3]) + 0.18}]

    # the second inverter's output onto the nmos dummy's gate
    hline metal2 -0.9 $x_dn $yline 0.26
    via1 $x_dn $yline
    vline metal1 $x_dn $yline [face_y $gn $band up] 0.23
    tag [string toupper $pre]DN metal2 -0.4 $yline

    # the first inverter's output over the pmos row onto the pmos dummy's far gate pad
    set yg [face_y $gd $band up]
    vline metal2 -3.0 $ypv $yg 0.26
    hline metal2 -3.0 $x_dp $yg 0.26
    via1 $x_dp $yg

    # both ends of each dummy on a metal2 strap, dropped onto the output line in metal3 beside it
    foreach g [list $gn $gd] y [list $ynv $yp] {
        foreach c [dict get $g columns] { via1 $c $y }
        set x2 [expr {[col $g 1] + 0.5}]
        hline metal2 [expr {[col $g 0] - 0.16}] $x2 $y 0.26
        via2 $x2 $y
        vline metal3 $x2 $y $y_out 0.33
        via2 $x2 $y_out
    }
}
dummies src
dummies snk

# output and reference lines on the mirror axis
set buf_x 21.4
set x_ref 18.6
hline metal2 [expr {$x_band - 1.0}] [expr {$buf_x + 0.3}] $y_out 0.6
set x_refline [expr {$x_band + $dv(width) - [lindex $dv(offsets) 6] - 0.25}]
hline metal2 $x_refline [expr {$x_ref + 0.2}] $y_ref 0.4
dict lappend straps OUT.line [list $y_out [expr {$x_band - 1.0}] $buf_x]
dict lappend straps REF.line [list $y_ref $x_refline $x_ref]

# supplies of the bands: the vdd rails up to the line below the mirrors, the vss lines down to the sink's
via2 $x_vdd $y_vdd2
via2 $x_vdd $y3
via2 $x_vdd $y_vdd_snk
vline metal3 $x_vdd [expr {$y_vdd_snk - 0.165}] [expr {$y_vdd2 + 0.165}] 0.33

# sink band: half branches, XR2, XM8, XM9
set y5 [expr {$y_vdd_snk - 2.97}]
set half_n [row xm19 nfet_01v8 2 0.5 $x_half $y5 [half_cols CMN DN1 DN2 ABBAABBAABBA] \
    [concat CMN [lrepeat 24 GN] CMN] {CMN 0 DN1 0.7 DN2 -0.7}]
set ybar_gn [gate_bar $half_n GN]
set casc_n [row xm8 nfet_01v8 2 0.5 0.5 $y5 {YN VGN YN VGN YN VGN YN VGN YN VGN} [lrepeat 9 VCN] {YN -0.5 VGN 0.5}]
gate_bar $casc_n VCN
set diode_n [row xm9 nfet_01v8 0.6 2 11.355 $y5 {VSS VCN} {VCN} {}]
set ybar_vcn [gate_bar $diode_n ""]
source_tie $diode_n 0 $y5
set cx [lindex [dict get $diode_n columns] 1]
via1 $cx $ybar_vcn
strap VCN $ybar_vcn [expr {$cx - 0.16}] [expr {$cx + 0.16}]
set y_vss5 [expr {$y5 - 2.5}]
hline metal2 -22.0 14.0 $y_vss5 0.4
foreach g [list $half_n $casc_n $diode_n] { ring_tie $g $y_vss5 }
lappend vss_lines $y_vss5
foreach y $vss_lines { via2 $x_vss $y }
vline metal3 $x_vss [expr {$y_vss5 - 0.165}] [expr {[lindex $vss_lines 0] + 0.165}] 0.33

# sink mirrors on VGN: unit fingers of 4 um length, XM7 and XM18 interleaved, each odd count
# taking one end. The row runs on under the buffer, so the reference returns above it
set w_n 4.75
set y6 [expr {$y_vss5 - 0.63 - $w_n / 2 - 0.87}]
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
strap DN1.r [expr {$y5 + 0.7}] -6.66 -6.34
strap DN2.r [expr {$y5 - 0.7}] -6.66 -6.34

# subcells: pump_amp left of the core, near the half branches, and pump_buffer right of it
set amp [ports pump_amp]
set amp_w [lindex [dict get $amp VDD] 2]
set amp_h [lindex [dict get $amp VDD] 3]
set amp_x [expr {-36.2 - $amp_w}]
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
jog $ax [amp_pin CMP] [expr {$ax + 0.45}] [expr {$y_m + 2.0}] [expr {$x_half + 0.3}]
dict lappend straps CMP [list [expr {$y_m + 2.0}] [expr {$ax + 0.45}] [expr {$x_half + 0.3}]]
jog $ax [amp_pin VCP] [expr {$ax + 1.15}] $ybar_vcp -3.0
jog $ax [amp_pin GP] [expr {$ax + 1.85}] $ybar_gp [lindex [dict get $straps GP] 0 2]
jog $ax [amp_pin VBN] [expr {$ax + 2.55}] -10.05 5.7
dict lappend straps VGN [list -10.05 [expr {$ax + 2.55}] 5.7]

# amplifier, left side
jog $amp_x [amp_pin VBP] [expr {$amp_x - 1.6}] $y_ib 20.0
hline metal2 $edge_left [expr {$amp_x - 1.6}] $y_ib 0.26
dict lappend straps IB [list $y_ib -1.2 -0.8]
jog $amp_x [amp_pin VCN] [expr {$amp_x - 2.3}] $y_vcn 12.7
dict lappend straps VCN [list $y_vcn 12.3 12.7]
jog $amp_x [amp_pin GN] [expr {$amp_x - 3.0}] $ybar_gn [lindex [dict get $straps GN] 0 2]
# CMN crosses under both bands and the port lines in metal4, and drops onto the sink half branches
set xm [expr {$amp_x - 3.7}]
set y [amp_pin CMN]
set y_cmn [expr {$y_vdd_snk - 0.6}]
hline metal2 $amp_x $xm $y 0.26
via2 $xm $y
vline metal3 $xm $y $y_cmn 0.33
via3 $xm $y_cmn
hline metal4 $xm $x_half $y_cmn 0.4
via3 $x_half $y_cmn
vline metal3 $x_half $y_cmn $y5 0.33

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

# port lines and the vss lines beside them
foreach y $vss_lines { if {$y != $y_vss5} { hline metal2 $edge_left [expr {$x_vss + 0.2}] $y 0.4 } }
foreach net {UP UPB DN DNB} band {src src snk snk} dy {-0.6 -1.1 -0.6 -1.1} pin {A AB A AB} {
    set y [band_y $band [expr {$dv(vss) + $dy}]]
    lassign [drive_pin $band $pin] xp yp
    hline metal2 $edge_left $x_inputs $y 0.26
    via1 $xp $y
    vline metal1 $xp $y $yp 0.23
    pin $net metal2 $edge_left [expr {$y - 0.13}] [expr {$edge_left + 0.4}] [expr {$y + 0.13}]
}

# trunks
foreach {key x} $trunks {
    lassign [split $key .] net col
    if {$net in {OUT REF}} {
        trunk [list $net.src.$col $net.snk.$col $net.line] $x
    } else {
        set nets [list $net $net.$col]
        if {$col in {1 3}} { lappend nets $net.r }
        trunk $nets $x
    }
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

# internal nets named for the testbenches
tag UP1 metal3 [dict get $trunks UP1.1] [band_y src 8.0]
tag UP2 metal3 [dict get $trunks UP2.2] [band_y src 8.0]
tag DN1 metal3 [dict get $trunks DN1.1] [band_y snk 8.0]
tag DN2 metal3 [dict get $trunks DN2.2] [band_y snk 8.0]
tag REF metal2 [expr {$x_ref - 1.0}] $y_ref
tag CMP metal3 $x_half [expr {$y2 + 3.0}]
tag CMN metal3 $x_half [expr {$y5 + 1.7}]

# ports
pin IB metal2 $edge_left [expr {$y_ib - 0.13}] [expr {$edge_left + 0.4}] [expr {$y_ib + 0.13}]
pin OUT metal2 [expr {$edge_right - 0.6}] 1.0 $edge_right 2.0
pin VDD metal1 $edge_left [expr {$y_vdd - 0.4}] $edge_right [expr {$y_vdd + 0.4}]
pin VSS metal1 $edge_left [expr {$y_vss - 0.4}] $edge_right [expr {$y_vss + 0.4}]

writeall force
gds write pump.gds
quit -noprompt
