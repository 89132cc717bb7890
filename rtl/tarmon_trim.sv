`timescale 1ns / 1ps

module tarmon_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_run,
    input  logic       flag,
    input  logic [4:0] code_in,
    output logic [4:0] code,
    output logic [4:0] trim_code,
    output logic       trim_done
);

    localparam int SETTLE = 8;
    localparam int VOTES = 16;
    localparam int KEEP = 9;

    logic       gclk;
    logic       run_q;
    logic       busy;
    logic [2:0] bit_index;
    logic [4:0] result;
    logic [4:0] cycle;
    logic [4:0] votes;
    logic [4:0] trial;
    logic [4:0] tally;

    // clock runs while trim_run or its registered copy is high, so a fall
    // is always seen and the next rise starts a fresh search
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .GCLK(gclk),
        .GATE(trim_run | run_q),
        .CLK (clk)
    );

    assign trial = result | (5'b00001 << bit_index);
    assign tally = votes + {4'd0, flag};

    always_comb begin
        if (!trim_run) code = code_in;
        else if (busy) code = trial;
        else code = trim_code;
    end

    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            run_q     <= 1'b0;
            busy      <= 1'b0;
            bit_index <= 3'd4;
            result    <= 5'd0;
            cycle     <= 5'd0;
            votes     <= 5'd0;
            trim_code <= 5'd0;
            trim_done <= 1'b0;
        end else begin
            run_q <= trim_run;

            if (!trim_run) begin
                busy      <= 1'b0;
                bit_index <= 3'd4;
                result    <= 5'd0;
                cycle     <= 5'd0;
                votes     <= 5'd0;
                trim_done <= 1'b0;

            end else if (!run_q) begin
                busy      <= 1'b1;
                bit_index <= 3'd4;
                result    <= 5'd0;
                cycle     <= 5'd0;
                votes     <= 5'd0;
                trim_done <= 1'b0;

            end else if (busy) begin
                // the flag sampled at an edge belongs to the previous decision
                if (cycle == 5'(SETTLE + VOTES - 1)) begin
                    cycle <= 5'd0;
                    votes <= 5'd0;
                    if (tally >= 5'(KEEP)) result <= trial;
                    if (bit_index == 3'd0) begin
                        busy      <= 1'b0;
                        trim_code <= (tally >= 5'(KEEP)) ? trial : result;
                        trim_done <= 1'b1;
                    end else begin
                        bit_index <= bit_index - 3'd1;
                    end
                end else begin
                    cycle <= cycle + 5'd1;
                    if (cycle >= 5'(SETTLE)) votes <= tally;
                end
            end
        end
    end

endmodule
