comparator static current by supply group in reset and after a decision
* ==============================================================================
* leakage.sp    Static supply current of each group, both clock phases
* ==============================================================================
* The split variant of the schematic is held in reset for 20 ns, then the
* clock rises with 50 mV on the input and stays high for 20 ns, long past
* the decision. Each group's current is averaged over the last nanosecond of
* each phase, where every node has settled, so it is the static current.
* The leakage energy of a group is what those currents draw at 250 MHz, half
* the 4 ns period in each phase. VDD keeps the bodies, the bit drivers and
* the LOW holder.

.param code = 32
.param drive = 0.05

* supplies, the clock driver on its own
VDD vdd 0 {vdd}
VPRE vpre 0 {vdd}
VREL vrel 0 {vdd}
VLAT vlat 0 {vdd}
VBUF vbuf 0 {vdd}
VCLK vclk 0 {vdd}
VSS vss 0 0
VDDCLK vddclk 0 {vdd}
VCLKIN clkin 0 pwl(0 {vdd} 20n {vdd} 20.02n 0)
XCN clk clkin 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XCP clk clkin vddclk vddclk sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35

* inputs about the common mode, and the trim code
VCM cm 0 {vcm}
VIDP inp cm {drive / 2}
VIDN cm inn {drive / 2}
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
tran 10p 40n
meas tran final_outp find v(outp) at=39.9n
let supply = v(vdd)[0]

* static current in reset, then after the decision
meas tran other_reset avg i(VDD) from=19n to=20n
meas tran other_decided avg i(VDD) from=39n to=40n
meas tran precharge_reset avg i(VPRE) from=19n to=20n
meas tran precharge_decided avg i(VPRE) from=39n to=40n
meas tran release_reset avg i(VREL) from=19n to=20n
meas tran release_decided avg i(VREL) from=39n to=40n
meas tran latch_reset avg i(VLAT) from=19n to=20n
meas tran latch_decided avg i(VLAT) from=39n to=40n
meas tran buffer_reset avg i(VBUF) from=19n to=20n
meas tran buffer_decided avg i(VBUF) from=39n to=40n
meas tran clock_inverter_reset avg i(VCLK) from=19n to=20n
meas tran clock_inverter_decided avg i(VCLK) from=39n to=40n

* in nA, and fJ a decision at 250 MHz, half the 4 ns period in each phase
let other_reset_na = -1e9 * other_reset
let other_decided_na = -1e9 * other_decided
let other_fj = 1e15 * supply * 2e-9 * (other_reset_na + other_decided_na) * 1e-9
let precharge_reset_na = -1e9 * precharge_reset
let precharge_decided_na = -1e9 * precharge_decided
let precharge_fj = 1e15 * supply * 2e-9 * (precharge_reset_na + precharge_decided_na) * 1e-9
let release_reset_na = -1e9 * release_reset
let release_decided_na = -1e9 * release_decided
let release_fj = 1e15 * supply * 2e-9 * (release_reset_na + release_decided_na) * 1e-9
let latch_reset_na = -1e9 * latch_reset
let latch_decided_na = -1e9 * latch_decided
let latch_fj = 1e15 * supply * 2e-9 * (latch_reset_na + latch_decided_na) * 1e-9
let buffer_reset_na = -1e9 * buffer_reset
let buffer_decided_na = -1e9 * buffer_decided
let buffer_fj = 1e15 * supply * 2e-9 * (buffer_reset_na + buffer_decided_na) * 1e-9
let clock_inverter_reset_na = -1e9 * clock_inverter_reset
let clock_inverter_decided_na = -1e9 * clock_inverter_decided
let clock_inverter_fj = 1e15 * supply * 2e-9 * (clock_inverter_reset_na + clock_inverter_decided_na) * 1e-9
let leakage_fj = other_fj + precharge_fj + release_fj + latch_fj + buffer_fj + clock_inverter_fj
let decisions = final_outp gt 0.5 * supply
print other_reset_na
print other_decided_na
print other_fj
print precharge_reset_na
print precharge_decided_na
print precharge_fj
print release_reset_na
print release_decided_na
print release_fj
print latch_reset_na
print latch_decided_na
print latch_fj
print buffer_reset_na
print buffer_decided_na
print buffer_fj
print clock_inverter_reset_na
print clock_inverter_decided_na
print clock_inverter_fj
print leakage_fj
print decisions
.endc
.end
