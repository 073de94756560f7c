* Op-amp offset bench

* Supply the op-amp
Vdd vdd 0 {vdd}
Vss vss 0 0

* Hold INP at half the supply, with a step source in series
Vinp center 0 {vdd/2}
Vstep inp center 0

* Load the output
CL out 0 5p

* Tie INN to OUT for unity gain
Xdut vdd vss inp out out opamp

.control

* Solve at the operating point and 10 mV above it
* The first point of the sweep is the operating point. The second shows whether the output
* follows INP at all: a dead output held at a rail or at the middle would otherwise read as the
* same offset in every sample, and so as a sigma of zero.
dc vstep 0 10m 10m
let tracking = (v(out)[1] - v(out)[0])/(v(inp)[1] - v(inp)[0])
let output = v(out)[0]
echo "offset: output at $&output V in unity gain, following INP by $&tracking"

* Print the offset where the output follows INP within 1 %
* Take it as V(out) - V(inp), so an output above the input reads positive. In unity gain this is
* the input offset times A/(1 + A), so the follower's 1 % asks for a gain of at least 99. Use
* print rather than echo, since echo rounds to four digits (1 uV here) and print gives the ten
* of the start-up file's numdgt.
if tracking > 0.99 and tracking < 1.01
  let vos_mv = 1e3*(v(out)[0] - v(inp)[0])
  print vos_mv
else
  echo "offset: the output does not follow INP within 1 %, so vos_mv is not printed"
end
.endc

.end
