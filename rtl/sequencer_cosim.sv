`timescale 1ns / 1ps

// d_cosim takes one input and one output vector, so the ports are packed here
module sequencer_cosim (
    input  logic [7:0]  pins_in,
    output logic [14:0] pins_out
);

    // the input bridge passes through an unknown level on every edge, and
    // 0-x-1 would count as two rising edges, so only a clean 1 is a one
    logic [7:0] pins;

    always_comb begin
        for (int i = 0; i < 8; i++)
            pins[i] = pins_in[i] === 1'b1;
    end

    sequencer core (
        .clk    (pins[0]),
        .rst_n  (pins[1]),
        .window (pins[7]),
        .test   (pins[2]),
        .code   (pins[6:3]),
        .rst    (pins_out[0]),
        .cmp    (pins_out[1]),
        .pre    (pins_out[2]),
        .dmp    (pins_out[3]),
        .pha    (pins_out[4]),
        .phb    (pins_out[5]),
        .xfr    (pins_out[6]),
        .cf1    (pins_out[7]),
        .cf2    (pins_out[8]),
        .leg    (pins_out[12:9]),
        .amb    (pins_out[13]),
        .valid  (pins_out[14])
    );

endmodule
