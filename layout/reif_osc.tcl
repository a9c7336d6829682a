# ----------------------------------------------------------------------------
# reif_osc.tcl   drawn quadrature ring, enables, bank and start hold
# ----------------------------------------------------------------------------
# Run from the project root by make layout; writes build/layout/reif_osc.gds.

# The ring is four identical slices side by side, slice X holding the forward
# inverter that drives X, the latch inverter that drives X and the bank of X.
# The four nets run as a met2 bus of equal tracks across all slices, each net
# track between two vss shields, and every net has the same taps: two driver
# outputs and the bank in its own slice, one forward gate, one latch gate and
# one start-hold nfet at the left edge.
# The pitches below come from the kit's generators (0.48 um nfet and 0.64 um
# pfet finger pitch) and the MIM rule capm.11 (1.34 um from a capacitor to
# other met3), which sets the 4.8 x 3.34 um bank pitch and so the slice width.

random seed 130
snap internal
drc off
load reif_osc -silent
box values 0 0 0 0

# ============================================================================
# drawing helpers, all in um
# ============================================================================
proc grid {v} {return [expr {round($v * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1,$x2)}]]um [grid [expr {min($y1,$y2)}]]um \
        [grid [expr {max($x1,$x2)}]]um [grid [expr {max($y1,$y2)}]]um
    paint $layer
}

# vertical and horizontal wires of width w
proc vwire {layer x y1 y2 w} {rect $layer [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2}
proc hwire {layer y x1 x2 w} {rect $layer $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}]}

# via1 on a vertical met1 (column) or on a horizontal met1 (gate bar)
proc via1v {x y} {
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    rect m1   [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect m2   [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
}
proc via1h {x y} {
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    rect m1   [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    rect m2   [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
}
proc via2 {x y} {
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    rect m2   [expr {$x-0.19}] [expr {$y-0.14}] [expr {$x+0.19}] [expr {$y+0.14}]
    rect m3   [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
}
proc via3 {x y} {
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect m3   [expr {$x-0.21}] [expr {$y-0.16}] [expr {$x+0.21}] [expr {$y+0.16}]
    rect m4   [expr {$x-0.2}]  [expr {$y-0.2}]  [expr {$x+0.2}]  [expr {$y+0.2}]
}

# ============================================================================
# kit devices
# ============================================================================
# Each device keeps its centre, finger width, pitch and gate pad offset, so
# that columns and pads can be found: column k sits at x + (k - nf/2) pitch.
# Pitch and offsets are those the generator draws for l = 0.15 nfets and
# l = 0.35 pfets, the only lengths used here.
# The generator puts a new cell's corner at the box; place it again by its
# own origin, which is the device centre.
proc place {type name params x y} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$params
    set def [instance list celldef $name]
    select cell $name
    delete
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $def child 0 0
    identify $name
    return $def
}

proc mos {name type w l nf x y {extra {}}} {
    global dev
    set params [dict merge [sky130::${type}_defaults] \
        [list w $w l $l nf $nf guard 0] $extra]
    place $type $name $params $x $y
    if {[string match *pfet* $type]} {
        set dev($name) [list $x $y $w 0.64 $nf 0.32 0.155]
    } else {
        set dev($name) [list $x $y $w 0.48 $nf 0.275 0.145]
    }
}
proc col {name k} {
    lassign $::dev($name) x y w pitch nf
    return [expr {$x + ($k - $nf/2.0) * $pitch}]
}
proc finger {name i} {return [expr {([col $name $i] + [col $name [expr {$i+1}]]) / 2.0}]}
proc pady {name side} {
    lassign $::dev($name) x y w pitch nf offset
    return [expr {$y + $side * ($w/2.0 + $offset)}]
}

# source or drain strap on met2 across the given columns, out to x1..x2
proc strap {name y cols {x1 {}} {x2 {}}} {
    set xs {}
    foreach k $cols {
        via1v [col $name $k] $y
        lappend xs [col $name $k]
    }
    if {$x1 ne {}} {lappend xs $x1}
    if {$x2 ne {}} {lappend xs $x2}
    hwire m2 $y [expr {[tcl::mathfunc::min {*}$xs]-0.16}] \
        [expr {[tcl::mathfunc::max {*}$xs]+0.16}] 0.26
}

# met1 bar over the gate pads of fingers f1..f2 on one side (+1 top, -1
# bottom), stretched to x1..x2 where a gate line lands
proc gatebar {name side f1 f2 {x1 {}} {x2 {}}} {
    lassign $::dev($name) x y w pitch nf offset half
    set xs [list [expr {[finger $name $f1]-$half}] [expr {[finger $name $f2]+$half}]]
    if {$x1 ne {}} {lappend xs [expr {$x1-0.16}]}
    if {$x2 ne {}} {lappend xs [expr {$x2+0.16}]}
    hwire m1 [pady $name $side] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.23
}

# The nfet generator contacts alternate fingers at alternate ends, so a poly
# bar joins every finger at that end to the contacted ones.
proc polybar {name side f1 f2} {
    hwire poly [pady $name $side] [expr {[finger $name $f1]-0.075}] \
        [expr {[finger $name $f2]+0.075}] 0.33
}

# an unused gate pad is too small alone (met1.6)
proc padfill {name side fingers} {
    foreach i $fingers {
        set x [finger $name $i]
        hwire m1 [pady $name $side] [expr {$x - 0.2}] [expr {$x + 0.2}] 0.23
    }
}

# gate stub from a pad down or up to a control line
proc stub {x y1 y2} {
    vwire m1 $x $y1 $y2 0.26
    via1v $x $y2
}

# taps: n+ in the well to vreg, p+ in the substrate to vss
proc tap {kind y x1 x2} {
    if {$kind eq "n"} {set diff nsubdiff; set cont nsubdiffcont} \
    else {set diff psubdiff; set cont psubdiffcont}
    rect $diff [expr {$x1-0.12}] [expr {$y-0.205}] [expr {$x2+0.12}] [expr {$y+0.205}]
    rect $cont $x1 [expr {$y-0.085}] $x2 [expr {$y+0.085}]
    rect li    [expr {$x1-0.08}] [expr {$y-0.165}] [expr {$x2+0.08}] [expr {$y+0.165}]
    rect mcon  $x1 [expr {$y-0.085}] $x2 [expr {$y+0.085}]
    hwire m1 $y [expr {$x1-0.1}] [expr {$x2+0.1}] 0.5
}

# ============================================================================
# floorplan, um
# ============================================================================
# slices and inverter groups
set width    19.2
set fwdx     4.0
set latchx   15.2

# bus tracks, each net between two vss shields; the wide pitch keeps the
# nets' coupling to the shields low
set pitch    1.0
array set track [list a [expr {3 * $pitch}] b $pitch c [expr {-$pitch}] d [expr {-3 * $pitch}]]
set top      [expr {4 * $pitch}]
set shields  [list $top [expr {2 * $pitch}] 0.0 [expr {-2 * $pitch}] [expr {-$top}]]

# rows above the bus: pfet inputs, forward and latch enables, well taps
set yPin     [expr {$top + 4.1}]
set yPfwd    [expr {$top + 20.9}]
set yPlatch  [expr {$top + 43.0}]
set yVrail   [expr {$top + 31.7}]
set yNtap    [list [expr {$top + 8.1}] $yVrail [expr {$top + 56.4}]]
array set lowP [list en1b [expr {$top + 8.8}] en0b [expr {$top + 9.4}] vss [expr {$top + 10.0}]]
array set topP [list vss [expr {$top + 54.5}] en0b [expr {$top + 55.1}] en1b [expr {$top + 55.7}]]

# rows below the bus: nfet inputs, enables and switches, control lines
set yNin     [expr {-$top - 4.1}]
set yNen     [expr {-$top - 18.6}]
set yVssN    [expr {$yNen + 0.25}]
set yPtap    [list [expr {-$top - 8.3}] [expr {-$top - 33.6}]]
foreach net {vreg en0 en1 band0 band1 band2 band3 band4} {
    set lineN($net) [expr {-$top - 28.6 - 0.6 * [llength [array names lineN]]}]
}

# bank: MIM units on a 4.8 x 3.34 um pitch, top dummy row centre
set mimx     4.8
set mimy     3.34
set yDummy   [expr {-$top - 37.4}]

# spines and cell edge
set xVss    -10.5
set xVreg   -12.0
set xEnd     77.0

# enable level lines on met3
array set xLine {coarse0 -8.55 en0b -7.25 en0 -5.15 coarse1 -4.35 en1b -3.05 en1 -0.95}

# start hold column, left of the spines
set xLoad    -13.5
set yLoad     5.8
set yLoadTap  8.0
set yHold    10.05
set xRes    -21.4
set yRes     28.0
set xMim    -17.4
set yMim     16.0

# ============================================================================
# one inverter: input pair and its enables
# ============================================================================
# kind f (forward) or l (latch); in and out are ring nets
proc inverter {s kind in out} {
    global width fwdx latchx yPin yPfwd yPlatch yNin yNen yVrail lowP topP lineN track
    set x0 [expr {$s * $width}]
    if {$kind eq "f"} {
        set xc [expr {$x0 + $fwdx}]; set wi 6.0
        set levels {-2.25 -0.75 0.75 2.25}
        set ypen $yPfwd; set wpen 20.0; set nfpen 24; set sidepen -1
        set pengroups {vss 0 11 en0b 12 17 en1b 18 23}
        set pendrains {{1 3 5 7 9 11} {13 15 17} {19 21 23}}
        set penlevels {-9.3 -8.5 -7.7}
        set wnen 18.0; set nenlevels {8.0 7.2 6.4}
    } else {
        set xc [expr {$x0 + $latchx}]; set wi 4.2
        set levels {-1.5 -0.5 0.5 1.5}
        set ypen $yPlatch; set wpen 21.0; set nfpen 16; set sidepen 1
        set pengroups {vss 0 7 en0b 8 11 en1b 12 15}
        set pendrains {{1 3 5 7} {9 11} {13 15}}
        set penlevels {-9.6 -8.8 -8.0}
        set wnen 12.6; set nenlevels {5.8 5.0 4.2}
    }

    # enables take fingers of 18 to 21 um, inputs 6 and 4.2 um

    # gate, internal nodes 01 2 3, output
    set xg  [expr {$xc - 1.6}]
    set xi  [list [expr {$xc - 0.8}] $xc [expr {$xc + 0.8}]]
    set xo  [expr {$xc + 1.6}]

    # input pair
    set p pin${kind}_$out
    set n nin${kind}_$out
    mos $p sky130_fd_pr__pfet_01v8_lvt $wi 0.35 8 $xc $yPin
    mos $n sky130_fd_pr__nfet_01v8_lvt $wi 0.15 4 $xc $yNin

    # pfet input columns: S2 D S01 D S01 D S3 D S2
    lassign $levels lo l1 l2 hi
    strap $p [expr {$yPin + $lo}] {1 3 5 7} $xo
    strap $p [expr {$yPin + $l1}] {2 4} [lindex $xi 0]
    strap $p [expr {$yPin + $l2}] {0 8} [lindex $xi 1]
    strap $p [expr {$yPin + $hi}] {6} [lindex $xi 2]

    # nfet input columns: S2 D S01 D S3
    strap $n [expr {$yNin - $lo}] {1 3} $xo $xo
    strap $n [expr {$yNin - $l1}] {2} [lindex $xi 0]
    strap $n [expr {$yNin - $l2}] {0} [lindex $xi 1]
    strap $n [expr {$yNin - $hi}] {4} [lindex $xi 2]

    # gate bars, both ends
    gatebar $p  1 0 7 $xg
    gatebar $p -1 0 7 $xg
    gatebar $n  1 1 3 $xg
    gatebar $n -1 0 2 $xg
    polybar $n  1 0 3
    polybar $n -1 0 3

    # gate line, met3 across the bus
    set ytop [pady $p 1]
    set ybot [pady $n -1]
    vwire m3 $xg $ybot $ytop 0.3
    foreach y [list $ytop [pady $p -1] [pady $n 1] $ybot] {
        via1h $xg $y
        via2  $xg $y
    }
    via2 $xg $track($in)

    # output line, met3 across the bus
    set yp [expr {$yPin + $lo}]
    set yn [expr {$yNin - $lo}]
    vwire m3 $xo $yn $yp 0.3
    via2 $xo $yp
    via2 $xo $yn
    via2 $xo $track($out)

    # pfet enables, sources up or down to the vreg tap rail
    set pe pen${kind}_$out
    if {$sidepen < 0} {set extra {topc 0}} else {set extra {botc 0}}
    mos $pe sky130_fd_pr__pfet_01v8_lvt $wpen 0.35 $nfpen [expr {$x0 + $width/2}] $ypen $extra
    set yedge [expr {$ypen - $sidepen * $wpen/2}]
    for {set k 0} {$k <= $nfpen} {incr k 2} {
        vwire m1 [col $pe $k] $yedge $yVrail 0.23
    }
    foreach {net f1 f2} $pengroups {
        gatebar $pe $sidepen $f1 $f2
        set yline [expr {$sidepen < 0 ? $lowP($net) : $topP($net)}]
        stub [finger $pe [expr {($f1 + $f2 + 1) / 2}]] [pady $pe $sidepen] $yline
    }

    # nfet enables, sources on the vss line through the row centre
    set ne nen${kind}_$out
    mos $ne sky130_fd_pr__nfet_01v8_lvt $wnen 0.15 8 $xc $yNen
    foreach k {0 2 4 6 8} {via1v [col $ne $k] [expr {$yNen + 0.25}]}
    padfill $ne 1 {1 3 5 7}
    foreach {net f1 f2} {vreg 0 3 en0 4 5 en1 6 7} {
        polybar $ne -1 $f1 $f2
        gatebar $ne -1 $f1 [expr {$f2 - 1}]
        stub [finger $ne $f1] [pady $ne -1] $lineN($net)
    }

    # internal nodes: input sources to enable drains
    foreach x $xi l [list $l1 $l2 $hi] ype $penlevels yne $nenlevels \
            dp $pendrains dn {{1 3} {5} {7}} {
        set ype [expr {$ypen + $ype}]
        set yne [expr {$yNen + $yne}]
        strap $pe $ype $dp $x $x
        vwire m3 $x [expr {$yPin + $l}] $ype 0.3
        via2 $x [expr {$yPin + $l}]
        via2 $x $ype
        strap $ne $yne $dn $x $x
        vwire m3 $x $yne [expr {$yNin - $l}] 0.3
        via2 $x [expr {$yNin - $l}]
        via2 $x $yne
    }
}

# ============================================================================
# bank of one net: switches and their routes into the MIM array
# ============================================================================
# Bit k sits in array column 4s + c at rows r1..r2; the switch drain line
# drops on met3, then runs on met2 under the array to the plate. The three
# small bits share the column nearest their switches, because a long route
# loads a small bit most.
array set bitplace {4 {0 0 7} 3 {3 0 7} 2 {2 0 3} 1 {2 4 5} 0 {2 6 6}}
array set bitdrop  {4 {-0.6 8.0} 3 {-0.6 17.6} 2 {-2.1 12.45} 1 {-1.6 12.9} 0 {-1.1 13.35}}

proc unity {r} {return [expr {$::yDummy - $::mimy * ($r + 1)}]}
proc unitx {c} {return [expr {$c * $::mimx + $::mimx / 2}]}

proc bank {s net} {
    global width yNen yVssN lineN bitplace bitdrop track
    set x0 [expr {$s * $width}]

    foreach k {0 1 2 3 4} {
        set w [expr {1 << $k}]
        set sw sw${k}_$net
        mos $sw sky130_fd_pr__nfet_01v8 $w 0.15 1 [expr {$x0 + 7.0 + 1.2 * (4 - $k)}] $yNen
        via1v [col $sw 0] $yVssN
        padfill $sw 1 0
        stub [finger $sw 0] [pady $sw -1] $lineN(band$k)

        # drain line down to its jog, then to the first unit of the bit
        set xd [col $sw 1]
        lassign $bitdrop($k) yj xt
        set yj [expr {$lineN(band4) + $yj}]
        set xt [expr {$x0 + $xt}]
        lassign $bitplace($k) c r1 r2
        set yu [unity $r1]
        via1v $xd [expr {$yNen - 0.25}]
        via2  $xd [expr {$yNen - 0.25}]
        vwire m3 $xd $yj [expr {$yNen - 0.25}] 0.3
        via2 $xd $yj
        hwire m2 $yj $xd $xt 0.2
        vwire m2 $xt $yu $yj 0.2
        via2 $xt $yu
    }

    # top plates: a met4 strap down each column, a bar above row 0 and one
    # line up to the bus between the dummies of columns 1 and 2
    set ybar [expr {$::yDummy - $::mimy / 2}]
    foreach c {0 1 2 3} last {7 7 6 7} {
        set xs [expr {[unitx [expr {4 * $s + $c}]] - 0.73}]
        vwire m4 $xs [unity $last] $ybar 0.6
    }
    hwire m4 $ybar [expr {[unitx [expr {4 * $s}]] - 1.435}] \
        [expr {[unitx [expr {4 * $s + 3}]] - 0.025}] 0.4
    set xn [expr {$x0 + 9.79}]
    vwire m4 $xn $ybar $track($net) 0.4
    via3 $xn $track($net)
    via2 $xn $track($net)
    rect m3 [expr {$xn - 0.25}] [expr {$track($net) - 0.25}] [expr {$xn + 0.25}] [expr {$track($net) + 0.25}]
}

# ============================================================================
# MIM array with a ring of dummies
# ============================================================================
# plate group of a unit: dummy, or slice and bit
proc plate {c r} {
    if {$c < 0 || $c > 15 || $r < 0 || $r > 7} {return dummy}
    set s [expr {$c / 4}]
    set lc [expr {$c % 4}]
    foreach k {4 3 2 1 0} {
        lassign $::bitplace($k) bc r1 r2
        if {($lc == $bc || ($k == 4 && $lc == 1)) && $r >= $r1 && $r <= $r2} {
            return $s.$k
        }
    }
    return dummy
}

# The generator's 2 um minimum is its own default; capm.1 allows 1 um, so
# the schematic's 1.8 um units are drawn with wmin and lmin lowered.
proc mimarray {} {
    global mimx mimy
    set params [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        {w 1.8 l 1.8 wmin 1.8 lmin 1.8}]
    set unit [place sky130_fd_pr__cap_mim_m3_1 mim_proto $params 0 0]
    select cell mim_proto
    delete

    for {set c -1} {$c <= 16} {incr c} {
        for {set r -1} {$r <= 8} {incr r} {
            set x [unitx $c]
            set y [unity $r]
            box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
            getcell $unit child 0 0
            set p [plate $c $r]

            # dummies: top plate shorted to the bottom plate
            if {$p eq "dummy"} {
                rect m4 [expr {$x - 0.03}] [expr {$y - 0.24}] [expr {$x + 1.34}] [expr {$y + 0.24}]
            }

            # Bottom plates of one group are joined by narrow straps, not
            # filled: the plate's met3 is most of the switch node's load.
            if {$c < 16 && [plate [expr {$c + 1}] $r] eq $p} {
                hwire m3 $y [expr {$x + 1.8}] [expr {$x + $mimx - 1.8}] 0.5
            }
            if {$r < 8 && [plate $c [expr {$r + 1}]] eq $p} {
                vwire m3 [expr {$x + 0.8}] [expr {$y - $mimy + 1.07}] [expr {$y - 1.07}] 0.5
            }
        }
    }
}

# ============================================================================
# enable levels, left of slice 0
# ============================================================================
# Each inverter has a pfet on the input row above the bus and an nfet below
# it; its input and output are met3 lines (x), shared where one inverter
# drives the next.
proc levels {} {
    global yPin yNin xVss xVreg
    global xLine
    set xs   {-7.8 -5.7 -3.6 -1.5}
    set ins  [list $xLine(coarse0) $xLine(en0b) $xLine(coarse1) $xLine(en1b)]
    set outs [list $xLine(en0b) $xLine(en0) $xLine(en1b) $xLine(en1)]
    foreach x $xs in $ins out $outs name {b0 e0 b1 e1} {
        mos xj$name sky130_fd_pr__pfet_01v8_lvt 2 0.35 1 $x $yPin
        mos xi$name sky130_fd_pr__nfet_01v8_lvt 1 0.15 1 $x $yNin
        via1v [col xj$name 0] [expr {$yPin + 0.5}]
        via1v [col xi$name 0] [expr {$yNin + 0.25}]
        padfill xj$name 1 0
        padfill xi$name -1 0
        foreach d [list xj$name xi$name] y [list [expr {$yPin - 0.5}] [expr {$yNin - 0.25}]] {
            via1v [col $d 1] $y
            hwire m2 $y [col $d 1] $out 0.26
            via2 $out $y
        }
        set yp [pady xj$name -1]
        set yn [pady xi$name 1]
        hwire m1 $yp $in [expr {$x + 0.155}] 0.23
        hwire m1 $yn $in [expr {$x + 0.145}] 0.23
        foreach y [list $yp $yn] {
            via1h $in $y
            via2  $in $y
        }
    }

    # lines: inputs between the gates, outputs on to the control lines
    global xLine lowP topP lineN yPin yNin
    vwire m3 $xLine(coarse0) [pady xib0 1] [pady xjb0 -1] 0.3
    vwire m3 $xLine(coarse1) [pady xib1 1] [pady xjb1 -1] 0.3
    vwire m3 $xLine(en0b) [expr {$yNin - 0.25}] $topP(en0b) 0.3
    vwire m3 $xLine(en1b) [expr {$yNin - 0.25}] $topP(en1b) 0.3
    vwire m3 $xLine(en0) $lineN(en0) [expr {$yPin - 0.5}] 0.3
    vwire m3 $xLine(en1) $lineN(en1) [expr {$yPin - 0.5}] 0.3
    foreach x [list $xLine(en0b) $xLine(en0b) $xLine(en1b) $xLine(en1b) $xLine(en0) $xLine(en1)] \
            y [list $::lowP(en0b) $::topP(en0b) $::lowP(en1b) $::topP(en1b) \
                    $::lineN(en0) $::lineN(en1)] {
        via2 $x $y
    }

    # sources
    hwire m2 [expr {$yPin + 0.5}] $xVreg [col xje1 0] 0.26
    hwire m2 [expr {$yNin + 0.25}] $xVss [col xie1 0] 0.26
    via2 $xVreg [expr {$yPin + 0.5}]
    via2 $xVss [expr {$yNin + 0.25}]
}

# ============================================================================
# start hold, left of the spines
# ============================================================================
# The nets' loads sit in one row above the bus, d nearest the spines and a
# furthest. Each track runs on to its drain line, which rises to its load, so
# the 2 um track pitch matches the 2 um load pitch and every net gets the
# same length of wire, part met2 and part met3.
proc hold {} {
    global track xLoad yLoad yLoadTap yHold xRes yRes xMim yMim xVss xVreg yNtap
    set loads {d xhd c xhc b xhb a xha}

    # loads and drain lines
    foreach {net name} $loads k {0 1 2 3} {
        set xd [expr {$xLoad - 2.0 * $k}]
        mos $name sky130_fd_pr__nfet_01v8_lvt 2 0.15 1 [expr {$xd - 0.24}] $yLoad
        hwire m2 $track($net) [expr {$xd - 0.19}] 0.0 0.2
        via2 $xd $track($net)
        vwire m3 $xd $track($net) [expr {$yLoad - 0.5}] 0.3
        via2  $xd [expr {$yLoad - 0.5}]
        via1v $xd [expr {$yLoad - 0.5}]

        # source onto the top shield
        set xs [col $name 0]
        via1v $xs [expr {$yLoad + 0.5}]
        vwire m2 $xs 4.0 [expr {$yLoad + 0.5}] 0.26
        padfill $name -1 0

        # held-off gates onto the tap row
        if {$net ne "a"} {vwire m1 [finger $name 0] [pady $name 1] $yLoadTap 0.26}
    }
    set xShield [expr {[col xha 0] - 0.13}]
    foreach y {4.0 2.0 0.0 -2.0 -4.0} {hwire m2 $y $xShield $xVss 0.2}

    # tap row, joined to the guard ring
    set xGuard [expr {$xRes + 0.74}]
    tap p $yLoadTap [expr {$xGuard + 0.16}] [expr {$xLoad + 0.3}]
    rect li [expr {$xRes + 0.66}] [expr {$yLoadTap - 0.165}] [expr {$xGuard + 0.2}] [expr {$yLoadTap + 0.165}]
    hwire m1 $yLoadTap [expr {$xLoad + 0.3}] $xVss 0.5
    via1v $xVss $yLoadTap
    via2  $xVss $yLoadTap

    # hold inverter over load a
    set xn [expr {$xLoad - 6.24}]
    set xp [expr {$xn + 2.0}]
    mos xih sky130_fd_pr__nfet_01v8_lvt 1 0.15 1 $xn $yHold
    mos xjh sky130_fd_pr__pfet_01v8_lvt 2 0.35 1 $xp $yHold
    padfill xih 1 0
    padfill xjh 1 0
    rect nwell [expr {$xp - 0.645}] [expr {$yHold - 1.5}] [expr {$xp + 1.45}] [expr {[lindex $yNtap 0] + 0.4}]
    tap n [lindex $yNtap 0] [expr {$xp - 0.25}] [expr {$xp + 1.15}]
    hwire m1 [lindex $yNtap 0] [expr {$xp + 1.15}] $xVreg 0.5

    # sources to their taps
    set xs [col xih 0]
    via1v $xs $yHold
    vwire m2 $xs $yLoadTap $yHold 0.26
    via1v $xs $yLoadTap
    set xs [col xjh 1]
    via1v $xs [expr {$yHold + 0.5}]
    vwire m2 $xs [expr {$yHold + 0.5}] [lindex $yNtap 0] 0.26
    via1v $xs [lindex $yNtap 0]

    # hold to the xha gate
    set xd [col xih 1]
    via1v $xd $yHold
    via1v [col xjh 0] $yHold
    hwire m2 $yHold $xd [col xjh 0] 0.26
    set ya [pady xha 1]
    via1h [finger xha 0] $ya
    hwire m2 $ya [finger xha 0] $xd 0.26
    vwire m2 $xd $ya $yHold 0.26

    # holdb to MIM and resistor
    set xg [expr {($xn + $xp) / 2.0}]
    set yn [pady xih -1]
    set yp [pady xjh -1]
    hwire m1 $yn [expr {$xn - 0.145}] [expr {$xg + 0.13}] 0.23
    rect  m1 [expr {$xg - 0.13}] [expr {$yp - 0.115}] [expr {$xg + 0.13}] [expr {$yn + 0.115}]
    hwire m1 $yp [expr {$xg - 0.13}] [expr {$xp + 0.155}] 0.23
    set yg [expr {($yn + $yp) / 2.0}]
    via1v $xg $yg
    via2  $xg $yg
    via3  $xg $yg
    set yLow [expr {$yRes - 31.0}]
    hwire m3 $yg [expr {$xGuard - 0.15}] $xg 0.3
    vwire m3 $xGuard $yLow [expr {$yg + 0.15}] 0.3
    via2 $xGuard $yLow
    hwire m2 $yLow $xRes $xGuard 0.26
    via1v $xRes $yLow
    vwire m4 $xg $yg [expr {$yMim - 3.0}] 0.4

    # resistor along the edge
    # It is drawn straight, because the kit's snake form extracts longer than
    # its l by the bends and would no longer match the schematic's 60 um.
    set params [dict merge [sky130::sky130_fd_pr__res_xhigh_po_0p35_defaults] {l 60}]
    place sky130_fd_pr__res_xhigh_po_0p35 xrh $params $xRes $yRes
    set yTop [lindex $yNtap end]
    vwire m1 $xRes [expr {$yRes + 30.0}] $yTop 0.25
    hwire m1 $yTop [expr {$xRes - 0.125}] $xVreg 0.5

    # MIM, bottom plate to vss
    set params [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 7 l 7}]
    place sky130_fd_pr__cap_mim_m3_1 xch $params $xMim $yMim
    set xb [expr {$xMim + 4.0}]
    via2 $xb $yMim
    hwire m2 $yMim $xb $xVss 0.26
    via2 $xVss $yMim
}

# ============================================================================
# top cell
# ============================================================================
foreach s {0 1 2 3} net {a b c d} fwdin {b c d a} latchin {c d a b} {
    inverter $s f $fwdin $net
    inverter $s l $latchin $net
    bank $s $net
}
levels
hold
mimarray

# well over every pfet row, taps to vreg and vss
rect nwell -9.0 [expr {$top + 0.6}] [expr {$xEnd + 0.6}] [expr {$top + 56.9}]
foreach y $yNtap {
    tap n $y -8.5 $xEnd
    hwire m1 $y $xVreg $xEnd 0.5
    via1v $xVreg $y
    via2  $xVreg $y
}
foreach y $yPtap {
    tap p $y -9.5 $xEnd
    hwire m1 $y $xVss $xEnd 0.5
}

# bus
foreach net {a b c d} {hwire m2 $track($net) 0.0 [expr {4 * $width}] 0.2}
foreach y $shields {
    hwire m2 $y $xVss $xEnd 0.2
    via2 $xVss $y
}

# control lines
foreach {net x} [list vss $xVss en0b $xLine(en0b) en1b $xLine(en1b)] {
    hwire m2 $lowP($net) $x $xEnd 0.26
    hwire m2 $topP($net) $x $xEnd 0.26
}
foreach {net x} [list vreg $xVreg en0 $xLine(en0) en1 $xLine(en1) \
        band0 0.5 band1 0.5 band2 0.5 band3 0.5 band4 0.5] {
    hwire m2 $lineN($net) $x $xEnd 0.26
}
hwire m2 $yVssN $xVss $xEnd 0.26
foreach y [list $lowP(vss) $topP(vss) $yVssN] {via2 $xVss $y}
via2 $xVreg $lineN(vreg)

# spines, taps and dummy ring onto them
vwire m3 $xVss  [expr {$yDummy - 0.5}] [expr {$topP(vss) + 0.2}] 1.0
vwire m3 $xVreg $lineN(vreg) [expr {[lindex $yNtap end] + 0.2}] 1.0
foreach y $yPtap {via1v $xVss $y; via2 $xVss $y}
hwire m3 $yDummy $xVss [expr {[unitx -1] - 1.8}] 1.0

# ============================================================================
# ports, in the order of the schematic
# ============================================================================
proc pin {name layer x y index} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um \
        [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name c $layer
    port make $index
}
pin vreg m3 $xVreg 20.0 1
pin vss  m3 $xVss 20.0 2
foreach net {a b c d} i {3 4 5 6} {pin $net m2 [expr {4 * $width - 0.2}] $track($net) $i}
foreach k {0 1 2 3 4} {pin band$k m2 0.7 $lineN(band$k) [expr {7 + $k}]}
pin coarse0 m3 $xLine(coarse0) 0.0 12
pin coarse1 m3 $xLine(coarse1) 0.0 13

# ============================================================================
# output
# ============================================================================
select top cell
file mkdir build/layout
gds write build/layout/reif_osc.gds
quit -noprompt
