* Phase-domain ring and divider for the settle run
* The ring's node carries its excess phase psi in cycles against standin_f0*time,
* not a clock, so the run has no carrier and its time step follows the
* reference-rate events. The deck builder splits this file by the marker lines.

*@ ring_vco
.subckt ring_vco vdd vss vbn vctrl band3 band2 band1 band0 out
* The band inputs are ignored: the curve was measured at the run's preset band.
* Cubic about standin_vmid inside the measured window, linear beyond it
.func standin_inside(v) {min(max(v, standin_vlow), standin_vhigh)}
.func standin_cubic(y) {standin_c0 + y*(standin_c1 + y*(standin_c2 + y*standin_c3))}
.func standin_slope(y) {standin_c1 + y*(2*standin_c2 + 3*y*standin_c3)}
.func standin_tuning(v) {standin_cubic(standin_inside(v) - standin_vmid)
+ + standin_slope(standin_inside(v) - standin_vmid)*(v - standin_inside(v))}

* Integrate f - f0 into 1 pF, so that one volt is one cycle
* No leak: the node starts at 0 V from the initial conditions.
bslip vss out i = 1p*(standin_tuning(v(vctrl,vss)) - standin_f0)
cphase out vss 1p

* Load vctrl as the transistor ring does at the run's band and lock point
cload vctrl vss {standin_vctrl_load}

* Force time points every 4 ps for the first 400 ps
* The supply comes up from the initial conditions over 200 ps, and the FinFET
* blocks need short steps to power up, which the ring's carrier used to force.
vstartup startup vss pwl(0p 0 4p 0 8p 0 12p 0 16p 0 20p 0 24p 0 28p 0 32p 0 36p 0 40p 0 44p 0
+ 48p 0 52p 0 56p 0 60p 0 64p 0 68p 0 72p 0 76p 0 80p 0 84p 0 88p 0 92p 0
+ 96p 0 100p 0 104p 0 108p 0 112p 0 116p 0 120p 0 124p 0 128p 0 132p 0 136p 0 140p 0
+ 144p 0 148p 0 152p 0 156p 0 160p 0 164p 0 168p 0 172p 0 176p 0 180p 0 184p 0 188p 0
+ 192p 0 196p 0 200p 0 204p 0 208p 0 212p 0 216p 0 220p 0 224p 0 228p 0 232p 0 236p 0
+ 240p 0 244p 0 248p 0 252p 0 256p 0 260p 0 264p 0 268p 0 272p 0 276p 0 280p 0 284p 0
+ 288p 0 292p 0 296p 0 300p 0 304p 0 308p 0 312p 0 316p 0 320p 0 324p 0 328p 0 332p 0
+ 336p 0 340p 0 344p 0 348p 0 352p 0 356p 0 360p 0 364p 0 368p 0 372p 0 376p 0 380p 0
+ 384p 0 388p 0 392p 0 396p 0 400p 0)
rstartup startup vss 1meg
.ends ring_vco

*@ clock_buffer
.subckt clock_buffer vdd vss in out
* Idle: the ring's node carries phase, and the output phase is read from it
rout out vss 1meg
.ends clock_buffer

*@ divider
.subckt divider vdd vss clk p5 p4 p3 p2 p1 p0 fb fb1 dwin
* u = standin_fref*time + phase counts reference periods. It crosses an integer
* where the VCO phase has run through the ratios of every period before, and one
* VCO cycle is 1/standin_ratio of it.
bphase phase vss v = (v(clk,vss) - v(count,vss))/standin_ratio

* Rate of phase over each time step, in GHz
arate phase rate standin_rate
.model standin_rate d_dt(gain=1e-9 out_lower_limit=-1e3 out_upper_limit=1e3 limit_range=1e-6)

* Square waves in u
* A square integrates its rate over each step, so with the rate of the step its
* phase is u at every time point, and it places each edge on a breakpoint. Every
* square falls where u crosses an integer and rises a fraction of a period later.
.model standin_edges_a square(cntl_array=[0 1] freq_array=[{standin_fref} {standin_fref + 1e9}] out_low=0
+ out_high=1 duty_cycle={1 - 8/standin_ratio} rise_time=1p fall_time=1p)
.model standin_edges_b square(cntl_array=[0 1] freq_array=[{standin_fref} {standin_fref + 1e9}] out_low=0
+ out_high=1 duty_cycle={1 - 1/standin_ratio} rise_time=1p fall_time=1p)
.model standin_edges_c square(cntl_array=[0 1] freq_array=[{standin_fref} {standin_fref + 1e9}] out_low=0
+ out_high=1 duty_cycle={1 - 9/standin_ratio} rise_time=1p fall_time=1p)
.model standin_edges_take square(cntl_array=[0 1] freq_array=[{standin_fref} {standin_fref + 1e9}] out_low=0
+ out_high=1 duty_cycle={1 - standin_take} rise_time=1p fall_time=1p)
aa rate edge_a standin_edges_a
ab rate edge_b standin_edges_b
ac rate edge_c standin_edges_c
atake rate edge_take standin_edges_take

* Read each edge where its 1 ps ramp ends, which is a breakpoint
* A time point can land up to a thousandth of the ramp short of its breakpoint, so
* the thresholds sit 2 % inside the levels, within 20 fs of the ramp's end.
alow [edge_a] [a_low_d] standin_low
.model standin_low adc_bridge(in_low=0.02 in_high=0.02 rise_delay=1e-12 fall_delay=1e-12)
ahigh [edge_a edge_b edge_c edge_take] [a_high_d b_high_d c_high_d take_d] standin_high
.model standin_high adc_bridge(in_low=0.98 in_high=0.98 rise_delay=1e-12 fall_delay=1e-12)

* fb is high from the integer to 8/N, fb1 from 1/N to 9/N and dwin from the integer to 1/N
* Each clock lags its edge by 3 ps, because the release of its flop's reset can
* fall on the same time point.
aone one_d standin_one
.model standin_one d_pullup(load=0)
askew_a ~a_low_d a_fell_d standin_skew
askew_b b_high_d b_rose_d standin_skew
.model standin_skew d_buffer(rise_delay=3e-12 fall_delay=3e-12)
afb one_d a_fell_d null a_high_d fb_d null standin_flop
afb1 one_d b_rose_d null c_high_d fb1_d null standin_flop
adwin one_d a_fell_d null b_high_d dwin_d null standin_flop
.model standin_flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)

* Complements into kit inverters, each edge delayed to meet the divider's delay
afb_gate fb_d fb_gate_d standin_fb_gate
.model standin_fb_gate d_inverter(rise_delay={standin_fb_fall} fall_delay={standin_fb_rise})
afb1_gate fb1_d fb1_gate_d standin_fb1_gate
.model standin_fb1_gate d_inverter(rise_delay={standin_fb1_fall} fall_delay={standin_fb1_rise})
adwin_gate dwin_d dwin_gate_d standin_dwin_gate
.model standin_dwin_gate d_inverter(rise_delay={standin_dwin_fall} fall_delay={standin_dwin_rise})
agates [fb_gate_d fb1_gate_d dwin_gate_d] [fb_gate fb1_gate dwin_gate] standin_gates
.model standin_gates dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
xfb vss vdd fb_gate fb INVx2_ASAP7_75t_R
xfb1 vss vdd fb1_gate fb1 INVx2_ASAP7_75t_R
xdwin vss vdd dwin_gate dwin INVx2_ASAP7_75t_R
cwfb fb vss {cwire*cscale}
cwfb1 fb1 vss {cwire*cscale}
cwdwin dwin vss {cwire*cscale}

* Force time points every 4 ps for 60 ps after each edge of fb and after each
* rising edge of fb1
* The outputs and their loads then switch on the same steps whatever the run's
* maximum step, so their edges do not move with it. The fb chain covers the
* opening of dwin as well, and the fb1 chain its closing. The two chains never
* run together, so their breakpoints stay 4 ps apart. fb1's falling edge times
* nothing, so its comb is held low after it to save steps. fb keeps both,
* because without the points after its falling edge the dwin width in the
* stand-in's tests moved by 0.01 LSB, to the edge of their bound.
afb_tap1 fb_gate_d fb_tap1_d standin_tap
afb_tap2 fb_tap1_d fb_tap2_d standin_tap
afb_tap3 fb_tap2_d fb_tap3_d standin_tap
afb_tap4 fb_tap3_d fb_tap4_d standin_tap
afb_tap5 fb_tap4_d fb_tap5_d standin_tap
afb_tap6 fb_tap5_d fb_tap6_d standin_tap
afb_tap7 fb_tap6_d fb_tap7_d standin_tap
afb_tap8 fb_tap7_d fb_tap8_d standin_tap
afb_tap9 fb_tap8_d fb_tap9_d standin_tap
afb_tap10 fb_tap9_d fb_tap10_d standin_tap
afb_tap11 fb_tap10_d fb_tap11_d standin_tap
afb_tap12 fb_tap11_d fb_tap12_d standin_tap
afb_tap13 fb_tap12_d fb_tap13_d standin_tap
afb_tap14 fb_tap13_d fb_tap14_d standin_tap
afb_tap15 fb_tap14_d fb_tap15_d standin_tap
afb_comb [fb_gate_d fb_tap1_d fb_tap2_d fb_tap3_d fb_tap4_d fb_tap5_d
+ fb_tap6_d fb_tap7_d fb_tap8_d fb_tap9_d fb_tap10_d
+ fb_tap11_d fb_tap12_d fb_tap13_d fb_tap14_d fb_tap15_d] fb_comb_d standin_xor
afb1_tap1 fb1_gate_d fb1_tap1_d standin_tap
afb1_tap2 fb1_tap1_d fb1_tap2_d standin_tap
afb1_tap3 fb1_tap2_d fb1_tap3_d standin_tap
afb1_tap4 fb1_tap3_d fb1_tap4_d standin_tap
afb1_tap5 fb1_tap4_d fb1_tap5_d standin_tap
afb1_tap6 fb1_tap5_d fb1_tap6_d standin_tap
afb1_tap7 fb1_tap6_d fb1_tap7_d standin_tap
afb1_tap8 fb1_tap7_d fb1_tap8_d standin_tap
afb1_tap9 fb1_tap8_d fb1_tap9_d standin_tap
afb1_tap10 fb1_tap9_d fb1_tap10_d standin_tap
afb1_tap11 fb1_tap10_d fb1_tap11_d standin_tap
afb1_tap12 fb1_tap11_d fb1_tap12_d standin_tap
afb1_tap13 fb1_tap12_d fb1_tap13_d standin_tap
afb1_tap14 fb1_tap13_d fb1_tap14_d standin_tap
afb1_tap15 fb1_tap14_d fb1_tap15_d standin_tap
afb1_comb [fb1_gate_d fb1_tap1_d fb1_tap2_d fb1_tap3_d fb1_tap4_d fb1_tap5_d
+ fb1_tap6_d fb1_tap7_d fb1_tap8_d fb1_tap9_d fb1_tap10_d
+ fb1_tap11_d fb1_tap12_d fb1_tap13_d fb1_tap14_d fb1_tap15_d] fb1_comb_both_d standin_xor
afb1_comb_rising [fb1_comb_both_d fb1_d] fb1_comb_d standin_comb_gate
.model standin_tap d_buffer(rise_delay=4e-12 fall_delay=4e-12)
* The gate adds no delay, so the forced points keep their place on the edges
.model standin_comb_gate d_and(rise_delay=1e-15 fall_delay=1e-15)
acombs [fb_comb_d fb1_comb_d] [fb_comb fb1_comb] standin_comb
.model standin_comb dac_bridge(out_low=0 out_high=1 t_rise=4e-12 t_fall=4e-12)
rfb_comb fb_comb vss 1meg
rfb1_comb fb1_comb vss 1meg

* Step of the period, p - N, in five bits of two's complement
* The half keeps floor away from its jumps, where the solver's last digit would flip a bit.
.func hi(x) {x > 0.5*v(vdd,vss)}
bstep step vss v = 32*hi(v(p5,vss)) + 16*hi(v(p4,vss)) + 8*hi(v(p3,vss)) + 4*hi(v(p2,vss))
+ + 2*hi(v(p1,vss)) + hi(v(p0,vss)) - standin_ratio
bstep0 step0 vss v = floor((v(step,vss) + 32.5)/1) - 2*floor((v(step,vss) + 32.5)/2)
bstep1 step1 vss v = floor((v(step,vss) + 32.5)/2) - 2*floor((v(step,vss) + 32.5)/4)
bstep2 step2 vss v = floor((v(step,vss) + 32.5)/4) - 2*floor((v(step,vss) + 32.5)/8)
bstep3 step3 vss v = floor((v(step,vss) + 32.5)/8) - 2*floor((v(step,vss) + 32.5)/16)
bstep4 step4 vss v = floor((v(step,vss) + 32.5)/16) - 2*floor((v(step,vss) + 32.5)/32)
bbad bad vss v = (v(step,vss) < standin_step_low - 0.5) + (v(step,vss) > standin_step_high + 0.5)
ain [step0 step1 step2 step3 step4 bad] [b0_d b1_d b2_d b3_d b4_d bad_d] standin_in
.model standin_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)

* Add the step into a twelve-bit count at the take, late in the period
* The count ramps over standin_count_ramp, slowly enough that u never runs back,
* and settles before the next edge.
.model standin_xor d_xor(rise_delay=1e-12 fall_delay=1e-12)
.model standin_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model standin_or d_or(rise_delay=1e-12 fall_delay=1e-12)
ahalf0 [q0_d b0_d] s0_d standin_xor
acarry1 [q0_d b0_d] c1_d standin_and
aodd1 [q1_d b1_d] x1_d standin_xor
asum1 [x1_d c1_d] s1_d standin_xor
aboth1 [q1_d b1_d] g1_d standin_and
apass1 [x1_d c1_d] t1_d standin_and
acarry2 [g1_d t1_d] c2_d standin_or
aodd2 [q2_d b2_d] x2_d standin_xor
asum2 [x2_d c2_d] s2_d standin_xor
aboth2 [q2_d b2_d] g2_d standin_and
apass2 [x2_d c2_d] t2_d standin_and
acarry3 [g2_d t2_d] c3_d standin_or
aodd3 [q3_d b3_d] x3_d standin_xor
asum3 [x3_d c3_d] s3_d standin_xor
aboth3 [q3_d b3_d] g3_d standin_and
apass3 [x3_d c3_d] t3_d standin_and
acarry4 [g3_d t3_d] c4_d standin_or
aodd4 [q4_d b4_d] x4_d standin_xor
asum4 [x4_d c4_d] s4_d standin_xor
aboth4 [q4_d b4_d] g4_d standin_and
apass4 [x4_d c4_d] t4_d standin_and
acarry5 [g4_d t4_d] c5_d standin_or
aodd5 [q5_d b4_d] x5_d standin_xor
asum5 [x5_d c5_d] s5_d standin_xor
aboth5 [q5_d b4_d] g5_d standin_and
apass5 [x5_d c5_d] t5_d standin_and
acarry6 [g5_d t5_d] c6_d standin_or
aodd6 [q6_d b4_d] x6_d standin_xor
asum6 [x6_d c6_d] s6_d standin_xor
aboth6 [q6_d b4_d] g6_d standin_and
apass6 [x6_d c6_d] t6_d standin_and
acarry7 [g6_d t6_d] c7_d standin_or
aodd7 [q7_d b4_d] x7_d standin_xor
asum7 [x7_d c7_d] s7_d standin_xor
aboth7 [q7_d b4_d] g7_d standin_and
apass7 [x7_d c7_d] t7_d standin_and
acarry8 [g7_d t7_d] c8_d standin_or
aodd8 [q8_d b4_d] x8_d standin_xor
asum8 [x8_d c8_d] s8_d standin_xor
aboth8 [q8_d b4_d] g8_d standin_and
apass8 [x8_d c8_d] t8_d standin_and
acarry9 [g8_d t8_d] c9_d standin_or
aodd9 [q9_d b4_d] x9_d standin_xor
asum9 [x9_d c9_d] s9_d standin_xor
aboth9 [q9_d b4_d] g9_d standin_and
apass9 [x9_d c9_d] t9_d standin_and
acarry10 [g9_d t9_d] c10_d standin_or
aodd10 [q10_d b4_d] x10_d standin_xor
asum10 [x10_d c10_d] s10_d standin_xor
aboth10 [q10_d b4_d] g10_d standin_and
apass10 [x10_d c10_d] t10_d standin_and
acarry11 [g10_d t10_d] c11_d standin_or
aodd11 [q11_d b4_d] x11_d standin_xor
asum11 [x11_d c11_d] s11_d standin_xor
aboth11 [q11_d b4_d] g11_d standin_and
apass11 [x11_d c11_d] t11_d standin_and
acarry12 [g11_d t11_d] c12_d standin_or
aq0 s0_d take_d null null q0_d null standin_flop
aq1 s1_d take_d null null q1_d null standin_flop
aq2 s2_d take_d null null q2_d null standin_flop
aq3 s3_d take_d null null q3_d null standin_flop
aq4 s4_d take_d null null q4_d null standin_flop
aq5 s5_d take_d null null q5_d null standin_flop
aq6 s6_d take_d null null q6_d null standin_flop
aq7 s7_d take_d null null q7_d null standin_flop
aq8 s8_d take_d null null q8_d null standin_flop
aq9 s9_d take_d null null q9_d null standin_flop
aq10 s10_d take_d null null q10_d null standin_flop
aq11 s11_d take_d null null q11_d null standin_flop
aramp [q0_d q1_d q2_d q3_d q4_d q5_d q6_d q7_d q8_d q9_d q10_d q11_d]
+ [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11] standin_ramp
.model standin_ramp dac_bridge(out_low=0 out_high=1 t_rise={standin_count_ramp} t_fall={standin_count_ramp})
bcount count vss v = v(q0) + 2*v(q1) + 4*v(q2) + 8*v(q3) + 16*v(q4) + 32*v(q5)
+ + 64*v(q6) + 128*v(q7) + 256*v(q8) + 512*v(q9) + 1024*v(q10) - 2048*v(q11)

* Refuse a step out of range, an overflow of the count or a rate near zero, and hold it
aoverflow [c11_d c12_d] overflow_d standin_xor
afault [bad_d overflow_d fault_d] fault_next_d standin_or
afault_hold fault_next_d take_d null null fault_d null standin_flop
bslow slow vss v = v(rate,vss) < -0.9*standin_fref/1e9
aslow [slow] [slow_d] standin_in
aslow_hold one_d slow_d null null slow_hold_d null standin_flop
arefused [fault_d slow_hold_d] refused_d standin_or
aflag [refused_d] [refused] standin_flag
.model standin_flag dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)
.ends divider
