threshold DAC code steps driven like register outputs, and its static steps at nominal

.include $ROOT/spice/frontend.spice

* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0

* CODES
* Each bit moves from its value in the old code to its value in the new code as the ramp goes
* from 0 to 1 in 50 ps. The DC sweep holds the ramp at 0 and sweeps the old code. The pins are
* driven through 4 kohm, as by the logic's register outputs.
vsweep code_value 0 0
vnext next_value 0 0
vramp ramp 0 pwl(0 0 0.1n 0 0.15n 1)
bcode6 code6_drive 0 v = {vdd}*((floor((v(code_value) + 0.5)/64) - 2*floor((v(code_value) + 0.5)/128))*(1 - v(ramp)) + (floor((v(next_value) + 0.5)/64) - 2*floor((v(next_value) + 0.5)/128))*v(ramp))
bcode5 code5_drive 0 v = {vdd}*((floor((v(code_value) + 0.5)/32) - 2*floor((v(code_value) + 0.5)/64))*(1 - v(ramp)) + (floor((v(next_value) + 0.5)/32) - 2*floor((v(next_value) + 0.5)/64))*v(ramp))
bcode4 code4_drive 0 v = {vdd}*((floor((v(code_value) + 0.5)/16) - 2*floor((v(code_value) + 0.5)/32))*(1 - v(ramp)) + (floor((v(next_value) + 0.5)/16) - 2*floor((v(next_value) + 0.5)/32))*v(ramp))
bcode3 code3_drive 0 v = {vdd}*((floor((v(code_value) + 0.5)/8) - 2*floor((v(code_value) + 0.5)/16))*(1 - v(ramp)) + (floor((v(next_value) + 0.5)/8) - 2*floor((v(next_value) + 0.5)/16))*v(ramp))
bcode2 code2_drive 0 v = {vdd}*((floor((v(code_value) + 0.5)/4) - 2*floor((v(code_value) + 0.5)/8))*(1 - v(ramp)) + (floor((v(next_value) + 0.5)/4) - 2*floor((v(next_value) + 0.5)/8))*v(ramp))
bcode1 code1_drive 0 v = {vdd}*((floor((v(code_value) + 0.5)/2) - 2*floor((v(code_value) + 0.5)/4))*(1 - v(ramp)) + (floor((v(next_value) + 0.5)/2) - 2*floor((v(next_value) + 0.5)/4))*v(ramp))
bcode0 code0_drive 0 v = {vdd}*((floor((v(code_value) + 0.5)/1) - 2*floor((v(code_value) + 0.5)/2))*(1 - v(ramp)) + (floor((v(next_value) + 0.5)/1) - 2*floor((v(next_value) + 0.5)/2))*v(ramp))
rcode6 code6_drive code6 4k
rcode5 code5_drive code5 4k
rcode4 code4_drive code4 4k
rcode3 code3_drive code3 4k
rcode2 code2_drive code2 4k
rcode1 code1_drive code1 4k
rcode0 code0_drive code0 4k

* FRONT END
* The slicer is driven by the lane's front end with cal off, so its inputs sit at the CTLE's own
* output common mode. The pads are driven through 50 ohm a side around their open-circuit
* voltages: vdrive sweeps the transfer, vdrive_search sets the searches.
ibias vdd bias 50u
vcal cal_source 0 0
rcal cal_source cal 1k
vdrive drive 0 0
vdrive_search drive_search 0 0
vopen_p open_p 0 0
vopen_n open_n 0 0
bline_p line_p 0 v = v(open_p) + (v(drive) + v(drive_search))/2
bline_n line_n 0 v = v(open_n) - (v(drive) + v(drive_search))/2
rline_p line_p padp 50
rline_n line_n padn 50
xfrontend padp padn inp inn bias cal vdd vss frontend

* CLOCK AND TRIM
* The clock is held low through the code steps, so that the strongarm's kickback does not ride
* on the threshold that is read.
vclock clock_pulse 0 pulse(0 1 20p 40p 40p 460p 1n)
vclock_enable clock_enable 0 1
bclock clock_drive 0 v = {vdd}*v(clock_pulse)*v(clock_enable)
rclock clock_drive clk 50

* trim code 32, the middle of the range
vtrim_high trim_high 0 {vdd}
rtrim5 trim_high trim5 1k
rtrim4 vss trim4 1k
rtrim3 vss trim3 1k
rtrim2 vss trim2 1k
rtrim1 vss trim1 1k
rtrim0 vss trim0 1k

* DEVICES UNDER TEST
xdac code6 code5 code4 code3 code2 code1 code0 thp thn vdd vss threshold_dac
xslicer inp inn thp thn clk outp outn trim5 trim4 trim3 trim2 trim1 trim0 vdd vss strongarm
xlatch outn outp q qb vdd vss sr_latch

* Solver options as in the dac bench.
.option klu noopiter itl2=20

.control
set num_threads=1
option noinit

* OPEN-CIRCUIT PAD VOLTAGES
alter rline_p = 1e9
alter rline_n = 1e9
op
set result = $curplot
setplot const
let level = {$result}.v(padp)
alter vopen_p dc = $&level
let level = {$result}.v(padn)
alter vopen_n dc = $&level
destroy $result
alter rline_p = 50
alter rline_n = 50

* CODE SWEEP
dc vsweep 0 127 1
set result = $curplot
setplot const
let dac = {$result}.v(thp) - {$result}.v(thn)
destroy $result

* PAD DRIVE FOR A GIVEN SLICER INPUT
* As in the dac bench: the DC transfer inverted onto a 10 mV grid of inputs.
dc vdrive -2 2 0.025
set result = $curplot
setplot const
let swept_drive = {$result}.v(drive)
let swept = {$result}.v(inp) - {$result}.v(inn)
destroy $result
let points = length(swept_drive)
let grid = vector(121)*0.01 - 0.6
let drive_grid = vector(121)*0
let index = 0
let target = 0
while target lt 121
  let wanted = grid[target]
  while index lt points - 2 & swept[index + 1] lt wanted
    let index = index + 1
  end
  let slope = (swept[index + 1] - swept[index])/(swept_drive[index + 1] - swept_drive[index])
  let drive_grid[target] = swept_drive[index] + (wanted - swept[index])/slope
  let target = target + 1
end

* TRIP POINTS
* Bisected in the same order, ranges and time steps as in the dac bench: code 64, then 127, 0,
* 96 and 32, each ending within 1 mV.
let trip_codes = vector(5)*32
let trip_codes[4] = 127
let order = vector(5)*0
let order[0] = 2
let order[1] = 4
let order[2] = 0
let order[3] = 3
let order[4] = 1
let steps = vector(5)*0 + 7
let steps[1] = 8
let steps[3] = 5
let steps[4] = 5
let trip = vector(5)*0
let bracketed = 1
let index = 0
while index lt 5
  let point = order[index]
  let code = trip_codes[point]
  alter vsweep dc = $&code
  alter vnext dc = $&code
  if index eq 0
    let centre = 1.05*dac[code]
    let half = 0.045
  end
  if index eq 1
    let centre = trip[2] + dac[code] - dac[64]
    let half = 0.2*abs(dac[code] - dac[64]) + 0.005
  end
  if index eq 2
    let centre = trip[2] + (trip[4] - trip[2])/(dac[127] - dac[64])*(dac[code] - dac[64])
    let half = 0.15*abs(dac[code] - dac[64]) + 0.005
  end
  if index ge 3
    let below = trip_codes[point - 1]
    let above = trip_codes[point + 1]
    let centre = trip[point - 1] + (trip[point + 1] - trip[point - 1])/(dac[above] - dac[below])*(dac[code] - dac[below])
    let half = 0.06*abs(dac[code] - dac[below]) + 0.002
  end
  * a search that ran to one edge is moved toward that side and run once more
  let attempt = 0
  let searching = 1
  while searching eq 1
    let low = centre - half
    let high = centre + half
    let moves = vector(2)*0
    let step = 0
    while step lt steps[index]
      let middle = (low + high)/2
      let place = (middle + 0.6)/0.01
      let place = place*(place gt 0)*(place lt 119.999) + 119.999*(place ge 119.999)
      let cell = floor(place)
      let level = drive_grid[cell] + (place - cell)*(drive_grid[cell + 1] - drive_grid[cell])
      alter vdrive_search dc = $&level
      tran 10p 0.32n 0 16p
      set result = $curplot
      setplot const
      let last = length({$result}.time) - 1
      let decision = {$result}.v(outp)[last] - {$result}.v(outn)[last]
      let input = {$result}.v(inp)[0] - {$result}.v(inn)[0]
      destroy $result
      if decision gt 0
        let high = input
        let moves[1] = 1
      else
        let low = input
        let moves[0] = 1
      end
      let step = step + 1
    end
    let searching = 0
    if minimum(moves) eq 0
      let attempt = attempt + 1
      if attempt ge 2
        let bracketed = 0
      else
        let searching = 1
        let centre = centre + 1.8*half*(moves[0] - moves[1])
      end
    end
  end
  let trip[point] = (low + high)/2
  let index = index + 1
end
alter vdrive_search dc = 0

* THRESHOLDS
* Interpolated between the trip points in the DAC's differential output, with the slicer offset
* taken out, as in the dac bench.
let gain = vector(4)*0
let segment = 0
while segment lt 4
  let first = trip_codes[segment]
  let last = trip_codes[segment + 1]
  let gain[segment] = (trip[segment + 1] - trip[segment])/(dac[last] - dac[first])
  let segment = segment + 1
end
let offset = trip[2] - gain[1]*dac[64]
let threshold = vector(128)*0
let code = 0
while code lt 128
  let segment = floor(code/32)
  if segment gt 3
    let segment = 3
  end
  let first = trip_codes[segment]
  let threshold[code] = 1000*(trip[segment] + gain[segment]*(dac[code] - dac[first]) - offset)
  let code = code + 1
end

* STATIC STEPS
* Counted between adjacent codes whose thresholds both lie within +-300 mV, as in the dac bench.
let step_min = 1e9
let step_max = -1e9
let counted = 0
let code = 0
while code lt 127
  if abs(threshold[code]) le 300 & abs(threshold[code + 1]) le 300
    let step = threshold[code + 1] - threshold[code]
    if step lt step_min
      let step_min = step
    end
    if step gt step_max
      let step_max = step
    end
    let counted = counted + 1
  end
  let code = code + 1
end
let lsb = (threshold[127] - threshold[0])/127

* CODE STEPS
* Each step starts from the operating point at the old code. The excursion is how far the
* threshold goes outside the span from its old to its new static value, so an overshoot past the
* new value and a move the wrong way both count. The threshold must end within a tenth of an LSB
* of its new static value.
alter vclock_enable dc = 0
let old_codes = vector(6)
let new_codes = vector(6)
let old_codes[0] = 31
let new_codes[0] = 32
let old_codes[1] = 32
let new_codes[1] = 31
let old_codes[2] = 63
let new_codes[2] = 64
let old_codes[3] = 64
let new_codes[3] = 63
let old_codes[4] = 95
let new_codes[4] = 96
let old_codes[5] = 96
let new_codes[5] = 95
let excursion = vector(6)*0
let settled = 1
let case = 0
while case lt 6
  let old = old_codes[case]
  let new = new_codes[case]
  alter vsweep dc = $&old
  alter vnext dc = $&new
  tran 10p 25n 0 50p
  set result = $curplot
  setplot const
  let segment = floor((old + new - abs(old - new))/64)
  if segment gt 3
    let segment = 3
  end
  let output = {$result}.v(thp) - {$result}.v(thn)
  let last = length(output) - 1
  let top = dac[old]
  let bottom = dac[new]
  if dac[new] gt top
    let top = dac[new]
    let bottom = dac[old]
  end
  let above = 1000*gain[segment]*(maximum(output) - top)
  let below = 1000*gain[segment]*(bottom - minimum(output))
  let worst = above
  if below gt worst
    let worst = below
  end
  if worst lt 0
    let worst = 0
  end
  let excursion[case] = worst/lsb
  let left = 1000*gain[segment]*abs(output[last] - dac[new])/lsb
  if left gt 0.1
    let settled = 0
  end
  destroy $result
  let shown = excursion[case]
  echo code step $&old to $&new: excursion $&shown LSB, $&left LSB from the new value at the end
  let case = case + 1
end
let largest = maximum(excursion)
echo pair gain per quarter of the codes: $&gain, LSB $&lsb mV

* FIGURES
* The static steps are printed only when every trip point was bracketed and the pair gain is
* sane, and the excursion only when every step also settled.
let valid = 0
if bracketed eq 1 & minimum(gain) ge 0.5 & maximum(gain) le 2 & counted ge 2
  let valid = 1
end
if valid eq 1
  echo static_step_min_mv = $&step_min
  echo static_step_max_mv = $&step_max
else
  echo no static steps: a trip point lay outside the bisection range or the pair gain is not sane
end
if valid eq 1 & settled eq 1
  echo excursion_lsb = $&largest
else
  echo no excursion: the static thresholds are not valid or a step did not settle
end
.endc
.end
