.subckt sitbias_limit vdd vss isrc isnk csg bp bn ng pg

* SOURCE LIMIT
* isrc carries 1/50 of n2's current from the sense device in n2's pocket. Below the reference
* the diode stays off and the steering pair conducts nothing. Above it the excess is mirrored
* into the CS gate, against the pair's 20 uA, so that the Miller capacitor holds ncs at the
* limit and out recovers at the loop's own slew rate on release. The short current is then
* 50 x (40 uA + 20 uA / 2), about 2.5 mA, or 2.8 to 3.5 mA over the corners, because the sense
* device works at a lower Vds than n2.
xref_src1 isrc bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ four bp units, 40 uA, onset 2 mA
xref_src2 isrc bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xref_src3 isrc bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xref_src4 isrc bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode_src isrc isrc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, see the steering pair
* Every femtofarad on the CS gate to a rail costs ground and supply rejection, because the gate
* is the Miller integrator's input: 40 fF to vss takes 8 dB at 10 kHz. The steering devices are
* therefore narrow, and sit beside the OTA so that the gate line stays short.
xsteer_src1 csg isrc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ two diode units, gain 2
xsteer_src2 csg isrc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* The CS stage can take ncs no lower than agnd, which leaves ng one Vsg of p1 above it. That is
* too high once out is near or below vss at ff_cold, so the excess also pulls ng down directly.
* Gain 4 takes ng's 1.4 pF down within about 10 ns of a short, and holds ng against the source
* units with out forced 0.7 V below vss.
xgate_src gate_src isrc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gain 1
xgate_src_diode gate_src gate_src vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull_ng1 ng gate_src vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four diode units, gain 4
xpull_ng2 ng gate_src vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull_ng3 ng gate_src vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull_ng4 ng gate_src vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SINK LIMIT
* The same for p2, from the sense device in p2's well
xref_snk1 isnk bn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ four bn units, 40 uA, onset 2 mA
xref_snk2 isnk bn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xref_snk3 isnk bn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xref_snk4 isnk bn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdiode_snk isnk isnk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsteer_snk1 csg isnk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gain 2
xsteer_snk2 csg isnk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* n1 can lift pg no higher than one Vgs below vdd, so the excess also lifts pg directly.
xgate_snk gate_snk isnk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgate_snk_diode gate_snk gate_snk vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull_pg1 pg gate_snk vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gain 4
xpull_pg2 pg gate_snk vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull_pg3 pg gate_snk vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull_pg4 pg gate_snk vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends sitbias_limit
