comparator trip point at every code of a range
* ==============================================================================
* sweep.sp    Trip point by bisection at codes code_first to code_last
* ==============================================================================
* The bisection is that of the trim bench: 13 halvings of a 0.4 V window to
* 0.05 mV, one transient from reset through a clock edge each, stopped once
* an output passes 80 % of the supply. Codes are read from the parameters
* through two sources, because a .control script cannot read a .param. A code
* whose window ends do not decide each its own way, or with a step still
* undecided, is named on a line of its own and prints no trip point.

.param code_first = 0
.param code_last = 63

* supplies, the clock driver on its own
VDD vdd 0 {vdd}
VSS vss 0 0
VDDCLK vddclk 0 {vdd}
VCLKIN clkin 0 pulse({vdd} 0 0.2n 20p 20p 10n 20n)
XCN clk clkin 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XCP clk clkin vddclk vddclk sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35

* code range
VFIRST first 0 {code_first}
VLAST final 0 {code_last}
RFIRST first 0 1meg
RLAST final 0 1meg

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
op
let supply = v(vdd)
set supply = "$&supply"
let level = 0.8 * supply
set decided = "$&level"
let value = v(first)
set code = "$&value"
let value = v(final)
set final = "$&value"

while $code <= $final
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
  set good = 1

  * window ends, a little off centre so that no step lands on zero input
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
      echo "sweep: code $code does not decide at $end V"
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
    stop when v(outp) > $decided
    stop when v(outn) > $decided
    tran 10p 6.25n
    let last = length(v(outp)) - 1
    let swing = v(outp)[last] - v(outn)[last]
    if abs(swing) lt (0.5 * $supply)
      echo "sweep: code $code undecided at $middle V"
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
    echo "sweep: code $code trip $&trip mV"
  end
  let value = $code + 1
  set code = "$&value"
end
.endc
.end
