sitbias startup: power-up with en low, vdd first or vddl first; the output must stay low until en
.include loop.spice
.include fixture.spice

.param rng = 0
.param order = 0
.csparam rng = {rng}

* SEQUENCE
* vdd ramps 0 to 10 us with vddl and en low, vddl ramps 20 to 21 us,
* en rises at 41 us, and the DAC holds 2.25 V once vddl is up. With order 1, vddl, rng and
* the DAC are already up when vdd starts to ramp.
vdd vdd 0 pwl(0 0 10u {vdd})
vddl vddl 0 pwl(0 {vddl * order} 20u {vddl * order} 21u {vddl})
ven en_drive 0 pwl(0 0 41u 0 41.001u {vddl})
ren en_drive en 1k
erng rng_drive 0 vddl 0 {rng}     $ range select, from the vddl domain
rrng rng_drive rng 1k
vdac dac agnd pwl(0 {0.28125 * order} 20u {0.28125 * order} 21u 0.28125)
rdac dac vin 2k
xsink ibias 0 bench_sink
vagnd agnd 0 0                      $ Kelvin line from the DAC's ground
xdut vdd 0 agnd vddl en rng ibias vin out out ncs ncs dut
cload out agnd 50p

.control
* The high stage can ring near 50 MHz, which trapezoidal steps hide or invent.
if rng > 0.5
  option method=gear
end

save v(out) v(xdut.xloop.pd) v(xdut.xloop.xcore.ng)
tran 10n 120u 0 50n
meas tran off_v max v(out) from=0 to=41u
meas tran final_v avg v(out) from=110u to=120u
let outside = (abs(v(out) - final_v) gt 0.01 * final_v) * (time gt 41u)
let last_exit = vecmax(time * outside) - 41u
let wake_us = 1e6 * (last_exit + abs(last_exit)) / 2
meas tran peak_after_v max v(out) from=41u to=120u
meas tran ng_ramp_peak_v max v(xdut.xloop.xcore.ng) from=0 to=10u
meas tran pd_ramp_peak_v max v(xdut.xloop.pd) from=0 to=10u
let off_mv = off_v * 1000
echo "off_mv = $&off_mv"
echo "wake_us = $&wake_us"
.endc
.end
