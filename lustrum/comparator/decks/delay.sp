comparator clock-to-output delay beyond a given trip point
* ==============================================================================
* delay.sp    Clock edge to output at the overdrive either side of vtrip
* ==============================================================================
* Two evaluate phases as at 250 MHz: the first at vtrip + overdrive, so OUTP
* rises, the second at vtrip - overdrive, so OUTN rises. The input moves in
* the middle of the reset phase. Each output's level is read 10 ps before the
* clock input rises and printed as decided_high or decided_low (1 or 0). A
* delay is measured and printed only for a phase that decided, so a phase in
* which the output never rises prints no delay and no error.

.param vcm = {min(0.75, vdd - 0.1)}
.param code = 32
.param vtrip = 0
.param overdrive = 0.005

* supplies, the clock driver on its own
VDD vdd 0 {vdd}
VSS vss 0 0
VDDCLK vddclk 0 {vdd}
VCLKIN clkin 0 pulse({vdd} 0 0.2n 20p 20p 1.98n 4n)
XCN clk clkin 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XCP clk clkin vddclk vddclk sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35

* inputs about the common mode, and the trim code
VCM cm 0 {vcm}
VIDP inp cm pwl(0 {(vtrip + overdrive) / 2} 3.2n {(vtrip + overdrive) / 2}
+ 3.22n {(vtrip - overdrive) / 2})
VIDN cm inn pwl(0 {(vtrip + overdrive) / 2} 3.2n {(vtrip + overdrive) / 2}
+ 3.22n {(vtrip - overdrive) / 2})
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
tran 5p 6.2n
let half = 0.5 * v(vdd)[0]
meas tran edge_high when v(clk)=half rise=1
meas tran edge_low when v(clk)=half rise=2

* level at the end of each phase
meas tran level_high find v(outp) at=2.19n
meas tran level_low find v(outn) at=6.19n
let decided_high = level_high gt half
let decided_low = level_low gt half
print decided_high
print decided_low

* crossings of the decided phases
* A crossing is looked for only where the output ended high, because a
* failed measure prints an error line and the run would be lost.
if decided_high
  meas tran rise_high when v(outp)=half rise=1 from=0.2n to=2.19n
  let delay_high_ns = 1e9 * (rise_high - edge_high)
  print delay_high_ns
end
if decided_low
  meas tran rise_low when v(outn)=half rise=1 from=4.2n to=6.19n
  let delay_low_ns = 1e9 * (rise_low - edge_low)
  print delay_low_ns
end
.endc
.end
