// Reset testbench for the SAR control

`timescale 1ns / 1ps

module reset_tb;

    localparam real FAST_PERIOD = 1e3 / 57.6;
    localparam real SLOW_PERIOD = 1e3 / 2.4;
    localparam int  SAMPLES = 12;
    localparam int  SHOWN = 10;

    logic clk = 0, rst_n = 1'bx, start = 0, mode = 1;
    logic comp_p, comp_n;
    logic sample_top, sample, latch, chop, fast, done;
    logic [9:0] dac_p, dac_n;
    logic [10:0] data;

    sar_control dut (.*);

    // Comparator outputs from the bench
    logic comparator_level = 1'bx;

    assign comp_p = comparator_level;
    assign comp_n = comparator_level;

    always begin
        #((mode ? FAST_PERIOD : SLOW_PERIOD) / 2.0);
        clk = ~clk;
    end

    // Count unknown outputs after the first release
    bit released = 0;
    int checks = 0, unknowns = 0, words = 0;

    task automatic check_output(string name, logic [10:0] value);
        checks++;
        if (^value === 1'bx) begin
            unknowns++;
            if (unknowns <= SHOWN) $display("%s is unknown (%b) at %0.3f ns", name, value, $realtime);
        end
    endtask

    task automatic check_outputs();
        check_output("sample_top", sample_top);
        check_output("sample", sample);
        check_output("latch", latch);
        check_output("chop", chop);
        check_output("fast", fast);
        check_output("dac_p", dac_p);
        check_output("dac_n", dac_n);
        check_output("data", data);
        check_output("done", done);
    endtask

    always @(posedge rst_n) released = 1;

    always @(clk, sample_top, sample, latch, chop, fast, dac_p, dac_n, data, done) begin
        #0.001;
        if (released) check_outputs();
    end

    always @(posedge done) words++;

    task automatic convert(int count);
        repeat (count) @(posedge done);
    endtask

    initial begin
        $display("reset: comparator outputs unknown");
        #2.0 rst_n = 0;
        #(3.3 * FAST_PERIOD) rst_n = 1;
        #(1.37 * FAST_PERIOD) start = 1;
        convert(SAMPLES);

        // Mode changes with the comparator unknown
        #(0.41 * FAST_PERIOD) mode = 0;
        convert(2);
        #(5.3 * SLOW_PERIOD) mode = 1;
        convert(2);

        // Reset during a conversion
        @(negedge sample_top);
        #(6.6 * FAST_PERIOD) rst_n = 0;
        #(1.9 * FAST_PERIOD) rst_n = 1;
        convert(2);

        $display("reset: comparator outputs floating");
        comparator_level = 1'bz;
        convert(SAMPLES);
        start = 0;
        #(40.2 * FAST_PERIOD) start = 1;
        convert(2);
        @(negedge sample_top);
        #(3.2 * FAST_PERIOD) rst_n = 0;
        #(0.7 * FAST_PERIOD) rst_n = 1;
        convert(2);

        $display("reset: %0d words", words);
        $display("unknown_outputs = %0d", unknowns);
        $display("reset_checks = %0d", checks);
        $finish;
    end

    initial begin
        #(200 * 24 * FAST_PERIOD + 20 * 24 * SLOW_PERIOD);
        $fatal(1, "time-out after %0d words", words);
    end

endmodule
