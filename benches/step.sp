* Op-amp slew-rate bench

* Step INP by 1 V in 1 ns up to half the supply and back in unity gain, and print each
* edge's slew rate over 20 to 80 percent of its output swing. The levels come from the
* output's settled values before and after the edge, so the offset drops out.

* Supply the op-amp
Vdd vdd 0 {vdd}
Vss vss 0 0

* Step the input at 0.2 us and back at 1.7 us
Vstep inp 0 pulse({vdd/2-1} {vdd/2} 0.2u 1n 1n 1.5u 10u)

* Instantiate the op-amp in unity gain with its load
Xdut vdd vss inp out out opamp
CL out 0 5p

.control

* Run both edges
* Limit the time step to 2 ns, which times a 30 ns edge to 0.1 %.
tran 0.5n 3.2u 0 2n

* Read the settled levels
meas tran low_before find v(out) at=0.2u
meas tran high_level find v(out) at=1.7u
meas tran low_after find v(out) at=3.2u

* Time the rising edge
let rise_swing = high_level - low_before
let rise_20 = low_before + 0.2*rise_swing
let rise_80 = low_before + 0.8*rise_swing
meas tran rise_t20 when v(out)=$&rise_20 rise=1 td=0.2u
meas tran rise_t80 when v(out)=$&rise_80 rise=1 td=0.2u

* Time the falling edge
let fall_swing = high_level - low_after
let fall_20 = high_level - 0.2*fall_swing
let fall_80 = high_level - 0.8*fall_swing
meas tran fall_t20 when v(out)=$&fall_20 fall=1 td=1.7u
meas tran fall_t80 when v(out)=$&fall_80 fall=1 td=1.7u

* Print the figures
let slew_rise_v_per_us = 0.6*rise_swing/(rise_t80 - rise_t20)/1e6
let slew_fall_v_per_us = 0.6*fall_swing/(fall_t80 - fall_t20)/1e6
echo "slew_rise_v_per_us = $&slew_rise_v_per_us"
echo "slew_fall_v_per_us = $&slew_fall_v_per_us"
.endc

.end
