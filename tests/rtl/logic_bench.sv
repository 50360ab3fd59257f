`timescale 1ns/1ps

module logic_bench;

    localparam real FastHalf = 250.0 / 3.0;
    localparam real SlowHalf = 1000.0 / 3.0;
    localparam int Segments = 40;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       speed = 1'b1;
    real        vin = 0.0;
    logic [9:0] d, code;
    logic       sample, strobe_en, slow, balance_en, done, cmp;
    int         holds;

    filadder_model converter (.*);

    real        half_period = FastHalf;
    integer     seed;
    int         failures = 0;
    int         codes_checked = 0;
    int         frame_cycle = 0;
    int         idle_cycles = 0;
    int         to_slow = 0, to_fast = 0, resets_fast = 0, resets_slow = 0;

    // the last held input and whether its conversion may raise done
    bit         pending = 1'b0;
    bit         pending_valid = 1'b0;
    real        held = 0.0;
    int         withheld = 0;
    bit         steady = 1'b0;
    bit         held_since_reset = 1'b0;
    int         edges_since_release = 0;
    int         sync_edges = 0;
    bit         change_due = 1'b0;
    int         startup_changes = 0;

    always #(half_period) clk = ~clk;

    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("FAIL %0.1f ns: %s", $realtime, what);
    endtask

    function automatic int random_below(input int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    // the SAR search of the noise-free model: the same comparison, made bit by bit
    function automatic int expected_code(input real value);
        int result = 0;
        int trial;
        real level;
        for (int k = 9; k >= 0; k--) begin
            trial = result | (1 << k);
            level = converter.level[trial];
            if (value - level - converter.offset_at(converter.cm_span * level / converter.vref) >= 0.0)
                result = trial;
        end
        return result;
    endfunction

    function automatic real random_input();
        int choice = random_below(16);
        if (choice == 0)
            return 0.0;
        if (choice == 1)
            return converter.vref;
        if (choice == 2)
            return converter.level[random_below(1024)];
        return -0.02 + (converter.vref + 0.04) * random_below(1 << 20) / real'(1 << 20);
    endfunction

    // a new input while the sampler tracks
    always @(posedge sample) begin
        if (steady && frame_cycle != 10)
            fail($sformatf("tracking starts in cycle %0d", frame_cycle));
        vin = random_input();
    end

    // hold: the last input must have had its done if it was due one
    always @(negedge sample) begin
        if (rst_n === 1'b1) begin
            if (pending && pending_valid)
                fail($sformatf("no done for the input %.6f V held before", held));
            if (steady && frame_cycle != (speed ? 11 : 29))
                fail($sformatf("hold after cycle %0d of a %s frame", frame_cycle, speed ? "fast" : "slow"));
            steady = 1'b1;
            held_since_reset = 1'b1;
            held = vin;
            pending = 1'b1;
            pending_valid = withheld == 0;
            if (withheld > 0)
                withheld--;
            frame_cycle = -1;
            idle_cycles = 0;
        end
    end

    always @(posedge clk) begin
        frame_cycle++;
        idle_cycles++;
        if (idle_cycles > 100) begin
            fail("no hold for 100 cycles");
            $display("codes_checked = %0d", codes_checked);
            $display("failures = %0d", failures);
            $finish;
        end
    end

    // done and the code, read in the middle of the cycle
    always @(negedge clk) begin
        // vvp 13 can give $isunknown of a concatenation as true for known bits, so reduce instead
        if (^{d, sample, strobe_en, slow, balance_en, code, done} === 1'bx)
            fail($sformatf("an output of sar_logic is unknown: d %b sample %b strobe_en %b slow %b balance_en %b code %b done %b",
                           d, sample, strobe_en, slow, balance_en, code, done));
        if (strobe_en === 1'b1 && !(held_since_reset && frame_cycle >= 0 && frame_cycle <= 9))
            fail($sformatf("strobe in cycle %0d %s", frame_cycle, held_since_reset ? "after a hold" : "before the first hold"));
        if (sample === 1'b1 && d !== '0)
            fail($sformatf("the DAC is at code %0d while the sampler tracks", d));
        if (done === 1'b1) begin
            if (!pending) begin
                fail("done with no input held since reset, the last change or the last done");
            end else if (!pending_valid) begin
                fail("done in a frame withheld after a change of speed");
            end else begin
                codes_checked++;
                if (code !== 10'(expected_code(held)))
                    fail($sformatf("code %0d for %.6f V, expected %0d", code, held, expected_code(held)));
            end
            pending = 1'b0;
        end
    end

    task automatic check_mode(input string when);
        if (slow !== !speed)
            fail($sformatf("slow is %b with speed %b %s", slow, speed, when));
    endtask

    // the speed pin reaches the logic through two flip-flops, and the logic acts on a change at
    // the edge after that, unless the change is still taken as the mode of the first frame
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            edges_since_release = 0;
            sync_edges = 0;
            change_due = 1'b0;
        end else begin
            edges_since_release++;
            if (change_due) begin
                change_due = 1'b0;
                pending = 1'b0;
                steady = 1'b0;
                withheld = speed ? 7 : 1;
                if (speed) to_fast++; else to_slow++;
            end
            if (sync_edges > 0) begin
                sync_edges--;
                if (sync_edges == 0) begin
                    if (edges_since_release >= 3)
                        change_due = 1'b1;
                    else
                        startup_changes++;
                end
            end
        end
    end

    task automatic toggle_speed();
        #(half_period / 3);
        speed = !speed;
        steady = 1'b0;
        sync_edges = 2;
        half_period = speed ? FastHalf : SlowHalf;
        repeat (3) @(posedge clk);
        #1 check_mode("three cycles after a change");
    endtask

    // at a random cycle of a frame
    task automatic change_speed();
        wait (sync_edges == 0 && !change_due);
        repeat (1 + random_below(speed ? 12 : 30)) @(posedge clk);
        toggle_speed();
    endtask

    // at any point of a frame, with the speed pin of the next mode
    task automatic reset_mid_frame();
        #(random_below(1000) / 1000.0 * (speed ? 24.0 : 60.0) * half_period);
        if (slow === 1'b1) resets_slow++; else resets_fast++;
        rst_n = 1'b0;
        pending = 1'b0;
        steady = 1'b0;
        held_since_reset = 1'b0;
        withheld = 0;
        #1;
        if (done !== 1'b0 || sample !== 1'b0 || strobe_en !== 1'b0 || d !== '0 || balance_en !== 1'b1)
            fail($sformatf("in reset done %b sample %b strobe_en %b d %0d balance_en %b",
                           done, sample, strobe_en, d, balance_en));
        speed = random_below(2);
        half_period = speed ? FastHalf : SlowHalf;
        repeat (2 + random_below(4)) @(posedge clk);
        #(5.0 + random_below(100) / 100.0 * (half_period - 10.0));
        rst_n = 1'b1;
        idle_cycles = 0;

        // a change soon after the release is either taken before the first frame or acted on
        if (random_below(2) == 0) begin
            repeat (random_below(4)) @(posedge clk);
            toggle_speed();
        end else begin
            repeat (3) @(posedge clk);
            #1 check_mode("before the first frame after reset");
        end
    endtask

    initial begin
        if (!$value$plusargs("seed=%d", seed))
            $fatal(1, "logic bench: no +seed=N");
        #0;
        if (converter.noise_sampling != 0.0 || converter.noise_dac != 0.0
            || converter.noise_reference != 0.0 || converter.noise_comparator != 0.0
            || converter.tau_dac != 0.0 || converter.tau_preamp != 0.0)
            $fatal(1, "logic bench: the parameter file must be free of noise and settling");

        speed = random_below(2);
        half_period = speed ? FastHalf : SlowHalf;
        repeat (3) @(posedge clk);
        #7 rst_n = 1'b1;
        toggle_speed();

        repeat (Segments) begin
            repeat (2 + random_below(10)) @(negedge sample);
            case (random_below(3))
                0: change_speed();
                1: reset_mid_frame();
                default: ;
            endcase
        end
        repeat (9) @(negedge sample);

        if (to_slow == 0 || to_fast == 0 || resets_fast == 0 || resets_slow == 0 || startup_changes == 0)
            fail("a case was never reached");
        if (codes_checked < 100)
            fail($sformatf("only %0d codes checked", codes_checked));
        $display("cases: %0d changes to slow, %0d to fast, %0d taken before the first frame, %0d resets in fast mode, %0d in slow",
                 to_slow, to_fast, startup_changes, resets_fast, resets_slow);
        $display("codes_checked = %0d", codes_checked);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
