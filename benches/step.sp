sitbias step: 200 mV, 1 MHz square wave on the supply, output at 2.25 V
.include loop.spice
.include fixture.spice

* The square wave stays inside 4.5 to 5.5 V at every corner.
.param vlow = {min(max(vdd - 0.1, 4.5), 5.3)}
.param rng = 0
.param vhigh = {vlow + 0.2}
.csparam rng = {rng}

vdd vdd 0 pulse({vlow} {vhigh} 2u 10n 10n 490n 1u)
vddl vddl 0 {vddl}
ven en_drive 0 {vddl}
ren en_drive en 1k
erng rng_drive 0 vddl 0 {rng}     $ range select, from the vddl domain
rrng rng_drive rng 1k
vdac dac agnd 0.28125
rdac dac vin 2k
xsink ibias 0 bench_sink
vagnd agnd 0 0                      $ Kelvin line from the DAC's ground
xdut vdd 0 agnd vddl en rng ibias vin out out ncs ncs dut
cload out agnd 50p

* Start the enable latch enabled.
.nodeset v(xdut.xloop.pd)=0 v(xdut.xloop.xcore.pdb)={vdd} v(xdut.xloop.pd_lv)=0

.control
save v(out) v(vdd)

* The high stage can ring near 50 MHz, which trapezoidal steps of 2 ns hide or invent.
if rng > 0.5
  tran 0.25n 7u 0 0.25n
else
  tran 2n 7u 0 2n
end

meas tran settled avg v(out) from=1.5u to=2u
meas tran high max v(out) from=2u to=7u
meas tran low min v(out) from=2u to=7u
let rise = high - settled
let fall = settled - low
let peak_mv = 500 * (rise + fall + abs(rise - fall))
echo "peak_mv = $&peak_mv"
echo "settled_v = $&settled"

* Curves for the datasheet from 1.5 us on. The time scale is cut with them, so
* that wr_singlescale writes a single time column.
let first = floor(length(time) * mean(time lt 1.5u) + 0.5)
let last = length(time) - 1
let out = v(out)[first, last]
let vdd = v(vdd)[first, last]
let time = time[first, last]
set wr_singlescale
set wr_vecnames
wrdata step.txt out vdd
.endc
.end
