.subckt sitbias_diamond_hi vdd vss in out bp bn pd pdr pd_lv pdr_lv isrc isnk ng pg agnd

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
xbias_pmirror1 bnh bph vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ four units, so that bnh keeps up with bph at a tenth of the current
xbias_pmirror2 bnh bph vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbias_pmirror3 bnh bph vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbias_pmirror4 bnh bph vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbias_ndiode bnh bnh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ four bn units
xcbph bph vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF, PMOS line bypassed to vdd
xcbnh bnh vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF
* Three long devices in series hold each line at its rail with about 1 uA while the current ramp
* is not running, so that the lines have an operating point.
xhold_bph1 bph run hold_p1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_bph2 hold_p1 run hold_p2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_bph3 hold_p2 run vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_bnh1 bnh run_b hold_n1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_bnh2 hold_n1 run_b hold_n2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_bnh3 hold_n2 run_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* The stage counts as idle once the bias diode carries under about 1% of its current, read by a
* copy of the diode at ten times its width against a weak load.
xseen_p current_seen bph vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xseen_n current_seen bn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ one tenth of a bn unit
xseen_pd current_seen pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds it idle in power-down
xseen2_p current_idle current_seen vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xseen2_n current_idle current_seen vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xseen3_p current_up current_idle vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xseen3_n current_up current_idle vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SEQUENCE
* run starts the current ramp once on is high and the well ramp has passed wells_up, near the
* top of the supply, where every well has reached out. park holds the stage while run is low and
* the followers' current has gone. The well ramp falls only once the stage is parked.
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
xsource1 ng bph vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ twelve units of the high bias line, 120 uA
xsource2 ng bph vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource3 ng bph vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource4 ng bph vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource5 ng bph vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource6 ng bph vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource7 ng bph vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource8 ng bph vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource9 ng bph vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource10 ng bph vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource11 ng bph vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource12 ng bph vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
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
* the first stage's current density. Its p-well is wn2, at out when the stage is on.
xn2_1 vdd ng out wn2 sky130_fd_pr__nfet_g5v0d10v5 w=575 l=1 ad=166.75 as=166.75 pd=1150.58 ps=1150.58
xn2_2 vdd ng out wn2 sky130_fd_pr__nfet_g5v0d10v5 w=575 l=1 ad=166.75 as=166.75 pd=1150.58 ps=1150.58
xn2_3 vdd ng out wn2 sky130_fd_pr__nfet_g5v0d10v5 w=575 l=1 ad=166.75 as=166.75 pd=1150.58 ps=1150.58
xn2_4 vdd ng out wn2 sky130_fd_pr__nfet_g5v0d10v5 w=575 l=1 ad=166.75 as=166.75 pd=1150.58 ps=1150.58
xn2_5 vdd ng out wn2 sky130_fd_pr__nfet_g5v0d10v5 w=575 l=1 ad=166.75 as=166.75 pd=1150.58 ps=1150.58
xn2_6 vdd ng out wn2 sky130_fd_pr__nfet_g5v0d10v5 w=575 l=1 ad=166.75 as=166.75 pd=1150.58 ps=1150.58
xn2_7 vdd ng out wn2 sky130_fd_pr__nfet_g5v0d10v5 w=575 l=1 ad=166.75 as=166.75 pd=1150.58 ps=1150.58
xn2_8 vdd ng out wn2 sky130_fd_pr__nfet_g5v0d10v5 w=575 l=1 ad=166.75 as=166.75 pd=1150.58 ps=1150.58

* P2 OUTPUT FOLLOWER
* Ten times the first stage's p2, in one n-well at out
xp2_1 vss pg out out sky130_fd_pr__pfet_g5v0d10v5 w=700 l=1 ad=203 as=203 pd=1400.58 ps=1400.58
xp2_2 vss pg out out sky130_fd_pr__pfet_g5v0d10v5 w=700 l=1 ad=203 as=203 pd=1400.58 ps=1400.58
xp2_3 vss pg out out sky130_fd_pr__pfet_g5v0d10v5 w=700 l=1 ad=203 as=203 pd=1400.58 ps=1400.58
xp2_4 vss pg out out sky130_fd_pr__pfet_g5v0d10v5 w=700 l=1 ad=203 as=203 pd=1400.58 ps=1400.58
xp2_5 vss pg out out sky130_fd_pr__pfet_g5v0d10v5 w=700 l=1 ad=203 as=203 pd=1400.58 ps=1400.58
xp2_6 vss pg out out sky130_fd_pr__pfet_g5v0d10v5 w=700 l=1 ad=203 as=203 pd=1400.58 ps=1400.58
xp2_7 vss pg out out sky130_fd_pr__pfet_g5v0d10v5 w=700 l=1 ad=203 as=203 pd=1400.58 ps=1400.58
xp2_8 vss pg out out sky130_fd_pr__pfet_g5v0d10v5 w=700 l=1 ad=203 as=203 pd=1400.58 ps=1400.58
xp2_9 vss pg out out sky130_fd_pr__pfet_g5v0d10v5 w=700 l=1 ad=203 as=203 pd=1400.58 ps=1400.58
xp2_10 vss pg out out sky130_fd_pr__pfet_g5v0d10v5 w=700 l=1 ad=203 as=203 pd=1400.58 ps=1400.58
xp2_11 vss pg out out sky130_fd_pr__pfet_g5v0d10v5 w=700 l=1 ad=203 as=203 pd=1400.58 ps=1400.58
xp2_12 vss pg out out sky130_fd_pr__pfet_g5v0d10v5 w=700 l=1 ad=203 as=203 pd=1400.58 ps=1400.58
xp2_13 vss pg out out sky130_fd_pr__pfet_g5v0d10v5 w=700 l=1 ad=203 as=203 pd=1400.58 ps=1400.58
xp2_14 vss pg out out sky130_fd_pr__pfet_g5v0d10v5 w=700 l=1 ad=203 as=203 pd=1400.58 ps=1400.58
xp2_15 vss pg out out sky130_fd_pr__pfet_g5v0d10v5 w=700 l=1 ad=203 as=203 pd=1400.58 ps=1400.58
xp2_16 vss pg out out sky130_fd_pr__pfet_g5v0d10v5 w=700 l=1 ad=203 as=203 pd=1400.58 ps=1400.58
xp2_17 vss pg out out sky130_fd_pr__pfet_g5v0d10v5 w=700 l=1 ad=203 as=203 pd=1400.58 ps=1400.58
xp2_18 vss pg out out sky130_fd_pr__pfet_g5v0d10v5 w=700 l=1 ad=203 as=203 pd=1400.58 ps=1400.58
xp2_19 vss pg out out sky130_fd_pr__pfet_g5v0d10v5 w=700 l=1 ad=203 as=203 pd=1400.58 ps=1400.58
xp2_20 vss pg out out sky130_fd_pr__pfet_g5v0d10v5 w=700 l=1 ad=203 as=203 pd=1400.58 ps=1400.58
xp2_21 vss pg out out sky130_fd_pr__pfet_g5v0d10v5 w=700 l=1 ad=203 as=203 pd=1400.58 ps=1400.58
xp2_22 vss pg out out sky130_fd_pr__pfet_g5v0d10v5 w=700 l=1 ad=203 as=203 pd=1400.58 ps=1400.58
xp2_23 vss pg out out sky130_fd_pr__pfet_g5v0d10v5 w=700 l=1 ad=203 as=203 pd=1400.58 ps=1400.58
xp2_24 vss pg out out sky130_fd_pr__pfet_g5v0d10v5 w=700 l=1 ad=203 as=203 pd=1400.58 ps=1400.58
xp2_25 vss pg out out sky130_fd_pr__pfet_g5v0d10v5 w=700 l=1 ad=203 as=203 pd=1400.58 ps=1400.58
xp2_26 vss pg out out sky130_fd_pr__pfet_g5v0d10v5 w=700 l=1 ad=203 as=203 pd=1400.58 ps=1400.58
xp2_27 vss pg out out sky130_fd_pr__pfet_g5v0d10v5 w=700 l=1 ad=203 as=203 pd=1400.58 ps=1400.58
xp2_28 vss pg out out sky130_fd_pr__pfet_g5v0d10v5 w=700 l=1 ad=203 as=203 pd=1400.58 ps=1400.58
xp2_29 vss pg out out sky130_fd_pr__pfet_g5v0d10v5 w=700 l=1 ad=203 as=203 pd=1400.58 ps=1400.58
xp2_30 vss pg out out sky130_fd_pr__pfet_g5v0d10v5 w=700 l=1 ad=203 as=203 pd=1400.58 ps=1400.58
xp2_31 vss pg out out sky130_fd_pr__pfet_g5v0d10v5 w=700 l=1 ad=203 as=203 pd=1400.58 ps=1400.58
xp2_32 vss pg out out sky130_fd_pr__pfet_g5v0d10v5 w=700 l=1 ad=203 as=203 pd=1400.58 ps=1400.58

* LIMIT SENSE DEVICES
* At 1/2000 of each output device, beside the first stage's sense devices at 1/50 on the same
* lines, so that sitbias_limit sees both stages' current at about 1/550 in the high range.
xsense_n isrc ng out wn2 sky130_fd_pr__nfet_g5v0d10v5 w=2.3 l=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ n2 / 2000, in n2's p-well
xsense_p isnk pg out out sky130_fd_pr__pfet_g5v0d10v5 w=11.2 l=1 ad=3.248 as=3.248 pd=22.98 ps=22.98 $ p2 / 2000, in p2's well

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

* JUNCTION ESTIMATES
* At the planned pockets and wells until the stage is drawn: ten times the first stage's n2 pocket
* and p2 well, five times its n1 pocket. The bottoms are folded into equivalent perimeters at each
* junction's reverse bias at tt, as in sitbias_core, and p2's well bottom, which extraction gives
* as capacitance to vss, stands as a capacitor.
xpocket_n2 wn2 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-9 perim=12900 $ 14358 um2 and 480 um at 2.75 V
xpocket_n1 wn1 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-9 perim=990 $ 1022 um2 and 130 um at 3.95 V
xdeep vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-9 perim=1500 $ 19676 um2 and 560 um at 5 V
xwell_p2 vss out sky130_fd_pr__model__parasitic__diode_pd2nw area=1e-9 perim=1000 $ 44170 um2 well at out, sidewall
cwell_p2 out vss 5.9p $ its bottom, ten times the first stage's extracted figure
cwell_p1 ng vss 450f $ p1's n-well at ng, five times the first stage's

.ends sitbias_diamond_hi
