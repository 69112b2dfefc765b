// Self-test sequencer

module selftest_seq #(
    parameter int SETTLE_CYCLES = 8,
    parameter int WAKE_CYCLES = 8,
    // The drawn comparator releases its latch 9.7 ns (ff_n40C_1v98) to 21.1 ns
    // (ss_n40C_1v62) after cmp_strobe rises, and its preamplifier runs only
    // while cmp_strobe is high, so the strobe stays high for two cycles.
    parameter int STROBE_CYCLES = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       strobe,
    input  logic       above_hi,
    input  logic       above_lo,
    output logic [3:0] code,
    output logic       test_en,
    output logic       cmp_strobe,
    output logic       done,
    output logic       pass
);

    // List the codes and expected decisions
    // Step 0 sits in the low bits, and each pair reads {above_hi, above_lo}.
    localparam int STEPS = 4;
    localparam logic [4*STEPS-1:0] CODE_LIST = {4'd15, 4'd8, 4'd7, 4'd0};
    localparam logic [2*STEPS-1:0] EXPECT_LIST = {2'b00, 2'b01, 2'b01, 2'b11};
    localparam int COUNT_WIDTH = $clog2(WAKE_CYCLES + SETTLE_CYCLES + 1);
    localparam logic [COUNT_WIDTH-1:0] SETTLE_LOAD = COUNT_WIDTH'(SETTLE_CYCLES - 1);
    localparam logic [COUNT_WIDTH-1:0] FIRST_LOAD = COUNT_WIDTH'(WAKE_CYCLES + SETTLE_CYCLES - 1);
    localparam logic [COUNT_WIDTH-1:0] STROBE_LOAD = COUNT_WIDTH'(STROBE_CYCLES - 1);

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        FIRE,
        SAMPLE
    } state_t;

    state_t                   state;
    logic [COUNT_WIDTH-1:0]   count;
    logic [1:0]               step;
    logic                     all_match;
    logic                     strobe_meta;
    logic                     strobe_sync;
    logic                     strobe_last;
    logic                     start;
    logic                     sample_match;

    // Synchronise the tester strobe
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            strobe_meta <= 1'b0;
            strobe_sync <= 1'b0;
            strobe_last <= 1'b0;
        end else begin
            strobe_meta <= strobe;
            strobe_sync <= strobe_meta;
            strobe_last <= strobe_sync;
        end
    end

    assign start = strobe_sync && !strobe_last;
    assign sample_match = ({above_hi, above_lo} == EXPECT_LIST[2*step +: 2]);

    // Step the codes and judge the comparators
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            count      <= '0;
            step       <= '0;
            all_match  <= 1'b0;
            code       <= '0;
            test_en    <= 1'b0;
            cmp_strobe <= 1'b0;
            done       <= 1'b0;
            pass       <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start) begin
                        state     <= SETTLE;
                        count     <= FIRST_LOAD;
                        step      <= '0;
                        all_match <= 1'b1;
                        code      <= CODE_LIST[3:0];
                        test_en   <= 1'b1;
                        done      <= 1'b0;
                        pass      <= 1'b0;
                    end
                end

                SETTLE: begin
                    if (count == '0) begin
                        state      <= FIRE;
                        count      <= STROBE_LOAD;
                        cmp_strobe <= 1'b1;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                FIRE: begin
                    if (count == '0) begin
                        state      <= SAMPLE;
                        cmp_strobe <= 1'b0;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                SAMPLE: begin
                    if (step == 2'(STEPS - 1)) begin
                        state   <= IDLE;
                        code    <= '0;
                        test_en <= 1'b0;
                        done    <= 1'b1;
                        pass    <= all_match && sample_match;
                    end else begin
                        state     <= SETTLE;
                        count     <= SETTLE_LOAD;
                        step      <= step + 1'b1;
                        all_match <= all_match && sample_match;
                        code      <= CODE_LIST[4*(step+1) +: 4];
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
