// kadsense_ctrl: frame timing and start-up trim search of the kadsense channel.
//
// Frames of 16 clock periods are aligned to the carrier: a frame starts at a rising
// clock edge that sees car high, and rst_sense resets the sense nodes during its first
// period. rst_sense stays high through the wait frames, so the carrier-gated switch
// closes in every low half-period until the first trial. After WAIT_FRAMES frames a
// successive-approximation search tries each trim bit
// from the MSB for FRAMES_PER_BIT frames, strobes the comparator at the falling clock
// edge of the trial's last period and reads the latched result half a period into the
// next frame. When the LSB is decided, search falls and done rises; the code then stands
// while frames and reset pulses go on, and hold opens the demodulator for the first
// two periods of each frame, so every sampled reset level meets 7 high and 7 low
// carrier half-periods.
//
// Clock edges: frame and trial state on the rising edge; trim, search and done on the
// falling edge (the comparator read); cmp_clk is strobe_q gated with the low clock phase;
// hold is the rising-edge window of periods 0 and 1 gated with search low.

`timescale 1ns / 1ps

module kadsense_ctrl #(
    parameter int FRAMES_PER_BIT = 3,  // three frames settle the 50 kHz filter at the slow corner
    parameter int WAIT_FRAMES    = 5
) (
    input  logic       clk,        // 2 MHz, one period per carrier half-period
    input  logic       rst_n,      // asynchronous, active low
    input  logic       car,        // 1 MHz carrier, toggles 25 ns after rising clk
    input  logic       cmp,        // comparator SR latch, 1: residual positive
    output logic [5:0] trim,       // DAC code, offset binary
    output logic       search,     // high until the code stands
    output logic       rst_sense,  // sense-node reset, first period of each frame
    output logic       hold,       // demodulator open, periods 0 and 1 once the code stands
    output logic       cmp_clk,    // comparator strobe, low clock phase
    output logic       done        // code stands
);

    localparam int PERIODS = 16;
    localparam int FCNT_MAX = (WAIT_FRAMES > FRAMES_PER_BIT) ? WAIT_FRAMES : FRAMES_PER_BIT;
    localparam int FCNT_W = $clog2(FCNT_MAX + 1);

    // rising-edge state
    logic              started;    // first frame begun
    logic [3:0]        per;        // period within frame
    logic              waiting;    // start-up wait frames
    logic [FCNT_W-1:0] fcnt;       // frame within wait or trial
    logic [5:0]        trial_oh;   // bit under trial, one-hot
    logic [5:0]        read_oh;    // bit to decide at the next falling edge
    logic              strobe_q;   // last period of a trial
    logic              rst_q;
    logic              hold_win_q; // periods 0 and 1 of a frame

    logic fstart;       // this rising edge starts a frame
    logic trial_last;   // current frame is the last of a trial

    // A frame waits for car high at its start, so a frame that ends out of phase
    // with the carrier stretches its last period until the carrier comes round.
    assign fstart     = (!started || per == 4'(PERIODS - 1)) && car;
    assign trial_last = started && !waiting && (|trial_oh)
                        && (fcnt == FCNT_W'(FRAMES_PER_BIT - 1));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            started  <= 1'b0;
            per      <= '0;
            waiting  <= 1'b1;
            fcnt     <= '0;
            trial_oh <= 6'b100000;
            read_oh  <= '0;
            strobe_q <= 1'b0;
            rst_q    <= 1'b1;
            hold_win_q <= 1'b0;
        end else begin
            rst_q    <= fstart || !started || waiting;  // held until the first trial
            hold_win_q <= fstart || (started && per == 4'd0);
            strobe_q <= per == 4'(PERIODS - 2) && trial_last;
            read_oh  <= (fstart && trial_last) ? trial_oh : '0;
            if (fstart) begin
                per     <= '0;
                started <= 1'b1;
                if (!started) begin
                    fcnt <= '0;
                end else if (waiting) begin
                    if (fcnt == FCNT_W'(WAIT_FRAMES - 1)) begin
                        waiting <= 1'b0;
                        fcnt    <= '0;
                    end else begin
                        fcnt <= fcnt + 1'b1;
                    end
                end else if (|trial_oh) begin
                    if (trial_last) begin
                        trial_oh <= trial_oh >> 1;
                        fcnt     <= '0;
                    end else begin
                        fcnt <= fcnt + 1'b1;
                    end
                end
            end else if (started && per != 4'(PERIODS - 1)) begin
                per <= per + 1'b1;
            end
        end
    end

    // Comparator read, half a period after the frame start that ends a trial.
    // The decided bit takes cmp and the next bit is set for its trial.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim   <= 6'b100000;
            search <= 1'b1;
            done   <= 1'b0;
        end else if (|read_oh) begin
            trim <= (trim & ~read_oh) | (cmp ? read_oh : 6'b0) | (read_oh >> 1);
            if (read_oh[0]) begin
                search <= 1'b0;
                done   <= 1'b1;
            end
        end
    end

    // strobe_q changes only while clk is high, so the gate cannot glitch. hold_win_q
    // and search change on opposite clock edges, so their gate cannot glitch either;
    // in the frame where search falls, hold rises with it half a period late.
    assign cmp_clk   = strobe_q && !clk;
    assign rst_sense = rst_q;
    assign hold      = hold_win_q && !search;

endmodule
