* Garvane charge pump and bias bench

.csparam supply = {vdd}
.options method=trap

* Supplies, the blocks' own ramping from zero in the start-up run alone
vdd vdd 0 dc {vdd} pwl(0 {vdd} 1n {vdd})
vdrv vdrv 0 {vdd}

* Digital inputs through 100 ohm into kit inverters
vs_en s_en 0 0
rs_en s_en i_en 100
xd_en 0 vdrv i_en en INVx1_ASAP7_75t_R
vs_hold s_hold 0 dc {vdd} pulse({vdd} {vdd} 0 15p 15p 1n 4n)
rs_hold s_hold i_hold 100
xd_hold 0 vdrv i_hold hold INVx1_ASAP7_75t_R
vs_hold_mid s_hold_mid 0 dc {vdd} pulse({vdd} {vdd} 0 15p 15p 1n 4n)
rs_hold_mid s_hold_mid i_hold_mid 100
xd_hold_mid 0 vdrv i_hold_mid hold_mid INVx1_ASAP7_75t_R
vs_icp0 s_icp0 0 0
rs_icp0 s_icp0 i_icp0 100
xd_icp0 0 vdrv i_icp0 icp0 INVx1_ASAP7_75t_R
vs_icp1 s_icp1 0 0
rs_icp1 s_icp1 i_icp1 100
xd_icp1 0 vdrv i_icp1 icp1 INVx1_ASAP7_75t_R
vs_icp2 s_icp2 0 0
rs_icp2 s_icp2 i_icp2 100
xd_icp2 0 vdrv i_icp2 icp2 INVx1_ASAP7_75t_R
vs_icp3 s_icp3 0 0
rs_icp3 s_icp3 i_icp3 100
xd_icp3 0 vdrv i_icp3 icp3 INVx1_ASAP7_75t_R
vs_icp4 s_icp4 0 0
rs_icp4 s_icp4 i_icp4 100
xd_icp4 0 vdrv i_icp4 icp4 INVx1_ASAP7_75t_R
vs_up s_up 0 dc {vdd} pulse({vdd} {vdd} 0 15p 15p 1n 4n)
rs_up s_up i_up 100
xd_up 0 vdrv i_up up INVx2_ASAP7_75t_R
vs_upb s_upb 0 dc 0 pulse(0 0 0 15p 15p 1n 4n)
rs_upb s_upb i_upb 100
xd_upb 0 vdrv i_upb upb INVx2_ASAP7_75t_R
vs_dn s_dn 0 dc {vdd} pulse({vdd} {vdd} 0 15p 15p 1n 4n)
rs_dn s_dn i_dn 100
xd_dn 0 vdrv i_dn dn INVx2_ASAP7_75t_R
vs_dnb s_dnb 0 dc 0 pulse(0 0 0 15p 15p 1n 4n)
rs_dnb s_dnb i_dnb 100
xd_dnb 0 vdrv i_dnb dnb INVx2_ASAP7_75t_R

xbias vdd 0 en vbn vmid vlow bias
xpump vdd 0 vbn icp4 icp3 icp2 icp1 icp0 up upb dn dnb hold hold_mid vlow vmid out nbias charge_pump
xfilter out 0 loop_filter

* Output held through 100 ohm. The sweep runs from mid-window to the bottom and then up to the top,
* so that each state needs one operating point, solved at mid-window.
vsweep sweep 0 0
bhold hsrc 0 v = {vdd} * (0.5 - 0.24 * (v(sweep) < 0.333333333 ? v(sweep) / 0.333333333
+ : (1.333333333 - 2 * v(sweep)) / 0.666666667))
vhold held hsrc 0
rhold held out 100

* Breakpoints every 5 ps across the hold run's mode changes, where a 200 ps step stops ngspice on
* a too-small timestep
vtick tick 0 pwl(0 0 1 0)
rtick tick 0 1k

.control
set num_threads=1
let half = supply / 2

* Figures and counters kept from one run to the next, made before the first run so that they
* live outside every run's own vectors
let icp = vector(16)
let current_up = vector(9)
let current_dn = vector(9)
let updn_worst = 0
let charge = 0
let lsb = 0
let code = 0
let bit = 0
let point = 0

* Overlap pulses of 40 ps at each reference edge into mid-window at icp 24. The drivers' unequal
* edges stretch each pulse by about 10 ps at tt, so the sources are 30 ps wide.
alter vs_icp0 dc = $&supply
alter vs_icp1 dc = $&supply
alter vs_icp2 dc = $&supply
alter @vs_up[pulse] = [ $&supply 0 2n 15p 15p 30p 4n ]
alter @vs_upb[pulse] = [ 0 $&supply 2n 15p 15p 30p 4n ]
alter @vs_dn[pulse] = [ $&supply 0 2n 15p 15p 30p 4n ]
alter @vs_dnb[pulse] = [ 0 $&supply 2n 15p 15p 30p 4n ]
tran 0.5p 40n 0 2.857p
rusage trantime tranpoints
meas tran charge_probe integ i(vhold) from=16n to=40n
meas tran drawn_probe integ i(vdd) from=16n to=40n
let charge = charge_probe / 6
let power = -1e6 * supply * drawn_probe / 6 / 4e-9
let both = (v(up) gt half) * (v(dn) gt half)
meas tran overlap_probe integ both from=0 to=40n
let rising = both[1,length(both) - 1] - both[0,length(both) - 2]
let pulses = mean(rising gt 0.5) * length(rising)
let overlap = 1e12 * overlap_probe / pulses
let net_fc = 1e15 * charge
echo net_charge_fc = $&net_fc
echo overlap_ps = $&overlap
echo power_uw = $&power

* Detector pulses with the bias off, fb 120 ps ahead and a 35 ps reset, into 0.42 vdd (a ninth
* of the sweep)
alter vs_en dc = $&supply
alter vsweep dc = 0.111111111
alter @vs_dn[pulse] = [ $&supply 0 1.88n 15p 15p 140p 4n ]
alter @vs_dnb[pulse] = [ 0 $&supply 1.88n 15p 15p 140p 4n ]
alter @vs_up[pulse] = [ $&supply 0 2n 15p 15p 20p 4n ]
alter @vs_upb[pulse] = [ 0 $&supply 2n 15p 15p 20p 4n ]
tran 0.5p 40n 0 2.857p
meas tran off_probe integ i(vhold) from=16n to=40n
let off = 1e15 * off_probe / 6
let vbn_off = 1e3 * vecmax(abs(v(vbn)))
echo off_charge_fc = $&off
echo off_vbn_mv = $&vbn_off

* Held at vlow, to vmid at 20 ns, back to vlow at 620 ns, into the filter alone
alter vs_en dc = 0
alter vsweep dc = 0
alter rhold = 1e15
alter @vs_up[pulse] = [ $&supply $&supply 0 15p 15p 1n 4n ]
alter @vs_upb[pulse] = [ 0 0 0 15p 15p 1n 4n ]
alter @vs_dn[pulse] = [ $&supply $&supply 0 15p 15p 1n 4n ]
alter @vs_dnb[pulse] = [ 0 0 0 15p 15p 1n 4n ]
alter @vs_hold[pulse] = [ 0 $&supply 20n 15p 15p 599.985n 10u ]
alter @vs_hold_mid[pulse] = [ $&supply 0 20n 15p 15p 599.985n 10u ]
alter @vtick[pwl] = [
+ 19.900n 0 19.905n 1 19.910n 0 19.915n 1 19.920n 0 19.925n 1 19.930n 0 19.935n 1 19.940n 0
+ 19.945n 1 19.950n 0 19.955n 1 19.960n 0 19.965n 1 19.970n 0 19.975n 1 19.980n 0 19.985n 1
+ 19.990n 0 19.995n 1 20.000n 0 20.005n 1 20.010n 0 20.015n 1 20.020n 0 20.025n 1 20.030n 0
+ 20.035n 1 20.040n 0 20.045n 1 20.050n 0 20.055n 1 20.060n 0 20.065n 1 20.070n 0 20.075n 1
+ 20.080n 0 20.085n 1 20.090n 0 20.095n 1 20.100n 0 20.105n 1 20.110n 0 20.115n 1 20.120n 0
+ 20.125n 1 20.130n 0 20.135n 1 20.140n 0 20.145n 1 20.150n 0 20.155n 1 20.160n 0 20.165n 1
+ 20.170n 0 20.175n 1 20.180n 0 20.185n 1 20.190n 0 20.195n 1 20.200n 0 20.205n 1 20.210n 0
+ 20.215n 1 20.220n 0 20.225n 1 20.230n 0 20.235n 1 20.240n 0 20.245n 1 20.250n 0 20.255n 1
+ 20.260n 0 20.265n 1 20.270n 0 20.275n 1 20.280n 0 20.285n 1 20.290n 0 20.295n 1 20.300n 0
+ 619.900n 1 619.905n 0 619.910n 1 619.915n 0 619.920n 1 619.925n 0 619.930n 1 619.935n 0 619.940n 1
+ 619.945n 0 619.950n 1 619.955n 0 619.960n 1 619.965n 0 619.970n 1 619.975n 0 619.980n 1 619.985n 0
+ 619.990n 1 619.995n 0 620.000n 1 620.005n 0 620.010n 1 620.015n 0 620.020n 1 620.025n 0 620.030n 1
+ 620.035n 0 620.040n 1 620.045n 0 620.050n 1 620.055n 0 620.060n 1 620.065n 0 620.070n 1 620.075n 0
+ 620.080n 1 620.085n 0 620.090n 1 620.095n 0 620.100n 1 620.105n 0 620.110n 1 620.115n 0 620.120n 1
+ 620.125n 0 620.130n 1 620.135n 0 620.140n 1 620.145n 0 620.150n 1 620.155n 0 620.160n 1 620.165n 0
+ 620.170n 1 620.175n 0 620.180n 1 620.185n 0 620.190n 1 620.195n 0 620.200n 1 620.205n 0 620.210n 1
+ 620.215n 0 620.220n 1 620.225n 0 620.230n 1 620.235n 0 620.240n 1 620.245n 0 620.250n 1 620.255n 0
+ 620.260n 1 620.265n 0 620.270n 1 620.275n 0 620.280n 1 620.285n 0 620.290n 1 620.295n 0 620.300n 1
+ ]
tran 1p 1220n 0 200p

* Take vmid and vlow as their mean over the last 100 ns of each phase, because trap rings from step
* to step on the divider's high-impedance nodes (about 3 mV peak to peak at ff) while out stays still
meas tran mid_level avg v(vmid) from=519n to=619n
meas tran low_level avg v(vlow) from=1119n to=1219n

* Compare out with its targets 1 ns before each phase ends
meas tran out_mid find v(out) at=619n
meas tran out_low find v(out) at=1219n
let hold_low = 1e3 * (out_low - low_level)
let hold_mid = 1e3 * (out_mid - mid_level)
let hold_error = abs(hold_low)
if abs(hold_mid) gt hold_error
  let hold_error = abs(hold_mid)
end
let span = 100 * ((out_mid - out_low) / (mid_level - low_level) - 1)

* Time each step into a 2 mV band
let outside = abs(v(out) - mid_level) gt 2e-3
meas tran rise_probe when outside=0.5 fall=LAST from=20n to=620n
let outside = abs(v(out) - low_level) gt 2e-3
meas tran fall_probe when outside=0.5 fall=LAST from=620n to=1220n
let settle = 1e9 * rise_probe - 20
let fall = 1e9 * fall_probe - 620
if fall gt settle
  let settle = fall
end
echo hold_low_error_mv = $&hold_low
echo hold_mid_error_mv = $&hold_mid
echo hold_error_mv = $&hold_error
echo hold_span_error_pct = $&span
echo hold_settle_ns = $&settle

* Supply ramp from zero in 1 ns with hold asserted
alter @vtick[pwl] = [ 0 0 1 0 ]
alter @vdd[pwl] = [ 0 0 1n $&supply ]
alter @vs_hold[pulse] = [ 0 0 0 15p 15p 1n 4n ]
alter @vs_hold_mid[pulse] = [ $&supply $&supply 0 15p 15p 1n 4n ]
tran 1p 80n 0 20p
meas tran vbn_final find v(vbn) at=80n
meas tran nbias_final find v(nbias) at=80n
meas tran pbias_final find v(xpump.pbias) at=80n

* Time vbn and the pump's own bias lines into 2 % of their final values
let outside = abs(v(vbn) - vbn_final) gt 0.02 * vbn_final
meas tran vbn_probe when outside=0.5 fall=LAST
let outside = abs(v(nbias) - nbias_final) gt 0.02 * abs(nbias_final)
meas tran nbias_probe when outside=0.5 fall=LAST
let outside = abs(v(xpump.pbias) - pbias_final) gt 0.02 * abs(pbias_final)
meas tran pbias_probe when outside=0.5 fall=LAST
let bias_start = 1e9 * vbn_probe
let pump_start = 1e9 * nbias_probe
if pbias_probe gt nbias_probe
  let pump_start = 1e9 * pbias_probe
end
let vbn_mv = 1e3 * vbn_final
echo bias_start_ns = $&bias_start
echo vbn_mv = $&vbn_mv
echo pump_bias_start_ns = $&pump_start

* DC currents across the window at every code in use, UP then DN. Allow 200 iterations a point and
* put 1 nS from every node to ground, because the stacks of an idle leg float on leakage and leave
* the matrix near singular, so that each point of the sweep falls back to gmin stepping. Against
* 100 pS the shunt moves the currents by at most 0.2 %.
alter @vdd[pwl] = [ 0 $&supply 1n $&supply ]
alter rhold = 100
alter vs_en dc = 0
alter vs_hold dc = $&supply
alter vs_hold_mid dc = $&supply
option itl2=200 rshunt=1e9
let code = 16
while code le 31
  set c = "$&code"
  let bit = 0
  while bit lt 5
    set b = "$&bit"
    let level = supply * (1 - (floor(code / 2 ^ bit) - 2 * floor(code / 2 ^ (bit + 1))))
    alter vs_icp{$b} dc = $&level
    let bit = bit + 1
  end

  * UP: up high, dn low
  alter vs_up dc = 0
  alter vs_upb dc = $&supply
  alter vs_dn dc = $&supply
  alter vs_dnb dc = 0
  dc vsweep 0 1.0052083 0.0208333
  let point = 0
  while point lt 9
    let level = supply * (0.3 + 0.05 * point)
    meas dc probe find i(vhold) when v(out)=$&level rise=1
    let current_up[point] = probe
    let point = point + 1
  end

  * DN: dn high, up low
  alter vs_up dc = $&supply
  alter vs_upb dc = 0
  alter vs_dn dc = 0
  alter vs_dnb dc = $&supply
  dc vsweep 0 1.0052083 0.0208333
  let point = 0
  while point lt 9
    let level = supply * (0.3 + 0.05 * point)
    meas dc probe find i(vhold) when v(out)=$&level rise=1
    let current_dn[point] = -probe
    let point = point + 1
  end

  * Mean at mid-window, UP against DN across the window, spread at icp 24
  let average = (current_up + current_dn) / 2
  let icp[code - 16] = average[4]
  let spread = 100 * (current_up - current_dn) / average
  let worst = vecmax(spread)
  if abs(vecmin(spread)) gt abs(worst)
    let worst = vecmin(spread)
  end
  if abs(worst) gt abs(updn_worst)
    let updn_worst = worst
  end
  let icp_ua = 1e6 * average[4]
  echo icp{$c}_ua = $&icp_ua
  echo updn_mismatch_icp{$c}_pct = $&worst
  if code eq 24
    let icp_spread = 100 * (vecmax(average) - vecmin(average)) / average[4]
    echo icp24_spread_pct = $&icp_spread
    let lsb = average[4] * 142.857e-12 / 128
  end
  let code = code + 1
end

* Step from each code to the next at mid-window
let steps = 100 * (icp[1,15] / icp[0,14] - 1)
let code = 17
while code le 31
  set c = "$&code"
  let step = steps[code - 17]
  echo step{$c}_pct = $&step
  let code = code + 1
end
let step_max = vecmax(steps)
let mismatch_max = updn_worst
let net_lsb = charge / lsb
echo step_max_pct = $&step_max
echo updn_mismatch_max_pct = $&mismatch_max
echo net_charge_lsb = $&net_lsb
.endc
.end
