`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       window,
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

    // frame settings, taken on the edge that starts cycle 0
    logic       frame_start;
    logic       window_held, test_held;
    logic [3:0] code_held;
    logic       frame_window, frame_test;
    logic [3:0] frame_code;

    assign frame_start  = next_cycle == 8'd0;
    assign frame_window = frame_start ? window : window_held;
    assign frame_test   = frame_start ? test : test_held;
    assign frame_code   = frame_start ? code : code_held;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_held <= 1'b0;
            test_held   <= 1'b0;
            code_held   <= 4'd0;
        end else begin
            window_held <= frame_window;
            test_held   <= frame_test;
            code_held   <= frame_code;
        end
    end

    // decode for the cycle about to start
    logic in_reset, in_integrate, phase_a, phase_b, refresh;
    logic [7:0] integrate_first, integrate_last;
    logic [1:0] refresh_slot;

    // The ramp-rejecting window moves the whole span a quarter period early, so it
    // opens and closes on half a phase b and phase a keeps its cycles.
    assign integrate_first = frame_window ? 8'd44 : 8'd48;
    assign integrate_last  = frame_window ? 8'd171 : 8'd175;

    assign in_reset     = next_cycle <= 8'd15;
    assign in_integrate = next_cycle >= integrate_first && next_cycle <= integrate_last;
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
            dmp   <= in_reset || (next_cycle >= 8'd40 && next_cycle < integrate_first)
                     || next_cycle > integrate_last;
            pha   <= phase_a;
            phb   <= phase_b;
            xfr   <= next_cycle >= 8'd177;
            cf1   <= refresh && refresh_slot == 2'd0;
            cf2   <= refresh && refresh_slot == 2'd2;
            leg   <= (frame_test && phase_a) ? frame_code : 4'd0;
            amb   <= frame_test;
            valid <= next_cycle >= 8'd188 && next_cycle <= 8'd190;
        end
    end

endmodule
