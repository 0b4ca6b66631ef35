# The sourcing script sets script_name and build_folder first.
proc fail {message} {
    global script_name
    puts stderr "$script_name: $message"
    exit 1
}

set root [file dirname [file dirname [file normalize [info script]]]]
set rtl_dir [file join $root rtl]
if {[info exists env(SIGNOFF_DIR)]} {
    set out_dir $env(SIGNOFF_DIR)
} else {
    set out_dir [file join $root build $build_folder]
}

foreach {option value} $argv {
    switch -- $option {
        -rtl { set rtl_dir $value }
        -out { set out_dir $value }
        default { fail "unknown option '$option'" }
    }
}

proc rtl_sources {rtl_dir} {
    set sources [lsort [glob -nocomplain -directory $rtl_dir *.sv]]
    if {[llength $sources] == 0} {
        fail "no RTL in $rtl_dir"
    }
    return $sources
}
