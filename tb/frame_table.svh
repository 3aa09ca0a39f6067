    typedef struct packed {
        logic       rst, cmp, pre, dmp, pha, phb, xfr, cf1, cf2;
        logic [3:0] leg;
        logic       amb, valid;
    } controls_t;

    // The ramp-rejecting window opens with phase b in 44 to 47 and closes it at
    // 171, so phase a keeps its cycles in both windows.
    function automatic logic phase_a_cycle(int n);
        return n >= 48 && n <= 167 && (n - 48) % 16 < 8;
    endfunction

    function automatic logic phase_b_cycle(int n, logic window_mode);
        if (window_mode)
            return (n >= 44 && n <= 47) || (n >= 56 && n <= 159 && (n - 56) % 16 < 8)
                   || (n >= 168 && n <= 171);
        return n >= 56 && n <= 175 && (n - 56) % 16 < 8;
    endfunction

    // the frame table; a negative cycle is the reset state
    function automatic controls_t expected_controls(int n, logic window_mode, logic test_mode,
                                                    logic [3:0] code_bits);
        controls_t c = '0;
        if (n < 0) begin
            c.rst = 1'b1;
            c.pre = 1'b1;
            c.dmp = 1'b1;
            return c;
        end
        c.rst = n >= 1 && n <= 15;
        c.cmp = n >= 17 && n <= 38;
        if (window_mode)
            c.dmp = n <= 15 || (n >= 40 && n <= 43) || n >= 172;
        else
            c.dmp = n <= 15 || (n >= 40 && n <= 47) || n >= 176;
        c.pha = phase_a_cycle(n);
        c.phb = phase_b_cycle(n, window_mode);
        c.xfr = n >= 177;
        c.cf1 = n <= 183 && n % 4 == 0;
        c.cf2 = n <= 183 && n % 4 == 2;
        c.leg = (test_mode && c.pha) ? code_bits : 4'd0;
        c.amb = test_mode;
        c.valid = n >= 188 && n <= 190;
        return c;
    endfunction

    function automatic controls_t observed();
        return '{rst, cmp, pre, dmp, pha, phb, xfr, cf1, cf2, leg, amb, valid};
    endfunction
