snap internal

# SHAPES
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Via1 with its m1 landing stretched along x or y, and m2 stretched along y for a vertical wire.
proc via1 {x y {m1 y} {m2 y}} {
    set m1x [expr {$m1 eq "x" ? 0.16 : 0.13}]
    set m1y [expr {$m1 eq "x" ? 0.13 : 0.16}]
    set m2x [expr {$m2 eq "x" ? 0.16 : 0.13}]
    set m2y [expr {$m2 eq "x" ? 0.13 : 0.16}]
    rect metal1 [expr {$x - $m1x}] [expr {$y - $m1y}] [expr {$x + $m1x}] [expr {$y + $m1y}]
    rect metal2 [expr {$x - $m2x}] [expr {$y - $m2y}] [expr {$x + $m2x}] [expr {$y + $m2y}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Vertical m2 wire between two via centres
proc riser {x y1 y2} {
    rect metal2 [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}]
}

proc trunk {y x1 x2} {
    rect metal3 [expr {min($x1, $x2) - 0.165}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.165}] [expr {$y + 0.15}]
}

# A 0.5 um substrate or well tap strip with li and m1 along its length.
proc tap {kind x1 y1 x2 y2} {
    set contact [dict get {psd psc nsd nsc} $kind]
    rect $kind $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    rect viali [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    if {$x2 - $x1 > $y2 - $y1} {
        rect locali [expr {$x1 + 0.085}] [expr {$y1 + 0.165}] [expr {$x2 - 0.085}] [expr {$y2 - 0.165}]
        rect metal1 [expr {$x1 + 0.105}] [expr {$y1 + 0.05}] [expr {$x2 - 0.105}] [expr {$y2 - 0.05}]
    } else {
        rect locali [expr {$x1 + 0.165}] [expr {$y1 + 0.085}] [expr {$x2 - 0.165}] [expr {$y2 - 0.085}]
        rect metal1 [expr {$x1 + 0.05}] [expr {$y1 + 0.105}] [expr {$x2 - 0.05}] [expr {$y2 - 0.105}]
    }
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

# DEVICES
# One generated def for each size, placed by its origin, which the generator puts at the
# centre of the fingers. The offsets below are from its drawing of these sizes.
proc make_def {key model params} {
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$model def_$key {*}$params guard 0
    select cell def_$key
    set def [instance list celldef def_$key]
    delete
    select clear
    return $def
}

proc place {def name x y} {
    getcell $def child 0 0 parent [um $x] [um $y]
    identify $name
}

proc column_down {x y_bottom y_top} {
    rect metal1 [expr {$x - 0.115}] $y_bottom [expr {$x + 0.115}] $y_top
}

proc draw_cp_slice {} {
    new_cell cp_slice

    set width 28.0
    set height 27.6

    set defs [dict create]
    foreach {key model params} {
        mirror_p pfet_01v8 {w 4 l 1 nf 3 topc 0 botc 1}
        copy_p pfet_01v8 {w 1 l 1 nf 1 topc 0 botc 1}
        diode_p pfet_01v8 {w 2 l 1 nf 4 topc 0 botc 1}
        cascode_p pfet_01v8_lvt {w 3 l 0.5 nf 10 topc 0 botc 1}
        switch_p pfet_01v8_lvt {w 2 l 0.35 nf 2 topc 1 botc 1}
        switch_n nfet_01v8_lvt {w 1 l 0.15 nf 2 topc 1 botc 1}
        cascode_n nfet_01v8_lvt {w 1 l 0.5 nf 6 topc 1 botc 0}
        mirror_n nfet_01v8 {w 2.06 l 1 nf 3 topc 1 botc 0}
        copy_n nfet_01v8 {w 0.5 l 1 nf 1 topc 1 botc 0}
        follower_p pfet_01v8_lvt {w 2 l 1 nf 2 topc 1 botc 0}
        logic_n nfet_01v8 {w 0.42 l 0.15 nf 1 topc 1 botc 0}
        logic_p pfet_01v8 {w 0.42 l 0.15 nf 1 topc 0 botc 1}
    } {
        dict set defs $key [make_def $key $model $params]
    }

    # FLOORPLAN
    # Sink mirror and logic at the bottom over the vss rail, then the sink cascode and the
    # n steering gates, a channel of m3 buses, the p steering gates and the source cascode,
    # and the source mirror under the vdd rail. Every bus crosses the tile on m3, so seven
    # tiles side by side join their buses, rails and wells.
    set y_n1 2.0
    set y_n2 6.0
    set y_p2 18.3
    set y_p1 24.2
    set y_logic_p 22.6
    set switch_a 12.0            ;# up pair, n and p on one axis so xp is one riser
    set switch_b 16.1            ;# down pair, likewise for xn
    set bus_y0 7.05
    set bus_pitch 0.65
    # The steering gates stay below vctrl and vdump, so no gate riser crosses an output riser,
    # and vss lines shield the two outputs from the gates and the cascode drains.
    # A vss line parts the bias buses from the steering gates, and another parts the up pair
    # from the down pair. An edge that reaches a cascode gate or the other pair makes the
    # charge of a pulse depend on the time between the up and down edges.
    set buses {vcn vbn vbp gp shield_bias up upb shield_pairs dn dnb shield_low vctrl vdump shield_high xn xp vcp}
    foreach net $buses {
        dict set bus $net [expr {$bus_y0 + $bus_pitch * [lsearch -exact $buses $net]}]
    }
    set gn_y 3.9
    set enb_y 4.55
    set gp_top_y 21.2

    place [dict get $defs mirror_n] XM22 4.0 [expr {$y_n1 + 0.2}]
    place [dict get $defs copy_n] XM9 8.9 [expr {$y_n1 + 0.01}]
    place [dict get $defs logic_n] XM6 12.0 $y_n1
    place [dict get $defs logic_n] XM5 17.5 $y_n1
    place [dict get $defs logic_n] XM3 19.0 $y_n1
    place [dict get $defs logic_n] XM2 20.5 $y_n1
    place [dict get $defs cascode_n] XM21 4.0 $y_n2
    place [dict get $defs switch_n] XM14_16 $switch_a $y_n2
    place [dict get $defs switch_n] XM17_19 $switch_b $y_n2
    place [dict get $defs follower_p] XM8 24.0 $y_n2
    place [dict get $defs cascode_p] XM12 5.0 $y_p2
    place [dict get $defs switch_p] XM13_15 $switch_a $y_p2
    place [dict get $defs switch_p] XM18_20 $switch_b $y_p2
    place [dict get $defs diode_p] XM10 24.0 $y_p2
    place [dict get $defs mirror_p] XM11 5.0 $y_p1
    place [dict get $defs copy_p] XM7 9.0 $y_logic_p
    place [dict get $defs logic_p] XM4 19.0 $y_logic_p
    place [dict get $defs logic_p] XM1 20.5 $y_logic_p

    # RAILS, WELLS AND TAPS
    # Taps stop 0.45 um short of the sides so that the implants of two abutted tiles stay
    # 0.55 um apart instead of leaving a sliver between them.
    rect metal1 0 0 $width 0.6
    tap psd 0.45 0.05 [expr {$width - 0.45}] 0.55
    rect metal1 0 [expr {$height - 0.6}] $width $height
    tap nsd 0.45 [expr {$height - 0.55}] [expr {$width - 0.45}] [expr {$height - 0.05}]
    rect nwell 0 16.2 $width [expr {$height + 0.2}]

    # XM8 sits in a well of its own, tied to its source, so that vcn is one lvt Vsg over gp.
    rect nwell 22.385 4.51 26.9 7.32
    tap nsd 26.1 4.9 26.6 6.9
    rect metal1 25.175 5.0 26.55 5.3

    # SINK MIRROR
    # XM22 keeps the single finger of the vbn_cp diode it copies, between dummies. The left
    # dummy is tied to vss, the right one to sn, with which it shares a column.
    column_down 2.065 0.6 1.015
    column_down 3.355 0.6 1.015
    rect metal1 1.95 3.075 2.18 3.465
    rect metal1 1.95 3.235 3.19 3.465
    rect metal1 5.82 3.075 6.05 3.465
    rect metal1 4.81 3.235 6.05 3.465
    via1 4.0 3.395
    riser 4.0 3.395 $gn_y
    via2 4.0 $gn_y
    via1 4.645 2.045
    via1 5.935 2.045
    rect metal2 4.515 1.915 6.065 2.175

    # XM9, quarter copy for vcp
    column_down 8.255 0.6 1.605
    via1 9.545 1.855
    riser 9.545 1.855 [dict get $bus vcp]
    via2 9.545 [dict get $bus vcp]
    via1 8.9 2.425
    riser 8.9 2.425 $gn_y
    via2 8.9 $gn_y

    # ENABLE
    # The gate of XM6 goes up to the enb bus, and XM5, XM3 and XM2 share an m1 en line.
    column_down 11.78 0.6 1.635
    column_down 20.28 0.6 1.635
    rect metal1 11.855 2.215 12.145 [expr {$enb_y + 0.16}]
    via1 12.0 $enb_y
    via2 12.0 $enb_y
    foreach x {17.5 19.0 20.5} {
        rect metal1 [expr {$x - 0.145}] 2.215 [expr {$x + 0.145}] 3.05
    }
    rect metal1 17.355 2.75 20.645 3.05
    via1 19.9 2.9 x y
    riser 19.9 0 21.75
    foreach x {12.22 17.28 17.72 18.78 19.22 20.72} {
        via1 $x 1.845
    }
    foreach x {12.22 17.28} {
        riser $x 1.845 $gn_y
        via2 $x $gn_y
    }
    trunk $gn_y 4.0 17.28
    trunk $enb_y 12.0 20.72
    via2 20.72 $enb_y
    riser 20.72 1.845 22.78
    riser 17.72 1.845 [dict get $bus vbn]
    via2 17.72 [dict get $bus vbn]
    riser 19.22 1.845 [dict get $bus vbp]
    via2 19.22 [dict get $bus vbp]

    # gp on one riser from XM3 to XM4, tapped for XM8 and the source mirror
    riser 18.78 1.845 22.78
    via2 18.78 [dict get $bus gp]
    via2 18.78 $gp_top_y
    via1 18.78 22.78

    # SINK CASCODE
    # Four fingers of XM21 between dummies tied to sn.
    foreach x {1.63 2.42 4.0 5.58 6.37} {
        column_down $x 4.7 5.345
    }
    rect metal1 1.515 4.7 6.485 5.0
    rect metal1 1.515 6.345 1.745 6.735
    rect metal1 1.515 6.505 2.255 6.735
    rect metal1 6.255 6.345 6.485 6.735
    rect metal1 5.745 6.505 6.485 6.735
    via1 4.645 4.85 x y
    riser 4.645 2.045 4.85
    rect metal1 2.585 6.505 5.415 6.735
    via1 4.0 6.665
    riser 4.0 6.665 [dict get $bus vcn]
    via2 4.0 [dict get $bus vcn]
    foreach x {3.21 4.79} {
        via1 $x 5.845
        riser $x 5.845 [dict get $bus xn]
        via2 $x [dict get $bus xn]
    }

    # XM8, vcn follower
    via1 22.71 5.82 y x
    via1 25.29 5.82 y x
    rect metal2 22.58 5.69 25.42 5.95
    column_down 24.0 0.6 4.82
    rect metal1 22.875 7.025 25.125 7.255
    via1 23.355 7.185
    riser 23.355 7.185 [dict get $bus gp]
    via2 23.355 [dict get $bus gp]
    riser 22.71 5.82 [dict get $bus vcn]
    via2 22.71 [dict get $bus vcn]

    # STEERING SWITCHES
    # Each pair has one vctrl and one vdump column, and the n and p pairs sit on one axis,
    # so the two outputs see the same junctions and the same riser length to their buses.
    # The n pair takes its left gate from below and its right gate from above, and the
    # p pair takes both from above. The n gate risers stand 0.52 um off the output risers,
    # since at 0.42 um the down gates coupled unevenly into vctrl once their buses moved up.
    set gate_riser 1.0
    foreach {centre left_gate right_gate left_out right_out middle p_left p_right} [list \
        $switch_a up upb vctrl vdump xp upb up \
        $switch_b dnb dn vdump vctrl xn dn dnb] {
        set xl [expr {$centre - 0.48}]
        set xr [expr {$centre + 0.48}]
        rect metal1 [expr {$centre - $gate_riser - 0.13}] 5.11 [expr {$centre - 0.095}] 5.34
        via1 [expr {$centre - $gate_riser}] 5.21 x y
        riser [expr {$centre - $gate_riser}] 5.21 [dict get $bus $left_gate]
        via2 [expr {$centre - $gate_riser}] [dict get $bus $left_gate]
        rect metal1 [expr {$centre + 0.095}] 6.66 [expr {$centre + $gate_riser + 0.13}] 6.89
        via1 [expr {$centre + $gate_riser}] 6.79 x y
        riser [expr {$centre + $gate_riser}] 6.79 [dict get $bus $right_gate]
        via2 [expr {$centre + $gate_riser}] [dict get $bus $right_gate]
        foreach x [list $xl $centre $xr] {
            via1 $x $y_n2
        }
        riser $xl $y_n2 [dict get $bus $left_out]
        via2 $xl [dict get $bus $left_out]
        riser $xr $y_n2 [dict get $bus $right_out]
        via2 $xr [dict get $bus $right_out]

        # The unused lower gate pads are too small alone for met1.6.
        foreach x {-0.475 0.165} {
            rect metal1 [expr {$centre + $x}] [expr {$y_p2 - 1.52}] [expr {$centre + $x + 0.31}] [expr {$y_p2 - 1.205}]
        }

        set pl [expr {$centre - 0.64}]
        set pr [expr {$centre + 0.64}]
        set top [expr {$y_p2 + 1.205}]
        rect metal1 [expr {$centre - 1.63}] $top [expr {$centre - 0.165}] [expr {$top + 0.23}]
        via1 [expr {$centre - 1.5}] [expr {$top + 0.115}] x y
        riser [expr {$centre - 1.5}] [expr {$top + 0.115}] [dict get $bus $p_left]
        via2 [expr {$centre - 1.5}] [dict get $bus $p_left]
        rect metal1 [expr {$centre + 0.165}] $top [expr {$centre + 1.63}] [expr {$top + 0.23}]
        via1 [expr {$centre + 1.5}] [expr {$top + 0.115}] x y
        riser [expr {$centre + 1.5}] [expr {$top + 0.115}] [dict get $bus $p_right]
        via2 [expr {$centre + 1.5}] [dict get $bus $p_right]
        foreach x [list $pl $centre $pr] {
            via1 $x $y_p2
        }
        # p risers land on the n risers' vias
        riser $pl $y_p2 [dict get $bus $left_out]
        riser $pr $y_p2 [dict get $bus $right_out]

        riser $centre $y_n2 $y_p2
        via2 $centre [dict get $bus $middle]
    }

    # SOURCE CASCODE
    # Eight fingers of XM12 between dummies tied to sp. Sources go up to the sp strap,
    # drains join on m2 and go down to the xp bus.
    foreach x {1.05 1.84 3.42 5.0 6.58 8.16 8.95} {
        rect metal1 [expr {$x - 0.115}] 19.98 [expr {$x + 0.115}] 20.5
    }
    rect metal1 0.935 20.5 9.065 20.8
    rect metal1 0.935 16.545 1.165 16.98
    rect metal1 0.935 16.545 1.675 16.775
    rect metal1 8.835 16.545 9.065 16.98
    rect metal1 8.325 16.545 9.065 16.775
    foreach x {2.63 4.21 5.79 7.37} {
        via1 $x 18.48 y x
    }
    rect metal2 2.5 18.35 7.5 18.61
    riser 7.37 18.48 [dict get $bus xp]
    via2 7.37 [dict get $bus xp]
    rect metal1 2.005 16.545 7.995 16.775
    via1 6.3 16.615
    riser 6.3 16.615 [dict get $bus vcp]
    via2 6.3 [dict get $bus vcp]

    # XM10, vcp diode
    rect metal1 21.585 17.045 26.415 17.275
    foreach x {22.71 25.29} {
        rect metal1 [expr {$x - 0.115}] 17.045 [expr {$x + 0.115}] 17.48
    }
    foreach x {21.42 24.0 26.58} {
        column_down $x 19.48 [expr {$height - 0.6}]
    }
    via1 23.355 17.115
    riser 23.355 17.115 [dict get $bus vcp]
    via2 23.355 [dict get $bus vcp]

    # SOURCE MIRROR
    # XM11 keeps the single finger of the vbp_cp diode, between a dummy tied to vdd and one
    # tied to sp. XM7 stands beside it.
    foreach x {3.065 4.355} {
        column_down $x 26.38 [expr {$height - 0.6}]
    }
    rect metal1 2.95 21.945 3.18 22.38
    rect metal1 2.95 21.945 4.19 22.175
    rect metal1 6.82 21.945 7.05 22.38
    rect metal1 5.81 21.945 7.05 22.175
    via1 5.0 22.015
    riser 5.0 22.015 $gp_top_y
    via2 5.0 $gp_top_y
    foreach x {5.645 6.935} {
        via1 $x 24.38
        riser $x 24.38 20.65
        via1 $x 20.65 x y
    }

    # XM7, quarter copy for vcn
    column_down 9.645 23.28 [expr {$height - 0.6}]
    via1 9.0 21.915
    riser 9.0 21.915 $gp_top_y
    via2 9.0 $gp_top_y
    trunk $gp_top_y 5.0 18.78
    via1 8.355 22.78
    riser 8.355 22.78 [dict get $bus vcn]
    via2 8.355 [dict get $bus vcn]

    # XM4 and XM1
    column_down 19.22 22.99 [expr {$height - 0.6}]
    column_down 20.28 22.99 [expr {$height - 0.6}]
    rect metal1 18.855 21.6 19.145 22.365
    rect metal1 20.355 21.6 20.645 22.365
    rect metal1 18.855 21.6 20.645 21.9
    via1 19.9 21.75 x y
    via1 20.72 22.78

    # BUSES
    foreach net {vbn vbp up upb dn dnb vctrl vdump} {
        trunk [dict get $bus $net] 0.165 [expr {$width - 0.165}]
    }
    trunk [dict get $bus gp] 18.78 23.355
    trunk [dict get $bus vcn] 4.0 22.71
    trunk [dict get $bus xn] 3.21 $switch_b
    trunk [dict get $bus xp] 7.37 $switch_a
    trunk [dict get $bus vcp] 6.3 23.355

    # SHIELDS
    foreach net {shield_bias shield_pairs shield_low shield_high} {
        trunk [dict get $bus $net] 0.165 [expr {$width - 0.165}]
        via2 27.5 [dict get $bus $net]
    }
    via1 27.5 0.3
    riser 27.5 0.3 [dict get $bus shield_high]

    # The up gate riser of the p pair on the left and the down gate riser of the one on the
    # right run side by side up to the gate straps, so a vss riser goes between them.
    set pair_shield [expr {($switch_a + 1.5 + $switch_b - 1.5) / 2}]
    riser $pair_shield [dict get $bus shield_pairs] [expr {$y_p2 + 1.45}]
    foreach net {shield_pairs shield_low shield_high} {
        via2 $pair_shield [dict get $bus $net]
    }

    # PORTS
    foreach net {vbn vbp up upb dn dnb vctrl vdump} {
        set y [dict get $bus $net]
        pin $net metal3 0 [expr {$y - 0.15}] 0.3 [expr {$y + 0.15}]
    }
    pin en metal2 19.77 0 20.03 0.3
    pin vdd metal1 0 [expr {$height - 0.6}] 0.3 $height
    pin vss metal1 0 0 0.3 0.6

    # FIXED_BBOX is read in the units in force when it is set
    set saved [lindex [units] 0]
    units internal
    box [um 0] [um 0] [um $width] [um $height]
    property FIXED_BBOX [box values]
    units $saved
    select clear
}

draw_cp_slice
gds write cp_slice.gds
quit -noprompt
