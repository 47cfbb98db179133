// Receive channel sequencer

`timescale 1ns / 1ps

module sequencer #(
    parameter int RESET_CYCLES  = 6,
    parameter int SETTLE_CYCLES = 20,
    parameter int BURST_PERIODS = 16
) (
    input  logic CLK,
    input  logic RST_N,
    input  logic RX_EN,
    input  logic TEST_EN,
    output logic BIAS_EN,
    output logic M5_RST,
    output logic INJ,
    output logic TEST_MODE
);

    // Injection period
    localparam int PERIOD_CYCLES = 5;
    localparam int HIGH_CYCLES   = 3;

    // Counter widths
    localparam int COUNT_SPAN  = (RESET_CYCLES > SETTLE_CYCLES)
                               ? ((RESET_CYCLES > BURST_PERIODS) ? RESET_CYCLES : BURST_PERIODS)
                               : ((SETTLE_CYCLES > BURST_PERIODS) ? SETTLE_CYCLES : BURST_PERIODS);
    localparam int COUNT_WIDTH = (COUNT_SPAN > 1) ? $clog2(COUNT_SPAN) : 1;
    localparam int PHASE_WIDTH = $clog2(PERIOD_CYCLES);

    // Counter end values
    localparam logic [COUNT_WIDTH-1:0] WAKE_LAST   = COUNT_WIDTH'(RESET_CYCLES - 1);
    localparam logic [COUNT_WIDTH-1:0] SETTLE_LAST = COUNT_WIDTH'(SETTLE_CYCLES - 1);
    localparam logic [COUNT_WIDTH-1:0] BURST_LAST  = COUNT_WIDTH'(BURST_PERIODS - 1);
    localparam logic [PHASE_WIDTH-1:0] PHASE_LAST  = PHASE_WIDTH'(PERIOD_CYCLES - 1);
    localparam logic [PHASE_WIDTH-1:0] PHASE_HIGH  = PHASE_WIDTH'(HIGH_CYCLES);

    // States
    typedef enum logic [2:0] {
        SLEEP  = 3'd0,
        WAKE   = 3'd1,
        IDLE   = 3'd2,
        SETTLE = 3'd3,
        BURST  = 3'd4,
        FINISH = 3'd5,
        DONE   = 3'd6
    } state_t;

    state_t                 state, state_next;
    logic [COUNT_WIDTH-1:0] count, count_next;
    logic [PHASE_WIDTH-1:0] phase, phase_next;

    // Next state
    always_comb begin
        state_next = state;
        count_next = count;
        phase_next = phase;

        case (state)
            SLEEP: begin
                count_next = '0;
                phase_next = '0;
                if (RX_EN) begin
                    state_next = WAKE;
                    count_next = WAKE_LAST;
                end
            end

            WAKE: begin
                if (count != '0) begin
                    count_next = count - 1'b1;
                end else if (TEST_EN) begin
                    // First RUN clock with TEST_EN already high: TEST_MODE
                    // stays high from WAKE with no gap, and the settle count
                    // starts here, on the edge that releases M5_RST.
                    state_next = SETTLE;
                    count_next = SETTLE_LAST;
                end else begin
                    state_next = IDLE;
                end
            end

            IDLE: begin
                if (TEST_EN) begin
                    state_next = SETTLE;
                    count_next = SETTLE_LAST;
                end
            end

            SETTLE: begin
                if (!TEST_EN) begin
                    state_next = IDLE;
                end else if (count != '0) begin
                    count_next = count - 1'b1;
                end else begin
                    state_next = BURST;
                    count_next = BURST_LAST;
                    phase_next = '0;
                end
            end

            BURST: begin
                if (phase != PHASE_LAST) begin
                    phase_next = phase + 1'b1;
                    // TEST_EN low mid-period: finish the period first
                    if (!TEST_EN) begin
                        state_next = FINISH;
                    end
                end else begin
                    phase_next = '0;
                    if (!TEST_EN) begin
                        state_next = IDLE;
                    end else if (count != '0) begin
                        count_next = count - 1'b1;
                    end else begin
                        state_next = DONE;
                    end
                end
            end

            FINISH: begin
                if (phase != PHASE_LAST) begin
                    phase_next = phase + 1'b1;
                end else begin
                    phase_next = '0;
                    state_next = IDLE;
                end
            end

            DONE: begin
                if (!TEST_EN) begin
                    state_next = IDLE;
                end
            end

            default: begin
                state_next = SLEEP;
                count_next = '0;
                phase_next = '0;
            end
        endcase

        // Sleep from any state
        if (!RX_EN) begin
            state_next = SLEEP;
            count_next = '0;
            phase_next = '0;
        end
    end

    // State and output registers
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state     <= SLEEP;
            count     <= '0;
            phase     <= '0;
            BIAS_EN   <= 1'b0;
            M5_RST    <= 1'b1;
            INJ       <= 1'b0;
            TEST_MODE <= 1'b0;
        end else begin
            state     <= state_next;
            count     <= count_next;
            phase     <= phase_next;
            BIAS_EN   <= (state_next != SLEEP);
            M5_RST    <= (state_next == SLEEP) || (state_next == WAKE);
            INJ       <= ((state_next == BURST) || (state_next == FINISH))
                         && (phase_next < PHASE_HIGH);
            // Drop TEST_MODE one clock before M5_RST, so that the dummy
            // switch's turn-off charge lands while IN is still tied to S
            TEST_MODE <= ((state_next == WAKE) && (count_next != '0))
                         || ((state_next != SLEEP) && TEST_EN);
        end
    end

endmodule
