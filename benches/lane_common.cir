* fuspam lane fixture: supply, bias, clocks, the lane and its code and trim pins
.include $ROOT/spice/frontend.spice
.include $ROOT/spice/bank_even.spice
.include $ROOT/spice/bank_odd.spice
.include $ROOT/spice/deserializer.spice
.include $ROOT/spice/lane.spice

* KLU takes a third off the lane's run time, and nothing here is a .noise run.
.option klu
.option noinit

* OPERATING POINT
* Source stepping finds a lane deck's operating point in a few hundred Newton iterations, where gmin
* stepping spends thousands (about six CPU minutes on a transistor window at slow). Where it fails, as on
* the transistor windows at tt and fast, the lane script runs the deck again with gmin stepping before
* source stepping. The transient operating point stays off: it leaves the AC-coupled pads off their
* common mode, which settles in milliseconds, and it ran for over 40 CPU minutes on a window.
.control
$OP_SEARCH
.endc

* SUPPLY AND BIAS
* The bias current is drawn from the lane's own supply, so the energy figure includes it.
vsupply vdd 0 {vdd}
ibias vdd ibias 50u
rcal calsrc cal 1k
vcal calsrc 0 0

* CLOCKS
* tckp and tckn are the 50 % points of the first rising edges, where the clock-path delay is measured from.
vckp ckpsrc 0 pulse(0 {vdd} {tckp-20p} 40p 40p 460p 1n)
rckp ckpsrc ckp 50
vckn cknsrc 0 pulse(0 {vdd} {tckn-20p} 40p 40p 460p 1n)
rckn cknsrc ckn 50

* LANE, CODE AND TRIM PINS
* The lane script writes the lane's instance (the whole lane, or lane_slicers for the block decks), and
* one source and one logic output resistance for every code and trim pin.
.include $PINS
