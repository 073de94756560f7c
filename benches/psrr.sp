* Op-amp supply rejection bench

* Supply the op-amp, with a 1 V AC ripple on VDD for the first run
Vdd vdd 0 dc {vdd} ac 1
Vss vss 0 dc 0 ac 0

* Hold INP at half the supply, with no AC
Vinp inp 0 {vdd/2}

* Load the output
CL out 0 5p

* Tie INN to OUT for unity gain
Xdut vdd vss inp out out opamp

.control

* Ripple VDD alone
* Take 10 points a decade from 1 Hz, which puts a point on 1 kHz.
ac dec 10 1 1e8
let vdd_rejection = -db(v(out)/v(vdd))
meas ac vdd_1khz_db find vdd_rejection at=1e3

* Ripple VSS alone
alter @vdd[acmag] = 0
alter @vss[acmag] = 1
ac dec 10 1 1e8
let vss_rejection = -db(v(out)/v(vss))
meas ac vss_1khz_db find vss_rejection at=1e3
.endc

.end
