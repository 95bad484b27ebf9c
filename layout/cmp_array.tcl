# Monwin comparator array, drawn in Magic with the kit's device generators (IHP SG13G2).
# Run from build/layout (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         ../../layout/cmp_array.tcl
# It writes cmp_unit.gds (and the .mag views) into the current folder; the Makefile then adds the
# EXTBlock layer over the rppd resistors, which Magic does not write (tool notes, "Layout and flow").
#
# Drawing scheme of a cell: devices stand in rows, each device one finger of the schematic's device
# (nf = 1, its own guard ring), so a pair can be split and interleaved freely; LVS merges the parallel
# fingers back (w adds). Every row has a gate channel above it and a source/drain channel below it.
# A terminal reaches its net by one straight Metal2 stub (gates up, sources and drains down) to its
# net's Metal3 track in that channel; a net in more than one channel is joined by one straight Metal4
# spine in the lane field at the cell's left. The guard rings of a row sit on one Metal1 rail, tied
# to vss (nMOS) or vdd (pMOS). Resistor heads and capacitor plates reach their tracks by Metal2 stubs
# in their own columns, right of the rows. The ports shared along a row of units (inputs, clocks,
# group controls, biases, supplies) run on full-width tracks, so units that abut join them.
#
# Drawn so far: the unit comparator (cmp_unit). The ladder (strings A and B side by side, running in
# opposite directions) and the array (two rows of units with the strings between them, a dummy unit
# at each row end) are the next procedures.

set G 0.005 ;# manufacturing grid, um

proc snap {v} { return [expr {round($v / $::G) * $::G}] }
proc bx {x1 y1 x2 y2} {
    box values [snap [expr {min($x1,$x2)}]] [snap [expr {min($y1,$y2)}]] \
        [snap [expr {max($x1,$x2)}]] [snap [expr {max($y1,$y2)}]]
}
proc rect {layer x1 y1 x2 y2} { bx $x1 $y1 $x2 $y2; paint $layer }

# vias of 0.2 um (Magic's contact size) with the kit's enclosures: the lower metal 0.29 x 0.2,
# the upper 0.2 x 0.29 (as the kit's via1_draw .. via4_draw)
proc via {cut lo hi x y} {
    rect $lo [expr {$x-0.145}] [expr {$y-0.105}] [expr {$x+0.145}] [expr {$y+0.105}]
    rect $hi [expr {$x-0.105}] [expr {$y-0.145}] [expr {$x+0.105}] [expr {$y+0.145}]
    rect $cut [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
proc v1 {x y} { via via1 metal1 metal2 $x $y }
proc v2 {x y} { via via2 metal3 metal2 $x $y }
proc v3 {x y} { via via3 metal3 metal4 $x $y }
proc v4 {x y} { via via4 metal5 metal4 $x $y }
# Metal3 and Metal4 of a stack, to their minimum area (0.144 um2)
proc pads {x y} {
    rect metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect metal4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}
proc m2v {x y1 y2} { rect metal2 [expr {$x-0.1}] $y1 [expr {$x+0.1}] $y2 }
proc m2h {y x1 x2} { rect metal2 $x1 [expr {$y-0.1}] $x2 [expr {$y+0.1}] }

# ---- leaf devices from the kit's generators, one cell per size; their pins are read back from
# the saved view (labels D S G B, R1 R2, C1 C2), in um about the cell's origin.
set ROWBAND {}
array set PIN {}
array set BBOX {}
proc mkdev {name type params} {
    load $name -silent
    box values 0 0 0 0
    sg13g2::${type}_draw [dict merge [sg13g2::${type}_defaults] $params]
    select top cell
    set ::BBOX($name) [box values]
    save $name
    set f [open $name.mag]
    set unit 0.01
    while {[gets $f line] >= 0} {
        if {[lindex $line 0] eq "magscale"} { set unit [expr {0.01 * [lindex $line 1] / [lindex $line 2]}] }
        if {[lindex $line 0] eq "rlabel"} {
            set ::PIN($name,[lindex $line end]) [list \
                [expr {([lindex $line 2] + [lindex $line 4]) * $unit / 2.0}] \
                [expr {([lindex $line 3] + [lindex $line 5]) * $unit / 2.0}]]
        }
    }
    close $f
}

# ---- the channel router's data: tracks a channel, spines a net
array set TRK {}   ;# TRK(channel,net) = track y
array set TX {}    ;# TX(channel,net) = {xmin xmax} reached on the track
array set CHNETS {}
proc track {ch net} {
    if {![info exists ::TRK($ch,$net)]} { error "no track for $net in channel $ch" }
    return $::TRK($ch,$net)
}
proc reach {ch net x} {
    if {[info exists ::TX($ch,$net)]} {
        lassign $::TX($ch,$net) a b
        set ::TX($ch,$net) [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
    } else { set ::TX($ch,$net) [list $x $x] }
}
# a terminal at (x, y) on Metal2 (the generators put Metal2 on every contact) to its track
proc stub {x y ch net} {
    set ty [track $ch $net]
    m2v $x $y $ty
    v2 $x $ty
    reach $ch $net $x
}

# ---- placement of a row of fingers: each entry {inst cell D G S}; returns the row's top
# Devices stand on the rail (guard rings' bottom edge on one line), left to right from x0.
proc row {cellname y0 x0 gap devs gch gnets sdch bulknet {well 0}} {
    # the rail's height above the row bottom: the largest ring-bottom offset of the row's cells
    set off 0
    foreach d $devs {
        set c [lindex $d 1]
        set off [expr {max($off, [lindex $::PIN($c,B) 1] - [lindex $::BBOX($c) 1])}]
    }
    set yrail [snap [expr {$y0 + $off}]]
    set x $x0
    set top $y0
    set terms {}
    load $cellname -silent
    foreach d $devs {
        lassign $d inst c nd ng ns
        lassign $::BBOX($c) bx1 by1 bx2 by2
        set cx [snap [expr {$x - $bx1}]]
        set cy [snap [expr {$yrail - [lindex $::PIN($c,B) 1]}]]
        getcell $c child 0 0 parent $cx $cy
        load $cellname -silent
        set top [expr {max($top, $cy + $by2)}]
        foreach {p n ch} [list D $nd $sdch S $ns $sdch G $ng $gch] {
            lassign $::PIN($c,$p) px py
            lappend terms [list [expr {$cx + $px}] [expr {$cy + $py}] $ch $n]
        }
        # a narrow finger's source and drain contacts are single cuts whose Metal1 is under the
        # minimum area (0.09 um2): widen each outward, away from the gate
        if {[lindex $::PIN($c,S) 0] - [lindex $::PIN($c,D) 0] > 0 && $by2 - $by1 < 3.0} {
            foreach p {D S} dir {-1 1} {
                lassign $::PIN($c,$p) px py
                set ax [expr {$cx + $px}]
                set ay [expr {$cy + $py}]
                rect metal1 [expr {$ax - 0.13 * $dir}] [expr {$ay - 0.15}] [expr {$ax + 0.25 * $dir}] [expr {$ay + 0.15}]
            }
        }
        set x [expr {$cx + $bx2 + $gap}]
    }
    lappend ::ROWBAND [list $y0 $top]
    set gtop [channel $gch [expr {$top + 0.3}] $gnets]
    foreach t $terms { stub {*}$t }
    # the rail on the rings' bottom edges, and its tie to the bulk net's track below, left of the row
    set xl [expr {$x0 - 0.8}]
    rect metal1 [expr {$xl - 0.145}] [expr {$yrail - 0.08}] [expr {$x - $gap}] [expr {$yrail + 0.08}]
    v1 $xl $yrail
    stub $xl $yrail $sdch $bulknet
    if {$well} {
        rect nwell $x0 $y0 [expr {$x - $gap}] $top
    }
    return [list $gtop [expr {$x - $gap}]]
}

# channel: its nets in track order, from y0 up; returns the channel's top
proc channel {ch y0 nets} {
    set ::CHNETS($ch) $nets
    set ::CHY0($ch) $y0
    set i 0
    foreach n $nets {
        set ::TRK($ch,$n) [snap [expr {$y0 + 0.7 + 0.5 * $i}]]
        incr i
    }
    return [snap [expr {$y0 + 0.7 + 0.5 * max($i - 1, 0) + 0.7}]]
}

# draws every track over the x range its terminals and spine reach, joins the channels of a net by
# its Metal4 spine in the lane field, and labels the ports on their first track
proc finish {cellname lanex spinenets xleft xright ports fullwidth} {
    load $cellname -silent
    set lane 0
    foreach net $spinenets {
        set lx [snap [expr {$lanex + 0.5 * $lane}]]
        incr lane
        set ys {}
        foreach key [array names ::TRK *,$net] {
            set ch [lindex [split $key ,] 0]
            set ty $::TRK($key)
            lappend ys $ty
            reach $ch $net $lx
            v3 $lx $ty
        }
        rect metal4 [expr {$lx - 0.1}] [expr {[tcl::mathfunc::min {*}$ys] - 0.145}] \
            [expr {$lx + 0.1}] [expr {[tcl::mathfunc::max {*}$ys] + 0.145}]
    }
    foreach key [array names ::TRK] {
        lassign [split $key ,] ch net
        if {![info exists ::TX($key)]} { error "track $net in $ch reaches nothing" }
        lassign $::TX($key) a b
        set ty $::TRK($key)
        if {[lsearch $fullwidth $net] >= 0} { set a $xleft; set b $xright }
        rect metal3 [expr {$a - 0.145}] [expr {$ty - 0.1}] [expr {$b + 0.145}] [expr {$ty + 0.1}]
    }
    # ports: a label on metal3 at the left end of one track of each port net, in the schematic's order
    set i 0
    foreach p $ports {
        set keys [lsort [array names ::TRK *,$p]]
        if {$keys eq ""} { error "port $p has no track" }
        set key [lindex $keys 0]
        lassign $::TX($key) a b
        if {[lsearch $fullwidth $p] >= 0} { set a $xleft }
        set ty $::TRK($key)
        bx [expr {$a - 0.1}] [expr {$ty - 0.1}] [expr {$a + 0.1}] [expr {$ty + 0.1}]
        label $p FreeSans 0.2 0 0 0 c metal3
        port make [incr i]
    }
}

# nearest track of a net to a height y, over every channel: {channel y}
proc nearest {net y} {
    set best ""
    foreach key [array names ::TRK *,$net] {
        set d [expr {abs($::TRK($key) - $y)}]
        if {$best eq "" || $d < [lindex $best 0]} { set best [list $d [lindex [split $key ,] 0]] }
    }
    if {$best eq ""} { error "no track for $net" }
    return [lindex $best 1]
}
# a point at height y to the nearest track of its net: a Metal2 stub into that channel
proc tie {x y net} { stub $x $y [nearest $net $y] $net }
# a stack from Metal5 at (x, y) down to Metal2 (with its Metal3 and Metal4 pads), tied to its net
proc drop {x y net} {
    v4 $x $y
    v3 $x $y
    v2 $x $y
    pads $x $y
    tie $x $y $net
}

# ============================================================================================
# cmp_unit: the unit comparator (xschem/cmp_unit.sch): DDA preamp (pairs A and B), second stage,
# StrongARM latch, window/force logic; two rppd loads a stage, two MIM feedthrough cancellers.
# ============================================================================================
proc cmp_unit {} {
    # leaf cells: every finger of the schematic's devices (w = the schematic's w / ng)
    set nm sg13_lv_nmos
    set pm sg13_lv_pmos
    # guard rings 0.4 um from the gate's ends (the kit's deck wants 0.3 um of pSD space or enclosure
    # at the gate, which the generator's default ring misses) and gate contacts 0.40 um off the gate
    # (M1, Via1 and M2 spacing to the source and drain contacts of the narrow fingers)
    set mos {guard 1 topc 1 botc 0 nf 1 set_y_to_guard 0.40 gate_to_polycont 0.40}
    mkdev n_in   $nm [dict merge $mos {w 5 l 2}]       ;# MA1 MA2 MB1 MB2: 20u/2u in 4 fingers
    mkdev n_tail $nm [dict merge $mos {w 2 l 1}]       ;# MTA MTB MT2F MT2S: 2u/1u, m = 3, 3, 1, 11
    mkdev n_sw   $nm [dict merge $mos {w 4 l 0.13}]    ;# MSW
    mkdev n_c    $nm [dict merge $mos {w 0.5 l 1}]     ;# MC1 MC2
    mkdev n_2    $nm [dict merge $mos {w 2.75 l 0.5}]  ;# M21 M22: 5.5u/0.5u in 2 fingers
    mkdev n_lt   $nm [dict merge $mos {w 2 l 0.13}]    ;# MLT
    mkdev n_l12  $nm [dict merge $mos {w 1.5 l 0.3}]   ;# ML1 ML2: 3u/0.3u in 2 fingers
    mkdev n_l34  $nm [dict merge $mos {w 1 l 0.13}]    ;# ML3 ML4
    mkdev n_015  $nm [dict merge $mos {w 0.15 l 0.13}] ;# NA NB NX1 NX2
    mkdev n_03   $nm [dict merge $mos {w 0.3 l 0.13}]  ;# NP NS NG
    mkdev p_b    $pm [dict merge $mos {w 6 l 1}]       ;# MBP MBN
    mkdev p_1    $pm [dict merge $mos {w 1 l 0.13}]    ;# ML5 ML6 MWP MWN
    mkdev p_05   $pm [dict merge $mos {w 0.5 l 0.13}]  ;# MR1..MR4
    mkdev p_a    $pm [dict merge $mos {w 0.15 l 0.2}]  ;# PA
    mkdev p_pb   $pm [dict merge $mos {w 0.15 l 0.5}]  ;# PB
    mkdev r_70   rppd {w 0.5 l 70 guard 0 bar 0}       ;# RL1 RL2 (straight, as the schematic's b = 0)
    mkdev r_29   rppd {w 0.5 l 29 guard 0 bar 0}       ;# R21 R22
    mkdev c_ff   cap_cmim {w 7.2 l 7.2}                ;# CFA CFB

    # rows, bottom to top: {inst cell D G S}
    set rows {}
    # tails: A and B alternate so their currents track along the row
    lappend rows [list 0 "" {
        {MTA0 n_tail ta vbn vss} {MTB0 n_tail tb vbn vss} {MTA1 n_tail ta vbn vss}
        {MTB1 n_tail tb vbn vss} {MTA2 n_tail ta vbn vss} {MTB2 n_tail tb vbn vss}
        {MT2F n_tail t2 vbn vss} {MSW n_sw t2 en t2s}}]
    lappend rows [list 0 "" {
        {MT2S0 n_tail t2s vbn vss} {MT2S1 n_tail t2s vbn vss} {MT2S2 n_tail t2s vbn vss}
        {MT2S3 n_tail t2s vbn vss} {MT2S4 n_tail t2s vbn vss} {MT2S5 n_tail t2s vbn vss}
        {MT2S6 n_tail t2s vbn vss} {MT2S7 n_tail t2s vbn vss} {MT2S8 n_tail t2s vbn vss}
        {MT2S9 n_tail t2s vbn vss} {MT2S10 n_tail t2s vbn vss}}]
    # pair A (vinp against tap a_k): fingers in ABBA ABBA, a common centroid along the row. In its gate
    # channel a vss track stands between the input and the tap: their coupling is feedthrough that the
    # MIM cancellers do not cancel (7.6 fF with the two tracks side by side)
    lappend rows [list 0 "" {
        {MA1a n_in p1n vinp ta} {MA2a n_in p1p vra ta} {MA2b n_in p1p vra ta} {MA1b n_in p1n vinp ta}
        {MA1c n_in p1n vinp ta} {MA2c n_in p1p vra ta} {MA2d n_in p1p vra ta} {MA1d n_in p1n vinp ta}} \
        {vra vss vinp}]
    # pair B (vinn against tap b_(64-k)): the same
    lappend rows [list 0 "" {
        {MB1a n_in p1p vinn tb} {MB2a n_in p1n vrb tb} {MB2b n_in p1n vrb tb} {MB1b n_in p1p vinn tb}
        {MB1c n_in p1p vinn tb} {MB2c n_in p1n vrb tb} {MB2d n_in p1n vrb tb} {MB1d n_in p1p vinn tb}} \
        {vrb vss vinn}]
    # clamps, second stage (ABBA) and latch
    lappend rows [list 0 "" {
        {MC1 n_c vdd p1n p1p} {MC2 n_c vdd p1p p1n}
        {M21a n_2 o2n p1p t2} {M22a n_2 o2p p1n t2} {M22b n_2 o2p p1n t2} {M21b n_2 o2n p1p t2}
        {MLT n_lt lt clk_g vss}
        {ML1a n_l12 x1 o2p lt} {ML2a n_l12 x2 o2n lt} {ML2b n_l12 x2 o2n lt} {ML1b n_l12 x1 o2p lt}
        {ML3 n_l34 ap an x1} {ML4 n_l34 an ap x2}}]
    # output latch and its window gating
    lappend rows [list 0 "" {
        {NA n_015 out qb vss} {NB n_015 qb out vss} {NX1 n_015 out x1 pm} {NX2 n_015 qb x2 qs}
        {NP n_03 pm clk_u hi} {NS n_03 qs clk_u qt} {NG n_03 qt hi vss}}]
    # pMOS: preamp bias loads, latch loads and resets, output pull-ups
    lappend rows [list 1 "vdd" {
        {MBP p_b p1p vbf vdd} {MBN p_b p1n vbf vdd} {ML5 p_1 ap an vdd} {ML6 p_1 an ap vdd}
        {MR1 p_05 ap clk_g vdd} {MR2 p_05 an clk_g vdd} {MR3 p_05 x1 clk_g vdd} {MR4 p_05 x2 clk_g vdd}
        {MWP p_1 out ap vdd} {MWN p_1 qb an vdd} {PA p_a out qb vdd} {PB p_pb qb out vdd}}]

    # the channels' nets, in track order: sources/drains and bulk below a row, gates above it
    set chans {}
    set r 0
    foreach rw $rows {
        lassign $rw well extra devs gorder
        set sd {}
        set g {}
        foreach d $devs {
            lassign $d inst c nd ng ns
            foreach n [list $nd $ns] { if {[lsearch $sd $n] < 0} { lappend sd $n } }
            if {[lsearch $g $ng] < 0} { lappend g $ng }
        }
        set bulk [expr {$well ? "vdd" : "vss"}]
        if {[lsearch $sd $bulk] < 0} { lappend sd $bulk }
        foreach n $extra { if {[lsearch $g $n] < 0} { lappend g $n } }
        if {$gorder ne ""} {
            foreach n $g { if {[lsearch $gorder $n] < 0} { error "row $r: gate order lacks $n" } }
            set g $gorder
        }
        lappend chans [list sd$r $sd] [list g$r $g]
        incr r
    }
    # a net in more than one channel gets a spine
    set count [dict create]
    foreach c $chans { foreach n [lindex $c 1] { dict incr count $n } }
    set spines {}
    dict for {n k} $count { if {$k > 1} { lappend spines $n } }

    set lanex 1.0
    set x0 [snap [expr {$lanex + 0.5 * [llength $spines] + 1.5}]]
    load cmp_unit -silent
    set y 0
    set xr $x0
    set r 0
    foreach rw $rows {
        lassign $rw well extra devs
        set y [channel sd$r $y [lindex $chans [expr {2 * $r}] 1]]
        lassign [row cmp_unit $y $x0 0.3 $devs g$r [lindex $chans [expr {2 * $r + 1}] 1] \
                     sd$r [expr {$well ? "vdd" : "vss"}] $well] y right
        set xr [expr {max($xr, $right)}]
        incr r
    }
    set ytop $y
    load cmp_unit -silent

    # feedthrough cancellers, right of the rows: CFA (vinn over tap a_k), CFB (vinp over tap b_(64-k)).
    # The top plate leaves on TopMetal1 to a stack on the left, the bottom plate on Metal5 to a stack
    # on the right; each stack reaches its net's nearest track by a Metal2 stub. The caps sit at the
    # height of the input pairs' rows, whose gate channels hold all four nets.
    set cx [snap [expr {$xr + 9.5}]]
    # (the stacks stand at the middle of a row's band, where no track runs)
    lassign [lindex $::ROWBAND 2] a b
    set yA [snap [expr {($a + $b) / 2.0}]]
    lassign [lindex $::ROWBAND 3] a b
    set yB [snap [expr {($a + $b) / 2.0}]]
    # each cap's stacks and stubs have their own x, since one cap's stub may pass the other's stack
    foreach {cy top bot off} [list $yA vinn vra 0 $yB vinp vrb 1.0] {
        getcell c_ff child 0 0 parent $cx $cy
        load cmp_unit -silent
        # bottom plate: Metal5 tab and stack 1.2 um right of the plate
        set sx [snap [expr {$cx + 5.6 + $off}]]
        rect metal5 [expr {$cx + 4.0}] [expr {$cy - 0.5}] [expr {$sx + 0.3}] [expr {$cy + 0.5}]
        drop $sx $cy $bot
        # top plate: TopMetal1 strip to a TopVia1 2 um left of the plate, then down to Metal2
        set tx [snap [expr {$cx - 6.5 - $off}]]
        rect metal6 [expr {$tx - 0.82}] [expr {$cy - 0.82}] [expr {$cx - 2.0}] [expr {$cy + 0.82}]
        rect metal6 [expr {$tx - 0.63}] [expr {$cy - 0.63}] [expr {$tx + 0.63}] [expr {$cy + 0.63}]
        rect via5 [expr {$tx - 0.31}] [expr {$cy - 0.31}] [expr {$tx + 0.31}] [expr {$cy + 0.31}]
        rect metal5 [expr {$tx - 0.5}] [expr {$cy - 0.5}] [expr {$tx + 0.5}] [expr {$cy + 0.5}]
        drop $tx $cy $top
    }

    # loads, right of the caps: straight rppd strings hanging from the top channel's vdd track;
    # the lower head reaches its net's nearest track through a stub 0.8 um right of the string
    set rx [snap [expr {$cx + 9.0}]]
    set ytr [snap [expr {$::CHY0(g6) - 0.3}]]
    foreach {c net} {r_70 p1p r_70 p1n r_29 o2p r_29 o2n} {
        lassign $::PIN($c,R1) r1x r1y
        lassign $::PIN($c,R2) r2x r2y
        set cy [snap [expr {$ytr - [lindex $::BBOX($c) 3]}]]
        getcell $c child 0 0 parent $rx $cy
        load cmp_unit -silent
        stub $rx [expr {$cy + $r1y}] g6 vdd
        set hy [expr {$cy + $r2y}]
        set sx [expr {$rx + 0.8}]
        m2h $hy $rx [expr {$sx + 0.1}]
        tie $sx $hy $net
        set rx [snap [expr {$rx + 2.0}]]
    }
    set xright [snap [expr {$rx + 0.5}]]

    set ports {vinp vinn vra vrb clk_u clk_g en hi vbn vbf out vdd vss}
    finish cmp_unit $lanex $spines 0 $xright $ports {vinp vinn clk_u clk_g en hi vbn vbf vdd vss}
    save cmp_unit
    return
}

cmp_unit
load cmp_unit -silent
select top cell
puts "cmp_unit: [box values] um"
gds write cmp_unit.gds
quit -noprompt
