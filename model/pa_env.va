`include "constants.vams"
`include "disciplines.vams"

// one term of the gain table: weight of code k at the (real) code n
`define TABLE(k, value) (value) * max(0.0, 1.0 - abs(n - (k)))

module pa_env(in, c3, c2, c1, c0, tgt, tgtref, out, pm, detp, detn, vss);
  input in, c3, c2, c1, c0, tgt, tgtref;
  output out, pm, detp, detn;
  inout vss;
  electrical in, c3, c2, c1, c0, tgt, tgtref, out, pm, detp, detn, vss;

  // code inputs
  parameter real vlogic = 1.8 from (0:inf);

  // small-signal gain at each code, available input amplitude to output amplitude
  parameter real gain_db_0 = 0.0;
  parameter real gain_db_1 = 0.0;
  parameter real gain_db_2 = 0.0;
  parameter real gain_db_3 = 0.0;
  parameter real gain_db_4 = 0.0;
  parameter real gain_db_5 = 0.0;
  parameter real gain_db_6 = 0.0;
  parameter real gain_db_7 = 0.0;
  parameter real gain_db_8 = 0.0;
  parameter real gain_db_9 = 0.0;
  parameter real gain_db_10 = 0.0;
  parameter real gain_db_11 = 0.0;
  parameter real gain_db_12 = 0.0;
  parameter real gain_db_13 = 0.0;
  parameter real gain_db_14 = 0.0;
  parameter real gain_db_15 = 0.0;

  // class-AB expansion and saturation
  parameter real expansion = 0.0 from [0:inf);
  parameter real a_half = 0.1 from (0:inf);
  parameter real vsat_7 = 1.0 from (0:inf);
  parameter real vsat_11 = 1.0 from (0:inf);
  parameter real vsat_15 = 1.0 from (0:inf);
  parameter real smooth = 2.0 from (0:inf);

  // AM-PM
  parameter real pm_expansion_deg = 0.0;
  parameter real pm_compression_deg = 0.0;

  // harmonic power over the fundamental's at RFOUT, at the nominal drive
  parameter real harm_7 = 0.0 from [0:inf);
  parameter real harm_11 = 0.0 from [0:inf);
  parameter real harm_15 = 0.0 from [0:inf);

  // detector
  parameter real k_det = 0.33 from (0:inf);
  parameter real a_det = 1.0;
  parameter real v_off = 0.0;
  parameter real v_mid = 1.0;

  real n, gain_db, vsat, harmonic, a, y2, u, x2, vout, d, diff;

  analog function real level;
    input v, vlogic;
    real v, vlogic;
    level = 0.5 * (1.0 + tanh((v - vlogic / 2.0) / (0.02 * vlogic)));
  endfunction

  analog begin
    n = 8.0 * level(V(c3, vss), vlogic) + 4.0 * level(V(c2, vss), vlogic)
      + 2.0 * level(V(c1, vss), vlogic) + level(V(c0, vss), vlogic);

    gain_db = `TABLE(0, gain_db_0) + `TABLE(1, gain_db_1) + `TABLE(2, gain_db_2)
      + `TABLE(3, gain_db_3) + `TABLE(4, gain_db_4) + `TABLE(5, gain_db_5)
      + `TABLE(6, gain_db_6) + `TABLE(7, gain_db_7) + `TABLE(8, gain_db_8)
      + `TABLE(9, gain_db_9) + `TABLE(10, gain_db_10) + `TABLE(11, gain_db_11)
      + `TABLE(12, gain_db_12) + `TABLE(13, gain_db_13) + `TABLE(14, gain_db_14)
      + `TABLE(15, gain_db_15);

    if (n < 7.0) begin
      vsat = vsat_7 * (n + 1.0) / 8.0;
      harmonic = harm_7;
    end else if (n < 11.0) begin
      vsat = vsat_7 + (n - 7.0) / 4.0 * (vsat_11 - vsat_7);
      harmonic = harm_7 + (n - 7.0) / 4.0 * (harm_11 - harm_7);
    end else begin
      vsat = vsat_11 + (n - 11.0) / 4.0 * (vsat_15 - vsat_11);
      harmonic = harm_11 + (n - 11.0) / 4.0 * (harm_15 - harm_11);
    end

    // amplitude
    a = max(V(in, vss), 0.0);
    y2 = pow(a / a_half, 2.0);
    u = pow(10.0, gain_db / 20.0) * (1.0 + expansion * y2 / (1.0 + y2)) * a;
    x2 = pow(u / vsat, 2.0);
    vout = u / pow(1.0 + pow(x2, smooth), 1.0 / (2.0 * smooth));
    V(out, vss) <+ vout;

    // phase change from small signal, in degrees as volts
    V(pm, vss) <+ pm_expansion_deg * y2 / (1.0 + y2) + pm_compression_deg * x2 / (1.0 + x2);

    // detector: the tap passes the harmonics, so the square law sees their power too
    d = (V(tgt, vss) - V(tgtref, vss)) / 2.0;
    diff = a_det * (pow(k_det * vout, 2.0) / 2.0 * (1.0 + harmonic) - d * d) + v_off;
    V(detp, vss) <+ v_mid + diff / 2.0;
    V(detn, vss) <+ v_mid - diff / 2.0;
  end
endmodule
