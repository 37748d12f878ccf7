`include "disciplines.vams"

// degenerated differential pair with its own common-mode feedback
module gm_model(inp, inn, outp, outn, vcm);
    inout inp, inn, outp, outn, vcm;
    electrical inp, inn, outp, outn, vcm;
    electrical noise_in, lagged, gate_p, gate_n;

    // small signal
    parameter real gm = 1.26e-6 from (0:inf);
    parameter real gout = 1e-9;
    parameter real gcm = 1e-6 from [0:inf);
    parameter real tau = 0 from [0:inf);
    parameter real gin = 0;
    parameter real cin = 0 from [0:inf);
    parameter real tau_in = 0 from [0:inf);
    parameter real cout = 0 from [0:inf);

    // large signal: i = gm vlin tanh(u + cubic u^3 + quintic u^5), u = v / vlin
    parameter real vlin = 0.16 from (0:inf);
    parameter real cubic = 0 from [0:inf);
    parameter real quintic = 0 from [0:inf);

    // input-referred offset and noise (white in V^2/Hz, flicker in V^2 at 1 Hz)
    (* type="instance" *) parameter real voffset = 0;
    parameter real white = 0 from [0:inf);
    parameter real flicker = 0 from [0:inf);

    // the lagged current is carried in microamperes so that its node stays
    // well above the solver's voltage tolerance
    localparam real scale = 1e6;

    real vd, u, id, vod, voc;

    analog begin
        // noise voltage across 1 Ohm
        I(noise_in) <+ V(noise_in);
        I(noise_in) <+ white_noise(white, "white");
        I(noise_in) <+ flicker_noise(flicker, 1, "flicker");

        // transfer law
        vd = V(inp, inn) + voffset + V(noise_in);
        u = vd / vlin;
        id = gm * vlin * tanh(u + cubic * u * u * u + quintic * u * u * u * u * u);

        // excess phase as one pole
        I(lagged) <+ V(lagged) - scale * id;
        I(lagged) <+ tau * ddt(V(lagged));

        // outputs
        vod = V(outp, outn);
        voc = 0.5 * (V(outp) + V(outn)) - V(vcm);
        I(outp) <+ -0.5 * V(lagged) / scale + 0.5 * gout * vod + gcm * voc;
        I(outn) <+ 0.5 * V(lagged) / scale - 0.5 * gout * vod + gcm * voc;

        // inputs: the gate capacitance charges through the degenerated
        // source, so its current lags by tau_in
        I(gate_p) <+ V(gate_p) - V(inp);
        I(gate_p) <+ tau_in * ddt(V(gate_p));
        I(gate_n) <+ V(gate_n) - V(inn);
        I(gate_n) <+ tau_in * ddt(V(gate_n));
        I(inp) <+ cin * ddt(V(gate_p)) + 0.5 * gin * V(inp, inn);
        I(inn) <+ cin * ddt(V(gate_n)) - 0.5 * gin * V(inp, inn);

        // output capacitance
        I(outp) <+ cout * ddt(V(outp));
        I(outn) <+ cout * ddt(V(outn));
    end
endmodule
