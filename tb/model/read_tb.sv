// the model through the transistor read run's stimulus: the same clock, reset, PD release and
// accesses (from the stimulus's expectation file), Q sampled every 10 ps as a waveform dump
`timescale 1ns / 1ps

module read_tb #(
  parameter real T_WL_NS     = 1.0,
  parameter real T_SENSE_NS  = 2.5,
  parameter real T_STROBE_NS = 0.8,
  parameter real T_Q_RISE_NS = 0.6,
  parameter real T_Q_FALL_NS = 0.6,
  parameter real T_BIAS_NS   = 180.0,
  parameter real VDD         = 1.8,
  parameter real STOP_NS     = 340.0
);

  localparam real PERIOD_NS = 20.0;
  localparam real FIRST_RISE_NS = 10.0;
  localparam real SETUP_NS = 7.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        pd = 1'b1;
  logic        ce = 1'b0;
  logic        we = 1'b0;
  logic [3:0]  a = '0;
  logic [15:0] d = '0;
  wire  [15:0] q;
  wire         rdy;

  lst_macro #(
    .T_WL_NS(T_WL_NS), .T_SENSE_NS(T_SENSE_NS), .T_STROBE_NS(T_STROBE_NS),
    .T_Q_RISE_NS(T_Q_RISE_NS), .T_Q_FALL_NS(T_Q_FALL_NS), .T_BIAS_NS(T_BIAS_NS)
  ) dut (
    .VDD(VDD), .VSS(0.0), .VDDL(VDD), .CLK(clk), .RST_N(rst_n), .CE(ce), .WE(we), .A(a), .D(d),
    .Q(q), .PD(pd), .RDY(rdy), .IBIAS(40e-6)
  );

  // clock, reset and PD as the deck's sources give them
  initial begin
    #(FIRST_RISE_NS);
    forever begin
      clk = 1'b1;
      #(PERIOD_NS / 2) clk = 1'b0;
      #(PERIOD_NS / 2);
    end
  end
  initial #25.0 rst_n = 1'b1;
  initial #51.0 pd = 1'b0;

  // accesses and preload from the expectation file: "op cycle address word", in cycle order
  string file_name;
  integer channel;
  integer status;
  string line;
  string op;
  integer cycle;
  integer address;
  integer word;
  real at_ns;
  initial begin
    if (!$value$plusargs("stimulus=%s", file_name)) begin
      $display("error: no +stimulus=FILE");
      $finish(1);
    end
    channel = $fopen(file_name, "r");
    if (channel == 0) begin
      $display("error: cannot read %s", file_name);
      $finish(1);
    end
    while (!$feof(channel)) begin
      status = $fgets(line, channel);
      if (status == 0 || line.len() < 2 || line[0] == "#") continue;
      if ($sscanf(line, "%s %d %d %d", op, cycle, address, word) != 4) continue;
      if (op == "P") begin
        dut.mem[address] = word[15:0];
        continue;
      end
      at_ns = FIRST_RISE_NS + cycle * PERIOD_NS - SETUP_NS;
      if (at_ns < $realtime) begin
        $display("error: access at cycle %0d out of order", cycle);
        $finish(1);
      end
      #(at_ns - $realtime);
      ce = (op != "N");
      we = (op == "W" || op == "X");
      a = address[3:0];
      d = word[15:0];
    end
    $fclose(channel);
  end

  // waveform table, as ngspice's wrdata writes it; an unknown Q bit is written as -1 V
  integer dump;
  function automatic real level(input logic value);
    return (value === 1'b1) ? VDD : (value === 1'b0) ? 0.0 : -1.0;
  endfunction
  initial begin
    dump = $fopen("model.dat", "w");
    $fwrite(dump, "time v(vio) v(clk) v(rdy)");
    for (int bit_index = 0; bit_index < 16; bit_index++) $fwrite(dump, " v(q%0d)", bit_index);
    $fwrite(dump, "\n");
    forever begin
      $fwrite(dump, "%.5e %.3f %.3f %.3f", $realtime * 1e-9, VDD, level(clk), level(rdy));
      for (int bit_index = 0; bit_index < 16; bit_index++) $fwrite(dump, " %.3f", level(q[bit_index]));
      $fwrite(dump, "\n");
      if ($realtime >= STOP_NS) begin
        $fclose(dump);
        $finish;
      end
      #0.01;
    end
  end

endmodule
