comparator trip point at the trim codes 0, 31, 32 and 63
* ==============================================================================
* trim.sp    Trim reach and MSB step by trip-point bisection
* ==============================================================================
* Each code's trip point is found by 13 halvings of a 0.4 V window of the
* differential input, which resolves it to one step of 0.049 mV. Every step
* is one transient from the reset state through a clock edge as at 250 MHz.
* The clock then stays high for up to 6 ns and the run stops as soon as one
* output passes 80 % of the supply, because within 0.1 mV of the trip point
* the latch can take longer than the 2 ns evaluate phase to resolve, and a
* late decision is still the trip point's. Sources are changed with alter,
* which keeps the sample's mismatch, and every tran opens a new plot, so the
* values that the loops carry are kept in shell variables.
*
* The trip point must fall from code 0 to code 31 and from code 32 to code
* 63. Codes 31 and 32 lie on either side of zero skew and can trip within one
* step of each other, so code 31 may read up to one step below code 32 but no
* further. The reach is taken from zero input on each side (reach_high_mv is
* the trip point at code 0, reach_low_mv is minus the trip point at code 63),
* so a systematic offset shortens one side, and reach_mv is the lesser of the
* two. msb_step_mv is the step between codes 31 and 32, and trip_31_mv and
* trip_32_mv are their trip points. No figure is printed when the trip point
* does not fall, when code 32 trips more than one step above code 31, when an
* end of the window does not decide its own way, or when any step is still
* undecided at the read.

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
set bottom = -0.2
set top = 0.2001
set halvings = 13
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
  set low = $bottom
  set high = $top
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
  repeat $halvings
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

* fall on each side of the MSB carry
let fall = $trip0 gt $trip31
if fall eq 0
  echo "trim: the trip point does not fall from code 0 to code 31"
  set failed = 1
end
let fall = $trip32 gt $trip63
if fall eq 0
  echo "trim: the trip point does not fall from code 32 to code 63"
  set failed = 1
end

* Code 31 may read one step below code 32. Readings differ by whole steps,
* give or take rounding in the sixth digit, so the bound is set halfway to
* the second step.
let resolution = 1000 * ($top - $bottom) / 2^$halvings
let rise = $trip32 - $trip31
if rise gt 1.5 * resolution
  echo "trim: code 32 trips more than one step above code 31"
  set failed = 1
end

* figures
if $failed = 0
  let reach_high_mv = $trip0
  let reach_low_mv = 0 - $trip63
  let reach_mv = reach_high_mv
  if reach_low_mv lt reach_high_mv
    let reach_mv = reach_low_mv
  end
  let msb_step_mv = abs($trip32 - $trip31)
  let trip_31_mv = $trip31
  let trip_32_mv = $trip32
  print reach_mv
  print reach_high_mv
  print reach_low_mv
  print msb_step_mv
  print trip_31_mv
  print trip_32_mv
end
.endc
.end
