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
           garvane_ctrl (rtl/): start-up, band search, gain count, lock, trim, accumulator, moves, registers
```

| Block | File | Ports, in SPICE order |
|---|---|---|
| bias | design/bias.sch | vdd vss en vbn vmid vlow |
| pfd | design/pfd.sch | vdd vss ref fb up upb dn dnb |
| charge_pump | design/charge_pump.sch | vdd vss vbn icp[4:0] up upb dn dnb hold hold_mid vlow vmid out nbias |
| residue_dac | design/residue_dac.sch | vdd vss vbn nbias icp[4:0] trim[7:0] code[6:0] r0en offset[7:0] dwin out |
| loop_filter | design/loop_filter.sch | vctrl vss |
| ring_vco | design/ring_vco.sch | vdd vss vbn vctrl band[3:0] out |
| divider | design/divider.sch | vdd vss clk p[5:0] fb fb1 dwin |
| clock_buffer | design/clock_buffer.sch | vdd vss in out |
| bang_bang | design/bang_bang.sch | vdd vss ref fb fb1 sel q |
| pfd_replica (fb1's load) | design/pfd_replica.sch | vdd vss fb |
| loop top | design/pll_core.spice | vdd vss ref clk |

The pump's nbias, the gate of its reference branch, is an output. It biases the residue DAC, whose copy of the pump's legs takes it, so the DAC's current follows the pump's code and stops with the bias.

## Results

Every figure below comes from the schematic (no layout exists), at the corner named, from runs on this machine on 2026-12-21 unless the row says otherwise. The block figures come from each block's bench at that corner; the ring rows are from `signoff sim` runs of the ring and power-up benches on 2026-12-23. `signoff run` prints the rows that CI judges, and `signoff/pending` lists every row that is not met, with its reason.

| Row or figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| band_low: fmin_ghz | at most 5.0 GHz | 4.045 | 3.503 | 4.567 | ring bench |
| band_high: fmax_ghz (the top band at vhigh) | at least 7.75 GHz (8.4 GHz at ss aimed at) | 12.86 | 10.29 | 16.08 | ring bench |
| band_overlap: overlap_min_pct | at least 3 % | 14.49 | 11.21 | 17.50 | ring bench |
| band_headroom: headroom_min_pct | at least 6 % | 8.62 | 6.76 | 12.39 | ring bench, search threshold 240 |
| band_drift: drift_margin_min_pct | at least 2 % | 5.77 | 4.92 | 6.95 | ring bench, bands searched at 0 and 105 °C |
| Band drift over 0 to 105 °C at fixed vctrl | ±1.5 % | 0.50 % | 0.90 % | 1.20 % | ring bench |
| Band drift at the crossings: ss at 0.735 V with rscale 0.8, ff at 0.665 V with rscale 1.2; Kvco at the lock points there | ±1.5 %; about 3 to 7.5 GHz/V | | 1.26 %; 3.30 to 5.62 GHz/V | 0.89 %; 4.63 to 7.84 GHz/V | ring bench with `--at` |
| Kvco at the lock points (N = 28) | about 3 to 7.5 GHz/V | 3.88 to 6.42 (5.86) | 3.67 to 6.21 (5.17) | 4.16 to 7.14 (6.45) | ring bench |
| In-band slope spread | at most 1.8:1 | 1.51 | 1.46 | 1.51 | ring bench |
| Ring's gain on its footer gate at the lock point of N = 28 | | 27.5 GHz/V | 19.9 GHz/V | 28.8 GHz/V | ring bench |
| Bias noise on the footer gate at 1 MHz; its jitter through the nominal loop, 10 kHz to 125 MHz | 0.3 ps aimed at | 2.26 nV/√Hz; 0.191 ps | 1.93 nV/√Hz; 0.119 ps | 3.00 nV/√Hz; 0.265 ps | ring bench, .noise on the sparse solver |
| Supply pushing at 7.0 GHz, vctrl held | | 4.77 MHz/mV | 5.93 MHz/mV | 3.31 MHz/mV | ring bench |
| Footer gate | | 365.6 mV | 360.4 mV | 372.2 mV | ring bench |
| Ring within 0.1 % of its settled frequency after bias enable, band 8, vctrl at vlow | | 31.9 µs | 45.8 µs | 20.2 µs | power-up bench |
| lock_typical, lock_corners: lock_wander_lsb, over the run's last ten cycles, 100 after the move | at most 1 LSB | 0.0047 | 0.0383 | 0.0005 | settle run, CI run of d4b5217 (24 December 2026), on the repaired blocks |
| Phase spread over the ten cycles before the move | | 0.329 | 0.426 | 0.184 | settle run, CI run of d4b5217 (24 December 2026), on the repaired blocks |
| lock_start: start_error_lsb | at least 16 LSB | 21.50 | 20.93 | 19.16 | settle run, CI run of d4b5217 (24 December 2026), on the repaired blocks |
| move16: move16_error_lsb, after the model's trim | at most 4 LSB (tt) | 1.036 | 1.857 | 2.550 | settle run, CI run of d4b5217 (24 December 2026), on the repaired blocks, trim 116, 127 and 101 |
| Cycles of lock before the move, final phase less the lock phase | 40 to 100, 16 LSB by the law | 62, 14.97 LSB | 56, 15.65 LSB | 53, 16.57 LSB | settle run, CI run of d4b5217 (24 December 2026), on the repaired blocks |
| Settle run's start: vctrl's move before the first pulse, fb's lead at closure, vbn's move over 10 ns | 4 mV, 108 ± 2 LSB, 1 mV | 0.000 mV, 107.91 LSB, 0.022 mV | 0.000 mV, 108.06 LSB, 0.015 mV | 0.000 mV, 108.08 LSB, 0.033 mV | settle run, CI run of d4b5217 (24 December 2026), on the repaired blocks |
| Ring's capacitance on vctrl in the stand-in | | 618.1 fF | 599.6 fF | 650.9 fF | settle run, CI run of d4b5217 (24 December 2026), on the repaired blocks, at its band and lock point |
| lock_check_count: count_error | 0 | 0 | 0 | 0 | check run, CI run of 60b1591 (23 December 2026) at each corner, on the repaired blocks |
| lock_check_correction: correction_lsb | at least 4 LSB | 44.72 | 41.57 | 34.39 | check run, CI run of 60b1591 (23 December 2026) at each corner, on the repaired blocks, started 40 LSB off |
| Check run's start: vctrl's move (whole VCO cycles), fb's lead at closure, first two DAC windows against the later ones | 4 mV, 168 ± 2 LSB, 0.5 LSB | 0.212 mV, 168.00 LSB, −0.18 and −0.12 LSB | 0.107 mV, 168.00 LSB, −0.25 and −0.30 LSB | 0.104 mV, 168.00 LSB, −0.34 and −0.11 LSB | check run, CI run of d4b5217 (24 December 2026), on the repaired blocks |
| Ring in the closed loop against the warm-up's line, cycles 1 to 3 of the preset run | | −299 ppm | +332 ppm | −1666 ppm | check run, CI run of 60b1591 (23 December 2026) at each corner, on the repaired blocks |
| power: total_mw at 7.75 GHz, N = 31 | at most 16 mW | 3.082 | | | power run, CI run of 60b1591 (23 December 2026); 2.597 mW before the divider's retiming clock buffer and larger flops |
| power_in_lock: frequency_error_ppm | at most 1000 ppm | 223.1 | | | power run, CI run of 60b1591 (23 December 2026), ring offset +138 ppm |
| Power run's start: vctrl's move, fb's lead at closure, first two DAC windows | 4 mV, 128 ± 2 LSB, 0.5 LSB | 0.234 mV, 128.00 LSB, −0.42 and −0.07 LSB | | | power run, CI run of d4b5217 (24 December 2026), on the repaired blocks |
| move16_transistors: move16_error_lsb, after the model's trim | at most 4 LSB | 0.302 | | | move run, the move less its twin, CI run of d4b5217 (24 December 2026), on the repaired blocks, trim 117, as in the CI run of b02ff3b |
| move_backward: backward_step_lsb | at most 1 LSB | 0.142 | | | move run, CI run of d4b5217 (24 December 2026), on the repaired blocks |
| Move run's start: vctrl's move, fb's lead at closure, first two DAC windows of the move and the twin | 4 mV, 128 ± 2 LSB, 0.5 LSB | 0.212 mV, 128.04 LSB, −0.33 and −0.09, −0.36 and −0.11 LSB | | | move run, CI run of d4b5217 (24 December 2026), on the repaired blocks, preset moved +0.353 mV by a ring offset of −300 ppm; move_go after edge 24, once the twin's lead spans 0.41 LSB over eight edges |
| agree_excursion_transistors: excursion_diff_pct | at most 20 % | 317.3 | | | move run and its model, CI run of d4b5217 (24 December 2026), on the repaired blocks (listed) |
| agree_settling_transistors: settling_diff_pct | at most 20 % | none | | | move run and its model, CI run of d4b5217 (24 December 2026), on the repaired blocks: the move less its twin settles to 1 LSB of the law's target in 90.8 ns, but the model ends 2.05 LSB from it, so no settling time of the model is printed (listed) |
| Move run's excursion beyond the law's target, transistors and model; rms difference over 30 cycles | | 1.23 and 5.12 LSB; 19.6 % | | | move run and its model, CI run of d4b5217 (24 December 2026), on the repaired blocks |
| bandwidth_low, bandwidth_high: bandwidth_min_mhz, bandwidth_max_mhz, N = 20 to 31, residue 0 and 64 | 4 to 12 MHz | 6.53 to 7.37 | 5.93 to 7.26 | 7.01 to 8.06 | model bench, `signoff sim` runs of 23 December 2026 at each corner, on the repaired blocks |
| Closed-loop −3 dB bandwidth beside them | | 10.17 to 11.69 | 9.11 to 11.60 | 11.13 to 13.02 | model bench, `signoff sim` runs of 23 December 2026 at each corner, on the repaired blocks |
| phase_margin: phase_margin_min_deg | at least 45° | 60.80 | 63.36 | 54.86 | model bench, `signoff sim` runs of 23 December 2026 at each corner, on the repaired blocks |
| settle128: settle128_ns, the worst over W·K = 128 and N = 20 to 31 | at most 1000 ns | 619.5 | 653.1 | 590.3 | model bench, `signoff sim` runs of 23 December 2026 at each corner, on the repaired blocks |
| code_error: code_error_lsb, trimmed at one end of 0 to 105 °C and checked at the other with the supply held at its value during the trim, 9 seeds with the sampler's flip points, N = 20, 28, 31 | at most 3 LSB | 1.88 | 1.79 | 2.16 | model bench, `signoff sim` runs of 23 December 2026 at each corner, on the repaired blocks; on the DAC's own reference 9.36, 9.99 and 8.82 (CI run of 572eb37) |
| Code error trimmed and checked at the corner's temperature; with δ at 3 sigma | | 0.85; 0.41 | 0.73; 0.18 | 1.01; 0.34 | model bench, `signoff sim` runs of 23 December 2026 at each corner, on the repaired blocks |
| DAC full scale against the pump at 0 and 105 °C, against the corner's own temperature, code 24 | ±0.2 % | −0.25 %, +0.85 % | −0.92 % at 0 °C | +1.13 % at 105 °C | model bench, `signoff sim` runs of 23 December 2026 at each corner, on the repaired blocks (listed); the DAC on its own reference moved −1.36 %, +5.30 % at tt, −6.43 % at ss and +6.27 % at ff (CI run of 572eb37) |
| dac_pump_ratio_drift_pct: the worst over codes 16, 20, 24, 28 and 31 of the same, and the code | ±0.2 % | +1.62 % (code 16, −0.48 % at 0 °C) | −7.36 % at 0 °C (code 31) before the trim switches were resized, −2.02 % (code 16) after, in an operating-point run of the trial netlist | not run to its end | dac bench (listed) |
| Detector driving the pump: charge per second of phase over DC current times widths, UP and DN, code 24 | | −3.29 %, −1.79 % | −2.18 %, +0.36 % | −4.85 %, −2.82 % | model bench, `signoff sim` runs of 23 December 2026 at each corner, on the repaired blocks |
| Ring, pump and DAC on vctrl beside the filter's 285 fF | | 620.6 fF | 622.5 fF | 630.4 fF | model bench, `signoff sim` runs of 23 December 2026 at each corner, on the repaired blocks |
| Trim's largest miss from its null: DAC gains 0.75 to 1.45, stale trims 0 and 255, detector offsets of ±4 ps with 0 or 1 ps of jitter | one code | 0.46 | 0.74, with gain 0.75 out of reach (listed) | 0.71 | model bench, `signoff sim` runs of 23 December 2026 at each corner, on the repaired blocks |
| cal_fail from DAC gains beyond the trim's reach: 0.70 and 1.60, each moved out to 5 % beyond the reach where it comes within 5 % | both | 0.665 and 1.60: both | 0.700 and 1.696: both | 0.645 and 1.60: both | model bench, `signoff sim` runs of 23 December 2026 at each corner, on the repaired blocks |
| W = 127 for 255 cycles at N = 20: vctrl's peak between events | under 0.7·vdd | 0.587·vdd | 0.619·vdd | 0.583·vdd | model bench, `signoff sim` runs of 23 December 2026 at each corner, on the repaired blocks |
| Lock lost on every W·K = 128 move and the full-scale move, over the 256 window alignments | none | none | none | none | model bench, `signoff sim` runs of 23 December 2026 at each corner with the lock windows between falling edges, block parameters from the schematic |
| Held 0.3 % slow: window in which lock is lost, a window starting with the slip; at the worst alignment | within two | first; second | first; second | first; second | model bench, `signoff sim` runs of 23 December 2026 at each corner with the lock windows between falling edges |
| agree_excursion, agree_settling: excursion_diff_pct, settling_diff_pct | at most 20 % | 12.55, 2.33 | 0.63, 0.97 | 0.68, 2.38 | settle run and its model, CI run of d4b5217 (24 December 2026), on the repaired blocks, settling to 1 LSB |
| Rms difference of the settle run and its model over 40 cycles from the move, in percent of the move | | 13.56 % | 7.91 % | 3.52 % | settle run and its model, CI run of d4b5217 (24 December 2026), on the repaired blocks |
| Settle run's excursion and settling time to 1 LSB, transistors against the model | | 2.64 and 2.97 LSB, 166.4 and 170.2 ns | 2.52 and 2.54 LSB, 194.2 and 192.3 ns | 3.70 and 3.67 LSB, 141.3 and 137.9 ns | settle run and its model, CI run of d4b5217 (24 December 2026), on the repaired blocks |
| Trim preset in the settle runs | | 116 | 127 | 101 | model trim at the run's lock point, CI run of d4b5217 (24 December 2026), on the repaired blocks |
| Settle-run step against T_VCO/50, 20 cycles | 0.1 LSB aimed at | 0.16 at the fb edges, 0.18 per cycle | | | `benches/standin_check.py` on a deck powered up from initial conditions, before the block repairs (listed) |
| Icp at icp = 16, 31 | 3.125 uA·(1 + icp) | 53.0, 99.7 uA | 42.4, 79.7 uA | 69.5, 130.7 uA | pump bench, legs twelve high (DN) and eight high (UP), `signoff sim` runs of 23 December 2026 |
| Largest step between codes in use, nominal; at 3 sigma over 8 seeds | under 6.5 % | 5.87 %; 6.11 % | 5.87 %; 6.08 % | 5.88 %; 6.13 % | pump and pump_mismatch benches, `signoff sim` runs of 23 December 2026 |
| UP/DN mismatch, worst over the window and codes 16 to 31 | | 0.59 % | 1.22 % | 0.45 % | pump bench, `signoff sim` runs of 23 December 2026 |
| Pump net charge with 45 ps overlaps, icp 24 | | −0.19 LSB | −0.55 LSB | −0.087 LSB | pump bench, `signoff sim` runs of 23 December 2026 |
| Pump charge with the bias off | at most 1 fC a cycle (bench fails beyond) | −0.038 fC | −0.205 fC | −0.020 fC | pump bench, `signoff sim` runs of 23 December 2026 |
| DAC charge per LSB over Icp·T_VCO/128, icp 24, trim 128 | 1.00 | 1.001 | 0.936 (128-fin cell diode) |  | dac bench |
| DAC zero-code charge, icp 16 to 31 | inside the offset leg with a quarter to spare | 1.5 to 2.6 LSB | 1.6 to 2.7 LSB |  | dac bench, leg −75 to +70 LSB at icp 16 (tt) |
| DAC INL, DNL at 3 sigma, 8 seeds, worst code | INL 1.5 LSB | 1.21, 1.93 LSB | 1.03, 1.63 LSB |  | dac bench |
| DAC-to-pump ratio spread at 3 sigma, 8 seeds, DAC and pump seeded together | inside the ±30 % trim | 3.56 % | 3.11 % |  | dac bench |
| Trim range | ±30 % | −36.6 to +35.1 % | −36.1 to +31.1 % |  | dac bench |
| DAC gain at 0.7·vdd, icp 24, pairs read after four periods at their hold, against the pair at vdd/2 | | −4.13 % | −8.38 % |  | dac bench |
| DAC gain at 0.3·vdd, icp 24, read the same way | | +1.25 % | +1.51 % |  | dac bench |
| DAC gain of the lock pair read at vdd/2 against the pair at vdd/2, icp 16, 24, 31 | 0 | +0.0001, +0.002, +0.00002 % | | | dac bench |
| DAC window's edge feedthrough, charge on the held node less the output devices' channel charge, every code read at icp 16, 24, 31 | | 0.063 to 0.102 fC | | | dac bench |
| Detector reset pulse | 30 to 40 ps | 36.4 ps | 37.3 ps | 34.7 ps | pfd bench, `signoff sim` runs of 23 December 2026 |
| Detector gain over ±10 ps; within ±5 ps | 1.00 ± 0.03 | 1.002; 1.005 | 1.015; 1.020 | 0.998; 0.996 | pfd bench, `signoff sim` runs of 23 December 2026 |
| Sampler's slowest decision near its metastable point | | 61 ps | 94 ps | 48 ps | pfd bench |
| Sampler select skew at 3 sigma (4 seeds), 16-fin select | | 0.40 ps | 0.69 ps | 0.36 ps | pfd bench, runs of 23 December 2026 (listed) |
| Sampler at the model's 8 mismatch seeds, drawn as the divider bench draws them: flip point with fb from 1.15 to 1.65 ps (sigma), select skew at 3 sigma | | 0.16 ps, 0.38 ps | | | model bench's block runs, `model-blockparams-tt` |
| Divider counts for p = 16 to 63 | exact | exact | exact | exact | divider bench |
| δ, fb1 against fb plus one VCO period, with the loop's loads, 8 seeds | 0.35 ps at 3 sigma | 0.411 ps | | | divider bench on the merged blocks, `signoff sim` run of 23 December 2026 (listed); 0.324, 0.321 and 0.323 ps at tt, ss and ff with the detector's earlier input |

The block figures come from these runs, each under `build/runs/` with the corner as its last part: ring from `signoff sim` runs of 2026-12-23, pump from `pump-final4-pump-*`, DAC from the `signoff sim` dac runs of 23 December 2026 in `build/signoff/sim_dac_tt2` and, at ss, `sim_dac_ss`, a run before the trim switches and the cell diode were resized (the ff run `sim_dac_ff3` passed the bench's 10 minutes while two seeded decks walked their operating points down from 105 °C, so the DAC rows have no ff figures), detector and sampler from `detector-pfd-*`, divider from `detector-divider-*`. Every block figure in the table is from the schematic; the rows that name the model bench or a run's model are from the model, fed with the block parameters that the same bench measured on the schematic at that corner.

Each row names its run. The loop runs' figures come from the CI run of d4b5217 (24 December 2026) on the repaired blocks, except the lock_check, ring offset and power rows, which name the CI run of 60b1591 and whose figures the CI run of d4b5217 repeated. Every loop run starts from the operating point of its deck at the preset (see "Loop runs"), and a whole-deck run fails when its first two DAC windows are over 0.5 LSB from the later ones; they were within 0.42 LSB. The settle runs, whose stand-in carries the ring's 600 to 651 fF on vctrl beside the 285 fF ripple capacitor, lock in 53 to 62 reference cycles from a start 19.2 to 21.5 LSB off, with a spread of 0.18 to 0.43 LSB over the ten cycles before the move and a wander of at most 0.038 LSB over the run's last ten cycles, 100 cycles after the move. With the trim that the model finds at their lock point (116, 127 and 101) they are 1.04 to 2.55 LSB from the law thirty cycles after the 16-LSB move starts, and their final phase is 14.97 to 16.57 LSB against the law's 16. In the closed loop the ring runs 1666 ppm slower at ff and 299 ppm slower at tt than the warm-up's line through the preset, and 332 ppm faster at ss, and the preset moves by that offset. The check runs then count exactly 28 output cycles in every reference cycle at every corner and move the phase 34.4 to 44.7 LSB toward lock from a start 40 LSB off it. On the whole transistor deck with trim 117 the 16-LSB move is 0.30 LSB from the law 30 cycles after it starts, with no backward step over 0.15 LSB, and the loop draws 3.08 mW at 7.75 GHz. The move's twin shows fb's lead falling from 128.0 to 114.3 LSB over 20 cycles: 128 LSB is an ideal loop's lock lead, and the deck's pump and DAC offsets hold it about 14 LSB lower (`doc/design_notes.rst`, Loop model).

On the repaired blocks the model meets the bandwidth, phase margin and settling rows at every corner (5.93 to 8.06 MHz, at least 54.86°, at most 653.1 ns), with the ring's, pump's and DAC's 620.6 to 630.4 fF on vctrl beside the filter's 285 fF and the pump's charge as the detector drives it (model bench, `signoff sim` runs of 23 December 2026, with the same figures in the CI run of d4b5217). Its closed-loop −3 dB bandwidth is 9.11 to 13.02 MHz. Its code error, trimmed at one end of 0 to 105 °C and checked at the other with the supply held at its value during the trim, is 1.88, 1.79 and 2.16 LSB at tt, ss and ff over nominal devices and 8 mismatch seeds, each with its own sampler flip points; trimmed and checked at the corner's temperature it is 0.73 to 1.01 LSB. Every trim case ends within 0.74 codes of its null, but for the DAC 25 % weak at ss, which lies beyond the trim's reach there (listed). On the settle runs' move (CI run of d4b5217, 24 December 2026) it is within 0.6 to 12.5 % of the transistors on excursion and 1.0 to 2.4 % on settling to 1 LSB, and the rms difference of the two records over 40 cycles is 3.5 to 13.6 % of the move. On the whole deck's move in the same run (trim 117) it overshoots the law's target by 5.12 LSB against the transistors' 1.23 LSB, 317.3 % apart (listed), with an rms difference of 19.6 % of the move over 30 cycles, and it ends 2.05 LSB from the target, where the transistors settle to 1 LSB of it in 90.8 ns. The closure at every ratio and corner is in `doc/closure.rst`, and `doc/lock_transient.png` shows the tt settle run of the CI run of 572eb37, before the block repairs, with the model on the same move.

The model runs about 2.5 million edges a second on one core (the quadrature of the ring's phase and the second current per segment made it about three times slower than the first model), so a microsecond of loop time costs about 10 ms, against about 26 minutes of CPU for the settle run's 0.64 µs on transistors. The model bench spends 24 to 26 minutes of CPU at a corner, two or three of them in the model and the rest in its block runs.

The first closed loop ran on behavioural stand-ins of all nine blocks (an earlier version of the loop bench, tt): start error 46 LSB, wander 0.28 LSB over the ten cycles before the move, move16 error 2.26 LSB, settling to 2 LSB in 106 ns, largest backward step 0.13 LSB. Those figures are from behavioural models, not transistors.

### Cost of a time step

| Deck | Tolerances | Steps | CPU | ms a step | Run |
|---|---|---|---|---|---|
| whole transistor deck, 20 ns at tt, ideal decoupling and kit cells with capacitance only, second detector on fb1 | default | 7476 | 332.1 and 361.0 s | 44.4, 48.3 | `make slice`, two runs each beside the one below |
| the same with the replica of the detector's fb input on fb1 | default | 7469 | 309.1 and 336.1 s | 41.4, 45.0 | `make slice` |
| the same, powered up from initial conditions as every slice | default | 7477 | 382 s | 51.1 | `make slice` on the final tree, beside seven loop runs |
| settle run at tt, 163 cycles, with the ring's load in the stand-in | chgtol=1e-15 | 89838 | 1575 s | 17.5 | settle run, CI run of 572eb37 |
| settle run at ss, 156 cycles | chgtol=1e-15 | 82200 | 1431 s | 17.4 | settle run, CI run of 572eb37 |
| settle run at ff, 156 cycles | chgtol=1e-15 | 88850 | 1601 s | 18.0 | settle run, CI run of 572eb37 |
| check run at tt, 10 cycles from the snapshot | default | 16607 | 384 s | 23.1 | check run, CI run of 572eb37 |
| check run at ss | default | 15601 | 354 s | 22.7 | check run, CI run of 572eb37 |
| check run at ff | default | 18916 | 675 s | 35.7 | check run, CI run of 572eb37 |
| power run at tt, 11 cycles at 7.75 GHz | default | 18267 | 434 s | 23.7 | power run, CI run of 572eb37 |
| move run and its twin at tt, 69 cycles each | default | 106602, 106481 | 2927, 2865 s | 27.5, 26.9 | move run, CI run of 572eb37 |
| preset run in the closed loop, 4.5 cycles from the snapshot, at tt, ss and ff (check bench) | default | | 165, 149 and 177 s | | check run, `signoff sim` runs of 22 December 2026 |

The settle run takes 529 to 570 steps a reference cycle at chgtol=1e-15, against about 750 at 1e-16 when it powered up from initial conditions. The whole deck from its snapshot runs at ngspice's default charge tolerance at every corner, 20 to 26 s of CPU a simulated nanosecond. These figures come from runs with eight or more simulations side by side on this machine, so a step costs more than it would alone.

CI on this machine (8 cores, a clean clone of commit 572eb37 with an empty HOME, 2026-12-22) took 3719 s, 62 minutes, and 19030 s of user CPU (317 CPU-minutes); `signoff run` took 3688 s. Its verdict was SIGNOFF OPEN, with every failing row in `signoff/pending`. Each bench printed its own CPU: the loop bench 29.6, 25.9 and 32.0 minutes at tt, ss and ff (24 to 27 of them in the settle run), the check bench 12.4, 10.7 and 15.4, the power bench 13.1, the move bench 96.0 minutes for the move and its twin side by side on two cores, and the model bench 24.1, 24.0 and 26.2; the ring bench swept its bands in 167, 105 and 123 s.

A CI run on a clean clone of commit 60b1591, the repaired blocks (ring bias, DAC on the pump's nbias, detector, pump legs and divider), with an empty HOME, started at 03:38 on 23 December 2026 and had not finished at 04:20, when the settle, move and model benches were still running. By then the ring bench had met its five rows at every corner, the check runs had counted 28 in every cycle at tt, ss and ff, and the power run had drawn 3.082 mW at 223 ppm. Its verdict, time and CPU are not recorded here. Two earlier CI runs of this change were stopped: on 9e94e06 the settle run's model could not sweep the pump at ff and 0 °C, and on b380cbb it could not read the DAC's load on vctrl there (design notes, Charge pump and bias, and Detector, residue DAC and sampler). On the repaired blocks with the logic merged, a CI run on a clean clone of 1bc53c4 (23 December 2026, from 11:11) was stopped after 62 minutes, because its move run could not finish inside its time-out: with every other bench beside it the move and its twin advanced 2.2 ns of loop time a minute, against about 4 alone. By then the logic bench had printed 0 failures and 3 cal_fail cases flagged in 892 s of CPU, the reset test 0 unknown outputs, the check runs at tt and ss a count error of 0 and corrections of 44.72 and 41.57 LSB, and the ring bench drift margins of 5.77, 4.91 and 6.95 % at tt, ss and ff. Every bench that a row reads but the move bench now runs at nice 10, so that the move keeps its cores, and the time-outs allow for that. CI on a clean clone of that configuration (b02ff3b) with an empty HOME, from 12:13, exited 0 after 6200 s (103 minutes, over the 90 aimed at), and `signoff run` took 5937 s with 38065 s of user CPU. Its verdict was SIGNOFF OPEN with every failing row in `signoff/pending`. The move bench took 162.8 minutes of CPU, with move16 0.30 LSB and the excursion 1.23 LSB on transistors against 5.12 LSB in its model, and the model bench 44.9, 40.7 and 46.9 minutes at tt, ss and ff. CI on a clean clone of d4b5217 with an empty HOME (24 December 2026, from 03:10) exited 0 after 6798 s (113 minutes, over the 90 aimed at), and `signoff run` took 6512 s with 42427 s of user CPU. Its verdict was SIGNOFF OPEN, with 25 of 34 spec items passed and every failing row in `signoff/pending`. The move bench ran 101 of its 110 minutes and took 183.7 minutes of CPU, with the same move figures as the run of b02ff3b; the settle runs took 61.4, 56.1 and 65.2 minutes of CPU at tt, ss and ff, the check runs 39.0, 30.2 and 45.7, the power run 37.8 and the model bench 50.9, 47.4 and 55.0. Every other bench had finished 79 minutes into the move bench's run, 22 minutes before it ended, so the move run sets CI's time.

CI on a clean clone of commit 01cc4ea with an empty HOME (8 cores, 2026-12-22) took 53 minutes from 20:22 to 21:15, and `signoff run` 3168 s with 16416 s of user CPU (274 CPU-minutes). Its verdict was SIGNOFF OPEN with 22 of 34 spec items passed and every failing row in `signoff/pending`, and it printed the check, power, move and model figures of the `signoff sim` runs named above to the last digit. Each bench printed its own CPU: the loop bench 23.3, 20.8 and 24.4 minutes at tt, ss and ff, the check bench 13.2, 11.8 and 16.3, the power bench 14.2, the move bench 81.4 and the model bench 20.2, 20.1 and 21.9.

## Using it

You need the tools of this machine's image: ngspice 45 with its XSPICE and Icarus co-simulation libraries, xschem, Icarus Verilog, Verilator, Yosys, the ASAP7 kit under `$PDK_ROOT`, Python 3.11, and `signoff`, the project's sign-off command. `signoff` judges every row of the specification from the benches that this repository holds. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Install the Python packages and run the main job, the typical settle run with its figures and the lock-transient plot:

```
python3 -m pip install -r requirements.txt
make loop
```

The ring bench (`signoff sim signoff/garvane.toml ring --corner tt`) sweeps every band at the corner and at 0 and 105 °C, and prints beside the band rows the ring's gain on its footer gate at the lock point of N = 28, the bias noise's jitter through the nominal loop and the supply pushing at 7.0 GHz. Its sweeps took 139 to 219 s a corner on 2026-12-23. Its cell list does not name the bias block, so it takes the bias block from `build/xschem/bias.spice` and says so in its log. The power-up bench (`ring_powerup`) prints powerup_settle_ns, the time from bias enable until the ring stays within 0.1 % of its settled frequency, in 26 to 32 s of CPU a corner; no row reads it, and the logic's start-up wait takes its default from it. You can run the ring bench at a crossing with `--at` once for each setting, for example `--corner ss --at vdd=0.735 --at rscale=0.8`.

`make loop` runs the settle bench at tt outside `signoff`, in `build/loop/`, in about an hour of CPU, and writes `doc/lock_transient.png`; `signoff sim signoff/garvane.toml loop --corner tt` runs the same bench under `signoff` and holds its figures to the rows. `make loop-check`, `make power` and `make loop-move` run the whole-deck benches under `signoff sim`, and `make model` runs the model bench at every corner. After a `signoff run`, `make closure-table RUN="..."` writes `doc/closure.rst` from the model bench's folders, naming the run you give it.

`make crossings` runs the shortest bench of every block (ring, power-up, pump, detector, DAC, divider) through `signoff sim` at each corner crossing listed in `benches/crossings.toml`, such as ss at 0 °C or ff at 105 °C and 0.665 V, with `JOBS` ngspice runs at once (8 by default) and each run in `build/crossings/CASE/BENCH/`. It prints each run's CPU time and the total, writes `doc/crossings.rst` with every judged figure marked met or missed, and fails when a run fails or a figure is missing. `CASES=` and `BENCHES=` take comma lists to run fewer, and the page names what was left out.

Build everything, run the tests and sign off every configuration:

```
make check
```

`make check` lints and synthesises the logic (`make lint`), netlists the schematics into `build/xschem/`, converts the kit cells that the loop uses, compiles the logic for d_cosim, runs the unit tests, runs `signoff run` on each configuration in `signoff/` with its CPU time, prints the CPU time of every simulation run and then the pending list. `.ci/run` installs the packages and calls `make check`.

## Loop model

`garvane/model.py` runs the loop one event at a time in Python, compiled with numba. Between two events the current into the filter is held constant, so the filter's state advances in closed form: the total charge on C1 and C2 ramps, and the voltage across the zero resistor settles with τ = R·C1·C2/(C1 + C2). The pump's and DAC's currents are read at the segment's middle vctrl, so that their output resistance acts to second order. The ring's phase is the integral of its band's cubic tuning curve along the closed-form vctrl(t), by eight-point Gauss-Legendre quadrature, and the instants at which it reaches the divider's count (fb, after the divider's delay) and one VCO cycle more (the end of the DAC window, and fb1 at the sampler δ later) are found by Newton's method on that integral. Splitting every segment in two moves the phase record by under 0.01 LSB (0.0093 LSB over start-up, trim and a 128-LSB move at N = 20 with the tt block parameters, 0.006 LSB in the unit test). The events are the reference's rising and falling edges, fb, the window's end and the ends of the detector's pulses, and the record keeps vctrl's highest and lowest value between them in every reference cycle.

| Block | In the model | Measured by |
|---|---|---|
| Detector | a tri-state detector: the first edge turns its output on, and the pair's UP and DN widths come from the width table against phase (−150 to +150 ps), straight beyond it | detector deck at the corner |
| Pump | UP and DN current against vctrl at the code in use, between the codes measured (16, 20, 24, 28, 31), each scaled by the charge per second of phase that the detector's pulses draw from it over what the DC current and the detector's widths give | DC sweeps of the pump into a held output; the detector driving the pump into a held output at fb leads of 140, 20, −20 and −140 ps, code 24 at vdd/2 |
| Residue DAC | for one VCO cycle from each fb edge: the seven bit weights (static cells over the pump's LSB, scaled to the window's charge per LSB), r0 and offset legs, zero-code charge, trim range, gain against vctrl, and its full scale against the pump at 0 and 105 °C | DAC window transients at codes 16, 24 and 31, static cells at nominal, over 8 seeds and at 0 and 105 °C |
| Filter | R, C1 and C2 of the schematic with rscale, cscale and the wire loads, and beside C2 the capacitance of the ring, pump and DAC on vctrl | the corner's netlist; an AC run of each block on vctrl at 10 MHz, the ring at band 8 and its mid-rail operating point |
| Ring | each band's clk frequency over 0.25·vdd to 0.75·vdd, fitted by a cubic over the control window | ring, buffer and divider decks, 16 bands |
| Divider and sampler | clk-to-fb delay, δ nominal and over 8 seeds, the sampler's flip point for fb and fb1 | divider and sampler decks |

The logic's part runs as the architecture states it. At fb edge k the accumulator takes W and gives c[k] and r[k]; the divider's next period is N + c[k]; the code register takes the residue on ref's falling edge, so the window at edge k + 1 carries r[k] + r0. Start-up searches the bands from the top down, with vctrl held at vlow, for the first whose fb count over 256 cycles is at most the threshold (240), counts fb at vlow and vmid over 2048 cycles each, sets the pump code from that gain, releases vctrl, and waits for lock and then trims. The lock rule and the trim below are what the logic must implement, bit for bit.

### Lock and loss of lock

The lock detector counts fb edges over windows of 256 reference cycles, each opened and closed on ref's falling edge, half a reference cycle from fb in lock. Lock is declared at the end of the fourth window in a row that counts exactly 256, and it is lost at the end of the first window that counts anything else.

A carry delays one fb edge by a VCO period, at most 200 ps against the 2 ns from fb to the falling edge, so it never moves an edge into the next window. Between rising edges, where fb sits in lock, a carry would move an edge across a boundary, two windows would read 255 and 257, and a detector on those windows would have to let a pair of misses pass. Over every W·K = 128 move at every ratio and the full-scale move at N = 20, lock holds at all 21760 window alignments. A loop 0.3 % slow misses 0.77 edges a window, and its first missing edge comes once fb has drifted half a reference cycle late, 167 cycles after the slip starts. It loses lock in the first window at 89 and in the second at 167 of the 256 alignments of the windows on the slip's start. Both figures come from the model bench on the logic bench's tt block parameters (23 December 2026).

### Trim

The trim runs after lock, for 128 pairs of states of 320 reference cycles each:

| State | Residue code | r0 | Offset leg | Sampler reads | Leg stepped |
|---|---|---|---|---|---|
| A | 0 | off | on | fb | offset (half-LSB codes, −128 to 127) |
| B | 120 | on | on | fb1 | trim (0 to 255) |

1. Each leg is an accumulator with four fraction bits. The offset accumulator starts at 0 and the trim accumulator at the TRIM register's value.
2. In both states each leg drives the DAC with its whole part plus one code on the cycles on which a 4-bit phase accumulator, cleared at the state's start and adding the leg's fraction (in sixteenths) every cycle, carries. The codes change with the code register on ref's falling edge, never inside a window.
3. A state's sign is +1 when at least 64 of its last 128 samples found the edge leading ref, and −1 otherwise.
4. After each pair the offset accumulator steps against state A's sign. The trim accumulator steps against state B's sign from the first pair at which the offset leg's step is 1/16 on, because state B reads the offset leg's error as well. Both are clamped to their range.
5. A leg's step starts at 16 codes. At every reversal of its sign (a sign opposite to the one that leg last used) the step is halved before the pair's update, down to 1 code, and the reversal after that drops it to 1/16 of a code. Updates made with 1/16 are fine pairs.
6. A leg at 1/16 whose sign has been the same for more than 32 updates in a row returns to a step of 1 code and drops its fine pairs, because its null has moved (the offset leg's null moves with the trim, since the trim scales the leg and the zero-code charge).
7. After the last pair the trim is the mean of the trim accumulator after each of its remaining fine pairs, plus a half, truncated. OFFSET takes the offset accumulator plus a half, truncated, and the leg is switched off.
8. cal_fail is raised when, after the last pair, either accumulator sits at an end of its range (the trim is then that end), when the trim has fewer than 32 fine pairs, or when state A's signs over the last 32 pairs are not both +1 and −1.

A null anywhere in the trim's range is reached in about 20 to 30 pairs, and the fine pairs then hold no ramp. The dither of step 2 lets a noiseless loop read the fine steps. Without it the offset leg's half-LSB steps leave state B a band of about 1.7 trim codes in which its sign follows the offset leg's dither, and the trim ended up to 1.53 codes from its null at tt. The DAC's trim reaches −34 to +37 % at tt, so a DAC 30 % weak (which needs +43 %) and one 60 % strong (which needs −37.5 %) end at a rail with cal_fail.

The `model` bench (`benches/model.py`, `make model`) measures every block at its corner (`garvane/blocks.py`, 27 to 31 minutes of CPU on two cores) and prints each parameter with its unit, then runs the model:

| Case | What it runs | Figures |
|---|---|---|
| closure | start-up and trim at every ratio from 20 to 31; the open loop Icp·Kvco·Z(s)/(N·s) with the detector's half-period delay at residue 0 and 64, at the lock point and at the lock frequency ± FREF·127/128, where Icp is the slope of the detector's and pump's net charge against phase at the lead of that residue and Kvco the slope of the band's curve | bandwidth_min_mhz, bandwidth_max_mhz (unity gain), phase_margin_min_deg; bandwidth_3db_min_mhz and bandwidth_3db_max_mhz (closed loop, printed beside them); `closure.csv` |
| settle128 | every W·K = 128 (W = 1, 2, 4, 8, 16, 32, 64) at every ratio, each settled to 2 LSB of the law's target; each W's worst is printed | settle128_ns |
| lock windows | the fb counts between ref's falling edges of every settle128 move and of W = 127 held 255 cycles at N = 20, windowed at each of the 256 alignments | carry_alignments_lost (the bench fails unless it is 0) |
| full-scale move | W = 127 held 255 cycles at N = 20, vctrl's extremes at every event against the window | wide_move_vctrl_peak_vdd (the bench fails above 0.7) |
| slip | the loop held 0.3 % slow, windows from the slip's start and at every alignment | slip_lock_lost_window, slip_lock_lost_window_worst (the bench fails above 2) |
| trim | at N = 28 from DAC gains 0.75, 0.8, 1.0, 1.2, 1.25 and 1.45 and from stale trims 0 and 255, each against its null (the trim and offset at which fb and fb1 meet ref, by bisection on a continuous trim); gains 0.70 and 1.60, each moved out to 5 % beyond the trim's reach at the corner where that reach comes within 5 % of it, which must raise cal_fail; detector offsets of ±4 ps with and without 1 ps of reference jitter at gains 0.85 to 1.15 | trim_miss_codes (inf when a case raises cal_fail), trim_flagged_of_2, trim_offset_miss_codes; the bench fails when a miss is over one code or a case beyond the reach raises no cal_fail |
| code error | a whole accumulator cycle (W = 1 at a time, 64 cycles a code) at N = 20, 28 and 31 for nominal devices and each mismatch seed, trimmed at one end of 0 to 105 °C and checked at the other, both at the corner's supply; a seed sets the DAC's bits, the divider's δ and the sampler's flip points for fb and fb1 together | code_error_lsb, code_error_one_temperature_lsb, code_error_delta_3sigma_lsb |

The bench fails when a nominal ratio raises cal_fail, and it prints every figure before it fails. `benches/closure_table.py` writes the datasheet's closure table (`doc/closure.rst`) from the bench's `closure.csv` at each corner, with the residue and the −3 dB bandwidth.

The settle run and the move run use the same model on their own move. Each measures what the move needs at its lock point (the pump at its code, the detector's widths, the detector driving the pump, the DAC's window at its code with its gain at the lock point, and the capacitance on vctrl, about six minutes of CPU), runs the model's two-state trim there and presets that trim, and after the run builds the model from its tuning fit, those currents and widths, and the DAC's charge per LSB and zero-code charge read from the run's own windows. The settle run's stand-in puts the ring's capacitance on vctrl, so its model keeps the ring's load as well. The model then makes the same move from the same start. The settle bench prints the excursion beyond the final phase and the settling time to 1 LSB of it from both, their difference in percent of the transistor figure, and the rms difference of the two phase records over the 40 cycles from the move, each taken from its phase before the move, in percent of the move. The move bench reads its excursion, settling and rms difference the same way, against the law's target, with the rms difference over the 30 cycles from the move, where its run ends, and prints no settling time when a record never settles to 1 LSB of it.

## Control logic

The logic is synthesisable SystemVerilog in `rtl/`, one module a file, with `garvane_ctrl` as its top, whose ports are those that the Garvane architecture lists under Logic.

| Module | Content |
|---|---|
| garvane_ctrl | top: reset synchronizers, ratio clamp, start and restart, the DAC, trim and sampler settings |
| garvane_sync | two-flop synchronizer |
| garvane_regs | register file |
| garvane_startup | start-up sequencer: bias wait, band search, gain count, release, lock and trim |
| garvane_pump_code | pump code from the gain count |
| garvane_count | fb counter in Gray code and the count windows |
| garvane_lock | lock detector |
| garvane_move | accumulator and move sequencer |
| garvane_trim | two-state trim |

The accumulator and the move sequencer run on fb, and everything else on ref. The code register, r0en, offset, trim and bb_sel change on ref's falling edge, and bb is sampled there too, so the trim reads each edge's sampler decision at the next rising edge. fb is counted on fb, passed to ref in Gray code and captured on ref's falling edge.

### Start-up

A rising edge on start, or a 1 written to CONTROL's restart bit, starts the sequence from whatever state the logic is in:

1. The bias is enabled and vctrl is held at vlow. The sequencer waits WAIT × 256 reference cycles, and until any move still running has ended, and then clears the residue.
2. The bands are searched from 15 down, with fb counted over 256 cycles in each, and the first band whose count is at most THRESHOLD is kept. When none is, band_fail and cal_fail are raised and vctrl stays at vlow.
3. fb is counted over 2048 cycles at vlow and then at vmid (hold_mid), and the difference is stored in GAIN.
4. ICP takes the pump code that the gain gives, and vctrl is released.
5. Once four windows of 256 cycles in a row count exactly 256, the trim runs for CONTROL's trim length. When no lock comes within 64 windows, cal_fail is raised and the sequence stops.
6. After the trim, TRIM and OFFSET hold its results, the offset leg is off, r0 is on and lock is asserted. Moves are accepted from then on.

Each count window opens two reference edges after the change of band or hold that it measures, at the capture half a cycle after the change. The default WAIT of 64 (65.5 µs) covers the ring's settling after bias enable of 31.9, 45.8 and 20.2 µs at tt, ss and ff (power-up bench, schematic, 2026-12-23) and of 47.9 µs at ss and 0 °C (Corner crossings, schematic, 2026-12-23). Lock is lost by the rule under "Lock and loss of lock" and declared again after four windows of 256, and the trim does not run again until the next start. The code error holds with the supply at its value during the trim. With the trim held while the supply moves across its ±5 % range, the code error fails the 3 LSB limit, so restart to trim again after the supply moves.

CONTROL's override bits keep the sequencer from writing BAND, TRIM or ICP, which then drive the analog settings. With BAND's the search is skipped and the gain is counted in the band that BAND holds, with TRIM's the trim is skipped and lock is asserted at the fourth agreeing window, and with ICP's the gain is still counted and stored but ICP keeps the value you wrote.

Test mode (TEST bit 0) presets the band, trim, pump code and residue from BAND, TRIM, ICP and RESIDUE and holds the sequencer idle with vctrl free. It turns the bias on and marks lock once the residue preset has reached the fb domain, and moves are then accepted at once. The loop runs use it, and start and restart are ignored while it is on.

The pump current is scaled in its own units (code + 1): the code is (ICPn + 1)·NOMINAL/GAIN − 1, rounded half up and held to 16 to 31, where ICPn is the register of the ratio in use and NOMINAL the gain count of the design point in 1/64 of a count. The default NOMINAL of 11401 (178.14 counts) is the count of 4.349 GHz/V at N = 28 over 0.2·vdd at 0.7 V in 2048 cycles, so with ICPn at 24 the logic gives the model's pump code at every ratio from 20 to 31 for every count from 1 to 4095 (`tests/test_ctrl.py`, RTL against the model, 2026-12-23). The model converts the count with the corner's supply, which the logic cannot see, so to give its code at ss (0.665 V) and ff (0.735 V) you write NOMINAL with 10831 and 11971. The same test checks both. A count at or below zero stores GAIN 0 and gives code 16, as the model's rule gives for a negative count.

| Bad input | Action |
|---|---|
| ratio below 20 (5 bits reach no higher than 31) | p and the ICPn register use 20, and STATUS flags ratio_clamped |
| W = 0 or K = 0 | no move, and move_busy stays low |
| move_go during a move or out of lock | ignored |
| a write to STATUS, GAIN, OFFSET, GAIN_HIGH or STATE | ignored |
| start or restart in any state | the sequence starts again from the bias wait, lock drops and the trim is cleared |

### Registers

The register file holds thirty-two 8-bit registers on ref. A write takes effect at the next rising edge of ref, and the analog settings that it drives change at the falling edge after it.

| Address | Register | Fields | Reset | Access |
|---|---|---|---|---|
| 0x00 | STATUS | 0 lock, 1 cal_fail, 2 band_fail, 3 ratio_clamped, 4 move_busy | 0x00 | read only |
| 0x01 | BAND | 3:0 band in use: the band found, or an override | 0x08 | read/write |
| 0x02 | TRIM | 7:0 DAC gain trim in use: the trim found, or an override; the trim starts from it | 0x80 | read/write |
| 0x03 | ICP | 4:0 pump code in use: the code found, or an override | 0x18 | read/write |
| 0x04 | CONTROL | 0 BAND override, 1 TRIM override, 2 ICP override, 3 restart (write 1; reads 0), 7:4 trim length in 16 pairs | 0x80 | read/write |
| 0x05 | RESIDUE | 6:0 read: the DAC code in use; write: the residue preset of test mode | 0x00 | read/write |
| 0x06 | TEST | 0 test mode | 0x00 | read/write |
| 0x07 | GAIN | 7:0 gain count (vmid less vlow over 2048 cycles), bits 7:0 | 0x00 | read only |
| 0x08 | OFFSET | 7:0 offset leg found, in two's complement half-LSB steps | 0x00 | read only |
| 0x09 | THRESHOLD | 7:0 band search threshold, fb edges over 256 cycles | 0xF0 (240) | read/write |
| 0x0A | WAIT | 7:0 bias wait, in 256 reference cycles (1.024 µs) | 0x40 (64) | read/write |
| 0x0B | GAIN_HIGH | 3:0 gain count, bits 11:8 | 0x00 | read only |
| 0x0C | NOMINAL | 7:0 nominal gain count in 1/64 of a count, bits 7:0 | 0x89 | read/write |
| 0x0D | NOMINAL_HIGH | 7:0 nominal gain count, bits 15:8 | 0x2C | read/write |
| 0x0E | STATE | 3:0 sequencer state (below) | 0x00 | read only |
| 0x0F, 0x1C to 0x1F | spare | 7:0 | 0x00 | read/write |
| 0x10 to 0x1B | ICP20 to ICP31 | 4:0 nominal pump code for N = 20 to 31 | 0x18 | read/write |

| STATE | Sequencer |
|---|---|
| 0 | idle (after reset, and in test mode) |
| 1 | bias wait |
| 2 | band search |
| 3 | gain count at vlow |
| 4 | gain count at vmid |
| 5 | pump code |
| 6 | waiting for lock |
| 7 | trim |
| 8 | locked (lock follows the detector) |
| 9 | failed (band_fail, or no lock in 64 windows) |

### Checks

`make lint` lints the logic with Verilator (`--lint-only -Wall`) and synthesises it with Yosys (`read_slang`, then `synth`), and fails on a warning from either. It takes a few seconds, and `make check` runs it first. `make test-ctrl` runs the logic's testbenches on Icarus:

| Testbench | What it checks |
|---|---|
| tests/cases/ctrl_tb.sv | register file, test mode, moves against the phase law at fb leads of 150 and 1500 ps, the bad inputs, the loop bench script |
| tests/cases/startup_tb.sv | the whole start-up on a behavioural ring and sampler: the wait, the band order, every window's count against fb's own edges, gain, pump code, the trim's states, the loss cases, restart from every state and during a move, the overrides, band_fail and a lock that never comes |
| tests/cases/pump_code_tb.sv | every gain count from 0 to 4095 at five ICPn codes, against the model's pump rule and the exact rule |
| tests/cases/lock_tb.sv | 602 sequences of windows against the model's wait_for_lock and lock_lost |
| tests/cases/lock_residue_tb.sv | the count and lock detector with fb leading ref by every residue plus r0 at N = 20, 28 and 31, nine windows at each, reaching the logic 100 ps late with 1 LSB of wander: every window must count 256 and lock must hold, and a rising-edge capture planted in a copy of the counter must fail it |
| tests/cases/loop_trace_tb.sv | every output edge of the loop bench script in test mode, in four runs, against the trace of the logic that the loop runs of 22 and 23 December 2026 used (commit 83e67c8) |
| benches/reset/reset_tb.sv | the reset test (`make reset`) |

The reset test (`benches/reset.py`) resets the logic from nine input states: every input 0 and every input 1 from power-up with the clocks stopped, random inputs with three seeds, and two seeds each in the middle of a move and of the trim. It counts the output bits that are unknown at any edge from reset's assertion to 600 cycles after its release, prints unknown_outputs and fails when a simulation does not run.

The logic bench (`benches/logic.py`, `signoff sim signoff/garvane.toml logic`) runs `garvane_ctrl` on Icarus under cocotb against the loop model, one reference cycle at a time, with the block parameters that the model bench measured at tt (`tests/cases/logic_blocks_tt.json`). Every case starts from reset, and two simulations share the cases:

| Case | What it checks |
|---|---|
| start_20, start_28, start_31 | the whole start-up at N = 20, 28 and 31 against the model's own start-up: band, gain count within 2, the pump code that the model's rule gives for the logic's count, and the trim within one code of its null |
| gain_0.75, gain_1.45, stale_0, stale_255 | the trim from a DAC 25 % weak and 45 % strong, and from stale trims of 0 and 255 |
| skew_30ps, skew_50ps | the trim with fb reaching the logic 30 and 50 ps late |
| fail_gain_0.70, fail_gain_1.60, fail_zero_code | start-ups that cannot calibrate (DAC gains beyond the trim's reach, and a zero-code charge that puts the offset leg's null a quarter of its range beyond its end), which must raise cal_fail |
| move_16, move_128, carry_alignments, slow_slip, after start_28 | the 16-LSB and 128-LSB moves against the law, a carry at every alignment against the lock windows, and a loop held 0.3 % slow from every 16th cycle of a window, which must lose lock within two windows |

Every start-up case also issues move_go as the trim starts and fails when a move runs or lock rises before the sequence ends. The bench prints failures, the failed checks and cases that did not run to their end, cal_fail_flagged, the flagged cases, and the CPU time of each simulation. In the `signoff sim` run of 23 December 2026 (RTL against the model, tt) it printed failures = 0 and cal_fail_flagged = 3 in 8.9 minutes and 16.4 minutes of CPU, and the reset test printed unknown_outputs = 0. The start-up took these times, in microseconds:

| N | Bias wait | Band search | Gain count and pump code | Lock | Trim | Total |
|---|---|---|---|---|---|---|
| 20 | 65.5 | 13.4 | 16.5 | 4.1 | 327.7 | 427.2 |
| 28 | 65.5 | 7.2 | 16.5 | 4.1 | 327.7 | 421.1 |
| 31 | 65.5 | 6.2 | 16.5 | 4.1 | 327.7 | 420.0 |

The bias wait is the default WAIT of 64, the band search counts 256 cycles in each band from 15 down to the one kept (bands 3, 9 and 10), and the trim runs its default 128 pairs of two 320-cycle states.

## Device geometry

The kit's FinFET cards carry no junction geometry, and BSIM-CMG then models no source or drain junction capacitance. Every device therefore gets its junctions from its fin count by one rule, set in the FinFET symbols (`design/symbols/`) and applied in the same way to the kit cells that the loop top uses. Each fin contributes a junction one fin pitch (27 nm) wide and half a gate pitch (27 nm) long on each side:

| Instance parameter | Value |
|---|---|
| asej, adej | nfin · 729e-18 m² |
| psej, pdej | (nfin + 1) · 54e-9 m |

## Loop runs

Every loop run starts from the deck's operating point at its preset, with the loop closed from the first reference edge. While ngspice finds the operating point it holds vctrl and the filter at the preset, every output of the logic at its preset level (test mode, band, pump code, trim 128, residue 120, bias on) and the detector's and sampler's latches at rest, and it releases them when the transient starts. The logic's outputs read zero during the operating point, so the bench's logic wrapper (`benches/loop_ctrl.sv`) resets the controller and writes its registers on a clock of its own in the first 34 ps, while its outputs hold the presets. Nodes that only leakage holds leave the matrix near singular at tt and ff, so each run first finds the operating point of its own deck at 105 °C, then at 50 and 25 °C on the way to a colder corner and last at the corner's temperature, and takes each as the guess for the next. Each step reads every transistor's and resistor's current as well as the node voltages. A node whose devices carry under 100 nA (10 nA at the corner's own temperature) is held, at a rail when it lies within 5 % of vdd of it and at its voltage otherwise, and every node that carries current is a nodeset. The run itself sets the DAC's leakage nodes between the rails as nodesets as well. The logic's outputs reach their kit inverters through an RC that the deck also holds at the presets, because the co-simulation's bridges drive 0 V until the transient starts. Each run prints how many nodes it holds at each rail and between, and how many are nodesets.

Each run prints its start and fails on it: vctrl's largest move from its preset before the loop's first detector pulse, averaged over whole VCO cycles from the end of the first (at most 4 mV), the closing edge (the first reference edge), fb's lead there (within 2 LSB of its target), and vbn's largest move over the first 10 ns (at most 1 mV). Every whole-deck run also prints the charge of its first two DAC windows against the mean of its later windows of the same code, and fails when either is more than 0.5 LSB from it, the LSB being that mean over the code plus r0. The pump code comes from the ring gain of the run's own tuning fit at the lock point, so that Icp·Kvco/N stays at the filter's design point (78.1 uA at code 24 against 4.35 GHz/V at N = 28). The output phase is read against the ideal N·FREF grid by `garvane/phase.py`.

A time step of the whole transistor deck costs 40 to 55 ms on this machine, and a lock run of 150 reference cycles on it would take more than three hours, so the specification's split applies and each figure names its run:

| Run | Bench | Stands in | Corners | In CI | Figures |
|---|---|---|---|---|---|
| settle | `loop` | ring and divider, as one phase-domain model fitted at the corner | tt, ss, ff | yes | start_error_lsb, lock_wander_lsb, move16_error_lsb, excursion and settling against the model's |
| check | `loop_check` (`make loop-check`) | nothing | tt, ss, ff | yes | count_error, correction_lsb |
| power | `power` (`make power`) | nothing | tt | yes | total_mw, frequency_error_ppm |
| move | `loop_move` (`make loop-move`) | nothing | tt | yes, the pair side by side | move16_error_lsb, backward_step_lsb, excursion, settling to 1 LSB and rms difference, from the move less its twin, against the model's |

The settle run keeps bias, detector, pump, DAC, filter, sampler and logic on transistors and stands in for the ring and divider with `benches/behavioural/phase_domain.spice`. The ring integrates its tuning curve, measured with its buffer and the transistor divider at that corner and band, less N·FREF into a capacitor, so its node carries the excess phase in cycles. It loads vctrl with the transistor ring's capacitance, which the bench reads at the run's band, pump code and lock point before the run (610 fF at tt), because the filter's ripple capacitor is sized with that load beside it. The divider fires fb, fb1 and dwin where FREF·t plus that phase less the carries taken, over N, crosses an integer, with the divider's clock-to-output delay measured at the corner, and it takes p late in each period as the transistor divider does. The run has no carrier, so its step follows the reference-rate events; its maximum step is 20 ps. Its first fb edge falls one reference period after the start plus the divider's delay, and the first reference edge is placed 108 LSB after it, 20 LSB short of the lock lead of r + r0 = 128 LSB. From reference edge 40 the run pauses half a cycle after every edge and samples the stand-in's phase at the last ten edges; once their peak-to-peak is under 0.5 LSB, or at edge 100, it names the next edge for the move in a file that the logic wrapper reads at every edge. The move is W = 8 for K = 2 cycles (one carry, ending at residue 8), and the run goes on for 100 cycles after the move's first fb edge, so the final phase (the mean of the last ten cycles) comes from a settled loop. The lock wander is the peak-to-peak phase over those last ten cycles, and the spread over the ten cycles before the move is printed beside it. It fails if any DAC window after closure holds a code other than the residue that p and W give, or if a window's charge is more than 2 LSB off the line through the codes.

The whole-deck runs start from a snapshot. A warm-up of 7 ns powers the same deck up from initial conditions with the loop open and vctrl driven at its preset, and its ring frequency moves the preset along the fitted gain. Every node of the ring, buffer and divider is then held, during the operating point, at its value one nanosecond before a settled fb edge of the warm-up. A run of 1.1 ns from that snapshot finds the first fb edge, and the reference is placed against it. The warm-up drives vctrl from an ideal source, so the pump's and DAC's edges never reach the ring's varactors there, and in the closed loop the ring runs slower than the warm-up's line through the preset at the same mean vctrl (by 1050 to 1110 ppm in the ff check run of 572eb37). A run of four reference cycles in lock from the snapshot therefore reads the ring's frequency over the whole VCO cycles of its cycles 1 to 3 against that line at each cycle's mean vctrl, moves the preset by the mean offset along the fitted gain, and the reference is placed again from the moved preset. Each whole-deck bench prints the offset (ring_offset_ppm).

The check run starts fb 40 LSB early against the lock lead and counts the output cycles in the ten reference cycles from closure; its correction is the phase removed toward lock over them. The power run closes in lock at N = 31 and averages the supply current and the output frequency over ten reference cycles after the first. The move run closes in lock beside a twin run from the same snapshot without the move. From reference edge 7 both pause half a cycle after each edge and measure fb's lead at the last eight edges; once their spread is under 0.5 LSB, or at edge 60, they name the next edge for move_go in the file that the logic wrapper reads, and both run two cycles past the 30th cycle after the move's first fb edge. The bench fails when the two runs name other edges or the twin's lead had not settled. Every figure comes from the difference of the two phase records: the excursion beyond the law's target, the settling time to 1 LSB of it and the rms difference from the model over 30 cycles after the move, each against the model's move less its twin. When either record never comes within 1 LSB of the law's target, the bench says so and prints no settling time, and the settling row fails.

The settle and move runs preset the trim that the model's two-state trim finds at their lock point; the check and power runs keep trim 128, because their figures do not depend on it.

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

The loop's constants and register rules are kept once in `garvane/rules.py`: the reference, the LSB and r0, the trim and pump codes with the pump-code rule, the control window, the band search, the gain-count and lock windows, the trim's states and the detector's width-table lookup. The model, the block measurements and the loop runs import them from there. The model imports no module that runs a transistor deck, and `tests/test_imports.py` fails on any import cycle inside `garvane/`.
