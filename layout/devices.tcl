# ---------------------------------------------------------------------------
# devices.tcl  drawing helpers shared by the layout scripts
# ---------------------------------------------------------------------------

# Each script draws one cell in build/layout/NAME/ and writes
# build/layout/NAME.gds. The folder starts empty, because load would read
# back an older view, and Magic's empty startup cell is dropped so that
# writeall has no unnamed cell to write.
proc start_layout {name} {
    set build [file normalize build/layout/$name]
    file delete -force $build
    file mkdir $build
    cd $build
    load $name -silent
    cellname delete (UNNAMED)
    snap internal
    tech unlock *
}

proc finish_layout {name} {
    select top cell
    writeall force
    gds write ../$name.gds
    quit -noprompt
}

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc centred {layer x y half_x half_y} {
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] \
                [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# ---------------------------------------------------------------------------
# Vias with their metal pads
# ---------------------------------------------------------------------------

# Vias are painted at their drawn size, which includes the narrow enclosure.
# The pads add the wide enclosure on the other axis.
proc via1_at {x y} {
    centred metal1 $x $y 0.13 0.2
    centred metal2 $x $y 0.13 0.2
    centred via1   $x $y 0.13 0.13
}

proc via1_gate_at {x y} {
    centred metal1 $x $y 0.2 0.13
    centred metal2 $x $y 0.2 0.13
    centred via1   $x $y 0.13 0.13
}

proc via2_at {x y} {
    centred metal2 $x $y 0.14 0.185
    centred metal3 $x $y 0.2 0.2
    centred via2   $x $y 0.14 0.14
}

proc via3_at {x y} {
    centred metal3 $x $y 0.25 0.25
    centred metal4 $x $y 0.2 0.2
    centred via3   $x $y 0.16 0.16
}

proc mcon_at {x y} {
    centred locali $x $y 0.085 0.085
    centred metal1 $x $y 0.13 0.16
    centred mcon   $x $y 0.085 0.085
}

# ---------------------------------------------------------------------------
# Generated cells: rectangles read back from the saved view
# ---------------------------------------------------------------------------

proc cell_layers {def} {
    writeall force $def
    set file [open $def.mag]
    set text [read $file]
    close $file
    set unit 0.01
    set layers [dict create]
    set layer ""
    foreach line [split $text "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
            set unit [expr {0.01 * $num / $den}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            if {$layer ne "checkpaint"} {
                dict lappend layers $layer [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] \
                                                 [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
            }
        }
    }
    return $layers
}

proc overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}]
}

proc touches_any {r list} {
    foreach other $list {
        if {[overlaps $r $other]} {return 1}
    }
    return 0
}

proc extent {layers} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    dict for {layer rects} $layers {
        foreach r $rects {
            lassign $r a b c d
            set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
            set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
        }
    }
    return [list $x1 $y1 $x2 $y2]
}

# Centre line of the guard ring's left side, clear of the diffusion stripes
proc ring_x {layers} {
    return [expr {[lindex [extent [dict create locali [dict get $layers locali]]] 0] + 0.085}]
}

proc centre {r} {
    lassign $r x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# One transistor with its own guard ring, metal1 on the ring's lower side.
# Returns the cell, its extent and its gate, diffusion and ring contacts,
# all relative to the device centre.
set generated [dict create]
proc transistor {model w l} {
    global generated
    set key "$model $w $l"
    if {[dict exists $generated $key]} {
        return [dict get $generated $key]
    }
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model probe w $w l $l nf 1 m 1 \
        guard 1 viagb 100 botc 0
    set def [instance list celldef probe]
    select cell probe
    delete
    set layers [cell_layers $def]

    set polycont [dict get $layers polycont]
    set diffcont {}
    foreach name {ndiffc pdiffc} {
        if {[dict exists $layers $name]} {set diffcont [dict get $layers $name]}
    }
    set gate {}
    set stripes {}
    set ring {}
    foreach r [dict get $layers viali] {
        if {[touches_any $r $polycont]} {
            lappend gate $r
        } elseif {[touches_any $r $diffcont]} {
            lappend stripes $r
        } else {
            lappend ring $r
        }
    }
    set gate    [lindex [lsort -real -index 3 $gate] end]
    set stripes [lsort -real -index 0 $stripes]
    set ring    [lindex [lsort -real -index 1 $ring] 0]
    set entry [dict create def $def extent [extent $layers] gate [centre $gate] \
                   left [centre [lindex $stripes 0]] right [centre [lindex $stripes end]] \
                   ring [list [ring_x $layers] [lindex [centre $ring] 1]]]
    dict set generated $key $entry
    return $entry
}

proc place {def x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $def child 0 0 parent [grid $x]um [grid $y]um
}
