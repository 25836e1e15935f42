// power-mode sequencer of the LEAST macro
module lst_seq #(
  parameter int N_WAKE = 3
) (
  input  logic CLK,
  input  logic RST_N,
  input  logic PD,
  input  logic BOK,
  output logic BIAS_EN,
  output logic CKEN,
  output logic EN,
  output logic RDY
);

  typedef enum logic [1:0] {OFF = 2'd0, WAKE = 2'd1, ON = 2'd2, DRAIN = 2'd3} state_t;

  state_t     state;
  logic [1:0] pd_sync;
  logic [1:0] bok_sync;
  logic [1:0] count;
  logic       awake;
  logic       enable;

  // synchronisers
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      pd_sync  <= 2'b11;
      bok_sync <= 2'b00;
    end else begin
      pd_sync  <= {pd_sync[0], PD};
      bok_sync <= {bok_sync[0], BOK};
    end
  end

  // state and wake count
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      state <= OFF;
      count <= '0;
    end else begin
      case (state)
        OFF: begin
          count <= '0;
          if (!pd_sync[1]) state <= WAKE;
        end
        WAKE: begin
          if (pd_sync[1]) begin
            state <= OFF;
          end else if (count == 2'(N_WAKE)) begin
            if (bok_sync[1]) state <= ON;
          end else begin
            count <= count + 2'd1;
          end
        end
        ON:
          if (pd_sync[1]) state <= DRAIN;
        default:
          state <= OFF;
      endcase
    end
  end

  // outputs change at the falling edge, so the macro's latches that close at CLK rise see them
  // steady; the access accepted at the edge that starts DRAIN still completes
  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      awake  <= 1'b0;
      enable <= 1'b0;
    end else begin
      awake  <= (state != OFF);
      enable <= (state == ON);
    end
  end

  // the bias restarts as soon as PD falls, ahead of the synchronised release; reset holds it off,
  // so a power-on with PD low starts the bias from its power-down state, as a wake-up does
  assign BIAS_EN = awake | (~PD & RST_N);
  assign CKEN    = awake;
  assign EN      = enable;
  assign RDY     = enable;

endmodule
