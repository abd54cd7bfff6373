sitbias wake_ncs: wake with ncs forced to vdd in power-down
.include loop.spice
.include fixture.spice

.param rng = 0

* SEQUENCE
* Supplies are up and en is low at the start, with ncs set to vdd as if leakage had
* pulled it there during a long power-down. en rises at 2 us.
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
ven en_drive 0 pwl(0 0 2u 0 2.001u {vddl})
ren en_drive en 1k
erng rng_drive 0 vddl 0 {rng}     $ range select, from the vddl domain
rrng rng_drive rng 1k
vdac dac agnd 0.28125
rdac dac vin 2k
xsink ibias 0 bench_sink
vagnd agnd 0 0                      $ Kelvin line from the DAC's ground
xdut vdd 0 agnd vddl en rng ibias vin out out ncs ncs dut
cload out agnd 50p

* The latch, n2's gate and the output start where power-down holds them, so that only
* ncs is out of place.
.ic v(ncs)={vdd} v(xdut.xloop.pd)={vdd} v(xdut.xloop.xcore.pdb)=0 v(xdut.xloop.pd_lv)={vddl}
.ic v(xdut.xloop.xcore.ng)=0 v(out)=0

.control
save v(out) v(ncs)
tran 10n 40u 0 20n
meas tran ncs_at_en_v find v(ncs) at=2u
meas tran out_before_en_v max v(out) from=0 to=2u
meas tran peak_after_v max v(out) from=2u to=40u
meas tran final_v avg v(out) from=35u to=40u
let outside = (abs(v(out) - final_v) gt 0.01 * final_v) * (time gt 2u)
let last_exit = vecmax(time * outside) - 2u
let wake_us = 1e6 * (last_exit + abs(last_exit)) / 2
echo "wake_us = $&wake_us"
.endc
.end
