// Blocker and close two-tone sweeps on the real-number model (+sweep=blocker|two_tone +out=FOLDER)

`timescale 1ps / 1fs

module sweep_tb;

    import sweep_pkg::*;

    localparam longint LO_HZ = 2_200_000_000;
    localparam longint LEAST_WINDOW = 100_000;
    localparam real SMALL_DBM = -40.0;

    // blocker sweep
    localparam longint WANTED_HZ = 2_450_000_000;
    localparam real BLOCKER_LOWEST_DBM = -30.0;
    localparam real BLOCKER_HIGHEST_DBM = 0.0;
    localparam int OFFSETS = 8;

    // two-tone sweep
    localparam longint FIRST_TONE_HZ = 2_400_000_000;
    localparam real TONE_LOWEST_DBM = -30.0;
    localparam real TONE_HIGHEST_DBM = 0.0;
    localparam int SPACINGS = 7;

    localparam real LEVEL_STEP_DB = 2.0;

    real rf = 0.0;
    real lo = 0.0;
    real if_out;
    logic bias_en = 1'b0;
    logic lo_en = 1'b0;
    logic if_en = 1'b0;

    mixer_rn dut (.rf, .lo, .bias_en, .lo_en, .if_en, .if_out);
    tone_meter meter ();

    longint step = 0;
    longint settle_steps;
    real amplitude [2];
    real omega [2];
    string folder;
    string sweep;

    // LO
    // Sampled on the RF's grid; the model finds each zero crossing between two samples itself
    localparam real LO_PHASE = 0.1;
    real lo_omega;

    initial lo_omega = per_step(LO_HZ);

    // One step of 1 ps: drive the RF, read the IF 1 fs later, after the model has taken the step
    task advance(input bit measuring);
        rf = amplitude[0] * $sin(omega[0] * step) + amplitude[1] * $sin(omega[1] * step);
        lo = $sin(lo_omega * step + LO_PHASE);
        #0.001;
        if (measuring)
            meter.add(step, if_out);
        #0.999;
        step++;
    endtask

    task set_tone(input int index, input real dbm, input longint hertz);
        amplitude[index] = (dbm > -900.0) ? emf_of_dbm(dbm) : 0.0;
        omega[index] = per_step(hertz);
    endtask

    function automatic longint if_of(input longint hertz);
        return (hertz > LO_HZ) ? hertz - LO_HZ : LO_HZ - hertz;
    endfunction

    // Settle, then read the tuned tones over a window of whole periods of every multiple of grid
    task record(input longint grid);
        repeat (settle_steps)
            advance(1'b0);
        meter.clear();
        repeat (whole_window(LEAST_WINDOW, grid))
            advance(1'b1);
    endtask

    task run_blocker();
        longint offsets_mhz [OFFSETS];
        longint blocker_hz;
        int table_file;

        offsets_mhz = '{-50, -25, -10, -5, 5, 10, 25, 30};
        table_file = $fopen({folder, "/blocker_reference.txt"}, "w");
        $fdisplay(table_file, "wanted_dbm wanted_emf_mv wanted_if_mv");
        set_tone(0, SMALL_DBM, WANTED_HZ);
        set_tone(1, -999.0, WANTED_HZ);
        meter.tune(0, if_of(WANTED_HZ));
        record(greatest_divisor(WANTED_HZ, LO_HZ));
        $fdisplay(table_file, "%.1f %.6f %.6f", SMALL_DBM, 1e3 * amplitude[0], 1e3 * meter.amplitude(0));
        $fclose(table_file);

        table_file = $fopen({folder, "/blocker_sweep.txt"}, "w");
        $fdisplay(table_file, "offset_mhz blocker_dbm wanted_if_mv blocker_if_mv");
        for (int offset = 0; offset < OFFSETS; offset++) begin
            blocker_hz = WANTED_HZ + offsets_mhz[offset] * 1_000_000;
            meter.tune(0, if_of(WANTED_HZ));
            meter.tune(1, if_of(blocker_hz));
            for (real level = BLOCKER_LOWEST_DBM; level <= BLOCKER_HIGHEST_DBM + 1e-9; level += LEVEL_STEP_DB) begin
                set_tone(1, level, blocker_hz);
                record(greatest_divisor(greatest_divisor(WANTED_HZ, LO_HZ), blocker_hz));
                $fdisplay(table_file, "%0d %.1f %.6f %.6f", offsets_mhz[offset], level, 1e3 * meter.amplitude(0),
                          1e3 * meter.amplitude(1));
            end
            $display("sweep_tb: blocker offset %0d MHz done at %0d ns", offsets_mhz[offset], step / 1000);
        end
        $fclose(table_file);
    endtask

    task run_two_tone();
        longint spacings_mhz [SPACINGS];
        longint spacing, second_hz, low_hz, high_hz, grid;
        int gain_file, table_file;

        spacings_mhz = '{1, 2, 5, 10, 20, 50, 100};
        gain_file = $fopen({folder, "/two_tone_gain.txt"}, "w");
        $fdisplay(gain_file, "spacing_mhz small_emf_mv im3_low_if_mhz gain_low im3_high_if_mhz gain_high");
        table_file = $fopen({folder, "/two_tone_sweep.txt"}, "w");
        $fdisplay(table_file, "spacing_mhz tone_dbm fund_low_mv fund_high_mv im3_low_mv im3_high_mv");
        for (int index = 0; index < SPACINGS; index++) begin
            spacing = spacings_mhz[index] * 1_000_000;
            second_hz = FIRST_TONE_HZ + spacing;
            low_hz = 2 * FIRST_TONE_HZ - second_hz;
            high_hz = 2 * second_hz - FIRST_TONE_HZ;
            grid = greatest_divisor(greatest_divisor(FIRST_TONE_HZ, LO_HZ), spacing);

            // gains at the IM3 frequencies from small tones there
            set_tone(0, SMALL_DBM, low_hz);
            set_tone(1, SMALL_DBM, high_hz);
            meter.tune(0, if_of(low_hz));
            meter.tune(1, if_of(high_hz));
            record(grid);
            $fdisplay(gain_file, "%0d %.6f %0d %.6f %0d %.6f", spacings_mhz[index], 1e3 * amplitude[0],
                      if_of(low_hz) / 1_000_000, meter.amplitude(0) / amplitude[0],
                      if_of(high_hz) / 1_000_000, meter.amplitude(1) / amplitude[1]);

            meter.tune(0, if_of(FIRST_TONE_HZ));
            meter.tune(1, if_of(second_hz));
            meter.tune(2, if_of(low_hz));
            meter.tune(3, if_of(high_hz));
            for (real level = TONE_LOWEST_DBM; level <= TONE_HIGHEST_DBM + 1e-9; level += LEVEL_STEP_DB) begin
                set_tone(0, level, FIRST_TONE_HZ);
                set_tone(1, level, second_hz);
                record(grid);
                $fdisplay(table_file, "%0d %.1f %.6f %.6f %.8f %.8f", spacings_mhz[index], level,
                          1e3 * meter.amplitude(0), 1e3 * meter.amplitude(1), 1e3 * meter.amplitude(2),
                          1e3 * meter.amplitude(3));
            end
            $display("sweep_tb: spacing %0d MHz done at %0d ns", spacings_mhz[index], step / 1000);
        end
        $fclose(gain_file);
        $fclose(table_file);
    endtask

    initial begin : sweeps
        int parameter_file;
        if (!$value$plusargs("out=%s", folder) || !$value$plusargs("sweep=%s", sweep)) begin
            $display("sweep_tb: +out=FOLDER and +sweep=blocker or +sweep=two_tone are needed");
            $fatal(1);
        end
        if (sweep != "blocker" && sweep != "two_tone") begin
            $display("sweep_tb: no sweep named %s", sweep);
            $fatal(1);
        end

        parameter_file = $fopen({folder, "/model_parameters.txt"}, "w");
        if (parameter_file == 0) begin
            $display("sweep_tb: cannot write into %s", folder);
            $fatal(1);
        end
        $fdisplay(parameter_file, "GM_ETA R_P C_P R_CLAMP A3 V_CLIP TAU_LO");
        $fdisplay(parameter_file, "%g %g %g %g %g %g %g", dut.GM_ETA, dut.R_P, dut.C_P, dut.R_CLAMP,
                  dut.A3, dut.V_CLIP, dut.TAU_LO);
        $fclose(parameter_file);

        // The IF pole settles within 30 time constants, and the LO start within 30 of its own.
        settle_steps = longint'(30.0e12 * dut.R_P * dut.C_P) + 1000;
        amplitude = '{0.0, 0.0};
        omega = '{0.0, 0.0};
        bias_en = 1'b1;
        lo_en = 1'b1;
        if_en = 1'b1;
        repeat (longint'(30.0e12 * dut.TAU_LO))
            advance(1'b0);

        if (sweep == "blocker")
            run_blocker();
        else
            run_two_tone();
        $finish;
    end

endmodule
