sitbias psr: output-referred supply rejection at 2.25 V
.include loop.spice
.include fixture.spice

.param rng = 0

vdd vdd 0 dc {vdd} ac 1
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
save v(out)
ac dec 20 1k 10meg
let rejection = -db(v(out))
meas ac psrr_10k_db find rejection at=10k
meas ac psrr_1meg_db find rejection at=1meg
meas ac psrr_worst_db min rejection

* Curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata psr.txt rejection
.endc
.end
