`include "disciplines.vams"
`include "constants.vams"

module deveddy_va(VDD, VSS, IBIAS, EN, RANGE, B3, B2, B1, B0, LSEN, LREF, VOSP, VOSN, VORP, VORN);
    inout VDD, VSS, IBIAS, EN, RANGE, B3, B2, B1, B0, LSEN, LREF, VOSP, VOSN, VORP, VORN;
    electrical VDD, VSS, IBIAS, EN, RANGE, B3, B2, B1, B0, LSEN, LREF, VOSP, VOSN, VORP, VORN;
    electrical NS, NR;

    // APPLICATION
    parameter real lscale = 100e-9 from (0:inf);   // H per V at LSEN and LREF
    parameter real q = 20 from (0:inf);
    parameter real fq = 126e6 from (0:inf);        // frequency at which the coils have Q = q
    parameter real cpin = 0.3e-12 from [0:inf);
    parameter real lbond = 1.5e-9 from [0:inf);

    // TANK
    parameter real ct = 8e-12 from (0:inf);        // across the nodes
    parameter real cns = 1e-12 from [0:inf);       // sensor node to ground
    parameter real cnr = 1e-12 from [0:inf);
    parameter real gns = 0 from (-inf:inf);
    parameter real gnr = 0 from (-inf:inf);
    parameter real asat = 2.0 from (0:inf);        // differential amplitude limit
    parameter real rp = 2000 from (0:inf);         // differential parallel resistance

    // TAIL CURRENT
    parameter real i0 = 520e-6 from [0:inf);
    parameter real istep = 109.3e-6 from [0:inf);
    parameter real ibnom = 10e-6 from (0:inf);
    parameter real rib = 90e3 from (0:inf);        // IBIAS pin to VSS

    // CAPACITORS
    parameter real cin = 500e-15 from [0:inf);
    parameter real csoc = 500e-15 from [0:inf);
    parameter real crefa = 25e-15 from [0:inf);
    parameter real crefb = 100e-15 from [0:inf);
    parameter real cka = 2.25e-15 from [0:inf);
    parameter real ckb = 9e-15 from [0:inf);

    // CLOCK AND CHANNELS
    parameter real phi8 = 20 from (-180:180);      // deg, LO late is positive
    parameter real phi0 = 20 from (-180:180);
    parameter real a8 = 1.8 from (0:inf);          // differential tank amplitude at code 8
    parameter real a0 = 0.66 from (0:inf);
    parameter real thetas = 0 from (-90:90);       // deg, lag of the current reaching the mixer
    parameter real thetar = 0 from (-90:90);
    parameter real gs = 1 from (0:inf);            // share of the demodulated current, switching
    parameter real gr = 1 from (0:inf);
    parameter real phig = 0 from (-45:45);         // deg, the mixers switch ahead of LO
    parameter real igs0 = 0;                       // clock-gap current at the sensor input, A
    parameter real igs1 = 0;                       // A/V
    parameter real igs2 = 0;                       // A/V^2
    parameter real igr0 = 0;                       // at the reference input, A
    parameter real rts = 10e3 from (0:inf);        // V(VOSP,VOSN) per demodulated amp
    parameter real rtr = 10e3 from (0:inf);
    parameter real fps = 3e6 from (0:inf);
    parameter real fpr = 3e6 from (0:inf);
    parameter real voffs = 0;
    parameter real voffr = 0;
    parameter real vcm = 0.6;
    parameter real rout = 10 from (0:inf);         // output resistance, not fitted

    real vdd, en, rng, code, itail, ls, lr, w, k;
    real rq, d;
    real ysr, ysi, yrr, yri, ssr, ssi, ser, sei;
    real ad, vsr, vsi, vrr, vri, phi, phase_s, phase_r;
    real cref, ck, is, ir, fexc;

    // Admittance of a die node to ground: the coil behind its pin capacitance and bond wire,
    // and the node's own capacitance and conductance
    analog function real node_admittance;
        input w, l, cn, gn, rq, cpin, lbond;
        output yre, yim;
        real w, l, cn, gn, rq, cpin, lbond, yre, yim;
        real r, d, ar, ai, zr, zi;
        begin
            r = rq * l;
            d = r * r + w * w * l * l;
            ar = r / d;
            ai = w * cpin - w * l / d;
            d = ar * ar + ai * ai;
            zr = ar / d;
            zi = -ai / d + w * lbond;
            d = zr * zr + zi * zi;
            yre = zr / d + gn;
            yim = -zi / d + w * cn;
            node_admittance = yre;
        end
    endfunction

    // Series combination Y_s Y_r / (Y_s + Y_r)
    analog function real series_admittance;
        input ar, ai, br, bi;
        output sre, sim;
        real ar, ai, br, bi, sre, sim;
        real nr, ni, dr, di, d;
        begin
            nr = ar * br - ai * bi;
            ni = ar * bi + ai * br;
            dr = ar + br;
            di = ai + bi;
            d = dr * dr + di * di;
            sre = (nr * dr + ni * di) / d;
            sim = (ni * dr - nr * di) / d;
            series_admittance = sre;
        end
    endfunction

    // Logic level against VDD, smooth so that the model has no events
    analog function real level;
        input v, vdd;
        real v, vdd;
        level = 0.5 * (1 + tanh((v - 0.5 * vdd) / 0.05));
    endfunction

    analog begin
        vdd = V(VDD, VSS);
        en = level(V(EN, VSS), vdd);
        rng = level(V(RANGE, VSS), vdd);
        code = 8 * level(V(B3, VSS), vdd) + 4 * level(V(B2, VSS), vdd)
             + 2 * level(V(B1, VSS), vdd) + level(V(B0, VSS), vdd);

        // BIAS PIN
        I(IBIAS, VSS) <+ V(IBIAS, VSS) / rib;
        itail = en * (i0 + code * istep) * V(IBIAS, VSS) / (rib * ibnom);

        rq = 2 * `M_PI * fq / q;
        ls = max(V(LSEN, VSS), 0.01) * lscale;
        lr = max(V(LREF, VSS), 0.01) * lscale;

        // FREQUENCY
        // Im(Y_t + Y_s Y_r / (Y_s + Y_r)) = 0, by w <- w sqrt(-B(w) / (w ct)), which is exact in
        // one step for a plain LC and converges in a few for the coils' parasitics.
        w = 1 / sqrt((ls + lr + 2 * lbond) * ct);
        for (k = 0; k < 8; k = k + 1) begin
            d = node_admittance(w, ls, cns, gns, rq, cpin, lbond, ysr, ysi);
            d = node_admittance(w, lr, cnr, gnr, rq, cpin, lbond, yrr, yri);
            d = series_admittance(ysr, ysi, yrr, yri, ser, sei);
            w = w * sqrt(max(-sei / (w * ct), 1e-3));
        end
        d = node_admittance(w, ls, cns, gns, rq, cpin, lbond, ysr, ysi);
        d = node_admittance(w, lr, cnr, gnr, rq, cpin, lbond, yrr, yri);
        ssr = ysr + yrr;
        ssi = ysi + yri;
        fexc = w / (2 * `M_PI);

        // AMPLITUDE AND SPLIT
        // V_s = A_d Y_r / (Y_s + Y_r), V_r = -A_d Y_s / (Y_s + Y_r), phase reference V(LSEN,LREF)
        ad = asat * tanh((2 / `M_PI) * itail * rp / asat);
        d = ssr * ssr + ssi * ssi;
        vsr = ad * (yrr * ssr + yri * ssi) / d;
        vsi = ad * (yri * ssr - yrr * ssi) / d;
        vrr = -ad * (ysr * ssr + ysi * ssi) / d;
        vri = -ad * (ysi * ssr - ysr * ssi) / d;

        // CLOCK PHASE, interpolated in ln A_d
        phi = phi8 + (phi0 - phi8) * ln(max(ad, 1e-3) / a8) / ln(a0 / a8);

        // DEMODULATED CURRENTS
        // 4 f Re{C V exp(j(phi - phig - theta))} + I_gap; the reference mixer has LO and LOB
        // swapped. The clock's gaps leave a DC current I_gap at each channel's input, igs0 +
        // igs1 A_d + igs2 A_d^2 at the sensor's and igr0 at the reference's, and they make both
        // mixers switch phig ahead of the LO edges. I_gap stops with the clock, so EN gates it.
        cref = rng * crefb + (1 - rng) * crefa;
        ck = rng * ckb + (1 - rng) * cka;
        phase_s = (phi - phig - thetas) * `M_PI / 180;
        phase_r = (phi - phig - thetar) * `M_PI / 180;
        is = 4 * fexc * gs * ((cin * vsr + csoc * vrr) * cos(phase_s)
                              - (cin * vsi + csoc * vri) * sin(phase_s))
             + en * (igs0 + (igs1 + igs2 * ad) * ad);
        ir = 4 * fexc * gr * ((ck * vsr - cref * vrr) * cos(phase_r)
                              - (ck * vsi - cref * vri) * sin(phase_r))
             + en * igr0;

        // CHANNELS
        // V(NS) + dV(NS)/dt / w_p = R_T I + V_off
        I(NS) <+ V(NS) - (rts * is + voffs);
        I(NS) <+ ddt(V(NS)) / (2 * `M_PI * fps);
        I(NR) <+ V(NR) - (rtr * ir + voffr);
        I(NR) <+ ddt(V(NR)) / (2 * `M_PI * fpr);

        I(VOSP, VSS) <+ (V(VOSP, VSS) - (vcm + 0.5 * V(NS))) / rout;
        I(VOSN, VSS) <+ (V(VOSN, VSS) - (vcm - 0.5 * V(NS))) / rout;
        I(VORP, VSS) <+ (V(VORP, VSS) - (vcm + 0.5 * V(NR))) / rout;
        I(VORN, VSS) <+ (V(VORN, VSS) - (vcm - 0.5 * V(NR))) / rout;
    end
endmodule
