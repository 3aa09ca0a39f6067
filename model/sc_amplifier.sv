`timescale 1ns / 1ps

module sc_amplifier (
    input  logic xfr,
    input  real  capa,
    input  real  capb,
    output real  outp,
    output real  outn
);

    real capacitor_a = channel_parameters::get("capacitor_a");
    real capacitor_b = channel_parameters::get("capacitor_b");
    real feedback = channel_parameters::get("feedback");
    real ota_gain = channel_parameters::get("ota_gain");
    real ota_swing = channel_parameters::get("ota_swing");
    real input_cm_0 = channel_parameters::get("input_common_mode_0");
    real input_cm_1 = channel_parameters::get("input_common_mode_1");
    real offset = channel_parameters::get("amplifier_offset");
    real vocm = channel_parameters::get("vocm");
    real beta = feedback / (feedback + 0.5 * (capacitor_a + capacitor_b));

    // closed-loop output for an ideal-amplifier output `drive`, with the OTA's
    // gain halved at a differential output of ota_swing; the left side rises
    // monotonically in v, so bisection between 0 and drive finds it
    function automatic real settle(real drive);
        real low = drive < 0.0 ? drive : 0.0;
        real high = drive < 0.0 ? 0.0 : drive;
        real middle = 0.0;
        for (int step = 0; step < 60; step++) begin
            middle = 0.5 * (low + high);
            if (middle * (1.0 + (1.0 + (middle / ota_swing) ** 2) / (ota_gain * beta)) > drive)
                high = middle;
            else
                low = middle;
        end
        return middle;
    endfunction

    real difference = 0.0;

    assign outp = vocm + 0.5 * difference;
    assign outn = vocm - 0.5 * difference;

    // in transfer the caps' charge moves onto Cf; out of it Cf is shorted
    always @(xfr or capa or capb) begin
        real virtual_ground;
        difference = 0.0;
        if (xfr) begin
            virtual_ground = input_cm_0 + input_cm_1 * 0.5 * (capa + capb);
            difference = settle((capacitor_a * (capa - virtual_ground)
                                 - capacitor_b * (capb - virtual_ground)) / feedback + offset);
        end
    end

endmodule
