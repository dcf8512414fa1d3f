# Drawing procedures shared by the integrator layouts

proc um {v} { return [format %.3fum $v] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pin {net layer x1 y1 x2 y2} {
    global pins
    dict lappend pins $net [list $layer $x1 $y1 $x2 $y2]
}

proc wire {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    pin $net $layer $x1 $y1 $x2 $y2
}

proc terminal {net layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $net c $layer
    port make
}

# Stack from M1 up to M3 on a 0.3 um square
proc stack13 {x y} {
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Draw a vertical Metal3 track and drop vias onto the same net below
proc vtrack {net x y1 y2} {
    global pins
    set hw 0.25
    wire $net m3 [expr {$x - $hw}] [expr {$y1 - $hw}] [expr {$x + $hw}] [expr {$y2 + $hw}]
    foreach shape [dict get $pins $net] {
        lassign $shape layer sx1 sy1 sx2 sy2
        if {$sx1 > $x - 0.2 || $sx2 < $x + 0.2} continue
        set yc [expr {($sy1 + $sy2) / 2.0}]
        if {$yc < $y1 - 0.01 || $yc > $y2 + 0.01} continue
        if {$layer eq "m2"} {
            rect via2 [expr {$x - 0.15}] [expr {$yc - 0.15}] [expr {$x + 0.15}] [expr {$yc + 0.15}]
        } elseif {$layer eq "m1"} {
            stack13 $x $yc
        }
    }
}

# Draw a horizontal Metal4 track and drop vias onto the same net
proc htrack {net y x1 x2} {
    global pins
    set hw 0.25
    set shapes [dict get $pins $net]
    wire $net m4 [expr {$x1 - $hw}] [expr {$y - $hw}] [expr {$x2 + $hw}] [expr {$y + $hw}]
    foreach shape $shapes {
        lassign $shape layer sx1 sy1 sx2 sy2
        if {$sy1 > $y - 0.2 || $sy2 < $y + 0.2} continue
        if {$layer eq "m3"} {
            set xc [expr {($sx1 + $sx2) / 2.0}]
            if {$xc < $x1 - 0.01 || $xc > $x2 + 0.01} continue
            rect via3 [expr {$xc - 0.15}] [expr {$y - 0.15}] [expr {$xc + 0.15}] [expr {$y + 0.15}]
        } elseif {$layer eq "m5"} {
            set xa [expr {max($sx1, $x1) + 0.5}]
            set xb [expr {min($sx2, $x2) - 0.5}]
            if {$xb <= $xa} continue
            rect via4 $xa [expr {$y - 0.15}] $xb [expr {$y + 0.15}]
        }
    }
}

# Draw a row of MOS fingers on one diffusion
# gates and regions list the nets of each finger and of each source or drain
# bars maps each gate net to {side level} for its Metal1 gate strap
proc strip {kind x0 y0 w l gates regions bars {ext 0.5}} {
    set sd 0.40
    set pitch [expr {$sd + $l}]
    set nf [llength $gates]
    set x1 [expr {$x0 + $nf * $pitch + $sd}]
    set y1 [expr {$y0 + $w}]
    if {$kind eq "n"} {
        lassign {hvndiff hvndc hvnfet} diff dc fet
    } else {
        lassign {hvpdiff hvpdc hvpfet} diff dc fet
    }
    rect $diff $x0 $y0 $x1 $y1

    # source and drain contacts
    set rails [lsort -unique $regions]
    set nr [llength $rails]
    set rpitch [expr {($w - 0.6) / $nr}]
    set rw [expr {min(1.0, $rpitch - 0.4)}]
    for {set r 0} {$r < $nr} {incr r} {
        set yc [expr {$y0 + 0.3 + ($r + 0.5) * $rpitch}]
        set railc([lindex $rails $r]) $yc
        wire [lindex $rails $r] m2 [expr {$x0 - $ext}] [expr {$yc - $rw / 2}] [expr {$x1 + $ext}] [expr {$yc + $rw / 2}]
    }
    for {set i 0} {$i <= $nf} {incr i} {
        set xc [expr {$x0 + $i * $pitch + $sd / 2.0}]
        rect $dc [expr {$xc - 0.08}] [expr {$y0 + 0.07}] [expr {$xc + 0.08}] [expr {$y1 - 0.07}]
        rect m1 [expr {$xc - 0.15}] [expr {$y0 + 0.02}] [expr {$xc + 0.15}] [expr {$y1 - 0.02}]
        set yc $railc([lindex $regions $i])
        rect via1 [expr {$xc - 0.15}] [expr {$yc - 0.15}] [expr {$xc + 0.15}] [expr {$yc + 0.15}]
    }

    # gates and their straps
    dict for {net place} $bars {
        lassign $place side level
        if {$side eq "t"} {
            set yb [expr {$y1 + 0.3 + $level * 0.8}]
        } else {
            set yb [expr {$y0 - 0.6 - $level * 0.8}]
        }
        set ybar($net) $yb
        wire $net m1 $x0 $yb $x1 [expr {$yb + 0.3}]
    }
    for {set i 0} {$i < $nf} {incr i} {
        set xg [expr {$x0 + $i * $pitch + $sd}]
        set xm [expr {$xg + $l / 2.0}]
        set yb $ybar([lindex $gates $i])
        rect $fet $xg $y0 [expr {$xg + $l}] $y1
        rect poly $xg [expr {min($yb, $y0 - 0.25)}] [expr {$xg + $l}] [expr {max($yb + 0.3, $y1 + 0.25)}]
        rect pc [expr {$xm - 0.08}] [expr {$yb + 0.07}] [expr {$xm + 0.08}] [expr {$yb + 0.23}]
    }
    return $x1
}

# Draw one rppd piece upward from yb and return the heights of its two pads
# The contacts sit exactly 0.2 um from the body, as Rppd.c asks.
proc rppd {x yb l} {
    rect poly $x $yb [expr {$x + 0.5}] [expr {$yb + 0.43}]
    rect ppolyres $x [expr {$yb + 0.43}] [expr {$x + 0.5}] [expr {$yb + 0.43 + $l}]
    set yt [expr {$yb + 0.43 + $l}]
    rect poly $x $yt [expr {$x + 0.5}] [expr {$yt + 0.43}]
    rect pc [expr {$x + 0.07}] [expr {$yb + 0.07}] [expr {$x + 0.43}] [expr {$yb + 0.23}]
    rect pc [expr {$x + 0.07}] [expr {$yt + 0.2}] [expr {$x + 0.43}] [expr {$yt + 0.36}]
    return [list $yb [expr {$yt + 0.13}]]
}

# Metal1 pad on a head, 0.3 um tall from ybottom
proc pad {net x y {x2 {}}} {
    if {$x2 eq {}} {set x2 $x}
    wire $net m1 [expr {$x + 0.02}] $y [expr {$x2 + 0.48}] [expr {$y + 0.3}]
}

# Substrate or well tie ring on Metal1
proc ring {kind net x1 y1 x2 y2 {t 0.6}} {
    if {$kind eq "p"} {lassign {hvpsd hvpsc} diff cont} else {lassign {hvnsd hvnsc} diff cont}
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $t}] $x1 [expr {$y2 - $t}] $x2 $y2 \
                          $x1 $y1 [expr {$x1 + $t}] $y2 [expr {$x2 - $t}] $y1 $x2 $y2] {
        rect $diff $a $b $c $d
        wire $net m1 $a $b $c $d
    }
    set h [expr {$t / 2.0}]
    rect $cont [expr {$x1 + $h - 0.08}] [expr {$y1 + $h - 0.08}] [expr {$x2 - $h + 0.08}] [expr {$y1 + $h + 0.08}]
    rect $cont [expr {$x1 + $h - 0.08}] [expr {$y2 - $h - 0.08}] [expr {$x2 - $h + 0.08}] [expr {$y2 - $h + 0.08}]
    rect $cont [expr {$x1 + $h - 0.08}] [expr {$y1 + $t + 0.3}] [expr {$x1 + $h + 0.08}] [expr {$y2 - $t - 0.3}]
    rect $cont [expr {$x2 - $h - 0.08}] [expr {$y1 + $t + 0.3}] [expr {$x2 - $h + 0.08}] [expr {$y2 - $t - 0.3}]
}

# Horizontal tie stripe inside a ring
proc stripe {net x1 x2 y} {
    rect hvpsd $x1 $y $x2 [expr {$y + 0.6}]
    rect hvpsc [expr {$x1 + 0.3}] [expr {$y + 0.22}] [expr {$x2 - 0.3}] [expr {$y + 0.38}]
    wire $net m1 $x1 $y $x2 [expr {$y + 0.6}]
}

# MIM capacitor, top plate on TopMetal1 and bottom plate on Metal5
proc mim {top bottom x y s} {
    rect m5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + $s + 0.6}] [expr {$y + $s + 0.6}]
    pin $bottom m5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + $s + 0.6}] [expr {$y + $s + 0.6}]
    rect mimcap $x $y [expr {$x + $s}] [expr {$y + $s}]
    rect mimcapcontact [expr {$x + 0.1}] [expr {$y + 0.1}] [expr {$x + $s - 0.1}] [expr {$y + $s - 0.1}]
}

# Take a top plate to Metal4 through an island beside the plate
proc topdown {net x1 y1 x2 y2 xi yi} {
    rect m6 $x1 $y1 $x2 $y2
    rect m5 [expr {$xi - 0.75}] [expr {$yi - 0.75}] [expr {$xi + 0.75}] [expr {$yi + 0.75}]
    rect via5 [expr {$xi - 0.5}] [expr {$yi - 0.5}] [expr {$xi + 0.5}] [expr {$yi + 0.5}]
    pin $net m5 [expr {$xi - 0.75}] [expr {$yi - 0.75}] [expr {$xi + 0.75}] [expr {$yi + 0.75}]
}

# Rows from the bottom: CMFB dividers, NMOS rows N4 to N1, PMOS rows P1 and P2
set ylen 200.33
set yn4 222.0
set yn3 236.6
set yn2 251.2
set yn1 265.8
set yp1 282.6
set yp2 296.2
set ypt [expr {3.0 + $ylen + 0.56}]
set ynt [expr {4.2 + $ylen + 0.56}]

# Inner guard rings, tie stripes and the core's n-well
proc frame {} {
    ring p AVSS 7.0 0.8 205.0 207.0
    ring p AVSS 64.0 219.0 148.0 278.0
    foreach y {234.3 248.9 263.6} { stripe AVSS 64.6 147.4 $y }
    rect nwell 63.9 278.9 148.1 306.7
    ring n AVDD 64.6 279.6 147.4 306.0 1.0
    wire AVSS m1 100.0 -0.4 101.0 0.8
    wire AVSS m1 70.0 206.4 71.0 219.6
}

# Input pair, two rows in common centroid with a shorted dummy at each end
# Row N3 runs ABBA from the left and row N2 the mirror BAAB, so both devices share one centroid.
# The rows end on a drain, so each dummy has its gate, source and drain on that drain.
proc input_pair {fingers x0} {
    global yn3 yn2
    set ga {dn}
    set gb {dp}
    set ra {dn}
    set rb {dp}
    for {set i 0} {$i < $fingers} {incr i} {
        set a [expr {($i % 4 == 0 || $i % 4 == 3) ? "VGP" : "VGN"}]
        lappend ga $a
        lappend gb [expr {$a eq "VGP" ? "VGN" : "VGP"}]
    }
    for {set i 0} {$i <= $fingers} {incr i} {
        if {$i % 2} {
            lappend ra tail
            lappend rb tail
        } else {
            lappend ra [expr {$i % 4 == 0 ? "dn" : "dp"}]
            lappend rb [expr {$i % 4 == 0 ? "dp" : "dn"}]
        }
    }
    lappend ga [lindex $ra end]
    lappend gb [lindex $rb end]
    lappend ra [lindex $ra end]
    lappend rb [lindex $rb end]
    set bars {VGP {t 0} dn {t 1} VGN {b 0} dp {b 1}}
    strip n $x0 $yn3 10 0.8 $ga $ra $bars
    strip n $x0 $yn2 10 0.8 $gb $rb $bars
}

# CMFB dividers: p pieces on even columns from the right, n pieces on odd columns from the left
# Each 2404 um segment is twelve pieces of 200.33 um, so a divider is 96 pieces in series.
# The n pieces stand 1.2 um higher, so each divider's Metal1 jumpers pass the other's heads.
proc dividers {outp outn} {
    global ylen ypt ynt
    for {set k 0} {$k < 96} {incr k} {
        set cp [expr {190 - 2 * $k}]
        set cn [expr {1 + 2 * $k}]
        lassign [rppd [expr {10.0 + $cp}] 3.0 $ylen] pb pt
        lassign [rppd [expr {10.0 + $cn}] 4.2 $ylen] nb nt
        if {$k % 2 == 0} {
            pad dp_$k [expr {10.0 + $cp - 2}] $pb [expr {10.0 + $cp}]
            pad dn_$k [expr {10.0 + $cn}] $nb [expr {10.0 + $cn + 2}]
        } elseif {$k < 95} {
            set tapp [expr {$k == 47 ? "dp4" : "dp_$k"}]
            set tapn [expr {$k == 47 ? "dn4" : "dn_$k"}]
            pad $tapp [expr {10.0 + $cp - 2}] $pt [expr {10.0 + $cp}]
            pad $tapn [expr {10.0 + $cn}] $nt [expr {10.0 + $cn + 2}]
        }
    }
    pad $outp 200.0 $ypt
    pad $outn 11.0 $ynt
    pad mid 10.0 $ypt
    pad mid 201.0 $ynt
}

# CMFB sense pair and loads, reset and precharge switches, bypass capacitors
proc cmfb_devices {outp outn} {
    global yn4 yp1 yp2
    strip n 121.0 $yn4 10 1.0 {mid VCMO VCMO mid} {dm tc CMC tc dm} {mid {t 1} VCMO {b 0}}
    strip n 129.0 [expr {$yn4 + 4}] 6 2.0 {VBN} {AVSS tc} {VBN {t 0}} 1.0

    # The virtual-ground switch stands on the left and the output switch on the right; their rails
    # run 2.2 um past the diffusion to meet the crossing tracks of VGN and the negative output.
    strip n 66.5 $yn4 2 0.45 {RST_H} {VGP VGN} {RST_H {t 0}} 2.2
    strip n 144.25 $yn4 2 0.45 {RST_H} [list $outn $outp] {RST_H {t 0}} 2.2
    strip p 124.8 $yp1 10.5 0.8 {dm CMC} {dm AVDD CMC} {dm {t 0} CMC {t 1}} 2.0
    strip p 66.5 $yp1 2 0.45 {RSTB_H} {VGP VGN} {RSTB_H {t 0}} 2.2
    strip p 144.25 $yp1 2 0.45 {RSTB_H} [list $outn $outp] {RSTB_H {t 0}} 2.2

    # precharge switches, one finger each, beside the loads
    set yq [expr {$yp2 + 1.8}]
    strip p 69.1 $yq 2 0.45 {RSTB_H} [list $outn mid] {RSTB_H {t 0}} 1.0
    strip p 73.5 $yq 2 0.45 {RSTB_H} [list $outn dn4] {RSTB_H {t 0}} 1.0
    strip p 136.5 $yq 2 0.45 {RSTB_H} [list dp4 $outp] {RSTB_H {t 0}} 1.0
    strip p 141.65 $yq 2 0.45 {RSTB_H} [list mid $outp] {RSTB_H {t 0}} 1.0
    wire RSTB_H m1 70.35 [expr {$yq + 2.3}] 73.5 [expr {$yq + 2.6}]
    wire RSTB_H m1 137.75 [expr {$yq + 2.3}] 141.65 [expr {$yq + 2.6}]

    # bypass capacitors
    mim $outn mid 20.0 282.0 20.0
    mim $outp mid 172.0 282.0 20.0
    topdown $outn 38.0 288.9 44.5 291.1 43.5 290.0
    topdown $outp 167.5 288.9 174.0 291.1 168.5 290.0
}

# Outputs, reset switches, precharge taps, common-mode loop and switch controls
# The integrating capacitors must be drawn first: the output tracks at 224 um land on them.
proc cmfb_routing {outp outn} {
    global yn4 yp1 yp2 ypt ynt
    vtrack VGP 65.9 222.0 285.0
    vtrack $outn 11.25 [expr {$ynt - 0.1}] 224.5
    vtrack $outp 200.25 [expr {$ypt - 0.1}] 224.5
    vtrack $outn 68.4 222.0 299.5
    vtrack $outp 143.6 222.0 299.5

    # VGN and the negative output cross to the reset switches of the other side
    vtrack VGN 69.6 222.0 285.0
    vtrack $outn 142.4 222.0 285.0
    htrack $outn 247.0 68.4 142.4
    htrack $outn 224.0 11.25 68.4
    htrack $outp 224.0 143.6 200.25
    htrack $outn 290.0 42.0 68.4
    htrack $outp 290.0 143.6 170.0

    # precharge switches and divider taps
    vtrack $outn 72.9 298.4 299.5
    vtrack $outp 138.35 298.4 299.5
    htrack $outn 299.0 68.4 72.9
    htrack $outp 299.0 138.35 143.6
    vtrack mid 71.0 285.0 299.5
    vtrack mid 141.0 285.0 299.5
    vtrack dn4 106.25 205.0 211.5
    vtrack dn4 75.35 211.0 299.5
    htrack dn4 211.0 75.35 106.25
    vtrack dp4 105.25 203.9 212.5
    vtrack dp4 135.9 212.0 299.5
    htrack dp4 212.0 105.25 135.9

    # common-mode loop
    vtrack mid 10.25 [expr {$ypt - 0.1}] 209.5
    vtrack mid 201.25 [expr {$ynt - 0.1}] 209.5
    vtrack mid 5.0 208.5 285.5
    vtrack mid 207.0 208.5 285.5
    vtrack mid 123.0 208.5 233.6
    htrack mid 209.0 5.0 207.0
    htrack mid 285.0 5.0 71.0
    htrack mid 285.0 141.0 207.0
    vtrack dm 125.0 $yn4 [expr {$yp1 + 11.2}]
    vtrack CMC 126.5 $yn4 [expr {$yp2 + 7.8}]
    vtrack tc 122.0 $yn4 [expr {$yn4 + 10}]
    vtrack tc 132.2 [expr {$yn4 + 1}] [expr {$yn4 + 10}]
    htrack tc 223.5 122.0 132.2

    # switch controls
    vtrack RST_H 67.1 223.8 226.8
    vtrack RST_H 144.85 223.8 226.8
    htrack RST_H 226.5 67.1 144.85
    vtrack RSTB_H 67.1 284.3 287.3
    vtrack RSTB_H 144.85 284.3 287.3
    vtrack RSTB_H 69.725 287.0 300.6
    vtrack RSTB_H 142.275 287.0 300.6
    htrack RSTB_H 287.0 67.1 144.85
    vtrack AVSS 128.8 [expr {$yn4 + 4}] 235.2
}

# Ports shared by both integrators
proc common_terminals {} {
    global yn4 yn1 yp1 yp2
    terminal RST_H m4 80.0 226.25 81.0 226.75
    terminal RSTB_H m4 80.0 286.75 81.0 287.25
    terminal VBN m1 120.0 [expr {$yn4 + 10.3}] 121.0 [expr {$yn4 + 10.6}]
    terminal VCMO m1 122.0 [expr {$yn4 - 0.6}] 123.0 [expr {$yn4 - 0.3}]
    terminal VCN m1 105.2 [expr {$yn1 + 10.3}] 106.8 [expr {$yn1 + 10.6}]
    terminal VCP m1 105.2 [expr {$yp1 + 10.3}] 106.8 [expr {$yp1 + 10.6}]
    terminal VBP m1 105.2 [expr {$yp2 - 0.6}] 106.8 [expr {$yp2 - 0.3}]
    terminal AVDD m1 100.0 305.0 101.0 306.0
    terminal AVSS m1 100.0 -1.0 101.0 -0.4
}

# Write the cell
proc finish {cell out} {
    select top cell
    cd $out
    save $cell
    gds write ${cell}_magic.gds
    puts "wrote $out/${cell}_magic.gds"
    quit -noprompt
}
