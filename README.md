# lustrum-cells

lustrum-cells is a Python library of analog layout primitives for the SkyWater SKY130 process (sky130A). Every primitive is a generator that takes one parameter set and returns both an Hdl21 module and a `klayout.db` cell with the same ports. The schematic and the layout of a shipped cell therefore come from the same numbers, but each is written on its own, and sign-off compares them. The library is proven on a double-tail latched comparator whose offset is trimmed by a digitally controlled PMOS-type variable delay.

All devices are `sky130_fd_pr__nfet_01v8_lvt` and `sky130_fd_pr__pfet_01v8_lvt` with L of at least 0.35 um and W of at least 0.42 um per finger.

## 1. Use

Two commands do all the set-up. Each creates the project's own `.venv` first, and sky130-hdl21 is installed there with the other pinned packages of `requirements.txt`.

```
make          # writes build/gds/CELL.gds and build/spice/CELL.spice for every catalog cell
make test     # builds, runs the own checks and pytest, signs off, prints the open items
```

`.ci/run` calls `make test`.

## 2. Tools

The project needs the tools below on PATH, and the kit under `$PDK_ROOT/sky130A`.

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off: KLayout and Magic DRC, Magic and Netgen LVS, extraction and the benches at every corner |
| `magic`, `netgen`, `klayout`, `ngspice` | Called by `signoff` |
| `python3` (3.11) and `make` | Set-up and build |

The last line printed by `signoff run` is its verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is an open item of `signoff/pending`, which `make test` prints at the end.

## 3. Generators

Each generator module in `lustrum/primitives/` holds `Params`, `module(params, name)` and `layout(params, layout=None, name)`. A parameter outside the legal range raises `ParameterError`, naming the parameter and its bound, before anything is drawn.

| Generator | Ports | Layout |
|---|---|---|
| `diffpair` | DA DB GA GB S B | Two rows in common centroid, the second the complement of the first (AB over BA at two units a side, ABBA over BAAB at four), two-finger units sharing a drain, one dummy gate at each row end tied to S |
| `latchpair` | DA DB S B | Cross-coupled pair in two rows in the diffpair's order, each side's gate on the other side's drain, one dummy gate at each row end tied to S. The layout needs an even number of units a side |
| `mirror` | DIN DOUT S B | Reference and output units in one row, reference units placed symmetrically, ratio set by repeated units, end dummies |
| `switcharray` | COM TOP BIT_n-1 .. BIT_0 [ON] B | Binary groups of 1, 2, 4 ... units between COM and TOP, group k gated by BIT_k, an optional always-on base group gated by ON, every group centred on the row, end dummies |
| `guardring` | RING | Closed ring of tap, local interconnect and metal1, p-tap, or n-tap in its own n-well |
| `tub` | TUB PW | Deep n-well under an n-well ring with an n-tap ring on TUB, around an isolated p-well with a p-tap ring on PW |

The catalog (`lustrum/catalog.py`) names every shipped point. Each point is drawn inside its guard ring, which carries the body port B.

| Cell | Devices | W per finger (um) | L (um) | Fingers a side | Drawn order, top row first |
|---|---|---|---|---|---|
| `diffpair_nmos_small` | nfet_01v8_lvt | 0.42 | 0.35 | 4 | `D A A B B D` over `D B B A A D` |
| `diffpair_pmos_small` | pfet_01v8_lvt | 0.42 | 0.35 | 4 | `D A A B B D` over `D B B A A D` |
| `diffpair_nmos_input` | nfet_01v8_lvt | 1.0 | 0.5 | 4 | `D A A B B D` over `D B B A A D` |
| `diffpair_nmos_wide` | nfet_01v8_lvt | 1.0 | 0.5 | 8 | `D A A B B B B A A D` over `D B B A A A A B B D` |
| `latchpair_nmos` | nfet_01v8_lvt | 0.5 | 0.35 | 4 | `D A A B B D` over `D B B A A D` |
| `latchpair_pmos` | pfet_01v8_lvt | 0.5 | 0.35 | 4 | `D A A B B D` over `D B B A A D` |

Each letter is one finger, and D is an end dummy. With two units a side (the small and input diffpairs and both latch pairs), A and B are one unit apart within each row, and their centroids coincide only over the two rows. Only `diffpair_nmos_wide` is in common centroid within each row as well.

The two rows of a pair cell are wired as mirror images about the line between them. Each bus of the lower half carries the partner of the net at the same place in the upper half (DB for DA, GB for GA), and the side links of a matched pair stand at the same step on opposite sides, so that the two nets of each pair see the same layers and neighbours. The extracted capacitance of each matched net, summed over its coupling to every other net, is given below. The figures come from the pair balance benches of `signoff run signoff/primitives.toml` at commit 7508b21.

| Cell | DA (fF) | DB (fF) | GA (fF) | GB (fF) | Largest difference (fF) | Balance figure |
|---|---|---|---|---|---|---|
| `diffpair_nmos_small` | 4.313 | 4.313 | 4.845 | 4.838 | 0.014 (GA and GB to B) | 0.143 |
| `diffpair_pmos_small` | 4.319 | 4.319 | 4.861 | 4.855 | 0.015 (GA and GB to B) | 0.150 |
| `diffpair_nmos_input` | 4.892 | 4.892 | 5.547 | 5.540 | 0.014 (GA and GB to B) | 0.128 |
| `diffpair_nmos_wide` | 7.099 | 7.098 | 7.901 | 7.901 | 0.000 | 0.002 |
| `latchpair_nmos` | 8.024 | 8.037 | | | 0.014 (DA and DB to B) | 0.085 |
| `latchpair_pmos` | 8.048 | 8.062 | | | 0.015 (DA and DB to B) | 0.091 |
| `tub_latchpair_nmos` | 8.050 | 8.063 | | | 0.015 (DA and DB to PW) | 0.090 |

The switched arrays are listed below. Each unit is one finger, and the row places position p of 1 to 2^n - 1 in the group given by the trailing zeros of p, so that the MSB takes every odd position, the LSB the middle one, and every group shares the row's centre. The base group is split between the two ends.

| Cell | Devices | W per finger (um) | L (um) | Bits | Base units |
|---|---|---|---|---|---|
| `switcharray_pmos_6bit` | pfet_01v8_lvt | 0.42 | 0.35 | 6 | 8 |
| `switcharray_nmos_3bit` | nfet_01v8_lvt | 0.42 | 0.35 | 3 | 2 |

The tub is shipped around an NMOS latch pair (`tub_latchpair_nmos`, as `latchpair_nmos`) whose body is PW, with ports DA DB S PW TUB.

The mirrors are listed below with their design currents, at which the mirror bench measures them.

| Cell | Devices | W per finger (um) | L (um) | Fingers (reference, output) | Current (uA) |
|---|---|---|---|---|---|
| `mirror_nmos_1to1` | nfet_01v8_lvt | 1.0 | 1.0 | 4, 4 | 20 |
| `mirror_nmos_1to4` | nfet_01v8_lvt | 1.0 | 1.0 | 2, 8 | 10 |
| `mirror_pmos_1to1` | pfet_01v8_lvt | 1.0 | 1.0 | 4, 4 | 10 |

A generator is used from Python as below.

```python
import hdl21 as h
from lustrum import draw
from lustrum.primitives import diffpair

params = diffpair.Params("nfet", w=1.0, l=0.5, units=2)
h.netlist(diffpair.module(params, name="pair"), open("pair.spice", "w"), fmt="spice")
draw.write(diffpair.layout(params, name="pair"), "pair.gds")
```

## 4. Comparator

The comparator is built from the library's diffpair, latchpair and switcharray modules and the project's own inverters (`lustrum/comparator/schematic.py`). Its sizes come from `lustrum/comparator/sizing.py`, which writes them to `build/sizing.json`, and `make` writes its netlist to `build/spice/comparator.spice`. No layout exists yet, so `signoff/comparator.toml` names `layout = ""` and its rows are held on the schematic. The sizing and its checks are reported in `doc/sizing.md`. The chosen sizes are the recorded attempt `reach_trim`, picked among the candidates by the rows that the layout will be judged on (Comparator Sizing report, Sections 1 and 21).

The ports are listed below.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | Supply and the one ground |
| CLK | input | Evaluate while high, reset while low |
| INP, INN | input | Differential input about the design's common mode (a size, written by `make build` to `build/spice/comparator_design.spice`) |
| OUTP, OUTN | output | OUTP high when INP - INN is above the trip point, both low during reset |
| TRIM_5 .. TRIM_0 | input | Static trim code, zero skew between codes 31 and 32 |

Both sides are trimmed. Side A's PMOS trim array is gated by the inverted TRIM bits and side B's by the bits themselves, through one more inverter of the same size, so code c turns c units on at side A and 63 - c at side B. A higher code releases side A earlier and side B later, so the trip point falls as TRIM rises and zero skew lies between codes 31 and 32. A calibrating counter must therefore count down when OUTP is high. The trim bench (`benches/trim.sp`) finds the trip point at codes 0, 31, 32 and 63 by bisection and prints `reach_mv`, the lesser of `reach_high_mv` (the trip point at code 0) and `reach_low_mv` (minus the trip point at code 63), and `msb_step_mv`. It prints none of them when the trip points do not fall from code 0 through 31 and 32 to 63, when either end of its window fails to decide, or when a step is undecided. Between codes 31 and 32 it allows one step of its bisection (0.05 mV).

The delay bench (`benches/delay.sp`) finds the trip point at codes 0, 32 and 63 by the same bisection, then measures the clock edge to the rising output at 5 mV above each trip point and at 5 mV below it, with the clock held high for up to 6 ns, and prints `delay_5mv_ns`, the worst over the three codes and both signs. The energy bench (`benches/energy.sp`) finds the trip point at codes 0, 31, 32 and 63 to 1.6 mV, which is coarser than the other searches because the input is then taken 10 mV beyond it. It runs four cycles at 250 MHz with the input 10 mV above and below the trip point in turn, changing sign in the middle of each reset phase, and counts the last two: the charge from VDD, and the charge into the CLK pin over its rising edges and high phases through a 0 V source at the pin, times the supply, per decision. It prints `energy_fj`, the worst code's figure, and `clock_fj`, that code's share from the pin. The offset bench (`benches/offset.sp`) finds the trip point at code 32 by bisection to 0.05 mV and prints it as `offset_mv`, then moves the input across the decision at code 32 by 0.05 mV a cycle at 250 MHz and prints `ramp_offset_mv`, the input between the last low and the first high decision, and `ramp_band_mv`, the span of input between the clock edges of those two cycles. The trim bench prints the trip points at codes 31 and 32 as `trip_31_mv` and `trip_32_mv`. Each bench prints none of its figures when a search does not converge, when a decision goes the wrong way or not at all, or when the ramp does not read low and then high. Every own ngspice run of the project takes the kit's ngspice settings (`libs.tech/ngspice/spinit`, compatibility mode hsa) as its `.spiceinit`, as signoff's runs do, so a seed draws the same mismatch sample in both.

The calibrate bench (`benches/calibrate.sp`) calibrates one mismatch sample in one transient with the paper's 6-bit up/down counter, an XSPICE gate-level model that lives in the bench only and drives TRIM through bridges. The counter starts at code 32, counts down when OUTP is high at the falling clock edge and up otherwise, saturates at 0 and 63, and freezes after its second reversal or at a rail. The bench finds the trip point at code 32 first, runs the counter at 250 MHz with both inputs at the common mode until it freezes, and then finds the trip point at the frozen code at the common mode, in the same transient with `stop`, `alter` and `resume`. It prints `residual_mv`, `code`, `untrimmed_mv`, `decisions`, `undecided` and `transient_ns`. The residual offset row runs it over 40 mismatch samples at tt, and a stretch row prints the sigma of `untrimmed_mv` over the same samples. The residual offset holds at the supply and temperature of the calibration, so the calibration is run again when either moves. The Comparator Sizing report, Section 13, gives the figures.

The rows use these short benches. Two long benches give the datasheet's other figures, and no binding row uses them. `benches/delay_overdrive.sp` measures the delay at 1, 10 and 50 mV above the trip point at codes 0, 32 and 63 and prints the worst code's figure at each (`delay_1mv_ns`, `delay_10mv_ns`, `delay_50mv_ns`). Stretch rows print the 1 and 50 mV figures at tt, 27 C, ss, -40 C and fs, 125 C in every sign-off run. `benches/calibrate_window.sp` calibrates as the calibrate bench does and then also finds the trip point at the frozen code at both ends of the common-mode window, 50 mV below and above the common mode (`trip_cm_low_mv`, `trip_cm_high_mv`). Outside CI, `make characterise` runs both long benches and the offset bench through `signoff sim` at every corner and at -40, 27 and 125 C into `build/characterise/`. It keeps the printed figures of each bench and a CSV of them written by `python -m lustrum.characterise`, in which a point that printed no figure is a row of its own with signoff's reason. `make montecarlo` runs the offset and window benches over 300 samples at tt into `build/montecarlo/`, where signoff's printed range and sigma of each figure stand beside each sample's run folder. A binding row of the project's own, `low_supply_window`, runs the low-supply bench at 0.9 V, ss and fs, -40 C, with the common mode at both ends of its window, 50 mV below and above the design's level.

The kickback bench (`benches/kickback.sp`) drives each input pin from an ideal source at the common mode through 1 kOhm, with the sources 10 mV apart either way in two transients, and prints `kickback_mv`, the greatest excursion of either pin from its source over the third cycle at 250 MHz. The low-supply bench (`benches/lowvdd.sp`) calibrates with the same counter at 50 MHz at the run's supply, then prints `wrong_decisions` over 16 decisions at +10 and -10 mV, a late decision counting as wrong.

The noise bench (`benches/noise.sp`) holds the preamplifier at its mid-integration point (clock high, DA and DB held at two thirds of the supply) and takes the input-referred density at 100 MHz from `.noise`. Its source is a sum of 200 tones, one at a random frequency in each 50 MHz band up to 10 GHz, scaled to that density and written by `benches/noise_source.py` into `benches/noise_source.sp` (committed, regenerated by `python3 benches/noise_source.py`). ngspice's `trnoise` takes no seed, so it would give another figure in every run, and `trrandom`, which does, steps at every sample and made a run five times slower. In a static run with the preamplifier still held, the rms of the hold currents behind a 500 MHz low-pass must come within 10 % of the `.noise` integral at that node, or no decision is made. The bench then finds the trip point by a noiseless bisection and makes 160 decisions at 200 MHz with the tones on, 32 at each of five inputs 0.3 mV apart about it, and `benches/probit.py` (the bench's `post` script) fits the fraction of high decisions as a normal distribution function of the input by maximum likelihood. It prints `noise_mv`, its standard error `noise_se_mv`, the fitted trip point and the number of undecided decisions, which the fit leaves out. The deck prints `noise_density_nv`, `noise_static_ratio` and `noise_trip_mv`, and fails when more than 8 decisions are undecided.

`python -m lustrum size --checks` (run by `make sizing`, outside CI) adds the schematic checks of the sizing to `build/sizing.json`: the trim row at its 15 points, a sweep of all 64 codes, the untrimmed offset of 30 mismatch samples with its budget by device group, energy by supply group, delay beyond the trip point, discharge at 0.9 V and an area estimate. The trim points, energy and delay come from the benches' own decks (`benches/trim.sp`, `energy.sp`, `delay.sp` and `delay_overdrive.sp`), so one deck makes each figure. The decks under `lustrum/comparator/decks` measure only what no bench does: the code sweep, the budget's shifted gates, the energy by supply group, the static current by supply group at fs, 125 C (`leakage.sp`), the discharge at 0.9 V and the settling of the trip point after a code step across the MSB carry (`settling.sp`), which finds the trip point of the decision 2 ns after the code steps at the start of a reset phase of 250 MHz and checks it against the settled code's, within 0.1 mV at tt, 27 C and ss, -40 C. The 30 offset seeds run on the sweep deck at code 32, whose bisection is the offset bench's and gave each seed's trip point to the printed digits (Comparator Sizing report, Section 12), because the offset bench prints nothing for a sample whose ramp does not read low and then high. An attempt with `untrimmed = 1` is the plain double-tail core without trim, whose precharge gates are on CLK. Its trim checks are skipped and named so in the report, and its energy and delay are run at all 15 points, because they are the floor against which a release path's cost is stated. A check outside its bound is written as unmet, and a run that fails makes the command exit 1. These are design-time figures. The Comparator Sizing report names the command and commit of each, and CI does not rerun them, while the sizing code's own tests stay in pytest. `python -m lustrum size --offset-bench` (run by `make offset-bench`, outside CI, about 3 minutes on 8 cores) runs the offset bench over the sizing's 30 seeds at tt, 27 C and adds to the same file the ratio of its sigma to the sizing's, which must lie between 0.8 and 1.25. `--attempt NAME` runs a recorded size set of `lustrum/comparator/attempts.py` into `build/attempts/NAME.json`, and `--workers N` sets the number of parallel runs.

## 5. Own Checks

`python -m lustrum check GDS...` (run by `make check`) fails a layout when a gate is not inside one closed loop of tap, of local interconnect and of metal1, or when a diffusion row does not end in a dummy at each end. A dummy is a gate on the same net as the strips on both of its sides. The check prints PASS or FAIL for each file and exits 1 on a failure. A missing file, a file that is not GDS, or a layout without tap or gates cannot be judged, and the check then exits 2.

The same command compares the gate-area centroids of the matched devices of every diffpair, latchpair and mirror cell, found by the top cell's name in the catalog. It extracts the cell's connectivity with KLayout (diffusion, poly, contacts, local interconnect, metal1 and metal2), names the nets from the port labels on metal2, and puts each gate that is not an end dummy in the group of its drain net (DA or DB, DIN or DOUT). The cell fails when the two groups' centroids lie more than 5 nm apart, and the distance is printed for every cell, with the worst over the files given. A cell without the port labels, a group without a device, or a gate between strips of neither group cannot be judged (exit 2). Switched arrays claim no matching, and a cell that is not in the catalog has no claim to check, so for both a line says that their centroids were not checked. Every shipped pair and mirror cell measures 0.0 nm.

The array bench (`benches/array.sp`) prints the on-conductance between COM and TOP at every code, with 10 mV across the array and the bits as static gates. `benches/array_steps.py` then prints `dnl_lsb`, the largest step error against the line through the two end codes. A missing, repeated or unreadable code stops it before any figure is printed.

The pair balance benches (`benches/pair_charge.py`, one for each pair cell) read the cell's extracted netlist, keep its capacitors and resistors, and put a source on every port. Each matched net is stepped by 1 V in turn while the others are held, and the charge taken by each source gives the net's total capacitance and its coupling to every other net. A pair's two totals may differ by 2 % of the larger total or 0.05 fF, whichever is larger, and so may each coupling against the partner's coupling to that net's own partner (DA to GB against DB to GA). The bench prints `imbalance`, the largest difference over that allowance, and each balance row holds it at 1 or below. The devices are left out of the deck, so the drain junction areas that Magic writes on them are not compared. A netlist with no capacitance on a matched net, a garbled line or a failed simulation stops the bench before any figure is printed. At commit 7508b21 the five capacitors on DA in the extracted `diffpair_nmos_input` (0.446 fF to B, 2.423 fF to DB, 0.240 fF to GA, 0.101 fF to GB and 1.682 fF to S) add up by hand to 4.892 fF, and the bench prints 4.8923 fF.

The mirror bench (`benches/mirror.sp`) holds each output drain at its own input drain voltage and prints `ratio_error_pct`, the output current against the drawn ratio. Sign-off runs it on the extracted netlists at every corner and temperature.

## 6. Layout Rules

Rule values are read from the kit's KLayout DRC deck and, for the front-end rules that deck leaves out, from the DRC section of Magic's tech file (`lustrum/tech.py`). Three enclosures that neither deck states as a number (implant over diffusion, LVTN over the gate, NPC over a poly contact) are kept in that file. Shapes are on the 5 nm grid. Each port is labelled with text on its metal and a pin shape in the top cell. The kit's KLayout PCells are not used, because their Python modules cannot load here, and no kit cell is copied.
