// SPDX-License-Identifier: Apache-2.0
// Reset test: every output of pll_logic must be 0 or 1 after reset
`timescale 1ps/1ps

module reset_tb;

  localparam int WIDTH = 33;
  localparam int RESET_CYCLES = 16;
  // through the bias wait, the settle check, a search and its repeat, into the closed loop
  localparam int RUN_CYCLES = 4000;

  logic        clk_ref = 1'b0, clk_fb = 1'b0, rst_n = 1'b0;
  logic        vc_hi = 1'b0, vc_lo = 1'b0;
  logic        reg_write = 1'b0;
  logic [2:0]  reg_addr = 3'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic [15:0] reg_rdata;
  logic [6:0]  band;
  logic [1:0]  msel;
  logic        bias_en, vco_en, cp_en, preset, clk_en, locked, lol, cal_err;

  pll_logic dut (.*);

  // both clocks run through reset, at unrelated rates
  always #2000 clk_ref = !clk_ref;
  always #1450 clk_fb = !clk_fb;

  logic [WIDTH-1:0] outputs, unknown;

  assign outputs = {reg_rdata, band, msel, bias_en, vco_en, cp_en, preset, clk_en, locked, lol, cal_err};

  function automatic string bit_name(input int index);
    if (index >= 17) return $sformatf("reg_rdata[%0d]", index - 17);
    if (index >= 10) return $sformatf("band[%0d]", index - 10);
    if (index >= 8) return $sformatf("msel[%0d]", index - 8);
    case (index)
      7: return "bias_en";
      6: return "vco_en";
      5: return "cp_en";
      4: return "preset";
      3: return "clk_en";
      2: return "locked";
      1: return "lol";
      default: return "cal_err";
    endcase
  endfunction

  initial begin
    int count;
    unknown = '0;

    repeat (RESET_CYCLES) @(posedge clk_ref);
    @(negedge clk_ref) rst_n = 1'b1;

    // every output bit at every cycle after release
    repeat (RUN_CYCLES) begin
      @(negedge clk_ref);
      for (int i = 0; i < WIDTH; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
    end

    count = 0;
    for (int i = WIDTH - 1; i >= 0; i--)
      if (unknown[i]) begin
        $display("unknown %s", bit_name(i));
        count++;
      end
    $display("result unknown_outputs=%0d outputs_checked=%0d", count, WIDTH);
    $finish;
  end

endmodule
