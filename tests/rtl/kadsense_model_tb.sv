// kadsense_model_tb: self-checking Icarus bench of kadsense_ctrl around the real-number model, run by scripts/logic_bench.py

`timescale 1ns / 1ps

// One case: the logic, the model and a checker.
//
// We place each case from the model's own arithmetic. While search is high the
// comparator rises once the imbalance exceeds (level_ff(code) + rounding_ff) x dac_share
// + cmp_offset_ff, the decision point of that code (dac_share takes the DAC path's
// lag behind the sensor's), and the expected final code is the
// successive approximation over those points. The case list is the span's ends and
// both sides of every decision point, 0.05 LSB away. The model's settling leaves about
// 0.002 fF (0.015 LSB) of the largest trial step at the strobe, so a case that misses
// shows a code error, a timing error or a model whose level_ff is not what it cancels.
module kadsense_model_case #(
    parameter int SLOT = 0
) (
    input  logic clk,
    input  logic rst_n,
    input  logic car,
    input  logic check_on
);

    localparam realtime T_CLK   = 500ns;
    localparam realtime T_FRAME = 16 * T_CLK;
    localparam int      N_WAIT  = 5;
    localparam int      FPB     = 3;
    localparam real     SIDE_LSB = 0.05;

    logic [5:0] trim;
    logic       search, rst_sense, hold, cmp_clk, done;
    logic       cmp;
    real        vdda_mv, vfilt_mv;
    real        dc_ff = 0.0;
    logic       rst_n_case;
    // $isunknown of a concatenation of a vector and bits reads 1 in Icarus 13, so test this
    wire [10:0] outs = {trim, search, rst_sense, hold, cmp_clk, done};

    int    failures = 0;
    int    unknowns = 0;
    bit    active = 1'b0;
    bit    late = 1'b0;
    string name = "";

    kadsense_ctrl dut (
        .clk, .rst_n(rst_n_case), .car, .cmp,
        .trim, .search, .rst_sense, .hold, .cmp_clk, .done
    );

    // noise off, so that each decision is the model's deterministic one
    kadsense_model #(.SEED(1)) model (
        .car, .rst_sense, .hold, .cmp_clk, .trim, .search,
        .dc_ff, .noise_on(1'b0),
        .cmp, .vdda_mv, .vfilt_mv
    );

    // half the cases release one clock period late, at the other carrier phase
    always @(rst_n) begin
        if (rst_n === 1'b1 && late) rst_n_case <= #(T_CLK) rst_n;
        else rst_n_case = rst_n;
    end

    // decision points and the search on the model's arithmetic
    function automatic real decision_ff(int code);
        return (model.level_ff(code) + model.rounding_ff) * model.dac_share + model.cmp_offset_ff;
    endfunction

    function automatic real lsb_ff();
        return (model.level_ff(1) - model.level_ff(0)) * model.dac_share;
    endfunction

    logic [5:0] exp_trial [0:5];   // code under each trial
    logic       exp_dec   [0:5];   // comparator decision of each trial
    logic [5:0] exp_final;

    task automatic plan_search();
        logic [5:0] code = 6'b100000;
        for (int j = 0; j < 6; j++) begin
            exp_trial[j] = code;
            exp_dec[j]   = dc_ff > decision_ff(int'(code));
            if (!exp_dec[j]) code[5-j] = 1'b0;
            if (j < 5) code[4-j] = 1'b1;
        end
        exp_final = code;
    endtask

    // case list: four span cases, then both sides of the decision point of codes 1 to 63
    localparam int N_CASES = 4 + 2 * 63;

    task automatic place(int i);
        int code;
        if (i < 4) begin
            late = i % 2;
            case (i)
                0: begin dc_ff = model.level_ff(0) - 0.5;  name = "below_span"; end
                1: begin dc_ff = model.level_ff(63) + 0.5; name = "above_span"; end
                2: begin dc_ff = -2.6;                     name = "minus_2.6fF"; end
                default: begin dc_ff = 2.6;                name = "plus_2.6fF"; end
            endcase
        end else begin
            code = 1 + (i - 4) / 2;
            if ((i - 4) % 2 == 0) begin
                dc_ff = decision_ff(code) - SIDE_LSB * lsb_ff();
                name  = $sformatf("below_%0d", code);
            end else begin
                dc_ff = decision_ff(code) + SIDE_LSB * lsb_ff();
                name  = $sformatf("above_%0d", code);
            end
            late = (code + (i - 4)) % 2;
        end
        plan_search();
    endtask

    // the model sets rounding_ff and cmp_offset_ff at time 0; the top checks the plusargs
    int part = 0;
    int parts = 1;
    int index;

    initial begin
        void'($value$plusargs("part=%d", part));
        void'($value$plusargs("parts=%d", parts));
        index = part + parts * SLOT;
        #1ps;
        if (index >= 0 && index < N_CASES) begin
            active = 1'b1;
            place(index);
        end
    end

    // first frame: first rising edge after release that sees car high
    logic    f0_known = 1'b0;
    realtime f0;

    always @(posedge clk or negedge rst_n_case) begin
        if (!rst_n_case) f0_known = 1'b0;
        else if (!f0_known && car === 1'b1) begin
            f0       = $realtime;
            f0_known = 1'b1;
        end
    end

    // end of trial j (0 = MSB), the rising edge after its strobe
    function automatic realtime trial_end(int j);
        return f0 + (N_WAIT + FPB * (j + 1)) * T_FRAME;
    endfunction

    // the comparator as latched at the end of each trial, and the filter at its strobe
    logic decided [0:5];
    real  strobe_mv [0:5];
    int   n_decided = 0;

    always @(negedge rst_n_case) begin
        n_decided = 0;
        for (int j = 0; j < 6; j++) decided[j] = 1'bx;
    end

    always @(posedge cmp_clk) begin
        if (n_decided < 6) strobe_mv[n_decided] = vfilt_mv;
    end

    always @(posedge clk) begin
        if (rst_n_case && f0_known && n_decided < 6 && $realtime == trial_end(n_decided)) begin
            decided[n_decided] = cmp;
            n_decided++;
        end
    end

    // the code after the reads at or before t, following the comparator the logic saw
    function automatic logic [5:0] exp_trim(realtime t);
        logic [5:0] code = 6'b100000;
        if (!rst_n_case || !f0_known) return code;
        for (int j = 0; j < 6; j++) begin
            if (t < trial_end(j) + T_CLK / 2) break;
            if (decided[j] !== 1'b1) code[5-j] = 1'b0;
            if (j < 5) code[4-j] = 1'b1;
        end
        return code;
    endfunction

    int shown = 0;

    task automatic fail(string what);
        failures++;
        if (shown < 10) begin
            $display("FAIL %s t=%0.1f ns dc=%0.4f fF: %s", name, $realtime, dc_ff, what);
            shown++;
        end
    endtask

    function automatic logic released();
        return rst_n_case === 1'b1;
    endfunction

`include "frame_expect.svh"

    // sample 1 ns after each clock edge and 1 ns before the next
    always @(clk) begin
        if (check_on && active) begin
            fork
                begin #1ns   compare(); end
                begin #249ns compare(); end
            join_none
        end
    end

    // reset takes effect at once, clock or no clock
    task automatic check_reset_state();
        if (check_on && active && outs !== 11'b100000_1_1_0_0_0)
            fail($sformatf("reset state trim %b search %b rst_sense %b hold %b cmp_clk %b done %b",
                           trim, search, rst_sense, hold, cmp_clk, done));
    endtask

    always @(negedge rst_n_case) begin
        #0.1ns;
        check_reset_state();
    end

    // unknown outputs, at each change and every 50 ns
    always @(trim, search, rst_sense, hold, cmp_clk, done) begin
        #1ps;
        if (check_on && active && $isunknown(outs)) unknowns++;
    end
    initial begin
        #1ps;
        forever begin
            if (check_on && active && $isunknown(outs)) unknowns++;
            #50ns;
        end
    end

    // frames of 16 clock periods (8 us) that start with car high, seen from rst_sense
    realtime last_rise = -1.0;
    int      frames = 0;
    always @(posedge rst_sense) begin
        if (check_on && active && rst_n_case) begin
            if (car !== 1'b1) fail("frame starts with car low");
            if (last_rise >= 0.0 && $realtime - last_rise != 8000ns)
                fail($sformatf("frame of %0.1f ns", $realtime - last_rise));
            last_rise = $realtime;
            frames++;
        end
    end
    always @(negedge rst_n_case) begin
        last_rise = -1.0;
        frames = 0;
    end

    // the release lands in the low phase, before the carrier rises
    always @(negedge rst_sense) begin
        if (check_on && active && rst_n_case && car !== 1'b0)
            fail("rst_sense falls with car high");
    end

    // hold: never with search high, two periods wide, and seen after each search
    realtime hold_rise;
    int      hold_pulses = 0;
    always @(posedge hold) begin
        hold_rise = $realtime;
        if (check_on && active && rst_n_case) begin
            hold_pulses++;
            if (search !== 1'b0) fail("hold rises with search high");
        end
    end
    always @(negedge hold) begin
        if (check_on && active && rst_n_case && $realtime - hold_rise > 2 * T_CLK)
            fail($sformatf("hold %0.1f ns wide", $realtime - hold_rise));
    end
    always @(negedge rst_n_case) hold_pulses = 0;

    // strobes at a falling clock edge, 250 ns wide, six a search
    realtime strobe_rise;
    int      strobes = 0;
    always @(posedge cmp_clk) begin
        strobe_rise = $realtime;
        if (check_on && active) begin
            strobes++;
            if (clk !== 1'b0) fail("cmp_clk rises with clk high");
        end
    end
    always @(negedge cmp_clk) begin
        if (check_on && active && rst_n_case && $realtime - strobe_rise != T_CLK / 2)
            fail($sformatf("cmp_clk %0.1f ns wide", $realtime - strobe_rise));
    end
    always @(negedge rst_n_case) strobes = 0;

    // the search ends after N_WAIT + 6 FPB frames, read half a period later
    realtime search_fall;
    always @(negedge search) begin
        search_fall = $realtime - f0;
        if (check_on && active && rst_n_case
            && search_fall != (N_WAIT + 6 * FPB) * T_FRAME + T_CLK / 2)
            fail($sformatf("search fell %0.1f ns after the first frame", search_fall));
    end

    // the final code against the model's arithmetic; a miss lists its trials
    task automatic check_final();
        string trail = "";
        if (!active) return;
        if (trim !== exp_final) begin
            for (int j = 0; j < 6; j++)
                trail = {trail, $sformatf(" [%0d: cmp %b expected %b, filter %0.3f mV]",
                                          exp_trial[j], decided[j], exp_dec[j], strobe_mv[j])};
            fail($sformatf("final code %0d, expected %0d;%s", trim, exp_final, trail));
            $display("MISS %s", name);
        end
        if (done !== 1'b1) fail("done low at the end of the case");
        if (strobes != 6) fail($sformatf("%0d strobes in the search", strobes));
        if (hold_pulses < 2) fail($sformatf("%0d hold pulses after the search", hold_pulses));
        if (frames < 6 * FPB + 2) fail($sformatf("%0d frames after the wait", frames));
    endtask

endmodule


module kadsense_model_tb #(
    parameter int SLOTS = 13               // cases at once; the parts together run every case
);

    localparam realtime T_CLK   = 500ns;
    localparam realtime T_FRAME = 16 * T_CLK;
    localparam int      N_CASES = 4 + 2 * 63;

    logic clk = 1'b0;
    logic car = 1'b0;
    logic rst_n;                // unknown until the reset test asserts it
    logic clk_on = 1'b0;
    logic check_on = 1'b0;
    int   part = 0;
    int   parts = 1;

    always #(T_CLK / 2) if (clk_on) clk = !clk;
    always @(posedge clk) car <= #25ns !car;

    int   failures = 0;
    int   unknowns = 0;
    int   cases = 0;
    event no_clock_check, final_check, count;

    for (genvar s = 0; s < SLOTS; s++) begin : slot
        kadsense_model_case #(.SLOT(s)) c (
            .clk, .rst_n, .car, .check_on
        );
        always @(no_clock_check) c.check_reset_state();
        always @(final_check) c.check_final();
        always @(count) begin
            failures += c.failures;
            unknowns += c.unknowns;
            cases    += c.active;
        end
    end

    initial begin
        if (!$value$plusargs("part=%d", part) || !$value$plusargs("parts=%d", parts)
            || part < 0 || part >= parts || parts * SLOTS < N_CASES) begin
            $display("kadsense_model_tb: give +part=K +parts=N with N x %0d slots for %0d cases",
                     SLOTS, N_CASES);
            $fatal(1);
        end

        // reset with no clock running
        #100ns;
        rst_n = 1'b0;
        check_on = 1'b1;
        #200ns;
        ->no_clock_check;
        #1ns;
        clk_on = 1'b1;
        #1us;

        // a search cut by a reset after its MSB read; it does not depend on the
        // imbalance, so the first part alone runs it
        if (part == 0) begin
            @(posedge clk) #100ns;
            rst_n = 1'b1;
            #(9 * T_FRAME + 3 * T_CLK + 130ns);
            rst_n = 1'b0;
            #(T_CLK + 70ns);
        end

        // a whole search, run two frames past its end. A late case at the wrong
        // carrier phase starts its first frame 1.15 us after this release.
        @(posedge clk) #100ns;
        #(2 * T_CLK);
        rst_n = 1'b1;
        #((5 + 6 * 3 + 2) * T_FRAME + 3 * T_CLK);
        ->final_check;
        #1ns;
        check_on = 1'b0;
        ->count;
        #1ns;

        $display("listed = %0d", N_CASES);
        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
