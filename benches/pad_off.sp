sitbias pad_off: chip unpowered with its supplies held at 0 V, probe model on out
.include loop.spice
.include fixture.spice

.param rng = 0

vdd vdd 0 0
vss vss 0 0
vagnd agnd 0 0
vddl vddl 0 0
ven en_drive 0 0
ren en_drive en 1k
erng rng_drive 0 vddl 0 {rng}     $ range select, from the vddl domain
rrng rng_drive rng 1k
vdac dac 0 0
rdac dac vin 2k
vmeter_out pad out 0
xdut vdd vss agnd vddl en rng ibias vin out out ncs ncs dut
cload pad 0 50p

* The chip's ibias sink loses its supply with vdd, so the bench sink stays on the pin with its
* supply and reference at zero. That leaves its output device's drain junction to vss on ibias.
xsink sink 0 bench_sink supply=0 reference=0
vmeter_ibias sink ibias 0

vfactor factor 0 1
xprobe pad 0 factor bench_probe

* A DC point, because a transient of the unpowered chip stops at ss_hot with a timestep too
* small once out has settled.
.control
op

* PIN CURRENTS
* Positive into the chip's pin, as in the pad testbench. The back-drive from out into the vdd
* source therefore reads negative.
let out_v = v(out)
let out_ma = 1000 * i(vmeter_out)
let vdd_ma = -1000 * i(vdd)
let vss_ma = -1000 * i(vss)
let agnd_ma = -1000 * i(vagnd)
let vddl_ua = -1e6 * i(vddl)
let en_ua = -1e6 * i(ven)
let ibias_ua = 1e6 * i(vmeter_ibias)
let vin_ua = -1e6 * i(vdac)
foreach figure out_v out_ma vdd_ma vss_ma agnd_ma vddl_ua en_ua ibias_ua vin_ua
  let value = {$figure}
  echo "pad_off_{$figure} = $&value"
end

* LOW-VOLTAGE PINS
let low_voltage_ua = max(abs(en_ua), max(abs(vin_ua), abs(vddl_ua)))
echo "pad_off_low_voltage_ua = $&low_voltage_ua"
.endc
.end
