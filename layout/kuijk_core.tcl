# kuijk_core drawn in Magic (sky130A): the bipolar array, the Kuijk resistor array, the r2 tap
# string with its two switch trees, their decoder and the feedforward capacitor, placed and
# wired. make layout runs it in an empty folder and keeps the GDS in build/layout.

# Drawing helpers shared by every part: um, snapped to the 5 nm grid, corners in any order

proc on_grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    paint $layer
}

# via1 of the given size centred at (x, y), with metal1 and metal2 grown around it
proc via1_at {x y width height {grow 0.06}} {
    set half_width [expr {$width / 2.0}]
    set half_height [expr {$height / 2.0}]
    foreach layer {metal1 metal2} {
        rect $layer [expr {$x - $half_width - $grow}] [expr {$y - $half_height - $grow}] \
            [expr {$x + $half_width + $grow}] [expr {$y + $half_height + $grow}]
    }
    rect via1 [expr {$x - $half_width}] [expr {$y - $half_height}] [expr {$x + $half_width}] [expr {$y + $half_height}]
}

# The arrays' helpers, in a namespace to keep clear of other parts' procs

namespace eval kuijk_arrays {
    # Pin rectangle on metal2, as returned to the caller
    proc pad {x0 y0 x1 y1} {
        return [list metal2 [on_grid $x0] [on_grid $y0] [on_grid $x1] [on_grid $y1]]
    }

    proc pin_label {name layer x0 y0 x1 y1} {
        box [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
        label $name FreeSans 0.2um 0 0 0 c $layer
        port make
    }

    proc place_device {instance x y device args} {
        box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
        magic::gencell $device $instance {*}$args
        select clear
    }
}

# Bipolar array
#
# A 3 x 4 grid of units (Q1 on the outer rows, Q2 and Q3 side by side in the
# middle row) inside a full ring of dummies, so 5 rows x 6 columns. The kit's
# array pitch of 6.44 um makes the collector rings of neighbours abut.
#
# The collector rings carry the core's whole current to VSS, so metal1 straps run over
# every ring and out on all four sides into a metal1 band around the array. An active
# unit's base is not tied to its own ring: a metal1 ring over its base contacts and a
# metal3 line of its own take it to one point in the middle of the array, the only join
# between bases and collectors, so no base sees another unit's collector or base current.

proc draw_pnp_array {} {
    load kuijk_core_pnp
    units microns
    snap internal

    set pitch 6.44
    set unit 6.70
    set half 3.35
    set rows 5
    set columns 6
    set edge 1.2
    set grid_width [expr {($columns - 1) * $pitch + $unit}]
    set grid_height [expr {($rows - 1) * $pitch + $unit}]
    set width [expr {$grid_width + 2 * $edge}]
    set height [expr {$grid_height + 2 * $edge}]

    # units
    set q1_count 0
    set dummy_count 0
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set inner [expr {$row >= 1 && $row <= 3 && $column >= 1 && $column <= 4}]
            if {$inner && $row != 2} {
                set net($row,$column) e1
                set name Q1_$q1_count
                incr q1_count
            } elseif {$row == 2 && $column == 2} {
                set net($row,$column) VBE2
                set name Q2
            } elseif {$row == 2 && $column == 3} {
                set net($row,$column) VBE3
                set name Q3
            } else {
                set net($row,$column) VSS
                set name QD_$dummy_count
                incr dummy_count
            }
            set ux($row,$column) [expr {$edge + $column * $pitch}]
            set uy($row,$column) [expr {$edge + $row * $pitch}]
            kuijk_arrays::place_device $name $ux($row,$column) $uy($row,$column) sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40
        }
    }

    # Dummies: base to collector and emitter to base on local interconnect. From a unit's
    # edge the collector ring ends at 0.625 um, the base ring spans 0.945 to 1.305 um and
    # the emitter starts at 1.615 um.
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            if {$net($row,$column) ne "VSS"} continue
            set x $ux($row,$column)
            set y $uy($row,$column)
            rect locali [expr {$x + 0.50}] [expr {$y + 3.05}] [expr {$x + 1.10}] [expr {$y + 3.65}]
            rect locali [expr {$x + 5.60}] [expr {$y + 3.05}] [expr {$x + 6.20}] [expr {$y + 3.65}]
            rect locali [expr {$x + 3.05}] [expr {$y + 0.50}] [expr {$x + 3.65}] [expr {$y + 1.10}]
            rect locali [expr {$x + 3.05}] [expr {$y + 5.60}] [expr {$x + 3.65}] [expr {$y + 6.20}]
            rect locali [expr {$x + 1.20}] [expr {$y + 3.05}] [expr {$x + 1.75}] [expr {$y + 3.65}]
        }
    }

    # collector grid: a metal1 strap over each channel of abutting rings, the outer ones
    # widened into the band
    set lines_x [list 0.3775]
    set lines_y [list 0.3775]
    for {set k 1} {$k < $columns} {incr k} {lappend lines_x [expr {$k * $pitch + 0.13}]}
    for {set k 1} {$k < $rows} {incr k} {lappend lines_y [expr {$k * $pitch + 0.13}]}
    lappend lines_x [expr {$grid_width - 0.3775}]
    lappend lines_y [expr {$grid_height - 0.3775}]
    set band [expr {$edge + 0.63}]
    rect metal1 0 0 $band $height
    rect metal1 [expr {$width - $band}] 0 $width $height
    rect metal1 0 0 $width $band
    rect metal1 0 [expr {$height - $band}] $width $height
    foreach x [lrange $lines_x 1 end-1] {
        rect metal1 [expr {$edge + $x - 0.5}] 0 [expr {$edge + $x + 0.5}] $height
    }
    foreach y [lrange $lines_y 1 end-1] {
        rect metal1 0 [expr {$edge + $y - 0.5}] $width [expr {$edge + $y + 0.5}]
    }

    # contacts down to the rings, kept off the crossings
    foreach x $lines_x {
        foreach y0 [lrange $lines_y 0 end-1] y1 [lrange $lines_y 1 end] {
            rect mcon [expr {$edge + $x - 0.085}] [expr {$edge + $y0 + 0.7}] [expr {$edge + $x + 0.085}] [expr {$edge + $y1 - 0.7}]
        }
    }
    foreach y $lines_y {
        foreach x0 [lrange $lines_x 0 end-1] x1 [lrange $lines_x 1 end] {
            rect mcon [expr {$edge + $x0 + 0.7}] [expr {$edge + $y - 0.085}] [expr {$edge + $x1 - 0.7}] [expr {$edge + $y + 0.085}]
        }
    }

    # emitter straps on metal2, one per row
    set strap 0.5
    foreach row {1 3} {
        set y [expr {$uy($row,0) + $half}]
        rect metal2 0 [expr {$y - $strap}] $width [expr {$y + $strap}]
    }
    set y [expr {$uy(2,0) + $half}]
    rect metal2 0 [expr {$y - $strap}] [expr {$ux(2,2) + $half + 1.0}] [expr {$y + $strap}]
    rect metal2 [expr {$ux(2,3) + $half - 1.0}] [expr {$y - $strap}] $width [expr {$y + $strap}]
    for {set row 1} {$row <= 3} {incr row} {
        for {set column 1} {$column <= 4} {incr column} {
            if {$net($row,$column) ne "VSS"} {
                via1_at [expr {$ux($row,$column) + $half}] [expr {$uy($row,$column) + $half}] 1.8 0.6
            }
        }
    }

    # e1 rows joined on metal3 over the first and last channels of the grid
    foreach x [list [lindex $lines_x 1] [lindex $lines_x end-1]] {
        set x [expr {$edge + $x}]
        set y_low [expr {$uy(1,0) + $half}]
        set y_high [expr {$uy(3,0) + $half}]
        rect metal3 [expr {$x - 0.3}] [expr {$y_low - 0.3}] [expr {$x + 0.3}] [expr {$y_high + 0.3}]
        foreach y [list $y_low $y_high] {
            rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        }
    }

    # base star: its point on the grid between Q2 and Q3, a metal3 pad with vias down to
    # the metal1 strap there
    set star_x [expr {$edge + [lindex $lines_x 3]}]
    set star_y [expr {$uy(2,0) + $half}]
    set star 1.6
    rect metal3 [expr {$star_x - $star}] [expr {$star_y - $star}] [expr {$star_x + $star}] [expr {$star_y + $star}]
    rect metal2 [expr {$star_x - 0.4}] [expr {$star_y - 1.2}] [expr {$star_x + 0.4}] [expr {$star_y + 0.4}]
    rect via1 [expr {$star_x - 0.29}] [expr {$star_y - 0.29}] [expr {$star_x + 0.29}] [expr {$star_y + 0.29}]
    rect via2 [expr {$star_x - 0.34}] [expr {$star_y - 1.14}] [expr {$star_x + 0.34}] [expr {$star_y - 0.46}]

    # bases of the active units: metal1 ring, a pad on the side facing the star, four via1
    # cuts, metal2 to four via2 cuts 0.8 um along, and a metal3 line of its own into the star
    for {set row 1} {$row <= 3} {incr row} {
        for {set column 1} {$column <= 4} {incr column} {
            if {$net($row,$column) eq "VSS"} continue
            set x $ux($row,$column)
            set y $uy($row,$column)
            rect metal1 [expr {$x + 0.945}] [expr {$y + 0.945}] [expr {$x + 5.755}] [expr {$y + 1.305}]
            rect metal1 [expr {$x + 0.945}] [expr {$y + 5.395}] [expr {$x + 5.755}] [expr {$y + 5.755}]
            rect metal1 [expr {$x + 0.945}] [expr {$y + 0.945}] [expr {$x + 1.305}] [expr {$y + 5.755}]
            rect metal1 [expr {$x + 5.395}] [expr {$y + 0.945}] [expr {$x + 5.755}] [expr {$y + 5.755}]
            rect mcon [expr {$x + 1.5}] [expr {$y + 1.04}] [expr {$x + 5.2}] [expr {$y + 1.21}]
            rect mcon [expr {$x + 1.5}] [expr {$y + 5.49}] [expr {$x + 5.2}] [expr {$y + 5.66}]
            rect mcon [expr {$x + 1.04}] [expr {$y + 1.5}] [expr {$x + 1.21}] [expr {$y + 5.2}]
            rect mcon [expr {$x + 5.49}] [expr {$y + 1.5}] [expr {$x + 5.66}] [expr {$y + 5.2}]

            set toward_x [expr {$star_x > $x + $half ? 1 : -1}]
            set toward_y [expr {$star_y > $y + $half ? 1 : -1}]
            if {$row == 2} {
                set pad_x [expr {$x + $half + $toward_x * 2.105}]
                set pad_y [expr {$y + $half}]
                set via_x $pad_x
                set via_y [expr {$pad_y + 0.8}]
            } else {
                set pad_x [expr {$x + $half}]
                set pad_y [expr {$y + $half + $toward_y * 2.105}]
                set via_x [expr {$pad_x + $toward_x * 0.8}]
                set via_y $pad_y
            }
            # the pad keeps 0.28 um from the emitter's wide metal1
            set pad_half_x [expr {$row == 2 ? 0.3 : 0.35}]
            set pad_half_y [expr {$row == 2 ? 0.35 : 0.3}]
            rect metal1 [expr {$pad_x - $pad_half_x}] [expr {$pad_y - $pad_half_y}] [expr {$pad_x + $pad_half_x}] [expr {$pad_y + $pad_half_y}]
            rect via1 [expr {$pad_x - 0.29}] [expr {$pad_y - 0.29}] [expr {$pad_x + 0.29}] [expr {$pad_y + 0.29}]
            rect metal2 [expr {min($pad_x, $via_x) - 0.4}] [expr {min($pad_y, $via_y) - 0.4}] \
                [expr {max($pad_x, $via_x) + 0.4}] [expr {max($pad_y, $via_y) + 0.4}]
            rect via2 [expr {$via_x - 0.34}] [expr {$via_y - 0.34}] [expr {$via_x + 0.34}] [expr {$via_y + 0.34}]
            rect metal3 [expr {$via_x - 0.41}] [expr {$via_y - 0.41}] [expr {$via_x + 0.41}] [expr {$via_y + 0.41}]

            # Q2 and Q3 land inside the star; the inner Q1 columns enter its near edge
            # through a step, the outer ones its side
            if {$row == 2} continue
            if {abs($via_x - $star_x) < $pitch} {
                set path [list $via_x $via_y $via_x [expr {$star_y - $toward_y * 2.63}] \
                    [expr {$star_x - $toward_x * 0.9}] [expr {$star_y - $toward_y * 2.63}] \
                    [expr {$star_x - $toward_x * 0.9}] [expr {$star_y - $toward_y * $star}]]
            } else {
                set path [list $via_x $via_y $via_x [expr {$star_y - $toward_y * 1.0}] \
                    [expr {$star_x - $toward_x * $star}] [expr {$star_y - $toward_y * 1.0}]]
            }
            foreach {xa ya} [lrange $path 0 end-2] {xb yb} [lrange $path 2 end] {
                rect metal3 [expr {min($xa, $xb) - 0.2}] [expr {min($ya, $yb) - 0.2}] \
                    [expr {max($xa, $xb) + 0.2}] [expr {max($ya, $yb) + 0.2}]
            }
        }
    }

    # VSS pads on the band at the two lower corners
    set vss_pads {}
    foreach x [list 0.6 [expr {$width - 0.6}]] {
        via1_at $x 0.6 0.6 0.6 0.2
        lappend vss_pads [kuijk_arrays::pad [expr {$x - 0.5}] 0.1 [expr {$x + 0.5}] 1.1]
    }

    # pins
    set e1_pads {}
    foreach row {1 3} {
        set y [expr {$uy($row,0) + $half}]
        lappend e1_pads [kuijk_arrays::pad 0 [expr {$y - $strap}] 1.0 [expr {$y + $strap}]]
        lappend e1_pads [kuijk_arrays::pad [expr {$width - 1.0}] [expr {$y - $strap}] $width [expr {$y + $strap}]]
    }
    set y [expr {$uy(2,0) + $half}]
    set vbe2_pad [kuijk_arrays::pad 0 [expr {$y - $strap}] 1.0 [expr {$y + $strap}]]
    set vbe3_pad [kuijk_arrays::pad [expr {$width - 1.0}] [expr {$y - $strap}] $width [expr {$y + $strap}]]
    set pins [dict create e1 $e1_pads VBE2 [list $vbe2_pad] VBE3 [list $vbe3_pad] VSS $vss_pads]
    dict for {name pads} $pins {
        kuijk_arrays::pin_label $name {*}[lindex $pads 0]
    }

    # the second VSS pad is labelled too, for the resistive extraction's ground points
    box [on_grid [expr {$width - 1.1}]]um 0.1um [on_grid [expr {$width - 0.1}]]um 1.1um
    label VSS FreeSans 0.2um 0 0 0 c metal2

    return [dict create width [on_grid $width] height [on_grid $height] pins $pins]
}

# Kuijk resistor array
#
# 37 unit strips of res_high_po (W=1, L=20) in one row with a dummy at each
# end, all drawn by one generator call so that they share one guard ring.
# Groups are mirrored about the middle strip, which is the odd R2a unit,
# so R2a, R2b (with R2c) and R1 (R1s with R1b) share the row's centre.
# Each series chain runs left to right, and its links alternate between
# the bottom and the top channel.

proc draw_resistor_array {} {
    load kuijk_core_res
    units microns
    snap internal

    set pattern {
        dummy R2a R2b R1s R2a R2b R2a R2b R2a R1s R2b R2a R2c R2b R2a R1b R2b R2a R2b
        R2a
        R2b R2a R2b R1b R2a R2b R2c R2a R2b R1s R2a R2b R2a R2b R2a R1s R2b R2a dummy
    }
    set strips [llength $pattern]
    set pitch 1.48

    # Generator geometry: the guard ring's centre line lies 1.065 um beyond the
    # outer strips and 12.645 um above and below the middle, its p-well 0.265 um
    # further out, and the contact heads span 9.92 to 12.08 um from the middle.
    set ring_offset [expr {($strips - 1) / 2.0 * $pitch + 1.065}]
    set pwell_half [expr {$ring_offset + 0.265}]
    set width [expr {2.0 * $pwell_half}]
    set head_low 10.2
    set head_high 11.8
    set head_edge 11.5

    # channel tracks, innermost first
    set track_pitch 0.9
    set track_half 0.3
    set track_start 13.0
    set top_tracks {R2a R2b r2b_foot VO e1 r1_bottom}
    set bottom_tracks {R2a R2b R1b VBE2 r1_top}
    set pin_nets {VO e1 r1_bottom VBE2 r1_top}
    set center_y [expr {$track_start + ([llength $bottom_tracks] - 1) * $track_pitch + $track_half}]
    set center_x $pwell_half
    set height [expr {$center_y + $track_start + ([llength $top_tracks] - 1) * $track_pitch + $track_half}]

    # strips
    kuijk_arrays::place_device RA [expr {$center_x - $ring_offset}] [expr {$center_y - 12.645}] \
        sky130::sky130_fd_pr__res_high_po_0p35 w 1 l 20 nx $strips wmin 0.35 wmax 10 guard 1

    # terminal nets of each strip, top and bottom
    foreach group {R2a R2b R1b} {
        set unit($group) 0
    }
    set length(R2a) 15
    set length(R2b) 14
    set length(R1b) 2
    set first(R2a) VO
    set first(R2b) VO
    set first(R1b) r1_bottom
    set last(R2a) r1_top
    set last(R2b) r2b_foot
    set last(R1b) e1
    set prefix(R2a) 2a_
    set prefix(R2b) 2b_
    set prefix(R1b) 1b_
    set index 0
    foreach group $pattern {
        switch $group {
            dummy {
                set top VSS
                set bottom VSS
            }
            R1s {
                set top r1_bottom
                set bottom r1_top
            }
            R2c {
                set top r2b_foot
                set bottom VBE2
            }
            default {
                set k $unit($group)
                set upper [expr {$k == 0 ? $first($group) : "$prefix($group)$k"}]
                set lower [expr {$k == $length($group) - 1 ? $last($group) : "$prefix($group)[expr {$k + 1}]"}]
                if {$k % 2 == 0} {
                    set top $upper
                    set bottom $lower
                } else {
                    set top $lower
                    set bottom $upper
                }
                incr unit($group)
            }
        }
        set strip_x($index) [expr {$center_x + ($index - ($strips - 1) / 2.0) * $pitch}]
        set strip_net(top,$index) $top
        set strip_net(bottom,$index) $bottom
        incr index
    }

    # dummy strips tied to the guard ring on local interconnect
    foreach index [list 0 [expr {$strips - 1}]] side {-1 1} {
        set ring_x [expr {$center_x + $side * $ring_offset}]
        foreach sign {-1 1} {
            set y0 [expr {$center_y + $sign * $head_low}]
            set y1 [expr {$center_y + $sign * $head_high}]
            rect locali [expr {min($ring_x, $strip_x($index))}] [expr {min($y0, $y1)}] \
                [expr {max($ring_x, $strip_x($index))}] [expr {max($y0, $y1)}]
        }
    }

    # channels: metal1 drop from each head, metal2 track per group or net
    set pins [dict create]
    foreach channel {top bottom} sign {1 -1} {
        set track_names [set ${channel}_tracks]
        set spans [dict create]
        for {set index 0} {$index < $strips} {incr index} {
            set net $strip_net($channel,$index)
            if {$net ne "VSS"} {
                dict lappend spans $net $strip_x($index)
            }
        }
        dict for {net xs} $spans {
            set track [lsearch -exact $track_names $net]
            # links share their group's track
            if {$track < 0} {
                set track [lsearch -exact $track_names [string map {2a_ R2a 2b_ R2b 1b_ R1b} [regsub {[0-9]+$} $net {}]]]
            }
            set track_y [expr {$center_y + $sign * ($track_start + $track * $track_pitch)}]
            foreach x $xs {
                set head_y [expr {$center_y + $sign * $head_edge}]
                set far_y [expr {$track_y + $sign * 0.26}]
                rect metal1 [expr {$x - 0.25}] [expr {min($head_y, $far_y)}] \
                    [expr {$x + 0.25}] [expr {max($head_y, $far_y)}]
                via1_at $x $track_y 0.3 0.4
            }
            if {$net in $pin_nets} {
                set x0 0
                set x1 $width
            } else {
                set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
                set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
            }
            set y0 [expr {$track_y - $track_half}]
            set y1 [expr {$track_y + $track_half}]
            rect metal2 $x0 $y0 $x1 $y1
            if {$net in $pin_nets} {
                # end pads, then the whole track, which is free for a via anywhere
                dict set pins $net [list \
                    [kuijk_arrays::pad 0 $y0 1.0 $y1] \
                    [kuijk_arrays::pad [expr {$width - 1.0}] $y0 $width $y1] \
                    [kuijk_arrays::pad 0 $y0 $width $y1]]
            }
        }
    }

    # VSS pads on the guard ring, left and right
    set vss_pads {}
    foreach side {-1 1} {
        set ring_x [expr {$center_x + $side * $ring_offset}]
        rect locali [expr {$ring_x - 0.25}] [expr {$center_y - 0.6}] [expr {$ring_x + 0.25}] [expr {$center_y + 0.6}]
        rect mcon [expr {$ring_x - 0.12}] [expr {$center_y - 0.45}] [expr {$ring_x + 0.12}] [expr {$center_y + 0.45}]
        rect metal1 [expr {$ring_x - 0.25}] [expr {$center_y - 0.6}] [expr {$ring_x + 0.25}] [expr {$center_y + 0.6}]
        via1_at $ring_x $center_y 0.3 0.9
        set pad_x0 [expr {$side < 0 ? 0 : $width - 1.0}]
        set y0 [expr {$center_y - 0.6}]
        set y1 [expr {$center_y + 0.6}]
        rect metal2 $pad_x0 $y0 [expr {$pad_x0 + 1.0}] $y1
        lappend vss_pads [kuijk_arrays::pad $pad_x0 $y0 [expr {$pad_x0 + 1.0}] $y1]
    }
    dict set pins VSS $vss_pads

    dict for {name pads} $pins {
        kuijk_arrays::pin_label $name {*}[lindex $pads 0]
    }

    return [dict create width [on_grid $width] height [on_grid $height] pins $pins]
}

# r2 tap string and the two switch trees

namespace eval tap_trees {
    variable groups 8
    variable lines 16

    # floorplan, um
    variable column 3.0          ;# leaf pitch, equal to one string step (head 2.16 + body 0.84)
    variable row 12.95           ;# row pitch: taps, match leaves, n-well, tree leaves, string
    variable left 6.5            ;# x of column 0 (tap drop and head 0)
    variable track 0.5           ;# fan-out track pitch on metal1
    variable body 0.84           ;# drawn xhrpoly body, extracts as L=1

    # spines at the left edge, x
    variable vss_x 1.5
    variable vdd_x 2.5
    variable vbe2_x 3.5
    variable return_x 4.7

}

# One transistor. Local frame: l along the current, w along the width, gate contact at +w.
# orient v puts w on y, orient h puts w on x; side -1 moves the gate contact to the other end.
proc tap_trees::mos {kind cx cy width length orient side} {
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set gate [expr {$kind eq "n" ? "nmoslvt" : "pmoslvt"}]
    set cont [expr {$kind eq "n" ? "ndiffc" : "pdiffc"}]
    set offset [expr {$kind eq "n" ? 0.19 : 0.235}]
    set half_w [expr {$width / 2.0}]
    set half_l [expr {$length / 2.0}]
    set pad [expr {max($half_l, 0.165)}]

    set shapes {}
    lappend shapes [list $diff [expr {-$half_l - 0.29}] [expr {-$half_w}] [expr {$half_l + 0.29}] $half_w]
    lappend shapes [list $gate [expr {-$half_l}] [expr {-$half_w}] $half_l $half_w]
    foreach s {-1 1} {
        set a [expr {$s * ($half_l + 0.06)}]
        set b [expr {$s * ($half_l + 0.23)}]
        lappend shapes [list $cont $a [expr {0.06 - $half_w}] $b [expr {$half_w - 0.06}]]
        lappend shapes [list locali $a [expr {-$half_w - 0.02}] $b [expr {$half_w + 0.02}]]
        lappend shapes [list viali $a [expr {0.09 - $half_w}] $b [expr {$half_w - 0.09}]]
        lappend shapes [list metal1 [expr {$s * ($half_l + 0.03)}] [expr {0.03 - $half_w}] \
                            [expr {$s * ($half_l + 0.26)}] [expr {$half_w - 0.03}]]
    }

    # end cap and gate contact
    set contact [expr {$half_w + $offset + 0.085}]
    lappend shapes [list poly [expr {-$half_l}] [expr {-$half_w - 0.13}] $half_l [expr {-$half_w}]]
    lappend shapes [list poly [expr {-$half_l}] $half_w $half_l [expr {$contact - 0.165}]]
    lappend shapes [list poly [expr {-$pad}] [expr {$contact - 0.165}] $pad [expr {$contact + 0.165}]]
    lappend shapes [list polycont -0.085 [expr {$contact - 0.085}] 0.085 [expr {$contact + 0.085}]]
    lappend shapes [list locali -0.165 [expr {$contact - 0.085}] 0.165 [expr {$contact + 0.085}]]
    lappend shapes [list viali -0.085 [expr {$contact - 0.085}] 0.085 [expr {$contact + 0.085}]]
    lappend shapes [list metal1 -0.16 [expr {$contact - 0.155}] 0.16 [expr {$contact + 0.155}]]

    foreach shape $shapes {
        lassign $shape layer l0 w0 l1 w1
        if {$orient eq "v"} {
            rect $layer [expr {$cx + $l0}] [expr {$cy + $side * $w0}] [expr {$cx + $l1}] [expr {$cy + $side * $w1}]
        } else {
            rect $layer [expr {$cx + $side * $w0}] [expr {$cy + $l0}] [expr {$cx + $side * $w1}] [expr {$cy + $l1}]
        }
    }
    if {$orient eq "v"} {
        return [list $cx [expr {$cy + $side * $contact}]]
    }
    return [list [expr {$cx + $side * $contact}] $cy]
}

# Tap strip along a row: psd (VSS) or nsd (VDD), with contacts and a metal1 rail.
proc tap_trees::strip {kind x0 x1 y metal_x0} {
    set diff [expr {$kind eq "p" ? "psd" : "nsd"}]
    set cont [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diff $x0 $y [expr {$x1}] [expr {$y + 0.41}]
    rect $cont [expr {$x0 + 0.2}] [expr {$y + 0.12}] [expr {$x1 - 0.2}] [expr {$y + 0.29}]
    rect locali [expr {$x0 + 0.12}] [expr {$y + 0.12}] [expr {$x1 - 0.12}] [expr {$y + 0.29}]
    rect viali [expr {$x0 + 0.2}] [expr {$y + 0.12}] [expr {$x1 - 0.2}] [expr {$y + 0.29}]
    rect metal1 $metal_x0 [expr {$y + 0.06}] [expr {$x1 - 0.1}] [expr {$y + 0.35}]
}

proc tap_trees::pin {name layer x0 y0 x1 y1} {
    upvar pins pins
    rect $layer $x0 $y0 $x1 $y1
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make
    dict lappend pins $name [list $layer [on_grid $x0] [on_grid $y0] [on_grid $x1] [on_grid $y1]]
}

# Fan-out of the 32 tap select lines from the 1 um bus to the 3 um leaf columns. The columns
# sit half a bus pitch off the bus grid, so no line lands on the old x of another and the jogs
# are a plain interval packing onto metal1 tracks.
proc tap_trees::fanout {bus_x0} {
    variable column
    variable left
    variable lines
    set spans {}
    set result {}
    for {set k 0} {$k < 2 * $lines} {incr k} {
        set old [expr {$bus_x0 + $k}]
        set new [expr {$left + $column * ($k / 2) + 1 + ($k % 2)}]
        set busy {}
        foreach span $spans {
            lassign $span from to t
            if {$new < $to + 0.99 && $from < $old + 0.99} {lappend busy $t}
        }
        set t 1
        while {$t in $busy} {incr t}
        lappend spans [list $new $old $t]
        lappend result [list $old $new $t]
    }
    return $result
}

proc draw_tap_trees {} {
    namespace upvar tap_trees groups groups lines lines column column row row left left \
        track track body body vss_x vss_x vdd_x vdd_x vbe2_x vbe2_x return_x return_x

    load kuijk_core_trees
    set pins {}

    # x plan: leaf columns, group bus straight from the decoder, group gates, INN and INP spines
    set bus_x0 [expr {$left + 16.5}]
    set group_bus [expr {$bus_x0 + 2 * $lines}]
    set gates [expr {$group_bus + 2 * $groups - 1 + 1.5}]
    set inn_x [expr {$gates + 6.0}]
    set inp_x [expr {$gates + 7.0}]
    set width [expr {$gates + 7.5}]
    set well_x0 [expr {$left - 1.3}]
    set well_x1 [expr {$gates + 5.6}]

    # fan-out tracks set the height of the bottom band
    set fan [tap_trees::fanout $bus_x0]
    set tracks 0
    foreach line $fan {set tracks [expr {max($tracks, [lindex $line 2])}]}
    set first_track 1.0
    set base [expr {$first_track + ($tracks - 1) * $track + 0.45}]
    set top_strip [expr {$base + $groups * $row}]
    set height [expr {$top_strip + 1.0}]

    # rows, bottom up: VSS taps, VBE2 rail, match leaves, n-well with VDD taps, tree leaves, string
    for {set g 0} {$g < $groups} {incr g} {
        set y [expr {$base + $g * $row}]

        tap_trees::strip p [expr {$left - 1.2}] $well_x1 $y [expr {$vss_x - 0.25}]
        via1_at $vss_x [expr {$y + 0.205}] 0.26 0.26 0.03
        rect nwell $well_x0 [expr {$y + 1.9}] $well_x1 [expr {$y + 8.51}]
        tap_trees::strip n [expr {$left - 1.0}] [expr {$well_x1 - 0.3}] [expr {$y + 5.0}] [expr {$vdd_x - 0.25}]
        via1_at $vdd_x [expr {$y + 5.205}] 0.26 0.26 0.03

        # rails
        rect metal1 [expr {$vbe2_x - 0.25}] [expr {$y + 0.51}] [expr {$left + $column * $lines - 1.0}] [expr {$y + 0.8}]
        via1_at $vbe2_x [expr {$y + 0.655}] 0.26 0.26 0.03
        rect metal1 [expr {$left + 1.5}] [expr {$y + 1.945}] [expr {$gates + 4.97}] [expr {$y + 2.235}]
        rect metal1 [expr {$left + 1.5}] [expr {$y + 8.175}] [expr {$gates + 4.97}] [expr {$y + 8.465}]

        for {set i 0} {$i < $lines} {incr i} {
            set x [expr {$left + $column * $i}]

            # match leaf: VBE2 to match_group
            set gate_n [tap_trees::mos n [expr {$x + 1.0}] [expr {$y + 1.15}] 0.42 0.15 v 1]
            rect metal1 [expr {$x + 0.665}] [expr {$y + 0.6}] [expr {$x + 0.895}] [expr {$y + 1.0}]
            rect metal1 [expr {$x + 1.105}] [expr {$y + 1.0}] [expr {$x + 1.9}] [expr {$y + 1.3}]
            rect metal1 [expr {$x + 1.6}] [expr {$y + 1.0}] [expr {$x + 1.9}] [expr {$y + 2.0}]
            set gate_p [tap_trees::mos p [expr {$x + 2.0}] [expr {$y + 3.35}] 2 0.35 v 1]
            rect metal1 [expr {$x + 2.205}] [expr {$y + 2.1}] [expr {$x + 2.435}] [expr {$y + 2.5}]
            rect metal1 [expr {$x - 0.16}] [expr {$y + 3.2}] [expr {$x + 1.795}] [expr {$y + 3.5}]
            via1_at $x [expr {$y + 3.35}] 0.26 0.26 0.03
            via1_at $x [expr {$y + 0.655}] 0.26 0.26 0.03
            rect metal2 [expr {$x - 0.15}] [expr {$y + 0.655}] [expr {$x + 0.15}] [expr {$y + 3.35}]
            via1_at {*}$gate_n 0.26 0.26 0.03
            via1_at {*}$gate_p 0.26 0.26 0.03

            # tree leaf: tap to tree_group
            set gate_p [tap_trees::mos p [expr {$x + 2.0}] [expr {$y + 7.06}] 2 0.35 v -1]
            rect metal1 [expr {$x + 2.205}] [expr {$y + 7.9}] [expr {$x + 2.435}] [expr {$y + 8.3}]
            rect metal1 [expr {$x - 0.16}] [expr {$y + 6.91}] [expr {$x + 1.795}] [expr {$y + 7.21}]
            set gate_n [tap_trees::mos n [expr {$x + 1.0}] [expr {$y + 9.26}] 0.42 0.15 v -1]
            rect metal1 [expr {$x + 1.105}] [expr {$y + 9.11}] [expr {$x + 1.9}] [expr {$y + 9.41}]
            rect metal1 [expr {$x + 1.6}] [expr {$y + 8.41}] [expr {$x + 1.9}] [expr {$y + 9.41}]
            rect metal1 [expr {$x + 0.665}] [expr {$y + 9.3}] [expr {$x + 0.895}] [expr {$y + 10.3}]
            via1_at $x [expr {$y + 7.06}] 0.26 0.26 0.03
            via1_at $x [expr {$y + 11.1}] 0.26 0.26 0.03
            rect metal2 [expr {$x - 0.15}] [expr {$y + 7.06}] [expr {$x + 0.15}] [expr {$y + 11.1}]
            via1_at {*}$gate_n 0.26 0.26 0.03
            via1_at {*}$gate_p 0.26 0.26 0.03
        }

        # string row: shared heads are the taps, 16 steps a row, 15 in the last
        set steps [expr {$g == $groups - 1 ? $lines - 1 : $lines}]
        for {set h 0} {$h <= $steps} {incr h} {
            set x [expr {$left + $column * $h}]
            set half [expr {($column - $body) / 2.0}]
            rect xpc [expr {$x - $half}] [expr {$y + 10.1}] [expr {$x + $half}] [expr {$y + 12.1}]
            rect viali [expr {$x - $half + 0.09}] [expr {$y + 10.18}] [expr {$x + $half - 0.09}] [expr {$y + 12.02}]
            rect metal1 [expr {$x - $half + 0.03}] [expr {$y + 10.15}] [expr {$x + $half - 0.03}] [expr {$y + 12.05}]
            if {$h < $steps} {
                rect ppolyres [expr {$x + $half}] [expr {$y + 10.1}] [expr {$x + $half + $body}] [expr {$y + 12.1}]
            }
        }

        # row end joins the first head of the next row, about 12 ohm against a 355 ohm step
        if {$g < $groups - 1} {
            set x [expr {$left + $column * $lines}]
            rect metal1 [expr {$x - 1.0}] [expr {$y + 12.0}] [expr {$x + 1.0}] [expr {$y + 12.3}]
            rect metal1 [expr {$return_x - 0.3}] [expr {$y + 12.2}] [expr {$x + 1.0}] [expr {$y + 12.85}]
            via1_at $return_x [expr {$y + 12.5}] 0.26 0.26 0.03
            rect metal2 [expr {$return_x - 0.3}] [expr {$y + 12.5}] [expr {$return_x + 0.3}] [expr {$y + $row + 11.1}]
            via1_at $return_x [expr {$y + $row + 11.1}] 0.26 0.26 0.03
            rect metal1 [expr {$return_x - 0.3}] [expr {$y + $row + 10.95}] [expr {$left - 1.0}] [expr {$y + $row + 11.25}]
        }

        # group gates, gate contacts on the left towards the bus
        set select [expr {$group_bus + 2 * $g}]
        set tree_n [tap_trees::mos n [expr {$gates + 1.5}] [expr {$y + 9.3}] 1 0.15 h -1]
        set tree_p [tap_trees::mos p [expr {$gates + 3.0}] [expr {$y + 7.6}] 4 0.35 h -1]
        set match_n [tap_trees::mos n [expr {$gates + 1.5}] [expr {$y + 1.11}] 1 0.15 h -1]
        set match_p [tap_trees::mos p [expr {$gates + 3.0}] [expr {$y + 2.81}] 4 0.35 h -1]
        foreach {gate line} [list $tree_n $select $tree_p [expr {$select + 1}] $match_n $select $match_p [expr {$select + 1}]] {
            lassign $gate gx gy
            via1_at $line $gy 0.26 0.26 0.03
            rect metal1 [expr {$line - 0.16}] [expr {$gy - 0.155}] [expr {$gx + 0.16}] [expr {$gy + 0.155}]
        }
        rect metal1 [expr {$gates + 1.03}] [expr {$y + 8.4}] [expr {$gates + 1.97}] [expr {$y + 9.0}]
        rect metal1 [expr {$gates + 1.03}] [expr {$y + 7.9}] [expr {$gates + 4.97}] [expr {$y + 8.3}]
        rect metal1 [expr {$gates + 1.03}] [expr {$y + 1.3}] [expr {$gates + 1.97}] [expr {$y + 2.0}]
        rect metal1 [expr {$gates + 1.03}] [expr {$y + 2.2}] [expr {$gates + 4.97}] [expr {$y + 2.5}]
        foreach {y0 y1 spine} [list 9.405 9.635 $inn_x 7.165 7.395 $inn_x 0.775 1.005 $inp_x 3.015 3.245 $inp_x] {
            rect metal1 [expr {$gates + 1.03}] [expr {$y + $y0}] [expr {$spine + 0.16}] [expr {$y + $y1}]
            via1_at $spine [expr {$y + ($y0 + $y1) / 2.0}] 0.26 0.26 0.03
        }
    }
    tap_trees::strip p [expr {$left - 1.2}] $well_x1 $top_strip [expr {$vss_x - 0.25}]
    via1_at $vss_x [expr {$top_strip + 0.205}] 0.26 0.26 0.03

    # select lines: tap lines through the fan-out up to the top row, group lines up to their row
    set top_row [expr {$base + ($groups - 1) * $row}]
    set names {}
    for {set i 0} {$i < $lines} {incr i} {lappend names tap_select$i tap_select_bar$i}
    for {set g 0} {$g < $groups} {incr g} {lappend names group_select$g group_select_bar$g}
    for {set k 0} {$k < 2 * $lines} {incr k} {
        set line [lindex $fan $k]
        lassign $line old new t
        set end [expr {$top_row + ($k % 2 ? 5.74 : 8.775)}]
        set ty [expr {$first_track + ($t - 1) * $track}]
        rect metal2 [expr {$old - 0.15}] 0 [expr {$old + 0.15}] $ty
        via1_at $old $ty 0.26 0.26 0.03
        rect metal1 [expr {$new - 0.16}] [expr {$ty - 0.15}] [expr {$old + 0.16}] [expr {$ty + 0.15}]
        via1_at $new $ty 0.26 0.26 0.03
        rect metal2 [expr {$new - 0.15}] $ty [expr {$new + 0.15}] $end
    }
    for {set g 0} {$g < $groups} {incr g} {
        set y [expr {$base + $g * $row}]
        set x [expr {$group_bus + 2 * $g}]
        rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$y + 9.3}]
        rect metal2 [expr {$x + 0.85}] 0 [expr {$x + 1.15}] [expr {$y + 7.6}]
    }
    for {set k 0} {$k < [llength $names]} {incr k} {
        set x [expr {$bus_x0 + $k}]
        tap_trees::pin [lindex $names $k] metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.6
    }

    # spines and pins; the spines stop short of the bottom edge, where the decoder abuts
    foreach {name x} [list VSS $vss_x VDD $vdd_x VBE2 $vbe2_x] {
        rect metal2 [expr {$x - 0.25}] 1.0 [expr {$x + 0.25}] $height
        tap_trees::pin $name metal2 [expr {$x - 0.3}] [expr {$height - 0.8}] [expr {$x + 0.3}] $height
    }
    foreach {name x} [list VSS $vss_x VDD $vdd_x] {
        rect metal2 [expr {$x - 0.3}] 1.0 [expr {$x + 0.3}] 1.8
        dict lappend pins $name [list metal2 [on_grid [expr {$x - 0.3}]] 1.000 [on_grid [expr {$x + 0.3}]] 1.800]
    }
    foreach {name x} [list INN $inn_x INP $inp_x] {
        rect metal2 [expr {$x - 0.2}] $base [expr {$x + 0.2}] $height
        tap_trees::pin $name metal2 [expr {$x - 0.3}] [expr {$height - 0.8}] [expr {$x + 0.3}] $height
    }

    # string ends: tap 0 to the left edge, tap 127 to the top edge
    set head_y [expr {$base + 11.1}]
    rect metal1 0 [expr {$head_y - 0.15}] [expr {$left - 1.0}] [expr {$head_y + 0.15}]
    via1_at 0.4 $head_y 0.26 0.26 0.03
    tap_trees::pin r1_top metal2 0 [expr {$head_y - 0.4}] 0.8 [expr {$head_y + 0.4}]
    set x [expr {$left + $column * ($lines - 1)}]
    rect metal2 [expr {$x - 0.15}] [expr {$top_row + 11.1}] [expr {$x + 0.15}] $height
    tap_trees::pin r1_bottom metal2 [expr {$x - 0.4}] [expr {$height - 0.8}] [expr {$x + 0.4}] $height

    select clear
    return [dict create width [on_grid $width] height [on_grid $height] select_x0 [on_grid $bus_x0] pins $pins]
}

# decode of r2[6:0] for the switch trees

namespace eval decoder {
    variable height 0.0
    variable row B

    # Two rows of gates face a channel of input tracks. Row B has its VDD rail on the
    # bottom edge and row A is its mirror image at the top, so every value below is in row
    # coordinates: y = 0 on the VDD edge, growing towards the channel.
    variable vdd_tap {0.18 0.52}
    variable vdd_cut {0.265 0.435}
    variable vdd_m1 {0.11 0.59}
    variable well_top 2.0
    variable pdiff {1.37 1.79}
    variable pcont {1.43 1.73}
    variable middle {2.025 2.195}
    variable middle_m1 {1.95 2.27}
    variable middle_via {1.98 2.24}
    variable ndiff {2.39 2.89}
    variable ncont {2.45 2.83}
    variable vss_li {3.08 3.42}
    variable vss_cut {3.165 3.335}
    variable vss_m1 {3.01 3.49}
    variable row_height 3.49

    # Every device is L 0.4, PMOS W 0.42 and NMOS W 0.5. At minimum length the PMOS leaked
    # about 15 nA each at ff and 125 C. A gate sits between two contact columns 0.68 apart,
    # the least pitch that leaves room for an inverter's input contact on its own gate.
    variable length 0.4
    variable pitch 0.68
    variable gate_span {1.24 3.02}

    # A NAND's gate lines jog to 0.5 um pitch under the VSS rail, so that the lines of the
    # two rows interleave in the channel.
    variable line_pitch 0.5
    variable jog {3.25 3.4}

    # channel: 14 tracks at 0.4 um pitch, bit pairs ordered so that the neighbouring
    # inputs of one gate never land on neighbouring tracks
    variable pair_order {4 6 1 3 0 2 5}
    variable track_y0 3.81
    variable track_pitch 0.4
}

proc decoder::fmt {value} {
    return [format %.3f $value]
}

# rectangle in row coordinates: row B keeps y, row A mirrors it from the top edge
proc decoder::row_box {layer x0 x1 yrange} {
    variable row
    variable height
    lassign $yrange y0 y1
    if {$row eq "B"} {
        rect $layer $x0 $y0 $x1 $y1
    } else {
        rect $layer $x0 [expr {$height - $y1}] $x1 [expr {$height - $y0}]
    }
}

proc decoder::track_y {net} {
    variable pair_order
    variable track_y0
    variable track_pitch
    if {[regexp {^r2\[([0-9])\]$} $net -> bit]} {
        set index [expr {2 * [lsearch $pair_order $bit]}]
    } else {
        regexp {^r2_bar([0-9])$} $net -> bit
        set index [expr {2 * [lsearch $pair_order $bit] + 1}]
    }
    return [expr {$track_y0 + $track_pitch * $index}]
}

# gate poly across both diffusions
proc decoder::gate {x} {
    variable length
    variable gate_span
    set half [expr {$length / 2.0}]
    row_box poly [expr {$x - $half}] [expr {$x + $half}] $gate_span
}

# poly from a gate's end out to a channel track, jogging from x to line, contacted up to metal1
proc decoder::gate_to_track {x line net} {
    variable row
    variable height
    variable gate_span
    variable jog
    set y [track_y $net]
    if {$row eq "A"} {
        set y [expr {$height - $y}]
    }
    lassign $jog jog_low jog_high
    row_box poly [expr {$x - 0.075}] [expr {$x + 0.075}] [list [lindex $gate_span 1] $jog_high]
    row_box poly [expr {min($x, $line) - 0.075}] [expr {max($x, $line) + 0.075}] $jog
    row_box poly [expr {$line - 0.075}] [expr {$line + 0.075}] [list $jog_low [expr {$y + 0.165}]]
    row_box poly [expr {$line - 0.135}] [expr {$line + 0.135}] [list [expr {$y - 0.165}] [expr {$y + 0.165}]]
    row_box pc [expr {$line - 0.085}] [expr {$line + 0.085}] [list [expr {$y - 0.085}] [expr {$y + 0.085}]]
    row_box li [expr {$line - 0.085}] [expr {$line + 0.085}] [list [expr {$y - 0.17}] [expr {$y + 0.17}]]
    row_box mcon [expr {$line - 0.085}] [expr {$line + 0.085}] [list [expr {$y - 0.085}] [expr {$y + 0.085}]]
}

# li node in the middle of the row up to metal2
proc decoder::middle_via {x} {
    variable middle
    variable middle_m1
    variable middle_via
    row_box mcon [expr {$x - 0.085}] [expr {$x + 0.085}] $middle
    row_box metal1 [expr {$x - 0.16}] [expr {$x + 0.16}] $middle_m1
    row_box via1 [expr {$x - 0.13}] [expr {$x + 0.13}] $middle_via
}

# select line from the middle of the row to the top edge
proc decoder::select_line {x} {
    variable row
    variable height
    variable middle_m1
    lassign $middle_m1 y0 y1
    set bottom [expr {$row eq "B" ? $y0 : $height - $y1}]
    rect metal2 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] $height
}

proc decoder::contact_column {layer x yrange} {
    row_box $layer [expr {$x - 0.085}] [expr {$x + 0.085}] $yrange
}

proc decoder::li_column {x y0 y1} {
    row_box li [expr {$x - 0.085}] [expr {$x + 0.085}] [list $y0 $y1]
}

# inverter, output contacts at x, supply contacts at x + pitch; the gate input is contacted
# on the gate between the diffusions (to_track empty) or taken to a channel track
proc decoder::inverter {x to_track} {
    variable pitch
    variable pdiff
    variable pcont
    variable ndiff
    variable ncont
    variable middle
    variable vss_li
    variable vdd_tap

    set supply [expr {$x + $pitch}]
    row_box pdiff [expr {$x - 0.125}] [expr {$supply + 0.125}] $pdiff
    row_box ndiff [expr {$x - 0.125}] [expr {$supply + 0.125}] $ndiff
    set gate [expr {$x + $pitch / 2.0}]
    gate $gate
    if {$to_track eq ""} {
        row_box pc [expr {$gate - 0.085}] [expr {$gate + 0.085}] $middle
        row_box li [expr {$gate - 0.085}] [expr {$gate + 0.085}] {1.945 2.275}
    } else {
        gate_to_track $gate $gate $to_track
    }
    foreach column [list $x $supply] {
        contact_column pdc $column $pcont
        contact_column ndc $column $ncont
    }
    li_column $x 1.35 2.91
    li_column $supply [lindex $vdd_tap 0] 1.81
    li_column $supply 2.37 [lindex $vss_li 1]
    middle_via $x
}

# NAND after the inverter at x, sharing its supply column: PMOS in parallel and NMOS in
# series, input 0 next to the output; contact j sits at right - pitch j
proc decoder::nand {x inputs} {
    variable pitch
    variable line_pitch
    variable pdiff
    variable pcont
    variable ndiff
    variable ncont
    variable middle
    variable vss_li
    variable vdd_tap

    set count [llength $inputs]
    set left [expr {$x + $pitch}]
    set right [expr {$left + $pitch * $count}]
    # a NAND3's lines start where a NAND4's do, which keeps them clear of the next gate's
    set first_line [expr {$left + $pitch / 2.0 + 1.5 * ($pitch - $line_pitch)}]
    row_box pdiff [expr {$left - 0.125}] [expr {$right + 0.125}] $pdiff
    row_box ndiff [expr {$left - 0.125}] [expr {$right + 0.125}] $ndiff

    for {set j 0} {$j < $count} {incr j} {
        set gate_x [expr {$right - $pitch * ($j + 0.5)}]
        gate $gate_x
        gate_to_track $gate_x [expr {$first_line + $line_pitch * ($count - 1 - $j)}] [lindex $inputs $j]
    }
    for {set j 0} {$j <= $count} {incr j} {
        set column [expr {$right - $pitch * $j}]
        contact_column pdc $column $pcont
        if {($j + $count) % 2 == 0} {
            li_column $column [lindex $vdd_tap 0] 1.81
        } else {
            li_column $column 1.35 [lindex $middle 1]
        }
    }
    contact_column ndc $right $ncont
    contact_column ndc $left $ncont
    li_column $right [lindex $middle 0] 2.91
    li_column $left 2.37 [lindex $vss_li 1]

    # output node: inverter input, middle strip, select_bar line
    row_box li [expr {$x + $pitch / 2.0 - 0.085}] [expr {$right + 0.085}] $middle
    middle_via [expr {$x + 1.0}]
}

# substrate tap under the VSS rail, clear of the PMOS implant so that the two never merge
proc decoder::ptap {x} {
    row_box psd [expr {$x - 0.235}] [expr {$x + 0.235}] {3.16 3.48}
    row_box psc [expr {$x - 0.085}] [expr {$x + 0.085}] {3.235 3.405}
}

# supply rails of one row, across the whole cell
proc decoder::rails {width} {
    variable vdd_tap
    variable vdd_cut
    variable vdd_m1
    variable vss_li
    variable vss_cut
    variable vss_m1
    variable well_top
    row_box nwell 0 $width [list 0 $well_top]
    row_box nsd 0.18 [expr {$width - 0.18}] $vdd_tap
    row_box nsc 0.3 [expr {$width - 0.3}] $vdd_cut
    row_box li 0.18 [expr {$width - 0.18}] $vdd_tap
    row_box mcon 0.3 [expr {$width - 0.3}] $vdd_cut
    row_box metal1 0 $width $vdd_m1
    row_box li 0.18 [expr {$width - 0.18}] $vss_li
    row_box mcon 0.3 [expr {$width - 0.3}] $vss_cut
    row_box metal1 0 $width $vss_m1
}

proc draw_decoder {} {
    set select_x0 7.6
    set width [expr {$select_x0 + 51.0}]
    set height [expr {2 * $decoder::row_height + 2 * 0.19 + 14 * $decoder::track_pitch - 0.14}]
    set decoder::height $height
    set track_end [expr {$select_x0 + 48.8}]

    load kuijk_core_decoder
    units microns

    foreach row {A B} {
        set decoder::row $row
        decoder::rails $width
    }

    # input inverters: bits 0-3 in row A, 4-6 in row B, input pins on the left edge
    set pins [dict create]
    for {set bit 0} {$bit < 7} {incr bit} {
        if {$bit < 4} {
            set decoder::row A
            set x [expr {1.2 + 1.6 * $bit}]
        } else {
            set decoder::row B
            set x [expr {2.0 + 1.6 * ($bit - 4)}]
        }
        decoder::inverter $x "r2\[$bit\]"
        decoder::ptap [expr {$x + 1.015}]
        set y_in [decoder::track_y "r2\[$bit\]"]
        set y_out [decoder::track_y "r2_bar$bit"]
        rect metal1 0 [expr {$y_in - 0.13}] $track_end [expr {$y_in + 0.13}]
        rect metal1 [expr {$x - 0.2}] [expr {$y_out - 0.13}] $track_end [expr {$y_out + 0.13}]
        rect via1 0.17 [expr {$y_in - 0.13}] 0.43 [expr {$y_in + 0.13}]
        set pad [list metal2 0 [expr {$y_in - 0.3}] 0.6 [expr {$y_in + 0.3}]]
        rect {*}$pad
        dict set pins "r2\[$bit\]" [list $pad]

        # output up or down to its track
        rect via1 [expr {$x - 0.13}] [expr {$y_out - 0.13}] [expr {$x + 0.13}] [expr {$y_out + 0.13}]
        if {$decoder::row eq "B"} {
            rect metal2 [expr {$x - 0.15}] 1.95 [expr {$x + 0.15}] [expr {$y_out + 0.16}]
        } else {
            rect metal2 [expr {$x - 0.15}] [expr {$y_out - 0.16}] [expr {$x + 0.15}] [expr {$height - 1.95}]
        }
    }

    # NAND inputs from each line's code, bit 0 (or 4) first
    set gates {}
    for {set line 0} {$line < 16} {incr line} {
        set inputs {}
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend inputs [expr {($line >> $bit) & 1 ? "r2\[$bit\]" : "r2_bar$bit"}]
        }
        lappend gates tap_select $line $inputs
    }
    for {set line 0} {$line < 8} {incr line} {
        set inputs {}
        for {set bit 4} {$bit < 7} {incr bit} {
            lappend inputs [expr {($line >> ($bit - 4)) & 1 ? "r2\[$bit\]" : "r2_bar$bit"}]
        }
        lappend gates group_select $line $inputs
    }

    # gates 2 um apart, even ones in row A and odd ones in row B, so that a gate's two
    # select lines leave straight up at x0 + 2 index and x0 + 2 index + 1
    set lines {}
    set index 0
    foreach {name line inputs} $gates {
        set x [expr {$select_x0 + 2.0 * $index}]
        set decoder::row [expr {$index % 2 ? "B" : "A"}]
        decoder::inverter $x ""
        decoder::nand $x $inputs
        decoder::ptap [expr {$x + 3.6}]
        decoder::select_line $x
        decoder::select_line [expr {$x + 1.0}]
        lappend lines $name$line $x ${name}_bar$line [expr {$x + 1.0}]
        incr index
    }
    # tap ahead of the first gate of row B
    set decoder::row B
    decoder::ptap [expr {$select_x0 + 1.335}]

    foreach {name x} $lines {
        dict set pins $name [list [list metal2 [expr {$x - 0.15}] [expr {$height - 1.0}] [expr {$x + 0.15}] $height]]
    }

    # supply straps on the right edge join the two rows
    set vss_x [expr {$width - 1.5}]
    set vdd_x [expr {$width - 0.6}]
    set vss_pad [list metal2 $vss_x [expr {$decoder::row_height - 0.48}] [expr {$vss_x + 0.6}] \
        [expr {$height - $decoder::row_height + 0.48}]]
    set vdd_pad [list metal2 $vdd_x 0 $width $height]
    rect {*}$vss_pad
    rect {*}$vdd_pad
    foreach row {A B} {
        set decoder::row $row
        decoder::row_box via1 [expr {$vss_x + 0.05}] [expr {$vss_x + 0.55}] {3.12 3.38}
        decoder::row_box via1 [expr {$vdd_x + 0.05}] [expr {$vdd_x + 0.55}] {0.22 0.48}
    }
    dict set pins VSS [list $vss_pad]
    dict set pins VDD [list $vdd_pad]

    # pin labels, coordinates rounded onto the grid
    dict for {name rects} $pins {
        set rounded {}
        foreach rect $rects {
            lassign $rect layer x0 y0 x1 y1
            lappend rounded [list $layer [decoder::fmt $x0] [decoder::fmt $y0] [decoder::fmt $x1] [decoder::fmt $y1]]
        }
        dict set pins $name $rounded
        rect {*}[lindex $rounded 0]
        label $name FreeSans 0.1um 0 0 0 c [lindex $rounded 0 0]
        port make
    }

    select clear
    return [dict create width [decoder::fmt $width] height [decoder::fmt $height] \
        select_x0 [decoder::fmt $select_x0] pins $pins]
}

# top-level wiring

# every shape drawn at the top level, by net, for the short check before DRC
set ::drawn {}
proc wire {net layer x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    rect $layer $x0 $y0 $x1 $y1
    lappend ::drawn [list $net $layer $x0 $y0 $x1 $y1]
}

# a metal2 pin up to metal4 at (x, y). With a jog, metal3 runs to jog_x first, so that
# the via3 never sits on the via2.
proc climb {net x y {jog_x {}}} {
    wire $net metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    if {$jog_x eq {}} {
        wire $net metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.9}]
        wire $net metal4 [expr {$x - 0.3}] [expr {$y + 0.3}] [expr {$x + 0.3}] [expr {$y + 0.9}]
        rect via3 [expr {$x - 0.16}] [expr {$y + 0.44}] [expr {$x + 0.16}] [expr {$y + 0.76}]
        return [list $x [expr {$y + 0.6}]]
    }
    set left [expr {min($x, $jog_x) - 0.3}]
    set right [expr {max($x, $jog_x) + 0.3}]
    wire $net metal3 $left [expr {$y - 0.3}] $right [expr {$y + 0.3}]
    wire $net metal4 [expr {$jog_x - 0.3}] [expr {$y - 0.3}] [expr {$jog_x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$jog_x - 0.16}] [expr {$y - 0.16}] [expr {$jog_x + 0.16}] [expr {$y + 0.16}]
    return [list $jog_x $y]
}

# metal4 onto a metal3 trunk
proc stack34 {net x y} {
    wire $net metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    wire $net metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# one net on its metal3 trunk at track_y. Each pin is {metal2 x y ?jog_x?} or {metal4 x y}
# and reaches the trunk by a metal4 riser.
proc route {net pins track_y} {
    set xs {}
    foreach pin $pins {
        lassign $pin layer x y jog_x
        if {$layer eq "metal2"} {
            lassign [climb $net $x $y $jog_x] x y
        } elseif {$layer ne "metal4"} {
            error "route $net: pin on $layer"
        }
        wire $net metal4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $track_y
        stack34 $net $x $track_y
        lappend xs $x
    }
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    wire $net metal3 $left [expr {$track_y - 0.25}] $right [expr {$track_y + 0.25}]
    return [list $left [expr {$track_y - 0.25}] $right [expr {$track_y + 0.25}]]
}

# shapes of two nets on one layer closer than its spacing
proc check_shorts {} {
    set space {metal2 0.14 metal3 0.3 metal4 0.3}
    set count 0
    set shapes $::drawn
    set total [llength $shapes]
    for {set i 0} {$i < $total} {incr i} {
        lassign [lindex $shapes $i] net layer x0 y0 x1 y1
        set gap [dict get $space $layer]
        for {set j [expr {$i + 1}]} {$j < $total} {incr j} {
            lassign [lindex $shapes $j] other layer2 u0 v0 u1 v1
            if {$layer ne $layer2 || $net eq $other} continue
            if {$u0 < $x1 + $gap && $x0 < $u1 + $gap && $v0 < $y1 + $gap && $y0 < $v1 + $gap} {
                puts stderr "short: $net and $other on $layer near ($x0, $y0)"
                incr count
            }
        }
    }
    return $count
}

# centre of a part's pin at the top level, from the parts and their places set by the assembly
proc pin_at {part name index {dx 0} {dy 0} {jog {}}} {
    global parts at
    lassign [lindex [dict get $parts $part pins $name] $index] layer x0 y0 x1 y1
    lassign $at($part) px py
    set x [expr {$px + ($x0 + $x1) / 2.0 + $dx}]
    set y [expr {$py + ($y0 + $y1) / 2.0 + $dy}]
    if {$jog ne {}} { return [list $layer $x $y $jog] }
    return [list $layer $x $y]
}

proc place {cell x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
}

proc port_label {name layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make
}

# the feedforward capacitor, MIM from INN (top plate) to VO (bottom plate). The metal3 bottom
# plate couples to the substrate, so it is on the driven node and never on the OTA's input.
# Its pins are the kit generator's geometry, measured on the cells it draws for 8 and 16 um:
# from the lower left of the cell the top plate spans x 0.4 to w, y 0.6 to l - 0.2, and the
# bottom plate's via3 strip lies at x w + 1.44 to w + 1.76, y 0.14 to l + 0.26.
proc draw_feedforward {side} {
    load kuijk_core_cff
    units microns
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c0 w $side l $side
    select clear
    set top [list metal4 0.4 0.6 $side [expr {$side - 0.2}]]
    set bottom [list metal4 [expr {$side + 1.44}] 0.14 [expr {$side + 1.76}] [expr {$side + 0.26}]]
    return [dict create width [expr {$side + 1.86}] height [expr {$side + 0.4}] \
        pins [dict create INN [list $top] VO [list $bottom]]]
}

# A Tcl error stops Magic at its prompt, which make would take for a hang: report and quit.
if {[catch {
    set pnp [draw_pnp_array]
    set res [draw_resistor_array]
    set trees [draw_tap_trees]
    set decoder [draw_decoder]
    set cff [draw_feedforward 16]

    load kuijk_core
    units microns
    snap internal

    # floorplan: decoder under the trees, the analog row above a routing channel
    set decoder_x [expr {[dict get $trees select_x0] - [dict get $decoder select_x0]}]
    set decoder_top [dict get $decoder height]
    set trees_y [expr {$decoder_top + 2.0}]
    set trees_top [expr {$trees_y + [dict get $trees height]}]
    # nine trunks of 1.2 um pitch between the trees and the analog row
    set first_track [expr {$trees_top + 1.6}]
    set row_y [expr {$first_track + 9 * 1.2 + 0.7}]
    set pnp_x 4.8
    set res_x 48.0
    # the capacitor fills the corner right of the trees, under the channel
    set cff_x [expr {[dict get $trees width] + 3.0}]
    set cff_y [expr {$first_track - 0.25 - 2.0 - [dict get $cff height]}]
    place kuijk_core_decoder $decoder_x 0
    place kuijk_core_trees 0 $trees_y
    place kuijk_core_pnp $pnp_x $row_y
    place kuijk_core_res $res_x $row_y
    place kuijk_core_cff $cff_x $cff_y

    # select bus across the gap
    for {set line 0} {$line < 48} {incr line} {
        set x [expr {[dict get $trees select_x0] + $line}]
        rect metal2 [expr {$x - 0.15}] [expr {$decoder_top - 0.1}] [expr {$x + 0.15}] [expr {$trees_y + 0.1}]
    }

    # pin centres at the top level
    set at(pnp) [list $pnp_x $row_y]
    set at(res) [list $res_x $row_y]
    set at(trees) [list 0 $trees_y]
    set at(decoder) [list $decoder_x 0]
    set at(cff) [list $cff_x $cff_y]
    set parts [dict create pnp $pnp res $res trees $trees decoder $decoder cff $cff]

    # The resistor array's tracks run its whole width: each net takes its own x there. The
    # bipolar array's VBE2 and e1 jog out of the way of its VSS riser.
    set res_mid_x [expr {$res_x + [dict get $res width] / 2.0}]
    set track $first_track
    foreach {net pins} [list \
        VSS [list [pin_at trees VSS 0] [pin_at decoder VSS 0 0 -1.4] [pin_at pnp VSS 0] [pin_at pnp VSS 1] \
               [pin_at res VSS 0]] \
        VDD [list [pin_at trees VDD 0] [pin_at decoder VDD 0 0 2.6]] \
        VBE2 [list [pin_at trees VBE2 0] [pin_at pnp VBE2 0 0 0 [lindex [pin_at trees VBE2 0] 1]] \
                   [pin_at res VBE2 2 [expr {6.0 - $res_mid_x + $res_x}]]] \
        r1_top [list [pin_at trees r1_top 0] [pin_at res r1_top 2 [expr {2.0 - $res_mid_x + $res_x}]]] \
        r1_bottom [list [pin_at trees r1_bottom 0] [pin_at res r1_bottom 2 [expr {16.0 - $res_mid_x + $res_x}]]] \
        e1 [list [pin_at pnp e1 3 0 0 [expr {$pnp_x + [dict get $pnp width] + 1.1}]] \
                 [pin_at res e1 2 [expr {12.0 - $res_mid_x + $res_x}]]] \
        VO [list [pin_at res VO 2 [expr {14.0 - $res_mid_x + $res_x}]] [pin_at cff VO 0]] \
        INN [list [pin_at trees INN 0] [pin_at cff INN 0]] \
        INP [list [pin_at trees INP 0]] \
    ] {
        set trunk($net) [route $net $pins $track]
        set track [expr {$track + 1.2}]
    }

    set shorts [check_shorts]
    if {$shorts} { error "kuijk_core: $shorts shorts between routed nets" }

    # ports, on shapes of the top cell
    foreach net {VSS VDD VBE2 VO INN INP} {
        port_label $net metal3 {*}$trunk($net)
    }
    set vbe3 [lindex [dict get $pnp pins VBE3] 0]
    lassign $vbe3 layer x0 y0 x1 y1
    rect metal2 [expr {$pnp_x + $x0}] [expr {$row_y + $y0}] [expr {$pnp_x + $x1}] [expr {$row_y + $y1}]
    port_label VBE3 metal2 [expr {$pnp_x + $x0}] [expr {$row_y + $y0}] [expr {$pnp_x + $x1}] [expr {$row_y + $y1}]
    for {set bit 6} {$bit >= 0} {incr bit -1} {
        lassign [lindex [dict get $decoder pins "r2\[$bit\]"] 0] layer x0 y0 x1 y1
        rect metal2 [expr {$decoder_x + $x0}] $y0 [expr {$decoder_x + $x1}] $y1
        port_label "r2\[$bit\]" metal2 [expr {$decoder_x + $x0}] $y0 [expr {$decoder_x + $x1}] $y1
    }

    select top cell
    set bbox [select bbox]
    writeall force
    gds write kuijk_core.gds
    puts "kuijk_core: written [format %.2f [expr {[lindex $bbox 2] - [lindex $bbox 0]}]] x [format %.2f [expr {[lindex $bbox 3] - [lindex $bbox 1]}]] um"
} message]} {
    puts "kuijk_core: failed: $message"
}
quit -noprompt
