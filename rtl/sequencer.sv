// Wake-up and power-down sequencer of the recsdac output stage.
`timescale 1ns / 1ps

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic bias_req,
    output logic clk_en,
    output logic hold_cm,
    output logic ready
);

  localparam int WakeClocks = 64;
  localparam int SleepClocks = 8;

  typedef enum logic [1:0] {
    OFF   = 2'd0,
    WAKE  = 2'd1,
    RUN   = 2'd2,
    SLEEP = 2'd3
  } state_t;

  // EN SYNCHRONISER
  logic en_meta, en_seen;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_meta <= 1'b0;
      en_seen <= 1'b0;
    end else begin
      en_meta <= en;
      en_seen <= en_meta;
    end
  end

  // CLOCK GATE
  // In OFF only the synchroniser runs; the gate opens once EN is seen.
  state_t state, state_next;
  logic   gated_clk;

  sg13g2_lgcp_1 clock_gate (
      .GCLK(gated_clk),
      .CLK (clk),
      .GATE((state != OFF) || en_seen)
  );

  // NEXT STATE
  logic [5:0] count, count_next;

  always_comb begin
    state_next = state;
    count_next = count;
    case (state)
      OFF: if (en_seen) state_next = WAKE;
      WAKE: begin
        count_next = count + 6'd1;
        if (!en_seen) state_next = SLEEP;
        else if (count == 6'(WakeClocks - 1)) state_next = RUN;
      end
      RUN: if (!en_seen) state_next = SLEEP;
      SLEEP: begin
        count_next = count + 6'd1;
        if (en_seen) state_next = WAKE;
        else if (count == 6'(SleepClocks - 1)) state_next = OFF;
      end
      default: state_next = OFF;
    endcase
    if (state_next != state) count_next = 6'd0;
  end

  // STATE AND OUTPUT REGISTERS
  // The hold register stores the release, so every flop resets to 0.
  logic bias_q, clock_q, release_q, ready_q;

  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= OFF;
      count     <= 6'd0;
      bias_q    <= 1'b0;
      clock_q   <= 1'b0;
      release_q <= 1'b0;
      ready_q   <= 1'b0;
    end else begin
      state     <= state_next;
      count     <= count_next;
      bias_q    <= state_next != OFF;
      clock_q   <= state_next != OFF;
      release_q <= state_next == RUN;
      ready_q   <= state_next == RUN;
    end
  end

  // OUTPUT BUFFERS
  sg13g2_buf_2 bias_buffer (
      .X(bias_req),
      .A(bias_q)
  );
  sg13g2_buf_2 clock_buffer (
      .X(clk_en),
      .A(clock_q)
  );
  sg13g2_inv_2 hold_buffer (
      .Y(hold_cm),
      .A(release_q)
  );
  sg13g2_buf_2 ready_buffer (
      .X(ready),
      .A(ready_q)
  );

endmodule
