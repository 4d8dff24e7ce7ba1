# plumsa ring oscillator layout

proc g {v} { return [expr {round($v / 0.005) * 0.005}] }
proc um {v} { return "[format %.3f [g $v]]um" }
proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}
proc square {x y half} {
    box [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
}
proc mcon {x y} { square $x $y 0.085; sky130::mcon_draw }
proc via1 {x y} { square $x $y 0.13; sky130::via1_draw }
proc via2 {x y} { square $x $y 0.14; sky130::via2_draw }
proc via3 {x y} { square $x $y 0.16; sky130::via3_draw }

cellname rename (UNNAMED) vco
load vco
snap internal

# channel tracks: one metal3 trunk a net, west half for the left column, east half for the ring.
# A net of both columns has a trunk in each half, joined on metal4 above, so that no metal2 line
# from one column meets one from the other. IREFN's track lies between VDD and VSS near the west
# half's end, so that no line or trunk of a net that a band change moves passes it: charge coupled
# there would stay on the filtered line.
set left_nets {VCTRL BAND4 BAND3 BAND2 BAND1 BAND0 IREF IREFP IREFD dref FAST SETL pd vs di d0 d1 d2 d3 d4 VCAS vcf
    c0 c1 c2 c3 c4 BAND0B BAND1B BAND2B BAND3B BAND4B PB NB VDD IREFN VSS}
set right_nets {PB NB VDD VSS sp1 sp2 sp3 rsp1 rsp2 rsp3 rsn1 rsn2 rsn3 dq1 dq2 - - n1 - - n2 - - n3 - - sn1 sn2 sn3 dm1 dm2 r1 r2 CKV}
set shared {VDD VSS PB NB}
set pitch 0.7
set x_first 1.5
set k 0
foreach n $left_nets { set track(L:$n) [expr {$x_first + $k * $pitch}]; incr k }
# the ring nodes keep two empty tracks either side, so each couples alike and little to its neighbours
foreach n $right_nets {
    if {$n ne "-"} { set track(R:$n) [expr {$x_first + $k * $pitch}] }
    incr k
}
set right_edge [g [expr {$x_first + ($k - 1) * $pitch + 1.5}]]
set gap 1.5

# record a point that a trunk must reach
proc touch {key y} {
    global reach
    lappend reach($key) $y
}

# draw a metal2 line from a device to its net's trunk (side L or R)
proc line {side net y x} {
    global track
    set key $side:$net
    if {![info exists track($key)]} { error "no trunk for $key" }
    set tx $track($key)
    set end $tx
    if {$side eq "R" && [regexp {^(n|sp|sn)[123]$} $net -> kind]} {
        # every line of a stage node runs on to the farthest trunk of its kind, so the three stages carry the same metal
        set end [expr {min($track(R:${kind}1), $track(R:${kind}2), $track(R:${kind}3)) - 0.13}]
    }
    rect metal2 $x [expr {$y - 0.13}] $end [expr {$y + 0.13}]
    via2 $tx $y
    touch $key $y
}

# draw a metal4 line to a trunk (capacitor plates)
proc line4 {side net y x} {
    global track
    set tx $track($side:$net)
    rect metal4 $x [expr {$y - 0.15}] $tx [expr {$y + 0.15}]
    via3 $tx $y
    touch $side:$net $y
}

# place a generated cell against the channel with its top at top; returns its box in um
proc place {name side top} {
    global right_edge
    select cell $name
    lassign [select bbox] x1 y1 x2 y2
    set x1 [expr {$x1 * 0.005}]; set x2 [expr {$x2 * 0.005}]
    set y1 [expr {$y1 * 0.005}]; set y2 [expr {$y2 * 0.005}]
    set dx [expr {$side eq "L" ? -$x2 : $right_edge - $x1}]
    set dy [expr {$top - $y2}]
    if {$dx >= 0} { move e [um $dx] } else { move w [um [expr {-$dx}]] }
    if {$dy >= 0} { move n [um $dy] } else { move s [um [expr {-$dy}]] }
    return [list [g [expr {$x1 + $dx}]] [g [expr {$y1 + $dy}]] [g [expr {$x2 + $dx}]] [g [expr {$y2 + $dy}]]]
}

# tie a guard ring to its supply at its lower corner on the channel side
proc tie {side box net} {
    lassign $box x1 y1 x2 y2
    set x [expr {$side eq "L" ? $x2 - 0.265 : $x1 + 0.265}]
    set y [expr {$y1 + 0.265}]
    mcon $x $y
    via1 $x $y
    line $side $net $y $x
}

# pick the channel-side end of a list of x positions, or the far end
proc near {side xs} { return [expr {$side eq "L" ? [tcl::mathfunc::max {*}$xs] : [tcl::mathfunc::min {*}$xs]}] }
proc far {side xs} { return [expr {$side eq "L" ? [tcl::mathfunc::min {*}$xs] : [tcl::mathfunc::max {*}$xs]}] }

# draw a MOSFET and bring its even and odd diffusion contacts and its gate to the channel
proc mos {name model w l nf side top even odd gate} {
    box 0 0 0 0
    magic::gencell sky130::$model $name w $w l $l nf $nf m 1 guard 1
    set b [place $name $side $top]
    lassign $b x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set pmos [string match *pfet* $model]
    set gpc [expr {$pmos ? 0.32 : 0.275}]
    set supply [expr {$pmos ? "VDD" : "VSS"}]

    # contact and finger positions, as the generator spaces them
    set he [expr {$nf > 1 ? max($l, 0.185) / 2.0 : $l / 2.0}]
    set p [expr {2 * [g [expr {$he + 0.145}]]}]
    set xs {}
    for {set j 0} {$j <= $nf} {incr j} { lappend xs [expr {$cx + ($j - $nf / 2.0) * $p}] }
    set top_pads {}; set bottom_pads {}
    for {set f 0} {$f < $nf} {incr f} {
        set xf [expr {$cx + ($f - ($nf - 1) / 2.0) * $p}]
        if {$nf > 1 && $l < 0.26} {
            if {$f % 2} { lappend top_pads $xf } else { lappend bottom_pads $xf }
        } else {
            lappend top_pads $xf
        }
    }
    set half [expr {$l >= 0.33 ? $l / 2.0 - 0.02 : 0.145}]
    set yg [expr {$cy + $w / 2.0 + $gpc}]
    set ygb [expr {$cy - $w / 2.0 - $gpc}]

    # gate straps: top row through a stub, bottom row at its own height
    rect metal1 [expr {[lindex $top_pads 0] - $half}] [expr {$yg - 0.115}] \
        [expr {[lindex $top_pads end] + $half}] [expr {$yg + 0.115}]
    set xv [near $side $top_pads]
    set ygv [expr {$yg + 0.3}]
    rect metal1 [expr {$xv - 0.18}] [expr {$yg - 0.115}] [expr {$xv + 0.18}] [expr {$ygv + 0.13}]
    via1 $xv $ygv
    line $side $gate $ygv $xv
    if {[llength $bottom_pads]} {
        rect metal1 [expr {[lindex $bottom_pads 0] - $half}] [expr {$ygb - 0.115}] \
            [expr {[lindex $bottom_pads end] + $half}] [expr {$ygb + 0.115}]
        set xb [near $side $bottom_pads]
        via1 $xb $ygb
        line $side $gate $ygb $xb
    } elseif {$l < 0.33} {
        # join the unused lower pads, each too small alone for metal1's least area
        rect metal1 [expr {[lindex $top_pads 0] - 0.2}] [expr {$ygb - 0.115}] \
            [expr {[lindex $top_pads end] + 0.2}] [expr {$ygb + 0.115}]
    }

    # diffusion lines
    if {$w >= 1.04} {
        set ye [expr {$cy + $w / 4.0}]; set yo [expr {$cy - $w / 4.0}]
    } elseif {$w >= 0.9} {
        set ye [expr {$cy + $w / 2.0 - 0.18}]; set yo [expr {$cy - $w / 2.0 + 0.18}]
    } else {
        set ye $cy; set yo $cy
    }
    foreach parity {0 1} net [list $even $odd] y [list $ye $yo] {
        set cs {}
        for {set j $parity} {$j <= $nf} {incr j 2} { lappend cs [lindex $xs $j] }
        if {$net eq "ring"} {
            # tie the one contact to the guard ring beside it (source at the supply)
            set xc [lindex $cs 0]
            set xr [expr {$xc < $cx ? $x1 + 0.265 : $x2 - 0.265}]
            rect metal1 $xc [expr {$y - 0.115}] $xr [expr {$y + 0.115}]
            mcon $xr $y
            continue
        }
        foreach xc $cs { via1 $xc $y }
        line $side $net $y [far $side $cs]
    }
    tie $side $b $supply
    return $y1
}

# draw a high-resistance poly resistor of nx segments in series, end a at the first segment's foot
proc res {name model w l nx side top enda endb} {
    box 0 0 0 0
    magic::gencell sky130::$model $name w $w l $l nx $nx m 1 guard 1
    set b [place $name $side $top]
    lassign $b x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set p [expr {$w + 0.48}]
    set yh [expr {$cy + $l / 2.0 + 1.0}]
    set yf [expr {$cy - $l / 2.0 - 1.0}]
    set xs {}
    for {set k 0} {$k < $nx} {incr k} { lappend xs [expr {$cx + ($k - ($nx - 1) / 2.0) * $p}] }
    if {$side eq "R"} { set xs [lreverse $xs] }

    # join the heads alternately at the top and the foot
    for {set k 0} {$k < $nx - 1} {incr k} {
        set y [expr {$k % 2 ? $yf : $yh}]
        rect metal1 [lindex $xs $k] [expr {$y - 0.15}] [lindex $xs [expr {$k + 1}]] [expr {$y + 0.15}]
    }
    set xa [lindex $xs 0]
    set xb [lindex $xs end]
    set yb [expr {$nx % 2 ? $yh : $yf}]
    via1 $xa $yf
    line $side $enda $yf $xa
    via1 $xb $yb
    line $side $endb $yb $xb
    tie $side $b VSS
    return $y1
}

# draw a MIM capacitor, its top plate out on metal4 above the cell and its bottom plate from its metal4 strip
proc mim {name w l side top topnet botnet} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l wmax $w lmax $l
    set b [place $name $side [expr {$top - 1.2}]]
    lassign $b x1 y1 x2 y2
    set ox [expr {$x1 + $w / 2.0 + 0.93}]
    set oy [expr {($y1 + $y2) / 2.0}]
    set xt [expr {$ox - 0.73}]
    set yt [expr {$top - 0.4}]
    rect metal4 [expr {$xt - 0.5}] [expr {$oy + $l / 2.0 - 1.0}] [expr {$xt + 0.5}] [expr {$yt + 0.15}]
    line4 $side $topnet $yt $xt
    set xs [expr {$ox + $w / 2.0 + 0.67}]
    line4 $side $botnet $oy $xs
    return $y1
}

# draw a band DAC row of 20 unit fingers, pairs sharing a drain and the end fingers dummies
proc dac_row {name slots top} {
    set nets {di d0 d1 d2 d3 d4}
    set used {}
    foreach s $slots { if {$s ne "D"} { set n [lindex $nets $s]; if {$n ni $used} { lappend used $n } } }
    set used [lsort $used]
    set ntracks [llength $used]
    set ring_top [expr {$top - 0.5 - ($ntracks - 1) * 0.6 - 0.8}]

    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w 4 l 2 nf 20 m 1 guard 1
    set b [place $name L [expr {$ring_top + 0.265}]]
    lassign $b x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set p 2.29
    set xs {}
    for {set j 0} {$j <= 20} {incr j} { lappend xs [expr {$cx + ($j - 10) * $p}] }
    set yg [expr {$cy + 2.275}]
    set ygb [expr {$cy - 2.275}]
    set yrail [expr {$y1 + 0.265 - 0.8}]

    # unit gates on IREFN; the dummies' gates to the rail from their lower pads
    set dummies {0 19}
    foreach s $slots f {1 3 5 7 9 11 13 15 17} {
        if {$s eq "D"} { lappend dummies $f [expr {$f + 1}] }
    }
    set active {}
    for {set f 0} {$f < 20} {incr f} { if {$f ni $dummies} { lappend active $f } }
    set fxa [expr {$cx + ([lindex $active 0] - 9.5) * $p}]
    set fxb [expr {$cx + ([lindex $active end] - 9.5) * $p}]
    rect metal1 [expr {$fxa - 0.98}] [expr {$yg - 0.115}] [expr {$fxb + 0.98}] [expr {$yg + 0.115}]
    rect metal1 [expr {$fxb - 0.18}] [expr {$yg - 0.115}] [expr {$fxb + 0.18}] [expr {$yg + 0.43}]
    via1 $fxb [expr {$yg + 0.3}]
    line L IREFN [expr {$yg + 0.3}] $fxb
    set rail_x {}
    foreach f $dummies {
        set xf [expr {$cx + ($f - 9.5) * $p}]
        via1 $xf $ygb
        rect metal2 [expr {$xf - 0.13}] $yrail [expr {$xf + 0.13}] $ygb
        lappend rail_x $xf
    }

    # sources and dummy drains down to the rail
    set drains {}
    for {set s 0} {$s < 9} {incr s} { lappend drains [expr {2 * $s + 2}] }
    for {set j 0} {$j <= 20} {incr j} {
        set xc [lindex $xs $j]
        set k [lsearch $drains $j]
        if {$k >= 0 && [lindex $slots $k] ne "D"} { continue }
        via1 $xc $cy
        rect metal2 [expr {$xc - 0.13}] $yrail [expr {$xc + 0.13}] $cy
        lappend rail_x $xc
    }
    rect metal2 [expr {[tcl::mathfunc::min {*}$rail_x] - 0.13}] [expr {$yrail - 0.13}] \
        [expr {[tcl::mathfunc::min {*}$rail_x]}] [expr {$yrail + 0.13}]
    line L VSS $yrail [expr {[tcl::mathfunc::min {*}$rail_x] - 0.13}]

    # drains up on metal3 to their tracks above the ring
    foreach s $slots j $drains {
        if {$s eq "D"} { continue }
        set net [lindex $nets $s]
        set yt [expr {$ring_top + 0.8 + [lsearch $used $net] * 0.6}]
        set xc [lindex $xs $j]
        via1 $xc $cy
        via2 $xc $cy
        rect metal3 [expr {$xc - 0.15}] $cy [expr {$xc + 0.15}] $yt
        via2 $xc $yt
        lappend first($net) $xc
    }
    foreach net $used {
        set yt [expr {$ring_top + 0.8 + [lsearch $used $net] * 0.6}]
        line L $net $yt [tcl::mathfunc::min {*}$first($net)]
    }
    tie L $b VSS
    return [expr {$yrail - 0.5}]
}

# left column: bias, V-to-I, re-mirror, timer, cascode bias, steering, cascodes, DAC, filter
set y 0.0
set y [expr {[mos XPD sky130_fd_pr__pfet_01v8 12 0.15 6 L $y pd PB PB] - $gap}]
set y [expr {[res XRD sky130_fd_pr__res_high_po_5p73 5.73 3.25 1 L $y pd VDD] - $gap}]
set y [expr {[mos XPM sky130_fd_pr__pfet_01v8 5 0.15 6 L $y VDD NB PB] - $gap}]
set y [expr {[mos XND sky130_fd_pr__nfet_01v8 4 0.3 4 L $y VSS NB NB] - $gap}]
set y [expr {[mos XV sky130_fd_pr__nfet_01v8_lvt 4 1 2 L $y vs PB VCTRL] - $gap}]
set y [expr {[res XRV sky130_fd_pr__res_high_po_0p35 0.35 6.5 1 L $y vs VSS] - $gap}]
set y [expr {[mos XMI sky130_fd_pr__nfet_01v8 8 2 1 L $y VSS IREFP IREF] - $gap}]
set y [expr {[mos XPI sky130_fd_pr__pfet_01v8 16 2 1 L $y VDD IREFP IREFP] - $gap}]
set y [expr {[mos XPO sky130_fd_pr__pfet_01v8 16 2 4 L $y VDD IREFD IREFP] - $gap}]
set y [expr {[mos XNO sky130_fd_pr__nfet_01v8 8 2 4 L $y VSS dref IREFD] - $gap}]
set y [expr {[mos XKR sky130_fd_pr__nfet_01v8 4 0.5 8 L $y dref IREFD VCAS] - $gap}]
set y [expr {[mos XSW sky130_fd_pr__nfet_01v8 4 0.15 1 L $y IREFD IREFN FAST] - $gap}]
set y [expr {[mos XTP sky130_fd_pr__pfet_01v8 0.5 8 1 L $y ring SETL IREFP] - $gap}]
set y [expr {[mos XFP sky130_fd_pr__pfet_01v8 1 0.15 1 L $y FAST VDD SETL] - $gap}]
set y [expr {[mos XFN sky130_fd_pr__nfet_01v8 1 0.15 1 L $y FAST VSS SETL] - $gap}]
set y [expr {[mim XCT 6 6 L $y SETL VSS] - $gap}]

# cascode bias
set y [expr {[mos XCP sky130_fd_pr__pfet_01v8 8 2 4 L $y VDD VCAS IREFP] - $gap}]
set y [expr {[mos XCD sky130_fd_pr__nfet_01v8 4 0.5 4 L $y vcf VCAS VCAS] - $gap}]
set y [expr {[mos XCL sky130_fd_pr__nfet_01v8 1 2 4 L $y VSS vcf VCAS] - $gap}]

# complements of the band bits
foreach b {0 1 2 3 4} wp {2 2 2 2 4} wn {1 1 1 1 2} {
    set y [expr {[mos XIP$b sky130_fd_pr__pfet_01v8 $wp 0.15 1 L $y VDD BAND${b}B BAND$b] - $gap}]
    set y [expr {[mos XIN$b sky130_fd_pr__nfet_01v8 $wn 0.15 1 L $y VSS BAND${b}B BAND$b] - $gap}]
}

# steering pairs: the bit into PB, its complement into VDD
foreach b {0 1 2 3 4} w {2 2 4 4 4} nf {1 1 2 4 8} {
    if {$nf == 1} { set ends [list PB c$b] } else { set ends [list c$b PB] }
    set y [expr {[mos XS$b sky130_fd_pr__nfet_01v8 $w 0.15 $nf L $y {*}$ends BAND$b] - $gap}]
    if {$nf == 1} { set ends [list VDD c$b] } else { set ends [list c$b VDD] }
    set y [expr {[mos XT$b sky130_fd_pr__nfet_01v8 $w 0.15 $nf L $y {*}$ends BAND${b}B] - $gap}]
}

# cascodes, four fingers a unit's width, sources on the unit drains
set y [expr {[mos XK0 sky130_fd_pr__nfet_01v8 4 0.5 6 L $y di PB VCAS] - $gap}]
foreach k {1 2 3 4 5} nf {2 4 8 16 32} {
    set b [expr {$k - 1}]
    set y [expr {[mos XK$k sky130_fd_pr__nfet_01v8 4 0.5 $nf L $y d$b c$b VCAS] - $gap}]
}

# DAC array, 36 finger pairs in four rows: a digit k marks a pair of XUk (5 on d4, 0 on di), D a
# dummy pair. Rows 0 and 3, and rows 1 and 2, are point images of each other, so every group has its
# centroid in the middle, except the one pair of XU1, whose image is a pair of XU0.
set slot_rows {
    {D 5 4 5 3 5 4 5 0}
    {4 5 3 5 1 5 2 5 4}
    {4 5 2 5 0 5 3 5 4}
    {0 5 4 5 3 5 4 5 D}
}
set k 0
foreach r $slot_rows {
    set y [expr {[dac_row XU_row$k $r $y] - $gap}]
    incr k
}
set y [expr {[res XRF sky130_fd_pr__res_high_po_0p35 0.35 16 25 L $y IREFD IREFN] - $gap}]
set y [expr {[mim XCF 60 60 L $y IREFN VSS] - $gap}]
set left_bottom $y

# right column: the ring's devices grouped by kind, stages alike within each group, then the restorer.
# The restorer's starvers lie outside the span of the ring-node trunks, and each first stage has
# its second stage beside it, so that its output stays short.
set y 0.0
foreach s {1 2 3} {
    set y [expr {[mos XRSP$s sky130_fd_pr__pfet_01v8 5 0.15 3 R $y VDD rsp$s PB] - $gap}]
}
foreach s {1 2 3} {
    set y [expr {[mos XPS$s sky130_fd_pr__pfet_01v8 5 0.15 6 R $y VDD sp$s PB] - $gap}]
}
foreach s {1 2 3} prev {3 1 2} {
    set y [expr {[mos XPI$s sky130_fd_pr__pfet_01v8 5 0.15 3 R $y sp$s n$s n$prev] - $gap}]
}
foreach s {1 2 3} out {dm1 dm2 r1} next {dq1 dq2 r2} {
    set y [expr {[mos XRP$s sky130_fd_pr__pfet_01v8 3.75 0.15 1 R $y rsp$s $out n$s] - $gap}]
    set y [expr {[mos XRN$s sky130_fd_pr__nfet_01v8 1.5 0.15 1 R $y rsn$s $out n$s] - $gap}]
    set name [expr {$s == 3 ? "XQ" : "XD"}]
    set tag [expr {$s == 3 ? "" : $s}]
    set y [expr {[mos ${name}P$tag sky130_fd_pr__pfet_01v8 1.5 0.15 2 R $y $next VDD $out] - $gap}]
    set y [expr {[mos ${name}N$tag sky130_fd_pr__nfet_01v8 1 0.15 1 R $y $next VSS $out] - $gap}]
}
foreach s {1 2 3} prev {3 1 2} {
    set y [expr {[mos XNI$s sky130_fd_pr__nfet_01v8 3 0.15 2 R $y sn$s n$s n$prev] - $gap}]
}
foreach s {1 2 3} {
    set y [expr {[mos XNS$s sky130_fd_pr__nfet_01v8 5 0.15 4 R $y VSS sn$s NB] - $gap}]
}
foreach s {1 2 3} {
    set y [expr {[mos XRSN$s sky130_fd_pr__nfet_01v8 5 0.15 2 R $y VSS rsn$s NB] - $gap}]
}
set y [expr {[mos XOP sky130_fd_pr__pfet_01v8 5 0.15 2 R $y VDD CKV r2] - $gap}]
set y [expr {[mos XON sky130_fd_pr__nfet_01v8 2 0.15 2 R $y VSS CKV r2] - $gap}]

# ring nodes: the three trunks span the same height
set lo {}; set hi {}
foreach n {n1 n2 n3} {
    lappend lo [tcl::mathfunc::min {*}$reach(R:$n)]
    lappend hi [tcl::mathfunc::max {*}$reach(R:$n)]
}
foreach n {n1 n2 n3} {
    touch R:$n [tcl::mathfunc::min {*}$lo]
    touch R:$n [tcl::mathfunc::max {*}$hi]
}

# shared nets: west and east trunks joined on metal4 above the columns
set yj 2.0
foreach n $shared {
    set xa $track(L:$n); set xb $track(R:$n)
    via3 $xa $yj
    via3 $xb $yj
    rect metal4 $xa [expr {$yj - 0.15}] $xb [expr {$yj + 0.15}]
    touch L:$n $yj
    touch R:$n $yj
    set yj [expr {$yj + 0.8}]
}

# ports on the trunks, above everything else, in the schematic's order
set port_top [expr {$yj + 0.5}]
set k 1
foreach n {VCTRL BAND4 BAND3 BAND2 BAND1 BAND0 IREF CKV VDD VSS} {
    set key [expr {[info exists track(L:$n)] ? "L:$n" : "R:$n"}]
    touch $key $port_top
    square $track($key) $port_top 0.15
    label $n c metal3
    port make $k
    incr k
}
foreach n {n1 n2 n3} {
    set yl [tcl::mathfunc::max {*}$reach(R:$n)]
    square $track(R:$n) $yl 0.15
    label $n c metal3
}

# trunks
foreach key [array names reach] {
    set ys $reach($key)
    rect metal3 [expr {$track($key) - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$track($key) + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

select top cell
puts "vco layout: left column down to [format %.1f $left_bottom] um, ring column to [format %.1f $y] um"
gds write vco.gds
quit -noprompt
