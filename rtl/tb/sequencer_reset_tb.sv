// Reset test of the sequencer

`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam int CASES    = 3;
    localparam real PERIOD  = 10.0;
    localparam int  CLOCKS  = 400;    // per case, from the assertion

    logic [CASES-1:0] clk, rst_n, rx_en, test_en;
    logic [CASES-1:0] en, rst, inj, tm;
    logic [CASES-1:0] running;        // clock of each case
    logic [CASES-1:0] asserted;       // RST_N has been asserted
    int unknowns = 0;
    int samples = 0;
    int finished = 0;

    for (genvar c = 0; c < CASES; c++) begin : dut
        sequencer sequencer (
            .CLK(clk[c]), .RST_N(rst_n[c]), .RX_EN(rx_en[c]), .TEST_EN(test_en[c]),
            .EN(en[c]), .RST(rst[c]), .INJ(inj[c]), .TM(tm[c])
        );

        // clock: rising edges at 5 ns + k * PERIOD while running
        initial begin
            clk[c] = 1'b0;
            #5;
            forever begin
                if (running[c]) clk[c] = 1'b1;
                #(PERIOD / 2);
                clk[c] = 1'b0;
                #(PERIOD / 2);
            end
        end

        // every sample after the assertion counts
        always @(clk[c] or rx_en[c] or test_en[c] or rst_n[c]) begin
            #0.1;
            if (asserted[c]) sample(c);
        end
    end

    task automatic sample(input int c);
        logic [3:0] outputs;
        outputs = {en[c], rst[c], inj[c], tm[c]};
        samples++;
        for (int bit_index = 0; bit_index < 4; bit_index++) begin
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                unknowns++;
                if (unknowns <= 10) begin
                    $display("%t: case %0d: output %0d is %b after reset", $realtime, c, 3 - bit_index,
                             outputs[bit_index]);
                end
            end
        end
    endtask

    // wait n clock periods of case c, then into the low phase of CLK
    task automatic low(input int c, input int n);
        #(n * PERIOD);
        @(negedge clk[c]);
        #2.0;
    endtask

    // a wake with a burst, then sleep, with the clock running
    task automatic wake_and_burst(input int c);
        rx_en[c] = 1'b1;
        low(c, 10);
        test_en[c] = 1'b1;
        low(c, 130);
        test_en[c] = 1'b0;
        low(c, 10);
        rx_en[c] = 1'b0;
        low(c, 10);
    endtask

    initial begin
        running = '1;
        asserted = '0;
        rst_n = 'x;
        rx_en = '0;
        test_en = '0;
        running[1] = 1'b0;
        rx_en[2] = 1'bx;
        test_en[2] = 1'bx;

        fork
            begin : case0
                #1;
                rst_n[0] = 1'b0;
                asserted[0] = 1'b1;
                #(4 * PERIOD + 3.3);
                rst_n[0] = 1'b1;
                low(0, 5);
                wake_and_burst(0);
                finished++;
            end
            begin : case1
                #1;
                rst_n[1] = 1'b0;
                asserted[1] = 1'b1;
                #(3 * PERIOD);
                rst_n[1] = 1'b1;
                #(2 * PERIOD);
                running[1] = 1'b1;
                low(1, 5);
                wake_and_burst(1);
                finished++;
            end
            begin : case2
                #7.5;
                rst_n[2] = 1'b0;
                asserted[2] = 1'b1;
                #(5 * PERIOD);
                @(negedge clk[2]);
                #1.0;
                rx_en[2] = 1'b1;
                test_en[2] = 1'b0;
                #1.5;
                rst_n[2] = 1'b1;
                low(2, 20);
                test_en[2] = 1'b1;
                low(2, 130);
                rx_en[2] = 1'b0;
                test_en[2] = 1'b0;
                low(2, 10);
                finished++;
            end
        join

        if (finished != CASES || samples < 100 * CASES) begin
            $display("sequencer_reset_tb: %0d of %0d cases, %0d samples", finished, CASES, samples);
            $fatal(1);
        end
        $display("samples = %0d", samples);
        $display("unknowns_after_reset = %0d", unknowns);
        $display("sequencer_reset_tb: done");
        $finish(0);
    end

endmodule
