`timescale 1ns / 1ps

module photodiode_node (
    input  real  ambient,
    input  real  beacon,
    input  logic light,
    input  real  injected,
    input  real  memory,
    output real  incident,
    output real  common_gate
);

    real ib1 = channel_parameters::get("ib1");

    // KCL at pd: light and injector in, Ib1 in, memory out, M1 takes the rest
    always_comb begin
        incident = ambient + (light ? beacon : 0.0) + injected;
        common_gate = incident + ib1 - memory;
    end

endmodule
