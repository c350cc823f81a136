`include "disciplines.vams"
`include "constants.vams"

module cosira_mixer(vdd, vss, rf_p, rf_n, lo_in_p, lo_in_n, if_p, if_n, vcm_ref, iref);
    inout vdd, vss, rf_p, rf_n, lo_in_p, lo_in_n, if_p, if_n, vcm_ref, iref;
    electrical vdd, vss, rf_p, rf_n, lo_in_p, lo_in_n, if_p, if_n, vcm_ref, iref;
    electrical x_p, x_n;

    // input match
    parameter real rin = 50 from (0:inf);

    // transconductor, per half, from the rf pin voltage to the current out of node x
    parameter real gm = 40e-3 from (0:inf);
    parameter real g3 = 0;
    parameter real iq = 0.6e-3 from (0:inf);
    parameter real knee = 0.02 from (0:1);

    // node x
    parameter real gx = 1e-3 from [0:inf);
    parameter real cx = 0.3e-12 from [0:inf);
    parameter real vx = 0.5;

    // switching quad: the on switch seen from node x and from its drain
    parameter real width = 0.05 from (0:inf);
    parameter real rsw = 100 from (0:inf);
    parameter real k2 = 0 from [0:inf);
    parameter real rout = 200 from (0:inf);
    parameter real rcross = 300 from (0:inf);

    // if loads and common-mode loop
    parameter real rload = 20e3 from (0:inf);
    parameter real cload = 0.3e-12 from [0:inf);
    parameter real cm_offset = 0;
    parameter real gcm = 10e-3 from (0:inf);

    // lo input and bias pins
    parameter real clo = 0.2e-12 from [0:inf);
    parameter real riref = 12e3 from (0:inf);

    real v_p, v_n, i_p, i_n, steer, seen_p, seen_n, pair_p, pair_n, vcm, i_cm;

    // the pair's current against the rise of its source overdrive, held at its vertex below it
    analog function real overdrive;
        input rise, rsw, k2;
        real rise, rsw, k2, held;
        begin
            held = rise;
            if (k2 > 0 && rise < -0.5 / (k2 * rsw))
                held = -0.5 / (k2 * rsw);
            overdrive = held / rsw + k2 * held * held;
        end
    endfunction

    // smooth floor at zero: a switch can't carry current from x back into the if node
    analog function real floor_zero;
        input current, corner;
        real current, corner;
        begin
            floor_zero = 0.5 * (current + sqrt(current * current + corner * corner));
        end
    endfunction

    analog begin
        I(rf_p, vss) <+ V(rf_p, vss) / rin;
        I(rf_n, vss) <+ V(rf_n, vss) / rin;
        I(lo_in_p, vss) <+ clo * ddt(V(lo_in_p, vss));
        I(lo_in_n, vss) <+ clo * ddt(V(lo_in_n, vss));
        I(iref, vss) <+ V(iref, vss) / riref;

        // i = gm v + g3 v^3 on top of the quad current, floored
        v_p = V(rf_p, vss);
        v_n = V(rf_n, vss);
        i_p = floor_zero(iq + gm * v_p + g3 * v_p * v_p * v_p, knee * iq);
        i_n = floor_zero(iq + gm * v_n + g3 * v_n * v_n * v_n, knee * iq);
        I(x_p, vss) <+ i_p;
        I(x_n, vss) <+ i_n;

        // output conductance and capacitance of node x, returned to its quiescent voltage
        I(x_p, vss) <+ gx * (V(x_p, vss) - vx) + cx * ddt(V(x_p, vss));
        I(x_n, vss) <+ gx * (V(x_n, vss) - vx) + cx * ddt(V(x_n, vss));

        // commutation: the pair carries the quad current, moved by node x through rsw and k2 and
        // by the if node it sees through rout, and is steered by tanh of the lo voltage. The pair
        // sees the if nodes weighted by the steering.
        vcm = V(vcm_ref, vss) + cm_offset;
        steer = tanh(V(lo_in_p, lo_in_n) / width);
        seen_p = 0.5 * ((1 + steer) * V(if_p, vss) + (1 - steer) * V(if_n, vss));
        seen_n = 0.5 * ((1 + steer) * V(if_n, vss) + (1 - steer) * V(if_p, vss));
        pair_p = iq + (seen_p - vcm) / rout + overdrive(vx - V(x_p, vss), rsw, k2);
        pair_n = iq + (seen_n - vcm) / rout + overdrive(vx - V(x_n, vss), rsw, k2);
        I(if_p, x_p) <+ 0.5 * (1 + steer) * pair_p;
        I(if_n, x_p) <+ 0.5 * (1 - steer) * pair_p;
        I(if_n, x_n) <+ 0.5 * (1 + steer) * pair_n;
        I(if_p, x_n) <+ 0.5 * (1 - steer) * pair_n;

        // near the crossing both switches of a half conduct and join the if nodes in series,
        // each with its drain conductance at the crossing, 1/rcross, at full weight at s = 0
        I(if_p, if_n) <+ 2 * V(if_p, if_n) * (1 - steer * steer) / (2 * rcross);

        // loads return the if nodes to the fitted common mode; the cmfb holds their mean there
        i_cm = gcm * (vcm - 0.5 * (V(if_p, vss) + V(if_n, vss)));
        I(vdd, if_p) <+ iq + i_cm + (vcm - V(if_p, vss)) / rload;
        I(vdd, if_n) <+ iq + i_cm + (vcm - V(if_n, vss)) / rload;
        I(if_p, vss) <+ cload * ddt(V(if_p, vss));
        I(if_n, vss) <+ cload * ddt(V(if_n, vss));
    end
endmodule
