# ============================================================================
# column.tcl : drawn column, sixteen gain cells and their periphery
# ============================================================================

# Run from the project root in Magic batch mode with the kit's magicrc.
# Every figure is in microns. x runs across the column, y along it.

drc off
snap internal
cellname rename (UNNAMED) column
load column
box 0 0 0 0

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
set width       5.68
set cell_height 3.30
set rows        16

set wbl_x   0.295
set rbl_x   5.385
set vss_m3  {1.005 1.405}
set vdd_m3  {2.95 3.35}

# sense amplifier's VREF sampling capacitor, as in the schematic
set cap_w 1.5
set cap_l 1.5

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
proc um {value} {
    return "[format %.3f $value]um"
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc li {x1 y1 x2 y2} { rect locali $x1 $y1 $x2 $y2 }
proc m1 {x1 y1 x2 y2} { rect metal1 $x1 $y1 $x2 $y2 }
proc m2 {x1 y1 x2 y2} { rect metal2 $x1 $y1 $x2 $y2 }
proc m3 {x1 y1 x2 y2} { rect metal3 $x1 $y1 $x2 $y2 }

# li to metal1, pad stretched along y unless told otherwise
proc mcon {x y {stretch y}} {
    if {$stretch eq "y"} {
        rect locali [expr {$x - 0.085}] [expr {$y - 0.17}] [expr {$x + 0.085}] [expr {$y + 0.17}]
    } else {
        rect locali [expr {$x - 0.17}] [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
    }
    if {$stretch eq "y"} {
        m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    } else {
        m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    }
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# metal1 to metal2, metal1 stretched along y and metal2 along x by default
proc via1 {x y {stretch y}} {
    set a [expr {$stretch eq "y" ? 0.13 : 0.16}]
    set b [expr {$stretch eq "y" ? 0.16 : 0.13}]
    m1 [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    m2 [expr {$x - $b}] [expr {$y - $a}] [expr {$x + $b}] [expr {$y + $a}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# metal2 to metal3
proc via2 {x y} {
    m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# ----------------------------------------------------------------------------
# Devices from the kit's generator
# ----------------------------------------------------------------------------
# A device is placed by the lower left corner of its diffusion. The
# generator's origin sits off the diffusion centre by the gate contact's
# offset, which differs between nfet and pfet. Only li is drawn on the
# terminals, and the wiring below adds every contact to metal.
array set device {}

proc fet {name kind w l x y {contact top} {turn 0}} {
    global device
    set p [sky130::sky130_fd_pr__${kind}_01v8_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf 1
    dict set p guard 0
    dict set p full_metal 0
    dict set p viasrc 0
    dict set p viadrn 0
    dict set p viagate 0
    dict set p topc [expr {$contact in {top both}}]
    dict set p botc [expr {$contact in {bottom both}}]

    # a box left on a device of the same kind makes the generator miss
    select clear
    box -50um -50um -50um -50um
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 $name {*}$p

    set offset [expr {$kind eq "nfet" ? 0.155 : 0.18}]
    set reach  [expr {$kind eq "nfet" ? 0.19 : 0.235}]
    set half   [expr {$l / 2.0 + 0.29}]
    set shift 0.0
    if {$contact eq "top"}    { set shift $offset }
    if {$contact eq "bottom"} { set shift [expr {-$offset}] }

    # turned a quarter clockwise, the gate points right (top) or left (bottom)
    if {$turn} {
        set cx [expr {$x + $w / 2.0}]
        set cy [expr {$y + $half}]
        set ox [expr {$cx + $shift}]
        set oy $cy
        set orient 90
    } else {
        set cx [expr {$x + $half}]
        set cy [expr {$y + $w / 2.0}]
        set ox $cx
        set oy [expr {$cy + $shift}]
        set orient 0
    }

    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def $orient child 0 0 parent [um $ox] [um $oy]
    identify $name
    select clear

    set device($name) [dict create cx $cx cy $cy w $w l $l half $half reach $reach contact $contact]
}

proc dev {name key} {
    global device
    return [dict get $device($name) $key]
}

# x of the left and right source/drain li strips
proc left  {name} { return [expr {[dev $name cx] - [dev $name half] + 0.145}] }
proc right {name} { return [expr {[dev $name cx] + [dev $name half] - 0.145}] }
proc bottom {name} { return [expr {[dev $name cy] - [dev $name w] / 2.0}] }
proc top    {name} { return [expr {[dev $name cy] + [dev $name w] / 2.0}] }

# centre of the gate contact's li
proc gate_y {name {side ""}} {
    if {$side eq ""} { set side [dev $name contact] }
    if {$side eq "top"} {
        return [expr {[top $name] + [dev $name reach] + 0.085}]
    }
    return [expr {[bottom $name] - [dev $name reach] - 0.085}]
}

# turned devices: y of the upper and lower strips, x of the gate contact
proc upper {name} { return [expr {[dev $name cy] + [dev $name half] - 0.145}] }
proc lower {name} { return [expr {[dev $name cy] - [dev $name half] + 0.145}] }
proc gate_x {name} {
    set edge [expr {[dev $name w] / 2.0 + [dev $name reach] + 0.085}]
    if {[dev $name contact] eq "top"} {
        return [expr {[dev $name cx] + $edge}]
    }
    return [expr {[dev $name cx] - $edge}]
}

# substrate tap with its li run to x_end and a contact to metal1 at x_contact
proc substrate_tap {x y x_end x_contact} {
    rect psd $x $y [expr {$x + 0.6}] [expr {$y + 0.29}]
    rect psc [expr {$x + 0.215}] [expr {$y + 0.06}] [expr {$x + 0.385}] [expr {$y + 0.23}]
    li [expr {$x + 0.135}] [expr {$y + 0.06}] $x_end [expr {$y + 0.23}]
    mcon $x_contact [expr {$y + 0.145}] x
}

# li strip of a terminal stretched to y
proc strip {x y1 y2} {
    li [expr {$x - 0.085}] [expr {min($y1, $y2)}] [expr {$x + 0.085}] [expr {max($y1, $y2)}]
}

# ----------------------------------------------------------------------------
# Bit cell
# ----------------------------------------------------------------------------
# Cell rails, bottom up: VSS, WWL, RWL on metal1. T1, D1, T2 and T3 stand
# in one row on a common diffusion edge, SN runs in li above them, and
# D1's gate reaches T2's through a poly bridge below the row.
proc bitcell {row y} {
    global width wbl_x rbl_x vss_m3
    set base [expr {$y + 1.25}]

    fet cell${row}_t1 nfet 1.0  1.0  0.15 $base bottom
    fet cell${row}_d1 nfet 0.42 0.8  2.00 $base none
    fet cell${row}_t2 nfet 1.5  0.3  3.65 $base top
    fet cell${row}_t3 nfet 1.0  0.15 4.80 $base bottom

    # rails
    m1 0 [expr {$y + 0.02}] $width [expr {$y + 0.28}]
    m1 0 [expr {$y + 0.43}] $width [expr {$y + 0.69}]
    m1 0 [expr {$y + 0.84}] $width [expr {$y + 1.10}]

    # WWL to T1's gate
    li 0.855 [expr {$y + 0.505}] 1.025 [expr {$y + 0.9}]
    mcon 0.94 [expr {$y + 0.56}] x

    # RWL to T3's gate and both ends of D1
    mcon 5.165 [expr {$y + 0.975}] x
    li 2.06 [expr {$y + 0.89}] 3.32 [expr {$y + 1.06}]
    li 2.06 [expr {$y + 0.89}] 2.23 [expr {$y + 1.25}]
    li 3.15 [expr {$y + 0.89}] 3.32 [expr {$y + 1.25}]
    mcon 2.69 [expr {$y + 0.975}] x

    # SN: D1's gate joins T2's through poly below the row
    rect poly 2.29 [expr {$y + 0.97}] 4.24 [expr {$y + 1.12}]
    li 1.50 [expr {$y + 2.25}] 1.67 [expr {$y + 3.11}]
    li 1.50 [expr {$y + 2.94}] 4.255 [expr {$y + 3.11}]

    # X between T2 and T3
    li 4.30 [expr {$y + 1.40}] 5.03 [expr {$y + 1.80}]

    # T2's source and a substrate tap on VSS
    li 3.71 [expr {$y + 0.065}] 3.88 [expr {$y + 1.25}]
    substrate_tap 2.95 [expr {$y + 0.005}] 3.88 3.795

    # VSS rail up to the metal3 strap
    set strap [expr {([lindex $vss_m3 0] + [lindex $vss_m3 1]) / 2.0}]
    via2 $strap [expr {$y + 0.15}]
    via1 [expr {$strap + 0.38}] [expr {$y + 0.15}] x
    m2 $strap [expr {$y + 0.01}] [expr {$strap + 0.54}] [expr {$y + 0.29}]

    # bitline contacts
    strip $wbl_x [expr {$y + 1.23}] [expr {$y + 2.27}]
    strip $rbl_x [expr {$y + 1.23}] [expr {$y + 2.27}]
    mcon $wbl_x [expr {$y + 1.5}]
    via1 $wbl_x [expr {$y + 1.95}]
    m1 [expr {$wbl_x - 0.13}] [expr {$y + 1.355}] [expr {$wbl_x + 0.13}] [expr {$y + 2.11}]
    mcon $rbl_x [expr {$y + 1.5}]
    via1 $rbl_x [expr {$y + 1.95}]
    m1 [expr {$rbl_x - 0.13}] [expr {$y + 1.355}] [expr {$rbl_x + 0.13}] [expr {$y + 2.11}]
}

# ----------------------------------------------------------------------------
# Precharge
# ----------------------------------------------------------------------------
# M1 sits in an nwell band that spans the column, so neighbouring
# columns merge their wells.
proc precharge {y} {
    global width rbl_x vdd_m3

    rect nwell 0 [expr {$y + 0.3}] $width [expr {$y + 2.9}]
    fet pre_m1 pfet 0.7 0.15 4.735 [expr {$y + 1.3}] top

    # VDD and PRE_B rails
    m1 0 [expr {$y + 0.60}] $width [expr {$y + 0.86}]
    m1 0 [expr {$y + 2.20}] $width [expr {$y + 2.46}]

    # source and well tap to VDD
    strip [left pre_m1] [expr {$y + 0.645}] [expr {$y + 1.3}]
    mcon [left pre_m1] [expr {$y + 0.73}] x
    rect nsd 1.0 [expr {$y + 0.585}] 1.6 [expr {$y + 0.875}]
    rect nsc 1.215 [expr {$y + 0.645}] 1.385 [expr {$y + 0.815}]
    li 1.135 [expr {$y + 0.645}] 1.9 [expr {$y + 0.815}]
    mcon 1.815 [expr {$y + 0.73}] x

    # gate to PRE_B
    mcon [dev pre_m1 cx] [gate_y pre_m1] x

    # drain to RBL
    mcon [right pre_m1] [expr {$y + 1.5}]
    m1 [expr {[right pre_m1] - 0.115}] [expr {$y + 1.02}] [expr {$rbl_x + 0.13}] [expr {$y + 1.645}]
    via1 $rbl_x [expr {$y + 1.2}]

    # VDD rail up to the metal3 strap
    set strap [expr {([lindex $vdd_m3 0] + [lindex $vdd_m3 1]) / 2.0}]
    via2 $strap [expr {$y + 0.73}]
    via1 [expr {$strap + 0.38}] [expr {$y + 0.73}] x
    m2 $strap [expr {$y + 0.59}] [expr {$strap + 0.54}] [expr {$y + 0.87}]
}

# ----------------------------------------------------------------------------
# Write driver
# ----------------------------------------------------------------------------
# The NMOS row sits under the PMOS row with common gates between them, so
# each inverter's gate is one li strap. M5 is two parallel halves of W 1.5.
# WEN crosses on metal2 between the rows, DIN leaves downward on metal2.
proc write_driver {y} {
    global width vss_m3 vdd_m3 wbl_x

    # NMOS row, tops aligned at y + 3.9
    fet wd_m6 nfet 1.5  0.15 0.30 [expr {$y + 2.4}]  top
    fet wd_m3 nfet 0.84 0.15 2.70 [expr {$y + 3.06}] top
    fet wd_m4 nfet 0.84 0.15 3.70 [expr {$y + 3.06}] top

    # PMOS row, bottoms aligned at y + 6.6
    rect nwell 0 [expr {$y + 6.0}] $width [expr {$y + 10.55}]
    fet wd_m5a pfet 1.5  0.15 0.30 [expr {$y + 6.6}] bottom
    fet wd_m5b pfet 1.5  0.15 1.30 [expr {$y + 6.6}] bottom
    fet wd_m1  pfet 0.84 0.15 2.70 [expr {$y + 6.6}] bottom
    fet wd_m2  pfet 0.84 0.15 3.70 [expr {$y + 6.6}] bottom

    # rails
    m1 0 [expr {$y + 0.15}] $width [expr {$y + 0.45}]
    m1 0 [expr {$y + 9.90}] $width [expr {$y + 10.20}]

    # common gates
    set low  [gate_y wd_m6]
    set high [gate_y wd_m5a]
    foreach {upper lower} {wd_m5a wd_m6 wd_m1 wd_m3 wd_m2 wd_m4} {
        set x [dev $upper cx]
        li [expr {$x - 0.085}] [expr {$low - 0.085}] [expr {$x + 0.085}] [expr {$high + 0.085}]
    }
    li [expr {[dev wd_m5a cx] - 0.165}] [expr {$high - 0.085}] [expr {[dev wd_m5b cx] + 0.165}] [expr {$high + 0.085}]

    # sources to VSS and the substrate tap
    strip [left wd_m6] [expr {$y + 0.2}] [bottom wd_m6]
    mcon [left wd_m6] [expr {$y + 0.3}] x
    strip [right wd_m4] [expr {$y + 0.2}] [bottom wd_m4]
    mcon [right wd_m4] [expr {$y + 0.3}] x
    rect psd 4.6 [expr {$y + 0.155}] 5.2 [expr {$y + 0.445}]
    rect psc 4.815 [expr {$y + 0.215}] 4.985 [expr {$y + 0.385}]
    li 4.735 [expr {$y + 0.215}] 5.3 [expr {$y + 0.385}]
    mcon 5.2 [expr {$y + 0.3}] x

    # STACK between M3 and M4, under the row
    set stack [expr {$y + 2.085}]
    strip [left wd_m3] [expr {$stack - 0.085}] [bottom wd_m3]
    strip [left wd_m4] [expr {$stack - 0.085}] [bottom wd_m4]
    li [expr {[left wd_m3] - 0.085}] [expr {$stack - 0.085}] [expr {[left wd_m4] + 0.085}] [expr {$stack + 0.085}]

    # sources to VDD and the well tap
    foreach {name side} {wd_m5a left wd_m5b right wd_m1 left wd_m2 right} {
        set x [$side $name]
        strip $x [top $name] [expr {$y + 10.135}]
        mcon $x [expr {$y + 10.05}] x
    }
    rect nsd 4.70 [expr {$y + 9.905}] 5.30 [expr {$y + 10.195}]
    rect nsc 4.915 [expr {$y + 9.965}] 5.085 [expr {$y + 10.135}]
    li 4.835 [expr {$y + 9.965}] 5.45 [expr {$y + 10.135}]
    mcon 5.35 [expr {$y + 10.05}] x

    # WBL: both halves of M5 and M6 on one metal1 strap, then up on metal2
    li [right wd_m5a] [expr {$y + 7.15}] [left wd_m5b] [expr {$y + 7.55}]
    set wbl [right wd_m6]
    mcon $wbl [dev wd_m6 cy]
    mcon $wbl [dev wd_m5a cy]
    m1 [expr {$wbl - 0.13}] [expr {$y + 2.25}] [expr {$wbl + 0.13}] [expr {$y + 9.16}]
    via1 $wbl [expr {$y + 9.0}] x
    m2 [expr {$wbl_x - 0.13}] [expr {$y + 8.87}] [expr {$wbl + 0.13}] [expr {$y + 9.13}]

    # DIN_B: NAND output to M3 and both inverter gates
    set dinb [right wd_m1]
    mcon $dinb [dev wd_m3 cy]
    mcon $dinb [dev wd_m1 cy]
    m1 [expr {$dinb - 0.115}] [expr {$y + 3.0}] [expr {$dinb + 0.115}] [expr {$y + 7.5}]
    li [right wd_m1] [expr {$y + 7.0}] [left wd_m2] [expr {$y + 7.4}]
    mcon 1.3 [gate_y wd_m5a] x
    m1 1.185 [expr {$y + 5.75}] 1.415 [expr {[gate_y wd_m5a] + 0.145}]
    m1 1.185 [expr {$y + 5.75}] [expr {$dinb + 0.115}] [expr {$y + 6.01}]

    # DIN down to the bottom edge on metal2
    set din [expr {[dev wd_m1 cx] - 0.45}]
    li [expr {$din - 0.085}] [expr {$y + 4.465}] [expr {[dev wd_m1 cx] + 0.085}] [expr {$y + 4.635}]
    mcon $din [expr {$y + 4.55}]
    via1 $din [expr {$y + 4.95}]
    m1 [expr {$din - 0.13}] [expr {$y + 4.405}] [expr {$din + 0.13}] [expr {$y + 5.11}]
    m2 [expr {$din - 0.13}] $y [expr {$din + 0.13}] [expr {$y + 5.08}]

    # WEN across the column on metal2
    set wen [expr {[dev wd_m2 cx] + 0.45}]
    li [expr {[dev wd_m2 cx] - 0.085}] [expr {$y + 4.465}] [expr {$wen + 0.085}] [expr {$y + 4.635}]
    mcon $wen [expr {$y + 4.55}]
    via1 $wen [expr {$y + 5.38}]
    m1 [expr {$wen - 0.13}] [expr {$y + 4.405}] [expr {$wen + 0.13}] [expr {$y + 5.54}]
    m2 0 [expr {$y + 5.25}] $width [expr {$y + 5.51}]

    # supply straps
    set strap [expr {([lindex $vss_m3 0] + [lindex $vss_m3 1]) / 2.0}]
    via2 $strap [expr {$y + 0.3}]
    via1 [expr {$strap + 0.38}] [expr {$y + 0.3}] x
    m2 $strap [expr {$y + 0.16}] [expr {$strap + 0.54}] [expr {$y + 0.44}]
    set strap [expr {([lindex $vdd_m3 0] + [lindex $vdd_m3 1]) / 2.0}]
    via2 $strap [expr {$y + 10.05}]
    via1 [expr {$strap + 0.38}] [expr {$y + 10.05}] x
    m2 $strap [expr {$y + 9.91}] [expr {$strap + 0.54}] [expr {$y + 10.19}]
}

# ----------------------------------------------------------------------------
# Sense amplifier, output latch
# ----------------------------------------------------------------------------
# Four devices a row on a 1.2 um grid. Rows that share gates face each
# other across a channel and join their gates with one li strap. Metal2
# runs along the column, metal1 across it.
set grid {0.75 1.95 3.15 4.35}

proc jog {x1 y x2} {
    m1 [expr {min($x1, $x2) - 0.16}] [expr {$y - 0.115}] [expr {max($x1, $x2) + 0.16}] [expr {$y + 0.115}]
}

proc latch {y} {
    global width grid vss_m3 vdd_m3
    lassign $grid c0 c1 c2 c3

    # K2: DOUT and DOUT_B pull-downs, gates below
    fet sa_m30 nfet 1.5 0.15 $c1 [expr {$y + 2.3}] bottom
    fet sa_m31 nfet 1.5 0.15 $c2 [expr {$y + 2.3}] bottom

    # SET to M31 on metal2 across, CLEAR to M30 on metal1
    mcon [dev sa_m31 cx] [gate_y sa_m31] x
    m1 3.40 [expr {$y + 1.29}] 3.63 [expr {$y + 2.17}]
    via1 1.715 [expr {$y + 1.45}]
    via1 3.515 [expr {$y + 1.45}]
    m2 1.715 [expr {$y + 1.32}] 3.515 [expr {$y + 1.58}]
    mcon [dev sa_m30 cx] [gate_y sa_m30] x
    m1 2.20 [expr {$y + 0.72}] 2.43 [expr {$y + 2.17}]
    m1 2.20 [expr {$y + 0.72}] 4.245 [expr {$y + 0.98}]
    via1 4.115 [expr {$y + 0.85}]

    # VSS rail between K2 and K1
    m1 0 [expr {$y + 4.2}] $width [expr {$y + 4.5}]
    foreach x [list [left sa_m30] [right sa_m31]] {
        strip $x [expr {$y + 3.8}] [expr {$y + 4.435}]
        mcon $x [expr {$y + 4.35}] x
    }

    # K1: the two pull-down stacks, gates above
    fet sa_m25 nfet 1.0 0.15 $c0 [expr {$y + 4.9}] top
    fet sa_m24 nfet 1.0 0.15 $c1 [expr {$y + 4.9}] top
    fet sa_m28 nfet 1.0 0.15 $c2 [expr {$y + 4.9}] top
    fet sa_m29 nfet 1.0 0.15 $c3 [expr {$y + 4.9}] top
    foreach x [list [left sa_m25] [right sa_m29]] {
        strip $x [expr {$y + 4.265}] [expr {$y + 4.9}]
        mcon $x [expr {$y + 4.35}] x
    }
    li [right sa_m25] [expr {$y + 5.2}] [left sa_m24] [expr {$y + 5.6}]
    li [right sa_m28] [expr {$y + 5.2}] [left sa_m29] [expr {$y + 5.6}]

    # DOUT and DOUT_B up the column on metal2
    foreach x {2.535 3.295} {
        mcon $x [expr {$y + 2.8}]
        via1 $x [expr {$y + 3.3}]
        m1 [expr {$x - 0.13}] [expr {$y + 2.655}] [expr {$x + 0.13}] [expr {$y + 3.46}]
        mcon $x [expr {$y + 5.2}]
        via1 $x [expr {$y + 5.6}]
        m1 [expr {$x - 0.13}] [expr {$y + 5.055}] [expr {$x + 0.13}] [expr {$y + 5.76}]
        m2 [expr {$x - 0.13}] [expr {$y + 3.3}] [expr {$x + 0.13}] [expr {$y + 8.21}]
    }

    # J: output pull-ups and keepers, gates below
    rect nwell 0 [expr {$y + 7.3}] $width [expr {$y + 14.5}]
    fet sa_m22 pfet 2.5  0.15 $c0 [expr {$y + 8.0}] bottom
    fet sa_m23 pfet 0.42 0.15 $c1 [expr {$y + 8.0}] bottom
    fet sa_m27 pfet 0.42 0.15 $c2 [expr {$y + 8.0}] bottom
    fet sa_m26 pfet 2.5  0.15 $c3 [expr {$y + 8.0}] bottom

    # common gates of K1 and J
    foreach name {sa_m25 sa_m24 sa_m28 sa_m29} upper {sa_m22 sa_m23 sa_m27 sa_m26} {
        set x [dev $name cx]
        li [expr {$x - 0.085}] [expr {[gate_y $name] - 0.085}] [expr {$x + 0.085}] [expr {[gate_y $upper] + 0.085}]
    }

    # channel: SET_B, DOUT, DOUT_B and CLEAR_B to the gates
    mcon [dev sa_m25 cx] [expr {$y + 7.0}] x
    via1 0.695 [expr {$y + 7.0}] x
    jog 0.695 [expr {$y + 7.0}] [dev sa_m25 cx]
    mcon [dev sa_m28 cx] [expr {$y + 6.7}] x
    via1 2.535 [expr {$y + 6.7}] x
    via1 4.9 [expr {$y + 6.7}] x
    jog 2.535 [expr {$y + 6.7}] 4.9
    mcon [dev sa_m24 cx] [expr {$y + 7.3}] x
    via1 3.295 [expr {$y + 7.3}] x
    jog [dev sa_m24 cx] [expr {$y + 7.3}] 3.295
    mcon [dev sa_m29 cx] [expr {$y + 7.3}] x
    via1 5.45 [expr {$y + 7.3}] x
    jog [dev sa_m29 cx] [expr {$y + 7.3}] 5.45

    # DOUT down to the bottom edge on metal3
    via2 4.9 [expr {$y + 6.3}]
    m2 4.77 [expr {$y + 6.3}] 5.03 [expr {$y + 6.7}]

    # J drains: DOUT and DOUT_B junctions
    li [right sa_m22] [expr {$y + 8.05}] [left sa_m23] [expr {$y + 8.37}]
    li [right sa_m23] [expr {$y + 8.05}] [left sa_m27] [expr {$y + 8.37}]
    li [right sa_m27] [expr {$y + 8.05}] [left sa_m26] [expr {$y + 8.37}]
    mcon 1.7 [expr {$y + 8.21}] x
    via1 2.535 [expr {$y + 8.21}] x
    jog 1.7 [expr {$y + 8.21}] 2.535
    mcon 4.2 [expr {$y + 8.21}] x
    via1 3.295 [expr {$y + 8.21}] x
    jog 3.295 [expr {$y + 8.21}] 4.2

    # VDD rail between J and H, with a well tap
    m1 0 [expr {$y + 10.9}] $width [expr {$y + 11.2}]
    foreach {name side} {sa_m22 left sa_m23 right sa_m26 right} {
        set x [$side $name]
        strip $x [top $name] [expr {$y + 11.135}]
        mcon $x [expr {$y + 11.05}]
    }
    rect nsd 3.1 [expr {$y + 10.905}] 3.7 [expr {$y + 11.195}]
    rect nsc 3.315 [expr {$y + 10.965}] 3.485 [expr {$y + 11.135}]
    li 3.235 [expr {$y + 10.965}] 3.9 [expr {$y + 11.135}]
    mcon 3.8 [expr {$y + 11.05}] x

    # H: first inverters and SET_B, CLEAR_B pull-ups, gates above
    fet sa_m18 pfet 2.0 0.15 $c0 [expr {$y + 11.6}] top
    fet sa_m14 pfet 1.5 0.15 $c1 [expr {$y + 12.1}] top
    fet sa_m16 pfet 1.5 0.15 $c2 [expr {$y + 12.1}] top
    fet sa_m20 pfet 2.0 0.15 $c3 [expr {$y + 11.6}] top
    li [right sa_m18] [expr {$y + 12.3}] [left sa_m14] [expr {$y + 12.7}]
    li [right sa_m16] [expr {$y + 12.3}] [left sa_m20] [expr {$y + 12.7}]
    foreach x [list [right sa_m18] [left sa_m20]] {
        strip $x [expr {$y + 10.965}] [expr {$y + 11.6}]
        mcon $x [expr {$y + 11.05}]
    }

    # I: first inverters and SET_B, CLEAR_B pull-downs, gates below
    fet sa_m19 nfet 1.0 0.15 $c0 [expr {$y + 15.7}] bottom
    fet sa_m15 nfet 0.6 0.15 $c1 [expr {$y + 15.7}] bottom
    fet sa_m17 nfet 0.6 0.15 $c2 [expr {$y + 15.7}] bottom
    fet sa_m21 nfet 1.0 0.15 $c3 [expr {$y + 15.7}] bottom
    li [right sa_m19] [expr {$y + 15.85}] [left sa_m15] [expr {$y + 16.15}]
    li [right sa_m17] [expr {$y + 15.85}] [left sa_m21] [expr {$y + 16.15}]

    foreach name {sa_m18 sa_m14 sa_m16 sa_m20} lower {sa_m19 sa_m15 sa_m17 sa_m21} {
        set x [dev $name cx]
        li [expr {$x - 0.085}] [expr {[gate_y $name] - 0.085}] [expr {$x + 0.085}] [expr {[gate_y $lower] + 0.085}]
    }

    # SET_B, SET, CLEAR and CLEAR_B between H and I on metal2
    mcon [left sa_m18] [expr {$y + 12.9}]
    via1 0.695 [expr {$y + 12.4}]
    m1 0.565 [expr {$y + 12.24}] 1.01 [expr {$y + 13.045}]
    mcon [left sa_m19] [expr {$y + 15.95}]
    via1 0.695 [expr {$y + 16.45}]
    m1 0.565 [expr {$y + 15.805}] 1.01 [expr {$y + 16.61}]
    m2 0.565 [expr {$y + 7.0}] 0.825 [expr {$y + 16.45}]
    foreach x {2.535 3.295} {
        mcon $x [expr {$y + 13.1}]
        via1 $x [expr {$y + 12.6}]
        m1 [expr {$x - 0.13}] [expr {$y + 12.44}] [expr {$x + 0.13}] [expr {$y + 13.245}]
        mcon $x [expr {$y + 16.0}]
        via1 $x [expr {$y + 16.45}]
        m1 [expr {$x - 0.13}] [expr {$y + 15.855}] [expr {$x + 0.13}] [expr {$y + 16.61}]
        m2 [expr {$x - 0.13}] [expr {$y + 12.6}] [expr {$x + 0.13}] [expr {$y + 16.45}]
    }
    mcon [right sa_m20] [expr {$y + 12.9}] x
    via1 5.45 [expr {$y + 12.9}] x
    jog [right sa_m20] [expr {$y + 12.9}] 5.45
    mcon [right sa_m21] [expr {$y + 16.2}] x
    via1 5.45 [expr {$y + 16.2}] x
    jog [right sa_m21] [expr {$y + 16.2}] 5.45
    m2 5.32 [expr {$y + 7.3}] 5.58 [expr {$y + 16.2}]

    # channel: SET and CLEAR to the second inverters and down to K2
    mcon [dev sa_m18 cx] [expr {$y + 14.35}] x
    via1 1.715 [expr {$y + 14.35}] x
    via1 2.535 [expr {$y + 14.35}] x
    jog [dev sa_m18 cx] [expr {$y + 14.35}] 2.535
    m2 1.585 [expr {$y + 1.45}] 1.845 [expr {$y + 14.35}]
    via1 3.295 [expr {$y + 14.35}] x
    via1 4.115 [expr {$y + 14.35}] x
    mcon [dev sa_m20 cx] [expr {$y + 14.35}] x
    jog 3.295 [expr {$y + 14.35}] [dev sa_m20 cx]
    m2 3.985 [expr {$y + 0.85}] 4.245 [expr {$y + 14.35}]

    # channel: OUT_P and OUT_N from above to the first inverters
    via1 1.895 [expr {$y + 14.95}] x
    mcon [dev sa_m14 cx] [expr {$y + 14.95}] x
    jog 1.895 [expr {$y + 14.95}] [dev sa_m14 cx]
    mcon [dev sa_m16 cx] [expr {$y + 14.95}] x
    via1 3.935 [expr {$y + 14.95}] x
    jog [dev sa_m16 cx] [expr {$y + 14.95}] 3.935

    # VSS rail above I, with a substrate tap
    m1 0 [expr {$y + 17.1}] $width [expr {$y + 17.4}]
    foreach x [list [right sa_m19] [left sa_m21]] {
        strip $x [expr {$y + 16.0}] [expr {$y + 17.335}]
        mcon $x [expr {$y + 17.25}] x
    }
    rect psd 2.95 [expr {$y + 17.105}] 3.55 [expr {$y + 17.395}]
    rect psc 3.165 [expr {$y + 17.165}] 3.335 [expr {$y + 17.335}]
    li 3.085 [expr {$y + 17.165}] 3.7 [expr {$y + 17.335}]
    mcon 3.6 [expr {$y + 17.25}] x

    # supply straps, stepped off the rails where metal2 is free
    set vss [expr {([lindex $vss_m3 0] + [lindex $vss_m3 1]) / 2.0}]
    set vdd [expr {([lindex $vdd_m3 0] + [lindex $vdd_m3 1]) / 2.0}]
    via1 $vss [expr {$y + 4.35}]
    via2 $vss [expr {$y + 4.8}]
    m2 [expr {$vss - 0.13}] [expr {$y + 4.35}] [expr {$vss + 0.13}] [expr {$y + 4.8}]
    via1 0.9 [expr {$y + 17.25}] x
    via2 $vss [expr {$y + 17.7}]
    m2 0.77 [expr {$y + 17.12}] [expr {$vss + 0.13}] [expr {$y + 17.84}]
    via1 $vdd [expr {$y + 11.05}]
    via2 $vdd [expr {$y + 11.5}]
    m2 [expr {$vdd - 0.13}] [expr {$y + 11.05}] [expr {$vdd + 0.13}] [expr {$y + 11.5}]

    # DOUT to the bottom edge
    m3 4.75 0 5.05 [expr {$y + 6.465}]
}

# ----------------------------------------------------------------------------
# Sense amplifier, StrongARM core
# ----------------------------------------------------------------------------
# The input pair and the cross-coupled pair are turned a quarter and
# stacked as six fingers each, dummy A B A B dummy, M6/M7 on the left with
# their gates on the left and M4/M5 on the right with their gates on the
# right. The lower strips of the two stacks meet in li, which makes
# DIFF_N and DIFF_P. Metal1 tracks run over the stacks: OUT_P and OUT_N
# gates at 0.35 and 0.75, their drains at 1.5 and 1.95, then TAIL, DIFF_N,
# DIFF_P and VSS at 2.85, 3.39, 3.95 and 4.45.
proc strongarm {y} {
    global width vss_m3 vdd_m3 rbl_x cap_w cap_l

    # VREF and SAE lines, reset devices below the stacks
    m1 0 [expr {$y + 17.8}] $width [expr {$y + 18.1}]
    m1 0 [expr {$y + 18.4}] $width [expr {$y + 18.7}]
    rect nwell 0 [expr {$y + 17.6}] $width [expr {$y + 21.9}]
    fet sa_m10 pfet 0.42 0.15 0.605 [expr {$y + 18.87}] bottom
    fet sa_m11 pfet 0.42 0.15 1.805 [expr {$y + 18.87}] bottom
    fet sa_m12 pfet 0.42 0.15 2.805 [expr {$y + 18.87}] bottom
    fet sa_m13 pfet 0.42 0.15 3.805 [expr {$y + 18.87}] bottom
    li 0.805 [expr {$y + 18.465}] 4.335 [expr {$y + 18.635}]
    mcon 1.6 [expr {$y + 18.55}] x
    foreach x {0.75 1.95 3.39 3.95} {
        mcon $x [expr {$y + 19.08}]
    }

    # VDD bus in li over the reset devices, with a well tap
    li 1.105 [expr {$y + 19.48}] 5.32 [expr {$y + 19.65}]
    foreach x {1.19 2.39 2.95 4.39} {
        strip $x [expr {$y + 19.2}] [expr {$y + 19.65}]
    }
    rect nsd 4.85 [expr {$y + 19.42}] 5.45 [expr {$y + 19.71}]
    rect nsc 5.065 [expr {$y + 19.48}] 5.235 [expr {$y + 19.65}]
    set vdd [expr {([lindex $vdd_m3 0] + [lindex $vdd_m3 1]) / 2.0}]
    mcon 2.72 [expr {$y + 19.565}] x
    via1 2.72 [expr {$y + 20.0}]
    m1 2.59 [expr {$y + 19.42}] 2.85 [expr {$y + 20.16}]
    via2 $vdd [expr {$y + 20.0}]
    m2 2.72 [expr {$y + 19.87}] $vdd [expr {$y + 20.13}]

    # OUT_P and OUT_N from the latch
    m2 1.765 [expr {$y + 14.95}] 2.025 [expr {$y + 19.6}]
    via1 1.895 [expr {$y + 19.6}]
    m2 3.805 [expr {$y + 14.95}] 4.065 [expr {$y + 20.73}]
    via1 1.5 [expr {$y + 20.6}]
    m2 1.5 [expr {$y + 20.47}] 4.065 [expr {$y + 20.73}]

    # M8 and M9, turned, gates on the OUT tracks
    fet sa_m9 pfet 1.0 0.15 1.25 [expr {$y + 20.3 - 0.365}] bottom 1
    fet sa_m8 pfet 1.0 0.15 1.25 [expr {$y + 21.3 - 0.365}] bottom 1
    li 2.23 [expr {[lower sa_m9] - 0.085}] 2.805 [expr {[lower sa_m9] + 0.085}]
    li 2.23 [expr {[upper sa_m8] - 0.085}] 2.805 [expr {[upper sa_m8] + 0.085}]
    li 2.635 [expr {$y + 19.48}] 2.805 [expr {[upper sa_m8] + 0.085}]
    mcon 1.95 [upper sa_m9] x
    mcon 1.5 [lower sa_m8] x
    li 0.665 [expr {[dev sa_m9 cy] - 0.085}] [expr {[gate_x sa_m9] + 0.085}] [expr {[dev sa_m9 cy] + 0.085}]
    mcon 0.75 [dev sa_m9 cy] x
    li 0.265 [expr {[dev sa_m8 cy] - 0.085}] [expr {[gate_x sa_m8] + 0.085}] [expr {[dev sa_m8 cy] + 0.085}]
    mcon 0.35 [dev sa_m8 cy] x

    # OUT_N tracks joined on metal1, OUT_P tracks on metal2
    m1 0.635 [expr {$y + 20.7}] 1.615 [expr {$y + 21.0}]
    via1 0.35 [expr {$y + 21.75}]
    via1 1.95 [expr {$y + 21.75}]
    m2 0.35 [expr {$y + 21.62}] 1.95 [expr {$y + 21.88}]

    # M1 samples VREF onto VREF_IN while SAE is low
    fet sa_m1 pfet 0.42 0.15 4.635 [expr {$y + 20.6}] top
    mcon 4.78 [expr {$y + 20.81}]
    via1 4.78 [expr {$y + 20.35}]
    m1 4.65 [expr {$y + 20.19}] 4.91 [expr {$y + 20.955}]
    m2 4.65 [expr {$y + 17.95}] 4.91 [expr {$y + 20.35}]
    via1 4.78 [expr {$y + 17.95}]
    li 5.22 [expr {$y + 20.725}] 5.535 [expr {$y + 20.895}]
    mcon 5.45 [expr {$y + 20.81}] x
    via1 5.45 [expr {$y + 20.35}]
    m1 5.32 [expr {$y + 20.19}] 5.58 [expr {$y + 20.81}]
    m2 5.32 [expr {$y + 20.35}] 5.58 [expr {$y + 22.43}]
    m2 4.82 [expr {$y + 22.17}] 5.58 [expr {$y + 22.43}]
    m2 4.82 [expr {$y + 22.17}] 5.08 [expr {$y + 33.59}]

    # SAE along the column on metal2
    via1 4.35 [expr {$y + 18.55}] x
    m2 4.22 [expr {$y + 18.55}] 4.48 [expr {$y + 22.48}]
    mcon 5.0 [gate_y sa_m1] x
    via1 5.0 [expr {$y + 21.75}]
    m1 4.87 [expr {[gate_y sa_m1] - 0.115}] 5.13 [expr {$y + 21.91}]
    m2 4.35 [expr {$y + 21.62}] 5.0 [expr {$y + 21.88}]

    # M3, the tail, under the stacks
    fet sa_m3 nfet 1.0 0.15 2.265 [expr {$y + 23.05}] bottom
    mcon [dev sa_m3 cx] [gate_y sa_m3] x
    via1 [dev sa_m3 cx] [expr {$y + 22.35}]
    m1 2.5 [expr {$y + 22.19}] 2.76 [expr {[gate_y sa_m3] + 0.115}]
    m2 [dev sa_m3 cx] [expr {$y + 22.22}] 4.35 [expr {$y + 22.48}]
    mcon [right sa_m3] [expr {$y + 23.4}]
    strip [left sa_m3] [expr {$y + 24.05}] [expr {$y + 24.565}]

    # stacks: dummy, A, B, A, B, dummy
    set names {{sa_d6a sa_d4a} {sa_m6a sa_m4a} {sa_m7a sa_m5a} {sa_m6b sa_m4b} {sa_m7b sa_m5b} {sa_d6b sa_d4b}}
    for {set k 0} {$k < 6} {incr k} {
        set cy [expr {$y + 24.8 + 1.2 * $k}]
        lassign [lindex $names $k] pair input
        fet $pair  nfet 1.0 0.3  1.08 [expr {$cy - 0.44}]  bottom 1
        fet $input nfet 2.0 0.35 2.55 [expr {$cy - 0.465}] top 1

        # DIFF_N (A) and DIFF_P (B) where the lower strips meet
        li 2.06 [expr {$cy - 0.405}] 2.57 [expr {$cy - 0.21}]

        if {$k == 0 || $k == 5} {
            # dummies: gates to their lower strips, everything on VSS
            li 2.06 [expr {$cy + 0.21}] 2.57 [expr {$cy + 0.405}]
            li 0.72 [expr {$cy - 0.38}] 0.89 [expr {$cy + 0.165}]
            li 0.72 [expr {$cy - 0.38}] 1.10 [expr {$cy - 0.21}]
            li 4.74 [expr {$cy - 0.405}] 4.91 [expr {$cy + 0.175}]
            li 4.53 [expr {$cy - 0.405}] 4.91 [expr {$cy - 0.235}]
            mcon 4.4 [expr {$cy - 0.32}] x
            mcon 4.4 [expr {$cy + 0.32}] x
            continue
        }

        # TAIL on the upper strips of M4 and M5
        mcon 2.85 [expr {$cy + 0.32}] x
        if {$k % 2} {
            # A: M6 drain OUT_N, gate OUT_P; M4 drain DIFF_N, gate RBL
            mcon 1.5 [expr {$cy + 0.295}] x
            li 0.265 [expr {$cy - 0.085}] 0.89 [expr {$cy + 0.085}]
            mcon 0.35 $cy x
            mcon 3.39 [expr {$cy - 0.32}] x
            mcon 4.825 $cy
            m1 4.71 [expr {$cy - 0.13}] [expr {$rbl_x + 0.13}] [expr {$cy + 0.13}]
            via1 $rbl_x $cy
        } else {
            # B: M7 drain OUT_P, gate OUT_N; M5 drain DIFF_P, gate VREF_IN
            mcon 1.95 [expr {$cy + 0.295}] x
            li 0.665 [expr {$cy - 0.085}] 0.89 [expr {$cy + 0.085}]
            mcon 0.75 $cy x
            mcon 3.95 [expr {$cy - 0.32}] x
            mcon 4.825 $cy
            via1 4.95 [expr {$cy + 0.4}]
            m1 4.71 [expr {$cy - 0.145}] 5.08 [expr {$cy + 0.56}]
        }
    }

    # metal1 tracks over the stacks
    set base [expr {$y + 24.8}]
    m1 0.235 [expr {$y + 21.185}] 0.465 [expr {$base + 3.6 + 0.115}]
    m1 0.635 [expr {$y + 18.935}] 0.865 [expr {$base + 4.8 + 0.115}]
    m1 1.385 [expr {$y + 20.44}] 1.615 [expr {$base + 3.6 + 0.41}]
    m1 1.835 [expr {$y + 18.935}] 2.065 [expr {$base + 4.8 + 0.41}]
    m1 2.735 [expr {$y + 23.255}] 2.965 [expr {$base + 4.8 + 0.435}]
    m1 3.275 [expr {$y + 18.935}] 3.505 [expr {$base + 3.6 - 0.205}]
    m1 3.835 [expr {$y + 18.935}] 4.065 [expr {$base + 4.8 - 0.205}]
    m1 4.335 [expr {$base - 0.435}] 4.565 [expr {$y + 31.9}]

    # VSS rail above the stacks, with a substrate tap and the strap
    m1 0 [expr {$y + 31.6}] $width [expr {$y + 31.9}]
    substrate_tap 2.9 [expr {$y + 31.605}] 3.65 3.55
    set vss [expr {([lindex $vss_m3 0] + [lindex $vss_m3 1]) / 2.0}]
    via1 $vss [expr {$y + 31.75}]
    via2 $vss [expr {$y + 32.2}]
    m2 [expr {$vss - 0.13}] [expr {$y + 31.75}] [expr {$vss + 0.13}] [expr {$y + 32.2}]

    # M2, turned, beside the pair: gate on VREF_IN, both ends on VSS
    fet sa_m2 nfet $cap_w $cap_l 1.0 [expr {$y + 32.3}] top 1
    set bottom_strip [lower sa_m2]
    set top_strip [upper sa_m2]
    li 1.415 [expr {$y + 31.665}] 1.585 [expr {$bottom_strip + 0.085}]
    mcon 1.5 [expr {$y + 31.75}]
    li 0.75 [expr {$bottom_strip - 0.085}] 1.05 [expr {$bottom_strip + 0.085}]
    li 0.75 [expr {$top_strip - 0.085}] 1.05 [expr {$top_strip + 0.085}]
    li 0.75 [expr {$bottom_strip - 0.085}] 0.92 [expr {$top_strip + 0.085}]
    mcon [gate_x sa_m2] [dev sa_m2 cy]
    m1 [expr {[gate_x sa_m2] - 0.115}] [expr {[dev sa_m2 cy] - 0.13}] 5.08 [expr {[dev sa_m2 cy] + 0.13}]
    via1 4.95 [dev sa_m2 cy]

    # RBL down to the input gates
    m2 [expr {$rbl_x - 0.13}] [expr {$base + 1.2}] [expr {$rbl_x + 0.13}] [expr {[upper sa_m2] + 0.7}]
}

# ----------------------------------------------------------------------------
# Column
# ----------------------------------------------------------------------------
set sense_y 10.55
set array_y [expr {$sense_y + 32.3 + $cap_l + 0.58 + 0.42}]
write_driver 0.0
latch $sense_y
strongarm $sense_y
set top_y [expr {$array_y + $rows * $cell_height}]

for {set row 0} {$row < $rows} {incr row} {
    bitcell $row [expr {$array_y + $row * $cell_height}]
}
precharge $top_y
set column_top [expr {$top_y + 3.0}]

# bitlines and supply straps; WBL passes the sense amplifier on metal3
m2 [expr {$wbl_x - 0.13}] $array_y [expr {$wbl_x + 0.13}] $top_y
via2 $wbl_x [expr {$array_y + 0.6}]
via2 $wbl_x 9.0
m3 0.15 9.0 0.45 [expr {$array_y + 0.6}]
m2 [expr {$rbl_x - 0.13}] $array_y [expr {$rbl_x + 0.13}] [expr {$top_y + 1.28}]
m3 [lindex $vss_m3 0] 0 [lindex $vss_m3 1] $top_y
m3 [lindex $vdd_m3 0] 0 [lindex $vdd_m3 1] $column_top

# ----------------------------------------------------------------------------
# Ports, in the order of the schematic
# ----------------------------------------------------------------------------
set port_index 0
proc pin {name layer x1 y1 x2 y2} {
    global port_index
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make [incr port_index]
}

pin VDD metal1 0 [expr {$top_y + 0.60}] 0.3 [expr {$top_y + 0.86}]
pin VSS metal1 0 [expr {$array_y + 0.02}] 0.3 [expr {$array_y + 0.28}]
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$array_y + $row * $cell_height}]
    pin WWL$row metal1 0 [expr {$y + 0.43}] 0.3 [expr {$y + 0.69}]
}
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$array_y + $row * $cell_height}]
    pin RWL$row metal1 0 [expr {$y + 0.84}] 0.3 [expr {$y + 1.10}]
}
pin PRE_B metal1 0 [expr {$top_y + 2.20}] 0.3 [expr {$top_y + 2.46}]
pin WEN   metal2 0 5.25 0.3 5.51
pin SAE   metal1 0 [expr {$sense_y + 18.4}] 0.3 [expr {$sense_y + 18.7}]
pin VREF  metal1 0 [expr {$sense_y + 17.8}] 0.3 [expr {$sense_y + 18.1}]
pin DIN   metal2 2.485 0 2.745 0.3
pin DOUT  metal3 4.75 0 5.05 0.3

select top cell
gds write build/layout/column.gds
quit -noprompt
