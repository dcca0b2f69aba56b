Design notes
============

Each entry is a failure met while building the blocks and the loop, with its
cause and the fix that went in. Figures are from the schematic unless an
entry says otherwise.

Ring oscillator
---------------

Short tuning in the low bands
  A fixed varactor with plain switched capacitors left the low bands short of
  tuning, because the 1/C law shrinks the relative tuning as fixed
  capacitance is added. Each bank unit is now part varactor and part fixed
  capacitor.

Tuning slope falling 2 to 3:1 over the window
  With balanced stages the varactor turned on only near the top of the swing.
  The stages are skewed 4.7:1 (pull-up over pull-down), which brings the
  in-band slope spread to 1.6 to 1.8. The target of 1.5:1 is still missed and
  is listed as open.

Singular operating point
  An idle bank unit's node floated. A 2-fin keeper holds every idle unit at
  vss.

Band lines bouncing ±45 mV
  Kit inverters driving the switch gates directly let the band lines follow
  the ring through the gate capacitance. Each band bit is buffered inside the
  block.

No junction capacitance
  The kit cards leave the junction section empty, and BSIM-CMG's defaults give
  zero area and perimeter, so a 2-fin drain showed 23 aF. Every device now
  takes its junctions from its fin count (README, Device geometry). On the
  unchanged schematic that slowed the two-high ring by 13 to 25 %: the top band
  fell from 8.92 to 6.70 GHz at ss, and N = 27 to 31 had no band there
  (headroom -13.5 %, ring bench runs ring-ring-base-tt, -ss, -ff). The core is
  now one inverter a stage at minimum length, which reached 15 GHz at the ss top
  band in a scratch deck, and that speed was spent on starving and a larger
  band bank.

Ring 7 to 12 % faster cold than hot
  The unstarved core ran 7.2 % faster at 0 °C than at 105 °C at tt, band 8,
  so a band searched hot could not tune low enough once the die cooled. Each
  pull-down has a 176-fin footer whose gate comes from a 3.5 kOhm resistor
  into an 8-fin diode. The current (vdd less the diode's Vgs) over the
  resistor rises as the threshold falls with heat, which holds a band within
  1.2 % either way at every corner (ring bench, final runs). Footers at a fixed
  gate voltage drifted -20.7 % at 0.4·vdd and -3.3 % at 0.5·vdd, and the
  diode bias with 6 kOhm was under-compensated (+5.3 %).

Ring drift at the supply and resistor crossings
  The footers' gate came from a 3.5 kOhm resistor of the kit's spread, fed
  from vdd into an 8-fin diode. The gate then followed both the supply and
  the resistor spread, from 0.317 to 0.418 V over the crossings, and the
  ring's temperature slope followed it: ss at 0.735 V with rscale 0.8 drifted
  ±2.4 % (band 15 at 0.7·vdd) and ff at 0.665 V with rscale 1.2 −2.6 % (band
  0), against ±1.5 % (design review, "Review of the repaired blocks and the
  corner runs", finding 32). The slope depends on how hard the footers
  starve, so the gate must sit near one voltage at every corner and crossing.
  Scratch decks of bias and ring (schematic, bands 0 and 15 at 0.2, 0.45 and
  0.7·vdd, 0 and 105 °C, 2026-12-22) showed that with its gate held by an
  ideal source at 0.385 V band 15 drifts at most 0.97 to 1.86 % at ss, ff and
  both crossings, and that the unstarved ring drifts 2.5 to 3.8 %. The
  attempts on the way:

  * The bias block's current mirrored into the slvt diode (about 96 uA):
    +1.05 % at the ss crossing and −13.5 % at the ff crossing, because the
    beta multiplier's current rises about 40 % over the range and falls with
    the resistors, so the ff crossing starves hard. Twice and four times the
    current gave +3.3 and −3.8 %, then +3.7 and +1.8 %.
  * The same current through a 14 kOhm resistor: −8.9 % at the ss crossing
    and −24 % at the ff crossing.
  * A gate at 0.525·vdd from a divider: within 1.4 % at the crossings, but
    −2.4 % at ss and +1.9 % at ff, because the gate then follows the supply.
  * An rvt diode alone on the mirrored current: 0.378 to 0.385 V at tt, ss
    and ff, but up to 0.430 V at the ss crossing and down to 0.342 V at the
    ff crossing (operating points at 0 and 105 °C).

  The gate now comes from a node where the bias block's current, copied 1:1
  through a PMOS mirror, feeds a 2-fin rvt diode, and a 30k and 29k divider
  from vdd pulls the same node toward half the supply. The diode does not
  follow the supply and the divider does not follow the resistor spread, so
  the blend holds the gate at 360.4, 365.6 and 372.2 mV at ss, tt and ff
  (ring bench, 2026-12-23), and 401.3 and 342.3 mV at the ss and ff
  crossings. The band drifts 0.50, 0.90 and 1.20 % either way at tt, ss and
  ff, and 1.26 % at ss with 0.735 V and rscale 0.8 and 0.89 % at ff with
  0.665 V and rscale 1.2, so the search threshold stays 240 (ring bench,
  `signoff sim` at each corner and with `--at` at the crossings). At the ff
  crossing the gain at the lock points reaches 7.84 GHz/V, above the 7.5 GHz/V
  of the Garvane architecture, Budgets, which the three corners hold (at most
  7.14 GHz/V), with a slope spread of 1.75. The ring takes vbn as a new
  port. A blend with a
  20k and 20k divider left the ss top of band 8 short, headroom 5.92 % at
  N = 23 against 6 % (ring bench at ss), and the 30k and 29k divider raises
  the gate at ss by 2.7 mV.

Bias noise on the footer gate
  The ring's gain on the footer gate is 27.5 GHz/V at the tt lock point of
  N = 28, about five times its Kvco, so the bias network's noise there
  reaches the output almost undivided (design review, finding 33). With the
  new bias behind 10 kOhm and 15 pF the gate carried 16.5 nV/rtHz at 1 MHz,
  mostly flicker noise of the 2-fin mirror and diode, and 1.43 ps rms
  through the nominal loop (ring bench at tt). The filter resistor is now
  400 kOhm with the same 15 pF ideal capacitor, a 26 kHz pole, which leaves
  2.26 nV/rtHz at 1 MHz and 0.191 ps (ring bench at tt). A scratch sweep of
  the filter at tt gave 0.405 ps with 100 kOhm, 0.222 ps with 300 kOhm and
  0.169 ps with 500 kOhm at 15 pF. The 256-fin MOS capacitor on the gate is
  gone.

Footer gate in decks that start from the initial conditions
  The footer gate settles with a time constant of about 6 us, while the ring
  decks and the loop's warm-up ramp the supply over 200 ps and run a few
  nanoseconds. Each of them now starts the gate at its operating point
  (.ic), which a short operating-point deck of bias and ring finds at the
  deck's corner, temperature and supply (garvane/ring.py). The rest of the
  bias path settles within about 4 ns. With the new bias the check runs
  counted no error and moved the phase 50.07, 41.28 and 37.66 LSB toward
  lock at tt, ss and ff, with the closed-loop ring 331, 343 and 1707 ppm
  from the warm-up's line in the first cycle and steady within 53 ppm over
  three cycles, and the power run drew 2.618 mW at 321.6 ppm at tt
  (`signoff sim`, 2026-12-23, 15.4, 14.9 and 19.6 minutes of CPU for the
  check runs and 16.0 for the power run). The settle run at tt locked in 58
  cycles from 19.86 LSB off, wandered 0.013 LSB and ended the 16-LSB move
  2.51 LSB from the law with trim 121, 3.53 and 4.12 % from its model on
  excursion and settling (`signoff sim`, 2026-12-23, 25.1 minutes of CPU).

Power-up after bias enable
  The ring's frequency follows only its footer gate once the bias block is
  enabled, and the gate takes microseconds, so the power-up bench
  (benches/ring_powerup.py) follows the gate with the ring held at vss and
  reads the ring's gain on it from two running decks with the gate held
  2 mV either side of its operating point. The time from en rising until
  the frequency stays within 0.1 % of the settled one is 31.9 us at tt,
  45.8 us at ss and 20.2 us at ff, band 8 with vctrl at vlow, after the gate
  rises 45.8, 58.7 and 41.6 mV (power-up bench, 2026-12-23). The logic's
  start-up wait must cover it before the band search starts. A run with the
  ring oscillating through the whole settling would take about 12 million
  time steps at 50 a cycle.

Bias still settling inside the first window
  With a 14 kOhm resistor into a 2-fin diode, periods inside one measurement
  window differed by 0.27 % at ss. The bias impedance is four times lower.

Period spread from the bench's control source
  The larger varactor load on vctrl settled slowly through the bench's
  20 ohm source (0.21 % period spread at band 1, 105 °C). The bench drives
  vctrl through 5 ohm.

Stacked footers over the gain budget
  Footers of twice the minimum length met every band row and reached 9.15 GHz
  at the ss top band, but the gain at N = 29 to 31 at ff rose to 7.5 to
  8.1 GHz/V, over the 7.5 GHz/V of the Garvane architecture, Budgets. The
  footers stay at minimum length.

Ring bench starting with vctrl ripple
  A bare 100 ohm source left ±15 mV of third-harmonic ripple on vctrl. The
  bench drives vctrl through 20 ohm with a copy of the filter's ripple
  capacitor.

Charge pump and bias
--------------------

Hold error of 24 mV at ss and vlow
  The single-stage follower's slvt input pair sat 80 mV from triode. lvt
  input pairs, slvt mirrors and a Miller second stage bring the error to
  about 1 mV.

UP current 17 % low at low common mode
  The replica amplifier was a diode-loaded pair whose tail collapsed. A
  complementary amplifier drives pbias, with a 0.4 pF dominant pole.

Mismatch of 15 % at icp 31, ss, top of the window
  Shared steering switches did not match the replica's drop. Each leg group
  has its own switch set at 4 fins per unit.

Icp 13 % low
  The reference device was twice the length of the legs, which also carry a
  rail switch. The master copy is now a leg, rail switch included.

Mismatch of 3.7 % at icp 0 and 105 C
  Leakage through lvt rail switches. They are rvt.

Hold droop of 44 mV
  An 8-fin hold gate carried C1's charging current. It is 64 fins.

Pump drawing 59 uA with the bias off
  Gate leakage held nbias up. A detector pulls nbias low while vbn is low.

MOS capacitors of thousands of fins
  The pump, DAC and bias used MOS devices of 1000 to 16000 fins as hold,
  decoupling and compensation capacitors. Each one added internal BSIM-CMG
  nodes to every Newton iteration, and the internal drain node of the pump's
  3000-fin off-node capacitor was the node named singular before the settle
  run's time step collapsed. They are now ideal capacitors of the same value
  (0.0535 fF a fin at mid-supply). The Miller capacitor of the pump's
  amplifier is the exception: it sits at about 0.14 V, where the device gave
  161 fF rather than the 375 fF of the per-fin rule, so 161 fF went in. The
  block benches at tt moved by under 0.5 % except the bias start-up, 2.57 ns
  before and 3.09 ns after, because the ideal 53.5 fF on vbn no longer drops
  to 23 fF below 0.2 V during the supply ramp.

Pump operating point NaN at ff with the bias off or in hold
  Legs of four devices in series at the unit current of 3.125 uA left chains
  of nodes held only by sub-pA leakage at 0 °C while their rail switches were
  open, and the operating point went to NaN. Each leg has a 1-fin switch that
  closes while the pump is parked (park is biased NAND run).

Hold settling of 600 ns at ff
  The trapezoidal integrator rang from step to step on vmid, the bias
  divider's high-impedance node (±1.6 mV at ff), and the bench read no
  settling and a -1.37 mV hold error. The bench compares out with the
  average of vmid and vlow over the last 100 ns of each phase (56 ns and
  0.04 mV at ff).

Steps over 6.5 % at 3 sigma
  Every FinFET of the pump takes a seeded threshold offset of 10 mV over the
  square root of its fin count, as in the DAC bench, and each of 8 seeds
  gives the UP and DN currents at every code in use with out held at vdd/2.
  The 3-sigma step is the mean over the seeds plus three standard
  deviations, and UP and DN are judged apart. With unit legs of 4 fins four
  high, the unit spread by 7.2 % on DN and 3.6 % on UP, and the step from
  icp 17 to 18 reached 7.05 % on DN and 6.70 % on UP (seeded decks of the
  pump_mismatch bench run on the corner's netlist at tt, 2026-12-22,
  schematic). The DN legs are now twelve high at 12 fins a unit and the UP
  legs eight high at 8 fins a unit, and each replica leg follows its side.
  Fins and stack height grow together, so the unit current stays at
  3.125 uA: icp 16 gives 53.00 uA against 53.76 uA before (pump bench, tt).
  The legs do not connect to out, so the capacitance on vctrl is unchanged. The
  steering nodes carry three times the drain capacitance on DN, and the net
  charge with 45 ps overlaps at tt moved from -0.145 to -0.192 LSB. The DN
  master in the reference branch stays four high at 16 fins, so it is no
  longer a copy of a leg. Icp at icp 16 is 53.00, 42.37 and 69.47 uA at
  tt, ss and ff against 53.8, 42.7 and 70.7 uA before (Garvane, Results),
  within 1.7 %. The table gives each leg as fins by stack height.

  ================  ======  ==============================  ==========================
  DN legs, UP legs  Corner  Largest step at 3 sigma         Run (schematic)
  ================  ======  ==============================  ==========================
  4 × 4, 4 × 4      tt      7.05 % (DN, icp 17 to 18)       seeded decks, 2026-12-22
  12 × 12, 8 × 8    tt      6.11 % (UP, icp 16 to 17)       pump_mismatch, 2026-12-23
  12 × 12, 8 × 8    ss      6.08 % (UP, icp 16 to 17)       pump_mismatch, 2026-12-23
  12 × 12, 8 × 8    ff      6.13 % (UP, icp 16 to 17)       pump_mismatch, 2026-12-23
  ================  ======  ==============================  ==========================

  The nominal steps are unchanged by the longer legs. The table gives the
  pump and pump_mismatch benches of 2026-12-23 at each corner.

  ======  ==================  ===================  ================  ===========
  Corner  Icp at icp 16, 31   Largest step         Largest step at   UP/DN
                              (nominal)            3 sigma           mismatch
  ======  ==================  ===================  ================  ===========
  tt      53.0, 99.7 uA       5.87 %               6.11 %            0.59 %
  ss      42.4, 79.7 uA       5.87 %               6.08 %            1.22 %
  ff      69.5, 130.7 uA      5.88 %               6.13 %            0.45 %
  ======  ==================  ===================  ================  ===========

  At tt the UP/DN mismatch over the window rose from 0.37 % with the
  four-high legs (pump bench, 2026-12-22), because the UP and DN stacks now
  differ in height and so in output resistance.

DC sweeps thirty times slower with long stacks
  With eight-high legs, two DC sweeps of the pump took 183 s against 6.6 s
  for the four-high legs (scratch decks at tt), because the stacks of an
  idle leg float on leakage and nearly every point of the sweep fell back
  to gmin stepping. The DC part of the pump bench puts 1 nS from every node
  to ground rather than 100 pS, which brings the two sweeps to 4.4 s with
  the twelve-high DN legs. On the four-high legs at icp 16 the larger shunt
  raised UP by 0.2 % and DN by 0.07 %. A transient step of the overlap run
  costs 3.42 ms at tt against 3.08 ms before, and the seeded operating
  points take about 75 s a seed.

Model's pump sweeps failing at ff and 0 °C
  The model's block runs and the settle run's model sweep the pump at its
  code through the bench module's own DC deck, which kept 100 pS to ground.
  With the twelve-high legs its operating point was not found at ff and
  0 °C ("trouble with node i_en" at icp 16) in the settle run at ff of a CI
  run on a clean clone of 9e94e06. That CI run was stopped during the retry
  at 1 pS, whose result was not read.
  Those sweeps now take the pump deck's 1 nS, and the same two sweeps at ff
  finish in 7 s (scratch run of the module with the CI run's ff header and
  cells). The pump currents that the model reads move by up to 0.2 % with it.

Pump bench as a plain deck
  The pump bench is a plain ngspice deck with a short post script, which
  reads the cost of a transient step from the log and fails the run when
  a step reaches 6.5 %, the bias-off charge exceeds 1 fC a cycle, vbn
  passes 50 mV with the bias off or stays under 100 mV after start-up.
  Note that the steps over seeds stay in a script, the pump_mismatch bench.
  The kit has no mismatch models, so each seed's offsets must be written
  into a copy of the pump's netlist, while a deck takes its cells from
  signoff. No row of the specification reads the pump either, so signoff
  draws no samples for it.

Detector, residue DAC and sampler
---------------------------------

DAC LSB 43 % high
  Channel-length modulation at l = 21n with unmatched drain voltages between
  the mirror stages. Stacked mirrors, a trim diode that matches the drain
  voltages and cascoded cells bring the reference chain within ±3 %.

DAC gain moving ±17 % over the control window
  The window node and the cell drains swung between the dump and the output
  voltages. A current-mode loop holds the dump node at the output within
  ±6 mV.

Code-dependent charge
  The dump node drooped during the window and the switches overlapped
  unequally at the closing edge. The dump switch is driven one inverter after
  the output switch, and the dump node carries large MOS capacitors.

PFD with no operating point
  The dynamic state node floated. Weak keepers hold it.

PFD gain of 1.1 to 1.15
  The pulse end depended on which flop fired last. Stronger evaluate and
  restore devices and a reset gate driven from the internal outputs bring the
  gain to 1.01 to 1.04 within ±5 ps.

Sampler select skew of 0.55 ps
  Unequal drivers on the two pass-gate rails. Two equal inverters drive both.

Sampler select skew of 0.60 ps at 3 sigma
  With 8-fin input buffers and select devices, the skew between the fb and
  fb1 flip points was 0.60, 0.76 and 0.31 ps at 3 sigma over seeds 1 to 4
  at tt, ss and ff (pfd bench). Both are now 16 fins: 0.40, 0.69 and
  0.36 ps (pfd bench, schematic, 2026-12-23), each read to the search's
  0.1 ps, so the ff figure is within one step of the earlier one. The
  worst decision near the metastable point is 61 and 72 ps at tt, 92 and
  88 ps at ss and 45 ps at ff for fb and fb1.

Sampler decisions depending on the previous cycle
  The latch loaded the decision nodes unequally. Buffers feed a NOR latch.

Sampler slow to decide near lock
  Near lock fb can change while the sampler evaluates. The side whose input
  device turns off is left with a floating sense node and no pull-down, so
  it regenerates only through a PMOS in weak inversion, with a time
  constant of about 100 ps: one decision in the tt settle run took 1.15 ns,
  and the collapse of that run at 376 ns followed it. With junctions the
  sampler alone stayed undecided for more than 2 ns at tt and ff. A 1-fin
  pull-down on each sense node, gated by ref, brings the worst decision at
  1e-4 ps from the metastable point to 61, 94 and 48 ps at tt, ss and ff
  (pfd bench). The pull-downs alone moved the sampler's offset from 5.0 to
  6.7 ps at tt.

Sampler loading fb and fb1 unequally
  The conducting select loaded only the selected input with the sample
  node, which put about +1.2 ps into δ with the loop's loads (divider bench,
  seeds 1 to 4). Equal 8-fin buffers take fb and fb1 into the select, and
  the sampler's offset falls to 1.3 to 1.7 ps. δ at 3 sigma was then still
  0.44 to 0.69 ps against 0.35 ps, almost all from the divider's own
  mismatch (see Divider).

Reset pulse following transistor speed
  With junctions the reset pulse was 42, 60 and 32 ps at tt, ss and ff,
  because a 1-fin pull-up set its width. The reset NAND now drives a
  20 kOhm resistor into a 16-fin gate capacitor, and each output opens only
  after a delayed copy of its flop's state, so the gate delays that open and
  close the pulse cancel and the RC sets its width: 35.0, 36.2 and 33.1 ps
  (pfd bench). The kit's gate capacitance moves against the resistor's
  corner, so the product stays within about ±5 %. At a crossing of passives
  against transistors it would spread, and no crossing has been run. The
  gain within ±5 ps rose to 1.09, 1.26 and 1.03 (next entry).

PFD gain of 1.09 to 1.26 near zero phase
  The trim equates 128 LSB with the width difference between a state near
  zero phase and one VCO period later, so the net width (UP less DN) must
  follow phase with a gain of 1.00 ± 0.03 over ±10 ps. Each output opened
  through a NOR of reset, the state and a delayed state, with three PMOS in
  series. When reset came, the NOR of the later flop had reached only 0.59 V at ss,
  where the earlier one had settled, so the later pulse closed early and the
  net width stepped by about 0.8 ps across zero phase at tt.

  Any gate that joins the delayed state with reset has only about one pulse
  width to settle, so every node from that gate to the output must settle
  within about 30 ps at ss. The attempts below were run on the detector
  deck of the pfd bench alone, on the schematic (2026-12-22), at its
  former time step of T_VCO/50.

  ======= ============================================ ================ =======
  Attempt Change                                       Gain ±5/±10 ps   Pulse
  ======= ============================================ ================ =======
  1       State input dropped, one NOR for both         1.071/1.036 tt   50.0 ps
          outputs, 12-fin stack, wider delay inverters
  2       20-fin stack, 4-fin taper                    1.016/0.999 tt   52.9 ps
  3       As 2 with 8 kOhm                             1.202/1.142 tt   31.6 ps
  4       As 3 with 24-fin stack and taper             1.276/1.195 tt   32.2 ps
  5       As 3 with a 4-fin PMOS holding the NOR       1.131/1.085 tt   43.7 ps
          output high once switched
  6       Reset sharpened by two inverters, 4 kOhm     1.132/1.094 tt   33.3 ps
  7       As 6 with a 16-fin closing NMOS              1.106/1.065 tt   26.0 ps
  8       As 7 with a 32-fin output stage, 6 kOhm      1.118/1.079 tt   27.7 ps
  9       NAND of the delayed state and reset_b,       1.060/1.018 tt   27.1 ps
          three-stage taper, 10 kOhm
  10      As 9 with 16 kOhm                            1.023/0.991 tt   36.5 ps
                                                       1.036/1.021 ss   41.0 ps
                                                       0.975/0.996 ff   33.1 ps
  11      As 10 with a 1-fin delay chain, 20 kOhm      1.020/0.999 tt   34.4 ps
                                                       1.065/1.045 ss   35.7 ps
                                                       0.957/0.987 ff   32.5 ps
  12      As 11 with 16-fin NAND and closing PMOS,     1.039/1.019 ss   31.1 ps
          wider taper, 18 kOhm                         1.010/0.989 tt   30.6 ps
                                                       0.978/0.988 ff   29.3 ps
  13      As 12 with 22 kOhm                           1.018/1.003 ss   37.6 ps
                                                       1.008/0.986 tt   36.6 ps
                                                       0.975/0.985 ff   34.9 ps
  ======= ============================================ ================ =======

  In the NOR attempts with a pulse under 35 ps the NOR output of the later
  flop sat up to 80 mV below the rail when reset arrived, because the series
  pair settles slowly into its own drain load. Attempt 10 met the gain but its
  pulse was 41 ps at ss, because its reset path held one gate more than its
  opening path. The ff figures of attempts 11 to 13 are within the scatter
  that the time step left (last entry of this section).

  The gate is now a NAND. Its lower NMOS is driven by reset_b and is on
  between pulses, so the stack node is low before the delayed state opens
  the upper one, and reset closes the pulse through a single 16-fin PMOS.
  Three stages (6, 12 and 28 fins) drive the pump's switches, and a pass
  gate and two stages drive the complement from the same node. The first
  two of the three inverters that delay the state into the gate have 1 fin,
  so the opening path slows with the reset path at ss, and 22 kOhm sets the
  pulse. The pfd bench gives (schematic, 2026-12-23):

  ====== =========== ========== ======= =============== =======
  Corner Gain ±10 ps Gain ±5 ps Pulse   Complement skew Power
  ====== =========== ========== ======= =============== =======
  tt     1.002       1.005      36.4 ps 2.1 ps          11.2 uW
  ss     1.015       1.020      37.3 ps 2.4 ps          9.9 uW
  ff     0.998       0.996      34.7 ps 1.9 ps          13.8 uW
  ====== =========== ========== ======= =============== =======

  With the NOR the complement skew was 8.7 ps at tt and 13 ps at ss, and
  the power 8.0 uW at tt. The pump's charge as the detector drives it,
  over the DC currents times the widths, is in the table below (the
  model's pump-pulse and detector runs alone at code 24, schematic,
  2026-12-23).

  ====== ============== ==============
  Corner UP, NAND / NOR DN, NAND / NOR
  ====== ============== ==============
  tt     0.987 / 0.985  0.992 / 0.990
  ss     0.996 / 0.999  1.000 / 1.003
  ff     0.974 / 0.970  0.981 / 0.977
  ====== ============== ==============

  The replica of the fb input stage carries the new gate load on its
  state node (5 fins of each type).

Detector bench starting with an output open
  With the state input dropped from the gate (attempt 2 above) the
  detector deck's operating point came out with UP open at tt, a stable
  state of a tristate detector, so the first warm-up cycle had no rising
  edge and the bench stopped. The deck now holds both flops at rest
  through .ic during the operating point, as the loop decks do.

Detector widths scattered by the time step
  At the former maximum step of T_VCO/50 (2.9 ps) the crossings read
  between time points scattered the net width by ±0.2 ps about its line at
  ff, about 0.015 of gain over ±10 ps. At 0.5 ps the scatter was within
  0.02 ps. The detector deck runs at 1 ps, where its worst residual over
  ±10 ps is 0.028, 0.047 and 0.022 ps at tt, ss and ff (pfd bench). Its
  transient takes 132 s at tt, against 29 s for the former deck of 24
  cycles at T_VCO/50.

PFD bench missing the ss flip
  With junctions the sampler flips at 7.2 ps at ss, outside the coarse
  sweep of -6 to 6 ps. The sweep runs from -8 to 16 ps.

Zero-code charge of 1.1 to 1.3 fC a window
  It came from the 128-fin window switch, not from the cells: at code 0 the
  current split by time gave -0.70 fC at the window's opening and +1.66 fC at
  its closing, with nothing between. The switch is now 32 fins, 0.16 fC in a
  short run (1.3 to 2.6 LSB over the pump codes in use and the corners, dac
  bench). A half-size dummy took it only to 0.13 fC and left a floating node.

DAC operating point failing
  Nodes held only by open switches (a dummy's source, a node between two sign
  switches) and a MOS capacitor with drain and source on vss stopped the
  operating point. The floating nodes are gone and the compensation is an
  ideal 12 fF capacitor.

DAC gain moving with the pump code
  The icp legs' drain followed the cell bias, which moves with the code, so
  the LSB-to-pump ratio moved too. Four devices in series in each leg halved
  the movement.

DAC gain falling at the top of the window at ss
  Eight cell devices in series left the gain 17.6 % low at 0.7·vdd at ss.
  Six in series leave it 12.6 % low with INL at 3 sigma at or under 1.14 LSB.

DAC ratio to the pump moving with temperature
  The DAC kept its own reference: vdd/2 from a 2 × 500 kOhm divider across
  112 kOhm, an amplifier, a two-device diode of 343 fins and a mirror chain
  into the cells. Its full scale against the pump moved −1.4 % from 25 to
  0 °C and +5.3 % to 105 °C at tt (model bench, CI run of 572eb37), so a
  trim set at one temperature was 9 to 10 LSB off at the other. The divider,
  resistor and amplifier are gone. The pump's nbias comes out on a new port,
  and in the DAC it gates a copy of the pump's legs (4 fins a unit, four
  nmos_lvt in series over an nmos_rvt switch, switched by icp) that carries
  Icp into the 343-fin diode of the trim. The trim diode, trim legs, trim_sum
  diode and the feed into the cell diode are eight devices in series, and
  every stage carries Icp. With the bias off the pump pulls nbias to vss and
  the copy carries nothing.

  The ratio now moves −0.48 % and +1.62 % at tt, at code 16, from 25 °C to 0
  and 105 °C, and −0.31 % and +0.90 % at code 31 (dac bench, 23 December
  2026), against ±0.2 %, so the row stays listed. Each stage's output drain sits at another voltage than its diode,
  and the PMOS diodes rise 30 to 35 mV from 0 to 105 °C while the NMOS diode
  falls 15 mV. At l = 21n the stacks' current moves about 10 % per volt of
  drain, so each stage adds a few tenths of a percent. With its drain held at
  the pump's reference node the copy matched the pump's reference branch
  within 0.0001 % over 0 to 105 °C, and within 0.05 % with its drain fixed
  55 mV above it, so the drift comes from the drain voltages moving and not
  from the devices. The attempts, each from operating-point runs of a trial
  netlist beside the pump at tt, move at code 24 from 25 °C to 0 and 105 °C:

  1. The old chain fed from a 4-fin copy of the pump's base leg in place of
     the reference: −1.6 % and +6.4 %. The two-device 343-fin diode ran in
     weak inversion with its drain 0.13 to 0.2 V below vdd.
  2. A half-size copy (2 fins a unit) into a six-device diode, 64-fin trim
     and cell diodes: −0.64 % and +2.04 %.
  3. The copy at full size and every stage eight devices in series (the
     design kept): −0.41 % and +1.33 %, of which +0.42 % at 105 °C from the
     copy, +0.46 % from the trim legs, +0.29 % from the feed and +0.15 % from
     the cells.
  4. A trim diode of 43 fins, the small trim legs with more devices in series:
     +7.4 % at 105 °C, because the trim legs' drain sat 0.18 V from their
     diode's.
  5. Self-biased cascodes, a resistor between the main and cascode gates, on
     the trim and feed mirrors: the feed held within 0.04 % and the ratio
     moved −0.26 % and +0.90 %, but at code 31 the trim legs' cascodes left
     saturation at 0 °C (−3.1 %). With the cascodes on the feed alone,
     −0.40 % and +1.34 %.

  At ss the first run of the kept design read −7.4 % at 0 °C at code 31
  (dac bench, 23 December 2026). The trim switches, sized for the old
  chain's 3 uA, carry Icp now, and at ss and 0 °C their gate drive above
  trim_sum is 0.3 V, so the switched trim bits starved. Switches of nmos_slvt
  with half their leg's fins bring code 31 to −1.0 % (operating-point runs of
  the trial netlist at ss).

  With a cell diode of 128 fins the LSB was 0.946 of Icp/128 at trim 128 at
  tt (dac bench), so the model's trim case at a DAC gain of 0.75 lay beyond
  the trim's reach (0.764 to 1.648), raised cal_fail and failed the model
  bench (tt, ``signoff sim`` run of 23 December 2026). The cell diode is 121
  fins.

  A copy whose drain an amplifier and a cascode hold at the output would
  remove the first term, but the trim diode sits at 0.33 V, below vdd/2, so
  the cascode has no room, and the trim mirror needs cascodes that stay in
  saturation at every code and temperature.

DAC bench without an operating point beside the pump
  With the pump in the window decks to supply nbias, the operating point was
  not found at icp 16 and 24 at tt, and with the DAC alone at icp 16 at ff,
  and later a seeded static deck of the DAC and the pump at ff failed the
  same way (dac bench, 23 December 2026). The window decks take nbias from
  the pump's own operating point through a source, because it is static in
  that bench, and a deck whose operating point is not found is solved first
  at 105 °C, then at 50 and 25 °C on the way down to its temperature, each
  step's node voltages the nodesets of the next, as the loop runs do.

DAC's load on vctrl without an operating point at ff
  The settle run reads the DAC's capacitance on vctrl from an AC run with
  the pump beside the DAC for its nbias. At ff and 0 °C that deck's
  operating point was not found ("trouble with node xbias.enb", settle run
  at ff in a CI run on a clean clone of b380cbb, stopped). The pump's deck
  now prints its nbias, and the DAC's deck takes it from a source, as the
  DAC bench does. The ring, pump and DAC then read 650.9, 8.6 and 1.8 fF at
  ff, band 7 and 0.313 V (scratch run with that CI run's ff cells).

Seeded DAC and pump deck without an operating point after the walk
  The model bench's static deck of a seeded DAC and its seeded pump failed
  at pump code 24 of seed 8 at tt and at 0 °C for the nominal copy at ss,
  even from nodesets walked down from 105 °C: gmin and source stepping
  both failed (model bench in the CI run of 83e67c8). A shunt of 10 GΩ from
  every node to ground found every code of both decks, where 100 GΩ and
  1 TΩ still failed. The deck now always carries it, so every seed is solved
  in one condition. On seed 1 at tt, which converges without it, the shunt
  moved the pump's DN current by 0.014 %, the smallest cell by 0.12 % and
  the largest by 0.008 % (scratch runs of that CI run's decks). The model
  bench at tt then gave a code error of 1.88 LSB (``signoff sim``,
  23 December 2026, schematic).

Reset pulse at the crossings of passives against transistors
  A 22 kOhm resistor into a gate capacitance sets the reset pulse, so the
  pulse holds 34.7 to 37.3 ps at the three corners, where the resistor's
  spread runs with the transistors', and leaves 30 to 40 ps where the two
  cross: 26.0 and 25.4 ps at ss with resistors 20 % low, 50.2 and 49.8 ps at
  ff with them 20 % high (Corner crossings, pfd bench, 23 December 2026).
  At ss with resistors low the narrow pulse also raises the gain over
  ±10 ps to 1.069 and 1.054. No fix has been made, and the crossings row
  lists it. A delay that follows neither the resistor nor the transistors
  alone would be needed, for example half of it from the RC and half from
  gate delays.

Divider
-------

δ over its 0.35 ps budget
  With the loop's loads, δ (fb1 against fb plus one VCO period) was 0.56,
  0.69 and 0.44 ps at 3 sigma over seeds 1 to 8 at tt, ss and ff (divider
  bench, schematic; 0.555 ps again at tt on 2026-12-22), against the
  0.35 ps that the code error budget allows. A one-sigma threshold offset
  on one device at a time, in the divider bench's seeded deck at tt, put
  all of the spread in the retiming flops
  and the fb and fb1 buffers: the root sum of squares came to 0.156 ps
  against the seeds' sigma of 0.157 ps. The clocked evaluate device of each
  flop gave 0.060 and 0.086 ps, its output pull-up 0.037 and 0.066 ps and
  the first buffer inverter 0.036 and 0.064 ps. The retiming clock rose in
  9.1 ps (20 to 80 %), and the flop's dynamic node and output in 5 to
  6 ps, so a few millivolts of offset moved each edge by a tenth of a
  picosecond.

  Each attempt below ran seeds 1 to 8 in the divider bench's seeded deck on
  2026-12-22 and 23, on an edited copy of the schematic netlist unless the
  divider bench is named:

  1. Retiming clock from a new two-stage buffer (24 and 72 fins) behind the
     16-fin stage, flop evaluate and output devices 24 fins, buffers 12 and
     24 fins: sigma 0.107 ps, but mean −0.34 ps and 0.66 ps at 3 sigma at
     tt. The clocked device sat under the data device, so the node between
     them held charge from earlier cycles, and the two flops' inputs change
     at different times.
  2. Clocked device moved above the data device: mean −0.10 ps, sigma
     0.113 ps, 0.44 ps at tt.
  3. Clock buffer 32 and 96 fins, flop devices 32 fins, buffers 16 and
     32 fins, sampler input buffers and select 16 fins: 0.320 ps at tt
     (mean +0.021, sigma 0.100) and 0.544 ps at ss (mean −0.143, sigma
     0.134), divider bench. One device at a time at ss gave 0.035 to
     0.038 ps for each evaluate and pull-up device and 0.046 and 0.048 ps
     for the first buffer inverters, and the clocked devices set most of
     the two worst seeds.
  4. As 3 with 40-fin evaluate devices and 16-fin pull-downs, buffers 24
     and 32 fins: 0.42 ps at tt (mean −0.105, sigma 0.105).
  5. As 3 with buffers 24 and 40 fins: seeds 1 to 7 spread from −0.21 to
     +0.12 ps at tt, no better than 3. As 3 with buffers 32 and 32 fins:
     seeds 1 and 2 within 0.02 ps of 3 at ss. Both were stopped there.
  6. As 3 with buffers 32 and 32 fins and the clock buffer 48 and 144 fins:
     0.483 ps at ss (mean −0.123, sigma 0.120).
  7. As 6 with 64-fin clocked devices and the clock buffer 64 and 192 fins:
     0.368 ps at ss (mean −0.158, sigma 0.070).
  8. As 7 with 48-fin output pull-ups and 16-fin precharge devices:
     0.324 ps at tt (mean −0.038, sigma 0.095) and 0.321 ps at ss (mean
     −0.084, sigma 0.079).

  The eighth is kept. In the divider bench (schematic, 2026-12-23) δ is
  0.324, 0.321 and 0.323 ps at 3 sigma at tt, ss and ff (means −0.038,
  −0.084 and +0.018 ps, sigmas 0.095, 0.079 and 0.102 ps), within the
  budget at every corner by less than 0.03 ps. The seventh gave 0.360,
  0.368 and 0.246 ps there. Every count from 16 to 63 stays exact and the
  top speed stays 10 GHz at each corner. The delay from clk to fb is 46.9,
  60.7 and 38.6 ps, and the divider's power at 7.75 GHz rises to 0.46, 0.39
  and 0.57 mW (0.11 mW at tt before). The sampler's select skew (see
  Detector, residue DAC and sampler) comes on top of δ.

  With no offsets, δ of the seventh is −0.026, −0.185 and −0.047 ps at tt,
  ss and ff (the bench's seeded deck without offsets). At ss, ref reaches
  the sampler 13 ps after fb1 in the bench, and with ref 40 ps later δ is
  −0.008 ps, so the mean at ss comes from the ref edge coupling onto fb1
  through the sampler. In the trim, ref sits on fb in one state and on fb1
  in the other, so the loop sees that kickback on both edges, but the bench
  applies it to fb1 alone. Sampler input buffers of 8 fins in place of 16
  move δ without offsets to −0.117 ps at ss and leave seeds 1 to 4 within
  0.025 ps.

  The clock input (3 fins) and the 16-fin stage behind it are unchanged,
  so the ring's copy of the divider's clock load keeps its gates on clk and
  on the node after them. Only the 16-fin stage's own load changes, from
  112 fins of flop clock gates to the 64-fin buffer.

  The bench stays a script. The kit has no mismatch models, so each seeded
  run draws an offset for every FinFET into the cell netlist, which a deck
  cannot do. The count and timing runs could be a plain deck with a fixed
  state file for the sequencer, and that conversion is listed.

δ with the repaired detector on fb
  The divider's sizes were chosen with the detector's earlier fb input and
  its replica on fb1. With the repaired detector, whose replica's state node
  carries 5 and 5 fins in place of 22 and 13, δ is 0.411 ps at 3 sigma over
  the 8 seeds at tt, mean −0.079 ps and sigma 0.111 ps (divider bench on the
  merged blocks, ``signoff sim``, 23 December 2026), against 0.324 ps before
  and 0.35 ps budgeted. The seeds' sigma rose from 0.095 to 0.111 ps, and
  no run has yet split that rise between the detector's input and its
  replica. fb1_delta is listed again until the divider is sized against the
  new loads.

Control logic
-------------

Preset control voltage lost after reset
  The first cut held vctrl at vlow whenever test mode was off, so the loop
  run's preset was pulled away during the register writes. hold now stays low
  until the start-up sequence drives it.

Loop closing on the wrong residue
  The bias came on at reset release, so the pump and DAC ran with code 0 for
  the cycles before the RESIDUE preset reached the fb domain. Outside the
  start-up sequence the bias now stays off, and in test mode it comes on only
  once the preset residue is in force.

Pump code apart from the model at ss and ff
  The model's gain rule turns the count into Kvco with the corner's supply, so
  its pump code for one count follows vdd, while the logic sees only the count.
  With the nominal gain count of 0.7 V, 119 counts at 0.665 V and 123 at
  0.735 V, all between 135 and 267, gave codes up to 2 apart from the model's
  at N = 28 (pump code rule against the model, RTL, 2026-12-23). The nominal
  count is now the NOMINAL register, and written with 10831 or 11971 it gives
  the model's code at every count and ratio at those supplies. Its default
  stays at the 0.7 V count, because the pump's current is a fraction of vdd and
  the supply term then cancels in the loop gain.

Trim's start value back on the DAC after the pairs
  The DAC's trim followed the trim only while its pairs ran, so for the ten
  cycles in which the trim takes its mean the DAC went back to the TRIM
  register, which still held the start value (128 against 150 at the last
  pair, start-up testbench, RTL, 2026-12-23). The trim's own code now stays in
  use for the whole trim state, until TRIM holds the result.

Slow loop in the logic keeping lock past two windows
  The logic's lock detector first kept the model's rule, which lost lock
  when one window was off by two or more, or two windows in a row by two
  together, so that a carry's 255 then 257 kept lock. Held 0.3 % slow from
  the first cycle of a lock window, it lost lock in the second window, but
  from cycles 64, 128 and 192 of a window only in the fourth, third and
  third (logic bench, RTL against the model at tt, 2026-12-23). Three rules
  were tried:

  1. A running sum of the misses since lock, dropping lock at a sum of two,
     lost lock by the third window at every alignment and no sooner (model
     bench, tt).
  2. A copy of the logic without the pair term kept lock through the slow
     loop and failed the bench.
  3. A copy that drops lock on any miss kept lock through 256 single-carry
     moves, one at every alignment against the windows, because the logic
     captures the fb count on the falling edge of ref, half a cycle from fb,
     where a carry never moves an fb edge into the next window. Counted
     between rising edges, as the model then counted, a window read other
     than 256 at all 256 alignments.

  The third rule is now the detector's, and the model counts its lock
  windows between falling edges as the logic does. Held slow from every
  16th cycle of a window, lock is lost in the first window from cycles 0 to
  80 and in the second from 96 to 240, and the carries at every alignment
  keep lock (logic bench, ``signoff sim``, 23 December 2026, RTL against
  the model). The model loses lock in the first or second window at all
  256 alignments and keeps it through every W·K = 128 move and the
  full-scale move (model bench on the logic bench's tt block parameters,
  23 December 2026).

Loop model
----------

Pump pulse lost before its pair
  The first draft of the model turned a detector output on only when the
  second edge arrived, so the DN charge from the fb edge to the reference edge
  was never applied, the DAC window's charge went unanswered and vctrl ran to
  the top of the window in 400 cycles. The first edge of a pair now turns its
  output on at once, and the pair's widths from the detector's table set when
  each output ends.

Static lead read a period off
  With fb lagging ref the lead is read from the previous fb edge, almost a
  reference period earlier, so the bisection that finds the trim's null saw
  no sign change. Leads are now wrapped into half a period either way.

Accumulator schedule overrun at ff
  At ff and N = 20 the top band at vlow gives 522 fb edges in the 256 cycles
  of the band search, more than the two edges a cycle that the schedule of
  carries and residues covered, and the compiled loop read past its end (the
  band below then counted 0 and the gain count divided by zero). The schedule
  now covers four edges a cycle, and the loop raises an error rather than
  read beyond it.

Trim ending more than one code from its null
  The two-state trim must end within one trim code of the code at which fb
  meets ref in state A and fb1 meets ref in state B, found by bisection on
  the same model with a continuous trim and offset. With the tt block
  parameters (``build/blocks_work/tt``), over DAC gain starts of 0.8, 1.0 and
  1.2 and the eight cases with a detector offset of ±4 ps and starts of 0.85
  and 1.15:

  1. Both accumulators applied by their floor, the trim ending on its floor:
     misses of 0.26, 1.24 and 0.25 codes, and up to 1.63 codes with the
     detector offsets.
  2. Both applied by rounding, the trim ending on its rounded value: up to
     2.25 codes.
  3. Both applied by rounding, the trim ending on the rounded mean of its
     accumulator over the last 32 pairs: 0.26, 1.24 and 0.25 codes, and up to
     1.25 codes with the detector offsets.

  The third is kept. A sign-only update cannot tell where between two codes
  its null lies, which is up to one code, and the offset leg's half-LSB steps
  leave state A up to 0.25 LSB off its null, which state B reads as a gain
  error of 0.2 %, another 0.7 codes. With the tt parameters the largest miss
  is 1.25 codes (0.45 LSB at code 127), inside the 0.5 LSB that the code
  error budget gives the trim residue, but over one code, so it is listed.

A DAC 30 % strong is trimmed, not flagged
  The DAC's trim reaches −34 to +37 % at tt. A DAC 30 % weak needs +43 % and
  ends at the rail with cal_fail, but a DAC 30 % strong needs −23 % and is
  trimmed, so cal_fail is raised for one of the two ±30 % cases. The
  design is not made weaker to raise the flag, and the case is listed.

Code error from the DAC's drift over temperature
  Trimmed at one end of the temperature range and checked at the other, the
  model's code error is 8.9 to 10.7 LSB at code 127 at every corner, against
  1.4 to 1.6 LSB with the trim and check at the corner's own temperature. The
  DAC's full scale against the pump moves −1.4 % from 25 to 0 °C and +5.3 %
  to 105 °C at tt (6.4 % over the range at ss, 6.3 % at ff), because the DAC
  holds its own reference and mirror chain (CI run of 572eb37).

  With the DAC biased from the pump's nbias the ratio moves −0.40 % and
  +1.27 % at code 24 at tt, and the code error is 2.54 LSB at tt against
  3 LSB, 1.03 LSB trimmed and checked at one temperature and 0.46 LSB from δ
  at 3 sigma. Bandwidth (6.53 to 7.73 MHz), phase margin (60.8°), settle128
  (619.6 ns) and the trim cases (largest miss 0.48 codes, both cases beyond
  the reach flagged) still pass (model bench at tt, ``signoff sim`` run of
  23 December 2026). The model has not been run at ss and ff with this DAC,
  and there the ratio's drift spans the whole range from the corner's own
  temperature, so code_error stays listed.

Model unsettled at the end of the move run
  The move run compares the model with the whole deck over the deck's 32
  cycles after the move, and the model's move less its twin was still more
  than 2 LSB from the law's target at the end, so the settling time could not
  be read and the bench failed after its two hour-long runs (tt, a run of
  ``signoff sim`` outside CI). The model now runs 100 cycles past the deck,
  which costs milliseconds.

Model and whole deck apart on the 16-LSB move
  In the CI run of 389f0e8 the whole deck's move less its twin peaks 2.13
  LSB beyond the law's target and settles to 2 LSB of it in 77.7 ns at tt,
  while the first model of the same run overshot 4.16 LSB and settled in
  182.5 ns (95 and 135 % apart). On the settle runs the same model was 6.6
  to 11 % above the transistors on excursion. Three attempts, each scored
  against the move less its twin that this CI run printed, with trim 128 in
  both:

  1. The model from the run's tuning fit, pump DC currents, detector widths
     and the run's own DAC windows: 4.16 LSB and 182.5 ns (95 and 135 %).
     The model's move less its twin settles 1.33 LSB beyond the law's
     target, so most of that excursion is a static error, which the settle
     runs' figure (beyond the final phase) does not see.
  2. The pump's charge per second of phase as the detector drives it,
     measured on a deck of the detector, bias and pump into a held node at
     the run's code and lock point, in place of the DC current times the
     detector's widths. It is 1.6 % (UP) and 1.1 % (DN) below at tt and
     code 18, 0.3 % below to 0.3 % above at ss and 2.3 to 3.0 % below at ff
     (code 24). A deck with the DAC beside the pump confirms the law: 112
     codes of DAC charge (7.438 fC) move the DN pulse by 112.4 LSB, so the
     transistor move lands near 15.6 LSB, where the first model put it at
     17.3. The model's excursion becomes 2.76 LSB and its settling 119.2 ns
     (30 and 53 % apart).
  3. The capacitance of the ring, pump and DAC on vctrl beside the filter's
     905 fF ripple capacitor, read at 10 MHz with the ring at its mid-rail
     operating point: 610, 8 and 2 fF at tt, almost all of it the drain and
     source junctions of the ring's varactors. With it the model's first
     four cycles after the move follow the whole deck's within 0.1 LSB
     (0.43, 1.83, 3.95 and 6.27 against 0.39, 1.78, 4.02 and 6.55 LSB),
     but its excursion grows to 3.14 LSB and its settling to 122.6 ns (47
     and 58 % apart). Starting the model from the deck's measured first
     cycle (vctrl 1.5 mV below the preset on the ripple capacitor) changes
     the excursion by under 0.1 LSB.

  Both changes are kept, because each is a measured property of the loop.
  The remaining gap lies in the ring. Integrating the ring's tuning curve
  along the whole deck's own vctrl (the move's less the twin's, from an
  earlier ``make loop-move`` run of the same deck that printed the same
  move less twin) gives 18.56 LSB at the peak and 17.61 LSB 32 cycles on,
  where the deck's ring moved 18.14 and 16.81. The ring gains 1.3 LSB on
  that integral in the four cycles in which the carry is taken and the
  detector crosses to UP pulses, then loses 0.03 to 0.06 LSB a cycle while
  fb's lead sits 110 LSB short of the twin's. That loss acts as a path from
  the detector straight to frequency, which damps the deck's recovery. The
  ring alone follows its curve: over 80 ns after a 2 mV step its gain stays
  at 5.818 GHz/V within 0.01 %, and with vctrl on the ripple capacitor
  through 200 ohm its gain is 5.806 GHz/V against 5.805 from an ideal
  source. A 30 mV pulse of 35 ps on vctrl, however, moves its phase 1.05
  LSB where the curve gives 0.78, because the varactors couple the edge
  into the ring's nodes at whatever point of its cycle the edge falls. The
  pump's and DAC's edges on vctrl fall at points that move with fb's lead,
  so they kick the ring by an amount that depends on the lead. The model
  has no such path, so both whole-deck agreement rows stay listed. A model
  of it needs the kick against the edges' timing in the ring's cycle, and
  the circuit could instead take the edges off the varactors with a series
  resistor between the filter and the ring's vctrl, which would also lower
  the reference spur.

  4. A run that starts in lock (loop_move, schematic, tt, 22 December 2026,
     trim 125), with the start fixes of the Loop decks entries below. Its
     first two DAC windows were within 0.09 LSB of the later ones, the move
     waited until the twin's lead spanned 0.40 LSB over eight edges and
     started in cycle 27. The twin's lead had fallen from 128 to 110.7 LSB
     by then and rose again by 0.1 to 0.3 LSB a cycle after it. The move
     less its twin peaked 4.85 LSB beyond the law's target against the
     model's 4.43 (8.7 % apart), and the rms difference over 40 cycles
     after the move was 7.2 % of the move (the bench's figures in the CI run
     of 572eb37, which repeated this run). Both records then stayed above the target: the deck at 19.1 LSB
     over its last ten cycles, 42 cycles after the move, and the model at
     17.6 LSB 100 cycles later (move16_error_lsb 3.44 and 3.57 LSB). So
     neither settles to 1 LSB of the target and the settling time is not
     defined. That run's bench stopped there, before printing any agreement
     figure. The bench now prints the excursions and the rms difference,
     says that no settling time exists, and leaves settling_diff_pct
     unprinted, so agree_excursion_transistors is met on these figures and
     agree_settling_transistors stays listed.
     The previous three attempts, from an unsettled start and with settling
     to 2 LSB, came no closer than 27.6 % on excursion and 39.7 % on
     settling.
  5. The same bench with vctrl preset from the closed loop's ring offset
     (loop_move, ``signoff sim`` at tt, schematic, 22 December 2026,
     trim 125). The offset read −140 ppm and moved the preset up 0.17 mV;
     the first DAC windows were within 0.09 LSB of the later ones. The
     twin's lead still fell from 128 to 112.5 LSB over 20 cycles, so at tt
     the fall does not come from the ring's offset: 128 LSB is the lock
     lead of an ideal loop, and the deck's own pump and DAC offsets hold
     it about 15 LSB lower. The move started in cycle 28, once the lead
     spanned 0.47 LSB over eight edges. The move less its twin peaked at
     20.82 LSB, 4.82 LSB beyond the law's target against the model's 4.40
     (8.8 % apart, agree_excursion_transistors met), the rms difference
     over 40 cycles after the move was 5.9 % of the move, and move16 was
     3.59 LSB. The deck ended 2.98 LSB and the model 1.54 LSB above the
     law's target, still falling by about 0.05 LSB a cycle, so neither
     settles to 1 LSB of it and agree_settling_transistors stays listed.
     Both settle above the law because the trim preset from the model
     before the run does not null the DAC's gain that the run's own
     windows give (65.59 aC per LSB). Reading the settling at each record's
     own final phase needs the deck to run until its tail has settled,
     about 60 more cycles or 26 minutes of CPU a run.

  Attempts 1 to 5 ran on the blocks before their repair. On the repaired
  blocks (CI runs of b02ff3b and d4b5217, 23 and 24 December 2026, alike,
  trim 117, the run ending two cycles past the 30th cycle after the move)
  the move less its twin overshoots the law's target by 1.23 LSB against
  its model's 5.12 LSB, 317.3 % apart, with an rms difference of 19.6 % of
  the move over 30 cycles, so agree_excursion_transistors is listed again
  (the CI run of 83e67c8 gave 316.572 %). The transistors now land near the
  law (move16 0.30 LSB, settling to 1 LSB of the target in 90.8 ns), while
  the model is 4.39 LSB from it 30 cycles after the move and ends 2.05 LSB
  from it, so the model's settling time, and with it settling_diff_pct, is
  not printed. The run's own DAC windows give 61.29 aC per LSB. No attempt
  on this gap has been made yet.

Settle run's settling at ss apart from the model's
  The settle runs' settling time is read where the move's overshoot last
  leaves the 2 LSB band, and at ss both overshoots sat at that edge.

  1. CI run of 389f0e8: transistors 2.00 LSB and 76.8 ns, model 2.13 LSB
     and 99.6 ns, settling 29.6 % apart (trim 127).
  2. The pump's charge as the detector drives it and the pump's and DAC's
     capacitance on vctrl in the model (a ``signoff sim`` run of the loop
     bench at ss outside CI): the trim stayed 127, so the transistor run
     was the same, and the model gave 2.12 LSB and 98.8 ns (28.5 %).
  3. The model's trim reading the DAC's window at the lock point as well
     as at vdd/2 (CI run of bee78dc): trim 125, transistors 2.16 LSB and
     95.7 ns, model 2.20 LSB and 104.2 ns, 8.9 % apart, and 3.6 and 4.2 %
     at tt, 7.0 and 5.7 % at ff. The row is met.

DAC gain at the lock point read 0.4 % low
  The model's trim takes the DAC's window charge at the lock point from its
  end-point gain (code 127 less code 0) over the LSB fitted through every
  code at vdd/2. The two methods differ by the DAC's integral nonlinearity
  at code 127, so at tt, where the lock point sits at vdd/2, the gain at
  the lock point reads −0.38 % (the settle run) and −0.46 % (the move run)
  instead of 0, and the trim preset is two codes low (126). The fix is to
  read the lock point's gain against the end-point gain at vdd/2. The
  settle runs' final phase is 15.70, 14.59 and 17.37 LSB at tt, ss and ff
  against the law's 16 (CI run of bee78dc, trim 126, 125 and 109). Whether
  the 1.4 LSB beyond the law at ff comes from this reading, from the pump's
  pulse charge at ff (2.3 % below its DC current) or from the trim's own
  step is not yet separated.

Seeded offsets following the netlist order
  Mismatch seeds draw their offsets device by device down the cell netlist,
  so the same seed gives other offsets when the cells come in another order.
  With its cells in another order than the divider bench, the model bench
  read δ at 3 sigma as 0.30 ps against the divider bench's 0.56 ps at tt. The
  model bench now hands the seeding the divider bench's order. The seeding
  itself is left as it is, because a change would move the divider and
  detector benches' figures, and it is listed.

Loop model (fourth review)
--------------------------

The figures below come from the model bench run on the block parameters of a
``signoff sim`` run of the model bench at tt (``python3 benches/model.py
--blocks``), unless an entry names the ideal blocks of the unit tests.

Trim held in the offset leg's dead band
  The first coarse-to-fine trim applied each leg as its accumulator rounded
  to a whole code. It ended 1.21 codes from its null from a DAC gain of 0.75
  and 1.53 codes with a detector offset of +4 ps. Near its null the offset
  leg flips between two half-LSB codes every pair, and state B's sign follows
  that flip whenever the trim lies within a band of about 1.7 codes, so the
  trim stops wherever it enters that band. Each leg now adds one code on the
  cycles on which a 4-bit phase accumulator of its fraction carries, so the
  loop sees the sixteenths, and every trim case ends within 0.52 codes.

Trim frozen by a tie of its samples
  With the dither, a pattern whose period divides 128 split state A's and
  state B's samples 64 to 64 at N = 24, 26 and 27. A tie read as no sign, so
  neither leg moved again and a nominal ratio raised cal_fail. A tie now
  counts as a lead.

Trim in its fine step before the offset leg
  With both legs stepping from the first pair, state B read the offset
  leg's coarse steps as reversals of its own. On the ideal blocks with fb1's
  flip point 0.76 ps late the trim reached its 1/16 step three codes above
  its null and ended at 131 against 129.88. The trim now waits for the
  offset leg's fine step.

Offset leg's null moving with the trim
  The trim scales the offset leg and the DAC's zero-code charge, so the
  offset leg's null moves as the trim moves. From a stale trim of 0 the
  offset leg reached its fine step at trim 0's null and then had to walk
  seven codes a sixteenth at a time while the trim rose to 124, and the trim
  ended at 119 against 123.83 (from a DAC gain of 0.75, 3.21 codes off). A
  leg in its fine step whose sign holds for more than 32 updates now returns
  to one code and drops its fine pairs. With 16 updates the case from a gain
  of 1.20 returned every time it reached its null, because crossing its
  one-code bracket takes 16 fine steps, and it raised cal_fail.

Segment splitting moving the phase
  Splitting every segment in two moved the phase record over start-up, trim
  and a 128-LSB move at N = 20 by 0.0103 LSB, with the ring's phase to
  second order and with the quadrature alike, so the integral was not the
  cause there. The pump's and DAC's currents were held at their value at the
  segment's start vctrl. Taking them at the segment's middle vctrl brings it
  to 0.0093 LSB (0.0032 LSB at N = 31), and the trim did not move in either
  case. A pump whose currents move 50 % a volt (the pump bench gives about
  10 %) still moves the unit test's record by 0.029 LSB, from the current's
  shape inside a segment.

Slow loop keeping lock past two windows
  A loop 0.3 % slow misses 0.77 fb edges a window. With a window starting as
  the slip starts it read 255 and 255 and lost lock in the second window,
  but at 77 of the 256 alignments of the windows on the slip's start it
  lost lock only in the fourth. Two windows miss two edges only when the
  slip has passed 0.46 of an edge at the first boundary, and a rule that
  lets a carry move one edge into the next window cannot drop lock on a
  single missing edge. The model now counts the lock windows between ref's
  falling edges, as the logic captures them, where a carry moves no edge
  across a boundary, and drops lock at the first window that is not 256.
  Lock is then lost in the first window at 89 and in the second at 167 of
  the 256 alignments, and it holds at all 21760 alignments of every
  W·K = 128 move at N = 20 to 31 and the full-scale move at N = 20 (model
  bench on the logic bench's tt block parameters, 23 December 2026). The
  entry "Slow loop in the logic keeping lock past two windows" lists the
  rules tried.

Trim short of a DAC 25 % weak at ss
  The nominal DAC's null sits at trim 111.8, 134.1 and 102.1 at tt, ss and
  ff, so the spread of the DAC's own gain over the corners takes up to
  6 codes of the trim's range. At ss the range nulls DAC gains of 0.752 to
  1.615 only, and the trim case of a DAC 25 % weak (gain 0.75) has no null
  inside it: it ends at trim 255 with cal_fail raised. At tt (0.700 to
  1.509) and ff (0.679 to 1.465) every case from 0.75 to 1.45 ends within
  1 code of its null (model bench, ``signoff sim`` at each corner,
  23 December 2026, schematic). The bench counts such a case in
  trim_cases_out_of_reach and checks that it raises cal_fail, and the miss
  is listed (trim_reach). A wider upward trim in the DAC, or a nominal null
  centred at ss, is not yet tried.

cal_fail case inside the trim's reach at ff
  In the CI run of 572eb37 the model bench's cal_fail cases, DAC gains of
  0.70 and 1.60, both raised cal_fail at tt and ss. At ff the DAC is 2.5 %
  strong at the lock point, so its trim for a nominal gain is 107, and a
  gain of 0.70 has its null at trim 253.16, inside the range. The trim
  reached it with a miss of 0.16 codes and rightly raised no cal_fail. The
  case, not the trim, is wrong at ff: the cases must be placed beyond the
  reach that each corner's DAC bench measures.

  The model bench now reads the trim's reach at its corner: the nominal
  gain's null at N = 28 by bisection, and the DAC gains whose null lies at
  trim 0 and at trim 255 through the trim's measured factor. Each of the two
  cases moves out to 5 % beyond that reach where the reach comes within 5 %
  of it. At ff (``signoff sim``, schematic, 22 December 2026) the null was
  108.69 and the reach 0.697 to 1.459, so the cases were 0.662 and 1.60, and
  both ended on a rail with cal_fail (trim_flagged_of_2 = 2). On the block
  parameters of the tt and ss model benches of a CI run of 15efc0e, run
  outside signoff, the reach was 0.723 to 1.507 and 0.721 to 1.490, the
  cases 0.687 and 1.60 and 0.684 and 1.60, and all four raised cal_fail.

Loop decks
----------

Settle run twice as costly after the block repairs
  The settle deck grew from about 390 to 665 block devices (pump 136 to 197,
  DAC 155 to 262, detector 46 to 75 with a second detector as the load on
  fb1, sampler 33 to 39; the second detector has since become a 10-device
  replica of its fb input), and a step of its alignment runs went from 12 to
  15 ms to 26 to 31 ms on this machine. The phase-domain stand-in also forced
  time points for 60 ps after both edges of fb and fb1, about 170 of the 650
  steps of a reference cycle, though the falling edges time nothing. The
  forced points after fb1's falling edge are dropped (9 % fewer steps in the
  alignment run at tt). Dropping those after fb's falling edge as well moved
  the stand-in's dwin width by 0.01 LSB to the edge of its test's bound, so
  they stay. A loop bench still takes about 85 minutes a corner, over CI's
  budget (listed).

vctrl off its preset at the start of the settle run
  With the repaired pump and DAC, the settle runs in CI stopped on their
  4 mV hold check: vctrl fell 7.45, 5.51 and 7.60 mV below its preset in
  the first 70 ps at tt, ss and ff. The run started from initial conditions,
  and the nodes of the pump's and DAC's output devices started at 0 V and
  shared charge with vctrl, while the bias took about 40 ns to settle. Every
  loop run now starts from the deck's operating point at its preset (see the
  next entries), and vctrl stays within a few tens of microvolts of the
  preset up to the first detector pulse.

Loop runs from their operating point
  Without ``uic`` ngspice holds the ``.ic`` nodes while it finds the
  transient's operating point and releases them when the run starts, so the
  deck holds vctrl and the filter at the preset, every logic output at its
  preset level and the detector's and sampler's latches at rest. The logic's
  outputs read zero while the operating point is found, so the logic wrapper
  resets the controller and writes its registers on a clock of its own in the
  first 34 ps while its outputs hold the presets, and the co-simulation's
  output delay is set to 1 ps, its least. A boot in the first 0.34 ps, on a
  femtosecond time precision, stopped the ff settle run at 226 ns with "time
  reversal in Icarus Shim VPI": the co-simulation refuses a step of the analog
  solver back by more than one tick of the Verilog precision. With 1 ps ticks
  the boot's own clock then met a rejected step of 1.4 ps at 23 ps in the ff
  check run, so every loop deck also forces a time point every 0.5 ps for the
  first 40 ps. With the 25 ps delay of the earlier decks the hold line rose to the
  supply for about 35 ps after the start and moved vctrl by 0.33 mV at ss.
  The stand-in's first fb edge falls one reference period after the start
  plus the divider's delay, so the reference is placed from it and no
  alignment run is needed.

Operating point not found at tt and ff
  The settle deck's operating point converged at ss by dynamic gmin
  stepping, but at tt and ff dynamic gmin, true gmin and source stepping all
  failed, singular at internal nodes of the detector's restore devices, the
  DAC's select and cell stacks, the pump's steering and leg stacks and the
  bias's enable devices. These nodes are held only by leakage, which is a
  hundred times smaller at 0 and 25 °C than at 105 °C. A larger gmin (1e-10
  and 1e-9), ``rshunt=1e12``, a smaller pivot tolerance, the sparse solver
  and ngspice's transient operating point (which repeated for every event
  iteration) did not help. The same deck at 105 °C converges at every
  corner. Its node voltages as nodesets are enough at tt, but not at ff, nor
  with a step through 50 °C. Holding its nodes within 10 % of vdd of a rail
  at that rail and setting the rest as nodesets converged at ff, but the
  held bias nodes then moved vbn by 7.3 mV in the first nanosecond; a 2 %
  band did not converge. A 5 % band converges at tt, ss and ff and starts
  settled: vbn within 0.02 to 0.05 mV over the first 10 ns and vctrl within
  0.01 to 0.17 mV of its preset up to the first pulse (settle deck, two
  reference cycles). Every loop run now finds this guess in a short run of
  its own deck at 105 °C first.

Warm-up pulling vctrl
  The whole deck's warm-up, which only supplies the snapshot of the ring,
  buffer and divider, powers up from initial conditions with the loop open.
  Its vctrl fell from the 0.3525 V preset to 0.216 V in the first step and
  crept back, so the ring ran 3.8 % slow at tt and 3.0 % at ff and the
  snapshot put the first fb edge 48 ps (43 LSB) early. The warm-up now
  drives vctrl from an ideal source at the preset, and the ring's frequency
  there is within 0.15 % of the fitted curve at tt.

Whole deck's first fb edge and reference a few picoseconds off
  The first power run from the snapshot closed with fb leading by 130.92 LSB
  against 128. The first fb edge came 1.4 to 2.1 ps from where the warm-up
  put it, because the restart from a frozen ring and the preset's correction
  move it, and the reference buffer into the loop's own loads (detector,
  sampler, kit inverter) is about 1.5 ps slower than into the light load of
  its own bench. Each run now places the reference from a short run of its
  own deck to just past the first reference edge, which measures both, and
  every lead at closure since has been within 0.01 LSB of its target.

vctrl moving up to 5 mV at the start of the whole deck
  The whole deck's vctrl carries about ±3 mV of the ring's ripple through
  its varactors, so the hold check takes vctrl's mean over a VCO cycle.
  With the snapshot taken a nanosecond before an fb edge, that mean still
  rose 3.16, 1.51 and 5.07 mV above the preset before the first pulse at
  tt, ss and ff (check runs), so ff failed its 4 mV check. At the frozen
  instant the varactors hold a charge other than their mean over the cycle,
  and once the ring runs again the difference comes out of vctrl's
  capacitance. The snapshot is now taken where the charge that the warm-up's
  vctrl source has delivered equals its mean over the cycle around it, and
  the check runs in CI then held 2.10, 1.50 and 3.28 mV at tt, ss and ff.

First DAC windows short after the operating point
  Every node within 5 % of vdd of a rail in the operating point's guess was
  held at that rail, among them 27 nodes of the DAC's cell stacks that carry
  the cell current. The cell bias found with them held was wrong, so the
  first DAC window of the move run's twin gave 6.23 fC against a steady
  8.55 fC (design review, finding 49). The guess now reads every transistor's
  and resistor's current as well as the node voltages, holds only the nodes
  whose devices carry under 100 nA, and sets every other node as a nodeset.
  Every whole-deck run now fails when either of its first two DAC windows is
  more than 0.5 LSB from the later windows of its code. In short runs of the
  whole deck from its operating point (five reference cycles in lock,
  schematic, tt, 22 December 2026) the first two windows gave 8.4376 and
  8.4340 fC against 8.4243 fC later, +0.20 and +0.15 LSB.

Operating point not found at ff with the current-carrying nodes free
  With only the leakage nodes near a rail held, the operating point at ff
  converged at 25 °C but not at 0 °C, singular at internal nodes of the
  DAC's offset, trim and sign stacks and of the pump's park devices. A last
  step at the corner's own temperature, with every leakage node held (those
  between the rails at the voltage of the step before), converges, but the
  run's operating point from its nodesets did not. Holding the leakage nodes
  between the rails in the run as well made it converge at ff, but at tt it
  kept the DAC's cell bias moving for about 20 ns after the start and gave a
  second window 0.63 LSB above the later ones. Most of those DAC nodes sit in
  the unused legs of the mirror that sets the cell bias, held at the warmer
  step's voltage. The run now holds the leakage nodes between the rails of
  every block but the DAC and sets the DAC's as nodesets, which converges at
  tt, ss and ff (short runs, schematic, 22 December 2026).

Logic outputs pulsing at the start
  The logic's bridges drive 0 V while the operating point is found and take
  the presets only once the transient starts, so every bit preset low pulsed
  high behind its kit inverter while the bridge's 10 ps edge crossed the
  inverter's threshold, to 0.71 V at ff for about 14 ps. This turned on the
  DAC's unused pump-code and trim legs, lifted the trim node by 35 mV and
  pulled the cell bias 3.3 mV low, which took about 10 ns to recover. The
  first two windows gave 10.7213 and 10.3300 fC against 10.2651 fC later
  (+5.69 and +0.81 LSB, short run, schematic, ff, 22 December 2026). With
  1 ps edges on the bridges the same runs gave 10.2372 and 10.2264 fC
  against 10.2237 fC at ff (+0.17 and +0.03 LSB) and 8.4066 and 8.4210 fC
  against 8.4049 fC at tt (+0.03 and +0.25 LSB), but the pulse still reached
  0.54 V at ff and 0.40 V at tt for about 5 ps. Each bridge now reaches its
  inverter through 2 kohm and 10 fF, and the deck holds the inverter's input
  at the preset during the operating point as it holds the output. The
  first edge then moves a bit preset low by under 10 mV, and the trim node
  by 0.1 mV (short runs at tt and ff). The 14 ps that the RC adds to every
  logic output is far inside the margins of the code and ratio timing.

Small trim legs held at vdd
  The first loop_move run with the rules above (schematic, tt, 22 December
  2026) failed its window check on both runs: 8.6361 and 8.3938 fC against
  8.3350 fC later, +4.62 and +0.90 LSB. It presets the model's trim, 125,
  where the check and power runs keep 128. At 125 the DAC's trim legs 0, 2
  and 3 are on, and at 25 °C they and the sign cell carry 15 to 95 nA,
  under the 100 nA of the rule, so their stack nodes were held at vdd. The
  trim node then sat 1.6 mV high and the cell bias 3.7 mV low at the
  operating point, and the cell bias took about 8 ns to reach its steady
  value (short run at trim 125, schematic, tt). The next current below
  them at 25 °C is 3.9 nA, so the last step now counts 10 nA as current,
  while the warmer steps keep 100 nA. At trim 125 the first two windows then
  gave 8.3387 and 8.3379 fC against 8.3388 fC later at tt (−0.00 and −0.01
  LSB) and 10.1614 and 10.1393 fC against 10.1494 fC at ff (+0.15 and −0.13
  LSB), and the operating point still converges at ff (short runs,
  schematic, 22 December 2026).

Count of 27 in the tenth check cycle at ff
  With every start fix above, the check run at ff (``signoff sim``,
  schematic, 22 December 2026) removed 53.16 LSB in ten cycles but counted
  27 output cycles in the tenth. fb's lead fell from 168 LSB through the
  lock lead of 128 to 108.95 LSB at the eleventh reference edge, and the
  output edge nearest the reference edge moved from 0.16 LSB before the
  tenth to 1.68 LSB after the eleventh, so the tenth cycle held 27. The
  same run before the bridges' RC and the 10 nA rule removed 49.96 LSB and
  stopped 3.15 LSB short of that crossing, with every count 28. The fall of
  fb's lead seen from a clean start in lock (2.2 LSB a cycle at ff, below)
  points the same way. The row was missed at ff until the preset below.

  The CI run of 572eb37 repeated these figures exactly. Read from its
  waveforms, the ring in the closed loop runs slower than the warm-up's
  line through the preset at the same vctrl, averaged over each reference
  cycle: by 1050 to 1110 ppm in every cycle of the ff check run, by 86 to
  140 ppm in the tt check run and by 80 to 99 ppm over the tt move's twin.
  The warm-up drives vctrl from an ideal source, so the pump's and DAC's
  edges never reach the ring's varactors there. The preset therefore sits
  about 1.2 mV low at ff (0.1 mV at tt), and the loop spends its first
  cycles taking that up.

  A trial of the check bench moved the preset by the closed loop's offset,
  read from a four-cycle closed-loop run in lock before the check run
  (cycle-mean frequency against the warm-up's line, cycles 1 to 3). In
  ``signoff sim`` runs of that bench outside CI on 22 December 2026
  (schematic) it read −930 ppm at ff and moved the preset up by 0.99 mV,
  and then every checked cycle counted 28 and the correction was
  41.55 LSB. At tt it read +45 ppm, every cycle counted 28 and the
  correction was 51.61 LSB. The first DAC windows were within 0.43 LSB of
  the later ones.

  The whole-deck start that the check, power and move runs share now makes
  that run (``Corner.preset_in_loop``): four reference cycles in lock from
  the snapshot, the ring's frequency over the whole VCO cycles of cycles 1
  to 3 against the warm-up's line at each cycle's mean vctrl, the preset
  moved by their mean along the fitted gain, and the reference placed again
  from the moved preset. In ``signoff sim`` runs of the check bench on
  22 December 2026 (schematic) the offset read −1113, −138 and +46 ppm at
  ff, tt and ss, every checked cycle counted 28 at every corner, and the
  correction was 39.31, 48.89 and 39.67 LSB; the first DAC windows were
  within 0.42 LSB of the later ones. The power run at tt read −470 ppm at
  N = 31 and its output frequency in lock moved from 425 to 282 ppm off
  its target at the same 2.60 mW. The offset run costs 150 to 180 s of CPU
  a bench.

vctrl's start check reading the ring's ripple
  After the filter's ripple capacitor went from 905 to 285 fF, the ff check
  run in CI failed with vctrl 5.04 mV from its preset before the first pulse.
  The check took vctrl's mean over the VCO cycle before each instant, and
  over the part of the first cycle before an instant when the run was still
  shorter than a cycle. That partial mean reads the ring's ripple on vctrl,
  which grew with the smaller capacitor. The same 5.04 mV came back 17 ps
  into a short run at ff, and 3.51 mV at tt, where vctrl's mean over each
  whole cycle stayed within 0.23 and 0.08 mV of the preset up to the first
  pulse (short runs, schematic, 22 December 2026). The check now reads the
  mean over whole cycles only, from the end of the first cycle, at the same
  4 mV limit.

Move started inside the start transient
  loop_move started its move at cycle 5, while the twin's lead was still
  falling from 128 LSB, and the twin could not cancel a move that took fb
  across the detector's zero. The move run now pauses half a cycle after
  each reference edge from edge 7 on, measures fb's lead at the last eight
  edges, and once their spread is under 0.5 LSB (or at edge 60) names the
  next edge for move_go in a file that the logic wrapper reads. The twin runs
  the same commands, so both stop together, and the bench fails when the two
  name other edges or the twin's lead had not settled. Even from a clean
  start the lead falls over the first five cycles, by 0.6 LSB a cycle at tt
  and 2.2 at ff (short runs, schematic, 22 December 2026), so the ring in
  the loop runs about 170 and 600 ppm slower than the warm-up's measure at
  the same preset. The warm-up keeps the pump's and DAC's edges off the
  ring's varactors, and the runs now preset vctrl from a short run in the
  closed loop (Count of 27 in the tenth check cycle at ff, above).

Settle deck collapsing at 2 ns at the default charge tolerance
  With the repaired blocks and ngspice's default chgtol the settle deck
  stopped at 2.07 ns, before the bias comes on, with the singular node in the
  DAC's trim diode stack while the logic writes the trim code. The stacks of
  an unbiased DAC are held only by leakage, as the pump's legs were before
  their park switches. From its operating point, with the bias on from the
  start, the settle run holds at chgtol=1e-15 at tt, ss and ff, at 527 to 550
  steps a reference cycle (about 750 at 1e-16). The whole deck from its
  snapshot runs at ngspice's default chgtol, because its 2.86 ps maximum step
  keeps every latch's regeneration on several points.

Kit cells refused by ngspice
  The kit's netlist names its FinFETs M with a width, and ngspice's compiled
  model needs N devices. The build converts the cells it uses
  (``garvane/kitcells.py``).

One co-simulation a run
  Icarus's runtime can start once in a process, so a second d_cosim instance
  stops with "This VVP simulation has already run". Icarus and Verilator
  instances together crash ngspice. The behavioural stand-ins use XSPICE gates
  only, and the control logic is the one co-simulation.

Divider stand-in one period late
  The first behavioural divider reloaded p at the start of its period, so a
  carry stretched the period after the one the DAC code expected. The first
  window of a move then carried 8 LSB against a detector lead of 128 LSB,
  vctrl dipped by 11 mV and the output stepped 7 LSB backwards. This is the
  fault of design-review finding 5 seen from the divider's side. The stand-in
  now counts up and compares with p at every edge.

Time step collapsing
  Transient runs stopped with "Timestep too small" at random times. Three
  causes were found first: trapezoidal ringing on the kit cells' extracted RC
  networks (``xmu=0.45`` damps it), breakpoints of the behavioural oscillator
  and the bridges landing almost together (``minbreak=1e-14`` merges them),
  and an operating point that does not converge with the whole transistor
  deck (the runs start from initial conditions with ``uic``).

Charge tolerance above every node's charge
  The settle run still stopped at 26 ns, and larger maximum steps stopped it
  sooner, each time after "singular matrix" at an internal BSIM-CMG node of
  a pump, detector, sampler or DAC device. ngspice's default ``chgtol`` of
  10 fC is larger than the charge of nearly every node on this kit (a
  0.15 fF wire at 0.7 V holds about 0.1 fC), so the truncation error never
  limits the step. A long step then lands across the regeneration of the
  sampler's or the detector's latch and Newton fails. That first failure is
  fatal because every retry, down to a step of 1e-23 s, starts from the
  failed iterate: OSDI devices are evaluated at the previous iterate, the
  transient loop does not reset it after a failed solve, and BSIM-CMG limits
  no step of its iterates. Restarted from the last accepted state the same
  step converges in two iterations. The "singular matrix" lines come from
  those retries and name whatever node loses its pivot, and ngspice labels
  the OSDI internal nodes loosely (on a biased device ``#di`` held the
  source side and ``#t`` the drain side; the cards set ``shmod=0``, so there
  is no thermal node).

  The smallest decks that show it are the sampler alone (33 devices, 10 ps
  step, stopped at 2.007 ns) and the detector alone (stopped at 2.03 ns),
  and the ring with its buffer and the transistor divider (band 0 stopped at
  0.83 ns). The kit resistors, the MOS capacitors, the cards' 1 mOhm source
  and drain resistances, gate and GIDL currents, the integration method, the
  solver, gmin, reltol, itl4 and trtol were each ruled out by a run that
  still collapsed.

  The ring and settle decks set ``chgtol=1e-16``, a tighter tolerance. The
  sampler and detector decks and the ring deck's band 0 and band 12 runs
  then run through, and the ring's frequency moves by 20 ppm. It does not
  remove the failure: the settle run at tt still collapses at 376 ns, after
  the same message at the sampler's latch. The whole transistor deck
  collapsed at 38 ns at the default and at 1.4 ns at 1e-15; at 1e-16 it ran
  its 20 ns slice through, but in 26423 steps and 701 s of CPU, 3.5 times
  the default's steps and 35 s of CPU a simulated nanosecond. That puts each
  whole-transistor run (ten-cycle check, move and power) at about an hour a
  corner, so they are make targets outside CI. A retry that restarts Newton
  from the last accepted state would remove the cause; ngspice does not
  offer one for OSDI devices, and it is open.

  ngspice's own source confirms it: after a failed solve ``dctran.c`` cuts
  the step by 8 and sets ``MODEINITPRED`` without touching ``CKTrhsOld``,
  and ``osdiload.c`` evaluates the model at ``CKTrhsOld`` whatever the mode,
  where the built-in devices take the last accepted point. The installed
  binary also raises any ``itl4`` under 100 to 100, so the earlier itl4 runs
  changed nothing. At 376 ns the sampler had been metastable for about
  230 ps after the reference edge, with sense_n floating behind its cut-off
  input device while the steps grew, and the next longer step went
  singular. Tighter truncation (``reltol=5e-4`` or ``trtol=0.5``) carried
  that tt deck and the ss deck to the end at 1.6 times the CPU, but
  ``reltol=5e-4`` collapsed the ff deck at 24.7 ns, where the CI options run
  through, so no option is shown to hold at every corner: each one moves the
  trajectory, and the collapse moves with it. After the pump's bias-off fix
  below, the settle runs at tt, ss and ff run their 153 cycles through at
  the CI options.

Residue DAC charging vctrl with the bias off
  In the first settle run at tt the control voltage rose by 40 mV during the
  open-loop cycles before the bias came on, so the loop closed far from lock,
  swung by about 3000 LSB and was still creeping by 5 LSB a cycle 56 cycles
  later. A run with the DAC idle held vctrl within 4 mV, so the DAC's own
  reference, which did not follow vbn, kept sourcing current during the
  windows. The DAC's reference is now held off while vbn is low, and every
  settle run fails if vctrl moves more than 4 mV from its preset before the
  loop closes.

Charge pump stealing charge from vctrl with the bias off
  With the DAC held off, vctrl still dipped 8 to 10 mV at every fb edge before
  the bias came on and fell 11 to 25 mV over the open-loop cycles (tt, ss and
  ff settle decks cut to 56 ns). The steering switches still followed the
  detector while their source nodes sat on the unbiased off node near 0.1 V,
  so every DN and UP pulse drew about 6 fC from vctrl, and pbias floated down
  to 0.09 V so that the UP sources conducted once it settled (40.5 fC a cycle
  into a held output in the pump bench). The steering gates now pass through
  gates that hold the switches to out off, and those to the off node on, while
  vbn is low, pbias is clamped to vdd then, and the DAC's window driver is
  shut the same way. The pump bench's off_charge_fc went from 40.5 fC to
  -0.04 fC a cycle, and vctrl now holds its preset within 2.8 to 3.1 mV with
  the bias off, all of it during the 200 ps supply ramp.

  The pump's bias then takes about 40 ns to settle (pbias and the off node),
  while the loop closes one reference cycle after the bias comes on, so the
  first DN pulse of the closed loop pulls vctrl 7 to 35 mV down. That pulse
  starts at the fb edge ahead of the closing reference edge, so the hold check
  ends there. In the product the bias is on through the band search long
  before the loop is released.

Whole deck at 28 ms a step
  A 20 ns slice of the whole transistor deck at tt (``make slice``, maximum
  step 2.857 ps, default tolerances) took 7667 steps and 212 s of CPU, 27.7 ms
  a step, about four Newton iterations a step. With the MOS capacitors ideal
  and the kit cells reduced to their capacitance it took 7676 steps and 199 s,
  25.9 ms a step (30.1 against 31.5 ms in a second pair run side by side).
  The cost is the roughly 780 FinFETs that remain, so the gain is small. A
  relative tolerance of 1e-4 shrank the steps of the whole deck to 1.1 ps,
  2.4 times as many, so the transistor runs keep the default and rely on the
  charge tolerance.

Alignment on another deck
  The transistor runs took their reference delay from an alignment of the
  deck with a behavioural ring and divider, whose 0.4 % lighter load on the
  ring drifted about 190 LSB before the loop closed. Each run is now aligned
  on the deck that it simulates, then with the loop held open (bias, pump,
  DAC idle, vctrl on a large capacitor), and fails when fb's lead at closure is
  more than 2 LSB from the aligned lead. The first such alignment read the
  ring 1.4 % slow, because the band register is written a few cycles after
  reset and its window of six cycles took in the old band. It now reads the
  last three cycles before closure.

Lead at closure 18 LSB off at ss
  With the pump quiet before closure, the settle run at ss closed with fb
  leading by 89.9 LSB against the 108 LSB aligned, while tt and ff landed
  1.7 and 1.6 LSB off. The alignment held vctrl on an ideal capacitor, but
  the real deck leaves vctrl about 1 mV below its preset after the supply
  ramp, and at the ring's gain that is a few MHz, about 18 LSB over the 44 ns
  before closure. Runs are now aligned on the first cycles of the very deck
  they simulate, pump and DAC included, and a second alignment run confirms
  the lead within 0.5 LSB, since moving the reference can also move the
  closing edge by one.

Ring deck without an operating point
  With the transistor divider, the ring deck stopped at its initial timepoint
  (trouble at the divider's dynamic clock node), which is why the lock point
  was once measured on a behavioural divider. The deck now starts from
  initial conditions with the supply ramped over 200 ps, as the ring bench
  does.

Settle run an hour a corner
  With a 7 GHz square-wave ring and a gate-level divider standing in, the
  settle run needed 50 steps a VCO cycle, 15 to 21 ms each. An XSPICE
  controlled oscillator clocking the gate divider did not start with
  ``uic``, and at a 50 ps step its fb edges drifted up to 4.3 LSB from a
  T_VCO/50 run. The ring and divider now stand in as one phase-domain model
  (``benches/behavioural/phase_domain.spice``): the ring integrates its
  fitted tuning curve less N·FREF into a capacitor, so its node carries the
  excess phase in cycles, and the divider fires fb, fb1 and dwin where
  FREF·t plus the excess phase less the carries, over N, crosses an integer.
  With no carrier the step follows the reference-rate events. Over 20
  reference cycles at tt a 20 ps step held the phase at the fb edges within
  0.07 LSB of a T_VCO/50 run at the same tolerances, and a 100 ps step
  within 0.14 LSB, so the settle run uses 20 ps.

Settle deck settling after every reference edge
  Even without a carrier the settle deck took about 1260 steps a reference
  cycle with ``reltol=1e-4``, most of them in the 500 ps after each
  reference edge, where the detector, pump and DAC settle. With the default
  ``reltol`` and ``chgtol=1e-16`` it takes about 790, at 14 ms a step.
  Runs at the two relative tolerances differ by 0.84 LSB at the fb edges
  after 20 cycles, both at T_VCO/50, which is the accuracy that a noiseless
  schematic run can claim; the settle run keeps the default.

KLU and initial conditions
  KLU, which halves the cost of a step, cannot take ``.ic`` on a node that only
  an XSPICE output drives. The runs no longer set the ring's node, because a
  start from initial conditions kicks the ring by itself.

Settle run with the ring's load
  The ripple capacitor was resized from 905 to 285 fF, so that with the
  ring's, pump's and DAC's 620 fF on vctrl it makes up the design's ripple
  capacitance. The settle run's stand-in put no load on vctrl, so that run
  had 285 fF alone, and CI at tt, ss and ff gave a start error of 14.90
  LSB at ff (at least 16) and a move16 error of 5.65 LSB at tt (at most
  4). The stand-in's ring now puts a capacitor on vctrl of the transistor
  ring's capacitance, read at the run's band, pump code and lock point
  before the run, and the run's model keeps the ring's load beside the
  pump's and DAC's. The same change reads the agreement to 1 LSB of each
  record's final phase with the rms difference of the two records, and the
  lock wander over the run's last ten cycles. The settle run with the
  ring's load (``signoff sim`` of the loop bench at tt on 2026-12-22,
  schematic, trim 125) gave a ring load of 609.7 fF and 619.9 fF in the
  model, start error 20.33 LSB, wander 0.060 LSB and 0.338 LSB at the
  move's start, and move16 error 2.02 LSB. The excursion was 2.91 LSB
  against the model's 2.73 and the settling 174.3 ns against 159.4 (6.0
  and 8.5 % apart), with an rms difference of 1.10 % of the move. Every
  row is met at tt. The ss and ff runs have not been repeated.

Move run past its time-out on the repaired blocks
  On the repaired blocks the move run and its twin advance about 4 ns of
  loop time a minute, against about 6 before. Alone on the machine
  (``signoff sim`` of loop_move at tt, 23 December 2026, 42 cycles after the
  move, its tuning points and five model decks side by side) the bench
  spent 23 minutes on its tuning, warm-up, model decks, trim and preset,
  started the move at reference edge 24 and had reached
  252 ns of about 290 when its 85 minutes ran out, so it printed nothing.
  In the CI run of 83e67c8 it finished inside its 85 minutes, and that CI
  run took 87. The run now ends two cycles past the 30th cycle after the
  move, where move16 is read, with the rms difference over those 30 cycles (10 cycles
  fewer, about 10 minutes at that pace), and the bench's time-out is 100
  minutes.

Block parameters for the model
------------------------------

Sampler left out of the mismatch seeds
  code_error drew the DAC's bits and the divider's δ at each seed but gave
  the sampler its nominal flip points, although its select skew is 0.31 to
  0.76 ps at 3 sigma (pfd bench, 4 seeds). The model bench now searches the
  sampler's flip point for fb and for fb1 at each of the 8 seeds
  (``bb_flip_seeds_s``, 0.1 ps steps). The offsets are drawn over the
  divider bench's cells in its order, so each seed's sampler carries the
  offsets that it had in that seed's δ. The pfd bench draws over the
  sampler alone, so its seeds are other samplers. At tt the fb flip
  point spreads 0.16 ps (sigma) over the 8 seeds and the select skew is
  0.38 ps at 3 sigma, against 0.26 ps and 0.60 ps over the pfd bench's 4
  seeds. The sampler's runs, nominal and seeded, took 778 s at tt with
  two runs sharing one core, of the 1107 s of CPU of all block runs.

DAC gain at the lock point read 0.4 % low
  The lock point's pair (code 0, then code 127) was read one period after
  the trim returned from 255, or after a step of the held output, and set
  against the LSB of the code sweep. The trim takes three periods to
  settle: at tt the window at code 127 gives 11.333 fC in the second period
  after the return against 11.373 fC settled (−0.35 %). After a step of
  0.2·vdd on the output the zero-code charge is 1.4 LSB off in the next
  period. Every pair is now read after four periods at its hold and set
  against a pair at vdd/2 read the same way. The DAC bench at tt reads the
  lock pair at vdd/2 within 0.005 % of the pair before it at icp 16, 24 and
  31, and that pair within −0.10 to +0.11 % of the code sweep's LSB, which
  is the spread that the reading's history alone leaves. The gains at
  0.3·vdd and 0.7·vdd, read the same way, are +1.21 % and −4.19 % at icp
  24 (+1.23 % and −3.95 % before). At 0.3·vdd the zero-code charge still
  creeps by about 0.1 LSB a period after four.

Window charge on the node against the output devices
  The DAC bench's window deck reads the current of the source that holds
  the output, so its charges, and the model's DAC parameters taken from
  them, already hold the feedthrough of the window's edges. The loop decks'
  window check integrates the channel currents of the devices on the
  output, which leaves it out. The bench now prints the difference at every
  code it reads: 0.063 to 0.102 fC at tt (0.7 to 1.2 LSB at icp 24),
  0.063 fC at code 0 and 0.09 to 0.10 fC from code 4 up.
  The window here is driven by two kit inverters, not by the divider, and
  the 0.37 fC estimated for the loop decks' windows has not been checked
  there.
