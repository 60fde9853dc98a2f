comparator preamplifier discharge time for sizing
* ==============================================================================
* discharge.sp    Clock edge to the slower preamplifier node at half supply
* ==============================================================================
* One evaluate phase at 50 MHz (10 ns) with +10 mV of input at the given
* code. A node that does not cross half the supply fails the measure and the
* run. cm_shift moves the built design's common mode to an end of its window.

.param cm_shift = 0
.param code = 32

* supplies, the clock driver on its own
VDD vdd 0 {vdd}
VSS vss 0 0
VDDCLK vddclk 0 {vdd}
VCLKIN clkin 0 pulse({vdd} 0 0.2n 20p 20p 9.98n 20n)
XCN clk clkin 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XCP clk clkin vddclk vddclk sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35

* inputs about the common mode, and the trim code
VCM cm 0 {vcm + cm_shift}
VIDP inp cm 0.005
VIDN cm inn 0.005
VT0 trim0 0 {vdd * (code - 2 * floor(code / 2))}
VT1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
VT2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
VT3 trim3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
VT4 trim4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
VT5 trim5 0 {vdd * floor(code / 32)}

XDUT vdd vss clk inp inn outp outn trim5 trim4 trim3 trim2 trim1 trim0 comparator
COUTP outp 0 10f
COUTN outn 0 10f

.control
set num_threads=1
tran 10p 10.2n
let half = 0.5 * v(vdd)[0]
meas tran edge when v(clk)=half rise=1
meas tran fall_a when v(xdut.da)=half fall=1
meas tran fall_b when v(xdut.db)=half fall=1
let discharge_ns = 1e9 * (fall_b - edge)
if fall_a > fall_b
  let discharge_ns = 1e9 * (fall_a - edge)
end
print discharge_ns
.endc
.end
