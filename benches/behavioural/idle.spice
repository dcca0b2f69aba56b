* Idle stand-ins for the alignment run
* The loop is open in that run: these blocks carry no current, their outputs
* rest at vss, and the filter holds the preset control voltage on a large capacitor.

*@ bias
.subckt bias vdd vss en vbn vmid vlow
rvbn vbn vss 1meg
rvmid vmid vss 1meg
rvlow vlow vss 1meg
.ends bias

*@ pfd
.subckt pfd vdd vss ref fb up upb dn dnb
rup up vss 1meg
rupb upb vss 1meg
rdn dn vss 1meg
rdnb dnb vss 1meg
.ends pfd

*@ charge_pump
.subckt charge_pump vdd vss vbn icp4 icp3 icp2 icp1 icp0 up upb dn dnb hold hold_mid vlow vmid out nbias
.ends charge_pump

*@ residue_dac
.subckt residue_dac vdd vss vbn nbias icp4 icp3 icp2 icp1 icp0 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ code6 code5 code4 code3 code2 code1 code0 r0en offset5 offset4 offset3 offset2 offset1 offset0 dwin out
.ends residue_dac

*@ loop_filter
.subckt loop_filter vctrl vss
chold vctrl vss 1u
.ends loop_filter

*@ bang_bang
.subckt bang_bang vdd vss ref fb fb1 sel q
rq q vss 1meg
.ends bang_bang
