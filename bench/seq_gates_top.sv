`timescale 1ns/1ps

// the routed netlist with the rtl's port order, for co-simulation
module seq_gates_top (
    input  logic clk,
    input  logic en,
    input  logic rst_n,
    input  logic agood,
    input  logic qsign,
    input  logic range,
    output logic ana_en,
    output logic kick,
    output logic range_q,
    output logic ready,
    output logic timeout
);

    qosc_seq routed (.*);

endmodule
