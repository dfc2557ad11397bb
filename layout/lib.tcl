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

# Fingers under 0.5 um: the generator puts the gate contacts 0.12 um from the source and drain metal and
# leaves those pads under the Metal1 area rule, so these cells are drawn first with the gate contacts
# moved out, and their pads are widened once placed
proc narrow_cells {kind sizes} {
    set saved $::mosopts
    lappend ::mosopts gate_to_polycont 0.36
    foreach {w l} $sizes {device $kind [list w [snap $w] l $l nf 1]}
    set ::mosopts $saved
}

proc widen_pads {} {
    for {set r 0} {$r < $::nrows} {incr r} {
        foreach inst [lindex $::rows $r] {
            lassign [dict get $::instances $inst] cell nets
            if {![regexp {_w_(\d+)p(\d+)_} $cell -> units decimals] || "$units.$decimals" >= 0.5} continue
            lassign [lindex $::cells($cell) 0] a b c d
            set oy [snap [expr {$::rowy($r) - $b}]]
            foreach pin [pins $inst] {
                lassign $pin term px py dir kind
                if {$kind ne "m2"} continue
                set x [expr {$::originx($inst) + $px}]
                set y [expr {$oy + $py}]
                paintrect metal1 [expr {$x-0.15}] [expr {$y-0.16}] [expr {$x+0.15}] [expr {$y+0.16}]
            }
        }
    }
}

# A leaf's top cell: its own folder for the generated cells, the GDS beside the others in build/layout.
# flipped lists instances drawn mirrored, twins pairs of nets whose tracks and trunks mirror each other,
# pinmoves moves a pin's stub, scrbands names channel bands whose trunks get a mirror image about axis,
# trackorder gives a band's nets bottom up in place of the order by span, and twists {channel band left
# right} names twins that cross the axis in a band: each takes its own track left of the axis and its
# twin's right of it, and they swap at the axis.
# bridges {left right channel band channel band} names twins that sit on opposite sides of the axis in
# two bands, such as a latch's cross-coupled outputs: each pair shares a track in either band, and each
# net climbs across the axis over the row between them in place of a trunk
proc begin {name} {
    set ::top $name
    file mkdir build/layout/$name
    cd build/layout/$name
    foreach stale [glob -nocomplain *.mag] {file delete $stale}
    set ::stacks {}
    set ::instances [dict create]
    foreach {var value} {flipped {} twins {} pinmoves {} scrbands {} trackorder {} twists {} bridges {} axis 0 gap 1.5 trackpitch 0.9 margin 0.8} {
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

# Series chain of units from net a to net b over the given array positions. A chain starts at the top
# of its first unit, or with low at its bottom, so that with an even number of units both ends leave
# downwards
proc chain {endsvar positions a b prefix {low 0}} {
    upvar $endsvar ends
    set n [llength $positions]
    set prev $a
    set k 0
    foreach p $positions {
        incr k
        set next [expr {$k == $n ? $b : "${prefix}_$k"}]
        if {($k % 2) != $low} {lset ends $p [list $prev $next]} else {lset ends $p [list $next $prev]}
        set prev $next
    }
}

# A B B A order of count units
proc abba {count} {
    set order {}
    for {set i 0} {$i < $count} {incr i} {
        lappend order [expr {($i % 4 == 0 || $i % 4 == 3) ? "A" : "B"}]
    }
    return $order
}
proc interleaved {name key a1 b1 a2 b2 prefixa prefixb {low 0}} {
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
    chain ends $posa $a1 $b1 $prefixa $low
    chain ends $posb $a2 $b2 $prefixb $low
    return [resarray $name $key $w $l $ends]
}

# An integrating capacitor pair in rows of square units, one row a pattern of codes: A and B for the two
# halves ({top bottom} each), D for a dummy
proc cap_rows {prefix key a b patterns} {
    set side [expr {[sizeof $key w] / 2.0}]
    set rows {}
    set k 0
    foreach pattern $patterns {
        set row {}
        foreach code $pattern {
            incr k
            switch $code {
                A {lappend row [cap ${prefix}A$k $key {*}$a $side $side]}
                B {lappend row [cap ${prefix}B$k $key {*}$b $side $side]}
                D {lappend row [cap ${prefix}D$k $key VSS VSS $side $side]}
            }
        }
        lappend rows $row
    }
    return $rows
}

# The OTA's Miller and CMFB sense capacitors in halves, A B B A with dummies at the ends
proc ota_caps {outp outn} {
    set caps {}
    foreach {key a b} [list CC [list ZP $outp] [list ZN $outn] CS {SENP CMS} {SENN CMS}] {
        set w [expr {double([sizeof $key w]) / [unitcount $key]}]
        set l [sizeof $key l]
        set k 0
        foreach code {D A B B A D} {
            incr k
            switch $code {
                A {lappend caps [cap X${key}P$k $key {*}$a $w $l]}
                B {lappend caps [cap X${key}N$k $key {*}$b $w $l]}
                D {lappend caps [cap X${key}D$k $key VSS VSS $w $l]}
            }
        }
    }
    return $caps
}

# The OTA's PMOS rows, shared by both integrators: the input pair as a cross-coupled quad in two rows
# with dummies and the tail halves, then the output sources and the CMFB amplifier
proc ota_prows {sump sumn outp outn bias} {
    set prow1 [list \
        [mos XM1D1 pmos M1 {TAIL TAIL TAIL TAIL} 2] \
        [mos XM1P1 pmos M1 [list XP $sump TAIL TAIL]] [mos XM1N1 pmos M1 [list XN $sumn TAIL TAIL]] \
        [mos XM1D2 pmos M1 {TAIL TAIL TAIL TAIL} 2] \
        [mos XMTA pmos MT [list TAIL $bias VDD VDD]] [mos XMB pmos MB [list $bias $bias VDD VDD]]]
    set prow2 [list \
        [mos XM1D3 pmos M1 {TAIL TAIL TAIL TAIL} 2] \
        [mos XM1N2 pmos M1 [list XN $sumn TAIL TAIL]] [mos XM1P2 pmos M1 [list XP $sump TAIL TAIL]] \
        [mos XM1D4 pmos M1 {TAIL TAIL TAIL TAIL} 2] \
        [mos XMTB pmos MT [list TAIL $bias VDD VDD]]]
    set prow3 [list \
        [mos XM6P pmos M6 [list $outp $bias VDD VDD]] [mos XM6N pmos M6 [list $outn $bias VDD VDD]] \
        [mos XMCT pmos MCT [list CT $bias VDD VDD]] \
        [mos XMCA pmos MCA {CF CMS CT CT}] [mos XMCB pmos MCA {CD VCM CT CT}]]
    return [list $prow1 $prow2 $prow3]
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

# The twin a net swaps tracks with in a band, or nothing
proc twisted {c band net} {
    foreach twist $::twists {
        lassign $twist tc tband left right
        if {$tc != $c || $tband ne $band} continue
        if {$net eq $left} {return $right}
        if {$net eq $right} {return $left}
    }
    return ""
}

# A net's crossing of the axis: metal 4 from (x0, y0) to ym, metal 5 across at ym, as wide as the axis
# plus or minus reach, and metal 4 down or up to (x1, y1). The columns are as wide as their pads, since
# a short one between two pads would leave a notch, and they are kept from later trunks
proc jumper {net x0 y0 x1 y1 ym reach} {
    foreach {x y} [list $x0 $y0 $x1 $y1] {
        pad via3 $x $y 0.1
        pad metal4 $x $y 0.2
        pad via4 $x $ym 0.1
        pad metal4 $x $ym 0.2
        paintrect metal4 [expr {$x-0.2}] [expr {min($y,$ym)}] [expr {$x+0.2}] [expr {max($y,$ym)}]
        lappend ::crossings [list $x [expr {min($y,$ym)}] [expr {max($y,$ym)}] $net]
    }
    paintrect metal5 [expr {$::axis-$reach-0.2}] [expr {$ym-0.2}] [expr {$::axis+$reach+0.2}] [expr {$ym+0.2}]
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
        foreach bridge $bridges {
            lassign $bridge left right
            foreach {c band} [lrange $bridge 2 end] {
                lassign [dict get $spans [list $c $band $left]] a b
                lassign [dict get $spans [list $c $band $right]] p q
                if {$q + 1.0 >= $a && $b + 1.0 >= $p} {error "bridge $left $right overlaps in channel $c $band"}
                dict set sharing [list $c $band $right] $left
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
        dict for {key order} $trackorder {
            lassign $key c band
            if {[lsort [set ${band}($c)]] ne [lsort $order]} {
                error "track order $key names $order but the band holds [set ${band}($c)]"
            }
            set ${band}($c) $order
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
                puts "BANDS $r lower {$lower($r)} upper {$upper($r)}"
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
                    set key [expr {$dir eq "up" ? [list [expr {$r+1}] lower $net] : [list $r upper $net]}]
                    lassign $key kc kband
                    set ty $track($kc,$kband,$net)
                    set other [twisted $kc $kband $net]
                    if {$other ne "" && $px > $axis} {
                        set ty $track($kc,$kband,$other)
                        set key [list $kc ${kband}x $net]
                    }
                    extend $key $px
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

        # Twisted twins swap tracks at the axis. Each net climbs from its left track on metal 4, crosses on
        # metal 5 and drops to its right track: the left net at 0.7 um from the axis with its metal 5 under
        # both tracks, the right net at 1.4 um with its metal 5 over them. Both tracks of both nets run to
        # 0.7 um and both metal 5 pieces to 1.4 um, so that the two carry the same wiring
        set crossings {}
        foreach twist $twists {
            lassign $twist c band left right
            set yleft $track($c,$band,$left)
            set yright $track($c,$band,$right)
            set track($c,${band}x,$left) $yright
            set track($c,${band}x,$right) $yleft
            set low [expr {min($yleft, $yright) - 0.45}]
            set high [expr {max($yleft, $yright) + 0.45}]
            foreach net [list $left $right] offset {0.7 1.4} y0 [list $yleft $yright] y1 [list $yright $yleft] ym [list $low $high] {
                extend [list $c $band $net] [snap [expr {$axis - 0.7}]]
                extend [list $c ${band}x $net] [snap [expr {$axis + 0.7}]]
                jumper $net [snap [expr {$axis - $offset}]] $y0 [snap [expr {$axis + $offset}]] $y1 [snap $ym] 1.4
            }
        }

        # Bridges: each net rises on metal 4 from its lower band, crosses the axis on metal 5 over the row
        # and drops on metal 4 to its upper band, the left net at 2.1 um from the axis, the right at 2.8,
        # clear of any twist. Tracks run to 2.1 um and metal 5 to 2.8 um for both
        set bridged {}
        foreach bridge $bridges {
            lassign $bridge left right c0 band0 c1 band1
            set middle [expr {$rowy($c0) + [lindex $rowheight $c0] / 2.0}]
            foreach net [list $left $right] offset {2.1 2.8} level {-0.45 0.45} {
                lappend bridged $net
                set sides {}
                foreach {c band} [list $c0 $band0 $c1 $band1] {
                    lassign [dict get $segments [list $c $band $net]] a b
                    lappend sides [expr {($a + $b) / 2.0 > $axis ? 1 : -1}]
                }
                lassign $sides side0 side1
                if {$side0 == $side1} {error "bridge net $net stays on one side"}
                extend [list $c0 $band0 $net] [snap [expr {$axis + $side0 * 2.1}]]
                extend [list $c1 $band1 $net] [snap [expr {$axis + $side1 * 2.1}]]
                jumper $net [snap [expr {$axis + $side0 * $offset}]] $track($c0,$band0,$net) \
                    [snap [expr {$axis + $side1 * $offset}]] $track($c1,$band1,$net) [snap [expr {$middle + $level}]] 2.8
            }
        }

        # Nets with tracks in more than one channel get a metal 4 trunk, left of their leftmost pin (B twins:
        # right of their rightmost). A twisted net's part on the far side of its trunk reaches it through
        # the crossing, so it takes no via there and counts for no channel
        set tracks [dict create]
        dict for {key span} $segments {
            lassign $key c band net
            set part [expr {[string index $band end] eq "x" ? "crossed" : ([twisted $c $band $net] ne "" ? "own" : "")}]
            dict lappend tracks $net [list $track($c,$band,$net) {*}$span [expr {[list $c $band] in $scrbands}] $part]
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
        set trunks $crossings
        dict for {net list} $tracks {
            set twin [lsearch -exact $twins $net]
            set rightside [expr {$twin >= 0 && $twin % 2}]
            set skip [expr {$rightside ? "own" : "crossed"}]
            set ys {}
            set xmin 1e9
            set xmax -1e9
            foreach t $list {
                lassign $t ty a b scr part
                if {$part ne $skip} {lappend ys $ty}
                set xmin [expr {min($xmin, $a)}]
                set xmax [expr {max($xmax, $b)}]
            }
            set step -0.7
            set x0 [expr {$xmin - 0.8}]
            if {$rightside} {
                set step 0.7
                set x0 [expr {$xmax + 0.8}]
            }
            set y0 [tcl::mathfunc::min {*}$ys]
            set y1 [tcl::mathfunc::max {*}$ys]
            set trunkx ""
            if {[llength $ys] > 1 && $net ni $bridged} {
                set trunkx [snap $x0]
                while {![trunk_free $trunkx $y0 $y1]} {set trunkx [snap [expr {$trunkx + $step}]]}
                lappend trunks [list $trunkx $y0 $y1 $net]
                paintrect metal4 [expr {$trunkx-0.15}] $y0 [expr {$trunkx+0.15}] $y1
            }
            set mirrorx [expr {$trunkx ne "" && $twin < 0 ? [snap [expr {2*$axis - $trunkx}]] : ""}]
            set mirrored 0
            foreach t $list {
                lassign $t ty a b scr part
                if {$trunkx ne "" && $part ne $skip} {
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
