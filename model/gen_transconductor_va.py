#!/usr/bin/env python3
"""Types out model/transconductor.va, whose 32 Gm and gout parameters are regular."""

from pathlib import Path

CODES = 32

HEAD = """\
// Behavioural model of the linearized transconductor, with Gm and gout for each code in each mode.
// Typed out by model/gen_transconductor_va.py: edit that script, not this file.
`include "disciplines.vams"

module transconductor_model(inp, inn, outp, outn, cm, eeg, code0, code1, code2, code3, code4);
  inout inp, inn, outp, outn, cm;
  input eeg, code0, code1, code2, code3, code4;
  electrical inp, inn, outp, outn, cm, eeg, code0, code1, code2, code3, code4;
  electrical lag;

"""

TAIL = """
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
{eeg_cases}
        default: begin gm = gm_eeg0; gout = gout_eeg0; end
      endcase
      alpha = alpha_eeg; tau = tau_eeg;
      noise_white = noise_white_eeg; noise_flicker = noise_flicker_eeg;
    end else begin
      case (code)
{ecg_cases}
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
"""

MODES = ("ecg", "eeg")


def mode_parameters(mode):
    lines = [f"  // {mode.upper()} MODE"]
    lines += [f"  parameter real gm_{mode}{code} = 37.3e-9 from (0:inf);" for code in range(CODES)]
    lines += [f"  parameter real gout_{mode}{code} = 0 from [0:inf);" for code in range(CODES)]
    lines += [f"  parameter real alpha_{mode} = 0 from [0:0.5);      // Gm loss at vref, as a fraction",
              f"  parameter real tau_{mode} = 0 from [0:inf);        // mirror pole, s",
              f"  parameter real noise_white_{mode} = 0 from [0:inf);    // input-referred, V^2/Hz",
              f"  parameter real noise_flicker_{mode} = 0 from [0:inf);  // input-referred at 1 Hz, V^2/Hz"]
    return "\n".join(lines) + "\n"


def cases(mode):
    return "\n".join(f"        {code}: begin gm = gm_{mode}{code}; gout = gout_{mode}{code}; end" for code in range(CODES))


def main():
    text = HEAD + "\n".join(mode_parameters(mode) for mode in MODES)
    text += TAIL.replace("{ecg_cases}", cases("ecg")).replace("{eeg_cases}", cases("eeg"))
    (Path(__file__).resolve().parent / "transconductor.va").write_text(text)


if __name__ == "__main__":
    main()
