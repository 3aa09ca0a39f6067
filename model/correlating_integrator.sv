`timescale 1ns / 1ps

module correlating_integrator (
    input  logic rst,
    input  logic dmp,
    input  logic pha,
    input  logic phb,
    input  real  charge,
    input  real  current,
    input  real  target,
    input  real  since,
    output real  capa,
    output real  capb
);

    real capacitor_a = channel_parameters::get("capacitor_a");
    real capacitor_b = channel_parameters::get("capacitor_b");
    real switch_node = channel_parameters::get("switch_node");
    real conductance = channel_parameters::get("switch_node_conductance");
    real reset_level_a = channel_parameters::get("reset_level_a");
    real reset_level_b = channel_parameters::get("reset_level_b");
    real vdump = channel_parameters::get("vdump");
    real avdd = channel_parameters::get("avdd");
    real lag = channel_parameters::get("lag");
    real switch_charge = channel_parameters::get("switch_charge");
    real changeover_charge = channel_parameters::get("changeover_charge");

    real  level_a = reset_level_a;
    real  level_b = reset_level_b;
    real  node = vdump;
    real  taken = 0.0;
    real  last = 0.0;
    logic on_a = 1'b0;
    logic on_b = 1'b0;
    logic on_dump = 1'b0;

    assign capa = level_a;
    assign capb = level_b;

    // charge that has reached d up to now, from the input stage's state
    function automatic real delivered();
        return charge + channel_equations::lag_charge(current, target, lag,
                                                      channel_equations::now() - since);
    endfunction

    always @(rst or dmp or pha or phb) begin
        real total;
        real step;
        real elapsed;
        total = delivered();
        step = total - taken;
        taken = total;
        elapsed = channel_equations::now() - last;
        last += elapsed;

        // the interval just ended, with the switches as they stood; the Icg sink
        // and M2 leave d a conductance, taken towards vdump
        if (on_dump) begin
            node = vdump;
        end else if (on_a) begin
            level_a = channel_equations::leaky_level(level_a, step, capacitor_a + switch_node,
                                                     conductance, vdump, elapsed);
            node = level_a;
        end else if (on_b) begin
            level_b = channel_equations::leaky_level(level_b, step, capacitor_b + switch_node,
                                                     conductance, vdump, elapsed);
            node = level_b;
        end else begin
            node = channel_equations::leaky_level(node, step, switch_node, conductance, vdump,
                                                  elapsed);
            node = node < 0.0 ? 0.0 : (node > avdd ? avdd : node);
        end

        // the phase-a gate leaves its own charge as it opens
        if (on_a && !pha)
            level_a += switch_charge / capacitor_a;

        // new switch state; d shares its charge with the cap that it joins, and a
        // changeover from phase b to phase a leaves a charge of its own on cap A
        if (dmp)
            node = vdump;
        if (pha && !on_a) begin
            level_a = (capacitor_a * level_a + switch_node * node) / (capacitor_a + switch_node);
            if (on_b)
                level_a += changeover_charge / capacitor_a;
            node = level_a;
        end
        if (phb && !on_b) begin
            level_b = (capacitor_b * level_b + switch_node * node) / (capacitor_b + switch_node);
            node = level_b;
        end
        if (rst) begin
            level_a = reset_level_a;
            level_b = reset_level_b;
        end
        on_a = pha;
        on_b = phb;
        on_dump = dmp;
    end

endmodule
