comparator kickback into 1 kOhm sources
* ==============================================================================
* kickback.sp    Input disturbance with each input behind 1 kOhm
* ==============================================================================
* Each input pin is driven from an ideal source at the common mode through 1
* kOhm, with the sources 10 mV apart so that every decision goes one way. The
* clock runs three cycles at 250 MHz, and the third, from one rising edge to
* the next, is read. kickback_mv is the greatest excursion of either pin from
* its own source over that cycle, with the sources apart by +10 and by -10 mV
* in two transients. Code 32. No figure is printed when neither output decides
* in the read cycle.

* supplies, the clock driver on its own
VDD vdd 0 {vdd}
VSS vss 0 0
VDDCLK vddclk 0 {vdd}
VCLKIN clkin 0 pulse({vdd} 0 0.2n 20p 20p 1.98n 4n)
XCN clk clkin 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XCP clk clkin vddclk vddclk sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35

* sources about the common mode, each behind 1 kOhm
VCM cm 0 {vcm}
VSP sourcep cm 5m
VSN sourcen cm -5m
RSP sourcep inp 1k
RSN sourcen inn 1k

* code 32
VHIGH high 0 {vdd}
VLOW low 0 0

XDUT vdd vss clk inp inn outp outn high low low low low low comparator
COUTP outp 0 10f
COUTN outn 0 10f

.control
set num_threads=1
set failed = 0
set worst = 0
foreach half 5m -5m
  alter VSP dc = $half
  alter VSN dc = -$half
  tran 10p 12.2n
  let middle = 0.5 * v(vdd)[0]

  * the third cycle, rising edge to rising edge, at the run's own points
  let read = (time ge 8.2e-9) * (time le 12.2e-9)
  let highp = vecmax(v(inp) * read - 10 * (1 - read))
  let lowp = vecmin(v(inp) * read + 10 * (1 - read))
  let highn = vecmax(v(inn) * read - 10 * (1 - read))
  let lown = vecmin(v(inn) * read + 10 * (1 - read))
  let decidedp = vecmax(v(outp) * read)
  let decidedn = vecmax(v(outn) * read)
  let excursions = vector(4)
  let excursions[0] = highp - v(sourcep)[0]
  let excursions[1] = v(sourcep)[0] - lowp
  let excursions[2] = highn - v(sourcen)[0]
  let excursions[3] = v(sourcen)[0] - lown
  let greatest = 1000 * vecmax(excursions)
  echo "kickback: sources $half V from the common mode each, greatest excursion $&greatest mV"
  if greatest gt $worst
    set worst = "$&greatest"
  end

  * a decision must be made in the read cycle
  if (decidedp lt middle) and (decidedn lt middle)
    echo "kickback: no decision in the read cycle with sources $half V from the common mode"
    set failed = 1
  end
end
if $failed = 0
  let kickback_mv = $worst
  print kickback_mv
end
.endc
.end
