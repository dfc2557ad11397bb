# DOBEX bias cell layout: kit generators in rows, wired on fixed tracks
source layout/lib.tcl

# Device sizes as in the schematic (w and l in um)
set size {
    M1   {w 2    l 2    nf 1}
    M2   {w 8    l 2    nf 4}
    MO1  {w 4    l 2    nf 2}
    MO2  {w 4    l 2    nf 2}
    MK0  {w 2    l 0.5  nf 1}
    MK3  {w 8    l 0.5  nf 4}
    MK1  {w 4    l 0.5  nf 2}
    MK2  {w 4    l 0.5  nf 2}
    M3   {w 4    l 2    nf 1}
    M4   {w 4    l 2    nf 1}
    MC1  {w 2    l 2    nf 1}
    MR1  {w 2    l 2    nf 1}
    MPD  {w 1    l 2    nf 1}
    MC2  {w 0.5  l 4    nf 1}
    MS1  {w 0.15 l 10   nf 1}
    MS2  {w 2    l 2    nf 1}
    MS3  {w 0.5  l 0.13 nf 1}
    MS4  {w 0.15 l 0.13 nf 1}
    MI1  {w 0.3  l 0.13 nf 1}
    MI2  {w 0.15 l 0.13 nf 1}
    ME1  {w 0.3  l 0.13 nf 1}
    ME2  {w 0.3  l 0.13 nf 1}
    ME3  {w 0.3  l 0.13 nf 1}
    MR2  {w 0.15 l 20   nf 1}
    MR3  {w 0.15 l 0.13 nf 1}
    MRC  {w 8    l 8    nf 1}
    MR4  {w 0.3  l 0.13 nf 1}
    MR5  {w 0.15 l 0.13 nf 1}
    MR6  {w 0.6  l 0.13 nf 1}
    MR7  {w 0.3  l 0.13 nf 1}
    R1   {w 0.5  l 36}
}

# Units per device. The PMOS mirrors use 1 um units, so that MC1 and MR1 get two each and a centroid of their own.
set split {M2 4 MO1 2 MO2 2 MK3 4 MK1 2 MK2 2 M3 4 M4 4 MC1 2 MR1 2 R1 4}

begin bias
narrow_cells nmos {0.15 0.13 0.3 0.13 0.15 20}
narrow_cells pmos {0.3 0.13 0.15 10}

# A row from a pattern of codes. Each code stands for {prefix kind key nets}, and D draws a one-finger dummy.
proc pattern {codes groups} {
    set row {}
    set count [dict create]
    foreach code $codes {
        dict incr count $code
        set k [dict get $count $code]
        lassign [dict get $groups $code] prefix kind key nets
        if {$code eq "D"} {
            lappend row [mos $prefix$k $kind $key $nets 1]
        } else {
            lappend row [mos $prefix$k $kind $key $nets]
        }
    }
    return $row
}

# Start-up, enable and ready logic
set logic [list \
    [mos XMI1 pmos MI1 {ENB EN VDD VDD}] [mos XMI2 nmos MI2 {ENB EN VSS VSS}] \
    [mos XME1 pmos ME1 {VPB EN VDD VDD}] [mos XME2 nmos ME2 {VNB ENB VSS VSS}] [mos XME3 nmos ME3 {VCN ENB VSS VSS}] \
    [mos XMS1 pmos MS1 {X ENB VDD VDD}] [mos XMS4 nmos MS4 {X ENB VSS VSS}] \
    [mos XMS2 nmos MS2 {X VNB VSS VSS}] [mos XMS3 nmos MS3 {VPB X VSS VSS}] \
    [mos XMR2 nmos MR2 {RD EN VSS VSS}] [mos XMR3 nmos MR3 {RD ENB VSS VSS}] [mos XMRC nmos MRC {VSS RD VSS VSS}] \
    [mos XMR4 pmos MR4 {RDB RD VDD VDD}] [mos XMR5 nmos MR5 {RDB RD VSS VSS}] \
    [mos XMR6 pmos MR6 {READY RDB VDD VDD}] [mos XMR7 nmos MR7 {READY RDB VSS VSS}]]

# R1 as four series units between dummy bodies. Both ends leave downwards, into the channel with M2's sources.
set r1 [resarray XR1 R1 [sizeof R1 w] [expr {double([sizeof R1 l]) / [unitcount R1]}] \
    {{VSS VSS} {R1A NS} {R1A R1B} {R1C R1B} {R1C VSS} {VSS VSS}}]

# Constant-gm pair and output mirrors, common centroid about M1 with dummies at the ends
set nmirror [pattern {D O P B B A B B P O D} {
    D {XMND nmos M1 {VSS VSS VSS VSS}}
    A {XM1_ nmos M1 {N1 VNB VSS VSS}}
    B {XM2_ nmos M2 {N2 VNB NS VSS}}
    O {XMO1_ nmos MO1 {C1 VNB VSS VSS}}
    P {XMO2_ nmos MO2 {C2 VNB VSS VSS}}
}]

# Cascodes above their mirror devices in the same order, and the cascode bias diode
set ncascode [concat [pattern {D O P B B A B B P O D} {
    D {XMKD nmos MK0 {VSS VSS VSS VSS}}
    A {XMK0_ nmos MK0 {VNB VCN N1 VSS}}
    B {XMK3_ nmos MK3 {VPB VCN N2 VSS}}
    O {XMK1_ nmos MK1 {IB1 VCN C1 VSS}}
    P {XMK2_ nmos MK2 {IB2 VCN C2 VSS}}
}] [list [mos XMC2 nmos MC2 {VCN VCN VSS VSS}]]]

# PMOS mirrors on VPB, mirror symmetric so that every device has its centroid in the middle
set pmirror [pattern {D A B C R B A A B R C B A D} {
    D {XMPD pmos MPD {VDD VDD VDD VDD}}
    A {XM3_ pmos M3 {VNB VPB VDD VDD}}
    B {XM4_ pmos M4 {VPB VPB VDD VDD}}
    C {XMC1_ pmos MC1 {VCN VPB VDD VDD}}
    R {XMR1_ pmos MR1 {RD VPB VDD VDD}}
}]

set rows [list $logic [concat $nmirror [list $r1]] $ncascode $pmirror]

place_rows

# The matched rows share one axis through the PMOS row's centre and M1. Each cascode unit sits over its
# mirror unit, and the cascode bias diode over R1.
proc centre_of {inst} {
    lassign [dict get $::instances $inst] cell nets
    lassign [lindex $::cells($cell) 0] a b c d
    return [expr {$::originx($inst) + ($a + $c)/2.0}]
}
proc halfwidth {inst} {
    lassign [dict get $::instances $inst] cell nets
    lassign [lindex $::cells($cell) 0] a b c d
    return [expr {($c - $a)/2.0}]
}
proc place_at {inst x} {
    lassign [dict get $::instances $inst] cell nets
    lassign [lindex $::cells($cell) 0] a b c d
    set ::originx($inst) [snap [expr {$x - ($a + $c)/2.0}]]
    return [expr {$::originx($inst) + $c}]
}

set axis [expr {$rowright(3) / 2.0}]
set shift [expr {$axis - [centre_of XM1_1]}]
foreach inst [lindex $rows 1] {set right [place_at $inst [expr {[centre_of $inst] + $shift}]]}
set rowright(1) $right
foreach below $nmirror above [lrange $ncascode 0 end-1] {set right [place_at $above [centre_of $below]]}
set rowright(2) [place_at XMC2 [expr {max([centre_of $r1], $right + $gap + [halfwidth XMC2])}]]

route_rows
widen_pads

# Substrate ring around the matched rows, with the logic row left outside
guard_rows 1 [expr {$nrows - 1}]

finish {EN IB1 IB2 READY VDD VSS}
