#!/usr/bin/env tclsh

set configurations [lsort [glob -nocomplain signoff/*.toml]]
set configurations [lsearch -all -inline -not -glob $configurations *.limits.toml]
if {![llength $configurations]} {
    puts stderr "signoff_all: no configuration in signoff/"
    exit 1
}
set root [pwd]
set ticks [exec getconf CLK_TCK]

# MEASUREMENT TESTS
# A test command on the command line runs side by side with the sign-off, and its log is printed before
# the verdicts.
file mkdir build
set tests ""
if {[llength $argv]} {
    set tests [open [list | {*}$argv >& build/tests.log] w]
}

# PENDING LIST
puts "== signoff/pending"
if {[file exists signoff/pending]} {
    set channel [open signoff/pending]
    puts [string trimright [read $channel]]
    close $channel
} else {
    puts "(no pending list)"
}

source [file join [file dirname [file normalize [info script]]] text_files.tcl]

# CPU TIME PER RUN FOLDER
# Every few seconds each process is charged to the run folder it works in (its SIGNOFF_DIR, or its
# working folder under build/signoff). A process's own time is kept, never its children's, so nothing
# is counted twice. A process that ends between two samples loses at most one interval.
set sample_ms 2000

proc run_folder {pid} {
    global root
    set folder ""
    if {![catch {slurp /proc/$pid/environ} environment]} {
        foreach entry [split $environment \0] {
            if {[string match SIGNOFF_DIR=* $entry]} {
                set folder [string range $entry 12 end]
            }
        }
    }
    if {$folder eq "" && ![catch {file readlink /proc/$pid/cwd} cwd]} {
        set folder $cwd
    }
    if {[string first $root/build/signoff/ $folder] != 0} {
        return ""
    }
    return [string range $folder [string length $root/] end]
}

proc sample {} {
    global seen sample_ms
    foreach path [glob -nocomplain -directory /proc {[0-9]*}] {
        set pid [file tail $path]
        if {[catch {slurp $path/stat} stat]} {
            continue
        }
        # Fields after the command name, which is in brackets and may hold spaces
        set fields [split [string trim [string range $stat [expr {[string last ")" $stat] + 2}] end]] " "]
        set key $pid:[lindex $fields 19]
        set used [expr {[lindex $fields 11] + [lindex $fields 12]}]
        if {![info exists seen($key)]} {
            set folder [run_folder $pid]
            if {$folder eq ""} {
                continue
            }
            set seen($key) [list $folder $used]
        } else {
            lset seen($key) 1 $used
        }
    }
    after $sample_ms sample
}

proc relay {pipe log} {
    if {[gets $pipe line] >= 0} {
        puts $line
        puts $log $line
    } elseif {[eof $pipe]} {
        # A non-blocking pipe closes without the child's exit status, so it is made blocking first.
        fconfigure $pipe -blocking 1
        set ::finished [catch {close $pipe}]
    }
}

proc bench_table {name} {
    global seen ticks
    set cpu [dict create]
    foreach key [array names seen] {
        lassign $seen($key) folder used
        set parts [file split $folder]
        if {[lindex $parts 2] ne $name || [lindex $parts 3] ne "spec"} {
            continue
        }
        dict incr cpu [lindex $parts 4] $used
    }

    # Wall time of each run: from its first file written to its last
    set rows {}
    foreach bench [lsort [glob -nocomplain -type d build/signoff/$name/spec/*]] {
        set wall 0
        set longest 0
        set runs 0
        foreach point [glob -nocomplain -type d $bench/*] {
            set stamps {}
            foreach file [glob -nocomplain -type f $point/*] {
                lappend stamps [file mtime $file]
            }
            if {[llength $stamps]} {
                set stamps [lsort -integer $stamps]
                set span [expr {[lindex $stamps end] - [lindex $stamps 0]}]
                incr wall $span
                set longest [expr {max($longest, $span)}]
                incr runs
            }
        }
        set bench [file tail $bench]
        set seconds [expr {[dict exists $cpu $bench] ? [dict get $cpu $bench] / double($ticks) : 0.0}]
        lappend rows [list $bench $runs $seconds $wall $longest]
    }
    return $rows
}

set status 0
set verdicts {}
set all_started [clock milliseconds]
after 0 sample
foreach configuration $configurations {
    set name [file rootname [file tail $configuration]]
    puts "== signoff run $configuration"
    set started [clock milliseconds]
    file mkdir build
    set log [open build/signoff-$name.log w]
    set pipe [open "|signoff run $configuration 2>@1" r]
    fconfigure $pipe -blocking 0 -buffering line
    fileevent $pipe readable [list relay $pipe $log]
    vwait ::finished
    close $log
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    if {$::finished} {
        set status 1
        puts "signoff run $configuration exited non-zero"
    }

    puts [format "== %s: whole run %.0f s wall" $name $seconds]
    puts [format "%-14s %5s %10s %12s %12s" bench runs "CPU (s)" "run walls (s)" "longest (s)"]
    set cpu_total 0.0
    foreach row [bench_table $name] {
        lassign $row bench runs cpu wall longest
        puts [format "%-14s %5d %10.0f %12d %12d" $bench $runs $cpu $wall $longest]
        set cpu_total [expr {$cpu_total + $cpu}]
    }
    puts [format "%-14s %5s %10.0f" total "" $cpu_total]
    set lines [split [string trimright [slurp build/signoff-$name.log]] \n]
    lappend verdicts "$name: [lindex $lines end]"
}
puts [format "== every configuration: %.0f s wall" [expr {([clock milliseconds] - $all_started) / 1000.0}]]

if {$tests ne ""} {
    set tests_failed [catch {close $tests} message]
    puts "== measurement tests: $argv"
    set lines [split [string trimright [slurp build/tests.log]] \n]
    puts [join [lrange $lines [expr {$tests_failed ? 0 : [llength $lines] - 3}] end] \n]
    if {$tests_failed} {
        puts "measurement tests failed: $message"
        set status 1
    }
}

# VERDICTS
foreach verdict $verdicts {
    puts $verdict
}
exit $status
