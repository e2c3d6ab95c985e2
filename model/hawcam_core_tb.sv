`timescale 1ns/1ps

module hawcam_core_tb;

    logic [15:0] key = '0, wr_data = '0, t_key = '0, t_data = '0;
    logic [3:0]  wr_addr = '0, t_addr = '0;
    logic        we = 1'b0, t_we = 1'b0, test_sel = 1'b0, pre = 1'b1;
    wire  [15:0] match;

    hawcam_core hawcam_core (.*);

    // 20 ns at 50 M searches/s
    localparam real cycle_ns = 20.0;
    localparam real precharge_ns = 15.0;
    localparam real hold_ns = 1.0;

    // match record, two rows at each change so that the edges are steps
    integer record = 0;
    logic [16:0] recorded;

    task automatic record_row(logic [16:0] levels);
        string row;
        row = $sformatf("%.6e %.6e", $realtime * 1e-9, hawcam_core.supply_v);
        for (int i = 16; i >= 0; i--)
            row = {row, $sformatf(" %.6e", levels[i] ? hawcam_core.supply_v : 0.0)};
        $fdisplay(record, "%s", row);
    endtask

    always @(pre, match)
        if (record != 0) begin
            record_row(recorded);
            recorded = {pre, match};
            record_row(recorded);
        end

    task automatic open_record(string path);
        string header;
        record = $fopen(path, "w");
        if (record == 0)
            $fatal(1, "hawcam_core_tb: cannot write %s", path);
        header = "time v(vdd) v(pre)";
        for (int w = 0; w < 16; w++)
            header = {header, $sformatf(" v(match%0d)", 15 - w)};
        $fdisplay(record, "%s", header);
        recorded = {pre, match};
        if ($isunknown(recorded))
            $fatal(1, "hawcam_core_tb: flags unknown when the record starts at %.4f ns", $realtime);
        record_row(recorded);
    endtask

    // pin sequence: "word W HEX" before any event, "at NS PIN VALUE", "record NS", "stop NS"
    task automatic run_sequence(string path);
        string  line, command, pin, value;
        integer file, fields, w;
        real    t, record_at = -1.0;
        string  record_path;
        logic [15:0] stored;
        logic [15:0] words [0:15];
        bit     given [0:15];
        bit     started = 0;
        if (!$value$plusargs("hawcam_record=%s", record_path))
            $fatal(1, "hawcam_core_tb: no record file given (+hawcam_record=FILE)");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "hawcam_core_tb: cannot read %s", path);
        while ($fgets(line, file)) begin
            fields = $sscanf(line, "%s", command);
            if (fields <= 0)
                continue;
            if (command == "word") begin
                if (started || $sscanf(line, "%s %d %h", command, w, stored) != 3 || w < 0 || w > 15)
                    $fatal(1, "hawcam_core_tb: %s: garbled line: %s", path, line);
                words[w] = stored;
                given[w] = 1;
            end else if (command == "record") begin
                if ($sscanf(line, "%s %f", command, record_at) != 2)
                    $fatal(1, "hawcam_core_tb: %s: garbled line: %s", path, line);
            end else if (command == "at" || command == "stop") begin
                if (command == "at" && $sscanf(line, "%s %f %s %s", command, t, pin, value) != 4)
                    $fatal(1, "hawcam_core_tb: %s: garbled line: %s", path, line);
                if (command == "stop" && $sscanf(line, "%s %f", command, t) != 2)
                    $fatal(1, "hawcam_core_tb: %s: garbled line: %s", path, line);
                if (t < $realtime)
                    $fatal(1, "hawcam_core_tb: %s: event at %.4f ns is out of order", path, t);

                // the cells hold their words from the start, as the transistor run's .ic sets them
                if (!started)
                    for (int i = 0; i < 16; i++)
                        if (given[i])
                            hawcam_core.word[i] = words[i];
                started = 1;

                if (record == 0 && record_at >= 0.0 && t >= record_at) begin
                    #(record_at - $realtime);
                    open_record(record_path);
                end
                #(t - $realtime);
                if (command == "stop")
                    break;
                // Icarus 13 does not take a string as a case expression
                if (pin == "pre")
                    pre = value.atoi();
                else if (pin == "we")
                    we = value.atoi();
                else if (pin == "key")
                    key = value.atohex();
                else if (pin == "wr_addr")
                    wr_addr = value.atohex();
                else if (pin == "wr_data")
                    wr_data = value.atohex();
                else
                    $fatal(1, "hawcam_core_tb: %s: unknown pin %s", path, pin);
            end else begin
                $fatal(1, "hawcam_core_tb: %s: unknown line: %s", path, line);
            end
        end
        $fclose(file);
        if (command != "stop")
            $fatal(1, "hawcam_core_tb: %s has no stop line", path);
        if (record == 0)
            $fatal(1, "hawcam_core_tb: %s starts no record", path);
        record_row({pre, match});
        $fclose(record);
    endtask

    task automatic cycle(bit write, logic [3:0] address, logic [15:0] value);
        pre = 1'b1;
        #(hold_ns);
        we = write;
        wr_addr = address;
        wr_data = value;
        key = write ? key : value;
        #(precharge_ns - hold_ns);
        pre = 1'b0;
        #(cycle_ns - precharge_ns);
    endtask

    // random words written, then random keys searched; $random needs a static seed in Icarus
    integer seed = 1;
    localparam int repeat_word = 5;

    // energy record, "index energy_pj" a search
    task automatic run_random(integer count);
        real         start_pj;
        integer      start_searches, energies, repeats;
        string       energy_path;
        logic [15:0] words [16];
        void'($value$plusargs("hawcam_seed=%d", seed));
        if (!$value$plusargs("hawcam_energy=%s", energy_path))
            $fatal(1, "hawcam_core_tb: no energy record given (+hawcam_energy=FILE)");
        energies = $fopen(energy_path, "w");
        if (energies == 0)
            $fatal(1, "hawcam_core_tb: cannot write %s", energy_path);
        for (int w = 0; w < 16; w++) begin
            words[w] = $random(seed);
            cycle(1'b1, w, words[w]);
        end
        start_pj = hawcam_core.energy_total_pj;
        start_searches = hawcam_core.searches;
        for (int k = 1; k <= count; k++) begin
            cycle(1'b0, 4'h0, $random(seed));
            if (hawcam_core.searches != start_searches + k)
                $fatal(1, "hawcam_core_tb: search %0d was not booked", k);
            $fdisplay(energies, "%0d %.6f", k, hawcam_core.energy_pj);
        end
        $fclose(energies);
        pre = 1'b1;
        #(hold_ns);
        $display("searches = %0d", hawcam_core.searches - start_searches);
        $display("search_energy_total_pj = %.6f", hawcam_core.energy_total_pj - start_pj);
        $display("search_cycle_ns = %.3f", cycle_ns);

        // one stored address searched again and again, as between frames, after one search
        // that brings its lines up
        if ($value$plusargs("hawcam_repeat=%d", repeats) && repeats > 0) begin
            cycle(1'b0, 4'h0, words[repeat_word]);
            start_pj = hawcam_core.energy_total_pj;
            start_searches = hawcam_core.searches;
            for (int k = 0; k < repeats; k++)
                cycle(1'b0, 4'h0, words[repeat_word]);
            pre = 1'b1;
            #(hold_ns);
            $display("repeat_searches = %0d", hawcam_core.searches - start_searches);
            $display("repeat_energy_pj = %.6f", (hawcam_core.energy_total_pj - start_pj) / repeats);
        end
    endtask

    // a pin sequence with its record, or random searches
    initial begin
        string  path;
        integer count;
        if ($value$plusargs("hawcam_stimulus=%s", path))
            run_sequence(path);
        else if ($value$plusargs("hawcam_searches=%d", count) && count > 0)
            run_random(count);
        else
            $fatal(1, "hawcam_core_tb: give +hawcam_stimulus=FILE or +hawcam_searches=N");
        $finish;
    end

endmodule
