// Self-test sequencer bench

module selftest_bench;

    timeunit 1ns;
    timeprecision 1ps;

    localparam real CLOCK_PERIOD = 20.0;
    localparam real STROBE_WIDTH = 97.3;
    localparam int  DONE_CYCLES = 120;
    localparam int  TAIL_CYCLES = 12;

    // List the steps of a good part
    localparam logic [3:0] CODES [4] = '{4'd0, 4'd7, 4'd8, 4'd15};
    localparam logic [1:0] DECISIONS [4] = '{2'b11, 2'b01, 2'b01, 2'b00};

    // The strobe is caught at the first clock edge after it, and done follows
    // exactly 54 cycles later, so done lands between 1080 and 1100 ns after it.
    localparam real DONE_MIN = 1080.0;
    localparam real DONE_MAX = 1100.0;

    // Each comparator strobe stays high for two clock cycles.
    localparam real CMP_STROBE_WIDTH = 40.0;

    // Sequencer and receiver nets
    logic       clk;
    logic       rst_n = 1'b0;
    logic       strobe = 1'b0;
    logic [3:0] code;
    logic       test_en;
    logic       cmp_strobe;
    logic       done;
    logic       pass;
    real        i_in = 0.0;

    // Leave the output voltage unread
    /* verilator lint_off UNUSEDSIGNAL */
    real        v_out;
    /* verilator lint_on UNUSEDSIGNAL */

    // Fault controls
    logic [3:0] dead_bits = 4'b0000;
    logic       hi_stuck = 1'b0;
    logic       hi_level = 1'b0;
    logic       lo_stuck = 1'b0;
    logic       lo_level = 1'b0;

    // Faulted connections
    logic [3:0] dac_code;
    logic       model_hi;
    logic       model_lo;
    logic       seen_hi;
    logic       seen_lo;

    assign dac_code = code & ~dead_bits;
    assign seen_hi = hi_stuck ? hi_level : model_hi;
    assign seen_lo = lo_stuck ? lo_level : model_lo;

    selftest_seq sequencer (
        .clk        (clk),
        .rst_n      (rst_n),
        .strobe     (strobe),
        .above_hi   (seen_hi),
        .above_lo   (seen_lo),
        .code       (code),
        .test_en    (test_en),
        .cmp_strobe (cmp_strobe),
        .done       (done),
        .pass       (pass)
    );

    tundra_rx_model #(.STEP_PS(1)) receiver (
        .i_in       (i_in),
        .code       (dac_code),
        .test_en    (test_en),
        .cmp_strobe (cmp_strobe),
        .v_out      (v_out),
        .above_hi   (model_hi),
        .above_lo   (model_lo)
    );

    initial begin
        clk = 1'b0;
        forever #(CLOCK_PERIOD / 2.0) clk = ~clk;
    end

    // Bench state
    string      case_name = "";
    bit         judge_steps = 1'b0;
    int         checks = 0;
    int         failures = 0;
    int         tests_started;
    int         strobes_fired;
    int         dones;
    int         pass_rises;
    int         pass_in_test;
    int         step;
    real        first_strobe;
    real        done_time;
    real        pass_time;
    logic       strobe_at_done;
    real        cmp_strobe_rise;
    real        cmp_strobe_shortest;
    real        cmp_strobe_longest;
    real        nominal_zt = 0.0;
    logic [1:0] decided [4];

    // Count the sequencer's events
    /* verilator lint_off BLKSEQ */
    always @(posedge test_en) begin
        tests_started++;
        step = 0;
    end

    always @(posedge done) begin
        dones++;
        done_time = $realtime;
        strobe_at_done = strobe;
    end

    always @(posedge pass) begin
        pass_rises++;
        pass_time = $realtime;
    end

    always @(negedge clk) begin
        if (test_en && pass) pass_in_test++;
    end

    // Time every comparator strobe
    always @(posedge cmp_strobe) cmp_strobe_rise = $realtime;

    always @(negedge cmp_strobe) begin
        if ($realtime - cmp_strobe_rise < cmp_strobe_shortest) cmp_strobe_shortest = $realtime - cmp_strobe_rise;
        if ($realtime - cmp_strobe_rise > cmp_strobe_longest) cmp_strobe_longest = $realtime - cmp_strobe_rise;
    end

    // Judge every comparator strobe
    // The model latches its decisions with a nonblocking assignment, so they
    // are read 1 ns after the strobe's edge.
    always @(posedge cmp_strobe) begin
        int index;
        logic [3:0] code_at_strobe;
        index = step;
        step++;
        strobes_fired++;
        code_at_strobe = dac_code;
        #1;
        if (index < 4) decided[index] = {seen_hi, seen_lo};
        if (judge_steps) begin
            if (index < 4) begin
                check(code_at_strobe == CODES[index],
                      $sformatf("strobe %0d reaches the model at code %0d", index + 1, CODES[index]),
                      $sformatf("(code %0d)", code_at_strobe));
                check({seen_hi, seen_lo} == DECISIONS[index],
                      $sformatf("strobe %0d decides above_hi %b, above_lo %b", index + 1,
                                DECISIONS[index][1], DECISIONS[index][0]),
                      $sformatf("(above_hi %b, above_lo %b)", seen_hi, seen_lo));
            end else begin
                check(1'b0, $sformatf("strobe %0d within four steps", index + 1), "(extra strobe)");
            end
        end
    end
    /* verilator lint_on BLKSEQ */

    task automatic check(input bit ok, input string what, input string detail);
        checks++;
        if (ok) begin
            $display("check %s: %s ok", case_name, what);
        end else begin
            failures++;
            $display("check %s: %s FAILED%s", case_name, what, detail == "" ? "" : {" ", detail});
        end
    endtask

    // Start a case with fresh counters
    task automatic open_case(input string name, input bit judged);
        case_name = name;
        judge_steps = judged;
        tests_started = 0;
        strobes_fired = 0;
        dones = 0;
        pass_rises = 0;
        pass_in_test = 0;
        first_strobe = -1.0;
        done_time = -1.0;
        pass_time = -1.0;
        cmp_strobe_shortest = 1.0e9;
        cmp_strobe_longest = -1.0;
        decided = '{default: 2'bxx};
        $display("case %s at %0.1f ns", name, $realtime);
    endtask

    // Put the part back to good
    task automatic clear_faults();
        receiver.zt_ohm = nominal_zt;
        receiver.replica_zt_ohm = nominal_zt;
        dead_bits = 4'b0000;
        hi_stuck = 1'b0;
        lo_stuck = 1'b0;
    endtask

    // Pulse the tester strobe
    // Each strobe starts at its own phase of the clock, because the tester
    // has no relation to it.
    /* verilator lint_off ZERODLY */
    task automatic pulse_strobe(input real delay);
        #(delay);
        strobe = 1'b1;
        if (first_strobe < 0.0) first_strobe = $realtime;
        #(STROBE_WIDTH);
        strobe = 1'b0;
    endtask
    /* verilator lint_on ZERODLY */

    // Wait for done and a few cycles more
    task automatic wait_done();
        for (int cycle = 0; cycle < DONE_CYCLES && dones == 0; cycle++) @(negedge clk);
        repeat (TAIL_CYCLES) @(negedge clk);
    endtask

    function automatic string decision_list();
        string text;
        text = "";
        for (int index = 0; index < 4; index++)
            text = {text, index == 0 ? "" : " ", $sformatf("%b", decided[index])};
        return text;
    endfunction

    // Judge one test of a good part
    task automatic judge_good();
        check(tests_started == 1 && strobes_fired == 4 && dones == 1, "runs once with four strobes",
              $sformatf("(%0d tests, %0d strobes, %0d done edges)", tests_started, strobes_fired, dones));
        check(dones == 1 && done_time - first_strobe > DONE_MIN && done_time - first_strobe <= DONE_MAX,
              $sformatf("done %0.1f ns after the strobe, within %0.0f to %0.0f ns",
                        done_time - first_strobe, DONE_MIN, DONE_MAX), "");
        check(pass_in_test == 0 && pass_rises == 1 && pass_time == done_time && pass === 1'b1,
              "pass low during the test and rising with done",
              $sformatf("(%0d cycles high in the test, %0d pass edges, pass at %0.1f ns, done at %0.1f ns, pass now %b)",
                        pass_in_test, pass_rises, pass_time, done_time, pass));
        check(cmp_strobe_shortest > CMP_STROBE_WIDTH - 0.5 && cmp_strobe_longest < CMP_STROBE_WIDTH + 0.5,
              $sformatf("every comparator strobe %0.0f ns wide", CMP_STROBE_WIDTH),
              $sformatf("(%0.1f to %0.1f ns)", cmp_strobe_shortest, cmp_strobe_longest));
        check(test_en === 1'b0 && code === 4'd0 && cmp_strobe === 1'b0, "test_en low and code 0 after done",
              $sformatf("(test_en %b, code %0d, cmp_strobe %b)", test_en, code, cmp_strobe));
    endtask

    // Run a test on a faulted part
    // Outside the test's coverage, the prediction is that the part still
    // passes, and the bench checks that prediction.
    task automatic run_fault(input string name, input real delay, input bit covered);
        open_case(name, 1'b0);
        pulse_strobe(delay);
        wait_done();
        check(tests_started == 1 && strobes_fired == 4 && dones == 1, "runs once with four strobes",
              $sformatf("(%0d tests, %0d strobes, %0d done edges)", tests_started, strobes_fired, dones));
        if (covered)
            check(pass_in_test == 0 && pass_rises == 0 && pass === 1'b0,
                  $sformatf("pass stays low (decisions %s)", decision_list()),
                  $sformatf("(%0d cycles high in the test, %0d pass edges, pass now %b)",
                            pass_in_test, pass_rises, pass));
        else
            check(pass_in_test == 0 && pass_rises == 1 && pass_time == done_time && pass === 1'b1,
                  $sformatf("outside coverage, pass rises with done as predicted (decisions %s)", decision_list()),
                  $sformatf("(%0d cycles high in the test, %0d pass edges, pass now %b)",
                            pass_in_test, pass_rises, pass));
        clear_faults();
    endtask

    // Check every output against its reset value
    task automatic check_reset_values(input string what);
        check(code === 4'd0 && test_en === 1'b0 && cmp_strobe === 1'b0 && done === 1'b0 && pass === 1'b0, what,
              $sformatf("(code %0d, test_en %b, cmp_strobe %b, done %b, pass %b)",
                        code, test_en, cmp_strobe, done, pass));
    endtask

    initial begin
        bit held;

        // Take the model's nominal transimpedance
        // The model copies zt_ohm into replica_zt_ohm in its own initial
        // block, so the bench reads and changes them only after time 0.
        #1;
        nominal_zt = receiver.zt_ohm;
        $display("bench: core and replica transimpedance %0.1f Ohm", nominal_zt);

        // Release reset
        #(53.7);
        rst_n = 1'b1;

        // Test a good part
        open_case("good part", 1'b1);
        pulse_strobe(151.3);
        wait_done();
        judge_good();

        // Test the faults the self-test must catch
        receiver.zt_ohm = 0.0;
        run_fault("dead signal path", 143.9, 1'b1);

        receiver.zt_ohm = 0.7 * nominal_zt;
        run_fault("gain 30% low", 167.1, 1'b1);

        dead_bits = 4'b0100;
        run_fault("dead DAC bit 2", 155.4, 1'b1);

        hi_stuck = 1'b1;
        hi_level = 1'b0;
        run_fault("above_hi stuck at 0", 148.2, 1'b1);

        lo_stuck = 1'b1;
        lo_level = 1'b1;
        run_fault("above_lo stuck at 1", 162.6, 1'b1);

        // Test the faults outside the test's coverage
        // A 1-unit shift never crosses a window 3.5 units away, and code 8
        // needs 44% more gain to cross the low window.
        dead_bits = 4'b0001;
        run_fault("dead DAC bit 0", 159.7, 1'b0);

        receiver.zt_ohm = 1.3 * nominal_zt;
        run_fault("gain 30% high", 146.5, 1'b0);

        // Strobe again twice during a test
        // The last strobe is still high when done rises, which must not start
        // a second test.
        open_case("repeated strobe", 1'b1);
        fork
            pulse_strobe(157.2);
            begin
                pulse_strobe(157.2 + 523.9);
                pulse_strobe(496.1 - STROBE_WIDTH);
            end
        join
        wait_done();
        check(strobe_at_done === 1'b1, "the last strobe high when done rises", "(strobe low)");
        judge_good();

        // Reset in the middle of a test
        // Reset falls while the second step's comparator strobe is high, so
        // every output but done and pass leaves a nonzero value.
        open_case("reset during a test", 1'b0);
        pulse_strobe(144.4);
        for (int cycle = 0; cycle < 60 && strobes_fired < 2; cycle++) @(negedge clk);
        #(3.1);
        check(code === 4'd7 && test_en === 1'b1 && cmp_strobe === 1'b1, "test at its second strobe when rst_n falls",
              $sformatf("(code %0d, test_en %b, cmp_strobe %b)", code, test_en, cmp_strobe));
        rst_n = 1'b0;
        #(0.5);
        check_reset_values("outputs at reset values 0.5 ns after rst_n falls");
        held = 1'b1;
        repeat (6) begin
            @(negedge clk);
            held &= code === 4'd0 && test_en === 1'b0 && cmp_strobe === 1'b0 && done === 1'b0 && pass === 1'b0;
        end
        check(held, "outputs held at reset values for 6 cycles", "(an output left its reset value)");
        #(6.9);
        rst_n = 1'b1;
        repeat (10) @(negedge clk);
        check_reset_values("no test starts after release without a strobe");

        open_case("good test after reset", 1'b1);
        pulse_strobe(138.8);
        wait_done();
        judge_good();

        // Reset after a passing test
        open_case("reset after a passing test", 1'b0);
        #(5.3);
        check(done === 1'b1 && pass === 1'b1, "done and pass high when rst_n falls",
              $sformatf("(done %b, pass %b)", done, pass));
        rst_n = 1'b0;
        #(0.5);
        check_reset_values("outputs at reset values 0.5 ns after rst_n falls");
        repeat (3) @(negedge clk);
        #(8.2);
        rst_n = 1'b1;

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

    // Stop a hung bench
    initial begin
        #(30000.0);
        $display("bench: timed out at %0.1f ns in case %s", $realtime, case_name);
        $fatal(1);
    end

endmodule
