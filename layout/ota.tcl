# device table: name model finger_width l fingers, as drawn in xschem/ota.sch (bn., bp. and cm. rows from boost_n.sch, boost_p.sch and cmfb.sch)
array set size {
    M0   {nfet_01v8      10    0.5  48}
    M1   {nfet_01v8_lvt  10    0.15 12}
    M2   {nfet_01v8_lvt  10    0.15 12}
    M3   {pfet_01v8      10    0.35 18}
    M4   {pfet_01v8      10    0.35 18}
    M5   {pfet_01v8_lvt  12.5  0.4  12}
    M6   {pfet_01v8_lvt  12.5  0.4  12}
    M7   {nfet_01v8_lvt  7.5   0.15 7}
    M8   {nfet_01v8_lvt  7.5   0.15 7}
    M9   {nfet_01v8      12    0.5  4}
    M10  {nfet_01v8      12    0.5  4}
    M12  {nfet_01v8_lvt  10    0.15 3}
    M13  {nfet_01v8_lvt  10    0.15 3}
    M14  {nfet_01v8      10    0.5  6}
    M20  {pfet_01v8      10    0.35 2}
    M21  {pfet_01v8_lvt  12.5  0.35 2}
    MB1  {nfet_01v8_lvt  10    4    4}
    MB2  {nfet_01v8_lvt  10    4    4}
    MB3  {pfet_01v8_lvt  8     8    2}
    MB4  {pfet_01v8_lvt  8     8    2}
    MB5  {nfet_01v8      4     0.5  1}
    MC1  {pfet_01v8_lvt  9     0.4  2}
    MC2  {pfet_01v8_lvt  9     0.4  2}
    MC3  {nfet_01v8_lvt  5     0.15 2}
    MC4  {nfet_01v8_lvt  5     0.15 2}
    bn.M0  {pfet_01v8     6.12 0.35 5}
    bn.M1  {pfet_01v8_lvt 10   0.35 6}
    bn.M2  {pfet_01v8_lvt 10   0.35 6}
    bn.M3  {nfet_01v8     6    0.5  2}
    bn.M4  {nfet_01v8     6    0.5  2}
    bn.M5  {nfet_01v8     3    0.15 1}
    bn.M6  {nfet_01v8     3    0.15 1}
    bn.M7  {pfet_01v8_lvt 5    0.35 2}
    bn.M8  {pfet_01v8_lvt 5    0.35 2}
    bn.M9  {pfet_01v8     6    0.35 1}
    bn.M10 {pfet_01v8     6    0.35 1}
    bn.M11 {nfet_01v8     6    0.5  1}
    bn.M12 {nfet_01v8     6    0.5  1}
    bn.M13 {nfet_01v8     4    0.5  1}
    bn.M14 {nfet_01v8     4    0.5  1}
    bn.M15 {nfet_01v8     4    0.5  1}
    bn.M16 {nfet_01v8     4    0.5  1}
    bp.M0  {nfet_01v8     6.335 0.5 3}
    bp.M1  {nfet_01v8_lvt 6    0.5  3}
    bp.M2  {nfet_01v8_lvt 6    0.5  3}
    bp.M3  {pfet_01v8     6    0.35 3}
    bp.M4  {pfet_01v8     6    0.35 3}
    bp.M5  {pfet_01v8_lvt 5    0.35 2}
    bp.M6  {pfet_01v8_lvt 5    0.35 2}
    bp.M7  {nfet_01v8     3    0.15 1}
    bp.M8  {nfet_01v8     3    0.15 1}
    bp.M9  {nfet_01v8     4    0.5  1}
    bp.M10 {nfet_01v8     4    0.5  1}
    bp.M11 {pfet_01v8     4.5  0.35 2}
    bp.M12 {pfet_01v8     4.5  0.35 2}
    bp.M13 {pfet_01v8_lvt 4    0.35 2}
    bp.M14 {pfet_01v8_lvt 4    0.35 2}
    bp.M15 {pfet_01v8_lvt 4    0.35 2}
    bp.M16 {pfet_01v8_lvt 4    0.35 2}
    cm.n   {nfet_01v8_lvt 0.42 0.15 1}
    cm.p   {pfet_01v8_lvt 0.42 0.35 1}
    C1     {22.21}
    cm.C1  {9.85}
    cm.C3  {6.85}
}

# pitches and rules in um
set trackpitch 0.7
set trackwidth 0.34
set trunkpitch 0.9
set unitgap 0.4
set tapheight 0.8

proc snapgrid {value} {expr {round($value * 200.0) / 200.0}}

proc paintbox {layer xa ya xb yb} {
    set x0 [snapgrid [expr {min($xa, $xb)}]]; set x1 [snapgrid [expr {max($xa, $xb)}]]
    set y0 [snapgrid [expr {min($ya, $yb)}]]; set y1 [snapgrid [expr {max($ya, $yb)}]]
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# vias centred on a point
proc via1at {x y} {
    paintbox via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paintbox metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    paintbox metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc via2at {x y} {
    paintbox via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    paintbox metal2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    paintbox metal3 [expr {$x - 0.19}] [expr {$y - 0.17}] [expr {$x + 0.19}] [expr {$y + 0.17}]
}

proc via3at {x y} {
    paintbox via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    paintbox metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    paintbox metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# unit geometry: diffusion width and the x of stripe k from the diffusion edge
proc halfpitch {l} {expr {$l / 2.0 + 0.145}}
proc unitwidth {l nf} {expr {0.29 + 2.0 * $nf * [halfpitch $l]}}

# units of a row: dev {name model wf l nf gate diffs well}, dummy {model wf l tie well}, wtap {net}, gap {width}
proc dev {name gate diffs {well vdd}} {
    global size
    set key [regsub {_[0-9]+$} $name {}]
    regexp {^cm\.M[0-9]+([np])$} $name -> key
    if {[string length $key] == 1} {set key cm.$key}
    lassign $size($key) model wf l
    return [list dev $name $model $wf $l [expr {[llength $diffs] - 1}] $gate $diffs $well]
}
proc dummy {name tie {well vdd}} {
    global size
    lassign $size($name) model wf l
    return [list dummy $model $wf $l $tie $well]
}

# a device from the table as two-finger units around its middle net, one finger left over when nf is odd;
# devices shorter than 0.26 um are single fingers, because the kit interleaves their gate contacts
proc fingers {name gate outer middle {well vdd}} {
    global size
    lassign $size($name) model wf l nf
    set units {}
    set i 0
    if {$l < 0.26} {
        for {} {$i < $nf} {incr i} {lappend units [dev ${name}_$i $gate [list $outer $middle] $well]}
        return $units
    }
    for {} {$i < $nf / 2} {incr i} {lappend units [dev ${name}_$i $gate [list $outer $middle $outer] $well]}
    if {$nf % 2} {lappend units [dev ${name}_$i $gate [list $middle $outer] $well]}
    return $units
}

# pass 1: x placement of one region of a row, returns the units with their x
proc placeunits {units x} {
    global unitgap
    set placed {}
    foreach unit $units {
        set kind [lindex $unit 0]
        switch $kind {
            gap {
                set x [expr {$x + [lindex $unit 1]}]
                continue
            }
            wtap {
                lappend placed [list wtap $x [lindex $unit 1]]
                set x [expr {$x + 0.6 + $unitgap}]
                continue
            }
            dev {
                lassign $unit kind name model wf l nf gate diffs well
            }
            dummy {
                lassign $unit kind model wf l tie well
                set nf [dummyfingers $l]
            }
        }
        set width [unitwidth $l $nf]
        lappend placed [concat $unit [list [snapgrid $x]]]
        set x [expr {$x + $width + $unitgap}]
    }
    return [list $placed $x]
}

# the kit interleaves gate contacts of short multi-finger devices, so those dummies get one finger.
# Dummies of long devices get one finger as well, because a second finger at L 4 or 8 only adds row width.
proc dummyfingers {l} {expr {$l < 0.26 || $l > 2.0 ? 1 : 2}}

proc stripex {x l k} {expr {$x + 0.145 + 2.0 * $k * [halfpitch $l]}}
proc gatex {x l k} {expr {$x + 0.145 + (2.0 * $k + 1) * [halfpitch $l]}}

# connection points of a placed unit: {sd|g net x}
proc unitpins {unit tapnet} {
    set pins {}
    switch [lindex $unit 0] {
        dev {
            lassign $unit kind name model wf l nf gate diffs well x
            set k 0
            foreach net $diffs {
                if {$net ne $tapnet} {lappend pins [list sd $net [stripex $x $l $k]]}
                incr k
            }
            lappend pins [list g $gate [gatex $x $l 0]]
        }
        dummy {
            lassign $unit kind model wf l tie well x
            if {$tie ne $tapnet} {
                lappend pins [list sd $tie [stripex $x $l 0]] [list sd $tie [stripex $x $l [dummyfingers $l]]]
            }
        }
        wtap {
            lassign $unit kind x net
            lappend pins [list sd $net [expr {$x + 0.3}]]
        }
    }
    return $pins
}

# tracks of a row, track 0 nearest the devices; returns dict net -> track index and the count.
# The fold nodes, outputs and inputs come first, one track apart, so that their stripes stay short and no
# track runs beside them. The other nets are packed left edge first above them.
set nearnets {foldp foldn outp outn inp inn}
proc packtracks {intervals} {
    global nearnets
    set assign [dict create]
    set ends {}
    foreach net $nearnets {
        if {[lsearch -index 0 $intervals $net] < 0} continue
        if {[llength $ends]} {lappend ends 1e9}
        dict set assign $net [llength $ends]
        lappend ends 1e9
    }
    if {[llength $ends]} {lappend ends 1e9}
    set first [llength $ends]
    foreach item [lsort -real -index 1 $intervals] {
        lassign $item net x0 x1
        if {$net in $nearnets} continue
        set placed 0
        for {set t $first} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] + 0.6 < $x0} {
                lset ends $t $x1
                dict set assign $net $t
                set placed 1
                break
            }
        }
        if {!$placed} {
            dict set assign $net [llength $ends]
            lappend ends $x1
        }
    }
    return [list $assign [llength $ends]]
}

# x ranges of the tap strip that stay clear of wells on other nets
proc tapsegments {kind placed} {
    global xmin xmax
    set blocked {}
    if {$kind eq "p"} {
        foreach unit $placed {
            switch [lindex $unit 0] {
                wtap {lappend blocked [lindex $unit 1] [expr {[lindex $unit 1] + 0.6}]}
                dev - dummy {
                    if {[lindex $unit end-1] ne "vdd"} {
                        set x [lindex $unit end]
                        set nf [expr {[lindex $unit 0] eq "dev" ? [lindex $unit 5] : [dummyfingers [lindex $unit 3]]}]
                        lappend blocked $x [expr {$x + [unitwidth [lindex $unit [expr {[lindex $unit 0] eq "dev" ? 4 : 3}]] $nf]}]
                    }
                }
            }
        }
    }
    set segments {}
    set start $xmin
    foreach {a b} [lsort -real -stride 2 $blocked] {
        if {$a - 2.3 > $start + 1.0} {lappend segments $start [expr {$a - 2.3}]}
        set start [expr {max($start, $b + 2.3)}]
    }
    if {$xmax > $start + 1.0} {lappend segments $start $xmax}
    return $segments
}

proc tapstrip {kind x0 x1 y segments} {
    global tapheight
    paintbox metal1 $x0 $y [expr {$x1}] [expr {$y + $tapheight}]
    if {$kind eq "p"} {set diff nsd; set cont nsc} else {set diff psd; set cont psc}
    set yc [expr {$y + $tapheight / 2.0}]
    foreach {s0 s1} $segments {
        paintbox $diff $s0 [expr {$yc - 0.25}] $s1 [expr {$yc + 0.25}]
        paintbox $cont [expr {$s0 + 0.15}] [expr {$yc - 0.085}] [expr {$s1 - 0.15}] [expr {$yc + 0.085}]
        paintbox locali [expr {$s0 + 0.1}] [expr {$yc - 0.17}] [expr {$s1 - 0.1}] [expr {$yc + 0.17}]
        paintbox mcon [expr {$s0 + 0.15}] [expr {$yc - 0.085}] [expr {$s1 - 0.15}] [expr {$yc + 0.085}]
        if {$kind eq "p"} {
            paintbox nwell [expr {$s0 - 0.3}] [expr {$yc - 0.55}] [expr {$s1 + 0.3}] [expr {$yc + 0.55}]
        }
    }
}

# pass 2: one row drawn from ybase up, given the track of each net; returns its top and the track heights.
# A flipped row (nfet only) has its gate tracks below the fingers and its source and drain tracks above.
proc drawrow {kind tapnet ybase placed sdassign ntrack gassign ngate {flip 0}} {
    global trackpitch tapheight xmin xmax
    set padoff [expr {$kind eq "n" ? 0.275 : 0.32}]
    set wmax 0
    foreach unit $placed {
        if {[lindex $unit 0] in {dev dummy}} {set wmax [expr {max($wmax, [lindex $unit 3])}]}
    }
    set sdtracks [dict create]
    set gtracks [dict create]
    if {$flip} {
        set ygate0 [snapgrid [expr {$ybase + $tapheight + 0.55 + ($ngate - 1) * $trackpitch}]]
        set ydiff [snapgrid [expr {$ygate0 + 0.55 + 0.115 + $padoff}]]
        set ytrack0 [snapgrid [expr {$ydiff + $wmax + 0.9}]]
        set top [expr {$ytrack0 + ($ntrack - 1) * $trackpitch + 0.55}]
        dict for {net t} $sdassign {dict set sdtracks $net [snapgrid [expr {$ytrack0 + $t * $trackpitch}]]}
        dict for {net t} $gassign {dict set gtracks $net [snapgrid [expr {$ygate0 - $t * $trackpitch}]]}
    } else {
        set ytrack0 [expr {$ybase + $tapheight + 0.55}]
        set ydiff [snapgrid [expr {$ytrack0 + $ntrack * $trackpitch + 0.2}]]
        set ygate0 [snapgrid [expr {$ydiff + $wmax + $padoff + 0.115 + 0.55}]]
        set top [expr {$ygate0 + $ngate * $trackpitch + 0.2}]
        dict for {net t} $sdassign {dict set sdtracks $net [snapgrid [expr {$ytrack0 + ($ntrack - 1 - $t) * $trackpitch}]]}
        dict for {net t} $gassign {dict set gtracks $net [snapgrid [expr {$ygate0 + $t * $trackpitch}]]}
    }

    # tap strips below and above the row, broken under wells of other nets
    set clean [tapsegments $kind $placed]
    tapstrip $kind $xmin $xmax $ybase $clean
    tapstrip $kind $xmin $xmax $top $clean
    if {$kind eq "p"} {
        foreach {a b} $clean {
            paintbox nwell [expr {$a - 0.3}] [expr {$ybase - 0.8}] [expr {$b + 0.3}] [expr {$top + $tapheight + 0.2}]
        }
    }

    foreach unit $placed {
        switch [lindex $unit 0] {
            dev {
                lassign $unit kind0 name model wf l nf gate diffs well x
            }
            dummy {
                lassign $unit kind0 model wf l tie well x
                set nf [dummyfingers $l]
                set gate $tie
                set diffs [lrepeat [expr {$nf + 1}] $tie]
                set name ""
            }
            wtap {
                lassign $unit kind0 x net
                paintbox nsd $x $ydiff [expr {$x + 0.6}] [expr {$ydiff + 2.0}]
                paintbox nsc [expr {$x + 0.215}] [expr {$ydiff + 0.2}] [expr {$x + 0.385}] [expr {$ydiff + 1.8}]
                paintbox locali [expr {$x + 0.215}] [expr {$ydiff + 0.1}] [expr {$x + 0.385}] [expr {$ydiff + 1.9}]
                paintbox mcon [expr {$x + 0.215}] [expr {$ydiff + 0.2}] [expr {$x + 0.385}] [expr {$ydiff + 1.8}]
                set yt [dict get $sdtracks $net]
                paintbox metal1 [expr {$x + 0.185}] [expr {$yt - 0.16}] [expr {$x + 0.415}] [expr {$ydiff + 1.85}]
                via1at [expr {$x + 0.3}] $yt
                paintbox nwell [expr {$x - 0.5}] [expr {$ydiff - 0.4}] [expr {$x + 1.1}] [expr {$ydiff + 2.4}]
                continue
            }
        }
        # the generator puts the cell's corner at the box, 0.18 um left of a pfet's diffusion and
        # 0.31 um below it (its well), 0.13 um below an nfet's diffusion (the poly end)
        set width [unitwidth $l $nf]
        if {$flip} {
            # with the gate contact below, the corner is 0.44 um below the diffusion
            box ${x}um [snapgrid [expr {$ydiff - 0.44}]]um ${x}um [snapgrid [expr {$ydiff - 0.44}]]um
        } elseif {$kind eq "p"} {
            box [snapgrid [expr {$x - 0.18}]]um [snapgrid [expr {$ydiff - 0.31}]]um [snapgrid [expr {$x - 0.18}]]um [snapgrid [expr {$ydiff - 0.31}]]um
        } else {
            box ${x}um [snapgrid [expr {$ydiff - 0.13}]]um ${x}um [snapgrid [expr {$ydiff - 0.13}]]um
        }
        if {$name eq ""} {
            global dummycount
            incr dummycount
            set name dummy$dummycount
        }
        magic::gencell sky130::sky130_fd_pr__$model $name w $wf l $l nf $nf m 1 guard 0 topc [expr {!$flip}] botc $flip
        set ypad [expr {$flip ? $ydiff - $padoff : $ydiff + $wf + $padoff}]
        set yinner [expr {$flip ? $ydiff + $wf - 0.2 : $ydiff + 0.2}]

        # source and drain stripes down to their tracks or the tap strip
        set k 0
        foreach net $diffs {
            set xs [stripex $x $l $k]
            if {$net eq $tapnet} {
                set ytap [expr {$flip ? $top + 0.6 : $ybase + 0.2}]
                paintbox metal1 [expr {$xs - 0.115}] $ytap [expr {$xs + 0.115}] $yinner
            } else {
                set yt [dict get $sdtracks $net]
                paintbox metal1 [expr {$xs - 0.115}] [expr {$flip ? $yt + 0.16 : $yt - 0.16}] [expr {$xs + 0.115}] $yinner
                via1at $xs $yt
            }
            incr k
        }

        # gate bar and riser, or the dummy's short
        set g0 [gatex $x $l 0]
        set g1 [gatex $x $l [expr {$nf - 1}]]
        set padhalf [expr {max(0.145, $l / 2.0 - 0.02)}]
        set ydummy [expr {$flip ? $ydiff + 0.3 : $ydiff + $wf - 0.3}]
        set youter [expr {$flip ? $ypad - 0.115 : $ypad + 0.115}]
        if {[lindex $unit 0] eq "dummy"} {
            paintbox metal1 [expr {[stripex $x $l 0] - 0.115}] $ydummy [expr {[stripex $x $l $nf] + 0.115}] $youter
        } else {
            paintbox metal1 [expr {$g0 - $padhalf}] [expr {$ypad - 0.115}] [expr {$g1 + $padhalf}] [expr {$ypad + 0.115}]
            set yt [dict get $gtracks $gate]
            paintbox metal1 [expr {$g0 - 0.13}] [expr {2.0 * $ypad - $youter}] [expr {$g0 + 0.13}] [expr {$flip ? $yt - 0.16 : $yt + 0.16}]
            via1at $g0 $yt
        }

        # wells
        if {$kind eq "p"} {
            if {$well eq "vdd"} {
                paintbox nwell [expr {$x - 0.6}] [expr {$ybase - 0.8}] [expr {$x + $width + 0.6}] [expr {$top + $tapheight + 0.2}]
            } else {
                paintbox nwell [expr {$x - 0.5}] [expr {$ydiff - 0.6}] [expr {$x + $width + 0.5}] [expr {$ypad + 0.45}]
            }
        }
    }
    return [list $top $sdtracks $gtracks]
}

proc interleave {a b} {
    set out {}
    foreach x $a y $b {
        if {$x ne ""} {lappend out $x}
        if {$y ne ""} {lappend out $y}
    }
    return $out
}

# single fingers of a pair in the order of pattern (A, B), source and drain mirrored about the middle
proc pairfingers {pattern nameA gateA sourceA drainA nameB gateB sourceB drainB {well vdd} {first 0}} {
    set units {}
    set count [dict create A $first B $first]
    set half [expr {[string length $pattern] / 2.0}]
    set i 0
    foreach side [split $pattern ""] {
        if {$side eq "A"} {
            set name ${nameA}_[dict get $count A]; set gate $gateA; set s $sourceA; set d $drainA
        } else {
            set name ${nameB}_[dict get $count B]; set gate $gateB; set s $sourceB; set d $drainB
        }
        dict incr count $side
        set diffs [expr {$i < $half ? [list $s $d] : [list $d $s]}]
        lappend units [dev $name $gate $diffs $well]
        incr i
    }
    return $units
}

proc repeatpattern {unit length} {string range [string repeat $unit $length] 0 [expr {$length - 1}]}

# rows, bottom up: kind, tap net and units of each region
set tailunits [fingers M0 tgate vss tail]
set half [expr {([llength $tailunits] + 1) / 2}]
set rows(A) [list n vss [dict create \
    core [concat [list [dummy M0 vss]] [lrange $tailunits 0 [expr {$half - 1}]] [list {gap 3.0} [dummy M9 vss]] \
        [pairfingers ABBAABBA M9 cmfb vss sinkp M10 cmfb vss sinkn] [list [dummy M9 vss] {gap 3.0}] \
        [lrange $tailunits $half end] [list [dummy M0 vss]]] \
    rep [concat [list [dummy M14 vss]] [fingers M14 tgate vss rtail] [list [dummy M14 vss]]]]]

# input pair in common centroid over two rows, in single fingers of alternating orientation,
# so that each fold stripe faces a stripe of its own net and each tail stripe a tail stripe.
# The vbcm buffer pair is split over the same two rows, ABBA over BAAB.
set pattern [repeatpattern ABBA [lindex $size(M1) 3]]
set buffer ABBA
set count [dict create A 0 B 0]
foreach row {B1 B2} replica {M12 M13} gate {inp inn} first {0 2} {
    set units [list [dummy M1 vss]]
    set position 0
    foreach side [split $pattern ""] {
        set i [dict get $count $side]
        dict incr count $side
        set fold [expr {$side eq "A" ? "foldn" : "foldp"}]
        set diffs [expr {$position % 2 ? [list tail $fold] : [list $fold tail]}]
        if {$side eq "A"} {
            lappend units [dev M1_$i inp $diffs]
        } else {
            lappend units [dev M2_$i inn $diffs]
        }
        incr position
    }
    lappend units [dummy M1 vss]
    set rows($row) [list n vss [dict create core $units \
        side [concat [fingers $replica $gate rtail tgate] [list [dummy $replica vss]]] \
        rep [concat [list [dummy MB1 vss]] [pairfingers $buffer MB1 cmfb btail bdio MB2 vbcm btail vbcm vss $first] \
            [list [dummy MB1 vss]]]]]
    set pattern [string map {A B B A} $pattern]
    set buffer [string map {A B B A} $buffer]
}

set cascodes [expr {2 * [lindex $size(M7) 3]}]
set rows(D) [list n vss [dict create \
    bn [concat [fingers bn.M3 vbn vss bn.foldp] [fingers bn.M5 vcn gnp bn.foldp] [fingers bn.M6 vcn gnn bn.foldn] \
        [fingers bn.M4 vbn vss bn.foldn] [fingers bn.M11 vbn vss bn.cta] [fingers bn.M13 gnp bn.tail bn.cta] \
        [fingers bn.M14 vcn vdd bn.cta] [fingers bn.M12 vbn vss bn.ctb] [fingers bn.M15 gnn bn.tail bn.ctb] \
        [fingers bn.M16 vcn vdd bn.ctb]] \
    core [concat [list [dummy M7 vss]] [pairfingers [repeatpattern AB $cascodes] M7 gnp sinkp outp M8 gnn sinkn outn] \
        [list [dummy M7 vss]]] \
    rep [concat [pairfingers BAAB MC3 gnp vss vss MC4 gnn vss vss] [fingers MB5 vbn vss btail]] \
    cm [list [dev cm.M1n p1 {outp cm.bp}] [dev cm.M5n p2 {cm.bp vcm}] [dev cm.M3n p1 {outn cm.bn}] \
        [dev cm.M7n p2 {cm.bn vcm}] [dev cm.M2n p1 {cmfb cm.tp}] [dev cm.M6n p2 {cm.tp vbcm}] \
        [dev cm.M4n p1 {cmfb cm.tn}] [dev cm.M8n p2 {cm.tn vbcm}]] \
    bp [concat [list [dummy bp.M1 vss]] \
        [pairfingers [repeatpattern ABBA [expr {2 * [lindex $size(bp.M1) 3]}]] bp.M1 foldn bp.tail bp.foldn bp.M2 foldp bp.tail bp.foldp] \
        [list [dummy bp.M1 vss]] [fingers bp.M0 vbn vss bp.tail] [fingers bp.M7 vcn bp.botp gpp] \
        [fingers bp.M9 vbn vss bp.botp] [fingers bp.M8 vcn bp.botn gpn] [fingers bp.M10 vbn vss bp.botn]]]]

set well bn.tail
set rows(E) [list p vdd [dict create \
    bn [concat [fingers bn.M0 vbp vdd bn.tail] [fingers bn.M9 vbp vdd bn.topp] [fingers bn.M7 vcp bn.topp gnp] \
        [fingers bn.M8 vcp bn.topn gnn] [fingers bn.M10 vbp vdd bn.topn] \
        [list {gap 2.2} [list wtap $well] [dummy bn.M1 $well $well]] \
        [pairfingers [repeatpattern ABBA [expr {2 * [lindex $size(bn.M1) 3]}]] bn.M1 sinkn $well bn.foldn bn.M2 sinkp $well bn.foldp $well] \
        [list [dummy bn.M1 $well $well] [list wtap $well]]] \
    core [concat [list [dummy M5 vdd]] [interleave [fingers M5 gpp foldp outp] [fingers M6 gpn foldn outn]] [list [dummy M5 vdd]]] \
    rep [concat [fingers MC1 gpp vdd vdd] [fingers MC2 gpn vdd vdd] [fingers M21 vcp tsource tgate] [list [dummy MB3 vdd]] \
        [pairfingers AB MB3 bdio vdd bdio MB4 bdio vdd vbcm] [list [dummy MB3 vdd]]] \
    cm [list [dev cm.M1p p1b {outp cm.bp}] [dev cm.M5p p2b {cm.bp vcm}] [dev cm.M3p p1b {outn cm.bn}] \
        [dev cm.M7p p2b {cm.bn vcm}] [dev cm.M2p p1b {cmfb cm.tp}] [dev cm.M6p p2b {cm.tp vbcm}] \
        [dev cm.M4p p1b {cmfb cm.tn}] [dev cm.M8p p2b {cm.tn vbcm}]] \
    bp [concat [list [list wtap bp.cta]] [fingers bp.M13 gpp bp.cta bp.tail bp.cta] [fingers bp.M14 vcp bp.cta vss bp.cta] \
        [list {gap 2.2} [list wtap bp.ctb]] [fingers bp.M15 gpn bp.ctb bp.tail bp.ctb] [fingers bp.M16 vcp bp.ctb vss bp.ctb] \
        [list {gap 2.2}] [fingers bp.M11 vbp vdd bp.cta] [fingers bp.M12 vbp vdd bp.ctb] [fingers bp.M3 vbp vdd bp.foldp] \
        [fingers bp.M5 vcp bp.foldp gpp] [fingers bp.M6 vcp bp.foldn gpn] [fingers bp.M4 vbp vdd bp.foldn]]]]

set rows(F) [list p vdd [dict create \
    core [concat [list [dummy M3 vdd]] [interleave [fingers M3 vbp vdd foldp] [fingers M4 vbp vdd foldn]] [list [dummy M3 vdd]]] \
    rep [concat [fingers M20 vbp vdd tsource] [list [dummy MB3 vdd]] \
        [pairfingers BA MB3 bdio vdd bdio MB4 bdio vdd vbcm vdd 1] [list [dummy MB3 vdd]]]]]

set roworder {A B1 B2 D E F}
set flipped {B2}
set regions {bn core side rep cm bp}

# region widths
foreach region $regions {set regionwidth($region) 0}
foreach row $roworder {
    foreach region $regions {
        set units {}
        if {[dict exists [lindex $rows($row) 2] $region]} {set units [dict get [lindex $rows($row) 2] $region]}
        lassign [placeunits $units 0] placed extent
        set width($row,$region) $extent
        set regionwidth($region) [expr {max($regionwidth($region), $extent)}]
    }
}

# trunk channels: nets in order, left to right
set channel(L)  {vss.l vdd.l vbp}
set channel(C1) {bn.tail bn.foldp bn.foldn gnp gnn sinkp sinkn}
set channel(Cm) {foldp rtail foldn outp vbcm outn tgate tsource bdio btail}
set channel(C2) {cmfb}
set channel(C3) {cm.bp cm.bn cm.tp cm.tn vcm gpp gpn}
set channel(C4) {bp.tail bp.foldp bp.foldn vdd.r vss.r}
set powerwidth 1.6

# trunks of the fold nodes and outputs get a free pitch on either side
proc placechannel {name x} {
    global channel trunkx trunkpitch powerwidth nearnets
    set x [expr {$x + 0.6}]
    set spaced 0
    foreach net $channel($name) {
        if {$net in $nearnets && !$spaced} {set x [expr {$x + $trunkpitch}]}
        set spaced [expr {$net in $nearnets}]
        if {$spaced} {
            set trunkx($net) [snapgrid $x]
            set x [expr {$x + 2.0 * $trunkpitch}]
        } elseif {[regexp {^(vss|vdd)\.} $net]} {
            set x [expr {$x + $powerwidth / 2.0}]
            set trunkx($net) [snapgrid $x]
            set x [expr {$x + $powerwidth / 2.0 + 0.8}]
        } else {
            set trunkx($net) [snapgrid $x]
            set x [expr {$x + $trunkpitch}]
        }
    }
    return [expr {$x + 0.6}]
}

set xmin 0.0
set x [placechannel L 0.5]
set regionx(bn) $x
set x [placechannel C1 [expr {$x + $regionwidth(bn)}]]
set x [expr {$x + 2.5}]
set axis [snapgrid [expr {$x + $regionwidth(core) / 2.0}]]
set x [placechannel Cm [expr {$axis + $regionwidth(core) / 2.0}]]
set regionx(rep) [expr {$x + 0.5}]
set x [placechannel C2 [expr {$regionx(rep) + $regionwidth(rep)}]]
set regionx(cm) $x
set x [placechannel C3 [expr {$x + $regionwidth(cm)}]]
set regionx(bp) [expr {$x + 1.0}]
set x [placechannel C4 [expr {$regionx(bp) + $regionwidth(bp)}]]
set xmax [snapgrid $x]

# inputs rise from below on either side of the input pair, the tail beside the left one
set ringleft [expr {$axis - $width(B1,core) / 2.0 - 1.4}]
set ringright [expr {$axis + $width(B1,core) / 2.0 + 1.0}]
set trunkx(inp) [snapgrid [expr {$ringleft - 1.2}]]
set trunkx(inn) [snapgrid [expr {$ringright + 1.2}]]
set trunkx(tail) [snapgrid [expr {$ringleft - 4.0}]]

# the input replicas just beyond the inn trunk, which keeps their gate tracks short
set regionx(side) [expr {$trunkx(inn) + 1.0}]

# source and drain tracks on a supply go to the nearer of its two trunks
array set supplytrunk {vss vss.r vdd vdd.l}
set trunkx(vss) $trunkx(vss.r)
set trunkx(vdd) $trunkx(vdd.l)
proc trunkname {net} {
    global supplytrunk
    if {[info exists supplytrunk($net)]} {return $supplytrunk($net)}
    return $net
}
set edgenets {vbn vcn vcp vbp}

# absolute placement, pins and track packing per row
foreach row $roworder {
    lassign $rows($row) kind tapnet unitsets
    set placed {}
    foreach region $regions {
        if {![dict exists $unitsets $region]} continue
        if {$region eq "core"} {
            set x0 [expr {$axis - $width($row,core) / 2.0}]
        } else {
            set x0 $regionx($region)
        }
        lassign [placeunits [dict get $unitsets $region] $x0] units end
        set placed [concat $placed $units]
    }
    set rowunits($row) $placed
    set spans [dict create]
    foreach unit $placed {
        foreach pin [unitpins $unit $tapnet] {
            lassign $pin type net x
            set key $type,$net
            if {[dict exists $spans $key]} {
                lassign [dict get $spans $key] a b
                dict set spans $key [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
            } else {
                dict set spans $key [list $x $x]
            }
        }
    }
    set sdlist {}
    set glist {}
    dict for {key span} $spans {
        lassign [split $key ,] type net
        lassign $span a b
        if {[info exists trunkx($net)]} {
            set a [expr {min($a, $trunkx($net))}]
            set b [expr {max($b, $trunkx($net))}]
        }
        if {$net in $edgenets} {set a 0.0}
        dict set spans $key [list $a $b]
        if {$type eq "sd"} {lappend sdlist [list $net [expr {$a - 0.3}] [expr {$b + 0.3}]]}
        if {$type eq "g"} {lappend glist [list $net [expr {$a - 0.3}] [expr {$b + 0.3}]]}
    }
    set rowspans($row) $spans
    set packsd($row) [packtracks $sdlist]
    set packg($row) [packtracks $glist]
}

# vertical placement and drawing
file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain *.mag *.gds] {file delete $old}
load ota -silent
edit
set dummycount 0
set railheight 3.0

# vss rail with its substrate ties
paintbox psd $xmin 0.3 $xmax 2.7
paintbox psc [expr {$xmin + 0.3}] 0.6 [expr {$xmax - 0.3}] 2.4
paintbox locali [expr {$xmin + 0.2}] 0.5 [expr {$xmax - 0.2}] 2.5
paintbox mcon [expr {$xmin + 0.3}] 0.6 [expr {$xmax - 0.3}] 2.4
paintbox metal1 $xmin 0.3 $xmax 2.7
paintbox metal2 $xmin 0.3 $xmax 2.7

for {set xv [expr {$xmin + 1.0}]} {$xv < $xmax - 1.0} {set xv [expr {$xv + 4.0}]} {
    via1at $xv 1.0
    via1at $xv 2.0
}

set y [expr {$railheight + 1.0}]
set tracks {}
foreach row $roworder {
    lassign $rows($row) kind tapnet unitsets
    if {$row eq "B1"} {set y [expr {$y + 2.0}]}
    if {$row eq "E"} {set y [expr {$y + 1.0}]}
    lassign $packsd($row) sdassign nsd
    lassign $packg($row) gassign ng
    set rowbase($row) $y
    lassign [drawrow $kind $tapnet $y $rowunits($row) $sdassign $nsd $gassign $ng [expr {$row in $flipped}]] toptap($row) sdy gy
    set top [expr {$toptap($row) + $tapheight}]
    dict for {key span} $rowspans($row) {
        lassign [split $key ,] type net
        set yt [expr {$type eq "sd" ? [dict get $sdy $net] : [dict get $gy $net]}]
        lassign $span a b
        paintbox metal2 [expr {$a - 0.3}] [expr {$yt - $trackwidth / 2.0}] [expr {$b + 0.3}] [expr {$yt + $trackwidth / 2.0}]
        lappend tracks [list [trunkname $net] $yt $row]
    }
    set rowtop($row) $top
    set y [expr {$top + 0.6}]
    if {$row eq "B2"} {set y [expr {$y + 2.0}]}
}
set ytop [expr {$y + 0.4}]

# vdd rail with its well ties
paintbox nwell $xmin [expr {$ytop - 1.2}] $xmax [expr {$ytop + 3.4}]
paintbox nsd [expr {$xmin + 0.3}] [expr {$ytop + 0.3}] [expr {$xmax - 0.3}] [expr {$ytop + 2.7}]
paintbox nsc [expr {$xmin + 0.6}] [expr {$ytop + 0.6}] [expr {$xmax - 0.6}] [expr {$ytop + 2.4}]
paintbox locali [expr {$xmin + 0.5}] [expr {$ytop + 0.5}] [expr {$xmax - 0.5}] [expr {$ytop + 2.5}]
paintbox mcon [expr {$xmin + 0.6}] [expr {$ytop + 0.6}] [expr {$xmax - 0.6}] [expr {$ytop + 2.4}]
paintbox metal1 $xmin [expr {$ytop + 0.3}] $xmax [expr {$ytop + 2.7}]
paintbox metal2 $xmin [expr {$ytop + 0.3}] $xmax [expr {$ytop + 2.7}]
set yvdd [expr {$ytop + 1.5}]
for {set xv [expr {$xmin + 1.0}]} {$xv < $xmax - 1.0} {set xv [expr {$xv + 4.0}]} {
    via1at $xv [expr {$yvdd - 0.5}]
    via1at $xv [expr {$yvdd + 0.5}]
}
set height [expr {$ytop + 3.4}]

# guard ring of the input pair
set ring0 $ringleft
set ring1 $ringright
set ringb [expr {$rowbase(B1) - 1.6}]
set ringt [expr {$rowtop(B2) + 1.6}]
foreach {a b c d} [list $ring0 $ringb $ring1 [expr {$ringb + 0.8}] $ring0 [expr {$ringt - 0.8}] $ring1 $ringt \
        $ring0 $ringb [expr {$ring0 + 0.8}] $ringt [expr {$ring1 - 0.8}] $ringb $ring1 $ringt] {
    paintbox psd $a $b $c $d
    paintbox psc [expr {$a + 0.3}] [expr {$b + 0.3}] [expr {$c - 0.3}] [expr {$d - 0.3}]
    paintbox locali [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$c - 0.2}] [expr {$d - 0.2}]
    paintbox mcon [expr {$a + 0.3}] [expr {$b + 0.3}] [expr {$c - 0.3}] [expr {$d - 0.3}]
    paintbox metal1 $a $b $c $d
}

# capacitors, with leads on metal4 back to their trunks
proc placecap {name size x y} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $size l $size
    return [list [expr {$x + 0.2 + $size / 2.0}] [expr {$y + $size + 0.4}]]
}
set leads {}
proc toplead {cx ytop ylead net} {
    global leads
    paintbox metal4 [expr {$cx - 1.0}] [expr {$ytop - 1.2}] [expr {$cx + 1.0}] [expr {$ylead + 0.3}]
    lappend leads [list $net $cx $ylead]
}
proc bottomlead {cx ybottom ylead net} {
    global leads
    paintbox metal3 [expr {$cx - 1.0}] [expr {$ylead - 0.3}] [expr {$cx + 1.0}] [expr {$ybottom + 0.1}]
    via3at $cx $ylead
    lappend leads [list $net $cx $ylead]
}
lassign $size(C1) big
lassign $size(cm.C1) sum
lassign $size(cm.C3) ref
# under the booster row, clear of every trunk that comes down there
set xcaps [expr {$regionx(bp) - 1.0}]
set ycap [expr {$railheight + 2.0}]
lassign [placecap C1 $big $xcaps $ycap] cx ytop
bottomlead $cx $ycap [expr {$ycap - 1.2}] vss
toplead $cx $ytop [expr {$ytop + 1.0}] vbcm
set ypair [expr {$ytop + 5.0}]
lassign [placecap cm.C1 $sum $xcaps $ypair] cx1 ytop1
set xright [expr {$xcaps + $sum + 1.86 + 1.5}]
lassign [placecap cm.C2 $sum $xright $ypair] cx2 ytop1
bottomlead $cx1 $ypair [expr {$ypair - 1.0}] outp
bottomlead $cx2 $ypair [expr {$ypair - 2.6}] outn
toplead $cx1 $ytop1 [expr {$ytop1 + 1.0}] cmfb
toplead $cx2 $ytop1 [expr {$ytop1 + 1.0}] cmfb
set yref [expr {$ytop1 + 4.0}]
lassign [placecap cm.C3 $ref $xcaps $yref] cx3 ytop3
lassign [placecap cm.C4 $ref $xright $yref] cx4 ytop3
bottomlead $cx3 $yref [expr {$yref - 1.0}] cm.bp
bottomlead $cx4 $yref [expr {$yref - 2.0}] cm.bn
toplead $cx3 $ytop3 [expr {$ytop3 + 1.0}] cm.tp
toplead $cx4 $ytop3 [expr {$ytop3 + 2.0}] cm.tn
foreach lead $leads {
    lassign $lead net cx yl
    set xt $trunkx($net)
    paintbox metal4 $xt [expr {$yl - 0.3}] $cx [expr {$yl + 0.3}]
    via3at $xt $yl
    lappend tracks [list [trunkname $net] $yl lead]
}

# outputs leave on the right edge along their capacitor leads, so each output has one long lead
foreach net {outp outn} yl [list [expr {$ypair - 1.0}] [expr {$ypair - 2.6}]] {
    paintbox metal4 $trunkx($net) [expr {$yl - 0.3}] [expr {$xmax - 0.2}] [expr {$yl + 0.3}]
    via3at [expr {$xmax - 0.4}] $yl
    paintbox metal3 [expr {$xmax - 0.7}] [expr {$yl - 0.3}] [expr {$xmax - 0.1}] [expr {$yl + 0.3}]
    set edgey($net) $yl
}

# trunks
proc stack {x y} {
    via1at $x $y
    via2at $x $y
}
foreach {row yc} [concat {*}[lmap row $roworder {list $row [expr {$rowbase($row) + $tapheight / 2.0}] $row [expr {$toptap($row) + $tapheight / 2.0}]}]] {
    if {[lindex $rows($row) 0] eq "n"} {
        set supply vss
    } else {
        set supply vdd
    }
    foreach net [list $supply.l $supply.r] {
        lappend tracks [list $net $yc tap]
        stack $trunkx($net) $yc
    }
}
foreach net {vss.l vss.r} {
    lappend tracks [list $net 1.0 rail] [list $net 2.0 rail]
    via2at $trunkx($net) 1.0
    via2at $trunkx($net) 2.0
}
foreach net {vdd.l vdd.r} {
    lappend tracks [list $net [expr {$yvdd - 0.5}] rail] [list $net [expr {$yvdd + 0.5}] rail]
    via2at $trunkx($net) [expr {$yvdd - 0.5}]
    via2at $trunkx($net) [expr {$yvdd + 0.5}]
}
foreach net [array names trunkx] {
    if {$net in {vss vdd}} continue
    set ys {}
    foreach track $tracks {
        lassign $track tnet yt kind
        if {$tnet ne $net} continue
        lappend ys $yt
        if {$kind ni {tap rail lead}} {via2at $trunkx($net) $yt}
        if {$net in {inp inn}} {
            # the via2 and via3 landings alone are below the metal3 minimum area, so a larger pad joins them
            via3at $trunkx($net) $yt
            paintbox metal3 [expr {$trunkx($net) - 0.25}] [expr {$yt - 0.25}] [expr {$trunkx($net) + 0.25}] [expr {$yt + 0.25}]
        }
    }
    if {$net in {inp inn}} {lappend ys 0.0}
    if {[llength $ys] == 0} continue
    set half [expr {[regexp {^(vss|vdd)} $net] ? $powerwidth / 2.0 : 0.2}]
    set y0 [tcl::mathfunc::min {*}$ys]
    set y1 [tcl::mathfunc::max {*}$ys]
    # input trunks on metal4, clear of the metal3 trunks beside them
    set layer [expr {$net in {inp inn} ? "metal4" : "metal3"}]
    paintbox $layer [expr {$trunkx($net) - $half}] [expr {$y0 - 0.3}] [expr {$trunkx($net) + $half}] [expr {$y1 + 0.3}]
    set trunkspan($net) [list $y0 $y1]
}

# pins in the schematic's order, then names of inner nets
proc pin {name layer x y index} {
    box [snapgrid [expr {$x - 0.1}]]um [snapgrid [expr {$y - 0.1}]]um [snapgrid [expr {$x + 0.1}]]um [snapgrid [expr {$y + 0.1}]]um
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}
proc trackend {net} {
    global tracks rowspans
    foreach track $tracks {
        lassign $track tnet yt row
        if {$tnet eq $net && [info exists rowspans($row)]} {
            foreach key [list g,$net sd,$net] {
                if {[dict exists $rowspans($row) $key]} {
                    return [list [lindex [dict get $rowspans($row) $key] 0] $yt]
                }
            }
        }
    }
}
set index 0
foreach net {inp inn outp outn cmfb vcm p1 p1b p2 p2b vbn vbp vcn vcp vdd vss} {
    incr index
    if {$net eq "vss"} {
        pin vss metal2 [expr {$xmin + 1.0}] 1.5 $index
    } elseif {$net eq "vdd"} {
        pin vdd metal2 [expr {$xmin + 1.0}] $yvdd $index
    } elseif {$net in {outp outn}} {
        pin $net metal3 [expr {$xmax - 0.4}] $edgey($net) $index
    } elseif {$net in {inp inn}} {
        pin $net metal4 $trunkx($net) 0.0 $index
    } elseif {[info exists trunkx($net)] && $net ni $edgenets} {
        pin $net metal3 $trunkx($net) [lindex $trunkspan($net) 1] $index
    } else {
        lassign [trackend $net] x yt
        pin $net metal2 [expr {$net in $edgenets ? 0.2 : $x}] $yt $index
    }
}
foreach net {foldp foldn sinkp sinkn tail gnp gnn gpp gpn vbcm rtail tgate tsource bdio btail} {
    pin $net metal3 $trunkx($net) [lindex $trunkspan($net) 0] 0
}

puts "ota size [format %.2f [expr {$xmax - $xmin}]] x [format %.2f $height] um"
select top cell
writeall force
gds write ota.gds
quit -noprompt
