// SAR control with chopped double conversion

`timescale 1ns / 1ps

module sar_control (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        mode,
    input  logic        comp_p,
    input  logic        comp_n,
    output logic        sample_top,
    output logic        sample,
    output logic        latch,
    output logic        chop,
    output logic        fast,
    output logic [9:0]  dac_p,
    output logic [9:0]  dac_n,
    output logic [10:0] data,
    output logic        done
);

    localparam logic [9:0] FIRST_TRIAL = 10'b1000000000;
    localparam logic [4:0] LAST_CYCLE = 5'd23;

    logic       start_meta;
    logic       start_synced;
    logic       mode_meta;
    logic       active;
    logic [4:0] count;
    logic       next_active;
    logic [4:0] next_count;
    logic       track_lead;
    logic       track_cycle;
    logic       sample_half;
    logic       latch_enable;
    logic       chop_half;
    logic [9:0] trial;
    logic [9:0] code1;
    logic       comp_clean;

    // Synchronizers
    // The mode flops reset to 1, so a word converted before MODE has passed them
    // is at worst a slow word on the fast bias.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_meta <= 1'b0;
            start_synced <= 1'b0;
            mode_meta <= 1'b1;
            fast <= 1'b1;
        end else begin
            start_meta <= start;
            start_synced <= start_meta;
            mode_meta <= mode;
            fast <= mode_meta;
        end
    end

    // Cycle count
    always_comb begin
        if (!active || count == LAST_CYCLE) begin
            next_active = start_synced;
            next_count = 5'd0;
        end else begin
            next_active = 1'b1;
            next_count = count + 5'd1;
        end
    end

    // Track in the cycle and a half before each sampling edge
    // The bootstrap capacitors charge only while SAMPLE is low, so SAMPLE stays low under reset
    // and while idle. Otherwise the first sample after reset or after a long idle gets no boost.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active <= 1'b0;
            count <= 5'd0;
            track_cycle <= 1'b0;
            done <= 1'b0;
            data <= 11'd0;
        end else begin
            active <= next_active;
            count <= next_count;
            track_cycle <= next_active && next_count == 5'd0;
            done <= active && count == LAST_CYCLE;
            if (active && count == LAST_CYCLE)
                data <= {1'b0, code1} + {1'b0, trial};
        end
    end

    // Comparator read
    // Only a clean 1 on comp_p counts, so an unknown or floating comparator output reads as 0.
    // comp_n is not read. It stays a port so that the flow constrains both comparator outputs alike.
    assign comp_clean = (comp_p === 1'b1);

    // Tracking lead
    // The last decision is taken as CLK falls in cycle 23, so tracking starts on that edge. The bottom plates
    // then leave the last code while the top plates are held at VCM, and the top-plate reset has a cycle and a
    // half to settle that kick before SAMPLE_TOP falls.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            track_lead <= 1'b0;
        else
            track_lead <= next_active && next_count == 5'd0;
    end

    // Falling-edge state
    // The LATCH pulse of cycle 2 only runs the comparator's equalizer on the first trial, and its decision is
    // dropped. The top plates follow the input until the bottom plates leave it, so without that pulse the first
    // decision would start from the preamp's excursion. In slow mode the bottom plates leave the input as that
    // pulse falls, so that the first trial stands only half a cycle, because the chopper's off switches leak
    // across the top plates for as long as a trial stands.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sample_half <= 1'b0;
            latch_enable <= 1'b0;
            chop_half <= 1'b0;
            trial <= FIRST_TRIAL;
            code1 <= 10'd0;
        end else begin
            sample_half <= track_cycle || (active && count == 5'd1 && !fast);
            latch_enable <= active && ((count >= 5'd1 && count <= 5'd11) || (count >= 5'd13 && count <= 5'd22));
            chop_half <= active && count >= 5'd12;

            if (active && count >= 5'd3 && count <= 5'd12) begin
                trial[5'd12 - count] <= !comp_clean;
                if (count != 5'd12)
                    trial[5'd11 - count] <= 1'b1;
            end else if (active && count == 5'd13) begin
                code1 <= trial;
                trial <= FIRST_TRIAL;
            end else if (active && count >= 5'd14) begin
                trial[5'd23 - count] <= comp_clean;
                if (count != LAST_CYCLE)
                    trial[5'd22 - count] <= 1'b1;
            end else begin
                trial <= FIRST_TRIAL;
            end
        end
    end

    // Analog controls
    // Where two inputs of a gate below change on the same clock edge, a third input holds its output, so
    // SAMPLE_TOP, SAMPLE, CHOP and LATCH do not glitch. latch_enable changes only after clk has fallen. The
    // DAC bits may glitch on the falling edge that starts tracking, where SAMPLE rising disables their drivers.
    assign sample_top = track_lead | track_cycle;
    assign sample = sample_top | sample_half;
    assign latch = clk & latch_enable;
    assign chop = chop_half & !sample_top;
    assign dac_p = {trial[9] | sample_top, trial[8:0] & {9{!sample_top}}};
    assign dac_n = ~dac_p;

endmodule
