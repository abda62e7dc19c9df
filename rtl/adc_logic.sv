// adc_logic: timing logic and encoder

`timescale 1ns / 1ps

module adc_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        mode,
    input  logic [6:0]  ct,
    input  logic [47:0] ft,
    output logic        phe,
    output logic        stb,
    output logic        en,
    output logic        pre,
    output logic        launch,
    output logic [7:0]  d,
    output logic        ovr,
    output logic        dv
);

    logic capc, capf;

    adc_timing timing (
        .clk    (clk),
        .rst_n  (rst_n),
        .mode   (mode),
        .phe    (phe),
        .stb    (stb),
        .en     (en),
        .pre    (pre),
        .launch (launch),
        .capc   (capc),
        .capf   (capf)
    );

    adc_encoder encoder (
        .clk   (clk),
        .rst_n (rst_n),
        .capc  (capc),
        .capf  (capf),
        .ct    (ct),
        .ft    (ft),
        .d     (d),
        .ovr   (ovr),
        .dv    (dv)
    );

endmodule
