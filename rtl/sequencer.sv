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
    output logic EN,
    output logic RST,
    output logic INJ,
    output logic TM
);

    // Injection period, as the ring below draws it
    localparam int PERIOD_CYCLES = 5;
    localparam int HIGH_CYCLES   = 3;

    // Synchroniser depths
    localparam int RESET_STAGES = 2;
    localparam int TEST_STAGES  = 2;

    // Counter: every count below MARK, so that MARK (all ones) is free
    localparam int COUNT_SPAN  = (RESET_CYCLES > SETTLE_CYCLES)
                               ? ((RESET_CYCLES > BURST_PERIODS) ? RESET_CYCLES : BURST_PERIODS)
                               : ((SETTLE_CYCLES > BURST_PERIODS) ? SETTLE_CYCLES : BURST_PERIODS);
    localparam int COUNT_WIDTH = $clog2(COUNT_SPAN + 1);

    localparam logic [COUNT_WIDTH-1:0] WAKE_LAST   = COUNT_WIDTH'(RESET_CYCLES - 1);
    localparam logic [COUNT_WIDTH-1:0] SETTLE_LAST = COUNT_WIDTH'(SETTLE_CYCLES - 1);
    localparam logic [COUNT_WIDTH-1:0] BURST_LAST  = COUNT_WIDTH'(BURST_PERIODS - 1);
    localparam logic [COUNT_WIDTH-1:0] MARK        = '1;

    // Ring codes
    localparam logic [2:0] RING_OFF   = 3'b000;
    localparam logic [2:0] RING_FIRST = 3'b100;
    localparam logic [2:0] RING_LAST  = 3'b001;

    // Clock gate
    // A kit cell rather than an expression, so that synthesis keeps one gate
    // with CLK on a single input. The kit's latch gate (lgcp_1) draws 1.47 uA
    // from its clock alone; this and2_1, closed, 9 nA at ff_hot with CLK on A
    // (the NMOS at the top of the NAND stack) and 19 nA with CLK on B.
    logic awake;
    logic clock_enable;
    logic clock_gated;

    assign clock_enable = RX_EN | awake;

    sg13g2_and2_1 clock_gate (
        .A(CLK),
        .B(clock_enable),
        .X(clock_gated)
    );

    // Reset synchroniser
    logic [RESET_STAGES-1:0] reset_sync;
    logic                    reset_n;

    always_ff @(posedge clock_gated or negedge RST_N) begin
        if (!RST_N) begin
            reset_sync <= '0;
        end else begin
            reset_sync <= {reset_sync[RESET_STAGES-2:0], 1'b1};
        end
    end

    assign reset_n = reset_sync[RESET_STAGES-1];

    // TEST_EN synchroniser
    logic [TEST_STAGES-1:0] test_sync;
    logic                   test_enable;

    always_ff @(posedge clock_gated or negedge reset_n) begin
        if (!reset_n) begin
            test_sync <= '0;
        end else begin
            test_sync <= {test_sync[TEST_STAGES-2:0], TEST_EN};
        end
    end

    assign test_enable = test_sync[TEST_STAGES-1];

    // Awake flag
    // On the falling edge, so that the gate's enable moves only while CLK is
    // low. Set in reset, so that the clock runs until the release has passed
    // the synchroniser; it then stops unless RX_EN opens it.
    always_ff @(negedge clock_gated or negedge reset_n) begin
        if (!reset_n) begin
            awake <= 1'b1;
        end else begin
            awake <= EN;
        end
    end

    // Next state
    // Decode, then one control line for each action on the counter and the
    // ring: a tree of small gates, which leaks less than a case statement's.
    logic [2:0]             ring, ring_next, ring_step;
    logic [COUNT_WIDTH-1:0] count, count_next, count_step;
    logic                   en_next, rst_next, tm_next;

    assign INJ        = ring[2];
    assign ring_step  = {~(ring[1] & ring[0]), ring[2], ring[1]};
    assign count_step = count + 1'b1;

    // States
    // Each flop leaks 20 to 30 nA at ff_hot, so the state is held in the
    // output flops, the injection ring and the counter:
    //
    //   state    EN  RST  TM         ring  count
    //   SLEEP    0   1    0          000   0
    //   WAKE     1   1    1, 0 last  000   clocks since the wake
    //   IDLE     1   0    0          000   0
    //   SETTLE   1   0    1          000   clocks since TEST_EN
    //   BURST    1   0    1          ring  periods
    //   ENDING   1   0    1          ring  MARK
    //   DONE     1   0    1          000   MARK
    //
    // The ring runs 100 110 111 011 001, so that its first flop is INJ,
    // three clocks high and two low.
    logic in_sleep, in_wake, in_idle, in_held, in_burst;
    assign in_sleep = !EN;
    assign in_wake  = EN & RST;
    assign in_idle  = EN & !RST & !TM;
    assign in_held  = EN & !RST & TM & !in_burst;  // SETTLE or DONE
    assign in_burst = |ring;                       // BURST or ENDING

    // Counts
    logic wake_last, wake_lead, settle_last, burst_last, marked, boundary;
    assign wake_last   = (count == WAKE_LAST);
    assign wake_lead   = (count_step == WAKE_LAST);
    assign settle_last = (count == SETTLE_LAST);
    assign burst_last  = (count == BURST_LAST);
    assign marked      = (count == MARK);           // ENDING in a burst, else DONE
    assign boundary    = (ring == RING_LAST);       // last clock of a period

    // Actions
    logic count_clear, count_mark, count_inc, ring_start, ring_stop;
    always_comb begin
        // SLEEP from any state in one clock; SLEEP, IDLE and each new
        // count start from zero
        count_clear = !RX_EN | in_sleep | in_idle
                    | (in_wake & wake_last)
                    | (in_burst & boundary & (!test_enable | marked))
                    | (in_held & (!test_enable | settle_last));
        // TEST_EN low mid-period: ENDING; all periods sent: DONE
        count_mark  = (in_burst & !boundary & !test_enable)
                    | (in_burst & boundary & burst_last);
        // wake and settle clocks, and burst periods
        count_inc   = (in_wake & !wake_last)
                    | (in_burst & boundary)
                    | (in_held & !marked);
        ring_start  = in_held & test_enable & settle_last;
        ring_stop   = !RX_EN | (boundary & (!test_enable | marked | burst_last));

        en_next  = RX_EN;
        // RST held through the wake, released after its last clock
        rst_next = !RX_EN | (RST & !(in_wake & wake_last));
        // TM: high through the wake but for its last clock, so that
        // the dummy switch's turn-off charge lands while IN is still tied to
        // S; then TEST_EN, held to the end of an ENDING period so that its
        // last pulse is a test charge like the rest
        tm_next  = RX_EN & (test_enable
                    | (in_sleep & (WAKE_LAST != '0))
                    | (in_wake & !wake_last & !wake_lead)
                    | (in_burst & !boundary));
    end

    assign count_next = count_clear ? '0
                      : count_mark  ? MARK
                      : count_inc   ? count_step
                      : count;
    assign ring_next  = ring_stop   ? RING_OFF
                      : in_burst    ? ring_step
                      : ring_start  ? RING_FIRST
                      : RING_OFF;

    // State and output registers
    always_ff @(posedge clock_gated or negedge reset_n) begin
        if (!reset_n) begin
            EN    <= 1'b0;
            RST   <= 1'b1;
            TM    <= 1'b0;
            ring  <= RING_OFF;
            count <= '0;
        end else begin
            EN    <= en_next;
            RST   <= rst_next;
            TM    <= tm_next;
            ring  <= ring_next;
            count <= count_next;
        end
    end

endmodule
