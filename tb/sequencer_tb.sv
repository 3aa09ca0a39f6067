`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD = 62.5;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       window = 1'b0;
    logic       test = 1'b0;
    logic [3:0] code = 4'd0;
    logic       rst, cmp, pre, dmp, pha, phb, xfr, cf1, cf2, amb, valid;
    logic [3:0] leg;

    typedef struct packed {
        logic       window;
        logic       test;
        logic [3:0] code;
    } settings_t;

    localparam settings_t OPTICAL = '{1'b0, 1'b0, 4'd0};
    localparam settings_t RAMP_REJECTING = '{1'b1, 1'b0, 4'd0};

    int failures = 0;
    int checks = 0;

    sequencer dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    `include "frame_table.svh"

    task automatic fail(string what);
        failures++;
        $display("FAIL at %0t ns: %s", $time, what);
    endtask

    task automatic apply(settings_t settings);
        window = settings.window;
        test = settings.test;
        code = settings.code;
    endtask

    function automatic string describe(settings_t settings);
        return $sformatf("window %b, test %b, code %0d", settings.window, settings.test,
                         settings.code);
    endfunction

    // Every output while rst_n is low, whatever the inputs: legs at zero and amb low.
    task automatic check_reset_state(string when);
        controls_t got;
        got = observed();
        checks++;
        if (got !== expected_controls(-1, 1'b0, 1'b0, 4'd0))
            fail($sformatf("%s: got %b in reset, want %b", when, got,
                           expected_controls(-1, 1'b0, 1'b0, 4'd0)));
    endtask

    // One frame, sampled on the falling edge in every cycle. It is called before the
    // rising edge that starts cycle 0 and returns in the middle of cycle 191. After the
    // sample in change_cycle the inputs are set to change, which must not act before
    // the next frame.
    task automatic check_frame(settings_t frame, int change_cycle, settings_t change);
        controls_t want, got, previous;
        int on_d;
        for (int cycle = 0; cycle < 192; cycle++) begin
            @(negedge clk);
            want = expected_controls(cycle, frame.window, frame.test, frame.code);
            got = observed();
            checks++;
            if ($isunknown(got))
                fail($sformatf("unknown output in cycle %0d: %b", cycle, got));
            else if (got !== want)
                fail($sformatf("%s, cycle %0d: got %b, want %b", describe(frame), cycle, got,
                               want));

            // d carries exactly one of dmp, pha and phb from cycle 40 on, and hand-overs
            // between them fall on one edge
            on_d = got.dmp + got.pha + got.phb;
            if (on_d > 1 || (cycle >= 40 && on_d != 1))
                fail($sformatf("%0d of dmp, pha and phb on d in cycle %0d", on_d, cycle));

            // hand-overs between blocks on shared nodes need an idle cycle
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

            if (cycle == change_cycle)
                apply(change);
        end
    endtask

    task automatic check_frame_as_set(settings_t frame);
        check_frame(frame, -1, frame);
    endtask

    initial begin
        // held in reset with every input high or non-zero
        apply('{1'b1, 1'b1, 4'd11});
        repeat (3) begin
            @(negedge clk);
            check_reset_state("held in reset, test high, code 11, window high");
        end

        // release between edges, so frame 0 starts on the next rising edge and takes
        // the inputs set in reset
        rst_n = 1'b1;
        check_frame('{1'b1, 1'b1, 4'd11}, 191, OPTICAL);
        check_frame_as_set(OPTICAL);

        // mode changes between frames, and in mid-frame, where they act from the next frame
        check_frame(OPTICAL, 191, RAMP_REJECTING);
        check_frame(RAMP_REJECTING, 100, OPTICAL);
        check_frame(OPTICAL, 44, RAMP_REJECTING);
        check_frame(RAMP_REJECTING, 170, '{1'b0, 1'b1, 4'd8});

        // test and code in both windows, changed in mid-frame
        check_frame('{1'b0, 1'b1, 4'd8}, 100, '{1'b1, 1'b1, 4'd5});
        check_frame('{1'b1, 1'b1, 4'd5}, 52, '{1'b1, 1'b1, 4'd15});
        check_frame('{1'b1, 1'b1, 4'd15}, 150, '{1'b1, 1'b0, 4'd15});
        check_frame('{1'b1, 1'b0, 4'd15}, 191, '{1'b1, 1'b1, 4'd6});
        check_frame_as_set('{1'b1, 1'b1, 4'd6});

        // reset in mid-frame, while the legs carry the code in phase a
        repeat (101) @(negedge clk);
        #(PERIOD / 4);
        rst_n = 1'b0;
        #1;
        check_reset_state("rst_n low in cycle 100, test high, code 6, window high");
        repeat (4) begin
            @(negedge clk);
            check_reset_state("held in reset, test high, code 6, window high");
        end
        rst_n = 1'b1;
        check_frame('{1'b1, 1'b1, 4'd6}, 20, '{1'b0, 1'b1, 4'd9});

        // reset while valid is high, in an optical frame
        check_frame('{1'b0, 1'b1, 4'd9}, 191, OPTICAL);
        repeat (190) @(negedge clk);
        #(PERIOD / 4);
        rst_n = 1'b0;
        #1;
        check_reset_state("rst_n low in cycle 189");
        apply('{1'b0, 1'b1, 4'd9});
        @(negedge clk);
        check_reset_state("held in reset, test raised");
        rst_n = 1'b1;
        check_frame('{1'b0, 1'b1, 4'd9}, 191, OPTICAL);
        check_frame_as_set(OPTICAL);

        $display("sequencer bench: %0d checks, %0d failures", checks, failures);
        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "sequencer bench failed");
        $finish;
    end

endmodule
