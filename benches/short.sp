sitbias short: out shorted through 10 Ohm to vss, then to vdd, for 100 us each, at 2.25 V
.include loop.spice
.include fixture.spice

.param rng = 0
.param ilimit = 5m                  $ the range's short-circuit bound, 40m in the 10 mA range
.csparam rng = {rng}
.csparam ilimit = {ilimit}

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

* SHORTS
* 10 Ohm to vss from 20 to 120 us and to vdd from 170 to 270 us, each closed and
* opened in 10 ns
vclose_vss close_vss 0 pwl(0 0 20u 0 20.01u 1 120u 1 120.01u 0)
vclose_vdd close_vdd 0 pwl(0 0 170u 0 170.01u 1 270u 1 270.01u 0)
bshort_vss out 0 i = v(close_vss) * v(out) / 10
bshort_vdd vdd out i = v(close_vdd) * (v(vdd) - v(out)) / 10

* Start the enable latch enabled.
.nodeset v(xdut.xloop.pd)=0 v(xdut.xloop.xcore.pdb)={vdd} v(xdut.xloop.pd_lv)=0

.control
option method=gear
save v(out) v(close_vss) v(close_vdd) v(vdd)

* The p-well ties of the high stage are read by device name, which only its schematic keeps.
if rng > 0.5
  save @m.xdut.xloop.xhigh.xtie_n2.msky130_fd_pr__nfet_g5v0d10v5[id]
  save @m.xdut.xloop.xhigh.xtie_n1.msky130_fd_pr__nfet_g5v0d10v5[id]
end

tran 1n 320u 0 20n
let source_ma = 100 * v(close_vss) * v(out)
let sink_ma = 100 * v(close_vdd) * (v(vdd) - v(out))
meas tran level_v avg v(out) from=15u to=20u
meas tran short_source_ma avg source_ma from=21u to=120u
meas tran short_source_peak_ma max source_ma from=20u to=120u
meas tran short_sink_ma avg sink_ma from=171u to=270u
meas tran short_sink_peak_ma max sink_ma from=170u to=270u
meas tran source_max_ma max source_ma from=21u to=120u
meas tran source_min_ma min source_ma from=21u to=120u
meas tran sink_max_ma max sink_ma from=171u to=270u
meas tran sink_min_ma min sink_ma from=171u to=270u
let short_swing_ma = max(source_max_ma - source_min_ma, sink_max_ma - sink_min_ma)
echo "short_swing_ma = $&short_swing_ma"

* RINGING
* The current's travel from 1 us after closing to the release, less its net change, so that
* the limit settling in one step reads zero and every reversal counts twice its size.
let last = length(time) - 1
let later = time[1, last]
let step_source = abs(source_ma[1, last] - source_ma[0, last - 1])
let step_sink = abs(sink_ma[1, last] - sink_ma[0, last - 1])
let in_source = (later gt 21u) * (later le 120u)
let in_sink = (later gt 171u) * (later le 270u)
let travel_source = mean(step_source * in_source) * length(later)
let travel_sink = mean(step_sink * in_sink) * length(later)
meas tran source_21u find source_ma at=21u
meas tran source_120u find source_ma at=120u
meas tran sink_171u find sink_ma at=171u
meas tran sink_270u find sink_ma at=270u
let reversal_source = (travel_source - abs(source_120u - source_21u)) / 2
let reversal_sink = (travel_sink - abs(sink_270u - sink_171u)) / 2
let short_ringing_ma = max(reversal_source, reversal_sink)
echo "short_ringing_ma = $&short_ringing_ma"

* time above ilimit after each short closes, while the gates are moved
let source_over = source_ma gt 1000 * ilimit
let sink_over = sink_ma gt 1000 * ilimit
meas tran source_over_s integ source_over from=20u to=120u
meas tran sink_over_s integ sink_over from=170u to=270u
let source_over_ns = 1e9 * source_over_s
let sink_over_ns = 1e9 * sink_over_s
echo "source_over_ns = $&source_over_ns"
echo "sink_over_ns = $&sink_over_ns"

* RELEASE
meas tran after_vss_max max v(out) from=120u to=170u
meas tran after_vss_min min v(out) from=121u to=170u
meas tran after_vdd_max max v(out) from=271u to=320u
meas tran after_vdd_min min v(out) from=270u to=320u
let overshoot_vss_mv = 1000 * (after_vss_max - level_v)
let overshoot_vdd_mv = 1000 * (level_v - after_vdd_min)
let overshoot_mv = max(0, max(overshoot_vss_mv, overshoot_vdd_mv))
echo "overshoot_vss_mv = $&overshoot_vss_mv"
echo "overshoot_vdd_mv = $&overshoot_vdd_mv"
echo "overshoot_mv = $&overshoot_mv"
let settle_err = abs(v(out) - level_v)
meas tran late_vss_mv max settle_err from=130u to=170u
meas tran late_vdd_mv max settle_err from=280u to=320u
let recovery_mv = 1000 * max(late_vss_mv, late_vdd_mv)
echo "recovery_error_mv = $&recovery_mv"

* P-WELL TIES
* Drain current of each tie from out (or pg) into its well, largest each way over the run
if rng > 0.5
  let tie_n2 = 1000 * @m.xdut.xloop.xhigh.xtie_n2.msky130_fd_pr__nfet_g5v0d10v5[id]
  let tie_n1 = 1000 * @m.xdut.xloop.xhigh.xtie_n1.msky130_fd_pr__nfet_g5v0d10v5[id]
  let tie_n2_max_ma = vecmax(tie_n2)
  let tie_n2_min_ma = vecmin(tie_n2)
  let tie_n1_max_ma = vecmax(tie_n1)
  let tie_n1_min_ma = vecmin(tie_n1)
  echo "tie_n2_max_ma = $&tie_n2_max_ma"
  echo "tie_n2_min_ma = $&tie_n2_min_ma"
  echo "tie_n1_max_ma = $&tie_n1_max_ma"
  echo "tie_n1_min_ma = $&tie_n1_min_ma"
end
.endc
.end
