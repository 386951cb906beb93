load mirror_core

# Every coordinate is in um, rounded to the 5 nm grid before it reaches Magic.
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc at {x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
}

proc rect {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}

proc via1 {x y} {
    at [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

proc via2 {x y} {
    at [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

proc via12 {x y} {
    via1 $x $y
    via2 $x $y
}

# Wires: horizontal and vertical runs of a given width
proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Tap ring on the centre lines of a box, with mcon and metal1 along every side.
proc ring {kind x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    switch $kind {
        n  { sky130::nwell_draw }
        mv { sky130::mvnwell_draw }
        p  { sky130::subconn_guard_draw }
    }
    foreach side [list [list $x1 $y1 $x2 $y1] [list $x1 $y2 $x2 $y2]] {
        lassign $side a b c d
        at [expr {$a + 0.4}] [expr {$b - 0.085}] [expr {$c - 0.4}] [expr {$d + 0.085}]
        sky130::mcon_draw
    }
    foreach side [list [list $x1 $y1 $x1 $y2] [list $x2 $y1 $x2 $y2]] {
        lassign $side a b c d
        at [expr {$a - 0.085}] [expr {$b + 0.4}] [expr {$c + 0.085}] [expr {$d - 0.4}]
        sky130::mcon_draw
    }
}

# N-tap line on a centre line, drawn as the kit's guard rings are
proc tapline {x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    box grow c 0.085um
    paint li
    pushbox
    if {$x2 - $x1 > $y2 - $y1} {
        box grow e -0.6um
        box grow w -0.6um
    } else {
        box grow n -0.6um
        box grow s -0.6um
    }
    paint nsc
    popbox
    paint nsd
}

# Generated devices are placed by their lower-left corner. Seen from that corner a strip's
# centre is at 0.325 + i (L + 0.29) and the gate starts 0.31 up (pfet, gate contacts on top).
proc device {kind name w l nf} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$kind $name w $w l $l nf $nf guard 0 topc 1 botc 0
    set def [instance list celldef $name]
    delete
    return $def
}

proc place {def name llx lly} {
    at $llx $lly $llx $lly
    getcell $def
    identify $name
}

proc strip {llx l i} {
    return [expr {$llx + 0.325 + $i * ($l + 0.29)}]
}

if {[catch {
    snap internal

    # UNIT ARRAY
    # Diode (D) and base (B) units alternate, and every group has its centroid on the centre
    # unit (T2). The outer row and column are dummies.
    set table {
        DDDBDBDBDBD5DBDBDBDBDDD
        BDBDBDBDBDBDBDBDBDBDBDB
        DBDBDBDB5BDBDB5BDBDBDBD
        BDBDBDBDBD4D4DBDBDBDBDB
        DBDB5BDBDB323BDBDB5BDBD
        BDBDBDBDBD4D4DBDBDBDBDB
        DBDBDBDB5BDBDB5BDBDBDBD
        BDBDBDBDBDBDBDBDBDBDBDB
        DDDBDBDBDBD5DBDBDBDBDDD
    }
    set pitch_x 5.4
    set pitch_y 5.8
    set columns 25
    set rows 11
    set unit [device pfet_01v8 unit_0_0 4.4 4 1]

    # Eight tracks over each column, left to right and bus by bus from the array up: VDDS,
    # FEED, DIODE_D, BASE_D, T5_D, T4_D, T3_D, T2_D. Each group's drains join one track.
    set group_track {D 2 B 3 5 4 4 5 3 6 2 7}
    set bus_y0 68.0
    set bus_pitch 1.6

    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set llx [expr {$c * $pitch_x}]
            set lly [expr {$r * $pitch_y}]
            place $unit unit_${c}_${r} $llx $lly
            set centre [expr {$llx + 2.47}]
            set source [expr {$llx + 0.325}]
            set drain [expr {$llx + 4.615}]
            set track0 [expr {$centre - 1.54}]
            if {$r == 0 || $r == $rows - 1 || $c == 0 || $c == $columns - 1} {
                set gate_track 0
                set drain_track 0
            } else {
                set key [string index [lindex $table [expr {$rows - 2 - $r}]] [expr {$c - 1}]]
                set gate_track 1
                set drain_track [dict get $group_track $key]
            }
            if {![info exists lowest($c,$drain_track)]} {
                set lowest($c,$drain_track) [expr {$lly + 3.51}]
            }
            set gate_x [expr {$track0 + 0.44 * $gate_track}]
            set drain_x [expr {$track0 + 0.44 * $drain_track}]

            # source and drain stubs, gate via
            hwire metal1 [expr {$source - 0.115}] [expr {$track0 + 0.05}] [expr {$lly + 1.51}] 0.26
            via1 $track0 [expr {$lly + 1.51}]
            hwire metal1 [expr {$drain_x - 0.05}] [expr {$drain + 0.115}] [expr {$lly + 3.51}] 0.26
            via1 $drain_x [expr {$lly + 3.51}]
            vwire metal1 $gate_x [expr {$lly + 5.16}] [expr {$lly + 5.43}] 0.26
            via1 $gate_x [expr {$lly + 5.43}]
        }
    }

    # A drain track starts at the lowest unit it serves, and a column without that group has none.
    for {set c 0} {$c < $columns} {incr c} {
        set track0 [expr {$c * $pitch_x + 0.93}]
        for {set k 0} {$k < 8} {incr k} {
            if {$k < 2} {
                set bottom 1.2
            } elseif {[info exists lowest($c,$k)]} {
                set bottom $lowest($c,$k)
            } else {
                continue
            }
            set x [expr {$track0 + 0.44 * $k}]
            set y [expr {$bus_y0 + $bus_pitch * $k}]
            vwire metal2 $x $bottom $y 0.26
            via2 $x $y
        }
        via1 $track0 65.5
    }

    # FRACTIONAL LEGS
    # Two rows below the array, each symmetric about the array's centre line (x 67.27).
    # Per row: metal3 lines over the device bodies and a FEED line over the gate contacts.
    set fine [device pfet_01v8 fine_0 4.86 16 1]
    set t1 [device pfet_01v8 t1 4.91 8 1]
    set t0 [device pfet_01v8 t0 4.92 16 1]
    place $fine fine_0 42.86 -8.0
    place $t1 t1 62.80 -8.0
    place $fine fine_1 74.74 -8.0
    place $fine half_0 38.86 -16.0
    place $t0 t0 58.80 -16.0
    place $fine half_1 78.74 -16.0

    set riser_vdds -5.0
    set riser_feed -6.0
    set riser {FINE_D 139.5 T1_D 140.5 HALF_D 141.5 T0_D 142.5}

    # name llx lly L W left-net right-net
    set legs {
        42.86 -8.0 16 4.86 VDDS FINE_S1
        62.80 -8.0 8 4.91 VDDS T1_D
        74.74 -8.0 16 4.86 FINE_S1 FINE_D
        38.86 -16.0 16 4.86 VDDS HALF_S1
        58.80 -16.0 16 4.92 VDDS T0_D
        78.74 -16.0 16 4.86 HALF_S1 HALF_D
    }
    set line_offset {VDDS 1.11 FINE_S1 2.11 FINE_D 3.11 T1_D 4.11 HALF_S1 2.11 HALF_D 3.11 T0_D 4.11}
    set line_ends {}
    foreach {llx lly l w left right} $legs {
        foreach {net x side} [list $left [strip $llx $l 0] 0.4 $right [strip $llx $l 1] -0.4] {
            set y [expr {$lly + [dict get $line_offset $net]}]
            hwire metal1 $x [expr {$x + $side}] $y 0.26
            set x [expr {$x + $side}]
            via12 $x $y
            dict lappend line_ends "$net $y" $x
        }
        set gate_x [expr {$llx + $l / 2.0 + 0.47}]
        set gate_y [expr {$lly + 0.31 + $w + 0.58}]
        vwire metal1 $gate_x [expr {$gate_y - 0.13}] $gate_y 0.36
        via12 $gate_x $gate_y
        dict lappend line_ends "FEED [expr {$lly + 5.8}]" $gate_x
    }
    dict for {key xs} $line_ends {
        lassign $key net y
        set xs [lsort -real $xs]
        set first [lindex $xs 0]
        set last [lindex $xs end]
        switch $net {
            VDDS { set first $riser_vdds; via2 $riser_vdds $y }
            FEED { set first $riser_feed; via2 $riser_feed $y }
            FINE_S1 - HALF_S1 {}
            default { set last [dict get $riser $net]; via2 $last $y }
        }
        set width [expr {$net eq "FEED" ? 0.5 : 0.4}]
        hwire metal3 $first $last $y $width
    }
    vwire metal2 $riser_vdds -15.0 $bus_y0 0.4
    via2 $riser_vdds $bus_y0
    vwire metal2 $riser_feed -10.5 [expr {$bus_y0 + $bus_pitch}] 0.4
    via2 $riser_feed [expr {$bus_y0 + $bus_pitch}]

    # LOW-VOLTAGE WELL AND RING
    rect nwell -2.6 -18.6 137.1 66.1
    ring n -2.0 -18.0 136.5 65.5

    # Latch-up taps: no p-diffusion may sit 15 um or more from an n-tap, so n-tap lines run
    # through every fourth column gap and between the fractional rows.
    foreach c {2 6 10 14 18 22} {
        set x [expr {$c * $pitch_x + 5.17}]
        tapline $x -1.2 $x 65.5
    }
    tapline -2.0 -1.2 136.5 -1.2
    tapline -2.0 -9.0 136.5 -9.0

    # BUSES
    for {set k 0} {$k < 8} {incr k} {
        hwire metal3 -7.0 136.0 [expr {$bus_y0 + $bus_pitch * $k}] 0.8
    }

    # CASCODES
    # One row in their own well. Each source goes down a column gap (no tracks there) to its
    # bus; drains of the output side go up to OUT. Gap c is at x = 5.4 c + 5.17.
    set cascode_lly 85.0
    set gate_base [expr {$cascode_lly + 0.31}]
    set mdc [device pfet_g5v0d10v5 mdc 20 1 10]
    set mbc [device pfet_g5v0d10v5 mbc 23 1 8]
    set mt5c [device pfet_g5v0d10v5 mt5c 8 1 2]
    place $mdc mdc 10.0 $cascode_lly
    place $mbc mbc 30.0 $cascode_lly
    place $mt5c mt5c 46.0 $cascode_lly

    set out_y 111.0
    set vcp_y 112.5
    set top_y 115.0
    set out_x {}
    set vcp_x {}

    # name llx W nf gate drop-x bus
    set wide {
        mdc 10.0 20 10 VCP 26.77 2
        mbc 30.0 23 8 VCP 42.97 3
        mt5c 46.0 8 2 CG_T5 53.77 4
    }
    foreach {name llx w nf gate drop bus} $wide {
        set top [expr {$gate_base + $w}]
        set source_y [expr {$gate_base - 0.45}]
        set drain_y [expr {$top - 1.0}]
        for {set i 0} {$i <= $nf} {incr i} {
            set x [strip $llx 1 $i]
            if {$i % 2 == 0} {
                vwire metal1 $x $source_y $gate_base 0.23
                via1 $x $source_y
            } else {
                hwire metal1 $x [expr {$x + 0.4}] $drain_y 0.26
                via1 [expr {$x + 0.4}] $drain_y
            }
        }
        hwire metal2 [strip $llx 1 0] $drop $source_y 0.26
        vwire metal2 $drop $source_y [expr {$bus_y0 + $bus_pitch * $bus}] 0.26
        via2 $drop [expr {$bus_y0 + $bus_pitch * $bus}]
        set drain_first [expr {[strip $llx 1 1] + 0.4}]
        hwire metal2 $drain_first [expr {[strip $llx 1 [expr {$nf - 1}]] + 0.4}] $drain_y 0.26

        # gate contacts joined along the top
        hwire metal1 [expr {[strip $llx 1 0] + 0.165}] [expr {[strip $llx 1 $nf] - 0.165}] [expr {$top + 0.32}] 0.23
        set gate_x [expr {[strip $llx 1 [expr {$nf / 2 - 1}]] + 0.645}]
        set gate_y [expr {$top + 0.58}]
        vwire metal1 $gate_x [expr {$top + 0.45}] $gate_y 0.36
        via1 $gate_x $gate_y
        if {$gate eq "VCP"} {
            vwire metal2 $gate_x $gate_y $vcp_y 0.26
            lappend vcp_x $gate_x
        } else {
            vwire metal2 $gate_x $gate_y $top_y 0.26
            at [expr {$gate_x - 0.13}] [expr {$top_y - 0.5}] [expr {$gate_x + 0.13}] [expr {$top_y + 0.13}]
            label $gate c metal2
        }
        if {$name eq "mdc"} {
            hwire metal2 5.17 $drain_first $drain_y 0.26
            vwire metal2 5.17 $drain_y [expr {$bus_y0 + $bus_pitch}] 0.26
            via2 5.17 [expr {$bus_y0 + $bus_pitch}]
        } else {
            vwire metal2 $drain_first $drain_y $out_y 0.26
            lappend out_x $drain_first
        }
    }

    # Single-finger cascodes: source on the left strip, drain on the right
    # name llx W gate source-target
    set narrow {
        mt4c 60.17 8 CG_T4 59.17
        mt3c 65.57 4 CG_T3 64.57
        mt2c 70.97 2 CG_T2 69.97
        mfinec 76.0 0.5 VCP FINE_D
        mt1c 80.0 1 CG_T1 T1_D
        mt0c 84.0 0.5 CG_T0 T0_D
        mhalfc 88.0 0.5 CG_HALF HALF_D
    }
    set narrow_bus {59.17 5 64.57 6 69.97 7}
    set jog_y {FINE_D 80.6 T1_D 81.3 T0_D 82.0 HALF_D 82.7}
    foreach {name llx w gate target} $narrow {
        set def [device pfet_g5v0d10v5 $name $w 1 1]
        place $def $name $llx $cascode_lly
        set mid [expr {$gate_base + $w / 2.0}]
        set top [expr {$gate_base + $w}]
        set source [strip $llx 1 0]
        set drain [expr {[strip $llx 1 1] + 0.4}]
        set low [expr {$gate_base - 0.45}]
        vwire metal1 $source $low $gate_base 0.23
        via1 $source $low
        hwire metal1 [strip $llx 1 1] $drain $mid 0.26
        via1 $drain $mid
        vwire metal2 $drain $mid $out_y 0.26
        lappend out_x $drain
        if {[dict exists $narrow_bus $target]} {
            set bus_y [expr {$bus_y0 + $bus_pitch * [dict get $narrow_bus $target]}]
            hwire metal2 $target $source $low 0.26
            vwire metal2 $target $low $bus_y 0.26
            via2 $target $bus_y
        } else {
            set y [dict get $jog_y $target]
            set x [dict get $riser $target]
            vwire metal2 $source $low $y 0.26
            via2 $source $y
            hwire metal3 $source $x $y 0.4
            via2 $x $y
            vwire metal2 $x -13.5 $y 0.4
        }
        set gate_x [expr {$llx + 0.85}]
        set gate_y [expr {$top + 0.58}]
        vwire metal1 $gate_x [expr {$top + 0.45}] $gate_y 0.36
        via1 $gate_x $gate_y
        if {$gate eq "VCP"} {
            vwire metal2 $gate_x $gate_y $vcp_y 0.26
            lappend vcp_x $gate_x
        } else {
            vwire metal2 $gate_x $gate_y $top_y 0.26
            at [expr {$gate_x - 0.13}] [expr {$top_y - 0.5}] [expr {$gate_x + 0.13}] [expr {$top_y + 0.13}]
            label $gate c metal2
        }
    }
    foreach x $out_x { via2 $x $out_y }
    foreach x $vcp_x { via2 $x $vcp_y }
    set out_x [lsort -real $out_x]
    set vcp_x [lsort -real $vcp_x]
    hwire metal3 [lindex $out_x 0] [lindex $out_x end] $out_y 0.6
    hwire metal3 [lindex $vcp_x 0] [lindex $vcp_x end] $vcp_y 0.6

    # DRAIN PARKING
    # A drain on a bus drops in a free column gap (17 to 22), because the array's tracks end on
    # the buses everywhere else. The four others drop onto their jog lines.
    set park [device pfet_g5v0d10v5 park 0.42 0.5 1]
    set bias_y 113.5
    set bias_x {}

    # name drain-x target
    set parks {
        park_diode 96.97 2
        park_base 102.37 3
        park_t5 107.77 4
        park_t4 113.17 5
        park_t3 118.57 6
        park_t2 123.97 7
        park_fine 126.67 FINE_D
        park_t1 129.37 T1_D
        park_t0 132.07 T0_D
        park_half 134.77 HALF_D
    }
    foreach {name drain target} $parks {
        set llx [expr {$drain - 1.515}]
        place $park $name $llx $cascode_lly
        set mid [expr {$gate_base + 0.21}]
        set top [expr {$gate_base + 0.42}]
        vwire metal1 [strip $llx 0.5 0] 84.0 $gate_base 0.23
        hwire metal1 [strip $llx 0.5 1] $drain $mid 0.26
        via1 $drain $mid
        if {[dict exists $jog_y $target]} {
            set y [dict get $jog_y $target]
        } else {
            set y [expr {$bus_y0 + $bus_pitch * $target}]
        }
        vwire metal2 $drain $mid $y 0.26
        via2 $drain $y

        set gate_x [expr {$llx + 0.72}]
        set gate_y [expr {$top + 0.58}]
        vwire metal1 $gate_x [expr {$top + 0.45}] $gate_y 0.36
        via1 $gate_x $gate_y
        vwire metal2 $gate_x $gate_y $bias_y 0.26
        via2 $gate_x $bias_y
        lappend bias_x $gate_x
    }
    hwire metal3 [lindex $bias_x 0] [lindex $bias_x end] $bias_y 0.4

    # HIGH-VOLTAGE WELL AND RING
    rect nwell 7.085 83.585 137.415 110.415
    ring mv 7.5 84.0 137.0 110.0
    via1 75.37 84.0
    vwire metal2 75.37 84.0 $bus_y0 0.26
    via2 75.37 $bus_y0

    # SUBSTRATE RING
    ring p -9.0 -21.0 146.0 117.0

    # PORTS
    at 0 [expr {$bus_y0 - 0.4}] 2 [expr {$bus_y0 + 0.4}]
    label VDDS c metal3
    at 0 [expr {$bus_y0 + $bus_pitch - 0.4}] 2 [expr {$bus_y0 + $bus_pitch + 0.4}]
    label FEED c metal3
    at 40 [expr {$out_y - 0.3}] 42 [expr {$out_y + 0.3}]
    label OUT c metal3
    at 20 [expr {$vcp_y - 0.3}] 22 [expr {$vcp_y + 0.3}]
    label VCP c metal3
    at 100 [expr {$bias_y - 0.2}] 102 [expr {$bias_y + 0.2}]
    label BIAS_ON c metal3
    at 0 116.855 2 117.145
    label VSS c metal1

    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set violations [drc listall why]
    foreach {why boxes} $violations {
        puts "DRC: $why: [llength $boxes] [lrange $boxes 0 2]"
    }
} err]} {
    puts "ERR: $err"
}

writeall force
gds write mirror_core.gds
quit -noprompt
