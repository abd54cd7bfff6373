.subckt sitbias_divider out fb ref vss

* Sixteen equal half units, drawn in one row as seven upper, the two lower, seven upper,
* so that both legs share the row's centroid. Each is 10 kOhm at 325 ohm/sq with 0.12 kOhm
* of head, and the two units of the lower leg hold 497 um2 of body for 0.09% sigma. The lower
* leg ends on ref, which the top level runs to agnd, so that no supply current flows in it.
* The row is drawn in one n-well tied to ref, so every unit's body is ref and the poly's body
* capacitance returns to agnd. vss is only the substrate tap ring outside the well.

* UPPER LEG
xupper1 out mid1 ref sky130_fd_pr__res_high_po w=2.85 l=87.165
xupper2 mid1 mid2 ref sky130_fd_pr__res_high_po w=2.85 l=87.165
xupper3 mid2 mid3 ref sky130_fd_pr__res_high_po w=2.85 l=87.165
xupper4 mid3 mid4 ref sky130_fd_pr__res_high_po w=2.85 l=87.165
xupper5 mid4 mid5 ref sky130_fd_pr__res_high_po w=2.85 l=87.165
xupper6 mid5 mid6 ref sky130_fd_pr__res_high_po w=2.85 l=87.165
xupper7 mid6 mid7 ref sky130_fd_pr__res_high_po w=2.85 l=87.165
xupper8 mid7 mid8 ref sky130_fd_pr__res_high_po w=2.85 l=87.165
xupper9 mid8 mid9 ref sky130_fd_pr__res_high_po w=2.85 l=87.165
xupper10 mid9 mid10 ref sky130_fd_pr__res_high_po w=2.85 l=87.165
xupper11 mid10 mid11 ref sky130_fd_pr__res_high_po w=2.85 l=87.165
xupper12 mid11 mid12 ref sky130_fd_pr__res_high_po w=2.85 l=87.165
xupper13 mid12 mid13 ref sky130_fd_pr__res_high_po w=2.85 l=87.165
xupper14 mid13 fb ref sky130_fd_pr__res_high_po w=2.85 l=87.165

* LOWER LEG
xlower1 fb low1 ref sky130_fd_pr__res_high_po w=2.85 l=87.165
xlower2 low1 ref ref sky130_fd_pr__res_high_po w=2.85 l=87.165

* DUMMIES
* Both ends go to the well's own taps, so no vss metal runs inside the well.
xdummy1 ref ref ref sky130_fd_pr__res_high_po w=2.85 l=87.165
xdummy2 ref ref ref sky130_fd_pr__res_high_po w=2.85 l=87.165

.ends sitbias_divider
