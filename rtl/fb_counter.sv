// SPDX-License-Identifier: Apache-2.0
// Free-running feedback counter and its reference-domain window count.
//
// A Gray-code counter runs on every feedback edge and is never started or stopped. The reference
// domain samples it through a two-flop synchroniser, converts it to binary, and on each sample strobe
// subtracts the previous sample modulo 2^WIDTH. A boundary error in one window is therefore cancelled
// by the next, and a dead feedback clock reads as zero.
module fb_counter #(
  parameter int WIDTH = 10
) (
  input  logic             clk_fb,
  input  logic             rst_fb_n,
  input  logic             clk_ref,
  input  logic             rst_ref_n,
  input  logic             sample,
  output logic [WIDTH-1:0] count
);

  // feedback domain
  logic [WIDTH-1:0] binary, gray;
  logic [WIDTH-1:0] binary_next;

  assign binary_next = binary + 1'b1;

  always_ff @(posedge clk_fb or negedge rst_fb_n)
    if (!rst_fb_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end

  // reference domain
  logic [WIDTH-1:0] gray_ref, position, last;

  sync2 #(.WIDTH(WIDTH)) gray_sync (
    .clk(clk_ref), .rst_n(rst_ref_n), .d(gray), .q(gray_ref)
  );

  always_comb
    for (int i = 0; i < WIDTH; i++)
      position[i] = ^(gray_ref >> i);

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      last  <= '0;
      count <= '0;
    end else if (sample) begin
      last  <= position;
      count <= position - last;
    end

endmodule
