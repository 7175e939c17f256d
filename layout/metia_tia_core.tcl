# MOS DEVICES
# name, model, drain, gate, source, bulk, W, L, fingers, x, y, options. Sizes are in um. W is the
# total width of the instance, x the centre and y the bottom of its guard ring. The instances of one
# schematic device (M1a and M1b make M1) are placed apart for a common centroid, and abutting
# instances share their guard rings. The cell is mirror-symmetric about x = 0 with the p side on
# the left, except for the tails, which form a cross-quad, and for Mss and the range inverter on the
# right. Options: drain and source (strap height as a fraction of the finger), gate (top or bottom
# row), tie (a ring tie on the left or right edge, at a height or on the drain or source strap), flip
# (mirrored left to right). M0pb's drain strap sits lower than M0na's because both cross the
# centre to reach their spines.
set mos_table {
    M0pa sg13_lv_nmos sp     ib     vss  vss  120 3.5  6  -12.15   0.00 {tie {left 11.0}}
    M0nb sg13_lv_nmos sn     ib     vss  vss  120 3.5  6   12.15   0.00 {}
    M0na sg13_lv_nmos sn     ib     vss  vss  120 3.5  6  -12.15  21.18 {}
    M0pb sg13_lv_nmos sp     ib     vss  vss  120 3.5  6   12.15  21.18 {drain 0.65}
    Mb   sg13_lv_nmos ib     ib     vss  vss   16 3.5  1   31.60   0.00 {drain 0.75 source 0.3125 tie {right 8.0}}
    M1a  sg13_lv_nmos outp   inp    sp   vss   60 0.5  6   -9.45  44.50 {drain 0.8 source 0.6 tie {left 5.6}}
    M2a  sg13_lv_nmos outn   inn    sn   vss   60 0.5  6   -3.15  44.50 {drain 0.2 source 0.4 gate bottom}
    M2b  sg13_lv_nmos outn   inn    sn   vss   60 0.5  6    3.15  44.50 {drain 0.2 source 0.4 gate bottom}
    M1b  sg13_lv_nmos outp   inp    sp   vss   60 0.5  6    9.45  44.50 {drain 0.8 source 0.6}
    Mss  sg13_lv_nmos sp     rangeb sn   vss  140 0.13 14  16.68  44.50 {drain 0.6 source 0.4}
    Mi1  sg13_lv_nmos rangeb range  vss  vss    1 0.13 1   26.00  44.50 {drain 0.5 source 0.5 flip 1 tie {left source}}
    Mi2  sg13_lv_pmos rangeb range  vdd  vdd    2 0.13 1   32.00  45.30 {drain 0.5 source 0.5 tie {right source}}
    M3a  sg13_lv_pmos outp   vcmfb  vdd  vdd  160 0.8  8  -15.69  97.00 {drain 0.8 source 0.5}
    M4a  sg13_lv_pmos outn   vcmfb  vdd  vdd  160 0.8  8   -5.23  97.00 {drain 0.2 source 0.5}
    M4b  sg13_lv_pmos outn   vcmfb  vdd  vdd  160 0.8  8    5.23  97.00 {drain 0.2 source 0.5}
    M3b  sg13_lv_pmos outp   vcmfb  vdd  vdd  160 0.8  8   15.69  97.00 {drain 0.8 source 0.5 tie {right source}}
    Msfp sg13_lv_pmos xp     rangeb outp outp  90 0.13 18 -13.13 121.20 {drain 0.5 source 0.2 tie {left source}}
    Msl  sg13_lv_pmos an     rangeb ap   ap    40 0.13 8    0.00 121.20 {drain 0.2 source 0.8 tie {left source}}
    Msfn sg13_lv_pmos xn     rangeb outn outn  90 0.13 18  13.13 121.20 {drain 0.5 source 0.8 tie {right source}}
}

# RPPD UNIT ARRAY
# One row of units, left to right: unit, net on its top contact, net on its bottom contact.
# A unit with vss on both contacts is a dummy. Each p unit faces its n partner across the centre,
# so the wiring is mirror-symmetric. Rs is the centre unit, the overload R_f units lie nearest to it,
# and the R_f and RL strings interleave outside them. The centroids of matched strings lie within
# half a unit pitch of the centre, except for the single units Rxp2 and Rxn2 either side of Rs.
set unit_width 1.0
set unit_length 3.6
set array_x 0.0
set array_y 68.0
set unit_table {
    dummy1   vss    vss
    Rfp_12   outp   fsp11
    Rfp_11   fsp10  fsp11
    Rfn_0    fsn0   inn
    Rfn_1    fsn0   fsn1
    Rfn_2    fsn2   fsn1
    Rfp_10   fsp10  fsp9
    Ron_2    outn   on1
    Rfp_9    fsp8   fsp9
    Rfp_8    fsp8   fsp7
    Rfn_3    fsn2   fsn3
    Rfn_4    fsn4   fsn3
    Rfn_5    fsn4   fsn5
    Rfp_7    fsp6   fsp7
    Rfn_6    fsn6   fsn5
    Rop_0    op0    ap
    Rop_1    op0    op1
    Rxp3_4   yp     zp3
    Rxp3_3   zp2    zp3
    Rxn3_0   zn0    inn
    Rxn3_1   zn0    zn1
    Rxn3_2   zn2    zn1
    Rxp_0    yp     sxp
    Rxn_1    xn     sxn
    Rxp2     yp     inp
    Rs       sp     sn
    Rxn2     yn     inn
    Rxp_1    xp     sxp
    Rxn_0    yn     sxn
    Rxp3_2   zp2    zp1
    Rxp3_1   zp0    zp1
    Rxp3_0   zp0    inp
    Rxn3_3   zn2    zn3
    Rxn3_4   yn     zn3
    Ron_1    on0    on1
    Ron_0    on0    an
    Rfp_6    fsp6   fsp5
    Rfn_7    fsn6   fsn7
    Rfp_5    fsp4   fsp5
    Rfp_4    fsp4   fsp3
    Rfp_3    fsp2   fsp3
    Rfn_8    fsn8   fsn7
    Rfn_9    fsn8   fsn9
    Rop_2    outp   op1
    Rfn_10   fsn10  fsn9
    Rfp_2    fsp2   fsp1
    Rfp_1    fsp0   fsp1
    Rfp_0    fsp0   inp
    Rfn_11   fsn10  fsn11
    Rfn_12   outn   fsn11
    dummy2   vss    vss
}

# Tracks of the nets that run out to spines, from the units outwards, one track each; a dash leaves
# a track empty between an input and the other nets
set track_order {
    top     {sp xp outp outn xn}
    bottom  {sn ap - inp inn - an}
}

# Matched strings whose centroids are reported; a unit belongs to the string named before its last underscore
set matched {
    {Rfp Rfn} {Rxp Rxn} {Rxp2 Rxn2} {Rxp3 Rxn3} {Rop Ron}
}

# BENT RESISTORS
# name, net and metal2 drop of its first and second contact, w, l, x (centre), y (bottom of ring).
# The matched pair abuts, both in one orientation.
set bent_table {
    Rlp  outp 1.0  vcm  2.0  0.5 29  -43.6  57.49
    Rln  vcm  2.0  outn 0.0  0.5 29  -41.0  57.49
}

# MIM CAPACITORS
# name, top plate net, bottom plate net, w, l, x and y of the centre, options. Options: strap (height
# of the top plate strap above the centre) and drop (height of a metal3 wire from the bottom plate to
# its spine, where other plates block a metal5 tab).
# Cnp and Cnn cross to the far output. They sit above Csp and Csn and reach over the edge of the M3
# and M4 row, which is free above metal3, so that their straps clear Cfp and Cfn. Their metal3 wires
# pass one above the other under both plates, and the two sides couple alike.
set cap_table {
    Cfp  outp  inp   2.5  2.5  -18.1  93.25 {}
    Cxp  xp    inp   6.2  6.2  -18.1  86.20 {}
    Csp  outp  vcm   8.2  8.2   -6.1  87.20 {}
    Cnp  xp    outn  4.5  4.5   -6.1  96.46 {strap 1.34 drop -2.3}
    Cfn  outn  inn   2.5  2.5   18.1  93.25 {}
    Cxn  xn    inn   6.2  6.2   18.1  86.20 {}
    Csn  outn  vcm   8.2  8.2    6.1  87.20 {}
    Cnn  xn    outp  4.5  4.5    6.1  96.46 {strap 1.34 drop 0.1}
}

# SPINES
# Each net runs vertically in metal4 at these x positions, and every pin joins its nearest spine in metal3.
set spine_table {
    ib      {-1.75}
    sp      {-0.75}
    sn      {0.75}
    vss     {1.75}
    vcm     {0.0}
    vcmfb   {0.0}
    outp    {-12.6}
    inp     {-18.1}
    xp      {-23.5}
    ap      {-27.0}
    outn    {12.6}
    inn     {18.1}
    xn      {23.5}
    an      {27.0}
    range   {28.8}
    rangeb  {30.0}
    vdd     {33.5}
}

set ports {vdd vss inp inn outp outn vcm vcmfb range ib}

# RULES AND SIZES
set grid 0.005
set wire 0.3            ;# metal3 segments and straps
set spine_wire 0.4      ;# metal4 spines
set cut 0.26            ;# via1 to via4 contact area
set pad 0.4             ;# metal around a lone via
set overhang 0.14       ;# metal3 strap beyond its last via2
set tie_pad {0.26 0.56} ;# via stack on a guard ring edge
set track_pitch 0.7
set track_gap 1.5       ;# guard ring to the first array track
set space {m2 0.21 m3 0.21 m4 0.21 m5 0.21 m6 1.64}
set top_wire 1.64       ;# TopMetal1 minimum width
set top_via 0.62

# ---------------------------------------------------------------------------
# DRAWING

proc on_grid {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

proc rect {layer x0 y0 x1 y1} {
    set xa [on_grid [expr {min($x0, $x1)}]]
    set xb [on_grid [expr {max($x0, $x1)}]]
    set ya [on_grid [expr {min($y0, $y1)}]]
    set yb [on_grid [expr {max($y0, $y1)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Every top-cell metal shape is kept with its net for the spacing check at the end.
set shapes {}

proc metal {layer net x0 y0 x1 y1} {
    global shapes
    rect $layer $x0 $y0 $x1 $y1
    lappend shapes [list $layer $net [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]
}

proc centred {layer net x y width height} {
    metal $layer $net [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

array set via_metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}

# A via with its own pads; on a device stripe the pads are left out.
proc via {kind net x y {padded 1}} {
    global cut pad via_metals
    centred $kind $net $x $y $cut $cut
    if {$padded} {
        foreach layer $via_metals($kind) {
            centred $layer $net $x $y $pad $pad
        }
    }
}

proc hwire {net y xa xb} {
    global wire
    metal m3 $net [expr {min($xa, $xb)}] [expr {$y - $wire / 2.0}] [expr {max($xa, $xb)}] [expr {$y + $wire / 2.0}]
}

# A metal3 pin joins the nearest spine of its net.
set spine_ends {}

proc nearest_spine {net x} {
    global spine_table
    set best {}
    foreach spine [dict get $spine_table $net] {
        if {$best eq {} || abs($spine - $x) < abs($best - $x)} {
            set best $spine
        }
    }
    return $best
}

proc join_spine {net y xa xb} {
    global spine_ends cut
    set spine [nearest_spine $net [expr {($xa + $xb) / 2.0}]]
    hwire $net $y [expr {min($xa, $xb, $spine - $cut)}] [expr {max($xa, $xb, $spine + $cut)}]
    via via3 $net $spine $y
    dict lappend spine_ends "$net $spine" $y
}

# whether an interval keeps clear of those already on a track
proc fits {spans low high} {
    foreach span $spans {
        lassign $span start end
        if {$start < $high + 0.6 && $low < $end + 0.6} {
            return 0
        }
    }
    return 1
}

proc move_instance {name x y} {
    set now [instance list abutment $name]
    set dx [on_grid [expr {$x - [lindex $now 0]}]]
    set dy [on_grid [expr {$y - [lindex $now 1]}]]
    select cell $name
    if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [expr {-$dx}]um}
    if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [expr {-$dy}]um}
    select clear
}

# Label points of a placed instance, in the top cell's coordinates
proc terminals {name {flipped 0}} {
    set parent [cellname list self]
    set abutment [instance list abutment $name]
    load [instance list celldef $name]
    set frame [property FIXED_BBOX]
    select top cell
    select area labels
    set found {}
    foreach text [setlabel text] where [setlabel box] {
        set x [expr {[lindex $where 0] - [lindex $frame 0]}]
        if {$flipped} {
            set x [expr {[lindex $frame 2] - [lindex $where 0]}]
        }
        dict set found $text [list [expr {[lindex $abutment 0] + $x}] \
            [expr {[lindex $abutment 1] + [lindex $where 1] - [lindex $frame 1]}]]
    }
    select clear
    load $parent
    return $found
}

proc generate {kind name x y parameters} {
    # Each instance is made far away and then moved, because Magic refuses to place a cell
    # on an exact copy of itself.
    box values 5000um 5000um 5000um 5000um
    magic::gencell sg13g2::$kind $name {*}$parameters
    set abutment [instance list abutment $name]
    set width [expr {[lindex $abutment 2] - [lindex $abutment 0]}]
    move_instance $name [expr {$x - $width / 2.0}] $y
    return [instance list abutment $name]
}

# ---------------------------------------------------------------------------
# TOP CELL

file mkdir build/layout
load metia_tia_core -silent
drc off

# MOS
foreach {name model drain gate source bulk total length fingers x y options} $mos_table {
    set finger [expr {double($total) / $fingers}]
    set parameters [list w $finger l $length nf $fingers guard 1]
    if {$fingers > 1} {
        # Shortened source and drain vias keep their metal2 clear of the gate straps (M2.b).
        lappend parameters conn_gates 1 viasrc 90 viadrn 90
    }
    set frame [generate $model $name $x $y $parameters]
    set flipped [expr {[dict exists $options flip] && [dict get $options flip]}]
    if {$flipped} {
        select cell $name
        sideways
        select clear
        move_instance $name [lindex $frame 0] [lindex $frame 1]
    }
    set points [terminals $name $flipped]
    set left [lindex $frame 0]
    set right [lindex $frame 2]
    set bottom [lindex $frame 1]
    set height [expr {[lindex $frame 3] - $bottom}]
    set edge [expr {($height - $finger) / 2.0}]

    # source and drain columns alternate from the drain at the left
    set first [lindex [dict get $points [expr {$fingers > 1 ? "D0" : "D"}]] 0]
    set second [lindex [dict get $points [expr {$fingers > 1 ? "S1" : "S"}]] 0]
    set pitch [expr {$second - $first}]
    set columns {drain {} source {}}
    for {set column 0} {$column <= $fingers} {incr column} {
        dict lappend columns [expr {$column % 2 ? "source" : "drain"}] [expr {$first + $column * $pitch}]
    }

    set level {drain 0.75 source 0.25}
    foreach role {drain source} {
        if {[dict exists $options $role]} {
            dict set level $role [dict get $options $role]
        }
    }
    set strap {}
    foreach {role net} [list drain $drain source $source] {
        set y_strap [expr {$bottom + $edge + [dict get $level $role] * $finger}]
        dict set strap $role $y_strap
        set xs [dict get $columns $role]
        foreach column $xs {
            via via2 $net $column $y_strap 0
        }
        # with a single finger the drain and source leave on opposite sides at one height
        join_spine $net $y_strap [expr {[tcl::mathfunc::min {*}$xs] - $overhang}] \
            [expr {[tcl::mathfunc::max {*}$xs] + $overhang}]
    }

    # gate row
    set side top
    if {[dict exists $options gate]} {
        set side [dict get $options gate]
    }
    set y_gate [expr {$side eq "top" ? $bottom + $height - $edge + 0.22 : $bottom + $edge - 0.22}]
    set gates {}
    for {set column 0} {$column < $fingers} {incr column} {
        lappend gates [expr {$first + ($column + 0.5) * $pitch}]
    }
    foreach column $gates {
        via via2 $gate $column $y_gate 0
    }
    if {$fingers == 1 && $length < 0.5} {
        # widen both short gate pads to the metal2 minimum area (M2.d)
        centred m2 $gate [lindex $gates 0] $y_gate 0.56 0.26
        set y_other [expr {$side eq "top" ? $bottom + $edge - 0.22 : $bottom + $height - $edge + 0.22}]
        centred m2 $gate [lindex $gates 0] $y_other 0.56 0.26
    }
    join_spine $gate $y_gate [expr {[tcl::mathfunc::min {*}$gates] - $overhang}] \
        [expr {[tcl::mathfunc::max {*}$gates] + $overhang}]

    # guard ring tie
    if {[dict exists $options tie]} {
        lassign [dict get $options tie] where height_tie
        set x_tie [expr {$where eq "left" ? $left : $right}]
        if {[dict exists $strap $height_tie]} {
            set y_tie [dict get $strap $height_tie]
        } else {
            set y_tie [expr {$bottom + $height_tie}]
        }
        lassign $tie_pad tie_width tie_height
        foreach kind {via1 via2} {
            centred $kind $bulk $x_tie $y_tie $cut $cut
        }
        foreach layer {m1 m2 m3} {
            centred $layer $bulk $x_tie $y_tie $tie_width $tie_height
        }
        join_spine $bulk $y_tie $x_tie $x_tie
    }
}

# RPPD UNIT ARRAY
set count [expr {[llength $unit_table] / 3}]
set frame [generate rppd units $array_x $array_y [list w $unit_width l $unit_length nx $count bar 0]]
set points [terminals units]
set tracks {top {} bottom {}}
set sides {}
set index 0
set unit_x {}
foreach {unit top bottom} $unit_table {
    lassign [dict get $points R1_$index] x y_top
    set y_bottom [lindex [dict get $points R2_$index] 1]
    dict set unit_x $unit $x
    if {$top eq "vss" && $bottom eq "vss"} {
        # dummy: both contacts strapped across the body and onto the guard ring
        metal m2 vss [expr {$x - 0.15}] [expr {[lindex $frame 1] - 0.2}] [expr {$x + 0.15}] [expr {[lindex $frame 3] + 0.2}]
        via via1 vss $x [lindex $frame 1]
        via via1 vss $x [lindex $frame 3]
    } else {
        dict lappend tracks top [list $top $x $y_top]
        dict lappend tracks bottom [list $bottom $x $y_bottom]
    }
    incr index
}

# Pack each side's nets onto tracks. The string nodes go first, in left-edge order, and the tracks
# of the shortest come nearest the units. The nets that run out to a spine follow in the order of
# track_order, which keeps each input's track away from the other side's output.
foreach side {top bottom} {
    set spans {}
    foreach item [dict get $tracks $side] {
        lassign $item net x
        dict lappend spans $net $x
    }
    set inner {}
    set outer {}
    dict for {net xs} $spans {
        set low [expr {[tcl::mathfunc::min {*}$xs] - $pad / 2.0}]
        set high [expr {[tcl::mathfunc::max {*}$xs] + $pad / 2.0}]
        if {[dict exists $spine_table $net]} {
            foreach spine [dict get $spine_table $net] {
                set low [expr {min($low, $spine)}]
                set high [expr {max($high, $spine)}]
            }
            set order [dict get $track_order $side]
            set rank [lsearch -exact $order $net]
            lappend outer [list $net $low $high [expr {$rank < 0 ? [llength $order] : $rank}]]
        } else {
            if {[dict exists $sides $net] && [dict get $sides $net] ne $side} {
                error "array net $net is on both sides of the units but has no spine to join them"
            }
            lappend inner [list $net $low $high]
        }
        dict set sides $net $side
    }

    set taken {}
    set row {}
    foreach interval [lsort -real -index 1 $inner] {
        lassign $interval net low high
        set slot 0
        while {[dict exists $taken $slot] && ![fits [dict get $taken $slot] $low $high]} {
            incr slot
        }
        dict lappend taken $slot [list $low $high]
        dict set row $net $slot
    }
    set longest {}
    set renumbered {}
    dict for {slot items} $taken {
        lappend longest [list $slot [tcl::mathfunc::max {*}[lmap span $items {expr {[lindex $span 1] - [lindex $span 0]}}]]]
    }
    set rank 0
    foreach item [lsort -real -index 1 $longest] {
        dict set renumbered [lindex $item 0] $rank
        incr rank
    }
    dict for {net slot} $row {
        dict set row $net [dict get $renumbered $slot]
    }

    # a dash in track_order counts as a track only between two nets that are there
    set slot [dict size $taken]
    set previous -1
    foreach interval [lsort -integer -index 3 $outer] {
        lassign $interval net low high rank
        set order [dict get $track_order $side]
        if {$previous >= 0 && "-" in [lrange $order [expr {$previous + 1}] [expr {$rank - 1}]]} {
            incr slot
        }
        dict lappend taken $slot [list $low $high]
        dict set row $net $slot
        incr slot
        set previous $rank
    }
    set intervals [concat $inner $outer]
    foreach interval $intervals {
        lassign $interval net low high
        set track [dict get $row $net]
        if {$side eq "top"} {
            set y_track [expr {[lindex $frame 3] + $track_gap + $track * $track_pitch}]
        } else {
            set y_track [expr {[lindex $frame 1] - $track_gap - $track * $track_pitch}]
        }
        if {[dict exists $spine_table $net]} {
            join_spine $net $y_track $low $high
        } else {
            hwire $net $y_track $low $high
        }
        foreach item [dict get $tracks $side] {
            lassign $item net_unit x y_contact
            if {$net_unit eq $net} {
                metal m2 $net [expr {$x - 0.15}] $y_contact [expr {$x + 0.15}] $y_track
                via via2 $net $x $y_track
            }
        }
    }
    puts "array: $slot tracks on the $side"
}

# centroid of each matched pair of strings, in unit pitches from the array centre
set pitch_x [expr {[dict get $unit_x [lindex $unit_table 3]] - [dict get $unit_x [lindex $unit_table 0]]}]
foreach pair $matched {
    set line {}
    foreach string $pair {
        set offsets {}
        dict for {unit x} $unit_x {
            if {[regsub {_[0-9]+$} $unit {}] eq $string} {
                lappend offsets [expr {($x - $array_x) / $pitch_x}]
            }
        }
        set mean [expr {[tcl::mathop::+ {*}$offsets] / [llength $offsets]}]
        lappend line "$string [format %+.3f $mean] ([llength $offsets])"
    }
    puts "centroid: [join $line {, }]"
}

# BENT RESISTORS
foreach {name first drop_first second drop_second width length x y} $bent_table {
    set frame [generate rppd $name $x $y [list w $width l $length nx 2 snake 1 bar 0]]
    set cell [instance list celldef $name]
    set points [terminals $name]

    # The kit's snake generator leaves out the poly between the last stripe and its contact
    # when the stripe count is even; paint it in the generated cell (the first end shows the shape).
    set parent [cellname list self]
    set abutment [instance list abutment $name]
    load $cell
    set frame_cell [property FIXED_BBOX]
    set dx [expr {[lindex $abutment 0] - [lindex $frame_cell 0]}]
    set dy [expr {[lindex $abutment 1] - [lindex $frame_cell 1]}]
    lassign [dict get $points R2] x_end y_end
    set half [expr {$width / 2.0}]
    rect poly [expr {$x_end - $dx - $half}] [expr {$y_end - $dy - 0.15}] \
        [expr {$x_end - $dx + $half}] [expr {$y_end - $dy + 0.28}]
    load $parent

    foreach {label net drop} [list R1 $first $drop_first R2 $second $drop_second] {
        lassign [dict get $points $label] x_pad y_pad
        set y_pin [expr {$y_pad - $drop}]
        if {$drop > 0} {
            metal m2 $net [expr {$x_pad - 0.15}] $y_pin [expr {$x_pad + 0.15}] $y_pad
        }
        via via2 $net $x_pad $y_pin
        join_spine $net $y_pin $x_pad $x_pad
    }
}

# MIM CAPACITORS
foreach {name top bottom width length x y options} $cap_table {
    set frame [generate cap_cmim $name $x [expr {$y - ($length + 1.2) / 2.0}] [list w $width l $length]]
    set plate_left [lindex $frame 0]
    set plate_right [lindex $frame 2]
    set y [expr {([lindex $frame 1] + [lindex $frame 3]) / 2.0}]

    # bottom plate: down to its spine under the plate, along a metal5 tab, or by a metal3 wire
    if {[dict exists $options drop]} {
        set y_drop [expr {$y + [dict get $options drop]}]
        via via4 $bottom $x $y_drop
        via via3 $bottom $x $y_drop
        join_spine $bottom $y_drop $x $x
    } else {
        set spine [nearest_spine $bottom $x]
        if {$spine < $plate_left || $spine > $plate_right} {
            metal m5 $bottom [expr {$spine < $plate_left ? $spine - 0.4 : $plate_right}] [expr {$y - 0.75}] \
                [expr {$spine < $plate_left ? $plate_left : $spine + 0.4}] [expr {$y + 0.75}]
        }
        via via4 $bottom $spine $y 0
        centred m4 $bottom $spine $y $pad $pad
        dict lappend spine_ends "$bottom $spine" $y
    }

    # top plate: a TopMetal1 strap out to a via stack on its spine
    if {[dict exists $options strap]} {
        set y [expr {$y + [dict get $options strap]}]
    }
    set spine [nearest_spine $top $x]
    set half [expr {$top_wire / 2.0}]
    metal m6 $top [expr {min($x, $spine - $half)}] [expr {$y - $half}] [expr {max($x, $spine + $half)}] [expr {$y + $half}]
    centred via5 $top $spine $y $top_via $top_via
    centred m5 $top $spine $y $top_via $top_via
    via via4 $top $spine $y
    dict lappend spine_ends "$top $spine" $y
}

# SPINES AND PORTS
dict for {key ys} $spine_ends {
    lassign $key net x
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    if {$net in $ports} {
        set high [expr {$high + 1.0}]
    }
    metal m4 $net [expr {$x - $spine_wire / 2.0}] $low [expr {$x + $spine_wire / 2.0}] $high
    dict set spine_top $net [list $x $high]
}
foreach net $ports {
    lassign [dict get $spine_top $net] x high
    box values [on_grid [expr {$x - 0.1}]]um [on_grid [expr {$high - 0.6}]]um [on_grid [expr {$x + 0.1}]]um [on_grid [expr {$high - 0.2}]]um
    label $net c m4
}

# SPACING CHECK
# Shapes of different nets on one layer must not touch or come closer than the spacing rule,
# and shapes of one net must touch or keep that spacing (a notch is a DRC error too).
set errors 0
set count [llength $shapes]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $shapes $i] layer net x0 y0 x1 y1
    if {![dict exists $space $layer]} {
        continue
    }
    set gap [dict get $space $layer]
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $shapes $j] other net_other u0 v0 u1 v1
        if {$other ne $layer} {
            continue
        }
        set dx [expr {max($u0 - $x1, $x0 - $u1, 0.0)}]
        set dy [expr {max($v0 - $y1, $y0 - $v1, 0.0)}]
        set distance [expr {hypot($dx, $dy)}]
        if {$distance >= $gap - 1e-6 || ($net_other eq $net && $distance < 1e-6)} {
            continue
        }
        puts "spacing: $layer $net ($x0 $y0 $x1 $y1) against $net_other ($u0 $v0 $u1 $v1)"
        incr errors
    }
}

select top cell
puts "size: [box values]"
# the rppd EXTBlock layer is added to this GDS after Magic
gds write build/layout/metia_tia_core_magic.gds
if {$errors} {
    puts "layout: $errors shapes too close to others"
    exit 1
}
quit -noprompt
