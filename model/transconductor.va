// Behavioural model of the linearized transconductor, with Gm and gout for each code.
// Typed out by model/gen_transconductor_va.py: edit that script, not this file.
`include "disciplines.vams"

module transconductor_model(inp, inn, outp, outn, cm, code0, code1, code2, code3, code4);
  inout inp, inn, outp, outn, cm;
  input code0, code1, code2, code3, code4;
  electrical inp, inn, outp, outn, cm, code0, code1, code2, code3, code4;
  electrical lag;

  // TRANSCONDUCTANCE AND OUTPUT CONDUCTANCE PER CODE
  parameter real gm0 = 37.3e-9 from (0:inf);
  parameter real gm1 = 37.3e-9 from (0:inf);
  parameter real gm2 = 37.3e-9 from (0:inf);
  parameter real gm3 = 37.3e-9 from (0:inf);
  parameter real gm4 = 37.3e-9 from (0:inf);
  parameter real gm5 = 37.3e-9 from (0:inf);
  parameter real gm6 = 37.3e-9 from (0:inf);
  parameter real gm7 = 37.3e-9 from (0:inf);
  parameter real gm8 = 37.3e-9 from (0:inf);
  parameter real gm9 = 37.3e-9 from (0:inf);
  parameter real gm10 = 37.3e-9 from (0:inf);
  parameter real gm11 = 37.3e-9 from (0:inf);
  parameter real gm12 = 37.3e-9 from (0:inf);
  parameter real gm13 = 37.3e-9 from (0:inf);
  parameter real gm14 = 37.3e-9 from (0:inf);
  parameter real gm15 = 37.3e-9 from (0:inf);
  parameter real gm16 = 37.3e-9 from (0:inf);
  parameter real gm17 = 37.3e-9 from (0:inf);
  parameter real gm18 = 37.3e-9 from (0:inf);
  parameter real gm19 = 37.3e-9 from (0:inf);
  parameter real gm20 = 37.3e-9 from (0:inf);
  parameter real gm21 = 37.3e-9 from (0:inf);
  parameter real gm22 = 37.3e-9 from (0:inf);
  parameter real gm23 = 37.3e-9 from (0:inf);
  parameter real gm24 = 37.3e-9 from (0:inf);
  parameter real gm25 = 37.3e-9 from (0:inf);
  parameter real gm26 = 37.3e-9 from (0:inf);
  parameter real gm27 = 37.3e-9 from (0:inf);
  parameter real gm28 = 37.3e-9 from (0:inf);
  parameter real gm29 = 37.3e-9 from (0:inf);
  parameter real gm30 = 37.3e-9 from (0:inf);
  parameter real gm31 = 37.3e-9 from (0:inf);
  parameter real gout0 = 0 from [0:inf);
  parameter real gout1 = 0 from [0:inf);
  parameter real gout2 = 0 from [0:inf);
  parameter real gout3 = 0 from [0:inf);
  parameter real gout4 = 0 from [0:inf);
  parameter real gout5 = 0 from [0:inf);
  parameter real gout6 = 0 from [0:inf);
  parameter real gout7 = 0 from [0:inf);
  parameter real gout8 = 0 from [0:inf);
  parameter real gout9 = 0 from [0:inf);
  parameter real gout10 = 0 from [0:inf);
  parameter real gout11 = 0 from [0:inf);
  parameter real gout12 = 0 from [0:inf);
  parameter real gout13 = 0 from [0:inf);
  parameter real gout14 = 0 from [0:inf);
  parameter real gout15 = 0 from [0:inf);
  parameter real gout16 = 0 from [0:inf);
  parameter real gout17 = 0 from [0:inf);
  parameter real gout18 = 0 from [0:inf);
  parameter real gout19 = 0 from [0:inf);
  parameter real gout20 = 0 from [0:inf);
  parameter real gout21 = 0 from [0:inf);
  parameter real gout22 = 0 from [0:inf);
  parameter real gout23 = 0 from [0:inf);
  parameter real gout24 = 0 from [0:inf);
  parameter real gout25 = 0 from [0:inf);
  parameter real gout26 = 0 from [0:inf);
  parameter real gout27 = 0 from [0:inf);
  parameter real gout28 = 0 from [0:inf);
  parameter real gout29 = 0 from [0:inf);
  parameter real gout30 = 0 from [0:inf);
  parameter real gout31 = 0 from [0:inf);

  // LINEARITY, NOISE, COMMON MODE
  parameter real alpha = 0 from [0:0.5);          // Gm loss at vref, as a fraction
  parameter real vref = 0.3 from (0:inf);
  parameter real tau = 0 from [0:inf);            // mirror pole, s
  parameter real noise_white = 0 from [0:inf);    // input-referred, V^2/Hz
  parameter real noise_flicker = 0 from [0:inf);  // input-referred at 1 Hz, V^2/Hz
  parameter real gcm = 1e-6 from (0:inf);         // common-mode hold of the CMFB
  parameter real vth = 0.9;                       // code-bit threshold

  integer code;
  real gm, gout, vin;

  analog begin
    code = (V(code0) > vth) + 2 * (V(code1) > vth) + 4 * (V(code2) > vth)
         + 8 * (V(code3) > vth) + 16 * (V(code4) > vth);

    case (code)
      0: begin gm = gm0; gout = gout0; end
      1: begin gm = gm1; gout = gout1; end
      2: begin gm = gm2; gout = gout2; end
      3: begin gm = gm3; gout = gout3; end
      4: begin gm = gm4; gout = gout4; end
      5: begin gm = gm5; gout = gout5; end
      6: begin gm = gm6; gout = gout6; end
      7: begin gm = gm7; gout = gout7; end
      8: begin gm = gm8; gout = gout8; end
      9: begin gm = gm9; gout = gout9; end
      10: begin gm = gm10; gout = gout10; end
      11: begin gm = gm11; gout = gout11; end
      12: begin gm = gm12; gout = gout12; end
      13: begin gm = gm13; gout = gout13; end
      14: begin gm = gm14; gout = gout14; end
      15: begin gm = gm15; gout = gout15; end
      16: begin gm = gm16; gout = gout16; end
      17: begin gm = gm17; gout = gout17; end
      18: begin gm = gm18; gout = gout18; end
      19: begin gm = gm19; gout = gout19; end
      20: begin gm = gm20; gout = gout20; end
      21: begin gm = gm21; gout = gout21; end
      22: begin gm = gm22; gout = gout22; end
      23: begin gm = gm23; gout = gout23; end
      24: begin gm = gm24; gout = gout24; end
      25: begin gm = gm25; gout = gout25; end
      26: begin gm = gm26; gout = gout26; end
      27: begin gm = gm27; gout = gout27; end
      28: begin gm = gm28; gout = gout28; end
      29: begin gm = gm29; gout = gout29; end
      30: begin gm = gm30; gout = gout30; end
      31: begin gm = gm31; gout = gout31; end
      default: begin gm = gm0; gout = gout0; end
    endcase

    // vin through the mirror pole, 1 / (1 + s tau)
    I(lag) <+ V(lag) - V(inp, inn);
    I(lag) <+ tau * ddt(V(lag));

    // i = Gm vin (1 - alpha (vin / vref)^2), pushed into outp
    vin = V(lag);
    I(outn, outp) <+ gm * vin * (1 - alpha * vin * vin / (vref * vref));
    I(outp, outn) <+ gout * V(outp, outn);

    // input-referred noise as output current
    I(outn, outp) <+ white_noise(gm * gm * noise_white, "white");
    I(outn, outp) <+ flicker_noise(gm * gm * noise_flicker, 1, "flicker");

    // common mode only, so the hold adds no differential load
    I(outp, cm) <+ gcm * (V(outp, cm) + V(outn, cm)) / 2;
    I(outn, cm) <+ gcm * (V(outp, cm) + V(outn, cm)) / 2;
  end
endmodule
