# placement and drawing procs for the pump's cells; lengths in um, magic's internal iu is 5 nm

units internal
snap internal

proc iu {um} { expr {int(round($um * 200.0))} }

proc um {units} { expr {$units / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    box [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    paint $layer
}

# a line of width h along x at y, and one of width w along y at x
proc hline {layer x1 x2 y h} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $h / 2}] [expr {max($x1, $x2)}] [expr {$y + $h / 2}]
}

proc vline {layer x y1 y2 w} {
    rect $layer [expr {$x - $w / 2}] [expr {min($y1, $y2)}] [expr {$x + $w / 2}] [expr {max($y1, $y2)}]
}

# via stacks centred at (x, y), with the metal enclosures the rules ask for
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    label $name FreeSans 0.2 0 0 0 c $layer
    port make
}

# rectangles of one layer in a saved cell, as {x1 y1 x2 y2} in um
proc cell_rects {def layers} {
    set found {}
    set layer ""
    set file [open $def.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[lsearch -exact $layers $layer] >= 0 && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend found [list [um $x1] [um $y1] [um $x2] [um $y2]]
        }
    }
    close $file
    return $found
}

# a cell of magic's sky130 generators with its origin at (x, y), saved so that its paint can be read
proc kit_cell {name device x y params} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device scratch \
        {*}[dict merge [sky130::sky130_fd_pr__${device}_defaults] $params]
    set def [instance list celldef scratch]
    select cell scratch
    delete
    box [iu $x] [iu $y] [iu $x] [iu $y]
    getcell $def child 0 0
    identify $name
    select clear
    writeall force $def
    return $def
}

# one kit transistor centred at (x, y), gates contacted above and below, guard ring tied by metal1;
# returns the drawn geometry in the parent's um: columns (source and drain x), diffusion and pad rows, ring
proc mos {name model w l nf x y {options {}}} {
    set def [kit_cell $name $model $x $y [dict merge \
        [list w $w l $l nf $nf guard 1 topc 1 botc 1 viagb 0 viagt 0 viagl 100 viagr 100] $options]]

    set columns {}
    foreach r [cell_rects $def {ndiffc pdiffc}] {
        lappend columns [expr {$x + ([lindex $r 0] + [lindex $r 2]) / 2}]
    }
    set pads {}
    foreach r [cell_rects $def polycont] {
        lappend pads [list [expr {$x + [lindex $r 0]}] [expr {$y + [lindex $r 1]}] [expr {$x + [lindex $r 2]}] [expr {$y + [lindex $r 3]}]]
    }
    set above {}; set below {}
    foreach p $pads { if {[lindex $p 1] >= $y} { lappend above $p } else { lappend below $p } }
    set ring [cell_rects $def {nsubdiffcont psubdiffcont}]
    set xs {}; set ys {}
    foreach r $ring { lappend xs [lindex $r 0] [lindex $r 2]; lappend ys [lindex $r 1] [lindex $r 3] }
    return [dict create \
        columns [lsort -real -unique $columns] \
        diff [list [expr {$y - $w / 2.0}] [expr {$y + $w / 2.0}]] \
        top_pads [lsort -real -index 0 $above] \
        bottom_pads [lsort -real -index 0 $below] \
        ring [list [expr {$x + [tcl::mathfunc::min {*}$xs]}] [expr {$y + [tcl::mathfunc::min {*}$ys]}] \
                   [expr {$x + [tcl::mathfunc::max {*}$xs]}] [expr {$y + [tcl::mathfunc::max {*}$ys]}]]]
}

proc col {g k} { lindex [dict get $g columns] $k }

# start a cell afresh, so that a drawing left from an earlier run is never painted over
proc new_cell {name} {
    file delete -force $name.mag
    load $name -silent
    box 0 0 0 0
}
