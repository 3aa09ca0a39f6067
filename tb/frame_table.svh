    typedef struct packed {
        logic       rst, cmp, pre, dmp, pha, phb, xfr, cf1, cf2;
        logic [3:0] leg;
        logic       amb, valid;
    } controls_t;

    // the frame table
    function automatic controls_t window(int n, logic test_mode, logic [3:0] code_bits);
        controls_t c = '0;
        if (n < 0) begin
            c.rst = 1'b1;
            c.pre = 1'b1;
            c.dmp = 1'b1;
            return c;
        end
        c.rst = n >= 1 && n <= 15;
        c.cmp = n >= 17 && n <= 38;
        c.dmp = n <= 15 || (n >= 40 && n <= 47) || n >= 176;
        c.pha = n >= 48 && n <= 175 && (n - 48) % 16 < 8;
        c.phb = n >= 48 && n <= 175 && (n - 48) % 16 >= 8;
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
