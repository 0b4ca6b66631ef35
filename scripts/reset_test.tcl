#!/usr/bin/env tclsh
# usage: tclsh scripts/reset_test.tcl ?-rtl DIR? ?-out DIR?

set script_name reset_test
set build_folder reset
source [file join [file dirname [file normalize [info script]]] rtl_setup.tcl]

# Runs a command and returns its output, failing on a missing tool or a non-zero exit.
proc run {args} {
    set tool [lindex $args 0]
    if {[auto_execok $tool] eq ""} {
        fail "$tool not found"
    }
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS" || [lindex $code 0] eq "CHILDKILLED" || [lindex $code 0] eq "POSIX"} {
            puts $output
            fail "$tool failed ($code)"
        }
    }
    return $output
}

# BUILD
set sources [rtl_sources $rtl_dir]
set bench [file join $root tb reset_test.sv]
if {![file exists $bench]} {
    fail "missing $bench"
}
file mkdir $out_dir
set image [file join $out_dir reset_test.vvp]
file delete -force $image

# Icarus warns about constant selects in always_comb blocks; those lines are dropped from the log.
set log [run iverilog -g2012 -o $image -s reset_test {*}$sources $bench]
foreach line [split $log \n] {
    if {$line ne "" && ![string match "*sorry: constant selects*" $line]} {
        puts $line
    }
}
if {![file exists $image]} {
    fail "iverilog wrote no image"
}

# RUN
set output [run vvp -n $image]
set found {}
foreach line [split $output \n] {
    if {[regexp {^unknown_outputs = ([0-9]+)$} $line -> count]} {
        lappend found $count
    } elseif {[regexp {^(unknown |checked_cycles)} $line]} {
        puts $line
    }
}
if {[llength $found] != 1} {
    puts $output
    fail "expected one unknown_outputs line, found [llength $found]"
}
puts "unknown_outputs = [lindex $found 0]"
