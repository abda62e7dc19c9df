// adc_encoder: thermometer counts, coarse-fine combination, over-range

`timescale 1ns / 1ps

module adc_encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        capc,
    input  logic        capf,
    input  logic [6:0]  ct,
    input  logic [47:0] ft,
    output logic [7:0]  d,
    output logic        ovr,
    output logic        dv
);

    // Count ones, so a bubble in either thermometer costs at most its own weight
    function automatic logic [2:0] count_coarse(input logic [6:0] bits);
        logic [2:0] total;
        total = '0;
        for (int i = 0; i < 7; i++) total = total + {2'b0, bits[i]};
        return total;
    endfunction

    function automatic logic [5:0] count_fine(input logic [47:0] bits);
        logic [5:0] total;
        total = '0;
        for (int i = 0; i < 48; i++) total = total + {5'b0, bits[i]};
        return total;
    endfunction

    logic [2:0] coarse;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)    coarse <= '0;
        else if (capc) coarse <= count_coarse(ct);

    // D = 32 C + F - 8, clamped to the 8-bit range
    logic signed [9:0] sum;
    assign sum = $signed({2'b0, coarse, 5'b0}) + $signed({4'b0, count_fine(ft)}) - 10'sd8;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            d   <= '0;
            ovr <= 1'b0;
            dv  <= 1'b0;
        end else begin
            dv <= capf;
            if (capf) begin
                if (sum < 0) begin
                    d   <= 8'd0;
                    ovr <= 1'b1;
                end else if (sum > 10'sd255) begin
                    d   <= 8'd255;
                    ovr <= 1'b1;
                end else begin
                    d   <= sum[7:0];
                    ovr <= 1'b0;
                end
            end
        end

endmodule
