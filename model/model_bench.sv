// Model runs for the model bench

module model_bench;

    timeunit 1ps;
    timeprecision 1ps;

    localparam real PI = 3.14159265358979;
    localparam real UNIT_INTERVAL_PS = 2000.0;
    localparam int SAMPLE_PS = 10;

    real        i_in = 0.0;
    logic [3:0] code = 4'd0;
    logic       test_en = 1'b0;
    logic       cmp_strobe = 1'b0;
    real        v_out;

    // The comparators are not used here
    /* verilator lint_off UNUSEDSIGNAL */
    logic       above_hi;
    logic       above_lo;
    /* verilator lint_on UNUSEDSIGNAL */

    tundra_rx_model receiver (
        .i_in       (i_in),
        .code       (code),
        .test_en    (test_en),
        .cmp_strobe (cmp_strobe),
        .v_out      (v_out),
        .above_hi   (above_hi),
        .above_lo   (above_lo)
    );

    string output_path;
    int    output_file;

    initial begin
        if (!$value$plusargs("out=%s", output_path)) begin
            $display("model_bench: no +out=FILE given");
            $fatal(1);
        end
        output_file = $fopen(output_path, "w");
        if (output_file == 0) begin
            $display("model_bench: cannot write %s", output_path);
            $fatal(1);
        end

        if ($test$plusargs("ac")) run_sweep();
        else if ($test$plusargs("eye")) run_eye();
        else if ($test$plusargs("noise")) run_noise();
        else begin
            $display("model_bench: give +ac, +eye or +noise");
            $fatal(1);
        end

        $fclose(output_file);
        $finish;
    end

    // Sweep a small sine over frequency
    // Each tone settles for 20 ns and is then correlated over whole periods.
    task automatic run_sweep();
        real bias_a, amplitude_a, frequency, in_phase, quadrature, phase;
        int periods, settle_ps, measure_ps, count;
        bias_a = 20.0e-6;
        amplitude_a = 1.0e-6;
        $display("model_bench: sine sweep");
        for (int point = 0; point <= 100; point++) begin
            frequency = 1.0e6 * 10.0 ** (real'(point) / 30.0);
            periods = int'($ceil(20.0e-9 * frequency));
            settle_ps = 20000;
            measure_ps = int'(1.0e12 * real'(periods) / frequency);
            in_phase = 0.0;
            quadrature = 0.0;
            count = 0;
            for (int time_ps = 0; time_ps < settle_ps + measure_ps; time_ps++) begin
                phase = 2.0 * PI * frequency * real'(time_ps) * 1.0e-12;
                i_in = bias_a + amplitude_a * $sin(phase);
                #1;
                if (time_ps >= settle_ps) begin
                    in_phase += v_out * $sin(phase);
                    quadrature += v_out * $cos(phase);
                    count++;
                end
            end
            $fwrite(output_file, "%.6e %.6e %.6e\n", frequency,
                    2.0 * in_phase / (count * amplitude_a), 2.0 * quadrature / (count * amplitude_a));
        end
    endtask

    // Send PRBS7 at 500 Mb/s with 100 ps edges
    task automatic run_eye();
        logic [6:0] prbs;
        real level_a, target_a, edge_ps;
        int bits;
        prbs = 7'h7f;
        level_a = 0.0;
        edge_ps = 100.0;
        bits = 127 * 9;
        $display("model_bench: PRBS7, %0d bits", bits);
        $fwrite(output_file, "# unit_interval_ps %0d sample_ps %0d\n", int'(UNIT_INTERVAL_PS), SAMPLE_PS);
        for (int bit_index = 0; bit_index < bits; bit_index++) begin
            logic bit_value;
            bit_value = prbs[6];
            prbs = {prbs[5:0], prbs[6] ^ prbs[5]};
            target_a = bit_value ? 10.0e-6 : 0.0;
            for (int time_ps = 0; time_ps < int'(UNIT_INTERVAL_PS); time_ps++) begin
                if (time_ps < int'(edge_ps))
                    i_in = level_a + (target_a - level_a) * real'(time_ps) / edge_ps;
                else
                    i_in = target_a;
                #1;
                if (time_ps % SAMPLE_PS == 0)
                    $fwrite(output_file, "%0d %0d %.6e\n", bit_index, time_ps, v_out);
            end
            level_a = target_a;
        end
    endtask

    // Record the dark output with noise
    task automatic run_noise();
        i_in = 0.0;
        $display("model_bench: dark output");
        #20000;
        for (int sample = 0; sample < 200000; sample++) begin
            #(SAMPLE_PS);
            $fwrite(output_file, "%.6e\n", v_out);
        end
    endtask

endmodule
