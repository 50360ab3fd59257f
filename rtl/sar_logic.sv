`timescale 1ns/1ps

module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       speed,
    input  logic       cmp,
    output logic [9:0] d,
    output logic       sample,
    output logic       strobe_en,
    output logic       slow,
    output logic       balance_en,
    output logic [9:0] code,
    output logic       done
);

    localparam logic [4:0] FirstTrack = 5'd10;
    localparam logic [4:0] LastFast = 5'd11;
    localparam logic [4:0] LastSlow = 5'd29;
    // the reference buffer settles for about 13 us after its bias steps up fourfold
    localparam logic [2:0] FastSettleFrames = 3'd6;

    logic       speed_meta, speed_sync;
    logic       fast;
    logic [1:0] startup;
    logic       running;
    logic [4:0] cycle;
    logic       valid;
    logic [2:0] settling;
    logic       track_rise, track_fall;
    logic       balance_startup, balance_rise, balance_fall;
    logic [9:0] trial;

    logic [4:0] last;
    logic       change;
    logic [4:0] cycle_next;

    assign last = fast ? LastFast : LastSlow;
    assign running = startup == 2'd3;
    assign change = running && speed_sync != fast;

    always_comb begin
        if (!running)
            cycle_next = startup == 2'd2 ? FirstTrack : cycle;
        else if (change)
            cycle_next = FirstTrack;
        else if (cycle == last)
            cycle_next = '0;
        else
            cycle_next = cycle + 5'd1;
    end

    // speed synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            speed_meta <= 1'b1;
            speed_sync <= 1'b1;
        end else begin
            speed_meta <= speed;
            speed_sync <= speed_meta;
        end
    end

    // after reset the speed pin passes the synchroniser before the first frame, so the
    // mode it selects is no change and costs no frame
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            startup <= '0;
        else if (!running)
            startup <= startup + 2'd1;
    end

    // frame counter and mode
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fast <= 1'b1;
            cycle <= FirstTrack - 5'd1;
            valid <= 1'b0;
            settling <= '0;
        end else begin
            cycle <= cycle_next;
            if (!running) begin
                fast <= speed_sync;
                valid <= cycle_next == FirstTrack;
            end else if (change) begin
                fast <= speed_sync;
                valid <= 1'b0;
                settling <= speed_sync ? FastSettleFrames : '0;
            end else if (cycle_next == FirstTrack) begin
                valid <= settling == '0;
                if (settling != '0)
                    settling <= settling - 3'd1;
            end
        end
    end

    // successive approximation
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trial <= '0;
            code <= '0;
            done <= 1'b0;
        end else begin
            done <= 1'b0;
            if (change || !running) begin
                trial <= '0;
            end else if (cycle_next == '0) begin
                trial <= 10'b10_0000_0000;
            end else if (cycle_next <= FirstTrack) begin
                // cycle k has just ended: keep or drop bit 9-k, try the next one
                for (int k = 0; k < 10; k++) begin
                    if (cycle == 5'(k)) begin
                        trial[9 - k] <= cmp;
                        if (k < 9)
                            trial[8 - k] <= 1'b1;
                    end
                end
                if (cycle_next == FirstTrack) begin
                    trial <= '0;
                    if (valid) begin
                        code <= {trial[9:1], cmp};
                        done <= 1'b1;
                    end
                end
            end
        end
    end

    // sampler and balance loop: the sampler rises with cycle 10 and falls on the falling edge
    // of the last cycle. balance_en is on through reset and start-up, then in the high phase of
    // each frame's last track cycle, and it falls with the clock even when a change of speed
    // cancels that hold. Its start-up term has a flop of its own, so the output is known in
    // reset before the first falling edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            track_rise <= 1'b0;
            strobe_en <= 1'b0;
            balance_startup <= 1'b1;
            balance_rise <= 1'b0;
        end else begin
            track_rise <= cycle_next >= FirstTrack;
            strobe_en <= running && cycle_next < FirstTrack;
            balance_startup <= !running && startup != 2'd2;
            balance_rise <= running && cycle_next == last;
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            track_fall <= 1'b1;
            balance_fall <= 1'b1;
        end else begin
            track_fall <= !(cycle == last && !change);
            balance_fall <= cycle != last;
        end
    end

    assign sample = track_rise & track_fall;
    assign balance_en = balance_startup | (balance_rise & balance_fall);
    assign d = trial;
    assign slow = !fast;

endmodule
