Design review
=============

The plan was reviewed twice before design, by reading only. The first round (R1 to R12) changed
the plan before any circuit existed; the second (S1 to S5) came after the first circuits. Each
finding keeps its failing case, its severity, the fix or the reason for none, and the test or run
that covers it. The results of those tests are in the review table (docs/review.md).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - The supply ramps with EN high and the sequencer wakes in P4 with the bias off, so no clock ever comes.
     - high
     - A power-on reset holds the sequencer and every level shifter until VDDL is valid; illegal states decode to reset.
     - whole (EN tied high); por_powerup at 10 us and 100 ms ramps
   * - R2
     - A0's output cannot reach M0's gate.
     - high
     - A0 drives a PMOS follower Mf, and M0 sets bn as a diode.
     - core_sequence: A0's output against its floor and ceiling at 1.0 and 1.32 V
   * - R3
     - Switching the bias loop on under A1, or off under the equalising switch, moves bn2.
     - high
     - Wake phase P0 and guard phase P4a, bias off one edge later.
     - core_sequence: bn2 before P0 and after P4a; supply (whole macro)
   * - R4
     - CI time was budgeted for one run where the lock causes about sixty.
     - medium
     - Trim and supply as single transients, faults on short benches, measured run time recorded.
     - the recorded time of one whole run and of CI
   * - R5
     - Programming cannot both converge in P1 and hold at slow_cold.
     - high
     - Mc sized from the tunnelling table at both ends, current-output programming amplifier, wide M0 units.
     - core_sequence and core_program: bn2 - bn at the end of P1, tt and slow_cold
   * - R6
     - The equalising switch leaks into bn1 in hold.
     - medium
     - Two stacked hv switches.
     - core_sequence: V(bn1) - V(bn2) in hold at fast_hot
   * - R7
     - Level shifters cannot flip at VDDL's floor.
     - high
     - Current-limited cross-coupled shifter.
     - level_up_floor at slow_cold and fast_hot
   * - R8
     - The trim residual budget missed the slow passives.
     - medium
     - T(16) = 102 ms; everything but quantisation within 0.3 %.
     - trim at every corner and under mismatch
   * - R9
     - The trimmed period had no budget; rppd's temperature slope alone uses 0.8 %.
     - medium
     - rhigh share in every resistor unit.
     - trimmed at every corner; resistor_unit at 0, 27 and 70 C
   * - R10
     - Offsets were budgeted as constants, not as their change over supply.
     - medium
     - Each offset budgeted as its change from 1.0 to 1.32 V.
     - core_sequence at 1.0, 1.2 and 1.32 V: A0 and A1 offsets
   * - R11
     - Hold power left out the level shifters and guessed the sequencer.
     - medium
     - Shares re-split; the sequencer's VDDL current measured first.
     - sequencer_leak; whole.power_nw
   * - R12
     - The droop budget missed the 240 s stretch row.
     - low
     - 5 aA per pF of Chold.
     - the model's drift from the leakage run at each corner
   * - S1
     - Mc's capacitance couples bn1 into bn2, so P1 can reach bn2 = bn with bn1 displaced, and P2 then
       steps bn2 back; droop may accumulate over refreshes.
     - high
     - None yet. The current-output amplifier removes the overshoot, but the residue of Cmc/Chold times
       bn1's offset at the end of P1 stays (stepped programming is the candidate fix).
     - core_sequence: bn2 - bn at the end of P1, after P2 and after P4a, first programming and refresh
   * - S2
     - With EN low the oscillator still runs and releasing EN near a clock edge can leave the
       sequencer in P0 or P4 with bn2 unprogrammed.
     - high
     - EN enters the POR: rst_n clamps C1, resets the latch (CLK low) and holds every level shifter at 0,
       so the bias loop is off while EN is low; the first edge after release comes half a ramp later.
     - a bench that raises EN after power-up (not built yet)
   * - S3
     - A short REFRESH pulse is lost and a long one repeats programming; REFRESH is not synchronised.
     - medium
     - An edge-catching flip-flop, cleared in P0, and a two-flip-flop synchroniser; a request during
       programming waits for P4. Minimum pulse 100 ns.
     - sequencer_tb (Icarus) and sequencer_pulse at slow_cold
   * - S4
     - The drift row, taken from a leakage run without mismatch, never sees the guard's random offset.
     - high
     - The model's leakage run forces the guard's 3-sigma offset in both polarities and reports the worse.
     - the model bench (not built yet)
   * - S5
     - Random offset of A1 and the mirror has no budget and can exhaust the trim range.
     - medium
     - Budget of 1.3 mV (3 sigma) at bn2 for A1 and the mirror together, checked by a block mismatch run.
     - a mismatch run of the hold stage (not built yet)
