`timescale 1ns/1ps

module filadder_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       speed,
    input  real        vin,
    output logic [9:0] d,
    output logic       sample,
    output logic       strobe_en,
    output logic       slow,
    output logic       balance_en,
    output logic [9:0] code,
    output logic       done,
    output logic       cmp,
    output int         holds
);

    localparam int Codes = 1024;

    // parameters of the parameter file
    real vref;
    real cm_span;
    real level [Codes];
    real offset_drop [];
    real offset_value [];
    real noise_sampling, noise_dac, noise_reference, noise_comparator;
    real tau_dac, tau_preamp;

    // analog state
    real vin_held;
    real reference_noise;
    real dac_start, dac_target;
    realtime trial_time;
    real preamp_last;
    longint unsigned random_state;

    sar_logic logic_core (
        .clk(clk),
        .rst_n(rst_n),
        .speed(speed),
        .cmp(cmp),
        .d(d),
        .sample(sample),
        .strobe_en(strobe_en),
        .slow(slow),
        .balance_en(balance_en),
        .code(code),
        .done(done)
    );

    // parameter file
    task automatic read_real(input int fd, input string path, input string key, output real value);
        if ($fscanf(fd, "%g", value) != 1)
            $fatal(1, "model: %s: '%s' lacks a number", path, key);
    endtask

    task automatic read_count(input int fd, input string path, input string key, output int count);
        if ($fscanf(fd, "%d", count) != 1 || count < 1)
            $fatal(1, "model: %s: '%s' lacks its count", path, key);
    endtask

    string seen_keys [$];

    function automatic bit seen(input string name);
        foreach (seen_keys[k])
            if (seen_keys[k] == name)
                return 1'b1;
        return 1'b0;
    endfunction

    // vvp 13 crashes on a string queue local to an automatic task, so the parser keeps static variables
    string path, key, required [$];
    int fd, count;

    task read_params;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "model: cannot open the parameter file %s", path);

        while ($fscanf(fd, "%s", key) == 1) begin
            if (seen(key))
                $fatal(1, "model: %s: '%s' is given twice", path, key);
            seen_keys.push_back(key);
            if (key == "vref") read_real(fd, path, key, vref);
            else if (key == "cm_span") read_real(fd, path, key, cm_span);
            else if (key == "noise_sampling") read_real(fd, path, key, noise_sampling);
            else if (key == "noise_dac") read_real(fd, path, key, noise_dac);
            else if (key == "noise_reference") read_real(fd, path, key, noise_reference);
            else if (key == "noise_comparator") read_real(fd, path, key, noise_comparator);
            else if (key == "tau_dac") read_real(fd, path, key, tau_dac);
            else if (key == "tau_preamp") read_real(fd, path, key, tau_preamp);
            else if (key == "level") begin
                read_count(fd, path, key, count);
                if (count != Codes)
                    $fatal(1, "model: %s: %0d levels, expected %0d", path, count, Codes);
                for (int k = 0; k < Codes; k++)
                    read_real(fd, path, key, level[k]);
            end else if (key == "offset") begin
                read_count(fd, path, key, count);
                offset_drop = new[count];
                offset_value = new[count];
                for (int k = 0; k < count; k++) begin
                    read_real(fd, path, key, offset_drop[k]);
                    read_real(fd, path, key, offset_value[k]);
                    if (k > 0 && offset_drop[k] <= offset_drop[k - 1])
                        $fatal(1, "model: %s: offset drops must rise", path);
                end
            end else
                $fatal(1, "model: %s: unknown key '%s'", path, key);
        end
        if (!$feof(fd))
            $fatal(1, "model: %s: unreadable text after the last key", path);
        $fclose(fd);

        required = '{"vref", "cm_span", "level", "offset", "noise_sampling", "noise_dac",
                     "noise_reference", "noise_comparator", "tau_dac", "tau_preamp"};
        foreach (required[k])
            if (!seen(required[k]))
                $fatal(1, "model: %s: '%s' is missing", path, required[k]);
        if (vref <= 0.0)
            $fatal(1, "model: %s: vref must be positive", path);
    endtask

    // seeded gaussian draws, splitmix64 and Box-Muller
    function automatic real uniform();
        longint unsigned z;
        random_state += 64'h9e37_79b9_7f4a_7c15;
        z = random_state;
        z = (z ^ (z >> 30)) * 64'hbf58_476d_1ce4_e5b9;
        z = (z ^ (z >> 27)) * 64'h94d0_49bb_1331_11eb;
        z = z ^ (z >> 31);
        return (real'(z >> 11) + 1.0) / 9007199254740992.0;
    endfunction

    function automatic real gauss(input real sigma);
        real radius;
        if (sigma == 0.0)
            return 0.0;
        radius = $sqrt(-2.0 * $ln(uniform()));
        return sigma * radius * $cos(6.283185307179586 * uniform());
    endfunction

    // comparator offset against the drop of the decision common mode
    function automatic real offset_at(input real drop);
        int last = offset_drop.size() - 1;
        if (drop <= offset_drop[0])
            return offset_value[0];
        if (drop >= offset_drop[last])
            return offset_value[last];
        for (int k = 1; k <= last; k++)
            if (drop <= offset_drop[k])
                return offset_value[k - 1] + (offset_value[k] - offset_value[k - 1])
                       * (drop - offset_drop[k - 1]) / (offset_drop[k] - offset_drop[k - 1]);
        return offset_value[last];
    endfunction

    // what is left of a step after time t, in ns, of first-order settling
    function automatic real residue(input real step, input real t, input real tau);
        if (tau <= 0.0)
            return 0.0;
        return step * $exp(-t * 1e-9 / tau);
    endfunction

    function automatic real dac_level(input realtime now);
        return dac_target - residue(dac_target - dac_start, now - trial_time, tau_dac);
    endfunction

    initial begin
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "model: no +params=FILE");
        read_params();
        if (!$value$plusargs("seed=%h", random_state))
            $fatal(1, "model: no +seed=HEX");
        cmp = 1'b0;
        holds = 0;
        dac_start = level[0];
        dac_target = level[0];
        trial_time = 0;
        vin_held = 0.0;
        reference_noise = 0.0;
        preamp_last = 0.0;
    end

    // the DAC starts each trial from where the last one had settled to
    always @(d) begin
        dac_start = dac_level($realtime);
        dac_target = level[d];
        trial_time = $realtime;
    end

    // hold, with the kT/C draw of the sampling capacitor
    always @(negedge sample) begin
        vin_held = vin + gauss(noise_sampling);

        // the reference loop's bandwidth of about 200 kHz holds its noise over a conversion
        reference_noise = gauss(noise_reference);

        preamp_last = vin_held - dac_level($realtime) - offset_at(cm_span * level[d] / vref);
        holds++;
    end

    // strobe: the preamplifier input carries what is left of the last decision's input
    always @(negedge clk) begin
        if (strobe_en === 1'b1) begin
            real settled, input_now, input_seen;
            settled = dac_level($realtime);
            input_now = vin_held - settled - offset_at(cm_span * level[d] / vref)
                        + gauss(noise_comparator) + gauss(noise_dac) + reference_noise;
            input_seen = input_now - residue(input_now - preamp_last, $realtime - trial_time, tau_preamp);
            cmp = input_seen >= 0.0;
            preamp_last = input_now;
        end
    end

endmodule
