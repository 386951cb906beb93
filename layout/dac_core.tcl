# S and F unit arrays of the sink DAC with their cascodes (leaf dac_core)
if {[catch {

load dac_core
snap internal

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A device is generated once, then placed by its origin (its gate centre).
proc device_def {generator args} {
    box 0 0 0 0
    magic::gencell $generator scratch {*}$args
    set def [instance list celldef scratch]
    select cell scratch
    delete
    return $def
}
proc place {def name x y} {
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# UNIT ARRAY
# Units are 20 um long, so the columns are wide enough to carry one metal3 track per group
# over the gates. Both arrays share the grid: S on even cells, F on odd cells, each group
# in point-symmetric pairs about the reference unit R, so every group's centroid is the
# centre (the lone A0 and B0 units sit one row from their partners).
set map {
    {SC3 FC2 SB3 FC1 SC2 FA3 SA3 FB2 SC3 FA3 SC2}
    {FC3 SB2 FC2 SC0 FA1 SA3 FC3 SB1 FB3 SA2 FB3}
    {SA3 FC3 SC3 FC2 SC1 FB2 SB2 FC3 SB3 FC3 SC1}
    {FC3 SC3 FA3 SC3 FC2 SB3 FB3 SC2 FC1 SA1 FA2}
    {SC3 FB1 SC3 FC3 SC3 FC3 SA0 FA3 SA2 FB3 SB3}
    {FC0 SC2 FA2 SA3 FB0 R   FA0 SA3 FA2 SC2 FC0}
    {SB3 FB3 SA2 FA3 SB0 FC3 SC3 FC3 SC3 FB1 SC3}
    {FA2 SA1 FC1 SC2 FB3 SB3 FC2 SC3 FA3 SC3 FC3}
    {SC1 FC3 SB3 FC3 SB2 FB2 SC1 FC2 SC3 FC3 SA3}
    {FB3 SA2 FB3 SB1 FC3 SA3 FA1 SC0 FC2 SB2 FC3}
    {SC2 FA3 SC3 FB2 SA3 FA3 SC2 FC1 SB3 FC2 SC3}
}
set groups {SA0 SA1 SA2 SA3 SB0 SB1 SB2 SB3 SC0 SC1 SC2 SC3 R FA0 FA1 FA2 FA3 FB0 FB1 FB2 FB3 FC0 FC1 FC2 FC3}
set pitch_x 21.0   ;# 20.58 um of diffusion and 0.42 um apart
set pitch_y 5.6    ;# unit, gate line above, source line below
proc col_x {c} { return [expr {($c - 6) * 21.0}] }
proc row_y {r} { return [expr {($r - 6) * 5.6}] }
proc track_x {c group} {
    global groups
    return [expr {[col_x $c] - 8.4 + 0.7 * [lsearch $groups $group]}]
}

# Edge cells (row and column 0 and 12) are dummies.
set unit [device_def sky130::sky130_fd_pr__nfet_01v8 w 4 l 20 nf 1 guard 0 topc 1 botc 0]
for {set r 0} {$r <= 12} {incr r} {
    for {set c 0} {$c <= 12} {incr c} {
        if {$r == 0 || $r == 12 || $c == 0 || $c == 12} {
            set cell D
        } else {
            set cell [lindex $map [expr {11 - $r}] [expr {$c - 1}]]
        }
        set x [col_x $c]
        set y [row_y $r]
        place $unit u_${r}_${c} $x $y

        # source strip down to the row's VSS line
        rect metal1 [expr {$x - 10.26}] [expr {$y - 2.60}] [expr {$x - 10.03}] [expr {$y - 2.155}]

        if {$cell eq "D"} {
            # dummy: gate, drain and source shorted
            rect metal1 [expr {$x - 10.26}] [expr {$y + 1.80}] [expr {$x - 9.90}] [expr {$y + 2.235}]
            rect metal1 [expr {$x + 9.90}] [expr {$y + 1.80}] [expr {$x + 10.26}] [expr {$y + 2.235}]
            continue
        }

        # drain to its group's track
        rect metal1 [expr {$x + 9.985}] [expr {$y - 0.20}] [expr {$x + 10.305}] [expr {$y + 0.20}]
        rect via1   [expr {$x + 10.015}] [expr {$y - 0.13}] [expr {$x + 10.275}] [expr {$y + 0.13}]
        set tx [track_x $c $cell]
        rect metal2 [expr {$tx - 0.30}] [expr {$y - 0.20}] [expr {$x + 10.305}] [expr {$y + 0.20}]
        rect via2   [expr {$tx - 0.14}] [expr {$y - 0.14}] [expr {$tx + 0.14}] [expr {$y + 0.14}]

        # gate line to the next active unit
        if {$c < 11 && $r >= 1 && $r <= 11} {
            rect metal1 [expr {$x + 9.90}] [expr {$y + 2.005}] [expr {$x + 21.0 - 9.90}] [expr {$y + 2.235}]
        }
    }
}

# row VSS lines out to the ring, each over a substrate tap so that no diffusion is more than
# 3 um from a tap (latch-up)
set ring_x1 [expr {[col_x 0] - 12.6}]
set ring_x2 [expr {[col_x 12] + 11.4}]
set ring_y1 [expr {[row_y 0] - 3.8}]
set ring_y2 [expr {[row_y 12] + 3.2}]
for {set r 0} {$r <= 12} {incr r} {
    set y [row_y $r]
    rect metal1 $ring_x1 [expr {$y - 3.00}] $ring_x2 [expr {$y - 2.60}]
    box [expr {[col_x 0] - 10.0}]um [expr {$y - 2.885}]um [expr {[col_x 12] + 10.0}]um [expr {$y - 2.715}]um
    sky130::subconn_draw
    for {set x [expr {[col_x 0] - 9.5}]} {$x < [col_x 12] + 9.5} {set x [expr {$x + 1.5}]} {
        rect viali [expr {$x - 0.085}] [expr {$y - 2.885}] [expr {$x + 0.085}] [expr {$y - 2.715}]
    }
}

# VGN spine left of the dummy column, one via per active row
set spine_x [expr {[col_x 0] - 11.2}]
rect metal2 [expr {$spine_x - 0.2}] [expr {[row_y 1] + 1.9}] [expr {$spine_x + 0.2}] [expr {[row_y 11] + 2.3}]
for {set r 1} {$r <= 11} {incr r} {
    set x [col_x 1]
    set y [row_y $r]
    rect metal1 [expr {$x - 9.70}] [expr {$y + 1.970}] [expr {$x - 9.30}] [expr {$y + 2.270}]
    rect via1   [expr {$x - 9.63}] [expr {$y + 1.990}] [expr {$x - 9.37}] [expr {$y + 2.250}]
    rect metal2 [expr {$spine_x - 0.2}] [expr {$y + 1.970}] [expr {$x - 9.30}] [expr {$y + 2.270}]
}

# substrate ring on VSS, metal1 over its whole length
box ${ring_x1}um ${ring_y1}um ${ring_x2}um ${ring_y2}um
sky130::subconn_guard_draw
foreach {x1 y1 x2 y2} [list \
        [expr {$ring_x1 - 0.2}] [expr {$ring_y1 - 0.2}] [expr {$ring_x2 + 0.2}] [expr {$ring_y1 + 0.2}] \
        [expr {$ring_x1 - 0.2}] [expr {$ring_y2 - 0.2}] [expr {$ring_x2 + 0.2}] [expr {$ring_y2 + 0.2}] \
        [expr {$ring_x1 - 0.2}] [expr {$ring_y1 - 0.2}] [expr {$ring_x1 + 0.2}] [expr {$ring_y2 + 0.2}] \
        [expr {$ring_x2 - 0.2}] [expr {$ring_y1 - 0.2}] [expr {$ring_x2 + 0.2}] [expr {$ring_y2 + 0.2}]] {
    rect metal1 $x1 $y1 $x2 $y2
}
for {set y [expr {$ring_y1 + 1.0}]} {$y < $ring_y2 - 1.0} {set y [expr {$y + 2.0}]} {
    foreach x [list $ring_x1 $ring_x2] {
        rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}
for {set x [expr {$ring_x1 + 1.0}]} {$x < $ring_x2 - 1.0} {set x [expr {$x + 2.0}]} {
    foreach y [list $ring_y1 $ring_y2] {
        rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}

# GROUP TRACKS AND BUSES
# S groups leave at the top, F groups and R at the bottom, each through a metal2 bus line
# that joins its tracks in every column.
set s_groups [lrange $groups 0 11]
set f_groups [lrange $groups 12 24]
proc top_bus_y {i} { global ring_y2; return [expr {$ring_y2 + 1.5 + 0.8 * $i}] }
proc bot_bus_y {i} { global ring_y1; return [expr {$ring_y1 - 1.5 - 0.8 * $i}] }
set array_y1 [expr {[row_y 1] - 0.4}]
set array_y2 [expr {[row_y 11] + 0.4}]
foreach g $groups {
    set i [lsearch $s_groups $g]
    if {$i >= 0} {
        set y1 $array_y1
        set y2 [expr {[top_bus_y $i] + 0.2}]
        set bus_y [top_bus_y $i]
    } else {
        set i [lsearch $f_groups $g]
        set y1 [expr {[bot_bus_y $i] - 0.2}]
        set y2 $array_y2
        set bus_y [bot_bus_y $i]
    }
    rect metal2 [expr {[track_x 1 $g] - 0.3}] [expr {$bus_y - 0.2}] [expr {[track_x 11 $g] + 0.3}] [expr {$bus_y + 0.2}]
    for {set c 1} {$c <= 11} {incr c} {
        set tx [track_x $c $g]
        rect metal3 [expr {$tx - 0.2}] $y1 [expr {$tx + 0.2}] $y2
        rect via2 [expr {$tx - 0.14}] [expr {$bus_y - 0.14}] [expr {$tx + 0.14}] [expr {$bus_y + 0.14}]
    }
}

# CASCODES
# One thick-oxide device a group, W 10 um a finger, in a row above (S) or below (F, R) the
# array, each centred on one of its group's tracks. Even strips are the source, odd strips
# the drain.
set fingers {SA0 1 SA1 2 SA2 4 SA3 8 SB0 1 SB1 2 SB2 4 SB3 8 SC0 2 SC1 4 SC2 8 SC3 16
             R 1 FA0 1 FA1 2 FA2 4 FA3 8 FB0 1 FB1 2 FB2 4 FB3 8 FC0 2 FC1 4 FC2 8 FC3 16}
set cg_lines {CG_A0 CG_A1 CG_A2 CG_A3 CG_B0 CG_B1 CG_B2 CG_B3 CG_C0 CG_C1 CG_C2 CG_C3}
set cas_top [expr {[top_bus_y 11] + 1.5 + 6.135}]
set cas_bot [expr {[bot_bus_y 12] - 1.5 - 6.135}]
proc top_line_y {i} { global cas_top; return [expr {$cas_top + 6.135 + 1.5 + 0.8 * $i}] }
proc bot_line_y {i} { global cas_bot; return [expr {$cas_bot - 6.135 - 1.5 - 0.8 * $i}] }
proc cg_x {i} { global ring_x2; return [expr {$ring_x2 + 1.5 + 0.8 * $i}] }

proc cascode_place {g right} {
    global fingers
    set nf [dict get $fingers $g]
    set half [expr {0.645 * $nf + 0.995}]
    set xc_min [expr {$right + 1.0 + $half}]
    set reach_max [expr {0.645 * $nf - 0.1}]
    for {set c 1} {$c <= 11} {incr c} {
        set tx [track_x $c $g]
        set d [expr {abs($tx - $xc_min)}]
        if {$tx >= $xc_min} { return [list $tx $tx $half] }
        if {$d <= $reach_max && ($d <= 0.2 || $d >= 1.6)} { return [list $xc_min $tx $half] }
    }
    return ""
}

# Left to right, the next cascode is the one that fits nearest; its source bar reaches a track
# of its group clear of the drain (xc - 0.9) and gate (xc + 0.9) runs.
foreach side {top bottom} {
    set right -1000
    set todo [expr {$side eq "top" ? $s_groups : $f_groups}]
    set yc [expr {$side eq "top" ? $cas_top : $cas_bot}]
    while {[llength $todo] > 0} {
        set best ""
        foreach g $todo {
            set place [cascode_place $g $right]
            if {$place ne "" && ($best eq "" || [lindex $place 0] < [lindex $best 1])} {
                set best [list $g {*}$place]
            }
        }
        if {$best eq ""} { error "no room for the cascodes [join $todo]" }
        lassign $best g xc tx half
        set todo [lsearch -all -inline -not -exact $todo $g]
        set nf [dict get $fingers $g]
        set right [expr {$xc + $half}]
        if {![info exists cascode($nf)]} {
            set cascode($nf) [device_def sky130::sky130_fd_pr__nfet_g5v0d10v5 w 10 l 1 nf $nf guard 1 topc 1 botc 0]
        }
        place $cascode($nf) cas_$g $xc $yc

        # strips to the source and drain bars
        set x0 [expr {$xc - 0.645 * $nf}]
        for {set k 0} {$k <= $nf} {incr k} {
            set xs [expr {$x0 + 1.29 * $k}]
            set ys [expr {$k % 2 == 0 ? $yc - 3.5 : $yc}]
            rect metal1 [expr {$xs - 0.16}] [expr {$ys - 0.20}] [expr {$xs + 0.16}] [expr {$ys + 0.20}]
            rect via1   [expr {$xs - 0.13}] [expr {$ys - 0.13}] [expr {$xs + 0.13}] [expr {$ys + 0.13}]
        }
        set xb1 [expr {min($x0, $xc - 1.1) - 0.16}]
        set xb2 [expr {max($x0 + 1.29 * $nf, $xc + 1.1) + 0.16}]
        rect metal2 $xb1 [expr {$yc - 3.7}] $xb2 [expr {$yc - 3.3}]
        rect metal2 $xb1 [expr {$yc - 0.2}] $xb2 [expr {$yc + 0.2}]

        # gate bar and its via stack
        set gx [expr {$xc + 0.9}]
        rect metal1 [expr {min($x0 + 0.165, $gx - 0.2)}] [expr {$yc + 5.005}] [expr {max($x0 + 1.29 * $nf - 0.165, $gx + 0.2)}] [expr {$yc + 5.235}]
        rect metal1 [expr {$gx - 0.2}] [expr {$yc + 5.005}] [expr {$gx + 0.2}] [expr {$yc + 5.40}]
        rect via1   [expr {$gx - 0.13}] [expr {$yc + 5.07}] [expr {$gx + 0.13}] [expr {$yc + 5.33}]
        rect metal2 [expr {$gx - 0.2}] [expr {$yc + 5.00}] [expr {$gx + 0.2}] [expr {$yc + 5.40}]
        rect via2   [expr {$gx - 0.14}] [expr {$yc + 5.06}] [expr {$gx + 0.14}] [expr {$yc + 5.34}]
        rect via2   [expr {$tx - 0.14}] [expr {$yc - 3.64}] [expr {$tx + 0.14}] [expr {$yc - 3.36}]
        set dx [expr {$xc - 0.9}]
        rect via2   [expr {$dx - 0.14}] [expr {$yc - 0.14}] [expr {$dx + 0.14}] [expr {$yc + 0.14}]

        # source joins its own track, drain and gate go out to the lines
        set gate_line [expr {$g eq "R" ? "VCN" : "CG_[string range $g 1 end]"}]
        set drain_line [expr {$g eq "R" ? "IREF" : "[string index $g 0]_CASC"}]
        if {$side eq "top"} {
            rect metal3 [expr {$tx - 0.2}] [expr {[top_bus_y 0] - 0.2}] [expr {$tx + 0.2}] [expr {$yc - 3.3}]
            set yd [top_line_y 0]
            set yg [top_line_y [expr {1 + [lsearch $cg_lines $gate_line]}]]
            rect metal3 [expr {$dx - 0.2}] [expr {$yc - 0.2}] [expr {$dx + 0.2}] [expr {$yd + 0.2}]
            rect metal3 [expr {$gx - 0.2}] [expr {$yc + 5.0}] [expr {$gx + 0.2}] [expr {$yg + 0.2}]
        } else {
            rect metal3 [expr {$tx - 0.2}] [expr {$yc - 3.7}] [expr {$tx + 0.2}] [expr {[bot_bus_y 0] + 0.2}]
            set yd [bot_line_y [expr {$g eq "R" ? 1 : 0}]]
            set yg [bot_line_y [expr {$g eq "R" ? 2 : 3 + [lsearch $cg_lines $gate_line]}]]
            rect metal3 [expr {$dx - 0.2}] [expr {$yd - 0.2}] [expr {$dx + 0.2}] [expr {$yc + 0.2}]
            rect metal3 [expr {$gx - 0.2}] [expr {$yg - 0.2}] [expr {$gx + 0.2}] [expr {$yc + 5.4}]
        }
        rect via2 [expr {$dx - 0.14}] [expr {$yd - 0.14}] [expr {$dx + 0.14}] [expr {$yd + 0.14}]
        rect via2 [expr {$gx - 0.14}] [expr {$yg - 0.14}] [expr {$gx + 0.14}] [expr {$yg + 0.14}]
        lappend reach($side,$yd) $dx
        lappend reach($side,$yg) $gx
    }
}

# OUTPUT AND GATE LINES
# The CG lines run round the right side, so S and F cascodes of a bit share one net.
set x_left [expr {[col_x 0] - 10.0}]
foreach side {top bottom} {
    foreach key [array names reach $side,*] {
        set y [lindex [split $key ,] 1]
        set xs $reach($key)
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        rect metal2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    }
}
for {set i 0} {$i < 12} {incr i} {
    set yt [top_line_y [expr {$i + 1}]]
    set yb [bot_line_y [expr {$i + 3}]]
    set xv [cg_x $i]
    rect metal2 [expr {$x_left}] [expr {$yt - 0.2}] [expr {$xv + 0.2}] [expr {$yt + 0.2}]
    rect metal2 [expr {$x_left}] [expr {$yb - 0.2}] [expr {$xv + 0.2}] [expr {$yb + 0.2}]
    rect metal2 [expr {$xv - 0.2}] [expr {$yb - 0.2}] [expr {$xv + 0.2}] [expr {$yt + 0.2}]
    box ${x_left}um [expr {$yt - 0.2}]um [expr {$x_left + 0.4}]um [expr {$yt + 0.2}]um
    label [lindex $cg_lines $i] c metal2
}

# PORTS
foreach {name y} [list S_CASC [top_line_y 0] F_CASC [bot_line_y 0] IREF [bot_line_y 1] VCN [bot_line_y 2]] {
    set x [lindex $reach([expr {$name eq "S_CASC" ? "top" : "bottom"}],$y) 0]
    box [expr {$x - 0.2}]um [expr {$y - 0.2}]um [expr {$x + 0.2}]um [expr {$y + 0.2}]um
    label $name c metal2
}
box [expr {$spine_x - 0.2}]um [row_y 6]um [expr {$spine_x + 0.2}]um [expr {[row_y 6] + 0.4}]um
label VGN c metal2
box [expr {$ring_x1 - 0.2}]um [row_y 6]um [expr {$ring_x1 + 0.2}]um [expr {[row_y 6] + 0.4}]um
label VSS c metal1

writeall force
gds write dac_core.gds
} err]} { puts "ERR: $err" }

select top cell
drc style drc(full)
drc check
drc catchup
puts "DRC [drc listall count]"
foreach {why boxes} [drc listall why] { puts "DRC: $why [lrange $boxes 0 3]" }
quit -noprompt
