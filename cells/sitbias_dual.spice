* sitbias_dual top level

.subckt sitbias_dual vdd vss agnd vddl en rng ibias vin out
xloop vdd vss agnd vddl en rng ibias vin out out ncs ncs sitbias_dual_loop
.ends sitbias_dual

* LOOP LEVEL
* The same ports as sitbias_loop. ncs_hi is the 10 mA stage's input, brought out so that a
* testbench can break the stage's own loop there.
.subckt sitbias_dual_loop vdd vss agnd vddl en rng ibias vin out sense ncs ncs_hi
xcore vdd vss agnd vddl en ibias vin out sense ncs csg bp bn pd pd_lv sitbias_core
xlshift_rng vdd vss vddl rng pdr_lv pdr pdrb sitbias_lshift
xhigh vdd vss ncs_hi out bp bn pd pdr pd_lv pdr_lv isrc_hi isnk_hi ngh pgh wn1h wn2h agnd sitbias_diamond_hi

* The 10 mA stage limits itself with a second limit, which steers into the CS gate beside the
* first stage's and pulls the stage's own gates.
xlimit_hi vdd vss isrc_hi isnk_hi csg bp bn ngh pgh sitbias_limit

* POCKETS AND WELLS OF THE 10 MA STAGE
* Junction estimates at the planned pockets and wells until the stage is drawn: ten times the
* first stage's n2 pocket and p2 well, five times its n1 pocket. The bottoms are folded into
* equivalent perimeters at each junction's reverse bias at tt, as in sitbias_core, and p2's well
* bottom, which extraction gives as capacitance to vss, stands as a capacitor.
xpocket_n2h wn2h vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-9 perim=12900 $ 14358 um2 and 480 um at 2.75 V
xpocket_n1h wn1h vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-9 perim=990 $ 1022 um2 and 130 um at 3.95 V
xdeep_h vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-9 perim=1500 $ 19676 um2 and 560 um at 5 V
xwell_p2h vss out sky130_fd_pr__model__parasitic__diode_pd2nw area=1e-9 perim=1000 $ 44170 um2 well at out, sidewall
cwell_p2h out vss 5.9p              $ its bottom, ten times the first stage's extracted figure
cwell_p1h ngh vss 450f              $ p1's n-well at ng, five times the first stage's

* WIRE ESTIMATES
cw_ngh ngh vss 150f                 $ estimate: the high stage's gate lines along its output rows
cw_pgh pgh vss 300f                 $ estimate
cw_ncsh ncs_hi vss 40f              $ estimate: ncs to the stage's input switch
cw_isrch isrc_hi vss 40f            $ estimate: sense lines to the second limit
cw_isnkh isnk_hi vss 40f            $ estimate
cw_pdr pdr vss 60f                  $ estimate: range lines to the stage
cw_pdrlv pdr_lv vss 60f             $ estimate
.ends sitbias_dual_loop
