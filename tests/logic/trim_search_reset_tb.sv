`timescale 1ns / 1ps

module trim_search_reset_tb;

    parameter int START = 40;
    parameter int CLOCK_LIMIT = 200000;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic hit = 1'b0;
    logic cfg_shift = 1'b0;
    logic cfg_in = 1'b0;
    logic cfg_out;
    logic [5:0] code;
    logic half, done;
    logic [1:0] tp, delay;
    logic counting, gate_enable, blr_enable;

    logic checking = 1'b0;
    logic [55:0] frame = {7'd0, 8'b0000_1011, 1'b0, 6'd0, 2'd1, 16'(START), 4'd4, 4'd1, 8'd3};
    int unknown_outputs = 0;
    int cycles = 0;

    trim_search #(
        .START_CYCLES(START)
    ) dut (
        .clk(clk),
        .rst_n(rst_n),
        .hit(hit),
        .cfg_shift(cfg_shift),
        .cfg_in(cfg_in),
        .cfg_out(cfg_out),
        .code(code),
        .half(half),
        .done(done),
        .tp(tp),
        .counting(counting),
        .gate_enable(gate_enable),
        .blr_enable(blr_enable),
        .delay(delay)
    );

    always #250 clk = ~clk;

    always @(posedge clk) begin
        cycles++;
        if (cycles > CLOCK_LIMIT) begin
            $fatal(1, "reset test still running after %0d clocks", CLOCK_LIMIT);
        end
    end

    // one count for every output found unknown at a check
    task automatic check_outputs(input string where);
        if ($isunknown(code)) begin
            $display("FAIL %s: code %b", where, code);
            unknown_outputs++;
        end
        if ($isunknown(half)) begin
            $display("FAIL %s: half %b", where, half);
            unknown_outputs++;
        end
        if ($isunknown(done)) begin
            $display("FAIL %s: done %b", where, done);
            unknown_outputs++;
        end
        if ($isunknown(tp)) begin
            $display("FAIL %s: tp %b", where, tp);
            unknown_outputs++;
        end
        if ($isunknown(cfg_out)) begin
            $display("FAIL %s: cfg_out %b", where, cfg_out);
            unknown_outputs++;
        end
        if ($isunknown({counting, gate_enable, blr_enable, delay})) begin
            $display("FAIL %s: counting %b gate_enable %b blr_enable %b delay %b", where, counting, gate_enable,
                     blr_enable, delay);
            unknown_outputs++;
        end
    endtask

    // every clock once reset has been asserted, and a quarter period after it
    always @(posedge clk) begin
        #100;
        if (checking) check_outputs($sformatf("clock %0d", cycles));
    end

    always @(negedge rst_n) begin
        #100;
        checking = 1'b1;
        check_outputs("reset asserted");
    end

    // a comparator with no offset and no noise: hit while the code overshoots mid-scale
    function automatic logic comparator(input logic [5:0] dac_code, input logic dac_half);
        return (31.5 - dac_code + (dac_half ? 0.25 : -0.25)) < 0.0;
    endfunction

    task automatic run_to_done(input string label);
        int count;
        count = 0;
        while (done !== 1'b1 && count < START + 6 * (4 + 151 * 8 + 3) + 20) begin
            @(negedge clk);
            hit = comparator(code, half);
            count++;
        end
        if (done !== 1'b1) $fatal(1, "%s: no done", label);
        repeat (20) @(negedge clk);
    endtask

    initial begin
        // known inputs, then reset
        repeat (3) @(negedge clk);
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        run_to_done("known inputs");

        // hit unknown and then floating ahead of the synchroniser, through reset and the start wait
        hit = 1'bx;
        cfg_in = 1'bx;
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (START / 2) @(negedge clk);
        hit = 1'bz;
        repeat (START / 4) @(negedge clk);
        cfg_in = 1'b0;
        run_to_done("hit unknown until the search");

        // reset in the middle of a frame, released with the shift line still high, after which
        // a whole frame (three samples, the short start wait, peaking code 1, BLR on, delay code 2)
        // is shifted in
        repeat (5) @(negedge clk);
        cfg_shift = 1'b1;
        for (int i = 0; i < 20; i++) begin
            cfg_in = i[0];
            @(negedge clk);
        end
        hit = 1'bx;
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        hit = 1'b0;
        rst_n = 1'b1;
        for (int i = 0; i < 56; i++) begin
            cfg_in = frame[i];
            @(negedge clk);
        end
        cfg_shift = 1'b0;
        cfg_in = 1'b0;
        run_to_done("reset while shifting");
        if (tp !== 2'd1 || blr_enable !== 1'b1 || delay !== 2'd2 || gate_enable !== 1'b1) begin
            $fatal(1, "reset while shifting: tp %b blr_enable %b delay %b gate_enable %b after the frame", tp,
                   blr_enable, delay, gate_enable);
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
