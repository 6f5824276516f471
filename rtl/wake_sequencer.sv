// Wake-up sequencer of the mixer. When PD falls, a two-flop synchroniser starts a
// saturating counter, and BIAS_EN, LO_EN and IF_EN rise on the clock edges
// BIAS_CYCLE, LO_CYCLE and IF_CYCLE, where edge 0 is the first rising CLK edge
// after PD falls. READY rises with IF_EN. PD clears every register at once and
// holds the gated clock high, so nothing inside toggles in power-down.

`timescale 1ns / 1ps

module wake_sequencer #(
    parameter int BIAS_CYCLE = 2,
    parameter int LO_CYCLE   = 6,
    parameter int IF_CYCLE   = 12
) (
    input  logic CLK,
    input  logic PD,
    output logic BIAS_EN,
    output logic LO_EN,
    output logic IF_EN,
    output logic READY
);

    localparam int SYNC_CYCLES = 2;
    localparam int LAST = IF_CYCLE - SYNC_CYCLES;
    localparam int COUNT_BITS = $clog2(LAST + 1);

    if (BIAS_CYCLE < SYNC_CYCLES || LO_CYCLE < BIAS_CYCLE || IF_CYCLE < LO_CYCLE
            || IF_CYCLE <= SYNC_CYCLES) begin : bad_cycles
        $fatal(1, "wake_sequencer needs 2 <= BIAS_CYCLE <= LO_CYCLE <= IF_CYCLE and IF_CYCLE > 2");
    end

    // Clock gate
    // An OR holds the gated clock high in power-down. Releasing PD then never makes
    // a rising edge of its own, and the first edge inside is a real CLK edge.
    logic gated_clock;
    assign gated_clock = CLK | PD;

    // Synchroniser
    logic [SYNC_CYCLES-1:0] synchroniser;
    logic synchronised;

    always_ff @(posedge gated_clock or posedge PD)
        if (PD) synchroniser <= '0;
        else synchroniser <= {synchroniser[SYNC_CYCLES-2:0], 1'b1};

    assign synchronised = synchroniser[SYNC_CYCLES-1];

    // Saturating counter
    // Counts stay put above LAST as well, because the comparisons below already
    // read every such value as the end of the wake.
    logic [COUNT_BITS-1:0] count;

    always_ff @(posedge gated_clock or posedge PD)
        if (PD) count <= '0;
        else if (!synchronised) count <= '0;
        else if (count < COUNT_BITS'(LAST)) count <= count + 1'b1;

    // Enables
    // Each is reloaded on every edge from its comparison, so a flip-flop that
    // powered up in the wrong state is corrected on the next edge.
    always_ff @(posedge gated_clock or posedge PD)
        if (PD) begin
            BIAS_EN <= 1'b0;
            LO_EN   <= 1'b0;
            IF_EN   <= 1'b0;
        end else begin
            BIAS_EN <= synchronised && count >= COUNT_BITS'(BIAS_CYCLE - SYNC_CYCLES);
            LO_EN   <= synchronised && count >= COUNT_BITS'(LO_CYCLE - SYNC_CYCLES);
            IF_EN   <= synchronised && count >= COUNT_BITS'(IF_CYCLE - SYNC_CYCLES);
        end

    assign READY = IF_EN;

endmodule
