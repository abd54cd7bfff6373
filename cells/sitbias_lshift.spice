.subckt sitbias_lshift vdd vss vddl en pd_lv pd pdb

* VDDL INVERTER
xminvp pd_lv en vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wide, Vsg of 1.62 V is only 0.5 V above |Vth| at ss_cold
xminvn pd_lv en vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the PMOS width

* PULL-DOWNS
xmdownpd  pd  en    vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 times the pull-up with slow NMOS and fast PMOS (fs), -20 C, 5.5 V, gate at 1.62 V
xmdownpdb pdb pd_lv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same margin, pd_lv at 1.62 V

* CROSS-COUPLED LOADS
xmuppd  pd  pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ long channel limits each branch to about 45 uA at tt
xmuppdb pdb pd  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58

* POWER-DOWN BIAS
* The leakers are gated from the opposite node, so they draw nothing once the latch settles.
* They pull pd up and pdb down only, which decides a slow vdd ramp with vddl absent, and the
* pdb leaker holds pdb low in power-down when pd_lv is gone. It is shorter than the pd leaker
* to keep pdb below 0.8 V during a 10 us ramp, and costs nothing on enable because pd falls first.
xmleakpd  pd  pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 4 uA fully on, little for the en pull-down to fight
xmleakpdb pdb pd  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4  ad=0.12 as=0.12 pd=1.42 ps=1.42
xcpd  pd  vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=25 m=2 $ 3 pF against 2 pF of pull gates to vss
xcpdb pdb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=25 m=2 $ 3 pF against 2 pF of pull gates to vdd

.ends sitbias_lshift
