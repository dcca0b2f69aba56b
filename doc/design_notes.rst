Design notes
============

Each entry is a failure met while building the first closed loop, with its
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
  zero area and perimeter, so a 2-fin drain shows 23 aF. With an estimated
  geometry the ring runs 15 to 24 % slower. The schematics are simulated
  without junction geometry for now, which is listed as open.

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

Sampler decisions depending on the previous cycle
  The latch loaded the decision nodes unequally. Buffers feed a NOR latch.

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

Loop decks
----------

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
  causes were found: trapezoidal ringing on the kit cells' extracted RC
  networks (``xmu=0.45`` damps it), breakpoints of the behavioural oscillator
  and the bridges landing almost together (``minbreak=1e-14`` merges them),
  and an operating point that does not converge with the whole transistor
  deck (the runs start from initial conditions with ``uic``).

Residue DAC charging vctrl with the bias off
  In the first settle run at tt the control voltage rose by 40 mV during the
  open-loop cycles before the bias came on, so the loop closed far from lock,
  swung by about 3000 LSB and was still creeping by 5 LSB a cycle 56 cycles
  later. A run with the DAC idle held vctrl within 4 mV, so the DAC's own
  reference, which does not follow vbn, keeps sourcing current during the
  windows. The fix is to gate the DAC's reference from the bias, as the
  charge pump does; it is open.

Settle run stopping on a time-step collapse
  The same run stopped on "Timestep too small" with no node named, after
  35 minutes of CPU at 282 ns, and the settle run of the CI check stopped the
  same way at 26 ns. Larger maximum steps (5.7 to 20 ps) collapse sooner, at
  the first reference edges. The block benches of the ring and the divider
  found that a step of T_VCO/100 cures it. The run is kept at T_VCO/50; a
  retry at a finer step is not built, and the cause is still open.

KLU and initial conditions
  KLU, which halves the cost of a step, cannot take ``.ic`` on a node that only
  an XSPICE output drives. The runs no longer set the ring's node, because a
  start from initial conditions kicks the ring by itself.
