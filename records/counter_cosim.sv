// Co-simulation wrapper of the counter for ngspice.
`timescale 1ns/1ps

// d_cosim maps bits in list order, and the Icarus shim passes at most 32 bits a port,
// so the outputs are three vectors in the order of the deck's list.
module counter_cosim (
    input  logic [3:0]  inputs,   // clk, rst_n, start, osc
    output logic [7:0]  status,
    output logic [31:0] sensor,
    output logic [31:0] reference
);

    logic en, sel, busy, done, error, error_overflow, error_timeout, error_short;
    logic [15:0] sensor_periods, sensor_clocks, reference_periods, reference_clocks;

    // Short gate so that a whole conversion fits a transistor-level run
    counter #(.GATE_CLOCKS(2048)) dut (
        .clk(inputs[3]),
        .rst_n(inputs[2]),
        .start(inputs[1]),
        .osc(inputs[0]),
        .en(en),
        .sel(sel),
        .busy(busy),
        .done(done),
        .error(error),
        .error_overflow(error_overflow),
        .error_timeout(error_timeout),
        .error_short(error_short),
        .sensor_periods(sensor_periods),
        .sensor_clocks(sensor_clocks),
        .reference_periods(reference_periods),
        .reference_clocks(reference_clocks)
    );

    assign status = {en, sel, busy, done, error, error_overflow, error_timeout, error_short};
    assign sensor = {sensor_periods, sensor_clocks};
    assign reference = {reference_periods, reference_clocks};

endmodule
