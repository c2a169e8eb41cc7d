`timescale 1ns / 1ps

// d_cosim takes one input and one output vector, whose bits ngspice lists MSB first
module trim_search_cosim (
    input  logic [4:0]  inputs,
    output logic [15:0] outputs
);

    // Three samples a bit, because transistor transients carry no device noise. The peaking
    // and delay codes reset to 0: d_cosim passes on changes only, and a Verilator library
    // restarted for a later analysis of the session never reports an output that is high from
    // time zero.
    trim_search #(
        .SAMPLES(3),
        .INTERVAL(1),
        .SETTLE_CYCLES(4),
        .START_CYCLES(8),
        .PEAKING_CODE(0),
        .DELAY_CODE(0)
    ) search (
        .clk(inputs[4]),
        .rst_n(inputs[3]),
        .hit(inputs[2]),
        .cfg_shift(inputs[1]),
        .cfg_in(inputs[0]),
        .counting(outputs[15]),
        .gate_enable(outputs[14]),
        .blr_enable(outputs[13]),
        .delay(outputs[12:11]),
        .code(outputs[10:5]),
        .half(outputs[4]),
        .done(outputs[3]),
        .tp(outputs[2:1]),
        .cfg_out(outputs[0])
    );

endmodule
