`timescale 1ns / 1ps

module channel_model_bench;

    localparam real PERIOD = 62.5;
    localparam int  FRAME_CYCLES = 192;
    // reset is held as long as in the transistor frame benches
    localparam real RELEASE = 6000.0;

    logic       clk;
    logic       rst_n = 1'b0;
    logic       window = 1'b0;
    logic       test = 1'b0;
    logic [3:0] code = 4'd0;
    logic       rst, cmp, pre, dmp, pha, phb, xfr, cf1, cf2, amb, valid;
    logic [3:0] leg;
    real        ambient = 0.0;
    real        beacon = 0.0;
    logic       light = 1'b0;
    real        outp, outn;

    real plan_ambient[$];
    real plan_beacon[$];
    int  frame = 0;
    int  cycle = -1;

    sequencer sequencer (.*);
    channel_model channel (.*);

    initial begin
        clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    // one frame a line: ambient and beacon current in A
    function automatic void read_plan();
        string path;
        string line;
        string words[$];
        int file;
        int number = 0;
        if (!$value$plusargs("model_plan=%s", path))
            $fatal(1, "model bench: give the frames as +model_plan=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model bench: cannot open %s", path);
        while ($fgets(line, file) != 0) begin
            number++;
            channel_parameters::split(line, words);
            if (words.size() == 0 || words[0].substr(0, 0) == "#")
                continue;
            if (words.size() != 2 || !channel_parameters::is_number(words[0])
                    || !channel_parameters::is_number(words[1]))
                $fatal(1, "%s:%0d: expected ambient and beacon currents, read '%s'", path, number, line);
            plan_ambient.push_back(channel_parameters::to_real(words[0]));
            plan_beacon.push_back(channel_parameters::to_real(words[1]));
        end
        $fclose(file);
        if (plan_ambient.size() == 0)
            $fatal(1, "%s: no frames", path);
    endfunction

    initial begin
        read_plan();
        ambient = plan_ambient[0];
        #(RELEASE);
        rst_n = 1'b1;
    end

    // light follows the frame as the transistor bench drives it: ambient from
    // the frame's first edge, beacon on in the first half of each period
    always @(posedge clk) begin
        int next;
        if (rst_n) begin
            next = cycle == FRAME_CYCLES - 1 ? 0 : cycle + 1;
            if (next == 0 && frame < plan_ambient.size()) begin
                ambient <= plan_ambient[frame];
                beacon <= plan_beacon[frame];
            end
            light <= next >= 48 && next <= 175 && (next - 48) % 16 < 8;
            cycle <= next;
        end
    end

    always @(negedge valid) begin
        $display("frame %0d ambient %.6e beacon %.6e vout %.9e", frame, ambient, beacon, outp - outn);
        if (frame + 1 == plan_ambient.size())
            $finish;
        frame <= frame + 1;
    end

endmodule
