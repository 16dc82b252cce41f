module dsm_bench;
    import model_params::*;

    localparam real FS_HZ = 70.4e6;
    localparam int RESET_CYCLES = 2;
    localparam int TRIM_LOW = -15;
    localparam int TRIM_HIGH = 15;

    logic        clks = 1'b0;
    logic        rst = 1'b1;
    logic        phase1 = 1'b0;
    logic        phase2 = 1'b0;
    real         u_sampled = 0.0;
    real         u_latched = 0.0;
    int          dem;
    logic        chopping, ideal, noisy;
    longint      seed;
    int          trim;
    logic [15:0] t;
    logic [4:0]  code;
    logic        chop;
    int          carry;
    real         y_latched;

    dsm_model model (
        .clks(clks),
        .rst(rst),
        .phase1(phase1),
        .phase2(phase2),
        .u_sampled(u_sampled),
        .u_latched(u_latched),
        .dem(dem),
        .chopping(chopping),
        .ideal(ideal),
        .noisy(noisy),
        .seed(seed),
        .trim(trim),
        .t(t),
        .code(code),
        .chop(chop),
        .carry(carry),
        .y_latched(y_latched)
    );

    string params_path, codes_path, dem_name;
    real   amplitude, frequency, level;
    int    cycles, codes_file, trace_file, carries_file;

    // an output file asked for by +NAME=PATH, or 0
    function automatic int optional_file(string name);
        string path;
        int file;
        if (!$value$plusargs({name, "=%s"}, path))
            return 0;
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "cannot write %s", path);
        return file;
    endfunction

    // input in volts, n counts clock periods from the end of reset
    function automatic real stimulus(real n);
        return vref_v * (level + amplitude * $sin(2.0 * 3.14159265358979323846 * frequency * n / FS_HZ));
    endfunction

    function automatic int switch_value(string name, int default_value);
        int value;
        if (!$value$plusargs({name, "=%d"}, value))
            return default_value;
        if (value != 0 && value != 1)
            $fatal(1, "+%s must be 0 or 1", name);
        return value;
    endfunction

    // previous period's figures, written beside the code that the selector registers from them
    int  count_before;
    logic chop_before;
    real y_before, u_before, ua_before;

    initial begin
        if (!$value$plusargs("params=%s", params_path))
            $fatal(1, "no +params=FILE");
        if (!$value$plusargs("codes=%s", codes_path))
            $fatal(1, "no +codes=FILE");
        if (!$value$plusargs("cycles=%d", cycles) || cycles < 1)
            $fatal(1, "no +cycles=N with N of 1 or more");
        if (!$value$plusargs("amplitude=%f", amplitude))
            amplitude = 0.0;
        if (!$value$plusargs("frequency=%f", frequency))
            frequency = 0.0;
        if (!$value$plusargs("dc=%f", level))
            level = 0.0;
        if (!$value$plusargs("dem=%s", dem_name))
            dem_name = "ns";
        case (dem_name)
            "ns":    dem = 0;
            "dwa":   dem = 1;
            "off":   dem = 2;
            default: $fatal(1, "+dem must be ns, dwa or off, not %s", dem_name);
        endcase
        chopping = switch_value("chop", 1) != 0;
        ideal = switch_value("ideal", 0) != 0;
        noisy = switch_value("noise", 1) != 0;
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        if (!$value$plusargs("trim=%d", trim))
            trim = 0;
        if (trim < TRIM_LOW || trim > TRIM_HIGH)
            $fatal(1, "+trim must lie between %0d and %0d, not %0d", TRIM_LOW, TRIM_HIGH, trim);

        load(params_path);
        codes_file = $fopen(codes_path, "w");
        if (codes_file == 0)
            $fatal(1, "cannot write %s", codes_path);
        trace_file = optional_file("trace");
        carries_file = optional_file("carries");

        // one clock period: end of phase 2, clks at the start of phase 1, end of phase 1
        for (int n = -RESET_CYCLES; n <= cycles; n++) begin
            rst = n < 0;
            u_sampled = n < 0 ? 0.0 : stimulus(n - 0.5);
            u_latched = n < 0 ? 0.0 : stimulus(n);
            phase2 = 1'b1;
            #1 phase2 = 1'b0;
            clks = 1'b1;
            #1 phase1 = 1'b1;
            #1 phase1 = 1'b0;
            clks = 1'b0;

            if (n >= 1) begin
                $fwrite(codes_file, "%0d\n", int'(code) - 8);
                if (trace_file != 0)
                    $fwrite(trace_file, "%0d %0d %0d %.17g %.17g %.17g\n", int'(code) - 8, count_before - 8,
                            int'(chop_before), y_before / (vref_v / 2.0), u_before / vref_v, ua_before / vref_v);
                if (carries_file != 0)
                    $fwrite(carries_file, "%0d\n", carry);
            end
            count_before = $countones(t ^ {16{chop}});
            chop_before = chop;
            y_before = y_latched;
            u_before = u_latched;
            ua_before = u_sampled;
        end
        $fclose(codes_file);
        if (trace_file != 0)
            $fclose(trace_file);
        if (carries_file != 0)
            $fclose(carries_file);
        $finish;
    end

endmodule
