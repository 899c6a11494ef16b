// Logic testbench around the Cluvik model

`timescale 1ns / 1ps

module logic_tb;

    localparam real FAST_PERIOD = 1e3 / 57.6;
    localparam real SLOW_PERIOD = 1e3 / 2.4;
    localparam int  WORDS = 2600;
    localparam int  CYCLE_LIMIT = 60 * WORDS;
    localparam int  HANG_CYCLES = 30;
    localparam int  SETTLE_CYCLES = 4;
    localparam real INPUT_SPAN = 0.9;
    localparam real COMMON_MODE_SPAN = 0.05;
    localparam real HELD_TOLERANCE = 1e-6;
    localparam int  SHOWN_FAILURES = 20;
    localparam int  PROGRESS = 500;

    logic clk = 0, rst_n = 0, start = 0, mode = 1;
    real  vinp = 0.5, vinn = 0.5;
    logic [10:0] data;
    logic done;

    cluvik_model model (.*);

    integer seed = 24681357;
    int     failures = 0, checks = 0, cases = 0, fast_cases = 0, tainted = 0;
    int     mode_changes = 0, recovered = 0, pending_changes = 0;
    real    worst_error = 0.0, worst_tainted_error = 0.0, squared_error = 0.0;

    task automatic fail(string what);
        failures++;
        if (failures <= SHOWN_FAILURES) $display("FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    function automatic real uniform();
        return ($random(seed) & 32'h7fff_ffff) / 2147483648.0;
    endfunction

    function automatic int pick(int low, int high);
        return low + $rtoi(uniform() * (high - low + 1));
    endfunction

    // Clock follows MODE at every half period
    always begin
        #((mode ? FAST_PERIOD : SLOW_PERIOD) / 2.0);
        clk = ~clk;
    end

    // Cycle bookkeeping
    int  cycle = 0;
    int  disturbed_cycle = -1000;
    int  start_low_cycle = -1000;
    int  reset_cycle = 0;
    int  last_done_cycle = -1;
    int  word_count = 0;
    int  waiting_cycles = 0;
    bit  done_before = 0;
    bit  released = 0;

    // A reset pulse between two clock edges restarts the sequence, so it restarts the hang count too
    always @(negedge rst_n) begin
        reset_cycle = cycle;
        waiting_cycles = 0;
    end
    always @(posedge rst_n) released = 1;
    always @(mode) begin
        disturbed_cycle = cycle;
        mode_changes++;
        pending_changes++;
    end
    always @(negedge start) disturbed_cycle = cycle;

    // DONE width, rhythm and hang checks at each rising edge
    always @(posedge clk) begin
        cycle++;
        if (!start) start_low_cycle = cycle;
        if (!rst_n) reset_cycle = cycle;

        if (done === 1'b1) begin
            checks++;
            if (done_before) fail("DONE is high for more than one cycle");
            if (last_done_cycle > reset_cycle) begin
                checks++;
                if (cycle - last_done_cycle < 24)
                    fail($sformatf("DONE after %0d cycles", cycle - last_done_cycle));
                else if (start_low_cycle < last_done_cycle - SETTLE_CYCLES && cycle - last_done_cycle != 24)
                    fail($sformatf("DONE after %0d cycles with START held", cycle - last_done_cycle));
            end
            last_done_cycle = cycle;
            waiting_cycles = 0;
            recovered += pending_changes;
            pending_changes = 0;
        end else if (start && rst_n) begin
            waiting_cycles++;
            if (waiting_cycles == HANG_CYCLES + 1)
                fail($sformatf("no DONE for %0d cycles with START high%s", HANG_CYCLES,
                               pending_changes > 0 ? " after a mode change" : ""));
        end else begin
            waiting_cycles = 0;
        end
        done_before = done === 1'b1;

        if (cycle > CYCLE_LIMIT) begin
            fail($sformatf("only %0d words in %0d cycles", word_count, CYCLE_LIMIT));
            report();
        end
    end

    // No unknown output after reset
    always @(clk) begin
        #0.001;
        if (released) begin
            checks++;
            if (^{data, done, model.sample_top, model.sample, model.latch, model.chop, model.fast,
                  model.dac_p, model.dac_n} === 1'bx)
                fail("unknown output");
        end
    end

    // New DC level once each sample is held
    real sampled_input;

    always @(negedge model.sample_top) sampled_input = vinp - vinn;

    always @(negedge model.sample) begin
        real difference, common;
        difference = (2.0 * uniform() - 1.0) * INPUT_SPAN * model.vref;
        common = model.vcm + (2.0 * uniform() - 1.0) * COMMON_MODE_SPAN;
        vinp = common + 0.5 * difference;
        vinn = common - 0.5 * difference;
    end

    // Check each word against the held value
    always @(posedge done) begin
        real held, ideal, error;
        bit  clean;
        #0.001;
        word_count++;
        clean = disturbed_cycle < cycle - 24 - SETTLE_CYCLES;
        held = model.held_p - model.held_n;
        ideal = 1023.0 + 1024.0 * held / model.vref;
        error = (data - ideal) / 2.0;
        if (error < 0.0) error = -error;

        checks++;
        if (^data === 1'bx) begin
            fail("unknown word");
        end else if (clean) begin
            cases++;
            if (model.fast) fast_cases++;
            checks += 2;
            if (error > 0.5) fail($sformatf("word %0d for held %.6f V, ideal %.3f", data, held, ideal));
            if (held - sampled_input > HELD_TOLERANCE || sampled_input - held > HELD_TOLERANCE)
                fail($sformatf("held %.9f V for an input of %.9f V", held, sampled_input));
            if (error > worst_error) worst_error = error;
            squared_error += error ** 2;
        end else begin
            tainted++;
            if (error > worst_tainted_error) worst_tainted_error = error;
        end

        if (word_count % PROGRESS == 0)
            $display("logic: %0d words, %0d checked, %0d after a mode change or START fall, %0d failures",
                     word_count, cases, tainted, failures);
        if (word_count == WORDS) report();
    end

    task automatic report();
        $display("logic: %0d checks, %0d words checked (%0d fast, %0d slow), %0d mode changes, %0d of them followed by DONE",
                 checks, cases, fast_cases, cases - fast_cases, mode_changes, recovered);
        $display("logic: worst word error %.3f LSB after a mode change or START fall", worst_tainted_error);
        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $display("worst_error_lsb = %.6f", worst_error);
        $display("rms_error_lsb = %.6f", cases > 0 ? $sqrt(squared_error / cases) : 0.0);
        $finish;
    endtask

    // Random MODE, START and RST_N, asynchronous to CLK
    initial begin
        wait (model.loaded);
        if (model.noise_on) $fatal(1, "the logic bench needs the model's noise off (+noise=0)");
        $display("logic: %0d words, seed %0d", WORDS, seed);
        #(3.3 * FAST_PERIOD) rst_n = 1;
        #(1.7 * FAST_PERIOD) start = 1;

        while (word_count < WORDS) begin
            real period;
            period = mode ? FAST_PERIOD : SLOW_PERIOD;
            #(pick(4, 200) * period * (0.5 + uniform()));
            case (pick(0, 9))
                0, 1, 2, 3, 4: mode = !mode;
                5, 6, 7: begin
                    start = 0;
                    #(pick(1, 60) * period * (0.5 + uniform()));
                    start = 1;
                end
                8: begin
                    rst_n = 0;
                    #(pick(1, 8) * period * (0.5 + uniform()));
                    rst_n = 1;
                end
                default: ;
            endcase
        end
    end

endmodule
