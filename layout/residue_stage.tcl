# ----------------------------------------------------------------------------
# residue_stage.tcl
# Magic layout of the residue stage
# ----------------------------------------------------------------------------

# Every device comes from the kit's generators in its own guard ring. Devices
# sit in rows centred on x = 0. Between two rows runs a channel of metal3
# rails, one a net: the lower half takes the upward terminals of the row below
# (gates, top plates, resistor heads), the upper half the downward terminals
# of the row above (drains, sources, rings, bottom plates). Each terminal
# drops straight onto its own rail, and a metal4 trunk near the middle of a
# net's terminals joins its rails across channels.

set out $::env(LAYOUT_DIR)
file mkdir $out
cd $out
cellname rename (UNNAMED) residue_stage
units microns
snap internal

# ---------------------------------------------------------------- rules
set rail_pitch  0.8
set mos_gap     2.0
set half_gap    0.8
set trunk_pitch 0.8

# ---------------------------------------------------------------- drawing
proc snap {v} {return [expr {round($v * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Via stack from the drop's layer down to a metal3 rail.
set obstacles {}
proc land {layer x y} {
    if {$layer ne "metal2"} {lappend ::obstacles [list $x $y]}
    switch $layer {
        metal2 {
            square metal2 $x $y 0.3
            square via2 $x $y 0.3
        }
        metal5 {
            square metal5 $x $y 0.4
            square via4 $x $y 0.3
            square metal4 $x $y 0.4
            square via3 $x $y 0.3
        }
        metal6 {
            square metal6 $x $y 1.64
            square via5 $x $y 0.62
            square metal5 $x $y 0.62
            square via4 $x $y 0.3
            square metal4 $x $y 0.4
            square via3 $x $y 0.3
        }
    }
}

# ---------------------------------------------------------------- generated cells
# Each distinct device is generated once, written out and read back for the
# places of its contacts, in microns about the cell's origin.
array set geometry {}

proc generate {device args} {
    global geometry
    set name [magic::gencell_makecell sg13g2::$device {*}$args]
    if {[info exists geometry($name)]} {return $name}
    load $name
    save $name
    load residue_stage
    set scale 0.01
    set layer ""
    set shapes {}
    set handle [open $name.mag]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^magscale 1 2} $line]} {set scale 0.005}
        if {[regexp {^<< (\S+) >>} $line -> layer]} {continue}
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend shapes [list $layer [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    close $handle
    set geometry($name) $shapes
    return $name
}

proc shapes_on {name layers} {
    global geometry
    set found {}
    foreach shape $geometry($name) {
        if {[lsearch $layers [lindex $shape 0]] >= 0} {lappend found [lrange $shape 1 4]}
    }
    return $found
}

proc bounds {boxes} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach b $boxes {
        lassign $b a b2 c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b2)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Contact strips of one layer, merged by their x centre, left to right.
proc strips {name layers} {
    array set column {}
    foreach b [shapes_on $name $layers] {
        lassign $b x1 y1 x2 y2
        set key [format %.3f [expr {($x1 + $x2) / 2.0}]]
        if {[info exists column($key)]} {
            lassign $column($key) a c
            set column($key) [list [expr {min($a, $y1)}] [expr {max($c, $y2)}]]
        } else {
            set column($key) [list $y1 $y2]
        }
    }
    set result {}
    foreach key [lsort -real [array names column]] {
        lappend result [concat $key $column($key)]
    }
    return $result
}

# ---------------------------------------------------------------- items
# An item is one placed cell: {cell width bottom top ups downs paint}, where
# ups and downs are {x net layer y} in cell coordinates and paint is a list
# of extra shapes {layer x1 y1 x2 y2} drawn with the cell.
set rows {}
set row {}

proc ring_tap {name net} {
    set ring [bounds [shapes_on $name {psubdiffcont nsubdiffcont}]]
    set left [lindex [strips $name {psubdiffcont nsubdiffcont}] 0]
    set x [lindex $left 0]
    set y [expr {[lindex $ring 1] + 0.08}]
    set paint [list [list metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]] \
                    [list via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]] \
                    [list metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]]]
    return [list [list $x $net metal2 $y] $paint]
}

# MOS unit: drains on the even diffusion strips, sources on the odd ones.
proc mos {type w l nf drain gate source bulk} {
    global row
    set name [generate sg13_lv_$type w $w l $l nf $nf guard 1 viagate 0 viasrc 0 viadrn 0]
    set box [bounds [shapes_on $name {nwell pwell psubdiff nsubdiff psubdiffcont nsubdiffcont}]]
    set downs {}
    set paint {}
    set i 0
    foreach s [strips $name {ndiffc pdiffc}] {
        lassign $s x y1 y2
        set y [expr {min($y1 + 0.15, ($y1 + $y2) / 2.0)}]
        lappend paint [list via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]]
        lappend downs [list $x [expr {$i % 2 ? $source : $drain}] metal2 [expr {$y + 0.15}]]
        incr i
    }
    # Gate contacts at both ends, each end joined in metal1. The gate leaves
    # upwards from the middle finger, each diffusion strip downwards.
    set top_heads {}
    set bottom_heads {}
    foreach b [shapes_on $name {polycont}] {
        if {[lindex $b 1] > 0} {lappend top_heads $b} else {lappend bottom_heads $b}
    }
    foreach heads [list $top_heads $bottom_heads] {
        lassign [bounds $heads] first gy1 last gy2
        lappend paint [list metal1 [expr {$first - 0.2}] [expr {$gy1 - 0.025}] [expr {$last + 0.2}] [expr {$gy2 + 0.025}]]
    }
    lassign [bounds $top_heads] first gy1 last gy2
    set gy [expr {($gy1 + $gy2) / 2.0}]
    set gates [lsort -real [lmap b $top_heads {expr {([lindex $b 0] + [lindex $b 2]) / 2.0}}]]
    set gx [lindex $gates [expr {[llength $gates] / 2}]]
    lappend paint [list via1 [expr {$gx - 0.15}] [expr {$gy - 0.1}] [expr {$gx + 0.15}] [expr {$gy + 0.1}]] \
                  [list metal2 [expr {$gx - 0.15}] [expr {$gy - 0.1}] [expr {$gx + 0.15}] [expr {$gy + 0.15}]]
    set ups [list [list $gx $gate metal2 $gy]]
    lassign [ring_tap $name $bulk] tap tap_paint
    lappend downs $tap
    lappend row [list $name [lindex $box 0] [lindex $box 2] [lindex $box 1] [lindex $box 3] \
                     $ups $downs [concat $paint $tap_paint] $::mos_gap]
}

# rppd with its head terminals and its ring on the bulk net
proc resistor {w l top bottom bulk} {
    global row
    set name [generate rppd w $w l $l bar 0]
    set box [bounds [shapes_on $name {pwell psubdiff psubdiffcont}]]
    set heads [shapes_on $name {polycont}]
    set heads [lsort -real -index 1 $heads]
    lassign [lindex $heads 0] x1 y1 x2 y2
    set downs [list [list [expr {($x1 + $x2) / 2.0}] $bottom metal2 [expr {($y1 + $y2) / 2.0}]]]
    lassign [lindex $heads end] x1 y1 x2 y2
    set ups [list [list [expr {($x1 + $x2) / 2.0}] $top metal2 [expr {($y1 + $y2) / 2.0}]]]
    lassign [ring_tap $name $bulk] tap tap_paint
    lappend downs $tap
    lappend row [list $name [lindex $box 0] [lindex $box 2] [lindex $box 1] [lindex $box 3] \
                     $ups $downs $tap_paint $::mos_gap]
}

# MIM unit: top plate up on TopMetal1, bottom plate down on Metal5
proc cap {w l top bottom {gap 1.0}} {
    global row
    # At the default 0.2 um inset a 1.2 um unit's contact is too small to
    # hold a Vmim cut, so its top plate would float.
    if {$w < 1.6} {
        set name [generate cap_cmim w $w l $l cap_surround 0.03]
    } else {
        set name [generate cap_cmim w $w l $l]
    }
    set box [bounds [shapes_on $name {metal5}]]
    set half [expr {[lindex $box 2] / 2.0}]
    if {$w < 5} {
        set tx 0.0
        set bx [expr {[lindex $box 2] - 0.4}]
    } else {
        set tx [expr {-$half}]
        set bx $half
    }
    set ups [list [list $tx $top metal6 0.0]]
    set downs [list [list $bx $bottom metal5 [lindex $box 1]]]
    lappend row [list $name [lindex $box 0] [lindex $box 2] [lindex $box 1] [lindex $box 3] \
                     $ups $downs {} $gap]
}

proc space {width} {
    global row
    lappend row [list {} 0 $width 0 0 {} {} {} 0]
}

proc end_row {{kind mos} {pitch 0}} {
    global rows row
    lappend rows [list $kind $row $pitch]
    set row {}
}

# Matched pair in the order a b b a, with a dummy at each end.
proc abba {type w l nf a b dummy} {
    lassign $dummy dd dg ds db
    mos $type $w $l $nf $dd $dg $ds $db
    foreach unit [list $a $b $b $a] {mos $type $w $l $nf {*}$unit}
    mos $type $w $l $nf $dd $dg $ds $db
}

# ============================================================================
#  Placement, bottom row first
# ============================================================================

# Rows run from the capacitor array at the bottom, through the switches and
# the OTA, to its compensation and CMFB capacitors at the top, so that the
# summing nodes, trim nodes, CMFB controls and stage-1 outputs each stay
# within a few rows.

# ---------------------------------------------------------------- capacitor array
# Cs, Cf and trim units of both sides about one centroid. The 10 um units
# fill a 5 x 3 grid with dummies at the centre and at two corners:
#   Fp D  Fn Sp Sn
#   Fn Sn D  Sp Fp
#   Sp Sn Fp D  Fn
# The trim units and Cx sit in two half-blocks below and above it, each the
# other turned through 180 degrees, so every trim bit of two units or more
# has its centroid at the centre. The single units (bit 0 and Cx) exchange
# sides in the turn, so each such pair is centred there.
proc unit_row {names} {
    foreach n $names {
        switch $n {
            Sp {cap 10 10 sump csp 2.4}
            Sn {cap 10 10 sumn csn 2.4}
            Fp {cap 10 10 sump cfp 2.4}
            Fn {cap 10 10 sumn cfn 2.4}
            D  {cap 10 10 vss vss 2.4}
        }
    }
    end_row cap 12.4
}

proc trim_row {names} {
    foreach n $names {
        if {$n eq "xp"} {
            cap 2.6 2.6 sump csp 1.2
        } elseif {$n eq "xn"} {
            cap 2.6 2.6 sumn csn 1.2
        } else {
            set side [string index $n 1]
            cap 1.2 1.2 sum$side t[string index $n 0]$side 1.6
        }
    }
    end_row cap 4.4
}

proc turned {block} {
    set result {}
    foreach r [lreverse $block] {
        set names {}
        foreach n [lreverse $r] {
            switch $n {
                xp {lappend names xn}
                xn {lappend names xp}
                0p {lappend names 0n}
                0n {lappend names 0p}
                default {lappend names $n}
            }
        }
        lappend result $names
    }
    return $result
}

set half_a {{3p 3n 2p 1p 0p 2n 3p 3n}  {3n 3p 2n xp 1n 2p 3n 3p}}
foreach r $half_a {trim_row $r}
unit_row {Sp Sn Fp D  Fn}
unit_row {Fn Sn D  Sp Fp}
unit_row {Fp D  Fn Sp Sn}
foreach r [turned $half_a] {trim_row $r}

# ---------------------------------------------------------------- trim switches
# NMOS and PMOS halves of each trim gate, and the trim inverters
foreach side {p n} {
    foreach k {0 1 2 3} {
        mos nmos 1 0.3 1 t${k}$side trim$k cf$side vss
        mos nmos 1 0.3 1 t${k}$side trim${k}b vcm vss
    }
}
foreach k {0 1 2 3} {mos nmos 0.5 0.13 1 trim${k}b trim$k vss vss}
end_row

foreach side {p n} {
    foreach k {0 1 2 3} {
        mos pmos 2 0.3 1 t${k}$side trim${k}b cf$side dvdd
        mos pmos 2 0.3 1 t${k}$side trim$k vcm dvdd
    }
}
foreach k {0 1 2 3} {mos pmos 1 0.13 1 trim${k}b trim$k dvdd dvdd}
end_row

# ---------------------------------------------------------------- switches
# sampling, flip, output reset and mid reference gates, then the summing-node
# and the low reference switches
foreach {a b en} {shp csp phi2  shp cfp phi2  cfp outp phi1  csp vcm mid
                  outp outn phi2
                  csn vcm mid   cfn outn phi1  shn cfn phi2  shn csn phi2} {
    mos nmos 8 0.3 2 $a $en $b vss
}
mos nmos 5 0.3 1 sump phi2e vcmi vss
mos nmos 5 0.3 1 csp dn vrefn vss
mos nmos 5 0.3 1 csn up vrefn vss
mos nmos 5 0.3 1 sumn phi2e vcmi vss
end_row

foreach {a b en} {shp csp phi2b  shp cfp phi2b  cfp outp phi1b  csp vcm midb
                  outp outn phi2b
                  csn vcm midb   cfn outn phi1b  shn cfn phi2b  shn csn phi2b} {
    mos pmos 8 0.3 4 $a $en $b dvdd
}
mos pmos 8 0.3 2 csp upb vrefp dvdd
mos pmos 8 0.3 2 csn dnb vrefp dvdd
end_row

# ---------------------------------------------------------------- OTA
# Input pair in its own well at the tail, between the two halves of the tail
# device. The OTA's non-inverting input is sumn.
mos pmos 5 2 8 tail vbp avdd avdd
abba pmos 10 1 2 {x1p sumn tail tail} {x1n sump tail tail} {tail tail tail tail}
mos pmos 5 2 8 tail vbp avdd avdd
end_row

# stage-2 loads, mirror half and ctrl2 half, and the mirror diode
abba pmos 4 1 5 {outp z avdd avdd} {outn z avdd avdd} {avdd avdd avdd avdd}
mos pmos 4 1 4 z z avdd avdd
abba pmos 4 1 5 {outp ctrl2 avdd avdd} {outn ctrl2 avdd avdd} {avdd avdd avdd avdd}
end_row

# stage-2 cascodes
abba nmos 2.5 0.5 10 {outp vbnc s2p vss} {outn vbnc s2n vss} {vss vss vss vss}
end_row

# stage-2 drivers
abba nmos 2.5 0.5 10 {s2p x1p vss vss} {s2n x1n vss vss} {vss vss vss vss}
end_row

# stage-1 loads and cascodes, driver copy, its cascode
abba nmos 2.5 0.5 2 {s1p ctrl1 vss vss} {s1n ctrl1 vss vss} {vss vss vss vss}
abba nmos 2.5 0.5 2 {x1p vbnc s1p vss} {x1n vbnc s1n vss} {vss vss vss vss}
abba nmos 2.5 0.5 1 {sz x1p vss vss} {sz x1n vss vss} {vss vss vss vss}
mos nmos 2.5 0.5 4 z vbnc sz vss
end_row

# ---------------------------------------------------------------- CMFB switches
# stage-1 refresh switches, NMOS halves of the stage-2 refresh gates and of
# the idle-phase gate, each below the capacitor that it serves
foreach {d g s} {ms_rap phi1 vbn2  ms_rap phi2 x1p   ms_rca phi1 vbn1  ms_rca phi2 ctrl1
                 ms_rbp phi2 vbn2  ms_rbp phi1 x1p   ms_rcb phi2 vbn1  ms_rcb phi1 ctrl1} {
    mos nmos 1 0.3 1 $d $g $s vss
}
foreach {a b en} {mc_rp vcm phi1  mc_rp outp phi2  mc_rc vbp2 phi1  x1p x1n phi2
                  mc_rc ctrl2 phi2  mc_rn outn phi2  mc_rn vcm phi1} {
    mos nmos 1 0.3 1 $a $en $b vss
}
foreach {d g s} {ms_rbn phi1 x1n   ms_rbn phi2 vbn2
                 ms_ran phi2 x1n   ms_ran phi1 vbn2} {
    mos nmos 1 0.3 1 $d $g $s vss
}
end_row

foreach {a b en} {mc_rp vcm phi1b  mc_rp outp phi2b  mc_rc vbp2 phi1b  x1p x1n phi2b
                  mc_rc ctrl2 phi2b  mc_rn outn phi2b  mc_rn vcm phi1b} {
    mos pmos 2 0.3 1 $a $en $b dvdd
}
end_row

# ---------------------------------------------------------------- compensation and CMFB caps
resistor 1 8 rzp x1p vss
cap 17 17 rzp outp
cap 5.8 5.8 ctrl1 x1p
cap 5.8 5.8 ms_rap ms_rca
cap 5.8 5.8 ms_rbp ms_rcb
cap 5.8 5.8 ctrl2 outp
cap 8.2 8.2 mc_rp mc_rc
cap 8.2 8.2 mc_rn mc_rc
cap 5.8 5.8 ctrl2 outn
cap 5.8 5.8 ms_rbn ms_rcb
cap 5.8 5.8 ms_ran ms_rca
cap 5.8 5.8 ctrl1 x1n
cap 17 17 rzn outn
resistor 1 8 rzn x1n vss
end_row cap

# ============================================================================
#  Drawing
# ============================================================================

# ---------------------------------------------------------------- row extents
proc row_width {items} {
    set width 0.0
    set first 1
    foreach item $items {
        lassign $item name x1 x2 y1 y2 ups downs paint gap
        if {!$first} {set width [expr {$width + $gap}]}
        set width [expr {$width + $x2 - $x1}]
        set first 0
    }
    return $width
}

proc nets_of {items which} {
    set nets {}
    foreach item $items {
        foreach t [lindex $item $which] {
            if {[lsearch $nets [lindex $t 1]] < 0} {lappend nets [lindex $t 1]}
        }
    }
    return $nets
}

# The two sides of a differential net (sump and sumn, say) would couple
# strongly on neighbouring rails and trunks. Positive sides go first,
# negative sides last, with the other nets or a free track between.
set all_nets {}
foreach r $rows {
    foreach which {5 6} {set all_nets [concat $all_nets [nets_of [lindex $r 1] $which]]}
}
set all_nets [lsort -unique $all_nets]

proc side {net} {
    global all_nets
    if {[regexp {^(.*)p$} $net -> stem] && [lsearch $all_nets ${stem}n] >= 0} {return 0}
    if {[regexp {^(.*)n$} $net -> stem] && [lsearch $all_nets ${stem}p] >= 0} {return 2}
    return 1
}

proc apart {nets} {
    set groups {{} {} {}}
    foreach net $nets {
        set k [side $net]
        lset groups $k [concat [lindex $groups $k] [list $net]]
    }
    lassign $groups positive other negative
    if {$other eq "" && $positive ne "" && $negative ne ""} {set other [list ""]}
    set result {}
    foreach net [concat $positive $other $negative] {
        if {[lsearch $::spaced $net] >= 0} {
            if {[lindex $result end] ne ""} {lappend result ""}
            lappend result $net ""
        } elseif {[lsearch $::shielded $net] >= 0} {
            if {[lindex $result end] ne "shield"} {lappend result shield}
            lappend result $net shield
        } else {
            lappend result $net
        }
    }
    return $result
}

# Nodes held only by capacitors see every neighbour's charge: the summing
# nodes as gain error, the stage-1 outputs and the outputs as an offset step.
# Their rails run between vss rails and their trunks stand apart, first in
# line. The CMFB controls get free tracks instead, because a shield's own
# capacitance would divide down their sense capacitors.
set shielded {sump sumn x1p x1n outp outn ctrl1 ctrl2}
set spaced {ctrl1 ctrl2}

set count [llength $rows]
set widest 0.0
for {set r 0} {$r < $count} {incr r} {
    set widest [expr {max($widest, [row_width [lindex $rows $r 1]])}]
}

# ---------------------------------------------------------------- channels
# Channel c lies below row c; channel $count lies above the last row.
proc channel {c} {
    global rows count
    set lower {}
    set upper {}
    set margin 0.6
    set upper_margin 0.6
    if {$c > 0} {
        set below [lindex $rows [expr {$c - 1}]]
        set lower [apart [nets_of [lindex $below 1] 5]]
        if {[lindex $below 0] eq "cap"} {set margin 1.6}
    }
    if {$c < $count} {
        set above [lindex $rows $c]
        set upper [apart [nets_of [lindex $above 1] 6]]
        if {[lindex $above 0] eq "cap"} {set upper_margin 1.2}
    }
    set height [expr {$margin + $upper_margin + $::half_gap + ([llength $lower] + [llength $upper]) * $::rail_pitch}]
    return [list $lower $upper $margin $upper_margin $height]
}

# Every channel inside the capacitor array gets the height of the tallest,
# so the rows stand symmetric about the array's centre.
set array_height 0.0
set inside {}
for {set c 1} {$c < $count} {incr c} {
    if {[lindex $rows [expr {$c - 1}] 2] > 0 && [lindex $rows $c 2] > 0} {
        lappend inside $c
        set array_height [expr {max($array_height, [lindex [channel $c] 4])}]
    }
}

set y 0.0
array set rail {}
array set rails_of {}
set shields {}
for {set c 0} {$c <= $count} {incr c} {
    lassign [channel $c] lower upper margin upper_margin height
    set pad 0.0
    if {[lsearch $inside $c] >= 0} {set pad [expr {$array_height - $height}]}
    set y [expr {$y + $margin}]
    foreach net $lower {
        if {$net eq "shield"} {lappend shields [list $c $y]}
        if {$net eq "" || $net eq "shield"} {set y [expr {$y + $rail_pitch}]; continue}
        set rail($c,up,$net) $y
        lappend rails_of($net) [list $c $y]
        set y [expr {$y + $rail_pitch}]
    }
    set y [expr {$y + $half_gap + $pad}]
    foreach net $upper {
        if {$net eq "shield"} {lappend shields [list $c $y]}
        if {$net eq "" || $net eq "shield"} {set y [expr {$y + $rail_pitch}]; continue}
        set rail($c,down,$net) $y
        lappend rails_of($net) [list $c $y]
        set y [expr {$y + $rail_pitch}]
    }
    set y [expr {$y + $upper_margin}]
    if {$c < $count} {
        set items [lindex $rows $c 1]
        set bottom 0.0
        set top 0.0
        foreach item $items {
            set bottom [expr {min($bottom, [lindex $item 3])}]
            set top [expr {max($top, [lindex $item 4])}]
        }
        set centre($c) [expr {$y - $bottom}]
        set y [expr {$y - $bottom + $top}]
    }
}

# ---------------------------------------------------------------- rows and drops
array set reach {}
array set xs_of {}
proc extend {net c x} {
    global reach xs_of
    lappend xs_of($net) $x
    if {![info exists reach($net,$c)]} {
        set reach($net,$c) [list $x $x]
    } else {
        lassign $reach($net,$c) a b
        set reach($net,$c) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    }
}

set widths {metal2 0.2 metal5 0.4 metal6 1.64}
for {set r 0} {$r < $count} {incr r} {
    set items [lindex $rows $r 1]
    set pitch [lindex $rows $r 2]
    set x [expr {-[row_width $items] / 2.0}]
    set cy $centre($r)
    set first 1
    set slot [expr {-([llength $items] - 1) / 2.0}]
    foreach item $items {
        lassign $item name x1 x2 y1 y2 ups downs paint gap
        if {!$first} {set x [expr {$x + $gap}]}
        set first 0
        set cx [expr {$x - $x1}]
        set x [expr {$x + $x2 - $x1}]
        if {$pitch > 0} {
            set cx [expr {$slot * $pitch}]
            set slot [expr {$slot + 1}]
        }
        if {$name eq ""} {continue}
        box [snap $cx]um [snap $cy]um [snap $cx]um [snap $cy]um
        getcell $name child 0 0
        foreach p $paint {
            lassign $p layer a b c d
            rect $layer [expr {$cx + $a}] [expr {$cy + $b}] [expr {$cx + $c}] [expr {$cy + $d}]
        }
        foreach t $ups {
            lassign $t tx net layer ty
            set h [expr {[dict get $widths $layer] / 2.0}]
            set px [expr {$cx + $tx}]
            set ry $rail([expr {$r + 1}],up,$net)
            rect $layer [expr {$px - $h}] [expr {$cy + $ty}] [expr {$px + $h}] [expr {$ry + 0.15}]
            land $layer $px $ry
            extend $net [expr {$r + 1}] $px
        }
        foreach t $downs {
            lassign $t tx net layer ty
            set h [expr {[dict get $widths $layer] / 2.0}]
            set px [expr {$cx + $tx}]
            set ry $rail($r,down,$net)
            rect $layer [expr {$px - $h}] [expr {$ry - 0.15}] [expr {$px + $h}] [expr {$cy + $ty}]
            land $layer $px $ry
            extend $net $r $px
        }
    }
}

# ---------------------------------------------------------------- trunks
# Each net on more than one rail, and every port, gets a metal4 trunk as near
# the middle of its terminals as the other trunks and the via stacks of the
# capacitor rows allow. Trunks of shielded nets keep three pitches clear.
set ports {shp shn outp outn vrefp vrefn vcm vcmi up upb mid midb dn dnb
           phi1 phi1b phi2 phi2b phi2e trim0 trim1 trim2 trim3
           vbp vbp2 vbn1 vbn2 vbnc avdd dvdd vss}

foreach entry $shields {lappend rails_of(vss) $entry}

proc span {net} {
    global rails_of
    set low 1e9
    set high -1e9
    foreach entry $rails_of($net) {
        set low [expr {min($low, [lindex $entry 1])}]
        set high [expr {max($high, [lindex $entry 1])}]
    }
    if {$high - $low < 2.0} {set high [expr {$low + 2.0}]}
    return [list [expr {$low - 0.3}] [expr {$high + 0.3}]]
}

proc median {values} {
    set sorted [lsort -real $values]
    return [lindex $sorted [expr {[llength $sorted] / 2}]]
}

set order {}
foreach net $shielded {
    if {[info exists rails_of($net)]} {lappend order $net}
}
set others {}
foreach net [array names rails_of] {
    if {[lsearch $order $net] >= 0} continue
    if {[llength $rails_of($net)] > 1 || [lsearch $ports $net] >= 0} {
        lassign [span $net] low high
        lappend others [list $net [expr {$high - $low}]]
    }
}
foreach entry [lsort -real -decreasing -index 1 $others] {lappend order [lindex $entry 0]}

set placed {}
foreach net $order {
    lassign [span $net] low high
    if {[info exists xs_of($net)]} {
        set middle [snap [expr {round([median $xs_of($net)] / $trunk_pitch) * $trunk_pitch}]]
    } else {
        set middle 0.0
    }
    set mine [expr {[lsearch $shielded $net] >= 0}]
    for {set k 0} {$k < 400} {incr k} {
        set step [expr {($k + 1) / 2}]
        set x [expr {$middle + ($k % 2 ? 1 : -1) * $step * $trunk_pitch}]
        set free 1
        foreach other $placed {
            lassign $other onet ox olow ohigh oshield
            set clear [expr {($mine || $oshield) ? 3 * $trunk_pitch : $trunk_pitch}]
            if {abs($x - $ox) < $clear - 0.01 && $low < $ohigh + 0.5 && $high > $olow - 0.5} {
                set free 0
                break
            }
        }
        if {$free} {
            foreach pad $obstacles {
                lassign $pad px py
                if {abs($x - $px) < 0.6 && $py > $low - 0.6 && $py < $high + 0.6} {
                    set free 0
                    break
                }
            }
        }
        if {$free} break
    }
    set trunk($net) $x
    lappend placed [list $net $x $low $high $mine]
}

# ---------------------------------------------------------------- rails
# The two sides of a differential net get rails of the same extent in every
# channel, so that their wiring loads match.
proc own_ends {net c} {
    global reach trunk
    lassign $reach($net,$c) a b
    if {[info exists trunk($net)]} {
        set a [expr {min($a, $trunk($net))}]
        set b [expr {max($b, $trunk($net))}]
    }
    return [list $a $b]
}

proc partner {net} {
    switch [side $net] {
        0 {return [string range $net 0 end-1]n}
        2 {return [string range $net 0 end-1]p}
    }
    return ""
}

proc rail_ends {net c} {
    global reach
    lassign [own_ends $net $c] a b
    set other [partner $net]
    if {$other ne "" && [info exists reach($other,$c)]} {
        lassign [own_ends $other $c] oa ob
        set a [expr {min($a, $oa)}]
        set b [expr {max($b, $ob)}]
    }
    return [list $a $b]
}

foreach key [array names rail] {
    lassign [split $key ,] c half net
    set ry $rail($key)
    lassign [rail_ends $net $c] a b
    if {[info exists trunk($net)]} {
        square via3 $trunk($net) $ry 0.3
        square metal4 $trunk($net) $ry 0.3
    }
    rect metal3 [expr {$a - 0.3}] [expr {$ry - 0.15}] [expr {$b + 0.3}] [expr {$ry + 0.15}]
}

# A shield rail covers the rails that it guards in its channel and reaches
# the vss trunk.
foreach entry $shields {
    lassign $entry c ry
    set a $trunk(vss)
    set b $trunk(vss)
    foreach net $shielded {
        if {[info exists reach($net,$c)]} {
            lassign [rail_ends $net $c] ga gb
            set a [expr {min($a, $ga)}]
            set b [expr {max($b, $gb)}]
        }
    }
    square via3 $trunk(vss) $ry 0.3
    square metal4 $trunk(vss) $ry 0.3
    rect metal3 [expr {$a - 0.3}] [expr {$ry - 0.15}] [expr {$b + 0.3}] [expr {$ry + 0.15}]
}

foreach net $order {
    lassign [span $net] low high
    rect metal4 [expr {$trunk($net) - 0.15}] $low [expr {$trunk($net) + 0.15}] $high
}

# ---------------------------------------------------------------- ports
set index 1
foreach net $ports {
    set entry [lindex $rails_of($net) 0]
    set ry [lindex $entry 1]
    box [snap [expr {$trunk($net) - 0.15}]]um [snap [expr {$ry - 0.15}]]um \
        [snap [expr {$trunk($net) + 0.15}]]um [snap [expr {$ry + 0.15}]]um
    label $net c metal4
    port make $index
    incr index
}

# ---------------------------------------------------------------- output
select top cell
save residue_stage
gds write residue_stage.gds
quit -noprompt
