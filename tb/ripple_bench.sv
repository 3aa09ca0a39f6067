`timescale 1ns / 1ps

module ripple_bench;

    localparam real PERIOD = 62.5;
    localparam int  FRAME_CYCLES = 192;
    localparam real RELEASE = 6000.0;
    localparam real STEP = PERIOD / 8;
    localparam real TWO_PI = 6.283185307179586;

    logic       clk;
    logic       rst_n = 1'b0;
    logic       test = 1'b0;
    logic [3:0] code = 4'd0;
    logic       window = 1'b0;
    logic       rst, cmp, pre, dmp, pha, phb, xfr, cf1, cf2, amb, valid;
    logic [3:0] leg;
    real        ambient = 0.0;
    real        beacon = 0.0;
    logic       light = 1'b0;
    real        outp, outn;

    // one frame a line: window, mean ambient (A), ripple amplitude (A),
    // ripple frequency (Hz), ripple phase at the frame's first edge (deg), beacon (A)
    int  plan_window[$];
    real plan_mean[$];
    real plan_amplitude[$];
    real plan_frequency[$];
    real plan_phase[$];
    real plan_beacon[$];

    int  frame = 0;
    int  cycle = -1;
    int  running = -1;
    real frame_start = 0.0;

    sequencer sequencer (.*);
    channel_model channel (.*);

    initial begin
        clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    function automatic void read_plan();
        string path;
        string line;
        string words[$];
        int file;
        int number = 0;
        if (!$value$plusargs("ripple_plan=%s", path))
            $fatal(1, "ripple bench: give the frames as +ripple_plan=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "ripple bench: cannot open %s", path);
        while ($fgets(line, file) != 0) begin
            number++;
            channel_parameters::split(line, words);
            if (words.size() == 0 || words[0].substr(0, 0) == "#")
                continue;
            if (words.size() != 6)
                $fatal(1, "%s:%0d: expected six numbers, read '%s'", path, number, line);
            foreach (words[i])
                if (!channel_parameters::is_number(words[i]))
                    $fatal(1, "%s:%0d: '%s' is not a number", path, number, words[i]);
            if (words[0] != "0" && words[0] != "1")
                $fatal(1, "%s:%0d: window is 0 or 1, read '%s'", path, number, words[0]);
            plan_window.push_back(words[0] == "1");
            plan_mean.push_back(channel_parameters::to_real(words[1]));
            plan_amplitude.push_back(channel_parameters::to_real(words[2]));
            plan_frequency.push_back(channel_parameters::to_real(words[3]));
            plan_phase.push_back(channel_parameters::to_real(words[4]));
            plan_beacon.push_back(channel_parameters::to_real(words[5]));
        end
        $fclose(file);
        if (plan_window.size() == 0)
            $fatal(1, "%s: no frames", path);
    endfunction

    function automatic real light_level(int index, real elapsed);
        return plan_mean[index] + plan_amplitude[index]
               * $sin(TWO_PI * plan_frequency[index] * elapsed * 1e-9
                      + plan_phase[index] * TWO_PI / 360.0);
    endfunction

    initial begin
        read_plan();
        ambient = plan_mean[0];
        window = plan_window[0];
        #(RELEASE);
        rst_n = 1'b1;
    end

    // ambient ripple in steps of an eighth of a clock, each frame from its own first edge
    initial begin
        forever begin
            #(STEP);
            if (running >= 0)
                ambient = light_level(running, $realtime - frame_start);
        end
    end

    // the sequencer latches window at cycle 0, so the next frame's is set a cycle ahead
    always @(posedge clk) begin
        int next;
        if (rst_n) begin
            next = cycle == FRAME_CYCLES - 1 ? 0 : cycle + 1;
            if (next == FRAME_CYCLES - 1 && running + 1 < plan_window.size())
                window <= plan_window[running + 1];
            if (next == 0 && running + 1 < plan_window.size()) begin
                running = running + 1;
                frame_start = $realtime;
                beacon <= plan_beacon[running];
            end
            light <= next >= 48 && next <= 175 && (next - 48) % 16 < 8;
            cycle <= next;
        end
    end

    always @(negedge valid) begin
        $display("frame %0d window %0d frequency %.6e phase %.3f vout %.9e", frame,
                 plan_window[frame], plan_frequency[frame], plan_phase[frame], outp - outn);
        if (frame + 1 == plan_window.size())
            $finish;
        frame <= frame + 1;
    end

endmodule
