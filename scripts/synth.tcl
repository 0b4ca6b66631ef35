#!/usr/bin/env tclsh
# usage: tclsh scripts/synth.tcl ?-rtl DIR? ?-out DIR?

set script_name synth
set build_folder synth
source [file join [file dirname [file normalize [info script]]] rtl_setup.tcl]

# Mapping and timing use the slow library. Power is taken at typical on the same netlist.
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set library_dir [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
set liberty [file join $library_dir sg13g2_stdcell_slow_1p08V_125C.lib]
set typical_liberty [file join $library_dir sg13g2_stdcell_typ_1p20V_25C.lib]
foreach path [list $liberty $typical_liberty] {
    if {![file exists $path]} {
        fail "missing $path"
    }
}
foreach tool {yosys sta} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool not found"
    }
}
set sta_script [file join $root scripts synth_sta.tcl]
if {![file exists $sta_script]} {
    fail "missing $sta_script"
}

set sources [rtl_sources $rtl_dir]
file mkdir $out_dir
foreach name {latches flops cells stat.txt fuspam_ctrl.v setup_slow.rpt power_typ.rpt} {
    file delete -force [file join $out_dir $name.txt] [file join $out_dir $name]
}

# ABC drives and loads every net as the kit's flow configuration does (a buf_4 driver and 6 fF), so that it buffers
# and sizes for the 4 ns clock.
set constraints [file join $out_dir abc.constr]
set handle [open $constraints w]
puts $handle "set_driving_cell sg13g2_buf_4"
puts $handle "set_load 6.0"
close $handle

# SYNTHESIS
# Latches are counted after mapping, as the kit's latch cells and any generic latch left unmapped.
set netlist [file join $out_dir fuspam_ctrl.v]
set script [join [list \
    "read_slang [join $sources] --top fuspam_ctrl" \
    "hierarchy -check -top fuspam_ctrl" \
    "synth -top fuspam_ctrl -flatten" \
    "dfflibmap -liberty $liberty" \
    "abc -D 4000 -constr $constraints -liberty $liberty" \
    "opt_clean" \
    "tee -o [file join $out_dir latches.txt] select -count t:sg13g2_dlh* t:sg13g2_dll* t:\$dlatch t:\$adlatch t:\$dlatchsr t:\$_DLATCH_* t:\$_DLATCHSR_* t:\$_SR_*" \
    "tee -o [file join $out_dir flops.txt] select -count t:sg13g2_df* t:sg13g2_sdf*" \
    "tee -o [file join $out_dir cells.txt] select -count t:*" \
    "tee -o [file join $out_dir stat.txt] stat -liberty $liberty" \
    "write_verilog -noattr $netlist"] "; "]

# ABC hangs when its temporary folder has a long path.
set env(TMPDIR) /tmp
set log [file join $out_dir yosys.log]
if {[catch {exec yosys -q -l $log -p $script 2>@1} output]} {
    puts $output
    fail "yosys failed, see $log"
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc count_of {out_dir name} {
    set path [file join $out_dir $name.txt]
    if {![file exists $path]} {
        fail "yosys wrote no $name.txt"
    }
    if {![regexp {(?n)^\s*([0-9]+) objects\.\s*$} [read_text $path] -> count]} {
        fail "no count in $name.txt"
    }
    return $count
}

# FIGURES
set latches [count_of $out_dir latches]
puts "latches = $latches"
puts "flops = [count_of $out_dir flops]"
puts "cells = [count_of $out_dir cells]"
set stat [file join $out_dir stat.txt]
if {![file exists $stat] || ![regexp {Chip area for module '\\?fuspam_ctrl': ([0-9.]+)} [read_text $stat] -> area]} {
    fail "no chip area in $stat"
}
puts "area_um2 = [format %.0f $area]"
if {$latches != 0} {
    fail "$latches latches in the netlist"
}

# TIMING AND POWER
set driver [file join $out_dir sta_run.tcl]
set handle [open $driver w]
foreach {name value} [list netlist $netlist top fuspam_ctrl slow_liberty $liberty typ_liberty $typical_liberty \
        out_dir $out_dir] {
    puts $handle [list set $name $value]
}
puts $handle [list source $sta_script]
close $handle

set sta_log [file join $out_dir sta.log]
set status [catch {exec sta -no_init -exit $driver > $sta_log 2>@1}]
set text [read_text $sta_log]
foreach line [split $text \n] {
    if {[regexp {^(Error|Warning)} $line]} {
        puts $line
    }
}
if {$status != 0 || [regexp {(?n)^Error} $text]} {
    fail "sta failed, see $sta_log"
}
if {![regexp {(?n)^setup_slack_slow_ns = (-?[0-9]+\.[0-9]+)$} $text -> slack]} {
    fail "no setup slack in $sta_log"
}
set power_report [file join $out_dir power_typ.rpt]
if {![file exists $power_report] || ![regexp {(?n)^Total\s+\S+\s+\S+\s+\S+\s+([0-9.eE+-]+)\s} [read_text $power_report] -> watts]
        || ![string is double -strict $watts]} {
    fail "no total power in $power_report"
}
if {![file exists [file join $out_dir setup_slow.rpt]]} {
    fail "sta wrote no setup_slow.rpt"
}

# A 4 Gb/s lane, so 1 mW is 0.25 pJ a bit
set power_mw [expr {$watts * 1e3}]
puts "setup_slack_slow_ns = $slack"
puts "power_mw = [format %.2f $power_mw]"
puts "energy_pj_per_bit = [format %.3f [expr {$power_mw / 4.0}]]"
