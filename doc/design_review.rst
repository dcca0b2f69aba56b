Design review
=============

The Garvane architecture was reviewed before design work by readers who had no part in it
and worked concrete cases through it by hand and with small loop models.
Every fault they could show is listed below with the fix that the architecture took
and the test or run that covers it. A second reading of the revised architecture
added cases R1 to R3. The status column says whether that test or run
exists in this repository yet.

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
     - not built
   * - 2
     - One pump code per ratio cannot hold bandwidth and phase margin
       over the corners, because Kvco inside the window spans 3.1:1.
     - fails bandwidth and phase margin
     - Count the band's gain at start-up and scale the pump code by it.
       C1/C2 about 24.
     - Model sweep of ratio, corner and lock point feeding bandwidth and
       phase margin, with a closure table in the datasheet.
     - not built
   * - 3
     - The band plan gave under 2 % overlap and a search at vmid can leave
       the lock point near the top of its band.
     - fails band overlap and large moves
     - 1/C band plan, search at vlow keeping the band that puts the lock
       point lowest, trim without frequency offset, the band_headroom row.
     - ``ring`` bench at every corner (overlap_min_pct,
       headroom_min_pct); model run of W = 127 for 255 cycles at N = 20.
     - ring bench exists; model run not built
   * - 4
     - Loss of lock at two counts in 256 misses a loop 0.3 % off
       frequency.
     - risk
     - Lost at two counts in one window or one count in two windows in a
       row.
     - cocotb and model case with a 0.3 % error: lock drops within two
       windows.
     - not built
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
     - charge log built into the settle run, no completed run yet; logic
       test exists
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
     - ``loop`` run reaches the move within 1 µs of simulated time and
       prints its CPU time.
     - presets built, the move is at 0.28 µs; behavioural run only so far
   * - 8
     - The agreement rows could not tell half the loop gain from the
       right one.
     - agreement cannot be shown
     - Excursion beyond the final phase, settling against the final
       phase, wander before the move, 60 cycles after the move.
     - Comparison fed a model with half the pump current must fail.
     - measurement exists; model not built
   * - 9
     - The two-state trim stalls when the offset of state A exceeds the
       noise, which a noiseless simulation always meets.
     - fails code error
     - Signed offset leg of ±8 LSB stepped against state A's sign.
     - Model trim with state-A offsets of ±4 ps, jitter 0 and 1 ps,
       starts of ±5 % and ±15 %.
     - not built
   * - 10
     - After the gain count the loop gain still left the window at ff and
       ss (temperature, supply and count resolution).
     - fails phase margin and bandwidth
     - Pump reference current is a fraction of vdd across a resistor of
       the filter's kind; gain counts over 2048 cycles; zero at the
       crossover over 3.5.
     - Model sweep at ff and ss with count, step, slope and supply terms
       at their extremes.
     - pump bench exists; model not built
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
     - DAC trim range on the ``dac`` bench; trim not built
   * - 13
     - The skew δ of fb1 against fb plus one VCO period is the trim's one
       remaining error.
     - removes most of the code-error margin
     - δ at most 0.35 ps at 3 sigma: identical buffers and loads, at
       least 8 fins in the retiming flops and the select.
     - Divider bench prints δ; mismatch seeds and a code-error run with δ
       at 3 sigma.
     - nominal δ on the divider bench; mismatch not built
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
     - not built
   * - R3
     - Lock is declared before the trim, so moves collide with the dither
       and the clock steps by a VCO cycle every 1.28 µs.
     - risk
     - Keep the first lock internal and assert lock and accept moves only
       after the trim and the settling at the normal residue.
     - Logic bench case that issues a move during the trim.
     - not built
