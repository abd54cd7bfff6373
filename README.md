# sitbias

sitbias is a 5 V sweep driver for the Langmuir probe of a plasma-diagnostic sensor chip, on SKY130 with
g5v0d10v5 devices and res_high_po feedback resistors. It amplifies the 187.5 to 375 mV ramp of the chip's
1.8 V DAC by exactly 8 and drives the probe electrode from 1.5 to 3.0 V while the plasma draws between -1 and
+1 mA. Its 5 V rail is shared with the chip's logic, so supply rejection is its main figure.

```
 vdd 4.5-5.5 V ------------------------------------------------------------+
 ibias (10 uA out) --[ sitbias_bias ]---- bp bpc bn bnc ----> all stages   |
 en (vddl domain) ---[ sitbias_lshift ]-- pd pdb pd_lv -----> all pulls    |
                                                                           |
 vin --(+)[ sitbias_ota ]--ncs--[ sitbias_diamond ]--+-- out --> probe, 50 pF
        (-)  PMOS pair, mirror,  | p1 n1 followers   |
         |   Miller CS stage     | n2 p2 output pair |
         |      ^ CS gate        | sense devices     |
         |      |                |  | isrc isnk      |
         |   [ sitbias_limit ]<--+--+ ng pg          |
         |                                           |
         +------fb------[ sitbias_divider 14 : 2 ]---+
         |                        |
 agnd (DAC ground) --+------------+ ref, the divider's n-well
                     +-- the OTA's NMOS pocket
```

The error amplifier has a PMOS input pair with an NMOS mirror load, followed by an NMOS common-source stage
with a cascoded PMOS load and a Miller capacitor. It drives a MOS diamond buffer: the PMOS follower p1 and
the NMOS follower n1 set the gates of the NMOS output follower n2 and the PMOS output follower p2. Because n2
is 8 copies of n1 and p2 is 8 copies of p1, with all four bodies tied to source, the output pair idles at 8
times the follower current at any output level. n1 and n2 sit in their own p-wells in deep n-well. The
resistive divider of sixteen equal res_high_po half units, fourteen above fb and two below, closes the loop
with a gain of 8. Its lower end, ref, returns on its own line to agnd, the DAC's ground, so the drop that the
output current makes on vss stays out of the gain. The OTA's NMOS devices and its nulling resistor sit in one
isolated p-well at agnd, and the divider's resistors in an n-well at ref. Above the loop's bandwidth the Miller
capacitor makes the output follow the node that the CS source returns to, so with both on agnd the chip's
ground bounce on vss stays off the probe at 1 MHz as well.

The output current is limited in both directions, because the probe can touch the chamber wall or be shorted
by an arc. A sense device at 1/50 of each output device shares its gate, source and well, and sitbias_limit
compares its current with four units of the bias current. Below that threshold the limit conducts nothing.
Above it the excess is mirrored into the CS gate, so that the Miller capacitor holds ncs at the limit, and also
pulls n2's or p2's gate directly, which keeps the limit holding when out is forced beyond a rail. A short
through 10 Ohm to either rail then draws at most a few milliamps, and out returns to its level without
overshoot when it is released.

The diamond with its output pair and the limit's sense devices, and the divider, are drawn, because their
matching, wells and wiring set the gain, the idle current, the limit's ratio and the supply rejection. Every
row is simulated with both blocks extracted. The OTA, bias block, level shifter and sitbias_limit are
schematic.

A second product, sitbias_dual, adds a 10 mA range for larger probes. It is built from the same leaves and
is described in its own section below, after the driver's.

A Python model of the loop (sitbias/model.py) takes its parameters from block runs at each corner and agrees
with the transistors' closed-loop bandwidth within 0.7%. It runs full 10 ms sweeps into the probe model and
reports how supply ripple, ramp nonlinearity and noise move the fitted electron temperature. doc/datasheet.md
is the product's datasheet.

## Ports

| Port | Direction | Range | Notes |
|---|---|---|---|
| vdd | supply | 4.5 to 5.5 V | shared with the chip's logic |
| vss | ground | 0 V | the analog section's own ground pad, never the logic's; the bias block, diamond and level shifter return here (see Ground and supply limits) |
| agnd | reference | within 50 mV of vss | the DAC's ground, run as a Kelvin line to the divider's lower end and the OTA's pocket; carries a constant 134 to 140 uA at 2.25 V and none of the probe's current |
| vddl | supply | 1.62 to 1.98 V | enable domain; must be up before en rises |
| en | input | 0 or vddl | high drives the probe, low powers down |
| ibias | bias | 10 uA drawn out of the pin | by the chip's sink, which returns to vss, not agnd; the pin sits at 1.63 to 2.36 V with 10 uA over the corners and crossings, so the sink must work down to 1.6 V; 0 V in power-down |
| vin | input | 187.5 to 375 mV | DAC ramp |
| out | output | 1.5 to 3.0 V, -1 to +1 mA | probe electrode and 50 pF; returned to vss through the 160 kOhm divider in power-down |

## Results

The table comes from spec/table.md of `signoff run signoff/sitbias.toml --only spec` (run of 2026-12-24 on
this revision, every row met). The whole run on the revision before (2026-12-23) gave the same figures for every
row that it had, and ended SIGNOFF PASS with its DRC, LVS and planted faults. In the rows marked "extracted core" the diamond and the divider are simulated from
their extracted layouts (capacitance only), and the OTA, bias block, level shifter and sitbias_limit from their
schematics, with junction areas and estimated wire loads. Rows marked "model" come from sitbias/model.py, whose parameters
the model testbench takes from block runs with the same netlists. Rows run at tt, ss_hot, ss_cold and ff_cold,
with 30 mismatch samples at tt for the gain and offset rows.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Closed-loop gain | 7.92 to 8.08 V/V | 7.9992 V/V | ss_hot | extracted core |
| Gain over 30 mismatch samples | 7.92 to 8.08 V/V | 7.984 to 8.016 V/V | tt | extracted core |
| Phase margin into 50 pF, out of 1.5, 2.25, 3.0 V | at least 50 deg | 85.2 deg | ss_hot, 3.0 V | extracted core |
| Closed-loop -3 dB bandwidth | at least 500 kHz | 663 kHz | ss_hot | extracted core |
| Ramp nonlinearity into the probe model | at most 10 mV | 0.012 mV | ss_hot | extracted core |
| Supply rejection at 10 kHz | at least 40 dB | 83.3 dB | ss_hot, 2.25 V, no load | extracted core |
| Supply step, 200 mV at 1 MHz | at most 20 mV | 9.6 mV | ss_hot | extracted core |
| Quiescent supply current | at most 1.2 mA | 0.721 mA | tt | extracted core |
| Sweep error into the probe model (tt alone) | at most 50 mV | 5.0 mV | tt | extracted core |
| Sweep error into the probe model | at most 50 mV | 6.3 mV | ss_hot | extracted core |
| Wake time to 1% | at most 20 us | 3.70 us | ss_cold, 4.5 V | extracted core |
| Output held off during power-up | at most 100 mV | 55.3 mV | ss_hot, 5.5 V, vdd ramp of 10 us | extracted core |
| Model bandwidth against transistors | at most 10% | 0.66% | ss_cold | model and extracted core |
| Supply rejection at 1 MHz (stretch) | at least 30 dB | 36.9 dB | ss_hot, 2.25 V, no load | extracted core |
| Offset, 3 sigma of 30 samples (stretch) | within 10 mV | 6.8 mV | tt | extracted core |
| ibias pin voltage (own row) | at least 1.5 V | 1.84 V | ss_hot | extracted core |
| Model supply rejection at 1 MHz (own row) | at least 30 dB | 36.9 dB | ss_hot, 2.25 V, no load | model |
| Model Te error from 200 mV of supply ripple (own row) | within 0.5% | 0.0004% | tt, 1 MHz | model |
| Model output noise from 10 Hz to 1 MHz against ngspice's total, in power (own row) | within 10% | -0.27% | ss_hot | model and extracted core |
| Output shift from -1 to +1 mA with 1 Ohm in vss (own row) | at most 1 mV | 8.5 uV | ss_hot | extracted core |
| Ground rejection at 10 kHz, vss against agnd (own row) | at least 60 dB | 72.3 dB | ss_cold | extracted core |
| Ground rejection at 1 MHz (own row) | at least 30 dB | 35.9 dB | ss_cold | extracted core |
| Current in the agnd pin at 2.25 V (own row) | at most 200 uA | 139.7 uA | ff_cold | extracted core |
| Largest gate-oxide voltage in power-down, vdd at 5.7 V (own row) | at most 5.75 V | 5.70 V | every corner | extracted core |
| Output shift with 1.5 mA drawn or pushed at 1.5, 2.25 and 3.0 V (own row) | at most 1 mV | 0.0096 mV | ss_hot | extracted core |
| Mean current into a 10 Ohm short to vss, from 1 us after closing (own row) | at most 5 mA | 3.74 mA | ff_cold | extracted core |
| Mean current from a 10 Ohm short to vdd, the same way (own row) | at most 5 mA | 3.07 mA | ff_cold | extracted core |
| Overshoot after either 100 us short is released (own row) | at most 100 mV | 0 mV | every corner | extracted core |
| Distance from the level 10 to 50 us after release (own row) | at most 1 mV | 0.0004 mV | ss_hot | extracted core |
| Ringing of the short current from 1 us after closing (own row) | at most 0.25 mA | 0.018 mA | tt | extracted core |
| Forcing below vss through 10 Ohm that the limit still holds (own row) | at least 0.3 V | 0.51 V | ff_cold | extracted core |
| Forcing above vdd through 10 Ohm that the limit still holds (own row) | at least 0.3 V | 0.54 V | ss_hot | extracted core |
| Current in en, vin or vddl with out forced beyond a rail (own row) | at most 1 uA | 31 pA | ss_hot | extracted core |
| The same with the chip unpowered and the probe on out (own row) | at most 1 uA | below 1 fA | every corner | extracted core |

The own rows from the output shift with 1 Ohm in vss onwards are taken by the ground, oxide, limit, short and pad testbenches described below. The stability testbench puts the loop crossover at 601 to 931 kHz, with at least 27.3 dB of gain margin, over
the corners and the crossings (doc/crossings.md).

Each drawn block also signs off alone, with zero DRC errors in the kit's KLayout deck and Magic's rules, an LVS
match and one row on its extracted netlist at the same four corners (runs of 2026-12-23):

| Configuration | Row | Limit | Extracted | Cell |
|---|---|---|---|---|
| signoff/diamond.toml | diamond supply current at out = 2.25 V, no load | 0.3 to 0.8 mA | 0.551 to 0.580 mA | 144.4 x 81.5 um |
| signoff/diamond.toml | larger sense drain current, the limit's idle current (own row) | at most 20 uA | 8.63 to 9.09 uA | |
| signoff/divider.toml | v(out)/v(fb) at the four corners | 7.96 to 8.04 | 8.000 | 65.3 x 97.5 um |
| signoff/divider.toml | v(out)/v(fb), 30 samples at tt | 7.96 to 8.04 | 7.987 to 8.015 | |

The diamond's rows are its own: the output pair idles at 8 x 50 uA, the two followers draw 50 uA each and the
sense devices 1/50 of the pair's current, so by the same count a pair three times its size would draw about
1.3 mA. Below its onset the limit's mirrors conduct nothing and its reference devices carry only the sense
current, which is therefore the limit's idle current. The divider's 0.5% is its share of the 1%
gain budget. Its 30 samples in that run spread with a sigma of 0.092% of the ratio.

## Ground and supply limits

The divider's lower end, ref, returns to agnd on its own line, and agnd must be the DAC's ground. agnd carries
the OTA's tail and CS currents and the divider's, 134 to 140 uA at 2.25 V, and none of the probe's current,
which returns through vss alone. With 1 Ohm in series with the power vss, the output moves by 4.3 to 8.5 uV as
the probe current goes from -1 to +1 mA (ground testbench, signoff run of 2026-12-23, extracted core). With
the divider returned to vss instead, it moves by 7.25 to 7.36 mV (the planted fault divider_ref_to_vss in the
same run).

A signal between vss and agnd is rejected by 72.3 to 75.4 dB at 10 kHz and by 35.9 to 37.8 dB at 1 MHz (same
run). The limit's steering devices on the CS gate cost about 0.8 dB of that at 1 MHz (see doc/failures.md). Above the loop's bandwidth the Miller capacitor ties ncs to the CS gate, and the CS device then holds
ncs a fixed height above its own source. That source, the mirror and the divider's body therefore return to
agnd. With the OTA's agnd pin on vss the rejection at 1 MHz falls to 1.03 to 2.57 dB (the planted fault
ota_agnd_to_vss). The bias block, the diamond and the level shifter stay on vss, and so must the chip's ibias
sink.

The agnd line's own resistance R, from the pin to the DAC's ground, carries that constant current. It moves
the output by -0.94 to -0.98 mV for each Ohm, an offset, and because the divider's share follows the output it
also lowers the gain by 0.0036 to 0.0051% for each Ohm (the same run's ground testbench, which sweeps vin with
the line at 1 mOhm and at 1.001 Ohm). Both are 7 R times the current through the line, against 8 times the
input.

In power-down n2's gate is pulled to vss while its drain sits at vdd, and the pulls and the level shifter see
the whole supply in either state. With vdd at 5.7 V (5.5 V and the peak of 200 mV of ripple) the largest
gate-oxide voltage of the 197 MOSFETs is 5.70 V at every corner (oxide testbench, same run), so no gate sees
more than the supply, and 50 devices see all of it (counted from the tt table of that run). The OTA's pulls
have their source at agnd and the diamond's pulls at out, which the divider returns to agnd, so with agnd
50 mV below vss the same testbench finds 5.75 V at every corner, on 15 devices. The g5v0d10v5 gate oxide is
rated for 5.5 V, so vdd with its ripple must stay at or below 5.5 V above the lower of vss and agnd, which is
5.45 V above vss with agnd at the bottom of its range.

## Planted faults

Each planted fault is a patch that signoff applies to a copy of the project, and each must fail its row
(`signoff run` of 2026-12-23):

| Fault | Slip | Caught by | Figure under the fault |
|---|---|---|---|
| iq_24x | the output pair built three times too large, in the schematic and the drawing | iq | 1.61 mA at tt |
| model_bp_to_vss | bp's 10 pF bypass capacitor returned to vss instead of vdd | model_psrr_1meg | 6.5 to 11.6 dB over the corners |
| ota_agnd_to_vss | the OTA's agnd pin wired to vss in the core | ground_rejection_1meg | 1.03 to 2.57 dB over the corners |
| divider_ref_to_vss | the divider's lower end returned to vss instead of agnd | ground_shift | 7.25 to 7.36 mV over the corners |
| divider_fb_tap | the fb tap drawn one unit along the row | LVS of the divider | LVS fails; by count of units the ratio would fall to 16/10 = 1.6 |
| limit_sense_gate | the source-side sense device's gate riser drawn up to the out rail instead of down to n2's gate band | short_source | 92 to 151 mA over the corners |

## sitbias_dual, the two-range variant

sitbias_dual (cells/sitbias_dual.spice) is a second product for larger probes, which collect about ten times
the current. It is built from the driver's leaves: sitbias_core as in sitbias, a second sitbias_lshift that
brings rng to 5 V, the 10 mA stage sitbias_diamond_hi, and a second sitbias_limit for that stage. With rng high
the 10 mA stage, a second diamond driven from ncs in parallel with the first, adds an output pair ten times as
wide, sized for 11 mA at ss_cold. Both stages' followers run at one current density, so the 1 mA stage carries
about a tenth of the load. The stage limits itself: its sense devices, at about 1/450 of its pair, feed the
second sitbias_limit, which steers into the same CS gate as the first and pulls the stage's own gates.

While the stage is off (en or rng low) its p-wells sit at vss, its gates are parked at out and its follower
gates are cut from ncs. p2's gate has a PMOS park in p2's well beside the NMOS one, so that the parked p2 stays
off with out forced above vdd. The stage turns on and off over several microseconds, timed by two ramps: the
p-wells rise to out through source-follower ties, and only then do the followers' currents rise, a tenth
first, then the rest. Turning off runs the other way, and the gates are parked once the current ramp has come
down. Outside a range change each ramp is tied to its rail, and a window of about 22 us at tt that opens on each edge
of the range signal lets the ramps' currents alone move them. Every state of en and rng therefore has one DC
operating point set by the inputs, with nothing that the stage measures feeding back into its state. The
stage is schematic, with estimated junctions and wire loads at the variant's loop level.

| Port | Direction | Range | Notes |
|---|---|---|---|
| vdd, vss, agnd, vddl, en, ibias, vin | | | as in sitbias |
| rng | input | 0 or vddl | high selects the 10 mA range; static during a sweep, changed between sweeps; low when vddl is absent |
| out | output | 1.5 to 3.0 V, -1 to +1 mA with rng low, -10 to +10 mA with rng high | probe electrode and 50 pF; returned to vss through the 160 kOhm divider in power-down |

signoff/sitbias_dual.toml includes the locked limits and the driver's own rows (signoff/sitbias.rows.toml), so
every row of the table above runs again at rng low with the parked stage present, and adds the high range's
rows, the guard ground_rejection_1meg_low and the fault high_well_at_out. Its last run (`signoff run
signoff/sitbias_dual.toml` of 2026-12-23 on this revision, diamond and divider extracted, the 10 mA stage
schematic) met 47 of its 52 rows. The rows not met are listed in signoff/pending, so the run ends SIGNOFF OPEN.

At rng low every row of the driver is met with the parked stage present except held_off, which reads 148.19 mV
at ss_hot and 5.5 V against 100 mV (55.26 mV for the driver alone). The figures that moved most against the
driver's run: supply step 10.8 mV (9.6), ground rejection at 1 MHz 32.6 dB (35.9), forcing below vss that the
limit still holds 0.38 V (0.51). The high range's rows and the variant's own:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| gain_hi | 7.92 to 8.08 V/V | 7.9992 V/V | ss_hot | met |
| gain_hi_mismatch, 30 samples | 7.92 to 8.08 V/V | 7.984 to 8.016 V/V | tt | met |
| phase_margin_hi, no load and the 10 mA probe's current at 1.5, 2.25, 3.0 V | at least 50 deg | 83.8 deg | ss_hot, 3.0 V, loaded | met |
| bandwidth_hi | at least 500 kHz | 677 kHz | ss_hot | met |
| inl_hi, probe model at factor 10 | at most 10 mV | 0.012 mV | ss_hot | met |
| psrr_10k_hi | at least 40 dB | 79.1 dB | ss_hot, 2.25 V, no load | met |
| psrr_1meg_hi | at least 30 dB | 39.2 dB | tt, 2.25 V, no load | met |
| supply_step_hi | at most 20 mV | 20.6 mV | ss_hot | not met |
| iq_hi, both stages | at most 6 mA | 5.59 mA | tt | met |
| sweep_hi, probe model at factor 10 | at most 50 mV | 6.4 mV | ss_hot | met |
| held_off_hi, both power-up orders | at most 100 mV | 148.2 mV | ss_hot, 5.5 V, vdd first, vdd ramp of 10 us | not met |
| range_change, both edges | at most 50 mV | 32.7 mV | ff_cold | met |
| range_settling | at most 1 mV | 0.007 mV | ss_cold | met |
| limit_onset_hi, 15 mA drawn or pushed | at most 1 mV | 0.010 mV | ss_hot | met |
| short_source_hi, 10 Ohm to vss | at most 40 mA | 32.8 mA | ff_cold | met |
| short_sink_hi, 10 Ohm to vdd | at most 40 mA | 55.7 mA | ff_cold | not met |
| short_recovery_hi, overshoot | at most 100 mV | 0.001 mV | ss_hot | met |
| short_settling_hi | at most 1 mV | 0.0005 mV | ss_hot | met |
| ground_rejection_1meg_low, guard at rng low | at least 35 dB | 32.6 dB | ss_hot | not met |
| ground_rejection_1meg_hi (stretch) | at least 30 dB | 33.3 dB | ss_hot | met |
| local_pm_hi, the stage's own loop | at least 50 deg | 68.2 deg | ff_cold, 1.5 V | met |
| local_ringing_hi | at most 1 us | 0.035 us | ss_hot, 1.5 V | met |
| fault high_well_at_out | caught by held_off_hi | | | not caught: held_off_hi fails without it |

Each testbench that both products share converges at rng low by a plain operating point in sitbias_dual,
with no transient or source-stepping fallback in any run (`signoff sim CONFIG BENCH --corner tt --at rng=0`
on each configuration in turn, 8 cores, 2026-12-23, this revision). The plan asks that each such run take at
most 1.5 times the driver's same run. That is not met: the runs below take 1.4 to 2.2 times as long, 1.8 times
in all. The variant evaluates 319 MOSFETs against the driver's 193 at every Newton iteration, and needs 1.07
times its iterations in the dc testbench, because in the kit's HSPICE compatibility mode ngspice solves every
DC point from its start (doc/failures.md). The times are the sums of each run's own time, over the runs that
the two configurations share at tt:

| Testbench | Runs | sitbias | sitbias_dual | Ratio |
|---|---|---|---|---|
| dc | 31 | 172.8 s | 307.5 s | 1.78 |
| stb | 3 | 3.0 s | 5.9 s | 1.97 |
| ac | 1 | 0.7 s | 1.0 s | 1.43 |
| inl | 1 | 31.9 s | 60.8 s | 1.91 |
| psr | 1 | 0.6 s | 1.0 s | 1.67 |
| step | 1 | 3.8 s | 6.9 s | 1.82 |
| func | 1 | 4.4 s | 7.4 s | 1.68 |
| startup | 2 | 5.5 s | 12.3 s | 2.24 |
| ground | 1 | 6.8 s | 13.5 s | 1.99 |
| oxide | 1 | 0.5 s | 0.8 s | 1.60 |
| limit | 1 | 22.0 s | 44.0 s | 2.00 |
| short | 1 | 13.8 s | 25.7 s | 1.86 |
| pad | 1 | 25.5 s | 36.6 s | 1.44 |
| pad_off | 1 | 0.5 s | 0.8 s | 1.60 |
| all | 47 | 292 s | 524 s | 1.80 |


## Using the repository

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice, Magic,
netgen, KLayout, the sky130A PDK and Python 3.11. PDK_ROOT must name the folder that holds sky130A (here
/opt/pdk), and every command that simulates or draws needs it: `make signoff`, `make sim`, `make crossings`,
`make offset300` and the gm/ID tables. `make test` and `make datasheet` do not. `make deps` installs the Python
packages of requirements.txt; PlasmaPy 2025.8.0 is among them only for a unit test that checks the model's
swept-probe analysis.

Only a last line of SIGNOFF PASS is signed off. While rows or parts of the specification are still open they
are listed in signoff/pending, and a run ends SIGNOFF OPEN. signoff takes no pending row for a stretch row,
so a missed stretch row is listed there as a comment. The lock check compares signoff/sitbias.limits.toml
with the locked copy in ../shared/lock when that folder is present beside the clone.

signoff's own table (spec/table.md) labels every row "met on the schematic", because the OTA, bias block,
level shifter and sitbias_limit have no layout yet. The diamond and the divider are still simulated from their extracted
netlists in every testbench, as build/signoff/sitbias/netlists/ shows, so this README and the datasheet call
the source "extracted core".

On a fresh machine these two commands do all the set-up:

| Command | What it does |
|---|---|
| `make signoff` | installs the Python packages, builds the gm/ID tables and the drawn layouts, and runs `signoff run` on every configuration in signoff/ (see CI times below) |
| `make test` | installs the Python packages and runs the unit tests (under a minute) |

`make sim BENCH=psr CORNER=tt` runs one testbench at one corner while designing. The model testbench saves
the loop's parameters at each corner, and `python3 -m sitbias.model build/signoff/sitbias/spec/model/tt/loop.json`
prints the model's gain, bandwidth, output impedance and supply rejection from them. `make layout` writes
build/gds/CELL.gds for each drawn block, and `make pictures` remakes doc/sitbias_diamond.png and
doc/sitbias_divider.png from them. `make datasheet` remakes the datasheet's plots (doc/datasheet_*.png) from
the folders of the last `make signoff`. CI runs `.ci/run`, which calls both set-up commands, remakes the
datasheet's plots to check that the run left every curve they need, prints signoff/pending and how long it took.

CI times: `make signoff` writes each configuration's time to build/signoff-times.txt, and `.ci/run` prints
them against the plan's budgets on 8 cores: signoff/sitbias.toml with its faults 10 minutes,
signoff/sitbias_dual.toml 16, each drawn block's configuration 2, and the whole of `.ci/run` 30. A time over
its budget is printed as such and does not fail the run, because the times depend on the machine. On this
revision the two products ran side by side on 4 cores each (2026-12-23): sitbias.toml in 271 s with its faults,
sitbias_dual.toml in 930 s.

| Path | Contents |
|---|---|
| cells/ | one subcircuit a block; sitbias.spice, the driver's top level, its loop level sitbias_loop and the shared sitbias_core; sitbias_dual.spice, the variant's top and loop levels |
| layout/ | one gdstk script for each drawn block, and plot.py, which draws the layout pictures |
| benches/ | ngspice testbenches, one for each row of the specification, the drawn blocks' own rows, ota_margin and wake_ncs, the fixture (bias sink, probe model) and loop.spice, the driver's loop level as the testbenches instantiate it; benches/sitbias_dual/ holds links to the same testbenches beside the variant's own loop.spice |
| sitbias/ | gm/ID table builder, raw-file reader, the argument types and the TOML and text-file reading that the commands share (options.py), the nonlinearity fit, the gate-oxide survey (oxide.py), the crossing runs, the loop model (model.py), its block runs (blockruns.py), the probe and its swept-probe analysis (probe.py), and the datasheet's plots |
| signoff/ | the locked limits, the driver's configuration (sitbias.toml), the variant's (sitbias_dual.toml), the 1 mA driver's testbenches and own rows that both include (sitbias.rows.toml), one configuration for each drawn block, and the pending list |
| crossings/ | the configuration of the corner crossings, which includes the driver's |
| tests/ | unit tests, test cases and planted faults (iq_24x, model_bp_to_vss, ota_agnd_to_vss, divider_ref_to_vss, divider_fb_tap, limit_sense_gate, and the variant's high_well_at_out) |
| doc/ | the datasheet and its plots, design review, design failures, the crossing report and the layout pictures |

## Testbenches

Every testbench instantiates the product's loop level as dut, from loop.spice in the testbench's own folder.
The loop level has the top's ports, rng, and the loop's break points: sense, the divider's top, and ncs_hi,
the 10 mA stage's input in sitbias_dual. Each top level is its loop level with sense on out and ncs_hi on ncs.
benches/ holds the decks and the driver's loop.spice, and benches/sitbias_dual/ holds links to the same decks
beside the variant's loop.spice, because signoff reads a deck's includes from the folder that the
configuration names and netlists only the cells that those includes reach. Inner nets are probed under
xdut.xloop, with the same paths in both products. vin is driven through 2 kOhm, en through 1 kOhm from a vddl driver,
and the ibias pin is loaded by a cascoded kit NMOS mirror that sinks 10 uA, with 10 MOhm and 1 pF to vss. The
output carries 50 pF. The DAC, the 50 pF and the probe model return to agnd, and the supplies, the enable
driver and the bias sink to vss. The two meet at the testbench's ground, except in the ground testbench and
the oxide testbench's second operating point. The probe model draws I(V) = 2 mA exp((V - 3.0 V)/0.25 V) - 1 mA below 3.0 V and
+1 mA above, so -1.0 mA at 1.5 V and +1.0 mA at 3.0 V.

| Testbench | Stimulus | Figures |
|---|---|---|
| dc | DC sweep of vin, no load | gain, offset_mv, ibias_v |
| stb | loop broken at the divider's top by a Tian probe, swept from 1 Hz | pm_deg, crossover_khz, gain_margin_db, loop_dc_db |
| ac | closed-loop AC at 2.25 V | bw_khz, peaking_db |
| inl | DC sweep of vin into the probe model, fitted by `python3 -m sitbias.inl` | inl_mv, and the diamond's headroom from labelled nets: sink Vds (v(pg)) and p2's Vsg at the bottom, the source's Vsd at the top |
| psr | AC on vdd at 2.25 V | psrr_10k_db, psrr_1meg_db |
| step | 200 mV, 1 MHz square wave on vdd | peak_mv |
| func | power-up, idle at 2.25 V with the probe held at zero, then a 100 us ramp into the probe | iq_ma, idle_probe_ma, err_mv |
| startup | vdd ramp of 10 us, vddl 10 us later, en 20 us after that (a faster vdd ramp reads a higher off_mv) | off_mv, wake_us, peaks of out, n2's gate and pd |
| ground | 1 Ohm and an AC source in series with the power vss, every supply stacked on it, the DAC and load on agnd; operating point at 2.25 V, DC sweep of a -1 to +1 mA load, AC, then vin's ends with 1 mOhm and 1.001 Ohm in the agnd line | agnd_current_ua, ground_shift_uv, vss_move_uv, gnd_rejection_10k_db, gnd_rejection_1meg_db, agnd_offset_mv_per_ohm, agnd_gain_err_pct_per_ohm |
| oxide | power-down operating points with vdd 200 mV above the row's 5.5 V, with agnd at vss and 50 mV below it, each surveyed by `python3 -m sitbias.oxide` from ngspice's `show` table | oxide_max_v, oxide_devices and oxide_agnd_low_max_v, with the worst device's name as ngspice cuts it |
| limit | DC sweeps of a load on out: -1.5, 0 and +1.5 mA at 1.5, 2.25 and 3.0 V, then -5 to +5 mA in 100 uA steps at 2.25 V | limit_onset_mv, onset_drawn_ma, onset_pushed_ma |
| short | transient at 2.25 V: 10 Ohm to vss for 100 us, released, then 10 Ohm to vdd for 100 us, released | short_source_ma and short_sink_ma (means from 1 us after closing), their peaks, the time above 5 mA, short_swing_ma (peak to peak from 1 us on), short_ringing_ma (half the current's travel from 1 us on, less its net change), overshoot_mv, recovery_error_mv (10 to 50 us after release) |
| pad | DC points with out forced through 10 Ohm from -0.7 V to vdd + 0.7 V, enabled at 2.25 V and in power-down | out's voltage and the current into every pin at both ends, pad_limit_below_vss_v and pad_limit_above_vdd_v, the largest current in en, vin and vddl |
| pad_off | DC point of the unpowered chip, supplies held at 0 V, the probe model and 50 pF on out | out's voltage, the current into every pin, the back-drive into vdd |
| range (sitbias_dual) | enabled at 2.25 V into the 1 mA probe model, rng raised at 20 us and lowered at 70 us | range_move_mv, range_settle_mv, the level step between the ranges |
| local (sitbias_dual) | Tian's break between ncs and the 10 mA stage's input, AC current into its two gates, and two 200 mV supply edges with gear and steps of at most 0.25 ns | local_pm_deg (the worst of the input break and the gates' driving-point margins), ring_us |
| diamond_supply | the diamond alone, biased by the bias block's schematic, input swept through the CS stage's 1.29 MOhm, the sense drains on 0 V meters | supply_ma at out = 2.25 V, sense_ua |
| divider_ratio | the divider alone, out at 2.25 V, 200 fF on fb | ratio |
| ota_margin | the driver at the lowest input (crossings only) | margin_v, the input pair's least Vsd - Vdsat |
| model | command `python3 -m sitbias.blockruns`: model_open.sp breaks the loop at the divider's top (1 GH to out, 1 F to the injection) for the loop gain, the supply path and the output impedance; model_closed.sp runs the closed loop's AC, .noise and a DC ramp into the probe; then the model and its 10 ms sweeps | bw_err_pct, the model's parameters, psrr_1meg_db, noise_uv (10 Hz to 100 MHz), noise_band_err_pct (the model's noise power from 10 Hz to 1 MHz against the integral of ngspice's onoise_spectrum), and te_err_*_pct for ripple at 10 kHz, 100 kHz and 1 MHz, nonlinearity, noise, gain and offset, and all together |

## Runs outside CI

Two make targets run what is too long or too far from the locked corners for CI. Their last results, with the
diamond and divider extracted, on this revision:
- `make offset300`: the dc testbench over 300 mismatch samples at tt. The input offset stays within -6.2 and
  +6.2 mV at 3 sigma about the mean, and every sample's gain within 7.981 and 8.019.
- `make crossings`: `signoff sim` on crossings/sitbias.toml, which includes the driver's configuration and adds
  seven crossings named by what their devices do (for g5v0d10v5 the kit's sf is fast NMOS and slow PMOS, fs the
  reverse): ss at -20 C and 4.5 V with low passives, ff at 85 C and 4.5 V with high passives, both skews at
  4.5 V and 85 C and at 5.5 V and -20 C, and fs at -20 C, 5.5 V with vddl of 1.62 V for the level shifter's
  hardest flip. Each runs dc, psr, step, stb, startup and ota_margin, with inl at the skews, ota_margin over 30
  samples at fs, 4.5 V, 85 C, the ground, limit and short testbenches, and the wake from ncs at vdd at
  ff_cold, ss_hot and the shifter's crossing. Its report is doc/crossings.md. Every figure there meets its row's limit, and the OTA pair keeps at least
  0.132 V of Vsd - Vdsat in the worst of the 30 samples.

## Design notes

- The ibias switch is a common-gate NMOS whose gate is held near 3.5 V by a diode stack, so the pin does not
  follow vdd and its capacitance draws no ripple current through the reference.
- p2's gate is shorted to the output in power-down rather than pulled to vdd, because its gate lies over its own
  well, which is the output.
- bp is bypassed to vdd by 10 pF, thirty times its gate-drain load, because its tracking of vdd above the
  loop's crossover sets the supply-step peak. With 3 pF the step was 11.9 to 13.8 mV over the corners (step
  testbench, schematic, recorded in doc/failures.md); with 10 pF it is 7.7 to 9.6 mV (signoff run of
  2026-12-23, extracted core).
- The pfet_g5v0d10v5 model does not scale with width across its bins, so every PMOS current source is built
  from repeated w=10 um units, and every drawn finger of a wide device is at least 20 um, inside the bin of its
  schematic device.
- In the diamond each well sits at its own potential: the source units' n-well at vdd, p1's at ng, p2's at out,
  n1's p-well pocket at pg and n2's at out, both pockets in one deep n-well at vdd with its n-well ring, and the
  sink and pulls in the substrate inside a vss tap ring. n1 is drawn as one n2 unit beside the n2 row, p1 as one
  p2 unit beside the p2 row.
- Extraction gives the pocket junctions only as linear capacitance, so the kit's pocket and deep n-well diodes
  stand in sitbias_core at the areas and perimeters that layout/sitbias_diamond.py prints. pg is a port of the
  diamond for that reason.
- The divider is drawn in one row as dummy, seven upper, two lower, seven upper, dummy, so both legs share the
  row's centroid. Links that meet a lower unit's head run in met2. The row sits in one low-voltage n-well tied
  to ref by an n-tap ring, with the vss substrate ring outside it, so the resistors' body is ref. Extraction
  gives the well's bottom to the substrate as a linear capacitor, and the kit's n-well diode stands in
  sitbias_core for its sidewall.
- The OTA's NMOS devices, their bodies and the nulling resistor's body return to agnd, as if in one isolated
  p-well in a deep n-well at vdd. Until the OTA is drawn, that pocket's junctions stand in sitbias_core as the
  kit's diodes at a planned 60 x 58 um. The OTA keeps its vss port for the p+ ring outside the deep n-well's
  ring, so that LVS of the drawn OTA will see a deep n-well left out as agnd shorted to vss.

- The limit's threshold is taken from the bias current, four bp units against a sense device at 1/50 of n2 and
  four bn units against one at 1/50 of p2, so it holds over process and temperature without a threshold
  voltage. The limit's mirrors are off below the threshold and carry only the sense current, so the limit
  adds about 9 uA of supply current and nothing to any small-signal path.
- The limit's excess goes to the CS gate rather than to the output devices' gates alone. With only the gates
  pulled, ncs would sit at a rail during a short and out would overshoot by more than a volt on release. The CS
  gate is the Miller integrator's input, so every femtofarad from it to a rail costs ground and supply
  rejection, and the steering devices are 0.5 um wide and sit in their own leaf beside the CS stage.
- The CS stage cannot take ncs below agnd, which leaves n2's gate one Vsg of p1 above it. The limit's excess
  therefore also pulls n2's gate down and p2's gate up directly, with a gain of 4, so that it still holds with
  out forced through 10 Ohm to 0.51 V below vss or 0.54 V above vdd at every corner (pad testbench, whose forcing steps are
  about 0.12 V).
- sitbias_limit is schematic until every leaf is drawn. Its devices sit in the substrate and in n-wells at vdd,
  so it needs no junction estimate in sitbias_core, and its lines to the diamond and the CS gate carry wire
  estimates there.

doc/design_review.rst keeps the review of the plan and doc/failures.md the design failures met so far.
