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

Every figure below comes from the schematic (no layout exists), at the corner named, from runs on this machine on 2026-12-20 unless the row says otherwise. `signoff run` prints the rows that CI judges, and `signoff/pending` lists every row that is not met, with its reason.

| Row or figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| band_low: fmin_ghz | at most 5.0 GHz | 4.150 | 3.421 | 4.588 | ring bench (tt rerun after this change; ss and ff from the previous CI run) |
| band_high: fmax_ghz | at least 7.75 GHz | 11.51 | 8.92 | 13.76 | ring bench |
| band_overlap: overlap_min_pct | at least 3 % | 9.46 | 7.99 | 11.28 | ring bench |
| band_headroom: headroom_min_pct | at least 6 % | 11.19 | 8.79 | 10.99 | ring bench, counted search rule |
| band_drift | at least 2 % | not built | | | listed |
| Kvco at the N = 28 lock point | 1 to 4.5 GHz/V (Garvane architecture, Budgets) | 4.95 | 4.89 | 5.22 | ring bench (over that budget, listed) |
| lock_typical, lock_corners: lock_wander_lsb | at most 1 LSB | 0.48 | 0.65 | 0.20 | settle run in CI |
| lock_start: start_error_lsb | at least 16 LSB | 89.7 | 87.5 | 94.2 | settle run in CI |
| move16: move16_error_lsb | at most 4 LSB | 4.68 | 3.11 | 1.55 | settle run in CI, trim at its nominal code (tt judged, listed) |
| vctrl before the loop's first pulse | at most 4 mV | 2.35 | 2.87 | 2.32 | settle run in CI |
| lock_check_count, lock_check_correction | 0, at least 4 LSB | no figure | | | loop_check, outside CI; its attempt at chgtol=1e-15 collapsed at 1.4 ns |
| move16_transistors, move_backward | 4 LSB, 1 LSB | no figure | | | loop_move, outside CI, not run to completion |
| power: total_mw at 7.75 GHz | at most 16 mW | 2.16 (earlier CI run, still acquiring) | | | power run, outside CI (listed) |
| Settle-run step against T_VCO/50, 20 cycles | 0.1 LSB aimed at | 0.16 at the fb edges, 0.18 per cycle | | | `benches/standin_check.py`, same tolerances (listed) |
| Icp at icp = 7 | 100 uA nominal | 100.75 | 79.9 | 132.7 | pump bench (tt rerun after this change) |
| UP/DN mismatch, worst over window and codes | | 2.26 % | 4.97 % | 2.58 % | pump bench |
| Divider counts for p = 16 to 63 | exact | exact | exact | exact | divider bench |
| fb1 − fb − one VCO period | 0.35 ps at 3 sigma | −0.031 ps | −0.029 ps | −0.025 ps | divider bench, nominal devices |

The settle runs lock at every corner: the output phase stays within 0.2 to 0.65 LSB over the ten cycles before the move. The start error is about 90 LSB rather than the 20 LSB aimed at, for two reasons. The lock lead at the detector differs from r + r0 by the DAC's zero-code charge and the pump's offsets, which the alignment does not know (about 57 LSB at tt). The pump's bias also comes on only one cycle before closure and takes about 40 ns to settle, so the first pulse pulls vctrl 35 mV down and throws the phase about 100 LSB before the loop recovers (`doc/lock_transient.png`, written by `benches/loop.py` in the tt run of CI). In the product the bias settles during the band search, long before the loop is released. The 16-LSB move misses the law by 4.68 LSB at tt with trim at its nominal code, since the DAC's charge per LSB in the run (52.9 aC) is about 6 % under the pump's Icp·T_VCO/128, and the residue falls by 112 LSB across the move's carry.

The first closed loop ran on behavioural stand-ins of all nine blocks (an earlier version of the loop bench, tt): start error 46 LSB, wander 0.28 LSB over the ten cycles before the move, move16 error 2.26 LSB, settling to 2 LSB in 106 ns, largest backward step 0.13 LSB. Those figures are from behavioural models, not transistors.

### Cost of a time step

| Deck | Tolerances | Steps | CPU | ms a step | Run |
|---|---|---|---|---|---|
| whole transistor deck, 20 ns at tt, before this change | default | 7667 | 212 s | 27.7 | `make slice` on the previous commit |
| whole transistor deck, 20 ns at tt, ideal decoupling and kit cells with capacitance only | default | 7676 | 199 s | 25.9 | `make slice` |
| the same | chgtol=1e-15 | 12785 | 371 s | 29.0 | `make slice` deck with the option changed |
| the same | chgtol=1e-16 | 26423 | 701 s | 26.5 | `make slice` deck with the option changed |
| settle deck with the phase-domain stand-in, 20 reference cycles at tt, 20 ps maximum step | chgtol=1e-16 | 16706 | 329 s | 19.7 | `benches/standin_check.py`, with other runs on the machine |
| settle run at tt, 153 cycles | chgtol=1e-16 | 125462 | 1514 s | 12.1 | settle run in CI |
| settle run at ss, 153 cycles | chgtol=1e-16 | 115390 | 1337 s | 11.6 | settle run in CI |
| settle run at ff, 153 cycles | chgtol=1e-16 | 134046 | 1652 s | 12.3 | settle run in CI |

CI on this machine (8 cores, a clean clone of main with an empty HOME, 2026-12-20) took 2910 s, of which `signoff run` took 2896 s and 8145 s of user CPU. Each loop bench spends about 13 minutes on the lock point and the tuning fit, 5 to 7 minutes on three alignment runs, and 22 to 28 minutes of CPU on its settle run, 750 to 880 steps a reference cycle; its limit is 60 minutes.

The whole deck runs at T_VCO/50 (2.86 ps at 7 GHz). At the default charge tolerance it collapsed at 38 ns and at 1e-15 at 1.4 ns, so its runs need 1e-16, about 35 s of CPU a simulated nanosecond. The settle run at every corner and the ring bench are what CI runs; the check, move and power runs on the whole deck are make targets.

## Using it

You need the tools of this machine's image: ngspice 45 with its XSPICE and Icarus co-simulation libraries, xschem, Icarus Verilog, Yosys, the ASAP7 kit under `$PDK_ROOT`, Python 3.11, and `signoff`, the project's sign-off command. `signoff` judges every row of the specification from the benches that this repository holds. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Install the Python packages and run the main job, the typical settle run with its figures and the lock-transient plot:

```
python3 -m pip install -r requirements.txt
make loop
```

Build everything, run the tests and sign off every configuration:

```
make check
```

`make check` netlists the schematics into `build/xschem/`, converts the kit cells that the loop uses, compiles the logic for d_cosim, runs the unit tests, runs `signoff run` on each configuration in `signoff/` with its CPU time, prints the CPU time of every simulation run and then the pending list. `.ci/run` installs the packages and calls `make check`.

## Loop runs

Every loop run starts at N = 28 (N = 31 for power) in test mode. The bench's logic wrapper (`benches/loop_ctrl.sv`) writes RESIDUE (120) and TEST first, then BAND, ICP and TRIM, and the logic turns the bias on once the preset residue is in force, so the loop closes at reference edge 11 with every preset in place. The pump code comes from the ring gain measured at the corner. The output phase is read against the ideal N·FREF grid by `garvane/phase.py`.

Each run is aligned on the deck that it simulates. An alignment run is the first 13 cycles of that deck, in which the loop stays open until the bias comes on because pump and DAC are held off while vbn is low. It gives fb's phase against the reference at the closing edge and, on the whole transistor deck, the ring's frequency at the preset, which is moved along the measured gain until it is within 20 ppm. The reference is then delayed so that fb leads by the wanted amount when the loop closes, and a further alignment run confirms the lead within 0.5 LSB. Every run fails if that lead is more than 2 LSB off at closure, or if the alignment or the lock-point secant does not converge. The closing edge is read from each run, and the move is placed from it by the wrapper (`+move_after`).

A time step of the whole transistor deck costs about 26 ms on this machine, and the deck needs a charge tolerance of 1e-16 to run without a time-step collapse, which makes it about 35 s of CPU a simulated nanosecond. A lock run of 150 reference cycles would take six hours, so the specification's split applies and each figure names its run:

| Run | Bench | Stands in | Corners | In CI | Figures |
|---|---|---|---|---|---|
| settle | `loop` | ring and divider, as one phase-domain model fitted at the corner | tt, ss, ff | yes | start_error_lsb, lock_wander_lsb, move16_error_lsb |
| check | `loop_check_run` (`make loop-check`) | nothing | tt, ss, ff | no, about an hour a corner | count_error, correction_lsb |
| move | `loop_move_run` (`make loop-move`) | nothing | tt | no, two runs of about two and a half hours | move16_error_lsb, backward_step_lsb, excursion, settling, from the move less its twin |
| power | `power_run` (`make power`) | nothing | tt | no, about an hour | total_mw, frequency_error_ppm |

The settle run keeps bias, detector, pump, DAC, filter, sampler and logic on transistors and stands in for the ring and divider with `benches/behavioural/phase_domain.spice`. The ring integrates its tuning curve, measured with its buffer and the transistor divider at that corner and band, less N·FREF into a capacitor, so its node carries the excess phase in cycles. The divider fires fb, fb1 and dwin where FREF·t plus that phase less the carries taken, over N, crosses an integer, with the divider's clock-to-output delay measured at the corner, and it takes p late in each period as the transistor divider does. The run has no carrier, so its step follows the reference-rate events; its maximum step is 20 ps. It starts 20 LSB from lock, locks for 80 reference cycles, moves W = 8 for K = 2 cycles (one carry, ending at residue 8), and runs 60 cycles more. It fails if vctrl moves more than 4 mV from its preset before the closed loop's first detector pulse (at the fb edge ahead of the closing reference edge when fb leads), if any DAC window holds a code other than the residue that p and W give, or if a window's charge is more than 2 LSB off the line through the codes. The bias comes on one cycle before closure and takes about 40 ns to settle, so the windows are checked from ten cycles after closure.

The check run starts fb 40 LSB early against the lock lead of r + r0 and counts the output cycles in the ten reference cycles after closure; its correction is the phase removed toward lock. The move run closes in lock, moves ten cycles after closure and runs 40 cycles past the move, beside a twin run from the same preset without the move, and every figure comes from the difference of the two phase records.

Trim is at its nominal code (128) in every run until the model's trim exists, so every move figure is before trim.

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
