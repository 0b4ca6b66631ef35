slicer offset before and after trim, strongarm with sr_latch and capture flop load

* PARAMETERS
* characterize=1 (signoff sim --at characterize=1) adds threshold gain,
* decision time and input capacitance after the offset figures.
.param characterize=0

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* CTLE OUTPUT, 350 ohm a side, common mode 0.85 V
Vinp source_p 0 dc 0.85 ac 0
Vinn source_n 0 dc 0.85
Rinp source_p inp 350
Rinn source_n inn 350

* THRESHOLD DAC OUTPUT, 1 kohm a side
Vthp dac_p 0 0.85
Vthn dac_n 0 0.85
Rthp dac_p thp 1k
Rthn dac_n thn 1k

* CLOCK, 1 GHz through 50 ohm with 40 ps edges, first rising edge at 0.5 ns
Vclk clock_source 0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
Rclk clock_source clk 50

* TRIM CODE, static register outputs, code 32 at start
Vtrim5 trim5 0 {vdd}
Vtrim4 trim4 0 0
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

* SLICER, LATCH AND CAPTURE FLOP
xslicer inp inn thp thn clk outp outn trim5 trim4 trim3 trim2 trim1 trim0 vdd vss strongarm
xlatch outn outp q qb vdd vss sr_latch
xcapture captured capture_clock q capture_reset vdd vss sg13g2_dfrbpq_1
Vcapture_clock capture_clock 0 0
Vcapture_reset capture_reset 0 {vdd}

* MODE FLAG, read back by the control block
Vmode mode 0 {characterize}
Rmode mode 0 1meg

.control
set num_threads=1

* Sources are changed with alter rather than alterparam and reset, because a
* reset parses the kit models again and would cost about 5 s of a run's 20 s.
* Vectors live in the const plot, so every analysis result is handed over
* through a shell variable before its plot is destroyed. Decision k is read
* from q at k + 0.44 ns, just before the next rising clock edge, on a 20 ps
* grid. The first evaluation starts from the operating point and never counts.
let vin_limit = 0.1
let bisection_steps = 10
let search_failed = 0
let code = 32
let trip_untrimmed = 0
let trip_trimmed = 0
let trip_high = 0
let trip_low = 0
let trip = 0
let low = 0
let high = 0
let step = 0
let weight = 0
let trial = 0
let trim_value = 0
let vth_value = 0
let remainder = 0
let bit = 0
let bit_value = 0
let middle = 0
let bit_voltage = 0
let threshold_p = 0
let threshold_n = 0
let input_p = 0
let input_n = 0
let highs = 0

op
let mode_value = v(mode)
let supply_value = v(vdd)
set mode_flag = "$&mode_value"
set supply = "$&supply_value"
destroy all
let characterize = $mode_flag

* PASSES
* 1: trip point at code 32
* 2: successive approximation of the trim code at zero input
* 3: trip point at the code found
* 4, 5: trip point at thp - thn = +200 and -200 mV (characterize=1 only)
foreach pass 1 2 3 4 5
  if $pass > 3
    if characterize < 0.5
      break
    end
  end

  let trim_value = code
  if $pass = 1
    let trim_value = 32
  end
  let vth_value = 0
  if $pass = 4
    let vth_value = 0.2
  end
  if $pass = 5
    let vth_value = -0.2
  end
  let threshold_p = 0.85 + vth_value/2
  let threshold_n = 0.85 - vth_value/2
  alter vthp dc = $&threshold_p
  alter vthn dc = $&threshold_n

  if $pass = 2
    * SUCCESSIVE APPROXIMATION
    * A bit is kept when most of three decisions at zero input are high,
    * that is while the trip point is still below zero.
    let code = 0
    let weight = 32
    while weight >= 1
      let trial = code + weight
      let remainder = trial
      let bit = 0
      while bit < 6
        let bit_value = remainder - 2*floor(remainder/2)
        let remainder = floor(remainder/2)
        let bit_voltage = bit_value*$supply
        alter vtrim$&bit dc = $&bit_voltage
        let bit = bit + 1
      end
      alter vinp dc = 0.85
      alter vinn dc = 0.85
      tran 20p 4.5n
      linearize v(q)
      let q_first = v(q)[122]
      let q_second = v(q)[172]
      let q_third = v(q)[222]
      set q_first = "$&q_first"
      set q_second = "$&q_second"
      set q_third = "$&q_third"
      destroy all
      let highs = 0
      if $q_first > $supply/2
        let highs = highs + 1
      end
      if $q_second > $supply/2
        let highs = highs + 1
      end
      if $q_third > $supply/2
        let highs = highs + 1
      end
      if highs >= 2
        let code = trial
      end
      let weight = weight/2
    end
  else
    * BISECTION ON THE INPUT
    let remainder = trim_value
    let bit = 0
    while bit < 6
      let bit_value = remainder - 2*floor(remainder/2)
      let remainder = floor(remainder/2)
      let bit_voltage = bit_value*$supply
      alter vtrim$&bit dc = $&bit_voltage
      let bit = bit + 1
    end
    let low = vth_value - vin_limit
    let high = vth_value + vin_limit
    let step = 0
    while step < bisection_steps
      let middle = (low + high)/2
      let input_p = 0.85 + middle/2
      let input_n = 0.85 - middle/2
      alter vinp dc = $&input_p
      alter vinn dc = $&input_n
      tran 20p 2.5n
      linearize v(q)
      let q_second = v(q)[122]
      set q_second = "$&q_second"
      destroy all
      if $q_second > $supply/2
        let high = middle
      else
        let low = middle
      end
      let step = step + 1
    end

    * A bound that never moved means the trip point lies outside the bracket.
    if low = vth_value - vin_limit
      let search_failed = 1
    end
    if high = vth_value + vin_limit
      let search_failed = 1
    end
    if search_failed > 0
      echo slicer search: trip point outside the +-100 mV bracket in pass $pass
      break
    end
    let trip = (low + high)/2
    if $pass = 1
      let trip_untrimmed = trip
    end
    if $pass = 3
      let trip_trimmed = trip
    end
    if $pass = 4
      let trip_high = trip
    end
    if $pass = 5
      let trip_low = trip
    end
  end
end

if search_failed > 0
  quit 1
end

* OFFSET FIGURES
let offset_untrimmed = 1000*abs(trip_untrimmed)
let offset_trimmed = 1000*abs(trip_trimmed)
let signed_untrimmed = 1000*trip_untrimmed
let signed_trimmed = 1000*trip_trimmed
echo offset_untrimmed_mv = $&offset_untrimmed
echo offset_trimmed_mv = $&offset_trimmed
echo trim_code = $&code
echo trip_untrimmed_mv = $&signed_untrimmed
echo trip_trimmed_mv = $&signed_trimmed

if characterize > 0.5
  * THRESHOLD GAIN
  let threshold_gain = (trip_high - trip_low)/0.4
  echo threshold_gain = $&threshold_gain

  * DECISION TIME, 3 mV either side of the trimmed trip point
  alter vthp dc = 0.85
  alter vthn dc = 0.85
  let input_p = 0.85 + (trip_trimmed + 0.003)/2
  let input_n = 0.85 - (trip_trimmed + 0.003)/2
  alter vinp dc = $&input_p
  alter vinn dc = $&input_n
  tran 2p 2.5n
  meas tran fall_above trig v(clk) val=$supply/2 rise=2 targ v(outn) val=$supply/2 fall=2
  set decision_above = "$&fall_above"
  destroy all
  let input_p = 0.85 + (trip_trimmed - 0.003)/2
  let input_n = 0.85 - (trip_trimmed - 0.003)/2
  alter vinp dc = $&input_p
  alter vinn dc = $&input_n
  tran 2p 2.5n
  meas tran fall_below trig v(clk) val=$supply/2 rise=2 targ v(outp) val=$supply/2 fall=2
  set decision_below = "$&fall_below"
  destroy all
  let decision_above_ps = 1e12*$decision_above
  let decision_below_ps = 1e12*$decision_below
  echo decision_time_above_ps = $&decision_above_ps
  echo decision_time_below_ps = $&decision_below_ps

  * INPUT CAPACITANCE AT 1 GHZ
  * Clock low holds the precharge state. Clock high with 50 mV of input holds
  * the resolved state, whose input pair sits in triode with its full channel.
  alter vinp dc = 0.875
  alter vinn dc = 0.825
  alter vinp acmag = 1
  ac lin 1 1g 1g
  let admittance = (v(source_p) - v(inp))/350/v(inp)
  let capacitance = 1e15*imag(admittance)/(2*pi*1e9)
  set cin_precharge = "$&capacitance"
  destroy all
  alter @vclk[pulse] = [ $supply $supply 0.5n 40p 40p 460p 1n ]
  ac lin 1 1g 1g
  let admittance = (v(source_p) - v(inp))/350/v(inp)
  let capacitance = 1e15*imag(admittance)/(2*pi*1e9)
  set cin_resolved = "$&capacitance"
  destroy all
  echo cin_precharge_ff = $cin_precharge
  echo cin_resolved_ff = $cin_resolved
end
.endc
.end
