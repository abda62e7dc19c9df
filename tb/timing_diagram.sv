// timing_diagram: adc_timing's phases over two conversions, for the datasheet

`timescale 1ns / 1ps

module timing_diagram;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic mode;
    logic phe, stb, en, pre, launch, capc, capf;
    real period;

    adc_timing timing (.clk, .rst_n, .mode, .phe, .stb, .en, .pre, .launch, .capc, .capf);

    // Print every phase change after the sequence has settled
    initial begin
        if (!$value$plusargs("mode=%d", mode)) mode = 1'b0;
        period = mode ? 3.125 : 6.25;
        #(4 * period) rst_n = 1'b1;
        #(24 * period);
        $display("start %0.4f", $realtime);
        #(18 * period);
        $display("stop %0.4f", $realtime);
        $finish;
    end

    always #(period / 2) clk = ~clk;

    always @(phe, stb, en, pre, launch, capc, capf)
        $display("%0.4f phe %b stb %b en %b pre %b launch %b capc %b capf %b", $realtime, phe, stb, en, pre, launch, capc, capf);

endmodule
