`timescale 1ns/1ps

// demo of the real-number model: power-on, two words written and read back, power-down and
// wake-up, the same words read again. prints the access and wake-up times and PASS or FAIL.
// the timing parameters pass down to the model (iverilog -P demo_tb.T_WL_NS=1.2 ...).
module demo_tb #(
  parameter real T_WL_NS     = 1.0,
  parameter real T_SENSE_NS  = 2.5,
  parameter real T_STROBE_NS = 0.8,
  parameter real T_Q_RISE_NS = 0.6,
  parameter real T_Q_FALL_NS = 0.6,
  parameter real T_BIAS_NS   = 90.0
);

  localparam real T = 20.0;

  real         VDD = 1.8, VSS = 0.0, VDDL = 1.8, IBIAS = 40e-6;
  logic        CLK = 1'b0, RST_N = 1'bx, CE = 1'b0, WE = 1'b0, PD = 1'b0;
  logic [3:0]  A = '0;
  logic [15:0] D = '0;
  wire  [15:0] Q;
  wire         RDY;

  lst_macro #(
    .T_WL_NS(T_WL_NS), .T_SENSE_NS(T_SENSE_NS), .T_STROBE_NS(T_STROBE_NS),
    .T_Q_RISE_NS(T_Q_RISE_NS), .T_Q_FALL_NS(T_Q_FALL_NS), .T_BIAS_NS(T_BIAS_NS)
  ) dut (
    .VDD(VDD), .VSS(VSS), .VDDL(VDDL), .CLK(CLK), .RST_N(RST_N), .CE(CE), .WE(WE),
    .A(A), .D(D), .Q(Q), .PD(PD), .RDY(RDY), .IBIAS(IBIAS)
  );

  always #(T / 2) CLK = ~CLK;

  // CLK rise to the last Q edge of each read, rising and falling bits apart
  real t_rise, t_q_up, t_q_down;
  logic [15:0] q_was = '0;
  always @(posedge CLK) begin t_rise = $realtime; t_q_up = 0.0; t_q_down = 0.0; end
  always @(Q) begin
    for (int b = 0; b < 16; b++)
      if (Q[b] === 1'b1 && q_was[b] === 1'b0) t_q_up = $realtime - t_rise;
      else if (Q[b] === 1'b0 && q_was[b] === 1'b1) t_q_down = $realtime - t_rise;
    q_was = Q;
  end

  int errors = 0;
  real t_release, t_q;

  task automatic access(input logic we, input logic [3:0] a, input logic [15:0] d);
    @(negedge CLK);
    #3 CE = 1'b1; WE = we; A = a; D = d;
    @(negedge CLK);
    #3 CE = 1'b0; WE = 1'b0;
  endtask

  task automatic read(input logic [3:0] a, input logic [15:0] want, input string when);
    access(1'b0, a, 'x);
    $display("%-18s read word %2d: Q %h (expected %h), CLK to the last Q bit rising %0.3f ns, falling %0.3f ns (0: none)",
             when, a, Q, want, t_q_up, t_q_down);
    if (Q !== want) errors++;
    t_q = t_rise + ((t_q_up > t_q_down) ? t_q_up : t_q_down);
  endtask

  initial begin
    #1 RST_N = 1'b0;
    #24 RST_N = 1'b1;
    t_release = $realtime;
    wait (RDY === 1'b1);
    $display("power-on: RDY %0.1f ns after RST_N rose", $realtime - t_release);
    access(1'b1, 4'd3, 16'ha5c3);
    access(1'b1, 4'd12, 16'h5a3c);
    read(4'd3, 16'ha5c3, "awake");
    read(4'd12, 16'h5a3c, "awake");

    @(negedge CLK) #5 PD = 1'b1;
    repeat (10) @(posedge CLK);
    #5 PD = 1'b0;
    t_release = $realtime;
    // the wake-up: PD release to Q of the first read taken once RDY is high
    wait (RDY === 1'b1);
    read(4'd3, 16'ha5c3, "after power-down");
    $display("wake-up, PD release to Q of the first read: %0.1f ns", t_q - t_release);
    read(4'd12, 16'h5a3c, "after power-down");

    $display("access = T_WL %0.2f + T_SENSE %0.2f + T_STROBE %0.2f + T_Q %0.2f/%0.2f ns", T_WL_NS,
             T_SENSE_NS, T_STROBE_NS, T_Q_RISE_NS, T_Q_FALL_NS);
    if (errors == 0) $display("PASS");
    else $fatal(1, "FAIL: %0d reads wrong", errors);
    $finish;
  end

endmodule
