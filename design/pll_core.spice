* Garvane loop core

.subckt pll_core vdd vss ref clk

* Bias
xbias vdd vss bias_en vbn vmid vlow bias

* Detector, pump, residue DAC and filter
xpfd vdd vss ref fb up upb dn dnb pfd
xpump vdd vss vbn icp4 icp3 icp2 icp1 icp0 up upb dn dnb hold hold_mid vlow vmid vctrl nbias
+ charge_pump
xdac vdd vss vbn nbias icp4 icp3 icp2 icp1 icp0 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 code6
+ code5 code4 code3 code2 code1 code0 r0en offset7 offset6 offset5 offset4 offset3 offset2
+ offset1 offset0 dwin vctrl residue_dac
xfilter vctrl vss loop_filter

* Oscillator, output buffer, divider and sampler
xvco vdd vss vbn vctrl band3 band2 band1 band0 ring ring_vco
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
+ bb_sel_nd bias_en_nd ] [ p5_nb p4_nb p3_nb p2_nb p1_nb p0_nb code6_nb code5_nb code4_nb code3_nb code2_nb
+ code1_nb code0_nb r0en_nb offset7_nb offset6_nb offset5_nb offset4_nb offset3_nb offset2_nb offset1_nb
+ offset0_nb trim7_nb trim6_nb trim5_nb trim4_nb trim3_nb trim2_nb trim1_nb trim0_nb icp4_nb icp3_nb icp2_nb
+ icp1_nb icp0_nb band3_nb band2_nb band1_nb band0_nb hold_nb hold_mid_nb bb_sel_nb bias_en_nb ] core_out
* The bridges drive 0 V while the operating point is found and switch to the presets once
* the transient starts. Each reaches its inverter through 2 kohm and 10 fF, which the deck
* holds at the preset during the operating point, so the bridge's first edge moves the
* inverter's input by under 50 mV. Driven directly, every bit preset low pulsed high until
* its bridge crossed the inverter's threshold, which turned on the DAC's unused pump-code
* and trim legs and pulled its cell bias 3.3 mV low at ff.
.model core_out dac_bridge(out_low=0 out_high={vdd} t_rise=1p t_fall=1p)
rlogic_p5 p5_nb p5_n 2k
clogic_p5 p5_n vss 10f
rlogic_p4 p4_nb p4_n 2k
clogic_p4 p4_n vss 10f
rlogic_p3 p3_nb p3_n 2k
clogic_p3 p3_n vss 10f
rlogic_p2 p2_nb p2_n 2k
clogic_p2 p2_n vss 10f
rlogic_p1 p1_nb p1_n 2k
clogic_p1 p1_n vss 10f
rlogic_p0 p0_nb p0_n 2k
clogic_p0 p0_n vss 10f
rlogic_code6 code6_nb code6_n 2k
clogic_code6 code6_n vss 10f
rlogic_code5 code5_nb code5_n 2k
clogic_code5 code5_n vss 10f
rlogic_code4 code4_nb code4_n 2k
clogic_code4 code4_n vss 10f
rlogic_code3 code3_nb code3_n 2k
clogic_code3 code3_n vss 10f
rlogic_code2 code2_nb code2_n 2k
clogic_code2 code2_n vss 10f
rlogic_code1 code1_nb code1_n 2k
clogic_code1 code1_n vss 10f
rlogic_code0 code0_nb code0_n 2k
clogic_code0 code0_n vss 10f
rlogic_r0en r0en_nb r0en_n 2k
clogic_r0en r0en_n vss 10f
rlogic_offset7 offset7_nb offset7_n 2k
clogic_offset7 offset7_n vss 10f
rlogic_offset6 offset6_nb offset6_n 2k
clogic_offset6 offset6_n vss 10f
rlogic_offset5 offset5_nb offset5_n 2k
clogic_offset5 offset5_n vss 10f
rlogic_offset4 offset4_nb offset4_n 2k
clogic_offset4 offset4_n vss 10f
rlogic_offset3 offset3_nb offset3_n 2k
clogic_offset3 offset3_n vss 10f
rlogic_offset2 offset2_nb offset2_n 2k
clogic_offset2 offset2_n vss 10f
rlogic_offset1 offset1_nb offset1_n 2k
clogic_offset1 offset1_n vss 10f
rlogic_offset0 offset0_nb offset0_n 2k
clogic_offset0 offset0_n vss 10f
rlogic_trim7 trim7_nb trim7_n 2k
clogic_trim7 trim7_n vss 10f
rlogic_trim6 trim6_nb trim6_n 2k
clogic_trim6 trim6_n vss 10f
rlogic_trim5 trim5_nb trim5_n 2k
clogic_trim5 trim5_n vss 10f
rlogic_trim4 trim4_nb trim4_n 2k
clogic_trim4 trim4_n vss 10f
rlogic_trim3 trim3_nb trim3_n 2k
clogic_trim3 trim3_n vss 10f
rlogic_trim2 trim2_nb trim2_n 2k
clogic_trim2 trim2_n vss 10f
rlogic_trim1 trim1_nb trim1_n 2k
clogic_trim1 trim1_n vss 10f
rlogic_trim0 trim0_nb trim0_n 2k
clogic_trim0 trim0_n vss 10f
rlogic_icp4 icp4_nb icp4_n 2k
clogic_icp4 icp4_n vss 10f
rlogic_icp3 icp3_nb icp3_n 2k
clogic_icp3 icp3_n vss 10f
rlogic_icp2 icp2_nb icp2_n 2k
clogic_icp2 icp2_n vss 10f
rlogic_icp1 icp1_nb icp1_n 2k
clogic_icp1 icp1_n vss 10f
rlogic_icp0 icp0_nb icp0_n 2k
clogic_icp0 icp0_n vss 10f
rlogic_band3 band3_nb band3_n 2k
clogic_band3 band3_n vss 10f
rlogic_band2 band2_nb band2_n 2k
clogic_band2 band2_n vss 10f
rlogic_band1 band1_nb band1_n 2k
clogic_band1 band1_n vss 10f
rlogic_band0 band0_nb band0_n 2k
clogic_band0 band0_n vss 10f
rlogic_hold hold_nb hold_n 2k
clogic_hold hold_n vss 10f
rlogic_hold_mid hold_mid_nb hold_mid_n 2k
clogic_hold_mid hold_mid_n vss 10f
rlogic_bb_sel bb_sel_nb bb_sel_n 2k
clogic_bb_sel bb_sel_n vss 10f
rlogic_bias_en bias_en_nb bias_en_n 2k
clogic_bias_en bias_en_n vss 10f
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
