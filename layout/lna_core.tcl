# SIZES (um), as in build/xschem/lna_core.spice
set rf_finger 4.0       ;# M1, MRA and MRB
set unit_nf 3           ;# fingers in one unit of the matched block
set m1_units 20
set replica_units 5     ;# each of MRA and MRB
set finger 5.0          ;# M2, M3, M4, MCA and MCB
set m2_nf 27
set m3_nf 25
set m4_nf 20
set cascode_nf 9        ;# MCA and MCB
set mb_w 4.0
set mb_nf 2
set mb3_w 5.0
set mb3_nf 1
set mc_w 4.0            ;# MC1 and MC2
set mc_l 0.5
set rd2_w 4.11
set rd4_w 2.44
set rd_l 1.65
set rr_w 7.9            ;# RRA and RRB
set rr_l 1.65
set rf_l 85.3           ;# RF2 to RF4, res_high_po 1.41 um wide
set rf1_l 43.0
set rvc_l 56.85
set mx2_nf 44           ;# gate-oxide capacitor at x2, 5 um fingers
set mx2_l 0.5
set cd3_side 15.0
set cf_side 30.0        ;# CF1 and CF2
set cvc_side 80.0
set cvc_rows 3          ;# CVC is drawn as cvc_rows x cvc_rows units, above the kit's 30 um limit

# MATCHED BLOCK (um)
set finger_pitch 0.48   ;# the kit generator's, at L = 0.15
set unit_gap 0.6
set channel 1.8         ;# between the inner gate bars of the two rows
set g1_pad 3.0          ;# half the length of g1's metal 4 pad
set centre_strap 2.0    ;# metal 4 straps of s1 and x1
set rail 1.0            ;# metal 3 rails of the replica
set rail_gap 0.5
set cascode_gap 2.0     ;# from the outer rail to MCA and RRA, or MCB and RRB
set source_link 2.0     ;# metal 3 from a source rail to its resistor, sized so that R_sa = R_s1 W_M1 / W_replica

# PLACEMENT (um)
set device_gap 1.0
set bus_pitch 0.7
set passive_gap 3.0
set bus_order {g1 vss vcm vc vb ib3 g3 x2 d3 vdd}   ;# channel buses, lowest first
set output build/layout/lna_core.gds

proc um {value} { return [expr {round($value * 200) / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]]um [um [expr {min($y0, $y1)}]]um [um [expr {max($x0, $x1)}]]um [um [expr {max($y0, $y1)}]]um
    paint $layer
}

# A stack through metal 3 alone needs a larger pad for the minimum area.
proc via {layers xc yc {wx 0.4} {wy 0.4}} {
    foreach layer $layers {
        rect $layer [expr {$xc - $wx / 2}] [expr {$yc - $wy / 2}] [expr {$xc + $wx / 2}] [expr {$yc + $wy / 2}]
    }
    if {"via2" in $layers && "via3" in $layers} {
        rect m3 [expr {$xc - 0.25}] [expr {$yc - 0.25}] [expr {$xc + 0.25}] [expr {$yc + 0.25}]
    }
}

# Via 1 on a 0.23 um strip: the strip is widened around the via, whose metal 1 must
# reach 0.03 um past it on two opposite sides.
proc strip_via {x y0 y1} {
    rect m1 [expr {$x - 0.13}] [expr {$y0 - 0.05}] [expr {$x + 0.13}] [expr {$y1 + 0.05}]
    via via1 $x [expr {($y0 + $y1) / 2}] 0.26 [expr {$y1 - $y0}]
}

# Places a kit cell with its lower left corner at x y and returns its bounding box in um.
proc place {device name x y args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    move to [um $x]um [um $y]um
    box 0 0 1um 1um
    set per_um [lindex [box values] 2]
    select cell $name
    set box [lmap value [box values] { expr {$value / double($per_um)} }]
    select clear
    return $box
}

# GATE BARS
# At L = 0.15 the generator gives each finger one gate contact, at alternate ends. A poly bar
# across both ends of the fingers, with two rows of contacts under a metal 1 bar, contacts
# every finger at both ends. The cell must be flattened first, since a contact may not
# overlap one in a subcell.
proc gate_bars {x y w nf left right} {
    global finger_pitch
    set x0 [expr {$x + 0.22}]
    set x1 [expr {$x + 0.55 + $finger_pitch * ($nf - 1)}]
    foreach {edge sense} [list [expr {$y + 0.44}] -1 [expr {$y + 0.44 + $w}] 1] {
        foreach {layer near far inset} {poly 0.075 0.8 0 pc 0.19 0.36 0.08 pc 0.55 0.72 0.08 li 0.19 0.74 0 mcon 0.19 0.36 0.08 mcon 0.57 0.74 0.08} {
            rect $layer [expr {$x0 + $inset}] [expr {$edge + $sense * $near}] [expr {$x1 - $inset}] [expr {$edge + $sense * $far}]
        }
        rect m1 $left [expr {$edge + $sense * 0.16}] $right [expr {$edge + $sense * 0.77}]
    }
}

# MOS DEVICES
# An RF device gets gate bars at both ends, joined in metal 1 on both sides. Other devices
# keep the generator's alternating contacts, strapped top and bottom and joined on the left.
# Gate nets are taken from the top strap.
proc mos {name w l nf x y rf} {
    global dev
    set box [place sky130_fd_pr__nfet_01v8 $name $x $y w $w l $l nf $nf guard 0]
    lassign $box x0 y0 x1 y1
    set dev($name) [dict create x $x0 y $y0 right $x1 w $w nf $nf pitch [expr {($x1 - $x0 - 0.29) / $nf}]]
    if {$rf} {
        flatten -doinplace $name
        gate_bars $x0 $y0 $w $nf [expr {$x0 - 0.45}] [expr {$x1 + 0.39}]
        rect m1 [expr {$x0 - 0.45}] [expr {$y0 - 0.33}] [expr {$x0 - 0.22}] [expr {$y0 + $w + 1.21}]
        rect m1 [expr {$x1 + 0.16}] [expr {$y0 - 0.33}] [expr {$x1 + 0.39}] [expr {$y0 + $w + 1.21}]
    } else {
        rect m1 [expr {$x0 - 0.45}] [expr {$y0 + 0.05}] [expr {$x0 - 0.22}] [expr {$y0 + $w + 1.0}]
        rect m1 [expr {$x0 - 0.45}] [expr {$y0 + 0.05}] $x1 [expr {$y0 + 0.28}]
        rect m1 [expr {$x0 - 0.45}] [expr {$y0 + $w + 0.6}] $x1 [expr {$y0 + $w + 1.0}]
    }
    return $box
}

proc strip_x {name k} {
    global dev
    return [expr {[dict get $dev($name) x] + 0.145 + $k * [dict get $dev($name) pitch]}]
}

proc gate_y {name} {
    global dev
    return [expr {[dict get $dev($name) y] + [dict get $dev($name) w] + 0.8}]
}

# Metal 2 across a device's diffusion, with vias on every strip of one parity.
proc track {name parity y0 y1 x0 x1} {
    global dev
    rect m2 $x0 $y0 $x1 $y1
    for {set k $parity} {$k <= [dict get $dev($name) nf]} {incr k 2} {
        strip_via [strip_x $name $k] $y0 $y1
    }
}

# Source on the lower half and drain on the upper half (swapped when flipped), and room for
# stubs right of the device.
proc device {name w l nf x stubs {rf 0} {y 0} {flip 0}} {
    global dev device_gap
    lassign [mos $name $w $l $nf $x $y $rf] x0 y0 x1 y1
    set span [expr {max($x1 - $x0, 1.0 * $stubs + 0.6)}]
    set low [expr {$y0 + 0.44}]
    set mid [expr {$low + $w / 2}]
    set lower [list [expr {$low + 0.2}] [expr {$mid - 0.15}]]
    set upper [list [expr {$mid + 0.15}] [expr {$low + $w - 0.2}]]
    if {$flip} { lassign [list $upper $lower] lower upper }
    track $name 0 {*}$lower [expr {$x0 - 0.1}] [expr {$x0 + $span}]
    track $name 1 {*}$upper [expr {$x0 - 0.1}] [expr {$x0 + $span}]
    dict set dev($name) source [expr {([lindex $lower 0] + [lindex $lower 1]) / 2}]
    dict set dev($name) drain [expr {([lindex $upper 0] + [lindex $upper 1]) / 2}]
    return [expr {$x0 + $span + $device_gap}]
}

proc stub_x {name k} {
    global dev
    return [expr {[dict get $dev($name) x] + 0.6 + $k}]
}

# CHANNEL
# Every net between blocks has one metal 2 bus. Devices reach it from below in metal 3,
# passives from above in metal 4, so the two sets of stubs never cross. g1 is the lowest
# bus, with vss above it.
set rising {}

proc up {net x y} {
    global bus_y bus_x rising
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$bus_y($net) + 0.2}]
    via via2 $x $bus_y($net) 0.4 0.4
    lappend bus_x($net) $x
    lappend rising [list $x $bus_y($net)]
}

# The landing vias leave a metal 3 pad on the bus, so a stub steps right along its bus
# until no metal 3 stub from below passes there.
proc down {net x y} {
    global bus_y bus_x rising
    set land $x
    foreach pass {1 2 3 4 5 6} {
        set clear 1
        foreach stub $rising {
            lassign $stub xs top
            if {abs($xs - $land) < 0.75 && $top > $bus_y($net)} { set clear 0 }
        }
        if {$clear} break
        set land [expr {$land + 0.8}]
    }
    rect m4 [expr {$x - 0.2}] [expr {$bus_y($net) - 0.2}] [expr {$x + 0.2}] $y
    rect m4 [expr {$x - 0.2}] [expr {$bus_y($net) - 0.2}] [expr {$land + 0.2}] [expr {$bus_y($net) + 0.2}]
    via {via2 via3} $land $bus_y($net) 0.4 0.4
    lappend bus_x($net) $land
}

proc pin {name layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    box [um $x]um [um $y]um [um $x]um [um $y]um
    label $name c $layer
    port make
}

# Substrate tap strip in metal 1.
proc tap {x0 y0 x1 y1} {
    rect psd $x0 $y0 $x1 $y1
    rect psc [expr {$x0 + 0.13}] [expr {$y0 + 0.13}] [expr {$x1 - 0.13}] [expr {$y1 - 0.13}]
    rect mcon [expr {$x0 + 0.13}] [expr {$y0 + 0.13}] [expr {$x1 - 0.13}] [expr {$y1 - 0.13}]
    rect m1 $x0 $y0 $x1 $y1
}

load lna_core -force
snap internal

# MATCHED BLOCK
# Two rows of equal units either side of a channel that carries g1. MRA's units sit in the
# middle of the lower row and MRB's, mirrored, in the middle of the upper row, with M1's
# units either side of them and a dummy at each end. Each replica is centred on M1 along
# its row, and the pair is centred on M1 across the rows, so the chopped average of the two
# replicas shares M1's centroid.
if {$m1_units % 4} { error "M1 needs a multiple of four units" }
set side_units [expr {$m1_units / 4}]
set pattern [concat D [lrepeat $side_units M] [lrepeat $replica_units R] [lrepeat $side_units M] D]
set unit_width [expr {0.29 + $finger_pitch * $unit_nf}]
set unit_pitch [expr {$unit_width + $unit_gap}]
set bar_end [expr {0.59 + $finger_pitch * ($unit_nf - 1)}]
set block_x 3.0
set block_x1 [expr {$block_x + ([llength $pattern] - 1) * $unit_pitch + $unit_width}]
set centre_x [expr {($block_x + $block_x1) / 2}]
proc unit_x {k} {
    global block_x unit_pitch
    return [expr {$block_x + $k * $unit_pitch}]
}
set replica_x0 [unit_x [expr {1 + $side_units}]]
set replica_x1 [expr {[unit_x [expr {$side_units + $replica_units}]] + $unit_width}]
set m1_runs [list [unit_x 1] [expr {[unit_x $side_units] + $bar_end}] \
    [unit_x [expr {1 + $side_units + $replica_units}]] [expr {[unit_x [expr {2 * $side_units + $replica_units}]] + $bar_end}]]

# Distances from the axis of the block
set inner [expr {$channel / 2 + 0.77}]
set outer [expr {$inner + $rf_finger}]
set half [expr {$inner + $rf_finger / 2}]
set s1_band [list [expr {$inner + 0.1}] [expr {$half - 0.15}]]
set x1_band [list [expr {$half + 0.15}] [expr {$outer - 0.45}]]
set drain_rail [list [expr {$outer + 1.1}] [expr {$outer + 1.1 + $rail}]]
set source_rail [list [expr {[lindex $drain_rail 1] + $rail_gap}] [expr {[lindex $drain_rail 1] + $rail_gap + $rail}]]
set cascode_d [expr {[lindex $source_rail 1] + $cascode_gap}]
set axis [expr {-$cascode_d}]   ;# MCB and RRB stand on the line at y = 0

# A rectangle from its distances to the axis, above it (side 1) or below it (side -1).
proc band {layer side x0 x1 d0 d1} {
    global axis
    rect $layer $x0 [expr {$axis + $side * $d0}] $x1 [expr {$axis + $side * $d1}]
}

proc inset {range by} {
    return [list [expr {[lindex $range 0] + $by}] [expr {[lindex $range 1] - $by}]]
}

# UNITS
# A replica's strips carry metal 2 over their whole length and on past the outer gate bar to
# the replica's rails, and each replica unit joins its two gate bars by a metal 1 link at its
# left. M1's strips carry metal 2 only over the half where they drop onto the s1 or x1 bar,
# and M1's units have no link, since a link beside a drain strip costs gate-drain
# capacitance. M1's outer gate bars are fed instead from the ends of the block.
array set replica_name {-1 a 1 b}
foreach side {-1 1} {
    set y [expr {$side > 0 ? $axis + $inner - 0.44 : $axis - $outer - 0.44}]
    for {set k 0} {$k < [llength $pattern]} {incr k} {
        set kind [lindex $pattern $k]
        set x [unit_x $k]
        set name u$replica_name($side)$k
        place sky130_fd_pr__nfet_01v8 $name $x $y w $rf_finger l 0.15 nf $unit_nf guard 0
        flatten -doinplace $name
        set right [expr {$x + $bar_end}]
        if {$kind ne "D" && [lindex $pattern [expr {$k + 1}]] eq $kind} { set right [expr {$x + $unit_pitch - 0.4}] }
        gate_bars $x $y $rf_finger $unit_nf [expr {$x - 0.4}] $right
        if {$kind ne "M"} {
            rect m1 [expr {$x - 0.4}] [expr {$y - 0.33}] [expr {$x - 0.16}] [expr {$y + $rf_finger + 1.21}]
        }
        for {set j 0} {$j <= $unit_nf} {incr j} {
            set xs [expr {$x + 0.145 + $j * $finger_pitch}]
            set x0 [expr {$xs - 0.14}]
            set x1 [expr {$xs + 0.14}]
            set drain [expr {$j % 2}]
            if {$kind eq "R"} {
                set strip [list $inner $outer]
                set rail_band [expr {$drain ? $drain_rail : $source_rail}]
                band m2 $side $x0 $x1 $inner [lindex $rail_band 1]
                band via2 $side $x0 $x1 {*}[inset $rail_band 0.05]
            } else {
                set strip [expr {$drain ? [list [expr {$half + 0.1}] [expr {$outer - 0.4}]] : [list $inner [expr {$half - 0.1}]]}]
                band m2 $side $x0 $x1 {*}$strip
                if {$kind eq "M"} { band via2 $side $x0 $x1 {*}[inset [expr {$drain ? $x1_band : $s1_band}] 0.05] }
            }
            band m1 $side [expr {$xs - 0.13}] [expr {$xs + 0.13}] {*}$strip
            band via1 $side [expr {$xs - 0.13}] [expr {$xs + 0.13}] {*}[inset $strip 0.1]
        }
    }
}

# Dummies: everything in metal 1, tied to the tap strips at both gate bars and the channel.
# Each cover stays under 3 um wide, where the wide-metal spacing would begin.
foreach {x0 x1 tap} [list [expr {$block_x - 0.4}] [expr {$block_x + $unit_width - 0.01}] [expr {$block_x - 2.0}] \
                          [expr {$block_x1 - $unit_width - 0.4}] [expr {$block_x1 - 0.01}] [expr {$block_x1 + 1.4}]] {
    band m1 1 $x0 $x1 [expr {-$outer - 0.77}] [expr {$outer + 0.77}]
    foreach {d0 d1} [list -0.3 0.3 [expr {$outer + 0.16}] [expr {$outer + 0.77}] [expr {-$outer - 0.16}] [expr {-$outer - 0.77}]] {
        band m1 1 $tap $x0 $d0 $d1
    }
}

# CHANNEL OF THE BLOCK
# g1 joins both rows' inner bars in metal 2 and metal 3 over M1's units, and narrows over the
# replica, where a metal 1 shield on its own substrate tap lies between it and the replica's
# inner gate bars. A line to the dummies would ground the shield too but costs g1 4 fF.
set shield [expr {$channel / 2 - 0.3}]
set narrow [expr {$channel / 2 - 0.4}]
band m1 1 [expr {$replica_x0 - 0.4}] [expr {$replica_x1 - 0.1}] -$shield $shield
tap [expr {$replica_x0 - 0.3}] [expr {$axis - 0.35}] [expr {$replica_x1 - 0.2}] [expr {$axis + 0.35}]
set g1_x [expr {$block_x1 + 2.8}]
set risers [list [expr {$block_x + 0.6}] [expr {$block_x + 1.2}] \
    [expr {$block_x1 - $unit_width + 0.6}] [expr {$block_x1 - $unit_width + 1.2}]]
band m2 1 [lindex $m1_runs 0] [lindex $m1_runs 3] -$narrow $narrow
band m3 1 [lindex $risers 0] [expr {$g1_x + 0.2}] -$narrow $narrow
foreach {x0 x1} $m1_runs {
    set x0 [expr {$x0 - 0.4}]
    band m2 1 $x0 $x1 [expr {0.2 - $inner}] [expr {$inner - 0.2}]
    band m3 1 $x0 $x1 [expr {0.2 - $inner}] [expr {$inner - 0.2}]
    band via2 1 [expr {$x0 + 0.05}] [expr {$x1 - 0.05}] [expr {0.25 - $inner}] [expr {$inner - 0.25}]
    foreach side {-1 1} { band via1 $side [expr {$x0 + 0.05}] [expr {$x1 - 0.05}] [expr {$channel / 2}] [expr {$channel / 2 + 0.5}] }
}

# M1's outer gate bars: each run's bar is fed in metal 3 from over the dummy at its end, through
# a foot of metal 3 and 2 on the run's first unit. Metal 2 along the whole bar would cost g1
# 4 fF, mostly to the drain strips.
set outer_bar [list [expr {$outer + 0.16}] [expr {$outer + 0.77}]]
foreach {x0 x1} $m1_runs {riser0 riser1} $risers {
    set x0 [expr {$x0 - 0.4}]
    set foot [expr {$riser0 < $x0 ? [list $riser0 [expr {$x0 + 1.5}]] : [list [expr {$x1 - 1.5}] $riser1]}]
    band m3 1 $riser0 $riser1 [expr {-$outer - 0.77}] [expr {$outer + 0.77}]
    foreach side {-1 1} {
        band m2 $side {*}$foot {*}$outer_bar
        band m3 $side {*}$foot {*}$outer_bar
        band via2 $side {*}[inset $foot 0.03] {*}[inset $outer_bar 0.05]
        band via1 $side [expr {max($x0, [lindex $foot 0]) + 0.05}] [expr {min($x1, [lindex $foot 1]) - 0.05}] {*}$outer_bar
    }
}

# M1's s1 and x1 bars over each row, and the replica's rails beyond its outer gate bar
set bars_x0 [expr {[unit_x 1] - 0.1}]
set bars_x1 [expr {[unit_x [expr {[llength $pattern] - 2}]] + $unit_width + 0.1}]
foreach side {-1 1} {
    band m3 $side $bars_x0 $bars_x1 {*}$s1_band
    band m3 $side $bars_x0 $bars_x1 {*}$x1_band
    band m3 $side [expr {$replica_x0 - 0.1}] [expr {$replica_x1 + 0.1}] {*}$drain_rail
    band m3 $side [expr {$replica_x0 - 0.1}] [expr {$replica_x1 + 0.1}] {*}$source_rail
}

# CENTRE FEED
# g1, s1 and x1 leave from the middle of the block in metal 4, so every strap is fed from
# its centre.
set s1_x [list [expr {$centre_x - $g1_pad - 0.4 - $centre_strap}] [expr {$centre_x - $g1_pad - 0.4}]]
set x1_x [list [expr {$centre_x + $g1_pad + 0.4}] [expr {$centre_x + $g1_pad + 0.4 + $centre_strap}]]
band m4 1 [expr {$centre_x - $g1_pad - 0.01}] [expr {$centre_x + $g1_pad + 0.01}] [expr {-$narrow - 0.01}] [expr {$narrow + 0.01}]
band via3 1 [expr {$centre_x - $g1_pad}] [expr {$centre_x + $g1_pad}] -$narrow $narrow
band m4 1 {*}$s1_x [expr {0.14 - $half}] [expr {$half - 0.14}]
band m4 1 {*}$x1_x [expr {0.09 - $outer}] [expr {$outer - 0.09}]
foreach side {-1 1} {
    band via3 $side {*}[inset $s1_x 0.01] {*}$s1_band
    band via3 $side {*}[inset $x1_x 0.01] {*}$x1_band
}

# REPLICA CASCODES AND SOURCE RESISTORS
# MCB and RRB stand on the line above the block, MCA and RRA below it as their mirror image.
# Each drain rail reaches its cascode's source track in metal 4, and each source rail
# reaches its resistor's pad in metal 3.
set cascode_x $replica_x0
set resistor_x [expr {$cascode_x + 0.29 + $finger_pitch * $cascode_nf + 1.2}]
device MCB $finger 0.15 $cascode_nf $cascode_x 2 1
device MCA $finger 0.15 $cascode_nf $cascode_x 2 1 [expr {2 * $axis - $finger - 0.88}] 1
set rrb [place sky130_fd_pr__res_generic_po RRB $resistor_x 0 w $rr_w l $rr_l guard 0]
set rra [place sky130_fd_pr__res_generic_po RRA $resistor_x [expr {2 * $axis - [lindex $rrb 3]}] w $rr_w l $rr_l guard 0]
set link_x [list [expr {$cascode_x + 0.5}] [expr {$cascode_x + 3.5}]]
set source_track [list [expr {$cascode_d + 0.64}] [expr {$cascode_d + 0.5 * $finger + 0.29}]]
set pad_x [list [expr {$resistor_x + 0.3}] [expr {$resistor_x + 0.3 + $source_link}]]
set pad [list [expr {$cascode_d + 0.15}] [expr {$cascode_d + 1.95}]]
foreach side {-1 1} {
    band m4 $side {*}$link_x [lindex $drain_rail 0] [lindex $source_track 1]
    band via3 $side {*}[inset $link_x 0.01] {*}$drain_rail
    band m3 $side {*}$link_x {*}$source_track
    band via2 $side {*}[inset $link_x 0.03] {*}[inset $source_track 0.05]
    band via3 $side {*}[inset $link_x 0.01] {*}[inset $source_track 0.05]
    band m3 $side {*}$pad_x [lindex $source_rail 0] [lindex $pad 1]
    band m2 $side {*}$pad_x {*}$pad
    band via1 $side {*}[inset $pad_x 0.03] {*}[inset $pad 0.05]
    band via2 $side {*}[inset $pad_x 0.03] {*}[inset $pad 0.05]
}

# SUBSTRATE
set column_y [expr {min([dict get $dev(MCA) y], [lindex $rra 1]) - 1.0}]
tap [expr {$block_x - 2.6}] [expr {$column_y - 0.6}] [expr {$block_x - 2.0}] -1.0
tap [expr {$block_x1 + 1.4}] [expr {$column_y - 0.6}] [expr {$block_x1 + 2.0}] -1.0
tap [expr {$block_x - 2.6}] [expr {$column_y - 0.6}] [expr {$block_x1 + 2.0}] $column_y
rect m1 [expr {[lindex $rra 0] + 1.0}] $column_y [expr {[lindex $rra 2] - 1.0}] [expr {[lindex $rra 1] + 1.0}]

# A small poly resistor placed just right of the device before it; returns its box and the next x.
proc line_resistor {name w l x} {
    global device_gap
    set box [place sky130_fd_pr__res_generic_po $name [expr {$x + 0.3}] 0 w $w l $l guard 0]
    return [list $box [expr {[lindex $box 2] + $device_gap + 0.5}]]
}

# OTHER DEVICES
set line_x [expr {$g1_x + 2.0}]
set x $line_x
set x [device MB $mb_w 0.15 $mb_nf $x 2]
set x [device MB3 $mb3_w 0.15 $mb3_nf $x 2]
set x [device MC1 $mc_w $mc_l 1 $x 2]
set x [device MC2 $mc_w $mc_l 1 $x 2]
set x [device M2 $finger 0.15 $m2_nf $x 2 1]
lassign [line_resistor RD2 $rd2_w $rd_l $x] rd2 x
set x [device M3 $finger 0.15 $m3_nf $x 2 1]
set x [device M4 $finger 0.15 $m4_nf $x 2 1]
lassign [line_resistor RD4 $rd4_w $rd_l $x] rd4 x
set line_x1 [expr {[device MX2 $finger $mx2_l $mx2_nf $x 3] - $device_gap}]

# The CG gates run straight from the top bar into the resistor's top pad, in metal 1.
foreach {name box} [list M2 $rd2 M4 $rd4] {
    set y [dict get $dev($name) y]
    rect m1 [expr {[dict get $dev($name) right] + 0.16}] [expr {$y + 4.0}] [expr {[lindex $box 0] + 1.0}] [expr {$y + $finger + 1.21}]
}
tap [expr {$block_x - 2.6}] -1.6 [expr {$line_x1 + 0.5}] -1.0

# CHANNEL POSITIONS
set line_top [expr {max([lindex $rrb 3], [lindex $rd2 3], $finger + 1.3)}]
set channel_y [expr {$line_top + 1.5}]
set index 0
foreach net $bus_order {
    set bus_y($net) [expr {$channel_y + $bus_pitch * $index}]
    set bus_x($net) {}
    incr index
}
set passive_y [expr {$channel_y + $bus_pitch * [llength $bus_order] + 1.5}]

# DEVICE STUBS
up g1 $g1_x $axis

# A stub on a source or drain track, or on the gate strap (both for a diode).
proc from_source {net name k} {
    global dev
    set x [stub_x $name $k]
    via via2 $x [dict get $dev($name) source] 0.4 0.4
    up $net $x [dict get $dev($name) source]
}
proc from_drain {net name k {diode 0}} {
    global dev
    set x [stub_x $name $k]
    via via2 $x [dict get $dev($name) drain] 0.4 0.4
    if {$diode} { via {via1 via2} $x [gate_y $name] }
    up $net $x [dict get $dev($name) drain]
}
proc from_gate {net name k} {
    set x [stub_x $name $k]
    via {via1 via2} $x [gate_y $name]
    up $net $x [gate_y $name]
}

from_gate vc MCB 1
from_drain vb MB 0 1
from_source vss MB 1
from_drain ib3 MB3 0 1
from_source vss MB3 1
from_drain vc MC1 0 1
from_source vcm MC1 1
from_drain vcm MC2 0 1
from_source vss MC2 1
from_drain x2 M3 0
from_gate g3 M3 1
from_drain d3 M4 0
from_source x2 MX2 0
from_drain x2 MX2 1
from_gate vdd MX2 2

# MCA's gate: its outer bar runs left to a riser beside the block
set riser_x [expr {$block_x - 1.2}]
set mca_bar [expr {[dict get $dev(MCA) y] - 0.025}]
rect m1 [expr {$riser_x - 0.2}] [expr {$mca_bar - 0.305}] [expr {$cascode_x - 0.22}] [expr {$mca_bar + 0.305}]
via {via1 via2} $riser_x $mca_bar
up vc $riser_x $mca_bar

# Resistor pads: bottom at 0.05 to 2.1, top at the cell's top less 2.1 to 0.05.
proc pad_y {box end} {
    lassign $box x0 y0 x1 y1
    return [expr {$end eq "bottom" ? $y0 + 1.07 : $y1 - 1.07}]
}
foreach {net box} [list vss $rrb] {
    set x [expr {[lindex $box 0] + 0.6}]
    via {via1 via2} $x [pad_y $box top]
    up $net $x [pad_y $box top]
}
set x [expr {$line_x - 1.0}]
via {via1 via2} $x -1.3
up vss $x -1.3

# PASSIVES
set x 0
set cvc [place sky130_fd_pr__cap_mim_m3_1 CVC $x $passive_y w [expr {$cvc_side / $cvc_rows}] l [expr {$cvc_side / $cvc_rows}] nx $cvc_rows ny $cvc_rows]
set x [expr {[lindex $cvc 2] + $passive_gap}]
foreach name {RF2 RF1 RF3 RF4 RVC} {
    set length [expr {$name eq "RVC" ? $rvc_l : $name eq "RF1" ? $rf1_l : $rf_l}]
    # RF1's top pad is kept level with RF2's, where the filter node joins them
    set y [expr {$name eq "RF1" ? $passive_y + $rf_l - $rf1_l : $passive_y}]
    set res($name) [place sky130_fd_pr__res_high_po_1p41 $name $x $y l $length guard 0]
    set x [expr {[lindex $res($name) 2] + 2.5}]
}
set x [expr {$x + $passive_gap}]
foreach name {CF2 CF1} {
    set cap($name) [place sky130_fd_pr__cap_mim_m3_1 $name $x $passive_y w $cf_side l $cf_side]
    set x [expr {[lindex $cap($name) 2] + $passive_gap}]
}
set cap(CD3) [place sky130_fd_pr__cap_mim_m3_1 CD3 $x $passive_y w $cd3_side l $cd3_side]

# Resistor ends into the channel
foreach {name net} {RF2 g1 RF1 vb RF3 ib3 RF4 g3 RVC vc} {
    set x [expr {([lindex $res($name) 0] + [lindex $res($name) 2]) / 2}]
    via {via1 via2 via3} $x [pad_y $res($name) bottom]
    down $net $x [pad_y $res($name) bottom]
}

# Single MIMs: the top plate leaves downward from its middle, the bottom plate by the kit's
# metal 4 strap on the right.
foreach {name net} {CF1 {} CF2 {} CD3 d3} {
    lassign $cap($name) x0 y0 x1 y1
    down vss [expr {$x1 - 0.26}] [expr {$y0 + 0.3}]
    if {$net ne ""} { down $net [expr {($x0 + $x1) / 2}] [expr {$y0 + 0.6}] }
}

# CVC array: the columns' top plates are joined above it, the bottom plates along its foot.
lassign $cvc x0 y0 x1 y1
set unit [expr {$cvc_side / $cvc_rows}]
set column [expr {($x1 - $x0 + 1.2) / $cvc_rows}]
for {set k 0} {$k < $cvc_rows} {incr k} {
    set xc [expr {$x0 + $k * $column + ($unit + 0.4) / 2}]
    rect m4 [expr {$xc - 0.26}] [expr {$y1 - 0.6}] [expr {$xc + 0.26}] [expr {$y1 + 0.9}]
}
rect m4 [expr {$x0 + ($unit + 0.4) / 2 - 0.26}] [expr {$y1 + 0.4}] [expr {$x0 + ($cvc_rows - 1) * $column + ($unit + 0.4) / 2 + 0.26}] [expr {$y1 + 0.9}]
rect m3 $x0 $y0 $x1 [expr {$y0 + 1.0}]
down vc [expr {$x0 + ($unit + 0.4) / 2}] [expr {$y0 + 0.3}]
down vss [expr {$x1 - 0.26}] [expr {$y0 + 0.3}]

# Supply: from RVC's top pad, right of the resistor, down to its bus
set x [expr {[lindex $res(RVC) 2] + 1.2}]
set y [pad_y $res(RVC) top]
set xc [expr {([lindex $res(RVC) 0] + [lindex $res(RVC) 2]) / 2}]
via {via1 via2 via3} $xc $y
rect m4 [expr {$xc - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
down vdd $x $y

# Filter nodes: the two resistors' top pads and their MIM's top plate
set join_y [expr {[lindex $res(RF1) 3] + 1.5}]
foreach {first second capacitor} {RF3 RF4 CF2 RF2 RF1 CF1} {
    set xa [expr {([lindex $res($first) 0] + [lindex $res($first) 2]) / 2}]
    set xb [expr {([lindex $res($second) 0] + [lindex $res($second) 2]) / 2}]
    set y [pad_y $res($first) top]
    rect m1 [expr {$xa - 0.3}] [expr {$y - 0.5}] [expr {$xb + 0.3}] [expr {$y + 0.5}]
    via {via1 via2 via3} $xa $y
    lassign $cap($capacitor) x0 y0 x1 y1
    set xc [expr {($x0 + $x1) / 2}]
    rect m4 [expr {$xa - 0.2}] [expr {$y - 0.2}] [expr {$xa + 0.2}] [expr {$join_y + 0.2}]
    rect m4 [expr {$xa - 0.2}] [expr {$join_y - 0.2}] [expr {$xc + 0.2}] [expr {$join_y + 0.2}]
    rect m4 [expr {$xc - 0.2}] [expr {$y1 - 1.0}] [expr {$xc + 0.2}] [expr {$join_y + 0.2}]
    set join_y [expr {$join_y + 1.0}]
}

# BUSES
foreach net $bus_order {
    if {[llength $bus_x($net)] < 2} { error "bus $net has fewer than two stubs" }
    set xs [lsort -real $bus_x($net)]
    rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$bus_y($net) - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$bus_y($net) + 0.2}]
}

# PORTS
pin g1 m4 $centre_x $axis
pin s1 m4 [expr {[lindex $s1_x 0] + $centre_strap / 2}] $axis
pin x1 m4 [expr {[lindex $x1_x 0] + $centre_strap / 2}] $axis
pin vbp m1 $centre_x [expr {$axis - $outer - 0.465}]
pin vbm m1 $centre_x [expr {$axis + $outer + 0.465}]
foreach {name device end} {ra MCA drain rb MCB drain s2 M2 source d1 M2 drain s3 M3 source s4 M4 source} {
    pin $name m2 [expr {[dict get $dev($device) x] + 0.3}] [dict get $dev($device) $end]
}
pin g3 m1 [expr {([dict get $dev(M3) x] + [dict get $dev(M3) right]) / 2}] [gate_y M3]
foreach {name device} {x2 M3 d3 M4} {
    pin $name m2 [expr {[dict get $dev($device) x] + 0.3}] [dict get $dev($device) drain]
}
foreach net {vb ib3 vc vss} {
    pin $net m2 [expr {[lindex [lsort -real $bus_x($net)] 0]}] $bus_y($net)
}
pin g2c m1 [expr {[lindex $rd2 0] + 0.6}] [pad_y $rd2 bottom]
pin g4c m1 [expr {[lindex $rd4 0] + 0.6}] [pad_y $rd4 bottom]
pin vdd m1 [expr {([lindex $res(RVC) 0] + [lindex $res(RVC) 2]) / 2}] [pad_y $res(RVC) top]

select top cell
file mkdir [file dirname $output]
gds write $output
quit -noprompt
