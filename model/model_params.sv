package model_params;

    localparam int UNITS = 16;

    typedef real values_t[$];
    typedef string names_t[$];

    string corner;
    real   vref_v;
    real   cs_f, cf1_f, cw_f, cp1_f;
    real   cu_f[UNITS];
    real   cs2_f, cf2_f, cx_f, cuf_f;
    real   ota1_gain, ota2_gain;
    real   ota1_in_v[$], ota1_out_v[$], ota2_in_v[$], ota2_out_v[$];
    real   ota1_gm_s, ota1_islew_a, ota1_cload_f;
    real   ota2_gm_s, ota2_islew_a, ota2_cload_f;
    real   settle1_s, settle2_s;
    real   threshold_static_v[UNITS], threshold_offset_v[UNITS];
    real   threshold_swap_v[UNITS], threshold_step_v[UNITS];
    real   threshold_step_codes;
    real   wrap_error_up_units, wrap_error_down_units;
    real   trim_step_units;
    real   idle_charge_units;
    real   noise_input_vrms, noise_quantizer_vrms;
    string estimated[$];

    string source;
    string text[string];

    function automatic bit is_known(string name);
        case (name)
            "corner", "vref_v", "cs_f", "cf1_f", "cw_f", "cu_f", "cp1_f",
            "cs2_f", "cf2_f", "cx_f", "cuf_f", "ota1_gain", "ota2_gain",
            "ota1_in_v", "ota1_out_v", "ota2_in_v", "ota2_out_v",
            "ota1_gm_s", "ota1_islew_a", "ota1_cload_f",
            "ota2_gm_s", "ota2_islew_a", "ota2_cload_f",
            "settle1_s", "settle2_s", "threshold_static_v", "threshold_offset_v",
            "threshold_swap_v", "threshold_step_v", "threshold_step_codes",
            "wrap_error_up_units", "wrap_error_down_units", "trim_step_units", "idle_charge_units",
            "noise_input_vrms", "noise_quantizer_vrms", "estimated": return 1'b1;
            default: return 1'b0;
        endcase
    endfunction

    function automatic bit is_space(byte character);
        return character == " " || character == "\t" || character == "\n" || character == "\r";
    endfunction

    function automatic string trimmed(string line);
        int first = 0;
        int last = line.len() - 1;
        while (first <= last && is_space(line.getc(first)))
            first++;
        while (last >= first && is_space(line.getc(last)))
            last--;
        return first > last ? "" : line.substr(first, last);
    endfunction

    function automatic int find(string line, byte character);
        for (int i = 0; i < line.len(); i++)
            if (line.getc(i) == character)
                return i;
        return -1;
    endfunction

    function automatic string raw(string name);
        if (!text.exists(name))
            $fatal(1, "%s: no value for %s", source, name);
        return text[name];
    endfunction

    // $sscanf stops at the first character that is not part of the number, so a
    // second conversion must find nothing left over
    function automatic real number(string name, string field);
        real value;
        /* verilator lint_off UNUSEDSIGNAL */
        string rest;
        /* verilator lint_on UNUSEDSIGNAL */
        if (field == "" || $sscanf(field, "%f", value) != 1 || $sscanf(field, "%f%s", value, rest) == 2)
            $fatal(1, "%s: %s has the unreadable value '%s'", source, name, field);
        if (value != value || value > 1.0e300 || value < -1.0e300)
            $fatal(1, "%s: %s is not finite", source, name);
        return value;
    endfunction

    // comma-separated fields, each trimmed; an empty list has none
    function automatic names_t split(string list);
        names_t parts;
        int comma;
        if (list == "")
            return parts;
        forever begin
            comma = find(list, ",");
            if (comma < 0) begin
                parts.push_back(trimmed(list));
                return parts;
            end
            parts.push_back(comma == 0 ? "" : trimmed(list.substr(0, comma - 1)));
            list = comma + 1 < list.len() ? list.substr(comma + 1, list.len() - 1) : "";
            if (list == "")
                parts.push_back("");
        end
    endfunction

    function automatic values_t fields(string name);
        values_t values;
        names_t parts = split(raw(name));
        foreach (parts[i])
            values.push_back(number(name, parts[i]));
        return values;
    endfunction

    function automatic values_t list(string name, int count);
        values_t values = fields(name);
        if (values.size() != count)
            $fatal(1, "%s: %s holds %0d values, not %0d", source, name, values.size(), count);
        return values;
    endfunction

    function automatic real scalar(string name);
        values_t values = list(name, 1);
        return values[0];
    endfunction

    function automatic real positive(string name);
        real value = scalar(name);
        if (value <= 0.0)
            $fatal(1, "%s: %s must be positive", source, name);
        return value;
    endfunction

    function automatic real not_negative(string name);
        real value = scalar(name);
        if (value < 0.0)
            $fatal(1, "%s: %s must not be negative", source, name);
        return value;
    endfunction

    // DC transfer: inputs rising, outputs never falling, and the output must cross zero
    function automatic void check_transfer(string name, values_t inputs, values_t outputs);
        if (inputs.size() < 2 || inputs.size() != outputs.size())
            $fatal(1, "%s: %s needs two or more points, the same number of inputs and outputs", source, name);
        for (int i = 1; i < inputs.size(); i++)
            if (inputs[i] <= inputs[i - 1] || outputs[i] < outputs[i - 1])
                $fatal(1, "%s: %s does not rise at point %0d", source, name, i);
        if (outputs[0] > 0.0 || outputs[outputs.size() - 1] < 0.0)
            $fatal(1, "%s: %s does not cross zero output", source, name);
    endfunction

    task automatic load(string path);
        int file;
        string line;
        string name;
        int mark;
        values_t values;

        source = path;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "parameter file %s cannot be opened", path);
        while ($fgets(line, file) != 0) begin
            mark = find(line, "#");
            if (mark == 0)
                continue;
            if (mark > 0)
                line = line.substr(0, mark - 1);
            line = trimmed(line);
            if (line == "")
                continue;
            mark = find(line, "=");
            if (mark <= 0)
                $fatal(1, "%s: no 'name = value' in the line '%s'", path, line);
            name = trimmed(line.substr(0, mark - 1));
            if (!is_known(name))
                $fatal(1, "%s: unknown name %s", path, name);
            if (text.exists(name))
                $fatal(1, "%s: %s given twice", path, name);
            text[name] = mark + 1 < line.len() ? trimmed(line.substr(mark + 1, line.len() - 1)) : "";
        end
        $fclose(file);

        corner = raw("corner");
        if (corner == "")
            $fatal(1, "%s: no corner name", path);
        vref_v = positive("vref_v");

        // first integrator
        cs_f = positive("cs_f");
        cf1_f = positive("cf1_f");
        cw_f = positive("cw_f");
        cp1_f = not_negative("cp1_f");
        values = list("cu_f", UNITS);
        foreach (cu_f[i]) begin
            cu_f[i] = values[i];
            if (cu_f[i] <= 0.0)
                $fatal(1, "%s: unit %0d of cu_f must be positive", path, i);
        end

        // second integrator
        cs2_f = positive("cs2_f");
        cf2_f = positive("cf2_f");
        cx_f = positive("cx_f");
        cuf_f = positive("cuf_f");

        // amplifiers
        ota1_gain = positive("ota1_gain");
        ota2_gain = positive("ota2_gain");
        ota1_in_v = fields("ota1_in_v");
        ota1_out_v = fields("ota1_out_v");
        ota2_in_v = fields("ota2_in_v");
        ota2_out_v = fields("ota2_out_v");
        check_transfer("ota1", ota1_in_v, ota1_out_v);
        check_transfer("ota2", ota2_in_v, ota2_out_v);
        ota1_gm_s = positive("ota1_gm_s");
        ota1_islew_a = positive("ota1_islew_a");
        ota1_cload_f = positive("ota1_cload_f");
        ota2_gm_s = positive("ota2_gm_s");
        ota2_islew_a = positive("ota2_islew_a");
        ota2_cload_f = positive("ota2_cload_f");
        settle1_s = positive("settle1_s");
        settle2_s = positive("settle2_s");

        // quantizer
        values = list("threshold_static_v", UNITS);
        foreach (threshold_static_v[k])
            threshold_static_v[k] = values[k];
        values = list("threshold_offset_v", UNITS);
        foreach (threshold_offset_v[k])
            threshold_offset_v[k] = values[k];
        values = list("threshold_swap_v", UNITS);
        foreach (threshold_swap_v[k])
            threshold_swap_v[k] = values[k];
        values = list("threshold_step_v", UNITS);
        foreach (threshold_step_v[k])
            threshold_step_v[k] = values[k];
        threshold_step_codes = positive("threshold_step_codes");

        // carry cycles and noise
        wrap_error_up_units = scalar("wrap_error_up_units");
        wrap_error_down_units = scalar("wrap_error_down_units");
        trim_step_units = positive("trim_step_units");
        idle_charge_units = scalar("idle_charge_units");
        noise_input_vrms = not_negative("noise_input_vrms");
        noise_quantizer_vrms = not_negative("noise_quantizer_vrms");

        // names of the estimates, checked but not used
        estimated = split(raw("estimated"));
        foreach (estimated[i])
            if (!is_known(estimated[i]))
                $fatal(1, "%s: estimated names the unknown parameter '%s'", path, estimated[i]);
    endtask

endpackage
