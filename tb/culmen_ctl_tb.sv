// Self-checking testbench of culmen_ctl against its own model of the register

`timescale 1ns / 1ps

module culmen_ctl_tb;

    localparam real PERIOD_NS = 100.0;
    localparam int RANDOM_CYCLES = 4000;
    localparam logic [3:0] MODEL_TRIM_RESET = 4'd8;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       ld = 1'b0;
    logic       ld_gain = 1'b0;
    logic [3:0] d_trim1 = 4'd0;
    logic [3:0] d_trim2 = 4'd0;
    logic       d_tsel = 1'b0;
    logic       d_ten = 1'b0;
    logic [1:0] d_gain = 2'd0;
    wire  [3:0] trim1;
    wire  [3:0] trim2;
    wire        tsel;
    wire        ten;
    wire  [1:0] gain;

    culmen_ctl dut (
        .clk(clk), .rst_n(rst_n), .ld(ld), .ld_gain(ld_gain),
        .d_trim1(d_trim1), .d_trim2(d_trim2), .d_tsel(d_tsel), .d_ten(d_ten), .d_gain(d_gain),
        .trim1(trim1), .trim2(trim2), .tsel(tsel), .ten(ten), .gain(gain)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // reference model
    logic [3:0] model_trim1;
    logic [3:0] model_trim2;
    logic       model_tsel;
    logic       model_ten;
    logic [1:0] model_gain;
    bit         model_known = 0;

    task automatic model_reset();
        model_trim1 = MODEL_TRIM_RESET;
        model_trim2 = MODEL_TRIM_RESET;
        model_tsel = 0;
        model_ten = 0;
        model_gain = 2'd0;
        model_known = 1;
    endtask

    always @(posedge clk) begin
        if (rst_n === 1'b1 && model_known) begin
            if (ld === 1'b1) begin
                model_trim1 = d_trim1;
                model_trim2 = d_trim2;
                model_tsel = d_tsel;
                model_ten = d_ten;
            end
            if (ld_gain === 1'b1) model_gain = d_gain;
        end
    end

    always @(negedge rst_n) model_reset();

    // checks
    int checks = 0;
    int failures = 0;
    int x_outputs = 0;
    bit reset_seen = 0;

    task automatic check(string where);
        checks++;
        if (trim1 !== model_trim1 || trim2 !== model_trim2 ||
            tsel !== model_tsel || ten !== model_ten || gain !== model_gain) begin
            failures++;
            if (failures <= 10)
                $display("FAIL %s at %0t: trim1 %b/%b trim2 %b/%b tsel %b/%b ten %b/%b gain %b/%b (dut/model)",
                         where, $time, trim1, model_trim1, trim2, model_trim2,
                         tsel, model_tsel, ten, model_ten, gain, model_gain);
        end
    endtask

    // Directed cases also compare against literal values, so that a model that follows
    // the register into the same mistake is still caught.
    task automatic expect_state(string where, logic [3:0] t1, logic [3:0] t2, logic sel,
                                logic en, logic [1:0] step);
        checks++;
        if (trim1 !== t1 || trim2 !== t2 || tsel !== sel || ten !== en || gain !== step) begin
            failures++;
            if (failures <= 10)
                $display("FAIL %s at %0t: trim1 %b/%b trim2 %b/%b tsel %b/%b ten %b/%b gain %b/%b (dut/expected)",
                         where, $time, trim1, t1, trim2, t2, tsel, sel, ten, en, gain, step);
        end
    endtask

    // X or Z on any output, counted once a cycle from the first reset on. Icarus 13 gives
    // $isunknown of a concatenation as 1 even when every bit is known, so we reduce with
    // XOR, which is X as soon as one bit is X or Z.
    always @(negedge clk) begin
        if (reset_seen && (^{trim1, trim2, tsel, ten, gain}) === 1'bx) begin
            x_outputs++;
            if (x_outputs <= 10)
                $display("UNKNOWN output at %0t: %b %b %b %b %b", $time, trim1, trim2, tsel, ten, gain);
        end
    end

    // Check every cycle 1 ns after the rising edge, once the model knows the state.
    always @(posedge clk) begin
        #1;
        if (model_known) check("after clock");
    end

    // stimulus helpers: inputs change on the falling edge, away from the register's edge
    int seed = 20251;

    task automatic drive(logic load, logic load_gain, logic [3:0] t1, logic [3:0] t2,
                         logic sel, logic en, logic [1:0] step);
        ld = load;
        ld_gain = load_gain;
        d_trim1 = t1;
        d_trim2 = t2;
        d_tsel = sel;
        d_ten = en;
        d_gain = step;
    endtask

    task automatic drive_random(int load_percent);
        logic [11:0] word;
        word = $random(seed);
        drive(($unsigned($random(seed)) % 100) < load_percent,
              ($unsigned($random(seed)) % 100) < load_percent,
              word[3:0], word[7:4], word[8], word[9], word[11:10]);
    endtask

    // Reset falls a quarter period after the falling edge and is checked before the next
    // rising edge, so the asynchronous path is seen on its own. The strobes keep their
    // levels unless load_during drives both high every cycle of the reset.
    task automatic assert_reset(int cycles, logic load_during);
        @(negedge clk);
        #(PERIOD_NS / 4);
        rst_n = 0;
        reset_seen = 1;
        #1;
        check("reset asserted");
        expect_state("reset asserted", 4'b1000, 4'b1000, 0, 0, 2'b00);
        repeat (cycles) begin
            @(negedge clk);
            if (load_during) drive_random(100);
        end
        rst_n = 1;
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // power-up with the register unknown, then the first reset with both strobes high
        drive(0, 0, 4'd5, 4'd10, 1, 1, 2'd3);
        repeat (2) @(negedge clk);
        assert_reset(3, 1);

        // a known word on both strobes
        @(negedge clk);
        drive(1, 1, 4'd7, 4'd9, 1, 0, 2'd2);
        @(negedge clk);
        expect_state("both strobes", 4'd7, 4'd9, 1, 0, 2'd2);

        // every code in each field on ld alone, d_gain at the complement of the held step
        for (int code = 0; code < 16; code++) begin
            drive(1, 0, code[3:0], 4'd15 - code[3:0], code[0], code[1], 2'd1);
            @(negedge clk);
            expect_state("ld alone", code[3:0], 4'd15 - code[3:0], code[0], code[1], 2'd2);
            drive(0, 0, ~code[3:0], code[3:0], ~code[0], ~code[1], ~code[3:2]);
            @(negedge clk);
            expect_state("held after ld", code[3:0], 4'd15 - code[3:0], code[0], code[1], 2'd2);
        end

        // every gain step from every other on ld_gain alone, the trim pins at other codes
        @(negedge clk);
        drive(1, 0, 4'd6, 4'd11, 0, 1, 2'd0);
        for (int from = 0; from < 4; from++) begin
            for (int to = 0; to < 4; to++) begin
                @(negedge clk);
                drive(0, 1, 4'd9, 4'd4, 1, 0, from[1:0]);
                @(negedge clk);
                drive(0, 1, 4'd9, 4'd4, 1, 0, to[1:0]);
                @(negedge clk);
                expect_state("ld_gain alone", 4'd6, 4'd11, 0, 1, to[1:0]);
                drive(0, 0, 4'd9, 4'd4, 1, 0, ~to[1:0]);
                @(negedge clk);
                expect_state("held after ld_gain", 4'd6, 4'd11, 0, 1, to[1:0]);
            end
        end

        // both strobes in one cycle, every field changing at once
        for (int code = 0; code < 16; code++) begin
            drive(1, 1, ~code[3:0], code[3:0], code[2], ~code[2], code[1:0]);
            @(negedge clk);
            expect_state("both strobes", ~code[3:0], code[3:0], code[2], ~code[2], code[1:0]);
        end

        // holds with both strobes low while the data pins move
        drive(1, 1, 4'd3, 4'd12, 1, 1, 2'd2);
        repeat (32) begin
            @(negedge clk);
            drive_random(0);
        end
        expect_state("held", 4'd3, 4'd12, 1, 1, 2'd2);

        // Reset between loads with the strobes low; then one strobe at a time from reset.
        drive(1, 1, 4'd14, 4'd2, 1, 1, 2'd3);
        @(negedge clk);
        drive(0, 0, 4'd0, 4'd0, 0, 0, 2'd0);
        assert_reset(2, 0);
        @(negedge clk);
        expect_state("after reset", 4'b1000, 4'b1000, 0, 0, 2'b00);
        drive(0, 1, 4'd5, 4'd5, 1, 1, 2'd3);
        @(negedge clk);
        expect_state("ld_gain after reset", 4'b1000, 4'b1000, 0, 0, 2'd3);
        drive(1, 0, 4'd5, 4'd10, 1, 1, 2'd1);
        @(negedge clk);
        expect_state("ld after reset", 4'd5, 4'd10, 1, 1, 2'd3);

        // reset mid-run from a loaded state, both strobes high throughout
        drive(1, 1, 4'd15, 4'd1, 1, 1, 2'd3);
        assert_reset(2, 1);
        @(negedge clk);
        drive(0, 0, 4'd0, 4'd0, 0, 0, 2'd0);
        repeat (4) @(negedge clk);

        // random loads on either strobe, holds and resets
        for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
            @(negedge clk);
            drive_random(50);
            if (($unsigned($random(seed)) % 64) == 0)
                assert_reset(1 + $unsigned($random(seed)) % 3, $random(seed) & 1);
        end

        @(negedge clk);
        @(negedge clk);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("x_outputs = %0d", x_outputs);
        $finish;
    end

endmodule
