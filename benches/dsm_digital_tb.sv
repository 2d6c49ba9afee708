// dsm_digital against a cycle reference, driven by tests/cases/logic_stream.txt
`timescale 1ps / 1ps

module dsm_digital_tb;

  localparam int MAX_CYCLES = 65536;
  localparam int HOLD_CYCLES = 16;
  localparam int INPUT_DELAY_PS = 1000;
  localparam int REPORT_LIMIT = 20;

  logic              clk = 1'b0;
  logic              rst_n;
  logic              narrow_pin;
  logic              qa;
  logic              qb;
  logic              rst;
  logic              narrow;
  logic signed [1:0] code;
  logic              valid;
  logic              error;

  dsm_digital dut (
    .clk(clk), .rst_n(rst_n), .narrow_pin(narrow_pin), .qa(qa), .qb(qb),
    .rst(rst), .narrow(narrow), .code(code), .valid(valid), .error(error)
  );

  // Reference, written as edge timestamps
  // release_edge is the edge whose second flop takes rst_n high. The pin seen
  // at edge n is the one sampled at edge n - 2, and the hold ends 16 edges
  // after its last restart (release, start of a change, or a new narrow).
  int edge_count = 0;
  int high_edges = 0;
  int release_edge = -1;
  int last_restart = 0;
  bit pin_at [MAX_CYCLES];
  bit rst_at [MAX_CYCLES];

  bit              expect_rst = 1'b1;
  bit              expect_narrow = 1'b0;
  bit              expect_valid = 1'b0;
  bit              expect_error = 1'b0;
  logic signed [1:0] expect_code = 2'sd0;

  task automatic reference_edge(input bit rst_n_now, input bit pin_now, input bit qa_now, input bit qb_now);
    int n;
    bit seen;
    n = edge_count;
    pin_at[n] = pin_now;

    if (!rst_n_now) begin
      high_edges = 0;
      release_edge = -1;
    end else begin
      high_edges++;
      if (high_edges == 2) release_edge = n;
    end

    if (release_edge < 0 || n <= release_edge) begin
      expect_rst = 1'b1;
      expect_narrow = 1'b0;
      expect_code = 2'sd0;
      expect_valid = 1'b0;
      expect_error = 1'b0;
      last_restart = n;
    end else begin
      seen = (n - 2 > release_edge) ? pin_at[n - 2] : 1'b0;
      if (seen != expect_narrow) begin
        last_restart = n;
        if (expect_rst) expect_narrow = seen;
      end
      expect_rst = n < last_restart + HOLD_CYCLES;
      expect_valid = !expect_rst && !rst_at[n - 1] && !rst_at[n - 2];
      expect_code = 2'(int'(qa_now) + int'(qb_now) - 1);
      if (qa_now && !qb_now) expect_error = 1'b1;
    end

    rst_at[n] = expect_rst;
    edge_count++;
  endtask

  // Comparison
  int failures = 0;
  int cycles = 0;

  task automatic compare(input string name, input logic [1:0] actual, input logic [1:0] wanted);
    if (actual !== wanted) begin
      failures++;
      if (failures <= REPORT_LIMIT && name == "code")
        $display("cycle %0d: code is %b, expected %b", cycles, actual, wanted);
      else if (failures <= REPORT_LIMIT)
        $display("cycle %0d: %s is %b, expected %b", cycles, name, actual[0], wanted[0]);
    end
  endtask

  task automatic check_outputs;
    if (!rst_n) begin
      compare("rst", {1'b0, rst}, 2'b01);
      compare("narrow", {1'b0, narrow}, 2'b00);
      compare("code", code, 2'b00);
      compare("valid", {1'b0, valid}, 2'b00);
      compare("error", {1'b0, error}, 2'b00);
    end else begin
      compare("rst", {1'b0, rst}, {1'b0, expect_rst});
      compare("narrow", {1'b0, narrow}, {1'b0, expect_narrow});
      compare("code", code, expect_code);
      compare("valid", {1'b0, valid}, {1'b0, expect_valid});
      compare("error", {1'b0, error}, {1'b0, expect_error});
    end
  endtask

  // What the stream reached
  int valid_wide = 0;
  int valid_narrow = 0;
  int error_cycles = 0;
  int narrow_changes = 0;
  int clock_changes = 0;
  bit narrow_before = 1'b0;

  task automatic tally;
    if (expect_valid && expect_narrow) valid_narrow++;
    if (expect_valid && !expect_narrow) valid_wide++;
    if (expect_error) error_cycles++;
    if (expect_narrow != narrow_before) narrow_changes++;
    narrow_before = expect_narrow;
  endtask

  // Stream
  string path;
  string line;
  int file;
  int fields;
  int period;
  int last_period;
  int stream_rst_n, stream_pin, stream_qa, stream_qb;

  initial begin
    if (!$value$plusargs("stream=%s", path)) begin
      $display("no +stream=FILE given");
      $finish;
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("cannot open %s", path);
      $finish;
    end

    last_period = 0;
    #(INPUT_DELAY_PS);
    while ($fgets(line, file)) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      fields = $sscanf(line, "%d %d %d %d %d", period, stream_rst_n, stream_pin, stream_qa, stream_qb);
      if (fields != 5 || period < 2 * INPUT_DELAY_PS + 2 || cycles >= MAX_CYCLES) begin
        $display("stream line %0d unreadable: %s", cycles + 1, line);
        failures++;
        break;
      end

      rst_n = stream_rst_n[0];
      narrow_pin = stream_pin[0];
      qa = stream_qa[0];
      qb = stream_qb[0];

      // The clock may change only while rst_n is low or rst is held.
      if (last_period != 0 && period != last_period) begin
        clock_changes++;
        if (rst_n && !expect_rst) begin
          failures++;
          $display("cycle %0d: the stream changes the clock outside the hold", cycles);
        end
      end

      // rest of the low phase, then the edge
      #((last_period == 0 ? 10000 : last_period - last_period / 2) - INPUT_DELAY_PS);
      check_outputs();
      clk = 1'b1;
      reference_edge(rst_n, narrow_pin, qa, qb);
      tally();
      cycles++;
      #(period / 2);
      clk = 1'b0;
      last_period = period;
      #(INPUT_DELAY_PS);
    end
    $fclose(file);

    #(last_period - last_period / 2 - INPUT_DELAY_PS);
    check_outputs();

    if (valid_wide == 0 || valid_narrow == 0 || error_cycles == 0 || narrow_changes < 2 || clock_changes < 2) begin
      failures++;
      $display("the stream misses a case: valid wide %0d, valid narrow %0d, error %0d, narrow changes %0d, clock changes %0d",
               valid_wide, valid_narrow, error_cycles, narrow_changes, clock_changes);
    end
    $display("valid cycles: %0d wide, %0d narrow; error set for %0d; narrow changes %0d; clock changes %0d",
             valid_wide, valid_narrow, error_cycles, narrow_changes, clock_changes);
    $display("cycles = %0d", cycles);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
