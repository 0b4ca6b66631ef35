#!/usr/bin/env tclsh
# usage: tclsh scripts/synth.tcl ?-rtl DIR? ?-out DIR?

set script_name synth
set build_folder synth
source [file join [file dirname [file normalize [info script]]] rtl_setup.tcl]

# The typical library gives the cell count; timing belongs to the flow.
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set liberty [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
if {![file exists $liberty]} {
    fail "missing $liberty"
}
if {[auto_execok yosys] eq ""} {
    fail "yosys not found"
}

set sources [rtl_sources $rtl_dir]
file mkdir $out_dir
foreach name {latches flops cells} {
    file delete -force [file join $out_dir $name.txt]
}

# SYNTHESIS
# Latches are counted after mapping, as the kit's latch cells and any generic latch left unmapped.
set script [join [list \
    "read_slang [join $sources] --top fuspam_ctrl" \
    "hierarchy -check -top fuspam_ctrl" \
    "synth -top fuspam_ctrl -flatten" \
    "dfflibmap -liberty $liberty" \
    "abc -liberty $liberty" \
    "opt_clean" \
    "tee -o [file join $out_dir latches.txt] select -count t:sg13g2_dlh* t:sg13g2_dll* t:\$dlatch t:\$adlatch t:\$dlatchsr t:\$_DLATCH_* t:\$_DLATCHSR_* t:\$_SR_*" \
    "tee -o [file join $out_dir flops.txt] select -count t:sg13g2_df* t:sg13g2_sdf*" \
    "tee -o [file join $out_dir cells.txt] select -count t:*" \
    "tee -o [file join $out_dir stat.txt] stat -liberty $liberty" \
    "write_verilog -noattr [file join $out_dir fuspam_ctrl.v]"] "; "]

set log [file join $out_dir yosys.log]
if {[catch {exec yosys -q -l $log -p $script 2>@1} output]} {
    puts $output
    fail "yosys failed, see $log"
}

proc count_of {out_dir name} {
    set path [file join $out_dir $name.txt]
    if {![file exists $path]} {
        fail "yosys wrote no $name.txt"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {(?n)^\s*([0-9]+) objects\.\s*$} $text -> count]} {
        fail "no count in $name.txt"
    }
    return $count
}

# FIGURES
set latches [count_of $out_dir latches]
puts "latches = $latches"
puts "flops = [count_of $out_dir flops]"
puts "cells = [count_of $out_dir cells]"
if {$latches != 0} {
    fail "$latches latches in the netlist"
}
