sitbias diamond supply: supply current of the diamond alone at out = 2.25 V, no load
.include ../cells/sitbias_bias.spice
.include ../benches/fixture.spice

* BIAS
vdd vdd 0 {vdd}
vpd pd 0 0
vpd_lv pd_lv 0 0
vpdb pdb 0 {vdd}
xsink ibias 0 bench_sink
xbias vdd 0 ibias pd_lv pd pdb bp bpc bn bnc sitbias_bias

* DIAMOND
* Own supply, so that only the diamond's current is counted. The input sees the CS stage's
* output resistance at tt: ro of xm_cs (1.49 MOhm) in parallel with its cascoded load (9.3 MOhm).
vdiamond vdd_diamond 0 {vdd}
vdrive drive 0 2.0
rdrive drive in 1.29meg
xdut vdd_diamond 0 in out bp bn pd pd_lv pg isrc isnk ng sitbias_diamond
cload out 0 50p

* SENSE METERS
* Below its onset the limit's reference devices hold the sense drains near the rails.
vsense_src vdd_diamond isrc 0
vsense_snk isnk 0 0

.control
save v(out) v(drive) i(vdiamond) i(vsense_src) i(vsense_snk)
dc vdrive 1.0 3.5 0.005
let idd_ma = -1000 * i(vdiamond)
let src_ua = 1e6 * i(vsense_src)
let snk_ua = 1e6 * i(vsense_snk)
meas dc supply_ma find idd_ma when v(out)=2.25
meas dc input_v find v(drive) when v(out)=2.25
meas dc sense_src_ua find src_ua when v(out)=2.25
meas dc sense_snk_ua find snk_ua when v(out)=2.25
let sense_ua = max(abs(sense_src_ua), abs(sense_snk_ua))
echo "sense_ua = $&sense_ua"
.endc
.end
