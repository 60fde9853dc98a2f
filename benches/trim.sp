comparator trip point at the trim codes 0, 31, 32 and 63
* ==============================================================================
* trim.sp    Trim reach and MSB step by trip-point bisection
* ==============================================================================
* Each code's trip point is found by bisection of the differential input to
* 0.05 mV. Every step is one transient from the reset state through a clock
* edge as at 250 MHz. The clock then stays high for up to 6 ns and the run
* stops as soon as one output passes 80 % of the supply, because within
* 0.1 mV of the trip point the latch can take longer than the 2 ns evaluate
* phase to resolve, and a late decision is still the trip point's. A search whose ends do not decide each its own
* way, or any step still undecided at the read, prints no figure. Sources are changed with alter, which keeps the sample's
* mismatch, and every tran opens a new plot, so the values that the loops
* carry are kept in shell variables.

.param vcm = {min(0.8, vdd - 0.1)}

* supplies, the clock driver on its own
VDD vdd 0 {vdd}
VSS vss 0 0
VDDCLK vddclk 0 {vdd}
VCLKIN clkin 0 pulse({vdd} 0 0.2n 20p 20p 10n 20n)
XCN clk clkin 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XCP clk clkin vddclk vddclk sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35

* inputs about the common mode, and the trim code
VCM cm 0 {vcm}
VIDP inp cm 0
VIDN cm inn 0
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
set failed = 0
op
let supply = v(vdd)
set supply = "$&supply"
let level = 0.8 * supply
set decided = "$&level"

foreach code 0 31 32 63
  let value = $code
  let level = $supply * (value - 2 * floor(value / 2))
  alter VT0 dc = $&level
  let level = $supply * (floor(value / 2) - 2 * floor(value / 4))
  alter VT1 dc = $&level
  let level = $supply * (floor(value / 4) - 2 * floor(value / 8))
  alter VT2 dc = $&level
  let level = $supply * (floor(value / 8) - 2 * floor(value / 16))
  alter VT3 dc = $&level
  let level = $supply * (floor(value / 16) - 2 * floor(value / 32))
  alter VT4 dc = $&level
  let level = $supply * floor(value / 32)
  alter VT5 dc = $&level

  * both ends of the window must decide, each its own way; the window is
  * a little off centre so that no step lands on exactly zero input
  set low = -0.2
  set high = 0.2001
  foreach end $low $high
    let half = $end / 2
    alter VIDP dc = $&half
    alter VIDN dc = $&half
    delete all
    stop when v(outp) > $decided
    stop when v(outn) > $decided
    tran 10p 6.25n
    let last = length(v(outp)) - 1
    let swing = v(outp)[last] - v(outn)[last]
    let wrong = ((swing * $end) lt 0) + (abs(swing) lt (0.5 * $supply))
    if wrong gt 0
      echo "trim: code $code does not decide at $end V"
      set failed = 1
    end
  end

  * bisection
  repeat 13
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    let half = $middle / 2
    alter VIDP dc = $&half
    alter VIDN dc = $&half
    delete all
    stop when v(outp) > $decided
    stop when v(outn) > $decided
    tran 10p 6.25n
    let last = length(v(outp)) - 1
    let swing = v(outp)[last] - v(outn)[last]
    if abs(swing) lt (0.5 * $supply)
      echo "trim: code $code undecided at $middle V"
      set failed = 1
    end
    if swing gt 0
      set high = $middle
    else
      set low = $middle
    end
  end
  let trip = 500 * ($low + $high)
  set trip = "$&trip"
  echo "trim: code $code trip $trip mV"
  if $code = 0
    set trip0 = $trip
  end
  if $code = 31
    set trip31 = $trip
  end
  if $code = 32
    set trip32 = $trip
  end
  if $code = 63
    set trip63 = $trip
  end
end

* the trip point must fall as TRIM rises, as the port table states
let sense = ($trip0 gt $trip32) * ($trip32 gt $trip63)
if sense eq 0
  echo "trim: the trip point does not fall from code 0 through 32 to 63"
  set failed = 1
end

if $failed = 0
  let reach_mv = $trip0
  if -1 * $trip63 < $trip0
    let reach_mv = -1 * $trip63
  end
  let msb_step_mv = abs($trip32 - $trip31)
  print reach_mv
  print msb_step_mv
end
.endc
.end
