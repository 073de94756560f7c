* Op-amp output swing bench

* Supply the op-amp
Vdd vdd 0 {vdd}
Vss vss 0 0

* Hold INP and the reference at half the supply
Vinp inp 0 {vdd/2}
Vref ref 0 {vdd/2}

* Tie INN to OUT for the offset
* The control block then alters these two resistors to move INN to the reference, so one netlist
* gives both the unity-gain operating point and the open-loop sweep.
Rref ref inn 1e12
Rfeedback out inn 1

* Load the output
CL out 0 5p

Xdut vdd vss inp inn out opamp

.control

* Find the offset in unity gain
op
let center = 2*v(inp) - v(out)
let offset_mv = 1e3*(center - v(inp))
echo "swing: offset $&offset_mv mV in unity gain"

* Open the loop
alter rref 1
alter rfeedback 1e12

* Sweep INP 1 mV either side of the offset
* Keep the sweep to a few hundred points, since most open-loop points need gmin stepping. The 60 dB
* points lie a few hundred uV apart, so 301 points 6.7 uV apart reach past both with room to spare.
let span = 1m
let start = center - span
let stop = center + span
let step = span/150
dc vinp $&start $&stop $&step

* Take the open-loop gain from the slope
let gain = deriv(v(out))
let last = length(gain) - 1
let peak = vecmax(gain)
let first_gain = gain[0]
let last_gain = gain[last]
echo "swing: gain $&first_gain at the sweep's start, $&peak at its peak, $&last_gain at its end"

* Print a margin only where the sweep passes its 60 dB point
if first_gain < 1000 and peak > 1000
  meas dc low_level find v(out) when gain=1000 rise=1
  let low_margin_v = low_level - v(vss)[0]
  echo "low_margin_v = $&low_margin_v"
else
  echo "swing: the gain does not rise through 60 dB in the sweep, so low_margin_v is not printed"
end
if last_gain < 1000 and peak > 1000
  meas dc high_level find v(out) when gain=1000 fall=last
  let high_margin_v = v(vdd)[0] - high_level
  echo "high_margin_v = $&high_margin_v"
else
  echo "swing: the gain does not fall through 60 dB in the sweep, so high_margin_v is not printed"
end
.endc

.end
