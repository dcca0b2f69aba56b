* Behavioural blocks for the first closed loop
* Each subcircuit has the ports of the transistor block of the same name.
* The deck builder includes a file per block, so these are split by marker
* lines '*@ NAME' and only the chosen ones are kept.

*@ bias
.subckt bias vdd vss en vbn vmid vlow
bvbn vbn vss v = 0.3*v(en,vss)/v(vdd,vss)
bvmid vmid vss v = 0.5*v(vdd,vss)
bvlow vlow vss v = 0.3*v(vdd,vss)
.ends bias

*@ pfd
.subckt pfd vdd vss ref fb up upb dn dnb
ain [ref fb] [ref_d fb_d] beh_pfd_in
.model beh_pfd_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
aone one_d beh_one
.model beh_one d_pullup(load=0)
aup one_d ref_d null reset_d up_d upb_d beh_flop
adn one_d fb_d null reset_d dn_d dnb_d beh_flop
.model beh_flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
* Both high clears both after the reset delay
aand [up_d dn_d] reset_d beh_reset
.model beh_reset d_and(rise_delay=35p fall_delay=1e-12)
aout [up_d upb_d dn_d dnb_d] [up upb dn dnb] beh_pfd_out
.model beh_pfd_out dac_bridge(out_low=0 out_high={vdd} t_rise=8p t_fall=8p)
.ends pfd

*@ charge_pump
.subckt charge_pump vdd vss vbn icp4 icp3 icp2 icp1 icp0 up upb dn dnb hold hold_mid vlow vmid out nbias
bcode code vss v = 16*(v(icp4)>0.5*v(vdd)) + 8*(v(icp3)>0.5*v(vdd)) + 4*(v(icp2)>0.5*v(vdd))
+ + 2*(v(icp1)>0.5*v(vdd)) + (v(icp0)>0.5*v(vdd))
* The bias enables the current legs
bup vss out i = 3.125u*(v(code)+1)*v(up)/v(vdd)*(v(vbn) > 0.1)
bdn out vss i = 3.125u*(v(code)+1)*v(dn)/v(vdd)*(v(vbn) > 0.1)
bhold out vss i = 1m*(v(hold)/v(vdd))*v(out,vlow) + 1m*(v(hold_mid)/v(vdd))*v(out,vmid)
.ends charge_pump

*@ residue_dac
.subckt residue_dac vdd vss vbn nbias icp4 icp3 icp2 icp1 icp0 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ code6 code5 code4 code3 code2 code1 code0 r0en offset7 offset6 offset5 offset4 offset3 offset2 offset1
+ offset0 dwin out
.func hi(x) {x > 0.5*v(vdd)}
bicp icp vss v = 16*hi(v(icp4)) + 8*hi(v(icp3)) + 4*hi(v(icp2)) + 2*hi(v(icp1)) + hi(v(icp0)) + 1
btrim trim vss v = 128*hi(v(trim7)) + 64*hi(v(trim6)) + 32*hi(v(trim5)) + 16*hi(v(trim4))
+ + 8*hi(v(trim3)) + 4*hi(v(trim2)) + 2*hi(v(trim1)) + hi(v(trim0))
bcode code vss v = 64*hi(v(code6)) + 32*hi(v(code5)) + 16*hi(v(code4)) + 8*hi(v(code3))
+ + 4*hi(v(code2)) + 2*hi(v(code1)) + hi(v(code0)) + 8*hi(v(r0en))
* Offset leg in half-LSB steps, two's complement
boffset offset vss v = -64*hi(v(offset7)) + 32*hi(v(offset6)) + 16*hi(v(offset5)) + 8*hi(v(offset4))
+ + 4*hi(v(offset3)) + 2*hi(v(offset2)) + hi(v(offset1)) + 0.5*hi(v(offset0))
bout vss out i = 3.125u*v(icp)/128*(v(code) + v(offset))*(215 + v(trim))/343*v(dwin)/v(vdd)
+ *(v(vbn) > 0.1)
.ends residue_dac

*@ loop_filter
.subckt loop_filter vctrl vss
r1 vctrl mid {3.66k*rscale}
c1 mid vss {21.7p*cscale}
c2 vctrl vss {0.905p*cscale}
.ends loop_filter

*@ ring_vco
.subckt ring_vco vdd vss vbn vctrl band3 band2 band1 band0 out
* Fitted at the corner: ring_f_lock at ring_v_lock in band ring_band, slope ring_kvco,
* and a relative step of ring_band_step from band to band.
bband band vss v = 8*(v(band3)>0.5*v(vdd)) + 4*(v(band2)>0.5*v(vdd)) + 2*(v(band1)>0.5*v(vdd))
+ + (v(band0)>0.5*v(vdd))
bctl ctl vss v = 1e-9*(ring_f_lock*(1 + ring_band_step*(v(band) - ring_band))
+ + ring_kvco*(v(vctrl) - ring_v_lock))
aosc ctl out beh_osc
.model beh_osc square(cntl_array=[1 20] freq_array=[1e9 20e9] out_low=0 out_high={vdd}
+ duty_cycle=0.5 rise_time=10p fall_time=10p)
.ends ring_vco

*@ clock_buffer
.subckt clock_buffer vdd vss in out
bout out vss v = v(vdd)*(0.5 + 0.5*tanh(20*(v(in)/v(vdd) - 0.5)))
.ends clock_buffer

*@ divider
.subckt divider vdd vss clk p5 p4 p3 p2 p1 p0 fb fb1 dwin
* XSPICE gates only: one ngspice run can hold a single co-simulation, the logic.
ain [clk p5 p4 p3 p2 p1 p0] [clk_d p5_d p4_d p3_d p2_d p1_d p0_d] beh_div_in
.model beh_div_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model beh_div_flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model beh_div_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model beh_div_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model beh_div_xor d_xor(rise_delay=1e-12 fall_delay=1e-12)

* Up-counter from 1; it compares with p at every edge, so a p written early in a
* period governs that period, and the count of p reloads 1
* Carry chain of the increment
acarry1 q0_d carry1_d beh_div_buffer
.model beh_div_buffer d_buffer(rise_delay=1e-12 fall_delay=1e-12)
acarry2 [carry1_d q1_d] carry2_d beh_div_and
acarry3 [carry2_d q2_d] carry3_d beh_div_and
acarry4 [carry3_d q3_d] carry4_d beh_div_and
acarry5 [carry4_d q4_d] carry5_d beh_div_and
ainc0 ~q0_d inc0_d beh_div_buffer
ainc1 [q1_d carry1_d] inc1_d beh_div_xor
ainc2 [q2_d carry2_d] inc2_d beh_div_xor
ainc3 [q3_d carry3_d] inc3_d beh_div_xor
ainc4 [q4_d carry4_d] inc4_d beh_div_xor
ainc5 [q5_d carry5_d] inc5_d beh_div_xor
* Terminal count: the count equals p
asame0 [q0_d p0_d] same0_d beh_div_xnor
asame1 [q1_d p1_d] same1_d beh_div_xnor
asame2 [q2_d p2_d] same2_d beh_div_xnor
asame3 [q3_d p3_d] same3_d beh_div_xnor
asame4 [q4_d p4_d] same4_d beh_div_xnor
asame5 [q5_d p5_d] same5_d beh_div_xnor
.model beh_div_xnor d_xnor(rise_delay=1e-12 fall_delay=1e-12)
aterminal [same5_d same4_d same3_d same2_d same1_d same0_d] terminal_d beh_div_and
* Reload 1 at the terminal count, else increment
anext0 [terminal_d inc0_d] next0_d beh_div_or
aq0 next0_d clk_d null null q0_d null beh_div_flop_one
.model beh_div_flop_one d_dff(ic=1 clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
anext1 [~terminal_d inc1_d] next1_d beh_div_and
aq1 next1_d clk_d null null q1_d null beh_div_flop
anext2 [~terminal_d inc2_d] next2_d beh_div_and
aq2 next2_d clk_d null null q2_d null beh_div_flop
anext3 [~terminal_d inc3_d] next3_d beh_div_and
aq3 next3_d clk_d null null q3_d null beh_div_flop
anext4 [~terminal_d inc4_d] next4_d beh_div_and
aq4 next4_d clk_d null null q4_d null beh_div_flop
anext5 [~terminal_d inc5_d] next5_d beh_div_and
aq5 next5_d clk_d null null q5_d null beh_div_flop
* Retimed outputs: fb high for two VCO cycles, fb1 one cycle later
awide [terminal_d last_d] wide_d beh_div_or
alast terminal_d clk_d null null last_d null beh_div_flop
afb wide_d clk_d null null fb_d null beh_div_flop
afb1 fb_d clk_d null null fb1_d null beh_div_flop
awin [fb_d ~fb1_d] dwin_d beh_div_and
* Clock-to-output delay fitted at the corner
adelay0 fb_d fbl_d beh_div_delay
adelay1 fb1_d fb1l_d beh_div_delay
adelay2 dwin_d dwinl_d beh_div_delay
.model beh_div_delay d_buffer(rise_delay={div_delay} fall_delay={div_delay})
aout [fbl_d fb1l_d dwinl_d] [fb fb1 dwin] beh_div_out
.model beh_div_out dac_bridge(out_low=0 out_high={vdd} t_rise=8p t_fall=8p)
.ends divider

*@ bang_bang
.subckt bang_bang vdd vss ref fb fb1 sel q
ain [ref fb fb1 sel] [ref_d fb_d fb1_d sel_d] beh_bb_in
.model beh_bb_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
* Select fb or fb1, then sample on the reference edge
apick0 [fb_d ~sel_d] pick0_d beh_gate
apick1 [fb1_d sel_d] pick1_d beh_gate
.model beh_gate d_and(rise_delay=1e-12 fall_delay=1e-12)
apick [pick0_d pick1_d] pick_d beh_or
.model beh_or d_or(rise_delay=1e-12 fall_delay=1e-12)
aflop pick_d ref_d null null q_d null beh_sample
.model beh_sample d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
aout [q_d] [q] beh_bb_out
.model beh_bb_out dac_bridge(out_low=0 out_high={vdd} t_rise=8p t_fall=8p)
.ends bang_bang
