// Wake-up sequencer that enables the bias line, then CMFB, then releases the detectors.
`timescale 1ns / 1ps

module sequencer #(
    parameter int BIAS_CLOCKS   = 25,  // bias loops and VCM settle in about 460 ns
    parameter int CMFB_CLOCKS   = 20,  // tap 8 common mode settles in about 370 ns
    parameter int SETTLE_CLOCKS = 40   // envelope RC to within 10% at slow
) (
    input  logic CLK,
    input  logic PD,
    output logic BIAS_EN,
    output logic CMFB_EN,
    output logic DET_RST,
    output logic READY
);

  // STATE CODES
  // Neighbouring states differ in one bit, which keeps multi-bit races out of the output decode.
  localparam logic [2:0] S_OFF    = 3'b000;
  localparam logic [2:0] S_BIAS   = 3'b001;
  localparam logic [2:0] S_CMFB   = 3'b011;
  localparam logic [2:0] S_SETTLE = 3'b010;
  localparam logic [2:0] S_READY  = 3'b110;

  localparam int LONGEST = (SETTLE_CLOCKS > BIAS_CLOCKS)
                         ? ((SETTLE_CLOCKS > CMFB_CLOCKS) ? SETTLE_CLOCKS : CMFB_CLOCKS)
                         : ((BIAS_CLOCKS > CMFB_CLOCKS) ? BIAS_CLOCKS : CMFB_CLOCKS);
  localparam int COUNT_BITS = $clog2(LONGEST);

  logic                  gated_clock;
  logic                  reset;
  logic                  release_meta;   // first stage, may go metastable
  logic                  released;
  (* fsm_encoding = "none" *)
  logic [2:0]            state;
  logic [2:0]            state_next;
  logic [COUNT_BITS-1:0] count;
  logic                  count_done;
  logic                  count_clear;

  // CLOCK GATE
  // The kit's latch-based gate stops the clock at the pin while PD is high,
  // because a flop held in reset still draws current when its clock runs.
  sg13g2_lgcp_1 clock_gate (
      .GCLK(gated_clock),
      .CLK (CLK),
      .GATE(~PD)
  );

  // RESET
  // PD reaches the flops through always_comb, which Icarus runs once at time 0. In d_cosim the
  // shim sets PD before any process starts, and a plain wire would give the flops no reset edge.
  always_comb reset = PD;

  // RELEASE SYNCHRONISER
  always_ff @(posedge gated_clock or posedge reset) begin
    if (reset) begin
      release_meta <= 1'b0;
      released     <= 1'b0;
    end else begin
      release_meta <= 1'b1;
      released     <= release_meta;
    end
  end

  // NEXT STATE
  always_comb begin
    state_next  = S_OFF;
    count_done  = 1'b0;
    count_clear = 1'b1;
    case (state)
      S_OFF: state_next = released ? S_BIAS : S_OFF;
      S_BIAS: begin
        count_done  = count >= COUNT_BITS'(BIAS_CLOCKS - 1);
        count_clear = count_done;
        state_next  = count_done ? S_CMFB : S_BIAS;
      end
      S_CMFB: begin
        count_done  = count >= COUNT_BITS'(CMFB_CLOCKS - 1);
        count_clear = count_done;
        state_next  = count_done ? S_SETTLE : S_CMFB;
      end
      S_SETTLE: begin
        count_done  = count >= COUNT_BITS'(SETTLE_CLOCKS - 1);
        count_clear = count_done;
        state_next  = count_done ? S_READY : S_SETTLE;
      end
      S_READY: state_next = S_READY;
      default: state_next = S_OFF;
    endcase
  end

  // STATE AND COUNTER
  always_ff @(posedge gated_clock or posedge reset) begin
    if (reset) begin
      state <= S_OFF;
      count <= '0;
    end else begin
      state <= state_next;
      count <= count_clear ? '0 : count + 1'b1;
    end
  end

  // OUTPUT DECODE
  always_comb begin
    BIAS_EN = 1'b0;
    CMFB_EN = 1'b0;
    DET_RST = 1'b1;
    READY   = 1'b0;
    case (state)
      S_BIAS: BIAS_EN = 1'b1;
      S_CMFB: {BIAS_EN, CMFB_EN} = 2'b11;
      S_SETTLE: {BIAS_EN, CMFB_EN, DET_RST} = 3'b110;
      S_READY: {BIAS_EN, CMFB_EN, DET_RST, READY} = 4'b1101;
      default: ;
    endcase
  end

endmodule
