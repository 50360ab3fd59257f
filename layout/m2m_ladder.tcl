# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/m2m_ladder.tcl

set outdir build/layout
file mkdir $outdir
file delete -force $outdir/m2m_ladder.gds $outdir/m2m_ladder.mag
drc off
load m2m_ladder -force
select top cell
erase
snap internal

# unit sizes (um)
array set width {main 12 trim 1}
array set length {main 6 trim 8}
set sd 0.29
set gap 1.6
set extend 0.4
array set channel {main 6 trim 5}
set outer 6

# sheet and cut resistance (ohm), cut arrays as magic writes them
set sheet(m1) 0.125
set sheet(m2) 0.125
set sheet(m3) 0.047
set sheet(m4) 0.047
set sheet(m5) 0.029
set cut(via1) {4.5 0.055 0.15 0.17}
set cut(via2) {3.41 0.04 0.2 0.2}
set cut(via3) {3.41 0.06 0.2 0.2}
set cut(via4) {0.38 0.19 0.8 0.8}

# budget: 1e-4 of the unit's own resistance (2.47 kohm main at tt, 16 times that for trim)
array set budget {main 0.247 trim 3.95}

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc unerase {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    erase $layer
}

# one row and one column fewer than magic can fit, because its cut grid may shift the array
proc cuts {kind dx dy} {
    lassign $::cut($kind) ohm border size space
    set nx [expr {int(floor(($dx - 2*$border + $space) / ($size + $space)))}]
    set ny [expr {int(floor(($dy - 2*$border + $space) / ($size + $space)))}]
    return [expr {max(0, $nx - 1) * max(0, $ny - 1)}]
}

proc cutohm {kind dx dy} {
    set n [cuts $kind $dx $dy]
    if {$n < 1} { error "no $kind cut in $dx x $dy" }
    return [expr {[lindex $::cut($kind) 0] / double($n)}]
}

proc parallel {a b} { expr {$a * $b / ($a + $b)} }

# placement: unit name -> {kind block pos row top bottom gate}
set units {}
array set block {}

proc place {name kind blk pos row top bottom gate} {
    global units unit
    lappend units $name
    set unit($name) [list $kind $blk $pos $row $top $bottom $gate]
}

proc newblock {blk kind x y {mirror 0}} {
    global block
    set block($blk) [list $kind $x $y $mirror]
}

# rows 0 to 4 in every block; the outer channels are taller for the bus vias
proc chanh {blk chan} {
    global block channel outer
    return [expr {$chan <= 0 || $chan >= 5 ? $outer : $channel([lindex $block($blk) 0])}]
}

proc rowy {blk row} {
    global block length sd
    lassign $block($blk) kind bx by
    set y [expr {$by + $row*($length($kind) + 2*$sd)}]
    for {set k 1} {$k <= $row} {incr k} { set y [expr {$y + [chanh $blk $k]}] }
    for {set k [expr {$row + 1}]} {$k <= 0} {incr k} { set y [expr {$y - [chanh $blk $k]}] }
    return $y
}

proc origin {name} {
    global unit block width gap
    lassign $unit($name) kind blk pos row
    lassign $block($blk) bkind bx by mirror
    set pitchx [expr {$width($kind) + $gap}]
    if {$mirror} { set pos [expr {-$pos}] }
    return [list [expr {$bx + $pos*$pitchx}] [rowy $blk $row]]
}

# ladder block: sections named by the callers' node lists; with gather, each static unit and its
# switch pair stand at the columns that bring the section centroids closest together
proc ladder {blk kind nodes mids gates ends bus statics {gather 0}} {
    set n [llength $nodes]
    for {set j 1} {$j <= $n - 1} {incr j} {
        set lower [lindex $nodes [expr {$j - 1}]]
        set upper [lindex $nodes $j]
        set name [lindex $statics [expr {$j - 1}]]
        regsub {static} $name series name
        if {$j % 2} {
            place $name $kind $blk $j 2 $lower $upper vdd
        } else {
            place $name $kind $blk $j 2 $upper $lower vdd
        }
    }
    lassign $ends endmid lowername uppername
    if {$n % 2} {
        place $lowername $kind $blk $n 2 [lindex $nodes end] $endmid vdd
        place $uppername $kind $blk [expr {$n + 1}] 2 $bus $endmid vdd
    } else {
        place $lowername $kind $blk $n 2 $endmid [lindex $nodes end] vdd
        place $uppername $kind $blk [expr {$n + 1}] 2 $endmid $bus vdd
    }
    for {set i 0} {$i < $n} {incr i} {
        set node [lindex $nodes $i]
        set mid [lindex $mids $i]
        lassign [lindex $gates $i] gp gn
        set name [lindex $statics $i]
        regsub {static} $name swp swp
        regsub {static} $name swn swn
        set pos [expr {$i + 1}]
        set other $i
        if {$gather} {
            set pos [expr {$i % 2 ? $i : $i + 1}]
            set other [expr {$pos + 1}]
        }
        if {$i % 2 == 0} {
            place $name $kind $blk $pos 3 $mid $node vdd
            place $swp $kind $blk $pos 4 busp $mid $gp
            place $swn $kind $blk $other 4 busn $mid $gn
        } else {
            place $name $kind $blk $pos 1 $node $mid vdd
            place $swp $kind $blk $pos 0 $mid busp $gp
            place $swn $kind $blk $other 0 $mid busn $gn
        }
    }
}

# main ladder
newblock main main 0 0
set nodes bottom
set mids {}
set gates {}
set statics {}
for {set bit 9} {$bit >= 0} {incr bit -1} {
    if {$bit < 9} { lappend nodes n$bit }
    lappend mids mid$bit
    lappend gates [list gp$bit gn$bit]
    lappend statics static$bit
}
ladder main main $nodes $mids $gates {endmid endlower endupper} busn $statics 1

# pool chain, folded by columns left of the ladder
set slots {{0 2} {0 1} {0 0}}
for {set column -1} {$column >= -9} {incr column -1} {
    set rows [expr {$column % 2 ? {0 1 2 3 4} : {4 3 2 1 0}}]
    foreach row $rows { lappend slots [list $column $row] }
}
set previous bottom
set direction down
for {set k 0} {$k < 46} {incr k} {
    lassign [lindex $slots $k] column row
    set next [expr {$k == 45 ? "pool" : "q$k"}]
    if {$k > 0} {
        lassign [lindex $slots [expr {$k - 1}]] lastcolumn lastrow
        if {$lastcolumn == $column} {
            set direction [expr {$row < $lastrow ? "down" : "up"}]
        } else {
            set direction [expr {$row == 0 ? "up" : "down"}]
        }
    }
    if {$direction eq "down"} {
        place pool$k main main $column $row $previous $next vdd
    } else {
        place pool$k main main $column $row $next $previous vdd
    }
    set previous $next
}

# trim sub-ladders, fed through the split block
array set tops {9 7 8 6 7 4 6 3}
array set tbus {9 busp 8 busn 7 busp 6 busn}
foreach sub {9 8 7 6} {
    newblock sub$sub trim 0 0
    set nodes {}
    set mids {}
    set gates {}
    set statics {}
    for {set bit $tops($sub)} {$bit >= 0} {incr bit -1} {
        lappend nodes r${sub}_$bit
        lappend mids tm${sub}_$bit
        lappend gates [list tp${sub}_$bit tn${sub}_$bit]
        lappend statics tstatic${sub}_$bit
    }
    ladder sub$sub trim $nodes $mids $gates [list tend$sub tendlower$sub tendupper$sub] $tbus($sub) $statics
}

# the split block's pool plate lines up with the plate at the end of the pool chain
newblock split trim 0 0 1
set lift [expr {[rowy main 2] + $length(main) + 2*$sd - ([rowy split 1] + $length(trim) + 2*$sd)}]
set block(split) [list trim 0 $lift 1]
foreach {name pos row top bottom} {
    entry8 1 0 s8 r8_6      entry7 4 0 s6 r7_4
    split9 1 1 pool s8      split8 2 1 s7 s8       split7 3 1 s7 s6      split6 4 1 s5 s6
    entry9 1 2 r9_7 pool    dump7 3 2 dmid7 s7     entry6 4 2 r6_3 s5    dump5 5 2 dmid5 s5
    dumpn7a 2 3 dn7 dmid7   dumpp7a 3 3 dp7 dmid7  dumpp5a 5 3 dp5 dmid5 dumpn5a 6 3 dn5 dmid5
    dumpn7b 2 4 busn dn7    dumpp7b 3 4 busp dp7   dumpp5b 5 4 busp dp5  dumpn5b 6 4 busn dn5
} {
    place $name trim split $pos $row $top $bottom vdd
}

# block extents and placement, left to right
proc extent {blk} {
    global units unit width
    set xs {}
    set rows {}
    foreach name $units {
        lassign $unit($name) kind b pos row
        if {$b ne $blk} continue
        lassign [origin $name] x y
        lappend xs $x
        lappend rows $row
    }
    set kind [lindex $::block($blk) 0]
    return [list [tcl::mathfunc::min {*}$xs] [expr {[tcl::mathfunc::max {*}$xs] + $width($kind)}] \
        [tcl::mathfunc::min {*}$rows] [tcl::mathfunc::max {*}$rows]]
}

set spacing 14
set right [expr {[lindex [extent main] 0] - ($width(main) + $gap) - 2.6 - 7}]
foreach blk {split sub9 sub8 sub7 sub6} {
    lassign $block($blk) kind bx by mirror
    lassign [extent $blk] x1 x2
    set pitch [expr {$width($kind) + $gap}]
    set shift [expr {$right - ($x2 - $width($kind) + $pitch + $width($kind) + 2.6)}]
    set block($blk) [list $kind [expr {$bx + $shift}] $by $mirror]
    lassign [extent $blk] x1 x2
    set right [expr {$x1 - $pitch - 2.6 - $spacing}]
}

# geometry helpers
proc geometry {name} {
    global unit width length sd
    lassign $unit($name) kind
    lassign [origin $name] x y
    set w $width($kind)
    set h [expr {$length($kind) + 2*$sd}]
    return [list $kind $x $y $w $h]
}


# devices
set bars {}
foreach blk [array names block] {
    lassign $block($blk) kind
    lassign [extent $blk] xmin
    foreach row {0 1 2 3 4} {
        set reach {}
        set stops {}
        foreach name $units {
            lassign $unit($name) k b pos r top bottom gate
            if {$b ne $blk || $r != $row} continue
            lassign [geometry $name] k x
            if {$gate eq "vdd"} { lappend reach $x } else { lappend stops $x }
        }
        if {$reach eq ""} continue
        set far [tcl::mathfunc::max {*}$reach]
        foreach x $stops {
            if {$x < $far} { error "gate bar of $blk row $row crosses a switch" }
        }
        lappend bars [list $blk $row $xmin [expr {$far + $width($kind)}]]
    }
}

proc gatepad {x y w l} {
    set yc [expr {$y + $::sd + $l/2.0}]
    set half [expr {min(1.1, $l/2.0 - 0.2)}]
    rect poly [expr {$x - 0.8}] [expr {$y + $::sd}] $x [expr {$y + $::sd + $l}]
    rect pc [expr {$x - 0.6}] [expr {$yc - $half}] [expr {$x - 0.25}] [expr {$yc + $half}]
    rect li [expr {$x - 0.68}] [expr {$yc - $half - 0.1}] [expr {$x - 0.22}] [expr {$yc + $half + 0.1}]
    return $yc
}

proc device {x y w l} {
    set h [expr {$l + 2*$::sd}]
    rect poly $x [expr {$y + $::sd}] [expr {$x + $w + 0.13}] [expr {$y + $::sd + $l}]
    rect ndiff $x $y [expr {$x + $w}] [expr {$y + $h}]
    rect nfetlvt $x [expr {$y + $::sd}] [expr {$x + $w}] [expr {$y + $::sd + $l}]
    foreach y1 [list [expr {$y + 0.06}] [expr {$y + $h - 0.23}]] {
        set y2 [expr {$y1 + 0.17}]
        rect ndc [expr {$x + 0.06}] $y1 [expr {$x + $w - 0.06}] $y2
        rect li [expr {$x - 0.02}] $y1 [expr {$x + $w + 0.02}] $y2
        rect mcon [expr {$x + 0.06}] $y1 [expr {$x + $w - 0.06}] $y2
    }
}

foreach bar $bars {
    lassign $bar blk row x1 x2
    lassign $block($blk) kind
    set y [rowy $blk $row]
    rect poly [expr {$x1 - 0.8}] [expr {$y + $sd}] $x2 [expr {$y + $sd + $length($kind)}]
}

foreach name $units {
    lassign [geometry $name] kind x y w h
    lassign $unit($name) k b pos row top bottom gate
    device $x $y $w $length($kind)
    if {$gate ne "vdd"} { gatepad $x $y $w $length($kind) }
}
foreach bar $bars {
    lassign $bar blk row x1 x2
    lassign $block($blk) kind
    gatepad $x1 [rowy $blk $row] 0 $length($kind)
}

# node plates on metal1 and metal2
array set plates {}
foreach name $units {
    lassign $unit($name) kind blk pos row top bottom
    lappend plates($blk,[expr {$row + 1}],$top) [list $name lower]
    lappend plates($blk,$row,$bottom) [list $name upper]
}

array set terminal {}
set bands {}
# plates split where the row leaves a column out
foreach key [lsort [array names plates]] {
    lassign [split $key ,] blk chan net
    lassign $block($blk) kind
    set pitch [expr {$width($kind) + $gap}]
    set sorted [lsort -real -index 1 [lmap member $plates($key) { list $member [lindex [geometry [lindex $member 0]] 1] }]]
    set cluster 0
    set last ""
    unset plates($key)
    foreach item $sorted {
        lassign $item member x
        if {$last ne "" && $x - $last > $pitch + 0.01} { incr cluster }
        lappend plates($key,$cluster) $member
        set last $x
    }
}

array set span {}
foreach key [array names plates] {
    lassign [split $key ,] blk chan
    lassign $block($blk) kind
    set xs [lmap member $plates($key) { lindex [geometry [lindex $member 0]] 1 }]
    set span($key) [list $blk $chan [expr {[tcl::mathfunc::min {*}$xs] - $extend}] \
        [expr {[tcl::mathfunc::max {*}$xs] + $width($kind) + $extend}]]
}

proc alone {key} {
    lassign $::span($key) blk chan x1 x2
    foreach other [array names ::span] {
        if {$other eq $key} continue
        lassign $::span($other) b c u1 u2
        if {$b eq $blk && $c == $chan && $u1 < $x2 + 0.3 && $x1 < $u2 + 0.3} { return 0 }
    }
    return 1
}

foreach key [lsort [array names plates]] {
    lassign [split $key ,] blk chan net
    lassign $block($blk) kind
    set c [chanh $blk $chan]
    set yl [expr {[rowy $blk [expr {$chan - 1}]] + $length($kind) + 2*$sd}]
    set yu [expr {$yl + $c}]
    set mid [expr {$yl + $c/2.0}]
    set sides {}
    set xs {}
    foreach member $plates($key) {
        lassign $member name side
        lassign [geometry $name] k x
        lappend sides $side
        lappend xs $x
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - $extend}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + $width($kind) + $extend}]
    lassign [extent $blk] xmin xmax rmin rmax
    set free [alone $key]
    set b1 [expr {"lower" in $sides || $free ? $yl : $mid + 0.15}]
    set b2 [expr {"upper" in $sides || $free ? $yu : $mid - 0.15}]
    # the dummy rows keep their own metal, so outer plates stop short of them
    if {$chan == $rmin && "lower" ni $sides} { set b1 [expr {max($b1, $yl + 0.3)}] }
    if {$chan == $rmax + 1 && "upper" ni $sides} { set b2 [expr {min($b2, $yu - 0.3)}] }
    if {$net in {busp busn}} {
        set b1 [expr {"lower" in $sides ? $yl : $yl + 0.3}]
        set b2 [expr {"upper" in $sides ? $yu : $yu - 0.3}]
        set free 1
    }
    lappend bands [list $blk $chan $net $x1 $x2 $b1 $b2]
    foreach layer {metal1 metal2} { rect $layer $x1 $b1 $x2 $b2 }
    set reach [expr {$sd + $length($kind)/2.0 - 0.15}]
    foreach want {lower upper} {
        set xs {}
        foreach member $plates($key) {
            lassign $member name side
            if {$side eq $want} { lappend xs [lindex [geometry $name] 1] }
        }
        if {[llength $xs] < 2} continue
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $extend}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $width($kind) + $extend}]
        if {$want eq "lower"} {
            foreach layer {metal1 metal2} { rect $layer $x1 [expr {$yl - $reach}] $x2 $yl }
        } else {
            foreach layer {metal1 metal2} { rect $layer $x1 $yu $x2 [expr {$yu + $reach}] }
        }
    }
    foreach member $plates($key) {
        lassign $member name side
        lassign [geometry $name] k x
        set p1 [expr {$x - $extend}]
        set p2 [expr {$x + $width($kind) + $extend}]
        if {$side eq "lower"} {
            set gate1 [expr {$yl - $reach}]
            set gate2 $yl
            set band1 $yl
            set band2 [expr {$free && "upper" ni $sides ? $b2 - 0.05 : min($b2, $mid - 0.15)}]
        } else {
            set gate1 $yu
            set gate2 [expr {$yu + $reach}]
            set band1 [expr {$free && "lower" ni $sides ? $b1 + 0.05 : max($b1, $mid + 0.15)}]
            set band2 $yu
        }
        foreach layer {metal1 metal2} { rect $layer $p1 $gate1 $p2 $gate2 }
        # via1 keeps off the mcon rows, which share the metal1 plane in magic
        if {$side eq "lower"} {
            set g1 [expr {$gate1 + 0.05}]
            set g2 [expr {$yl - $sd - 0.05}]
        } else {
            set g1 [expr {$yu + $sd + 0.05}]
            set g2 [expr {$gate2 - 0.05}]
        }
        set v1 [expr {$p1 + 0.05}]
        set v2 [expr {$p2 - 0.05}]
        rect via1 $v1 $g1 $v2 $g2
        set n1 [cuts via1 [expr {$v2 - $v1}] [expr {$g2 - $g1}]]
        set e1 [expr {$band1 + 0.05}]
        set e2 [expr {$band2 - 0.05}]
        rect via1 $v1 $e1 $v2 $e2
        incr n1 [cuts via1 [expr {$v2 - $v1}] [expr {$e2 - $e1}]]
        set terminal($name,$side) [list $net $blk $chan $x $n1 $v1 $v2 $g1 $g2 $band1 $band2 [expr {$b2 - $b1}] $e1 $e2]
    }
}

# plates of different nets must not touch
foreach one $bands {
    lassign $one blk chan net x1 x2 y1 y2
    foreach other $bands {
        lassign $other b c n u1 u2 w1 w2
        if {$b ne $blk || $c != $chan || $n eq $net} continue
        if {$u1 < $x2 + 0.3 && $x1 < $u2 + 0.3 && $w1 < $y2 + 0.3 && $y1 < $w2 + 0.3} {
            error "plates $net and $n touch in $blk channel $chan"
        }
    }
}

# dummies and substrate ring around each block
array set frame {}
foreach blk [lsort [array names block]] {
    lassign $block($blk) kind
    lassign [extent $blk] xmin xmax rmin rmax
    set w $width($kind)
    set l $length($kind)
    set h [expr {$l + 2*$sd}]
    set pitch [expr {$w + $gap}]
    set left [expr {$xmin - $pitch}]
    set right [expr {$xmax - $w + $pitch}]
    set bottom [expr {[rowy $blk [expr {$rmin - 1}]] - 2.0}]
    set top [expr {[rowy $blk [expr {$rmax + 1}]] + $h + 2.0}]
    set frame($blk) [list [expr {$left - 2.6}] $bottom [expr {$right + $w + 2.6}] $top]

    for {set row $rmin} {$row <= $rmax} {incr row} {
        set y [rowy $blk $row]
        foreach x [list $left $right] {
            device $x $y $w $l
            set yc [gatepad $x $y $w $l]
            rect mcon [expr {$x - 0.6}] [expr {$yc - 0.3}] [expr {$x - 0.3}] [expr {$yc + 0.3}]
            rect metal1 [expr {$x - 0.75}] $y [expr {$x + $w + 0.1}] [expr {$y + $h}]
        }
        rect metal1 [expr {$left - 2.6}] [expr {$y + 0.3}] [expr {$left - 0.75}] [expr {$y + $h - 0.3}]
        rect metal1 [expr {$right + $w}] [expr {$y + 0.3}] [expr {$right + $w + 2.6}] [expr {$y + $h - 0.3}]
    }
    foreach row [list [expr {$rmin - 1}] [expr {$rmax + 1}]] {
        set y [rowy $blk $row]
        rect poly [expr {$left - 0.8}] [expr {$y + $sd}] [expr {$right + $w + 0.13}] [expr {$y + $sd + $l}]
        for {set x $left} {$x <= $right + 0.01} {set x [expr {$x + $pitch}]} {
            device $x $y $w $l
            if {$row < $rmin} {
                rect metal1 [expr {$x - 0.1}] $bottom [expr {$x + $w + 0.1}] [expr {$y + $h}]
            } else {
                rect metal1 [expr {$x - 0.1}] $y [expr {$x + $w + 0.1}] $top
            }
        }
        set yc [gatepad $left $y 0 $l]
        rect mcon [expr {$left - 0.6}] [expr {$yc - 0.3}] [expr {$left - 0.3}] [expr {$yc + 0.3}]
        rect metal1 [expr {$left - 2.6}] [expr {$yc - 0.5}] [expr {$left - 0.1}] [expr {$yc + 0.5}]
    }
    rect metal1 [expr {$left - 2.6}] [expr {$bottom - 1.4}] [expr {$right + $w + 2.6}] $bottom
    rect metal1 [expr {$left - 2.6}] $top [expr {$right + $w + 2.6}] [expr {$top + 1.4}]
    foreach x1 [list [expr {$left - 2.6}] [expr {$right + $w + 1.2}]] {
        set x2 [expr {$x1 + 1.4}]
        rect metal1 $x1 [expr {$bottom - 1.4}] $x2 [expr {$top + 1.4}]
        rect psd [expr {$x1 + 0.1}] $bottom [expr {$x2 - 0.1}] $top
        rect psc [expr {$x1 + 0.3}] [expr {$bottom + 0.2}] [expr {$x2 - 0.3}] [expr {$top - 0.2}]
        rect li [expr {$x1 + 0.25}] [expr {$bottom + 0.1}] [expr {$x2 - 0.25}] [expr {$top - 0.1}]
        rect mcon [expr {$x1 + 0.3}] [expr {$bottom + 0.2}] [expr {$x2 - 0.3}] [expr {$top - 0.2}]
    }
}

# substrate taps along every channel, broken where a gate line crosses
foreach blk [array names block] {
    lassign $block($blk) kind
    lassign [extent $blk] xmin xmax rmin rmax
    for {set chan $rmin} {$chan <= $rmax + 1} {incr chan} {
        set y [expr {[rowy $blk $chan] - [chanh $blk $chan]/2.0}]
        set cuts {}
        foreach name $units {
            lassign $unit($name) k b pos row top bottom gate
            if {$b ne $blk || $gate eq "vdd"} continue
            if {($row == $rmax && $chan == $rmax + 1) || ($row == $rmin && $chan == $rmin)} {
                lappend cuts [lindex [geometry $name] 1]
            }
        }
        set pieces {}
        set from [expr {$xmin - 0.9}]
        foreach x [lsort -real $cuts] {
            lappend pieces [list $from [expr {$x - 1.0}]]
            set from [expr {$x + 0.1}]
        }
        lappend pieces [list $from [expr {$xmax + 0.9}]]
        foreach piece $pieces {
            lassign $piece x1 x2
            if {$x2 - $x1 < 0.6} continue
            rect psd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
            rect psc [expr {$x1 + 0.15}] [expr {$y - 0.085}] [expr {$x2 - 0.15}] [expr {$y + 0.085}]
            rect li [expr {$x1 + 0.05}] [expr {$y - 0.085}] [expr {$x2 - 0.05}] [expr {$y + 0.085}]
        }
    }
}

# gate lines to pads outside the ring; vdd joins the bars
set padrow {}
array set vddline {}
foreach name $units {
    lassign $unit($name) kind blk pos row top bottom gate
    if {$gate eq "vdd"} continue
    lassign [geometry $name] k x y w h
    lassign $frame($blk) f1 f2 f3 f4
    set yc [expr {$y + $sd + $length($kind)/2.0}]
    if {$row >= 2} {
        set y1 $yc
        set y2 [expr {$f4 + 3.0}]
        set pad [expr {$y2 - 0.6}]
    } else {
        set y1 [expr {$f2 - 3.0}]
        set y2 $yc
        set pad $y1
    }
    rect li [expr {$x - 0.6}] $y1 [expr {$x - 0.3}] $y2
    rect li [expr {$x - 0.65}] $pad [expr {$x - 0.25}] [expr {$pad + 0.6}]
    rect mcon [expr {$x - 0.6}] [expr {$pad + 0.1}] [expr {$x - 0.3}] [expr {$pad + 0.5}]
    rect metal1 [expr {$x - 0.7}] $pad [expr {$x - 0.2}] [expr {$pad + 0.6}]
    lappend padrow [list $gate metal1 [expr {$x - 0.45}] [expr {$pad + 0.56}]]
}

set vddy -1e9
foreach blk [array names block] { set vddy [expr {max($vddy, [lindex $frame($blk) 3] + 4.5)}] }
set vddx1 1e9
set vddx2 -1e9
foreach blk [array names block] {
    lassign [extent $blk] xmin
    set lowest 1e9
    foreach bar $bars {
        lassign $bar b row x1
        if {$b ne $blk} continue
        set yc [expr {[rowy $blk $row] + $sd + $length([lindex $block($blk) 0])/2.0}]
        set lowest [expr {min($lowest, $yc)}]
        rect li [expr {$xmin - 1.38}] [expr {$yc - 0.2}] [expr {$xmin - 0.22}] [expr {$yc + 0.2}]
    }
    set x [expr {$xmin - 1.28}]
    rect li [expr {$x - 0.1}] [expr {$lowest - 0.2}] [expr {$x + 0.1}] [expr {$vddy + 0.6}]
    rect li [expr {$x - 0.2}] $vddy [expr {$x + 0.2}] [expr {$vddy + 0.6}]
    rect mcon [expr {$x - 0.15}] [expr {$vddy + 0.1}] [expr {$x + 0.15}] [expr {$vddy + 0.5}]
    set vddx1 [expr {min($vddx1, $x - 0.5)}]
    set vddx2 [expr {max($vddx2, $x + 0.5)}]
}
rect metal1 $vddx1 $vddy $vddx2 [expr {$vddy + 0.6}]
lappend padrow [list vdd metal1 [expr {$vddx1 + 0.1}] [expr {$vddy + 0.3}]]

# pool link from pool45 to the split block, metal2 and metal3
proc bandof {blk chan net} {
    foreach band $::bands {
        lassign $band b c n x1 x2 y1 y2
        if {$b eq $blk && $c == $chan && $n eq $net} { return [list $x1 $x2 $y1 $y2] }
    }
    error "no plate $net in $blk channel $chan"
}

lassign [bandof main 3 pool] mx1 mx2 my1 my2
lassign [bandof split 2 pool] sx1 sx2 sy1 sy2
set sy1 [expr {$sy1 + 0.2}]
set sy2 [expr {$sy2 - 0.2}]
set my1 [expr {$my1 + 0.2}]
set my2 [expr {$my2 - 0.2}]
lassign $frame(split) g1 g2 gapleft
lassign $frame(main) gapright
set wide 22.0
set wy [expr {($sy1 + $sy2) / 2.0}]
set segments [list \
    [list $sx2 $gapleft $sy1 $sy2] \
    [list $gapleft $gapright [expr {$wy - $wide/2}] [expr {$wy + $wide/2}]] \
    [list $gapright $mx1 $my1 $my2]]
# metal3 keeps the link's full width over the main block's edge, where no other metal3 lies
set m2ohm 0
set m3ohm 0
foreach segment $segments {
    lassign $segment x1 x2 y1 y2
    rect metal2 [expr {$x1 - 0.01}] $y1 [expr {$x2 + 0.01}] $y2
    set m2ohm [expr {$m2ohm + $sheet(m2) * ($x2 - $x1) / ($y2 - $y1)}]
    if {$x1 >= $gapleft} {
        set y1 [expr {$wy - $wide/2}]
        set y2 [expr {$wy + $wide/2}]
    }
    rect metal3 [expr {$x1 - 0.01}] $y1 [expr {$x2 + 0.01}] $y2
    set m3ohm [expr {$m3ohm + $sheet(m3) * ($x2 - $x1) / ($y2 - $y1)}]
}
set via2ohm 0
foreach segment [list [lindex $segments 0] [lindex $segments 2]] {
    lassign $segment x1 x2 y1 y2
    set x1 [expr {$x1 + 0.3}]
    set x2 [expr {$x2 - 0.3}]
    rect via2 $x1 [expr {$y1 + 0.05}] $x2 [expr {$y2 - 0.05}]
    set via2ohm [expr {$via2ohm + [cutohm via2 [expr {$x2 - $x1}] [expr {$y2 - $y1 - 0.1}]]}]
}
set linkohm [parallel $m2ohm [expr {$m3ohm + $via2ohm}]]

# trim feeds: sub-ladder tops to the split block, metal2 risers and metal1 runs
proc wire {layer x1 y1 x2 y2 w} {
    set h [expr {$w / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] [expr {min($y1, $y2) - $h}] [expr {$x1 + $h}] [expr {max($y1, $y2) + $h}]
        return [expr {$::sheet(m2) * abs($y2 - $y1) / $w}]
    }
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]
    return [expr {$::sheet(m1) * abs($x2 - $x1) / $w}]
}

# riser on metal2, with metal3 alongside
proc riser {x y1 y2 w w3 top} {
    set m2 [wire metal2 $x $y1 $x $y2 $w]
    if {$w3 <= 0} { return $m2 }
    set lo [expr {min($y1, $y2)}]
    set hi [expr {max($y1, $y2)}]
    if {$top} { set hi [expr {$hi - $w/2.0 - 0.2}] } else { set lo [expr {$lo + $w/2.0 + 0.2}] }
    set h [expr {$w3 / 2.0}]
    rect metal3 [expr {$x - $h}] $lo [expr {$x + $h}] $hi
    set v 0
    foreach {a b} [list [expr {$lo + 0.1}] [expr {$lo + 4.0}] [expr {$hi - 4.0}] [expr {$hi - 0.1}]] {
        rect via2 [expr {$x - $h + 0.05}] $a [expr {$x + $h - 0.05}] $b
        set v [expr {$v + [cutohm via2 [expr {$w3 - 0.1}] [expr {$b - $a}]]}]
    }
    return [parallel $m2 [expr {$v + $::sheet(m3) * ($hi - $lo - 4.0) / $w3}]]
}

proc corner {x y w} {
    set h [expr {$w / 2.0 - 0.1}]
    rect via1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    return [cutohm via1 [expr {2*$h}] [expr {2*$h}]]
}

set riser 6.0
set run 12.0
set tracktop [expr {$vddy + 2.0 + $run/2}]
set trackbottom 1e9
foreach blk [array names block] { set trackbottom [expr {min($trackbottom, [lindex $frame($blk) 1] - 5.0 - $run/2)}] }
array set feedohm {}
foreach {net sub splitchan splitside level} {
    r9_7 sub9 3 right 0    r6_3 sub6 3 up 1
    r8_6 sub8 0 right 0    r7_4 sub7 0 left 1
} {
    lassign [bandof $sub 3 $net] ax1 ax2 ay1 ay2
    lassign [bandof split $splitchan $net] bx1 bx2 by1 by2
    lassign $frame($sub) f1
    lassign $frame(split) g1 g2 g3 g4
    set ohm 0
    set ya [expr {($ay1 + $ay2) / 2.0}]
    set yb [expr {($by1 + $by2) / 2.0}]
    set ha [expr {$ay2 - $ay1 - 0.4}]
    set hb [expr {$by2 - $by1 - 0.4}]
    set xa [expr {$f1 - 1.5 - $riser/2.0}]
    if {$splitchan == 3} {
        set yt [expr {$tracktop + $level*($run + 2)}]
    } else {
        set yt [expr {$trackbottom - $level*($run + 2)}]
    }
    rect metal2 $xa [expr {$ya - $ha/2}] $ax1 [expr {$ya + $ha/2}]
    set ohm [expr {$ohm + $sheet(m2) * ($ax1 - $xa) / $ha}]
    set ohm [expr {$ohm + [riser $xa $ya $yt $riser $riser [expr {$yt > $ya}]]}]
    set ohm [expr {$ohm + [corner $xa $yt $riser]}]
    switch $splitside {
        right {
            set xb [expr {$g3 + 3.5}]
            rect metal2 $bx2 [expr {$yb - $hb/2}] $xb [expr {$yb + $hb/2}]
            set ohm [expr {$ohm + $sheet(m2) * ($xb - $bx2) / $hb}]
        }
        left {
            set xb [expr {$g1 - 1.5 - $riser/2.0}]
            rect metal2 $xb [expr {$yb - $hb/2}] $bx1 [expr {$yb + $hb/2}]
            set ohm [expr {$ohm + $sheet(m2) * ($bx1 - $xb) / $hb}]
        }
        up {
            set xb [expr {($bx1 + $bx2) / 2.0}]
            set yb $by2
        }
    }
    set width2 [dict get {up 2.6 right 4.0 left 6.0} $splitside]
    set width3 [dict get {up 1.6 right 0 left 6.0} $splitside]
    if {$splitside eq "up"} { set yb [expr {$yb + 0.2}] }
    set ohm [expr {$ohm + [riser $xb $yb $yt $width2 $width3 [expr {$yt > $yb}]]}]
    set ohm [expr {$ohm + [corner $xb $yt $width2]}]
    set runohm [wire metal1 $xa $yt $xb $yt $run]
    if {$level} {
        wire metal2 $xa $yt $xb $yt $run
        set runohm [expr {$runohm / 2.0}]
    }
    set feedohm($net) [expr {$ohm + $runohm}]
    set feedrun($net) $runohm
}

# buses: busp on metal3 in bands beside the main switch rows, doubled on metal4 beyond the busn
# plane and joined through the middle of the array, busn on a metal5 plane between the bands;
# the other blocks reach busp on metal4 straps and busn on metal5 ones

# the upper vias of a bus plate stack over its whole face, across the mcon rows that split via1
proc stackbox {key} {
    lassign $::terminal($key) net blk chan x n1 v1 v2 g1 g2 band1 band2 height e1 e2
    set y1 [expr {min($g1, $e1)}]
    set y2 [expr {max($g2, $e2)}]
    return [list $net $blk $chan $n1 $v1 $v2 $y1 $y2 [expr {$y1 - 0.1}] [expr {$y2 + 0.1}]]
}

set buses {}
foreach key [lsort [array names terminal]] {
    if {[lindex $terminal($key) 0] in {busp busn}} { lappend buses $key }
}

# edges of the main switch rows and of the other blocks' bus plates
set pleft 1e9
set pright -1e9
set ptop 1e9
set pbottom -1e9
set ntop -1e9
set nbottom 1e9
set sidetop -1e9
set sidebottom 1e9
array set blocktop {}
foreach blk [array names block] { set blocktop($blk) -1e9 }
set nxs {}
foreach key $buses {
    lassign [stackbox $key] net blk chan n1 v1 v2 y1 y2 lo hi
    if {$blk ne "main"} {
        if {$net eq "busn"} {
            set sidetop [expr {max($sidetop, $hi)}]
            set sidebottom [expr {min($sidebottom, $lo)}]
            set blocktop($blk) [expr {max($blocktop($blk), $hi)}]
        }
    } elseif {$net eq "busp"} {
        set pleft [expr {min($pleft, $v1 - 0.6)}]
        set pright [expr {max($pright, $v2 + 0.6)}]
        if {$chan == 0} { set pbottom [expr {max($pbottom, $hi)}] } else { set ptop [expr {min($ptop, $lo)}] }
    } else {
        lappend nxs [expr {($v1 + $v2) / 2.0}]
        set ntop [expr {max($ntop, $hi)}]
        set nbottom [expr {min($nbottom, $lo)}]
    }
}
set planetop [expr {$ntop + 0.3}]
set planebottom [expr {$nbottom - 0.3}]
# the lower band reaches the lowest feed and the upper one is as high, both inside the outline
set bottomline [expr {$trackbottom - $run - 2 - $run/2.0}]
set ceiling [expr {$planetop + $planebottom - $bottomline}]
set sideleft 1e9
set sidefloor 1e9
foreach blk [array names block] {
    set sideleft [expr {min($sideleft, [lindex $frame($blk) 0])}]
    set sidefloor [expr {min($sidefloor, [lindex $frame($blk) 1])}]
}

# busp bands, with metal4 beyond the busn plane
set joinwidth 20.0
set joinx [expr {($pleft + $pright) / 2.0}]
set overhang 20.0
set uppers [list [expr {$planetop + 1.2}] $ceiling]
set lowers [list $bottomline [expr {$planebottom - 1.2}]]
rect metal3 $pleft $ptop $pright $ceiling
rect metal3 $pleft $bottomline $pright $pbottom
rect metal3 [expr {$joinx - $joinwidth/2}] $pbottom [expr {$joinx + $joinwidth/2}] $ptop
foreach part [list $uppers $lowers] {
    lassign $part y1 y2
    rect metal3 [expr {$pleft - $overhang}] $y1 $pright $y2
    rect metal4 [expr {$pleft - $overhang}] $y1 $pright $y2
    rect via3 [expr {$pleft - $overhang + 0.2}] [expr {$y1 + 0.2}] [expr {$pright - 0.2}] [expr {$y2 - 0.2}]
}

# busn plane over the main array, planes over the other blocks, and straps between them
lassign $frame(main) fx1 fy1 fx2 fy2
set straph 14.0
rect metal5 $pleft $planebottom $fx2 $planetop
foreach blk [array names block] {
    if {$blk eq "main"} continue
    lassign $frame($blk) f1 f2 f3 f4
    rect metal5 $f1 [expr {$sidebottom - 0.25}] $f3 [expr {$blocktop($blk) + 0.25}]
}
set strapn [list [list [expr {$planetop - $straph}] $planetop] \
    [list [expr {$sidebottom - 0.25}] [expr {$sidebottom - 0.25 + $straph}]]]
foreach strap $strapn {
    lassign $strap y1 y2
    rect metal5 $sideleft $y1 $pleft $y2
}
set strapp [list [list [expr {$sidetop + 0.6}] [expr {$vddy - 3.0}]] \
    [list [expr {$sidefloor - 5.0}] [expr {$sidebottom - 2.0}]]]
foreach strap $strapp {
    lassign $strap y1 y2
    rect metal4 $sideleft $y1 [expr {$pleft - 0.3}] $y2
}
# the other blocks' wiring is counted at the narrowest strap of its bus
array set narrow {}
foreach net {busn busp} straps [list $strapn $strapp] {
    set narrow($net) [tcl::mathfunc::min {*}[lmap strap $straps { expr {[lindex $strap 1] - [lindex $strap 0]} }]]
}

# stacks: busn islands cut holes in the busp bands, and the other blocks' busp plates run out to
# the metal4 straps on metal3 fingers
array set stack {}
set holewidth 0
foreach key $buses {
    lassign [split $key ,] name
    lassign [stackbox $key] net blk chan n1 v1 v2 y1 y2 lo hi
    set ohm [expr {[lindex $cut(via1) 0] / $n1 + [cutohm via2 [expr {$v2 - $v1}] [expr {$y2 - $y1}]]}]
    set x [expr {($v1 + $v2) / 2.0}]
    set y [expr {($lo + $hi) / 2.0}]
    if {$net eq "busn"} {
        unerase metal3 [expr {$v1 - 0.6}] [expr {$lo - 0.5}] [expr {$v2 + 0.6}] [expr {$hi + 0.5}]
        set holewidth [expr {max($holewidth, $v2 - $v1 + 1.2)}]
        # trim plates are too narrow for a via4 cut, so their metal4 spreads over the neighbours
        set half [expr {max(($v2 - $v1)/2.0 + 0.05, 1.7)}]
        rect metal3 [expr {$v1 - 0.05}] $lo [expr {$v2 + 0.05}] $hi
        rect metal4 [expr {$x - $half}] $lo [expr {$x + $half}] $hi
        rect via3 $v1 $y1 $v2 $y2
        rect via4 [expr {$x - $half + 0.1}] [expr {$lo + 0.1}] [expr {$x + $half - 0.1}] [expr {$hi - 0.1}]
        set ohm [expr {$ohm + [cutohm via3 [expr {$v2 - $v1}] [expr {$y2 - $y1}]] + [cutohm via4 [expr {2*$half - 0.2}] [expr {$hi - $lo - 0.2}]]}]
    } elseif {$blk eq "main"} {
        rect metal3 [expr {$v1 - 0.05}] $lo [expr {$v2 + 0.05}] $hi
    } else {
        lassign [lindex $strapp [expr {$chan == 0}]] s1 s2
        set a [expr {$chan == 0 ? $s1 + 0.1 : $lo}]
        set b [expr {$chan == 0 ? $hi : $s2 - 0.1}]
        rect metal3 [expr {$v1 - 0.05}] $a [expr {$v2 + 0.05}] $b
        rect via3 $v1 [expr {$s1 + 0.2}] $v2 [expr {$s2 - 0.2}]
        set finger [expr {abs(($s1 + $s2)/2.0 - $y)}]
        set ohm [expr {$ohm + $sheet(m3) * $finger / ($v2 - $v1 + 0.1) + [cutohm via3 [expr {$v2 - $v1}] [expr {$s2 - $s1 - 0.4}]]}]
        set y [expr {($s1 + $s2) / 2.0}]
    }
    rect via2 $v1 $y1 $v2 $y2
    set stack($name) [list $net $ohm $x $y]
}

# bus pins: busp across the join, busn at the middle of its main switches; the level above must
# connect over the whole pin, because the wiring budget counts no spreading into a narrower wire
array set port {}
set port(busp) [list $joinx [expr {($pbottom + $ptop) / 2.0}]]
set port(busn) [list [expr {([tcl::mathfunc::min {*}$nxs] + [tcl::mathfunc::max {*}$nxs]) / 2.0}] [expr {[rowy main 2] + 2.0}]]
lappend padrow [list busp metal3 {*}$port(busp) [expr {$joinwidth - 0.4}] 4.0] [list busn metal5 {*}$port(busn) 10.0 10.0]

# busp band left at the join between the nearest busn holes, and the plane's size
set neck [expr {$pright - $pleft}]
foreach x $nxs {
    set neck [expr {min($neck, 2*abs($x - $joinx) - $holewidth)}]
}
set planeheight [expr {$planetop - $planebottom}]
set planewidth [expr {$fx2 - $pleft}]

# port labels
lassign [bandof main 3 bottom] bx1 bx2 by1 by2
lappend padrow [list bottom metal1 [expr {($bx1 + $bx2)/2.0}] [expr {($by1 + $by2)/2.0}]]
lassign $frame(main) f1 f2 f3 f4
lappend padrow [list vss metal1 [expr {$f1 + 0.7}] [expr {$f2 - 0.7}]]
set order [list bottom busp busn vdd]
for {set bit 0} {$bit <= 9} {incr bit} { lappend order gp$bit gn$bit }
foreach sub {9 8 7 6} {
    for {set bit $tops($sub)} {$bit >= 0} {incr bit -1} { lappend order tp${sub}_$bit tn${sub}_$bit }
}
lappend order vss
foreach item $padrow {
    lassign $item text layer x y w h
    if {$w eq ""} { set w 0; set h 0 }
    box values [format %.3fum [expr {$x - $w/2.0}]] [format %.3fum [expr {$y - $h/2.0}]] \
        [format %.3fum [expr {$x + $w/2.0}]] [format %.3fum [expr {$y + $h/2.0}]]
    label $text c $layer
    port make [expr {[lsearch $order $text] + 1}]
}

# wiring resistance from the drawn geometry
proc pair {a b} {
    global terminal width channel sheet unit
    lassign $terminal($a) net blk chan xa na
    lassign $terminal($b) net2 blk2 chan2 xb nb
    set kind [lindex $unit([lindex [split $a ,] 0]) 0]
    set c [chanh $blk $chan]
    set w $width($kind)
    set vias [expr {[lindex $::cut(via1) 0] * (1.0/$na + 1.0/$nb)}]
    set overlap [expr {min($xa, $xb) + $w - max($xa, $xb)}]
    if {[lindex [split $a ,] 1] ne [lindex [split $b ,] 1] && $overlap > 0} {
        set squares [expr {($c + 0.29) / $overlap}]
    } else {
        set squares [expr {abs($xa - $xb) / [lindex $terminal($a) 11]}]
    }
    set r [expr {$sheet(m1) * $squares}]
    return [parallel $r [expr {$r + $vias}]]
}

proc side {name net} {
    global unit
    lassign $unit($name) kind blk pos row top bottom
    return [expr {$top eq $net ? "$name,lower" : "$name,upper"}]
}

proc busrun {name} {
    global stack sheet port
    lassign $stack($name) net ohm x y
    lassign $port($net) px py
    if {[lindex $::unit($name) 1] ne "main"} {
        # the whole way at the width of the narrowest strap
        set rho [expr {$net eq "busp" ? $sheet(m4) : $sheet(m5)}]
        return [expr {$ohm + $rho * (abs($x - $px) + abs($y - $py)) / $::narrow($net)}]
    }
    if {$net eq "busn"} {
        return [expr {$ohm + $sheet(m5) * (abs($x - $px) / (0.6*$::planeheight) + abs($y - $py) / (0.6*$::planewidth))}]
    }

    # busp: from its plate to the metal4, along the band, back through the neck and down the join
    if {$y > $py} {
        set edge $::ptop
        lassign $::uppers outer far
    } else {
        set edge $::pbottom
        lassign $::lowers far outer
    }
    set band [expr {[parallel $sheet(m3) $sheet(m4)] / abs($far - $outer)}]
    set necks [expr {(abs($outer - $y) + abs($outer - $edge)) / $::neck}]
    return [expr {$ohm + $band * abs($x - $px) / 0.6 + $sheet(m3) * ($necks + abs($edge - $py) / $::joinwidth)}]
}

proc worst {category value what} {
    global worst
    if {![info exists worst($category)] || $value > [lindex $worst($category) 0]} {
        set worst($category) [list $value $what]
    }
}

foreach name $units {
    lassign $unit($name) kind blk pos row top bottom gate
    if {![regexp {static} $name]} continue
    set mid [expr {[string match *m* [lindex [split $top _] 0]] && $top ne "vdd" ? $top : $bottom}]
    foreach pole {swp swn} {
        regsub {static} $name $pole switch
        set local [pair [side $name $mid] [side $switch $mid]]
        set bus [busrun $switch]
        worst "$kind leg" [expr {$local + $bus}] [format "%s to %s (%.3f) to its bus (%.3f)" $name $switch $local $bus]
    }
}
foreach {lower upper} {endlower endupper tendlower9 tendupper9 tendlower8 tendupper8 tendlower7 tendupper7 tendlower6 tendupper6} {
    set kind [lindex $unit($lower) 0]
    set node [expr {[lindex $unit($lower) 4] in [list [lindex $unit($upper) 4] [lindex $unit($upper) 5]] ? [lindex $unit($lower) 4] : [lindex $unit($lower) 5]}]
    set r [expr {[pair [side $lower $node] [side $upper $node]] + [busrun $upper]}]
    worst "$kind leg" $r "$lower to $upper to the bus"
}
foreach {first second third} {dump7 dumpp7a dumpp7b dump7 dumpn7a dumpn7b dump5 dumpp5a dumpp5b dump5 dumpn5a dumpn5b} {
    set one [lindex $unit($first) 4]
    set two [lindex $unit($second) 4]
    set r [expr {[pair [side $first $one] [side $second $one]] + [pair [side $second $two] [side $third $two]] + [busrun $third]}]
    worst "trim leg" $r "$first to $third to the bus"
}

# series paths: every pair of units on a chain node
foreach key [array names plates] {
    lassign [split $key ,] blk chan net cluster
    if {![regexp {^(bottom|n[0-9]|q[0-9]+|pool|r[0-9]_[0-9]|s[0-9]|endmid|tend[0-9])$} $net]} continue
    set members $plates($key)
    set kind [lindex $block($blk) 0]
    set category [expr {[string match q* $net] || $net eq "pool" && $blk eq "main" ? "pool chain" : "$kind series"}]
    foreach a $members {
        foreach b $members {
            if {$a eq $b} continue
            set r [pair [join $a ,] [join $b ,]]
            worst $category $r "[lindex $a 0] to [lindex $b 0] on $net"
        }
    }
}
set poolplate [expr {$sheet(m1) * ($width(main)/2.0 + $extend) / ($my2 - $my1) / 2.0}]
set trimplate [expr {$sheet(m1) * ($width(trim)/2.0 + $extend) / ($sy2 - $sy1) / 2.0}]
worst "pool chain" [expr {$linkohm + $poolplate + $trimplate}] "pool45 to split9 and entry9"
foreach net [array names feedohm] {
    worst "trim series" $feedohm($net) "feed $net from the split block"
}

# section centroids of the upper bits, for the matching record
foreach bit {9 8 7 6} {
    set sum {0 0}
    foreach role {static swp swn series} {
        lassign [geometry $role$bit] kind x y w h
        set sum [list [expr {[lindex $sum 0] + $x + $w/2.0}] [expr {[lindex $sum 1] + $y + $h/2.0}]]
    }
    puts [format "centroid bit %d  x %7.2f  y %6.2f um" $bit [expr {[lindex $sum 0]/4}] [expr {[lindex $sum 1]/4}]]
}

set failed 0
foreach category [lsort [array names worst]] {
    lassign $worst($category) value what
    set kind [lindex $category 0]
    set limit [expr {$kind eq "trim" ? $budget(trim) : $budget(main)}]
    set verdict [expr {$value > $limit ? "FAIL" : "ok"}]
    if {$value > $limit} { set failed 1 }
    puts [format "wiring %-12s %8.4f ohm (limit %.3f) %s, %s" $category $value $limit $verdict $what]
}

# outputs
select top cell
units microns
lassign [box values] x1 y1 x2 y2
puts [format "area %.0f um2 (%.1f x %.1f um)" [expr {($x2 - $x1) * ($y2 - $y1)}] [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
set here [pwd]
cd $outdir
save m2m_ladder
gds write m2m_ladder.gds
cd $here
if {$failed} {
    puts "wiring budget exceeded"
    exit 1
}
quit -noprompt
