#!/usr/bin/env tclsh

set root [pwd]
set patch_dir $root/tests/mutations
set work $root/build/mutations
set doc $root/doc/logic_bench.md
set heading "## Mutation run"

# HELPERS

proc fail {message} {
    puts stderr "mutations.tcl: $message"
    exit 1
}

source [file join [file dirname [file normalize [info script]]] text_files.tcl]

# PATCHES
# A patch opens with a paragraph that says it is a deliberate test bug and what it changes, then holds
# unified diffs against the tree root. Anything else is refused before a copy is made.

proc read_patch {path} {
    if {![file isfile $path]} {
        return [list error "no such patch"]
    }
    set lines [split [slurp $path] \n]
    if {![string match "Deliberate test bug*" [lindex $lines 0]]} {
        return [list error "does not open with 'Deliberate test bug'"]
    }
    set header {}
    foreach line $lines {
        if {[string trim $line] eq ""} break
        lappend header [string trim $line]
    }
    set files {}
    set hunks 0
    foreach line $lines {
        if {[regexp {^\+\+\+ b/(\S+)} $line -> file]} {
            lappend files $file
        }
        if {[string match "@@ *" $line]} {
            incr hunks
        }
    }
    if {[llength $files] == 0 || $hunks == 0} {
        return [list error "holds no unified diff against the tree"]
    }
    regsub {^Deliberate test bug[^:]*:\s*} [join $header " "] {} change
    regexp {^[^.]*\.} $change change
    set change [string toupper $change 0 0]
    return [list ok $change $files]
}

# COPY
# The copy holds what the logic bench builds and reads. The model and the virtual environment are only
# read, so they are linked.

proc make_copy {name} {
    global root work
    set copy $work/$name
    file delete -force $copy
    file mkdir $copy/tests
    foreach item {rtl tb scripts Makefile} {
        file copy $root/$item $copy/$item
    }
    file copy $root/tests/cases $copy/tests/cases
    foreach item {.venv model} {
        if {[file exists $root/$item]} {
            file link -symbolic $copy/$item [file normalize $root/$item]
        }
    }
    return $copy
}

# RUN
# The bench's own output is kept in NAME.log beside the copy. A run counts only when the script printed
# both totals and exited cleanly.

proc run_bench {copy log} {
    if {[catch {exec make -C $copy logic_bench >& $log} message]} {
        return [list error "build failed (see [file tail $log])"]
    }
    set here [pwd]
    cd $copy
    set status [catch {exec tclsh scripts/logic_bench.tcl >>& $log} message]
    cd $here
    set text [slurp $log]
    if {$status} {
        return [list error "bench did not finish (see [file tail $log])"]
    }
    foreach name {cases failures listed_misses} {
        if {![regexp -line "^$name = (\\d+)\\s*\$" $text -> value]} {
            return [list error "bench printed no '$name = N' line (see [file tail $log])"]
        }
        set found($name) $value
    }
    set failed [regexp -all -line -inline {^case (\S+) FAILED\s*$} $text]
    set names {}
    foreach {line name} $failed {
        lappend names $name
    }
    return [list ok $found(cases) $found(failures) $names $found(listed_misses)]
}

# MUTATIONS

if {[llength $argv] > 0} {
    set patches $argv
} else {
    if {![file isdirectory $patch_dir]} {
        fail "no folder $patch_dir"
    }
    set patches [lsort [glob -nocomplain -directory $patch_dir *.patch]]
}
if {[llength $patches] == 0} {
    fail "no patches in $patch_dir"
}
if {![file isfile $doc]} {
    fail "no $doc to record the run in"
}
file mkdir $work

set status 0
set rows {}

# The clean tree runs first, so that a case which fails without any mutation is not credited to one.
set copy [make_copy clean]
set result [run_bench $copy $work/clean.log]
if {[lindex $result 0] ne "ok"} {
    fail "clean tree: [lindex $result 1]"
}
lassign $result - clean_cases clean_failures clean_missed clean_listed
puts "clean: cases = $clean_cases, failures = $clean_failures, listed_misses = $clean_listed,\
    failed cases: [expr {[llength $clean_missed] ? [join $clean_missed {, }] : {none}}]"

foreach path $patches {
    set name [file rootname [file tail $path]]
    set parsed [read_patch $path]
    if {[lindex $parsed 0] ne "ok"} {
        puts "$name: patch [lindex $parsed 1]"
        lappend rows [list $name "" "patch [lindex $parsed 1]" {}]
        set status 1
        continue
    }
    lassign $parsed - change files

    set copy [make_copy $name]
    if {[catch {exec patch -p1 --batch --dry-run --fuzz=0 -d $copy -i [file normalize $path]} message] ||
        [catch {exec patch -p1 --batch --fuzz=0 --no-backup-if-mismatch -d $copy -i [file normalize $path]} message]} {
        puts "$name: patch does not apply: $message"
        lappend rows [list $name $change "patch does not apply" {}]
        set status 1
        continue
    }

    set result [run_bench $copy $work/$name.log]
    if {[lindex $result 0] ne "ok"} {
        puts "$name: [lindex $result 1]"
        lappend rows [list $name $change [lindex $result 1] {}]
        set status 1
        continue
    }
    lassign $result - cases failures missed
    set caught {}
    foreach case $missed {
        if {$case ni $clean_missed} {
            lappend caught $case
        }
    }
    puts "$name: cases = $cases, failures = $failures, failed cases not failing on the clean tree:\
        [expr {[llength $caught] ? [join $caught {, }] : {none}}]"
    lappend rows [list $name $change "$failures" $caught]
}

# RECORD
# The section is rewritten in place, from its heading to the next heading of the same level.

set commit unknown
catch {set commit [string range [exec git -C $root rev-parse HEAD] 0 9]}
set changed ""
if {![catch {exec git -C $root status --porcelain -- rtl tb tests/cases tests/mutations scripts Makefile} dirty]} {
    if {[string trim $dirty] ne ""} {
        set changed " with uncommitted changes"
    }
}
set when [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]

set section "$heading\n\n"
append section "This section is generated by `make mutations`, which applies each patch in tests/mutations to its own\n"
append section "copy of the tree in build/mutations, builds the logic bench there and runs every case. It was last run\n"
append section "on commit $commit$changed ($when). The clean tree printed `cases = $clean_cases`,\n"
append section "`failures = $clean_failures` and `listed_misses = $clean_listed`"
if {[llength $clean_missed]} {
    append section ", with [join $clean_missed {, }] failing"
}
append section ".\nA mutation is caught by the cases that fail with it and pass on the clean tree. Failed checks\n"
append section "are those of the unlisted cases, as in `failures`.\n\n"
append section "| Mutation | Change | Failed checks | Cases that fail it |\n|---|---|---|---|\n"
foreach row $rows {
    lassign $row name change outcome caught
    if {[string is integer -strict $outcome]} {
        set cases [expr {[llength $caught] ? [join $caught {, }] : "none, the mutation survives"}]
    } else {
        set cases "not run, $outcome"
    }
    append section "| $name | $change | $outcome | $cases |\n"
}

set text [slurp $doc]
set start [string first "\n$heading\n" $text]
if {$start < 0} {
    set text "[string trimright $text \n]\n\n$section"
} else {
    set rest [string range $text [expr {$start + [string length $heading] + 2}] end]
    if {[regexp -indices -line {^## } $rest match]} {
        set tail [string range $rest [lindex $match 0] end]
        set text "[string range $text 0 $start]$section\n$tail"
    } else {
        set text "[string range $text 0 $start]$section"
    }
}
spit $doc $text
puts "recorded in [file tail $doc]"
exit $status
