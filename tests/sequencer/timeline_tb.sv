// Wake timeline, PD clear and the stopped clock

`timescale 1ns / 1ps

module timeline_tb;

    localparam real PERIOD = 25.0;

    logic CLK = 0;
    logic PD;
    bit clock_running = 1;
    int failures = 0;

    always #(PERIOD / 2) if (clock_running) CLK = ~CLK;

    // Default counts, and a second set to show that the parameters are honoured
    logic [3:0] outputs_default, outputs_other;

    wake_sequencer dut (
        .CLK, .PD,
        .BIAS_EN(outputs_default[0]), .LO_EN(outputs_default[1]),
        .IF_EN(outputs_default[2]), .READY(outputs_default[3])
    );

    wake_sequencer #(.BIAS_CYCLE(3), .LO_CYCLE(9), .IF_CYCLE(14)) other (
        .CLK, .PD,
        .BIAS_EN(outputs_other[0]), .LO_EN(outputs_other[1]),
        .IF_EN(outputs_other[2]), .READY(outputs_other[3])
    );

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL at %0.3f ns: %s", $realtime, message);
        end
    endtask

    function automatic logic [3:0] expected(int edge_index, int bias, int lo, int intermediate);
        return {edge_index >= intermediate, edge_index >= intermediate,
                edge_index >= lo, edge_index >= bias};
    endfunction

    // READY with IF_EN
    always @(outputs_default or outputs_other) begin
        #0;
        check(outputs_default[3] === outputs_default[2], "READY differs from IF_EN");
        check(outputs_other[3] === outputs_other[2], "READY differs from IF_EN (other counts)");
    end

    // Release PD at an offset after a rising CLK edge, then check both DUTs on
    // every edge. Edge 0 is the first rising CLK edge after PD falls.
    task automatic wake(input real offset);
        realtime first_edge;
        realtime rise_time [4];
        logic [3:0] previous;

        PD = 1;
        repeat (3) @(posedge CLK);
        #(offset) PD = 0;
        check(outputs_default === 4'b0000, "output high at PD release");

        previous = outputs_default;
        for (int k = 0; k <= 20; k++) begin
            @(posedge CLK);
            if (k == 0) first_edge = $realtime;
            #(PERIOD / 4);
            check(outputs_default === expected(k, 2, 6, 12),
                  $sformatf("offset %0.1f ns, edge %0d: outputs %b, expected %b",
                            offset, k, outputs_default, expected(k, 2, 6, 12)));
            check(outputs_other === expected(k, 3, 9, 14),
                  $sformatf("offset %0.1f ns, edge %0d: other outputs %b, expected %b",
                            offset, k, outputs_other, expected(k, 3, 9, 14)));
            for (int i = 0; i < 4; i++)
                if (outputs_default[i] && !previous[i]) rise_time[i] = $realtime - PERIOD / 4;
            previous = outputs_default;
        end

        $display("PD released %0.1f ns after an edge: BIAS_EN %0.1f ns, LO_EN %0.1f ns, IF_EN %0.1f ns, READY %0.1f ns after edge 0",
                 offset, rise_time[0] - first_edge, rise_time[1] - first_edge,
                 rise_time[2] - first_edge, rise_time[3] - first_edge);
    endtask

    // Raise PD mid-wake with the clock stopped at the given level
    task automatic clear_mid_wake(input logic level, input int edges);
        PD = 1;
        repeat (2) @(posedge CLK);
        #3 PD = 0;
        repeat (edges) @(posedge CLK);
        #1;
        check(outputs_default !== 4'b0000, "no output high before the mid-wake clear");

        wait (CLK === level);
        #2 clock_running = 0;
        #5 PD = 1;
        #0.001;
        check(outputs_default === 4'b0000 && outputs_other === 4'b0000,
              $sformatf("PD raised after edge %0d with CLK held %b: outputs %b %b",
                        edges, level, outputs_default, outputs_other));
        #20 clock_running = 1;
    endtask

    // Count activity inside while PD is high and the clock runs
    int inside_events = 0;
    bit watching = 0;

    always @(dut.gated_clock or dut.synchroniser or dut.count or outputs_default)
        if (watching) inside_events++;

    initial begin
        #1 PD = 1;
        wake(3.0);
        wake(15.0);
        wake(24.0);

        clear_mid_wake(1'b1, 8);
        clear_mid_wake(1'b0, 8);
        clear_mid_wake(1'b1, 3);
        clear_mid_wake(1'b0, 14);

        PD = 1;
        repeat (2) @(posedge CLK);
        watching = 1;
        repeat (40) @(posedge CLK);
        watching = 0;
        check(inside_events == 0,
              $sformatf("%0d events inside while PD was high", inside_events));
        check(dut.gated_clock === 1'b1, "gated clock not held high in power-down");

        $display("failures = %0d", failures);
        if (failures == 0) begin
            $display("PASS timeline");
            $finish;
        end
        $fatal(1, "FAIL timeline");
    end

endmodule
