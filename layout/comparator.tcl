# ---------------------------------------------------------------------------
# comparator.tcl  drawn comparator from the kit's device generators
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] devices.tcl]
start_layout comparator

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
# share its nets and are merged by the extraction. Dummies have every
# terminal on one net, and a unit of the right half of a matched row has its
# diffusions swapped, so that the row mirrors about its centre.

# preamplifier pair in four units each, common-centroid
set pa  {pfet_01v8_lvt 5 1 inp pre_n tail tail}
set pb  {pfet_01v8_lvt 5 1 inn pre_p tail tail}
set pa_ {pfet_01v8_lvt 5 1 inp tail pre_n tail}
set pb_ {pfet_01v8_lvt 5 1 inn tail pre_p tail}
set pd  {pfet_01v8_lvt 5 1 tail tail tail tail}

# bias mirror
set md {pfet_01v8 2 4 vdd vdd vdd vdd}
set mt {pfet_01v8 2 4 pbias tail vdd vdd}
set mb {pfet_01v8 2 4 pbias pbias vdd vdd}

# StrongARM, symmetric about its tail device, with the set and reset
# inverters at the ends of its rows
set sd {pfet_01v8 1 0.15 vdd vdd vdd vdd}
set nd {nfet_01v8 0.5 0.15 vss vss vss vss}

# preamplifier loads next to the pair, and the bias diode with its copy
set ld {nfet_01v8_lvt 1 4 vss vss vss vss}
set bd {nfet_01v8 2 4 vss vss vss vss}

set rows [list \
    [list $md $mt $mt $mb $mt $md] \
    [list $pd $pa $pb $pb $pa $pa_ $pb_ $pb_ $pa_ $pd] \
    [list $ld \
          {nfet_01v8_lvt 0.8 4 pre_n pre_p vss vss} \
          {nfet_01v8_lvt 1 4 pre_p pre_p vss vss} \
          {nfet_01v8_lvt 1 4 pre_n vss pre_n vss} \
          {nfet_01v8_lvt 0.8 4 pre_p vss pre_n vss} \
          $ld] \
    [list {pfet_01v8 1.5 0.15 lat_p set_b vdd vdd} \
          $sd \
          {pfet_01v8 1 0.15 lat_n lat_p mid_p vdd} \
          {pfet_01v8 0.42 0.15 pre_n mid_p ltail vdd} \
          {pfet_01v8 0.42 2 clk_d ltail vdd vdd} \
          {pfet_01v8 0.42 0.15 pre_p ltail mid_n vdd} \
          {pfet_01v8 1 0.15 lat_p mid_n lat_n vdd} \
          $sd \
          {pfet_01v8 1.5 0.15 lat_n vdd reset_b vdd}] \
    [list {nfet_01v8 0.42 0.15 lat_p set_b vss vss} \
          $nd \
          {nfet_01v8 0.42 0.15 clk_d mid_p vss vss} \
          {nfet_01v8 0.42 0.15 clk_d lat_p vss vss} \
          {nfet_01v8 0.5 0.15 lat_n lat_p vss vss} \
          {nfet_01v8 0.5 0.15 lat_p vss lat_n vss} \
          {nfet_01v8 0.42 0.15 clk_d vss lat_n vss} \
          {nfet_01v8 0.42 0.15 clk_d vss mid_n vss} \
          $nd \
          {nfet_01v8 0.42 0.15 lat_n vss reset_b vss}] \
    [list {pfet_01v8 1 0.15 clk clk_b vdd vdd} \
          {pfet_01v8 2 0.15 clk_b clk_d vdd vdd} \
          {pfet_01v8 0.84 0.15 set_b q vdd vdd} \
          {pfet_01v8 0.84 0.15 q_b q vdd vdd} \
          {pfet_01v8 0.84 0.15 q q_b vdd vdd} \
          {pfet_01v8 0.84 0.15 reset_b q_b vdd vdd} \
          {pfet_01v8 1 0.15 q_b out vdd vdd}] \
    [list {nfet_01v8 0.5 0.15 clk clk_b vss vss} \
          {nfet_01v8 1 0.15 clk_b clk_d vss vss} \
          {nfet_01v8 0.84 0.15 set_b q qs vss} \
          {nfet_01v8 0.84 0.15 q_b qs vss vss} \
          {nfet_01v8 0.84 0.15 q qbs vss vss} \
          {nfet_01v8 0.84 0.15 reset_b q_b qbs vss} \
          {nfet_01v8 0.5 0.15 q_b out vss vss} \
          $bd \
          {nfet_01v8 2 4 ibias ibias vss vss} \
          {nfet_01v8 2 4 ibias pbias vss vss} \
          $bd]]

# n-wells: the pair sits in its own well on tail, the rest on vdd
set wells {{0 0 vdd} {1 1 tail} {3 3 vdd} {5 5 vdd}}

# ---------------------------------------------------------------------------
# Device generation and row extents
# ---------------------------------------------------------------------------

set row_units {}
set row_top {}
set row_bottom {}
set row_width {}
for {set r 0} {$r < [llength $rows]} {incr r} {
    set units {}
    set top -1e9; set bottom 1e9; set width [expr {-$device_gap}]
    foreach unit [lindex $rows $r] {
        lassign $unit model w l
        set entry [transistor $model $w $l]
        lassign [dict get $entry extent] x1 y1 x2 y2
        set top    [expr {max($top, $y2)}]
        set bottom [expr {min($bottom, $y1)}]
        set width  [expr {$width + ($x2 - $x1) + $device_gap}]
        lappend units $entry
    }
    lappend row_units $units
    lappend row_top $top
    lappend row_bottom $bottom
    lappend row_width $width
}

# The two StrongARM rows are centred on one axis, and the others start at
# its left end, next to the spines.
set latch_rows {3 4}
set axis 0.0
foreach r $latch_rows {set axis [expr {max($axis, [lindex $row_width $r] / 2.0)}]}

# ---------------------------------------------------------------------------
# Channels: tracks for the gates of the row below and the diffusions and
# rings of the row above
# ---------------------------------------------------------------------------

set nrows [llength $rows]
set gate_nets {}
set diff_nets {}
for {set r 0} {$r <= $nrows} {incr r} {
    set gates {}
    set diffs {}
    if {$r < $nrows} {
        foreach unit [lindex $rows $r] {lappend gates [lindex $unit 3]}
    }
    if {$r > 0} {
        foreach unit [lindex $rows [expr {$r - 1}]] {
            lappend diffs [lindex $unit 4] [lindex $unit 5] [lindex $unit 6]
        }
    }
    lappend gate_nets [lsort -unique $gates]
    lappend diff_nets [lsort -unique $diffs]
}

# Both sides of the comparator are routed alike, because a clock track
# beside one latch node alone gave the extracted latch an offset of 2 to 5 mV
# at the input. Every track and spine of a pair net has a full-length rail or
# vss shield on both sides, also at the edges of a channel, and the two nets
# of a pair get tracks and spines of the same length.
set pairs {inp inn pre_p pre_n mid_p mid_n lat_p lat_n}

proc rail {net} {
    return [expr {$net eq "vss" || $net eq "vdd"}]
}

proc shielded {net previous} {
    global pairs
    return [expr {![rail $net] && ![rail $previous] &&
                  ([lsearch $pairs $net] >= 0 || [lsearch $pairs $previous] >= 0)}]
}

proc partner {net} {
    global pairs
    set index [lsearch $pairs $net]
    if {$index < 0} {return $net}
    return [lindex $pairs [expr {$index ^ 1}]]
}

set y 0.0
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
    set previous edge
    set y [expr {$y - $channel_gap}]
    foreach {part net} [concat $order {none edge}] {
        if {[shielded $net $previous]} {
            lappend shields $y
            set y [expr {$y - $track_pitch}]
        }
        if {$part eq "none"} {break}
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
# diffusions and rings fall to the channel below.
set pins {}
set row_x1 {}
set row_x2 {}
for {set r 0} {$r < $nrows} {incr r} {
    set x 0.0
    if {[lsearch $latch_rows $r] >= 0} {set x [expr {$axis - [lindex $row_width $r] / 2.0}]}
    lappend row_x1 $x
    set yr [lindex $row_y $r]
    foreach unit [lindex $rows $r] entry [lindex $row_units $r] {
        lassign $unit model w l gate left right ring
        lassign [dict get $entry extent] x1 y1 x2 y2
        set cx [expr {$x - $x1}]
        place [dict get $entry def] $cx $yr
        set below [expr {$r + 1}]
        foreach {name net kind channel} [list gate $gate gate $r left $left diff $below \
                                              right $right diff $below ring $ring ring $below] {
            lassign [dict get $entry $name] px py
            lappend pins [list $net [expr {$cx + $px}] [expr {$yr + $py}] $channel $kind]
        }
        set x [expr {$x + ($x2 - $x1) + $device_gap}]
    }
    lappend row_x2 [expr {$x - $device_gap}]
}

foreach well $wells {
    lassign $well first last net
    set wx1 1e9
    set wx2 -1e9
    for {set r $first} {$r <= $last} {incr r} {
        set wx1 [expr {min($wx1, [lindex $row_x1 $r])}]
        set wx2 [expr {max($wx2, [lindex $row_x2 $r])}]
    }
    rect nwell [expr {$wx1 - 0.2}] [expr {[lindex $row_y $last] + [lindex $row_bottom $last]}] \
        [expr {$wx2 + 0.2}] [expr {[lindex $row_y $first] + [lindex $row_top $first]}]
}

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
    } else {
        set ty [dict get [lindex $diff_track $channel] $net]
        via1_gate_at $px $py
    }
    rect metal2 [expr {$px - $stub_width / 2}] [expr {min($py, $ty)}] \
                [expr {$px + $stub_width / 2}] [expr {max($py, $ty)}]
    via2_at $px $ty
    set key "$channel $ty"
    if {![dict exists $track_end $key] || [lindex [dict get $track_end $key] 1] < $px} {
        dict set track_end $key [list $net $px $kind]
    }
}

# reach of each track, the same for both nets of a pair
set reach [dict create]
dict for {key value} $track_end {
    lassign $key channel ty
    lassign $value net px kind
    if {$kind eq "ring"} {set kind diff}
    foreach name [list $net [partner $net]] {
        set side "$channel $kind $name"
        if {![dict exists $reach $side] || [dict get $reach $side] < $px + 0.3} {
            dict set reach $side [expr {$px + 0.3}]
        }
    }
}

# ---------------------------------------------------------------------------
# Spines on metal2 left of the rows, one a net with a vss spine between
# signal spines, and the labels
# ---------------------------------------------------------------------------

set nets {}
dict for {key value} $track_end {lappend nets [lindex $value 0]}
set nets [lsort -unique $nets]
set spine_x [dict create]
set shield_x {}
set x -2.0
dict set spine_x vss $x
set previous vss
foreach net $nets {
    if {$net eq "vss"} {continue}
    if {[shielded $net $previous]} {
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
    lassign $value net px kind
    if {$kind eq "ring"} {set kind diff}
    set sx [dict get $spine_x $net]
    set x1 [expr {min($sx, [dict get $spine_x [partner $net]]) - 0.2}]
    set x2 [dict get $reach "$channel $kind $net"]
    if {$net eq "vss"} {
        set x1 [expr {$left_x - 0.2}]
        set x2 [lindex $channel_x2 $channel]
        foreach shield $shield_x {via2_at $shield $ty}
        via2_at [dict get $spine_x vss] $ty
    } else {
        via2_at $sx $ty
    }
    if {$net eq "vdd"} {
        set x2 [lindex $channel_x2 $channel]
    }
    rect metal3 $x1 [expr {$ty - $track_width / 2}] $x2 [expr {$ty + $track_width / 2}]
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

set ports {inp inn clk out ibias vdd vss}
foreach net $nets {
    set sx [dict get $spine_x $net]
    if {$net eq "vss"} {
        set low  [expr {$lowest - 0.5}]
        set high [expr {$highest + 1.5}]
    } else {
        set other [partner $net]
        set low  [expr {min([dict get $spine_low $net], [dict get $spine_low $other]) - 0.5}]
        set high [expr {max([dict get $spine_high $net], [dict get $spine_high $other]) + 1.5}]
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

finish_layout comparator
