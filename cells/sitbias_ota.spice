.subckt sitbias_ota vdd vss agnd inp inn ncs out1 bp bpc pd pd_lv

* GROUND RETURN
* Every NMOS device, its body and the nulling resistor's body sit in one isolated p-well at agnd,
* inside a deep n-well at vdd with its n-well ring. Above the loop's bandwidth the Miller
* capacitor makes ncs follow the CS source, so that source is the output's reference there and
* must be the DAC's ground, not the power ground. vss reaches only the p+ ring outside the deep
* n-well ring and the PMOS wells' substrate ties, so that a deep n-well left out of the drawing
* shorts agnd to vss in LVS instead of passing.

* TAIL
* Units are repeated, not widened, because this PMOS model does not scale with W
* (W=20 carries 1.89 times the current of W=10 at equal bias).
xm_tail1 tail_top bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ bp unit, gm/ID 10 at L=1 (pfet tt)
xm_tail2 tail_top bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ bp unit
xm_tailc1 tail bpc tail_top vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ bpc unit
xm_tailc2 tail bpc tail_top vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ bpc unit

* INPUT PAIR
* Each well is tied to the tail. A well at vdd would keep more margin at the lowest input, but
* the tail would then ride on vdd and couple through Cgs into fb, costing over 30 dB of supply
* rejection at 1 MHz.
xm_inp out1 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ gm/ID 11.5 at L=2 (pfet tt), 0.21 uA/um, 96 um2
xm_inn mirror inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ gm/ID 11.5 at L=2 (pfet tt), 0.21 uA/um, 96 um2

* MIRROR LOAD
* gm/ID 14 keeps the mirror's Vgs low enough for the pair to stay saturated at the lowest input
* with slow NMOS and fast PMOS at 85 C, where |Vthp| is lowest against Vthn. 162 um2 holds the
* 3-sigma offset under 7 mV.
xm_mirror mirror mirror agnd agnd sky130_fd_pr__nfet_g5v0d10v5 w=54 l=3 ad=15.66 as=15.66 pd=108.58 ps=108.58 $ 0.19 uA/um, gm/ID 14.4 (nfet tt)
xm_mirror_out out1 mirror agnd agnd sky130_fd_pr__nfet_g5v0d10v5 w=54 l=3 ad=15.66 as=15.66 pd=108.58 ps=108.58 $ same as the diode

* COMMON-SOURCE STAGE
* Ten times the mirror's W/L, so its Vgs follows the diode's and the systematic offset cancels.
* The two Vgs agree within 0.1 mV at tt and 9 mV with slow NMOS and fast PMOS at 85 C. L=2 rather
* than the mirror's 3 keeps the gate capacitance on out1 down, which would otherwise cost
* supply-step rejection.
xm_cs ncs out1 agnd agnd sky130_fd_pr__nfet_g5v0d10v5 w=360 l=2 ad=104.4 as=104.4 pd=720.58 ps=720.58 $ 100 uA, 0.28 uA/um, gm/ID 14.4 (nfet tt)

* CASCODED LOAD
xm_load1 load_top bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ten bp units, 100 uA
xm_load2 load_top bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_load3 load_top bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_load4 load_top bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_load5 load_top bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_load6 load_top bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_load7 load_top bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_load8 load_top bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_load9 load_top bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_load10 load_top bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_loadc1 ncs bpc load_top vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ten bpc units
xm_loadc2 ncs bpc load_top vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_loadc3 ncs bpc load_top vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_loadc4 ncs bpc load_top vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_loadc5 ncs bpc load_top vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_loadc6 ncs bpc load_top vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_loadc7 ncs bpc load_top vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_loadc8 ncs bpc load_top vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_loadc9 ncs bpc load_top vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_loadc10 ncs bpc load_top vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* COMPENSATION
xr_null out1 zero agnd sky130_fd_pr__res_high_po w=2.85 l=25 $ 3 kOhm at 325 Ohm/sq plus head, above 1/gm of the CS device
xc_miller zero ncs sky130_fd_pr__cap_mim_m3_1 w=38.3 l=38.3 $ 2.9 pF at 2 fF/um2, GBW = gm1 / (2 pi Cc); 38.3 rather than 38.5 keeps the bandwidth with the wider CS stage

* POWER-DOWN PULLS
* Sources at agnd, gates on the vss-referenced pd and pd_lv. With agnd within 50 mV of vss they
* stay off when enabled and pull out1 and ncs to agnd in power-down.
xm_pd_gate out1 pd agnd agnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_pdlv_gate out1 pd_lv agnd agnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_pd_ncs ncs pd agnd agnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_pdlv_ncs ncs pd_lv agnd agnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WIRE LOADS
c_ncs_wire ncs vss 20f $ estimate, route to the diamond buffer, mostly outside the pocket
c_out1_wire out1 agnd 10f $ estimate, lies over the pocket

.ends sitbias_ota
