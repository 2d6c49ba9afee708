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
  logic              wider_pin;
  logic              qa;
  logic              qb;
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

  // Reference, written as edge timestamps
  // release_edge is the edge whose second flop takes rst_n high. The pins seen
  // at edge n are those sampled at edge n - 2, and the hold ends 16 edges
  // after its last restart (release, start of a change, or a new mode). A
  // mode is {narrow, wider}, and both pins high leaves it as it is.
  int edge_count = 0;
  int high_edges = 0;
  int release_edge = -1;
  int last_restart = 0;
  bit [1:0] pins_at [MAX_CYCLES];
  bit rst_at [MAX_CYCLES];

  bit       expect_rst = 1'b1;
  bit [1:0] expect_mode = 2'b00;
  bit       expect_valid = 1'b0;
  bit       expect_error = 1'b0;
  bit       both_seen = 1'b0;
  logic signed [1:0] expect_code = 2'sd0;

  task automatic reference_edge(input bit rst_n_now, input bit [1:0] pins_now, input bit qa_now, input bit qb_now);
    int n;
    bit [1:0] seen;
    n = edge_count;
    pins_at[n] = pins_now;
    both_seen = 1'b0;

    if (!rst_n_now) begin
      high_edges = 0;
      release_edge = -1;
    end else begin
      high_edges++;
      if (high_edges == 2) release_edge = n;
    end

    if (release_edge < 0 || n <= release_edge) begin
      expect_rst = 1'b1;
      expect_mode = 2'b00;
      expect_code = 2'sd0;
      expect_valid = 1'b0;
      expect_error = 1'b0;
      last_restart = n;
    end else begin
      seen = (n - 2 > release_edge) ? pins_at[n - 2] : 2'b00;
      both_seen = seen == 2'b11;
      if (!both_seen && seen != expect_mode) begin
        last_restart = n;
        if (expect_rst) expect_mode = seen;
      end
      expect_rst = n < last_restart + HOLD_CYCLES;
      expect_valid = !expect_rst && !rst_at[n - 1] && !rst_at[n - 2];
      expect_code = 2'(int'(qa_now) + int'(qb_now) - 1);
      if ((qa_now && !qb_now) || both_seen) expect_error = 1'b1;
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
      compare("wider", {1'b0, wider}, 2'b00);
      compare("code", code, 2'b00);
      compare("valid", {1'b0, valid}, 2'b00);
      compare("error", {1'b0, error}, 2'b00);
    end else begin
      compare("rst", {1'b0, rst}, {1'b0, expect_rst});
      compare("narrow", {1'b0, narrow}, {1'b0, expect_mode[1]});
      compare("wider", {1'b0, wider}, {1'b0, expect_mode[0]});
      compare("code", code, expect_code);
      compare("valid", {1'b0, valid}, {1'b0, expect_valid});
      compare("error", {1'b0, error}, {1'b0, expect_error});
    end
  endtask

  // What the stream reached
  // A change counts from the last valid cycle in one mode to the first in
  // another, so each of the six must run the loop on both sides.
  string mode_names [3] = '{"wide", "narrow", "wider"};
  int valid_in [3] = '{0, 0, 0};
  int changes [3][3];
  int last_valid_mode = -1;
  int both_pin_cycles = 0;
  int error_cycles = 0;
  int clock_changes = 0;

  function automatic int mode_index(input bit [1:0] mode);
    return mode == 2'b10 ? 1 : mode == 2'b01 ? 2 : 0;
  endfunction

  task automatic tally;
    int index;
    index = mode_index(expect_mode);
    if (expect_valid) begin
      valid_in[index]++;
      if (last_valid_mode >= 0 && last_valid_mode != index) changes[last_valid_mode][index]++;
      last_valid_mode = index;
    end
    if (both_seen) both_pin_cycles++;
    if (expect_error) error_cycles++;
  endtask

  // Stream
  string path;
  string line;
  string missing;
  int file;
  int fields;
  int period;
  int last_period;
  int stream_rst_n, stream_narrow, stream_wider, stream_qa, stream_qb;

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
      fields = $sscanf(line, "%d %d %d %d %d %d", period, stream_rst_n, stream_narrow, stream_wider, stream_qa, stream_qb);
      if (fields != 6 || period < 2 * INPUT_DELAY_PS + 2 || cycles >= MAX_CYCLES) begin
        $display("stream line %0d unreadable: %s", cycles + 1, line);
        failures++;
        break;
      end

      rst_n = stream_rst_n[0];
      narrow_pin = stream_narrow[0];
      wider_pin = stream_wider[0];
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
      reference_edge(rst_n, {narrow_pin, wider_pin}, qa, qb);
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

    missing = "";
    foreach (valid_in[i])
      if (valid_in[i] == 0) missing = {missing, " valid ", mode_names[i]};
    foreach (changes[i, j])
      if (i != j && changes[i][j] == 0) missing = {missing, " ", mode_names[i], " to ", mode_names[j]};
    if (both_pin_cycles == 0) missing = {missing, " both pins"};
    if (error_cycles == 0) missing = {missing, " error"};
    if (clock_changes < 6) missing = {missing, " clock changes"};
    if (missing != "") begin
      failures++;
      $display("the stream misses a case:%s", missing);
    end
    $display("valid cycles: %0d wide, %0d narrow, %0d wider; both pins seen for %0d; error set for %0d; clock changes %0d",
             valid_in[0], valid_in[1], valid_in[2], both_pin_cycles, error_cycles, clock_changes);
    $display("mode changes (wide, narrow, wider to wide, narrow, wider): %0d %0d %0d, %0d %0d %0d, %0d %0d %0d",
             changes[0][0], changes[0][1], changes[0][2], changes[1][0], changes[1][1], changes[1][2],
             changes[2][0], changes[2][1], changes[2][2]);
    $display("cycles = %0d", cycles);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
