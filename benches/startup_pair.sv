// Two vismil_ctrl instances for the start-up testbench, which ramps two regulators at once

`timescale 1ns / 1ps

module startup_pair (
    input  logic tclk,
    input  logic tsel,
    input  logic tdi,
    input  logic fast_trst_n,
    input  logic fast_bias_ok,
    input  logic slow_trst_n,
    input  logic slow_bias_ok,
    output logic fast_tie,
    output logic fast_off,
    output logic slow_tie,
    output logic slow_off
);

    vismil_ctrl fast (
        .tclk(tclk),
        .trst_n(fast_trst_n),
        .tsel(tsel),
        .tdi(tdi),
        .bias_ok(fast_bias_ok),
        .tie(fast_tie),
        .off(fast_off)
    );

    vismil_ctrl slow (
        .tclk(tclk),
        .trst_n(slow_trst_n),
        .tsel(tsel),
        .tdi(tdi),
        .bias_ok(slow_bias_ok),
        .tie(slow_tie),
        .off(slow_off)
    );

endmodule
