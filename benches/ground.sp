sitbias ground: probe current through 1 Ohm of power ground, rejection of vss, and the agnd line
.include loop.spice
.include fixture.spice

.param rng = 0

* GROUNDS
* The bench's node 0 is the DAC's ground. The power ground reaches the vss pin through 1 Ohm and
* an AC source, and every supply, the enable driver and the bias sink sit on it, so the whole
* power domain moves against agnd as the chip's ground bounce would. The agnd line is a meter
* and a resistor that starts at 1 mOhm and is raised to 1 Ohm for the line's own figures.
vbounce bounce 0 dc 0 ac 1
rpin bounce vss 1
vagnd agnd line 0
rline line 0 1m

vdd vdd bounce {vdd}
vddl vddl bounce {vddl}
ven en_drive bounce {vddl}
ren en_drive en 1k
erng rng_drive bounce vddl bounce {rng}     $ range select, from the vddl domain
rrng rng_drive rng 1k
xsink ibias vss bench_sink

vdac dac 0 0.28125
rdac dac vin 2k
xdut vdd vss agnd vddl en rng ibias vin out out ncs ncs dut
cload out 0 50p
iprobe out 0 0                      $ probe current, drawn from out into the DAC's ground

* Start the enable latch enabled.
.nodeset v(xdut.xloop.pd)=0 v(xdut.xloop.xcore.pdb)={vdd} v(xdut.xloop.pd_lv)=0

.control
save v(out) v(vss) i(vagnd)

* AGND CURRENT
op
let agnd_ua = 1e6 * i(vagnd)
echo "agnd_current_ua = $&agnd_ua"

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

* AGND LINE
* Output offset and gain error for each Ohm of line between the agnd pin and the DAC's ground,
* from the ends of the input range with the line at 1 mOhm and at 1.001 Ohm, in one sweep.
dc vdac 0.1875 0.375 0.1875 rline 1m 1.001 1
let out_line = v(out)
let gain_short = (out_line[1] - out_line[0]) / 0.1875
let gain_line = (out_line[3] - out_line[2]) / 0.1875
let agnd_offset_mv_per_ohm = 1e3 * (out_line[2] + out_line[3] - out_line[0] - out_line[1]) / 2
let agnd_gain_err_pct_per_ohm = 100 * (gain_line / gain_short - 1)
echo "agnd_offset_mv_per_ohm = $&agnd_offset_mv_per_ohm"
echo "agnd_gain_err_pct_per_ohm = $&agnd_gain_err_pct_per_ohm"
.endc
.end
