sitbias local: the high stage's own loop, broken at its input and gates, and its ringing after supply edges
.include loop.spice
.include fixture.spice

.param vset = 2.25
.param rng = 0
.param vlow = {min(max(vdd - 0.1, 4.5), 5.3)}
.param vhigh = {vlow + 0.2}

* The AC runs take their operating point at vdd, the transient two edges of the step
* testbench's square wave, 2 us apart so that a ringing can be followed for longer than 1 us.
vdd vdd 0 dc {vdd} pulse({vlow} {vhigh} 1u 10n 10n 2u 8u)
vddl vddl 0 {vddl}
ven en_drive 0 {vddl}
ren en_drive en 1k
erng rng_drive 0 vddl 0 {rng}     $ range select, from the vddl domain
rrng rng_drive rng 1k
vdac dac agnd {vset / 8}
rdac dac vin 2k
xsink ibias 0 bench_sink
vagnd agnd 0 0                      $ Kelvin line from the DAC's ground
xdut vdd 0 agnd vddl en rng ibias vin out out ncs ncs_hi dut
cload out agnd 50p

* Start the enable latch enabled.
.nodeset v(xdut.xloop.pd)=0 v(xdut.xloop.xcore.pdb)={vdd} v(xdut.xloop.pd_lv)=0

* INPUT BREAK
* Tian's probe between ncs and the high stage's input, as stb.sp places it at the divider's top.
* It opens every path through the switch, but not the ringing of the followers and the pair
* among themselves, which closes through their shared input, the gates and out.
vinj ncs_hi ncs dc 0 ac 0
iinj agnd ncs dc 0 ac 0

* GATE INJECTION
* The gates cannot be cut without a source inside the stage, so each is judged by its
* driving-point impedance. An AC current is injected into the gate, and the steepest fall of
* the impedance's phase gives the Q of its worst pole pair (a fall of 2 Q per neper of
* frequency), read as the phase margin of the second-order loop with that Q. Every loop
* through the node shapes that impedance, so the reading needs no cut. The same reading at
* ncs is printed beside the input break's margin.
ingh 0 xdut.xloop.ngh dc 0 ac 0
ipgh 0 xdut.xloop.pgh dc 0 ac 0

.options method=gear

.control
save v(ncs) v(ncs_hi) i(vinj) v(xdut.xloop.ngh) v(xdut.xloop.pgh) v(out)

* INPUT BREAK
alter vinj acmag = 1
ac dec 100 1 2g
let tv = -v(ncs) / v(ncs_hi)
alter vinj acmag = 0

alter iinj acmag = 1
ac dec 100 1 2g
let ti = (1 + i(vinj)) / (-i(vinj))
let z_ncs = v(ncs)
alter iinj acmag = 0

* GATES
alter ingh acmag = 1
ac dec 100 1 2g
let z_ngh = v(xdut.xloop.ngh)
alter ingh acmag = 0

alter ipgh acmag = 1
ac dec 100 1 2g
let z_pgh = v(xdut.xloop.pgh)
alter ipgh acmag = 0

* MARGINS
let loop = (ac1.tv * ac2.ti - 1) / (ac1.tv + ac2.ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)

* Margin at every unity-gain crossing, as the phase's distance from -180 deg. A break with
* no crossing has no loop there and reads 180.
let local_pm_input_deg = 180
let crossings = 0
let k = 1
while k < length(loop_db)
  if loop_db[k - 1] * loop_db[k] <= 0
    let share = loop_db[k - 1] / (loop_db[k - 1] - loop_db[k])
    let phase = loop_deg[k - 1] + share * (loop_deg[k] - loop_deg[k - 1])
    let wrapped = phase - 360 * floor((phase + 180) / 360)
    let margin = 180 - abs(wrapped)
    if margin < local_pm_input_deg
      let local_pm_input_deg = margin
    end
    let crossings = crossings + 1
  end
  let k = k + 1
end
let last_crossing_mhz = 0
if crossings > 0
  meas ac last_crossing_hz when loop_db=0 cross=LAST
  let last_crossing_mhz = last_crossing_hz / 1e6
end

* Q of the worst pole pair from the steepest fall of each impedance's phase, then the
* second-order margin. A peak of the impedance with a rising phase is a pole pair in the
* right half-plane, so an oscillating stage reads the same margin with a negative sign.
let z_ncs = ac2.z_ncs
let z_ngh = ac3.z_ngh
foreach node ncs ngh pgh
  let phase = cph(z_$node)
  let slope = real(frequency * deriv(phase))
  let height = mag(z_$node)
  let rise = 0
  let k = 1
  while k < length(height) - 1
    if height[k] > height[k - 1]
      if height[k] >= height[k + 1]
        if slope[k] > rise
          let rise = slope[k]
        end
      end
    end
    let k = k + 1
  end
  let polarity = 1
  let q = -vecmin(slope) / 2
  if rise > 0.5
    let polarity = -1
    let q = rise / 2
  end
  let zeta = 1 / (2 * q)
  let pm_$node = polarity * 180 / pi * atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta^4) - 2 * zeta^2))
  let q_$node = q
end
let local_pm_ngh_deg = pm_ngh
let local_pm_pgh_deg = pm_pgh
let local_pm_input_z_deg = pm_ncs
let local_pm_deg = local_pm_input_deg
if local_pm_ngh_deg < local_pm_deg
  let local_pm_deg = local_pm_ngh_deg
end
if local_pm_pgh_deg < local_pm_deg
  let local_pm_deg = local_pm_pgh_deg
end

echo "local_pm_deg = $&local_pm_deg"
echo "local_pm_input_deg = $&local_pm_input_deg"
echo "local_pm_ngh_deg = $&local_pm_ngh_deg"
echo "local_pm_pgh_deg = $&local_pm_pgh_deg"
echo "local_pm_input_z_deg = $&local_pm_input_z_deg"
echo "input_crossings = $&crossings"
echo "input_last_crossing_mhz = $&last_crossing_mhz"
echo "q_ncs = $&q_ncs"
echo "q_ngh = $&q_ngh"
echo "q_pgh = $&q_pgh"
set wr_vecnames
wrdata loop.txt loop z_ncs z_ngh z_pgh

* RINGING
* Each node less its 50 ns moving average leaves the ringing. Its duration is taken from the
* end of each edge to the last excursion beyond 0.5 mV, and its size from 100 ns after.
tran 0.1n 5u 0 0.25n
linearize v(out) v(xdut.xloop.ngh) v(xdut.xloop.pgh)
let w_out = v(out)
let w_ngh = v(xdut.xloop.ngh)
let w_pgh = v(xdut.xloop.pgh)
let n = length(time)
let width = 500
let half = 250
let upper = n - 1 - half
let lastpoint = n - 1
let lower = n - 1 - width
let t = time[half, upper]
let after_rise = (t gt 1.01u) * (t lt 2.98u)
let after_fall = t gt 3.02u
let late = (t gt 1.11u) * (t lt 2.98u) + (t gt 3.12u)
foreach node out ngh pgh
  let wave = w_$node
  let total = avg(wave) * (vector(n) + 1)
  let residual = wave[half, upper] - (total[width, lastpoint] - total[0, lower]) / width
  let beyond = abs(residual) gt 0.5m
  let end_rise = vecmax(beyond * after_rise * (t - 1.01u))
  let end_fall = vecmax(beyond * after_fall * (t - 3.02u))
  let ring_$node = end_rise
  if end_fall > end_rise
    let ring_$node = end_fall
  end
  let size_$node = vecmax(late * abs(residual))
end
let ring_out_us = ring_out / 1u
let ring_ngh_us = ring_ngh / 1u
let ring_pgh_us = ring_pgh / 1u
let ring_out_mv = size_out / 1m
let ring_ngh_mv = size_ngh / 1m
let ring_pgh_mv = size_pgh / 1m
let ring_us = ring_out_us
if ring_ngh_us > ring_us
  let ring_us = ring_ngh_us
end
if ring_pgh_us > ring_us
  let ring_us = ring_pgh_us
end
echo "ring_us = $&ring_us"
echo "ring_out_us = $&ring_out_us"
echo "ring_ngh_us = $&ring_ngh_us"
echo "ring_pgh_us = $&ring_pgh_us"
echo "ring_out_mv = $&ring_out_mv"
echo "ring_ngh_mv = $&ring_ngh_mv"
echo "ring_pgh_mv = $&ring_pgh_mv"
.endc
.end
