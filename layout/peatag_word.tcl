scalegrid 1 2
drc off

# keeper stack
set keeper_count 2
set keeper_length 2.0

# row pitch and block widths, um
set row_height 3.0
set cell_width 6.0
set gap_width 2.45

# FML pull-down width
set pull_width 0.8


# drawing helpers
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc device {name type w l x y} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf 1 guard 0 topc 0 botc 0 \
        viasrc 0 viadrn 0 viagate 0
    select cell $name
    set bbox [box values]
    set def [instance list celldef $name]
    delete
    set half_width [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 2.0}]
    set half_height [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 2.0}]
    box values [expr {$x - $half_width}] [expr {$y - $half_height}] \
        [expr {$x - $half_width}] [expr {$y - $half_height}]
    getcell $def
    identify $name
    select clear
}

# poly contact on a 0.30 um pad, metal1 0.16 wide with its ends in y
proc poly_contact {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect m1 [expr {$x - 0.08}] [expr {$y - 0.13}] [expr {$x + 0.08}] [expr {$y + 0.13}]
}

# via from metal n to n+1: metal1 a 0.30 um square for its area, upper metals 0.20 wide
# with their ends along their usual direction (metal2 and metal4 vertical)
proc via {n x y} {
    set metals [list m1 m2 m3 m4 m5]
    set cut [list via1 via2 via3 via4]
    foreach level [list $n [expr {$n + 1}]] {
        set layer [lindex $metals [expr {$level - 1}]]
        if {$level == 1} {
            rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        } elseif {$level % 2 == 0} {
            rect $layer [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
        } else {
            rect $layer [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
        }
    }
    rect [lindex $cut [expr {$n - 1}]] [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# via stack; the metals between get squares large enough for their minimum area
proc stack {from to x y} {
    for {set n $from} {$n < $to} {incr n} {via $n $x $y}
    set metals [list m1 m2 m3 m4 m5]
    for {set n [expr {$from + 1}]} {$n < $to} {incr n} {
        rect [lindex $metals [expr {$n - 1}]] [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    }
}

# SML drop from a drain contact to the metal4 track
proc sml_drop {x} {
    global y_ndiff y_sml
    via 1 $x $y_ndiff
    rect m2 [expr {$x - 0.1}] [expr {$y_ndiff - 0.15}] [expr {$x + 0.1}] [expr {$y_sml + 0.15}]
    stack 2 4 $x $y_sml
}

# a new cell in memory, never one read back from an earlier run's file
proc start_cell {name} {
    cellname create $name
    load $name -silent
    box values 0 0 0 0
}

proc label_on {layer name x y {port ""}} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    box values $x $y $x $y
    label $name c $layer
    if {$port ne ""} {
        port make $port
        port use [expr {$name in {VDD VSS} ? ($name eq "VDD" ? "power" : "ground") : "signal"}]
    }
}

# column ports BL, BLB, SL and SLB of all sixteen bits, numbered from port; returns the next number
proc column_labels {port} {
    global segment_width cell_width
    foreach {name x_in_cell} {BL 0.40 BLB 2.44 SL 4.22 SLB 3.20} {
        for {set i 0} {$i < 16} {incr i} {
            set x [expr {($i / 4) * $segment_width + ($i % 4) * $cell_width + $x_in_cell}]
            label_on m2 $name$i $x 1.75 $port
            incr port
        }
    }
    return $port
}

# horizontal tracks, centre heights
set y_x 1.90
set y_jog_top 1.69
set y_wl 0.73
set y_mml 1.14
set y_sml 2.30
set y_fml 1.62
set y_ndiff 0.95
set y_pdiff 2.50
set y_track_a 1.41
set y_track_b 2.02

# MML stays beside WL, which is quiet in a search, and the MIM makes up the rest of C_MML.
# SML runs on metal4 and FML on metal5, each only from its first connection on. Neighbouring
# rows are mirrored, so a track at height y faces the same track of the next row 2y away
# across VSS and 2(3 - y) across VDD. SML at 2.30 keeps the next row's SML far enough off,
# and FML sits mid-row between metal5 screens over both rails, which stop the falling FML of
# a missing neighbour from coupling into a matching one. FML drops to metal4 in the row end.
set y_fml_drop 2.50
set y_fml_end 1.65

proc rails {width} {
    rect m1 0 -0.12 $width 0.12
    rect m1 0 2.88 $width 3.12
}

# cam cell
start_cell cam_cell
box values 0 0 0 0

# storage, nMOS strip BL-WL-D-DB-VSS-D-DB-WL-BLB
device mwl1 sg13_lv_nmos 0.3 0.13 0.655 $y_ndiff
device mn1 sg13_lv_nmos 0.3 0.13 1.165 $y_ndiff
device mn2 sg13_lv_nmos 0.3 0.13 1.675 $y_ndiff
device mwl2 sg13_lv_nmos 0.3 0.13 2.185 $y_ndiff

# storage pMOS, D-DB-VDD-D-DB
device mp1 sg13_lv_pmos 0.15 0.13 1.135 $y_pdiff
device mp2 sg13_lv_pmos 0.15 0.13 1.705 $y_pdiff

# compare, nMOS SLB-D-X-DB-SL and pMOS SLB-DB-X-D-SL
device mt1 sg13_lv_nmos 0.3 0.13 3.455 $y_ndiff
device mt3 sg13_lv_nmos 0.3 0.13 3.965 $y_ndiff
device mt2 sg13_lv_pmos 0.3 0.13 3.455 $y_pdiff
device mt4 sg13_lv_pmos 0.3 0.13 3.965 $y_pdiff

# share transistor
device ms sg13_lv_nmos 0.35 0.5 5.17 $y_ndiff

# rails and well
rails $cell_width
rect nwell 0 2.04 $cell_width 3.39

# taps under the rails
rect psd 1.07 -0.16 1.77 0.16
rect psc 1.34 -0.08 1.50 0.08
rect nsd 4.80 2.84 5.20 3.15
rect nsc 4.92 2.92 5.08 3.08

# cross-coupled gates: DB bar and D bar through the channel
rect poly 1.07 1.17 1.23 2.15
rect poly 1.07 2.15 1.20 2.30
rect poly 1.61 1.17 1.77 2.15
rect poly 1.64 2.15 1.77 2.30
poly_contact 1.59 $y_track_a
poly_contact 1.25 $y_track_b

# D: strip node, pMOS drain, track A to the compare gates
rect m1 0.77 0.87 0.99 2.58
rect m1 0.77 [expr {$y_track_a - 0.13}] 3.43 [expr {$y_track_a + 0.13}]

# DB: strip node and pMOS drain joined on metal2, track B and the bottom track
via 1 1.93 $y_ndiff
via 1 1.99 $y_pdiff
rect m2 1.86 0.30 2.06 2.65
via 1 1.96 $y_track_b
rect m1 1.17 [expr {$y_track_b - 0.13}] 3.43 [expr {$y_track_b + 0.13}]
via 1 1.96 0.45
rect m1 1.81 0.40 4.045 0.56

# ground and supply of the store
rect m1 1.34 0 1.50 1.03
rect m1 1.34 2.42 1.50 3.0

# word line: poly bar under the strip, contact beside the first access gate
rect poly 0.59 0.31 2.25 0.44
rect poly 0.59 0.31 0.72 0.70
rect poly 2.12 0.31 2.25 0.70
poly_contact 0.655 0.45
rect m1 0.655 0.30 1.03 0.60
via 1 0.93 0.45
rect m2 0.83 0.20 1.03 [expr {max(0.92, $y_wl + 0.15)}]
via 2 0.93 $y_wl

# bitlines
via 1 0.40 $y_ndiff
via 1 2.44 $y_ndiff

# compare gates: D from track A through a poly jog to the nMOS at 3.455 and the pMOS at 3.965,
# DB on track B for the pMOS at 3.455 and under the strip for the nMOS at 3.965. Both contacts
# sit left of the gates, so X keeps the metal1 between the strips to itself.
poly_contact 3.35 $y_track_a
rect poly 3.39 1.20 3.52 $y_jog_top
rect poly 3.39 [expr {$y_jog_top - 0.13}] 4.03 $y_jog_top
rect poly 3.9 [expr {$y_jog_top - 0.13}] 4.03 2.30
rect poly 3.39 $y_track_b 3.52 2.30
poly_contact 3.35 $y_track_b
rect poly 3.9 0.48 4.03 0.70
rect poly 3.815 0.33 4.115 0.63
rect pc 3.885 0.40 4.045 0.56
rect m1 3.885 0.35 4.045 0.61

# search lines, metal2 over both strips
via 1 3.2 $y_ndiff
via 1 3.2 $y_pdiff
via 1 4.22 $y_ndiff
via 1 4.22 $y_pdiff

# X on metal1 alone: from strip to strip, then over to the share gate
rect m1 3.63 0.80 3.79 2.65
rect m1 3.63 [expr {$y_x - 0.10}] 5.3 [expr {$y_x + 0.10}]
rect poly 4.92 1.20 5.42 1.50
rect poly 5.02 1.50 5.32 [expr {$y_x + 0.15}]
rect pc 5.09 [expr {$y_x - 0.08}] 5.25 [expr {$y_x + 0.08}]

# MML stub, SML drop
via 1 4.73 $y_ndiff
rect m2 4.58 0.80 4.88 [expr {$y_mml + 0.15}]
via 2 4.73 $y_mml
sml_drop 5.61

# columns on metal2, WL and MML on metal3
foreach x {0.40 2.44 3.20 4.22} {rect m2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $row_height}
foreach y [list $y_wl $y_mml] {rect m3 0 [expr {$y - 0.1}] $cell_width [expr {$y + 0.1}]}

save cam_cell

# segment gap
start_cell peatag_gap
box values 0 0 0 0

# SML reset, VSS-PRE-SML, and FML pull-down, VSS-SML-FML
device mreset sg13_lv_nmos 0.3 0.13 0.65 $y_ndiff
device mpull sg13_lv_nmos $pull_width 0.5 1.855 [expr {1.70 - $pull_width / 2.0}]

rails $gap_width
rect nwell 0 2.04 $gap_width 3.39
rect psd 0.80 -0.16 1.50 0.16
rect psc 1.07 -0.08 1.23 0.08
rect nsd 0.95 2.84 1.35 3.15
rect nsc 1.07 2.92 1.23 3.08

# PRE, a vertical piece of its own in every gap
rect m2 0.20 0 0.40 $row_height
rect poly 0.585 1.20 0.715 1.41
poly_contact 0.65 $y_track_a
via 1 0.30 $y_track_a
rect m1 0.15 [expr {$y_track_a - 0.13}] 0.73 [expr {$y_track_a + 0.13}]

# grounds
rect m1 0.315 0 0.475 1.03
rect m1 1.335 0 1.495 [expr {1.70 - $pull_width / 2.0}]

# SML: reset drain and pull-down gate
via 1 0.905 $y_ndiff
rect m2 0.805 0.80 1.005 [expr {$y_sml + 0.15}]
via 2 0.905 $y_sml
via 3 0.905 $y_sml
rect m3 0.715 [expr {$y_sml - 0.19}] 1.095 [expr {$y_sml + 0.19}]
rect poly 1.605 1.84 2.105 2.14
rect pc 1.775 1.91 1.935 2.07
rect m1 1.775 1.86 1.935 2.25
via 1 1.855 2.10
rect m2 1.725 1.85 1.985 [expr {$y_sml + 0.15}]
stack 2 4 1.855 $y_sml

# FML: pull-down drain
via 1 2.295 1.45
rect m2 2.195 1.0 2.395 [expr {$y_fml_end + 0.15}]
stack 2 5 2.295 $y_fml_end

foreach y [list $y_wl $y_mml] {rect m3 0 [expr {$y - 0.1}] $gap_width [expr {$y + 0.1}]}

# ties of the metal5 screens over the rails, which run from the first gap to the row end
stack 1 5 0.85 0.0
stack 1 5 1.20 $row_height

save peatag_gap

# row end, in two versions that differ only in the place of the MIM
set keeper_pitch [expr {$keeper_length + 0.44}]
set keeper_upper [expr {($keeper_count + 1) / 2}]
set keeper_lower [expr {$keeper_count - $keeper_upper}]
set keeper_x0 4.50
set y_keeper_upper 2.45
set y_keeper_lower 1.75

# the MIM top plate is TopMetal1 at its 1.64 um minimum width, so top plates at the same x
# in neighbouring rows would stand 1.36 um apart against 1.64 um (TM1.b). Neighbouring rows
# alternate the two versions: 7.0 um on (plus what the MIM is longer than 3.9 um), the top
# plates are 1.05 um apart along the row, 1.72 um corner to corner.
set mim_width 1.55
set mim_length 5.0
set mim_growth [expr {$mim_length - 3.9}]
set mim_x 4.0
set mim_x_twin [expr {$mim_x + 7.0 + $mim_growth}]
set end_width [expr {max($keeper_x0 + $keeper_upper * $keeper_pitch + 0.70, $mim_x_twin + $mim_growth + 4.35)}]

# the kit cell's TopVia1 field is the MIM less 0.2 um a side and needs 1.14 um, so 1.55 um
# is the narrowest MIM that gets its top-plate vias
foreach {end_name mim_x} [list peatag_end $mim_x peatag_end_twin $mim_x_twin] {
    start_cell $end_name

    # precharges on PREB, FML left and MML right of the PREB column
    device mpre_fml sg13_lv_pmos 0.4 0.13 1.10 2.40
    device mpre_mml sg13_lv_pmos 1.0 0.13 2.60 2.10

    # FML inverter, gates joined by a poly bar
    device minv_p sg13_lv_pmos 0.4 0.13 3.70 2.40
    device minv_n sg13_lv_nmos 0.15 0.13 3.70 0.55

    # keeper: series pMOS on MISS, folded into two rows so the gates meet between them
    for {set i 0} {$i < $keeper_count} {incr i} {
        if {$i < $keeper_upper} {
            set x [expr {$keeper_x0 + ($i + 0.5) * $keeper_pitch}]
            set y $y_keeper_upper
        } else {
            set x [expr {$keeper_x0 + ($keeper_upper - ($i - $keeper_upper) - 0.5) * $keeper_pitch}]
            set y $y_keeper_lower
        }
        device mkeep$i sg13_lv_pmos 0.15 $keeper_length $x $y
    }

    rails $end_width
    rect nwell 0 2.04 $end_width 3.39
    rect nwell 0.33 1.29 $end_width 2.04
    rect psd 2.55 -0.16 3.25 0.16
    rect psc 2.82 -0.08 2.98 0.08
    rect nsd 1.65 2.84 2.05 3.15
    rect nsc 1.77 2.92 1.93 3.08

    # PREB column and the two precharge gates
    rect m2 1.75 0 1.95 $row_height
    rect poly 1.035 1.83 1.165 2.20
    rect poly 0.95 1.83 1.25 2.13
    rect pc 1.02 1.90 1.18 2.06
    rect m1 0.97 1.90 1.95 2.06
    via 1 1.85 1.98
    rect poly 2.535 1.23 2.665 1.60
    rect poly 2.45 1.23 2.75 1.53
    rect pc 2.52 1.30 2.68 1.46
    rect m1 1.85 1.30 2.73 1.46
    via 1 1.85 1.38

    # supplies of the precharges and the inverter
    rect m1 1.275 2.27 1.435 3.0
    rect m1 2.265 1.67 2.425 3.0
    rect m1 3.365 2.27 3.525 3.0
    rect m1 3.335 0 3.495 0.70

    
    # FML: precharge drain, inverter gates, track from the gaps
    via 1 0.845 2.40
    rect m2 0.745 1.86 0.945 2.65
    stack 2 4 0.845 $y_fml_drop
    rect m4 0.745 [expr {$y_fml_end - 0.1}] 0.945 [expr {$y_fml_drop + 0.15}]
    rect poly 3.635 0.75 3.765 2.05
    rect poly 3.33 1.65 3.70 1.95
    rect pc 3.40 1.72 3.56 1.88
    via 1 3.48 1.80
    rect m2 3.38 1.35 3.58 2.65
    stack 2 4 3.48 $y_fml_drop
    rect m4 3.38 [expr {$y_fml_end - 0.1}] 3.58 [expr {$y_fml_drop + 0.15}]
    rect m4 0 [expr {$y_fml_end - 0.1}] 3.63 [expr {$y_fml_end + 0.1}]

    # MISS: inverter drains, keeper gates between the keeper rows
    rect m1 3.825 0.47 4.115 2.53
    set y_gate [expr {($y_keeper_upper + $y_keeper_lower) / 2.0}]
    set gate_last 0
    for {set i 0} {$i < $keeper_upper} {incr i} {
        set x [expr {$keeper_x0 + ($i + 0.5) * $keeper_pitch}]
        set half [expr {$keeper_length / 2.0}]
        rect poly [expr {$x - $half}] [expr {$y_keeper_lower + 0.075}] [expr {$x + $half}] [expr {$y_keeper_upper - 0.075}]
        rect pc [expr {$x - 0.08}] [expr {$y_gate - 0.08}] [expr {$x + 0.08}] [expr {$y_gate + 0.08}]
        set gate_last $x
    }
    rect m1 3.825 [expr {$y_gate - 0.08}] [expr {$gate_last + 0.13}] [expr {$y_gate + 0.08}]

    # keeper: metal1 on every contact for its area, then VDD on the first upper contact,
    # the fold, and MML on the last contact
    for {set i 0} {$i <= $keeper_upper} {incr i} {
        set x [expr {$keeper_x0 + $i * $keeper_pitch}]
        rect m1 [expr {$x - 0.16}] 2.37 [expr {$x + 0.16}] 2.66
        if {$i >= $keeper_upper - $keeper_lower} {
            rect m1 [expr {$x - 0.16}] 1.54 [expr {$x + 0.16}] 1.83
        }
    }
    rect m1 [expr {$keeper_x0 - 0.08}] 2.37 [expr {$keeper_x0 + 0.08}] 3.0
    set fold_x [expr {$keeper_x0 + $keeper_upper * $keeper_pitch}]
    if {$keeper_lower > 0} {
        rect m1 [expr {$fold_x - 0.08}] $y_keeper_lower [expr {$fold_x + 0.08}] $y_keeper_upper
        set keeper_mml_x [expr {$fold_x - $keeper_lower * $keeper_pitch}]
        set keeper_mml_y $y_keeper_lower
    } else {
        set keeper_mml_x $fold_x
        set keeper_mml_y $y_keeper_upper
    }
    via 1 $keeper_mml_x [expr {$keeper_mml_y - 0.15}]
    rect m2 [expr {$keeper_mml_x - 0.1}] [expr {min($y_mml, $keeper_mml_y) - 0.15}] [expr {$keeper_mml_x + 0.1}] [expr {max($y_mml, $keeper_mml_y)}]
    via 2 $keeper_mml_x $y_mml

    # MML: precharge drain and the track
    via 1 2.855 2.0
    rect m2 2.755 1.04 2.955 2.15
    via 2 2.855 $y_mml

    # MIM along the row, its plate on VSS and its top plate up to MML through TopMetal1
    set mim_centre [expr {$mim_x + $mim_growth / 2.0}]
    box values $mim_centre 1.5 $mim_centre 1.5
    magic::gencell sg13g2::cap_cmim cmim w $mim_width l $mim_length guard 0 wmin 1.14 lmin 1.14
    select cell cmim
    set mim_def [instance list celldef cmim]
    delete
    set mim_half_x [expr {$mim_length / 2.0 + 0.6}]
    set mim_half_y [expr {$mim_width / 2.0 + 0.6}]
    box values [expr {$mim_centre - $mim_half_x}] [expr {1.5 - $mim_half_y}] [expr {$mim_centre - $mim_half_x}] [expr {1.5 - $mim_half_y}]
    set mim_x [expr {$mim_x + $mim_growth}]
    getcell $mim_def 90
    identify cmim
    select clear
    rect m5 [expr {$mim_x + 2.55}] -0.15 [expr {$mim_x + 3.10}] 0.45
    stack 1 5 [expr {$mim_x + 2.95}] 0.0
    rect m6 [expr {$mim_x + 1.70}] 0.68 [expr {$mim_x + 4.20}] 2.32
    rect m5 [expr {$mim_x + 2.90}] 0.70 [expr {$mim_x + 4.20}] 2.30
    rect via5 [expr {$mim_x + 3.19}] 1.19 [expr {$mim_x + 3.81}] 1.81
    stack 3 5 [expr {$mim_x + 3.50}] $y_mml
    rect m3 0 [expr {$y_mml - 0.1}] [expr {$mim_x + 3.65}] [expr {$y_mml + 0.1}]

    save $end_name
}

# word row
set sml_start 5.51
set sml_end [expr {4 * $cell_width + 1.955}]
set fml_start 2.195
set segment_width [expr {4 * $cell_width + $gap_width}]
set row_width [expr {4 * $segment_width + $end_width}]

proc place {def name x y {orient 0}} {
    box values $x $y $x $y
    getcell $def $orient child 0 0
    identify $name
    select clear
}

foreach {word_name end_name} {peatag_word peatag_end peatag_word_twin peatag_end_twin} {
    start_cell $word_name
    for {set s 0} {$s < 4} {incr s} {
        for {set j 0} {$j < 4} {incr j} {
            place cam_cell cell[expr {4 * $s + $j}] [expr {$s * $segment_width + $j * $cell_width}] 0
        }
        place peatag_gap gap$s [expr {$s * $segment_width + 4 * $cell_width}] 0
    }
    place $end_name end [expr {4 * $segment_width}] 0

    # SML from the first cell's share drain to its gap, FML and its screens from the first gap
    # to the row end
    for {set s 0} {$s < 4} {incr s} {
        set x0 [expr {$s * $segment_width}]
        rect m4 [expr {$x0 + $sml_start}] [expr {$y_sml - 0.1}] [expr {$x0 + $sml_end}] [expr {$y_sml + 0.1}]
    }
    rect m5 [expr {4 * $cell_width + $fml_start}] [expr {$y_fml - 0.1}] [expr {4 * $segment_width - 0.055}] [expr {$y_fml + 0.1}]
    foreach y [list 0 $row_height] {
        rect m5 [expr {4 * $cell_width}] [expr {$y - 0.12}] [expr {4 * $segment_width}] [expr {$y + 0.12}]
    }

    # ports, in the order of the schematic
    set port [column_labels 1]
    label_on m3 WL 1.5 $y_wl $port
    incr port
    for {set s 0} {$s < 4} {incr s} {
        label_on m2 PRE [expr {$s * $segment_width + 4 * $cell_width + 0.30}] 2.60 $port
    }
    incr port
    label_on m2 PREB [expr {4 * $segment_width + 1.85}] 2.60 $port
    incr port
    label_on m1 MISS [expr {4 * $segment_width + 3.97}] 1.20 $port
    incr port
    label_on m1 VDD 0.8 3.0 $port
    incr port
    label_on m1 VSS 0.8 0.0 $port

    # inner nets for the benches
    label_on m3 MML 1.5 $y_mml
    label_on m5 FML [expr {4 * $segment_width - 1.5}] $y_fml
    for {set s 0} {$s < 4} {incr s} {
        label_on m4 SML$s [expr {$s * $segment_width + 10.0}] $y_sml
    }

    save $word_name
}

# tile of three rows as they stand in the array: rows mirror to share their rails, and the
# twin takes every other row
start_cell peatag_tile

# the mirrored row's origin is its top edge
set tile_rows {peatag_word_twin 0 0 peatag_word 6.0 v peatag_word_twin 6.0 0}
set row 0
foreach {word_name y orient} $tile_rows {
    place $word_name row$row 0 $y $orient
    incr row
}

# tile ports, the columns and shared lines once and the row lines for each row
set port [column_labels 1]
foreach row {0 1 2} {
    set y [expr {$row * $row_height + ($row % 2 ? $row_height - $y_wl : $y_wl)}]
    label_on m3 WL$row 1.5 $y $port
    incr port
}
for {set s 0} {$s < 4} {incr s} {
    label_on m2 PRE [expr {$s * $segment_width + 4 * $cell_width + 0.30}] 2.60 $port
}
incr port
label_on m2 PREB [expr {4 * $segment_width + 1.85}] 2.60 $port
incr port
foreach row {0 1 2} {
    set y [expr {$row * $row_height + ($row % 2 ? $row_height - 1.20 : 1.20)}]
    label_on m1 MISS$row [expr {4 * $segment_width + 3.97}] $y $port
    incr port
}
foreach y {3.0 9.0} {label_on m1 VDD 0.8 $y $port}
incr port
foreach y {0.0 6.0} {label_on m1 VSS 0.8 $y $port}

save peatag_tile
writeall force
quit -noprompt
