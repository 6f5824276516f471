// Sequencer driving the real-number model: wake timeline, PD clears, gain at 500 ns

`timescale 1ns / 1ps

module wake_model_tb;

    localparam real PERIOD = 25.0;
    localparam real STEP = 0.002;
    localparam real RF_GHZ = 2.45;
    localparam real LO_GHZ = 2.2;
    localparam real IF_GHZ = 0.25;
    localparam real RF_AMPLITUDE = 0.01;
    localparam real PI = 3.141592653589793;

    // Timeline
    localparam int BIAS_EDGE = 2;
    localparam int LO_EDGE = 6;
    localparam int IF_EDGE = 12;
    localparam int EDGES = 16;

    // Gain windows, whole periods of RF, LO and IF
    localparam real WINDOW = 40.0;
    localparam int WINDOW_SAMPLES = 20000;
    localparam real EARLY_END = 500.0;
    localparam real LATE_END = 1000.0;

    logic CLK = 0;
    logic PD;
    logic BIAS_EN, LO_EN, IF_EN, READY;
    real rf = 0.0, lo = 0.0, if_out;
    int failures = 0;

    always #(PERIOD / 2) CLK = ~CLK;

    wake_sequencer sequencer (.*);

    mixer_rn model (
        .rf, .lo,
        .bias_en(BIAS_EN), .lo_en(LO_EN), .if_en(IF_EN),
        .if_out
    );

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL at %0.3f ns: %s", $realtime, message);
        end
    endtask

    // Stimulus and IF sampling
    // The IF is read before the inputs move, so every sample in a window
    // comes from the same side of the model's update.
    real samples [$];
    int samples_wanted = 0;

    initial forever begin
        if (samples_wanted > 0) begin
            samples.push_back(if_out);
            samples_wanted--;
        end
        rf = RF_AMPLITUDE * $sin(2.0 * PI * RF_GHZ * $realtime);
        lo = $sin(2.0 * PI * LO_GHZ * $realtime);
        #(STEP);
    end

    // Windowed amplitude
    // One DFT bin over the samples. Returns -1 for an empty window or one that
    // does not hold whole periods of the frequency. Icarus passes no queue to a
    // function, so it reads the samples queue itself.
    function automatic real amplitude(input real step, input real frequency);
        real in_phase = 0.0, quadrature = 0.0, periods;
        int count = samples.size();

        if (count == 0) return -1.0;
        periods = count * step * frequency;
        if (periods < 1.0 || $abs(periods - $floor(periods + 0.5)) > 1e-6) return -1.0;

        foreach (samples[i]) begin
            in_phase += samples[i] * $cos(2.0 * PI * frequency * i * step);
            quadrature += samples[i] * $sin(2.0 * PI * frequency * i * step);
        end
        return 2.0 / count * $sqrt(in_phase * in_phase + quadrature * quadrature);
    endfunction

    function automatic real decibels(input real ratio);
        return 20.0 * $log10(ratio);
    endfunction

    task automatic measure(input real end_time, output real result);
        #(end_time - WINDOW - $realtime);
        samples.delete();
        samples_wanted = WINDOW_SAMPLES;
        wait (samples_wanted == 0);
        result = amplitude(STEP, IF_GHZ);
        check(result > 0.0, $sformatf("window ending at %0.1f ns not measured", end_time));
    endtask

    // Known answers for the amplitude code
    // A tone with an offset and an RF tone beside it, one at half its level, a
    // tone in the next bin, a window cut short and an empty one
    function automatic real synthetic(input int shape, input real t);
        case (shape)
            0: return 0.3 + 0.2 * $cos(2.0 * PI * IF_GHZ * t + 0.7) + 0.05 * $sin(2.0 * PI * RF_GHZ * t);
            1: return 0.1 * $sin(2.0 * PI * IF_GHZ * t - 1.1);
            default: return 0.2 * $sin(2.0 * PI * (IF_GHZ + 1.0 / WINDOW) * t);
        endcase
    endfunction

    function automatic real read_back(input int shape, input int count);
        samples.delete();
        for (int i = 0; i < count; i++) samples.push_back(synthetic(shape, i * STEP));
        return amplitude(STEP, IF_GHZ);
    endfunction

    task automatic self_check;
        real full, half;

        full = read_back(0, WINDOW_SAMPLES);
        half = read_back(1, WINDOW_SAMPLES);
        check($abs(decibels(full / 0.2)) < 0.1,
              $sformatf("self-check: 0.2 V tone read as %0.4f V", full));
        check($abs(decibels(full / half) - decibels(2.0)) < 0.1,
              $sformatf("self-check: tones of 0.2 V and 0.1 V read as %0.4f V and %0.4f V", full, half));
        check(read_back(2, WINDOW_SAMPLES) < 1e-3, "self-check: the next bin leaks into the IF bin");
        check(read_back(0, WINDOW_SAMPLES - 1000) < 0.0, "self-check: a window of part periods was read");
        check(read_back(0, 0) < 0.0, "self-check: an empty window was read");
        samples.delete();
    endtask

    // Enable monitors
    // Every rise is timed and counted; the order and READY are checked on
    // every change.
    realtime rise_time [3];
    int rises [3];

    always @(posedge BIAS_EN) begin rise_time[0] = $realtime; rises[0]++; end
    always @(posedge LO_EN) begin rise_time[1] = $realtime; rises[1]++; end
    always @(posedge IF_EN) begin rise_time[2] = $realtime; rises[2]++; end

    always @(BIAS_EN or LO_EN or IF_EN or READY) begin
        #0;
        check(READY === IF_EN, $sformatf("READY %b with IF_EN %b", READY, IF_EN));
        check(!(LO_EN && !BIAS_EN) && !(IF_EN && !LO_EN),
              $sformatf("enables out of order: %b%b%b", BIAS_EN, LO_EN, IF_EN));
    end

    function automatic logic [3:0] expected(int edge_index);
        return {edge_index >= IF_EDGE, edge_index >= IF_EDGE,
                edge_index >= LO_EDGE, edge_index >= BIAS_EDGE};
    endfunction

    function automatic logic [3:0] enables;
        return {READY, IF_EN, LO_EN, BIAS_EN};
    endfunction

    // Release PD at an offset after a rising edge, then check the enables one
    // tick after each edge and one tick before the next
    realtime release_time;
    realtime edge_time [EDGES];

    task automatic start_wake(input string name, input real offset);
        @(posedge CLK);
        #(offset);
        check(enables() === 4'b0000, $sformatf("%s: enables %b before the release", name, enables()));
        foreach (rises[i]) begin
            rise_time[i] = -1.0;
            rises[i] = 0;
        end
        PD = 0;
        release_time = $realtime;

        for (int k = 0; k < EDGES; k++) begin
            @(posedge CLK);
            edge_time[k] = $realtime;
            #0.001;
            check(enables() === expected(k),
                  $sformatf("%s, edge %0d: enables %b, expected %b", name, k, enables(), expected(k)));
            #(PERIOD - 0.002);
            check(enables() === expected(k),
                  $sformatf("%s, before edge %0d: enables %b, expected %b", name, k + 1, enables(), expected(k)));
        end
    endtask

    task automatic timeline(input string name);
        int counts [3] = '{BIAS_EDGE, LO_EDGE, IF_EDGE};
        string names [3] = '{"BIAS_EN", "LO_EN", "IF_EN"};
        for (int i = 0; i < 3; i++) begin
            check(rises[i] == 1, $sformatf("%s: %s rose %0d times", name, names[i], rises[i]));
            check(rise_time[i] == edge_time[counts[i]],
                  $sformatf("%s: %s rose at %0.3f ns, edge %0d is at %0.3f ns",
                            name, names[i], rise_time[i], counts[i], edge_time[counts[i]]));
        end
    endtask

    // Raise PD and look one tick later, well before the next edge
    task automatic clear(input string name);
        PD = 1;
        #0.001;
        check(enables() === 4'b0000, $sformatf("%s: enables %b after PD rose", name, enables()));
        check(if_out == 0.0, $sformatf("%s: IF %0.4f V after PD rose", name, if_out));
        repeat (3) @(posedge CLK);
        #1 check(enables() === 4'b0000, $sformatf("%s: enables %b with PD high", name, enables()));
    endtask

    // Full wake: timeline, gain at 500 ns against the late window, clear after READY
    task automatic full_wake(input string name, input real offset, input real clear_offset);
        real early, late, expected_amplitude, impedance, pole;

        start_wake(name, offset);
        timeline(name);

        measure(release_time + EARLY_END, early);
        measure(release_time + LATE_END, late);
        if (early > 0.0 && late > 0.0) begin
            $display("%s: IF %0.4f V at 500 ns, %0.4f V late, %0.3f dB", name, early, late,
                     decibels(early / late));
            check($abs(decibels(early / late)) <= 1.0,
                  $sformatf("%s: gain at 500 ns %0.3f dB from final", name, decibels(early / late)));

            // The late window sees the unclamped load, as READY promises
            pole = 2.0 * PI * IF_GHZ * 1e9 * model.R_P * model.C_P;
            impedance = 2.0 * model.R_P / $sqrt(1.0 + pole * pole);
            expected_amplitude = 2.0 / PI * model.GM_ETA * RF_AMPLITUDE * impedance;
            check($abs(decibels(late / expected_amplitude)) < 0.5,
                  $sformatf("%s: late IF %0.4f V, expected %0.4f V", name, late, expected_amplitude));
        end

        @(posedge CLK);
        #(clear_offset);
        check(READY === 1'b1, $sformatf("%s: READY low before the clear", name));
        clear({name, ", clear after READY"});
    endtask

    // Wake cut short after a given edge
    task automatic short_wake(input string name, input int last_edge, input real clear_offset);
        @(posedge CLK);
        #3.0;
        PD = 0;
        repeat (last_edge + 1) @(posedge CLK);
        #(clear_offset);
        check(enables() === expected(last_edge),
              $sformatf("%s: enables %b before the clear, expected %b", name, enables(), expected(last_edge)));
        clear(name);
    endtask

    initial begin
        self_check();

        // Power-up with the registers unknown
        #1 PD = 1;
        repeat (4) @(posedge CLK);
        full_wake("release just after an edge", 0.1, 5.0);
        full_wake("release mid-period", 12.0, 17.0);
        full_wake("release just before an edge", 24.9, 9.0);

        short_wake("cut after BIAS_EN", 3, 6.0);
        short_wake("cut after LO_EN", 8, 20.0);

        $display("failures = %0d", failures);
        if (failures == 0) begin
            $display("PASS wake_model");
            $finish;
        end
        $fatal(1, "FAIL wake_model");
    end

endmodule
