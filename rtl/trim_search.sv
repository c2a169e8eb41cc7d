`timescale 1ns / 1ps

module trim_search #(
    parameter int SAMPLES = 151,
    parameter int INTERVAL = 8,
    parameter int SETTLE_CYCLES = 4,
    parameter int START_CYCLES = 16384,
    parameter int PEAKING_CODE = 2,
    parameter int DELAY_CODE = 1
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       hit,
    input  logic       cfg_shift,
    input  logic       cfg_in,
    output logic       cfg_out,
    output logic [5:0] code,
    output logic       half,
    output logic       done,
    output logic [1:0] tp,
    output logic       counting,
    output logic       gate_enable,
    output logic       blr_enable,
    output logic [1:0] delay
);

    localparam int FRAME = 56;

    // mode byte: reserved, delay code, BLR enable, gate enable
    localparam logic [7:0] MODE_DEFAULT = {4'd0, 2'(DELAY_CODE), 1'b0, 1'b1};

    localparam logic [48:0] DEFAULTS = {
        MODE_DEFAULT, 1'b0, 6'd0, 2'(PEAKING_CODE), 16'(START_CYCLES), 4'(SETTLE_CYCLES), 4'(INTERVAL),
        8'(SAMPLES)
    };

    typedef enum logic [1:0] {
        START,
        SETTLE,
        SAMPLE,
        HOLD
    } state_t;

    // configuration fields
    logic [7:0] samples, sample_total;
    logic [3:0] interval;
    logic [3:0] settle, settle_wait;
    logic [15:0] start;
    logic [1:0] peaking;
    logic [5:0] forced_code;
    logic force_enable;
    logic [7:0] mode;

    logic [FRAME-1:0] chain;
    logic [5:0] position;
    logic whole;
    logic update, restart, held;
    logic [48:0] settings, settings_next;
    logic settled, settled_next, counting_next;

    state_t state, state_next;
    logic hit_meta, hit_sync;
    logic [15:0] wait_count, wait_next;
    logic [3:0] interval_count, interval_next;
    logic [7:0] sample_count, sample_next, hit_count, hit_next;
    logic [5:0] trial, trial_next, found, found_next;
    logic searching, searching_next, done_next;

    assign settings = {mode, force_enable, forced_code, peaking, start, settle, interval, samples};

    // The fields take the chain on the first clock after shifting stops, and only if the shift
    // clocks made whole frames, so a short or paused frame changes nothing. Only a change of
    // bits 33:0 restarts the search, so a read-back or a new mode byte leaves it running. The
    // chain captures the next state, so a read that starts on any clock is current.
    assign update = whole && !cfg_shift;
    assign restart = update && (chain[33:0] != settings[33:0]);
    assign settings_next = update ? chain[48:0] : settings;

    // Force enable holds the search in its start state. The loaded bit holds it from the update
    // clock and the present bit through the update that clears it, so the release starts the
    // start wait on the same clock as a restart does.
    assign held = force_enable || settings_next[40];

    // A zero sample count takes one sample. The settling wait is at least 2 clocks, because
    // behind the synchroniser a shorter wait samples hit from the previous code.
    assign sample_total = (samples == 8'd0) ? 8'd1 : samples;
    assign settle_wait = (settle < 4'd2) ? 4'd2 : settle;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            chain <= {7'd0, DEFAULTS};
            {mode, force_enable, forced_code, peaking, start, settle, interval, samples} <= DEFAULTS;
        end else begin
            if (cfg_shift) begin
                chain <= {cfg_in, chain[FRAME-1:1]};
            end else begin
                chain <= {done_next, found_next, settings_next};
            end
            {mode, force_enable, forced_code, peaking, start, settle, interval, samples} <= settings_next;
        end
    end

    // shift clocks modulo the frame
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            position <= '0;
            whole <= 1'b0;
        end else if (cfg_shift) begin
            position <= (position == 6'(FRAME - 1)) ? '0 : position + 6'd1;
            whole <= (position == 6'(FRAME - 1));
        end else begin
            position <= '0;
            whole <= 1'b0;
        end
    end

    // Lock-up stage: cfg_out changes on the falling edge, half a period before the next channel
    // takes it, so clock skew along the chain can't break its hold.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cfg_out <= DEFAULTS[0];
        end else begin
            cfg_out <= chain[0];
        end
    end

    assign tp = peaking;
    assign code = force_enable ? forced_code : found;
    assign half = searching && !force_enable;

    // The mode outputs feed the asynchronous pulse stretcher, so each comes straight from a
    // flop. An OR of done and force enable could glitch low where one falls as the other rises.
    assign counting_next = done_next || settings_next[40];
    assign settled_next = settled || counting_next;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            settled <= 1'b0;
            counting <= 1'b0;
            gate_enable <= 1'b0;
        end else begin
            settled <= settled_next;
            counting <= counting_next;
            gate_enable <= settings_next[41] && settled_next;
        end
    end

    assign blr_enable = mode[1];
    assign delay = mode[3:2];

    // two-stage synchroniser on the comparator output
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hit_meta <= 1'b0;
            hit_sync <= 1'b0;
        end else begin
            hit_meta <= hit;
            hit_sync <= hit_meta;
        end
    end

    // search
    always_comb begin
        state_next = state;
        found_next = found;
        trial_next = trial;
        searching_next = searching;
        done_next = done;
        wait_next = wait_count;
        interval_next = interval_count;
        sample_next = sample_count;
        hit_next = hit_count;

        if (restart || held) begin
            state_next = START;
            found_next = '0;
            trial_next = '0;
            searching_next = 1'b0;
            done_next = 1'b0;
            wait_next = '0;
        end else begin
            case (state)
                START: begin
                    if (wait_count + 16'd1 >= start) begin
                        state_next = SETTLE;
                        wait_next = '0;
                        searching_next = 1'b1;
                        trial_next = 6'b100000;
                        found_next = 6'b100000;
                    end else begin
                        wait_next = wait_count + 16'd1;
                    end
                end

                SETTLE: begin
                    if (wait_count + 16'd1 >= {12'd0, settle_wait}) begin
                        state_next = SAMPLE;
                        wait_next = '0;
                        interval_next = '0;
                        sample_next = '0;
                        hit_next = '0;
                    end else begin
                        wait_next = wait_count + 16'd1;
                    end
                end

                SAMPLE: begin
                    if (sample_count >= sample_total) begin
                        // a majority of hits means the trial code overshoots
                        if (hit_count > (sample_total >> 1)) begin
                            found_next = (found & ~trial) | (trial >> 1);
                        end else begin
                            found_next = found | (trial >> 1);
                        end
                        trial_next = trial >> 1;
                        if (trial == 6'b000001) begin
                            state_next = HOLD;
                            searching_next = 1'b0;
                            done_next = 1'b1;
                        end else begin
                            state_next = SETTLE;
                        end
                    end else if (interval_count == 4'd0) begin
                        sample_next = sample_count + 8'd1;
                        hit_next = hit_count + {7'd0, hit_sync};
                        interval_next = (interval > 4'd1) ? interval - 4'd1 : 4'd0;
                    end else begin
                        interval_next = interval_count - 4'd1;
                    end
                end

                default: ;
            endcase
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= START;
            found <= '0;
            trial <= '0;
            searching <= 1'b0;
            done <= 1'b0;
            wait_count <= '0;
            interval_count <= '0;
            sample_count <= '0;
            hit_count <= '0;
        end else begin
            state <= state_next;
            found <= found_next;
            trial <= trial_next;
            searching <= searching_next;
            done <= done_next;
            wait_count <= wait_next;
            interval_count <= interval_next;
            sample_count <= sample_next;
            hit_count <= hit_next;
        end
    end

endmodule
