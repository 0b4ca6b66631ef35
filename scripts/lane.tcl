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

# BLOCK SIMULATIONS AT THIS CORNER

# DAC curve, referred to the slicer input
simulate dac_curve [deck_body benches/dac_curve.sp]
if {![file exists $dir/dac_curve.txt]} {
    fail "the DAC curve deck wrote no dac_curve.txt"
}

# Static transfer, pads to slicer input
spit $dir/lane_params.spice "[code_params $mid_codes $mid_trims]\n"
set log [lane_deck ctle_dc benches/lane_ctle_dc.cir {}]
spit $dir/ctle_dc.txt [run_python $root/model/lane_files.py ctle-dc ctle_dc_wave.txt]

# Clock pin to effective sampling instant, per phase
set log [lane_deck delay benches/lane_delay.cir {}]
set delays [figures $log]
need $delays {delay_even_ps delay_odd_ps} "the delay deck"
set delay_even [dict get $delays delay_even_ps]
set delay_odd [dict get $delays delay_odd_ps]
puts "sample_delay_even_ps = $delay_even"
puts "sample_delay_odd_ps = $delay_odd"

# Pulse response: one symbol at level 2 on level 1
set pulse_start_ps 2000.0
set pulse_symbols [concat [lrepeat 4 1] 2 [lrepeat 19 1]]
# The background alone runs as well, so that the clock kickback drops out of the difference.
set pulse_stop [list {$STOP} [format %.0fp [expr {$pulse_start_ps + 20*$ui_ps}]]]
set pulse_delay [format %.1fp [expr {$pulse_start_ps - 4*$ui_ps}]]
run_python $root/model/prbs.py --list [join [lrepeat [llength $pulse_symbols] 1] ,] --delay $pulse_delay --out $dir/driver.spice
lane_deck background benches/lane_pulse.cir $pulse_stop
file rename -force $dir/pulse_wave.txt $dir/background_wave.txt
run_python $root/model/prbs.py --list [join $pulse_symbols ,] --delay $pulse_delay --out $dir/driver.spice
lane_deck pulse benches/lane_pulse.cir $pulse_stop
spit $dir/pulse.txt [run_python $root/model/lane_files.py pulse pulse_wave.txt --amplitude-mv [expr {800.0/3}] \
    --start-ps $pulse_start_ps --background background_wave.txt]

# MODEL AND TRAINING

# The model's eye and stream on two PRBS7 periods, so the harness replays the pattern with no seam
proc model_case {name thd_db} {
    global root dir delay_even delay_odd
    set arguments [list $root/model/lane_model.py --pulse pulse.txt --ctle ctle_dc.txt --dac dac_curve.txt \
        --delay-even $delay_even --delay-odd $delay_odd --symbols 254 --out $dir/$name]
    if {$thd_db ne ""} {
        lappend arguments --thd-db $thd_db
    }
    return [figures [run_python {*}$arguments]]
}

proc train {name words} {
    global harness dir noise_mv
    if {![file executable $harness]} {
        fail "no harness at $harness: run make first"
    }
    set status [catch {exec $harness +stream=$dir/$name/stream.txt +dac=$dir/dac_curve.txt +words=$words \
        +noise_mv=$noise_mv +out=$dir/$name/codes.txt +trace=$dir/$name/trace.txt > $dir/$name/harness.log 2>@1} message]
    if {$status} {
        fail "the harness failed on $name: $message"
    }
    set found [figures [slurp $dir/$name/harness.log]]
    need $found {settle_words} "the harness on $name"
    return $found
}

proc estimate {name thd_db {offset_mv 0}} {
    global root dir noise_mv jitter_ps
    set arguments [list $root/model/lane_model.py estimate --out $dir/$name --codes $dir/$name/codes.txt \
        --noise-mv $noise_mv --jitter-ps $jitter_ps --offset-mv $offset_mv]
    if {$thd_db ne ""} {
        lappend arguments --thd-db $thd_db
    }
    return [figures [run_python {*}$arguments]]
}

# Intrinsic front end: the codes that the transistor lane uses
set intrinsic [model_case intrinsic ""]
need $intrinsic {model_eye_height_mv model_eye_width_ui eye_center_ps phase_even_ps phase_odd_ps} "the model"
set trained [train intrinsic 64000]

# The specification's THD cases
set thd20 [model_case thd20 -20]
set trained20 [train thd20 64000]
set estimate20 [estimate thd20 -20]
# Residual trim offset of 6 mV on every data slicer, each in its harmful direction
set estimate20_offset [estimate thd20 -20 6]
set thd15 [model_case thd15 -15]
train thd15 64000
set estimate15 [estimate thd15 -15]
need $estimate20 {ser_log10} "the estimate at THD -20 dB"
need $estimate15 {ser_log10} "the estimate at THD -15 dB"

puts "settle_words = [dict get $trained20 settle_words]"
puts "ser_log10 = [dict get $estimate20 ser_log10]"
puts "ser_thd15_log10 = [dict get $estimate15 ser_log10]"
need $estimate20_offset {ser_log10} "the estimate with offsets"
puts "ser_offset6_log10 = [dict get $estimate20_offset ser_log10]"
puts "thd_db = -20"
puts "noise_mv = $noise_mv"
puts "jitter_ps = $jitter_ps"
foreach name {model_eye_height_mv model_eye_width_ui pd_eye_height_mv main_cursor_mv outer_level_mv} {
    if {[dict exists $intrinsic $name]} {
        puts "$name = [dict get $intrinsic $name]"
    }
}

if {$mode eq "model"} {
    exit 0
}

# TRANSISTOR LANE

proc read_codes {path} {
    set found [dict create]
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\s*(\w+)\s+([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

set codes [read_codes $dir/intrinsic/codes.txt]
set lane_codes {}
foreach name {dac_e0 dac_e1 dac_e2 dac_o0 dac_o1 dac_o2 dac_err} {
    if {![dict exists $codes $name]} {
        fail "the harness wrote no $name"
    }
    lappend lane_codes [expr {int([dict get $codes $name])}]
}
foreach name {level0 level1 level2 level3} {
    if {[dict exists $codes $name]} {
        puts "tracked_$name = [dict get $codes $name]"
    }
}

# Clock placement: each phase's edge at the pin leads the model's eye centre by that phase's delay
# (the model's phase_even_ps and phase_odd_ps, each from its own symbol's start at the driver).
# A bathtub sweep moves both by FUSPAM_PHASE_OFFSET_PS.
set offset_ps [expr {[info exists ::env(FUSPAM_PHASE_OFFSET_PS)] ? $::env(FUSPAM_PHASE_OFFSET_PS) : 0.0}]
set start_ps 1000.0
proc edge_time {phase_ps} {
    global start_ps offset_ps
    set edge [expr {fmod($start_ps + $phase_ps + $offset_ps, 1000.0)}]
    if {$edge < 100.0} {
        set edge [expr {$edge + 1000.0}]
    }
    return $edge
}
set tckp [edge_time [dict get $intrinsic phase_even_ps]]
set tckn [edge_time [expr {$ui_ps + [dict get $intrinsic phase_odd_ps]}]]
puts "model_delay_even_ps = $delay_even"
puts "model_delay_odd_ps = $delay_odd"

set symbols [expr {$lead_symbols + $compared_symbols}]
run_python $root/model/prbs.py --symbols $symbols --delay [format %.1fp $start_ps] --out $dir/driver.spice
spit $dir/lane_params.spice "[code_params $lane_codes $mid_trims]\n"
spit $dir/lane_clocks.spice [format ".param tckp=%.2fp tckn=%.2fp\n" $tckp $tckn]
set stop_ps [expr {$start_ps + $symbols*$ui_ps + 14000.0}]
lane_deck lane benches/lane_run.cir [list {$STOP} [format %.0fp $stop_ps]]

set report [run_python $root/model/lane_measure.py --analog lane_analog.txt --digital lane_digital.txt \
    --symbols driver_symbols.txt --start-ps $start_ps --lead $lead_symbols --compared $compared_symbols \
    --model-eye-mv [dict get $intrinsic model_eye_height_mv]]
puts $report
exit 0
