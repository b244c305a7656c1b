# Mitpix core layout

# Input device of the charge amplifier
set input_width 150
set input_length 0.7
set input_fingers 30

set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build layout]
file mkdir $build
cd $build
drc off
crashbackups stop

# Start from empty cells, because load would add to the last run's views,
# and leave no GDS behind from an earlier run
foreach stale [glob -nocomplain *.mag core.gds] {
    file delete $stale
}

# Painting on the 5 nm grid

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    set left [grid [expr {min($x1, $x2)}]]
    set right [grid [expr {max($x1, $x2)}]]
    set bottom [grid [expr {min($y1, $y2)}]]
    set top [grid [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Orthogonal path through x y pairs, square at every corner
proc path {layer width args} {
    set half [expr {$width / 2.0}]
    for {set index 0} {$index + 3 < [llength $args]} {incr index 2} {
        lassign [lrange $args $index [expr {$index + 3}]] x1 y1 x2 y2
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Vias with their metal landings

proc via1 {x y} {
    square m1 $x $y 0.32
    square m2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square m2 $x $y 0.37
    square m3 $x $y 0.33
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square m3 $x $y 0.38
    square m4 $x $y 0.33
    square via3 $x $y 0.32
}

proc via12 {x y} {
    via1 $x $y
    via2 $x $y
}

# Metal2 to metal4, with enough metal3 for its minimum area
proc via23 {x y} {
    via2 $x $y
    via3 $x $y
    square m3 $x $y 0.5
}

# Label a port on metal
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Draw one kit device, centred on the origin of a cell of its own
proc device {cell type args} {
    load $cell
    set params [sky130::${type}_defaults]
    foreach {key value} $args {
        dict set params $key $value
    }
    box values 0 0 0 0
    sky130::${type}_draw $params
    save $cell
    puts "layout: drew $cell ($type $args)"
}

# Place a cell with its origin at x, y
proc place {cell instance x y {orientation ""}} {
    box values 0 0 0 0
    if {$orientation eq ""} {
        getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    } else {
        getcell $cell $orientation child 0 0 parent [grid $x]um [grid $y]um
    }
    identify $instance
}

# Place a unit array: a row of identical units for each name, y, orientation
proc place_array {unit columns pitch rows} {
    foreach {name y orientation} $rows {
        for {set column 0} {$column < $columns} {incr column} {
            place $unit ${name}$column [expr {$column * $pitch}] $y $orientation
        }
    }
}

# Rectangles of one layer in a saved cell, in um
proc cell_rects {cell layer} {
    set file [open $cell.mag]
    set text [read $file]
    close $file
    set rects {}
    set inside 0
    foreach line [split $text \n] {
        if {[string match "<< * >>" $line]} {
            set inside [expr {[lindex $line 1] eq $layer}]
        } elseif {$inside && [lindex $line 0] eq "rect"} {
            lappend rects [lmap value [lrange $line 1 4] {expr {$value * 0.005}}]
        }
    }
    return $rects
}

# Bounds of a list of rectangles: left, bottom, right, top
proc bounds {rects} {
    set left 1e9
    set bottom 1e9
    set right -1e9
    set top -1e9
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set left [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right [expr {max($right, $x2)}]
        set top [expr {max($top, $y2)}]
    }
    return [list $left $bottom $right $top]
}

# Via1 landings that fit a contact stripe (narrow across) and a gate
# contact (raised, so that metal1 keeps its distance to the stripes)
proc via1_stripe {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.26
}

proc via1_gate {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    square via1 $x $y 0.26
}

# Tap ring of p+ diffusion with metal1 on every side, centre lines given
proc tap_ring {x1 y1 x2 y2} {
    set half 0.085
    foreach {a b c d horizontal} [list $x1 $y1 $x2 $y1 1  $x1 $y2 $x2 $y2 1 \
                                      $x1 $y1 $x1 $y2 0  $x2 $y1 $x2 $y2 0] {
        rect psd [expr {$a - $half}] [expr {$b - $half}] [expr {$c + $half}] [expr {$d + $half}]
        rect li [expr {$a - $half}] [expr {$b - $half}] [expr {$c + $half}] [expr {$d + $half}]
        rect m1 [expr {$a - 0.115}] [expr {$b - 0.115}] [expr {$c + 0.115}] [expr {$d + 0.115}]
        if {$horizontal} {
            rect psc [expr {$a + 0.3}] [expr {$b - $half}] [expr {$c - 0.3}] [expr {$d + $half}]
            rect mcon [expr {$a + 0.3}] [expr {$b - $half}] [expr {$c - 0.3}] [expr {$d + $half}]
        } else {
            rect psc [expr {$a - $half}] [expr {$b + 0.3}] [expr {$c + $half}] [expr {$d - 0.3}]
            rect mcon [expr {$a - $half}] [expr {$b + 0.3}] [expr {$c + $half}] [expr {$d - 0.3}]
        }
    }
}

# First shaper stage

# Draw the shaper devices
device sh1_sink sky130_fd_pr__nfet_01v8 w 4 l 2 nf 7 doverlap 0 viagt 100 viagb 100
device sh1_pair sky130_fd_pr__nfet_01v8 w 5 l 2 nf 8 viagt 100 viagb 100
device sh1_mirror sky130_fd_pr__pfet_01v8_lvt w 2.5 l 4 nf 4 viagt 100 viagb 100
device sh1_output sky130_fd_pr__pfet_01v8_lvt w 2 l 1 viagt 100 viagb 100
device sh1_rz sky130_fd_pr__res_high_po_0p35 l 50 viagt 100 viagb 100
device sh1_rs sky130_fd_pr__res_high_po_0p35 l 233 nx 10 viagt 100 viagb 100
device sh1_cc sky130_fd_pr__cap_mim_m3_1 w 10 l 10
device sh1_cs sky130_fd_pr__cap_mim_m3_1 w 10.2 l 10.2

load shaper1
set shaper_width 242.5
set shaper_height 36.8

# Amplifier rows, right end of the stage
set amp_x 222.0
set sink_y 15.6
set pair_y 24.0
set mirror_x 221.0
set mirror_y 31.0
set output_x 234.5

# Metal3 columns beside the rows. The OUT column stands 2.5 um from the SUM
# column, since their coupling adds to Cs.
set vss_column 208.2
set n1_column 209.0
set diode_column 209.8
set tail_column 210.6
set out_column 237.0
set out_contact 238.4
set sum_column 239.5

# Place the shaper devices, Rs along the whole bottom edge
set rs_x 121.5
set rs_y 6.4
set cc_x 187.0
set cs_x 201.0
set cap_y 18.5
set rz_x 178.0
set rz_y 33.5
place sh1_rs xrs $rs_x $rs_y 90
place sh1_sink xsink $amp_x $sink_y
place sh1_pair xpair $amp_x $pair_y
place sh1_mirror xmirror $mirror_x $mirror_y
place sh1_output xm6 $output_x $mirror_y
place sh1_cc xcc $cc_x $cap_y
place sh1_cs xcs $cs_x $cap_y
place sh1_rz xrz $rz_x $rz_y 90

# Draw the supply rails
hwire m2 0.6 0 $shaper_width 1.2
hwire m2 36.2 205.0 $shaper_width 1.2

# Join the ten Rs segments into one serpentine, both ends on the right
proc rs_strip {index} {
    global rs_y
    return [expr {$rs_y - 3.735 + 0.83 * ($index - 1)}]
}
for {set index 1} {$index < 10} {incr index} {
    set lower [expr {[rs_strip $index] - 0.125}]
    set upper [expr {[rs_strip [expr {$index + 1}]] + 0.125}]
    if {$index % 2} {
        rect m1 [expr {$rs_x - 118.55}] $lower [expr {$rs_x - 117.3}] $upper
    } else {
        rect m1 [expr {$rs_x + 117.3}] $lower [expr {$rs_x + 118.55}] $upper
    }
}

# Tie the Rs guard ring to VSS at both ends
foreach side {-1 1} {
    set x [expr {$rs_x + $side * 119.145}]
    via1 $x $rs_y
    vwire m2 $x 0 $rs_y 0.32
}

# Sink row: MT1, MS1, MT2, MB, MT3, MS2, MS3 on four rails
set sink_roles {TAIL OUT TAIL ISH1 TAIL OUT OUT}
foreach {net offset} {VSS 1.45 TAIL 0.6 OUT -0.25 ISH1 -1.1} {
    set rail($net) [expr {$sink_y + $offset}]
}
hwire m2 $rail(VSS) [expr {$amp_x - 9.9}] [expr {$amp_x + 9.9}] 0.4
hwire m2 $rail(TAIL) $tail_column [expr {$amp_x + 9.9}] 0.4
hwire m2 $rail(OUT) [expr {$amp_x - 9.9}] $out_column 0.4
hwire m2 $rail(ISH1) [expr {$amp_x - 9.9}] $shaper_width 0.4
for {set unit 0} {$unit < 7} {incr unit} {
    set center [expr {$amp_x + ($unit - 3) * 2.86}]
    set side [expr {$unit % 2 ? 1 : -1}]
    via1 [expr {$center + $side * 1.145}] $rail([lindex $sink_roles $unit])
    via1 [expr {$center - $side * 1.145}] $rail(VSS)
}

# Strap the sink gates, with MB's drain as the diode
hwire m1 [expr {$sink_y + 2.275}] [expr {$amp_x - 3 * 2.86 - 0.98}] [expr {$amp_x + 3 * 2.86 + 0.98}] 0.23
rect m1 [expr {$amp_x + 1.03}] [expr {$sink_y + 1.9}] [expr {$amp_x + 1.26}] [expr {$sink_y + 2.2}]

# Tie the sink ring to its VSS rail, the pair's ring and the VSS column
foreach x [list [expr {$amp_x - 7.0}] [expr {$amp_x + 7.0}]] {
    via1 $x [expr {$sink_y + 2.785}]
    vwire m2 $x $rail(VSS) [expr {$sink_y + 2.785}] 0.32
}
foreach x [list [expr {$amp_x - 9.45}] [expr {$amp_x + 9.45}]] {
    vwire m1 $x [expr {$sink_y + 2.785}] [expr {$pair_y - 3.285}] 0.3
}
via12 $vss_column [expr {$sink_y - 2.785}]
hwire m1 [expr {$sink_y - 2.785}] $vss_column [expr {$amp_x - 10.0}] 0.23
vwire m3 $vss_column 0.6 [expr {$sink_y - 2.785}] 0.4
via2 $vss_column 0.6

# Input pair: fingers ABBAABBA, A is XM1 (gate SUM), B is XM2 (gate VBL)
set pair_pitch 2.29
foreach {net offset} {DIODE 1.6 TAIL 0.5 N1 -0.6} {
    set rail($net) [expr {$pair_y + $offset}]
}
hwire m2 $rail(DIODE) $diode_column [expr {$amp_x + 9.3}] 0.4
hwire m2 $rail(TAIL) $tail_column [expr {$amp_x + 9.3}] 0.4
hwire m2 $rail(N1) $n1_column [expr {$amp_x + 9.3}] 0.4
set pair_contacts {DIODE TAIL N1 TAIL DIODE TAIL N1 TAIL DIODE}
for {set contact 0} {$contact <= 8} {incr contact} {
    via1 [expr {$amp_x + ($contact - 4) * $pair_pitch}] $rail([lindex $pair_contacts $contact])
}

# Strap the A gates on top to SUM and the B gates below to VBL
set sum_strap [expr {$pair_y + 2.775}]
set vbl_strap [expr {$pair_y - 2.775}]
hwire m2 $sum_strap [expr {$amp_x - 8.2}] $sum_column 0.38
hwire m2 $vbl_strap [expr {$amp_x - 6.0}] $shaper_width 0.38
foreach finger {0 3 4 7} {
    via1 [expr {$amp_x + ($finger - 3.5) * $pair_pitch}] $sum_strap
}
foreach finger {1 2 5 6} {
    via1 [expr {$amp_x + ($finger - 3.5) * $pair_pitch}] $vbl_strap
}

# Mirror: fingers ABBA, A is the diode XM3, B is XM4
set mirror_pitch 4.29
foreach {net offset} {VDD 0.8 DIODE 0.0 N1 -0.8} {
    set mrail($net) [expr {$mirror_y + $offset}]
}
hwire m2 $mrail(VDD) [expr {$mirror_x - 8.8}] [expr {$mirror_x + 8.8}] 0.4
hwire m2 $mrail(DIODE) $diode_column [expr {$mirror_x + 8.8}] 0.4
hwire m2 $mrail(N1) $n1_column [expr {$output_x + 0.16}] 0.4
set mirror_contacts {DIODE VDD N1 VDD DIODE}
for {set contact 0} {$contact <= 4} {incr contact} {
    via1 [expr {$mirror_x + ($contact - 2) * $mirror_pitch}] $mrail([lindex $mirror_contacts $contact])
}

# Strap the mirror gates and tie them to both A drains
set mirror_gate [expr {$mirror_y + 1.57}]
hwire m1 $mirror_gate [expr {$mirror_x - 8.695}] [expr {$mirror_x + 8.695}] 0.23
foreach contact {0 4} {
    set x [expr {$mirror_x + ($contact - 2) * $mirror_pitch}]
    rect m1 [expr {$x - 0.115}] [expr {$mirror_y + 1.15}] [expr {$x + 0.115}] $mirror_gate
}

# Tie the mirror sources and guard ring to the VDD rail
foreach x [list [expr {$mirror_x - 6.5}] [expr {$mirror_x + 6.5}]] {
    via1 $x [expr {$mirror_y + 2.08}]
    vwire m2 $x $mrail(VDD) 36.2 0.32
}

# Output device XM6: drain to OUT, source to VDD, gate to N1
set output_drain [expr {$output_x - 0.645}]
set output_source [expr {$output_x + 0.645}]
via12 $output_drain 31.5
via1 $output_source 30.6
via1 $output_source [expr {$mirror_y + 1.83}]
vwire m2 $output_source 30.6 36.2 0.32
via1 $output_x [expr {$mirror_y - 1.32}]
vwire m2 $output_x [expr {$mirror_y - 1.32}] $mrail(N1) 0.32

# Join the rows through the columns
via2 $tail_column $rail(TAIL)
via2 $tail_column [expr {$sink_y + 0.6}]
vwire m3 $tail_column [expr {$sink_y + 0.6}] $rail(TAIL) 0.4
via2 $diode_column $rail(DIODE)
via2 $diode_column $mrail(DIODE)
vwire m3 $diode_column $rail(DIODE) $mrail(DIODE) 0.4
via2 $n1_column $rail(N1)
via2 $n1_column $mrail(N1)
via2 $n1_column $rz_y
vwire m3 $n1_column $rail(N1) $rz_y 0.4

# Wire Rz: N1 end to its column, NZ end down to Cc, guard ring to VSS
via1 [expr {$rz_x + 26.0}] $rz_y
hwire m2 $rz_y [expr {$rz_x + 26.0}] $n1_column 0.32
via12 [expr {$rz_x - 26.0}] $rz_y
path m3 0.4 [expr {$rz_x - 26.0}] $rz_y [expr {$rz_x - 26.0}] $cap_y [expr {$cc_x - 5.9}] $cap_y
via1 [expr {$rz_x - 27.645}] $rz_y
vwire m2 [expr {$rz_x - 27.645}] 0.6 $rz_y 0.32

# Wire OUT: sink drains, XM6, both capacitor tops and the Rs end
set out_bus 26.0
via2 $out_column $rail(OUT)
via12 $out_contact [rs_strip 1]
path m3 0.4 $shaper_width [rs_strip 1] $out_column [rs_strip 1] $out_column 31.5 $output_drain 31.5
via3 $out_column $out_bus
hwire m4 $out_bus [expr {$cc_x - 1.5}] [expr {$out_column + 0.2}] 1.0
vwire m4 [expr {$cc_x - 0.5}] [expr {$cap_y + 4.0}] $out_bus 2.0
vwire m4 [expr {$cs_x - 0.5}] [expr {$cap_y + 4.0}] $out_bus 2.0

# Wire SUM: A gates, the Cs bottom plate and the other Rs end
via2 $sum_column $sum_strap
via12 $sum_column [rs_strip 10]
vwire m3 $sum_column [rs_strip 10] $shaper_height 0.4
via3 $sum_column $cap_y
hwire m4 $cap_y [expr {$cs_x + 5.53}] [expr {$sum_column + 0.2}] 0.6

# Label the ports of shaper1
pin VSS m2 0 0 2.0 1.2
pin VDD m2 [expr {$shaper_width - 2.0}] 35.6 $shaper_width 36.8
pin SUM m3 [expr {$sum_column - 0.2}] [expr {$shaper_height - 0.6}] [expr {$sum_column + 0.2}] $shaper_height
pin VBL m2 [expr {$shaper_width - 0.6}] [expr {$vbl_strap - 0.19}] $shaper_width [expr {$vbl_strap + 0.19}]
pin ISH1 m2 [expr {$shaper_width - 0.6}] [expr {$rail(ISH1) - 0.2}] $shaper_width [expr {$rail(ISH1) + 0.2}]
pin SH1 m3 [expr {$shaper_width - 0.6}] [expr {[rs_strip 1] - 0.2}] $shaper_width [expr {[rs_strip 1] + 0.2}]
save shaper1
puts "layout: shaper1 placed and wired"

# Unit arrays of the charge amplifier

device mf_unit sky130_fd_pr__nfet_01v8 w 0.42 l 4 guard 0 botc 0
device cf_unit sky130_fd_pr__cap_mim_m3_1 w 3.4 l 3.4

# Channel tracks of both arrays share one pitch, so that OUT, IN, SUM and the
# two VSS shields line up across the gap between them. IN runs between VSS
# shields, and TP has one toward SUM, because a few fF from IN to OUT would
# add to Cf (25 fF).
set track_pitch 0.7

# Metal1 stub from a transistor contact to a track, with its via
proc mf_stub {x from to {via 1}} {
    set end [expr {$to + ($to < $from ? -0.16 : 0.16)}]
    rect m1 [expr {$x - 0.16}] $from [expr {$x + 0.16}] $end
    if {$via} {
        via1 $x $to
    }
}

# Metal4 stub from a capacitor plate to a track, with its via
proc cf_stub {x width from to {via 1}} {
    set end [expr {$to + ($to < $from ? -0.165 : 0.165)}]
    rect m4 [expr {$x - $width / 2.0}] $from [expr {$x + $width / 2.0}] $end
    if {$via} {
        via3 $x $to
    }
}

# Mf array: Mf at A6, the 20 copies around it. The replica XMR is ten units
# wide and is drawn in the lines row, so B6 is a dummy with every contact on
# VG, and the track that brought out its source is left empty.

load mf_array
set mf_pitch 5.4
set mf_columns 13
set mf_center [expr {6 * $mf_pitch}]
set mf_last [expr {($mf_columns - 1) * $mf_pitch}]
array set mf_row {D0 0.0 B 1.6 A 7.9 D3 9.5}
set mf_ring_left -3.3
set mf_ring_right [expr {$mf_last + 3.3}]
set mf_ring_bottom -1.4
set mf_ring_top 10.9
set index 0
foreach net {VG spare SUM VSS4 IN VSS2 OUT} {
    set mf_track($net) [expr {$mf_row(B) + 1.0 + $index * $track_pitch}]
    incr index
}

# Place the rows, gates of A and D3 facing each other, as those of B and D0
place_array mf_unit $mf_columns $mf_pitch [list md0_ $mf_row(D0) "" mb_ $mf_row(B) v \
    ma_ $mf_row(A) "" md3_ $mf_row(D3) v]
tap_ring $mf_ring_left $mf_ring_bottom $mf_ring_right $mf_ring_top

# Wire a row of active units, left contact to the drain net's track
proc wire_mf_row {row} {
    global mf_pitch mf_columns mf_row mf_track
    set pad [expr {$row eq "A" ? $mf_row(A) + 0.055 : $mf_row(B) - 0.055}]
    for {set column 1} {$column < $mf_columns - 1} {incr column} {
        set x [expr {$column * $mf_pitch}]
        if {$column == 6} {
            lassign [expr {$row eq "A" ? {IN OUT} : {VG VG}}] drain source
        } else {
            lassign {SUM OUT} drain source
        }
        mf_stub [expr {$x - 2.145}] $pad $mf_track($drain)
        mf_stub [expr {$x + 2.145}] $pad $mf_track($source)
    }
}
wire_mf_row A
wire_mf_row B

# Draw the tracks, each only as far as its units
set mf_left [expr {$mf_ring_left - 2.0}]
set mf_right [expr {$mf_ring_right + 2.0}]
foreach net {OUT VSS2 VSS4 SUM} {
    hwire m2 $mf_track($net) $mf_left $mf_right 0.4
}
hwire m2 $mf_track(IN) $mf_left [expr {$mf_center - 1.8}] 0.4
hwire m2 $mf_track(VG) [expr {$mf_center - 2.5}] $mf_right 0.4
foreach net {VSS2 VSS4} {
    via1 $mf_ring_left $mf_track($net)
    via1 $mf_ring_right $mf_track($net)
}

# Strap the gates of A and B, joined by the VG line between columns 11 and 12
set vg_line [expr {11 * $mf_pitch + 2.7}]
hwire m1 [expr {$mf_row(A) + 0.33}] [expr {$mf_pitch - 1.98}] [expr {$vg_line + 0.115}] 0.23
hwire m1 [expr {$mf_row(B) - 0.33}] [expr {$mf_pitch - 1.98}] [expr {$vg_line + 0.115}] 0.23
vwire m1 $vg_line [expr {$mf_row(B) - 0.445}] [expr {$mf_row(A) + 0.445}] 0.23
via1 $vg_line $mf_track(VG)

# Tie the dummy rows to the ring: gates along the row, contacts outward
foreach row {D0 D3} gate {0.33 -0.33} edge [list $mf_ring_bottom $mf_ring_top] {
    hwire m1 [expr {$mf_row($row) + $gate}] $mf_ring_left $mf_ring_right 0.23
    set pad [expr {$mf_row($row) + ($row eq "D0" ? 0.055 : -0.055)}]
    for {set column 0} {$column < $mf_columns} {incr column} {
        set x [expr {$column * $mf_pitch}]
        mf_stub [expr {$x - 2.145}] $pad $edge 0
        mf_stub [expr {$x + 2.145}] $pad $edge 0
    }
}

# Tie the dummy columns: gates out to the ring, contacts to the VSS tracks
foreach column [list 0 [expr {$mf_columns - 1}]] edge [list $mf_ring_left $mf_ring_right] {
    set x [expr {$column * $mf_pitch}]
    set gate_end [expr {$column == 0 ? $x + 1.98 : $x - 1.98}]
    hwire m1 [expr {$mf_row(A) + 0.33}] $edge $gate_end 0.23
    hwire m1 [expr {$mf_row(B) - 0.33}] $edge $gate_end 0.23
    foreach contact {-2.145 2.145} {
        rect m1 [expr {$x + $contact - 0.16}] [expr {$mf_row(B) - 0.055}] \
            [expr {$x + $contact + 0.16}] [expr {$mf_row(A) + 0.055}]
        via1 [expr {$x + $contact}] $mf_track(VSS2)
        via1 [expr {$x + $contact}] $mf_track(VSS4)
    }
}

# Label the ports of the array
pin IN m2 $mf_left [expr {$mf_track(IN) - 0.2}] [expr {$mf_left + 0.4}] [expr {$mf_track(IN) + 0.2}]
foreach net {OUT SUM VG} {
    pin $net m2 [expr {$mf_right - 0.4}] [expr {$mf_track($net) - 0.2}] $mf_right [expr {$mf_track($net) + 0.2}]
}
pin VSS m2 $mf_left [expr {$mf_track(VSS2) - 0.2}] [expr {$mf_left + 0.4}] [expr {$mf_track(VSS2) + 0.2}]
save mf_array
puts "layout: mf_array placed and wired"

# Cf array: Cf at A6, the test capacitor at B6, the 20 copies around them

load cf_array
set cf_pitch 6.6
set cf_columns 13
set cf_center [expr {6 * $cf_pitch}]
set cf_last [expr {($cf_columns - 1) * $cf_pitch}]
array set cf_row {D0 0.0 B 5.2 A 16.1 D3 21.3}
set frame_left -3.63
set frame_right [expr {$cf_last + 3.63}]
set frame_bottom -2.6
set frame_top 23.9
set index 0
foreach net {TP VSS6 SUM VSS4 IN VSS2 OUT} {
    set cf_track($net) [expr {$cf_row(B) + 3.34 + $index * $track_pitch}]
    incr index
}

# Top plate is on the left of each unit, the bottom plate comes up on the right
set top_plate -0.73
set bottom_plate 2.37

place_array cf_unit $cf_columns $cf_pitch [list cd0_ $cf_row(D0) "" cb_ $cf_row(B) "" \
    ca_ $cf_row(A) "" cd3_ $cf_row(D3) ""]

# Wire a row of active units, top plate then bottom plate
proc wire_cf_row {row} {
    global cf_pitch cf_columns cf_row cf_track top_plate bottom_plate
    for {set column 1} {$column < $cf_columns - 1} {incr column} {
        set x [expr {$column * $cf_pitch}]
        if {$column == 6} {
            lassign [expr {$row eq "A" ? {IN OUT} : {TP IN}}] top bottom
        } else {
            lassign {OUT SUM} top bottom
        }
        cf_stub [expr {$x + $top_plate}] 0.6 $cf_row($row) $cf_track($top)
        cf_stub [expr {$x + $bottom_plate}] 0.48 $cf_row($row) $cf_track($bottom)
    }
}
wire_cf_row A
wire_cf_row B

# Draw the tracks, each only as far as its units
set cf_left [expr {$frame_left - 2.0}]
set cf_right [expr {$frame_right + 2.0}]
foreach net {OUT SUM} {
    hwire m3 $cf_track($net) [expr {$cf_pitch - 1.2}] $cf_right 0.4
}
hwire m3 $cf_track(IN) $cf_left $cf_right 0.4
hwire m3 $cf_track(TP) $cf_left [expr {$cf_center - 0.2}] 0.4
foreach net {VSS2 VSS4} {
    hwire m3 $cf_track($net) [expr {$frame_left - 0.3}] $cf_right 0.4
}
hwire m3 $cf_track(VSS6) [expr {$frame_left - 0.3}] [expr {$cf_center + 0.3}] 0.4

# Tie both plates of every dummy to a metal4 frame, which holds the VSS tracks
path m4 0.6 $frame_left $frame_bottom $frame_right $frame_bottom $frame_right $frame_top \
    $frame_left $frame_top $frame_left $frame_bottom
foreach net {VSS2 VSS4 VSS6} {
    via3 $frame_left $cf_track($net)
}
foreach net {VSS2 VSS4} {
    via3 $frame_right $cf_track($net)
}
for {set column 0} {$column < $cf_columns} {incr column} {
    set x [expr {$column * $cf_pitch}]
    foreach row {D0 D3} edge [list $frame_bottom $frame_top] {
        cf_stub [expr {$x + $top_plate}] 0.6 $cf_row($row) $edge 0
        cf_stub [expr {$x + $bottom_plate}] 0.48 $cf_row($row) $edge 0
    }
}
foreach column [list 0 [expr {$cf_columns - 1}]] edge [list $frame_left $frame_right] {
    set x [expr {$column * $cf_pitch}]
    set inner [expr {$column == 0 ? $x + $bottom_plate : $x + $top_plate}]
    foreach row {A B} side {1 -1} {
        set bar [expr {$cf_row($row) + $side * 2.6}]
        cf_stub [expr {$x + $top_plate}] 0.6 $cf_row($row) $bar 0
        cf_stub [expr {$x + $bottom_plate}] 0.48 $cf_row($row) $bar 0
        hwire m4 $bar $edge $inner 0.6
    }
}

# Label the ports of the array
foreach net {IN TP} {
    pin $net m3 $cf_left [expr {$cf_track($net) - 0.2}] [expr {$cf_left + 0.4}] [expr {$cf_track($net) + 0.2}]
}
foreach net {OUT SUM} {
    pin $net m3 [expr {$cf_right - 0.4}] [expr {$cf_track($net) - 0.2}] $cf_right [expr {$cf_track($net) + 0.2}]
}
pin VSS m4 [expr {$frame_left - 0.3}] 8.0 [expr {$frame_left + 0.3}] 8.6
save cf_array
puts "layout: cf_array placed and wired"

# Input device XM1, interdigitated, source on S1 and bulk on VDD, with its
# source switch XMSS above it

set finger_width [expr {double($input_width) / $input_fingers}]
device xm1_device sky130_fd_pr__pfet_01v8_lvt w $finger_width l $input_length \
    nf $input_fingers viagt 100 viagb 100
device xmss_device sky130_fd_pr__pfet_01v8 w 5 l 0.15 nf 40 topc 1 botc 0 viagl 100

load input_device
place xm1_device xm1 0 0

# Contact pitch is L + 0.29, gate contacts sit 0.32 beyond the diffusion
# and the guard ring 0.83 beyond it, as the kit's generator draws them
set finger_pitch [expr {$input_length + 0.29}]
set half_width [expr {$finger_width / 2.0}]
set gate_y [expr {$half_width + 0.32}]
set ring_y [expr {$half_width + 0.83}]
set ring_x [expr {(($input_fingers - 1) * $finger_pitch + $input_length + 1.43) / 2.0}]
set first_contact [expr {-$input_fingers / 2.0 * $finger_pitch}]
set last_contact [expr {-$first_contact}]

# Put the even contacts, both outer ones among them, on S1 and the odd on N1
hwire m2 [expr {$half_width / 2.0}] [expr {$first_contact - 0.3}] [expr {$last_contact + 0.3}] \
    [expr {$half_width - 0.6}]
hwire m2 [expr {-$half_width / 2.0}] [expr {$first_contact - 0.3}] [expr {$ring_x + 1.5}] \
    [expr {$half_width - 0.6}]
for {set contact 0} {$contact <= $input_fingers} {incr contact} {
    set x [expr {$first_contact + $contact * $finger_pitch}]
    via1 $x [expr {($contact % 2 ? -1 : 1) * $half_width / 2.0}]
}

# Strap the gates at both ends of the fingers, IN on the lower strap
foreach side {1 -1} {
    hwire m1 [expr {$side * $gate_y}] [expr {$first_contact - 0.115}] [expr {$last_contact + 0.115}] 0.23
}
hwire m2 [expr {-$gate_y}] [expr {-$ring_x - 1.5}] [expr {$ring_x + 1.5}] 0.32
for {set finger 2} {$finger < $input_fingers} {incr finger 5} {
    via1 [expr {$first_contact + ($finger + 0.5) * $finger_pitch}] [expr {-$gate_y}]
}

# Tie the guard ring up to a VDD strap
set strap_y [expr {$ring_y + 1.2}]
hwire m2 $strap_y [expr {-$ring_x}] $ring_x 0.6
foreach fraction {-0.8 -0.4 0.0 0.4 0.8} {
    set x [expr {$first_contact + round((1 + $fraction) * $input_fingers / 4.0) * 2 * $finger_pitch}]
    via1 $x $ring_y
    vwire m2 $x $ring_y $strap_y 0.32
}

# Place XMSS with a small gap between the two guard rings, and fill the
# nwell across the gap so that both devices share one well
set switch_contacts {}
foreach rect [cell_rects xmss_device pdiffc] {
    lappend switch_contacts [expr {([lindex $rect 0] + [lindex $rect 2]) / 2.0}]
}
set switch_contacts [lsort -real $switch_contacts]
set switch_gates {}
foreach rect [cell_rects xmss_device polycont] {
    lappend switch_gates [expr {([lindex $rect 0] + [lindex $rect 2]) / 2.0}]
}
set switch_gates [lsort -real $switch_gates]
lassign [bounds [cell_rects xmss_device nsubdiffcont]] switch_left switch_bottom switch_right switch_top
lassign [bounds [cell_rects xmss_device nwell]] well_left - well_right well_bottom
lassign [bounds [cell_rects xm1_device nwell]] - - - input_well_top
set switch_y [grid [expr {$ring_y + 0.085 + 0.45 - $switch_bottom}]]
place xmss_device xmss 0 $switch_y
rect nwell $well_left [expr {$input_well_top - 0.2}] $well_right [expr {$switch_y + $well_bottom + 0.2}]

# Strap the XMSS contacts: the even ones on VDD above the middle, the odd
# ones on S1 below it
set switch_first [lindex $switch_contacts 0]
set switch_last [lindex $switch_contacts end]
set index 0
foreach x $switch_contacts {
    via1_stripe $x [expr {$switch_y + ($index % 2 ? -1.25 : 1.25)}]
    incr index
}
rect m2 [expr {$switch_first - 0.13}] [expr {$switch_y + 0.3}] [expr {$switch_last + 0.13}] [expr {$switch_y + 2.2}]
rect m2 [expr {$switch_first - 0.13}] [expr {$switch_y - 2.2}] [expr {$switch_last + 0.13}] [expr {$switch_y - 0.3}]

# Join the two S1 straps with a metal3 plate and rows of via2. S1 carries
# the whole input current, so the plate and the many vias keep its
# resistance well below an ohm.
rect m3 [expr {$first_contact - 0.2}] 0.5 [expr {$last_contact + 0.2}] 2.0
rect m3 [expr {$switch_first - 0.2}] 0.5 [expr {$switch_last + 0.2}] [expr {$switch_y - 0.4}]
for {set contact 0} {$contact <= $input_fingers} {incr contact} {
    set x [expr {$first_contact + $contact * $finger_pitch}]
    via2 $x 0.7
    via2 $x 1.8
}
for {set contact 1} {$contact < [llength $switch_contacts]} {incr contact 2} {
    set x [lindex $switch_contacts $contact]
    via2 $x [expr {$switch_y - 1.85}]
    via2 $x [expr {$switch_y - 0.65}]
}

# Strap the XMSS gates, which have contacts above and below the fingers
# in turn, and join both straps to PD outside the guard ring on the right
set pd_x [expr {$switch_right + 0.75}]
set pd_y [grid [expr {$switch_y + $switch_top + 0.75}]]
lassign [bounds [cell_rects xmss_device polycont]] - gate_bottom - gate_top
set gate_offset [expr {($gate_top - $gate_bottom) / 2.0 - 0.085}]
foreach side {1 -1} {
    hwire m1 [expr {$switch_y + $side * $gate_offset}] [expr {[lindex $switch_gates 0] - 0.1}] \
        [expr {$pd_x + 0.115}] 0.23
}
vwire m1 $pd_x [expr {$switch_y - $gate_offset - 0.115}] $pd_y 0.23
via12 $pd_x $pd_y
hwire m3 $pd_y [expr {-$ring_x - 1.5}] [expr {$pd_x + 0.2}] 0.4

# Bring VDD up to a strap at the top of the cell: the XM1 strap at both ends,
# the XMSS sources in five places and the XMSS guard ring on the left
set supply_y [grid [expr {$pd_y + 1.3}]]
hwire m2 $supply_y [expr {-$ring_x}] $ring_x 1.2
foreach side {-1 1} {
    vwire m2 [expr {$side * ($ring_x - 0.3)}] $strap_y $supply_y 0.6
}
foreach x {-8.0 -4.0 0.0 4.0 8.0} {
    vwire m2 $x [expr {$switch_y + 1.25}] $supply_y 0.6
}
via1_stripe [expr {$switch_left + 0.085}] $switch_y
hwire m2 $switch_y [expr {-$ring_x + 0.3}] [expr {$switch_left + 0.085}] 0.32

# Label the ports of the input device
pin IN m2 [expr {-$ring_x - 1.5}] [expr {-$gate_y - 0.16}] [expr {-$ring_x - 1.1}] [expr {-$gate_y + 0.16}]
pin N1 m2 [expr {$ring_x + 1.1}] [expr {-$half_width + 0.3}] [expr {$ring_x + 1.5}] -0.3
pin VDD m2 [expr {-$ring_x}] [expr {$supply_y - 0.6}] [expr {-$ring_x + 0.6}] [expr {$supply_y + 0.6}]
pin PD m3 [expr {-$ring_x - 1.5}] [expr {$pd_y - 0.2}] [expr {-$ring_x - 1.1}] [expr {$pd_y + 0.2}]
save input_device
puts "layout: input_device placed and wired (W = $input_width, L = $input_length, nf = $input_fingers)"

# Rest of the charge amplifier

# Draw a transistor with its gate contacts on top and the left side of its
# guard ring on metal1, and keep where its contacts are
proc mos {cell type w l {nf 1}} {
    global part
    device $cell $type w $w l $l nf $nf topc 1 botc 0 viagl 100
    set pmos [string match *pfet* $type]
    set contacts {}
    foreach rect [cell_rects $cell [expr {$pmos ? "pdiffc" : "ndiffc"}]] {
        lassign $rect x1 y1 x2 y2
        lappend contacts [expr {($x1 + $x2) / 2.0}]
        set middle [expr {($y1 + $y2) / 2.0}]
    }
    set gates {}
    foreach rect [cell_rects $cell polycont] {
        lassign $rect x1 y1 x2 y2
        lappend gates [expr {($x1 + $x2) / 2.0}]
        set gate_y [expr {($y1 + $y2) / 2.0}]
    }
    lassign [bounds [cell_rects $cell [expr {$pmos ? "nsubdiffcont" : "psubdiffcont"}]]] left bottom right top
    set part($cell) [dict create kind mos w $w nf $nf middle $middle gate_y $gate_y \
        contacts [lsort -real $contacts] gates [lsort -real $gates] \
        left $left bottom $bottom right $right top $top bulk [expr {$pmos ? "VDD" : "VSS"}]]
}

# Draw a poly resistor as series strips, to be placed turned by 90 degrees
# so that the strips run along x. The guard ring's right side is on metal1.
proc res {cell length strips} {
    global part
    device $cell sky130_fd_pr__res_high_po_0p35 l $length nx $strips viagt 100
    set ends {}
    set rows {}
    foreach rect [cell_rects $cell xpolycontact] {
        lassign $rect x1 y1 x2 y2
        if {$y1 > 0} {
            lappend rows [expr {-($x1 + $x2) / 2.0}]
            set ends [list [expr {$y1 + 0.1}] [expr {$y2 - 0.1}]]
        }
    }
    set ring [cell_rects $cell psubdiffcont]
    lassign [bounds $ring] left bottom right top
    set side {}
    foreach rect $ring {
        lassign $rect x1 y1 x2 y2
        if {$y1 > 0 && $x2 - $x1 > 0.5} {
            set side [expr {($y1 + $y2) / 2.0}]
        }
    }
    set part($cell) [dict create kind res strips [lsort -real $rows] ends $ends side $side \
        left $bottom bottom [expr {-$right}] right $top top [expr {-$left}] bulk VSS]
}

# Draw a MIM capacitor for a row. Both plates come up on metal4 and drop to
# metal2 just above the bottom plate: the top plate on the left, the bottom
# plate on the right.
proc cap {cell size} {
    global part
    device $cell sky130_fd_pr__cap_mim_m3_1 w $size l $size
    lassign [bounds [cell_rects $cell metal3]] left bottom right top
    lassign [bounds [cell_rects $cell mimcapcontact]] contact_left - contact_right -
    lassign [bounds [cell_rects $cell via3]] via_left - via_right -
    set plates [list [expr {($contact_left + $contact_right) / 2.0}] [expr {($via_left + $via_right) / 2.0}]]
    set part($cell) [dict create kind cap plates $plates edge $top \
        left $left bottom $bottom right $right top [expr {$top + 1.8}]]
}

# Place a part by the lower left corner of its guard ring, wire its
# contacts up to metal2, and return its pins as net, x, y
proc place_part {cell instance x y nets} {
    global part
    set data $part($cell)
    set ox [grid [expr {$x - [dict get $data left]}]]
    set oy [grid [expr {$y - [dict get $data bottom]}]]
    if {[dict get $data kind] eq "res"} {
        place $cell $instance $ox $oy 90
        return [res_pins $data $ox $oy $nets]
    }
    place $cell $instance $ox $oy
    if {[dict get $data kind] eq "cap"} {
        return [cap_pins $data $ox $oy $nets]
    }
    return [mos_pins $data $ox $oy $nets]
}

# Capacitor pins: a metal4 stub from each plate, with its via down to metal2
proc cap_pins {data ox oy nets} {
    set pin_y [expr {$oy + [dict get $data edge] + 1.5}]
    set pins {}
    foreach net $nets plate [dict get $data plates] width {0.6 0.48} {
        set x [expr {$ox + $plate}]
        rect m4 [expr {$x - $width / 2.0}] $oy [expr {$x + $width / 2.0}] [expr {$pin_y + 0.165}]
        via23 $x $pin_y
        lappend pins [list $net $x $pin_y]
    }
    return $pins
}

# Transistor pins. One finger: each contact goes out sideways on metal2.
# More fingers: the even contacts are strapped above the middle and leave
# on the left, the odd ones below it and leave on the right.
proc mos_pins {data ox oy nets} {
    lassign $nets first_net second_net gate_net
    set middle [expr {$oy + [dict get $data middle]}]
    set left [expr {$ox + [dict get $data left] - 0.5}]
    set right [expr {$ox + [dict get $data right] + 0.5}]
    set contacts [lmap contact [dict get $data contacts] {expr {$ox + $contact}}]
    if {[dict get $data nf] == 1} {
        lassign $contacts first second
        set first_y $middle
        set second_y $middle
        via1_stripe $first $middle
        via1_stripe $second $middle
        hwire m2 $middle [expr {$left - 0.13}] $first 0.26
        hwire m2 $middle $second [expr {$right + 0.13}] 0.26
    } else {
        set quarter [expr {[dict get $data w] / 4.0}]
        set first_y [expr {$middle + $quarter}]
        set second_y [expr {$middle - $quarter}]
        set index 0
        foreach contact $contacts {
            if {$index % 2} {
                via1_stripe $contact $second_y
                lappend odd $contact
            } else {
                via1_stripe $contact $first_y
                lappend even $contact
            }
            incr index
        }
        hwire m2 $first_y [expr {$left - 0.13}] [lindex $even end] 0.26
        hwire m2 $second_y [lindex $odd 0] [expr {$right + 0.13}] 0.26
    }

    # Strap the gate contacts and land on the middle one
    set gates [lmap gate [dict get $data gates] {expr {$ox + $gate}}]
    set gate_y [expr {$oy + [dict get $data gate_y]}]
    hwire m1 $gate_y [expr {[lindex $gates 0] - 0.1}] [expr {[lindex $gates end] + 0.1}] 0.23
    set gate_x [lindex $gates [expr {[llength $gates] / 2}]]
    via1_gate $gate_x [expr {$gate_y + 0.06}]

    # Land on the guard ring's left side above the left contact's wire
    set ring_x [expr {$ox + [dict get $data left] + 0.085}]
    set ring_y [expr {$first_y + 0.45}]
    via1_stripe $ring_x $ring_y
    return [list [list $first_net $left $first_y] [list $second_net $right $second_y] \
        [list $gate_net $gate_x [expr {$gate_y + 0.06}]] [list [dict get $data bulk] $ring_x $ring_y]]
}

# Resistor pins: the strips are joined into one serpentine, whose two free
# ends, on the right, and the guard ring give the pins
proc res_pins {data ox oy nets} {
    lassign $nets first_net second_net
    set strips [lmap strip [dict get $data strips] {expr {$oy + $strip}}]
    lassign [dict get $data ends] inner outer
    set inner [expr {$ox + $inner}]
    set outer [expr {$ox + $outer}]
    set far_inner [expr {2 * $ox - $outer}]
    set far_outer [expr {2 * $ox - $inner}]
    for {set index 0} {$index + 1 < [llength $strips]} {incr index} {
        set lower [expr {[lindex $strips $index] - 0.125}]
        set upper [expr {[lindex $strips [expr {$index + 1}]] + 0.125}]
        if {$index % 2} {
            rect m1 [expr {$inner + 0.2}] $lower [expr {$outer - 0.2}] $upper
        } else {
            rect m1 [expr {$far_inner + 0.2}] $lower [expr {$far_outer - 0.2}] $upper
        }
    }
    set first_x [expr {$outer - 0.35}]
    set second_x [expr {$inner + 0.35}]
    via1 $first_x [lindex $strips 0]
    via1 $second_x [lindex $strips end]
    set ring_x [expr {$ox + [dict get $data side]}]
    set ring_y [expr {([lindex $strips 0] + [lindex $strips end]) / 2.0}]
    via1 $ring_x $ring_y
    return [list [list $first_net $first_x [lindex $strips 0]] \
        [list $second_net $second_x [lindex $strips end]] [list VSS $ring_x $ring_y]]
}

# Place a row of parts left to right from x, lower edges at y, and return
# the pins and the row's top. A part named skip moves on to the x given.
proc place_row {x y gap parts} {
    global part
    set start $x
    set pins {}
    set top $y
    foreach {cell instance nets} $parts {
        if {$cell eq "skip"} {
            set x $instance
            continue
        }
        set data $part($cell)
        set left [expr {$x + 0.8}]
        lappend pins {*}[place_part $cell $instance $left $y $nets]
        set width [expr {[dict get $data right] - [dict get $data left]}]
        set height [expr {[dict get $data top] - [dict get $data bottom]}]
        set x [expr {$left + $width + 0.8 + $gap}]
        set top [expr {max($top, $y + $height)}]
    }
    puts "layout: row at y = [format %.2f $y] to [format %.2f $top], x = $start to [format %.2f [expr {$x - $gap}]]"
    return [list $pins $top]
}

# Channel above a row: one metal3 track for each net, in the order given,
# each pin brought up to its track on metal2. A track reaches its net's
# spine and any extra ends of the net.
proc channel {name base pins order} {
    global spine track extra_end spine_y
    set pitch 0.8
    set index 0
    foreach net $order {
        set track($name,$net) [expr {$base + $index * $pitch}]
        set span($net) {}
        if {[info exists spine($net)]} {
            lappend span($net) $spine($net)
        }
        if {[info exists extra_end($name,$net)]} {
            lappend span($net) {*}$extra_end($name,$net)
        }
        incr index
    }
    foreach pin $pins {
        lassign $pin net x y
        if {![info exists track($name,$net)]} {
            error "channel $name has no track for $net"
        }
        set y_track $track($name,$net)
        path m2 0.26 $x $y $x $y_track
        via2 $x $y_track
        lappend span($net) $x
    }
    foreach net $order {
        set y_track $track($name,$net)
        set left [tcl::mathfunc::min {*}$span($net)]
        set right [tcl::mathfunc::max {*}$span($net)]
        hwire m3 $y_track [expr {$left - 0.25}] [expr {$right + 0.25}] 0.4
        if {[info exists spine($net)]} {
            via3 $spine($net) $y_track
            lappend spine_y($net) $y_track
        }
    }
    return [expr {$base + ([llength $order] - 1) * $pitch}]
}

# Draw the amplifier devices. Most keep the finger width of the schematic.
# XM3 is split into two parallel devices of 26 and 25 fingers so that each
# fits across the core, and XM3C has 24 fingers of 10 um instead of 48 of
# 5 um, so that it shares a row with the VNC filter.
set nfet sky130_fd_pr__nfet_01v8
set nfet_lvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8_lvt
set pfet_svt sky130_fd_pr__pfet_01v8
mos csa_m2 $pfet 5 1.5 96
mos csa_m3a $nfet 4 8 26
mos csa_m3b $nfet 4 8 25
mos csa_m3c $nfet 10 3 24
mos csa_mlm $nfet_lvt 4.5 1 4
mos csa_mhd $nfet 10 4
mos csa_mka $nfet 6 4
mos csa_mrp $pfet 4.2 4 2
mos csa_mrd $pfet 9.6 4 4
mos csa_mds $pfet 0.42 2
mos csa_mh $pfet 1.5 2.1
mos csa_mcsb $pfet_svt 2 0.15
mos csa_m4 $nfet 6 8
mos csa_m5 $pfet 5 1.5 4
mos csa_replica_n $nfet 4.2 4
mos csa_replica_p $pfet 4.2 4
mos csa_switch_n $nfet 0.42 0.15
mos csa_bypass_n $nfet 2 0.15
mos csa_switch_p $pfet 0.42 0.35
mos csa_logic_p $pfet 0.84 0.35
mos csa_dummy_p $pfet 0.63 0.35
mos csa_leak_n $nfet 0.42 12
mos csa_leak_diode $nfet 20 0.5
mos csa_leak_source $pfet 8.4 4
mos csa_sink_n $nfet 2 4
mos csa_long_n $nfet 0.42 8
mos csa_shift_p $pfet 2.1 4
mos csa_mirror_n $nfet 0.42 4
mos csa_nb_p $pfet 2 0.5

# Resistors as series strips: the reset resistor (2 x 1200 um), the
# cascode filter (2 x 56 um) and its feed from VDD (1500 um), and the load
# cascode filter (2 x 300 um)
res csa_rsw 200 12
res csa_rcs 14 4
res csa_rcsb 75 20
res csa_rnb 75 8

# Capacitor from SWM to OUT
cap csa_crs 3.4

# Filter and hold capacitors
device csa_clf sky130_fd_pr__cap_mim_m3_1 w 100 l 130
device csa_ccf sky130_fd_pr__cap_mim_m3_1 w 90 l 120
device csa_c10 sky130_fd_pr__cap_mim_m3_1 w 10 l 10
foreach cap {csa_clf csa_ccf csa_c10} {
    set cap_plate($cap) [bounds [cell_rects $cap metal3]]
    set cap_top($cap) [bounds [cell_rects $cap mimcapcontact]]
}

# Core: shaper1 and the charge amplifier

load core
set core_width 245.0

# Place the blocks above the amplifier rows, which end below array_base,
# the arrays at the height where their tracks line up
set array_base 188.0
set input_x 22.0
set input_y [expr {$array_base + 19.0}]
set cf_x 46.0
set cf_y [expr {$array_base + 4.0}]
set vdd_rail [expr {$input_y + $supply_y}]
set mf_x 140.0
set mf_y [expr {$cf_y + $cf_track(OUT) - $mf_track(OUT)}]
place shaper1 xshaper1 0 0
place input_device xinput $input_x $input_y
place cf_array xcf $cf_x $cf_y
place mf_array xmf $mf_x $mf_y

# Wire VDD: top rail over the input device's strap, and a strap down the
# right edge to shaper1
hwire m2 $vdd_rail 0 $core_width 1.2
hwire m2 36.2 [expr {$shaper_width - 0.5}] 243.9 1.2
via2 243.5 36.2
via2 243.5 $vdd_rail
vwire m3 243.5 36.2 $vdd_rail 0.6

# Wire IN from the left edge through the input device gates to the Cf array,
# and on down to the reset switch
set in_y [expr {$input_y - $gate_y}]
set in_jog [expr {$cf_x + $cf_left + 0.25}]
hwire m2 $in_y 0 [expr {$input_x - $ring_x - 1.0}] 0.32
path m2 0.4 [expr {$input_x + $ring_x + 1.0}] $in_y $in_jog $in_y $in_jog [expr {$cf_y + $cf_track(IN)}]
via2 $in_jog [expr {$cf_y + $cf_track(IN)}]
vwire m2 $in_jog $array_base $in_y 0.4

# Wire TP from the left edge to the test capacitor
hwire m3 [expr {$cf_y + $cf_track(TP)}] 0 [expr {$cf_x + $cf_left + 0.2}] 0.4

# Join the lined-up tracks of the two arrays
set junction [expr {$cf_x + $cf_right + 1.2}]
foreach net {OUT VSS2 IN VSS4 SUM} {
    set y [expr {$cf_y + $cf_track($net)}]
    hwire m3 $y [expr {$cf_x + $cf_right - 0.2}] [expr {$junction + 0.2}] 0.4
    via2 $junction $y
    hwire m2 $y [expr {$junction - 0.2}] [expr {$mf_x + $mf_left + 0.2}] 0.4
}

# Wire SUM down the right side to shaper1 and OUT to the right edge
set mf_end [expr {$mf_x + $mf_right}]
hwire m2 [expr {$mf_y + $mf_track(SUM)}] [expr {$mf_end - 0.2}] [expr {$sum_column + 0.2}] 0.4
via2 $sum_column [expr {$mf_y + $mf_track(SUM)}]
vwire m3 $sum_column [expr {$shaper_height - 0.6}] [expr {$mf_y + $mf_track(SUM)}] 0.4
via2 $sum_column 120.0
hwire m2 120.0 $sum_column $core_width 0.4
hwire m2 [expr {$mf_y + $mf_track(OUT)}] [expr {$mf_end - 0.2}] $core_width 0.4

# Bring the shaper1 ports out to the right edge
hwire m3 [rs_strip 1] $shaper_width $core_width 0.4
hwire m2 $vbl_strap $shaper_width $core_width 0.38
hwire m2 $rail(ISH1) $shaper_width $core_width 0.4

# Device rows of the amplifier, bottom to top, each part with the nets of
# its pins: first and second contact (even and odd contacts of a
# multi-finger device), then the gate. A capacitor has its top plate
# first.
set rows {
    logic {
        csa_switch_n xmpd {ICSA VSS PD}
        csa_switch_n xmn1 {RSTN VSS PD}
        csa_switch_n xmn2 {RSTN VSS RST}
        csa_logic_p xmp1 {NORM VDD PD}
        csa_logic_p xmp2 {RSTN NORM RST}
        csa_switch_n xmn3 {RSTA VSS RSTN}
        csa_logic_p xmp3 {RSTA VDD RSTN}
        csa_nb_p xmnb {NBS VDD PD}
        csa_long_n xmnd {VNC VSS VNC}
        csa_mirror_n xmrs {VRP VSS IAON}
        csa_sink_n xma0 {IAON VSS IAON}
        csa_sink_n xmlb {LSA VSS IAON}
        csa_mka xmka {ICAS VSS IAON}
        skip 204.0 {}
        csa_long_n xmlf {VDD LSA VBL}
        csa_switch_n xmsh {SUM SH1 RSTA}
        csa_switch_p xmshp {SUM SH1 RSTN}
    }
    lines {
        csa_bypass_n xmls {VLG ICSA RSTA}
        csa_switch_p xmlsp {VLG ICSA RSTN}
        csa_leak_n xmlr {VLG ICSA LRG}
        csa_switch_p xmcs {VCG ICAS RSTN}
        csa_bypass_n xmcsn {VCG ICAS RSTA}
        csa_leak_n xmcr {VCG ICAS CRG}
        csa_m5 xm5 {ICAS VCS ICAS}
        csa_shift_p xmlp {VLS VDD VRP}
        csa_replica_p xmro {VG VDD VRP}
        csa_replica_n xmr {VLS VG VG}
        csa_mlm xmlm {LSA VLS VLS}
        csa_m4 xm4 {ICSA VSS ICSA}
        csa_mhd xmhd {VSS OUT IAON}
        csa_mrd xmrd {VDD SWD VRP}
        csa_mds xmds {SWD SWM PD}
        csa_crs xcrs {SWM OUT}
    }
    leak {
        csa_leak_diode xmlrr {LRG ICSA LRG}
        csa_leak_diode xmcrr {CRG ICAS CRG}
        csa_leak_source xmlrp {LRG VDD VRP}
        csa_leak_source xmcrp {CRG VDD VRP}
        csa_mrp xmrp {VDD VRP VRP}
        csa_rcs xrcs {VCSB VCS}
        csa_rcsb xrcsb {VDD VCSB}
        csa_mcsb xmcsb {VCSB VDD PD}
    }
    cascode {
        csa_rnb xrnb {NBS VNC}
        csa_m3c xm3c {n3 OUT VNC}
    }
    reset {
        csa_rsw xrsw {SWM OUT}
    }
    load_b {
        csa_m3b xm3b {VSS n3 VLG}
    }
    load_a {
        csa_m3a xm3a {VSS n3 VLG}
    }
    input {
        csa_m2 xm2 {n1 OUT VCG}
        csa_logic_p xmsw {IN SWM RSTN}
        csa_dummy_p xmdm {IN IN RSTA}
        csa_mh xmh {VDD n1 IN}
    }
}

# Lines that enter a channel from outside: VBL and SH1 from shaper1 on the
# right, IN from above. Each is listed as a pin.
set entries(logic) {{VBL 235.0 40.0} {SH1 236.2 41.0}}
set entries(input) [list [list IN $in_jog $array_base]]

# Place the rows, each with its channel above it
set y 42.0
foreach {name parts} $rows {
    set list {}
    foreach {cell instance nets} $parts {
        lappend list $cell $instance $nets
    }
    lassign [place_row 2.0 $y 1.0 $list] pins top
    if {[info exists entries($name)]} {
        lappend pins {*}$entries($name)
    }

    # Order the tracks: the control lines at the bottom, then VSS, the
    # analog nets, VDD and OUT, so that a supply shields OUT from the bias
    # lines. IN enters from above, so it is the top track, with VDD below
    # it, and SH1 is kept far from SUM.
    set control {}
    set supply {}
    set analog {}
    foreach pin $pins {
        set net [lindex $pin 0]
        if {$net in [concat $control $supply $analog]} {
            continue
        }
        if {$net in {PD RST NORM RSTN RSTA}} {
            lappend control $net
        } elseif {$net in {VSS VDD}} {
            lappend supply $net
        } else {
            lappend analog $net
        }
    }
    set outer [lsearch -all -inline -not -regexp $analog {^(IN|OUT|SUM|SH1)$}]
    if {$name eq "input"} {
        set order [concat $control $outer OUT VDD IN]
    } elseif {$name eq "logic"} {
        set order [concat $control $supply SUM $outer SH1]
    } else {
        set order [concat $control [lsearch -all -inline $supply VSS] $outer \
            [lsearch -all -inline $supply VDD] [lsearch -all -inline $analog OUT]]
    }

    # Leave room for the channel above the row
    set row_pins($name) $pins
    set row_order($name) $order
    set row_base($name) [expr {$top + 0.9}]
    set y [expr {$top + 0.9 + ([llength $order] - 1) * 0.8 + 1.3}]
    puts "layout: channel of row $name has [llength $order] tracks"
    foreach net $order {
        lappend channels_of($net) $name
    }
}
puts "layout: rows end at y = [format %.2f $y]"
if {$y > $array_base + 0.3} {
    error "the amplifier rows reach y = $y, into the arrays above them"
}

# Spines on metal4: fixed where a net comes from outside the rows, the
# rest in a bundle on the right for every net in more than one channel.
set vg_spine 209.6
set out_spine 213.0
set vnc_spine 215.2
array set spine [list VSS 0.9 VDD 237.6 n1 38.7 VCG 20.0 VLG 133.0 \
    VG $vg_spine OUT $out_spine VNC $vnc_spine]
# The control lines take the right end of the bundle, next to VDD and away
# from the analog spines, since their swing couples into SWM and IN.
set bundle 216.4
set control_bundle 235.4
foreach net [lsort [array names channels_of]] {
    if {[llength $channels_of($net)] < 2 || [info exists spine($net)]} {
        continue
    }
    if {$net in {PD RST NORM RSTN RSTA}} {
        set spine($net) $control_bundle
        set control_bundle [expr {$control_bundle - 1.0}]
    } else {
        set spine($net) $bundle
        set bundle [expr {$bundle + 1.0}]
    }
}
if {$bundle + 1.0 > $control_bundle} {
    error "too many spines for the bundle"
}
foreach net [lsort [array names spine]] {
    puts "layout: spine $net at x = $spine($net)"
}

# Reach the core's left edge with the control and bias ports, and the
# SUM column with SUM
foreach net {PD RST ICSA ICAS IAON} {
    set extra_end(logic,$net) 0.25
}
set extra_end(logic,SUM) $sum_column
set extra_end(load_a,VSS) 60.0

# Run VSS as far as the control spines, so that it shields the control
# tracks from the analog ones over their whole length
foreach {name parts} $rows {
    if {"VSS" ni $row_order($name)} {
        continue
    }
    foreach net $row_order($name) {
        if {$net in {PD RST NORM RSTN RSTA} && [info exists spine($net)]} {
            lappend extra_end($name,VSS) $spine($net)
        }
    }
}

# Draw the channels
foreach {name parts} $rows {
    channel $name $row_base($name) $row_pins($name) $row_order($name)
}

# Label the control and bias ports on their tracks
foreach net {PD RST ICSA ICAS IAON} {
    set y $track(logic,$net)
    pin $net m3 0 [expr {$y - 0.2}] 0.6 [expr {$y + 0.2}]
}

# Bring VBL and SH1 up the right edge on metal4 and in on metal2
via23 244.0 $vbl_strap
path m4 0.4 244.0 $vbl_strap 244.0 40.0 241.0 40.0
via23 241.0 40.0
hwire m2 40.0 235.0 241.0 0.26
via3 244.75 [rs_strip 1]
path m4 0.4 244.75 [rs_strip 1] 244.75 41.0 242.0 41.0
via23 242.0 41.0
hwire m2 41.0 236.2 242.0 0.26

# Take PD up the left edge on metal4 to XMSS, clear of the analog nets
set pd_edge 2.1
via3 $pd_edge $track(logic,PD)
vwire m4 $pd_edge [expr {$track(logic,PD) - 0.2}] [expr {$input_y + $pd_y + 0.2}] 0.4
via3 $pd_edge [expr {$input_y + $pd_y}]
hwire m3 [expr {$input_y + $pd_y}] [expr {$pd_edge - 0.2}] [expr {$input_x - $ring_x - 1.3}] 0.4

# Take n1, VG and OUT off their lines onto their spines
via23 $spine(n1) [expr {$input_y - $half_width / 2.0}]
set spine_end(n1) [expr {$input_y - $half_width / 2.0}]
foreach net {VG OUT} {
    set y [expr {$mf_y + $mf_track($net)}]
    via23 $spine($net) $y
    set spine_end($net) $y
}

# Join the Cf frame to the VSS track above the upper load row
vwire m4 60.0 [expr {$track(load_a,VSS) - 0.2}] [expr {$cf_y + $frame_bottom}] 0.6
via3 60.0 $track(load_a,VSS)

# Filter and hold capacitors above the core, bottom plates on metal3 just
# above the VDD rail. CCF has its bottom plate on VDD, the others on VSS.
set cap_y [expr {$vdd_rail + 2.1}]
proc place_cap {cap instance top_left top_right} {
    global cap_plate cap_top cap_y
    lassign $cap_plate($cap) plate_left plate_bottom
    lassign $cap_top($cap) left bottom right top
    if {$top_left ne ""} {
        set x [expr {$top_left - $left}]
    } else {
        set x [expr {$top_right - $right}]
    }
    place $cap $instance $x [expr {$cap_y - $plate_bottom}]
    return [list [expr {$x + $left}] [expr {$x + $right}] [expr {$cap_y - $plate_bottom + $top}]]
}
lassign [place_cap csa_ccf xccf 2.0 ""] ccf_left ccf_right ccf_top
lassign [place_cap csa_clf xclf 96.0 ""] clf_left clf_right clf_top
lassign [place_cap csa_c10 xcvg "" [expr {$vg_spine + 0.5}]] cvg_left cvg_right cvg_top
lassign [place_cap csa_c10 xcnf [expr {$vnc_spine - 0.5}] ""] cnf_left cnf_right cnf_top
foreach net {VCG VLG VG VNC} {
    set spine_end($net) [expr {$cap_y + 3.0}]
}
foreach instance {xccf xclf xcvg xcnf} {
    select cell $instance
    puts "layout: $instance at [lmap value [box values] {format %.2f [expr {$value * 0.005}]}]"
}

# Tie the CCF bottom plate to the VDD rail
rect m3 [expr {$ccf_left + 2.0}] [expr {$vdd_rail - 0.3}] [expr {$ccf_right - 2.0}] $cap_y
for {set x [expr {$ccf_left + 3.0}]} {$x < $ccf_right - 2.5} {set x [expr {$x + 4.0}]} {
    via2 $x $vdd_rail
}

# Tie the other bottom plates together and to the Cf frame on VSS. No
# metal3 is painted under a capacitor, where it would cut into the MIM layer.
set vss_line [expr {$cap_y - 0.3}]
hwire m3 $vss_line $clf_left $cnf_right 0.6
vwire m4 [expr {$clf_left + 2.0}] [expr {$cf_y + $frame_top}] [expr {$vss_line + 0.2}] 0.6
via3 [expr {$clf_left + 2.0}] $vss_line

# Join the VDD spine to both rails
foreach y [list 36.2 $vdd_rail] {
    via23 $spine(VDD) $y
}
set spine_end(VDD) [list 36.2 $vdd_rail]

# Join the VSS spine to the shaper1 rail
via23 $spine(VSS) 0.6
set spine_end(VSS) 0.6

# Draw the spines
foreach net [array names spine] {
    set ys $spine_y($net)
    if {[info exists spine_end($net)]} {
        lappend ys {*}$spine_end($net)
    }
    set width [expr {$net eq "VSS" ? 1.2 : 0.4}]
    vwire m4 $spine($net) [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$ys] + 0.2}] $width
}

# Label the ports of the core
set edge [expr {$core_width - 0.6}]
pin VDD m2 0 [expr {$vdd_rail - 0.6}] 2.0 [expr {$vdd_rail + 0.6}]
pin VSS m2 0 0 2.0 1.2
pin IN m2 0 [expr {$in_y - 0.16}] 0.6 [expr {$in_y + 0.16}]
pin TP m3 0 [expr {$cf_y + $cf_track(TP) - 0.2}] 0.6 [expr {$cf_y + $cf_track(TP) + 0.2}]
pin SH1 m3 $edge [expr {[rs_strip 1] - 0.2}] $core_width [expr {[rs_strip 1] + 0.2}]
pin VBL m2 $edge [expr {$vbl_strap - 0.19}] $core_width [expr {$vbl_strap + 0.19}]
pin ISH1 m2 $edge [expr {$rail(ISH1) - 0.2}] $core_width [expr {$rail(ISH1) + 0.2}]
pin CSAOUT m2 $edge [expr {$mf_y + $mf_track(OUT) - 0.2}] $core_width [expr {$mf_y + $mf_track(OUT) + 0.2}]
pin SUM m2 $edge 119.8 $core_width 120.2
foreach net {VG VLG VCG VNC} {
    set x $spine($net)
    pin $net m4 [expr {$x - 0.2}] [expr {$array_base + 2.0}] [expr {$x + 0.2}] [expr {$array_base + 2.6}]
}
save core
puts "layout: core placed and wired"

# Stream out and check

# Write one GDS, every block a subcell of core, before any DRC run. Magic
# leaves the poly resistor marker (86/20) out of every GDS written after its
# first CIF pass of a session, a DRC check or an earlier write, and LVS then
# reads res_high_po as res_generic_po.
load core
gds write core.gds
puts "layout: wrote $build/core.gds"

# Count the DRC errors of each block with Magic's full rules
drc euclidean on
drc style drc(full)
set total 0
foreach cell {shaper1 mf_array cf_array input_device core} {
    load $cell
    select top cell
    box grow c 10um
    drc check
    drc catchup
    set count 0
    foreach {why boxes} [drc listall why] {
        incr count [llength $boxes]
        puts "drc: $cell: [llength $boxes] x $why"
        foreach box [lrange $boxes 0 9] {
            puts "drc:     at [lmap value $box {format %.3f [expr {$value * 0.005}]}]"
        }
    }
    load $cell
    select top cell
    set size [lmap value [box size] {format %.2f [expr {$value * 0.005}]}]
    puts "drc: $cell ([join $size { x }] um): $count errors"
    incr total $count
}
if {$total > 0} {
    puts "layout: FAILED with $total DRC errors"
    exit 1
}
puts "layout: done, no DRC errors"
exit 0
