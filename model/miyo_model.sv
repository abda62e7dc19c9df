// miyo_model: analog model with the timing logic and encoder

`timescale 1ns / 1ps

module miyo_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       mode,
    input  logic [4:0] trim,
    input  var real    vin,
    output logic [7:0] d,
    output logic       ovr,
    output logic       dv
);

    logic        phe, stb, en, pre, launch, capc, capf;
    logic [6:0]  ct;
    logic [47:0] ft;

    adc_timing timing (
        .clk(clk), .rst_n(rst_n), .mode(mode),
        .phe(phe), .stb(stb), .en(en), .pre(pre), .launch(launch), .capc(capc), .capf(capf)
    );

    miyo_analog analog (
        .vin(vin), .trim(trim),
        .phe(phe), .stb(stb), .en(en), .pre(pre), .launch(launch),
        .ct(ct), .ft(ft)
    );

    adc_encoder encoder (
        .clk(clk), .rst_n(rst_n), .capc(capc), .capf(capf), .ct(ct), .ft(ft),
        .d(d), .ovr(ovr), .dv(dv)
    );

endmodule
