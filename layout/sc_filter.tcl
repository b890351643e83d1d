snap internal

# SHAPES
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc mcon {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$x + 0.13}] [expr {$y + 0.145}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.15}] [expr {$x + 0.19}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.23}] [expr {$y - 0.15}] [expr {$x + 0.23}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# A 0.5 um substrate or well tap strip with li and m1 along its length.
proc tap {kind x1 y1 x2 y2} {
    set contact [dict get {psd psc nsd nsc} $kind]
    rect $kind $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    rect locali [expr {$x1 + 0.085}] [expr {$y1 + 0.165}] [expr {$x2 - 0.085}] [expr {$y2 - 0.165}]
    rect viali [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    rect metal1 [expr {$x1 + 0.105}] [expr {$y1 + 0.05}] [expr {$x2 - 0.105}] [expr {$y2 - 0.05}]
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
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$args
}

# SWITCH FINGERS
# Every switch is drawn as single fingers, so that each gate has its own contact on the
# channel side. An nfet's diffusion ends at n_top and a pfet's starts at p_bottom.
set n_top 6.0
set p_bottom 12.3
set n_mcon 6.75
set p_mcon 11.45

# cp2a and cp2b change places between the rows, so each plate runs beside vctrl in one row
# and beside vint in the other.
set n_tracks {vmid 5.6 vctrl 4.8 cp2a 4.0 cp2b 3.2 vint 2.4}
set p_tracks {vmid 12.7 vctrl 13.5 cp2b 14.3 cp2a 15.1 vint 15.9}
set gate_tracks {hold 7.3 phi1 8.0 phi2 8.7 phi2b 9.4 phi1b 10.1 hold_b 10.8}

proc nfinger {name model x w} {
    device $name $model [expr {$x - 0.365}] [expr {$::n_top - $w - 0.13}] w $w l 0.15 nf 1 topc 1 botc 0 guard 0 viagate 0
    rect locali [expr {$x - 0.085}] [expr {$::n_top + 0.19}] [expr {$x + 0.085}] [expr {$::n_mcon + 0.085}]
    mcon $x $::n_mcon
}

proc pfinger {name model x w} {
    device $name $model [expr {$x - 0.545}] [expr {$::p_bottom - 0.5}] w $w l 0.15 nf 1 topc 0 botc 1 guard 0 viagate 0
    rect locali [expr {$x - 0.085}] [expr {$::p_mcon - 0.085}] [expr {$x + 0.085}] [expr {$::p_bottom - 0.235}]
    mcon $x $::p_mcon
}

# One transmission-gate half: its fingers, each diffusion on its net's m2 track and each gate
# on its phase track in the channel.
proc transmission_half {name side model w centers left right gate} {
    set index 0
    foreach x $centers {
        if {$side eq "n"} {
            nfinger ${name}_$index $model $x $w
            set tracks $::n_tracks
            set stub_end $::n_mcon
        } else {
            pfinger ${name}_$index $model $x $w
            set tracks $::p_tracks
            set stub_end $::p_mcon
        }
        via1 [expr {$x - 0.22}] [dict get $tracks $left]
        via1 [expr {$x + 0.22}] [dict get $tracks $right]
        set gate_y [dict get $::gate_tracks $gate]
        rect metal1 [expr {$x - 0.13}] [expr {min($gate_y, $stub_end)}] [expr {$x + 0.13}] [expr {max($gate_y, $stub_end)}]
        via1 $x $gate_y
        incr index
    }
}

proc mim {name x y w} {
    device $name cap_mim_m3_1 $x $y w $w l $w
}

# FLOORPLAN
# The switches sit in two rows at the bottom with the phases entering on the left edge, the
# proportional capacitors above them, and Cint on top, so no phase wire or switch lies under
# or over Cint. Each Cp terminal is reached by its own m3 riser from the switch rows.
proc draw_sc_filter {} {
    global n_top p_bottom n_mcon p_mcon n_tracks p_tracks gate_tracks
    new_cell sc_filter

    set cp1_w 9.43            ;# Cp2 - Cp1 is the load on vctrl, as in the schematic
    set cp2_w 8.5             ;# each half
    set unit_w 19.2
    set unit_pitch_x [expr {$unit_w + 1.86}]   ;# bottom plates abut
    set unit_pitch_y [expr {$unit_w + 1.4}]
    set cp_y 21.0
    set bar_y 32.3
    set array_x 0.4
    set array_y 34.0
    set track_end 37.0
    set width [expr {$array_x + 4 * $unit_pitch_x + 0.4}]
    set height [expr {$array_y + 3 * $unit_pitch_y + $unit_w + 0.8}]

    # TAPS AND WELL
    tap psd 0.3 0.3 $track_end 0.8
    rect nwell 1.9 11.8 31.4 19.6
    tap nsd 2.2 18.8 31.1 19.3

    # HOLD INVERTER
    # Its gate stub is moved left of the fingers so that the output column can cross the channel.
    set x 3.0
    device XM13 nfet_01v8 [expr {$x - 0.365}] [expr {$n_top - 1.13}] w 1 l 0.15 nf 1 topc 1 botc 0 guard 0 viagate 0
    device XM14 pfet_01v8 [expr {$x - 0.545}] [expr {$p_bottom - 0.5}] w 2 l 0.15 nf 1 topc 0 botc 1 guard 0 viagate 0
    rect locali [expr {$x - 0.685}] [expr {$n_top + 0.19}] [expr {$x - 0.165}] [expr {$n_top + 0.36}]
    rect locali [expr {$x - 0.685}] [expr {$n_top + 0.19}] [expr {$x - 0.515}] [expr {$n_mcon + 0.085}]
    rect locali [expr {$x - 0.685}] [expr {$p_bottom - 0.405}] [expr {$x - 0.165}] [expr {$p_bottom - 0.235}]
    rect locali [expr {$x - 0.685}] [expr {$p_mcon - 0.085}] [expr {$x - 0.515}] [expr {$p_bottom - 0.235}]
    mcon [expr {$x - 0.6}] $n_mcon
    mcon [expr {$x - 0.6}] $p_mcon
    rect metal1 [expr {$x - 0.73}] $n_mcon [expr {$x - 0.47}] $p_mcon
    via1 [expr {$x - 0.6}] [dict get $gate_tracks hold]
    rect metal1 [expr {$x - 0.335}] 0.45 [expr {$x - 0.105}] [expr {$n_top - 1.0}]
    rect metal1 [expr {$x + 0.105}] $n_top [expr {$x + 0.335}] $p_bottom
    via1 [expr {$x + 0.22}] [dict get $gate_tracks hold_b]
    rect metal1 [expr {$x - 0.335}] [expr {$p_bottom + 2.0}] [expr {$x - 0.105}] 19.15

    # SWITCH ROWS
    # The lvt fingers keep a 2 um gap to the regular ones.
    transmission_half XM11 n nfet_01v8 2 {5.0} vctrl vmid hold
    transmission_half XM12 p pfet_01v8 4 {5.0} vctrl vmid hold_b
    transmission_half XM1 n nfet_01v8_lvt 4 {7.0 8.0} vctrl cp2a phi1
    transmission_half XM2 p pfet_01v8 6 {7.0 8.0} vctrl cp2a phi1b
    transmission_half XM7 n nfet_01v8_lvt 4 {10.0 11.0 12.0 13.0} vctrl cp2b phi2
    transmission_half XM8 p pfet_01v8 6 {10.0 11.0 12.0 13.0} vctrl cp2b phi2b
    transmission_half XM5 n nfet_01v8_lvt 4 {15.0 16.0 17.0 18.0} vint cp2a phi2
    transmission_half XM6 p pfet_01v8 6 {15.0 16.0 17.0 18.0} vint cp2a phi2b
    transmission_half XM3 n nfet_01v8_lvt 4 {20.0 21.0} vint cp2b phi1
    transmission_half XM4 p pfet_01v8 6 {20.0 21.0} vint cp2b phi1b
    transmission_half XM9 n nfet_01v8 4 {25.0 26.0 27.0 28.0 29.0} vint vmid hold
    transmission_half XM10 p pfet_01v8 5 {23.5 24.5 25.5 26.5 27.5 28.5 29.5 30.5} vint vmid hold_b

    # TRACKS
    dict for {net y} $n_tracks {
        rect metal2 4.3 [expr {$y - 0.15}] $track_end [expr {$y + 0.15}]
    }
    dict for {net y} $p_tracks {
        rect metal2 4.3 [expr {$y - 0.15}] $track_end [expr {$y + 0.15}]
    }
    dict for {net y} $gate_tracks {
        set left [expr {$net eq "hold_b" ? 3.0 : 0.0}]
        rect metal2 $left [expr {$y - 0.15}] 31.0 [expr {$y + 0.15}]
    }

    # PROPORTIONAL CAPACITORS
    # Cp2's halves flank Cp1 with their plates exchanged, so cp2a and cp2b each own one top
    # plate and one bottom plate.
    set half_a_x 4.0
    set cp1_x [expr {$half_a_x + $cp2_w + 1.86 + 1.6}]
    set half_b_x [expr {$cp1_x + $cp1_w + 1.86 + 1.8}]
    mim XC18 $half_a_x $cp_y $cp2_w
    mim XC17 $cp1_x $cp_y $cp1_w
    mim XC19 $half_b_x $cp_y $cp2_w

    # risers: net, x, top plate or bottom plate
    set risers [list \
        cp2a [expr {$half_a_x + 2.0}] top \
        cp2b [expr {$half_a_x + 6.0}] bottom \
        vctrl [expr {$cp1_x + 3.35}] top \
        cp2b [expr {$half_b_x + 2.0}] top \
        cp2a [expr {$half_b_x + 6.0}] bottom]
    foreach {net x kind} $risers {
        set low [expr {[dict get $n_tracks $net] - 0.2}]
        if {$kind eq "top"} {
            rect metal3 [expr {$x - 0.2}] $low [expr {$x + 0.2}] [expr {$cp_y - 1.4}]
            via3 $x [expr {$cp_y - 1.6}]
            rect metal4 [expr {$x - 0.3}] [expr {$cp_y - 1.8}] [expr {$x + 0.3}] [expr {$cp_y + 0.8}]
        } else {
            rect metal3 [expr {$x - 0.2}] $low [expr {$x + 0.2}] [expr {$cp_y + 0.3}]
        }
        via2 $x [dict get $n_tracks $net]
        via2 $x [dict get $p_tracks $net]
    }

    # vmid has no capacitor and only joins its two tracks
    rect metal3 34.0 [expr {[dict get $n_tracks vmid] - 0.2}] 34.4 [expr {[dict get $p_tracks vmid] + 0.2}]
    via2 34.2 [dict get $n_tracks vmid]
    via2 34.2 [dict get $p_tracks vmid]

    # vint risers on both sides of Cp1 join its bottom plate and go on to the Cint bar
    foreach x [list [expr {$cp1_x - 0.25}] [expr {$cp1_x + $cp1_w + 1.86 + 0.25}]] {
        rect metal3 [expr {$x - 0.25}] [expr {[dict get $n_tracks vint] - 0.2}] [expr {$x + 0.25}] [expr {$bar_y + 0.4}]
        via2 $x [dict get $n_tracks vint]
        via2 $x [dict get $p_tracks vint]
        via3 $x $bar_y
    }

    # CINT ARRAY
    # Each unit's top plate reaches the vint bar through the units below it in its column.
    rect metal4 $array_x [expr {$bar_y - 0.4}] [expr {$width - 0.4}] [expr {$bar_y + 0.4}]
    for {set column 0} {$column < 4} {incr column} {
        set x [expr {$array_x + $column * $unit_pitch_x}]
        for {set row 0} {$row < 4} {incr row} {
            set y [expr {$array_y + $row * $unit_pitch_y}]
            mim XC[expr {1 + 4 * $column + $row}] $x $y $unit_w
            set below [expr {$row == 0 ? $bar_y : $y - $unit_pitch_y + $unit_w - 0.2}]
            rect metal4 [expr {$x + 4.0}] $below [expr {$x + 7.0}] [expr {$y + 0.6}]
            if {$row < 3} {
                rect metal3 $x [expr {$y + $unit_w + 0.4}] [expr {$x + $unit_pitch_x}] [expr {$y + $unit_pitch_y}]
            }
        }
    }

    # vss riser from the substrate tap to the Cint bottom plates
    rect metal3 0.4 0.3 1.2 $array_y
    rect metal1 0.4 0.35 1.2 0.75
    via1 0.8 0.55
    via2 0.8 0.55

    # PORTS
    foreach net {phi1 phi1b phi2 phi2b hold} {
        set y [dict get $gate_tracks $net]
        pin $net metal2 0 [expr {$y - 0.15}] 0.3 [expr {$y + 0.15}]
    }
    foreach net {vctrl vint vmid} {
        set y [dict get $n_tracks $net]
        pin $net metal2 [expr {$track_end - 0.3}] [expr {$y - 0.15}] $track_end [expr {$y + 0.15}]
    }
    pin vss metal1 0.4 0.35 0.7 0.75
    pin vdd metal1 2.4 18.85 2.7 19.25

    # FIXED_BBOX is read in the units in force when it is set
    set saved [lindex [units] 0]
    units internal
    box [um 0] [um 0] [um $width] [um $height]
    property FIXED_BBOX [box values]
    units $saved
}

draw_sc_filter
gds write sc_filter.gds
quit -noprompt
