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

proc column {x y1 y2 {half 0.115}} {
    rect metal1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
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

proc mcon {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$x + 0.13}] [expr {$y + 0.145}]
}

# A 0.5 um tap strip with li and m1 along its length.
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

# Start the cell in memory so that load never reads back a .mag of an earlier run.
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
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$args nf 1 guard 0 viagate 0
}

# TRACKS
# Horizontal m2 at a fixed height per net, as long as the vias landed on it.
set span [dict create]
proc land {net x} {
    global track span
    via1 $x [dict get $track $net]
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] left right
        dict set span $net [list [expr {min($left, $x)}] [expr {max($right, $x)}]]
    } else {
        dict set span $net [list $x $x]
    }
}

new_cell nonoverlap

# FLOORPLAN
# One nfet row standing on the vss rail and one pfet row hung under the vdd rail, with a
# channel of m2 tracks between them. Signal flow runs left to right: the reference buffers
# and ref_d, the pulse delay, the two NOR gates and their phase paths, and the four output
# drivers last, side by side in the order of their pins on the top edge, where the filter
# sits. ref enters from the bottom edge and ref_d leaves on the left edge toward the PFD.
set width 39.08
set n_top 3.0                  ;# nfet diffusion tops
set n_strap 3.275              ;# nfet gate contacts
set p_bottom 7.95              ;# pfet diffusion bottoms
set p_strap 7.63               ;# pfet gate contacts
set out_y 7.35                 ;# output via stacks, above every track
set vss_top 0.8
set ntap_y 12.4
set height 13.4
set vdd_bottom [expr {$ntap_y - 0.05}]

# Nets sharing a height never overlap along x.
set track {
    ref_d 3.75 q1 3.75 q2 3.75 q3 3.75 pulse 3.75 h1 3.75 m1 3.75
    ref 4.35 rb 4.35 rbuf 4.35 pulseb 4.35 h2 4.35 m2 4.35
    rdx 4.95 phi2 4.95
    g1 5.55 t1 5.55
    phi1 6.15
    g2 6.75 t2 6.75
}

# SLOTS
# kind, gate net, gate column x, right diffusion strip x, then the nfet and the pfet as
# name w l and the nets of their left and right strips. A slot's two devices share the right
# strip's x, so an inverter's output is one straight column. In the NOR slots the series
# pfets meet over the row on their inner node (the _s nets). Neighbouring slots keep 0.2 um
# between m1 columns.
set slots {
    inv ref    1.20  2.060  {M2 0.6 0.15 vss rb}       {M1 1.2 0.15 vdd rb}
    inv rb     2.65  3.510  {M4 1 0.15 vss rbuf}       {M3 2 0.15 vdd rbuf}
    inv rbuf   4.10  4.960  {M6 1 0.15 vss rdx}        {M5 2 0.15 vdd rdx}
    inv rdx    5.55  6.410  {M8 2 0.15 vss ref_d}      {M7 4 0.15 vdd ref_d}
    inv rbuf   7.00  8.610  {M10 0.42 0.15 vss q1}     {M9 0.42 0.9 vdd q1}
    inv q1     9.20  10.060 {M12 1 0.15 vss q2}        {M11 0.42 0.15 vdd q2}
    inv q2     10.65 12.260 {M14 0.42 0.15 vss q3}     {M13 0.42 0.9 vdd q3}
    nor q3     12.85 13.710 {M18 0.6 0.15 vss pulse}   {M15 2.4 0.15 vdd pulse_s}
    nor rbuf   14.30 15.160 {M17 0.6 0.15 pulse vss}   {M16 2.4 0.15 pulse_s pulse}
    inv pulse  15.75 16.610 {M20 0.6 0.15 vss pulseb}  {M19 1.2 0.15 vdd pulseb}
    nor phi2   17.20 18.060 {M24 0.5 0.15 vss g1}      {M21 1 0.15 vdd g1_s}
    nor pulse  18.65 19.510 {M23 0.5 0.15 g1 vss}      {M22 1 0.15 g1_s g1}
    inv g1     20.10 20.960 {M30 1 0.15 vss h1}        {M29 2 0.15 vdd h1}
    tg  -      21.55 22.410 {M33 0.8 0.15 h1 t1}       {M34 0.8 0.15 h1 t1}
    inv h1     23.42 24.280 {M36 0.65 0.15 vss m1}     {M35 1.8 0.15 vdd m1}
    nor phi1   24.87 25.730 {M28 0.5 0.15 vss g2}      {M25 1 0.15 vdd g2_s}
    nor pulseb 26.32 27.180 {M27 0.5 0.15 g2 vss}      {M26 1 0.15 g2_s g2}
    inv g2     27.77 28.630 {M32 1 0.15 vss h2}        {M31 2 0.15 vdd h2}
    tg  -      29.22 30.080 {M41 0.8 0.15 h2 t2}       {M42 0.8 0.15 h2 t2}
    inv h2     31.09 31.950 {M44 0.65 0.15 vss m2}     {M43 1.8 0.15 vdd m2}
    inv t1     32.54 33.400 {M38 1.5 0.15 vss phi1}    {M37 3 0.15 vdd phi1}
    inv m1     33.99 34.850 {M40 1.5 0.15 vss phi1b}   {M39 3 0.15 vdd phi1b}
    inv t2     35.44 36.300 {M46 1.5 0.15 vss phi2}    {M45 3 0.15 vdd phi2}
    inv m2     36.89 37.750 {M48 1.5 0.15 vss phi2b}   {M47 3 0.15 vdd phi2b}
}

set outputs {phi1 phi1b phi2 phi2b}
set inner [dict create]

foreach {kind gate xg xd ndev pdev} $slots {
    lassign $ndev nname nw nl nleft nright
    lassign $pdev pname pw pl pleft pright
    set n_center [expr {$xd - $nl / 2.0 - 0.145}]
    set p_center [expr {$xd - $pl / 2.0 - 0.145}]
    set n_left [expr {$xd - $nl - 0.29}]
    set p_left [expr {$xd - $pl - 0.29}]

    # Generated cell boxes: an nfet's starts 0.13 below its diffusion, a pfet's well 0.5
    device X$nname nfet_01v8 [expr {$n_center - ($nl + 0.58) / 2.0}] [expr {$n_top - $nw - 0.13}] \
        w $nw l $nl topc 1 botc 0
    device X$pname pfet_01v8 [expr {$p_center - ($pl + 0.94) / 2.0}] [expr {$p_bottom - 0.5}] \
        w $pw l $pl topc 0 botc 1

    # Gates: li straps out to a column beside the devices
    if {$kind eq "tg"} {
        # The pass gate's nfet is held on by vdd and its pfet by vss, so each gate column
        # runs straight through the other row to the far rail.
        set xr [expr {$xd + 0.42}]
        rect locali [expr {$xg - 0.085}] [expr {$n_strap - 0.085}] $n_center [expr {$n_strap + 0.085}]
        rect locali $p_center [expr {$p_strap - 0.085}] [expr {$xr + 0.085}] [expr {$p_strap + 0.085}]
        mcon $xg $n_strap
        mcon $xr $p_strap
        column $xg [expr {$n_strap - 0.145}] [expr {$vdd_bottom + 0.2}] 0.13
        column $xr [expr {$vss_top - 0.2}] [expr {$p_strap + 0.145}] 0.13
    } else {
        rect locali [expr {$xg - 0.085}] [expr {$n_strap - 0.085}] $n_center [expr {$n_strap + 0.085}]
        rect locali [expr {$xg - 0.085}] [expr {$p_strap - 0.085}] $p_center [expr {$p_strap + 0.085}]
        mcon $xg $n_strap
        mcon $xg $p_strap
        column $xg [expr {$n_strap - 0.145}] [expr {$p_strap + 0.145}] 0.13
        land $gate $xg
    }

    # Strips: rails outward, shared nets straight across, others to their track
    foreach nx [list $n_left $xd] px [list $p_left $xd] nnet [list $nleft $nright] pnet [list $pleft $pright] {
        if {$nnet eq "vss"} {
            column $nx [expr {$vss_top - 0.1}] [expr {$n_top - $nw}]
        } elseif {$nnet eq $pnet} {
            column $nx $n_top $p_bottom
        } else {
            column $nx $n_top [expr {[dict get $track $nnet] + 0.18}]
        }
        if {$pnet eq "vdd"} {
            column $px [expr {$p_bottom + $pw}] [expr {$vdd_bottom + 0.1}]
        } elseif {[string match *_s $pnet]} {
            column $px [expr {$p_bottom + $pw}] [expr {$p_bottom + $pw + 0.35}]
            dict lappend inner $pnet $px [expr {$p_bottom + $pw}]
        } elseif {$pnet ne $nnet} {
            column $px [expr {[dict get $track $pnet] - 0.18}] $p_bottom
        }
        if {[dict exists $track $nnet]} {
            land $nnet $nx
        }
        if {$pnet ne $nnet && [dict exists $track $pnet]} {
            land $pnet $px
        }
    }

    # Every driver's output column rises to its pin through the same via stack and length
    # of m3, so phi and phib see the same wire. phi1 and phi2 also carry their feedback track.
    if {$nright in $outputs} {
        via1 $xd $out_y
        via2 $xd $out_y
        rect metal3 [expr {$xd - 0.2}] $out_y [expr {$xd + 0.2}] $height
        pin $nright metal3 [expr {$xd - 0.2}] [expr {$height - 0.4}] [expr {$xd + 0.2}] $height
    }
}

# Series pfet nodes over the row
dict for {net places} $inner {
    lassign $places x1 top x2
    rect metal1 [expr {$x1 - 0.115}] [expr {$top + 0.12}] [expr {$x2 + 0.115}] [expr {$top + 0.35}]
}

# Channel tracks, with ref_d run on to the left edge
dict set span ref_d [list 0.18 [lindex [dict get $span ref_d] 1]]
dict for {net range} $span {
    lassign $range left right
    set y [dict get $track $net]
    rect metal2 [expr {$left - 0.18}] [expr {$y - 0.15}] [expr {$right + 0.18}] [expr {$y + 0.15}]
}

# RAILS, WELL AND TAPS
rect metal1 0 0.1 $width $vss_top
tap psd 0.15 0.15 [expr {$width - 0.15}] 0.65
rect nwell 0.3 [expr {$p_bottom - 0.6}] [expr {$width - 0.3}] [expr {$height - 0.1}]
tap nsd 0.6 $ntap_y [expr {$width - 0.6}] [expr {$ntap_y + 0.5}]
rect metal1 0 $vdd_bottom $width [expr {$ntap_y + 0.55}]

# PORTS
set ref_x 1.20
set ref_y [dict get $track ref]
via2 $ref_x $ref_y
rect metal3 [expr {$ref_x - 0.2}] 0 [expr {$ref_x + 0.2}] $ref_y
pin ref metal3 [expr {$ref_x - 0.2}] 0 [expr {$ref_x + 0.2}] 0.4
set y [dict get $track ref_d]
pin ref_d metal2 0 [expr {$y - 0.15}] 0.3 [expr {$y + 0.15}]
pin vdd metal1 0 $vdd_bottom 0.5 [expr {$ntap_y + 0.55}]
pin vss metal1 0 0.1 0.5 $vss_top

# FIXED_BBOX is read in the units in force when it is set
set saved [lindex [units] 0]
units internal
box [um 0] [um 0] [um $width] [um $height]
property FIXED_BBOX [box values]
units $saved

gds write nonoverlap.gds
quit -noprompt
