* fuspam lane: delay from each clock pin to the slicer's effective sampling instant
* A step up at the pads is moved across one even clock edge, and a step down across a later odd edge, in the
* same run. Where a phase's middle slicer changes its decision, the time at which the slicer input crosses zero
* is that phase's effective sampling instant.

.param tckp=200p tckn=700p

* STEPS AT THE PADS
* The step times are moved with alter, because alterparam and reset would read the kit's models again.
vstepp stepp 0 pwl(0 0.7 1n 0.7 1.08n 1.1 2n 1.1 2.08n 0.7)
rstepp stepp padp 50
vstepn stepn 0 pwl(0 1.1 1n 1.1 1.08n 0.7 2n 0.7 2.08n 1.1)
rstepn stepn padn 50

.control
set num_threads=1
let edge_even = 1.2e-9
let edge_odd = 2.7e-9
let half = $VDD/2

* BISECTION ON BOTH PHASES
let even_early = edge_even - 300e-12
let even_late = edge_even + 400e-12
let odd_early = edge_odd - 300e-12
let odd_late = edge_odd + 400e-12
let run = 0
repeat 8
  if run < 7
    let up = (even_early + even_late)/2
    let down = (odd_early + odd_late)/2
  else
    let up = even_early
    let down = odd_early
  end
  let up_end = up + 80e-12
  let down_end = down + 80e-12
  alter @vstepp[pwl] = [ 0 0.7 $&up 0.7 $&up_end 1.1 $&down 1.1 $&down_end 0.7 ]
  alter @vstepn[pwl] = [ 0 1.1 $&up 1.1 $&up_end 0.7 $&down 0.7 $&down_end 1.1 ]
  tran 20p 3.4n
  if run < 7
    meas tran even_decision find v(xlane.qe1) at=1.85n
    meas tran odd_decision find v(xlane.qo1) at=3.35n
    if even_decision > half
      let even_early = up
    else
      let even_late = up
    end
    if odd_decision < half
      let odd_early = down
    else
      let odd_late = down
    end
  end
  let run = run + 1
end

* CROSSINGS IN THE LAST RUN
meas tran cross_even when v(xlane.slp)=v(xlane.sln) rise=1
meas tran cross_odd when v(xlane.slp)=v(xlane.sln) fall=last
let delay_even_ps = (cross_even - edge_even - 20e-12)*1e12
let delay_odd_ps = (cross_odd - edge_odd - 20e-12)*1e12
print delay_even_ps
print delay_odd_ps
.endc
