# ---------------------------------------------------------------------------
# core.tcl  drawn core from the kit's device generators
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] devices.tcl]
start_layout core

# ---------------------------------------------------------------------------
# Grid, widths and pitches (um)
# ---------------------------------------------------------------------------

set track_pitch 0.8
set track_width 0.4
set spine_pitch 0.6
set spine_width 0.3
set stub_width  0.2
set device_gap  0.8
set channel_gap 1.0

# ---------------------------------------------------------------------------
# Rows of transistors, top to bottom
# ---------------------------------------------------------------------------

# Each unit: model w l gate left right ring. Units of one schematic device
# share its nets and are merged by the extraction; dummies have every
# terminal on their own rail.
set pd {pfet_01v8_lvt 8 6 vdd vdd vdd vdd}
set pa {pfet_01v8_lvt 8 6 vcmf foldm tail vdd}
set pb {pfet_01v8_lvt 8 6 sum foldo tail vdd}
set ld {pfet_01v8 4 8 vdd vdd vdd vdd}
set lm {pfet_01v8 4 8 mirr mtop vdd vdd}
set lo {pfet_01v8 4 8 mirr otop vdd vdd}
set cd {pfet_01v8_lvt 4 2 vdd vdd vdd vdd}
set cm {pfet_01v8_lvt 4 2 vbpc mirr mtop vdd}
set co {pfet_01v8_lvt 4 2 vbpc out otop vdd}
set sd {nfet_01v8 4 20 vss vss vss vss}
set sm {nfet_01v8 4 20 ibias foldm vss vss}
set so {nfet_01v8 4 20 ibias foldo vss vss}
set nd {nfet_01v8 2 1 vss vss vss vss}
set nm {nfet_01v8 2 1 vbnc mirr foldm vss}
set no {nfet_01v8 2 1 vbnc out foldo vss}

set rows [list \
    [list {pfet_01v8_lvt 2 2 vbp vbp vdd vdd} \
          {pfet_01v8_lvt 1 2 vbp vbnc vdd vdd} \
          {pfet_01v8_lvt 0.42 2.5 vbpc vbpc vdd vdd} \
          {pfet_01v8_lvt 4 2 vbp tail vdd vdd} \
          $pd $pa $pb $pb $pa $pa $pb $pb $pa \
          $pa $pb $pb $pa $pa $pb $pb $pa $pd] \
    [list $ld $lm $lo $lo $lm $lm $lo $lo $lm $ld] \
    [list $cd $cm $co $co $cm $cm $co $co $cm $cd] \
    [list {nfet_01v8 1 4 ibias ibias vss vss} \
          {nfet_01v8 1 4 ibias vbp vss vss} \
          {nfet_01v8 0.5 4 ibias vbpc vss vss} \
          {nfet_01v8 0.42 12 vbnc vbnc vss vss} \
          $sd $sm $so $so $sm $sd \
          $nd $nm $no $no $nm $nd] \
    [list {nfet_01v8_lvt 0.42 0.15 dn_b dump iref vss} \
          {nfet_01v8_lvt 0.42 0.15 up_b dump isns vss} \
          {nfet_01v8_lvt 0.84 0.15 rst bot mid vss} \
          {nfet_01v8_lvt 0.42 0.15 rst_b vcm mid vss}] \
    [list {nfet_01v8 0.42 0.15 dn sum iref vcm} \
          {nfet_01v8 0.42 0.15 up sum isns vcm} \
          {nfet_01v8 0.84 0.15 rst sum mid vcm} \
          {nfet_01v8 0.42 0.15 rst_b sum sum vcm}]]
set pmos_rows {0 1 2}
set isolated_row 5

# Room for the deep n-well ring around the isolated row.
set isolated_margin 3.0

# ---------------------------------------------------------------------------
# Device generation and row extents
# ---------------------------------------------------------------------------

set row_units {}
set row_top {}
set row_bottom {}
set row_width {}
for {set r 0} {$r < [llength $rows]} {incr r} {
    set units {}
    set top -1e9; set bottom 1e9; set width 0
    foreach unit [lindex $rows $r] {
        lassign $unit model w l
        set entry [transistor $model $w $l]
        lassign [dict get $entry extent] x1 y1 x2 y2
        set top    [expr {max($top, $y2)}]
        set bottom [expr {min($bottom, $y1)}]
        set width  [expr {$width + ($x2 - $x1) + $::device_gap}]
        lappend units $entry
    }
    if {$r == $isolated_row} {
        set top    [expr {$top + $isolated_margin}]
        set bottom [expr {$bottom - $isolated_margin}]
    }
    lappend row_units $units
    lappend row_top $top
    lappend row_bottom $bottom
    lappend row_width $width
}

# ---------------------------------------------------------------------------
# Passives to the right: integrating capacitor, filter capacitor, resistor
# ---------------------------------------------------------------------------

proc capacitor_array {} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 probe w 15.66 l 15.66 \
        nx 2 ny 2 bconnect 0 tconnect 1
    set def [instance list celldef probe]
    select cell probe
    delete
    return [dict create def $def extent [extent [cell_layers $def]]]
}

set cap_int    [capacitor_array]
set cap_filter [capacitor_array]

# One snaked device, so that the extraction has no inner nodes coupled by
# 0.3 fF across 50 kohm segments, which upset the charge transient.
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 probe l 53 nx 10 \
    snake 1 guard 1 viagb 100
set res_def [instance list celldef probe]
select cell probe
delete
set res_layers [cell_layers $res_def]

# ---------------------------------------------------------------------------
# Channels: tracks for the gates of the row below and the diffusions of the
# row above, and one last channel for the passives
# ---------------------------------------------------------------------------

set nrows [llength $rows]
set gate_nets {}
set diff_nets {}
for {set r 0} {$r <= $nrows} {incr r} {
    set gates {}
    set diffs {}
    if {$r < $nrows} {
        foreach unit [lindex $rows $r] {
            lappend gates [lindex $unit 3]
        }
    } else {
        set gates {sum bot vcmf vss vcm}
    }
    if {$r > 0} {
        foreach unit [lindex $rows [expr {$r - 1}]] {
            lappend diffs [lindex $unit 4] [lindex $unit 5] [lindex $unit 6]
        }
        if {$r - 1 == $isolated_row} {lappend diffs vdd}
    }
    lappend gate_nets [lsort -unique $gates]
    lappend diff_nets [lsort -unique $diffs]
}

# Rows and channels from the top down. Every pair of neighbouring signal
# tracks gets a vss track between them, because long parallel tracks coupled
# isns to the reset middle node by 4.2 fF.
proc rail {net} {
    return [expr {$net eq "vss" || $net eq "vdd"}]
}

set y [expr {0.0}]
set row_y {}
set gate_track {}
set diff_track {}
set shield_track {}
for {set r 0} {$r <= $nrows} {incr r} {
    set order {}
    foreach net [lindex $diff_nets $r] {lappend order diff $net}
    foreach net [lindex $gate_nets $r] {lappend order gate $net}
    set diffs [dict create]
    set gates [dict create]
    set shields {}
    set previous vss
    set y [expr {$y - $channel_gap}]
    foreach {part net} $order {
        if {![rail $net] && ![rail $previous]} {
            lappend shields $y
            set y [expr {$y - $track_pitch}]
        }
        if {$part eq "diff"} {dict set diffs $net $y} else {dict set gates $net $y}
        set previous $net
        set y [expr {$y - $track_pitch}]
    }
    lappend diff_track $diffs
    lappend gate_track $gates
    lappend shield_track $shields
    set y [expr {$y + $track_pitch - $channel_gap}]
    if {$r < $nrows} {
        set y [expr {$y - [lindex $row_top $r]}]
        lappend row_y $y
        set y [expr {$y + [lindex $row_bottom $r]}]
    }
}

# ---------------------------------------------------------------------------
# Placement and pins
# ---------------------------------------------------------------------------

# pin: net x y channel kind. Gates rise to the channel above their row;
# diffusions, rings and wells fall to the channel below. The passives rise
# from the last channel.
set pins {}
set row_x2 {}
for {set r 0} {$r < $nrows} {incr r} {
    set x 0.0
    set yr [lindex $row_y $r]
    foreach unit [lindex $rows $r] entry [lindex $row_units $r] {
        lassign $unit model w l gate left right ring
        lassign [dict get $entry extent] x1 y1 x2 y2
        set cx [expr {$x - $x1}]
        place [dict get $entry def] $cx $yr
        foreach {name net kind channel} [list gate $gate gate $r left $left diff [expr {$r + 1}] \
                                              right $right diff [expr {$r + 1}] ring $ring ring [expr {$r + 1}]] {
            lassign [dict get $entry $name] px py
            lappend pins [list $net [expr {$cx + $px}] [expr {$yr + $py}] $channel $kind]
        }
        set x [expr {$x + ($x2 - $x1) + $device_gap}]
    }
    lappend row_x2 [expr {$x - $device_gap}]
}

# n-well over the PMOS rows
set top_row [lindex $pmos_rows 0]
set last_row [lindex $pmos_rows end]
set wx2 0.0
foreach r $pmos_rows {set wx2 [expr {max($wx2, [lindex $row_x2 $r])}]}
rect nwell -0.2 [expr {[lindex $row_y $last_row] + [lindex $row_bottom $last_row]}] \
    [expr {$wx2 + 0.2}] [expr {[lindex $row_y $top_row] + [lindex $row_top $top_row]}]

# Isolated p-well: deep n-well under the sum-side devices, its ring on vdd
set yr [lindex $row_y $isolated_row]
set dx1 [expr {-$isolated_margin + 1.5}]
set dx2 [expr {[lindex $row_x2 $isolated_row] + $isolated_margin - 1.5}]
set dy1 [expr {$yr + [lindex $row_bottom $isolated_row] + 1.5}]
set dy2 [expr {$yr + [lindex $row_top $isolated_row] - 1.5}]
box [grid $dx1]um [grid $dy1]um [grid $dx2]um [grid $dy2]um
sky130::deep_nwell_draw
set ring_y [expr {$dy1 - 0.03}]
set ring_x [expr {$dx1 + 1.0}]
mcon_at $ring_x $ring_y
via1_at $ring_x $ring_y
lappend pins [list vdd $ring_x $ring_y [expr {$isolated_row + 1}] well]

# Passives sit right of the widest row, above the last channel.
set passive_x [expr {[tcl::mathfunc::max {*}$row_x2] + 6.0}]
set passive_y -1e9
dict for {net ty} [lindex $diff_track $nrows] {set passive_y [expr {max($passive_y, $ty)}]}
dict for {net ty} [lindex $gate_track $nrows] {set passive_y [expr {max($passive_y, $ty)}]}
set passive_y [expr {$passive_y + 3.0}]

proc capacitor_place {entry x y top_net bottom_net} {
    global pins nrows
    lassign [dict get $entry extent] x1 y1 x2 y2
    set cx [expr {$x - $x1}]
    set cy [expr {$y - $y1}]
    place [dict get $entry def] $cx $cy

    # bottom plates joined on metal3, with a tab below for the via
    rect metal3 [expr {$cx + $x1}] [expr {$cy - 18.12 - 1.5}] [expr {$cx + 18.12}] [expr {$cy + 18.12}]
    set tab_x [expr {$cx - 16.0}]
    set tab_y [expr {$cy - 18.12 - 1.0}]
    via2_at $tab_x $tab_y
    lappend pins [list $bottom_net $tab_x $tab_y $nrows none]

    # top plates joined on metal4 above the columns
    set stub_x [expr {$cx + $x1 - 1.5}]
    set strap_y [expr {$cy + 17.15}]
    rect metal4 [expr {$stub_x - 0.2}] [expr {$strap_y - 0.2}] [expr {$cx + 8.89}] [expr {$strap_y + 0.2}]
    via3_at $stub_x $strap_y
    via2_at $stub_x $strap_y
    lappend pins [list $top_net $stub_x $strap_y $nrows none]
    return [expr {$cx + $x2}]
}

set x [capacitor_place $cap_int [expr {$passive_x + 2.0}] $passive_y sum bot]
set x [capacitor_place $cap_filter [expr {$x + 4.0}] $passive_y vcmf vss]

# 500 kohm as ten 53 um runs of one snaked device. The generator leaves its
# two ends without metal, so they get the contacts and metal1 of an unsnaked
# head.
lassign [extent $res_layers] x1 y1 x2 y2
set rx [expr {$x + 3.0 - $x1}]
set ry [expr {$passive_y - $y1}]
place $res_def $rx $ry
set ends [lsort -real -index 0 [dict get $res_layers xpolycontact]]
foreach end $ends net {vcm vcmf} {
    lassign $end ex1 ey1 ex2 ey2
    set ex1 [expr {$rx + $ex1}]; set ex2 [expr {$rx + $ex2}]
    set ey1 [expr {$ry + $ey1}]; set ey2 [expr {$ry + $ey2}]
    rect metal1 [expr {$ex1 + 0.05}] [expr {$ey1 + 0.025}] [expr {$ex2 - 0.05}] [expr {$ey2 - 0.025}]
    rect viali  [expr {$ex1 + 0.08}] [expr {$ey1 + 0.085}] [expr {$ex2 - 0.08}] [expr {$ey2 - 0.085}]
    lassign [centre [list $ex1 $ey1 $ex2 $ey2]] px py
    via1_at $px $py
    lappend pins [list $net $px $py $nrows none]
}
set ring [lindex [lsort -real -index 1 [dict get $res_layers viali]] 0]
set px [expr {$rx + [ring_x $res_layers]}]
set py [expr {$ry + [lindex [centre $ring] 1]}]
via1_gate_at $px $py
lappend pins [list vss $px $py $nrows none]

# ---------------------------------------------------------------------------
# Stubs on metal2 from each pin to its track on metal3
# ---------------------------------------------------------------------------

set track_end [dict create]
set channel_x2 {}
for {set r 0} {$r <= $nrows} {incr r} {lappend channel_x2 0.0}
foreach pin $pins {
    lassign $pin net px py channel kind
    lset channel_x2 $channel [expr {max([lindex $channel_x2 $channel], $px + 0.3)}]
    if {$kind eq "gate"} {
        set ty [dict get [lindex $gate_track $channel] $net]
        via1_gate_at $px $py
    } elseif {$kind eq "diff"} {
        set ty [dict get [lindex $diff_track $channel] $net]
        via1_at $px $py
    } elseif {$kind eq "ring"} {
        set ty [dict get [lindex $diff_track $channel] $net]
        via1_gate_at $px $py
    } elseif {$kind eq "well"} {
        set ty [dict get [lindex $diff_track $channel] $net]
    } else {
        set ty [dict get [lindex $gate_track $channel] $net]
    }
    rect metal2 [expr {$px - $stub_width / 2}] [expr {min($py, $ty)}] \
                [expr {$px + $stub_width / 2}] [expr {max($py, $ty)}]
    via2_at $px $ty
    set key "$channel $ty"
    if {![dict exists $track_end $key] || [lindex [dict get $track_end $key] 1] < $px} {
        dict set track_end $key [list $net $px]
    }
}

# ---------------------------------------------------------------------------
# Spines on metal2 left of the rows, one a net with a vss spine between
# signal spines, and the port labels
# ---------------------------------------------------------------------------

set nets {}
dict for {key value} $track_end {lappend nets [lindex $value 0]}
set nets [lsort -unique $nets]
set spine_x [dict create]
set shield_x {}
set x [expr {-2.0 - $isolated_margin}]
dict set spine_x vss $x
set previous vss
foreach net $nets {
    if {$net eq "vss"} {continue}
    if {![rail $net] && ![rail $previous]} {
        set x [expr {$x - $spine_pitch}]
        lappend shield_x $x
    }
    set x [expr {$x - $spine_pitch}]
    dict set spine_x $net $x
    set previous $net
}
set left_x [expr {$x - 1.0}]

set spine_low  [dict create]
set spine_high [dict create]
set lowest 1e9
set highest -1e9
dict for {key value} $track_end {
    lassign $key channel ty
    lassign $value net px
    set sx [dict get $spine_x $net]
    set x2 [expr {$px + 0.3}]
    if {$net eq "vss"} {
        set sx $left_x
        set x2 [lindex $channel_x2 $channel]
        foreach shield $shield_x {via2_at $shield $ty}
        via2_at [dict get $spine_x vss] $ty
    } else {
        via2_at $sx $ty
    }
    rect metal3 [expr {$sx - 0.2}] [expr {$ty - $track_width / 2}] \
                $x2 [expr {$ty + $track_width / 2}]
    if {![dict exists $spine_low $net] || $ty < [dict get $spine_low $net]} {dict set spine_low $net $ty}
    if {![dict exists $spine_high $net] || $ty > [dict get $spine_high $net]} {dict set spine_high $net $ty}
    set lowest  [expr {min($lowest, $ty)}]
    set highest [expr {max($highest, $ty)}]
}

# shield tracks, tied to every vss spine that they cross
for {set r 0} {$r <= $nrows} {incr r} {
    foreach ty [lindex $shield_track $r] {
        rect metal3 [expr {$left_x - 0.2}] [expr {$ty - $track_width / 2}] \
                    [lindex $channel_x2 $r] [expr {$ty + $track_width / 2}]
        foreach shield $shield_x {via2_at $shield $ty}
        via2_at [dict get $spine_x vss] $ty
        set lowest  [expr {min($lowest, $ty)}]
        set highest [expr {max($highest, $ty)}]
    }
}
foreach shield $shield_x {
    rect metal2 [expr {$shield - $spine_width / 2}] [expr {$lowest - 0.5}] \
                [expr {$shield + $spine_width / 2}] [expr {$highest + 0.5}]
}

set ports {isns iref dump vcm out bot up up_b dn dn_b rst rst_b ibias vdd vss}
foreach net $nets {
    set sx [dict get $spine_x $net]
    if {$net eq "vss"} {
        set low  [expr {$lowest - 0.5}]
        set high [expr {$highest + 1.5}]
    } else {
        set low  [expr {[dict get $spine_low $net] - 0.5}]
        set high [expr {[dict get $spine_high $net] + 1.5}]
    }
    rect metal2 [expr {$sx - $spine_width / 2}] $low [expr {$sx + $spine_width / 2}] $high
    box [grid [expr {$sx - $spine_width / 2}]]um [grid [expr {$high - 1.0}]]um \
        [grid [expr {$sx + $spine_width / 2}]]um [grid $high]um
    label $net c metal2
    if {[lsearch $ports $net] >= 0} {
        port make
    }
}

# ---------------------------------------------------------------------------
# Write the views
# ---------------------------------------------------------------------------

finish_layout core
