.subckt sitbias_diamond vdd vss in out bp bn pd pd_lv pg isrc isnk ng

* P1 FOLLOWER AND ITS SOURCE
* Five bp units, gm/ID 10 at L=1 (pfet tt), 0.93 uA/um. They are repeated, because a w=50
* device falls in another model bin and carries only 4.7 units.
xsource1 ng bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource2 ng bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource3 ng bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource4 ng bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource5 ng bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* p2 / 8, 0.18 uA/um at idle, gm/ID 16.3 at L=1 (pfet tt)
xp1 vss in ng ng sky130_fd_pr__pfet_g5v0d10v5 w=280 l=1 ad=81.2 as=81.2 pd=560.58 ps=560.58

* N1 FOLLOWER AND ITS SINK
* n2 / 8, 0.87 uA/um at idle, gm/ID 13.7 at L=1 (nfet tt)
xn1 vdd in pg pg sky130_fd_pr__nfet_g5v0d10v5 w=57.5 l=1 ad=16.675 as=16.675 pd=115.58 ps=115.58
* Five bn units, gm/ID 15 at L=1 (nfet ss_cold), Vdsat 0.099 V
xsink pg bn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* N2 OUTPUT FOLLOWER
* 1 mA sourced at ss_cold is 2.2 uA/um, gm/ID 10.5 and Vgs 1.06 V at L=1 (nfet ss_cold)
xn2_1 vdd ng out out sky130_fd_pr__nfet_g5v0d10v5 w=57.5 l=1 ad=16.675 as=16.675 pd=115.58 ps=115.58
xn2_2 vdd ng out out sky130_fd_pr__nfet_g5v0d10v5 w=57.5 l=1 ad=16.675 as=16.675 pd=115.58 ps=115.58
xn2_3 vdd ng out out sky130_fd_pr__nfet_g5v0d10v5 w=57.5 l=1 ad=16.675 as=16.675 pd=115.58 ps=115.58
xn2_4 vdd ng out out sky130_fd_pr__nfet_g5v0d10v5 w=57.5 l=1 ad=16.675 as=16.675 pd=115.58 ps=115.58
xn2_5 vdd ng out out sky130_fd_pr__nfet_g5v0d10v5 w=57.5 l=1 ad=16.675 as=16.675 pd=115.58 ps=115.58
xn2_6 vdd ng out out sky130_fd_pr__nfet_g5v0d10v5 w=57.5 l=1 ad=16.675 as=16.675 pd=115.58 ps=115.58
xn2_7 vdd ng out out sky130_fd_pr__nfet_g5v0d10v5 w=57.5 l=1 ad=16.675 as=16.675 pd=115.58 ps=115.58
xn2_8 vdd ng out out sky130_fd_pr__nfet_g5v0d10v5 w=57.5 l=1 ad=16.675 as=16.675 pd=115.58 ps=115.58

* P2 OUTPUT FOLLOWER
* 1.1 mA sunk at ss_cold is 0.49 uA/um, under the 0.67 uA/um of gm/ID 12.5 at Vsg 1.275 V
* and L=1 (pfet ss_cold). The spare width covers the wide-device model bin and Vsd of 1.5 V.
xp2_1 vss pg out out sky130_fd_pr__pfet_g5v0d10v5 w=280 l=1 ad=81.2 as=81.2 pd=560.58 ps=560.58
xp2_2 vss pg out out sky130_fd_pr__pfet_g5v0d10v5 w=280 l=1 ad=81.2 as=81.2 pd=560.58 ps=560.58
xp2_3 vss pg out out sky130_fd_pr__pfet_g5v0d10v5 w=280 l=1 ad=81.2 as=81.2 pd=560.58 ps=560.58
xp2_4 vss pg out out sky130_fd_pr__pfet_g5v0d10v5 w=280 l=1 ad=81.2 as=81.2 pd=560.58 ps=560.58
xp2_5 vss pg out out sky130_fd_pr__pfet_g5v0d10v5 w=280 l=1 ad=81.2 as=81.2 pd=560.58 ps=560.58
xp2_6 vss pg out out sky130_fd_pr__pfet_g5v0d10v5 w=280 l=1 ad=81.2 as=81.2 pd=560.58 ps=560.58
xp2_7 vss pg out out sky130_fd_pr__pfet_g5v0d10v5 w=280 l=1 ad=81.2 as=81.2 pd=560.58 ps=560.58
xp2_8 vss pg out out sky130_fd_pr__pfet_g5v0d10v5 w=280 l=1 ad=81.2 as=81.2 pd=560.58 ps=560.58

* LIMIT SENSE DEVICES
* Each shares its output device's gate, source and well at 1/50 of its width, and hands its
* drain current to sitbias_limit.
xsense_n isrc ng out out sky130_fd_pr__nfet_g5v0d10v5 w=9.2 l=1 ad=2.668 as=2.668 pd=18.98 ps=18.98 $ n2 / 50, in n2's pocket
xsense_p isnk pg out out sky130_fd_pr__pfet_g5v0d10v5 w=44.8 l=1 ad=12.992 as=12.992 pd=90.18 ps=90.18 $ p2 / 50, in p2's well

* POWER-DOWN PULLS
* Minimum-length switch on 1.4 pF of n2 gate
xpull_pd ng pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Same, with only vddl as gate drive
xpull_lv ng pd_lv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* p2's gate is shorted to the output, not pulled to vdd. Its 6.6 pF of gate sits on the well,
* which is the output, so a gate that followed the vdd ramp lifted an idle output by 0.3 V.
xpull_pg pg pd out vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpull_pglv pg pd_lv out vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends sitbias_diamond
