# DOBEX second integrator layout: kit generators placed in rows, wired on fixed tracks
source layout/lib.tcl

# Device sizes as in the schematics (w and l in um, MIM sides in um)
set size {
    MRN  {w 1     l 0.13  nf 1}
    MRP  {w 2     l 0.13  nf 1}
    MDN  {w 0.5   l 0.13  nf 1}
    MDP  {w 1     l 0.13  nf 1}
    R2   {w 0.5   l 136.35}
    RD   {w 0.5   l 239.5}
    C2   {w 25.7  l 25.7}
    MB   {w 10    l 0.5   nf 2}
    MT   {w 160   l 2     nf 8}
    M1   {w 80    l 0.5   nf 8}
    M3   {w 5     l 1     nf 2}
    M4   {w 2.6   l 0.5   nf 1}
    M5   {w 12    l 0.5   nf 2}
    M6   {w 60    l 0.5   nf 12}
    MCT  {w 10    l 0.5   nf 2}
    MCA  {w 10    l 0.3   nf 2}
    MCF  {w 2.5   l 1     nf 1}
    RM   {w 0.5   l 778}
    RS   {w 0.5   l 583}
    RZ   {w 1     l 12}
    CC   {w 15    l 15}
    CS   {w 5     l 5}
}

# Units per device: MOS in parallel, resistors in parallel (w split) or in series (l split)
set split {MT 2 M1 2 M3 2 M4 2 R2 2 RD 4 RM 16 RS 10 RZ 2 CC 2 CS 2}

begin int2

# R2 and DAC2 resistors, ABBA with dummies; both ends of every half leave upwards to the switches and C2
set r2 [interleaved XR2 R2 I1P S2P I1N S2N R2P R2N]
set rd [interleaved XRD RD FA S2P FB S2N RDP RDN]

# DAC2 and reset switches: the N side is the P side's mirror image about the axis between MR2 and MR4
set pside [list \
    [mos XMD1 nmos MDN {FA T1N VREFN VSS}] [mos XMD3 pmos MDP {FA T0PB VREFP VDD}] \
    [mos XMR1 nmos MRN {S2P RST C2N VSS}] [mos XMR2 pmos MRP {C2N RSTB S2P VDD}]]
set nside [list \
    [mos XMD4 nmos MDN {FB T0N VREFN VSS}] [mos XMD2 pmos MDP {FB T1PB VREFP VDD}] \
    [mos XMR3 nmos MRN {S2N RST C2P VSS}] [mos XMR4 pmos MRP {C2P RSTB S2N VDD}]]
set switchrow [concat $pside [lreverse $nside]]
set flipped $nside
set twins {S2P S2N C2N C2P FA FB T1N T0N T0PB T1PB XP XN O2P O2N ZP ZN}
set scrbands {{1 upper} {2 lower}}

# C2 array, common centroid with dummy columns
set c2rows [cap_rows XC2 C2 {S2P C2N} {S2N C2P} {{D A B B A D} {D B A A B D}}]

# OTA2's PMOS rows
lassign [ota_prows S2P S2N O2P O2N IB2] prow1 prow2 prow3

# Loads, CMFB diodes, second stage
set nrow [list \
    [mos XM5P nmos M5 {O2P XP VSS VSS}] [mos XM5N nmos M5 {O2N XN VSS VSS}] \
    [mos XM3D1 nmos M3 {VSS VSS VSS VSS}] \
    [mos XM3P1 nmos M3 {XP CF VSS VSS}] [mos XM3N1 nmos M3 {XN CF VSS VSS}] \
    [mos XM3N2 nmos M3 {XN CF VSS VSS}] [mos XM3P2 nmos M3 {XP CF VSS VSS}] \
    [mos XM3D2 nmos M3 {VSS VSS VSS VSS}] \
    [mos XMCF nmos MCF {CF CF VSS VSS}] [mos XMCD nmos MCF {CD CD VSS VSS}] \
    [mos XM4D1 nmos M4 {VSS VSS VSS VSS}] \
    [mos XM4P1 nmos M4 {XP CMX VSS VSS}] [mos XM4N1 nmos M4 {XN CMX VSS VSS}] \
    [mos XM4N2 nmos M4 {XN CMX VSS VSS}] [mos XM4P2 nmos M4 {XP CMX VSS VSS}] \
    [mos XM4D2 nmos M4 {VSS VSS VSS VSS}]]

# CMX and CMFB sense resistors on top, their ends leaving downwards to the OTA
set rm [interleaved XRM RM XP CMX XN CMX RMP RMN 1]
set rs [interleaved XRS RS SENP CMS SENN CMS RSP RSN 1]

# Nulling resistors with XP and XN below, then the Miller and CMFB sense capacitors in halves
set rzw [expr {double([sizeof RZ w]) / [unitcount RZ]}]
set rz [resarray XRZ RZ $rzw [sizeof RZ l] {{VSS VSS} {ZP XP} {ZN XN} {ZN XN} {ZP XP} {VSS VSS}}]
set crow [concat [list $rz] [ota_caps O2P O2N]]

# Rows from the bottom: the summing nodes stay within the resistors, switches and C2; the OTA's tall
# resistors go on top, so that neither XP nor the outputs have to cross them
set rows [list [list $r2 $rd] $switchrow {*}$c2rows $prow1 $prow2 $prow3 $nrow $crow [list $rm $rs]]

place_rows

# The switch row and the resistors are centred under C2, so that the axis is also C2's centre line
proc shiftrow {r dx} {
    foreach inst [lindex $::rows $r] {
        set ::originx($inst) [snap [expr {$::originx($inst) + $dx}]]
    }
    set ::rowright($r) [expr {$::rowright($r) + $dx}]
}
set c2left [lindex $c2rows 0 0]
set c2right [lindex $c2rows 0 end]
lassign [lindex $cells([lindex [dict get $instances $c2right] 0]) 0] a b c d
set axis [expr {($originx($c2left) + $originx($c2right) + $a + $c) / 2.0}]
set switchaxis [expr {([set originx([lindex $pside end])] + [set originx([lindex $nside end])]) / 2.0}]
shiftrow 1 [expr {$axis - $switchaxis}]
lassign [dict get $instances $rd] cell nets
lassign [lindex $cells($cell) 0] a b c d
shiftrow 0 [expr {$axis - ($originx($rd) + ($a + $c) / 2.0)}]

route_rows
guard_rows 4 [expr {$nrows - 1}]

finish {I1P I1N VCM VREFP VREFN IB2 RST RSTB T1N T1PB T0N T0PB O2P O2N C2P C2N SENP SENN VDD VSS}
