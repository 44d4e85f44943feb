// Wake-up edges of sequencer_logic with the clock and PD of the wake-up bench.
`timescale 1ns / 1ps

module sequencer_edges;

  logic clock = 1'b0;
  logic power_down = 1'b1;
  logic bias_enable, cmfb_enable, detector_reset, envelopes_valid;

  sequencer_logic dut (
      .CLK            (clock),
      .PD             (power_down),
      .bias_enable    (bias_enable),
      .cmfb_enable    (cmfb_enable),
      .detector_reset (detector_reset),
      .envelopes_valid(envelopes_valid)
  );

  // CLOCK AND PD
  // The clock rises at 5 ns and every 20 ns after, and PD falls at 100 ns.
  initial begin
    #5;
    forever begin
      clock = 1'b1;
      #10;
      clock = 1'b0;
      #10;
    end
  end

  initial begin
    #100 power_down = 1'b0;
    #3000;
    $finish;
  end

  // FIRST EDGES IN NS
  // The decode assigns its defaults first, so an output that stays high pulses for zero time at
  // every state change. Only the first edge of each output is printed.
  logic [3:0] seen = '0;

  always @(posedge bias_enable) if (!seen[0]) begin
    seen[0] = 1'b1;
    $display("bias_enable %0.3f", $realtime);
  end
  always @(posedge cmfb_enable) if (!seen[1]) begin
    seen[1] = 1'b1;
    $display("cmfb_enable %0.3f", $realtime);
  end
  always @(negedge detector_reset) if (!seen[2]) begin
    seen[2] = 1'b1;
    $display("detector_reset %0.3f", $realtime);
  end
  always @(posedge envelopes_valid) if (!seen[3]) begin
    seen[3] = 1'b1;
    $display("envelopes_valid %0.3f", $realtime);
  end

endmodule
