#!/usr/bin/env python3
"""Types out model/transconductor.va, whose 32 Gm and gout parameters are regular."""

from pathlib import Path

CODES = 32

HEAD = """\
// Behavioural model of the linearized transconductor, with Gm and gout for each code.
// Typed out by model/gen_transconductor_va.py: edit that script, not this file.
`include "disciplines.vams"

module transconductor_model(inp, inn, outp, outn, cm, code0, code1, code2, code3, code4);
  inout inp, inn, outp, outn, cm;
  input code0, code1, code2, code3, code4;
  electrical inp, inn, outp, outn, cm, code0, code1, code2, code3, code4;
  electrical lag;

  // TRANSCONDUCTANCE AND OUTPUT CONDUCTANCE PER CODE
"""

TAIL = """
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
{cases}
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
"""


def main():
    parameters = [f"  parameter real gm{code} = 37.3e-9 from (0:inf);" for code in range(CODES)]
    parameters += [f"  parameter real gout{code} = 0 from [0:inf);" for code in range(CODES)]
    cases = [f"      {code}: begin gm = gm{code}; gout = gout{code}; end" for code in range(CODES)]
    text = HEAD + "\n".join(parameters) + "\n" + TAIL.replace("{cases}", "\n".join(cases))
    (Path(__file__).resolve().parent / "transconductor.va").write_text(text)


if __name__ == "__main__":
    main()
