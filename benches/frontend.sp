fuspam front end: return loss, pad capacitance, CTLE THD, pulse response and cal residual

.include $ROOT/spice/frontend.spice
.include $ROOT/build/channel/channel.spice
.include $ROOT/build/frontend/prbs7_driver.spice

* Outer level at the pad after the channel's DC loss (channel.spice header, outer_level_pad_mv).
.param outer_pad = 0.377

* SLICER BANK LOAD
* Eight strongarm inputs, four on each clock phase, trims at mid code (32).
.subckt slicer_load inp inn ck ckb vdd vss
vthreshold thr vss 0.85
rthp0 thr thp0 1k
rthn0 thr thn0 1k
rthp1 thr thp1 1k
rthn1 thr thn1 1k
xs0 inp inn thp0 thn0 ck o0p o0n vdd vss vss vss vss vss vdd vss strongarm
xs1 inp inn thp0 thn0 ck o1p o1n vdd vss vss vss vss vss vdd vss strongarm
xs2 inp inn thp0 thn0 ck o2p o2n vdd vss vss vss vss vss vdd vss strongarm
xs3 inp inn thp0 thn0 ck o3p o3n vdd vss vss vss vss vss vdd vss strongarm
xs4 inp inn thp1 thn1 ckb o4p o4n vdd vss vss vss vss vss vdd vss strongarm
xs5 inp inn thp1 thn1 ckb o5p o5n vdd vss vss vss vss vss vdd vss strongarm
xs6 inp inn thp1 thn1 ckb o6p o6n vdd vss vss vss vss vss vdd vss strongarm
xs7 inp inn thp1 thn1 ckb o7p o7n vdd vss vss vss vss vss vdd vss strongarm
.ends slicer_load

* SUPPLIES AND CLOCKS
vslicer vdds 0 {vdd}
vclock cke 0 pulse(0 {vdd} 0 40p 40p 460p 1n)
vclockb ckbe 0 pulse(0 {vdd} 500p 40p 40p 460p 1n)
rclock cke ck 50
rclockb ckbe ckb 50
vheld ckheldsource 0 0
rheld ckheldsource ckheld 50

* SINE AND AC AT THE PADS
* Each side swings half the EMF, so the pad differential peak is outer_pad. The slicers here
* are held in precharge, because their kickback at 1 and 2 GHz would land on the harmonics.
vsupa vdda 0 {vdd}
ibiasa vdda biasa 50u
vcala cala 0 0
vsinep semfp 0 dc 0.9 ac 1 sin(0.9 {outer_pad} 1g)
vsinen semfn 0 dc 0.9 ac 1 180 sin(0.9 {-outer_pad} 1g)
rsinep semfp padap 50
rsinen semfn padan 50
xfronta padap padan outap outan biasa cala vdda 0 frontend
xloada outap outan ckheld ckheld vdds 0 slicer_load

* PRBS7 THROUGH THE CHANNEL WITH CAL SET
* The AC sources add 1 V differential to the open-circuit voltage behind the driver, for the
* pulse response from the driver to the slicer input. They are zero in the transient.
vsupc vddc 0 {vdd}
ibiasc vddc biasc 50u
vcalc calc 0 {vdd}
xdriver drvcp drvcn pam4_driver
vstepp chancp drvcp dc 0 ac 0.5
vstepn chancn drvcn dc 0 ac 0.5 180
xchanc chancp chancn padcp padcn channel
xfrontc padcp padcn outcp outcn biasc calc vddc 0 frontend
xloadc outcp outcn ck ckb vdds 0 slicer_load

.control
set num_threads=1
option noinit
set fourgridsize=500
set wr_singlescale
set wr_vecnames

* OPERATING POINT
op
let output_cm_v = (v(outap) + v(outan)) / 2
let ctle_power_mw = -v(vdda) * i(vsupa) * 1000
let supply = v(vddc)
set supply_volts = "$&supply"
echo "output_cm_v = $&output_cm_v"
echo "ctle_power_mw = $&ctle_power_mw"

* RETURN LOSS AND PAD CAPACITANCE
* The EMF across the pair is v(semfp) - v(semfn), so S11 = 2 vd / emf - 1 in a 100 ohm reference.
* Each side sees half of the differential impedance, so its admittance is 2 id / vd. The pad
* capacitance is read at 1 GHz and the termination resistance at 10 MHz.
alter vcalc dc=0
ac dec 50 10meg 2g
let vd = v(padap) - v(padan)
let s11_db = db(2 * vd / (v(semfp) - v(semfn)) - 1)
let id = (v(semfp) - v(padap)) / 50
let cside_ff = imag(2 * id / vd) / (2 * pi * frequency) * 1e15
let rside = real(vd / (2 * id))
let gain_db = db((v(outap) - v(outan)) / vd)
meas ac return_loss_db max s11_db from=10meg to=2g
meas ac pad_capacitance_ff find cside_ff at=1g
meas ac termination_ohms find rside at=10meg
meas ac ctle_gain_dc_db find gain_db at=10meg
meas ac ctle_gain_1g_db find gain_db at=1g
meas ac ctle_gain_peak_db max gain_db from=10meg to=2g

* CHANNEL AND FRONT END RESPONSE
* 25 MHz steps to 25 GHz, so the post script's pulse response spans 40 ns.
ac lin 1000 25meg 25g
let response = v(outcp) - v(outcn)
wrdata frontend_response.txt real(response) imag(response)
alter vcalc dc=$supply_volts

* TRANSIENT
tran 5p 16n 0 10p

* THD
* fourier reads the last period, harmonics 2 to 9.
let outa = v(outap) - v(outan)
fourier 1g outa
let ctle_thd_db = 20 * log10(thd11 / 100)
echo "ctle_thd_db = $&ctle_thd_db"

* CAL RESIDUAL
* Read from 6 ns, once the channel (about 4 ns) and the driver start have settled. The peak
* includes the slicers' own kickback, so the residual is also read where the slicers sample,
* at the 50 % point of every clock edge (ck and ckb rise 500 ps apart).
let outc = v(outcp) - v(outcn)
meas tran residual_max max outc from=6n to=16n
meas tran residual_min min outc from=6n to=16n
let cal_residual_mv = 1000 * max(abs(residual_max), abs(residual_min))
echo "cal_residual_mv = $&cal_residual_mv"
linearize outc
let step = time[1] - time[0]
let edge = 12
let sampled = 0
while edge le 31
  let index = floor((edge * 500p + 20p - time[0]) / step + 0.5)
  let sampled = max(sampled, abs(outc[index]))
  let edge = edge + 1
end
let cal_residual_sampled_mv = 1000 * sampled
echo "cal_residual_sampled_mv = $&cal_residual_sampled_mv"
.endc

.end
