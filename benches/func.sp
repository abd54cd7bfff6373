sitbias func: power-up, idle current at 2.25 V, then a ramp into the probe
.include loop.spice
.include fixture.spice

.param rng = 0
.param factor = 1                   $ probe model's scale, 10 in the 10 mA range
.csparam rng = {rng}

* SEQUENCE
* vddl at 1 us, vdd ramps 0 to 10 us, en at 20 us, idle window 60 to 80 us,
* output to 1.5 V with the probe on at 80 us, ramp 100 to 200 us.
vdd vdd 0 pwl(0 0 10u {vdd})
vddl vddl 0 pwl(0 0 1u {vddl})
ven en_drive 0 pwl(0 0 20u 0 20.001u {vddl})
ren en_drive en 1k
erng rng_drive 0 vddl 0 {rng}     $ range select, from the vddl domain
rrng rng_drive rng 1k
vdac dac agnd pwl(0 0 1u 0.28125 80u 0.28125 81u 0.1875 100u 0.1875 200u 0.375 210u 0.375)
rdac dac vin 2k
xsink ibias 0 bench_sink
vagnd agnd 0 0                      $ Kelvin line from the DAC's ground
xdut vdd 0 agnd vddl en rng ibias vin out out ncs ncs dut
cload out agnd 50p

* The probe model is held at zero until 80 us so that the idle current is
* not mixed with the probe's.
vfactor factor 0 pwl(0 0 80u 0 81u {factor})
xprobe out agnd factor bench_probe

.control
* The high stage can ring near 50 MHz, which trapezoidal steps hide or invent.
if rng > 0.5
  option method=gear
end

save v(out) v(dac) i(vdd) i(v.xprobe.vmeter)
tran 20n 210u 0 50n
let supply_ma = -1000 * i(vdd)
meas tran iq_ma avg supply_ma from=60u to=80u
let probe_ma = 1000 * i(v.xprobe.vmeter)
meas tran idle_probe_ma avg probe_ma from=60u to=80u
let error_mv = 1000 * abs(v(out) - 8 * v(dac))
meas tran err_mv max error_mv from=100u to=200u
meas tran out_idle_v avg v(out) from=60u to=80u
.endc
.end
