# ---------------------------------------------------------------------------
# sokfoldslope.tcl  analog macro from the drawn blocks
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] devices.tcl]
start_layout sokfoldslope

foreach block {core reference comparator potentiostat} {addpath ../$block}
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

# ---------------------------------------------------------------------------
# Grid, widths and pitches (um)
# ---------------------------------------------------------------------------

set track_pitch 0.8
set track_width 0.4
set strap_width 3.0
set drop_width  0.3
set row_gap     2.0
set block_gap   4.0
set edge_margin 2.0

# ---------------------------------------------------------------------------
# Blocks: placement and ports
# ---------------------------------------------------------------------------

# Port spines of a drawn block, as net {x low high} in the block's own um:
# the metal2 spine under each label that is followed by a port line.
proc block_ports {name} {
    set file [open ../$name/$name.mag]
    set text [read $file]
    close $file
    set unit 0.01
    set layer ""
    set metal2 {}
    set labels {}
    set last ""
    foreach line [split $text "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
            set unit [expr {0.01 * $num / $den}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {$layer eq "metal2" && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend metal2 [list $x1 $y1 $x2 $y2]
        }
        if {[regexp {^rlabel metal2 (\S+) (\S+) (\S+) (\S+) \S+ (\S+)$} $line -> x1 y1 x2 y2 net]} {
            set last [list $net $x1 $y1 $x2 $y2]
        } elseif {[string match "port *" $line] && $last ne ""} {
            lappend labels $last
            set last ""
        } else {
            set last ""
        }
    }

    # Follow each spine from its label through the rectangles of its width.
    set ports [dict create]
    foreach label $labels {
        lassign $label net x1 y1 x2 y2
        set low $y1
        set high $y2
        set grown 1
        while {$grown} {
            set grown 0
            foreach r $metal2 {
                lassign $r a b c d
                if {$a == $x1 && $c == $x2 && $b <= $high && $d >= $low && ($b < $low || $d > $high)} {
                    set low  [expr {min($low, $b)}]
                    set high [expr {max($high, $d)}]
                    set grown 1
                }
            }
        }
        dict set ports $net [list [expr {($x1 + $x2) * $unit / 2.0}] \
                                  [expr {$low * $unit}] [expr {$high * $unit}]]
    }
    return $ports
}

proc cell_extent {name} {
    box 0 0 0 0
    getcell $name child 0 0 parent 0 0
    set extent {}
    foreach value [box values] {lappend extent [expr {$value * 0.005}]}
    delete
    return $extent
}

# Places a cell so that its placed extent has its lower left corner at x y,
# and returns what maps the cell's own points into the macro. Orientation v
# turns the cell upside down, h mirrors it left to right.
proc block_place {name orient side x y} {
    lassign [cell_extent $name] x1 y1 x2 y2
    set w [expr {$x2 - $x1}]
    set h [expr {$y2 - $y1}]
    set px $x; set py $y
    if {$orient in {h 180}} {set px [expr {$x + $w}]}
    if {$orient in {v 180}} {set py [expr {$y + $h}]}
    box 0 0 0 0
    getcell $name $orient child [grid $x1]um [grid $y1]um parent [grid $px]um [grid $py]um
    select clear
    return [dict create orient $orient side $side x1 $x1 y1 $y1 px $px py $py \
                extent [list $x [expr {$x + $w}] $y [expr {$y + $h}]]]
}

proc mapped {place cx cy} {
    dict with place {
        set dx [expr {$cx - $x1}]
        set dy [expr {$cy - $y1}]
        if {$orient in {h 180}} {set dx [expr {-$dx}]}
        if {$orient in {v 180}} {set dy [expr {-$dy}]}
        return [list [expr {$px + $dx}] [expr {$py + $dy}]]
    }
}

proc extent_of {place} {
    return [dict get $place extent]
}

# Block ports and the macro nets that they join
set block_nets {
    core {isns isns iref iref dump dump vcm vcm out vint bot vint
          up up_sw up_b up_b dn dn_sw dn_b dn_b rst rst_sw rst_b rst_b
          ibias ib_int vdd vdd vss vss}
    reference {ibias ibias iref iref we we vcm vcm dump dump vth vth
               ib_pot ib_pot ib_int ib_int ib_cmp ib_cmp vdd vdd vss vss}
    comparator {inp vint inn vth clk clk_cmp out comp_raw ibias ib_cmp
                vdd vdd vss vss}
    potentiostat {vpol vpol we we isns isns ibias ib_pot vdd vdd vss vss}
}

# ---------------------------------------------------------------------------
# Channel tracks, bottom to top
# ---------------------------------------------------------------------------

# Bias and divider nets lie next to the lower vss strap. The sensitive nets
# each have a vss shield on both sides, and the vdd strap keeps them apart
# from the clock and switch drives, which lie under the upper vss strap.
set tracks {
    strap vss_low
    track ib_cmp track ibias track ib_int track ib_pot track vcm track dump
    shield - track vth shield - track vint shield - track iref shield -
    track isns shield - track we shield - track vpol
    strap vdd
    track clk_cmp track comp_raw track clk track comp
    track up track dn track rst
    track up_sw track up_b track dn_sw track dn_b track rst_sw track rst_b
    strap vss_high
}
set sensitive {isns iref we vth vint}

set cursor 0.0
set track_y [dict create]
set shield_y {}
set strap_y [dict create]
foreach {kind net} $tracks {
    set width [expr {$kind eq "strap" ? $strap_width : $track_width}]
    set y [expr {$cursor + $track_pitch - $track_width + $width / 2}]
    switch $kind {
        strap  {dict set strap_y $net $y}
        shield {lappend shield_y $y}
        track  {dict set track_y $net $y}
    }
    set cursor [expr {$y + $width / 2}]
}
set channel_bottom 0.0
set channel_top [expr {$cursor + $track_pitch - $track_width}]
set vss_low  [dict get $strap_y vss_low]
set vss_high [dict get $strap_y vss_high]
set vdd_y    [dict get $strap_y vdd]

proc net_y {net side} {
    global track_y vss_low vss_high vdd_y
    if {$net eq "vdd"} {return $vdd_y}
    if {$net eq "vss"} {
        if {$side eq "top"} {return $vss_high}
        return $vss_low
    }
    return [dict get $track_y $net]
}

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------

# Every block has its port spines at the channel. The core is turned upside
# down and the reference and comparator are upright, because their spines
# end near their top edges. The potentiostat's spines reach down to its
# bottom edge, so it stays upright above the channel. The potentiostat and
# the comparator are mirrored, so that all four groups of spines meet near
# x = 0. The lower row's spines sit clear of the upper row's, because drops
# of the two rows in one column would meet.
proc spine_span {ports place} {
    set xs {}
    dict for {net spine} $ports {lappend xs [lindex [mapped $place {*}[lrange $spine 0 1]] 0]}
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

set top_y [expr {$channel_top + $row_gap}]
set placed [dict create]
set ports  [dict create]

set core_ports [block_ports core]
dict set ports core $core_ports
dict set placed core [block_place core v top 0.0 $top_y]
lassign [spine_span $core_ports [dict get $placed core]] core_left core_right

lassign [cell_extent potentiostat] x1 y1 x2 y2
set pot_ports [block_ports potentiostat]
dict set ports potentiostat $pot_ports
dict set placed potentiostat [block_place potentiostat h top [expr {-$block_gap - ($x2 - $x1)}] $top_y]
lassign [spine_span $pot_ports [dict get $placed potentiostat]] pot_left pot_right

lassign [cell_extent reference] x1 y1 x2 y2
set reference_ports [block_ports reference]
dict set ports reference $reference_ports
set reference_h [expr {$y2 - $y1}]
dict set placed reference [block_place reference 0 bottom [expr {$core_right + 2.0}] \
    [expr {$channel_bottom - $row_gap - $reference_h}]]
lassign [spine_span $reference_ports [dict get $placed reference]] reference_left reference_right

lassign [cell_extent comparator] x1 y1 x2 y2
set comparator_ports [block_ports comparator]
dict set ports comparator $comparator_ports
set comparator_w [expr {$x2 - $x1}]
set comparator_h [expr {$y2 - $y1}]
dict set placed comparator [block_place comparator h bottom \
    [expr {$pot_left - 2.0 - $comparator_w}] [expr {$channel_bottom - $row_gap - $comparator_h}]]

# ---------------------------------------------------------------------------
# Switch and clock drivers: one row of kit cells in the channel
# ---------------------------------------------------------------------------

# cell width input output, in the cell's own um
set cell_pins {
    sky130_fd_sc_hd__tapvpwrvgnd_1 {0.46}
    sky130_fd_sc_hd__clkbuf_2      {1.84 0.69 1.19 1.61 1.19}
    sky130_fd_sc_hd__buf_2         {1.84 0.23 1.19 1.145 1.87}
    sky130_fd_sc_hd__buf_1         {1.38 0.23 1.19 1.14 1.87}
    sky130_fd_sc_hd__inv_1         {1.38 0.445 1.19 0.905 1.19}
}
set drivers {
    sky130_fd_sc_hd__tapvpwrvgnd_1 {}       {}
    sky130_fd_sc_hd__clkbuf_2      clk      clk_cmp
    sky130_fd_sc_hd__buf_2         comp_raw comp
    sky130_fd_sc_hd__buf_1         up       up_sw
    sky130_fd_sc_hd__inv_1         up       up_b
    sky130_fd_sc_hd__buf_1         dn       dn_sw
    sky130_fd_sc_hd__inv_1         dn       dn_b
    sky130_fd_sc_hd__buf_1         rst      rst_sw
    sky130_fd_sc_hd__inv_1         rst      rst_b
    sky130_fd_sc_hd__tapvpwrvgnd_1 {}       {}
}

# The row is upside down on the vdd strap, so that VPWR faces it and VGND
# faces the upper vss strap. It sits right of every block spine.
set row_x [expr {$reference_right + 4.0}]
set row_y [expr {$vdd_y + $strap_width / 2 + 1.0}]
set row_top [expr {$row_y + 2.72}]
set pins {}
set x $row_x
foreach {cell input output} $drivers {
    box 0 0 0 0
    getcell $cell v child 0 0 parent [grid $x]um [grid $row_top]um
    select clear
    lassign [dict get $cell_pins $cell] width ax ay ox oy
    if {$input ne ""} {
        lappend pins [list $input  [expr {$x + $ax}] [expr {$row_top - $ay}]]
        lappend pins [list $output [expr {$x + $ox}] [expr {$row_top - $oy}]]
    }
    set x [expr {$x + $width}]
}
set row_right $x

# rails to the straps at both ends of the row
set rail_x [list [expr {$row_x + 0.23}] [expr {$row_right - 0.23}]]
foreach rx $rail_x {
    via1_at $rx $row_y
    rect metal2 [expr {$rx - $drop_width / 2}] $vdd_y [expr {$rx + $drop_width / 2}] [expr {$row_y + 0.2}]
    via2_at $rx $vdd_y
    via1_at $rx $row_top
    rect metal2 [expr {$rx - $drop_width / 2}] [expr {$row_top - 0.2}] [expr {$rx + $drop_width / 2}] $vss_high
    via2_at $rx $vss_high
}

# ---------------------------------------------------------------------------
# Macro edge
# ---------------------------------------------------------------------------

set x1 1e9; set x2 -1e9; set y1 1e9; set y2 -1e9
dict for {name place} $placed {
    lassign [extent_of $place] a b c d
    set x1 [expr {min($x1, $a)}]; set x2 [expr {max($x2, $b)}]
    set y1 [expr {min($y1, $c)}]; set y2 [expr {max($y2, $d)}]
}
set edge_x1 [expr {$x1 - $edge_margin}]
set edge_x2 [expr {max($x2, $row_right) + $edge_margin}]
set edge_y1 [expr {$y1 - $edge_margin}]
set edge_y2 [expr {$y2 + $edge_margin}]

# ---------------------------------------------------------------------------
# Drops from block spines and cell pins to their tracks
# ---------------------------------------------------------------------------

# Each drop continues its block's spine on metal2 into the channel.
set span [dict create]
proc reach {net x} {
    global span
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] a b
        dict set span $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set span $net [list $x $x]
    }
}

dict for {block place} $placed {
    set side [dict get $place side]
    foreach {port net} [dict get $block_nets $block] {
        lassign [dict get $ports $block $port] sx low high
        lassign [mapped $place $sx $low] px low_y
        lassign [mapped $place $sx $high] px high_y
        if {$side eq "top"} {
            set py [expr {min($low_y, $high_y)}]
        } else {
            set py [expr {max($low_y, $high_y)}]
        }
        set ty [net_y $net $side]
        if {$side eq "top"} {
            rect metal2 [expr {$px - $drop_width / 2}] $ty [expr {$px + $drop_width / 2}] [expr {$py + 0.5}]
        } else {
            rect metal2 [expr {$px - $drop_width / 2}] [expr {$py - 0.5}] [expr {$px + $drop_width / 2}] $ty
        }
        via2_at $px $ty
        reach $net $px
    }
}

foreach pin $pins {
    lassign $pin net px py
    mcon_at $px $py
    via1_at $px $py
    set ty [net_y $net top]
    rect metal2 [expr {$px - 0.13}] [expr {min($py, $ty)}] [expr {$px + 0.13}] [expr {max($py, $ty)}]
    via2_at $px $ty
    reach $net $px
}

# ---------------------------------------------------------------------------
# Tracks, shields, straps and pins
# ---------------------------------------------------------------------------

set left_pins  {vdd vss vpol we ibias}
set right_pins {clk up dn rst comp}
foreach net $left_pins  {if {$net ni {vdd vss}} {reach $net $edge_x1}}
foreach net $right_pins {reach $net $edge_x2}

dict for {net ty} $track_y {
    lassign [dict get $span $net] a b
    rect metal3 [expr {max($a - 0.2, $edge_x1)}] [expr {$ty - $track_width / 2}] \
                [expr {min($b + 0.2, $edge_x2)}] [expr {$ty + $track_width / 2}]
}

# Straps and shields run the full width between two vss bars on metal2.
set bar_x1 [expr {$edge_x1 + 1.0}]
set bar_x2 [expr {$edge_x2 - 1.0}]
foreach ty [list $vss_low $vdd_y $vss_high] {
    rect metal3 $edge_x1 [expr {$ty - $strap_width / 2}] $edge_x2 [expr {$ty + $strap_width / 2}]
}
foreach ty $shield_y {
    rect metal3 [expr {$bar_x1 - 0.2}] [expr {$ty - $track_width / 2}] \
                [expr {$bar_x2 + 0.2}] [expr {$ty + $track_width / 2}]
}
foreach bx [list $bar_x1 $bar_x2] {
    rect metal2 [expr {$bx - 0.5}] $vss_low [expr {$bx + 0.5}] $vss_high
    foreach ty [list $vss_low $vss_high {*}$shield_y] {via2_at $bx $ty}
}

# Labels: ports at the macro edge, the probed nets on their tracks
foreach net {vdd vss vpol we ibias clk up dn rst comp} {
    if {$net eq "vdd"} {
        set ty $vdd_y
        set half [expr {$strap_width / 2}]
    } elseif {$net eq "vss"} {
        set ty $vss_low
        set half [expr {$strap_width / 2}]
    } else {
        set ty [dict get $track_y $net]
        set half [expr {$track_width / 2}]
    }
    if {$net in $left_pins} {
        box [grid $edge_x1]um [grid [expr {$ty - $half}]]um [grid [expr {$edge_x1 + 1.0}]]um [grid [expr {$ty + $half}]]um
    } else {
        box [grid [expr {$edge_x2 - 1.0}]]um [grid [expr {$ty - $half}]]um [grid $edge_x2]um [grid [expr {$ty + $half}]]um
    }
    label $net c metal3
    port make
}
foreach net {isns iref vint vth vcm dump ib_pot ib_int ib_cmp clk_cmp comp_raw} {
    lassign [dict get $span $net] a b
    set ty [dict get $track_y $net]
    box [grid $a]um [grid [expr {$ty - 0.2}]]um [grid [expr {$a + 0.4}]]um [grid [expr {$ty + 0.2}]]um
    label $net c metal3
}

# ---------------------------------------------------------------------------
# Write the views
# ---------------------------------------------------------------------------

box [grid $edge_x1]um [grid $edge_y1]um [grid $edge_x2]um [grid $edge_y2]um
property FIXED_BBOX [box values]
select top cell
writeall force sokfoldslope
gds write ../sokfoldslope.gds
lef write ../sokfoldslope -hide
quit -noprompt
