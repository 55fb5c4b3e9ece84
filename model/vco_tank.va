// Both halves of the VCO tank with the core pair, varactor sections, band bank and
// buffer load. Each transistor is a square-law current with a tanh knee into
// saturation and a linear channel charge split between source and drain. The
// model bench fits every parameter to block simulations at its corner.

`include "constants.vams"
`include "disciplines.vams"

module vco_tank(outp, outn, vtune, vdd, gnd);
    inout outp, outn, vtune, vdd, gnd;
    electrical outp, outn, vtune, vdd, gnd;

    // core nodes
    electrical srcp, srcn, gp, gn, tail;
    electrical wellp0, wellp1, wellp2, welln0, welln1, welln2;
    electrical varp0, varp1, varp2, varn0, varn1, varn2;

    // Each coil carries its current on a node of its own, 1 V for each milliampere.
    // The branch form V(br) <+ ddt(l * I(br)) rang 0.12% off a SPICE inductor.
    electrical coilp, coiln, sourcep, sourcen;

    // frequency at which the loads were fitted
    parameter real f_test = 4.87e9;

    // band code, one for each instance
    (*type="instance"*) parameter integer band = 0 from [0:7];

    // bias
    parameter real v_bias = 1.2;
    parameter real v_var0 = 0.108;
    parameter real v_var1 = 0.374;
    parameter real v_var2 = 0.640;
    parameter real i_tail = 2.8e-3;
    parameter real g_tail = 0;
    parameter real v_tail0 = 0.4;

    // coils, each half
    parameter real l_tank = 2.5e-9;
    parameter real r_tank = 7.65;
    parameter real l_source = 7e-9;
    parameter real r_source = 21.4;

    // core transistor
    parameter real beta = 0.02;
    parameter real v_t0 = 0.6;
    parameter real v_sref = 0.4;
    parameter real k_body = 0.2;
    parameter real dibl = 0.05;
    parameter real v_smooth = 0.07;
    parameter real theta = 0.5;
    parameter real lambda = 0.1;
    parameter real k_sat = 0.5;
    parameter real v_sat0 = 0.05;
    parameter real c_channel = 40e-15;
    parameter real v_tq = 0.5;
    parameter real v_smoothq = 0.1;
    parameter real k_charge = 1.0;
    parameter real v_charge0 = 0.05;

    // core capacitors and gate feed, each half
    parameter real c_drain = 20e-15;
    parameter real c_source = 40e-15;
    parameter real c_gate = 17e-15;
    parameter real c_ds = 270e-15;
    parameter real c_gd = 10e-15;
    parameter real c_gs = 10e-15;
    parameter real t_gd = 0;
    parameter real t_gs = 0;
    parameter real t_ds = 0;
    parameter real c_c = 312e-15;
    parameter real c_dd = 8e-15;
    parameter real c_ss = 3e-15;
    parameter real c_gg = 4e-15;
    parameter real r_gate = 21e3;

    // varactor sections, block capacitor and well
    parameter real c_block = 1025e-15;
    parameter real c_well = 30e-15;
    parameter real r_well = 3.9e3;

    // varactor C-V, two tanh steps, and its series loss
    parameter real c_var0 = 150e-15;
    parameter real c_var1 = 80e-15;
    parameter real u_var1 = 0.3;
    parameter real w_var1 = 0.2;
    parameter real c_var2 = 20e-15;
    parameter real u_var2 = 0.2;
    parameter real w_var2 = 0.1;
    parameter real r_var0 = 10;
    parameter real r_var1 = 0;
    parameter real r_var2 = 0;
    parameter real u_rvar = 0.2;
    parameter real w_rvar = 0.1;
    parameter real w_rbump = 0.2;

    // band bank at each code: to ground on each side and across the tank
    parameter real c_bank_ground0 = 0, c_bank_ground1 = 0, c_bank_ground2 = 0, c_bank_ground3 = 0;
    parameter real c_bank_ground4 = 0, c_bank_ground5 = 0, c_bank_ground6 = 0, c_bank_ground7 = 0;
    parameter real r_bank_ground0 = 1, r_bank_ground1 = 1, r_bank_ground2 = 1, r_bank_ground3 = 1;
    parameter real r_bank_ground4 = 1, r_bank_ground5 = 1, r_bank_ground6 = 1, r_bank_ground7 = 1;
    parameter real c_bank_across0 = 0, c_bank_across1 = 0, c_bank_across2 = 0, c_bank_across3 = 0;
    parameter real c_bank_across4 = 0, c_bank_across5 = 0, c_bank_across6 = 0, c_bank_across7 = 0;
    parameter real r_bank_across0 = 1, r_bank_across1 = 1, r_bank_across2 = 1, r_bank_across3 = 1;
    parameter real r_bank_across4 = 1, r_bank_across5 = 1, r_bank_across6 = 1, r_bank_across7 = 1;

    // buffer input with its load
    parameter real c_buffer_ground = 17e-15;
    parameter real r_buffer_ground = 1;
    parameter real c_buffer_across = 1e-18;
    parameter real r_buffer_across = 1;
    parameter real c_buffer_swing = 0;
    parameter real u_buffer = 0.4;
    parameter real w_buffer = 0.2;

    // tail node
    parameter real c_tail = 40e-15;

    real c_bank_ground, r_bank_ground, c_bank_across, r_bank_across;

    // smooth overdrive, square-law current with a tanh knee into saturation
    analog function real overdrive;
        input vgs, vds, vs;
        real vgs, vds, vs, x;
        begin
            x = (vgs - v_t0 - k_body * (vs - v_sref) + dibl * vds) / v_smooth;
            if (x > 40)
                overdrive = v_smooth * x;
            else
                overdrive = v_smooth * ln(1 + exp(x));
        end
    endfunction

    analog function real drain_current;
        input vgs, vds, vs;
        real vgs, vds, vs, over;
        begin
            over = overdrive(vgs, vds, vs);
            drain_current = beta * over * over / (1 + theta * over) * (1 + lambda * vds)
                * tanh(vds / (k_sat * over + v_sat0));
        end
    endfunction

    // channel charges of the linear charge distribution, normalised to c_channel;
    // a and b are the charge overdrives at the source and drain ends
    analog function real charge_overdrive;
        input vgs, vds, vs;
        real vgs, vds, vs, x;
        begin
            x = (vgs - v_tq - k_body * (vs - v_sref) + dibl * vds) / v_smoothq;
            if (x > 40)
                charge_overdrive = v_smoothq * x;
            else
                charge_overdrive = v_smoothq * ln(1 + exp(x));
        end
    endfunction

    analog function real gate_charge;
        input vgs, vds, vs;
        real vgs, vds, vs, a, b;
        begin
            a = charge_overdrive(vgs, vds, vs);
            b = a * (1 - tanh(vds / (k_charge * a + v_charge0)));
            gate_charge = 2.0 / 3.0 * (a * a + a * b + b * b) / (a + b + 1e-12);
        end
    endfunction

    analog function real drain_charge;
        input vgs, vds, vs;
        real vgs, vds, vs, a, b;
        begin
            a = charge_overdrive(vgs, vds, vs);
            b = a * (1 - tanh(vds / (k_charge * a + v_charge0)));
            drain_charge = 2.0 / 15.0 * (3 * b * b * b + 6 * a * b * b + 4 * a * a * b + 2 * a * a * a)
                / ((a + b) * (a + b) + 1e-24);
        end
    endfunction

    // varactor charge, the integral of the C-V fit
    analog function real log_cosh;
        input x;
        real x, y;
        begin
            y = abs(x);
            log_cosh = y + ln(1 + exp(-2 * y)) - ln(2.0);
        end
    endfunction

    analog function real varactor_charge;
        input u;
        real u;
        begin
            varactor_charge = c_var0 * u + c_var1 * w_var1 * log_cosh((u - u_var1) / w_var1)
                + c_var2 * w_var2 * log_cosh((u - u_var2) / w_var2);
        end
    endfunction

    analog function real varactor_loss;
        input u;
        real u, step;
        begin
            step = 0.5 * (1 + tanh((u - u_rvar) / w_rvar));
            varactor_loss = r_var0 + r_var1 * step + r_var2 * step / cosh((u - u_rvar) / w_rbump);
        end
    endfunction

    // A load's series r and c, fitted at the test frequency, drawn as the
    // same admittance in shunt form. Series branches on internal nodes
    // left one side's capacitance out of the matrix (doc/model_bias.rst).
    analog function real shunt_g;
        input r, c;
        real r, c, x;
        begin
            x = 2 * `M_PI * f_test * r * c;
            shunt_g = x * x / (r * (1 + x * x));
        end
    endfunction

    analog function real shunt_c;
        input r, c;
        real r, c, x;
        begin
            x = 2 * `M_PI * f_test * r * c;
            shunt_c = c / (1 + x * x);
        end
    endfunction

    // Charge across the tank that takes the buffer's swing-driven drop off
    // each side's capacitance: the integral of buffer_drop over v
    analog function real buffer_charge;
        input v;
        real v;
        begin
            buffer_charge = c_buffer_swing * (v - 0.5 * w_buffer
                * (log_cosh((v + u_buffer) / w_buffer) - log_cosh((v - u_buffer) / w_buffer))
                / tanh(u_buffer / w_buffer));
        end
    endfunction

    analog begin
        case (band)
            0: begin c_bank_ground = c_bank_ground0; r_bank_ground = r_bank_ground0;
                     c_bank_across = c_bank_across0; r_bank_across = r_bank_across0; end
            1: begin c_bank_ground = c_bank_ground1; r_bank_ground = r_bank_ground1;
                     c_bank_across = c_bank_across1; r_bank_across = r_bank_across1; end
            2: begin c_bank_ground = c_bank_ground2; r_bank_ground = r_bank_ground2;
                     c_bank_across = c_bank_across2; r_bank_across = r_bank_across2; end
            3: begin c_bank_ground = c_bank_ground3; r_bank_ground = r_bank_ground3;
                     c_bank_across = c_bank_across3; r_bank_across = r_bank_across3; end
            4: begin c_bank_ground = c_bank_ground4; r_bank_ground = r_bank_ground4;
                     c_bank_across = c_bank_across4; r_bank_across = r_bank_across4; end
            5: begin c_bank_ground = c_bank_ground5; r_bank_ground = r_bank_ground5;
                     c_bank_across = c_bank_across5; r_bank_across = r_bank_across5; end
            6: begin c_bank_ground = c_bank_ground6; r_bank_ground = r_bank_ground6;
                     c_bank_across = c_bank_across6; r_bank_across = r_bank_across6; end
            default: begin c_bank_ground = c_bank_ground7; r_bank_ground = r_bank_ground7;
                     c_bank_across = c_bank_across7; r_bank_across = r_bank_across7; end
        endcase

        // tank coil halves from the centre tap
        I(outp, vdd) <+ V(coilp) * 1e-3;
        I(coilp) <+ ddt(l_tank * V(coilp) * 1e-3) + r_tank * V(coilp) * 1e-3 - V(outp, vdd);
        I(outn, vdd) <+ V(coiln) * 1e-3;
        I(coiln) <+ ddt(l_tank * V(coiln) * 1e-3) + r_tank * V(coiln) * 1e-3 - V(outn, vdd);

        // source coils to the tail current source
        I(srcp, tail) <+ V(sourcep) * 1e-3;
        I(sourcep) <+ ddt(l_source * V(sourcep) * 1e-3) + r_source * V(sourcep) * 1e-3 - V(srcp, tail);
        I(srcn, tail) <+ V(sourcen) * 1e-3;
        I(sourcen) <+ ddt(l_source * V(sourcen) * 1e-3) + r_source * V(sourcen) * 1e-3 - V(srcn, tail);
        I(tail, gnd) <+ i_tail + g_tail * (V(tail, gnd) - v_tail0) + ddt(c_tail * V(tail, gnd));

        // core pair
        I(outp, srcp) <+ drain_current(V(gp, srcp), V(outp, srcp), V(srcp, gnd));
        I(gp, srcp) <+ ddt(c_channel * gate_charge(V(gp, srcp), V(outp, srcp), V(srcp, gnd)));
        I(outp, srcp) <+ ddt(-c_channel * drain_charge(V(gp, srcp), V(outp, srcp), V(srcp, gnd)));
        I(outn, srcn) <+ drain_current(V(gn, srcn), V(outn, srcn), V(srcn, gnd));
        I(gn, srcn) <+ ddt(c_channel * gate_charge(V(gn, srcn), V(outn, srcn), V(srcn, gnd)));
        I(outn, srcn) <+ ddt(-c_channel * drain_charge(V(gn, srcn), V(outn, srcn), V(srcn, gnd)));

        // C1, cross coupling and the fixed capacitances of each node
        I(outp, srcp) <+ ddt(c_ds * V(outp, srcp));
        I(outn, srcn) <+ ddt(c_ds * V(outn, srcn));
        I(gp, outn) <+ ddt(c_c * V(gp, outn));
        I(gn, outp) <+ ddt(c_c * V(gn, outp));
        I(gp, outp) <+ ddt(c_gd * V(gp, outp));
        I(gn, outn) <+ ddt(c_gd * V(gn, outn));
        I(gp, srcp) <+ ddt(c_gs * V(gp, srcp));
        I(gn, srcn) <+ ddt(c_gs * V(gn, srcn));
        I(outp, gnd) <+ ddt(c_drain * V(outp, gnd));
        I(outn, gnd) <+ ddt(c_drain * V(outn, gnd));
        I(srcp, gnd) <+ ddt(c_source * V(srcp, gnd));
        I(srcn, gnd) <+ ddt(c_source * V(srcn, gnd));
        I(gp, gnd) <+ ddt(c_gate * V(gp, gnd)) + (V(gp, gnd) - v_bias) / r_gate;
        I(gn, gnd) <+ ddt(c_gate * V(gn, gnd)) + (V(gn, gnd) - v_bias) / r_gate;
        // transcapacitances of the pair beyond the fitted channel charge
        I(gp, gnd) <+ ddt(t_gd * V(outp, gnd) + t_gs * V(srcp, gnd));
        I(outp, gnd) <+ ddt(t_ds * V(srcp, gnd) - t_gd * V(gp, gnd));
        I(srcp, gnd) <+ ddt(-t_gs * V(gp, gnd) - t_ds * V(outp, gnd));
        I(gn, gnd) <+ ddt(t_gd * V(outn, gnd) + t_gs * V(srcn, gnd));
        I(outn, gnd) <+ ddt(t_ds * V(srcn, gnd) - t_gd * V(gn, gnd));
        I(srcn, gnd) <+ ddt(-t_gs * V(gn, gnd) - t_ds * V(outn, gnd));
        I(outp, outn) <+ ddt(c_dd * V(outp, outn));
        I(srcp, srcn) <+ ddt(c_ss * V(srcp, srcn));
        I(gp, gn) <+ ddt(c_gg * V(gp, gn));

        // varactor sections: block capacitor, well and its bias resistor, varactor with its loss
        I(srcp, wellp0) <+ ddt(c_block * V(srcp, wellp0));
        I(srcp, wellp1) <+ ddt(c_block * V(srcp, wellp1));
        I(srcp, wellp2) <+ ddt(c_block * V(srcp, wellp2));
        I(srcn, welln0) <+ ddt(c_block * V(srcn, welln0));
        I(srcn, welln1) <+ ddt(c_block * V(srcn, welln1));
        I(srcn, welln2) <+ ddt(c_block * V(srcn, welln2));
        I(wellp0, gnd) <+ ddt(c_well * V(wellp0, gnd)) + (V(wellp0, gnd) - v_var0) / r_well;
        I(wellp1, gnd) <+ ddt(c_well * V(wellp1, gnd)) + (V(wellp1, gnd) - v_var1) / r_well;
        I(wellp2, gnd) <+ ddt(c_well * V(wellp2, gnd)) + (V(wellp2, gnd) - v_var2) / r_well;
        I(welln0, gnd) <+ ddt(c_well * V(welln0, gnd)) + (V(welln0, gnd) - v_var0) / r_well;
        I(welln1, gnd) <+ ddt(c_well * V(welln1, gnd)) + (V(welln1, gnd) - v_var1) / r_well;
        I(welln2, gnd) <+ ddt(c_well * V(welln2, gnd)) + (V(welln2, gnd) - v_var2) / r_well;
        I(wellp0, varp0) <+ V(wellp0, varp0) / varactor_loss(V(vtune, varp0));
        I(wellp1, varp1) <+ V(wellp1, varp1) / varactor_loss(V(vtune, varp1));
        I(wellp2, varp2) <+ V(wellp2, varp2) / varactor_loss(V(vtune, varp2));
        I(welln0, varn0) <+ V(welln0, varn0) / varactor_loss(V(vtune, varn0));
        I(welln1, varn1) <+ V(welln1, varn1) / varactor_loss(V(vtune, varn1));
        I(welln2, varn2) <+ V(welln2, varn2) / varactor_loss(V(vtune, varn2));
        I(vtune, varp0) <+ ddt(varactor_charge(V(vtune, varp0)));
        I(vtune, varp1) <+ ddt(varactor_charge(V(vtune, varp1)));
        I(vtune, varp2) <+ ddt(varactor_charge(V(vtune, varp2)));
        I(vtune, varn0) <+ ddt(varactor_charge(V(vtune, varn0)));
        I(vtune, varn1) <+ ddt(varactor_charge(V(vtune, varn1)));
        I(vtune, varn2) <+ ddt(varactor_charge(V(vtune, varn2)));

        // band bank and buffer input
        I(outp, gnd) <+ shunt_g(r_bank_ground, c_bank_ground) * V(outp, gnd)
            + ddt(shunt_c(r_bank_ground, c_bank_ground) * V(outp, gnd));
        I(outn, gnd) <+ shunt_g(r_bank_ground, c_bank_ground) * V(outn, gnd)
            + ddt(shunt_c(r_bank_ground, c_bank_ground) * V(outn, gnd));
        I(outp, outn) <+ shunt_g(r_bank_across, c_bank_across) * V(outp, outn)
            + ddt(shunt_c(r_bank_across, c_bank_across) * V(outp, outn));
        I(outp, gnd) <+ shunt_g(r_buffer_ground, c_buffer_ground) * V(outp, gnd)
            + ddt(shunt_c(r_buffer_ground, c_buffer_ground) * V(outp, gnd));
        I(outn, gnd) <+ shunt_g(r_buffer_ground, c_buffer_ground) * V(outn, gnd)
            + ddt(shunt_c(r_buffer_ground, c_buffer_ground) * V(outn, gnd));
        I(outp, outn) <+ shunt_g(r_buffer_across, c_buffer_across) * V(outp, outn)
            + ddt(shunt_c(r_buffer_across, c_buffer_across) * V(outp, outn));
        I(outp, outn) <+ ddt(-0.5 * buffer_charge(V(outp, outn)));
    end
endmodule
