#!/usr/bin/env tclsh

set root [pwd]
set python [expr {[file executable $root/.venv/bin/python] ? "$root/.venv/bin/python" : "python3"}]
set bench $root/build/logic/Vlogic_bench
set case_file $root/tests/cases/logic_cases.txt
set corners_dir $root/tests/cases/corners
if {[info exists ::env(SIGNOFF_DIR)]} {
    set dir $::env(SIGNOFF_DIR)
} else {
    set dir $root/build/logic_bench-run
}

# Two PRBS7 periods, so that the replayed stream has no seam and every pattern reaches both banks
set model_symbols 254

# HELPERS

proc fail {message} {
    puts stderr "logic_bench.tcl: $message"
    exit 1
}

source [file join [file dirname [file normalize [info script]]] text_files.tcl]

proc run_python {args} {
    global python
    if {[catch {exec $python {*}$args 2>@1} output]} {
        fail "python [lindex $args 0] failed: $output"
    }
    return $output
}

# STREAMS
# Cases that share a stream share its folder, which is named after the stream.

proc stream_folder {spec} {
    set words {}
    foreach word $spec {
        regsub {^--} $word {} word
        lappend words $word
    }
    regsub -all {[^A-Za-z0-9.-]+} [join $words _] _ name
    return [string trim $name _]
}

proc make_stream {spec} {
    global root dir corners_dir model_symbols
    set folder $dir/streams/[stream_folder $spec]
    if {[file exists $folder/stream.txt]} {
        return $folder
    }
    file mkdir $folder
    set kind [lindex $spec 0]
    switch -- $kind {
        model {
            set corner [lindex $spec 1]
            set inputs $corners_dir/$corner
            foreach name {pulse.txt ctle_dc.txt dac_curve.txt} {
                if {![file exists $inputs/$name]} {
                    fail "no $name for corner '$corner' in $inputs"
                }
            }
            set arguments [list $root/model/lane_model.py eye --pulse $inputs/pulse.txt --ctle $inputs/ctle_dc.txt \
                --dac $inputs/dac_curve.txt --delay-even 0 --delay-odd 0 --symbols $model_symbols --out $folder]
            if {[llength $spec] > 2} {
                lappend arguments --thd-db [lindex $spec 2]
            }
            spit $folder/model.log [run_python {*}$arguments]
            run_python $root/tests/cases/make_stream.py expect --out $folder
            file copy -force $inputs/dac_curve.txt $folder/dac_curve.txt
        }
        channel {
            run_python $root/tests/cases/make_stream.py channel {*}[lrange $spec 1 end] --out $folder
            file copy -force $corners_dir/tt/dac_curve.txt $folder/dac_curve.txt
        }
        idle {
            run_python $root/tests/cases/make_stream.py idle --out $folder
            file copy -force $corners_dir/tt/dac_curve.txt $folder/dac_curve.txt
        }
        default {
            fail "unknown stream '$spec'"
        }
    }
    return $folder
}

# CASES

if {![file executable $bench]} {
    fail "no bench binary at $bench: run make logic_bench first"
}
file mkdir $dir
file delete -force $dir/streams
set lines {}
set names {}
set listings {}
foreach line [split [slurp $case_file] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    if {[catch {llength $line}] || [llength $line] < 2} {
        fail "garbled case line: $line"
    }

    # listed misses
    # A line `listed NAME {REASON}` lists a case that fails as a known miss with its reason in one sentence.
    if {[lindex $line 0] eq "listed"} {
        if {[llength $line] != 3 || [string trim [lindex $line 2]] eq ""} {
            fail "garbled listing, expected 'listed NAME {REASON}': $line"
        }
        set name [lindex $line 1]
        if {[dict exists $listings $name]} {
            fail "case $name is listed as a miss twice"
        }
        dict set listings $name [string trim [lindex $line 2]]
        continue
    }
    set name [lindex $line 0]
    if {$name in $names} {
        fail "case $name is listed twice"
    }
    lappend names $name
    if {[llength $argv] && $name ni $argv} {
        continue
    }
    set folder [make_stream [lindex $line 1]]
    set settings [list stream=$folder/stream.txt dac=$folder/dac_curve.txt expectations=$folder/expect.txt]
    if {[file exists $folder/symbols.txt]} {
        lappend settings symbols=$folder/symbols.txt
    }
    lappend lines [join [concat $name $settings [lrange $line 2 end]] " "]
}
foreach name $argv {
    if {$name ni $names} {
        fail "no case $name in $case_file"
    }
}
foreach name [dict keys $listings] {
    if {$name ni $names} {
        fail "listed miss $name is no case in $case_file"
    }
}
if {[llength $lines] == 0} {
    fail "no cases in $case_file"
}
spit $dir/cases.txt "[join $lines \n]\n"

# RUN
# Every failed check is counted by case from the bench's FAIL lines, and their sum must equal the bench's own
# total. A listed case that failed moves its checks from failures to the listed misses, unless one of them
# says the case could not run.

set status [catch {exec $bench +cases=$dir/cases.txt > $dir/logic_bench.log 2>@1} message]
set log [slurp $dir/logic_bench.log]
foreach line [split [string trimright $log \n] \n] {
    if {![regexp {^(cases|failures) = } $line]} {
        puts $line
    }
}
if {$status} {
    fail "the bench binary failed: $message"
}
foreach name {cases failures} {
    if {![regexp -line "^$name = (\\d+)\\s*\$" $log -> value]} {
        fail "the bench printed no '$name = N' line"
    }
    set found($name) $value
}
if {$found(cases) != [llength $lines]} {
    fail "the bench ran $found(cases) of [llength $lines] cases"
}

set counted 0
set checks {}
set not_run {}
set outcomes {}
foreach line [split $log \n] {
    if {[regexp {^  FAIL (\S+): (.*)$} $line -> name what]} {
        dict incr checks $name
        incr counted
        if {[string match "could not run: *" $what]} {
            dict set not_run $name 1
        }
    } elseif {[regexp {^case (\S+) (passed|FAILED)\s*$} $line -> name outcome]} {
        dict set outcomes $name $outcome
    }
}
if {$counted != $found(failures)} {
    fail "the bench printed $counted FAIL lines but 'failures = $found(failures)'"
}

set failures $found(failures)
set listed_misses 0
dict for {name reason} $listings {
    if {![dict exists $outcomes $name]} {
        if {[llength $argv] == 0 || $name in $argv} {
            fail "listed case $name printed no outcome"
        }
        continue
    }
    if {[dict get $outcomes $name] eq "passed"} {
        puts "listed case $name passed, so its listing can be removed"
    } elseif {[dict exists $not_run $name]} {
        puts "listed case $name could not run, so its failed checks count as failures"
    } else {
        set count [expr {[dict exists $checks $name] ? [dict get $checks $name] : 0}]
        puts "listed miss $name, $count failed [expr {$count == 1 ? "check" : "checks"}]: $reason"
        incr failures -$count
        incr listed_misses
    }
}
puts "cases = $found(cases)"
puts "failures = $failures"
puts "listed_misses = $listed_misses"
