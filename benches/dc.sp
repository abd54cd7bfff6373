sitbias dc: closed-loop transfer with no load current
.include loop.spice
.include fixture.spice

.param rng = 0

vdd vdd 0 {vdd}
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
save v(out) v(ibias)
dc vdac 0.1875 0.375 0.009375
meas dc out_low find v(out) at=0.1875
meas dc out_high find v(out) at=0.375
meas dc out_mid find v(out) at=0.28125
meas dc ibias_v find v(ibias) at=0.28125
let gain = (out_high - out_low) / 0.1875
let offset_mv = (out_mid / 8 - 0.28125) * 1000
echo "gain = $&gain"
echo "offset_mv = $&offset_mv"
echo "out_low_v = $&out_low"
echo "out_high_v = $&out_high"
.endc
.end
