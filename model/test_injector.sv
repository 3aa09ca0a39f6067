`timescale 1ns / 1ps

module test_injector (
    input  logic [3:0] leg,
    input  logic       amb,
    output real        injected
);

    real unit = channel_parameters::get("injector_unit");
    real ambient_leg = channel_parameters::get("injector_ambient");

    always_comb
        injected = unit * real'(leg) + (amb ? ambient_leg : 0.0);

endmodule
