// Fourier sums of one real signal at up to four frequencies over a window of whole periods

`timescale 1ps / 1ps

module tone_meter ();

    import sweep_pkg::*;

    localparam int SLOTS = 4;

    longint frequency [SLOTS];
    real omega [SLOTS];
    real sine_sum [SLOTS];
    real cosine_sum [SLOTS];
    int tones = 0;
    longint count = 0;
    real angle;

    // Tones are set in order from slot 0. Setting slot k leaves k + 1 tones and clears the sums.
    task automatic tune(input int tone, input longint hertz);
        if (tone < 0 || tone >= SLOTS || hertz <= 0) begin
            $display("tone_meter: no tone %0d of %0d Hz", tone, hertz);
            $fatal(1);
        end
        frequency[tone] = hertz;
        omega[tone] = per_step(hertz);
        tones = tone + 1;
        clear();
    endtask

    task automatic clear();
        for (int tone = 0; tone < SLOTS; tone++) begin
            sine_sum[tone] = 0.0;
            cosine_sum[tone] = 0.0;
        end
        count = 0;
    endtask

    // Unrolled, because a loop here costs Icarus twice the arithmetic
    task add(input longint step, input real value);
        if (value != value) begin
            $display("tone_meter: a sample at step %0d is not a number", step);
            $fatal(1);
        end
        angle = omega[0] * step;
        sine_sum[0] += value * $sin(angle);
        cosine_sum[0] += value * $cos(angle);
        if (tones > 1) begin
            angle = omega[1] * step;
            sine_sum[1] += value * $sin(angle);
            cosine_sum[1] += value * $cos(angle);
        end
        if (tones > 2) begin
            angle = omega[2] * step;
            sine_sum[2] += value * $sin(angle);
            cosine_sum[2] += value * $cos(angle);
        end
        if (tones > 3) begin
            angle = omega[3] * step;
            sine_sum[3] += value * $sin(angle);
            cosine_sum[3] += value * $cos(angle);
        end
        count++;
    endtask

    // A window that holds no whole number of periods stops the run rather than leak.
    function automatic real amplitude(input int tone);
        if (tone < 0 || tone >= tones) begin
            $display("tone_meter: tone %0d is not tuned", tone);
            $fatal(1);
        end
        if (count == 0 || (frequency[tone] * count) % STEPS_PER_SECOND != 0) begin
            $display("tone_meter: %0d Hz does not fit whole periods in %0d steps", frequency[tone], count);
            $fatal(1);
        end
        return 2.0 * $sqrt(sine_sum[tone] ** 2 + cosine_sum[tone] ** 2) / count;
    endfunction

endmodule
