// Wake-up sequencer of the channel: power-down release, boost and ready on the always-on clock.
`timescale 1ns / 1ns

module wake_seq #(
    parameter int BOOST_CYCLES = 2,
    parameter int READY_CYCLES = 83  // 2.5 ms, a 250 us window after the slowest wake-up (2.25 ms)
) (
    input  logic clk,   // 32.768 kHz, always on
    input  logic en,
    input  logic rst_n,
    output logic pd_b,
    output logic boost,
    output logic ready
);

    localparam int COUNT_LAST  = READY_CYCLES - 1;
    localparam int COUNT_WIDTH = $clog2(COUNT_LAST + 1);

    logic                   clear_n;
    logic                   gate_open;
    logic                   gated_clk;
    logic                   sync_first;
    logic [COUNT_WIDTH-1:0] count;

    assign clear_n = en & rst_n;

    // CLOCK GATE

    // The gate latch samples clear_n, which is asynchronous to clk, so it can
    // go metastable. It only ever opens on the same edge that the synchroniser
    // below takes as its first, and that synchroniser absorbs the uncertainty.
    always_latch begin
        if (!clk)
            gate_open = clear_n;
    end

    assign gated_clk = clk & gate_open;

    // RELEASE SYNCHRONISER

    // The first stage takes a constant one, so a release is exactly a reset
    // synchroniser and every release restarts the whole sequence. At the first
    // edge after a release every other register already sees its clear value
    // at D, so a recovery miss on the release cannot change it.
    always_ff @(posedge gated_clk or negedge clear_n) begin
        if (!clear_n) begin
            sync_first <= 1'b0;
            pd_b       <= 1'b0;
        end else begin
            sync_first <= 1'b1;
            pd_b       <= sync_first;
        end
    end

    // CYCLE COUNTER

    // count equals the number of gated edges since the en edge, less one.
    always_ff @(posedge gated_clk or negedge clear_n) begin
        if (!clear_n)
            count <= '0;
        else if (sync_first && count != COUNT_WIDTH'(COUNT_LAST))
            count <= count + 1'b1;
    end

    // REGISTERED OUTPUTS

    always_ff @(posedge gated_clk or negedge clear_n) begin
        if (!clear_n) begin
            boost <= 1'b0;
            ready <= 1'b0;
        end else begin
            boost <= sync_first && count < COUNT_WIDTH'(BOOST_CYCLES);
            ready <= count >= COUNT_WIDTH'(READY_CYCLES - 2);
        end
    end

endmodule
