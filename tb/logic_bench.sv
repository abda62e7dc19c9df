// logic_bench: timing logic and encoder around the ideal analog model

`timescale 1ns / 1ps

module logic_bench;

    localparam real LSB = 0.8 / 256;
    localparam real HALF_SLOW = 3.125;
    localparam real HALF_FAST = 1.5625;
    localparam int  STDERR = 32'h8000_0002;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        mode = 1'b0;
    real         vin = 0.6;
    logic        phe, stb, en, pre, launch, capc, capf;
    logic [6:0]  ct_model, ct;
    logic [47:0] ft_model, ft;
    logic [7:0]  d;
    logic        ovr, dv;

    adc_timing timing (
        .clk(clk), .rst_n(rst_n), .mode(mode),
        .phe(phe), .stb(stb), .en(en), .pre(pre), .launch(launch), .capc(capc), .capf(capf)
    );

    miyo_analog analog (
        .vin(vin), .trim(5'd16),
        .phe(phe), .stb(stb), .en(en), .pre(pre), .launch(launch),
        .ct(ct_model), .ft(ft_model)
    );

    adc_encoder encoder (
        .clk(clk), .rst_n(rst_n), .capc(capc), .capf(capf), .ct(ct), .ft(ft),
        .d(d), .ovr(ovr), .dv(dv)
    );

    // Bubbles: move a one from below the thermometer's edge to above it, depth places away,
    // so the count and the ideal code stay the same
    int coarse_depth = 0;
    int fine_depth = 0;

    function automatic logic [47:0] bubble(input logic [47:0] code, input int width, input int depth);
        int ones;
        ones = 0;
        for (int i = 0; i < width; i++) ones += code[i];
        if (depth > 0 && ones >= depth && ones + depth - 1 < width) begin
            code[ones - depth] = 1'b0;
            code[ones + depth - 1] = 1'b1;
        end
        return code;
    endfunction

    assign ct = bubble({41'b0, ct_model}, 7, coarse_depth);
    assign ft = bubble(ft_model, 48, fine_depth);

    // Count the captures that saw a bubble
    int coarse_bubbles = 0;
    int fine_bubbles = 0;

    always @(posedge clk) begin
        if (capc === 1'b1 && ct !== ct_model) coarse_bubbles++;
        if (capf === 1'b1 && ft !== ft_model) fine_bubbles++;
    end

    // Clock: a conversion starts on every eighth rising edge after reset, and its rate
    // follows MODE from that edge on, as a system changes both at once
    int  edges = 0;
    real half = HALF_SLOW;

    always @(negedge rst_n) edges = 0;

    initial forever begin
        if (rst_n && edges % 8 == 0) half = mode ? HALF_FAST : HALF_SLOW;
        clk = 1'b1;
        if (rst_n) edges++;
        #(half);
        clk = 1'b0;
        #(half);
    end

    // Ideal transfer: code k for inputs from 0.2 V + k LSB to 0.2 V + (k + 1) LSB
    function automatic int ideal_code(input real v);
        return int'($floor((v - 0.2) / LSB));
    endfunction

    // Conversions since the last reset, counted at each rise of PHE
    int  failures = 0;
    int  unknowns = 0;
    int  checked = 0;
    int  conversion = 0;
    real sampled [4096];
    bit  taken [4096];
    int  dv_cycles [4096];
    bit  watching = 0;

    task automatic fail(input string text);
        failures++;
        $fdisplay(STDERR, "logic_bench: %0.3f ns: %s", $realtime, text);
    endtask

    // Check that the conversion just ended gave exactly one DV
    always @(posedge phe) begin
        if (conversion >= 4095) $fatal(1, "logic_bench: too many conversions without a reset");
        if (conversion >= 2 && dv_cycles[conversion] != 1)
            fail($sformatf("conversion %0d gave %0d DV cycles", conversion, dv_cycles[conversion]));
        conversion++;
        dv_cycles[conversion] = 0;
    end

    always @(negedge phe) if (rst_n) begin
        sampled[conversion] = vin;
        taken[conversion] = 1'b1;
    end

    // D, OVR and DV in conversion n belong to the sample of conversion n - 1
    always @(negedge clk) if (rst_n && dv === 1'b1 && conversion >= 1) begin
        dv_cycles[conversion]++;
        if (conversion >= 2) begin
            int expected;
            bit clamped;

            if (!taken[conversion - 1]) begin
                fail($sformatf("DV in conversion %0d without a sample before it", conversion));
            end else begin
                expected = ideal_code(sampled[conversion - 1]);
                clamped = expected < 0 || expected > 255;
                if (expected < 0) expected = 0;
                if (expected > 255) expected = 255;
                checked++;
                if (d !== expected[7:0] || ovr !== clamped)
                    fail($sformatf("MODE %0d, conversion %0d, %0.5f V: D %0d OVR %b, expected %0d OVR %b",
                                   timing.mode_q, conversion - 1, sampled[conversion - 1], d, ovr,
                                   expected, clamped));
            end
        end
    end

    // Unknowns on any output once reset has been asserted
    wire [17:0] outputs = {d, ovr, dv, phe, stb, en, pre, launch, capc, capf};

    always @(outputs or posedge clk or negedge clk or rst_n) begin
        #0.001;
        if (watching && $isunknown(outputs)) begin
            unknowns++;
            $fdisplay(STDERR, "logic_bench: %0.3f ns: unknown output %b (d ovr dv phe stb en pre launch capc capf)",
                      $realtime, outputs);
        end
    end

    // Reset values while RST_N is low
    always @(negedge clk) if (watching && !rst_n && outputs !== 18'b0)
        fail($sformatf("output %b during reset", outputs));

    // Stimulus helpers
    task automatic forget();
        foreach (taken[i]) taken[i] = 1'b0;
    endtask

    int seed = 20261220;

    task automatic reset_pulse(input real low_ns);
        #0.3;
        rst_n = 1'b0;
        watching = 1;
        conversion = 0;
        forget();
        #(low_ns);
        rst_n = 1'b1;
    endtask

    // Apply one input at the start of track, with bubbles chosen for that conversion
    task automatic convert(input real v);
        @(posedge phe);
        vin = v;
        coarse_depth = $urandom(seed) % 4;
        fine_depth = $urandom(seed) % 5;
    endtask

    task automatic sweep(input int skip);
        int order [262];
        int count;

        // every code centre and three codes past each end, shuffled
        count = 0;
        for (int k = -3; k < 259; k += skip) begin
            order[count] = k;
            count++;
        end
        for (int i = count - 1; i > 0; i--) begin
            int j, held;
            j = $urandom(seed) % (i + 1);
            held = order[i];
            order[i] = order[j];
            order[j] = held;
        end
        for (int i = 0; i < count; i++) convert(0.2 + (order[i] + 0.5) * LSB);

        // far past each end
        convert(0.0);
        convert(1.15);
        convert(0.1);
        convert(1.3);
    endtask

    task automatic change_mode(input logic value);
        @(posedge phe);
        #1.0 mode = value;
    endtask

    // Reset at one position of the conversion, release at another, then three conversions
    task automatic reset_at(input int assert_half, input int release_half);
        @(posedge phe);
        #((assert_half + 0.3) * half);
        rst_n = 1'b0;
        conversion = 0;
        forget();
        repeat (1 + (assert_half + release_half) % 3) @(posedge clk);
        #((release_half + 0.3) * half);
        rst_n = 1'b1;
        repeat (4) convert(0.2 + ($urandom(seed) % 256 + 0.5) * LSB);
    endtask

    initial begin
        int earlier;

        $display("logic_bench: ideal die, MODE 0 at 160 MHz, MODE 1 at 320 MHz");
        reset_pulse(20.0);

        earlier = failures;
        sweep(1);
        $display("logic_bench: MODE 0 sweep, %0d codes checked, %0d failures", checked, failures - earlier);

        earlier = failures;
        change_mode(1'b1);
        sweep(1);
        $display("logic_bench: MODE 0 to 1 and MODE 1 sweep, %0d codes checked, %0d failures", checked, failures - earlier);

        earlier = failures;
        change_mode(1'b0);
        sweep(7);
        change_mode(1'b1);
        sweep(7);
        $display("logic_bench: two more changes, %0d codes checked, %0d failures", checked, failures - earlier);

        for (int m = 0; m < 2; m++) begin
            earlier = failures;
            change_mode(m[0]);
            repeat (2) convert(0.6);
            for (int a = 0; a < 16; a++)
                for (int r = 0; r < 16; r++) reset_at(a, r);
            $display("logic_bench: MODE %0d, 256 resets, %0d codes checked, %0d failures", m, checked, failures - earlier);
        end

        repeat (2) @(posedge phe);
        if (checked < 2000) fail($sformatf("only %0d codes checked", checked));
        $display("logic_bench: %0d coarse and %0d fine captures held a bubble", coarse_bubbles, fine_bubbles);
        if (coarse_bubbles < 100 || fine_bubbles < 100) fail("too few bubbles reached the encoder");
        $display("conversions_checked = %0d", checked);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
