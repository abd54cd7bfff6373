sitbias pad: out forced to -0.7 V and to vdd + 0.7 V through 10 Ohm, enabled and in power-down
.include loop.spice
.include fixture.spice

.param rng = 0

* Every pin has its own source or meter, so that nothing else returns through it. The DAC,
* the load and the forcing return to ground, which is agnd's level.
vdd vdd 0 {vdd}
vss vss 0 0
vagnd agnd 0 0
vddl vddl 0 {vddl}
ven en_drive 0 {vddl}
ren en_drive en 1k
erng rng_drive 0 vddl 0 {rng}     $ range select, from the vddl domain
rrng rng_drive rng 1k
vdac dac 0 0.28125
rdac dac vin 2k
xsink sink 0 bench_sink
vmeter_ibias sink ibias 0
vmeter_out pad out 0
xdut vdd vss agnd vddl en rng ibias vin out out ncs ncs dut
cload pad 0 50p

* FORCING
* select 0 puts 10 Ohm to -0.7 V on the pad and select 1 to vdd + 0.7 V. The sweep's 50
* steps between them, about 0.12 V of forcing each, set the resolution of the limit range
* below. In the kit's HSPICE compatibility mode ngspice solves each DC point from its start, so
* every step costs an operating point.
vselect select 0 0
btarget target 0 v = -0.7 + v(select) * (v(vdd) + 1.4)
rforce target pad 10

* Start the enable latch enabled.
.nodeset v(xdut.xloop.pd)=0 v(xdut.xloop.xcore.pdb)={vdd} v(xdut.xloop.pd_lv)=0

* These are DC points, not windows of a transient. In power-down with out above vdd the pulls
* at pg turn off, and pg falls by junction leakage alone until they conduct again a threshold
* below pd, with p2 on. A transient of some microseconds would still show p2 off.
.control
set low_voltage = 0
set enabled = 1
foreach state en pd
  dc vselect 0 1 0.02

  * PIN CURRENTS
  * Positive into the chip's pin. A source counts positive from its first node through
  * itself to the second, so the supplies' currents change sign.
  let out_v = v(out)
  let out_ma = 1000 * i(vmeter_out)
  let vdd_ma = -1000 * i(vdd)
  let vss_ma = -1000 * i(vss)
  let agnd_ma = -1000 * i(vagnd)
  let vddl_ua = -1e6 * i(vddl)
  let en_ua = -1e6 * i(ven)
  let ibias_ua = 1e6 * i(vmeter_ibias)
  let vin_ua = -1e6 * i(vdac)

  let point = 0
  foreach side low high
    foreach figure out_v out_ma vdd_ma vss_ma agnd_ma vddl_ua en_ua ibias_ua vin_ua
      let value = {$figure}[point]
      echo "pad_{$side}_{$state}_{$figure} = $&value"
    end
    let point = length(out_v) - 1
  end

  * LIMIT RANGE
  * The forcing levels at which out still gives or takes at most the short rows' 5 mA, as out's
  * distance below vss and above vdd
  if $enabled = 1
    let held = abs(out_ma) le 5
    let held_below_v = -vecmin(out_v + 100 * (1 - held))
    let held_above_v = vecmax(out_v - 100 * (1 - held)) - v(vdd)[0]
    echo "pad_limit_below_vss_v = $&held_below_v"
    echo "pad_limit_above_vdd_v = $&held_above_v"
  end

  * LOW-VOLTAGE PINS
  * The largest so far is carried in a variable, because vectors live in the plot of one sweep.
  let low_voltage_ua = max(vecmax(abs(en_ua)), max(vecmax(abs(vin_ua)), vecmax(abs(vddl_ua))))
  let low_voltage_ua = max(low_voltage_ua, $low_voltage)
  set low_voltage = "$&low_voltage_ua"

  alter ven dc = 0
  set enabled = 0
end
echo "pad_low_voltage_ua = $low_voltage"
.endc
.end
