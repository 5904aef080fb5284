# SIZES (um), as in build/xschem/lna_core.spice
set finger 5.0      ;# finger width of the RF devices and the replica
set m1_nf 48
set replica_nf 12   ;# each of MRA and MRB
set unit_nf 2       ;# fingers in one unit of the matched row
set m2_nf 27
set m3_nf 25
set m4_nf 20
set cascode_nf 9    ;# MCA and MCB
set mb_w 4.0
set mb_nf 2
set mb3_w 5.0
set mb3_nf 1
set mc_w 4.0        ;# MC1 and MC2
set mc_l 0.5
set rd2_w 3.3
set rd4_w 2.04
set rd_l 1.65
set rr_w 7.9        ;# RRA and RRB
set rr_l 1.65
set rf_l 85.3       ;# RF1 to RF4, res_high_po 1.41 um wide
set rvc_l 56.85
set mx2_nf 44       ;# gate-oxide capacitor at x2, 5 um fingers
set mx2_l 0.5
set cd3_side 15.0
set cf_side 30.0    ;# CF1 and CF2
set cvc_side 80.0
set cvc_rows 3      ;# CVC is drawn as cvc_rows x cvc_rows units, above the kit's 30 um limit

# PLACEMENT (um)
set device_gap 1.0
set unit_gap 0.7
set bus_pitch 0.7
set passive_gap 3.0
set output build/layout/lna_core.gds

proc um {value} { return [expr {round($value * 200) / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    box [um $x0]um [um $y0]um [um $x1]um [um $y1]um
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

# MOS DEVICES
# Gate contacts alternate between the top and the bottom of the fingers, so both rows are
# strapped in metal 1 and joined on the left. Gate nets are taken from the top strap.
proc mos {name w l nf x y} {
    global dev
    set box [place sky130_fd_pr__nfet_01v8 $name $x $y w $w l $l nf $nf guard 0]
    lassign $box x0 y0 x1 y1
    set dev($name) [dict create x $x0 y $y0 right $x1 w $w nf $nf pitch [expr {($x1 - $x0 - 0.29) / $nf}]]
    rect m1 [expr {$x0 - 0.45}] [expr {$y0 + 0.05}] [expr {$x0 - 0.22}] [expr {$y0 + $w + 1.0}]
    rect m1 [expr {$x0 - 0.45}] [expr {$y0 + 0.05}] $x1 [expr {$y0 + 0.28}]
    rect m1 [expr {$x0 - 0.45}] [expr {$y0 + $w + 0.6}] $x1 [expr {$y0 + $w + 1.0}]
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

# Source on the lower half, drain on the upper half, and room for stubs right of the device.
proc device {name w l nf x stubs} {
    global dev device_gap
    lassign [mos $name $w $l $nf $x 0] x0 y0 x1 y1
    set span [expr {max($x1 - $x0, 1.0 * $stubs + 0.6)}]
    set low [expr {$y0 + 0.44}]
    set mid [expr {$low + $w / 2}]
    track $name 0 [expr {$low + 0.2}] [expr {$mid - 0.15}] [expr {$x0 - 0.1}] [expr {$x0 + $span}]
    track $name 1 [expr {$mid + 0.15}] [expr {$low + $w - 0.2}] [expr {$x0 - 0.1}] [expr {$x0 + $span}]
    dict set dev($name) source [expr {$low + $w / 4}]
    dict set dev($name) drain [expr {$mid + $w / 4}]
    return [expr {$x0 + $span + $device_gap}]
}

proc stub_x {name k} {
    global dev
    return [expr {[dict get $dev($name) x] + 0.6 + $k}]
}

# CHANNEL
# Every net between blocks has one metal 2 bus. Devices reach it from below in metal 3,
# passives from above in metal 4, so the two sets of stubs never cross.
set rising {}
set bus_order {xa xb sa sb vcm g2 g4 g1 vc vb ib3 vss g3 x2 d3 vdd}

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

# MATCHED ROW
# M1 and the replicas share one row of equal units. Each half holds half of every device
# and the right half mirrors the left, so M1, MRA and MRB share one centroid.
set m1_units [expr {$m1_nf / $unit_nf}]
set replica_units [expr {$replica_nf / $unit_nf}]
if {$m1_units % 2 || $replica_units % 2 || $m1_units * $unit_nf != $m1_nf || $replica_units * $unit_nf != $replica_nf} {
    error "the matched row needs an even number of units of every device"
}
set half [expr {($m1_units + 2 * $replica_units) / 2}]
set left [lrepeat $half M]
for {set k 0} {$k < $replica_units} {incr k} {
    lset left [expr {int(($k + 0.5) * $half / $replica_units)}] [expr {$k % 2 ? "B" : "A"}]
}
set pattern [concat D $left [lreverse $left] D]

# Tracks over the row, bottom to top. M1's drain sits low, away from the gate tracks, because
# drain-gate coupling there cost more ripple and noise than drain-source coupling saves.
set row_pitch [expr {$finger / 6.0}]
array set row_order {s1 0 x1 1 sa 2 xa 3 sb 4 xb 5}
proc row_track {net} {
    global row_pitch row_order
    set k $row_order($net)
    return [list [expr {0.44 + $k * $row_pitch + 0.1}] [expr {0.44 + ($k + 1) * $row_pitch - 0.1}]]
}
array set row_nets {M {s1 x1} A {sa xa} B {sb xb}}
array set row_gate {M 0 A 1 B 2}

set x 0.6
set index 0
foreach unit $pattern {
    set name u[incr index]$unit
    lassign [mos $name $finger 0.15 $unit_nf $x 0] x0 y0 x1 y1
    if {$unit eq "D"} {
        rect m1 [expr {$x0 - 0.45}] -1.3 $x1 [expr {$finger + 1.0}]
    } else {
        for {set k 0} {$k <= $unit_nf} {incr k} {
            lassign [row_track [lindex $row_nets($unit) [expr {$k % 2}]]] t0 t1
            strip_via [strip_x $name $k] $t0 $t1
        }
        set gate [expr {$finger + 1.4 + 0.8 * $row_gate($unit)}]
        set xc [expr {($x0 + $x1) / 2}]
        rect m1 [expr {$xc - 0.2}] [expr {$finger + 0.8}] [expr {$xc + 0.2}] [expr {$gate + 0.5}]
        via via1 $xc [expr {$gate + 0.25}]
    }
    set x [expr {$x1 + $unit_gap + 0.45}]
}
set row_x0 [dict get $dev(u2[lindex $pattern 1]) x]
set row_x1 [expr {$x - $unit_gap - 0.45}]
foreach net [array names row_order] {
    lassign [row_track $net] t0 t1
    rect m2 [expr {$row_x0 - 0.3}] $t0 [expr {$row_x1 + 0.3}] $t1
}
foreach k {0 1 2} {
    set gate [expr {$finger + 1.4 + 0.8 * $k}]
    rect m2 [expr {$row_x0 - 0.3}] $gate [expr {$row_x1 + 0.3}] [expr {$gate + 0.5}]
}
set row_top [expr {$finger + 1.4 + 0.8 * 2 + 0.5}]

# A small poly resistor placed just right of the device before it; returns its box and the next x.
proc line_resistor {name w l x} {
    global device_gap
    set box [place sky130_fd_pr__res_generic_po $name [expr {$x + 0.3}] 0 w $w l $l guard 0]
    return [list $box [expr {[lindex $box 2] + $device_gap + 0.5}]]
}

# OTHER DEVICES
set x [expr {$row_x1 + 2.0}]
set mca_x $x
set x [device MCA $finger 0.15 $cascode_nf $x 2]
lassign [line_resistor RRA $rr_w $rr_l $x] rra x
set x [device MCB $finger 0.15 $cascode_nf $x 2]
lassign [line_resistor RRB $rr_w $rr_l $x] rrb x
set x [device MB $mb_w 0.15 $mb_nf $x 2]
set x [device MB3 $mb3_w 0.15 $mb3_nf $x 2]
set x [device MC1 $mc_w $mc_l 1 $x 2]
set x [device MC2 $mc_w $mc_l 1 $x 2]
set x [device M2 $finger 0.15 $m2_nf $x 2]
lassign [line_resistor RD2 $rd2_w $rd_l $x] rd2 x
set x [device M3 $finger 0.15 $m3_nf $x 2]
set x [device M4 $finger 0.15 $m4_nf $x 2]
lassign [line_resistor RD4 $rd4_w $rd_l $x] rd4 x
set line_x1 [expr {[device MX2 $finger $mx2_l $mx2_nf $x 3] - $device_gap}]

# SUBSTRATE
tap 0 -1.6 [expr {$line_x1 + 0.5}] -1.0

# CHANNEL POSITIONS
set line_top [expr {max($row_top, [lindex $rra 3], $finger + 1.0)}]
set channel_y [expr {$line_top + 1.5}]
set index 0
foreach net $bus_order {
    set bus_y($net) [expr {$channel_y + $bus_pitch * $index}]
    set bus_x($net) {}
    incr index
}
set passive_y [expr {$channel_y + $bus_pitch * [llength $bus_order] + 1.5}]

# DEVICE STUBS
foreach {net offset} {xa 0.5 xb 1.5 sa 2.5 sb 3.5} {
    lassign [row_track $net] t0 t1
    via via2 [expr {$row_x1 - $offset}] [expr {($t0 + $t1) / 2}] 0.4 0.4
    up $net [expr {$row_x1 - $offset}] [expr {($t0 + $t1) / 2}]
}
set g1_y [expr {$finger + 1.65}]
via via2 [expr {$row_x1 - 4.5}] $g1_y 0.4 0.4
up g1 [expr {$row_x1 - 4.5}] $g1_y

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

from_source xa MCA 0
from_gate vc MCA 1
from_source xb MCB 0
from_gate vc MCB 1
from_drain vb MB 0 1
from_source vss MB 1
from_drain ib3 MB3 0 1
from_source vss MB3 1
from_drain vc MC1 0 1
from_source vcm MC1 1
from_drain vcm MC2 0 1
from_source vss MC2 1
from_gate g2 M2 0
from_drain x2 M3 0
from_gate g3 M3 1
from_drain d3 M4 0
from_gate g4 M4 1
from_source x2 MX2 0
from_drain x2 MX2 1
from_gate vdd MX2 2

# Resistor pads: bottom at 0.05 to 2.1, top at the cell's top less 2.1 to 0.05.
proc pad_y {box end} {
    lassign $box x0 y0 x1 y1
    return [expr {$end eq "bottom" ? $y0 + 1.07 : $y1 - 1.07}]
}
foreach {net box} [list sa $rra sb $rrb g2 $rd2 g4 $rd4] {
    set x [expr {[lindex $box 0] + 0.6}]
    via {via1 via2} $x [pad_y $box top]
    up $net $x [pad_y $box top]
}
foreach box [list $rra $rrb] {
    rect m1 [expr {[lindex $box 0] + 1.0}] -1.3 [expr {[lindex $box 2] - 1.0}] 1.0
}
set x [expr {$mca_x - 1.0}]
via {via1 via2} $x -1.3
up vss $x -1.3

# PASSIVES
set x 0
set cvc [place sky130_fd_pr__cap_mim_m3_1 CVC $x $passive_y w [expr {$cvc_side / $cvc_rows}] l [expr {$cvc_side / $cvc_rows}] nx $cvc_rows ny $cvc_rows]
set x [expr {[lindex $cvc 2] + $passive_gap}]
foreach name {RF2 RF1 RF3 RF4 RVC} {
    set length [expr {$name eq "RVC" ? $rvc_l : $rf_l}]
    set res($name) [place sky130_fd_pr__res_high_po_1p41 $name $x $passive_y l $length guard 0]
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
foreach name {s1 x1} {
    lassign [row_track $name] t0 t1
    pin $name m2 [expr {$row_x0 + 1.0}] [expr {($t0 + $t1) / 2}]
}
foreach {name k} {g1 0 vbp 1 vbm 2} {
    pin $name m2 [expr {$row_x0 + 1.0}] [expr {$finger + 1.65 + 0.8 * $k}]
}
foreach {name device end} {ra MCA drain rb MCB drain s2 M2 source d1 M2 drain s3 M3 source s4 M4 source} {
    pin $name m2 [expr {[dict get $dev($device) x] + 0.3}] [dict get $dev($device) $end]
}
foreach net {g3 x2 d3 vb ib3 vc vss} {
    pin $net m2 [expr {[lindex [lsort -real $bus_x($net)] 0]}] $bus_y($net)
}
pin g2c m1 [expr {[lindex $rd2 0] + 0.6}] [pad_y $rd2 bottom]
pin g4c m1 [expr {[lindex $rd4 0] + 0.6}] [pad_y $rd4 bottom]
pin vdd m1 [expr {([lindex $res(RVC) 0] + [lindex $res(RVC) 2]) / 2}] [pad_y $res(RVC) top]

select top cell
file mkdir [file dirname $output]
gds write $output
quit -noprompt
