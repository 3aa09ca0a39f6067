`timescale 1ns / 1ps

// registers start unknown in Icarus, so any output that reset misses shows as x
module reset_check;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       window = 1'b0;
    logic       test = 1'b0;
    logic [3:0] code = 4'd0;
    logic       rst, cmp, pre, dmp, pha, phb, xfr, cf1, cf2, amb, valid;
    logic [3:0] leg;
    int unknown = 0;

    sequencer dut (.*);

    always #31.25 clk = ~clk;

    task automatic count_unknown(string when);
        logic [14:0] outputs;
        outputs = {rst, cmp, pre, dmp, pha, phb, xfr, cf1, cf2, leg, amb, valid};
        for (int i = 0; i < 15; i++)
            if ($isunknown(outputs[i])) begin
                unknown++;
                $display("unknown output bit %0d %s", i, when);
            end
    endtask

    task automatic reset_and_watch(string name);
        rst_n = 1'b0;
        #10;
        count_unknown({"in ", name});
        #200;
        rst_n = 1'b1;
        repeat (400) begin
            @(negedge clk);
            count_unknown({"after ", name});
        end
    endtask

    initial begin
        // window, test and code set, so an unreset latch of them reaches the outputs
        window = 1'b1;
        test = 1'b1;
        code = 4'd13;
        #100;
        reset_and_watch("reset");

        // again in mid-frame, with the inputs low
        window = 1'b0;
        test = 1'b0;
        code = 4'd0;
        #10;
        reset_and_watch("a second reset");

        $display("unknown_outputs = %0d", unknown);
        if (unknown != 0)
            $fatal(1, "reset check failed");
        $finish;
    end

endmodule
