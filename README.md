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
| residue_dac | design/residue_dac.sch | vdd vss vbn icp[4:0] trim[7:0] code[6:0] r0en offset[7:0] dwin out |
| loop_filter | design/loop_filter.sch | vctrl vss |
| ring_vco | design/ring_vco.sch | vdd vss vctrl band[3:0] out |
| divider | design/divider.sch | vdd vss clk p[5:0] fb fb1 dwin |
| clock_buffer | design/clock_buffer.sch | vdd vss in out |
| bang_bang | design/bang_bang.sch | vdd vss ref fb fb1 sel q |
| loop top | design/pll_core.spice | vdd vss ref clk |

## Results

Every figure below comes from the schematic (no layout exists), at the corner named, from runs on this machine on 2026-12-21 unless the row says otherwise. The block figures come from each block's bench at that corner, and the ring's were reproduced by CI. `signoff run` prints the rows that CI judges, and `signoff/pending` lists every row that is not met, with its reason.

| Row or figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| band_low: fmin_ghz | at most 5.0 GHz | 3.944 | 3.431 | 4.438 | ring bench |
| band_high: fmax_ghz (the top band at vhigh) | at least 7.75 GHz (8.4 GHz at ss aimed at) | 12.63 | 10.13 | 15.76 | ring bench |
| band_overlap: overlap_min_pct | at least 3 % | 14.67 | 11.39 | 17.76 | ring bench |
| band_headroom: headroom_min_pct | at least 6 % | 9.58 | 6.96 | 13.94 | ring bench, search threshold 240 |
| band_drift: drift_margin_min_pct | at least 2 % | 5.71 | 6.37 | 5.55 | ring bench, bands searched at 0 and 105 °C |
| Band drift over 0 to 105 °C at fixed vctrl | ±1.5 % | 0.70 % | 0.36 % | 1.17 % | ring bench |
| Kvco at the lock points (N = 28) | about 3 to 7.5 GHz/V | 3.79 to 6.89 (5.83) | 3.60 to 6.25 (5.55) | 4.25 to 7.48 (6.51) | ring bench |
| In-band slope spread | at most 1.8:1 | 1.53 | 1.44 | 1.51 | ring bench |
| lock_typical, lock_corners, lock_start, move16 | 1 LSB, 16 LSB, 4 LSB | no figure | | | settle run in CI, stopped on its hold check (listed); 0.48, 0.65, 0.20 LSB of wander and 4.68 LSB of move16 at tt before the block repairs |
| vctrl off its preset before the loop's first pulse | at most 4 mV | 7.45 | 5.51 | 7.60 | settle run in CI; 3.81 and 3.08 mV at tt and ss from 1 ns on |
| lock_check_count, lock_check_correction | 0, at least 4 LSB | no figure | | | loop_check, outside CI; its attempt at chgtol=1e-15 collapsed at 1.4 ns |
| move16_transistors, move_backward | 4 LSB, 1 LSB | no figure | | | loop_move, outside CI, not run to completion |
| power: total_mw at 7.75 GHz | at most 16 mW | 2.16 (earlier CI run, still acquiring) | | | power run, outside CI (listed) |
| Settle-run step against T_VCO/50, 20 cycles | 0.1 LSB aimed at | 0.16 at the fb edges, 0.18 per cycle | | | `benches/standin_check.py`, same tolerances (listed) |
| Icp at icp = 16, 24, 31 | 3.125 uA·(1 + icp) | 53.8, 79.1, 101.2 uA | 42.7, 62.8, 80.3 uA | 70.7, 104.0, 133.1 uA | pump bench |
| Largest step between codes in use | under 6.5 % | 5.90 % | 5.89 % | 5.90 % | pump bench |
| UP/DN mismatch, worst over the window and codes 16 to 31 | | 0.37 % | 0.94 % | 0.30 % | pump bench |
| Pump net charge with 45 ps overlaps, icp 24 | | −0.13 LSB | −0.52 LSB | −0.48 LSB | pump bench |
| Pump charge with the bias off | at most 1 fC a cycle (bench fails beyond) | −0.039 fC | −0.199 fC | −0.021 fC | pump bench |
| DAC charge per LSB over Icp·T_VCO/128, icp 24, trim 128 | 1.00 | 1.000 | 1.009 | 1.025 | dac bench |
| DAC zero-code charge, icp 16 to 31 | inside the offset leg with a quarter to spare | 1.5 to 2.6 LSB | 1.5 to 2.5 LSB | 1.3 to 2.3 LSB | dac bench, leg −77 to +72 LSB at icp 16 (tt) |
| DAC INL, DNL at 3 sigma, 8 seeds, worst code | INL 1.5 LSB | 1.09, 1.96 LSB | 0.89, 1.61 LSB | 1.14, 2.06 LSB | dac bench |
| DAC-to-pump ratio spread at 3 sigma, 8 seeds | inside the ±30 % trim | 17.8 % | 16.8 % | 17.4 % | dac bench |
| Trim range | ±30 % | −34.1 to +35.1 % | −33.1 to +35.6 % | −35.0 to +34.7 % | dac bench |
| DAC gain at 0.7·vdd, icp 24 | | −4.0 % | −12.6 % | −3.9 % | dac bench |
| Detector reset pulse | 30 to 40 ps | 35.0 ps | 36.2 ps | 33.1 ps | pfd bench |
| Detector gain within ±5 ps | | 1.09 | 1.26 | 1.03 | pfd bench (listed) |
| Sampler's slowest decision near its metastable point | | 61 ps | 94 ps | 48 ps | pfd bench |
| Sampler offset, select skew at 3 sigma (4 seeds) | | 1.33, 0.60 ps | 1.73, 0.76 ps | 1.28, 0.31 ps | pfd bench |
| Divider counts for p = 16 to 63 | exact | exact | exact | exact | divider bench |
| δ, fb1 against fb plus one VCO period, with the loop's loads, 8 seeds | 0.35 ps at 3 sigma | 0.56 ps | 0.69 ps | 0.44 ps | divider bench (listed) |

The block figures come from these runs, each under `build/runs/` with the corner as its last part: ring from CI (spec/ring), pump from `pump-final4-pump-*`, DAC from `dac-final3-*`, detector and sampler from `detector-pfd-*`, divider from `detector-divider-*`. Every figure in the table is from the schematic; none comes from a model.

The settle runs of this CI stopped on their own hold check before they printed a lock figure, so the lock rows are listed. In the first 70 ps of each run vctrl falls 7.45, 5.51 and 7.60 mV (tt, ss, ff) below its preset, because the run starts from initial conditions (uic) and the nodes of the repaired pump and DAC that touch vctrl start at 0 V and share charge with it. From 1 ns to the loop's first pulse vctrl stays within 3.81 and 3.08 mV of the preset, and the alignment runs, which start the same way, still put the lead within 0.02 LSB of the wanted 108 LSB at closure. The deck's initial conditions must be made consistent with the preset; the check is kept as it is. Before the block repairs the runs locked at every corner with 0.2 to 0.65 LSB of wander, and the 16-LSB move missed the law by 4.68 LSB at tt because the DAC's charge per LSB was 6 % under the pump's Icp·T_VCO/128. The rebuilt DAC matches the pump within 0.1 % at tt on its bench.

The first closed loop ran on behavioural stand-ins of all nine blocks (an earlier version of the loop bench, tt): start error 46 LSB, wander 0.28 LSB over the ten cycles before the move, move16 error 2.26 LSB, settling to 2 LSB in 106 ns, largest backward step 0.13 LSB. Those figures are from behavioural models, not transistors.

### Cost of a time step

| Deck | Tolerances | Steps | CPU | ms a step | Run |
|---|---|---|---|---|---|
| whole transistor deck, 20 ns at tt, before this change | default | 7667 | 212 s | 27.7 | `make slice` on the previous commit |
| whole transistor deck, 20 ns at tt, ideal decoupling and kit cells with capacitance only | default | 7676 | 199 s | 25.9 | `make slice` |
| the same | chgtol=1e-15 | 12785 | 371 s | 29.0 | `make slice` deck with the option changed |
| the same | chgtol=1e-16 | 26423 | 701 s | 26.5 | `make slice` deck with the option changed |
| settle deck with the phase-domain stand-in, 20 reference cycles at tt, 20 ps maximum step | chgtol=1e-16 | 16706 | 329 s | 19.7 | `benches/standin_check.py`, with other runs on the machine |
| settle run at tt, 153 cycles, before the block repairs | chgtol=1e-16 | 125462 | 1514 s | 12.1 | settle run in CI of 2026-12-20 |
| settle run at ss, 153 cycles, before the block repairs | chgtol=1e-16 | 115390 | 1337 s | 11.6 | settle run in CI of 2026-12-20 |
| settle run at ff, 153 cycles, before the block repairs | chgtol=1e-16 | 134046 | 1652 s | 12.3 | settle run in CI of 2026-12-20 |
| settle run at tt, 153 cycles, repaired blocks | chgtol=1e-16 | 116200 | 3273 s | 28.2 | settle run in CI |
| settle run at ss, 153 cycles, repaired blocks | chgtol=1e-16 | 107247 | 2878 s | 26.8 | settle run in CI |
| settle run at ff, 153 cycles, repaired blocks | chgtol=1e-16 | 124464 | 3566 s | 28.7 | settle run in CI |

CI on this machine (8 cores, a clean clone of main with an empty HOME, 2026-12-21) took 5371 s, of which `signoff run` took 5339 s and 15494 s of user CPU, over CI's budget of 60 minutes and 200 CPU-minutes (listed). The repaired pump, DAC and detector and the detector load on fb1 raised the settle deck from about 390 to 665 block devices, so a step costs 26 to 33 ms instead of 12 to 15. Each loop bench now spends about 13 minutes on the lock point and the tuning fit, 13 to 16 minutes on three alignment runs, and 48 to 59 minutes of CPU on its settle run, 700 to 810 steps a reference cycle; its limit is 100 minutes.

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

## Device geometry

The kit's FinFET cards carry no junction geometry, and BSIM-CMG then models no source or drain junction capacitance. Every device therefore gets its junctions from its fin count by one rule, set in the FinFET symbols (`design/symbols/`) and applied in the same way to the kit cells that the loop top uses. Each fin contributes a junction one fin pitch (27 nm) wide and half a gate pitch (27 nm) long on each side:

| Instance parameter | Value |
|---|---|
| asej, adej | nfin · 729e-18 m² |
| psej, pdej | (nfin + 1) · 54e-9 m |

## Loop runs

Every loop run starts at N = 28 (N = 31 for power) in test mode. The bench's logic wrapper (`benches/loop_ctrl.sv`) writes RESIDUE (120) and TEST first, then BAND, ICP and TRIM, and the logic turns the bias on once the preset residue is in force, so the loop closes at reference edge 11 with every preset in place. The pump code comes from the ring gain measured at the corner, so that Icp·Kvco/N stays at the filter's design point (78.1 uA at code 24 against 4.35 GHz/V at N = 28). The output phase is read against the ideal N·FREF grid by `garvane/phase.py`.

Each run is aligned on the deck that it simulates. An alignment run is the first 13 cycles of that deck, in which the loop stays open until the bias comes on because pump and DAC are held off while vbn is low. It gives fb's phase against the reference at the closing edge and, on the whole transistor deck, the ring's frequency at the preset, which is moved along the measured gain until it is within 20 ppm. The reference is then delayed so that fb leads by the wanted amount when the loop closes, and a further alignment run confirms the lead within 0.5 LSB. Every run fails if that lead is more than 2 LSB off at closure, or if the alignment or the lock-point secant does not converge. The closing edge is read from each run, and the move is placed from it by the wrapper (`+move_after`).

A time step of the whole transistor deck cost about 26 ms on this machine before the block repairs, and the deck needs a charge tolerance of 1e-16 to run without a time-step collapse, which makes it about 35 s of CPU a simulated nanosecond. A lock run of 150 reference cycles would take six hours, so the specification's split applies and each figure names its run:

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
