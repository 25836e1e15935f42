`timescale 1ns/1ps

// reset test: every input unknown at power-on, RST_N asserted; from then on each X or Z on the
// sequencer's outputs (BIAS_EN, CKEN, EN, RDY) or on the model's RDY and Q counts, on a 0.5 ns
// grid and at each change. prints reset_unknowns = N once the whole sequence has run.
// +pd_unknown leaves PD unknown after the release: the test must count unknowns then.
module reset_tb;

  localparam real T = 20.0;

  real         VDD = 1.8, VSS = 0.0, VDDL = 1.8, IBIAS = 40e-6;
  logic        CLK = 1'bx, RST_N = 1'bx, CE = 1'bx, WE = 1'bx, PD = 1'bx;
  logic [3:0]  A = 'x;
  logic [15:0] D = 'x;
  wire  [15:0] Q;
  wire         RDY;

  lst_macro dut (
    .VDD(VDD), .VSS(VSS), .VDDL(VDDL), .CLK(CLK), .RST_N(RST_N), .CE(CE), .WE(WE),
    .A(A), .D(D), .Q(Q), .PD(PD), .RDY(RDY), .IBIAS(IBIAS)
  );

  // the sequencer's own output ports
  wire [3:0] seq_out = {dut.xseq.BIAS_EN, dut.xseq.CKEN, dut.xseq.EN, dut.xseq.RDY};

  // ---------------------------------------------------------------- watch

  bit watching = 0;
  int unknowns = 0, samples = 0;

  task automatic look(input string when);
    if ((^{seq_out, RDY, Q}) === 1'bx) begin
      unknowns++;
      if (unknowns <= 20)
        $display("unknown %10.3f ns (%s): BIAS_EN CKEN EN RDY %b, RDY pin %b, Q %b",
                 $realtime, when, seq_out, RDY, Q);
    end
  endtask

  always #0.5 if (watching) begin samples++; look("grid"); end
  always @(seq_out or RDY or Q) if (watching) begin #0; look("change"); end

  // ---------------------------------------------------------------- clock

  bit clk_on = 0;
  always begin
    #(T / 2);
    if (clk_on) CLK = 1'b1;
    #(T / 2);
    if (clk_on) CLK = 1'b0;
  end

  // ---------------------------------------------------------------- steps

  logic [15:0] word [4];
  int wrong = 0, rdy_seen = 0;

  task automatic access(input logic we, input logic [3:0] a, input logic [15:0] d);
    @(negedge CLK);
    #3 CE = 1'b1; WE = we; A = a; D = d;
    @(negedge CLK);
    #3 CE = 1'b0; WE = 1'b0; A = 'x; D = 'x;
  endtask

  task automatic read_back(input string when);
    for (int a = 0; a < 4; a++) begin
      access(1'b0, a[3:0], 'x);
      if (Q !== word[a]) begin
        wrong++;
        $display("%s: word %0d read %h, written %h", when, a, Q, word[a]);
      end
    end
  endtask

  task automatic wait_ready(input string when);
    for (int n = 0; n < 40 && RDY !== 1'b1; n++) @(posedge CLK);
    if (RDY === 1'b1) rdy_seen++;
    else $display("%s: RDY not high 40 cycles after release", when);
  endtask

  initial begin
    for (int a = 0; a < 4; a++) word[a] = 16'h1234 * (a + 1) ^ 16'ha5a5;

    // power-on: the reset asserts, everything else unknown, no clock yet
    #1 RST_N = 1'b0;
    #0.001 watching = 1;
    #40 clk_on = 1;                   // the clock starts from unknown
    #22 PD = 1'b0; CE = 1'b0; WE = 1'b0;
    #23 RST_N = 1'b1;                 // 86 ns, between rises
    if ($test$plusargs("pd_unknown")) PD = 1'bx;
    wait_ready("power-on, PD low");
    for (int a = 0; a < 4; a++) access(1'b1, a[3:0], word[a]);
    read_back("after power-on");

    // a second reset with the inputs unknown again, released with PD high, then woken
    @(negedge CLK);
    #5 RST_N = 1'b0;
    #1 PD = 1'bx; CE = 1'bx; WE = 1'bx;
    #60 PD = 1'b1; CE = 1'b0; WE = 1'b0;
    #17 RST_N = 1'b1;
    #200 PD = 1'b0;
    wait_ready("reset with PD high, then release");
    read_back("after the second reset");

    watching = 0;
    $display("watched %0d grid points from 1 ns to %0.1f ns; %0d reads wrong", samples, $realtime,
             wrong);
    if ($test$plusargs("pd_unknown")) $display("self-test unknowns: %0d", unknowns);
    else if (rdy_seen == 2 && wrong == 0) $display("reset_unknowns = %0d", unknowns);
    else $display("reset test incomplete: RDY high %0d of 2 times, %0d reads wrong", rdy_seen, wrong);
    $finish;
  end

  initial begin
    #20000;
    $display("reset test incomplete: ran past 20 us");
    $finish;
  end

endmodule
