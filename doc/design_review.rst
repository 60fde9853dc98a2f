===================
Design Review Table
===================

1. Design
=========

The comparator is a double-tail latched comparator built only from the
library's primitives. Its input offset is trimmed by a PMOS-type variable
delay on the preamplifier clock, after "A 0.5 V, 1.2 mW, 160 fJ, 600 MS/s
5 bit Flash ADC", Section III.B. Each preamplifier output node has its own
precharge switch, driven by its own side inverter. The pull-up of each side
inverter reaches VDD through a 6-bit binary-weighted array of PMOS units and
an always-on base group, so the code sets the strength of the edge that
releases each node. Both sides are trimmed, in opposite directions: code c
turns c units on at side A and 63 - c at side B (the architecture, Section
5.2). The 6-bit up/down counter that finds the code is a model in the benches
only.

The comparator exists as a schematic, with its sizing and the sizing's
checks, and has no layout yet. Every comparator row but the area is
therefore held on the schematic, and no bench has run on an extracted
netlist. ``signoff run signoff/comparator.toml`` runs the trim, delay,
energy, offset, calibrate, kickback, low-supply and noise benches on the
schematic, and the long delay bench at the three points of its stretch
rows. The trim, residual offset and low-supply rows are met there, and
the delay and energy rows are missed (Comparator Sizing, Section 21 for
the chosen sizes, and Sections 12 to 16 for the earlier ones).
Of the stretch rows, on the chosen sizes, kickback, noise, the untrimmed
sigma and three of the six delay rows against overdrive are missed, and the
others are met (``signoff/pending``). Each bench
is also tested on a behavioural comparator. Where the covering test or run
does not exist, the table says so.

2. Findings of the Design Review
================================

The findings of the design review (Design Review of the Architecture,
Section 2) are listed in the table below with the fix that the architecture
now holds and the state of their cover.

.. list-table::
   :header-rows: 1
   :widths: 5 17 24 8 24 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covering test or run
   * - R1
     - At 0.9 V the comparator makes no decision when the input common mode
       sits at VDD/2.
     - 0.9 V, common mode 0.45 V, ss and fs at -40 C. The input pair draws
       only 2.7 to 4.5 nA/um, so the preamplifier nodes fall by less than
       0.1 V in the 10 ns evaluate phase and both outputs stay low.
     - critical
     - The common mode is an output of the sizing, placed below VDD and out of
       weak inversion. The sizing checks the preamplifier discharge at both
       ends of its window at 0.9 V, ss and fs, -40 C, and the datasheet states
       the window.
     - The sizing check of preamplifier discharge at 0.9 V, ss and fs,
       -40 C, at both ends of the common-mode window, 50 mV below and above
       the design's common mode, and at codes 0 and 63: at most 1.88 ns
       against 10 ns on the earlier sizes at 0.75 V, and 2.44 ns on the
       chosen sizes at 0.70 V. The low-supply row
       on the schematic (``lowvdd.sp``), met with no wrong decision at any
       of its 15 points at 0.9 V, and none at 0.8 V.
   * - R2
     - The trim reach spreads by 4 to 11 times over the corners, so reach,
       residual offset and step cannot all be met.
     - A full-swing clock inverter skews a preamplifier in weak inversion.
       The design review's stand-ins gave 55.6 mV at tt against 14.3 mV at fs,
       -40 C, and 18.7 mV against 1.7 mV at ss, -40 C. A 15 mV reach at the
       worst corner then forces a tt step of 1.8 to 5.5 mV.
     - critical
     - The common mode is moved out of weak inversion. The residual budget is
       one step plus 0.5 LSB of step error, so the step at tt is at most
       1.33 mV and the ratio of tt reach to least reach at most 2.8. The trim
       bench prints the MSB step at every corner.
     - The trim row on the schematic at all 15 corner and temperature
       points, met with a least reach of 19.80 mV at fs, -40 C, and the
       sizing's least reach check (18 mV, met). The reach at tt, 27 C over
       the least reach is 1.51. The sizing's sweep of all 64 codes at tt,
       27 C bounds the steps that the offset range needs (S3).
   * - R3
     - Trim arrays switched as capacitive loads break the energy row.
     - At code 32, 64 minimum PMOS units switched every cycle take 1.07 fC
       each, 82 fJ for the array alone and 131 fJ in a full stand-in, far above
       the clock path's share of the budget.
     - critical
     - The array is static and placed in series with the side inverter's
       pull-up, so its gates never switch and only junction charge is left
       (5 fJ in the energy budget).
     - The sizing's energy check by supply group at codes 0, 31, 32 and 63:
       the arrays and side inverters draw 64.6 fJ at tt, 27 C, against a
       total of 346.6 fJ and a bound of 150 fJ (unmet, see Z3). The energy
       row on the schematic (``energy.sp``), unmet at every point, from
       281 fJ at ss, -40 C to 478 fJ at ff, 125 C, and without a figure at
       ss and fs, 125 C, where no decision finishes within the 2 ns
       evaluate phase.
   * - R4
     - An ideal clock source hides the charge drawn at CLK from the energy
       bench.
     - The ideal source takes back on the falling edge what it gave on the
       rising edge. A stand-in showed 0.3 fJ net against 47.6 fJ of
       rising-edge charge times VDD.
     - major
     - Every bench drives CLK through a transistor inverter on its own supply,
       and the energy bench counts both supplies.
     - The sizing's energy deck counts the CLK pin's charge over its rising
       edge and high phase. A test with a 100 fF capacitor in place of the
       comparator gives 144.08 fJ against C V\ :sup:`2` of 144 fJ at 1.2 V.
       ``energy.sp`` drives CLK through a transistor inverter on its own
       supply and reads the pin's charge through a 0 V source, and its test
       in ``tests/test_benches.py`` checks the clock energy against
       C V\ :sup:`2` at 100 and 200 fF (144 and 288 fJ).
   * - R5
     - CI cannot finish within 60 minutes on 2 cores.
     - About 180 runs on the extracted netlist, a reset after calibration that
       restarts the counter at every search step, and 40 fault runs of the
       residual row on one core come to about 82 minutes.
     - critical
     - One transient per sample (calibrate, freeze, search without reset), a
       counter stop after its second reversal, the noise run within 120 s, and
       a budget counted in runs. The architecture, Section 8.4, allows the
       calibrate run about 100 ns of transient, where the finding asked for
       about 60 ns. Note that a walk from code 32 to code 0 takes 32 cycles,
       or 128 ns at 250 MHz, so a sample that pins at a rail does not fit.
     - ``calibrate.sp`` calibrates, freezes and searches a sample in one
       transient, and its counter freezes after its second reversal. On the
       schematic a calibrate run takes 19.7 s on average, and the noise
       bench's two runs took 88 s side by side on 2 cores (Comparator
       Sizing, Sections 13.4 and 16), where ``.ci/run`` is also timed on
       2 cores. Not built yet: the cost per run on the extracted netlist.
   * - R6
     - Calibration at 0.9 V had no clock rate.
     - At 0.9 V and tt the clock-to-output delay is 3.15 ns, longer than the
       2 ns evaluate phase at 250 MHz, so the counter would act on unresolved
       decisions.
     - minor
     - The lowvdd bench calibrates at 50 MHz.
     - The low-supply row on the schematic (``lowvdd.sp``, calibration at
       50 MHz), met with no wrong decision at any of its 15 points at
       0.9 V.

3. Cases from a Second Reading
==============================

Four more cases came from a second reading of the architecture, raised without
any simulation. S3 and S4 need only the trim array and are shown by the
stand-in run of Section 4. S1 and S2 need the comparator. Their rules are
recorded here as the rules that the delay, energy and calibrate benches
follow, and those benches cover them on the comparator's schematic. The
cases are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 17 24 8 24 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covering test or run
   * - S1
     - The delay bench and the clock-path budget use code 32, but a calibrated
       part runs at codes far from 32.
     - At the codes that release side A later, the delay at 5 mV overdrive and
       the energy may exceed their limits at ss, -40 C. This was not
       simulated when the case was raised, because the comparator was not
       built then. The stand-in of Section 4 shows only the clock-path part,
       at tt and 27 C.
     - major
     - The delay and energy benches run at codes 0, 32 and 63, each about its
       own trip point, and report the worst. The sizing budgets the clock path
       at its slowest code.
     - The sizing's delay check at codes 0, 32 and 63 and its energy check
       at codes 0, 31, 32 and 63, each about the code's own trip point. Code
       0 or 63 is the worst of both at every point run (1.741 ns and
       346.6 fJ at the worst points, unmet, see Z3 and Z4). ``delay.sp``
       and ``energy.sp`` run the same codes at all 15 points on the
       schematic and print the worst. Both rows are unmet there, the delay
       at 9 of 15 points (up to 2.12 ns at fs, 125 C) and the energy at
       every point (281 to 478 fJ).
   * - S2
     - The trim cancels the offset only at the common mode where the part was
       calibrated.
     - The trim moves the trip point by roughly (Vov/2)(dt/t_int), and t_int
       goes roughly as 1/Vov\ :sup:`2`, so the trim's effect goes roughly as
       Vov\ :sup:`3` while a threshold mismatch does not. A part calibrated at
       one common mode and moved by 20 mV inside the stated window may be left
       with more than 2 mV. This was not simulated when the case was raised,
       because the comparator was not built then.
     - major
     - After the code is frozen, the trip point is measured at both ends of
       the common-mode window on samples with large offsets. The datasheet
       states as usable only the range that holds 2 mV.
     - ``calibrate_window.sp`` searches the trip point at the frozen code
       at the common mode and at both ends of the 50 mV window, in the same
       transient (``calibrate.sp`` held these searches until the short
       benches were split off). Of the residual row's 40 samples 4 lie
       beyond 2 mV at one end, and of the 300 samples of
       ``make montecarlo`` 42 do (Comparator Sizing, Sections 13.1 and
       13.3). The binding row ``low_supply_window`` runs the low-supply
       bench at both ends of the window at 0.9 V. Not built yet: the
       datasheet that states the usable range.
   * - S3
     - Trim steps are unequal, and only the step at tt near code 32 is bounded
       by 1.33 mV.
     - The array sets pull-up strength, so the release delay goes roughly as
       1/(base + units on) and the steps grow towards the weak codes. In the
       stand-in of Section 4 the largest step is 34 times the step at code 32.
       The array_steps row judges the array's own weighted quantity, not the
       delay, so it does not see this either.
     - major
     - The 1.33 mV bound applies to the largest step over every code that the
       offset range needs, at every corner. The allowed reach ratio is derived
       from the measured delay curve, not from a straight line.
     - Physics shown by ``trim_delay.sp`` at tt and 27 C (Section 4). The
       sizing's sweep of all 64 codes at tt, 27 C checks the largest step
       over the needed codes, bracketing steps included: 1.514 mV against
       1.33 mV (unmet, with the sigma of the kit's ngspice settings). At
       other corners the step is not bounded (T4).
   * - S4
     - The TRIM sense stated in the architecture, Section 5.2, is reversed for
       a PMOS array gated directly by the bits.
     - A PMOS unit is off when its gate is at 1, so code 63 leaves only the
       base group on and releases side A latest. The trim row measures reach
       on both sides of zero and the counter exists only in the benches, so
       no row checks which way the code moves the trip point.
     - major
     - The array gates are driven by the inverted TRIM bits, on side B as
       well, so that side B still equals code 32. The port table states which
       way the INP - INN trip point moves as TRIM rises, and which way the
       counter counts when OUTP is high.
     - Sense shown by ``trim_delay.sp`` at tt and 27 C (Section 4). The trim
       bench prints no figure unless the trip points fall from code 0
       through 31 and 32 to 63, and its tests include a behavioural
       comparator of reversed sense.

4. Trim Array Stand-in
======================

4.1 Circuit
-----------

The deck ``doc/review/trim_delay.sp`` is a CMOS inverter whose PMOS source
reaches VDD through a 6-bit binary-weighted array of
sky130_fd_pr__pfet_01v8_lvt units and an always-on base group. The TRIM bits
drive the array gates directly, as the architecture draws them. Every unit is
its own instance, and the groups are built by repeating instances. The sizes
below are a plausible stand-in, not the output of the sizing.

=====================  ====================================================
Part                   Stand-in
=====================  ====================================================
Array unit             pfet_01v8_lvt, W 0.42 um, L 0.35 um
Array groups           1, 2, 4, 8, 16 and 32 units on TRIM[0] to TRIM[5]
Base group             4 units, gates at ground
Inverter pull-up       pfet_01v8_lvt, W 3.36 um, L 0.35 um
Inverter pull-down     nfet_01v8_lvt, W 0.84 um, L 0.35 um
Load                   5 fF
Input edge             1.2 V to 0 V in 20 ps
Conditions             tt, 27 C, 1.2 V
=====================  ====================================================

4.2 Run
-------

The deck sweeps all 64 codes and measures the delay from the falling input at
0.6 V to the rising output at 0.6 V. It is run from the repository root with
the command below. ngspice expands ``$PDK_ROOT`` in the ``.lib`` line, so it
must be set (``/opt/pdk`` on the machine used here). The run takes about 50 s
on one thread.

.. code-block:: sh

   ngspice -b doc/review/trim_delay.sp

The figures of Section 4.3 come from this command at commit c5d5715.

4.3 Results
-----------

The delay at selected codes is listed below, with the step from the code
below it. The deck prints all 64 codes.

======  ==========  =========
Code    Delay (ps)  Step (ps)
======  ==========  =========
0            38.84          -
1            38.89      0.050
8            39.28      0.062
16           39.86      0.081
24           40.63      0.112
31           41.58      0.155
32           41.74      0.163
33           41.91      0.172
40           43.45      0.263
48           46.43      0.491
56           53.07      1.246
60           60.91      2.571
61           64.17      3.259
62           68.45      4.284
63           74.38      5.925
======  ==========  =========

The summary figures that the deck prints are listed below.

=====================  =========
Figure                 Value
=====================  =========
``fastest_code``       0
``slowest_code``       63
``largest_step_ps``    5.925
``largest_step_code``  63
``mid_step_ps``        0.172
``step_ratio``         34.4
=====================  =========

Code 0 is the fastest and code 63 the slowest, because a bit at 1 turns its
PMOS group off. This is the reverse of the sense that the architecture states
and is case S4. With the inverted bits of the S4 fix, code c puts on the gates
exactly the voltages of code 63 - c in this run, so the table reads in reverse
and the large steps sit at the low codes.

The step grows from 0.050 ps at the strong end to 5.925 ps at the weak end.
The step into code 63 is 34 times the step from code 32 to 33
(``step_ratio``) and 36 times the step from code 31 to 32. This is case S3.
The ratio follows from the stand-in's base group and inverter, so it shows the
shape of the curve, not the figure of the project's array.

The inverter's delay at its slowest code is 1.78 times that at code 32
(74.38 ps against 41.74 ps). This is the clock-path part of case S1, at tt and
27 C only.

5. Review of the Trim Rules
===========================

The rules of S1 to S4 change the architecture, so they were given to one
further review that saw only the architecture and the specification. Its
findings are listed below. Those marked "run" rest on short stand-in
simulations at tt, 27 C and 1.2 V that are not kept in the repository, and
the others rest on reading alone. The table gives the test or run of the
project that covers each, and names what is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 17 24 8 24 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covering test or run
   * - T1
     - The release delay against code is hyperbolic (run). With inverted
       bits the early side saturates, so code 63 limits the reach on one
       side, while the largest steps sit near code 0.
     - Stand-in with a base group of 8 units: release at codes 0, 32 and 63
       of 112.4, 83.5 and 80.1 ps, so 28.9 ps of late skew against 3.4 ps of
       early skew. A comparator stand-in stopped at -14 mV on the early side
       once side A was released before the tail turned on.
     - major
     - Both sides are trimmed (B1 to B5), so the early side of one array is
       the late side of the other and the curve is odd about codes 31 and
       32. A base group of 16 flattens its ends. The trim bench prints the
       reach on each side.
     - The trim bench's ``reach_low_mv`` and ``reach_high_mv``, which agree
       within 0.05 mV at all 15 points, and the sizing's sweep of all 64
       codes at tt, 27 C (usable reach +/-21.12 mV of +/-29.82 mV). Not run:
       the sweep at other corners.
   * - T2
     - The rules of S1, S2 and S4 push CI past its 60 minutes on 2 cores.
     - About 7 minutes more for three codes in the delay and energy benches.
       Common-mode end searches in the 40 serial fault runs of the residual
       row, and a start about 31 codes off in the open-MSB fault (at least
       124 ns of counter walk), add well over the 7 minutes of margin.
     - major
     - The common-mode end searches run in the main entries and in
       characterisation, never in fault runs. Codes 0 and 63 run only the
       5 mV point. The calibrate transient is sized from the worst counter
       walk and the budget counted again.
     - The time of ``.ci/run`` on 2 cores with the comparator benches on
       the schematic (Comparator Sizing, Section 13.4). Not built yet: the
       fault entries of the residual row and every run on the extracted
       netlist.
   * - T3
     - The usable common-mode range of S2 is only a few millivolts wide (run).
     - The trip shift of a fixed 20 ps skew grows about 15 % for every 10 mV
       of common mode (3.50 mV at 0.62 V to 8.21 mV at 0.68 V), so a 10 mV
       correction drifts about 1.5 mV every 10 mV.
     - major
     - The residual row stays at the nominal common mode. The trip points at
       the window ends are printed under figures that no row binds, and the
       usable range is found by bisection in characterisation.
     - ``calibrate_window.sp``, a long bench that no binding row uses,
       prints ``trip_cm_low_mv`` and ``trip_cm_high_mv``. Over the 300
       samples of ``make montecarlo`` they run from -4.23 to +4.79 mV at
       0.70 V and from -4.05 to +3.28 mV at 0.80 V, as they did with the
       calibrate bench that held these searches before. ``make
       characterise`` runs the bench at every corner and temperature.
   * - T4
     - The step bound of S3 at every corner may be out of reach (partly run).
     - The trim sensitivity was 0.04, 0.29 and 0.6 mV/ps at a common mode of
       0.55, 0.65 and 0.75 V, so corner threshold shifts change it several
       times over, while 1.33 mV steps and a 15 mV least reach allow a spread
       of at most 2.84 even with equal steps.
     - major
     - 1.33 mV binds the step at tt, where the residual row is run. At other
       corners the step bound is derived from the 10 mV low-supply row. The
       reach ratio is the greatest over the least reach of all corners.
     - Not built yet: the sizing check of the step at every corner.
   * - T5
     - The clock-path budget and the 0.9 V discharge check still name the mid
       code (run).
     - Side A released 150 ps late added 80 ps to the decision. At 300 ps the
       trip point left a search window of 80 mV.
     - minor
     - Both checks use the slowest code, and the search window covers the
       largest reach with margin.
     - The sizing's discharge check runs codes 0 and 63, and its delay check
       codes 0, 32 and 63 about each code's own trip point. ``delay.sp``
       does the same at all 15 points on the schematic (unmet at 9 of them,
       up to 2.12 ns at fs, 125 C).
   * - T6
     - The trim sense must be shown by simulation, and the reset level of the
       outputs contradicts the port table (run).
     - Releasing side A 50 ps late moved the trip point by +14.5 mV. Single
       inverters on latch nodes held low give outputs that are high during
       reset, where the port table says low.
     - minor
     - A test checks the sign of the trip-point move against the port table,
       and the Verilog model is compared at codes 0 and 63. The output stage
       is drawn so that both outputs are low during reset.
     - ``trim.sp`` prints no figure unless the trip point falls from code 0
       through 31 and 32 to 63, the sense of the port table, and it prints
       its figures at all 15 points on the schematic. Its tests in
       ``tests/test_trim_bench.py`` include a behavioural comparator of
       reversed sense. Not built yet: the Verilog model.
   * - T7
     - The plan does not place the inverters of the trim bits.
     - Inverters on side A only leave the extracted layout unbalanced at
       code 32, where 1 ps of skew is about 0.28 mV.
     - minor
     - Matching inverters are placed on side B.
     - Not built yet: the extracted trim bench at code 32.
   * - T8
     - "The codes that the offset range needs" is not defined.
     - Of 40 samples, one beyond 3 sigma turns up in about 10 % of draws.
     - minor
     - The range is the systematic offset plus 3.5 sigma, and the bound
       applies to the nominal steps. The nominal curve is measured about
       zero input and already holds the systematic offset, so the sizing
       needs it usable over 3.5 sigma either side of zero.
     - The sizing's checks of the offset range (23.28 mV against 21.12 mV of
       usable reach on each side, unmet) and of the largest step over the
       needed codes (1.514 mV, unmet), with sigma from 30 mismatch samples
       drawn with the kit's ngspice settings.

The review found these parts sound: energy must be judged at the slowest code
(a stand-in rose from 66.1 fJ at zero skew to 77.3 fJ at 600 ps), the two
overdrive signs gave delays within 5 ps so one sign per code is enough, the
inverted bits mend a real contradiction and keep the open-MSB fault
observable, and the reach ratio is better derived from the measured curve.

6. Findings of the Sizing
=========================

The sizing of the comparator raised the findings below. They come from quick
schematic runs at 1.2 V without mismatch, most of them exploratory runs that
are not kept in the repository. The figures of the chosen sizes are those of
the sizing report.

.. list-table::
   :header-rows: 1
   :widths: 5 17 24 8 24 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covering test or run
   * - Z1
     - The trim array is a charge reservoir on the node between it and the
       side inverter's PMOS, so the code hardly moves the release.
     - With a 1 um precharge switch the release edge is set by charge
       sharing from that node, and the reach at tt was under 1 mV.
     - critical
     - A 10 um precharge switch and long, weak trim units (L 2 um) make the
       edge depend on the array's current. This costs the energy of Z3.
     - The trim row on the schematic and the sizing's reach check.
   * - Z2
     - Trim units gated by drivers of their own were kicked unequally at each
       release, so the steps were not monotonic.
     - Code 31 released side A earlier than code 32 (trip point -1.34 mV at
       code 31 against 0 at 32, at tt, 27 C).
     - major
     - Every on-gate reaches ground through one shared node, so all are
       kicked alike. Monotonic at the five sizing points.
     - The trim bench fails a run whose trip points do not fall from code 0
       through 32 to 63. Not built yet: a step check over every code.
   * - Z3
     - The energy row cannot hold at any size that meets the offset checks.
     - The chosen sizes draw 346.6 fJ at tt, 27 C and 478.0 fJ at ff, 125 C
       against 150 fJ. The held precharge switches (113 fJ at tt) and the
       latch tail's current through the reset devices (102 fJ) both last
       as long as the release delay, which the trim needs. The leanest
       attempt (the study's variant G) drew 178.8 fJ at tt and 303.4 fJ at
       fs, 125 C, with an offset sigma of 28 mV.
     - critical
     - None found in this topology. Four attempts are recorded in the
       Comparator Sizing report, and the row stays pending with its best
       figures. The tail timing of the architecture (Section 5.4) would
       remove part of the held-switch current and is not built.
     - The sizing's energy checks at tt, 27 C and ff and fs, 125 C (unmet)
       and the pending row of the sizing.
   * - Z4
     - The delay row is missed at every size tried.
     - At ss, -40 C the chosen sizes decide in 1.741 ns at code 0 and
       1.709 ns at code 32, against 1.3 ns on the schematic. A stronger
       latch tail gave 1.54 ns and made the latch metastable near the trip
       point (Z7).
     - major
     - None found; as for Z3.
     - The sizing's delay checks at ss and sf, -40 C (unmet).
   * - Z5
     - Short static drivers leak a large share of the energy at 125 C.
     - The bit drivers and trim inverters of 0.42 by 0.35 um leaked about
       4.5 uA at fs, 125 C, or 21.7 fJ a decision, counted on VDD.
     - major
     - The static drivers are 1 um long, and the share fell to about
       1 fJ.
     - The "bit drivers and LOW holder" group of the sizing's energy split.
   * - Z6
     - At fs, 125 C the chosen sizes make no decision within the 2 ns
       evaluate phase at 250 MHz, while the sizing's delay points are cold.
     - With 10 mV of input about the trip point, neither of two decisions
       was made at any of codes 0, 31, 32 and 63. The slow pfets release the
       large precharge gates late: side A's gate reached only 0.88 V 800 ps
       after the clock edge in an exploratory run.
     - critical
     - The sizing's delay check also runs fs at 125 C and reports a phase
       without a decision as unmet. No size that keeps the offset checks
       was found to mend it.
     - The sizing's energy check at fs, 125 C (no value, unmet) and its
       delay check at fs, 125 C.
   * - Z7
     - A latch that is metastable for longer than the trim bench's 6 ns
       window near the trip point leaves the row without a figure.
     - With a latch tail of 3 fingers, steps within 0.05 mV of the trip
       point stayed undecided at ff and fs, 125 C and at codes 26 and 44 of
       the sweep at tt, 27 C, so the bench printed no reach.
     - major
     - That size set is not chosen. The bench still treats an undecided
       step as a failed search, as the architecture requires, so a latch
       this slow fails the row rather than passing it.
     - The attempt ``fast_latch`` of the Comparator Sizing report.
   * - Z8
     - Twelve mismatch samples do not rank size sets.
     - Over seeds 1 to 12, size sets that differ only in finger counts gave
       sigmas from 3.3 to 8.7 mV, because the netlist's device count moves
       the random draws between devices. With 30 seeds the chosen sizes
       give 6.65 mV and the offset budget 7.31 mV. The kit's ngspice
       settings (compatibility mode hsa) also move the draws: without them
       the same seeds gave 5.76 mV, and other samples than signoff's runs.
     - minor
     - The sizing uses seeds 1 to 30 with the kit's ngspice settings, as
       signoff does, and reports the budget's root sum of squares beside
       the measured sigma.
     - The sizing's offset figures, and its check of the offset bench's
       sigma over the same seeds (ratio 1.000, the same trip point at
       every seed).

7. Review of Both-Sided Trim
============================

The change of the trim to both sides (architecture, Section 5.2) was given
to one further review that saw only the specification, the plan and the
study, and ran short schematic simulations of the study's variant G (Design
Review of the Architecture, Section 5). Its findings are listed below with
the test or run of this sizing that covers them.

.. list-table::
   :header-rows: 1
   :widths: 5 17 24 8 24 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covering test or run
   * - B1
     - The offset range that sizes the trim came from the input pair alone,
       about four to five times too small.
     - Variant G's untrimmed sigma at tt, 27 C was 29.2 mV over 20 samples,
       against 4.98 mV predicted from the pair. A 6-bit trim with steps of at
       most 1.33 mV spans at most +/-42 mV.
     - critical
     - The sizing finds sigma from 30 mismatch samples of the whole
       comparator and keeps a budget by device group. The second stage and
       the preamplifier's gain into it were sized for offset.
     - The sizing's offset run: 27.95 mV for variant G and 6.65 mV for the
       chosen sizes, with a budget of 21.52 and 7.31 mV. The offset range
       checks are unmet by 2.2 mV, and still open (Comparator Sizing,
       Section 10).
   * - B2
     - Energy was budgeted at tt, 27 C only.
     - Variant G drew 174 fJ at tt, 27 C and 272 to 297 fJ at fs, 125 C,
       counting the CLK pin's charge.
     - critical
     - The 150 fJ bound applies at tt, 27 C and at ff and fs, 125 C, at all
       four codes, split by supply group.
     - The sizing's energy checks (unmet, see Z3). The split matches the
       single-supply run within 0.0012 % at tt and ff. The energy bench
       judges all 15 points on the schematic (unmet at every point).
   * - B3
     - With both sides trimmed, the residual row does not catch the open-MSB
       fault.
     - Side A's MSB gates tied to VDD: code 31 at +0.07 mV, code 32 at
       +31.9 mV, steps of at most 1.5 mV from +10.3 to -11.7 mV.
     - major
     - The trim bench's sense check spans the MSB carry and allows one step
       of its bisection between codes 31 and 32.
     - Tests of the trim bench with a behavioural comparator whose code 32
       trips 5 mV, 0.15 mV and two steps above code 31 (no figure), and one
       step above it (figures printed). Not built yet: the planted fault
       and its three entries.
   * - B4
     - The steps near codes 0 and 63 are steep, so the usable reach is about
       half the reach.
     - Variant G at tt, 27 C: steps from code 0 of 4.30 mV down to 1.17 mV,
       usable reach +/-17.2 mV out of +/-35.6 mV.
     - major
     - The step bound includes the steps that bracket each end of the
       offset range, and a base group of 16 flattens the ends.
     - The sizing's sweep of all 64 codes: usable reach +/-21.12 mV out of
       +/-29.82 mV for the chosen sizes, and the largest needed step of
       1.514 mV (unmet).
   * - B5
     - The CI budget overran its fault line.
     - At 29.5 s a calibrate run, the MSB fault's 40 residual runs take
       19.7 minutes on one core.
     - major
     - Calibrate transients end when their search converges, and the table
       is measured again on the extracted netlist.
     - ``calibrate.sp`` ends each transient when its last search has
       converged. A run on the schematic took 19.7 s on average with the
       window-end searches (Comparator Sizing, Section 13.4), and 15.1 s on
       average in a 2-core CI run without them, since they moved to
       ``calibrate_window.sp`` (Comparator Sizing, Section 17). The sizing's
       own checks run outside CI (``make sizing``). Not built yet: the
       planted fault and the table measured again on the extracted netlist.

8. Findings from the Built Layouts
==================================

A check of the built GDS by connectivity, made as a new user of the library
would make it, found the gates of each side of every pair cell from their
poly nets and compared their gate-area centroids. The finding and its cover
are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 17 24 8 24 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covering test or run
   * - L1
     - The latch pair is not in common centroid, and the README's drawn
       orders did not match the layouts.
     - ``latchpair_nmos`` and ``latchpair_pmos`` were drawn in one row as
       D A A B B D, with the centroids of A and B 1260 nm apart. The
       second stage dominates the untrimmed offset (B1), and a gradient
       across 1.26 um adds offset that no simulation shows. The README
       claimed ABAB for the latch and ABBA over BAAB for every diffpair,
       which holds only for ``diffpair_nmos_wide``.
     - major
     - The latch pair is drawn as two rows in the diffpair's order, the
       second the complement of the first, with an end dummy on S at each
       row end. Only an even number of units a side can be drawn, so the
       shipped latch points are 2 units of 0.5 um a side (the same 2 um),
       and the comparator's area estimate draws its one unit of 1 um as two
       of 0.5 um. The README states the drawn order of every pair cell,
       and that the small and input diffpairs and the latch pairs are in
       common centroid only over their two rows.
     - ``python -m lustrum check`` compares the gate-area centroids of the
       matched devices of every diffpair, latchpair and mirror cell, found
       by connectivity from the GDS, against 5 nm (tests in
       ``tests/test_centroid.py``). Every shipped pair and mirror cell
       measures 0.0 nm. The planted fault ``latch_unit_moved`` of
       ``signoff/primitives.toml`` draws the latch's second row as a copy
       of the first, and the check fails it.

9. Review of Short Benches, the CI Budget and the Release-Path Study
====================================================================

The split of the benches into short decks for the rows and long decks for
the datasheet, the CI budget that follows from it, and the plan to study the
release path by its energy at the worst corner were given to one further
review that saw only the specification, the plan, the lock and the
release-timing study, and worked by reading (Design Review of the
Architecture, Section 6). Its findings are listed below with their cover.

.. list-table::
   :header-rows: 1
   :widths: 5 17 24 8 24 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covering test or run
   * - C1
     - A residual fault entry that runs only at a release either fails
       every CI run or hides its miss.
     - With ``release = true`` CI does not plant the entry, so a pending row
       that lists its miss covers nothing and signoff fails the run, while
       removing the row prints the miss nowhere, and a later landing can
       undo a catch unseen.
     - high
     - The residual entry of the open-MSB fault runs in every CI run, first
       among the faults, and release 0.3 is not cut while it misses.
     - Not built yet: the ``[[fault]]`` entry on ``spec:residual_offset``,
       which the issue that builds the trim and latch faults adds with the
       comparator's layout (Comparator 9).
   * - C2
     - The release-path study could declare the energy row out of reach
       from a core that is over budget on its own.
     - The study's plain core drew 185.1 fJ at fs, 125 C with 16.8 mV of
       sigma, 35.1 fJ over the 150 fJ schematic bound before any trim,
       while the reference core drew 127.5 fJ there with about 6 mV.
     - high
     - The untrimmed core is settled first, to at most the reference's
       141.6 fJ at fs, 125 C on the project's benches, a sigma near 6 mV
       and a delay within 1.38 ns at ss, -40 C. The release path's budget
       is 150 fJ less that figure, a point without a decision is a miss,
       and the out-of-reach outcome needs three new attempts on that core
       with a lower bound on the release path's energy.
     - The reference attempt ``reference_core`` and the settled core
       ``settled_core`` in the Comparator Sizing report, Section 19, from
       ``python -m lustrum size --checks --attempt NAME``. The ranking
       table of release paths is not built yet; the issue that studies the
       release path (Comparator 7) adds it.
   * - C3
     - Offset and delay against overdrive could drift without any CI
       output.
     - With the sizing's checks outside CI and the delay row at 5 mV only,
       a landing that raised the untrimmed sigma or slowed decisions at
       small overdrive would pass every row while the 40 calibrate samples
       stayed within the usable reach.
     - high
     - The offset bench and its ramp stay in CI, and the untrimmed sigma of
       the 40 calibrate samples and the delay at 1 and 50 mV beyond the
       trip point are printed through stretch rows.
     - Stretch rows of ``signoff/comparator.toml``: ``untrimmed_offset``
       and ``untrimmed_offset_ramp`` (offset bench, tt, 27 C),
       ``untrimmed_sigma`` (sigma of ``calibrate.untrimmed_mv`` over the
       residual row's 40 samples), and ``delay_1mv`` and ``delay_50mv``
       with their ``_cold`` and ``_hot`` rows (``delay_overdrive.sp`` at
       tt, 27 C, ss, -40 C and fs, 125 C).
   * - C4
     - The CI table could not hold the residual fault entry.
     - pytest took about 450 s against a 4 minute line, two fault entries
       fail on the trim row, the faults run after the main checks one core
       each, and the residual entry alone takes about 20 minutes, so the
       table summed to about 58 minutes.
     - medium
     - The sizing's checks run outside CI (``make sizing``), each fault
       runs the narrowest command that shows its catch, the rows use short
       benches, pytest's slow cases are made cheaper, the fault line is
       priced as the residual entry on one core after the main checks, and
       each fault's build remakes only the comparator.
     - The time of ``.ci/run`` on 2 cores in each closing note, and the
       bench costs of the Comparator Sizing report, Section 17. Not built
       yet: the comparator's fault entries (Comparator 8 and 9).
   * - C5
     - The common-mode window at 0.9 V lost its only checks, and the
       datasheet could keep a stale window.
     - The discharge check at both window ends and the window-end trip
       points now run outside CI, while a core of lower tail current
       lowers the pair's current at the low end of the window at 0.9 V,
       ss, -40 C, and the low-supply row runs only at the nominal common
       mode.
     - medium
     - A binding row of the project's own runs the low-supply bench at both
       ends of the window at 0.9 V, ss and fs, -40 C, the datasheet states
       that window, and it carries a digest of the extracted netlist so
       that a test lists it as stale.
     - The binding row ``low_supply_window`` of
       ``signoff/comparator.toml`` (common mode 50 mV below and above the
       design's level), judged
       on the schematic in every run. Not built yet: the datasheet and its
       staleness test (Comparator 10).

10. Review of the Energy Accounting and the Choice of the Design
================================================================

The plan's account of where the trimmed comparator's energy goes, the rule
by which the layout's sizes are chosen (architecture, Sections 5.2 and 5.5)
and the CI budget before the layout (Section 8.4) were given to one further
review that saw only the specification, the plan, the Comparator Sizing
report's Sections 19 and 20 and the open-items list, and worked by reading
(Design Review of the Architecture, Section 7). Its findings are listed
below with their cover.

.. list-table::
   :header-rows: 1
   :widths: 5 17 24 8 24 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covering test or run
   * - D1
     - The core was settled at a common mode that the trim cannot use.
     - At 0.65 V two 1 um switches a side reached 1.7 mV at ss, -40 C. At
       the benches' 0.75 V the same core has 9.16 mV of sigma (latch pfet
       pair 8.53 mV), an offset range near 33 mV, against at most 16.2 mV
       of usable reach over fourteen attempts, and the residual row's worst
       samples lay 22 to 28 mV out.
     - high
     - The common mode is a size of the design, which ``make build`` writes
       with the netlist and every bench and sizing deck reads, and the core
       is re-settled for sigma at levels between 0.65 and 0.75 V, with its
       figures stated at its own level.
     - The core attempts ``level_core``, ``reset_core``,
       ``reset_tail_core``, ``reset_level_core`` and ``reset_wide_core``
       at 0.70 and 0.72 V, run whole by ``python -m lustrum size --checks
       --attempt NAME`` (Comparator Sizing report, Section 21.1), and the
       tests that the build writes the chosen common mode beside the
       netlist and that every run takes it (``tests/test_attempts.py``,
       ``tests/test_runs.py``).
   * - D2
     - The choice rule left energy and delay ungated and rewarded points
       with no decision.
     - ``broad_trim`` passes residual (1.734 mV), trim (16.0 mV), settling
       and area estimate (1862 um2), but is over 1.6 ns at 11 of 15 points
       and makes no decision at 3 energy points, so its worst printed
       energy (403.4 fJ) beat ``flat_trim``'s 478 fJ only because its
       worst points printed nothing.
     - Every binding row counts, a point with no decision is a miss, the
       rows that extraction moves count at the sizing's shares (18 mV of
       reach, 1.3 ns, 150 fJ), and candidates rank by rows met, then worst
       energy, then delay.
     - The choice table of the Comparator Sizing report, Section 21.4,
       from the rows run on each candidate's schematic by ``signoff sim``.
   * - D3
     - The schematic shares lay below the plan's own floor and bound.
     - The floor alone exceeds three group budgets at fs, 125 C (buffers
       33.7 against 20 fJ, latch tail 34.0 against 30, precharge 42.9
       against 40), the release group's 20 fJ lies under its own 23 to
       29 fJ bound, and the core takes 1.250 of the 1.3 ns share, so the
       sizing checks could never pass and would hold release 0.2 even with
       both rows met after extraction.
     - high
     - The 50 fJ and 0.3 ns wiring estimates are replaced by the wiring
       share measured on the first layout, and the schematic shares become
       each limit less it, split between the measured floor and the release
       path.
     - Not built yet: the measured wiring share and the new split
       (Comparator 12).
   * - D4
     - The energy accounting left out the trim drivers that the settling
       check needs.
     - Only attempts with L 0.35 drivers and a 4 um LOW holder settle, and
       they draw 44.1 fJ at fs, 125 C against 1.2 fJ, 25.1 fJ of it
       leakage (``settled_trim`` 334.4 fJ against ``wide_release``'s
       291.3 fJ, other groups equal).
     - high
     - The trim drivers are a fifth group in every comparison, which is
       made among attempts that settle, so the figure to beat is
       ``middle_trim``'s 313.1 fJ.
     - Not built yet: the five-group split (Comparator 12).
   * - D5
     - The comparator's sign-off already overran its CI line on the
       schematic.
     - The spec check took 1378 s at ab7770a on the schematic against a
       22 minute line meant for the extracted netlist. At the planned ratio
       of about 1.5 per run, the main checks take about 34 minutes and the
       residual fault entry 20, over 60 minutes with the rest.
     - high
     - The extracted per-run cost must come down to about today's
       schematic cost, by run cost and never by a row, corner, sample or
       fault, before the layout's rows count as met in CI.
     - Not built yet: the ratio of extracted to schematic cost per bench
       and ``.ci/run`` on 2 cores with the layout (Comparator 8).
