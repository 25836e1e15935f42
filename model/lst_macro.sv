`timescale 1ns/1ps

// real-number model of the LEAST macro: 16 words x 16 bits, one port, power-down with retention.
// pins as cells/lst_macro.sp; supplies in volts and IBIAS in amperes as real inputs.
// the sequencer is rtl/lst_seq.sv itself.
//
// access = T_WL_NS + T_SENSE_NS + T_STROBE_NS + T_Q_RISE_NS (or T_Q_FALL_NS)
// wake   = synchroniser + N_WAKE counted cycles (lst_seq) and BOK, T_BIAS_NS after BIAS_EN
module lst_macro #(
  // defaults near the plan's budget; the model bench sets each from block runs at its corner
  parameter real T_WL_NS     = 1.0,   // clk rise to the selected read wordline at 50 %
  parameter real T_SENSE_NS  = 2.5,   // wordline to the comparator's read-1 decision
  parameter real T_STROBE_NS = 0.8,   // decision to se; below 0 a read-1 misses
  parameter real T_Q_RISE_NS = 0.6,   // se to q rising at 50 %, latch and q driver
  parameter real T_Q_FALL_NS = 0.6,   // se to q falling at 50 %
  parameter real T_BIAS_NS   = 90.0,  // bias enable to bok, pin current present
  parameter real IBIAS_MIN_A = 20e-6, // half the nominal 40 ua
  parameter real V_MIN_V     = 1.62,  // supply range of the specification
  parameter real V_MAX_V     = 1.98,
  parameter int  N_WAKE      = 3
) (
  input  real         VDD,
  input  real         VSS,
  input  real         VDDL,
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        CE,
  input  logic        WE,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  output logic [15:0] Q,
  input  logic        PD,
  output logic        RDY,
  input  real         IBIAS
);

  localparam real T_SE_NS = T_WL_NS + T_SENSE_NS + T_STROBE_NS;  // clk rise to se

  // supplies and pin
  logic vdd_ok, vddl_ok, pin_ok;
  assign vdd_ok  = (VDD - VSS >= V_MIN_V) && (VDD - VSS <= V_MAX_V);
  assign vddl_ok = (VDDL - VSS >= V_MIN_V) && (VDDL - VSS <= V_MAX_V);
  assign pin_ok  = (IBIAS >= IBIAS_MIN_A);

  // sequencer on vddl
  logic bok, seq_bias_en, seq_cken, seq_en, seq_rdy;
  logic bias_en, cken, en;

  lst_seq #(.N_WAKE(N_WAKE)) xseq (
    .CLK(CLK), .RST_N(RST_N), .PD(PD), .BOK(bok),
    .BIAS_EN(seq_bias_en), .CKEN(seq_cken), .EN(seq_en), .RDY(seq_rdy)
  );

  assign bias_en = vddl_ok ? seq_bias_en : 1'bx;
  assign cken    = vddl_ok ? seq_cken    : 1'bx;
  assign en      = vddl_ok ? seq_en      : 1'bx;
  assign RDY     = vddl_ok ? seq_rdy     : 1'bx;

  // bias: bok rises T_BIAS_NS after the enable with the pin current present, then holds itself;
  // it falls with the enable
  logic bias_up;
  assign #(T_BIAS_NS, 0) bias_up = bias_en & pin_ok & vdd_ok;

  always @(bias_up or bias_en)
    if (bias_en !== 1'b1) bok = bias_en;
    else if (bias_up === 1'b1) bok = 1'b1;

  // array; the model keeps no data outside the supply range
  logic [15:0] mem [16];

  always @(vdd_ok)
    if (!vdd_ok) for (int w = 0; w < 16; w++) mem[w] = 'x;

  // the words an address may reach: those that match it in its known bits
  function automatic logic reaches(input logic [3:0] a, input int w);
    for (int i = 0; i < 4; i++)
      if ((a[i] === 1'b0 || a[i] === 1'b1) && a[i] !== w[i]) return 1'b0;
    return 1'b1;
  endfunction

  // write: a sure write to a known word stores D; any other write spoils every word that it
  // may reach in the bits that D would change
  task automatic store(input logic [3:0] a, input logic [15:0] d, input logic sure);
    if (sure && (^a) !== 1'bx) mem[a] = d;
    else
      for (int w = 0; w < 16; w++)
        if (reaches(a, w))
          for (int b = 0; b < 16; b++)
            if (mem[w][b] !== d[b]) mem[w][b] = 1'bx;
  endtask

  // data-out latch: takes the column outputs at se, cleared while cken (qen) is low
  logic [15:0] qlat;
  int unsigned rd_tag = 0;

  task automatic land(input logic [15:0] mask, input logic [15:0] v, input real d,
                      input int unsigned tag);
    #(d);
    if (tag == rd_tag) qlat = (qlat & ~mask) | (v & mask);
  endtask

  task automatic sense(input logic [15:0] v);
    logic [15:0] r, f, u;
    for (int b = 0; b < 16; b++) begin
      r[b] = (v[b] === 1'b1);
      f[b] = (v[b] === 1'b0);
      u[b] = !r[b] && !f[b];
    end
    rd_tag++;
    fork
      land(r, v, T_SE_NS + T_Q_RISE_NS, rd_tag);
      land(f, v, T_SE_NS + T_Q_FALL_NS, rd_tag);
      land(u, v, T_SE_NS + ((T_Q_RISE_NS < T_Q_FALL_NS) ? T_Q_RISE_NS : T_Q_FALL_NS), rd_tag);
    join_none
  endtask

  always @(cken)
    if (cken !== 1'b1) begin
      rd_tag++;
      qlat = qlat & {16{cken}};
    end

  // access at clk rise: the input latches close on CE, WE, A, D and EN; the clock gate passes
  // the rise only with cken
  logic acc;
  logic [15:0] word;

  always @(posedge CLK) begin
    acc = en & cken & CE & (CLK === 1'b1 ? 1'b1 : 1'bx) & (vdd_ok ? 1'b1 : 1'bx);
    if (acc !== 1'b0) begin
      if (WE !== 1'b0) store(A, D, (acc === 1'b1) && (WE === 1'b1));
      if (WE !== 1'b1) begin
        if (acc === 1'b1 && WE === 1'b0 && (^A) !== 1'bx) begin
          word = mem[A];
          // strobe before the decision: the latch keeps the comparator's precharged 0
          if (T_STROBE_NS < 0.0) word = '0;
          // no bias current (pin lost while ready): no answer
          if (bias_up !== 1'b1) word = 'x;
          sense(word);
        end else
          sense('x);
      end
    end else if (cken !== 1'b0 && CE !== 1'b0 && WE !== 1'b1)
      // read refused with the clock gate open (rdy low): no answer
      sense('x);
  end

  // q driver gated by qen
  assign Q = vdd_ok ? (qlat & {16{cken}}) : 'x;

endmodule
