`timescale 1ns / 1ps

module analog_response #(
`include "analog_response_tt.svh"
) (
  input  logic [15:0] en,
  input  logic        cmpclk,
  input  real         rfin_dbm,
  input  real         tgt,
  input  real         tgtref,
  output logic        cmp
);

  localparam real R_LOAD = 50.0;

  // the parameters are scalars because Icarus has no unpacked array parameters
  function automatic real gain_db(input int n);
    case (n)
      0: return GAIN_DB_0;
      1: return GAIN_DB_1;
      2: return GAIN_DB_2;
      3: return GAIN_DB_3;
      4: return GAIN_DB_4;
      5: return GAIN_DB_5;
      6: return GAIN_DB_6;
      7: return GAIN_DB_7;
      8: return GAIN_DB_8;
      9: return GAIN_DB_9;
      10: return GAIN_DB_10;
      11: return GAIN_DB_11;
      12: return GAIN_DB_12;
      13: return GAIN_DB_13;
      14: return GAIN_DB_14;
      default: return GAIN_DB_15;
    endcase
  endfunction

  // piecewise linear through codes 7, 11 and 15
  function automatic real vsat(input int n);
    if (n < 7)
      return VSAT_7 * (n + 1) / 8.0;
    else if (n < 11)
      return VSAT_7 + (VSAT_11 - VSAT_7) * (n - 7) / 4.0;
    else
      return VSAT_11 + (VSAT_15 - VSAT_11) * (n - 11) / 4.0;
  endfunction

  // harmonic power over the fundamental's, flat below code 7
  function automatic real harmonic(input int n);
    if (n < 7)
      return HARM_7;
    else if (n < 11)
      return HARM_7 + (HARM_11 - HARM_7) * (n - 7) / 4.0;
    else
      return HARM_11 + (HARM_15 - HARM_11) * (n - 11) / 4.0;
  endfunction

  // available input power to peak amplitude
  function automatic real amplitude(input real dbm);
    return $sqrt(2.0 * R_LOAD * 1.0e-3 * 10.0 ** (dbm / 10.0));
  endfunction

  // expansion then Rapp compression, no output below code 0
  function automatic real output_volts(input int n, input real dbm);
    real drive;
    real linear;

    if (n < 0 || n > 15)
      return 0.0;
    drive = (amplitude(dbm) / A_HALF) ** 2;
    linear = 10.0 ** (gain_db(n) / 20.0) * (1.0 + EXPANSION * drive / (1.0 + drive))
             * amplitude(dbm);
    return linear / (1.0 + (linear / vsat(n)) ** (2.0 * SMOOTH)) ** (1.0 / (2.0 * SMOOTH));
  endfunction

  function automatic real output_dbm(input int n, input real dbm);
    real volts;

    volts = output_volts(n, dbm);
    return 10.0 * $log10(volts ** 2 / (2.0 * R_LOAD) / 1.0e-3);
  endfunction

  // V(DETP) - V(DETN)
  function automatic real detector_volts(input int n, input real dbm, input real tgt_volts,
                                         input real tgtref_volts);
    real half;
    real tap;

    half = (tgt_volts - tgtref_volts) / 2.0;
    tap = K_DET * output_volts(n, dbm);
    return A_DET * (tap ** 2 / 2.0 * (1.0 + harmonic(n)) - half ** 2) + V_OFF;
  endfunction

  // SR latch
  // en counts segments, so n is one less than its number of ones
  always @(posedge cmpclk)
    if ($isunknown(en))
      cmp <= 1'bx;
    else
      cmp <= detector_volts($countones(en) - 1, rfin_dbm, tgt, tgtref) > 0.0;

endmodule
