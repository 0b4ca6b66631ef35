# BLOCK SIMULATIONS AT THIS CORNER
# Every block deck starts at once, and the script then waits for each of them. The model bench leaves
# out the clock-path delay, which only places the transistor lane's clocks.

pin_drivers $dir/pins_slicers.spice lane_slicers $mid_codes $mid_trims
pin_drivers $dir/pins_mid.spice lane $mid_codes $mid_trims

# DAC curve, referred to the slicer input
start_deck dac_curve [deck_body benches/dac_curve.sp]

# Static transfer, pads to slicer input
start_lane_deck ctle_dc benches/lane_ctle_dc.cir pins_slicers.spice

# Pulse response: one symbol at level 2 on level 1, and the background alone, with the clocks held
# The channel delays the main cursor by about 4.5 ns and the CTLE's tail decays by about 8 % a UI, so
# the record runs 34 UI after the pulse starts, and a tail that still holds 0.15 % of the peak over the
# last two UIs fails the bench.
set pulse_lead 1
set pulse_tail 33
set pulse_start_ps [expr {$pulse_lead*$ui_ps}]
set pulse_stop [format %.0fp [expr {$pulse_start_ps + (1 + $pulse_tail)*$ui_ps}]]
set pulse_delay [format %.1fp [expr {$pulse_start_ps - $pulse_lead*$ui_ps}]]
set background_symbols [lrepeat [expr {$pulse_lead + 1 + $pulse_tail}] 1]
set pulse_symbols [lreplace $background_symbols $pulse_lead $pulse_lead 2]
foreach {name symbols} [list background $background_symbols pulse $pulse_symbols] {
    run_python $root/model/prbs.py --list [join $symbols ,] --delay $pulse_delay --out $dir/driver_$name.spice
    start_lane_deck $name benches/lane_pulse.cir pins_slicers.spice \
        [list {$STOP} $pulse_stop {$DRIVER} driver_$name.spice {$WAVE} ${name}_wave.txt]
}

# Clock pin to effective sampling instant, per phase
# Each phase takes delay_tests steps, one a clock period, bisecting the pad step's position over
# delay_span_ps from delay_early_ps after its clock edge. A decision is read 650 ps after the edge.
set delay_tests 7
set delay_early_ps -100.0
set delay_span_ps 512.0
set delay_first_ps 3000.0

proc delay_deck {} {
    global delay_tests delay_early_ps delay_span_ps delay_first_ps vdd
    set middle [expr {$delay_early_ps + $delay_span_ps/2}]
    set lines {}

    # Stacked step sources, an up step at each even edge and a down step at each odd one. One pair at
    # the middle position comes first, so that every test step follows a step 500 ps earlier.
    set node step0
    foreach {phase sign offset} {even 1 -1000.0 odd -1 -500.0} {
        set start [expr {$delay_first_ps + $offset + $middle}]
        lappend lines [format "vstep_%s_lead step_%s_lead %s pwl(0 0 %.1fp 0 %.1fp %.1f)" \
            $phase $phase $node [expr {$start - 40}] [expr {$start + 40}] [expr {0.8*$sign}]]
        set node step_${phase}_lead
    }
    for {set test 0} {$test < $delay_tests} {incr test} {
        foreach {phase sign offset} {even 1 0.0 odd -1 500.0} {
            set edge [expr {$delay_first_ps + 1000.0*$test + $offset}]
            set next step_${phase}_$test
            set start [expr {$edge + $middle}]
            lappend lines [format "vstep_%s_%d %s %s pwl(0 0 %.1fp 0 %.1fp %.1f)" \
                $phase $test $next $node [expr {$start - 40}] [expr {$start + 40}] [expr {0.8*$sign}]]
            set node $next
        }
    }
    lappend lines "vstep_top stepp $node 0" ""

    # Bisection, one decision at a time in the order they happen
    lappend lines .control "set num_threads=1" "let half = [expr {$vdd/2}]"
    foreach phase {even odd} {
        lappend lines "let ${phase}_early = $delay_early_ps" "let ${phase}_late = [expr {$delay_early_ps + $delay_span_ps}]"
    }
    set first yes
    for {set test 0} {$test < $delay_tests} {incr test} {
        foreach {phase slicer offset level} {even qe1 0.0 "gt half" odd qo1 500.0 "lt half"} {
            set edge [expr {$delay_first_ps + 1000.0*$test + $offset}]
            lappend lines "stop when time > [format %.1fp [expr {$edge + 650}]]"
            if {$first eq "yes"} {
                lappend lines "tran 5p [format %.0fp [expr {$delay_first_ps + 1000.0*$delay_tests + 1300}]] 0 20p"
                set first no
            } else {
                lappend lines resume
            }
            lappend lines "delete all" \
                "meas tran decision find v(xlane.$slicer) at=[format %.1fp [expr {$edge + 640}]]" \
                "let position = (${phase}_early + ${phase}_late)/2" \
                "if decision $level" "  let ${phase}_early = position" "else" "  let ${phase}_late = position" "end" \
                "let ${phase}_new_$test = decision $level"
            if {$test + 1 < $delay_tests} {
                set next_edge [expr {$edge + 1000.0}]
                set sign [expr {$phase eq "even" ? 0.8 : -0.8}]
                lappend lines "let ramp_start = ($next_edge + (${phase}_early + ${phase}_late)/2 - 40)*1e-12" \
                    "let ramp_end = ramp_start + 80e-12" \
                    "alter @vstep_${phase}_[expr {$test + 1}]\[pwl\] = \[ 0 0 \$&ramp_start 0 \$&ramp_end $sign \]"
            }
        }
    }
    lappend lines resume

    # Slicer-input crossing of every step, and whether the slicer saw the new level
    for {set test 0} {$test < $delay_tests} {incr test} {
        foreach {phase offset direction} {even 0.0 rise odd 500.0 fall} {
            set edge [expr {$delay_first_ps + 1000.0*$test + $offset}]
            lappend lines "meas tran ${phase}_cross_$test when v(xlane.xslicers.slp)=v(xlane.xslicers.sln) $direction=1 td=[format %.1fp [expr {$edge - 400}]]" \
                "let ${phase}_cross_ps_$test = ${phase}_cross_$test*1e12 - $edge" \
                "print ${phase}_cross_ps_$test ${phase}_new_$test"
        }
    }
    lappend lines .endc
    return [join $lines \n]
}

if {$mode eq "lane"} {
    start_lane_deck delay benches/lane_delay.cir pins_mid.spice {} [delay_deck]
}

# Slicer trip points
# Four decks: every slicer of each bank at trim 32, for the offsets, and e0 and e1 at trims 0 and 63, for
# the step over the whole range. Every other clock edge of a deck's bank tests one of its slicers, so a
# bisection step takes twice as many clock periods as the deck tests slicers. Both banks are clocked, so the CTLE sees the
# lane's kickback. Windows are in the pad source's differential volts, about 2.7 times the slicer input.
# A higher trim code raises the trip point, so the windows at trims 0 and 63 lie on either side of zero
# and reach past the whole trim range at every corner. Slicers tested in one deck share their code, so
# the level moves little from one test to the next.
set trim_first_ps 3000.0
set trim_decks {
    trim_even {even 6 {e0 qe0 32 -0.03 0.03 e1 qe1 32 -0.03 0.03 e2 qe2 32 -0.03 0.03 err qe3 32 -0.03 0.03}}
    trim_odd  {odd 6 {o0 qo0 32 -0.03 0.03 o1 qo1 32 -0.03 0.03 o2 qo2 32 -0.03 0.03}}
    trim_low  {even 8 {e0 qe0 0 -0.5 0 e1 qe1 0 -0.5 0}}
    trim_high {even 8 {e0 qe0 63 0 0.5 e1 qe1 63 0 0.5}}
}

# The CTLE's step response overshoots by more than half the step and settles over several hundred ps, so
# a test takes every other clock edge. Each level is set 1.7 ns before its edge, 300 ps after the bank's
# edge two before, and the slicer input is read over the 100 ps before the edge, which the bank's own
# kickback has not reached. Levels set 250 ps before the edge left decisions that overlapped by up to
# 1.9 mV at tt, and levels set 700 ps before it by up to 10 mV at slow, where a test near the trip
# followed a step of 70 mV.
set trim_spacing_ps 2000.0

proc trim_deck {bank steps slicers} {
    global trim_first_ps trim_spacing_ps vdd
    set count [expr {[llength $slicers]/5}]
    set tests [expr {$count*$steps}]
    set offset [expr {$bank eq "even" ? 0.0 : 500.0}]
    set lines {}

    # Level sources, in series on the deck's base. The first test of each slicer takes the middle of its
    # window, written in here, and later levels are set with alter.
    set node level0
    for {set test 0} {$test < $tests} {incr test} {
        set edge [expr {$trim_first_ps + $offset + $trim_spacing_ps*$test}]
        set points [format "0 0 %.1fe-12 0 %.1fe-12 LEVEL" [expr {$edge - $trim_spacing_ps + 260}] \
            [expr {$edge - $trim_spacing_ps + 340}]]
        if {$test + 1 < $tests} {
            append points [format " %.1fe-12 LEVEL %.1fe-12 0" [expr {$edge + 260}] [expr {$edge + 340}]]
        }
        set shape($test) $points
        set level 0
        if {$test < $count} {
            lassign [lrange $slicers [expr {5*$test + 3}] end] low high
            set level [expr {($low + $high)/2.0}]
        }
        lappend lines "vlevel_$test level_$test $node pwl([string map [list LEVEL $level] $points])"
        set node level_$test
    }
    lappend lines "vlevel_top levelp $node 0" ""

    # Bisection, one decision at a time
    lappend lines .control "set num_threads=1" "let half = [expr {$vdd/2}]"
    foreach {slicer output code low high} $slicers {
        lappend lines "let low_$slicer = $low" "let high_$slicer = $high"
    }
    for {set test 0} {$test < $tests} {incr test} {
        set edge [expr {$trim_first_ps + $offset + $trim_spacing_ps*$test}]
        lassign [lrange $slicers [expr {5*($test % $count)}] end] slicer output
        lappend lines "stop when time > [format %.1fp [expr {$edge + 650}]]"
        if {$test == 0} {
            lappend lines "tran 5p [format %.0fp [expr {$trim_first_ps + $offset + $trim_spacing_ps*$tests}]] 0 20p"
        } else {
            lappend lines resume
        }
        lappend lines "delete all" \
            "meas tran decision find v($output) at=[format %.1fp [expr {$edge + 640}]]" \
            "let level = (low_$slicer + high_$slicer)/2" \
            "if decision gt half" "  let high_$slicer = level" "else" "  let low_$slicer = level" "end" \
            "let high_$test = decision gt half"
        set next [expr {$test + $count}]
        if {$next < $tests} {
            set points [string map {LEVEL {$&level}} $shape($next)]
            lappend lines "let level = (low_$slicer + high_$slicer)/2" "alter @vlevel_$next\[pwl\] = \[ $points \]"
        }
    }
    lappend lines resume

    # Slicer input before each edge
    lappend lines "let slicer_input = v(xlane.slp) - v(xlane.sln)"
    for {set test 0} {$test < $tests} {incr test} {
        set edge [expr {$trim_first_ps + $offset + $trim_spacing_ps*$test}]
        lappend lines "meas tran level_$test avg slicer_input from=[format %.1fp [expr {$edge - 100}]] to=[format %.1fp $edge]" \
            "let level_mv_$test = level_$test*1000" "print level_mv_$test high_$test"
    }
    lappend lines .endc
    return [join $lines \n]
}

# Trim pins: every slicer at 32 but those that a deck tests at another code
set trim_order {e0 e1 e2 o0 o1 o2 err}
dict for {name settings} $trim_decks {
    lassign $settings bank steps slicers
    set trims [lrepeat 7 32]
    foreach {slicer output code low high} $slicers {
        lset trims [lsearch $trim_order $slicer] $code
    }
    pin_drivers $dir/pins_$name.spice lane_slicers $mid_codes $trims
    start_lane_deck $name benches/lane_trim.cir pins_$name.spice {} [trim_deck $bank $steps $slicers]
}

# RESULTS

# The decks that every bench needs are waited for together, so that one whose operating point has to
# be searched again starts its second run as soon as its first ends.
finish_decks [list dac_curve ctle_dc background pulse {*}[dict keys $trim_decks]]
if {![file exists $dir/dac_curve.txt]} {
    fail "the DAC curve deck wrote no dac_curve.txt"
}

# Trim step and offsets at trim 32, in the file that training reads
set rows {}
dict for {name settings} $trim_decks {
    lassign $settings bank steps slicers
    set found [figures [slurp $dir/$name.log]]
    set count [expr {[llength $slicers]/5}]
    for {set test 0} {$test < $count*$steps} {incr test} {
        need $found [list level_mv_$test high_$test] "the $name deck"
        lassign [lrange $slicers [expr {5*($test % $count)}] end] slicer output code
        lappend rows "$code $slicer [dict get $found level_mv_$test] [expr {int([dict get $found high_$test])}]"
    }
}
spit $dir/trim_tests.txt "[join $rows \n]\n"
spit $dir/slicer_trim.txt [run_python $root/model/lane_files.py trim trim_tests.txt --dac dac_curve.txt]

spit $dir/ctle_dc.txt [run_python $root/model/lane_files.py ctle-dc ctle_dc_wave.txt]

spit $dir/pulse.txt [run_python $root/model/lane_files.py pulse pulse_wave.txt --amplitude-mv [expr {800.0/3}] \
    --start-ps $pulse_start_ps --background background_wave.txt --tail-limit 0.0015]

if {$mode eq "lane"} {
    set found [figures [finish_deck delay]]
    set rows {}
    for {set test 0} {$test < $delay_tests} {incr test} {
        foreach phase {even odd} {
            need $found [list ${phase}_cross_ps_$test ${phase}_new_$test] "the delay deck"
            lappend rows "$phase $test [dict get $found ${phase}_cross_ps_$test] [expr {int([dict get $found ${phase}_new_$test])}]"
        }
    }
    spit $dir/delay_tests.txt "[join $rows \n]\n"
    set delays [figures [run_python $root/model/lane_files.py delay delay_tests.txt]]
    need $delays {delay_even_ps delay_odd_ps} "the delay measurement"
    set delay_even [dict get $delays delay_even_ps]
    set delay_odd [dict get $delays delay_odd_ps]
    puts "sample_delay_even_ps = $delay_even"
    puts "sample_delay_odd_ps = $delay_odd"
}
