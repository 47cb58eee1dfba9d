// model_tb: testbench of the model bench (benches/model.sh)
// It is compiled with model/liawake_lna.sv and one parameter file as
// params.svh. The model's nodal analysis is read at 3, 5.5 and 8 GHz, and
// its ports carry a 5.5 GHz envelope while en rises at 100 ns and falls at
// 600 ns, as a receiver model would see them.
`timescale 1ns / 1ps
module model_tb;
  logic en = 1'b0;
  real fc = 0.0, rfin_re = 0.0, rfin_im = 0.0;
  real rfout_re, rfout_im;

  liawake_lna #(
`include "params.svh"
  ) dut (.en(en), .fc(fc), .rfin_re(rfin_re), .rfin_im(rfin_im),
         .rfout_re(rfout_re), .rfout_im(rfout_im));

  real g_final = 0.0, s21_fc = 0.0, t_rise = 0.0, t_out = 0.0, t_fall = 0.0, t_down = 0.0;

  function automatic real gain_db();
    real a;
    a = $sqrt(rfout_re * rfout_re + rfout_im * rfout_im) / $sqrt(rfin_re * rfin_re + rfin_im * rfin_im);
    return (a > 0.0) ? 20.0 * $log10(a) : -400.0;
  endfunction

  initial begin
    $display("model_s21_3_db = %.6f", dut.s21_db(3e9));
    s21_fc = dut.s21_db(5.5e9);
    $display("model_s21_5p5_db = %.6f", s21_fc);
    $display("model_s21_8_db = %.6f", dut.s21_db(8e9));
    $display("model_av1_3_db = %.6f", dut.av1_db(3e9));
    $display("model_av1_5p5_db = %.6f", dut.av1_db(5.5e9));
    $display("model_av1_8_db = %.6f", dut.av1_db(8e9));
    $display("model_rezin_5p5_ohm = %.6f", dut.rezin_ohm(5.5e9));
    $display("model_rezin_8_ohm = %.6f", dut.rezin_ohm(8e9));
    $display("model_wake_ns = %.6f", dut.wake_ns());
    // the ports: a carrier at 5.5 GHz (s21_fc), 1 mV incident
    fc = 5.5e9;
    rfin_re = 0.6e-3;
    rfin_im = 0.8e-3;
    #100 en = 1'b1;
    t_rise = $realtime;
    #400 g_final = gain_db();
    $display("model_port_s21_5p5_db = %.6f", g_final);
    #100 en = 1'b0;
    t_fall = $realtime;
    #100 $display("model_port_wake_ns = %.6f", t_out - t_rise);
    if (t_down > t_fall) $display("model_port_sleep_ns = %.6f", t_down - t_fall);
    else $display("model_port_sleep: the output never fell 20 dB within 100 ns");
    $finish;
  end

  // the last time, while en was high, that the output was outside +-1 dB of
  // the gain the model gives at the carrier
  always @(rfout_re or rfout_im)
    if (en === 1'b1 && $realtime > t_rise &&
        (gain_db() > s21_fc + 1.0 || gain_db() < s21_fc - 1.0))
      t_out = $realtime;
  // the first time after en fell that the output was 20 dB below awake
  always @(rfout_re or rfout_im)
    if (en !== 1'b1 && t_fall > 0.0 && t_down <= t_fall && gain_db() < g_final - 20.0)
      t_down = $realtime;
endmodule
