`timescale 1ns/1ps

module hawcam_test (
    input  logic        clk,
    input  logic        test_en,
    input  logic [15:0] match,
    output logic [15:0] t_key,
    output logic        t_we,
    output logic [3:0]  t_addr,
    output logic [15:0] t_data,
    output logic        test_sel,
    output logic        pass,
    output logic [3:0]  fail_addr,
    output logic        done
);

    localparam logic [15:0] EVEN_WORD = 16'h5555;
    localparam logic [15:0] ODD_WORD  = 16'hAAAA;

    // 2 phases of 16 writes, 16 own-data searches and 32 flipped-bit searches
    localparam int STEPS = 128;

    // reset release
    logic sync_first, running;

    always_ff @(posedge clk or negedge test_en) begin
        if (!test_en) begin
            sync_first <= 1'b0;
            running    <= 1'b0;
        end else begin
            sync_first <= 1'b1;
            running    <= sync_first;
        end
    end

    logic gclk;

    sg13g2_lgcp_1 clock_gate (.GCLK(gclk), .CLK(clk), .GATE(running));

    // sequence position
    logic [7:0] step;
    logic       phase;
    logic [5:0] slot;
    logic       launching;

    assign phase     = step[6];
    assign slot      = step[5:0];
    assign launching = step < STEPS;

    function automatic logic [15:0] stored_value(input logic phase_bit, input logic odd);
        return (odd ^ phase_bit) ? ODD_WORD : EVEN_WORD;
    endfunction

    // operation of the step being launched
    logic        next_we;
    logic [3:0]  next_addr;
    logic [15:0] next_data;
    logic [15:0] next_key;
    logic        next_search;
    logic [15:0] next_expected;

    always_comb begin
        next_we       = 1'b0;
        next_addr     = 4'd0;
        next_data     = 16'd0;
        next_key      = 16'd0;
        next_search   = 1'b0;
        next_expected = 16'd0;
        if (launching) begin
            if (slot < 6'd16) begin
                next_we   = 1'b1;
                next_addr = slot[3:0];
                next_data = stored_value(phase, slot[0]);
            end else if (slot < 6'd32) begin
                // words of the same parity hold the same value
                next_search   = 1'b1;
                next_key      = stored_value(phase, slot[0]);
                next_expected = slot[0] ? ODD_WORD : EVEN_WORD;
            end else begin
                next_search = 1'b1;
                next_key    = stored_value(phase, slot[4]) ^ (16'd1 << slot[3:0]);
            end
        end
    end

    // lowest failing word
    logic [15:0] expected;
    logic        searched;
    logic [15:0] wrong;
    logic [3:0]  lowest;

    assign wrong = searched ? (match ^ expected) : 16'd0;

    always_comb begin
        lowest = 4'd0;
        for (int w = 15; w >= 0; w--) begin
            if (wrong[w]) lowest = 4'(w);
        end
    end

    // launch, capture and compare
    logic failed;

    always_ff @(posedge gclk or negedge running) begin
        if (!running) begin
            step      <= 8'd0;
            test_sel  <= 1'b0;
            t_we      <= 1'b0;
            t_addr    <= 4'd0;
            t_data    <= 16'd0;
            t_key     <= 16'd0;
            searched  <= 1'b0;
            expected  <= 16'd0;
            failed    <= 1'b0;
            fail_addr <= 4'd0;
            done      <= 1'b0;
            pass      <= 1'b0;
        end else begin
            test_sel <= 1'b1;
            t_we     <= next_we;
            t_addr   <= next_addr;
            t_data   <= next_data;
            t_key    <= next_key;
            searched <= next_search;
            expected <= next_expected;

            if (|wrong && !failed) begin
                failed    <= 1'b1;
                fail_addr <= lowest;
            end

            if (step <= STEPS) begin
                step <= step + 8'd1;
            end else if (!done) begin
                done <= 1'b1;
                pass <= !failed;
            end
        end
    end

endmodule
