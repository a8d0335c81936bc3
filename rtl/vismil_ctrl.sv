// vismil_ctrl: keyed test-mode controller of the Vismil regulator
//
// The tester shifts a frame in on tdi, LSB first, on every rising tclk while tsel is high,
// and the first rising tclk with tsel low ends it. A frame of exactly 24 bits whose low 16 bits
// are the key 0xC35A loads its high byte as the command (0x5A offset test, 0xA5 quiescent test,
// anything else normal), and any other frame puts the IP back in normal mode. Reset holds normal
// mode while trst_n or bias_ok is low and is released on the second rising tclk after both are
// high, so the tester gives two idle clocks before the first frame.

`timescale 1ns / 1ps

module vismil_ctrl (
    input  logic tclk,
    input  logic trst_n,
    input  logic tsel,
    input  logic tdi,
    input  logic bias_ok,
    output logic tie,
    output logic off
);

    localparam int FRAME_BITS = 24;
    localparam logic [15:0] KEY = 16'hC35A;
    localparam logic [7:0] OFFSET_TEST = 8'h5A;
    localparam logic [7:0] QUIESCENT_TEST = 8'hA5;

    // The bit count stops at 25, so any frame longer than 24 bits reads as too long.
    // A wrapping 5-bit count would take a 56-bit frame for a 24-bit one.
    localparam logic [4:0] COUNT_LIMIT = 5'(FRAME_BITS + 1);

    // reset, asynchronous assert and synchronous release
    logic reset_request_n;
    logic [1:0] reset_sync;
    logic reset_n;

    assign reset_request_n = trst_n & bias_ok;

    always_ff @(posedge tclk or negedge reset_request_n) begin
        if (!reset_request_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // shift register
    logic [FRAME_BITS-1:0] frame;

    always_ff @(posedge tclk) begin
        if (tsel)
            frame <= {tdi, frame[FRAME_BITS-1:1]};
    end

    // bit count
    logic [4:0] count;
    logic frame_end;
    logic frame_valid;
    logic [7:0] command;

    always_ff @(posedge tclk or negedge reset_n) begin
        if (!reset_n)
            count <= '0;
        else if (!tsel)
            count <= '0;
        else if (count != COUNT_LIMIT)
            count <= count + 5'd1;
    end

    assign frame_end = !tsel && count != '0;
    assign frame_valid = count == 5'(FRAME_BITS) && frame[15:0] == KEY;
    assign command = frame[FRAME_BITS-1:16];

    // mode register
    // The two flops are the outputs themselves. Code 11 is never loaded, and if an upset
    // ever leaves both set, the next idle clock clears them to normal mode.
    always_ff @(posedge tclk or negedge reset_n) begin
        if (!reset_n) begin
            tie <= 1'b0;
            off <= 1'b0;
        end else if (frame_end) begin
            tie <= frame_valid && command == OFFSET_TEST;
            off <= frame_valid && command == QUIESCENT_TEST;
        end else if (tie && off) begin
            tie <= 1'b0;
            off <= 1'b0;
        end
    end

endmodule
