// ----------------------------------------------------------------------------
// offset_search.sv: trip-point bisection for the comparator bench
// ----------------------------------------------------------------------------
//
// ngspice runs one Icarus simulation a process, so the controller is built
// into this module and the pair is one d_cosim instance. The d_cosim vectors
// list each port most significant bit first.
//
//   Input vector (15 nodes)         Output vector (26 nodes)
//   node    bit        signal       node    bit          signal
//   0       in[14]     clk          0       out[25]      comp_clk
//   1       in[13]     rst_n        1..5    out[24:20]   trim_p[4:0]
//   2       in[12]     q            6..10   out[19:15]   trim_n[4:0]
//   3       in[11]     sclk         11..22  out[14:3]    vcode[11:0]
//   4       in[10]     hold         23..24  out[2:1]     search[1:0]
//   5..9    in[9:5]    held_p[4:0]  25      out[0]       cal_done
//   10..14  in[4:0]    held_n[4:0]
//
// clk and rst_n go to the controller, sclk clocks the searches once the
// controller has calibrated. With hold high the first search runs at the
// trim code held_p/held_n, which the bench took from an earlier run, instead
// of the controller's own. vcode is the differential input in two's
// complement, 1/64 mV a step.

`timescale 1ns / 1ps

module offset_search (
    input  logic [14:0] in,
    output logic [25:0] out
);

    // ---- Controller
    wire        clk    = in[14];
    wire        rst_n  = in[13];
    wire        q      = in[12];
    wire        sclk   = in[11];
    wire        hold   = in[10];
    wire [4:0]  held_p = in[9:5];
    wire [4:0]  held_n = in[4:0];
    wire [23:0] core;
    wire [10:0] park;
    wire [12:0] status;

    // Calibration is the same in both modes, so the controller runs
    // conventional conversions with start tied high.
    kabsar_ctrl_cosim ctrl (
        .inputs ({clk, rst_n, q, 1'b0, 1'b1}),
        .core   (core),
        .park   (park),
        .status (status)
    );

    wire       ctrl_comp_clk = core[10];
    wire [4:0] ctrl_trim_p   = core[9:5];
    wire [4:0] ctrl_trim_n   = core[4:0];
    wire       cal_done      = status[1];

    // ---- Searches
    // 0 holds the controller's code (or the held code), then codes 0, +8 and -8
    localparam logic signed [11:0] ANCHOR = 12'sd2047;
    localparam logic        [3:0]  LAST   = 4'd13;

    logic               searching = 1'b0;
    logic               fire      = 1'b0;
    logic        [1:0]  search    = 2'd0;
    logic        [3:0]  decision  = 4'd0;
    logic signed [11:0] vcode     = 12'sd0;
    logic        [10:0] step      = 11'd0;

    // ---- Bisection
    // Decision 0 is taken at +ANCHOR and 1 at -ANCHOR, so a comparator of the
    // wrong polarity shows in the record. Decisions 2 to 13 bisect from 0:
    // q = 1 means the input lies above the trip point.
    always @(negedge sclk) begin
        if (!searching) begin
            if (cal_done) begin
                searching <= 1'b1;
                fire      <= 1'b1;
                decision  <= 4'd0;
                vcode     <= ANCHOR;
            end
        end else if (fire) begin
            if (decision == 4'd0) begin
                vcode <= -ANCHOR;
            end else if (decision == 4'd1) begin
                vcode <= 12'sd0;
                step  <= 11'd1024;
            end else if (decision != LAST) begin
                vcode <= q ? vcode - $signed({1'b0, step}) : vcode + $signed({1'b0, step});
                step  <= step >> 1;
            end
            if (decision == LAST) begin
                decision <= 4'd0;
                vcode    <= ANCHOR;
                if (search == 2'd3)
                    fire <= 1'b0;
                else
                    search <= search + 2'd1;
            end else begin
                decision <= decision + 4'd1;
            end
        end
    end

    // ---- Trim code of each search
    logic [4:0] trim_p, trim_n;
    always_comb begin
        case (search)
            2'd0:    begin
                trim_p = hold ? held_p : ctrl_trim_p;
                trim_n = hold ? held_n : ctrl_trim_n;
            end
            2'd1:    begin trim_p = 5'd0;        trim_n = 5'd0;        end
            2'd2:    begin trim_p = 5'd8;        trim_n = 5'd0;        end
            default: begin trim_p = 5'd0;        trim_n = 5'd8;        end
        endcase
    end

    // ---- Comparator clock
    // fire only changes on a falling sclk edge, so the AND cannot glitch.
    // Until the searches start the controller clocks the comparator.
    wire comp_clk = searching ? (fire & sclk) : ctrl_comp_clk;

    assign out = {comp_clk, trim_p, trim_n, vcode, search, cal_done};

endmodule
