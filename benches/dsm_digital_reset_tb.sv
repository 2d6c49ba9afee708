// dsm_digital outputs must be known from reset on, with and without a clock during reset
`timescale 1ps / 1ps

module dsm_digital_reset_tb;

  localparam int WIDE_PERIOD_PS = 31250;
  localparam int NARROW_PERIOD_PS = 78125;
  localparam int WIDER_PERIOD_PS = 15625;
  localparam int REPORT_LIMIT = 20;

  logic              clk = 1'b0;
  logic              rst_n;
  logic              narrow_pin = 1'b0;
  logic              wider_pin = 1'b0;
  logic              qa = 1'b0;
  logic              qb = 1'b1;
  logic              rst;
  logic              narrow;
  logic              wider;
  logic signed [1:0] code;
  logic              valid;
  logic              error;

  dsm_digital dut (
    .clk(clk), .rst_n(rst_n), .narrow_pin(narrow_pin), .wider_pin(wider_pin), .qa(qa), .qb(qb),
    .rst(rst), .narrow(narrow), .wider(wider), .code(code), .valid(valid), .error(error)
  );

  int unknown_outputs = 0;
  int checks = 0;

  task automatic look(input string where);
    string names [6] = '{"rst", "narrow", "wider", "code", "valid", "error"};
    bit bad [6];
    bad[0] = $isunknown(rst);
    bad[1] = $isunknown(narrow);
    bad[2] = $isunknown(wider);
    bad[3] = $isunknown(code);
    bad[4] = $isunknown(valid);
    bad[5] = $isunknown(error);
    checks++;
    foreach (bad[i])
      if (bad[i]) begin
        unknown_outputs++;
        if (unknown_outputs <= REPORT_LIMIT)
          $display("%s at %0t ps: %s unknown (rst narrow wider code valid error = %b %b %b %b %b %b)",
                   where, $time, names[i], rst, narrow, wider, code, valid, error);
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

  // Mode change with the pins, the clock changed four cycles into the hold
  task automatic change(input bit to_narrow, input bit to_wider, input int from_period, input int to_period);
    narrow_pin = to_narrow;
    wider_pin = to_wider;
    run(6, from_period);
    run(30, to_period);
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

    // The six changes between the three modes
    change(1'b1, 1'b0, WIDE_PERIOD_PS, NARROW_PERIOD_PS);
    change(1'b0, 1'b1, NARROW_PERIOD_PS, WIDER_PERIOD_PS);
    change(1'b0, 1'b0, WIDER_PERIOD_PS, WIDE_PERIOD_PS);
    change(1'b0, 1'b1, WIDE_PERIOD_PS, WIDER_PERIOD_PS);
    change(1'b1, 1'b0, WIDER_PERIOD_PS, NARROW_PERIOD_PS);
    change(1'b0, 1'b0, NARROW_PERIOD_PS, WIDE_PERIOD_PS);

    // Both pins high in operation, then through a reset with the clock running
    narrow_pin = 1'b1;
    wider_pin = 1'b1;
    run(20, WIDE_PERIOD_PS);
    rst_n = 1'b0;
    #1000 look("reset, both pins high");
    run(4, WIDER_PERIOD_PS);
    rst_n = 1'b1;
    run(30, WIDER_PERIOD_PS);
    narrow_pin = 1'b0;
    run(30, WIDER_PERIOD_PS);

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
