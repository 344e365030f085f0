# ------------------------------------------------------------------------------
# pj_steer.tcl: steered unit current cell layout
# ------------------------------------------------------------------------------
# Run from the project root: magic -dnull -noconsole -rcfile MAGICRC layout/pj_steer.tcl

set cell    pj_steer
set gds     build/layout/$cell.gds

# Source resistor in ten segments. Magic extracts each segment 0.59 um shorter
# than the generator's l, so 19.38 um is drawn for the schematic's 18.785 um.
# Keep l on the 10 nm grid: an odd 5 nm length extracts with a different loss.
set res_w   0.5
set res_l   19.38
set res_nf  10

# switch pair and driver columns share one pitch, so both gate wires are equal
set pitch   2.4
set sw_x    [expr {$pitch / 2.0}]
set drv_x   [list -11.2 -8.8 -6.4 -4.0]

# rows
set drv_p_y   0.0
set drv_n_y  -3.4
set casc_y    2.2
set unit_y    5.0
set dummy_x  -0.5
set dummy_y  -3.2
set vdd_y     1.15
set vss_y    -5.85
set west     -12.4
set east      3.0

# horizontal tracks on Metal3 between the driver rows
set track_a  -1.3
set track_b  -1.8
set track_c  -2.3
set out_y    -2.8
set steer_y  -2.0
set gate_y   -0.5

drc off
units microns
load $cell -force
box values 0 0 0 0

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Place a generated device with the centre of its bounding box at x, y.
proc place {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}]um [expr {$y - ($y2 - $y1) / 2.0}]um
    select clear
}

# Via from Metal1 to Metal2, or up to Metal3, with landing pads.
# Generate a device away from the others, then move it into place.
proc device {type name x y args} {
    box values 200um 200um 200um 200um
    magic::gencell sg13g2::$type $name {*}$args
    place $name $x $y
}

# Via pads: Metal2 runs vertically and Metal3 horizontally, so each pad
# is only as wide as its wire, which keeps notches out of the bends.
proc via1 {x y} {
    square m1 $x $y 0.15
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    square via1 $x $y 0.1
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    square via2 $x $y 0.1
}

# Metal1 to Metal3; the lone Metal2 pad needs its minimum area.
proc via12 {x y} {
    via1 $x $y
    square m2 $x $y 0.2
    via2 $x $y
}

proc hwire {layer x1 x2 y {width 0.2}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.2}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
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
set bare {nf 1 guard 0 doports 0 viasrc 0 viadrn 0 viagate 0}

device sg13_lv_pmos M1 0 $unit_y w 2 l 1 topc 1 botc 0 {*}$bare
device sg13_lv_pmos M2 0 $casc_y w 2 l 0.5 topc 1 botc 0 {*}$bare

# switches drawn alike, gates at the bottom facing the driver
device sg13_lv_pmos M4 [expr {-$sw_x}] 0 w 0.5 l 0.5 topc 0 botc 1 {*}$bare
device sg13_lv_pmos M3 $sw_x 0 w 0.5 l 0.5 topc 0 botc 1 {*}$bare
device sg13_lv_nmos M5 $dummy_x $dummy_y w 4 l 1 topc 1 botc 0 {*}$bare

# driver columns: steer_bar, steer_pass, gate_dump, gate_ramp
foreach {p n} {M6 M7 M8 M9 M12 M13 M10 M11} x $drv_x {
    device sg13_lv_pmos $p $x $drv_p_y w 0.3 l 0.13 topc 0 botc 1 {*}$bare
    device sg13_lv_nmos $n $x $drv_n_y w 0.15 l 0.13 topc 1 botc 0 {*}$bare
}

# Source resistor. The generator leaves out the poly between the last finger
# and its end contact, so that piece is painted into the generated cell.
box values 200um 200um 200um 200um
magic::gencell sg13g2::rppd R1 w $res_w l $res_l nx $res_nf snake 1 bar 0 guard 0
set res_def [instance list celldef R1]
load $res_def
select top cell
lassign [box values] rx1 ry1 rx2 ry2
rect poly [expr {$rx2 - $res_w}] [expr {$ry1 + 0.30}] $rx2 [expr {$ry1 + 0.43}]
load $cell
select cell R1
lassign [box values] rx1 ry1 rx2 ry2
set res_width  [expr {$rx2 - $rx1}]
set res_height [expr {$ry2 - $ry1}]
select clear
set res_right -2.6
set res_bottom 2.5
place R1 [expr {$res_right - $res_width / 2.0}] [expr {$res_bottom + $res_height / 2.0}]
set res_vdd_x [expr {$res_right - $res_width + $res_w / 2.0}]
set res_src_x [expr {$res_right - $res_w / 2.0}]
set res_pin_y [expr {$res_bottom + 0.15}]

# ------------------------------------------------------------------------------
# Wells, taps and rails
# ------------------------------------------------------------------------------
rect nwell [expr {$west + 0.4}] -0.6 2.1 1.6
rect nwell -1.5 0.6 1.5 6.6

hwire m1 $west [expr {-$pitch - 0.5}] $vdd_y 0.3
hwire m1 $west $east $vss_y 0.3
foreach x [list -11.6 -7.6 -5.2] {
    rect nsd $x [expr {$vdd_y - 0.2}] [expr {$x + 1.0}] [expr {$vdd_y + 0.2}]
    rect nsc [expr {$x + 0.1}] [expr {$vdd_y - 0.08}] [expr {$x + 0.9}] [expr {$vdd_y + 0.08}]
}
foreach x [list -11.9 -7.6 -3.0 1.0] {
    rect psd $x [expr {$vss_y - 0.2}] [expr {$x + 1.0}] [expr {$vss_y + 0.2}]
    rect psc [expr {$x + 0.1}] [expr {$vss_y - 0.08}] [expr {$x + 0.9}] [expr {$vss_y + 0.08}]
}

# ------------------------------------------------------------------------------
# Unit source, cascode and common node
# ------------------------------------------------------------------------------
# common node: a short Metal1 bar over both switch sources and the cascode drain
set src4 [expr {-$sw_x - 0.44}]
set src3 [expr {$sw_x - 0.44}]
rect m1 [expr {$src4 - 0.13}] 0.65 [expr {$src3 + 0.13}] 0.85
rect m1 [expr {$src4 - 0.13}] 0.0 [expr {$src4 + 0.13}] 0.85
rect m1 [expr {$src3 - 0.13}] 0.0 [expr {$src3 + 0.13}] 0.85
rect m1 -0.57 0.65 -0.31 [expr {$casc_y - 0.9}]

# mid: unit drain to cascode source
via1 0.44 [expr {$casc_y + 0.65}]
via1 0.69 [expr {$unit_y - 0.7}]
vwire m2 0.44 [expr {$casc_y + 0.65}] [expr {$unit_y - 0.7}]
rect m2 0.34 [expr {$unit_y - 0.85}] 0.79 [expr {$unit_y - 0.55}]

# unit_source: resistor end to unit source
via1 -0.69 [expr {$unit_y + 0.65}]
hwire m2 $res_src_x -0.69 $res_pin_y
vwire m2 -0.69 $res_pin_y [expr {$unit_y + 0.65}]

# VDDA: resistor's other end down to the rail
vwire m2 $res_vdd_x $res_pin_y $vdd_y
via1 $res_vdd_x $vdd_y

# bias gates out to the east
rect m1 0 [expr {$casc_y + 1.11}] $east [expr {$casc_y + 1.27}]
rect m1 0 [expr {$unit_y + 1.11}] $east [expr {$unit_y + 1.27}]

# ------------------------------------------------------------------------------
# Switch drains and dummy
# ------------------------------------------------------------------------------
set drain4 [expr {-$sw_x + 0.44}]
set drain3 [expr {$sw_x + 0.44}]
set pad_y  [expr {$dummy_y + 2.125}]
via1 $drain4 0.03
via1 $drain3 0.03
vwire m2 $drain4 0.03 $pad_y
via1 $drain4 $pad_y
vwire m2 $drain3 0.03 -0.9
hwire m2 $drain3 $east -0.9

# dummy diode: gate pad joined to its drain, source to the rail
rect m1 [expr {$drain4 - 0.15}] [expr {$dummy_y + 2.045}] [expr {$dummy_x + 0.82}] [expr {$dummy_y + 2.205}]
rect m1 [expr {$dummy_x + 0.56}] [expr {$dummy_y + 1.8}] [expr {$dummy_x + 0.82}] [expr {$dummy_y + 2.205}]
rect m1 [expr {$dummy_x - 0.82}] $vss_y [expr {$dummy_x - 0.56}] [expr {$dummy_y - 1.9}]

# ------------------------------------------------------------------------------
# Driver
# ------------------------------------------------------------------------------
set n_strip [expr {$drv_n_y - 0.212}]
set p_strip 0.11
foreach x $drv_x index {0 1 2 3} {
    # Output from both right strips, kept 0.5 um from the gate to cut its
    # Miller load: the switches' on-time follows these edges.
    rect m1 [expr {$x + 0.125}] -0.05 [expr {$x + 0.78}] $p_strip
    rect m1 [expr {$x + 0.155}] $n_strip [expr {$x + 0.78}] [expr {$drv_n_y - 0.052}]
    rect m1 [expr {$x + 0.62}] $n_strip [expr {$x + 0.78}] $p_strip
    if {$index != 1} {
        # inverter: gates joined, sources to the rails
        rect m1 [expr {$x - 0.08}] [expr {$drv_n_y + 0.158}] [expr {$x + 0.08}] -0.26
        rect m1 [expr {$x - 0.385}] -0.05 [expr {$x - 0.125}] $vdd_y
        rect m1 [expr {$x - 0.415}] $vss_y [expr {$x - 0.155}] [expr {$drv_n_y - 0.052}]
    }
}

# pass gate: both sources on STEER, PMOS gate to VSSA, NMOS gate to VDDA
set x1 [lindex $drv_x 1]
set steer_x [expr {$x1 - 1.12}]
rect m1 [expr {$x1 - 1.2}] -0.05 [expr {$x1 - 0.125}] 0.11
rect m1 [expr {$x1 - 1.2}] $n_strip [expr {$x1 - 0.155}] [expr {$drv_n_y - 0.052}]
rect m1 [expr {$x1 - 1.2}] $n_strip [expr {$x1 - 1.04}] 0.11
via1 [expr {$x1 - 0.05}] -0.45
hwire m2 [expr {$x1 - 0.05}] [expr {$x1 + 1.3}] -0.45
vwire m2 [expr {$x1 + 1.3}] -0.45 $vss_y
via1 [expr {$x1 + 1.3}] $vss_y
via1 [expr {$x1 - 0.05}] [expr {$drv_n_y + 0.4}]
hwire m2 [expr {$x1 - 0.55}] [expr {$x1 - 0.05}] [expr {$drv_n_y + 0.4}]
vwire m2 [expr {$x1 - 0.55}] [expr {$drv_n_y + 0.4}] $vdd_y
via1 [expr {$x1 - 0.55}] $vdd_y

# STEER from the west into the first inverter and the pass gate
set x0 [lindex $drv_x 0]
hwire m2 $west $steer_x $steer_y
via1 [expr {$x0 - 0.05}] $steer_y
via1 $steer_x $steer_y

# steer_bar and steer_pass into the last two inverters
set x2 [lindex $drv_x 2]
set x3 [lindex $drv_x 3]
via12 [expr {$x0 + 0.7}] $track_a
hwire m3 [expr {$x0 + 0.7}] [expr {$x2 - 0.05}] $track_a
via12 [expr {$x2 - 0.05}] $track_a
via12 [expr {$x1 + 0.7}] $track_b
hwire m3 [expr {$x1 + 0.7}] [expr {$x3 - 0.05}] $track_b
via12 [expr {$x3 - 0.05}] $track_b

# Gate wires: each rises on Metal2 from out_y to its track and from the track to
# the gate, so both carry the same Metal2 and Metal3 lengths.
foreach x [list $x2 $x3] gate [list [expr {-$sw_x}] $sw_x] track [list $track_c $track_a] {
    set from [expr {$x + 0.7}]
    via1 $from $out_y
    vwire m2 $from $out_y $track
    via2 $from $track
    hwire m3 $from $gate $track
    via2 $gate $track
    vwire m2 $gate $track $gate_y
    via1 $gate $gate_y
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
port_label VDDA  m1 [expr {$west + 0.3}] $vdd_y 1
port_label VSSA  m1 [expr {$west + 0.3}] $vss_y 2
port_label VBP   m1 [expr {$east - 0.2}] [expr {$unit_y + 1.19}] 3
port_label VBC   m1 [expr {$east - 0.2}] [expr {$casc_y + 1.19}] 4
port_label STEER m2 [expr {$west + 0.3}] $steer_y 5
port_label RAMP  m2 [expr {$east - 0.2}] -0.9 6

select top cell
gds write $gds
quit -noprompt
