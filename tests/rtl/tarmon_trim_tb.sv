`timescale 1ns / 1ps

module tarmon_trim_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       trim_run = 1'b0;
    logic       flag;
    logic [4:0] code_in = 5'd16;
    logic [4:0] code;
    logic [4:0] trim_code;
    logic       trim_done;

    int threshold_code = 0;
    int failures = 0;

    tarmon_trim dut (.*);

    always #50 clk = ~clk;

    // flag high while the applied code still leaves the threshold above the rail
    always @(posedge clk) flag <= #30 (int'(code) <= threshold_code);

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL %s (code %0d trim_code %0d trim_done %b)", what, code, trim_code, trim_done);
        end
    endtask

    task automatic search(input int target, output int cycles);
        threshold_code = target;
        trim_run = 1'b1;
        cycles = 0;
        while (!trim_done && cycles < 400) begin
            @(posedge clk);
            #1 cycles++;
        end
    endtask

    int cycles;

    initial begin
        repeat (3) @(posedge clk);
        #1 check(code == 5'd16 && trim_done == 1'b0 && trim_code == 5'd0, "reset state");
        rst_n = 1'b1;

        search(19, cycles);
        check(trim_done && trim_code == 5'd19, "first search finds 19");
        check(cycles == 121, $sformatf("first search took %0d cycles", cycles));
        check(code == 5'd19, "code follows the result while trim_run is high");

        trim_run = 1'b0;
        repeat (3) @(posedge clk);
        #1 check(!trim_done, "trim_done falls with trim_run");
        check(trim_code == 5'd19, "trim_code kept after trim_run falls");
        check(code == code_in, "code follows code_in in normal operation");

        search(7, cycles);
        check(trim_done && trim_code == 5'd7, "second search without reset finds 7");
        check(cycles == 121, $sformatf("second search took %0d cycles", cycles));

        trim_run = 1'b0;
        repeat (3) @(posedge clk);
        threshold_code = 25;
        trim_run = 1'b1;
        repeat (50) @(posedge clk);
        trim_run = 1'b0;
        repeat (3) @(posedge clk);
        search(12, cycles);
        check(trim_done && trim_code == 5'd12, "search after an interrupted one finds 12");
        check(cycles == 121, $sformatf("search after interruption took %0d cycles", cycles));

        trim_run = 1'b0;
        repeat (3) @(posedge clk);
        search(31, cycles);
        check(trim_code == 5'd31, "top code");
        trim_run = 1'b0;
        repeat (3) @(posedge clk);
        search(-1, cycles);
        check(trim_code == 5'd0, "bottom code");

        $display("rtl failures = %0d", failures);
        $finish;
    end

endmodule
