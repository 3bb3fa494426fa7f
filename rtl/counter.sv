// Period-ratio counter of interval-ohmmeter, sensor then reference over one gate each.
module counter #(
    parameter int GATE_CLOCKS = 16000,      // 0.5 ms at 32 MHz
    parameter int STARTUP_CLOCKS = 512,     // 16 us
    parameter int SETTLE_PERIODS = 2,
    parameter int TIMEOUT_CLOCKS = 2048,    // 64 us
    parameter int MIN_PERIOD_CLOCKS = 8
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        osc,
    output logic        en,
    output logic        sel,
    output logic        busy,
    output logic        done,
    output logic        error,
    output logic        error_overflow,
    output logic        error_timeout,
    output logic        error_short,
    output logic [15:0] sensor_periods,
    output logic [15:0] sensor_clocks,
    output logic [15:0] reference_periods,
    output logic [15:0] reference_clocks
);

    typedef enum logic [2:0] {
        IDLE,
        STARTUP,
        SETTLE,
        ARM,
        COUNT,
        FINISH
    } state_t;

    localparam int TIMER_BITS = $clog2(GATE_CLOCKS > TIMEOUT_CLOCKS ? GATE_CLOCKS + 1 : TIMEOUT_CLOCKS + 1);

    state_t state;
    logic [TIMER_BITS-1:0] gate_timer;
    logic [TIMER_BITS-1:0] watchdog;
    logic [15:0] run_clocks;
    logic [15:0] periods;
    logic [15:0] last_clocks;
    logic [$clog2(MIN_PERIOD_CLOCKS + 1)-1:0] interval;
    logic interval_valid;
    logic [$clog2(SETTLE_PERIODS + 1)-1:0] settle_edges;

    // SYNCHRONIZER AND EDGE DETECTOR
    logic osc_meta, osc_sync, osc_prev, edge_seen;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            osc_meta <= 1'b0;
            osc_sync <= 1'b0;
            osc_prev <= 1'b0;
        end else begin
            osc_meta <= osc;
            osc_sync <= osc_meta;
            osc_prev <= osc_sync;
        end

    assign edge_seen = osc_sync & ~osc_prev;

    // FAULT DETECTION
    logic running, checking, gate_open, gate_close;
    logic timeout_now, short_now, overflow_now, empty_gate_now;

    assign running = state == STARTUP || checking;
    assign checking = state == SETTLE || gate_open;
    assign gate_open = state == ARM || state == COUNT;
    assign gate_close = gate_open && gate_timer == TIMER_BITS'(GATE_CLOCKS - 1);
    assign timeout_now = running && watchdog == TIMER_BITS'(TIMEOUT_CLOCKS - 1) && !edge_seen;
    assign short_now = checking && edge_seen && interval_valid && interval < MIN_PERIOD_CLOCKS - 1;
    assign overflow_now = state == COUNT && ((edge_seen && periods == 16'hffff) || run_clocks == 16'hffff);

    // A gate that closes with fewer than two edges holds no whole period, so the oscillator is
    // slower than the gate allows. It counts as a timeout, because a gate shorter than the timeout
    // ends before the watchdog can fire.
    assign empty_gate_now = gate_close && (state == ARM || (periods == '0 && !edge_seen));

    // SEQUENCER
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= IDLE;
            en <= 1'b0;
            sel <= 1'b0;
            done <= 1'b0;
            error_overflow <= 1'b0;
            error_timeout <= 1'b0;
            error_short <= 1'b0;
            gate_timer <= '0;
            watchdog <= '0;
            run_clocks <= '0;
            periods <= '0;
            last_clocks <= '0;
            interval <= '0;
            interval_valid <= 1'b0;
            settle_edges <= '0;
            sensor_periods <= '0;
            sensor_clocks <= '0;
            reference_periods <= '0;
            reference_clocks <= '0;
        end else begin
            if (running)
                watchdog <= edge_seen ? '0 : watchdog + 1'b1;

            if (checking) begin
                if (edge_seen) begin
                    interval <= '0;
                    interval_valid <= 1'b1;
                end else if (interval != MIN_PERIOD_CLOCKS) begin
                    interval <= interval + 1'b1;
                end
            end

            if (timeout_now || empty_gate_now || short_now || overflow_now) begin
                // Fault: stop the loop at once and keep the counts of the finished channels.
                error_timeout <= error_timeout | timeout_now | empty_gate_now;
                error_short <= error_short | short_now;
                error_overflow <= error_overflow | overflow_now;
                en <= 1'b0;
                state <= FINISH;
            end else begin
                case (state)
                    IDLE, FINISH: begin
                        if (state == FINISH)
                            done <= 1'b1;
                        if (start) begin
                            state <= STARTUP;
                            en <= 1'b1;
                            sel <= 1'b0;
                            done <= 1'b0;
                            error_overflow <= 1'b0;
                            error_timeout <= 1'b0;
                            error_short <= 1'b0;
                            gate_timer <= '0;
                            watchdog <= '0;
                            sensor_periods <= '0;
                            sensor_clocks <= '0;
                            reference_periods <= '0;
                            reference_clocks <= '0;
                        end
                    end

                    STARTUP: begin
                        gate_timer <= gate_timer + 1'b1;
                        if (gate_timer == TIMER_BITS'(STARTUP_CLOCKS - 1)) begin
                            state <= SETTLE;
                            settle_edges <= '0;
                            interval_valid <= 1'b0;
                        end
                    end

                    SETTLE: begin
                        gate_timer <= '0;
                        if (edge_seen) begin
                            settle_edges <= settle_edges + 1'b1;
                            if (settle_edges == SETTLE_PERIODS - 1)
                                state <= ARM;
                        end
                    end

                    ARM: begin
                        gate_timer <= gate_timer + 1'b1;
                        if (edge_seen) begin
                            state <= COUNT;
                            run_clocks <= 16'd1;
                            periods <= '0;
                            last_clocks <= '0;
                        end
                    end

                    COUNT: begin
                        gate_timer <= gate_timer + 1'b1;
                        run_clocks <= run_clocks + 1'b1;
                        if (edge_seen) begin
                            periods <= periods + 1'b1;
                            last_clocks <= run_clocks;
                        end
                        if (gate_close) begin
                            if (!sel) begin
                                sensor_periods <= edge_seen ? periods + 1'b1 : periods;
                                sensor_clocks <= edge_seen ? run_clocks : last_clocks;
                                sel <= 1'b1;
                                state <= SETTLE;
                                settle_edges <= '0;
                                interval_valid <= 1'b0;
                            end else begin
                                reference_periods <= edge_seen ? periods + 1'b1 : periods;
                                reference_clocks <= edge_seen ? run_clocks : last_clocks;
                                en <= 1'b0;
                                state <= FINISH;
                            end
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end

    assign busy = running;
    assign error = error_overflow | error_timeout | error_short;

endmodule
