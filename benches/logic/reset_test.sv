// Sequencer reset test

`timescale 1ns / 1ps

module reset_test;

    localparam int RESET_CYCLES = 8;
    localparam int RUN_CYCLES = 40;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       strobe = 1'b0;
    logic       above_hi = 1'b0;
    logic       above_lo = 1'b0;
    wire  [3:0] code;
    wire        test_en;
    wire        cmp_strobe;
    wire        done;
    wire        pass;

    selftest_seq sequencer (
        .clk        (clk),
        .rst_n      (rst_n),
        .strobe     (strobe),
        .above_hi   (above_hi),
        .above_lo   (above_lo),
        .code       (code),
        .test_en    (test_en),
        .cmp_strobe (cmp_strobe),
        .done       (done),
        .pass       (pass)
    );

    always #10 clk = ~clk;

    // Outputs found unknown, one bit per port
    logic [4:0] unknown = 5'b0;
    int         samples = 0;

    // Sample every output
    task automatic sample(input string when);
        logic [4:0] found;
        found = {$isunknown(code), $isunknown(test_en), $isunknown(cmp_strobe), $isunknown(done), $isunknown(pass)};
        samples++;
        if ((found & ~unknown) != 5'b0)
            $display("reset_test: unknown output at %0.1f ns %s (code %b, test_en %b, cmp_strobe %b, done %b, pass %b)",
                     $realtime, when, code, test_en, cmp_strobe, done, pass);
        unknown |= found;
    endtask

    initial begin
        // Assert reset between clock edges
        // The outputs stay unknown until rst_n first falls, so no sample is
        // taken before.
        #33.7;
        $display("reset_test: rst_n falls at %0.1f ns", $realtime);
        rst_n = 1'b0;
        #0.5;
        sample("just after rst_n falls");

        // Hold reset with the clock running
        repeat (RESET_CYCLES) begin
            @(negedge clk);
            sample("during reset");
        end
        $display("reset_test: %0d samples in reset, %0d outputs unknown so far", samples, $countones(unknown));

        // Release and run
        #4.3;
        rst_n = 1'b1;
        $display("reset_test: rst_n rises at %0.1f ns", $realtime);
        repeat (RUN_CYCLES) begin
            @(negedge clk);
            sample("after release");
        end

        $display("reset_test: %0d samples, outputs unknown: code %b, test_en %b, cmp_strobe %b, done %b, pass %b",
                 samples, unknown[4], unknown[3], unknown[2], unknown[1], unknown[0]);
        $display("reset_unknown = %0d", $countones(unknown));
        $finish;
    end

endmodule
