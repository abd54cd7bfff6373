.subckt sitbias_diamond_hi vdd vss in out bp bn pd pdr pd_lv pdr_lv isrc isnk ng pg wn1 wn2 agnd

* RANGE LOGIC
* on is high only with en and rng both high. The vddl-domain pulls hold it low while vdd ramps.
xnor_p1 nor_mid pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnor_p2 on pdr nor_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnor_n1 on pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnor_n2 on pdr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnor_lv1 on pd_lv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnor_lv2 on pdr_lv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_p off on vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff_n off on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RAMPS
* Two ramps, charged and discharged from the bias lines, about 1.4 uA for the well ramp and
* 2.8 uA for the current ramp, time a range change. Turning on, the well ramp lifts the p-wells to out first, and the current ramp then
* raises the followers' current. Turning off, the current ramp falls first and the wells follow
* once the stage is parked. In power-down the bias lines are off, so pd and pd_lv pull both
* ramps down at once.
xwramp_src wramp_top bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1.4 uA
xwramp_up wramp off wramp_top vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwramp_dn wramp wdown wramp_bot vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwramp_snk wramp_bot bn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ about 1.4 uA
xwramp_pd wramp pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwramp_pdlv wramp pd_lv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcwramp wramp vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ 0.65 pF, about 2 V/us

xcramp_src cramp_top bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 2.8 uA
xcramp_up cramp run_b cramp_top vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcramp_dn cramp run_b cramp_bot vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcramp_snk cramp_bot bn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4.8 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xcramp_pd cramp pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcramp_pdlv cramp pd_lv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xccramp cramp vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.45 pF, about 1.1 V/us, so the current ramps over about 2 us

* RAMP TIES
* Outside a range change each ramp is tied to its rail, so that every state of en and rng has one
* firm operating point. A window opens on each edge of on through a coupling capacitor, whose node
* a sink from bn then discharges, and closes about 22 us later at tt, some 15 us after both ramps
* have ended; range_change holds at every corner, so no tie closes on a moving ramp. While a
* window is open only the ramps' currents move them. Outside the windows the ties hold the ramps
* at vdd with on high and at vss with on low. In DC both window nodes sit at vss, where nothing
* needs to hold them firmly. Held by their 1.4 and 2.8 uA currents alone, the ramps sat near vss
* under the conductance that ngspice places on every node while it steps gmin, the stage read as
* parked with rng high, and the DC sweeps at rng high fell back to transient operating points at
* every corner. A reset of the window node by off, tried first, overlapped on's own edge, so the
* window opened to 1.6 V instead of 4.9 V and closed in 2 us, before the current ramp had ended,
* and the tie's step moved out by 69 mV (range testbench at tt).
xwon_c on won sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, so won rises to about 4.9 V on on's edge
xwon_snk won bn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 0.17 uA, 22 us from 4.9 V to the detector's 1 V at tt; on's falling edge takes won below vss, and the sink then conducts from vss
xwon_ip won_b won vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, so it trips about one NMOS threshold above vss
xwon_in won_b won vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwon2_p won_open won_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwon2_n won_open won_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwoff_c off woff sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ the same on off's edge
xwoff_snk woff bn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwoff_ip woff_shut woff vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xwoff_in woff_shut woff vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtie_wup1 tie_wup off vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ some tens of uA against the ramps' few
xtie_wup2 wramp won_open tie_wup vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtie_cup1 tie_cup off vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtie_cup2 cramp won_open tie_cup vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtie_wdn1 wramp off tie_wdn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtie_wdn2 tie_wdn woff_shut vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtie_cdn1 cramp off tie_cdn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtie_cdn2 tie_cdn woff_shut vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FOLLOWER BIAS
* The high followers' own bias diodes take their current from the current ramp in two parts. A
* tenth of it comes first, through a short device that is fully on about one threshold up the
* ramp, so that both gates reach their levels while the followers run at a tenth of their current;
* the rest follows through a device lifted by two diodes, once the gates are in place. With
* the whole current switched on at once, the gates were still travelling at 70% of it and the
* pair turned on within 0.2 us.
xbias_early_unit early_tail bn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ a tenth of a bn unit, 1 uA
xbias_early bph cramp early_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_unit bias_tail bn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=14.4 l=1 ad=4.176 as=4.176 pd=29.38 ps=29.38 $ the other 9 uA
xbias_lift1 bias_lift1 bias_lift1 bias_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two diodes, so the rest starts after about 1.5 us at a quarter
xbias_lift2 bias_lift2 bias_lift2 bias_lift1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_ramp bph cramp bias_lift2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reaches 9 uA within about 1 V of its threshold
xbias_pdiode bph bph vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as a source unit
xbias_pmirror bnh bph vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4 $ four units, so that bnh keeps up with bph at a tenth of the current
xbias_ndiode bnh bnh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ four bn units
xcbph bph vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF, PMOS line bypassed to vdd
xcbnh bnh vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF
* Once the stage is parked, and so only after the current ramp has come down, a switch ties each
* line to its rail, so that the lines have a firm operating point. Held by run through three long
* devices at about 1 uA instead, the lines were among the weak nodes that made the DC sweeps at
* rng low need 2.3 times the Newton iterations of the 1 mA driver alone (dc testbench at tt).
xhold_bph bph unpark vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ some tens of uA: holds the line, yet gives way at once when park falls
xhold_bnh bnh park vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* The stage counts as idle once the current ramp is below about one NMOS threshold, where the
* bias devices on the ramp carry nothing. The reading follows the ramp's capacitor, which only
* delays and is set by run through a DC path, so the stage never acts on a level that it measures
* and each state of en and rng has one operating point. A reading of the bias diode's own current
* fed back into park: under the 1 uS that ngspice places on every node while it steps gmin, it
* took the parked stage for running, and the DC sweeps at rng low failed to converge.
xidle_p current_idle cramp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, so it trips about one NMOS threshold above vss
xidle_n current_idle cramp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xup3_p current_up current_idle vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup3_n current_up current_idle vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SEQUENCE
* run starts the current ramp once on is high and the well ramp has passed wells_up, near the
* top of the supply, where every well has reached out. park holds the stage while run is low and
* the current ramp has come down. The well ramp falls only once the stage is parked.
xup_p wells_up_b wramp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong, so it trips about one PMOS threshold below vdd
xup_n wells_up_b wramp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xup2_p wells_up wells_up_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup2_n wells_up wells_up_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrun_p1 run_b on vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrun_p2 run_b wells_up vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrun_n1 run_b on run_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrun_n2 run_mid wells_up vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrun_ip run run_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrun_in run run_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

xpark_p1 park_mid run vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpark_p2 park current_up park_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpark_n1 park run vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpark_n2 park current_up vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunpark_p unpark park vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunpark_n unpark park vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwdown_p1 wdown_mid on vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwdown_p2 wdown unpark wdown_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwdown_n1 wdown on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwdown_n2 wdown unpark vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FOLLOWER INPUT SWITCH
* A parked follower gate over a well at vss would hang several picofarads from ncs to vss and
* carry ground bounce into the loop, so the gates are cut from ncs and parked at out behind the
* switch. The switch is an NMOS device on the well ramp, so it closes over about half a
* microsecond and the charge that moves between ncs and the gates is spread out. A switch
* closed at once moved ncs by tens of millivolts in nanoseconds, and out with it.
xcut in wramp gate vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ about 100 Ohm with the ramp at 4.5 V and ncs at 2.9 V
xpark_gate gate park out wn1 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, in n1's p-well

* P1 FOLLOWER AND ITS SOURCE
* Both followers run at the first stage's current density, so that both stages share the load
* by their widths and the first stage carries about a tenth of it. The source follower carries
* half the sink's current, because n2's gate needs about half the charge of p2's to reach its
* level, and both gates then arrive together when the stage turns on.
xsource ng bph vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=12 mult=12 $ twelve units of the high bias line, 120 uA
xp1 vss gate ng ng sky130_fd_pr__pfet_g5v0d10v5 w=672 l=1 ad=194.88 as=194.88 pd=1344.58 ps=1344.58 $ 2.4 first-stage p1, 120 uA at its density

* N1 FOLLOWER AND ITS SINK
xn1 vdd gate pg wn1 sky130_fd_pr__nfet_g5v0d10v5 w=287.5 l=1 ad=83.375 as=83.375 pd=575.58 ps=575.58 $ five first-stage n1, n2 / 16, in its own p-well
xsink pg bnh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=400 l=1 ad=116 as=116 pd=800.58 ps=800.58 $ 25 bn units against the four-unit diode, the first stage's Vdsat

* FOLLOWER INPUT DAMPING
* Through the switch the followers see ncs, about 1.2 kOhm at 50 MHz through the Miller
* capacitor and its nulling resistor. Against that source each follower's output is inductive,
* and the stage rang near 50 MHz with a Q of 14 on its 14 pF and 67 pF gates. This capacitor
* holds the followers' input down above the loop's bandwidth, and only while the switch is
* closed. It returns to agnd, the CS stage's own reference, because to vss it would carry
* ground bounce into ncs (27 dB instead of 37 dB at 1 MHz in the high range). With 3 pF the
* gates kept only 60 deg and the supply step reached 19.6 mV at ss_hot.
xcdamp gate agnd sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF

* N2 OUTPUT FOLLOWER
* Ten times the first stage's n2, as eight devices of ten units; 11 mA sourced at ss_cold keeps
* the first stage's current density. Its p-well is wn2, at out when the stage is on. Identical
* units stand as one instance with m and the kit's mult, which scales the mismatch by the units'
* total area, so that the simulator evaluates one device instead of eight. With every unit of
* n2, p2, the p1 source and the bias mirror written out, the dc testbench at rng low took a
* quarter longer (tt).
xn2 vdd ng out wn2 sky130_fd_pr__nfet_g5v0d10v5 w=575 l=1 ad=166.75 as=166.75 pd=1150.58 ps=1150.58 m=8 mult=8

* P2 OUTPUT FOLLOWER
* Ten times the first stage's p2, as 32 devices in one n-well at out
xp2 vss pg out out sky130_fd_pr__pfet_g5v0d10v5 w=700 l=1 ad=203 as=203 pd=1400.58 ps=1400.58 m=32 mult=32

* LIMIT SENSE DEVICES
* At about 1/450 of each output device, for a limit of the stage's own. Against the limit's four
* units of the bias current the onset is then about 18 mA of this stage's current, above its
* share of 15 mA, and the short current stays within 40 mA with the first stage's added.
xsense_n isrc ng out wn2 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ n2 / 460, in n2's p-well
xsense_p isnk pg out out sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ p2 / 448, in p2's well

* P-WELL SWITCHES
* Each p-well sits at vss while the stage is off, so the deep n-well's capacitance from vdd lands
* on vss, not on out. Turning on, each tie follows the well ramp as a source follower, so its well
* rises no faster than the ramp, and once the ramp is high the tie holds it within tens of ohms.
* Turning off, the ties open as the well ramp falls, and weak pulls take the wells down.
xtie_n2 out wramp wn2 wn2 sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58 $ about 50 Ohm with the ramp at vdd
xtie_n1 pg wramp wn1 wn1 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdrop_n2 wn2 wdown vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 18 uA at 5 V, so the well takes about 1 us to fall
xdrop_n1 wn1 wdown vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrop_n2lv wn2 pd_lv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 12 uA from vddl, enough to hold the well through a vdd ramp
xdrop_n1lv wn1 pd_lv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PARKS
* Weak against the followers' current, so they only hold the stage once that current has gone.
* pg is parked at out, not at vdd, because p2's gate lies over its own well.
xpark_ng ng park out wn1 sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ at out, where n2 is off and about 1 V from its level, so ng and pg travel alike on turning on
xpark_ngpd ng pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ in power-down at vss, against the park at out, to hold n2 off through a vdd ramp
xpark_nglv ng pd_lv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpark_pg pg park out wn1 sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ in n1's p-well, not in bare substrate
* With out forced high, up to 0.7 V above vdd, the NMOS park can lift pg no higher than about one
* threshold, raised by its body at vss, below vdd: pg sat at 3.4 V with out at 4.5 V, the parked
* p2 conducted, and the DC points with current pushed into out failed to converge. A PMOS park in
* p2's well takes pg the rest of the way to out.
xpark_pgp pg unpark out out sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ in p2's well at out, off while the stage runs

.ends sitbias_diamond_hi
