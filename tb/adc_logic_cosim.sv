// adc_logic_cosim: the timing logic and the encoder for ngspice's d_cosim

`timescale 1ns / 1ps

module adc_logic_cosim (
    input  wire [2:0]  control,
    input  wire [6:0]  ct,
    input  wire [23:0] ft_low,
    input  wire [23:0] ft_high,
    output wire [6:0]  phases,
    output wire [7:0]  d,
    output wire [1:0]  flags
);

    // Read a pin that has had no event yet as 0, because a node that never moves sends
    // no event to the co-simulator and would stay unknown.
    function automatic logic known(input logic value);
        return value === 1'b1;
    endfunction

    wire [2:0]  control_known;
    wire [6:0]  ct_known;
    wire [47:0] ft_known;

    genvar index;
    generate
        for (index = 0; index < 3; index++) begin : control_bits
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

    // Icarus runs one simulation a process, so both logic blocks share this wrapper.
    adc_timing timing (
        .clk    (control_known[0]),
        .rst_n  (control_known[1]),
        .mode   (control_known[2]),
        .phe    (phases[0]),
        .stb    (phases[1]),
        .en     (phases[2]),
        .pre    (phases[3]),
        .launch (phases[4]),
        .capc   (phases[5]),
        .capf   (phases[6])
    );

    adc_encoder encoder (
        .clk   (control_known[0]),
        .rst_n (control_known[1]),
        .capc  (phases[5]),
        .capf  (phases[6]),
        .ct    (ct_known),
        .ft    (ft_known),
        .d     (d),
        .ovr   (flags[0]),
        .dv    (flags[1])
    );

endmodule
