# ==============================================================================
# doubler_core.tcl      drawn doubler core with its dummies
# ==============================================================================

# ------------------------------------------------------------------------------
# Device sizes (um)
# ------------------------------------------------------------------------------
set i_switch_w      6.0
set q_switch_w      5.7
set switch_l        0.25
set switch_nf       3
set gate_cap_w      13.5
set gate_cap_l      13.5
set gate_res_w      1.0
set gate_res_l      5.5
set signal_cap_w    25.6
set signal_cap_l    25.6
set signal_res_w    1.0
set signal_res_l    7.5
set out_cap_w       7.0
set out_cap_l       7.0

# ------------------------------------------------------------------------------
# Drawing rules (um)
# ------------------------------------------------------------------------------
# Shapes that must not couple are kept one halo apart, because Magic adds
# sidewall capacitance up to 8 um from an edge.
set halo            9.0
set wire            0.3
set track_gap       1.0
set route_w         0.5
set switch_pitch    [expr {ceil(($halo + $wire) / 3.0 * 50.0) / 50.0}]
set out             doubler_core.gds

# The narrower switches leave the Q outputs with less drain wiring than the
# I outputs, so each Q exit carries a Metal2 pad (w, h) over the substrate
# to bring the four outputs within 0.2 fF.
set q_exit_pad      {3.8 1.4}

# ------------------------------------------------------------------------------
# Row order
# ------------------------------------------------------------------------------
# Quads II QQ IQ QI interleave as A B C D D C B A A B C D D C B A, so every
# quad has its centroid in the middle of the row. No two neighbours share an
# output or a gate net, so every drain and gate tap sees foreign taps on both
# sides.
set row {
    {OIP gate_ip sig_ip} {OIN gate_qp sig_qp} {OQP gate_in sig_qn} {OQN gate_qp sig_in}
    {OQP gate_qn sig_in} {OQN gate_in sig_qp} {OIN gate_qn sig_qn} {OIP gate_in sig_in}
    {OIN gate_ip sig_in} {OIP gate_qp sig_qn} {OQP gate_ip sig_qp} {OQN gate_qn sig_ip}
    {OQP gate_qp sig_ip} {OQN gate_ip sig_qn} {OIP gate_qn sig_qp} {OIN gate_in sig_ip}
}

# Dummy sizes from the outer edge in, mirrored at the right end. The two
# next to the row match its end switches, which drive I outputs.
set end_dummies     {q q i i}

# switches whose drains run on to the detuning caps and the ports
set exits           {1 OIN 5 OQN 10 OQP 14 OIP}

set out_tracks      {OIP OQP OIN OQN}
set low_tracks      {sig_ip sig_qp sig_in sig_qn gate_ip gate_qp gate_in gate_qn}

# Branch columns from the left edge with the pin of each, and the lane of
# each strap. Lanes are the gaps between neighbouring devices.
set columns {
    {sig_ip signal IP} {gate_ip gate IP} {sig_qp signal QP} {gate_qp gate QP}
    {gate_qn gate QN} {sig_qn signal QN} {gate_in gate IN} {sig_in signal IN}
}
set strap_lanes     {0 3 6 9 13 16 19 22}

# ==============================================================================
# Helpers
# ==============================================================================
proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

proc via {type x y {size 0.3}} {
    set half [expr {$size / 2.0}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {name layer x y} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
    port make
}

# Magic places a new cell with its lower left corner on the box, so every
# device is placed through the bounding box of its definition.
proc device_def {generator params} {
    box 0 0 0 0
    set instance proto[incr ::proto_count]
    magic::gencell $generator $instance {*}$params
    set def [instance list celldef $instance]
    select cell $instance
    delete
    return $def
}

proc def_info {def labels} {
    set here [cellname list self]
    load $def
    select top cell
    set info [dict create bbox [box values]]
    foreach label $labels {
        findlabel $label
        lassign [box values] x1 y1
        dict set info $label [list $x1 $y1]
    }
    load $here
    return $info
}

# Magic labels one finger D G S and three fingers D0 G0 S1 G1 D2 G2 S2, so
# every name up to the finger count is tried. A label found shrinks the box
# to one grid unit, and a name not found leaves it as it was.
proc switch_info {def} {
    global switch_nf
    set here [cellname list self]
    load $def
    select top cell
    set info [dict create bbox [box values] D {} S {} G {}]
    for {set i -1} {$i <= $switch_nf} {incr i} {
        foreach terminal {D S G} {
            set name [expr {$i < 0 ? $terminal : "$terminal$i"}]
            box 0 0 1um 1um
            findlabel $name
            lassign [box values] x1 y1 x2 y2
            if {$x2 - $x1 < 0.5} { dict lappend info $terminal [list $x1 $y1] }
        }
    }
    load $here
    foreach terminal {D S G} {
        if {[llength [dict get $info $terminal]] == 0} { error "$def has no $terminal label" }
        dict set info $terminal [lsort -real -index 0 [dict get $info $terminal]]
    }
    return $info
}

proc place {def info x y} {
    lassign [dict get $info bbox] x1 y1
    box [snap [expr {$x + $x1}]]um [snap [expr {$y + $y1}]]um \
        [snap [expr {$x + $x1}]]um [snap [expr {$y + $y1}]]um
    getcell $def
}

# ==============================================================================
# Cell and device definitions
# ==============================================================================
cellname rename (UNNAMED) doubler_core
load doubler_core
set proto_count 0

# switches on the I outputs (i) and on the Q outputs (q)
foreach kind {i q} {
    set finger_w($kind) [format %.3f [expr {[set ${kind}_switch_w] / $switch_nf}]]
    set switch_def($kind) [device_def sg13g2::sg13_lv_nmos [list w $finger_w($kind) l $switch_l \
        nf $switch_nf m 1 topc 0 botc 1 viagate 0 viasrc 100 viadrn 100 guard 0]]
    set switch($kind) [switch_info $switch_def($kind)]
}

set resistor_params {bar 0 guard 0 m 1 nx 1}
foreach {kind w l} [list gate $gate_res_w $gate_res_l signal $signal_res_w $signal_res_l] {
    set res_def($kind)  [device_def sg13g2::rppd [list w $w l $l {*}$resistor_params]]
    set res_info($kind) [def_info $res_def($kind) {R1 R2}]
}
foreach {kind w l} [list gate $gate_cap_w $gate_cap_l signal $signal_cap_w $signal_cap_l \
                         out $out_cap_w $out_cap_l] {
    set cap_def($kind)  [device_def sg13g2::cap_cmim [list w $w l $l]]
    set cap_info($kind) [def_info $cap_def($kind) {}]
}
load doubler_core

# ==============================================================================
# Switch row
# ==============================================================================
set devices {}
foreach kind $end_dummies { lappend devices [list VSS VSS VSS $kind] }
foreach entry $row {
    lappend devices [list {*}$entry [expr {[string match OI* [lindex $entry 0]] ? "i" : "q"}]]
}
foreach kind [lreverse $end_dummies] { lappend devices [list VSS VSS VSS $kind] }
set count           [llength $devices]
set dummies_per_end [llength $end_dummies]

# Taps of each kind, from the finger labels. The drains are joined on a
# Metal2 bar above the fingers and the sources on one below, each bar a
# spacing and a margin clear of the other stripes.
set half [expr {$wire / 2.0}]
set sw_y1 1e9
set sw_y2 -1e9
foreach kind {i q} {
    lassign [dict get $switch($kind) bbox] x1 y1 sw_x2 y2
    set sw_y1 [expr {min($sw_y1, $y1)}]
    set sw_y2 [expr {max($sw_y2, $y2)}]
    set drains  [dict get $switch($kind) D]
    set sources [dict get $switch($kind) S]
    set gates   [dict get $switch($kind) G]
    set stripe_y [lindex $drains 0 1]
    set reach    [expr {$finger_w($kind) / 2.0 + 0.22}]

    set tap($kind,drains)    [lmap point $drains {lindex $point 0}]
    set tap($kind,sources)   [lmap point $sources {lindex $point 0}]
    set tap($kind,stripe_y)  $stripe_y
    set tap($kind,drain_bar) [expr {$stripe_y + $reach}]
    set tap($kind,source_bar) [expr {$stripe_y - $reach}]
    set tap($kind,gate_x2)   [lindex $gates end 0]
    set tap($kind,gate_y)    [lindex $gates 0 1]
}
set drain_dx    [lindex $tap(i,drains) 0]
set source_dx   [lindex $tap(i,sources) end]
set gate_tap_dx [expr {$drain_dx - 0.6}]
set pitch [expr {max($switch_pitch, ceil(
    (max($sw_x2, $source_dx + $half) - $gate_tap_dx + $half + 0.3) * 50.0) / 50.0)}]
set lane_dx     [expr {($source_dx + $pitch + $gate_tap_dx) / 2.0}]

proc device_x {k} {
    global pitch count
    return [expr {($k - ($count - 1) / 2.0) * $pitch}]
}

for {set k 0} {$k < $count} {incr k} {
    set kind [lindex $devices $k 3]
    place $switch_def($kind) $switch($kind) [device_x $k] 0
}

# ------------------------------------------------------------------------------
# Substrate tie above the row
# ------------------------------------------------------------------------------
set left_end  [device_x -1]
set right_end [device_x $count]
set tie_y     [expr {$sw_y2 + 0.6}]
rect ptap  [expr {$left_end - 0.4}] $tie_y [expr {$right_end + 0.4}] [expr {$tie_y + 0.36}]
rect ptapc [expr {$left_end - 0.3}] [expr {$tie_y + 0.05}] [expr {$right_end + 0.3}] [expr {$tie_y + 0.31}]

# ==============================================================================
# Track stacks
# ==============================================================================
set track_pitch [expr {$wire + $track_gap}]
set stack_x1    [expr {$left_end - 0.405}]
set stack_x2    [expr {$right_end + 0.405}]

# Output stack, shields between and around the tracks. The output tracks
# end half a pitch past the outer switches to keep the tank nodes light.
set upper_y0 [expr {$tie_y + 0.36 + 0.8}]
set out_x1   [expr {[device_x $dummies_per_end] - $pitch / 2.0}]
set out_x2   [expr {[device_x [expr {$count - 1 - $dummies_per_end}]] + $pitch / 2.0}]
set upper {}
foreach net $out_tracks { lappend upper VSS $net }
lappend upper VSS
set index 0
foreach net $upper {
    set y [expr {$upper_y0 + $index * $track_pitch}]
    if {$net eq "VSS"} {
        rect m3 $stack_x1 $y $stack_x2 [expr {$y + $wire}]
        lappend shield_y(up) [expr {$y + $half}]
    } else {
        rect m3 $out_x1 $y $out_x2 [expr {$y + $wire}]
        set track_y(up,$net) [expr {$y + $half}]
    }
    incr index
}
set upper_top [expr {$upper_y0 + ([llength $upper] - 1) * $track_pitch + $wire}]

# Gate and signal stack
set lower_y0 [expr {$sw_y1 - 0.9 - $wire}]
set lower {}
foreach net $low_tracks { lappend lower VSS $net }
lappend lower VSS
set index 0
foreach net $lower {
    set y [expr {$lower_y0 - $index * $track_pitch}]
    rect m3 $stack_x1 $y $stack_x2 [expr {$y + $wire}]
    if {$net eq "VSS"} {
        lappend shield_y(low) [expr {$y + $half}]
    } else {
        set track_y(low,$net) [expr {$y + $half}]
        if {[string match sig_* $net]} { set source_bottom [expr {$y - $track_gap}] }
    }
    incr index
}
set lower_top    [expr {$lower_y0 + $wire}]
set lower_bottom [expr {$lower_y0 - ([llength $lower] - 1) * $track_pitch}]

# ==============================================================================
# Taps
# ==============================================================================
for {set k 0} {$k < $count} {incr k} {
    lassign [lindex $devices $k] drain gate source kind
    set x [device_x $k]

    # finger stripes onto their bars
    set stripe_y $tap($kind,stripe_y)
    set drain_bar $tap($kind,drain_bar)
    set source_bar $tap($kind,source_bar)
    foreach dx $tap($kind,drains) {
        rect m2 [expr {$x + $dx - 0.1}] $stripe_y [expr {$x + $dx + 0.1}] [expr {$drain_bar + $wire}]
    }
    foreach dx $tap($kind,sources) {
        rect m2 [expr {$x + $dx - 0.1}] [expr {$source_bar - $wire}] [expr {$x + $dx + 0.1}] $stripe_y
    }
    rect m2 [expr {$x + [lindex $tap($kind,drains) 0] - 0.1}] $drain_bar \
        [expr {$x + [lindex $tap($kind,drains) end] + 0.1}] [expr {$drain_bar + $wire}]
    rect m2 [expr {$x + [lindex $tap($kind,sources) 0] - 0.1}] [expr {$source_bar - $wire}] \
        [expr {$x + [lindex $tap($kind,sources) end] + 0.1}] $source_bar

    # drain up through the output stack
    set xd [expr {$x + $drain_dx}]
    rect m2 [expr {$xd - $half}] $drain_bar [expr {$xd + $half}] $upper_top
    if {$drain eq "VSS"} {
        foreach y $shield_y(up) { via via2 $xd $y }
    } else {
        via via2 $xd $track_y(up,$drain)
    }

    # source down through the signal tracks only, which lie nearest the row
    set xs [expr {$x + $source_dx}]
    rect m2 [expr {$xs - $half}] $source_bottom [expr {$xs + $half}] $source_bar
    if {$source eq "VSS"} {
        foreach y $shield_y(low) {
            if {$y > $source_bottom} { via via2 $xs $y }
        }
    } else {
        via via2 $xs $track_y(low,$source)
    }

    # gate heads joined on Metal1, out to the side, then down
    set gate_y $tap($kind,gate_y)
    set gate_via_y [expr {$gate_y - 0.07}]
    set xg [expr {$x + $gate_tap_dx}]
    rect m1 [expr {$xg - $half}] [expr {$gate_via_y - $half}] [expr {$x + $tap($kind,gate_x2) + 0.13}] [expr {$gate_y + 0.08}]
    via via1 $xg $gate_via_y
    rect m2 [expr {$xg - $half}] $lower_bottom [expr {$xg + $half}] $gate_via_y
    if {$gate eq "VSS"} {
        foreach y $shield_y(low) { via via2 $xg $y }
    } else {
        via via2 $xg $track_y(low,$gate)
    }
}

# ------------------------------------------------------------------------------
# Metal4 lanes over the gate and signal stack
# ------------------------------------------------------------------------------
# Every lane carries Metal4, a VSS fill or a strap, so every gate and source
# tap has the same neighbours whichever lanes the straps take.
set strap_of {}
foreach lane $strap_lanes column $columns { dict set strap_of $lane [lindex $column 0] }
for {set lane 0} {$lane < $count - 1} {incr lane} {
    set x [expr {[device_x $lane] + $lane_dx}]
    rect m4 [expr {$x - $half}] $lower_bottom [expr {$x + $half}] $lower_top
    if {[dict exists $strap_of $lane]} {
        set net [dict get $strap_of $lane]
        set strap_x($net) $x
        via via3 $x $track_y(low,$net)
    } else {
        foreach y $shield_y(low) { via via3 $x $y }
    }
}

# ==============================================================================
# Output exits and detuning caps
# ==============================================================================
# Each exit climbs one halo clear of the drain ends, jogs out to its cap and
# lands on TopMetal1. The MIM top plate is then on the output and the Metal5
# plate, which faces the substrate, is on VSS. The caps stand one halo apart,
# mirrored about the exits' centre, and a cap whose jog falls short of the
# longest is raised by the difference, so every exit route has one length.
lassign [dict get $cap_info(out) bbox] o_x1 o_y1 o_x2 o_y2
set cap_span    [expr {$o_x2 - $o_x1 + $halo}]
set jog_y       [expr {$upper_top + $halo}]
set exit_count  [expr {[llength $exits] / 2}]

# the generator insets the top plate 0.2 um inside the MIM
set plate_half  [expr {$out_cap_l / 2.0 - 0.2}]

set axis 0.0
foreach {position net} $exits {
    set exit_x($net) [expr {[device_x [expr {$position + $dummies_per_end}]] + $drain_dx}]
    set axis [expr {$axis + $exit_x($net) / $exit_count}]
}
set index 0
set longest_jog 0.0
foreach {position net} $exits {
    set out_x($net) [expr {$axis + ($index - ($exit_count - 1) / 2.0) * $cap_span}]
    set longest_jog [expr {max($longest_jog, abs($out_x($net) - $exit_x($net)))}]
    incr index
}

foreach {position net} $exits {
    set xd $exit_x($net)
    set xc $out_x($net)
    set land_y  [expr {$jog_y + 1.5 + $longest_jog - abs($xc - $xd)}]
    set stack_y [expr {$land_y - 1.2}]
    set cap_y   [expr {$land_y + 1.85 + $plate_half}]

    # exit, jog and climb on Metal2
    rect m2 [expr {$xd - $half}] [expr {$upper_top - $half}] [expr {$xd + $half}] [expr {$jog_y + $half}]
    rect m2 [expr {min($xd, $xc) - $half}] [expr {$jog_y - $half}] [expr {max($xd, $xc) + $half}] [expr {$jog_y + $half}]
    rect m2 [expr {$xc - $half}] [expr {$jog_y - $half}] [expr {$xc + $half}] [expr {$stack_y + 0.2}]
    pin $net metal2 $xd [expr {$upper_top + 2.0}]
    if {[string match OQ* $net]} {
        lassign $q_exit_pad pad_w pad_h
        rect m2 [expr {$xd - $pad_w / 2.0}] [expr {$upper_top + 2.0 - $pad_h / 2.0}] \
            [expr {$xd + $pad_w / 2.0}] [expr {$upper_top + 2.0 + $pad_h / 2.0}]
    }

    # via stack to Metal5, TopVia1 beside it, TopMetal1 into the top plate
    via via2 $xc $stack_y 0.4
    via via3 $xc $stack_y 0.4
    via via4 $xc $stack_y
    rect m5 [expr {$xc - 0.5}] [expr {$stack_y - 0.4}] [expr {$xc + 0.5}] [expr {$land_y + 0.5}]
    via via5 $xc $land_y 0.7
    rect m6 [expr {$xc - 0.82}] [expr {$land_y - 0.8}] [expr {$xc + 0.82}] $cap_y
    place $cap_def(out) $cap_info(out) $xc $cap_y

    # Metal5 plate up to VSS
    set plate_top [expr {$cap_y + $o_y2}]
    set tail_y    [expr {$plate_top + 1.0}]
    rect m5 [expr {$xc - 0.5}] [expr {$plate_top - 0.05}] [expr {$xc + 0.5}] [expr {$tail_y + 0.4}]
    via via4 $xc $tail_y
    via via3 $xc $tail_y 0.4
    via via2 $xc $tail_y 0.4
    set tail_bottom($net) [expr {$tail_y - 0.2}]
    set top_plate_y($net) [expr {$cap_y + $plate_half}]
}

# VSS rail one halo above the highest top plate
set upper_rail_y [expr {[tcl::mathfunc::max {*}[lmap {position net} $exits {set top_plate_y($net)}]] + $halo + 0.6}]
foreach {position net} $exits {
    set xc $out_x($net)
    rect m2 [expr {$xc - $half}] $tail_bottom($net) [expr {$xc + $half}] $upper_rail_y
}
rect m2 $stack_x1 [expr {$upper_rail_y - 0.6}] $stack_x2 $upper_rail_y
pin VSS metal2 [expr {($stack_x1 + $stack_x2) / 2.0}] [expr {$upper_rail_y - 0.3}]

# ------------------------------------------------------------------------------
# VSS columns at both ends of the stacks
# ------------------------------------------------------------------------------
foreach x [list $left_end $right_end] {
    rect m2 [expr {$x - 0.405}] $lower_bottom [expr {$x + 0.405}] $upper_rail_y
    foreach y [concat $shield_y(up) $shield_y(low)] { via via2 $x $y }
    via via1 $x [expr {$tie_y + 0.18}]
}

# ==============================================================================
# Branch columns
# ==============================================================================
proc column_width {kind} {
    global cap_info
    lassign [dict get $cap_info($kind) bbox] x1 y1 x2 y2
    return [expr {max($x2 - $x1, 2.0)}]
}

set total 0.0
foreach column $columns { set total [expr {$total + [column_width [lindex $column 1]]}] }
set total [expr {$total + ([llength $columns] - 1) * $halo}]
set x [expr {-$total / 2.0}]
foreach column $columns {
    lassign $column net kind
    set width [column_width $kind]
    set column_x($net) [expr {$x + $width / 2.0}]
    set x [expr {$x + $width + $halo}]
}

# ------------------------------------------------------------------------------
# Fan-out
# ------------------------------------------------------------------------------
# Each route drops from its strap to its own level and runs out to its
# column. The outer routes take the upper levels, so no two routes cross.
# Every route of a kind has the same length: a cap is moved down by what its
# horizontal run falls short of the longest one.
set levels [expr {[llength $columns] / 2}]
for {set i 0} {$i < $levels} {incr i} {
    set level_y($i) [expr {$lower_bottom - $halo - $i * $halo}]
}
set base_y [expr {$level_y([expr {$levels - 1}]) - $halo}]

set index 0
foreach column $columns {
    lassign $column net kind
    set route_level($net) [expr {$index < $levels ? $index : [llength $columns] - 1 - $index}]
    set run($net) [expr {abs($strap_x($net) - $column_x($net))}]
    if {![info exists longest($kind)] || $run($net) > $longest($kind)} { set longest($kind) $run($net) }
    incr index
}

set rw [expr {$route_w / 2.0}]
foreach column $columns {
    lassign $column net kind
    set xs $strap_x($net)
    set xc $column_x($net)
    set yl $level_y($route_level($net))
    set cap_top [expr {$base_y - ($longest($kind) - $run($net))}]

    rect m4 [expr {$xs - $rw}] $lower_bottom [expr {$xs + $rw}] [expr {$yl - $rw}]
    rect m4 [expr {$xs - $rw}] [expr {$yl - $rw}] $xc [expr {$yl + $rw}]
    rect m4 [expr {$xc - $rw}] [expr {$yl + $rw}] [expr {$xc + $rw}] $cap_top

    # cap below its tab
    lassign [dict get $cap_info($kind) bbox] c_x1 c_y1 c_x2 c_y2
    set cap_y [expr {$cap_top - 1.0 - $c_y2}]
    place $cap_def($kind) $cap_info($kind) $xc $cap_y
    rect m5 [expr {$xc - 0.5}] [expr {$cap_top - 1.05}] [expr {$xc + 0.5}] [expr {$cap_top + 0.5}]
    via via4 $xc [expr {$cap_top + 0.15}]

    # resistor under the cap, joined through a via stack on a second tab
    set plate_bottom [expr {$cap_y + $c_y1}]
    set stack_y [expr {$plate_bottom - 1.0}]
    rect m5 [expr {$xc - 0.5}] [expr {$plate_bottom + 0.05}] [expr {$xc + 0.5}] [expr {$stack_y - 0.4}]
    via via4 $xc $stack_y
    via via3 $xc $stack_y 0.4
    via via2 $xc $stack_y 0.4
    lassign [dict get $res_info($kind) R1] r1_dx r1_dy
    lassign [dict get $res_info($kind) R2] r2_dx r2_dy
    set res_y [expr {$stack_y - 0.5 - $r1_dy}]
    place $res_def($kind) $res_info($kind) [expr {$xc - $r1_dx}] $res_y
    set pad [expr {max([set ${kind}_res_w], 0.4) / 2.0}]
    rect m2 [expr {$xc - $pad}] [expr {$res_y + $r1_dy}] [expr {$xc + $pad}] [expr {$stack_y + 0.2}]
    set res_bottom($net) [expr {$res_y + $r2_dy}]
    set cap_mid($net) [expr {$cap_y + ($c_y1 + $c_y2) / 2.0}]
}

# ------------------------------------------------------------------------------
# Pins IP IN QP QN on TopMetal1
# ------------------------------------------------------------------------------
foreach {first second} $columns {
    set net_a [lindex $first 0]
    set net_b [lindex $second 0]
    set xa $column_x($net_a)
    set xb $column_x($net_b)
    set reach [expr {[column_width [lindex $first 1]] / 2.0 + $halo / 2.0}]
    set gap_x [expr {$xa < $xb ? $xa + $reach : $xa - $reach}]
    set ya $cap_mid($net_a)
    set yb $cap_mid($net_b)
    rect m6 $xa [expr {$ya - 1.0}] $gap_x [expr {$ya + 1.0}]
    rect m6 [expr {$gap_x - 1.0}] [expr {min($ya, $yb) - 1.0}] [expr {$gap_x + 1.0}] [expr {max($ya, $yb) + 1.0}]
    rect m6 $gap_x [expr {$yb - 1.0}] $xb [expr {$yb + 1.0}]
    pin [lindex $first 2] metal6 $gap_x [expr {($ya + $yb) / 2.0}]
}

# ------------------------------------------------------------------------------
# VG and VSS rails under the columns
# ------------------------------------------------------------------------------
set rail_y 1e9
foreach column $columns { set rail_y [expr {min($rail_y, $res_bottom([lindex $column 0]))}] }
set vss_rail_y [expr {$rail_y - 2.0}]
set vg_rail_y  [expr {$rail_y - 4.0}]
set edge       [expr {$total / 2.0 + $halo}]

# gate feeds cross the VSS rail on Metal2 and land on the VG rail below it
set vg_x1 1e9
set vg_x2 -1e9
foreach column $columns {
    lassign $column net kind
    set xc $column_x($net)
    set rail [expr {$kind eq "gate" ? $vg_rail_y : $vss_rail_y}]
    rect m2 [expr {$xc - $half}] [expr {$rail - $half}] [expr {$xc + $half}] $res_bottom($net)
    via via2 $xc $rail
    if {$kind eq "gate"} {
        set vg_x1 [expr {min($vg_x1, $xc)}]
        set vg_x2 [expr {max($vg_x2, $xc)}]
    }
}
rect m3 [expr {$vg_x1 - 0.5}] [expr {$vg_rail_y - 0.5}] [expr {$vg_x2 + 0.5}] [expr {$vg_rail_y + 0.5}]
pin VG metal3 0 $vg_rail_y
rect m3 [expr {-$edge - 0.5}] [expr {$vss_rail_y - 0.5}] [expr {$edge + 0.5}] [expr {$vss_rail_y + 0.5}]

# VSS side lines up to the rail over the output stack, clear of every route
rect m2 [expr {-$edge - $half}] [expr {$upper_rail_y - 0.6}] [expr {$edge + $half}] $upper_rail_y
foreach x [list [expr {-$edge}] $edge] {
    rect m2 [expr {$x - $half}] [expr {$vss_rail_y - $half}] [expr {$x + $half}] $upper_rail_y
    via via2 $x $vss_rail_y
}

# ==============================================================================
# Output
# ==============================================================================
select top cell
gds write $out
quit -noprompt
