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
set figures {unknown_outputs {} assert_without_clock {} release_edges {}}
foreach line [split $output \n] {
    if {[regexp {^(unknown_outputs|assert_without_clock|release_edges) = (-?[0-9]+)$} $line -> name value]} {
        dict lappend figures $name $value
    } elseif {[regexp {^(unknown |checked_cycles)} $line]} {
        puts $line
    }
}
dict for {name found} $figures {
    if {[llength $found] != 1} {
        puts $output
        fail "expected one $name line, found [llength $found]"
    }
}
puts "unknown_outputs = [dict get $figures unknown_outputs]"

# RESET RELEASE
# The internal reset is fuspam_ctrl's net reset_n. A release between clock edges, or on the first edge, can leave
# flops metastable or out of step, so either fails the bench whatever the unknown count.
set asserted [dict get $figures assert_without_clock]
set edges [dict get $figures release_edges]
puts "assert_without_clock = $asserted"
puts "release_edges = $edges"
if {$asserted != 1} {
    fail "reset_n did not fall with rst_n before a clock edge"
}
if {$edges < 0} {
    fail "reset_n never rose after rst_n was released"
}
if {$edges == 0} {
    fail "reset_n rose between clock edges: the release is asynchronous"
}
if {$edges < 2} {
    fail "reset_n rose on the first clock edge after the release, not through two flops"
}
