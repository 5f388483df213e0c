# ----------------------------------------------------------------------------
# ota1.tcl -- layout of the first-integrator folded-cascode OTA
# ----------------------------------------------------------------------------

# Pins climb on metal3 to metal2 tracks in a channel above each row of
# devices. Nets that leave a row go on to metal3 buses on the left, which
# carry the port labels.

drc off
snap internal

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

proc via1 {x y} {
    setbox [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

proc via2 {x y} {
    setbox [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

proc via3 {x y} {
    setbox [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    sky130::via3_draw
}

proc hwire {layer y x1 x2 {half 0.2}} {
    rect $layer [expr {$x1 - $half}] [expr {$y - $half}] [expr {$x2 + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {half 0.2}} {
    rect $layer [expr {$x - $half}] [expr {$y1 - $half}] [expr {$x + $half}] [expr {$y2 + $half}]
}

proc lmin {values} {return [lindex [lsort -real $values] 0]}
proc lmax {values} {return [lindex [lsort -real $values] end]}

# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------

# Transistors are drawn without their own ring, so that matched units can
# share one ring painted around the group.
proc mos_cell {cell type w l nf} {
    global dev
    load $cell -silent
    set params [dict create w $w l $l m 1 nf $nf guard 0 topc 1 botc 1 \
        full_metal 1 viasrc 100 viadrn 100 viagate 100 diffcov 100 \
        polycov 100 poverlap 0 doverlap 1 glc 0 grc 0 gtc 0 gbc 0 \
        tbcov 100 rlcov 100 viagb 0 viagr 0 viagl 0 viagt 0]
    sky130::sky130_fd_pr__${type}_g5v0d10v5_draw $params
    set dev($cell,w)  $w
    set dev($cell,l)  $l
    set dev($cell,nf) $nf
    set dev($cell,p)  [expr {$l + 0.29}]
    set dev($cell,xd) [expr {$nf * ($l + 0.29) / 2.0 + 0.145}]
    if {$type eq "pfet"} {
        set dev($cell,gpc) 0.32
    } else {
        set dev($cell,gpc) 0.275
    }
    load ota1
}

proc res_cell {cell l nx} {
    global dev
    load $cell -silent
    set params [dict create w 0.69 l $l m 1 nx $nx guard 1 glc 1 grc 1 \
        gtc 1 gbc 1 snake 0 full_metal 1 n_guard 0 hv_guard 1 vias 1 \
        viagb 100 viagt 100 viagl 0 viagr 0]
    sky130::sky130_fd_pr__res_high_po_0p69_draw $params
    set dev($cell,l)  $l
    set dev($cell,nx) $nx
    load ota1
}

proc cap_cell {cell side} {
    load $cell -silent
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict create w $side l $side \
        nx 1 ny 1 dummy 0 square 0 lmin 2.00 wmin 2.00 lmax 30.0 wmax 30.0 \
        dc 0 bconnect 1 tconnect 1 ccov 100 class capacitor]
    load ota1
}

proc put {cell x y {orient 0}} {
    setbox $x $y $x $y
    if {$orient == 0} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
}

# ----------------------------------------------------------------------------
# Transistor pin positions
# ----------------------------------------------------------------------------

# stripe 0 is a drain, then source and drain alternate
proc stripes {cell cx kind} {
    global dev
    set nf $dev($cell,nf)
    set p  $dev($cell,p)
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} {
        if {($kind eq "d" && $i % 2 == 0) || ($kind eq "s" && $i % 2 == 1) || $kind eq "all"} {
            lappend xs [grid [expr {$cx + ($i - $nf / 2.0) * $p}]]
        }
    }
    return $xs
}

proc unit_stripes {cell units kind} {
    set xs {}
    foreach u $units {set xs [concat $xs [stripes $cell $u $kind]]}
    return $xs
}

proc fingers {cell cx} {
    global dev
    set nf $dev($cell,nf)
    set p  $dev($cell,p)
    set xs {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend xs [grid [expr {$cx + ($k - ($nf - 1) / 2.0) * $p}]]
    }
    return $xs
}

# y of the via row on a gate bar, above (t) or below (b) the channel
proc gate_y {cell cy side} {
    global dev
    set off [expr {$dev($cell,w) / 2.0 + $dev($cell,gpc) + 0.065}]
    if {$side eq "t"} {return [grid [expr {$cy + $off}]]}
    return [grid [expr {$cy - $off}]]
}

# Joins the poly contacts of the fingers of units cxs on metal1. The bar grows
# outward only, so that it keeps the generator's spacing to the stripes.
proc gate_bar {cell cxs cy side} {
    global dev
    set half [expr {$dev($cell,l) / 2.0 - 0.04}]
    set xs {}
    foreach cx $cxs {set xs [concat $xs [fingers $cell $cx]]}
    set yg [expr {$dev($cell,w) / 2.0 + $dev($cell,gpc)}]
    if {$side eq "t"} {
        rect m1 [expr {[lmin $xs] - $half}] [expr {$cy + $yg - 0.115}] \
                [expr {[lmax $xs] + $half}] [expr {$cy + $yg + 0.245}]
    } else {
        rect m1 [expr {[lmin $xs] - $half}] [expr {$cy - $yg - 0.245}] \
                [expr {[lmax $xs] + $half}] [expr {$cy - $yg + 0.115}]
    }
}

# Ring of taps around a group, with metal1 on its left side for the bulk pin.
# Magic warns that parent and child disagree on HVI where a ring painted here
# meets the units' own HVI. The GDS it writes passes both DRC decks.
proc ring {kind cx cy hx hy} {
    set params [dict merge $sky130::ruleset [dict create \
        guard_sub_surround 0.33 full_metal 1 glc 1 grc 1 gtc 1 gbc 1 \
        rlcov 100 tbcov 100 viagl 100 viagr 0 viagt 0 viagb 0]]
    if {$kind eq "n"} {
        dict set params plus_diff_type mvnsd
        dict set params plus_contact_type mvnsc
        dict set params sub_type nwell
        dict set params guard_sub_type nwell
        rect nwell [expr {$cx - $hx - 0.52}] [expr {$cy - $hy - 0.52}] \
                   [expr {$cx + $hx + 0.52}] [expr {$cy + $hy + 0.52}]
    } else {
        dict set params plus_diff_type mvpsd
        dict set params plus_contact_type mvpsc
        dict set params sub_type psub
        dict set params guard_sub_surround 0
    }
    setbox $cx $cy $cx $cy
    sky130::guard_ring [expr {2.0 * $hx}] [expr {2.0 * $hy}] $params
    return [grid [expr {$cx - $hx}]]
}

# ----------------------------------------------------------------------------
# Pins, channels and the bus bank
# ----------------------------------------------------------------------------

set risers {}

proc riser {net x y} {
    global risers
    foreach r $risers {
        if {abs([lindex $r 1] - $x) < 0.75} {
            error "riser of $net at $x is too close to [lindex $r 0] at [lindex $r 1]"
        }
    }
    lappend risers [list $net [grid $x] [grid $y]]
    via2 $x $y
}

# metal2 bar through the stripes xs, rising at xr
proc bar {net y xs xr} {
    foreach x $xs {via1 $x $y}
    hwire m2 $y [lmin [concat $xs $xr]] [lmax [concat $xs $xr]]
    riser $net $xr $y
}

# metal1 pin at (x, y) rising at xr on a short metal2 stub
proc pin {net x y xr} {
    via1 $x $y
    hwire m2 $y [lmin [list $x $xr]] [lmax [list $x $xr]]
    riser $net $xr $y
}

set bank {dp vbcp dn outp vbcn outn fp vbn fn tail inn cmc inp cmref ib vss vdd}
array set busy {}

proc bus_x {net} {
    global bank
    return [grid [expr {-2.0 - 1.2 * [lsearch -exact $bank $net]}]]
}

# tracks above y0 in the order of nets; returns the top of the channel
proc channel {y0 nets} {
    global risers bank busy
    set y [expr {$y0 + 1.2}]
    foreach net $nets {
        set xs {}
        foreach r $risers {
            if {[lindex $r 0] ne $net} {continue}
            set x [lindex $r 1]
            vwire m3 $x [lindex $r 2] $y
            via2 $x $y
            lappend xs $x
        }
        if {$xs eq {}} {error "track $net has no pin"}
        if {[lsearch -exact $bank $net] >= 0} {
            set xb [bus_x $net]
            via2 $xb $y
            lappend xs $xb
            lappend busy($net) $y
        }
        hwire m2 $y [lmin $xs] [lmax $xs]
        set y [expr {$y + 0.8}]
    }
    foreach r $risers {
        if {[lsearch -exact $nets [lindex $r 0]] < 0} {
            error "pin of [lindex $r 0] has no track"
        }
    }
    set risers {}
    return [expr {$y + 0.6}]
}

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

load ota1 -silent

# transistor units
mos_cell ota1_pair   pfet 25  1 4
mos_cell ota1_dummy  pfet 25  1 2
mos_cell ota1_tail   pfet 12  2 8
mos_cell ota1_ptop   pfet 12  2 6
mos_cell ota1_pcas   pfet 15  1 4
mos_cell ota1_pmir   pfet 8   2 2
mos_cell ota1_pcbias pfet 5   4 1
mos_cell ota1_sink   nfet 14  4 6
mos_cell ota1_ncas   nfet 10  1 4
mos_cell ota1_nbias  nfet 8   4 1
mos_cell ota1_nbcas  nfet 2.3 4 1

# poly resistors, 0.69 um wide, one cell per group of parallel units
res_cell ota1_r7x12   14.78 12
res_cell ota1_r7x9    14.78 9
res_cell ota1_r7x4    14.78 4
res_cell ota1_r10x21  20.93 21
res_cell ota1_r10x3   20.93 3
res_cell ota1_rflt    30    1

cap_cell ota1_cflt 31.47

# ----------------------------------------------------------------------------
# Group placement
# ----------------------------------------------------------------------------

# Units of one group sit side by side in the order of pattern, gap um apart.
# Returns the unit centres keyed by the pattern letter.
proc place_group {pattern cells x0 cy {gap 0.5}} {
    global dev
    set x $x0
    set centres [dict create]
    foreach tag [split $pattern ""] {
        set cell [dict get $cells $tag]
        set x [expr {$x + $dev($cell,xd)}]
        put $cell $x $cy
        dict lappend centres $tag [grid $x]
        set x [expr {$x + $dev($cell,xd) + $gap}]
    }
    dict set centres right [expr {$x - $gap}]
    return $centres
}

# ring around units from xl to xr, for cells of height w
proc group_ring {kind cell xl xr cy} {
    global dev
    set hx [expr {($xr - $xl) / 2.0 + 0.6}]
    set hy [expr {$dev($cell,w) / 2.0 + $dev($cell,gpc) + 0.84}]
    return [ring $kind [expr {($xl + $xr) / 2.0}] $cy $hx $hy]
}

# rotated resistor group: units run along x, heads at both ends
proc res_heads {cell cx} {
    global dev
    set off [expr {$dev($cell,l) / 2.0 + 0.9975}]
    return [list [grid [expr {$cx - $off}]] [grid [expr {$cx + $off}]]]
}

proc res_units {cell cy} {
    global dev
    set nx $dev($cell,nx)
    set ys {}
    for {set i 0} {$i < $nx} {incr i} {
        lappend ys [grid [expr {$cy + ($i - ($nx - 1) / 2.0) * 1.17}]]
    }
    return $ys
}

proc res_half {cell} {
    global dev
    return [expr {$dev($cell,l) / 2.0 + 2.705}]
}

# joins the heads at one end of a resistor group on metal1
proc res_column {cell x cy} {
    set ys [res_units $cell $cy]
    vwire m1 $x [lmin $ys] [lmax $ys] 0.3
}

proc put_res {cell x0 cy} {
    set cx [expr {$x0 + [res_half $cell] + 0.5}]
    put $cell $cx $cy 90
    return [grid $cx]
}

# bulk pin of a resistor group: metal1 on the ring's left side
proc res_bulk {cell cx cy net} {
    set xl [expr {$cx - [res_half $cell]}]
    pin $net $xl $cy [expr {$xl - 0.7}]
}

# resistor group with a metal1 column on each end, returns its right edge
proc res_group {cell x0 cy left right} {
    set cx [put_res $cell $x0 $cy]
    lassign [res_heads $cell $cx] hl hr
    res_column $cell $hl $cy
    res_column $cell $hr $cy
    pin $left  $hl $cy [expr {$hl + 0.8}]
    pin $right $hr $cy [expr {$hr - 0.8}]
    res_bulk $cell $cx $cy vss
    return [expr {$cx + [res_half $cell]}]
}

# Two matched devices as units ABBA in one ring, with a common gate on the
# top contacts. Returns the right edge of the units.
proc abba {cell kind x0 cy sa sb da db gate bulk} {
    global dev
    set g [place_group "ABBA" [dict create A $cell B $cell] $x0 $cy]
    set ua [dict get $g A]
    set ub [dict get $g B]
    set xl [expr {[lmin [concat $ua $ub]] - $dev($cell,xd)}]
    set xring [group_ring $kind $cell $xl [dict get $g right] $cy]
    pin $bulk $xring $cy [expr {$xring - 0.7}]

    lassign $ua a0 a1
    lassign $ub b0 b1
    set p  $dev($cell,p)
    set k  [expr {$dev($cell,nf) / 2.0 - 0.5}]
    set y1 [expr {$dev($cell,w) / 2.0 - 2.0}]
    set y2 1.5
    bar $sa [expr {$cy + $y1}] [unit_stripes $cell $ua s] [expr {$a0 - $k * $p}]
    bar $sb [expr {$cy + $y2}] [unit_stripes $cell $ub s] [expr {$b1 + $k * $p}]
    bar $da [expr {$cy - $y2}] [unit_stripes $cell $ua d] [expr {$a1 - 0.5 * $p}]
    bar $db [expr {$cy - $y1}] [unit_stripes $cell $ub d] [expr {$b0 + 0.5 * $p}]

    gate_bar $cell [concat $ua $ub] $cy t
    set mid [expr {($b0 + $b1) / 2.0}]
    pin $gate $mid [gate_y $cell $cy t] [expr {$mid + 1.0}]
    return [dict get $g right]
}

# ----------------------------------------------------------------------------
# Row 1: n bias, reference filter and its capacitor
# ----------------------------------------------------------------------------

set cy 20.0
set x  1.0

# xrb2, xrb4, xrb6: one unit each, to sb2, sb4 and sb6
set cx [put_res ota1_r10x3 $x $cy]
lassign [res_heads ota1_r10x3 $cx] hl hr
lassign [res_units ota1_r10x3 $cy] y0 y1 y2
pin sb2 $hl $y0 [expr {$hl - 0.8}]
pin sb4 $hl $y1 [expr {$hl + 0.8}]
pin sb6 $hl $y2 [expr {$hl + 1.6}]
res_column ota1_r10x3 $hr $cy
pin vss $hr $y1 [expr {$hr - 0.8}]
res_bulk ota1_r10x3 $cx $cy vss
set x [expr {$cx + [res_half ota1_r10x3] + 2.5}]

# xmb2 (vbn diode), xmb4 (vbcn diode), xmb6 (vbcp)
set g [place_group "ABC" {A ota1_nbias B ota1_nbcas C ota1_nbias} [expr {$x + 1.5}] $cy]
lassign [dict get $g A] ca
lassign [dict get $g B] cb
lassign [dict get $g C] cc
set xl [expr {$ca - $dev(ota1_nbias,xd)}]
set xring [group_ring p ota1_nbias $xl [dict get $g right] $cy]
pin vss $xring $cy [expr {$xring - 0.7}]
bar vbn  [expr {$cy - 2.0}] [stripes ota1_nbias $ca d] [expr {$ca - 1.2}]
bar sb2  [expr {$cy + 2.0}] [stripes ota1_nbias $ca s] [expr {$ca + 1.2}]
gate_bar ota1_nbias $ca $cy t
pin vbn [expr {$ca - 0.6}] [gate_y ota1_nbias $cy t] $ca
bar vbcn [expr {$cy - 0.5}] [stripes ota1_nbcas $cb d] [expr {$cb - 1.2}]
bar sb4  [expr {$cy + 0.5}] [stripes ota1_nbcas $cb s] [expr {$cb + 1.2}]
gate_bar ota1_nbcas $cb $cy t
pin vbcn [expr {$cb - 0.6}] [gate_y ota1_nbcas $cy t] $cb
bar vbcp [expr {$cy - 2.0}] [stripes ota1_nbias $cc d] [expr {$cc - 1.2}]
bar sb6  [expr {$cy + 2.0}] [stripes ota1_nbias $cc s] [expr {$cc + 1.2}]
gate_bar ota1_nbias $cc $cy t
pin vbn [expr {$cc - 0.6}] [gate_y ota1_nbias $cy t] $cc
set x [expr {[dict get $g right] + 4.0}]

# xrflt from ib to cmref
set cx [put_res ota1_rflt $x $cy]
lassign [res_heads ota1_rflt $cx] hl hr
pin ib    $hl $cy [expr {$hl + 0.8}]
pin cmref $hr $cy [expr {$hr - 0.8}]
res_bulk ota1_rflt $cx $cy vss
set x [expr {$cx + [res_half ota1_rflt] + 3.0}]

# xcflt: top plate to cmref on metal4, bottom plate to vdd
set cx [expr {$x + 17.0}]
put ota1_cflt $cx $cy
vwire m3 [expr {$cx + 15.8}] [expr {$cy + 15.6}] [expr {$cy + 17.0}] 0.3
riser vdd [expr {$cx + 15.8}] [expr {$cy + 17.0}]
rect m4 [expr {$cx - 5.5}] [expr {$cy + 15.0}] [expr {$cx - 4.5}] [expr {$cy + 17.8}]
via3 [expr {$cx - 5.0}] [expr {$cy + 17.4}]
vwire m3 [expr {$cx - 5.0}] [expr {$cy + 17.4}] [expr {$cy + 18.0}] 0.25
riser cmref [expr {$cx - 5.0}] [expr {$cy + 18.0}]

set top [channel [expr {$cy + 18.5}] {vss sb2 sb4 sb6 vbn vbcn vbcp ib cmref vdd}]

# ----------------------------------------------------------------------------
# Row 2: sinks xmn1 (A), xmn2 (B) with their degeneration
# ----------------------------------------------------------------------------

set hy [expr {[llength [res_units ota1_r10x21 0]] * 1.17 / 2.0 + 1.5}]
set cy [expr {$top + $hy}]

set x [res_group ota1_r10x21 1.0 $cy vss sn1]
set x [abba ota1_sink p [expr {$x + 4.0}] $cy sn1 sn2 fn fp vbn vss]
res_group ota1_r10x21 [expr {$x + 4.0}] $cy sn2 vss

set top [channel [expr {$cy + $hy}] {sn1 fn vss fp sn2 vbn}]

# ----------------------------------------------------------------------------
# Row 3: n cascodes xmc1 (A), xmc2 (B)
# ----------------------------------------------------------------------------

set hy [expr {$dev(ota1_ncas,w) / 2.0 + 2.2}]
set cy [expr {$top + $hy}]

abba ota1_ncas p 40.0 $cy fn fp outn outp vbcn vss

set top [channel [expr {$cy + $hy}] {fn vss fp outn vbcn outp}]

# ----------------------------------------------------------------------------
# Row 4: input pair, xm1 (A) and xm2 (B) interdigitated, dummies at the ends
# ----------------------------------------------------------------------------

# The dummies' gates, sources and drains all go to tail, so they are off and
# LVS drops them.
set pattern "DABBAABBAABBAABBAABBAD"
set hy [expr {$dev(ota1_pair,w) / 2.0 + 2.2}]
set cy [expr {$top + $hy}]
set x 20.0

set g [place_group $pattern {A ota1_pair B ota1_pair D ota1_dummy} $x $cy 1.5]
set ua [dict get $g A]
set ub [dict get $g B]
set ud [dict get $g D]
set xl [expr {[lmin $ud] - $dev(ota1_dummy,xd)}]
set xring [group_ring n ota1_pair $xl [dict get $g right] $cy]
set sall [concat [unit_stripes ota1_pair [concat $ua $ub] s] [unit_stripes ota1_dummy $ud all]]
set da [unit_stripes ota1_pair $ua d]
set db [unit_stripes ota1_pair $ub d]
set p $dev(ota1_pair,p)

# tail bar also takes the ring, which is the pair's bulk
set ys [expr {$cy + 8.0}]
bar tail $ys [concat $sall $xring] [expr {[lindex $ub 4] + 0.5 * $p}]
bar fn [expr {$cy - 2.0}] $da [expr {[lindex $ua 4] + 0.5 * $p}]
bar fp [expr {$cy - 6.0}] $db [expr {[lindex $ub 5] - 0.5 * $p}]

foreach u $ua {gate_bar ota1_pair $u $cy t}
foreach u $ub {gate_bar ota1_pair $u $cy b}
set ygt [gate_y ota1_pair $cy t]
set ygb [gate_y ota1_pair $cy b]
bar inp $ygt $ua [expr {[lindex $ua 4] - 1.5 * $p}]
bar inn $ygb $ub [expr {[lindex $ub 5] - 1.5 * $p}]

# dummy gates strapped to their own outer stripe on metal1
foreach u $ud {
    gate_bar ota1_dummy $u $cy t
    set xs [lindex [stripes ota1_dummy $u all] 0]
    set yt [expr {$cy + $dev(ota1_dummy,w) / 2.0}]
    rect m1 [expr {$xs - 0.115}] [expr {$yt - 0.3}] \
            [expr {$xs + 0.4}] [expr {$yt + $dev(ota1_dummy,gpc) + 0.245}]
}

set top [channel [expr {$cy + $hy}] {inp inn fn tail fp}]

# ----------------------------------------------------------------------------
# Row 5: tail halves xmt1 (A, cmref) and xmt2 (B, cmc)
# ----------------------------------------------------------------------------

set hy [expr {[llength [res_units ota1_r7x12 0]] * 1.17 / 2.0 + 1.8}]
set cy [expr {$top + $hy}]

set x [res_group ota1_r7x12 1.0 $cy vdd st1]

set g [place_group "ABBA" {A ota1_tail B ota1_tail} [expr {$x + 4.5}] $cy]
set ua [dict get $g A]
set ub [dict get $g B]
set xl [expr {[lmin [concat $ua $ub]] - $dev(ota1_tail,xd)}]
set xring [group_ring n ota1_tail $xl [dict get $g right] $cy]
pin vdd $xring $cy [expr {$xring - 0.7}]
lassign $ua a0 a1
lassign $ub b0 b1
set p $dev(ota1_tail,p)
bar st1  [expr {$cy + 3.5}] [unit_stripes ota1_tail $ua s] [expr {$a0 - 2.5 * $p}]
bar st2  [expr {$cy + 1.0}] [unit_stripes ota1_tail $ub s] [expr {$b1 + 2.5 * $p}]
bar tail [expr {$cy - 3.0}] [unit_stripes ota1_tail [concat $ua $ub] d] [expr {$b0 + 0.5 * $p}]
foreach u $ua {gate_bar ota1_tail $u $cy t}
foreach u $ub {gate_bar ota1_tail $u $cy b}
bar cmref [gate_y ota1_tail $cy t] $ua [expr {$a1 - 1.5 * $p}]
bar cmc   [gate_y ota1_tail $cy b] $ub [expr {$b0 - 1.5 * $p}]

res_group ota1_r7x12 [expr {[dict get $g right] + 4.5}] $cy st2 vdd

set top [channel [expr {$cy + $hy}] {vss vdd st1 st2 tail cmref cmc}]

# ----------------------------------------------------------------------------
# Row 6: p cascodes xmq1 (A), xmq2 (B)
# ----------------------------------------------------------------------------

set hy [expr {$dev(ota1_pcas,w) / 2.0 + 2.2}]
set cy [expr {$top + $hy}]

abba ota1_pcas n 40.0 $cy dn dp outn outp vbcp vdd

set top [channel [expr {$cy + $hy}] {dn vdd dp outn vbcp outp}]

# ----------------------------------------------------------------------------
# Row 7: top sources xmp1 (A), xmp2 (B) with their degeneration
# ----------------------------------------------------------------------------

set hy [expr {$dev(ota1_ptop,w) / 2.0 + 2.2}]
set cy [expr {$top + $hy}]

set x [res_group ota1_r7x9 1.0 $cy vdd sp1]
set x [abba ota1_ptop n [expr {$x + 4.5}] $cy sp1 sp2 dn dp cmref vdd]
res_group ota1_r7x9 [expr {$x + 4.5}] $cy sp2 vdd

set top [channel [expr {$cy + $hy}] {sp1 vss sp2 dn vdd dp cmref}]

# ----------------------------------------------------------------------------
# Row 8: p bias, xmref (A), xmb1 (B), xmb3 (C), xmb5 (E)
# ----------------------------------------------------------------------------

set hy [expr {$dev(ota1_pmir,w) / 2.0 + 2.2}]
set cy [expr {$top + $hy}]
set x 1.0

# xrref, xrb1, xrb3, xrb5: vdd at the right heads
set cx [put_res ota1_r7x4 $x $cy]
lassign [res_heads ota1_r7x4 $cx] hl hr
lassign [res_units ota1_r7x4 $cy] y0 y1 y2 y3
pin sref $hl $y0 [expr {$hl - 0.8}]
pin sb1  $hl $y1 [expr {$hl + 0.8}]
pin sb3  $hl $y2 [expr {$hl + 1.6}]
pin sb5  $hl $y3 [expr {$hl + 2.4}]
res_column ota1_r7x4 $hr $cy
pin vdd $hr $y1 [expr {$hr - 0.8}]
res_bulk ota1_r7x4 $cx $cy vss
set x [expr {$cx + [res_half ota1_r7x4] + 3.0}]

set g [place_group "ABCE" {A ota1_pmir B ota1_pmir C ota1_pmir E ota1_pcbias} [expr {$x + 1.5}] $cy]
lassign [dict get $g A] ca
lassign [dict get $g B] cb
lassign [dict get $g C] cc
lassign [dict get $g E] ce
set xl [expr {$ca - $dev(ota1_pmir,xd)}]
set xring [group_ring n ota1_pmir $xl [dict get $g right] $cy]
pin vdd $xring $cy [expr {$xring - 0.7}]
set p $dev(ota1_pmir,p)
bar sref [expr {$cy + 2.0}] [stripes ota1_pmir $ca s] [expr {$ca + 0.5 * $p}]
bar ib   [expr {$cy - 2.0}] [stripes ota1_pmir $ca d] [expr {$ca - 0.5 * $p}]
gate_bar ota1_pmir $ca $cy t
pin ib [expr {$ca - 0.5 * $p}] [gate_y ota1_pmir $cy t] [expr {$ca - 0.5 * $p + 0.9}]
bar sb1  [expr {$cy + 2.0}] [stripes ota1_pmir $cb s] [expr {$cb + 0.5 * $p}]
bar vbn  [expr {$cy - 2.0}] [stripes ota1_pmir $cb d] [expr {$cb - 0.5 * $p}]
bar sb3  [expr {$cy + 2.0}] [stripes ota1_pmir $cc s] [expr {$cc + 0.5 * $p}]
bar vbcn [expr {$cy - 2.0}] [stripes ota1_pmir $cc d] [expr {$cc - 0.5 * $p}]
gate_bar ota1_pmir [list $cb $cc] $cy b
pin cmref [expr {($cb + $cc) / 2.0}] [gate_y ota1_pmir $cy b] [expr {($cb + $cc) / 2.0 + 0.6}]
bar sb5  [expr {$cy + 1.0}] [stripes ota1_pcbias $ce s] [expr {$ce + 0.6}]
bar vbcp [expr {$cy - 1.0}] [stripes ota1_pcbias $ce d] [expr {$ce - 0.6}]
gate_bar ota1_pcbias $ce $cy t
pin vbcp $ce [gate_y ota1_pcbias $cy t] [expr {$ce + 1.6}]

set top [channel [expr {$cy + $hy}] {vss vdd sref sb1 sb3 sb5 ib vbn vbcn vbcp cmref}]

# ----------------------------------------------------------------------------
# Bus bank and port labels
# ----------------------------------------------------------------------------

foreach net $bank {
    if {![info exists busy($net)]} {error "bus $net has no track"}
    set ys $busy($net)
    set xb [bus_x $net]
    vwire m3 $xb [lmin $ys] [lmax $ys] 0.3
    if {[lsearch -exact {inp inn outp outn cmc cmref ib vdd vss} $net] >= 0} {
        set ym [lmin $ys]
        setbox [expr {$xb - 0.2}] [expr {$ym - 0.2}] [expr {$xb + 0.2}] [expr {$ym + 0.2}]
        label $net c metal3
    }
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
puts "ota1 bounding box (um): [lmap v [box values] {magic::i2u $v}]"
gds write ota1
quit -noprompt
