// Wake-up and power-down sequencer of the recsdac output stage.
`timescale 1ns / 1ps

// The state machine sits on a rail that a thick-oxide header in the kit-cell netlist switches
// off in OFF. It is held in reset whenever it is off, so OFF is its reset state.
module sequencer_core (
    input  logic clk,
    input  logic rst_n,
    input  logic en_seen,
    output logic active,
    output logic running_q,
    output logic release_q
);

  localparam int WakeClocks = 25;  // 1.5 times the slowest start-up of the startup bench
  localparam int SleepClocks = 8;

  typedef enum logic [1:0] {
    OFF   = 2'd0,
    WAKE  = 2'd1,
    RUN   = 2'd2,
    SLEEP = 2'd3
  } state_t;

  state_t state, state_next;
  logic [5:0] count, count_next;
  logic gated_clk;

  assign active = state != OFF;

  // CLOCK GATE
  sg13g2_lgcp_1 clock_gate (
      .GCLK(gated_clk),
      .CLK (clk),
      .GATE(active || en_seen)
  );

  // NEXT STATE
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
  // BIAS_REQ and clk_en share one register, hold_cm and READY another, so that two equal
  // flops do not reach the netlist as one net under two port names.
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= OFF;
      count     <= 6'd0;
      running_q <= 1'b0;
      release_q <= 1'b0;
    end else begin
      state     <= state_next;
      count     <= count_next;
      running_q <= state_next != OFF;
      release_q <= state_next == RUN;
    end
  end

endmodule

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic bias_req,
    output logic clk_en,
    output logic hold_cm,
    output logic ready
);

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

  // POWER STATE
  // The latch changes only while CLK is low, half a clock after EN is seen, so the switched
  // rail has that half clock to come up before its reset lifts and its clamps open. On the
  // way down the core is already in OFF when the latch falls.
  logic active, powered, header_n;

  sg13g2_dllrq_1 power_latch (
      .Q      (powered),
      .D      (en_seen || active),
      .GATE_N (clk),
      .RESET_B(rst_n)
  );

  // The header's gate. The header itself is a transistor, added in the kit-cell netlist.
  (* keep *)
  sg13g2_nor2_1 header_control (
      .Y(header_n),
      .A(en_seen),
      .B(powered)
  );

  // SWITCHED STATE MACHINE
  logic running_q, release_q;

  sequencer_core core (
      .clk      (clk),
      .rst_n    (powered),
      .en_seen  (en_seen),
      .active   (active),
      .running_q(running_q),
      .release_q(release_q)
  );

  // OUTPUT CLAMPS
  // Always-on gates that hold the OFF values while the core is off, and drive the level shifters.
  sg13g2_and2_2 bias_clamp (
      .X(bias_req),
      .A(running_q),
      .B(powered)
  );
  sg13g2_and2_2 clock_clamp (
      .X(clk_en),
      .A(running_q),
      .B(powered)
  );
  sg13g2_nand2_2 hold_clamp (
      .Y(hold_cm),
      .A(release_q),
      .B(powered)
  );
  sg13g2_and2_2 ready_clamp (
      .X(ready),
      .A(release_q),
      .B(powered)
  );

endmodule
