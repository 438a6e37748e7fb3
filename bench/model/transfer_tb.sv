// transfer_tb: the search kadsense_ctrl around kadsense_model at one imbalance
// The 2 MHz clock and the carrier follow bench/clocks.inc. After done, the filter
// output is read over two frames with hold pulsing, as the channel runs once trimmed.
// Prints the final code and that mean; noise off, so each point is deterministic.

`timescale 1ns / 1ps

module transfer_tb;

    localparam realtime T_CLK   = 500ns;
    localparam realtime T_FRAME = 16 * T_CLK;

    logic       clk = 1'b0;
    logic       car = 1'b0;
    logic       rst_n = 1'b0;
    logic [5:0] trim;
    logic       search, rst_sense, hold, cmp_clk, done, cmp;
    real        dc_ff = 0.0;
    real        vdda_mv, vfilt_mv;

    kadsense_ctrl dut (
        .clk, .rst_n, .car, .cmp,
        .trim, .search, .rst_sense, .hold, .cmp_clk, .done
    );

    kadsense_model #(.SEED(1)) model (
        .car, .rst_sense, .hold, .cmp_clk, .trim, .search,
        .dc_ff, .noise_on(1'b0),
        .cmp, .vdda_mv, .vfilt_mv
    );

    // clock, and the carrier 25 ns after each even rising edge
    always #(T_CLK / 2) clk = ~clk;
    initial begin
        #25;
        forever begin
            car = 1'b1;
            #500;
            car = 1'b0;
            #500;
        end
    end

    real sum_mv;
    int  count;

    initial begin
        if (!$value$plusargs("dc_ff=%f", dc_ff)) begin
            $display("transfer_tb: no +dc_ff");
            $fatal(1);
        end
        #(2 * T_CLK) rst_n = 1'b1;
        wait (done === 1'b1);
        // two frames to settle on the standing code, two to read
        #(2 * T_FRAME);
        sum_mv = 0.0;
        count  = 0;
        repeat (2 * 16 * 50) begin
            #10;
            sum_mv += vfilt_mv;
            count++;
        end
        $display("dc_ff = %.6f", dc_ff);
        $display("code = %0d", trim);
        // the level that the code cancels through the DAC's lag
        $display("level_ff = %.6f", model.level_ff(int'(trim)) * model.dac_share);
        $display("vfilt_mv = %.6f", sum_mv / count);
        $finish;
    end

    // a search that never ends is a failure, not a point
    initial begin
        #(40 * T_FRAME);
        $display("transfer_tb: no done after 40 frames");
        $fatal(1);
    end

endmodule
