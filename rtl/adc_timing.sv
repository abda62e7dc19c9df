// adc_timing: conversion phases from CLK = 8 x fs

`timescale 1ns / 1ps

module adc_timing (
    input  logic clk,
    input  logic rst_n,
    input  logic mode,
    output logic phe,
    output logic stb,
    output logic en,
    output logic pre,
    output logic launch,
    output logic capc,
    output logic capf
);

    // Slot s covers s .. s + 1 CLK periods of the eight-period conversion. A free-running
    // binary count passes every state, so any power-up value reaches the sequence.
    logic [2:0] slot;
    logic [2:0] slot_next;

    assign slot_next = slot + 3'd1;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) slot <= 3'd7;
        else        slot <= slot_next;

    // Take MODE at the edge that starts a conversion, so a change never splits one
    logic mode_q;
    logic mode_next;

    assign mode_next = (slot_next == 3'd0) ? mode : mode_q;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) mode_q <= 1'b0;
        else        mode_q <= mode_next;

    // Rising-edge phases, decoded from the slot being entered
    logic track_rise, busy_rise, dac_rise, reset_rise, launch_rise;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            track_rise  <= 1'b0;
            busy_rise   <= 1'b0;
            dac_rise    <= 1'b0;
            reset_rise  <= 1'b0;
            launch_rise <= 1'b0;
            capc        <= 1'b0;
            capf        <= 1'b0;
        end else if (!mode_next) begin
            track_rise  <= slot_next == 3'd0;
            busy_rise   <= slot_next != 3'd0;
            dac_rise    <= slot_next >= 3'd3;
            reset_rise  <= slot_next == 3'd4 || slot_next == 3'd5;
            launch_rise <= slot_next >= 3'd6 || slot_next <= 3'd3;
            capc        <= slot_next == 3'd6;
            capf        <= slot_next == 3'd0;
        end else begin
            track_rise  <= slot_next == 3'd0;
            busy_rise   <= slot_next >= 3'd2;
            dac_rise    <= slot_next >= 3'd3;
            reset_rise  <= slot_next == 3'd5 || slot_next == 3'd6;
            launch_rise <= slot_next == 3'd7 || slot_next <= 3'd5;
            capc        <= slot_next == 3'd5;
            capf        <= slot_next == 3'd4;
        end

    // Falling-edge phases, decoded from the slot in progress (half a slot later)
    logic track_fall, strobe_fall, dac_stop, reset_stop, launch_stop;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            track_fall  <= 1'b0;
            strobe_fall <= 1'b0;
            dac_stop    <= 1'b0;
            reset_stop  <= 1'b0;
            launch_stop <= 1'b0;
        end else if (!mode_q) begin
            track_fall  <= slot == 3'd0;
            strobe_fall <= slot >= 3'd2;
            dac_stop    <= slot == 3'd7;
            reset_stop  <= slot == 3'd5;
            launch_stop <= 1'b0;
        end else begin
            track_fall  <= 1'b0;
            strobe_fall <= 1'b1;
            dac_stop    <= 1'b0;
            reset_stop  <= slot != 3'd5;
            launch_stop <= slot == 3'd5;
        end

    // Combine the halves; at every edge only one input of each gate moves, so no glitch
    assign phe    = track_rise | track_fall;
    assign stb    = strobe_fall & busy_rise;
    assign en     = dac_rise & ~dac_stop;
    assign pre    = reset_rise & ~reset_stop;
    assign launch = launch_rise & ~launch_stop;

endmodule
