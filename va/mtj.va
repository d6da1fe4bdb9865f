// MTJ bench model
`include "constants.vams"
`include "disciplines.vams"

module mtj(p, n);
    inout p, n;
    electrical p, n;
    electrical x, s, tup, tdn;

    parameter real r_low = 2e3 from (0:inf);
    parameter real r_high = 4e3 from (0:inf);
    parameter real i_crit_up = 70e-6 from (0:inf);
    parameter real i_crit_down = 40e-6 from (0:inf);
    parameter real t_switch = 3e-9 from (0:inf);
    parameter real t_decay = 0.2e-9 from (0:inf);
    parameter real i_width = 2e-6 from (0:inf);
    (* type = "instance" *) parameter integer start_high = 0 from [0:1];

    real state, high, current, drive_up, drive_down, gate_up, gate_down;
    real push_up, push_down, tau_state, hold;

    analog begin
        tau_state = 100e-12;

        // pin the flip node in the operating point, where the cubic has a middle root
        hold = (analysis("static") || $abstime <= 0.0) ? 1e3 : 0.0;

        // physical state from the flip node
        if (start_high == 1)
            state = 1.0 - V(x);
        else
            state = V(x);
        V(s) <+ state;

        // resistance and current
        high = min(max(state, 0.0), 1.0);
        current = V(p, n) / (r_low + (r_high - r_low) * high);
        I(p, n) <+ current;

        // overdrive in each switching direction
        drive_up = 0.5 * (1.0 + tanh((current - i_crit_up) / i_width));
        drive_down = 0.5 * (1.0 + tanh((-current - i_crit_down) / i_width));
        gate_up = drive_up * 0.5 * (1.0 - tanh((state - 0.5) / 0.05));
        gate_down = drive_down * 0.5 * (1.0 + tanh((state - 0.5) / 0.05));

        // timers: rise at 1/t_switch while driven, decay otherwise
        I(tup) <+ t_switch * ddt(V(tup)) - gate_up + (1.0 - gate_up) * V(tup) * t_switch / t_decay;
        I(tdn) <+ t_switch * ddt(V(tdn)) - gate_down + (1.0 - gate_down) * V(tdn) * t_switch / t_decay;

        // bistable state, pushed over once a timer reaches one
        push_up = 0.5 * (1.0 + tanh((V(tup) - 1.0) / 0.03));
        push_down = 0.5 * (1.0 + tanh((V(tdn) - 1.0) / 0.03));
        if (start_high == 1) begin
            I(x) <+ ddt(V(x)) * tau_state
                + 20.0 * V(x) * (V(x) - 0.5) * (V(x) - 1.0) + hold * V(x)
                - 5.0 * push_down * (1.0 - V(x)) + 5.0 * push_up * V(x);
        end else begin
            I(x) <+ ddt(V(x)) * tau_state
                + 20.0 * V(x) * (V(x) - 0.5) * (V(x) - 1.0) + hold * V(x)
                - 5.0 * push_up * (1.0 - V(x)) + 5.0 * push_down * V(x);
        end
    end
endmodule
