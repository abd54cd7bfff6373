* sitbias top level

.subckt sitbias vdd vss agnd vddl en ibias vin out
xloop vdd vss agnd vddl en vss ibias vin out out ncs ncs sitbias_loop
.ends sitbias

* LOOP LEVEL
* The testbenches instantiate this level, which has the loop's break points as ports: sense, the
* divider's top, and ncs_hi, where sitbias_dual's loop level feeds its 10 mA stage. Both loop
* levels share these ports, so that one set of testbenches serves both products. rng and ncs_hi
* are unused here.
.subckt sitbias_loop vdd vss agnd vddl en rng ibias vin out sense ncs ncs_hi
xcore vdd vss agnd vddl en ibias vin out sense ncs csg bp bn pd pd_lv sitbias_core
.ends sitbias_loop

* The core brings out the nets that a second output stage needs: ncs, the CS gate for its limit,
* and the bias and power-down lines.
.subckt sitbias_core vdd vss agnd vddl en ibias vin out sense ncs csg bp bn pd pd_lv
xlshift vdd vss vddl en pd_lv pd pdb sitbias_lshift
xbias vdd vss ibias pd_lv pd pdb bp bpc bn bnc sitbias_bias
xota vdd vss agnd vin fb ncs csg bp bpc pd pd_lv sitbias_ota
xdiamond vdd vss ncs out bp bn pd pd_lv pg isrc isnk ng sitbias_diamond
xlimit vdd vss isrc isnk csg bp bn ng pg sitbias_limit
xdivider sense fb agnd vss sitbias_divider

* DEEP N-WELL POCKETS OF THE DIAMOND
* Junction estimates. Extraction gives these junctions only as linear capacitance under
* diffusion and taps, so the kit's diodes stand here at the pocket areas and perimeters
* that layout/sitbias_diamond.py prints, and pg is a port of the diamond for the n1 pocket.
* The kit divides the diodes' series resistance by area, which leaves about 1e-12 ohm and a
* node that ngspice cannot settle, so the area is kept near zero and the bottom capacitance
* is folded into an equivalent perimeter, taken at each junction's reverse bias at tt.
xpocket_n1 pg vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-9 perim=247 $ 204.4 um2 and 75.7 um at 3.95 V reverse
xpocket_n2 out vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-9 perim=1396 $ 1435.8 um2 and 154.3 um at 2.75 V
xdeep vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-9 perim=278 $ 1967.6 um2 and 183 um at 5 V

* DEEP N-WELL POCKET OF THE OTA
* Junction estimates at the planned pocket of 60 x 58 um, folded into perimeters as above, until
* the OTA is drawn. The pocket holds every NMOS device of the OTA at agnd.
xpocket_ota agnd vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-9 perim=3091 $ 3480 um2 and 236 um at 5 V reverse
xdeep_ota vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-9 perim=424 $ 3727 um2 and 244.2 um at 5 V

* N-WELL OF P2
* Junction estimate, as for the divider's well below. Extraction gives the well's 4417 um2 bottom
* as linear capacitance from out to vss, and this sidewall is what conducts when out is forced
* below vss.
xwell_p2 vss out sky130_fd_pr__model__parasitic__diode_pd2nw area=1e-9 perim=311 $ 117.8 x 37.5 um well at out

* N-WELL OF THE DIVIDER
* Junction estimate. Extraction gives the well's 5986 um2 bottom to the substrate as a linear
* capacitor from ref, so only the sidewall of its 316 um edge stands here, at zero bias.
xwell_divider vss agnd sky130_fd_pr__model__parasitic__diode_pd2nw area=1e-9 perim=316 $ 63.06 x 94.93 um well at ref

* WIRE ESTIMATES
cw_out out vss 150f                 $ estimate: output bus to the probe pad
cw_fb fb vss 25f                    $ estimate: divider tap to the pair
cw_agnd agnd vss 40f                $ estimate: Kelvin line from the agnd pin to the divider
cw_ncs ncs vss 40f                  $ estimate: CS drain to the diamond
cw_isrc isrc vss 40f                $ estimate: sense line from the diamond to the limit
cw_isnk isnk vss 40f                $ estimate
cw_csg csg vss 5f                   $ estimate: the limit sits beside the OTA's CS stage
cw_ng ng vss 40f                    $ estimate: n2's gate to the limit's pull
cw_pg pg vss 40f                    $ estimate
cw_pd pd vss 60f                    $ estimate: power-down line to every pull
cw_pdb pdb vss 60f                  $ estimate
cw_pdlv pd_lv vss 60f               $ estimate
.ends sitbias_core
