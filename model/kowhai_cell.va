// Output cell of kowhai-triad

`include "constants.vams"
`include "disciplines.vams"

module kowhai_cell(d, g, s);
    inout d, g, s;
    electrical d, g, s;
    electrical lag, loss;

    // channel of the lower device
    parameter real vth = 0.7;
    parameter real n = 1.5 from (0:inf);
    parameter real beta = 0.1 from [0:inf);
    parameter real theta = 0.0 from [0:inf);
    parameter real sigma = 0.0 from [0:inf);
    parameter real vsh = 1.0 from (0:inf);

    // cascode limit and output conductance
    parameter real imax = 0.1 from (0:inf);
    parameter real p = 2.0 from [1:inf);
    parameter real vknee = 0.5 from (0:inf);
    parameter real lambda = 0.0;
    parameter real alpha = 0.0 from [0:inf);
    parameter real kii = 0.0 from [0:inf);
    parameter real vii = 0.5 from (0:inf);

    // gate charge
    parameter real cg0 = 0.0;
    parameter real dcg = 0.0;
    parameter real vs = 0.1 from (0:inf);
    parameter real dca = 0.0;
    parameter real vfb = -0.5;
    parameter real va = 0.2 from (0:inf);
    parameter real dcf = 0.0;
    parameter real vgf = 1.0;
    parameter real vwf = 0.15 from (0:inf);

    // drain charge
    parameter real cd0 = 0.0;
    parameter real vj = 0.8 from (0:inf);
    parameter real m = 0.5 from [0:1);
    parameter real dcd = 0.0;
    parameter real vdk = 1.0;
    parameter real vdw = 0.2 from (0:inf);
    parameter real cgd = 0.0;
    parameter real cgk = 0.0 from [0:inf);
    parameter real vdg = 1.0;
    parameter real wdg = 0.2 from (0:inf);

    // channel delay through the cascode's middle node, shorter at high current
    parameter real tinf = 0.0 from [0:inf);
    parameter real tcur = 0.0 from [0:inf);
    parameter real idel = 1e-4 from (0:inf);
    parameter real rdel = 100.0 from (0:inf);

    // gate charge that follows the delayed current through the middle node (Miller)
    parameter real kmil = 0.0 from [0:inf);
    parameter real imil = 1e-4 from (0:inf);

    // lossy share of the gate capacitance, through the middle node to the source
    parameter real closs = 0.0 from [0:inf);
    parameter real rloss = 1.0 from (0:inf);

    real ut, slope, vgs, vds, vx, drive, vf, vr, ich, iu, ic, gain;
    real qg, qd, vlow, clow, idrain, delayed, qlag, qmil;

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 0)
                softplus = x + ln(1 + exp(-x));
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    analog begin
        ut = `P_K * $temperature / `P_Q;
        slope = 2 * n * ut;
        vgs = V(g, s);
        vds = V(d, s);

        // lower device, its drain held near vsh by the cascode
        vx = vds / pow(1 + pow(vds / vsh, 4), 0.25);
        drive = vgs - vth + sigma * vx;
        vf = slope * softplus(drive / slope);
        vr = slope * softplus((drive - n * vx) / slope);
        ich = beta * (vf * vf - vr * vr) / (1 + theta * vf);

        // cascode limit, sign from the lower device
        iu = imax * tanh(vds / vknee);
        ic = ich * abs(iu) / pow(pow(abs(ich), p) + pow(abs(iu), p) + 1e-60, 1 / p);

        // output conductance and impact ionisation
        gain = 1 + lambda * vds + alpha * (1 + kii * ic / imax) * exp(vds / vii);
        idrain = ic * gain;

        // delayed drain current on the internal node lag, in volts of rdel times amperes
        // Its charge grows as tinf + tcur / (|i| + idel) per ampere, so the delay falls with current.
        delayed = V(lag) / rdel;
        qlag = tinf * delayed + tcur * ln(1 + abs(delayed) / idel) * (delayed >= 0 ? 1 : -1);
        I(lag) <+ delayed - idrain;
        I(lag) <+ ddt(qlag);
        I(d, s) <+ delayed;

        // the middle node falls as the root of the current, and the lower device's
        // gate-drain capacitance carries that swing to the gate
        qmil = kmil * (sqrt(abs(delayed) + imil) - sqrt(imil));
        I(g, s) <+ ddt(qmil);
        I(g, loss) <+ ddt(closs * V(g, loss));
        I(loss, s) <+ V(loss, s) / rloss;

        // gate charge: channel above threshold, accumulation below flat band, and the fall
        // at high drive, where the lower device leaves saturation under the cascode
        qg = cg0 * vgs + dcg * vs * softplus((vgs - vth) / vs) - dca * va * softplus((vfb - vgs) / va)
            - dcf * vwf * softplus((vgs - vgf) / vwf);
        I(g, s) <+ ddt(qg);

        // drain charge: junctions, and the middle node below the cascode knee
        // Continue the junction charge as a line below -vj/2, where its power law would fail.
        vlow = -0.5 * vj;
        if (vds > vlow)
            qd = cd0 * vj / (1 - m) * (pow(1 + vds / vj, 1 - m) - 1);
        else begin
            clow = cd0 * pow(1 + vlow / vj, -m);
            qd = cd0 * vj / (1 - m) * (pow(1 + vlow / vj, 1 - m) - 1) + clow * (vds - vlow);
        end
        qd = qd - dcd * vdw * softplus((vdk - vds) / vdw);
        I(d, s) <+ ddt(qd);

        // gate-drain charge, larger below the knee, where the cascode no longer screens the gate
        I(g, d) <+ ddt((cgd + cgk * 0.5 * (1 + tanh((vdg - vds) / (2 * wdg)))) * V(g, d));
    end
endmodule
