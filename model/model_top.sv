`timescale 1ns/1ps

module model_top;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       speed;
    real        vin;
    logic [9:0] d, code;
    logic       sample, strobe_en, slow, balance_en, done, cmp;
    int         holds;

    real        inputs [$];
    real        half_period = 0.0;
    bit         slow_mode;
    int         codes_fd;

    filadder_model converter (.*);

    task automatic read_inputs(input string path);
        int fd, count;
        real value;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "model: cannot open the input file %s", path);
        if ($fscanf(fd, "%d", count) != 1 || count < 1)
            $fatal(1, "model: %s: no input count", path);
        repeat (count) begin
            if ($fscanf(fd, "%g", value) != 1)
                $fatal(1, "model: %s: fewer than %0d inputs", path, count);
            inputs.push_back(value);
        end
        $fclose(fd);
    endtask

    initial begin
        string inputs_path, codes_path;
        if (!$value$plusargs("inputs=%s", inputs_path))
            $fatal(1, "model: no +inputs=FILE");
        if (!$value$plusargs("codes=%s", codes_path))
            $fatal(1, "model: no +codes=FILE");
        if (!$value$plusargs("slow=%d", slow_mode))
            slow_mode = 1'b0;
        read_inputs(inputs_path);
        codes_fd = $fopen(codes_path, "w");
        if (codes_fd == 0)
            $fatal(1, "model: cannot write %s", codes_path);

        speed = !slow_mode;
        half_period = slow_mode ? 1000.0 / 3.0 : 250.0 / 3.0;
        vin = inputs[0];
        repeat (4) #(half_period) clk = ~clk;
        rst_n = 1'b1;
        forever #(half_period) clk = ~clk;
    end

    // the next input is applied as tracking starts, after the model has held the last one
    always @(posedge sample)
        if (holds < inputs.size())
            vin = inputs[holds];

    // each code belongs to the last hold before its done
    always @(posedge clk) begin
        if (done === 1'b1) begin
            $fdisplay(codes_fd, "code %0d %0d", holds - 1, code);
            if (holds >= inputs.size()) begin
                $fclose(codes_fd);
                $finish;
            end
        end
    end

    // a frame without done, counted in frames of 30 cycles
    initial begin
        wait (half_period > 0.0);
        #((inputs.size() + 4) * 60.0 * half_period);
        $fatal(1, "model: no done for the last input after %0d frames", inputs.size() + 4);
    end

endmodule
