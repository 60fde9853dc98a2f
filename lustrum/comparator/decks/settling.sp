comparator trip point in the first decision after a code step
* ==============================================================================
* settling.sp    Trip point after a code step within one reset phase
* ==============================================================================
* The clock runs at 250 MHz from the reset state: three evaluate phases
* rise at 0.2, 4.2 and 8.2 ns, each reset phase lasting 2 ns. The trim code
* is code_from from the operating point on, and it steps to code_to in 20 ps
* at the start of the reset phase before the third evaluate phase, at
* 6.2 ns. The third phase's decision is read, and the clock stays high
* after 8.2 ns for up to 6 ns, because near the trip point the latch can
* take longer than the phase to resolve. The input is held through all
* three cycles.
*
* The trip point of that decision is found by 13 halvings of a window of
* 40 mV about zero input, to one step of 0.0049 mV, first with the step
* (stepped_mv) and then with the code at code_to from the start (settled_mv).
* step_error_mv is stepped_mv less settled_mv. A search prints no trip point
* when an end of the window does not decide its own way or a halving is
* still undecided, and then no figure is printed. Sources are changed with
* alter, and every tran opens a new plot, so the values that the loops
* carry are kept in shell variables.

.param code_from = 31
.param code_to = 32

* supplies, the clock driver on its own; the driver inverts clkin
VDD vdd 0 {vdd}
VSS vss 0 0
VDDCLK vddclk 0 {vdd}
VCLKIN clkin 0 pwl(0 {vdd} 0.19n {vdd} 0.21n 0 2.19n 0 2.21n {vdd} 4.19n {vdd} 4.21n 0
+ 6.19n 0 6.21n {vdd} 8.19n {vdd} 8.21n 0)
XCN clk clkin 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XCP clk clkin vddclk vddclk sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35

* the outputs counted only in the third evaluate phase, for the stop
BREADP readp 0 V = (time > 8.3e-9) ? v(outp) : 0
BREADN readn 0 V = (time > 8.3e-9) ? v(outn) : 0

* codes read from the parameters through two sources, because a .control
* script cannot read a .param
VFROM from 0 {code_from}
VTO to 0 {code_to}
RFROM from 0 1meg
RTO to 0 1meg

* inputs about the common mode
VCM cm 0 {vcm}
VIDP inp cm 0
VIDN cm inn 0

* trim bits: each steps from the bit of code_from (start) to the bit of
* code_to (final) at 6.2 ns
VT0 trim0 0 pwl(0 0 6.2n 0 6.22n 0)
VT1 trim1 0 pwl(0 0 6.2n 0 6.22n 0)
VT2 trim2 0 pwl(0 0 6.2n 0 6.22n 0)
VT3 trim3 0 pwl(0 0 6.2n 0 6.22n 0)
VT4 trim4 0 pwl(0 0 6.2n 0 6.22n 0)
VT5 trim5 0 pwl(0 0 6.2n 0 6.22n 0)

XDUT vdd vss clk inp inn outp outn trim5 trim4 trim3 trim2 trim1 trim0 comparator
COUTP outp 0 10f
COUTN outn 0 10f

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"
let level = 0.8 * supply
set decided = "$&level"
let value = v(from)
set from = "$&value"
let value = v(to)
set to = "$&value"
set failed = 0

* kind 1 is the search with the step and kind 0 the one without
foreach kind 1 0
  if $kind = 1
    set start = $from
    set search = stepped
  else
    set start = $to
    set search = settled
  end

  * each bit from its level at the start code to its level at code_to
  let first = $start
  let final = $to
  let a = $supply * (first - 2 * floor(first / 2))
  let b = $supply * (final - 2 * floor(final / 2))
  alter @VT0[pwl] = [ 0 $&a 6.2n $&a 6.22n $&b ]
  let a = $supply * (floor(first / 2) - 2 * floor(first / 4))
  let b = $supply * (floor(final / 2) - 2 * floor(final / 4))
  alter @VT1[pwl] = [ 0 $&a 6.2n $&a 6.22n $&b ]
  let a = $supply * (floor(first / 4) - 2 * floor(first / 8))
  let b = $supply * (floor(final / 4) - 2 * floor(final / 8))
  alter @VT2[pwl] = [ 0 $&a 6.2n $&a 6.22n $&b ]
  let a = $supply * (floor(first / 8) - 2 * floor(first / 16))
  let b = $supply * (floor(final / 8) - 2 * floor(final / 16))
  alter @VT3[pwl] = [ 0 $&a 6.2n $&a 6.22n $&b ]
  let a = $supply * (floor(first / 16) - 2 * floor(first / 32))
  let b = $supply * (floor(final / 16) - 2 * floor(final / 32))
  alter @VT4[pwl] = [ 0 $&a 6.2n $&a 6.22n $&b ]
  let a = $supply * floor(first / 32)
  let b = $supply * floor(final / 32)
  alter @VT5[pwl] = [ 0 $&a 6.2n $&a 6.22n $&b ]
  set good = 1

  * window ends, a little off centre so that no step lands on zero input
  set low = -0.02
  set high = 0.02001
  foreach end $low $high
    let half = $end / 2
    alter VIDP dc = $&half
    alter VIDN dc = $&half
    delete all
    stop when v(readp) > $decided
    stop when v(readn) > $decided
    tran 10p 14.2n
    let last = length(v(outp)) - 1
    let swing = v(outp)[last] - v(outn)[last]
    let wrong = ((swing * $end) lt 0) + (abs(swing) lt (0.5 * $supply))
    if wrong gt 0
      echo "settling: $search search does not decide at $end V"
      set good = 0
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
    stop when v(readp) > $decided
    stop when v(readn) > $decided
    tran 10p 14.2n
    let last = length(v(outp)) - 1
    let swing = v(outp)[last] - v(outn)[last]
    if abs(swing) lt (0.5 * $supply)
      echo "settling: $search search undecided at $middle V"
      set good = 0
    end
    if swing gt 0
      set high = $middle
    else
      set low = $middle
    end
  end
  if $good = 1
    let trip = 500 * ($low + $high)
    if $kind = 1
      set stepped = "$&trip"
    else
      set settled = "$&trip"
    end
    echo "settling: $search trip $&trip mV"
  else
    set failed = 1
  end
end

* figures
if $failed = 0
  let stepped_mv = $stepped
  let settled_mv = $settled
  let step_error_mv = $stepped - $settled
  print stepped_mv
  print settled_mv
  print step_error_mv
end
.endc
.end
