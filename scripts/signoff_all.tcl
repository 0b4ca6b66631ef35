#!/usr/bin/env tclsh

set configurations [lsort [glob -nocomplain signoff/*.toml]]
set configurations [lsearch -all -inline -not -glob $configurations *.limits.toml]
if {![llength $configurations]} {
    puts stderr "signoff_all: no configuration in signoff/"
    exit 1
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

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc run_times {folder} {
    # Wall time of each run folder: from its first file written to its last
    set rows {}
    foreach bench [lsort [glob -nocomplain -type d $folder/spec/*]] {
        set wall 0.0
        set runs 0
        foreach point [glob -nocomplain -type d $bench/*] {
            set stamps {}
            foreach file [glob -nocomplain -type f $point/*] {
                lappend stamps [file mtime $file]
            }
            if {[llength $stamps]} {
                set stamps [lsort -integer $stamps]
                set wall [expr {$wall + [lindex $stamps end] - [lindex $stamps 0]}]
                incr runs
            }
        }
        lappend rows [list [file tail $bench] $runs $wall]
    }
    return $rows
}

set status 0
foreach configuration $configurations {
    set name [file rootname [file tail $configuration]]
    puts "== signoff run $configuration"
    set started [clock milliseconds]
    set log build/signoff-$name.log
    file mkdir build
    set code [catch {exec signoff run $configuration |& tee $log >@stdout} message]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    if {$code} {
        set status 1
        puts "signoff run $configuration exited non-zero"
    }

    # Each run is one ngspice or script process on one thread, so its wall time is close to its CPU time.
    puts [format "== %s: whole run %.0f s wall" $name $seconds]
    puts [format "%-14s %5s %16s" bench runs "sum of run walls (s)"]
    foreach row [run_times build/signoff/$name] {
        lassign $row bench runs wall
        puts [format "%-14s %5d %16.0f" $bench $runs $wall]
    }
    set lines [split [string trimright [slurp $log]] \n]
    lappend verdicts "$name: [lindex $lines end]"
}

# VERDICTS
foreach verdict $verdicts {
    puts $verdict
}
exit $status
