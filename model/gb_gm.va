// ----------------------------------------------------------------------------
// gb_gm.va  polynomial model of the input pair M1 and M3
// ----------------------------------------------------------------------------
// The coefficients are derivatives of the drain currents at the operating
// point (vg0, vs1_0, vs3_0, vd0) of one mode, fitted from DC sweeps of the
// extracted pair, and the capacitances come from its AC admittances at
// 2.45 GHz. M1's source is s1 (on Ls) and M3's is s3 (on its switch).

`include "disciplines.vams"

module gb_gm(d, g, s1, s3, b);
    inout d, g, s1, s3, b;
    electrical d, g, s1, s3, b;

    // operating point, node voltages against b
    parameter real vg0   = 0.85;
    parameter real vs1_0 = 0.0;
    parameter real vs3_0 = 0.0;
    parameter real vd0   = 0.8;

    // M1, degenerated half: current in vgs and vbs
    parameter real i0_m1    = 0.0;
    parameter real gm_m1    = 0.0;
    parameter real gm2_m1   = 0.0;
    parameter real gm3_m1   = 0.0;
    parameter real gm4_m1   = 0.0;
    parameter real gm5_m1   = 0.0;
    parameter real gmb_m1   = 0.0;
    parameter real gmb2_m1  = 0.0;
    parameter real gmb3_m1  = 0.0;
    parameter real gmb4_m1  = 0.0;
    parameter real gmb5_m1  = 0.0;
    parameter real gmx_m1   = 0.0;
    parameter real gmx21_m1 = 0.0;
    parameter real gmx12_m1 = 0.0;
    parameter real gmx31_m1 = 0.0;
    parameter real gmx22_m1 = 0.0;
    parameter real gmx13_m1 = 0.0;
    parameter real gmx41_m1 = 0.0;
    parameter real gmx32_m1 = 0.0;
    parameter real gmx23_m1 = 0.0;
    parameter real gmx14_m1 = 0.0;
    parameter real gds_m1   = 0.0;
    parameter real gds2_m1  = 0.0;
    parameter real gds3_m1  = 0.0;
    parameter real gmd_m1   = 0.0;
    parameter real gmd21_m1 = 0.0;
    parameter real gmd12_m1 = 0.0;

    // M3, boost half: the same terms about its own source
    parameter real i0_m3    = 0.0;
    parameter real gm_m3    = 0.0;
    parameter real gm2_m3   = 0.0;
    parameter real gm3_m3   = 0.0;
    parameter real gm4_m3   = 0.0;
    parameter real gm5_m3   = 0.0;
    parameter real gmb_m3   = 0.0;
    parameter real gmb2_m3  = 0.0;
    parameter real gmb3_m3  = 0.0;
    parameter real gmb4_m3  = 0.0;
    parameter real gmb5_m3  = 0.0;
    parameter real gmx_m3   = 0.0;
    parameter real gmx21_m3 = 0.0;
    parameter real gmx12_m3 = 0.0;
    parameter real gmx31_m3 = 0.0;
    parameter real gmx22_m3 = 0.0;
    parameter real gmx13_m3 = 0.0;
    parameter real gmx41_m3 = 0.0;
    parameter real gmx32_m3 = 0.0;
    parameter real gmx23_m3 = 0.0;
    parameter real gmx14_m3 = 0.0;
    parameter real gds_m3   = 0.0;
    parameter real gds2_m3  = 0.0;
    parameter real gds3_m3  = 0.0;
    parameter real gmd_m3   = 0.0;
    parameter real gmd21_m3 = 0.0;
    parameter real gmd12_m3 = 0.0;

    // capacitance matrix of each half against b: c1_xy is the charge at
    // terminal x per volt at terminal y, so the couplings are negative
    parameter real c1_gg = 0.0;
    parameter real c1_gs = 0.0;
    parameter real c1_gd = 0.0;
    parameter real c1_sg = 0.0;
    parameter real c1_ss = 0.0;
    parameter real c1_sd = 0.0;
    parameter real c1_dg = 0.0;
    parameter real c1_ds = 0.0;
    parameter real c1_dd = 0.0;
    parameter real c3_gg = 0.0;
    parameter real c3_gs = 0.0;
    parameter real c3_gd = 0.0;
    parameter real c3_sg = 0.0;
    parameter real c3_ss = 0.0;
    parameter real c3_sd = 0.0;
    parameter real c3_dg = 0.0;
    parameter real c3_ds = 0.0;
    parameter real c3_dd = 0.0;

    real v1, u1, y1, v3, u3, y3, i1, i3;

    analog begin
        // deviations from the operating point
        v1 = V(g, s1) - (vg0 - vs1_0);
        u1 = V(b, s1) + vs1_0;
        y1 = V(d, s1) - (vd0 - vs1_0);
        v3 = V(g, s3) - (vg0 - vs3_0);
        u3 = V(b, s3) + vs3_0;
        y3 = V(d, s3) - (vd0 - vs3_0);

        // Taylor series to the fifth order in v and u and to the third in
        // v and y, each term the derivative over i! j!
        i1 = i0_m1 + gm_m1 * v1 + gm2_m1 * v1 * v1 / 2 + gm3_m1 * v1 * v1 * v1 / 6
           + gm4_m1 * v1 * v1 * v1 * v1 / 24 + gm5_m1 * v1 * v1 * v1 * v1 * v1 / 120
           + gmb_m1 * u1 + gmb2_m1 * u1 * u1 / 2 + gmb3_m1 * u1 * u1 * u1 / 6
           + gmb4_m1 * u1 * u1 * u1 * u1 / 24 + gmb5_m1 * u1 * u1 * u1 * u1 * u1 / 120
           + gmx_m1 * v1 * u1 + gmx21_m1 * v1 * v1 * u1 / 2 + gmx12_m1 * v1 * u1 * u1 / 2
           + gmx31_m1 * v1 * v1 * v1 * u1 / 6 + gmx22_m1 * v1 * v1 * u1 * u1 / 4
           + gmx13_m1 * v1 * u1 * u1 * u1 / 6
           + gmx41_m1 * v1 * v1 * v1 * v1 * u1 / 24 + gmx32_m1 * v1 * v1 * v1 * u1 * u1 / 12
           + gmx23_m1 * v1 * v1 * u1 * u1 * u1 / 12 + gmx14_m1 * v1 * u1 * u1 * u1 * u1 / 24
           + gds_m1 * y1 + gds2_m1 * y1 * y1 / 2 + gds3_m1 * y1 * y1 * y1 / 6
           + gmd_m1 * v1 * y1 + gmd21_m1 * v1 * v1 * y1 / 2 + gmd12_m1 * v1 * y1 * y1 / 2;

        i3 = i0_m3 + gm_m3 * v3 + gm2_m3 * v3 * v3 / 2 + gm3_m3 * v3 * v3 * v3 / 6
           + gm4_m3 * v3 * v3 * v3 * v3 / 24 + gm5_m3 * v3 * v3 * v3 * v3 * v3 / 120
           + gmb_m3 * u3 + gmb2_m3 * u3 * u3 / 2 + gmb3_m3 * u3 * u3 * u3 / 6
           + gmb4_m3 * u3 * u3 * u3 * u3 / 24 + gmb5_m3 * u3 * u3 * u3 * u3 * u3 / 120
           + gmx_m3 * v3 * u3 + gmx21_m3 * v3 * v3 * u3 / 2 + gmx12_m3 * v3 * u3 * u3 / 2
           + gmx31_m3 * v3 * v3 * v3 * u3 / 6 + gmx22_m3 * v3 * v3 * u3 * u3 / 4
           + gmx13_m3 * v3 * u3 * u3 * u3 / 6
           + gmx41_m3 * v3 * v3 * v3 * v3 * u3 / 24 + gmx32_m3 * v3 * v3 * v3 * u3 * u3 / 12
           + gmx23_m3 * v3 * v3 * u3 * u3 * u3 / 12 + gmx14_m3 * v3 * u3 * u3 * u3 * u3 / 24
           + gds_m3 * y3 + gds2_m3 * y3 * y3 / 2 + gds3_m3 * y3 * y3 * y3 / 6
           + gmd_m3 * v3 * y3 + gmd21_m3 * v3 * v3 * y3 / 2 + gmd12_m3 * v3 * y3 * y3 / 2;

        I(d, s1) <+ i1;
        I(d, s3) <+ i3;

        I(g, b)  <+ ddt(c1_gg * V(g, b) + c1_gs * V(s1, b) + c1_gd * V(d, b));
        I(s1, b) <+ ddt(c1_sg * V(g, b) + c1_ss * V(s1, b) + c1_sd * V(d, b));
        I(d, b)  <+ ddt(c1_dg * V(g, b) + c1_ds * V(s1, b) + c1_dd * V(d, b));
        I(g, b)  <+ ddt(c3_gg * V(g, b) + c3_gs * V(s3, b) + c3_gd * V(d, b));
        I(s3, b) <+ ddt(c3_sg * V(g, b) + c3_ss * V(s3, b) + c3_sd * V(d, b));
        I(d, b)  <+ ddt(c3_dg * V(g, b) + c3_ds * V(s3, b) + c3_dd * V(d, b));
    end
endmodule
