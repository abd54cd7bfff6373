sitbias range: rng raised and lowered with the output at 2.25 V into the 1 mA probe model
.include loop.spice
.include fixture.spice

* SEQUENCE
* Enabled in the low range from the start, rng rises at 20 us and falls at 70 us, each edge in
* 10 ns. The high stage's ramps take about 5 us, so each range holds for 50 us.
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
ven en_drive 0 {vddl}
ren en_drive en 1k
vrng rng_drive 0 pwl(0 0 20u 0 20.01u {vddl} 70u {vddl} 70.01u 0)
rrng rng_drive rng 1k
vdac dac agnd 0.28125
rdac dac vin 2k
xsink ibias 0 bench_sink
vagnd agnd 0 0                      $ Kelvin line from the DAC's ground
xdut vdd 0 agnd vddl en rng ibias vin out out ncs ncs dut
cload out agnd 50p
vprobe_on factor 0 1
xprobe out agnd factor bench_probe

* Start the enable latch enabled.
.nodeset v(xdut.xloop.pd)=0 v(xdut.xloop.xcore.pdb)={vdd} v(xdut.xloop.pd_lv)=0

.control
* The high stage can ring near 50 MHz, which trapezoidal steps hide or invent.
option method=gear
save v(out)
tran 1n 120u 0 5n

* MOVE AND SETTLING
* Both are taken against the low range's level before the first edge. The settling window runs
* from 10 us after each edge to the next one.
meas tran level_v avg v(out) from=15u to=20u
let away = abs(v(out) - level_v)
meas tran rise_max max away from=20u to=70u
meas tran fall_max max away from=70u to=120u
meas tran rise_late max away from=30u to=70u
meas tran fall_late max away from=80u to=120u
let range_rise_mv = 1000 * rise_max
let range_fall_mv = 1000 * fall_max
let range_move_mv = max(range_rise_mv, range_fall_mv)
let range_rise_settle_mv = 1000 * rise_late
let range_fall_settle_mv = 1000 * fall_late
let range_settle_mv = max(range_rise_settle_mv, range_fall_settle_mv)
echo "range_rise_mv = $&range_rise_mv"
echo "range_fall_mv = $&range_fall_mv"
echo "range_move_mv = $&range_move_mv"
echo "range_rise_settle_mv = $&range_rise_settle_mv"
echo "range_fall_settle_mv = $&range_fall_settle_mv"
echo "range_settle_mv = $&range_settle_mv"

* high range's level against the low range's
meas tran high_v avg v(out) from=65u to=70u
let range_level_step_mv = 1000 * (high_v - level_v)
echo "range_level_step_mv = $&range_level_step_mv"
.endc
.end
