`include "constants.vams"
`include "disciplines.vams"

module tutquad(VDD, VSS, VREF, X1, X2, Y1, Y2, OUT, VMID);
    inout VDD, VSS, VREF, X1, X2, Y1, Y2, OUT, VMID;
    electrical VDD, VSS, VREF, X1, X2, Y1, Y2, OUT, VMID;
    electrical xn, yn, yp, wp;

    // bias
    parameter real vref_nom = 1.2 from (0:inf);
    parameter real ix = 400e-6 from (0:inf);          // X tail sum at VREF = vref_nom (A)
    parameter real iy = 1.0e-3 from (0:inf);          // Y tail sum at VREF = vref_nom (A)
    parameter real kvmid = 1.25 from (0:inf);         // VMID per VREF
    parameter real vmid_off = 0.0;                    // VMID buffer offset (V)
    parameter real rvmid = 12.0 from (0:inf);         // VMID output resistance (ohm)
    parameter real idd = 2.37e-3 from [0:inf);        // supply current (A)

    // input pairs
    parameter real rx = 3920.0 from (0:inf);          // X degeneration (ohm)
    parameter real ry = 1960.0 from (0:inf);          // Y degeneration (ohm)
    parameter real nf = 1.018 from (0:inf);           // npn13G2 emission coefficient at 27 C (kit)
    parameter real tnf = 1.5e-4;                      // its temperature coefficient (1/K, kit)
    parameter real tx = 0.0 from [-0.5:0.5];          // X tails' compression (1/V^2)
    parameter real ty = 0.0 from [-0.5:0.5];          // Y tails' compression (1/V^2)
    parameter real vos_x = 0.0;                       // X input offset (V)
    parameter real vos_y = 0.0;                       // Y input offset (V)
    parameter real beta = 700.0 from (1:inf);         // pairs' current gain (base current)

    // diodes and quad
    parameter real gq = 1.0 from (0:inf);             // quad gain (alpha squared)
    parameter real dq = 0.0;                          // diodes' departure from inverse tanh
    parameter real fx = 0.0;                          // X feedthrough current (A per unit x)
    parameter real fy = 0.0;                          // Y feedthrough current (A per unit y)
    parameter real i0 = 0.0;                          // core offset current (A)

    // converter and output
    parameter real gconv = 3580.0 from (0:inf);       // transresistance (V/A), I(ON) - I(OP) to OUT
    parameter real vout_off = 0.0;                    // converter offset (V)
    parameter real out_lo = 0.35;                     // lowest output (V above VSS)
    parameter real out_hi_drop = 0.6;                 // highest output below VDD (V)
    parameter real out_knee = 0.02 from (0:inf);      // roundness of the swing limits (V)
    parameter real rout = 5.0 from (0:inf);           // output resistance (ohm)

    // common-mode windows and poles
    parameter real x_cm_lo = 1.28, x_cm_hi = 1.62;    // X window at tt (V)
    parameter real y_cm_lo = 1.25, y_cm_hi = 1.67;    // Y window at tt (V)
    parameter real cm_edge = 0.03 from (0:inf);       // width of the gain loss at each end (V)
    parameter real fp_y = 30e6 from (0:inf);          // Y path pole (Hz)
    parameter real fp_w = 10e6 from (0:inf);          // converter pole (Hz)

    real vt, ixb, iyb, vx, vy, x, y, ux, uy, xa, ya, xq, wx, wy, cmx, cmy, didiff, w, hi, tmp;
    real gnorm;

    // atanh continued straight past |u| = 0.995
    // Newton may step outside (-1, 1) on the way to a solution.
    analog function real satanh;
        input u;
        real u, uc, a;
        begin
            uc = 0.995;
            a = 0.5 * ln((1.0 + uc) / (1.0 - uc));
            if (u > uc)
                satanh = a + (u - uc) / (1.0 - uc * uc);
            else if (u < -uc)
                satanh = -a + (u + uc) / (1.0 - uc * uc);
            else
                satanh = 0.5 * ln((1.0 + u) / (1.0 - u));
        end
    endfunction

    // smooth min and max
    analog function real smax;
        input a, b, k;
        real a, b, k;
        smax = 0.5 * (a + b + sqrt((a - b) * (a - b) + k * k));
    endfunction

    analog function real smin;
        input a, b, k;
        real a, b, k;
        smin = 0.5 * (a + b - sqrt((a - b) * (a - b) + k * k));
    endfunction

    analog begin
        vt = nf * (1.0 + tnf * ($temperature - `P_CELSIUS0 - 27.0)) * $vt($temperature);
        gnorm = 1e-3;

        // bias from VREF
        ixb = ix * V(VREF, VSS) / vref_nom;
        iyb = iy * V(VREF, VSS) / vref_nom;

        // x and y: the degenerated pairs' implicit equations
        // The drop across RX or RY is shortened by the split tails' output conductance, which
        // grows as a tail's VDS falls toward its knee.
        x = V(xn, VSS);
        y = V(yn, VSS);
        vx = V(X1, X2) - vos_x;
        vy = V(Y1, Y2) - vos_y;
        ux = (rx * ixb / 2.0) * x;
        uy = (ry * iyb / 2.0) * y;
        I(xn, VSS) <+ gnorm * (ux * (1.0 - tx * ux * ux) + 2.0 * vt * satanh(x) - vx);
        I(yn, VSS) <+ gnorm * (uy * (1.0 - ty * uy * uy) + 2.0 * vt * satanh(y) - vy);

        // base currents of the pairs
        I(X1, VSS) <+ ixb * (1.0 + x) / (2.0 * beta);
        I(X2, VSS) <+ ixb * (1.0 - x) / (2.0 * beta);
        I(Y1, VSS) <+ iyb * (1.0 + y) / (2.0 * beta);
        I(Y2, VSS) <+ iyb * (1.0 - y) / (2.0 * beta);

        // Y path pole
        I(yp, VSS) <+ gnorm * (V(yp, VSS) - y);
        I(yp, VSS) <+ ddt(gnorm * V(yp, VSS) / (2.0 * `M_PI * fp_y));

        // common-mode windows
        cmx = 0.5 * (V(X1, VSS) + V(X2, VSS));
        cmy = 0.5 * (V(Y1, VSS) + V(Y2, VSS));
        wx = 0.25 * (1.0 + tanh((cmx - x_cm_lo) / cm_edge)) * (1.0 + tanh((x_cm_hi - cmx) / cm_edge));
        wy = 0.25 * (1.0 + tanh((cmy - y_cm_lo) / cm_edge)) * (1.0 + tanh((y_cm_hi - cmy) / cm_edge));
        xa = wx * x;
        ya = wy * V(yp, VSS);

        // diodes and quad
        tmp = satanh(xa);
        xq = tanh(tmp + dq * xa);
        didiff = -gq * iyb * xq * ya - fx * xa - fy * ya - i0;

        // converter, its pole and the swing
        w = V(VMID, VSS) + vout_off - gconv * didiff;
        I(wp, VSS) <+ gnorm * (V(wp, VSS) - w);
        I(wp, VSS) <+ ddt(gnorm * V(wp, VSS) / (2.0 * `M_PI * fp_w));
        hi = V(VDD, VSS) - out_hi_drop;
        w = smin(smax(V(wp, VSS), out_lo, out_knee), hi, out_knee);
        I(OUT, VSS) <+ (V(OUT, VSS) - w) / rout;

        // VMID buffer and supply
        I(VMID, VSS) <+ (V(VMID, VSS) - (kvmid * V(VREF, VSS) + vmid_off)) / rvmid;
        I(VDD, VSS) <+ idd;
    end
endmodule
