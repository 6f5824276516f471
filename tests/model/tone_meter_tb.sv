// Tests of model/tone_meter.sv; each +case= input must stop the run with a non-zero exit

`timescale 1ps / 1ps

module tone_meter_tb;

    import sweep_pkg::*;

    tone_meter meter ();

    string test_case;
    int failures = 0;

    task automatic check(input string name, input real value, input real expected, input real tolerance);
        if (value > expected + tolerance || value < expected - tolerance) begin
            $display("FAIL %s: %g, expected %g", name, value, expected);
            failures++;
        end else
            $display("pass %s: %g", name, value);
    endtask

    // 0.9 V offset, 0.3 V at 250 MHz, 0.1 V at 2.45 GHz with a phase, 0.02 V at 2.2 GHz
    function automatic real signal(input longint step);
        return 0.9 + 0.3 * $sin(per_step(250_000_000) * step) + 0.1 * $sin(per_step(2_450_000_000) * step - 1.0)
             + 0.02 * $sin(per_step(2_200_000_000) * step);
    endfunction

    task automatic tune_all();
        meter.tune(0, 250_000_000);
        meter.tune(1, 2_450_000_000);
        meter.tune(2, 2_200_000_000);
        meter.tune(3, 300_000_000);
    endtask

    task automatic measure(input longint first, input longint steps);
        meter.clear();
        for (longint step = first; step < first + steps; step++)
            meter.add(step, signal(step));
    endtask

    initial begin
        if (!$value$plusargs("case=%s", test_case))
            test_case = "";
        tune_all();

        if (test_case == "partial")
            measure(0, 31_000);
        else if (test_case == "empty")
            meter.clear();
        else if (test_case == "nan")
            meter.add(0, $sqrt(-1.0));
        else if (test_case == "zero")
            meter.tune(3, 0);
        else if (test_case == "untuned") begin
            meter.tune(0, 250_000_000);
            measure(0, 20_000);
            $display("amplitude %g", meter.amplitude(3));
        end
        else begin
            measure(20_000, 20_000);
            check("if amplitude", meter.amplitude(0), 0.3, 1e-9);
            check("rf amplitude beside a strong IF", meter.amplitude(1), 0.1, 1e-9);
            check("weak lo amplitude", meter.amplitude(2), 0.02, 1e-9);
            check("absent tone", meter.amplitude(3), 0.0, 1e-9);

            measure(1_234, 40_000);
            check("if amplitude, shifted window", meter.amplitude(0), 0.3, 1e-9);

            check("window of 5 MHz steps", real'(whole_window(1, 5_000_000)), 200_000.0, 0.0);
            check("window of at least 155 ns, 100 MHz steps", real'(whole_window(155_000, 100_000_000)), 160_000.0, 0.0);
            check("greatest divisor", real'(greatest_divisor(2_450_000_000, 2_200_000_000)), 50_000_000.0, 0.0);
            check("emf of 0 dBm", emf_of_dbm(0.0), 0.632456, 1e-6);
            check("emf of -40 dBm", emf_of_dbm(-40.0), 0.00632456, 1e-8);
            $display("failures = %0d", failures);
            if (failures != 0)
                $fatal(1);
            $finish;
        end

        // the error cases reach here only after reading
        $display("amplitude %g", meter.amplitude(0));
        $finish;
    end

endmodule
