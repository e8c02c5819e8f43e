# PROCEDURES
proc g {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    label $name c $layer
    select area label
    port make
    select clear
}

proc place {name cell x y {flip 0}} {
    load dsh
    getcell $cell child 0 0 parent [g $x]um [g $y]um
    identify $name
    if {$flip} {
        select cell $name
        upsidedown
    }
    select clear
}

# Every MOS is drawn in fingers of FINGER um with all gates joined by the generator.
set finger 5.0
set pitch 0.51
set mos_cells [dict create]

proc mos {name type width fingers x y {flip 0}} {
    global mos_cells
    set key $type/$width/$fingers
    if {![dict exists $mos_cells $key]} {
        if {$fingers > 1} {
            set cell [magic::gencell_makecell sg13g2::$type w $width l 0.13 nf $fingers conn_gates 1 botc 0 doports 0]
        } else {
            set cell [magic::gencell_makecell sg13g2::$type w $width l 0.13 nf 1 botc 0 doports 0]
        }
        dict set mos_cells $key $cell
    }
    place $name [dict get $mos_cells $key] $x $y $flip
}

proc strip {x fingers k} {
    global pitch
    return [expr {$x + ($k - $fingers / 2.0) * $pitch}]
}

# Metal3 bus over the strips of one terminal, via2 on each; SIDE is 1 (north half) or -1
proc bus {x y fingers side strips} {
    global pitch
    set y1 [expr {$y + $side * 0.5}]
    set y2 [expr {$y + $side * 2.0}]
    rect metal3 [expr {[strip $x $fingers 0] - 0.15}] [expr {min($y1, $y2)}] \
        [expr {[strip $x $fingers $fingers] + 0.15}] [expr {max($y1, $y2)}]
    set v1 [expr {$y + $side * 0.6}]
    set v2 [expr {$y + $side * 1.9}]
    foreach k $strips {
        set sx [strip $x $fingers $k]
        rect via2 [expr {$sx - 0.1}] [expr {min($v1, $v2)}] [expr {$sx + 0.1}] [expr {max($v1, $v2)}]
    }
}

# the gate bar has a via pad on every other pitch; a stub must sit on one
proc gatex {x fingers} {
    return [expr {$fingers % 2 ? $x : $x + 0.255}]
}

proc evens {fingers} {
    set out {}
    for {set k 0} {$k <= $fingers} {incr k 2} {lappend out $k}
    return $out
}

proc odds {fingers} {
    set out {}
    for {set k 1} {$k <= $fingers} {incr k 2} {lappend out $k}
    return $out
}

proc alls {fingers} {
    set out {}
    for {set k 0} {$k <= $fingers} {incr k} {lappend out $k}
    return $out
}

# Metal4 from a Metal3 shape at Y1 to a Metal3 shape at Y2, via3 at both ends
proc drop {x width y1a y1b y2a y2b} {
    set h [expr {$width / 2.0}]
    rect metal4 [expr {$x - $h}] [expr {min($y1a, $y2a)}] [expr {$x + $h}] [expr {max($y1b, $y2b)}]
    rect via3 [expr {$x - $h}] [expr {$y1a + 0.1}] [expr {$x + $h}] [expr {$y1b - 0.1}]
    rect via3 [expr {$x - $h}] [expr {$y2a + 0.1}] [expr {$x + $h}] [expr {$y2b - 0.1}]
}

# Metal2 from a gate bar or tie at Y1 to a Metal3 line Y2A..Y2B, via2 on the line
proc stub {x width y1 y2a y2b} {
    set h [expr {$width / 2.0}]
    rect metal2 [expr {$x - $h}] [expr {min($y1, $y2a)}] [expr {$x + $h}] [expr {max($y1, $y2b)}]
    rect via2 [expr {$x - $h}] $y2a [expr {$x + $h}] $y2b
}

# substrate or well tie: contact row at Y1..Y2, Metal1 taken up to YV for the via1
proc tie {kind x1 x2 y1 y2 yv1 yv2 xs} {
    if {$kind eq "p"} {
        rect psd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
        rect psc $x1 $y1 $x2 $y2
    } else {
        rect nsd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
        rect nsc $x1 $y1 $x2 $y2
    }
    rect metal1 [expr {$x1 - 0.05}] [expr {min($y1, $yv1) - 0.05}] [expr {$x2 + 0.05}] [expr {max($y2, $yv2) + 0.05}]
    rect via1 [expr {$xs - 0.15}] $yv1 [expr {$xs + 0.15}] $yv2
}

load dsh
box 0 0 0 0

# CAPACITOR ARRAY
# Columns D AP BP D AN BN D BN AN D BP AP D, rows 0 and 9 dummies. Every column is one
# capacitor, so each plate is one strip. Each active column has one dummy and one active
# neighbour, and the pattern maps onto itself when A and B or p and n are exchanged, so
# the plates see the same couplings as well as the same total capacitance.
set unit [magic::gencell_makecell sg13g2::cap_cmim w 12.857 l 12.857 doports 0]
set step 14.66
set half 7.03
set columns {D tap tbp D tan tbn D tbn tan D tbp tap D}
set bottoms {D bap bbp D ban bbn D bbn ban D bbp bap D}
set row0 $half
set row1 [expr {14.06 + 1.6 + $half}]   ;# wider gap below row 1 holds the bottom-plate via4
proc rowy {j} {
    global row0 row1 step
    if {$j == 0} {return $row0}
    return [expr {$row1 + ($j - 1) * $step}]
}
proc colx {i} {
    global half step
    return [expr {$half + $i * $step}]
}
set ncolumns [llength $columns]
set width [expr {($ncolumns - 1) * $step + 14.06}]
set east [expr {$width + 7.0}]   ;# vss spine
set top [expr {[rowy 9] + $half}]

for {set i 0} {$i < $ncolumns} {incr i} {
    for {set j 0} {$j < 10} {incr j} {
        place c${i}_$j $unit [colx $i] [rowy $j]
    }
}

# dummy ring, both plates on vss
foreach j {0 9} {
    set y [rowy $j]
    rect metal5 0 [expr {$y - $half}] $width [expr {$y + $half}]
    rect metal6 0.8 [expr {$y - 6.23}] [expr {$width - 0.8}] [expr {$y + 6.23}]
}
foreach i {0 3 6 9 12} {
    set x [colx $i]
    rect metal5 [expr {$x - $half}] 0 [expr {$x + $half}] $top
    rect metal6 [expr {$x - 6.23}] 0.8 [expr {$x + 6.23}] [expr {$top - 0.8}]
}

# active columns: bottom plate joined in Metal5, top plate in TopMetal1
for {set i 0} {$i < $ncolumns} {incr i} {
    if {[lindex $columns $i] eq "D"} continue
    set x [colx $i]
    rect metal5 [expr {$x - $half}] [expr {[rowy 1] - $half - 1.0}] [expr {$x + $half}] [expr {[rowy 8] + $half}]
    rect metal6 [expr {$x - 6.23}] [expr {[rowy 1] - 6.23}] [expr {$x + 6.23}] [expr {[rowy 8] + 6.23}]
}

# TOP-PLATE LINES
# TopMetal1 between vss shields, in an order that A and B or p and n exchange onto
# itself; every column exit crosses all of them
set tlines {vss tap tbp vss tan tbn vss}
set tline [dict create]
set vsstops {}
for {set n 0} {$n < 7} {incr n} {
    set y [expr {$top + 4.0 + 5.0 * $n}]
    set name [lindex $tlines $n]
    if {$name ne "vss"} {dict set tline $name $y} else {lappend vsstops $y}
    rect metal6 0 $y $width [expr {$y + 3.0}]
}
set tend [expr {$top + 4.0 + 5.0 * 6 + 3.0}]

# BOTTOM-PLATE LINES
# Metal3, in the same order as the top-plate lines
set blines {vss bap bbp vss ban bbn vss}
set bline [dict create]
set vssbottoms {}
for {set n 0} {$n < 7} {incr n} {
    set y [expr {-4.0 - 3.0 * $n}]
    set name [lindex $blines $n]
    if {$name ne "vss"} {dict set bline $name $y} else {lappend vssbottoms $y}
    rect metal3 0 $y [expr {$name eq "vss" ? $east + 1.5 : $width}] [expr {$y + 2.0}]
}
set bend -22.0

# COLUMN EXITS
# The column under each switch group carries on to it; its partner stops at the lines.
set groupcolumn {1 4 7 10}
set rowtop [rowy 8]
set ys -31.6   ;# centre of the south switches
for {set i 0} {$i < $ncolumns} {incr i} {
    set t [lindex $columns $i]
    if {$t eq "D"} continue
    set b [lindex $bottoms $i]
    set x [colx $i]
    set device [expr {[lsearch $groupcolumn $i] >= 0}]

    # top plate: TopVia2 on the strip, TopMetal2 north over the dummy row
    rect via6 [expr {$x - 1.5}] [expr {$rowtop + 2.0}] [expr {$x + 1.5}] [expr {$rowtop + 5.0}]
    set ty [dict get $tline $t]
    rect via6 [expr {$x - 1.5}] $ty [expr {$x + 1.5}] [expr {$ty + 3.0}]
    rect metal7 [expr {$x - 1.5}] [expr {$rowtop + 2.0}] [expr {$x + 1.5}] [expr {$device ? $tend + 4.7 : $tend}]

    # bottom plate: via4 clear of the MIM, Metal4 south under the dummy row
    set y4 [expr {[rowy 1] - $half}]
    rect via4 [expr {$x - 2.0}] [expr {$y4 - 0.75}] [expr {$x + 2.0}] [expr {$y4 - 0.25}]
    set by [dict get $bline $b]
    rect via3 [expr {$x - 2.0}] [expr {$by + 0.1}] [expr {$x + 2.0}] [expr {$by + 1.9}]
    rect metal4 [expr {$x - 2.0}] [expr {$device ? $ys + 0.6 : $bend}] [expr {$x + 2.0}] [expr {$y4 - 0.25}]
}

# PHASE AND SIGNAL LINES
# Every phase line and the x lines run between vss shields, so each sees the same
# neighbours whichever path it serves; the plates float after sampling and pick up any
# difference as an A/B offset.
set xr [expr {$width - 4.0}]
set shields {}
set ny0 [expr {$tend + 5.0}]
set nlines {vss vdd inp inn vss xp vss xn vss}
set nline [dict create]
for {set n 0} {$n < [llength $nlines]} {incr n} {
    set y [expr {$ny0 + 1.6 * $n}]
    set name [lindex $nlines $n]
    if {$name eq "vss"} {
        lappend shields [list $y 1.0]
    }
    if {![dict exists $nline $name]} {dict set nline $name $y}
    rect metal3 0 $y [expr {$name eq "vss" ? $east + 1.5 : $xr}] [expr {$y + 1.0}]
}
set nb [expr {$ny0 + 1.6 * [llength $nlines] - 9.6}]   ;# base of the north tie row
set yc [expr {$nb + 14.2}]   ;# centre of the north switches
set ngates {p1 p2 p1b p2b p1d p2d p1db p2db}
set gline [dict create]
for {set n 0} {$n < 8} {incr n} {
    lappend shields [list [expr {$yc + 3.4 + 1.4 * $n}] 0.3]
    set y [expr {$yc + 4.0 + 1.4 * $n}]
    dict set gline [lindex $ngates $n] $y
    rect metal3 -29.5 $y $xr [expr {$y + 0.5}]
}
lappend shields [list [expr {$yc + 3.4 + 1.4 * 8}] 0.3]

# south: vcms and vss rails above the switches, shielded gate lines below them
set sline [dict create vcms -25.5 vss -27.1]
rect metal3 0 -25.5 $xr -24.5
lappend shields {-27.1 1.0}
set sgates {p1d p2d p1db p2db p1 p2}
set sgline [dict create]
for {set n 0} {$n < 6} {incr n} {
    lappend shields [list [expr {$ys - 3.7 - 1.4 * $n}] 0.3]
    set y [expr {$ys - 4.5 - 1.4 * $n}]
    dict set sgline [lindex $sgates $n] $y
    rect metal3 -29.5 $y $xr [expr {$y + 0.5}]
}
lappend shields [list [expr {$ys - 3.7 - 1.4 * 6}] 0.3]
foreach shield $shields {
    lassign $shield y h
    rect metal3 -29.5 $y [expr {$east + 1.5}] [expr {$y + $h}]
}

# phases used on both sides meet west of the array, each Metal4 riser between two vss
# risers that tie the shields together
set west 0
foreach name {p1 p2 p1d p2d p1db p2db} {
    set x [expr {-12.5 - 3.0 * $west}]
    set a [dict get $sgline $name]
    set b [dict get $gline $name]
    drop $x 1.0 $a [expr {$a + 0.5}] $b [expr {$b + 0.5}]
    incr west
}
set low [lindex [lsort -real -index 0 $shields] 0 0]
set high [lindex [lsort -real -index 0 $shields] end 0]
for {set k 0} {$k <= $west} {incr k} {
    set x [expr {-11.0 - 3.0 * $k}]
    rect metal4 [expr {$x - 0.25}] $low [expr {$x + 0.25}] [expr {$high + 0.3}]
    foreach shield $shields {
        lassign $shield y h
        rect via3 [expr {$x - 0.25}] [expr {$y + 0.05}] [expr {$x + 0.25}] [expr {$y + $h - 0.05}]
    }
}

# TOP-PLATE SWITCHES
# one group a capacitor: X switch, input NMOS, top-plate dummy, then the input PMOS and
# the X switch PMOS in one NWell; the t bus joins every top-plate terminal of the group
set input_fingers 14
set pmos_fingers 12
set dummy_fingers 1
set groups {
    {1 tap inp xp p1 p1b p2d p2db}
    {4 tan inn xn p1 p1b p2d p2db}
    {7 tbn inn xn p2 p2b p1d p1db}
    {10 tbp inp xp p2 p2b p1d p1db}
}
set index 0
foreach group $groups {
    lassign $group column t in x gn gp gxn gxp
    set xc [colx $column]
    set x0 [expr {$xc - 19.69}]
    set yx [expr {$yc - 1.3}]

    # devices
    set xn [expr {$x0 + 1.5}]
    set tn [expr {$x0 + 8.25}]
    set dn [expr {$x0 + 16.425}]
    set tp [expr {$x0 + 25.75}]
    set xp [expr {$x0 + 32.4}]
    mos xxn$index sg13_lv_nmos 1.5 1 $xn $yx
    mos xtn$index sg13_lv_nmos $finger $input_fingers $tn $yc
    mos xtd$index sg13_lv_nmos $finger $dummy_fingers $dn $yc
    mos xtp$index sg13_lv_pmos $finger $pmos_fingers $tp $yc
    mos xxp$index sg13_lv_pmos 1.5 1 $xp $yx
    rect nwell [expr {$x0 + 19.6}] [expr {$nb + 9.1}] [expr {$x0 + 33.4}] [expr {$yc + 3.0}]

    # t bus on the south half, input buses on the north half
    rect metal3 [expr {$xn + 0.155}] [expr {$yc - 2.0}] [expr {$xp - 0.155}] [expr {$yc - 0.5}]
    bus $tn $yc $input_fingers -1 [odds $input_fingers]
    bus $dn $yc $dummy_fingers -1 [alls $dummy_fingers]
    bus $tp $yc $pmos_fingers -1 [odds $pmos_fingers]
    rect via2 [expr {$xn + 0.155}] [expr {$yc - 1.9}] [expr {$xn + 0.355}] [expr {$yc - 0.9}]
    rect via2 [expr {$xp - 0.355}] [expr {$yc - 1.9}] [expr {$xp - 0.155}] [expr {$yc - 0.9}]
    bus $tn $yc $input_fingers 1 [evens $input_fingers]
    bus $tp $yc $pmos_fingers 1 [evens $pmos_fingers]

    # X switch pads to the x line
    rect metal3 [expr {$xn - 1.3}] [expr {$yc - 1.9}] [expr {$xn - 0.155}] [expr {$yc - 0.9}]
    rect via2 [expr {$xn - 0.355}] [expr {$yc - 1.9}] [expr {$xn - 0.155}] [expr {$yc - 0.9}]
    rect metal3 [expr {$xp + 0.155}] [expr {$yc - 1.9}] [expr {$xp + 1.3}] [expr {$yc - 0.9}]
    rect via2 [expr {$xp + 0.155}] [expr {$yc - 1.9}] [expr {$xp + 0.355}] [expr {$yc - 0.9}]
    set lx [dict get $nline $x]
    drop [expr {$xn - 0.9}] 0.6 $lx [expr {$lx + 1.0}] [expr {$yc - 1.9}] [expr {$yc - 0.9}]
    drop [expr {$xp + 0.9}] 0.6 $lx [expr {$lx + 1.0}] [expr {$yc - 1.9}] [expr {$yc - 0.9}]

    # input line to both input switches
    set li [dict get $nline $in]
    drop [expr {$tn - 2.0}] 1.0 $li [expr {$li + 1.0}] [expr {$yc + 0.5}] [expr {$yc + 2.0}]
    drop [expr {$tp + 2.0}] 1.0 $li [expr {$li + 1.0}] [expr {$yc + 0.5}] [expr {$yc + 2.0}]

    # top plate comes down from TopMetal2 to the t bus
    set sy [expr {$tend + 1.7}]
    rect metal6 [expr {$xc - 1.5}] $sy [expr {$xc + 5.0}] [expr {$sy + 3.0}]
    rect via6 [expr {$xc - 1.5}] $sy [expr {$xc + 1.5}] [expr {$sy + 3.0}]
    rect metal5 [expr {$xc + 2.4}] [expr {$sy + 0.2}] [expr {$xc + 5.0}] [expr {$sy + 2.8}]
    rect via5 [expr {$xc + 2.5}] [expr {$sy + 1.0}] [expr {$xc + 3.5}] [expr {$sy + 2.0}]
    rect via4 [expr {$xc + 3.9}] [expr {$sy + 1.0}] [expr {$xc + 4.9}] [expr {$sy + 2.0}]
    rect metal4 [expr {$xc + 3.9}] [expr {$sy + 1.0}] [expr {$xc + 4.9}] [expr {$yc - 0.6}]
    rect via3 [expr {$xc + 3.9}] [expr {$yc - 1.9}] [expr {$xc + 4.9}] [expr {$yc - 0.6}]

    # gates
    foreach {dx name} [list $xn $gxn $xp $gxp] {
        set y [dict get $gline $name]
        stub $dx 0.2 [expr {$yx + 0.8}] $y [expr {$y + 0.5}]
    }
    foreach {dx fingers name} [list $tn $input_fingers $gn $dn $dummy_fingers $gp $tp $pmos_fingers $gp] {
        set y [dict get $gline $name]
        stub [gatex $dx $fingers] 0.3 [expr {$yc + 2.6}] $y [expr {$y + 0.5}]
    }

    # substrate tie under the NMOS, well tie under the PMOS
    set lv [dict get $nline vss]
    set ld [dict get $nline vdd]
    tie p [expr {$x0 + 1.0}] [expr {$x0 + 17.85}] [expr {$nb + 10.0}] [expr {$nb + 10.36}] \
        [expr {$nb + 10.5}] [expr {$nb + 10.8}] [expr {$x0 + 10.0}]
    stub [expr {$x0 + 10.0}] 0.3 [expr {$nb + 10.8}] $lv [expr {$lv + 1.0}]
    tie n [expr {$x0 + 20.2}] [expr {$x0 + 32.8}] [expr {$nb + 9.6}] [expr {$nb + 10.46}] \
        [expr {$nb + 10.5}] [expr {$nb + 10.8}] [expr {$x0 + 29.0}]
    stub [expr {$x0 + 29.0}] 0.3 [expr {$nb + 10.8}] $ld [expr {$ld + 1.0}]
    incr index
}

# BOTTOM-PLATE SWITCHES
# common-mode switch and return switch under the column that carries the bottom plate down;
# the north bus joins the bottom-plate terminals of the group
set groups {
    {1 p1d p2}
    {4 p1d p2}
    {7 p2d p1}
    {10 p2d p1}
}
set index 0
foreach group $groups {
    lassign $group column gc gr
    set xc [colx $column]
    set cx [expr {$xc - 2.5}]
    set rx [expr {$xc + 4.7}]
    mos xbc$index sg13_lv_nmos $finger 1 $cx $ys 1
    mos xbr$index sg13_lv_nmos $finger 4 $rx $ys 1

    # bottom-plate bus on the north half, joined to the column exit
    rect metal3 [expr {[strip $cx 1 0] - 0.15}] [expr {$ys + 0.5}] [expr {[strip $rx 4 4] + 0.15}] [expr {$ys + 2.0}]
    bus $cx $ys 1 1 {0}
    bus $rx $ys 4 1 [evens 4]
    rect via3 [expr {$xc - 1.9}] [expr {$ys + 0.6}] [expr {$xc + 1.9}] [expr {$ys + 1.9}]

    # vcms on the south halves
    bus $cx $ys 1 -1 {1}
    rect metal3 [expr {$cx - 2.0}] [expr {$ys - 2.0}] [expr {[strip $cx 1 1] + 0.15}] [expr {$ys - 0.5}]
    bus $rx $ys 4 -1 [odds 4]
    set lc [dict get $sline vcms]
    drop [expr {$cx - 1.5}] 1.0 [expr {$ys - 2.0}] [expr {$ys - 0.5}] $lc [expr {$lc + 1.0}]
    drop [expr {$rx + 0.6}] 0.6 [expr {$ys - 2.0}] [expr {$ys - 0.5}] $lc [expr {$lc + 1.0}]

    # gates
    foreach {x fingers name} [list $cx 1 $gc $rx 4 $gr] {
        set y [dict get $sgline $name]
        stub [gatex $x $fingers] 0.3 [expr {$ys - 2.6}] $y [expr {$y + 0.5}]
    }

    # substrate tie above the switches
    tie p [expr {[strip $cx 1 0] - 0.15}] [expr {[strip $rx 4 4] + 0.15}] [expr {$ys + 3.24}] [expr {$ys + 3.6}] \
        [expr {$ys + 3.7}] [expr {$ys + 4.0}] [expr {$xc + 3.0}]
    set lv [dict get $sline vss]
    stub [expr {$xc + 3.0}] 0.3 [expr {$ys + 3.7}] $lv [expr {$lv + 1.0}]
    incr index
}

# ACROSS-PLATES SWITCHES
# Each path's switch sits on a dummy column between its two groups, path B's six columns east
# of path A's, with the p plate on the north bus and the n plate on the south one. The risers
# from the plate lines all start above the top line, so each crosses every line.
set across_fingers 9
set across {
    {3 bap ban p1d}
    {9 bbp bbn p2d}
}
set index 0
foreach device $across {
    lassign $device column p n gate
    set ax [colx $column]
    mos xba$index sg13_lv_nmos $finger $across_fingers $ax $ys 1
    bus $ax $ys $across_fingers 1 [evens $across_fingers]
    bus $ax $ys $across_fingers -1 [odds $across_fingers]

    set riser [expr {$bend + 3.0 * 7 - 1.0}]
    set offset [expr {min(3.0, 0.255 * $across_fingers - 0.6)}]
    foreach {x name ya yb} [list [expr {$ax - $offset}] $p [expr {$ys + 0.5}] [expr {$ys + 2.0}] \
                               [expr {$ax + $offset}] $n [expr {$ys - 2.0}] [expr {$ys - 0.5}]] {
        set y [dict get $bline $name]
        rect metal4 [expr {$x - 0.5}] $ya [expr {$x + 0.5}] $riser
        rect via3 [expr {$x - 0.5}] [expr {$y + 0.1}] [expr {$x + 0.5}] [expr {$y + 1.9}]
        rect via3 [expr {$x - 0.5}] [expr {$ya + 0.1}] [expr {$x + 0.5}] [expr {$yb - 0.1}]
    }

    set y [dict get $sgline $gate]
    stub [gatex $ax $across_fingers] 0.3 [expr {$ys - 2.6}] $y [expr {$y + 0.5}]

    tie p [expr {[strip $ax $across_fingers 0] - 0.15}] [expr {[strip $ax $across_fingers $across_fingers] + 0.15}] [expr {$ys + 3.24}] [expr {$ys + 3.6}] \
        [expr {$ys + 3.7}] [expr {$ys + 4.0}] $ax
    set lv [dict get $sline vss]
    stub $ax 0.3 [expr {$ys + 3.7}] $lv [expr {$lv + 1.0}]
    incr index
}

# VSS
# ring, shields and tie rails meet on one Metal4 spine east of the array
set ex $east
rect metal4 [expr {$ex - 0.5}] $low [expr {$ex + 0.5}] [expr {$high + 0.3}]
foreach shield $shields {
    lassign $shield y h
    rect via3 [expr {$ex - 0.5}] [expr {$y + 0.05}] [expr {$ex + 0.5}] [expr {$y + $h - 0.05}]
}
foreach y $vssbottoms {
    rect via3 [expr {$ex - 0.5}] [expr {$y + 0.1}] [expr {$ex + 0.5}] [expr {$y + 1.9}]
}
foreach y $vsstops {
    rect metal6 $width $y [expr {$ex - 0.7}] [expr {$y + 3.0}]
    rect metal5 [expr {$ex - 2.1}] [expr {$y + 0.3}] [expr {$ex + 1.0}] [expr {$y + 2.7}]
    rect via5 [expr {$ex - 2.0}] [expr {$y + 1.0}] [expr {$ex - 1.0}] [expr {$y + 2.0}]
    rect via4 [expr {$ex - 0.5}] [expr {$y + 1.0}] [expr {$ex + 0.5}] [expr {$y + 2.0}]
}
rect metal5 $width 60.0 [expr {$ex + 1.0}] 75.0
rect metal6 [expr {$width - 1.66}] 62.0 [expr {$width + 2.84}] 73.0
rect via5 [expr {$width + 1.34}] 64.0 [expr {$width + 2.34}] 71.0
rect via4 [expr {$ex - 0.5}] 62.0 [expr {$ex + 0.5}] 73.0

# PORTS
foreach name {vss vdd inp inn xp xn} {
    set y [dict get $nline $name]
    pin $name metal3 0.2 [expr {$y + 0.2}] 1.0 [expr {$y + 0.8}]
}
pin vcms metal3 0.2 -25.3 1.0 -24.7
foreach name $ngates {
    set y [dict get $gline $name]
    pin $name metal3 -9.8 [expr {$y + 0.1}] -9.0 [expr {$y + 0.4}]
}

# the generator cells and dsh.gds land in the working folder (build/layout under make gds)
select top cell
writeall force
gds write dsh.gds
quit -noprompt
