Design review
=============

The Garvane architecture was reviewed before design work by readers who had no part in it
and worked concrete cases through it by hand and with small loop models.
Every fault they could show is listed below with the fix that the architecture took
and the test or run that covers it. A second reading of the revised architecture
added cases R1 to R3. The first transistor loop was later reviewed in the
same way, and its findings 14 to 31 are in the second table. A third review
read the repaired blocks and the corner runs, with findings 32 to 43 in the
third table, and a fourth read the loop model and the loop decks, with
findings 44 to 52 in the last, where a reading of the results added
finding 53. The status column says whether that test or run exists in this
repository yet.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - An LMS trim that correlates the bang-bang sign with the residue of
       the same edge sees a correlation of +0.31 at any gain error and runs
       to a rail.
     - fails code error and the 16-LSB move
     - Two-state trim: code 0 with the r0 leg off against fb, code 120 with
       the r0 leg on against fb1. Constant offsets cancel between the
       states.
     - Model trim from gain errors of -20 %, 0 and +20 % at every corner
       ends within one step; ±30 % raises cal_fail; cocotb case with a
       +10 % DAC error converges.
     - model bench in the CI run of 572eb37, with the coarse-to-fine trim
       of finding 44: every case from DAC gains of 0.75 to 1.45 and stale
       trims of 0 and 255 ends within 0.52, 0.52 and 0.66 codes of its
       null at tt, ss and ff; gains of 0.70 and 1.60 raise cal_fail at tt
       and ss, and at ff 0.70 is inside the trim's reach and is trimmed
       (listed); cocotb not built
   * - 2
     - One pump code per ratio cannot hold bandwidth and phase margin
       over the corners, because Kvco inside the window spans 3.1:1.
     - fails bandwidth and phase margin
     - Count the band's gain at start-up and scale the pump code by it.
       C1/C2 about 24.
     - Model sweep of ratio, corner and lock point feeding bandwidth and
       phase margin, with a closure table in the datasheet.
     - model bench at every corner and ratio, at the lock point and both
       ends of a full-scale move: 6.1 to 8.4 MHz, at least 56.1°;
       closure table in ``doc/closure.rst``
   * - 3
     - The band plan gave under 2 % overlap and a search at vmid can leave
       the lock point near the top of its band.
     - fails band overlap and large moves
     - 1/C band plan, search at vlow keeping the band that puts the lock
       point lowest, trim without frequency offset, the band_headroom row.
     - ``ring`` bench at every corner (overlap_min_pct,
       headroom_min_pct); model run of W = 127 for 255 cycles at N = 20.
     - ring bench; model run of W = 127 for 255 cycles at N = 20 at every
       corner peaks vctrl at 0.59, 0.62 and 0.50 of vdd (tt, ss, ff)
   * - 4
     - Loss of lock at two counts in 256 misses a loop 0.3 % off
       frequency.
     - risk
     - Lost at two counts in one window or one count in two windows in a
       row.
     - cocotb and model case with a 0.3 % error: lock drops within two
       windows.
     - model bench: held 0.3 % slow, lock is lost in the second window at
       every corner; cocotb not built
   * - 5
     - Residue register and DAC window launched by the same fb edge let
       the code change inside the window, so a move first stepped 13 LSB
       backwards.
     - risk
     - The window at fb edge k+1 carries r[k] + r0, loaded on the falling
       edge of ref before it, in the RTL and the model alike.
     - ``loop`` run logs each window's charge against (r + r0)·Q_LSB and
       the largest backward output step during the move; the logic test
       checks the timing rule. A model with the code one edge early must
       fail (model not built).
     - charge log and its unit tests exist (finding 24); logic test
       exists; ``tests/test_model.py`` shows the model with the code one
       edge early stepping back over 1 LSB
   * - 6
     - The old trim paired a ref-domain sample with an fb-domain residue,
       so crossing delay moved trim by 18 to 32 codes.
     - risk
     - States of 320 cycles sampled in their last 128, so the crossing is
       quasi-static.
     - cocotb trim case with 0, 30 and 50 ps on every fb-to-ref crossing.
     - not built
   * - 7
     - The loop bench could not reach its move in a practical run time.
     - blocks the move16 row
     - RESIDUE and TEST registers preset the state and accept moves; the
       deck's cost per step is timed first.
     - ``loop_move`` reaches the move within 1 µs of simulated time on the
       whole transistor deck and prints its CPU time.
     - exists
   * - 8
     - The agreement rows could not tell half the loop gain from the
       right one.
     - agreement cannot be shown
     - Excursion beyond the final phase, settling against the final
       phase, wander before the move, 60 cycles after the move.
     - Comparison fed a model with half the pump current must fail.
     - ``tests/test_model.py``: half the pump current moves the
       excursion or settling by more than 20 %; the loop bench compares
       the model with every settle run
   * - 9
     - The two-state trim stalls when the offset of state A exceeds the
       noise, which a noiseless simulation always meets.
     - fails code error
     - Signed offset leg of ±8 LSB stepped against state A's sign.
     - Model trim with state-A offsets of ±4 ps, jitter 0 and 1 ps,
       starts of ±5 % and ±15 %.
     - model bench at every corner: with detector offsets of ±4 ps,
       jitter 0 and 1 ps and starts of ±5 % and ±15 % the trim ends up to
       1.26, 1.68 and 0.81 codes from its null at tt, ss and ff (listed)
   * - 10
     - After the gain count the loop gain still left the window at ff and
       ss (temperature, supply and count resolution).
     - fails phase margin and bandwidth
     - Pump reference current is a fraction of vdd across a resistor of
       the filter's kind; gain counts over 2048 cycles; zero at the
       crossover over 3.5.
     - Model sweep at ff and ss with count, step, slope and supply terms
       at their extremes.
     - model bench at ss and ff (with tt): bandwidth and margin after
       the gain count at every ratio; the count, step and supply terms
       at their extremes are not swept apart
   * - 11
     - The band rule gave about 3 % of headroom against the 6.1 to 6.5 %
       that a W = 127 move at N = 20 needs.
     - fails band headroom
     - Search at 0.3·vdd accepting a count of 252 or less; tuning at
       least the spacing plus 8.5 %.
     - ``ring`` bench applies the counted rule at every ratio and corner.
     - exists
   * - 12
     - A ±20 % trim range equals the test's own starting span.
     - the trim test fails by construction
     - Trim over ±30 % in 8 bits, fine steps in a fractional accumulator.
     - Trim from ±20 % and ±25 % ends within one code; ±30 % raises
       cal_fail.
     - model bench: the trim ends within 0.43 to 1.24 codes from ±20 %
       (over one code at tt and ss, listed); a DAC 30 % weak raises
       cal_fail, one 30 % strong is trimmed (listed); the number of
       states is fixed at 128 pairs
   * - 13
     - The skew δ of fb1 against fb plus one VCO period is the trim's one
       remaining error.
     - removes most of the code-error margin
     - δ at most 0.35 ps at 3 sigma: identical buffers and loads, at
       least 8 fins in the retiming flops and the select.
     - Divider bench prints δ; mismatch seeds and a code-error run with δ
       at 3 sigma.
     - δ met on the divider bench: 0.324, 0.321 and 0.323 ps at 3 sigma
       over 8 seeds at tt, ss and ff with the retiming clock buffered and
       the flops and buffers enlarged (23 December 2026); the sampler's
       select skew adds 0.40, 0.69 and 0.36 ps at 3 sigma over 4 seeds
       (``pfd`` bench), listed as sampler_select_skew
   * - R1
     - The band is chosen at one supply and temperature and never
       searched again, so a later 5 % drift can push vctrl out of the
       window or eat the headroom of a large move.
     - risk
     - Reserve measured supply and temperature drift on both sides of the
       lock point.
     - A ring row that chooses the band at one extreme and checks both
       margins at the other.
     - not built
   * - R2
     - A Gray count of fb sampled on the rising edge of ref can change on
       that edge at some residues, so lock is declared lost in a healthy
       loop.
     - risk
     - Capture the count on the falling edge of ref.
     - Lock detection test with fb leading ref by every residue.
     - met: ``tests/cases/lock_residue_tb.sv`` runs garvane_count and
       garvane_lock with fb leading ref by every residue plus r0 (8 to 135
       LSB) at N = 20, 28 and 31, for nine windows at each, with fb
       reaching the logic 100 ps after the detector and 1 LSB of wander.
       Every one of the 3471 windows counts 256 and lock is never lost
       (RTL on Icarus, 23 December 2026). A rising-edge capture planted
       in a copy of the counter miscounts 4 windows and loses lock twice
       at N = 28, at residues 82 and 83, where fb reaches the logic at
       ref's rising edge
   * - R3
     - Lock is declared before the trim, so moves collide with the dither
       and the clock steps by a VCO cycle every 1.28 µs.
     - risk
     - Keep the first lock internal and assert lock and accept moves only
       after the trim and the settling at the normal residue.
     - Logic bench case that issues a move during the trim.
     - met: every start-up case of the logic bench issues move_go as the
       trim starts, and no move runs and lock stays low until the sequence
       ends (logic bench, ``signoff sim``, 23 December 2026, RTL against
       the model)

First transistor loop
---------------------

The design review read the first loop on transistors, with its nine blocks,
the logic's first cut, the loop bench and the pending list. Findings 27 to 31
come from a further reading of the architecture as revised after it. Eight
rows were added to the locked limits for these findings, and no limit was
eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 14
     - No device has junction capacitance, because the kit's cards give no
       junction geometry. An estimated geometry slows the ring by 15 to
       24 %, which brings the ss top band from 8.92 GHz down to 6.8 to
       7.6 GHz, and band headroom at N = 31 fails for any slowdown above
       8.6 %.
     - fails band high and band headroom at ss
     - Every symbol sets junction areas and perimeters from the fin count by
       one stated rule.
     - Every block bench rerun with junctions; ring rows at every corner.
     - met: junctions on every device (README, Device geometry); every
       block bench rerun at tt, ss and ff; ring rows met at every corner
       with the ss top band at 10.13 GHz (ring bench)
   * - 15
     - At a fixed band the ring is 10.9 to 12.1 % faster at 0 °C than at
       105 °C (ss, 0.665 V). For N = 31 a band searched hot cannot tune
       below 8.22 GHz once the die is cold, and vctrl would have to reach
       about 0.2·vdd.
     - loses lock when the die cools
     - Starve the ring lightly from a bias whose temperature slope holds a
       band within ±1.5 %. Search threshold and band tuning follow the
       drift achieved (finding 31). Locked row band_drift.
     - drift_margin_min_pct on the ``ring`` bench at every corner.
     - met: band drift within 1.2 % either way at every corner, threshold
       240, drift_margin_min_pct 5.71, 6.37 and 5.55 % at tt, ss and ff
       (ring bench)
   * - 16
     - The DAC puts 1.1 to 1.3 fC into every window whatever the code, 20 to
       23 LSB at icp 3 (56 aC an LSB), well beyond the ±8 LSB offset leg.
       State A of the trim cannot be nulled, and the trim ends 4 to 15 LSB
       off at code 127.
     - fails code error
     - Remove the charge where it arises and widen the offset leg to
       ±64 LSB (finding 30).
     - Zero-code charge on the ``dac`` bench at every corner and pump code
       in use, against the leg's range.
     - met on the dac bench: zero-code charge 1.3 to 2.6 LSB against an
       offset leg of -76 to +67 LSB at icp 16, every corner; the pump's own
       offset is not measured yet
   * - 17
     - The DAC runs from its own reference rather than from the pump's
       current. With the bias off it charged vctrl by 40 mV, and its gain
       mismatch to the pump (9 to 15 % sigma by estimate) was never
       simulated against the ±30 % trim.
     - fails start-up and risks cal_fail
     - Mirror the DAC from the pump's programmed current, so that it is off
       with the bias and its gain tracks the pump's.
     - Loop run holding vctrl within 4 mV before closure; seeded DAC full
       scale against pump DN at every pump code in use.
     - met: the DAC takes the pump's nbias into a copy of the pump's legs,
       so it is off with the bias and follows the pump's code; its ratio
       spread to the pump is 3.56 % at 3 sigma over 8 seeds at tt with the
       DAC and the pump seeded together (``dac`` bench, 23 December 2026);
       its drift over temperature is finding 34
   * - 18
     - The DAC cells carry 30 to 60 nA a fin, in weak inversion, about 9 %
       current sigma per LSB cell and 3.2 LSB of DNL at 3 sigma. This
       matches the 1.2 to 1.65 LSB of INL and 1.9 to 2.7 LSB of DNL
       measured against 1.5 LSB.
     - fails the code error budget
     - Cells in strong inversion with taller stacks and fewer fins, and
       unary top bits if still needed.
     - DAC mismatch bench with INL and DNL at 3 sigma at every corner.
     - met on the dac bench: six 1-fin devices in series per LSB cell, INL
       at 3 sigma 0.68 to 1.14 LSB and DNL 1.27 to 2.06 LSB over 8 seeds
   * - 19
     - With Icp = 12.5 µA·(1 + icp) the loop runs on codes 2 to 5, whose
       steps of 17 to 33 % are far coarser than 5 %, and the DAC LSB falls
       to 56 aC.
     - risk to bandwidth and DAC accuracy
     - Operating codes at 16 or above with steps under 6.5 %, and the unit
       current and filter resistor sized from the measured Kvco.
     - Pump bench step at each code in use; model sweep of bandwidth and
       phase margin.
     - met: Icp = 3.125 µA·(1 + icp), codes 16 to 31, steps 3.2 to 5.9 %
       nominal and at most 6.11, 6.08 and 6.13 % at 3 sigma over 8 seeds at
       tt, ss and ff with legs twelve high on DN and eight high on UP
       (``pump`` and ``pump_mismatch`` benches, 23 December 2026); filter
       from 4.35 GHz/V, and the model sweeps bandwidth and phase margin over
       every ratio
   * - 20
     - fb drives the detector's 6-fin input while fb1 has no matching load,
       a few tenths of a picosecond of δ against the 0.35 ps budget.
     - risk to code error
     - Dummy detector input on fb1 in the loop top.
     - δ on the divider bench with the loop's loads, per mismatch seed.
     - fb1 loaded by a replica of the detector's fb input stage in the
       loop top, δ measured with the loop's loads on 8 seeds (divider
       bench); δ is 0.324, 0.321 and 0.323 ps at 3 sigma at tt, ss and ff
       after the divider's repair (23 December 2026), met
   * - 21
     - move16 was read from the settle run, whose ring and divider are
       behavioural, and at nominal trim.
     - a binding row signed off on stand-ins
     - Run the move on the whole transistor deck at typical, read by rows
       move16_transistors and move_backward.
     - ``loop_move`` at tt in CI, from a warm-up's snapshot at the default
       charge tolerance.
     - exists; trim is nominal until the model's trim exists
   * - 22
     - The check run took closure to be at reference cycle 11, but bias_en
       rises at edge 13, so it read cycle 23 past the end of a 22-cycle run
       and failed. The move run's ten locked cycles fell 4 to 13 cycles
       after closure.
     - the split's transistor runs cannot complete
     - Read the closure edge from the run and derive the move and the run
       length from it, stopping on a named error when that fails.
     - Unit tests with synthetic closures at edges 11 and 13.
     - exists
   * - 23
     - Transistor runs took their reference delay from an alignment on the
       behavioural deck, whose load differs by 0.4 % (about 190 LSB of
       drift before closure), and accepted an alignment or lock-point
       secant that had not converged. The power run averaged 7.53 GHz.
     - runs start far from their stated state
     - Align every run on the deck it simulates, print the lead at closure
       and fail beyond 2 LSB, and fail when an alignment or the lock-point
       secant does not converge.
     - Row power_in_lock, read from the power run (``make power``), which
       is outside CI for its cost (finding 28); the lead printed by every
       run.
     - built, rows pending
   * - 24
     - The charge log checked each window against the previous cycle's
       code, a false error of 119.7 LSB at the first move window and a 4 %
       bias on Q_LSB. An expected code read off the code bus would not see
       a code out of step with its carry.
     - finding 5's check is blind
     - Sample the code inside each window and derive the expected residue
       from p and W.
     - Unit tests with a synthetic move, and with the code one edge early,
       which must fail.
     - exists
   * - 25
     - The backward step, the DAC charge error, the count error and the
       sign of the correction were printed with no row and no bound. The
       sign check passed on 2e-11 LSB of rounding.
     - checks that cannot fail
     - Rows lock_check_count, lock_check_correction (at least 4 LSB) and
       move_backward. Every other printed check fails its bench beyond a
       stated bound.
     - Rows lock_check_count, lock_check_correction and move_backward
       read ``loop_check`` and ``loop_move`` in CI.
     - exists
   * - 26
     - The settle run costs 15 to 21 ms a step at T_VCO/50, about an hour a
       corner, and stops on "Timestep too small" at 26 ns, after a singular
       matrix at the internal drain of the pump's 3000-fin MOS capacitor.
       The DAC holds 16000-fin MOS capacitors, and the kit cells' extracted
       resistors make a light deck 1.76 times slower.
     - lock is never shown
     - Phase-domain stand-in for ring and divider in the settle run, ideal
       decoupling capacitors and kit cells with capacitance only. The
       collapse's cause is recorded in the design notes.
     - Settle run at every corner in CI, printing its time.
     - exists
   * - 27
     - With 30 cycles after the move, ``loop_move`` took its final phase
       inside the overshoot (an excursion of 0.30 LSB where 2.7 was due,
       settling in 44 ns where about 120 was due). A preset 0.1 % off
       frequency adds 15.9 LSB at the start of the move, enough to miss
       ±4 LSB.
     - the transistor move and agreement rows mean nothing
     - A twin run from the same preset without the move, with every figure
       taken from the difference. The final phase is the law's target, and
       the run goes 40 cycles past the move.
     - ``loop_move`` and its twin in CI.
     - exists
   * - 28
     - ``loop_move`` needs 28 to 39 minutes against 30, and the settle run
       50 to 70 minutes a corner against 10, because the 200 to 280 steps a
       reference cycle had never been measured.
     - CI time
     - ``loop_move`` and its twin budgeted at 50 minutes on two cores and
       started first. The settle run is budgeted from a timed ten-cycle
       slice at each corner with a stated maximum step.
     - Every run prints its CPU time and CI its whole time. From their
       operating points the settle run holds at chgtol=1e-15 and the whole
       deck at the default tolerance, so the check, power and move runs join
       the settle runs and the ring bench in CI.
     - exists; CI's time is in the README
   * - 29
     - With junctions in, the ss top band reaches only 6.8 to 7.6 GHz
       against 8.22 GHz (7.75 GHz with 6 % headroom). Every bit of the bank
       falls short at the top, so re-centring cannot recover it, and a
       starving device only slows the ring further.
     - fails band high and band headroom at ss
     - Make the core faster first, with single length where speed needs it
       and more fins against the fixed load. Top band at 8.4 GHz at ss,
       105 °C and vhigh.
     - Top-band figure of the ``ring`` bench at ss.
     - met: the top band reaches 10.13 GHz at ss (``ring`` bench)
   * - 30
     - With the offset leg at its end, state A stays 12 LSB off, the trim
       settles on a gain 9.4 % low and the code error is about 12 LSB,
       while cal_fail stays low.
     - fails code error with no flag
     - Raise cal_fail when trim or the leg ends at a rail, or when state A's
       sign has not reversed in its last 128 cycles. Leg of ±64 LSB
       (offset[7:0]).
     - Logic bench case with a zero-code charge beyond the leg; model code
       error.
     - not built
   * - 31
     - A search threshold of 243 places the lock point 4.9 % above vlow. A
       band searched at 105 °C and held at 0 °C with ±3 % of drift then
       leaves the target 1.2 % below the window.
     - fails band drift
     - Threshold in the THRESHOLD register, 240 for ±1.5 % of drift and 235
       for ±3 %. Band tuning at least the spacing plus 12.5 %, or plus 18 %
       for ±3 %.
     - drift_margin_min_pct on the ``ring`` bench with the threshold in
       use.
     - met at the three corners with threshold 240; the crossings are open
       (finding 32)

Repaired blocks and corner runs
-------------------------------

The design review read the repaired blocks (junctions, ring over temperature,
DAC, pump codes, detector reset, sampler, fb1 load) and the split loop runs,
with short ring runs, one .noise run of the ring bias and an operating-point
start of the loop decks at tt. Findings 38 to 43 come from a further reading of
the architecture as revised after it. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 32
     - The ring's footers take their gate from a resistor of the kit's spread
       fed from vdd into a diode, so the gate moves from 0.317 to 0.418 V over
       the crossings and the temperature slope flips. Band 15 at ss, 0.735 V
       and resistors −20 % drifts ±2.4 %, and band 0 at ff, 0.665 V and
       resistors +20 % drifts −2.6 %, against ±1.5 %.
     - band drift at the crossings
     - Bias the footers from a reference that follows neither the supply nor
       the resistor spread, and take the threshold from the drift over the
       crossings.
     - Ring drift and drift margin at the crossings, in the crossings table
       and on the ``ring`` bench.
     - met: the footer gate comes from the bias block's current into a
       diode, pulled toward half the supply by a divider, at 360 to 373 mV
       at tt, ss and ff; band drift 0.50, 0.90 and 1.20 % at tt, ss and ff
       and 1.26 and 0.89 % at ss 0.735 V with resistors −20 % and ff
       0.665 V with resistors +20 % (``ring`` bench, 23 December 2026),
       threshold 240; the other crossings are in the crossings table
   * - 33
     - The ring's gain on the footer gate is 28.1 GHz/V against a Kvco of
       5.3 GHz/V, and the bias network's noise on that gate (6.9 nV/√Hz at
       1 MHz) adds about 1.6 ps rms through a 7 MHz loop against 1.2 ps for
       the whole ring.
     - eats the jitter budget
     - Filter the footer gate with an ideal capacitor of about 15 pF, or
       lower the ring's gain on it, so that the bias adds at most 0.3 ps.
     - Jitter by source; supply pushing on the ``ring`` bench.
     - met: 400 kOhm and an ideal 15 pF on the footer gate; the bias adds
       0.191, 0.119 and 0.265 ps through the nominal loop at tt, ss and ff
       with a gain of 27.5, 19.9 and 28.8 GHz/V on the gate, and supply
       pushing is 4.77, 5.93 and 3.31 MHz/mV at 7.0 GHz (``ring`` bench,
       23 December 2026)
   * - 34
     - The residue DAC keeps its own divider, reference resistor, amplifier
       and mirror chain, so its ratio to the pump can drift after trim: 1 %
       is 1.27 LSB at code 127.
     - code error at risk
     - Bias the DAC cells from the pump's programmed reference branch.
     - DAC-to-pump ratio at 0 and 105 °C on the ``dac`` bench.
     - partly met: the DAC takes the pump's nbias through a new port into a
       copy of the pump's legs, so it is off with the bias and follows the
       pump's code; its ratio to the pump moves −0.48 % and +1.62 % from
       25 °C to 0 and 105 °C at tt, code 16, against ±0.2 % (``dac`` bench,
       23 December 2026), listed as dac_reference
   * - 35
     - The detector's gain within ±5 ps (1.09, 1.26 and 1.03 at tt, ss and
       ff) enters the two-state trim as a gain error of 0.40 LSB at tt and
       about 1.2 LSB at ss at code 127.
     - code error at ss
     - Net pulse width linear in phase within 1.00 ± 0.03 over ±10 ps; the
       model takes the measured width against phase.
     - Gain over ±10 ps on the ``pfd`` bench; model code error.
     - met at the corners: each output opens through a NAND closed by one
       PMOS, and the gain over ±10 ps is 1.002, 1.015 and 0.998 at tt, ss
       and ff with a reset pulse of 36.4, 37.3 and 34.7 ps (``pfd`` bench,
       23 December 2026); the crossings with resistors against transistors
       are in the crossings table
   * - 36
     - The load on fb1 is a whole second detector of 75 devices where a
       copy of the detector's fb input stage loads fb1 the same way.
     - simulation cost
     - A replica of the detector's fb input stage (``pfd_replica``),
       matched on δ.
     - δ with the loop's loads on the ``divider`` bench; ``make slice``.
     - met: δ's mean moves by 0.0008 to 0.0009 ps at tt, ss and ff over
       8 seeds, and a 20 ns slice of the whole deck takes 6.9 % less CPU in
       two side-by-side pairs
   * - 37
     - Every loop run powered the deck up from initial conditions: the
       pump's and DAC's nodes pulled vctrl 7.45 mV off its preset in 70 ps,
       the bias took about 40 ns, and three 13-cycle alignment runs came
       before each settle run.
     - lock rows unmet; CI time
     - Start every loop run from the deck's operating point at its preset.
     - Every loop run prints vctrl's move before the first pulse, the
       closing edge, fb's lead there and vbn's move over the first 10 ns,
       and fails beyond 4 mV, 2 LSB and 1 mV.
     - met: see the results table of the README
   * - 38
     - The revised CI budget did not add up: ``loop_move`` with its twin is
       about 82 minutes each at chgtol=1e-16, and the power run about 26.
     - blocks every landing
     - Budget every whole-deck run as cycles × 4 ns × its cost a simulated
       ns; ``loop_move`` a make target until a whole-deck ns costs under
       about 25 s.
     - Every run prints its CPU time and CI its whole time.
     - met: every run prints its CPU time
   * - 39
     - Forty cycles of lock and 40 after the move are too short for a 7 MHz
       loop: the phase still moves 1.72 LSB peak-to-peak over cycles 30 to
       40, and the final phase is read 3.6 to 4.5 LSB off.
     - voids the lock and agreement rows
     - Lock until the ten-cycle peak-to-peak is under 0.5 LSB (40 to 100
       cycles), then 100 cycles after the move.
     - The settle run at every corner.
     - met: the settle run decides the move's edge while it runs
   * - 40
     - On the whole deck the ring left its metastable operating point by
       itself, up to 248 LSB of unset start phase.
     - whole-deck runs start from an unset state
     - Hold the ring's nodes from the same warm-up instant as the divider's,
       and place the reference against the first fb edge.
     - fb's lead at closure printed by every whole-deck run, failing beyond
       2 LSB.
     - met
   * - 41
     - A fitted drift cannot stand in for the twin run, because a type-II
       loop in lock has no linear drift.
     - can flip the move rows
     - The twin always runs.
     - ``loop_move`` with its twin.
     - met (``make loop-move``)
   * - 42
     - A ring-bias filter specified by its corner settles in microseconds,
       so a band searched at once is wrong, and its resistor's noise sets the
       jitter.
     - start-up can keep a band it cannot lock in
     - Size the filter by its noise, and measure and wait for its settling.
     - Power-up bench of bias and ring; model cold start; logic start-up
       case.
     - partly met: the power-up bench prints 31.9, 45.8 and 20.2 µs from
       bias enable to within 0.1 % of the final frequency at tt, ss and ff
       (``ring_powerup``, 23 December 2026); the logic's start-up wait and
       the model's cold start are not built yet
   * - 43
     - The DAC-to-pump ratio's drift over temperature was outside the code
       error budget, and code error was trimmed and checked at one
       temperature.
     - code error at risk, unseen
     - Ratio within ±0.2 % over 0 to 105 °C with the DAC biased from the
       pump's branch; the model trims at one end of the range and checks at
       the other.
     - DAC bench ratio at 0 and 105 °C; model code error across
       temperature.
     - met on the code error, partly met on the ratio: the model bench
       trims at one end and checks at the other, and with the DAC on the
       pump's nbias gives 1.88, 1.79 and 2.16 LSB at tt, ss and ff against
       3 LSB (0.85, 0.73 and 1.01 LSB at one temperature); the ratio at
       code 24 moves −0.25 % and +0.85 % at tt, −0.92 % at ss and +1.13 %
       at ff from the corner's own temperature against ±0.2 % (``signoff
       sim`` runs of 23 December 2026, schematic), listed as dac_reference

Loop model and runs from the operating point
--------------------------------------------

The design review read the loop model, the loop decks and the waveforms of a
CI run (findings 44 to 52); finding 53 came from a reading of the results.
No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 44
     - The trim stepped one code a pair and ended on the mean of its last
       32 pairs, so a null far from its start was reached late and the
       mean held the ramp; a DAC 25 % weak ended 7.6 codes short with
       cal_fail low. The cal_fail case of a DAC 30 % strong was wrong as a
       case, because the trim reaches it.
     - code error inside the trim's range, unflagged
     - Coarse-to-fine search (16 codes halving to one, then 1/16), end on
       the mean of the fine pairs, cal_fail at a rail or with fewer than
       32 fine pairs; cases at gains 0.75 to 1.45 and stale trims 0 and
       255; cal_fail cases 0.70 and 1.60.
     - Model bench trim figures at every corner; the logic bench runs the
       same cases on the RTL.
     - model bench in the CI run of 572eb37: every trim case ends within
       0.52, 0.52 and 0.66 codes of its null at tt, ss and ff, with
       detector offsets of ±4 ps and 1 ps of jitter included; at ff a
       gain of 0.70 lies inside the trim's reach (0.697 to 1.459) and is
       rightly trimmed, so each cal_fail case now moves out to 5 % beyond
       the reach at its corner, and 0.687 and 1.60, 0.684 and 1.60, and
       0.662 and 1.60 all raise cal_fail at tt, ss and ff (model bench in
       the CI run of 01cc4ea); the bench now fails on a miss over one
       code or a case beyond the reach without cal_fail. On the repaired
       blocks the nominal null moves to 134.1 at ss, so the reach there is
       0.752 to 1.615 and the case at 0.75 has no null in range; it raises
       cal_fail, is counted as out of reach and is listed (trim_reach);
       the other cases end within 0.46, 0.74 and 0.71 codes at tt, ss and
       ff (model bench, ``signoff sim`` runs of 23 December 2026); logic
       bench not built
   * - 45
     - The settle run's stand-in put no load on vctrl beside the ring's
       610 fF of varactor junctions, so every settle-run figure came from
       a better-damped loop than the circuit's.
     - lock and agreement rows on a kinder loop
     - The stand-in carries the ring's capacitance measured at its band
       and lock point, the settle run's model keeps it, and the filter's
       ripple capacitor is 285 fF so that it and the ring's, pump's and
       DAC's load make the design's value.
     - Settle runs at three corners; the model bench's closure with the
       resized filter.
     - met in the CI run of 572eb37: the stand-in carries 609.7, 631.3 and
       629.7 fF at tt, ss and ff; lock_start 20.06, 21.16 and 17.78
       LSB, move16 2.12, 0.48 and 2.86 LSB; phase margin at least
       60.8°, 62.7° and 54.8° with the 285 fF capacitor (model bench)
   * - 46
     - The agreement figures barely reacted to a wrong loop gain, because
       settling was read where the overshoot leaves a 2 LSB band.
     - agreement rows that cannot fail
     - Settling to 1 LSB of the final phase, and the rms difference of the
       two phase records over 40 cycles after the move.
     - Unit test: a model with ×0.7 and ×1.4 loop gain fails against the
       nominal.
     - met: the unit test's ×0.7 model is 24.2 % and 28.7 % apart on
       excursion and settling, the ×1.4 model 18.1 % and 24.5 %
   * - 47
     - settle128 was judged only on W = 64 for K = 2.
     - margin to 1 µs overstated about threefold
     - The worst over every W·K = 128 at every ratio.
     - Model bench settle128.
     - met in the CI run of 572eb37: 620.2, 637.6 and 590.1 ns at tt, ss and
       ff, each from W = 1 for K = 128
   * - 48
     - code_error seeded the DAC and δ but not the sampler's flip points.
     - a quarter of code_error's margin unseen
     - Seeded sampler flip points for fb and fb1, paired with the DAC's and
       divider's seeds.
     - Model bench code_error over the seeds.
     - met with the DAC on the pump's bias (model bench, ``signoff sim``
       runs of 23 December 2026): 1.88, 1.79 and 2.16 LSB at tt, ss and
       ff trimmed at one end of 0 to 105 °C and checked at the other with
       the supply held, 0.85, 0.73 and 1.01 LSB at one temperature; 9.36,
       9.99 and 8.82 LSB with the DAC on its own reference (CI run of
       572eb37)
   * - 49
     - The whole-deck runs did not start in lock: nodes near a rail were
       held at it, among them current-carrying nodes of the DAC's cell
       stacks, so the first DAC window gave 6.23 fC against 8.55, and the
       move started inside the dip that followed.
     - whole-deck agreement rows
     - Hold only nodes that leakage sets, nodesets for the rest, a start
       check on the first two DAC windows (0.5 LSB), the move after the
       twin's lead has settled within 0.5 LSB.
     - The start figures of every whole-deck run; the whole-deck agreement
       rerun.
     - start met in the CI run of 572eb37: the first two DAC windows of every
       whole-deck run are within 0.31 LSB of the later ones, and the
       move starts in cycle 27 once the twin's lead spans 0.40 LSB
       over eight edges; excursions 8.7 % apart
       (agree_excursion_transistors met), rms difference 7.2 % of the
       move, and neither record settles to 1 LSB of the law's target
       (agree_settling_transistors listed, fourth attempt); the ff check
       run counted 27 in one cycle, because in the closed loop the ring
       ran 1113 ppm slower than the warm-up's line that set the preset.
       With vctrl preset from a short closed-loop run (``signoff sim``,
       22 December 2026) every check cycle counts 28 at every corner,
       and the move run's excursions are 8.8 % apart with an rms
       difference of 5.9 %, while neither record settles to 1 LSB of the
       law's target (fifth attempt, listed). On the repaired blocks (CI
       runs of b02ff3b and d4b5217) the excursions are 1.23 LSB on
       transistors and 5.12 LSB in the model, 317.3 % apart, and the
       model ends 2.05 LSB from the target (both rows listed)
   * - 50
     - The lock rule dropped lock on an ordinary move, because a carry
       moves one fb edge into the next window.
     - false loss of lock after a move
     - Lock lost when one window is off by two or more, or two windows in
       a row together; a 0.3 % slow loop must still lose it within two
       windows.
     - Model and logic bench: a carry at every window alignment keeps
       lock; the slow loop drops it.
     - model bench in the CI run of 572eb37: no lock lost at any window
       alignment of every W·K = 128 move and the full-scale move; held
       0.3 % slow, lock is lost in the second window at 179 of 256
       alignments and in the fourth at 77, at every corner. With windows
       between ref's falling edges and lock lost at the first window off
       256 (model bench on the logic bench's tt block parameters and logic
       bench, 23 December 2026): no lock lost at any alignment of the moves
       in either, and lock lost within two windows at every alignment at
       tt; the model bench at tt, ss and ff with that rule (``signoff
       sim`` runs of 23 December 2026) lost no lock on any move
       alignment, and held slow lost it in the first window and at
       worst in the second at every corner. The rule departs from the
       architecture's, which cannot drop lock within two windows at
       every alignment, because the slow loop loses only 0.77 fb edges
       a window; met
   * - 51
     - lock_wander was read where the run starts its move, so the row could
       hardly fail.
     - a row that can hardly fail
     - lock_wander over the last ten cycles, 100 cycles after the move,
       beside the spread at the move's start.
     - Settle runs at three corners.
     - met in the CI run of 572eb37: lock_wander 0.058, 0.076 and 0.009 LSB
       at tt, ss and ff, spread at the move's start 0.29, 0.42 and
       0.19 LSB
   * - 52
     - vctrl's peak read at reference edges only, the window's edge
       feedthrough missed, the ring's phase integral moving the trim,
       closure judged at residue 64 only, and no −3 dB bandwidth printed.
     - figures that read better than the circuit
     - vctrl's extremes at every event, window charge on the filter's
       nodes, the phase integral exact to 0.01 LSB a segment, closure at
       residue 0 and 64, the −3 dB bandwidth beside the unity-gain
       frequency.
     - Model bench figures; unit test of segment splitting.
     - met in the CI run of 572eb37: vctrl's peak between events 0.638, 0.667
       and 0.552·vdd in the full-scale move, −3 dB bandwidth 9.26 to
       13.44 MHz beside unity-gain 6.01 to 8.29 MHz, closure at
       residue 0 and 64 (``doc/closure.rst``); the window charge read
       on the held node; the segment-split unit test passes
   * - 53
     - Code error stated without its supply condition; whole-deck move
       figures from before the block repairs.
     - a misleading result
     - Supply held since the trim, restart after it moves; the repaired
       blocks' move figures.
     - README
     - met
