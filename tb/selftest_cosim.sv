`timescale 1ns/1ps

// The Icarus shim of d_cosim moves each port through one 32-bit VPI word, so the outputs take two
// vectors. The first bridge node of a vector is its top bit.
module selftest_cosim (
    input  logic [17:0] sensed,
    output logic [31:0] words,
    output logic [12:0] controls
);

    logic        clk;
    logic        test_en;
    logic [15:0] match;

    assign {clk, test_en, match} = sensed;

    logic [15:0] t_key;
    logic        t_we;
    logic [3:0]  t_addr;
    logic [15:0] t_data;
    logic        test_sel;
    logic        pass;
    logic [3:0]  fail_addr;
    logic        done;

    hawcam_test sequencer (
        .clk       (clk),
        .test_en   (test_en),
        .match     (match),
        .t_key     (t_key),
        .t_we      (t_we),
        .t_addr    (t_addr),
        .t_data    (t_data),
        .test_sel  (test_sel),
        .pass      (pass),
        .fail_addr (fail_addr),
        .done      (done)
    );

    // fail_addr reads 0 both before a failure and for word 0, so the latched flag goes out too
    assign words    = {t_key, t_data};
    assign controls = {t_we, t_addr, test_sel, pass, done, sequencer.failed, fail_addr};

endmodule
