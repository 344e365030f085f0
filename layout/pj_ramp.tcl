# ------------------------------------------------------------------------------
# pj_ramp.tcl: ramp capacitor and reset switch layout
# ------------------------------------------------------------------------------
# Run from the project root: magic -dnull -noconsole -rcfile MAGICRC layout/pj_ramp.tcl

set cell    pj_ramp
set gds     build/layout/$cell.gds

# MIM, top plate RAMP
set cap_w   24.04
set cap_l   24.04

# reset switch
set sw_w    4.0
set sw_l    0.13
set sw_nf   4
set sw_x    3.0
set sw_y    -4.2

# TopMetal1 plate edge, inside the 0.6 um Metal5 surround and 0.2 um MIM border
set plate   0.8

# generator geometry of the switch at l = 0.13, from its centre
set pitch   0.51
set strip   0.26
set ring_x  1.45
set gate_y  -2.22

drc off
load $cell -force
box values 0 0 0 0

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A rectangle in the switch's own coordinates.
proc local {layer x1 y1 x2 y2} {
    global sw_x sw_y
    rect $layer [expr {$sw_x + $x1}] [expr {$sw_y + $y1}] [expr {$sw_x + $x2}] [expr {$sw_y + $y2}]
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Place a generated device with its centre at x, y.
proc place {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 2.0}]
    set dy [expr {$y - ($y1 + $y2) / 2.0}]
    move to [expr {$x1 + $dx}]um [expr {$y1 + $dy}]um
    select clear
}

# One cut of each via up to Metal5, with landing pads.
proc stack {x y {from 1}} {
    for {set level $from} {$level <= 5} {incr level} {
        square m$level $x $y 0.25
        if {$level < 5} {
            square via$level $x $y 0.1
        }
    }
}

proc port_label {name layer x y index} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    port make $index
    select clear
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
set cap_half [expr {$cap_w / 2.0 + 0.6}]
magic::gencell sg13g2::cap_cmim C1 w $cap_w l $cap_l doports 0
place C1 $cap_half $cap_half

magic::gencell sg13g2::sg13_lv_nmos M1 w $sw_w l $sw_l nf $sw_nf \
    guard 1 viasrc 0 viadrn 0 viagate 0 doports 0
place M1 $sw_x $sw_y

# ------------------------------------------------------------------------------
# Switch wiring
# ------------------------------------------------------------------------------
# One via per strip. The inner strips are RAMP, so RAMP has two drains and the
# outer strips are VSSA.
set first  [expr {-$sw_nf * $pitch / 2.0}]
set last   [expr {-$first}]
set hs     [expr {$strip / 2.0}]
set src_y  1.2
for {set i 0} {$i <= $sw_nf} {incr i} {
    set x [expr {$first + $i * $pitch}]
    if {$i % 2 == 0} {
        local via1 [expr {$x - 0.1}] [expr {$src_y - 0.1}] [expr {$x + 0.1}] [expr {$src_y + 0.1}]
    } else {
        local via1 [expr {$x - 0.1}] -0.1 [expr {$x + 0.1}] 0.1
    }
}

# sources joined on Metal2, outer sources to the tap ring
local m2 [expr {$first - 0.15}] [expr {$src_y - 0.15}] [expr {$last + 0.15}] [expr {$src_y + 0.15}]
local m1 [expr {-$ring_x}] -1.5 [expr {$first + $hs}] 1.5
local m1 [expr {$last - $hs}] -1.5 $ring_x 1.5

# drains joined on Metal2 and taken up to TopMetal1
local m2 [expr {$first + $pitch - 0.15}] -0.15 [expr {$last - $pitch + 0.15}] 0.15
stack $sw_x $sw_y 2
square via5 $sw_x $sw_y 0.31
rect m6 [expr {$sw_x - 0.82}] [expr {$sw_y - 0.82}] [expr {$sw_x + 0.82}] [expr {$plate + 1.2}]

# gates strapped on Metal1 at both ends, RST leaves on Metal2 across the ring
set gx1 [expr {$first + $pitch / 2.0 - $hs}]
set gx2 [expr {$last - $pitch / 2.0 + $hs}]
local m1 $gx1 [expr {$gate_y - 0.11}] $gx2 [expr {$gate_y + 0.11}]
local m1 $gx1 [expr {-$gate_y - 0.08}] $gx2 [expr {-$gate_y + 0.08}]
local via1 -0.1 [expr {$gate_y - 0.1}] 0.1 [expr {$gate_y + 0.1}]
local m2 -0.15 -3.6 0.15 [expr {$gate_y + 0.15}]

# ring to the MIM's bottom plate on the left
set tap_x [expr {$sw_x - $ring_x - 1.1}]
set tap_y [expr {$sw_y + $src_y}]
rect m1 [expr {$tap_x - 0.4}] [expr {$tap_y - 0.4}] [expr {$sw_x - $ring_x}] [expr {$tap_y + 0.4}]
stack $tap_x $tap_y
rect m5 [expr {$tap_x - 0.4}] [expr {$tap_y - 0.4}] [expr {$tap_x + 0.4}] 0.3

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
port_label RAMP m6 $sw_x                [expr {$sw_y + 1.5}] 1
port_label RST  m2 $sw_x                [expr {$sw_y - 3.4}] 2
port_label VSSA m1 [expr {$tap_x - 0.2}] $tap_y              3

select top cell
gds write $gds
quit -noprompt
