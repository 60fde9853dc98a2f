# Comparator Sizing

## 1. Design

The comparator is the double-tail latched comparator of the architecture (Section 5), built in Hdl21 from the library's primitives. The preamplifier is an NMOS input pair with a clocked NMOS tail. Its nodes DA and DB are precharged to VDD by PMOS switches while CLK is low. Each switch is released by its own side inverter, driven by the inverted clock, and the pull-up of each side inverter reaches VDD through a 6-bit PMOS trim array with an always-on base group. The second stage is a cross-coupled latch with a PMOS tail on the inverted clock and NMOS reset devices gated by DA and DB, which hold both latch nodes low during reset. Each latch node is buffered by two inverters, so OUTP and OUTN are both low during reset.

Both sides are trimmed, in opposite directions. Side A's array is gated by the inverted TRIM bits and side B's by the bits themselves, through one more inverter of the same size, so code c turns c units on at side A and 63 - c at side B and every TRIM bit drives two equal gates. A higher code releases side A earlier and side B later, so the trip point falls as TRIM rises, and zero skew lies between codes 31 and 32. The on-gates of both arrays, base groups included, reach ground through one shared node LOW, held low by one NMOS. The bit drivers, the trim inverters and the LOW holder are sized to settle within one reset phase after a code step at tt, 27 C and ss, -40 C (Section 20.5), with drivers 0.35 um long and a holder 4 um wide. They leak more than 1 um drivers would, 25.7 fJ a decision at fs, 125 C, and that cost is counted in the energy row. At 125 C, and at fs, 27 C, the first decision after a step across the MSB carry misses the settling check. At fs, 125 C the MSB gate line that rises (side A's from 32 to 31, side B's from 31 to 32) is still short of the supply at the end of the reset phase, while the lower bits have settled: its 0.42 / 0.35 um bit driver charges the 32 unit gates too slowly when hot. No binding row is missed by this, because the code is static in use.

The chosen sizes are listed below. They are the attempt `reach_trim` of Section 21, the candidate that meets the most rows of the choice of Section 21.4. Every device is an lvt device, widths are per finger, and every finger and trim unit is an instance of its own.

| Group            | Device                                       | W (um)      | L (um) | Fingers                  |
|------------------|----------------------------------------------|-------------|--------|--------------------------|
| Input pair       | nfet, each side                              | 1.4         | 0.5    | 4                        |
| Tail             | nfet                                         | 2.0         | 0.35   | 1                        |
| Precharge switch | pfet, each side                              | 2.7         | 0.35   | 3                        |
| Clock inverter   | nfet / pfet                                  | 0.42 / 0.42 | 0.5    | 1                        |
| Side inverter    | nfet / pfet, each side                       | 0.42 / 1.0  | 0.35   | 1                        |
| Trim array       | pfet unit, each side                         | 0.42        | 0.35   | 67 (63 binary, 4 base)   |
| Trim array       | bit driver nfet / pfet, 6 a side             | 0.42 / 0.42 | 0.35   | 1                        |
| Trim array       | trim inverter nfet / pfet, 6 on side B       | 0.42 / 0.42 | 0.35   | 1                        |
| Trim array       | LOW holder nfet                              | 4.0         | 0.35   | 1                        |
| Latch            | nfet pair, each side                         | 0.42        | 0.35   | 2                        |
| Latch            | pfet pair, each side                         | 0.63        | 0.35   | 2                        |
| Latch            | pfet tail                                    | 1.6         | 0.35   | 1                        |
| Latch            | reset nfet, each side                        | 1.0         | 0.35   | 1                        |
| Buffer           | first inverter nfet / pfet                   | 0.42 / 0.42 | 0.35   | 1                        |
| Buffer           | second inverter nfet / pfet                  | 0.42 / 0.84 | 0.35   | 1                        |

The input common mode is a size of the design (`common_mode_v`), 0.70 V for these sizes. `make build` writes it with the netlist as the parameter `vcm` in `build/spice/comparator_design.spice`, at the sized level or 0.1 V below the supply where that is lower. Every bench and sizing deck reads it from there, and no deck keeps a level of its own. The common-mode window of the discharge check and of the low-supply window row is 50 mV either side of this level, 0.65 to 0.75 V at 0.9 V.

Sections 2 to 18 were written for the earlier choice, `flat_trim` (Section 9), and their figures are that design's, from the runs and commits they name; Section 21 gives the chosen sizes' figures.

## 2. Paper Equations

The pair coefficient of the nfet from the Pelgrom fit is A_VT = 7.044 mV um, fitted on single devices at tt and 27 C. The figures from the paper's equations are listed below.

| Figure                              | Value     | Basis                                          |
|-------------------------------------|-----------|------------------------------------------------|
| Offset sigma of the input pair      | 3.52 mV   | A_VT / sqrt(W L), 8 um by 0.5 um a side        |
| Offset sigma of the whole comparator| 6.65 mV   | mismatch run, Section 4                        |
| LSB                                 | 37.5 mV   | 1.2 V full scale, 5 bits                       |
| dENOB, input pair only              | 0.073 bit | pair sigma against the LSB                     |
| Ec                                  | 338.4 fJ  | energy run at tt, 27 C, code 32                |
| FoM, input pair only                | 355.9 fJ  | Ec 2^dENOB                                     |

The pair's sigma is only the pair's share of the offset. The comparator's own sigma is that of the mismatch run, and the trimmed dENOB and FoM need the residual offset, which no run gives yet.

## 3. Checks

The checks of the sizing run on the chosen sizes are listed below. Every run is on the schematic netlist at 1.2 V unless the check names 0.9 V. They are design-time figures, made by `python -m lustrum size --checks` (`make sizing`) at the commits that Section 11 names, and CI does not rerun them. The sizing code's own tests run in pytest.

| Check                                        | Value           | Bound        | State | Note                                               |
|----------------------------------------------|-----------------|--------------|-------|----------------------------------------------------|
| Least reach over the 15 trim points          | 19.80 mV        | min 18 mV    | met   | at fs, -40 C                                       |
| Offset range above zero (3.5 sigma)          | 23.28 mV        | max 21.12 mV | unmet | bound is the usable reach, codes 5 to 58           |
| Offset range below zero (3.5 sigma)          | 23.28 mV        | max 21.12 mV | unmet | as above                                           |
| Largest step over the needed codes           | 1.514 mV        | max 1.33 mV  | unmet | code 3 to 4, bracketing steps included             |
| Energy at tt, 27 C                           | 346.6 fJ        | max 150 fJ   | unmet | worst at codes 0 and 63                            |
| Energy at ff, 125 C                          | 477.9 fJ        | max 150 fJ   | unmet | worst at code 63                                   |
| Energy at fs, 125 C                          | no value        | max 150 fJ   | unmet | decisions do not alternate at any code             |
| Energy split against single supply           | no value        | max 1 %      | unmet | 0.0012 % at tt and ff, no value at fs, 125 C       |
| Delay at ss, -40 C                           | 1.741 ns        | max 1.3 ns   | unmet | code 63, OUTN                                      |
| Delay at sf, -40 C                           | 1.582 ns        | max 1.3 ns   | unmet | code 0, OUTN                                       |
| Delay at fs, 125 C                           | 2.125 ns        | max 1.3 ns   | unmet | code 63, OUTN                                      |
| Preamplifier discharge at 0.9 V, ss, -40 C   | 1.832 ns        | max 10 ns    | met   | common mode 0.70 V, code 63                        |
| Preamplifier discharge at 0.9 V, fs, -40 C   | 1.877 ns        | max 10 ns    | met   | common mode 0.70 V, code 63                        |
| Area estimate                                | 3733 um2        | max 2000 um2 | unmet | the two trim arrays are 2139 um2 of it             |
| Trim settling at tt, 27 C                    | 3.551 mV        | max 0.1 mV   | unmet | code 32 to 31, 2 ns after the step                 |
| Trim settling at ss, -40 C                   | 1.558 mV        | max 0.1 mV   | unmet | code 32 to 31, 2 ns after the step                 |
| Offset bench sigma over the predicted sigma  | 1.000           | 0.8 to 1.25  | met   | 30 seeds, same trip points seed by seed            |

Twelve checks are unmet. Energy, delay and area were missed by every attempt of Section 9, and Section 10 gives the reasons. The delay at fs, 125 C, the energy at ff, 125 C and the settling rows come from `python -m lustrum size --checks --workers 2` at commit 57389f1 (1072 s on 2 cores), which printed the same values for the other checks of its run (every row but the last, which `--offset-bench` makes). In the earlier run the delay at fs, 125 C made no decision within the evaluate phase, the energy there printed no decision within the phase, and the worst delay at ss, -40 C was at code 0 and OUTP, 1.741 ns as now. The settling check is the trim's settling after a code step across the MSB carry (Section 20.5), and its failing case is the walk's overshoot of Section 13.2. The offset range and the largest needed step were met at commit b0149ea with a sigma of 5.76 mV, from mismatch runs that did not take the kit's ngspice settings. Run with those settings, as signoff runs every deck, the same 30 seeds draw other samples, whose sigma is 6.65 mV, and both checks are missed (Section 4).

## 4. Offset

The untrimmed trip point at code 32 was found for mismatch samples with seeds 1 to 30 at tt, 27 C. Their sample standard deviation is 6.65 mV, and their mean is -0.66 mV. The nominal trip point at code 32 is -0.17 mV, so the systematic offset is small. A sample's trip point at code c is the nominal trip point at c plus its own offset, so the nominal curve must be usable over 3.5 sigma either side of zero input, or 23.28 mV. The curve is measured about zero input, so it already holds the systematic offset and the check does not add it a second time. The samples range from -15.95 to +14.09 mV.

Every run of the sizing now takes the kit's ngspice settings (`libs.tech/ngspice/spinit`, which selects the compatibility mode hsa) as its `.spiceinit`, as signoff does for its own runs. The mode does not move the nominal figures: the trim reach at every point and the energy and delay figures are the same to the printed digits. It does change the mismatch sample that a seed draws: the same seed gave another trip point with the settings than without them. The runs of commit b0149ea, without the settings, gave 5.76 mV over the same 30 seeds, and signoff's own mismatch runs of the offset bench gave other trip points for the same seeds than those runs did. Both are samples of the same spread, 15 % apart where 30 samples leave each uncertain by about 13 %, but only the draw with the kit's settings is the one that signoff's residual row will run, so the sizing takes it.

The offset budget shifts the gate of side A's devices in one matched group by 10 mV, finds the trip point at code 32 at tt, 27 C, and multiplies the sensitivity by the group's pair threshold sigma from the Pelgrom fit. The shares are listed below.

| Group                     | Sensitivity (mV/mV) | Group sigma (mV) | Share (mV) |
|---------------------------|---------------------|------------------|------------|
| Input pair                | -1.001              | 3.52             | 3.53       |
| Side inverter pfet        | 0.244               | 20.64            | 5.04       |
| Latch pfet pair           | 0.337               | 10.32            | 3.48       |
| Precharge switches        | -0.225              | 6.53             | 1.47       |
| Reset devices             | 0.142               | 8.42             | 1.19       |
| Trim array                | 0.015               | 2.22             | 0.03       |
| Latch nfet pair           | 0.005               | 8.42             | 0.04       |
| Side inverter nfet        | 0.000               | 18.37            | 0.00       |
| Root sum of squares       |                     |                  | 7.31       |

The input pair's sensitivity of -1.001 agrees with the hand value of -1, since a 10 mV stronger side A input device moves the trip point down by 10 mV. The budget's root sum of squares is 7.31 mV, 1.10 times the measured sigma. The budget holds threshold shifts only, and 30 samples leave the measured sigma uncertain by about 13 %, so the two agree within what either can tell. The side inverter's pfet now has the largest share, because the trim is a release timing and a threshold shift of that device moves the release like a code change. The attempts `wide_side` and `wider_side` of Section 9 widen it to 2 and 4 um. They cut its share to 1.92 and 0.91 mV and the sigma to 5.15 and 4.87 mV, but the least reach fell to 11.6 and 6.3 mV, because the charge stored behind the wider device then sets the release (Section 10).

## 5. Trim Curve

The trim row was run at every corner at -40, 27 and 125 C. The reach is the lesser of the trip point at code 0 and minus the trip point at code 63, and the two sides agree within 0.05 mV at every point. The reach at each point is listed below.

| Corner | -40 C (mV) | 27 C (mV) | 125 C (mV) |
|--------|------------|-----------|------------|
| tt     | 23.81      | 29.82     | 37.09      |
| ss     | 20.05      | 25.22     | 32.11      |
| ff     | 29.08      | 35.24     | 39.83      |
| sf     | 30.94      | 34.55     | 38.02      |
| fs     | 19.80      | 28.69     | 33.04      |

The reach at tt, 27 C over the least reach is 1.51. Code 31 trips at +0.17 mV and code 32 at -0.17 mV at tt, 27 C.

The sweep of all 64 codes at tt, 27 C gives the trip points below. The steps grow towards codes 0 and 63, where the fewest units are on at one side. Every step from code 5 to code 58 is at most 1.33 mV, so the usable reach is +21.12 mV and -21.12 mV out of +/-29.82 mV. The largest step is 2.10 mV, from code 0 to 1.

| Code | 0     | 4     | 5     | 6     | 7     | 8     | 16    | 31   | 32    | 48     | 56     | 58     | 63     |
|------|-------|-------|-------|-------|-------|-------|-------|------|-------|--------|--------|--------|--------|
| mV   | 29.82 | 22.64 | 21.12 | 19.81 | 18.49 | 17.46 | 10.04 | 0.17 | -0.17 | -10.67 | -18.48 | -21.12 | -29.82 |

## 6. Energy

Energy is counted over two alternating decisions at 250 MHz, with the input 10 mV either side of each code's own trip point. It is the charge from VDD and the charge into the CLK pin over its rising edge and high phase, times VDD, per decision. A sizing-only variant of the schematic gives each supply group its own pin, and the groups' sum matched the single-supply run within 0.0012 % at tt and ff. The groups at codes 32 and 63 are listed below in fJ.

| Supply group                 | Budget | tt 27 C, 32 | tt 27 C, 63 | ff 125 C, 32 | ff 125 C, 63 | fs 125 C, 63 |
|------------------------------|--------|-------------|-------------|--------------|--------------|--------------|
| Precharge switches           | 40     | 112.7       | 117.2       | 155.5        | 164.4        | 138.7        |
| Arrays and side inverters    | 20     | 64.6        | 64.6        | 81.8         | 81.7         | 84.6         |
| Latch tail                   | 30     | 102.2       | 105.9       | 148.6        | 155.4        | 183.9        |
| Output buffers               | 20     | 22.6        | 22.6        | 31.6         | 31.6         | 35.4         |
| Clock inverter               | 15     | 20.4        | 20.4        | 26.7         | 26.6         | 28.5         |
| Bit drivers and LOW holder   |        | 0.0         | 0.0         | 0.3          | 0.5          | 1.1          |
| Charge drawn at CLK          | 25     | 15.9        | 15.9        | 17.9         | 17.9         | 17.3         |
| Total                        | 150    | 338.4       | 346.6       | 462.4        | 478.0        | no decision  |

At fs, 125 C neither decision was made within the 2 ns evaluate phase, so that column shows the charge of the cycles without a decision and no energy figure is taken from it.

## 7. Delay and Discharge

The delay is the clock edge to the output crossing half supply, with the input 5 mV beyond the trip point of the same code and point, on both sides. The delays at the two cold points are listed below in ns. At fs, 125 C no output rose within either evaluate phase at any of the three codes.

| Point     | Code 0 OUTP | Code 0 OUTN | Code 32 OUTP | Code 32 OUTN | Code 63 OUTP | Code 63 OUTN |
|-----------|-------------|-------------|--------------|--------------|--------------|--------------|
| ss, -40 C | 1.741       | 1.739       | 1.709        | 1.708        | 1.739        | 1.741        |
| sf, -40 C | 1.579       | 1.582       | 1.564        | 1.561        | 1.579        | 1.575        |

The discharge at 0.9 V is the clock edge to the slower preamplifier node at half supply in one 10 ns evaluate phase with 10 mV of input. It is at most 1.88 ns at both ends of the common-mode window and at codes 0 and 63, against 10 ns.

## 8. Area

The area estimate draws the input pair, both latch pairs and both trim arrays with their own generators, each in its guard ring, and the other devices as rows grouped by kind and finger size, each in its ring, and adds 30 % for wiring. The rows are an estimate until the comparator layout exists. The latch pair is drawn as a two-row common-centroid quad, which needs an even number of units a side, so the sizing's one unit a side is drawn as two units at half the width, with the same gate area. The estimate is 3733 um2, of which the two trim arrays of 79 units at 1.5 um are 1069.5 um2 each before the wiring share, because the generator draws each array as one row. Before the latch pair was redrawn (the one-row latch of the attempts of Section 9) it was 3657 um2.

## 9. Attempts

Six size sets were run whole by the sizing command and are kept in `lustrum/comparator/attempts.py`. Each is given below as its changes from the first sizing (the sizes of commit e31fd5f, one side trimmed, common mode 0.8 V).

| Attempt       | Sizes changed from the first sizing                                                                                                                                 |
|---------------|---------------------------------------------------------------------------------------------------------------------------------------------------------------------|
| `study_g`     | the study's variant G: precharge 2 fingers, trim units 1 um long, latch tail and second buffer 1 finger                                                            |
| `offset_core` | as `study_g`, with common mode 0.75 V, input pair 2 um fingers, reset devices 2 x 1 um, latch pfets 2 um, latch tail 2 fingers, precharge 3 fingers, static drivers 1 um long |
| `flat_trim`   | as `offset_core`, with base group 16, precharge 5 fingers, trim units 1.5 um long (chosen)                                                                          |
| `fast_latch`  | as `flat_trim`, with latch tail 3 fingers, first buffer 1.0 / 0.42 um and second buffer pfet 1.0 um                                                                 |
| `wide_side`   | as `flat_trim`, with side inverter pfets 2 um wide                                                                                                                  |
| `wider_side`  | as `flat_trim`, with side inverter pfets 4 um wide                                                                                                                  |

The figures of the six attempts are listed below. Sigma is over seeds 1 to 30, energy is the worst code, and "none" marks a check whose runs gave no value. The first four were run at commit b0149ea without the kit's ngspice settings, so their sigma, 3.5 sigma and needed step come from other samples of the same seeds (Section 4). `flat_trim` was run again with the settings, and its row gives both. The last two were run with the settings from the start.

| Attempt       | Sigma (mV) | Budget (mV) | Least reach (mV) | Usable reach (mV) | 3.5 sigma (mV) | Needed step (mV) | Energy tt / ff 125 / fs 125 (fJ) | Delay ss / sf -40 C (ns) | Area (um2) |
|---------------|------------|-------------|------------------|-------------------|----------------|------------------|----------------------------------|--------------------------|------------|
| `study_g`     | 27.95      | 21.52       | 27.5 (ss, -40 C) | 17.2 / 14.7       | 97.8           | 4.30             | 178.8 / 277.5 / 303.4            | 1.92 / 1.79              | 2349       |
| `offset_core` | 4.97       | 6.45        | 30.5 (ss, -40 C) | 14.2 / 14.2       | 17.4           | 1.61             | 288.4 / 397.3 / 419.1            | 1.57 / 1.42              | 2580       |
| `flat_trim`   | 6.65 (5.76 without the settings) | 7.31 | 19.8 (fs, -40 C) | 21.1 / 21.1   | 23.3 (20.1)    | 1.51 (1.32)      | 346.6 / 478.0 / none             | 1.74 / 1.58              | 3657       |
| `fast_latch`  | 5.08       | none        | none             | none              | 17.8           | none             | 374.4 / none / none              | 1.54 / 1.41              | 3660       |
| `wide_side`   | 5.15       | 5.43        | 11.6 (ss, -40 C) | 17.2 / 17.2       | 18.0           | 1.37             | 322.7 / 449.3 / 469.9            | 1.57 / 1.43              | 3659       |
| `wider_side`  | 4.87       | 5.08        | 6.3 (ss, -40 C)  | 14.3 / 14.3       | 17.0           | 1.37             | 324.1 / 452.6 / 474.7            | 1.53 / 1.38              | 3704       |

`study_g` reproduced the study's figures on the project's own checks and showed the latch pfet pair setting 19.7 mV of its 21.5 mV budget. `offset_core` sized the core for offset and cut the sigma by a factor of 5.6, but its trim curve was too steep at the ends, so its usable reach fell short of 3.5 sigma. `flat_trim` flattened the curve with a base group of 16 and won the reach back with a larger precharge switch, and meets every offset and reach check. `fast_latch` took 200 ps off the delay at ss, -40 C, but its latch at ff and fs, 125 C and at two codes of the sweep stayed undecided for more than 6 ns within 0.05 mV of the trip point, so the trim bench printed no reach there and the sweep failed. It is not chosen.

`wide_side` and `wider_side` answer the rerun of `flat_trim` with the kit's settings, which missed the offset range by 2.2 mV. They widen the side inverters' pfets, the largest share of the budget. The sigma fell by 23 and 27 %, and the faster release took 170 and 210 ps off the delay at ss, -40 C and let fs, 125 C decide within the evaluate phase, in 1.91 and 1.86 ns. But the reach fell faster than the sigma: the least reach dropped to 11.6 and 6.3 mV at ss, -40 C, below the 18 mV bound, and the usable reach to 17.2 and 14.3 mV, below the new offset range. Neither is chosen, and `flat_trim` stays, because it is the only attempt that meets the least reach.

Before these attempts, exploratory runs from a scratch script that is not kept tried other common modes (0.65 to 0.8 V), reset devices of 4 x 1 um, latch pfets 0.7 um long, side inverter pfets 1.5 to 2 um wide and 0.4 to 0.7 um long, base groups of 8 and 12, and a tail of 3 and 4 fingers. Their figures are not quoted here, and they led to the sets above.

## 10. Unmet Checks

**Offset range and needed step.** With the kit's settings the offset range of `flat_trim` is 23.28 mV against a usable reach of 21.12 mV, and the largest step it needs is 1.51 mV, from code 3 to 4. The usable reach ends where the steps near codes 0 and 63 pass 1.33 mV, and the steps there are large because few units are on at one side, so the reach at those codes is spent on steps that calibration cannot use. Every lever tried moves the usable reach and the sigma together: the base group of 16 flattened the ends and cost reach per code (`offset_core` to `flat_trim`), and the wider side pfets cut the sigma by a quarter and the reach by a half (`wide_side`, `wider_side`). The nearest attempt, `wide_side`, misses by 0.8 mV and loses the least reach. The side pfet's share can only come down without that loss if the charge stored between the array and the side pfet is kept small against the precharge gate while the pfet grows, for example with a longer rather than a wider device. That was not tried, and the checks stay unmet at their best values.

**Energy.** No attempt came within 150 fJ at any of the three points, and the sizes that meet the offset checks draw more than the others. At tt, 27 C the precharge switches and the latch tail draw 113 and 102 fJ, against 40 and 30 fJ of budget. The precharge share is mostly the current that flows through the held switches and the input pair from the tail's turn-on to each side's release, and the latch share is the current of the latch tail through the reset devices until DA and DB fall. Both grow with the release delay, and the trim needs that delay. The reach comes from a large precharge gate that keeps the release from being set by the charge stored behind the side inverter, and the same gate is charged every cycle. The untrimmed core of the architecture (Section 5.4) already draws 127.5 fJ at fs, 125 C, which leaves about 22 fJ for the release path, while the release group alone drew 29 to 85 fJ in every attempt. No size tried here that meets the offset checks came within the 150 fJ share, which is not shown out of reach by this: the energy row is judged against its own 200 fJ after extraction (the architecture, Section 5.2). The tail timing of the architecture (Section 5.4) was built and run on the settled core, where it took 6.7 fJ off the charge at CLK and added 14.5 fJ in its timing inverter (Section 20.2). Section 20.8 gives the lower bounds of each release structure tried there.

**Delay.** Every attempt missed 1.3 ns at ss, -40 C, by 0.23 to 0.62 ns. The release of the precharge switches waits for the clock inverter and the side inverter, and in the study's variant G at ss, -40 C it came 339 ps after the clock edge, while the latch and buffers took 1.46 ns after DA crossed half supply. A stronger latch tail (`fast_latch`) took 200 ps off and made the latch metastable for more than 6 ns near the trip point at hot corners. At fs, 125 C, where the kit's nfets are slow and its pfets fast (a 1 um by 0.35 um lvt pfet carries 79 uA there against 80 uA at ff, 125 C and 52 uA at sf, 125 C), the chosen sizes make no decision within the 2 ns evaluate phase at 250 MHz at all. In an exploratory run there, side A's precharge gate reached only 0.88 V 800 ps after the clock edge. The architecture names ss and sf at -40 C for this check, so the sizing adds fs, 125 C, where these sizes are slowest, and reports a phase without a decision as unmet.

**Area.** The two trim arrays are drawn as single rows of 79 units 1.5 um long, 1069.5 um2 each, so the estimate is 3733 um2 with the two-row latch pair (3657 um2 with the one-row latch of Section 9). With the two-row latch `offset_core`, with 67 units 1 um long, estimates 2656 um2 (2580 um2 in Section 9), and `study_g` 2425 um2 (2349 um2), from `area.estimate_um2` of each attempt's sizes at commit 2398571. A smaller array loses the flat curve that the offset range needs. Folding each array into two rows in the generator would cut the ring and dummy overhead, and is left to the comparator layout.

## 11. Runs

The figures of Sections 2 to 9 for the first four attempts come from the command below at commit b0149ea, except the delay at fs, 125 C, which that commit did not run and which comes from `make test` at the commit that added it, one command for each attempt, run four at a time on 8 cores with two parallel runs each. Each took 12 to 15 minutes. `flat_trim` was run again by `python -m lustrum size --checks --workers 6`, and `wide_side` and `wider_side` by the command below with `--workers 3`, two at a time on 8 cores, all at commit fd509d7, which added the kit's ngspice settings.

```
.venv/bin/python -m lustrum size --checks --attempt NAME --workers 2
```

The chosen sizes are `flat_trim`, so `python -m lustrum size --checks` (run by `make sizing`, outside CI) repeats its figures into `build/sizing.json`. Up to commit 82c0b60 `make test` ran that command in every CI run, where it took about 800 s of a 2-core run. It now runs only by hand and in the issues that resize, so each figure of this report is the one that its named run printed. Every run is a transient on the schematic netlist with the kit's corner models, and the mismatch runs load the tt_mm section with a fixed seed. Each output drives 10 fF, and CLK is driven through a transistor inverter on its own supply. The runs are listed below.

| Run       | Points                                                  | Supply | Codes and input                                               |
|-----------|---------------------------------------------------------|--------|---------------------------------------------------------------|
| Trim      | every corner at -40, 27 and 125 C                       | 1.2 V  | 0, 31, 32, 63, trip point by bisection to 0.05 mV             |
| Sweep     | tt, 27 C                                                | 1.2 V  | all 64 codes in 8 parallel runs, trip point by bisection      |
| Offset    | tt, 27 C, seeds 1 to 30                                 | 1.2 V  | 32, trip point by bisection                                   |
| Budget    | tt, 27 C, one run per group and one unshifted           | 1.2 V  | 32, trip point by bisection                                   |
| Energy    | tt 27 C, ff 125 C, fs 125 C, split and single supply    | 1.2 V  | 0, 31, 32, 63, 10 mV either side of the trip point, 250 MHz   |
| Delay     | ss -40 C, sf -40 C, fs 125 C                            | 1.2 V  | 0, 32, 63, 5 mV either side of the trip point                 |
| Overdrive | ss -40 C, sf -40 C, fs 125 C                            | 1.2 V  | 0, 32, 63, 1, 10 and 50 mV beyond the trip point              |
| Leakage   | fs 125 C, split supply                                  | 1.2 V  | 32, 20 ns of reset, then 20 ns high after a 50 mV decision    |
| Discharge | ss -40 C, fs -40 C, both ends of the common-mode window | 0.9 V  | 0 and 63, 10 mV, one evaluate phase at 50 MHz                 |
| Settling  | tt 27 C, ss -40 C                                       | 1.2 V  | 31 to 32 and 32 to 31, trip point by bisection to 0.005 mV    |

From commit 9a11b95 the trim, energy, delay and overdrive runs are the benches' own decks (`trim.sp`, `energy.sp`, `delay.sp` and `delay_overdrive.sp`), one run a point for all its codes, and the sizing reads each code's figure from the bench's own lines. The energy split takes each code's trip point from the energy bench's run at the same point, and its input changes sign in the middle of each reset phase, as the bench's does. The decks of the sizing alone are the code sweep and the offset seeds (`sweep.sp`), the budget's shifted gates, the energy split, the static current by group (`leakage.sp`) and the discharge. An untrimmed core gets no trim or sweep runs, and its energy and delay runs cover all 15 points (Section 19).

## 12. Benches against the Sizing

The benches that signoff runs were compared with the sizing's quick runs at one point each, on the schematic of the chosen sizes, before the sizing ran the benches' decks (Section 11). The sizing's decks start from a reset phase of a 250 MHz clock and take each code's trip point from the trim runs, while the benches start each transient from the operating point with the clock low and find the trip point in the same run.

| Figure                          | Point              | Sizing                         | Bench                          | Difference |
|---------------------------------|--------------------|--------------------------------|--------------------------------|------------|
| Untrimmed sigma, seeds 1 to 30  | tt, 27 C           | 6.653 mV                       | 6.653 mV (`offset_mv`)         | ratio 1.000 |
| Energy per decision, worst code | tt, 27 C           | 346.63 fJ, code 63             | 346.60 fJ, code 0              | 0.01 %     |
| Energy per decision, worst code | ff, 125 C          | 478.01 fJ, code 63             | 477.91 fJ, code 63             | 0.02 %     |
| Delay at 5 mV, worst            | ss, -40 C          | 1.741 ns, code 0, OUTP         | 1.741 ns, code 63, OUTN        | 0.0 %      |
| Delay at 5 mV, worst            | fs, 125 C          | no decision within 2 ns        | 2.125 ns, code 63, OUTN        | consistent |

Each difference is within 10 %, so no cause was sought beyond the different start state. Codes 0 and 63 draw the same energy within 0.005 fJ and delay within 0.3 ps, so the worst code may fall on either. The energy bench found its trip points to 0.4 mV in these runs and the sizing to 0.05 mV, which moves the 10 mV overdrive by at most 0.4 mV. The bench now finds them to 1.6 mV (Section 17). At fs, 125 C the sizing reads the outputs at the end of the 2 ns phase and finds no decision, while the delay bench holds the clock high for up to 6 ns and measures 2.12 ns, so both say that the comparator does not decide within the phase there.

The sigma comparison is the sizing check of Section 3. The offset bench was run over the sizing's seeds by `python -m lustrum size --offset-bench --workers 4`, and each seed's trip point at code 32 equals the sizing's to the printed digits, because both take the kit's ngspice settings and the same bisection. The same bench run by `signoff sim signoff/comparator.toml offset --corner tt --samples 30` gave trip points from -15.945 to +14.091 mV with a sigma of 6.65 mV, the range and sigma of the sizing's samples, so signoff's sample N draws the sizing's seed N. Before the settings were added, the sizing's seed 1 gave -1.977 mV and signoff's sample 1 +4.324 mV; the comparison found that. The ramp's sigma over the 30 seeds is 6.64 mV.

On the nominal schematic at tt, 27 C the offset bench gives -0.170 mV by bisection and -0.167 mV by the ramp, 0.003 mV apart, and the ramp's cycles left 0.30 mV of input undecided within the 2 ns phase (five cycles). A 2 mV source in series with INP moves both figures by -2.0 mV (test `test_ramp_and_bisection_agree_and_follow_a_planted_offset`).

Each hand comparison of the benches is a test on the behavioural comparator of `tests/cases/fake_comparator.spice`: the delay against r (cint + 10 fF) ln 2 at 153, 305 and 2290 ps, the clock energy against C VDD^2 at 100 and 200 fF (144 and 288 fJ), the supply energy against VDD^2 / R times one 4 ns cycle at 48 kOhm (120 fJ), and the offset against the fake's known trip point.

The runs of this section were made at commit fd509d7, and the offset bench command at the commit that added it. The delay bench then also measured 1, 10 and 50 mV beyond the trip point, and the offset bench searched code 31 as well. Section 17 gives the cost of each bench as it is now.


## 13. Calibration

The calibrate bench (`benches/calibrate.sp`) runs the paper's 6-bit up/down counter against the schematic in one transient per mismatch sample. The counter is an XSPICE gate-level model in the bench only. It samples OUTP and OUTN where the clock falls through half the supply, starts at code 32, counts down when OUTP is high and up otherwise, saturates at 0 and 63, and freezes after its second reversal or when it sits at a rail and the next decision asks to go further. Its outputs drive TRIM through bridges at the supply's levels. The bench first finds the trip point at code 32 with the counter held, then lets the counter run at 250 MHz with both inputs at the common mode until it freezes, and then finds the trip point at the frozen code at the common mode (0.75 V), where the transient ends. The long bench `benches/calibrate_window.sp` does the same and then also finds the trip point at the frozen code at both ends of the 50 mV window. The searches run on a clock that is high for 3 ns, so that the latch resolves steps within 0.05 mV of the trip point. The two benches print the figures below, the last two from the long bench only.

| Figure            | Meaning                                                          |
|-------------------|------------------------------------------------------------------|
| `residual_mv`     | magnitude of the trip point at the frozen code, common mode      |
| `code`            | frozen code                                                      |
| `untrimmed_mv`    | trip point at code 32                                            |
| `decisions`       | decisions up to and including the one that froze the code        |
| `undecided`       | decisions in which neither output had risen by the clock edge    |
| `transient_ns`    | length of the transient                                          |
| `trip_cm_low_mv`  | trip point at the frozen code, common mode 50 mV lower           |
| `trip_cm_high_mv` | trip point at the frozen code, common mode 50 mV higher          |

A decision that has not resolved by the clock edge is counted up, as the counter's hardware would count it, and is not an error. The nominal schematic trips at -0.17 mV at code 32, so its first decision at zero input is one of them, and failing such a run would fail samples whose residual is smallest. A walk in which no decision resolves, both outputs high at once, a counter that has not frozen after 97 decisions (one more than the longest walk of 32 down, 63 up and the freeze) or a search that does not converge prints no figure.

### 13.1 Residual Offset over 40 Samples

`signoff sim signoff/comparator.toml calibrate --corner tt` at commit 3d70c96 ran the row's 40 samples on the schematic at tt, 27 C, with the calibrate bench of that commit, which also searched the window ends that `calibrate_window.sp` now searches. Every sample met 2 mV, as summarised below.

| Figure                     | Least        | Greatest    | Sigma   |
|----------------------------|--------------|-------------|---------|
| Residual offset            | 0.016 mV     | 1.703 mV    | 0.40 mV |
| Untrimmed offset (code 32) | -15.891 mV   | +14.078 mV  | 6.23 mV |
| Frozen code                | 10           | 51          |         |
| Decisions in the walk      | 3            | 24          |         |
| Trip point, common mode 0.70 V | -1.78 mV | +3.10 mV    | 1.08 mV |
| Trip point, common mode 0.80 V | -4.05 mV | +2.09 mV    | 1.12 mV |

The worst residual is 1.703 mV at sample 8, frozen at code 29. The longest walk is 24 decisions (sample 20, untrimmed -15.89 mV, frozen at code 10). At the ends of the common-mode window the trip point moves by up to 3.1 mV from its value at 0.75 V (sample 4, from -1.33 mV to +1.82 mV at 0.70 V and -4.05 mV at 0.80 V), and 4 of the 40 samples lie beyond 2 mV at one end, so the 2 mV residual holds only near the common mode used for calibration.

### 13.2 Overshoot after a Code Step

The walks overshoot. On the nominal schematic the counter walks down from 32 to 28, turns, walks up to 35 and freezes at 34, 1.39 mV from zero, although codes 31 and 32 trip at +0.17 and -0.17 mV (Section 5). The decision that follows a code step is moved in the walk's own direction, most at the MSB carry between codes 31 and 32, where all six bits change. A transient of the schematic with the code stepped from 32 to 31 at the start of a reset phase, run once from a deck that is not kept, showed the cause: the MSB bit driver of side A (0.42 / 1.0 um pfet) took about 16 ns to pull its 32 unit gates to 1.0 V, side B's took about 10 ns to pull its gates low through the trim inverter, and the shared node LOW rose to 0.21 V and settled with a time constant of about 5 ns, against a reset phase of 2 ns. With 2 um by 0.35 um bit drivers and a 4 um LOW holder the gates still took about 2 ns, and lvt drivers of that size leak far more than the 1 um drivers chosen against leakage at fs, 125 C (Section 1).

The residual row is met with the overshoot, but it is not met by the margin that the trim's step would give. Sample 8 trips at +0.42 mV at code 31 and at -0.02 mV at code 32 by the offset bench's bisection, and its walk passes both and freezes at 29 (1.735 mV by bisection, 1.703 mV by the calibrate bench). Sample 4 freezes at 34 (1.342 against 1.328 mV) although codes 31 and 32 trip at +0.17 and -0.14 mV. Sample 6 freezes next to zero: codes 32 and 33 trip at +0.416 and -0.170 mV by bisection, and the bench prints 0.422 mV at code 32 and a residual of 0.172 mV at code 33. On these sizes samples 6 and 8 were tests on the schematic, sample 8 a listed miss; Section 21.5 gives the cases on the chosen sizes. Over 300 samples the two worst residuals come from the same overshoot (Section 13.3). The sizing's settling check (Section 20.5) measures the overshoot's cause on these sizes. On the settled core's minimum units, bit drivers and trim inverters at L 0.35 with a 4 um LOW holder settle within 0.05 mV, at 43 fJ a decision more at fs, 125 C, but no such attempt keeps the residual row met (Section 20.6).

### 13.3 Residual Offset over 300 Samples

`make montecarlo`, with the benches of commit 3d70c96 (the calibrate bench with its window ends), ran the offset and calibrate benches over 300 mismatch samples at tt, 27 C on the schematic. Their ranges and sigmas, as signoff printed them, are listed below. The mean, median and counts come from the calibrate runs' logs.

| Figure                              | Least      | Greatest   | Sigma   | Other                                      |
|-------------------------------------|------------|------------|---------|--------------------------------------------|
| Untrimmed offset, offset bench      | -17.850 mV | +21.808 mV | 6.78 mV |                                            |
| Untrimmed offset, calibrate bench   | -17.805 mV | +21.789 mV | 6.77 mV | mean -0.26 mV                              |
| Residual offset                     | 0.016 mV   | 1.983 mV   | 0.39 mV | median 0.23 mV, 24 over 1 mV, 12 over 1.5 mV |
| Frozen code                         | 8          | 57         |         |                                            |
| Decisions in the walk               | 3          | 29         |         | 68 walks held an undecided decision        |
| Trip point, common mode 0.70 V      | -4.23 mV   | +4.79 mV   | 1.28 mV |                                            |
| Trip point, common mode 0.80 V      | -4.05 mV   | +3.28 mV   | 0.98 mV | 42 samples beyond 2 mV at one end or both  |

`make montecarlo` at commit ab6470c, with `calibrate_window.sp` in place of the calibrate bench, printed the same ranges and sigmas for every figure of the table above (2889 s on 6 cores, 16860 s of CPU). Every sample met 2 mV. The worst are samples 195 and 232 (1.983 and 1.950 mV), whose untrimmed offsets are small (-0.23 and -0.14 mV) and which froze at code 35 after overshooting the MSB carry (Section 13.2). The longest walk is 29 decisions (sample 277, +21.79 mV, frozen at code 57). The transients ran from 210 to 330 ns, 248 ns on average.

### 13.4 Cost

One calibrate run on the schematic took 19.7 s on average (the 40 runs of the command above took 13 min 9 s of CPU and 1 min 45 s on 8 cores). Its transient runs from 210 ns (a walk of 3 decisions) to 295 ns (24 decisions), 244 ns on average. The searches take most of it: about 12 steps of 5 ns at code 32, and about 9 at the frozen code and at each end of the window. A walk to a rail would take 33 decisions, 132 ns. A maximum time step of 20 ps gave the same walks and figures as 10 ps at samples 4 to 8 in 25 s against 38 s a run, while 50 ps changed the walk of sample 4, so the bench uses 20 ps.

`.ci/run` on a clean clone at commit 4382d28, with an empty HOME and `taskset -c 0,1`, took 2790 s on 2 cores. Its comparator spec check, which holds the 40 calibrate runs, took 985 s and pytest 503 s. At commit fa28f9f, with the kickback and low-supply benches (Sections 14 and 15), it took 3572 s on 2 cores, with other runs on the machine's other cores for its last half hour: the comparator spec check 1249 s and pytest 656 s. pytest was then split into two processes, which took 338 and 373 s side by side on 2 cores. At commit 93d24d4 the whole run took 3110 s on 2 cores with nothing else on the machine (comparator spec check 1367 s). At commit 794f5d8, with the noise bench (Section 16), it took 3150 s on 2 cores, with other work on the machine's other cores: the comparator spec check took 1389 s, and pytest 434 and 356 s side by side. On the extracted netlist, at the plan's 4 s of loading and 0.17 s per ns, a 248 ns calibrate run would take about 46 s, so the residual row's 40 runs would take about 31 minutes of CPU. The window-end searches are about 90 ns of each transient, and signoff runs the same deck for a fault entry as for the main entry, so a fault entry of the residual row would pay for them too.

## 14. Kickback

The kickback bench was run on the schematic by `signoff sim signoff/comparator.toml kickback` at every corner, 27 C, with each input behind 1 kOhm at code 32. The stretch row's bound of 5 mV is missed at every corner, as listed below.

| Corner | tt | ss | ff | sf | fs |
|--------|----|----|----|----|----|
| `kickback_mv` | 55.0 | 43.1 | 67.2 | 67.1 | 40.1 |

Both pins move together. A run at tt with the sources 1 mV apart, from a deck that is not kept, moved INP by +55.07 and -38.66 mV and INN by +54.94 and -38.59 mV, so the kick is common mode, and it differs between the pins by about 0.1 mV. Its cause was not traced. The input pair's four 2 um fingers a side were sized for offset (Section 4). Each hand check of the bench is a test on the behavioural comparator: a copy of the clock through 4 fF into a 400 fF pin gives 11.4 mV against Q / C = 12.0 mV, the difference being the decay during the clock's edge, and the greater pin is taken in either order.

## 15. Low Supply

The low-supply bench (`benches/lowvdd.sp`) calibrates with the counter of the calibrate bench at 50 MHz and the run's supply, then asks for 16 decisions at +10 and -10 mV of input in turn, and prints `wrong_decisions`. A decision that has not resolved by the end of its 10 ns evaluate phase counts as wrong. `signoff sim signoff/comparator.toml lowvdd` ran the nominal schematic at every corner and at -40, 27 and 125 C, at 0.9 V for the binding row and at 0.8 V for the stretch row. No decision was wrong at any of the 30 points.

The walks froze after 3 to 11 decisions, at codes 30 to 39. Where the input is within the latch's slow band of the trip point the walk holds undecided decisions, most at sf, -40 C and 0.8 V (9 of 11), which froze at code 39. Those decisions count up, as in the calibrate bench, and the 10 mV decisions after the freeze all resolved. With 50 ps time steps the 30 runs took 8 min 5 s of CPU (16 s a run, 370 to 530 ns of transient) and gave the walks and figures of a run with 20 ps steps at every point.

## 16. Noise

The noise bench (`benches/noise.sp`) was run on the schematic by `signoff sim signoff/comparator.toml noise` at tt, 27 and 125 C, 1.2 V, code 32, at f52ff80. The stretch row's bound of 0.6 mV rms is met at both points, within about one standard error of the fit.

| Figure | 27 C | 125 C |
|--------|------|-------|
| `noise_density_nv` (nV/sqrt(Hz) at 100 MHz) | 11.17 | 14.71 |
| `noise_static_ratio` | 1.052 | 1.037 |
| `noise_trip_mv` (bisection) | -0.176 | -0.254 |
| `noise_mv` | 0.533 | 0.521 |
| `noise_se_mv` | 0.081 | 0.078 |
| `noise_fit_trip_mv` | -0.099 | -0.226 |
| `noise_undecided` | 0 | 1 |

At the held point each side draws 35 uA. In a trial run of that operating point, from a deck that is not kept, a 0.6 mV input moved the difference of the hold currents by 0.28 uA, so the pair's transconductance is 0.47 mS. Thermal noise of 8 k T / gm with a factor of 1 gives 8.4 nV/sqrt(Hz) at 27 C, so the model's density is 1.8 times that. In the same trial the density was flat within 1 % from 10 MHz to 1 GHz and rises below 1 MHz, where flicker noise takes over (190 nV/sqrt(Hz) at 1 kHz). The fitted noise and the density give an equivalent noise bandwidth of (0.533 mV / 11.17 nV)^2 = 2.3 GHz, or an integration time of 0.22 ns, against the 0.45 ns in which DA falls from the supply to where the latch takes over at zero input.

With 160 decisions the fit's standard error is about 15 % of the figure. For the behavioural comparator of the tests, whose decisions see the whole source of 0.576 mV, a calculation that is not kept fitted the decisions that tone sets from 28 other seeds would give, with a mean of 0.570 mV and a spread of 0.090 mV. The committed seed gave 0.684 mV in that calculation and 0.725 mV in the bench, so on that comparator it reads high by about one standard error. The static ratio of 1.04 to 1.05 comes from 100 ns of tones, whose rms over a finite run scatters by about 3 %.

The two runs took 88 s side by side on two cores, against the plan's 120 s for a run. The decisions run at 200 MHz with the clock high for 3 ns, because in a trial at 250 MHz at least nine of the first 57 decisions at 27 C had not resolved 20 ps before the clock fell. The 160 decisions are 800 ns of transient, about 80 % of the run.

Neither the latch's own noise nor the precharge switches' sampled noise enters the figure, because the source stands only for the noise that the held preamplifier refers to its input. Flicker noise below 10 MHz is not in the source either, and would appear as a slow drift of the trip point.

## 17. Bench Costs and CI

Each row is judged with a short bench that runs only what its figure needs, and the figures that no binding row holds come from long benches that `make characterise` runs outside CI. The decks are listed below with what each runs at one point.

| Deck                  | Used by                                   | Runs at one point                                                                         |
|-----------------------|-------------------------------------------|-------------------------------------------------------------------------------------------|
| `trim.sp`             | trim row                                  | codes 0, 31, 32 and 63, 2 window ends and 13 halvings each (0.049 mV)                     |
| `delay.sp`            | delay row                                 | codes 0, 32 and 63, 2 window ends and 13 halvings each, then 5 mV above and below         |
| `energy.sp`           | energy row                                | codes 0, 31, 32 and 63, 2 window ends and 8 halvings each (1.6 mV), then four cycles      |
| `offset.sp`           | untrimmed offset stretch rows             | code 32, 2 window ends and 13 halvings, then a 41-cycle ramp                              |
| `calibrate.sp`        | residual row, untrimmed sigma stretch row | search at code 32, the walk, search at the frozen code                                    |
| `lowvdd.sp`           | low-supply rows, common-mode window row   | the walk at 50 MHz and 16 decisions                                                       |
| `kickback.sp`         | kickback stretch row                      | three cycles, two transients                                                              |
| `noise.sp`            | noise stretch row                         | `.noise`, a static run, a bisection and 160 decisions                                     |
| `delay_overdrive.sp`  | delay stretch rows at three points        | codes 0, 32 and 63, 2 window ends and 13 halvings each, then 1, 10 and 50 mV above        |
| `calibrate_window.sp` | `make characterise`, `make montecarlo`    | as `calibrate.sp`, then searches at both ends of the common-mode window                   |

The energy bench's search is coarser than the others, because its input is taken 10 mV beyond the trip point, and 1.6 mV steps place that input within 0.8 mV. At tt, 27 C on the nominal schematic the energy was 346.599 fJ before the change, 346.593 fJ with the input's sign moved to the middle of each reset phase (it had changed 0.1 ns before each rising clock edge), and 346.649 fJ with the coarser search as well. The delay and calibrate figures at that point did not change (1.5952 ns, and code 34 with 1.3906 mV), and the delay at 1, 10 and 50 mV from the long bench equals the old bench's to the printed digits (1.7542, 1.5229 and 1.3946 ns).

The cost of one run of each deck on the nominal schematic at tt, 27 C is listed below. Each pair of runs was made side by side, one core each, by `signoff sim signoff/comparator.toml BENCH -j 1 --corner tt --at temp=27`, the old decks from commit 82c0b60 and the new from commit e85c5cf, on cores of their own while other runs used the machine's other cores. The two unchanged decks show how far two runs of one deck scatter, about 2 s.

| Deck                  | Before (s) | After (s) | Transient or runs                                   |
|-----------------------|------------|-----------|-----------------------------------------------------|
| `delay.sp`            | 20.5       | 17.5      | 60 transients before, 51 after                      |
| `energy.sp`           | 26.8       | 22.4      | 4 x 13 transients before, 4 x 11 after              |
| `offset.sp`           | 40.3       | 32.2      | code 31 no longer searched                          |
| `calibrate.sp`        | 24.2       | 19.1      | 246.5 ns before, 156.5 ns after                     |
| `trim.sp`             | 23.8       | 21.8      | unchanged                                           |
| `lowvdd.sp`           | 14.1       | 14.9      | unchanged                                           |
| `kickback.sp`         |            | 6.5       | unchanged                                           |
| `noise.sp`            |            | 89.1      | unchanged                                           |
| `delay_overdrive.sp`  |            | 19.5      | new, 3 points in CI                                 |
| `calibrate_window.sp` |            | 25.4      | new, outside CI                                     |

The comparator's whole spec check, run by `taskset -c 4-7 signoff run signoff/comparator.toml -j 4` on clean clones, took 2879 s of CPU (753 s on 4 cores) at commit 82c0b60 and 2443 s (623 s) with the decks of commit e85c5cf, which add the three runs of the long delay bench and the four of the window row. In the 2-core CI run below its runs took 2553 s in all, of which the 40 calibrate runs took 605 s (1037 s at 82c0b60 on 4 cores).

The time of each step of a clean clone's `.ci/run`, with an empty HOME and `taskset -c 0,1`, is listed below. The first column is a run at commit 82c0b60, made before this change and not repeated here, and the second the run at commit e85c5cf.

| Step                                              | 82c0b60 (s)        | e85c5cf (s)              |
|---------------------------------------------------|--------------------|--------------------------|
| Set-up of `.venv`, build, own checks              | about 150          | 30, the checks with pytest |
| pytest, two processes side by side                | 451 (and 323)      | 191 (and 184)            |
| `python -m lustrum size --checks`                 | about 800          | not in CI (`make sizing`) |
| `signoff run signoff/primitives.toml`             | about 510, faults 472 | about 35, faults 11   |
| `signoff run signoff/comparator.toml`             | 1390 (spec)        | 1284 (spec)              |
| Whole run                                         | 3315               | 1540                     |

## 18. Characterisation

`make characterise` runs the two long benches and the offset bench through `signoff sim` at every corner and at -40, 27 and 125 C, on the nominal schematic at 1.2 V, and writes each bench's printed figures and a CSV of them to `build/characterise/`. The figures below come from that command on a clean clone of commit e85c5cf, which took 453 s on 6 cores (1215 s of CPU).

The delay against overdrive (`delay_overdrive.sp`, the worst of codes 0, 32 and 63) is listed below in ns, as 1 / 10 / 50 mV beyond the trip point.

| Corner | -40 C              | 27 C               | 125 C              |
|--------|--------------------|--------------------|--------------------|
| tt     | 1.652 / 1.368 / 1.253 | 1.754 / 1.523 / 1.395 | 1.975 / 1.774 / 1.640 |
| ss     | 2.034 / 1.649 / 1.514 | 2.118 / 1.786 / 1.635 | 2.257 / 2.000 / 1.844 |
| ff     | 1.383 / 1.185 / 1.083 | 1.519 / 1.346 / 1.236 | 1.797 / 1.626 / 1.506 |
| sf     | 1.853 / 1.482 / 1.333 | 1.848 / 1.571 / 1.416 | 1.919 / 1.700 / 1.560 |
| fs     | 1.668 / 1.430 / 1.318 | 1.859 / 1.647 / 1.517 | 2.269 / 2.061 / 1.894 |

The calibration of the nominal schematic (`calibrate_window.sp`) is listed below: the frozen code, the residual at the common mode, and the trip points at 50 mV below and above it, in mV. The nominal trip point at code 32 lies within 0.3 mV of zero at every point, so every residual above a step or two is the overshoot of Section 13.2, which grows where the walk holds undecided decisions.

| Corner | Temperature | Code | Residual | Common mode -50 mV | Common mode +50 mV | Undecided / decisions |
|--------|-------------|------|----------|--------------------|--------------------|-----------------------|
| tt     | -40 C       | 34   | 1.078    | -0.656             | -1.500             | 0 / 12                |
| tt     | 27 C        | 34   | 1.391    | -1.000             | -1.688             | 0 / 12                |
| tt     | 125 C       | 27   | 3.242    | 2.789              | 3.602              | 1 / 9                 |
| ss     | -40 C       | none | none     | none               | none               | search at code 32 undecided |
| ss     | 27 C        | 35   | 1.703    | -1.125             | -2.219             | 4 / 5                 |
| ss     | 125 C       | 41   | 6.102    | -4.867             | -7.086             | 9 / 11                |
| ff     | -40 C       | 34   | 1.328    | -0.906             | -1.688             | 0 / 12                |
| ff     | 27 C        | 34   | 1.641    | -1.313             | -1.875             | 0 / 12                |
| ff     | 125 C       | 35   | 2.680    | -2.445             | -2.883             | 0 / 15                |
| sf     | -40 C       | 33   | 0.797    | -0.563             | -0.969             | 1 / 3                 |
| sf     | 27 C        | 28   | 2.398    | 1.852              | 2.789              | 2 / 8                 |
| sf     | 125 C       | 27   | 3.430    | 2.914              | 3.789              | 1 / 9                 |
| fs     | -40 C       | 34   | 0.859    | -0.500             | -1.250             | 0 / 12                |
| fs     | 27 C        | 35   | 1.851    | -1.366             | -2.273             | 0 / 15                |
| fs     | 125 C       | 41   | 6.242    | -5.352             | -6.883             | 8 / 11                |

The residual row holds 2 mV at tt, 27 C over 40 samples, and the lock runs it there only. Outside that point the nominal schematic misses 2 mV at six of the fourteen points that print a figure, and at ss, -40 C the search at code 32 reads undecided on the 3 ns search clock. Both are open items. The offset bench printed figures at seven points (tt at -40 and 27 C, ff at every temperature, fs at -40 and 27 C), with the bisection and the ramp within 0.03 mV of each other and a band of 0.05 to 0.55 mV. At the other eight its ramp did not read low, then at most ten undecided, then high, so it printed nothing, and this is an open item too. Its stretch rows run only at tt, 27 C.

## 19. Untrimmed Core

The untrimmed core is the plain double-tail comparator without trim: the preamplifier, latch and buffers of Section 1, with both precharge gates on CLK and no side inverters, arrays, bit drivers or LOW holder. Its TRIM pins stay, unconnected, so that every bench runs it unchanged. It is built from the same schematic with the size `untrimmed = 1`, and its energy and delay at every corner and temperature are the floor against which a trimmed release path's cost is stated. The sizes of the settled core (attempt `settled_core`) are listed below. Every device is an lvt device, and widths are per finger.

| Group            | Device                                  | W (um)      | L (um) | Fingers |
|------------------|-----------------------------------------|-------------|--------|---------|
| Input pair       | nfet, each side                         | 1.4         | 0.5    | 4       |
| Tail             | nfet                                    | 2.0         | 0.35   | 1       |
| Precharge switch | pfet, each side, gate on CLK            | 0.42        | 0.5    | 1       |
| Clock inverter   | nfet / pfet                             | 0.42 / 0.42 | 0.5    | 1       |
| Latch            | nfet pair, each side                    | 0.42        | 0.35   | 2       |
| Latch            | pfet pair, each side                    | 0.63        | 0.35   | 2       |
| Latch            | pfet tail                               | 1.6         | 0.35   | 1       |
| Latch            | reset nfet, each side                   | 0.7         | 0.35   | 1       |
| Buffer           | first inverter nfet / pfet              | 0.42 / 0.42 | 0.35   | 1       |
| Buffer           | second inverter nfet / pfet             | 0.42 / 0.84 | 0.35   | 1       |

The input common mode is 0.65 V at 1.2 V and at 0.9 V, and the common-mode window at 0.9 V runs from 0.6 to 0.7 V.

### 19.1 Attempts

Five size sets of the core are kept in `lustrum/comparator/attempts.py`. `reference_core` has the sizes of the reference core that the architecture cites (Section 5.4): an input pair of 4 x 2 um a side at L 0.35, a 3 um tail, 0.55 um precharge and reset devices, a latch of 0.42 / 1.26 um, a 1.2 um latch tail and a common mode of 0.6 V. The latch pair primitive draws two fingers a side, so its nfet is 2 x 0.42 um where the reference has 0.42 um, and its pfet 2 x 0.63 um. The clock inverter (1.0 / 2.0 um) and the buffers (0.42 / 0.84 um) are the trimmed comparator's. The other sets change it as listed below.

| Attempt          | Changes                                                                                                                                                   |
|------------------|-----------------------------------------------------------------------------------------------------------------------------------------------------------|
| `reference_core` | none                                                                                                                                                      |
| `core_cm`        | common mode 0.65 V                                                                                                                                        |
| `lean_clock`     | clock inverter 0.42 / 0.42 um at L 0.5, precharge 0.42 um at L 0.5, first buffer pfet 0.42 um, reset 0.7 um, latch tail 1.6 um, common mode 0.63 V       |
| `settled_core`   | as `lean_clock`, with an input pair of 4 x 1.4 um a side at L 0.5 (the same gate area), a 2 um tail and a common mode of 0.65 V (chosen)                   |
| `lean_buffer`    | as `settled_core`, with pair fingers of 1.3 um and a second buffer pfet of 0.63 um                                                                       |

Each was run whole by `python -m lustrum size --checks --attempt NAME --workers 2` at commit 9a11b95, four at a time on 8 cores and the fifth on 4 cores, 454 s of wall time and 2157 s of CPU for the five. The figures are listed below. Energy is the worst of codes 0, 31, 32 and 63 in fJ, delay the worst code and sign at 5 mV beyond the trip point in ns, and sigma the untrimmed trip point at code 32 over seeds 1 to 30 at tt, 27 C. Budget is the root sum of squares of the offset budget, and leakage the static energy at fs, 125 C (Section 19.4).

| Attempt          | Energy tt 27 / ff 125 / fs 125 | Delay ss -40 / sf -40 / fs 125 | Worst delay       | Sigma (mV) | Budget (mV) | Leakage (fJ) | Unmet checks |
|------------------|--------------------------------|--------------------------------|-------------------|------------|-------------|--------------|--------------|
| `reference_core` | 118.2 / 148.2 / 162.5          | 1.632 / 1.190 / 1.247          | 1.632 (ss, -40 C) | 6.50       | 6.41        | 27.1         | 7            |
| `core_cm`        | 117.4 / 150.0 / 162.0          | 1.321 / 1.226 / 1.180          | 1.375 (ss, 125 C) | 8.08       | 8.35        | 27.1         | 5            |
| `lean_clock`     | 107.5 / 131.9 / 141.2          | 1.271 / 1.065 / 1.063          | 1.271 (ss, -40 C) | 6.14       | 6.10        | 18.7         | 0            |
| `settled_core`   | 100.2 / 123.7 / 133.2          | 1.289 / 1.081 / 1.103          | 1.289 (ss, -40 C) | 6.08       | 5.99        | 18.7         | 0            |
| `lean_buffer`    | 97.6 / 120.3 / 129.5           | 1.356 / 1.144 / 1.119          | 1.356 (ss, -40 C) | 6.20       | 6.10        | 18.0         | 3            |

On the project's benches the reference sizes do not reach the reference's own figures (102.9 fJ at tt, 27 C, 141.6 fJ at fs, 125 C and 1.38 ns at ss, -40 C). They draw 118.2 and 162.5 fJ and take 1.632 ns, with 6.50 mV of sigma over 30 seeds (6.19 mV over seeds 1 to 20, against the reference's 5.95 mV). The clock inverter and buffers, which the reference does not give, and the latch nfet at twice the reference's width are the differences that these runs know of. At 0.6 V the input pair is close to threshold at ss, -40 C, where DA takes 1.23 ns to cross half the supply against 0.38 ns at sf, -40 C, in a transient of a scratch deck that is not kept. `core_cm` takes 0.31 ns off there, but its sigma rises to 8.08 mV, and the budget puts the rise in the latch pfets, whose sensitivity grows from 0.24 to 0.38 mV per mV. `lean_clock` wins the sigma back with a stronger latch tail, wider reset devices and a lighter load on the latch nodes (the first buffer pfet at 0.42 um), and cuts the CLK pin's charge, the clock inverter's own current and the pfet leakage with the small clock inverter and the narrow, longer precharge switches. `settled_core` moves the input pair to the same gate area at L 0.5 with a smaller tail and a common mode of 0.65 V, which takes another 8 fJ off at fs, 125 C. `lean_buffer` saves 3.7 fJ more but misses the 1.3 ns delay check at every ss point, so `settled_core` is the least energy found that meets the delay and offset targets. About 50 variants were screened before these sets from a scratch script that is not kept, by energy at fs, 125 C, delay at the three delay points and a sigma from the offset budget. Among them, on `core_cm`, the latch tail and the reset devices at L 0.7 slowed the decision at ss, -40 C by 0.26 and 0.07 ns and raised the budget's sigma by 2.8 and 3.9 mV, the latch pfets at L 0.7 left a bisection step of the delay bench undecided within 6 ns at ss and sf, -40 C, so that it printed no figure, and the clock inverter at L 1.0 took 1.54 ns at sf, -40 C. Their other figures are not quoted.

### 19.2 Floor at Every Point

The settled core's energy (fJ) and delay at 5 mV (ns) at every corner and temperature are listed below, from the run of Section 19.1. Every run decided at every code.

| Corner | Energy -40 C | Energy 27 C | Energy 125 C | Delay -40 C | Delay 27 C | Delay 125 C |
|--------|--------------|-------------|--------------|-------------|------------|-------------|
| tt     | 95.7         | 100.2       | 111.5        | 0.983       | 1.007      | 1.034       |
| ss     | 92.7         | 95.9        | 104.7        | 1.289       | 1.278      | 1.280       |
| ff     | 98.5         | 104.6       | 123.7        | 0.783       | 0.812      | 0.858       |
| sf     | 85.3         | 92.0        | 102.5        | 1.081       | 1.078      | 1.054       |
| fs     | 113.1        | 113.0       | 133.2        | 1.122       | 1.077      | 1.103       |

The worst energy is 133.2 fJ at fs, 125 C and the worst delay 1.289 ns at ss, -40 C, both inside the reference's 141.6 fJ and 1.38 ns and inside the sizing's 150 fJ and 1.3 ns. The release path's budget at the worst corner is therefore 150 - 133.2 = 16.8 fJ on the schematic. In the kit's fs corner the nfets are slow and the pfets fast (a 1 um by 0.35 um lvt pfet carries 79 uA at fs, 125 C, 80 uA at ff and 52 uA at sf), so fs, 125 C is where the pfets leak most.

### 19.3 Energy by Supply Group

The settled core's energy at code 32 by supply group is listed below in fJ, from the split variant of the schematic in the run of Section 19.1. The sum of the groups matches the single-supply bench within 0.071 % at every code of the three points. The untrimmed core has no arrays or side inverters, so that group draws nothing, and VDD keeps only the bodies.

| Supply group                   | tt 27 C | ff 125 C | fs 125 C |
|--------------------------------|---------|----------|----------|
| Precharge switches             | 32.8    | 38.0     | 37.8     |
| Arrays and side inverters      | 0.0     | 0.0      | 0.0      |
| Latch tail                     | 25.2    | 32.3     | 38.6     |
| Output buffers                 | 22.0    | 30.0     | 33.2     |
| Clock inverter                 | 6.9     | 8.3      | 8.8      |
| Bodies                         | 0.0     | 0.0      | 0.0      |
| Charge drawn at CLK            | 13.4    | 15.2     | 15.0     |
| Total                          | 100.3   | 123.8    | 133.3    |

The buffers' share holds the 10 fF load on the output that rises, 14.4 fJ at 1.2 V, which no size of the core removes.

### 19.4 Leakage at fs, 125 C

The static current of each supply group was read at the end of 20 ns of reset and at the end of 20 ns with the clock high after a 50 mV decision (`lustrum/comparator/decks/leakage.sp`, one run on the split variant), and the leakage energy is what those currents draw at 250 MHz, half of each 4 ns cycle in each phase. It is listed below for the reference sizes and the settled core, from their runs of Section 19.1.

| Supply group       | Reference reset (nA) | Reference decided (nA) | Reference (fJ) | Settled reset (nA) | Settled decided (nA) | Settled (fJ) |
|--------------------|----------------------|------------------------|----------------|--------------------|----------------------|--------------|
| Precharge switches | 0.5                  | 1855                   | 4.45           | 0.4                | 252                  | 0.61         |
| Latch tail         | 1206                 | 1885                   | 7.42           | 1474               | 1899                 | 8.10         |
| Output buffers     | 2150                 | 2272                   | 10.61          | 2150               | 1893                 | 9.70         |
| Clock inverter     | 0.04                 | 1926                   | 4.62           | 0.02               | 126                  | 0.30         |
| Bodies             | 0.03                 | 0.01                   | 0.00           | 0.03               | 0.01                 | 0.00         |
| Total              |                      |                        | 27.11          |                    |                      | 18.71        |

Almost all of it is the off current of lvt pfets at L 0.35. In reset the buffers' leakage is that of the two second-inverter pfets of 0.84 um, which are off while the outputs are low: one such pfet alone drew 1085 nA at fs, 125 C with 1.2 V across it in an operating-point run of a deck that is not kept, so two draw 2170 nA against the 2150 nA measured. In a sweep of single devices from a scratch deck that is not kept, the off current per um of an lvt pfet at fs, 125 C fell from 1170 nA at L 0.35 to 324 nA at L 0.5 and 51 nA at L 1.0, while its on current fell to 62 % and 30 %, so only the precharge switches and the clock inverter, whose speed the delay does not need, were made longer. The latch tail, latch pfets and output pfets stay at L 0.35 because each longer variant missed the delay. The trimmed comparator's bit drivers and LOW holder, which the core does not have, are measured apart in the same deck: at the chosen sizes of Section 1 they draw 136 nA in both phases at fs, 125 C, 0.65 fJ a decision, in a run of `python -m lustrum size --checks --workers 6` at commit 9a11b95. That run gives the trimmed comparator 80.7 fJ of leakage a decision at fs, 125 C, 45.1 fJ of it in its precharge switches of five 2 um fingers a side.

### 19.5 Delay against Overdrive

The settled core's delay beyond the trip point is listed below in ns, the worst of codes 0, 32 and 63 and of both signs, from `delay_overdrive.sp` and `delay.sp` in the run of Section 19.1.

| Point     | 1 mV  | 5 mV  | 10 mV | 50 mV |
|-----------|-------|-------|-------|-------|
| ss, -40 C | 1.595 | 1.289 | 1.199 | 1.026 |
| sf, -40 C | 1.351 | 1.081 | 0.980 | 0.825 |
| fs, 125 C | 1.233 | 1.103 | 1.053 | 0.933 |

### 19.6 Offset Budget and Discharge

The offset budget of the settled core, from the run of Section 19.1, is listed below, each share the sensitivity of the trip point to a 10 mV gate shift on side A times the group's Pelgrom sigma. Its root sum of squares is 5.99 mV against the measured 6.08 mV over 30 seeds (ratio 0.985), with a mean of 1.20 mV.

| Group                       | Sensitivity (mV/mV) | Share (mV) |
|-----------------------------|---------------------|------------|
| Input pair                  | -0.996              | 4.19       |
| Reset devices               | 0.112               | 1.60       |
| Precharge switches          | -0.010              | 0.26       |
| Latch nfet pair             | 0.015               | 0.19       |
| Latch pfet pair             | 0.215               | 3.95       |

The preamplifier's discharge at 0.9 V, clock edge to the slower of DA and DB at half supply with 10 mV of input, is 1.804 and 0.679 ns at ss, -40 C and 2.231 and 0.728 ns at fs, -40 C at the window's ends of 0.6 and 0.7 V, against 10 ns.

## 20. Release Paths on the Settled Core

The release path's budget at the worst corner is 150 fJ less the settled core's figure there (the architecture, Section 5.2). This section records fourteen attempts of three release structures on the settled core, each a PMOS-type variable delay on the preamplifier clock driven by the 6-bit code, the core's own floor at the benches' common mode, and the settling of the trim after a code step. Every attempt was run whole by `python -m lustrum size --checks --attempt NAME --workers 2` (`--workers 3` for `base_trim` and `broad_trim`), two to five at a time on 8 cores, at the commits named below, and took 671 to 1466 s of wall time each, the later ones beside other runs. A point that made no decision is a miss in every table, never a point left out.

### 20.1 Floor at the Benches' Common Mode

Every bench runs its input at min(0.75 V, VDD - 0.1 V) (Section 1), while the settled core of Section 19 was sized at 0.65 V, where the trim's reach is small: in a screening run of the built path from a scratch script that is not kept, two 1 um precharge fingers a side reached 1.7 mV at ss, -40 C at 0.65 V. The attempts below therefore run at 0.75 V, and `bench_core`, the settled core at 0.75 V, is their floor (commit 4146459). It draws 101.8 fJ at tt, 27 C, 127.8 fJ at ff, 125 C and 134.4 fJ at fs, 125 C, its worst point, and decides in 1.250, 1.223 and 1.035 ns at ss and sf, -40 C and fs, 125 C. The release path's budget at the worst corner is therefore 150 - 134.4 = 15.6 fJ. Its untrimmed sigma over 30 seeds is 9.16 mV against 6.08 mV at 0.65 V (budget 9.71 mV), because the latch pfet pair's sensitivity rises from 0.215 to 0.464 mV per mV, so that its share grows from 3.95 to 8.53 mV.

### 20.2 Attempts

The three structures are these. In the built path (`release = "supply"`), each side inverter's pfet reaches the supply through its array, as in Section 1. In the gate-side path (`release = "gate"`), the side pfet's source is on the supply and the array lies between its drain and the precharge gate, so that no charge stored on the supply side of the array is dumped into the gate. In the timed tail (`tail_timing = 1`), the built path's preamplifier tail is driven from the inverted clock through a timing inverter, so that it turns on one inverter delay after the clock edge, nearer the earliest release. Each attempt is given below as its changes from the settled core. Every attempt has the settled core's devices unless named, a common mode of 0.75 V, side inverters of 0.42 / 1.0 um, array units of 0.42 by 0.35 um, a 0.42 um LOW holder and static drivers 1 um long.

| Attempt           | Structure | Changes                                                                                                               | Commit  |
|-------------------|-----------|-----------------------------------------------------------------------------------------------------------------------|---------|
| `settled_release` | built     | precharge 2 x 2 um a side at L 0.35 on the release, base group 4                                                      | 65e41ac |
| `wide_release`    | built     | as `settled_release`, precharge 3 fingers                                                                             | 65e41ac |
| `flat_release`    | built     | as `wide_release`, base group 8                                                                                       | 65e41ac |
| `fast_release`    | built     | as `settled_release`, tail 3.0 um, latch tail 2.4 um, reset devices 0.55 um, first buffer nfet 0.84 um                | 65e41ac |
| `settled_trim`    | built     | as `wide_release`, bit drivers and trim inverters at L 0.35, LOW holder 4 um                                          | 7a8912e |
| `middle_trim`     | built     | as `settled_trim`, precharge 2 x 2.5 um                                                                               | 65f22bf |
| `base_trim`       | built     | as `settled_trim`, precharge 5 fingers, base group 12                                                                 | 57389f1 |
| `broad_trim`      | built     | as `base_trim`, precharge fingers 2.2 um                                                                              | 57389f1 |
| `gate_release`    | gate side | precharge 1 x 2 um, base group 8                                                                                      | 65e41ac |
| `gate_small`      | gate side | as `gate_release`, precharge 1 um, side pfet 2 um                                                                     | 65e41ac |
| `gate_flat`       | gate side | as `gate_release`, precharge 2 fingers, base group 16                                                                 | 65e41ac |
| `timed_release`   | timed     | as `wide_release`, timing inverter 0.42 / 1.0 um                                                                      | 65e41ac |
| `timed_fast`      | timed     | as `settled_release`, timing inverter 0.42 / 2.0 um                                                                   | 7a8912e |
| `timed_late`      | timed     | as `timed_release`, timing inverter 0.42 / 0.42 um at L 0.5                                                           | 7a8912e |

Their figures are listed below. Energy is the worst of codes 0, 31, 32 and 63 in fJ, delay the worst code and sign at 5 mV beyond the trip point in ns, reach the least over the 15 trim points in mV, usable reach and the largest needed step at tt, 27 C, the offset range 3.5 sigma plus the systematic offset, sigma over seeds 1 to 30 at tt, 27 C with the offset budget's root sum of squares, settling the worst trip-point error 2 ns after the MSB carry in mV (Section 20.5), area the estimate in um2, and leakage the static energy at fs, 125 C in fJ.

| Attempt           | Energy tt 27 / ff 125 / fs 125 | Delay ss -40 / sf -40 / fs 125 | Least reach      | Usable reach | Offset range | Needed step | Sigma | Budget | Settling tt 27 / ss -40 | Area | Leakage |
|-------------------|--------------------------------|--------------------------------|------------------|--------------|--------------|-------------|-------|--------|-------------------------|------|---------|
| `settled_release` | 179.6 / 239.4 / 250.0          | 1.525 / 1.346 / 1.476          | 14.5 (fs, 125 C) | 12.3         | 36.2         | 3.76        | 10.33 | 10.60  | 6.49 / 5.51             | 1888 | 42.6    |
| `wide_release`    | 211.5 / 283.0 / 291.3          | 1.618 / 1.420 / 1.659          | 22.4 (fs, 125 C) | 13.6         | 26.0         | 3.81        | 7.43  | 10.49  | 9.27 / 7.56             | 1898 | 51.6    |
| `flat_release`    | 207.3 / 279.1 / 289.0          | 1.605 / 1.421 / 1.644          | 13.6 (fs, -40 C) | 14.0         | 36.7         | 2.39        | 10.50 | 10.49  | 7.32 / 5.96             | 1945 | 51.6    |
| `fast_release`    | 198.7 / 265.3 / none           | 1.516 / 1.334 / none           | none             | 13.0         | 46.4         | 3.61        | 13.24 | 13.73  | 7.06 / 6.70             | 1922 | 43.9    |
| `settled_trim`    | 211.7 / 312.2 / 334.4          | 1.617 / 1.421 / 1.660          | 22.7 (fs, 125 C) | 13.7         | 26.0         | 3.81        | 7.44  | 10.49  | 0.04 / 0.03             | 1744 | 76.7    |
| `middle_trim`     | 195.4 / 289.7 / 313.1          | 1.569 / 1.382 / 1.563          | 18.7 (fs, 125 C) | 12.6         | 35.2         | 5.13        | 10.05 | 10.53  | 0.04 / 0.02             | 1739 | 71.3    |
| `base_trim`       | 261.9 / 385.5 / none           | 1.771 / 1.572 / 1.996          | 14.8 (fs, -40 C) | 16.2         | 37.3         | 2.05        | 10.66 | 10.85  | 0.04 / 0.02             | 1860 | 94.3    |
| `broad_trim`      | 275.1 / 403.4 / none           | 1.816 / 1.612 / 2.086          | 16.0 (fs, -40 C) | 16.2         | 37.8         | 2.25        | 10.79 | 11.09  | 0.03 / 0.02             | 1862 | 97.7    |
| `gate_release`    | none / none / none             | 1.805 / 1.511 / 1.796          | none             | 6.7 / 2.1    | 27.0         | 4.20        | 7.71  | 9.83   | 9.67 / 3.23             | 1925 | 33.4    |
| `gate_small`      | none / none / none             | 1.494 / 1.076 / 1.442          | none             | 8.3 / 1.1    | 22.7         | 2.05        | 6.47  | 7.84   | 2.03 / 1.68             | 1925 | 33.2    |
| `gate_flat`       | none / none / none             | 2.024 / 1.768 / 2.371          | none             | 7.4 / 7.3    | 27.4         | 1.17        | 7.84  | 10.15  | 8.00 / 2.50             | 2031 | 42.7    |
| `timed_release`   | 192.5 / 276.4 / 293.6          | 1.710 / 1.503 / 1.763          | 18.0 (ss, -40 C) | 12.3         | 26.6         | 4.79        | 7.61  | 10.08  | 8.16 / 4.78             | 1905 | 54.4    |
| `timed_fast`      | 171.7 / 252.3 / 268.7          | 1.658 / 1.464 / 1.643          | 10.9 (ss, -40 C) | 10.2         | 30.8         | 3.86        | 8.79  | 10.58  | 6.15 / 0.06             | 1896 | 47.2    |
| `timed_late`      | 190.2 / 261.0 / 279.9          | 2.040 / 1.823 / 1.872          | none             | 7.6          | 20.3         | 0.78        | 5.81  | 7.35   | 1.15 / 0.47             | 1907 | 51.9    |

Where two usable reaches are given they are above and below zero. Every attempt misses the energy at all three points and the delay at ss, -40 C and fs, 125 C. `gate_small` is the only one to meet the delay at sf, -40 C. No attempt meets the offset range: the usable reach is 6.7 to 16.2 mV against an offset range of 20.3 to 46.4 mV.

What each attempt changed and showed:

- `settled_release` put the built path on the settled core with minimum array units and a base group of 4. It reaches 17.3 mV at ss, -40 C and 14.5 mV at fs, 125 C, 3.6 to 4.3 mV per um of precharge switch a side, for 116 fJ over the floor at fs, 125 C.
- `wide_release` added a third 2 um finger: the least reach rose to 22.4 mV, and the energy by 41 fJ and the delay at fs, 125 C by 0.18 ns.
- `flat_release` doubled the base group against the steps near codes 0 and 63. The largest needed step fell from 3.81 to 2.39 mV, but the least reach fell to 13.6 mV, and the usable reach rose only from 13.6 to 14.0 mV.
- `fast_release` strengthened the tail and latch tail for delay. It took only 9 ps off at ss, -40 C, and at fs, 27 C and 125 C the trim bench and the delay and energy benches met steps that did not decide, so those points give no figure, and its sigma rose to 13.2 mV.
- `settled_trim` gave `wide_release` trim drivers that settle within a reset phase (Section 20.5). The settling error fell from 9.27 to 0.04 mV, at a cost of 43 fJ at fs, 125 C: the group of bodies, bit drivers and LOW holder drew 44.1 fJ there against 1.2 fJ with 1 um drivers, of which the leakage deck gives 25.1 fJ; the rest was not traced.
- `middle_trim` took the switches of `settled_trim` to 2 x 2.5 um, between the reach of `settled_release` and `wide_release`. It keeps 18.7 mV of least reach and decides within 1.569 ns at every delay point.
- `base_trim` and `broad_trim` flattened the curve with a base group of 12 and won reach back with five precharge fingers of 2 and 2.2 um, for the residual row (Section 20.6). Their largest needed step fell to 2.05 and 2.25 mV and their usable reach rose to 16.2 mV, but their least reach is 14.8 and 16.0 mV at fs, -40 C, their decisions at fs, 125 C take 2.0 and 2.1 ns, and the energy bench's decisions there do not alternate.
- `gate_release`, `gate_small` and `gate_flat` moved the array to the gate side. Their trim reads backwards across the MSB carry: at tt, 27 C code 31 trips at -2.12 mV and code 32 at +2.08 mV in `gate_release` (-1.10 and +0.95 mV in `gate_small`, -0.56 and +0.61 mV in `gate_flat`), so the trim bench prints no reach at any point, and at ff and fs, 125 C the whole curve of `gate_flat` reads backwards (code 0 at -30.4 mV). The energy bench's decisions do not alternate at the trip point that its own search finds, so it gives no energy either. The cause was not traced.
- `timed_release` timed the tail of `wide_release`. The charge drawn at CLK fell from 10.6 to 3.9 fJ, but the timing inverter's own 14.5 fJ more in the release group and a later decision left the energy 2.3 fJ above `wide_release`, the reach at ss, -40 C fell from 28.3 to 18.0 mV, and the delay rose by 0.1 ns.
- `timed_fast` timed the tail of `settled_release` with a stronger inverter. It drew 18.7 fJ more than `settled_release` at fs, 125 C and 24.9 fJ less than `timed_release`, and its least reach fell to 10.9 mV at ss, -40 C.
- `timed_late` turned the tail on later still. At tt, 27 C its trim reads backwards (code 0 at -7.59 mV, code 63 at +7.60 mV), so that at 10 of the 15 points the trim bench prints no reach, as the study's weak early tail did.

### 20.3 Energy by Supply Group at fs, 125 C

The energy at fs, 125 C, code 63, by supply group, from the split variant in the runs above, is listed below in fJ beside the floor. "Other" is the rest of VDD: bodies, bit drivers and the LOW holder. The gate-side attempts give no figure (Section 20.2), and neither do `base_trim` and `broad_trim`, whose decisions at fs, 125 C take about 2 ns, so that the energy bench's do not alternate at any of the four codes.

| Attempt           | Precharge | Release | Latch tail | Buffers | Clock inverter | CLK  | Other | Total |
|-------------------|-----------|---------|------------|---------|----------------|------|-------|-------|
| `bench_core`      | 42.9      | 0.0     | 34.0       | 33.7    | 8.8            | 15.0 | 0.0   | 134.4 |
| `settled_release` | 88.9      | 42.1    | 54.8       | 33.2    | 19.3           | 10.6 | 1.1   | 250.0 |
| `wide_release`    | 104.4     | 56.3    | 66.6       | 33.2    | 19.2           | 10.6 | 1.2   | 291.3 |
| `flat_release`    | 103.1     | 56.3    | 65.6       | 33.2    | 19.2           | 10.6 | 1.1   | 289.0 |
| `fast_release`    | 101.7     | 42.5    | 57.3       | 34.3    | 22.1           | 14.1 | 1.2   | 273.2 |
| `settled_trim`    | 104.4     | 56.3    | 66.6       | 33.2    | 19.2           | 10.6 | 44.1  | 334.4 |
| `middle_trim`     | 96.4      | 49.2    | 60.5       | 33.2    | 19.3           | 10.6 | 44.1  | 313.1 |
| `base_trim`       | none      | none    | none       | none    | none           | none | none  | none  |
| `broad_trim`      | none      | none    | none       | none    | none           | none | none  | none  |
| `timed_release`   | 92.4      | 70.8    | 68.1       | 33.2    | 24.2           | 3.9  | 1.1   | 293.6 |
| `timed_fast`      | 84.0      | 62.5    | 56.5       | 33.2    | 27.6           | 3.9  | 1.2   | 268.7 |
| `timed_late`      | 77.4      | 66.4    | 75.0       | 33.2    | 23.0           | 3.9  | 1.1   | 279.9 |

Over the floor, the built path's cost is spread over four groups: the precharge group (46 to 62 fJ more, the recharge of DA and DB and the current through the held switches), the release group (42 to 56 fJ, the precharge gates and side inverters), the latch tail (21 to 33 fJ more, current through the reset devices until DA and DB fall, which the release delays) and the clock inverter (10.4 fJ more, the side inverters' inputs), while the charge at CLK falls by 4.4 fJ, because the precharge gates leave it. `fast_release`'s code 63 decides at fs, 125 C, and its energy check has no value there because code 31 did not decide.

### 20.4 Ranking

The structures are ranked below by the least worst-corner energy (fs, 125 C) among their attempts. A ranking among the attempts that meet the offset and reach checks would be empty, because no attempt meets the offset range, so the table ranks by the attempts that meet the least reach of 18 mV and names the checks each misses.

| Rank | Structure | Attempt meeting the least reach, least energy | Energy at fs, 125 C | Delay, worst | Checks missed                                                   |
|------|-----------|-----------------------------------------------|---------------------|--------------|-----------------------------------------------------------------|
| 1    | built     | `wide_release`                                | 291.3 fJ            | 1.659 ns     | offset range, needed step, settling, energy, delay              |
| 2    | timed     | none (`timed_release` reaches 17.996 mV)      | 293.6 fJ            | 1.763 ns     | least reach, offset range, needed step, settling, energy, delay |
| 3    | gate side | none, no reach at any point                   | none                | 2.371 ns     | every trim check, energy, delay                                 |

Among the built path's attempts that also settle within the reset phase at tt, 27 C and ss, -40 C, `middle_trim` (313.1 fJ, 1.569 ns) and `settled_trim` (334.4 fJ, 1.660 ns) meet the least reach. Section 20.6 gives the rows of the specification on their schematics.

### 20.5 Settling after a Code Step

The sizing check of the trim's settling (`lustrum/comparator/decks/settling.sp`) runs the comparator at 250 MHz with the code stepped at the start of a reset phase, between codes 31 and 32 in both directions, where all six bits change. It finds by bisection, over 13 halvings of a 40 mV window (to 0.005 mV), the trip point of the decision whose evaluate phase begins 2 ns after the step, and the same decision's trip point with the final code held from the start. The check is the worst difference over both steps, at tt, 27 C and ss, -40 C, against 0.1 mV. The deck's tests run it on a behavioural comparator whose trip point follows the code through an RC of 1 ns, read 2.05 ns into its settling: the hand errors are +1.0 x e^(-2.05) = +0.129 mV from 31 to 32 with 1 mV of step above the carry and -0.5 x e^(-2.05) = -0.064 mV from 32 to 31 with 0.5 mV below it, and the deck must print them within 5 %, a comparator without memory must print no error, and one stuck at a code must print no figure.

On `flat_trim`, the chosen sizes of Sections 1 to 18, the errors are +0.918 mV (31 to 32) and -3.551 mV (32 to 31) at tt, 27 C, so the check is unmet there, and the walk's overshoot of Section 13.2 is its failing case. With minimum array units and 1 um drivers the errors grow to 2.7 to 9.7 mV (Section 20.2), because each unit moves the trip point further. Screening runs of the deck on `wide_release` from a scratch script that is not kept gave, at tt, 27 C, -9.27 mV with 1 um bit drivers, -2.96 mV with 0.5 um, -1.05 mV with 0.35 um, -0.205 mV with 0.35 um and a 2 um LOW holder, -0.151 mV with a 4 um holder, and -0.073 mV with the trim inverters of side B at 0.35 um as well. `settled_trim` and `middle_trim` take the last of these with the 4 um holder and meet the check at both points.

| Attempt        | tt 27, 31 to 32 | tt 27, 32 to 31 | ss -40, 31 to 32 | ss -40, 32 to 31 |
|----------------|-----------------|-----------------|------------------|------------------|
| `wide_release` | +4.234          | -9.265          | +1.729           | -7.556           |
| `settled_trim` | +0.039          | -0.044          | +0.024           | -0.029           |
| `middle_trim`  | +0.039          | -0.044          | +0.020           | -0.024           |

### 20.6 Rows of the Specification on the Attempts' Schematics

The sizing's checks are the schematic's share of each row. To see which attempt could replace `flat_trim`, the rows were run on attempts' schematics in clones of the project whose chosen attempt was set to the attempt, by a scratch script that is not kept: `signoff run signoff/comparator.toml -j 4` for `middle_trim` (clone of commit 4146459, 648 s), `signoff sim signoff/comparator.toml calibrate lowvdd trim delay energy kickback -j 2` for `wide_release` (commit 7a8912e), and `signoff sim signoff/comparator.toml calibrate trim energy delay -j 2` (calibrate and trim only for the first four) for seven size sets screened for the residual row (commit 4146459). Their figures are listed below beside `flat_trim`'s from Sections 13 to 16; "no value" counts the points whose run made no decision within the evaluate phase.

| Size set                                      | Residual (max 2 mV)        | Trim range (min 15 mV) | Delay (max 1.6 ns)             | Energy (max 200 fJ)                |
|-----------------------------------------------|----------------------------|------------------------|--------------------------------|------------------------------------|
| `flat_trim` (chosen)                          | 1.703 (sample 8)           | 19.8 (fs, -40 C)       | 2.12, 9 of 15 over             | 478 at ff, 125 C, 2 no value       |
| `wide_release`                                | 2.258 (sample 27)          | 22.4 (fs, 125 C)       | 1.849 (ss, 125 C), 4 over      | 291.3 at fs, 125 C, 10 over        |
| `middle_trim`                                 | 4.695 (sample 22)          | 18.7 (fs, 125 C)       | 1.765 (ss, 125 C), 2 over      | 313.1 at fs, 125 C, 7 over         |
| `settled_trim`, base 8, 4 fingers             | 10.039 (sample 36)         | 18.4 (fs, 125 C)       | not run                        | not run                            |
| `middle_trim`, base 8, 3 fingers, latch pfet 1.26 um | 4.227 (sample 36)   | no value at tt, 125 C  | not run                        | not run                            |
| `base_trim`                                   | 0.922 (sample 15)          | 14.8 (fs, -40 C)       | not run                        | not run                            |
| `settled_trim`, base 8, latch pfet 1.26 um, side pfet 2 um | 6.148 (sample 1) | 12.3 (fs, -40 C)   | not run                        | not run                            |
| `broad_trim`                                  | 1.734 (sample 30)          | 16.0 (fs, -40 C)       | 2.171 (ss, 125 C), 11 over     | 403.4 at ff, 125 C, 3 no value     |
| `settled_trim`, base 12, 6 fingers            | 2.352 (sample 4)           | 16.9 (fs, 125 C)       | 2.245 (ss, 125 C), 11 over     | 3 no value                         |
| `settled_trim`, base 10, 5 fingers            | 4.742 (sample 4)           | 17.9 (fs, 125 C)       | 2.110 (ss, 125 C), 8 over      | 386.7 at ff, 125 C, 2 no value     |

On the settled core at 0.75 V the untrimmed sigma over the residual row's 40 samples is 7.8 to 12.4 mV, against 6.23 mV for `flat_trim`, so the row's worst samples lie 22 to 28 mV from zero (sample 22 of `middle_trim` at -27.46 mV froze at code 0, where the step is 5.1 mV). The residual row then needs steps of at most about 2 mV out to that offset, which takes a base group of 12 and ten or more um of precharge switch a side, and those sizes are as slow and as costly as `flat_trim`: `broad_trim` meets the residual and trim rows but passes 1.6 ns at 11 of 15 points and makes no decision within the evaluate phase at 3. `middle_trim` had the best delay and energy of the runs that meet the trim range, and it misses the residual row, which `flat_trim` meets.

### 20.7 Chosen Sizes

This section gives the choice made after these attempts, which Section 21 replaces. `flat_trim` stayed the comparator's schematic. The best structure is the built path, which `flat_trim` already is. `wide_release` and `middle_trim`, the least energy among the attempts that meet the least reach, miss the residual row, which `flat_trim` meets and which signoff would fail once missed again. `broad_trim` keeps the residual and trim rows and settles within the reset phase, and it draws less where it decides (275.1 against 346.6 fJ at tt, 27 C and 403.4 against 478.0 fJ at ff, 125 C) in an estimate of 1862 against 3733 um2, but it is slower than 1.6 ns at 11 of the 15 points against 9, makes no decision within the evaluate phase at 3 points of the energy row against 2, and was not run at 0.9 V, so it does not replace `flat_trim` either. The architecture does not change, so no fresh review was asked for. The energy, delay and offset range therefore stay open at `flat_trim`'s figures, and the attempts' best figures stand beside them in `signoff/pending`. The way on is the core's own sigma at the benches' common mode, whose latch pfet share is 8.5 mV (Section 20.1), before the release path: at a sigma near 6 mV the worst of the residual row's 40 samples would lie within about 15 mV of zero, where `middle_trim`'s steps are at most 2 mV (from code 5, at 15.6 mV).

### 20.8 Lower Bounds on the Release Path's Energy

The floor is 134.4 fJ at fs, 125 C, which leaves 15.6 fJ for the release path. For each structure, a lower bound on what its path adds there follows from charge that no size removes.

- Built path and timed tail. The array's channels and its supply-side terminals stay at VDD in both phases, so the array adds almost nothing, and the path's charge is that of the precharge gates it must swing. Its reach is bought with switch width: 3.6 to 3.7 mV per um of switch a side at fs, 125 C and 4.3 to 4.7 mV per um at ss, -40 C in `settled_release`, `wide_release` and `middle_trim`, at delays that already pass 1.5 ns. 18 mV at every point needs at least 4.8 um a side, and the specification's 15 mV at least 4.0 um. By hand, with the kit's oxide of 4.23 nm (8.16 fF/um2) and overlaps of 0.02 fF/um, a switch gate at L 0.35 holds 2.90 fF per um, and both sides draw 2 x 2.90 x 1.2^2 = 8.35 fJ per um of width a cycle. Measured, the release group grew by 14.2 fJ from 4 to 6 um a side (`settled_release` to `wide_release`), 7.1 fJ per um, 0.85 of the hand figure, because the gate is not inverted over its whole swing. At the measured rate 4.8 um a side costs 34 fJ and 4.0 um 28 fJ, less the core's own 0.42 by 0.5 um switches on CLK (5.0 fJ by hand), so the bound is 23 to 29 fJ, before the held-switch current, the later latch and the side inverters, which the attempts add on top (Section 20.3). The timed tail keeps the same switches and adds its timing inverter, 14.5 fJ in `timed_release`.
- Gate-side path. The array lies on the node that swings, so the channel of every on unit is charged each cycle: at least 63 + 2 units over both sides with a base group of one, each of at least 0.42 by 0.35 um, 1.20 fF of gate over its channel, charged by VDD - |Vt|. Taking |Vt| as high as 0.6 V, that is at least 65 x 1.20 x 0.6 = 47 fC a cycle from the supply, 56 fJ, before the junctions of both array terminals, which swing too. The architecture's figure for an array used as a switched load, about 1.3 fJ per minimum unit, gives 85 fJ for 65 units.

Each bound lies above the 15.6 fJ budget. The best figure reached at fs, 125 C is 291.3 fJ among the attempts that meet the least reach (`wide_release`) and 250.0 fJ among all (`settled_release`, whose least reach is 14.5 mV), against `flat_trim`, which makes no decision within the evaluate phase there. The outcome that the architecture names for an out-of-reach row also needs three new attempts each meeting the reach, usable reach, delay and 0.9 V rows. No attempt meets the usable reach against the offset range, because at the benches' common mode the core's own sigma is 9.2 mV and the steps next to codes 0 and 63 reach 6.6 mV (`wide_release`), and none meets the schematic's 1.3 ns. Three attempts meet the least reach (`wide_release`, `settled_trim` and `middle_trim`), and `broad_trim` the specification's 15 mV, and none meets the specification's 1.6 ns at every point where it was run on the schematic (Section 20.6) or at the sizing's three delay points. The 0.9 V row was run only on `wide_release` and `middle_trim`, and both meet it with no wrong decision. That part of the outcome is therefore not shown, and the energy, offset range, needed step and delay stay open in `signoff/pending` and in this report.

### 20.9 Kickback

The kickback of the attempts with the built path on the settled core, from the runs of Section 20.6, is listed below in mV into 1 kOhm at 27 C, beside `flat_trim`'s of Section 14. The smaller switches and input pair kick less, but every figure is still six or more times the stretch row's 5 mV.

| Size set       | tt   | ss   | ff   | sf   | fs   |
|----------------|------|------|------|------|------|
| `flat_trim`    | 55.0 | 43.1 | 67.2 | 67.1 | 40.1 |
| `wide_release` | 40.3 | 32.6 | 46.1 | 48.0 | 30.6 |
| `middle_trim`  | 41.5 | 33.3 | 47.9 | 48.3 | 30.6 |

## 21. The Core at the Release Path's Common Mode, and the Choice of the Design

The settled core of Section 19 was sized at 0.65 V, while the release paths of Section 20 need a common mode near 0.75 V for their reach at ss, -40 C, where the same core has 9.16 mV of sigma (Section 20.1). Since the input common mode became a size of the design (Section 1), the core was re-settled at levels between the two, the release path was put on it, and the design was chosen among the candidates by the rows that the layout will be judged on (the architecture, Section 5.5). A point that made no decision is a miss in every table, never a point left out.

### 21.1 The Core Re-settled for Sigma

Five size sets of the untrimmed core, each given as its changes from `settled_core` (Section 19), were run whole by `python -m lustrum size --checks --attempt NAME --workers 1` at commit ee85ec5, five at a time on 8 cores, about 600 s of wall time each, and again at commit a26d266 beside other runs, which printed the same figures. Energy is the worst of codes 0, 31, 32 and 63 in fJ, delay the worst code and sign at 5 mV beyond the trip point in ns, worst delay the worst of the 15 points, sigma the untrimmed trip point at code 32 over seeds 1 to 30 at tt, 27 C, budget the root sum of squares of the offset budget, and the shares those of the latch pfet pair, the input pair and the reset devices in the budget, in mV. Leakage is the static energy at fs, 125 C in fJ, area the estimate in um2, and the unmet checks are the delay check at 1.3 ns at ss, 27 C and ss, 125 C and the energy check against the reference core's 141.6 fJ at fs, 125 C (Section 19). At 0.65 V `settled_core` drew 100.2 / 123.7 / 133.2 fJ with a worst delay of 1.289 ns and 6.08 mV of sigma (latch pfet pair 3.95 mV), and at 0.75 V (`bench_core`) 101.8 / 127.8 / 134.4 fJ with 9.16 mV (8.53 mV). Every figure is at the attempt's own common mode.

| Attempt            | Common mode | Changes from `settled_core`        | Energy tt 27 / ff 125 / fs 125 | Delay ss -40 / sf -40 / fs 125 | Worst delay       | Sigma | Budget | Latch pfet | Pair | Reset | Leakage | Area | Unmet checks |
|--------------------|-------------|------------------------------------|--------------------------------|--------------------------------|-------------------|-------|--------|------------|------|-------|---------|------|--------------|
| `level_core`       | 0.70 V      | none                               | 100.1 / 125.2 / 132.7          | 1.196 / 1.123 / 1.051          | 1.252 (ss, 125 C) | 7.23  | 7.41   | 5.84       | 4.19 | 1.74  | 18.7    | 597  | 0            |
| `reset_core`       | 0.70 V      | two reset fingers a side           | 108.6 / 133.6 / 142.7          | 1.261 / 1.138 / 1.128          | 1.319 (ss, 125 C) | 6.02  | 5.89   | 3.95       | 4.19 | 1.18  | 18.7    | 605  | 3            |
| `reset_tail_core`  | 0.70 V      | as `reset_core`, latch tail 2.0 um | 110.1 / 135.6 / 145.0          | 1.218 / 1.094 / 1.095          | 1.281 (ss, 125 C) | 5.84  | 5.72   | 3.68       | 4.19 | 1.23  | 19.3    | 607  | 1            |
| `reset_level_core` | 0.72 V      | as `reset_core`                    | 108.6 / 133.9 / 142.3          | 1.244 / 1.155 / 1.107          | 1.307 (ss, 125 C) | 6.44  | 6.42   | 4.67       | 4.19 | 1.28  | 18.7    | 605  | 2            |
| `reset_wide_core`  | 0.70 V      | one reset finger of 1.0 um a side  | 103.9 / 128.8 / 137.1          | 1.218 / 1.123 / 1.083          | 1.277 (ss, 125 C) | 6.48  | 6.52   | 4.76       | 4.19 | 1.45  | 18.7    | 599  | 0            |

`level_core` is the floor: the least core energy found that meets the sizing's delay share of 1.3 ns at every one of the 15 points, 132.7 fJ at fs, 125 C at 0.70 V, with a worst delay of 1.252 ns. At 0.70 V the settled core's sigma is 7.23 mV, between its 6.08 mV at 0.65 V and 9.16 mV at 0.75 V, and the latch pfet pair's share is 5.84 mV. The reset devices set the latch nodes' start during reset, and the latch pfet pair's share falls as they strengthen: two fingers a side (`reset_core`) bring it to 3.95 mV and the sigma to 6.02 mV, at 10 fJ more at fs, 125 C, but the decision passes 1.3 ns at ss, 27 C and ss, 125 C. A 2 um latch tail (`reset_tail_core`) wins the delay back (1.281 ns) with the least sigma found, 5.84 mV, at 145.0 fJ. At 0.72 V (`reset_level_core`) the share rises again to 4.67 mV and the delay check is missed. One reset finger of 1.0 um (`reset_wide_core`), between one and two fingers of 0.7 um, keeps the delay (1.277 ns) at 137.1 fJ with 6.48 mV. `reset_tail_core` and `reset_wide_core` carry the release attempts below.

### 21.2 Release Paths on the Re-settled Core

Six release-path attempts of the built path (Section 20.2) were put on the re-settled cores. Each has the trim drivers of `settled_trim`, which settle within a reset phase (bit drivers and trim inverters at L 0.35 and a 4 um LOW holder), side inverters of 0.42 / 1.0 um, array units of 0.42 by 0.35 um, a base group of 4 and precharge switches of three fingers a side at L 0.35 on the release. Each was run whole by `python -m lustrum size --checks --attempt NAME --workers 2`, four and then two at a time on 8 cores, 714 to 724 s of wall time each.

| Attempt            | Core              | Common mode | Precharge switch, each side | Commit  |
|--------------------|-------------------|-------------|-----------------------------|---------|
| `tail_trim`        | `reset_tail_core` | 0.70 V      | 3 x 2.5 um                  | 5648570 |
| `narrow_tail_trim` | `reset_tail_core` | 0.70 V      | 3 x 2.2 um                  | 5648570 |
| `level_tail_trim`  | `reset_tail_core` | 0.72 V      | 3 x 2.2 um                  | 5648570 |
| `reset_trim`       | `reset_wide_core` | 0.70 V      | 3 x 2.5 um                  | 5648570 |
| `reach_trim`       | `reset_wide_core` | 0.70 V      | 3 x 2.7 um                  | a26d266 |
| `margin_trim`      | `reset_wide_core` | 0.70 V      | 3 x 2.9 um                  | a26d266 |

Their figures are listed below, with the columns of Section 20.2. Energy is in fJ, delay in ns, reach, offset range, step and sigma in mV, settling the worst trip-point error 2 ns after the MSB carry in mV, area in um2, and leakage the static energy at fs, 125 C in fJ.

| Attempt            | Energy tt 27 / ff 125 / fs 125 | Delay ss -40 / sf -40 / fs 125 | Least reach      | Usable reach | Offset range | Needed step | Sigma | Budget | Settling tt 27 / ss -40 | Area | Leakage |
|--------------------|--------------------------------|--------------------------------|------------------|--------------|--------------|-------------|-------|--------|-------------------------|------|---------|
| `tail_trim`        | 243.9 / 357.7 / none           | 1.807 / 1.529 / 2.012          | 14.7 (fs, -40 C) | 11.9         | 19.3         | 3.17        | 5.50  | 6.44   | 0.024 / 0.015           | 1759 | 82.5    |
| `narrow_tail_trim` | 229.9 / 338.6 / 361.8          | 1.749 / 1.482 / 1.915          | 12.6 (fs, -40 C) | 10.5         | 19.1         | 3.76        | 5.47  | 6.47   | 0.024 / 0.010           | 1756 | 79.3    |
| `level_tail_trim`  | 232.9 / 341.7 / 365.2          | 1.706 / 1.471 / 1.863          | 16.7 (fs, -40 C) | 12.6         | 20.3         | 3.17        | 5.80  | 7.03   | 0.029 / 0.015           | 1756 | 79.4    |
| `reset_trim`       | 230.3 / 340.0 / none           | 1.780 / 1.524 / 1.959          | 17.3 (fs, -40 C) | 12.1         | 19.7         | 2.78        | 5.62  | 7.14   | 0.029 / 0.015           | 1751 | 81.9    |
| `reach_trim`       | 239.2 / 352.1 / none           | 1.818 / 1.555 / 2.022          | 18.8 (fs, -40 C) | 11.6         | 19.8         | 3.03        | 5.65  | 7.15   | 0.029 / 0.010           | 1753 | 84.0    |
| `margin_trim`      | 248.1 / 364.0 / none           | 1.856 / 1.587 / 2.088          | 20.2 (fs, -40 C) | 12.4         | 19.9         | 2.54        | 5.68  | 7.28   | 0.029 / 0.010           | 1755 | 86.1    |

Every attempt settles within the reset phase at the settling check's two points, tt, 27 C and ss, -40 C, keeps the area estimate under 2000 um2 and misses the energy and delay shares at every point of the sizing's checks. "none" is a point whose energy bench made no alternating decisions within the evaluate phase of 250 MHz, because at fs, 125 C the decision takes about 2 ns. No attempt meets the offset range: the usable reach is 10.5 to 12.6 mV against an offset range of 19.1 to 20.3 mV, and the largest needed step is 2.5 to 3.8 mV against 1.33 mV, both next to codes 0 and 63.

What each attempt changed and showed:

- `tail_trim` put `middle_trim`'s path, with a third 2.5 um finger, on the core of least sigma. Its sigma is 5.50 mV against `middle_trim`'s 10.05 mV at 0.75 V, but its least reach is 14.7 mV at fs, -40 C, against `middle_trim`'s 18.7 mV with two such fingers on the settled core at 0.75 V.
- `narrow_tail_trim` took the switches to 2.2 um for energy and delay. It saved 14 fJ at tt, 27 C and 0.06 ns at ss, -40 C, decided at fs, 125 C, and lost 2.1 mV of reach.
- `level_tail_trim` ran `narrow_tail_trim` at 0.72 V. The reach rose by 4.1 mV and the delay fell by 0.04 ns at ss, -40 C, for 0.33 mV more sigma.
- `reset_trim` put the path of `tail_trim` on the core with one 1 um reset finger and a 1.6 um latch tail: the least reach rose to 17.3 mV, with 0.12 mV more sigma and 14 fJ less at tt, 27 C.
- `reach_trim` widened its switches to 2.7 um for the least reach of 18 mV, and reached 18.8 mV for 9 fJ more at tt, 27 C and 0.04 ns more at ss, -40 C.
- `margin_trim` widened them to 2.9 um, and reached 20.2 mV for 9 fJ and 0.04 ns more again.

From `reset_trim` to `margin_trim` each mV of least reach at fs, -40 C cost about 6 fJ at tt, 27 C and 0.025 ns at ss, -40 C.

### 21.3 Rows on the Candidates' Schematics

No release attempt passes the sizing's offset range check (Section 21.2), and `reach_trim` and `margin_trim` alone pass its least reach. The rows that the choice counts were nevertheless run on every candidate's schematic at every point of the lock, so that each row of the choice has a figure, in a clone of the project whose chosen attempt was set to the candidate, by `make build` and then `signoff sim signoff/comparator.toml calibrate trim lowvdd delay energy -j N` (N of 2 to 4, two to four clones at a time on 8 cores): the clones of `tail_trim`, `narrow_tail_trim`, `level_tail_trim`, `reset_trim`, `middle_trim` and `broad_trim` at commit 5648570, and those of `reach_trim` and `margin_trim` at commit a26d266. Between those commits and the chosen sizes' commit no bench or deck changed. `flat_trim`'s figures are those of Sections 13 to 16 and of `signoff/pending` at commit ab7770a, whose benches differ from these only in where they read the common mode (Section 1). Residual is the worst of the 40 samples at tt, 27 C, trim the least reach, delay the worst point and the count of the 15 points over the row's 1.6 ns, energy the worst point that decided and the count of points with no decision, 0.9 V the worst count of wrong decisions over the 15 points, window the same over the 4 points of the window row, and sigma the untrimmed sigma of the 40 samples.

| Candidate          | Residual (mV)       | Trim (mV)         | Delay (ns)                | Energy (fJ)                          | 0.9 V | Window | 0.8 V | Sigma |
|--------------------|---------------------|-------------------|---------------------------|--------------------------------------|-------|--------|-------|-------|
| `flat_trim`        | 1.703 (sample 8)    | 19.8 (fs, -40 C)  | 2.12 (fs, 125 C), 9 over  | 478 (ff, 125 C), 2 no decision       | 0     | 0      | 0     | 6.23  |
| `middle_trim`      | 4.695 (sample 22)   | 18.7 (fs, 125 C)  | 1.765 (ss, 125 C), 2 over | 313.1 (fs, 125 C), all decided       | 0     | 0      | 0, 1 no value (sf, -40 C) | 10.02 |
| `broad_trim`       | 1.734 (sample 30)   | 16.0 (fs, -40 C)  | 2.171 (ss, 125 C), 11 over | 403.4 (ff, 125 C), 3 no decision    | 0     | 0      | 0     | 9.93  |
| `tail_trim`        | 1.422 (sample 4)    | 14.7 (fs, -40 C)  | 2.132 (ss, 125 C), 8 over | 357.7 (ff, 125 C), 2 no decision     | 0     | 0      | 0     | 5.62  |
| `narrow_tail_trim` | 1.797 (sample 4)    | 12.6 (fs, -40 C)  | 2.047 (ss, 125 C), 7 over | 361.8 (fs, 125 C), 1 no decision     | 0     | 0      | 0     | 5.57  |
| `level_tail_trim`  | 1.641 (sample 16)   | 16.7 (fs, -40 C)  | 2.014 (ss, 125 C), 7 over | 365.2 (fs, 125 C), 1 no decision     | 0     | 0      | 0     | 5.95  |
| `reset_trim`       | 1.016 (sample 4)    | 17.3 (fs, -40 C)  | 2.091 (ss, 125 C), 7 over | 340.0 (ff, 125 C), 2 no decision     | 0     | 0      | 0     | 5.77  |
| `reach_trim`       | 1.422 (sample 16)   | 18.8 (fs, -40 C)  | 2.147 (ss, 125 C), 9 over | 352.1 (ff, 125 C), 2 no decision     | 0     | 0      | 0     | 5.82  |
| `margin_trim`      | 1.328 (sample 4)    | 20.2 (fs, -40 C)  | 2.204 (ss, 125 C), 11 over | 364.0 (ff, 125 C), 3 no decision    | 0     | 0      | 0     | 5.87  |

The points with no decision of the energy row are among ss, 125 C, fs, 125 C and ss, 27 C, where the same candidate's delay row takes 1.96 to 2.20 ns at 5 mV beyond the trip point against the evaluate phase of 2 ns at 250 MHz. On the re-settled core every candidate meets the residual row at tt, 27 C with its worst sample within 1.8 mV, where `middle_trim`, with the settled core's 10.0 mV of sigma at 0.75 V, misses it. The sigma of 5.6 to 6.0 mV puts the worst of the 40 samples within 12.4 mV of zero (sample 4 of `reach_trim`), where `reach_trim`'s nominal steps are at most 1.6 mV (codes 7 to 57 at tt, 27 C), although the sizing's offset range, 3.5 sigma over 30 seeds, is wider than its usable reach.

### 21.4 Choice

The choice follows the architecture, Section 5.5. Each candidate is counted against eight rows: the residual offset (2 mV), the trim range at the sizing's least reach of 18 mV, the delay at the sizing's 1.3 ns, the energy at the sizing's 150 fJ, the decisions at 0.9 V, the common-mode window at 0.9 V, the sizing's settling check (0.1 mV) and its area estimate (2000 um2, the area row's share before margin). The trim range, delay and energy are counted at the sizing's shares because extraction moves them. A point with no decision is a miss of its row. Candidates are ranked by the rows they meet, then by energy at their worst point, then by delay at their worst point. A point with no decision is the worst point of its candidate's energy, so a candidate with one ranks behind every candidate whose points all decided, and among such candidates the fewer points without a decision rank first, then the worst printed energy.

| Rank | Candidate          | Residual, tt 27                                       | Trim, 18 mV | Delay, 1.3 ns | Energy, 150 fJ | 0.9 V | Window | Settling, tt 27 and ss -40          | Area estimate | Rows met | Worst energy              | Worst delay |
|------|--------------------|-------------------------------------------------------|-------------|---------------|----------------|-------|--------|-------------------------------------|---------------|----------|---------------------------|-------------|
| 1    | `reach_trim`       | 1.422; missed at ss and sf, 27 C and at -40 and 125 C | 18.8        | 2.147         | 2 no decision  | 0     | 0      | 0.029; missed at 125 C and fs, 27 C | 1753          | 6        | 2 no decision, then 352.1 | 2.147       |
| 2    | `margin_trim`      | 1.328                                                 | 20.2        | 2.204         | 3 no decision  | 0     | 0      | 0.029                               | 1755          | 6        | 3 no decision, then 364.0 | 2.204       |
| 3    | `middle_trim`      | 4.695                                                 | 18.7        | 1.765         | 313.1          | 0     | 0      | 0.044                               | 1739          | 5        | 313.1                     | 1.765       |
| 4    | `narrow_tail_trim` | 1.797                                                 | 12.6        | 2.047         | 1 no decision  | 0     | 0      | 0.024                               | 1756          | 5        | 1 no decision, then 361.8 | 2.047       |
| 5    | `level_tail_trim`  | 1.641                                                 | 16.7        | 2.014         | 1 no decision  | 0     | 0      | 0.029                               | 1756          | 5        | 1 no decision, then 365.2 | 2.014       |
| 6    | `reset_trim`       | 1.016                                                 | 17.3        | 2.091         | 2 no decision  | 0     | 0      | 0.029                               | 1751          | 5        | 2 no decision, then 340.0 | 2.091       |
| 7    | `tail_trim`        | 1.422                                                 | 14.7        | 2.132         | 2 no decision  | 0     | 0      | 0.024                               | 1759          | 5        | 2 no decision, then 357.7 | 2.132       |
| 8    | `broad_trim`       | 1.734                                                 | 16.0        | 2.171         | 3 no decision  | 0     | 0      | 0.03                                | 1862          | 5        | 3 no decision, then 403.4 | 2.171       |
| 9    | `flat_trim`        | 1.703                                                 | 19.8        | 2.12          | 2 no decision  | 0     | 0      | 3.551                               | 3733          | 4        | 2 no decision, then 478   | 2.12        |

A figure in a row's column is a miss where it lies past the row's bound named in the header. The residual and settling columns hold the points at which every candidate was run: the residual row's 40 samples at tt, 27 C, and the settling check at tt, 27 C and ss, -40 C. There `reach_trim` meets six of the eight: the residual, the trim range at 18 mV, both rows at 0.9 V, the settling and the area estimate, and it misses the energy and delay shares, as every candidate does. `margin_trim` meets the same six and ranks second because three points of its energy row make no decision against two. `reach_trim` meets the residual at tt, 27 C, and fails it at ss and sf, 27 C and at -40 and 125 C, for the reasons that `signoff/pending` gives, and it misses the settling check at 125 C and at fs, 27 C (Section 1). Against `flat_trim`, `reach_trim` keeps every binding row that `flat_trim` meets at tt, 27 C and adds the settling check at tt, 27 C and ss, -40 C and the area estimate. Its printed energy is lower at its worst point (352.1 against 478 fJ, both at ff, 125 C) and at tt, 27 C (239.2 against 346.6 fJ). It misses 1.6 ns at 9 of 15 points as `flat_trim` does, its worst at ss, 125 C (2.147 ns) against fs, 125 C (2.12 ns).

`CHOSEN` is `reach_trim` (Section 1), and the architecture does not change, so no fresh review was asked for. Its misses stay open in `signoff/pending`: the residual row away from tt, 27 C, the energy and delay rows on the schematic, the sizing's offset range, needed step, energy and delay checks, and the stretch rows of untrimmed sigma, kickback, noise and delay against overdrive. `signoff run signoff/comparator.toml -j 4` at commit cd5c23b judged the chosen schematic at every point of the lock, with its spec check in 460 s on 8 cores, and ended SIGNOFF OPEN, every failed item on `signoff/pending`.

The choice costs one stretch row that `flat_trim` met. The noise row reads 0.673 mV rms at tt, 27 C (standard error 0.120 mV) and 0.622 mV rms at tt, 125 C against 0.6 mV, where `flat_trim` read 0.533 and 0.521 mV (Section 16). The input-referred density at 100 MHz rose from 11.17 to 13.9 nV/sqrt(Hz) at 27 C, in proportion to the figure, with the settled core's narrower input pair (4 x 1.4 um a side against 4 x 2.0 um) and smaller tail. Stretch rows do not count in the choice, and the miss stays on `signoff/pending`. Kickback fell from 40.1 to 67.2 mV over the corners to 25.8 to 41.1 mV, still over the stretch row's 5 mV.

### 21.5 Calibration Cases on the Chosen Sizes

The walk settles on the chosen sizes, so the schematic cases of the calibrate bench (`tests/test_calibrate.py`) follow the new design's crossings, which the offset bench's bisection gave at commit a26d266 with `reach_trim` built. Sample 6 trips at +0.123 mV at code 23 and -0.219 mV at code 24, and the calibrate bench froze it at 23 with 0.172 mV. Sample 8 trips at +0.221 and -0.072 mV at codes 35 and 36 and froze at 36 with 0.109 mV. Sample 13 trips at +0.172 and -0.072 mV at codes 28 and 29 and froze at 29 with 0.078 mV, after walking down across the MSB carry between codes 32 and 31. The case of sample 8 passes as an ordinary case, and the case of sample 13 is new. The bench's untrimmed figure for sample 6 is -2.547 mV against -2.612 mV from the bisection at code 32, 0.065 mV apart, so the case that compares them within 0.05 mV is a listed miss. In a scratch clone with `flat_trim`'s trim drivers (1 um bit drivers and trim inverters and a 0.42 um LOW holder) on the chosen sizes, samples 8 and 13 still froze next to zero, so these cases do not stand in for the sizing's settling check.

### 21.6 Cost

No bench's or deck's transient or search changed in this issue, because the benches and decks changed only in reading the common mode from the built design. `signoff sim signoff/comparator.toml trim delay energy offset calibrate lowvdd kickback -j 2 --corner tt --at temp=27` on `flat_trim` printed the same figures before and after that change (residual 1.703 mV, reach 29.8 mV, delay 1.595 ns, energy 346.6 fJ, kickback 55.0 mV, offset -0.170 mV), in 461 s of wall time. The chosen sizes are cheaper to simulate: in the runs of Section 21.3 at tt, 27 C, from the run folders' file times, a calibrate run took 12.2 s on average (8 to 17 s) on `reach_trim` against 17.9 s (up to 26 s) on `flat_trim`, a trim run 16 against 24 s, a delay run 14 against 20 s and an energy run 20 against 29 s, while seven to nine ngspice runs shared the 8 cores, so these are not timings on an idle core.

`.ci/run` on a clean clone at commit 6f5a905, with an empty HOME and `taskset -c 0,1`, took 1018 s on 2 cores, against 1671 s at commit ab7770a on `flat_trim`. Its pytest processes took 153 and 131 s side by side, and the comparator's spec check 810 s against 1378 s, with the same runs on the chosen sizes.
