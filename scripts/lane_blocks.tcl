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

