even bank, offset of its four slicers before and after trim, searched side by side, front end in cal

.include $ROOT/spice/frontend.spice

* The front end's own cells are not judged here, so their netlists come from the schematics.
.include $ROOT/build/xschem/termination.spice
.include $ROOT/build/xschem/ctle.spice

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
* Each slicer has its own bench sources behind the DAC's output network: 1 kohm and a 25 um cmim a side.
Vthp0 dac_p0 0 {0.708*vdd}
Vthn0 dac_n0 0 {0.708*vdd}
Rthp0 dac_p0 thp0 1k
Rthn0 dac_n0 thn0 1k
xfilter_p0 thp0 vss cap_cmim w=25u l=25u m=1
xfilter_n0 thn0 vss cap_cmim w=25u l=25u m=1

Vthp1 dac_p1 0 {0.708*vdd}
Vthn1 dac_n1 0 {0.708*vdd}
Rthp1 dac_p1 thp1 1k
Rthn1 dac_n1 thn1 1k
xfilter_p1 thp1 vss cap_cmim w=25u l=25u m=1
xfilter_n1 thn1 vss cap_cmim w=25u l=25u m=1

Vthp2 dac_p2 0 {0.708*vdd}
Vthn2 dac_n2 0 {0.708*vdd}
Rthp2 dac_p2 thp2 1k
Rthn2 dac_n2 thn2 1k
xfilter_p2 thp2 vss cap_cmim w=25u l=25u m=1
xfilter_n2 thn2 vss cap_cmim w=25u l=25u m=1

Vthp3 dac_p3 0 {0.708*vdd}
Vthn3 dac_n3 0 {0.708*vdd}
Rthp3 dac_p3 thp3 1k
Rthn3 dac_n3 thn3 1k
xfilter_p3 thp3 vss cap_cmim w=25u l=25u m=1
xfilter_n3 thn3 vss cap_cmim w=25u l=25u m=1

* CLOCK, 1 GHz through 50 ohm with 40 ps edges
Vclk clock_source 0 pulse(0 {vdd} 20p 40p 40p 460p 1n)
Rclk clock_source ck 50

* TRIM CODES, code 32 at start
* Each pin is a register output through 4 kohm, the weaker edge of a dfrbpq_1 in the typical Liberty,
* as the lane drives it.
Vtrim0_5 trim0_5_source 0 {vdd}
Vtrim0_4 trim0_4_source 0 0
Vtrim0_3 trim0_3_source 0 0
Vtrim0_2 trim0_2_source 0 0
Vtrim0_1 trim0_1_source 0 0
Vtrim0_0 trim0_0_source 0 0
Rtrim0_5 trim0_5_source trim0_5 4k
Rtrim0_4 trim0_4_source trim0_4 4k
Rtrim0_3 trim0_3_source trim0_3 4k
Rtrim0_2 trim0_2_source trim0_2 4k
Rtrim0_1 trim0_1_source trim0_1 4k
Rtrim0_0 trim0_0_source trim0_0 4k

Vtrim1_5 trim1_5_source 0 {vdd}
Vtrim1_4 trim1_4_source 0 0
Vtrim1_3 trim1_3_source 0 0
Vtrim1_2 trim1_2_source 0 0
Vtrim1_1 trim1_1_source 0 0
Vtrim1_0 trim1_0_source 0 0
Rtrim1_5 trim1_5_source trim1_5 4k
Rtrim1_4 trim1_4_source trim1_4 4k
Rtrim1_3 trim1_3_source trim1_3 4k
Rtrim1_2 trim1_2_source trim1_2 4k
Rtrim1_1 trim1_1_source trim1_1 4k
Rtrim1_0 trim1_0_source trim1_0 4k

Vtrim2_5 trim2_5_source 0 {vdd}
Vtrim2_4 trim2_4_source 0 0
Vtrim2_3 trim2_3_source 0 0
Vtrim2_2 trim2_2_source 0 0
Vtrim2_1 trim2_1_source 0 0
Vtrim2_0 trim2_0_source 0 0
Rtrim2_5 trim2_5_source trim2_5 4k
Rtrim2_4 trim2_4_source trim2_4 4k
Rtrim2_3 trim2_3_source trim2_3 4k
Rtrim2_2 trim2_2_source trim2_2 4k
Rtrim2_1 trim2_1_source trim2_1 4k
Rtrim2_0 trim2_0_source trim2_0 4k

Vtrim3_5 trim3_5_source 0 {vdd}
Vtrim3_4 trim3_4_source 0 0
Vtrim3_3 trim3_3_source 0 0
Vtrim3_2 trim3_2_source 0 0
Vtrim3_1 trim3_1_source 0 0
Vtrim3_0 trim3_0_source 0 0
Rtrim3_5 trim3_5_source trim3_5 4k
Rtrim3_4 trim3_4_source trim3_4 4k
Rtrim3_3 trim3_3_source trim3_3 4k
Rtrim3_2 trim3_2_source trim3_2 4k
Rtrim3_1 trim3_1_source trim3_1 4k
Rtrim3_0 trim3_0_source trim3_0 4k

* BANK
* Slicers 0 to 2 are the data slicers, slicer 3 the error slicer.
xbank inp inn ck thp0 thn0 thp1 thn1 thp2 thn2 thp3 thn3
+ trim0_5 trim0_4 trim0_3 trim0_2 trim0_1 trim0_0
+ trim1_5 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
+ trim2_5 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0
+ trim3_5 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0
+ q0 q1 q2 q3 vdd vss bank_even

* The first Newton pass of every operating point stops on a singular matrix, so noopiter goes
* straight to gmin stepping, which finds the same point.
.option klu noopiter

.control
set num_threads=1
option noinit

* One transient decides all four slicers. Each decision is read at 1.37 ns, from the second
* evaluation, as in the slicer bench. The 10 ps print step also caps the time step.
* The decisions are read on the bank's inner nets outp0 to outn3, which the extracted netlist
* names after the schematic. A layout fault keeps only the nets labelled in the top cell.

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

* SEARCH STATE
* One entry a slicer. Thresholds at the trip: code 32, code found, and in the gain pass.
let search_failed = 0
let trip_untrimmed = vector(4)*0
let trip_trimmed = vector(4)*0
let trip_gain = vector(4)*0
let trim_code = vector(4)*0
let threshold_gain = vector(4)*0
let decisions = vector(4)*0
let zero_decisions = vector(4)*0
let known_high = vector(4)*0
let calibration_input = 0
let gain_input = 0
let normal_input = 0
let drive_gain = 0

* PASSES
* 1: threshold at the trip, code 32
* 2: successive approximation of the trim codes at zero threshold
* 3: threshold at the trip, codes found
* 4: cal off, pads driven to put the input 60 mV above the cal input, threshold at the trip
foreach pass 1 2 3 4
  if $pass eq 2
    * A bit is kept when the decision at zero threshold is high, that is while the trip point
    * is still below the input. Code 32 at zero threshold was the first step of pass 1, so
    * the top bit is taken from there.
    foreach slicer 0 1 2 3
      alter vthp{$slicer} dc = $&common
      alter vthn{$slicer} dc = $&common
      if zero_decisions[$slicer] gt 0
        let trim_code[$slicer] = 32
      end
    end
    let weight = 16
    while weight ge 1
      foreach slicer 0 1 2 3
        let remainder = trim_code[$slicer] + weight
        let bit = 0
        while bit lt 6
          let bit_voltage = supply*(remainder - 2*floor(remainder/2))
          let remainder = floor(remainder/2)
          alter vtrim{$slicer}_{$&bit} dc = $&bit_voltage
          let bit = bit + 1
        end
      end
      tran 10p 1.37n
      set result = $curplot
      setplot const
      let last = length({$result}.time) - 1
      let decisions[0] = {$result}.v(xbank.outp0)[last] - {$result}.v(xbank.outn0)[last]
      let decisions[1] = {$result}.v(xbank.outp1)[last] - {$result}.v(xbank.outn1)[last]
      let decisions[2] = {$result}.v(xbank.outp2)[last] - {$result}.v(xbank.outn2)[last]
      let decisions[3] = {$result}.v(xbank.outp3)[last] - {$result}.v(xbank.outn3)[last]
      destroy $result
      foreach slicer 0 1 2 3
        if decisions[$slicer] gt 0
          let trim_code[$slicer] = trim_code[$slicer] + weight
        end
      end
      let weight = weight/2
    end
  end

  if $pass ne 2
    * CODES AND BRACKETS
    let trim_value = vector(4)*0 + 32
    let centre = vector(4)*0
    let known_high = vector(4)*0
    if $pass eq 1
      let half = 0.05
      let steps = 7
    end
    if $pass eq 3
      * The search decided high at zero threshold on every code it kept, so the trip threshold
      * of a code found above 0 lies above zero and its bracket starts there.
      let trim_value = trim_code
      let centre = vector(4)*0 + 0.003
      let half = 0.003
      let steps = 5
      foreach slicer 0 1 2 3
        if trim_code[$slicer] gt 0
          let known_high[$slicer] = 1
        end
      end
    end
    if $pass eq 4
      * A threshold gain of 1.05 is in the middle, and the bracket holds 0.87 to 1.33.
      let trim_value = trim_code
      let centre = trip_trimmed + 0.06/1.05
      let half = 0.012
      let steps = 5
    end
    foreach slicer 0 1 2 3
      let remainder = trim_value[$slicer]
      let bit = 0
      while bit lt 6
        let bit_voltage = supply*(remainder - 2*floor(remainder/2))
        let remainder = floor(remainder/2)
        alter vtrim{$slicer}_{$&bit} dc = $&bit_voltage
        let bit = bit + 1
      end
    end

    if $pass eq 4
      * GAIN PASS SET-UP
      * The four slicers share one input, so the pad drive is fixed from the front end's DC gain
      * and each threshold is searched.
      alter vcal dc = 0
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
      let drive = (calibration_input + 0.06 - normal_input)/drive_gain
      let level = open_p + drive/2
      alter vline_p dc = $&level
      let level = open_n - drive/2
      alter vline_n dc = $&level
    end

    * BISECTION
    * The four brackets are halved side by side. A search that only ever moved one way ended at
    * the edge of its range: it is moved by most of its width toward that side and run once more,
    * while the slicers already found hold their thresholds, before the pass counts as failed.
    let attempt = vector(4)*0
    let active = vector(4)*0 + 1
    let low = vector(4)*0
    let high = vector(4)*0
    let moved_up = vector(4)*0
    let moved_down = vector(4)*0
    let searching = 1
    let first_step = 1
    while searching eq 1
      foreach slicer 0 1 2 3
        if active[$slicer] gt 0
          let low[$slicer] = centre[$slicer] - half
          let high[$slicer] = centre[$slicer] + half
          let moved_up[$slicer] = 0
          let moved_down[$slicer] = 0
          if attempt[$slicer] eq 0
            let moved_up[$slicer] = known_high[$slicer]
          end
        end
      end
      let step = 0
      while step lt steps
        foreach slicer 0 1 2 3
          let middle = (low[$slicer] + high[$slicer])/2
          let level = common + middle/2
          alter vthp{$slicer} dc = $&level
          let level = common - middle/2
          alter vthn{$slicer} dc = $&level
        end
        tran 10p 1.37n
        set result = $curplot
        setplot const
        let last = length({$result}.time) - 1
        let decisions[0] = {$result}.v(xbank.outp0)[last] - {$result}.v(xbank.outn0)[last]
        let decisions[1] = {$result}.v(xbank.outp1)[last] - {$result}.v(xbank.outn1)[last]
        let decisions[2] = {$result}.v(xbank.outp2)[last] - {$result}.v(xbank.outn2)[last]
        let decisions[3] = {$result}.v(xbank.outp3)[last] - {$result}.v(xbank.outn3)[last]
        let input = {$result}.v(inp)[0] - {$result}.v(inn)[0]
        destroy $result
        if $pass eq 1
          let calibration_input = input
          if first_step gt 0
            let zero_decisions = decisions
          end
        end
        if $pass eq 4
          let gain_input = input
        end
        let first_step = 0

        * A high decision means the trip threshold is higher still.
        foreach slicer 0 1 2 3
          if active[$slicer] gt 0
            let middle = (low[$slicer] + high[$slicer])/2
            if decisions[$slicer] gt 0
              let low[$slicer] = middle
              let moved_up[$slicer] = 1
            else
              let high[$slicer] = middle
              let moved_down[$slicer] = 1
            end
          end
        end
        let step = step + 1
      end

      let searching = 0
      foreach slicer 0 1 2 3
        if active[$slicer] gt 0
          if moved_up[$slicer] gt 0 & moved_down[$slicer] gt 0
            let active[$slicer] = 0
          else
            let attempt[$slicer] = attempt[$slicer] + 1
            if attempt[$slicer] ge 2
              let search_failed = 1
              echo bank search: slicer $slicer has no trip point inside the bracket in pass $pass
            else
              let searching = 1
              let centre[$slicer] = centre[$slicer] + 1.8*half*(moved_up[$slicer] - moved_down[$slicer])
            end
          end
        end
      end
      if search_failed gt 0
        let searching = 0
      end
    end
    if search_failed gt 0
      break
    end
    if $pass eq 1
      let trip_untrimmed = (low + high)/2
    end
    if $pass eq 3
      let trip_trimmed = (low + high)/2
    end
    if $pass eq 4
      let trip_gain = (low + high)/2
    end
  end
end

if search_failed gt 0
  quit 1
end

* FIGURES
* Each slicer's trip point is the input, relative to the front end's output in cal, at which it
* decides high with its threshold at zero: minus its own threshold gain times the threshold found.
let threshold_gain = (gain_input - calibration_input)/(trip_gain - trip_trimmed)
foreach slicer 0 1 2 3
  let gain = threshold_gain[$slicer]
  if gain lt 0.5 | gain gt 2
    echo bank search: threshold gain $&gain of slicer $slicer is not sane
    quit 1
  end
end
* DECISION TIME
* Cal on and every slicer at its code found, with the input 5 mV above its trip point, so each
* decides high. The time runs from the clock pin's second rising edge at half supply to the slicer's
* outputs standing half a supply apart.
alter vcal dc = $&supply
alter vline_p dc = $&open_p
alter vline_n dc = $&open_n
foreach slicer 0 1 2 3
  let middle = trip_trimmed[$slicer] - 0.005/threshold_gain[$slicer]
  let level = common + middle/2
  alter vthp{$slicer} dc = $&level
  let level = common - middle/2
  alter vthn{$slicer} dc = $&level
end
let half_supply = supply/2
tran 5p 1.5n
set result = $curplot
meas tran clock_edge when v(ck)=$&half_supply rise=2
foreach slicer 0 1 2 3
  let split{$slicer} = v(xbank.outp{$slicer}) - v(xbank.outn{$slicer})
  meas tran decided{$slicer} when split{$slicer}=$&half_supply rise=1 td=1n
end
setplot const
let decision_time_each = vector(4)*0
foreach slicer 0 1 2 3
  let decision_time_each[$slicer] = 1e12*({$result}.decided{$slicer} - {$result}.clock_edge)
end
destroy $result
let decision_time = maximum(decision_time_each)

let offset_untrimmed_each = abs(1000*threshold_gain*trip_untrimmed)
let offset_trimmed_each = abs(1000*threshold_gain*trip_trimmed)
let offset_untrimmed = maximum(offset_untrimmed_each)
let offset_trimmed = maximum(offset_trimmed_each)
let gain_min = minimum(threshold_gain)
let gain_max = maximum(threshold_gain)
let cal_input_mv = 1000*calibration_input
let gain_input_mv = 1000*(gain_input - calibration_input)
echo offset_untrimmed_mv = $&offset_untrimmed
echo offset_trimmed_mv = $&offset_trimmed
foreach slicer 0 1 2 3
  let value = offset_untrimmed_each[$slicer]
  echo slicer{$slicer}_offset_untrimmed_mv = $&value
  let value = offset_trimmed_each[$slicer]
  echo slicer{$slicer}_offset_trimmed_mv = $&value
  let value = -1000*threshold_gain[$slicer]*trip_trimmed[$slicer]
  echo slicer{$slicer}_trip_trimmed_mv = $&value
  let value = trim_code[$slicer]
  echo slicer{$slicer}_trim_code = $&value
  let value = threshold_gain[$slicer]
  echo slicer{$slicer}_threshold_gain = $&value
end
echo decision_time_ps = $&decision_time
foreach slicer 0 1 2 3
  let value = decision_time_each[$slicer]
  echo slicer{$slicer}_decision_time_ps = $&value
end
echo threshold_gain_min = $&gain_min
echo threshold_gain_max = $&gain_max
echo cal_input_mv = $&cal_input_mv
echo gain_input_mv = $&gain_input_mv
.endc
.end
