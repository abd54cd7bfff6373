sitbias ground: probe current through 1 Ohm of power ground, and rejection of vss, at 2.25 V
.include ../cells/sitbias.spice
.include fixture.spice

* GROUNDS
* agnd is the bench's reference. The power ground reaches the vss pin through 1 Ohm and an AC
* source, and every supply, the enable driver and the bias sink sit on it, so the whole power
* domain moves against agnd as the chip's ground bounce would.
vbounce bounce 0 dc 0 ac 1
rpin bounce vss 1

vdd vdd bounce {vdd}
vddl vddl bounce {vddl}
ven en_drive bounce {vddl}
ren en_drive en 1k
xsink ibias vss bench_sink

vdac dac 0 0.28125
rdac dac vin 2k
xdut vdd vss 0 vddl en ibias vin out sitbias
cload out 0 50p
iprobe out 0 0                      $ probe current, drawn from out into agnd

* Start the enable latch in its enabled state.
.nodeset v(xdut.xcore.pd)=0 v(xdut.xcore.pdb)={vdd} v(xdut.xcore.pd_lv)=0

.control
save v(out) v(vss)

* PROBE CURRENT
* Only the probe's return and the supply current cross rpin, so any shift beyond the loop's
* own output resistance is ground drop that reached the feedback.
* Taken from the vectors, because meas keeps only seven digits of a 2.25 V output.
dc iprobe -1m 1m 0.1m
let shift_uv = 1e6 * (vecmax(v(out)) - vecmin(v(out)))
let vss_move_uv = 1e6 * (vecmax(v(vss)) - vecmin(v(vss)))
echo "ground_shift_uv = $&shift_uv"
echo "vss_move_uv = $&vss_move_uv"

* GROUND REJECTION
ac dec 20 1k 10meg
let rejection = -db(v(out))
meas ac gnd_rejection_10k_db find rejection at=10k
meas ac gnd_rejection_1meg_db find rejection at=1meg
meas ac gnd_rejection_worst_db min rejection
.endc
.end
