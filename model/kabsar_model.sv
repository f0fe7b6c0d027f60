// ----------------------------------------------------------------------------
// kabsar_model.sv: real-number model of the analog core
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module kabsar_model (
    input  real        vinp,
    input  real        vinn,
    input  real        vref,
    input  real        vcm,
    input  logic       samp_top,
    input  logic       samp_in,
    input  logic       ref_en,
    input  logic [9:0] dac,
    input  logic [10:0] mid,
    input  logic       comp_clk,
    input  logic [4:0] trim_p,
    input  logic [4:0] trim_n,
    output logic       q
);

    // ---- Constants
    localparam int  BITS      = 10;
    localparam int  DUMMY     = BITS;
    localparam int  LEAK_KNOTS  = 5;
    localparam int  VALUES      = 2 * BITS + 6 + 2 * LEAK_KNOTS + 7;
    localparam real BOLTZMANN   = 1.380649e-23;
    localparam real DECISION_NS = 10.0;

    // ---- Parameters, read from the file named by +model_params=
    // side 0 is P, side 1 is N; index 10 of cap is the dummy unit
    real cap [0:1][0:BITS];
    real parasitic [0:1];
    real injection [0:1];
    real leak_dv [0:LEAK_KNOTS-1];
    real leak_i [0:LEAK_KNOTS-1];
    real vos_raw, trim_step, temp_char_k, temp_k, noise_rms;
    integer ktc, seed;

    // ---- State
    real    total [0:1];
    real    bottom [0:1][0:BITS];
    real    sampled [0:1][0:BITS];
    real    charge [0:1];
    realtime settled;
    logic   floating;
    integer residues;

    // ==========================================================================
    // Parameter file
    // ==========================================================================
    task automatic load(input string path);
        string  name;
        real    value;
        integer fd, count, side, index, found;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "kabsar_model: cannot open %s", path);
        found = 0;
        while (!$feof(fd)) begin
            count = $fscanf(fd, "%s %f\n", name, value);
            if (count != 2)
                $fatal(1, "kabsar_model: %s: unreadable line after %0d values", path, found);
            found = found + 1;
            if ($sscanf(name, "cap_p%d", index) == 1 && index >= 0 && index < BITS) cap[0][index] = value;
            else if ($sscanf(name, "cap_n%d", index) == 1 && index >= 0 && index < BITS) cap[1][index] = value;
            else if ($sscanf(name, "leak_dv%d", index) == 1 && index >= 0 && index < LEAK_KNOTS) leak_dv[index] = value;
            else if ($sscanf(name, "leak_i%d", index) == 1 && index >= 0 && index < LEAK_KNOTS) leak_i[index] = value;
            else if (name == "cap_pd")      cap[0][DUMMY] = value;
            else if (name == "cap_nd")      cap[1][DUMMY] = value;
            else if (name == "parasitic_p") parasitic[0] = value;
            else if (name == "parasitic_n") parasitic[1] = value;
            else if (name == "injection_p") injection[0] = value;
            else if (name == "injection_n") injection[1] = value;
            else if (name == "vos_raw")     vos_raw = value;
            else if (name == "trim_step")   trim_step = value;
            else if (name == "temp_char_k") temp_char_k = value;
            else if (name == "temp_k")      temp_k = value;
            else if (name == "noise_rms")   noise_rms = value;
            else if (name == "ktc")         ktc = $rtoi(value);
            else if (name == "seed")        seed = $rtoi(value);
            else
                $fatal(1, "kabsar_model: %s: unknown parameter %s", path, name);
        end
        $fclose(fd);
        if (found != VALUES)
            $fatal(1, "kabsar_model: %s holds %0d values, not %0d", path, found, VALUES);
        for (side = 0; side < 2; side = side + 1) begin
            total[side] = parasitic[side];
            for (index = 0; index <= BITS; index = index + 1)
                total[side] = total[side] + cap[side][index];
        end
    endtask

    function automatic real gauss();
        gauss = $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // ==========================================================================
    // Bottom plates
    // ==========================================================================
    // Tracking puts the input on every plate, and a plate whose mid is high sits
    // on vcm. In a trial the P plate of a set bit goes to vref and the N plate to
    // vss, the other way round for a clear bit; the dummy goes to vss on P and to
    // vref on N. With every switch open a plate keeps its voltage.
    task automatic drive_bottoms();
        integer index;
        for (index = 0; index <= BITS; index = index + 1) begin
            if (samp_in) begin
                bottom[0][index] = vinp;
                bottom[1][index] = vinn;
            end else if (mid[index]) begin
                bottom[0][index] = vcm;
                bottom[1][index] = vcm;
            end else if (ref_en) begin
                if (index == DUMMY) begin
                    bottom[0][index] = 0.0;
                    bottom[1][index] = vref;
                end else begin
                    bottom[0][index] = dac[index] ? vref : 0.0;
                    bottom[1][index] = dac[index] ? 0.0 : vref;
                end
            end
        end
    endtask

    // ==========================================================================
    // Top plates
    // ==========================================================================
    // Once the top-plate switch opens, each top plate holds its charge, so
    //   V_top = vcm + (sum_k C_k (V_bk - V_bk,sample) + Q_inj + Q_kTC + Q_leak) / C_total
    // with C_total the sum of the bits, the dummy and the plate's parasitic.
    function automatic real top(input integer side);
        integer index;
        real    moved;
        if (!floating)
            return vcm;
        moved = 0.0;
        for (index = 0; index <= BITS; index = index + 1)
            moved = moved + cap[side][index] * (bottom[side][index] - sampled[side][index]);
        return vcm + (moved + charge[side]) / total[side];
    endfunction

    // Leakage of the open switch, piecewise linear in the plate's distance from vcm
    function automatic real leakage(input real dv);
        integer knot;
        if (dv <= leak_dv[0])
            return leak_i[0];
        for (knot = 1; knot < LEAK_KNOTS; knot = knot + 1)
            if (dv <= leak_dv[knot])
                return leak_i[knot - 1] + (leak_i[knot] - leak_i[knot - 1]) * (dv - leak_dv[knot - 1])
                       / (leak_dv[knot] - leak_dv[knot - 1]);
        return leak_i[LEAK_KNOTS - 1];
    endfunction

    // Droop: the leakage at the plate's present voltage charges it until now.
    task automatic droop();
        integer side;
        if (floating)
            for (side = 0; side < 2; side = side + 1)
                charge[side] = charge[side] + leakage(top(side) - vcm) * ($realtime - settled) * 1.0e-9;
        settled = $realtime;
    endtask

    // ==========================================================================
    // Sampling
    // ==========================================================================
    // The top plates open on the falling edge of samp_top. Each takes the switch's
    // charge injection, and the thermal noise of its closed switch, kT/C.
    task automatic sample();
        integer side, index;
        for (side = 0; side < 2; side = side + 1) begin
            for (index = 0; index <= BITS; index = index + 1)
                sampled[side][index] = bottom[side][index];
            charge[side] = injection[side];
            if (ktc != 0)
                charge[side] = charge[side] + $sqrt(BOLTZMANN * temp_k * total[side]) * gauss();
        end
        floating = 1'b1;
        settled  = $realtime;
    endtask

    // ==========================================================================
    // Comparator
    // ==========================================================================
    // inp takes the N top plate, so q is high when the input lies above the trial
    // level. The trip point is the raw offset moved by the signed trim code s;
    // the step is (Id/gm)(dC/C) of a pair in weak inversion, so it scales with
    // absolute temperature:
    //   v_trip = vos_raw + s * trim_step * T / T_char
    function automatic real trip();
        integer code;
        code = trim_p - trim_n;
        return vos_raw + code * trim_step * temp_k / temp_char_k;
    endfunction

    // ==========================================================================
    // Behaviour
    // ==========================================================================
    initial begin
        string path;
        floating = 1'b0;
        settled  = 0.0;
        charge[0] = 0.0;
        charge[1] = 0.0;
        q = 1'b0;
        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "kabsar_model: no +model_params=FILE");
        load(path);

        // optional record of the top plates before every decision
        residues = 0;
        if ($value$plusargs("residues=%s", path)) begin
            residues = $fopen(path, "w");
            if (residues == 0)
                $fatal(1, "kabsar_model: cannot open %s", path);
        end
    end

    always @(samp_in, ref_en, dac, mid, vinp, vinn) begin
        droop();
        drive_bottoms();
    end

    always @(posedge samp_top) begin
        droop();
        floating = 1'b0;
    end

    always @(negedge samp_top) begin
        drive_bottoms();
        sample();
    end

    always @(posedge comp_clk) begin
        real difference;
        droop();
        difference = top(1) - top(0);
        if (residues != 0) begin
            $fdisplay(residues, "%.3f %.9e", $realtime, difference);
            $fflush(residues);
        end
        if (noise_rms > 0.0)
            difference = difference + noise_rms * gauss();
        q <= #(DECISION_NS) difference > trip();
    end

endmodule
