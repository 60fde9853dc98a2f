comparator in-situ calibration by the 6-bit up/down counter
* ==============================================================================
* calibrate.sp    Counter calibration, then trip points at the frozen code
* ==============================================================================
* One transient per sample, never reset, because a reset would restart the
* counter. Each step halts the run 0.3 ns after the clock falls, reads what
* the counter sampled on that edge, alters the sources and resumes.
*
* The trip point at code 32 is searched first with the counter held, then
* the counter runs at 250 MHz with both inputs at the common mode until it
* freezes, and the trip point at the frozen code is searched at the common
* mode and at both ends of its window. A search checks both ends of a 4 mV
* bracket (32 mV at code 32), widens it fourfold on a wrong end, and halves
* it to 0.05 mV. Searches run on a clock that stays high 3 ns, because within
* about 0.2 mV of the trip point the latch does not resolve in the 2 ns phase
* of 250 MHz. A search step that still reads undecided, or no trip point
* within 0.2 V, prints no figure.
*
* The counter follows the decision that it samples, as the hardware would, so
* an output that has not risen by the clock edge counts up. Such decisions
* are counted in undecided. They cannot fail the run, because the nominal
* schematic's first decision lies 0.17 mV from its trip point and is one of
* them. A walk in which no decision resolves, both outputs high, or a counter
* that has not frozen after 97 decisions (the longest walk: 32 down, 63 up
* and the freeze) prints no figure.

.param vcm = {min(0.75, vdd - 0.1)}
.param window = 0.05

* supplies, the clock driver on its own
VDD vdd 0 {vdd}
VSS vss 0 0
VDDCLK vddclk 0 {vdd}
VCLKIN clkin 0 pulse({vdd} 0 0.2n 20p 20p 2.98n 5n)
XCN clk clkin 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XCP clk clkin vddclk vddclk sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35

* differential input level about the common mode
VCM cm 0 {vcm}
VLEVEL level 0 0
BIDP inp cm V = 0.5 * v(level)
BIDN cm inn V = 0.5 * v(level)

* the counter, held at 32 until enabled, on the clock pin
VEN en 0 0
XCOUNT clk en outp outn trim5 trim4 trim3 trim2 trim1 trim0 cfrozen cerror csampledp
+ csampledn updown6
VWINDOW cmwindow 0 {window}

XDUT vdd vss clk inp inn outp outn trim5 trim4 trim3 trim2 trim1 trim0 comparator
COUTP outp 0 10f
COUTN outn 0 10f

.subckt updown6 ck en p n q5 q4 q3 q2 q1 q0 frz err sp sn
* sampling clock, enable and decisions to logic
Ain [ck en p n] [kck ken kp kn] cnt_adc
Ack kck kckb cnt_inv
* down when OUTP is high, up otherwise, and both high is an error
Au kp ku cnt_inv
Afb frz_q frzb cnt_inv
Aact [ken frzb] kact cnt_and
Aboth [kp kn] kboth cnt_and
Abad [kact kboth] kbad cnt_and
Abb kboth kbothb cnt_inv
* rails, reversals and the stop
Azero [q0_q q1_q q2_q q3_q q4_q q5_q] kzero cnt_nor
Afull [q0_q q1_q q2_q q3_q q4_q q5_q] kfull cnt_and
Ar1 [kp kzero] kr1 cnt_and
Ar2 [ku kfull] kr2 cnt_and
Arail [kr1 kr2] krail cnt_or
Adx [kp dir_q] kdx cnt_xor
Arev [has_q kdx] krev cnt_and
As1 [krev rev_q] ks1 cnt_and
Astop [krail ks1] kstop cnt_or
Arb krail krailb cnt_inv
Astep [kact krailb kbothb] kstep cnt_and
Afs [kact kstop] kfs cnt_and
Afrz [frz_q kfs kbad] frz_d cnt_or
Aerr [err_q kbad] err_d cnt_or
Aab kact kactb cnt_inv
Ad1 [kact kp] kd1 cnt_and
Ad2 [kactb dir_q] kd2 cnt_and
Adir [kd1 kd2] dir_d cnt_or
Ahas [has_q kact] has_d cnt_or
Ar1a [kact krev] kr1a cnt_and
Arev1 [rev_q kr1a] rev_d cnt_or
* bit i toggles when the bits below are all 0 going down, all 1 going up
Alo2 [q0_b q1_b] lo2 cnt_and
Alo3 [q0_b q1_b q2_b] lo3 cnt_and
Alo4 [q0_b q1_b q2_b q3_b] lo4 cnt_and
Alo5 [q0_b q1_b q2_b q3_b q4_b] lo5 cnt_and
Ahi2 [q0_q q1_q] hi2 cnt_and
Ahi3 [q0_q q1_q q2_q] hi3 cnt_and
Ahi4 [q0_q q1_q q2_q q3_q] hi4 cnt_and
Ahi5 [q0_q q1_q q2_q q3_q q4_q] hi5 cnt_and
Ac1a [kp q0_b] c1a cnt_and
Ac1b [ku q0_q] c1b cnt_and
Ac1 [c1a c1b] c1 cnt_or
Ac2a [kp lo2] c2a cnt_and
Ac2b [ku hi2] c2b cnt_and
Ac2 [c2a c2b] c2 cnt_or
Ac3a [kp lo3] c3a cnt_and
Ac3b [ku hi3] c3b cnt_and
Ac3 [c3a c3b] c3 cnt_or
Ac4a [kp lo4] c4a cnt_and
Ac4b [ku hi4] c4b cnt_and
Ac4 [c4a c4b] c4 cnt_or
Ac5a [kp lo5] c5a cnt_and
Ac5b [ku hi5] c5b cnt_and
Ac5 [c5a c5b] c5 cnt_or
At1 [kstep c1] t1 cnt_and
At2 [kstep c2] t2 cnt_and
At3 [kstep c3] t3 cnt_and
At4 [kstep c4] t4 cnt_and
At5 [kstep c5] t5 cnt_and
Ax0 [q0_q kstep] q0_d cnt_xor
Ax1 [q1_q t1] q1_d cnt_xor
Ax2 [q2_q t2] q2_d cnt_xor
Ax3 [q3_q t3] q3_d cnt_xor
Ax4 [q4_q t4] q4_d cnt_xor
Ax5 [q5_q t5] q5_d cnt_xor
* state on the falling clock edge, from code 32
Ar_q0 q0_d kckb NULL NULL q0_q q0_b cnt_ff0
Ar_q1 q1_d kckb NULL NULL q1_q q1_b cnt_ff0
Ar_q2 q2_d kckb NULL NULL q2_q q2_b cnt_ff0
Ar_q3 q3_d kckb NULL NULL q3_q q3_b cnt_ff0
Ar_q4 q4_d kckb NULL NULL q4_q q4_b cnt_ff0
Ar_q5 q5_d kckb NULL NULL q5_q q5_b cnt_ff1
Ar_frz frz_d kckb NULL NULL frz_q NULL cnt_ff0
Ar_err err_d kckb NULL NULL err_q NULL cnt_ff0
Ar_dir dir_d kckb NULL NULL dir_q NULL cnt_ff0
Ar_has has_d kckb NULL NULL has_q NULL cnt_ff0
Ar_rev rev_d kckb NULL NULL rev_q NULL cnt_ff0
Ar_sp kp kckb NULL NULL sp_q NULL cnt_ff0
Ar_sn kn kckb NULL NULL sn_q NULL cnt_ff0
* logic to analog
Aout [q5_q q4_q q3_q q2_q q1_q q0_q frz_q err_q sp_q sn_q] [q5 q4 q3 q2 q1 q0 frz err sp sn] cnt_dac
.model cnt_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model cnt_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)
.model cnt_ff0 d_dff(ic=0 clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model cnt_ff1 d_dff(ic=1 clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model cnt_and d_and(rise_delay=1p fall_delay=1p)
.model cnt_or d_or(rise_delay=1p fall_delay=1p)
.model cnt_nor d_nor(rise_delay=1p fall_delay=1p)
.model cnt_xor d_xor(rise_delay=1p fall_delay=1p)
.model cnt_inv d_inverter(rise_delay=1p fall_delay=1p)
.ends updown6

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"
let vcm = v(cm)
set vcm = "$&vcm"
let window = v(cmwindow)
set window = "$&window"

* every tran opens a new plot, so the loop's vectors are made after it
set first = 3.2e-9
let halt = $first + 0.3e-9
save v(outp) v(outn) v(cfrozen) v(cerror) v(csampledp) v(csampledn) v(trim0) v(trim1) v(trim2)
+ v(trim3) v(trim4) v(trim5)
stop when time > $&halt
tran 20p 10u

let supply = $supply
let half = 0.5 * supply
let vcm = $vcm
let window = $window
let resolution = 5e-5
let limit = 0.2
let failed = 0

* clocks, as pulse width and period of the driver's input
let slowwidth = 2.98e-9
let slowperiod = 5e-9
let fastwidth = 1.98e-9
let fastperiod = 4e-9
let period = slowperiod

* next clock fall, where the counter samples
let next = $first
let read = 0.3e-9
let next = next + period

let decisions = 0
let undecided = 0
let code = 32
let trips = vector(5)

* phases: 0 code 32, 1 calibration, 2 frozen code, 3 and 4 window ends
let phase = 0
while phase lt 5
  if failed gt 0
    break
  end

  if phase eq 1
    * calibration at 250 MHz, both inputs at the common mode
    let last = next - period
    let delay = last + 2e-9
    alter VLEVEL dc = 0
    alter VCM dc = $&vcm
    alter VEN dc = $&supply
    alter @VCLKIN[pulse] = [ $&supply 0 $&delay 20p 20p $&fastwidth $&fastperiod ]
    let period = fastperiod
    let next = delay + 20e-12 + fastwidth
    let frozen = 0
    while (frozen lt 0.5) and (decisions lt 97)
      delete all
      let halt = next + read
      stop when time > $&halt
      resume
      let next = next + period
      let decisions = decisions + 1
      let last = length(v(cfrozen)) - 1
      let frozen = v(cfrozen)[last] gt half
      let high = v(csampledp)[last] gt half
      let low = v(csampledn)[last] gt half
      let undecided = undecided + ((high + low) eq 0)
      let code = (v(trim0)[last] gt half) + 2 * (v(trim1)[last] gt half)
      + + 4 * (v(trim2)[last] gt half) + 8 * (v(trim3)[last] gt half)
      + + 16 * (v(trim4)[last] gt half) + 32 * (v(trim5)[last] gt half)
      echo "calibrate: decision $&decisions code $&code"
      if v(cerror)[last] gt half
        echo "calibrate: both outputs high at decision $&decisions"
        let failed = 1
        break
      end
    end
    if frozen lt 0.5
      echo "calibrate: the counter has not frozen after $&decisions decisions"
      let failed = 1
    end
    if undecided eq decisions
      echo "calibrate: no decision resolved during the walk"
      let failed = 1
    end

    * back to the search clock
    let last = next - period
    let delay = last + 2e-9
    alter @VCLKIN[pulse] = [ $&supply 0 $&delay 20p 20p $&slowwidth $&slowperiod ]
    let period = slowperiod
    let next = delay + 20e-12 + slowwidth
  else
    * trip-point search
    let centre = 0
    let width = 16e-3
    let cm = vcm
    if phase ge 2
      let width = 2e-3
    end
    if phase eq 3
      let cm = vcm - window
      let centre = trips[2]
    end
    if phase eq 4
      let cm = vcm + window
      let centre = trips[2]
    end
    alter VCM dc = $&cm
    let low = centre - width
    let high = centre + width
    let needlow = 1
    let needhigh = 1
    while (high - low) gt resolution
      if needlow gt 0
        let level = low
      else
        if needhigh gt 0
          let level = high
        else
          let level = (low + high) / 2
        end
      end
      alter VLEVEL dc = $&level
      delete all
      let halt = next + read
      stop when time > $&halt
      resume
      let next = next + period
      let last = length(v(csampledp)) - 1
      let above = v(csampledp)[last] gt half
      let below = v(csampledn)[last] gt half
      if (above + below) ne 1
        echo "calibrate: search $&phase undecided at $&level V"
        let failed = 1
        break
      end

      * a wrong end of the bracket widens it on that side
      if needlow gt 0
        if below
          let needlow = 0
        else
          let high = low
          let width = 4 * width
          let low = centre - width
        end
      else
        if needhigh gt 0
          if above
            let needhigh = 0
          else
            let low = high
            let width = 4 * width
            let high = centre + width
          end
        else
          if above
            let high = level
          else
            let low = level
          end
        end
      end
      if width gt limit
        echo "calibrate: search $&phase finds no trip point within $&limit V"
        let failed = 1
        break
      end
    end
    let trips[phase] = (low + high) / 2
    let trip = 1000 * trips[phase]
    echo "calibrate: search $&phase trip $&trip mV"
  end
  let phase = phase + 1
end

* figures
if failed eq 0
  let residual_mv = 1000 * abs(trips[2])
  let untrimmed_mv = 1000 * trips[0]
  let trip_cm_low_mv = 1000 * trips[3]
  let trip_cm_high_mv = 1000 * trips[4]
  let transient_ns = 1e9 * time[length(time) - 1]
  print residual_mv
  print code
  print untrimmed_mv
  print decisions
  print undecided
  print trip_cm_low_mv
  print trip_cm_high_mv
  print transient_ns
end
.endc
.end
