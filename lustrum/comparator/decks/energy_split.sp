comparator energy per decision by supply group
* ==============================================================================
* energy_split.sp    Energy by supply group over alternating decisions
* ==============================================================================
* Four cycles at 250 MHz, the input alternating overdrive either side of
* vtrip. The last two cycles are counted: the charge from VDD, and the charge
* into the CLK pin over each rising edge and high phase, read through a 0 V
* source at the pin. The driver's own supply is not counted, and the pin's
* charge is not counted while the clock is low, because the driver takes it
* back then. The comparator is the split variant of the schematic, whose
* supply groups have pins of their own. VDD keeps the bodies, the bit drivers
* and the LOW holder.

.param code = 32
.param vtrip = 0
.param overdrive = 0.01
.param period = 4n

* supplies, the clock driver on its own
VDD vdd 0 {vdd}
VPRE vpre 0 {vdd}
VREL vrel 0 {vdd}
VLAT vlat 0 {vdd}
VBUF vbuf 0 {vdd}
VCLK vclk 0 {vdd}
VSS vss 0 0
VDDCLK vddclk 0 {vdd}
VCLKIN clkin 0 pulse({vdd} 0 0.2n 20p 20p {period / 2 - 20p} {period})
XCN clkdrv clkin 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XCP clkdrv clkin vddclk vddclk sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
VCLKPIN clkdrv clk 0

* inputs about the common mode, and the trim code
VCM cm 0 {vcm}
* the sign changes in the middle of each reset phase, as in the energy bench
VIDP inp cm pulse({(vtrip + overdrive) / 2} {(vtrip - overdrive) / 2} {period * 0.8} 20p 20p
+ {period - 20p} {2 * period})
VIDN cm inn pulse({(vtrip + overdrive) / 2} {(vtrip - overdrive) / 2} {period * 0.8} 20p 20p
+ {period - 20p} {2 * period})
VT0 trim0 0 {vdd * (code - 2 * floor(code / 2))}
VT1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
VT2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
VT3 trim3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
VT4 trim4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
VT5 trim5 0 {vdd * floor(code / 32)}

XDUT vdd vss clk inp inn outp outn trim5 trim4 trim3 trim2 trim1 trim0 vpre vrel vlat vbuf vclk
+ comparator
COUTP outp 0 10f
COUTN outn 0 10f

.control
set num_threads=1
tran 10p 16.2n
meas tran charge_vdd integ i(VDD) from=8.2n to=16.2n
meas tran charge_pre integ i(VPRE) from=8.2n to=16.2n
meas tran charge_rel integ i(VREL) from=8.2n to=16.2n
meas tran charge_lat integ i(VLAT) from=8.2n to=16.2n
meas tran charge_buf integ i(VBUF) from=8.2n to=16.2n
meas tran charge_clk integ i(VCLK) from=8.2n to=16.2n
meas tran charge_pin_1 integ i(VCLKPIN) from=8.2n to=10.2n
meas tran charge_pin_2 integ i(VCLKPIN) from=12.2n to=14.2n
meas tran decided_1 find v(outp) at=10.1n
meas tran decided_2 find v(outn) at=14.1n
let supply = v(vdd)[0]
let clock_fj = 1e15 * supply * (charge_pin_1 + charge_pin_2) / 2
let scale = -1e15 * supply / 2
let precharge_fj = scale * charge_pre
let release_fj = scale * charge_rel
let latch_fj = scale * charge_lat
let buffer_fj = scale * charge_buf
let clock_inverter_fj = scale * charge_clk
let other_fj = scale * charge_vdd
let energy_fj = precharge_fj + release_fj + latch_fj + buffer_fj + clock_inverter_fj + other_fj + clock_fj
let decisions = (decided_1 gt 0.5 * supply) + (decided_2 gt 0.5 * supply)
print precharge_fj
print release_fj
print latch_fj
print buffer_fj
print clock_inverter_fj
print other_fj
print clock_fj
print energy_fj
print decisions
.endc
.end
