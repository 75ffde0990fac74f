# DEVICE SIZES
# Finger width w and length l in um and the number of fingers nf. Their
# products match the schematic.
set pair      {w 10 l 1 nf 30}     ;# Mp1, Mp2, pfet_01v8_lvt
set diode     {w 10 l 1 nf 6}      ;# Mpd, pfet_01v8_lvt
set follower  {w 20 l 0.5 nf 10}   ;# Mn, nfet_01v8_lvt
set sink      {w 20 l 0.5 nf 1}    ;# each half of MnB, nfet_01v8_lvt
set reference {w 10 l 1 nf 16}     ;# each half of MR, pfet_01v8
set output    {w 10 l 1 nf 5}      ;# each half of MO1..MO8, pfet_01v8
set filter    {w 0.42 l 20 nf 14}  ;# fourteen series gates IBIAS to PG, lvt
set capacitor {w 20 l 20 nf 7}     ;# MC, pfet_01v8_lvt, drawn finger by finger
set elements 8

# FLOORPLAN
set well_gap 1.27      ;# n-well to n-well of another net
set dnw_gap 4.5        ;# n-well to deep n-well
set island_gap 0.6     ;# diffusion islands within one row
set tap_every 10       ;# a well tap under every tenth body strip (LU.3: 15 um)
set spare 40           ;# free width in each element's slice of the NMOS row
set track 0.7          ;# channel track pitch
set out_dir build/layout

# GEOMETRY
proc fmt {value} {
    format %.3f [expr {round($value / 0.005) * 0.005}]
}

proc place_box {x0 y0 x1 y1} {
    set left [fmt [expr {min($x0, $x1)}]]
    set right [fmt [expr {max($x0, $x1)}]]
    set bottom [fmt [expr {min($y0, $y1)}]]
    set top [fmt [expr {max($y0, $y1)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
}

proc rect {layer x0 y0 x1 y1} {
    place_box $x0 $y0 $x1 $y1
    paint $layer
}

proc hwire {layer y x0 x1 {width 0.5}} {
    set half [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc vwire {layer x y0 y1 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

proc centred {x y size} {
    set half [expr {$size / 2.0}]
    place_box [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    centred $x $y 0.26
    sky130::via1_draw
}

proc via2 {x y} {
    centred $x $y 0.28
    sky130::via2_draw
}

# m1 to m3 at one point
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# First x at or right of x that keeps 1 um from every column in taken.
proc clear_x {x taken} {
    foreach other [lsort -real $taken] {
        if {abs($x - $other) < 1.0} {
            set x [expr {$other + 1.0}]
        }
    }
    return $x
}

# DEVICES
# Each device is a kit gencell without guard ring and with gate contacts on
# one side only. PMOS cells get no well of their own: the script draws tight
# shared wells, and the cell is flattened before it is written, so that every
# diffusion sees its well in the GDS.
# Metal on the source and drain strips is cut to a stub at one end (+15 from
# the bottom, -15 from the top, 15 centred, 100 full), which keeps m1 off most
# of the gate edge and so cuts its fringe capacitance. Even strips are the
# kit's drains, odd strips its sources.
proc device {model params {side top} {even 100} {odd 100}} {
    set settings [dict merge {guard 0} $params [list viadrn $even viasrc $odd]]
    if {$side eq "top"} {
        dict set settings topc 1
        dict set settings botc 0
    } else {
        dict set settings topc 0
        dict set settings botc 1
    }
    set pmos [string match pfet* $model]
    if {$pmos} {
        dict set settings dev_sub_type {}
    }
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$settings]

    load $cell
    box values -1000um -1000um 1000um 1000um
    select clear
    select area [expr {$pmos ? "pdiff" : "ndiff"}]
    lassign [lmap value [select bbox] {magic::i2u $value}] x0 y0 x1 y1
    select clear

    set l [dict get $params l]
    dict create cell $cell pmos $pmos side $side nf [dict get $params nf] l $l \
        pitch [expr {$l + 0.29}] dx0 $x0 dy0 $y0 \
        width [expr {$x1 - $x0}] height [expr {$y1 - $y0}] \
        contact [expr {$pmos ? 0.32 : 0.275}]
}

# Places a device with its diffusion's lower left corner at x0 y0.
proc place {device x0 y0} {
    getcell [dict get $device cell] child 0 0 parent \
        [fmt [expr {$x0 - [dict get $device dx0]}]]um \
        [fmt [expr {$y0 - [dict get $device dy0]}]]um
    dict merge $device [dict create x0 $x0 y0 $y0 \
        x1 [expr {$x0 + [dict get $device width]}] \
        y1 [expr {$y0 + [dict get $device height]}]]
}

proc strip_x {device j} {
    expr {[dict get $device x0] + 0.145 + $j * [dict get $device pitch]}
}

proc gate_x {device j} {
    expr {[dict get $device x0] + 0.29 + [dict get $device l] / 2.0 + $j * [dict get $device pitch]}
}

proc centre_x {device} {
    expr {([dict get $device x0] + [dict get $device x1]) / 2.0}
}

proc pad_y {device} {
    if {[dict get $device side] eq "top"} {
        expr {[dict get $device y1] + [dict get $device contact]}
    } else {
        expr {[dict get $device y0] - [dict get $device contact]}
    }
}

proc strips {first last {step 2}} {
    set result {}
    for {set j $first} {$j <= $last} {incr j $step} {
        lappend result $j
    }
    return $result
}

proc strips_x {device strips} {
    lmap j $strips {strip_x $device $j}
}

proc strips_via1 {device strips y} {
    foreach j $strips {
        via1 [strip_x $device $j] $y
    }
}

# Gate contacts j0..j1 joined by an m1 bar 0.5 um high; returns its centre line.
proc gate_bar {device j0 j1} {
    set half [expr {([dict get $device l] - 0.16) / 2.0 + 0.06}]
    set left [expr {[gate_x $device $j0] - $half}]
    set right [expr {[gate_x $device $j1] + $half}]
    set y [pad_y $device]
    if {[dict get $device side] eq "top"} {
        rect m1 $left [expr {$y - 0.115}] $right [expr {$y + 0.385}]
        return [expr {$y + 0.135}]
    }
    rect m1 $left [expr {$y + 0.115}] $right [expr {$y - 0.385}]
    return [expr {$y - 0.135}]
}

# A source or drain strip run out to the gate bar (diodes and dummies).
proc strip_to_bar {device j} {
    set x [strip_x $device $j]
    set y [pad_y $device]
    set gate [gate_x $device [expr {min($j, [dict get $device nf] - 1)}]]
    if {[dict get $device side] eq "top"} {
        vwire m1 $x [expr {[dict get $device y0] + 0.1}] [expr {$y + 0.385}] 0.23
        rect m1 [expr {$x - 0.115}] [expr {$y - 0.115}] $gate [expr {$y + 0.385}]
    } else {
        vwire m1 $x [expr {[dict get $device y1] - 0.1}] [expr {$y - 0.385}] 0.23
        rect m1 [expr {$x - 0.115}] [expr {$y + 0.115}] $gate [expr {$y - 0.385}]
    }
}

# Shorted dummy: gate bar and the given strips tied together.
proc tie_off {device strips} {
    gate_bar $device 0 [expr {[dict get $device nf] - 1}]
    foreach j $strips {
        strip_to_bar $device $j
    }
}

# TAPS
# Well taps below a row at every tap_every-th body strip in xs and at the
# last one, 0.27 um below the diffusion and tied to their strips by li. Each
# gets a bump of n-well around it unless the caller draws the well deeper. A
# tap at the row's end moves inward so that its bump stays inside the well.
# Returns the lowest edge that the well must cover.
proc row_taps {xs x0 x1 y0 {bump 1}} {
    set last [expr {[llength $xs] - 1}]
    set top [expr {$y0 - 0.27}]
    set bottom [expr {$top - 0.41}]
    for {set index 0} {$index <= $last} {incr index} {
        if {$index % $::tap_every != 0 && $index != $last} continue
        set x [lindex $xs $index]
        set centre [expr {min(max($x, $x0 + 0.24), $x1 - 0.24)}]
        rect nsd [expr {$centre - 0.205}] $bottom [expr {$centre + 0.205}] $top
        rect nsc [expr {$centre - 0.085}] [expr {$bottom + 0.12}] [expr {$centre + 0.085}] [expr {$top - 0.12}]
        rect li [expr {min($x, $centre) - 0.085}] [expr {$bottom + 0.04}] [expr {max($x, $centre) + 0.085}] [expr {$bottom + 0.37}]
        rect li [expr {$x - 0.085}] [expr {$bottom + 0.04}] [expr {$x + 0.085}] [expr {$y0 + 0.1}]
        if {$bump} {
            rect nwell [expr {$centre - 0.42}] [expr {$bottom - 0.18}] [expr {$centre + 0.42}] [expr {$y0 - 0.18}]
        }
    }
    return [expr {$bottom - 0.18}]
}

# Tap column beside the diffusion, full height, tied by li to the end strip.
# Returns its outer edge.
proc side_tap {device side} {
    set y0 [dict get $device y0]
    set y1 [dict get $device y1]
    if {$side eq "left"} {
        set inner [expr {[dict get $device x0] - 0.27}]
        set outer [expr {$inner - 0.41}]
        set strip [strip_x $device 0]
    } else {
        set inner [expr {[dict get $device x1] + 0.27}]
        set outer [expr {$inner + 0.41}]
        set strip [strip_x $device [dict get $device nf]]
    }
    set implant [expr {[dict get $device pmos] ? "nsd" : "psd"}]
    set contact [expr {[dict get $device pmos] ? "nsc" : "psc"}]
    set centre [expr {($inner + $outer) / 2.0}]
    rect $implant $inner $y0 $outer $y1
    rect $contact [expr {$centre - 0.085}] [expr {$y0 + 0.2}] [expr {$centre + 0.085}] [expr {$y1 - 0.2}]
    rect li [expr {min($centre, $strip) - 0.085}] [expr {$y0 + 0.12}] [expr {max($centre, $strip) + 0.085}] [expr {$y1 - 0.12}]
    return $outer
}

# Continuous tap along a row, centred on y, with li and m1 over its contacts.
proc tap_row {pmos x0 x1 y} {
    set implant [expr {$pmos ? "nsd" : "psd"}]
    set contact [expr {$pmos ? "nsc" : "psc"}]
    rect $implant $x0 [expr {$y - 0.205}] $x1 [expr {$y + 0.205}]
    rect $contact [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x0 + 0.04}] [expr {$y - 0.085}] [expr {$x1 - 0.04}] [expr {$y + 0.085}]
    rect mcon [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
    rect m1 [expr {$x0 + 0.06}] [expr {$y - 0.115}] [expr {$x1 - 0.06}] [expr {$y + 0.115}]
}

# DEVICE CELLS
set cells(pair) [device pfet_01v8_lvt $pair top +15 -15]
set cells(pair_dummy) [device pfet_01v8_lvt [dict replace $pair nf 1] top +15 -15]
set cells(diode) [device pfet_01v8_lvt $diode top 15 15]
set cells(follower) [device nfet_01v8_lvt $follower top -15 +15]
set cells(sink_a) [device nfet_01v8_lvt $sink top +15 -15]
set cells(sink_b) [device nfet_01v8_lvt $sink top -15 +15]
set cells(sink_dummy) [device nfet_01v8_lvt $sink]
set cells(reference) [device pfet_01v8 $reference top +15 15]
set cells(output) [device pfet_01v8 $output top +15 -15]
set cells(mirror_dummy) [device pfet_01v8 [dict replace $output nf 1]]
set cells(filter_n) [device nfet_01v8_lvt $filter bottom]
set cells(filter_p) [device pfet_01v8_lvt $filter]
set cells(capacitor) [device pfet_01v8_lvt [dict replace $capacitor nf 1]]

cellname create boomr_mepr_build
load boomr_mepr_build
box values 0 0 0 0

# ROWS AND TRACKS
# Pair row on top, then the NMOS row 4.5 um clear of its wells, the channel,
# and the band with the filter, the mirror and the filter capacitor.
set pair_y0 0.0
set pair_y1 [dict get $cells(pair) height]
set track_n [expr {$pair_y0 + 0.9}]              ;# junction node, A, B, Mpd to VSS
set track_z [expr {($pair_y0 + $pair_y1) / 2.0}]  ;# Mpd to Zk
set track_m [expr {$pair_y1 - 0.9}]              ;# pair to Mk

set dnw_top [expr {$pair_y0 - 0.86 - $dnw_gap - 0.5}]
set n_y1 [expr {$dnw_top - 1.03 - 0.34}]
set n_y0 [expr {$n_y1 - [dict get $cells(follower) height]}]
set track_vss [expr {$n_y0 + 0.9}]
set track_vdd [expr {$n_y0 + 2.3}]
set track_gn [expr {$n_y1 - 0.9}]                ;# Gk in the NMOS row
set dnw_bottom [expr {$n_y0 - 0.34 - 1.03}]

# Element k's slice starts at Mp1's diffusion, which shares its first strip
# with Mp2 of element k-1.
set pair_width [dict get $cells(pair) width]
set diode_width [dict get $cells(diode) width]
set chain_x0 [expr {0.18 + [dict get $cells(pair_dummy) width] - 0.29}]
set slice [expr {2 * $pair_width + $diode_width + 2 * (0.36 + $well_gap) - 0.29}]

proc pair_well {device} {
    rect nwell [expr {[dict get $device x0] - 0.18}] [expr {$::pair_y0 - 0.18}] \
        [expr {[dict get $device x1] + 0.18}] [expr {$::pair_y1 + 0.18}]
}

# ELEMENT
# Mp1 in the left junction well, Mpd in its own well on Zk, Mp2 in the right
# junction well, so that Mpd's centroid is the pair's. Below Mpd: a dummy, one
# half of MnB, Mn in its p-well inside a deep n-well, the other half, a dummy.
# Four m3 columns (Mk, Gk, Zk, VSS) run down over Mpd. The rest of the slice
# in the NMOS row is kept free for the element's further devices.
proc element {k} {
    global cells pair_y0 pair_y1 track_n track_z track_m n_y0 n_y1 \
        track_vss track_vdd track_gn well_gap spare slice chain_x0
    global mp1 mp2 mpd column_m column_g column_z column_s pwell_area

    # PAIR AND DIODE
    set x [expr {$chain_x0 + ($k - 1) * $slice}]
    set mp1($k) [place $cells(pair) $x $pair_y0]
    set mpd($k) [place $cells(diode) [expr {[dict get $mp1($k) x1] + 0.36 + $well_gap}] $pair_y0]
    set mp2($k) [place $cells(pair) [expr {[dict get $mpd($k) x1] + 0.36 + $well_gap}] $pair_y0]
    set nf [dict get $cells(pair) nf]
    set last [expr {$nf - 1}]
    # The junction well's ends are Mp2's left and Mp1's right; the shared
    # strip gets the same tap from both.
    foreach {device x0 x1} [list $mp1($k) -1e9 [dict get $mp1($k) x1] \
            $mp2($k) [dict get $mp2($k) x0] 1e9 \
            $mpd($k) [dict get $mpd($k) x0] [dict get $mpd($k) x1]] {
        pair_well $device
        set body [strips 0 [dict get $device nf]]
        row_taps [strips_x $device $body] $x0 $x1 $pair_y0
    }
    foreach device [list $mp1($k) $mp2($k)] {
        hwire m2 $track_n [expr {[dict get $device x0] + 0.1}] [expr {[dict get $device x1] - 0.1}] 0.6
        strips_via1 $device [strips 0 $nf] $track_n
        gate_bar $device 0 $last
        via1 [gate_x $device [expr {$last / 2}]] [expr {[pad_y $device] + 0.135}]
        strips_via1 $device [strips 1 $nf] $track_m
    }
    set track_g [expr {[pad_y $mp1($k)] + 0.135}]
    hwire m2 $track_g [gate_x $mp1($k) 0] [gate_x $mp2($k) $last] 0.4
    hwire m2 $track_m [strip_x $mp1($k) 1] [strip_x $mp2($k) $last] 0.6

    # Mpd: source and well on Zk, gate and drain on VSS
    set device $mpd($k)
    set nf [dict get $device nf]
    gate_bar $device 0 [expr {$nf - 1}]
    foreach j [strips 1 $nf] {
        strip_to_bar $device $j
    }
    hwire m2 $track_z [strip_x $device 0] [strip_x $device $nf] 0.6
    strips_via1 $device [strips 0 $nf] $track_z
    hwire m2 $track_n [strip_x $device 1] [strip_x $device [expr {$nf - 1}]] 0.6
    strips_via1 $device [strips 1 $nf] $track_n

    set centre [centre_x $mpd($k)]
    set column_m($k) [expr {$centre - 1.5}]
    set column_g($k) [expr {$centre - 0.5}]
    set column_z($k) [expr {$centre + 0.5}]
    set column_s($k) [expr {$centre + 1.5}]

    # FOLLOWER AND SINK
    # The p-well is kept to the rules' minimum around Mn and its tap, because
    # it loads Gk.
    set mn [place $cells(follower) [expr {$centre - ([dict get $cells(follower) width] - 0.68) / 2.0}] $n_y0]
    set well_x0 [expr {[side_tap $mn left] - 0.13}]
    set well_x1 [expr {[dict get $mn x1] + 0.34}]
    set well_y0 [expr {$n_y0 - 0.34}]
    set well_y1 [expr {$n_y1 + 0.34}]
    set pwell_area($k) [expr {($well_x1 - $well_x0) * ($well_y1 - $well_y0)}]
    place_box [expr {$well_x0 - 1.03}] [expr {$well_y0 - 1.03}] [expr {$well_x1 + 1.03}] [expr {$well_y1 + 1.03}]
    sky130::deep_nwell_draw
    rect pwell $well_x0 $well_y0 $well_x1 $well_y1
    set ring_x0 [expr {$well_x0 - 1.43}]
    set ring_x1 [expr {$well_x1 + 1.43}]

    set width [dict get $cells(sink_a) width]
    set sink_a [place $cells(sink_a) [expr {$ring_x0 - 0.34 - $width}] $n_y0]
    set sink_b [place $cells(sink_b) [expr {$ring_x1 + 0.34}] $n_y0]
    set dummy_a [place $cells(sink_dummy) [expr {[side_tap $sink_a left] - 0.27 - $width}] $n_y0]
    set dummy_b [place $cells(sink_dummy) [expr {[side_tap $sink_b right] + 0.27}] $n_y0]
    if {[dict get $dummy_b x1] - [dict get $dummy_a x0] + $spare > $slice} {
        error "element $k: the NMOS row leaves less than $spare um free in the slice"
    }

    # Mn: drains on VDD, sources on Gk, gate on Mk
    set nf [dict get $mn nf]
    set bar [gate_bar $mn 0 [expr {$nf - 1}]]
    stack $column_m($k) $bar
    vwire m3 $column_m($k) $bar $track_m
    via2 $column_m($k) $track_m
    strips_via1 $mn [strips 1 $nf] $track_vdd
    strips_via1 $mn [strips 0 $nf] $track_gn
    foreach x [list [expr {$well_x0 - 1.06}] [expr {$well_x1 + 1.06}]] {
        centred $x $track_vdd 0.17
        sky130::mcon_draw
        via1 $x $track_vdd
    }

    # MnB: drains on Gk, sources on VSS, gates on Zk
    hwire m2 $track_gn [strip_x $sink_a 1] [strip_x $sink_b 0] 0.6
    via1 [strip_x $sink_a 1] $track_gn
    via1 [strip_x $sink_b 0] $track_gn
    via1 [strip_x $sink_a 0] $track_vss
    via1 [strip_x $sink_b 1] $track_vss
    set track_zn [expr {$bar + 0.8}]
    foreach device [list $sink_a $sink_b] {
        gate_bar $device 0 0
        set x [gate_x $device 0]
        vwire m1 $x $bar [expr {$track_zn + 0.2}] 0.36
        via1 $x $track_zn
    }
    hwire m2 $track_zn [gate_x $sink_a 0] [gate_x $sink_b 0] 0.4
    foreach dummy [list $dummy_a $dummy_b] {
        tie_off $dummy {0 1}
        strips_via1 $dummy {0 1} $track_vss
    }

    # COLUMNS
    vwire m3 $column_g($k) $track_gn $track_g
    via2 $column_g($k) $track_gn
    via2 $column_g($k) $track_g
    vwire m3 $column_z($k) $track_zn $track_z
    via2 $column_z($k) $track_z
    via2 $column_z($k) $track_zn
    vwire m3 $column_s($k) $track_vss $track_n
    via2 $column_s($k) $track_n
    via2 $column_s($k) $track_vss
    return $track_zn
}

for {set k 1} {$k <= $elements} {incr k} {
    set track_zn($k) [element $k]
    lappend columns $column_m($k) $column_g($k) $column_z($k) $column_s($k)
    lappend columns_z $column_z($k)
}

# END WELLS
# A dummy finger closes each end of the pair row, sharing the end strip and
# tied to A or B.
set dummy_a [place $cells(pair_dummy) [expr {$chain_x0 - [dict get $cells(pair_dummy) pitch]}] $pair_y0]
set dummy_b [place $cells(pair_dummy) [expr {[dict get $mp2($elements) x1] - 0.29}] $pair_y0]
tie_off $dummy_a {0}
tie_off $dummy_b {1}
foreach {dummy j} [list $dummy_a 0 $dummy_b 1] {
    pair_well $dummy
    hwire m2 $track_n [expr {[dict get $dummy x0] + 0.1}] [expr {[dict get $dummy x1] - 0.1}] 0.6
    strips_via1 $dummy $j $track_n
}
set port_a [expr {([dict get $dummy_a x0] + [dict get $mp1(1) x1]) / 2.0}]
set port_b [expr {([dict get $mp2($elements) x0] + [dict get $dummy_b x1]) / 2.0}]
set cell_right [expr {[dict get $dummy_b x1] + 0.18}]
hwire m2 $track_vss 0.3 $cell_right 0.6
hwire m2 $track_vdd 0.3 $cell_right 0.6

# CHANNEL
# Tracks between the NMOS row and the band: Z1..Z8 from the elements to the
# two halves of each mirror output, then IBIAS and PG.
for {set k 1} {$k <= $elements} {incr k} {
    set track_zc($k) [expr {$dnw_bottom - 0.8 - ($k - 1) * $track}]
}
set track_ibias [expr {$track_zc($elements) - $track}]
set track_pg [expr {$track_ibias - 1.2}]

# MIRROR ROW
# Halves of MR and MO1..MO8 in a mirror-symmetric row, so that every device's
# centroid is the row's centre, with a dummy at each end. Sources and well on
# VDD (even strips), gate contacts on top, the PG track over the gate bars.
set r_y1 [expr {$track_pg - 0.32 - 0.135}]
set r_y0 [expr {$r_y1 - [dict get $cells(output) height]}]
set track_rvdd [expr {$r_y0 + 0.9}]
set track_rz [expr {$r_y1 - 0.9}]
set order {}
for {set k 1} {$k <= $elements} {incr k} {
    lappend order O$k
    if {$k == $elements / 2} {
        lappend order R
    }
}
set order [concat D $order [lreverse $order] D]

set filter_x0 3.0
set mirror_x0 [expr {$filter_x0 + [dict get $cells(filter_p) width] + 8.0}]
set x $mirror_x0
foreach name $order {
    switch -- [string index $name 0] {
        D {set device [place $cells(mirror_dummy) $x $r_y0]}
        R {set device [place $cells(reference) $x $r_y0]}
        O {set device [place $cells(output) $x $r_y0]}
    }
    set nf [dict get $device nf]
    set tap_bottom [row_taps [strips_x $device [strips 0 $nf]] [dict get $device x0] [dict get $device x1] $r_y0 0]
    strips_via1 $device [strips 0 $nf] $track_rvdd
    switch -- [string index $name 0] {
        D {
            tie_off $device [strips 0 $nf 1]
        }
        R {
            set bar [gate_bar $device 0 [expr {$nf - 1}]]
            foreach j [strips 1 $nf] {
                strip_to_bar $device $j
            }
            set x [gate_x $device [expr {$nf / 2}]]
            vwire m1 $x $bar [expr {$track_ibias + 0.2}] 0.36
            via1 $x $track_ibias
            lappend reference_x $x
        }
        O {
            set bar [gate_bar $device 0 [expr {$nf - 1}]]
            via1 [gate_x $device [expr {$nf / 2}]] $bar
            hwire m2 $track_rz [strip_x $device 1] [strip_x $device $nf] 0.6
            strips_via1 $device [strips 1 $nf] $track_rz
            set k [string range $name 1 end]
            set x [clear_x [strip_x $device 2] $columns_z]
            vwire m3 $x $track_rz $track_zc($k)
            via2 $x $track_rz
            via2 $x $track_zc($k)
            lappend output_x($k) $x
        }
    }
    set x [expr {[dict get $device x1] + $island_gap}]
}
set mirror_x1 [expr {$x - $island_gap}]
rect nwell [expr {$mirror_x0 - 0.18}] $tap_bottom [expr {$mirror_x1 + 0.18}] [expr {$r_y1 + 0.18}]
hwire m2 $track_rvdd [expr {$mirror_x0 + 0.1}] [expr {$mirror_x1 - 0.1}] 0.6

for {set k 1} {$k <= $elements} {incr k} {
    set xs [lsort -real [concat $output_x($k) $column_z($k)]]
    hwire m2 $track_zc($k) [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] 0.3
    vwire m3 $column_z($k) $track_zc($k) $track_zn($k)
    via2 $column_z($k) $track_zc($k)
}

# CAPACITOR
# MC finger by finger, each with a tap column on its right, so that no
# diffusion is more than 15 um from a tap (LU.3).
set finger $cells(capacitor)
set c_y1 $r_y1
set c_y0 [expr {$c_y1 - [dict get $finger height]}]
set capacitor_x0 [expr {$mirror_x1 + 8.0}]
set x [expr {$capacitor_x0 + 0.68}]
for {set j 0} {$j < [dict get $capacitor nf]} {incr j} {
    set device [place $finger $x $c_y0]
    if {$j == 0} {
        side_tap $device left
    }
    set bar [gate_bar $device 0 0]
    via1 [gate_x $device 0] $bar
    strips_via1 $device {0 1} $track_rvdd
    set x [expr {[side_tap $device right] + 0.27}]
}
set capacitor_x1 [expr {$x - 0.27}]
rect nwell [expr {$capacitor_x0 - 0.18}] [expr {$c_y0 - 0.18}] [expr {$capacitor_x1 + 0.18}] [expr {$c_y1 + 0.18}]
hwire m2 $track_rvdd [expr {$mirror_x1 - 0.1}] [expr {$capacitor_x1 - 0.1}] 0.6

# FILTER
# Fourteen transmission gates from IBIAS to PG: an NMOS row (gates on VDD,
# contacts below) under a PMOS row (gates on VSS, contacts above), whose
# strips F1..F13 are joined straight across.
set fp_y1 [expr {$r_y1 - 1.5}]
set fp_y0 [expr {$fp_y1 - [dict get $cells(filter_p) height]}]
set fn_y1 [expr {$fp_y0 - 0.18 - 0.34 - 0.2}]
set fn_y0 [expr {$fn_y1 - [dict get $cells(filter_n) height]}]
set filter_p [place $cells(filter_p) $filter_x0 $fp_y0]
set filter_n [place $cells(filter_n) $filter_x0 $fn_y0]
set nf [dict get $filter_p nf]
for {set j 0} {$j <= $nf} {incr j} {
    vwire m1 [strip_x $filter_p $j] [expr {$fn_y0 + 0.1}] [expr {$fp_y1 - 0.1}] 0.23
}

set column_vss 0.6
set column_vdd 1.6
set bar_p [gate_bar $filter_p 0 [expr {$nf - 1}]]
set bar_n [gate_bar $filter_n 0 [expr {$nf - 1}]]
set tap_p [expr {$bar_p + 0.605}]
set tap_n [expr {$bar_n - 0.605}]
set filter_x1 [dict get $filter_p x1]
tap_row 1 $filter_x0 $filter_x1 $tap_p
tap_row 0 $filter_x0 $filter_x1 $tap_n
rect nwell [expr {$filter_x0 - 0.18}] [expr {$fp_y0 - 0.18}] [expr {$filter_x1 + 0.18}] [expr {$tap_p + 0.385}]
set gate_left [gate_x $filter_p 0]
hwire m1 $bar_p [expr {$column_vss - 0.2}] $gate_left 0.5
hwire m1 $tap_n [expr {$column_vss - 0.2}] [expr {$filter_x0 + 0.2}] 0.23
hwire m1 $bar_n [expr {$column_vdd - 0.2}] $gate_left 0.5
hwire m1 $tap_p [expr {$column_vdd - 0.2}] [expr {$filter_x0 + 0.2}] 0.23

# IBIAS at the first strip, PG at the last
set middle [expr {($fp_y0 + $fp_y1) / 2.0}]
set x [strip_x $filter_p 0]
stack $x $middle
vwire m3 $x $middle $track_ibias
via2 $x $track_ibias
hwire m2 $track_ibias [expr {$x - 0.2}] [expr {[lindex $reference_x end] + 0.2}] 0.4
set port_ibias [expr {$x + 2.0}]
set x [strip_x $filter_p $nf]
stack $x $middle
vwire m3 $x $middle $track_pg
via2 $x $track_pg
hwire m2 $track_pg [expr {$x - 0.2}] [expr {$capacitor_x1 - 0.4}] 0.4

# SUPPLY COLUMNS
foreach y [list $bar_p $tap_n] {
    stack $column_vss $y
}
foreach y [list $bar_n $tap_p] {
    stack $column_vdd $y
}
vwire m3 $column_vss $tap_n $track_vss
via2 $column_vss $track_vss
vwire m3 $column_vdd $tap_n $track_vdd
via2 $column_vdd $track_vdd
foreach x [list [clear_x [expr {$mirror_x0 + 0.8}] $columns] [clear_x [expr {$capacitor_x1 - 1.8}] $columns]] {
    vwire m3 $x $track_rvdd $track_vdd
    via2 $x $track_rvdd
    via2 $x $track_vdd
}

# PORTS
proc port_label {name x y} {
    centred $x $y 0.2
    label $name c m2
    port make
}

port_label A $port_a $track_n
port_label B $port_b $track_n
port_label IBIAS $port_ibias $track_ibias
port_label VDD 2.0 $track_vdd
port_label VSS 2.0 $track_vss

# OUTPUT
file mkdir $out_dir
select top cell
flatten boomr_mepr
load boomr_mepr
select top cell
gds write $out_dir/boomr_mepr.gds
puts [format "boomr_mepr: %.2f x %.2f um" [magic::i2u [box width]] [magic::i2u [box height]]]
puts [format "Mn p-well: %.1f um^2 each" $pwell_area(1)]
quit -noprompt
