# Comparator Sizing

## 1. Design

The comparator is the double-tail latched comparator of the architecture (Section 5), built in Hdl21 from the library's primitives. The preamplifier is an NMOS input pair with a clocked NMOS tail. Its nodes DA and DB are precharged to VDD by PMOS switches while CLK is low. Each switch is released by its own side inverter, driven by the inverted clock, and the pull-up of each side inverter reaches VDD through a 6-bit PMOS trim array with an always-on base group of 4 units. The TRIM bits are inverted by bit drivers before they reach side A's array, so a higher code turns more units on and releases side A earlier, and the trip point falls as TRIM rises. Side B's array is driven by the same kind of bit drivers with their inputs tied to code 32. The on-gates of both arrays, base groups included, reach ground through one shared node LOW, which is held low by one NMOS. The second stage is a cross-coupled latch with a PMOS tail on the inverted clock and NMOS reset devices gated by DA and DB, which hold both latch nodes low during reset. Each latch node is buffered by two inverters, so OUTP and OUTN are both low during reset.

The chosen sizes are listed below. Every device is an lvt device, widths are per finger, and the trim units are separate instances.

| Group            | Device                           | W (um)      | L (um) | Fingers                |
|------------------|----------------------------------|-------------|--------|------------------------|
| Input pair       | nfet, each side                  | 1.0         | 0.5    | 4                      |
| Tail             | nfet                             | 1.0         | 0.35   | 2                      |
| Precharge switch | pfet, each side                  | 2.0         | 0.35   | 5                      |
| Clock inverter   | nfet / pfet                      | 1.0 / 2.0   | 0.35   | 1                      |
| Side inverter    | nfet / pfet, each side           | 0.42 / 1.0  | 0.35   | 1                      |
| Trim array       | pfet unit, each side             | 0.42        | 2.0    | 67 (63 binary, 4 base) |
| Trim array       | bit driver nfet / pfet, 6 a side | 0.42 / 0.42 | 0.35   | 1                      |
| Trim array       | LOW holder nfet                  | 0.42        | 0.35   | 1                      |
| Latch            | nfet pair, each side             | 1.0         | 0.35   | 2                      |
| Latch            | pfet pair, each side             | 1.0         | 0.35   | 2                      |
| Latch            | pfet tail                        | 1.0         | 0.35   | 2                      |
| Latch            | reset nfet, each side            | 0.42        | 0.35   | 1                      |
| Buffer           | first inverter nfet / pfet       | 0.42 / 0.84 | 0.35   | 1                      |
| Buffer           | second inverter nfet / pfet      | 0.42 / 0.84 | 0.35   | 2                      |

The input common mode is min(0.8 V, VDD - 0.1 V), and every bench uses the same rule. It is 0.8 V at both 1.2 V and 0.9 V. The common-mode window is 50 mV either side of this level.

## 2. Paper Equations

The pair coefficient of the nfet from the Pelgrom fit is A_VT = 7.044 mV um, fitted on single devices at tt and 27 C. The figures from the paper's equations are listed below.

| Figure                  | Value     | Basis                                   |
|-------------------------|-----------|-----------------------------------------|
| Offset sigma, untrimmed | 4.98 mV   | A_VT / sqrt(W L), 4 um by 0.5 um a side |
| LSB                     | 37.5 mV   | 1.2 V full scale, 5 bits                |
| dENOB, untrimmed        | 0.139 bit | offset sigma against the LSB            |
| Ec                      | 288.5 fJ  | quick energy run at tt, 27 C, code 32   |
| FoM, untrimmed          | 317.6 fJ  | Ec 2^dENOB                              |

Ec is taken from the quick energy run, not from the switched-capacitance equation. The trimmed dENOB and FoM need the residual offset, which no run gives yet.

## 3. Checks

The checks of the sizing run are listed below.

| Check                                      | Value    | Bound       | State | Note                                                       |
|--------------------------------------------|----------|-------------|-------|------------------------------------------------------------|
| Trim step at tt, 27 C                      | 0.293 mV | max 1.33 mV | met   | step from code 31 to 32 only                               |
| Reach at tt over least reach               | 1.665    | max 2.8     | met   | least over tt 27 C, ss -40 C, fs -40 C, ff 125 C, sf -40 C |
| Least reach                                | 8.67 mV  | min 15 mV   | unmet | the trim range row's own limit                             |
| Preamplifier discharge at 0.9 V, ss, -40 C | 1.31 ns  | max 10 ns   | met   | common mode 0.80 V only                                    |
| Preamplifier discharge at 0.9 V, fs, -40 C | 1.33 ns  | max 10 ns   | met   | common mode 0.80 V only                                    |
| Clock edge to release at code 0, ss, -40 C | 1.72 ns  | max 1.6 ns  | unmet | the release alone, against the whole delay row             |
| Energy per decision at tt, 27 C            | 288.5 fJ | max 200 fJ  | unmet | quick run at the mid code, not the energy bench            |

Three checks are unmet. The least reach is 8.7 mV at fs, -40 C, against 15 mV, and ss, -40 C and tt, 27 C also fall short. The quick energy estimate is 288 fJ against 200 fJ, so it already exceeds the whole budget of the architecture (Section 8.4), which keeps 70 fJ of that for extracted wiring.

The trim figures at each point are listed below. The reach is the lesser of the trip point at code 0 and minus the trip point at code 63. Code 32 trips at -0.02 mV at every point.

| Point     | Trip at code 0 (mV) | Trip at code 63 (mV) | reach_mv | msb_step_mv |
|-----------|---------------------|----------------------|----------|-------------|
| tt, 27 C  | 122.4               | -14.43               | 14.43    | 0.293       |
| ss, -40 C | 108.5               | -11.99               | 11.99    | 0.195       |
| fs, -40 C | 73.9                | -8.67                | 8.67     | 0.195       |
| ff, 125 C | 117.8               | -16.24               | 16.24    | 0.440       |
| sf, -40 C | 132.9               | -16.58               | 16.58    | 0.195       |

The release delays of side A from the clock edge are listed below, with side B for reference. The trim sensitivity is the trip-point shift from code 0 to code 32 divided by the release shift between the same codes, so it describes the late side.

| Point     | Code 0 (ps) | Code 32 (ps) | Code 63 (ps) | Side B (ps) | Sensitivity (mV/ps) |
|-----------|-------------|--------------|--------------|-------------|---------------------|
| ss, -40 C | 1720.5      | 735.3        | 682.5        | 733.5       | 0.110               |
| ff, 125 C | 1683.5      | 709.1        | 658.9        | 705.4       | 0.121               |
| tt, 27 C  | 1681.1      | 713.8        | 663.2        | 712.7       | 0.127               |

The release at code 0 at ss, -40 C comes 1.72 ns after the clock edge. This alone is beyond the 1.6 ns of the delay row, so the delay row cannot hold at the slowest code (case S1 of the design review table). The sizing holds it to the delay row as a check.

The discharge check ran at the 0.8 V common mode only, not at both ends of the window. The step check covers the step from code 31 to 32 only, not the largest step over the codes that the offset range needs (case S3). Steps grow toward code 0, where the fewest units are on.

## 4. Findings of the Sizing

The findings below come from exploratory runs made while sizing. Those runs are not kept in the repository.

### 4.1 Charge Reservoir Behind the Side Inverter

The node between the array and the side inverter's PMOS sits at VDD during reset, and the array's on-channels and junctions store charge there. When the side inverter turns on, this charge flows into the precharge switch's gate before the array has to supply any current. With a small precharge gate the release edge was set by this charge sharing and hardly by the code. First trials with a 1 um precharge switch gave about +0.7 mV and -0.2 mV of reach at tt with a 0.65 V common mode. Reach came only with a large precharge switch (10 um a side) and long, weak trim units (L of 2 um, base group of 4 units). The two large switch gates are charged on every cycle, and this costs the energy of Section 3.

### 4.2 Release Delay Against Units On

The array sets the pull-up strength, so the release delay goes roughly as the inverse of the units on, base group included. At tt, 27 C side A releases 1681 ps after the edge at code 0 (4 units on), 714 ps at code 32 (36 units) and 663 ps at code 63 (67 units). The early side (codes above 32) therefore moves the trip point about eight times less than the late side (14.4 mV against 122.4 mV), and the early side sets the reach at every point run.

### 4.3 Shared LOW Node

When each bit driver pulled its gates straight to ground, code 31 released side A earlier than code 32. The 32-unit group's gate was kicked harder at each release than the five smaller groups. With every on-gate on the one node LOW, the kick moves all on-gates alike. The trip points at codes 0, 31, 32 and 63 then fall in that order at all five points run.

### 4.4 Bias-Generated Gate Level

A trial took the on-gate level from a bias generator (a PMOS diode fed by a long NMOS sink). It gave more reach at tt, 27 C (+50.2 mV and -16.3 mV), but it lost the trim at hot and fast points (tt and ff at 125 C, and fs). At tt, 125 C the reach was only about +1.6 mV and -1.0 mV. The bias was dropped.

## 5. Changes the Plan Needs

The reach row and the energy row cannot both hold in this topology at these sizes. Reach needs the large precharge switch and weak units of Section 4.1, which put the quick energy at 288 fJ, and the least reach is still 8.7 mV. The slowest code also breaks the delay row (Section 3). The next design issue must weigh the options below, and this report chooses none of them:

- Tie side B's array to the code at the midpoint of the release delay instead of code 32, so that the early and late sides span equal delay. The zero-skew code and the counter's start code then move with it.
- Use a larger base group, which flattens the inverse curve and evens the two sides, with a stronger skew source to win back the reach per code.
- Use a different release mechanism, whose edge is not set by the charge stored behind the side inverter.

## 6. Run

The figures come from `.venv/bin/python -m lustrum size --checks`, which writes them to `build/sizing.json`. The figures are those of the run at commit dfc395d, and the same command at that commit in a clean clone under `.ci/run` gave the same checks. The check of the release at code 0 was added two commits later, from the same release figure, and `make test` with it gave the same seven results. Every run is a quick transient on the schematic netlist with the kit's corner models and no mismatch. Each output drives 10 fF, and CLK is driven through a transistor inverter on its own supply. The runs are listed below.

| Run       | Points                                          | Supply | Codes and input                              |
|-----------|-------------------------------------------------|--------|----------------------------------------------|
| Trim      | tt 27 C, ss -40 C, fs -40 C, ff 125 C, sf -40 C | 1.2 V  | 0, 31, 32, 63, trip point by bisection       |
| Release   | ss -40 C, ff 125 C, tt 27 C                     | 1.2 V  | 0, 32, 63 and side B, +10 mV                 |
| Discharge | ss -40 C, fs -40 C                              | 0.9 V  | 32, +10 mV, one evaluate phase at 50 MHz     |
| Energy    | tt 27 C                                         | 1.2 V  | 32, +10 mV and -10 mV alternating at 250 MHz |
