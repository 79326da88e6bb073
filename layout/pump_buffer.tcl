new_cell pump_buffer

set v1s {}; set v2s {}; set v3s {}; set taps [dict create]

# vias are painted last, over the straps and trunks that they join
proc v1 {x y} { lappend ::v1s [list $x $y] }

# trunks are keyed by net and x rounded to the grid, so that computed and typed columns meet
proc tap {net x y} { lappend ::v2s [list $x $y]; reach $net $x $y }

proc reach {net x y} { dict lappend ::taps "$net [format %.3f $x]" $y }

proc hbar {layer y x1 x2 {half 0.15}} { rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}] }

proc vbar {layer x y1 y2 {half 0.15}} { rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 }

# metal4 run between two metal3 trunks
proc buffer_jog {net y xa xb} {
    reach $net $xa $y; reach $net $xb $y
    hbar metal4 $y [expr {min($xa, $xb) - 0.165}] [expr {max($xa, $xb) + 0.165}] 0.165
    lappend ::v3s [list $xa $y] [list $xb $y]
}

# metal4 from a trunk onto a capacitor's top plate
proc plate {net y xa xb} {
    reach $net $xa $y
    hbar metal4 $y [expr {min($xa, $xb) - 0.165}] [expr {max($xa, $xb) + 0.165}] 0.165
    lappend ::v3s [list $xa $y]
}

proc ringside {dev which} {
    set ring [dict get $dev ring]
    if {$which eq "left"} { return [expr {[lindex $ring 0] + 0.085}] }
    return [expr {[lindex $ring 2] - 0.085}]
}

# one metal2 strap per net across the whole array, via1 on each column of that net
proc straps {dev nets offsets {spans {}}} {
    set ring [dict get $dev ring]
    set y0 [expr {([lindex $ring 1] + [lindex $ring 3]) / 2}]
    dict for {net dy} $offsets {
        set x1 [expr {[lindex $ring 0] + 0.45}]; set x2 [expr {[lindex $ring 2] - 0.45}]
        if {[dict exists $spans $net]} { lassign [dict get $spans $net] x1 x2 }
        hbar metal2 [expr {$y0 + $dy}] $x1 $x2
    }
    foreach x [dict get $dev columns] net $nets {
        if {$net ne "-"} { v1 $x [expr {$y0 + [dict get $offsets $net]}] }
    }
}

# a supply strap carried onto the ring's metal1 sides
proc ringtie {dev y} {
    hbar metal2 $y [ringside $dev left] [ringside $dev right]
    v1 [ringside $dev left] $y; v1 [ringside $dev right] $y
}

# a single column tied to the ring's left side
proc lefttie {dev column y} {
    set x [col $dev $column]
    hbar metal2 $y [ringside $dev left] $x
    v1 [ringside $dev left] $y; v1 $x $y
}

# ring sides run in metal1 across the ring's top or bottom to a rail at y
proc railtie {dev y} {
    set ring [dict get $dev ring]
    foreach x [list [ringside $dev left] [ringside $dev right]] {
        if {$y > [lindex $ring 3]} {
            vbar metal1 $x [expr {[lindex $ring 3] - 0.2}] $y 0.115
        } else {
            vbar metal1 $x $y [expr {[lindex $ring 1] + 0.2}] 0.115
        }
    }
}

proc padcentre {dev row finger} {
    set p [lindex [dict get $dev ${row}_pads] $finger]
    list [expr {([lindex $p 0] + [lindex $p 2]) / 2}] [expr {([lindex $p 1] + [lindex $p 3]) / 2}]
}

# via1 on the named fingers' pads and a metal2 bar over the whole pad row; returns the bar's y
proc gatebar {dev row fingers {x1 ""} {x2 ""}} {
    set ring [dict get $dev ring]
    if {$x1 eq ""} { set x1 [expr {[lindex $ring 0] + 0.45}] }
    if {$x2 eq ""} { set x2 [expr {[lindex $ring 2] - 0.45}] }
    foreach f $fingers { lassign [padcentre $dev $row $f] x y; v1 $x $y }
    hbar metal2 $y $x1 $x2 0.13
    return $y
}

# shorted dummies: top pad to the ring, or in metal2 to the outer column
proc dummyring {dev finger which} {
    lassign [padcentre $dev top $finger] xp yp
    set x [ringside $dev $which]
    rect metal1 [expr {min($x, $xp)}] [expr {$yp - 0.1}] [expr {max($x, $xp)}] [expr {$yp + 0.1}]
}

proc dummystrap {dev finger column ystrap} {
    lassign [padcentre $dev top $finger] xp yp
    set x [col $dev $column]
    v1 $xp $yp
    vbar metal2 $x $ystrap $yp
    hbar metal2 $yp [expr {min($x, $xp)}] [expr {max($x, $xp)}] 0.13
}

proc dummyvia {dev finger column} {
    lassign [padcentre $dev top $finger] xp yp
    set x [col $dev $column]
    set yc [expr {[lindex [dict get $dev diff] 1] - 0.15}]
    v1 $x $yc; v1 $xp $yp
    vbar metal2 $x $yc $yp
    hbar metal2 $yp [expr {min($x, $xp)}] [expr {max($x, $xp)}] 0.13
}

proc part {name gen x y params} { kit_cell $name $gen $x $y $params }

# rows and outline
set width 70.4
set yN1 4.0
set yN2 9.9
set yP2 16.6
set yP1 23.83
set vssbus 12.6
set vddbus 13.2
set top 28.85

# upper pmos row: cascode bias, tail, lvt loads, output pmos
set m28 [mos xm28 pfet_01v8_lvt 1 2 1 2.9 $yP1]
set m25 [mos xm25 pfet_01v8 3 1 1 6.4 $yP1]
set m1 [mos xm1 pfet_01v8 6 1 2 10.045 $yP1]
set load [mos xload pfet_01v8_lvt 4 1 18 24.655 $yP1]
set m15 [mos xm15 pfet_01v8 6 1 18 49.585 $yP1]

# lower pmos row: lvt input pair and folded cascodes
set ppair [mos xppair pfet_01v8_lvt 4 1 10 8.205 $yP2]
set m17 [mos xm17 pfet_01v8_lvt 4 0.5 4 17.945 $yP2]
set m18 [mos xm18 pfet_01v8_lvt 4 0.5 4 22.815 $yP2]
set m19 [mos xm19 pfet_01v8_lvt 4 0.5 4 27.685 $yP2]
set m20 [mos xm20 pfet_01v8_lvt 4 0.5 4 32.555 $yP2]

# upper nmos row: input pair and cascodes
set npair [mos xnpair nfet_01v8 2 0.5 10 5.705 $yN2]
set m21 [mos xm21 nfet_01v8 3 0.5 2 21.045 $yN2]
set m22 [mos xm22 nfet_01v8 3 0.5 2 24.335 $yN2]
set m23 [mos xm23 nfet_01v8 3 0.5 2 27.625 $yN2]
set m24 [mos xm24 nfet_01v8 3 0.5 2 30.915 $yN2]

# lower nmos row: bias, tail, mirror loads, output nmos
set m27 [mos xm27 nfet_01v8 2 2 1 2.9 $yN1]
set m10 [mos xm10 nfet_01v8 2 1 2 7.045 $yN1]
set m26 [mos xm26 nfet_01v8 1 8 1 14.19 $yN1]
set nload [mos xnload nfet_01v8 3 1 10 26.495 $yN1]
set m16 [mos xm16 nfet_01v8 4 0.5 4 43.78 $yN1]

# compensation and load capacitors, zero resistor: c2 under the output pmos, c1 and r1
# beside the output nmos, clear of the output pmos row
set c2x 44.13; set c2y 13.55
set c1x 61.2; set c1y 10.0
set r1x 49.0; set r1y 5.0
part xc2 cap_mim_m3_1 $c2x $c2y {w 12 l 12}
part xc1 cap_mim_m3_1 $c1x $c1y {w 16 l 18}
part xr1 res_high_po_0p35 $r1x $r1y {l 3}

# one well over both pmos rows
set pl [expr {[lindex [dict get $m28 ring] 0] - 0.18}]
rect nwell $pl [expr {$yP2 - 3.095}] [expr {[lindex [dict get $m20 ring] 2] + 0.18}] [expr {$yP1 + 4.095}]
rect nwell $pl [expr {$yP1 - 4.095}] [expr {[lindex [dict get $m15 ring] 2] + 0.18}] [expr {$yP1 + 4.095}]

# rails, and buses for the inner rows' rings
pin VSS metal1 0 0 $width 0.8
pin VDD metal1 0 [expr {$top - 0.8}] $width $top
hbar metal1 $vssbus 0.05 [expr {[lindex [dict get $m20 ring] 2]}]
hbar metal1 $vddbus 0.05 [expr {[lindex [dict get $m20 ring] 2]}]
rect metal1 0.05 0.4 0.35 [expr {$vssbus + 0.15}]
rect metal1 0.05 [expr {$vddbus - 0.15}] 0.35 [expr {$top - 0.4}]
foreach dev [list $m28 $m25 $m1 $load $m15] { railtie $dev [expr {$top - 0.4}] }
foreach dev [list $m27 $m10 $m26 $nload $m16] { railtie $dev 0.4 }
foreach dev [list $ppair $m17 $m18 $m19 $m20] { railtie $dev [expr {$vddbus - 0.15}] }
foreach dev [list $npair $m21 $m22 $m23 $m24] { railtie $dev [expr {$vssbus + 0.15}] }

# m28: vcasp diode
lefttie $m28 0 $yP1
v1 [col $m28 1] $yP1
set yg [gatebar $m28 top 0 [lindex [padcentre $m28 top 0] 0] [col $m28 1]]
vbar metal2 [col $m28 1] $yP1 $yg
tap VCASP [col $m28 1] $yg

# vbp line over the top pads of m25, m1 and m15
set yvbp [expr {$yP1 + 3.32}]
hbar metal2 $yvbp 0 [expr {[ringside $m15 right] - 0.4}] 0.13
pin VBP metal2 0 [expr {$yvbp - 0.2}] 0.8 [expr {$yvbp + 0.2}]
lassign [padcentre $m25 top 0] xg yg
v1 $xg $yg
vbar metal2 $xg $yg $yvbp
foreach f {0 1} { lassign [padcentre $m1 top $f] xg yg; v1 $xg $yg }
for {set f 0} {$f < 18} {incr f} { lassign [padcentre $m15 top $f] xg yg; v1 $xg $yg }

# m25: vcasn bias current
lefttie $m25 0 [expr {$yP1 + 0.6}]
v1 [col $m25 1] [expr {$yP1 - 0.6}]
vbar metal2 [col $m25 1] [expr {$yP1 - 0.6}] [expr {$yP1 + 0.3}]
tap VCASN [col $m25 1] [expr {$yP1 + 0.3}]
buffer_jog VCASN [expr {$yP1 - 0.3}] [col $m25 1] 12.0

# m1: tail of the pmos pair
straps $m1 {VDD TP VDD} {VDD 1.5 TP -1.5}
ringtie $m1 [expr {$yP1 + 1.5}]
tap TP 11.1 [expr {$yP1 - 1.5}]

# lvt loads, common centroid a b c d d c b a with a shorted dummy at each end
set nets {VDD VDD SP1 VDD SP2 VDD SP3 VDD SP4 VDD SP4 VDD SP3 VDD SP2 VDD SP1 VDD VDD}
straps $load $nets {SP1 1.5 SP2 0.75 VDD 0 SP3 -0.75 SP4 -1.5}
ringtie $load $yP1
set ypsum [gatebar $load top {1 2 7 8 9 10 15 16}]
set ypb [gatebar $load bottom {3 4 5 6 11 12 13 14}]
dummyring $load 0 left; dummyring $load 17 right
tap SP1 17.55 [expr {$yP1 + 1.5}]
tap PSUM 18.34 $ypsum
tap SP2 22.42 [expr {$yP1 + 0.75}]
tap PB 23.21 $ypb
tap SP3 27.29 [expr {$yP1 - 0.75}]
tap SP4 32.16 [expr {$yP1 - 1.5}]

# m15: output pmos, drain dropped in metal4 onto c2's top plate. The drop stays off x = 48,
# because a trunk keyed there would join m16's and run in metal3 through c2's bottom plate
set nets {}
for {set k 0} {$k < 19} {incr k} { lappend nets [expr {$k % 2 ? "OUT" : "VDD"}] }
straps $m15 $nets {VDD 1.5 OUT -1.5}
ringtie $m15 [expr {$yP1 + 1.5}]
tap OUT 47.5 [expr {$yP1 - 1.5}]
reach OUT 47.5 [expr {$yP1 - 2.1}]
lappend v3s [list 47.5 [expr {$yP1 - 2.1}]]
vbar metal4 47.5 [expr {$c2y + 5.0}] [expr {$yP1 - 2.1}] 0.3

# lvt input pair, a b b a with dummies: m8 (OUT) and m9 (IN) on tp
set nets {TP TP NSUM TP NB TP NB TP NSUM TP TP}
straps $ppair $nets {NSUM 0.9 TP 0 NB -0.9}
set x1 [expr {[lindex [padcentre $ppair top 1] 0] - 0.3}]
set x2 [expr {[lindex [padcentre $ppair top 8] 0] + 0.3}]
set yout [gatebar $ppair top {1 2 7 8} $x1 $x2]
set yin [gatebar $ppair bottom {3 4 5 6}]
dummyvia $ppair 0 0; dummyvia $ppair 9 10
tap TP 11.1 $yP2
tap OUT 9.8 $yout
tap IN 1.55 $yin
tap NSUM 6.3 [expr {$yP2 + 0.9}]
tap NB 8.5 [expr {$yP2 - 0.9}]

# pmos cascodes on vcasp
set pcasc [list $m17 SP1 PSUM 17.945 $m18 SP2 PB 22.815 $m19 SP3 NSUM 27.685 $m20 SP4 X 32.555]
foreach {dev s d c} $pcasc {
    straps $dev [list $s $d $s $d $s] [list $s 0.9 $d -0.9]
    tap $s [expr {$c - 0.395}] [expr {$yP2 + 0.9}]
    if {$d ne "X"} { tap $d [expr {$c + 0.395}] [expr {$yP2 - 0.9}] }
}
tap X 33.75 [expr {$yP2 - 0.9}]
set yvcasp [expr {$yP2 + 2.32}]
foreach {dev s d c} $pcasc { gatebar $dev top {0 1 2 3} }
hbar metal2 $yvcasp 15.75 [expr {[ringside $m20 right] - 0.4}] 0.13
tap VCASP 15.9 $yvcasp
buffer_jog VCASP [expr {$yvcasp + 0.55}] 4.045 15.9

# nmos input pair, a b b a with dummies: m6 (OUT) and m7 (IN) on tn
set nets {TN TN PSUM TN PB TN PB TN PSUM TN TN}
straps $npair $nets {PSUM 0.6 TN 0 PB -0.6} [list PSUM [list [expr {[col $npair 2] - 0.16}] [expr {[col $npair 8] + 0.16}]]]
set x1 [expr {[lindex [padcentre $npair top 1] 0] - 0.3}]
set x2 [expr {[lindex [padcentre $npair top 8] 0] + 0.3}]
set yout [gatebar $npair top {1 2 7 8} $x1 $x2]
set yin [gatebar $npair bottom {3 4 5 6}]
dummystrap $npair 0 0 $yN2; dummystrap $npair 9 10 $yN2
tap OUT 5.1 $yout
tap IN 1.55 $yin
tap TN 6.1 $yN2
tap PSUM 7.0 [expr {$yN2 + 0.6}]
tap PB 8.0 [expr {$yN2 - 0.6}]

# nmos cascodes on vcasn; m22 and m24 take their source trunk on the right, clear of the loads' gate and strap vias
set ncasc [list $m21 SN1 NSUM 21.045 1 $m22 SN2 NB 24.335 -1 $m23 SN3 PSUM 27.625 1 $m24 SN4 X 30.915 -1]
foreach {dev s d c k} $ncasc {
    straps $dev [list $s $d $s] [list $s 0.6 $d -0.6]
    tap $s [expr {$c - $k * 0.395}] [expr {$yN2 + 0.6}]
    if {$d ne "X"} { tap $d [expr {$c + $k * 0.395}] [expr {$yN2 - 0.6}] }
}
hbar metal2 [expr {$yN2 - 0.6}] 31.5 33.9
tap X 33.75 [expr {$yN2 - 0.6}]
set yvcasn [expr {$yN2 + 1.82}]
foreach {dev s d c k} $ncasc { gatebar $dev top {0 1} }
hbar metal2 $yvcasn 11.8 [expr {[ringside $m24 right] - 0.4}] 0.13
tap VCASN 12.0 $yvcasn

# m27: vcasp bias, gate on vbn
lefttie $m27 0 $yN1
v1 [col $m27 1] [expr {$yN1 - 0.5}]
vbar metal2 [col $m27 1] [expr {$yN1 - 0.5}] [expr {$yN1 + 0.5}]
tap VCASP [col $m27 1] [expr {$yN1 + 0.5}]

# m10: tail of the nmos pair, gates with m27 on the vbn line
straps $m10 {VSS TN VSS} {TN 0.5 VSS -0.5}
ringtie $m10 [expr {$yN1 - 0.5}]
tap TN 6.1 [expr {$yN1 + 0.5}]
set yvbn [expr {$yN1 - 1.32}]
lassign [padcentre $m27 bottom 0] xg yg; v1 $xg $yg
foreach f {0 1} { lassign [padcentre $m10 bottom $f] xg yg; v1 $xg $yg }
hbar metal2 $yvbn 0 [expr {[ringside $m10 right] - 0.4}] 0.13
pin VBN metal2 0 [expr {$yvbn - 0.2}] 0.8 [expr {$yvbn + 0.2}]

# m26: vcasn diode
lefttie $m26 0 $yN1
lassign [padcentre $m26 top 0] xg yg
v1 13.0 $yg
hbar metal2 $yg 11.8 [expr {[col $m26 1] + 0.16}] 0.13
v1 [col $m26 1] $yN1
vbar metal2 [col $m26 1] $yN1 $yg
tap VCASN 12.0 $yg

# nmos mirror loads m11 m12 m13 m14 with dummies, pairs (m11, m14) and (m12, m13) centred
set nets {VSS VSS SN1 VSS SN2 VSS SN3 VSS SN4 VSS VSS}
straps $nload $nets {SN1 1.2 SN2 0.6 VSS 0 SN3 -0.6 SN4 -1.2}
ringtie $nload $yN1
set ynsum [gatebar $nload top {1 2 7 8}]
set ynb [gatebar $nload bottom {3 4 5 6}]
dummyring $nload 0 left; dummyring $nload 9 right
tap SN1 20.65 [expr {$yN1 + 1.2}]
tap NSUM 21.44 $ynsum
tap SN2 24.73 [expr {$yN1 + 0.6}]
tap NB 23.94 $ynb
tap SN3 27.23 [expr {$yN1 - 0.6}]
tap SN4 31.31 [expr {$yN1 - 1.2}]

# m16: output nmos
straps $m16 {VSS OUT VSS OUT VSS} {VSS 0.9 OUT -0.9}
ringtie $m16 [expr {$yN1 + 0.9}]
set yx [gatebar $m16 top {0 1 2 3} 33.6]
tap X 33.75 $yx

# out: m16 drain, r1 and c2 on one wide metal2 bar, which steps down to the port below c1
# so that it does not couple to c1's bottom plate
set yo [expr {$yN1 - 0.9}]
set yport 1.3
set xstep [expr {$r1x + 1.05}]
hbar metal2 $yo [expr {[ringside $m16 right] - 0.4}] [expr {[ringside $m16 right] + 0.5}]
rect metal2 [expr {[ringside $m16 right] + 0.2}] [expr {$yo - 0.5}] [expr {$xstep + 0.35}] [expr {$yo + 0.5}]
rect metal2 [expr {$xstep - 0.35}] [expr {$yport - 0.35}] [expr {$xstep + 0.35}] $yo
rect metal2 [expr {$xstep - 0.35}] [expr {$yport - 0.35}] $width [expr {$yport + 0.35}]
pin OUT metal2 [expr {$width - 0.8}] [expr {$yport - 0.35}] $width [expr {$yport + 0.35}]
v1 $r1x $yo
tap OUT 48.0 $yo
reach OUT 48.0 [expr {$yo + 0.6}]
lappend v3s [list 48.0 [expr {$yo + 0.6}]]
vbar metal4 48.0 [expr {$yo + 0.6}] [expr {$c2y - 5.0}] 0.3

# z: r1 top to c1's bottom plate, its via2 clear of the capm
set yz [expr {$r1y + 2.0}]
set xz [expr {$c1x - 9.1}]
v1 $r1x $yz
hbar metal2 $yz $r1x $xz
via2 $xz $yz
hbar metal3 $yz $xz [expr {$c1x - 8.8}] 0.165

# c2 bottom plate to the vss rail
rect metal3 [expr {$c2x - 6.9}] 0.2 [expr {$c2x - 5.9}] [expr {$c2y - 6.0}]
v1 [expr {$c2x - 6.7}] 0.4
hbar metal2 0.4 [expr {$c2x - 6.7}] [expr {$c2x - 6.1}]
lappend v2s [list [expr {$c2x - 6.1}] 0.4]

# x over the output pmos and down onto c1's top plate, out from the nmos pair to c2's top plate
set xx [expr {$c1x - 7.2}]
plate X [expr {$yP1 + 0.5}] 33.75 $xx
vbar metal4 $xx [expr {$c1y + 7.0}] [expr {$yP1 + 0.5}] 0.3
plate OUT 15.4 5.1 [expr {$c2x - 6.0}]
reach OUT 9.8 15.4; lappend v3s {9.8 15.4}

# jogs between the pairs and the cascodes
buffer_jog PSUM 12.6 7.0 28.02
reach PSUM 18.34 12.6; lappend v3s {18.34 12.6}
buffer_jog PB 13.3 8.0 23.21
buffer_jog NSUM 14.0 6.3 28.08
reach NSUM 21.44 14.0; lappend v3s {21.44 14.0}
buffer_jog NB 14.7 8.5 23.94

# in: left port up to the pair trunk
pin IN metal2 0 10.8 0.8 11.2
tap IN 0.5 11.0
buffer_jog IN 11.6 0.5 1.55

# metal3 trunks, one for each net and column
dict for {key ys} $taps {
    lassign $key net x
    set y1 [tcl::mathfunc::min {*}$ys]; set y2 [tcl::mathfunc::max {*}$ys]
    if {$y2 - $y1 < 0.9} { set y1 [expr {($y1 + $y2) / 2 - 0.45}]; set y2 [expr {$y1 + 0.9}] }
    vbar metal3 $x [expr {$y1 - 0.165}] [expr {$y2 + 0.165}] 0.165
}
foreach p $v1s { via1 {*}$p }
foreach p $v2s { via2 {*}$p }
foreach p $v3s { via3 {*}$p }

select top cell
