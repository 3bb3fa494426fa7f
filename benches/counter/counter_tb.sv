// Self-checking testbench of the counter on OSC periods from the model.
`timescale 1ps/1ps

module counter_tb;

    localparam longint CLOCK_PS = 31250;
    localparam longint FIRST_CLOCK_PS = 9871;   // must match the stimulus generator
    localparam int LONG_GATE_CLOCKS = 70000;
    localparam int SHORT_GATE_CLOCKS = 1536;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic osc = 1'b0;
    logic [2:0] start = 3'b000;

    logic [2:0] en, sel, busy, done, error, error_overflow, error_timeout, error_short;
    logic [15:0] sensor_periods[3], sensor_clocks[3], reference_periods[3], reference_clocks[3];

    // DEVICES UNDER TEST
    counter dut (
        .clk(clk), .rst_n(rst_n), .start(start[0]), .osc(osc),
        .en(en[0]), .sel(sel[0]), .busy(busy[0]), .done(done[0]),
        .error(error[0]), .error_overflow(error_overflow[0]),
        .error_timeout(error_timeout[0]), .error_short(error_short[0]),
        .sensor_periods(sensor_periods[0]), .sensor_clocks(sensor_clocks[0]),
        .reference_periods(reference_periods[0]), .reference_clocks(reference_clocks[0])
    );

    // A gate longer than 65535 clocks is the only way to overflow the clock count
    counter #(.GATE_CLOCKS(LONG_GATE_CLOCKS)) dut_long (
        .clk(clk), .rst_n(rst_n), .start(start[1]), .osc(osc),
        .en(en[1]), .sel(sel[1]), .busy(busy[1]), .done(done[1]),
        .error(error[1]), .error_overflow(error_overflow[1]),
        .error_timeout(error_timeout[1]), .error_short(error_short[1]),
        .sensor_periods(sensor_periods[1]), .sensor_clocks(sensor_clocks[1]),
        .reference_periods(reference_periods[1]), .reference_clocks(reference_clocks[1])
    );

    // A gate shorter than the timeout can close on a single edge before the watchdog fires
    counter #(.GATE_CLOCKS(SHORT_GATE_CLOCKS)) dut_short (
        .clk(clk), .rst_n(rst_n), .start(start[2]), .osc(osc),
        .en(en[2]), .sel(sel[2]), .busy(busy[2]), .done(done[2]),
        .error(error[2]), .error_overflow(error_overflow[2]),
        .error_timeout(error_timeout[2]), .error_short(error_short[2]),
        .sensor_periods(sensor_periods[2]), .sensor_clocks(sensor_clocks[2]),
        .reference_periods(reference_periods[2]), .reference_clocks(reference_clocks[2])
    );

    // CLOCK
    initial begin
        #(FIRST_CLOCK_PS);
        forever begin
            clk = 1'b1;
            #(CLOCK_PS / 2);
            clk = 1'b0;
            #(CLOCK_PS / 2);
        end
    end

    // BOOKKEEPING
    int checks = 0;
    int failures = 0;
    string case_name;

    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL %s: %s", case_name, what);
        end
    endtask

    // EDGE RECORDER
    // Outputs are sampled 1 ns after each rising clock edge, so a change is logged at the edge that made it.
    longint edge_index = -1;
    int selected = 0;
    bit recording = 0;
    longint en_rise, en_fall, sel_rise, done_rise, busy_rise, busy_fall;
    int en_rises, en_falls, sel_rises, done_rises, busy_rises, busy_falls;
    int done_while_busy, en_apart_from_busy, counts_moved_after_done, other_active;
    logic sel_at_start;
    logic previous_en, previous_sel, previous_done, previous_busy;
    logic [63:0] previous_counts;

    function automatic logic [63:0] counts_of(int index);
        return {sensor_periods[index], sensor_clocks[index], reference_periods[index], reference_clocks[index]};
    endfunction

    task automatic clear_record;
        en_rise = -1; en_fall = -1; sel_rise = -1; done_rise = -1; busy_rise = -1; busy_fall = -1;
        en_rises = 0; en_falls = 0; sel_rises = 0; done_rises = 0; busy_rises = 0; busy_falls = 0;
        done_while_busy = 0; en_apart_from_busy = 0; counts_moved_after_done = 0; other_active = 0;
        sel_at_start = 1'bx;
    endtask

    always @(posedge clk) begin
        edge_index = edge_index + 1;
        #1000;
        if (recording) begin
            if (en[selected] && !previous_en) begin
                en_rises++;
                if (en_rise < 0) begin
                    en_rise = edge_index;
                    sel_at_start = sel[selected];
                end
            end
            if (!en[selected] && previous_en) begin en_falls++; if (en_fall < 0) en_fall = edge_index; end
            if (sel[selected] && !previous_sel) begin sel_rises++; if (sel_rise < 0) sel_rise = edge_index; end
            if (done[selected] && !previous_done) begin done_rises++; if (done_rise < 0) done_rise = edge_index; end
            if (busy[selected] && !previous_busy) begin busy_rises++; if (busy_rise < 0) busy_rise = edge_index; end
            if (!busy[selected] && previous_busy) begin busy_falls++; if (busy_fall < 0) busy_fall = edge_index; end
            if (busy[selected] && done[selected]) done_while_busy++;
            if (en[selected] !== busy[selected]) en_apart_from_busy++;
            if (done[selected] && previous_done && counts_of(selected) !== previous_counts) counts_moved_after_done++;
            for (int other = 0; other < 3; other++)
                if (other != selected && (en[other] || busy[other])) other_active++;
        end
        previous_en = en[selected];
        previous_sel = sel[selected];
        previous_done = done[selected];
        previous_busy = busy[selected];
        previous_counts = counts_of(selected);
    end

    // CASE DATA
    integer file;
    int case_count, cases_run, dut_index, start_count, osc_count;
    longint end_edge;
    longint start_rise[$], start_fall[$], osc_time[$];
    int osc_level[$];
    longint expected[11];
    real sensor_period_ps, reference_period_ps, tolerance_ps;

    task automatic fatal(input string why);
        $display("ERROR %s", why);
        $fatal(1);
    endtask

    task automatic read_case(output bit found);
        string name;
        longint rise, fall, time_ps;
        int level, read;
        found = 0;
        read = $fscanf(file, " %s %d %d %d %d", name, dut_index, end_edge, start_count, osc_count);
        if (read <= 0) return;
        if (read != 5) fatal("garbled case header in the stimulus file");
        case_name = name;
        start_rise.delete(); start_fall.delete(); osc_time.delete(); osc_level.delete();
        for (int k = 0; k < start_count; k++) begin
            if ($fscanf(file, " %d %d", rise, fall) != 2) fatal({"garbled start pulse in ", name});
            start_rise.push_back(rise);
            start_fall.push_back(fall);
        end
        for (int k = 0; k < osc_count; k++) begin
            if ($fscanf(file, " %d %d", time_ps, level) != 2) fatal({"garbled OSC transition in ", name});
            osc_time.push_back(time_ps);
            osc_level.push_back(level);
        end
        for (int k = 0; k < 11; k++)
            if ($fscanf(file, " %d", expected[k]) != 1) fatal({"garbled expected results in ", name});
        if ($fscanf(file, " %f %f %f", sensor_period_ps, reference_period_ps, tolerance_ps) != 3)
            fatal({"garbled model periods in ", name});
        found = 1;
    endtask

    task automatic drive_start;
        for (int k = 0; k < start_rise.size(); k++) begin
            if (start_rise[k] <= $time) fatal({"start pulse in the past in ", case_name});
            #(start_rise[k] - $time);
            start[dut_index] = 1'b1;
            #(start_fall[k] - $time);
            start[dut_index] = 1'b0;
        end
    endtask

    task automatic drive_osc;
        for (int k = 0; k < osc_time.size(); k++) begin
            if (osc_time[k] <= $time) fatal({"OSC transition in the past in ", case_name});
            #(osc_time[k] - $time);
            osc = osc_level[k] != 0;
        end
    endtask

    // The mean period from the counts against the model, within one clock and the jitter of two edges
    task automatic check_period(input logic [15:0] periods, input logic [15:0] clocks, input real model_ps,
                                input string channel);
        real measured_ps, allowed_ps;
        if (model_ps <= 0.0 || periods == 0) return;
        measured_ps = real'(clocks) * CLOCK_PS / real'(periods);
        allowed_ps = tolerance_ps / real'(periods);
        check(measured_ps - model_ps <= allowed_ps && model_ps - measured_ps <= allowed_ps,
              $sformatf("%s mean period %.1f ps against the model's %.1f ps, allowed %.1f ps",
                        channel, measured_ps, model_ps, allowed_ps));
    endtask

    task automatic check_edge(input longint seen, input longint wanted, input string what);
        check(seen == wanted, $sformatf("%s at edge %0d, expected %0d", what, seen, wanted));
    endtask

    task automatic check_case;
        logic [63:0] counts;
        logic [15:0] wanted_counts[4];
        bit faulty;
        counts = counts_of(dut_index);
        for (int k = 0; k < 4; k++) wanted_counts[k] = expected[7 + k];
        faulty = expected[4] || expected[5] || expected[6];

        check_edge(en_rise, expected[0], "EN rise");
        check_edge(busy_rise, expected[0], "busy rise");
        check_edge(en_fall, expected[1], "EN fall");
        check_edge(busy_fall, expected[1], "busy fall");
        check_edge(sel_rise, expected[2], "SEL rise");
        check_edge(done_rise, expected[3], "done rise");
        check(en_rises == 1 && en_falls == 1, $sformatf("EN rose %0d and fell %0d times", en_rises, en_falls));
        check(sel_at_start === 1'b0, "SEL not on the sensor when EN rose");
        check(sel_rises == (expected[2] >= 0), $sformatf("SEL rose %0d times", sel_rises));
        check(done_rises == 1, $sformatf("done rose %0d times", done_rises));
        check(done_while_busy == 0, $sformatf("done high while busy at %0d edges", done_while_busy));
        check(en_apart_from_busy == 0, $sformatf("EN apart from busy at %0d edges", en_apart_from_busy));
        check(counts_moved_after_done == 0, "counts changed while done was high");
        check(other_active == 0, "another instance left idle");

        check(error_overflow[dut_index] == expected[4], $sformatf("overflow flag %b", error_overflow[dut_index]));
        check(error_timeout[dut_index] == expected[5], $sformatf("timeout flag %b", error_timeout[dut_index]));
        check(error_short[dut_index] == expected[6], $sformatf("short flag %b", error_short[dut_index]));
        check(error[dut_index] == faulty, $sformatf("error flag %b", error[dut_index]));
        check(!en[dut_index] && done[dut_index] && !busy[dut_index], "not finished at the end of the case");

        check(sensor_periods[dut_index] == wanted_counts[0],
              $sformatf("sensor periods %0d, expected %0d", sensor_periods[dut_index], wanted_counts[0]));
        check(sensor_clocks[dut_index] == wanted_counts[1],
              $sformatf("sensor clocks %0d, expected %0d", sensor_clocks[dut_index], wanted_counts[1]));
        check(reference_periods[dut_index] == wanted_counts[2],
              $sformatf("reference periods %0d, expected %0d", reference_periods[dut_index], wanted_counts[2]));
        check(reference_clocks[dut_index] == wanted_counts[3],
              $sformatf("reference clocks %0d, expected %0d", reference_clocks[dut_index], wanted_counts[3]));
        check_period(sensor_periods[dut_index], sensor_clocks[dut_index], sensor_period_ps, "sensor");
        check_period(reference_periods[dut_index], reference_clocks[dut_index], reference_period_ps, "reference");
    endtask

    // SEQUENCE
    initial begin
        string path;
        bit found;
        if (!$value$plusargs("cases=%s", path)) fatal("no +cases=FILE given");
        file = $fopen(path, "r");
        if (file == 0) fatal({"cannot open ", path});
        if ($fscanf(file, " cases %d", case_count) != 1) fatal("stimulus file lacks its case count");

        repeat (4) @(posedge clk);
        #5000 rst_n = 1'b1;

        cases_run = 0;
        forever begin
            read_case(found);
            if (!found) break;
            @(negedge clk);
            selected = dut_index;
            previous_en = en[selected];
            previous_sel = sel[selected];
            previous_done = done[selected];
            previous_busy = busy[selected];
            previous_counts = counts_of(selected);
            clear_record();
            recording = 1;
            fork
                drive_start();
                drive_osc();
            join
            wait (edge_index >= end_edge);
            @(negedge clk);
            recording = 0;
            check_case();
            cases_run++;
        end
        $fclose(file);
        if (cases_run != case_count) fatal($sformatf("read %0d of %0d cases", cases_run, case_count));

        $display("cases = %0d", cases_run);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
