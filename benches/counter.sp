* ==============================================================================
* counter.sp    6-bit up/down calibration counter in XSPICE logic
* ==============================================================================
* For the benches only. It samples OUTP and OUTN where the clock falls through
* half the supply, starts at code 32, counts down when OUTP is high and up
* otherwise, saturates at 0 and 63, and freezes after its second reversal or
* when it sits at a rail and the next decision asks to go further. EN low
* holds it. FRZ, ERR and the sampled decisions SP and SN come out at the
* supply's levels, ERR for both outputs high. The supply is the parameter vdd.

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
