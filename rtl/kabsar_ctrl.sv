// ----------------------------------------------------------------------------
// kabsar_ctrl.sv: offset calibration and SAR conversion sequencer
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module kabsar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    input  logic       tri_level,
    input  logic       start,
    output logic       samp_top,
    output logic       samp_in,
    output logic       ref_en,
    output logic [9:0] dac,
    output logic [10:0] mid,
    output logic       comp_clk,
    output logic [4:0] trim_p,
    output logic [4:0] trim_n,
    output logic [9:0] data,
    output logic       valid,
    output logic       cal_done,
    output logic       sampling
);

    // ---- Sequence constants
    localparam logic [1:0] IDLE      = 2'd0;
    localparam logic [1:0] CALIBRATE = 2'd1;
    localparam logic [1:0] CONVERT   = 2'd2;

    localparam logic [4:0] CAL_SIGN  = 5'd8;
    localparam logic [4:0] CAL_LAST  = 5'd13;
    localparam logic [4:0] TRACK_END = 5'd7;
    localparam logic [4:0] SAMPLE    = 5'd8;
    localparam logic [4:0] HOLD      = 5'd9;
    localparam logic [4:0] TRI_SIGN  = 5'd10;
    localparam logic [4:0] CONV_LAST = 5'd19;

    localparam logic [9:0] MID_SCALE = 10'b10_0000_0000;
    localparam logic [4:0] TRIM_TOP  = 5'b1_0000;
    localparam logic [10:0] ALL_MID  = 11'h7ff;
    localparam logic [9:0] BITS_MID  = 10'h3ff;

    logic [1:0] mode, mode_next;
    logic [4:0] cycle, cycle_next;
    logic       fire;
    logic       first_decision;
    logic       tri_mode;

    // ---- Cycle counter
    // IDLE lasts from reset to the first rising edge, so c = 0 is a whole cycle.
    // A conversion waits in k = 7 until a rising edge finds start high. No
    // register changes while it waits, so the clock may stop at either level.
    always_comb begin
        mode_next  = mode;
        cycle_next = cycle + 5'd1;
        case (mode)
            IDLE: begin
                mode_next  = CALIBRATE;
                cycle_next = 5'd0;
            end
            CALIBRATE:
                if (cycle == CAL_LAST) begin
                    mode_next  = CONVERT;
                    cycle_next = 5'd0;
                end
            default:
                if (cycle == CONV_LAST)
                    cycle_next = 5'd0;
                else if (cycle == TRACK_END && !start)
                    cycle_next = cycle;
        endcase
    end

    wire calibrating      = mode == CALIBRATE;
    wire converting       = mode == CONVERT;
    wire calibrating_next = mode_next == CALIBRATE;
    wire converting_next  = mode_next == CONVERT;

    // ---- Trial masks
    wire [4:0] trim_mask = TRIM_TOP >> (cycle - (CAL_SIGN + 5'd1));
    wire [9:0] dac_mask  = MID_SCALE >> (cycle - (HOLD + 5'd1));
    wire       trim_keep = comp == first_decision;

    // ---- Bottom plates on vcm
    // The park of k = 0 in both modes. In tri-level mode every plate is on vcm
    // for the sign decision (k = 10), then bit 19 - k leaves vcm after its
    // decision. Bit 0 and the dummy stay.
    logic [10:0] mid_next;
    always_comb begin
        mid_next = 11'd0;
        if (converting_next && cycle_next == 5'd0)
            mid_next = ALL_MID;
        else if (converting_next && tri_mode && cycle_next >= TRI_SIGN)
            mid_next = {1'b1, BITS_MID >> (cycle_next - TRI_SIGN)};
    end

    // In tri-level mode the reference switches stay off through the sign
    // decision, because mid may rise only while ref_en is low.
    wire [4:0] trial_first = tri_mode ? TRI_SIGN + 5'd1 : HOLD + 5'd1;

    // ---- Clock gates
    // Registers that hold for most cycles take their clock through the kit's
    // integrated clock gate, which passes an edge only when its enable was
    // high before it. The enables below cover every edge at which the
    // ungated registers would change.
    wire hold_enable = !converting;
    wire data_enable = converting && cycle == CONV_LAST;
    wire dac_enable  = converting && cycle >= HOLD;
    wire mid_enable  = converting_next && (cycle_next <= 5'd1 || (tri_mode && cycle_next >= TRI_SIGN));

    logic hold_clk, data_clk, dac_clk, mid_clk;

    kabsar_clock_gate hold_gate (.clk, .enable (hold_enable), .gated (hold_clk));
    kabsar_clock_gate data_gate (.clk, .enable (data_enable), .gated (data_clk));
    kabsar_clock_gate dac_gate  (.clk, .enable (dac_enable),  .gated (dac_clk));
    kabsar_clock_gate mid_gate  (.clk, .enable (mid_enable),  .gated (mid_clk));

    // ---- Sequence and switch registers
    // Every switch control is a flop decoded from the next state, so no
    // decoder glitch reaches a switch gate in the core.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode     <= IDLE;
            cycle    <= 5'd0;
            samp_top <= 1'b0;
            samp_in  <= 1'b0;
            ref_en   <= 1'b0;
            fire     <= 1'b0;
            sampling <= 1'b0;
            valid    <= 1'b0;
        end else begin
            mode  <= mode_next;
            cycle <= cycle_next;

            // switch states of the coming cycle
            // In k = 0 the top plates go to vcm and every bottom plate is parked
            // on vcm, so tracking in k = 1 moves the bottom plates by vin - vcm
            // alone. ref_en falls at the same edge, and the core's interlock
            // holds each vcm switch off until that plate's reference switches
            // are off.
            samp_top <= calibrating_next || (converting_next && cycle_next <= TRACK_END);
            samp_in  <= converting_next && cycle_next != 5'd0 && cycle_next <= SAMPLE;
            ref_en   <= calibrating_next || (converting_next && cycle_next >= trial_first);
            fire     <= (calibrating_next && cycle_next >= CAL_SIGN)
                        || (converting_next && cycle_next > HOLD);
            sampling <= converting_next && cycle_next >= HOLD;
            valid    <= converting && cycle == CONV_LAST;
        end
    end

    always_ff @(posedge mid_clk or negedge rst_n)
        if (!rst_n)
            mid <= 11'd0;
        else
            mid <= mid_next;

    // ---- Mode and offset search
    // The mode is read once after each reset. The search takes the sign at
    // s = 0, then five magnitude bits.
    always_ff @(posedge hold_clk or negedge rst_n) begin
        if (!rst_n) begin
            tri_mode       <= 1'b0;
            first_decision <= 1'b0;
            trim_p         <= 5'd0;
            trim_n         <= 5'd0;
            cal_done       <= 1'b0;
        end else begin
            if (mode == IDLE)
                tri_mode <= tri_level;

            if (calibrating && cycle == CAL_SIGN) begin
                first_decision <= comp;
                if (comp)
                    trim_p <= TRIM_TOP;
                else
                    trim_n <= TRIM_TOP;
            end else if (calibrating && cycle > CAL_SIGN) begin
                if (first_decision)
                    trim_p <= (trim_keep ? trim_p : trim_p & ~trim_mask) | (trim_mask >> 1);
                else
                    trim_n <= (trim_keep ? trim_n : trim_n & ~trim_mask) | (trim_mask >> 1);
            end
            if (calibrating && cycle == CAL_LAST)
                cal_done <= 1'b1;
        end
    end

    // ---- Successive approximation
    // Bit 9 is tried first. The reset value is the mid-scale code that
    // calibration needs, so the register is clocked only from k = 9 on.
    always_ff @(posedge dac_clk or negedge rst_n)
        if (!rst_n)
            dac <= MID_SCALE;
        else if (cycle == HOLD)
            dac <= MID_SCALE;
        else
            dac <= (comp ? dac : dac & ~dac_mask) | (dac_mask >> 1);

    always_ff @(posedge data_clk or negedge rst_n)
        if (!rst_n)
            data <= 10'd0;
        else
            data <= {dac[9:1], comp};

    // ---- Comparator clock
    // fire changes just after the rising edge, when ~clk is already low, so
    // the AND only ever switches through its ~clk input and cannot glitch.
    // comp_clk therefore rises with the falling edge and falls with the next
    // rising edge, while the comparator's SR latch holds comp for sampling.
    assign comp_clk = fire & ~clk;

endmodule


// ============================================================================
// Clock gate
// ============================================================================
// Synthesis takes the kit's integrated clock gate with its scan enable tied
// low. Simulation of the RTL takes the same function: a latch open while clk
// is low, and an AND.
module kabsar_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    sg13g2_slgcp_1 latch_and (.GCLK (gated), .GATE (enable), .SCE (1'b0), .CLK (clk));
`else
    logic open;

    always_latch
        if (!clk)
            open <= enable;

    assign gated = clk & open;
`endif

endmodule
