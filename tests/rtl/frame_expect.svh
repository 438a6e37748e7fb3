// frame_expect: expected search, hold and the per-sample comparison of the
// logic's outputs, shared by the logic's Icarus benches. The including module
// gives released(), f0_known, f0, trial_end(), exp_trim(), fail() and the outputs.

    function automatic logic exp_rst_sense(realtime t);
        realtime tf;
        if (!released() || !f0_known) return 1'b1;
        tf = t - f0;
        if (tf < N_WAIT * T_FRAME + T_CLK) return 1'b1;   // held through the wait frames
        return (tf - T_FRAME * $floor(tf / T_FRAME)) < T_CLK;
    endfunction

    function automatic logic exp_cmp_clk(realtime t);
        if (!released() || !f0_known) return 1'b0;
        for (int j = 0; j < 6; j++)
            if (t >= trial_end(j) - T_CLK / 2 && t < trial_end(j)) return 1'b1;
        return 1'b0;
    endfunction

    function automatic logic exp_search(realtime t);
        if (!released() || !f0_known) return 1'b1;
        return t < trial_end(5) + T_CLK / 2;
    endfunction

    // periods 0 and 1 of each frame once search is low
    function automatic logic exp_hold(realtime t);
        realtime tf;
        if (!released() || !f0_known || exp_search(t)) return 1'b0;
        tf = t - f0;
        return (tf - T_FRAME * $floor(tf / T_FRAME)) < 2 * T_CLK;
    endfunction

    task automatic compare();
        realtime t = $realtime;
        if ($isunknown(outs)) return; // counted below
        if (rst_sense !== exp_rst_sense(t))
            fail($sformatf("rst_sense %b, expected %b", rst_sense, exp_rst_sense(t)));
        if (cmp_clk !== exp_cmp_clk(t))
            fail($sformatf("cmp_clk %b, expected %b", cmp_clk, exp_cmp_clk(t)));
        if (hold !== exp_hold(t))
            fail($sformatf("hold %b, expected %b", hold, exp_hold(t)));
        if (search !== exp_search(t))
            fail($sformatf("search %b, expected %b", search, exp_search(t)));
        if (done !== !exp_search(t))
            fail($sformatf("done %b, expected %b", done, !exp_search(t)));
        if (trim !== exp_trim(t))
            fail($sformatf("trim %0d, expected %0d", trim, exp_trim(t)));
    endtask
