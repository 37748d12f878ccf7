`include "disciplines.vams"

// gain-8 front stage ahead of biquad1, with its bypass for direct mode
// chopping is not modelled, since OpenVAF has no discrete-time functions
module front_stage(inp, inn, outp, outn, vcm, front_en, vdd, vss);
    inout inp, inn, outp, outn, vcm, front_en, vdd, vss;
    electrical inp, inn, outp, outn, vcm, front_en, vdd, vss;
    electrical noise_in;

    // front mode: the open-circuit gain behind rout, and cout on each output,
    // so that the pole forms against the next stage's input
    parameter real gain = 8 from (0:inf);
    parameter real rout = 750e3 from (0:inf);
    parameter real cout = 0 from [0:inf);
    parameter real gcm = 1e-4 from [0:inf);

    // direct mode: bypass switch per side, the off stage across the outputs
    parameter real rbypass = 200 from (0:inf);
    parameter real roff = 800e3 from (0:inf);

    // input-referred residual offset and white noise (V^2/Hz)
    (* type="instance" *) parameter real voffset = 0;
    parameter real white = 0 from [0:inf);

    real front, vin, voc;

    analog begin
        front = V(front_en, vss) > 0.5 * V(vdd, vss) ? 1 : 0;

        // noise voltage across 1 Ohm
        I(noise_in) <+ V(noise_in);
        I(noise_in) <+ white_noise(white, "white");
        vin = V(inp, inn) + voffset + V(noise_in);

        // front mode
        I(outp, outn) <+ front * (V(outp, outn) - gain * vin) / rout;
        voc = 0.5 * (V(outp) + V(outn)) - V(vcm);
        I(outp) <+ front * gcm * voc;
        I(outn) <+ front * gcm * voc;

        // direct mode
        I(inp, outp) <+ (1 - front) * V(inp, outp) / rbypass;
        I(inn, outn) <+ (1 - front) * V(inn, outn) / rbypass;
        I(outp, outn) <+ (1 - front) * V(outp, outn) / roff;

        // output capacitance
        I(outp, vss) <+ cout * ddt(V(outp, vss));
        I(outn, vss) <+ cout * ddt(V(outn, vss));
    end
endmodule
