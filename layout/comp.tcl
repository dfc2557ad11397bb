# DOBEX comparator layout: StrongARM and NOR latch as mirror images about a vertical axis
source layout/lib.tcl

# The library's trunk_free does not see the mirror images that scrbands paints for the shared nets, so a DB
# twin's trunk could land on one. This version checks them, and keeps a shared net's own mirror spot free.
# route_rows runs at the global level, so ::net is the net being placed.
proc trunk_free {x y0 y1} {
    set taken {}
    foreach t $::trunks {
        lassign $t tx ta tb net
        lappend taken [list $tx $ta $tb]
        if {$net ni $::twins && [llength $::scrbands]} {
            lappend taken [list [expr {2*$::axis - $tx}] $ta $tb]
        }
    }
    set spots [list $x]
    if {$::net ni $::twins && [llength $::scrbands]} {lappend spots [expr {2*$::axis - $x}]}
    foreach spot $spots {
        foreach t $taken {
            lassign $t tx ta tb
            if {abs($tx-$spot) < 0.7 && $y0 < $tb + 0.5 && $y1 > $ta - 0.5} {return 0}
        }
        foreach s $::stacks {
            lassign $s sx sy
            if {abs($sx-$spot) < 0.7 && $sy > $y0 - 0.5 && $sy < $y1 + 0.5} {return 0}
        }
    }
    return 1
}

# Rows built about the axis: left lists cells left to right, centre sits on the axis, and the right side
# is drawn as the flipped mirror image of the left, so every right cell must be its left twin's cell
set sides {}
proc mirror_row {left centre right} {
    lappend ::sides [list $left $centre $right]
    lappend ::flipped {*}$right
    return [concat $left $centre $right]
}

# Space between neighbouring cells. Two cells of one kind sit close enough that their NWells (pmos) merge,
# leaving their rings, which share one supply, 0.21 um apart. An nmos ring keeps 0.31 um from a pmos
# NWell. The kit's NW.b asks 0.62 um between separate NWells, so a pmos pair must not land in between
proc spacing {left right} {
    lassign [dict get $::instances $left] a
    lassign [dict get $::instances $right] b
    if {[string range $a 0 3] eq [string range $b 0 3]} {return $::samegap}
    return $::gap
}

# After place_rows: cell origins about the axis
proc place_mirrored {left centre right} {
    set width {}
    foreach inst [concat $left $centre $right] {
        lassign [dict get $::instances $inst] cell nets
        lassign [lindex $::cells($cell) 0] a b c d
        dict set width $inst [list $a $c]
    }
    if {[llength $left] != [llength $right]} {error "row sides differ: $left / $right"}

    set span 0
    set previous ""
    foreach inst $centre {
        lassign [dict get $width $inst] a c
        if {$previous ne ""} {set span [expr {$span + [spacing $previous $inst]}]}
        set span [expr {$span + $c - $a}]
        set previous $inst
    }
    set x [expr {$::axis - $span/2.0}]
    set previous ""
    foreach inst $centre {
        lassign [dict get $width $inst] a c
        if {$previous ne ""} {set x [expr {$x + [spacing $previous $inst]}]}
        set ::originx($inst) [snap [expr {$inst in $::flipped ? $x + $c : $x - $a}]]
        set x [expr {$x + $c - $a}]
        set previous $inst
    }

    # the innermost pair keeps clear of both ends of the centre group
    set inner [lindex $left end]
    if {[llength $centre]} {
        set x [expr {$::axis - $span/2.0}]
        set first [expr {max([spacing $inner [lindex $centre 0]], [spacing [lindex $centre end] [lindex $right 0]])}]
    } else {
        set x $::axis
        set first [expr {[spacing $inner $inner]/2.0}]
    }
    set previous ""
    foreach inst [lreverse $left] twin $right {
        lassign [dict get $width $inst] a c
        lassign [dict get $width $twin] p q
        if {abs(($c - $a) - ($q - $p)) > 0.001} {error "$inst and $twin differ in width"}
        set space [expr {$previous eq "" ? $first : [spacing $inst $previous]}]
        set x [expr {$x - $space - ($c - $a)}]
        set ::originx($inst) [snap [expr {$x - $a}]]
        set ::originx($twin) [snap [expr {2*$::axis - $x + $p}]]
        set previous $inst
    }
}

set size {
    CI1 {w 1.8  l 0.13 nf 1}
    CI2 {w 0.9  l 0.13 nf 1}
    MT  {w 12   l 0.13 nf 4}
    M1  {w 4    l 0.15 nf 2}
    M3  {w 3    l 0.13 nf 2}
    M5  {w 1.5  l 0.13 nf 1}
    MR  {w 0.15 l 1    nf 1}
    MEQ {w 0.3  l 0.13 nf 1}
    B1  {w 1.5  l 0.13 nf 1}
    B2  {w 0.9  l 0.13 nf 1}
    B5  {w 1.8  l 0.13 nf 1}
    B6  {w 0.9  l 0.13 nf 1}
    L1  {w 4    l 0.13 nf 2}
    L3  {w 1    l 0.13 nf 1}
    D1  {w 2.4  l 0.13 nf 2}
    D2  {w 1.2  l 0.13 nf 1}
    V1  {w 2.4  l 0.13 nf 2}
    V3  {w 2.4  l 0.13 nf 2}
}
set split {M1 2 MEQ 2 MT 2}
set axis 0
set gap 0
set samegap -0.41

begin comp
narrow_cells nmos {0.15 1 0.15 0.13}
narrow_cells pmos {}

# NOR latch and output drivers at the bottom: Q and D on the left, QB and DB mirrored on the right
set norleft [list \
    [mos XD2 nmos D2 {D QB VSS VSS}] [mos XD1 pmos D1 {D QB VDD VDD}] \
    [mos XL8 nmos L3 {QB Q VSS VSS}] [mos XL7 nmos L3 {QB S VSS VSS}] \
    [mos XL6 pmos L1 {QB Q LQ2 VDD}] [mos XL5 pmos L1 {LQ2 S VDD VDD}]]
set norright [list \
    [mos XL1 pmos L1 {LQ1 R VDD VDD}] [mos XL2 pmos L1 {Q QB LQ1 VDD}] \
    [mos XL3 nmos L3 {Q R VSS VSS}] [mos XL4 nmos L3 {Q QB VSS VSS}] \
    [mos XD3 pmos D1 {DB Q VDD VDD}] [mos XD4 nmos D2 {DB Q VSS VSS}]]
set row0 [mirror_row $norleft {} $norright]

# Second buffers to the NOR latch, with the VALID NAND and the clock inverter in the middle
set bufleft [list \
    [mos XB6 nmos B6 {S SB VSS VSS}] [mos XB5 pmos B5 {S SB VDD VDD}] \
    [mos XV1 pmos V1 {VALID SB VDD VDD}] [mos XV3 nmos V3 {VALID SB NV VSS}]]
set bufright [list \
    [mos XV4 nmos V3 {NV RB VSS VSS}] [mos XV2 pmos V1 {VALID RB VDD VDD}] \
    [mos XB7 pmos B5 {R RB VDD VDD}] [mos XB8 nmos B6 {R RB VSS VSS}]]
set clock [list [mos XCI2 nmos CI2 {CKB CKC VSS VSS}] [mos XCI1 pmos CI1 {CKB CKC VDD VDD}]]
set row1 [mirror_row $bufleft $clock $bufright]

# Latch, first buffers, input pair and the PA-PB equaliser in halves beside the tail switch on top. OP's
# drains sit right of the axis and the gates it drives left of it, next to each other, so that OP and ON
# each cross the axis once, over the row. The pair is interdigitated (B A | B A) about the tail switch
# with dummies at its ends: a cross-coupled quad would
# cancel a gradient too, but it puts PA inside PB on both sides, so the two nodes could not be wired as
# mirror images, and unequal wiring there cost 22 mV of offset
set latchleft [list \
    [mos XB2 nmos B2 {SB OP VSS VSS}] [mos XB1 pmos B1 {SB OP VDD VDD}] \
    [mos XMR3 nmos MR {ON CKB VSS VSS}] [mos XM5 nmos M5 {ON OP VSS VSS}] [mos XM3 pmos M3 {ON OP PA VDD}] \
    [mos XMD1 pmos M1 {VDD VDD VDD VDD} 1] [mos XM2A pmos M1 {PB INN TAIL VDD}] [mos XM1A pmos M1 {PA INP TAIL VDD}] \
    [mos XMEQA nmos MEQ {PA CKB PB VSS}]]
set latchright [list \
    [mos XMEQB nmos MEQ {PB CKB PA VSS}] [mos XM2B pmos M1 {PB INN TAIL VDD}] [mos XM1B pmos M1 {PA INP TAIL VDD}] [mos XMD2 pmos M1 {VDD VDD VDD VDD} 1] \
    [mos XM4 pmos M3 {OP ON PB VDD}] [mos XM6 nmos M5 {OP ON VSS VSS}] [mos XMR4 nmos MR {OP CKB VSS VSS}] \
    [mos XB3 pmos B1 {RB ON VDD VDD}] [mos XB4 nmos B2 {RB ON VSS VSS}]]
# The tail switch in two halves, the right one flipped, so that their well ties stand mirrored too
set row2 [mirror_row $latchleft [list [mos XMTA pmos MT {TAIL CKB VDD VDD}] [mos XMTB pmos MT {TAIL CKB VDD VDD}]] $latchright]
lappend flipped XMTB

set rows [list $row0 $row1 $row2]

# D-side nets first; the DB twins take their trunks on the right and the shared nets' tracks run symmetric
set twins {OP ON PB PA INN INP SB RB S R QB Q LQ2 LQ1 D DB}

# The inputs cross the axis in the channel over the latch, and PA and PB under it. Each pair swaps
# tracks at the axis, so that either node sees the same wiring as its twin
set twists {{2 upper PB PA} {3 lower INN INP}}
set bridges {{OP ON 2 upper 3 lower}}
# PA and PB lie between two supplies, so that the metal 5 of their swap, which passes one of them each,
# couples to an AC ground on either side
set trackorder {{2 upper} {VDD PA PB VSS TAIL OP SB} {3 lower} {OP INN INP VDD CKB}}
set scrbands {}
for {set c 0} {$c <= [llength $rows]} {incr c} {lappend scrbands [list $c lower] [list $c upper]}

place_rows
foreach side $sides {place_mirrored {*}$side}
route_rows
widen_pads

finish {INP INN CKC D DB VALID VDD VSS}
