Design review
=============

The plan was reviewed before any circuit was drawn, by reading the specification
and the plan and working each case by hand. A second review of the plan followed
later, and a third covered the drawn core (L rows). The H rows are margins and
statements found wrong on the first landing by runs outside the project's own
testbenches, and the K rows came from reading the drawn core and from such runs on
it. The A rows came from a review of the plan to return the gain stage and the
divider's body to agnd, and the C rows from a review of the plan for the output
current limit, both worked by hand. The V rows came from a review of the plan to split
the two-range variant into a product of its own, sitbias_dual, worked by hand. The table keeps every finding, what was done about it, and the bench, row,
planted fault or run that shows it. Runs outside CI are ``make offset300`` and
``make crossings``, whose report is doc/crossings.md.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - During the vdd ramp (ss_cold, ff_cold) the chip's bias sink biases the
       mirror tree before any power-down pull acts, and the output follows n2's
       gate up to 0.3 to 0.5 V.
     - high
     - A series NMOS in the ibias input opens the reference path in
       power-down. Its gate is pulled to vss by pd and by pd_lv, and is fed by a
       PMOS that pd turns off, so the switch stays open while the latch is in
       power-down or vddl is up with en low. pd_lv also drives NMOS pulls on n2's
       gate, bn, the CS gate and ncs from the moment vddl is up. p2's gate is
       shorted to the output in power-down (see doc/failures.md).
     - held_off row at every corner and at vdd of 4.5 and 5.5 V (startup
       bench), which also prints the peaks of n2's gate and pd during the ramp.
   * - R2
     - Quiescent current read with the probe model pushing 0.9 mA into the
       output reads low, so an output pair idling at three times its size
       would pass.
     - high
     - The func bench holds the probe model's current at zero by a bench
       factor during its idle window and prints the probe current there.
     - iq row (func bench); planted fault iq_24x, with n2 and p2 built from 24
       copies, fails it at 1.60 mA.
   * - R3
     - A 20 um2 input pair gives 11.9 mV of 3-sigma offset with the mirror.
     - medium
     - Pair devices of 96 um2. The mirror is 162 um2 at gm/ID 14, not gm/ID 6,
       because at gm/ID 6 its Vgs put the pair in triode at ss_hot and the
       lowest input (see H2). The measured 3-sigma offset is 6.7 mV.
     - offset_3sigma stretch row, 30 samples at tt. ``make offset300`` ran the dc
       testbench over 300 samples at tt: offset within -6.2 and +6.2 mV at 3
       sigma, gain 7.981 to 8.019 (diamond and divider extracted).
   * - R4
     - At ss_cold, 1.5 V and -1 mA, p2's gate sits near 0.1 V and n1's sink
       leaves saturation if p2 is an ordinary device.
     - medium
     - p2 is sized for Vsg of at most 1.28 V at 1.1 mA at ss_cold, p1 is one
       eighth of it, and n1's sink has a saturation voltage of at most 0.1 V.
     - inl bench prints the Vds of n1's sink and the Vsg of p2 at the bottom of
       the ramp and the Vsd of p1's source at the top (0.236 V, 1.264 V and
       0.446 V at ss_cold, extracted diamond); inl row at ss_cold.
   * - R5
     - With vddl absent the level shifter comes up enabled.
     - medium
     - The latch is biased toward power-down by a capacitor from pd to vdd, one
       from pdb to vss and weak leakers. vddl must be present before en.
     - held_off row (startup bench, whose sequence raises vddl 10 us after
       vdd).
   * - R6
     - The shifter's hardest flip (slow NMOS at -20 C and vddl of 1.62 V
       against fast PMOS at 5.5 V) was never simulated.
     - medium
     - Pull-downs sized for at least twice the pull-up's strength. With slow
       NMOS and fast PMOS (the kit's fs), -20 C, 5.5 V and the gate at 1.62 V
       a pull-down carries 2.5 times the pull-up's current (4.0 times with the
       kit's sf, which was the corner first used and is the easy skew, see H1).
     - wake and held_off rows at both supply extremes; the startup and wake_ncs
       testbenches at fs, -20 C, 5.5 V, vddl 1.62 V (doc/crossings.md, from
       ``make crossings``): wake 2.93 us, output at most 48 mV before en.
   * - R7
     - ncs floats in power-down, so a wake can start with n2 driven to the rail
       and the output above 3.0 V.
     - medium
     - ncs is pulled to vss with the CS gate. wake_us is taken at the last exit
       from the 1% band and the peak after en is printed.
     - wake row; the wake_ncs testbench, which starts with ncs at vdd in
       power-down, at ff_cold, ss_hot and fs, -20 C, 5.5 V, vddl 1.62 V
       (doc/crossings.md). ncs is below 0.1 mV at en and the output peaks at
       2.26 V.
   * - R8
     - Budget errors: the fb node pole is 12 to 16 MHz, the deep n-well couples
       about 0.3 pF into out, each divider unit needs 370 um2, and the ibias pin
       had no capacitance.
     - low
     - Budget figures corrected. The ibias sink carries 1 pF in every
       testbench.
     - phase_margin and gain rows; stb and psr benches.
   * - S1
     - A series NMOS gated by en (1.62 V at low vddl) holds the ibias pin near
       0.6 V at ss_cold, while a cascoded NMOS sink in the same devices needs
       about 1.1 V. An ideal bench sink hid this.
     - high
     - The series switch is a common-gate NMOS whose gate is held near 3.5 V by
       a diode stack and a capacitor to vss, so the pin sits at 1.63 to 2.36 V
       over the corners and crossings and does not follow vdd. A gate at pdb
       was tried first and let the pin's 1 pF feed supply ripple into the
       reference. Every testbench draws ibias
       through a cascoded kit NMOS mirror that needs Vgs + Vdsat, and the README
       states the pin's range.
     - ibias_headroom row (dc bench, pin voltage at every corner), and every
       row, since each bench biases the driver through that sink.
   * - L1
     - The divider's block-alone row, every one of 30 samples within 0.1% of 8,
       holds with a probability of about 1e-4, because the ratio's sigma is
       0.09%.
     - high
     - The row asks for every sample within 0.5% of 8, the divider's share of
       the 1% gain budget.
     - ratio and ratio_mismatch rows of signoff/divider.toml, on the extracted
       divider: 8.000 at the four corners, 7.987 to 8.015 over 30 samples at tt.
   * - L2
     - Extraction renumbers the diamond's devices, so the inl testbench's
       operating-point probes vanish and the inl row fails at every corner.
     - high
     - The inl testbench reads the diamond's headroom from labelled nets: the
       sink's Vds is v(pg), p2's Vsg is v(out) - v(pg) and the source unit's
       Vsd is vdd - v(ng). ng, pg and out are labelled in the diamond's top
       cell, and pg is now a port.
     - inl row at every corner on the extracted diamond; diamond_supply row of
       signoff/diamond.toml.
   * - L3
     - The model's closed-loop .noise run includes two fully-on
       nfet_g5v0d10v5 in the level shifter, to which the kit gives negative
       thermal noise.
     - medium
     - The model testbench runs .noise with one summary point, so ngspice
       saves every device's density. The model sums and integrates them
       itself, prints the largest contributions once, and leaves out only a
       level shifter device whose density is negative or undefined; such a
       density anywhere else voids the run. In the run of 2026-12-23 no
       device went negative at the four corners, so nothing was left out.
     - model testbench at every corner; unit tests of the integration with
       known white and 1/f spectra and of the left-out and refused devices.
   * - L4
     - Extraction carries the deep n-well pocket junctions only as linear
       capacitance under diffusion and taps, about half of the kit's diode.
     - low
     - The pocket and deep n-well diodes moved out of sitbias_diamond into
       sitbias_core, at the areas and perimeters that the drawing script
       prints (n2 pocket 1282 um2, n1 pocket 204 um2, deep n-well 1798 um2),
       so the extracted runs count both.
     - held_off, supply_step and psrr rows with the drawn diamond.
   * - L5
     - The planned order D U U U L U U U U D does not cancel a gradient, and
       one alternate-end strap would short a chain node to fb or vss.
     - low
     - Sixteen half-length units in the order dummy, seven upper, two lower,
       seven upper, dummy. Links that meet a lower unit's head run in met2.
     - LVS of the divider; gain and gain_mismatch rows; the planted fault
       divider_fb_tap, which moves the fb tap one unit along the row and fails
       LVS.
   * - L6
     - The diamond's netlist still declares pdb, so a layout drawn to the plan
       has no pdb label and extraction stops.
     - low
     - pdb is dropped from sitbias_diamond and en from sitbias_bias, with their
       instances.
     - LVS of the diamond (signoff/diamond.toml).
   * - H1
     - The crossings read the kit's skewed corners backwards. For g5v0d10v5 the
       kit's sf file gives a fast NMOS (vth0 -45 mV) and a slow PMOS (\|vth0\|
       +80 mV), so the crossing described as slow NMOS and fast PMOS was the
       opposite, and the real worst skews were never run.
     - medium
     - Crossings are named by what their devices do, and both skews run at
       4.5 V and 85 C and at 5.5 V and -20 C. They run through signoff sim on
       their own configuration, so the drawn blocks are simulated extracted.
     - ``make crossings``, whose report is doc/crossings.md.
   * - H2
     - With slow NMOS and fast PMOS (the kit's fs), 4.5 V and 85 C, the OTA
       pair keeps 43 mV of Vsd - Vdsat at the lowest input, 26 mV in the worst
       of 30 samples, where the nonlinearity rises to 1.34 mV.
     - medium
     - The mirror moves to gm/ID 14 (w=54 l=3) and the CS stage to ten times
       its W/L at L=2 (w=360 l=2), with a 38.3 um Miller capacitor. The worst
       of 30 samples keeps 0.132 V, and supply rejection improved (three
       recorded attempts in doc/failures.md).
     - ota_margin testbench with 30 samples at that crossing and the inl
       testbench at the four skews, both in ``make crossings``; psrr_10k,
       psrr_1meg, supply_step and offset_3sigma rows.
   * - H3
     - The README's ibias pin range was wrong. With fast NMOS and slow PMOS
       (the kit's sf), 4.5 V and 85 C, the pin sits at 1.631 V, below the
       stated 1.74 V.
     - low
     - The README states the range measured over the corners and every
       crossing, 1.63 to 2.36 V, so the chip's sink must work down to 1.6 V.
       The clamp was not raised. Every pin voltage above it would come out of
       the switch's own Vds at 4.5 V, which is 0.55 V at ss_cold (bpc at
       2.67 V, pin at 2.12 V, dc testbench).
     - ibias_headroom row (at least 1.5 V at every corner); the dc testbench at
       every crossing in ``make crossings``.
   * - H4
     - The model's noise kept only MOSFETs. Resistors and diodes, named
       onoise_r and onoise_d, were dropped.
     - low
     - The reader counts every generator that ngspice names.
     - model_noise row, within 10% of onoise_spectrum to 1 MHz; reader unit
       tests.
   * - H5
     - Supply rejection and held off were given without conditions.
       Sourcing 1 mA at 3.0 V lowers rejection, and a faster vdd ramp
       raises held off.
     - low
     - Each figure names its testbench's conditions.
     - psr and startup testbenches.
   * - K1
     - The divider's lower end returns to the core's vss, so any drop on vss
       reaches out multiplied by 7. p2's 1.1 mA along the diamond's vss rail
       moves out with the probe current, and ground noise from the logic
       reaches out with a gain of 7.
     - high
     - The divider's lower end is its own port, ref, drawn as a labelled met2
       riser, and the top level's new agnd pin runs to it as a Kelvin line.
       Every testbench returns the DAC and the load to agnd. Ground rejection
       at 1 MHz was then 2.65 to 3.76 dB, because the Miller capacitor makes
       the common-source stage follow its own source above the loop's
       bandwidth. The OTA's NMOS devices and the divider's body were later
       returned to agnd as well (A1 to A3), which lifts it to 35.9 to
       37.8 dB with the current limit in place.
     - ground testbench: ground_shift row (4.3 to 8.5 uV against 1 mV),
       ground_rejection_10k row (72.3 to 75.4 dB against 60 dB) and
       ground_rejection_1meg row (35.9 to 37.8 dB against 30 dB), signoff run
       of 2026-12-23; the planted fault divider_ref_to_vss, which returns ref
       to vss and fails ground_shift at 7.25 to 7.36 mV; LVS of the divider
       (signoff/divider.toml).
   * - K2
     - n1 and p1 do not share the output units' surroundings: their well edges
       sit 1.5 um away with no neighbour at the output pitch, and their
       centroids lie 25 and 66 um from their rows' centres.
     - medium
     - Not yet mended. The limit's sense devices were added at the start of
       each output row, pitched and oriented as its units, but the rows were
       not split. The diamond is to be redrawn with each output row in two
       halves, its follower at the centre and dummies beside it and at the
       row's ends, when every leaf is drawn.
     - To come: the diamond's row and LVS in signoff/diamond.toml after the
       redraw.
   * - K3
     - out is the probe pad, yet the out-sourced pulls put n+ at out in bare
       substrate 2 um from the sink, and p2's n-well at out has no guard. out
       below -0.6 V injects into the substrate, and with the chip unpowered
       out above vdd + 0.6 V back-powers vdd.
     - medium
     - The junctions are not yet guarded: the pulls are to move into n1's
       pocket or be ringed, and p2's well is to get a guard, when every leaf
       is drawn. The testbench part is done. The pad testbench forces out
       through 10 Ohm from -0.7 V to vdd + 0.7 V, enabled and in power-down,
       and the pad_off testbench holds out with the probe model while every
       supply is at 0 V. Each prints out's voltage and the current into every
       pin. With the driver enabled the current limit holds beyond either rail
       (C1 to C5). In power-down below vss the pulls and the sink inject 0.20
       to 2.16 mA into the substrate, and unpowered the probe drives 0.994 to
       0.997 mA into vdd through n2's drain junctions and pocket, with out at
       0.57 to 0.76 V. The datasheet's absolute maximum for out is 0.3 V
       beyond either rail. p2's well sidewall at out now stands in sitbias_core
       as a junction estimate, and the pockets' forward current is understated
       by their folded estimates, which the datasheet states.
     - pad and pad_off testbenches (signoff run of 2026-12-23, diamond
       extracted): rows limit_below_vss (0.51 V against at least 0.3 V),
       limit_above_vdd (0.54 V against 0.3 V), pad_low_voltage_pins and
       pad_off_low_voltage_pins (en, vin and vddl at most 31 pA against
       1 uA); the datasheet's absolute-maximum and probe-pad tables. The
       guards are to come with the drawing of every leaf.
   * - K4
     - In power-down n2's gate sits at vss while its drain sits at vdd, so its
       oxide sees the whole supply, the device's 5.5 V rating with no room for
       the 200 mV ripple.
     - low
     - The gate is not parked higher, because the pulls and the level shifter
       see the whole supply in either state as well. The datasheet's absolute
       maximum rating limits vdd, ripple included, to 5.5 V.
     - oxide testbench and oxide_powerdown row: with vdd at 5.7 V the largest
       gate-oxide voltage of any of the 197 MOSFETs is 5.70 V at every corner,
       so no gate sees more than the supply.
   * - A1
     - A parked 10 mA stage would hang its follower gates from ncs to a
       rail. At rng low, 3 to 8 pF from ncs to vss against ncs's 1.1 kOhm
       at 1 MHz would move ncs by about 0.057 of the ground bounce, and
       ground rejection at 1 MHz would fall to about 28 dB.
     - high
     - Not yet built, because the 10 mA stage is not. Its parked follower
       gates are to be cut from ncs by series switches, or bootstrapped, so
       that ncs sees at most 4 pF to either rail in all.
     - To come with the 10 mA stage: ground_rejection_1meg at rng low with
       the high stage present, at every corner, and printed at rng high.
   * - A2
     - An OTA without vss would hide a missing deep n-well. With the deep
       n-well left out under the agnd pocket its p-taps tap the substrate,
       Magic names the substrate agnd and LVS matches, while in silicon agnd
       joins every vss tap.
     - medium
     - sitbias_ota keeps its vss port for the p+ ring outside its deep n-well
       ring and the substrate ties of its PMOS wells. Until the OTA is drawn
       no device of its schematic connects to vss.
     - To come with the OTA's drawing: LVS of the drawn OTA, and a planted
       layout fault that removes that deep n-well.
   * - A3
     - The oxide testbench tied agnd to vss. In power-down at 5.5 V with
       0.2 V of ripple and agnd 50 mV below vss, the CS-gate and ncs pulls
       see pd at 5.7 V over a source at -0.05 V, 5.75 V across the oxide.
     - low
     - The oxide testbench runs a second operating point with agnd 50 mV
       below vss, and the datasheet's absolute maximum for vdd is taken from
       the lower of vss and agnd, so vdd with its ripple stays at or below
       5.45 V above vss when agnd sits at the bottom of its range.
     - oxide testbench, figure oxide_agnd_low_max_v, printed and not gated:
       5.75 V at every corner, on 15 devices (the OTA's pulls and the
       diamond's pulls at out), signoff run of 2026-12-23.
   * - C1
     - A limit that only pulls the output gate back overshoots on release.
       During a short to vss the CS gate sits at vss and ncs at vdd, so on
       release out charges toward vdd - Vgs(n2) and the loop regains control
       only after ncs has slewed several volts, an overshoot of at least
       1.4 V.
     - high
     - sitbias_limit mirrors the excess of each sense device's current over
       its reference into the CS gate, with a gain of 2 against the pair's
       20 uA, so the Miller capacitor holds ncs at the limit during the short.
       On release out follows ncs at the loop's own slew rate.
     - short_recovery row: no overshoot at any corner after a 100 us short to
       vss or to vdd, and short_settling, out within 0.44 uV of its level from
       10 to 50 us after release against 1 mV (short testbench, signoff run of
       2026-12-23, diamond extracted).
   * - C2
     - The short rows had no time base. The 50 pF and the output pair drive
       a fresh short far above the limit until the gates have moved, so a
       peak reading fails every corner and a plain mean hides the pulse.
     - medium
     - The rows take the mean from 1 us after the short closes, and the
       testbench prints the peak and the time above 5 mA. The excess also
       pulls n2's and p2's gates directly with a gain of 4, sized to move
       them within about 10 ns.
     - short_source (3.33 to 3.74 mA) and short_sink (2.93 to 3.07 mA)
       against 5 mA; peaks of 31.8 to 47.2 mA, above 5 mA for 8 to 14 ns
       (short testbench, same run); short_ringing, the current's reversals
       from 1 us after closing, at most 0.018 mA against 0.25 mA, so the
       limit's own loop settles without ringing; planted layout fault
       limit_sense_gate, which draws the sense gate on out and fails
       short_source at 92 to 151 mA.
   * - C3
     - In the 10 mA range the two stages' limits add, and the 1 mA stage runs
       near its onset.
     - medium
     - Not yet built, because the 10 mA stage is not. The 1 mA stage's
       onset lies at 2.2 to 2.55 mA, and both stages' followers are to run at
       one current density, with thresholds from the bias current.
     - To come with the 10 mA stage: limit_onset_hi, short_source_hi and
       short_sink_hi.
   * - C4
     - The high stage's wells lag a short, leaving its NMOS sources below
       their own p-well.
     - low
     - Not yet built, because the 10 mA stage is not. Its wells are to be
       tied to out through some tens of ohms once the slow swing has ended.
     - To come with the 10 mA stage: short_source_hi with the well currents
       printed.
   * - C5
     - No row checked the limit's onset, so a soft onset hidden by the loop
       gain could act in ordinary operation.
     - low
     - The threshold is four bias units against a sense device at 1/50, an
       onset of about 2 mA that holds over process and temperature. Below it
       the limit's mirrors conduct nothing.
     - limit_onset row: out within 9.6 uV of its unloaded level with 1.5 mA
       drawn or pushed at 1.5, 2.25 and 3.0 V against 1 mV (limit testbench,
       same run), which also prints the onset, the first 100 uA step that moves
       out by 1 mV, at 2.2 to 2.6 mA.
   * - V1
     - The variant's CI time cannot hold: it reruns every run of the driver
       at rng low and adds the high range's, and the first build took 2545 s
       for CI.
     - high
     - Two configurations, so that the driver never runs the variant's
       rows. Every rng-low run of the variant converges by a plain operating
       point: the parked stage's state is set by its inputs alone, and its
       ramps are tied to their rails outside a range change (see
       doc/failures.md). The limit and pad testbenches take 100 and 50 steps
       instead of 200 and 100, with the same checks. The plan's 1.5 times the
       driver's time for each rng-low run is not met, with the reason in the
       README.
     - ``.ci/run`` prints each configuration's time against its budget. Timed
       ``signoff sim`` at tt and rng low of each shared testbench on both
       configurations (2026-12-23): no fallback in any of 47 runs, 1.4 to 2.2
       times the driver's time, 1.8 in all (README, sitbias_dual).
   * - V2
     - Testbenches that break the loop cannot reach the variant's loop once
       the core holds no 10 mA stage.
     - high
     - Each product has a loop level with the break points as ports (vdd vss
       agnd vddl en rng ibias vin out sense ncs ncs_hi), and each top is that
       level with sense on out and ncs_hi on ncs. Every testbench
       instantiates the loop level of its folder's loop.spice, and
       benches/sitbias_dual/ holds links to the same decks beside the
       variant's loop.spice.
     - phase_margin at rng low 84.7 deg and phase_margin_hi 83.8 deg with the
       10 mA probe's current drawn, local_pm_hi 68.2 deg and the model's
       bandwidth within 0.58% in signoff/sitbias_dual.toml (signoff run of
       2026-12-23), each read on the variant's own loop.
   * - V3
     - A short to vdd at rng low might turn on the parked p2 of the 10 mA
       stage.
     - low
     - The pulls on the 10 mA stage's gates left sitbias_limit; the stage has
       its own. The NMOS park of p2's gate could lift it no higher than about
       3.4 V, and the parked p2 did conduct with out forced to 4.5 V, so a PMOS
       park in p2's well now takes the gate to out (doc/failures.md).
     - In signoff/sitbias_dual.toml at rng low (signoff run of 2026-12-23):
       short_sink 3.07 mA at worst, as in the driver, and an overshoot of
       0.018 mV after release (short_recovery); limit_above_vdd 0.54 V and limit_below_vss 0.38 V against 0.3 V
       (pad testbench, out forced from 0.7 V below vss to 0.7 V above vdd).
   * - V4
     - A shared file of own rows in signoff/ would stop the CI loop, which
       runs every configuration there.
     - low
     - The driver's own rows live in signoff/sitbias.rows.toml, which both
       configurations include, and the Makefile skips ``*.rows.toml`` as it skips
       ``*.limits.toml``.
     - ``.ci/run`` reaching and timing every configuration.
