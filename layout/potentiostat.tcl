# ---------------------------------------------------------------------------
# potentiostat.tcl  drawn potentiostat from the kit's device generators
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] devices.tcl]
start_layout potentiostat

# ---------------------------------------------------------------------------
# Grid, widths and pitches (um)
# ---------------------------------------------------------------------------

set track_pitch      0.8
set track_width      0.4
set spine_pitch      0.6
set spine_width      0.3
set stub_width       0.2
set device_gap       0.8
set channel_gap      1.0
set isolated_margin  3.0

# ---------------------------------------------------------------------------
# Units
# ---------------------------------------------------------------------------

# Each unit: model w l gate left right ring, res w l segments top bottom
# ring, or gap width. Units of one schematic device share its nets and are
# merged by the extraction. Dummies have every terminal on their own rail.

# OTA_P pair, eight W 100 units a side, common-centroid
set pa {nfet_01v8_lvt 100 20 vpol x1 tail vss}
set pb {nfet_01v8_lvt 100 20 we o1 tail vss}
set pd {nfet_01v8_lvt 100 20 vss vss vss vss}

# vr buffer pair, four W 100 units a side, common-centroid
set qa {nfet_01v8_lvt 100 10 vq q1 tq vss}
set qb {nfet_01v8_lvt 100 10 vr v1 tq vss}
set qd {nfet_01v8_lvt 100 10 vss vss vss vss}

# bias sinks on the ibias diode, in W 80 units
set sb {nfet_01v8 80 20 ibias tail vss vss}
set st {nfet_01v8 80 20 ibias tq vss vss}

# OTA_P mirror load and vr buffer load, in W 80 units
set ld {pfet_01v8_lvt 20 20 vdd vdd vdd vdd}

# regulator pair: 27 units on WE and one on c
set ra {nfet_01v8_lvt 1.5 6 we ya ta vss}
set rc {nfet_01v8_lvt 1.5 6 c gc ta vss}
set rd {nfet_01v8_lvt 1.5 6 vss vss vss vss}

# replica units, one row a level of the four-deep ladder
proc replica_row {level} {
    set top    [expr {$level == 1 ? "rn1" : "rn$level"}]
    set bottom [expr {$level == 4 ? "vpol" : "rn[expr {$level + 1}]"}]
    return [lrepeat 12 [list nfet_01v8_lvt 4 20 vq $top $bottom vss]]
}

# ---------------------------------------------------------------------------
# Rows, top to bottom
# ---------------------------------------------------------------------------

set rows {}
lappend rows [list $ld \
                   {pfet_01v8_lvt 20 20 x x3 vdd vdd} \
                   {pfet_01v8_lvt 80 20 x x x3 vdd} \
                   {pfet_01v8_lvt 80 20 x out x4 vdd} \
                   {pfet_01v8_lvt 20 20 x x4 vdd vdd} \
                   $ld \
                   {pfet_01v8_lvt 80 20 xq xq3 vdd vdd} \
                   {pfet_01v8_lvt 80 20 xq xq xq3 vdd} \
                   {pfet_01v8_lvt 80 20 xq vr xv3 vdd} \
                   {pfet_01v8_lvt 80 20 xq xv3 vdd vdd} \
                   {pfet_01v8_lvt 8 20 pb dd sd vdd} \
                   {pfet_01v8_lvt 16 4 pc pb dd vdd} \
                   {pfet_01v8_lvt 16 4 pc vq dq vdd} \
                   {pfet_01v8_lvt 8 20 pb dq sq vdd} \
                   {pfet_01v8_lvt 1 20 ya ya vdd vdd} \
                   {pfet_01v8_lvt 1 20 ya gc vdd vdd}]
lappend rows [list $pd $pa $pb $pb $pa $pa $pb $pb $pa \
                   $pb $pa $pa $pb $pb $pa $pa $pb $pd \
                   {nfet_01v8_lvt 100 1 ibias pc nb vss}]
# Bias sinks, buffer pair, replica diodes, the buffer cascodes in their
# isolated wells, and the poly resistors. Each series pair of resistors in
# the schematic is one snaked device.
lappend rows [list $st $sb $st \
                   {nfet_01v8 40 20 ibias ibias vss vss} \
                   $sb $st \
                   {nfet_01v8_lvt 40 10 ibias nb ns vss} \
                   {nfet_01v8_lvt 50 4 vq x x1 vss} \
                   {nfet_01v8_lvt 50 4 vq out o1 vss} \
                   $qd $qa $qb $qb $qa $qb $qa $qa $qb $qd \
                   {nfet_01v8_lvt 80 5 vq vq rn1 vss} \
                   {nfet_01v8_lvt 80 5 vq vq rn1 vss} \
                   {nfet_01v8_lvt 80 5 vq vq rn1 vss} \
                   {gap 6} \
                   {nfet_01v8_lvt 100 1 vq xq q1 q1} \
                   {nfet_01v8_lvt 100 1 vq xq q1 q1} \
                   {gap 14} \
                   {nfet_01v8_lvt 100 1 vq vr v1 v1} \
                   {nfet_01v8_lvt 100 1 vq vr v1 v1} \
                   {gap 6} \
                   {res 0.35 36 1 out rg1 vss} \
                   {res 0.35 36 1 rg1 vr vss} \
                   {res 0.35 88.64 22 ns vss vss} \
                   {res 0.35 88.64 11 pb pc vss} \
                   {res 0.35 88.64 22 vdd sd vss} \
                   {res 0.35 88.64 22 vdd sq vss}]
foreach level {1 2 3 4} {lappend rows [replica_row $level]}

# The pass stack is one generated device of sixteen fingers whose inner
# contacts are taken out, so its inner nodes are bare shared diffusions.
lappend rows [list {nfet_01v8_lvt 4 20 gc isns c vss} \
                   {stack_01v8_lvt 4 20 out c we vss 16}]

# The single unit sits in the middle, and the 27th unit on WE at the right
# end, so that the two centroids are half a unit apart.
set regulator [list $rd]
for {set k 0} {$k < 13} {incr k} {lappend regulator $ra}
lappend regulator $rc
for {set k 0} {$k < 14} {incr k} {lappend regulator $ra}
lappend regulator $rd {nfet_01v8 0.8 20 ibias ta vss vss}
lappend rows $regulator

set pmos_rows {0}
set isolated_row 2

# ---------------------------------------------------------------------------
# Device generation
# ---------------------------------------------------------------------------

# The stack: one generator device of n fingers, whose inner diffusion
# contacts, their local interconnect and metal are erased and repainted as
# bare diffusion, and whose gate contacts are joined on metal1.
proc stack {model w l n} {
    global generated
    set key "stack $model $w $l $n"
    if {[dict exists $generated $key]} {
        return [dict get $generated $key]
    }
    set device [string map {stack nfet} $model]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device probe w $w l $l nf $n m 1 \
        guard 1 viagb 100 botc 0
    set def [instance list celldef probe]
    select cell probe
    delete
    set layers [cell_layers $def]
    set polycont [dict get $layers polycont]
    set diffcont [lsort -real -index 0 [dict get $layers ndiffc]]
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
    set gate    [lsort -real -index 0 $gate]
    set stripes [lsort -real -index 0 $stripes]
    set ring    [lindex [lsort -real -index 1 $ring] 0]

    set top [load_def $def]
    foreach c [lrange $diffcont 1 end-1] {
        lassign $c x1 y1 x2 y2
        box [grid [expr {$x1 - 0.08}]]um [grid [expr {$y1 - 0.2}]]um \
            [grid [expr {$x2 + 0.08}]]um [grid [expr {$y2 + 0.2}]]um
        erase ndiffc
        erase viali
        erase locali
        erase metal1
        box [grid [expr {$x1 - 0.06}]]um [grid [expr {$y1 - 0.06}]]um \
            [grid [expr {$x2 + 0.06}]]um [grid [expr {$y2 + 0.06}]]um
        paint ndiff
    }
    lassign [lindex $gate 0] gx1 gy1
    lassign [lindex $gate end] gx2 gy2 gx3 gy3
    rect metal1 $gx1 [expr {$gy1 - 0.03}] $gx3 [expr {$gy3 + 0.03}]
    save $def
    load $top

    set entry [dict create def $def extent [extent $layers] gate [centre [lindex $gate 0]] \
                   left [centre [lindex $stripes 0]] right [centre [lindex $stripes end]] \
                   ring [list [ring_x $layers] [lindex [centre $ring] 1]]]
    dict set generated $key $entry
    return $entry
}

proc load_def {def} {
    set top [cellname list self]
    save $top
    load $def
    return $top
}

# One resistor of n snaked segments with its own guard ring. The generator
# leaves a snake's two ends without metal, so they are given the contacts and
# metal1 of an unsnaked head when the resistor is placed.
proc resistor {w l n} {
    global generated
    set key "res $w $l $n"
    if {[dict exists $generated $key]} {
        return [dict get $generated $key]
    }
    set name [string map {. p} [format %.2f $w]]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_$name probe l $l nx $n \
        snake [expr {$n > 1}] guard 1 viagb 100
    set def [instance list celldef probe]
    select cell probe
    delete
    set layers [cell_layers $def]
    set ends [lsort -real -index 0 [dict get $layers xpolycontact]]
    set ring [lindex [lsort -real -index 1 [dict get $layers viali]] 0]
    set entry [dict create def $def extent [extent $layers] snake [expr {$n > 1}] \
                   ends [list [lindex $ends 0] [lindex $ends end]] \
                   ring [list [ring_x $layers] [lindex [centre $ring] 1]]]
    if {$n == 1} {
        set ends [lsort -real -index 1 [dict get $layers xpolycontact]]
        dict set entry ends [list [lindex $ends end] [lindex $ends 0]]
    }
    dict set generated $key $entry
    return $entry
}

proc generate {unit} {
    lassign $unit model w l
    switch -glob $model {
        res     {return [resistor $w $l [lindex $unit 3]]}
        stack_* {return [stack $model $w $l [lindex $unit 7]]}
        gap     {return [dict create extent [list 0 0 $w 0]]}
    }
    return [transistor $model $w $l]
}

set row_units {}
set row_top {}
set row_bottom {}
for {set r 0} {$r < [llength $rows]} {incr r} {
    set units {}
    set top -1e9; set bottom 1e9
    foreach unit [lindex $rows $r] {
        set entry [generate $unit]
        lassign [dict get $entry extent] x1 y1 x2 y2
        set top    [expr {max($top, $y2)}]
        set bottom [expr {min($bottom, $y1)}]
        lappend units $entry
    }
    if {$r == $isolated_row} {
        set top    [expr {$top + $isolated_margin}]
        set bottom [expr {$bottom - $isolated_margin}]
    }
    lappend row_units $units
    lappend row_top $top
    lappend row_bottom $bottom
}

# ---------------------------------------------------------------------------
# Capacitors, over the OTA_P pair
# ---------------------------------------------------------------------------

# Each array: net, columns and rows of 29 um units. The arrays sit on
# metal3 and metal4 over the pair row, which has no wiring above metal2.
set capacitors {{vr 2 3} {we 2 3} {out 1 3} {vq 1 3} {gc 1 3}}
set cap_row 1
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

# Channel r lies above row r. Gates and top ends rise to the channel above
# their row, and diffusions, rings, wells and bottom ends fall to the one
# below. The capacitors rise to the channel above their row.
proc unit_pins {unit} {
    lassign $unit model w l a b c d
    switch -glob $model {
        gap     {return {rise {} fall {}}}
        res     {return [list rise [list $b] fall [list $c $d]]}
        default {return [list rise [list $a] fall [list $b $c $d]]}
    }
}

set nrows [llength $rows]
set rising {}
set falling {}
for {set r 0} {$r <= $nrows} {incr r} {
    set up {}
    set down {}
    if {$r < $nrows} {
        foreach unit [lindex $rows $r] {
            lappend up {*}[dict get [unit_pins $unit] rise]
        }
    }
    if {$r > 0} {
        foreach unit [lindex $rows [expr {$r - 1}]] {
            lappend down {*}[dict get [unit_pins $unit] fall]
        }
        if {$r - 1 == $isolated_row} {lappend down vdd}
    }
    if {$r == $cap_row} {
        foreach cap $capacitors {lappend up [lindex $cap 0]}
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
set isolated_groups {}
for {set r 0} {$r < $nrows} {incr r} {
    set x 0.0
    set yr [lindex $row_y $r]
    set group {}
    foreach unit [lindex $rows $r] entry [lindex $row_units $r] {
        lassign $unit model w l a b c d
        lassign [dict get $entry extent] x1 y1 x2 y2
        if {$model eq "gap"} {
            if {[llength $group]} {lappend isolated_groups $group}
            set group {}
            set x [expr {$x + $w}]
            continue
        }
        set cx [expr {$x - $x1}]
        place [dict get $entry def] $cx $yr
        if {$r == $isolated_row && $d ne "vss"} {
            if {![llength $group]} {set group [list [expr {$cx + $x1}] [expr {$yr + $y1}] 0 0]}
            lset group 2 [expr {$cx + $x2}]
            lset group 3 [expr {$yr + $y2}]
        }
        if {$model eq "res"} {
            set list [list ring $d fall [expr {$r + 1}] via1g]
            foreach end [dict get $entry ends] net [list $b $c] side {rise fall} {
                lassign $end ex1 ey1 ex2 ey2
                set ex1 [expr {$cx + $ex1}]; set ex2 [expr {$cx + $ex2}]
                set ey1 [expr {$yr + $ey1}]; set ey2 [expr {$yr + $ey2}]
                if {[dict get $entry snake]} {
                    rect metal1 [expr {$ex1 + 0.05}] [expr {$ey1 + 0.025}] \
                                [expr {$ex2 - 0.05}] [expr {$ey2 - 0.025}]
                    rect viali  [expr {$ex1 + 0.08}] [expr {$ey1 + 0.085}] \
                                [expr {$ex2 - 0.08}] [expr {$ey2 - 0.085}]
                }
                lassign [centre [list $ex1 $ey1 $ex2 $ey2]] px py
                set channel [expr {$side eq "rise" ? $r : $r + 1}]
                lappend pins [list $net $px $py $channel $side via1]
            }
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
    if {[llength $group]} {lappend isolated_groups $group}
    lappend row_x2 [expr {$x - $device_gap}]
}

# n-well over the PMOS row
set r [lindex $pmos_rows 0]
rect nwell -0.2 [expr {[lindex $row_y $r] + [lindex $row_bottom $r]}] \
    [expr {[lindex $row_x2 $r] + 0.2}] [expr {[lindex $row_y $r] + [lindex $row_top $r]}]

# Isolated p-wells of the buffer cascodes, each in its own deep n-well with
# its ring on vdd, because each well is tied to its own device's source.
foreach group $isolated_groups {
    lassign $group gx1 gy1 gx2 gy2
    set dx1 [expr {$gx1 - 1.5}]
    set dx2 [expr {$gx2 + 1.5}]
    set dy1 [expr {$gy1 - 1.5}]
    set dy2 [expr {$gy2 + 1.5}]
    box [grid $dx1]um [grid $dy1]um [grid $dx2]um [grid $dy2]um
    sky130::deep_nwell_draw
    set ring_y [expr {$dy1 - 0.03}]
    set ring_x [expr {$dx1 + 1.0}]
    mcon_at $ring_x $ring_y
    lappend pins [list vdd $ring_x $ring_y [expr {$isolated_row + 1}] fall via1]
}

# Capacitor arrays: each array's bottom plates on one metal3 sheet with a
# stub down to vss from a strip below the plates, clear of the MIM, and its top plates joined on metal4 columns and a strap
# above it, with a stub up to its net. Every stub keeps 4 um from the centre
# of a pair unit, where the unit's gate rises, and from its diffusions.
set yr [lindex $row_y $cap_row]
set unit_x {}
set x 0.0
foreach entry [lindex $row_units $cap_row] {
    lassign [dict get $entry extent] x1 y1 x2 y2
    lappend unit_x [expr {$x + ($x2 - $x1) / 2.0}]
    set x [expr {$x + ($x2 - $x1) + $device_gap}]
}
proc clear_x {x} {
    global unit_x
    foreach ux $unit_x {
        if {abs($x - $ux) < 4.0 || (abs($x - $ux) > 9.0 && abs($x - $ux) < 12.0)} {
            return [clear_x [expr {$x + 0.5}]]
        }
    }
    return $x
}

set x 4.0
foreach cap $capacitors entry $cap_defs {
    lassign $cap net nx ny
    lassign [dict get $entry extent] x1 y1 x2 y2
    set pin_x [clear_x $x]
    set cx [expr {$pin_x + 2.0 - $x1}]
    set cy [expr {$yr - 1.0}]
    place [dict get $entry def] $cx $cy
    rect metal3 [expr {$cx + $x1}] [expr {$cy + $y1 - 1.5}] [expr {$cx + $x2}] [expr {$cy + $y2}]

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
    rect metal4 [expr {$pin_x - 0.3}] [expr {$strap_y - 0.4}] \
                [expr {[lindex $columns end] + 1.0}] [expr {$strap_y + 0.4}]
    via3_at $pin_x $strap_y
    lappend pins [list $net $pin_x $strap_y $cap_row rise via2]

    set vss_x [clear_x [expr {$cx + $x1 + 1.0}]]
    set vss_y [expr {$cy + $y1 - 0.75}]
    lappend pins [list vss $vss_x $vss_y [expr {$cap_row + 1}] fall via2]
    set x [expr {$cx + $x2 + 3.0}]
}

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
# Spines on metal2 left of the rows, one a net, and the labels
# ---------------------------------------------------------------------------

# A net on one track needs no spine unless it is a port or a net that the
# benches probe.
set ports {vpol we isns ibias vdd vss}
set probed {out vr vq c gc}
set tracks [dict create]
dict for {key value} $track_end {dict incr tracks [lindex $value 0]}
set nets {}
dict for {net count} $tracks {
    if {$count > 1 || [lsearch [concat $ports $probed] $net] >= 0} {lappend nets $net}
}
set nets [lsort $nets]
set spine_x [dict create]
set x [expr {-2.0 - $isolated_margin}]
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

finish_layout potentiostat
