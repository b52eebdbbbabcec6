// Phase sequencer of the sleep timer: program, equalise, guard, hold, refresh.
module sequencer (
    input  logic clk,      // timer output, rising edges, ~10 Hz
    input  logic rst_n,    // asynchronous, active low
    input  logic refresh,  // asynchronous request, rising edge
    output logic ready,
    output logic bias_on,
    output logic p1,
    output logic p2,
    output logic guard,
    output logic held
);

  // STATE ENCODING
  // Gray cycle P1 P2 P3 P4A P4 P0; every legal step flips one bit and every
  // output is a unate function of the state, so none glitches on an edge.
  // p2 is the state bit s[2] itself.
  localparam logic [2:0] RESET = 3'b000;
  localparam logic [2:0] P1    = 3'b001;  // program, 5 cycles
  localparam logic [2:0] P2    = 3'b011;  // equalise
  localparam logic [2:0] P3    = 3'b111;  // pre-hold
  localparam logic [2:0] P4A   = 3'b110;  // guard
  localparam logic [2:0] P4    = 3'b100;  // hold, 1200 cycles or refresh
  localparam logic [2:0] P0    = 3'b101;  // wake
  // 3'b010 is illegal and returns to RESET

  localparam int unsigned PROG_CYCLES = 5;
  localparam int unsigned HOLD_CYCLES = 1200;
  localparam int unsigned CW = $clog2(HOLD_CYCLES);

  logic [2:0]      state, state_nx;
  logic [CW-1:0]   cnt, cnt_nx;
  logic            wake_q;     // registered: state is P0
  logic            req_q;      // refresh edge caught
  logic [1:0]      req_sync;   // req_q on clk
  logic            req_rst_n;
  logic            clk_a, clk_b;  // buffered clock

  // CLOCK BUFFER
  // The timer's clock edge is slow (about 1 us): two kit buffers make it 5 ns at tt, 0.5 V,
  // so that threshold mismatch between flip-flops cannot skew them past a 5 ns counter path.
`ifdef SYNTHESIS
  sg13g2_buf_1 u_clk_buf1 (.A(clk), .X(clk_a));
  sg13g2_buf_2 u_clk_buf2 (.A(clk_a), .X(clk_b));
`else
  assign clk_a = clk;
  assign clk_b = clk_a;
`endif

  // REFRESH CATCH
  // Clocked by refresh itself, D high; cleared by reset and while in P0.
  // Minimum refresh pulse: 100 ns at ss 0 C, VDDL 0.45 V; 50 ns is missed (sequencer_pulse.sp).
  assign req_rst_n = rst_n & ~wake_q;

  always_ff @(posedge refresh or negedge req_rst_n)
    if (!req_rst_n) req_q <= 1'b0;
    else            req_q <= 1'b1;

  always_ff @(posedge clk_b or negedge rst_n)
    if (!rst_n) req_sync <= 2'b00;
    else        req_sync <= {req_sync[0], req_q};

  // NEXT PHASE
  always_comb begin
    case (state)
      RESET:   state_nx = P1;
      P1:      state_nx = (cnt == CW'(PROG_CYCLES - 1)) ? P2 : P1;
      P2:      state_nx = P3;
      P3:      state_nx = P4A;
      P4A:     state_nx = P4;
      P4:      state_nx = (req_sync[1] || cnt == CW'(HOLD_CYCLES - 1)) ? P0 : P4;
      P0:      state_nx = P1;
      default: state_nx = RESET;
    endcase
    // one counter: cycles spent in the present phase
    cnt_nx = (state_nx == state) ? cnt + 1'b1 : '0;
  end

  always_ff @(posedge clk_b or negedge rst_n)
    if (!rst_n) begin
      state  <= RESET;
      cnt    <= '0;
      wake_q <= 1'b0;
      ready  <= 1'b0;
    end else begin
      state  <= state_nx;
      cnt    <= cnt_nx;
      wake_q <= (state_nx == P0);
      ready  <= ready | (state_nx == P4A);
    end

  // OUTPUTS
  // Illegal states decode as RESET: bias on, nothing held.
  assign bias_on = (state != P4);
  assign p1      = (state == P1);
  assign p2      = state[2];
  assign guard   = state[2] & ~(state[1] & state[0]);
  assign held    = guard;

endmodule
