# Garvane

Garvane is a fractional-N clock PLL for the transmit side of a die-to-die link, on ASAP7 FinFETs at 0.7 V. From a 250 MHz reference it makes a 5.0 to 7.75 GHz forwarded clock (integer ratio N of 20 to 31), and it moves that clock's phase in steps of 1/128 of a VCO cycle. A move is a word W held for K reference cycles. A first-order accumulator drives the divider with its carries, and a 7-bit residue current DAC puts the sub-cycle remainder into the loop filter, so the output keeps its new phase with no phase interpolator. Holding W for K cycles raises the frequency by FREF·W/128 and advances the output by K·W/128 of a VCO cycle.

This is a pre-layout design on the kit's predictive models. Every analog block is a transistor schematic (xschem), the loop top is hand-written SPICE, and the control logic is synthesisable SystemVerilog that runs inside ngspice through d_cosim.

## Block diagram

```
ref ──┬────────────────► pfd ──up/dn──► charge_pump ──┐
      │                   ▲                            ├─► loop_filter ─ vctrl ─► ring_vco ──┬──► clock_buffer ──► clk (20 fF)
      │                   │ fb        residue_dac ─────┘                    ▲ band[3:0]       │
      │                   │             ▲ code, r0en, trim, offset, icp, dwin                 │
      └──► bang_bang ◄────┴── fb, fb1 ── divider ◄────────────────────────────────────────────┘
             │ bb                         ▲ p[5:0]
             ▼                            │               bias ─► vbn, vmid, vlow
           garvane_ctrl (rtl/garvane_ctrl.sv): accumulator, move sequencer, DAC code, registers
```

| Block | File | Ports, in SPICE order |
|---|---|---|
| bias | design/bias.sch | vdd vss en vbn vmid vlow |
| pfd | design/pfd.sch | vdd vss ref fb up upb dn dnb |
| charge_pump | design/charge_pump.sch | vdd vss vbn icp[4:0] up upb dn dnb hold hold_mid vlow vmid out |
| residue_dac | design/residue_dac.sch | vdd vss vbn icp[4:0] trim[7:0] code[6:0] r0en offset[5:0] dwin out |
| loop_filter | design/loop_filter.sch | vctrl vss |
| ring_vco | design/ring_vco.sch | vdd vss vctrl band[3:0] out |
| divider | design/divider.sch | vdd vss clk p[5:0] fb fb1 dwin |
| clock_buffer | design/clock_buffer.sch | vdd vss in out |
| bang_bang | design/bang_bang.sch | vdd vss ref fb fb1 sel q |
| loop top | design/pll_core.spice | vdd vss ref clk |

## Results

Every figure below comes from the schematic (no layout exists), at the corner named. The loop figures that the specification binds are printed by `signoff run`; the table says which run made each one and which rows are still open (see `signoff/pending`).

| Row or figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| band_low: fmin_ghz | at most 5.0 GHz | 4.150 | 3.421 | 4.588 | ring bench, transistor ring with buffer and divider input |
| band_high: fmax_ghz | at least 7.75 GHz | 11.51 | 8.92 | 13.76 | ring bench |
| band_overlap: overlap_min_pct | at least 3 % | 9.46 | 7.99 | 11.28 | ring bench |
| band_headroom: headroom_min_pct | at least 6 % | 11.19 | 8.79 | 10.99 | ring bench, counted search rule |
| Kvco at the N = 28 lock point | 1 to 4.5 GHz/V (Garvane architecture, Budgets) | 4.95 | 4.89 | 5.22 | ring bench (over that budget, listed) |
| lock_typical, lock_start, move16 | 1 LSB, 16 LSB, 4 LSB | open | not run | not run | loop bench, settle run: it stops on a time-step collapse (26 ns in the CI check), listed in pending |
| power: total_mw at 7.75 GHz | at most 16 mW | 2.16 | | | power bench in the CI check, whole transistor loop at N = 31; its last ten cycles average 7.53 GHz because the loop is still acquiring (listed) |
| Icp at icp = 7 | 100 uA nominal | 100.8 | 79.9 | 132.7 | pump bench |
| UP/DN mismatch, worst over window and codes | | 2.25 % | 4.97 % | 2.58 % | pump bench |
| Divider counts for p = 16 to 63 | exact | exact | exact | exact | divider bench |
| fb1 − fb − one VCO period | 0.35 ps at 3 sigma | −0.025 ps | −0.029 ps | −0.025 ps | divider bench, nominal devices |

The first closed loop ran on behavioural stand-ins of all nine blocks (`benches/loop.py --runs whole` with every block behavioural, tt): start error 46 LSB, wander 0.28 LSB over the ten cycles before the move, move16 error 2.26 LSB, settling to 2 LSB in 106 ns, largest backward step 0.13 LSB. Those figures are from behavioural models, not transistors.

A time step of the whole transistor deck costs 35 to 42 ms on this machine (power runs at N = 31, tt: 42,477 steps in 1,503 s of CPU, and 41.9 ms a step in the CI check, with other simulations running). The deck with the ring and divider standing in costs about 15 ms a step.

## Using it

You need the tools of this machine's image: ngspice 45 with its XSPICE and Icarus co-simulation libraries, xschem, Icarus Verilog, Yosys, the ASAP7 kit under `$PDK_ROOT`, Python 3.11, and `signoff`, the project's sign-off command. `signoff` judges every row of the specification from the benches that this repository holds. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Install the Python packages and run the main job, the typical loop with its figures and the lock-transient plot:

```
python3 -m pip install -r requirements.txt
make loop
```

Build everything, run the tests and sign off every configuration:

```
make check
```

`make check` netlists the schematics into `build/xschem/`, converts the kit cells that the loop uses, compiles the logic for d_cosim, runs the unit tests, runs `signoff run` on each configuration in `signoff/` and prints the pending list. `.ci/run` installs the packages and calls `make check`.

## Loop runs

The loop run starts at N = 28 in test mode. The bench writes BAND, TRIM, ICP and RESIDUE (120) through the register port and then TEST, and the logic turns the bias on only when the preset residue is in force, so the loop closes with every preset in place. The pump code is preset from the ring gain measured at the corner (icp = 3 at tt, for Kvco of 4.96 GHz/V). The reference is placed so that the phase error at closure is 20 LSB. Fifty reference cycles after closure the bench raises move_go with W = 8 and K = 2, which carries once and ends at residue 8, and the run goes on 40 cycles more. That is shorter than the 80 cycles of lock and 60 after the move that the Garvane architecture gives in Benches and rows, to keep a run near an hour; the wander is still taken over the ten cycles before the move. The output phase is read from the edges of clk against the ideal N·FREF grid (`garvane/phase.py`).

The whole transistor deck costs about 30 ms a time step on this machine, so a lock-and-move run of 650 ns would take hours. The specification's split therefore applies, and each figure names its run:

- settle: ring and divider behavioural, fitted at the corner (tuning curve from the ring bench at that corner), every other block on transistors, the logic acting. It gives start_error_lsb, lock_wander_lsb, move16_error_lsb and the move figures.
- check: ten reference cycles on transistors alone, started in lock with fb 40 LSB early, which must show the right count and a correction of the right sign.
- move: the 16-LSB move on transistors from the preset lock, at typical only.

Trim is at its nominal code (128) in every run until the model's trim exists.

## Repository

| Path | Content |
|---|---|
| design/ | block schematics and symbols, the loop top |
| rtl/ | control logic |
| benches/ | bench scripts, the logic's bench wrapper, behavioural stand-ins used only by bench runs |
| garvane/ | measurement and deck code used by the benches |
| tests/ | unit tests, and in tests/cases/ the inputs the project writes |
| signoff/ | sign-off configuration, the locked limits' copy, the pending list |
| doc/ | design review, design notes, plots |
