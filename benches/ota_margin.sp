sitbias ota_margin: input pair's saturation margin at the lowest input
.include loop.spice
.include fixture.spice

.param rng = 0

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
ven en_drive 0 {vddl}
ren en_drive en 1k
erng rng_drive 0 vddl 0 {rng}     $ range select, from the vddl domain
rrng rng_drive rng 1k
vdac dac agnd 0.1875
rdac dac vin 2k
xsink ibias 0 bench_sink
vagnd agnd 0 0                      $ Kelvin line from the DAC's ground
xdut vdd 0 agnd vddl en rng ibias vin out out ncs ncs dut
cload out agnd 50p

* Start the enable latch enabled.
.nodeset v(xdut.xloop.pd)=0 v(xdut.xloop.xcore.pdb)={vdd} v(xdut.xloop.pd_lv)=0

* ngspice gives a PMOS its Vsd and Vsdsat as positive numbers here.
.control
save v(out) v(xdut.xloop.xcore.xota.tail) v(xdut.xloop.xcore.xota.mirror) v(xdut.xloop.csg)
+ @m.xdut.xloop.xcore.xota.xm_inp.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xloop.xcore.xota.xm_inp.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
+ @m.xdut.xloop.xcore.xota.xm_inn.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xloop.xcore.xota.xm_inn.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
op
let inp_v = @m.xdut.xloop.xcore.xota.xm_inp.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xdut.xloop.xcore.xota.xm_inp.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let inn_v = @m.xdut.xloop.xcore.xota.xm_inn.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xdut.xloop.xcore.xota.xm_inn.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let margin_v = (inp_v + inn_v - abs(inp_v - inn_v)) / 2
let tail_v = v(xdut.xloop.xcore.xota.tail)
let mirror_v = v(xdut.xloop.xcore.xota.mirror)
let out1_v = v(xdut.xloop.csg)
let out_v = v(out)
echo "margin_v = $&margin_v"
echo "inp_margin_v = $&inp_v"
echo "inn_margin_v = $&inn_v"
echo "tail_v = $&tail_v"
echo "mirror_v = $&mirror_v"
echo "out1_v = $&out1_v"
echo "out_v = $&out_v"
.endc
.end
