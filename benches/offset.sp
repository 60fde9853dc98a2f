comparator offset by bisection at code 32, with a ramp cross-check
* ==============================================================================
* offset.sp    Untrimmed offset by bisection, and by a slow input ramp
* ==============================================================================
* The trip point at code 32, the code that the calibration starts from, is
* found as in the trim bench: 13 halvings of a 0.4 V window of the
* differential input, to one step of 0.049 mV. Each step is one transient
* from the reset state through a clock edge, with the clock held high for up
* to 6 ns and the run stopped once an output passes 80 % of the supply,
* because near the trip point the latch can take longer than the 2 ns
* evaluate phase of 250 MHz. offset_mv is that trip point. The trim bench
* prints the trip point at code 31 (trip_31_mv) beside it.
*
* The ramp then runs the clock at 250 MHz and moves the input slowly across
* the decision at code 32, one decision a cycle in one transient, as the
* calibration loop sees it. The input rises by 0.05 mV a cycle, from 1 mV
* below the bisection's trip point to 1 mV above it. Each cycle's outputs are
* read 20 ps before the clock falls. The cycles must read low, then at most
* ten undecided, then high. Near the trip point the latch does not resolve
* within the 2 ns phase, so a few cycles there read undecided: at tt, 27 C the
* nominal schematic gave five. ramp_offset_mv is the mid point between the
* input at the clock edge of the last low cycle and that of the first high
* one, and ramp_band_mv the span of input between those two edges. A deck is
* not told its corner, so the ramp runs at every corner.
*
* No figure is printed when an end of the bisection window does not decide
* its own way, when a bisection step is undecided, or when the ramp's cycles
* do not read as above. Sources are changed with alter, which keeps the
* sample's mismatch.

* supplies, the clock driver on its own
VDD vdd 0 {vdd}
VSS vss 0 0
VDDCLK vddclk 0 {vdd}
VCLKIN clkin 0 pulse({vdd} 0 0.2n 20p 20p 10n 20n)
XCN clk clkin 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XCP clk clkin vddclk vddclk sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35

* differential input level + slope * time about the common mode
VCM cm 0 {vcm}
VLEVEL level 0 0
VSLOPE slope 0 0
BIDP inp cm V = 0.5 * (v(level) + v(slope) * time)
BIDN cm inn V = 0.5 * (v(level) + v(slope) * time)

* trim code, one bit a source
VCODE code 0 32
BT0 trim0 0 V = {vdd} * (v(code) - 2 * floor(v(code) / 2))
BT1 trim1 0 V = {vdd} * (floor(v(code) / 2) - 2 * floor(v(code) / 4))
BT2 trim2 0 V = {vdd} * (floor(v(code) / 4) - 2 * floor(v(code) / 8))
BT3 trim3 0 V = {vdd} * (floor(v(code) / 8) - 2 * floor(v(code) / 16))
BT4 trim4 0 V = {vdd} * (floor(v(code) / 16) - 2 * floor(v(code) / 32))
BT5 trim5 0 V = {vdd} * floor(v(code) / 32)

XDUT vdd vss clk inp inn outp outn trim5 trim4 trim3 trim2 trim1 trim0 comparator
COUTP outp 0 10f
COUTN outn 0 10f

.control
set num_threads=1
set failed = 0
set bottom = -0.2
set top = 0.2001
set halvings = 13
op
let supply = v(vdd)
set supply = "$&supply"
let level = 0.8 * supply
set decided = "$&level"

foreach code 32
  alter VCODE dc = $code

  * both ends of the window must decide, each its own way
  set low = $bottom
  set high = $top
  foreach end $low $high
    alter VLEVEL dc = $end
    delete all
    stop when v(outp) > $decided
    stop when v(outn) > $decided
    tran 10p 6.25n
    let last = length(v(outp)) - 1
    let swing = v(outp)[last] - v(outn)[last]
    let wrong = ((swing * $end) lt 0) + (abs(swing) lt (0.5 * $supply))
    if wrong gt 0
      echo "offset: code $code does not decide at $end V"
      set failed = 1
    end
  end

  * bisection
  repeat $halvings
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alter VLEVEL dc = $middle
    delete all
    stop when v(outp) > $decided
    stop when v(outn) > $decided
    tran 10p 6.25n
    let last = length(v(outp)) - 1
    let swing = v(outp)[last] - v(outn)[last]
    if abs(swing) lt (0.5 * $supply)
      echo "offset: code $code undecided at $middle V"
      set failed = 1
    end
    if swing gt 0
      set high = $middle
    else
      set low = $middle
    end
  end
  let trip = ($low + $high) / 2
  set trip$code = "$&trip"
  let trip = 1000 * trip
  set trip = "$&trip"
  echo "offset: code $code trip $trip mV"
end

* ramp at code 32, one decision a cycle at 250 MHz
set period = 4e-9
set cycles = 41
set rise = 5e-5
* every tran and linearize opens a new plot, so the ramp's values are kept
* in shell variables
let start = $trip32 - 20 * $rise
set start = "$&start"
let slope = $rise / $period
set slope = "$&slope"
alter VCODE dc = 32
alter VLEVEL dc = $start
alter VSLOPE dc = $slope
alter @VCLKIN[pulse] = [ $supply 0 0.2n 20p 20p 1.98n $period ]
delete all
let stop = 0.2e-9 + $cycles * $period
tran 10p $&stop
linearize v(outp) v(outn)
let half = 0.5 * $supply
let lastlow = -1
let firsthigh = -1
let undecided = 0
let wrong = 0
let cycle = 0
repeat $cycles
  * the clock rises 0.2 ns into each cycle and falls 2 ns later
  let read = floor((cycle * $period + 2.2e-9 - 20e-12) / 10e-12 + 0.5)
  let high = v(outp)[read] gt half
  let low = v(outn)[read] gt half
  if high and low
    let wrong = wrong + 1
  end
  if low
    if firsthigh ge 0
      let wrong = wrong + 1
    end
    let lastlow = cycle
  end
  if high
    if firsthigh lt 0
      let firsthigh = cycle
    end
  end
  if (high + low) eq 0
    let undecided = undecided + 1
  end
  let cycle = cycle + 1
end
let gap = firsthigh - lastlow - 1
if (wrong gt 0) or (lastlow lt 0) or (firsthigh lt 0) or (gap gt 10) or (undecided ne gap)
  echo "offset: the ramp does not read low, then high"
  set failed = 1
end

* figures
if $failed = 0
  let offset_mv = 1000 * $trip32
  let edges = 0.2e-9 + $period * (lastlow + firsthigh) / 2
  let ramp_offset_mv = 1000 * ($start + $slope * edges)
  let ramp_band_mv = 1000 * $rise * (firsthigh - lastlow)
  print offset_mv
  print ramp_offset_mv
  print ramp_band_mv
end
.endc
.end
