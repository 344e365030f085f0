# ------------------------------------------------------------------------------
# pj_comp.tcl: layout of the ramp comparator
# ------------------------------------------------------------------------------
# Rows of generated devices, each wired by Metal3 buses across its stripes and
# gate contact rows, and the rows joined by Metal4 risers.
load pj_comp -force
snap internal
file delete -force build/layout/pj_comp.gds

set shapes {}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc q {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    box [q $x0]um [q $y0]um [q $x1]um [q $y1]um
    paint $layer
}

proc via {layer x y {size 0.2}} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Metal3 piece, remembered so that risers can land on it
proc wire3 {net x0 x1 y {h 0.3}} {
    global shapes
    set d [expr {$h / 2.0}]
    rect metal3 $x0 [expr {$y - $d}] $x1 [expr {$y + $d}]
    lappend shapes [list $net $x0 $x1 [expr {$y - $d}] [expr {$y + $d}]]
}

# Generated device with its left prBoundary edge at x and its centre at y.
# Bottom gate contacts are always drawn: without them the generator puts the
# guard ring within 0.3 um of the gate end (pSD.i, pSD.j).
proc device {name type w l nf x y args} {
    global dev
    box [q $x]um [q $y]um [q $x]um [q $y]um
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf guard 1 doports 0 {*}$args
    set bbox [cellname property [instance list celldef $name] FIXED_BBOX]
    select cell $name
    if {$bbox eq ""} {
        # no ring, no prBoundary: the cell is centred on its own bounding box
        lassign [box values] bx0 by0 bx1 by1
        set bbox [list [expr {($bx0 - $bx1) / 2.0}] [expr {($by0 - $by1) / 2.0}] \
            [expr {($bx1 - $bx0) / 2.0}] [expr {($by1 - $by0) / 2.0}]]
    }
    lassign $bbox x0 y0 x1 y1
    move s [q $y1]um
    select clear
    # the generator shortens the source and drain vias of short, wide fingers
    set cut [expr {($l < 0.42 && $w >= 0.58) ? 0.22 : 0.01}]
    dict set dev($name) cx [expr {$x - $x0}]
    dict set dev($name) yc $y
    dict set dev($name) ring [expr {$y + $y0}]
    dict set dev($name) left $x
    dict set dev($name) right [expr {$x + $x1 - $x0}]
    dict set dev($name) pitch [expr {$l + 0.38}]
    dict set dev($name) nf $nf
    dict set dev($name) m1 [expr {$w / 2.0 - 0.07}]
    dict set dev($name) m2 [expr {($w - 0.14 - $cut) / 2.0 + 0.045}]
    dict set dev($name) pad [expr {$w / 2.0 + 0.22}]
    if {$l < 1 && [lsearch $args viagate] < 0} { padfill $name }
}

# Small gate pads grown outwards to the Metal2 minimum area (M2.d)
proc padfill {name} {
    for {set f 0} {$f < [get $name nf]} {incr f} {
        set x [fx $name $f]
        foreach side {top bottom} sign {1 -1} {
            set y [pady $name $side]
            rect metal2 [expr {$x - 0.1}] [expr {$y - $sign * 0.145}] \
                [expr {$x + 0.1}] [expr {$y + $sign * 0.605}]
        }
    }
}

proc get {name key} { global dev; return [dict get $dev($name) $key] }

proc sx {name k} {
    return [expr {[get $name cx] + ($k - [get $name nf] / 2.0) * [get $name pitch]}]
}

proc fx {name f} {
    return [expr {[get $name cx] + ($f + 0.5 - [get $name nf] / 2.0) * [get $name pitch]}]
}

proc pady {name side} {
    set sign [expr {$side eq "top" ? 1 : -1}]
    return [expr {[get $name yc] + $sign * [get $name pad]}]
}

# Source and drain stripes onto buses at the given offsets from the centre
proc stripes {name nets buses {h 0.3}} {
    set x0 [expr {[sx $name 0] - 0.3}]
    set x1 [expr {[sx $name [get $name nf]] + 0.3}]
    foreach {net dy} $buses {
        set y($net) [expr {[get $name yc] + $dy}]
        if {abs($dy) + 0.15 > [get $name m2]} { error "$name: bus $net off the stripes" }
        wire3 $net $x0 $x1 $y($net) $h
    }
    set k 0
    foreach net $nets {
        if {[info exists y($net)]} { via via2 [sx $name $k] $y($net) }
        incr k
    }
}

# Gate contact row onto one Metal3 segment per net
proc gates {name side nets {h 0.3}} {
    set y [pady $name $side]
    set f 0
    foreach net $nets {
        if {$net ne "-"} {
            via via2 [fx $name $f] $y
            lappend span($net) [fx $name $f]
        }
        incr f
    }
    foreach net [array names span] {
        set xs [lsort -real $span($net)]
        wire3 $net [expr {[lindex $xs 0] - 0.25}] [expr {[lindex $xs end] + 0.25}] $y $h
    }
}

# Stripe to the bottom side of the guard ring
proc tie {name ks} {
    foreach k $ks {
        set x [sx $name $k]
        rect metal1 [expr {$x - 0.13}] [get $name ring] [expr {$x + 0.13}] \
            [expr {[get $name yc] - [get $name m1] + 0.1}]
    }
}

# End stripe to the gate of the finger beside it
proc jumper {name k f side} {
    set x [sx $name $k]
    set xf [fx $name $f]
    set y [pady $name $side]
    set sign [expr {$side eq "top" ? 1 : -1}]
    set ys [expr {[get $name yc] + $sign * ([get $name m1] - 0.1)}]
    rect metal1 [expr {$x - 0.13}] [expr {min($ys, $y)}] [expr {$x + 0.13}] [expr {max($ys, $y)}]
    rect metal1 [expr {min($x - 0.13, $xf)}] [expr {$y - 0.105}] \
        [expr {max($x + 0.13, $xf)}] [expr {$y + 0.105}]
}

# End stripe to the side of the guard ring at mid height
proc bridge {name k} {
    set x [sx $name $k]
    set y [get $name yc]
    if {$k == 0} {
        rect metal1 [expr {[get $name left] - 0.08}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {[get $name right] + 0.08}] [expr {$y + 0.15}]
    }
}

# Metal4 riser with a Via3 on every Metal3 piece of its net between y0 and y1,
# drawn from the first landing to the last, or over the whole span for a pin
proc riser {net x y0 y1 {reach 0}} {
    global shapes
    set ys {}
    foreach s $shapes {
        lassign $s n sx0 sx1 sy0 sy1
        if {$n ne $net || $x < $sx0 + 0.15 || $x > $sx1 - 0.15} continue
        set yc [expr {($sy0 + $sy1) / 2.0}]
        if {$yc < $y0 || $yc > $y1} continue
        via via3 $x $yc
        lappend ys $yc
    }
    if {$ys eq {}} { error "riser $net at $x lands nowhere" }
    set ys [lsort -real $ys]
    set bottom [expr {[lindex $ys 0] - 0.15}]
    set top [expr {[lindex $ys end] + 0.15}]
    if {$reach} {
        set bottom [expr {min($y0, $bottom)}]
        set top [expr {max($y1, $top)}]
    }
    rect metal4 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] $top
}

# Metal1 strap between the guard rings of two neighbours
proc strap {left right} {
    set y [get $left yc]
    rect metal1 [expr {[get $left right] - 0.08}] [expr {$y - 0.15}] \
        [expr {[get $right left] + 0.08}] [expr {$y + 0.15}]
}

proc pin {name layer x0 y0 x1 y1} {
    box [q $x0]um [q $y0]um [q $x1]um [q $y1]um
    label $name c $layer
    select area label
    port make
}

proc repeat {n items} {
    set out {}
    for {set i 0} {$i < $n} {incr i} { lappend out {*}$items }
    return $out
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# row centres: NMOS bias, PMOS mirror, loads, input pair and tail, decoupling
set yD 2.89
set yC [expr {$yD + 1.09 + 1.5 + 1.59}]
set yB [expr {$yC + 1.59 + 1.5 + 3.215}]
set yA [expr {$yB + 3.215 + 1.5 + 4.59}]
set yE [expr {$yA + 4.59 + 3.0 + 10.59}]

# the pair's well is on tail, so the tail source keeps NW.b1 away
device pair  pmos 8 0.25 18 0     $yA
device tail  pmos 8 0.5  24 15.36 $yA
device decap pmos 8 8    1  38.40 $yA
device decap2 pmos 20 8  5  0     $yE

device loads nmos 5.25 0.35 18 0 $yB

device pmir pmos 2 0.5  10 0     $yC
device bsrc pmos 2 1    1  10.72 $yC
device invp pmos 2 0.13 1  14.02 $yC

device nbias nmos 1   2    5 0     $yD
# M9 as two single-finger devices: the gate pads of 0.13 um fingers side by side break M1.b
device invn  nmos 2   0.13 1 14.3 $yD
device invn2 nmos 2   0.13 1 [expr {[get invn right] + 1.0}] $yD

# second halves of MB3 and MB4 beside the inverter, MB3B 0.5 um low so that its
# gate row meets the one of nbias
device mb3b  nmos 2   2    2 19.3  [expr {$yD - 0.5}]
device mb4b  pmos 2   0.5  4 19.6  $yC

# ------------------------------------------------------------------------------
# Input pair: ABBAABBA drains between shared tail stripes, dummies at the ends
# ------------------------------------------------------------------------------
set drains {}
set inp {-}
set inn {-}
foreach d {A B B A A B B A} {
    if {$d eq "A"} {
        lappend drains tail mirror
        lappend inp INP INP
        lappend inn - -
    } else {
        lappend drains tail sense
        lappend inp - -
        lappend inn INN INN
    }
}
stripes pair [list tail {*}$drains tail tail] {tail 2.0 mirror 0.0 sense -2.0} 0.5
gates pair top [lappend inp -]
gates pair bottom [lappend inn -]
jumper pair 0 0 bottom
jumper pair 18 17 bottom
tie pair {0 18}

# ------------------------------------------------------------------------------
# Tail source and its decoupling, both on VDDA
# ------------------------------------------------------------------------------
stripes tail [concat [repeat 12 {VDDA tail}] VDDA] {tail 2.0 VDDA -1.0} 0.5
gates tail top [repeat 24 tbias]
bridge tail 0
bridge tail 24
stripes decap {VDDA VDDA} {VDDA -1.0} 0.5
gates decap top tbias
bridge decap 0
bridge decap 1

# second decoupling row above the pair, its well on VDDA
stripes decap2 [repeat 6 VDDA] {VDDA -1.0} 0.5
gates decap2 bottom [repeat 5 tbias]
bridge decap2 0
bridge decap2 5

# ------------------------------------------------------------------------------
# Loads: M6 M5 M3 M4 M4 M3 M5 M6 between VSSA stripes
# ------------------------------------------------------------------------------
array set drain {M3 mirror M4 sense M5 amp M6 pgate}
array set gate  {M3 mirror M4 sense M5 sense M6 mirror}
set nets {VSSA VSSA}
set top {-}
set bottom {-}
foreach m {M6 M5 M3 M4 M4 M3 M5 M6} {
    lappend nets $drain($m) VSSA
    if {$gate($m) eq "mirror"} {
        lappend top mirror mirror
        lappend bottom - -
    } else {
        lappend top - -
        lappend bottom sense sense
    }
}
stripes loads [lappend nets VSSA] {mirror 1.0 pgate 0.5 VSSA 0.0 amp -0.5 sense -1.0} 0.28
gates loads top [lappend top -]
gates loads bottom [lappend bottom -]
wire3 amp [sx loads 18] 16.5 [expr {$yB - 0.5}] 0.28
jumper loads 0 0 bottom
jumper loads 18 17 bottom
tie loads {0 18}

# ------------------------------------------------------------------------------
# PMOS row: dummy, M7, M8, MB4, dummy; bias source MB1; inverter M10
# ------------------------------------------------------------------------------
stripes pmir {VDDA VDDA pgate VDDA amp VDDA tbias VDDA tbias VDDA VDDA} \
    {VDDA 0.72 pgate 0.24 amp -0.24 tbias -0.72} 0.27
gates pmir top {- pgate pgate pgate pgate tbias tbias tbias tbias -}
jumper pmir 0 0 top
jumper pmir 10 9 top
bridge pmir 0
bridge pmir 10

# MB1's source is bias_source, so its ring reaches VDDA through its neighbours
stripes bsrc {bias_source nbias} {bias_source 0.24 nbias -0.24} 0.27
gates bsrc top VBP
strap pmir bsrc
strap bsrc invp

stripes invp {VDDA OUT} {VDDA 0.24 OUT -0.24} 0.27
gates invp top amp
bridge invp 0

# VDDA and tbias run along the row to the risers on the right
wire3 VDDA  [sx pmir 10] 17.8 [expr {$yC + 0.72}] 0.27
wire3 tbias [sx pmir 10] 18.7 [expr {$yC - 0.72}] 0.27
wire3 VDDA  [sx invp 1]  17.8 [expr {$yC + 0.24}] 0.27

# ------------------------------------------------------------------------------
# NMOS bias row: MB2 diode, MB3 x4; inverter M9
# ------------------------------------------------------------------------------
stripes nbias {nbias VSSA tbias VSSA tbias VSSA} {tbias 0.205 VSSA -0.205} 0.2
gates nbias top {nbias nbias nbias nbias nbias}
jumper nbias 0 0 top
bridge nbias 5
wire3 VSSA [sx nbias 5] [sx invn 0] [expr {$yD - 0.205}] 0.2

foreach name {invn invn2} {
    stripes $name {VSSA OUT} {OUT 0.205 VSSA -0.205} 0.2
    gates $name top amp
    bridge $name 0
}
strap invn invn2

# ------------------------------------------------------------------------------
# MB3B and MB4B
# ------------------------------------------------------------------------------
stripes mb3b {VSSA tbias VSSA} {tbias 0.205 VSSA -0.205} 0.2
gates mb3b top {nbias nbias}
bridge mb3b 0
bridge mb3b 2
strap invn2 mb3b
stripes mb4b {VDDA tbias VDDA tbias VDDA} {VDDA 0.72 tbias -0.72} 0.27
gates mb4b top {tbias tbias tbias tbias}
bridge mb4b 0
bridge mb4b 4

# ------------------------------------------------------------------------------
# Source resistor RB1
# ------------------------------------------------------------------------------
# 16 segments with 15 bends. Magic extracts each segment 0.63 um shorter than
# the generator's l, so 12.1 um is drawn for the schematic's 11.468 um, which
# keeps the extracted resistance at the schematic's value.
box 26.3um 0.6um 26.3um 0.6um
magic::gencell sg13g2::rppd rb1 w 0.5 l 12.1 nx 16 snake 1 bar 0 guard 0 doports 0

# The generator leaves a 130 nm gap of poly between the last segment and its
# end contact, so the piece is painted into the generated cell.
load [instance list celldef rb1]
select top cell
lassign [box values] x0 y0 x1 y1
rect poly [expr {$x1 - 0.5}] [expr {$y0 + 0.30}] $x1 [expr {$y0 + 0.43}]
load pj_comp
select cell rb1
lassign [box values] x0 y0 x1 y1
set rbLeft  [expr {$x0 + 0.25}]
set rbRight [expr {$x1 - 0.25}]
set rbY     [expr {$y0 + 0.19}]
foreach x [list $rbLeft $rbRight] {
    via metal2 $x $rbY 0.4
    via via2 $x $rbY
}
wire3 bias_source 12.4 [expr {$rbLeft + 0.2}] $rbY
wire3 VDDA [expr {$rbRight - 0.25}] [expr {$rbRight + 0.25}] [expr {$rbY + 0.3}] 0.9

# ------------------------------------------------------------------------------
# Joins, rails and risers
# ------------------------------------------------------------------------------
wire3 tail  12.0 15.8 [expr {$yA + 2.0}] 0.5
wire3 VDDA  37.0 49.5 [expr {$yA - 1.0}] 0.5
wire3 tbias 36.6 43.2 [pady pair top]
wire3 INP   -1.5 [fx pair 1] [pady pair top]
wire3 INN   -1.5 [fx pair 3] [pady pair bottom]
wire3 VSSA  -1.5 14.0 -0.35 0.5

wire3 nbias [fx nbias 4] 12.0 [pady nbias top]
wire3 nbias 12.0 [fx mb3b 0] [pady nbias top] 0.2
wire3 tbias 18.7 [sx mb4b 0] [expr {$yC - 0.72}] 0.27
wire3 VDDA  17.8 [sx mb4b 0] [expr {$yC + 0.72}] 0.27
wire3 VBP   [fx bsrc 0]  12.9 [pady bsrc top]
wire3 amp   [fx invp 0]  16.5 [pady invp top]
wire3 amp   [fx invn 0] [fx invn2 0] [pady invn top]
wire3 OUT   [sx invp 1]  17.2 [expr {$yC - 0.24}] 0.27
wire3 OUT   [sx invn 1]  [sx invn2 1] [expr {$yD + 0.205}] 0.2

# A riser lands on every piece of its net within its span, so spans are wide.
set top [expr {$yA + 5.2}]
riser pgate        2.2  [expr {$yC - 2}] [expr {$yB + 2}]
riser mirror       3.0  [expr {$yB - 2}] [expr {$yA + 1}]
riser sense        3.7  [expr {$yB - 4.5}] [expr {$yA + 1}]
riser tbias        6.5  [expr {$yD - 1}] [expr {$yC + 2}]
riser amp          8.6  [expr {$yC - 2}] [expr {$yB + 2}]
riser nbias       11.5  [expr {$yD - 1}] [expr {$yC + 0.5}]
riser bias_source 12.6  0.5 [expr {$yC + 0.5}]
riser VBP         12.6  [expr {$yC + 1.0}] $top 1
riser VSSA        13.5  -0.6 [expr {$yB + 2}]
riser amp         16.2  [expr {$yD - 1}] [expr {$yB + 2}]
riser OUT         16.9  -0.8 [expr {$yC + 1}] 1
riser VDDA        17.5  [expr {$yC - 1}] [expr {$yE}]
riser tbias       18.4  [expr {$yC - 1}] [expr {$yE - 5}]
riser tbias  [sx mb4b 2]  [expr {$yD - 1}] [expr {$yC + 2}]
riser VDDA    $rbRight   0.9 [expr {$yA + 1}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
pin VDDA metal3 49.0 [expr {$yA - 1.25}] 49.5 [expr {$yA - 0.75}]
pin VSSA metal3 -1.5 -0.6 -1.0 -0.1
pin VBP  metal4 12.45 [expr {$top - 0.5}] 12.75 $top
pin INP  metal3 -1.5 [expr {[pady pair top] - 0.15}] -1.0 [expr {[pady pair top] + 0.15}]
pin INN  metal3 -1.5 [expr {[pady pair bottom] - 0.15}] -1.0 [expr {[pady pair bottom] + 0.15}]
pin OUT  metal4 16.75 -0.8 17.05 -0.3

select top cell
gds write build/layout/pj_comp.gds
quit -noprompt
