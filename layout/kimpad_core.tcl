# ------------------------------------------------------------------------------
# kimpad_core.tcl  --  Magic layout of the gm-stage and CCO core
# ------------------------------------------------------------------------------

# ---------------------------------------------------------------- device sizes
# Schematic width, length and finger count of one instance, in um. Each
# drawn finger takes w/ng unless the device is split into narrower pieces
# below. The fold (xp1, xp2) and the NMOS and PMOS bias copies (xnbn, xpbn)
# are instances repeated in the schematic, eight and two of them.
#           w      l      ng
array set size {
    xnb   { 24     0.5    6  }
    xt    { 240    0.5    60 }
    xm    { 64     0.35   16 }
    xp    { 2.4    0.13   1  }
    xpib  { 8      2      2  }
    xpsk  { 4      2      1  }
    xnsk  { 2      2      1  }
    xnref { 2.4    2      1  }
    xpctl { 1      0.13   1  }
    xpbn  { 2      0.13   1  }
    xnbn  { 2      0.13   1  }
    xps   { 2.4    0.13   1  }
    xpi   { 0.6    0.13   1  }
    xni   { 0.3    0.13   1  }
    xns   { 2.4    0.13   1  }
}

# Degeneration rppd, drawn as parallel segments
#           w      l      segments
set rs      { 1.3    0.5    2  }

# Ring stages from left to right, folded so that every tap spans two places
set ring_order {1 5 2 4 3}

# ---------------------------------------------------------------- rules
set unit_gap    0.8
set ring_gap    0.4
set track_pitch 0.6
set track_width 0.2
set stub_width  0.2
set tap_height  1.0
set row_gap     0.8
set well_margin 0.6

set out_dir build/layout
file mkdir $out_dir

# ---------------------------------------------------------------- helpers
proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc paint_box {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc via_at {layer x y} {
    paint_box $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# One generated cell for each distinct device and orientation
array set cell_cache {}
proc device_cell {model w l nf orient} {
    global cell_cache
    set key "$model $w $l $nf $orient"
    if {![info exists cell_cache($key)]} {
        if {$model eq "rppd"} {
            set cell_cache($key) [magic::gencell_makecell sg13g2::rppd \
                w $w l $l bar 0 guard 0 doports 0]
        } else {
            # S/D stripes stay on Metal1 and reach Metal2 beside the device.
            # Full Metal2 stripes doubled the drain to source coupling, 10 fF
            # on ictrl alone.
            set top [expr {$orient eq "up" ? 1 : 0}]
            set cell_cache($key) [magic::gencell_makecell sg13g2::$model \
                w $w l $l nf $nf guard 0 topc $top botc [expr {1 - $top}] \
                doports 0 viasrc 0 viadrn 0]
        }
    }
    return $cell_cache($key)
}

# A unit is one generated device with its drain, gate and source nets.
proc unit {name drain gate source fingers {pieces 1}} {
    global size
    lassign $size($name) w l ng
    set model [expr {[string match xp* $name] ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
    set finger [snap [expr {double($w) / $ng / $pieces}]]
    return [list mos $model $finger $l $fingers $drain $gate $source $name]
}

proc resistor {top bottom} {
    global rs
    lassign $rs w l segments
    return [list res rppd [snap [expr {double($w) / $segments}]] $l 1 $top {} $bottom xrs]
}

proc unit_width {entry} {
    lassign $entry kind model w l nf
    if {$kind eq "res"} {return 0.86}
    return [expr {$nf * ($l + 0.38) + 0.3}]
}

proc unit_height {entry} {
    lassign $entry kind model w
    if {$kind eq "res"} {return 1.72}
    return $w
}

proc group_width {units} {
    global unit_gap
    set width 0.0
    foreach entry $units {
        set width [expr {$width + [unit_width $entry] + $unit_gap}]
    }
    return [expr {$width - $unit_gap}]
}

# ---------------------------------------------------------------- rows
# A row is its well type, its orientation, its start (0 centres it on the
# axis), its units from left to right, and the tracks of its S/D band and its
# gate band, the first entry nearest the devices. Nets on one track must not
# overlap along it, and {} leaves a track empty. An "up" row has its S/D band
# below and its gate band above. A "down" row shares the gate band of the row
# below and has its S/D band above. {at X gap align} moves the next unit to X
# and sets the gap and the alignment of the units after it.

# Tails and their diode in two rows, common centroid about the diode
set t1 [unit xt  s1    ib_gm vss 15]
set t2 [unit xt  s2    ib_gm vss 15]
set tb [unit xnb ib_gm ib_gm vss 3]
set row_tails_a [list n up 0 [list $t1 $t2 $tb $t2 $t1] \
    {{s1} {s2} {ib_gm} {vss}} \
    {{ib_gm}}]
set row_tails_b [list n up 0 [list $t2 $t1 $tb $t1 $t2] \
    {{s1} {s2} {ib_gm} {vss}} \
    {{ib_gm}}]

# Input pair ABBA with dummies, degeneration segments at both ends, and the
# NMOS sink mirror of the CCO, which shares the pair's ictrl track
set pa [unit xm d1    inn s1  8]
set pb [unit xm ictrl inp s2  8]
set pd [unit xm vss   vss vss 1]
set rseg [resistor s1 s2]
set row_pair [list n up 0 [list $rseg $pd $pa $pb $pb $pa $pd $rseg \
        [unit xnref ictrl sink vss 1] [unit xnsk sink sink vss 1]] \
    {{ictrl} {sink} {d1} {s1} {s2} {vss}} \
    {{inn} {inp} {s1} {sink} {vss}}]

# Fold mirror, one instance a unit, ABBA four times with dummies
set fa [unit xp d1    d1  vdd 1]
set fb [unit xp ictrl d1  vdd 1]
set fd [unit xp vdd   vdd vdd 1]
set fold [list $fd]
for {set quad 0} {$quad < 4} {incr quad} {lappend fold $fa $fb $fb $fa}
lappend fold $fd
set row_fold [list p up 0 $fold \
    {{ictrl} {vdd} {d1}} \
    {{d1} {vdd}}]

# CCO reference and control mirror, then the ring. The ring taps carry most
# of the CCO's load, so they reach their column through a via stack on the
# drains with no S/D track, and the PMOS half is aligned to the gate band.
set direct_nets {out tap1 tap2 tap3 tap4}
set stage_nets {{out tap1} {tap1 tap2} {tap2 tap3} {tap3 tap4} {tap4 out}}
set reference_p [list \
    [unit xpib ib_cco ib_cco vdd 2] [unit xpsk sink ib_cco vdd 1] \
    [unit xpbn vbn ictrl vdd 1] [unit xpctl ictrl ictrl vdd 1] \
    [unit xpbn vbn ictrl vdd 1]]
set reference_n [list [unit xnbn vbn vbn vss 1] [unit xnbn vbn vbn vss 1]]
set ring_p {}
set ring_n {}
foreach stage $ring_order {
    lassign [lindex $stage_nets [expr {$stage - 1}]] in out
    lappend ring_p [unit xps vdd ictrl top$stage 1] [unit xpi top$stage $in $out 1]
    lappend ring_n [unit xns vss vbn bot$stage 1] [unit xni bot$stage $in $out 1]
}

# xpctl sits on the axis, so ictrl drops straight from the pair and the fold.
set reference_p_x [expr {-[group_width [lrange $reference_p 0 2]] - $unit_gap \
    - [unit_width [lindex $reference_p 3]] / 2.0}]
set ring_x [expr {$reference_p_x + [group_width $reference_p] + 2 * $unit_gap}]
set reference_n_x [expr {$ring_x - $unit_gap - [group_width $reference_n]}]

set row_cco_p [list p up $reference_p_x [concat $reference_p [list [list at $ring_x $ring_gap top]] $ring_p] \
    {{vbn} {ictrl top1 top2 top3 top4 top5} {sink} {ib_cco} {vdd}} \
    {{ictrl} {} {ib_cco tap1} {} {tap2 out} {} {tap3} {} {tap4} {} {vbn}}]

set row_cco_n [list n down $reference_n_x [concat $reference_n [list [list at $ring_x $ring_gap bottom]] $ring_n] \
    {{vbn bot1 bot2 bot3 bot4 bot5} {vss}} \
    {}]

set rows [list $row_tails_a $row_tails_b $row_pair $row_fold $row_cco_p $row_cco_n]

# ---------------------------------------------------------------- place rows
# Each connection is {net band x y kind}, where y is the point of the
# device's own metal that a stub starts from.
cellname rename (UNNAMED) kimpad_core
load kimpad_core

set connections {}
set tracks {}
set taps {}
set well_rows {}
set stage_x {}
set y0 0.0
set gate_band ""

foreach row $rows {
    lassign $row well orient start units sd_nets gate_nets
    set row_index [llength $taps]
    set tallest 0.0
    foreach entry $units {
        if {[lindex $entry 0] eq "at"} continue
        set tallest [expr {max($tallest, [unit_height $entry])}]
    }
    set sd_band "sd$row_index"
    set sd_count [llength $sd_nets]

    if {$orient eq "up"} {
        set tap_lo $y0
        set lowest [expr {$tap_lo + $tap_height + 0.45}]
        set body [expr {$lowest + ($sd_count - 1) * $track_pitch + 0.6}]
        set index 0
        foreach nets $sd_nets {
            foreach net $nets {dict set tracks $sd_band $net [expr {$body - 0.6 - $index * $track_pitch}]}
            incr index
        }
        set gate_band "gate$row_index"
        set first [expr {$body + $tallest + 0.365 + 0.35}]
        set index 0
        foreach nets $gate_nets {
            foreach net $nets {dict set tracks $gate_band $net [expr {$first + $index * $track_pitch}]}
            incr index
        }
        set row_top [expr {$first + ([llength $gate_nets] - 1) * $track_pitch + 0.15}]
        set tap_center [expr {$tap_lo + $tap_height / 2.0}]
        set body_top [expr {$body + $tallest}]
    } else {
        set body [expr {$band_top + 0.365 + 0.35}]
        set first [expr {$body + $tallest + 0.6}]
        set index 0
        foreach nets $sd_nets {
            foreach net $nets {dict set tracks $sd_band $net [expr {$first + $index * $track_pitch}]}
            incr index
        }
        set tap_lo [expr {$first + ($sd_count - 1) * $track_pitch + 0.45}]
        set row_top [expr {$tap_lo + $tap_height}]
        set tap_center [expr {$tap_lo + $tap_height / 2.0}]
        set body_top [expr {$body + $tallest}]
    }
    set band_top [expr {$row_top - 0.15}]

    # Devices, placed from the row's start or centred on the axis
    if {$start == 0} {
        set x [expr {-[group_width [lsearch -all -inline -not -index 0 $units at]] / 2.0}]
    } else {
        set x $start
    }
    set row_lo $x
    set gap $unit_gap
    set align bottom
    foreach entry $units {
        if {[lindex $entry 0] eq "at"} {
            lassign $entry - x gap align
            continue
        }
        lassign $entry kind model w l nf drain gate source name
        set uw [unit_width $entry]
        set cx [snap [expr {$x + $uw / 2.0}]]
        set cell [device_cell $model $w $l $nf $orient]
        box 0 0 0 0
        if {$kind eq "res"} {
            set cy [snap [expr {$body + 0.86}]]
            getcell $cell child 0 0 parent ${cx}um ${cy}um
            lappend connections [list $source $sd_band $cx [expr {$cy - 0.5}] sd]
            lappend connections [list $drain $gate_band $cx [expr {$cy + 0.5}] gate]
            set x [expr {$x + $uw + $gap}]
            continue
        }
        if {$orient eq "up"} {
            set base [expr {$align eq "top" ? $body + $tallest - $w : $body}]
            set cy [snap [expr {$base + $w / 2.0 + 0.095}]]
            set gate_y [expr {$base + $w + 0.1}]
            set side -1
            set edge $base
        } else {
            set cy [snap [expr {$body + $w / 2.0 - 0.095}]]
            set gate_y [expr {$body - 0.1}]
            set side 1
            set edge [expr {$body + $w}]
        }
        getcell $cell child 0 0 parent ${cx}um ${cy}um
        if {$name eq "xpi"} {lappend stage_x [expr {$cx + ($l + 0.38) / 2.0}]}

        set pitch [expr {$l + 0.38}]
        for {set k 0} {$k <= $nf} {incr k} {
            set sx [expr {$cx + ($k - $nf / 2.0) * $pitch}]
            set net [expr {$k % 2 == 0 ? $drain : $source}]
            set y1 [expr {$edge - $side * 0.1}]
            set y2 [expr {$edge + $side * 0.45}]
            paint_box metal1 [expr {$sx - 0.13}] [expr {min($y1, $y2)}] \
                [expr {$sx + 0.13}] [expr {max($y1, $y2)}]
            set via_y [expr {$edge + $side * 0.3}]
            via_at via1 $sx $via_y
            if {[lsearch -exact $direct_nets $net] >= 0} {
                foreach {metal via} {metal2 via2 metal3 via3} {
                    paint_box $metal [expr {$sx - 0.2}] [expr {$via_y - 0.2}] \
                        [expr {$sx + 0.2}] [expr {$via_y + 0.2}]
                    via_at $via $sx $via_y
                }
                lappend connections [list $net {} $sx $via_y direct]
            } else {
                lappend connections [list $net $sd_band $sx [expr {$edge + $side * 0.15}] sd]
            }
        }
        for {set k 0} {$k < $nf} {incr k} {
            set gx [expr {$cx + ($k + 0.5 - $nf / 2.0) * $pitch}]
            lappend connections [list $gate $gate_band $gx $gate_y gate]
        }
        set x [expr {$x + $uw + $gap}]
    }
    set row_hi [expr {$x - $gap}]

    lappend taps [list $well $row_lo $row_hi $tap_lo $tap_center]
    if {$well eq "p"} {lappend well_rows [list $row_lo $row_hi $tap_lo $body_top]}
    set y0 [expr {$row_top + $row_gap}]
}

# ---------------------------------------------------------------- wells and taps
# One NWell spans both PMOS rows and ends in the shared gate band. Every row
# has a substrate or well tap along it, fed by its supply stripes.
set well_lo 1e9
set well_hi -1e9
set well_bottom 1e9
set well_top -1e9
foreach well $well_rows {
    lassign $well lo hi bottom top
    set well_lo [expr {min($well_lo, $lo)}]
    set well_hi [expr {max($well_hi, $hi)}]
    set well_bottom [expr {min($well_bottom, $bottom)}]
    set well_top [expr {max($well_top, $top)}]
}
paint_box nwell [expr {$well_lo - $well_margin}] [expr {$well_bottom - 0.3}] \
    [expr {$well_hi + $well_margin}] [expr {$well_top + $well_margin}]

foreach tap $taps {
    lassign $tap well lo hi bottom center
    set diff [expr {$well eq "p" ? "nsd" : "psd"}]
    set contact [expr {$well eq "p" ? "nsc" : "psc"}]
    set top [expr {$bottom + $tap_height}]
    paint_box $diff $lo $bottom $hi $top
    paint_box $contact [expr {$lo + 0.2}] [expr {$bottom + 0.2}] [expr {$hi - 0.2}] [expr {$top - 0.2}]
    paint_box metal1 $lo $bottom $hi $top
}

# ---------------------------------------------------------------- columns
# A Metal4 column joins the tracks of a net that lies in several bands. It
# stands at the mean of the net's S/D stripes, or for a ring tap on the
# via stacks of its drains.
set net_points {}
foreach connection $connections {
    dict lappend net_points [lindex $connection 0] $connection
}

proc net_bands {net} {
    global tracks
    set bands {}
    dict for {band band_tracks} $tracks {
        if {[dict exists $band_tracks $net]} {lappend bands $band}
    }
    return $bands
}

set columns {}
proc column_free {x lo hi} {
    global columns track_pitch
    foreach column $columns {
        lassign $column cx clo chi
        if {abs($cx - $x) < $track_pitch - 0.001 && $lo < $chi + 0.3 && $hi > $clo - 0.3} {
            return 0
        }
    }
    return 1
}

set column_x {}
dict for {net points} $net_points {
    set ys {}
    foreach band [net_bands $net] {lappend ys [dict get $tracks $band $net]}
    set stripes {}
    set direct {}
    foreach point $points {
        lassign $point - - px py kind
        if {$kind eq "sd"} {lappend stripes $px}
        if {$kind eq "direct"} {lappend direct $px; lappend ys $py}
    }
    if {[llength $ys] < 2} continue
    set lo [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set hi [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    if {[llength $direct] > 0} {
        set x [snap [lindex $direct 0]]
    } else {
        set x [snap [expr {[tcl::mathop::+ {*}$stripes] / [llength $stripes]}]]
        set step 0
        while {![column_free $x $lo $hi]} {
            incr step
            set x [snap [expr {$x + ($step % 2 ? 1 : -1) * $step * $track_pitch}]]
        }
    }
    if {![column_free $x $lo $hi]} {error "column of $net is blocked"}
    lappend columns [list $x $lo $hi]
    dict set column_x $net $x
    paint_box metal4 [expr {$x - $track_width / 2.0}] $lo [expr {$x + $track_width / 2.0}] $hi
    foreach band [net_bands $net] {via_at via3 $x [dict get $tracks $band $net]}
}

# ---------------------------------------------------------------- stubs
set spans {}
foreach connection $connections {
    lassign $connection net band x y kind
    if {$kind eq "direct"} continue
    set ty [dict get $tracks $band $net]
    set lo [expr {min($y, $ty - 0.15)}]
    set hi [expr {max($y, $ty + 0.15)}]
    if {$kind eq "sd" && ($net eq "vss" || $net eq "vdd")} {
        set row [string range $band 2 end]
        set tap_center [lindex $taps $row 4]
        set lo [expr {min($lo, $tap_center - 0.15)}]
        set hi [expr {max($hi, $tap_center + 0.15)}]
        via_at via1 $x $tap_center
    }
    # Metal2 area (M2.d)
    if {$hi - $lo < 0.75} {
        if {$ty < $y} {set lo [expr {$hi - 0.75}]} else {set hi [expr {$lo + 0.75}]}
    }
    paint_box metal2 [expr {$x - $stub_width / 2.0}] $lo [expr {$x + $stub_width / 2.0}] $hi
    via_at via2 $x $ty
    set key [list $band $net]
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] span_lo span_hi
        dict set spans $key [list [expr {min($span_lo, $x)}] [expr {max($span_hi, $x)}]]
    } else {
        dict set spans $key [list $x $x]
    }
}

# ---------------------------------------------------------------- tracks
# Every ring tap runs two stage places along the gate band, the two short
# hops included, so the five stages see the same wire.
set stage_pitch [expr {[lindex $stage_x 1] - [lindex $stage_x 0]}]
set reach {}
set place 0
foreach stage $ring_order {
    set out [lindex $stage_nets [expr {$stage - 1}] 1]
    set next [expr {$stage % 5 + 1}]
    set target [lsearch -exact $ring_order $next]
    set direction [expr {$target > $place ? 1 : -1}]
    dict set reach $out [expr {[lindex $stage_x $place] + $direction * 2 * $stage_pitch}]
    incr place
}

dict for {key span} $spans {
    lassign $key band net
    lassign $span lo hi
    if {[dict exists $column_x $net]} {
        set lo [expr {min($lo, [dict get $column_x $net])}]
        set hi [expr {max($hi, [dict get $column_x $net])}]
    }
    if {[dict exists $reach $net] && [string match gate* $band]} {
        set lo [expr {min($lo, [dict get $reach $net])}]
        set hi [expr {max($hi, [dict get $reach $net])}]
    }
    dict set spans $key [list $lo $hi]
}

dict for {key span} $spans {
    lassign $key band net
    lassign $span lo hi
    set y [dict get $tracks $band $net]
    dict for {other other_span} $spans {
        lassign $other other_band other_net
        if {$other_band ne $band || $other_net eq $net} continue
        if {abs([dict get $tracks $band $other_net] - $y) > 0.001} continue
        lassign $other_span other_lo other_hi
        if {$lo < $other_hi + 1.01 && $hi > $other_lo - 1.01} {
            error "tracks of $net and $other_net overlap in band $band"
        }
    }
    paint_box metal3 [expr {$lo - 0.4}] [expr {$y - $track_width / 2.0}] \
        [expr {$hi + 0.4}] [expr {$y + $track_width / 2.0}]
}

# ---------------------------------------------------------------- ports
# Each port is labelled on its column, or else on its first track.
foreach port {vdd vss inp inn out ib_gm ib_cco} {
    set band [lindex [net_bands $port] 0]
    set y [dict get $tracks $band $port]
    if {[dict exists $column_x $port]} {
        set x [dict get $column_x $port]
        set layer metal4
    } else {
        set x [lindex [dict get $spans [list $band $port]] 0]
        set layer metal3
    }
    box [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $port c $layer
    port make
}

# ---------------------------------------------------------------- write
select top cell
puts "kimpad_core: bounding box [box values] um"
gds write $out_dir/kimpad_core.gds
quit -noprompt
