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

# Symbols: the lane compares 256 after 48 lead-in symbols
set lead_symbols 48
set compared_symbols 256
set ui_ps 500.0
set noise_mv 3.0
set jitter_ps 10.0

# HELPERS

proc fail {message} {
    puts stderr "lane.tcl: $message"
    exit 1
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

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

# Run a deck body with the corner's models and cells; returns the log text.
# ngspice exits 0 after many failures, so its log is searched as well.
proc simulate {name body} {
    global dir root
    set deck "* fuspam $name\n.include \"$::env(SIGNOFF_HEADER)\"\n.include \"$::env(SIGNOFF_NETLIST)\"\n"
    append deck [string map [list {$ROOT} $root] $body] "\n.end\n"
    spit $dir/$name.sp $deck
    set status [catch {exec ngspice -b $name.sp > $dir/$name.log 2>@1} message]
    set log [slurp $dir/$name.log]
    if {$status} {
        fail "ngspice failed on $name: $message (see $dir/$name.log)"
    }
    foreach pattern {{(?m)^\s*Error} {(?m)^\s*error:} {Timestep too small} {simulation\(s\) aborted} {(?m)^\s*Fatal}
            {source stepping failed} {iteration limit reached} {(?i)no convergence}} {
        if {[regexp $pattern $log match]} {
            fail "ngspice reported '$match' in $name (see $dir/$name.log)"
        }
    }
    return $log
}

proc deck_body {file} {
    global root
    set lines [split [slurp $root/$file] \n]
    return [join [lrange $lines 1 end] \n]
}

proc run_python {args} {
    global python root dir
    set status [catch {exec $python {*}$args 2>@stderr} output]
    if {$status} {
        fail "python [lindex $args 0] failed: $output"
    }
    return $output
}

cd $dir

# Deck from the lane fixture, a bench fragment and the run's own values
proc lane_deck {name fragment substitutions} {
    global root vdd
    set map [list {$ROOT} $root {$VDD} $vdd {$PDK_ROOT} $::env(PDK_ROOT) {*}$substitutions]
    set body [string map $map [deck_body benches/lane_common.cir]]
    append body \n [string map $map [deck_body $fragment]]
    return [simulate $name $body]
}

proc bits_params {prefix value width} {
    set lines {}
    for {set bit 0} {$bit < $width} {incr bit} {
        lappend lines ".param ${prefix}_bit$bit=[expr {($value >> $bit) & 1}]"
    }
    return $lines
}

# Code and trim pins: field s of the code bus holds bits 7s..7s+6
proc code_params {codes trims} {
    set lines {}
    set field 0
    foreach code $codes {
        for {set bit 0} {$bit < 7} {incr bit} {
            lappend lines ".param code_bit[expr {7*$field + $bit}]=[expr {($code >> $bit) & 1}]"
        }
        incr field
    }
    set field 0
    foreach trim $trims {
        for {set bit 0} {$bit < 6} {incr bit} {
            lappend lines ".param trim_bit[expr {6*$field + $bit}]=[expr {($trim >> $bit) & 1}]"
        }
        incr field
    }
    return [join $lines \n]
}

set mid_codes {64 64 64 64 64 64 64}
set mid_trims {32 32 32 32 32 32 32}

# The block runs, the model with its training and the transistor lane each have their own file.
source $root/scripts/lane_blocks.tcl
source $root/scripts/lane_training.tcl
if {$mode eq "model"} {
    exit 0
}
source $root/scripts/lane_transistor.tcl
exit 0
