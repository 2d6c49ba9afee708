// Logic back end of inis-dual. It samples the two quantizer latches into a
// signed three-level code, holds the integrators in reset while a new mode
// settles, and flags codes that the quantizer cannot produce. The hold lasts
// until 16 cycles after the later of reset release and the last change of
// the registered mode, and valid follows two cycles after it ends. Both mode
// pins high is no mode: it sets the error flag and the last mode stays.

`timescale 1ns / 1ps

module dsm_digital (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              narrow_pin,
  input  logic              wider_pin,
  input  logic              qa,
  input  logic              qb,
  output logic              rst,
  output logic              narrow,
  output logic              wider,
  output logic signed [1:0] code,
  output logic              valid,
  output logic              error
);

  localparam int unsigned HOLD_CYCLES = 16;

  logic [1:0] reset_sync;
  logic       local_rst_n;
  logic [1:0] narrow_sync;
  logic [1:0] wider_sync;
  logic       both_pins;
  logic [3:0] hold_count;
  logic [1:0] settle;
  logic       hold_next;
  logic       mode_differs;

  // reset synchroniser
  // rst_n clears everything at once and is released through two flops. Every
  // other register is cleared by the released copy.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign local_rst_n = reset_sync[1];

  // mode pin synchronisers, two flops each
  always_ff @(posedge clk or negedge local_rst_n)
    if (!local_rst_n) begin
      narrow_sync <= 2'b00;
      wider_sync  <= 2'b00;
    end else begin
      narrow_sync <= {narrow_sync[0], narrow_pin};
      wider_sync  <= {wider_sync[0], wider_pin};
    end

  assign both_pins = narrow_sync[1] && wider_sync[1];
  assign mode_differs = !both_pins && {narrow_sync[1], wider_sync[1]} != {narrow, wider};

  // We take the new mode one cycle after rst rises, so the bias never
  // switches on the same edge as the integrator reset.
  assign hold_next = mode_differs || (rst && hold_count != 4'(HOLD_CYCLES - 1));

  always_ff @(posedge clk or negedge local_rst_n)
    if (!local_rst_n) begin
      rst        <= 1'b1;
      narrow     <= 1'b0;
      wider      <= 1'b0;
      hold_count <= '0;
    end else begin
      rst <= hold_next;
      if (mode_differs) begin
        hold_count <= '0;
        if (rst) {narrow, wider} <= {narrow_sync[1], wider_sync[1]};
      end else if (rst) begin
        hold_count <= hold_count + 4'd1;
      end
    end

  // valid, two cycles after the hold
  always_ff @(posedge clk or negedge local_rst_n)
    if (!local_rst_n)   settle <= 2'b00;
    else if (hold_next) settle <= 2'b00;
    else                settle <= {settle[0], !rst};

  assign valid = settle[1];

  // code and error flag
  // The comparators decide just after the falling clock edge and their SR
  // latches hold qa and qb until the next decision, so we sample on the
  // rising edge, half a period from either change.
  always_ff @(posedge clk or negedge local_rst_n)
    if (!local_rst_n) begin
      code  <= 2'sd0;
      error <= 1'b0;
    end else begin
      code <= $signed({1'b0, qa}) + $signed({1'b0, qb}) - 2'sd1;
      if ((qa && !qb) || both_pins) error <= 1'b1;
    end

endmodule
