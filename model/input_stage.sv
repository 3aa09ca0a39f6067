`timescale 1ns / 1ps

module input_stage (
    input  real common_gate,
    input  real held_ambient,
    output real charge,
    output real current,
    output real target,
    output real since
);

    real icg = channel_parameters::get("icg");
    real lag = channel_parameters::get("lag");
    real curvature = channel_parameters::get("charge_curvature");
    real gain_0 = channel_parameters::get("charge_gain_0");
    real gain_1 = channel_parameters::get("charge_gain_1");
    real gain_2 = channel_parameters::get("charge_gain_2");


    // the state describes the current into d from `since` on, and `charge` is
    // all that reached d before `since`, so a reader can integrate to any time
    always @(common_gate or held_ambient) begin
        real elapsed;
        real passed;
        elapsed = channel_equations::now() - since;
        charge += channel_equations::lag_charge(current, target, lag, elapsed);
        current = channel_equations::lag_current(current, target, lag, elapsed);
        since += elapsed;
        // M1 cuts off rather than carry a negative current
        passed = (common_gate > 0.0 ? common_gate : 0.0) - icg;
        target = channel_equations::polynomial(gain_0, gain_1, gain_2, held_ambient)
                 * passed * (1.0 + curvature * passed);
    end

endmodule
