comparator release of the preamplifier nodes against code for sizing
* ==============================================================================
* release.sp    Clock edge to the release of side A at codes 0, 32, 63
* ==============================================================================
* Side A is counted released when PA reaches 70 % of the supply, where the
* precharge switch is nearly off. Its delay from the clock edge is printed for each
* code, with side B's at the mid code for reference.

.param vcm = {min(0.8, vdd - 0.1)}

VDD vdd 0 {vdd}
VSS vss 0 0
VDDCLK vddclk 0 {vdd}
VCLKIN clkin 0 pulse({vdd} 0 0.2n 20p 20p 10n 20n)
XCN clk clkin 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XCP clk clkin vddclk vddclk sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35

VCM cm 0 {vcm}
VIDP inp cm 0.005
VIDN cm inn 0.005
VT0 trim0 0 0
VT1 trim1 0 0
VT2 trim2 0 0
VT3 trim3 0 0
VT4 trim4 0 0
VT5 trim5 0 0

XDUT vdd vss clk inp inn outp outn trim5 trim4 trim3 trim2 trim1 trim0 comparator
COUTP outp 0 10f
COUTN outn 0 10f

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"

* code 0 (all bits low), then 32, then 63
tran 5p 4n
let half = 0.5 * $supply
let released = 0.7 * $supply
meas tran edge when v(clk)=half rise=1
meas tran side_a when v(xdut.pa)=released rise=1
meas tran side_b when v(xdut.pb)=released rise=1
let release_0_ps = 1e12 * (side_a - edge)
let release_b_ps = 1e12 * (side_b - edge)
print release_0_ps
print release_b_ps

alter VT5 dc = $supply
tran 5p 4n
let half = 0.5 * $supply
let released = 0.7 * $supply
meas tran edge when v(clk)=half rise=1
meas tran side_a when v(xdut.pa)=released rise=1
let release_32_ps = 1e12 * (side_a - edge)
print release_32_ps

alter VT0 dc = $supply
alter VT1 dc = $supply
alter VT2 dc = $supply
alter VT3 dc = $supply
alter VT4 dc = $supply
tran 5p 4n
let half = 0.5 * $supply
let released = 0.7 * $supply
meas tran edge when v(clk)=half rise=1
meas tran side_a when v(xdut.pa)=released rise=1
let release_63_ps = 1e12 * (side_a - edge)
print release_63_ps
.endc
.end
