`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic [3:0] code,
    output logic       rst,
    output logic       cmp,
    output logic       pre,
    output logic       dmp,
    output logic       pha,
    output logic       phb,
    output logic       xfr,
    output logic       cf1,
    output logic       cf2,
    output logic [3:0] leg,
    output logic       amb,
    output logic       valid
);

    localparam logic [7:0] LAST_CYCLE = 8'd191;

    logic       running;
    logic [7:0] cycle;
    logic [7:0] next_cycle;

    // frame counter
    always_comb begin
        if (!running || cycle == LAST_CYCLE)
            next_cycle = 8'd0;
        else
            next_cycle = cycle + 8'd1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running <= 1'b0;
            cycle   <= 8'd0;
        end else begin
            running <= 1'b1;
            cycle   <= next_cycle;
        end
    end

    // window decode for the cycle about to start
    logic in_reset, in_integrate, phase_a, phase_b, refresh;
    logic [1:0] refresh_slot;

    assign in_reset     = next_cycle <= 8'd15;
    assign in_integrate = next_cycle >= 8'd48 && next_cycle <= 8'd175;
    assign phase_a      = in_integrate && !next_cycle[3];
    assign phase_b      = in_integrate && next_cycle[3];
    assign refresh      = next_cycle <= 8'd183;
    assign refresh_slot = next_cycle[1:0];

    // registered controls
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            // caps a and b sit at vrst while held, so frame 0 starts charged
            rst   <= 1'b1;
            cmp   <= 1'b0;
            pre   <= 1'b1;
            dmp   <= 1'b1;
            pha   <= 1'b0;
            phb   <= 1'b0;
            xfr   <= 1'b0;
            cf1   <= 1'b0;
            cf2   <= 1'b0;
            leg   <= 4'd0;
            amb   <= 1'b0;
            valid <= 1'b0;
        end else begin
            rst   <= next_cycle >= 8'd1 && next_cycle <= 8'd15;
            cmp   <= next_cycle >= 8'd17 && next_cycle <= 8'd38;
            pre   <= 1'b0;
            dmp   <= in_reset || (next_cycle >= 8'd40 && next_cycle <= 8'd47)
                     || next_cycle >= 8'd176;
            pha   <= phase_a;
            phb   <= phase_b;
            xfr   <= next_cycle >= 8'd177;
            cf1   <= refresh && refresh_slot == 2'd0;
            cf2   <= refresh && refresh_slot == 2'd2;
            leg   <= (test && phase_a) ? code : 4'd0;
            amb   <= test;
            valid <= next_cycle >= 8'd188 && next_cycle <= 8'd190;
        end
    end

endmodule
