# MODEL AND TRAINING

# Training runs the whole logic (calibration, INIT, TRACK) for at most this many words. Three
# tracking attempts of 20,000 words after a 4096-word calibration still fit.
set train_words 66000
set slicers {e0 e1 e2 o0 o1 o2 err}

# JOBS
# Python and harness runs that do not depend on each other run side by side as child processes.

proc start_job {name command} {
    global dir jobs
    set jobs($name) [open "|[list {*}$command > $dir/$name.out 2>@1]" w]
}

# Exit status of a job, with its output left in $dir/NAME.out
proc finish_job {name} {
    global jobs
    set status 0
    if {[catch {close $jobs($name)} message]} {
        if {[lindex $::errorCode 0] ne "CHILDSTATUS"} {
            fail "$name did not run: $message"
        }
        set status [lindex $::errorCode 2]
    }
    unset jobs($name)
    return $status
}

proc python_job {name args} {
    global python
    start_job $name [list $python {*}$args]
}

proc finish_python {name} {
    global dir
    if {[finish_job $name]} {
        fail "$name failed: [string trim [slurp $dir/$name.out]]"
    }
    return [figures [slurp $dir/$name.out]]
}

# "name value" lines of a harness out file
proc read_pairs {path} {
    set found [dict create]
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\s*(\w+)\s+(\S+)\s*$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

# INPUTS FROM THE BLOCK RUNS
# Without the clock-path delays (the model bench leaves out that deck) both banks sample at the eye centre.
set delay_arguments {}
if {[info exists delay_even] && [info exists delay_odd]} {
    set delay_arguments [list --delay-even $delay_even --delay-odd $delay_odd]
}

# Slicer offsets at mid trim and the trim step
# Both come from the block runs at this corner, and training does not start without them.
if {![file exists $dir/slicer_trim.txt]} {
    fail "the block runs wrote no slicer_trim.txt"
}
set trim [read_pairs $dir/slicer_trim.txt]
need $trim [list trim_step_mv trip_overlap_mv {*}[lmap slicer $slicers {string cat offset_ $slicer}]] "slicer_trim.txt"
set trim_step_mv [dict get $trim trim_step_mv]
if {![string is double -strict $trim_step_mv] || $trim_step_mv <= 0} {
    fail "slicer_trim.txt gives a trim step of $trim_step_mv mV"
}
set lines {}
foreach slicer $slicers {
    set offset [dict get $trim offset_$slicer]
    if {![string is double -strict $offset]} {
        fail "slicer_trim.txt gives slicer $slicer an offset of $offset"
    }
    lappend lines "$slicer $offset"
}
spit $dir/offsets_nominal.txt "[join $lines \n]\n"
set nominal_offsets $dir/offsets_nominal.txt
puts "trim_step_mv = $trim_step_mv"
foreach slicer $slicers {
    puts "slicer_offset_${slicer}_mv = [dict get $trim offset_$slicer]"
}
puts "slicer_trip_overlap_mv = [dict get $trim trip_overlap_mv]"

# MISMATCH SAMPLES
# One ngspice process a slicer, each with the corner's mismatch libraries and its own fixed seed.
# They start first, since they take longest.
file mkdir $dir/mismatch
run_python $root/model/mismatch.py decks --header $::env(SIGNOFF_HEADER) --netlist $::env(SIGNOFF_NETLIST) \
    --out $dir/mismatch
cd $dir/mismatch
foreach slicer $slicers {
    set mismatch_jobs($slicer) [open "|[list ngspice -b mismatch_$slicer.sp > mismatch_$slicer.log 2>@1]" w]
}
cd $dir

# MODEL CASES
# Each case writes two PRBS7 periods of slicer-input voltages, so the harness replays the pattern with no seam.
# A THD case samples at the intrinsic case's placement, since the lane places its clocks once.
proc start_model {name thd_db {place_ps ""}} {
    global root dir delay_arguments
    set arguments [list $root/model/lane_model.py --pulse $dir/pulse.txt --ctle $dir/ctle_dc.txt \
        --dac $dir/dac_curve.txt {*}$delay_arguments --symbols 254 --out $dir/$name]
    if {$thd_db ne ""} {
        lappend arguments --thd-db $thd_db --place-ps $place_ps
    }
    python_job model_$name {*}$arguments
}

# TRAINING
proc start_training {name case dac offsets} {
    global harness dir noise_mv train_words trim_step_mv
    if {![file executable $harness]} {
        fail "no harness at $harness: run make first"
    }
    file mkdir $dir/$name
    set command [list $harness +stream=$dir/$case/stream.txt +dac=$dac +words=$train_words +noise_mv=$noise_mv \
        +trim_step_mv=$trim_step_mv +out=$dir/$name/codes.txt +trace=$dir/$name/trace.txt]
    if {$offsets ne ""} {
        lappend command +offsets=$offsets
    }
    start_job train_$name $command
}

# Codes of a finished training. The harness exits 3 when training ends in FAIL or never reaches RUN,
# and writes its out file all the same; anything else but 0 is an error in its inputs.
proc finish_training {name} {
    global dir
    set status [finish_job train_$name]
    set log [string trim [slurp $dir/train_$name.out]]
    if {$status ni {0 3}} {
        fail "the harness stopped with status $status on $name: $log"
    }
    set codes [dict create]
    if {[file exists $dir/$name/codes.txt]} {
        set codes [read_pairs $dir/$name/codes.txt]
    }
    set settle [expr {[dict exists $codes settle_words] ? [dict get $codes settle_words] : ""}]
    set trained [expr {$status == 0 && [string is integer -strict $settle] && $settle >= 0}]
    if {[dict exists $codes state] && [dict get $codes state] ne "RUN"} {
        set trained 0
    }
    dict set codes trained $trained
    return $codes
}

proc require_training {name codes} {
    global dir
    if {![dict get $codes trained]} {
        set state [expr {[dict exists $codes state] ? [dict get $codes state] : "unknown"}]
        set settle [expr {[dict exists $codes settle_words] ? [dict get $codes settle_words] : "none"}]
        fail "training on $name did not reach RUN (state $state, settle count $settle); see $dir/train_$name.out"
    }
    foreach figure {threshold_settle_words cal_words} {
        set value [expr {[dict exists $codes $figure] ? [dict get $codes $figure] : "none"}]
        if {![string is integer -strict $value] || $value < 0} {
            fail "training on $name reached RUN but left $figure at $value; see $dir/train_$name.out"
        }
    }
}

proc start_estimate {name case codes args} {
    global root dir noise_mv jitter_ps
    python_job estimate_$name $root/model/lane_model.py estimate --out $dir/$case --codes $codes \
        --noise-mv $noise_mv --jitter-ps $jitter_ps {*}$args
}

set nominal_offset_arguments [list --trim-step-mv $trim_step_mv]
if {$nominal_offsets ne ""} {
    lappend nominal_offset_arguments --offsets $nominal_offsets
}

# Eyes of the intrinsic front end and the specification's two THD cases
start_model intrinsic ""
set model(intrinsic) [finish_python model_intrinsic]
set intrinsic $model(intrinsic)
need $intrinsic {model_eye_height_mv model_eye_height_placed_mv model_eye_width_ui eye_center_ps best_phase_ps
    residual_isi_pct} "the model"
if {$delay_arguments ne ""} {
    need $intrinsic {phase_even_ps phase_odd_ps} "the model"
}
start_training intrinsic intrinsic $dir/dac_curve.txt $nominal_offsets
foreach {name thd_db} {thd20 -20 thd15 -15} {
    start_model $name $thd_db [dict get $intrinsic eye_center_ps]
}
foreach name {thd20 thd15} {
    set model($name) [finish_python model_$name]
    need $model($name) {eye_center_ps} "the model at $name"
    if {[dict get $model($name) eye_center_ps] != [dict get $intrinsic eye_center_ps]} {
        fail "the model at $name sampled at [dict get $model($name) eye_center_ps] ps, not at the placement"
    }
    start_training $name $name $dir/dac_curve.txt $nominal_offsets
}
foreach name {intrinsic thd20 thd15} {
    set trained($name) [finish_training $name]
}

# The intrinsic and THD -20 dB cases must train; the THD -15 dB stretch case prints what it reached.
require_training intrinsic $trained(intrinsic)
require_training thd20 $trained(thd20)
start_estimate thd20 thd20 $dir/thd20/codes.txt {*}$nominal_offset_arguments
start_estimate offset6 thd20 $dir/thd20/codes.txt {*}$nominal_offset_arguments --offset-mv 6
start_estimate even thd20 $dir/thd20/codes.txt {*}$nominal_offset_arguments --even-thresholds
if {[dict exists $trained(thd15) dac_e0]} {
    start_estimate thd15 thd15 $dir/thd15/codes.txt {*}$nominal_offset_arguments
}

# Mismatch case: the THD -20 dB stream on the sampled slicers
foreach slicer $slicers {
    if {[catch {close $mismatch_jobs($slicer)} message]} {
        fail "ngspice failed on mismatch sample $slicer: $message (see $dir/mismatch/mismatch_$slicer.log)"
    }
}
set mismatch [figures [run_python $root/model/mismatch.py combine --dir $dir/mismatch]]
start_training mismatch thd20 $dir/mismatch/curves.txt $dir/mismatch/offsets.txt
set trained(mismatch) [finish_training mismatch]
require_training mismatch $trained(mismatch)
start_estimate mismatch thd20 $dir/mismatch/codes.txt --dac $dir/mismatch/curves.txt \
    --offsets $dir/mismatch/offsets.txt --trim-step-mv $trim_step_mv

set estimate20 [finish_python estimate_thd20]
set estimate_offset [finish_python estimate_offset6]
set estimate_mismatch [finish_python estimate_mismatch]
set estimate_even [finish_python estimate_even]
need $estimate20 {ser_log10 ser_prbs_log10 ser_patterns_log10 ser_early_log10 ser_late_log10 thd_db
    sampled_outer_level_mv placement_ps noise_mv jitter_ps} "the estimate at THD -20 dB"
need $estimate_offset {ser_log10} "the estimate with offsets"
need $estimate_even {ser_log10} "the estimate with evenly spaced thresholds"
need $estimate_mismatch {ser_log10} "the estimate of the mismatch case"

# Stretch case: a training that failed is estimated on the codes it was left with. Where it left
# none, or codes that make no estimate (thresholds out of order), the rate printed is one.
set ser15 0
if {[dict get $trained(thd15) trained]} {
    set estimate15 [finish_python estimate_thd15]
    need $estimate15 {ser_log10} "the estimate at THD -15 dB"
    set ser15 [dict get $estimate15 ser_log10]
} elseif {[dict exists $trained(thd15) dac_e0] && [finish_job estimate_thd15] == 0} {
    set estimate15 [figures [slurp $dir/estimate_thd15.out]]
    need $estimate15 {ser_log10} "the estimate at THD -15 dB"
    set ser15 [dict get $estimate15 ser_log10]
} else {
    puts stderr "lane.tcl: training at THD -15 dB failed and its codes give no estimate, so the rate printed is one"
}

# FIGURES

foreach name {settle_words threshold_settle_words cal_words} {
    puts "$name = [dict get $trained(thd20) $name]"
}
puts "settle_words_intrinsic = [dict get $trained(intrinsic) settle_words]"
puts "settle_words_mismatch = [dict get $trained(mismatch) settle_words]"
puts "trained_thd15 = [dict get $trained(thd15) trained]"
if {[dict get $trained(thd15) trained]} {
    puts "settle_words_thd15 = [dict get $trained(thd15) settle_words]"
}
puts "ser_log10 = [dict get $estimate20 ser_log10]"
puts "ser_prbs_log10 = [dict get $estimate20 ser_prbs_log10]"
puts "ser_patterns_log10 = [dict get $estimate20 ser_patterns_log10]"
puts "ser_thd15_log10 = $ser15"
puts "ser_offset6_log10 = [dict get $estimate_offset ser_log10]"
puts "ser_mismatch_log10 = [dict get $estimate_mismatch ser_log10]"
puts "ser_even_log10 = [dict get $estimate_even ser_log10]"
foreach name {ser_early_log10 ser_late_log10 placement_ps thd_db sampled_outer_level_mv noise_mv jitter_ps
        jitter_sigmas isi_cursors isi_residual_mv} {
    puts "$name = [dict get $estimate20 $name]"
}
dict for {name value} $mismatch {
    puts "$name = $value"
}

foreach name {model_eye_height_mv model_eye_height_placed_mv model_eye_width_ui pd_eye_height_mv main_cursor_mv
        outer_level_mv eye_center_ps best_phase_ps residual_isi_pct} {
    puts "$name = [dict get $intrinsic $name]"
}
puts "thd_intrinsic_db = [dict get $intrinsic thd_db]"
foreach name {intrinsic thd20} {
    dict for {figure value} $model($name) {
        if {[string match budget_* $figure]} {
            puts "budget_${name}_[string range $figure 7 end] = $value"
        }
    }
}

# CODES FOR THE TRANSISTOR LANE
set lane_codes {}
set lane_trims {}
foreach slicer $slicers {
    foreach {list prefix} {lane_codes dac lane_trims trim} {
        if {![dict exists $trained(intrinsic) ${prefix}_$slicer]} {
            fail "the harness wrote no ${prefix}_$slicer for the intrinsic case"
        }
        lappend $list [expr {int([dict get $trained(intrinsic) ${prefix}_$slicer])}]
    }
}
foreach level {0 1 2 3} {
    if {[dict exists $trained(intrinsic) level$level]} {
        puts "tracked_level$level = [dict get $trained(intrinsic) level$level]"
    }
}
