// harcap closed-loop amplifier
`include "constants.vams"
`include "disciplines.vams"

module harcap_model(inp, inn, outp, outn, vrefcm);
    inout inp, inn, outp, outn, vrefcm;
    electrical inp, inn, outp, outn, vrefcm;
    electrical sump, sumn, bankp, bankn, fold, cmfb;

    // capacitive loop
    parameter real c_in = 3.0e-12 from (0:inf);
    parameter real c_fb = 0.6e-12 from (0:inf);
    parameter real c_sum = 0.6e-12 from [0:inf);
    parameter real c_pin = 0.1e-12 from [0:inf);
    parameter real c_out = 1.5e-12 from [0:inf);

    // range bank, C_B behind its switch; in range 0 the parked bank is output load within c_out
    parameter integer range = 0 from [0:1];
    parameter real c_bank = 0.6e-12 from [0:inf);
    parameter real r_bank = 10e3 from (0:inf);

    // OTA
    parameter real gm = 0.9e-3 from (0:inf);
    parameter real r_out = 4.0e6 from (0:inf);
    parameter real f_p2 = 200e6 from (0:inf);
    parameter real i_max = 35e-6 from (0:inf);

    // output swing: the triode edges, and the slower bend of the cascodes' output resistance
    parameter real v_high = 1.35;
    parameter real v_low = 0.25;
    parameter real v_soft_high = 0.03 from (0:inf);
    parameter real v_soft_low = 0.03 from (0:inf);
    parameter real v_bend_high = 1.8;
    parameter real v_bend_low = -0.2;
    parameter real v_bend_soft_high = 0.2 from (0:inf);
    parameter real v_bend_soft_low = 0.2 from (0:inf);

    // common-mode loop
    parameter real gm_cm = 0.2e-3 from (0:inf);
    parameter real f_cm = 100e6 from (0:inf);

    // The reset leaves C_F empty. This leak across it gives the summing nodes a DC path for
    // the operating point and moves nothing within a millisecond.
    parameter real r_leak = 1e12 from (0:inf);

    // The fold and common-mode nodes carry a current as a voltage across this resistance.
    localparam real r_node = 1e3;

    real vid, idiff, vcm, g_p, g_n;

    // exp that goes on as its tangent past 40, so Newton steps stay finite
    analog function real bounded_exp;
        input x;
        real x;
        bounded_exp = x < 40 ? exp(x) : exp(40)*(x - 39);
    endfunction

    analog function real conductance;
        input v, v_high, v_low, v_soft_high, v_soft_low, v_bend_high, v_bend_low, v_bend_soft_high, v_bend_soft_low, r_out;
        real v, v_high, v_low, v_soft_high, v_soft_low, v_bend_high, v_bend_low, v_bend_soft_high, v_bend_soft_low, r_out;
        conductance = (1 + bounded_exp((v - v_high)/v_soft_high) + bounded_exp((v_low - v)/v_soft_low)
            + bounded_exp((v - v_bend_high)/v_bend_soft_high) + bounded_exp((v_bend_low - v)/v_bend_soft_low))/r_out;
    endfunction

    analog begin
        // input and feedback capacitors
        I(inp, sumn) <+ c_in*ddt(V(inp, sumn));
        I(inn, sump) <+ c_in*ddt(V(inn, sump));
        I(sump, outp) <+ c_fb*ddt(V(sump, outp)) + V(sump, outp)/r_leak;
        I(sumn, outn) <+ c_fb*ddt(V(sumn, outn)) + V(sumn, outn)/r_leak;
        I(sump, bankp) <+ V(sump, bankp)/r_bank;
        I(sumn, bankn) <+ V(sumn, bankn)/r_bank;
        I(bankp, outp) <+ range*c_bank*ddt(V(bankp, outp));
        I(bankn, outn) <+ range*c_bank*ddt(V(bankn, outn));
        I(sump) <+ c_sum*ddt(V(sump));
        I(sumn) <+ c_sum*ddt(V(sumn));
        I(inp) <+ c_pin*ddt(V(inp));
        I(inn) <+ c_pin*ddt(V(inn));

        // input pair, limited by the tail current
        vid = V(sump, sumn);
        idiff = i_max*tanh(gm*vid/(2*i_max));

        // fold node pole
        I(fold) <+ V(fold)/r_node - idiff;
        I(fold) <+ ddt(V(fold))/(`M_TWO_PI*f_p2*r_node);

        // output conductance, rising where the output devices leave saturation
        vcm = (V(outp) + V(outn))/2;
        g_p = conductance(V(outp), v_high, v_low, v_soft_high, v_soft_low, v_bend_high, v_bend_low, v_bend_soft_high, v_bend_soft_low, r_out);
        g_n = conductance(V(outn), v_high, v_low, v_soft_high, v_soft_low, v_bend_high, v_bend_low, v_bend_soft_high, v_bend_soft_low, r_out);
        I(outp) <+ V(fold)/r_node + (V(outp) - vcm)*g_p;
        I(outn) <+ -V(fold)/r_node + (V(outn) - vcm)*g_n;
        I(outp) <+ c_out*ddt(V(outp));
        I(outn) <+ c_out*ddt(V(outn));

        // common-mode loop toward VREFCM
        I(cmfb) <+ V(cmfb)/r_node - gm_cm*(vcm - V(vrefcm));
        I(cmfb) <+ ddt(V(cmfb))/(`M_TWO_PI*f_cm*r_node);
        I(outp) <+ V(cmfb)/r_node + (vcm - V(vrefcm))/r_out;
        I(outn) <+ V(cmfb)/r_node + (vcm - V(vrefcm))/r_out;
    end
endmodule
