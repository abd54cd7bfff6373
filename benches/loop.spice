* The testbenches instantiate the product's loop level as dut. Each product has a folder of
* testbenches whose decks are links to the same files, with its own loop.spice beside them.
.include ../cells/sitbias.spice

.subckt dut vdd vss agnd vddl en rng ibias vin out sense ncs ncs_hi
xloop vdd vss agnd vddl en rng ibias vin out sense ncs ncs_hi sitbias_loop
.ends dut
