* Op-amp distortion bench

* Print the total harmonic distortion of harmonics 2 to 9 against the fundamental, in dB, of a
* 2 V peak-to-peak output at 1 kHz in a non-inverting gain of 30, from ngspice's Fourier analysis
* of the last of four periods.

* Supply the op-amp
Vdd vdd 0 {vdd}
Vss vss 0 0

* Drive INP with 1/30 V at 1 kHz about half the supply
Vinp inp 0 sin({vdd/2} {1/30} 1k)
Vref ref 0 {vdd/2}

* Close a non-inverting gain of 30
Rfeedback out inn 58k
Rref inn ref 2k

* Load the output
CL out 0 5p

Xdut vdd vss inp inn out opamp

.control

* Run three periods to settle and one to measure
* Hold the time step to 1 us. On the op-amp at tt, steps of 0.25 us, reltol 1e-5 or a run of eight
* periods read the same figure to within 0.001 dB.
tran 1u 4m 0 1u

* Take harmonics 0 to 9 of the last period
* Fourier interpolates the last period onto a grid of 1000 points, one for each time step.
set nfreqs=10
set fourgridsize=1000
fourier 1k v(out)
let magnitude = fourier11[1]
let fundamental = magnitude[1]
echo "thd: fundamental $&fundamental V at OUT"

* Add the power of harmonics 2 to 9
let power = 0
let harmonic = 2
while harmonic <= 9
  let power = power + magnitude[harmonic]^2
  let harmonic = harmonic + 1
end

* Print the figure only for an output within 10 percent of 1 V peak
* A dead or mis-wired amplifier gives no 2 V peak-to-peak swing, and its ratio of residues means nothing.
if fundamental >= 0.9 and fundamental <= 1.1
  let thd_db = 10*log10(power) - 20*log10(fundamental)
  echo "thd_db = $&thd_db"
else
  echo "thd: the fundamental is not within 10 percent of 1 V, so thd_db is not printed"
end
.endc

.end
