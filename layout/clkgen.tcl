# DOBEX clock generator layout: kit generators in rows, repeated sub-cells drawn in the same device order
source layout/lib.tcl

# Device sizes by class (w and l in um)
set size {
    N3  {w 0.3 l 0.13 nf 1}
    N5  {w 0.5 l 0.13 nf 1}
    N6  {w 0.6 l 0.13 nf 1}
    N10 {w 1.0 l 0.13 nf 1}
    N3L {w 0.3 l 0.6  nf 1}
    P3  {w 0.3 l 0.13 nf 1}
    P6  {w 0.6 l 0.13 nf 1}
    P10 {w 1.0 l 0.13 nf 1}
    P12 {w 1.2 l 0.13 nf 1}
    P20 {w 2.0 l 0.13 nf 1}
    P3L {w 0.3 l 0.6  nf 1}
}
set split {}

# Sub-cells as in their schematics: kind, size, drain, gate, source, bulk
set groups {
    dff {
        {nmos N3 m CKB D VSS} {pmos P3 m CK D VDD} {pmos P3 mb m VDD VDD} {pmos P3 mb CLRB VDD VDD}
        {nmos N3 mb CLRB mb_x VSS} {nmos N3 mb_x m VSS VSS} {pmos P3 m_p mb VDD VDD} {pmos P3 m CKB m_p VDD}
        {nmos N3 m CK m_n VSS} {nmos N3 m_n mb VSS VSS} {nmos N3 s CK mb VSS} {pmos P3 s CKB mb VDD}
        {pmos P6 q_x s VDD VDD} {pmos P6 Q CLR q_x VDD} {nmos N3 Q CLR VSS VSS} {nmos N3 Q s VSS VSS}
        {pmos P3 s_p Q VDD VDD} {pmos P3 s CK s_p VDD} {nmos N3 s CKB s_n VSS} {nmos N3 s_n Q VSS VSS}
    }
    phase {
        {pmos P6 START_B RUN VDD VDD} {pmos P6 START_B CK VDD VDD} {pmos P6 START_B OTHER VDD VDD}
        {nmos N6 START_B OTHER start_b_x1 VSS} {nmos N6 start_b_x1 CK start_b_x2 VSS} {nmos N6 start_b_x2 RUN VSS VSS}
        {pmos P20 P START_B VDD VDD} {nmos N10 P START_B VSS VSS} {pmos P6 mid START_B VDD VDD}
        {nmos N3 mid START_B VSS VSS} {pmos P20 PB mid VDD VDD} {nmos N10 PB mid VSS VSS}
        {pmos P3L delay PB VDD VDD} {nmos N3L delay PB VSS VSS} {pmos P6 LATE delay VDD VDD} {nmos N3 LATE delay VSS VSS}
    }
    qdrive {
        {pmos P6 select_b VALID VDD VDD} {pmos P6 select_b D VDD VDD} {nmos N3 select_b D select_b_x VSS}
        {nmos N3 select_b_x VALID VSS VSS} {pmos P10 n_x select_b VDD VDD} {pmos P10 N START_B n_y VDD}
        {nmos N5 N START_B VSS VSS} {nmos N5 N select_b VSS VSS} {pmos P10 PB N VDD VDD} {nmos N5 PB N VSS VSS}
        {pmos P10 n_y LATE n_x VDD} {nmos N5 N LATE VSS VSS}
    }
    tdrive {
        {pmos P6 select_b D VDD VDD} {nmos N3 select_b D VSS VSS} {pmos P10 n_x select_b VDD VDD}
        {pmos P10 N START_B n_x VDD} {nmos N5 N START_B VSS VSS} {nmos N5 N select_b VSS VSS}
        {pmos P10 PB N VDD VDD} {nmos N5 PB N VSS VSS}
    }
    latch {
        {nmos N3 X EN IN VSS} {pmos P3 X ENB IN VDD} {pmos P3 XB X VDD VDD} {nmos N3 XB X VSS VSS}
        {pmos P3 x_p XB VDD VDD} {pmos P3 X EN x_p VDD} {nmos N3 X ENB x_n VSS} {nmos N3 x_n XB VSS VSS}
    }
}

# Device order of each sub-cell in its rows, by schematic number: the clocked devices of the flip-flop and
# the latch sit together, so that ck and ckb stay short
set orders {
    dff {3 4 5 6 7 10 13 14 15 16 17 20 1 2 8 9 11 12 18 19}
    latch {3 4 5 8 1 2 6 7}
    phase {7 8 9 10 1 2 3 4 5 6 11 12 13 14 15 16}
    qdrive {1 2 3 4 5 8 9 10 6 7 11 12}
    tdrive {1 2 3 6 7 8 4 5}
}

# One placed sub-cell: ports map to the top nets, inner nets take the instance's prefix. A mirrored one is
# drawn flipped and in reverse order, as the mirror image of its twin.
proc group {prefix template ports {mirror 0}} {
    set devices [dict get $::groups $template]
    set names {}
    foreach index [dict get $::orders $template] {
        lassign [lindex $devices [expr {$index - 1}]] kind key d g s b
        set nets {}
        foreach net [list $d $g $s $b] {
            if {[dict exists $ports $net]} {
                lappend nets [dict get $ports $net]
            } elseif {$net in {VDD VSS}} {
                lappend nets $net
            } else {
                lappend nets ${prefix}_$net
            }
        }
        lappend names [mos X${prefix}M$index $kind $key $nets]
    }
    if {$mirror} {
        lappend ::flipped {*}$names
        set names [lreverse $names]
    }
    return $names
}

# Plain devices of the top schematic
proc devices {list} {
    set names {}
    foreach device $list {
        lassign $device name kind key d g s b
        lappend names [mos X$name $kind $key [list $d $g $s $b]]
    }
    return $names
}

# A drain or source that feeds gates of its own row leaves upwards into their channel, so the net needs no
# second track and no trunk. Beside a 0.13 um gate the stub moves out by 0.21 um to clear the gate pad, and
# a metal 2 bridge joins it to the contact. The bridge is as tall as the contact's own metal 2, since a
# shorter one leaves a 0.01 um notch between that metal and the stub.
proc lift {nets} {
    set ::lifted {}
    for {set r 0} {$r < [llength $::rows]} {incr r} {
        foreach inst [lindex $::rows $r] {
            lassign [dict get $::instances $inst] cell terms
            foreach pin [lindex $::cells($cell) 1] {
                lassign $pin term x y
                if {$term ni {D S} || [dict get $terms $term] ni $nets} continue
                if {$inst in $::flipped} {set x [expr {-$x}]}
                set dx [expr {abs($x) < 0.3 ? ($x < 0 ? -0.21 : 0.21) : 0}]
                dict set ::pinmoves $inst $term [list $dx up]
                lappend ::lifted [list $inst $r $x $y $dx]
            }
        }
    }
}

proc stub_bridges {} {
    foreach item $::lifted {
        lassign $item inst r x y dx
        if {$dx == 0} continue
        lassign [dict get $::instances $inst] cell
        lassign [lindex $::cells($cell) 0] a b
        set low -0.1
        set high 0.1
        foreach rect [dict get [lindex [readmag $cell] 0] metal2] {
            set low [expr {min($low, [lindex $rect 1] - $y)}]
            set high [expr {max($high, [lindex $rect 3] - $y)}]
        }
        set ox [expr {$::originx($inst) + $x}]
        set oy [expr {$::rowy($r) - $b + $y}]
        paintrect metal2 [expr {$ox - 0.1}] [expr {$oy + $low}] [expr {$ox + $dx + ($dx > 0 ? 0.1 : -0.1)}] [expr {$oy + $high}]
    }
}

# The library puts a net's trunk left of its leftmost pin (a right twin's right of its rightmost), and on rows
# this wide that stretches every track of the clock and phase nets to the edge of the block. We take the free
# spot that needs the least track instead, and a twin takes the mirror image of its partner's, so that both
# phases keep equal wires. Twins whose spans lie apart share one track, so a left twin's trunk stays left of
# its tracks' right ends and a right twin's right of their left ends. route_rows runs at the global level,
# where ::net and ::list are the net being placed and its tracks, and its search keeps the ::trunkx set here.
rename trunk_free library_trunk_free
proc trunk_free {x y0 y1} {
    set twin [lsearch -exact $::twins $::net]
    set righttwin [expr {$twin >= 0 && $twin % 2}]
    set lefttwin [expr {$twin >= 0 && !($twin % 2)}]
    set lowest -1e9
    set highest 1e9
    set left 1e9
    set right -1e9
    foreach track $::list {
        lassign $track ty a b
        set left [expr {min($left, $a)}]
        set right [expr {max($right, $b)}]
        if {$righttwin} {set lowest [expr {max($lowest, $a)}]}
        if {$lefttwin} {set highest [expr {min($highest, $b)}]}
    }

    # Mirror of the partner's trunk
    if {$twin >= 0} {
        set partner [lindex $::twins [expr {$righttwin ? $twin - 1 : $twin + 1}]]
        foreach trunk $::trunks {
            if {[lindex $trunk 3] ne $partner} continue
            set spot [snap [expr {2*$::axis - [lindex $trunk 0]}]]
            if {$spot >= $lowest && $spot <= $highest && [library_trunk_free $spot $y0 $y1]} {
                set ::trunkx $spot
                return 1
            }
        }
    }

    # Least track, then nearest the middle
    set best ""
    for {set spot [snap [expr {max($lowest, $left - 3.0)}]]} {$spot <= min($highest, $right + 3.0)} {set spot [snap [expr {$spot + 0.35}]]} {
        if {![library_trunk_free $spot $y0 $y1]} continue
        set cost [expr {0.01 * abs($spot - ($left + $right) / 2.0)}]
        foreach track $::list {
            lassign $track ty a b
            set cost [expr {$cost + max(0, $a - $spot) + max(0, $spot - $b)}]
        }
        if {$best eq "" || $cost < [lindex $best 1]} {set best [list $spot $cost]}
    }
    if {$best eq ""} {return [library_trunk_free $x $y0 $y1]}
    set ::trunkx [lindex $best 0]
    return 1
}

set gap 0.8
set trackpitch 0.6
set margin 0.6
begin clkgen
narrow_cells nmos {0.3 0.13 0.3 0.6}
narrow_cells pmos {0.3 0.13 0.3 0.6}

# Charge switch drivers, Q0 mirrored
set qrow [concat \
    [group q1 qdrive {VALID VALID D D START_B p1_start_b LATE p1_late N Q1N PB Q1PB}] \
    [group q0 qdrive {VALID VALID D DB START_B p1_start_b LATE p1_late N Q0N PB Q0PB} 1]]

# Phase drivers, phase 2 mirrored
set phaserow [concat \
    [group phase1 phase {RUN RUN CK ck OTHER p2_late START_B p1_start_b P P1 PB P1B LATE p1_late}] \
    [group phase2 phase {RUN RUN CK ckb OTHER p1_late START_B p2_start_b P P2 PB P2B LATE p2_late} 1]]

# DAC2 switch drivers about the clock buffer, whose ck and ckb drains meet the phase drivers' gates in
# the channel below
set trow [concat \
    [group t1 tdrive {D D START_B p2_start_b N T1N PB T1PB}] \
    [devices {
        {M1 pmos P6 clk_b CLK VDD VDD} {M2 nmos N3 clk_b CLK VSS VSS}
        {M3 pmos P12 ck clk_b VDD VDD} {M4 nmos N6 ck clk_b VSS VSS}
        {M5 pmos P12 ckb ck VDD VDD} {M6 nmos N6 ckb ck VSS VSS}}] \
    [group t0 tdrive {D DB START_B p2_start_b N T0N PB T0PB} 1]]

# Synchroniser
set syncrow [concat \
    [group sync1 dff {D clear_b CK ck CKB ckb CLR clear CLRB clear_b Q sync1_q}] \
    [group sync2 dff {D sync1_q CK ck CKB ckb CLR clear CLRB clear_b Q sync2_q} 1]]

# Clear, RUN and RST drivers, BS flip-flop, comparator clock
set seqrow [concat \
    [devices {
        {M7 pmos P6 clear EN VDD VDD} {M8 pmos P6 clear READY VDD VDD}
        {M9 nmos N3 clear READY clear_x VSS} {M10 nmos N3 clear_x EN VSS VSS}
        {M11 pmos P6 clear_b clear VDD VDD} {M12 nmos N3 clear_b clear VSS VSS}
        {M53 pmos P10 RST sync2_q VDD VDD} {M54 nmos N5 RST sync2_q VSS VSS}
        {M55 pmos P10 RUN RST VDD VDD} {M56 nmos N5 RUN RST VSS VSS}
        {M57 pmos P10 RSTB RST VDD VDD} {M58 nmos N5 RSTB RST VSS VSS}}] \
    [group bsm latch {IN D EN ck ENB ckb X bs_m XB bs_mb}] \
    [group bss latch {IN bs_mb EN ckb ENB ck X bs_s XB bs_q} 1] \
    [devices {
        {M59 pmos P6 ckc_b RUN VDD VDD} {M60 pmos P6 ckc_b ck VDD VDD}
        {M61 nmos N3 ckc_b ck ckc_b_x VSS} {M62 nmos N3 ckc_b_x RUN VSS VSS}
        {M63 pmos P10 CKC ckc_b VDD VDD} {M64 nmos N5 CKC ckc_b VSS VSS}
        {M149 pmos P20 BS bs_s VDD VDD} {M150 nmos N10 BS bs_s VSS VSS}}]]

set twins {P1 P2 P1B P2B Q1N Q0N Q1PB Q0PB T1N T0N T1PB T0PB p1_start_b p2_start_b p1_late p2_late}
foreach net {select_b select_b_x n_x n_y} {lappend twins q1_$net q0_$net}
foreach net {select_b n_x} {lappend twins t1_$net t0_$net}
foreach net {start_b_x1 start_b_x2 mid delay} {lappend twins phase1_$net phase2_$net}

set rows [list $qrow $phaserow $trow $syncrow $seqrow]
lift [concat p1_start_b p2_start_b [lmap net {mid delay} {list phase1_$net phase2_$net}]]

place_rows

# Every row is centred on one axis, so that the mirrored halves of the driver rows meet on it
set width 0
for {set r 0} {$r < $nrows} {incr r} {set width [expr {max($width, $rowright($r))}]}
set axis [expr {$width / 2.0}]
for {set r 0} {$r < $nrows} {incr r} {
    set shift [snap [expr {($width - $rowright($r)) / 2.0}]]
    foreach inst [lindex $rows $r] {set originx($inst) [snap [expr {$originx($inst) + $shift}]]}
    set rowright($r) [expr {$rowright($r) + $shift}]
}

route_rows
stub_bridges
widen_pads

finish {CLK EN READY D DB VALID RUN RST RSTB CKC P1 P1B P2 P2B Q1N Q1PB Q0N Q0PB T1N T1PB T0N T0PB BS VDD VSS}
