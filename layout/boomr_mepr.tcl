# DEVICE SIZES
# Finger width w and length l in um and the number of fingers nf. Their
# products match the schematic.
set pair      {w 10 l 1 nf 30}     ;# Mp1, Mp2, pfet_01v8_lvt
set diode     {w 10 l 1 nf 6}      ;# Mpd, pfet_01v8_lvt
set follower  {w 20 l 0.5 nf 10}   ;# Mn, nfet_01v8_lvt
set sink      {w 20 l 0.5 nf 5}    ;# MnB, nfet_01v8_lvt, two fingers left of Mn and three right
set reference {w 10 l 1 nf 16}     ;# each half of MR, pfet_01v8
set output    {w 9 l 1 nf 3}       ;# each half of MO1..MO8, pfet_01v8
set filter    {w 0.42 l 20 nf 14}  ;# fourteen series gates IBIAS to PG, lvt
set capacitor {w 20 l 20 nf 7}     ;# MC, pfet_01v8_lvt, drawn finger by finger
set elements 8

# Lift block
set tail      {w 4 l 1 nf 1}       ;# MT, pfet_01v8
set input     {w 5 l 1 nf 1}       ;# each finger of MI1 and MI2, pfet_01v8
set inputs    {D 1 2 1 1 1 2 1 D}  ;# MI1 five fingers, MI2 two, dummies at the ends
set load      {w 4 l 2 nf 1}       ;# ML1, ML2, nfet_01v8_lvt
set pull      {w 5 l 0.5 nf 2}     ;# MS, nfet_01v8
set push      {w 10 l 1 nf 64}     ;# MLB, pfet_01v8, a dummy finger at each end
set hold      {w 40 l 40}          ;# XCC, cap_mim_m3_1

# FLOORPLAN
set well_gap 1.27      ;# n-well to n-well of another net
set dnw_gap 4.5        ;# n-well to deep n-well
set island_gap 0.6     ;# diffusion islands within one row
set split 0.84         ;# n-well strip between two p-wells in one deep n-well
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

# Gate contacts j0..j1 joined by an m1 bar 0.5 um high; returns its centre
# line. With a second device of the same row, j1 counts in that one.
proc gate_bar {device j0 j1 {last {}}} {
    if {$last eq ""} {
        set last $device
    }
    set half [expr {([dict get $device l] - 0.16) / 2.0 + 0.06}]
    set left [expr {[gate_x $device $j0] - $half}]
    set right [expr {[gate_x $last $j1] + $half}]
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
# Well taps along a row at every tap_every-th body strip in xs and at the
# last one, 0.27 um below the diffusion's edge y (or above it), tied to their
# strips by li. Each gets a bump of n-well around it unless the caller draws
# the well deeper. A tap at the row's end moves inward so that its bump stays
# inside the well. Returns the outer edge that the well must cover.
proc row_taps {xs x0 x1 y {bump 1} {side below}} {
    set sign [expr {$side eq "below" ? -1 : 1}]
    set inner [expr {$y + $sign * 0.27}]
    set outer [expr {$inner + $sign * 0.41}]
    set last [expr {[llength $xs] - 1}]
    for {set index 0} {$index <= $last} {incr index} {
        if {$index % $::tap_every != 0 && $index != $last} continue
        set x [lindex $xs $index]
        set centre [expr {min(max($x, $x0 + 0.24), $x1 - 0.24)}]
        rect nsd [expr {$centre - 0.205}] $outer [expr {$centre + 0.205}] $inner
        rect nsc [expr {$centre - 0.085}] [expr {$outer - $sign * 0.12}] [expr {$centre + 0.085}] [expr {$inner + $sign * 0.12}]
        rect li [expr {min($x, $centre) - 0.085}] [expr {$outer - $sign * 0.04}] [expr {max($x, $centre) + 0.085}] [expr {$outer - $sign * 0.37}]
        rect li [expr {$x - 0.085}] [expr {$outer - $sign * 0.04}] [expr {$x + 0.085}] [expr {$y - $sign * 0.1}]
        if {$bump} {
            rect nwell [expr {$centre - 0.42}] [expr {$outer + $sign * 0.18}] [expr {$centre + 0.42}] [expr {$y + $sign * 0.18}]
        }
    }
    return [expr {$outer + $sign * 0.18}]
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
set cells(diode) [device pfet_01v8_lvt $diode bottom 15 +15]
set cells(follower) [device nfet_01v8_lvt $follower top -15 +15]
set cells(sink_a) [device nfet_01v8_lvt [dict replace $sink nf 3] top -15 +15]
set cells(sink_b) [device nfet_01v8_lvt [dict replace $sink nf 4] top -15 +15]
set cells(reference) [device pfet_01v8 $reference top +15 15]
set cells(output) [device pfet_01v8 $output top +15 -15]
set cells(mirror_dummy) [device pfet_01v8 [dict replace $output nf 1]]
set cells(filter_n) [device nfet_01v8_lvt $filter bottom]
set cells(filter_p) [device pfet_01v8_lvt $filter]
set cells(capacitor) [device pfet_01v8_lvt [dict replace $capacitor nf 1]]
set cells(tail) [device pfet_01v8 $tail top +30 50]
set cells(input_top) [device pfet_01v8 $input top 70 70]
set cells(input_bottom) [device pfet_01v8 $input bottom 70 70]
set cells(load) [device nfet_01v8_lvt [dict replace $load nf 2] top 50 +30]
set cells(pull) [device nfet_01v8 [dict replace $pull nf 4] top -20 +30]
set cells(push) [device pfet_01v8 [dict replace $push nf [expr {[dict get $push nf] + 2}]] top +15 +25]

# The MIM is placed by its capm, like a device by its diffusion.
set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 {*}$hold]
load $cell
box values -1000um -1000um 1000um 1000um
select clear
select area mimcap
lassign [lmap value [select bbox] {magic::i2u $value}] x0 y0 x1 y1
select clear
set cells(hold) [dict create cell $cell dx0 $x0 dy0 $y0 width [expr {$x1 - $x0}] height [expr {$y1 - $y0}]]

cellname create boomr_mepr_build
load boomr_mepr_build
box values 0 0 0 0

# ROWS AND TRACKS
# Pair row on top, then the NMOS row 4.5 um clear of its wells, the channel,
# and the band with the filter, the mirror, the filter capacitor and, under
# the filter, the lift block.
set pair_y0 0.0
set pair_y1 [dict get $cells(pair) height]
set track_n [expr {$pair_y0 + 0.9}]              ;# junction node, A, B, Mpd to VSS
set track_z [expr {($pair_y0 + $pair_y1) / 2.0}]  ;# Mpd to Zk
set track_m [expr {$pair_y1 - 0.9}]              ;# pair to Mk

set dnw_top [expr {$pair_y0 - 0.86 - $dnw_gap - 0.5}]
set n_y1 [expr {$dnw_top - 1.03 - 0.34}]
set n_y0 [expr {$n_y1 - [dict get $cells(follower) height]}]
set track_vdd [expr {$n_y0 + 0.9}]
set track_lift [expr {$n_y0 + 2.0}]
set track_vss [expr {$n_y0 + 3.1}]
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
# junction well, so that Mpd's centroid is the pair's. Below Mpd one deep
# n-well holds three p-wells parted by n-well strips: Mn on the element's axis
# in its own well on Gk, two fingers of MnB in a well on LIFT to its left and
# three in one to its right, each group with a dummy at its outer end. The
# two-finger group sits 1.5 times as far out as the three-finger one, so that
# MnB's centroid is Mn's. Four m3 columns (Mk, Gk, Zk, VSS) run down to the
# NMOS row. LIFT never enters the pair row or passes over Mn: it rises on
# MnB's outer dummy strip and reaches Mpd's gate bar, which is at the bottom,
# in m2 through the gap above the deep n-well. The rest of the slice in the
# NMOS row is kept free.
proc element {k} {
    global cells pair_y0 pair_y1 track_n track_z track_m n_y0 n_y1 track_vss \
        track_vdd track_lift track_gn well_gap split spare slice chain_x0
    global mp1 mp2 mpd column_m column_g column_z column_s \
        follower_area sink_area lift_span

    # PAIR AND DIODE
    set x [expr {$chain_x0 + ($k - 1) * $slice}]
    set mp1($k) [place $cells(pair) $x $pair_y0]
    set mpd($k) [place $cells(diode) [expr {[dict get $mp1($k) x1] + 0.36 + $well_gap}] $pair_y0]
    set mp2($k) [place $cells(pair) [expr {[dict get $mpd($k) x1] + 0.36 + $well_gap}] $pair_y0]
    set nf [dict get $cells(pair) nf]
    set last [expr {$nf - 1}]
    # The junction well's ends are Mp2's left and Mp1's right; the shared
    # strip gets the same tap from both. Mpd's taps sit above it, clear of
    # its gate bar.
    foreach {device x0 x1 y side} [list $mp1($k) -1e9 [dict get $mp1($k) x1] $pair_y0 below \
            $mp2($k) [dict get $mp2($k) x0] 1e9 $pair_y0 below \
            $mpd($k) [dict get $mpd($k) x0] [dict get $mpd($k) x1] $pair_y1 above] {
        pair_well $device
        set body [strips 0 [dict get $device nf]]
        row_taps [strips_x $device $body] $x0 $x1 $y 1 $side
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

    # Mk and Gk come down through the gap between Mp1's well and Mpd's, and
    # Mk crosses Mpd in m3 above the G track, so that neither passes over
    # Mpd's gates, which are on LIFT.
    set centre [centre_x $mpd($k)]
    set gap [expr {[dict get $mpd($k) x0] - (0.36 + $well_gap) / 2.0}]
    set column_m($k) [expr {$gap + 0.35}]
    set column_g($k) [expr {$gap - 0.35}]
    set column_z($k) [expr {$centre + 0.5}]
    set column_s($k) [expr {$centre + 1.5}]
    set bridge_x [expr {[dict get $mpd($k) x1] + (0.36 + $well_gap) / 2.0}]
    set bridge_y [expr {$track_g + 0.75}]
    hwire m2 $track_m [strip_x $mp1($k) 1] [expr {$column_m($k) + 0.2}] 0.6
    hwire m2 $track_m [expr {$bridge_x - 0.2}] [strip_x $mp2($k) $last] 0.6
    hwire m3 $bridge_y [expr {$column_m($k) - 0.2}] [expr {$bridge_x + 0.2}] 0.4
    vwire m3 $bridge_x $track_m $bridge_y
    via2 $bridge_x $track_m

    # Mpd: source and well on Zk, gate on LIFT, drain on VSS
    set device $mpd($k)
    set nf [dict get $device nf]
    set bar [gate_bar $device 0 [expr {$nf - 1}]]
    hwire m2 $track_z [strip_x $device 0] [strip_x $device $nf] 0.6
    strips_via1 $device [strips 0 $nf] $track_z
    strips_via1 $device [strips 1 $nf] $track_n
    # Two VSS plates in m2, one on each side of the Z track, cover Mpd's
    # gates, so that the M and G metal around Mpd does not couple to LIFT.
    set left [expr {[dict get $device x0] + 0.05}]
    set right [expr {[dict get $device x1] - 0.05}]
    rect m2 $left [expr {$track_n - 0.3}] $right [expr {$track_z - 0.6}]
    rect m2 $left [expr {$track_z + 0.6}] $right [expr {$track_m + 0.4}]
    set plate_y [expr {($track_z + $track_m) / 2.0 + 0.5}]
    set lift_x [gate_x $device [expr {$nf - 1}]]
    set lift_bar $bar

    # FOLLOWER AND SINK
    # The p-wells are kept to the rules' minimum, because Mn's loads Gk and
    # MnB's load LIFT.
    set mn [place $cells(follower) [expr {$centre - [dict get $cells(follower) width] / 2.0}] $n_y0]
    set well_y0 [expr {$n_y0 - 0.34}]
    set well_y1 [expr {$n_y1 + 0.34}]
    set follower_x0 [expr {[side_tap $mn left] - 0.13}]
    set follower_x1 [expr {[dict get $mn x1] + 0.34}]
    set sink_b [place $cells(sink_b) [expr {$follower_x1 + $split + 0.34}] $n_y0]
    set reach [expr {[gate_x $sink_b 1] - $centre}]
    set offset [expr {0.29 + [dict get $sink_b l] / 2.0 + 1.5 * [dict get $sink_b pitch]}]
    set sink_a [place $cells(sink_a) [expr {$centre - 1.5 * $reach - $offset}] $n_y0]
    set sink_x0 [expr {[dict get $sink_a x1] + 0.34}]
    set sink_x1 [expr {[dict get $sink_b x0] - 0.34}]
    if {$sink_x0 + $split > $follower_x0} {
        error "element $k: MnB's left group reaches Mn's p-well"
    }
    set lift_x0 [expr {[side_tap $sink_a left] - 0.13}]
    set lift_x1 [expr {[side_tap $sink_b right] + 0.13}]
    if {$lift_x1 - $lift_x0 + 2.86 + $spare > $slice} {
        error "element $k: the NMOS row leaves less than $spare um free in the slice"
    }
    set lift_span($k) [list $lift_x0 $lift_x1]
    set follower_area($k) [expr {($follower_x1 - $follower_x0) * ($well_y1 - $well_y0)}]
    set sink_area($k) [expr {($sink_x0 - $lift_x0 + $lift_x1 - $sink_x1) * ($well_y1 - $well_y0)}]
    place_box [expr {$lift_x0 - 1.03}] [expr {$well_y0 - 1.03}] [expr {$lift_x1 + 1.03}] [expr {$well_y1 + 1.03}]
    sky130::deep_nwell_draw
    rect nwell $sink_x0 $well_y0 $follower_x0 $well_y1
    rect nwell $follower_x1 $well_y0 $sink_x1 $well_y1
    foreach {x0 x1} [list $lift_x0 $sink_x0 $follower_x0 $follower_x1 $sink_x1 $lift_x1] {
        rect pwell $x0 $well_y0 $x1 $well_y1
    }

    # Mn: drains on VDD, sources on Gk, gate on Mk
    set nf [dict get $mn nf]
    set bar [gate_bar $mn 0 [expr {$nf - 1}]]
    hwire m1 $bar [expr {$column_m($k) - 0.2}] [gate_x $mn 0] 0.5
    stack $column_m($k) $bar
    vwire m3 $column_m($k) $bar $bridge_y
    via2 $column_m($k) $track_m
    strips_via1 $mn [strips 1 $nf] $track_vdd
    strips_via1 $mn [strips 0 $nf] $track_gn
    foreach x [list [expr {$lift_x0 - 1.06}] [expr {$lift_x1 + 1.06}]] {
        centred $x $track_vdd 0.17
        sky130::mcon_draw
        via1 $x $track_vdd
    }

    # MnB: drains on Gk, sources and dummies on LIFT, gates on Zk
    hwire m2 $track_gn [strip_x $sink_a 2] [strip_x $sink_b 2] 0.6
    strips_via1 $sink_a {2} $track_gn
    strips_via1 $sink_b {0 2} $track_gn
    strip_to_bar $sink_a 0
    strip_to_bar $sink_b 4
    strips_via1 $sink_a {0 1 3} $track_lift
    strips_via1 $sink_b {1 3 4} $track_lift
    set track_zn [expr {$bar + 0.8}]
    foreach {device j0 j1} [list $sink_a 1 2 $sink_b 0 2] {
        gate_bar $device $j0 $j1
        set x [gate_x $device $j0]
        vwire m1 $x $bar [expr {$track_zn + 0.2}] 0.36
        via1 $x $track_zn
    }
    hwire m2 $track_zn [gate_x $sink_a 1] [gate_x $sink_b 0] 0.4

    # LIFT UP TO MPD
    set x [expr {[strip_x $sink_b 4] - 0.14}]
    set y [expr {$track_zn + 0.8}]
    via1 $x $bar
    vwire m2 $x $bar $y
    hwire m2 $y $lift_x $x 0.4
    vwire m2 $lift_x $y $lift_bar
    via1 $lift_x $lift_bar

    # COLUMNS
    vwire m3 $column_g($k) $track_gn $track_g
    via2 $column_g($k) $track_gn
    via2 $column_g($k) $track_g
    vwire m3 $column_z($k) $track_zn $track_z
    via2 $column_z($k) $track_z
    via2 $column_z($k) $track_zn
    vwire m3 $column_s($k) $track_vss $plate_y
    via2 $column_s($k) $track_n
    via2 $column_s($k) $plate_y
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
# The reference's fingers are 10 um wide against the outputs' 9 um, so its
# gate bar lies above the PG track, just under the IBIAS track.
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

set filter_x0 4.0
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
rect nwell [expr {$mirror_x0 - 0.18}] $tap_bottom [expr {$mirror_x1 + 0.18}] \
    [expr {$r_y0 + [dict get $cells(reference) height] + 0.18}]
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

# LIFT BLOCK
# One row under the filter: the load mirror ML1 and ML2 with a dummy at each
# end, the input pair in its own well on TAIL, MT in a well on VDD, and MS.
# MI1 and MI2 are interleaved finger by finger in the order of inputs, each
# finger an island with TAIL on its left strip, so that the two share a
# centroid and every finger carries its current the same way. MI1's gates (A)
# are contacted on top and MI2's (Z1) below. XCC stands to the right of MS,
# over the filter and the channel, with its top plate on R and its bottom
# plate on LIFT. MLB has its own row right of MC.
set lift_y0 [expr {$tap_n - 11.5}]
set track_low [expr {$lift_y0 + 0.7}]     ;# VSS, and VDD in the VDD well
set track_tail [expr {$lift_y0 + 1.5}]
set track_r [expr {$lift_y0 + 2.5}]
set track_q [expr {$lift_y0 + 3.5}]
set column_a 2.6

# Load mirror: dummy and ML1, then ML2 and dummy
set ml1 [place $cells(load) [expr {$filter_x0 + 1.2}] $lift_y0]
set ml2 [place $cells(load) [expr {[dict get $ml1 x1] + $island_gap}] $lift_y0]
side_tap $ml1 left
set load_x1 [side_tap $ml2 right]
gate_bar $ml1 1 0 $ml2
strip_to_bar $ml1 0
strip_to_bar $ml1 2
strip_to_bar $ml2 2
strips_via1 $ml1 {0 1} $track_low
strips_via1 $ml2 {1 2} $track_low
hwire m2 $track_low [strip_x $ml1 0] [strip_x $ml2 2] 0.3
via1 [strip_x $ml1 2] $track_q
via1 [strip_x $ml2 0] $track_r
set x [strip_x $ml1 1]
vwire m3 $x $track_low $track_vss
via2 $x $track_low
via2 $x $track_vss

# Input pair
set tail_x0 [expr {$load_x1 + 0.4}]
set x [expr {$tail_x0 + 0.86}]
set islands {}
set input_1 {}
set input_2 {}
foreach name $inputs {
    set cell [expr {$name == 2 ? $cells(input_bottom) : $cells(input_top)}]
    set device [place $cell $x $lift_y0]
    lappend islands $device
    set x [expr {[dict get $device x1] + $island_gap}]
    switch -- $name {
        D {
            tie_off $device {0 1}
            strips_via1 $device {0 1} $track_tail
        }
        1 {
            strips_via1 $device 0 $track_tail
            strips_via1 $device 1 $track_r
            lappend input_1 $device
        }
        2 {
            strips_via1 $device 0 $track_tail
            strips_via1 $device 1 $track_q
            lappend input_2 $device
        }
    }
}
side_tap [lindex $islands 0] left
set tail_x1 [expr {[side_tap [lindex $islands end] right] + 0.18}]
rect nwell $tail_x0 [expr {$lift_y0 - 0.18}] $tail_x1 [expr {$lift_y0 + [dict get $cells(input_top) height] + 0.18}]
set bar_a [gate_bar [lindex $input_1 0] 0 0 [lindex $input_1 end]]
set bar_z [gate_bar [lindex $input_2 0] 0 0 [lindex $input_2 end]]
hwire m2 $track_q [strip_x $ml1 2] [strip_x [lindex $input_2 end] 1] 0.3

# A from the pair row's left end, Z1 from its channel track
vwire m3 $column_a $bar_a $track_n
via2 $column_a $track_n
via2 $column_a $bar_a
hwire m2 $bar_a [expr {$column_a - 0.2}] [gate_x [lindex $input_1 0] 0] 0.4
via1 [gate_x [lindex $input_1 0] 0] $bar_a
set column_z1 [gate_x [lindex $input_2 0] 0]
stack $column_z1 $bar_z
vwire m3 $column_z1 $bar_z $track_zc(1)
via2 $column_z1 $track_zc(1)
hwire m2 $track_zc(1) [expr {$column_z1 - 0.2}] [expr {$column_z(1) + 0.2}] 0.3

# MT, gate on PG. The PG column stands beside the well, clear of the VDD
# column on MT's source.
set push_x0 [expr {$tail_x1 + $well_gap}]
set mt [place $cells(tail) [expr {$push_x0 + 0.86}] $lift_y0]
side_tap $mt left
set push_x1 [expr {[dict get $mt x1] + 0.18}]
rect nwell $push_x0 [expr {$lift_y0 - 0.18}] $push_x1 [expr {$lift_y0 + [dict get $mt height] + 0.18}]
strips_via1 $mt 0 $track_low
strips_via1 $mt 1 $track_tail
hwire m2 $track_tail [strip_x [lindex $islands 0] 0] [strip_x $mt 1] 0.3
set bar_tail [gate_bar $mt 0 0]
set column_pg [expr {$push_x1 + 0.6}]
hwire m1 $bar_tail [gate_x $mt 0] [expr {$column_pg + 0.2}] 0.5
stack $column_pg $bar_tail
vwire m3 $column_pg $bar_tail $track_pg
via2 $column_pg $track_pg
hwire m2 $track_pg [expr {$column_pg - 0.2}] [expr {[strip_x $filter_p [dict get $filter_p nf]] + 0.2}] 0.4
set column_supply [strip_x $mt 0]
vwire m3 $column_supply $track_low $track_vdd
via2 $column_supply $track_low
via2 $column_supply $track_vdd

# MS with a dummy at each end: drain on LIFT, gate on R. MS stands right of
# element 1's deep n-well, so that LIFT rises from its drain to the rail
# clear of the NMOS row.
set x [expr {[lindex $lift_span(1) 1] + 2.0}]
set ms [place $cells(pull) [expr {$x - 0.145 - 2 * [dict get $cells(pull) pitch]}] $lift_y0]
set column_out [strip_x $ms 2]
side_tap $ms left
set pull_x1 [side_tap $ms right]
strip_to_bar $ms 0
strip_to_bar $ms 4
set bar_pull [gate_bar $ms 1 2]
strips_via1 $ms {0 1 3 4} $track_low
set x [expr {[gate_x $ms 1] - 0.1}]
vwire m2 $x $track_r $bar_pull 0.3
via1 $x $bar_pull
set y [expr {$lift_y0 + 4.4}]
stack $column_out $y
vwire m3 $column_out $y $track_lift
via2 $column_out $track_lift

# XCC: R reaches the top plate in m4 from an m3 island that keeps Magic's
# 1.34 um from the capm. The bottom plate meets the LIFT rail in an m3 tab
# whose via stays off the capm.
set island [expr {$pull_x1 + 0.8}]
set hold_y0 [expr {$track_lift - 0.5 - [dict get $cells(hold) height]}]
set xcc [place $cells(hold) [expr {$island + 1.8}] $hold_y0]
hwire m2 $track_r [strip_x $ml2 0] [expr {$island + 0.2}] 0.3
via2 $island $track_r
centred $island $track_r 0.32
sky130::via3_draw
rect m3 [expr {$island - 0.25}] [expr {$track_r - 0.3}] [expr {$island + 0.25}] [expr {$track_r + 0.3}]
rect m4 [expr {$island - 0.25}] [expr {$track_r - 0.3}] [expr {[dict get $xcc x0] + 1.0}] [expr {$track_r + 0.3}]
set x [centre_x $xcc]
rect m3 [expr {$x - 1.0}] [expr {[dict get $xcc y1] + 0.1}] [expr {$x + 1.0}] [expr {$track_lift + 0.2}]
via2 $x $track_lift

# MS's sources reach the VSS rail by their own column between MS and the
# island.
set column_sink [expr {$island - 1.0}]
hwire m2 $track_low [strip_x $ms 0] [expr {$column_sink + 0.2}] 0.3
vwire m3 $column_sink $track_low $track_vss
via2 $column_sink $track_low
via2 $column_sink $track_vss

# Z1 UNDER XCC
# The bottom plate is on LIFT, so Z1 passes under it in m1 beneath a VSS
# plate in m2 that spans the channel from the IBIAS track to the VDD rail,
# and its m2 track is cut there. The underpass runs from left of MS's LIFT
# column to 5 um beyond the plate's m3, which reaches 1.66 um right of the
# capm, because Magic takes fringe capacitance over several um.
set dive_left [expr {$column_out - 1.0}]
set dive_right [expr {[dict get $xcc x1] + 1.66 + 5.0}]
place_box [expr {$dive_left + 0.25}] [expr {$track_zc(1) - 0.2}] [expr {$dive_right - 0.25}] [expr {$track_zc(1) + 0.2}]
erase m2
hwire m1 $track_zc(1) [expr {$dive_left - 0.2}] [expr {$dive_right + 0.2}] 0.4
via1 $dive_left $track_zc(1)
via1 $dive_right $track_zc(1)
rect m2 [expr {$dive_left + 0.6}] [expr {$track_ibias + 1.0}] [expr {$dive_right - 0.6}] [expr {$track_vdd - 0.7}]
via2 $column_sink $track_zc(1)

# BIAS SOURCE
# MLB right of MC, gate bar on the PG track like the mirror row's, and a dummy
# finger tied to VDD at each end. Drains (even strips) meet LIFT at the bottom
# of the row, away from PG, and reach the rail by a column right of element
# 8's deep n-well, where no other net runs.
set mlb [place $cells(push) [expr {$capacitor_x1 + 0.18 + $well_gap + 0.18}] \
    [expr {$r_y1 - [dict get $cells(push) height]}]]
set nf [dict get $mlb nf]
set supply [concat 0 [strips 1 [expr {$nf - 1}]] $nf]
set drains [strips 2 [expr {$nf - 2}]]
set tap_bottom [row_taps [strips_x $mlb $supply] [dict get $mlb x0] [dict get $mlb x1] [dict get $mlb y0] 0]
rect nwell [expr {[dict get $mlb x0] - 0.18}] $tap_bottom [expr {[dict get $mlb x1] + 0.18}] \
    [expr {[dict get $mlb y1] + 0.18}]
set bar [gate_bar $mlb 1 [expr {$nf - 2}]]
strip_to_bar $mlb 0
strip_to_bar $mlb $nf
set x [gate_x $mlb [expr {$nf / 2}]]
via1 $x $bar
hwire m2 $track_pg [expr {$capacitor_x1 - 0.6}] [expr {$x + 0.2}] 0.4
strips_via1 $mlb $supply $track_rvdd
hwire m2 $track_rvdd [expr {$capacitor_x1 - 0.6}] [expr {[strip_x $mlb $nf] + 0.1}] 0.6
set track_push [expr {[dict get $mlb y0] + 0.9}]
set column_push [expr {[lindex $lift_span($elements) 1] + 3.0}]
strips_via1 $mlb $drains $track_push
hwire m2 $track_push [expr {[strip_x $mlb 2] - 0.1}] [expr {$column_push + 0.2}] 0.4
vwire m3 $column_push $track_push $track_lift
via2 $column_push $track_push
via2 $column_push $track_lift
hwire m2 $track_lift [lindex $lift_span(1) 0] [expr {$column_push + 0.2}] 0.6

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
puts [format "Mn p-well: %.1f um^2, MnB p-wells: %.1f um^2, in each element" $follower_area(1) $sink_area(1)]
quit -noprompt
