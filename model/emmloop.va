// emmloop channel, behavioural model

`include "disciplines.vams"
`include "constants.vams"

// smooth switch state, 0 below vlogic/2 and 1 above
`define state(v) (0.5 * (1 + tanh(((v) - 0.5 * vlogic) / vslope)))

// smooth max(x, 0) with corner width w
`define softplus(x, w) (max((x), 0) + (w) * ln(1 + exp(-abs(x) / (w))))

module emmloop_model(vdd, vss, inp, inn, fbp, fbn, outp, outn,
                     pd, pre, samp, osten, cfsh, cfon, g0, g1);
    inout vdd, vss, inp, inn, fbp, fbn, outp, outn;
    input pd, pre, samp, osten, cfsh, cfon, g0, g1;
    electrical vdd, vss, inp, inn, fbp, fbn, outp, outn;
    electrical pd, pre, samp, osten, cfsh, cfon, g0, g1;

    // summing nodes, Cf plates, transconductor outputs, hold pair
    electrical sump, sumn, cfp, cfn, ostp, ostn, holdp, holdn;
    // feedback amplifier outputs and internal states
    electrical fbap, fban, fbstate, pole2, bias;

    // controls
    parameter real vlogic = 1.2 from (0:inf);
    parameter real vslope = 0.03 from (0:inf);
    parameter real t_bias = 50n from (0:inf);

    // ea_ota
    parameter real gm = 1.8m from (0:inf);
    parameter real aux_ratio = 0.0333 from [0:1);
    parameter real gout = 0.2u from (0:inf);
    parameter real cout = 0.3p from [0:inf);
    parameter real fp2 = 200M from (0:inf);
    parameter real isat = 240u from (0:inf);
    parameter real vlim = 2.5 from (0:inf);

    // ea_network
    parameter real rin = 40k from (0:inf);
    parameter real rfb = 40k from (0:inf);
    parameter real rf = 2M from (0:inf);
    parameter real cf = 20p from (0:inf);
    parameter real r_cfon = 300 from (0:inf);
    parameter real r_cfsh = 2k from (0:inf);

    // ost
    parameter real gm_ost = 4u from (0:inf);
    parameter real gout_ost = 13n from (0:inf);
    parameter real c_ost = 1p from (0:inf);
    parameter real isat_ost = 6.6u from (0:inf);
    parameter real vlim_ost = 1.0 from (0:inf);
    parameter real r_park_ost = 10k from (0:inf);

    // hold_switch and hold_cap
    parameter real r_switch = 20k from (0:inf);
    parameter real r_precharge = 10.5k from (0:inf);
    parameter real r_short = 20k from (0:inf);
    parameter real c_hold = 20p from (0:inf);
    parameter real g_leak = 1p from (0:inf);

    // fbamp, gain magnitude and input resistance from the pins at each step
    parameter real gain0 = 1.0 from (0:inf);
    parameter real gain1 = 1.0593 from (0:inf);
    parameter real gain2 = 1.1220 from (0:inf);
    parameter real gain3 = 1.1885 from (0:inf);
    parameter real f_fb = 20M from (0:inf);
    parameter real rin_fb0 = 30k from (0:inf);
    parameter real rin_fb1 = 29k from (0:inf);
    parameter real rin_fb2 = 28k from (0:inf);
    parameter real rin_fb3 = 27k from (0:inf);
    parameter real r_fb_out = 10 from (0:inf);

    // output limits of the clamps
    parameter real g_limit = 1m from (0:inf);
    parameter real v_corner = 20m from (0:inf);
    parameter real g_off = 1p from [0:inf);

    real vcm, powered, on_pre, on_samp, on_ost, on_cfsh, on_cfon, on_pd, s0, s1;
    real gain, rin_fb, vin, iota, vod, iclamp, vost, iost, vhold_od, iclamp_ost;

    analog begin
        vcm = 0.5 * V(vdd, vss);

        // control states
        on_pd = `state(V(pd, vss));
        on_pre = `state(V(pre, vss));
        on_samp = `state(V(samp, vss));
        on_ost = `state(V(osten, vss));
        on_cfsh = `state(V(cfsh, vss));
        on_cfon = `state(V(cfon, vss));
        s0 = `state(V(g0, vss));
        s1 = `state(V(g1, vss));

        // bias envelope after pd falls
        I(bias) <+ V(bias) - (1 - on_pd);
        I(bias) <+ ddt(t_bias * V(bias));
        powered = V(bias);

        // network, the input crossed onto the opposite summing node
        I(inp, sumn) <+ V(inp, sumn) / rin;
        I(inn, sump) <+ V(inn, sump) / rin;
        I(fban, sumn) <+ V(fban, sumn) / rfb;
        I(fbap, sump) <+ V(fbap, sump) / rfb;
        I(outp, sumn) <+ V(outp, sumn) / rf;
        I(outn, sump) <+ V(outn, sump) / rf;

        // Cf with its connect and discharge switches
        I(cfp, outp) <+ cf * ddt(V(cfp, outp));
        I(cfn, outn) <+ cf * ddt(V(cfn, outn));
        I(sumn, cfp) <+ (on_cfon / r_cfon + g_off) * V(sumn, cfp);
        I(sump, cfn) <+ (on_cfon / r_cfon + g_off) * V(sump, cfn);
        I(cfp, outp) <+ (on_cfsh / r_cfsh + g_off) * V(cfp, outp);
        I(cfn, outn) <+ (on_cfsh / r_cfsh + g_off) * V(cfn, outn);

        // OTA input, the auxiliary pair driven by the hold pair crossed
        vin = V(sump, sumn) + aux_ratio * V(holdn, holdp);

        // second pole
        I(pole2) <+ V(pole2) - vin;
        I(pole2) <+ ddt(V(pole2)) / (`M_TWO_PI * fp2);

        // output current, slew-limited by the tail
        iota = powered * isat * tanh(gm * V(pole2) / isat);
        I(outp, vss) <+ -0.5 * iota + gout * (V(outp, vss) - vcm) + cout * ddt(V(outp, vss));
        I(outn, vss) <+ 0.5 * iota + gout * (V(outn, vss) - vcm) + cout * ddt(V(outn, vss));

        // differential output range
        vod = V(outp, outn);
        iclamp = g_limit * (`softplus(vod - vlim, v_corner) - `softplus(-vod - vlim, v_corner));
        I(outp, outn) <+ iclamp;

        // offset-sampling transconductor on the OTA outputs
        vost = V(outp, outn);
        iost = powered * on_ost * isat_ost * tanh(gm_ost * vost / isat_ost);
        I(ostp, vss) <+ -0.5 * iost + gout_ost * (V(ostp, vss) - vcm) + c_ost * ddt(V(ostp, vss));
        I(ostn, vss) <+ 0.5 * iost + gout_ost * (V(ostn, vss) - vcm) + c_ost * ddt(V(ostn, vss));

        // transconductor output range and parking
        iclamp_ost = g_limit * (`softplus(V(ostp, ostn) - vlim_ost, v_corner)
                                - `softplus(-V(ostp, ostn) - vlim_ost, v_corner));
        I(ostp, ostn) <+ iclamp_ost;
        I(ostp, vss) <+ (1 - on_ost) / r_park_ost * (V(ostp, vss) - vcm);
        I(ostn, vss) <+ (1 - on_ost) / r_park_ost * (V(ostn, vss) - vcm);

        // hold switch, precharge to the reference, short in power-down
        // The open switch's leakage is part of g_leak, which the hold switch's own bench measures.
        I(ostp, holdp) <+ on_samp / r_switch * V(ostp, holdp);
        I(ostn, holdn) <+ on_samp / r_switch * V(ostn, holdn);
        I(holdp, vss) <+ (on_pre / r_precharge + g_leak) * (V(holdp, vss) - vcm);
        I(holdn, vss) <+ (on_pre / r_precharge + g_leak) * (V(holdn, vss) - vcm);
        I(holdp, holdn) <+ on_pd / r_short * V(holdp, holdn);

        // hold capacitors
        I(holdp, vss) <+ c_hold * ddt(V(holdp, vss));
        I(holdn, vss) <+ c_hold * ddt(V(holdn, vss));

        // feedback amplifier: step gain, one pole, outputs crossed into the network
        gain = gain0 * (1 - s0) * (1 - s1) + gain1 * s0 * (1 - s1)
             + gain2 * (1 - s0) * s1 + gain3 * s0 * s1;
        rin_fb = rin_fb0 * (1 - s0) * (1 - s1) + rin_fb1 * s0 * (1 - s1)
               + rin_fb2 * (1 - s0) * s1 + rin_fb3 * s0 * s1;
        I(fbstate) <+ V(fbstate) - powered * gain * V(fbp, fbn);
        I(fbstate) <+ ddt(V(fbstate)) / (`M_TWO_PI * f_fb);
        I(fbap, vss) <+ (V(fbap, vss) - (vcm - 0.5 * V(fbstate))) / r_fb_out;
        I(fban, vss) <+ (V(fban, vss) - (vcm + 0.5 * V(fbstate))) / r_fb_out;
        I(fbp, vss) <+ (V(fbp, vss) - vcm) / rin_fb;
        I(fbn, vss) <+ (V(fbn, vss) - vcm) / rin_fb;
    end
endmodule
