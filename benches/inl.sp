sitbias inl: DC ramp into the probe model, -1 to +1 mA
.include ../cells/sitbias.spice
.include fixture.spice

.param rng = 0
.param factor = 1                   $ probe model's scale, 10 in the 10 mA range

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
xdut vdd 0 agnd vddl en rng ibias vin out sitbias
cload out agnd 50p

* Start the enable latch enabled and the range latch at the chosen range.
.nodeset v(xdut.xcore.pd)=0 v(xdut.xcore.pdb)={vdd} v(xdut.xcore.pd_lv)=0
+ v(xdut.xcore.pdr)={vdd * (1 - rng)} v(xdut.xcore.pdrb)={vdd * rng} v(xdut.xcore.pdr_lv)={vddl * (1 - rng)}
vprobe_on factor 0 {factor}
xprobe out agnd factor bench_probe

.control
save v(out) v(vdd) v(xdut.xcore.pg) v(xdut.xcore.ng)
dc vdac 0.18625 0.37625 0.00125
write inl.raw v(out)

* headroom of the diamond at both ends of the ramp, from labelled nets, because
* extraction renumbers the devices
let sink_vds = v(xdut.xcore.pg)
let p2_vsg = v(out) - v(xdut.xcore.pg)
let source_vsd = v(vdd) - v(xdut.xcore.ng)
meas dc sink_vds_v find sink_vds at=0.1875
meas dc p2_vsg_v find p2_vsg at=0.1875
meas dc source_vsd_v find source_vsd at=0.375
.endc
.end
