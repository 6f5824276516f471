// Reset test: no unknown output once PD has been high

`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 25.0;

    logic CLK = 0;
    logic PD;
    logic BIAS_EN, LO_EN, IF_EN, READY;
    int unknown_outputs = 0;
    int failures = 0;
    int samples = 0;
    bit checking = 0;

    always #(PERIOD / 2) CLK = ~CLK;

    wake_sequencer dut (.*);

    // Sample every output each nanosecond and on every change
    // Icarus 13 gives $isunknown of a concatenation as 1 even when every bit is
    // known, so the outputs are copied into a vector first.
    task automatic sample;
        logic [3:0] outputs;
        outputs = {BIAS_EN, LO_EN, IF_EN, READY};
        samples++;
        if ($isunknown(outputs)) begin
            unknown_outputs++;
            if (unknown_outputs <= 10)
                $display("FAIL at %0.3f ns: outputs %b%b%b%b", $realtime,
                         BIAS_EN, LO_EN, IF_EN, READY);
        end
    endtask

    always #1 if (checking) sample();
    always @(BIAS_EN or LO_EN or IF_EN or READY) if (checking) #0 sample();

    initial begin
        // Registers and PD unknown at power-up, clock running
        #40;

        PD = 1;
        #0.001 checking = 1;
        repeat (8) @(posedge CLK);

        // A full wake, a mid-wake clear and a second wake
        #3 PD = 0;
        repeat (20) @(posedge CLK);
        #7 PD = 1;
        repeat (4) @(posedge CLK);
        #3 PD = 0;
        repeat (8) @(posedge CLK);
        #5 PD = 1;
        #5 PD = 0;
        repeat (20) @(posedge CLK);
        checking = 0;

        // Known, and at the right values too
        if ({BIAS_EN, LO_EN, IF_EN, READY} !== 4'b1111) begin
            failures++;
            $display("FAIL: outputs %b%b%b%b after the last wake", BIAS_EN, LO_EN, IF_EN, READY);
        end

        $display("%0d samples of the outputs", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        if (samples > 1000 && unknown_outputs == 0 && failures == 0) begin
            $display("PASS reset");
            $finish;
        end
        $fatal(1, "FAIL reset");
    end

endmodule
