// dsm_digital outputs must be known from reset on, with and without a clock during reset
`timescale 1ps / 1ps

module dsm_digital_reset_tb;

  localparam int WIDE_PERIOD_PS = 31250;
  localparam int NARROW_PERIOD_PS = 78125;
  localparam int REPORT_LIMIT = 20;

  logic              clk = 1'b0;
  logic              rst_n;
  logic              narrow_pin = 1'b0;
  logic              qa = 1'b0;
  logic              qb = 1'b1;
  logic              rst;
  logic              narrow;
  logic signed [1:0] code;
  logic              valid;
  logic              error;

  dsm_digital dut (
    .clk(clk), .rst_n(rst_n), .narrow_pin(narrow_pin), .qa(qa), .qb(qb),
    .rst(rst), .narrow(narrow), .code(code), .valid(valid), .error(error)
  );

  int unknown_outputs = 0;
  int checks = 0;

  task automatic look(input string where);
    string names [5] = '{"rst", "narrow", "code", "valid", "error"};
    bit bad [5];
    bad[0] = $isunknown(rst);
    bad[1] = $isunknown(narrow);
    bad[2] = $isunknown(code);
    bad[3] = $isunknown(valid);
    bad[4] = $isunknown(error);
    checks++;
    foreach (bad[i])
      if (bad[i]) begin
        unknown_outputs++;
        if (unknown_outputs <= REPORT_LIMIT)
          $display("%s at %0t ps: %s unknown (rst narrow code valid error = %b %b %b %b %b)",
                   where, $time, names[i], rst, narrow, code, valid, error);
      end
  endtask

  // Clock cycles, outputs checked just after and just before each rising edge.
  // The quantizer latches move after each falling edge, as in the modulator.
  int decision = 0;

  task automatic run(input int cycles, input int period);
    repeat (cycles) begin
      clk = 1'b1;
      #1000 look("after edge");
      #(period / 2 - 1000) clk = 1'b0;
      #1000;
      decision = (decision * 5 + 3) % 7;
      qa = decision > 4;
      qb = decision > 1;
      #(period - period / 2 - 2000) look("before edge");
      #1000;
    end
  endtask

  initial begin
    // Power-up with rst_n unknown, then low with no clock
    rst_n = 1'bx;
    #1000 rst_n = 1'b0;
    #1000 look("in reset, no clock");
    #20000 rst_n = 1'b1;
    #1000 look("after release, no clock");
    #5000;
    run(30, WIDE_PERIOD_PS);

    // Clock running through reset, pin narrow, so the hold takes the new mode
    narrow_pin = 1'b1;
    rst_n = 1'b0;
    #1000 look("in reset, clock running");
    run(4, NARROW_PERIOD_PS);
    rst_n = 1'b1;
    run(30, NARROW_PERIOD_PS);

    // Short reset in operation, with the pin changing inside the hold
    rst_n = 1'b0;
    #1000 look("short reset");
    run(1, NARROW_PERIOD_PS);
    rst_n = 1'b1;
    run(5, NARROW_PERIOD_PS);
    narrow_pin = 1'b0;
    run(2, NARROW_PERIOD_PS);
    run(30, WIDE_PERIOD_PS);

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
