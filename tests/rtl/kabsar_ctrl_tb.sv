// ----------------------------------------------------------------------------
// kabsar_ctrl_tb.sv: self-checking testbench of the Kabsar controller
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module kabsar_ctrl_tb;

    // ---- Settings
    localparam real PERIOD    = 1000.0;
    localparam real VREF      = 1.0;
    localparam real TRIM_STEP = 0.75e-3;
    localparam int  CAL_CYCLES  = 14;
    localparam int  CONV_CYCLES = 20;
    localparam logic [9:0] MID_SCALE = 10'b10_0000_0000;

    // ---- Device under test
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       comp = 1'b0;
    logic       tri_level = 1'b0;
    logic       start = 1'b1;
    logic       samp_top, samp_in, ref_en, comp_clk, valid, cal_done, sampling;
    logic [9:0] dac, data;
    logic [10:0] mid;
    logic [4:0] trim_p, trim_n;

    kabsar_ctrl dut (.*);

    // rising edges at 500 + 1000 n, falling edges at 1000 n
    always #(PERIOD / 2) clk = ~clk;

    // ---- Scoreboard
    int passed = 0;
    int failed = 0;

    task automatic check(input bit ok, input string what);
        if (ok)
            passed++;
        else begin
            failed++;
            if (failed <= 25)
                $display("FAIL at %0t ns: %s", $time, what);
        end
    endtask

    // ---- Core stand-in
    // Top plates at vcm give the comparator 0 V, otherwise the held input
    // less the trial level. comp follows the SR latch: it changes only when
    // comp_clk rises, and comp = 1 means the trip point is below the input.
    // A plate with mid high sits on vcm and adds nothing to the trial level.
    real vos_raw = 0.0;
    real vin = 0.0;
    real vin_held = 0.0;

    function automatic real vos_trimmed();
        return vos_raw + TRIM_STEP * (real'(int'(trim_p)) - real'(int'(trim_n)));
    endfunction

    function automatic real trial_level(input logic [9:0] code, input logic [10:0] on_vcm);
        real level;
        level = on_vcm[10] ? 0.0 : -1.0;
        for (int index = 0; index < 10; index++)
            if (!on_vcm[index])
                level += (code[index] ? 1.0 : -1.0) * real'(1 << index);
        return level * VREF / 1024.0;
    endfunction

    function automatic int ideal_code(input real v);
        real x;
        x = $floor((v + VREF) * 512.0 / VREF);
        if (x < 0.0)
            return 0;
        if (x > 1023.0)
            return 1023;
        return int'(x);
    endfunction

    always @(negedge samp_top)
        if (rst_n && samp_in)
            vin_held = vin;

    always @(posedge comp_clk)
        comp <= (samp_top ? 0.0 : vin_held - trial_level(dac, mid)) > vos_trimmed();

    // ---- Expected sequence
    // cycle counts rising edges since reset release, -1 in reset and until
    // the first edge, so 0 to 13 is the calibration. It stays on k = 7 for
    // each edge that finds start low there, and tri_expected takes the mode
    // at the first edge.
    int cycle = -1;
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

    int code_expected[$];
    int sign_first;
    int trim_expected;

    function automatic int expected_trim(input real vos);
        int steps;
        if (vos < 0.0) begin
            steps = int'($ceil(-vos / TRIM_STEP)) - 1;
            return steps > 31 ? 31 : steps;
        end
        steps = int'($floor(vos / TRIM_STEP));
        return steps > 31 ? -31 : -steps;
    endfunction

    function automatic int signed_trim();
        return int'(trim_p) - int'(trim_n);
    endfunction

    task automatic check_reset_state(input string where);
        check(samp_top === 1'b0 && samp_in === 1'b0 && ref_en === 1'b0 && mid === 11'd0,
              {where, ": switches not open in reset"});
        check(comp_clk === 1'b0, {where, ": comp_clk high in reset"});
        check(trim_p === 5'd0 && trim_n === 5'd0, {where, ": trim code not cleared"});
        check(cal_done === 1'b0 && valid === 1'b0 && sampling === 1'b0,
              {where, ": status not cleared"});
        check(dac === MID_SCALE && data === 10'd0, {where, ": dac or data not at reset value"});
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

    // every output sampled 250 ns after each clock edge
    task automatic check_cycle(input bit low_half);
        int  k, conversion, bit_index;
        bit  calibrating, firing;
        logic [9:0] expected_dac;
        logic [47:0] outputs;
        string where;

        where = $sformatf("cycle %0d %s half", cycle, low_half ? "low" : "high");
        // reduction XOR is x when any bit is x or z
        outputs = {samp_top, samp_in, ref_en, dac, mid, comp_clk, trim_p, trim_n,
                   data, valid, cal_done, sampling};
        check((^outputs) !== 1'bx, $sformatf("%s: unknown output %b", where, outputs));
        check(trim_p == 5'd0 || trim_n == 5'd0, {where, ": both trim banks set"});

        if (cycle < 0) begin
            check_reset_state(where);
            return;
        end

        calibrating = cycle < CAL_CYCLES;
        k = (cycle - CAL_CYCLES) % CONV_CYCLES;
        conversion = (cycle - CAL_CYCLES) / CONV_CYCLES;

        if (calibrating) begin
            firing = cycle >= 8;
            check(samp_top === 1'b1 && samp_in === 1'b0 && ref_en === 1'b1 && mid === 11'd0,
                  {where, ": calibration switch state"});
            check(dac === MID_SCALE, {where, ": dac not at mid-scale in calibration"});
            check(cal_done === 1'b0 && valid === 1'b0 && sampling === 1'b0,
                  {where, ": status during calibration"});
            if (cycle <= 8)
                check(trim_p === 5'd0 && trim_n === 5'd0, {where, ": trim set before the sign"});
        end else begin
            firing = k >= 10;
            check(samp_top === (k <= 7), {where, ": samp_top"});
            check(mid === expected_mid(k), $sformatf("%s: mid %b, expected %b", where, mid, expected_mid(k)));
            check(samp_in === (k >= 1 && k <= 8), {where, ": samp_in"});
            check(ref_en === (k >= (tri_expected ? 11 : 10)), {where, ": ref_en"});
            check(sampling === (k >= 9), {where, ": sampling"});
            check(valid === (k == 0 && conversion >= 1), {where, ": valid"});
            check(cal_done === 1'b1, {where, ": cal_done low after calibration"});
            check(signed_trim() == trim_expected,
                  $sformatf("%s: trim code %0d, expected %0d", where, signed_trim(), trim_expected));
            if (k == 0 && conversion >= 1)
                check(data == code_expected[conversion - 1],
                      $sformatf("%s: data %0d, expected %0d", where, data,
                                code_expected[conversion - 1]));
            if (k >= 10) begin
                bit_index = 19 - k;
                expected_dac = 10'(code_expected[conversion]);
                expected_dac = (expected_dac >> (bit_index + 1)) << (bit_index + 1);
                expected_dac[bit_index] = 1'b1;
                check(dac === expected_dac,
                      $sformatf("%s: dac %b, expected %b", where, dac, expected_dac));
            end
        end

        check(comp_clk === (low_half && firing), {where, ": comp_clk level"});
    endtask

    always @(posedge clk) begin
        #(PERIOD / 4);
        check_cycle(1'b0);
    end

    always @(negedge clk) begin
        #(PERIOD / 4);
        check_cycle(1'b1);
    end

    // record the expected code of each conversion at its sampling instant,
    // shifted by the offset left after calibration (large where the raw
    // offset is beyond the trim range)
    always @(negedge samp_top)
        if (rst_n && samp_in)
            code_expected.push_back(ideal_code(vin - vos_trimmed()));

    // ---- Calibration result
    // cal_done and the trim registers switch on the same edge. In a gate-level
    // netlist they are separate flops, so the check waits 1 ns for both.
    always @(posedge cal_done) begin
        real residual;
        #1;
        residual = vos_trimmed();
        check(signed_trim() == trim_expected,
              $sformatf("offset %.3f mV: trim code %0d, expected %0d",
                        vos_raw * 1e3, signed_trim(), trim_expected));
        if (trim_expected > -31 && trim_expected < 31)
            check(vos_raw < 0.0 ? residual < 0.0 && residual > -TRIM_STEP
                                : residual >= 0.0 && residual < TRIM_STEP,
                  $sformatf("offset %.3f mV: residual %.3f mV", vos_raw * 1e3, residual * 1e3));
    end

    // ---- Comparator clock edges
    // comp_clk may rise only with a falling clock edge and fall only with a
    // rising one or with reset, which also catches zero-width glitches.
    always @(posedge comp_clk)
        check(rst_n === 1'b1 && clk === 1'b0 && $time % 1000 == 0, "comp_clk rise off the falling edge");

    always @(negedge comp_clk)
        check(rst_n === 1'b0 || (clk === 1'b1 && $time % 1000 == 500),
              "comp_clk fall off the rising edge");

    always @(trim_p or trim_n)
        if (rst_n)
            check(trim_p == 5'd0 || trim_n == 5'd0, "trim_p and trim_n both non-zero");

    // ---- Stimulus
    real offsets[] = '{-0.3e-3, 0.4e-3, -4.1e-3, 4.2e-3, -11.7e-3, 11.6e-3,
                       -23.3e-3, 22.9e-3, -30e-3, 30e-3, -0.05e-3, 0.02e-3};
    real inputs[] = '{0.14, -0.42, 0.98, -0.98, 0.70, -0.14, 1.2, -1.2, 0.42, -0.70};
    int  run = 0;
    bit  pulsed = 1'b0;

    // input centred in its code, so a residual offset under half an LSB
    // cannot move the result
    function automatic real code_centre(input real v);
        real lsb;
        lsb = 2.0 * VREF / 1024.0;
        if (v >= VREF || v <= -VREF)
            return v;
        return ($floor((v + VREF) / lsb) + 0.5) * lsb - VREF;
    endfunction

    task automatic release_reset(input real after_falling_edge, input bit tri_mode = 1'b0,
                                 input bit pulse = 1'b0);
        @(negedge clk);
        #(after_falling_edge);
        vos_raw = offsets[run % offsets.size()];
        trim_expected = expected_trim(vos_raw);
        code_expected.delete();
        run++;
        tri_level = tri_mode;
        pulsed = pulse;
        rst_n = 1'b1;
    endtask

    // assert reset in the given cycle, high or low half, then check the
    // switches at once and again before release
    task automatic reset_at(input int target, input bit low_half, input real hold, input int after_waits = 0);
        string where;
        wait (cycle == target && waited == after_waits);
        if (low_half)
            @(negedge clk);
        #(PERIOD / 8);
        rst_n = 1'b0;
        #1;
        where = $sformatf("reset in cycle %0d %s half, %0d cycles waited", target, low_half ? "low" : "high",
                          after_waits);
        check_reset_state(where);
        #(hold);
        check_reset_state({where, ", before release"});
    endtask

    // a new input for each conversion, set while tracking
    always @(posedge samp_in)
        vin = code_centre(inputs[(run + code_expected.size()) % inputs.size()]);

    // ---- Start and mode
    // Pulsed, start stays low in k = 7 for 0, 3 or 6 edges and is then high
    // for one edge. Pulses in every fifth position elsewhere, calibration
    // included, must change nothing. tri_level flips in every k = 3 and must
    // be ignored until the next reset.
    function automatic int waits_wanted();
        return 3 * (code_expected.size() % 3);
    endfunction

    always @(negedge clk) begin
        #(PERIOD / 8);
        if (!pulsed)
            start = 1'b1;
        else if (waiting_position(cycle))
            start = waited >= waits_wanted();
        else
            start = cycle >= 0 && cycle % 5 == 2;
        if (rst_n && pulsed && cycle >= CAL_CYCLES && (cycle - CAL_CYCLES) % CONV_CYCLES == 3)
            tri_level = !tri_level;
    end

    // Nothing changes while the conversion waits.
    logic [47:0] outputs_waiting;

    always @(posedge clk) begin
        #(PERIOD / 4 + 1);
        if (rst_n && waiting_position(cycle)) begin
            if (waited == 0)
                outputs_waiting = {samp_top, samp_in, ref_en, dac, mid, comp_clk, trim_p, trim_n,
                                   data, valid, cal_done, sampling};
            else
                check({samp_top, samp_in, ref_en, dac, mid, comp_clk, trim_p, trim_n,
                       data, valid, cal_done, sampling} === outputs_waiting,
                      $sformatf("cycle %0d: outputs moved in wait %0d", cycle, waited));
        end
    end

    // ---- Watchdog
    // No wait of the stimulus lasts over six edges, so a position held for
    // twelve cycles, or a run past its time, is a controller that stopped.
    localparam real RUN_LIMIT = 3.0e7;
    realtime moved = 0.0;

    always @(cycle)
        moved = $realtime;

    task automatic give_up(input string why);
        check(1'b0, why);
        $display("%0d passed, %0d failed", passed, failed);
        $stop(0);
    endtask

    always @(posedge clk)
        if (rst_n && $realtime - moved > 12 * PERIOD)
            give_up($sformatf("position %0d held for twelve cycles", cycle));

    initial begin
        #(RUN_LIMIT);
        give_up("the run outlasted its time");
    end

    // a declared initial value makes no event, so the power-on reset
    // must be a falling edge
    initial begin
        #10 rst_n = 1'b0;
        #(PERIOD * 2.3);
        check_reset_state("power-on reset");

        // reset in every calibration cycle, then a full calibration and
        // two conversions before the next reset, in either mode
        for (int c = 0; c < CAL_CYCLES; c++)
            for (int half = 0; half < 2; half++) begin
                release_reset(100.0 + 50.0 * half, half);
                reset_at(c, half, PERIOD * (1 + half) + 300.0);
                release_reset(250.0, !half);
                reset_at(CAL_CYCLES + 2 * CONV_CYCLES + 1, 1'b0, 700.0);
            end

        // reset in every cycle of the second conversion, both modes
        for (int tri_mode = 0; tri_mode < 2; tri_mode++)
            for (int k = 0; k < CONV_CYCLES; k++)
                for (int half = 0; half < 2; half++) begin
                    release_reset(300.0, tri_mode);
                    reset_at(CAL_CYCLES + CONV_CYCLES + k, half, PERIOD * 2);
                end

        // pulsed start, then a reset during the wait of the third conversion
        for (int tri_mode = 0; tri_mode < 2; tri_mode++)
            for (int half = 0; half < 2; half++) begin
                release_reset(150.0, tri_mode, 1'b1);
                reset_at(CAL_CYCLES + 2 * CONV_CYCLES + 7, half, PERIOD * 2, 4);
            end

        // free-running tri-level conversions
        release_reset(350.0, 1'b1);
        wait (cycle == CAL_CYCLES + 6 * CONV_CYCLES + 3);
        check(code_expected.size() >= 6, "fewer than six tri-level conversions sampled");
        reset_at(CAL_CYCLES + 6 * CONV_CYCLES + 4, 1'b0, 700.0);

        // long conventional run for the free-running sequence
        release_reset(200.0);
        wait (cycle == CAL_CYCLES + 8 * CONV_CYCLES + 3);
        check(code_expected.size() >= 8, "fewer than eight conversions sampled");

        $display("%0d passed, %0d failed", passed, failed);
        // vvp -N turns $stop into exit code 1
        if (failed != 0)
            $stop(0);
        $finish(0);
    end

endmodule
