`timescale 1ns / 1ps

module logic_bench;

    localparam real PERIOD = 62.5;
    localparam int  FRAME_CYCLES = 192;
    localparam real POWER_UP_HOLD = 5000.0;

    // limits of the specification, used as tolerances around the ideal channel
    localparam real GAIN = 2.0e6;
    localparam real GAIN_TOLERANCE = 0.03;
    localparam real TEST_GAIN_TOLERANCE = 0.04;
    localparam real SHIFT_LIMIT = 10e-3;
    localparam real STILL_LIMIT = 1e-3;
    localparam real INJECTOR_UNIT = 31.25e-9;

    // A beacon in phase with phb loses the 4 of its 64 cycles that fall on dmp
    // (172 to 175) in the ramp-rejecting window.
    localparam real WINDOW_PHASE_B_SHARE = 60.0 / 64.0;

    typedef enum {DARK, IN_PHASE_A, IN_PHASE_B} light_phase_t;


    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       window = 1'b0;
    logic       test = 1'b0;
    logic [3:0] code = 4'd0;
    logic       rst, cmp, pre, dmp, pha, phb, xfr, cf1, cf2, amb, valid;
    logic [3:0] leg;
    real        ambient = 0.0;
    real        ambient_base = 0.0;
    real        ambient_slope = 0.0;
    real        beacon = 0.0;
    logic       light = 1'b0;
    real        outp, outn;

    sequencer dut (.*);
    channel_model channel (.*);

    always #(PERIOD / 2) clk = ~clk;

    int           failures = 0;
    int           cycle = -1;
    logic         frame_window = 1'b0;
    logic         frame_test = 1'b0;
    logic [3:0]   frame_code = 4'd0;
    light_phase_t light_phase = DARK;

    task automatic fail(string message);
        failures++;
        $display("FAIL at %0.1f ns: %s", $realtime, message);
    endtask

    `include "frame_table.svh"

    function automatic string differences(controls_t got, controls_t want);
        string text = "";
        if (got.rst !== want.rst) text = {text, $sformatf(" rst=%b", got.rst)};
        if (got.cmp !== want.cmp) text = {text, $sformatf(" cmp=%b", got.cmp)};
        if (got.pre !== want.pre) text = {text, $sformatf(" pre=%b", got.pre)};
        if (got.dmp !== want.dmp) text = {text, $sformatf(" dmp=%b", got.dmp)};
        if (got.pha !== want.pha) text = {text, $sformatf(" pha=%b", got.pha)};
        if (got.phb !== want.phb) text = {text, $sformatf(" phb=%b", got.phb)};
        if (got.xfr !== want.xfr) text = {text, $sformatf(" xfr=%b", got.xfr)};
        if (got.cf1 !== want.cf1) text = {text, $sformatf(" cf1=%b", got.cf1)};
        if (got.cf2 !== want.cf2) text = {text, $sformatf(" cf2=%b", got.cf2)};
        if (got.leg !== want.leg) text = {text, $sformatf(" leg=%b (want %b)", got.leg, want.leg)};
        if (got.amb !== want.amb) text = {text, $sformatf(" amb=%b", got.amb)};
        if (got.valid !== want.valid) text = {text, $sformatf(" valid=%b", got.valid)};
        return text;
    endfunction

    // Bench cycle count, frame settings and light, on the edge that the sequencer
    // uses. Blocking assignments let the light change in the same time step as pha
    // and phb. The beacon keeps its square wave in both windows, and the ambient
    // steps once a cycle along its slope from cycle 0.
    always @(posedge clk) begin
        if (!rst_n)
            cycle = -1;
        else
            cycle = (cycle < 0 || cycle == FRAME_CYCLES - 1) ? 0 : cycle + 1;
        if (cycle == 0) begin
            frame_window = window;
            frame_test = test;
            frame_code = code;
        end
        light = (light_phase == IN_PHASE_A && phase_a_cycle(cycle))
                || (light_phase == IN_PHASE_B && phase_b_cycle(cycle, 1'b0));
        if (ambient_slope != 0.0 && cycle >= 0)
            ambient = ambient_base + ambient_slope * cycle;
    end

    // Every control must match the frame table in the middle of every cycle. Held in
    // reset, and until the first rising edge after release, only rst, pre and dmp are
    // high. window, test and code are taken on the edge that starts cycle 0.
    always @(negedge clk) begin
        controls_t want;
        controls_t got;
        want = rst_n ? expected_controls(cycle, frame_window, frame_test, frame_code)
                     : expected_controls(-1, 1'b0, 1'b0, 4'd0);
        got = observed();
        if (got !== want)
            fail($sformatf("cycle %0d:%s", cycle, differences(got, want)));
    end

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real differential();
        return outp - outn;
    endfunction

    task automatic next_frame(real ambient_level, real beacon_level, light_phase_t phase,
                              logic test_mode, logic [3:0] code_bits);
        ambient = ambient_level;
        beacon = beacon_level;
        light_phase = phase;
        test = test_mode;
        code = code_bits;
    endtask

    task automatic wait_for_cycle(int n);
        int edges = 0;
        do begin
            @(negedge clk);
            edges++;
        end while (cycle != n && edges <= 2 * FRAME_CYCLES);
        if (cycle != n)
            $fatal(1, "the bench never reached cycle %0d", n);
    endtask

    // The output is read in cycle 191, after valid has fallen, and must not have
    // moved by more than 1 mV since the first cycle of valid.
    task automatic finish_frame(string name, output real vout);
        real first;
        wait_for_cycle(188);
        first = differential();
        wait_for_cycle(191);
        vout = differential();
        if (magnitude(vout - first) > STILL_LIMIT)
            fail($sformatf("%s: output moved %.2f mV while valid", name, (vout - first) * 1e3));
        $display("%-46s %9.2f mV", name, vout * 1e3);
    endtask

    task automatic run_frame(string name, real ambient_level, real beacon_level,
                             light_phase_t phase, logic test_mode, logic [3:0] code_bits,
                             output real vout);
        next_frame(ambient_level, beacon_level, phase, test_mode, code_bits);
        finish_frame(name, vout);
    endtask

    task automatic check_near(string name, real value, real target, real tolerance, string unit);
        if (magnitude(value - target) > magnitude(tolerance))
            fail($sformatf("%s: %.4g %s, expected %.4g +- %.3g", name, value, unit, target,
                           magnitude(tolerance)));
    endtask

    task automatic check_gain(string name, real step, real current, real expected_gain);
        check_near(name, step / current * 1e-6, expected_gain * 1e-6,
                   magnitude(expected_gain) * GAIN_TOLERANCE * 1e-6, "mV/nA");
    endtask

    task automatic check_reset_state(string when);
        controls_t got;
        got = observed();
        if (got !== expected_controls(-1, 1'b0, 1'b0, 4'd0))
            fail($sformatf("%s: not in the reset state at once:%s", when,
                           differences(got, expected_controls(-1, 1'b0, 1'b0, 4'd0))));
    endtask

    // An ambient ramp of a fixed step a cycle, from cycle 0 of the next frame. The square
    // window reads 8 cycles of the step against each pair of half-periods.
    // rst_n low a quarter cycle into a cycle, checked at once, held for some cycles
    task automatic reset_in_cycle(int n, int held, string when);
        wait_for_cycle(n);
        #(PERIOD / 4);
        rst_n = 1'b0;
        #1;
        check_reset_state(when);
        repeat (held) @(negedge clk);
        rst_n = 1'b1;
    endtask

    task automatic ramp_frame(string name, real step, output real vout);
        ambient_base = 2e-6;
        ambient_slope = step;
        next_frame(2e-6, 0.0, DARK, 1'b0, 4'd0);
        finish_frame(name, vout);
        ambient_slope = 0.0;
    endtask

    real dark, dark_first, a250, a500, b250, b500, a250_no_ambient, a250_full_ambient;
    real optical_gain, test_zero, test_one, test_eight, test_fifteen, vout;
    real window_dark, window_a250, window_b250, window_test_zero, window_test_eight;
    real square_ramp, window_ramp;

    initial begin
        $display("logic bench: sequencer around the channel model");

        // held in reset with the ramp-rejecting window, test and a non-zero code, which
        // must leave every control at its reset level; frame 0 is optical
        window = 1'b1;
        next_frame(2e-6, 0.0, DARK, 1'b1, 4'd13);
        #(POWER_UP_HOLD / 2);
        window = 1'b0;
        next_frame(2e-6, 0.0, DARK, 1'b0, 4'd0);
        #(POWER_UP_HOLD / 2);
        @(negedge clk);
        rst_n = 1'b1;

        // optical frames at 2 uA ambient; no beacon gives no more than the output-shift limit
        finish_frame("dark, first frame after power-up", dark_first);
        check_near("dark, first frame after power-up", dark_first, 0.0, SHIFT_LIMIT, "V");
        run_frame("dark, 2 uA", 2e-6, 0.0, DARK, 1'b0, 4'd0, dark);
        check_near("dark, 2 uA", dark, 0.0, SHIFT_LIMIT, "V");

        // beacon in phase with pha gives +2.0 mV/nA, with phb the sign flips
        run_frame("beacon with pha, 250 nA", 2e-6, 250e-9, IN_PHASE_A, 1'b0, 4'd0, a250);
        check_gain("gain with pha, 250 nA", a250 - dark, 250e-9, GAIN);
        run_frame("beacon with pha, 500 nA", 2e-6, 500e-9, IN_PHASE_A, 1'b0, 4'd0, a500);
        check_gain("gain with pha, 500 nA", a500 - dark, 500e-9, GAIN);
        run_frame("beacon with phb, 250 nA", 2e-6, 250e-9, IN_PHASE_B, 1'b0, 4'd0, b250);
        check_gain("gain with phb, 250 nA", b250 - dark, 250e-9, -GAIN);
        run_frame("beacon with phb, 500 nA", 2e-6, 500e-9, IN_PHASE_B, 1'b0, 4'd0, b500);
        check_gain("gain with phb, 500 nA", b500 - dark, 500e-9, -GAIN);
        optical_gain = (a250 - dark) / 250e-9;

        // ambient from 0 to 5 uA moves the output by no more than the shift limit
        run_frame("beacon with pha, 250 nA, no ambient", 0.0, 250e-9, IN_PHASE_A, 1'b0, 4'd0,
                  a250_no_ambient);
        run_frame("beacon with pha, 250 nA, 5 uA", 5e-6, 250e-9, IN_PHASE_A, 1'b0, 4'd0,
                  a250_full_ambient);
        check_near("output shift, ambient 0 to 5 uA", a250_full_ambient - a250_no_ambient, 0.0,
                   SHIFT_LIMIT, "V");

        // test mode, light off: the injector follows pha at 31.25 nA a code step, and
        // its gain is within 4% of the optical gain measured above
        run_frame("test, code 0", 0.0, 0.0, DARK, 1'b1, 4'd0, test_zero);
        check_near("test, code 0", test_zero, 0.0, SHIFT_LIMIT, "V");
        run_frame("test, code 1", 0.0, 0.0, DARK, 1'b1, 4'd1, test_one);
        run_frame("test, code 8", 0.0, 0.0, DARK, 1'b1, 4'd8, test_eight);
        run_frame("test, code 15", 0.0, 0.0, DARK, 1'b1, 4'd15, test_fifteen);
        check_near("test gain, code 1", (test_one - test_zero) / INJECTOR_UNIT, optical_gain,
                   TEST_GAIN_TOLERANCE * optical_gain, "V/A");
        check_near("test gain, code 8", (test_eight - test_zero) / (8 * INJECTOR_UNIT),
                   optical_gain, TEST_GAIN_TOLERANCE * optical_gain, "V/A");
        check_near("test gain, code 15", (test_fifteen - test_zero) / (15 * INJECTOR_UNIT),
                   optical_gain, TEST_GAIN_TOLERANCE * optical_gain, "V/A");

        // ramp-rejecting window: phase a and its gain are unchanged, and a beacon with
        // phb loses the cycles on dmp
        window = 1'b1;
        run_frame("window, dark, 2 uA", 2e-6, 0.0, DARK, 1'b0, 4'd0, window_dark);
        check_near("window, dark, 2 uA", window_dark, 0.0, SHIFT_LIMIT, "V");
        run_frame("window, beacon with pha, 250 nA", 2e-6, 250e-9, IN_PHASE_A, 1'b0, 4'd0,
                  window_a250);
        check_gain("window, gain with pha, 250 nA", window_a250 - window_dark, 250e-9, GAIN);
        run_frame("window, beacon with phb, 250 nA", 2e-6, 250e-9, IN_PHASE_B, 1'b0, 4'd0,
                  window_b250);
        check_gain("window, gain with phb, 250 nA", window_b250 - window_dark, 250e-9,
                   -GAIN * WINDOW_PHASE_B_SHARE);
        run_frame("window, test, code 0", 0.0, 0.0, DARK, 1'b1, 4'd0, window_test_zero);
        run_frame("window, test, code 8", 0.0, 0.0, DARK, 1'b1, 4'd8, window_test_eight);
        check_near("window, test gain, code 8",
                   (window_test_eight - window_test_zero) / (8 * INJECTOR_UNIT), optical_gain,
                   TEST_GAIN_TOLERANCE * optical_gain, "V/A");

        // back to the square window between frames
        window = 1'b0;
        run_frame("dark, 2 uA, after the window", 2e-6, 0.0, DARK, 1'b0, 4'd0, vout);
        check_near("dark after the window", vout - dark, 0.0, SHIFT_LIMIT, "V");

        // an ambient ramp of 2 nA a cycle: the square window reads it as 16 nA of beacon,
        // the ramp-rejecting window leaves under 2% of that
        ramp_frame("ramp, square window", 2e-9, square_ramp);
        check_near("ramp, square window", square_ramp - dark, -8.0 * 2e-9 * GAIN,
                   0.1 * 8.0 * 2e-9 * GAIN, "V");
        window = 1'b1;
        ramp_frame("ramp, ramp-rejecting window", 2e-9, window_ramp);
        check_near("ramp, ramp-rejecting window", window_ramp - window_dark, 0.0,
                   0.02 * 8.0 * 2e-9 * GAIN, "V");
        window = 1'b0;

        // code changed in cycle 100: the frame keeps code 8, the next one takes code 3
        next_frame(0.0, 0.0, DARK, 1'b1, 4'd8);
        wait_for_cycle(100);
        code = 4'd3;
        finish_frame("test, code 8, code 3 set in cycle 100", vout);
        check_near("code changed in mid-frame", vout, test_eight,
                   GAIN_TOLERANCE * magnitude(test_eight - test_zero), "V");
        finish_frame("test, code 3 from the next frame", vout);
        check_near("code 3 in the next frame", vout - test_zero,
                   3.0 / 8.0 * (test_eight - test_zero),
                   GAIN_TOLERANCE * magnitude(test_eight - test_zero), "V");

        // test dropped in cycle 100: the frame stays a test frame, the next one is optical
        next_frame(0.0, 0.0, DARK, 1'b1, 4'd8);
        wait_for_cycle(100);
        test = 1'b0;
        finish_frame("test, code 8, test dropped in cycle 100", vout);
        check_near("test dropped in mid-frame", vout, test_eight,
                   GAIN_TOLERANCE * magnitude(test_eight - test_zero), "V");
        run_frame("dark, 2 uA, after test dropped", 2e-6, 0.0, DARK, 1'b0, 4'd0, vout);
        check_near("dark after test dropped", vout - dark, 0.0, SHIFT_LIMIT, "V");

        // test raised in cycle 100: the frame stays optical, the next one is a test frame
        next_frame(0.0, 0.0, DARK, 1'b0, 4'd8);
        wait_for_cycle(100);
        test = 1'b1;
        finish_frame("dark, no ambient, test raised in cycle 100", vout);
        check_near("test raised in mid-frame", vout, 0.0, SHIFT_LIMIT, "V");
        finish_frame("test, code 8, after test raised", vout);
        check_near("code 8 after test raised", vout, test_eight,
                   GAIN_TOLERANCE * magnitude(test_eight - test_zero), "V");

        // window raised and dropped in cycle 100, with the beacon in phase with phb
        next_frame(2e-6, 250e-9, IN_PHASE_B, 1'b0, 4'd0);
        wait_for_cycle(100);
        window = 1'b1;
        finish_frame("beacon with phb, window raised in cycle 100", vout);
        check_near("window raised in mid-frame", vout, b250, STILL_LIMIT, "V");
        finish_frame("beacon with phb, window from the next frame", vout);
        check_near("window in the next frame", vout, window_b250, STILL_LIMIT, "V");
        wait_for_cycle(100);
        window = 1'b0;
        finish_frame("beacon with phb, window dropped in cycle 100", vout);
        check_near("window dropped in mid-frame", vout, window_b250, STILL_LIMIT, "V");
        finish_frame("beacon with phb, square from the next frame", vout);
        check_near("square window in the next frame", vout, b250, STILL_LIMIT, "V");

        // rst_n low in cycle 100: every control takes its reset level at once, without
        // a clock edge, and the frame restarts at cycle 0 on the first edge after release
        next_frame(2e-6, 250e-9, IN_PHASE_A, 1'b0, 4'd0);
        reset_in_cycle(100, 3, "rst_n low in cycle 100");
        finish_frame("beacon with pha, 250 nA, after reset", vout);
        check_near("first frame after a reset in mid-frame", vout, a250,
                   GAIN_TOLERANCE * magnitude(a250 - dark), "V");

        // the same in a test frame in the window, while the legs carry code 8 in phase a;
        // the frame after release is that test frame again
        window = 1'b1;
        next_frame(0.0, 0.0, DARK, 1'b1, 4'd8);
        reset_in_cycle(100, 3, "rst_n low in cycle 100, test high, code 8, window high");
        finish_frame("window, test, code 8, after reset", vout);
        check_near("test frame after a reset in mid-frame", vout, window_test_eight,
                   GAIN_TOLERANCE * magnitude(window_test_eight - window_test_zero), "V");
        window = 1'b0;

        // rst_n low while valid is high ends the pulse at once; the frame gives no result
        next_frame(2e-6, 250e-9, IN_PHASE_A, 1'b0, 4'd0);
        reset_in_cycle(189, 2, "rst_n low in cycle 189");
        run_frame("dark, 2 uA, after reset in valid", 2e-6, 0.0, DARK, 1'b0, 4'd0, vout);
        check_near("dark after a reset in valid", vout - dark, 0.0, SHIFT_LIMIT, "V");

        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "logic bench failed with %0d failures", failures);
        $finish;
    end

    // watchdog
    initial begin
        #(POWER_UP_HOLD + 80 * FRAME_CYCLES * PERIOD);
        $fatal(1, "logic bench: watchdog expired");
    end

endmodule
