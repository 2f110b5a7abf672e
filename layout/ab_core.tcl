# ------------------------------------------------------------------------------
# ab_core.tcl  common-centroid steering core drawn in Magic
# ------------------------------------------------------------------------------
# Run from the output folder with the kit's rc file; writes ab_core.gds there.
# Coordinates are in um. Every device comes from the kit's generators and every
# wire is a straight rectangle.

units microns
snap internal

# ---- drawing primitives ------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# wire of width w between two points on one axis
proc hwire {layer y x1 x2 {w 0.3}} {
    rect $layer [expr {min($x1, $x2) - $w / 2}] [expr {$y - $w / 2}] [expr {max($x1, $x2) + $w / 2}] [expr {$y + $w / 2}]
}
proc vwire {layer x y1 y2 {w 0.2}} {
    rect $layer [expr {$x - $w / 2}] [expr {min($y1, $y2) - 0.15}] [expr {$x + $w / 2}] [expr {max($y1, $y2) + 0.15}]
}

# A via with landings 0.21 um wide across a vertical strap, so that straps on
# a 0.42 um pitch keep their 0.21 um spacing; a track needs no lower landing.
array set lower {via1 metal1 via2 metal2 via3 metal3}
array set upper {via1 metal2 via2 metal3 via3 metal4}
proc via {type x y {square 1} {tall 0.2}} {
    global lower upper
    if {$square} {
        rect $lower($type) [expr {$x - 0.105}] [expr {$y - $tall}] [expr {$x + 0.105}] [expr {$y + $tall}]
    }
    rect $upper($type) [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Stacked M1 to M3 landing on a switch pad. The middle metal is 0.75 um tall
# for the metal2 minimum area and hangs down, away from the gate strap above.
proc stack13 {x y} {
    via via1 $x $y
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.6}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    via via2 $x $y 0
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
# Each size is generated once and placed many times. Small devices take one
# gate contact moved 0.4 um from the channel and no vias of their own: with the
# generator's default contact the gate and diffusion metal sit 0.16 um apart,
# under the 0.18 um metal1 spacing.

set small {gate_to_polycont 0.40 viasrc 0 viadrn 0 viagate 0}
set devices [list \
    unit  sg13_lv_nmos [list w 6 l 10] \
    casc  sg13_lv_nmos [list w 8 l 2 topc 1 botc 0] \
    swout sg13_lv_nmos [list w 0.3 l 0.13 topc 1 botc 0 {*}$small] \
    swdum sg13_lv_nmos [list w 0.15 l 0.13 topc 1 botc 0 {*}$small] \
    nlog  sg13_lv_nmos [list w 0.15 l 0.13 topc 0 botc 1 {*}$small] \
    plog  sg13_lv_pmos [list w 0.3 l 0.25 topc 1 botc 0 {*}$small] \
    pdel  sg13_lv_pmos [list w 0.15 l 0.25 topc 1 botc 0 {*}$small] \
    cap1  sg13_hv_nmos [list w 6 l 6 topc 1 botc 0] \
    cap2  sg13_hv_nmos [list w 4 l 4 topc 1 botc 0]]

load ab_core_devices -force
foreach {kind device parameters} $devices {
    box 0 0 0 0
    magic::gencell sg13g2::$device g_$kind nf 1 guard 0 {*}$parameters
    set def($kind) [instance list celldef g_$kind]
    writeall force $def($kind)
}

# terminal centres of each generated cell, read from its port labels
proc terminals {cell} {
    set scale 0.005
    set f [open $cell.mag]
    set result [dict create]
    while {[gets $f line] >= 0} {
        if {[lindex $line 0] eq "magscale" && [lindex $line 2] != 2} {
            error "$cell: unexpected magscale [lrange $line 1 2]"
        }
        if {[lindex $line 0] eq "rlabel"} {
            set x [expr {([lindex $line 2] + [lindex $line 4]) / 2.0 * $scale}]
            set y [expr {([lindex $line 3] + [lindex $line 5]) / 2.0 * $scale}]
            dict set result [lindex $line 7] [list $x $y]
        }
    }
    close $f
    foreach pin {D S G} {
        if {![dict exists $result $pin]} { error "$cell: no label $pin" }
    }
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
    foreach pin {D S G} {
        lassign [dict get $pins($kind) $pin] px py
        lassign [orient $o $px $py] dx dy
        dict set result $pin [list [expr {$x + $dx}] [expr {$y + $dy}]]
    }
    return $result
}
proc px {t pin} { return [lindex [dict get $t $pin] 0] }
proc py {t pin} { return [lindex [dict get $t $pin] 1] }

load ab_core -force

# ---- mirror array ------------------------------------------------------------
# The input and each source are two W = 6 um units, A in row A and B in row B,
# in the orders IN 0 1 2 3 and 3 2 1 0 IN, so every pair is point-symmetric
# about the array centre and a linear gradient in x or y cancels. A dummy
# closes each row end so that the outer units see the same neighbours as the
# inner ones. The units stand upright with their sources facing the shared
# substrate tie between the rows and their drains at the outer edges.

set pitch 7.4
set rowA  12.28
set rowB  0.0
set columns 7
set orderA {dummy IN 0 1 2 3 dummy}
set orderB {dummy 3 2 1 0 IN dummy}
proc colx {c} { global pitch; return [expr {$c * $pitch}] }
set xl [expr {[colx 0] - 3.6}]
set xr [expr {[colx 6] + 3.6}]

for {set c 0} {$c < $columns} {incr c} {
    set unitA($c) [place unit 90  [colx $c] $rowA]
    set unitB($c) [place unit 270 [colx $c] $rowB]
}

# source bus and substrate tie between the rows; the bus keeps 0.2 um from
# the ends of the gate contact strips
set ymid [expr {($rowA + $rowB) / 2}]
rect metal1 $xl [expr {$rowB + 5.14}] $xr [expr {$rowA - 5.14}]
tie p $xl [expr {$ymid - 0.3}] $xr [expr {$ymid + 0.3}]

# NG along each row on metal2 across the gate contact strips of the five
# active units; the dummies stay off it. Metal3 joins the rows at both ends.
set xng [expr {[colx 1] - 1.19}]
set xj  [expr {[colx 5] + 1.19}]
foreach y [list $rowA $rowB] {
    hwire metal2 $y [expr {[colx 1] - 3.3}] [expr {[colx 5] + 3.3}]
    via via2 $xng $y 0
    via via2 $xj $y 0
}
vwire metal3 $xng $rowB $rowA
vwire metal3 $xj $rowB $rowA

# dummies: gate strips, drain and source on VSS
foreach c {0 6} {
    foreach {row sign} [list $rowA 1 $rowB -1] {
        set yend [expr {$row + $sign * 5.34}]
        rect metal1 [expr {[colx $c] - 3.325}] [expr {$row + $sign * 4.90}] [expr {[colx $c] + 3.325}] $yend
        foreach side {-1 1} {
            set xs [expr {[colx $c] + $side * 3.22}]
            rect metal1 [expr {$xs - 0.105}] [expr {$row - $sign * 4.80}] [expr {$xs + 0.105}] [expr {$row - $sign * 5.20}]
        }
    }
}

# ---- drains to the cascodes ---------------------------------------------------
# Each row-B drain rises on metal3 over the array; the two units of a device
# meet on a metal2 track above row A, and the row-A drain continues on metal3
# to its cascode's source.

set cascY 25.7
set trackY {18.5 19.1 19.7 20.3 20.9}
set devicesInOrder {IN 0 1 2 3}
for {set i 0} {$i < 5} {incr i} {
    set name [lindex $devicesInOrder $i]
    set cA [lsearch $orderA $name]
    set cB [lsearch $orderB $name]
    set ty [lindex $trackY $i]
    set xa [expr {[colx $cA] + 0.5}]
    set xb [expr {[colx $cB] - 0.5}]
    set yda [py $unitA($cA) D]
    set ydb [py $unitB($cB) D]
    via via2 $xa $yda 0
    vwire metal3 $xa $yda [expr {$cascY - 1.0}]
    via via2 $xb $ydb 0
    vwire metal3 $xb $ydb $ty
    hwire metal2 $ty $xb $xa
    via via2 $xb $ty 0
    via via2 $xa $ty 0
    set sourceColumn($name) $cA
}

# ---- cascodes ----------------------------------------------------------------
# One row in the array's order, each above its row-A unit, with dummies at the
# ends; the gate contact faces away from the array so NC runs along the top.

for {set c 0} {$c < $columns} {incr c} {
    set casc($c) [place casc 0 [colx $c] $cascY]
}
foreach name $devicesInOrder {
    set c $sourceColumn($name)
    set xs [px $casc($c) S]
    set y [expr {$cascY - 1.0}]
    hwire metal3 $y [expr {[colx $c] + 0.5}] $xs 0.3
    via via2 $xs $y 0
}

# NC bus 0.225 um above the cascode pads. It reaches past the input
# cascode's drain, so that its port via clears the riser to the input switch.
set ncY [expr {$cascY + 4.25}]
set ncX [expr {[colx 1] - 1.8}]
hwire metal2 $ncY $ncX [expr {[colx 5] + 0.89}]

# cascode dummies on VSS
set shieldY [expr {$cascY + 4.9}]
foreach c {0 6} {
    rect metal1 [expr {[colx $c] - 1.34}] [expr {$cascY + 3.80}] [expr {[colx $c] + 1.34}] [expr {$cascY + 4.23}]
    rect metal1 [expr {[colx $c] - 0.2}] [expr {$cascY + 4.0}] [expr {[colx $c] + 0.2}] $shieldY
}

# ---- shield ------------------------------------------------------------------
# A VSS line on metal2 over a substrate tie keeps the switch drive lines off
# NC, and ties the cascodes and switches to the substrate.

set slicePitch 17.6
set logicX0 [expr {[colx 3] - 2 * $slicePitch}]
set logicX1 [expr {$logicX0 + 4 * $slicePitch}]
set ringX0 [expr {$logicX0 - 1.5}]
set ringX1 [expr {$logicX1 + 1.5}]
tie p [expr {$ringX0 + 0.6}] [expr {$shieldY - 0.3}] [expr {$ringX1 - 0.6}] [expr {$shieldY + 0.3}]
hwire metal2 $shieldY [expr {$ringX0 + 0.8}] [expr {$ringX1 - 0.8}]
foreach x [list [expr {$ringX0 + 1.2}] [colx 0] [colx 6] [expr {$ringX1 - 1.2}]] {
    via via1 $x $shieldY 0
}

# ---- switch pairs ------------------------------------------------------------
# Each cell's pair sits above its cascode with the common sources inward:
# output switch left, dummy switch right. The input leg has only its replica
# of the output switch, in the same place, so it sees a cell's drop.

set switchY [expr {$cascY + 6.2}]
set driveY0 [expr {$switchY + 1.6}]
set dumY [expr {$switchY + 1.0}]
foreach leg $devicesInOrder {
    set c $sourceColumn($leg)
    set x [colx $c]
    set so [place swout 0 [expr {$x - 0.95}] $switchY]
    set switch($leg,out) $so
    if {$leg eq "IN"} {
        set xe [expr {$x + 0.105}]
    } else {
        set sd [place swdum h [expr {$x + 0.95}] $switchY]
        set switch($leg,dum) $sd
        set xe [expr {[px $sd S] + 0.15}]
    }

    # common source Y and its cascode drain
    set ys [py $so S]
    rect metal1 [expr {[px $so S] - 0.15}] [expr {$ys - 0.105}] $xe [expr {$ys + 0.105}]
    stack13 $x $ys
    set xd [px $casc($c) D]
    set yturn [expr {$switchY - 0.85}]
    via via2 $xd [expr {$cascY + 1.0}] 0
    vwire metal3 $xd [expr {$cascY + 1.0}] $yturn
    hwire metal3 $yturn $xd $x 0.3
    vwire metal3 $x $yturn $ys

    # output drain and dummy drain
    set xo [px $so D]
    stack13 $xo [py $so D]
    set outX($leg) $xo
    if {$leg eq "IN"} continue
    set xdd [px $sd D]
    stack13 $xdd [py $sd D]
    vwire metal3 $xdd [py $sd D] $dumY
    via via3 $xdd $dumY 0
    set dumX($leg) $xdd
}

# DUM along the switches on metal4, out on metal3 at the right
set dumPortX [expr {[colx 6] + 1.0}]
hwire metal4 $dumY $dumX(0) $dumPortX
via via3 $dumPortX $dumY 0
vwire metal3 $dumPortX $dumY [expr {$dumY + 0.6}]

# ---- drive logic -------------------------------------------------------------
# Four identical slices in one row above the switches. Each column holds one
# PMOS under one NMOS with the same gate, and every terminal that leaves its
# column runs on a metal2 strap to a metal1 track in the channel between the
# rows.
# Columns, left to right: NAND of EN and RUN, the select inverter, the two
# delay inverters, the break-before-make gate for the output switch and its
# driver, then the gate for the dummy switch and its driver. The two delay
# capacitors sit above the NMOS row on the nets they load.

set logicY [expr {$switchY + 6.8}]
set colPitch 1.26
set yP  1.2
set yN  8.3
set yVss 9.3
set capBase 10.2
set logicTracks {RUN DUM_ON SB SEL SD1 SD2 GOB NO1 GDB}

# column: PMOS left right, NMOS left right, gate
set logicColumns {
    {SB   VDD   SB    NA1   EN}
    {SB   VDD   NA1   VSS   RUN}
    {VDD  SEL   VSS   SEL   SB}
    {VDD  SD1   VSS   SD1   SEL}
    {VDD  SD2   VSS   SD2   SD1}
    {VDD  PO1   GOB   NO1   SEL}
    {PO1  GOB   NO1   GOB   SD2}
    {VDD  GOB   NO1   VSS   DUM_ON}
    {VDD  GOUT  VSS   GOUT  GOB}
    {VDD  PD1   VSS   GDB   SB}
    {PD1  GDB   VSS   GDB   SD1}
    {VDD  GDUM  VSS   GDUM  GDB}
}
# nets joined by metal1 between neighbouring pads, without a track
set linked {NA1 PO1 PD1}

proc trackY {net} {
    global logicTracks logicY
    set i [lsearch $logicTracks $net]
    if {$i < 0} { error "no track for $net" }
    return [expr {$logicY + 2.5 + 0.6 * $i}]
}

set top [expr {$logicY + 19.5}]

# drive tracks, bottom up; GDUM0 takes a lower track than GDUM1 because their
# straps share a column
set driveOrder {{0 GDUM} {0 GOUT} {1 GOUT} {1 GDUM} {2 GOUT} {2 GDUM} {3 GOUT} {3 GDUM}}
set i 0
foreach entry $driveOrder {
    set driveTrack([join $entry ,]) [expr {$driveY0 + 0.6 * $i}]
    incr i
}
set driveNets {}
for {set k 0} {$k < 4} {incr k} {
    set sx [expr {$logicX0 + $k * $slicePitch}]
    array unset reach
    for {set j 0} {$j < 12} {incr j} {
        lassign [lindex $logicColumns $j] pl pr nl nr gate
        set x [expr {$sx + 0.9 + $colPitch * $j}]
        set p [place [expr {$j in {3 4} ? "pdel" : "plog"}] 0 $x [expr {$logicY + $yP}]]
        set n [place nlog 0 $x [expr {$logicY + $yN}]]

        # source and drain are interchangeable, so the pads are named by side
        foreach {dev t} [list p $p n $n] {
            set lx [expr {min([px $t D], [px $t S])}]
            set rx [expr {max([px $t D], [px $t S])}]
            set pad($dev,L) [list $lx [py $t D]]
            set pad($dev,R) [list $rx [py $t D]]
            set pad($dev,G) [dict get $t G]
        }
        set net(p,L) $pl; set net(p,R) $pr; set net(n,L) $nl; set net(n,R) $nr
        set net(p,G) $gate; set net(n,G) $gate

        foreach side {L G R} {
            set sxoff [dict get {L -0.42 G 0 R 0.42} $side]
            set xs [expr {$x + $sxoff}]
            set ends {}
            foreach dev {p n} {
                lassign $pad($dev,$side) xp yp
                set name $net($dev,$side)
                if {$name eq "VDD"} {
                    rect metal1 [expr {$xp - 0.15}] [expr {$logicY}] [expr {$xp + 0.15}] $yp
                } elseif {$name eq "VSS"} {
                    rect metal1 [expr {$xp - 0.15}] $yp [expr {$xp + 0.15}] [expr {$logicY + $yVss}]
                } elseif {[lsearch $linked $name] >= 0 && $side ne "G"} {
                    set reach($name,$dev) [lappend reach($name,$dev) $xp $yp]
                } else {
                    rect metal1 [expr {min($xp, $xs) - 0.105}] [expr {$yp - 0.105}] [expr {max($xp, $xs) + 0.105}] [expr {$yp + 0.105}]
                    if {$side eq "G"} {
                        rect metal1 [expr {$xs - 0.18}] [expr {$yp - 0.15}] [expr {$xs + 0.18}] [expr {$yp + 0.15}]
                        via via1 $xs $yp 1 0.15
                    } else {
                        via via1 $xs $yp
                    }
                    lappend ends [list $name $yp]
                }
            }
            if {[llength $ends] == 0} continue
            set names [lsort -unique [lmap e $ends {lindex $e 0}]]
            foreach name $names {
                set ys [lmap e $ends {if {[lindex $e 0] eq $name} {lindex $e 1} else continue}]
                set y1 [tcl::mathfunc::min {*}$ys]
                set y2 [tcl::mathfunc::max {*}$ys]
                if {[lsearch $logicTracks $name] >= 0} {
                    set yt [trackY $name]
                    set y1 [expr {min($y1, $yt)}]
                    set y2 [expr {max($y2, $yt)}]
                    via via1 $xs $yt 0
                    lappend trackX($k,$name) $xs
                }
                switch -- $name {
                    EN   { set y2 $top; set enX($k) $xs }
                    SD2  { if {$j == 4}  { set y2 [expr {$logicY + $capBase + 4.4}]; set cap2X($k) $xs } }
                    SD1  { if {$j == 10} { set y2 [expr {$logicY + $capBase + 6.4}]; set cap1X($k) $xs } }
                    GOUT - GDUM { set y1 $driveTrack($k,$name); set drive($k,$name) $xs }
                }
                vwire metal2 $xs $y1 $y2
            }
        }
    }

    # neighbour links at pad level
    foreach name $linked {
        foreach dev {p n} {
            if {![info exists reach($name,$dev)]} continue
            set xs [lsort -real [lmap {a b} $reach($name,$dev) {set a}]]
            set y [lindex $reach($name,$dev) 1]
            rect metal1 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.105}] [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.105}]
        }
    }

    # local tracks
    foreach name $logicTracks {
        if {$name in {RUN DUM_ON}} continue
        set xs [lsort -real $trackX($k,$name)]
        hwire metal1 [trackY $name] [lindex $xs 0] [lindex $xs end]
    }

    # delay capacitors, gate contact on top, drains and sources to the VSS rail
    foreach {kind xc h} [list cap2 $cap2X($k) 2.275 cap1 $cap1X($k) 3.275] {
        set t [place $kind 0 $xc [expr {$logicY + $capBase + $h}]]
        foreach pin {D S} {
            set xp [px $t $pin]
            rect metal1 [expr {$xp - 0.15}] [expr {$logicY + $yVss}] [expr {$xp + 0.15}] [expr {[py $t $pin] - 1.0}]
        }
    }
}

# shared rails, the global tracks and the wells
set railX0 [expr {$logicX0 + 0.2}]
set railX1 [expr {$logicX1 - 0.2}]
tie n $railX0 [expr {$logicY - 0.3}] $railX1 [expr {$logicY + 0.3}]
rect nwell [expr {$railX0 - 0.4}] [expr {$logicY - 0.8}] [expr {$railX1 + 0.4}] [expr {$logicY + 2.1}]
tie p [expr {$ringX0 + 0.6}] [expr {$logicY + $yVss - 0.3}] [expr {$ringX1 - 0.6}] [expr {$logicY + $yVss + 0.3}]
foreach name {RUN DUM_ON} {
    set xs {}
    for {set k 0} {$k < 4} {incr k} { lappend xs {*}$trackX($k,$name) }
    hwire metal1 [trackY $name] [expr {$logicX0 + 0.3}] [tcl::mathfunc::max {*}$xs]
}

# ---- drive tracks ------------------------------------------------------------
# Each slice's two drive lines come down to their metal1 track and across to
# their switch gates.

foreach entry $driveOrder {
    lassign $entry k name
    set y $driveTrack($k,$name)
    set sw [expr {$name eq "GOUT" ? $switch($k,out) : $switch($k,dum)}]
    set xg [px $sw G]
    set yg [py $sw G]
    rect metal1 [expr {$xg - 0.18}] [expr {$yg - 0.15}] [expr {$xg + 0.18}] [expr {$yg + 0.15}]
    via via1 $xg $yg 1 0.15
    vwire metal2 $xg $yg $y
    via via1 $xg $y 0
    set xs $drive($k,$name)
    via via1 $xs $y 0
    hwire metal1 $y $xs $xg
}

# the input replica's gate up to the VDD rail
set xg [px $switch(IN,out) G]
set yg [py $switch(IN,out) G]
rect metal1 [expr {$xg - 0.18}] [expr {$yg - 0.15}] [expr {$xg + 0.18}] [expr {$yg + 0.15}]
via via1 $xg $yg 1 0.15
vwire metal2 $xg $yg $logicY
via via1 $xg $logicY 0

# ND and the outputs rise on metal3 over the logic to the top edge
foreach leg $devicesInOrder {
    vwire metal3 $outX($leg) [py $switch($leg,out) D] $top
}

# ---- substrate ring and ports ------------------------------------------------

set ringY0 [expr {$rowB - 6.9}]
set ringY1 [expr {$top - 1.2}]
tie p $ringX0 $ringY0 [expr {$ringX0 + 0.6}] $ringY1
tie p [expr {$ringX1 - 0.6}] $ringY0 $ringX1 $ringY1
tie p $ringX0 $ringY0 $ringX1 [expr {$ringY0 + 0.6}]
tie p $ringX0 [expr {$ringY1 - 0.6}] $ringX1 $ringY1
rect metal1 [expr {$ringX0 + 0.1}] [expr {$ringY0 + 0.1}] [expr {$ringX0 + 0.5}] [expr {$ringY1 - 0.1}]
rect metal1 [expr {$ringX1 - 0.5}] [expr {$ringY0 + 0.1}] [expr {$ringX1 - 0.1}] [expr {$ringY1 - 0.1}]
rect metal1 [expr {$ringX0 + 0.1}] [expr {$ringY0 + 0.1}] [expr {$ringX1 - 0.1}] [expr {$ringY0 + 0.5}]
rect metal1 [expr {$ringX0 + 0.1}] [expr {$ringY1 - 0.5}] [expr {$ringX1 - 0.1}] [expr {$ringY1 - 0.1}]
# the array's source bus reaches the ring on both sides
rect metal1 [expr {$ringX0 + 0.1}] [expr {$rowB + 5.14}] $xl [expr {$rowA - 5.14}]
rect metal1 $xr [expr {$rowB + 5.14}] [expr {$ringX1 - 0.1}] [expr {$rowA - 5.14}]

# NG and NC leave on metal3 at the left edge
set ngY $rowA
hwire metal3 $ngY $ringX0 $xng
via via2 $ncX $ncY 0
hwire metal3 $ncY $ringX0 $ncX

proc pin {name layer x y} {
    box $x $y $x $y
    label $name c $layer
    port make
}
pin VDD    metal1 [expr {$railX0 + 0.5}] $logicY
pin VSS    metal1 [expr {$ringX0 + 0.3}] [expr {($ringY0 + $ringY1) / 2}]
pin NG     metal3 [expr {$ringX0 + 0.2}] $ngY
pin NC     metal3 [expr {$ringX0 + 0.2}] $ncY
pin ND     metal3 $outX(IN) [expr {$top - 0.2}]
for {set k 0} {$k < 4} {incr k} {
    pin EN$k metal2 $enX($k) [expr {$top - 0.2}]
}
pin RUN    metal1 [expr {$logicX0 + 0.5}] [trackY RUN]
pin DUM_ON metal1 [expr {$logicX0 + 0.5}] [trackY DUM_ON]
for {set cell 0} {$cell < 4} {incr cell} {
    pin IOUT$cell metal3 $outX($cell) [expr {$top - 0.2}]
}
pin DUM    metal3 $dumPortX [expr {$dumY + 0.6}]

# ---- write -------------------------------------------------------------------

select top cell
save ab_core
gds write ab_core.gds
quit -noprompt
