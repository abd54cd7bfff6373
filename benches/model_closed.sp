sitbias model: closed loop at 2.25 V into 50 pF, and a DC ramp into the probe
.include @HEADER@
.include @NETLIST@
.include @LOOP@
.include @ROOT@/benches/fixture.spice

.param rng = 0

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
ven en_drive 0 {vddl}
ren en_drive en 1k
erng rng_drive 0 vddl 0 {rng}     $ range select, from the vddl domain
rrng rng_drive rng 1k
vdac dac agnd dc 0.28125 ac 1
rdac dac vin 2k
xsink ibias 0 bench_sink
vagnd agnd 0 0                      $ Kelvin line from the DAC's ground
xdut vdd 0 agnd vddl en rng ibias vin out out ncs ncs dut
cload out agnd 50p
vprobe_on factor 0 0
xprobe out agnd factor bench_probe

.nodeset v(xdut.xloop.pd)=0 v(xdut.xloop.xcore.pdb)={vdd} v(xdut.xloop.pd_lv)=0

.control
op
echo "closed_out_v = $&v(out)"

* OUTPUT NOISE
* One summary point saves every device's contribution, which the model integrates
* itself because the kit gives the fully-on level shifter switches negative noise.
* It runs before any save, because a save list leaves the noise analysis no data.
set sqrnoise
noise v(out) vdac dec 10 10 100meg 1
setplot noise1
write noise.raw

* TRANSISTOR RESPONSE
save v(out)
ac dec 20 1 1g
write closed.raw v(out)

* RAMP INTO THE PROBE
alter vprobe_on dc = 1
dc vdac 0.18625 0.37625 0.0025
write ramp.raw v(out)
.endc
.end
