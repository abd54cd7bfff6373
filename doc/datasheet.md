# sitbias datasheet

sitbias drives the electrode of a Langmuir probe on a plasma-diagnostic sensor chip. It takes the 187.5 to
375 mV ramp of the chip's 1.8 V DAC, multiplies it by 8 and sweeps the probe from 1.5 to 3.0 V while the plasma
draws between -1 and +1 mA. It runs from the chip's 5 V rail, which it shares with the logic, so supply
rejection is its main figure. The IP is built in SKY130 with g5v0d10v5 devices and res_high_po resistors.

The error amplifier has a PMOS input pair with an NMOS mirror load and a Miller-compensated NMOS common-source
stage. It drives a MOS diamond buffer whose output pair (n2 and p2, eight copies of the followers n1 and p1,
bodies tied to source) idles at 8 x 50 uA at any output level. A divider of sixteen equal res_high_po units,
fourteen above fb and two below, closes the loop, and its lower end returns on its own line to agnd, the DAC's
ground. The gain stage's NMOS devices sit in an isolated p-well at agnd and the divider in an n-well at agnd,
so the chip's ground bounce on vss stays off the probe. The output current is limited to a few milliamps in
either direction by sense devices at 1/50 of n2 and p2, whose excess over four units of the bias current is
steered into the common-source stage's gate and onto the output devices' gates. A cross-coupled 1.8 V to 5 V
level shifter powers the driver down and returns the output to vss through the divider.

## Ports

| Port | Direction | Range | Notes |
|---|---|---|---|
| vdd | supply | 4.5 to 5.5 V | shared with the chip's logic |
| vss | ground | 0 V | the analog section's own ground pad, never the logic's |
| agnd | reference | within 50 mV of vss | the DAC's ground, run as a Kelvin line to the divider's lower end and the gain stage; carries a constant 134 to 140 uA and none of the probe's current |
| vddl | supply | 1.62 to 1.98 V | enable domain; must be up before en rises |
| en | input | 0 or vddl | high drives the probe, low powers down |
| ibias | bias | 10 uA drawn out of the pin | by the chip's sink, returned to vss, not agnd; the pin sits at 1.63 to 2.36 V over the corners and crossings, so the sink must work down to 1.6 V; 0 V in power-down |
| vin | input | 187.5 to 375 mV | DAC ramp |
| out | output | 1.5 to 3.0 V, -1 to +1 mA | probe electrode and 50 pF; returned to vss through 160 kOhm in power-down |

## Operating conditions

| Condition | Range |
|---|---|
| vdd | 4.5 to 5.5 V |
| vddl | 1.62 to 1.98 V |
| Temperature | -20 to 85 C |
| Load | 50 pF and the probe, -1 to +1 mA |
| Bias | 10 uA drawn from ibias by the chip's sink |
| Ground | vss and agnd within 50 mV, vss the analog section's own pad |

At power-up vddl must come up before en rises, and out stays near vss until en rises. The held-off figure in
Results is taken with vdd ramping from 0 V in 10 us while vddl and en are low, vddl rising 10 us later and en
20 us after that (startup testbench). A faster vdd ramp reads higher.

## Absolute maximum ratings

| Quantity | Rating | Reason |
|---|---|---|
| vdd, ripple and transients included, above the lower of vss and agnd | 5.5 V | the g5v0d10v5 gate oxide is rated for 5.5 V, and in power-down n2's gate, the pulls and the level shifter see the whole supply |
| agnd against vss | -50 to +50 mV | the OTA's pulls and the diamond's pulls at out see agnd's offset on top of the supply, and the divider's n-well to the substrate conducts from about 0.4 V below vss |
| out, driver enabled | 0.3 V below vss to 0.3 V above vdd | the current limit holds with out forced through 10 Ohm to at least 0.51 V below vss and 0.54 V above vdd, and beyond that the junctions at out conduct (see Probe pad below) |
| out, power-down or unpowered | 0.3 V below vss to 0.3 V above vdd | the pulls and the sink at out and pg sit in bare substrate and inject into it below vss (0.20 to 2.16 mA with out at -0.68 to -0.70 V), and above vdd the n2 pocket conducts into vdd |

The oxide testbench holds the driver in power-down with vdd at 5.7 V (5.5 V and the peak of 200 mV of
ripple) and surveys every MOSFET's gate-to-source, gate-to-drain and gate-to-body voltage. With agnd at vss
the largest is 5.70 V at every corner, so no gate sees more than the supply, but 50 of the 197 devices see all
of it. With agnd 50 mV below vss the largest is 5.75 V at every corner, on 15 devices: the OTA's pulls, whose
source is agnd, and the diamond's pulls at out, which the divider returns to agnd (signoff run of 2026-12-23,
extracted core; the counts are from its tables). With agnd at the bottom of its range, vdd with its ripple
must therefore stay at or below 5.45 V above vss.

### Probe pad

The probe can touch the chamber wall, and the plasma can drive it while the chip is unpowered. We short out
through 10 Ohm to either rail for 100 us with the driver at 2.25 V (short testbench), force it through 10 Ohm
from 0.7 V below vss to 0.7 V above vdd with the driver enabled at 2.25 V and in power-down (pad testbench),
and hold the unpowered chip's supplies, en and vin at 0 V with the probe model and 50 pF on out (pad_off
testbench). The chip's ibias sink is taken as unpowered with the chip. The pad and pad_off testbenches solve
DC points, because in power-down with out above vdd p2's gate settles by leakage alone, later than a transient
would reach. Every figure below comes from `signoff run` of 2026-12-23 at tt, ss_hot, ss_cold and ff_cold
with the diamond extracted. The ranges span the four corners, and the corner is the one with the largest
current.

| Forced on out | Driver | out | Largest pin currents | Corner | Testbench |
|---|---|---|---|---|---|
| 10 Ohm to vss | enabled | near vss | 3.33 to 3.74 mA out of out, peak 33.1 to 34.8 mA | ff_cold | short |
| 10 Ohm to vdd | enabled | near vdd | 2.93 to 3.07 mA into out, peak 31.8 to 47.2 mA | ff_cold | short |
| 10 Ohm to -0.7 V | enabled | -0.65 to -0.66 V | 4.26 to 5.28 mA out of out and 4.38 to 5.52 mA into vdd | ff_cold | pad |
| 10 Ohm to vdd + 0.7 V | enabled | vdd + 0.63 to 0.67 V | 3.34 to 7.43 mA into out, of which 3.96 mA leaves by vdd at ss_hot | ss_hot | pad |
| 10 Ohm to -0.7 V | power-down | -0.68 to -0.70 V | 0.20 to 2.16 mA out of out and into vss | ss_hot | pad |
| 10 Ohm to vdd + 0.7 V | power-down | vdd + 0.64 to 0.70 V | 0.11 to 5.85 mA into out and out of vdd | ss_hot | pad |
| probe model, chip unpowered | off | 0.57 to 0.76 V | 1.00 mA into out, 0.994 to 0.997 mA out of vdd into its source | ss_hot | pad_off |

The short currents are the means from 1 us after the short closes to its release. The peaks come in the first
8 to 14 ns, while the limit moves n2's and p2's gates, and the current stays above 5 mA for no longer. agnd
carries at most 0.16 mA out of the pin, with the driver enabled and out below vss, and en, vin, vddl and ibias
carry no more than their normal currents in any case (the pad_low_voltage_pins rows hold en, vin and vddl to
1 uA).

With the driver enabled the limit holds beyond the rails as well. The CS stage cannot take ncs below agnd,
which would leave n2's gate one Vsg of p1 above it, so the limit's excess also pulls n2's gate down and p2's
gate up directly. out can be forced through 10 Ohm to 0.51 to 0.66 V below vss and to 0.54 to 0.67 V above
vdd before its current passes 5 mA, in forcing steps of about 0.12 V (rows limit_below_vss and limit_above_vdd). Beyond that, below vss the
current still comes from vdd through n2, and above vdd the n2 pocket's junction to the deep n-well starts to
carry current into vdd, most at ss_hot.

In power-down below vss the current comes from the substrate, through the pulls' n+ at out and pg and the
sink's n+ drain at pg, all in bare substrate, and through the sink, which conducts backwards into pg, and the
pulls from pg to out. These junctions inject electrons into the substrate. Above vdd the pulls at pg turn off
once out passes about a threshold below vdd, and p2 would conduct, but the limit's pull-up on p2's gate turns
it off again, so the current is that of the n2 pocket's junction into vdd. Unpowered, out rises until n2's
drain junctions and the n2 pocket's junction carry the probe's 1 mA into vdd, at 0.57 to 0.76 V. A supply that
is not held at 0 V is charged by this current.

Two junctions are only estimated. The deep n-well pockets are kit diodes whose area is folded into an
equivalent perimeter, which keeps their capacitance but understates their forward current, and p2's n-well
stands as its sidewall alone, because extraction gives its bottom as a linear capacitance. Where those
junctions conduct (out below vss in power-down, above vdd, and unpowered) the real currents can be larger than
the table shows.

### Pad ring

out is meant to reach the probe through the kit's analog pad cell with ESD diodes,
sky130_ef_io__analog_esd_pad (75 x 200 um). It places five sky130_fd_pr__diode_pw2nd_11v0 diodes from VSSIO to
the pad and five sky130_fd_pr__diode_pd2nw_11v0 diodes from the pad to VDDIO, so its VDDIO and VSSIO must be
the chip's vdd and vss. The diodes then clamp out to about a diode drop beyond the rails, which is the range
of the table above. With the driver enabled the output pair takes the currents of the table before the diodes
conduct. The kit states no capacitance for the cell, so the diodes and the pad must be counted, from the
cell's extraction, in the 50 pF of probe and cable load.

## Results

The rows are judged at tt (5.0 V, 27 C), ss_hot (4.5 V, 85 C), ss_cold (4.5 V, -20 C) and ff_cold (5.5 V,
-20 C), with res and cap at the process's side, and 30 mismatch samples at tt for the gain and offset rows.

The figures come from `signoff run signoff/sitbias.toml --only spec` of 2026-12-24, in which every row was met.
The whole run on the revision before (2026-12-23) gave the same figures for every row that it had, and ended
SIGNOFF PASS. In every
transistor row the diamond and the divider are simulated from their extracted layouts (capacitance only), and
the OTA, bias block, level shifter and the limit's mirrors from their schematics with junction areas and
estimated wire loads; the
table calls this source "extracted core". Model rows come from sitbias/model.py, with its parameters taken
from block runs at the same corner (see Model below).

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| Closed-loop gain | 7.92 to 8.08 V/V | 7.9992 V/V | ss_hot | extracted core |
| Gain over 30 mismatch samples | 7.92 to 8.08 V/V | 7.984 to 8.016 V/V | tt | extracted core |
| Phase margin into 50 pF, out of 1.5, 2.25 and 3.0 V | at least 50 deg | 85.2 deg | ss_hot, 3.0 V | extracted core |
| Closed-loop -3 dB bandwidth | at least 500 kHz | 663 kHz | ss_hot | extracted core |
| Ramp nonlinearity into the probe model | at most 10 mV | 0.012 mV | ss_hot | extracted core |
| Supply rejection at 10 kHz | at least 40 dB | 83.3 dB | ss_hot, 2.25 V, no load | extracted core |
| Supply step, 200 mV at 1 MHz with 10 ns edges | at most 20 mV | 9.6 mV | ss_hot | extracted core |
| Quiescent supply current | at most 1.2 mA | 0.721 mA | tt | extracted core |
| Sweep error into the probe model (tt alone) | at most 50 mV | 5.0 mV | tt | extracted core |
| Sweep error into the probe model | at most 50 mV | 6.3 mV | ss_hot | extracted core |
| Wake time to 1% | at most 20 us | 3.70 us | ss_cold, 4.5 V | extracted core |
| Output held off during power-up | at most 100 mV | 55.3 mV | ss_hot, 5.5 V, vdd ramp of 10 us | extracted core |
| Model bandwidth against the transistors | at most 10% | 0.66% | ss_cold | model and extracted core |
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

Each drawn block also signs off alone, with zero DRC errors, an LVS match and one row on its extracted netlist
at the same corners (`signoff run` of signoff/diamond.toml and signoff/divider.toml, 2026-12-23):

| Block | Row | Limit | Extracted | Cell |
|---|---|---|---|---|
| sitbias_diamond | supply current at out = 2.25 V, no load | 0.3 to 0.8 mA | 0.551 to 0.580 mA | 144.4 x 81.5 um |
| sitbias_diamond | larger sense drain current, the limit's idle current | at most 20 uA | 8.63 to 9.09 uA | |
| sitbias_divider | v(out)/v(fb) at the four corners | 7.96 to 8.04 | 8.000 | 65.3 x 97.5 um |
| sitbias_divider | v(out)/v(fb), 30 samples at tt | 7.96 to 8.04 | 7.987 to 8.015 | |

## Closed-loop response

![Closed-loop gain and phase at 2.25 V into 50 pF](datasheet_response.png)

The closed loop is flat to within 0.1 dB up to 100 kHz and falls 3 dB at 663 kHz (ss_hot) to 1.01 MHz
(ff_cold), with no peaking. The dashed curves are the model's two-pole loop. It meets the transistors within
0.7% at the -3 dB point and falls faster than they do above about 3 MHz.

## Supply rejection

![Supply rejection against frequency](datasheet_psr.png)

Rejection falls at 20 dB a decade from about 105 dB at 1 kHz, as the loop gain does. With out at 2.25 V and
no load it is 36.9 to 38.7 dB at 1 MHz and still falls slowly above, to 30.2 (ss_hot) to 32.3 dB (ff_cold) at
10 MHz (psr testbench, signoff run of 2026-12-23, extracted core). Rejection is lower while out sources current
into the probe, more so toward the top of the 1.5 to 3.0 V range, and lowest at 3.0 V sourcing 1 mA, so a
ripple budget must not take these figures as the worst case. The supply-step figure below shows the same path
in the time domain.

## Ground

The loop is referred to agnd, so the drop that the output current makes on vss stays out of the gain. With
1 Ohm in series with the power vss, the output moves by 4.3 to 8.5 uV as the probe current goes from -1 to
+1 mA. Returned to vss instead, the divider would move it by 7.25 to 7.36 mV (the planted fault
divider_ref_to_vss). A signal between vss and agnd is rejected by 72.3 to 75.4 dB at 10 kHz and by 35.9 to
37.8 dB at 1 MHz (ground testbench, signoff run of 2026-12-23, extracted core). Above the loop's bandwidth the
Miller capacitor makes the output follow the node to which the common-source stage returns, so that stage,
its mirror and the divider's body all return to agnd. With the gain stage on vss, rejection at 1 MHz would be
1.03 to 2.57 dB (the planted fault ota_agnd_to_vss in the same run).

agnd carries a constant 134 to 140 uA at 2.25 V, the OTA's tail and CS currents and the divider's. The
resistance of the agnd line between the pin and the DAC's ground turns it into an output offset of -0.94 to
-0.98 mV for each Ohm, and because the divider's share follows the output, a gain error of -0.0036 to
-0.0051% for each Ohm (same run and testbench, which sweeps vin with 1 mOhm and 1.001 Ohm in the line). Both
are linear, so a calibration against the DAC removes them. The bias block, the diamond and the level shifter
return to vss, and so must the chip's ibias sink. vss must still be the analog section's own ground pad,
because the probe's current and the supply current return through it.

![Output for a 200 mV, 1 MHz square wave on vdd](datasheet_step.png)

## Output impedance and probe-current step

![Closed-loop output impedance and the response to a probe-current step](datasheet_zout.png)

The open-loop output resistance of the diamond is 64 to 91 Ohm. The loop divides it by 1 + beta A, so the
closed-loop output impedance is a few milliohms at low frequency and rises at 20 dB a decade to the open-loop
value near the loop's crossover. A 1 mA step of probe current therefore pulls the output by up to 88 mV
(ss_hot) within a few nanoseconds, and the loop restores it with a time constant of about 0.25 us. A swept
probe changes its current over milliseconds, so this error does not reach the fitted curve. Both curves are
the model's.

## Output noise

![Output noise density](datasheet_noise.png)

The output noise is the model's: the density that ngspice's .noise gives each device, referred to the input
through the transistors' own closed-loop gain and multiplied by |G| of the model. Every generator that .noise
reports is counted: the MOSFETs, the divider's and the bias block's resistors, the nulling resistor, the
junction diodes, and the model testbench's 2 kOhm DAC resistance and ibias sink. The devices are integrated one
by one in Python, so that a fully-on nfet_g5v0d10v5 in the level shifter, to which the kit gives negative
thermal noise, can be left out. None was left out at any corner in the signoff run of 2026-12-24 (--only
spec, diamond and divider extracted), from which every figure below comes.

| Corner | 10 Hz to 1 MHz, model (uV rms) | Against ngspice's total (power) | 10 Hz to 100 MHz, model (uV rms) |
|---|---|---|---|
| tt | 242.8 | -0.18% | 299.4 |
| ss_hot | 259.1 | -0.27% | 306.4 |
| ss_cold | 226.5 | -0.22% | 275.9 |
| ff_cold | 226.1 | -0.08% | 293.3 |

The model testbench lists the largest contributions from 10 Hz to 100 MHz. The OTA's two mirror devices
carry 52 to 57% of the power, the divider's two units below fb 19 to 23% (their noise reaches out with a gain
of 7, that of the fourteen above it with a gain of 1), the input pair 14 to 16% and the DAC's 2 kOhm 2.6 to
3.0%, or 45 to 51 uV rms. The density is 1/f below about 10 kHz, which holds about 8% of the power. Above a
few megahertz the transistors' closed-loop gain falls at 20 dB a decade and the model's two-pole G at 40 dB, so
from 10 Hz to 100 MHz ngspice's own total is 302 to 332 uV rms, 6 to 9% above the model's.

## Model

The model is a small-signal description of the loop with the probe on its output:
- A(s) = A0 / ((1 + s/p1)(1 + s/p2)) and the divider's beta give the closed loop G(s) = A / (1 + beta A).
- The supply path Hs(s), taken through the same break with the loop open at its DC bias, reaches the output
  as Hs / (1 + beta A).
- The open-loop output resistance Ro, with the 50 pF, divided by 1 + beta A, turns the probe current into a
  voltage error.
- Gain error and offset come from the closed-loop DC transfer and a DC run.

Its parameters are taken at each corner by the model bench, which breaks the loop at the divider's top (a
1 GH inductor closes it at DC) and runs the loop gain, the supply path and the output impedance through that
break, then the closed loop at 2.25 V for the operating point, the transistors' response, the .noise run and a
DC ramp into the probe. A0 is read at 1 Hz, p1 where A falls 3 dB, and p2 is the single pole that gives the
measured phase at the loop's crossover.

| Corner | A0 (dB) | p1 (Hz) | p2 (MHz) | Ro (Ohm) | Model bandwidth (kHz) | Transistors (kHz) | Error |
|---|---|---|---|---|---|---|---|
| tt | 106.2 | 29.4 | 9.07 | 74.7 | 812.5 | 816.2 | 0.46% |
| ss_hot | 104.5 | 28.9 | 7.18 | 90.7 | 660.9 | 663.8 | 0.44% |
| ss_cold | 107.7 | 24.2 | 8.72 | 67.1 | 797.6 | 802.8 | 0.66% |
| ff_cold | 107.3 | 31.9 | 11.52 | 63.8 | 1008.6 | 1011.9 | 0.33% |

### Electron temperature from a swept probe

The model runs full 10 ms sweeps from 1.5 to 3.0 V, sampled at 20 MS/s, into the probe model
(Iis = 1 mA, Ies = 2 mA, Vp = 3.0 V, Te = 0.25 V). The analysis fits the electron temperature as a user's
swept-probe analysis does, against the commanded voltage 8 vin: the ion saturation current from an
exponential-plus-constant fit below the knee, the floating potential where the current crosses zero, and Te
from the slope of ln(I + Iis) between Vf - 2 Te and Vp - Te/2. Each disturbance is applied alone:
- supply ripple of 200 mV peak to peak at 10 kHz, 100 kHz or 1 MHz, through Hs / (1 + beta A);
- the ramp nonlinearity that the transistors show in a DC ramp into the probe, against its end-point line;
- output noise, as a sequence of fixed seed shaped by the model's noise density;
- the closed-loop gain error and offset;
- and all of them together, with the ripple at the frequency that gets through most.

All errors below come from the model (signoff run of 2026-12-24, --only spec), in percent of 0.25 V:

| Corner | Ripple 10 kHz | Ripple 100 kHz | Ripple 1 MHz | Nonlinearity | Noise | Gain and offset | All |
|---|---|---|---|---|---|---|---|
| tt | 0.000002 | 0.000014 | 0.00038 | -0.00036 | 0.0129 | 0.0038 | 0.0169 |
| ss_hot | 0.000003 | 0.000019 | 0.00035 | -0.0018 | 0.0101 | 0.0047 | 0.0162 |
| ss_cold | 0.000002 | 0.000013 | 0.00035 | -0.00024 | 0.0126 | 0.0030 | 0.0159 |
| ff_cold | -0.0000004 | 0.000014 | 0.00021 | 0.00028 | 0.0126 | 0.0033 | 0.0165 |

The ripple reaches the output as at most 1.4 mV peak at 1 MHz (ss_hot). It averages out over the many periods inside the
retarding window, so its error stays under 0.0004%, far below the 0.5% that the project holds it to. Noise
gives the largest share. The gain error of -0.004% (7.9997 against 8) scales Te by exactly 1/gain.

The fit is checked in the unit tests against PlasmaPy 2025.8.0's swept-Langmuir analysis on the same ideal
curve. Its floating potential agrees within 0.1 uV when it fits an exponential over the whole sweep, and its
ion saturation current within 1e-7.

## Drawn core

![sitbias_diamond](sitbias_diamond.png)

The diamond (144.4 x 81.5 um) holds the five source units, p1 beside the eight p2 units in one n-well at out,
n1 beside the eight n2 units in two p-well pockets inside one deep n-well at vdd, and the sink and pulls in a
vss tap ring. The limit's sense devices stand at the start of each output row, oriented and pitched as its units:
the NMOS one (2 x 4.6 um) in n2's pocket and the PMOS one (2 x 22.4 um) in p2's well. out, vdd and vss run in
met1 and met2 together. sitbias_limit, the limit's mirrors, is still schematic and is to be placed beside the
OTA's CS stage.

![sitbias_divider](sitbias_divider.png)

The divider (65.3 x 97.5 um) is one row of dummy, seven upper units, the two lower units, seven upper units
and dummy, so every resistor's centroid is the row's centre. The row lies in one n-well tied to ref by its
n-tap ring, inside the vss substrate ring, so the poly's body capacitance returns to agnd.

## sitbias_dual, the two-range variant

sitbias_dual is a second product, built from the same leaves as sitbias with a 10 mA stage in parallel with the
first, for probes that collect about ten times the current. Its extra input rng (0 or vddl, high for the
10 mA range, static during a sweep) selects the range. At rng low it is the driver above with the 10 mA
stage parked. It is not signed off: its last run (`signoff run signoff/sitbias_dual.toml` of 2026-12-23,
diamond and divider extracted, the 10 mA stage and its limit schematic with estimated junctions and wire
loads) met 47 of its 52 rows, and the rest stay in signoff/pending. The variant's figures are kept apart from
the driver's table above.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| Output held off during power-up, rng low | at most 100 mV | 148.2 mV | ss_hot, 5.5 V, vdd ramp of 10 us | not met |
| Ground rejection at 1 MHz, rng low (guard) | at least 35 dB | 32.6 dB | ss_hot | not met |
| Closed-loop gain, 10 mA range | 7.92 to 8.08 V/V | 7.9992 V/V | ss_hot | met |
| Gain over 30 mismatch samples, 10 mA range | 7.92 to 8.08 V/V | 7.984 to 8.016 V/V | tt | met |
| Phase margin, no load and the 10 mA probe's current | at least 50 deg | 83.8 deg | ss_hot, 3.0 V | met |
| Closed-loop -3 dB bandwidth, 10 mA range | at least 500 kHz | 677 kHz | ss_hot | met |
| Ramp nonlinearity into the probe model at factor 10 | at most 10 mV | 0.012 mV | ss_hot | met |
| Supply rejection at 10 kHz, 10 mA range | at least 40 dB | 79.1 dB | ss_hot, 2.25 V, no load | met |
| Supply rejection at 1 MHz, 10 mA range | at least 30 dB | 39.2 dB | tt, 2.25 V, no load | met |
| Supply step, 200 mV at 1 MHz, 10 mA range | at most 20 mV | 20.6 mV | ss_hot | not met |
| Quiescent supply current, both stages | at most 6 mA | 5.59 mA | tt | met |
| Sweep error into the probe model at factor 10 | at most 50 mV | 6.4 mV | ss_hot | met |
| Output held off during power-up with rng high, both orders | at most 100 mV | 148.2 mV | ss_hot, 5.5 V, vdd ramp of 10 us | not met |
| Output move on a range change, both edges | at most 50 mV | 32.7 mV | ff_cold | met |
| Output shift with 15 mA drawn or pushed | at most 1 mV | 0.010 mV | ss_hot | met |
| Mean current into a 10 Ohm short to vss, both stages | at most 40 mA | 32.8 mA | ff_cold | met |
| Mean current from a 10 Ohm short to vdd, both stages | at most 40 mA | 55.7 mA | ff_cold | not met |
| Overshoot after either short is released, 10 mA range | at most 100 mV | 0.001 mV | ss_hot | met |
| Phase margin of the 10 mA stage's own loop | at least 50 deg | 68.2 deg | ff_cold, 1.5 V | met |

Every other row of the driver's table is met at rng low with the parked stage present. All figures come from
the schematic of the 10 mA stage with the diamond and divider extracted.

## Generated figures

The datasheet_*.png plots are generated by sitbias/datasheet.py from the folders of one `signoff run`
(`make datasheet`), and the layout pictures by layout/plot.py from the drawn GDS (`make pictures`).
