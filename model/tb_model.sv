// tb_model: input voltages from a file through the model, one code a conversion

`timescale 1ns / 1ps

module tb_model;

    localparam int MAX_INPUTS = 1 << 20;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       mode = 1'b0;
    logic [4:0] trim = 5'd16;
    real        vin = 0.6;
    logic [7:0] d;
    logic       ovr, dv;

    real inputs [MAX_INPUTS];
    int  count = 0;
    int  written = 0;
    int  applied = 0;
    int  out_file;
    real half_period = 3.125;

    miyo_model dut (.clk(clk), .rst_n(rst_n), .mode(mode), .trim(trim), .vin(vin), .d(d), .ovr(ovr), .dv(dv));

    // Read the inputs and settings
    initial begin
        string in_path, out_path;
        int file, mode_value, trim_value;
        real value;

        if (!$value$plusargs("vin=%s", in_path)) $fatal(1, "tb_model: no +vin=PATH");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "tb_model: no +out=PATH");
        if ($value$plusargs("trim=%d", trim_value)) begin
            if (trim_value < 0 || trim_value > 31) $fatal(1, "tb_model: trim %0d outside 0..31", trim_value);
            trim = trim_value[4:0];
        end
        if ($value$plusargs("mode=%d", mode_value)) mode = mode_value != 0;
        if (mode) half_period = 3.125 / 2;

        file = $fopen(in_path, "r");
        if (file == 0) $fatal(1, "tb_model: cannot open %s", in_path);
        while ($fscanf(file, "%f", value) == 1) begin
            if (count >= MAX_INPUTS) $fatal(1, "tb_model: more than %0d inputs", MAX_INPUTS);
            inputs[count] = value;
            count++;
        end
        if (!$feof(file)) $fatal(1, "tb_model: %s: an input line does not parse", in_path);
        $fclose(file);
        if (count == 0) $fatal(1, "tb_model: %s holds no input", in_path);

        out_file = $fopen(out_path, "w");
        if (out_file == 0) $fatal(1, "tb_model: cannot write %s", out_path);
        $display("tb_model: %0d inputs, trim %0d, mode %0d", count, trim, mode);
    end

    // Clock and reset
    always #(half_period) clk = ~clk;

    initial #10.1 rst_n = 1'b1;

    // Apply the next input at the start of each track, so it is sampled at the fall of PHE
    always @(posedge dut.phe) begin
        vin = applied < count ? inputs[applied] : inputs[count - 1];
        applied++;
    end

    // Tag each capture of FT with the sample that was launched into the vernier
    int  captured_index = 0;
    real captured_sampled_ns = 0.0;
    real captured_ns = 0.0;
    bit  latency_shown = 0;

    always @(posedge clk)
        if (dut.capf) begin
            captured_index <= dut.analog.launched_index;
            captured_sampled_ns <= dut.analog.launched_sampled_ns;
            captured_ns <= $realtime;
        end

    // Write each code against its own input
    always @(negedge clk) begin
        if (rst_n && dv) begin
            if ((^{d, ovr}) === 1'bx) $fatal(1, "tb_model: unknown output at %0t: d %b ovr %b", $time, d, ovr);
            if (captured_index > 0 && captured_index <= count) begin
                if (captured_index != written + 1)
                    $fatal(1, "tb_model: sample %0d came out after sample %0d", captured_index, written);
                if (!latency_shown) begin
                    $display("latency_ns = %.3f", captured_ns - captured_sampled_ns);
                    $display("latency_clk_cycles = %.1f", (captured_ns - captured_sampled_ns) / (2 * half_period));
                    $display("latency_samples_between = %0d", dut.analog.sample_index - captured_index);
                    latency_shown = 1;
                end
                $fwrite(out_file, "%.9f %0d %0d\n", inputs[captured_index - 1], d, ovr);
                written++;
                if (written % 1000 == 0) $display("tb_model: %0d of %0d conversions", written, count);
                if (written == count) begin
                    $fclose(out_file);
                    $display("tb_model: done, %0d conversions", written);
                    $finish;
                end
            end
        end
    end

    // Bound the run
    initial begin
        #1;
        #((count + 8) * 16 * 2 * half_period);
        $fatal(1, "tb_model: %0d of %0d conversions came out", written, count);
    end

endmodule
