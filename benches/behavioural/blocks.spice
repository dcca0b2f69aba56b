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
aref [ref fb] [ref_d fb_d] beh_pfd_in
.model beh_pfd_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-15 fall_delay=1e-15)
adet [ref_d fb_d] [up_d dn_d] beh_pfd_sim
.model beh_pfd_sim d_cosim simulation="ivlng" sim_args=["beh_pfd.vvp"]
aout [up_d ~up_d dn_d ~dn_d] [up upb dn dnb] beh_pfd_out
.model beh_pfd_out dac_bridge(out_low=0 out_high={vdd} t_rise=8p t_fall=8p)
.ends pfd

*@ charge_pump
.subckt charge_pump vdd vss vbn icp4 icp3 icp2 icp1 icp0 up upb dn dnb hold hold_mid vlow vmid out
bcode code vss v = 16*(v(icp4)>0.5*v(vdd)) + 8*(v(icp3)>0.5*v(vdd)) + 4*(v(icp2)>0.5*v(vdd))
+ + 2*(v(icp1)>0.5*v(vdd)) + (v(icp0)>0.5*v(vdd))
bup vss out i = 12.5u*(v(code)+1)*v(up)/v(vdd)
bdn out vss i = 12.5u*(v(code)+1)*v(dn)/v(vdd)
bhold out vss i = 1m*(v(hold)/v(vdd))*v(out,vlow) + 1m*(v(hold_mid)/v(vdd))*v(out,vmid)
.ends charge_pump

*@ residue_dac
.subckt residue_dac vdd vss vbn icp4 icp3 icp2 icp1 icp0 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ code6 code5 code4 code3 code2 code1 code0 r0en offset5 offset4 offset3 offset2 offset1 offset0 dwin out
.func hi(x) {x > 0.5*v(vdd)}
bicp icp vss v = 16*hi(v(icp4)) + 8*hi(v(icp3)) + 4*hi(v(icp2)) + 2*hi(v(icp1)) + hi(v(icp0)) + 1
btrim trim vss v = 128*hi(v(trim7)) + 64*hi(v(trim6)) + 32*hi(v(trim5)) + 16*hi(v(trim4))
+ + 8*hi(v(trim3)) + 4*hi(v(trim2)) + 2*hi(v(trim1)) + hi(v(trim0))
bcode code vss v = 64*hi(v(code6)) + 32*hi(v(code5)) + 16*hi(v(code4)) + 8*hi(v(code3))
+ + 4*hi(v(code2)) + 2*hi(v(code1)) + hi(v(code0)) + 8*hi(v(r0en))
boffset offset vss v = -16*hi(v(offset5)) + 8*hi(v(offset4)) + 4*hi(v(offset3)) + 2*hi(v(offset2))
+ + hi(v(offset1)) + 0.5*hi(v(offset0))
bout vss out i = 12.5u*v(icp)/128*(v(code) + v(offset))*(1 + (v(trim) - 128)*0.6/256)*v(dwin)/v(vdd)
.ends residue_dac

*@ ring_vco
.subckt ring_vco vdd vss vctrl band3 band2 band1 band0 out
.param beh_f0=7.0e9 beh_kvco=2.5e9 beh_fband=0.35e9
bband band vss v = 8*(v(band3)>0.5*v(vdd)) + 4*(v(band2)>0.5*v(vdd)) + 2*(v(band1)>0.5*v(vdd))
+ + (v(band0)>0.5*v(vdd))
bctl ctl vss v = beh_f0*1e-9 + beh_kvco*1e-9*(v(vctrl) - 0.5*v(vdd)) + beh_fband*1e-9*(v(band) - 8)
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
ain [clk p5 p4 p3 p2 p1 p0] [clk_d p5_d p4_d p3_d p2_d p1_d p0_d] beh_div_in
.model beh_div_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-15 fall_delay=1e-15)
adiv [clk_d p5_d p4_d p3_d p2_d p1_d p0_d] [fb_d fb1_d dwin_d] beh_div_sim
.model beh_div_sim d_cosim simulation="ivlng" sim_args=["beh_divider.vvp"]
aout [fb_d fb1_d dwin_d] [fb fb1 dwin] beh_div_out
.model beh_div_out dac_bridge(out_low=0 out_high={vdd} t_rise=8p t_fall=8p)
.ends divider

*@ bang_bang
.subckt bang_bang vdd vss ref fb fb1 sel q
ain [ref fb fb1 sel] [ref_d fb_d fb1_d sel_d] beh_bb_in
.model beh_bb_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-15 fall_delay=1e-15)
abb [ref_d fb_d fb1_d sel_d] [q_d] beh_bb_sim
.model beh_bb_sim d_cosim simulation="ivlng" sim_args=["beh_bang_bang.vvp"]
aout [q_d] [q] beh_bb_out
.model beh_bb_out dac_bridge(out_low=0 out_high={vdd} t_rise=8p t_fall=8p)
.ends bang_bang
