// Stand-in for pll_logic with band[3] left undriven, which the reset test must count
module pll_logic (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        clk_fb,
  input  logic        vc_hi,
  input  logic        vc_lo,
  input  logic        reg_write,
  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic [6:0]  band,
  output logic [1:0]  msel,
  output logic        bias_en,
  output logic        vco_en,
  output logic        cp_en,
  output logic        preset,
  output logic        clk_en,
  output logic        locked,
  output logic        lol,
  output logic        cal_err
);

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      reg_rdata <= '0;
      band[6:4] <= 3'd4;
      band[2:0] <= 3'd0;
      msel      <= 2'd2;
      {bias_en, vco_en, cp_en, preset, clk_en, locked, lol, cal_err} <= '0;
    end else begin
      reg_rdata <= reg_write ? reg_wdata : {13'd0, reg_addr};
      band[2:0] <= band[2:0] + {2'd0, vc_hi ^ vc_lo ^ clk_fb};
      bias_en   <= 1'b1;
    end

endmodule
