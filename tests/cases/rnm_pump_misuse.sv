// Integration pump switched on while cp_en is low: the pump's own check must stop the run
`timescale 1ps/1fs
module rnm_pump_misuse;
  logic up = 0, dn = 0, cp_en = 0;
  real  i_out, charge_off;

  rnm_pump #(.LOWPASS(0)) pump (
    .up, .dn, .cp_en, .temp(25.0), .bias_on(1'b1), .bias_t_on(0.0), .bias_tau(1e-7),
    .i_out, .charge_off);

  initial begin
    #1000 up = 1;
    #1000 up = 0;
    $display("finished");
    $finish;
  end
endmodule
