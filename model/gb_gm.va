// ----------------------------------------------------------------------------
// gb_gm.va  polynomial model of the input pair M1 and M3
// ----------------------------------------------------------------------------
// The coefficients are derivatives of the drain currents at the operating
// point (vg0, vs0, vd0), fitted from DC sweeps of the extracted core, and the
// capacitances come from its AC admittances at 2.45 GHz.

`include "disciplines.vams"

module gb_gm(d, g, s1, b);
    inout d, g, s1, b;
    electrical d, g, s1, b;

    // operating point
    parameter real vg0 = 0.85;
    parameter real vs0 = 0.0;
    parameter real vd0 = 0.8;

    // M1, degenerated half: current in vgs and vbs
    parameter real i0_m1    = 0.0;
    parameter real gm_m1    = 0.0;
    parameter real gm2_m1   = 0.0;
    parameter real gm3_m1   = 0.0;
    parameter real gmb_m1   = 0.0;
    parameter real gmb2_m1  = 0.0;
    parameter real gmb3_m1  = 0.0;
    parameter real gmx_m1   = 0.0;
    parameter real gmx21_m1 = 0.0;
    parameter real gmx12_m1 = 0.0;
    parameter real gds_m1   = 0.0;

    // M3, boost half: current in vgs, source on b
    parameter real i0_m3  = 0.0;
    parameter real gm_m3  = 0.0;
    parameter real gm2_m3 = 0.0;
    parameter real gm3_m3 = 0.0;
    parameter real gds_m3 = 0.0;

    // capacitances
    parameter real cgs_m1 = 0.0;
    parameter real cgd_m1 = 0.0;
    parameter real csb_m1 = 0.0;
    parameter real cds_m1 = 0.0;
    parameter real cgs_m3 = 0.0;
    parameter real cgd_m3 = 0.0;
    parameter real cdb    = 0.0;

    real v, u, w, x, y, i1, i3;

    analog begin
        // deviations from the operating point
        v = V(g, s1) - (vg0 - vs0);
        u = V(b, s1) + vs0;
        w = V(g, b) - vg0;
        x = V(d, b) - vd0;
        y = V(d, s1) - (vd0 - vs0);

        // i1 = I0 + gm v + gm' v^2/2 + gm'' v^3/6, with the body terms in u
        i1 = i0_m1 + gm_m1 * v + gm2_m1 * v * v / 2 + gm3_m1 * v * v * v / 6
           + gmb_m1 * u + gmb2_m1 * u * u / 2 + gmb3_m1 * u * u * u / 6
           + gmx_m1 * v * u + gmx21_m1 * v * v * u / 2 + gmx12_m1 * v * u * u / 2
           + gds_m1 * y;

        i3 = i0_m3 + gm_m3 * w + gm2_m3 * w * w / 2 + gm3_m3 * w * w * w / 6
           + gds_m3 * x;

        I(d, s1) <+ i1;
        I(d, b)  <+ i3;

        I(g, s1) <+ cgs_m1 * ddt(V(g, s1));
        I(g, d)  <+ (cgd_m1 + cgd_m3) * ddt(V(g, d));
        I(s1, b) <+ csb_m1 * ddt(V(s1, b));
        I(d, s1) <+ cds_m1 * ddt(V(d, s1));
        I(g, b)  <+ cgs_m3 * ddt(V(g, b));
        I(d, b)  <+ cdb * ddt(V(d, b));
    end
endmodule
