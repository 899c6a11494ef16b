// SAR control testbench

`timescale 1ns / 1ps

module tb_sar_control;

    localparam real PERIOD = 17.4;
    localparam real VREF = 1.0;

    logic clk = 0, rst_n = 1, start = 0, mode = 1;
    logic comp_p, comp_n;
    logic sample_top, sample, latch, chop, fast, done;
    logic [9:0] dac_p, dac_n;
    logic [10:0] data;

    sar_control dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // Comparator model
    real vin_diff = 0.0, held = 0.0, offset = 0.0;
    logic comp_out = 0;
    int force_mode = 0;  // 0 model, 1 x, 2 z

    always @(negedge sample_top) held = vin_diff;

    function real top_diff();
        return (dac_p - 512.0) * 2.0 * VREF / 1024.0 - held;
    endfunction

    // Decide 1 ns into LATCH high and hold while LATCH is low
    always @(posedge latch) begin
        #1.0;
        comp_out = (chop ? -top_diff() : top_diff()) + offset > 0.0;
    end
    assign comp_p = force_mode == 1 ? 1'bx : force_mode == 2 ? 1'bz : comp_out;
    assign comp_n = force_mode == 1 ? 1'bx : force_mode == 2 ? 1'bz : !comp_out;

    int errors = 0, checks = 0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            errors++;
            $display("FAIL at %0t: %s", $time, what);
        end
    endtask

    // No unknown output after reset
    logic reset_seen = 0;
    always @(posedge rst_n) reset_seen = 1;
    always @(sample_top, sample, latch, chop, fast, dac_p, dac_n, data, done, clk) begin
        #0;
        if (reset_seen && (^{sample_top, sample, latch, chop, fast, dac_p, dac_n, data, done} === 1'bx))
            check(0, $sformatf("unknown output %b %b %b %b %b %b %b %b %b", sample_top, sample, latch, chop, fast, dac_p, dac_n, data, done));
        if (reset_seen) check(dac_n === ~dac_p, "dac_n is not ~dac_p");
    end

    // Expected codes in closed form
    function int expected_code(real threshold);
        real t;
        int c;
        t = threshold * 512.0 / VREF + 512.0;
        c = $rtoi($floor(t));
        if (real'(c) == t) c = c - 1;
        if (c > 1023) c = 1023;
        if (c < 0) c = 0;
        return c;
    endfunction

    // Sequence check of one sample, entered just after the rising edge of cycle first
    // LATCH in cycle 2 only equalizes the comparator. In slow mode SAMPLE stays high until it falls.
    // When another sample follows, its tracking starts as CLK falls in cycle 23.
    int slow_samples = 0;
    task automatic check_sample(input int first, input bit check_word, input bit followed = 1);
        bit slow = 0;
        bit tracking;
        for (int k = first; k < 24; k++) begin
            #(PERIOD / 4);
            if (k == 1) begin
                slow = (fast === 1'b0);
                if (slow) slow_samples++;
            end
            check(sample_top === (k < 1), $sformatf("cycle %0d high: sample_top %b", k, sample_top));
            check(sample === (k <= 1 || (slow && k == 2)), $sformatf("cycle %0d high: sample %b", k, sample));
            check(latch === ((k >= 2 && k <= 12) || (k >= 14 && k <= 23)), $sformatf("cycle %0d high: latch %b", k, latch));
            check(chop === (k >= 13), $sformatf("cycle %0d high: chop %b", k, chop));
            check(done === (k == 0 && check_word), $sformatf("cycle %0d: done %b", k, done));
            if (k <= 3 || k == 14)
                check(dac_p === 10'b1000000000, $sformatf("cycle %0d high: dac_p %b", k, dac_p));
            #(PERIOD / 2);
            tracking = followed && k == 23;
            check(sample_top === (k < 1 || tracking), $sformatf("cycle %0d low: sample_top %b", k, sample_top));
            check(sample === (k < 1 || (slow && k == 1) || tracking), $sformatf("cycle %0d low: sample %b", k, sample));
            check(latch === 1'b0, $sformatf("cycle %0d low: latch %b", k, latch));
            check(chop === (k >= 12 && !tracking), $sformatf("cycle %0d low: chop %b", k, chop));
            if (k <= 2 || k == 13 || tracking)
                check(dac_p === 10'b1000000000, $sformatf("cycle %0d low: dac_p %b", k, dac_p));
            #(PERIOD / 4);
        end
    endtask

    task automatic wait_sampling_edge();
        @(negedge sample_top);
        #0.01;
    endtask

    task automatic convert(input real vin, input real vos, input bit followed = 1);
        int code1, code2;
        real ideal;
        vin_diff = vin;
        offset = vos;
        wait_sampling_edge();
        check_sample(1, 0, followed);
        code1 = expected_code(vin - vos);
        code2 = expected_code(vin + vos);
        check(done === 1'b1, "done missing");
        ideal = 1023.0 + 1024.0 * vin / VREF;
        check(data === code1 + code2, $sformatf("vin %f vos %f: data %0d, expected %0d + %0d", vin, vos, data, code1, code2));
        $display("vin %8.5f V  offset %6.3f V  data %4d  ideal %7.1f  codes %0d + %0d", vin, vos, data, ideal, code1, code2);
    endtask

    real inputs[6] = '{-0.9, -0.3, 0.0, 0.3, 0.9, 0.4567};
    int  word_count = 0;
    realtime last_done = 0;
    always @(posedge done) begin
        word_count++;
        last_done = $realtime;
    end

    initial begin
        $dumpfile("tb_sar_control.vcd");
        $dumpvars(0, tb_sar_control);

        // Reset with inputs idle
        #0.1;
        check(^{sample_top, sample, dac_p, done} === 1'bx, "the unknown detector misses the outputs before reset");
        #3 rst_n = 0;
        #0.1;
        check(!(^{sample_top, sample, latch, chop, fast, dac_p, dac_n, data, done} === 1'bx), "unknown output during reset");
        check(!sample_top && !sample && !latch && !chop && fast && dac_p == 10'b1000000000 && !done && data == 0, "reset values");
        #(3.3 * PERIOD) rst_n = 1;
        repeat (5) begin
            @(posedge clk);
            #0.01;
            check(fast === 1'b1, "fast left 1 after reset with mode high");
        end
        $display("reset released, outputs known, fast held at 1");

        // Idle holds SAMPLE low
        repeat (30) @(posedge clk);
        #1;
        check(!sample_top && !sample && !latch && !chop && dac_p == 10'b1000000000 && !done, "idle values");
        $display("idle with SAMPLE low checked");

        // Back to back with start held, first sample started asynchronously
        #(0.37 * PERIOD) start = 1;
        mode = 1;
        for (int i = 0; i < 6; i++) begin
            vin_diff = inputs[i] * VREF + 0.25e-3;
            if (i == 0) begin
                realtime track_start;
                @(posedge sample_top);
                track_start = $realtime;
                #0.01;
                check(sample === 1'b1, "SAMPLE did not rise with SAMPLE_TOP");
                @(negedge sample_top);
                #0.01;
                check($realtime - track_start > 1.49 * PERIOD && $realtime - track_start < 1.51 * PERIOD,
                      $sformatf("first sample tracked for %0.3f ns", $realtime - track_start - 0.01));
                check_sample(1, 0);
            end else begin
                check_sample(0, 1);
            end
        end
        $display("sequence checked over six back-to-back samples");

        // Slow mode tracks until the equalizing LATCH pulse falls
        mode = 0;
        for (int i = 0; i < 3; i++) check_sample(0, 1);
        check(slow_samples >= 2, $sformatf("only %0d slow samples checked", slow_samples));
        mode = 1;
        for (int i = 0; i < 2; i++) check_sample(0, 1);
        $display("slow-mode sequence checked over %0d samples", slow_samples);

        // Words of back-to-back samples
        for (int i = 0; i < 6; i++) begin
            real vin, ideal;
            int code1, code2;
            vin = inputs[i] * VREF + 0.25e-3;
            vin_diff = vin;
            offset = (i % 2) ? 3e-3 : -5e-3;
            @(negedge sample_top);
            @(posedge done);
            #0.01;
            code1 = expected_code(vin - offset);
            code2 = expected_code(vin + offset);
            ideal = 1023.0 + 1024.0 * vin / VREF;
            check(data === code1 + code2, $sformatf("data %0d expected %0d", data, code1 + code2));
            check(data >= ideal - 1.0 && data <= ideal + 1.0, $sformatf("data %0d far from ideal %f", data, ideal));
            $display("vin %8.5f V  offset %6.1f mV  data %4d  ideal %7.1f  codes %0d + %0d", vin, offset * 1e3, data, ideal, code1, code2);
        end

        // Full-scale ends clip
        vin_diff = 1.2;
        offset = 0;
        @(negedge sample_top);
        @(posedge done);
        #0.01;
        check(data === 11'd2046, $sformatf("top end data %0d", data));
        vin_diff = -1.2;
        @(negedge sample_top);
        @(posedge done);
        #0.01;
        check(data === 11'd0, $sformatf("bottom end data %0d", data));
        $display("ends clip to 0 and 2046");

        // Unknown and floating comparator
        vin_diff = 0.1;
        @(negedge sample_top);
        force_mode = 1;
        @(posedge done);
        #0.01;
        check(data === 11'd1023, $sformatf("comparator x: data %0d", data));
        $display("comparator at x: data %0d", data);
        force_mode = 2;
        @(negedge sample_top);
        @(posedge done);
        #0.01;
        check(data === 11'd1023, $sformatf("comparator z: data %0d", data));
        $display("comparator at z: data %0d", data);
        force_mode = 0;
        @(posedge done);

        // Mode change during a conversion
        begin
            realtime done_before;
            int count_before;
            @(negedge sample_top);
            repeat (5) @(posedge clk);
            #(0.21 * PERIOD) mode = 0;
            repeat (1) @(posedge clk);
            #0.01;
            check(fast === 1'b1, "fast changed after one edge");
            @(posedge clk);
            #0.01;
            check(fast === 1'b0, "fast did not follow mode after two edges");
            count_before = word_count;
            done_before = last_done;
            repeat (3) @(posedge done);
            #0.01;
            check(word_count == count_before + 3, "done missing after mode change");
            check(last_done - done_before > 71.9 * PERIOD && last_done - done_before < 72.1 * PERIOD, $sformatf("done rhythm %f", (last_done - done_before) / PERIOD));
            #0.01;
            check(^data !== 1'bx, "data unknown after mode change");
            mode = 1;
            repeat (2) @(posedge clk);
            #0.01;
            check(fast === 1'b1, "fast did not return");
            $display("mode change kept the done rhythm, fast follows mode in two cycles");
        end

        // Stop, then a single sample from a short asynchronous start pulse
        start = 0;
        repeat (60) @(posedge clk);
        check(!done && !sample_top && !sample && dac_p == 10'b1000000000, "not idle after start fell");
        begin
            int count_before;
            count_before = word_count;
            #(0.63 * PERIOD) start = 1;
            #(1.2 * PERIOD) start = 0;
            convert(-0.12345, 2e-3, 0);
            repeat (30) @(posedge clk);
            check(word_count == count_before + 1 && !sample_top && !sample && !done, "a start pulse gave other than one sample");
            $display("one start pulse gave one sample");
        end

        // Reset during a conversion
        start = 1;
        @(negedge sample_top);
        repeat (7) @(posedge clk);
        #(0.3 * PERIOD) rst_n = 0;
        #0.1;
        check(!sample_top && !sample && !latch && !chop && fast && dac_p == 10'b1000000000 && !done && data == 0, "reset during conversion");
        #(2.4 * PERIOD) rst_n = 1;
        mode = 1;
        convert(0.5003, 0.0);
        $display("reset during a conversion checked");

        $display("%0d checks, %0d errors", checks, errors);
        if (errors == 0) $display("PASS"); else $display("FAIL");
        $finish;
    end

    initial begin
        #(2000 * PERIOD);
        $display("FAIL: time-out");
        $finish;
    end

endmodule
