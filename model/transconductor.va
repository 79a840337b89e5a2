// Behavioural model of the linearized transconductor, with Gm and gout for each code in each mode.
// Typed out by model/gen_transconductor_va.py: edit that script, not this file.
`include "disciplines.vams"

module transconductor_model(inp, inn, outp, outn, cm, eeg, code0, code1, code2, code3, code4);
  inout inp, inn, outp, outn, cm;
  input eeg, code0, code1, code2, code3, code4;
  electrical inp, inn, outp, outn, cm, eeg, code0, code1, code2, code3, code4;
  electrical lag;

  // ECG MODE
  parameter real gm_ecg0 = 37.3e-9 from (0:inf);
  parameter real gm_ecg1 = 37.3e-9 from (0:inf);
  parameter real gm_ecg2 = 37.3e-9 from (0:inf);
  parameter real gm_ecg3 = 37.3e-9 from (0:inf);
  parameter real gm_ecg4 = 37.3e-9 from (0:inf);
  parameter real gm_ecg5 = 37.3e-9 from (0:inf);
  parameter real gm_ecg6 = 37.3e-9 from (0:inf);
  parameter real gm_ecg7 = 37.3e-9 from (0:inf);
  parameter real gm_ecg8 = 37.3e-9 from (0:inf);
  parameter real gm_ecg9 = 37.3e-9 from (0:inf);
  parameter real gm_ecg10 = 37.3e-9 from (0:inf);
  parameter real gm_ecg11 = 37.3e-9 from (0:inf);
  parameter real gm_ecg12 = 37.3e-9 from (0:inf);
  parameter real gm_ecg13 = 37.3e-9 from (0:inf);
  parameter real gm_ecg14 = 37.3e-9 from (0:inf);
  parameter real gm_ecg15 = 37.3e-9 from (0:inf);
  parameter real gm_ecg16 = 37.3e-9 from (0:inf);
  parameter real gm_ecg17 = 37.3e-9 from (0:inf);
  parameter real gm_ecg18 = 37.3e-9 from (0:inf);
  parameter real gm_ecg19 = 37.3e-9 from (0:inf);
  parameter real gm_ecg20 = 37.3e-9 from (0:inf);
  parameter real gm_ecg21 = 37.3e-9 from (0:inf);
  parameter real gm_ecg22 = 37.3e-9 from (0:inf);
  parameter real gm_ecg23 = 37.3e-9 from (0:inf);
  parameter real gm_ecg24 = 37.3e-9 from (0:inf);
  parameter real gm_ecg25 = 37.3e-9 from (0:inf);
  parameter real gm_ecg26 = 37.3e-9 from (0:inf);
  parameter real gm_ecg27 = 37.3e-9 from (0:inf);
  parameter real gm_ecg28 = 37.3e-9 from (0:inf);
  parameter real gm_ecg29 = 37.3e-9 from (0:inf);
  parameter real gm_ecg30 = 37.3e-9 from (0:inf);
  parameter real gm_ecg31 = 37.3e-9 from (0:inf);
  parameter real gout_ecg0 = 0 from [0:inf);
  parameter real gout_ecg1 = 0 from [0:inf);
  parameter real gout_ecg2 = 0 from [0:inf);
  parameter real gout_ecg3 = 0 from [0:inf);
  parameter real gout_ecg4 = 0 from [0:inf);
  parameter real gout_ecg5 = 0 from [0:inf);
  parameter real gout_ecg6 = 0 from [0:inf);
  parameter real gout_ecg7 = 0 from [0:inf);
  parameter real gout_ecg8 = 0 from [0:inf);
  parameter real gout_ecg9 = 0 from [0:inf);
  parameter real gout_ecg10 = 0 from [0:inf);
  parameter real gout_ecg11 = 0 from [0:inf);
  parameter real gout_ecg12 = 0 from [0:inf);
  parameter real gout_ecg13 = 0 from [0:inf);
  parameter real gout_ecg14 = 0 from [0:inf);
  parameter real gout_ecg15 = 0 from [0:inf);
  parameter real gout_ecg16 = 0 from [0:inf);
  parameter real gout_ecg17 = 0 from [0:inf);
  parameter real gout_ecg18 = 0 from [0:inf);
  parameter real gout_ecg19 = 0 from [0:inf);
  parameter real gout_ecg20 = 0 from [0:inf);
  parameter real gout_ecg21 = 0 from [0:inf);
  parameter real gout_ecg22 = 0 from [0:inf);
  parameter real gout_ecg23 = 0 from [0:inf);
  parameter real gout_ecg24 = 0 from [0:inf);
  parameter real gout_ecg25 = 0 from [0:inf);
  parameter real gout_ecg26 = 0 from [0:inf);
  parameter real gout_ecg27 = 0 from [0:inf);
  parameter real gout_ecg28 = 0 from [0:inf);
  parameter real gout_ecg29 = 0 from [0:inf);
  parameter real gout_ecg30 = 0 from [0:inf);
  parameter real gout_ecg31 = 0 from [0:inf);
  parameter real alpha_ecg = 0 from [0:0.5);      // Gm loss at vref, as a fraction
  parameter real tau_ecg = 0 from [0:inf);        // mirror pole, s
  parameter real noise_white_ecg = 0 from [0:inf);    // input-referred, V^2/Hz
  parameter real noise_flicker_ecg = 0 from [0:inf);  // input-referred at 1 Hz, V^2/Hz

  // EEG MODE
  parameter real gm_eeg0 = 37.3e-9 from (0:inf);
  parameter real gm_eeg1 = 37.3e-9 from (0:inf);
  parameter real gm_eeg2 = 37.3e-9 from (0:inf);
  parameter real gm_eeg3 = 37.3e-9 from (0:inf);
  parameter real gm_eeg4 = 37.3e-9 from (0:inf);
  parameter real gm_eeg5 = 37.3e-9 from (0:inf);
  parameter real gm_eeg6 = 37.3e-9 from (0:inf);
  parameter real gm_eeg7 = 37.3e-9 from (0:inf);
  parameter real gm_eeg8 = 37.3e-9 from (0:inf);
  parameter real gm_eeg9 = 37.3e-9 from (0:inf);
  parameter real gm_eeg10 = 37.3e-9 from (0:inf);
  parameter real gm_eeg11 = 37.3e-9 from (0:inf);
  parameter real gm_eeg12 = 37.3e-9 from (0:inf);
  parameter real gm_eeg13 = 37.3e-9 from (0:inf);
  parameter real gm_eeg14 = 37.3e-9 from (0:inf);
  parameter real gm_eeg15 = 37.3e-9 from (0:inf);
  parameter real gm_eeg16 = 37.3e-9 from (0:inf);
  parameter real gm_eeg17 = 37.3e-9 from (0:inf);
  parameter real gm_eeg18 = 37.3e-9 from (0:inf);
  parameter real gm_eeg19 = 37.3e-9 from (0:inf);
  parameter real gm_eeg20 = 37.3e-9 from (0:inf);
  parameter real gm_eeg21 = 37.3e-9 from (0:inf);
  parameter real gm_eeg22 = 37.3e-9 from (0:inf);
  parameter real gm_eeg23 = 37.3e-9 from (0:inf);
  parameter real gm_eeg24 = 37.3e-9 from (0:inf);
  parameter real gm_eeg25 = 37.3e-9 from (0:inf);
  parameter real gm_eeg26 = 37.3e-9 from (0:inf);
  parameter real gm_eeg27 = 37.3e-9 from (0:inf);
  parameter real gm_eeg28 = 37.3e-9 from (0:inf);
  parameter real gm_eeg29 = 37.3e-9 from (0:inf);
  parameter real gm_eeg30 = 37.3e-9 from (0:inf);
  parameter real gm_eeg31 = 37.3e-9 from (0:inf);
  parameter real gout_eeg0 = 0 from [0:inf);
  parameter real gout_eeg1 = 0 from [0:inf);
  parameter real gout_eeg2 = 0 from [0:inf);
  parameter real gout_eeg3 = 0 from [0:inf);
  parameter real gout_eeg4 = 0 from [0:inf);
  parameter real gout_eeg5 = 0 from [0:inf);
  parameter real gout_eeg6 = 0 from [0:inf);
  parameter real gout_eeg7 = 0 from [0:inf);
  parameter real gout_eeg8 = 0 from [0:inf);
  parameter real gout_eeg9 = 0 from [0:inf);
  parameter real gout_eeg10 = 0 from [0:inf);
  parameter real gout_eeg11 = 0 from [0:inf);
  parameter real gout_eeg12 = 0 from [0:inf);
  parameter real gout_eeg13 = 0 from [0:inf);
  parameter real gout_eeg14 = 0 from [0:inf);
  parameter real gout_eeg15 = 0 from [0:inf);
  parameter real gout_eeg16 = 0 from [0:inf);
  parameter real gout_eeg17 = 0 from [0:inf);
  parameter real gout_eeg18 = 0 from [0:inf);
  parameter real gout_eeg19 = 0 from [0:inf);
  parameter real gout_eeg20 = 0 from [0:inf);
  parameter real gout_eeg21 = 0 from [0:inf);
  parameter real gout_eeg22 = 0 from [0:inf);
  parameter real gout_eeg23 = 0 from [0:inf);
  parameter real gout_eeg24 = 0 from [0:inf);
  parameter real gout_eeg25 = 0 from [0:inf);
  parameter real gout_eeg26 = 0 from [0:inf);
  parameter real gout_eeg27 = 0 from [0:inf);
  parameter real gout_eeg28 = 0 from [0:inf);
  parameter real gout_eeg29 = 0 from [0:inf);
  parameter real gout_eeg30 = 0 from [0:inf);
  parameter real gout_eeg31 = 0 from [0:inf);
  parameter real alpha_eeg = 0 from [0:0.5);      // Gm loss at vref, as a fraction
  parameter real tau_eeg = 0 from [0:inf);        // mirror pole, s
  parameter real noise_white_eeg = 0 from [0:inf);    // input-referred, V^2/Hz
  parameter real noise_flicker_eeg = 0 from [0:inf);  // input-referred at 1 Hz, V^2/Hz

  // COMMON MODE AND CONTROLS
  parameter real vref = 0.3 from (0:inf);         // input at which alpha is given
  parameter real gcm = 1e-6 from (0:inf);         // common-mode hold of the CMFB
  parameter real vth = 0.9;                       // code-bit and mode threshold

  integer code;
  real gm, gout, alpha, tau, noise_white, noise_flicker, vin;

  analog begin
    code = (V(code0) > vth) + 2 * (V(code1) > vth) + 4 * (V(code2) > vth)
         + 8 * (V(code3) > vth) + 16 * (V(code4) > vth);

    if (V(eeg) > vth) begin
      case (code)
        0: begin gm = gm_eeg0; gout = gout_eeg0; end
        1: begin gm = gm_eeg1; gout = gout_eeg1; end
        2: begin gm = gm_eeg2; gout = gout_eeg2; end
        3: begin gm = gm_eeg3; gout = gout_eeg3; end
        4: begin gm = gm_eeg4; gout = gout_eeg4; end
        5: begin gm = gm_eeg5; gout = gout_eeg5; end
        6: begin gm = gm_eeg6; gout = gout_eeg6; end
        7: begin gm = gm_eeg7; gout = gout_eeg7; end
        8: begin gm = gm_eeg8; gout = gout_eeg8; end
        9: begin gm = gm_eeg9; gout = gout_eeg9; end
        10: begin gm = gm_eeg10; gout = gout_eeg10; end
        11: begin gm = gm_eeg11; gout = gout_eeg11; end
        12: begin gm = gm_eeg12; gout = gout_eeg12; end
        13: begin gm = gm_eeg13; gout = gout_eeg13; end
        14: begin gm = gm_eeg14; gout = gout_eeg14; end
        15: begin gm = gm_eeg15; gout = gout_eeg15; end
        16: begin gm = gm_eeg16; gout = gout_eeg16; end
        17: begin gm = gm_eeg17; gout = gout_eeg17; end
        18: begin gm = gm_eeg18; gout = gout_eeg18; end
        19: begin gm = gm_eeg19; gout = gout_eeg19; end
        20: begin gm = gm_eeg20; gout = gout_eeg20; end
        21: begin gm = gm_eeg21; gout = gout_eeg21; end
        22: begin gm = gm_eeg22; gout = gout_eeg22; end
        23: begin gm = gm_eeg23; gout = gout_eeg23; end
        24: begin gm = gm_eeg24; gout = gout_eeg24; end
        25: begin gm = gm_eeg25; gout = gout_eeg25; end
        26: begin gm = gm_eeg26; gout = gout_eeg26; end
        27: begin gm = gm_eeg27; gout = gout_eeg27; end
        28: begin gm = gm_eeg28; gout = gout_eeg28; end
        29: begin gm = gm_eeg29; gout = gout_eeg29; end
        30: begin gm = gm_eeg30; gout = gout_eeg30; end
        31: begin gm = gm_eeg31; gout = gout_eeg31; end
        default: begin gm = gm_eeg0; gout = gout_eeg0; end
      endcase
      alpha = alpha_eeg; tau = tau_eeg;
      noise_white = noise_white_eeg; noise_flicker = noise_flicker_eeg;
    end else begin
      case (code)
        0: begin gm = gm_ecg0; gout = gout_ecg0; end
        1: begin gm = gm_ecg1; gout = gout_ecg1; end
        2: begin gm = gm_ecg2; gout = gout_ecg2; end
        3: begin gm = gm_ecg3; gout = gout_ecg3; end
        4: begin gm = gm_ecg4; gout = gout_ecg4; end
        5: begin gm = gm_ecg5; gout = gout_ecg5; end
        6: begin gm = gm_ecg6; gout = gout_ecg6; end
        7: begin gm = gm_ecg7; gout = gout_ecg7; end
        8: begin gm = gm_ecg8; gout = gout_ecg8; end
        9: begin gm = gm_ecg9; gout = gout_ecg9; end
        10: begin gm = gm_ecg10; gout = gout_ecg10; end
        11: begin gm = gm_ecg11; gout = gout_ecg11; end
        12: begin gm = gm_ecg12; gout = gout_ecg12; end
        13: begin gm = gm_ecg13; gout = gout_ecg13; end
        14: begin gm = gm_ecg14; gout = gout_ecg14; end
        15: begin gm = gm_ecg15; gout = gout_ecg15; end
        16: begin gm = gm_ecg16; gout = gout_ecg16; end
        17: begin gm = gm_ecg17; gout = gout_ecg17; end
        18: begin gm = gm_ecg18; gout = gout_ecg18; end
        19: begin gm = gm_ecg19; gout = gout_ecg19; end
        20: begin gm = gm_ecg20; gout = gout_ecg20; end
        21: begin gm = gm_ecg21; gout = gout_ecg21; end
        22: begin gm = gm_ecg22; gout = gout_ecg22; end
        23: begin gm = gm_ecg23; gout = gout_ecg23; end
        24: begin gm = gm_ecg24; gout = gout_ecg24; end
        25: begin gm = gm_ecg25; gout = gout_ecg25; end
        26: begin gm = gm_ecg26; gout = gout_ecg26; end
        27: begin gm = gm_ecg27; gout = gout_ecg27; end
        28: begin gm = gm_ecg28; gout = gout_ecg28; end
        29: begin gm = gm_ecg29; gout = gout_ecg29; end
        30: begin gm = gm_ecg30; gout = gout_ecg30; end
        31: begin gm = gm_ecg31; gout = gout_ecg31; end
        default: begin gm = gm_ecg0; gout = gout_ecg0; end
      endcase
      alpha = alpha_ecg; tau = tau_ecg;
      noise_white = noise_white_ecg; noise_flicker = noise_flicker_ecg;
    end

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
