comparator charge per decision for sizing
* ==============================================================================
* energy.sp    Supply and clock charge over alternating decisions
* ==============================================================================
* Four cycles at 250 MHz with the input alternating +10 mV and -10 mV at the
* mid code. The charge from VDD and from the clock driver's own supply over
* the last two cycles, times the supply, gives the energy per decision.

.param vcm = {min(0.8, vdd - 0.1)}
.param period = 4n

VDD vdd 0 {vdd}
VSS vss 0 0
VDDCLK vddclk 0 {vdd}
VCLKIN clkin 0 pulse({vdd} 0 0.2n 20p 20p {period / 2 - 20p} {period})
XCN clk clkin 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XCP clk clkin vddclk vddclk sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35

VCM cm 0 {vcm}
VIDP inp cm pulse(0.005 -0.005 0.1n 20p 20p {period - 20p} {2 * period})
VIDN cm inn pulse(0.005 -0.005 0.1n 20p 20p {period - 20p} {2 * period})
VT0 trim0 0 0
VT1 trim1 0 0
VT2 trim2 0 0
VT3 trim3 0 0
VT4 trim4 0 0
VT5 trim5 0 {vdd}

XDUT vdd vss clk inp inn outp outn trim5 trim4 trim3 trim2 trim1 trim0 comparator
COUTP outp 0 10f
COUTN outn 0 10f

.control
set num_threads=1
tran 10p 16.2n
meas tran charge_vdd integ i(VDD) from=8.2n to=16.2n
meas tran charge_clock integ i(VDDCLK) from=8.2n to=16.2n
let energy_fj = -1e15 * v(vdd)[0] * (charge_vdd + charge_clock) / 2
let clock_fj = -1e15 * v(vdd)[0] * charge_clock / 2
print energy_fj
print clock_fj
.endc
.end
