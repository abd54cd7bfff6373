sitbias inl: DC ramp into the probe model, -1 to +1 mA
.include loop.spice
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
xdut vdd 0 agnd vddl en rng ibias vin out out ncs ncs dut
cload out agnd 50p

* Start the enable latch enabled.
.nodeset v(xdut.xloop.pd)=0 v(xdut.xloop.xcore.pdb)={vdd} v(xdut.xloop.pd_lv)=0
vprobe_on factor 0 {factor}
xprobe out agnd factor bench_probe

.control
save v(out) v(vdd) v(xdut.xloop.xcore.pg) v(xdut.xloop.xcore.ng)
dc vdac 0.18625 0.37625 0.00125
write inl.raw v(out)

* headroom of the diamond at both ends of the ramp, from labelled nets, because
* extraction renumbers the devices
let sink_vds = v(xdut.xloop.xcore.pg)
let p2_vsg = v(out) - v(xdut.xloop.xcore.pg)
let source_vsd = v(vdd) - v(xdut.xloop.xcore.ng)
meas dc sink_vds_v find sink_vds at=0.1875
meas dc p2_vsg_v find p2_vsg at=0.1875
meas dc source_vsd_v find source_vsd at=0.375
.endc
.end
