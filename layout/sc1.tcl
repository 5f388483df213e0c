# ----------------------------------------------------------------------------
# sc1.tcl -- layout of the first-integrator capacitor network
# ----------------------------------------------------------------------------

# Capacitors sit at the top, the PMOS row below them, then a bank of
# horizontal metal3 tracks (one per net), then the NMOS row. Every pin
# reaches its bank track by a straight vertical stub: metal2 from the
# transistors, metal4 from the capacitors.

drc off
snap internal
load sc1 -force
box 0 0 0 0

# ----------------------------------------------------------------------------
# Geometry helpers (um)
# ----------------------------------------------------------------------------

proc grid {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc setbox {x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
}

proc rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

proc hwire {layer y x1 x2 half} {
    rect $layer [expr {$x1 - $half}] [expr {$y - $half}] [expr {$x2 + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 half} {
    rect $layer [expr {$x - $half}] [expr {$y1 - $half}] [expr {$x + $half}] [expr {$y2 + $half}]
}

proc via1 {x y} {
    setbox [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    sky130::via1_draw
}

proc via2 {x y} {
    setbox [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    sky130::via2_draw
}

proc via3 {x y} {
    setbox [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    sky130::via3_draw
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [expr {round($x * 200)}] [expr {round($y * 200)}]
}

# ----------------------------------------------------------------------------
# Device cells from the kit's generators
# ----------------------------------------------------------------------------

# NMOS gates are contacted at the top and PMOS gates at the bottom, both on
# the side facing the bank. Guard-ring metal is on the far side.
proc nfet {w} {
    global cells
    if {![info exists cells(n$w)]} {
        set cells(n$w) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 \
            w $w l 0.5 nf 1 topc 1 botc 0 viagb 100]
    }
    return $cells(n$w)
}

proc pfet {w} {
    global cells
    if {![info exists cells(p$w)]} {
        set cells(p$w) [magic::gencell_makecell sky130::sky130_fd_pr__pfet_g5v0d10v5 \
            w $w l 0.5 nf 1 topc 0 botc 1 viagt 100]
    }
    return $cells(p$w)
}

# wmax and lmax are raised for Ci1 only; the model has no size limit
proc mim {w l} {
    global cells
    if {![info exists cells(c$w,$l)]} {
        set cells(c$w,$l) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
            w $w l $l wmax 400 lmax 400]
    }
    return $cells(c$w,$l)
}

# Every cell is made before the top cell is edited, because the generator
# leaves its own cell open for editing.
foreach w {1 2 4 10 20 30} {nfet $w}
foreach w {2 4 8 20 40} {pfet $w}
foreach side {9.85 12.91 15.66} {mim $side $side}
set ci1w 75.35
set ci1l 300
mim $ci1w $ci1l
set unit [mim 9.85 9.85]

load sc1
select top cell
edit
box 0 0 0 0

# ----------------------------------------------------------------------------
# Bank of tracks
# ----------------------------------------------------------------------------

# Input-side nets, phase lines and the virtual-ground side are kept apart
# so that no long track couples the inputs into a node that reaches vcmi.
set bank {
    inp sa inn sb pp fb pn fa i2n ga i2p gb
    vdd p1db p2db p3db p4db p1b p2b rstb p1d p2d p3d p4d
    ta tb ua ub vcmi ma mb ha hb vgp vgn vss p1 p2 p3 p4 rst
    i1p i1n ra rb qa qb cmc cmref vcm
}
set ports {
    inp inn pp pn i2p i2n i1p i1n vgp vgn cmc cmref vcm vcmi
    p1 p1b p1d p1db p2 p2b p2d p2db p3 p3d p3db p4 p4d p4db rst rstb vdd vss
}

set index 0
foreach net $bank {
    set track($net) [expr {-1.0 - $index}]
    set taps($net) {}
    incr index
}
set bank_bottom [expr {-1.0 - [llength $bank]}]
set stubs {}

proc stub {layer net x y} {
    global taps stubs
    lappend taps($net) $x
    lappend stubs [list $layer $net $x $y]
}

# ----------------------------------------------------------------------------
# Transistor rows
# ----------------------------------------------------------------------------

# Both rows have a 6.6 um pitch, the PMOS row offset by 1.1 um, so that
# every NMOS stub lies on a multiple of 2.2 um and every PMOS stub halfway
# between. Stubs from above and below never share an x.
set xn0 5.0
set xp0 6.1
set pitch 6.6
set ntop [expr {$bank_bottom - 1.5}]
set pbottom 2.0

# name drain gate source W
set nmos {
    xnsa  inp  p3d  sa    20
    xnsb  inn  p3d  sb    20
    xnss  sa   p4d  sb    20
    xnfa  pn   p3d  fa    10
    xnfb  pp   p3d  fb    10
    xnfs  fa   p4d  fb    10
    xnga  i2n  p1d  ga    1
    xngb  i2p  p1d  gb    1
    xngs  ga   p2d  gb    1
    xnop  i1p  rst  vcm   4
    xnon  i1n  rst  vcm   4
    xncr  cmc  rst  cmref 2
    xncoa ra   p1   i1p   2
    xncob rb   p1   i1n   2
    xncca qa   p1   cmc   2
    xnccb qb   p1   cmc   2
    xnrva ra   p2   vcm   2
    xnrvb rb   p2   vcm   2
    xnrra qa   p2   cmref 2
    xnrrb qb   p2   cmref 2
    xnta  ta   p3   vcmi  30
    xntb  tb   p3   vcmi  30
    xnxa  ta   p4   vgp   30
    xnxb  tb   p4   vgn   30
    xnua  ua   p3   vcmi  10
    xnub  ub   p3   vcmi  10
    xnya  ua   p4   vgp   10
    xnyb  ub   p4   vgn   10
    xnha  ha   p1   vcmi  1
    xnhb  hb   p1   vcmi  1
    xnma  ma   p1   vcmi  1
    xnmb  mb   p1   vcmi  1
    xnza  ha   p2   vgp   1
    xnzb  hb   p2   vgn   1
    xnrp  vgp  rst  vcmi  4
    xnrn  vgn  rst  vcmi  4
}

set pmos {
    xpsa  inp  p3db sa    40
    xpsb  inn  p3db sb    40
    xpss  sa   p4db sb    40
    xpfa  pn   p3db fa    20
    xpfb  pp   p3db fb    20
    xpfs  fa   p4db fb    20
    xpga  i2n  p1db ga    2
    xpgb  i2p  p1db gb    2
    xpgs  ga   p2db gb    2
    xpop  i1p  rstb vcm   8
    xpon  i1n  rstb vcm   8
    xpcr  cmc  rstb cmref 4
    xpcoa ra   p1b  i1p   4
    xpcob rb   p1b  i1n   4
    xpcca qa   p1b  cmc   4
    xpccb qb   p1b  cmc   4
    xprva ra   p2b  vcm   4
    xprvb rb   p2b  vcm   4
    xprra qa   p2b  cmref 4
    xprrb qb   p2b  cmref 4
}

# NMOS row, tops aligned under the bank
set slot 0
set nlow $ntop
foreach {name drain gate source w} $nmos {
    set x [expr {$xn0 + $slot * $pitch}]
    set y [expr {$ntop - $w / 2.0 - 1.14}]
    place [nfet $w] $x $y

    set gy [expr {$y + $w / 2.0 + 0.255}]
    rect m1 [expr {$x - 0.25}] [expr {$gy - 0.25}] [expr {$x + 0.25}] [expr {$gy + 0.25}]
    via1 $x $gy
    stub m2 $gate $x $gy

    set ey [expr {$y + $w / 2.0 - 0.455}]
    foreach side {-1 1} net [list $drain $source] {
        set ex [expr {$x + 2.2 * $side}]
        rect m1 [expr {$x + 0.28 * $side}] [expr {$ey - 0.2}] [expr {$ex + 0.25 * $side}] [expr {$ey + 0.2}]
        rect m1 [expr {$ex - 0.25}] [expr {$ey - 0.25}] [expr {$ex + 0.25}] [expr {$ey + 0.25}]
        via1 $ex $ey
        stub m2 $net $ex $ey
    }

    set ry [expr {$y - $w / 2.0 - 0.81}]
    lappend nrings $x $ry
    set nlow [expr {min($nlow, $ry)}]
    incr slot
}
set nlast [expr {$xn0 + ($slot - 1) * $pitch}]

# PMOS row, bottoms aligned over the bank
set slot 0
set phigh $pbottom
foreach {name drain gate source w} $pmos {
    set x [expr {$xp0 + $slot * $pitch}]
    set y [expr {$pbottom + $w / 2.0 + 1.31}]
    place [pfet $w] $x $y

    set gy [expr {$y - $w / 2.0 - 0.275}]
    rect m1 [expr {$x - 0.25}] [expr {$gy - 0.25}] [expr {$x + 0.25}] [expr {$gy + 0.25}]
    via1 $x $gy
    stub m2 $gate $x $gy

    set ey [expr {$y - $w / 2.0 + 0.48}]
    foreach side {-1 1} net [list $drain $source] {
        set ex [expr {$x + 2.2 * $side}]
        rect m1 [expr {$x + 0.28 * $side}] [expr {$ey - 0.2}] [expr {$ex + 0.25 * $side}] [expr {$ey + 0.2}]
        rect m1 [expr {$ex - 0.25}] [expr {$ey - 0.25}] [expr {$ex + 0.25}] [expr {$ey + 0.25}]
        via1 $ex $ey
        stub m2 $net $ex $ey
    }

    set ry [expr {$y + $w / 2.0 + 0.835}]
    lappend prings $x $ry
    set phigh [expr {max($phigh, $ry)}]
    incr slot
}
set plast [expr {$xp0 + ($slot - 1) * $pitch}]

# Substrate and well rails
set vssy [expr {$nlow - 1.5}]
hwire m1 $vssy [expr {$xn0 - 4.9}] [expr {$nlast + 1.0}] 0.5
foreach {x ry} $nrings {
    rect m1 [expr {$x - 0.3}] $vssy [expr {$x + 0.3}] $ry
}
set vssx [expr {$xn0 - 4.4}]
via1 $vssx $vssy
stub m2 vss $vssx $vssy

set vddy [expr {$phigh + 1.5}]
hwire m1 $vddy [expr {$xp0 - 4.9}] [expr {$plast + 1.0}] 0.5
foreach {x ry} $prings {
    rect m1 [expr {$x - 0.3}] $ry [expr {$x + 0.3}] $vddy
}
set vddx [expr {$xp0 - 4.4}]
via1 $vddx $vddy
stub m2 vdd $vddx $vddy

# ----------------------------------------------------------------------------
# Cs and Cfb array
# ----------------------------------------------------------------------------

# A and B are Cs of sides a and b (51 units each), a and b are Cfb (18
# each), D is a dummy. Side a fills the odd squares of the checkerboard and
# side b the even ones. Next to the centre one B takes an odd square and
# three dummies take squares of both kinds, so that B's count is odd. Every
# group has its centroid exactly on the centre unit.
set pattern {
    DDDDDDDDDDDDD
    DBaBABaBABaDD
    DAbABAbABAbAD
    DBABaBABaBABD
    DABAbABAbABAD
    DBaBABaBABaBD
    DAbAbBDAbAbAD
    DBABaDABaBABD
    DAbAbABDbAbAD
    DBaBABaBABaBD
    DABAbABAbABAD
    DBABaBABaBABD
    DAbABAbABAbAD
    DDaBABaBABaBD
    DDDDDDDDDDDDD
}

# top net, bottom net
array set group {
    A {sa ta}
    B {sb tb}
    a {fa ua}
    b {fb ub}
}

# Channel tracks under each row, from the row above down. Grounded tracks
# lie between the top plates above and the virtual-ground tracks, between
# those and the input tracks, and between the inputs and the bottom plates
# below, so that no input couples into a node that reaches vcmi.
set channel {vss ta tb ua ub vss sa sb fa fb vss}
set trunks {sa sb fa fb vss ta tb ua ub}

set ax0 6.0
set apitch 13.0
set arow 23.2
set abottom 69.0
set rows [llength $pattern]
set columns [string length [lindex $pattern 0]]
set trunk0 [expr {$ax0 + ($columns - 1) * $apitch + 8.0}]

set k 0
foreach net $trunks {
    set trunk($net) [expr {$trunk0 + $k}]
    set reach($net) {}
    incr k
}

set r 0
foreach line $pattern {
    set yc [expr {$abottom + ($rows - 1 - $r) * $arow}]
    for {set k 0} {$k < [llength $channel]} {incr k} {
        set used($k) {}
        set lane([lindex $channel $k]) $k
    }
    set lane(vss) 0
    for {set c 0} {$c < $columns} {incr c} {
        set xc [expr {$ax0 + $c * $apitch}]
        place $unit $xc $yc
        set kind [string index $line $c]
        set xs [expr {$xc + 5.595}]
        if {$kind eq "D"} {
            rect m4 [expr {$xc + 3.9}] [expr {$yc - 1.0}] [expr {$xc + 5.5}] [expr {$yc + 1.0}]
            lappend used(0) [list $xs [expr {$yc - 5.0}]]
        } else {
            lassign $group($kind) top bottom
            lappend used($lane($top)) [list [expr {$xc - 0.73}] [expr {$yc - 4.6}]]
            lappend used($lane($bottom)) [list $xs [expr {$yc - 5.0}]]
        }
    }
    if {[llength $used(1)] > 0} {
        lappend used(5) [list $ax0 {}]
        lappend used(10) [list $ax0 {}]
    }
    for {set k 0} {$k < [llength $channel]} {incr k} {
        if {[llength $used($k)] == 0} continue
        set net [lindex $channel $k]
        set y [expr {$yc - 6.6 - $k}]
        set xmin [lindex [lsort -real -index 0 $used($k)] 0 0]
        hwire m3 $y $xmin $trunk($net) 0.25
        foreach pin $used($k) {
            lassign $pin x y0
            if {$y0 eq {}} continue
            vwire m4 $x $y $y0 0.25
            via3 $x $y
        }
        via3 $trunk($net) $y
        lappend reach($net) $y
    }
    incr r
}

# Trunks down to the bank
foreach net $trunks {
    stub m4 $net $trunk($net) [lindex [lsort -real $reach($net)] end]
}

# ----------------------------------------------------------------------------
# Ci1, one 45 pF plate a side
# ----------------------------------------------------------------------------

set ci1 [mim $ci1w $ci1l]
set cbottom 57.0
set x [expr {$trunk0 + [llength $trunks] + 2.0 + $ci1w / 2.0 + 0.93}]
set yc [expr {$cbottom + $ci1l / 2.0 + 0.2}]
foreach side {a b} {
    place $ci1 $x $yc
    if {$side eq "a"} {lassign {vgp i1p} top bottom} else {lassign {vgn i1n} top bottom}
    set xt [expr {$x - 0.73}]
    set yt [expr {$yc - $ci1l / 2.0 + 0.5}]
    vwire m4 $xt $track($top) $yt 1.0
    foreach dx {-0.6 0 0.6} {stub m4 $top [expr {$xt + $dx}] $yt}
    set xb [expr {$x + $ci1w / 2.0 + 0.93 - 0.26}]
    stub m4 $bottom $xb [expr {$yc - $ci1l / 2.0}]
    set xright [expr {$x + $ci1w / 2.0 + 0.93}]
    set x [expr {$x + $ci1w + 1.86 + 2.5}]
}

# ----------------------------------------------------------------------------
# Resonator T-network and CMFB capacitors
# ----------------------------------------------------------------------------

# A column right of Ci1, from the bottom up. Each plate leaves to the left,
# the top plate on metal4 and the bottom plate on metal3, to a pair of
# vertical metal4 lanes. Higher capacitors have lanes farther out, so no
# escape crosses a lane.
# name top bottom side
set small {
    xcca   i1p  cmc   15.66
    xccb   i1n  cmc   15.66
    xcra   ra   qa    15.66
    xcrb   rb   qb    15.66
    xcgsa  ma   vss   12.91
    xcgsb  mb   vss   12.91
    xcg1a  ga   ma    9.85
    xcg2a  ma   ha    9.85
    xcg1b  gb   mb    9.85
    xcg2b  mb   hb    9.85
}
set count [expr {[llength $small] / 4}]
set left [expr {$xright + 2.5 + 2 * $count + 2.0}]
set y $cbottom
set k 0
foreach {name top bottom side} $small {
    set half [expr {$side / 2.0 + 0.93}]
    set x [expr {$left + $half}]
    set yc [expr {$y + $side / 2.0 + 0.2}]
    place [mim $side $side] $x $yc

    set xlane [expr {$left - 2.0 - 2 * $k}]
    set ye [expr {$yc + 2.0}]
    rect m4 $xlane [expr {$ye - 0.25}] [expr {$x - $half + 1.0}] [expr {$ye + 0.25}]
    stub m4 $top $xlane $ye

    set xlane [expr {$xlane - 1.0}]
    set ye [expr {$yc - 2.0}]
    rect m3 $xlane [expr {$ye - 0.25}] [expr {$x - $half + 0.5}] [expr {$ye + 0.25}]
    via3 $xlane $ye
    stub m4 $bottom $xlane $ye

    set y [expr {$yc + $side / 2.0 + 0.2 + 3.0}]
    incr k
}

# ----------------------------------------------------------------------------
# Tracks, stubs and port labels
# ----------------------------------------------------------------------------

foreach net $bank {
    set xs [lsort -real $taps($net)]
    hwire m3 $track($net) [expr {[lindex $xs 0] - 0.6}] [lindex $xs end] 0.25
}

foreach item $stubs {
    lassign $item layer net x y
    set half [expr {$layer eq "m2" ? 0.2 : 0.25}]
    vwire $layer $x $track($net) $y $half
    if {$layer eq "m2"} {via2 $x $track($net)} else {via3 $x $track($net)}
}

foreach net $ports {
    set x [expr {[lindex [lsort -real $taps($net)] 0] - 0.6}]
    setbox [expr {$x - 0.1}] [expr {$track($net) - 0.1}] [expr {$x + 0.1}] [expr {$track($net) + 0.1}]
    label $net c metal3
    port make
}

select top cell
gds write sc1
quit -noprompt
