# ngspice back end of the Monwin trim procedure: interactive sessions on the whole macro, stopped and altered.

namespace eval ::monwin::ngspice {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable period 8e-9
    variable count 0
    # Largest transient time step, for these sessions and for the macro benches (benches/macro.py
    # reads it from here). With 0.5 ns, steps of 0.2-0.5 ns ran over the clock generator's slow timed
    # edge into clk_u's fast one, and 4 of 5 segment decks stopped there ('timestep too small', no
    # trouble node; the same decks without the encoder's d_cosim ran on); with 0.1 ns all 5 ran
    # 120 ns at the same CPU (design notes).
    variable max_step 1e-10
}

# The text of the bench around the macro: ideal sources, 50 ohm into each input, 20 uA bias, clk
# with its first rise at 1 ns. The level, the words and allon are DC sources that dispatch alters.
proc ::monwin::ngspice::circuit {period} {
    set half [expr {$period / 2.0}]
    return [string map [list @P@ $period @W@ [expr {$half - 50e-12}]] {
vdd vdd 0 {vdd}
vrp refp 0 0.95
vrn refn 0 0.55
ib vdd ibias 20u
vclk clk 0 pulse(0 {vdd} 1n 50p 50p @W@ @P@)
vip ip 0 dc 0.75
vin in 0 dc 0.75
rsp ip vinp 50
rsn in vinn 50
vtl3 tl3 0 dc 0
vtl2 tl2 0 dc 0
vtl1 tl1 0 dc {vdd}
vtl0 tl0 0 dc {vdd}
vth3 th3 0 dc 0
vth2 th2 0 dc 0
vth1 th1 0 dc {vdd}
vth0 th0 0 dc {vdd}
val allon 0 dc 0
.save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
xdut vinp vinn refp refn ibias clk tl3 tl2 tl1 tl0 th3 th2 th1 th0 allon d5 d4 d3 d2 d1 d0 vdd 0 monwin
}]
}

# Reads a project SPICE file with its .include lines written out (paths relative to the file), and
# the encoder's compiled model linked into the run folder under a lower-case name (ngspice lowers
# the case of a path in sim_args).
proc ::monwin::ngspice::expand {path folder} {
    variable root
    set f [open $path]
    set text [read $f]
    close $f
    set out {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> inc]} {
            append out [expand [file join [file dirname $path] $inc] $folder] \n
            continue
        }
        if {[regexp {\$ROOT/([^"\s]+)} $line -> rel]} {
            set target [file join $root $rel]
            if {![file exists $target]} { error "missing $target (run make first)" }
            set link [file join $folder [string tolower [file tail $target]]]
            file delete $link
            file link -symbolic $link $target
            set line [regsub {\$ROOT/[^"\s]+} $line "./[file tail $link]"]
        }
        append out $line \n
    }
    return $out
}

# Models, cells, kit cells and the macro, written to FOLDER/macro.inc for every deck of a run. Under
# sign-off (a command bench) the models and cells come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST, the
# header's supply and temperature replaced by VDD and TEMP (the procedure runs at 1.2 V and 27 C on
# the corner's process); elsewhere from the kit's typical corner and the netlists the Makefile writes.
proc ::monwin::ngspice::prelude {folder vdd temp} {
    variable root
    set lines [list "* Monwin macro at $vdd V, $temp C (written by procedure/ngspice_backend.tcl)"]
    if {[info exists ::env(SIGNOFF_HEADER)] && [info exists ::env(SIGNOFF_NETLIST)]} {
        set f [open $::env(SIGNOFF_HEADER)]
        set header [read $f]
        close $f
        if {![regsub -all -line {^\.temp .*$} $header ".temp $temp" header] ||
            ![regsub -all -line {^\.param vdd=.*$} $header ".param vdd=$vdd" header]} {
            error "no .temp or vdd line in $::env(SIGNOFF_HEADER)"
        }
        lappend lines $header ".include \"$::env(SIGNOFF_NETLIST)\""
    } else {
        if {![info exists ::env(SPICE_USERINIT_DIR)]} {
            # ngspice's start-up file: one thread, the kit's compiled device models
            set f [open [file join $folder .spiceinit] w]
            puts $f "set num_threads=1\nset ng_nomodcheck"
            foreach osdi [lsort [glob $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi]] { puts $f "osdi $osdi" }
            close $f
        }
        set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
        lappend lines ".lib $models/cornerMOSlv.lib mos_tt" ".lib $models/cornerRES.lib res_typ" \
            ".lib $models/cornerCAP.lib cap_typ" ".temp $temp" ".param vdd=$vdd" ".option method=gear reltol=1e-3 klu xtrtol=7"
        foreach cell {ladder cmp_unit rf_window cc_driver clkgen bias_mirror} {
            set p [file join $root build xschem $cell.spice]
            if {![file exists $p]} { error "missing $p (run make first)" }
            lappend lines ".include \"$p\""
        }
    }
    lappend lines ".include \"$::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\""
    lappend lines [expand [file join $root spice monwin.spice] $folder]
    set f [open [file join $folder macro.inc] w]
    puts $f [join $lines \n]
    close $f
    bias_start $folder
    return [file join $folder macro.inc]
}

# The bias lines' working point at this supply and temperature, written to FOLDER/bias_start.inc as an
# .ic of the decks' instance xdut: the mirror alone (its lines carry gates only, so their DC values in
# the macro are the same), a DC run with a node guess near the working point. With the lines free, the
# macro's operating point failed in gmin stepping in 43 of the 51 decks of a CI run, and in source
# stepping too in one; held at this point it converged in gmin stepping in all 51 (design notes, "No
# start-up"). Decks that start from a supply ramp leave this file out.
proc ::monwin::ngspice::bias_start {folder} {
    set name [file join $folder bias_start.sp]
    set f [open $name w]
    puts $f [join [list "* Monwin bias lines' working point (procedure/ngspice_backend.tcl)" \
        ".include \"[file join $folder macro.inc]\"" "vdd vdd 0 {vdd}" "ib vdd ibias 20u" \
        "xb ibias vbn vbnc vbf vdd 0 bias_mirror" \
        ".nodeset v(vbn)=0.37 v(vbnc)=0.67 v(vbf)={vdd-0.52} v(xb.vbp)={vdd-0.52} v(xb.vbpc)=0.35 v(xb.vbr)=0.37" \
        ".control" "op" "let isup = -i(vdd)" \
        {echo @@BIAS $&v(vbn) $&v(vbnc) $&v(vbf) $&v(xb.vbp) $&v(xb.vbpc) $&v(xb.vbr) $&isup} ".endc" ".end"] \n]
    close $f
    if {[catch {exec ngspice -b $name 2>@1} out]} { error "bias working point: ngspice failed: [string range $out end-300 end]" }
    if {![regexp -line {^@@BIAS (.*)$} $out -> values] || [llength $values] != 7} {
        error "bias working point: ngspice printed no lines ([string range $out end-300 end])"
    }
    foreach v $values {
        if {![string is double -strict $v]} { error "bias working point: '$v' is not a number" }
    }
    # about 100 uA from vdd at the working point, the pin's 20 uA among them; a mirror left in its zero state draws a few uA
    if {[lindex $values 6] < 60e-6} {
        error "bias working point: the mirror draws [format %.3g [lindex $values 6]] A, not its working current"
    }
    set ic {}
    foreach node {vbn vbnc vbf xbias.vbp xbias.vbpc xbias.vbr} v [lrange $values 0 5] { lappend ic "v(xdut.$node)=$v" }
    set f [open [file join $folder bias_start.inc] w]
    puts $f "* The bias lines' working point at this corner, held while the operating point is found (ngspice_backend.tcl)"
    puts $f ".ic [join $ic]"
    close $f
}

# Opens the back end: SESSIONS ngspice sessions on the same circuit (one thread each), so that the
# procedure's independent measurements (the two ends, DR-1) run side by side; a tester takes them one
# after the other. Returns the back end's command.
proc ::monwin::ngspice::open_backend {folder vdd temp {sessions 1}} {
    variable count
    variable period
    variable state
    variable max_step
    if {[auto_execok ngspice] eq ""} { error "ngspice is not on PATH" }
    if {![string is integer -strict $sessions] || $sessions < 1} { error "back end: sessions must be a whole number >= 1" }
    set inc [prelude $folder $vdd $temp]
    set cmd ::monwin::ngspice::be[incr count]
    set state($cmd,chans) {}
    set state($cmd,vdd) $vdd
    for {set n 0} {$n < $sessions} {incr n} {
        set name [file join $folder trim_backend_$n.sp]
        set f [open $name w]
        puts $f "* Monwin trim back end, session $n\n.include \"$inc\"\n.include \"[file join $folder bias_start.inc]\"\n[circuit $period]\n.end"
        close $f
        set chan [open [list | ngspice -p $name 2>@1] r+]
        fconfigure $chan -buffering line
        lappend state($cmd,chans) $chan
        set state($chan,stop) [expr {1e-9 + 3 * $period + 1e-9}]
        set state($chan,vin) 0.0
        set state($chan,newwords) 0
        set state($chan,vdd) $vdd
        send $chan "set num_threads=1\nstop when time > $state($chan,stop)\ntran 0.1n 1e-3 0 $max_step"
    }
    foreach chan $state($cmd,chans) { collect $chan }  ;# the sessions' first periods side by side
    interp alias {} $cmd {} ::monwin::ngspice::dispatch $cmd
    return $cmd
}

# Sends commands and reads up to a marker; any error line of ngspice is an error here.
proc ::monwin::ngspice::run {chan commands} {
    send $chan $commands
    return [collect $chan]
}
proc ::monwin::ngspice::send {chan commands} {
    puts $chan $commands
    puts $chan "echo @@DONE"
}
proc ::monwin::ngspice::collect {chan} {
    set out {}
    while {1} {
        if {[gets $chan line] < 0} { error "ngspice ended unexpectedly:\n[join [lrange $out end-20 end] \n]" }
        if {[string match "@@DONE*" $line]} { break }
        lappend out $line
        if {[regexp -nocase {(^|\s)(error|fatal)\b|timestep too small|simulation\(s\) aborted|failed!|no such vector|not available} $line]} {
            error "ngspice: $line"
        }
    }
    return $out
}

# Waits after a change, in periods. A stop lies 1 ns after a clk rise; the code read at a stop is the
# conversion sampled about 7.4 ns before it, so a change made WAIT periods before the stop has
# (WAIT - 1) x 8 + 0.65 ns to settle before it is sampled. A word change waits 2 periods: 8.65 ns, more
# than the ladder's word-change settling (ladder bench, word_settle_ns, every corner). A level jump of
# more than 4 LSB waits `jump_wait` periods, for the units' preamps to recover from overload
# (unit bench, recovery_errors: one period after a full-scale jump).
namespace eval ::monwin::ngspice {
    variable word_wait 2
    variable level_wait 2
    variable jump_wait 5
}

# The commands that apply level VIN on session CHAN and read the code at the next stop.
proc ::monwin::ngspice::code_commands {chan vin} {
    variable period
    variable state
    variable word_wait
    variable level_wait
    variable jump_wait
    if {![string is double -strict $vin] || abs($vin) > 1.0} { error "trim: level '$vin' is not a volt level within +-1 V" }
    set wait [expr {abs($vin - $state($chan,vin)) > 4 * $::monwin::lsb ? $jump_wait : $level_wait}]
    if {$state($chan,newwords)} { set wait [expr {max($wait, $word_wait)}] }
    set state($chan,newwords) 0
    set state($chan,vin) $vin
    set state($chan,stop) [expr {$state($chan,stop) + $wait * $period}]
    return [join [list "alter vip dc = [expr {0.75 + $vin / 2.0}]" \
        "alter vin dc = [expr {0.75 - $vin / 2.0}]" "delete all" "stop when time > $state($chan,stop)" resume \
        "let last = length(time) - 1" "let hv = $state($chan,vdd) / 2" \
        "let code = 32*(v(d5)\[last\] gt hv)+16*(v(d4)\[last\] gt hv)+8*(v(d3)\[last\] gt hv)+4*(v(d2)\[last\] gt hv)+2*(v(d1)\[last\] gt hv)+(v(d0)\[last\] gt hv)" \
        "let tnow = time\[last\]" {echo @@CODE $&code} {echo @@TIME $&tnow}] \n]
}

proc ::monwin::ngspice::read_code {chan out} {
    variable period
    variable state
    set line [lsearch -inline -glob $out "@@CODE *"]
    set when [lindex [lsearch -inline -glob $out "@@TIME *"] 1]
    if {$line eq "" || ![string is double -strict [lindex $line 1]]} { error "ngspice gave no code" }
    if {![string is double -strict $when] || $when < $state($chan,stop) - $period} {
        error "the transient did not reach [format %.3g $state($chan,stop)] s (at '$when')"
    }
    return [expr {int([lindex $line 1])}]
}

proc ::monwin::ngspice::dispatch {cmd verb args} {
    variable state
    set vdd $state($cmd,vdd)
    set chans $state($cmd,chans)
    switch -- $verb {
        words {
            lassign $args lo hi
            ::monwin::check_word trim_lo $lo
            ::monwin::check_word trim_hi $hi
            set lines {}
            foreach n {0 1 2 3} {
                lappend lines "alter vtl$n dc = [expr {(($lo >> $n) & 1) * $vdd}]" \
                    "alter vth$n dc = [expr {(($hi >> $n) & 1) * $vdd}]"
            }
            foreach chan $chans { send $chan [join $lines \n] }
            foreach chan $chans { collect $chan; set state($chan,newwords) 1 }
        }
        allon {
            foreach chan $chans { run $chan "alter val dc = [expr {[lindex $args 0] ? $vdd : 0}]" }
        }
        code { return [lindex [dispatch $cmd codes [list [lindex $args 0]]] 0] }
        codes {
            # Levels go to the sessions in turn, as many at once as there are sessions.
            set levels [lindex $args 0]
            set codes {}
            for {set i 0} {$i < [llength $levels]} {incr i [llength $chans]} {
                set busy {}
                foreach chan $chans vin [lrange $levels $i [expr {$i + [llength $chans] - 1}]] {
                    if {$vin eq ""} { break }
                    send $chan [code_commands $chan $vin]
                    lappend busy $chan
                }
                foreach chan $busy { lappend codes [read_code $chan [collect $chan]] }
            }
            return $codes
        }
        periods {
            # periods simulated so far, over all sessions (the cost of the measurement, DR-11)
            set sum 0.0
            foreach chan $chans { set sum [expr {$sum + $state($chan,stop) / $::monwin::ngspice::period}] }
            return $sum
        }
        close { foreach chan $chans { catch {puts $chan quit; close $chan} } }
        default { error "back end: unknown verb $verb" }
    }
}

# Command line: tclsh procedure/ngspice_backend.tcl prelude FOLDER VDD TEMP
# writes FOLDER/macro.inc for the project's bench scripts, so that every deck loads the macro alike.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[lindex $::argv 0] ne "prelude" || [llength $::argv] != 4} {
        puts stderr "usage: tclsh procedure/ngspice_backend.tcl prelude FOLDER VDD TEMP"
        exit 2
    }
    if {[catch {puts [::monwin::ngspice::prelude {*}[lrange $::argv 1 end]]} msg]} {
        puts stderr "backend: $msg"
        exit 1
    }
}
