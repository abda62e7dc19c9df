// adc_encoder_cosim: the encoder's pins for ngspice's d_cosim, in vectors of at most 32 bits

`timescale 1ns / 1ps

module adc_encoder_cosim (
    input  wire [3:0]  control,
    input  wire [6:0]  ct,
    input  wire [23:0] ft_low,
    input  wire [23:0] ft_high,
    output wire [7:0]  d,
    output wire [1:0]  flags
);

    // Read a pin that has had no event yet as 0. A node that sits still from the start
    // never reaches the co-simulator, so it would stay unknown.
    function automatic logic known(input logic value);
        return value === 1'b1;
    endfunction

    wire [3:0]  control_known;
    wire [6:0]  ct_known;
    wire [47:0] ft_known;

    genvar index;
    generate
        for (index = 0; index < 4; index++) begin : control_bits
            assign control_known[index] = known(control[index]);
        end
        for (index = 0; index < 7; index++) begin : ct_bits
            assign ct_known[index] = known(ct[index]);
        end
        for (index = 0; index < 24; index++) begin : ft_bits
            assign ft_known[index]      = known(ft_low[index]);
            assign ft_known[index + 24] = known(ft_high[index]);
        end
    endgenerate

    adc_encoder encoder (
        .clk   (control_known[0]),
        .rst_n (control_known[1]),
        .capc  (control_known[2]),
        .capf  (control_known[3]),
        .ct    (ct_known),
        .ft    (ft_known),
        .d     (d),
        .ovr   (flags[0]),
        .dv    (flags[1])
    );

endmodule
