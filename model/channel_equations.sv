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

    // a node of `capacitance` that takes `charge` evenly over `elapsed` and
    // leaks through `conductance` towards `reference`
    function automatic real leaky_level(real level, real charge, real capacitance,
                                        real conductance, real reference, real elapsed);
        real offset = level - reference;
        real decay;
        if (elapsed <= 0.0)
            return level + charge / capacitance;
        decay = conductance * elapsed / capacitance;
        if (decay < 1e-9)
            return level + (charge - conductance * offset * elapsed) / capacitance;
        return reference + offset
               + (charge / (conductance * elapsed) - offset) * (1.0 - $exp(-decay));
    endfunction

endpackage
