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

# Trims: mid code until the logic calibrates them
set lane_trims $mid_trims
