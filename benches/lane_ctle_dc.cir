* fuspam lane: static transfer from the pads to the slicer input
* A floating differential source at the driver end of the channel, 50 ohm a side, so the termination
* holds its own common mode and the difference swings around it. The clocks are held low.

.param tckp=1 tckn=1
.include $ROOT/build/channel/channel.spice
vdifference drivepsrc drivensrc 0
rdrivep drivepsrc drivep 50
rdriven drivensrc driven 50
xchannel drivep driven padp padn channel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
dc vdifference -1.2 1.2 0.02
wrdata ctle_dc_wave.txt v(padp,padn) v(xlane.slp,xlane.sln)
.endc
