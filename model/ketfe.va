`include "constants.vams"
`include "disciplines.vams"

module ketfe_model(in, sha, vth, hit);
    inout in, sha, vth, hit;
    electrical in, sha, vth, hit;
    electrical iq;                       // signal current times rf
    electrical pre, p2;                  // preamplifier output and its derivative
    electrical boo;                      // booster output
    electrical a;                        // shaper input after the DC block, signal part
    electrical vb;                       // baseline reference, signal part
    electrical g1, g2;                   // gain stage loop states
    electrical s;                        // shaper output, signal part
    electrical d;                        // discriminator output, 0 to 1
    electrical ne;                       // series noise voltage

    // PREAMPLIFIER
    parameter real vin0 = 0.38;                      // IN at rest
    parameter real rf = 100e3 from (0:inf);          // transimpedance at DC
    parameter real preamp_f0 = 30e6 from (0:inf);    // natural frequency
    parameter real preamp_q = 0.6 from (0:inf);      // quality factor
    parameter real preamp_ped = 0.38;                // output with no input current

    // BOOSTER
    parameter real booster_gain = -8;
    parameter real booster_tau = 15e-9 from (0:inf);
    parameter real booster_ped = 0.6;

    // SHAPER
    parameter real shaper_dc_tau = 1e-6 from (0:inf);
    parameter real baseline_share = 0.2 from [0:1);  // part of the input that VBL follows at DC
    parameter real baseline_tau = 60e-9 from (0:inf);
    parameter real shaper_gain = -3;
    parameter real shaper_loop_f0 = 50e6 from (0:inf);
    parameter real shaper_loop_q = 0.8 from (0:inf);
    parameter real shaper_tau = 6e-9 from (0:inf);   // integration pole
    parameter real shaper_clip = 0.5 from (0:inf);   // limit of the gain stage's swing
    parameter real shaper_knee = 4 from [1:inf);     // sharpness of the clip
    parameter real shaper_ped = 0.6;

    // DISCRIMINATOR
    parameter real disc_offset = 0;                  // trip point less VTH at mid code
    parameter real channel_offset = 0;               // this channel's own offset
    parameter real trim_lsb = 2e-3;                  // trip step a code, signed
    parameter integer trim = 16 from [0:31];
    parameter real disc_gain = 2000 from (0:inf);
    parameter real disc_tau = 1e-9 from (0:inf);
    parameter real vddd = 1.2;

    // INPUT-REFERRED NOISE
    parameter real noise_par = 0 from [0:inf);       // parallel current, A/rtHz
    parameter real noise_en = 0 from [0:inf);        // series voltage, V/rtHz
    parameter real noise_kf = 0 from [0:inf);        // series flicker, V^2 at 1 Hz

    real w0, ws, x, od, over, trip;

    analog begin
        w0 = `M_TWO_PI * preamp_f0;
        ws = `M_TWO_PI * shaper_loop_f0;

        // INPUT
        // IN is held at vin0 plus the series noise voltage, and iq carries the
        // current drawn from IN times rf. The strip capacitance takes no
        // signal, so the whole charge enters, and the series noise drives the
        // strip capacitance as it does at a real input.
        I(iq) <+ V(in) - vin0 - V(ne);
        I(in) <+ -V(iq) / rf;

        // INPUT-REFERRED NOISE
        // Only resistive paths leave the noise nodes, because ngspice's .noise
        // lost a noise source that reached the circuit through ddt.
        I(in) <+ white_noise(noise_par * noise_par, "parallel");
        I(in) <+ white_noise(2 * `P_Q * abs(V(iq) / rf), "shot");
        I(ne) <+ V(ne);
        I(ne) <+ white_noise(noise_en * noise_en, "series");
        I(ne) <+ flicker_noise(noise_kf, 1, "flicker");

        // PREAMPLIFIER
        // The output less its pedestal follows V(iq) through
        // 1/(1 + s/(q w0) + s^2/w0^2), and V(p2) is its derivative over w0.
        I(pre) <+ ddt(V(pre)) / w0 - V(p2);
        I(p2) <+ ddt(V(p2)) / w0 + V(pre) - preamp_ped + V(p2) / preamp_q - V(iq);

        // BOOSTER
        I(boo) <+ booster_tau * ddt(V(boo)) + V(boo) - booster_ped - booster_gain * (V(pre) - preamp_ped);

        // SHAPER
        I(a) <+ shaper_dc_tau * ddt(V(a)) + V(a) - shaper_dc_tau * ddt(V(boo));
        // VBL follows the input through the bias resistor below its
        // decoupling corner, and the gain stage amplifies the difference.
        I(vb) <+ baseline_tau * ddt(V(vb)) + V(vb) - baseline_share * V(a);
        I(g1) <+ ddt(V(g1)) / ws - V(g2);
        I(g2) <+ ddt(V(g2)) / ws + V(g1) + V(g2) / shaper_loop_q - (V(a) - V(vb));
        x = shaper_gain * V(g1);
        if (x > 0)
            od = x / pow(1 + pow(x / shaper_clip, shaper_knee), 1 / shaper_knee);
        else
            od = x;
        I(s) <+ shaper_tau * ddt(V(s)) + V(s) - od;
        V(sha) <+ shaper_ped + V(s);

        // DISCRIMINATOR
        trip = V(vth) + disc_offset + channel_offset + (trim - 16) * trim_lsb;
        over = V(sha) - trip;
        I(d) <+ disc_tau * ddt(V(d)) + V(d) - 0.5 * (1 + tanh(disc_gain * over));
        V(hit) <+ vddd * V(d);
    end
endmodule
