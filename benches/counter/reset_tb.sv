// Reset testbench of the counter, counting unknown outputs.
`timescale 1ps/1ps

module reset_tb;

    localparam longint CLOCK_PS = 31250;

    logic clk = 1'b0;
    logic rst_n;
    logic start;
    logic osc;

    logic en, sel, busy, done, error, error_overflow, error_timeout, error_short;
    logic [15:0] sensor_periods, sensor_clocks, reference_periods, reference_clocks;

    // Short gate and start-up so that a whole conversion after reset fits in a few hundred clocks
    counter #(.GATE_CLOCKS(64), .STARTUP_CLOCKS(16), .TIMEOUT_CLOCKS(64)) dut (
        .clk(clk), .rst_n(rst_n), .start(start), .osc(osc),
        .en(en), .sel(sel), .busy(busy), .done(done),
        .error(error), .error_overflow(error_overflow),
        .error_timeout(error_timeout), .error_short(error_short),
        .sensor_periods(sensor_periods), .sensor_clocks(sensor_clocks),
        .reference_periods(reference_periods), .reference_clocks(reference_clocks)
    );

    always #(CLOCK_PS / 2) clk = ~clk;

    // OSC toggles every 11.3 clocks when running, unknown when floating
    bit osc_running = 0;
    bit osc_floating = 0;
    initial begin
        osc = 1'bx;
        forever begin
            #176_563;
            if (osc_floating) osc = 1'bx;
            else if (osc_running) osc = (osc === 1'b1) ? 1'b0 : 1'b1;
            else osc = 1'b0;
        end
    end

    int unknowns = 0;
    int failures = 0;
    int samples = 0;

    function automatic int unknown_bits;
        logic [71:0] outputs;
        int count = 0;
        outputs = {en, sel, busy, done, error, error_overflow, error_timeout, error_short,
                   sensor_periods, sensor_clocks, reference_periods, reference_clocks};
        for (int k = 0; k < 72; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) count++;
        return count;
    endfunction

    task automatic sample(input int clocks, input string phase);
        int found;
        repeat (clocks) begin
            @(posedge clk);
            #1000;
            found = unknown_bits();
            samples++;
            if (found != 0) $display("UNKNOWN %s: %0d output bits at %0t ps", phase, found, $time);
            unknowns += found;
        end
    endtask

    initial begin
        // power-up with every input unknown, then reset while start and OSC toggle
        rst_n = 1'bx;
        start = 1'bx;
        repeat (3) @(negedge clk);
        rst_n = 1'b0;
        osc_floating = 0;
        osc_running = 1;
        fork
            repeat (8) begin @(negedge clk); start = ~start; end
            sample(8, "in reset, inputs toggling");
        join
        @(negedge clk);
        start = 1'b0;
        rst_n = 1'b1;
        sample(16, "after reset");

        // start and OSC held unknown through reset and after its release
        osc_floating = 1;
        start = 1'bx;
        @(negedge clk);
        rst_n = 1'b0;
        sample(8, "in reset, start and OSC unknown");
        @(negedge clk);
        rst_n = 1'b1;
        sample(16, "after reset, start and OSC unknown");

        // a whole conversion once the inputs are driven
        osc_floating = 0;
        start = 1'b0;
        sample(24, "inputs driven again");
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        sample(400, "conversion after reset");
        if (!done || error || sensor_periods == 0 || reference_periods == 0) begin
            failures++;
            $display("FAIL conversion after reset did not finish cleanly");
        end

        // reset in the middle of a conversion
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (100) @(negedge clk);
        rst_n = 1'b0;
        sample(4, "reset during a conversion");
        if (en !== 1'b0 || busy !== 1'b0 || done !== 1'b0) begin
            failures++;
            $display("FAIL reset during a conversion left EN, busy or done high");
        end
        rst_n = 1'b1;
        sample(8, "after reset during a conversion");

        $display("reset_samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $display("reset_failures = %0d", failures);
        $finish;
    end

endmodule
