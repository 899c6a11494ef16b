// Sine testbench for the Cluvik model

`timescale 1ns / 1fs

module sine_tb;

    localparam real PI = 3.14159265358979323846;
    localparam real RADIANS_PER_STEP = 0.005;
    localparam int  PROGRESS = 512;
    localparam int  WATCHDOG_CYCLES = 100;

    logic clk = 0, rst_n = 0, start = 0, mode = 1;
    real  vinp = 0.0, vinn = 0.0;
    logic [10:0] data;
    logic done;

    cluvik_model model (.*);

    real   period_ns, frequency, amplitude, phase = 0.0, step_ns;
    int    samples, warmups = 2, mode_setting = 1;
    string words_path;
    int    words_file;
    bit    ready = 0;

    // Read the settings
    initial begin
        if (!$value$plusargs("period_ns=%f", period_ns)) $fatal(1, "no +period_ns given");
        if (!$value$plusargs("frequency=%f", frequency)) $fatal(1, "no +frequency given");
        if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "no +amplitude given");
        if (!$value$plusargs("samples=%d", samples)) $fatal(1, "no +samples given");
        if (!$value$plusargs("words=%s", words_path)) $fatal(1, "no +words given");
        void'($value$plusargs("phase=%f", phase));
        void'($value$plusargs("warmups=%d", warmups));
        void'($value$plusargs("mode=%d", mode_setting));
        if (period_ns <= 0.0 || samples <= 0 || warmups < 0 || (mode_setting != 0 && mode_setting != 1))
            $fatal(1, "bad settings: period %f ns, %0d samples, %0d warm-ups, mode %0d",
                   period_ns, samples, warmups, mode_setting);
        words_file = $fopen(words_path, "w");
        if (words_file == 0) $fatal(1, "cannot write %s", words_path);

        step_ns = frequency > 0.0 ? 1e9 * RADIANS_PER_STEP / (2.0 * PI * frequency) : period_ns;
        if (step_ns > period_ns / 4.0) step_ns = period_ns / 4.0;
        ready = 1;
    end

    always begin
        wait (ready);
        #(period_ns / 2.0) clk = ~clk;
    end

    // Differential sine about half the reference
    task automatic drive();
        real swing;
        swing = 0.5 * amplitude * $sin(2.0 * PI * frequency * $realtime * 1e-9 + phase);
        vinp = 0.5 * model.vref + swing;
        vinn = 0.5 * model.vref - swing;
    endtask

    // Update the pins on a grid while the model tracks
    // The model takes the pin as a straight line between updates, which is within 1.5 uV of the sine
    // at 0.005 rad a step. The clock-edge update runs before SAMPLE_TOP falls in the same time step,
    // so the model sees the pin's value at the sampling instant.
    always @(posedge clk) if (model.loaded) drive();

    always @(posedge model.sample_top) begin
        wait (model.loaded);
        while (model.sample_top === 1'b1) begin
            drive();
            #(step_ns);
        end
    end

    // Pair each word with its sampling instant
    real instants[$];
    int  words = 0;
    int  cycles_since_done = 0;

    // SAMPLE_TOP goes from unknown to 0 as reset takes hold, which is no sampling instant
    always @(negedge model.sample_top) if (rst_n) instants.push_back($realtime * 1e-9);

    always @(posedge clk) begin
        cycles_since_done++;
        if (start && cycles_since_done > WATCHDOG_CYCLES) $fatal(1, "no DONE for %0d cycles", WATCHDOG_CYCLES);
    end

    always @(posedge done) begin
        real instant;
        cycles_since_done = 0;
        if (instants.size() != 1) $fatal(1, "%0d sampling instants wait for one word", instants.size());
        instant = instants.pop_front();
        #0.001;
        if (^data === 1'bx) $fatal(1, "unknown word at %t", $realtime);
        words++;
        if (words > warmups) begin
            $fdisplay(words_file, "%0d %.15e", data, instant);
            if ((words - warmups) % PROGRESS == 0) $display("sine: %0d of %0d words", words - warmups, samples);
            if (words - warmups == samples) begin
                $fclose(words_file);
                $display("sine: wrote %0d words to %s", samples, words_path);
                $finish;
            end
        end
    end

    // Reset, then convert back to back
    initial begin
        wait (ready);
        mode = mode_setting;
        #(3.3 * period_ns) rst_n = 1;
        #(2.4 * period_ns) start = 1;
        $display("sine: %0d samples after %0d warm-ups, %.6g Hz, %.4g V peak, clock %.4f ns, mode %0d",
                 samples, warmups, frequency, amplitude, period_ns, mode_setting);
    end

endmodule
