module dsm_model (
    input  logic        clks,
    input  logic        rst,
    input  logic        phase1,
    input  logic        phase2,
    input  real         u_sampled,
    input  real         u_latched,
    input  int          dem,
    input  logic        chopping,
    input  logic        ideal,
    input  logic        noisy,
    input  longint      seed,
    input  int          trim,
    output logic [15:0] t,
    output logic [4:0]  code,
    output logic        chop,
    output int          carry,
    output real         y_latched
);
    import model_params::*;

    localparam int DEM_NS = 0;
    localparam int DEM_DWA = 1;
    localparam int DEM_OFF = 2;
    localparam bit OTA1 = 1'b0;
    localparam bit OTA2 = 1'b1;

    // selector under test
    logic [15:0] sel;
    logic        wlev;
    logic        wcar;

    selector logic_block (
        .clks(clks),
        .rst(rst),
        .t(t),
        .sel(sel),
        .wlev(wlev),
        .wcar(wcar),
        .code(code),
        .chop(chop),
        /* verilator lint_off PINCONNECTEMPTY */
        .chop_next()
        /* verilator lint_on PINCONNECTEMPTY */
    );

    // capacitors in use
    real cu[UNITS];
    real cu_mean, cu_sum;
    real cs, cf1, cw, cp1, cs2, cf2, cx, cuf;
    real c_node1, c_held1, c_node2, c_held2;

    // amplifiers
    real transfer_in[2][$];
    real transfer_out[2][$];
    real tau1, tau2, slew1, slew2;

    // state: charge on each summing node from the plates that stay on it in phase 2
    real stored1, stored2;
    real x1, y_start;
    real u_cs, x1_cs2, w_wait;
    real bottom[UNITS];
    int  pointer;
    logic switched_array;

    // gaussian noise
    longint unsigned random_state;
    real spare;
    logic has_spare;

    function automatic real uniform();
        longint unsigned z;
        random_state = random_state + 64'h9e3779b97f4a7c15;
        z = random_state;
        z = (z ^ (z >> 30)) * 64'hbf58476d1ce4e5b9;
        z = (z ^ (z >> 27)) * 64'h94d049bb133111eb;
        z = z ^ (z >> 31);
        return (real'(z >> 11) + 1.0) * (2.0 ** -53);
    endfunction

    function automatic real gaussian();
        real radius, angle;
        if (has_spare) begin
            has_spare = 1'b0;
            return spare;
        end
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 2.0 * 3.14159265358979323846 * uniform();
        spare = radius * $sin(angle);
        has_spare = 1'b1;
        return radius * $cos(angle);
    endfunction

    // amplifier transfer x = F(d), d = -e
    // The table gives the swing and the offset; its input axis is scaled about the
    // zero-output point so that the small-signal gain is the AC gain, because a DC
    // sweep coarser than the gain's input range would read the gain low.
    function automatic void prepare_transfer(bit amplifier, real gain, values_t inputs, values_t outputs);
        int j = 0;
        real zero, slope;
        while (outputs[j + 1] < 0.0)
            j++;
        slope = (outputs[j + 1] - outputs[j]) / (inputs[j + 1] - inputs[j]);
        if (slope <= 0.0)
            $fatal(1, "OTA%0d transfer is flat at zero output", amplifier + 1);
        zero = inputs[j] - outputs[j] / slope;
        transfer_in[amplifier] = {};
        transfer_out[amplifier] = {};
        foreach (inputs[i]) begin
            transfer_in[amplifier].push_back(zero + (inputs[i] - zero) * slope / gain);
            transfer_out[amplifier].push_back(outputs[i]);
        end
    endfunction

    // charge balance c_node*e - c_feedback*x = charge with x = F(-e), solved exactly on the
    // piecewise-linear transfer; beyond the table the output stays at its last value
    function automatic real balance(bit amplifier, real c_node, real c_feedback, real charge);
        int low = 0;
        int high = transfer_in[amplifier].size() - 1;
        int middle;
        real d, slope;
        if (ideal)
            return -charge / c_feedback;
        if (-charge <= c_node * transfer_in[amplifier][low] + c_feedback * transfer_out[amplifier][low])
            return transfer_out[amplifier][low];
        if (-charge >= c_node * transfer_in[amplifier][high] + c_feedback * transfer_out[amplifier][high])
            return transfer_out[amplifier][high];
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (c_node * transfer_in[amplifier][middle] + c_feedback * transfer_out[amplifier][middle] <= -charge)
                low = middle;
            else
                high = middle;
        end
        slope = (transfer_out[amplifier][high] - transfer_out[amplifier][low])
              / (transfer_in[amplifier][high] - transfer_in[amplifier][low]);
        d = transfer_in[amplifier][low]
          + (-charge - c_node * transfer_in[amplifier][low] - c_feedback * transfer_out[amplifier][low])
          / (c_node + c_feedback * slope);
        return transfer_out[amplifier][low] + slope * (d - transfer_in[amplifier][low]);
    endfunction

    // slewing for the part of the step beyond the linear range, then linear settling
    function automatic real settled(real start, real target, real tau, real slew_rate, real window);
        real step = target - start;
        real size = step < 0.0 ? -step : step;
        real direction = step < 0.0 ? -1.0 : 1.0;
        real linear = slew_rate * tau;
        real slewing;
        if (ideal)
            return target;
        if (size <= linear)
            return target - step * $exp(-window / tau);
        slewing = (size - linear) / slew_rate;
        if (slewing >= window)
            return start + direction * slew_rate * window;
        return target - direction * linear * $exp(-(window - slewing) / tau);
    endfunction

    // reset: capacitors from the parameter file, summing nodes at vcmi, outputs at vcm
    task automatic reset_state();
        cu_sum = 0.0;
        foreach (cu_f[i])
            cu_sum += cu_f[i];
        cu_mean = cu_sum / UNITS;
        if (ideal) begin
            foreach (cu[i])
                cu[i] = cu_mean;
            cs = UNITS * cu_mean;
            cw = UNITS * cu_mean;
            cf1 = UNITS / 2 * cu_mean;
            cp1 = 0.0;
            cf2 = cf2_f;
            cs2 = cf2 / 4.0;
            cx = cf2 / 2.0;
            cuf = cf2 / 2.0;
        end else begin
            cu = cu_f;
            cs = cs_f;
            cw = cw_f;
            cf1 = cf1_f;
            cp1 = cp1_f;
            cs2 = cs2_f;
            cf2 = cf2_f;
            cx = cx_f;
            cuf = cuf_f;
        end

        // the array stays on the summing node for noise-shaping DEM, and is switched like Cs otherwise
        switched_array = dem != DEM_NS;
        c_held1 = cf1 + cp1 + (switched_array ? 0.0 : cu_sum);
        c_node1 = cf1 + cp1 + cu_sum + cs + (switched_array ? 0.0 : cw);
        c_held2 = cf2 + cx + cuf;
        c_node2 = c_held2 + cs2;

        prepare_transfer(OTA1, ota1_gain, ota1_in_v, ota1_out_v);
        prepare_transfer(OTA2, ota2_gain, ota2_in_v, ota2_out_v);
        tau1 = ota1_cload_f / (cf1 / c_node1 * ota1_gm_s);
        tau2 = ota2_cload_f / (cf2 / c_node2 * ota2_gm_s);
        slew1 = ota1_islew_a / ota1_cload_f;
        slew2 = ota2_islew_a / ota2_cload_f;

        foreach (bottom[i])
            bottom[i] = switched_array ? 0.0 : -vref_v;
        stored1 = 0.0;
        foreach (bottom[i])
            stored1 -= switched_array ? 0.0 : cu[i] * bottom[i];
        stored2 = 0.0;
        x1 = 0.0;
        y_start = 0.0;
        u_cs = 0.0;
        x1_cs2 = 0.0;
        w_wait = vref_v;
        pointer = 0;
        random_state = seed;
        has_spare = 1'b0;
    endtask

    // phase 2: Cs samples the input, Cs2 samples x1, the wrap plate takes its waiting level
    always @(posedge phase2) begin
        if (rst)
            reset_state();
        else begin
            u_cs = u_sampled + (noisy && !ideal ? noise_input_vrms * gaussian() : 0.0);
            x1_cs2 = x1;
            w_wait = wlev ? -vref_v : vref_v;
            y_start = balance(OTA2, c_held2, cf2, stored2 - cx * x1 - cuf * u_sampled);
        end
    end

    // phase 1: charge transfer in both integrators, quantizer at its end
    real array_charge, wrap_charge, charge1, charge2, x1_target, x1_end, e1_end;
    real y_target, y_end, e2_end, y_quantizer, y_previous, threshold, nominal;
    int  count, crossed;
    logic chop_previous;
    logic swapped;

    always @(posedge phase1) begin
        if (!rst) begin
            // array bottom plates from the selector, or from the code for DWA and fixed units
            count = int'(code);
            foreach (bottom[i]) begin
                case (dem)
                    DEM_NS:  bottom[i] = sel[i] ? vref_v : -vref_v;
                    DEM_DWA: bottom[i] = (i - pointer + UNITS) % UNITS < count ? vref_v : -vref_v;
                    DEM_OFF: bottom[i] = i < count ? vref_v : -vref_v;
                    default: $fatal(1, "unknown DEM mode %0d", dem);
                endcase
            end
            if (dem == DEM_DWA)
                pointer = (pointer + count) % UNITS;
            array_charge = 0.0;
            foreach (bottom[i])
                array_charge += cu[i] * bottom[i];

            // wrap capacitor leaves its waiting level on a carry only
            wrap_charge = 0.0;
            carry = 0;
            if (!switched_array) begin
                wrap_charge = cw * ((wcar ? -w_wait : w_wait) - w_wait);
                if (wcar && !ideal)
                    wrap_charge += (w_wait < 0.0 ? wrap_error_up_units : wrap_error_down_units)
                                 * 2.0 * cu_mean * vref_v;
                if (wcar) begin
                    carry = w_wait < 0.0 ? 1 : -1;
                    wrap_charge += trim * trim_step_units * cu_mean * 2.0 * carry * vref_v;
                end
            end

            // first integrator, with the charge that int1_sc brings each cycle at zero input
            charge1 = stored1 - cs * u_cs + array_charge + wrap_charge
                    + (ideal ? 0.0 : idle_charge_units * 2.0 * cu_mean * vref_v);
            x1_target = balance(OTA1, c_node1, cf1, charge1);
            x1_end = settled(x1, x1_target, tau1, slew1, settle1_s);
            e1_end = (charge1 + cf1 * x1_end) / c_node1;
            stored1 = cf1 * (e1_end - x1_end) + cp1 * e1_end;
            if (!switched_array)
                foreach (bottom[i])
                    stored1 += cu[i] * (e1_end - bottom[i]);
            x1 = balance(OTA1, c_held1, cf1, stored1 + (switched_array ? 0.0 : array_charge));

            // second integrator, the adder
            charge2 = stored2 - cs2 * x1_cs2;
            y_target = balance(OTA2, c_node2, cf2, charge2 - cx * x1_end - cuf * u_latched);
            y_end = settled(y_start, y_target, tau2, slew2, settle2_s);
            e2_end = (charge2 - cx * x1_end - cuf * u_latched + cf2 * y_end) / c_node2;
            stored2 = charge2 - cs2 * e2_end;
        end else begin
            y_end = 0.0;
            carry = 0;
        end

        // quantizer: with chopping, each comparator's own offset changes sign with its input
        y_quantizer = y_end + (noisy && !ideal && !rst ? noise_quantizer_vrms * gaussian() : 0.0);

        // swap cycles and code steps move the thresholds on that cycle only
        swapped = chopping && !rst && chop != chop_previous;
        crossed = 0;
        for (int k = 0; k < UNITS; k++) begin
            nominal = (k - 7.5) * vref_v / UNITS;
            if ((y_previous > nominal) != (y_quantizer > nominal))
                crossed++;
        end
        if (rst)
            crossed = 0;

        for (int k = 0; k < UNITS; k++) begin
            threshold = (k - 7.5) * vref_v / UNITS;
            if (!ideal) begin
                threshold += threshold_static_v[k]
                           + (chopping && chop ? -threshold_offset_v[k] : threshold_offset_v[k]);
                if (swapped)
                    threshold += threshold_swap_v[k];
                threshold += threshold_step_v[k] * crossed / threshold_step_codes;
            end
            t[k] = (y_quantizer > threshold) ^ chop;
        end
        y_latched = y_quantizer;
        y_previous = y_quantizer;
        chop_previous = chop;
    end

endmodule
