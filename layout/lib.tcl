# DOBEX layout helpers shared by the leaf scripts: the kit's generators placed in rows and wired on
# fixed tracks (M2 stubs from the pins, one M3 track a net in each channel between rows, M4 trunks
# joining a net's tracks). A leaf script sets size, split and its rows, then calls begin, place_rows,
# route_rows and finish. No general placer or router: the script orders every device by hand.

set gridstep 0.005

proc snap {v} {
    return [format %.3f [expr {round($v / $::gridstep) * $::gridstep}]]
}

proc paintrect {layer x0 y0 x1 y1} {
    box values [snap [expr {min($x0,$x1)}]] [snap [expr {min($y0,$y1)}]] \
        [snap [expr {max($x0,$x1)}]] [snap [expr {max($y0,$y1)}]]
    paint $layer
}

proc pad {layers x y half} {
    foreach layer $layers {
        paintrect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
    }
}

# Metal2 from a pin up to its Metal3 track
proc stub {x y ty} {
    paintrect metal2 [expr {$x-0.1}] $y [expr {$x+0.1}] $ty
    pad metal2 $x $ty 0.15
    pad via2 $x $ty 0.1
}

proc sizeof {key field} {
    return [dict get [dict get $::size $key] $field]
}

proc unitcount {key} {
    return [expr {[dict exists $::split $key] ? [dict get $::split $key] : 1}]
}

# Read a saved cell back: rectangles by layer and labels, in um
proc readmag {name} {
    set scale 0.01
    set layer ""
    set rects [dict create]
    set labels {}
    set fh [open $name.mag]
    foreach line [split [read $fh] "\n"] {
        if {[regexp {^magscale 1 2} $line]} {set scale 0.005}
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend rects $layer [list [expr {$a*$scale}] [expr {$b*$scale}] [expr {$c*$scale}] [expr {$d*$scale}]]
        }
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)} $line -> lay a b text]} {
            lappend labels [list $text $lay [expr {$a*$scale}] [expr {$b*$scale}]]
        }
    }
    close $fh
    set bbox {1e9 1e9 -1e9 -1e9}
    dict for {lay list} $rects {
        if {$lay eq "checkpaint"} continue
        foreach r $list {
            lassign $r a b c d
            lassign $bbox p q s t
            set bbox [list [expr {min($a,$p)}] [expr {min($b,$q)}] [expr {max($c,$s)}] [expr {max($d,$t)}]]
        }
    }
    return [list $rects $labels $bbox]
}

# Pins of a generated cell: {terminal x y direction kind}, where the stub leaves (x, y)
proc ring_corner {rects} {
    foreach lay {psubdiffcont nsubdiffcont} {
        if {[dict exists $rects $lay]} {
            set left 1e9
            set bottom 1e9
            foreach r [dict get $rects $lay] {
                lassign $r a b c d
                set left [expr {min($left, ($a+$c)/2.0)}]
                set bottom [expr {min($bottom, ($b+$d)/2.0)}]
            }
            return [list $left $bottom]
        }
    }
    error "no guard ring"
}

proc mos_pins {rects labels} {
    set pins {}
    set strips {}
    foreach lay {ndiffc pdiffc} {
        if {[dict exists $rects $lay]} {
            foreach r [dict get $rects $lay] {
                lassign $r a b c d
                lappend strips [list [expr {($a+$c)/2.0}] [expr {($b+$d)/2.0}]]
            }
        }
    }
    set index 0
    foreach s [lsort -real -index 0 $strips] {
        lassign $s x y
        lappend pins [list [expr {$index % 2 ? "S" : "D"}] $x $y down m2]
        incr index
    }
    set best {}
    foreach r [dict get $rects polycont] {
        lassign $r a b c d
        if {$b < 0} continue
        set x [expr {($a+$c)/2.0}]
        if {$best eq "" || abs($x) < abs([lindex $best 0])} {set best [list $x $d]}
    }
    lappend pins [list G {*}$best up gate]
    lappend pins [list B {*}[ring_corner $rects] down ring]

    # A lone bottom gate contact is under the metal 1 minimum area, so it gets a wider plate
    set bottoms {}
    foreach r [dict get $rects polycont] {
        lassign $r a b c d
        if {$b < 0} {lappend bottoms $r}
    }
    if {[llength $bottoms] == 1} {
        lassign [lindex $bottoms 0] a b c d
        set x [expr {($a+$c)/2.0}]
        lappend pins [list - $x [expr {($b+$d)/2.0}] none plate]
    }
    return $pins
}

proc res_pins {rects labels} {
    set pins {}
    foreach l $labels {
        lassign $l text lay x y
        if {[string match R1* $text]} {lappend pins [list $text $x $y up m2]}
        if {[string match R2* $text]} {lappend pins [list $text $x $y down m2]}
    }
    lappend pins [list B {*}[ring_corner $rects] down ring]
    return $pins
}

proc cap_pins {rects labels bbox} {
    lassign $bbox a b c d
    return [list [list C1 0 0 up m6] [list C2 0 [expr {$b + 0.5}] down m5]]
}

# One generated cell per distinct device; returns the cell name
proc device {kind params} {
    set name [string map {. p " " _ - m} "$kind $params"]
    if {[info exists ::cells($name)]} {return $name}
    load $name
    switch $kind {
        nmos {sg13g2::sg13_lv_nmos_draw [dict merge [sg13g2::sg13_lv_nmos_defaults] $::mosopts $params]}
        pmos {sg13g2::sg13_lv_pmos_draw [dict merge [sg13g2::sg13_lv_pmos_defaults] $::mosopts $params]}
        rppd {sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] {bar 0 guard 1} $params]}
        cmim {sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] $params]}
    }
    save $name
    lassign [readmag $name] rects labels bbox
    switch $kind {
        nmos - pmos {set pins [mos_pins $rects $labels]}
        rppd {set pins [res_pins $rects $labels]}
        cmim {set pins [cap_pins $rects $labels $bbox]}
    }
    set ::cells($name) [list $bbox $pins]
    return $name
}

# Gates joined in metal 1 at both ends; the ring sits 0.3 um further out to leave room for our gate via

# Gates joined in metal 1 at both ends; the ring sits 0.3 um further out to leave room for our gate via
set rules $sg13g2::ruleset
set ringspace [expr {[dict get $rules diff_gate_space] + [dict get $rules diff_surround] + [dict get $rules contact_size]/2.0 + 0.3}]
set mosopts [list guard 1 conn_gates 1 topc 1 botc 1 viagate 0 set_y_to_guard $ringspace]

# A leaf's top cell: its own folder for the generated cells, the GDS beside the others in build/layout.
# flipped lists instances drawn mirrored, twins pairs of nets whose tracks and trunks mirror each other,
# pinmoves moves a pin's stub, scrbands names channel bands whose trunks get a mirror image about axis
proc begin {name} {
    set ::top $name
    file mkdir build/layout/$name
    cd build/layout/$name
    foreach stale [glob -nocomplain *.mag] {file delete $stale}
    set ::stacks {}
    set ::instances [dict create]
    foreach {var value} {flipped {} twins {} pinmoves {} scrbands {} axis 0 gap 1.5 trackpitch 0.9 margin 0.8} {
        if {![info exists ::$var]} {set ::$var $value}
    }
}

# A MOS unit, or a dummy with the given number of fingers
proc mos {name kind key nets {fingers 0}} {
    set units [unitcount $key]
    set finger [expr {double([sizeof $key w]) / [sizeof $key nf]}]
    set nf [expr {$fingers ? $fingers : max(1, [sizeof $key nf] / $units)}]
    if {!$fingers} {set finger [expr {double([sizeof $key w]) / $units / $nf}]}
    set cell [device $kind [list w [snap $finger] l [sizeof $key l] nf $nf]]
    lassign $nets d g s b
    dict set ::instances $name [list $cell [list D $d G $g S $s B $b]]
    return $name
}

proc cap {name key top bottom {w 0} {l 0}} {
    if {$w == 0} {set w [sizeof $key w]; set l [sizeof $key l]}
    set cell [device cmim [list w $w l $l]]
    dict set ::instances $name [list $cell [list C1 $top C2 $bottom]]
    return $name
}

# Resistor array: ends is a list of {top bottom} per element, left to right
proc resarray {name key w l ends} {
    set cell [device rppd [list w $w l [snap $l] nx [llength $ends]]]
    set nets [list B VSS]
    set i 0
    foreach e $ends {
        lassign $e t b
        if {[llength $ends] == 1} {
            lappend nets R1 $t R2 $b
        } else {
            lappend nets R1_$i $t R2_$i $b
        }
        incr i
    }
    dict set ::instances $name [list $cell $nets]
    return $name
}

# Series chain of units from net a to net b over the given array positions
proc chain {endsvar positions a b prefix} {
    upvar $endsvar ends
    set n [llength $positions]
    set prev $a
    set k 0
    foreach p $positions {
        incr k
        set next [expr {$k == $n ? $b : "${prefix}_$k"}]
        if {$k % 2} {lset ends $p [list $prev $next]} else {lset ends $p [list $next $prev]}
        set prev $next
    }
}


# OTA1 resistors: CMX sense (RM), CMFB sense (RS), Miller zero (RZ), interleaved ABBA
proc abba {count} {
    set order {}
    for {set i 0} {$i < $count} {incr i} {
        lappend order [expr {($i % 4 == 0 || $i % 4 == 3) ? "A" : "B"}]
    }
    return $order
}
proc interleaved {name key a1 b1 a2 b2 prefixa prefixb} {
    set units [unitcount $key]
    set w [sizeof $key w]
    set l [expr {double([sizeof $key l]) / $units}]
    set ends [lrepeat [expr {2*$units + 2}] {VSS VSS}]
    set posa {}
    set posb {}
    set i 1
    foreach code [abba [expr {2*$units}]] {
        if {$code eq "A"} {lappend posa $i} else {lappend posb $i}
        incr i
    }
    chain ends $posa $a1 $b1 $prefixa
    chain ends $posb $a2 $b2 $prefixb
    return [resarray $name $key $w $l $ends]
}

proc pins {inst} {
    lassign [dict get $::instances $inst] cell nets
    set list [lindex $::cells($cell) 1]
    set moved {}
    foreach pin $list {
        lassign $pin term x y dir kind
        if {$inst in $::flipped} {set x [expr {-$x}]}
        if {[dict exists $::pinmoves $inst $term]} {
            lassign [dict get $::pinmoves $inst $term] dx dir
            set x [expr {$x + $dx}]
        }
        lappend moved [list $term $x $y $dir $kind]
    }
    return $moved
}

proc extend {key x} {
    if {[dict exists $::segments $key]} {
        lassign [dict get $::segments $key] a b
        dict set ::segments $key [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
    } else {
        dict set ::segments $key [list $x $x]
    }
}

proc trunk_free {x y0 y1} {
    foreach t $::trunks {
        lassign $t tx ta tb
        if {abs($tx-$x) < 0.7 && $y0 < $tb + 0.5 && $y1 > $ta - 0.5} {return 0}
    }
    foreach s $::stacks {
        lassign $s sx sy
        if {abs($sx-$x) < 0.7 && $sy > $y0 - 0.5 && $sy < $y1 + 0.5} {return 0}
    }
    return 1
}

# Row heights, then the cells left to right in each row (rowright holds each row's right edge);
# a script may move a cell's originx before route_rows
proc place_rows {} {
    uplevel #0 {
        # Pins by row and direction
        set nrows [llength $rows]
        set rowheight {}
        for {set r 0} {$r < $nrows} {incr r} {
            set height 0
            foreach inst [lindex $rows $r] {
                lassign [dict get $instances $inst] cell nets
                lassign [lindex $cells($cell) 0] a b c d
                set height [expr {max($height, $d-$b)}]
            }
            lappend rowheight $height
        }

        # Cells left to right in each row
        for {set r 0} {$r < $nrows} {incr r} {
            set x 0
            foreach inst [lindex $rows $r] {
                lassign [dict get $instances $inst] cell nets
                lassign [lindex $cells($cell) 0] a b c d
                set originx($inst) [snap [expr {$inst in $flipped ? $x + $c : $x - $a}]]
                set x [expr {$x + ($c - $a) + $gap}]
            }
            set rowright($r) [expr {$x - $gap}]
        }
    }
}

# Channels between the rows with one track a net, the cells placed, their stubs, tracks and trunks
proc route_rows {} {
    uplevel #0 {
        load $top
        # Nets reaching each channel: below row r is channel r, above it channel r+1
        set spans [dict create]
        for {set r 0} {$r < $nrows} {incr r} {
            foreach inst [lindex $rows $r] {
                lassign [dict get $instances $inst] cell nets
                foreach pin [pins $inst] {
                    lassign $pin term x y dir kind
                    if {$dir eq "none"} continue
                    set net [dict get $nets $term]
                    set key [expr {$dir eq "up" ? [list [expr {$r+1}] lower $net] : [list $r upper $net]}]
                    set x [expr {$originx($inst) + $x}]
                    if {[dict exists $spans $key]} {
                        lassign [dict get $spans $key] a b
                        dict set spans $key [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
                    } else {
                        dict set spans $key [list $x $x]
                    }
                }
            }
        }

        # Short nets get the tracks next to their row, so their stubs stay short
        for {set c 0} {$c <= $nrows} {incr c} {set lower($c) {}; set upper($c) {}}
        set sharing [dict create]
        foreach {left right} $twins {
            dict for {key span} $spans {
                lassign $key c band net
                if {$net ne $left || ![dict exists $spans [list $c $band $right]]} continue
                if {[lindex $span 1] + 1.0 < [lindex [dict get $spans [list $c $band $right]] 0]} {
                    dict set sharing [list $c $band $right] $left
                }
            }
        }
        dict for {key span} $spans {
            lassign $key c band net
            lassign $span a b
            if {[dict exists $sharing $key]} continue
            lappend $band\($c\) [list $net [expr {$b - $a}]]
        }
        for {set c 0} {$c <= $nrows} {incr c} {
            set lower($c) [lmap n [lsort -real -index 1 $lower($c)] {lindex $n 0}]
            set upper($c) [lmap n [lsort -real -decreasing -index 1 $upper($c)] {lindex $n 0}]
        }

        # Channel and row positions, bottom up
        set y 0
        for {set r 0} {$r <= $nrows} {incr r} {
            set nl [llength $lower($r)]
            set nu [llength $upper($r)]
            set chan($r) $y
            set i 0
            foreach net $lower($r) {
                set track($r,lower,$net) [expr {$y + $margin + $i*$trackpitch}]
                incr i
            }
            set y [expr {$y + $margin + $nl*$trackpitch + ($nl && $nu ? 1.5 : 0)}]
            set i 0
            foreach net $upper($r) {
                set track($r,upper,$net) [expr {$y + $i*$trackpitch}]
                incr i
            }
            set y [expr {$y + $nu*$trackpitch + $margin}]
            dict for {key left} $sharing {
                lassign $key c band net
                if {$c == $r} {set track($r,$band,$net) $track($r,$band,$left)}
            }
            if {$r < $nrows} {
                set rowy($r) $y
                puts "ROW $r at $y height [lindex $rowheight $r] lower [llength $lower($r)] upper [llength $upper($r)]"
                set y [expr {$y + [lindex $rowheight $r]}]
            }
        }

        # Place cells and draw the stubs; collect track extents
        set segments [dict create]

        for {set r 0} {$r < $nrows} {incr r} {
            foreach inst [lindex $rows $r] {
                lassign [dict get $instances $inst] cell nets
                lassign [lindex $cells($cell) 0] a b c d
                set ox $originx($inst)
                set oy [snap [expr {$rowy($r) - $b}]]
                box values 0 0 0 0
                if {$inst in $flipped} {
                    getcell $cell h child 0 0 parent $ox $oy
                } else {
                    getcell $cell child 0 0 parent $ox $oy
                }
                identify $inst
                foreach pin [pins $inst] {
                    lassign $pin term px py dir kind
                    if {$kind eq "plate"} {
                        paintrect metal1 [expr {$ox+$px-0.3}] [expr {$oy+$py-0.105}] [expr {$ox+$px+0.3}] [expr {$oy+$py+0.105}]
                        continue
                    }
                    set net [dict get $nets $term]
                    set px [expr {$ox + $px}]
                    set py [expr {$oy + $py}]
                    if {$dir eq "up"} {
                        set ty $track([expr {$r+1}],lower,$net)
                        extend [list [expr {$r+1}] lower $net] $px
                    } else {
                        set ty $track($r,upper,$net)
                        extend [list $r upper $net] $px
                    }
                    switch $kind {
                        m2 {
                            stub $px $py $ty
                        }
                        gate {
                            set py [expr {$py + 0.13}]
                            pad {metal1 metal2} $px $py 0.15
                            pad via1 $px $py 0.1
                            stub $px $py $ty
                        }
                        ring {
                            pad {metal1 metal2} $px $py 0.15
                            pad via1 $px $py 0.1
                            stub $px $py $ty
                        }
                        m6 {
                            set end [expr {$ty > $py ? $ty + 0.82 : $ty - 0.82}]
                            paintrect metal6 [expr {$px-0.82}] $py [expr {$px+0.82}] $end
                            pad via5 $px $ty 0.31
                            pad via4 $px $ty 0.1
                            pad metal4 $px $ty 0.2
                            pad via3 $px $ty 0.1
                            lappend ::stacks [list $px $ty]
                        }
                        m5 {
                            paintrect metal5 [expr {$px-0.5}] $py [expr {$px+0.5}] [expr {$ty-0.31}]
                            pad metal5 $px $ty 0.31
                            pad via4 $px $ty 0.1
                            pad metal4 $px $ty 0.2
                            pad via3 $px $ty 0.1
                            lappend ::stacks [list $px $ty]
                        }
                    }
                }
            }
        }

        # Nets with tracks in more than one channel get a metal 4 trunk, left of their leftmost pin (B twins:
        # right of their rightmost)
        set tracks [dict create]
        dict for {key span} $segments {
            lassign $key c band net
            dict lappend tracks $net [list $track($c,$band,$net) {*}$span [expr {[list $c $band] in $scrbands}]]
        }
        set scrlow 1e9
        set scrhigh -1e9
        foreach band $scrbands {
            lassign $band c side
            foreach net [set ${side}($c)] {
                set scrlow [expr {min($scrlow, $track($c,$side,$net))}]
                set scrhigh [expr {max($scrhigh, $track($c,$side,$net))}]
            }
        }
        set trunks {}
        dict for {net list} $tracks {
            set ys {}
            set xmin 1e9
            set xmax -1e9
            foreach t $list {
                lassign $t ty a b
                lappend ys $ty
                set xmin [expr {min($xmin, $a)}]
                set xmax [expr {max($xmax, $b)}]
            }
            set step -0.7
            set x0 [expr {$xmin - 0.8}]
            set twin [lsearch -exact $twins $net]
            if {$twin >= 0 && $twin % 2} {
                set step 0.7
                set x0 [expr {$xmax + 0.8}]
            }
            set y0 [tcl::mathfunc::min {*}$ys]
            set y1 [tcl::mathfunc::max {*}$ys]
            set trunkx ""
            if {[llength $list] > 1} {
                set trunkx [snap $x0]
                while {![trunk_free $trunkx $y0 $y1]} {set trunkx [snap [expr {$trunkx + $step}]]}
                lappend trunks [list $trunkx $y0 $y1 $net]
                paintrect metal4 [expr {$trunkx-0.15}] $y0 [expr {$trunkx+0.15}] $y1
            }
            set mirrorx [expr {$trunkx ne "" && $twin < 0 ? [snap [expr {2*$axis - $trunkx}]] : ""}]
            set mirrored 0
            foreach t $list {
                lassign $t ty a b scr
                if {$trunkx ne ""} {
                    set a [expr {min($a, $trunkx)}]
                    set b [expr {max($b, $trunkx)}]
                    pad via3 $trunkx $ty 0.1
                    pad metal4 $trunkx $ty 0.2
                }
                if {$scr && $twin < 0} {
                    lassign [list [expr {min($a, 2*$axis - $b)}] [expr {max($b, 2*$axis - $a)}]] a b
                    if {$mirrorx ne ""} {
                        pad via3 $mirrorx $ty 0.1
                        pad metal4 $mirrorx $ty 0.2
                        set mirrored 1
                    }
                }
                set b [expr {max($b, $a + 0.3)}]
                paintrect metal3 [expr {$a-0.15}] [expr {$ty-0.15}] [expr {$b+0.15}] [expr {$ty+0.15}]
            }

            # the part of the trunk beside the SCR row gets its mirror image
            if {$mirrored} {
                paintrect metal4 [expr {$mirrorx-0.15}] [expr {max($y0, $scrlow)}] [expr {$mirrorx+0.15}] [expr {min($y1, $scrhigh)}]
            }
            set where($net) [lindex $list 0]
        }
    }
}

# Substrate ring around rows first to last, in the channel gaps, tied to the VSS trunk
proc guard_rows {first last} {
    set ::first $first
    set ::last $last
    uplevel #0 {
        set yb [expr {($track($first,lower,[lindex $lower($first) end]) + $track($first,upper,[lindex $upper($first) 0])) / 2.0}]
        set yt [expr {$track([expr {$last+1}],lower,[lindex $lower([expr {$last+1}]) end]) + 1.0}]
        set xl [expr {[tcl::mathfunc::min {*}[lmap t $trunks {lindex $t 0}]] - 1.0}]
        set xr 0
        for {set r $first} {$r <= $last} {incr r} {set xr [expr {max($xr, $rowright($r))}]}
        set xr [expr {$xr + 1.0}]
        load otaring
        tech unlock *
        box values 0 0 0 0
        sg13g2::guard_ring [expr {$xr - $xl}] [expr {$yt - $yb}] [dict merge $sg13g2::ruleset \
            {plus_diff_type psd plus_contact_type psc sub_type psub guard_sub_type psub}]
        tech revert
        save otaring
        load $top
        getcell otaring child 0 0 parent [snap [expr {($xl+$xr)/2.0}]] [snap [expr {($yb+$yt)/2.0}]]
        identify XRING
        foreach t $trunks {
            lassign $t tx ta tb net
            if {$net eq "VSS"} {
                pad {metal1 metal2 metal3 metal4} $tx $yb 0.2
                foreach via {via1 via2 via3} {pad $via $tx $yb 0.1}
            }
        }
    }
}

# Ports in the schematic's order, then the probed inner nets, labelled on their tracks; writes the GDS
# beside the other leaves'
proc finish {ports {extra {}}} {
    set ::ports $ports
    set ::extra $extra
    uplevel #0 {
        set index 0
        foreach net [concat $ports $extra] {
            lassign $where($net) ty a b
            box values [snap $a] [snap [expr {$ty-0.15}]] [snap [expr {$a+0.3}]] [snap [expr {$ty+0.15}]]
            label $net c metal3
            if {$net in $ports} {
                port make [incr index]
            }
        }

        select top cell
        save $top
        gds write ../$top.gds
        quit -noprompt
    }
}
