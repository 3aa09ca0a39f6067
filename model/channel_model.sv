`timescale 1ns / 1ps

module channel_model (
    input  logic       rst, cmp, pre, dmp, pha, phb, xfr, cf1, cf2, amb,
    input  logic [3:0] leg,
    input  real        ambient,
    input  real        beacon,
    input  logic       light,
    output real        outp,
    output real        outn
);

    real injected;
    real memory;
    real incident;
    real common_gate;
    real held_ambient;
    real charge;
    real current;
    real target;
    real since;
    real capa;
    real capb;

    // cf1 and cf2 refresh the common-mode feedback, which holds the output
    // common mode at vocm in the model, so they move nothing here
    logic unused_refresh;
    assign unused_refresh = cf1 ^ cf2;

    test_injector injector (
        .leg(leg), .amb(amb), .injected(injected)
    );

    photodiode_node photodiode (
        .ambient(ambient), .beacon(beacon), .light(light), .injected(injected),
        .memory(memory), .incident(incident), .common_gate(common_gate)
    );

    ambient_compensator compensator (
        .cmp(cmp), .pre(pre), .incident(incident), .memory(memory),
        .held_ambient(held_ambient)
    );

    input_stage front (
        .common_gate(common_gate), .held_ambient(held_ambient), .charge(charge),
        .current(current), .target(target), .since(since)
    );

    correlating_integrator integrator (
        .rst(rst), .dmp(dmp), .pha(pha), .phb(phb), .charge(charge), .current(current),
        .target(target), .since(since), .capa(capa), .capb(capb)
    );

    sc_amplifier amplifier (
        .xfr(xfr), .capa(capa), .capb(capb), .outp(outp), .outn(outn)
    );

endmodule
