// Testbench that runs the real-number model from a parameter file and a code file.
`timescale 1ns/1fs

module model_tb;

    localparam real SETTLED_SPAN = 0.5e-9;  // s before a window closes
    localparam int  KEYS = 6;
    localparam int  CELLS = 19;

    logic       clk = 1'b0;
    logic [7:0] d = 8'd0;

    nansteer_model dut (.clk(clk), .d(d));

    string parameters_path, codes_path, out_path, mode;
    real   step;
    int    codes [$];
    string words [$];
    int    out_file, wave_file;
    int    sample_index = 0;
    int    key_count [KEYS];
    int    cell_count [CELLS];
    int    swing_count [CELLS];

    // TEXT
    // Words of a line, with everything from '#' on dropped. Tab, line feed and carriage return
    // are given as numbers because Icarus reads "\r" as a plain r.
    task automatic split(input string line);
        int first;
        bit blank;
        words.delete();
        first = -1;
        for (int i = 0; i <= line.len(); i++) begin
            blank = i == line.len() || line[i] == "#" || line[i] == " " || line[i] == 8'd9
                    || line[i] == 8'd10 || line[i] == 8'd13;
            if (blank && first >= 0) begin
                words.push_back(line.substr(first, i - 1));
                first = -1;
            end else if (!blank && first < 0)
                first = i;
            if (i < line.len() && line[i] == "#")
                break;
        end
    endtask

    function automatic real number(input string word, input string where);
        real value;
        string rest;
        if ($sscanf(word, "%f%s", value, rest) != 1)
            $fatal(1, "%s: '%s' is not a number", where, word);
        if (value != value || value - value != 0.0)
            $fatal(1, "%s: '%s' is not finite", where, word);
        return value;
    endfunction

    function automatic int whole_number(input string word, input string where);
        real value;
        value = number(word, where);
        if (value != $rtoi(value))
            $fatal(1, "%s: '%s' is not a whole number", where, word);
        return $rtoi(value);
    endfunction

    // PARAMETER FILE
    function automatic int key_index(input string key);
        if (key == "period") return 0;
        if (key == "first_edge") return 1;
        if (key == "latency") return 2;
        if (key == "rload") return 3;
        if (key == "cload") return 4;
        if (key == "v0") return 5;
        return -1;
    endfunction

    function automatic string key_name(input int index);
        case (index)
            0: return "period";
            1: return "first_edge";
            2: return "latency";
            3: return "rload";
            4: return "cload";
            default: return "v0";
        endcase
    endfunction

    task automatic read_scalar(input string where, input int index);
        string word;
        if (words.size() != 2)
            $fatal(1, "%s: %s takes one value, found %0d", where, words[0], words.size() - 1);
        word = words[1];
        case (index)
            0: dut.period = number(word, where);
            1: dut.first_edge = number(word, where);
            2: dut.latency = whole_number(word, where);
            3: dut.rload = number(word, where);
            4: dut.cload = number(word, where);
            default: dut.v0 = number(word, where);
        endcase
    endtask

    // Index of the cell named on a cell or swing line, which may appear once of each kind
    function automatic int claim(input bit swing, input string where);
        for (int k = 0; k < CELLS; k++)
            if (dut.cell_name(k) == words[1]) begin
                // Icarus returns an empty string from ?: on strings, so each kind has its own message
                if (swing && swing_count[k] > 0)
                    $fatal(1, "%s: swing of cell %s given twice", where, words[1]);
                if (!swing && cell_count[k] > 0)
                    $fatal(1, "%s: cell %s given twice", where, words[1]);
                if (swing)
                    swing_count[k]++;
                else
                    cell_count[k]++;
                return k;
            end
        $fatal(1, "%s: no cell named '%s'", where, words[1]);
        return -1;
    endfunction

    task automatic read_cell(input string where);
        int k;
        string word;
        if (words.size() != 9)
            $fatal(1, "%s: a cell line holds name, units and six numbers, found %0d words", where, words.size());
        k = claim(1'b0, where);

        word = words[2];
        if (whole_number(word, where) != dut.cell_units(k))
            $fatal(1, "%s: cell %s has %0d units, not %s", where, dut.cell_name(k), dut.cell_units(k), word);
        dut.current[k] = number(words[3], where);
        dut.conductance[k] = number(words[4], where);
        dut.delay_to_p[k] = number(words[5], where);
        dut.ramp_to_p[k] = number(words[6], where);
        dut.delay_to_n[k] = number(words[7], where);
        dut.ramp_to_n[k] = number(words[8], where);
    endtask

    task automatic read_swing(input string where);
        int k;
        if (words.size() != 4)
            $fatal(1, "%s: a swing line holds name and two slopes, found %0d words", where, words.size());
        k = claim(1'b1, where);
        dut.slope_to_p[k] = number(words[2], where);
        dut.slope_to_n[k] = number(words[3], where);
    endtask

    task automatic read_parameters(input string path);
        int    file, line_number, index;
        string line, where;
        foreach (key_count[i]) key_count[i] = 0;
        foreach (cell_count[i]) cell_count[i] = 0;
        foreach (swing_count[i]) swing_count[i] = 0;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open parameter file '%s'", path);
        line_number = 0;
        while ($fgets(line, file)) begin
            line_number++;
            split(line);
            if (words.size() == 0)
                continue;
            where = $sformatf("%s line %0d", path, line_number);
            if (words[0] == "cell")
                read_cell(where);
            else if (words[0] == "swing")
                read_swing(where);
            else begin
                index = key_index(words[0]);
                if (index < 0)
                    $fatal(1, "%s: unknown key '%s'", where, words[0]);
                if (key_count[index] > 0)
                    $fatal(1, "%s: %s given twice", where, words[0]);
                key_count[index]++;
                read_scalar(where, index);
            end
        end
        $fclose(file);

        for (int i = 0; i < KEYS; i++)
            if (key_count[i] == 0)
                $fatal(1, "%s: no %s line", path, key_name(i));
        for (int k = 0; k < CELLS; k++)
            if (cell_count[k] == 0)
                $fatal(1, "%s: no line for cell %s", path, dut.cell_name(k));
            else if (swing_count[k] == 0)
                $fatal(1, "%s: no swing line for cell %s", path, dut.cell_name(k));
    endtask

    // CODE FILE
    task automatic read_codes(input string path);
        int    file, line_number, code;
        string line, word, rest;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open code file '%s'", path);
        line_number = 0;
        while ($fgets(line, file)) begin
            line_number++;
            split(line);
            if (words.size() == 0)
                continue;
            word = words[0];
            if (words.size() != 1 || $sscanf(word, "%d%s", code, rest) != 1 || code < 0 || code > 255)
                $fatal(1, "%s line %0d: not a single code from 0 to 255", path, line_number);
            codes.push_back(code);
        end
        $fclose(file);
        if (codes.size() == 0)
            $fatal(1, "%s: no codes", path);
    endtask

    // RECORD
    // Solves up to time_point, writing the wave samples on the way. A sample that rounding puts
    // next to time_point is taken at time_point, so that every edge on the grid has its sample.
    task automatic visit(input real time_point);
        real sample_time;
        if (mode == "wave") begin
            sample_time = sample_index * step;
            while (sample_time <= time_point + 1e-6 * step) begin
                dut.advance(sample_time < time_point - 1e-6 * step ? sample_time : time_point);
                $fdisplay(wave_file, "%.16e %.16e", dut.solved_time, dut.vp - dut.vn);
                sample_index++;
                sample_time = sample_index * step;
            end
        end
        dut.advance(time_point);
    endtask

    // Code n goes onto d half a period after edge n, so the pipeline takes it at edge n + 1 and its
    // window closes at edge n + latency + 1.
    task automatic run_record();
        int  last_edge, index;
        real now, opening_area, settling_area, closing_area;
        d = codes[0];
        dut.start(codes[0]);
        last_edge = codes.size() + dut.latency;
        opening_area = 0.0;
        for (int m = 0; m <= last_edge; m++) begin
            now = dut.edge_time(m);
            #((now - $realtime * 1e-9) * 1e9);

            index = m - dut.latency - 1;
            if (index >= 0) begin
                visit(now - SETTLED_SPAN);
                settling_area = dut.area;
            end
            visit(now);
            closing_area = dut.area;
            if (index >= 0)
                $fdisplay(out_file, "%0d %.16e %.16e", index, (closing_area - opening_area) / dut.period,
                          (closing_area - settling_area) / SETTLED_SPAN);
            opening_area = closing_area;

            if (m < last_edge) begin
                clk = 1'b1;
                #(dut.period * 1e9 / 2.0);
                clk = 1'b0;
                if (m < codes.size())
                    d = codes[m];
            end
        end
    endtask

    // MAIN
    initial begin
        if (!$value$plusargs("params=%s", parameters_path))
            $fatal(1, "no +params=FILE");
        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "no +out=FILE");
        if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "no +mode=record|static|wave");
        if (mode != "record" && mode != "static" && mode != "wave")
            $fatal(1, "unknown mode '%s'", mode);

        read_parameters(parameters_path);
        dut.check_parameters();
        if (!(SETTLED_SPAN < dut.period))
            $fatal(1, "period %.6e s is shorter than the settled span", dut.period);

        out_file = $fopen(out_path, "w");
        if (out_file == 0)
            $fatal(1, "cannot write '%s'", out_path);

        if (mode == "static") begin
            for (int code = 0; code < 256; code++)
                $fdisplay(out_file, "%0d %.16e", code, dut.static_vdiff(code));
            $fclose(out_file);
            $finish;
        end

        if (!$value$plusargs("codes=%s", codes_path))
            $fatal(1, "no +codes=FILE");
        read_codes(codes_path);
        if (mode == "wave") begin
            if (!$value$plusargs("step=%f", step))
                step = 1e-12;
            if (!(step > 0.0))
                $fatal(1, "+step=%.6e s must be positive", step);
            wave_file = $fopen({out_path, ".wave"}, "w");
            if (wave_file == 0)
                $fatal(1, "cannot write '%s.wave'", out_path);
            $fdisplay(wave_file, "time vdiff");
        end

        run_record();
        $fclose(out_file);
        if (mode == "wave")
            $fclose(wave_file);
        $finish;
    end

endmodule
