# Monwin production trim procedure: the two 4-bit trim words at 1.2 V and 27 C, errors before and after.

# Back end (procedure/ngspice_backend.tcl, or a tester): BACKEND words LO HI; BACKEND codes {VIN ...} -> codes.
namespace eval ::monwin {
    variable lsb 0.0125
    variable nominal_words {3 3}
}

proc ::monwin::ideal {k} {
    variable lsb
    return [expr {($k - 32) * $lsb}]
}

proc ::monwin::check_word {name value} {
    if {![string is integer -strict $value] || $value < 0 || $value > 15} {
        error "trim: $name must be a whole number from 0 to 15, not '$value'"
    }
}

# The two searches, side by side (DR-1: each word moves its own end transition about 64 times more
# than the other, so trying both words at once changes the other end by at most 15/64 of a step).
# For each word, the largest word for which its end transition still lies on the outer side of its
# ideal level, by successive approximation from the MSB: for T_1 (trim_lo) "outer" means T_1 <= ideal,
# i.e. the code at the ideal level is >= 1; for T_63 (trim_hi) it means T_63 >= ideal, i.e. the code
# is <= 62. A larger word moves its end inward.
proc ::monwin::search {backend} {
    set lo 0
    set hi 0
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        set try_lo [expr {$lo | (1 << $bit)}]
        set try_hi [expr {$hi | (1 << $bit)}]
        {*}$backend words $try_lo $try_hi
        lassign [{*}$backend codes [list [ideal 1] [ideal 63]]] c1 c63
        if {$c1 >= 1} { set lo $try_lo }
        if {$c63 <= 62} { set hi $try_hi }
    }
    return [list $lo $hi]
}

# The levels at which the code first reaches each k of KS: bisections of the input between ideal
# T_k -/+ span, side by side (one level of each at a time).
proc ::monwin::transitions {backend ks {span 1.5} {steps 6}} {
    variable lsb
    set los {}
    set his {}
    foreach k $ks {
        lappend los [expr {[ideal $k] - $span * $lsb}]
        lappend his [expr {[ideal $k] + $span * $lsb}]
    }
    foreach k $ks lo $los code [{*}$backend codes $los] {
        if {$code >= $k} { error "trim: transition $k lies below [format %.4f $lo] V" }
    }
    foreach k $ks hi $his code [{*}$backend codes $his] {
        if {$code < $k} { error "trim: transition $k lies above [format %.4f $hi] V" }
    }
    for {set i 0} {$i < $steps} {incr i} {
        set mids [lmap lo $los hi $his {expr {($lo + $hi) / 2.0}}]
        set codes [{*}$backend codes $mids]
        set newlo {}
        set newhi {}
        foreach k $ks lo $los hi $his mid $mids code $codes {
            if {$code >= $k} { lappend newlo $lo; lappend newhi $mid } else { lappend newlo $mid; lappend newhi $hi }
        }
        set los $newlo
        set his $newhi
    }
    return [lmap lo $los hi $his {expr {($lo + $hi) / 2.0}}]
}

# Offset and gain error (LSB) at the words now set.
proc ::monwin::errors {backend} {
    variable lsb
    lassign [transitions $backend {1 63}] t1 t63
    set e1 [expr {($t1 - [ideal 1]) / $lsb}]
    set e63 [expr {($t63 - [ideal 63]) / $lsb}]
    return [list [expr {($e1 + $e63) / 2.0}] [expr {$e63 - $e1}] $e1 $e63]
}

# The procedure. Returns a dict: lo, hi (the words) and the errors before and after, each unless 0.
proc ::monwin::trim {backend {before 1} {after 1}} {
    variable nominal_words
    lassign $nominal_words lo0 hi0
    set result [dict create]
    if {$before} {
        {*}$backend words $lo0 $hi0
        dict set result before [errors $backend]
    }
    lassign [search $backend] lo hi
    check_word trim_lo $lo
    check_word trim_hi $hi
    dict set result lo $lo
    dict set result hi $hi
    {*}$backend words $lo $hi
    if {$after} {
        dict set result after [errors $backend]
    }
    return $result
}

proc ::monwin::format_report {result} {
    set lines [list "trim_lo = [dict get $result lo]" "trim_hi = [dict get $result hi]"]
    foreach when {before after} {
        if {[dict exists $result $when]} {
            lassign [dict get $result $when] off gain e1 e63
            lappend lines [format "%s_offset_lsb = %.4f" $when $off] [format "%s_gain_lsb = %.4f" $when $gain] \
                [format "%s_t1_err_lsb = %.4f" $when $e1] [format "%s_t63_err_lsb = %.4f" $when $e63]
        }
    }
    return [join $lines \n]
}

# Command line: tclsh procedure/trim.tcl [--no-report | --no-before] [--words LO HI] [--at VDD TEMP]
# On the transistor netlist through the ngspice back end (two sessions, one for each end; models from
# $SIGNOFF_HEADER if set, else the kit's typical corner), in the current folder. --no-report: the
# words only; --no-before: no errors before trim; --words: no search, the errors at these words;
# --at: the errors after trim at this supply and temperature, on sessions opened there once the
# search's have closed. Any failure exits non-zero with its reason.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    source [file join [file dirname [info script]] ngspice_backend.tcl]
    set before 1
    set after 1
    set words {}
    set at {1.2 27}
    for {set i 0} {$i < [llength $::argv]} {incr i} {
        set a [lindex $::argv $i]
        switch -- $a {
            --no-report { set before 0; set after 0 }
            --no-before { set before 0 }
            --words {
                set words [lrange $::argv [expr {$i + 1}] [expr {$i + 2}]]
                incr i 2
                if {[llength $words] != 2} { puts stderr "trim: --words takes two words"; exit 2 }
                foreach n {trim_lo trim_hi} w $words {
                    if {[catch {::monwin::check_word $n $w} msg]} { puts stderr $msg; exit 2 }
                }
            }
            --at {
                set at [lrange $::argv [expr {$i + 1}] [expr {$i + 2}]]
                incr i 2
                if {[llength $at] != 2 || ![string is double -strict [lindex $at 0]] || ![string is double -strict [lindex $at 1]]} {
                    puts stderr "trim: --at takes a supply (V) and a temperature (C)"; exit 2
                }
            }
            default { puts stderr "trim: unknown argument '$a' (use --no-report, --no-before, --words LO HI, --at VDD TEMP)"; exit 2 }
        }
    }
    set home [expr {[lindex $at 0] == 1.2 && [lindex $at 1] == 27}]
    if {!$after && !$home} { puts stderr "trim: --at measures the errors after trim (no --no-report)"; exit 2 }
    if {[catch {
        set periods 0.0
        if {[llength $words]} {
            set be [::monwin::ngspice::open_backend [pwd] {*}$at 2]
            $be words {*}$words
            set r [dict create lo [lindex $words 0] hi [lindex $words 1] after [::monwin::errors $be]]
        } else {
            set be [::monwin::ngspice::open_backend [pwd] 1.2 27 2]
            set r [::monwin::trim $be $before [expr {$after && $home}]]
            if {$after && !$home} {
                set periods [$be periods]
                $be close
                set be [::monwin::ngspice::open_backend [pwd] {*}$at 2]
                $be words [dict get $r lo] [dict get $r hi]
                dict set r after [::monwin::errors $be]
            }
        }
        set periods [expr {$periods + [$be periods]}]
        $be close
        puts [::monwin::format_report $r]
        puts [format "simulated_periods = %.1f" $periods]
    } msg]} {
        puts stderr "trim: $msg"
        exit 1
    }
}
