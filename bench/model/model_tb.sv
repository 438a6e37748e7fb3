// model_tb: bench clocks around kadsense_model for the model bench
// Clocks follow bench/clocks.inc and bench/pedestal.inc: the carrier rises 25 ns after
// each even clock edge, frames start at 0.5 us + k x 8 us, rst_sense is period 0 of
// each frame (held through the first five frames when +hold_reset=1) and hold periods
// 0 and 1 when +hold_on=1. Plusargs set the case; the record is time, vfilt, vdda.

`timescale 1ns / 1ps

module model_tb;

    logic       car = 1'b0;
    logic       rst_sense = 1'b1;
    logic       hold = 1'b0;
    logic       cmp_clk = 1'b0;
    logic [5:0] trim;
    logic       search;
    logic       noise_on;
    logic       cmp;
    real        dc_ff = 0.0;
    real        vdda_mv, vfilt_mv;

    kadsense_model #(.SEED(1)) dut (
        .car, .rst_sense, .hold, .cmp_clk, .trim, .search, .dc_ff, .noise_on,
        .cmp, .vdda_mv, .vfilt_mv
    );

    int  code = 32, search_on = 0, hold_on = 1, noise = 0, hold_reset = 0;
    real step_ff = 0.4, step_at_ns = 1.0e9, stop_ns = 10000.0, sample_ns = 10.0;
    real ped_mv = 0.0, ped_at_ns = 1.0e9;
    string record = "model.txt";
    int  handle;

    initial begin
        void'($value$plusargs("code=%d", code));
        void'($value$plusargs("search=%d", search_on));
        void'($value$plusargs("hold_on=%d", hold_on));
        void'($value$plusargs("hold_reset=%d", hold_reset));
        void'($value$plusargs("noise=%d", noise));
        void'($value$plusargs("step_ff=%f", step_ff));
        void'($value$plusargs("step_at_ns=%f", step_at_ns));
        void'($value$plusargs("ped_mv=%f", ped_mv));
        void'($value$plusargs("ped_at_ns=%f", ped_at_ns));
        void'($value$plusargs("stop_ns=%f", stop_ns));
        void'($value$plusargs("sample_ns=%f", sample_ns));
        void'($value$plusargs("record=%s", record));
        trim     = code[5:0];
        search   = search_on[0];
        noise_on = noise[0];
        handle = $fopen(record, "w");
        $fdisplay(handle, "time vfilt vdda");
    end

    // carrier: high from 25 ns to 525 ns of every microsecond
    initial begin
        #25;
        forever begin
            car = 1'b1;
            #500;
            car = 1'b0;
            #500;
        end
    end

    // reset and hold, from the frame start at 500 ns + k x 8 us
    initial begin
        rst_sense = (hold_reset != 0);
        #500;
        for (int frame = 0; ; frame++) begin
            rst_sense = 1'b1;
            hold = (hold_on != 0);
            #500;
            rst_sense = (hold_reset != 0) && frame < 5;
            #500;
            hold = 1'b0;
            #7000;
        end
    end

    // reference step over 100 ns, as the sensor bench's stp ramp
    initial begin
        #(step_at_ns);
        for (int i = 1; i <= 10; i++) begin
            dc_ff = step_ff * i / 10.0;
            #10;
        end
    end

    initial begin
        #(ped_at_ns);
        dut.ped_inject_mv = ped_mv;
    end

    initial begin
        #(sample_ns / 2.0);
        forever begin
            $fdisplay(handle, "%.4f %.6e %.6e", $realtime, vfilt_mv, vdda_mv);
            #(sample_ns);
        end
    end

    initial begin
        #(stop_ns);
        $fclose(handle);
        $finish;
    end

endmodule
