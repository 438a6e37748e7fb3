// kadsense_ctrl_tb: self-checking Icarus bench of kadsense_ctrl, run by scripts/logic_bench.py
//
// Two instances (FRAMES_PER_BIT 2 and 3) share one clock and carrier, each with an
// ideal comparator stand-in and a checker that holds every output to a timeline of
// its own. The last lines are "failures = N" and "unknowns = N".

`timescale 1ns / 1ps

// One instance with its comparator stand-in and checker.
//
// The imbalance u is in LSB from the DAC's -FS end. After the search code c cancels
// c + 0.5; while search is high the rounding unit moves each trial level half an LSB
// down, so the comparator sees u - c and a rounding search ends at floor(u).
module kadsense_ctrl_check #(
    parameter int FPB = 2
) (
    input  logic clk,
    input  logic rst_n,
    input  logic car,
    input  real  u,
    input  logic check_on
);

    localparam realtime T_CLK   = 500ns;
    localparam realtime T_FRAME = 16 * T_CLK;
    localparam int      N_WAIT  = 5;

    logic [5:0] trim;
    logic       search, rst_sense, hold, cmp_clk, done;
    logic       cmp;
    // $isunknown of a concatenation of a vector and bits reads 1 in Icarus 13, so test this
    wire [10:0] outs = {trim, search, rst_sense, hold, cmp_clk, done};

    int failures = 0;
    int unknowns = 0;

    kadsense_ctrl #(.FRAMES_PER_BIT(FPB)) dut (
        .clk, .rst_n, .car, .cmp,
        .trim, .search, .rst_sense, .hold, .cmp_clk, .done
    );

    // comparator stand-in: SR latch, unknown until the first strobe
    always @(negedge rst_n) cmp = 1'bx;
    always @(posedge cmp_clk) begin
        #40ns cmp = (u - real'(trim)) > 0.0;
    end

    // first frame: first rising edge after release that sees car high
    logic    f0_known = 1'b0;
    realtime f0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) f0_known = 1'b0;
        else if (!f0_known && car === 1'b1) begin
            f0       = $realtime;
            f0_known = 1'b1;
        end
    end

    // end of trial j (0 = MSB), the rising edge after its strobe
    function automatic realtime trial_end(int j);
        return f0 + (N_WAIT + FPB * (j + 1)) * T_FRAME;
    endfunction

    // the code after the reads at or before t, decided on the bench's own arithmetic
    function automatic logic [5:0] exp_trim(realtime t);
        logic [5:0] code = 6'b100000;
        if (!rst_n || !f0_known) return code;
        for (int j = 0; j < 6; j++) begin
            if (t < trial_end(j) + T_CLK / 2) break;
            if (!((u - real'(code)) > 0.0)) code[5-j] = 1'b0;
            if (j < 5) code[4-j] = 1'b1;
        end
        return code;
    endfunction

    int shown = 0;

    task automatic fail(string what);
        failures++;
        if (shown < 20) begin
            $display("FAIL fpb=%0d t=%0.1f ns u=%0.2f: %s", FPB, $realtime, u, what);
            shown++;
        end
    endtask

    function automatic logic released();
        return rst_n === 1'b1;
    endfunction

`include "frame_expect.svh"

    // sample 1 ns after each clock edge and 1 ns before the next
    always @(clk) begin
        if (check_on) begin
            fork
                begin #1ns   compare(); end
                begin #249ns compare(); end
            join_none
        end
    end

    // reset takes effect at once, clock or no clock
    always @(negedge rst_n) begin
        if (check_on) begin
            #0.1ns;
            if (outs !== 11'b100000_1_1_0_0_0)
                fail($sformatf("reset state trim %b search %b rst_sense %b hold %b cmp_clk %b done %b",
                               trim, search, rst_sense, hold, cmp_clk, done));
        end
    end

    // unknown outputs, at each change and every 50 ns
    always @(trim, search, rst_sense, cmp_clk, done) begin
        #1ps;
        if (check_on && $isunknown(outs)) unknowns++;
    end
    initial begin
        #1ps;
        forever begin
            if (check_on && $isunknown(outs)) unknowns++;
            #50ns;
        end
    end

    // frame spacing and alignment, seen from rst_sense alone
    realtime last_rise = -1.0;
    always @(posedge rst_sense) begin
        if (check_on && rst_n) begin
            if (car !== 1'b1) fail("frame starts with car low");
            if (last_rise >= 0.0 && $realtime - last_rise != T_FRAME)
                fail($sformatf("frame of %0.1f ns", $realtime - last_rise));
            last_rise = $realtime;
        end
    end
    always @(negedge rst_n) last_rise = -1.0;

    // hold: never with search high, two periods wide, and seen after each search
    realtime hold_rise;
    int      hold_pulses = 0;
    always @(posedge hold) begin
        hold_rise = $realtime;
        if (check_on && rst_n) begin
            hold_pulses++;
            if (search !== 1'b0) fail("hold rises with search high");
        end
    end
    always @(negedge hold) begin
        if (check_on && rst_n && $realtime - hold_rise > 2 * T_CLK)
            fail($sformatf("hold %0.1f ns wide", $realtime - hold_rise));
    end
    always @(negedge rst_n) hold_pulses = 0;

    // strobe at a falling clock edge, 250 ns wide
    realtime strobe_rise;
    always @(posedge cmp_clk) begin
        strobe_rise = $realtime;
        if (check_on && clk !== 1'b0) fail("cmp_clk rises with clk high");
    end
    always @(negedge cmp_clk) begin
        if (check_on && rst_n && $realtime - strobe_rise != T_CLK / 2)
            fail($sformatf("cmp_clk %0.1f ns wide", $realtime - strobe_rise));
    end

    // the final code of a rounding search
    function automatic int exp_final();
        int c = int'($ceil(u)) - 1;
        return c < 0 ? 0 : c > 63 ? 63 : c;
    endfunction

    task automatic check_final();
        if (trim !== 6'(exp_final()))
            fail($sformatf("final code %0d, expected %0d", trim, exp_final()));
        if (done !== 1'b1) fail("done low at the end of the case");
        if (hold_pulses < 2) fail($sformatf("%0d hold pulses after the search", hold_pulses));
    endtask

    // the search ends after N_WAIT + 6 FPB frames, read half a period later
    realtime search_fall;
    always @(negedge search) begin
        search_fall = $realtime - f0;
        if (check_on && rst_n && search_fall != (N_WAIT + 6 * FPB) * T_FRAME + T_CLK / 2)
            fail($sformatf("search fell %0.1f ns after the first frame", search_fall));
    end

endmodule


module kadsense_ctrl_tb;

    localparam realtime T_CLK   = 500ns;
    localparam realtime T_FRAME = 16 * T_CLK;

    logic clk = 1'b0;
    logic car = 1'b0;
    logic rst_n;                // unknown until the reset test asserts it
    logic clk_on = 1'b0;
    logic check_on = 1'b0;
    real  u = 0.0;

    always #(T_CLK / 2) if (clk_on) clk = !clk;
    always @(posedge clk) car <= #25ns !car;

    kadsense_ctrl_check #(.FPB(2)) c2 (.clk, .rst_n, .car, .u, .check_on);
    kadsense_ctrl_check #(.FPB(3)) c3 (.clk, .rst_n, .car, .u, .check_on);

    int cases = 0;

    // one search: reset, release at a carrier phase, run three frames past the slower end
    task automatic run_case(real imbalance, bit late_phase);
        @(posedge clk) #100ns;
        rst_n = 1'b0;
        u = imbalance;
        #(2 * T_CLK);
        if (late_phase) #T_CLK;
        rst_n = 1'b1;
        #((5 + 6 * 3 + 3) * T_FRAME + 2 * T_CLK);
        c2.check_final();
        c3.check_final();
        cases++;
    endtask

    initial begin
        // reset with no clock running
        #100ns;
        rst_n = 1'b0;
        check_on = 1'b1;
        #200ns;
        if (c2.outs !== 11'b100000_1_1_0_0_0) begin
            c2.failures++;
            $display("FAIL reset state with no clock: %b", c2.outs);
        end
        clk_on = 1'b1;
        #1us;

        // both sides of each level's midpoint, both release phases
        for (int k = 1; k < 64; k++) begin
            run_case(k - 0.05, k % 2);
            run_case(k + 0.05, (k + 1) % 2);
        end
        // ends of the range
        run_case(-3.0, 0);
        run_case(0.3, 1);
        run_case(63.7, 0);
        run_case(80.0, 1);

        // reset in the middle of a search, then a whole search
        @(posedge clk) #100ns;
        rst_n = 1'b0;
        u = 21.4;
        #(2 * T_CLK) rst_n = 1'b1;
        #(9 * T_FRAME + 3 * T_CLK + 130ns);
        rst_n = 1'b0;
        #(T_CLK + 70ns);
        run_case(21.4, 0);

        $display("cases = %0d", cases);
        $display("failures = %0d", c2.failures + c3.failures);
        $display("unknowns = %0d", c2.unknowns + c3.unknowns);
        $finish;
    end

endmodule
