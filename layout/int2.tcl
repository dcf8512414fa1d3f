# Second integrator layout

set out [lindex $argv end]
set pins [dict create]

source [file join [file dirname [info script]] draw.tcl]

load int2 -quiet

# Draw R2 as eight 308.49 um pieces on 1 um columns, from the far column inward
# Both ends stand at the top: the input on the outer column, the virtual ground on the inner.
proc serpentine {nets x0 step} {
    for {set i 0} {$i < 8} {incr i} {
        lassign [rppd [expr {$x0 + $i * $step}] 3.0 308.49] bottom top
        set head($i) [list $bottom $top]
    }
    pad [lindex $nets 0] $x0 [lindex $head(0) 1]
    pad [lindex $nets 8] [expr {$x0 + 7 * $step}] [lindex $head(7) 1]
    for {set k 1} {$k < 8} {incr k} {
        set y [lindex $head($k) [expr {$k % 2 ? 0 : 1}]]
        set xa [expr {$x0 + ($k - 1) * $step}]
        set xb [expr {$x0 + $k * $step}]
        pad [lindex $nets $k] [expr {min($xa, $xb)}] $y [expr {max($xa, $xb)}]
    }
}

# Guard rings and tie stripes
ring p AVSS -8.0 -1.0 220.0 315.5
frame

# R2, one mirrored column group a side
serpentine {X1P r2p1 r2p2 r2p3 r2p4 r2p5 r2p6 r2p7 VGP} -4.5 1
serpentine {X1N r2n1 r2n2 r2n3 r2n4 r2n5 r2n6 r2n7 VGN} 216.0 -1

dividers QP QN

# Tail device (row N4)
# Its 7 um fingers stand 3 um up, so the gate strap meets the CMFB tail's at the same height.
strip n 99.0 [expr {$yn4 + 3}] 7 2.0 {VBN VBN VBN VBN} {AVSS tail AVSS tail AVSS} {VBN {t 0}}
wire VBN m1 109.0 [expr {$yn4 + 10.3}] 129.0 [expr {$yn4 + 10.6}]

input_pair 14 96.2

# NMOS cascodes (row N1)
set g7 [lrepeat 7 VCN]
set r1 {dn}
set r2 {dp}
for {set i 0} {$i < 3} {incr i} { lappend r1 OUTN dn; lappend r2 OUTP dp }
lappend r1 OUTN
lappend r2 OUTP
strip n 94.8 $yn1 10 1.0 $g7 $r1 {VCN {t 0}}
strip n 107.0 $yn1 10 1.0 $g7 $r2 {VCN {t 0}}
wire VCN m1 105.0 [expr {$yn1 + 10.3}] 107.0 [expr {$yn1 + 10.6}]

# PMOS cascodes (row P1), 8 um fingers 2 um up so the gate strap keeps the height of int1's
set g7 [lrepeat 7 VCP]
set r1 {sn}
set r2 {sp}
for {set i 0} {$i < 3} {incr i} { lappend r1 OUTN sn; lappend r2 OUTP sp }
lappend r1 OUTN
lappend r2 OUTP
strip p 98.3 [expr {$yp1 + 2}] 8 0.5 $g7 $r1 {VCP {t 0}}
strip p 107.0 [expr {$yp1 + 2}] 8 0.5 $g7 $r2 {VCP {t 0}}
wire VCP m1 105.0 [expr {$yp1 + 10.3}] 107.0 [expr {$yp1 + 10.6}]

# PMOS loads with the common-mode control finger at the outer end (row P2)
set r1 {}
set r2 {}
for {set i 0} {$i < 4} {incr i} { lappend r1 AVDD sn; lappend r2 sp AVDD }
strip p 96.2 $yp2 7 0.8 [concat CMC [lrepeat 6 VBP]] $r1 {VBP {b 0} CMC {t 0}}
strip p 107.0 $yp2 7 0.8 [concat [lrepeat 6 VBP] CMC] $r2 {VBP {b 0} CMC {t 0}}
wire VBP m1 105.0 [expr {$yp2 - 0.6}] 107.0 [expr {$yp2 - 0.3}]
wire CMC m1 105.0 [expr {$yp2 + 7.3}] 107.0 [expr {$yp2 + 7.6}]
wire CMC m1 115.8 [expr {$yp2 + 7.3}] 127.0 [expr {$yp2 + 7.6}]

cmfb_devices QP QN

# Integrating and feed-forward capacitors, one mirrored pair each
mim VGP QN 9.0 222.0 25.77
mim VGN QP 177.23 222.0 25.77
mim X1P VGP 9.0 250.0 22.31
mim X1N VGN 180.69 250.0 22.31
topdown VGP 5.5 233.9 10.0 236.1 6.5 235.0
topdown VGN 202.0 233.9 206.5 236.1 205.5 235.0
topdown X1P 5.5 263.9 10.0 266.1 6.5 265.0
topdown X1N 202.0 263.9 206.5 266.1 205.5 265.0

cmfb_routing QP QN

# Differential signal path
vtrack X1P -4.25 265.0 312.2
vtrack X1N 216.25 265.0 312.2
vtrack VGP 2.75 235.0 312.2
vtrack VGN 209.25 235.0 312.2
vtrack VGP 96.8 246.5 262.2
vtrack VGN 115.0 235.5 251.5
htrack X1P 265.0 -4.25 7.25
htrack X1N 265.0 204.75 216.25
htrack VGP 235.0 2.75 7.25
htrack VGN 235.0 204.75 209.25
htrack VGP 250.5 2.75 96.8
htrack VGN 250.5 115.0 209.25
htrack VGN 245.0 69.6 115.0
foreach x {99.0 109.0} { vtrack tail $x $yn4 [expr {$yn2 + 10}] }
foreach x {97.8 102.0} { vtrack dn $x $yn3 [expr {$yn1 + 10}] }
foreach x {111.0 114.0} { vtrack dp $x [expr {$yn3 - 1.3}] [expr {$yn1 + 10}] }
foreach x {100.5 103.5} { vtrack OUTN $x $yn1 [expr {$yp1 + 10}] }
foreach x {108.0 112.5} { vtrack OUTP $x $yn1 [expr {$yp1 + 10}] }
foreach x {99.0 102.0} { vtrack sn $x $yp1 [expr {$yp2 + 7}] }
foreach x {110.0 113.5} { vtrack sp $x $yp1 [expr {$yp2 + 7}] }

# Supplies and dummy gates
vtrack AVSS 104.5 $yn4 235.2
foreach x {96.5 115.5 128.5} { vtrack AVDD $x 279.8 306.0 }

# Ports
terminal X1P m4 -3.0 264.75 -2.0 265.25
terminal X1N m4 214.0 264.75 215.0 265.25
terminal VGP m4 40.0 250.25 41.0 250.75
terminal VGN m4 171.0 250.25 172.0 250.75
terminal QN m4 40.0 223.75 41.0 224.25
terminal QP m4 171.0 223.75 172.0 224.25
terminal OUTN m3 100.25 [expr {$yp1 + 5}] 100.75 [expr {$yp1 + 6}]
terminal OUTP m3 107.75 [expr {$yp1 + 5}] 108.25 [expr {$yp1 + 6}]
common_terminals

finish int2 $out
