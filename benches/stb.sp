sitbias stb: loop gain by Tian's method at the divider's top
.include loop.spice
.include fixture.spice

.param vset = 2.25
.param rng = 0
.param load = 0

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
ven en_drive 0 {vddl}
ren en_drive en 1k
erng rng_drive 0 vddl 0 {rng}     $ range select, from the vddl domain
rrng rng_drive rng 1k
vdac dac agnd {vset / 8}
rdac dac vin 2k
xsink ibias 0 bench_sink
vagnd agnd 0 0                      $ Kelvin line from the DAC's ground
xdut vdd 0 agnd vddl en rng ibias vin out sense ncs ncs dut
cload out agnd 50p

* LOAD
* load 1 draws the 10 mA probe model's current at vset as an ideal DC source, so the
* probe's own conductance stays out of the loop.
.param idraw = {load * 10 * (vset < 3.0 ? 2m * exp((vset - 3.0) / 0.25) - 1m : 1m)}
iload out agnd {idraw}

* Start the enable latch enabled.
.nodeset v(xdut.xloop.pd)=0 v(xdut.xloop.xcore.pdb)={vdd} v(xdut.xloop.pd_lv)=0

* PROBE
* The loop is broken between the output node and the divider's top. vinj
* carries the voltage injection and iinj the current injection.
vinj sense out dc 0 ac 0
iinj agnd out dc 0 ac 0

.control
save v(out) v(sense) i(vinj)

alter vinj acmag = 1
alter iinj acmag = 0
ac dec 40 1 1g
let tv = -v(out) / v(sense)

alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 1 1g
let ti = (1 + i(vinj)) / (-i(vinj))

let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac crossover_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=$&crossover_hz
let pm_deg = 180 + phase_deg
let crossover_khz = crossover_hz / 1000
meas ac dc_loop_db find loop_db at=1

* gain margin where the phase first reaches -180, or the loss at the top of the sweep
let margin_db = -loop_db[length(loop_db) - 1]
let found = 0
let k = 1
while k < length(loop_deg)
  if found = 0
    if loop_deg[k] <= -180
      let margin_db = -loop_db[k]
      let found = 1
    end
  end
  let k = k + 1
end

echo "pm_deg = $&pm_deg"
echo "crossover_khz = $&crossover_khz"
echo "gain_margin_db = $&margin_db"
echo "loop_dc_db = $&dc_loop_db"
.endc
.end
