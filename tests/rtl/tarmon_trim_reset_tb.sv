`timescale 1ns / 1ps

module tarmon_trim_reset_tb;

    logic       clk;
    logic       rst_n;
    logic       trim_run;
    logic       flag;
    logic [4:0] code_in;
    logic [4:0] code;
    logic [4:0] trim_code;
    logic       trim_done;

    bit clock_on = 1'b0;
    int unknown = 0;

    tarmon_trim dut (.*);

    always #50 if (clock_on) clk = ~clk;

    // code is counted only once trim_run and code_in are known, since it follows them
    task automatic count(input string phase, input bit with_code);
        int found;
        found = $countbits({trim_code, trim_done}, 1'bx, 1'bz);
        if (with_code) found += $countbits(code, 1'bx, 1'bz);
        unknown += found;
        $display("%-44s code %b trim_code %b trim_done %b: %0d unknown", phase, code, trim_code, trim_done, found);
    endtask

    initial begin
        #10 rst_n = 1'b0;
        #10 count("reset, every other input unknown", 1'b0);

        clk = 1'b0;
        clock_on = 1'b1;
        repeat (4) @(posedge clk);
        #20 count("reset, clock running", 1'b0);

        trim_run = 1'b0;
        code_in = 5'b10110;
        flag = 1'b0;
        #10 count("reset, trim_run low, code_in known", 1'b1);

        trim_run = 1'b1;
        #10 count("reset, trim_run high", 1'b1);

        trim_run = 1'b0;
        @(negedge clk) rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #20 count("released, trim_run low", 1'b1);

        // a whole search on a steady flag, from reset
        @(negedge clk) trim_run = 1'b1;
        repeat (125) @(posedge clk);
        #20 count("search after reset", 1'b1);

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
