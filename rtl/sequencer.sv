// Phase sequencer of the sleep timer: program, equalise, guard, hold, refresh.
module sequencer (
    input  logic clk,      // timer output, rising edges, ~10 Hz
    input  logic rst_n,    // asynchronous, active low
    input  logic refresh,  // asynchronous request, rising edge
    output logic ready,
    output logic bias_on,
    output logic p1,
    output logic guard     // also the ramp's held select
);

  // STATE ENCODING
  // Gray cycle P1 P2 P3 P4A P4 P0; every legal step flips one bit and every
  // output is a unate function of the state, so none glitches on an edge.
  localparam logic [2:0] RESET = 3'b000;
  localparam logic [2:0] P1    = 3'b001;  // program, 5 cycles
  localparam logic [2:0] P2    = 3'b011;  // equalise
  localparam logic [2:0] P3    = 3'b111;  // pre-hold
  localparam logic [2:0] P4A   = 3'b110;  // guard
  localparam logic [2:0] P4    = 3'b100;  // hold, 1200 cycles or refresh
  localparam logic [2:0] P0    = 3'b101;  // wake
  // 3'b010 is illegal and returns to RESET

  // COUNTER PATTERNS
  // 11-bit LFSR, taps 11, 4, 2, 1, XNOR feedback, from all zeros. Step 4 is the first with
  // bit 3 set. Step 1199 is the first with every bit of HOLD_MASK set; the lock-up state
  // (all ones) matches it too, so an upset counter still ends the hold.
  localparam logic [10:0] HOLD_MASK = 11'b010_1111_1111;

  logic [2:0]  state, state_nx;
  logic [10:0] count;
  logic        counting;   // P1 or P4; the counter is held at zero in every other phase
  logic        prog_done, hold_done;
  logic        wake;       // state is P0
  logic        req_q;      // refresh edge caught
  logic        req_sync;   // req_q on clk
  logic        req_rst_n;
  logic        clk_b;      // buffered clock

  // CLOCK BUFFER
  // The timer's clock edge is slow (about 1 us): one kit buffer sharpens it for every flip-flop.
`ifdef SYNTHESIS
  sg13g2_buf_1 u_clk_buf (.A(clk), .X(clk_b));
`else
  assign clk_b = clk;
`endif

  // REFRESH CATCH
  // Clocked by refresh itself, D high; cleared by reset and while in P0.
  assign wake      = (state == P0);
  assign req_rst_n = rst_n & ~wake;

  always_ff @(posedge refresh or negedge req_rst_n)
    if (!req_rst_n) req_q <= 1'b0;
    else            req_q <= 1'b1;

  // one stage: the request is used a full clock period (100 ms) after it is sampled
  always_ff @(posedge clk_b or negedge rst_n)
    if (!rst_n) req_sync <= 1'b0;
    else        req_sync <= req_q;

  // CYCLE COUNTER
  // Cleared asynchronously by the phase decode; the state does not change inside P1 or P4, so
  // counting never glitches low while a count is under way.
  assign counting = (state == P1) || (state == P4);

  always_ff @(posedge clk_b or negedge counting)
    if (!counting) count <= '0;
    else           count <= {count[9:0], ~(count[10] ^ count[3] ^ count[1] ^ count[0])};

  assign prog_done = count[3];
  assign hold_done = &(count | ~HOLD_MASK);

  // NEXT PHASE
  always_comb
    case (state)
      RESET:   state_nx = P1;
      P1:      state_nx = prog_done ? P2 : P1;
      P2:      state_nx = P3;
      P3:      state_nx = P4A;
      P4A:     state_nx = P4;
      P4:      state_nx = (req_sync || hold_done) ? P0 : P4;
      P0:      state_nx = P1;
      default: state_nx = RESET;
    endcase

  always_ff @(posedge clk_b or negedge rst_n)
    if (!rst_n) begin
      state <= RESET;
      ready <= 1'b0;
    end else begin
      state <= state_nx;
      // state[2] is first set in P3, so READY rises with P4A
      ready <= ready | state[2];
    end

  // OUTPUTS
  // Illegal states decode as RESET: bias on, nothing held.
  assign bias_on = (state != P4);
  assign p1      = (state == P1);
  assign guard   = state[2] & ~(state[1] & state[0]);

endmodule
