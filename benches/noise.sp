* Op-amp input noise bench

* Print the input-referred noise density at 1 kHz in unity gain, from ngspice's noise analysis
* referred to Vinp, and log the spectrum from 10 Hz to 100 kHz, one point a decade.

* Supply the op-amp
Vdd vdd 0 {vdd}
Vss vss 0 0

* Hold INP at half the supply in unity gain
* The noise analysis refers the output noise to this source, and refuses one without an AC value.
Vinp inp 0 dc {vdd/2} ac 1

* Load the output
CL out 0 5p

Xdut vdd vss inp out out opamp

.control

* Read the densities at 1 kHz exactly
* A single-point analysis lands on 1 kHz with no grid to interpolate. ngspice reads an element of
* a one-point vector as empty, so the whole vectors are taken.
noise v(out) vinp lin 1 1k 1k
let frequency_hz = vecmax(frequency)
let input_nv = 1e9*inoise_spectrum
let output_nv = 1e9*onoise_spectrum
echo "noise: $&output_nv nV/rtHz at OUT and $&input_nv nV/rtHz at INP at $&frequency_hz Hz"

* Print the figure only for a positive density
* A device with negative noise power, such as a fully-on nfet_g5v0d10v5 of the kit, can drive the
* total below zero, and the density is then NaN.
if input_nv > 0
  echo "input_nv_per_rthz_1khz = $&input_nv"
else
  echo "noise: the density at 1 kHz is not a positive number, so input_nv_per_rthz_1khz is not printed"
end

* Log the spectrum
* This second analysis writes its densities to plot noise2 and their integrals to noise3.
noise v(out) vinp dec 1 10 100k
setplot noise2
let index = 0
while index < length(frequency)
  let point_hz = frequency[index]
  let point_nv = 1e9*inoise_spectrum[index]
  echo "noise: $&point_nv nV/rtHz at INP at $&point_hz Hz"
  let index = index + 1
end
.endc

.end
