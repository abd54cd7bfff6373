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

* RAMP
* About 1 uA each way from the bias lines into 0.8 pF, so the ramp crosses the rails in about
* 5 us. Every step of a range change is timed from it. In power-down the bias lines are off,
* so pd and pd_lv pull it down at once.
xramp_src ramp_top bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xramp_up ramp off ramp_top vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xramp_dn ramp off ramp_bot vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xramp_snk ramp_bot bn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ one tenth of a bn unit
xramp_pd ramp pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xramp_pdlv ramp pd_lv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcramp ramp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF

* FOLLOWER BIAS
* A bn unit feeds the high followers' own diodes through a long device on the ramp, lifted by a
* diode, so the followers' current grows from zero only once the ramp has passed two thresholds
* and has released the parks, and falls back to zero before they return.
xbias_unit bias_tail bn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ bn unit, 10 uA
xbias_lift bias_lift bias_lift bias_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_ramp bph ramp bias_lift vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long, the current grows over most of the ramp
xbias_pdiode bph bph vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as a source unit
xbias_pmirror bnh bph vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbias_ndiode bnh bnh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as a bn unit
xcbph bph vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF, PMOS line bypassed to vdd
xcbnh bnh vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF

* PARK
* park rises only once the ramp has fallen below about one threshold, after the followers'
* current has gone, and falls as soon as on rises.
xdet_p ramp_low ramp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, so it trips near the NMOS threshold
xdet_n ramp_low ramp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhigh_p ramp_high ramp_low vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhigh_n ramp_high ramp_low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpark_p1 park_mid on vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpark_p2 park ramp_high park_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpark_n1 park on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpark_n2 park ramp_high vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunpark_p unpark park vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunpark_n unpark park vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FOLLOWER INPUT SWITCH
* A parked follower gate over a well at vss would hang several picofarads from ncs to vss and
* carry ground bounce into the loop, so the gates are cut from ncs and parked behind the switch.
xcut_n in unpark gate vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcut_p in park gate vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpark_gate gate park vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* P1 FOLLOWER AND ITS SOURCE
* 25 units of the high bias line, 250 uA: five times the first stage's follower at its current
* density, so that both stages share the load by their widths.
xsource1 ng bph vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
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
xsource13 ng bph vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource14 ng bph vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource15 ng bph vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource16 ng bph vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource17 ng bph vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource18 ng bph vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource19 ng bph vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource20 ng bph vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource21 ng bph vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource22 ng bph vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource23 ng bph vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource24 ng bph vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource25 ng bph vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp1_1 vss gate ng ng sky130_fd_pr__pfet_g5v0d10v5 w=700 l=1 ad=203 as=203 pd=1400.58 ps=1400.58 $ two units of p2 / 16, 2.5 first-stage p1 each
xp1_2 vss gate ng ng sky130_fd_pr__pfet_g5v0d10v5 w=700 l=1 ad=203 as=203 pd=1400.58 ps=1400.58

* N1 FOLLOWER AND ITS SINK
xn1 vdd gate pg wn1 sky130_fd_pr__nfet_g5v0d10v5 w=287.5 l=1 ad=83.375 as=83.375 pd=575.58 ps=575.58 $ five first-stage n1, n2 / 16, in its own p-well
xsink pg bnh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=400 l=1 ad=116 as=116 pd=800.58 ps=800.58 $ 25 bn units, the first stage's Vdsat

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
* on vss, not on out. Turning on, each tie follows the ramp as a source follower, so its well
* rises no faster than the ramp, and once the ramp is high the tie holds it within tens of ohms.
* Turning off, the ties open as the ramp falls, and weak pulls take the wells down.
xtie_n2 out ramp wn2 wn2 sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58 $ about 50 Ohm with the ramp at vdd
xtie_n1 pg ramp wn1 wn1 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdrop_n2 wn2 off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ a few microamps
xdrop_n1 wn1 off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdrop_n2lv wn2 pd_lv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdrop_n1lv wn1 pd_lv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PARKS
* Weak against the followers' 250 uA, so they only hold the stage once its current has gone.
* pg is parked at out, not at vdd, because p2's gate lies over its own well.
xpark_ng ng park vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpark_nglv ng pd_lv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpark_pg pg park out wn1 sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ in n1's p-well, not in bare substrate
xpark_bph bph unpark vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpark_bnh bnh park vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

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
