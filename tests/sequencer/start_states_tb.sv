// Recovery from every power-up state with PD held low

`timescale 1ns / 1ps

module start_states_tb;

    localparam real PERIOD = 25.0;
    localparam int STATE_BITS = 9;
    localparam int STATES = 1 << STATE_BITS;
    localparam int BOUND = 12;
    localparam int HOLD = 40;

    logic CLK = 0;
    always #(PERIOD / 2) CLK = ~CLK;

    logic [3:0] outputs [STATES];
    int failures = 0;
    int settled [STATES];
    int worst = 0;

    // One DUT for each start state
    // The state is written into the registers at time 0, before the first
    // clock edge at 12.5 ns. PD is tied low, so no reset ever reaches them.
    for (genvar i = 0; i < STATES; i++) begin : state
        wake_sequencer dut (
            .CLK, .PD(1'b0),
            .BIAS_EN(outputs[i][0]), .LO_EN(outputs[i][1]),
            .IF_EN(outputs[i][2]), .READY(outputs[i][3])
        );

        initial begin
            {dut.synchroniser, dut.count, dut.BIAS_EN, dut.LO_EN, dut.IF_EN} = STATE_BITS'(i);
            if ($bits(dut.synchroniser) + $bits(dut.count) + 3 != STATE_BITS)
                $fatal(1, "the DUT has %0d register bits, the test covers %0d",
                       $bits(dut.synchroniser) + $bits(dut.count) + 3, STATE_BITS);

            // The outputs show the written enables before the first edge
            #1 if (outputs[i] !== {i[0], i[0], i[1], i[2]}) begin
                failures++;
                $display("FAIL: start state %b not written, outputs %b", STATE_BITS'(i), outputs[i]);
            end
        end
    end

    // An unreachable synchroniser state (10) can show every output high for one
    // edge and then restart the wake, so a state counts as awake from the first
    // edge after which its outputs never leave 1111.
    initial begin
        foreach (settled[i]) settled[i] = 0;

        for (int k = 0; k < BOUND + HOLD; k++) begin
            @(posedge CLK);
            #(PERIOD / 4);
            for (int i = 0; i < STATES; i++)
                if (outputs[i] !== 4'b1111) settled[i] = k + 1;
        end

        for (int i = 0; i < STATES; i++) begin
            if (settled[i] > BOUND) begin
                failures++;
                if (failures <= 20)
                    $display("FAIL: start state %b not awake for good by edge %0d (from edge %0d), outputs %b",
                             STATE_BITS'(i), BOUND, settled[i], outputs[i]);
            end
            if (settled[i] > worst) worst = settled[i];
        end

        $display("%0d start states, all awake for good from edge %0d", STATES, worst);
        $display("failures = %0d", failures);
        if (failures == 0) begin
            $display("PASS start_states");
            $finish;
        end
        $fatal(1, "FAIL start_states");
    end

endmodule
