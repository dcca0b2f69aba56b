* Garvane loop core

.subckt pll_core vdd vss ref clk

* Bias
xbias vdd vss bias_en vbn vmid vlow bias

* Detector, pump, residue DAC and filter
xpfd vdd vss ref fb up upb dn dnb pfd
xpump vdd vss vbn icp4 icp3 icp2 icp1 icp0 up upb dn dnb hold hold_mid vlow vmid vctrl
+ charge_pump
xdac vdd vss vbn icp4 icp3 icp2 icp1 icp0 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 code6
+ code5 code4 code3 code2 code1 code0 r0en offset7 offset6 offset5 offset4 offset3 offset2
+ offset1 offset0 dwin vctrl residue_dac
xfilter vctrl vss loop_filter

* Oscillator, output buffer, divider and sampler
xvco vdd vss vctrl band3 band2 band1 band0 ring ring_vco
xbuffer vdd vss ring clk clock_buffer
xdivider vdd vss ring p5 p4 p3 p2 p1 p0 fb fb1 dwin divider
xsampler vdd vss ref fb fb1 bb_sel bb bang_bang
* fb1 carries a replica of the detector's fb input, so the divider sees the same load on both
xfb1_load vdd vss fb1 pfd_replica

* Clocks and sample into the logic
* Kit inverters isolate the analog nets from the bridges; the logic takes their complements.
xiref vss vdd ref ref_n INVx1_ASAP7_75t_R
xifb vss vdd fb fb_n INVx1_ASAP7_75t_R
xibb vss vdd bb bb_n INVx1_ASAP7_75t_R
* fb1 carries the same kit inverter as fb, to keep the skew between them small
xifb1 vss vdd fb1 fb1_n INVx1_ASAP7_75t_R
ain [ref_n fb_n bb_n] [ref_d fb_d bb_d] core_in
.model core_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)

* Control logic, co-simulated; the model line comes from the bench
alogic [~ref_d ~fb_d ~bb_d] [ p5_nd p4_nd p3_nd p2_nd p1_nd p0_nd code6_nd code5_nd code4_nd
+ code3_nd code2_nd code1_nd code0_nd r0en_nd offset7_nd offset6_nd offset5_nd offset4_nd
+ offset3_nd offset2_nd offset1_nd offset0_nd trim7_nd trim6_nd trim5_nd trim4_nd trim3_nd
+ trim2_nd trim1_nd trim0_nd icp4_nd icp3_nd icp2_nd icp1_nd icp0_nd band3_nd band2_nd band1_nd
+ band0_nd hold_nd hold_mid_nd bb_sel_nd bias_en_nd lock_d move_busy_d] garvane_logic

* Logic outputs back to analog levels
* The logic presents each bit inverted and a kit inverter restores it, so every block
* input is driven by a real gate.
aout [ p5_nd p4_nd p3_nd p2_nd p1_nd p0_nd code6_nd code5_nd code4_nd code3_nd code2_nd code1_nd
+ code0_nd r0en_nd offset7_nd offset6_nd offset5_nd offset4_nd offset3_nd offset2_nd offset1_nd
+ offset0_nd trim7_nd trim6_nd trim5_nd trim4_nd trim3_nd trim2_nd trim1_nd trim0_nd icp4_nd
+ icp3_nd icp2_nd icp1_nd icp0_nd band3_nd band2_nd band1_nd band0_nd hold_nd hold_mid_nd
+ bb_sel_nd bias_en_nd ] [ p5_n p4_n p3_n p2_n p1_n p0_n code6_n code5_n code4_n code3_n code2_n
+ code1_n code0_n r0en_n offset7_n offset6_n offset5_n offset4_n offset3_n offset2_n offset1_n
+ offset0_n trim7_n trim6_n trim5_n trim4_n trim3_n trim2_n trim1_n trim0_n icp4_n icp3_n icp2_n
+ icp1_n icp0_n band3_n band2_n band1_n band0_n hold_n hold_mid_n bb_sel_n bias_en_n ] core_out
* The bridges drive 0 V while the operating point is found and switch to the presets once
* the transient starts, so every bit preset low pulses high until its bridge crosses the
* inverter's threshold. With 10 ps edges that pulse turned on the DAC's unused pump-code
* and trim legs for 14 ps and pulled its cell bias 3.3 mV low at ff.
.model core_out dac_bridge(out_low=0 out_high={vdd} t_rise=1p t_fall=1p)
xip5 vss vdd p5_n p5 INVx1_ASAP7_75t_R
xip4 vss vdd p4_n p4 INVx1_ASAP7_75t_R
xip3 vss vdd p3_n p3 INVx1_ASAP7_75t_R
xip2 vss vdd p2_n p2 INVx1_ASAP7_75t_R
xip1 vss vdd p1_n p1 INVx1_ASAP7_75t_R
xip0 vss vdd p0_n p0 INVx1_ASAP7_75t_R
xicode6 vss vdd code6_n code6 INVx1_ASAP7_75t_R
xicode5 vss vdd code5_n code5 INVx1_ASAP7_75t_R
xicode4 vss vdd code4_n code4 INVx1_ASAP7_75t_R
xicode3 vss vdd code3_n code3 INVx1_ASAP7_75t_R
xicode2 vss vdd code2_n code2 INVx1_ASAP7_75t_R
xicode1 vss vdd code1_n code1 INVx1_ASAP7_75t_R
xicode0 vss vdd code0_n code0 INVx1_ASAP7_75t_R
xir0en vss vdd r0en_n r0en INVx1_ASAP7_75t_R
xioffset7 vss vdd offset7_n offset7 INVx1_ASAP7_75t_R
xioffset6 vss vdd offset6_n offset6 INVx1_ASAP7_75t_R
xioffset5 vss vdd offset5_n offset5 INVx1_ASAP7_75t_R
xioffset4 vss vdd offset4_n offset4 INVx1_ASAP7_75t_R
xioffset3 vss vdd offset3_n offset3 INVx1_ASAP7_75t_R
xioffset2 vss vdd offset2_n offset2 INVx1_ASAP7_75t_R
xioffset1 vss vdd offset1_n offset1 INVx1_ASAP7_75t_R
xioffset0 vss vdd offset0_n offset0 INVx1_ASAP7_75t_R
xitrim7 vss vdd trim7_n trim7 INVx1_ASAP7_75t_R
xitrim6 vss vdd trim6_n trim6 INVx1_ASAP7_75t_R
xitrim5 vss vdd trim5_n trim5 INVx1_ASAP7_75t_R
xitrim4 vss vdd trim4_n trim4 INVx1_ASAP7_75t_R
xitrim3 vss vdd trim3_n trim3 INVx1_ASAP7_75t_R
xitrim2 vss vdd trim2_n trim2 INVx1_ASAP7_75t_R
xitrim1 vss vdd trim1_n trim1 INVx1_ASAP7_75t_R
xitrim0 vss vdd trim0_n trim0 INVx1_ASAP7_75t_R
xiicp4 vss vdd icp4_n icp4 INVx1_ASAP7_75t_R
xiicp3 vss vdd icp3_n icp3 INVx1_ASAP7_75t_R
xiicp2 vss vdd icp2_n icp2 INVx1_ASAP7_75t_R
xiicp1 vss vdd icp1_n icp1 INVx1_ASAP7_75t_R
xiicp0 vss vdd icp0_n icp0 INVx1_ASAP7_75t_R
xiband3 vss vdd band3_n band3 INVx1_ASAP7_75t_R
xiband2 vss vdd band2_n band2 INVx1_ASAP7_75t_R
xiband1 vss vdd band1_n band1 INVx1_ASAP7_75t_R
xiband0 vss vdd band0_n band0 INVx1_ASAP7_75t_R
xihold vss vdd hold_n hold INVx1_ASAP7_75t_R
xihold_mid vss vdd hold_mid_n hold_mid INVx1_ASAP7_75t_R
xibb_sel vss vdd bb_sel_n bb_sel INVx1_ASAP7_75t_R
xibias_en vss vdd bias_en_n bias_en INVx1_ASAP7_75t_R

* Wire loads on the nets this level drives
cwp5 p5 vss {cwire*cscale}
cwp4 p4 vss {cwire*cscale}
cwp3 p3 vss {cwire*cscale}
cwp2 p2 vss {cwire*cscale}
cwp1 p1 vss {cwire*cscale}
cwp0 p0 vss {cwire*cscale}
cwcode6 code6 vss {cwire*cscale}
cwcode5 code5 vss {cwire*cscale}
cwcode4 code4 vss {cwire*cscale}
cwcode3 code3 vss {cwire*cscale}
cwcode2 code2 vss {cwire*cscale}
cwcode1 code1 vss {cwire*cscale}
cwcode0 code0 vss {cwire*cscale}
cwr0en r0en vss {cwire*cscale}
cwoffset7 offset7 vss {cwire*cscale}
cwoffset6 offset6 vss {cwire*cscale}
cwoffset5 offset5 vss {cwire*cscale}
cwoffset4 offset4 vss {cwire*cscale}
cwoffset3 offset3 vss {cwire*cscale}
cwoffset2 offset2 vss {cwire*cscale}
cwoffset1 offset1 vss {cwire*cscale}
cwoffset0 offset0 vss {cwire*cscale}
cwtrim7 trim7 vss {cwire*cscale}
cwtrim6 trim6 vss {cwire*cscale}
cwtrim5 trim5 vss {cwire*cscale}
cwtrim4 trim4 vss {cwire*cscale}
cwtrim3 trim3 vss {cwire*cscale}
cwtrim2 trim2 vss {cwire*cscale}
cwtrim1 trim1 vss {cwire*cscale}
cwtrim0 trim0 vss {cwire*cscale}
cwicp4 icp4 vss {cwire*cscale}
cwicp3 icp3 vss {cwire*cscale}
cwicp2 icp2 vss {cwire*cscale}
cwicp1 icp1 vss {cwire*cscale}
cwicp0 icp0 vss {cwire*cscale}
cwband3 band3 vss {cwire*cscale}
cwband2 band2 vss {cwire*cscale}
cwband1 band1 vss {cwire*cscale}
cwband0 band0 vss {cwire*cscale}
cwhold hold vss {cwire*cscale}
cwhold_mid hold_mid vss {cwire*cscale}
cwbb_sel bb_sel vss {cwire*cscale}
cwbias_en bias_en vss {cwire*cscale}
cwref_n ref_n vss {cwire*cscale}
cwfb_n fb_n vss {cwire*cscale}
cwfb1_n fb1_n vss {cwire*cscale}
cwbb_n bb_n vss {cwire*cscale}
.ends pll_core
