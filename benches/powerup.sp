* Op-amp power-up bench

* Ramp the supply from 0 V to vdd in ramp
* ngspice takes the DC value for the operating point and the PWL from time 0 for the transient,
* so the operating point is the circuit's own at the full supply while the transient starts unpowered.
Vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Vss vss 0 0

* Hold the reference at half the supply as it ramps
Eref ref 0 vdd 0 0.5

* Set INP 20 mV above the reference
* The control block moves INP to the reference for a second operating point, where a live gain of
* 30 puts OUT 0.6 V lower, and puts it back before the transient.
Vinp inp ref 20m

* Close a non-inverting gain of 30
Rfeedback out inn 58k
Rref inn ref 2k

* Load the output
CL out 0 5p

Xdut vdd vss inp inn out opamp

* Pass the ramp time to the control block
.csparam ramp={ramp}

.control

* Find the operating point at the full supply
op
let operating = v(out)

* Keep the operating point for the later plots
set operating_v = "$&operating"

* Find the second operating point with INP at the reference
* Take it 20 mV below the first rather than above, so that with up to 9 mV of input offset both
* points stay within 0.9 V of half the supply, inside the swing even at a 3.0 V supply.
alter vinp dc = 0
op
let lower = v(out)
alter vinp dc = 0.02

* Judge the amplifier live when the output moves 0.6 V within 10 %
let move = $operating_v - lower
echo "powerup: operating points $operating_v V and $&lower V, so the output moves $&move V, 0.6 V for a live gain of 30"
set alive = 0
if move >= 0.54 and move <= 0.66
  set alive = 1
end

* Run the ramp and 300 us beyond it, in steps of at most 20 ns
let stop = ramp + 300u
tran 10n $&stop 0 20n

* Measure the output's distance from its operating point
let band_error = abs(v(out) - $operating_v)
let last = length(band_error) - 1
let final_error = band_error[last]
let peak_error = vecmax(band_error)
let final_mv = 1e3*final_error
echo "powerup: output ends $&final_mv mV from its operating point"

* Print the settle time only for a live amplifier that ends in the band
if $alive = 0
  echo "powerup: the output moves outside 0.54 V to 0.66 V between the operating points, so settle_us is not printed"
else
  if final_error >= 0.02
    echo "powerup: the output ends outside the 20 mV band, so settle_us is not printed"
  else

    * Take the last crossing of the band's edge, and count one before the ramp's end as 0
    let settle_us = 0
    if peak_error >= 0.02
      meas tran leave_time when band_error=0.02 cross=last
      if leave_time > ramp
        let settle_us = 1e6*(leave_time - ramp)
      end
    end
    echo "settle_us = $&settle_us"
  end
end
.endc

.end
