# ------------------------------------------------------------------------------
# ab_ref.tcl  beta-multiplier reference and resistor trim drawn in Magic
# ------------------------------------------------------------------------------
# Run from the output folder with the kit's rc file; writes ab_ref.gds there.
# Coordinates are in um. Every device comes from the kit's generators and every
# wire is a straight rectangle.

units microns
snap internal

# ---- drawing primitives ------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# wires of width w whose ends reach 0.15 um past the end points, far enough
# to cover a via landing
proc hwire {layer y x1 x2 {w 0.2}} {
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - $w / 2}] [expr {max($x1, $x2) + 0.15}] [expr {$y + $w / 2}]
}
proc vwire {layer x y1 y2 {w 0.2}} {
    rect $layer [expr {$x - $w / 2}] [expr {min($y1, $y2) - 0.15}] [expr {$x + $w / 2}] [expr {max($y1, $y2) + 0.15}]
}

# A cut with its two landings, each given as width and height. A landing of
# zero size is left to the wire that passes there.
array set lower {via1 metal1 via2 metal2 via3 metal3}
array set upper {via1 metal2 via2 metal3 via3 metal4}
proc via {type x y {lw 0.3} {lh 0.3} {uw 0} {uh 0}} {
    global lower upper
    if {$lw > 0} {
        rect $lower($type) [expr {$x - $lw / 2}] [expr {$y - $lh / 2}] [expr {$x + $lw / 2}] [expr {$y + $lh / 2}]
    }
    if {$uw > 0} {
        rect $upper($type) [expr {$x - $uw / 2}] [expr {$y - $uh / 2}] [expr {$x + $uw / 2}] [expr {$y + $uh / 2}]
    }
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# substrate or well tie strip with a row of contacts under metal1
proc tie {kind x1 y1 x2 y2} {
    set diff [expr {$kind eq "p" ? "psd" : "nsd"}]
    set cont [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diff $x1 $y1 $x2 $y2
    if {$x2 - $x1 >= $y2 - $y1} {
        set ym [expr {($y1 + $y2) / 2}]
        rect $cont [expr {$x1 + 0.22}] [expr {$ym - 0.08}] [expr {$x2 - 0.22}] [expr {$ym + 0.08}]
        rect metal1 [expr {$x1 + 0.1}] [expr {$ym - 0.15}] [expr {$x2 - 0.1}] [expr {$ym + 0.15}]
    } else {
        set xm [expr {($x1 + $x2) / 2}]
        rect $cont [expr {$xm - 0.08}] [expr {$y1 + 0.22}] [expr {$xm + 0.08}] [expr {$y2 - 0.22}]
        rect metal1 [expr {$xm - 0.15}] [expr {$y1 + 0.1}] [expr {$xm + 0.15}] [expr {$y2 - 0.1}]
    }
}

# ---- kit devices -------------------------------------------------------------
# Each size is generated once and placed many times. No device carries vias of
# its own. The switches take their gate contact 0.4 um from the channel, so a
# via landing on it keeps the metal1 spacing to the drain and source.

set stripLength 3.37
set bare   {viasrc 0 viadrn 0 viagate 0}
set switch [list topc 1 botc 0 gate_to_polycont 0.40 {*}$bare]
set devices [list \
    strip   rppd         [list w 0.5 l $stripLength nx 1 guard 0 bar 0 vias 0] \
    core    sg13_lv_nmos [list nf 1 guard 0 w 2.5 l 4 topc 1 botc 1 {*}$bare] \
    casc    sg13_lv_nmos [list nf 1 guard 0 w 4 l 8 topc 1 botc 0 {*}$bare] \
    cascT   sg13_lv_nmos [list nf 1 guard 0 w 7.5 l 8 topc 1 botc 0 {*}$bare] \
    cascG   sg13_lv_nmos [list nf 1 guard 0 w 1 l 8 topc 1 botc 0 {*}$bare] \
    mirror  sg13_lv_pmos [list nf 1 guard 0 w 8 l 16 topc 1 botc 0 {*}$bare] \
    trim    sg13_lv_nmos [list nf 1 guard 0 w 4 l 0.13 {*}$switch] \
    sleep   sg13_lv_nmos [list nf 1 guard 0 w 1 l 0.13 {*}$switch] \
    sleepG  sg13_lv_nmos [list nf 1 guard 0 w 0.25 l 0.13 {*}$switch] \
    invP    sg13_lv_pmos [list nf 1 guard 0 w 0.3 l 0.25 {*}$switch] \
    invN    sg13_lv_nmos [list nf 1 guard 0 w 0.15 l 0.13 {*}$switch]]

load ab_ref_devices -force
foreach {kind device parameters} $devices {
    box 0 0 0 0
    magic::gencell sg13g2::$device g_$kind {*}$parameters
    set def($kind) [instance list celldef g_$kind]
    writeall force $def($kind)
}

# terminal centres of each generated cell, read from its port labels; a cell
# is written at the coarsest grid that holds it, so the scale is read too
proc terminals {cell} {
    set scale 0.01
    set f [open $cell.mag]
    set result [dict create]
    while {[gets $f line] >= 0} {
        if {[lindex $line 0] eq "magscale"} {
            set scale [expr {0.01 * [lindex $line 1] / double([lindex $line 2])}]
        }
        if {[lindex $line 0] eq "rlabel"} {
            set x [expr {([lindex $line 2] + [lindex $line 4]) / 2.0 * $scale}]
            set y [expr {([lindex $line 3] + [lindex $line 5]) / 2.0 * $scale}]
            dict set result [lindex $line 7] [list $x $y]
        }
    }
    close $f
    return $result
}
foreach {kind device parameters} $devices {
    set pins($kind) [terminals $def($kind)]
}

# Magic's placement orientations as maps of a child point
proc orient {o x y} {
    switch -- $o {
        0   { return [list $x $y] }
        90  { return [list $y [expr {-$x}]] }
        180 { return [list [expr {-$x}] [expr {-$y}]] }
        270 { return [list [expr {-$y}] $x] }
        h   { return [list [expr {-$x}] $y] }
        v   { return [list $x [expr {-$y}]] }
    }
    error "orientation $o"
}

# place a device with its origin at (x, y); returns its terminal centres
proc place {kind o x y} {
    global def pins
    box 0 0 0 0
    getcell $def($kind) $o child 0 0 parent $x $y
    set result [dict create]
    dict for {pin point} $pins($kind) {
        lassign [orient $o {*}$point] dx dy
        dict set result $pin [list [expr {$x + $dx}] [expr {$y + $dy}]]
    }
    return $result
}
proc px {t pin} { return [lindex [dict get $t $pin] 0] }
proc py {t pin} { return [lindex [dict get $t $pin] 1] }

load ab_ref -force

# ---- spine -------------------------------------------------------------------
# Nets that leave a group run on one metal3 line each, right of the resistor
# array. Tracks reach it from the left on metal4 and the switches from the
# right on metal2; every connection is recorded and the lines are drawn last.

set spineNets {
    R2 CT R1J1 RCJ1 R1J2 RCJ2
    R1T6 RCT6 R1G5 RCG5 R1T5 RCT5 R1G4 RCG4 R1T4 RCT4 R1G3 RCG3
    R1T3 RCT3 R1G2 RCG2 R1T2 RCT2 R1G1 RCG1 R1T1 RCT1 R1G0 RCG0 S2 SC
    S1 SG D2 NB VSS B5 VDD
}
set spinePitch 0.5
set spineX0 121.0
set i 0
foreach net $spineNets {
    set spineX($net) [expr {$spineX0 + $spinePitch * $i}]
    set spineY($net) {}
    incr i
}
set spineX1 [expr {$spineX0 + $spinePitch * ($i - 1)}]

# metal4 from a point already on metal3 to the net's line; a vertical stub
# needs a landing, the end of a horizontal track is one
proc export {net x y {stub 1}} {
    global spineX spineY
    if {$stub} {
        via via3 $x $y 0.2 0.3 0.3 0.2
    } else {
        via via3 $x $y 0 0 0.3 0.2
    }
    hwire metal4 $y $x $spineX($net)
    via via3 $spineX($net) $y 0 0
    lappend spineY($net) $y
}

# metal2 from a point already on metal2 to the net's line
proc hook {net x y} {
    global spineX spineY
    hwire metal2 $y $x $spineX($net)
    via via2 $spineX($net) $y 0 0
    lappend spineY($net) $y
}

# ---- resistor array ----------------------------------------------------------
# Four rows of equal rppd strips stand upright. Each row repeats the triplet
# R1 RC RC, so R1 and RC share every gradient in the ratio of their strip
# counts. A piece of a row is one segment of both chains, the fixed part or a
# trim group, and holds the same triplets for R1 and for RC. A dummy strip
# closes each row end, and unused triplets at the left are dummies too.
#
# In a piece, RC strips pair up with a metal1 join at the top and link pair to
# pair on metal2 at the bottom, over the R1 strip between. R1 strips link on
# metal2 at the top, over the RC join, and on a metal1 line below the bottom
# heads. Both ends of every piece are at the bottom except for an odd R1
# piece, whose last end is at the top.

set pitch     0.9
set triplets  42
set arrayX0   3.0
set rowY      {23.5 17.0 10.5 4.0}
set yPad      [expr {$stripLength / 2 + 0.28}]
set yLink     2.5
set trackY0  -1.4
set trackStep 0.42

proc colx {c} { global pitch arrayX0; return [expr {$arrayX0 + $c * $pitch}] }
set dummyR [expr {3 * $triplets + 1}]

# pieces of each row from the left: name, triplets, R1 ends, RC ends
set rows {
    {{FA 40 R2   R1J1 CT   RCJ1} {G1 2  R1G1 R1T1 RCG1 RCT1}}
    {{FB 36 R1J1 R1J2 RCJ1 RCJ2} {G2 4  R1G2 R1T2 RCG2 RCT2} {G0 1 R1G0 S2 RCG0 SC}}
    {{FC 24 R1J2 R1T6 RCJ2 RCT6} {G4 16 R1G4 R1T4 RCG4 RCT4}}
    {{G5 32 R1G5 R1T5 RCG5 RCT5} {G3 8  R1G3 R1T3 RCG3 RCT3}}
}

# a piece end lifted to metal3 and queued for a track
proc strip_tap {side net x y0} {
    global yPad yLink taps
    if {$side eq "r1bottom"} {
        set y [expr {$y0 - $yLink}]
        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y0 - $yPad}]
        via via1 $x $y 0.3 0.3 0.5 0.3
        via via2 $x $y 0 0 0.2 0.3
        lappend taps [list $net $x $y bottom]
    } elseif {$side eq "rcbottom"} {
        set y [expr {$y0 - $yPad}]
        via via1 $x $y 0.3 0.3 0.5 0.3
        via via2 $x $y 0 0 0.2 0.3
        lappend taps [list $net $x $y bottom]
    } else {
        # the top end of an odd R1 piece steps half a pitch right on metal2,
        # clear of the stub that rises from the same strip's bottom
        set y [expr {$y0 + $yPad}]
        set xs [expr {$x + 0.45}]
        via via1 $x $y 0.3 0.3
        hwire metal2 $y $x $xs
        via via2 $xs $y 0 0 0.2 0.3
        lappend taps [list $net $xs $y top]
    }
}

foreach y0 $rowY pieces $rows {
    set used 0
    foreach piece $pieces { incr used [lindex $piece 1] }
    set first [expr {$triplets - $used}]

    # strips and the dummies at both ends
    for {set c 0} {$c <= $dummyR} {incr c} {
        place strip 0 [colx $c] $y0
    }
    set dummies [list $dummyR]
    for {set c 0} {$c <= 3 * $first} {incr c} { lappend dummies $c }
    foreach c $dummies {
        foreach sign {1 -1} {
            rect metal1 [expr {[colx $c] - 0.23}] [expr {$y0 + $sign * ($yPad - 0.1)}] \
                [expr {[colx $c] + 0.23}] [expr {$y0 + $sign * ($yPad + 0.1)}]
        }
    }
    foreach sign {1 -1} {
        set y [expr {$y0 + $sign * $yPad}]
        hwire metal1 $y [expr {[colx 0] - 0.6}] [colx [expr {3 * $first}]]
        hwire metal1 $y [colx $dummyR] [expr {[colx $dummyR] + 0.6}]
    }

    set taps {}
    set t $first
    foreach piece $pieces {
        lassign $piece name n r1a r1b rca rcb
        set last [expr {$t + $n - 1}]

        # RC joins at the top and links at the bottom
        for {set k $t} {$k <= $last} {incr k} {
            set xa [colx [expr {3 * $k + 2}]]
            set xb [colx [expr {3 * $k + 3}]]
            rect metal1 [expr {$xa - 0.23}] [expr {$y0 + $yPad - 0.1}] [expr {$xb + 0.23}] [expr {$y0 + $yPad + 0.1}]
            if {$k < $last} {
                set xn [colx [expr {3 * $k + 5}]]
                set y [expr {$y0 - $yPad}]
                via via1 $xb $y
                via via1 $xn $y
                hwire metal2 $y $xb $xn
            }
        }

        # R1 links, alternately at the top and below the bottom heads
        for {set k $t} {$k < $last} {incr k} {
            set xa [colx [expr {3 * $k + 1}]]
            set xb [colx [expr {3 * $k + 4}]]
            if {($k - $t) % 2 == 0} {
                set y [expr {$y0 + $yPad}]
                via via1 $xa $y
                via via1 $xb $y
                hwire metal2 $y $xa $xb
            } else {
                set y [expr {$y0 - $yLink}]
                foreach x [list $xa $xb] {
                    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y0 - $yPad}]
                }
                hwire metal1 $y $xa $xb 0.3
            }
        }

        # piece ends
        strip_tap r1bottom $r1a [colx [expr {3 * $t + 1}]] $y0
        strip_tap rcbottom $rca [colx [expr {3 * $t + 2}]] $y0
        strip_tap [expr {$n % 2 ? "r1top" : "r1bottom"}] $r1b [colx [expr {3 * $last + 1}]] $y0
        strip_tap rcbottom $rcb [colx [expr {3 * $last + 3}]] $y0
        set t [expr {$last + 1}]
    }

    # Tracks over the row. Top ends take the lowest ones, because a stub that
    # short would miss the metal3 minimum area.
    set order [concat [lsearch -all -inline -index 3 $taps top] [lsearch -all -inline -index 3 $taps bottom]]
    set k 0
    foreach tap $order {
        lassign $tap net x y side
        set yt [expr {$y0 + $trackY0 + $trackStep * $k}]
        vwire metal3 $x $y $yt
        export $net $x $yt
        incr k
    }
}

# array extents and the VSS straps of its dummy strips
set arrayBottom [expr {[lindex $rowY end] - 3.2}]
set arrayTop    [expr {[lindex $rowY 0] + 3.2}]
set strapL [expr {[colx 0] - 0.6}]
set strapR [expr {[colx $dummyR] + 0.6}]

# ---- core pair ---------------------------------------------------------------
# M1 and M2 are 36 units of W = 2.5 um in four rows of nine, M1's four units in
# the centre column, so both centroids sit at the array centre. Dummy columns
# close the rows and a dummy row lies above and below; MG, one unit, takes the
# middle of the upper dummy row, right under its cascode. The units lie on
# their side with drains up, and each row's nets run on metal3 tracks in the
# channels: drains above the row, sources below.

set corePitchX 3.6
set corePitchY 7.6
set coreCols 11
set coreRows 6
set coreX0 32.0
set coreY0 32.2
proc corex {c} { global corePitchX coreX0; return [expr {$coreX0 + $c * $corePitchX}] }
proc corey {r} { global corePitchY coreY0; return [expr {$coreY0 + $r * $corePitchY}] }
set coreLeft  [expr {[corex 0] - 2.4}]
set coreRight [expr {[corex [expr {$coreCols - 1}]] + 2.4}]
set coreMid [expr {($coreCols - 1) / 2}]

# core and cascode tracks meet the spine's metal4 in one column, right of both
set exportX [expr {$coreRight + 5.0}]

# ties below and above the array
set tieBottom [expr {[corey 0] - 3.2}]
set tieTop    [expr {[corey [expr {$coreRows - 1}]] + 3.2}]

for {set r 0} {$r < $coreRows} {incr r} {
    set y [corey $r]
    for {set c 0} {$c < $coreCols} {incr c} {
        set x [corex $c]
        place core 90 $x $y
        set active [expr {$r > 0 && $r < $coreRows - 1 && $c > 0 && $c < $coreCols - 1}]
        if {$r == $coreRows - 1 && $c == $coreMid} continue
        if {!$active} {
            # dummy: drain, gates and source joined, then to VSS
            rect metal1 [expr {$x - 1.55}] [expr {$y + 1.90}] [expr {$x + 1.55}] [expr {$y + 2.32}]
            rect metal1 [expr {$x - 1.55}] [expr {$y - 2.32}] [expr {$x + 1.55}] [expr {$y - 1.90}]
            if {$r == 0} {
                rect metal1 [expr {$x - 0.5}] [expr {$y - 2.3}] [expr {$x + 0.5}] [expr {$tieBottom + 0.1}]
            } elseif {$r == $coreRows - 1} {
                rect metal1 [expr {$x - 0.5}] [expr {$y + 2.3}] [expr {$x + 0.5}] [expr {$tieTop - 0.1}]
            }
            if {$c == 0} {
                rect metal1 [expr {$coreLeft - 0.1}] [expr {$y - 0.2}] [expr {$x - 1.4}] [expr {$y + 0.2}]
            } elseif {$c == $coreCols - 1} {
                rect metal1 [expr {$x + 1.4}] [expr {$y - 0.2}] [expr {$coreRight + 0.1}] [expr {$y + 0.2}]
            }
            continue
        }
        set name [expr {$c == $coreMid ? "M1" : "M2"}]
        set core($r,$c) $name
    }
}
rect metal1 [expr {$coreLeft - 0.3}] $tieBottom [expr {$coreLeft + 0.1}] $tieTop
rect metal1 [expr {$coreRight - 0.1}] $tieBottom [expr {$coreRight + 0.3}] $tieTop

# tracks of row r: drains above, sources below
proc coreTrack {r net} {
    set y [corey $r]
    switch -- $net {
        D2 { return [expr {$y + 2.95}] }
        NB { return [expr {$y + 3.45}] }
        S1 { return [expr {$y - 2.95}] }
        R2 { return [expr {$y - 3.45}] }
        SG { return [expr {$y - 2.95}] }
    }
}

set trackStart [expr {[corex 1] - 0.5}]
for {set r 1} {$r < $coreRows - 1} {incr r} {
    set y [corey $r]
    for {set c 1} {$c < $coreCols - 1} {incr c} {
        set name $core($r,$c)
        set x [corex $c]
        if {$name eq "M1"} { lassign {NB S1} drain source } else { lassign {D2 R2} drain source }
        via via1 $x [expr {$y + 2.19}] 0 0
        vwire metal2 $x [expr {$y + 2.19}] [coreTrack $r $drain]
        via via2 $x [coreTrack $r $drain] 0 0
        via via1 $x [expr {$y - 2.19}] 0 0
        vwire metal2 $x [expr {$y - 2.19}] [coreTrack $r $source]
        via via2 $x [coreTrack $r $source] 0 0

        # gate bridges to the right-hand neighbour
        if {$c < $coreCols - 2} {
            rect metal1 [expr {$x + 1.39}] [expr {$y - 0.15}] [expr {$x + $corePitchX - 1.39}] [expr {$y + 0.15}]
        }
    }

    # the row's gates to NB, from the bridge between columns 2 and 3
    set xg [expr {[corex 2] + $corePitchX / 2}]
    via via1 $xg $y 0 0
    vwire metal2 $xg $y [coreTrack $r NB]
    via via2 $xg [coreTrack $r NB] 0 0

    foreach net {D2 NB S1 R2} {
        set yt [coreTrack $r $net]
        hwire metal3 $yt $trackStart $exportX
        export $net $exportX $yt 0
    }
}

# MG: source down to its own track, gate down to the NB track of the row below
set rTop [expr {$coreRows - 1}]
set xm [corex $coreMid]
set ym [corey $rTop]
set ysg [coreTrack $rTop SG]
via via1 $xm [expr {$ym - 2.19}] 0 0
vwire metal2 $xm [expr {$ym - 2.19}] $ysg
via via2 $xm $ysg 0 0
hwire metal3 $ysg [expr {$xm - 0.2}] $exportX
export SG $exportX $ysg 0
set xmg [expr {$xm + 1.47}]
via via1 $xmg $ym 0.3 0.4
vwire metal2 $xmg $ym [coreTrack [expr {$rTop - 1}] NB]
via via2 $xmg [coreTrack [expr {$rTop - 1}] NB] 0 0

# ties below and above the array, and a third in the channel on its centre
# line, between rows 2 and 3, so no part of the middle rows lies more than
# 20 um from a tie (LU.b); each tie's metal1 meets the side straps
set tieMid [expr {($tieBottom + $tieTop) / 2}]
foreach y [list $tieBottom $tieMid $tieTop] {
    tie p [expr {$coreLeft - 0.4}] [expr {$y - 0.3}] [expr {$coreRight + 0.4}] [expr {$y + 0.3}]
}

# ---- cascodes ----------------------------------------------------------------
# One row above the core, gates on a metal2 line at mid height. MCG stands
# right over MG, so DG is one metal2 strap between them. MCT stays one
# 7.5 um device as in the schematic: two 3.75 um halves carry a narrower
# device's threshold, and the reference came out 3.4% low with them. Sources go down to
# the metal3 tracks of the lower channel, drains up to the channel shared with
# the mirror.

set cascY [expr {$tieTop + 7.2}]
set cascOrder {
    {dummy casc} {MCT cascT} {MC2 casc} {MC2 casc} {MC1 casc}
    {MCG cascG} {MC2 casc} {MC2 casc} {dummy casc}
}
array set cascWidth {casc 4.0 cascT 7.5 cascG 1.0}
array set cascSource {MC2 D2 MC1 NB MCT CT MCG DG dummy VSS}
array set cascDrain  {MC2 PB MC1 NC MCT PB MCG IBG dummy VSS}

# x of each unit's centre, with MCG's source over MG's drain
set x 0
set centres {}
foreach entry $cascOrder {
    lassign $entry name kind
    set half [expr {$cascWidth($kind) / 2 + 0.3}]
    set x [expr {$x + $half}]
    lappend centres $x
    set x [expr {$x + $half + 0.6}]
}
set iG [lsearch -index 0 $cascOrder MCG]
set shift [expr {$xm + 0.095 - [lindex $centres $iG]}]

set cascSourceY {D2 0 NB 0.5 CT 1.0}
set cascLow [expr {$tieTop + 1.0}]
set ncY [expr {$cascY + 4.34 + 0.7}]
set channelNets {NC IBG IB PB}
proc channelY {net} {
    global ncY channelNets
    return [expr {$ncY + 0.5 * [lsearch $channelNets $net]}]
}

set cascStubs {}
set gateXs {}
foreach entry $cascOrder xc $centres {
    lassign $entry name kind
    set xc [expr {$xc + $shift}]
    set t [place $kind 90 $xc $cascY]
    set xs [px $t S]
    set xd [px $t D]
    set xgs [px $t G]
    set half [expr {$cascWidth($kind) / 2}]
    if {$name eq "dummy"} {
        # drain to gate at the top corner, source to gate at the bottom, and
        # the source down to the core's upper tie
        rect metal1 [expr {$xc + $half - 0.6}] [expr {$cascY + 3.98}] [expr {$xgs + 0.08}] [expr {$cascY + 4.32}]
        rect metal1 [expr {$xc + $half - 0.6}] [expr {$cascY - 4.32}] [expr {$xgs + 0.08}] [expr {$cascY - 3.98}]
        rect metal1 [expr {$xs - 0.3}] [expr {$cascY - 4.3}] [expr {$xs + 0.3}] [expr {$tieTop - 0.1}]
        continue
    }
    lappend gateXs $xgs
    via via1 $xgs $cascY 0.3 0.4

    # source
    via via1 $xs [expr {$cascY - 4.19}] 0 0
    if {$name eq "MCG"} {
        vwire metal2 $xs [expr {$cascY - 4.19}] [expr {$ym + 2.19}]
        via via1 $xs [expr {$ym + 2.19}] 0 0
    } else {
        set yt [expr {$cascLow + [dict get $cascSourceY $cascSource($name)]}]
        vwire metal2 $xs [expr {$cascY - 4.19}] $yt
        via via2 $xs $yt 0 0
    }

    # drain
    set yt [channelY $cascDrain($name)]
    via via1 $xd [expr {$cascY + 4.19}] 0 0
    vwire metal2 $xd [expr {$cascY + 4.19}] $yt
    via via2 $xd $yt 0 0
    lappend cascStubs [list $xd $cascDrain($name)]
}
set cascL [expr {[lindex $centres 0] + $shift - 2.5}]
if {[lindex $centres end] + $shift + 2.5 > $exportX} { error "the cascode row reaches past the export column" }

# gates on metal2, tied to the NC track by metal3 at MC1
hwire metal2 $cascY [tcl::mathfunc::min {*}$gateXs] [tcl::mathfunc::max {*}$gateXs]
set iC [lsearch -index 0 $cascOrder MC1]
set xnc [expr {[lindex $centres $iC] + $shift + 0.9}]
via via2 $xnc $cascY 0 0
vwire metal3 $xnc $cascY $ncY

foreach {net dy} $cascSourceY {
    set yt [expr {$cascLow + $dy}]
    hwire metal3 $yt $cascL $exportX
    export $net $exportX $yt 0
}

# ---- mirror ------------------------------------------------------------------
# MP1, MP2 and MP3 are two units of W = 8 um each, interdigitated in the
# order 1 2 3 3 2 1 with a dummy at each end. The units hang drain down over
# the shared channel, sources up to the n-well tie.

set mirrorPitch 9.0
set mirrorOrder {dummy MP1 MP2 MP3 MP3 MP2 MP1 dummy}
array set mirrorDrain {MP1 PB MP2 NC MP3 IB}
set mirrorY [expr {[channelY PB] + 0.6 + 8.34}]
set mirrorX0 [expr {$xm - 3.5 * $mirrorPitch}]

set mirrorGates {}
for {set i 0} {$i < [llength $mirrorOrder]} {incr i} {
    set name [lindex $mirrorOrder $i]
    set xc [expr {$mirrorX0 + $i * $mirrorPitch}]
    set t [place mirror 270 $xc $mirrorY]
    set xg [px $t G]
    if {$name eq "dummy"} {
        rect metal1 [expr {$xg - 0.08}] [expr {$mirrorY - 8.32}] [expr {$xc - 3.5}] [expr {$mirrorY - 7.90}]
        rect metal1 [expr {$xg - 0.08}] [expr {$mirrorY + 7.90}] [expr {$xc - 3.5}] [expr {$mirrorY + 8.32}]
        continue
    }
    lappend mirrorGates $xg
    via via1 $xg $mirrorY 0.3 0.4

    # drain stub clear of every cascode stub on another net
    set net $mirrorDrain($name)
    set xd ""
    foreach offset {0 1.0 -1.0 2.0 -2.0 3.0 -3.0} {
        set candidate [expr {$xc + 0.095 + $offset}]
        set clear 1
        foreach stub $cascStubs {
            lassign $stub xo other
            if {$other ne $net && abs($xo - $candidate) < 0.7} { set clear 0 }
        }
        if {$clear} { set xd $candidate; break }
    }
    if {$xd eq ""} { error "no room for the drain stub of unit $i" }
    set yt [channelY $net]
    via via1 $xd [expr {$mirrorY - 8.19}] 0 0
    vwire metal2 $xd [expr {$mirrorY - 8.19}] $yt
    via via2 $xd $yt 0 0
}

# gates on metal2, tied to the PB track by metal3
hwire metal2 $mirrorY [tcl::mathfunc::min {*}$mirrorGates] [tcl::mathfunc::max {*}$mirrorGates]
set xpb [expr {$mirrorX0 + $mirrorPitch - 2.0}]
via via2 $xpb $mirrorY 0 0
vwire metal3 $xpb [channelY PB] $mirrorY

# sources to the well tie
set mirrorL [expr {$mirrorX0 - 4.8}]
set mirrorR [expr {$mirrorX0 + 7 * $mirrorPitch + 4.8}]
set vddY [expr {$mirrorY + 9.2}]
for {set i 0} {$i < [llength $mirrorOrder]} {incr i} {
    set xc [expr {$mirrorX0 + $i * $mirrorPitch}]
    rect metal1 [expr {$xc - 3.0}] [expr {$mirrorY + 8.1}] [expr {$xc + 3.0}] $vddY
}
tie n $mirrorL [expr {$vddY - 0.3}] $mirrorR [expr {$vddY + 0.3}]
rect nwell [expr {$mirrorL - 0.4}] [expr {$mirrorY - 9.2}] [expr {$mirrorR + 0.4}] [expr {$vddY + 0.8}]
set xv [expr {$mirrorR - 0.5}]
via via1 $xv $vddY 0 0 0.3 0.5
via via2 $xv $vddY 0 0 0.3 0.5
export VDD $xv $vddY

# channel tracks
set chanL [expr {$mirrorL + 0.5}]
set chanR [expr {$mirrorR - 0.5}]
foreach net $channelNets {
    hwire metal3 [channelY $net] $chanL $chanR
}

# ---- switches ----------------------------------------------------------------
# One column right of the spine, each device on its side: drain over source,
# both hooked left to the spine on metal2, gate contact at the right end
# hooked on metal2 to the gate lines further right.

set swX [expr {$spineX1 + 3.0}]
set swY0 2.0
set swPitch 1.3
set gateNets {VDD B5 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 REF_ON}
set gateX0 [expr {$swX + 4.0}]
set i 0
foreach net $gateNets {
    set gateX($net) [expr {$gateX0 + 0.5 * $i}]
    set gateY($net) {}
    incr i
}

# kind, drain, source, gate, bottom up
set column {
    {trim R1T1 R1G0 VDD} {trim R1T1 S2 TRIM0} {trim RCT1 RCG0 VDD} {trim RCT1 SC TRIM0}
    {trim R1T2 R1G1 VDD} {trim R1T2 R1T1 TRIM1} {trim RCT2 RCG1 VDD} {trim RCT2 RCT1 TRIM1}
    {trim R1T3 R1G2 VDD} {trim R1T3 R1T2 TRIM2} {trim RCT3 RCG2 VDD} {trim RCT3 RCT2 TRIM2}
    {trim R1T4 R1G3 VDD} {trim R1T4 R1T3 TRIM3} {trim RCT4 RCG3 VDD} {trim RCT4 RCT3 TRIM3}
    {trim R1T5 R1G4 VDD} {trim R1T5 R1T4 TRIM4} {trim RCT5 RCG4 VDD} {trim RCT5 RCT4 TRIM4}
    {trim R1T6 R1G5 VDD} {trim R1T6 R1T5 B5}    {trim RCT6 RCG5 VDD} {trim RCT6 RCT5 B5}
    {sleep S2 VSS REF_ON} {sleep SC VSS REF_ON} {sleep S1 VSS REF_ON} {sleepG SG VSS REF_ON}
    {invN B5 VSS TRIM5}
}
set y $swY0
foreach entry $column {
    lassign $entry kind drain source gate
    set t [place $kind 90 $swX $y]
    via via1 [px $t D] [py $t D] 0.3 0.3
    hook $drain [px $t D] [py $t D]
    via via1 [px $t S] [py $t S] 0.3 0.3
    hook $source [px $t S] [py $t S]
    set xg [px $t G]
    via via1 $xg $y 0.3 0.3
    hwire metal2 $y $xg $gateX($gate)
    via via2 $gateX($gate) $y 0 0
    lappend gateY($gate) $y
    set y [expr {$y + $swPitch}]
}

# TRIM5 inverter PMOS in its own well, source and well tie on VDD
set y [expr {$y + 1.2}]
set t [place invP 90 $swX $y]
via via1 [px $t D] [py $t D] 0.3 0.3
hook B5 [px $t D] [py $t D]
via via1 [px $t S] [py $t S] 0.3 0.3
hook VDD [px $t S] [py $t S]
set xg [px $t G]
via via1 $xg $y 0.3 0.3
hwire metal2 $y $xg $gateX(TRIM5)
via via2 $gateX(TRIM5) $y 0 0
lappend gateY(TRIM5) $y

# the source reaches the well tie below the gate contact
set xt [expr {$swX + 1.5}]
tie n [expr {$xt - 0.3}] [expr {$y - 1.0}] [expr {$xt + 0.3}] [expr {$y + 1.0}]
set yt [expr {$y - 0.7}]
rect metal1 [expr {[px $t S] - 0.15}] [expr {$yt - 0.15}] [expr {[px $t S] + 0.15}] [py $t S]
hwire metal1 $yt [px $t S] $xt 0.3
rect nwell [expr {$swX - 1.8}] [expr {$y - 1.5}] [expr {$xt + 0.8}] [expr {$y + 1.5}]
set swTop [expr {$y + 3.0}]

# B5 and VDD reach the gate lines on metal4 above the array
foreach {net yj} [list B5 [expr {$arrayTop + 0.6}] VDD [expr {$arrayTop + 1.1}]] {
    via via3 $spineX($net) $yj 0 0
    hwire metal4 $yj $spineX($net) $gateX($net)
    via via3 $gateX($net) $yj 0 0
    lappend spineY($net) $yj
    lappend gateY($net) $yj
}

# ---- substrate ring ----------------------------------------------------------

set ringX0 [expr {$strapL - 2.0}]
set ringX1 [expr {$gateX([lindex $gateNets end]) + 2.0}]
set ringY0 [expr {$arrayBottom - 2.0}]
set ringY1 [expr {$vddY + 2.5}]
tie p $ringX0 $ringY0 [expr {$ringX0 + 0.6}] $ringY1
tie p [expr {$ringX1 - 0.6}] $ringY0 $ringX1 $ringY1
tie p $ringX0 $ringY0 $ringX1 [expr {$ringY0 + 0.6}]
tie p $ringX0 [expr {$ringY1 - 0.6}] $ringX1 $ringY1
rect metal1 [expr {$ringX0 + 0.1}] [expr {$ringY0 + 0.1}] [expr {$ringX0 + 0.5}] [expr {$ringY1 - 0.1}]
rect metal1 [expr {$ringX1 - 0.5}] [expr {$ringY0 + 0.1}] [expr {$ringX1 - 0.1}] [expr {$ringY1 - 0.1}]
rect metal1 [expr {$ringX0 + 0.1}] [expr {$ringY0 + 0.1}] [expr {$ringX1 - 0.1}] [expr {$ringY0 + 0.5}]
rect metal1 [expr {$ringX0 + 0.1}] [expr {$ringY1 - 0.5}] [expr {$ringX1 - 0.1}] [expr {$ringY1 - 0.1}]

# array straps and the core ties reach the ring
rect metal1 [expr {$strapL - 0.15}] [expr {$ringY0 + 0.1}] [expr {$strapL + 0.15}] $arrayTop
rect metal1 [expr {$strapR - 0.15}] [expr {$ringY0 + 0.1}] [expr {$strapR + 0.15}] $arrayTop
foreach y [list $tieBottom $tieTop] {
    rect metal1 [expr {$ringX0 + 0.1}] [expr {$y - 0.15}] [expr {$coreLeft - 0.3}] [expr {$y + 0.15}]
}

# VSS on the spine drops to the lower ring
set xv $spineX(VSS)
set yv [expr {$ringY0 + 0.3}]
via via1 $xv $yv 0 0 0.3 0.5
via via2 $xv $yv 0 0
lappend spineY(VSS) $yv

# ---- spine and gate lines ----------------------------------------------------

foreach net $spineNets {
    if {[llength $spineY($net)] < 2} { error "spine line $net has [llength $spineY($net)] connections" }
    vwire metal3 $spineX($net) [tcl::mathfunc::min {*}$spineY($net)] [tcl::mathfunc::max {*}$spineY($net)]
}
foreach net $gateNets {
    set y1 [tcl::mathfunc::min {*}$gateY($net)]
    vwire metal3 $gateX($net) $y1 $swTop
}

# ---- ports -------------------------------------------------------------------

proc pin {name layer x y} {
    box $x $y $x $y
    label $name c $layer
    port make
}
pin VDD metal1 [expr {$mirrorL + 0.5}] $vddY
pin VSS metal1 [expr {$ringX0 + 0.3}] [expr {($ringY0 + $ringY1) / 2}]
pin REF_ON metal3 $gateX(REF_ON) $swTop
for {set k 0} {$k < 6} {incr k} {
    pin TRIM$k metal3 $gateX(TRIM$k) $swTop
}
pin PB  metal3 [expr {$chanL + 0.2}] [channelY PB]
pin IB  metal3 [expr {$chanL + 0.2}] [channelY IB]
pin IBG metal3 [expr {$chanL + 0.2}] [channelY IBG]
pin NB  metal3 $spineX(NB) [tcl::mathfunc::max {*}$spineY(NB)]

# ---- write -------------------------------------------------------------------

select top cell
save ab_ref
gds write ab_ref.gds
quit -noprompt
