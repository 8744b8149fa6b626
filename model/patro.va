// PATRO continuous-time model: the regulator's loop, enable path, currents and power-good
// Every switch is a tanh and every delay a ddt state, because OpenVAF gives wrong
// results for cross, timer, transition, idtmod and absdelay.

`include "constants.vams"
`include "disciplines.vams"

module patro_model(vin, vss, vout, vref, en, vdd_lo, pgood);
    inout vin, vss, vout, vref, en, vdd_lo, pgood;
    electrical vin, vss, vout, vref, en, vdd_lo, pgood;

    // states: gate, stage-1 output (from the second stage's balance), divider tap,
    // soft-start ramp, level-shifted enable, bias, power-good, and the input as
    // stage 1 and the feedforward path see it after their lags, and the shift of the
    // second stage's reference vr that the gate couples in
    electrical vg, v1, fb, ramp, shift, bias, good, in1, inff, vrs;

    // pass device (patro_pass run)
    parameter real kp = 0.038 from (0:inf);         // A/V^beta, gain of the overdrive law
    parameter real vtp = 0.5 from (0:inf);          // V, threshold magnitude
    parameter real vsub = 0.08 from (0:inf);        // V, softplus width of the overdrive, sets the subthreshold slope
    parameter real lambda = 0.05 from [0:inf);      // 1/V, channel-length modulation
    parameter real alpha = 0.3 from (0:inf);        // 1, triode knee over the overdrive
    parameter real beta = 2.1 from [1:3];           // 1, overdrive exponent, near 2 for a square law
    parameter real cgs = 2.5e-12 from [0:inf);      // F, gate to vin at the operating point
    parameter real cgd = 0.1e-12 from [0:inf);      // F, gate to vout of the device alone
    parameter real cdb = 1e-12 from [0:inf);        // F, vout to vin junction

    // error amplifier strengths over the pass current s, each q0 + qm tanh(s / qs)
    // with q0 in S or A, qm likewise and qs in A (patro_ea run, five gate levels)
    parameter real gm1_0 = 4e-5 from [0:inf);       // S, gm1 on the fixed tail
    parameter real gm1_m = 1.5e-4 from [0:inf);     // S, gm1 gained as the tail follows the load
    parameter real gm1_s = 1.4e-3 from (0:inf);     // A, pass current scale of that gain
    parameter real i1dn_0 = 3.5e-6 from [0:inf);    // A, largest stage-1 current out of V1, fixed part
    parameter real i1dn_m = 3.8e-5 from [0:inf);    // A, the same, load part
    parameter real i1dn_s = 2.1e-3 from (0:inf);    // A, its pass current scale
    parameter real i1up_0 = 3.7e-6 from [0:inf);    // A, largest stage-1 current into V1, fixed part
    parameter real i1up_m = 3.8e-5 from [0:inf);    // A, the same, load part
    parameter real i1up_s = 2.1e-3 from (0:inf);    // A, its pass current scale
    parameter real gmf_0 = 5e-5 from [0:inf);       // S, replica feedforward into the gate, fixed part
    parameter real gmf_m = 2.7e-4 from [0:inf);     // S, the same, load part
    parameter real gmf_s = 1.3e-3 from (0:inf);     // A, its pass current scale
    parameter real ipd_0 = 3.7e-6 from [0:inf);     // A, largest feedforward pull-down, fixed part
    parameter real ipd_m = 1.9e-4 from [0:inf);     // A, the same, load part
    parameter real ipd_s = 3.1e-3 from (0:inf);     // A, its pass current scale
    parameter real ipu_0 = 7.5e-6 from [0:inf);     // A, largest feedforward pull-up, fixed part
    parameter real ipu_m = 1.5e-4 from [0:inf);     // A, the same, load part
    parameter real ipu_s = 2.9e-3 from (0:inf);     // A, its pass current scale
    parameter real xff_0 = 0 from [0:inf);          // 1/V^2, upward bend of the feedforward, fixed part
    parameter real xff_m = 0 from (-inf:inf);       // 1/V^2, the same, load part
    parameter real xff_s = 1e-2 from (0:inf);       // A, its pass current scale
    parameter real gm5_0 = 3.2e-5 from [0:inf);     // S, second stage from V1, fixed part
    parameter real gm5_m = 4.5e-4 from [0:inf);     // S, the same, load part
    parameter real gm5_s = 1.1e-2 from (0:inf);     // A, its pass current scale
    parameter real i5up_0 = 0 from [0:inf);         // A, largest second-stage pull-up, fixed part
    parameter real i5up_m = 4.7e-3 from [0:inf);    // A, the same, load part
    parameter real i5up_s = 0.77 from (0:inf);      // A, its pass current scale
    parameter real i5dn_0 = 6e-7 from [0:inf);      // A, largest second-stage pull-down, fixed part
    parameter real i5dn_m = 1e-4 from [0:inf);      // A, the same, load part
    parameter real i5dn_s = 1.9e-2 from (0:inf);    // A, its pass current scale
    parameter real cm = 6e-12 from [0:inf);         // F, vout to V1
    parameter real cf = 5.5e-12 from [0:inf);       // F, vout to the gate
    parameter real c1 = 0.3e-12 from [0:inf);       // F, V1 to ground besides Cm
    parameter real cvg = 0.5e-12 from [0:inf);      // F, amplifier side of the gate to ground
    parameter real cin = 0.4e-12 from [0:inf);      // F, fb to ground, amplifier input and wiring
    parameter real ikick = 2e-4 from [0:inf);       // A, start-up pull-down on the gate
    parameter real vkick = 0.5 from (0:inf);        // V, pass vsg at which the kick is half off
    parameter real wkick = 0.01 from (0:inf);       // V, width of that turn-off
    parameter real sr_ramp = 1e6 from (0:inf);      // V/s, soft-start ramp rate
    parameter real tau_1 = 6e-9 from (0:inf);       // s, stage-1 lag after an fb step
    parameter real tau_ff = 5e-9 from (0:inf);      // s, feedforward lag after an fb step
    parameter real k_vr = 0.28 from [0:1];          // 1, share of a gate step that vr follows through MQ
    parameter real tau_vr = 125e-9 from (0:inf);    // s, recovery of vr after it

    // divider (patro_fbdiv run)
    parameter real rdiv = 120e3 from (0:inf);       // Ohm, string resistance
    parameter real ratio = 0.5 from (0:1);          // 1, fb over vout
    parameter real cfb = 2e-12 from [0:inf);        // F, vout to fb across the upper half

    // enable, bias and currents (patro_ea and patro_bias runs)
    parameter real tau_shift = 10e-9 from (0:inf);  // s, en to en_hv lag
    parameter real tau_on = 250e-9 from (0:inf);    // s, bias lag on, rdy at its half
    parameter real tau_off = 50e-9 from (0:inf);    // s, bias lag off
    parameter real iq_bias = 8e-6 from [0:inf);     // A, bias supply current
    parameter real iq_cmp = 5e-6 from [0:inf);      // A, comparator supply current
    parameter real iq_0 = 4e-5 from [0:inf);        // A, amplifier supply current, fixed part
    parameter real iq_m = 3.5e-4 from [0:inf);      // A, the same, load part
    parameter real iq_s = 1.3e-2 from (0:inf);      // A, its pass current scale
    parameter real ioff = 0.2e-6 from [0:inf);      // A, input current in power-down
    parameter real gdis = 1.5e-5 from [0:inf);      // S, vout discharge in power-down

    // power-good comparator (patro_pgood run)
    parameter real vrise = 1.116 from (0:inf);      // V, vout at which pgood rises
    parameter real vfall = 1.09 from (0:inf);       // V, vout at which pgood falls

    // design values, not from a block run
    parameter real ven_w = 0.02 from (0:inf);       // V, width of the en threshold, a logic input
    parameter real vin_min = 1.5 from (0:inf);      // V, vin below which the bias is taken as absent
    parameter real vlo_min = 0.5 from (0:inf);      // V, vdd_lo below which en is taken as low
    parameter real vsoft = 0.04 from (0:inf);       // V, smoothing of the lower of vref and the ramp, about 1.5 nUT
    parameter real wpg = 2e-3 from (0:inf);         // V, comparator input width, well under the hysteresis
    parameter real tau_pg = 100e-9 from (0:inf);    // s, comparator response
    parameter real rpg = 1e3 from (0:inf);          // Ohm, pgood output resistance
    parameter real ghold = 1e-3 from (0:inf);       // S, gate and V1 holds until rdy
    parameter real tau_follow = 10e-9 from (0:inf); // s, ramp following fb until rdy
    parameter real cstate = 1e-12 from (0:inf);     // F, scale of the state nodes

    real en_s, supply_ok, shift_s, bias_s, rdy, tau_bias;
    real vsg, vsd, vov, s, ip;
    real gm1, i1dn, i1up, gmf, ipd_ff, ipu_ff, xff, gm5, i5up, i5dn, iq_ea;
    real vp, vid, i1, iff, i5, kick, gate_drive;
    real vth, good_s, clamp;

    // a transconductance's current x, saturating at +high and -low with equal slopes at zero
    analog function real limited;
        input x, high, low;
        real x, high, low;
        limited = (x >= 0) ? high * tanh(x / high) : low * tanh(x / low);
    endfunction

    analog begin
        // enable
        supply_ok = 0.25 * (1 + tanh((V(vin, vss) - vin_min) / 0.05)) * (1 + tanh((V(vdd_lo, vss) - vlo_min) / 0.05));
        en_s = 0.5 * (1 + tanh((V(en, vss) - 0.5 * V(vdd_lo, vss)) / ven_w)) * supply_ok;

        // level shifter and bias lags
        I(shift, vss) <+ cstate * (V(shift, vss) - en_s) / tau_shift;
        I(shift, vss) <+ ddt(cstate * V(shift, vss));
        shift_s = min(max(V(shift, vss), 0), 1);

        tau_bias = tau_off + (tau_on - tau_off) * 0.5 * (1 + tanh((en_s - V(bias, vss)) / 0.02));
        I(bias, vss) <+ cstate * (V(bias, vss) - en_s) / tau_bias;
        I(bias, vss) <+ ddt(cstate * V(bias, vss));
        bias_s = min(max(V(bias, vss), 0), 1);
        rdy = 0.5 * (1 + tanh((V(bias, vss) - 0.5) / 0.05));

        // pass device
        vsg = V(vin, vg);
        vsd = V(vin, vout);
        vov = vsub * ln(1 + exp((vsg - vtp) / vsub));
        s = kp * pow(vov, beta);
        ip = s * (1 + lambda * abs(vsd)) * tanh(vsd / (alpha * vov + vsub));
        I(vin, vout) <+ ip;
        I(vin, vg) <+ ddt(cgs * V(vin, vg));
        I(vg, vout) <+ ddt((cgd + cf) * V(vg, vout));
        I(vout, vin) <+ ddt(cdb * V(vout, vin));

        // amplifier strengths follow the pass current through the sense devices
        gm1 = gm1_0 + gm1_m * tanh(s / gm1_s);
        i1dn = i1dn_0 + i1dn_m * tanh(s / i1dn_s) + 1e-12;
        i1up = i1up_0 + i1up_m * tanh(s / i1up_s) + 1e-12;
        gmf = gmf_0 + gmf_m * tanh(s / gmf_s);
        ipd_ff = ipd_0 + ipd_m * tanh(s / ipd_s) + 1e-12;
        ipu_ff = ipu_0 + ipu_m * tanh(s / ipu_s) + 1e-12;
        xff = max(xff_0 + xff_m * tanh(s / xff_s), 0);
        gm5 = gm5_0 + gm5_m * tanh(s / gm5_s);
        i5up = i5up_0 + i5up_m * tanh(s / i5up_s) + 1e-12;
        i5dn = i5dn_0 + i5dn_m * tanh(s / i5dn_s) + 1e-12;
        iq_ea = iq_0 + iq_m * tanh(s / iq_s);

        // input pair follows the lower of vref and the soft-start ramp
        vp = -vsoft * ln(exp(-V(vref, vss) / vsoft) + exp(-V(ramp, vss) / vsoft));
        vid = vp - V(fb, vss);
        I(in1, vss) <+ cstate * (V(in1, vss) - vid) / tau_1;
        I(in1, vss) <+ ddt(cstate * V(in1, vss));
        I(inff, vss) <+ cstate * (V(inff, vss) - vid) / tau_ff;
        I(inff, vss) <+ ddt(cstate * V(inff, vss));

        // stage 1 into V1 and Cm, held at balance until rdy
        i1 = limited(gm1 * V(in1, vss), i1dn, i1up);
        I(v1, vss) <+ rdy * i1;
        I(v1, vss) <+ (1 - rdy) * ghold * V(v1, vss) + 1e-9 * V(v1, vss);
        I(vout, v1) <+ ddt(cm * V(vout, v1));
        I(v1, vss) <+ ddt(c1 * V(v1, vss));

        // class-AB gate drive: second stage from V1, replica feedforward, start-up kick
        I(vrs, vss) <+ cstate * V(vrs, vss) / tau_vr;
        I(vrs, vss) <+ ddt(cstate * (V(vrs, vss) - k_vr * V(vg, vss)));
        i5 = limited(gm5 * V(v1, vrs), i5up, i5dn);
        iff = limited(gmf * V(inff, vss) * (1 + xff * V(inff, vss) * V(inff, vss)), ipd_ff, ipu_ff);
        kick = bias_s * ikick * 0.5 * (1 - tanh((vsg - vkick) / wkick));
        gate_drive = rdy * (i5 - iff) - kick;
        I(vss, vg) <+ gate_drive;
        I(vg, vin) <+ (1 - rdy) * ghold * V(vg, vin);
        I(vg, vss) <+ ddt(cvg * V(vg, vss));

        // soft-start ramp: follows fb until rdy, then rises at sr_ramp up to near vin
        clamp = 0.5 * (1 - tanh((V(ramp, vin) + 0.1) / 0.05));
        I(vss, ramp) <+ cstate * rdy * sr_ramp * clamp;
        I(ramp, fb) <+ cstate * (1 - rdy) * V(ramp, fb) / tau_follow;
        I(ramp, vss) <+ ddt(cstate * V(ramp, vss));

        // divider, cut at its bottom in power-down, and the output discharge
        I(vout, fb) <+ V(vout, fb) / (rdiv * (1 - ratio));
        I(vout, fb) <+ ddt(cfb * V(vout, fb));
        I(fb, vss) <+ shift_s * V(fb, vss) / (rdiv * ratio) + 1e-12 * V(fb, vss);
        I(fb, vss) <+ ddt(cin * V(fb, vss));
        I(vout, vss) <+ (1 - shift_s) * gdis * V(vout, vss);

        // input current besides the pass device
        I(vin, vss) <+ bias_s * (iq_bias + iq_cmp + iq_ea) + (1 - bias_s) * ioff;

        // power-good: the state's own level picks the threshold, which gives the hysteresis
        vth = vrise - (vrise - vfall) * V(good, vss);
        I(good, vss) <+ cstate * (V(good, vss) - rdy * en_s * 0.5 * (1 + tanh((V(vout, vss) - vth) / wpg))) / tau_pg;
        I(good, vss) <+ ddt(cstate * V(good, vss));
        good_s = 0.5 * (1 + tanh((V(good, vss) - 0.5) / 0.05)) * en_s;
        I(pgood, vss) <+ (V(pgood, vss) - V(vdd_lo, vss) * good_s) / rpg;
    end
endmodule
