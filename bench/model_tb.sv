// Testbench of the real-number model for scripts/model.tcl and tests/model

`timescale 1ns / 1ps

module model_tb #(
    parameter real GM_ETA,
    parameter real R_P,
    parameter real C_P,
    parameter real R_CLAMP,
    parameter real A3,
    parameter real V_CLIP,
    parameter real TAU_LO
);

    real rf, lo, if_out;
    logic bias_en, lo_en, if_en;

    mixer_rn #(
        .GM_ETA(GM_ETA), .R_P(R_P), .C_P(C_P), .R_CLAMP(R_CLAMP),
        .A3(A3), .V_CLIP(V_CLIP), .TAU_LO(TAU_LO)
    ) dut (
        .rf(rf), .lo(lo), .bias_en(bias_en), .lo_en(lo_en), .if_en(if_en), .if_out(if_out)
    );

    // Stimulus
    // Two gate tones (amplitudes in V, differential), the LO as a sine, enable times in ns.
    real amplitude1 = 0.0, frequency1 = 2.45e9;
    real amplitude2 = 0.0, frequency2 = 2.30e9;
    real lo_frequency = 2.2e9;
    real bias_ns = 0.0, lo_ns = 0.0, if_ns = 0.0;
    real from_ns = 38.0, stop_ns = 60.0;
    string path = "model.txt";

    localparam real PI = 3.14159265358979323846;
    integer stream, step;
    real seconds;

    initial begin
        void'($value$plusargs("amplitude1=%f", amplitude1));
        void'($value$plusargs("frequency1=%f", frequency1));
        void'($value$plusargs("amplitude2=%f", amplitude2));
        void'($value$plusargs("frequency2=%f", frequency2));
        void'($value$plusargs("lo_frequency=%f", lo_frequency));
        void'($value$plusargs("bias_ns=%f", bias_ns));
        void'($value$plusargs("lo_ns=%f", lo_ns));
        void'($value$plusargs("if_ns=%f", if_ns));
        void'($value$plusargs("from_ns=%f", from_ns));
        void'($value$plusargs("stop_ns=%f", stop_ns));
        void'($value$plusargs("table=%s", path));

        stream = $fopen(path, "w");
        if (stream == 0) begin
            $display("model_tb: cannot write %s", path);
            $finish(1);
        end
        $fdisplay(stream, "time if_diff rf_diff");

        bias_en = 1'b0;
        lo_en = 1'b0;
        if_en = 1'b0;

        // Inputs every 1 ps, a table row every 2 ps
        // $fstrobe writes after the model has taken this step's inputs.
        for (step = 0; step <= $rtoi(stop_ns * 1000.0); step = step + 1) begin
            seconds = step * 1.0e-12;
            bias_en = (step >= $rtoi(bias_ns * 1000.0));
            lo_en = (step >= $rtoi(lo_ns * 1000.0));
            if_en = (step >= $rtoi(if_ns * 1000.0));
            rf = amplitude1 * $sin(2.0 * PI * frequency1 * seconds)
               + amplitude2 * $sin(2.0 * PI * frequency2 * seconds);
            lo = $sin(2.0 * PI * lo_frequency * seconds);
            if (step % 2 == 0 && step >= $rtoi(from_ns * 1000.0))
                $fstrobe(stream, "%.10e %.10e %.10e", seconds, if_out, rf);
            #0.001;
        end

        $fclose(stream);
        $finish;
    end

endmodule
