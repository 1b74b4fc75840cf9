// Timing reference of the wake sequencer, counted in clock edges after the release.
`timescale 1ns / 1ps

module wake_seq_model #(
    parameter int BOOST_CYCLES = 2,
    parameter int READY_CYCLES = 83
) (
    input  logic clk,
    input  logic en,
    input  logic rst_n,
    output logic pd_b,
    output logic boost,
    output logic ready
);

    int edges;  // rising clk edges since en and rst_n were both high

    always @(posedge clk or negedge en or negedge rst_n) begin
        if (!(en && rst_n))
            edges = 0;
        else if (edges < READY_CYCLES)
            edges = edges + 1;
    end

    always_comb begin
        pd_b  = en && rst_n && edges >= 2;
        boost = pd_b && edges < 2 + BOOST_CYCLES;
        ready = en && rst_n && edges >= READY_CYCLES;
    end

endmodule
