`timescale 1ns/1ps

module sar_logic_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       speed = 1'b1;
    logic       cmp;
    logic [9:0] d, code;
    logic       sample, strobe_en, slow, balance_en, done;

    int         level = 300;
    int         failures = 0;
    int         passes = 0;
    int         strobes, dones;
    int         pulses = 0;
    time        release_time;
    real        half_period = 83.333;

    sar_logic dut (.*);

    always #(half_period) clk = ~clk;

    // ideal comparator: the input lies above the trial level
    assign cmp = level >= d;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passes++;
        end else begin
            failures++;
            $display("FAIL %0t: %s", $time, what);
        end
    endtask

    // the level is set between frames, so the next done carries it
    task automatic expect_code(input int value);
        level = value;
        @(posedge done);
        @(negedge clk);
        check(code == 10'(value), $sformatf("code %0d, expected %0d", code, value));
    endtask

    // a change to slow mode withholds done for the frame it abandons and one whole frame, a
    // change to fast mode for seven whole frames while the reference settles
    task automatic expect_no_done(input int cycles, input string mode);
        dones = 0;
        repeat (cycles) begin
            @(posedge clk);
            if (done) dones++;
        end
        check(dones == 0, $sformatf("%0d done pulses in the frame after a change to %s", dones, mode));
    endtask

    // sampler and strobe timing of one frame
    task automatic measure_frame(input int cycles);
        time rise_time;
        @(negedge sample);
        check(clk == 1'b0, "sample did not fall on a falling clock edge");
        strobes = 0;
        while (!sample) begin
            @(negedge clk or posedge sample);
            if (!sample && !clk && strobe_en) strobes++;
        end
        rise_time = $time;
        check(clk == 1'b1, "sample did not rise on a rising clock edge");
        check(strobes == 10, $sformatf("%0d strobes in a frame, expected 10", strobes));
        check(d == 0, "DAC not at code 0 while tracking");
        @(negedge sample);
        check(($time - rise_time) > (cycles - 11) * 2 * half_period,
              $sformatf("track of %0t ns is short", $time - rise_time));
    endtask

    // balance_en: high through reset and start-up, falling as the first track starts
    task automatic check_startup_balance(input string when);
        realtime release_time = $realtime;
        check(balance_en == 1'b1, {"balance_en low at the release of reset ", when});
        @(negedge balance_en);
        check(clk == 1'b1, {"balance_en did not fall on a rising clock edge ", when});
        check($realtime - release_time > 4 * half_period && $realtime - release_time <= 6 * half_period,
              $sformatf("balance_en fell %0.1f ns after the release of reset %s", $realtime - release_time, when));
        #1 check(sample == 1'b1, {"balance_en fell before tracking started ", when});
    endtask

    // one pulse in the high phase of the track's last cycle, which ends with the hold unless a
    // change of speed cancels it
    task automatic check_balance_pulse(input realtime track_time, input int cycles, input bit hold,
                                       input string when);
        realtime rise_time;
        #1 check(balance_en == 1'b0, {"balance_en high as tracking starts ", when});
        @(posedge balance_en);
        rise_time = $realtime;
        check(clk == 1'b1, {"balance_en did not rise on a rising clock edge ", when});
        check(rise_time - track_time > (2 * (cycles - 11) - 1) * half_period
              && rise_time - track_time < (2 * (cycles - 11) + 1) * half_period,
              $sformatf("balance_en rose %0.1f ns after tracking started %s, expected %0d cycles",
                        rise_time - track_time, when, cycles - 11));
        check(sample == 1'b1 && d == 0, {"balance_en rose outside the track at code 0 ", when});
        @(negedge balance_en);
        check(clk == 1'b0, {"balance_en did not fall on a falling clock edge ", when});
        check($realtime - rise_time < half_period + 1,
              $sformatf("balance_en high for %0.1f ns %s", $realtime - rise_time, when));
        #1;
        if (hold)
            check(sample == 1'b0, {"no hold as balance_en fell ", when});
        else
            check(sample == 1'b1, {"a hold although a change of speed cancelled it ", when});
    endtask

    task automatic measure_balance(input int cycles, input string when);
        @(posedge sample);
        check_balance_pulse($realtime, cycles, 1'b1, when);
    endtask

    // at most one balance pulse in each frame, and only while the DAC is at code 0
    always @(posedge balance_en)
        if (rst_n === 1'b1)
            check(sample == 1'b1 && d == 0, "balance_en rose outside the track at code 0");

    always @(posedge sample)
        pulses = 0;

    always @(posedge balance_en) begin
        if (rst_n === 1'b1) begin
            pulses++;
            if (pulses > 1)
                check(0, "two balance pulses in one track");
        end
    end

    initial begin
        // reset: sampler held, no done in the first frame
        repeat (5) @(posedge clk);
        check(sample == 1'b0, "sampler tracks during reset");
        check(strobe_en == 1'b0, "strobe enabled during reset");
        check(done == 1'b0, "done during reset");
        check(balance_en == 1'b1, "balance_en low during reset");
        #7 rst_n = 1'b1;

        fork
            begin : first_frame
                @(posedge done);
                check(0, "done before the first whole frame");
            end
            begin
                check_startup_balance("in fast mode");
                check_balance_pulse($realtime - 1, 12, 1'b1, "in the first fast frame");
            end
        join_any
        disable first_frame;

        // fast frames
        measure_balance(12, "in fast mode");
        measure_frame(12);
        expect_code(300);
        expect_code(0);
        expect_code(1023);
        expect_code(512);
        expect_code(511);
        check(slow == 1'b0, "slow raised in fast mode");

        // fast to slow, mid frame
        @(posedge strobe_en);
        repeat (3) @(posedge clk);
        speed = 1'b0;
        level = 77;
        fork
            expect_no_done(30 + 3, "slow");
            measure_balance(30, "after a change to slow mode");
        join
        check(slow == 1'b1, "slow not raised after the change");
        half_period = 333.333;
        measure_frame(30);
        expect_code(77);
        measure_balance(30, "in slow mode");
        expect_code(900);

        // slow to fast, mid frame
        @(posedge strobe_en);
        repeat (5) @(posedge clk);
        speed = 1'b1;
        half_period = 83.333;
        fork
            expect_no_done(7 * 12 + 3, "fast");
            measure_balance(12, "after a change to fast mode");
        join
        check(slow == 1'b0, "slow still raised after the change");
        expect_code(640);

        // fast to slow, acted on in the last track cycle: balance_en still falls with the
        // clock, the hold is cancelled and the slow track follows
        @(posedge strobe_en);
        repeat (9) @(posedge clk);
        #10 speed = 1'b0;
        @(posedge sample);
        check_balance_pulse($realtime, 12, 1'b0, "when a change cancels the hold");
        pulses = 0;
        @(posedge clk);
        #1 check(slow == 1'b1, "slow not raised after a change in the last track cycle");
        check_balance_pulse($realtime - 1, 30, 1'b1, "after a change in the last track cycle");

        // reset in slow mode: the pin's mode is taken before the first frame, which then
        // gives its done without a withheld frame
        rst_n = 1'b0;
        speed = 1'b0;
        half_period = 333.333;
        level = 333;
        repeat (3) @(posedge clk);
        check(balance_en == 1'b1, "balance_en low during reset in slow mode");
        #7 rst_n = 1'b1;
        release_time = $time;
        fork
            begin
                check_startup_balance("in slow mode");
                check_balance_pulse($realtime - 1, 30, 1'b1, "in the first slow frame");
            end
        join_none
        begin
            @(posedge done);
            check(slow == 1'b1, "slow not raised after a reset in slow mode");
            check($time - release_time < (3 + 30 + 2) * 2 * half_period,
                  $sformatf("first done %0t ns after a reset in slow mode", $time - release_time));
            @(negedge clk);
            check(code == 10'd333, $sformatf("code %0d after a reset in slow mode, expected 333", code));
        end

        $display("%0d passed, %0d failed", passes, failures);
        $finish;
    end

    initial begin
        #2_000_000;
        $display("FAIL: time-out");
        $display("0 passed, 1 failed");
        $finish;
    end

endmodule
