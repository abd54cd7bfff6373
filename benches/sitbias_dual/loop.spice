* sitbias_dual's loop level as dut, for the links to the testbenches in this folder
.include ../../cells/sitbias.spice
.include ../../cells/sitbias_dual.spice

.subckt dut vdd vss agnd vddl en rng ibias vin out sense ncs ncs_hi
xloop vdd vss agnd vddl en rng ibias vin out sense ncs ncs_hi sitbias_dual_loop
.ends dut
