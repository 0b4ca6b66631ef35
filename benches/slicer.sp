slicer offset, trim step and trim range, strongarm driven by the front end in cal

.include $ROOT/spice/frontend.spice

* SUPPLY, BIAS AND CAL
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd bias 50u
Vcal cal_source 0 {vdd}
Rcal cal_source cal 1k

* IDLE LINE
* 50 ohm a side to a source held at the pad's own open-circuit voltage, so no DC current flows,
* as on an AC-coupled line. Only the gain pass moves these sources apart.
Vline_p line_p 0 0
Vline_n line_n 0 0
Rline_p line_p padp 50
Rline_n line_n padn 50

* FRONT END
xfrontend padp padn inp inn bias cal vdd vss frontend

* THRESHOLD INPUTS
* Bench sources behind the DAC's own output network: 1 kohm and a 25 um cmim a side.
Vthp dac_p 0 {0.708*vdd}
Vthn dac_n 0 {0.708*vdd}
Rthp dac_p thp 1k
Rthn dac_n thn 1k
xfilter_p thp vss cap_cmim w=25u l=25u m=1
xfilter_n thn vss cap_cmim w=25u l=25u m=1

* CLOCK, 1 GHz through 50 ohm with 40 ps edges
Vclk clock_source 0 pulse(0 {vdd} 20p 40p 40p 460p 1n)
Rclk clock_source clk 50

* TRIM CODE, code 32 at start
* Each pin is a register output through 4 kohm, the weaker edge of a dfrbpq_1 in the typical Liberty,
* as the lane drives it.
Vtrim5 trim5_source 0 {vdd}
Vtrim4 trim4_source 0 0
Vtrim3 trim3_source 0 0
Vtrim2 trim2_source 0 0
Vtrim1 trim1_source 0 0
Vtrim0 trim0_source 0 0
Rtrim5 trim5_source trim5 4k
Rtrim4 trim4_source trim4 4k
Rtrim3 trim3_source trim3 4k
Rtrim2 trim2_source trim2 4k
Rtrim1 trim1_source trim1 4k
Rtrim0 trim0_source trim0 4k

* SLICER AND LATCH
xslicer inp inn thp thn clk outp outn trim5 trim4 trim3 trim2 trim1 trim0 vdd vss strongarm
xlatch outn outp q qb vdd vss sr_latch

* The first Newton pass of every operating point stops on a singular matrix, so noopiter goes
* straight to gmin stepping, which finds the same point.
.option klu noopiter

* RUN SELECTION
* trim_sweep=1 runs the 64-code sweep alone. The mismatch samples leave it at 0 and run the offset
* and range passes.
.param trim_sweep=0
.csparam sweep_run={trim_sweep}

.control
set num_threads=1
option noinit

* Each decision is read at 1.37 ns, from the second evaluation, which lies within 0.1 mV of the
* third. The first one starts from the operating point and trips about 2 % wider at codes 0 and 63.
* The 10 ps print step also caps the time step. A 20 ps cap moved the trip points at trim codes
* 0 and 63 by up to 3.7 final bisection steps at fast.

* OPEN-CIRCUIT PAD VOLTAGES
alter rline_p = 1e9
alter rline_n = 1e9
op
set result = $curplot
setplot const
let supply = {$result}.v(vdd)
let common = 0.708*supply
let open_p = {$result}.v(padp)
let open_n = {$result}.v(padn)
destroy $result
alter rline_p = 50
alter rline_n = 50
alter vline_p dc = $&open_p
alter vline_n dc = $&open_n

if sweep_run gt 0
  * TRIM SWEEP
  * The threshold at the trip is bisected at every code, 0 and 63 first over the whole range, which
  * gives the mean step (one LSB). Each code from 1 to 62 is then searched over the two LSBs below
  * the trip of the code before it, in 5 steps of 1/16 LSB. A trip outside that window, which a
  * wrong-way step puts there, is searched again over the whole range.
  alter vthp dc = $&common
  alter vthn dc = $&common
  let sweep = vector(64)
  let lsb = 0
  let search_failed = 0
  let index = 0
  while index lt 64
    let code = index - 1
    if index eq 0
      let code = 0
    end
    if index eq 1
      let code = 63
    end
    let remainder = code
    let bit = 0
    while bit lt 6
      let bit_voltage = supply*(remainder - 2*floor(remainder/2))
      let remainder = floor(remainder/2)
      alter vtrim$&bit dc = $&bit_voltage
      let bit = bit + 1
    end
    let attempt = 0
    if index lt 2
      let attempt = 1
    end
    let searching = 1
    while searching eq 1
      if attempt eq 0
        let centre = sweep[code - 1] - lsb
        let half = lsb
        let steps = 5
      else
        let centre = 0
        let half = 0.3
        let steps = 13
      end
      let low = centre - half
      let high = centre + half
      let moves = vector(2)*0
      let step = 0
      while step lt steps
        let middle = (low + high)/2
        let level = common + middle/2
        alter vthp dc = $&level
        let level = common - middle/2
        alter vthn dc = $&level
        tran 10p 1.37n
        set result = $curplot
        setplot const
        let last = length({$result}.time) - 1
        let decision = {$result}.v(outp)[last] - {$result}.v(outn)[last]
        destroy $result
        if decision gt 0
          let low = middle
          let moves[0] = 1
        else
          let high = middle
          let moves[1] = 1
        end
        let step = step + 1
      end
      let searching = 0
      if minimum(moves) eq 0
        let attempt = attempt + 1
        if attempt ge 2
          let search_failed = 1
        else
          let searching = 1
        end
      end
    end
    if search_failed gt 0
      echo slicer sweep: no trip point inside the bracket at code $&code
      break
    end
    let sweep[code] = (low + high)/2
    let trip_mv = 1000*sweep[code]
    echo trim sweep: code $&code threshold at the trip $&trip_mv mV
    if index eq 1
      let lsb = (sweep[0] - sweep[63])/63
      if lsb le 0
        echo slicer sweep: the trip does not rise from code 0 to code 63
        quit 1
      end
    end
    let index = index + 1
  end
  if search_failed gt 0
    quit 1
  end

  * SWEEP FIGURES
  * A step is the rise of the trip point from one code to the next, in LSB. The threshold at the
  * trip falls as the trip point rises, so a wrong-way step is a threshold that rises.
  let step_min = 1e9
  let step_max = -1e9
  let code = 0
  while code lt 63
    let rise = (sweep[code] - sweep[code + 1])/lsb
    if rise lt step_min
      let step_min = rise
    end
    if rise gt step_max
      let step_max = rise
    end
    let code = code + 1
  end
  let wrong_way = 0
  if step_min lt 0
    let wrong_way = -step_min
  end
  let lsb_mv = 1000*lsb
  echo trim_wrong_way_lsb = $&wrong_way
  echo trim_step_min_lsb = $&step_min
  echo trim_step_max_lsb = $&step_max
  echo sweep_lsb_threshold_mv = $&lsb_mv
else

* SEARCH STATE
let search_failed = 0
let code = 32
let trip = vector(4)
let trim_code = 0
let calibration_input = 0
let normal_input = 0
let drive_gain = 0
let gain_threshold = 0
let gain_trip = 0
let threshold_gain = 0

* PASSES
* 1: threshold at the trip, code 32
* 2: successive approximation of the trim code at zero threshold
* 3: threshold at the trip, code found
* 4, 5: threshold at the trip, codes 0 and 63
* 6: cal off, pads driven, input at the trip with the threshold 60 mV above pass 3
foreach pass 1 2 3 4 5 6
  if $pass eq 1
    let trim_value = 32
    let centre = 0
    let half = 0.05
    let steps = 7
  end
  if $pass eq 3
    let trim_value = trim_code
    let centre = 0
    let half = 0.006
    let steps = 6
  end
  if $pass eq 4
    let trim_value = 0
    let centre = trip[0] + 0.12
    let half = 0.09
    let steps = 9
  end
  if $pass eq 5
    let trim_value = 63
    let centre = trip[0] - (trip[2] - trip[0])*62/65
    let half = 0.015
    let steps = 6
  end

  if $pass eq 2
    * A bit is kept when the decision at zero threshold is high, that is while the trip point
    * is still below the input.
    alter vthp dc = $&common
    alter vthn dc = $&common
    let trial_code = 0
    let weight = 32
    while weight ge 1
      let trial = trial_code + weight
      let remainder = trial
      let bit = 0
      while bit lt 6
        let bit_voltage = supply*(remainder - 2*floor(remainder/2))
        let remainder = floor(remainder/2)
        alter vtrim$&bit dc = $&bit_voltage
        let bit = bit + 1
      end
      tran 10p 1.37n
      set result = $curplot
      setplot const
      let last = length({$result}.time) - 1
      let decision = {$result}.v(outp)[last] - {$result}.v(outn)[last]
      destroy $result
      if decision gt 0
        let trial_code = trial
      end
      let weight = weight/2
    end
    let trim_code = trial_code
  end

  if $pass ne 2
    let remainder = trim_value
    if $pass eq 6
      let remainder = trim_code
    end
    let bit = 0
    while bit lt 6
      let bit_voltage = supply*(remainder - 2*floor(remainder/2))
      let remainder = floor(remainder/2)
      alter vtrim$&bit dc = $&bit_voltage
      let bit = bit + 1
    end
  end

  if $pass eq 6
    * GAIN PASS SET-UP
    * The pad drive that puts the input at the trip is bracketed from the front end's DC gain,
    * for a threshold gain of 0.6 to 1.5.
    alter vcal dc = 0
    let gain_threshold = trip[1] + 0.06
    let level = common + gain_threshold/2
    alter vthp dc = $&level
    let level = common - gain_threshold/2
    alter vthn dc = $&level
    op
    set result = $curplot
    setplot const
    let normal_input = {$result}.v(inp) - {$result}.v(inn)
    destroy $result
    let level = open_p + 0.05
    alter vline_p dc = $&level
    let level = open_n - 0.05
    alter vline_n dc = $&level
    op
    set result = $curplot
    setplot const
    let drive_gain = ({$result}.v(inp) - {$result}.v(inn) - normal_input)/0.1
    destroy $result
    let low_target = calibration_input + 0.036
    let high_target = calibration_input + 0.09
    let centre = (low_target + high_target)/2
    let half = (high_target - low_target)/2
    let steps = 7
  end

  if $pass ne 2
    * BISECTION
    * A search that only ever moved one way ended at the edge of its range. It is moved by most
    * of its width toward that side and run once more before the pass counts as failed.
    let attempt = 0
    let searching = 1
    while searching eq 1
      let low = centre - half
      let high = centre + half
      let low_input = 0
      let high_input = 0
      let moves = vector(2)*0
      let step = 0
      while step lt steps
        let middle = (low + high)/2
        if $pass eq 6
          let drive = (middle - normal_input)/drive_gain
          let level = open_p + drive/2
          alter vline_p dc = $&level
          let level = open_n - drive/2
          alter vline_n dc = $&level
        else
          let level = common + middle/2
          alter vthp dc = $&level
          let level = common - middle/2
          alter vthn dc = $&level
        end
        tran 10p 1.37n
        set result = $curplot
        setplot const
        let last = length({$result}.time) - 1
        let decision = {$result}.v(outp)[last] - {$result}.v(outn)[last]
        let input = {$result}.v(inp)[0] - {$result}.v(inn)[0]
        destroy $result
        if $pass eq 1
          let calibration_input = input
        end
        * Above the trip the slicer decides high. In passes 1 to 5 the swept value is the
        * threshold, so a high decision means the trip threshold is higher still.
        if $pass eq 6
          if decision gt 0
            let high = middle
            let high_input = input
            let moves[1] = 1
          else
            let low = middle
            let low_input = input
            let moves[0] = 1
          end
        else
          if decision gt 0
            let low = middle
            let moves[0] = 1
          else
            let high = middle
            let moves[1] = 1
          end
        end
        let step = step + 1
      end
      let searching = 0
      if minimum(moves) eq 0
        let attempt = attempt + 1
        if attempt ge 2
          let search_failed = 1
        else
          let searching = 1
          let centre = centre + 1.8*half*(moves[0] - moves[1])
        end
      end
    end
    if search_failed gt 0
      echo slicer search: no trip point inside the bracket in pass $pass
      break
    end
    if $pass eq 1
      let trip[0] = (low + high)/2
    end
    if $pass eq 3
      let trip[1] = (low + high)/2
    end
    if $pass eq 4
      let trip[2] = (low + high)/2
    end
    if $pass eq 5
      let trip[3] = (low + high)/2
    end
    if $pass eq 6
      let gain_trip = (low_input + high_input)/2
    end
  end
end

if search_failed gt 0
  quit 1
end

* FIGURES
* The trip point is the input, relative to the front end's output in cal, at which the slicer
* decides high with its threshold at zero: minus the threshold gain times the threshold found.
let threshold_gain = (gain_trip - calibration_input)/(gain_threshold - trip[1])
if threshold_gain lt 0.5 | threshold_gain gt 2
  echo slicer search: threshold gain $&threshold_gain is not sane
  quit 1
end
let trip_untrimmed = -1000*threshold_gain*trip[0]
let trip_trimmed = -1000*threshold_gain*trip[1]
let trip_low = -1000*threshold_gain*trip[2]
let trip_high = -1000*threshold_gain*trip[3]
let offset_untrimmed = abs(trip_untrimmed)
let offset_trimmed = abs(trip_trimmed)
let trim_step = (trip_high - trip_low)/63
let range_low = trip_low - trip_untrimmed
let range_high = trip_high - trip_untrimmed
let cal_input_mv = 1000*calibration_input
echo offset_untrimmed_mv = $&offset_untrimmed
echo offset_trimmed_mv = $&offset_trimmed
echo trim_code = $&trim_code
echo trip_untrimmed_mv = $&trip_untrimmed
echo trip_trimmed_mv = $&trip_trimmed
echo trim_step_mv = $&trim_step
echo trim_range_low_mv = $&range_low
echo trim_range_high_mv = $&range_high
echo threshold_gain = $&threshold_gain
echo cal_input_mv = $&cal_input_mv
end
.endc
.end
