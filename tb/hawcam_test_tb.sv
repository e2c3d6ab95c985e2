`timescale 1ns/1ps

module hawcam_test_tb;

    localparam logic [15:0] EVEN_VALUE = 16'h5555;
    localparam logic [15:0] ODD_VALUE  = 16'hAAAA;
    localparam int STEPS = 128;

    // Edges are counted from the first rising clk edge after test_en rises. The release takes
    // two of them, so step k is launched at edge 3 + k, and its flags are captured one edge
    // later. done follows the capture of the last search by one edge.
    localparam int FIRST_LAUNCH = 3;
    localparam int DONE_STEP = STEPS + 1;
    localparam int WATCHED_EDGES = FIRST_LAUNCH + DONE_STEP + 3;

    localparam bit MISMATCH = 1'b0;
    localparam bit MATCH = 1'b1;

    // clock and precharge
    logic clk = 1'b0;
    logic pre = 1'b1;
    bit   clock_on = 1'b0;

    always begin
        wait (clock_on);
        clk = 1'b1;
        #10 clk = 1'b0;
        #4  pre = 1'b0;
        #5  pre = 1'b1;
        #1;
    end

    // functional inputs, busy with random values when asked
    logic [15:0] key = '0;
    logic [15:0] wr_data = '0;
    logic [3:0]  wr_addr = '0;
    logic        we = 1'b0;
    bit          functional_busy = 1'b0;
    integer      noise_seed = 2024;

    always @(posedge clk)
        if (functional_busy) begin
            we      <= 1'b1;
            key     <= $random(noise_seed);
            wr_addr <= $random(noise_seed);
            wr_data <= $random(noise_seed);
        end else begin
            we      <= 1'b0;
            key     <= '0;
            wr_addr <= '0;
            wr_data <= '0;
        end

    // sequencer around the core model
    logic        test_en;
    wire  [15:0] match, t_key, t_data;
    wire  [3:0]  t_addr, fail_addr;
    wire         t_we, test_sel, pass, done;

    hawcam_test dut (
        .clk, .test_en, .match, .t_key, .t_we, .t_addr, .t_data, .test_sel, .pass, .fail_addr, .done
    );

    hawcam_core core (
        .key, .we, .wr_addr, .wr_data, .pre, .t_key, .t_we, .t_addr, .t_data, .test_sel, .match
    );

    // a second sequencer whose clock never runs, for the asynchronous reset
    logic        stopped_enable;
    wire  [15:0] stopped_key, stopped_data;
    wire  [3:0]  stopped_addr, stopped_fail_addr;
    wire         stopped_we, stopped_sel, stopped_pass, stopped_done;

    hawcam_test stopped (
        .clk(1'b0), .test_en(stopped_enable), .match(16'h0000), .t_key(stopped_key),
        .t_we(stopped_we), .t_addr(stopped_addr), .t_data(stopped_data), .test_sel(stopped_sel),
        .pass(stopped_pass), .fail_addr(stopped_fail_addr), .done(stopped_done)
    );

    // stuck compares, forced on the model's bit_match nets
    logic [1:0] stuck [16][16];

    for (genvar w = 0; w < 16; w++) begin : inject_word
        for (genvar b = 0; b < 16; b++) begin : inject_bit
            always @(stuck[w][b])
                case (stuck[w][b])
                    2'd1:    force core.row[w].bit_match[b] = 1'b0;
                    2'd2:    force core.row[w].bit_match[b] = 1'b1;
                    default: release core.row[w].bit_match[b];
                endcase
        end
    end

    // at most two faults at a time, each active from its step on
    int fault_word [2];
    int fault_position [2];
    bit fault_match [2];
    int fault_from [2];
    int fault_count = 0;

    task automatic stick(input int word, input int position, input bit stuck_match, input int from_step);
        fault_word[fault_count]     = word;
        fault_position[fault_count] = position;
        fault_match[fault_count]    = stuck_match;
        fault_from[fault_count]     = from_step;
        fault_count++;
    endtask

    task automatic apply_faults(input int step);
        for (int f = 0; f < fault_count; f++)
            if (fault_from[f] == step)
                stuck[fault_word[f]][fault_position[f]] = fault_match[f] ? 2'd2 : 2'd1;
    endtask

    task automatic release_faults();
        for (int w = 0; w < 16; w++)
            for (int b = 0; b < 16; b++)
                stuck[w][b] = 2'd0;
        fault_count = 0;
    endtask

    // reference of the sequence
    logic        step_write [STEPS];
    logic [3:0]  step_addr  [STEPS];
    logic [15:0] step_data  [STEPS];
    logic [15:0] step_key   [STEPS];

    function automatic logic [15:0] checkerboard(input int phase, input int word);
        return ((word % 2) ^ phase) ? ODD_VALUE : EVEN_VALUE;
    endfunction

    initial begin : reference
        int step;
        step = 0;
        for (int phase = 0; phase < 2; phase++) begin
            for (int w = 0; w < 16; w++) begin
                step_write[step] = 1'b1;
                step_addr[step]  = w;
                step_data[step]  = checkerboard(phase, w);
                step++;
            end
            for (int w = 0; w < 16; w++) begin
                step_write[step] = 1'b0;
                step_key[step]   = checkerboard(phase, w);
                step++;
            end
            for (int odd = 0; odd < 2; odd++)
                for (int b = 0; b < 16; b++) begin
                    step_write[step] = 1'b0;
                    step_key[step]   = checkerboard(phase, odd) ^ (16'd1 << b);
                    step++;
                end
        end
    end

    // flags of a search step from the words written before it, with or without the faults
    function automatic logic [15:0] reference_flags(input int step, input bit faulty);
        logic [15:0] memory [16];
        logic [15:0] agree;
        logic [15:0] flags;
        for (int s = 0; s < step; s++)
            if (step_write[s])
                memory[step_addr[s]] = step_data[s];
        flags = '0;
        for (int w = 0; w < 16; w++) begin
            agree = ~(memory[w] ^ step_key[step]);
            if (faulty)
                for (int f = 0; f < fault_count; f++)
                    if (fault_word[f] == w && step >= fault_from[f])
                        agree[fault_position[f]] = fault_match[f];
            flags[w] = &agree;
        end
        return flags;
    endfunction

    // the first search whose flags differ from the clean ones, and its lowest such word
    task automatic predict(output int fail_step, output logic [3:0] fail_word);
        logic [15:0] wrong;
        fail_step = -1;
        fail_word = '0;
        for (int s = 0; s < STEPS && fail_step < 0; s++)
            if (!step_write[s]) begin
                wrong = reference_flags(s, 1'b1) ^ reference_flags(s, 1'b0);
                if (wrong != '0) begin
                    fail_step = s;
                    for (int w = 15; w >= 0; w--)
                        if (wrong[w])
                            fail_word = w;
                end
            end
    endtask

    // failed checks and unknown outputs
    int         failures = 0;
    logic [7:0] unknown_outputs = '0;
    string      current_case = "start";

    task automatic fail(input string message);
        failures++;
        if (failures <= 40)
            $display("FAIL %s at %.1f ns: %s", current_case, $realtime, message);
    endtask

    task automatic expect_value(input string name, input logic [15:0] value, input logic [15:0] wanted);
        if (value !== wanted)
            fail($sformatf("%s is %h, expected %h", name, value, wanted));
    endtask

    task automatic note_unknown(input string where, input logic [15:0] key_out, input logic we_out,
                                input logic [3:0] addr_out, input logic [15:0] data_out,
                                input logic sel_out, input logic pass_out,
                                input logic [3:0] fail_out, input logic done_out);
        logic [7:0] mask;
        mask = {$isunknown(key_out), $isunknown(we_out), $isunknown(addr_out),
                $isunknown(data_out), $isunknown(sel_out), $isunknown(pass_out),
                $isunknown(fail_out), $isunknown(done_out)};
        if (mask != '0) begin
            if ((unknown_outputs | mask) != unknown_outputs)
                $display("UNKNOWN %s at %.1f ns: t_key %h t_we %b t_addr %h t_data %h test_sel %b pass %b fail_addr %h done %b",
                         where, $realtime, key_out, we_out, addr_out, data_out, sel_out, pass_out,
                         fail_out, done_out);
            unknown_outputs |= mask;
        end
    endtask

    task automatic check_known(input string where);
        note_unknown(where, t_key, t_we, t_addr, t_data, test_sel, pass, fail_addr, done);
    endtask

    task automatic check_reset_state(input string where);
        check_known(where);
        expect_value({where, ": test_sel"}, test_sel, 1'b0);
        expect_value({where, ": t_we"}, t_we, 1'b0);
        expect_value({where, ": done"}, done, 1'b0);
        expect_value({where, ": pass"}, pass, 1'b0);
        expect_value({where, ": fail_addr"}, fail_addr, 4'd0);
    endtask

    task automatic check_stopped(input string where);
        note_unknown(where, stopped_key, stopped_we, stopped_addr, stopped_data, stopped_sel,
                     stopped_pass, stopped_fail_addr, stopped_done);
        expect_value({where, ": test_sel"}, stopped_sel, 1'b0);
        expect_value({where, ": t_we"}, stopped_we, 1'b0);
        expect_value({where, ": done"}, stopped_done, 1'b0);
        expect_value({where, ": pass"}, stopped_pass, 1'b0);
        expect_value({where, ": fail_addr"}, stopped_fail_addr, 4'd0);
    endtask

    // One run from the rise of test_en, offset ns after a rising clk edge. A run with a
    // drop_edge drops test_en after that edge, with the clock stopped first if asked.
    task automatic run_sequence(input string name, input real offset, input int drop_edge,
                                input bit stop_clock);
        int         fail_step;
        logic [3:0] fail_word;
        bit         started;
        int         shift;
        int         step;
        int         captured;
        int         done_edge;
        current_case = name;
        $display("case %s", name);
        predict(fail_step, fail_word);
        apply_faults(0);

        @(posedge clk);
        if (offset > 0.0)
            #(offset);
        test_en = 1'b1;

        started = 1'b0;
        shift = 0;
        done_edge = 0;
        for (int n = 1; n <= WATCHED_EDGES; n++) begin
            @(posedge clk);
            #5;
            check_known("running");

            // an edge that coincides with the rise of test_en may or may not count
            if (!started) begin
                if (test_sel === 1'b1) begin
                    started = 1'b1;
                    shift = n - FIRST_LAUNCH;
                    if (shift != 0 && !(shift == -1 && offset < 0.001))
                        fail($sformatf("first step launched at edge %0d", n));
                end else if (n >= FIRST_LAUNCH) begin
                    fail($sformatf("no step launched by edge %0d", n));
                    started = 1'b1;
                end
            end
            step = n - FIRST_LAUNCH - shift;

            if (step < 0) begin
                expect_value("test_sel before the first step", test_sel, 1'b0);
                expect_value("t_we before the first step", t_we, 1'b0);
            end else if (step < STEPS) begin
                expect_value($sformatf("test_sel in step %0d", step), test_sel, 1'b1);
                if (step_write[step]) begin
                    expect_value($sformatf("t_we in write step %0d", step), t_we, 1'b1);
                    expect_value($sformatf("t_addr in write step %0d", step), t_addr, step_addr[step]);
                    expect_value($sformatf("t_data in write step %0d", step), t_data, step_data[step]);
                end else begin
                    expect_value($sformatf("t_we in search step %0d", step), t_we, 1'b0);
                    expect_value($sformatf("t_key in search step %0d", step), t_key, step_key[step]);
                end
            end else begin
                expect_value("t_we after the last step", t_we, 1'b0);
            end

            // the flags on match are those of the step launched one edge earlier
            captured = step - 1;
            if (captured >= 0 && captured < STEPS && !step_write[captured])
                expect_value($sformatf("match of search step %0d", captured), match,
                             reference_flags(captured, 1'b1));

            expect_value("done", done, step >= DONE_STEP);
            expect_value("pass", pass, step >= DONE_STEP && fail_step < 0);
            expect_value("fail_addr", fail_addr, (fail_step >= 0 && step > fail_step) ? fail_word : 4'd0);

            if (done === 1'b1 && done_edge == 0)
                done_edge = n;
            if (step > 0)
                apply_faults(step);

            if (n == drop_edge) begin
                if (stop_clock) begin
                    clock_on = 1'b0;
                    #20;
                end else begin
                    #3;
                end
                test_en = 1'b0;
                #0.5 check_reset_state("dropped mid-sequence");
                if (stop_clock) begin
                    #200 check_reset_state("dropped with the clock stopped");
                    clock_on = 1'b1;
                end
                release_faults();
                repeat (2) @(posedge clk);
                $display("case %s finished, dropped at edge %0d", name, n);
                return;
            end
        end
        $display("case %s finished, done at edge %0d, pass %b, fail_addr %0d", name, done_edge, pass, fail_addr);
    endtask

    task automatic end_run();
        @(posedge clk);
        #7 test_en = 1'b0;
        #0.5 check_reset_state("after the run");
        release_faults();
        repeat (2) @(posedge clk);
    endtask

    // a fault case checks the reference against the word read off the sequence by hand
    task automatic fault_case(input string name, input int expected_word);
        int         fail_step;
        logic [3:0] fail_word;
        predict(fail_step, fail_word);
        if (fail_step < 0 || fail_word != expected_word) begin
            current_case = name;
            fail($sformatf("reference gives word %0d at step %0d, the case table %0d",
                           fail_word, fail_step, expected_word));
        end
        run_sequence(name, 5.0, 0, 1'b0);
        end_run();
    endtask

    real offsets [8] = '{0.0, 0.1, 5.0, 9.9, 10.0, 10.1, 15.0, 19.9};

    initial begin : watchdog
        #2000000;
        $display("watchdog: %s did not finish", current_case);
        $fatal(1);
    end

    initial begin : cases
        test_en = 1'bx;
        stopped_enable = 1'bx;
        release_faults();

        // reset with no clock, from unknown state
        #1 stopped_enable = 1'b0;
        #1 check_stopped("reset with the clock stopped");

        // reset with the clock running, from unknown state
        #18 clock_on = 1'b1;
        repeat (3) @(posedge clk);
        #7 test_en = 1'b0;
        #0.5 check_reset_state("reset with the clock running");
        repeat (3) begin
            @(posedge clk);
            #5 check_reset_state("held in reset");
        end

        run_sequence("clean", 5.0, 0, 1'b0);
        end_run();

        foreach (offsets[i]) begin
            run_sequence($sformatf("test_en %.1f ns after clk", offsets[i]), offsets[i], 0, 1'b0);
            end_run();
        end

        functional_busy = 1'b1;
        run_sequence("functional inputs busy, we high", 5.0, 0, 1'b0);
        end_run();
        functional_busy = 1'b0;

        run_sequence("dropped at edge 60", 5.0, 60, 1'b0);
        run_sequence("restarted after a drop", 15.0, 0, 1'b0);
        end_run();
        run_sequence("dropped at edge 100 with the clock stopped", 5.0, 100, 1'b1);
        run_sequence("restarted after a drop with the clock stopped", 5.0, 0, 1'b0);
        end_run();
        stick(4, 7, MISMATCH, 0);
        run_sequence("dropped after a failure", 5.0, 40, 1'b0);
        run_sequence("restarted after a failure", 5.0, 0, 1'b0);
        end_run();

        // one stuck compare at every bit position, from the first phase
        stick(3, 0, MATCH, 0);     fault_case("word 3 bit 0 stuck at match", 3);
        stick(10, 1, MATCH, 0);    fault_case("word 10 bit 1 stuck at match", 10);
        stick(1, 2, MISMATCH, 0);  fault_case("word 1 bit 2 stuck at mismatch", 1);
        stick(8, 3, MISMATCH, 0);  fault_case("word 8 bit 3 stuck at mismatch", 8);
        stick(15, 4, MATCH, 0);    fault_case("word 15 bit 4 stuck at match", 15);
        stick(6, 5, MATCH, 0);     fault_case("word 6 bit 5 stuck at match", 6);
        stick(13, 6, MISMATCH, 0); fault_case("word 13 bit 6 stuck at mismatch", 13);
        stick(4, 7, MISMATCH, 0);  fault_case("word 4 bit 7 stuck at mismatch", 4);
        stick(11, 8, MATCH, 0);    fault_case("word 11 bit 8 stuck at match", 11);
        stick(2, 9, MATCH, 0);     fault_case("word 2 bit 9 stuck at match", 2);
        stick(9, 10, MISMATCH, 0); fault_case("word 9 bit 10 stuck at mismatch", 9);
        stick(0, 11, MISMATCH, 0); fault_case("word 0 bit 11 stuck at mismatch", 0);
        stick(7, 12, MATCH, 0);    fault_case("word 7 bit 12 stuck at match", 7);
        stick(14, 13, MATCH, 0);   fault_case("word 14 bit 13 stuck at match", 14);
        stick(5, 14, MISMATCH, 0); fault_case("word 5 bit 14 stuck at mismatch", 5);
        stick(12, 15, MISMATCH, 0); fault_case("word 12 bit 15 stuck at mismatch", 12);
        stick(14, 14, MATCH, 0);   fault_case("word 14 bit 14 stuck at match", 14);
        stick(1, 15, MATCH, 0);    fault_case("word 1 bit 15 stuck at match", 1);

        // from the second phase, where every cell holds the other value
        stick(6, 15, MATCH, 64);    fault_case("word 6 bit 15 stuck at match from the second phase", 6);
        stick(9, 14, MATCH, 64);    fault_case("word 9 bit 14 stuck at match from the second phase", 9);
        stick(4, 0, MISMATCH, 64);  fault_case("word 4 bit 0 stuck at mismatch from the second phase", 4);
        stick(11, 9, MISMATCH, 64); fault_case("word 11 bit 9 stuck at mismatch from the second phase", 11);

        // two faulty words: the lowest word of the first failing search
        stick(12, 3, MISMATCH, 0);
        stick(4, 7, MISMATCH, 0);
        fault_case("words 12 and 4 fail in the same search", 4);
        stick(3, 2, MISMATCH, 0);
        stick(8, 5, MISMATCH, 0);
        fault_case("word 8 fails one search before word 3", 8);
        stick(10, 6, MATCH, 0);
        stick(2, 6, MATCH, 0);
        fault_case("words 10 and 2 stuck at match on the same bit", 2);
        stick(6, 11, MATCH, 0);
        stick(13, 0, MISMATCH, 64);
        fault_case("word 6 in the first phase, word 13 from the second", 6);

        check_stopped("clock never started");

        $display("bench_failures = %0d", failures);
        $display("reset_unknown_outputs = %0d", $countones(unknown_outputs));
        $finish;
    end

endmodule
