// Self-checking RTL bench of the sequencer: phases, refresh cases, reset and illegal states.
`timescale 1us / 1ns

module sequencer_tb;

  localparam real T = 100.0;  // clock period, scaled down from 100 ms

  logic clk = 1'b0, rst_n = 1'b0, refresh = 1'b0;
  logic ready, bias_on, p1, guard;
  int   failures = 0;
  int   edges = 0;

  sequencer dut (.clk, .rst_n, .refresh, .ready, .bias_on, .p1, .guard);

  // PHASE TABLE: {bias_on, p1, guard}
  typedef enum {RST, W0, PR1, EQ2, PH3, G4A, H4} ph_t;
  function automatic logic [2:0] vec(ph_t ph);
    case (ph)
      RST: return 3'b100;
      W0:  return 3'b101;
      PR1: return 3'b110;
      EQ2: return 3'b100;
      PH3: return 3'b100;
      G4A: return 3'b101;
      H4:  return 3'b001;
    endcase
  endfunction

  function automatic logic [2:0] outs();
    return {bias_on, p1, guard};
  endfunction

  task automatic fail(string what);
    failures++;
    $display("FAIL t=%0t edge %0d: %s", $time, edges, what);
  endtask

  task automatic check(ph_t ph, logic rdy, string ctx);
    if ((^{outs(), ready}) === 1'bx)
      fail($sformatf("%s: X on outputs %b ready %b", ctx, outs(), ready));
    else if (outs() !== vec(ph) || ready !== rdy)
      fail($sformatf("%s: want %s %b ready %b, got %b ready %b",
                     ctx, ph.name(), vec(ph), rdy, outs(), ready));
  endtask

  // one rising edge, then sample mid-cycle
  task automatic tick();
    #(T / 2) clk = 1'b1;
    edges++;
    #(T / 2) clk = 1'b0;
  endtask

  // N cycles in phase PH, checked after each edge
  task automatic expect_phase(ph_t ph, int n, logic rdy, string ctx);
    for (int i = 0; i < n; i++) begin
      tick();
      check(ph, rdy, $sformatf("%s %s %0d/%0d", ctx, ph.name(), i + 1, n));
    end
  endtask

  task automatic pulse(real width);
    refresh = 1'b1;
    #(width) refresh = 1'b0;
  endtask

  task automatic reset();
    rst_n = 1'b0;
    #(T / 4);
    check(RST, 1'b0, "in reset");
    #(T / 4) rst_n = 1'b1;
    check(RST, 1'b0, "after reset");
  endtask

  // program sequence from P1 to P4a
  task automatic programming(string ctx, logic rdy = 1'b1);
    expect_phase(PR1, 5, rdy, ctx);
    expect_phase(EQ2, 1, rdy, ctx);
    expect_phase(PH3, 1, rdy, ctx);
    expect_phase(G4A, 1, 1'b1, ctx);
  endtask

  function automatic logic onehot0(logic [2:0] v);
    return (v & (v - 3'd1)) == 3'd0;
  endfunction

  // GRAY CHECK: one state bit at most per edge, except illegal to RESET
  logic [2:0] last;
  always @(posedge clk) begin
    last = dut.state;
    #1;
    if (rst_n && last != 3'b010 && !onehot0(last ^ dut.state))
      fail($sformatf("state %b -> %b flips more than one bit", last, dut.state));
  end

  initial begin
    // POWER-UP IN P4 (no reset yet): reset must win at once
    #1 rst_n = 1'b1;
    force dut.state = 3'b100;
    #1 release dut.state;
    if (bias_on !== 1'b0) fail("forced P4 does not decode as hold");
    rst_n = 1'b0;
    #1 check(RST, 1'b0, "reset from forced P4");

    // FIRST PROGRAMMING
    reset();
    programming("first", 1'b0);
    expect_phase(H4, 1200, 1'b1, "first hold");
    expect_phase(W0, 1, 1'b1, "timeout wake");
    programming("timeout");

    // SHORT PULSE DURING P4: one more hold cycle (synchroniser), then P0
    expect_phase(H4, 10, 1'b1, "hold before pulse");
    #(T / 4) pulse(0.001);
    expect_phase(H4, 1, 1'b1, "hold, request in synchroniser");
    expect_phase(W0, 1, 1'b1, "short pulse wake");
    programming("short pulse");

    // REQUEST JUST BEFORE AND JUST AFTER AN EDGE: one synchroniser stage, so P0 follows at the
    // second or third edge
    expect_phase(H4, 3, 1'b1, "hold before late pulse");
    #(T / 2 - 2) pulse(1.0);
    expect_phase(H4, 1, 1'b1, "pulse 1 ns before the edge");
    expect_phase(W0, 1, 1'b1, "wake after a late pulse");
    programming("late pulse");
    expect_phase(H4, 3, 1'b1, "hold before early pulse");
    #(T / 2) clk = 1'b1;
    edges++;
    #1 pulse(1.0);
    #(T / 2 - 2) clk = 1'b0;
    check(H4, 1'b1, "pulse 1 ns after the edge");
    expect_phase(H4, 1, 1'b1, "early pulse in the synchroniser");
    expect_phase(W0, 1, 1'b1, "wake after an early pulse");
    programming("early pulse");

    // PULSE DURING P1: waits, P4 lasts one cycle
    expect_phase(H4, 5, 1'b1, "hold");
    pulse(1.0);
    expect_phase(H4, 1, 1'b1, "hold, request in synchroniser");
    expect_phase(W0, 1, 1'b1, "wake");
    expect_phase(PR1, 2, 1'b1, "P1 before pulse");
    pulse(T / 10);
    expect_phase(PR1, 3, 1'b1, "P1 after pulse");
    expect_phase(EQ2, 1, 1'b1, "waiting");
    expect_phase(PH3, 1, 1'b1, "waiting");
    expect_phase(G4A, 1, 1'b1, "waiting");
    expect_phase(H4, 1, 1'b1, "pending request");
    expect_phase(W0, 1, 1'b1, "pending wake");
    programming("pending");
    expect_phase(H4, 1200, 1'b1, "full hold after pending refresh");
    expect_phase(W0, 1, 1'b1, "timeout wake");
    programming("timeout");

    // HELD HIGH: exactly one refresh
    expect_phase(H4, 3, 1'b1, "hold");
    #(T / 4) refresh = 1'b1;
    expect_phase(H4, 1, 1'b1, "held high, synchroniser");
    expect_phase(W0, 1, 1'b1, "held high wake");
    programming("held high");
    expect_phase(H4, 1200, 1'b1, "held high, full hold");
    expect_phase(W0, 1, 1'b1, "held high, timeout wake");
    programming("held high, timeout");
    refresh = 1'b0;

    // PULSE DURING P0: merged into the refresh under way
    expect_phase(H4, 4, 1'b1, "hold");
    pulse(1.0);
    expect_phase(H4, 1, 1'b1, "synchroniser");
    expect_phase(W0, 1, 1'b1, "wake");
    #(T / 4) pulse(1.0);
    programming("pulse in P0");
    expect_phase(H4, 1200, 1'b1, "pulse in P0 merged, full hold");
    expect_phase(W0, 1, 1'b1, "timeout wake");

    // RESET IN P1: ready falls, no wake phase after it
    expect_phase(PR1, 2, 1'b1, "P1");
    reset();
    programming("after reset", 1'b0);
    expect_phase(H4, 3, 1'b1, "hold");

    // RESET IN P4, MID-COUNT: the counter starts again from zero, so P1 and the next hold are full.
    // After 700 hold edges the count ends in 0111, which would end P1 at its second edge if kept.
    expect_phase(H4, 697, 1'b1, "hold before reset");
    reset();
    programming("after reset in P4", 1'b0);
    expect_phase(H4, 1200, 1'b1, "full hold after reset in P4");
    expect_phase(W0, 1, 1'b1, "timeout wake after reset in P4");
    programming("after reset in P4, timeout");
    expect_phase(H4, 3, 1'b1, "hold");

    // ILLEGAL STATE: decodes as reset, returns to RESET, then P1
    #(T / 4) force dut.state = 3'b010;
    #1 release dut.state;
    check(RST, 1'b1, "illegal state");
    expect_phase(RST, 1, 1'b1, "illegal to RESET");
    expect_phase(PR1, 5, 1'b1, "after illegal");
    expect_phase(EQ2, 1, 1'b1, "after illegal");
    expect_phase(PH3, 1, 1'b1, "after illegal");
    expect_phase(G4A, 1, 1'b1, "after illegal");

    // COUNTER LOCK-UP (all ones) IN P4: the hold ends at the next edge
    expect_phase(H4, 7, 1'b1, "hold before upset");
    #(T / 4) force dut.count = '1;
    #1 release dut.count;
    expect_phase(W0, 1, 1'b1, "lock-up ends the hold");
    programming("after lock-up");
    expect_phase(H4, 1200, 1'b1, "full hold after lock-up");
    expect_phase(W0, 1, 1'b1, "timeout wake");
    expect_phase(PR1, 1, 1'b1, "P1");

    // REFRESH DURING RESET: caught by nothing
    rst_n = 1'b0;
    #(T / 4) pulse(1.0);
    #(T / 4) rst_n = 1'b1;
    programming("refresh in reset", 1'b0);
    expect_phase(H4, 5, 1'b1, "no request after reset");

    $display("sequencer_tb: %0d edges, failures = %0d", edges, failures);
    $finish;
  end

endmodule
