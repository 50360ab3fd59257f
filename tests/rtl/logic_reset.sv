`timescale 1ns/1ps

module logic_reset;

    localparam int Trials = 16;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       speed = 1'bx;
    logic       cmp = 1'bx;
    logic [9:0] d, code;
    logic       sample, strobe_en, slow, balance_en, done;

    sar_logic dut (.*);

    integer      seed;
    logic [24:0] unknown = '0;
    real         half_period;
    bit          clock_on = 1'b0;

    // every output bit that has ever been X or Z
    task automatic look(input string when);
        logic [24:0] outputs;
        outputs = {balance_en, d, sample, strobe_en, slow, code, done};
        for (int k = 0; k < 25; k++) begin
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1 && !unknown[k]) begin
                unknown[k] = 1'b1;
                $display("unknown output bit %0d (balance_en, d, sample, strobe_en, slow, code, done from 24 down) %s at %0.1f ns",
                         k, when, $realtime);
            end
        end
    endtask

    always begin
        wait (clock_on);
        #(half_period) clk = ~clk;
    end

    // the comparator's latch holds an unknown state until its first strobe
    always @(negedge clk)
        if (strobe_en === 1'b1)
            cmp <= $random(seed);

    initial begin
        if (!$value$plusargs("seed=%d", seed))
            $fatal(1, "reset test: no +seed=N");

        for (int trial = 0; trial < Trials; trial++) begin
            // reset with every input unknown, then the clock unknown and toggling
            clock_on = 1'b0;
            clk = 1'bx;
            speed = 1'bx;
            cmp = 1'bx;
            #(5 + $unsigned($random(seed)) % 50);
            rst_n = 1'b0;
            #1 look("in reset with unknown inputs");
            clk = 1'b0;
            half_period = ($random(seed) & 1) ? 250.0 / 3.0 : 1000.0 / 3.0;
            clock_on = 1'b1;
            repeat (3) begin
                @(posedge clk);
                #1 look("in reset with the clock running");
            end

            // release at a random phase, the speed pin random, the comparator still unknown
            speed = $random(seed);
            #($unsigned($random(seed)) % int'(half_period));
            rst_n = 1'b1;
            #0.01 look("at the release of reset");
            repeat (3 * 60) begin
                @(clk);
                #1 look("after reset");
            end

            clock_on = 1'b0;
            @(clk);
            rst_n = 1'bx;
            #1;
        end

        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
