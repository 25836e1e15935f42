`timescale 1ns/1ps

// self-checking bench of the power-mode sequencer (rtl/lst_seq.sv) inside the real-number model.
// drives every sequence a user can, checks the rules of the plan's operation and ordering, and
// prints failures = N.
//
// latencies, in CLK rises, from the sequencer's structure (two-stage synchroniser on PD and BOK,
// state at CLK rise, outputs at the falling edge after it):
//   entry:   PD first taken at rise k   -> EN, RDY fall after rise k+2; CKEN, BIAS_EN after k+3
//   in wake: PD first taken at rise k   -> CKEN, BIAS_EN fall after rise k+2; RDY never rose
//   release: PD low first taken at rise j -> CKEN rises after rise max(j+2, c+1), c the rise
//            after which CKEN fell (the sequencer passes through off for at least one cycle)
//   ready:   RDY rises after rise max(w+N_WAKE+1, b+2), w the rise after which CKEN rose,
//            b the first rise that takes BOK high
//   pulses:  a PD pulse that no CLK rise takes is ignored; one that a rise takes runs the whole
//            sequence (entry, off, wake); BIAS_EN alone follows PD at once
module seq_tb;

  localparam real T = 20.0;           // clk period, ns
  localparam int  N_WAKE = 3;

  // pins
  real         VDD = 1.8, VSS = 0.0, VDDL = 1.8, IBIAS = 40e-6;
  logic        CLK = 1'b0, RST_N = 1'bx, CE = 1'b0, WE = 1'b0, PD = 1'b0;
  logic [3:0]  A = '0;
  logic [15:0] D = '0;
  wire  [15:0] Q;
  wire         RDY;

  lst_macro #(.N_WAKE(N_WAKE)) dut (
    .VDD(VDD), .VSS(VSS), .VDDL(VDDL), .CLK(CLK), .RST_N(RST_N), .CE(CE), .WE(WE),
    .A(A), .D(D), .Q(Q), .PD(PD), .RDY(RDY), .IBIAS(IBIAS)
  );

  // the sequencer's nets inside the model
  wire BIAS_EN = dut.bias_en;
  wire CKEN    = dut.cken;
  wire EN      = dut.en;
  wire BOK     = dut.bok;

  real t_se, t_q_rise, t_q_fall, t_q_min, t_q_max, t_bias;
  initial begin
    t_se     = dut.T_WL_NS + dut.T_SENSE_NS + dut.T_STROBE_NS;
    t_q_rise = t_se + dut.T_Q_RISE_NS;
    t_q_fall = t_se + dut.T_Q_FALL_NS;
    t_q_min  = (t_q_rise < t_q_fall) ? t_q_rise : t_q_fall;
    t_q_max  = (t_q_rise > t_q_fall) ? t_q_rise : t_q_fall;
    t_bias   = dut.T_BIAS_NS;
  end

  // ---------------------------------------------------------------- failures

  int failures = 0;
  int checks = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 60) $display("FAIL %10.3f ns  %s", $realtime, what);
  endtask

  task automatic expect_eq(input string what, input int got, input int want);
    checks++;
    if (got !== want) fail($sformatf("%s: rise %0d, expected %0d", what, got, want));
  endtask

  function automatic int max2(input int a, input int b);
    return (a > b) ? a : b;
  endfunction

  function automatic bit near(input real a, input real b);
    return (a - b < 0.002) && (b - a < 0.002);
  endfunction

  // ---------------------------------------------------------------- clock

  // nrise counts the rises; it moves with CLK, so every process woken by a rise reads it new
  logic clk_run = 1'b1;               // 0 parks the clock low
  int   nrise = 0;
  real  t_rise = 0.0, t_fall = 0.0;
  always begin
    #(T / 2);
    if (clk_run) begin
      nrise++;
      t_rise = $realtime;
      CLK = 1'b1;
    end
    #(T / 2);
    CLK = 1'b0;
  end

  // ---------------------------------------------------------------- event log

  // rise after which each output last moved, and when
  int  en_fall_n = -1, en_rise_n = -1, cken_fall_n = -1, cken_rise_n = -1;
  int  bias_fall_n = -1, rdy_rise_n = -1, bok_first_n = -1;
  real en_fall_t = -1, cken_fall_t = -1, cken_rise_t = -1, bias_fall_t = -1, bias_rise_t = -1;
  real rdy_rise_t = -1, bok_rise_t = -1, bok_fall_t = -1;
  int  n_en_moves = 0, n_cken_moves = 0, n_bias_moves = 0, n_bok_rises = 0;
  logic [2:0] bok_at = '0;            // BOK at the last three rises, [0] the latest
  logic en_at_rise = 1'b0;
  int  acc_last_n = -1;               // rise of the last accepted access
  real t_rst_rise = 0.0;

  always @(negedge CLK) t_fall = $realtime;

  always @(negedge EN)      begin en_fall_n = nrise;   en_fall_t = $realtime;   n_en_moves++; end
  always @(posedge EN)      begin en_rise_n = nrise;   n_en_moves++; end
  always @(negedge CKEN)    begin cken_fall_n = nrise; cken_fall_t = $realtime; n_cken_moves++; end
  always @(posedge CKEN)    begin cken_rise_n = nrise; cken_rise_t = $realtime; n_cken_moves++; end
  always @(negedge BIAS_EN) begin bias_fall_n = nrise; bias_fall_t = $realtime; n_bias_moves++; end
  always @(posedge BIAS_EN) begin bias_rise_t = $realtime; n_bias_moves++; end
  always @(posedge RDY)     begin rdy_rise_n = nrise;  rdy_rise_t = $realtime; end
  always @(posedge BOK)     begin bok_rise_t = $realtime; n_bok_rises++; end
  always @(negedge BOK)     bok_fall_t = $realtime;
  always @(posedge RST_N)   t_rst_rise = $realtime;

  // ---------------------------------------------------------------- scoreboard and traffic

  logic [15:0] exp_mem [16];
  int n_reads = 0, n_writes = 0, n_refused_reads = 0, n_refused_writes = 0, n_sweep_reads = 0;
  logic read_at_rise = 1'b0;          // a read, accepted or not, reached the clock gate open
  logic [15:0] q_moved = '0;          // Q bits moved since the last rise

  localparam int M_IDLE = 0, M_TRAFFIC = 1, M_SWEEP = 2, M_FILL = 3;
  int mode = M_IDLE;
  int sweep_a = 0;
  int seed = 7;
  int force_n = -1, force_we = 0;     // the access at rise force_n is a read (0) or a write (1)
  bit bias_lost = 0;                  // pin current lost while ready: reads answer X

  // inputs change 3 ns after CLK falls, 7 ns ahead of the rise
  logic op_sweep = 1'b0;              // the inputs set are a sweep's read

  always @(negedge CLK) begin
    #3;
    op_sweep = (mode == M_SWEEP);
    case (mode)
      M_IDLE: begin CE = 1'b0; WE = 1'b0; end
      M_TRAFFIC: begin
        CE = 1'b1;
        WE = (nrise + 1 == force_n) ? force_we[0] : $random(seed);
        A  = $random(seed);
        D  = ~exp_mem[A];             // a write that is taken changes every bit
      end
      M_SWEEP, M_FILL: begin
        CE = 1'b1;
        WE = (mode == M_FILL);
        A  = sweep_a[3:0];
        D  = {4{sweep_a[3:0]}} ^ 16'h5a3c ^ {16{nrise[0]}};
        sweep_a++;
        if (sweep_a == 16) begin sweep_a = 0; mode = M_TRAFFIC; end
      end
    endcase
  end

  task automatic check_q(input logic [15:0] want, input int a, input bit refused);
    #(t_q_max + 0.01);
    checks++;
    if (CKEN === 1'b0) begin
      if (Q !== '0) fail($sformatf("Q %h with the clock gate closed", Q));
    end else if (Q !== want)
      fail($sformatf("%s read of word %0d: Q %h, expected %h", refused ? "refused" : "accepted",
                     a, Q, want));
  endtask

  always @(posedge CLK) begin
    q_moved = '0;
    bok_at = {bok_at[1:0], BOK};
    if (bok_at[0] === 1'b1 && bok_at[1] !== 1'b1) bok_first_n = nrise;
    en_at_rise = EN;
    read_at_rise = (CKEN === 1'b1 && CE === 1'b1 && WE === 1'b0);
    if (RDY === 1'b1 && CKEN === 1'b1 && CE === 1'b1) begin
      acc_last_n = nrise;
      if (WE === 1'b1) begin
        exp_mem[A] = D;
        n_writes++;
      end else begin
        n_reads++;
        if (op_sweep) n_sweep_reads++;
        fork check_q(bias_lost ? 'x : exp_mem[A], A, 1'b0); join_none
      end
    end else if (CKEN === 1'b1 && CE === 1'b1) begin
      // refused with the clock gate open: writes change nothing, reads answer X
      if (WE === 1'b1) n_refused_writes++;
      else begin
        n_refused_reads++;
        fork check_q('x, A, 1'b1); join_none
      end
    end
  end

  // ---------------------------------------------------------------- rules, always on

  bit armed = 0;                      // after the first reset release

  // RDY only after BOK, synchronised, and the counted cycles
  always @(posedge RDY) if (armed && RST_N === 1'b1) begin
    checks++;
    if (BOK !== 1'b1 || bok_at !== 3'b111)
      fail($sformatf("RDY rose without BOK taken at the last three rises (%b)", bok_at));
    if (nrise - cken_rise_n < N_WAKE + 1)
      fail($sformatf("RDY rose %0d rises after CKEN, fewer than the counted cycles",
                     nrise - cken_rise_n));
  end

  // RDY is EN; EN only with the clock gate and the bias on; the clock gate only with the bias
  always @(RDY or EN or CKEN or BIAS_EN) if (armed) begin
    #0.001;
    if (RDY !== EN) fail($sformatf("RDY %b and EN %b differ", RDY, EN));
    if (EN === 1'b1 && (CKEN !== 1'b1 || BIAS_EN !== 1'b1))
      fail("EN high with the clock gate or the bias off");
    if (CKEN === 1'b1 && BIAS_EN !== 1'b1) fail("CKEN high with the bias off");
  end

  // EN and CKEN move only at a CLK fall, or at once with RST_N low
  always @(EN or CKEN) if (armed) begin
    checks++;
    if (RST_N !== 1'b0 && $realtime != t_fall)
      fail($sformatf("EN %b or CKEN %b moved %0.3f ns after CLK fell", EN, CKEN, $realtime - t_fall));
  end

  // the clock gate closes a whole cycle after EN: no access taken at the rise before it
  always @(negedge CKEN) if (armed && RST_N === 1'b1) begin
    checks++;
    if (en_at_rise !== 1'b0) fail("CKEN fell with EN high at the last rise");
  end
  always @(negedge BIAS_EN) if (armed && RST_N === 1'b1) begin
    #0.001;
    checks++;
    if (CKEN !== 1'b0 || EN !== 1'b0) fail("BIAS_EN fell before CKEN and EN");
    if (BOK !== 1'b0) fail("BOK still high with BIAS_EN low");
  end

  // the bias restarts as soon as PD falls; reset holds it off
  always @(negedge PD) if (armed && RST_N === 1'b1) begin
    #0.001;
    checks++;
    if (BIAS_EN !== 1'b1) fail("BIAS_EN not high at once when PD fell");
  end
  always @(posedge BIAS_EN) if (armed && RST_N !== 1'b1) fail("BIAS_EN rose with RST_N low");

  // BOK: T_BIAS after BIAS_EN with the pin current present
  real t_pin_on = 0.0;
  always @(IBIAS) if (IBIAS >= 20e-6) t_pin_on = $realtime;
  always @(posedge BOK) if (armed) begin
    checks++;
    if (BIAS_EN !== 1'b1) fail("BOK rose with BIAS_EN low");
    else if ($realtime - bias_rise_t < t_bias - 0.002 || $realtime - t_pin_on < t_bias - 0.002)
      fail($sformatf("BOK rose %0.3f ns after BIAS_EN and %0.3f ns after the pin current",
                     $realtime - bias_rise_t, $realtime - t_pin_on));
    if (IBIAS < 20e-6) fail("BOK rose without the pin current");
  end

  // Q low with the clock gate closed (power-down)
  always @(Q or CKEN) if (armed) begin
    #0.001;
    if (CKEN === 1'b0 && Q !== '0) fail($sformatf("Q %h in power-down", Q));
  end

  // Q moves once a read, at the read's access time, or to 0 as the clock gate closes
  logic [15:0] q_last = 'x;
  real dt;
  bit ok;
  always @(Q) begin
    if (armed)
      for (int b = 0; b < 16; b++)
        if (Q[b] !== q_last[b]) begin
          dt = $realtime - t_rise;
          ok = (CKEN !== 1'b1) ||
            (read_at_rise && ((Q[b] === 1'b1 && near(dt, t_q_rise)) ||
                              (Q[b] === 1'b0 && near(dt, t_q_fall)) ||
                              (Q[b] === 1'bx && near(dt, t_q_min))));
          checks++;
          if (!ok) fail($sformatf("Q[%0d] moved to %b %0.3f ns after CLK rose, outside a read",
                                  b, Q[b], dt));
          if (CKEN === 1'b1) begin
            if (q_moved[b]) fail($sformatf("Q[%0d] moved twice in one cycle", b));
            q_moved[b] = 1'b1;
          end
        end
    q_last = Q;
  end

  // no unknown on the sequencer's outputs, BOK or RDY out of reset
  always @(CLK) if (armed && RST_N === 1'b1)
    if ((^{BIAS_EN, CKEN, EN, RDY, BOK, dut.seq_rdy}) === 1'bx)
      fail($sformatf("unknown output: BIAS_EN %b CKEN %b EN %b RDY %b BOK %b",
                     BIAS_EN, CKEN, EN, RDY, BOK));

  // ---------------------------------------------------------------- sequence steps

  task automatic wait_rise(input int n);
    while (nrise < n) @(posedge CLK);
  endtask

  // PD raised off ns after a CLK rise, the access at the rise before it a write (mid-write for
  // off under T/2); k is the first rise that takes it
  task automatic enter_pd(input real off, input int in_flight_we, output int k, output real t);
    @(posedge CLK);
    force_n = nrise + 1; force_we = 1;
    @(posedge CLK);
    #(off);
    PD = 1'b1;
    t = $realtime;
    k = nrise + 1;
    force_n = k + 2; force_we = in_flight_we;
  endtask

  task automatic release_pd(input real off, output int j, output real t);
    @(posedge CLK);
    #(off);
    PD = 1'b0;
    t = $realtime;
    j = nrise + 1;
  endtask

  // entry from ready: EN after k+2, the access there taken and complete, CKEN and the bias
  // after k+3
  task automatic check_entry(input string tag, input int k, input real t);
    wait_rise(k + 4);
    #(T / 2 + 0.01);
    expect_eq({tag, ": EN fell"}, en_fall_t > t ? en_fall_n : -1, k + 2);
    expect_eq({tag, ": last access taken"}, acc_last_n >= k ? acc_last_n : -1, k + 2);
    expect_eq({tag, ": CKEN fell"}, cken_fall_t > t ? cken_fall_n : -1, k + 3);
    if (PD === 1'b1) begin
      expect_eq({tag, ": BIAS_EN fell"}, bias_fall_t > t ? bias_fall_n : -1, k + 3);
      checks++;
      if (BOK !== 1'b0) fail({tag, ": BOK high in power-down"});
    end
  endtask

  // release: CKEN after max(j+2, c+1), RDY after max(w+N_WAKE+1, b+2), then every word read
  task automatic check_wake(input string tag, input int j, input real t, input int limit);
    int c = cken_fall_n;
    int w;
    while (!(RDY === 1'b1 && rdy_rise_t > t) && nrise < j + limit) @(posedge CLK);
    #(T / 2 + 0.01);
    w = max2(j + 2, c + 1);
    expect_eq({tag, ": CKEN rose"}, cken_rise_t > t ? cken_rise_n : -1, w);
    expect_eq({tag, ": RDY rose"}, rdy_rise_t > t ? rdy_rise_n : -1,
              max2(w + N_WAKE + 1, bok_first_n + 2));
    sweep();
  endtask

  // read every word back with RDY high
  task automatic sweep;
    int start = n_sweep_reads;
    wait (sweep_a == 0);
    @(posedge CLK);
    mode = M_SWEEP;
    wait (mode == M_TRAFFIC);
    wait_rise(nrise + 2);
    #(t_q_max + 0.1);
    checks++;
    if (n_sweep_reads - start != 16)
      fail($sformatf("sweep took %0d reads of 16", n_sweep_reads - start));
  endtask

  // nothing the sequencer drives moves for n rises
  task automatic expect_still(input string tag, input int n);
    int e = n_en_moves, c = n_cken_moves, b = n_bias_moves;
    wait_rise(nrise + n);
    checks++;
    if (n_en_moves != e || n_cken_moves != c || n_bias_moves != b)
      fail($sformatf("%s: EN, CKEN or BIAS_EN moved (%0d, %0d, %0d times)", tag,
                     n_en_moves - e, n_cken_moves - c, n_bias_moves - b));
  endtask

  // inputs toggling every 7 ns, clock or no clock
  bit toggle = 0;
  always begin
    #7;
    if (toggle) begin
      CE = $random(seed); WE = $random(seed); A = $random(seed); D = $random(seed);
    end
  end

  // ---------------------------------------------------------------- sequences

  int n_seq = 0;                      // sequences run
  int k, j, moves, gap;
  real t, t2, width;
  real phases [17];

  initial begin
    for (int i = 0; i < 16; i++) phases[i] = 0.1 + 1.25 * i;
    phases[16] = 19.9;

    // power-on with PD low: reset, release between rises, fill and read back
    #1 RST_N = 1'b0;
    #44 RST_N = 1'b1;
    armed = 1;
    t = $realtime;
    j = nrise + 1;
    mode = M_TRAFFIC;
    check_wake("power-on, PD low", j, t, 40);
    wait (sweep_a == 0);
    mode = M_FILL;
    wait (mode == M_TRAFFIC);
    sweep();
    n_seq++;

    // PD raised at 17 phases of the cycle, released at as many, accesses every cycle
    for (int i = 0; i < 17; i++) begin
      enter_pd(phases[i], i % 2, k, t);
      check_entry($sformatf("entry at %0.2f ns", phases[i]), k, t);
      wait_rise(k + 8);
      release_pd(phases[16 - i], j, t2);
      check_wake($sformatf("release at %0.2f ns", phases[16 - i]), j, t2, 40);
      n_seq++;
    end

    // PD pulse that no rise takes: ignored
    @(posedge CLK); #3 PD = 1'b1; #5 PD = 1'b0;
    expect_still("PD pulse between rises", 12);
    sweep();
    n_seq++;

    // PD pulse that one rise takes: the whole sequence, the bias kept on
    @(posedge CLK); #15 PD = 1'b1; k = nrise + 1; t = $realtime; #10 PD = 1'b0; t2 = $realtime;
    j = k + 1;
    check_entry("PD pulse over one rise", k, t);
    expect_eq("PD pulse over one rise: BIAS_EN kept", bias_fall_t > t ? bias_fall_n : -1, -1);
    check_wake("PD pulse over one rise", j, t2, 40);
    n_seq++;

    // release while draining, taken at k+2, k+3 and k+4 (the last after the bias fell)
    for (int d = 2; d <= 4; d++) begin
      enter_pd(5.0, 0, k, t);
      wait_rise(k + d - 1);
      #(T / 2 + 5.0) PD = 1'b0;
      t2 = $realtime;
      j = k + d;
      check_entry($sformatf("release taken at k+%0d: entry", d), k, t);
      check_wake($sformatf("release taken at k+%0d", d), j, t2, 40);
      n_seq++;
    end

    // in power-down: a low PD pulse between rises is ignored, BIAS_EN alone follows it
    enter_pd(5.0, 1, k, t);
    check_entry("before low pulses", k, t);
    wait_rise(k + 6);
    @(posedge CLK); #3 PD = 1'b0; #5 PD = 1'b1;
    #0.01;
    checks++;
    if (BIAS_EN !== 1'b0) fail("BIAS_EN still high after a low PD pulse in power-down");
    expect_still("low PD pulse between rises", 12);
    checks++;
    if (BOK !== 1'b0 || RDY !== 1'b0) fail("BOK or RDY rose on a low PD pulse");
    n_seq++;

    // in power-down: a low PD pulse that one rise takes opens the clock gate for one cycle
    @(posedge CLK); #15 PD = 1'b0; j = nrise + 1; #10 PD = 1'b1;
    wait_rise(j + 8);
    expect_eq("low PD pulse over one rise: CKEN rose", cken_rise_n, j + 2);
    expect_eq("low PD pulse over one rise: CKEN fell", cken_fall_n, j + 3);
    expect_eq("low PD pulse over one rise: BIAS_EN fell", bias_fall_n, j + 3);
    checks++;
    if (rdy_rise_t > t || BOK !== 1'b0) fail("RDY or BOK rose on a low PD pulse");
    n_seq++;

    // BOK late: pin absent at release, the wake count done, 2 us without RDY
    IBIAS = 0.0;
    release_pd(8.0, j, t);
    wait_rise(j + 100);
    expect_eq("pin absent: CKEN rose", cken_rise_t > t ? cken_rise_n : -1, j + 2);
    checks++;
    if (rdy_rise_t > t || BOK !== 1'b0) fail("RDY or BOK rose with the pin absent");
    // a pin current under half the nominal is absent too
    IBIAS = 16e-6;
    wait_rise(nrise + 50);
    checks++;
    if (rdy_rise_t > t || BOK !== 1'b0) fail("RDY or BOK rose with 16 uA at the pin");
    // the pin current arrives: BOK T_BIAS later, RDY two rises after the rise that takes it
    #3.7 IBIAS = 40e-6;
    t2 = $realtime;
    while (!(RDY === 1'b1 && rdy_rise_t > t) && nrise < j + 200) @(posedge CLK);
    #(T / 2 + 0.01);
    checks++;
    if (!near(bok_rise_t - t2, t_bias)) fail($sformatf("BOK %0.3f ns after the pin", bok_rise_t - t2));
    expect_eq("pin late: RDY rose", rdy_rise_t > t ? rdy_rise_n : -1, bok_first_n + 2);
    sweep();
    n_seq++;

    // pin lost while ready: BOK holds itself and the sequencer keeps RDY; reads answer X until
    // the bias has had T_BIAS with the pin back, writes are taken
    @(posedge CLK); #4 IBIAS = 0.0; bias_lost = 1;
    wait_rise(nrise + 12);
    checks++;
    if (RDY !== 1'b1 || BOK !== 1'b1) fail("pin lost while ready: RDY or BOK fell");
    mode = M_IDLE;
    IBIAS = 40e-6;
    #(t_bias + 2 * T);
    bias_lost = 0;
    mode = M_TRAFFIC;
    sweep();
    n_seq++;

    // pin absent, then PD again in the wake count: back to off, RDY never high
    enter_pd(5.0, 0, k, t);
    check_entry("before the absent pin", k, t);
    IBIAS = 0.0;
    release_pd(12.0, j, t);
    wait_rise(j + 20);
    @(posedge CLK); #6 PD = 1'b1; k = nrise + 1; t2 = $realtime;
    wait_rise(k + 4);
    expect_eq("PD in the wake count: CKEN fell", cken_fall_t > t2 ? cken_fall_n : -1, k + 2);
    expect_eq("PD in the wake count: BIAS_EN fell", bias_fall_t > t2 ? bias_fall_n : -1, k + 2);
    checks++;
    if (rdy_rise_t > t) fail("RDY rose with the pin absent");
    IBIAS = 40e-6;
    release_pd(2.0, j, t);
    check_wake("release after the absent pin", j, t, 40);
    n_seq++;

    // clock parked low five cycles after PD rose, inputs toggling; restarted in power-down
    enter_pd(4.0, 1, k, t);
    wait_rise(k + 4);
    clk_run = 1'b0;
    @(negedge CLK);
    mode = M_IDLE;
    toggle = 1;
    expect_eq("park: CKEN fell", cken_fall_n, k + 3);
    expect_eq("park: BIAS_EN fell", bias_fall_n, k + 3);
    moves = n_en_moves + n_cken_moves + n_bias_moves;
    #1000;
    checks++;
    if (n_en_moves + n_cken_moves + n_bias_moves != moves || BOK !== 1'b0 || Q !== '0)
      fail("park: an output moved or stayed high with the clock stopped");
    toggle = 0;
    #3;
    clk_run = 1'b1;
    mode = M_TRAFFIC;
    expect_still("park: clock restarted in power-down", 6);
    release_pd(9.0, j, t);
    check_wake("after the park", j, t, 40);
    n_seq++;

    // clock parked, PD released while it is stopped: the bias starts at once, BOK comes, the
    // sequencer waits for the clock
    enter_pd(11.0, 0, k, t);
    wait_rise(k + 4);
    clk_run = 1'b0;
    @(negedge CLK);
    mode = M_IDLE;
    toggle = 1;
    #300 PD = 1'b0;
    t = $realtime;
    #400;
    checks++;
    if (BIAS_EN !== 1'b1 || BOK !== 1'b1 || CKEN !== 1'b0 || RDY !== 1'b0)
      fail("release with the clock stopped: BIAS_EN and BOK high, CKEN and RDY low expected");
    toggle = 0;
    #3;
    clk_run = 1'b1;
    mode = M_TRAFFIC;
    j = nrise + 1;
    check_wake("release with the clock stopped", j, t, 40);
    n_seq++;

    // RST_N mid-operation, at several phases and widths: everything off at once, then a whole
    // wake-up; the data stay
    foreach (phases[i]) if (i % 4 == 1) begin
      @(posedge CLK);
      #(phases[i]) RST_N = 1'b0;
      #0.001;
      checks++;
      if (BIAS_EN !== 1'b0 || CKEN !== 1'b0 || EN !== 1'b0 || RDY !== 1'b0 || BOK !== 1'b0 ||
          Q !== '0)
        fail($sformatf("RST_N at %0.2f ns: outputs not all low at once", phases[i]));
      #(7.0 + 9.0 * i);
      RST_N = 1'b1;
      t = $realtime;
      j = nrise + 1;
      cken_fall_n = -1;
      check_wake($sformatf("after RST_N at %0.2f ns", phases[i]), j, t, 40);
      n_seq++;
    end

    // RST_N in the wake count and in the drain cycle
    enter_pd(5.0, 0, k, t);
    check_entry("before RST_N in the wake count", k, t);
    release_pd(5.0, j, t);
    wait_rise(j + 4);
    #13 RST_N = 1'b0;
    #20 RST_N = 1'b1;
    t = $realtime;
    j = nrise + 1;
    cken_fall_n = -1;
    check_wake("RST_N in the wake count", j, t, 40);
    enter_pd(5.0, 1, k, t);
    wait_rise(k + 2);
    #12 RST_N = 1'b0;
    #0.001;
    checks++;
    if (CKEN !== 1'b0 || BIAS_EN !== 1'b0) fail("RST_N in the drain cycle: CKEN or BIAS_EN high");
    #7 RST_N = 1'b1;
    expect_still("RST_N released with PD high", 10);
    checks++;
    if (BIAS_EN !== 1'b0 || CKEN !== 1'b0) fail("RST_N released with PD high: not off");
    release_pd(14.0, j, t);
    check_wake("release after RST_N in the drain cycle", j, t, 40);
    n_seq += 2;

    // random PD pulses and RST_N pulses with accesses every cycle; the rules above hold
    for (int r = 0; r < 150; r++) begin
      gap = 1 + ($unsigned($random(seed)) % 12);
      width = 0.5 + ($unsigned($random(seed)) % 3000) / 10.0;
      wait_rise(nrise + gap);
      #(0.053 + ($unsigned($random(seed)) % 1990) / 100.0);
      if (r % 37 == 36) begin
        RST_N = 1'b0; #(width / 10) RST_N = 1'b1;
      end else begin
        PD = ~PD; #(width) PD = ~PD;
      end
    end
    PD = 1'b0;
    wait_rise(nrise + 40);
    checks++;
    if (RDY !== 1'b1) fail("not ready 40 rises after the random pulses");
    else sweep();
    n_seq++;

    // the bench ran what it meant to
    checks++;
    if (n_seq != 37) fail($sformatf("%0d sequences run, 37 meant", n_seq));
    if (n_refused_reads == 0 || n_refused_writes == 0) fail("no refused access");

    $display("sequences %0d, checks %0d, reads %0d (%0d in sweeps), writes %0d, refused reads %0d, refused writes %0d",
             n_seq, checks, n_reads, n_sweep_reads, n_writes, n_refused_reads, n_refused_writes);
    $display("failures = %0d", failures);
    $finish;
  end

  // a bench that hangs is a failure, not a silence
  initial begin
    #200000;
    $display("FAIL the bench ran past 200 us");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
