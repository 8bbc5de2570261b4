// lfwake behavioural model

`include "constants.vams"
`include "disciplines.vams"

module lfwake_detector(rfin, vcm, env, thr);
    inout rfin, vcm, env, thr;
    electrical rfin, vcm, env, thr;

    (* type="instance" *) parameter real isink = 15e-9 from (0:inf);
    (* type="instance" *) parameter real tilt = 0 from (-1:2);
    (* type="instance" *) parameter real hold = 2.2e-12 from (0:inf);
    (* type="instance" *) parameter real slope = 35e-3 from (0:inf);
    (* type="instance" *) parameter real vgs = 0.23;
    (* type="instance" *) parameter real offset = 87e-3;
    (* type="instance" *) parameter real knee = 0.72 from (0:inf);
    (* type="instance" *) parameter real kslope = 37e-3 from (0:inf);

    analog begin
        // follower charge against the sink, which rises with env
        I(env) <+ isink * (1 + tilt * (V(env) - V(vcm) + vgs)) - isink * limexp((V(rfin, env) - vgs) / slope);

        // shunt limit, 1 nA at knee above env_off
        I(env) <+ 1e-9 * limexp((V(env) - V(vcm) + vgs - knee) / kslope);

        // hold capacitance
        I(env) <+ ddt(hold * V(env));

        // replica threshold
        V(thr) <+ V(vcm) - vgs + offset;
    end
endmodule

module lfwake_filter(in, out);
    inout in, out;
    electrical in, out;
    electrical n1, p1, p2;

    (* type="instance" *) parameter real gm = 70e-9 from (0:inf);
    (* type="instance" *) parameter real vlin = 0.34 from (0:inf);
    (* type="instance" *) parameter real pole = 48e3 from (0:inf);
    (* type="instance" *) parameter real c1 = 4e-12 from (0:inf);
    (* type="instance" *) parameter real c2 = 2e-12 from (0:inf);
    (* type="instance" *) parameter real cx = 0 from [0:inf);

    real tau;

    analog begin
        tau = 1 / (`M_TWO_PI * pole);

        // excess phase of each transconductor
        // The pole nodes carry volts of limited input, on a 1 uS scale.
        I(p1) <+ 1e-6 * (V(p1) - vlin * tanh(V(in, out) / vlin));
        I(p1) <+ ddt(1e-6 * tau * V(p1));
        I(p2) <+ 1e-6 * (V(p2) - vlin * tanh(V(n1, out) / vlin));
        I(p2) <+ ddt(1e-6 * tau * V(p2));

        // integrators
        I(n1) <+ -gm * V(p1) + ddt(c1 * V(n1));
        I(out) <+ -gm * V(p2) + ddt(c2 * V(out));

        // coupling between the inputs of each transconductor
        I(in, out) <+ ddt(cx * V(in, out));
        I(n1, out) <+ ddt(cx * V(n1, out));
    end
endmodule

module lfwake_comparator(vdd, vss, inp, inn, out);
    inout vdd, vss, inp, inn, out;
    electrical vdd, vss, inp, inn, out;
    electrical state;

    (* type="instance" *) parameter real offset = 0;
    (* type="instance" *) parameter real half = 10e-3 from (0:inf);
    (* type="instance" *) parameter real tau = 7e-6 from (0:inf);
    (* type="instance" *) parameter real rout = 20e3 from (0:inf);

    real drive;

    analog begin
        // bistable state
        // x^3 - x folds at 2/(3 sqrt 3), so the state flips where the input leaves offset +/- half.
        drive = 2 / (3 * sqrt(3)) * (V(inp, inn) - offset) / half;
        I(state) <+ 1e-6 * (V(state) * V(state) * V(state) - V(state) - drive);
        I(state) <+ ddt(1e-6 * tau * V(state));

        // output stage
        // The drive switches within a hundredth of the state's swing, so rout and the pin load set the edge.
        I(out, vss) <+ (V(out, vss) - V(vdd, vss) * (1 + tanh(300 * V(state))) / 2) / rout;
    end
endmodule
