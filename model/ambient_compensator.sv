`timescale 1ns / 1ps

module ambient_compensator (
    input  logic cmp,
    input  logic pre,
    input  real  incident,
    output real  memory,
    output real  held_ambient
);

    real ib1 = channel_parameters::get("ib1");
    real icg = channel_parameters::get("icg");
    real residual_0 = channel_parameters::get("residual_0");
    real residual_1 = channel_parameters::get("residual_1");
    real residual_2 = channel_parameters::get("residual_2");
    bit  sampling = 1'b0;


    // diode-connected through the input stage while cmp is high, so M1 carries
    // exactly Icg; opening the switch leaves the residual against the light held
    always @(cmp or pre or incident) begin
        if (pre) begin
            memory = 0.0;
            held_ambient = 0.0;
            sampling = 1'b0;
        end else if (cmp) begin
            held_ambient = incident;
            memory = incident + ib1 - icg;
            sampling = 1'b1;
        end else if (sampling) begin
            memory = held_ambient + ib1 - icg
                     - channel_equations::polynomial(residual_0, residual_1, residual_2,
                                                         held_ambient);
            sampling = 1'b0;
        end
    end

endmodule
