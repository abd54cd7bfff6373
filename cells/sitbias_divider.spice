.subckt sitbias_divider out fb ref vss

* Sixteen equal half units, drawn in one row as seven upper, the two lower, seven upper,
* so that both legs share the row's centroid. Each is 10 kOhm at 325 ohm/sq with 0.12 kOhm
* of head, and the two units of the lower leg hold 497 um2 of body for 0.09% sigma. The lower
* leg ends on ref, which the top level runs to agnd, so that no supply current flows in it.

* UPPER LEG
xupper1 out mid1 vss sky130_fd_pr__res_high_po w=2.85 l=87.165
xupper2 mid1 mid2 vss sky130_fd_pr__res_high_po w=2.85 l=87.165
xupper3 mid2 mid3 vss sky130_fd_pr__res_high_po w=2.85 l=87.165
xupper4 mid3 mid4 vss sky130_fd_pr__res_high_po w=2.85 l=87.165
xupper5 mid4 mid5 vss sky130_fd_pr__res_high_po w=2.85 l=87.165
xupper6 mid5 mid6 vss sky130_fd_pr__res_high_po w=2.85 l=87.165
xupper7 mid6 mid7 vss sky130_fd_pr__res_high_po w=2.85 l=87.165
xupper8 mid7 mid8 vss sky130_fd_pr__res_high_po w=2.85 l=87.165
xupper9 mid8 mid9 vss sky130_fd_pr__res_high_po w=2.85 l=87.165
xupper10 mid9 mid10 vss sky130_fd_pr__res_high_po w=2.85 l=87.165
xupper11 mid10 mid11 vss sky130_fd_pr__res_high_po w=2.85 l=87.165
xupper12 mid11 mid12 vss sky130_fd_pr__res_high_po w=2.85 l=87.165
xupper13 mid12 mid13 vss sky130_fd_pr__res_high_po w=2.85 l=87.165
xupper14 mid13 fb vss sky130_fd_pr__res_high_po w=2.85 l=87.165

* LOWER LEG
xlower1 fb low1 vss sky130_fd_pr__res_high_po w=2.85 l=87.165
xlower2 low1 ref vss sky130_fd_pr__res_high_po w=2.85 l=87.165

* DUMMIES
xdummy1 vss vss vss sky130_fd_pr__res_high_po w=2.85 l=87.165
xdummy2 vss vss vss sky130_fd_pr__res_high_po w=2.85 l=87.165

.ends sitbias_divider
