snap internal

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

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Contact on a guard ring's li, with its m1 landing.
proc mcon {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$x + 0.13}] [expr {$y + 0.145}]
}

proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name center $layer
    port make $index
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

# TRACKS
# A track is CHANNEL.NET, a horizontal m2 as long as the vias landed on it. Every net with tracks in more
# than one channel climbs on an m3 riser of its own at a fixed x.
set track [dict create]
set span [dict create]
set riser [dict create]
set riser_span [dict create]
set landings [dict create]

proc y {key} {
    global track
    return [dict get $track $key]
}

proc hook {key x} {
    global span
    if {[dict exists $span $key]} {
        lassign [dict get $span $key] left right
        dict set span $key [list [expr {min($left, $x)}] [expr {max($right, $x)}]]
    } else {
        dict set span $key [list $x $x]
    }
}

proc land {key x} {
    global landings
    via1 $x [y $key]
    hook $key $x
    dict lappend landings $key $x
}

proc climb {net y} {
    global riser_span
    if {[dict exists $riser_span $net]} {
        lassign [dict get $riser_span $net] low high
        dict set riser_span $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set riser_span $net [list $y $y]
    }
}

proc draw_tracks {} {
    global span riser riser_span landings
    # Landings closer than a column pitch, one from each side of the channel, share one m1 pad
    dict for {key xs} $landings {
        set xs [lsort -real $xs]
        foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
            if {$right - $left > 0.001 && $right - $left < 0.6} {
                rect metal1 [expr {$left - 0.13}] [expr {[y $key] - 0.18}] [expr {$right + 0.13}] [expr {[y $key] + 0.18}]
            }
        }
    }
    dict for {key range} $span {
        set net [lindex [split $key .] 1]
        set yc [y $key]
        if {[dict exists $riser $net]} {
            set x [dict get $riser $net]
            hook $key $x
            via2 $x $yc
            climb $net $yc
        }
        lassign [dict get $span $key] left right
        rect metal2 [expr {max($left - 0.18, 0)}] [expr {$yc - 0.15}] [expr {$right + 0.18}] [expr {$yc + 0.15}]
    }
    dict for {net range} $riser_span {
        set x [dict get $riser $net]
        lassign $range low high
        rect metal3 [expr {$x - 0.25}] [expr {$low - 0.25}] [expr {$x + 0.25}] [expr {$high + 0.25}]
    }
}

# DEVICES
# Kit devices with guard rings, placed by the lower left of their boundary. Gate contacts are on the
# side named, and the drains and sources leave on the other.
set device [dict create]

proc mos {name model x y w l nf side} {
    global device
    set kind [string index $model 0]
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf \
        topc [expr {$side eq "top"}] botc [expr {$side eq "bottom"}] guard 1
    set width [expr {1.14 + $nf * ($l + 0.29)}]
    set height [expr {$w + ($kind eq "p" ? 1.31 : 1.26)}]
    dict set device $name [dict create x $x y $y w $w l $l nf $nf kind $kind side $side \
        width $width height $height]
    return [expr {$x + $width}]
}

proc get {name key} {
    global device
    return [dict get $device $name $key]
}

proc stripe {name k} {
    return [expr {[get $name x] + 0.57 + $k * ([get $name l] + 0.29)}]
}

proc diff_range {name} {
    if {[get $name side] eq "top"} {
        set bottom [expr {[get $name y] + 0.475}]
    } else {
        set bottom [expr {[get $name y] + ([get $name kind] eq "p" ? 0.835 : 0.785)}]
    }
    return [list $bottom [expr {$bottom + [get $name w]}]]
}

proc pad_y {name} {
    if {[get $name side] eq "bottom"} {
        return [expr {[get $name y] + ([get $name kind] eq "p" ? 0.515 : 0.51)}]
    }
    set top [lindex [diff_range $name] 1]
    return [expr {$top + ([get $name kind] eq "p" ? 0.32 : 0.275)}]
}

proc pad_x {name k} {
    return [expr {[get $name x] + 0.715 + [get $name l] / 2.0 + $k * ([get $name l] + 0.29)}]
}

# Each stripe runs straight to the track named for it.
proc sd {name keys} {
    lassign [diff_range $name] bottom top
    set k 0
    foreach key $keys {
        set x [stripe $name $k]
        set yt [y $key]
        if {$yt < $bottom} {
            column $x $yt $bottom
        } else {
            column $x $top $yt
        }
        land $key $x
        incr k
    }
}

# Each gate contact runs straight to the track named for its finger.
proc gates {name keys} {
    set k 0
    foreach key $keys {
        set x [pad_x $name $k]
        column $x [pad_y $name] [y $key]
        land $key $x
        incr k
    }
}

# The end stripe, a source on the ring's net, joins the ring in li across the diffusion's middle.
proc strap {name end} {
    lassign [diff_range $name] bottom top
    set ym [expr {($bottom + $top) / 2.0}]
    if {$end eq "left"} {
        set xs [stripe $name 0]
        set xr [get $name x]
    } else {
        set xs [stripe $name [get $name nf]]
        set xr [expr {[get $name x] + [get $name width]}]
    }
    rect locali [expr {min($xs, $xr) - 0.085}] [expr {$ym - 0.085}] [expr {max($xs, $xr) + 0.085}] [expr {$ym + 0.085}]
}

# A ring with no source of its net at an end is contacted at a corner and run to a track.
proc tie {name corner key} {
    set x [get $name x]
    set y [get $name y]
    if {[string match *right $corner]} {
        set x [expr {$x + [get $name width]}]
    }
    if {[string match top* $corner]} {
        set y [expr {$y + [get $name height]}]
    }
    mcon $x $y
    column $x $y [y $key]
    land $key $x
}

# Stripe keys from the drain nets, with the source on every even stripe
proc fingers {source drains} {
    set keys {}
    foreach drain $drains {
        lappend keys $source $drain
    }
    if {[llength $keys] % 2 == 0} {
        lappend keys $source
    }
    return $keys
}

# Finger gates from the net of each drain stripe, two fingers to a stripe except a last single one.
proc finger_gates {nf map drains} {
    set keys {}
    for {set f 0} {$f < $nf} {incr f} {
        lappend keys [dict get $map [lindex $drains [expr {$f / 2}]]]
    }
    return $keys
}

# RESISTOR
# Stripes of w 0.35 at a 0.83 pitch; the heads are 2.1 um long and both chain ends are at the top.
proc res {name x y l nx} {
    global device
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l $l nx $nx guard 1
    set width [expr {1.48 + 0.83 * ($nx - 1)}]
    dict set device $name [dict create x $x y $y l $l nx $nx width $width height [expr {$l + 5.29}]]
}

proc head_x {name k} {
    return [expr {[get $name x] + 0.74 + 0.83 * $k}]
}

proc head_top {name} {
    return [expr {[get $name y] + [get $name height] - 0.595}]
}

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

# DUMP BUFFER
proc draw_ugb {} {
    global track riser
    new_cell ugb

    set width 125.2
    set height 76.5

    # FLOORPLAN
    # The output MIM array takes the right side and the devices the left, in bands from the top: the L = 1
    # pbias mirrors, the pmos pair with the tail cascode, the pmos units with the pmos fold, the follower and
    # the output pmos, the output nmos with the nmos fold and pair, the nmos units with the tail mirror, then
    # the gate filter.
    # Each band faces a channel with its drains and sources and another with its gates. Where two bands
    # face one channel the upper band's tracks lie above the lower band's, so no two columns meet.
    set levels {
        c0 {pbias}
        c1 {gq vdd pbias vsw tp sw gn pa pb}
        c2 {vsw inp out na nb px gq gp}
        c3 {vdd vss gq na nb nx px gp gn out pa inp}
        c4 {vss pa px tn na nb nx pb nxf vsw sw vbn}
        c5 {gp pb gn vsw sw tn pbias vss nx nxf}
    }
    set top_track {c0 75.9 c1 68.0 c2 59.0 c3 50.5 c4 40.7 c5 28.6}
    dict for {channel nets} $levels {
        set yt [dict get $top_track $channel]
        foreach net $nets {
            dict set track $channel.$net $yt
            set yt [expr {$yt - 0.6}]
        }
    }

    # Each riser sits among the devices it joins, at least 1 um from the next
    set riser {vdd 2.0 vss 3.0 vsw 4.0 pbias 5.0 nx 7.0 gn 9.0 pb 10.0 na 11.0 out 12.0 nb 13.0 px 15.0
        gp 16.0 pa 17.5 nxf 20.0 sw 22.0 tn 24.5 gq 26.5 inp 27.5}

    # PBIAS MIRRORS
    # XM4, XM2, XM3 and XM26 in one row of W = 6 fingers on shared sources, XM26 on the right over the
    # follower and the output pmos, with its odd finger at the end
    set drains {}
    foreach net {vsw pbias tp gq} count {1 2 8 8} {
        lappend drains {*}[lrepeat $count $net]
    }
    mos mirror_p pfet_01v8_lvt 1.0 68.1 6 1 37 top
    set keys {}
    for {set k 0} {$k <= 37} {incr k} {
        lappend keys [expr {$k % 2 ? "c1.[lindex $drains [expr {$k / 2}]]" : "c1.vdd"}]
    }
    sd mirror_p $keys
    gates mirror_p [lrepeat 37 c0.pbias]
    strap mirror_p left

    # PMOS PAIR AND CASCODE
    # Both input halves in two ABBA groups (gn and pa are the inp half), between the halves of XM6
    set drains {sw sw sw sw pb gn gn pb pb gn pa pb sw sw sw sw}
    mos pair_p pfet_01v8_lvt 1.0 59.4 2 0.5 32 bottom
    set keys {}
    foreach net $drains {
        lappend keys c1.tp c1.$net
    }
    lappend keys c1.tp
    sd pair_p $keys
    gates pair_p [finger_gates 32 {sw c2.vsw gn c2.inp pa c2.inp pb c2.out} $drains]
    tie pair_p top_left c1.vdd

    # PMOS UNITS, FOLD, FOLLOWER AND OUTPUT
    # Units of W = 0.42, the na and nb mirrors interleaved, XM21's odd unit at the end
    set drains {nx na gn nb nb gn na nx gp gp}
    set right [mos units_p pfet_01v8_lvt 1.0 51.0 0.42 0.35 19 top]
    set keys {}
    foreach net $drains {
        lappend keys c3.vdd c3.$net
    }
    sd units_p $keys
    gates units_p [finger_gates 19 {nx c2.na na c2.na gn c2.nb nb c2.nb gp c2.nb} $drains]
    strap units_p left

    set fold_x [expr {$right + 0.6}]
    set right [mos fold_p pfet_01v8_lvt $fold_x 51.0 1.4 0.5 2 top]
    sd fold_p {c3.px c3.vdd c3.gp}
    gates fold_p {c2.px c2.px}
    tie fold_p bottom_left c3.vdd
    # One well over both, since the 0.6 um gap would leave their wells too close
    rect nwell 0.735 50.735 [expr {$right + 0.265}] 53.975

    # The follower's well is its source, so it stands apart from the vdd wells
    set follower_x [expr {$right + 2.5}]
    set right [mos follower pfet_01v8_lvt $follower_x 51.0 2 0.35 6 top]
    sd follower [fingers c3.gq [lrepeat 3 c3.vss]]
    gates follower [lrepeat 6 c2.gp]
    strap follower left

    # XM24's twenty units with its diode unit XM23 on the first stripe, next to the other gp drains
    set output_x [expr {$right + 2.5}]
    mos out_p pfet_01v8_lvt $output_x 51.0 1.71 0.6 21 top
    set keys {c3.gp}
    for {set k 1} {$k <= 21} {incr k} {
        lappend keys [expr {$k % 2 ? "c3.vdd" : "c3.out"}]
    }
    sd out_p $keys
    gates out_p [lrepeat 21 c2.gq]
    strap out_p right

    # OUTPUT NMOS, FOLD AND NMOS PAIR
    # XM28 in two halves about its diode unit XM27, which takes the first stripe of the second half, then XM29
    # and XM30, then the pair in two ABBA groups. At L = 0.2 the kit puts the gate contacts of alternate
    # fingers above and below the diffusion, so the output nmos take gn on m1 bars on both sides and their
    # sources and drains on m2 over the diffusion.
    set base 41.2
    set x [mos out_n1 nfet_01v8 1.0 $base 1 0.2 10 top]
    set x [mos out_n2 nfet_01v8 $x $base 1 0.2 11 top]
    set vss_y [expr {$base + 1.035}]
    set out_y [expr {$base + 1.535}]
    for {set k 0} {$k <= 10} {incr k} {
        via1 [stripe out_n1 $k] [expr {$k % 2 ? $out_y : $vss_y}]
    }
    column [stripe out_n2 0] [expr {$base + 1.785}] [expr {$base + 2.06}]
    for {set k 1} {$k <= 11} {incr k} {
        via1 [stripe out_n2 $k] [expr {$k % 2 ? $vss_y : $out_y}]
    }
    foreach yc [list $vss_y $out_y] net {vss out} {
        set xr [dict get $riser $net]
        rect metal2 1.3 [expr {$yc - 0.15}] [expr {$x - 0.3}] [expr {$yc + 0.15}]
        via2 $xr $yc
        climb $net $yc
    }
    rect metal1 0.885 [expr {$base + 0.395}] [expr {$x - 0.3}] [expr {$base + 0.625}]
    rect metal1 0.885 [expr {$base + 1.945}] [expr {$x - 0.3}] [expr {$base + 2.175}]
    column 1.0 [expr {$base + 0.395}] [y c3.gn]
    land c3.gn 1.0
    strap out_n1 left

    # The output nmos stand taller, so the fold starts its own ring
    set x [mos fold_n nfet_01v8_lvt [expr {$x + 0.6}] 41.2 1 0.5 15 top]
    sd fold_n {c4.vss c4.pa c4.vss c4.pa c4.vss c4.px c4.vss c4.px c4.vss c4.px c4.vss c4.px c4.vss c4.px c4.vss c4.px}
    gates fold_n [lrepeat 15 c3.pa]
    strap fold_n left

    set drains {na nb nb na na nb nb na}
    mos pair_n nfet_01v8_lvt $x 41.2 1 0.5 16 top
    set keys {}
    foreach net $drains {
        lappend keys c4.tn c4.$net
    }
    lappend keys c4.tn
    sd pair_n $keys
    gates pair_n [finger_gates 16 {na c3.inp nb c3.out} $drains]

    # NMOS UNITS AND TAIL MIRROR
    # Units of W = 0.5 on shared sources, each mirror split about the middle, XM22B's odd unit at the end.
    # XM5 abuts on the left, since its ring is as tall.
    set x [mos vsw_diode nfet_01v8 1.0 29.2 0.5 1 1 top]
    sd vsw_diode {c5.vss c5.vsw}
    gates vsw_diode {c4.vsw}
    strap vsw_diode left

    set units {d18 gp d17 nx d20 gp d19 pb d22 gn d19 pb d20 gp d17 nx d18 gp d22b gn d22b gn}
    set unit_gates {d18 c4.nx d17 c4.nx d20 c4.pb d19 c4.pb d22 c4.pb d22b c4.nxf}
    set right [mos units_n nfet_01v8_lvt $x 29.2 0.5 0.35 21 top]
    set keys {}
    set drains {}
    foreach {unit net} $units {
        lappend keys c5.vss c5.$net
        lappend drains $unit
    }
    sd units_n $keys
    gates units_n [finger_gates 21 $unit_gates $drains]

    set tail_x [expr {$right + 0.6}]
    mos tail_n nfet_01v8 $tail_x 29.2 2 1 5 top
    sd tail_n {c5.vss c5.sw c5.vss c5.tn c5.vss c5.pbias}
    gates tail_n {c4.sw c4.sw c4.sw c4.sw c4.vbn}
    strap tail_n left

    # GATE FILTER
    # XR1 as eight segments of 12.5 um with both ends up, and XCF1 beside it
    res filter_r 1.0 2.0 12.5 8
    chain filter_r
    foreach k {0 7} key {c5.nx c5.nxf} {
        set x [head_x filter_r $k]
        column $x [head_top filter_r] [y $key]
        land $key $x
    }
    tie filter_r top_left c5.vss

    # XCF1 sits on the vss strap, so its plate keeps the 1.2 um from the m3 of the channel above
    box [um 9.0] [um 0.9] [um 9.0] [um 0.9]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 filter_c w 20 l 20
    rect metal4 19.8 20.7 20.2 23.4
    via2 20.0 [y c5.nxf]
    via3 20.0 [y c5.nxf]
    hook c5.nxf 20.0

    # OUTPUT CAPACITOR
    # Nine units of 21.55 um, the kit's array with a top-plate strap in each column and a bottom-plate
    # strap beside it. The columns join in bars above and below the array, each clear of the other
    # plate's straps.
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 output_c w 21.55 l 21.55 nx 3 ny 3
    select cell output_c
    set def [instance list celldef output_c]
    delete
    set array_x 52.0
    set array_y 3.0
    getcell $def child 0 0 parent [um [expr {$array_x + 36.315}]] [um [expr {$array_y + 34.725}]]
    identify output_c
    set array_top [expr {$array_y + 69.45}]
    foreach left {10.715 35.325 59.935} {
        rect metal4 [expr {$array_x + $left}] $array_top [expr {$array_x + $left + 0.52}] [expr {$array_top + 1.0}]
    }
    rect metal4 [expr {$array_x + 10.715}] [expr {$array_top + 0.4}] [expr {$array_x + 60.455}] [expr {$array_top + 1.0}]
    foreach left {22.89 47.5 72.11} {
        rect metal4 [expr {$array_x + $left}] [expr {$array_y - 1.5}] [expr {$array_x + $left + 0.52}] $array_y
    }
    rect metal4 [expr {$array_x + 22.89}] [expr {$array_y - 1.5}] [expr {$array_x + 72.63}] [expr {$array_y - 0.9}]
    for {set x [expr {$array_x + 23.5}]} {$x < $array_x + 72.3} {set x [expr {$x + 2.0}]} {
        via3 $x [expr {$array_y - 1.2}]
    }

    # out joins the top bar in m4 over the pbias mirrors
    set out_x [dict get $riser out]
    set out_y [expr {$array_top + 0.7}]
    via3 $out_x $out_y
    rect metal4 [expr {$out_x - 0.2}] [expr {$out_y - 0.2}] [expr {$array_x + 11.0}] [expr {$out_y + 0.2}]
    climb out $out_y

    # VSS STRAP
    # The bottom plates, the filter capacitor's plate and the vss riser meet in one m3 strap, which stops
    # more than 1.34 um short of the array's MIM
    rect metal3 0 0.3 [expr {$array_x + 72.63}] 2.1
    climb vss 1.0

    # PORTS
    foreach key {c1.vdd c2.out c2.inp c4.vbn} {
        hook $key 0
    }
    draw_tracks
    pin inp metal2 0 [expr {[y c2.inp] - 0.15}] 0.5 [expr {[y c2.inp] + 0.15}] 1
    pin out metal2 0 [expr {[y c2.out] - 0.15}] 0.5 [expr {[y c2.out] + 0.15}] 2
    pin vbn metal2 0 [expr {[y c4.vbn] - 0.15}] 0.5 [expr {[y c4.vbn] + 0.15}] 3
    pin vdd metal2 0 [expr {[y c1.vdd] - 0.15}] 0.5 [expr {[y c1.vdd] + 0.15}] 4
    pin vss metal3 0 0.3 1.0 2.1 5

    # FIXED_BBOX is read in the units in force when it is set
    set saved [lindex [units] 0]
    units internal
    box [um 0] [um 0] [um $width] [um $height]
    property FIXED_BBOX [box values]
    units $saved
}

draw_ugb
gds write ugb.gds
quit -noprompt
