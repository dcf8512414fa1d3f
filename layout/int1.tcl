# First integrator layout

set out [lindex $argv end]
set pins [dict create]

source [file join [file dirname [info script]] draw.tcl]

load int1 -quiet

# Guard rings and tie stripes
ring p AVSS -1.0 -1.0 213.0 309.5
frame

# Input resistors, one 245.88 um element a side
rppd 2.5 3.0 245.88
pad INP 2.5 3.0
pad VGP 2.5 249.44
rppd 209.0 3.0 245.88
pad INN 209.0 3.0
pad VGN 209.0 249.44

dividers X1P X1N

# Tail device (row N4)
set mt {}
foreach i {0 1 2 3} { lappend mt AVSS tail }
strip n 96.2 $yn4 10 2.0 {VBN VBN VBN VBN VBN VBN VBN VBN} [concat $mt AVSS] {VBN {t 0}}
wire VBN m1 115.8 [expr {$yn4 + 10.3}] 129.0 [expr {$yn4 + 10.6}]

input_pair 30 86.6

# NMOS cascodes (row N1)
set g20 [lrepeat 20 VCN]
set r1 {dn}
set r2 {dp}
for {set i 0} {$i < 10} {incr i} { lappend r1 OUTN dn; lappend r2 OUTP dp }
strip n 76.6 $yn1 10 1.0 $g20 $r1 {VCN {t 0}}
strip n 107.0 $yn1 10 1.0 $g20 $r2 {VCN {t 0}}
wire VCN m1 105.0 [expr {$yn1 + 10.3}] 107.0 [expr {$yn1 + 10.6}]

# PMOS cascodes (row P1)
set g16 [lrepeat 16 VCP]
set r1 {sn}
set r2 {sp}
for {set i 0} {$i < 8} {incr i} { lappend r1 OUTN sn; lappend r2 OUTP sp }
strip p 90.2 $yp1 10 0.5 $g16 $r1 {VCP {t 0}}
strip p 107.0 $yp1 10 0.5 $g16 $r2 {VCP {t 0}}
wire VCP m1 105.0 [expr {$yp1 + 10.3}] 107.0 [expr {$yp1 + 10.6}]

# PMOS loads with the common-mode control fingers at the ends (row P2)
set g20 [concat {CMC CMC} [lrepeat 16 VBP] {CMC CMC}]
set r1 {AVDD}
set r2 {AVDD}
for {set i 0} {$i < 10} {incr i} { lappend r1 sn AVDD; lappend r2 sp AVDD }
strip p 80.6 $yp2 7 0.8 $g20 $r1 {VBP {b 0} CMC {t 0}}
strip p 107.0 $yp2 7 0.8 $g20 $r2 {VBP {b 0} CMC {t 0}}
wire VBP m1 105.0 [expr {$yp2 - 0.6}] 107.0 [expr {$yp2 - 0.3}]
wire CMC m1 105.0 [expr {$yp2 + 7.3}] 107.0 [expr {$yp2 + 7.6}]

cmfb_devices X1P X1N

# Integrating capacitors
mim VGP X1N 9.0 222.0 53.49
mim VGN X1P 149.51 222.0 53.49
topdown VGP 5.5 249.4 10.0 251.6 6.5 250.5
topdown VGN 202.0 249.4 206.5 251.6 205.5 250.5

cmfb_routing X1P X1N

# Differential signal path
vtrack VGP 2.75 249.3 251.0
vtrack VGN 209.25 249.3 251.0
vtrack VGP 88.0 246.5 262.2
vtrack VGN 124.0 235.5 251.5
htrack VGP 250.5 2.75 88.0
htrack VGN 250.5 124.0 209.25
htrack VGN 245.0 69.6 124.0
foreach x {100.0 112.0} { vtrack tail $x $yn4 [expr {$yn2 + 10}] }
foreach x {90.0 94.0} { vtrack dn $x $yn3 [expr {$yn1 + 10}] }
foreach x {118.0 122.0} { vtrack dp $x [expr {$yn3 - 1.3}] [expr {$yn1 + 10}] }
foreach x {97.0 103.0} { vtrack OUTN $x $yn1 [expr {$yp1 + 10}] }
foreach x {109.0 115.0} { vtrack OUTP $x $yn1 [expr {$yp1 + 10}] }
foreach x {92.0 100.0} { vtrack sn $x $yp1 [expr {$yp2 + 7}] }
foreach x {112.0 120.0} { vtrack sp $x $yp1 [expr {$yp2 + 7}] }

# Supplies and dummy gates
vtrack AVSS 104.0 $yn4 235.2
foreach x {84.0 128.5} { vtrack AVDD $x 279.8 306.0 }

# Ports
terminal INP m1 2.52 3.0 2.98 3.3
terminal INN m1 209.02 3.0 209.48 3.3
terminal VGP m4 30.0 250.25 31.0 250.75
terminal VGN m4 181.0 250.25 182.0 250.75
terminal X1N m4 30.0 223.75 31.0 224.25
terminal X1P m4 181.0 223.75 182.0 224.25
terminal OUTN m3 96.75 [expr {$yp1 + 5}] 97.25 [expr {$yp1 + 6}]
terminal OUTP m3 108.75 [expr {$yp1 + 5}] 109.25 [expr {$yp1 + 6}]
common_terminals

finish int1 $out
