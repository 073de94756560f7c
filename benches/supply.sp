* Op-amp supply current bench

* Supply the op-amp
Vdd vdd 0 {vdd}
Vss vss 0 0

* Hold INP at half the supply in unity gain
Vinp inp 0 {vdd/2}

* Load the output
CL out 0 5p

Xdut vdd vss inp out out opamp

.control

* Read the quiescent current from VDD
op
let idd_ua = -1e6*i(vdd)
let output = v(out)
echo "supply: output at $&output V in unity gain"
echo "idd_ua = $&idd_ua"
.endc

.end
