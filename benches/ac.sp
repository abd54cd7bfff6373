sitbias ac: closed-loop response at 2.25 V into 50 pF
.include loop.spice
.include fixture.spice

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

* Start the enable latch enabled.
.nodeset v(xdut.xloop.pd)=0 v(xdut.xloop.xcore.pdb)={vdd} v(xdut.xloop.pd_lv)=0

.control
save v(out)
ac dec 40 100 100meg
let response = db(v(out))
meas ac gain_low_db find response at=1k
let corner_db = gain_low_db - 3
meas ac peak_db max response
meas ac bw_hz when response=corner_db fall=last
let bw_khz = bw_hz / 1000
let peaking_db = peak_db - gain_low_db
echo "bw_khz = $&bw_khz"
echo "peaking_db = $&peaking_db"

* Curves for the datasheet
let gain_db = db(v(out))
let phase_deg = 180 / pi * cph(v(out))
set wr_singlescale
set wr_vecnames
wrdata ac.txt gain_db phase_deg
.endc
.end
