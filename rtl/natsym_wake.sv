`timescale 1ns / 1ps

module natsym_wake (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    input  logic bias_good,
    output logic bias_en,
    output logic short,
    output logic ready,
    output logic chop
);

    localparam int OPEN_COUNT  = 3;
    localparam int READY_COUNT = OPEN_COUNT + 14;

    logic       clear_n;
    logic       bias_meta;
    logic       bias_sync;
    logic [4:0] count;
    logic [4:0] count_next;
    logic       open_q;
    logic       ready_q;
    logic       chop_q;

    // power-down path, no clock needed
    assign clear_n = rst_n & enable;
    assign bias_en = clear_n;

    // bias_good synchroniser
    // No reset synchroniser on clear_n. Every flop but chop_q is released with
    // its D input equal to its reset value, because bias_good is still low when
    // enable rises, so the release can never race a clock edge into a wrong
    // state. A release close to an edge can only move chop's phase by a period.
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            bias_meta <= 1'b0;
            bias_sync <= 1'b0;
        end else begin
            bias_meta <= bias_good;
            bias_sync <= bias_meta;
        end
    end

    // release counter
    assign count_next = (count == READY_COUNT[4:0]) ? count : count + 5'd1;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            count   <= '0;
            open_q  <= 1'b0;
            ready_q <= 1'b0;
        end else if (!bias_sync) begin
            count   <= '0;
            open_q  <= 1'b0;
            ready_q <= 1'b0;
        end else begin
            count   <= count_next;
            open_q  <= count_next >= OPEN_COUNT[4:0];
            ready_q <= count_next >= READY_COUNT[4:0];
        end
    end

    // chopping clock, half the clock rate
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) chop_q <= 1'b0;
        else          chop_q <= ~chop_q;
    end

    // outputs
    // Gating with bias_sync closes the shorts on the edge that loses bias_good,
    // and gating with clear_n keeps the outputs known in reset before any clear
    // edge. No gate can glitch, since the flags move only while bias_sync is
    // steady and chop_q is already low whenever clear_n moves.
    assign short = ~(open_q & bias_sync & clear_n);
    assign ready = ready_q & bias_sync & clear_n;
    assign chop  = chop_q & clear_n;

endmodule
