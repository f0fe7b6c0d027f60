// ----------------------------------------------------------------------------
// logic_tb.sv: controller around the real-number model, self-checking
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_tb;

    // ---- Settings
    localparam real PERIOD      = 1000.0;
    localparam real VREF        = 1.0;
    localparam real VCM         = 0.5;
    localparam real LSB         = 2.0 * VREF / 1024.0;
    localparam real RESET_AT    = 333.0;
    localparam real RELEASE_AT  = 100.0;
    localparam int  CAL_CYCLES  = 14;
    localparam int  CONV_CYCLES = 20;
    localparam int  FIRST_FIRE  = 8;
    localparam int  TRIM_LIMIT  = 31;
    localparam int  SHOWN       = 40;
    localparam logic [9:0] MID_SCALE = 10'b10_0000_0000;

    // ---- Controller and core
    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       tri_level = 1'b0;
    logic       start = 1'b1;
    real        vinp  = VCM;
    real        vinn  = VCM;
    real        vref  = VREF;
    real        vcm   = VCM;
    logic       comp, samp_top, samp_in, ref_en, comp_clk, valid, cal_done, sampling;
    logic [9:0] dac, data;
    logic [10:0] mid;
    logic [4:0] trim_p, trim_n;

    kabsar_ctrl  ctrl (.*);
    kabsar_model core (.*, .q (comp));

    // rising edges at 500 + 1000 n, falling edges at 1000 n; a stopped clock
    // keeps to that grid, so it restarts in phase
    bit clock_running = 1'b1;
    always #(PERIOD / 2) if (clock_running) clk = ~clk;

    // ==========================================================================
    // Expected results
    // ==========================================================================
    real    vos_raw, trim_step, temp_k, temp_char_k, cap_array, parasitic;
    real    step, gain;
    int     trim_code, trim_magnitude;
    bit     p_bank, saturated, exact, sweep, tri_case, pulsed, wait_reset;
    string  label;
    real    inputs [$];

    // ---- Inputs
    // Code centres swinging across the range, then the rails and beyond them
    int  centres [] = '{0, 1023, 512, 511, 1, 1022, 341, 682, 2, 1021, 255, 768, 128, 895,
                        384, 640, 513, 3, 1020, 767, 256, 85, 938};
    real outside [] = '{-1.0, 1.0, -1.2, 1.2, -2.0, 2.0};

    // Only the names that the expectations need are taken; the model itself
    // checks that the file is complete.
    task automatic read_params();
        string  path, name;
        real    value;
        integer fd, index, found;
        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "logic_tb: no +model_params=FILE");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "logic_tb: cannot open %s", path);
        found = 0;
        cap_array = 0.0;
        while ($fscanf(fd, "%s %f\n", name, value) == 2) begin
            if ($sscanf(name, "cap_p%d", index) == 1 || name == "cap_pd") begin
                cap_array = cap_array + value;
                found = found + 1;
            end
            else if (name == "parasitic_p") begin parasitic   = value; found = found + 1; end
            else if (name == "vos_raw")     begin vos_raw     = value; found = found + 1; end
            else if (name == "trim_step")   begin trim_step   = value; found = found + 1; end
            else if (name == "temp_k")      begin temp_k      = value; found = found + 1; end
            else if (name == "temp_char_k") begin temp_char_k = value; found = found + 1; end
        end
        $fclose(fd);
        if (found != 16)
            $fatal(1, "logic_tb: %s holds %0d of the 16 values the bench reads", path, found);
    endtask

    // The model's decision with both top plates at vcm: q = 0 > v_trip.
    function automatic bit high_at_zero(input real trip);
        return 0.0 > trip;
    endfunction

    // The search keeps each magnitude bit while the decision keeps the sign
    // of the first, so it ends on the last code, counted out from 0, whose
    // trip point still gives the first decision.
    function automatic int search_code(input real offset, input real unit);
        int direction, code;
        direction = high_at_zero(offset) ? 1 : -1;
        code = 0;
        while (code != direction * TRIM_LIMIT
               && high_at_zero(offset + (code + direction) * unit) == high_at_zero(offset))
            code = code + direction;
        return code;
    endfunction

    function automatic int ideal_code(input real vin);
        real level;
        level = $floor((vin + VREF) * 512.0 / VREF);
        if (level < 0.0)
            return 0;
        if (level > 1023.0)
            return 1023;
        return int'(level);
    endfunction

    function automatic real code_centre(input int code);
        return (code + 0.5) * LSB - VREF;
    endfunction

    // Conversion n of run r takes input r + n, so every run of the reset
    // sweep starts on another code.
    int run = -1;

    function automatic real conversion_input(input int conversion);
        return inputs[(run + conversion) % inputs.size()];
    endfunction

    // A saturated search leaves the trip point outside a step, and the top
    // plates swing by C_array / C_total of the input, so that offset moves
    // the code by residual / gain at the input.
    function automatic real effective_input(input int conversion);
        if (saturated)
            return conversion_input(conversion) - (vos_raw + trim_code * step) / gain;
        return conversion_input(conversion);
    endfunction

    // Trim code in calibration cycle c: zero up to the sign decision, then the
    // bits found so far with the next one on trial, on the first decision's bank.
    function automatic logic [9:0] trim_trial(input int c);
        int bit_index, magnitude;
        if (c <= FIRST_FIRE)
            return 10'd0;
        bit_index = CAL_CYCLES - 1 - c;
        magnitude = ((trim_magnitude >> (bit_index + 1)) << (bit_index + 1)) | (1 << bit_index);
        return p_bank ? {5'(magnitude), 5'd0} : {5'd0, 5'(magnitude)};
    endfunction

    function automatic logic [9:0] trim_final();
        return trim_code > 0 ? {5'(trim_magnitude), 5'd0} : {5'd0, 5'(trim_magnitude)};
    endfunction

    // ==========================================================================
    // Checks
    // ==========================================================================
    int checks   = 0;
    int failures = 0;

    task automatic check(input bit ok, input string what);
        checks = checks + 1;
        if (!ok) begin
            failures = failures + 1;
            if (failures <= SHOWN)
                $display("FAIL %s at %0.3f ns, %s", label, $realtime, what);
        end
    endtask

    task automatic check_bit(input string where, input string name, input logic seen, input logic wanted);
        check(seen === wanted, $sformatf("%s: %s expected %b, seen %b", where, name, wanted, seen));
    endtask

    task automatic check_word(input string where, input string name, input logic [10:0] seen,
                              input logic [10:0] wanted);
        check(seen === wanted, $sformatf("%s: %s expected %b, seen %b", where, name, wanted, seen));
    endtask

    function automatic int signed_trim();
        return int'(trim_p) - int'(trim_n);
    endfunction

    task automatic check_reset_values(input string where);
        check_bit(where, "samp_top", samp_top, 1'b0);
        check_bit(where, "samp_in", samp_in, 1'b0);
        check_bit(where, "ref_en", ref_en, 1'b0);
        check_word(where, "mid", mid, 11'd0);
        check_bit(where, "comp_clk", comp_clk, 1'b0);
        check_bit(where, "sampling", sampling, 1'b0);
        check_bit(where, "valid", valid, 1'b0);
        check_bit(where, "cal_done", cal_done, 1'b0);
        check_word(where, "trim_p:trim_n", {trim_p, trim_n}, 10'd0);
        check_word(where, "dac", dac, MID_SCALE);
        check_word(where, "data", data, 10'd0);
    endtask

    // ---- Position in the sequence
    // cycle counts rising edges since reset was released, -1 until the first,
    // so 0 to 13 is the calibration and conversion n starts at 14 + 20 n. It
    // stays on k = 7 for every edge that finds start low there, and
    // tri_expected takes the mode at the first edge.
    int cycle  = -1;
    int waited = 0;
    bit tri_expected = 1'b0;

    function automatic bit waiting_position(input int position);
        return position >= CAL_CYCLES && (position - CAL_CYCLES) % CONV_CYCLES == 7;
    endfunction

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            cycle  <= -1;
            waited <= 0;
        end else begin
            if (cycle < 0)
                tri_expected <= tri_level;
            if (waiting_position(cycle) && !start)
                waited <= waited + 1;
            else begin
                cycle  <= cycle + 1;
                waited <= 0;
            end
        end

    function automatic bit firing(input int position);
        if (position < 0)
            return 1'b0;
        if (position < CAL_CYCLES)
            return position >= FIRST_FIRE;
        return (position - CAL_CYCLES) % CONV_CYCLES >= 10;
    endfunction

    // ---- Calibration cycle c
    task automatic check_calibration(input string where, input bit high_half);
        check_bit(where, "samp_top", samp_top, 1'b1);
        check_bit(where, "samp_in", samp_in, 1'b0);
        check_bit(where, "ref_en", ref_en, 1'b1);
        check_word(where, "mid", mid, 11'd0);
        check_bit(where, "comp_clk", comp_clk, !high_half && firing(cycle));
        check_bit(where, "sampling", sampling, 1'b0);
        check_bit(where, "valid", valid, 1'b0);
        check_bit(where, "cal_done", cal_done, 1'b0);
        check_word(where, "dac", dac, MID_SCALE);
        check_word(where, "trim_p:trim_n", {trim_p, trim_n}, trim_trial(cycle));
    endtask

    // ---- Conversion cycle k
    logic [9:0] trials [0:9];

    // Out of the exact case the code may lie an LSB either side, taken at
    // the input so that an input beyond a rail must still clamp.
    task automatic check_result(input int conversion);
        int    lowest, highest, seen, bit_index;
        real   vin;
        string where;
        vin = effective_input(conversion);
        lowest = ideal_code(exact ? vin : vin - LSB);
        highest = ideal_code(exact ? vin : vin + LSB);
        seen = int'(data);
        where = $sformatf("conversion %0d of %+0.6f V", conversion, conversion_input(conversion));
        if (lowest == highest)
            check(seen == lowest, $sformatf("%s: code expected %0d, seen %0d", where, lowest, seen));
        else
            check(seen >= lowest && seen <= highest,
                  $sformatf("%s: code expected %0d to %0d, seen %0d", where, lowest, highest, seen));

        // each trial holds the bits decided above it and tries its own
        for (bit_index = 9; bit_index >= 0; bit_index = bit_index - 1)
            check_word($sformatf("%s, trial of bit %0d", where, bit_index), "dac", trials[9 - bit_index],
                       ((data >> (bit_index + 1)) << (bit_index + 1)) | (10'd1 << bit_index));
    endtask

    task automatic check_calibration_result();
        real residual;
        residual = vos_raw + signed_trim() * step;
        check(signed_trim() == trim_code,
              $sformatf("calibration of %+0.4f mV: trim code expected %0d, seen %0d",
                        vos_raw * 1e3, trim_code, signed_trim()));
        if (saturated)
            check(high_at_zero(residual) == high_at_zero(vos_raw),
                  $sformatf("calibration of %+0.4f mV: residual %+0.4f mV on the other side",
                            vos_raw * 1e3, residual * 1e3));
        else
            check(high_at_zero(residual) == high_at_zero(vos_raw) && residual > -step && residual < step,
                  $sformatf("calibration of %+0.4f mV: residual %+0.4f mV outside one step (%0.4f mV) on its side",
                            vos_raw * 1e3, residual * 1e3, step * 1e3));
    endtask

    // In tri-level mode every plate is on vcm for the sign decision, and bit
    // 19 - k leaves vcm after its decision, down to bit 1.
    function automatic logic [10:0] expected_mid(input int k);
        if (k == 0)
            return 11'h7ff;
        if (!tri_expected || k < 10)
            return 11'd0;
        return {1'b1, 10'h3ff >> (k - 10)};
    endfunction

    task automatic check_conversion(input string where, input bit high_half);
        int k, conversion;
        k = (cycle - CAL_CYCLES) % CONV_CYCLES;
        conversion = (cycle - CAL_CYCLES) / CONV_CYCLES;
        check_bit(where, "samp_top", samp_top, k <= 7);
        check_bit(where, "samp_in", samp_in, k >= 1 && k <= 8);
        check_bit(where, "ref_en", ref_en, k >= (tri_expected ? 11 : 10));
        check_word(where, "mid", mid, expected_mid(k));
        check_bit(where, "comp_clk", comp_clk, !high_half && firing(cycle));
        check_bit(where, "sampling", sampling, k >= 9);
        check_bit(where, "valid", valid, k == 0 && conversion >= 1);
        check_bit(where, "cal_done", cal_done, 1'b1);
        check_word(where, "trim_p:trim_n", {trim_p, trim_n}, trim_final());
        if (high_half && k == 0) begin
            if (conversion == 0)
                check_calibration_result();
            else
                check_result(conversion - 1);
        end
        if (high_half && k >= 10)
            trials[k - 10] = dac;
    endtask

    // ---- Every output at a quarter of each half cycle
    // Icarus 13 misreads $isunknown of a concatenation, so the outputs are
    // gathered into one vector first.
    logic [47:0] outputs;
    assign outputs = {samp_top, samp_in, ref_en, dac, mid, comp_clk, trim_p, trim_n, data, valid, cal_done, sampling};

    task automatic observe(input bit high_half);
        string where, half;
        half = high_half ? "high" : "low";
        check(!$isunknown(outputs), $sformatf("cycle %0d %s half: unknown output bits in %b", cycle, half, outputs));
        if (cycle < 0)
            check_reset_values($sformatf("out of reset, before the first edge, %s half", half));
        else if (cycle < CAL_CYCLES)
            check_calibration($sformatf("calibration c %0d %s half", cycle, half), high_half);
        else
            check_conversion($sformatf("conversion %0d k %0d %s half", (cycle - CAL_CYCLES) / CONV_CYCLES,
                                       (cycle - CAL_CYCLES) % CONV_CYCLES, half), high_half);
    endtask

    always @(posedge clk) begin
        #(PERIOD / 4);
        observe(1'b1);
    end

    always @(negedge clk) begin
        #(PERIOD / 4);
        observe(1'b0);
    end

    // ---- Comparator clock edges
    // comp_clk may rise only on a falling clock edge of a firing cycle, and
    // fall only on a rising edge or at reset, which also catches glitches
    // that fall between the quarter-cycle samples.
    always @(posedge comp_clk)
        check(rst_n === 1'b1 && $time % 1000 == 0 && firing(cycle),
              $sformatf("comp_clk rose off a falling edge of a firing cycle (cycle %0d)", cycle));

    always @(negedge comp_clk)
        check(rst_n === 1'b0 || $time % 1000 == 500,
              $sformatf("comp_clk fell off a rising edge (cycle %0d)", cycle));

    always @(trim_p or trim_n)
        if (rst_n)
            check(trim_p == 5'd0 || trim_n == 5'd0, "trim_p and trim_n both set");

    // ---- Input drive
    // The next input is applied once the input switches are open (k = 9).
    task automatic apply(input real difference);
        vinp = VCM + difference / 2.0;
        vinn = VCM - difference / 2.0;
    endtask

    always @(posedge clk) begin
        #(PERIOD / 10);
        if (rst_n && cycle >= CAL_CYCLES && (cycle - CAL_CYCLES) % CONV_CYCLES == 9)
            apply(conversion_input((cycle - CAL_CYCLES) / CONV_CYCLES + 1));
    end

    // ---- Start and mode
    // Tied high, or pulsed: in conversion n start stays low in k = 7 for
    // 0, 2 or 5 edges and is then high for one edge, and pulses in every
    // fifth position elsewhere, calibration included, must change nothing.
    // tri_level flips in every k = 3 and must be ignored until the next reset.
    int waits [3] = '{0, 2, 5};

    function automatic int waits_wanted(input int conversion);
        return waits[conversion % 3];
    endfunction

    always @(negedge clk) begin
        #(PERIOD / 8);
        if (!pulsed)
            start = 1'b1;
        else if (waiting_position(cycle))
            start = waited >= waits_wanted((cycle - CAL_CYCLES) / CONV_CYCLES);
        else
            start = cycle >= 0 && cycle % 5 == 2;
        if (rst_n && cycle >= CAL_CYCLES && (cycle - CAL_CYCLES) % CONV_CYCLES == 3)
            tri_level = !tri_level;
    end

    // In the long waits of a pulsed run the clock stops for four periods,
    // low in one conversion and high in the next.
    localparam int STOPPED_PERIODS = 4;

    task automatic stop_clock(input int conversion);
        if (pulsed && rst_n && waiting_position(cycle) && waited == 2 && conversion % 3 == 2) begin
            clock_running = 1'b0;
            #(STOPPED_PERIODS * PERIOD);
            clock_running = 1'b1;
        end
    endtask

    always @(negedge clk) begin
        #(PERIOD / 8);
        if (((cycle - CAL_CYCLES) / CONV_CYCLES) % 6 == 2)
            stop_clock((cycle - CAL_CYCLES) / CONV_CYCLES);
    end

    always @(posedge clk) begin
        #(PERIOD / 8);
        if (((cycle - CAL_CYCLES) / CONV_CYCLES) % 6 == 5)
            stop_clock((cycle - CAL_CYCLES) / CONV_CYCLES);
    end

    // ==========================================================================
    // Sequence
    // ==========================================================================
    int resets = 0;

    // The release moves through the low half from run to run, 100 to 350 ns
    // after the falling edge.
    task automatic release_reset();
        run = run + 1;
        @(negedge clk);
        #(RELEASE_AT + 50.0 * (run % 6));
        apply(conversion_input(0));
        tri_level = tri_case;
        rst_n = 1'b1;
    endtask

    // Returns in the low half of the cycle at the position, after its
    // high-half checks.
    task automatic run_to(input int position);
        wait (cycle == position);
        @(negedge clk);
    endtask

    // Reset RESET_AT after the edge that opens the chosen half, then hold it
    // over at least one rising edge.
    task automatic reset_in(input int position, input bit high_half, input string where, input int after_waits = 0);
        wait (cycle == position && waited == after_waits);
        #((high_half ? 0.0 : PERIOD / 2) + RESET_AT);
        rst_n = 1'b0;
        resets = resets + 1;
        #0.001;
        check_reset_values({where, ", at once"});
        #((high_half ? 1.7 : 1.2) * PERIOD);
        check_reset_values({where, ", before release"});
    endtask

    task automatic convert_list();
        release_reset();
        run_to(CAL_CYCLES + CONV_CYCLES * inputs.size());
    endtask

    // Each target reset falls in a calibration cycle, or in a cycle of the
    // second conversion so that data and valid are set; the run after it must
    // calibrate in full and convert twice before a plain reset at k = 1.
    task automatic reset_sweep();
        int target, position, high_half;
        for (target = 0; target < CAL_CYCLES + CONV_CYCLES; target = target + 1)
            for (high_half = 1; high_half >= 0; high_half = high_half - 1) begin
                position = target < CAL_CYCLES ? target : target + CONV_CYCLES;
                release_reset();
                reset_in(position, high_half[0],
                         target < CAL_CYCLES
                         ? $sformatf("reset in c %0d %s half", target, high_half ? "high" : "low")
                         : $sformatf("reset in k %0d %s half", target - CAL_CYCLES, high_half ? "high" : "low"));
                release_reset();
                reset_in(CAL_CYCLES + 2 * CONV_CYCLES + 1, 1'b1, "reset after two conversions");
            end
    endtask

    // Reset in the longest wait of the third conversion, in either half, then
    // three conversions before a plain reset.
    task automatic reset_waiting();
        int high_half;
        for (high_half = 1; high_half >= 0; high_half = high_half - 1) begin
            release_reset();
            reset_in(CAL_CYCLES + 2 * CONV_CYCLES + 7, high_half[0],
                     $sformatf("reset in the wait of k 7, %s half", high_half ? "high" : "low"), 3);
            release_reset();
            reset_in(CAL_CYCLES + 3 * CONV_CYCLES + 1, 1'b1, "reset after three conversions");
        end
    endtask

    // ---- Main
    initial begin
        read_params();
        step = trim_step * temp_k / temp_char_k;
        gain = cap_array / (cap_array + parasitic);
        trim_code = search_code(vos_raw, step);
        trim_magnitude = trim_code < 0 ? -trim_code : trim_code;
        p_bank = high_at_zero(vos_raw);
        saturated = trim_magnitude == TRIM_LIMIT
                    && high_at_zero(vos_raw + (trim_code + (p_bank ? 1 : -1)) * step) == high_at_zero(vos_raw);
        exact = $test$plusargs("exact");
        sweep = $test$plusargs("reset_sweep");
        tri_case = $test$plusargs("tri");
        pulsed = $test$plusargs("pulsed");
        wait_reset = $test$plusargs("wait_reset");
        if (!$value$plusargs("case=%s", label))
            label = "logic_tb";

        foreach (centres[index])
            inputs.push_back(code_centre(centres[index]));
        foreach (outside[index])
            inputs.push_back(outside[index]);

        // power-on reset as a falling edge
        #10 rst_n = 1'b0;
        if (sweep)
            reset_sweep();
        else if (wait_reset)
            reset_waiting();
        else
            convert_list();

        $display("logic_tb %s: %0s, start %0s, offset %+0.4f mV, trim code %0d, %0d resets, %0d of %0d checks failed",
                 label, tri_case ? "tri-level" : "conventional", pulsed ? "pulsed" : "high", vos_raw * 1e3,
                 trim_code, resets, failures, checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
