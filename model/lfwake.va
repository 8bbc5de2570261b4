// lfwake behavioural model

`include "constants.vams"
`include "disciplines.vams"

// exponential that turns linear at e^15
// limexp turns only at e^80, where a follower's conductance swamps its cascode's and the
// drain node's pivot is lost.
`define capped_exp(x) ((x) < 15 ? exp(x) : exp(15) * ((x) - 14))

module lfwake_detector(rfin, vcm, env, thr);
    inout rfin, vcm, env, thr;
    electrical rfin, vcm, env, thr;
    electrical drain;

    (* type="instance" *) parameter real isink = 15e-9 from (0:inf);
    (* type="instance" *) parameter real tilt = 0 from (-1:2);
    (* type="instance" *) parameter real hold = 2.2e-12 from (0:inf);
    (* type="instance" *) parameter real slope = 35e-3 from (0:inf);
    (* type="instance" *) parameter real vgs = 0.23;
    (* type="instance" *) parameter real offset = 87e-3;
    (* type="instance" *) parameter real ceiling = 0.218 from (0:inf);
    (* type="instance" *) parameter real cslope = 35e-3 from (0:inf);
    (* type="instance" *) parameter real cdrain = 0.66e-12 from (0:inf);

    analog begin
        // sink, which rises with env and, as the nfet mirror does, stops at ground
        I(env) <+ isink * (1 + tilt * (V(env) - V(vcm) + vgs)) * (1 - `capped_exp(-V(env) / $vt($temperature)));

        // follower charge from its drain
        // The drain factor pinches the charge off as env reaches the drain, which is the ceiling.
        I(drain, env) <+ isink * `capped_exp((V(rfin, env) - vgs) / slope)
            * (1 - `capped_exp(-V(drain, env) / $vt($temperature)));

        // cascode from the ceiling level, which carries isink with the drain at ceiling above thr
        // The part takes that level from its own half of the supply, not from vcm, so a tone on
        // vcm moves it only in the model; with vcm settled at its level the two agree.
        I(drain) <+ -isink * `capped_exp((V(thr) + ceiling - V(drain)) / cslope);
        I(drain) <+ ddt(cdrain * V(drain));

        // hold capacitance
        I(env) <+ ddt(hold * V(env));

        // replica threshold
        V(thr) <+ V(vcm) - vgs + offset;
    end
endmodule

module lfwake_limiter(vdd, vss, rfin, vcm);
    inout vdd, vss, rfin, vcm;
    electrical vdd, vss, rfin, vcm;

    (* type="instance" *) parameter real ineg = 8.6e-6 from (0:inf);
    (* type="instance" *) parameter real sneg = 40e-3 from (0:inf);
    (* type="instance" *) parameter real ipos = 3.0e-6 from (0:inf);
    (* type="instance" *) parameter real spos = 61e-3 from (0:inf);

    analog begin
        // shunts with their knees at the rails
        // Each term is taken against its value at vcm, so no current flows with rfin at vcm.
        I(rfin, vcm) <+ ipos * (`capped_exp(V(rfin, vdd) / spos) - `capped_exp(V(vcm, vdd) / spos));
        I(rfin, vcm) <+ -ineg * (`capped_exp(V(vss, rfin) / sneg) - `capped_exp(V(vss, vcm) / sneg));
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

module lfwake_vcm(vdd, vss, vcm);
    inout vdd, vss, vcm;
    electrical vdd, vss, vcm;

    (* type="instance" *) parameter real ratio = 0.499 from (0:1);
    (* type="instance" *) parameter real idrive = 2e-9 from (0:inf);
    (* type="instance" *) parameter real vdrive = 20e-3 from (0:inf);
    (* type="instance" *) parameter real iboost = 200e-6 from (0:inf);
    (* type="instance" *) parameter real vboost = 40e-3 from (0:inf);
    (* type="instance" *) parameter real switchoff = 2e-3 from [0:inf);

    real error;

    analog begin
        error = V(vss) + ratio * V(vdd, vss) - V(vcm);

        // settled hold, class A
        I(vcm, vss) <+ -idrive * tanh(error / vdrive);

        // boost from vdd, off within switchoff of the level
        // The part disarms its boost on a timer once vcm has settled, and rearms it on a supply
        // rise. The model keeps it armed, so it acts whenever vcm lies more than switchoff below.
        I(vdd, vcm) <+ iboost * tanh(max(error - switchoff, 0) / vboost);
    end
endmodule
