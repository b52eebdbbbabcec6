// Reset test of the sequencer: from unknown and arbitrary register contents, reset must give known
// outputs. Counts every output bit that is X or Z, at every check, while reset is held and for
// several clock edges after its release.
`timescale 1us / 1ns

module sequencer_reset_tb;

  localparam real T = 100.0;       // clock period, scaled down from 100 ms
  localparam int  TRIALS = 200;    // arbitrary register contents, after the power-up trial
  localparam int  HELD = 4;        // clock edges with reset held
  localparam int  AFTER = 10;      // clock edges after the release

  logic clk = 1'b0, rst_n = 1'b1, refresh = 1'b0;
  logic ready, bias_on, p1, guard;
  int   unknown = 0;
  int   checks = 0;
  int   seed = 20261224;           // fixed seed

  sequencer dut (.clk, .rst_n, .refresh, .ready, .bias_on, .p1, .guard);

  // every output bit that is not 0 or 1 counts once at each check
  task automatic check(string ctx);
    logic [3:0] o;
    o = {ready, bias_on, p1, guard};
    checks++;
    foreach (o[i])
      if (o[i] !== 1'b0 && o[i] !== 1'b1) begin
        unknown++;
        $display("UNKNOWN t=%0t %s: %s = %b", $time, ctx,
                 i == 3 ? "ready" : i == 2 ? "bias_on" : i == 1 ? "p1" : "guard", o[i]);
      end
  endtask

  task automatic tick();
    #(T / 2) clk = 1'b1;
    #(T / 2) clk = 1'b0;
  endtask

  // the registers as an upset or a power-up may leave them: any value, X included
  task automatic scramble(int trial);
    logic [15:0] bits;
    bits = $random(seed);
    if (trial % 4 == 0) begin
      dut.state = 3'bxxx; dut.count = 'x; dut.req_q = 1'bx; dut.req_sync = 1'bx; dut.ready = 1'bx;
    end else begin
      dut.state = bits[2:0];        // all eight codes, the illegal 010 among them
      dut.count = $random(seed);    // any count, the lock-up pattern among them
      dut.req_q = bits[3];
      dut.req_sync = bits[4];
      dut.ready = bits[5];
    end
  endtask

  // reset asserted at an arbitrary point of the cycle, held for HELD edges with refresh driven
  // unknown and pulsing, then released mid-cycle and followed for AFTER edges
  task automatic reset_cycle(string ctx);
    real at;
    at = ($unsigned($random(seed)) % 90) + 1;
    #(at) rst_n = 1'b0;
    #1 check({ctx, ", reset asserted"});
    refresh = 1'bx;
    for (int i = 0; i < HELD; i++) begin
      tick();
      check($sformatf("%s, reset held, edge %0d", ctx, i + 1));
      refresh = (i % 2) ? 1'bx : 1'b1;
    end
    refresh = 1'b0;
    #(T / 4) check({ctx, ", reset held, refresh low"});
    rst_n = 1'b1;
    #1 check({ctx, ", released"});
    for (int i = 0; i < AFTER; i++) begin
      tick();
      check($sformatf("%s, edge %0d after release", ctx, i + 1));
    end
  endtask

  initial begin
    // POWER-UP: nothing set yet, reset from the start
    #1 reset_cycle("power-up");
    // ARBITRARY CONTENTS, written between clock edges and while the clock runs
    for (int t = 1; t <= TRIALS; t++) begin
      tick();
      #(T / 4) scramble(t);
      reset_cycle($sformatf("trial %0d", t));
    end
    $display("sequencer_reset_tb: %0d checks, unknown_outputs = %0d", checks, unknown);
    $finish;
  end

endmodule
