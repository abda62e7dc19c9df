// miyo_analog: real-number timed model of the analog part

`timescale 1ns / 1ps

module miyo_analog (
    input  var real     vin,
    input  logic [4:0]  trim,
    input  logic        phe,
    input  logic        stb,
    input  logic        en,
    input  logic        pre,
    input  logic        launch,
    output logic [6:0]  ct,
    output logic [47:0] ft
);

    localparam int COARSE = 7;
    localparam int TAPS = 8;
    localparam int STAGES = 48;
    localparam int MAX_TRIM_POINTS = 32;
    localparam int MAX_LIN_POINTS = 64;

    // Die parameters
    real sample_gain, sample_offset_v, sample_noise_v;
    real coarse_threshold_v [COARSE];
    real dac_tap_v [TAPS];
    real residue_gain, residue_offset_v, residue_noise_v;
    real trim_codes [MAX_TRIM_POINTS];
    real kd_s_per_v [MAX_TRIM_POINTS];
    real lin_vd_v [MAX_LIN_POINTS];
    real lin_err_s [MAX_LIN_POINTS];
    int  trim_points, lin_points;
    real v2d_offset_s, v2d_jitter_s, zero_lead_s;
    real step_s [STAGES];
    real dcmp_offset_s [STAGES];
    real stage_delay_s, launch_delay_s;

    // Conversion state, visible to testbenches
    real    vs, vd, lead0;
    int     sample_index = 0;
    int     residue_index = 0;
    int     launched_index = 0;
    real    sampled_ns = 0.0;
    real    residue_sampled_ns = 0.0;
    real    launched_sampled_ns = 0.0;
    bit     residue_valid = 0;
    int     race = 0;
    integer seed = 1;

    function automatic real unit_normal();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // Piecewise-linear interpolation, held at the end values
    function automatic real gain_at(input real code);
        if (code <= trim_codes[0]) return kd_s_per_v[0];
        for (int i = 1; i < trim_points; i++)
            if (code <= trim_codes[i])
                return kd_s_per_v[i - 1] + (kd_s_per_v[i] - kd_s_per_v[i - 1]) * (code - trim_codes[i - 1])
                       / (trim_codes[i] - trim_codes[i - 1]);
        return kd_s_per_v[trim_points - 1];
    endfunction

    function automatic real nonlinearity_at(input real input_v);
        if (input_v <= lin_vd_v[0]) return lin_err_s[0];
        for (int i = 1; i < lin_points; i++)
            if (input_v <= lin_vd_v[i])
                return lin_err_s[i - 1] + (lin_err_s[i] - lin_err_s[i - 1]) * (input_v - lin_vd_v[i - 1])
                       / (lin_vd_v[i] - lin_vd_v[i - 1]);
        return lin_err_s[lin_points - 1];
    endfunction

    // Ideal die
    task automatic load_ideal();
        sample_gain = 1.0;
        sample_offset_v = 0.0;
        sample_noise_v = 0.0;
        for (int k = 0; k < COARSE; k++) coarse_threshold_v[k] = 0.3 + 0.1 * k;
        for (int c = 0; c < TAPS; c++) dac_tap_v[c] = 0.25 + 0.1 * c;
        residue_gain = 2.0;
        residue_offset_v = 0.0;
        residue_noise_v = 0.0;
        trim_points = 2;
        trim_codes[0] = 0.0;
        trim_codes[1] = 31.0;
        kd_s_per_v[0] = 15.0e-12 / 6.25e-3;
        kd_s_per_v[1] = 15.0e-12 / 6.25e-3;
        lin_points = 2;
        lin_vd_v[0] = -0.15;
        lin_vd_v[1] = 0.15;
        lin_err_s[0] = 0.0;
        lin_err_s[1] = 0.0;
        v2d_offset_s = 0.0;
        v2d_jitter_s = 0.0;
        zero_lead_s = 24 * 15.0e-12;
        for (int i = 0; i < STAGES; i++) begin
            step_s[i] = 15.0e-12;
            dcmp_offset_s[i] = 0.0;
        end
        stage_delay_s = 100.0e-12;
        launch_delay_s = 1.6e-9;
    endtask

    // Die file reader
    localparam int PARAMETERS = 19;

    function automatic string parameter_name(input int id);
        case (id)
            0:  return "sample_gain";
            1:  return "sample_offset_v";
            2:  return "sample_noise_v";
            3:  return "coarse_threshold_v";
            4:  return "dac_tap_v";
            5:  return "residue_gain";
            6:  return "residue_offset_v";
            7:  return "residue_noise_v";
            8:  return "trim_codes";
            9:  return "kd_s_per_v";
            10: return "lin_vd_v";
            11: return "lin_err_s";
            12: return "v2d_offset_s";
            13: return "v2d_jitter_s";
            14: return "zero_lead_s";
            15: return "step_s";
            16: return "dcmp_offset_s";
            17: return "stage_delay_s";
            18: return "launch_delay_s";
            default: return "";
        endcase
    endfunction

    function automatic int parameter_id(input string name);
        for (int id = 0; id < PARAMETERS; id++) if (parameter_name(id) == name) return id;
        return -1;
    endfunction

    // Largest count of values, and the count required (0: any count up to the largest)
    function automatic int capacity(input int id);
        case (id)
            3:       return COARSE;
            4:       return TAPS;
            8, 9:    return MAX_TRIM_POINTS;
            10, 11:  return MAX_LIN_POINTS;
            15, 16:  return STAGES;
            default: return 1;
        endcase
    endfunction

    function automatic int required(input int id);
        case (id)
            8, 9, 10, 11: return 0;
            default:      return capacity(id);
        endcase
    endfunction

    task automatic store(input int id, input int index, input real value);
        case (id)
            0:  sample_gain = value;
            1:  sample_offset_v = value;
            2:  sample_noise_v = value;
            3:  coarse_threshold_v[index] = value;
            4:  dac_tap_v[index] = value;
            5:  residue_gain = value;
            6:  residue_offset_v = value;
            7:  residue_noise_v = value;
            8:  trim_codes[index] = value;
            9:  kd_s_per_v[index] = value;
            10: lin_vd_v[index] = value;
            11: lin_err_s[index] = value;
            12: v2d_offset_s = value;
            13: v2d_jitter_s = value;
            14: zero_lead_s = value;
            15: step_s[index] = value;
            16: dcmp_offset_s[index] = value;
            17: stage_delay_s = value;
            18: launch_delay_s = value;
            default: ;
        endcase
    endtask

    // A number holds digits, signs, a point and an exponent only; $sscanf alone would take "2.O" as 2
    function automatic bit is_number(input string token);
        bit digit;
        digit = 0;
        for (int i = 0; i < token.len(); i++) begin
            if (token[i] >= "0" && token[i] <= "9") digit = 1;
            else if (token[i] != "+" && token[i] != "-" && token[i] != "." && token[i] != "e" && token[i] != "E")
                return 0;
        end
        return digit;
    endfunction

    task automatic load_die(input string path);
        int file, status, id;
        int counts [PARAMETERS];
        string token, rest;
        real value;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "miyo_analog: cannot open die file %s", path);
        for (int i = 0; i < PARAMETERS; i++) counts[i] = -1;
        id = -1;
        while ($fscanf(file, "%s", token) == 1) begin
            // Skip a comment to the end of its line
            if (token[0] == "#") begin
                status = $fgets(rest, file);
                continue;
            end

            // A name starts a parameter, a number adds a value to it
            if ((token[0] >= "a" && token[0] <= "z") || (token[0] >= "A" && token[0] <= "Z")) begin
                id = parameter_id(token);
                if (id < 0) $fatal(1, "miyo_analog: %s: unknown parameter %s", path, token);
                if (counts[id] >= 0) $fatal(1, "miyo_analog: %s: %s given twice", path, token);
                counts[id] = 0;
                continue;
            end
            if (id < 0) $fatal(1, "miyo_analog: %s: value %s before any name", path, token);
            if (!is_number(token) || $sscanf(token, "%f", value) != 1 || value != value)
                $fatal(1, "miyo_analog: %s: %s of %s is not a number", path, token, parameter_name(id));
            if (counts[id] >= capacity(id))
                $fatal(1, "miyo_analog: %s: too many values for %s", path, parameter_name(id));
            store(id, counts[id], value);
            counts[id]++;
        end
        $fclose(file);

        // Check every parameter and its count
        for (int i = 0; i < PARAMETERS; i++) begin
            if (counts[i] < 0) $fatal(1, "miyo_analog: %s: %s missing", path, parameter_name(i));
            if (counts[i] == 0) $fatal(1, "miyo_analog: %s: %s has no value", path, parameter_name(i));
            if (required(i) > 0 && counts[i] != required(i))
                $fatal(1, "miyo_analog: %s: %s has %0d values, needs %0d", path, parameter_name(i), counts[i],
                       required(i));
        end
        trim_points = counts[8];
        lin_points = counts[10];
        if (counts[9] != trim_points)
            $fatal(1, "miyo_analog: %s: %0d trim codes but %0d gains", path, trim_points, counts[9]);
        if (counts[11] != lin_points)
            $fatal(1, "miyo_analog: %s: %0d V2D inputs but %0d errors", path, lin_points, counts[11]);
        for (int i = 1; i < trim_points; i++)
            if (trim_codes[i] <= trim_codes[i - 1]) $fatal(1, "miyo_analog: %s: trim_codes not rising", path);
        for (int i = 1; i < lin_points; i++)
            if (lin_vd_v[i] <= lin_vd_v[i - 1]) $fatal(1, "miyo_analog: %s: lin_vd_v not rising", path);
        if (stage_delay_s < 0.0 || launch_delay_s < 0.0) $fatal(1, "miyo_analog: %s: negative delay", path);
    endtask

    initial begin
        string path;

        load_ideal();
        if ($value$plusargs("die=%s", path)) load_die(path);
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        ct = '0;
        ft = '0;
    end

    // Edges count only between 0 and 1, so the unknown phases before reset start nothing
    logic phe_last = 1'bx, stb_last = 1'bx, en_last = 1'bx, pre_last = 1'bx, launch_last = 1'bx;
    event sample_edge, strobe_edge, enable_edge, reset_edge, launch_edge;

    always @(phe) begin
        if (phe_last === 1'b1 && phe === 1'b0) -> sample_edge;
        phe_last = phe;
    end

    always @(stb) begin
        if (stb_last === 1'b0 && stb === 1'b1) -> strobe_edge;
        stb_last = stb;
    end

    always @(en) begin
        if (en_last === 1'b0 && en === 1'b1) -> enable_edge;
        en_last = en;
    end

    always @(pre) begin
        if (pre_last === 1'b0 && pre === 1'b1) -> reset_edge;
        pre_last = pre;
    end

    always @(launch) begin
        if (launch_last === 1'b0 && launch === 1'b1) -> launch_edge;
        launch_last = launch;
    end

    // Sample on the fall of PHE
    always @(sample_edge) begin
        vs = sample_gain * vin + sample_offset_v + sample_noise_v * unit_normal();
        sample_index++;
        sampled_ns = $realtime;
        residue_valid = 0;
    end

    // Coarse decisions on the strobe
    always @(strobe_edge)
        for (int k = 0; k < COARSE; k++) ct[k] = vs > coarse_threshold_v[k];

    // Residue from the DAC enable
    always @(enable_edge) begin
        int c;
        c = 0;
        for (int k = 0; k < COARSE; k++) c += ct[k];
        vd = residue_gain * (vs - dac_tap_v[c]) + residue_offset_v + residue_noise_v * unit_normal();
        residue_index = sample_index;
        residue_sampled_ns = sampled_ns;
        residue_valid = 1;
    end

    // Reset of the lines and delay comparators
    always @(reset_edge) begin
        race++;
        ft = '0;
    end

    // Race down the vernier from the rise of LAUNCH
    always @(launch_edge) begin
        real kd, lead;
        logic [47:0] decisions;

        race++;
        if (!residue_valid) vd = residue_offset_v;
        launched_index = residue_valid ? residue_index : 0;
        launched_sampled_ns = residue_sampled_ns;
        kd = gain_at(real'(trim));
        lead0 = kd * vd + nonlinearity_at(vd) + v2d_offset_s + zero_lead_s
                + v2d_jitter_s * unit_normal();
        lead = lead0;
        for (int i = 0; i < STAGES; i++) begin
            lead -= step_s[i];
            decisions[i] = lead > dcmp_offset_s[i];
        end
        fork
            settle(race, decisions);
        join_none
    end

    // Each stage settles one stage delay after the one before; PRE or a new launch cancels the race
    task automatic settle(input int id, input logic [47:0] decisions);
        #(launch_delay_s * 1.0e9);
        for (int i = 0; i < STAGES; i++) begin
            #(stage_delay_s * 1.0e9);
            if (id != race) return;
            if (pre !== 1'b1) ft[i] = decisions[i];
        end
    endtask

endmodule
