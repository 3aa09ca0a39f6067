`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD = 62.5;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       test = 1'b0;
    logic [3:0] code = 4'd0;
    logic       rst, cmp, pre, dmp, pha, phb, xfr, cf1, cf2, amb, valid;
    logic [3:0] leg;

    int failures = 0;
    int checks = 0;

    sequencer dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    `include "frame_table.svh"

    task automatic fail(string what);
        failures++;
        $display("FAIL at %0t ns: %s", $time, what);
    endtask

    // one frame, sampled in the middle of every cycle
    task automatic check_frame(logic test_mode, logic [3:0] code_bits);
        controls_t want, got, previous;
        for (int cycle = 0; cycle < 192; cycle++) begin
            #(PERIOD / 2);
            want = window(cycle, test_mode, code_bits);
            got = observed();
            checks++;
            if ($isunknown(got))
                fail($sformatf("unknown output in cycle %0d: %b", cycle, got));
            else if (got !== want)
                fail($sformatf("cycle %0d: got %b, want %b", cycle, got, want));

            // hand-overs on shared nodes need an idle cycle
            if (cycle > 0) begin
                if (got.cmp && previous.dmp)
                    fail($sformatf("cmp follows dmp directly in cycle %0d", cycle));
                if (got.dmp && previous.cmp)
                    fail($sformatf("dmp follows cmp directly in cycle %0d", cycle));
                if (got.xfr && (previous.phb || previous.pha))
                    fail($sformatf("xfr follows a phase switch directly in cycle %0d", cycle));
                if (got.rst && previous.xfr)
                    fail($sformatf("rst follows xfr directly in cycle %0d", cycle));
            end
            if ((cycle == 16 || cycle == 39) && (got.cmp || got.dmp || got.pha || got.phb))
                fail($sformatf("cycle %0d is not idle on d", cycle));
            if (cycle == 191 && (got.valid || !got.xfr))
                fail("output not held still for a cycle after valid");
            if (cycle >= 184 && (got.cf1 || got.cf2))
                fail($sformatf("refresh edge in the output window, cycle %0d", cycle));
            if (got.pre)
                fail($sformatf("pre asserted while running, cycle %0d", cycle));
            previous = got;
            #(PERIOD / 2);
        end
    endtask

    initial begin
        // held in reset
        #(3 * PERIOD);
        checks++;
        if (pre !== 1'b1 || dmp !== 1'b1 || cmp !== 1'b0 || xfr !== 1'b0 || pha !== 1'b0
            || phb !== 1'b0 || rst !== 1'b1 || valid !== 1'b0 || leg !== 4'd0 || amb !== 1'b0)
            fail("outputs while held in reset");

        // release between edges so that frame 0 starts on the next rising edge
        @(negedge clk);
        rst_n = 1'b1;
        @(posedge clk);
        check_frame(1'b0, 4'd0);
        check_frame(1'b0, 4'd0);

        // test mode with two codes, changed between frames
        test = 1'b1;
        code = 4'd8;
        #1;
        check_frame(1'b1, 4'd8);
        code = 4'd5;
        #1;
        check_frame(1'b1, 4'd5);

        // reset in mid-frame restarts at frame 0
        #(PERIOD * 0.25);
        rst_n = 1'b0;
        #(PERIOD * 0.25);
        checks++;
        if (pre !== 1'b1 || rst !== 1'b1 || xfr !== 1'b0 || cmp !== 1'b0 || pha !== 1'b0
            || leg !== 4'd0 || valid !== 1'b0)
            fail("asynchronous reset in mid-frame");
        test = 1'b0;
        code = 4'd0;
        @(negedge clk);
        rst_n = 1'b1;
        @(posedge clk);
        check_frame(1'b0, 4'd0);

        $display("sequencer bench: %0d checks, %0d failures", checks, failures);
        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "sequencer bench failed");
        $finish;
    end

endmodule
