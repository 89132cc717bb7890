`timescale 1ns / 1ps

module tarmon_trim_cosim (
    input  logic [8:0]  pins_in,
    output logic [10:0] pins_out
);

    logic [4:0] code;
    logic [4:0] trim_code;
    logic       trim_done;

    tarmon_trim trim (
        .clk      (pins_in[8]),
        .rst_n    (pins_in[7]),
        .trim_run (pins_in[6]),
        .flag     (pins_in[5]),
        .code_in  (pins_in[4:0]),
        .code     (code),
        .trim_code(trim_code),
        .trim_done(trim_done)
    );

    assign pins_out = {code, trim_code, trim_done};

endmodule
