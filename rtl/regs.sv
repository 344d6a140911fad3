// SPDX-License-Identifier: Apache-2.0
// Register block on the reference clock.
//
// Control and band override are written on reg_write. A write of the control register raises
// control_written for one cycle, together with its new contents, so that the sequencer restarts from
// them. Read data is registered and follows reg_addr one cycle later.
module regs #(
  parameter int COUNT_WIDTH = 10
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   write,
  input  logic [2:0]             addr,
  // No register has a field above bit 6, so the upper data bits are ignored on writes.
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [15:0]            wdata,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [15:0]            rdata,

  output logic                   enable,
  output logic [1:0]             msel,
  output logic                   track_en,
  output logic                   override_en,
  output logic [6:0]             override_band,
  output logic                   control_written,

  input  logic                   locked,
  input  logic                   lol,
  input  logic                   cal_err,
  input  logic [2:0]             state,
  input  logic [COUNT_WIDTH-1:0] last_count,
  input  logic [6:0]             band
);

  localparam logic [2:0] CONTROL  = 3'd0;
  localparam logic [2:0] OVERRIDE = 3'd1;
  localparam logic [2:0] STATUS   = 3'd2;
  localparam logic [2:0] COUNT    = 3'd3;
  localparam logic [2:0] BAND     = 3'd4;

  // writable fields
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable          <= 1'b1;
      msel            <= 2'd2;
      track_en        <= 1'b1;
      override_en     <= 1'b0;
      override_band   <= 7'd64;
      control_written <= 1'b0;
    end else begin
      control_written <= write && addr == CONTROL;
      if (write && addr == CONTROL) begin
        enable      <= wdata[0];
        msel        <= wdata[2:1];
        track_en    <= wdata[3];
        override_en <= wdata[4];
      end
      if (write && addr == OVERRIDE)
        override_band <= wdata[6:0];
    end

  // read port
  logic [15:0] read_value;

  always_comb
    case (addr)
      CONTROL:  read_value = {11'd0, override_en, track_en, msel, enable};
      OVERRIDE: read_value = {9'd0, override_band};
      STATUS:   read_value = {9'd0, state, 1'b0, cal_err, lol, locked};
      COUNT:    read_value = 16'(last_count);
      BAND:     read_value = {9'd0, band};
      default:  read_value = 16'd0;
    endcase

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      rdata <= 16'd0;
    else
      rdata <= read_value;

endmodule
