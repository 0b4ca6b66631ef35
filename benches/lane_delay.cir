* fuspam lane: delay from each clock pin to the slicer's effective sampling instant
* A step from level 0 to level 3 at the pads is moved across one clock edge of each phase. Where the
* middle slicer's decision changes, the time at which the slicer input crosses zero is that phase's
* effective sampling instant.

.param tckp=200p tckn=700p

* STEP AT THE PADS
* The step time is moved with alter, because alterparam and reset would read the kit's models again each time.
vstepp stepp 0 pulse(0.7 1.1 1n 80p 80p 100n 200n)
rstepp stepp padp 50
vstepn stepn 0 pulse(1.1 0.7 1n 80p 80p 100n 200n)
rstepn stepn padn 50

.control
set num_threads=1
let edge_even = 1.2e-9
let edge_odd = 1.7e-9
let half = $VDD/2

* EVEN PHASE
let early = edge_even - 300e-12
let late = edge_even + 400e-12
repeat 7
  let middle = (early + late)/2
  alter @vstepp[pulse] = [ 0.7 1.1 $&middle 80p 80p 100n 200n ]
  alter @vstepn[pulse] = [ 1.1 0.7 $&middle 80p 80p 100n 200n ]
  tran 2p 1.9n
  meas tran decision find v(xlane.qe1) at=1.85n
  if decision > half
    let early = middle
  else
    let late = middle
  end
end
alter @vstepp[pulse] = [ 0.7 1.1 $&early 80p 80p 100n 200n ]
alter @vstepn[pulse] = [ 1.1 0.7 $&early 80p 80p 100n 200n ]
tran 2p 1.9n
meas tran cross_even when v(xlane.slp)=v(xlane.sln) cross=last
let delay_even_ps = (cross_even - edge_even - 20e-12)*1e12
print delay_even_ps

* ODD PHASE
let early = edge_odd - 300e-12
let late = edge_odd + 400e-12
repeat 7
  let middle = (early + late)/2
  alter @vstepp[pulse] = [ 0.7 1.1 $&middle 80p 80p 100n 200n ]
  alter @vstepn[pulse] = [ 1.1 0.7 $&middle 80p 80p 100n 200n ]
  tran 2p 2.4n
  meas tran decision find v(xlane.qo1) at=2.35n
  if decision > half
    let early = middle
  else
    let late = middle
  end
end
alter @vstepp[pulse] = [ 0.7 1.1 $&early 80p 80p 100n 200n ]
alter @vstepn[pulse] = [ 1.1 0.7 $&early 80p 80p 100n 200n ]
tran 2p 2.4n
meas tran cross_odd when v(xlane.slp)=v(xlane.sln) cross=last
let delay_odd_ps = (cross_odd - edge_odd - 20e-12)*1e12
print delay_odd_ps
.endc
