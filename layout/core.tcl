# DOBEX core layout: kit generators placed in rows, wired on fixed tracks (M2 stubs, M3 tracks, M4 trunks)
source layout/lib.tcl

# Device sizes as in the schematics (w and l in um, MIM sides in um)
set size {
    MTN  {w 4     l 0.13  nf 2}
    MTP  {w 8     l 0.13  nf 4}
    MT5  {w 1     l 0.13  nf 1}
    MT6  {w 0.5   l 0.13  nf 1}
    MRN  {w 1     l 0.13  nf 1}
    MRP  {w 2     l 0.13  nf 1}
    MQP  {w 2     l 0.13  nf 1}
    MQN  {w 1     l 0.13  nf 1}
    MS   {w 8     l 0.13  nf 4}
    MB1  {w 1     l 0.13  nf 1}
    MB2  {w 2     l 0.13  nf 1}
    MB3  {w 0.5   l 0.13  nf 1}
    MB4  {w 2     l 0.13  nf 1}
    MB5  {w 2     l 0.13  nf 2}
    MB6  {w 3     l 0.13  nf 2}
    MB7  {w 0.5   l 0.13  nf 1}
    MB8  {w 0.5   l 0.13  nf 1}
    MB   {w 10    l 0.5   nf 2}
    MT   {w 600   l 2     nf 30}
    M1   {w 300   l 0.5   nf 30}
    M3   {w 20    l 1     nf 5}
    M4   {w 14.4  l 2     nf 2}
    M5   {w 48    l 0.5   nf 8}
    M6   {w 250   l 0.5   nf 50}
    MCT  {w 30    l 0.5   nf 6}
    MCA  {w 30    l 0.3   nf 6}
    MCF  {w 8     l 1     nf 2}
    RI   {w 1     l 124.4}
    RD   {w 1     l 9.8}
    RM   {w 0.5   l 389}
    RS   {w 0.5   l 583}
    RZ   {w 1     l 2.5}
    C1   {w 40.8  l 40.8}
    CD   {w 16.45 l 16.45}
    CB   {w 14    l 14}
    CC   {w 27    l 27}
    CS   {w 6     l 6}
}

# Units per device: MOS in parallel, resistors in parallel (w split) or in series (l split)
set split {MT 2 M1 2 M3 2 M4 2 RD 2 RZ 2 RM 8 RS 10 CC 2 CS 2}

begin core

# C1 array, common centroid with dummy columns
set c1rows [cap_rows XC1 C1 {SUMP C1N} {SUMN C1P} {{D A B B A D} {D B A A B D}}]

# SCR DAC: discharge paths as mirror images about the axis between CDA and CDB; the boot capacitor sits among the devices on its
# plates and on the gate node, because every fF on those nodes is taken from the gate drive
foreach side {A B} {
    set c [expr {$side eq "A" ? "CA" : "CB"}]
    set r [expr {$side eq "A" ? "RA" : "RB"}]
    set path($side) [list \
        [mos XMB${side}7 pmos MB7 [list Z$side P1B VDD VDD]] \
        [mos XMB${side}8 nmos MB8 [list Z$side P2 BB$side VSS]] \
        [mos XMB${side}1 nmos MB1 [list BB$side P1 VSS VSS]] \
        [cap XCB$side CB BT$side BB$side] \
        [mos XMB${side}6 nmos MB6 [list BB$side G$side $c VSS]] \
        [mos XMB${side}5 pmos MB5 [list G$side Z$side BT$side BT$side]] \
        [mos XMB${side}2 pmos MB2 [list VDD G$side BT$side BT$side]] \
        [mos XMB${side}4 nmos MB4 [list N$side P1 VSS VSS]] \
        [mos XMB${side}3 nmos MB3 [list G$side VDD N$side VSS]] \
        [mos XMS$side nmos MS [list $c G$side $r VSS]]]
}
set qa [list [mos XMQ2 nmos MQN {CA Q1N VREFN VSS}] [mos XMQ1 pmos MQP {CA Q0PB VREFP VDD}]]
set qb [list [mos XMQ3 pmos MQP {CB Q1PB VREFP VDD}] [mos XMQ4 nmos MQN {CB Q0N VREFN VSS}]]
set scrrow [concat $path(A) $qa [list [cap XCDA CD CA VSS] [cap XCDB CD CB VSS]] $qb [lreverse $path(B)]]

# The B path is drawn flipped, as the mirror image of the A path about the axis between CDA and CDB, and so is its
# wiring: twins share a track where their spans stay apart, a B twin takes its trunk on the right, and
# the other tracks beside the row run symmetric about the axis. Both plates of each DAC capacitor leave
# downwards, the top plates on the outer side. A few fF of coupling more on one side from its gate node to the clocks and
# supplies is enough for millivolts of offset (see the offset notes).
set flipped [concat XCDB $qb $path(B)]
set twins {CA CB GA GB BTA BTB BBA BBB NA NB ZA ZB RA RB Q1N Q0N Q0PB Q1PB}
set pinmoves {XCDA {C1 {-1.0 down} C2 {1.0 down}} XCDB {C1 {1.0 down} C2 {-1.0 down}}}
set scrbands {{0 upper} {1 lower}}

# Input resistors (ABBA on the two paths) and R_DAC halves, dummies at the ends
set rin [resarray XRI RI [sizeof RI w] [sizeof RI l] {{VSS VSS} {INP MIDP} {INN MIDN} {SUMN MIDN} {SUMP MIDP} {VSS VSS}}]
set rdw [expr {double([sizeof RD w]) / [unitcount RD]}]
set rdac [resarray XRD RD $rdw [sizeof RD l] {{VSS VSS} {SUMP RA} {SUMN RB} {SUMN RB} {SUMP RA} {VSS VSS}}]

# Test and reset switches
set tests [list \
    [mos XMT1 nmos MTN {MIDP TEST VCM VSS}] [mos XMT2 pmos MTP {MIDP TESTB VCM VDD}] \
    [mos XMT6 nmos MT6 {TESTB TEST VSS VSS}] [mos XMT5 pmos MT5 {TESTB TEST VDD VDD}] \
    [mos XMT4 pmos MTP {MIDN TESTB VCM VDD}] [mos XMT3 nmos MTN {MIDN TEST VCM VSS}]]
set resets [list \
    [mos XMR1 nmos MRN {SUMP RST C1N VSS}] [mos XMR2 pmos MRP {C1N RSTB SUMP VDD}] \
    [mos XMR4 pmos MRP {C1P RSTB SUMN VDD}] [mos XMR3 nmos MRN {SUMN RST C1P VSS}]]

# OTA1 lower half: loads, CMFB diodes, second stage
set nrow [list \
    [mos XM3D1 nmos M3 {VSS VSS VSS VSS}] \
    [mos XM3P1 nmos M3 {XP CF VSS VSS}] [mos XM3N1 nmos M3 {XN CF VSS VSS}] \
    [mos XM3N2 nmos M3 {XN CF VSS VSS}] [mos XM3P2 nmos M3 {XP CF VSS VSS}] \
    [mos XM3D2 nmos M3 {VSS VSS VSS VSS}] \
    [mos XM4D1 nmos M4 {VSS VSS VSS VSS}] \
    [mos XM4P1 nmos M4 {XP CMX VSS VSS}] [mos XM4N1 nmos M4 {XN CMX VSS VSS}] \
    [mos XM4N2 nmos M4 {XN CMX VSS VSS}] [mos XM4P2 nmos M4 {XP CMX VSS VSS}] \
    [mos XM4D2 nmos M4 {VSS VSS VSS VSS}] \
    [mos XMCF nmos MCF {CF CF VSS VSS}] [mos XMCD nmos MCF {CD CD VSS VSS}] \
    [mos XM5P nmos M5 {O1P XP VSS VSS}] [mos XM5N nmos M5 {O1N XN VSS VSS}]]

# OTA1 resistors: CMX sense (RM), CMFB sense (RS), Miller zero (RZ), interleaved ABBA
set rm [interleaved XRM RM XP CMX XN CMX RMP RMN]
set rs [interleaved XRS RS SENP CMS SENN CMS RSP RSN]
set rzw [expr {double([sizeof RZ w]) / [unitcount RZ]}]
set rz [resarray XRZ RZ $rzw [sizeof RZ l] {{VSS VSS} {XP ZP} {XN ZN} {XN ZN} {XP ZP} {VSS VSS}}]

# Miller and CMFB sense capacitors in halves, ABBA with dummies at the ends; halves stand upright
set crow [ota_caps O1P O1N]

# OTA1 upper half
lassign [ota_prows SUMP SUMN O1P O1N IB1] prow1 prow2 prow3

# Rows from the bottom: the summing nodes run from Rin over C1 to the input pair in a short span
set rows [list $scrrow [concat [list $rin] $tests [list $rdac]] [lindex $c1rows 0] [concat [lindex $c1rows 1] $resets] \
    $prow1 $prow2 $prow3 $nrow [list $rm $rs $rz] $crow]

# Top cell: place the rows, then the tracks
place_rows

# R_DAC sits on the axis between CDA and CDB, so that RA and RB reach their paths alike
set axis [expr {($originx(XCDA) + $originx(XCDB)) / 2.0}]
lassign [dict get $instances $rdac] cell nets
lassign [lindex $cells($cell) 0] a b c d
set originx($rdac) [snap [expr {$axis - ($a + $c)/2.0}]]
set rowright(1) [expr {max($rowright(1), $originx($rdac) + $c)}]

route_rows
guard_rows 4 [expr {$nrows - 1}]

finish {INP INN TEST VCM VREFP VREFN IB1 RST RSTB P1 P1B P2 Q1N Q1PB Q0N Q0PB O1P O1N C1P C1N SENP SENN VDD VSS SUMP SUMN} \
    {CA CB RA RB MIDP MIDN}
