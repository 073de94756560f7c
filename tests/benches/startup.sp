* Bias start-up from the off state
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm inp 0 {vdd/2}
Xdut vdd vss inp out out opamp
Cload out 0 5p

* Hold the bias core's nodes off at the start, with the supply already up
.ic v(xdut.pb)={vdd} v(xdut.nb)=0 v(xdut.rs)={vdd}

.control

* Find the conducting state
* An operating point converges to the conducting state even without the start-up, so it
* gives only the target, and the transient from the held-off state shows the start-up.
op
let target = v(xdut.nb)
let threshold = 0.9*v(xdut.nb)
set target = "$&target"
set threshold = "$&threshold"

* Release the core and time its start
tran 10n 20u
let first = v(xdut.nb)[0]
let last = v(xdut.nb)[length(v(xdut.nb))-1]
echo "nb_on_v = $target"
echo "nb_start_v = $&first"
echo "nb_end_v = $&last"
meas tran started when v(xdut.nb)=$threshold
let start_us = started*1e6
echo "start_us = $&start_us"
.endc
.end
