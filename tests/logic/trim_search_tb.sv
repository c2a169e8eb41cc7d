`timescale 1ns / 1ps

module trim_search_tb;

    // start wait of the two chained channels, shortened so that a search takes fewer clocks
    parameter int START = 40;
    parameter int CLOCK_LIMIT = 2000000;

    // The first channel's clock leads the second's, as a chain across a skewed clock tree would
    // see it. Without the falling-edge cfg_out the second channel would take each bit a clock early.
    parameter int CHAIN_SKEW = 100;

    localparam real SILICON_NOISE = 21.0;
    localparam int FRAME = 56;
    localparam int SHIFT_MAX = 4 * FRAME;
    localparam logic [7:0] MODE_DEFAULT = 8'b0000_0101;

    logic clk = 1'b0;
    logic first_clk = 1'b0;
    logic rst_n = 1'b1;
    logic product_rst_n = 1'b1;
    logic cfg_shift = 1'b0;
    logic cfg_in = 1'b0;
    logic link, cfg_out;
    logic product_shift = 1'b0;
    logic product_in = 1'b0;
    logic product_out;

    logic [2:0] hit, half, done;
    logic [2:0][5:0] code;
    logic [2:0][1:0] tp;
    logic [2:0] counting, gate_enable, blr_enable;
    logic [2:0][1:0] delay;

    // expected mode outputs: the loaded mode byte and force enable, and whether counting has
    // been high since reset
    logic [2:0][7:0] mode_expected = {3{MODE_DEFAULT}};
    logic [2:0] forced_expected = '0;
    logic [2:0] settled_expected = '0;
    logic [2:0] was_reset = '0;
    int mode_errors = 0;
    int gate_rise_cycle[3];
    int gate_drops[3];
    logic [2:0] gate_before = '0;

    int failures = 0;
    int cycles = 0;
    int starts[3];
    int aborts[3];
    int drops[3];
    int rise_cycle[3];
    int done_cycle[3];
    logic [2:0] half_before = '0;
    logic [2:0] done_before = '0;

    // two channels chained through their configuration port
    trim_search #(
        .START_CYCLES(START)
    ) first (
        .clk(first_clk),
        .rst_n(rst_n),
        .hit(hit[0]),
        .cfg_shift(cfg_shift),
        .cfg_in(cfg_in),
        .cfg_out(link),
        .code(code[0]),
        .half(half[0]),
        .done(done[0]),
        .tp(tp[0]),
        .counting(counting[0]),
        .gate_enable(gate_enable[0]),
        .blr_enable(blr_enable[0]),
        .delay(delay[0])
    );

    trim_search #(
        .START_CYCLES(START)
    ) second (
        .clk(clk),
        .rst_n(rst_n),
        .hit(hit[1]),
        .cfg_shift(cfg_shift),
        .cfg_in(link),
        .cfg_out(cfg_out),
        .code(code[1]),
        .half(half[1]),
        .done(done[1]),
        .tp(tp[1]),
        .counting(counting[1]),
        .gate_enable(gate_enable[1]),
        .blr_enable(blr_enable[1]),
        .delay(delay[1])
    );

    // a channel at the product's reset values
    trim_search product (
        .clk(clk),
        .rst_n(product_rst_n),
        .hit(hit[2]),
        .cfg_shift(product_shift),
        .cfg_in(product_in),
        .cfg_out(product_out),
        .code(code[2]),
        .half(half[2]),
        .done(done[2]),
        .tp(tp[2]),
        .counting(counting[2]),
        .gate_enable(gate_enable[2]),
        .blr_enable(blr_enable[2]),
        .delay(delay[2])
    );

    comparator_model model0 (.clk(clk), .code(code[0]), .half(half[0]), .hit(hit[0]));
    comparator_model model1 (.clk(clk), .code(code[1]), .half(half[1]), .hit(hit[1]));
    comparator_model model2 (.clk(clk), .code(code[2]), .half(half[2]), .hit(hit[2]));

    always #250 clk = ~clk;
    always @(clk) first_clk <= #(500 - CHAIN_SKEW) clk;

    always @(posedge clk) begin
        cycles++;
        if (cycles > CLOCK_LIMIT) begin
            $fatal(1, "bench still running after %0d clocks", CLOCK_LIMIT);
        end
    end

    // search starts, searches cut short and done falling, per channel. The monitor samples a
    // fifth of a period after the edge, away from the bench's own steps after the falling edge
    // and from the first channel's edges.
    always @(posedge clk) begin
        #100;
        for (int i = 0; i < 3; i++) begin
            if (half[i] && !half_before[i]) begin
                starts[i]++;
                rise_cycle[i] = cycles;
            end
            if (!half[i] && half_before[i] && !done[i]) aborts[i]++;
            if (done[i] && !done_before[i]) done_cycle[i] = cycles;
            if (!done[i] && done_before[i]) drops[i]++;
            if (gate_enable[i] && !gate_before[i]) gate_rise_cycle[i] = cycles;
            if (!gate_enable[i] && gate_before[i]) gate_drops[i]++;
            if (was_reset[i]) check_modes(i);
        end
        half_before = half;
        done_before = done;
        gate_before = gate_enable;
    end

    // mode outputs against the loaded fields, every clock
    task automatic check_modes(input int channel);
        logic [7:0] mode;
        logic counting_expected, gate_expected;
        mode = mode_expected[channel];
        counting_expected = done[channel] || forced_expected[channel];
        settled_expected[channel] = settled_expected[channel] || counting_expected;
        gate_expected = mode[0] && settled_expected[channel];
        if (counting[channel] !== counting_expected || gate_enable[channel] !== gate_expected ||
            blr_enable[channel] !== mode[1] || delay[channel] !== mode[3:2]) begin
            if (mode_errors < 20) begin
                $display({"FAIL clock %0d, channel %0d: counting %b gate_enable %b blr_enable %b delay %0d, ",
                          "expected %b %b %b %0d"}, cycles, channel, counting[channel], gate_enable[channel],
                         blr_enable[channel], delay[channel], counting_expected, gate_expected, mode[1],
                         mode[3:2]);
            end
            mode_errors++;
            failures++;
        end
    endtask

    task automatic fail(input string message);
        $display("FAIL %s", message);
        failures++;
    endtask

    task automatic clear_monitors();
        for (int i = 0; i < 3; i++) begin
            starts[i] = 0;
            aborts[i] = 0;
            drops[i] = 0;
            gate_drops[i] = 0;
        end
        half_before = half;
        done_before = done;
        gate_before = gate_enable;
    endtask

    // frames

    function automatic logic [FRAME-1:0] frame(input int samples, input int interval, input int settle,
                                          input int start, input int peaking, input int forced,
                                          input int force_enable);
        return {7'd0, MODE_DEFAULT, 1'(force_enable), 6'(forced), 2'(peaking), 16'(start), 4'(settle),
                4'(interval), 8'(samples)};
    endfunction

    function automatic logic [FRAME-1:0] with_mode(input logic [FRAME-1:0] value, input logic [7:0] mode);
        logic [FRAME-1:0] changed;
        changed = value;
        changed[48:41] = mode;
        return changed;
    endfunction

    function automatic string describe(input logic [FRAME-1:0] value);
        return $sformatf({"samples %0d interval %0d settle %0d start %0d peaking %0d forced %0d force %b ",
                          "mode %b found %0d done %b"}, value[7:0], value[11:8], value[15:12], value[31:16],
                         value[33:32], value[39:34], value[40], value[48:41], value[54:49], value[55]);
    endfunction

    function automatic int samples_of(input logic [FRAME-1:0] value);
        return value[7:0] > 0 ? int'(value[7:0]) : 1;
    endfunction

    // clocks a whole search may take, with a margin
    function automatic int search_clocks(input logic [FRAME-1:0] value);
        int interval;
        interval = value[11:8] > 0 ? int'(value[11:8]) : 1;
        return int'(value[31:16]) + 6 * (int'(value[15:12]) + samples_of(value) * interval + 3) + 20;
    endfunction

    // clocks from half rising to done: per bit the settling wait, the samples and the decision
    function automatic int search_length(input logic [FRAME-1:0] value);
        int settle, interval;
        settle = value[15:12] > 1 ? int'(value[15:12]) : 2;
        interval = value[11:8] > 0 ? int'(value[11:8]) : 1;
        return 6 * (settle + (samples_of(value) - 1) * interval + 2);
    endfunction

    // one of the five fields that restart the search, set to another legal value
    function automatic logic [FRAME-1:0] change_field(input logic [FRAME-1:0] value, input int field);
        logic [FRAME-1:0] changed;
        changed = value;
        case (field)
            0: changed[7:0] = value[7:0] == 8'd11 ? 8'd13 : 8'd11;
            1: changed[11:8] = value[11:8] == 4'd3 ? 4'd2 : 4'd3;
            2: changed[15:12] = value[15:12] == 4'd5 ? 4'd6 : 4'd5;
            3: changed[31:16] = value[31:16] + 16'd1;
            default: changed[33:32] = value[33:32] + 2'd1;
        endcase
        return changed;
    endfunction

    function automatic logic [FRAME-1:0] with_found(input logic [FRAME-1:0] value, input logic [5:0] found,
                                               input logic finished);
        return {finished, found, value[48:0]};
    endfunction

    task automatic check_frame(input string where, input logic [FRAME-1:0] got, input logic [FRAME-1:0] want,
                               input logic [FRAME-1:0] mask);
        if ((got & mask) !== (want & mask)) begin
            fail($sformatf("%s: read %s", where, describe(got)));
            $display("     expected %s", describe(want));
        end
    endtask

    // configuration port

    // One bit a clock, LSB first, read a little after the falling edge that launches it. A
    // round trip writes back what it reads. A pause drops cfg_shift for some clocks before bit
    // pause_at. The task returns after the update clock.
    task automatic shift_bits(input bit to_product, input logic [SHIFT_MAX-1:0] write, input int length,
                              input bit round, input int pause_at, input int pause_length,
                              output logic [SHIFT_MAX-1:0] read);
        logic [SHIFT_MAX-1:0] sent;
        read = '0;
        sent = '0;
        for (int i = 0; i < length; i++) begin
            @(negedge clk);
            #1;
            if (i == pause_at && pause_length > 0) begin
                cfg_shift = 1'b0;
                product_shift = 1'b0;
                @(posedge clk);
                #1;
                expect_loads(to_product, sent, 0, pause_at);
                repeat (pause_length - 1) @(posedge clk);
                @(negedge clk);
                #1;
            end
            read[i] = to_product ? product_out : cfg_out;
            sent[i] = round ? read[i] : write[i];
            if (to_product) begin
                product_in = sent[i];
                product_shift = 1'b1;
            end else begin
                cfg_in = sent[i];
                cfg_shift = 1'b1;
            end
        end
        @(negedge clk);
        #1;
        product_shift = 1'b0;
        cfg_shift = 1'b0;
        product_in = 1'b0;
        cfg_in = 1'b0;
        @(posedge clk);
        #1;
        if (pause_length > 0 && pause_at > 0 && pause_at < length) begin
            expect_loads(to_product, sent, pause_at, length - pause_at);
        end else begin
            expect_loads(to_product, sent, 0, length);
        end
    endtask

    // Each whole frame of a run of shift clocks moves one channel's contents along the chain, and
    // the update loads what then lies in each register. A run of any other length loads nothing.
    task automatic expect_loads(input bit to_product, input logic [SHIFT_MAX-1:0] sent, input int first_bit,
                                input int length);
        logic [FRAME-1:0] chunk;
        if (length == 0 || length % FRAME != 0) return;
        for (int k = 0; k < length / FRAME; k++) begin
            chunk = sent[first_bit + k * FRAME +: FRAME];
            if (to_product) begin
                mode_expected[2] = chunk[48:41];
                forced_expected[2] = chunk[40];
            end else begin
                mode_expected[1] = mode_expected[0];
                forced_expected[1] = forced_expected[0];
                mode_expected[0] = chunk[48:41];
                forced_expected[0] = chunk[40];
            end
        end
    endtask

    task automatic shift_frames(input bit to_product, input logic [SHIFT_MAX-1:0] write, input bit round,
                                output logic [SHIFT_MAX-1:0] read);
        shift_bits(to_product, write, to_product ? FRAME : 2 * FRAME, round, 0, 0, read);
    endtask

    task automatic write_chain(input logic [FRAME-1:0] first_frame, input logic [FRAME-1:0] second_frame);
        logic [SHIFT_MAX-1:0] ignored;
        shift_frames(1'b0, {first_frame, second_frame}, 1'b0, ignored);
    endtask

    task automatic read_chain(output logic [FRAME-1:0] first_frame, output logic [FRAME-1:0] second_frame);
        logic [SHIFT_MAX-1:0] read;
        shift_frames(1'b0, '0, 1'b1, read);
        {first_frame, second_frame} = read[2*FRAME-1:0];
    endtask

    task automatic read_product(output logic [FRAME-1:0] product_frame);
        logic [SHIFT_MAX-1:0] read;
        shift_frames(1'b1, '0, 1'b1, read);
        product_frame = read[FRAME-1:0];
    endtask

    // behavioural channel

    task automatic configure(input int channel, input real offset, input real sigma, input real hysteresis,
                             input int seed);
        case (channel)
            0: model0.configure(offset, sigma, hysteresis, seed);
            1: model1.configure(offset, sigma, hysteresis, seed);
            default: model2.configure(offset, sigma, hysteresis, seed);
        endcase
    endtask

    function automatic real offset_of(input int channel);
        case (channel)
            0: return model0.offset;
            1: return model1.offset;
            default: return model2.offset;
        endcase
    endfunction

    function automatic real residual_of(input int channel);
        case (channel)
            0: return model0.residual();
            1: return model1.residual();
            default: return model2.residual();
        endcase
    endfunction

    // half a step, half the hysteresis and four times the noise that a majority of n leaves
    function automatic real allowance(input real sigma, input real hysteresis, input int samples);
        return 1.0 + hysteresis / 2.0 + 4.0 * sigma * $sqrt(3.14159265 / (2.0 * samples));
    endfunction

    // an offset beyond the range must leave the code at the nearer end
    task automatic check_residual(input string label, input int channel, input real sigma,
                                  input real hysteresis, input int samples, input bit verbose,
                                  output real residual);
        real limit;
        logic [5:0] found;
        residual = residual_of(channel);
        limit = allowance(sigma, hysteresis, samples);
        found = code[channel];
        if ((residual <= limit && residual >= -limit) || (found == 6'd63 && residual > 0.0) ||
            (found == 6'd0 && residual < 0.0)) begin
            if (verbose) begin
                $display("ok   %s, channel %0d: offset %0.3f a, code %0d leaves %0.3f a (allowed %0.2f)",
                         label, channel, offset_of(channel), found, residual, limit);
            end
        end else begin
            fail($sformatf("%s, channel %0d: offset %0.3f a, code %0d leaves %0.3f a (allowed %0.2f)",
                           label, channel, offset_of(channel), found, residual, limit));
        end
    endtask

    // searches

    task automatic reset_chain();
        @(negedge clk);
        rst_n = 1'b0;
        for (int i = 0; i < 2; i++) begin
            mode_expected[i] = MODE_DEFAULT;
            forced_expected[i] = 1'b0;
            settled_expected[i] = 1'b0;
            was_reset[i] = 1'b1;
        end
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        clear_monitors();
    endtask

    task automatic reset_product();
        @(negedge clk);
        product_rst_n = 1'b0;
        mode_expected[2] = MODE_DEFAULT;
        forced_expected[2] = 1'b0;
        settled_expected[2] = 1'b0;
        was_reset[2] = 1'b1;
        repeat (2) @(negedge clk);
        product_rst_n = 1'b1;
        clear_monitors();
    endtask

    task automatic wait_done(input string label, input logic [2:0] which, input int limit);
        int count;
        count = 0;
        while ((done & which) != which && count < limit) begin
            @(posedge clk);
            #1;
            count++;
        end
        if ((done & which) != which) begin
            fail($sformatf("%s: done %b after %0d clocks", label, done, limit));
        end

        // past the monitor's sample of this clock
        #200;
    endtask

    // 50 clocks into the search of both channels
    task automatic wait_searching(input int limit);
        int count;
        count = 0;
        while (half[1:0] != 2'b11 && count < limit) begin
            @(posedge clk);
            #1;
            count++;
        end
        if (half[1:0] != 2'b11) fail($sformatf("no search after %0d clocks", limit));
        repeat (50) @(posedge clk);
    endtask

    task automatic check_restarted(input string label, input int channel);
        if (done[channel] !== 1'b0 || half[channel] !== 1'b0 || code[channel] !== 6'd0) begin
            fail($sformatf("%s, channel %0d: no restart at the update (code %0d half %b done %b)",
                           label, channel, code[channel], half[channel], done[channel]));
        end
    endtask

    // half rises on the start-th clock after the release or the update, at the cycle given
    task automatic check_timing(input string label, input int channel, input logic [FRAME-1:0] value,
                                input int released);
        int start, waited, searched;
        start = value[31:16] > 0 ? int'(value[31:16]) : 1;
        waited = rise_cycle[channel] - released;
        searched = done_cycle[channel] - rise_cycle[channel];
        if (waited != start || searched != search_length(value)) begin
            fail($sformatf("%s, channel %0d: half rose after %0d clocks, done %0d later (%0d, %0d expected)",
                           label, channel, waited, searched, start, search_length(value)));
        end
    endtask

    task automatic check_single_search(input string label, input int channel, input int expected_starts);
        if (starts[channel] != expected_starts || aborts[channel] != 0 || drops[channel] != 0) begin
            fail($sformatf("%s, channel %0d: %0d starts, %0d cut short, done fell %0d times", label,
                           channel, starts[channel], aborts[channel], drops[channel]));
        end
    endtask

    // reset the chain, load it unless it runs at its reset values, search on both channels and
    // check the result, which must then hold
    task automatic search_pair(input string label, input logic [FRAME-1:0] first_frame,
                               input logic [FRAME-1:0] second_frame, input bit load, input real first_offset,
                               input real second_offset, input real sigma, input real hysteresis,
                               input int seed, input bit verbose, output real first_residual,
                               output real second_residual);
        logic [5:0] first_code, second_code;
        int limit, released;
        configure(0, first_offset, sigma, hysteresis, seed);
        configure(1, second_offset, sigma, hysteresis, seed + 1);
        reset_chain();
        released = cycles;
        if (load) begin
            write_chain(first_frame, second_frame);
            released = cycles;
            check_restarted(label, 0);
            check_restarted(label, 1);
            clear_monitors();
        end
        limit = search_clocks(first_frame) > search_clocks(second_frame) ?
                search_clocks(first_frame) : search_clocks(second_frame);
        wait_done(label, 3'b011, limit);
        check_single_search(label, 0, 1);
        check_single_search(label, 1, 1);
        check_timing(label, 0, first_frame, released);
        check_timing(label, 1, second_frame, released);
        check_residual(label, 0, sigma, hysteresis, samples_of(first_frame), verbose, first_residual);
        check_residual(label, 1, sigma, hysteresis, samples_of(second_frame), verbose, second_residual);

        first_code = code[0];
        second_code = code[1];
        repeat (20) @(posedge clk);
        #1;
        if (code[0] !== first_code || code[1] !== second_code || done[1:0] !== 2'b11 ||
            half[1:0] !== 2'b00) begin
            fail($sformatf("%s: result not held (codes %0d %0d, half %b, done %b)", label, code[0], code[1],
                           half[1:0], done[1:0]));
        end
    endtask

    // tests

    localparam logic [FRAME-1:0] LOW_BITS = {7'd0, {49{1'b1}}};
    localparam logic [FRAME-1:0] ALL_BITS = {FRAME{1'b1}};

    task automatic test_reset_values();
        logic [FRAME-1:0] first_frame, second_frame, product_frame, chain_default;
        chain_default = frame(151, 8, 4, START, 2, 0, 0);
        reset_chain();
        reset_product();
        for (int i = 0; i < 3; i++) begin
            if (code[i] !== 6'd0 || half[i] !== 1'b0 || done[i] !== 1'b0 || tp[i] !== 2'd2) begin
                fail($sformatf("reset, channel %0d: code %0d half %b done %b tp %0d", i, code[i], half[i],
                               done[i], tp[i]));
            end
            check_mode_outputs("reset", i, 1'b0, 1'b0, 1'b0, 2'd1);
        end
        read_chain(first_frame, second_frame);
        check_frame("reset, first", first_frame, chain_default, ALL_BITS);
        check_frame("reset, second", second_frame, chain_default, ALL_BITS);
        read_product(product_frame);
        check_frame("reset, product", product_frame, frame(151, 8, 4, 16384, 2, 0, 0), ALL_BITS);
    endtask

    task automatic test_default_search();
        logic [FRAME-1:0] chain_default, first_frame, second_frame;
        real first_residual, second_residual;
        chain_default = frame(151, 8, 4, START, 2, 0, 0);
        search_pair("defaults", chain_default, chain_default, 1'b0, 17.3, -41.8, 2.0, 0.0, 11, 1'b1,
                    first_residual, second_residual);

        // a read-back after done shows the result and leaves it
        read_chain(first_frame, second_frame);
        check_frame("defaults, first", first_frame, with_found(chain_default, code[0], 1'b1), ALL_BITS);
        check_frame("defaults, second", second_frame, with_found(chain_default, code[1], 1'b1), ALL_BITS);
        repeat (10) @(posedge clk);
        #1;
        check_single_search("defaults, read-back", 0, 1);
        check_single_search("defaults, read-back", 1, 1);
    endtask

    task automatic test_loaded_settings();
        logic [FRAME-1:0] first_load, second_load, first_frame, second_frame;
        real first_residual, second_residual;
        first_load = frame(7, 3, 5, 100, 1, 42, 0);
        second_load = frame(15, 2, 3, 60, 3, 21, 0);
        search_pair("loaded", first_load, second_load, 1'b1, 33.6, -5.2, 1.0, 0.0, 21, 1'b1,
                    first_residual, second_residual);
        if (tp[0] !== 2'd1 || tp[1] !== 2'd3) begin
            fail($sformatf("loaded: tp %0d and %0d", tp[0], tp[1]));
        end
        read_chain(first_frame, second_frame);
        check_frame("loaded, first", first_frame, with_found(first_load, code[0], 1'b1), ALL_BITS);
        check_frame("loaded, second", second_frame, with_found(second_load, code[1], 1'b1), ALL_BITS);

        // a read-back straight after the load shows the restart
        reset_chain();
        write_chain(first_load, second_load);
        read_chain(first_frame, second_frame);
        check_frame("loaded, at once, first", first_frame, first_load, ALL_BITS);
        check_frame("loaded, at once, second", second_frame, second_load, ALL_BITS);
    endtask

    task automatic test_rewrite();
        logic [FRAME-1:0] first_load, second_load, changed, first_frame, second_frame;
        logic [5:0] second_code;
        logic [SHIFT_MAX-1:0] ignored;
        real first_residual, second_residual;
        // 31 samples two clocks apart, so that a whole frame fits into one search
        first_load = frame(31, 2, 4, 30, 2, 0, 0);
        second_load = frame(31, 2, 4, 30, 1, 0, 0);
        configure(0, 12.1, 0.0, 0.0, 31);
        configure(1, -27.4, 0.0, 0.0, 32);

        // identical frames in the middle of a search, by a round trip and by an explicit write
        for (int explicit = 0; explicit < 2; explicit++) begin
            reset_chain();
            write_chain(first_load, second_load);
            clear_monitors();
            wait_searching(search_clocks(first_load));
            if (explicit) begin
                write_chain(first_load, second_load);
            end else begin
                read_chain(first_frame, second_frame);
            end
            if (half[1:0] !== 2'b11) fail("identical rewrite: the search ended before the update");
            wait_done("rewrite during the search", 3'b011, search_clocks(first_load));
            check_single_search($sformatf("identical rewrite during the search (%0d)", explicit), 0, 1);
            check_single_search($sformatf("identical rewrite during the search (%0d)", explicit), 1, 1);
            check_residual("rewrite", 0, 0.0, 0.0, samples_of(first_load), 1'b0, first_residual);
            check_residual("rewrite", 1, 0.0, 0.0, samples_of(first_load), 1'b0, second_residual);
        end

        // identical frames after done
        read_chain(first_frame, second_frame);
        write_chain(first_load, second_load);
        repeat (search_clocks(first_load)) @(posedge clk);
        #1;
        check_single_search("identical rewrite after done", 0, 1);
        check_single_search("identical rewrite after done", 1, 1);
        if (done[1:0] !== 2'b11) fail("identical rewrite after done: done fell");

        // each field that restarts, changed in the first channel only
        changed = first_load;
        for (int field = 0; field < 5; field++) begin
            changed = change_field(changed, field);
            second_code = code[1];
            write_chain(changed, second_load);
            clear_monitors();
            check_restarted($sformatf("field %0d changed", field), 0);
            if (done[1] !== 1'b1 || code[1] !== second_code) begin
                fail($sformatf("field %0d changed in the first channel: the second restarted", field));
            end
            wait_done($sformatf("field %0d changed", field), 3'b001, search_clocks(changed));
            check_single_search($sformatf("field %0d changed", field), 0, 1);
            check_single_search($sformatf("field %0d changed, other channel", field), 1, 0);
            check_residual($sformatf("field %0d changed", field), 0, 0.0, 0.0, samples_of(changed), 1'b0,
                           first_residual);
        end

        // a new peaking code in the middle of a search
        reset_chain();
        write_chain(first_load, second_load);
        clear_monitors();
        wait_searching(search_clocks(first_load));
        changed = change_field(first_load, 4);
        write_chain(changed, second_load);
        check_restarted("peaking code changed during the search", 0);
        if (half[1] !== 1'b1) fail("peaking code changed: the search ended before the update");
        wait_done("peaking code changed during the search", 3'b011, search_clocks(changed));
        if (starts[0] != 2 || aborts[0] != 1) begin
            fail($sformatf("peaking code changed during the search: %0d starts, %0d cut short", starts[0],
                           aborts[0]));
        end
        check_single_search("peaking code changed in the other channel", 1, 1);
        check_residual("peaking code changed during the search", 0, 0.0, 0.0, samples_of(changed), 1'b0,
                       first_residual);

        // forced code alone, force left off
        clear_monitors();
        shift_frames(1'b0, {changed | frame(0, 0, 0, 0, 0, 37, 0), second_load | frame(0, 0, 0, 0, 0, 5, 0)},
                     1'b0, ignored);
        repeat (search_clocks(changed)) @(posedge clk);
        #1;
        check_single_search("forced code changed", 0, 0);
        check_single_search("forced code changed", 1, 0);
        if (done[1:0] !== 2'b11) fail("forced code changed: done fell");
    endtask

    task automatic test_peaking_codes();
        logic [FRAME-1:0] first_load, second_load, first_frame, second_frame;
        reset_chain();
        for (int peaking = 0; peaking < 4; peaking++) begin
            first_load = frame(9, 2, 4, 30, peaking, 0, 0);
            second_load = frame(9, 2, 4, 30, 3 - peaking, 0, 0);
            write_chain(first_load, second_load);
            if (tp[0] !== 2'(peaking) || tp[1] !== 2'(3 - peaking)) begin
                fail($sformatf("peaking code %0d and %0d: tp %0d and %0d", peaking, 3 - peaking, tp[0], tp[1]));
            end
            read_chain(first_frame, second_frame);
            check_frame("peaking code, first", first_frame, first_load, LOW_BITS);
            check_frame("peaking code, second", second_frame, second_load, LOW_BITS);
        end
    endtask

    // mode byte

    task automatic check_mode_outputs(input string label, input int channel, input logic counting_wanted,
                                      input logic gate_wanted, input logic blr_wanted,
                                      input logic [1:0] delay_wanted);
        if (counting[channel] !== counting_wanted || gate_enable[channel] !== gate_wanted ||
            blr_enable[channel] !== blr_wanted || delay[channel] !== delay_wanted) begin
            fail($sformatf("%s, channel %0d: counting %b gate_enable %b blr_enable %b delay %0d", label, channel,
                           counting[channel], gate_enable[channel], blr_enable[channel], delay[channel]));
        end
    endtask

    // every bit of the byte written and read back, during and after a search, which goes on
    task automatic test_mode_byte();
        logic [FRAME-1:0] first_load, second_load, first_frame, second_frame;
        logic [7:0] first_mode, second_mode;
        real first_residual, second_residual;
        first_load = frame(31, 2, 4, 30, 2, 0, 0);
        second_load = frame(31, 2, 4, 30, 1, 0, 0);
        configure(0, 12.1, 0.0, 0.0, 121);
        configure(1, -27.4, 0.0, 0.0, 122);
        reset_chain();
        write_chain(first_load, second_load);
        clear_monitors();
        wait_searching(search_clocks(first_load));

        for (int pattern = 0; pattern < 10; pattern++) begin
            first_mode = pattern < 8 ? 8'd1 << pattern : (pattern == 8 ? 8'h00 : 8'hff);
            second_mode = ~first_mode;
            write_chain(with_mode(first_load, first_mode), with_mode(second_load, second_mode));
            if (blr_enable[1:0] !== {second_mode[1], first_mode[1]} || delay[0] !== first_mode[3:2] ||
                delay[1] !== second_mode[3:2]) begin
                fail($sformatf("mode %b and %b: blr_enable %b, delay %0d and %0d", first_mode, second_mode,
                               blr_enable[1:0], delay[0], delay[1]));
            end
            read_chain(first_frame, second_frame);
            check_frame("mode byte, first", first_frame, with_mode(first_load, first_mode), LOW_BITS);
            check_frame("mode byte, second", second_frame, with_mode(second_load, second_mode), LOW_BITS);
        end

        wait_done("mode byte", 3'b011, search_clocks(first_load));
        check_single_search("mode byte rewritten", 0, 1);
        check_single_search("mode byte rewritten", 1, 1);
        check_residual("mode byte rewritten", 0, 0.0, 0.0, samples_of(first_load), 1'b0, first_residual);
        check_residual("mode byte rewritten", 1, 0.0, 0.0, samples_of(second_load), 1'b0, second_residual);
    endtask

    // gate enable needs its field and counting high once since reset
    task automatic test_gate_rules();
        logic [FRAME-1:0] load, gate_off, changed, forced_load;
        load = frame(9, 2, 4, 30, 2, 0, 0);
        gate_off = with_mode(load, 8'b0000_0100);
        configure(0, 8.4, 0.0, 0.0, 131);
        configure(1, -19.2, 0.0, 0.0, 132);

        // first search after reset, the second channel's gate field off
        reset_chain();
        write_chain(load, gate_off);
        clear_monitors();
        wait_searching(search_clocks(load));
        check_mode_outputs("first search", 0, 1'b0, 1'b0, 1'b0, 2'd1);
        check_mode_outputs("first search", 1, 1'b0, 1'b0, 1'b0, 2'd1);
        wait_done("first search", 3'b011, search_clocks(load));
        check_mode_outputs("first done", 0, 1'b1, 1'b1, 1'b0, 2'd1);
        check_mode_outputs("first done", 1, 1'b1, 1'b0, 1'b0, 2'd1);
        if (gate_rise_cycle[0] != done_cycle[0]) begin
            fail($sformatf("first done: gate_enable rose at clock %0d, done at %0d", gate_rise_cycle[0],
                           done_cycle[0]));
        end

        // gate field set after done takes effect at the update, with no restart
        write_chain(load, load);
        check_mode_outputs("gate field set after done", 1, 1'b1, 1'b1, 1'b0, 2'd1);
        if (done[1:0] !== 2'b11) fail("gate field set after done: done fell");

        // a restart after done keeps the gate enabled through the new search
        changed = change_field(load, 0);
        write_chain(changed, changed);
        check_restarted("restart after done", 0);
        check_restarted("restart after done", 1);
        clear_monitors();
        wait_searching(search_clocks(changed));
        check_mode_outputs("restarted search", 0, 1'b0, 1'b1, 1'b0, 2'd1);
        check_mode_outputs("restarted search", 1, 1'b0, 1'b1, 1'b0, 2'd1);
        wait_done("restarted search", 3'b011, search_clocks(changed));
        check_mode_outputs("restarted done", 0, 1'b1, 1'b1, 1'b0, 2'd1);
        check_mode_outputs("restarted done", 1, 1'b1, 1'b1, 1'b0, 2'd1);
        if (gate_drops[0] != 0 || gate_drops[1] != 0) begin
            fail($sformatf("restarted search: gate_enable fell %0d and %0d times", gate_drops[0], gate_drops[1]));
        end

        // only reset clears it
        reset_chain();
        check_mode_outputs("reset after done", 0, 1'b0, 1'b0, 1'b0, 2'd1);
        check_mode_outputs("reset after done", 1, 1'b0, 1'b0, 1'b0, 2'd1);

        // a forced code counts from the update, and its release keeps the gate enabled
        forced_load = frame(9, 2, 4, 30, 2, 17, 1);
        write_chain(forced_load, with_mode(forced_load, 8'b0000_0100));
        check_mode_outputs("forced after reset", 0, 1'b1, 1'b1, 1'b0, 2'd1);
        check_mode_outputs("forced after reset", 1, 1'b1, 1'b0, 1'b0, 2'd1);
        if (code[0] !== 6'd17 || code[1] !== 6'd17) fail($sformatf("forced after reset: code %0d and %0d",
                                                                   code[0], code[1]));
        write_chain(load, load);
        check_restarted("force released", 0);
        check_restarted("force released", 1);
        check_mode_outputs("force released", 0, 1'b0, 1'b1, 1'b0, 2'd1);
        check_mode_outputs("force released", 1, 1'b0, 1'b1, 1'b0, 2'd1);
        clear_monitors();
        wait_done("force released", 3'b011, search_clocks(load));
        check_single_search("force released", 0, 1);
        check_single_search("force released", 1, 1);
        check_mode_outputs("force released, done", 0, 1'b1, 1'b1, 1'b0, 2'd1);
        check_mode_outputs("force released, done", 1, 1'b1, 1'b1, 1'b0, 2'd1);
    endtask

    task automatic check_unchanged(input string label, input logic [FRAME-1:0] first_load,
                                   input logic [FRAME-1:0] second_load);
        logic [FRAME-1:0] first_frame, second_frame;
        if (tp[0] !== first_load[33:32] || tp[1] !== second_load[33:32]) begin
            fail($sformatf("%s: tp %0d and %0d", label, tp[0], tp[1]));
        end
        read_chain(first_frame, second_frame);
        check_frame({label, ", first"}, first_frame, first_load, LOW_BITS);
        check_frame({label, ", second"}, second_frame, second_load, LOW_BITS);
    endtask

    // Shift runs that are not whole frames, or whole frames split by a pause, load nothing and
    // leave the search running. A whole frame loads again at once.
    task automatic test_partial_frames();
        logic [FRAME-1:0] first_load, second_load, first_other, second_other, product_frame;
        logic [SHIFT_MAX-1:0] other, ignored;
        int lengths[7];
        real first_residual, second_residual;
        lengths = '{1, 20, 55, 57, 111, 113, 167};
        first_load = with_mode(frame(31, 2, 4, 30, 2, 0, 0), 8'b1010_0111);
        second_load = with_mode(frame(31, 2, 4, 30, 1, 0, 0), 8'b0101_1000);
        first_other = with_mode(frame(9, 3, 5, 44, 3, 50, 1), 8'b0101_1010);
        second_other = with_mode(frame(7, 1, 6, 52, 0, 13, 1), 8'b1010_0001);
        other = {2{first_other, second_other}};
        configure(0, 21.7, 0.0, 0.0, 141);
        configure(1, -3.9, 0.0, 0.0, 142);
        reset_chain();
        write_chain(first_load, second_load);
        clear_monitors();
        wait_searching(search_clocks(first_load));

        foreach (lengths[i]) begin
            shift_bits(1'b0, other, lengths[i], 1'b0, 0, 0, ignored);
            check_unchanged($sformatf("%0d shift clocks", lengths[i]), first_load, second_load);
        end
        shift_bits(1'b0, other, 2 * FRAME, 1'b0, 40, 3, ignored);
        check_unchanged("two frames paused after 40 clocks", first_load, second_load);
        shift_bits(1'b0, other, 2 * FRAME, 1'b0, 57, 1, ignored);
        check_unchanged("two frames paused after 57 clocks", first_load, second_load);
        wait_done("partial frames", 3'b011, search_clocks(first_load));
        check_single_search("partial frames", 0, 1);
        check_single_search("partial frames", 1, 1);
        check_residual("partial frames", 0, 0.0, 0.0, samples_of(first_load), 1'b0, first_residual);
        check_residual("partial frames", 1, 0.0, 0.0, samples_of(second_load), 1'b0, second_residual);

        // a whole frame straight after a short one
        shift_bits(1'b0, other, 55, 1'b0, 0, 0, ignored);
        check_unchanged("short frame after done", first_load, second_load);
        if (done[1:0] !== 2'b11) fail("short frame after done: done fell");
        write_chain(first_other, second_other);
        if (code[0] !== 6'd50 || code[1] !== 6'd13 || tp[0] !== 2'd3 || tp[1] !== 2'd0) begin
            fail($sformatf("whole frame after a short one: code %0d and %0d, tp %0d and %0d", code[0], code[1],
                           tp[0], tp[1]));
        end
        check_unchanged("whole frame after a short one", first_other, second_other);

        // the product channel, alone on its port
        reset_product();
        shift_bits(1'b1, other, FRAME - 1, 1'b0, 0, 0, ignored);
        shift_bits(1'b1, other, FRAME, 1'b0, 30, 2, ignored);
        read_product(product_frame);
        check_frame("product, partial frames", product_frame, frame(151, 8, 4, 16384, 2, 0, 0), ALL_BITS);
        shift_bits(1'b1, other, FRAME, 1'b0, 0, 0, ignored);
        read_product(product_frame);
        check_frame("product, whole frame", product_frame, second_other, LOW_BITS);
    endtask

    // Each whole frame moves one channel's contents one place along the chain, so one frame
    // leaves the first channel's settings in the second, and of three frames the last two stay.
    task automatic test_chain_frames();
        logic [FRAME-1:0] first_load, second_load, third_load, first_frame, second_frame;
        logic [SHIFT_MAX-1:0] ignored;
        first_load = with_mode(frame(9, 2, 4, 30, 1, 0, 0), 8'b0110_1001);
        second_load = with_mode(frame(11, 1, 5, 36, 3, 0, 0), 8'b1001_0110);
        third_load = with_mode(frame(13, 3, 3, 24, 0, 0, 0), 8'b1111_0000);
        configure(0, -30.2, 0.0, 0.0, 151);
        configure(1, 15.5, 0.0, 0.0, 152);
        reset_chain();
        write_chain(first_load, second_load);

        shift_bits(1'b0, {{FRAME{1'b0}}, third_load}, FRAME, 1'b0, 0, 0, ignored);
        read_chain(first_frame, second_frame);
        check_frame("one frame into two channels, first", first_frame, third_load, LOW_BITS);
        check_frame("one frame into two channels, second", second_frame, first_load, LOW_BITS);

        shift_bits(1'b0, {third_load, second_load, first_load}, 3 * FRAME, 1'b0, 0, 0, ignored);
        read_chain(first_frame, second_frame);
        check_frame("three frames, first", first_frame, third_load, LOW_BITS);
        check_frame("three frames, second", second_frame, second_load, LOW_BITS);

        // whole frames split by a pause load twice and end as one chain frame does
        shift_bits(1'b0, {first_load, second_load}, 2 * FRAME, 1'b0, FRAME, 2, ignored);
        clear_monitors();
        read_chain(first_frame, second_frame);
        check_frame("two frames with a pause, first", first_frame, first_load, LOW_BITS);
        check_frame("two frames with a pause, second", second_frame, second_load, LOW_BITS);
        wait_done("chain frames", 3'b011, search_clocks(second_load));
        check_single_search("chain frames", 0, 1);
        check_single_search("chain frames", 1, 1);
    endtask

    // straight after the load that releases force: a new search from the start wait
    task automatic check_release(input string label, input logic [FRAME-1:0] first_load,
                                 input logic [FRAME-1:0] second_load);
        real first_residual, second_residual;
        int released;
        released = cycles;
        check_restarted(label, 0);
        check_restarted(label, 1);
        clear_monitors();
        wait_done(label, 3'b011, search_clocks(first_load));
        check_single_search(label, 0, 1);
        check_single_search(label, 1, 1);
        check_timing(label, 0, first_load, released);
        check_timing(label, 1, second_load, released);
        check_residual(label, 0, 0.0, 0.0, samples_of(first_load), 1'b1, first_residual);
        check_residual(label, 1, 0.0, 0.0, samples_of(second_load), 1'b1, second_residual);
    endtask

    task automatic test_forced_code();
        logic [FRAME-1:0] first_load, second_load, first_frame, second_frame, first_forced, second_forced;
        logic [5:0] first_found, second_found;
        real first_residual, second_residual;
        first_load = frame(9, 2, 4, 30, 2, 0, 0);
        second_load = frame(9, 2, 4, 30, 2, 0, 0);
        search_pair("before forcing", first_load, second_load, 1'b1, 20.2, -33.3, 0.0, 0.0, 41, 1'b1,
                    first_residual, second_residual);
        first_found = code[0];
        second_found = code[1];

        // every forced code over a finished search, which force holds at its start
        clear_monitors();
        for (int forced = 0; forced < 64; forced++) begin
            first_forced = frame(9, 2, 4, 30, 2, forced, 1);
            second_forced = frame(9, 2, 4, 30, 2, 63 - forced, 1);
            write_chain(first_forced, second_forced);
            if (code[0] !== 6'(forced) || code[1] !== 6'(63 - forced) || half[1:0] !== 2'b00 ||
                done[1:0] !== 2'b00) begin
                fail($sformatf("forced %0d and %0d: code %0d and %0d, half %b, done %b", forced, 63 - forced,
                               code[0], code[1], half[1:0], done[1:0]));
            end
            read_chain(first_frame, second_frame);
            check_frame("forced, first", first_frame, first_forced, ALL_BITS);
            check_frame("forced, second", second_frame, second_forced, ALL_BITS);
        end
        if (starts[0] != 0 || starts[1] != 0 || drops[0] != 1 || drops[1] != 1) begin
            fail($sformatf("forcing after done: half rose %0d and %0d times, done fell %0d and %0d times",
                           starts[0], starts[1], drops[0], drops[1]));
        end
        write_chain(first_load, second_load);
        check_release("force released after done", first_load, second_load);
        if (code[0] !== first_found || code[1] !== second_found) begin
            fail($sformatf("force released after done: code %0d and %0d, found before %0d and %0d", code[0],
                           code[1], first_found, second_found));
        end

        // force in the middle of a search, 31 samples two clocks apart so that a frame fits
        first_load = frame(31, 2, 4, 30, 2, 0, 0);
        second_load = frame(31, 2, 4, 30, 2, 0, 0);
        configure(0, -14.6, 0.0, 0.0, 45);
        configure(1, 29.9, 0.0, 0.0, 46);
        reset_chain();
        write_chain(first_load, second_load);
        clear_monitors();
        wait_searching(search_clocks(first_load));
        write_chain(first_load | frame(0, 0, 0, 0, 0, 21, 1), second_load | frame(0, 0, 0, 0, 0, 42, 1));
        if (code[0] !== 6'd21 || code[1] !== 6'd42 || half[1:0] !== 2'b00 || done[1:0] !== 2'b00) begin
            fail($sformatf("forced during the search: code %0d and %0d, half %b, done %b", code[0], code[1],
                           half[1:0], done[1:0]));
        end
        repeat (search_clocks(first_load)) @(posedge clk);
        #1;
        if (starts[0] != 1 || starts[1] != 1 || aborts[0] != 1 || aborts[1] != 1 || done[1:0] !== 2'b00) begin
            fail($sformatf("forced during the search: %0d and %0d starts, %0d and %0d cut short, done %b",
                           starts[0], starts[1], aborts[0], aborts[1], done[1:0]));
        end
        write_chain(first_load, second_load);
        check_release("force released during the search", first_load, second_load);

        // peaking code 1 restarts the search under force, and the release changes only bits 40:34.
        // The forced 63 trips the first channel on every trial, the forced 0 never trips the second.
        configure(0, 10.0, 0.0, 0.0, 43);
        configure(1, -10.0, 0.0, 0.0, 44);
        reset_chain();
        first_forced = frame(9, 2, 4, 30, 1, 63, 1);
        second_forced = frame(9, 2, 4, 30, 1, 0, 1);
        write_chain(first_forced, second_forced);
        clear_monitors();
        repeat (search_clocks(first_forced)) @(posedge clk);
        #1;
        if (starts[0] != 0 || starts[1] != 0 || code[0] !== 6'd63 || code[1] !== 6'd0 ||
            done[1:0] !== 2'b00) begin
            fail($sformatf("forced search: half rose %0d and %0d times, code %0d and %0d, done %b", starts[0],
                           starts[1], code[0], code[1], done[1:0]));
        end
        read_chain(first_frame, second_frame);
        check_frame("forced search, first", first_frame, first_forced, ALL_BITS);
        check_frame("forced search, second", second_frame, second_forced, ALL_BITS);
        first_load = frame(9, 2, 4, 30, 1, 0, 0);
        write_chain(first_load, first_load);
        check_release("forced search released", first_load, first_load);
        if (tp[0] !== 2'd1 || tp[1] !== 2'd1) begin
            fail($sformatf("forced search released: tp %0d and %0d", tp[0], tp[1]));
        end
    endtask

    // noiseless, one sample a bit, over the whole range and beyond
    task automatic test_sweep();
        logic [FRAME-1:0] sweep;
        real offset, first_residual, second_residual;
        int searches, earlier;
        sweep = frame(1, 1, 2, 4, 2, 0, 0);
        searches = 0;
        earlier = failures;
        for (int step = -264; step <= 264; step++) begin
            offset = step * 0.25;
            search_pair("sweep", sweep, sweep, 1'b1, offset, -0.97 * offset - 0.3, 0.0, 0.0, 51, 1'b0,
                        first_residual, second_residual);
            searches += 2;
        end
        $display("sweep: %0d searches, %0d failures", searches, failures - earlier);
    endtask

    // offset beyond the range on the first channel, the opposite on the second
    task automatic search_beyond(input real offset);
        logic [FRAME-1:0] sweep;
        real first_residual, second_residual;
        sweep = frame(1, 1, 2, 4, 2, 0, 0);
        search_pair("beyond the range", sweep, sweep, 1'b1, offset, -offset, 0.0, 0.0, 61, 1'b1,
                    first_residual, second_residual);
        if (code[0] !== (offset > 0.0 ? 6'd63 : 6'd0) || code[1] !== (offset > 0.0 ? 6'd0 : 6'd63)) begin
            fail($sformatf("offsets %0.1f and %0.1f a: codes %0d and %0d", offset, -offset, code[0], code[1]));
        end
    endtask

    task automatic test_sweep_ends();
        search_beyond(64.5);
        search_beyond(-64.0);
        search_beyond(70.0);
        search_beyond(-70.0);
        search_beyond(100.0);
        search_beyond(-100.0);
        search_beyond(1000.0);
        search_beyond(-1000.0);
    endtask

    // zero in the interval and start fields counts as 1, a settling wait below 2 as 2
    task automatic test_zero_fields();
        logic [FRAME-1:0] zeros, first_frame, second_frame;
        real first_residual, second_residual;
        zeros = frame(1, 0, 2, 0, 2, 0, 0);
        search_pair("zero fields", zeros, zeros, 1'b1, 5.3, -20.1, 0.0, 0.0, 65, 1'b1, first_residual,
                    second_residual);
        search_pair("settling wait of 1", frame(1, 1, 1, 4, 2, 0, 0), frame(1, 1, 1, 4, 2, 0, 0), 1'b1, -8.9,
                    44.2, 0.0, 0.0, 66, 1'b1, first_residual, second_residual);

        // a frame of zeros, as a controller that reads by shifting in zeros leaves, searches with
        // one sample
        search_pair("frame of zeros", '0, '0, 1'b1, 14.8, -37.6, 0.0, 0.0, 67, 1'b1, first_residual,
                    second_residual);
        if (tp[0] !== 2'd0 || tp[1] !== 2'd0) fail($sformatf("frame of zeros: tp %0d and %0d", tp[0], tp[1]));
        read_chain(first_frame, second_frame);
        check_frame("frame of zeros, first", first_frame, with_found('0, code[0], 1'b1), ALL_BITS);
        check_frame("frame of zeros, second", second_frame, with_found('0, code[1], 1'b1), ALL_BITS);
    endtask

    // every residual within its allowance, and their mean near zero
    task automatic test_noise(input string label, input logic [FRAME-1:0] settings, input real sigma,
                              input real hysteresis, input int runs, input int seed);
        real first_offset, second_offset, first_residual, second_residual, sum, squares, mean, deviation;
        int offset_seed, count;
        offset_seed = seed;
        sum = 0.0;
        squares = 0.0;
        count = 0;
        for (int run = 0; run < runs; run++) begin
            // draw into variables: Icarus does not advance a seed passed inside a task argument
            first_offset = $dist_uniform(offset_seed, -55000, 55000) / 1000.0;
            second_offset = $dist_uniform(offset_seed, -55000, 55000) / 1000.0;
            search_pair(label, settings, settings, 1'b1, first_offset, second_offset, sigma, hysteresis,
                        seed + 2 * run, 1'b0, first_residual, second_residual);
            sum += first_residual + second_residual;
            squares += first_residual * first_residual + second_residual * second_residual;
            count += 2;
        end
        mean = sum / count;
        deviation = $sqrt((squares - sum * mean) / (count - 1));
        if (mean > 4.0 * deviation / $sqrt(count) || mean < -4.0 * deviation / $sqrt(count)) begin
            fail($sformatf("%s: mean residual %0.3f a over %0d searches, deviation %0.3f a", label, mean, count,
                           deviation));
        end else begin
            $display("ok   %s: mean residual %0.3f a over %0d searches, deviation %0.3f a", label, mean, count,
                     deviation);
        end
    endtask

    // the product's reset values, with the shaper noise of silicon
    task automatic test_product(input real offset, input int seed);
        logic [FRAME-1:0] product_frame, product_default;
        real residual;
        int released;
        product_default = frame(151, 8, 4, 16384, 2, 0, 0);
        configure(2, offset, SILICON_NOISE, 0.0, seed);
        reset_product();
        released = cycles;
        wait_done("product", 3'b100, search_clocks(product_default));
        check_single_search("product", 2, 1);
        check_timing("product", 2, product_default, released);
        check_residual("product", 2, SILICON_NOISE, 0.0, 151, 1'b1, residual);
        if (tp[2] !== 2'd2) fail($sformatf("product: tp %0d", tp[2]));
        check_mode_outputs("product", 2, 1'b1, 1'b1, 1'b0, 2'd1);
        read_product(product_frame);
        check_frame("product", product_frame, with_found(product_default, code[2], 1'b1), ALL_BITS);
    endtask

    initial begin
        test_reset_values();
        test_default_search();
        test_loaded_settings();
        test_rewrite();
        test_peaking_codes();
        test_forced_code();
        test_mode_byte();
        test_gate_rules();
        test_partial_frames();
        test_chain_frames();
        test_sweep();
        test_sweep_ends();
        test_zero_fields();
        test_noise("three samples", frame(3, 1, 4, 4, 2, 0, 0), 2.0, 0.0, 40, 71);
        test_noise("hysteresis", frame(5, 1, 4, 4, 2, 0, 0), 0.5, 1.0, 20, 81);
        test_noise("defaults", frame(151, 8, 4, 4, 2, 0, 0), 3.0, 0.0, 6, 91);
        test_product(23.4, 101);
        test_product(-47.9, 102);
        test_product(3.3, 103);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
