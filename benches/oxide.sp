sitbias oxide: gate-oxide voltages in power-down, supply at its top with the ripple's peak on it
.include loop.spice
.include fixture.spice

.param ripple = 0.2
.param rng = 0

vdd vdd 0 {vdd + ripple}
vddl vddl 0 {vddl}
ven en_drive 0 0
ren en_drive en 1k
erng rng_drive 0 vddl 0 {rng}     $ range select, from the vddl domain
rrng rng_drive rng 1k
xsink ibias 0 bench_sink
vagnd agnd 0 0                      $ Kelvin line from the DAC's ground
vdac dac agnd 0.28125
rdac dac vin 2k
xdut vdd 0 agnd vddl en rng ibias vin out out ncs ncs dut
cload out agnd 50p

.control
op
echo "supply_v = $&v(vdd)"
show m : vgs vds vbs > oxide.txt

* The OTA's pulls have their source at agnd and their gate at pd, so agnd at the bottom of its
* range adds its offset to their oxide voltage.
alter vagnd = -0.05
op
echo "agnd_low_v = $&v(agnd)"
show m : vgs vds vbs > oxide_agnd_low.txt
.endc
.end
