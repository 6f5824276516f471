// Signals and Fourier sums for the sweeps on the real-number model, in steps of 1 ps

`timescale 1ps / 1ps

package sweep_pkg;

    localparam longint STEPS_PER_SECOND = 64'd1_000_000_000_000;
    localparam real SOURCE_OHM = 50.0;

    // Radians a step. The benches call $sin on this times the step inline, because a function
    // call per sample costs Icarus about four times the arithmetic.
    function automatic real per_step(input longint frequency);
        return 2.0 * 3.14159265358979323846 * frequency / STEPS_PER_SECOND;
    endfunction

    // Peak EMF of a source with this available power
    function automatic real emf_of_dbm(input real dbm);
        return $sqrt(8.0 * SOURCE_OHM * 1.0e-3 * 10.0 ** (dbm / 10.0));
    endfunction

    // Steps that hold whole periods of every multiple of `grid` Hz, at least `least` steps
    function automatic longint whole_window(input longint least, input longint grid);
        longint period;
        period = STEPS_PER_SECOND / greatest_divisor(STEPS_PER_SECOND, grid);
        return ((least + period - 1) / period) * period;
    endfunction

    function automatic longint greatest_divisor(input longint a, input longint b);
        longint remainder;
        while (b != 0) begin
            remainder = a % b;
            a = b;
            b = remainder;
        end
        return a;
    endfunction

endpackage
