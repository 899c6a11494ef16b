// Cluvik real-number model

`timescale 1ns / 1ps

module cluvik_model (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        mode,
    input  real         vinp,
    input  real         vinn,
    output logic [10:0] data,
    output logic        done
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real FINE_STEP = 100e-12;
    localparam real SETTLING = 10e-3;
    localparam int  SUBSTEP_LIMIT = 1000;
    localparam real SHORTEST_DELAY = 1e-12;
    localparam real LONGEST_DELAY = 1e-3;
    localparam int  PARAMETER_COUNT = 47;
    localparam int  P = 0;
    localparam int  N = 1;

    logic       sample_top, sample, latch, chop, fast;
    logic [9:0] dac_p, dac_n;
    logic       comp_p, comp_n;

    sar_control logic_block (.*);

    // Parameter file

    string parameter_names[PARAMETER_COUNT] = '{
        "vref", "vcm", "source_resistance", "temperature",
        "ron_0", "ron_1", "ron_2", "ron_3", "ron_4",
        "sample_capacitance_p", "sample_capacitance_n",
        "cap9_p", "cap8_p", "cap7_p", "cap6_p", "cap5_p", "cap_extra_p", "cap_attenuation_p", "cap_top_p",
        "cap4_p", "cap3_p", "cap2_p", "cap1_p", "cap0_p", "cap_termination_p", "cap_x_p",
        "cap9_n", "cap8_n", "cap7_n", "cap6_n", "cap5_n", "cap_extra_n", "cap_attenuation_n", "cap_top_n",
        "cap4_n", "cap3_n", "cap2_n", "cap1_n", "cap0_n", "cap_termination_n", "cap_x_n",
        "threshold_direct", "threshold_crossed", "noise_fast", "noise_slow", "delay_1mv", "regeneration_tau"
    };
    real parameter_values[PARAMETER_COUNT];
    bit  parameter_given[PARAMETER_COUNT];

    function automatic int parameter_index(string name);
        for (int i = 0; i < PARAMETER_COUNT; i++)
            if (parameter_names[i] == name) return i;
        return -1;
    endfunction

    function automatic real lookup(string name);
        return parameter_values[parameter_index(name)];
    endfunction

    function automatic bit space(byte character);
        return character == " " || character == "\t" || character == "\n" || character == "\r";
    endfunction

    function automatic bit blank(string line);
        for (int i = 0; i < line.len(); i++)
            if (!space(line[i])) return 0;
        return 1;
    endfunction

    function automatic bit comment(string line);
        for (int i = 0; i < line.len(); i++)
            if (!space(line[i])) return line[i] == "#";
        return 0;
    endfunction

    task automatic read_parameters(string path);
        int file, fields, index, number;
        string line, name, rest;
        real value;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open the parameter file %s", path);
        number = 0;
        while ($fgets(line, file) != 0) begin
            number++;
            if (blank(line) || comment(line)) continue;
            fields = $sscanf(line, "%s %f %s", name, value, rest);
            if (fields != 2) $fatal(1, "%s line %0d is not a name and a number: %s", path, number, line);
            index = parameter_index(name);
            if (index < 0) $fatal(1, "%s line %0d: unknown parameter %s", path, number, name);
            if (parameter_given[index]) $fatal(1, "%s line %0d: %s is given twice", path, number, name);
            parameter_values[index] = value;
            parameter_given[index] = 1;
        end
        $fclose(file);

        for (int i = 0; i < PARAMETER_COUNT; i++)
            if (!parameter_given[i]) $fatal(1, "%s does not give %s", path, parameter_names[i]);
    endtask

    // Parameters by name

    real vref, vcm, source_resistance, temperature;
    real on_resistance_table[5];
    real sample_capacitance[2];
    real cap[20];
    real cap_extra[2], cap_attenuation[2], cap_top[2], cap_termination[2], cap_x[2];
    real threshold_direct, threshold_crossed, noise_fast, noise_slow, delay_1mv, regeneration_tau;
    real xref[2];

    bit     noise_on;
    integer seed;
    bit     loaded = 0;

    string side_suffix[2] = '{"_p", "_n"};

    initial begin
        string path;
        int    noise_switch;

        if (!$value$plusargs("parameters=%s", path)) $fatal(1, "no +parameters=PATH given");
        read_parameters(path);
        if (!$value$plusargs("noise=%d", noise_switch)) noise_switch = 1;
        if (noise_switch != 0 && noise_switch != 1) $fatal(1, "+noise must be 0 or 1");
        noise_on = noise_switch;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;

        vref = lookup("vref");
        vcm = lookup("vcm");
        source_resistance = lookup("source_resistance");
        temperature = lookup("temperature");
        for (int i = 0; i < 5; i++) on_resistance_table[i] = lookup($sformatf("ron_%0d", i));
        for (int side = 0; side < 2; side++) begin
            sample_capacitance[side] = lookup({"sample_capacitance", side_suffix[side]});
            for (int k = 0; k < 10; k++) cap[10 * side + k] = lookup($sformatf("cap%0d%s", k, side_suffix[side]));
            cap_extra[side] = lookup({"cap_extra", side_suffix[side]});
            cap_attenuation[side] = lookup({"cap_attenuation", side_suffix[side]});
            cap_top[side] = lookup({"cap_top", side_suffix[side]});
            cap_termination[side] = lookup({"cap_termination", side_suffix[side]});
            cap_x[side] = lookup({"cap_x", side_suffix[side]});
        end
        threshold_direct = lookup("threshold_direct");
        threshold_crossed = lookup("threshold_crossed");
        noise_fast = lookup("noise_fast");
        noise_slow = lookup("noise_slow");
        delay_1mv = lookup("delay_1mv");
        regeneration_tau = lookup("regeneration_tau");
        xref[P] = 0.0;
        xref[N] = vref;

        if (sample_capacitance[P] <= 0 || sample_capacitance[N] <= 0 || temperature <= 0)
            $fatal(1, "the sample capacitances and the temperature must be positive");
        tabulate_dac();
        loaded = 1;
        $display("model: parameters from %s, noise %0d, seed %0d", path, noise_on, seed);
    end

    function real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Gaussian draw
    // $dist_normal returns an integer, so it is drawn with a sigma of 1e8 and scaled.
    function real gaussian();
        return $dist_normal(seed, 0, 100_000_000) * 1e-8;
    endfunction

    // Input path

    real plate[2];
    real last_input[2];
    real last_time;
    real held_p, held_n;
    bit  tracking = 0;

    function real on_resistance(real voltage);
        real position;
        int  lower;
        position = voltage / 0.25;
        if (position <= 0.0) return on_resistance_table[0];
        if (position >= 4.0) return on_resistance_table[4];
        lower = $rtoi(position);
        return on_resistance_table[lower] + (position - lower) * (on_resistance_table[lower + 1] - on_resistance_table[lower]);
    endfunction

    // Advance both plates to now
    // The pin is taken as a straight line since the last update, and the lag is solved exactly over that
    // ramp in sub-steps, each with tau at the plate's voltage at its start. Sub-steps are FINE_STEP long
    // only while the plate is more than SETTLING from the pin, where R_on moves within a step, and the
    // last sub-step takes the rest of the span.
    task advance();
        real now, span, elapsed, step, start_input, end_input, slope, tau;
        bit  last;
        now = $realtime * 1e-9;
        span = now - last_time;
        for (int side = 0; side < 2; side++) begin
            end_input = side == P ? vinp : vinn;
            if (tracking && span > 0.0) begin
                slope = (end_input - last_input[side]) / span;
                elapsed = 0.0;
                last = 0;
                for (int count = 0; !last; count++) begin
                    start_input = last_input[side] + slope * elapsed;
                    last = count >= SUBSTEP_LIMIT || span - elapsed <= FINE_STEP
                           || magnitude(start_input - plate[side]) <= SETTLING;
                    step = last ? span - elapsed : FINE_STEP;
                    tau = (source_resistance + on_resistance(plate[side])) * sample_capacitance[side];
                    plate[side] = start_input + slope * step - slope * tau
                                  + (plate[side] - start_input + slope * tau) * $exp(-step / tau);
                    elapsed += step;
                end
            end
            last_input[side] = end_input;
        end
        last_time = now;
    endtask

    // Start tracking from VSSA, where BUS is held outside SAMPLE
    // The start is forgotten within a few tau, long before the sampling instant.
    always @(posedge sample) begin
        wait (loaded);
        plate[P] = 0.0;
        plate[N] = 0.0;
        last_time = $realtime * 1e-9;
        last_input[P] = vinp;
        last_input[N] = vinn;
        tracking = 1;
    end

    always @(vinp, vinn) if (tracking) advance();

    always @(negedge sample) begin
        advance();
        tracking = 0;
        solve_nodes();
    end

    // C-DAC

    real top_total[2], x_total[2], sampled_total[2], determinant[2];
    real msb_charge[64], lsb_charge[64];
    real charge_top[2], charge_x[2];
    real top[2], x[2];
    real top_p, top_n;

    // Sum the node capacitances and tabulate each half's code charge
    // The tables are indexed by 32 * side + the half's five code bits.
    task tabulate_dac();
        for (int side = 0; side < 2; side++) begin
            sampled_total[side] = cap_extra[side];
            for (int k = 5; k < 10; k++) sampled_total[side] += cap[10 * side + k];
            top_total[side] = sampled_total[side] + cap_attenuation[side] + cap_top[side];
            x_total[side] = cap_termination[side] + cap_attenuation[side] + cap_x[side];
            for (int k = 0; k < 5; k++) x_total[side] += cap[10 * side + k];
            determinant[side] = top_total[side] * x_total[side] - cap_attenuation[side] ** 2;
            for (int code = 0; code < 32; code++) begin
                msb_charge[32 * side + code] = 0.0;
                lsb_charge[32 * side + code] = 0.0;
                for (int j = 0; j < 5; j++) begin
                    if (code[j]) begin
                        msb_charge[32 * side + code] += vref * cap[10 * side + 5 + j];
                        lsb_charge[32 * side + code] += vref * cap[10 * side + j];
                    end
                end
            end
        end
    endtask

    function logic [9:0] code_of(int side);
        return side == P ? dac_p : dac_n;
    endfunction

    // Bottom-plate charge seen by TOP
    // The MSB plates and the extra unit sit on the tracked plate while SAMPLE is high.
    function real top_drive(int side);
        logic [9:0] code;
        if (sample === 1'b1) return sampled_total[side] * plate[side];
        code = code_of(side);
        return cap_extra[side] * xref[side] + msb_charge[32 * side + code[9:5]];
    endfunction

    // Bottom-plate charge seen by X
    function real x_drive(int side);
        logic [9:0] code;
        code = code_of(side);
        return cap_termination[side] * xref[side] + lsb_charge[32 * side + code[4:0]];
    endfunction

    // Freeze the charges on TOP and X
    // kT/C noise is added as a voltage on TOP with X still held at XREF.
    always @(negedge sample_top) begin
        real top_start;
        advance();
        held_p = plate[P];
        held_n = plate[N];
        for (int side = 0; side < 2; side++) begin
            top_start = vcm;
            if (noise_on) top_start += $sqrt(BOLTZMANN * temperature / top_total[side]) * gaussian();
            charge_top[side] = top_total[side] * top_start - cap_attenuation[side] * xref[side] - top_drive(side);
            charge_x[side] = x_total[side] * xref[side] - cap_attenuation[side] * top_start - x_drive(side);
        end
        solve_nodes();
    end

    // Solve the charge balance of TOP and X
    task solve_nodes();
        real drive_top, drive_x;
        if (!loaded) return;
        for (int side = 0; side < 2; side++) begin
            if (sample_top === 1'b1) begin
                top[side] = vcm;
                x[side] = xref[side];
            end else begin
                drive_top = charge_top[side] + top_drive(side);
                drive_x = charge_x[side] + x_drive(side);
                top[side] = (x_total[side] * drive_top + cap_attenuation[side] * drive_x) / determinant[side];
                x[side] = (cap_attenuation[side] * drive_top + top_total[side] * drive_x) / determinant[side];
            end
        end
        top_p = top[P];
        top_n = top[N];
    endtask

    always @(dac_p, dac_n, sample_top) solve_nodes();

    // Comparator
    // OUTP starts unknown and keeps its last decision while LATCH is low, as the SR latch does.
    logic decision;
    logic comparator_out = 1'bx;
    int   issued = 0;
    int   arrived = 0;

    always @(posedge latch) begin
        real difference, overdrive, delay;
        solve_nodes();
        difference = top[P] - top[N];
        if (noise_on) difference += (fast === 1'b1 ? noise_fast : noise_slow) * gaussian();

        if (chop === 1'b1) begin
            decision = difference < threshold_crossed;
            overdrive = magnitude(threshold_crossed - difference);
        end else begin
            decision = difference > threshold_direct;
            overdrive = magnitude(difference - threshold_direct);
        end

        if (overdrive > 0.0) delay = delay_1mv + regeneration_tau * $ln(1e-3 / overdrive);
        else delay = LONGEST_DELAY;
        if (delay < SHORTEST_DELAY) delay = SHORTEST_DELAY;
        if (delay > LONGEST_DELAY) delay = LONGEST_DELAY;

        issued++;
        arrived <= #(delay * 1e9) issued;
    end

    always @(arrived)
        if (latch === 1'b1 && arrived == issued) comparator_out = decision;

    assign comp_p = comparator_out;
    assign comp_n = !comparator_out;

endmodule
