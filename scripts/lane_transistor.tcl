# TRANSISTOR LANE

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
spit $dir/lane_params.spice "[code_params $lane_codes $lane_trims]\n"
spit $dir/lane_clocks.spice [format ".param tckp=%.2fp tckn=%.2fp\n" $tckp $tckn]
set stop_ps [expr {$start_ps + $symbols*$ui_ps + 14000.0}]
lane_deck lane benches/lane_run.cir [list {$STOP} [format %.0fp $stop_ps]]

set report [run_python $root/model/lane_measure.py --analog lane_analog.txt --digital lane_digital.txt \
    --symbols driver_symbols.txt --start-ps $start_ps --lead $lead_symbols --compared $compared_symbols \
    --model-eye-mv [dict get $intrinsic model_eye_height_mv]]
puts $report
