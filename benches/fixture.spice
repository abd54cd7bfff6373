* TESTBENCH FIXTURE

* Chip bias sink: a cascoded kit NMOS mirror fed with 10 uA, so the ibias pin
* must stay above Vgs + Vdsat of the sink for the reference to flow.
.subckt bench_sink pin vss supply=3.3 reference=10u
vsupply supply vss {supply}
iref supply top {reference}
xm_cdiode top top mid vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_diode mid mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_cout pin top tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_out tail mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rleak pin vss 10meg
cpin pin vss 1p
.ends bench_sink

* Langmuir probe: I(V) = Ies exp((V - Vp)/Te) - Iis below Vp, Ies - Iis above,
* drawn out of the node and scaled by the voltage on factor (1 for the 1 mA probe,
* 10 for the 10 mA probe, 0 to hold it off).
.subckt bench_probe node vss factor
vmeter node drawn 0
bprobe drawn vss i = v(factor) * (v(drawn) < 3.0 ? 2m * exp((v(drawn) - 3.0) / 0.25) - 1m : 1m)
.ends bench_probe
