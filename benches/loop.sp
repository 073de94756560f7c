* Op-amp loop-gain bench

* Break the unity-gain loop between OUT and INN with Vprobe, inject a current at INN with
* Iprobe, and combine two AC runs into the loop gain by Middlebrook's double injection.
* The first run drives Vprobe and gives Tv = -vy/vx, where vy = V(out) and vx = V(inn).
* The second drives Iprobe and gives Ti = iy/ix, where iy = i(vprobe) flows from INN through
* Vprobe into OUT and ix = 1 - iy flows into INN. T = (Tv Ti - 1)/(Tv + Ti + 2) is written
* below with both fractions cleared, because ix is zero wherever INN draws no current.

* Supply the op-amp
Vdd vdd 0 {vdd}
Vss vss 0 0

* Hold INP at half the supply
Vcm inp 0 {vdd/2}

* Instantiate the op-amp with its load
Xdut vdd vss inp inn out opamp
CL out 0 5p

* Break the loop at the probe
Vprobe inn out dc 0 ac 1
Iprobe 0 inn dc 0 ac 0

.control

* Sweep with the voltage probe driven
* Take 100 points a decade, which reads the figures to well within 1 % and 1 degree.
ac dec 100 1 1e9

* Sweep with the current probe driven
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 100 1 1e9

* Combine both runs into the loop gain
let vx = ac1.v(inn)
let vy = ac1.v(out)
let iy = i(vprobe)
let loop_gain = (vx*(iy - 1) - vy*iy)/(vx*(2 - iy) - vy*(1 - iy))
let loop_magnitude = mag(loop_gain)
let loop_db = db(loop_gain)
let gain_frequency = loop_magnitude*frequency/1e6

* Unwrap the phase from DC
let margin = 180 + cph(loop_gain)*180/pi

* Print the figures
* A loop gain that never crosses 1 in the sweep fails the margin's measure, so pm_deg goes
* unprinted and the run fails.
meas ac dc_gain_db find loop_db at=1
meas ac gbw_mhz find gain_frequency at=1e5
meas ac pm_deg find margin when loop_magnitude=1
.endc

.end
