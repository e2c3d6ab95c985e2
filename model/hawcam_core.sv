`timescale 1ns/1ps

module hawcam_core (
    input  logic [15:0] key,
    input  logic        we,
    input  logic [3:0]  wr_addr,
    input  logic [15:0] wr_data,
    input  logic        pre,
    input  logic [15:0] t_key,
    input  logic        t_we,
    input  logic [3:0]  t_addr,
    input  logic [15:0] t_data,
    input  logic        test_sel,
    output logic [15:0] match
);

    // selected inputs
    wire [15:0] search_key;
    wire        we_sel;
    wire [3:0]  address;
    wire [15:0] data;
    assign search_key = test_sel ? t_key : key;
    assign we_sel     = test_sel ? t_we : we;
    assign address    = test_sel ? t_addr : wr_addr;
    assign data       = test_sel ? t_data : wr_data;

    // calibration of one corner
    real supply_v;
    real rise_ns;
    real fall_ns [1:8];
    real fall_write_ns;
    real case_pj [1:8];
    real search_line_pj;
    real control_pj;
    real leakage_uw;

    // energy of the latest search, and totals over every search
    real    energy_pj = 0.0;
    real    energy_total_pj = 0.0;
    integer searches = 0;

    logic [15:0] word [0:15];
    wire  [3:0]  word_case [0:15];

    // word rows
    for (genvar w = 0; w < 16; w++) begin : row
        wire [15:0] bit_match;
        wire        seg1_match, seg2_match, seg3_match;
        assign bit_match  = ~(word[w] ^ search_key);
        assign seg1_match = &bit_match[3:0];
        assign seg2_match = &bit_match[13:4];
        assign seg3_match = &bit_match[15:14];

        // cases 1 to 4 miss in segment 1, so segments 2 and 3 only set the case number there
        assign word_case[w] = seg1_match ? 4'd5 + {seg2_match, seg3_match}
                                         : 4'd1 + {!seg3_match, !seg2_match};

        // The latch opens at the evaluate edge, so a high flag falls in every case; a case 8
        // flag then rises once the match line discharges.
        always @(negedge pre) begin : evaluate
            if ($isunknown(we_sel) || $isunknown(word_case[w])) begin
                match[w] <= 1'bx;
            end else if (we_sel) begin
                if (match[w] !== 1'b0)
                    match[w] <= #(fall_write_ns) 1'b0;
            end else begin
                if (match[w] !== 1'b0)
                    match[w] <= #(fall_ns[word_case[w]]) 1'b0;
                if (word_case[w] == 4'd8)
                    match[w] <= #(rise_ns) 1'b1;
            end
        end
    end

    // write cycles
    always @(negedge pre)
        if (we_sel === 1'b1)
            word[address] <= data;

    // Search energy is booked at each evaluate edge: every word's case, the search lines that
    // rose since the last evaluate edge, the controls, and leakage since that edge.
    logic [15:0] sl_before = '0, slb_before = '0;
    realtime     evaluated_at = 0.0;

    // Icarus 13 counts the ones of an expression such as a & ~b in more than 16 bits
    function automatic integer rising_lines(logic [15:0] earlier, logic [15:0] later);
        rising_lines = 0;
        for (int i = 0; i < 16; i++)
            rising_lines += !earlier[i] && later[i];
    endfunction

    always @(negedge pre) begin : account
        logic [15:0] sl, slb;
        integer rising;
        sl  = we_sel ? 16'h0000 : search_key;
        slb = we_sel ? 16'h0000 : ~search_key;
        rising = rising_lines(sl_before, sl) + rising_lines(slb_before, slb);
        if (we_sel === 1'b0) begin
            energy_pj = control_pj + search_line_pj * rising
                      + leakage_uw * ($realtime - evaluated_at) * 1e-3;
            for (int w = 0; w < 16; w++)
                energy_pj += case_pj[word_case[w]];
            energy_total_pj += energy_pj;
            searches += 1;
        end
        sl_before    = sl;
        slb_before   = slb;
        evaluated_at = $realtime;
    end

    // calibration file, read at time 0: "name value" lines, # starts a comment line
    string calibration;
    string names [$];
    real   values [$];
    bit    used [$];

    function automatic bit is_number(string text);
        int  i = 0;
        int  digits = 0;
        if (i < text.len() && (text[i] == "+" || text[i] == "-"))
            i++;
        while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
            i++;
            digits++;
        end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
                i++;
                digits++;
            end
        end
        if (digits == 0)
            return 0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < text.len() && (text[i] == "+" || text[i] == "-"))
                i++;
            digits = 0;
            while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
                i++;
                digits++;
            end
            if (digits == 0)
                return 0;
        end
        return i == text.len();
    endfunction

    function automatic real lookup(string name);
        int found = -1;
        for (int i = 0; i < names.size(); i++) begin
            if (names[i] == name) begin
                if (found >= 0)
                    $fatal(1, "hawcam_core: %s gives %s twice", calibration, name);
                found = i;
            end
        end
        if (found < 0)
            $fatal(1, "hawcam_core: %s gives no %s", calibration, name);
        used[found] = 1;
        return values[found];
    endfunction

    function automatic real delay(string name);
        real value = lookup(name);
        if (value <= 0.0)
            $fatal(1, "hawcam_core: %s gives %s = %g, not a positive delay", calibration, name, value);
        return value;
    endfunction

    function automatic real energy(string name);
        real value = lookup(name);
        if (value < 0.0)
            $fatal(1, "hawcam_core: %s gives %s = %g, a negative energy", calibration, name, value);
        return value;
    endfunction

    initial begin : read_calibration
        string  line, name, text, extra;
        integer file, fields;
        if (!$value$plusargs("hawcam_params=%s", calibration))
            $fatal(1, "hawcam_core: no calibration file given (+hawcam_params=FILE)");
        file = $fopen(calibration, "r");
        if (file == 0)
            $fatal(1, "hawcam_core: cannot read %s", calibration);
        while ($fgets(line, file)) begin
            fields = $sscanf(line, "%s %s %s", name, text, extra);
            if (fields <= 0 || name[0] == "#")
                continue;
            if (fields != 2 || !is_number(text))
                $fatal(1, "hawcam_core: %s: garbled line: %s", calibration, line.substr(0, line.len() - 2));
            names.push_back(name);
            values.push_back(text.atoreal());
            used.push_back(0);
        end
        $fclose(file);

        supply_v = lookup("supply_v");
        if (supply_v <= 0.0)
            $fatal(1, "hawcam_core: %s gives supply_v = %g", calibration, supply_v);
        rise_ns = delay("rise_ns");
        for (int c = 1; c <= 8; c++) begin
            fall_ns[c] = delay($sformatf("fall_case%0d_ns", c));
            case_pj[c] = energy($sformatf("energy_case%0d_pj", c));
        end
        fall_write_ns  = delay("fall_write_ns");
        search_line_pj = energy("search_line_pj");
        control_pj     = energy("control_pj");
        leakage_uw     = energy("leakage_uw");
        for (int i = 0; i < names.size(); i++)
            if (!used[i])
                $fatal(1, "hawcam_core: %s gives %s, which the model does not know", calibration, names[i]);
    end

endmodule
