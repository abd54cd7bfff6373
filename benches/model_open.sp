sitbias model: loop broken at the divider's top, 2.25 V into 50 pF
.include @HEADER@
.include @NETLIST@
.include @LOOP@
.include @ROOT@/benches/fixture.spice

.param rng = 0

vdd vdd 0 dc {vdd} ac 0
vddl vddl 0 {vddl}
ven en_drive 0 {vddl}
ren en_drive en 1k
erng rng_drive 0 vddl 0 {rng}     $ range select, from the vddl domain
rrng rng_drive rng 1k
vdac dac agnd 0.28125
rdac dac vin 2k
xsink ibias 0 bench_sink
vagnd agnd 0 0                      $ Kelvin line from the DAC's ground
xdut vdd 0 agnd vddl en rng ibias vin out sense ncs ncs dut
cload out agnd 50p

* The loop is closed at DC through lbreak and open above about 1 mHz, so sense
* carries only the injection and A(s) Hs(s) and Zo(s) share one operating point.
lbreak out sense 1g
cbreak sense drive 1
vdrive drive 0 dc 0 ac 0
itest agnd out dc 0 ac 0

.nodeset v(xdut.xloop.pd)=0 v(xdut.xloop.xcore.pdb)={vdd} v(xdut.xloop.pd_lv)=0

.control
save v(out) v(sense) v(vdd) v(xdut.xloop.xcore.fb)
op
print v(out) v(xdut.xloop.xcore.fb)
echo "out_op_v = $&v(out)"
echo "fb_op_v = $&v(xdut.xloop.xcore.fb)"

* LOOP GAIN
alter vdrive acmag = 1
ac dec 20 1 1g
write loop.raw v(out) v(sense)

* SUPPLY PATH
alter vdrive acmag = 0
alter vdd acmag = 1
ac dec 20 1 1g
write supply.raw v(out) v(vdd)

* OUTPUT IMPEDANCE
alter vdd acmag = 0
alter itest acmag = 1
ac dec 20 1 1g
write impedance.raw v(out)
.endc
.end
