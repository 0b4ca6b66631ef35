threshold DAC, two instances on strongarms driven by their own front ends, code sweep and trip points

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
rcode6_a code6_drive code6_a 1k
rcode5_a code5_drive code5_a 1k
rcode4_a code4_drive code4_a 1k
rcode3_a code3_drive code3_a 1k
rcode2_a code2_drive code2_a 1k
rcode1_a code1_drive code1_a 1k
rcode0_a code0_drive code0_a 1k
rcode6_b code6_drive code6_b 1k
rcode5_b code5_drive code5_b 1k
rcode4_b code4_drive code4_b 1k
rcode3_b code3_drive code3_b 1k
rcode2_b code2_drive code2_b 1k
rcode1_b code1_drive code1_b 1k
rcode0_b code0_drive code0_b 1k

* FRONT ENDS
* Each slicer is driven by its own front end with cal off, so its inputs sit at the CTLE's own
* output common mode. The pads are driven through 50 ohm a side around their open-circuit
* voltages: vdrive sweeps both instances, vdrive_a and vdrive_b set each one in the searches.
ibias_a vdd bias_a 50u
ibias_b vdd bias_b 50u
vcal cal_source 0 0
rcal_a cal_source cal_a 1k
rcal_b cal_source cal_b 1k
vdrive drive 0 0
vdrive_a drive_a 0 0
vdrive_b drive_b 0 0
vopen_p_a open_p_a 0 0
vopen_n_a open_n_a 0 0
vopen_p_b open_p_b 0 0
vopen_n_b open_n_b 0 0
bline_p_a line_p_a 0 v = v(open_p_a) + (v(drive) + v(drive_a))/2
bline_n_a line_n_a 0 v = v(open_n_a) - (v(drive) + v(drive_a))/2
bline_p_b line_p_b 0 v = v(open_p_b) + (v(drive) + v(drive_b))/2
bline_n_b line_n_b 0 v = v(open_n_b) - (v(drive) + v(drive_b))/2
rline_p_a line_p_a padp_a 50
rline_n_a line_n_a padn_a 50
rline_p_b line_p_b padp_b 50
rline_n_b line_n_b padn_b 50
xfrontend_a padp_a padn_a inp_a inn_a bias_a cal_a vdd vss frontend
xfrontend_b padp_b padn_b inp_b inn_b bias_b cal_b vdd vss frontend

* CLOCK AND TRIM
vclock clock_drive 0 pulse(0 {vdd} 20p 40p 40p 460p 1n)
rclock_a clock_drive clk_a 50
rclock_b clock_drive clk_b 50

* trim code 32, the middle of the range
vtrim_high trim_high 0 {vdd}
rtrim5_a trim_high trim5_a 1k
rtrim4_a vss trim4_a 1k
rtrim3_a vss trim3_a 1k
rtrim2_a vss trim2_a 1k
rtrim1_a vss trim1_a 1k
rtrim0_a vss trim0_a 1k
rtrim5_b trim_high trim5_b 1k
rtrim4_b vss trim4_b 1k
rtrim3_b vss trim3_b 1k
rtrim2_b vss trim2_b 1k
rtrim1_b vss trim1_b 1k
rtrim0_b vss trim0_b 1k

* DEVICES UNDER TEST
xdac_a code6_a code5_a code4_a code3_a code2_a code1_a code0_a thp_a thn_a vdd vss threshold_dac
xslicer_a inp_a inn_a thp_a thn_a clk_a outp_a outn_a trim5_a trim4_a trim3_a trim2_a trim1_a trim0_a vdd vss strongarm
xlatch_a outn_a outp_a q_a qb_a vdd vss sr_latch

xdac_b code6_b code5_b code4_b code3_b code2_b code1_b code0_b thp_b thn_b vdd vss threshold_dac
xslicer_b inp_b inn_b thp_b thn_b clk_b outp_b outn_b trim5_b trim4_b trim3_b trim2_b trim1_b trim0_b vdd vss strongarm
xlatch_b outn_b outp_b q_b qb_b vdd vss sr_latch

* KLU solves this netlist about 15 % faster than the default solver, with equal figures.
* The first Newton pass of every operating point stops on a singular matrix, so noopiter goes
* straight to gmin stepping, which finds the same point. A gmin step is abandoned after 20
* iterations and retried with a smaller step (itl2), which needs fewer iterations in all than
* the default limit of 50.
.option klu noopiter itl2=20

.control
set num_threads=1
option noinit

* OPEN-CIRCUIT PAD VOLTAGES
alter rline_p_a = 1e9
alter rline_n_a = 1e9
alter rline_p_b = 1e9
alter rline_n_b = 1e9
op
set result = $curplot
setplot const
let supply = {$result}.v(vdd)
let level = {$result}.v(padp_a)
alter vopen_p_a dc = $&level
let level = {$result}.v(padn_a)
alter vopen_n_a dc = $&level
let level = {$result}.v(padp_b)
alter vopen_p_b dc = $&level
let level = {$result}.v(padn_b)
alter vopen_n_b dc = $&level
destroy $result
alter rline_p_a = 50
alter rline_n_a = 50
alter rline_p_b = 50
alter rline_n_b = 50

* CODE SWEEP
dc vsweep 0 127 1
set result = $curplot
setplot const
let dac_a = {$result}.v(thp_a) - {$result}.v(thn_a)
let dac_b = {$result}.v(thp_b) - {$result}.v(thn_b)
destroy $result

* PAD DRIVE FOR A GIVEN SLICER INPUT
* The front end's DC transfer is swept once and inverted onto a 10 mV grid of inputs. A search
* only needs a drive whose input falls inside its bracket, because it keeps the input measured
* in each transient.
dc vdrive -2 2 0.025
set result = $curplot
setplot const
let swept_drive = {$result}.v(drive)
let swept_a = {$result}.v(inp_a) - {$result}.v(inn_a)
let swept_b = {$result}.v(inp_b) - {$result}.v(inn_b)
destroy $result
let points = length(swept_drive)
let grid = vector(121)*0.01 - 0.6
let drive_grid_a = vector(121)*0
let drive_grid_b = vector(121)*0
let index_a = 0
let index_b = 0
let target = 0
while target lt 121
  let wanted = grid[target]
  while index_a lt points - 2 & swept_a[index_a + 1] lt wanted
    let index_a = index_a + 1
  end
  while index_b lt points - 2 & swept_b[index_b + 1] lt wanted
    let index_b = index_b + 1
  end
  let slope = (swept_a[index_a + 1] - swept_a[index_a])/(swept_drive[index_a + 1] - swept_drive[index_a])
  let drive_grid_a[target] = swept_drive[index_a] + (wanted - swept_a[index_a])/slope
  let slope = (swept_b[index_b + 1] - swept_b[index_b])/(swept_drive[index_b + 1] - swept_drive[index_b])
  let drive_grid_b[target] = swept_drive[index_b] + (wanted - swept_b[index_b])/slope
  let target = target + 1
end

* TRIP POINTS
* Each instance is bisected on its own inputs in the same transient. Code 64 comes first, over
* +-45 mV of slicer offset. Code 127 is searched for a pair gain of 0.8 to 1.2 from there, which
* spans the corners (about 0.9 at fast and 1.1 at slow), code 0 with the gain found above code 64,
* and codes 96 and 32 close to the line through their neighbours. Every point ends within 1 mV.
* The clock rises 20 ps after the operating point and the decision is read 300 ps later, at the
* end of the run. The 16 ps step limit moves a trip point by about one final bisection step at
* most, against the default 8 ps.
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
let trip_a = vector(5)*0
let trip_b = vector(5)*0
let bracketed = 1
let index = 0
while index lt 5
  let point = order[index]
  let code = trip_codes[point]
  alter vsweep dc = $&code
  if index eq 0
    let centre_a = 1.05*dac_a[code]
    let centre_b = 1.05*dac_b[code]
    let half_a = 0.045
    let half_b = 0.045
  end
  if index eq 1
    let centre_a = trip_a[2] + dac_a[code] - dac_a[64]
    let centre_b = trip_b[2] + dac_b[code] - dac_b[64]
    let half_a = 0.2*abs(dac_a[code] - dac_a[64]) + 0.005
    let half_b = 0.2*abs(dac_b[code] - dac_b[64]) + 0.005
  end
  if index eq 2
    let centre_a = trip_a[2] + (trip_a[4] - trip_a[2])/(dac_a[127] - dac_a[64])*(dac_a[code] - dac_a[64])
    let centre_b = trip_b[2] + (trip_b[4] - trip_b[2])/(dac_b[127] - dac_b[64])*(dac_b[code] - dac_b[64])
    let half_a = 0.15*abs(dac_a[code] - dac_a[64]) + 0.005
    let half_b = 0.15*abs(dac_b[code] - dac_b[64]) + 0.005
  end
  if index ge 3
    let below = trip_codes[point - 1]
    let above = trip_codes[point + 1]
    let centre_a = trip_a[point - 1] + (trip_a[point + 1] - trip_a[point - 1])/(dac_a[above] - dac_a[below])*(dac_a[code] - dac_a[below])
    let centre_b = trip_b[point - 1] + (trip_b[point + 1] - trip_b[point - 1])/(dac_b[above] - dac_b[below])*(dac_b[code] - dac_b[below])
    let half_a = 0.06*abs(dac_a[code] - dac_a[below]) + 0.002
    let half_b = 0.06*abs(dac_b[code] - dac_b[below]) + 0.002
  end
  * A search that only ever moved one way ended at the edge of its range. It is moved by most
  * of its width toward that side and run once more before the point counts as failed.
  let attempt = 0
  let searching = 1
  while searching eq 1
    let low_a = centre_a - half_a
    let high_a = centre_a + half_a
    let low_b = centre_b - half_b
    let high_b = centre_b + half_b
    let moves_a = vector(2)*0
    let moves_b = vector(2)*0
    let step = 0
    while step lt steps[index]
      let middle_a = (low_a + high_a)/2
      let middle_b = (low_b + high_b)/2
      let place = (middle_a + 0.6)/0.01
      let place = place*(place gt 0)*(place lt 119.999) + 119.999*(place ge 119.999)
      let cell = floor(place)
      let level = drive_grid_a[cell] + (place - cell)*(drive_grid_a[cell + 1] - drive_grid_a[cell])
      alter vdrive_a dc = $&level
      let place = (middle_b + 0.6)/0.01
      let place = place*(place gt 0)*(place lt 119.999) + 119.999*(place ge 119.999)
      let cell = floor(place)
      let level = drive_grid_b[cell] + (place - cell)*(drive_grid_b[cell + 1] - drive_grid_b[cell])
      alter vdrive_b dc = $&level
      tran 10p 0.32n 0 16p
      set result = $curplot
      setplot const
      let last = length({$result}.time) - 1
      let decision_a = {$result}.v(outp_a)[last] - {$result}.v(outn_a)[last]
      let decision_b = {$result}.v(outp_b)[last] - {$result}.v(outn_b)[last]
      let input_a = {$result}.v(inp_a)[0] - {$result}.v(inn_a)[0]
      let input_b = {$result}.v(inp_b)[0] - {$result}.v(inn_b)[0]
      destroy $result
      if decision_a gt 0
        let high_a = input_a
        let moves_a[1] = 1
      else
        let low_a = input_a
        let moves_a[0] = 1
      end
      if decision_b gt 0
        let high_b = input_b
        let moves_b[1] = 1
      else
        let low_b = input_b
        let moves_b[0] = 1
      end
      let step = step + 1
    end
    let searching = 0
    if minimum(moves_a) eq 0 | minimum(moves_b) eq 0
      let attempt = attempt + 1
      if attempt ge 2
        let bracketed = 0
      else
        let searching = 1
        let centre_a = centre_a + 1.8*half_a*(moves_a[0] - moves_a[1])
        let centre_b = centre_b + 1.8*half_b*(moves_b[0] - moves_b[1])
      end
    end
  end
  let trip_a[point] = (low_a + high_a)/2
  let trip_b[point] = (low_b + high_b)/2
  let index = index + 1
end

* THRESHOLDS
* Trip points are known at codes 0, 32, 64, 96 and 127 only. Between them the trip point is
* interpolated linearly in the DAC's differential output, which carries the ladder's own DNL.
* The slicer offset (the trip point at zero DAC output, from the segment below code 64) is
* taken out, because the trim and the trip code cancel it in the lane.
let gain_a = vector(4)*0
let gain_b = vector(4)*0
let segment = 0
while segment lt 4
  let first = trip_codes[segment]
  let last = trip_codes[segment + 1]
  let gain_a[segment] = (trip_a[segment + 1] - trip_a[segment])/(dac_a[last] - dac_a[first])
  let gain_b[segment] = (trip_b[segment + 1] - trip_b[segment])/(dac_b[last] - dac_b[first])
  let segment = segment + 1
end
let offset_a = trip_a[2] - gain_a[1]*dac_a[64]
let offset_b = trip_b[2] - gain_b[1]*dac_b[64]
let threshold_a = vector(128)*0
let threshold_b = vector(128)*0
let code = 0
while code lt 128
  let segment = floor(code/32)
  if segment gt 3
    let segment = 3
  end
  let first = trip_codes[segment]
  let threshold_a[code] = 1000*(trip_a[segment] + gain_a[segment]*(dac_a[code] - dac_a[first]) - offset_a)
  let threshold_b[code] = 1000*(trip_b[segment] + gain_b[segment]*(dac_b[code] - dac_b[first]) - offset_b)
  let code = code + 1
end

* FIGURES
let step_min = 1e9
let step_max = -1e9
let difference = 0
let counted = 0
let code = 0
while code lt 128
  let gap = abs(threshold_a[code] - threshold_b[code])
  if gap gt difference
    let difference = gap
  end
  if code lt 127
    if abs(threshold_a[code]) le 300 & abs(threshold_a[code + 1]) le 300
      let step = threshold_a[code + 1] - threshold_a[code]
      if step lt step_min
        let step_min = step
      end
      if step gt step_max
        let step_max = step
      end
      let counted = counted + 1
    end
    if abs(threshold_b[code]) le 300 & abs(threshold_b[code + 1]) le 300
      let step = threshold_b[code + 1] - threshold_b[code]
      if step lt step_min
        let step_min = step
      end
      if step gt step_max
        let step_max = step
      end
      let counted = counted + 1
    end
  end
  let code = code + 1
end
let lowest = threshold_a[0]
if threshold_b[0] gt lowest
  let lowest = threshold_b[0]
end
let highest = threshold_a[127]
if threshold_b[127] lt highest
  let highest = threshold_b[127]
end
let offset_a = 1000*offset_a
let offset_b = 1000*offset_b
echo pair gain per quarter of the codes: a $&gain_a, b $&gain_b
echo slicer offset at mid trim in mV, not counted: a $&offset_a, b $&offset_b

* Figures are printed only when every input was read and is sane, so that a failed
* bisection or a missing vector leaves the rows unmeasured.
let valid = 0
if bracketed eq 1 & minimum(gain_a) ge 0.5 & maximum(gain_a) le 2 & minimum(gain_b) ge 0.5 & maximum(gain_b) le 2 & counted ge 2
  let valid = 1
end
if valid eq 1
  echo step_min_mv = $&step_min
  echo step_max_mv = $&step_max
  echo threshold_low_mv = $&lowest
  echo threshold_high_mv = $&highest
  echo instance_difference_mv = $&difference
else
  echo no figures: a trip point lay outside the bisection range, or an input was missing or not sane
end
.endc
.end
