# Design failures

Each entry gives what failed, why, and what changed. Figures are from schematic runs.

## Bias reference: cascode body effect took the bp unit's headroom

The bpc line is set by the reference current through a res_high_po resistor from bp down to bpc. A single
350 um resistor left the bp unit only 0.317 V across it at tt, against Vdsat + 0.15 V (about 0.35 V) wanted,
because the cascode's body effect takes about 0.08 V of the resistor's drop. We lengthened the resistor to
4 x 95 um on the PMOS side and 3 x 100 um on the NMOS side. The units now keep 0.35 V (PMOS) and 0.26 V (NMOS)
at tt, ss_cold and ff_cold (bias block testbench, schematic).

## Level shifter: always-on leakers drew up to 22 uA

Leakers with their gates tied to the rails drew 4.2 uA (pfet, w=0.42 l=20) and 12.9 uA (nfet) at tt, and 6.7
and 22.3 uA at ff_cold, even at minimum width. Each leaker is now gated from the opposite latch node, so it
only acts while the latch has not yet decided and draws nothing once settled.

## Level shifter: pdb rose to 0.91 V during the vdd ramp

With an l=20 nfet leaker on pdb, pdb reached 0.91 V during the 10 us vdd ramp at tt with vddl absent, close
to the NMOS threshold of the series switch and the pulls that it gates. Shortening the leaker to l=4 brought the
peak to 0.71 V. The enable is not slowed, because pd falls first and turns the leaker off.

## Model of the 5 V PMOS does not scale with width

A pfet_g5v0d10v5 of w=20 carries 1.89 times the current of a w=10 device at equal bias, because the two widths
fall in different model bins. Every current-source multiple is therefore built from repeated w=10 units, never
from a wider device.

## OTA: tail and CS load currents came out low

With the tail built as one w=20 device and the CS load as one w=100 device, they carried 18.9 and 93.9 uA
instead of 20 and 100. The same model-bin effect as above. Both are now built from repeated w=10 units, and so is
the diamond's 50 uA source, which carried 47 uA as one w=50 device.

## OTA: input pair in triode at ss_hot

With a mirror at gm/ID 6 or less (Vgs 1.07 to 1.19 V) and the pair's wells on the tail, the pair had -13 mV of
Vds - Vdsat at ss_hot and the lowest input, and the offset at 1.5 V rose to 3.4 mV. The pfet |Vth| falls faster
with heat than the mirror's Vgs, so ss_hot and not ss_cold is the worst case. Tying the wells to vdd restored
0.57 V of margin but let the tail ride on vdd, which cost 37 dB of supply rejection at 10 kHz and 28 dB at 1 MHz
(OTA block testbench, tt). We kept the wells on the tail and moved the mirror to gm/ID 10 (w=18 l=3, 54 um2), which
lowers its Vgs and leaves 0.20 V of margin at ss_hot. The 3-sigma offset is 7.1 mV (offset_3sigma row, 30
samples at tt, schematic).

## OTA: power-down pulls lost to a live CS load

With w=1 pulls, pd_lv alone could not hold ncs while the bias lines were still up (ncs at 4.33 V at ss_cold).
The ncs pulls are now w=4, which holds ncs at 0.12 to 0.18 V across corners.

## Diamond: p2 as one device had no model

A single w=1600 pfet_g5v0d10v5 fails with "could not find a valid modelname", because the kit's bins stop at
w=1010 um. p2 is 8 repeated instances of p1, as the class-AB ratio needs anyway.

## Diamond: p2 missed its headroom rule by 10 mV

p2 sized from the w=10 table (8 x 200 um) gave Vsg of 1.29 V at 1.1 mA at ss_cold, over the 1.28 V rule, because
wide devices fall in another model bin and carry a Vsd of 1.5 V rather than the table's 2.5 V. p1 is now 280 um
and p2 8 x 280 um, which gives 1.264 V (diamond block testbench, ss_cold).

## Diamond: deep n-well diodes would not converge at their real areas

The kit divides these diodes' series resistance by the area in um2, which leaves about 1e-12 ohm. The operating
point failed, or converged to false points with KLU. The pocket diodes now carry an area of 1e-9 and an
equivalent perimeter that gives the same capacitance at the usual reverse bias (328 fF against 327 fF at
2.75 V).

## Driver: supply ripple reached the reference through the ibias pin

With the ibias switch gated by pdb, the pin sat one Vgs below vdd and followed it. The 1 pF of the chip's sink
then drew 6.3 uA per volt of ripple at 1 MHz through the reference, and bp moved by 45 mV per volt. Supply
rejection at 1 MHz was 22.9 dB and the supply step 22.1 mV, over the 20 mV limit (psr and step testbenches, tt,
schematic). The switch is now a common-gate NMOS whose gate is held near 3.5 V by a diode stack and a 1 pF
capacitor to vss. The pin sits at 1.8 to 2.1 V, the step is 13.8 mV at its worst corner and the rejection
at 1 MHz is 33 dB.

## Driver: output rose 0.39 V during the supply ramp

p2's gate was pulled to vdd in power-down. Its 6.6 pF of gate lies over its own well, which is the output, so the
output followed the vdd ramp to 316 mV (4.5 V) and 387 mV (5.5 V) at tt, against the held_off limit of 100 mV
(startup testbench, schematic). Gate leakage of n2 was ruled out (below 1e-13 A). p2's gate is now shorted to the
output by NMOS switches on pd and pd_lv, so p2 is off at any output level and the output stays below 46 mV at
every corner.

## Driver: supply step above its 10 mV target

After the ibias fix the supply step was 11.9 to 13.8 mV over the corners, inside the 20 mV limit but above our
own 10 mV target (step testbench, schematic). The peak is a spike at each 10 ns edge, past the loop's crossover,
so it is set by how well the bias lines follow vdd there. bp carried 3 pF to vdd against about 0.1 pF of
gate-drain and wire load to other nodes, so it lagged vdd by 3%. A 10 pF MIM capacitor on bp brings the step to
8.9 mV at tt and 9.9 mV at ss_hot, and supply rejection at 1 MHz to 34.7 dB at its worst corner. A larger bpc
capacitor gained less than 1 mV and was not kept.

## OTA: input pair near triode with slow NMOS and fast PMOS, hot

With slow NMOS and fast PMOS (the kit's fs), 4.5 V and 85 C, the pair kept 42 mV of Vsd - Vsdsat at the lowest
input, and 26 mV in the worst of 30 mismatch samples, where the ramp nonlinearity reached 1.34 mV. The fast PMOS
lowers the pair's Vsg while the slow NMOS raises the mirror's Vgs (0.96 V at gm/ID 8.5), and the wells on the
tail give no body effect to make up for it. We raised the mirror's gm/ID and kept the CS stage at ten times its
W/L. Figures are the worst over the four corners of the limits, with the diamond and divider extracted, and the
margin is from the ota_margin testbench with 30 samples at that crossing (`make crossings`):

| Try | Mirror, CS stage, Miller capacitor | Margin, worst of 30 (V) | psrr_10k (dB) | psrr_1meg (dB) | Supply step (mV) | Offset 3 sigma (mV) | Phase margin (deg) |
|---|---|---|---|---|---|---|---|
| before | w=18 l=3, w=180 l=3, 38.5 um | 0.026 | 82.76 | 34.58 | 10.53 | 7.07 | 85.28 |
| 1 | w=44 l=3, w=440 l=3, 38.5 um | 0.121 | 82.64 | 34.81 | 11.13 | 6.81 | 85.05 |
| 2 | w=36 l=2, w=360 l=2, 38.5 um | 0.130 | 82.88 | 36.39 | 9.47 | 7.68 | 85.61 |
| 3 | w=54 l=3, w=360 l=2, 38.3 um | 0.132 | 82.98 | 36.82 | 9.42 | 6.74 | 85.20 |

The first try lost supply-step rejection, because the wider CS gate at L=3 loads out1. The second try's shorter
devices recovered it, but the smaller mirror raised the offset, and the wider CS stage's Cgd lowered the bandwidth
to 651 kHz. We kept the third: the mirror at L=3 holds the offset, the CS stage at L=2 holds the step, and a
38.3 um Miller capacitor keeps the bandwidth at 663 kHz. The worst-sample nonlinearity at the skewed corner fell
from 1.34 to 0.15 mV. Because the mirror and CS stage differ in L, their Vgs agree within 0.1 mV at tt but only
within 8 mV at the skewed hot corner, which leaves up to 0.09 mV of systematic offset at the corners.

## Diamond layout: wide fingers too far from a tap

The first drawing tapped each n2, n1, p2 and p1 unit along one end only. Magic's rules for 5 V devices ask for
every point of the diffusion to lie within 15 um of a tap of its own well, which 35 um (p2) and 28.75 um (n2)
fingers tapped at one end do not meet. Each wide unit now has a tap strip up both sides as well, shared with
its neighbour, so the 8 to 1 units still match in every drawn detail.

## Diamond layout: the sink did not fit as two 40 um fingers

n1's sink (w=80) drawn as two 40 um fingers ran into the out rail. It is four fingers of 20 um. That width is the
edge between two model bins, so the bin was checked in ngspice: w of 19.99, 20 and 20.01 um give the same
current within 0.05%, and w=40 gives exactly twice w=20.

## Planted iq fault: no longer caught once the diamond was extracted

The iq_24x fault added 16 more copies of n1 and p1 to the diamond's schematic only. Once every testbench simulated
the extracted diamond, the schematic change no longer reached a simulation, and the fault check reported that iq
did not move. The fault now builds the output pair three times too large in the schematic and in the drawing
alike (24 fingers to a p2 unit and 6 to an n2 unit), so LVS still matches, and iq reads 1.60 mA against the
1.2 mA limit (func testbench, tt, extracted diamond).

## Model: the closed-loop noise run saved no data

The first model_closed.sp saved only v(out) before its analyses. ngspice then refused the .noise run ("no data
saved for Noise analysis"), and the operating point that followed failed to converge, so the deck gave no
noise.raw. The noise analysis now runs first, before any save list, with `set sqrnoise` so that each
device's density is in V^2/Hz and a negative one stays visible. The model testbench also scans each ngspice
log for errors and aborted analyses and exits non-zero on any.

## Driver: the divider's ground carried the output current

The divider's lower end was tied to the core's vss, which also carries p2's current. With 1 Ohm in series with
the power vss, the output moved by 7.24 to 7.35 mV as the probe current went from -1 to +1 mA, and a signal
between vss and the DAC's ground reached the output with 16.9 dB of gain at 10 kHz (ground testbench with the
divider on vss, ss_hot, extracted core, `signoff sim` of 2026-12-23). The divider's lower end is now its own
port, ref, which the top level runs to the new agnd pin as a Kelvin line. The shift is 4.1 to 8.6 uV and the
rejection at 10 kHz 37.5 to 40.8 dB (signoff run of 2026-12-23). The old wiring is kept as the planted fault
divider_ref_to_vss.

## Driver: ground rejection at 1 MHz is a few dB

The row ground_rejection_1meg read 2.65 to 3.76 dB against its 30 dB (signoff run of 2026-12-23, extracted
core), when it was a stretch row. Above the loop's bandwidth the Miller capacitor ties ncs to out1, and the
NMOS common-source stage then holds ncs, and the output with it, at a fixed height above its own source,
which was vss. The OTA's NMOS devices, their bodies and the nulling resistor's body now return to agnd, and
the divider's resistors sit in an n-well at ref. The row now gates, and reads 36.8 to 38.9 dB.

## Driver: the gain stage on agnd alone left the divider's body on vss

With only the OTA moved to agnd, the ground testbench gave 53.4 dB at 10 kHz and 17.4 dB at 1 MHz (tt,
`signoff sim` of 2026-12-23, divider extracted on bare substrate), short of the 60 and 30 dB rows. Each
resistor's body capacitance of about 25 fF to the substrate, spread along the fb leg's 17.5 kOhm, still fed
vss into fb. Drawn over an n-well tied to ref, with the vss ring outside it, the divider lifts the figures to
75.0 and 37.9 dB at tt (same day, divider extracted). With the schematic divider's body on ref they were 79.7
and 41.9 dB. The rest is the metal over the bare substrate at the row's heads and the ring.

## Ground testbench: the agnd line's figures were lost between sweeps

The first agnd-line measurement ran two DC sweeps with `alter` between them and took each output from its
own plot. ngspice drops a vector of an earlier plot from expressions in the next one, and `set` keeps only six
digits, 10 uV of a 2.25 V output. The testbench now sweeps vin and the line's resistor together in one DC run
and takes all four outputs from one vector.

## Ground testbench: the shift read in whole microvolts

The first ground testbench took the output at -1 and +1 mA with meas, which keeps seven significant digits,
so a 2.25 V output resolved only 1 uV and the shift printed as 6 or 9 uV exactly. It now takes the peak-to-peak
of the swept output vector, which gives 5.78 uV at tt.

## Datasheet plots: the run's own values.csv was refused

A check added to the datasheet script required each place in values.csv to begin with a corner name and a
space, and refused the offset row's "tt, 3sigma of 30 samples" from a real run, after the unit tests had
passed on a case file without such a row. The corner may now be followed by a comma, and the test case holds
a sample, an at-value and a statistic row as signoff writes them.

## Current limit: the first sense ratio left little room under 5 mA

The first limit sensed 1/100 of each output device against a 20 uA reference. Into a 10 Ohm short the
driver gave 3.24 to 4.02 mA over the corners, but 30 mismatch samples at tt spread it with a sigma of 0.257 mA
(short testbench, schematic, signoff sim of 2026-12-23), so ff_cold would reach about 4.8 mA at 3 sigma. The
small sense device and its 20 um of reference carried most of it. The sense devices are now 1/50 of n2 and p2
against four reference units (40 uA). With that change the short gave 2.83 to 3.71 mA over the corners, and
2.58 to 3.67 mA with a sigma of 0.21 mA over 30 samples at tt. The onset, where out has drooped by 1 mV, lay at
2.13 to 2.36 mA over the corners and at no less than 1.94 mA in those samples (short testbench, and for the
onset a finer load sweep outside the project's testbenches, schematic, signoff sim of 2026-12-23). The gate
pulls of the next note moved the short to 3.33 to 3.74 mA (signoff run of 2026-12-23, diamond extracted).

## Current limit: the steering devices on the CS gate cost ground rejection

The limit steers its excess current into the CS gate, which is the Miller integrator's input and is referred to
agnd. The first cut hung two 16 um NMOS and two 10 um PMOS units on it inside the diamond. Their junctions and
gate overlap to vss and vdd took ground rejection at 10 kHz from 79.7 to 72.9 dB and at 1 MHz from 41.9 to
36.8 dB (ground testbench, tt, schematic), because every 10 fF from that gate to a rail costs about 2 dB at
10 kHz. A 40 fF estimate for the line from the diamond to the OTA cost another 8 dB. The mirrors moved into
sitbias_limit, a leaf placed beside the CS stage, so only the sense lines cross from the diamond, and the
steering devices and their diodes shrank to 2 um and then to 0.5 um. At ss_cold with the diamond extracted the
ground testbench now gives 72.3 and 35.9 dB, against 71.9 and 35.6 dB at 2 um and 73.2 and 36.7 dB with
nothing on the CS gate (signoff sim of 2026-12-23).

## Current limit: lost at ff_cold with out near vss

The pad testbench forced out through 10 Ohm from 0.7 V below vss to 0.7 V above vdd. With the limit acting on
the CS gate alone, out gave 14 to 24 mA at -0.7 V and took 13 to 15 mA at vdd + 0.7 V, and at ff_cold the
current passed 5 mA with out still 29 mV above vss (pad testbench, schematic, signoff sim of 2026-12-23). The
CS stage can take ncs no lower than agnd, which leaves n2's gate one Vsg of p1 above it, about as high as n2
needs for 5 mA with its source at vss. A harder short to vss than 10 Ohm would not have been limited. The same
holds for p2, whose gate n1 can lift no higher than one Vgs below vdd. The limit's excess now also pulls n2's
gate down and p2's gate up through mirrors with a gain of 4. The limit then holds to 0.51 V below vss and
0.59 V above vdd at every corner (rows limit_below_vss and limit_above_vdd), and the current stays above 5 mA
for 8 to 14 ns after a short closes instead of 27 to 119 ns (signoff run of 2026-12-23, diamond extracted). A
gain of 1 was tried first and held only to 0.03 V below vss at ff_cold.

## Model testbench: the raw-file reader took 7 GB

The model's noise run writes 2950 traces of 71 points, and the raw-file reader that the project used kept a
copy of the whole data block for each trace it returned, 7.2 GB for that one file. With four corners run at
once the machine ran out of memory and the model testbench was killed at ff_cold (signoff run of 2026-12-23).
sitbias/raw.py now parses the ngspice header itself and reads the binary block once, and the model testbench
peaks at 0.16 GB.

## Short testbench: the ringing figure read the limit's settling

The first short_ringing row took the peak-to-peak current from 1 us after the short closed. At fast NMOS and
slow PMOS, 5.5 V and -20 C it read 0.212 mA against 0.25 mA (make crossings of 2026-12-23), yet the waveform
held no ringing. The gate pulls held the sink current at 3.22 mA for the first microsecond, and at 1.05 us the
slower path through the CS gate took over and moved it in one step to 3.01 mA. The row now takes half the
current's travel over the same window less its net change, which is zero for settling in one direction and
grows with every reversal. It reads 0.017 mA at that crossing.

## High stage: the parked follower gates dumped their charge on ncs

In the first cut of sitbias_diamond_hi the follower gates were parked at vss behind a transmission gate that
closed at once. Raising rng at 2.25 V with the 1 mA probe model moved out by +186 and -842 mV (range
testbench draft, tt, schematic, signoff sim of 2026-12-23), because about 5 pF at 0 V was joined to ncs and
pulled it down by over a volt. The gates are now parked at out, next to ncs's level, and the switch is one
NMOS device on the well ramp, which closes over about half a microsecond. A transmission gate still switched
from the digital park signal left a +64 mV spike 20 ns wide, from the 0.17 V between out and ncs.

## High stage: the gates arrived at their levels one after the other

With the followers' current ramped from zero over about 1 us, both gates only reached their levels once the
followers ran at about 70% of their current, one of them about 0.2 us before the other, and the pair turned
on within 0.2 us. Raising rng moved out by -54 to -70 mV (same testbench, tt, schematic). Three changes
brought the move within the 50 mV of range_change. The bias current now comes in two parts, a tenth through a
short device about one threshold up the current ramp and the rest through a device lifted by two diodes, so
the gates travel while the followers run at a tenth. The source follower carries half the sink's current
(120 and 250 uA), because n2's gate needs about half the charge of p2's. And the NMOS bias line takes four
times the diode current, because at a tenth of the current it lagged the PMOS line by about 0.3 us. Out then
moves by -30 to -40 mV on rng rising and by at most 13 mV on rng falling, settled to microvolts 10 us after
each edge (range testbench draft, four corners, schematic).

## High stage: two operating points

Weak holds on the high stage's bias lines, gated from park, made a loop through the current detector that
reads the same line. The operating point of the ground testbench then failed at ss_cold and became a
transient one with the supply current at 0.33 to 1.07 mA, and ground_shift read 503 uV instead of 4.3 uV (signoff
sim of 2026-12-23, extracted core). The holds are now three long devices in series gated from run, which no
longer depends on the lines, and the ground testbench converges at every point.

## High stage: the p-wells followed a vdd ramp

With vddl and rng up before vdd and en low, n2's p-well rose to 0.33 V during the vdd ramp, above out, so its
junction lifted out to 92 mV at ss_hot and 5.5 V against 100 mV (startup draft, extracted core). The pulls
from pd_lv on both wells were 0.5 um by 8 um, too weak at a 1.62 V gate. They are now 1 by 2 um, about 12 uA,
with n2's gate also pulled to vss from pd, and out stays within 31 mV. The pulls from the 5 V side were made
longer (0.42 by 20 um, about 18 uA) so that the wells still take about 1 us to fall when the stage turns off.

## High stage: the local loop rang at about 55 MHz

The high followers, ncs and the 14 pF and 67 pF gates form a loop that the Tian probe at the divider's top
does not open. The first cut read 86 deg there, yet the local testbench found a pole pair with Q of 14 near
55 MHz at n2's gate, a supply step of 24.7 mV at tt, and an oscillation without decay at ss_cold (127 mV
step, extracted core). Gate resistors from 500 Ohm to 3 kOhm damped it but raised the step to 30 to 42 mV,
because the supply reaches n2's gate through its drain-gate capacitance. R-C snubbers from the follower
input or n2's gate to out, separate gate resistors on p1 and n1, and follower currents of 150 and 500 uA
left Q between 2 and 30 or the step above 20 mV. 5 pF from the followers' input to agnd, behind the range
switch, gives 68.5 to 70 deg at every break and a step of 12.6 to 16.9 mV. The same capacitor to vss gave the
same margins but took ground rejection at 1 MHz in the high range from 37.0 to 27.1 dB (local testbench,
signoff sim of 2026-12-23, diamond and divider extracted, high stage schematic).

## Ground rejection at 1 MHz with the parked high stage

The guard row ground_rejection_1meg_low asks for 35 dB at rng low. With the high stage parked it reads 33.8 dB
at ss_cold against 35.9 dB with the stage taken out of the netlist (ground testbench, extracted core, signoff
sim of 2026-12-23). Three changes were tried:
- The follower gates are cut from ncs and parked behind the switch (finding A1). Removing the switch
  altogether moved the figure by 0.03 dB, so ncs is no longer the path.
- n2's gate parked at vss instead of out: 33.85 dB.
- p2's well bottom and sidewall estimates at out taken away, as a diagnostic only: 34.5 dB.
The rest comes from the parked p2 itself, whose drain junction and drain-gate overlap put several picofarads
from out to vss, so that the chip's ground bounce drives a current into out that the loop's output impedance
at 1 MHz turns into a voltage. Switching p2's well and gate to vdd while parked would move that capacitance to
vdd, where a vdd ramp would lift out through the 160 kOhm divider. The row stays open in signoff/pending with
its best figure.

## Ground testbench: the high range's pass voided the 1 mA range's rows

The ground testbench first printed the high range's figures from a second pass in the same deck (alterparam
rng, then reset). At ss_cold that pass kept the 1 mA range's start-up hints for the range latch, its operating
point failed, and the ngspice error voided the whole run, so ground_shift, both rejections and agnd_current
had no value at that corner (signoff run of 2026-12-23 on 6ed3ebc). Every corner also ran the deck twice. The
deck now takes one range, and the high range's 1 MHz rejection is printed by its own stretch row,
ground_rejection_1meg_hi, whose run starts the latch at rng high.

## Split into two products: the loop level could not come from a [spice] include

The first plan for the split kept one set of decks that instantiate a common name, dut, defined by a small
adapter that each configuration adds through [spice] include. signoff places such a file as a plain include
and does not follow it when it gathers a deck's cells, so the cells file of the dc testbench came out empty
and ngspice stopped on an unknown subcircuit (signoff sim of dc at tt on a scratch copy, 2026-12-23). Naming
the cells in the bench's cell key was refused, because the deck itself reached none of them. An .if on a
parameter does not help either, because ngspice expands the instance in the branch not taken. Each product
now has a folder of testbenches, benches/ for the driver and benches/sitbias_dual/ for the variant, with its
own loop.spice beside the decks. The variant's decks are links to the driver's, so no testbench is copied,
and signoff reads each deck's includes from the folder that the configuration names.

## Split into two products: the enable latch's start-up hints were ignored

Once pd and pd_lv became ports of sitbias_core, the nets took the name of the loop level (xdut.xloop.pd), and
the testbenches' .nodeset on xdut.xloop.xcore.pd named a node that no longer existed. ngspice only warns and
goes on, and the product's dc testbench still passed with every sample (signoff sim of dc at tt, 2026-12-23).
The hints now name the nets where they are.

## sitbias_dual: DC sweeps at rng low fell back to transient operating points

signoff runs ngspice in its HSPICE compatibility mode for sky130, and in that mode ngspice solves every point of
a DC sweep as a new operating point from its junction start, with gmin stepping, instead of from the previous
point. The dc testbench of the driver alone starts dynamic gmin stepping 21 times for its 21 points, and 6 times
for 6 points 1 uV apart (dc at tt, run by hand with signoff's start-up file, 2026-12-23). Every DC point is
therefore an operating point from scratch, and under gmin stepping every weakly driven node starts near vss.
With the variant's 10 mA stage parked, the DC sweeps at rng low fell back to a transient operating point in 17
of 30 mismatch samples at tt, and the variant's runs took 3 to 15 times the driver's. Cause: the stage decided
that it was parked from a copy of its bias diode's current. Under gmin stepping the diode's line sat 1.3 V below
vdd, the copy read the stage as running, and the stage unparked in the middle of the stepping. Fix: the stage
counts as idle from its current ramp's capacitor, which the inputs set through a DC path, and the bias lines are
tied to their rails only once the stage is parked. After the fix all 31 runs of the dc testbench at rng low and
tt converged without a fallback (signoff sim of dc at tt, 2026-12-23). Clamps that held the parked wells at vss
were tried first and did not help: the nominal run then failed as well. They were taken out.

## sitbias_dual: DC sweeps at rng high fell back to transient operating points

With the park decision fixed, the dc testbench at rng high fell back to a transient operating point at every
point past 0.35 V of vin, at tt and in 27 of 30 samples (signoff sim of dc at tt, 2026-12-23). Cause: the two
ramps that time a range change are charged by 1.4 and 2.8 uA, so under gmin stepping they sat near vss, the
stage read as parked with rng high, and it turned on in the middle of the stepping. Fix: outside a range change
each ramp is tied to its rail by a switch, with on high to vdd and with on low to vss. A window of about 22 us at tt
opens on each edge of on through a coupling capacitor and lets only the ramps' currents move them. In DC the
window nodes sit at vss, where gmin stepping puts them anyway. The first window node was reset by off, which
overlapped on's own edge: the window opened to 1.6 V instead of 4.9 V, closed after 2 us before the current ramp
had ended, and the tie's step moved out by 69 mV against the range_change row's 50 mV (range testbench at tt,
2026-12-23). Without the reset the window opens to 4.9 V and range_change reads 28.9 mV at tt. The dc testbench
at rng high then converged at every point without a fallback, in 8.0 s against 51 s (tt, one run, 2026-12-23).

## sitbias_dual: the parked p2 turned on with out forced above the supply

With 3 or 5 mA pushed into out at ss_cold and rng low, the limit testbench's operating points fell back to a
transient start, and out stopped at 4.54 V where the 1 mA driver alone goes to 5.27 V (limit testbench at
ss_cold, signoff run of 2026-12-23). Cause: the parked p2's gate was held at out by an NMOS park whose body is at
vss, which can lift the gate no higher than about 3.4 V. With out at 4.5 V the parked p2 then conducted. This
is finding V3 of the design review. Fix: a PMOS park in p2's well takes the gate the rest of the way to out. The
same points then converge at once, and out reaches 5.27 V with 5 mA pushed, as in the driver.

## sitbias_dual: runs at rng low take 1.8 times the driver's

The plan allows each run of the variant at rng low at most 1.5 times the driver's same run. The timed
`signoff sim` at tt and rng low of each shared testbench on both configurations (2026-12-23, the README's
table) gives 1.4 to 2.2 times, 1.8 in all, with no fallback in any run. Cause: in the kit's HSPICE
compatibility mode every DC point is a new operating point, so each run costs its Newton iterations times the
cost of one iteration, and one iteration evaluates every MOSFET. The variant has 319 against the driver's 193,
1.65 times, and needs 1.07 times the iterations in the dc testbench. Three changes were made and measured on
the dc testbench at tt, each against the driver's run in the same batch (by hand with signoff's start-up
file, 2026-12-23):
- The weak holds and parks and the park decision from the bias diode's current gave way to firm ties once
  parked and an idle reading from the current ramp: 22.0 s against the driver's 5.0 s became 11.8 s.
- The repeated units of n2, p2, the p1 source and the bias mirror became one instance each with m and the
  kit's mult: 9.6 s against 5.3 s, and 7.8 s against 4.3 s run alone, 1.8 times.
- The parked wells' clamps, which had not helped convergence, were taken out: 7.7 s, no change in time.
The ramps' ties that the high range needs then added 18 devices: 8.6 s against 4.6 s, 1.9 times. A second
limit written for the stage with merged units would save 16 more devices, about 5%. The figure stays above 1.5
while the 10 mA stage and its limit add about 120 MOSFETs to the driver's 193.

## Model: the noise reader kept only the MOSFETs

The model testbench read each device's noise from vectors named as ngspice names a MOSFET's, a total
onoise.m.NAME with generators NAME.id and NAME.1overf. ngspice names a resistor's total onoise_r.NAME, with
generators NAME_thermal and NAME_1overf, a diode's onoise_d.NAME, and a top-level resistor's onoise_rdac, so
every resistor and diode was dropped without a message. The unit test fed the reader a resistor named in the
MOSFET pattern and passed. The model's noise from 10 Hz to 1 MHz read 23 to 28% below the integral of
ngspice's onoise_spectrum in power (model_noise row, signoff sim of the model testbench on 2026-12-24, diamond
and divider extracted), and the datasheet gave 232 to 257 uV rms to 100 MHz with the MOSFETs' shares alone.
The reader now counts every total that heads generators of either pattern and refuses any other vector. The
row reads -0.08 to -0.27% (signoff run of 2026-12-24, --only spec), and the model's noise to 100 MHz is 276
to 306 uV rms, of which the divider's two units below fb carry 19 to 23% and the DAC's 2 kOhm about 3%.
