# ---------------------------------------------------------------------------
# reference.tcl  drawn reference from the kit's device generators
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] devices.tcl]
start_layout reference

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
# Mirror array
# ---------------------------------------------------------------------------

# Input diode (D), output stack (R) and pedestal stack (P) share one array of
# identical units, each centred on the middle unit, with dummies (X) at the
# ends of the rows. The stacks run through the array row by row, turning at
# each end, so that most links stay in one channel.
set pattern {
    {X P R D P R P R X}
    {X D P R P D R P X}
    {X R P D R P R P X}
    {X D R P R P R D X}
    {X P R P R D P R X}
    {X P R D P R P D X}
    {X R P R P D R P X}
}

set length [dict create R 0 P 0]
foreach letters $pattern {
    foreach letter $letters {
        if {[dict exists $length $letter]} {dict incr length $letter}
    }
}

proc stack_unit {prefix index last top} {
    set source [expr {$index == 0 ? "vdd" : "$prefix$index"}]
    set drain  [expr {$index == $last ? $top : "$prefix[expr {$index + 1}]"}]
    return [list pfet_01v8 2 16 pg $source $drain vdd]
}

set unit_dummy {pfet_01v8 2 16 vdd vdd vdd vdd}
set next [dict create R 0 P 0]
set array_rows {}
for {set r 0} {$r < [llength $pattern]} {incr r} {
    set letters [lindex $pattern $r]
    set order [expr {$r % 2 ? [lreverse $letters] : $letters}]
    set units {}
    foreach letter $order {
        switch $letter {
            X {lappend units $unit_dummy}
            D {lappend units {pfet_01v8 2 16 pg vdd ain vdd}}
            R {
                lappend units [stack_unit r [dict get $next R] [expr {[dict get $length R] - 1}] aref]
                dict incr next R
            }
            P {
                lappend units [stack_unit p [dict get $next P] [expr {[dict get $length P] - 1}] aped]
                dict incr next P
            }
        }
    }
    if {$r % 2} {set units [lreverse $units]}
    lappend array_rows $units
}

# ---------------------------------------------------------------------------
# Rows, top to bottom
# ---------------------------------------------------------------------------

# Each unit: model w l gate left right ring, or res w l top bottom ring.
# Units of one schematic device share its nets and are merged by the
# extraction; dummies have every terminal on their own rail.
set long_dummy  {pfet_01v8 1 20 vdd vdd vdd vdd}
set short_dummy {pfet_01v8 1 0.5 vdd vdd vdd vdd}
set ci  {pfet_01v8 1 0.5 ibias ain pg vdd}
set cp  {pfet_01v8 1 0.5 ibias apot ib_pot vdd}
set cn  {pfet_01v8 1 0.5 ibias aint ib_int vdd}
set cc  {pfet_01v8 1 0.5 ibias acmp ib_cmp vdd}
set bp  {pfet_01v8 2 16 pg vdd apot vdd}
set bn  {pfet_01v8 2 8 pg vdd aint vdd}
set bc  {pfet_01v8 2 8 pg vdd acmp vdd}
set bd  {pfet_01v8 2 8 vdd vdd vdd vdd}
set nd  {nfet_01v8 1 10 vss vss vss vss}
set nn  {nfet_01v8 1 10 nd vss nd vss}
proc pedestal_unit {index} {
    set drain  [expr {$index == 0 ? "we" : "n$index"}]
    set source [expr {$index == 11 ? "vss" : "n[expr {$index + 1}]"}]
    return [list nfet_01v8 1 10 nd $source $drain vss]
}

set rows [list [list $long_dummy \
                     {pfet_01v8 1 20 ibias aref iref vdd} \
                     {pfet_01v8 1 20 ibias aped nd vdd} \
                     $long_dummy $short_dummy $ci $ci $cp $cp $cn $cn $cc $cc $short_dummy]]
set rows [concat $rows $array_rows]
lappend rows [list $unit_dummy $bp $bp $bp $bp $bp $bd $bn $bn $bn $bn $bn $bd]
lappend rows [list $unit_dummy $bp $bp $bp $bp $bp $bd $bc $bc $bc $bc $bc $bd]
set pedestal_top [list $nd $nn $nn $nn]
set pedestal_bottom [list $nd $nn $nn]
for {set k 0} {$k < 6} {incr k} {lappend pedestal_top [pedestal_unit $k]}
for {set k 6} {$k < 12} {incr k} {lappend pedestal_bottom [pedestal_unit $k]}
lappend pedestal_top $nd
lappend pedestal_bottom $nd
lappend rows $pedestal_top $pedestal_bottom
set pmos_rows {0 1 2 3 4 5 6 7 8 9}

# Divider: the vcm string (a) and the dump string (b) alternate unit by
# unit, so that the taps track along the row. Each string runs up one unit
# and down the next. vth is tapped after unit 5 and vcm after unit 8 of a,
# dump after unit 8 of b.
set taps {a5 vth a8 vcm b8 dump}
proc divider_node {string k} {
    global taps
    if {$k == 0} {return vss}
    if {$k == 17} {return vdd}
    if {[dict exists $taps $string$k]} {return [dict get $taps $string$k]}
    return d$string$k
}

set divider {{res 1.41 180 vss vss vss}}
for {set k 1} {$k <= 17} {incr k} {
    foreach string {a b} {
        set low  [divider_node $string [expr {$k - 1}]]
        set high [divider_node $string $k]
        if {$k % 2} {
            lappend divider [list res 1.41 180 $high $low vss]
        } else {
            lappend divider [list res 1.41 180 $low $high vss]
        }
    }
}
lappend divider {res 1.41 180 vss vss vss}
lappend divider {res 0.35 41 rb1 pg vss} {res 0.35 41 rb1 rb2 vss} {res 0.35 41 ibias rb2 vss}
lappend rows $divider

# ---------------------------------------------------------------------------
# Device generation
# ---------------------------------------------------------------------------

# One resistor with its own guard ring. Returns the cell, its extent and
# its two ends and ring contact, relative to the device centre.
proc resistor {w l} {
    global generated
    set key "res $w $l"
    if {[dict exists $generated $key]} {
        return [dict get $generated $key]
    }
    set name [string map {. p} [format %.2f $w]]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_$name probe l $l nx 1 \
        guard 1 viagb 100
    set def [instance list celldef probe]
    select cell probe
    delete
    set layers [cell_layers $def]
    set ends [lsort -real -index 1 [dict get $layers xpolycontact]]
    set ring [lindex [lsort -real -index 1 [dict get $layers viali]] 0]
    set entry [dict create def $def extent [extent $layers] \
                   bottom [centre [lindex $ends 0]] top [centre [lindex $ends end]] \
                   ring [list [ring_x $layers] [lindex [centre $ring] 1]]]
    dict set generated $key $entry
    return $entry
}

proc generate {unit} {
    lassign $unit model w l
    if {$model eq "res"} {
        return [resistor $w $l]
    }
    return [transistor $model $w $l]
}

set row_units {}
set row_top {}
set row_bottom {}
foreach row $rows {
    set units {}
    set top -1e9; set bottom 1e9
    foreach unit $row {
        set entry [generate $unit]
        lassign [dict get $entry extent] x1 y1 x2 y2
        set top    [expr {max($top, $y2)}]
        set bottom [expr {min($bottom, $y1)}]
        lappend units $entry
    }
    lappend row_units $units
    lappend row_top $top
    lappend row_bottom $bottom
}

# ---------------------------------------------------------------------------
# Decoupling capacitors, right of the divider
# ---------------------------------------------------------------------------

# Each array: net, columns and rows of 29 um units, and its column beside
# the divider, top to bottom
set capacitors {{vcm 1 3 0} {vth 1 3 0} {dump 2 6 1}}
set cap_defs {}
foreach cap $capacitors {
    lassign $cap net nx ny
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 probe w 29 l 29 \
        nx $nx ny $ny bconnect 0 tconnect 0
    set def [instance list celldef probe]
    select cell probe
    delete
    set layers [cell_layers $def]
    lappend cap_defs [dict create def $def extent [extent $layers] \
                          plates [dict get $layers mimcapcontact]]
}

# ---------------------------------------------------------------------------
# Channels and tracks
# ---------------------------------------------------------------------------

# Channel r lies above row r. Pins of row r - 1 fall to its upper tracks,
# pins of row r rise to its lower tracks: gates and top ends rise,
# diffusions, rings and bottom ends fall. The capacitors rise.
set nrows [llength $rows]
set rising {}
set falling {}
for {set r 0} {$r <= $nrows} {incr r} {
    set up {}
    set down {}
    if {$r < $nrows} {
        foreach unit [lindex $rows $r] {
            lappend up [lindex $unit 3]
        }
        if {$r == $nrows - 1} {
            foreach cap $capacitors {lappend up [lindex $cap 0] vss}
        }
    }
    if {$r > 0} {
        foreach unit [lindex $rows [expr {$r - 1}]] {
            lassign $unit model w l a b c d
            if {$model eq "res"} {lappend down $b $c} else {lappend down $b $c $d}
        }
    }
    lappend rising [lsort -unique $up]
    lappend falling [lsort -unique $down]
}

set y 0.0
set row_y {}
set rise_track {}
set fall_track {}
for {set r 0} {$r <= $nrows} {incr r} {
    set y [expr {$y - $channel_gap}]
    set downs [dict create]
    set ups [dict create]
    foreach net [lindex $falling $r] {
        dict set downs $net $y
        set y [expr {$y - $track_pitch}]
    }
    foreach net [lindex $rising $r] {
        dict set ups $net $y
        set y [expr {$y - $track_pitch}]
    }
    lappend fall_track $downs
    lappend rise_track $ups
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

# pin: net x y channel side via
set pins {}
set row_x2 {}
for {set r 0} {$r < $nrows} {incr r} {
    set x 0.0
    set yr [lindex $row_y $r]
    foreach unit [lindex $rows $r] entry [lindex $row_units $r] {
        lassign $unit model w l a b c d
        lassign [dict get $entry extent] x1 y1 x2 y2
        set cx [expr {$x - $x1}]
        place [dict get $entry def] $cx $yr
        if {$model eq "res"} {
            set list [list top $a rise $r via1 bottom $b fall [expr {$r + 1}] via1 \
                           ring $c fall [expr {$r + 1}] via1g]
        } else {
            set list [list gate $a rise $r via1g left $b fall [expr {$r + 1}] via1 \
                           right $c fall [expr {$r + 1}] via1 ring $d fall [expr {$r + 1}] via1g]
        }
        foreach {name net side channel via} $list {
            lassign [dict get $entry $name] px py
            lappend pins [list $net [expr {$cx + $px}] [expr {$yr + $py}] $channel $side $via]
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

# Capacitor arrays: each column's bottom plates on one metal3 sheet, joined
# to vss by a bar below, and each array's top plates joined on metal4
# columns and a strap above it. The straps' vias step left so that their
# stubs pass each other.
set r [expr {$nrows - 1}]
set x0 [expr {[lindex $row_x2 $r] + 7.0}]
set cap_top [expr {[lindex $row_y $r] + [lindex $row_top $r] - 1.0}]
set bar_y 1e9
set sheets {}
set x $x0
foreach column {0 1} {
    set y $cap_top
    set step 1.0
    set sheet_x1 1e9; set sheet_x2 -1e9
    foreach cap $capacitors entry $cap_defs {
        lassign $cap net nx ny col
        if {$col != $column} {continue}
        lassign [dict get $entry extent] x1 y1 x2 y2
        set cx [expr {$x - $x1 + 1.0}]
        set cy [expr {$y - 3.0 - $y2}]
        place [dict get $entry def] $cx $cy
        set sheet_x1 [expr {min($sheet_x1, $cx + $x1 - 1.0)}]
        set sheet_x2 [expr {max($sheet_x2, $cx + $x2 + 1.0)}]

        set strap_y [expr {$cy + $y2 + 1.5}]
        set columns {}
        foreach plate [dict get $entry plates] {
            lappend columns [format %.3f [expr {$cx + [lindex [centre $plate] 0]}]]
        }
        set columns [lsort -unique -real $columns]
        foreach px $columns {
            set low 1e9
            foreach plate [dict get $entry plates] {
                lassign [centre $plate] qx qy
                if {abs($cx + $qx - $px) < 0.1} {set low [expr {min($low, $cy + $qy)}]}
            }
            rect metal4 [expr {$px - 1.0}] $low [expr {$px + 1.0}] [expr {$strap_y + 0.4}]
        }
        set pin_x [expr {$cx + $x1 - 1.0 - $step}]
        rect metal4 [expr {$pin_x - 0.3}] [expr {$strap_y - 0.4}] \
                    [expr {[lindex $columns end] + 1.0}] [expr {$strap_y + 0.4}]
        via3_at $pin_x $strap_y
        lappend pins [list $net $pin_x $strap_y $r rise via2]
        set step [expr {$step + 0.8}]
        set y [expr {$cy + $y1}]
    }
    lappend sheets [list $sheet_x1 $sheet_x2]
    set bar_y [expr {min($bar_y, $y - 1.0)}]
    set x [expr {$sheet_x2 + 5.0}]
}
foreach sheet $sheets {
    rect metal3 [lindex $sheet 0] $bar_y [lindex $sheet 1] [expr {$cap_top - 3.0}]
}
set bar_x1 [expr {$x0 - 4.0}]
rect metal3 $bar_x1 [expr {$bar_y - 2.0}] [expr {$x - 5.0}] $bar_y
lappend pins [list vss [expr {$bar_x1 + 0.5}] [expr {$bar_y - 1.0}] $r rise via2]

# ---------------------------------------------------------------------------
# Stubs on metal2 from each pin to its track on metal3
# ---------------------------------------------------------------------------

set track_end [dict create]
foreach pin $pins {
    lassign $pin net px py channel side via
    if {$side eq "rise"} {
        set ty [dict get [lindex $rise_track $channel] $net]
    } else {
        set ty [dict get [lindex $fall_track $channel] $net]
    }
    switch $via {
        via1  {via1_at $px $py}
        via1g {via1_gate_at $px $py}
        via2  {via2_at $px $py}
    }
    rect metal2 [expr {$px - $stub_width / 2}] [expr {min($py, $ty)}] \
                [expr {$px + $stub_width / 2}] [expr {max($py, $ty)}]
    via2_at $px $ty
    set key "$channel $ty"
    if {[dict exists $track_end $key]} {
        lassign [dict get $track_end $key] net low high
        dict set track_end $key [list $net [expr {min($low, $px)}] [expr {max($high, $px)}]]
    } else {
        dict set track_end $key [list $net $px $px]
    }
}

# ---------------------------------------------------------------------------
# Spines on metal2 left of the rows, one a net, and the port labels
# ---------------------------------------------------------------------------

# A net on one track, such as a link between neighbours in a stack, needs
# no spine unless it is a port.
set ports {ibias iref we vcm dump vth ib_pot ib_int ib_cmp vdd vss}
set tracks [dict create]
dict for {key value} $track_end {dict incr tracks [lindex $value 0]}
set nets {}
dict for {net count} $tracks {
    if {$count > 1 || [lsearch $ports $net] >= 0} {lappend nets $net}
}
set nets [lsort $nets]
set spine_x [dict create]
set x -2.0
foreach net [concat vss vdd [lsearch -all -inline -not -regexp $nets {^(vss|vdd)$}]] {
    dict set spine_x $net $x
    set x [expr {$x - $spine_pitch}]
}

set spine_low  [dict create]
set spine_high [dict create]
dict for {key value} $track_end {
    lassign $key channel ty
    lassign $value net low high
    if {![dict exists $spine_x $net]} {
        rect metal3 [expr {$low - 0.3}] [expr {$ty - $track_width / 2}] \
                    [expr {$high + 0.3}] [expr {$ty + $track_width / 2}]
        continue
    }
    set px $high
    set sx [dict get $spine_x $net]
    via2_at $sx $ty
    rect metal3 [expr {$sx - 0.2}] [expr {$ty - $track_width / 2}] \
                [expr {$px + 0.3}] [expr {$ty + $track_width / 2}]
    if {![dict exists $spine_low $net] || $ty < [dict get $spine_low $net]} {dict set spine_low $net $ty}
    if {![dict exists $spine_high $net] || $ty > [dict get $spine_high $net]} {dict set spine_high $net $ty}
}

foreach net $nets {
    set sx [dict get $spine_x $net]
    set low  [expr {[dict get $spine_low $net] - 0.5}]
    set high [expr {[dict get $spine_high $net] + 1.5}]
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

finish_layout reference
