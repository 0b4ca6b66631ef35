threshold DAC curve referred to the slicer input, written to dac_curve.txt

.include $ROOT/spice/frontend.spice

* SUPPLY AND CODES
vsupply vdd 0 {vdd}
vground vss 0 0

* The bits are decoded from one swept value, so a single DC sweep covers all 128 codes.
* They reach the DAC through 1 kohm, as from a logic output.
vsweep code_value 0 0
bcode6 code6_drive 0 v = {vdd}*(floor((v(code_value) + 0.5)/64) - 2*floor((v(code_value) + 0.5)/128))
bcode5 code5_drive 0 v = {vdd}*(floor((v(code_value) + 0.5)/32) - 2*floor((v(code_value) + 0.5)/64))
bcode4 code4_drive 0 v = {vdd}*(floor((v(code_value) + 0.5)/16) - 2*floor((v(code_value) + 0.5)/32))
bcode3 code3_drive 0 v = {vdd}*(floor((v(code_value) + 0.5)/8) - 2*floor((v(code_value) + 0.5)/16))
bcode2 code2_drive 0 v = {vdd}*(floor((v(code_value) + 0.5)/4) - 2*floor((v(code_value) + 0.5)/8))
bcode1 code1_drive 0 v = {vdd}*(floor((v(code_value) + 0.5)/2) - 2*floor((v(code_value) + 0.5)/4))
bcode0 code0_drive 0 v = {vdd}*(floor((v(code_value) + 0.5)/1) - 2*floor((v(code_value) + 0.5)/2))
rcode6 code6_drive code6 1k
rcode5 code5_drive code5 1k
rcode4 code4_drive code4 1k
rcode3 code3_drive code3 1k
rcode2 code2_drive code2 1k
rcode1 code1_drive code1 1k
rcode0 code0_drive code0 1k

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
vclock clock_drive 0 pulse(0 {vdd} 0.1n 40p 40p 460p 1n)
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

* KLU solves this netlist about 15 % faster than the default solver, with equal figures.
.option klu

.control
set num_threads=1
option noinit

* OPEN-CIRCUIT PAD VOLTAGES
alter rline_p = 1e9
alter rline_n = 1e9
op
set result = $curplot
setplot const
let supply = {$result}.v(vdd)
let level = {$result}.v(padp)
alter vopen_p dc = $&level
let level = {$result}.v(padn)
alter vopen_n dc = $&level
destroy $result
alter rline_p = 50
alter rline_n = 50

* FRONT END OUTPUT IN CAL
alter vcal dc = $&supply
op
set result = $curplot
setplot const
let cal_output = {$result}.v(inp) - {$result}.v(inn)
destroy $result
alter vcal dc = 0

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
* Bisected in the same order and ranges as in the dac bench: code 64, then 127, 0, 96 and 32.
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
  if index eq 0
    let centre = 1.05*dac[code]
    let half = 0.045
  end
  if index eq 1
    let centre = trip[2] + 1.1*(dac[code] - dac[64])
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
      tran 10p 0.4n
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

* THRESHOLDS
* Interpolated between the trip points at codes 0, 32, 64, 96 and 127 in the DAC's
* differential output, with the slicer offset taken out, as in the dac bench.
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

* CURVE FILE
let valid = 0
if bracketed eq 1 & minimum(gain) ge 0.5 & maximum(gain) le 2
  let valid = 1
end
if valid eq 1
  let value = threshold[0]
  echo 0 $&value > dac_curve.txt
  let code = 1
  while code lt 128
    let value = threshold[code]
    echo $&code $&value >> dac_curve.txt
    let code = code + 1
  end
  echo dac_curve.txt written, pair gain per quarter of the codes $&gain
  * The offset in cal is the trip point at zero DAC output less the front end's own output in
  * cal, as the slicer bench takes it.
  let slicer_offset = 1000*(offset - cal_output)
  echo slicer_offset_mv = $&slicer_offset
else
  echo no dac_curve.txt: a trip point lay outside the bisection range or the pair gain is not near 1
end
.endc
.end
