// Wake-up sequencer that enables the bias line, then CMFB, then releases the detectors.
`timescale 1ns / 1ps

// COUNTS
// Both modules take their defaults from here, because the wake-up bench runs sequencer_logic alone.
package sequencer_counts;
  localparam int BIAS   = 25;  // line ends within 1 mV 317 ns after BIAS_EN at slow
  localparam int CMFB   = 29;  // every node pair within 50 mV of VCM 477 ns after CMFB_EN at slow
  localparam int SETTLE = 39;  // every envelope within 10% 646 ns after release at slow
endpackage

module sequencer #(
    parameter int BIAS_CLOCKS   = sequencer_counts::BIAS,
    parameter int CMFB_CLOCKS   = sequencer_counts::CMFB,
    parameter int SETTLE_CLOCKS = sequencer_counts::SETTLE
) (
    input  logic CLK,
    input  logic PD,
    output logic BIAS_EN,
    output logic CMFB_EN,
    output logic DET_RST,
    output logic READY
);

  logic bias_enable;
  logic cmfb_enable;
  logic detector_reset;
  logic envelopes_valid;

  sequencer_logic #(
      .BIAS_CLOCKS  (BIAS_CLOCKS),
      .CMFB_CLOCKS  (CMFB_CLOCKS),
      .SETTLE_CLOCKS(SETTLE_CLOCKS)
  ) control (
      .CLK            (CLK),
      .PD             (PD),
      .bias_enable    (bias_enable),
      .cmfb_enable    (cmfb_enable),
      .detector_reset (detector_reset),
      .envelopes_valid(envelopes_valid)
  );

  // OUTPUT BUFFERS
  // The wake-up bench runs sequencer_logic in Icarus and adds these same cells in SPICE.
  sg13g2_buf_4 bias_buffer  (.X(BIAS_EN), .A(bias_enable));      // bias line switches, up to 0.2 pF
  sg13g2_buf_4 cmfb_buffer  (.X(CMFB_EN), .A(cmfb_enable));      // 16 CMFB switches, up to 0.2 pF
  sg13g2_buf_4 reset_buffer (.X(DET_RST), .A(detector_reset));   // eight detectors and wire, 0.2 pF
  sg13g2_buf_8 ready_buffer (.X(READY),   .A(envelopes_valid));  // macro pin, 0.5 pF

endmodule

module sequencer_logic #(
    parameter int BIAS_CLOCKS   = sequencer_counts::BIAS,
    parameter int CMFB_CLOCKS   = sequencer_counts::CMFB,
    parameter int SETTLE_CLOCKS = sequencer_counts::SETTLE
) (
    input  logic CLK,
    input  logic PD,
    output logic bias_enable,
    output logic cmfb_enable,
    output logic detector_reset,
    output logic envelopes_valid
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
    bias_enable     = 1'b0;
    cmfb_enable     = 1'b0;
    detector_reset  = 1'b1;
    envelopes_valid = 1'b0;
    case (state)
      S_BIAS: bias_enable = 1'b1;
      S_CMFB: {bias_enable, cmfb_enable} = 2'b11;
      S_SETTLE: {bias_enable, cmfb_enable, detector_reset} = 3'b110;
      S_READY: {bias_enable, cmfb_enable, detector_reset, envelopes_valid} = 4'b1101;
      default: ;
    endcase
  end

endmodule
