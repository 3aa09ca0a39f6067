`timescale 1ns / 1ps

package channel_equations;

    function automatic real now();
        return $realtime * 1e-9;
    endfunction

    function automatic real polynomial(real constant, real linear, real square, real x);
        return constant + x * (linear + x * square);
    endfunction

    // first-order lag from current `start` towards `target`, after `elapsed`
    function automatic real lag_current(real start, real target, real lag, real elapsed);
        if (lag <= 0.0)
            return target;
        return target + (start - target) * $exp(-elapsed / lag);
    endfunction

    // charge that the lagging current carries over `elapsed`
    function automatic real lag_charge(real start, real target, real lag, real elapsed);
        if (lag <= 0.0)
            return target * elapsed;
        return target * elapsed + (start - target) * lag * (1.0 - $exp(-elapsed / lag));
    endfunction

endpackage
