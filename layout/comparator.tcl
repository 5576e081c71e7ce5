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
          {nfet_01v8_lvt 0.8 4 pre_p pre_n vss vss} \
          {nfet_01v8_lvt 1 4 pre_n pre_n vss vss} \
          {nfet_01v8_lvt 1 4 pre_p vss pre_p vss} \
          {nfet_01v8_lvt 0.8 4 pre_n vss pre_p vss} \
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

# Every row is centred on one axis, so that the matched rows mirror about it.
set axis 0.0
foreach width $row_width {set axis [expr {max($axis, $width / 2.0)}]}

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
# at the input. Every track of a pair net has a full-length rail or vss
# shield on both sides, also at the edges of a channel, and the two nets of
# a pair are wired as mirror images.
set pairs {inp inn pre_p pre_n mid_p mid_n lat_p lat_n}

# Ports, pbias and clk_d run on spines left of the rows. Every other net
# stays inside the rows, on short tracks joined by metal2 risers, because
# spines across the whole block gave the latch nodes about 43 fF each. clk_d
# keeps a spine, because its risers through the logic rows found no free
# axis and coupled more to one latch node than to the other.
set ports  {inp inn clk out ibias vdd vss}
set spined [concat $ports pbias clk_d]

proc rail {net} {
    return [expr {$net eq "vss" || $net eq "vdd"}]
}

proc spined {net} {
    global spined
    return [expr {[lsearch $spined $net] >= 0}]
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

# The ring contact sits at the left of the ring, so a unit right of the axis
# takes it at the right, which keeps the matched rows mirrored.
proc contact {entry name cx} {
    global axis
    lassign [dict get $entry $name] px py
    lassign [dict get $entry extent] x1 y1 x2 y2
    if {$name eq "ring" && $cx + ($x1 + $x2) / 2.0 > $axis} {set px [expr {$x1 + $x2 - $px}]}
    return [list [expr {$cx + $px}] $py]
}

# x of the pins of each net in each channel, before the rows get their y
set row_x1 {}
set pin_x [dict create]
for {set r 0} {$r < $nrows} {incr r} {
    set x [expr {$axis - [lindex $row_width $r] / 2.0}]
    lappend row_x1 $x
    foreach unit [lindex $rows $r] entry [lindex $row_units $r] {
        lassign $unit model w l gate left right ring
        lassign [dict get $entry extent] x1 y1 x2 y2
        set cx [expr {$x - $x1}]
        set below [expr {$r + 1}]
        foreach {name net part channel} [list gate $gate gate $r left $left diff $below \
                                              right $right diff $below ring $ring diff $below] {
            dict lappend pin_x "$channel $part $net" [lindex [contact $entry $name $cx] 0]
        }
        set x [expr {$x + ($x2 - $x1) + $device_gap}]
    }
}

# The two nets of a pair share one track where each keeps to its own half.
set mirrored {pre_p pre_n mid_p mid_n lat_p lat_n set_b reset_b}

proc mirror_of {net} {
    global mirrored
    set index [lsearch $mirrored $net]
    if {$index < 0} {return $net}
    return [lindex $mirrored [expr {$index ^ 1}]]
}

proc half {channel part net} {
    global pin_x axis
    set xs [dict get $pin_x "$channel $part $net"]
    if {[tcl::mathfunc::max {*}$xs] < $axis - 1.0} {return left}
    if {[tcl::mathfunc::min {*}$xs] > $axis + 1.0} {return right}
    return both
}

# The two tracks of a pair that spans both halves swap their order from one
# channel to the next, so that neither net gets the longer stubs throughout.
proc slots {channel part nets} {
    if {$channel % 2} {
        set swapped {}
        foreach net $nets {
            set other [partner $net]
            if {$other ne $net && [lsearch $nets $other] >= 0} {set net $other}
            lappend swapped $net
        }
        set nets $swapped
    }
    set slots {}
    set taken {}
    foreach net $nets {
        if {[lsearch $taken $net] >= 0} {continue}
        set other [mirror_of $net]
        if {$other ne $net && [lsearch $nets $other] >= 0 &&
            [half $channel $part $net] ne "both" &&
            [half $channel $part $net] ne [half $channel $part $other]} {
            lappend slots [list $net $other]
            lappend taken $net $other
        } else {
            lappend slots [list $net]
            lappend taken $net
        }
    }
    return $slots
}

set y 0.0
set row_y {}
set gate_track {}
set diff_track {}
set shield_track {}
for {set r 0} {$r <= $nrows} {incr r} {
    set order {}
    foreach slot [slots $r diff [lindex $diff_nets $r]] {lappend order diff $slot}
    foreach slot [slots $r gate [lindex $gate_nets $r]] {lappend order gate $slot}
    set diffs [dict create]
    set gates [dict create]
    set shields {}
    set previous edge
    set y [expr {$y - $channel_gap}]
    foreach {part slot} [concat $order {none edge}] {
        set net [lindex $slot 0]
        if {[shielded $net $previous]} {
            lappend shields $y
            set y [expr {$y - $track_pitch}]
        }
        if {$part eq "none"} {break}
        foreach net $slot {
            if {$part eq "diff"} {dict set diffs $net $y} else {dict set gates $net $y}
        }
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
set row_x2 {}
for {set r 0} {$r < $nrows} {incr r} {
    set x [lindex $row_x1 $r]
    set yr [lindex $row_y $r]
    foreach unit [lindex $rows $r] entry [lindex $row_units $r] {
        lassign $unit model w l gate left right ring
        lassign [dict get $entry extent] x1 y1 x2 y2
        set cx [expr {$x - $x1}]
        place [dict get $entry def] $cx $yr
        set below [expr {$r + 1}]
        foreach {name net kind channel} [list gate $gate gate $r left $left diff $below \
                                              right $right diff $below ring $ring ring $below] {
            lassign [contact $entry $name $cx] px py
            lappend pins [list $net $px [expr {$yr + $py}] $channel $kind]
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

# track: "channel y net" -> its net, and the x of every via on it
set tracks [dict create]
set track_xs [dict create]
set metal2 {}
foreach pin $pins {
    lassign $pin net px py channel kind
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
    lappend metal2 [list $net [expr {$px - 0.2}] [expr {min($py, $ty) - 0.2}] \
                              [expr {$px + 0.2}] [expr {max($py, $ty) + 0.2}]]
    dict set tracks "$channel $ty $net" $net
    dict lappend track_xs "$channel $ty $net" $px
}

# ---------------------------------------------------------------------------
# Risers on metal2 between the tracks of a net inside the rows
# ---------------------------------------------------------------------------

# A riser runs from one track of a net to its next one below, at the free x
# nearest to the vias of both. The two nets of a pair take mirrored x. The
# tails rise on the axis where it is free, and otherwise on two mirrored
# risers.
set centred {ltail tail}

# Metal2 of the same net may only continue in the same column.
proc clear {net x y1 y2} {
    global metal2
    set x1 [expr {$x - 0.3}]
    set x2 [expr {$x + 0.3}]
    set y1 [expr {$y1 - 0.35}]
    set y2 [expr {$y2 + 0.35}]
    foreach shape $metal2 {
        lassign $shape other a b c d
        if {$other eq $net && abs(($a + $c) / 2.0 - $x) < 0.001} {continue}
        if {$a < $x2 && $x1 < $c && $b < $y2 && $y1 < $d} {return 0}
    }
    return 1
}

proc span {xs} {
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

# A track that shares its slot with the pair's other net keeps to its half.
proc bounds {key} {
    global tracks track_xs axis
    lassign $key channel ty net
    set twin "$channel $ty [mirror_of $net]"
    if {$twin eq $key || ![dict exists $tracks $twin]} {return {-1e9 1e9}}
    if {[lindex [dict get $track_xs $key] 0] < $axis} {return [list -1e9 [expr {$axis - 0.5}]]}
    return [list [expr {$axis + 0.5}] 1e9]
}

proc shared {key} {
    return [expr {[bounds $key] ne {-1e9 1e9}}]
}

# twin: the other net, its tracks' y, for a riser mirrored about the axis
proc riser_x {net ya yb keya keyb {twin {}}} {
    global axis track_xs centred
    lassign [span [dict get $track_xs $keya]] a1 a2
    lassign [span [dict get $track_xs $keyb]] b1 b2
    lassign [bounds $keya] lo1 hi1
    lassign [bounds $keyb] lo2 hi2
    set lo [expr {max($lo1, $lo2)}]
    set hi [expr {min($hi1, $hi2)}]
    set low  [expr {max($a1, $b1)}]
    set high [expr {min($a2, $b2)}]
    set start [expr {min(max(($low + $high) / 2.0, $lo), $hi)}]
    if {$twin eq "" && [lsearch $centred $net] >= 0} {
        if {[clear $net $axis $yb $ya]} {return [list [grid $axis]]}
        set twin [list $net $ya $yb]
    }
    for {set k 0} {$k < 1200} {incr k} {
        set step [expr {($k + 1) / 2 * 0.05 * ($k % 2 ? 1 : -1)}]
        set x [grid [expr {$start + $step}]]
        if {$x < $lo || $x > $hi || ![clear $net $x $yb $ya]} {continue}
        if {$twin eq ""} {return [list $x]}
        lassign $twin other twin_a twin_b
        set mirror [grid [expr {2.0 * $axis - $x}]]
        if {abs($mirror - $x) > 0.8 && [clear $other $mirror $twin_b $twin_a]} {return [list $x $mirror]}
    }
    error "no riser for $net from $keya to $keyb within $lo $hi"
}

proc tracks_of {net} {
    global tracks
    set found {}
    dict for {key other} $tracks {
        if {$other eq $net} {lappend found [list [lindex $key 1] $key]}
    }
    return [lsort -real -decreasing -index 0 $found]
}

proc draw_riser {net x ya yb keya keyb} {
    global metal2 track_xs stub_width
    rect metal2 [expr {$x - $stub_width / 2}] $yb [expr {$x + $stub_width / 2}] $ya
    via2_at $x $ya
    via2_at $x $yb
    lappend metal2 [list $net [expr {$x - 0.2}] [expr {$yb - 0.2}] [expr {$x + 0.2}] [expr {$ya + 0.2}]]
    dict lappend track_xs $keya $x
    dict lappend track_xs $keyb $x
}

set inner {}
dict for {key net} $tracks {
    if {![spined $net] && [lsearch $inner $net] < 0} {lappend inner $net}
}
set ordered {}
foreach net [concat $pairs $mirrored] {
    if {[lsearch $inner $net] >= 0 && [lsearch $ordered $net] < 0} {lappend ordered $net}
}
foreach net [lsort $inner] {if {[lsearch $ordered $net] < 0} {lappend ordered $net}}

proc twin {net} {
    set other [partner $net]
    if {$other ne $net} {return $other}
    return [mirror_of $net]
}

set drawn [dict create]
foreach net $ordered {
    set other  [twin $net]
    set mine   [tracks_of $net]
    set theirs [tracks_of $other]
    for {set i 1} {$i < [llength $mine]} {incr i} {
        if {[dict exists $drawn "$net $i"]} {continue}
        lassign [lindex $mine [expr {$i - 1}]] ya keya
        lassign [lindex $mine $i] yb keyb
        set joint [expr {$other ne $net && [llength $theirs] == [llength $mine] &&
                         ([lsearch $pairs $net] >= 0 || ([shared $keya] && [shared $keyb]))}]
        if {$joint} {
            lassign [lindex $theirs [expr {$i - 1}]] twin_a twin_keya
            lassign [lindex $theirs $i] twin_b twin_keyb
            lassign [riser_x $net $ya $yb $keya $keyb [list $other $twin_a $twin_b]] x mirror
            draw_riser $net $x $ya $yb $keya $keyb
            draw_riser $other $mirror $twin_a $twin_b $twin_keya $twin_keyb
            dict set drawn "$other $i" 1
        } else {
            foreach x [riser_x $net $ya $yb $keya $keyb] {draw_riser $net $x $ya $yb $keya $keyb}
        }
    }
}

# ---------------------------------------------------------------------------
# Spines on metal2 left of the rows, one a net with a vss spine between
# signal spines
# ---------------------------------------------------------------------------

set nets {}
dict for {key net} $tracks {
    if {[spined $net]} {lappend nets $net}
}
set nets [lsort -unique $nets]
set spine_x [dict create]
set shield_x {}
set x [expr {[tcl::mathfunc::min {*}$row_x1] - 2.0}]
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

# ---------------------------------------------------------------------------
# Tracks on metal3
# ---------------------------------------------------------------------------

# Extent of every signal track from its vias, the same for both nets of a
# pair. Spined tracks start at the spines.
set extent [dict create]
dict for {key net} $tracks {
    lassign [span [dict get $track_xs $key]] x1 x2
    if {[spined $net]} {set x1 [expr {min([dict get $spine_x $net], [dict get $spine_x [partner $net]])}]}
    dict set extent $key [list [expr {$x1 - 0.3}] [expr {$x2 + 0.3}]]
}
proc kind_of {key net} {
    global gate_track
    lassign $key channel ty
    set gates [lindex $gate_track $channel]
    return [expr {[dict exists $gates $net] && [dict get $gates $net] == $ty ? "gate" : "diff"}]
}
proc find_track {channel kind net} {
    global gate_track diff_track
    set table [expr {$kind eq "gate" ? [lindex $gate_track $channel] : [lindex $diff_track $channel]}]
    return "$channel [dict get $table $net] $net"
}
set matched [dict create]
dict for {key net} $tracks {
    set other [partner $net]
    if {$other eq $net || [rail $net]} {continue}
    set twin [find_track [lindex $key 0] [kind_of $key $net] $other]
    lassign [dict get $extent $key] a1 a2
    lassign [dict get $extent $twin] b1 b2
    if {[spined $net]} {
        dict set matched $key [list $a1 [expr {max($a2, $b2)}]]
    } else {
        dict set matched $key [list [expr {min($a1, 2.0 * $axis - $b2)}] [expr {max($a2, 2.0 * $axis - $b1)}]]
    }
}
set extent [dict merge $extent $matched]

set channel_x2 {}
for {set r 0} {$r <= $nrows} {incr r} {lappend channel_x2 0.0}
dict for {key span} $extent {
    set channel [lindex $key 0]
    lset channel_x2 $channel [expr {max([lindex $channel_x2 $channel], [lindex $span 1])}]
}

set spine_low  [dict create]
set spine_high [dict create]
set lowest 1e9
set highest -1e9
set labelled {}
dict for {key net} $tracks {
    lassign $key channel ty
    lassign [dict get $extent $key] x1 x2
    if {[rail $net]} {
        set x1 [expr {[dict get $spine_x $net] - 0.2}]
        set x2 [lindex $channel_x2 $channel]
    }
    if {$net eq "vss"} {
        set x1 [expr {$left_x - 0.2}]
        foreach shield $shield_x {via2_at $shield $ty}
    }
    rect metal3 $x1 [expr {$ty - $track_width / 2}] $x2 [expr {$ty + $track_width / 2}]
    if {[spined $net]} {
        via2_at [dict get $spine_x $net] $ty
        if {![dict exists $spine_low $net] || $ty < [dict get $spine_low $net]} {dict set spine_low $net $ty}
        if {![dict exists $spine_high $net] || $ty > [dict get $spine_high $net]} {dict set spine_high $net $ty}
        set lowest  [expr {min($lowest, $ty)}]
        set highest [expr {max($highest, $ty)}]
    } elseif {[lsearch $labelled $net] < 0} {
        box [grid [expr {$x1 + 0.1}]]um [grid [expr {$ty - 0.1}]]um \
            [grid [expr {$x1 + 0.3}]]um [grid [expr {$ty + 0.1}]]um
        label $net c metal3
        lappend labelled $net
    }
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

# ---------------------------------------------------------------------------
# Spines and their labels
# ---------------------------------------------------------------------------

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
