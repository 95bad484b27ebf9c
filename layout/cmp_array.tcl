# Monwin comparator array, drawn in Magic with the kit's device generators (IHP SG13G2).
# Run from build/layout (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         ../../layout/cmp_array.tcl
# It writes cmp_unit.gds (and the .mag views) into the current folder; the Makefile then adds the
# EXTBlock layer over the rppd resistors, which Magic does not write (tool notes, "Layout and flow").
#
# Drawing scheme of a cell: the matched groups (input pairs, tails, bleeds, second stage and
# clamps) are multi-finger devices on shared diffusion, one guard ring around each group, a shorted
# dummy (gate, source and drain on one net) at each end of a group; the latch stands in four small
# rings (StrongARM nMOS and pMOS, output latch pMOS and nMOS), mirror images about the StrongARM's
# axis, its supply contacts strapped to their rings. Rows stand between channels of Metal3 tracks,
# in an order written out per channel (nets whose tracks do not meet may share one line); a
# terminal reaches its net's track by one straight Metal2 stub, and a net's tracks in several
# channels are joined by its Metal4 lane at an x written out per net.
# The preamp outputs have one channel (P) between the two input pairs, and their lanes run only
# from there to their loads and neutralisation caps. The ports shared along a row of units run on
# full-width TopMetal2 lines, each reached by one stack on its lane; the taps (vra, vrb) and out
# are labelled on their Metal3 tracks, and so is every inner net that has a track.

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
# Metal5 to TopMetal2 at (x, y): Magic's via5 (TopVia1, 0.42 um) and via6 (TopVia2, 0.9 um) areas
# hold the cut and the kit's enclosures (0.1 um of Metal5, 0.5 um of TopMetal1 and TopMetal2)
proc topstack {x y} {
    rect via5 [expr {$x-0.31}] [expr {$y-0.31}] [expr {$x+0.31}] [expr {$y+0.31}]
    rect metal6 [expr {$x-0.95}] [expr {$y-0.95}] [expr {$x+0.95}] [expr {$y+0.95}]
    rect via6 [expr {$x-0.95}] [expr {$y-0.95}] [expr {$x+0.95}] [expr {$y+0.95}]
}

# ---- leaf devices from the kit's generators, one cell per size; their pins are read back from
# the saved view (labels D S G B, R1 R2, C1 C2; a multi-finger cell's D0 and G0), in um about the
# cell's origin. PITCH is a multi-finger cell's contact pitch.
set ROWBAND {}
array set PIN {}
array set BBOX {}
array set PITCH {}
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
    if {[dict exists $params viagate] && [dict get $params viagate] == 0} { set ::NOGV($name) 1 }
    # contacts without the kit's Via1 (viadrn 0: the even ones, viasrc 0: the odd ones)
    foreach {key par} {viadrn 0 viasrc 1} {
        if {[dict exists $params $key] && [dict get $params $key] == 0} { lappend ::NOV($name) $par }
    }
    # the contacts' Metal1 length (w less the diffusion's enclosure, times the coverage diffcov)
    if {[dict exists $params w]} {
        set cov [expr {[dict exists $params diffcov] ? [dict get $params diffcov] / 100.0 : 1.0}]
        set ::CL($name) [expr {([dict get $params w] - 0.14) * $cov}]
    }
    if {[info exists ::PIN($name,D0)]} {
        set ::PITCH($name) [expr {2.0 * ([lindex $::PIN($name,G0) 0] - [lindex $::PIN($name,D0) 0])}]
    }
}
# ---- the channels' data: a net's track in a channel, its lane (Metal4 spine)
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
# a terminal at (x, y) on Metal2 (the generators put Metal2 on every contact) to its track; a stub
# that would touch another net's stub is an error
set STUBS {}
proc stub {x y ch net} {
    set ty [track $ch $net]
    set a [expr {min($y, $ty)}]
    set b [expr {max($y, $ty)}]
    foreach s $::STUBS {
        lassign $s sx sa sb sn
        if {$sn ne $net && abs($sx - $x) < 0.41 && $a < $sb + 0.35 && $sa < $b + 0.35} {
            error "stub of $net at ($x, $y) to $ty meets the stub of $sn at $sx ($sa .. $sb)"
        }
    }
    # a stub of the same net landing beside another on its track shares that one's Via2
    foreach s $::STUBS {
        lassign $s sx sa sb sn st
        if {$sn eq $net && $st == $ty && abs($sx - $x) > 0.001 && abs($sx - $x) < 0.45} {
            lappend ::STUBS [list $x $a $b $net $ty]
            m2v $x $y $ty
            rect metal2 [expr {min($x, $sx) - 0.1}] [expr {$ty - 0.145}] [expr {max($x, $sx) + 0.1}] [expr {$ty + 0.145}]
            return
        }
    }
    lappend ::STUBS [list $x $a $b $net $ty]
    m2v $x $y $ty
    v2 $x $ty
    reach $ch $net $x
}

# channel: its nets in track order, from y0 up ("-" leaves a track free, a|b puts nets whose tracks
# do not meet on one line); returns the channel's top
proc channel {ch y0 nets} {
    set ::CHNETS($ch) $nets
    set ::CHY0($ch) $y0
    set i 0
    foreach slot $nets {
        foreach n [split $slot |] {
            if {$n ne "-"} { set ::TRK($ch,$n) [snap [expr {$y0 + 0.7 + 0.5 * $i}]] }
        }
        incr i
    }
    return [snap [expr {$y0 + 0.7 + 0.5 * max($i - 1, 0) + 0.7}]]
}



# ---- a guard ring whose outer edge is (x1 y1 x2 y2): a 0.3 um tap diffusion with contact strips
# and Metal1 all round; nMOS groups get a substrate ring, pMOS groups an n-tap ring in an n-well
proc ring {well x1 y1 x2 y2} {
    lassign [expr {$well ? {nsd nsc} : {psd psc}}] d c
    set w 0.3
    foreach {a b e f} [list $x1 $y1 $x2 [expr {$y1+$w}]  $x1 [expr {$y2-$w}] $x2 $y2 \
                            $x1 $y1 [expr {$x1+$w}] $y2  [expr {$x2-$w}] $y1 $x2 $y2] {
        rect $d $a $b $e $f
        rect metal1 $a $b $e $f
    }
    # contact strips 0.16 wide, clear of the corners
    rect $c [expr {$x1+0.5}] [expr {$y1+0.07}] [expr {$x2-0.5}] [expr {$y1+0.23}]
    rect $c [expr {$x1+0.5}] [expr {$y2-0.23}] [expr {$x2-0.5}] [expr {$y2-0.07}]
    rect $c [expr {$x1+0.07}] [expr {$y1+0.5}] [expr {$x1+0.23}] [expr {$y2-0.5}]
    rect $c [expr {$x2-0.23}] [expr {$y1+0.5}] [expr {$x2-0.07}] [expr {$y2-0.5}]
    if {$well} { rect nwell [expr {$x1-0.35}] [expr {$y1-0.35}] [expr {$x2+0.35}] [expr {$y2+0.35}] }
}

# ---- a row of matched groups side by side, each group in its own ring: groups are
# {bulk well up {dev ...}}, a dev is {inst cell {contact nets, left to right} {gate nets} ?dir?}. A
# terminal whose net is in the group's list up reaches the channel above (chup), any other the channel
# below (chdn); a dummy's dir (up, dn) sends all its terminals one way; the ring's rail is tied to the bulk's track below at the ring's left end. Returns the row's
# top and right end.
# does a terminal go to the channel above? A group's up list names nets, or is *sd (contacts up,
# gates down) or *g (gates up, contacts down); a dummy's dir overrides both
proc goesup {up n gate dir} {
    if {$dir ne ""} { return [expr {$dir eq "up"}] }
    if {$up eq "*sd"} { return [expr {!$gate}] }
    if {$up eq "*g"} { return $gate }
    return [expr {[lsearch $up $n] >= 0}]
}
proc grow {cellname y0 x0 groups chdn chup {align bottom}} {
    set d 0.45   ;# ring to the devices' outline (the deck's pSD space at the gate ends)
    set rw 0.3
    load $cellname -silent
    set yb [expr {$y0 + $rw + $d}]
    set x $x0
    set top $yb
    set terms {}
    set rings {}
    set straps {}
    # devices stand on the row's bottom line, or hang from its top line (align top)
    set hmax 0
    foreach g $groups { foreach dv [lindex $g 3] { lassign $::BBOX([lindex $dv 1]) bx1 by1 bx2 by2; set hmax [expr {max($hmax, $by2 - $by1)}] } }
    set pw ""
    foreach g $groups {
        lassign $g bulk well up devs gap
        # groups 0.6 um apart, 0.8 um beside an n-well, or gap
        if {$pw ne ""} { set x [expr {$x + ($gap ne "" ? $gap : $well || $pw ? 0.8 : 0.6)}] }
        set pw $well
        set gx0 $x
        # (a pMOS cell's outline holds its n-well, 0.31 um beyond the diffusion: the ring keeps 0.45
        # um from the diffusion along the row)
        set x [expr {$x + $rw + $d - ($well ? 0.31 : 0)}]
        foreach dv $devs {
            lassign $dv inst c cn gn dir
            lassign $::BBOX($c) bx1 by1 bx2 by2
            set cx [snap [expr {$x - $bx1}]]
            set cy [snap [expr {$align eq "top" ? $yb + $hmax - $by2 : $yb - $by1}]]
            getcell $c child 0 0 parent $cx $cy
            load $cellname -silent
            set top [expr {max($top, $cy + $by2)}]
            set nt [llength $terms]
            set p [expr {[info exists ::PITCH($c)] ? $::PITCH($c) : 0}]
            lassign [expr {$p > 0 ? [list $::PIN($c,D0) $::PIN($c,G0)] : [list $::PIN($c,D) $::PIN($c,G)]}] c0 g0
            if {$p == 0} { set p [expr {[lindex $::PIN($c,S) 0] - [lindex $c0 0]}] }
            set k 0
            foreach n $cn {
                set tx [expr {$cx + [lindex $c0 0] + $k * $p}]
                set ty [expr {$cy + [lindex $c0 1]}]
                set goup [goesup $up $n 0 $dir]
                # in a latch row (*sd, *g) a contact on the bulk's net is strapped on Metal1 to the ring
                if {[string index $up 0] eq "*" && $n eq $bulk} {
                    set kv [expr {!([info exists ::NOV($c)] && [lsearch $::NOV($c) [expr {$k % 2}]] >= 0)}]
                    lappend straps [list $tx $ty $goup $kv]
                    incr k
                    continue
                }
                # a contact without the kit's Via1 gets one at its end toward its channel
                if {[info exists ::NOV($c)] && [lsearch $::NOV($c) [expr {$k % 2}]] >= 0} {
                    set ty [expr {$ty + ($goup ? 1 : -1) * ($::CL($c) / 2.0 - 0.105)}]
                    v1 $tx $ty
                }
                # a narrow contact's Metal1 to its minimum area, toward its channel
                if {[info exists ::M1EXT($c)]} {
                    set e [expr {$goup ? 1 : -1}]
                    rect metal1 [expr {$tx - 0.08}] [expr {$ty - 0.1 * $e}] [expr {$tx + 0.08}] [expr {$ty + 0.5 * $e}]
                }
                lappend terms [list $tx $ty [expr {$goup ? $chup : $chdn}] $n]
                incr k
            }
            # gates: without the kit's Via1 (viagate 0), a run of neighbouring gates on one net is
            # joined on Metal1 at its contacts and leaves by one Via1 and stub
            set ty [expr {$cy + [lindex $g0 1]}]
            set k 0
            while {$k < [llength $gn]} {
                set n [lindex $gn $k]
                set e $k
                if {[info exists ::NOGV($c)] && ![info exists ::NOJOIN($c)]} {
                    while {$e + 1 < [llength $gn] && [lindex $gn [expr {$e + 1}]] eq $n} { incr e }
                }
                set xa [expr {$cx + [lindex $g0 0] + $k * $p}]
                set xb [expr {$cx + [lindex $g0 0] + $e * $p}]
                set tx [expr {$cx + [lindex $g0 0] + ($k + ($e - $k) / 2) * $p}]
                if {[info exists ::NOGV($c)]} {
                    rect metal1 [expr {$xa - 0.15}] [expr {$ty - 0.16}] [expr {$xb + 0.15}] [expr {$ty + 0.16}]
                    v1 $tx $ty
                }
                lappend terms [list $tx $ty [expr {[goesup $up $n 1 $dir] ? $chup : $chdn}] $n]
                set k [expr {$e + 1}]
            }
            # a dummy's terminals (one net, one way) meet on Metal2 at its contacts' end toward the
            # channel and leave by one stub
            if {$dir ne ""} {
                set mine [lrange $terms $nt end]
                set terms [lrange $terms 0 [expr {$nt - 1}]]
                set ys {}
                set xs {}
                foreach t $mine { lappend ys [lindex $t 1]; lappend xs [lindex $t 0] }
                set yj [expr {$dir eq "up" ? [tcl::mathfunc::max {*}$ys] : [tcl::mathfunc::min {*}$ys]}]
                foreach t $mine { m2v [lindex $t 0] [lindex $t 1] $yj }
                rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.1}] [expr {$yj - 0.145}] \
                    [expr {[tcl::mathfunc::max {*}$xs] + 0.1}] [expr {$yj + 0.145}]
                lappend terms [list [lindex $xs 0] $yj [lindex $mine 0 2] [lindex $mine 0 3]]
            }
            set x [expr {$cx + $bx2 + 0.3}]
        }
        set x [expr {$x - 0.3 + $d + $rw - ($well ? 0.31 : 0)}]
        lappend rings [list $bulk $well $gx0 $x]
    }
    set ytop [snap [expr {$top + $d + $rw}]]
    foreach st $straps {
        lassign $st sx sy sup kv
        rect metal1 [expr {$sx - 0.08}] $sy [expr {$sx + 0.08}] [expr {$sup ? $ytop - 0.15 : $y0 + 0.15}]
        # (the kit's Metal2 on the contact, to its minimum area)
        if {$kv} { rect metal2 [expr {$sx - 0.12}] [expr {$sy + ($sup ? -0.145 : 0.145)}] [expr {$sx + 0.12}] [expr {$sup ? $ytop - 0.45 : $y0 + 0.45}] }
    }
    lappend ::ROWBAND [list $y0 $ytop $x]
    return [list $ytop $x $terms $rings]
}
# the stubs of a group row and its rings' ties, once both its channels stand
proc growwire {y0 y1 terms rings chdn {tieup ""}} {
    foreach t $terms { stub {*}$t }
    foreach r $rings {
        lassign $r bulk well a b
        ring $well $a $y0 $b $y1
        set tx [expr {$a + 0.15}]
        if {$tieup eq "lane"} {
            # by the ring's right side and a Metal3 jog to the bulk's lane
            set sx [expr {$b - 0.15}]
            set sy [snap [expr {($y0 + $y1) / 2.0}]]
            rect metal2 [expr {$sx - 0.2}] [expr {$sy - 0.2}] [expr {$sx + 0.2}] [expr {$sy + 0.2}]
            v1 $sx $sy
            v2 $sx $sy
            set lx $::LANE($bulk)
            rect metal3 [expr {min($sx, $lx) - 0.145}] [expr {$sy - 0.105}] [expr {max($sx, $lx) + 0.145}] [expr {$sy + 0.105}]
            v3 $lx $sy
            rect metal3 [expr {$lx - 0.2}] [expr {$sy - 0.2}] [expr {$lx + 0.2}] [expr {$sy + 0.2}]
            lappend ::SPY($bulk) $sy
        } elseif {$tieup ne ""} {
            v1 $tx [expr {$y1 - 0.15}]
            stub $tx [expr {$y1 - 0.15}] $tieup $bulk
        } else {
            v1 $tx [expr {$y0 + 0.15}]
            stub $tx [expr {$y0 + 0.15}] $chdn $bulk
        }
    }
}

# draws every track over the x range its terminals and spine reach; joins the tracks of a net by its
# Metal4 spine at its lane (LANE(net)), which also reaches the net's extra points (SPY(net): cap plates,
# a TopMetal2 line's stack); labels the ports in the schematic's order: on their TopMetal2 line where
# they have one (TOPLINE(net) = {y width}), else at the left end of their first track
proc finish {cellname xleft xright ports} {
    load $cellname -silent
    foreach net [array names ::LANE] {
        set lx $::LANE($net)
        set ys [expr {[info exists ::SPY($net)] ? $::SPY($net) : {}}]
        foreach key [array names ::TRK *,$net] {
            set ch [lindex [split $key ,] 0]
            set ty $::TRK($key)
            lappend ys $ty
            reach $ch $net $lx
            v3 $lx $ty
        }
        if {[info exists ::TOPLINE($net)]} {
            lassign $::TOPLINE($net) ly lw
            lappend ys $ly
            v4 $lx $ly
            topstack $lx $ly
            rect metal7 $xleft [expr {$ly - $lw / 2.0}] $xright [expr {$ly + $lw / 2.0}]
        }
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [expr {max([tcl::mathfunc::max {*}$ys], $y1 + 0.6)}]
        rect metal4 [expr {$lx - 0.105}] [expr {$y1 - 0.145}] [expr {$lx + 0.105}] [expr {$y2 + 0.145}]
    }
    foreach key [array names ::TRK] {
        lassign [split $key ,] ch net
        if {![info exists ::TX($key)]} { error "track $net in $ch reaches nothing" }
        foreach k2 [array names ::TRK $ch,*] {
            lassign $::TX($key) a1 b1
            lassign $::TX($k2) a2 b2
            set b1 [expr {max($b1, $a1 + 0.6)}]
            set b2 [expr {max($b2, $a2 + 0.6)}]
            if {$k2 ne $key && $::TRK($k2) == $::TRK($key) && $a2 < $b1 + 0.5 && $a1 < $b2 + 0.5} { error "tracks $key and $k2 meet" }
        }
        lassign $::TX($key) a b
        set ty $::TRK($key)
        if {$b - $a < 0.6} { set b [expr {$a + 0.6}] }
        rect metal3 [expr {$a - 0.145}] [expr {$ty - 0.105}] [expr {$b + 0.145}] [expr {$ty + 0.105}]
    }
    set i 0
    foreach p $ports {
        if {[info exists ::TOPLINE($p)]} {
            lassign $::TOPLINE($p) ly lw
            bx $xleft [expr {$ly - 0.5}] [expr {$xleft + 1.0}] [expr {$ly + 0.5}]
            label $p FreeSans 0.5 0 0 0 c metal7
        } else {
            set keys [lsort [array names ::TRK *,$p]]
            if {$keys eq ""} { error "port $p has no track" }
            set key [lindex $keys 0]
            lassign $::TX($key) a b
            set ty $::TRK($key)
            bx [expr {$a - 0.1}] [expr {$ty - 0.1}] [expr {$a + 0.1}] [expr {$ty + 0.1}]
            label $p FreeSans 0.2 0 0 0 c metal3
        }
        port make [incr i]
    }
    # inner nets named as in the schematic (the benches probe p1p, o2p, ta ...), labels only
    foreach key [lsort [array names ::TRK]] {
        lassign [split $key ,] ch net
        if {$net in $ports || [info exists done($net)]} { continue }
        set done($net) 1
        lassign $::TX($key) a b
        set ty $::TRK($key)
        bx [expr {$a - 0.1}] [expr {$ty - 0.1}] [expr {$a + 0.1}] [expr {$ty + 0.1}]
        label $net FreeSans 0.2 0 0 0 c metal3
    }
}


# ---- the loads: straight rppd strips lying along the row (the kit's cell turned by 90 degrees),
# their left heads on one line between the preamp outputs' lanes, 0.75 um apart (1.2 um where a head faces a longer strip, Sal.d):
# a dummy (both heads on vss), RL1 and RL2 with their outputs outermost, R21 and R22, a dummy.
# Segments of one resistor are joined head to head on Metal2 (right heads first). Every end is a
# left head and reaches its net's lane by a Metal3 jog. Returns the band's top.
proc loads {y0 n_rl n_r2} {
    set strips {{RD0 r_l vss}}
    for {set i 1} {$i <= $n_rl} {incr i} { lappend strips [list RL1 r_l [expr {$i == $n_rl ? "vdd" : $i == 1 ? "p1p" : ""}]] }
    for {set i $n_rl} {$i >= 1} {incr i -1} { lappend strips [list RL2 r_l [expr {$i == $n_rl ? "vdd" : $i == 1 ? "p1n" : ""}]] }
    for {set i $n_r2} {$i >= 1} {incr i -1} { lappend strips [list R21 r_2 [expr {$i == $n_r2 ? "vdd" : $i == 1 ? "o2p" : ""}]] }
    for {set i 1} {$i <= $n_r2} {incr i} { lappend strips [list R22 r_2 [expr {$i == $n_r2 ? "vdd" : $i == 1 ? "o2n" : ""}]] }
    lappend strips {RD1 r_l vss}
    load cmp_unit -silent
    set xl 4.05
    set y [expr {$y0 + 0.6}]
    set prev ""
    set pc ""
    set k 0
    foreach s $strips {
        lassign $s name c end
        if {$pc ne "" && $c ne $pc} { set y [expr {$y + 0.45}] }
        set y [snap $y]
        # the turned cell: R2 (its bottom head) at the left, R1 at the right
        set h [lindex $::PIN($c,R1) 1]
        set cx [snap [expr {$xl + $h}]]
        getcell $c 90 child 0 0 parent $cx $y
        load cmp_unit -silent
        set xr [expr {$cx + $h}]
        if {$name eq $prev} {
            if {$k % 2} { m2v $xr $py $y } else { m2v $xl $py $y }
            incr k
        } else { set k 1 }
        if {$end eq "vss"} { m2h $y $xl $xr }
        if {$end ne ""} {
            set lx $::LANE($end)
            rect metal2 [expr {$xl - 0.2}] [expr {$y - 0.2}] [expr {$xl + 0.2}] [expr {$y + 0.2}]
            v2 $xl $y
            rect metal3 [expr {$xl - 0.145}] [expr {$y - 0.105}] [expr {$lx + 0.145}] [expr {$y + 0.105}]
            v3 $lx $y
            lappend ::SPY($end) $y
        }
        set prev $name
        set pc $c
        set py $y
        set y [expr {$y + 0.75}]
    }
    return [snap [expr {$y - 0.75 + 0.6}]]
}

# ============================================================================================
# cmp_unit: the unit comparator (xschem/cmp_unit.sch): DDA preamp (pairs A and B), second stage,
# StrongARM latch, window/force logic; two rppd loads a stage, MIM feedthrough cancellers and
# neutralisation capacitors.
# ============================================================================================
proc cmp_unit {} {
    # ---- sizes (the schematic's); a size change is a one-line edit here
    set w_in 40;   set l_in 1     ;# MA1 MA2 MB1 MB2, each 4 fingers in an ABBA row of 8
    set w_bl 12;   set l_bl 2     ;# MBP MBN, each 2 fingers on its own drain
    set w_2 10;    set l_2 0.3    ;# M21 M22, each 4 fingers in an ABBA row of 8
    set w_t 2;     set l_t 1      ;# tail unit: MTA MTB 4, MT2F 1, MT2S 8
    set w_cf 7.2                  ;# CFA CFB (square)
    set w_cn 3.2;  set cn_out_top 0  ;# CNA CNB (square); 1: the output on the top plate
    set l_rl 40;   set n_rl 2     ;# RL1 RL2 in n_rl straight segments in series (n_rl, n_r2 even)
    set l_r2 37;   set n_r2 2     ;# R21 R22

    set nm sg13_lv_nmos
    set pm sg13_lv_pmos
    # multi-finger cells: no ring of their own (the group's ring), gate contacts on top (mt) or at
    # the bottom (mb), 0.40 um off the gate; cells whose contacts pass their gate contacts get a
    # 0.2 um Via1 of the script's own there (viagate 0) instead of the kit's wider one. The preamp
    # outputs' contacts carry Metal1 only, with one Via1 at their end (viasrc 0 on the pairs' odd
    # contacts, viadrn 0 on the bleeds' even ones); the contacts on the pairs, bleeds and second
    # stage cover the middle 12, 12 and 50 % of the finger: less Metal1 beside the gates.
    set mt {guard 0 topc 1 botc 0 gate_to_polycont 0.40}
    set mb {guard 0 topc 0 botc 1 gate_to_polycont 0.40}
    set q [list w [expr {$w_in / 4.0}] l $l_in]
    mkdev n_qa  $nm [dict merge $mt $q {nf 8 viasrc 0 viagate 0 diffcov 12}]  ;# pair A, gates up
    mkdev n_qb  $nm [dict merge $mb $q {nf 8 viasrc 0 viagate 0 diffcov 12}]  ;# pair B, gates down
    mkdev n_qd  $nm [dict merge $mb $q {nf 1 viagate 0}]   ;# their dummies (B: all down)
    mkdev n_qdt $nm [dict merge $mt $q {nf 1 viagate 0}]   ;# (A: all up)
    # bleeds: a dummy, MBP's two fingers, MBN's two, a dummy on one diffusion
    mkdev p_b   $pm [dict merge $mb [list w [expr {$w_bl / 2.0}] l $l_bl nf 6 viagate 0 viadrn 0 diffcov 12]]
    set s2 [list w [expr {$w_2 / 4.0}] l $l_2]
    mkdev n_2   $nm [dict merge $mb $s2 {nf 8 viagate 0 diffcov 50}]   ;# second stage, gates down
    mkdev n_2n  $nm [dict merge $mb $s2 {nf 2 viagate 0}]   ;# MNA MNB (Miller neutralisation), its end fingers
    mkdev n_c   $nm [dict merge $mb {w 0.5 l 1 nf 2 viagate 0}]   ;# MC1 MC2 on one vdd contact
    mkdev n_td  $nm [dict merge $mt [list w $w_t l $l_t nf 1 viagate 0]]
    mkdev n_t8  $nm [dict merge $mt [list w $w_t l $l_t nf 8]]
    mkdev n_t9  $nm [dict merge $mt [list w $w_t l $l_t nf 9]]
    mkdev n_sw  $nm [dict merge $mt {w 4 l 0.13 nf 1}]      ;# MSW
    # the latch: four rows, one ring each, devices of one size on shared diffusion. StrongARM: nMOS
    # gates down, pMOS gates up, their sources and drains in the channel between; output latch above
    # it: pMOS gates down (into the StrongARM pMOS gates' channel), nMOS gates up, their sources and
    # drains in the channel between
    set gdn {guard 0 topc 0 botc 1 gate_to_polycont 0.40 viagate 0}
    set gup {guard 0 topc 1 botc 0 gate_to_polycont 0.40 viagate 0}
    set sv {viasrc 0 viadrn 0 diffcov 50}  ;# contacts: Metal1 on half the finger, one Via1 at their end
    mkdev n_l12 $nm [dict merge $gdn $sv {w 1.5 l 0.4 nf 4}]   ;# ML1 ML1 ML2 ML2 on lt
    mkdev n_l1  $nm [dict merge $gdn $sv {w 1 l 0.13 nf 1}]    ;# ML3, ML4, MLT (two 1u fingers)
    mkdev p_l56 $pm [dict merge $gup $sv {w 1 l 0.13 nf 2}]    ;# ML5 ML6 on vdd
    mkdev p_r   $pm [dict merge $gup $sv {w 0.5 l 0.13 nf 2 diffcov 100}]  ;# MR3 MR1, MR2 MR4
    mkdev p_w   $pm [dict merge $gdn $sv {w 1 l 0.13 nf 2}]    ;# MWP MWN on vdd
    mkdev p_a   $pm [dict merge $gdn {w 0.15 l 0.2 nf 1}]  ;# PA
    mkdev p_pb  $pm [dict merge $gdn {w 0.15 l 0.5 nf 1}]  ;# PB
    mkdev n_xa  $nm [dict merge $gup {w 0.15 l 0.13 nf 2}] ;# NX1 NA, NB NX2
    mkdev n_03  $nm [dict merge $gup {w 0.3 l 0.13 nf 1}]  ;# NP
    mkdev n_sg  $nm [dict merge $gup {w 0.3 l 0.13 nf 2}]  ;# NS NG
    foreach c {n_l12 p_l56 p_r p_w n_xa n_sg} { set ::NOJOIN($c) 1 }
    foreach c {n_xa n_03 n_sg p_a p_pb} { set ::M1EXT($c) 1 }  ;# single-cut contacts
    mkdev r_l    rppd [list w 0.5 l [expr {$l_rl / double($n_rl)}] guard 0 bar 0]
    mkdev r_2    rppd [list w 0.5 l [expr {$l_r2 / double($n_r2)}] guard 0 bar 0]
    mkdev c_f    cap_cmim [list w $w_cf l $w_cf]
    mkdev c_n    cap_cmim [list w $w_cn l $w_cn]

    # ---- rows, bottom to top. A group row: {g {groups} channel-below channel-above x-offset tie align},
    # a group {bulk well {nets that go up, or *sd, *g} devs}, a device {inst cell {contact nets}
    # {gate nets} ?dir?}; tie up: the rings' rails go to the channel above, lane: to the bulk's lane;
    # align top: the devices hang from the row's top (pair B's row, so that the small ones stand at P).
    # The preamp outputs meet in one channel, P, between pair B (drawn upside down: its drains up)
    # with the bleeds, and pair A (drains down) with the second stage's gates and the clamps. Both
    # pairs put p1n on their outer drains and p1p on their inner ones, so that a drain of one faces
    # a drain of the other on the same net.
    set rows {}
    # tails, one mirror group on vbn: MTA and MTB interleaved (A B B A A B B A) on one diffusion, MT2F
    # the first finger of MT2S's; MSW beside them
    lappend rows [list g [list [list vss 0 {vbn} [list \
        {TD0 n_td {vss vss} {vss} up} \
        {MTAB n_t8 {ta vss tb vss ta vss tb vss ta} {vbn vbn vbn vbn vbn vbn vbn vbn}} \
        {MT2 n_t9 {t2 vss t2s vss t2s vss t2s vss t2s vss} {vbn vbn vbn vbn vbn vbn vbn vbn vbn}} \
        {TD1 n_td {vss vss} {vss} up}]] \
        [list vss 0 {en} {{MSW n_sw {t2 t2s} {en}}}]] t0 t1]
    # pair B (vinn against tap b_(64-k)): MB2 MB1 MB1 MB2, two fingers a drain; the bleeds MBN MBN
    # MBP MBP from vbf, their dummies' gates on vdd
    lappend rows [list g [list \
        [list vss 0 {p1p p1n} {{QBD0 n_qd {vss vss} {vss} dn} \
            {MB n_qb {tb p1n tb p1p tb p1p tb p1n tb} {vrb vrb vinn vinn vinn vinn vrb vrb}} \
            {QBD1 n_qd {vss vss} {vss} dn}}] \
        [list vdd 1 {p1p p1n} {{MBL p_b {vdd vdd p1n vdd p1p vdd vdd} {vdd vbf vbf vbf vbf vdd}}}]] t1 P 0 "" top]
    # pair A (vinp against tap a_k): MA1 MA2 MA2 MA1; the clamps (MC1 the left finger, MC2 the
    # right) and the second stage M22 M21 M21 M22 between MNA and MNB (the group's end fingers,
    # source and drain on one net). The pairs' sources leave away from P.
    lappend rows [list g [list \
        [list vss 0 {vinp vra ta} {{QAD0 n_qdt {vss vss} {vss} up} \
            {MA n_qa {ta p1n ta p1p ta p1p ta p1n ta} {vinp vinp vra vra vra vra vinp vinp}} \
            {QAD1 n_qdt {vss vss} {vss} up}}] \
        [list vss 0 {t2 o2n o2p vdd} {{MC n_c {p1p vdd p1n} {p1n p1p}} {MNA n_2n {o2p o2p o2p} {p1p p1p}} \
            {M2 n_2 {t2 o2p t2 o2n t2 o2n t2 o2p t2} {p1n p1n p1p p1p p1p p1p p1n p1n}} \
            {MNB n_2n {o2n o2n o2n} {p1n p1n}}}]] P a1 0 up]
    # the latch rows' x offsets (each row's mirror axis over the o2p, o2n lanes' middle) and lanes
    set XL 9.25
    set XP 10.28
    set XW 10.36
    set XN 9.97
    set LATCHLANES {ap an 1.8 qb out 0.8 x1 x2 2.8}  ;# left net, right net, distance from the axis
    # StrongARM and output latch, mirror images about the StrongARM's axis (x1, ap left; the output
    # latch's qb side left).
    # StrongARM nMOS: ML3, MLT, ML1 ML1 ML2 ML2, MLT, ML4
    lappend rows [list g [list [list vss 0 *sd {
        {ML3 n_l1 {ap x1} {an}} {MLTa n_l1 {vss lt} {clk_g}} {ML12 n_l12 {lt x1 lt x2 lt} {o2p o2p o2n o2n}}
        {MLTb n_l1 {lt vss} {clk_g}} {ML4 n_l1 {x2 an} {ap}}}]] lg lm $XL lane]
    # StrongARM pMOS: MR3 MR1, ML5 ML6, MR2 MR4
    lappend rows [list g [list [list vdd 1 *g {
        {MR31 p_r {x1 vdd ap} {clk_g clk_g}} {ML56 p_l56 {ap vdd an} {an ap}} {MR24 p_r {an vdd x2} {clk_g clk_g}}}]] \
        lm lp $XP lane]
    # output latch (its qb side left, its out side right, so that each write's gate stands over the
    # StrongARM gate of its net) pMOS: PB, MWN MWP, PA
    lappend rows [list g [list [list vdd 1 *sd {
        {PB p_pb {vdd qb} {out}} {MWNP p_w {qb vdd out} {an ap}} {PA p_a {out vdd} {qb}}}]] lp lq $XW lane]
    # output latch nMOS: NG NS, NX2 NB, NA NX1, NP
    lappend rows [list g [list [list vss 0 *g {
        {NGS n_sg {vss qt qs} {hi clk_u}} {NXB n_xa {qs qb vss} {x2 out}} {NXA n_xa {vss out pm} {qb x1}}
        {NP n_03 {pm hi} {clk_u}}}]] lq lr $XN lane]

    # the channels' nets, in the order given here (tracks from the bottom up), then as met
    array set CH {t0 {vss ta tb t2 t2s} t1 {vbn en vss tb vinn vrb vbf vdd} P {p1p - - - p1n}
                  a1 {vinp vss vra ta - o2n t2 o2p - vdd} lg {o2p|o2n - ap clk_g an}
                  lm {lt x1|x2 ap|an} lp {ap clk_g an - qb out} lq {out|qb - hi|qt - pm|qs} lr {hi - x1 x2 - qb clk_u out}}
    proc addnet {var n} { upvar $var l; if {[lsearch [split [join $l |] |] $n] < 0} { lappend l $n } }
    set r 0
    foreach rw $rows {
        lassign $rw kind groups dn upch xoff tieup
        foreach grp $groups {
            lassign $grp bulk well up devs
            foreach d $devs {
                set dir [lindex $d 4]
                foreach n [lindex $d 2] { addnet CH([expr {[goesup $up $n 0 $dir] ? $upch : $dn}]) $n }
                foreach n [lindex $d 3] { addnet CH([expr {[goesup $up $n 1 $dir] ? $upch : $dn}]) $n }
            }
            if {$tieup ne "lane"} { addnet CH([expr {$tieup eq "up" ? $upch : $dn}]) $bulk }
        }
        incr r
    }


    # lanes (Metal4 spines) over the rows: a net in more than one channel, every TopMetal2 port and
    # every cap plate's net. The preamp outputs' and the taps' lanes stand under their cap plates,
    # the TopMetal2 ports' right of the caps' TopMetal1.
    set tops {vss vbn vinn vinp vdd vbf clk_u clk_g en hi}  ;# (the clocks' and hi's lanes with no long lane beside them)
    # (lanes as the neutralisation caps' plate order needs: see the MIMs below)
    if {$cn_out_top} {
        array set ::LANE {p1p 1.8 p1n 7.8 vrb 12.0 vra 21.0}
        set xtop 26.0
    } else {
        array set ::LANE {p1p 2.55 p1n 5.55 vrb 12.0 vra 15.0}
        set xtop 19.0
    }
    # the tails' and the second stage's lanes apart from the taps' and each other (under the latch's axis:
    # o2p, o2n)
    array set ::LANE {ta 13.25 o2p 14.0 o2n 14.5 tb 16.25 t2 17.75}
    set lx $xtop
    foreach n $tops { set ::LANE($n) $lx; set lx [expr {$lx + 0.5}] }

    set x0 0.3
    load cmp_unit -silent
    set y 0
    set xr $x0
    set r 0
    set made {}
    foreach rw $rows {
        lassign $rw kind groups dn upch xoff tieup align
        if {[lsearch $made $dn] < 0} { set y [channel $dn $y $CH($dn)]; lappend made $dn }
        set y0 $y
        lassign [grow cmp_unit $y [expr {$x0 + ($xoff eq "" ? 0 : $xoff)}] $groups $dn $upch \
                     [expr {$align eq "" ? "bottom" : $align}]] y right terms rings
        set y [channel $upch [expr {$y + 0.3}] $CH($upch)]
        lappend made $upch
        growwire $y0 [lindex $::ROWBAND end 1] $terms $rings $dn [expr {$tieup eq "up" ? $upch : $tieup eq "lane" ? "lane" : ""}]
        set xr [expr {max($xr, $right)}]
        puts "row $r: to $y, right $right"
        if {$r == 2} { set y [loads $y $n_rl $n_r2] }
        incr r
    }
    set ytop $y
    load cmp_unit -silent

    # the latch's lanes, mirror images about the StrongARM's axis (the middle of lt's contacts)
    set xs {}
    foreach st $::STUBS { if {[lindex $st 3] eq "lt"} { lappend xs [lindex $st 0] } }
    set xc [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    puts "latch axis: $xc (o2p, o2n lanes $::LANE(o2p), $::LANE(o2n))"
    foreach {l r d} $LATCHLANES {
        set ::LANE($l) [snap [expr {$xc - $d}]]
        set ::LANE($r) [snap [expr {$xc + $d}]]
    }

    set xright [snap [expr {$xr + 0.3}]]
    puts "cmp_unit pitch: $xright um"

    # ---- TopMetal2 lines of the ports shared along a row of units, {y width}; vinp and vinn over
    # the neutralisation caps, between the preamp outputs' channel and the loads
    array set ::TOPLINE {vss {3.0 3.0} vbn {9.0 2.0} vbf {15.0 2.0} en {21.0 2.0}
                         vinp {37.0 2.0} vinn {47.0 2.0} vdd {57.0 3.0} clk_u {77.0 2.0} clk_g {81.0 2.0}
                         hi {87.0 2.0}}

    # ---- MIMs under the input lines. Neutralisation CNA (vinp onto p1p) and CNB (vinn onto p1n), by
    # the schematic's plate order: with the output on the top plate (cn_out_top 1) its TopMetal1
    # reaches a TopVia1 2.95 um left of the cap, over the output's lane, and the input's bottom plate
    # (Metal5) a TopVia1 and TopVia2 4.5 um right of the cap, under its line; with the input on top,
    # the cap stands over the output's lane, the top plate goes up to the line by a TopVia2 over the
    # cap and the bottom plate down to the lane by a Via4. Feedthrough cancellers CFB (vinp over the
    # tap b_(64-k)) and CFA (vinn over the tap a_k): top plate up to the line by a TopVia2 over the
    # cap, bottom plate down to the tap's lane by a Via4.
    set hn [lindex $::BBOX(c_n) 2]
    set hf [lindex $::BBOX(c_f) 2]
    foreach {line cn cf} {vinp p1p vrb vinn p1n vra} {
        set ly [lindex $::TOPLINE($line) 0]
        if {$cn_out_top} {
            set xn [expr {$::LANE($cn) + 2.95}]
            getcell c_n child 0 0 parent $xn $ly
            load cmp_unit -silent
            set tl [expr {$xn - 2.95}]
            rect metal6 [expr {$xn - $hn + 0.8}] [expr {$ly - $hn + 0.8}] [expr {$xn + $hn - 0.8}] [expr {$ly + $hn - 0.8}]
            rect metal6 [expr {$tl - 0.63}] [expr {$ly - 0.82}] $xn [expr {$ly + 0.82}]
            rect via5 [expr {$tl - 0.31}] [expr {$ly - 0.31}] [expr {$tl + 0.31}] [expr {$ly + 0.31}]
            v4 $tl $ly
            lappend ::SPY($cn) $ly
            set tr [expr {$xn + 4.5}]
            rect metal5 [expr {$xn + 2.0}] [expr {$ly - 0.5}] [expr {$tr + 0.31}] [expr {$ly + 0.5}]
            rect via5 [expr {$tr - 0.31}] [expr {$ly - 0.31}] [expr {$tr + 0.31}] [expr {$ly + 0.31}]
            rect metal6 [expr {$tr - 0.95}] [expr {$ly - 0.95}] [expr {$tr + 0.95}] [expr {$ly + 0.95}]
            rect via6 [expr {$tr - 0.95}] [expr {$ly - 0.95}] [expr {$tr + 0.95}] [expr {$ly + 0.95}]
            set xf [snap [expr {$tr + 0.31 + 0.21 + $hf}]]
            set tm [expr {$tr}]
        } else {
            set xn $::LANE($cn)
            getcell c_n child 0 0 parent $xn $ly
            load cmp_unit -silent
            set h [expr {$hn - 0.8}]
            rect metal6 [expr {$xn - $h}] [expr {$ly - $h}] [expr {$xn + $h}] [expr {$ly + $h}]
            rect via6 [expr {$xn - 0.95}] [expr {$ly - 0.95}] [expr {$xn + 0.95}] [expr {$ly + 0.95}]
            v4 $xn [expr {$ly - 1.0}]
            lappend ::SPY($cn) [expr {$ly - 1.0}]
            set xf [snap [expr {max($xn + $hn + 0.6, $::LANE(p1n) + 0.41) + $hf}]]
            set tm ""
        }
        getcell c_f child 0 0 parent $xf $ly
        load cmp_unit -silent
        set h [expr {$hf - 0.8}]
        if {$tm ne ""} { rect metal6 $tm [expr {$ly - 0.95}] [expr {$xf - $h}] [expr {$ly + 0.95}] }
        rect metal6 [expr {$xf - $h}] [expr {$ly - $h}] [expr {$xf + $h}] [expr {$ly + $h}]
        rect via6 [expr {$xf - 0.95}] [expr {$ly - 0.95}] [expr {$xf + 0.95}] [expr {$ly + 0.95}]
        v4 $::LANE($cf) [expr {$ly + 2.0}]
        lappend ::SPY($cf) [expr {$ly + 2.0}]
    }

    set ports {vinp vinn vra vrb clk_u clk_g en hi vbn vbf out vdd vss}
    finish cmp_unit 0 $xright $ports
    save cmp_unit
    return
}

cmp_unit
load cmp_unit -silent
select top cell
puts "cmp_unit: [box values] um"
gds write cmp_unit.gds
quit -noprompt
