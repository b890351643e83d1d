snap internal

# SHAPES
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# An li pad with its mcon and an m1 landing that runs 0.06 past the cut vertically.
proc mcon {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$x + 0.13}] [expr {$y + 0.145}]
}

# A 0.5 um substrate or well tap strip with li and m1 along its length.
proc tap {kind x1 y1 x2 y2} {
    set contact [dict get {psd psc nsd nsc} $kind]
    rect $kind $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        rect $contact [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
        rect locali [expr {$x1 + 0.085}] [expr {$y1 + 0.165}] [expr {$x2 - 0.085}] [expr {$y2 - 0.165}]
        rect viali [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
        rect metal1 [expr {$x1 + 0.105}] [expr {$y1 + 0.05}] [expr {$x2 - 0.105}] [expr {$y2 - 0.05}]
    } else {
        rect $contact [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
        rect locali [expr {$x1 + 0.165}] [expr {$y1 + 0.085}] [expr {$x2 - 0.165}] [expr {$y2 - 0.085}]
        rect viali [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
        rect metal1 [expr {$x1 + 0.05}] [expr {$y1 + 0.105}] [expr {$x2 - 0.05}] [expr {$y2 - 0.105}]
    }
}

proc tap_ring {kind x1 y1 x2 y2} {
    tap $kind $x1 $y1 $x2 [expr {$y1 + 0.5}]
    tap $kind $x1 [expr {$y2 - 0.5}] $x2 $y2
    tap $kind $x1 $y1 [expr {$x1 + 0.5}] $y2
    tap $kind [expr {$x2 - 0.5}] $y1 $x2 $y2
}

proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name center $layer
    port make
}

# Start a cell in memory so that load never reads back a .mag of an earlier run.
proc new_cell {name} {
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        cellname create $name
    }
    load $name -force
    select top cell
    select area
    delete
    select clear
    box 0um 0um 0um 0um
}

# Kit device with the lower left of its cell box at (x, y).
proc device {name model x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$args guard 0 viagate 0
}

# RING CORE
# Each phase node owns one column with four m1 wires (two drains, two gates) across the
# channel between the nfet and pfet rows, so every node has the same wires and bus length.
proc draw_ring_core {} {
    new_cell ring_core

    set width 27.6
    set height 18.7
    set n_top 6.15            ;# main nfet w = 4, latch nfet w = 5, tops aligned
    set n_strap 6.425         ;# nfet gate contacts
    set p_bottom 11.65        ;# pfet diffusion, gates below it
    set p_strap 11.33
    set rail_vtop 17.4
    set tracks {vss 7.15 p0 7.85 p90 8.55 p180 9.25 p270 9.95 vss_top 10.65}

    # Quadrature neighbours only on adjacent tracks, vss shields outside
    dict for {net y} $tracks {
        set left [expr {[string match vss* $net] ? 0.0 : 1.1}]
        rect metal2 $left [expr {$y - 0.15}] $width [expr {$y + 0.15}]
        if {[string match vss* $net]} {
            via1 0.4 $y
            via1 [expr {$width - 0.4}] $y
        }
    }

    # COLUMNS
    # node main-center direction nmain pmain main-gate nlatch platch latch-gate
    set columns {
        p0   3.3  1 XMN1A XMP1A p90  XMN1D XMP1D p180
        p180 11.3 -1 XMN1B XMP1B p270 XMN1C XMP1C p0
        p90  16.3 1 XMN2B XMP2B p180 XMN2D XMP2D p270
        p270 24.3 -1 XMN2A XMP2A p0   XMN2C XMP2C p90
    }
    foreach {node center dir nmain pmain gmain nlatch platch glatch} $columns {
        set latch [expr {$center + 3.05 * $dir}]
        set wire_main [expr {$center - 2.0 * $dir}]
        set wire_latch [expr {$center + 2.0 * $dir}]
        set n_main [expr {$n_top - 4}]
        set n_latch [expr {$n_top - 5}]

        # Generated cell boxes: an nfet's starts 0.13 below its diffusion, a pfet's well 0.5
        device $nmain nfet_01v8_lvt [expr {$center - 1.725}] [expr {$n_main - 0.13}] w 4 l 0.5 nf 4 topc 1 botc 0
        device $nlatch nfet_01v8_lvt [expr {$latch - 0.735}] [expr {$n_latch - 0.13}] w 5 l 0.3 nf 2 topc 1 botc 0
        device $pmain pfet_01v8_lvt [expr {$center - 1.605}] [expr {$p_bottom - 0.5}] w 5 l 0.35 nf 4 topc 0 botc 1
        device $platch pfet_01v8_lvt [expr {$latch - 0.965}] [expr {$p_bottom - 0.5}] w 3 l 0.35 nf 2 topc 0 botc 1

        # nfet sources down to the vss ring, pfet sources up to the vtop tap
        foreach x [list [expr {$center - 1.58}] $center [expr {$center + 1.58}]] {
            rect metal1 [expr {$x - 0.115}] 0.45 [expr {$x + 0.115}] $n_main
        }
        foreach x [list [expr {$latch - 0.59}] [expr {$latch + 0.59}]] {
            rect metal1 [expr {$x - 0.115}] 0.45 [expr {$x + 0.115}] $n_latch
        }
        foreach x [list [expr {$center - 1.28}] $center [expr {$center + 1.28}]] {
            rect metal1 [expr {$x - 0.115}] [expr {$p_bottom + 5}] [expr {$x + 0.115}] $rail_vtop
        }
        foreach x [list [expr {$latch - 0.64}] [expr {$latch + 0.64}]] {
            rect metal1 [expr {$x - 0.115}] [expr {$p_bottom + 3}] [expr {$x + 0.115}] $rail_vtop
        }

        # Gate straps in li, out to the gate wire beside each device
        set latch_ends [lsort -real [list [expr {$wire_latch - 0.085 * $dir}] [expr {$latch + 0.495 * $dir}]]]
        foreach strap [list $n_strap $p_strap] reach {1.435 1.135} {
            set main_ends [lsort -real [list [expr {$wire_main - 0.085 * $dir}] [expr {$center + $reach * $dir}]]]
            rect locali [lindex $main_ends 0] [expr {$strap - 0.085}] [lindex $main_ends 1] [expr {$strap + 0.085}]
            rect locali [lindex $latch_ends 0] [expr {$strap - 0.085}] [lindex $latch_ends 1] [expr {$strap + 0.085}]
        }
        foreach x [list $wire_main $wire_latch] {
            mcon $x $n_strap
            mcon $x $p_strap
            rect metal1 [expr {$x - 0.13}] $n_strap [expr {$x + 0.13}] $p_strap
        }

        # The main devices' two drains join over the nfet and under the pfet, so one wire serves the column
        rect metal1 [expr {$center - 0.905}] [expr {$n_top + 0.19}] [expr {$center + 0.905}] [expr {$n_top + 0.42}]
        foreach x [list [expr {$center - 0.79}] [expr {$center + 0.79}]] {
            rect metal1 [expr {$x - 0.115}] $n_top [expr {$x + 0.115}] [expr {$n_top + 0.42}]
        }
        rect metal1 [expr {$center - 0.755}] [expr {$p_bottom - 0.42}] [expr {$center + 0.755}] [expr {$p_bottom - 0.19}]
        foreach x [list [expr {$center - 0.64}] [expr {$center + 0.64}]] {
            rect metal1 [expr {$x - 0.115}] [expr {$p_bottom - 0.42}] [expr {$x + 0.115}] $p_bottom
        }
        rect metal1 [expr {$center - 0.13}] [expr {$n_top + 0.19}] [expr {$center + 0.13}] [expr {$p_bottom - 0.19}]
        rect metal1 [expr {$latch - 0.13}] [expr {$n_top - 0.2}] [expr {$latch + 0.13}] [expr {$p_bottom + 0.1}]

        via1 $center [dict get $tracks $node]
        via1 $latch [dict get $tracks $node]
        via1 $wire_main [dict get $tracks $gmain]
        via1 $wire_latch [dict get $tracks $glatch]
    }

    # WELL AND TAPS
    rect nwell 0.85 11.05 [expr {$width - 0.85}] 17.85
    tap nsd 1.05 17.15 [expr {$width - 1.05}] 17.65
    tap_ring psd 0.15 0.15 [expr {$width - 0.15}] [expr {$height - 0.15}]

    # PORTS
    rect metal2 0 17.2 1.55 17.6
    via1 1.38 $rail_vtop
    foreach net {p0 p90 p180 p270} {
        set y [dict get $tracks $net]
        pin $net metal2 [expr {$width - 0.3}] [expr {$y - 0.15}] $width [expr {$y + 0.15}]
    }
    pin vtop metal2 0 17.2 0.3 17.6
    pin vss metal2 0 7.0 0.3 7.3
}

# BAND DAC
proc draw_ring_dac {} {
    set diode_units 5         ;# XMPD in units, moves every band together

    # Made in memory first, since load would read back a ring_dac.mag of an earlier run
    if {[lsearch -exact [cellname list allcells] ring_dac] < 0} {
        cellname create ring_dac
    }
    load ring_dac -force
    select top cell
    select area
    delete
    box 0um 0um 0um 0um

    # SHAPES
    proc ::dac_um {value} {
        return [format %.3fum $value]
    }
    proc ::dac_rect {layer x1 y1 x2 y2} {
        box [dac_um $x1] [dac_um $y1] [dac_um $x2] [dac_um $y2]
        paint $layer
    }
    proc ::dac_via {x y} {
        dac_rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        dac_rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        dac_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
    proc ::dac_track {x1 x2 y width} {
        lassign [lsort -real [list $x1 $x2]] left right
        dac_rect metal2 $left [expr {$y - $width / 2.0}] $right [expr {$y + $width / 2.0}]
    }
    proc ::dac_column {x y1 y2} {
        dac_rect metal1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]
    }

    # Tap band: diffusion, li and m1 over its full width, a contact line down the middle.
    # Bands inside the arrays leave out m1 and reach the ring through li.
    proc ::dac_tap {kind x1 y1 x2 y2 {metal 1}} {
        set contact [dict get {psd psc nsd nsc} $kind]
        dac_rect $kind $x1 $y1 $x2 $y2
        dac_rect locali $x1 $y1 $x2 $y2
        if {$metal} {
            dac_rect metal1 $x1 $y1 $x2 $y2
        }
        set xm [expr {($x1 + $x2) / 2.0}]
        set ym [expr {($y1 + $y2) / 2.0}]
        if {$x2 - $x1 > $y2 - $y1} {
            set cut [list [expr {$x1 + 0.3}] [expr {$ym - 0.085}] [expr {$x2 - 0.3}] [expr {$ym + 0.085}]]
        } else {
            set cut [list [expr {$xm - 0.085}] [expr {$y1 + 0.3}] [expr {$xm + 0.085}] [expr {$y2 - 0.3}]]
        }
        dac_rect $contact {*}$cut
        if {$metal} {
            dac_rect viali {*}$cut
        }
    }

    # Ring of tap bands with (x1, y1) and (x2, y2) as its outer corners. The side
    # bands stop short of the corners so that the contact lines never cross.
    proc ::dac_ring {kind x1 y1 x2 y2 band} {
        dac_tap $kind $x1 $y1 $x2 [expr {$y1 + $band}]
        dac_tap $kind $x1 [expr {$y2 - $band}] $x2 $y2
        dac_tap $kind $x1 [expr {$y1 + $band}] [expr {$x1 + $band}] [expr {$y2 - $band}]
        dac_tap $kind [expr {$x2 - $band}] [expr {$y1 + $band}] $x2 [expr {$y2 - $band}]
    }


    # Symmetric pairs go to the nets with the largest share still unplaced, so that
    # every net spreads from the centre outwards. Pairs left over become dummies.
    proc ::dac_interleave {pair_count totals} {
        set left $totals
        set order {}
        for {set index 0} {$index < $pair_count} {incr index} {
            set best dummy
            set best_share 0.0
            dict for {net total} $totals {
                if {$total == 0} continue
                set share [expr {double([dict get $left $net]) / $total}]
                if {$share > $best_share} {
                    set best $net
                    set best_share $share
                }
            }
            if {$best ne "dummy"} {
                dict incr left $best -1
            }
            lappend order $best
        }
        return $order
    }

    # UNIT DEVICES
    # One def each, placed by origin. Offsets below are from the generator's
    # drawing of these sizes.
    set defs {}
    foreach {kind model params} {
        source pfet_01v8_lvt {w 10 l 1 topc 1 botc 0}
        switch pfet_01v8 {w 2 l 0.15 topc 0 botc 1}
        inv_n nfet_01v8 {w 0.42 l 0.15 topc 1 botc 0}
        inv_p pfet_01v8 {w 0.84 l 0.15 topc 1 botc 0}
    } {
        box 0um 0um 0um 0um
        magic::gencell sky130::sky130_fd_pr__$model dac_$kind {*}$params nf 1 guard 0
        select cell dac_$kind
        dict set defs $kind [instance list celldef dac_$kind]
        delete
    }
    proc ::dac_place {def name x y} {
        getcell $def child 0 0 parent [dac_um $x] [dac_um $y]
        identify $name
    }

    # FLOORPLAN
    # Sources in three rows on the left, switches in one row on the right, with
    # the drain nets on m2 tracks that meet in an m1 channel between them. The
    # switch row is level with the middle source row so that its drain tracks
    # continue that row's own. The band inverters sit under the switches.
    set rows 3
    set unit_total [expr {23 + $diode_units}]   ;# b0 to b3 and the offset
    set columns [expr {int(ceil(double($unit_total) / $rows))}]
    if {$columns % 2 == 0} {
        incr columns                             ;# so that b0 gets a centre cell
    }
    set source_pitch 2.0
    set row_pitch 11.6
    set source_x0 5.0
    set row_y0 9.0
    set channel_x [expr {$source_x0 + $source_pitch * ($columns + 1) + 1.6}]
    set switch_count 23
    set switch_pitch 1.1
    set switch_x0 [expr {$channel_x + 5.0}]
    set switch_y [expr {$row_y0 + $row_pitch - 2.5}]
    set inv_n_y 1.6
    set inv_p_y 4.2
    set top_row_y [expr {$row_y0 + $row_pitch * ($rows - 1)}]
    set width [expr {$switch_x0 + $switch_pitch * ($switch_count + 1) + 3.5}]
    set height [expr {$top_row_y + 8.5}]

    # Track heights from a source row's origin, and the channel column of each net
    set track_y {vref_p 5.25 doff 4.0 db3 2.8 db2 1.6 db1 0.4 db0 -0.8 vdd -2.8}
    set channel {db0 0 db1 1 db2 2 db3 3 doff 4}
    set gate_y {db0 -1.9 db1 -2.7 db2 -3.5 db3 -4.3 doff -5.1}
    set switch_vdd_y 5.2
    set vtop_y 6.4

    # SOURCE ARRAY PLAN
    # b0 takes the centre cell and the rest come in point-symmetric pairs. An odd
    # diode unit pairs with a dummy beside the centre, in the same row, so that
    # the diode's centroid moves by a fraction of one column only.
    set centre_row [expr {($rows - 1) / 2}]
    set centre_col [expr {($columns + 1) / 2}]
    set pairs {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set col 1} {$col <= $columns} {incr col} {
            set mirror_row [expr {$rows - 1 - $row}]
            set mirror_col [expr {$columns + 1 - $col}]
            if {$row * 100 + $col < $mirror_row * 100 + $mirror_col} {
                set distance [expr {($row - $centre_row) ** 2 + ($col - $centre_col) ** 2}]
                lappend pairs [list $distance $row $col $mirror_row $mirror_col]
            }
        }
    }
    set pairs [lsort -integer -index 0 $pairs]
    set plan [dict create "$centre_row $centre_col" db0]
    if {$diode_units % 2} {
        set beside [lsearch -exact $pairs [list 1 $centre_row [expr {$centre_col - 1}] $centre_row [expr {$centre_col + 1}]]]
        lassign [lindex $pairs $beside] distance row col mirror_row mirror_col
        dict set plan "$row $col" vref_p
        dict set plan "$mirror_row $mirror_col" dummy
        set pairs [lreplace $pairs $beside $beside]
    }
    set totals [dict create db1 1 db2 2 db3 4 doff 4 vref_p [expr {$diode_units / 2}]]
    foreach pair $pairs net [dac_interleave [llength $pairs] $totals] {
        lassign $pair distance row col mirror_row mirror_col
        dict set plan "$row $col" $net
        dict set plan "$mirror_row $mirror_col" $net
    }
    for {set row 0} {$row < $rows} {incr row} {
        dict set plan "$row 0" dummy
        dict set plan "$row [expr {$columns + 1}]" dummy
    }

    # SOURCE ARRAY
    # Sources drop onto the vdd track, drains onto their net's track and gates onto
    # the vref_p track over the gate contacts. Diode units tie drain to gate and
    # dummies tie gate to source, with the drain also on vdd.
    set device_names {db0 XMUb0 db1 XMUb1 db2 XMUb2 db3 XMUb3 doff XMUoff vref_p XMPD dummy XMUdummy}
    set reach {}
    set channel_reach {}
    set pins {}
    set serial 0
    dict for {cell net} $plan {
        lassign $cell row col
        set x [expr {$source_x0 + $source_pitch * $col}]
        set y [expr {$row_y0 + $row_pitch * $row}]
        dac_place [dict get $defs source] [dict get $device_names $net]_[incr serial] $x $y
        set source [expr {$x - 0.645}]
        set drain [expr {$x + 0.645}]
        dac_via $source [expr {$y + [dict get $track_y vdd]}]
        switch $net {
            dummy {
                dac_rect metal1 [expr {$x - 0.76}] [expr {$y + 4.7}] [expr {$x - 0.3}] [expr {$y + 5.255}]
                dac_via $drain [expr {$y + [dict get $track_y vdd]}]
            }
            vref_p {
                dac_rect metal1 [expr {$x + 0.3}] [expr {$y + 4.7}] [expr {$x + 0.76}] [expr {$y + 5.255}]
            }
            default {
                dac_via $drain [expr {$y + [dict get $track_y $net]}]
                dict lappend reach "$row $net" $drain
            }
        }
        if {$net ne "dummy"} {
            dac_rect metal1 [expr {$x - 0.16}] [expr {$y + 5.025}] [expr {$x + 0.16}] [expr {$y + 5.41}]
            dac_via $x [expr {$y + [dict get $track_y vref_p]}]
        }
    }

    # Row tracks: vdd from the left tap ring, vref_p from the left column, drains
    # from their first unit to the channel
    set last_x [expr {$source_x0 + $source_pitch * ($columns + 1) + 0.8}]
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row_y0 + $row_pitch * $row}]
        dac_track 1.9 $last_x [expr {$y + [dict get $track_y vdd]}] 1.2
        dac_via 2.2 [expr {$y + [dict get $track_y vdd]}]
        dac_track 3.0 $last_x [expr {$y + [dict get $track_y vref_p]}] 0.4
        dac_via 3.2 [expr {$y + [dict get $track_y vref_p]}]
    }
    dac_column 3.2 [expr {$row_y0 + 5.05}] [expr {$top_row_y + 5.45}]

    # Well taps between the rows keep the middle row within the latch-up distance
    for {set row 1} {$row < $rows} {incr row} {
        set y [expr {$row_y0 + $row_pitch * ($row - 1) + 5.58}]
        dac_tap nsd 1.9 $y $last_x [expr {$y + 0.44}] 0
    }
    dict for {key xs} $reach {
        lassign $key row net
        set y [expr {$row_y0 + $row_pitch * $row + [dict get $track_y $net]}]
        set column_x [expr {$channel_x + 0.9 * [dict get $channel $net]}]
        dac_track [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$column_x + 0.2}] $y 0.5
        dac_via $column_x $y
        dict lappend channel_reach $net $y
    }

    # SWITCH ROW PLAN
    set switch_centre [expr {($switch_count + 1) / 2}]
    set switch_plan [dict create 0 dummy $switch_centre db0 [expr {$switch_count + 1}] dummy]
    set switch_pairs {}
    for {set offset 1} {$offset < $switch_centre} {incr offset} {
        lappend switch_pairs $offset
    }
    foreach offset $switch_pairs net [dac_interleave [llength $switch_pairs] {db1 1 db2 2 db3 4 doff 4}] {
        dict set switch_plan [expr {$switch_centre - $offset}] $net
        dict set switch_plan [expr {$switch_centre + $offset}] $net
    }

    # SWITCH ROW
    # Drains (vtop) and sources rise on m1 to the tracks above the row, gates drop
    # to their band tracks below it.
    set switch_names {db0 XMSb0 db1 XMSb1 db2 XMSb2 db3 XMSb3 doff XMSoff dummy XMSdummy}
    set middle_y [expr {$row_y0 + $row_pitch}]
    set vdd_y [expr {$middle_y + $switch_vdd_y}]
    set vtop_track [expr {$middle_y + $vtop_y}]
    set switch_reach {}
    set gate_reach {}
    dict for {col net} $switch_plan {
        set x [expr {$switch_x0 + $switch_pitch * $col}]
        dac_place [dict get $defs switch] [dict get $switch_names $net]_[incr serial] $x $switch_y
        set top [expr {$switch_y + 1.18}]
        if {$net eq "dummy"} {
            dac_rect metal1 [expr {$x - 0.335}] [expr {$switch_y - 1.255}] [expr {$x - 0.105}] [expr {$switch_y - 0.82}]
            dac_rect metal1 [expr {$x - 0.335}] $top [expr {$x - 0.105}] [expr {$vdd_y + 0.16}]
            dac_rect metal1 [expr {$x + 0.105}] $top [expr {$x + 0.335}] [expr {$vdd_y + 0.16}]
            dac_rect metal1 [expr {$x - 0.335}] [expr {$vdd_y - 0.16}] [expr {$x + 0.335}] [expr {$vdd_y + 0.16}]
            dac_via $x $vdd_y
            continue
        }
        set source_y [expr {$middle_y + [dict get $track_y $net]}]
        set gate_track [expr {$switch_y + [dict get $gate_y $net]}]
        dac_rect metal1 [expr {$x - 0.335}] $top [expr {$x - 0.105}] $source_y
        dac_via [expr {$x - 0.22}] $source_y
        dac_rect metal1 [expr {$x + 0.105}] $top [expr {$x + 0.335}] $vtop_track
        dac_via [expr {$x + 0.22}] $vtop_track
        dac_column $x [expr {$switch_y - 1.025}] $gate_track
        dac_via $x $gate_track
        dict lappend switch_reach $net [expr {$x - 0.22}]
        dict lappend gate_reach $net $x
    }
    dac_tap nsd [expr {$switch_x0 - 0.6}] [expr {$switch_y + 1.56}] [expr {$width - 1.9}] [expr {$switch_y + 2.0}] 0
    dac_track [expr {$switch_x0 - 0.4}] [expr {$width - 1.9}] $vdd_y 0.5
    dac_via [expr {$width - 2.2}] $vdd_y
    dac_track [expr {$switch_x0 + $switch_pitch}] $width $vtop_track 1.0
    dict for {net xs} $switch_reach {
        set y [expr {$middle_y + [dict get $track_y $net]}]
        set column_x [expr {$channel_x + 0.9 * [dict get $channel $net]}]
        dac_track [expr {$column_x - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] $y 0.5
        dac_via $column_x $y
        dict lappend channel_reach $net $y
    }

    # CHANNEL
    dict for {net ys} $channel_reach {
        set column_x [expr {$channel_x + 0.9 * [dict get $channel $net]}]
        dac_rect metal1 [expr {$column_x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] \
            [expr {$column_x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    }

    # BAND INVERTERS
    # The nfet sits below the well and the pfet above its tap ring, joined by m2
    # across the ring. Each output rises on m1 between two switch columns.
    for {set bit 0} {$bit < 4} {incr bit} {
        set riser [expr {$switch_x0 + $switch_pitch * (2 + 6 * $bit) + 0.55}]
        set x [expr {$riser - 0.22}]
        set input_x [expr {$x - 0.8}]
        dac_place [dict get $defs inv_n] XMBN$bit $x $inv_n_y
        dac_place [dict get $defs inv_p] XMBP$bit $x $inv_p_y

        dac_rect metal1 [expr {$x - 0.335}] 0.5 [expr {$x - 0.105}] [expr {$inv_n_y - 0.365}]
        dac_rect metal1 [expr {$x - 0.335}] 2.9 [expr {$x - 0.105}] [expr {$inv_p_y - 0.6}]
        dac_rect metal1 [expr {$x - 0.96}] [expr {$inv_n_y + 0.215}] [expr {$x + 0.145}] [expr {$inv_n_y + 0.445}]
        dac_rect metal1 [expr {$x - 0.96}] [expr {$inv_p_y + 0.445}] [expr {$x + 0.145}] [expr {$inv_p_y + 0.675}]
        dac_rect metal2 [expr {$input_x - 0.16}] 0 [expr {$input_x + 0.16}] [expr {$inv_p_y + 0.72}]
        dac_via $input_x [expr {$inv_n_y + 0.33}]
        dac_via $input_x [expr {$inv_p_y + 0.56}]

        set output_top [expr {$inv_p_y + 1.0}]
        dac_rect metal2 [expr {$riser - 0.16}] [expr {$inv_n_y - 0.315}] [expr {$riser + 0.16}] $output_top
        dac_via $riser [expr {$inv_n_y - 0.155}]
        dac_via $riser [expr {$inv_p_y - 0.18}]
        dac_via $riser $output_top
        set gate_track [expr {$switch_y + [dict get $gate_y db$bit]}]
        dac_column $riser $output_top $gate_track
        dac_via $riser $gate_track
        dict lappend gate_reach db$bit $riser

        dict set pins band$bit [list [expr {$input_x - 0.16}] 0 [expr {$input_x + 0.16}] 0.5]
    }

    # Gate tracks, the offset switch's running on to the vss ring
    dict for {net xs} $gate_reach {
        set y [expr {$switch_y + [dict get $gate_y $net]}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
        if {$net eq "doff"} {
            set right [expr {$width - 0.2}]
            dac_via [expr {$width - 0.45}] $y
        }
        dac_track [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] $right $y 0.5
    }

    # WELL AND TAPS
    dac_rect nwell 1.6 2.3 [expr {$width - 1.6}] [expr {$height - 1.6}]
    dac_ring nsd 1.9 2.6 [expr {$width - 1.9}] [expr {$height - 1.9}] 0.6
    dac_ring psd 0.2 0.2 [expr {$width - 0.2}] [expr {$height - 0.2}] 0.6
    dac_rect metal1 0 0 $width 0.9
    dac_rect metal1 0 [expr {$height - 0.9}] $width $height
    dac_rect metal1 0 0 0.9 $height
    dac_rect metal1 [expr {$width - 0.9}] 0 $width $height

    # PORTS
    set vdd_port [expr {$row_y0 + [dict get $track_y vdd]}]
    set vref_port [expr {$middle_y + [dict get $track_y vref_p]}]
    set vss_port [expr {$row_y0 + 6.8}]
    dac_track 0 2.0 $vdd_port 1.2
    dac_track 0 3.2 $vref_port 0.4
    dac_track 0 0.9 $vss_port 0.6
    dac_via 0.45 $vss_port
    dict set pins vref_p [list 0 [expr {$vref_port - 0.2}] 0.5 [expr {$vref_port + 0.2}]]
    dict set pins vtop [list [expr {$width - 0.5}] [expr {$vtop_track - 0.5}] $width [expr {$vtop_track + 0.5}]]
    dict set pins vdd [list 0 [expr {$vdd_port - 0.6}] 0.5 [expr {$vdd_port + 0.6}]]
    dict set pins vss [list 0 [expr {$vss_port - 0.3}] 0.5 [expr {$vss_port + 0.3}]]
    set index 0
    foreach name {vref_p vtop band0 band1 band2 band3 vdd vss} {
        lassign [dict get $pins $name] x1 y1 x2 y2
        box [dac_um $x1] [dac_um $y1] [dac_um $x2] [dac_um $y2]
        label $name center metal2
        port make [incr index]
    }

    save ring_dac
}

# BIAS
proc draw_ring_bias {} {
    # A ring_bias.mag left by an earlier run would be read back without its generated
    # devices, so the cell is made in memory first and load then never reads the file.
    if {[lsearch -exact [cellname list allcells] ring_bias] < 0} {
        cellname create ring_bias
    }
    load ring_bias -force
    select top cell
    select area
    delete
    select clear

    namespace eval ::ring_bias {
        variable device [dict create]
        variable track [dict create]
        variable span [dict create]

        # SHAPES
        proc um {value} {
            return [format %.3fum $value]
        }
        proc rect {layer x1 y1 x2 y2} {
            box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
                [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
            paint $layer
        }
        proc column {x y1 y2} {
            rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
        }

        # Via1 with its extra enclosure along a vertical m1 and a horizontal m2.
        proc via1 {x y} {
            rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
            rect metal2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
            rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        }
        # The same along a horizontal m1 (a gate bar).
        proc via1_across {x y} {
            rect metal1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
            rect metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
            rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        }
        # Via2 and via3 up to a plate; the m3 between them stays a small island.
        proc via_up {x y top} {
            rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
            rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
            if {$top eq "metal4"} {
                rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
                rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
            }
        }

        # TRACKS
        # Horizontal m2 at a fixed height, as long as the vias landed on it.
        proc hook {name x} {
            variable span
            if {[dict exists $span $name]} {
                lassign [dict get $span $name] left right
                dict set span $name [list [expr {min($left, $x)}] [expr {max($right, $x)}]]
            } else {
                dict set span $name [list $x $x]
            }
        }
        proc y {name} {
            variable track
            return [dict get $track $name]
        }
        proc land {name x} {
            via1 $x [y $name]
            hook $name $x
        }
        proc draw_tracks {} {
            variable span
            dict for {name range} $span {
                lassign $range left right
                set yc [y $name]
                variable width
                set left [expr {max($left - 0.18, 0)}]
                set right [expr {min($right + 0.18, $width)}]
                rect metal2 $left [expr {$yc - 0.15}] $right [expr {$yc + 0.15}]
            }
        }

        # DEVICES
        # Kit devices placed by the lower left of their boundary.
        proc mos {name model x y w l nf side} {
            variable device
            set kind [string index $model 0]
            set height [expr {$w + ($kind eq "p" ? 1.31 : 1.26)}]
            box [um $x] [um $y] [um $x] [um $y]
            magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf \
                topc [expr {$side eq "top"}] botc [expr {$side eq "bottom"}] guard 1
            dict set device $name [dict create x $x y $y w $w l $l nf $nf kind $kind side $side height $height]
        }
        proc mos_hung {name model x top w l nf} {
            set height [expr {$w + ([string index $model 0] eq "p" ? 1.31 : 1.26)}]
            mos $name $model $x [expr {$top - $height}] $w $l $nf top
        }
        proc get {name key} {
            variable device
            return [dict get $device $name $key]
        }
        proc stripe {name k} {
            return [expr {[get $name x] + 0.57 + $k * ([get $name l] + 0.29)}]
        }
        proc diff_range {name} {
            set bottom [expr {[get $name y] + ([get $name side] eq "top" ? 0.475 : 0.785)}]
            return [list $bottom [expr {$bottom + [get $name w]}]]
        }
        proc pad_range {name} {
            if {[get $name side] eq "bottom"} {
                set low [expr {[get $name y] + 0.395}]
            } else {
                set low [expr {[lindex [diff_range $name] 1] + ([get $name kind] eq "p" ? 0.205 : 0.16)}]
            }
            return [list $low [expr {$low + 0.23}]]
        }
        proc pad_x {name k} {
            set center [expr {[get $name x] + 0.715 + [get $name l] / 2.0 + $k * ([get $name l] + 0.29)}]
            set half [expr {max([get $name l] - 0.04, 0.29) / 2.0}]
            return [list [expr {$center - $half}] [expr {$center + $half}]]
        }

        # Fingers run straight to their track.
        proc sd {name fingers net} {
            lassign [diff_range $name] bottom top
            foreach k $fingers {
                set x [stripe $name $k]
                set yt [y $net]
                if {$yt < $bottom} {
                    column $x $yt $bottom
                } else {
                    column $x $top $yt
                }
                land $net $x
            }
        }
        # One m1 bar over the gate pads of a run of abutting devices.
        proc bar {first last {left ""} {right ""}} {
            lassign [pad_range $first] y1 y2
            if {$left eq ""} {
                set left [lindex [pad_x $first 0] 0]
            }
            if {$right eq ""} {
                set right [lindex [pad_x $last [expr {[get $last nf] - 1}]] 1]
            }
            rect metal1 $left $y1 $right $y2
            return [expr {($y1 + $y2) / 2.0}]
        }
        # Diode: the end finger joins the bar across the pad gap.
        proc bridge {name k} {
            set x [stripe $name $k]
            lassign [diff_range $name] bottom top
            lassign [pad_range $name] y1 y2
            if {[get $name side] eq "top"} {
                column $x [expr {$top - 0.1}] $y2
            } else {
                column $x $y1 [expr {$bottom + 0.1}]
            }
        }
        # Single gate taken sideways to the ring line at x and along it to a track.
        proc gate_line {name x net} {
            lassign [pad_range $name] y1 y2
            rect metal1 [expr {$x - 0.115}] $y1 [lindex [pad_x $name 0] 1] $y2
            column $x [expr {($y1 + $y2) / 2.0}] [y $net]
            land $net $x
        }

        # Resistor stripes of w 0.35 at a 0.83 pitch; the heads are 2.1 um long.
        proc res {name model x y l nx} {
            variable device
            box [um $x] [um $y] [um $x] [um $y]
            magic::gencell sky130::sky130_fd_pr__$model $name w 0.35 l $l nx $nx guard 1
            dict set device $name [dict create x $x y $y l $l nx $nx height [expr {$l + 5.29}]]
        }
        proc head_x {name k} {
            return [expr {[get $name x] + 0.74 + 0.83 * $k}]
        }
        proc head_top {name} {
            return [expr {[get $name y] + [get $name height] - 0.595}]
        }
        # Series chain in li, both ends at the top (nx even).
        proc chain {name} {
            set top [expr {[get $name y] + [get $name height]}]
            set bottom [get $name y]
            for {set k 0} {$k < [get $name nx] - 1} {incr k} {
                set left [expr {[head_x $name $k] - 0.175}]
                set right [expr {[head_x $name [expr {$k + 1}]] + 0.175}]
                if {$k % 2 == 0} {
                    rect locali $left [expr {$bottom + 0.565}] $right [expr {$bottom + 0.915}]
                } else {
                    rect locali $left [expr {$top - 0.915}] $right [expr {$top - 0.565}]
                }
            }
        }

        # MIM plate, placed by the lower left of its metal3
        proc plate {name side x y} {
            box [um $x] [um $y] [um $x] [um $y]
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $side l $side
        }

        # Substrate ring, 0.5 um of tap with li and m1 on it.
        proc tap_band {x1 y1 x2 y2} {
            rect psd $x1 $y1 $x2 $y2
            rect locali $x1 $y1 $x2 $y2
            rect metal1 $x1 $y1 $x2 $y2
            if {$x2 - $x1 > $y2 - $y1} {
                set cut [list [expr {$x1 + 0.3}] [expr {$y1 + 0.165}] [expr {$x2 - 0.3}] [expr {$y2 - 0.165}]]
            } else {
                set cut [list [expr {$x1 + 0.165}] [expr {$y1 + 0.3}] [expr {$x2 - 0.165}] [expr {$y2 - 0.3}]]
            }
            rect psc {*}$cut
            rect mcon {*}$cut
        }
        proc pin {name x1 y1 x2 y2} {
            rect metal2 $x1 $y1 $x2 $y2
            box [um $x1] [um $y1] [um $x2] [um $y2]
            label $name c metal2
            port make
        }
    }
    namespace eval ::ring_bias {
        variable width 67.3
        variable height 62.65

        # FLOORPLAN
        # Rows from the top: pfets hung from one line, channel c1, the V-to-I and timer
        # nfets standing on one line, c2, the two L = 4 rows facing c3, c4, then the
        # resistors under the MIM plates. Fingers run straight into the channel they face
        # and gates meet on bars on the far side. Devices of unequal height keep a 0.6 um
        # gap, since abutted rings of different lengths put their contacts too close.
        # The c1 heights are ordered so that a pfet finger coming down never meets an
        # nfet finger of another net coming up.
        set levels {nfix vdd {nbias nobias vref_p} {s2 nfix_f} vss {pq startb} tmr {start s1}}
        for {set level 0} {$level < [llength $levels]} {incr level} {
            foreach net [lindex $levels $level] {
                dict set track $net [expr {55.4 - 0.6 * $level}]
            }
        }
        dict set track c2.vr 40.2
        dict set track c2.vctrl 40.8
        dict set track c2.pq 40.8
        dict set track c3.pq 34.1
        dict set track c3.vref_p 34.7
        dict set track c3.vss 35.3
        dict set track c3.nfix 35.9
        dict set track c4.vr 29.5
        dict set track c4.vdd 30.1

        # PFET ROW
        set top 61.31
        mos_hung mpb pfet_01v8_lvt 2.4 $top 4 1 1
        mos_hung mpn2 pfet_01v8_lvt 4.83 $top 4 1 6
        mos_hung mpt pfet_01v8_lvt 14.31 $top 0.5 2 1
        # W = 3.08 per finger, which the generator draws for 3.075 anyway
        mos_hung mpn pfet_01v8_lvt 18.34 $top 3.08 2 8
        mos_hung mpq pfet_01v8_lvt 38.4 $top 3 2 4
        mos_hung msp pfet_01v8 49.3 $top 4 0.15 1
        mos_hung mdp pfet_01v8 51.48 $top 0.42 8 1
        mos_hung mip pfet_01v8 60.91 $top 0.42 1 1
        mos_hung mip2 pfet_01v8 63.94 $top 0.84 0.15 1

        # ibias mirrors share one bar
        set ibias_y [bar mpb mpt 2.855]
        bridge mpb 0
        via1_across 6.045 $ibias_y
        sd mpb 1 vdd
        sd mpn2 {0 2 4 6} nfix
        sd mpn2 {1 3 5} vdd
        sd mpt 0 tmr
        sd mpt 1 vdd

        bar mpn mpq
        bridge mpq 0
        sd mpn {0 2 4 6 8} vdd
        sd mpn {1 3 5 7} nbias
        sd mpq {0 2 4} pq
        sd mpq {1 3} vdd

        gate_line msp 49.0 startb
        sd msp 0 nfix_f
        sd msp 1 nfix
        gate_line mdp 51.18 vss
        sd mdp 0 nobias
        sd mdp 1 vdd
        gate_line mip 60.91 tmr
        sd mip 0 start
        sd mip 1 vdd
        gate_line mip2 63.64 start
        sd mip2 0 startb
        sd mip2 1 vdd

        # one well under the whole row, filling the gaps left between rings
        rect nwell 2.135 55.735 65.785 61.575
        # the n-well rings reach vdd through the last source finger
        rect locali [expr {[stripe mip2 1] - 0.085}] 59.9 65.605 60.2

        # V-TO-I ROW
        # XMI1 (a) and XMI2 (b) as single fingers in the order a b b a.
        set base 41.4
        mos mi_a1 nfet_01v8_lvt 2.4 $base 8 0.5 1 bottom
        mos mi_b1 nfet_01v8_lvt 4.33 $base 8 0.5 1 bottom
        mos mi_b2 nfet_01v8_lvt 6.26 $base 8 0.5 1 bottom
        mos mi_a2 nfet_01v8_lvt 8.19 $base 8 0.5 1 bottom
        sd mi_a1 0 vref_p
        sd mi_a1 1 s1
        sd mi_b1 0 s2
        sd mi_b1 1 vdd
        sd mi_b2 0 vdd
        sd mi_b2 1 s2
        sd mi_a2 0 s1
        sd mi_a2 1 vref_p
        foreach name {mi_a1 mi_a2} {
            lassign [pad_x $name 0] left right
            set x [expr {($left + $right) / 2.0}]
            column $x [lindex [pad_range $name] 0] [y c2.vctrl]
            land c2.vctrl $x
        }
        bar mi_b1 mi_b2
        column 6.26 [lindex [pad_range mi_b1] 0] [y c2.vr]
        land c2.vr 6.26

        res rdeg res_high_po_0p35 10.72 $base 2.78 1
        column [head_x rdeg 0] [head_top rdeg] [y s2]
        land s2 [head_x rdeg 0]
        rect metal1 [expr {[head_x rdeg 0] - 0.125}] 42.0 12.615 42.3
        column 12.5 42.0 [y s1]
        land s1 12.5

        # nfix drops between XMI and XRDEG onto the XMNB2 bar
        column 10.42 39.25 [y nfix]
        land nfix 10.42

        mos mnt1 nfet_01v8 12.8 $base 5 1 4 bottom
        mos mnt2 nfet_01v8 19.1 $base 5 1 4 bottom
        mos mnb nfet_01v8 26.0 $base 4 1 10 bottom
        bar mnt1 mnb
        bridge mnb 0
        sd mnt1 {0 2 4} vss
        sd mnt1 {1 3} s1
        sd mnt2 {0 2 4} vss
        sd mnt2 {1 3} s2
        sd mnb {0 2 4 6 8 10} nbias
        sd mnb {1 3 5 7 9} vss

        # pq leaves c1 past XMNB and meets the L = 4 rows at x = 29.28
        column 40.04 [y c2.pq] [y pq]
        land pq 40.04
        land c2.pq 40.04

        # TIMER NFETS
        mos msn nfet_01v8 41.2 $base 2 0.15 1 bottom
        mos mdn nfet_01v8 43.38 $base 1 1 1 bottom
        mos mr nfet_01v8 46.41 $base 0.42 0.15 1 bottom
        mos min nfet_01v8 47.99 $base 0.42 1 1 bottom
        mos min2 nfet_01v8 50.42 $base 0.42 0.15 1 bottom
        gate_line msn 41.2 start
        sd msn 0 nfix
        sd msn 1 nfix_f
        gate_line mdn 43.08 nfix
        sd mdn 0 nobias
        sd mdn 1 vss
        gate_line mr 46.11 nobias
        sd mr 0 tmr
        sd mr 1 vss
        gate_line min 47.99 tmr
        sd min 0 start
        sd min 1 vss
        gate_line min2 50.42 start
        sd min2 0 startb
        sd min2 1 vss

        # L = 4 ROWS
        # XMNF in two halves of eight fingers, one in each row.
        mos mnb2 nfet_01v8 2.4 36.5 2 4 6 top
        mos mnf_a nfet_01v8 29.28 36.5 2 4 8 top
        mos mq nfet_01v8 2.4 30.4 2 4 5 bottom
        mos mnf_b nfet_01v8 29.28 30.4 2 4 8 bottom
        bar mnb2 mnb2 2.855
        bridge mnb2 0
        sd mnb2 {0 2 4 6} c3.nfix
        sd mnb2 {1 3 5} c3.vss
        bar mnf_a mnf_a "" 65.815
        sd mnf_a {0 2 4 6 8} c3.vref_p
        sd mnf_a {1 3 5 7} c3.vss
        set yq [bar mq mq]
        sd mq {0 2 4} c3.pq
        sd mq {1 3 5} c3.vss
        bar mnf_b mnf_b "" 65.815
        sd mnf_b {0 2 4 6 8} c3.vref_p
        sd mnf_b {1 3 5 7} c3.vss
        # the XMQ and XMNF bars meet in m2 over the XRF riser
        via1_across 23.9 $yq
        via1_across 30.4 $yq
        rect metal2 23.72 [expr {$yq - 0.15}] 30.58 [expr {$yq + 0.15}]

        column 29.28 [y c3.pq] [y c2.pq]
        land c3.pq 29.28
        land c2.pq 29.28

        # RESISTORS AND PLATES
        res rf res_xhigh_po_0p35 5.3 1.1 22.33 26
        res rtop res_high_po_0p35 34.0 9.93 13.5 8
        res rbot res_high_po_0p35 41.29 9.93 13.5 8
        foreach name {rf rtop rbot} {
            chain $name
        }

        # nfix_f runs up from the XRF end through the XMQ bar to the XCF plate
        set x [head_x rf 0]
        column $x [head_top rf] 31.8
        via1 $x 31.55
        via_up $x 31.55 metal4
        plate cf 28.3 1.2 1.2
        rect metal4 [expr {$x - 0.2}] 29.3 [expr {$x + 0.2}] 31.75
        via_up 30.5 2.0 metal3
        rect metal2 30.3 0.2 30.7 2.2
        via1 30.5 0.38

        set x [head_x rf 25]
        column $x [head_top rf] [y c3.nfix]
        land c3.nfix $x

        set x [head_x rtop 0]
        column $x [head_top rtop] [y c4.vdd]
        land c4.vdd $x
        rect metal1 [expr {[head_x rtop 7] - 0.125}] 27.0 [expr {[head_x rbot 0] + 0.125}] 27.3
        column 41.29 27.0 [y c4.vr]
        land c4.vr 41.29
        via_up 41.29 [y c4.vr] metal4
        rect metal1 [expr {[head_x rbot 7] - 0.125}] 26.85 [expr {$width - 0.3}] 27.15

        plate cvr 16 32.6 11.5
        rect metal4 41.09 27.3 41.49 29.7
        via1 49.6 27.0
        via_up 49.6 27.0 metal3

        plate ct 12 51.8 49.1
        rect metal4 49.95 [expr {[y tmr] - 0.2}] 52.4 [expr {[y tmr] + 0.2}]
        via_up 50.15 [y tmr] metal4
        hook tmr 50.15
        via_up 64.9 [y vss] metal3

        # SIDE COLUMNS
        column 1.0 [y c4.vr] [y c2.vr]
        land c4.vr 1.0
        land c2.vr 1.0
        column 1.6 [y c3.vref_p] [y vref_p]
        land c3.vref_p 1.6
        land vref_p 1.6
        column 65.7 $yq [y nfix_f]
        land nfix_f 65.7
        column 66.3 [y c4.vdd] [y vdd]
        land c4.vdd 66.3
        land vdd 66.3

        # GUARD RING AND PORTS
        tap_band 0.13 0.13 [expr {$width - 0.13}] 0.63
        tap_band 0.13 [expr {$height - 0.63}] [expr {$width - 0.13}] [expr {$height - 0.13}]
        tap_band 0.13 0.13 0.63 [expr {$height - 0.13}]
        tap_band [expr {$width - 0.63}] 0.13 [expr {$width - 0.13}] [expr {$height - 0.13}]
        foreach net {vss c3.vss} {
            land $net 0.38
            land $net [expr {$width - 0.38}]
        }
        hook vdd $width
        hook vss $width
        hook c3.vref_p $width
        hook c2.vctrl 0
        draw_tracks

        rect metal2 0 [expr {$ibias_y - 0.15}] 6.225 [expr {$ibias_y + 0.15}]
        pin vctrl 0 [expr {[y c2.vctrl] - 0.2}] 1.0 [expr {[y c2.vctrl] + 0.2}]
        pin ibias 0 [expr {$ibias_y - 0.2}] 1.0 [expr {$ibias_y + 0.2}]
        pin vref_p [expr {$width - 1.0}] [expr {[y c3.vref_p] - 0.2}] $width [expr {[y c3.vref_p] + 0.2}]
        pin vdd [expr {$width - 1.0}] [expr {[y vdd] - 0.2}] $width [expr {[y vdd] + 0.2}]
        pin vss [expr {$width - 1.0}] [expr {[y vss] - 0.2}] $width [expr {[y vss] + 0.2}]

        # FIXED_BBOX is read in the units in force when it is set
        set saved [lindex [units] 0]
        units internal
        box [um 0] [um 0] [um $width] [um $height]
        property FIXED_BBOX [box values]
        units $saved
    }
    namespace delete ::ring_bias
    select clear
    save ring_bias
}

# TOP CELL
proc via2 {x1 y1 x2 y2} {
    rect metal2 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect metal3 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect via2 $x1 $y1 $x2 $y2
}

proc place {cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# The bias block is the tallest and takes vctrl and ibias on the left edge. The DAC
# follows so that vref_p crosses one channel, and the core ends the row so that its
# phase buses stop on the right edge beside the buffers.
proc draw_ring {} {
    draw_ring_core
    draw_ring_dac
    draw_ring_bias
    new_cell ring

    set width 166.0
    set height 68.5
    set dac_x 72.3            ;# 5 um channel for the supply straps
    set dac_y 11.85           ;# vref_p level with the bias port
    set core_x 138.4
    set core_y 21.45          ;# vtop level with the DAC port

    place ring_bias 0 3
    place ring_dac $dac_x $dac_y
    place ring_core $core_x $core_y

    # RAILS
    rect metal3 0 0 $width 2
    rect metal3 0 66.5 $width $height
    pin vss metal3 0 0 1 2
    pin vdd metal3 0 66.5 1 $height

    # BIAS TO DAC CHANNEL
    # vdd and vss straps
    rect metal3 68.3 17.45 69.3 66.5
    rect metal3 70.3 2 71.3 56.2

    # bias ports
    rect metal2 66.3 57.6 69.3 58.0
    via2 68.66 57.66 68.94 57.94
    rect metal2 66.3 55.8 71.3 56.2
    via2 70.66 55.86 70.94 56.14
    rect metal2 66.3 37.5 72.8 37.9

    # DAC ports
    rect metal2 68.3 17.45 72.8 18.65
    via2 68.5 17.6 69.1 18.5
    rect metal2 70.3 27.35 72.8 27.95
    via2 70.5 27.51 71.1 27.79

    # DAC TO CORE
    rect metal2 137.3 38.35 138.9 39.35

    # The core's vss goes straight down to the rail, not through the DAC's guard ring.
    rect metal3 151.2 2 153.2 20.75
    rect metal2 151.2 20.2 153.2 22.05
    via2 151.3 20.35 153.1 20.63
    rect via1 151.3 21.72 153.1 21.98

    # PORTS
    pin vctrl metal2 0 43.6 1.0 44.0
    pin ibias metal2 0 63.595 1.0 63.995
    foreach bit {0 1 2 3} x {37.17 43.77 50.37 56.97} {
        set left [expr {$dac_x + $x}]
        rect metal2 $left 0 [expr {$left + 0.32}] [expr {$dac_y + 0.5}]
        pin band$bit metal2 $left 0 [expr {$left + 0.32}] 0.5
    }
    foreach net {p0 p90 p180 p270} y {7.85 8.55 9.25 9.95} {
        set y [expr {$core_y + $y}]
        pin $net metal2 [expr {$width - 0.3}] [expr {$y - 0.15}] $width [expr {$y + 0.15}]
    }
}

draw_ring
gds write ring.gds
quit -noprompt
