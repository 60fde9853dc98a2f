* ==============================================================================
* kit_stand_in.spice    Level-1 stand-ins for the two kit transistors
* ==============================================================================
* Included by spice.run(..., library=STAND_IN) in place of the kit's model
* library, for cases in which the kit plays no part in what is shown. These
* are a behavioural comparator behind the testbench's clock inverter (nfet
* w=2 l=0.35, pfet w=4 l=0.35), and mirror and array cells whose figure is
* worked out by hand for a square-law device.
* Both subcircuits take w and l in um, as the kit's do, and ignore any other
* instance parameter (nf, ad, mult and the rest). There is no mismatch and no
* corner, and the kit's .option scale is not set, so w and l are scaled to
* metres here.
*
* VTO and LAMBDA were fitted to the kit's tt drain currents at W = 2 um
* (nfet) and 4 um (pfet), L = 0.35 um, |VGS| of 0.6, 0.9 and 1.2 V and |VDS|
* of 0.6 and 1.2 V. KP and the drain capacitance, which stands for the
* junction, were then set to meet the kit's clock inverter edges below, and
* the gate overlap gives the Miller coupling. At |VGS| = |VDS| = 1.2 V the
* drain currents are 245 uA (nfet, kit 261 uA) and 289 uA (pfet, kit 261 uA).
*
* The clock inverter's edges (input edge 20 ps, 1.2 V, 27 C) were measured
* on both, from the input crossing half the supply, in ps:
*
*   load     kit delay   stand-in delay   kit 10-90 %   stand-in 10-90 %
*   1 fF     23 / 27     24 / 28          25 / 15       33 / 32
*   10 fF    50 / 53     46 / 52          76 / 56       84 / 83
*   100 fF   278 / 269   251 / 282        581 / 464     597 / 586
*
* Each pair is the rising / falling output edge.

.subckt sky130_fd_pr__nfet_01v8_lvt d g s b w=1 l=1
M1 d g s b stand_in_nfet w={w * 1e-6} l={l * 1e-6}
CD d b {w * 0.5e-15}
.model stand_in_nfet nmos level=1
+ vto    = 0.43
+ kp     = 125e-6
+ lambda = 0.13
+ cgso   = 0.3e-9
+ cgdo   = 0.3e-9
.ends

.subckt sky130_fd_pr__pfet_01v8_lvt d g s b w=1 l=1
M1 d g s b stand_in_pfet w={w * 1e-6} l={l * 1e-6}
CD d b {w * 0.5e-15}
.model stand_in_pfet pmos level=1
+ vto    = -0.28
+ kp     = 44e-6
+ lambda = 0.3
+ cgso   = 0.3e-9
+ cgdo   = 0.3e-9
.ends
