# ---------------------------------------------------------------------------
# cco.tcl   layout of the current-controlled ring oscillator
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Sizes and pitches (um)
# ---------------------------------------------------------------------------
set unit_w        2.0
set unit_l        4.0
set ref_w         2.2
set deg_w         0.35
set deg_l         50.0
set unit_pitch    5.4
set bus_pitch     0.6
set track_pitch   0.6

set mirror_w      4.0
set mirror_l      2.0
set cascode_l     1.0
set ring_p_w      12.0
set ring_n_w      6.0
set enable_w      12.0
set ring_l        0.15
set ring_pitch    7.2
set tap_offset    3.6
set tap_p_w       1.0
set tap_n_w       1.0
set stage_cap_w   5.0
set stage_cap_l   1.0
set stage_cap_nf  19

set filter_l      43.0
set filter_nx     5
set mim_side      30.0

# ---------------------------------------------------------------------------
# Floorplan (um)
# ---------------------------------------------------------------------------
set dac_x0        3.0
set res_y0        0.0
set bus_y0        62.8
set unit_y0       63.3
set riser_x0      5.0
set logic_y0      83.0
set logic_track0  82.2
set mirror_y0     98.4
set mirror_track0 97.6
set mini_x0       91.0
set mini_y0       89.1
set mini_track0   88.9
set core_x0       107.5
set core_y0       67.5
set cap_x0        129.5
set cap_step      8.0
set ref_x         93.3
set mim_x0        178.0
set mim_y0        -34.0
set mim_y1        -101.0

set output        build/layout/cco.gds

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

# via1 with its metal ends stretched along the wire direction
proc via1 {x y {dir v}} {
    if {$dir eq "v"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc hwire {layer y x0 x1 {width 0.3}} {
    set half [expr {$width / 2.0}]
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc vwire {layer x y0 y1 {width 0.3}} {
    set half [expr {$width / 2.0}]
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# mcon along a stretch of guard-ring li, with its metal1
proc ringtap {x0 y0 x1 y1} {
    rect m1 [expr {$x0 - 0.06}] [expr {$y0 - 0.06}] [expr {$x1 + 0.06}] [expr {$y1 + 0.06}]
    rect mcon $x0 $y0 $x1 $y1
}

# ---------------------------------------------------------------------------
# Kit devices
# ---------------------------------------------------------------------------
# A guarded device is placed by the lower-left corner of its ring centre
# line, an unguarded one by the lower-left corner of its diffusion and
# gate extension. Terminal positions are kept in the array dev.
proc mos {name type x y w l nf args} {
    global dev
    set options [dict merge {guard 1 botc 0 topc 1} $args]
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf {*}$options
    set pfet   [string match pfet* $type]
    set guard  [dict get $options guard]
    set botc   [dict get $options botc]
    set topc   [dict get $options topc]
    set pitch  [expr {$l + 0.29}]
    set width  [expr {$nf * $pitch + 0.29}]
    if {$guard} {
        set x0 [expr {$x + 0.425}]
        if {$botc} {
            set y0 [expr {$y + ($pfet ? 0.83 : 0.785)}]
        } else {
            set y0 [expr {$y + 0.475}]
        }
    } else {
        set x0 $x
        set y0 [expr {$y + 0.13}]
    }
    set y1 [expr {$y0 + $w}]
    set pad [expr {$pfet ? 0.32 : 0.275}]
    set dev($name,y0)   $y0
    set dev($name,y1)   $y1
    set dev($name,top)  [expr {$y1 + $pad}]
    set dev($name,bot)  [expr {$y0 - $pad}]
    set dev($name,half) [expr {$l < 0.26 ? 0.145 : $l / 2.0 - 0.02}]
    set dev($name,nf)   $nf
    set dev($name,rx0)  $x
    set dev($name,rx1)  [expr {$x + $width + 0.85}]
    set dev($name,ry0)  $y
    if {$topc} {
        set dev($name,ry1) [expr {$y1 + ($pfet ? 0.835 : 0.785)}]
    } else {
        # A ring without a top contact follows the generator's own rounding,
        # so its top is read back from the placed cell.
        set dev($name,ry1) [lindex [instance list abutment] 3]
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set dev($name,s$k) [expr {$x0 + 0.145 + $k * $pitch}]
    }
    for {set k 0} {$k < $nf} {incr k} {
        set dev($name,g$k) [expr {$x0 + 0.29 + $k * $pitch + $l / 2.0}]
    }
}

proc strip {name k} {
    global dev
    return $dev($name,s$k)
}

proc gate {name k} {
    global dev
    return $dev($name,g$k)
}

# metal1 bar over every top gate contact of a device
proc gatebar {name {x_from ""} {x_to ""}} {
    global dev
    set last [expr {$dev($name,nf) - 1}]
    set x0 [expr {[gate $name 0] - $dev($name,half)}]
    set x1 [expr {[gate $name $last] + $dev($name,half)}]
    if {$x_from ne ""} {set x0 [expr {min($x0, $x_from)}]}
    if {$x_to ne ""} {set x1 [expr {max($x1, $x_to)}]}
    hwire m1 $dev($name,top) $x0 $x1 0.23
}

# metal1 stub from a strip to the left or right side of the device's ring
proc striptap {name k side y} {
    global dev
    set sx [strip $name $k]
    if {$side eq "left"} {
        set rx $dev($name,rx0)
    } else {
        set rx $dev($name,rx1)
    }
    rect m1 [expr {min($sx, $rx) - 0.115}] [expr {$y - 0.21}] [expr {max($sx, $rx) + 0.115}] [expr {$y + 0.21}]
    rect mcon [expr {$rx - 0.085}] [expr {$y - 0.15}] [expr {$rx + 0.085}] [expr {$y + 0.15}]
}

# ---------------------------------------------------------------------------
# Routing channels
# ---------------------------------------------------------------------------
# Each net of a channel owns one metal2 track. Terminals register their x,
# and the track is drawn at the end between the outermost terminals.
proc channel {name y_first pitch nets} {
    global track
    set index 0
    foreach net $nets {
        set track($name,$net) [expr {$y_first - $index * $pitch}]
        set track($name,$net,xs) {}
        incr index
    }
    set track($name,nets) $nets
}

proc tracky {chan net} {
    global track
    return $track($chan,$net)
}

proc touch {chan net x} {
    global track
    lappend track($chan,$net,xs) $x
}

# strip of a device dropped in metal1 to its net's track below
proc drop {chan name k net} {
    global dev
    set sx [strip $name $k]
    set ty [tracky $chan $net]
    vwire m1 $sx [expr {$ty - 0.16}] $dev($name,y0) 0.23
    via1 $sx $ty v
    touch $chan $net $sx
}

# a point on metal2 lowered or raised in metal3 to a track
proc riser {chan net x y} {
    set ty [tracky $chan $net]
    via2 $x $y
    vwire m3 $x $y $ty
    via2 $x $ty
    touch $chan $net $x
}

# top gate contact of a device lowered in metal3 to its net's track
proc gatedrop {chan name k net} {
    global dev
    set gx [gate $name $k]
    via1 $gx $dev($name,top) h
    riser $chan $net $gx $dev($name,top)
}

proc drawtracks {chan} {
    global track
    foreach net $track($chan,nets) {
        set xs $track($chan,$net,xs)
        if {[llength $xs] == 0} continue
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        hwire m2 $track($chan,$net) $x0 $x1
        set track($chan,$net,x0) $x0
    }
}

# port label on a stub that stretches the track to the left
proc pin {name chan} {
    global track
    set y  $track($chan,$name)
    set x0 $track($chan,$name,x0)
    hwire m2 $y [expr {$x0 - 1.0}] $x0
    box values [grid [expr {$x0 - 0.9}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x0 - 0.7}]]um [grid [expr {$y + 0.1}]]um
    label $name c metal2
    port make
}

# a row of guarded devices over its channel: strips dropped to their nets,
# gate contacts lowered in metal3, supply sources tied to their rings
proc devrow {chan x y devices} {
    global dev
    foreach {name type w l nf source drain gate_net gap} $devices {
        mos $name $type $x $y $w $l $nf
        for {set k 0} {$k <= $nf} {incr k} {
            drop $chan $name $k [expr {$k % 2 ? $drain : $source}]
        }
        if {$nf > 1} {gatebar $name}
        gatedrop $chan $name 0 $gate_net
        if {$source in {VDD VSS}} {
            striptap $name 0 left [expr {($dev($name,y0) + $dev($name,y1)) / 2.0}]
        }
        set x [expr {$dev($name,rx1) + $gap}]
    }
    return $x
}

# ---------------------------------------------------------------------------
# Start
# ---------------------------------------------------------------------------
units microns
snap internal
drc off
cellname rename (UNNAMED) cco
box values 0 0 0 0

# ---------------------------------------------------------------------------
# Band DAC units, reference and degeneration
# ---------------------------------------------------------------------------
# One row, mirrored about its centre so that every group keeps its centroid
# there. b0 and one fixed unit take the middle pair.
set half_row {b4 ref b3 b4 b2 b4 b3 b4 f b4 b1 b4 b3 b4 b2 b3 ref b4}
set dac_row  [concat $half_row b0 f [lreverse $half_row]]

set drain_nets  {f x_f b0 x_b0 b1 x_b1 b2 x_b2 b3 x_b3 b4 x_b4 ref ib_cco}
set source_nets {f r_f b0 r_b0 b1 r_b1 b2 r_b2 b3 r_b3 b4 r_b4 ref r_ref}
set bus_nets    {x_f x_b0 x_b1 x_b2 x_b3 x_b4 ib_cco r_f r_b0 r_b1 r_b2 r_b3 r_b4 r_ref}
channel dac $bus_y0 $bus_pitch $bus_nets

set res_top [expr {$res_y0 + $deg_l + 4.16}]
set index 0
foreach group $dac_row {
    set x [expr {$dac_x0 + $index * $unit_pitch}]
    set w [expr {$group eq "ref" ? $ref_w : $unit_w}]
    mos unit$index nfet_01v8 $x $unit_y0 $w $unit_l 1 guard 0
    set source [strip unit$index 0]
    set drain  [strip unit$index 1]

    box values [grid [expr {$source - 0.175}]]um [grid $res_y0]um [grid [expr {$source - 0.175}]]um [grid $res_y0]um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 deg$index w $deg_w l $deg_l guard 0

    drop dac unit$index 1 [dict get $drain_nets $group]
    vwire m1 $source [expr {$res_top - 2.0}] $dev(unit$index,y0) 0.23
    set bus [dict get $source_nets $group]
    via1 $source [tracky dac $bus] v
    touch dac $bus $source

    if {$group eq "ref"} {
        # gate tied to drain beside the contact
        set edge [expr {$x + 0.29 + $unit_l}]
        rect m1 [expr {$edge - 0.3}] [expr {$dev(unit$index,y1) - 0.3}] [expr {$drain + 0.115}] [expr {$dev(unit$index,top) + 0.115}]
    } else {
        via1 [gate unit$index 0] $dev(unit$index,top) h
    }
    incr index
}
set dac_x1 [expr {$dac_x0 + ($index - 1) * $unit_pitch + 4.6}]

# substrate ties above the units, to ground at the left
set tap_y [expr {$unit_y0 + 3.35}]
rect psd [expr {$dac_x0 - 0.5}] [expr {$tap_y - 0.25}] [expr {$dac_x1 + 0.5}] [expr {$tap_y + 0.25}]
rect psc [expr {$dac_x0 - 0.3}] [expr {$tap_y - 0.085}] [expr {$dac_x1 + 0.3}] [expr {$tap_y + 0.085}]
rect li [expr {$dac_x0 - 0.4}] [expr {$tap_y - 0.085}] [expr {$dac_x0 - 0.3}] [expr {$tap_y + 0.085}]
rect li [expr {$dac_x1 + 0.3}] [expr {$tap_y - 0.085}] [expr {$dac_x1 + 0.4}] [expr {$tap_y + 0.085}]
rect mcon [expr {$dac_x0 - 0.3}] [expr {$tap_y - 0.085}] [expr {$dac_x1 + 0.3}] [expr {$tap_y + 0.085}]
rect m1 [expr {$dac_x0 - 0.36}] [expr {$tap_y - 0.15}] [expr {$dac_x1 + 0.36}] [expr {$tap_y + 0.15}]

# gate line, level with the unit contacts
set ngate_y $dev(unit0,top)
set ngate_riser_x   1.0
set last_unit       unit[expr {$index - 1}]
hwire m2 $ngate_y [expr {$ngate_riser_x - 0.2}] [expr {[gate $last_unit 0] + 0.2}]

# degeneration ends to ground
set rail_x1 [expr {$dac_x0 + ($index - 1) * $unit_pitch + 0.6}]
hwire m1 0.75 [expr {$dac_x0 - 1.0}] $rail_x1 0.5

# ---------------------------------------------------------------------------
# Gate filter resistor
# ---------------------------------------------------------------------------
set filter_x [expr {$dac_x1 + 2.0}]
box values [grid $filter_x]um [grid $res_y0]um [grid $filter_x]um [grid $res_y0]um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 filter w $deg_w l $filter_l nx $filter_nx guard 0

# segments joined in series, top and bottom in turn
set filter_top [expr {$res_y0 + $filter_l + 4.16}]
for {set k 0} {$k < $filter_nx - 1} {incr k} {
    set x [expr {$filter_x + $k * 0.83}]
    if {$k % 2} {
        rect m1 [expr {$x + 0.05}] [expr {$res_y0 + 0.03}] [expr {$x + 1.13}] [expr {$res_y0 + 1.0}]
    } else {
        rect m1 [expr {$x + 0.05}] [expr {$filter_top - 1.0}] [expr {$x + 1.13}] [expr {$filter_top - 0.03}]
    }
}

# ---------------------------------------------------------------------------
# Filter capacitor
# ---------------------------------------------------------------------------
# Plate pitches and contact stubs are those the kit's generator draws for
# 30 um units, whose array grows to the left and downward from the box.
proc mimarray {name x y nx ny} {
    global mim_side
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $mim_side l $mim_side nx $nx ny $ny
    # bottom plates joined into one sheet
    rect m3 [expr {$x - 33.06 * ($nx - 1)}] [expr {$y - 31.6 * ($ny - 1)}] [expr {$x + 31.86}] [expr {$y + 30.4}]
    # top plates joined above the array
    for {set c 0} {$c < $nx} {incr c} {
        set sx [expr {$x + 15.2 - 33.06 * $c}]
        rect m4 [expr {$sx - 0.26}] [expr {$y + 30.9}] [expr {$sx + 0.26}] [expr {$y + 32.0}]
    }
    return [list [expr {$x + 15.2 - 33.06 * ($nx - 1)}] [expr {$x + 15.2}] [expr {$y + 31.8}]]
}
lassign [mimarray filter_cap_a $mim_x0 $mim_y0 6 2] a_x0 a_x1 a_y
lassign [mimarray filter_cap_b $mim_x0 $mim_y1 5 2] b_x0 b_x1 b_y
hwire m4 $a_y [expr {$ngate_riser_x - 0.3}] [expr {$filter_x + 0.4}] 0.8
hwire m4 $b_y 3.5 [expr {$b_x1 + 0.26}] 0.8
vwire m4 4.0 $b_y $a_y 1.0

# ngate down to the capacitor
via2 $ngate_riser_x $ngate_y
vwire m3 $ngate_riser_x $a_y $ngate_y 0.4
via3 $ngate_riser_x $a_y

# capacitor sheets to the degeneration ground line
rect m3 205.0 [expr {$mim_y1 + 30.0}] 209.86 [expr {$mim_y0 - 31.0}]
via1 200.0 0.75 h
via2 200.0 0.75
vwire m3 200.0 [expr {$mim_y0 + 30.0}] 0.75 0.4

# ---------------------------------------------------------------------------
# Ring core and output taps
# ---------------------------------------------------------------------------
# Each stage has its tap inverter beside it, drawn the same way at the same
# offset, so n1, n2 and n3 see equal tap wiring.
for {set k 0} {$k < 3} {incr k} {
    set stage [expr {$k + 1}]
    set cx [expr {$core_x0 + $k * $ring_pitch}]
    set tx [expr {$cx + $tap_offset}]
    set cx_$k $cx
    mos Mn_en$stage  nfet_01v8     $cx $core_y0 $enable_w $ring_l 1 botc 1
    set y_inv [expr {$dev(Mn_en$stage,ry1)}]
    mos Mn_inv$stage nfet_01v8_lvt $cx $y_inv $ring_n_w $ring_l 1 botc 1
    set y_p [expr {$dev(Mn_inv$stage,ry1) + 1.3}]
    mos Mp_inv$stage pfet_01v8     $cx $y_p $ring_p_w $ring_l 1 botc 1
    set gap_y [expr {($dev(Mn_inv$stage,ry1) + $y_p) / 2.0}]

    # tail
    set left [strip Mn_en$stage 0]
    set y_a [expr {$dev(Mn_en$stage,y1) - 3.0}]
    set y_b [expr {$dev(Mn_inv$stage,y0) + 1.0}]
    via1 $left $y_a
    via1 $left $y_b
    vwire m2 $left $y_a $y_b 0.26

    # enable device source and ring to ground
    striptap Mn_en$stage 1 right [expr {$dev(Mn_en$stage,y0) + 3.0}]
    striptap Mn_en$stage 1 right [expr {$dev(Mn_en$stage,y1) - 3.0}]
    ringtap [expr {$cx + 0.2}] [expr {$core_y0 - 0.085}] [expr {$cx + 1.38}] [expr {$core_y0 + 0.085}]

    # stage output
    set right [strip Mn_inv$stage 1]
    set y_n [expr {$dev(Mn_inv$stage,y1) - 1.0}]
    set y_pn [expr {$dev(Mp_inv$stage,y0) + 2.0}]
    via1 $right $y_n
    via1 $right $y_pn
    vwire m2 $right $y_n $y_pn 0.26
    set node_x_$k $right

    # stage input: gate contacts joined, stub out to the left
    set gx [gate Mn_inv$stage 0]
    vwire m1 $gx $dev(Mn_inv$stage,top) $dev(Mp_inv$stage,bot) 0.29
    hwire m1 $gap_y [expr {$cx - 0.86}] [expr {$gx + 0.145}]
    via1 [expr {$cx - 0.7}] $gap_y h

    # supply node
    set supply_x_$k [strip Mp_inv$stage 0]

    # unused gate contacts grown to the metal1 minimum area
    set gx [gate Mn_en$stage 0]
    rect m1 [expr {$gx - 0.145}] [expr {$dev(Mn_en$stage,top) - 0.115}] [expr {$gx + 0.145}] [expr {$dev(Mn_en$stage,top) + 0.185}]
    rect m1 [expr {$gx - 0.145}] [expr {$dev(Mn_inv$stage,bot) - 0.185}] [expr {$gx + 0.145}] [expr {$dev(Mn_inv$stage,bot) + 0.115}]
    rect m1 [expr {$gx - 0.145}] [expr {$dev(Mp_inv$stage,top) - 0.115}] [expr {$gx + 0.145}] [expr {$dev(Mp_inv$stage,top) + 0.185}]

    # enable gate contact
    set en_y $dev(Mn_en$stage,bot)

    # tap inverter, gate contacts facing the gap
    set y_tn [expr {$dev(Mn_inv$stage,ry1) - $tap_n_w - 1.26}]
    mos Mn_tap$stage nfet_01v8_lvt $tx $y_tn $tap_n_w $ring_l 1
    mos Mp_tap$stage pfet_01v8     $tx $y_p $tap_p_w $ring_l 1 botc 1 topc 0
    set tgx [gate Mn_tap$stage 0]
    vwire m1 $tgx $dev(Mn_tap$stage,top) $dev(Mp_tap$stage,bot) 0.29
    via1 $tgx $gap_y h
    set tap_gate_x_$k $tgx

    # tap sources and rings
    # The NMOS ring reaches ground through a local interconnect bridge to the
    # stage's ring, and the PMOS ring is strapped up to the supply track.
    set y_mn [expr {($dev(Mn_tap$stage,y0) + $dev(Mn_tap$stage,y1)) / 2.0}]
    set y_mp [expr {($dev(Mp_tap$stage,y0) + $dev(Mp_tap$stage,y1)) / 2.0}]
    striptap Mn_tap$stage 0 left $y_mn
    striptap Mp_tap$stage 0 left $y_mp
    rect li [expr {$dev(Mn_inv$stage,rx1) - 0.085}] [expr {$y_mn - 0.15}] [expr {$tx + 0.085}] [expr {$y_mn + 0.15}]
    set ry1 $dev(Mp_tap$stage,ry1)
    ringtap [expr {$tx + 0.2}] [expr {$ry1 - 0.085}] [expr {$tx + 1.38}] [expr {$ry1 + 0.085}]
    set tap_vdd_x_$k [expr {$tx + 0.79}]
    set tap_vdd_y_$k $ry1

    # tap drains joined outside the devices, clear of the node wire
    set dx [expr {$tx + 2.0}]
    set sx [strip Mn_tap$stage 1]
    rect m1 [expr {$sx - 0.115}] [expr {$y_mn - 0.115}] [expr {$dx + 0.115}] [expr {$y_mn + 0.115}]
    rect m1 [expr {$sx - 0.115}] [expr {$y_mp - 0.115}] [expr {$dx + 0.115}] [expr {$y_mp + 0.115}]
    vwire m1 $dx $y_mn $y_mp 0.23
    set tap_out_x_$k $dx
    set tap_out_y_$k [expr {($y_mn + $y_mp) / 2.0}]
}
set en_escape_x [expr {$cx_0 - 0.7}]
hwire m1 $en_y [expr {$en_escape_x - 0.16}] [expr {[gate Mn_en3 0] + 0.145}] 0.23

# each stage drives its tap and the next stage; the third returns in metal3
hwire m2 $gap_y $node_x_0 [expr {$cx_1 - 0.7}]
hwire m2 $gap_y $node_x_1 [expr {$cx_2 - 0.7}]
hwire m2 $gap_y $node_x_2 [expr {$tap_gate_x_2 + 0.16}]
via2 $node_x_2 $gap_y
via2 [expr {$cx_0 - 0.7}] $gap_y
hwire m3 $gap_y [expr {$cx_0 - 0.7}] $node_x_2 0.4

# ring ground rail, tied down to the DAC substrate ties
set core_x1 [expr {$cap_x0 + $stage_cap_nf * ($stage_cap_l + 0.29) + 0.29 + 0.85}]
hwire m1 $core_y0 [expr {$cx_0 - 1.7}] [expr {$core_x1 + 0.115}] 0.23
foreach k {0 1 2} {
    vwire m1 [expr {[set cx_$k] + 2.6}] $tap_y $core_y0 0.3
}

# ---------------------------------------------------------------------------
# Stage capacitors
# ---------------------------------------------------------------------------
for {set k 0} {$k < 3} {incr k} {
    set stage [expr {$k + 1}]
    set y [expr {$core_y0 + $k * $cap_step}]
    mos Mn_vs$stage nfet_01v8 $cap_x0 $y $stage_cap_w $stage_cap_l $stage_cap_nf
    gatebar Mn_vs$stage
    hwire m1 $y [expr {$cap_x0 - 1.15}] [expr {$dev(Mn_vs$stage,rx1) + 0.115}] 0.23
    ringtap [expr {$cap_x0 + 0.2}] [expr {$y - 0.085}] [expr {$dev(Mn_vs$stage,rx1) - 0.2}] [expr {$y + 0.085}]
    for {set j 0} {$j <= $stage_cap_nf} {incr j} {
        vwire m1 [strip Mn_vs$stage $j] $y $dev(Mn_vs$stage,y0) 0.23
    }
    set cap_gate_x_$k [gate Mn_vs$stage $k]
    set cap_gate_y_$k $dev(Mn_vs$stage,top)
    via1 [gate Mn_vs$stage $k] $dev(Mn_vs$stage,top) h
}
vwire m1 [expr {$cap_x0 - 1.0}] [expr {$core_y0 - 0.115}] [expr {$core_y0 + 2 * $cap_step + 0.115}]

# ---------------------------------------------------------------------------
# Hold devices and enable inverter
# ---------------------------------------------------------------------------
# Kept left of the first stage so that the hold wires on n1, n2 and n3
# stay short.
set mini_nets {n3 n1 n2 en_b en VDD VSS}
channel mini $mini_track0 $track_pitch $mini_nets

# name type w l nf source drain gate gap-after
set mini_devices {
    Mp_enb    pfet_01v8      1    0.15 1 VDD    en_b     en       2.0
    Mn_enb    nfet_01v8      0.65 0.15 1 VSS    en_b     en       0.5
    Mn_hold1  nfet_01v8      0.65 0.15 1 VSS    n1       en_b     2.0
    Mp_hold2  pfet_01v8      0.42 0.15 1 VDD    n2       en       2.0
    Mp_hold3  pfet_01v8      0.42 0.15 1 VDD    n3       en       2.0
}
devrow mini $mini_x0 $mini_y0 $mini_devices

# n1 joins its stage line directly, n2 crosses the first stage in metal3
touch mini n1 $node_x_0
set n2_x [expr {$cx_0 - 1.4}]
via2 $node_x_1 [tracky mini n2]
hwire m3 [tracky mini n2] $n2_x $node_x_1 0.4
via2 $n2_x [tracky mini n2]
touch mini n2 $n2_x

# n3 meets its return at the first stage's input stub
# The jog is as wide as the via2 landing it meets, to avoid metal2 notches.
set n3_x [expr {$cx_0 - 0.7}]
vwire m2 $n3_x [tracky mini n3] $gap_y 0.4
touch mini n3 $n3_x

# enable from the enable devices' gate line
via1 $en_escape_x $en_y h
riser mini en $en_escape_x $en_y

# ring ground rail to the channel
set rail_tie_x [expr {$cx_0 - 1.5}]
via1 $rail_tie_x $core_y0 h
riser mini VSS $rail_tie_x $core_y0

# ---------------------------------------------------------------------------
# Mirror row
# ---------------------------------------------------------------------------
set mirror_nets {VDD sumd ifine vs1 vs2 vs3}
channel mirror $mirror_track0 $track_pitch $mirror_nets

set x 2.0
foreach {name nf drain} {Mp_src1 6 vs1 Mp_src2 6 vs2 Mp_sum 12 sumd Mp_src3 6 vs3} {
    mos $name pfet_01v8_lvt $x $mirror_y0 $mirror_w $mirror_l $nf
    for {set k 0} {$k <= $nf} {incr k} {
        drop mirror $name $k [expr {$k % 2 ? $drain : "VDD"}]
    }
    set x [expr {$dev($name,rx1) + 0.5}]
}
mos Mp_sumc pfet_01v8_lvt $x $mirror_y0 $mirror_w $cascode_l 12
for {set k 0} {$k <= 12} {incr k} {
    drop mirror Mp_sumc $k [expr {$k % 2 ? "ifine" : "sumd"}]
}

# gates
set ifine_x -1.0
set vdd_x   -2.0
set vss_x   -4.0
gatebar Mp_src1 [expr {$ifine_x - 0.16}] [expr {[gate Mp_src3 5] + 0.98}]
via1 $ifine_x $dev(Mp_src1,top) h
gatebar Mp_sumc "" [expr {$ref_x + 0.16}]
via1 $ref_x $dev(Mp_sumc,top) h

# well ties
set rail_y $dev(Mp_src1,ry1)
hwire m1 $rail_y [expr {$vdd_x - 0.16}] [expr {$dev(Mp_sumc,rx1) + 0.115}] 0.23
foreach name {Mp_src1 Mp_src2 Mp_sum Mp_src3 Mp_sumc} {
    ringtap [expr {$dev($name,rx0) + 0.2}] [expr {$rail_y - 0.085}] [expr {$dev($name,rx1) - 0.2}] [expr {$rail_y + 0.085}]
}
via1 $vdd_x $rail_y h

# stage supplies, tapped where the channel crosses the ring
for {set k 0} {$k < 3} {incr k} {
    set stage [expr {$k + 1}]
    set net vs$stage
    set y [tracky mirror $net]
    striptap Mp_inv$stage 0 left $y
    via1 [set supply_x_$k] $y v
    touch mirror $net [set supply_x_$k]
    riser mirror $net [set cap_gate_x_$k] [set cap_gate_y_$k]
}

# tap and hold supplies
for {set k 0} {$k < 3} {incr k} {
    set x [set tap_vdd_x_$k]
    vwire m1 $x [set tap_vdd_y_$k] [expr {[tracky mirror VDD] + 0.16}] 0.26
    via1 $x [tracky mirror VDD] v
    touch mirror VDD $x
}
set mini_vdd_x [expr {$mini_x0 - 0.5}]
via2 $mini_vdd_x [tracky mini VDD]
vwire m3 $mini_vdd_x [tracky mini VDD] [tracky mirror VDD] 0.3
via2 $mini_vdd_x [tracky mirror VDD]
touch mini VDD $mini_vdd_x
touch mirror VDD $mini_vdd_x

# ---------------------------------------------------------------------------
# Switch and logic row
# ---------------------------------------------------------------------------
set logic_nets {VSS VDD ifine charge charge_b ib_cco ngate
                x_f x_b0 x_b1 x_b2 x_b3 x_b4 band0 band1 band2 band3 band4
                band0_b band1_b band2_b band3_b band4_b}
channel logic $logic_track0 $track_pitch $logic_nets

# name type w l nf source drain gate gap-after
set logic_devices {
    Mn_chb    nfet_01v8      0.65 0.15 1 VSS    charge_b charge   1.0
    Mn_charge nfet_01v8_lvt  10   0.15 1 ngate  ib_cco   charge   2.0
    Mp_chb    pfet_01v8      1    0.15 1 VDD    charge_b charge   0.5
    Mp_charge pfet_01v8_lvt  8    0.35 4 ngate  ib_cco   charge_b 2.0
    Mn_sw_f   nfet_01v8      1.5  0.15 1 x_f    ifine    VDD      1.0
}
foreach bit {0 1 2 3 4} w {0.5 1 2 4 8} {
    lappend logic_devices \
        Mn_sw_b$bit   nfet_01v8 $w   0.15 1 x_b$bit ifine      band$bit   1.0 \
        Mn_dump_b$bit nfet_01v8 $w   0.15 1 x_b$bit VDD        band${bit}_b 1.0 \
        Mn_inv_b$bit  nfet_01v8 0.65 0.15 1 VSS     band${bit}_b band$bit 2.0 \
        Mp_inv_b$bit  pfet_01v8 1    0.15 1 VDD     band${bit}_b band$bit 2.0
}

devrow logic 16.0 $logic_y0 $logic_devices

# mirror row nets down to the channel
via2 $ifine_x $dev(Mp_src1,top)
vwire m3 $ifine_x [tracky logic ifine] $dev(Mp_src1,top) 0.3
via2 $ifine_x [tracky mirror ifine]
touch mirror ifine $ifine_x
via2 $ifine_x [tracky logic ifine]
touch logic ifine $ifine_x

via2 $vdd_x $rail_y
vwire m3 $vdd_x [tracky logic VDD] $rail_y 0.3
via2 $vdd_x [tracky mirror VDD]
touch mirror VDD $vdd_x
via2 $vdd_x [tracky logic VDD]
touch logic VDD $vdd_x

# DAC buses up to the channel, left of the logic row
set riser_x $riser_x0
foreach net {x_f x_b0 x_b1 x_b2 x_b3 x_b4 ib_cco} {
    via2 $riser_x [tracky dac $net]
    touch dac $net $riser_x
    vwire m3 $riser_x [tracky dac $net] [tracky logic $net] 0.3
    via2 $riser_x [tracky logic $net]
    touch logic $net $riser_x
    set riser_x [expr {$riser_x + 0.8}]
}
set ngate_logic_x $riser_x
via2 $ngate_logic_x $ngate_y
vwire m3 $ngate_logic_x $ngate_y [tracky logic ngate] 0.3
via2 $ngate_logic_x [tracky logic ngate]
touch logic ngate $ngate_logic_x

# cascode gate down to the reference source bus
via2 $ref_x $dev(Mp_sumc,top)
vwire m3 $ref_x [tracky dac r_ref] $dev(Mp_sumc,top) 0.3
via2 $ref_x [tracky dac r_ref]
touch dac r_ref $ref_x

# ground between the channel, the substrate ties and the degeneration line
hwire m1 $tap_y $vss_x $dac_x0
via1 $vss_x $tap_y h
via2 $vss_x $tap_y

via1 $vss_x 0.75 h
hwire m1 0.75 $vss_x [expr {$dac_x0 - 1.0}] 0.5
via2 $vss_x 0.75
vwire m3 $vss_x 0.75 [tracky logic VSS] 0.3
via2 $vss_x [tracky logic VSS]
touch logic VSS $vss_x

# ---------------------------------------------------------------------------
# Filter resistor ends
# ---------------------------------------------------------------------------
# filter ends: first segment bottom, last segment top
set ngate_end_x [expr {$filter_x + 0.175}]
set ib_end_x    [expr {$filter_x + ($filter_nx - 1) * 0.83 + 0.175}]
vwire m1 $ngate_end_x 1.0 $a_y 0.23
via1 $ngate_end_x $a_y v
via2 $ngate_end_x $a_y
via3 $ngate_end_x $a_y
rect m3 [expr {$ngate_end_x - 0.25}] [expr {$a_y - 0.25}] [expr {$ngate_end_x + 0.25}] [expr {$a_y + 0.25}]
vwire m1 $ib_end_x [expr {$filter_top - 1.0}] [tracky dac ib_cco] 0.23
via1 $ib_end_x [tracky dac ib_cco] v
touch dac ib_cco $ib_end_x

drawtracks dac
drawtracks mirror
drawtracks logic
drawtracks mini

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------
foreach net {VDD VSS charge band4 band3 band2 band1 band0 ib_cco ifine} {
    pin $net logic
}
pin en mini
foreach k {0 1 2} {
    set x [set node_x_$k]
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$gap_y + 1.0}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$gap_y + 1.2}]]um
    label n[expr {$k + 1}] c metal2
}

# tap outputs, the first one the port
foreach k {0 1 2} name {out tap2 tap3} {
    set x [set tap_out_x_$k]
    set y [set tap_out_y_$k]
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name c metal1
    if {$name eq "out"} {port make}
}

# ---------------------------------------------------------------------------
# Write
# ---------------------------------------------------------------------------
select top cell
file mkdir [file dirname $output]
gds write $output
quit -noprompt
