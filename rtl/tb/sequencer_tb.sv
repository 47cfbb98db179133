// Self-checking bench of the sequencer

`timescale 1ns / 1ps

module sequencer_tb;

    // The cycle model keeps its own clock gate: an edge of CLK passes while
    // RX_EN is high or the model is awake, and the awake flag follows EN
    // at the falling edge. While RST_N is low the gate is open, so that the
    // release can pass the reset synchroniser.

    // ------------------------------------------------------------------
    // Bench constants
    // ------------------------------------------------------------------
    localparam real PERIOD = 10.0;       // ns, 100 MHz
    localparam real HALF   = PERIOD / 2.0;
    localparam real FIRST  = 5.0;        // first rising edge of CLK
    // An asynchronous edge this close to a rising edge of CLK may be taken
    // either way by the first synchroniser stage (the kit flop's setup and
    // hold are under 0.2 ns at every corner).
    localparam real WINDOW = 0.2;
    localparam int  RANDOM_STEPS  = 4000;   // random actions
    localparam int  MAX_CYCLES    = 200000; // watchdog, in clocks
    localparam int  SEED          = 20250;

    // ------------------------------------------------------------------
    // Design under test
    // ------------------------------------------------------------------
    logic clk     = 1'b0;
    logic rst_n   = 1'b0;
    logic rx_en   = 1'b0;
    logic test_en = 1'b0;
    logic en, rst, inj, tm;

    sequencer dut (
        .CLK(clk), .RST_N(rst_n), .RX_EN(rx_en), .TEST_EN(test_en),
        .EN(en), .RST(rst), .INJ(inj), .TM(tm)
    );

    // the design's own parameters, read from the instance
    int reset_cycles;
    int settle_cycles;
    int burst_periods;
    initial begin
        reset_cycles  = dut.RESET_CYCLES;
        settle_cycles = dut.SETTLE_CYCLES;
        burst_periods = dut.BURST_PERIODS;
    end
    // the injection period of the specification: 5 clocks, 3 high and 2 low
    localparam int PERIOD_CLOCKS = 5;
    localparam int HIGH_CLOCKS   = 3;

    // ------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------
    int cycle = 0;
    initial begin
        #(FIRST);
        forever begin
            clk = 1'b1;
            cycle++;
            #(HALF);
            clk = 1'b0;
            #(HALF);
        end
    end

    // ------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------
    typedef enum {M_SLEEP, M_WAKE, M_RUN} mode_t;
    typedef enum {A_IDLE, A_SETTLE, A_BURST, A_ENDING, A_DONE} activity_t;

    // synchronisers, as counts and samples
    int        m_reset_clocks;     // edges passed since RST_N went high, up to 2
    logic      m_test_first;       // TEST_EN as the first stage took it
    logic      m_test_seen;        // TEST_EN as the state logic sees it next
    logic      m_test_used;        // TEST_EN as the state logic saw it last
    logic      m_awake;            // gate held open by the sequencer itself

    // sequence
    mode_t     m_mode;
    activity_t m_activity;
    int        m_wake_clock;       // clocks spent in the wake, 1 at its first
    int        m_settle_clock;     // clocks spent settling, 1 at the first
    int        m_burst_period;     // period of the burst, 1 at the first
    int        m_phase;            // clock within the period, 0 to 4

    // expected outputs
    logic      e_en, e_rst, e_inj, e_tm;

    // counts
    int failures = 0;
    int checks = 0;
    int window_samples = 0;
    int window_new = 0;
    int window_old = 0;

    function automatic void model_reset();
        m_reset_clocks = 0;
        m_test_first = 1'b0;
        m_test_seen = 1'b0;
        m_test_used = 1'b0;
        m_awake = 1'b1;
        m_mode = M_SLEEP;
        m_activity = A_IDLE;
        m_wake_clock = 0;
        m_settle_clock = 0;
        m_burst_period = 0;
        m_phase = 0;
        model_outputs();
    endfunction

    // Outputs of the specification for the present model state
    function automatic void model_outputs();
        e_en = (m_mode != M_SLEEP);
        e_rst = (m_mode != M_RUN);
        e_inj = (m_mode == M_RUN)
              && (m_activity == A_BURST || m_activity == A_ENDING)
              && (m_phase < HIGH_CLOCKS);
        // high through the wake but for its last clock; in RUN it follows
        // the synchronised TEST_EN, held to the end of an ending period
        e_tm = ((m_mode == M_WAKE) && (m_wake_clock < reset_cycles))
                    || ((m_mode != M_SLEEP) && m_test_used)
                    || ((m_mode == M_RUN) && (m_activity == A_ENDING));
    endfunction

    // One rising edge of CLK that reached the flops. test_sample is TEST_EN
    // as the first synchroniser stage took it at this edge.
    function automatic void model_edge(input logic rx, input logic test_sample,
                                       input logic released);
        logic active;
        logic test;
        // the state logic runs once the reset has passed both stages
        active = (m_reset_clocks >= 2);
        if (released && m_reset_clocks < 2) begin
            m_reset_clocks++;
        end
        if (!active) begin
            return;
        end
        // the state logic sees TEST_EN as taken two edges before this one
        test = m_test_seen;
        m_test_used = test;
        m_test_seen = m_test_first;
        m_test_first = test_sample;

        if (!rx) begin
            m_mode = M_SLEEP;
            m_activity = A_IDLE;
        end else begin
            case (m_mode)
                M_SLEEP: begin
                    m_mode = M_WAKE;
                    m_wake_clock = 1;
                end
                M_WAKE: begin
                    if (m_wake_clock < reset_cycles) begin
                        m_wake_clock++;
                    end else begin
                        m_mode = M_RUN;
                        start_activity(test);
                    end
                end
                M_RUN: run_edge(test);
            endcase
        end
        model_outputs();
    endfunction

    // settle if TEST_EN is high, else receive
    function automatic void start_activity(input logic test);
        if (test) begin
            m_activity = A_SETTLE;
            m_settle_clock = 1;
        end else begin
            m_activity = A_IDLE;
        end
    endfunction

    function automatic void run_edge(input logic test);
        case (m_activity)
            A_IDLE: begin
                if (test) begin
                    m_activity = A_SETTLE;
                    m_settle_clock = 1;
                end
            end
            A_SETTLE: begin
                if (!test) begin
                    m_activity = A_IDLE;
                end else if (m_settle_clock < settle_cycles) begin
                    m_settle_clock++;
                end else begin
                    m_activity = A_BURST;
                    m_burst_period = 1;
                    m_phase = 0;
                end
            end
            A_BURST: begin
                if (m_phase == PERIOD_CLOCKS - 1) begin
                    // period boundary
                    if (!test) begin
                        m_activity = A_IDLE;
                    end else if (m_burst_period < burst_periods) begin
                        m_burst_period++;
                        m_phase = 0;
                    end else begin
                        m_activity = A_DONE;
                    end
                end else begin
                    m_phase++;
                    if (!test) begin
                        m_activity = A_ENDING;
                    end
                end
            end
            A_ENDING: begin
                if (m_phase == PERIOD_CLOCKS - 1) begin
                    // the burst ends here; TEST_EN high again starts a new
                    // settle at once
                    start_activity(test);
                end else begin
                    m_phase++;
                end
            end
            A_DONE: begin
                if (!test) begin
                    m_activity = A_IDLE;
                end
            end
        endcase
    endfunction

    // ------------------------------------------------------------------
    // Coverage of the model's states at the input edges
    // ------------------------------------------------------------------
    // index: 0 sleep, 1 wake, 2 idle, 3 settle, 4 burst, 5 ending, 6 done
    int cover_rx_fall[7];
    int cover_rx_rise[7];
    int cover_test_fall[7];
    int cover_test_rise[7];
    int cover_reset[7];
    int cover_test_fall_phase[PERIOD_CLOCKS];
    int cover_test_offset[8];   // TEST_EN edge time within the period, 1.25 ns bins
    int cover_test_window = 0;

    function automatic int model_place();
        case (m_mode)
            M_SLEEP: return 0;
            M_WAKE:  return 1;
            default: begin
                case (m_activity)
                    A_IDLE:   return 2;
                    A_SETTLE: return 3;
                    A_BURST:  return 4;
                    A_ENDING: return 5;
                    default:  return 6;
                endcase
            end
        endcase
    endfunction

    // ------------------------------------------------------------------
    // Model clocking and checks
    // ------------------------------------------------------------------
    // Rising edges of CLK are numbered from 0 at FIRST. An asynchronous edge
    // within WINDOW of rising edge k marks k, and only there does the model
    // take the synchronisers' first stages from the design.
    int test_window_edge  = -1;
    int reset_window_edge = -1;
    int edge_index = -1;
    logic edge_passed, edge_rx, edge_test, edge_released;

    function automatic int nearest_edge(input realtime when);
        return int'($floor((when - FIRST) / PERIOD + 0.5));
    endfunction

    function automatic logic near_edge(input realtime when);
        real distance;
        distance = when - (FIRST + PERIOD * nearest_edge(when));
        return (distance <= WINDOW) && (distance >= -WINDOW);
    endfunction

    always @(posedge clk) begin
        edge_index = nearest_edge($realtime);
        // the gate passes the edge while RX_EN is high or the sequencer is
        // awake (the awake flag is held high through reset)
        edge_passed = rx_en | m_awake;
        edge_rx = rx_en;
        edge_test = test_en;
        edge_released = (rst_n === 1'b1);
    end

    always @(negedge clk) begin
        logic test_sample;
        logic released;
        if (edge_index >= 0 && edge_passed && rst_n === 1'b1) begin
            test_sample = edge_test;
            released = edge_released;
            // Inside the window the first stage may have taken either level:
            // take the one it holds, which must be one of the two.
            if (test_window_edge == edge_index) begin
                test_sample = dut.test_sync[0];
                window_samples++;
                if (test_sample === test_en) window_new++;
                else window_old++;
                if (test_sample !== 1'b0 && test_sample !== 1'b1) begin
                    failures++;
                    $display("%t: first TEST_EN stage unknown after an edge in the window", $realtime);
                end
            end
            // a release in the window counts at this edge only if the first
            // reset stage took it
            if (reset_window_edge == edge_index && m_reset_clocks == 0) begin
                released = (dut.reset_sync[0] === 1'b1);
            end
            model_edge(edge_rx, test_sample, released);
            // the awake flag takes EN at this falling edge, once the
            // reset has passed the synchroniser
            m_awake = (m_reset_clocks >= 2) ? e_en : 1'b1;
        end
        check_outputs("clock");
    end

    task automatic check_outputs(input string where);
        checks++;
        if (en !== e_en || rst !== e_rst
            || inj !== e_inj || tm !== e_tm) begin
            failures++;
            if (failures <= 20) begin
                $display("%t: %s check at clock %0d, model %0d/%0d: EN %b/%b RST %b/%b INJ %b/%b TM %b/%b",
                         $realtime, where, cycle, m_mode, m_activity,
                         en, e_en, rst, e_rst,
                         inj, e_inj, tm, e_tm);
            end
        end
    endtask

    // ------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------
    int seed = SEED;

    // wait for n rising edges of CLK, then stop at the next falling edge plus
    // offset (ns, 0 to 5): a time in the low phase for RX_EN
    task automatic low_phase(input int n, input real offset);
        repeat (n) @(posedge clk);
        @(negedge clk);
        #(offset);
    endtask

    task automatic set_rx(input logic value);
        int place;
        // RX_EN moves only while CLK is low, away from both edges
        if (clk !== 1'b0) $fatal(1, "bench: RX_EN moved while CLK was high");
        place = model_place();
        if (value && !rx_en) cover_rx_rise[place]++;
        if (!value && rx_en) cover_rx_fall[place]++;
        rx_en = value;
    endtask

    task automatic set_test(input logic value);
        int place;
        real phase;
        place = model_place();
        if (value && !test_en) cover_test_rise[place]++;
        if (!value && test_en) begin
            cover_test_fall[place]++;
            if (place == 4) cover_test_fall_phase[m_phase]++;
        end
        phase = $realtime - FIRST;
        phase = phase - PERIOD * $floor(phase / PERIOD);
        if (value !== test_en) begin
            cover_test_offset[int'($floor(phase / 1.25)) % 8]++;
            if (near_edge($realtime)) begin
                cover_test_window++;
                test_window_edge = nearest_edge($realtime);
            end
        end
        test_en = value;
    endtask

    task automatic assert_reset();
        cover_reset[model_place()]++;
        rst_n = 1'b0;
        model_reset();
        // an edge not yet taken by the model is undone by the reset
        edge_passed = 1'b0;
        #0.05;
        check_outputs("reset");
    endtask

    task automatic release_reset();
        if (near_edge($realtime)) reset_window_edge = nearest_edge($realtime);
        rst_n = 1'b1;
    endtask

    // TEST_EN moved at offset ns after the next rising edge (may be negative)
    task automatic test_at_edge(input logic value, input real offset);
        @(negedge clk);
        #(HALF + offset);
        set_test(value);
    endtask

    // Directed sequences ------------------------------------------------
    task automatic directed();
        int phase_at;
        real offset;

        // reset from power-up, released while asleep
        #1;
        assert_reset();
        #(3 * PERIOD + 2.3);
        release_reset();
        low_phase(5, 2.0);

        // 1. wake, receive only, sleep
        set_rx(1'b1);
        low_phase(40, 1.5);
        set_rx(1'b0);
        low_phase(5, 1.0);

        // 2. wake with TEST_EN already high: whole burst, then DONE
        set_test(1'b1);
        low_phase(3, 2.0);
        set_rx(1'b1);
        low_phase(reset_cycles + settle_cycles + PERIOD_CLOCKS * burst_periods + 10, 2.5);
        set_test(1'b0);
        low_phase(6, 1.0);
        set_rx(1'b0);
        low_phase(4, 1.0);

        // 3. TEST_EN raised in RUN, dropped in every phase of a period
        for (phase_at = 0; phase_at < PERIOD_CLOCKS; phase_at++) begin
            set_rx(1'b1);
            low_phase(reset_cycles + 4, 3.0);
            set_test(1'b1);
            low_phase(2 + settle_cycles + 3 * PERIOD_CLOCKS + phase_at, 0.7);
            set_test(1'b0);
            // raised again before the ending period is over
            low_phase(1, 0.3);
            set_test(1'b1);
            low_phase(12, 4.0);
            set_test(1'b0);
            low_phase(8, 1.0);
            set_rx(1'b0);
            low_phase(3, 2.0);
        end

        // 4. TEST_EN dropped during the settle, and a short low pulse in a burst
        set_rx(1'b1);
        set_test(1'b1);
        low_phase(reset_cycles + 10, 2.0);
        set_test(1'b0);
        low_phase(1, 2.0);
        set_test(1'b1);
        low_phase(settle_cycles + 9, 4.5);
        test_at_edge(1'b0, -2.0);
        test_at_edge(1'b1, -1.0);
        low_phase(10, 2.0);

        // 5. RX_EN dropped in the burst, mid-period; back-to-back wake
        set_rx(1'b0);
        low_phase(0, 0.5);
        set_rx(1'b1);
        low_phase(1, 2.0);
        set_rx(1'b0);
        low_phase(1, 2.0);
        set_rx(1'b1);
        low_phase(reset_cycles - 2, 2.0);
        // dropped in the wake, then a wake of exactly one clock
        set_rx(1'b0);
        low_phase(1, 2.0);
        set_rx(1'b1);
        low_phase(0, 4.0);
        set_rx(1'b0);
        low_phase(2, 1.0);

        // 6. RX_EN dropped in the wake at each of its clocks
        for (int k = 1; k <= reset_cycles + 1; k++) begin
            set_rx(1'b1);
            low_phase(k - 1, 2.0);
            set_rx(1'b0);
            low_phase(2, 2.0);
        end

        // 7. RX_EN dropped in SETTLE, in the ending period and in DONE
        set_test(1'b1);
        set_rx(1'b1);
        low_phase(reset_cycles + 8, 2.0);
        set_rx(1'b0);
        low_phase(2, 2.0);
        set_rx(1'b1);
        low_phase(reset_cycles + settle_cycles + 6, 2.0);
        set_test(1'b0);
        low_phase(2, 2.0);
        set_rx(1'b0);
        low_phase(2, 2.0);
        set_test(1'b1);
        set_rx(1'b1);
        low_phase(reset_cycles + settle_cycles + PERIOD_CLOCKS * burst_periods + 6, 2.0);
        set_rx(1'b0);
        low_phase(2, 2.0);
        set_test(1'b0);

        // 8. RST_N asserted in the wake, the settle, a burst and an ending
        //    period; released with RX_EN high and low
        set_rx(1'b1);
        low_phase(3, 2.0);
        assert_reset();
        low_phase(2, 3.1);
        release_reset();
        low_phase(reset_cycles + 5, 2.0);
        set_test(1'b1);
        low_phase(10, 2.0);
        #(1.7);
        assert_reset();
        low_phase(3, 0.4);
        release_reset();
        low_phase(settle_cycles + 12, 2.0);
        set_rx(1'b0);
        #(3.3);
        assert_reset();
        low_phase(1, 1.0);
        release_reset();
        low_phase(4, 2.0);
        set_rx(1'b1);
        low_phase(reset_cycles + settle_cycles + 5, 2.0);
        set_test(1'b0);
        low_phase(0, 0.5);
        #(2.0);
        assert_reset();
        #(4.0);
        release_reset();
        low_phase(5, 2.0);
        // reset held while asleep with the clock gate shut, released near a
        // rising edge, both sides of it
        set_rx(1'b0);
        low_phase(3, 2.0);
        assert_reset();
        low_phase(2, HALF - 0.1);
        release_reset();
        low_phase(3, 2.0);
        assert_reset();
        low_phase(2, HALF + 0.1);
        release_reset();
        low_phase(3, 2.0);
        set_rx(1'b1);
        low_phase(reset_cycles + 3, 2.0);

        // RST_N asserted in an ending period
        set_test(1'b1);
        low_phase(settle_cycles + 2 * PERIOD_CLOCKS + 3, 2.0);
        set_test(1'b0);
        low_phase(3, 2.5);
        assert_reset();
        low_phase(1, 2.0);
        release_reset();
        low_phase(4, 2.0);

        // 9. TEST_EN edges at every phase of the clock, in 0.1 ns steps
        //    around the rising edge and 0.5 ns steps elsewhere, in RUN
        for (offset = -HALF + 0.25; offset < HALF; offset += ((offset > -0.6 && offset < 0.6) ? 0.1 : 0.5)) begin
            test_at_edge(1'b1, offset);
            low_phase(3, 2.0);
            test_at_edge(1'b0, offset);
            low_phase(3, 2.0);
        end
        // and exactly on the edge, rising and falling, a few times
        repeat (8) begin
            test_at_edge(1'b1, 0.0);
            low_phase(2, 2.0);
            test_at_edge(1'b0, 0.0);
            low_phase(2, 2.0);
        end
        set_rx(1'b0);
        low_phase(3, 2.0);
    endtask

    // Random sequence ---------------------------------------------------
    task automatic random_steps();
        int action;
        int wait_clocks;
        real offset;
        for (int step = 0; step < RANDOM_STEPS; step++) begin
            action = $urandom(seed) % 100;
            seed = seed + 1;
            wait_clocks = $urandom(seed) % 30;
            seed = seed + 1;
            // long waits now and then, so that bursts complete
            if ($urandom(seed) % 10 == 0) wait_clocks += 120;
            seed = seed + 1;
            offset = 0.2 + ($urandom(seed) % 4600) / 1000.0;
            seed = seed + 1;
            if (action < 30) begin
                low_phase(wait_clocks, offset);
                set_rx(!rx_en);
            end else if (action < 75) begin
                // anywhere in the period, edges included
                repeat (wait_clocks) @(posedge clk);
                #(($urandom(seed) % 10001) / 1000.0);
                seed = seed + 1;
                set_test(!test_en);
            end else if (action < 80) begin
                repeat (wait_clocks) @(posedge clk);
                #(($urandom(seed) % 10001) / 1000.0);
                seed = seed + 1;
                assert_reset();
                repeat ($urandom(seed) % 4) @(posedge clk);
                seed = seed + 1;
                #(($urandom(seed) % 10001) / 1000.0);
                seed = seed + 1;
                release_reset();
            end else begin
                low_phase(wait_clocks, offset);
            end
        end
    endtask

    // ------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------
    task automatic require(input string what, input int count);
        if (count == 0) begin
            failures++;
            $display("coverage: %s never happened", what);
        end
    endtask

    initial begin
        model_reset();
        rst_n = 1'bx;
        directed();
        random_steps();
        low_phase(2, 2.0);

        // every input edge must have met every state
        for (int place = 0; place < 7; place++) begin
            require($sformatf("RX_EN fall in place %0d", place), cover_rx_fall[place]);
            require($sformatf("TEST_EN fall in place %0d", place), cover_test_fall[place]);
            require($sformatf("TEST_EN rise in place %0d", place), cover_test_rise[place]);
            require($sformatf("RST_N assertion in place %0d", place), cover_reset[place]);
        end
        require("RX_EN rise in SLEEP", cover_rx_rise[0]);
        for (int phase = 0; phase < PERIOD_CLOCKS; phase++) begin
            require($sformatf("TEST_EN fall in burst phase %0d", phase), cover_test_fall_phase[phase]);
        end
        for (int bin = 0; bin < 8; bin++) begin
            require($sformatf("TEST_EN edge in period bin %0d", bin), cover_test_offset[bin]);
        end
        require("TEST_EN edge inside the window", cover_test_window);
        require("first stage taking the new TEST_EN in the window", window_new);
        require("first stage keeping the old TEST_EN in the window", window_old);
        // the design's parameters are the specification's
        if (reset_cycles != 6 || settle_cycles != 20 || burst_periods != 16) begin
            failures++;
            $display("bench: RESET_CYCLES %0d, SETTLE_CYCLES %0d, BURST_PERIODS %0d, not 6, 20, 16",
                     reset_cycles, settle_cycles, burst_periods);
        end
        if (checks < 1000) begin
            failures++;
            $display("bench: only %0d checks", checks);
        end

        $display("checks = %0d", checks);
        $display("clocks = %0d", cycle);
        $display("window_samples = %0d", window_samples);
        $display("failures = %0d", failures);
        $display("sequencer_tb: done");
        $finish(0);
    end

    // watchdog, by count
    always @(posedge clk) begin
        if (cycle > MAX_CYCLES) begin
            $display("sequencer_tb: watchdog after %0d clocks", cycle);
            $fatal(1);
        end
    end

endmodule
