#!/usr/bin/env tclsh

set mode [lindex $argv 0]
if {$mode ni {model lane}} {
    puts stderr "usage: lane.tcl model|lane"
    exit 2
}

set root [pwd]
foreach name {HEADER NETLIST DIR CORNER VDD} {
    if {![info exists ::env(SIGNOFF_$name)]} {
        puts stderr "lane.tcl: SIGNOFF_$name is not set; run it through signoff"
        exit 2
    }
}
set dir $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
set python [expr {[file executable $root/.venv/bin/python] ? "$root/.venv/bin/python" : "python3"}]
set harness $root/build/harness/Vharness
set started_ms [clock milliseconds]
set clock_ticks [exec getconf CLK_TCK]

set ui_ps 500.0
set noise_mv 3.0
set jitter_ps 10.0

# HELPERS

# Decks still running are stopped, so that a failed bench leaves no simulation behind.
proc fail {message} {
    puts stderr "lane.tcl: $message"
    if {[array exists ::running]} {
        foreach name [array names ::running] {
            catch {exec kill {*}[pid $::running($name)]}
        }
    }
    exit 1
}

source [file join [file dirname [file normalize [info script]]] text_files.tcl]

# name = value lines of a log, as a dict
proc figures {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set found [string tolower $name] $value
        }
    }
    return $found
}

proc need {found names where} {
    foreach name $names {
        if {![dict exists $found $name]} {
            fail "$where printed no $name"
        }
    }
}

# SIMULATIONS
# Every deck runs as its own ngspice process, so independent decks can run side by side.
# ngspice exits 0 after many failures, so its log is searched as well.

proc start_deck {name body} {
    global dir root running
    set deck "* fuspam $name\n.include \"$::env(SIGNOFF_HEADER)\"\n.include \"$::env(SIGNOFF_NETLIST)\"\n"
    append deck [string map [list {$ROOT} $root] $body] "\n.end\n"
    spit $dir/$name.sp $deck
    set running($name) [open "|ngspice -b $name.sp >& $name.log" w]
    set ::deck_started($name) [clock milliseconds]
}

# CPU seconds of the children reaped so far
proc children_cpu {} {
    set stat [slurp /proc/self/stat]
    set fields [split [string range $stat [expr {[string last ")" $stat] + 2}] end] " "]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / double($::clock_ticks)}]
}

# OPERATING POINTS
# Every lane deck first looks for its operating point by source stepping alone, with ngspice's transient
# operating point off ($OP_SEARCH in benches/lane_common.cir). A deck whose search fails is run again at once
# with gmin stepping before source stepping, while the other decks go on, and deck_times.txt says so.
set first_search {optran 1 0 1 0 10u 0}
set second_search {optran 1 1 1 0 10u 0}

proc deck_error {name status message} {
    global dir
    set log [slurp $dir/$name.log]
    if {$status} {
        return "ngspice failed on $name: $message (see $dir/$name.log)"
    }
    foreach pattern {{(?m)^\s*Error} {(?m)^\s*error:} {Timestep too small} {simulation\(s\) aborted} {(?m)^\s*Fatal}
            {source stepping failed} {iteration limit reached} {(?i)no convergence}} {
        if {[regexp $pattern $log match]} {
            return "ngspice reported '$match' in $name (see $dir/$name.log)"
        }
    }
    return ""
}

# A deck has ended when its process is gone or waits to be reaped.
proc deck_ended {channel} {
    foreach pid [pid $channel] {
        if {![catch {slurp /proc/$pid/stat} stat]} {
            if {[lindex [string range $stat [expr {[string last ")" $stat] + 2}] end] 0] ne "Z"} {
                return 0
            }
        }
    }
    return 1
}

# Waits for the named decks in the order they end. A deck's CPU time is read as its process is reaped.
proc finish_decks {names} {
    global dir running first_search second_search
    foreach name $names {
        if {![info exists running($name)]} {
            fail "no deck $name was started"
        }
        set cpu($name) 0.0
        set retried($name) ""
    }
    set waiting $names
    while {[llength $waiting]} {
        set still {}
        foreach name $waiting {
            if {![deck_ended $running($name)]} {
                lappend still $name
                continue
            }
            set before [children_cpu]
            set status [catch {close $running($name)} message]
            unset running($name)
            set cpu($name) [expr {$cpu($name) + [children_cpu] - $before}]
            set error [deck_error $name $status $message]
            set deck [slurp $dir/$name.sp]
            if {$error ne "" && $retried($name) eq "" && [string first "\n$first_search\n" $deck] >= 0
                    && [regexp {source stepping failed} [slurp $dir/$name.log]]} {
                # The notice leaves out ngspice's own words, since an expected retry must not read as an error.
                puts stderr "lane.tcl: the operating point search of $name gave up in source stepping; running it again with gmin stepping (first log $name.first.log)"
                file rename -force $dir/$name.log $dir/$name.first.log
                spit $dir/$name.sp [string map [list "\n$first_search\n" "\n$second_search\n"] $deck]
                set running($name) [open "|ngspice -b $name.sp >& $name.log" w]
                set retried($name) " (run again with gmin stepping)"
                lappend still $name
                continue
            }
            set ::deck_cpu($name) $cpu($name)
            set channel [open $dir/deck_times.txt a]
            puts $channel [format "%-12s %8.1f CPU s %8.0f s wall%s" $name $cpu($name) \
                [expr {[file mtime $dir/$name.log] - $::deck_started($name) / 1000.0}] $retried($name)]
            close $channel
            if {$error ne ""} {
                fail $error
            }
        }
        set waiting $still
        if {[llength $waiting]} {
            after 1000
        }
    }
}

proc finish_deck {name} {
    finish_decks [list $name]
    return [slurp $::dir/$name.log]
}

# A level that is drawn comes from the sign-off netlist as its extraction, so the fixture's include of
# its schematic is dropped.
proc deck_body {file} {
    global root drawn_levels
    set kept {}
    foreach line [lrange [split [slurp $root/$file] \n] 1 end] {
        if {[regexp {^\.include \$ROOT/spice/(\w+)\.spice\s*$} $line -> level] && $level in $drawn_levels} {
            continue
        }
        lappend kept $line
    }
    return [join $kept \n]
}

proc run_python {args} {
    global python
    set status [catch {exec $python {*}$args 2>@stderr} output]
    if {$status} {
        fail "python [lindex $args 0] failed: $output"
    }
    return $output
}

# DRAWN LEVELS
# Every subcircuit of the sign-off netlist that is also a level in spice/ is an extracted layout.
set drawn_levels {}
set netlist [slurp $::env(SIGNOFF_NETLIST)]
foreach {match level} [regexp -all -inline -nocase -line {^\.subckt\s+(\w+)} $netlist] {
    if {[file exists $root/spice/$level.spice]} {
        lappend drawn_levels $level
    }
}

# Wiring capacitance of each drawn level: every capacitor of its extraction, coupling included
foreach level $drawn_levels {
    if {![regexp -nocase "\n\\.subckt\\s+$level\\s(.*?)\n\\.ends" "\n$netlist" -> body]} {
        fail "the sign-off netlist's $level has no end"
    }
    set farads 0.0
    foreach line [split $body \n] {
        if {[regexp -nocase {^c\S*\s+\S+\s+\S+\s+([-+0-9.eE]+)\s*$} $line -> value]} {
            set farads [expr {$farads + $value}]
        } elseif {[regexp -nocase {^c} $line]} {
            fail "unread capacitor in the extraction of $level: $line"
        }
    }
    puts [format "%s_wiring_ff = %.1f" $level [expr {$farads*1e15}]]
}

cd $dir

# LANE DECKS
# A lane deck is the lane fixture, one bench fragment and the run's own files. $PINS names the
# code and trim pin drivers of that deck, so decks with different codes can run together.

proc lane_body {fragment substitutions {extra ""}} {
    global root vdd first_search
    set map [list {$ROOT} $root {$VDD} $vdd {$PDK_ROOT} $::env(PDK_ROOT) {$OP_SEARCH} $first_search {*}$substitutions]
    set body [string map $map [deck_body benches/lane_common.cir]]
    append body \n [string map $map [deck_body $fragment]] \n $extra
    return $body
}

proc start_lane_deck {name fragment pins {substitutions {}} {extra ""}} {
    start_deck $name [lane_body $fragment [list {$PINS} $pins {*}$substitutions] $extra]
}

# Code and trim pins are logic outputs. A dfrbpq_1 output is about 4 kohm rising and 3.2 kohm
# falling in the typical Liberty, so every pin is driven through the weaker of the two.
set pin_ohms 4k

# Field s of the code bus holds bits 7s..7s+6, and field s of the trim bus bits 6s..6s+5.
# top is lane, or lane_slicers for decks that need no deserializer.
proc pin_drivers {path top codes trims} {
    global pin_ohms
    set pins {}
    for {set pin 48} {$pin >= 0} {incr pin -1} {
        lappend pins code$pin
    }
    for {set pin 41} {$pin >= 0} {incr pin -1} {
        lappend pins trim$pin
    }
    if {$top eq "lane"} {
        set outputs {word15 word14 word13 word12 word11 word10 word9 word8 word7 word6 word5 word4 word3 word2 word1 word0
            err3 err2 err1 err0 clk250}
    } else {
        set outputs {qe0 qe1 qe2 qe3 qo0 qo1 qo2 ck_even ck_odd}
    }
    set lines [list "xlane vdd 0 padp padn ckp ckn ibias cal [join $pins] [join $outputs] $top"]
    foreach {bus values width} [list code $codes 7 trim $trims 6] {
        set field 0
        foreach value $values {
            for {set bit 0} {$bit < $width} {incr bit} {
                set pin [expr {$width*$field + $bit}]
                set level [expr {($value >> $bit) & 1 ? "{vdd}" : "0"}]
                lappend lines "v$bus$pin ${bus}_source$pin 0 $level" "r$bus$pin ${bus}_source$pin $bus$pin $pin_ohms"
            }
            incr field
        }
    }
    spit $path "[join $lines \n]\n"
}

set mid_codes {64 64 64 64 64 64 64}
set mid_trims {32 32 32 32 32 32 32}

# CPU TIME
# The children of this script are waited for, so the kernel has added their time to its own.
proc report_time {} {
    global dir started_ms
    set stat [slurp /proc/self/stat]
    set fields [lrange [split [string range $stat [expr {[string last ")" $stat] + 2}] end] " "] 11 14]
    set seconds [expr {double([tcl::mathop::+ {*}$fields]) / $::clock_ticks}]
    set wall [expr {([clock milliseconds] - $started_ms) / 1000.0}]
    set text [format "cpu_s %.1f\nwall_s %.1f\n" $seconds $wall]
    if {[info exists ::window_cpu_per_ns]} {
        append text [format "window_cpu_s_per_ns %.2f\n" $::window_cpu_per_ns]
    }
    spit $dir/bench_time.txt $text
    puts stderr [format "lane.tcl: %.0f CPU s, %.0f s wall" $seconds $wall]
}

# The block runs, the model with its training and the transistor lane each have their own file.
source $root/scripts/lane_blocks.tcl
source $root/scripts/lane_training.tcl
if {$mode eq "lane"} {
    source $root/scripts/lane_transistor.tcl
}
report_time
exit 0
