sitbias limit: output held with 1.5 mA drawn and pushed at 1.5, 2.25 and 3.0 V
.include ../cells/sitbias.spice
.include fixture.spice

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
ven en_drive 0 {vddl}
ren en_drive en 1k
vdac dac agnd 0.28125
rdac dac vin 2k
xsink ibias 0 bench_sink
vagnd agnd 0 0                      $ Kelvin line from the DAC's ground
xdut vdd 0 agnd vddl en ibias vin out sitbias
cload out agnd 50p
iload out agnd 0

* Start the enable latch in its enabled state.
.nodeset v(xdut.xcore.pd)=0 v(xdut.xcore.pdb)={vdd} v(xdut.xcore.pd_lv)=0

* The load steps -1.5, 0 and +1.5 mA inside each output level, so points 3k to
* 3k + 2 share a level and the middle one is unloaded.
.control
save v(out)
dc iload -1.5m 1.5m 1.5m vdac 0.1875 0.375 0.09375
let worst = 0
let k = 0
while k < 3
  let base = 3 * k
  let pushed = abs(v(out)[base] - v(out)[base + 1])
  let drawn = abs(v(out)[base + 2] - v(out)[base + 1])
  let worst = max(worst, max(pushed, drawn))
  let k = k + 1
end
let limit_onset_mv = 1000 * worst
echo "limit_onset_mv = $&limit_onset_mv"
.endc
.end
