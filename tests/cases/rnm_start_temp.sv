// Prints the ring's start share and the temperature interpolation for known answers
`timescale 1ps/1fs
module rnm_start_temp;
  import rnm_pkg::*;

  start_t st;
  real pair[2];

  initial begin
    load();
    st.on = 1;
    st.t_bias = 1e-6;
    st.t_vco = 0;
    start_fit(st);
    $display("share_half %.6f", start_share(st, 1e-6 + ring_start_half_us * 1e-6));
    $display("share_full %.6f", start_share(st, 1e-6 + ring_start_us * 1e-6));
    $display("share_before %.6f", start_value(st, 0.5e-6));
    $display("integral %.9e", start_integral(st, 0, 1e-6 + 100 * ring_start_us * 1e-6));
    pair[0] = 10;
    pair[1] = 40;
    $display("own %.6f", at_temp_via(pair, 30, temp_own));
    $display("cold_side %.6f", at_temp_via(pair, 30, (temp_cold + temp_own) / 2));
    $display("hot_side %.6f", at_temp_via(pair, 30, (temp_hot + temp_own) / 2));
    $display("beyond %.6f", at_temp_via(pair, 30, temp_hot + 50));
    $display("period_own %.6f", band_period_ps(5, temp_own));
    $finish;
  end
endmodule
