// kadsense_model: real-number model of the kadsense channel, evaluated on a fixed time step.
//
// The bridge imbalance less the DAC's commutated level drives the differential sense
// node, which each reset returns to vrst. The amplifier applies the closed-loop gain, the
// measured step response and the dc path's high-pass; the demodulator chops the DDA
// output into the RC filter while hold is low and leaves the filter floating while it is
// high. The comparator latches the filter output on each rising cmp_clk. Every voltage is
// differential, in mV, and the parameters come from kadsense_model_params.svh.

`timescale 1ns / 1ps

module kadsense_model #(
    parameter int SEED = 1                  // noise seed, fixed
) (
    input  logic       car,                 // 1 MHz carrier, as in the channel
    input  logic       rst_sense,           // sense-node reset, from kadsense_ctrl
    input  logic       hold,                // demodulator open, from kadsense_ctrl
    input  logic       cmp_clk,             // comparator strobe, from kadsense_ctrl
    input  logic [5:0] trim,                // DAC code, offset binary
    input  logic       search,              // rounding unit on while high, as in the channel
    input  real        dc_ff,               // sensor imbalance Cp - Cn in fF; may step at any time
    input  logic       noise_on,            // 1: the three seeded noise sources run
    output logic       cmp,                 // comparator latch, same sense as the transistor channel's cmp into kadsense_ctrl
    output real        vdda_mv,             // DDA differential output, mV
    output real        vfilt_mv             // filter differential output, mV
);

    `include "kadsense_model_params.svh"

    localparam int  DEPTH = 256;            // delay lines, in steps
    localparam real PI = 3.14159265358979;

    // imbalance that code cancels exactly, rounding unit off
    function real level_ff(input int code);
        level_ff = LEVEL0_FF
                   + (code[0] ? BIT0_FF : 0.0) + (code[1] ? BIT1_FF : 0.0)
                   + (code[2] ? BIT2_FF : 0.0) + (code[3] ? BIT3_FF : 0.0)
                   + (code[4] ? BIT4_FF : 0.0) + (code[5] ? BIT5_FF : 0.0);
    endfunction

    real rounding_ff;                       // shift of every level while search is high
    real cmp_offset_ff;                     // cmp rises once dc_ff exceeds the level by this much
    real dac_share;                         // imbalance cancelled per fF of level, with the DAC's lag

    // A testbench may set this to put one sample on the node at the next reset release,
    // as the pedestal bench does on transistors.
    real ped_inject_mv = 0.0;

    // step coefficients
    real a_reset, a_fast, a_slow, a_hp, a_filter, a_dac_noise;
    real sigma_amp_mv, sigma_ktc_mv, sigma_dac_ff;
    int  amp_steps, demod_steps, dac_steps;

    // state
    real  charge_mv;                        // node charge left by the last reset, as a voltage
    real  coupled_mv, node_mv, dac_mv, level_now_ff, dac_noise_ff;
    real  pole_fast_mv, pole_slow_mv, servo_mv;
    logic resetting_q;
    logic car_line [0:DEPTH-1];
    real  vin_line [0:DEPTH-1];
    int   head;
    int   seed_amp, seed_ktc, seed_dac;

    // Box-Muller from $random; each source keeps its own seed
    function automatic real box_muller(input int first, input int second);
        real u1, u2;
        u1 = ((first & 32'h7fffffff) + 1.0) / 2147483649.0;
        u2 = (second & 32'h7fffffff) / 2147483648.0;
        box_muller = $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
    endfunction

    function real gauss_amp();
        gauss_amp = box_muller($random(seed_amp), $random(seed_amp));
    endfunction

    function real gauss_ktc();
        gauss_ktc = box_muller($random(seed_ktc), $random(seed_ktc));
    endfunction

    function real gauss_dac();
        gauss_dac = box_muller($random(seed_dac), $random(seed_dac));
    endfunction

    function automatic real smoothing(input real tau_ns);
        smoothing = (tau_ns > 0.0) ? 1.0 - $exp(-DT_NS / tau_ns) : 1.0;
    endfunction

    function automatic int delay_steps(input real delay_ns);
        delay_steps = $rtoi(delay_ns / DT_NS + 0.5);
        if (delay_steps < 0) delay_steps = 0;
        if (delay_steps > DEPTH - 1) delay_steps = DEPTH - 1;
    endfunction

    // share of a carrier-rate square wave behind delay_ns that the demodulator keeps
    function automatic real demodulated(input real delay_ns);
        real lag_ns;
        lag_ns = delay_ns - demod_steps * DT_NS;
        demodulated = 1.0 - 4.0 * ((lag_ns < 0.0) ? -lag_ns : lag_ns) / 1000.0;
    endfunction

    function automatic int back(input int steps);
        back = (head - steps + DEPTH) % DEPTH;
    endfunction

    initial begin
        rounding_ff   = ROUNDING_FF_SET;
        cmp_offset_ff = CMP_OFFSET_MV / SENS_MV_PER_FF;

        a_reset     = smoothing(RESET_TAU_NS);
        a_fast      = smoothing(TAU_FAST_NS);
        a_slow      = smoothing(TAU_SLOW_NS);
        a_hp        = smoothing(1.0e6 / (2.0 * PI * HP_KHZ));
        a_filter    = smoothing(1.0e6 / (2.0 * PI * FILTER_KHZ));
        a_dac_noise = smoothing(1.0e6 / (2.0 * PI * DAC_NOISE_KHZ));
        amp_steps   = delay_steps(AMP_DELAY_NS);
        demod_steps = delay_steps(DEMOD_DELAY_NS);
        dac_steps   = delay_steps(DAC_DELAY_NS);

        // A settled edge behind a delay d, or a pole of tau, leaves the demodulated
        // carrier 1 - 4 d / 1000 ns of its level, so the sensor path keeps
        // 1 - 4 (amp + poles - demod) / 1000 and the DAC, dac_steps later, less.
        // Delays round to whole steps.
        dac_share = demodulated(amp_steps * DT_NS + TAU_FAST_NS + TAU_SLOW_NS + dac_steps * DT_NS)
                    / demodulated(amp_steps * DT_NS + TAU_FAST_NS + TAU_SLOW_NS);

        // white sources of one-sided density d are d / sqrt(2 dt) a step
        sigma_amp_mv = VN_NV * 1.0e-6 / $sqrt(2.0 * DT_NS * 1.0e-9);
        sigma_ktc_mv = KTC_UV * 1.0e-3;
        sigma_dac_ff = DAC_NOISE_AF * 1.0e-3 / $sqrt(2.0 * DT_NS * 1.0e-9);

        seed_amp = 3 * SEED + 1;
        seed_ktc = 3 * SEED + 2;
        seed_dac = 3 * SEED + 3;

        charge_mv    = 0.0;
        dac_noise_ff = 0.0;
        pole_fast_mv = 0.0;
        pole_slow_mv = 0.0;
        servo_mv     = 0.0;
        resetting_q  = 1'b0;
        head         = 0;
        for (int i = 0; i < DEPTH; i++) begin
            car_line[i] = 1'b0;
            vin_line[i] = 0.0;
        end
        cmp      = 1'b0;
        vdda_mv  = 0.0;
        vfilt_mv = 0.0;

        forever begin
            #(DT_NS);
            evaluate();
        end
    end

    task automatic evaluate();
        logic car_now, resetting, chop_demod, chop_dac;
        real  vin_mv;

        car_now = (car === 1'b1);
        head = (head + 1) % DEPTH;
        car_line[head] = car_now;
        chop_demod = car_line[back(demod_steps)];
        chop_dac   = car_line[back(dac_steps)];

        // sense node: the bridge drives +-X/2 about its mean, the reset pins the node
        // to vrst (0) in the low phase, and its release leaves a kT/C sample
        coupled_mv = K_NODE_MV_PER_FF * dc_ff * (car_now ? 0.5 : -0.5);
        resetting  = (rst_sense === 1'b1) && !car_now;
        if (resetting) begin
            charge_mv += (coupled_mv - charge_mv) * a_reset;
        end else if (resetting_q) begin
            if (noise_on === 1'b1) charge_mv -= sigma_ktc_mv * gauss_ktc();
            charge_mv -= ped_inject_mv;
            ped_inject_mv = 0.0;
        end
        resetting_q = resetting;
        node_mv = coupled_mv - charge_mv;

        // trim DAC, commutated by its own delayed copy of the carrier
        if (noise_on === 1'b1) begin
            dac_noise_ff += (sigma_dac_ff * gauss_dac() - dac_noise_ff) * a_dac_noise;
        end else begin
            dac_noise_ff = 0.0;
        end
        level_now_ff = level_ff(int'(trim)) + ((search === 1'b1) ? rounding_ff : 0.0) + dac_noise_ff;
        dac_mv = K_NODE_MV_PER_FF * level_now_ff * (chop_dac ? 0.5 : -0.5);

        // amplifier: delay, two poles, gain, and the dc path's high-pass
        vin_mv = node_mv - dac_mv;
        if (noise_on === 1'b1) vin_mv += sigma_amp_mv * gauss_amp();
        vin_line[head] = vin_mv;
        pole_fast_mv += (vin_line[back(amp_steps)] - pole_fast_mv) * a_fast;
        pole_slow_mv += (pole_fast_mv - pole_slow_mv) * a_slow;
        vdda_mv = GAIN * pole_slow_mv - servo_mv;
        servo_mv += vdda_mv * a_hp;

        // demodulator into the RC filter; the whole quad opens while hold is high
        if (hold !== 1'b1) begin
            vfilt_mv += ((chop_demod ? vdda_mv : -vdda_mv) - vfilt_mv) * a_filter;
        end
    endtask

    // comparator: the SR latch holds each decision until the next strobe
    always @(posedge cmp_clk) begin
        cmp <= (vfilt_mv > CMP_OFFSET_MV);
    end

endmodule
