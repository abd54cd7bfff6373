.subckt sitbias_bias vdd vss ibias pd_lv pd pdb bp bpc bn bnc

* REFERENCE
xmpref  pref_mid bp   vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ bp unit, gm/ID 10 at L=1 (pfet tt), 0.93 uA/um
xmpcref bp       bpc  pref_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ bpc unit, same device as the unit above

* bpc is taken 44 kOhm below bp, so the unit keeps Vdsat + 0.15 V less the cascode's body effect.
* A resistor rather than a diode branch, because it sets bpc from the ibias current alone.
xrpref1 bp      pref_r1 vss sky130_fd_pr__res_high_po w=2.85 l=95 $ 325 Ohm/sq, 4 x 11 kOhm
xrpref2 pref_r1 pref_r2 vss sky130_fd_pr__res_high_po w=2.85 l=95
xrpref3 pref_r2 pref_r3 vss sky130_fd_pr__res_high_po w=2.85 l=95
xrpref4 pref_r3 bpc     vss sky130_fd_pr__res_high_po w=2.85 l=95

* IBIAS INPUT
* The switch is a common-gate device under a quiet, vss-referenced gate, so the pin and its
* capacitance stay still when vdd moves. A pin that followed vdd (gate at pdb) drew its
* capacitive current through the reference and cost 15 dB of supply rejection at 1 MHz. A gate
* at en would hold the pin below 0.6 V at ss_cold, too low for a cascoded sink.
xmswitch bpc sw_gate ibias vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ saturated, gm/ID 12 at L=1 (nfet tt)

* Three stacked diodes set the gate near 3 V at a few uA from a long PMOS that pd turns off.
xmgate_up sw_gate pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 2 uA, high output resistance
xmclamp1 sw_gate sw_gate clamp1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 2 uA each, near gm/ID 18 at L=1 (nfet tt)
xmclamp2 clamp1 clamp1 clamp2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmclamp3 clamp2 clamp2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcgate sw_gate vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, holds the gate above the stack's pole
xmgate_pd sw_gate pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgate_lv sw_gate pd_lv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the switch open from vddl alone

* NMOS LINES
xmpsrc  nsrc_mid bp  vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one bp unit, 10 uA
xmpcsrc bnc      bpc nsrc_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one bpc unit

xrnref1 bnc     nref_r1 vss sky130_fd_pr__res_high_po w=2.85 l=100 $ 3 x 11.5 kOhm, Vdsat + 0.15 V on the bn unit
xrnref2 nref_r1 nref_r2 vss sky130_fd_pr__res_high_po w=2.85 l=100
xrnref3 nref_r2 bn      vss sky130_fd_pr__res_high_po w=2.85 l=100

xmncref bn       bnc nref_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ bnc unit, gm/ID 15 at L=1 (nfet tt), 0.64 uA/um
xmnref  nref_mid bn  vss      vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ bn unit, Vdsat 0.09 V at the same point

* POWER-DOWN PULLS
xmpullbp  bp  pdb   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, off in use
xmpullbpc bpc pdb   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpullbn  bn  pd    vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlowbn   bn  pd_lv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpullbnc bnc pd    vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlowbnc  bnc pd_lv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BYPASS
* MIM rather than MOS capacitors, because bn and bp sit barely above threshold at gm/ID 15 and 10.
xcbp  bp  vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=2 $ 10 pF, thirty times the gate-drain load on bp
xcbpc bpc vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=25 m=2
xcbn  bn  vss sky130_fd_pr__cap_mim_m3_1 w=30 l=25 m=2
xcbnc bnc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=25 m=2

* WIRE LOADS
cwirebp  bp  vss 50f $ estimate, line routed across the driver
cwirebpc bpc vss 50f $ estimate
cwirebn  bn  vss 50f $ estimate
cwirebnc bnc vss 50f $ estimate

.ends sitbias_bias
