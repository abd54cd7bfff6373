sitbias limit: output held with the test current drawn and pushed at 1.5, 2.25 and 3.0 V
.include loop.spice
.include fixture.spice

.param rng = 0
.param itest = 1.5m                  $ 15m in the 10 mA range
.param reach = 5m                    $ end of the onset sweep, each way
.csparam itest = {itest}
.csparam reach = {reach}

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
iload out agnd 0

* Start the enable latch enabled.
.nodeset v(xdut.xloop.pd)=0 v(xdut.xloop.xcore.pdb)={vdd} v(xdut.xloop.pd_lv)=0

* The load steps -itest, 0 and +itest inside each output level, so points 3k to
* 3k + 2 share a level and the middle one is unloaded.
.control
save v(out)
let low = -itest
dc iload $&low $&itest $&itest vdac 0.1875 0.375 0.09375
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

* ONSET CURRENT
* Load stepped in 100 steps from -reach to +reach at 2.25 V, 100 uA each in the 1 mA range, so
* point 50 is unloaded. The onset is the smallest load, each way, that moves out by more than 1 mV,
* taken without meas so that a limit that never acts reads the end of the sweep. In the 10 mA
* range reach must stay below the short-circuit current, or the source drives out beyond a rail
* and the sweep fails to converge.
let start = -reach
let pitch = reach / 50
dc iload $&start $&reach $&pitch
let reach_ma = 1000 * reach
let load_ma = reach_ma * (vector(length(v(out))) / 50 - 1)
let shift = v(out) - v(out)[50]
let drawn_out = (shift lt -1m) * (load_ma gt 0)
let pushed_out = (shift gt 1m) * (load_ma lt 0)
let onset_drawn_ma = vecmin(load_ma + 2 * reach_ma * (1 - drawn_out))
let onset_pushed_ma = vecmin(-load_ma + 2 * reach_ma * (1 - pushed_out))
let onset_drawn_ma = min(onset_drawn_ma, reach_ma)
let onset_pushed_ma = min(onset_pushed_ma, reach_ma)
echo "onset_drawn_ma = $&onset_drawn_ma"
echo "onset_pushed_ma = $&onset_pushed_ma"
.endc
.end
