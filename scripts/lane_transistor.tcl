# TRANSISTOR LANE

# Clock placement
# Each phase's edge at the pin, by its 50 % point, leads the model's eye centre by that phase's
# measured delay. The eye centre counts from the start of an even symbol at the driver.
# A bathtub sweep moves both phases by FUSPAM_PHASE_OFFSET_PS.
set offset_ps [expr {[info exists ::env(FUSPAM_PHASE_OFFSET_PS)] ? $::env(FUSPAM_PHASE_OFFSET_PS) : 0.0}]
need $intrinsic {eye_center_ps model_eye_height_mv model_eye_height_placed_mv} "the model"
set eye_center [dict get $intrinsic eye_center_ps]
set start_ps 1000.0

# Phases are printed modulo the clock period, after the start of the phase's own symbol.
proc phase_of {time_ps} {
    set phase [expr {fmod($time_ps, 1000.0)}]
    return [expr {$phase < 0 ? $phase + 1000.0 : $phase}]
}

proc edge_time {phase_ps} {
    global start_ps offset_ps
    set edge [phase_of [expr {$start_ps + $phase_ps + $offset_ps}]]
    if {$edge < 100.0} {
        set edge [expr {$edge + 1000.0}]
    }
    return $edge
}

set model_phase_even [expr {$eye_center - $delay_even}]
set model_phase_odd [expr {$eye_center - $delay_odd}]
set tckp [edge_time $model_phase_even]
set tckn [edge_time [expr {$ui_ps + $model_phase_odd}]]
puts [format "model_phase_even_ps = %.1f" [phase_of $model_phase_even]]
puts [format "model_phase_odd_ps = %.1f" [phase_of $model_phase_odd]]
puts [format "clock_phase_even_ps = %.1f" [phase_of [expr {$tckp - $start_ps}]]]
puts [format "clock_phase_odd_ps = %.1f" [phase_of [expr {$tckn - $start_ps - $ui_ps}]]]

# Each bank's sampling instant after the start of its own symbol: its edge at the pin and its delay
set placed_even [phase_of [expr {$tckp - $start_ps + $delay_even}]]
set placed_odd [phase_of [expr {$tckn - $start_ps - $ui_ps + $delay_odd}]]

# Windows
# Two windows from PRBS7 positions 0 and 128, run side by side. 128 is 1 modulo the period of 127,
# so every pattern reaches both banks. The lead-in covers the pulse's post-cursors above 0.3 % of the
# main cursor. The tail covers the channel's delay to the main cursor and 10.5 ns more, in which the
# last compared symbol is decided, leaves the deserializer at most 4.7 ns after its clock edge, is
# taken by a capture flop up to 2 ns later and read out 2 ns after that.
set compared_symbols 128
set span [figures [run_python $root/model/lane_files.py span pulse.txt --fraction 0.003]]
need $span {post_cursor_ui main_cursor_ps} "the pulse span"
set lead_symbols [expr {[dict get $span post_cursor_ui] + 4}]
set tail_ps [expr {[dict get $span main_cursor_ps] + 10500.0}]
set sent_symbols [expr {$lead_symbols + $compared_symbols + int(ceil($tail_ps/$ui_ps))}]
set stop_ps [expr {$start_ps + ($lead_symbols + $compared_symbols)*$ui_ps + $tail_ps}]
puts "lead_symbols = $lead_symbols"

# Capture flops: the logic's first register on every word and err bit, taken on the rising edge of clk250.
# Only the kit's own cell is copied in, because the whole library takes long to read.
set library [slurp $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice]
set first [string first "\n.subckt sg13g2_dfrbpq_1 " $library]
set last [string first "\n.ends" $library $first]
if {$first < 0 || $last < 0} {
    fail "the kit's standard cells hold no sg13g2_dfrbpq_1"
}
set lines [list [string range $library [expr {$first + 1}] [expr {$last + 5}]]]
foreach {prefix width net} {w 16 word e 4 err} {
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend lines "xcapture_$prefix$bit c$prefix$bit clk250 $net$bit rst_n vdd 0 sg13g2_dfrbpq_1"
    }
}
spit $dir/capture.spice "[join $lines \n]\n"

pin_drivers $dir/pins_lane.spice lane $lane_codes $lane_trims
spit $dir/lane_clocks.spice [format ".param tckp=%.2fp tckn=%.2fp\n" $tckp $tckn]
set windows {}
foreach {window position} {0 0 1 128} {
    set seed [string trim [run_python $root/model/lane_files.py seed $position]]
    run_python $root/model/prbs.py --symbols $sent_symbols --seed $seed --delay [format %.1fp $start_ps] \
        --out $dir/driver_window$window.spice
    start_lane_deck window$window benches/lane_run.cir pins_lane.spice [list {$STOP} [format %.0fp $stop_ps] \
        {$DRIVER} driver_window$window.spice {$ANALOG} window${window}_analog.txt {$DIGITAL} window${window}_digital.txt]
    lappend windows --window window${window}_analog.txt window${window}_digital.txt driver_window${window}_symbols.txt
}
finish_decks {window0 window1}
set window_cpu_per_ns [expr {($deck_cpu(window0) + $deck_cpu(window1))/(2*$stop_ps/1000.0)}]
puts [format "window_cpu_s_per_ns = %.2f" $window_cpu_per_ns]

set report [run_python $root/model/lane_measure.py {*}$windows --start-ps $start_ps --lead $lead_symbols \
    --compared $compared_symbols --model-eye-mv [dict get $intrinsic model_eye_height_mv] \
    --model-eye-placed-mv [dict get $intrinsic model_eye_height_placed_mv] \
    --placed-even-ps $placed_even --placed-odd-ps $placed_odd]
puts $report
