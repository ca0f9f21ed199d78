// SAR sequencer of KEESAR with VCM-based switching.
// A 16-cycle counter samples for cycles 0-2, takes the sign at the 3.5 strobe and then steers
// C8 ... C0 at edges 4 ... 12, each toward VREF on one side and VSS on the other by the last
// decision. The code is registered at edge 13 with DONE for one clock, and cycles 13-15 hold
// every plate at VCM. EN reaches the sequencer through a two-flop synchronizer that any EN-low
// pulse clears at once, and its output (BIASEN) both enables the comparator bias and releases
// the sequencer, which then runs a whole idle period with EN high before it starts at cycle 0.
// With CAL high at a frame's start the frame belongs to the on-chip trim search instead: each of
// 4K frames flips one array's C8 against the rest and nulls the step with a successive
// approximation on the other array's C4 to C1 and trim caps, and a last frame turns the summed
// results into both trim codes, which come out on MAG[7:0] with CAL_DONE.

`timescale 1ns / 1ps

module keesar_sar #(
    // frames averaged for each side and polarity; a power of two
    parameter int K = 4
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    input  logic       CAL,
    input  logic [3:0] TRIMP,
    input  logic [3:0] TRIMN,
    input  logic       DEC,
    output logic       BIASEN,
    output logic       SAMP,
    output logic       SAMPE,
    output logic       STROBE,
    output logic [8:0] UPP,
    output logic [8:0] DNP,
    output logic [8:0] UPN,
    output logic [8:0] DNN,
    output logic [3:0] TUPP,
    output logic [3:0] TDNP,
    output logic [3:0] TUPN,
    output logic [3:0] TDNN,
    output logic       SIGN,
    output logic [8:0] MAG,
    output logic       DONE,
    output logic       CAL_DONE
);

    // The sequencer waits in cycle 14 while disabled. Released by the second synchronizer edge,
    // it counts 15 and 0 on the next two, so cycle 0 comes at the fourth edge with EN high and
    // BIASEN has been high for two whole cycles when sampling starts.
    localparam logic [3:0] PARK = 4'd14;

    // Calibration frames 0 ... 4K-1 measure (P,+), (P,-), (N,+), (N,-) in turn; frame 4K turns
    // the sums into codes. A result r is in 1/16 LSB, at most 271 in size.
    localparam int LOG2K = $clog2(K);
    localparam int FRAME_BITS = LOG2K + 3;
    localparam int SUM_BITS = LOG2K + 11;
    localparam logic [FRAME_BITS-1:0] LAST_FRAME = FRAME_BITS'(4 * K - 1);
    localparam logic [FRAME_BITS-1:0] RESULT_FRAME = FRAME_BITS'(4 * K);

    if (K != (1 << LOG2K))
        $error("K must be a power of two");

    logic       armed_n;
    logic       en_meta;
    logic       enabled;
    logic [3:0] cycle;
    logic [3:0] upcoming;
    logic       sample_top;
    logic       sample_top_late;
    logic       strobe_window;
    logic       trim_active;
    logic [3:0] trim_p;
    logic [3:0] trim_n;
    logic       c8_up;
    logic       c8_down;
    logic [3:0] trim_up_p;
    logic [3:0] trim_down_p;
    logic [3:0] trim_up_n;
    logic [3:0] trim_down_n;

    logic                        calibrating;
    logic [FRAME_BITS-1:0]       frame;
    logic                        calibrating_next;
    logic [FRAME_BITS-1:0]       frame_next;
    logic                        measuring_next;
    logic                        result_frame;
    logic                        measure_n;
    logic                        negative;
    logic                        c8_high;
    logic                        follow_up;
    logic [8:0]                  up_p;
    logic [8:0]                  down_p;
    logic [1:0]                  measured_up_p;
    logic [1:0]                  measured_down_p;
    logic [1:0]                  measured_up_n;
    logic [1:0]                  measured_down_n;
    logic [7:0]                  probe_up;
    logic [7:0]                  probe_down;
    logic                        probing_p;
    logic                        probing_n;
    logic [7:0]                  probe_weight;
    logic signed [10:0]          result;
    logic signed [SUM_BITS-1:0]  count_p;
    logic signed [SUM_BITS-1:0]  count_n;
    logic signed [SUM_BITS-1:0]  count_measured;
    logic signed [SUM_BITS-1:0]  count_next;
    logic signed [7:0]           whole_p;
    logic signed [7:0]           whole_n;
    logic [LOG2K+2:0]            part_p;
    logic [LOG2K+2:0]            part_n;
    logic [LOG2K+3:0]            part_total;
    logic signed [8:0]           whole_total;
    logic signed [4:0]           target;
    logic signed [3:0]           rounded_p;
    logic signed [3:0]           rounded_n;
    logic signed [5:0]           rounded_total;
    logic                        raise;
    logic                        lower;
    logic                        movable_p;
    logic                        movable_n;
    logic signed [3:0]           code_p;
    logic signed [3:0]           code_n;

    // Enable synchronizer
    // EN or RST_N low clears both flops without a clock, so no pulse between edges is missed.
    // A rising EN reaches enabled on the second edge, so the sequencer is released just after
    // a clock edge and the first flop alone can go metastable.
    assign armed_n = RST_N & EN;

    always_ff @(posedge CLK or negedge armed_n) begin
        if (!armed_n) begin
            en_meta <= 1'b0;
            enabled <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            enabled <= en_meta;
        end
    end

    assign BIASEN = enabled;

    // Cycle counter
    assign upcoming = cycle + 4'd1;

    always_ff @(posedge CLK or negedge enabled) begin
        if (!enabled)
            cycle <= PARK;
        else
            cycle <= upcoming;
    end

    // Sampling and strobe window
    always_ff @(posedge CLK or negedge enabled) begin
        if (!enabled) begin
            SAMP          <= 1'b0;
            sample_top    <= 1'b1;
            strobe_window <= 1'b0;
            trim_active   <= 1'b0;
        end else begin
            SAMP          <= upcoming <= 4'd2 && !calibrating_next;
            sample_top    <= upcoming <= 4'd2 || upcoming >= 4'd13
                             || calibrating_next && !measuring_next;
            strobe_window <= upcoming >= 4'd3 && upcoming <= 4'd12
                             && (measuring_next || !calibrating_next);
            trim_active   <= upcoming >= 4'd4 && upcoming <= 4'd12 && !calibrating_next;
        end
    end

    // SAMPE falls at 2.5, half a clock before SAMP, so the sample is taken by the top plate
    // switch alone and its charge injection is the same for every code.
    always_ff @(negedge CLK or negedge enabled) begin
        if (!enabled)
            sample_top_late <= 1'b1;
        else
            sample_top_late <= cycle != 4'd2 || result_frame;
    end

    assign SAMPE = sample_top & sample_top_late;

    // Clock gating exception: STROBE is the low phase of CLK inside the window. The window
    // only changes just after a rising edge, while CLK is high, so the gate cannot glitch.
    // A cleared enable can cut a strobe short, but that conversion is dropped anyway.
    assign STROBE = strobe_window & ~CLK;

    // Calibration frame of the next cycle
    // CAL is read like the trim words, at the edge that opens a frame.
    always_comb begin
        if (upcoming == 4'd0) begin
            calibrating_next = CAL;
            frame_next = CAL && calibrating && frame != RESULT_FRAME ? frame + 1'b1 : '0;
        end else begin
            calibrating_next = calibrating;
            frame_next = frame;
        end
    end

    assign measuring_next = calibrating_next && frame_next != RESULT_FRAME;
    assign result_frame = calibrating && frame == RESULT_FRAME;
    assign measure_n = frame_next[1];
    assign negative = frame_next[0];

    // The measured array's C8 sits at VREF before the flip for polarity +, after it for -
    assign c8_high = negative ^ (upcoming <= 4'd2);

    // The measuring array follows the measured one's top plate, so it goes up when DEC says
    // that P is above N and it is N, or below and it is P.
    assign follow_up = measure_n ? ~DEC : DEC;

    always_ff @(posedge CLK or negedge enabled) begin
        if (!enabled) begin
            calibrating <= 1'b0;
            frame <= '0;
        end else begin
            calibrating <= calibrating_next;
            frame <= frame_next;
        end
    end

    // Conversion plate drivers
    // N mirrors P, and BN0 leaves VCM only for sampling.
    always_ff @(posedge CLK or negedge enabled) begin
        if (!enabled) begin
            up_p <= '0;
            down_p <= '0;
        end else if (upcoming <= 4'd2 && !calibrating_next) begin
            up_p <= '1;
            down_p <= '1;
        end else if (upcoming <= 4'd3 || upcoming >= 4'd13 || calibrating_next) begin
            up_p <= '0;
            down_p <= '0;
        end else begin
            up_p[4'd12 - upcoming] <= ~DEC;
            down_p[4'd12 - upcoming] <= DEC;
        end
    end

    // Calibration plate drivers
    // The measured array is in state A until cycle 3 and in state B up to cycle 13: bit 1 of
    // each pair drives C8, bit 0 drives C7 ... C0. The measuring array moves C4 ... C1 at
    // edges 4 to 7 and its trim caps 3 ... 0 at edges 8 to 11; both arrays share these probe
    // registers, which are clear whenever a frame changes the array they serve.
    always_ff @(posedge CLK or negedge enabled) begin
        if (!enabled) begin
            measured_up_p <= '0;
            measured_down_p <= '0;
            measured_up_n <= '0;
            measured_down_n <= '0;
            probe_up <= '0;
            probe_down <= '0;
        end else if (!measuring_next || upcoming >= 4'd13) begin
            measured_up_p <= '0;
            measured_down_p <= '0;
            measured_up_n <= '0;
            measured_down_n <= '0;
            probe_up <= '0;
            probe_down <= '0;
        end else if (upcoming <= 4'd3) begin
            measured_up_p <= measure_n ? 2'b00 : {c8_high, ~c8_high};
            measured_down_p <= measure_n ? 2'b00 : {~c8_high, c8_high};
            measured_up_n <= measure_n ? {c8_high, ~c8_high} : 2'b00;
            measured_down_n <= measure_n ? {~c8_high, c8_high} : 2'b00;
        end else if (upcoming <= 4'd11) begin
            probe_up[4'd11 - upcoming] <= follow_up;
            probe_down[4'd11 - upcoming] <= ~follow_up;
        end
    end

    assign probing_p = calibrating & frame[1];
    assign probing_n = calibrating & ~frame[1];

    assign UPP = up_p | {measured_up_p[1], {8{measured_up_p[0]}}}
                 | {4'b0000, probe_up[7:4] & {4{probing_p}}, 1'b0};
    assign DNP = down_p | {measured_down_p[1], {8{measured_down_p[0]}}}
                 | {4'b0000, probe_down[7:4] & {4{probing_p}}, 1'b0};
    assign UPN = {down_p[8:1], SAMP} | {measured_up_n[1], {8{measured_up_n[0]}}}
                 | {4'b0000, probe_up[7:4] & {4{probing_n}}, 1'b0};
    assign DNN = {up_p[8:1], SAMP} | {measured_down_n[1], {8{measured_down_n[0]}}}
                 | {4'b0000, probe_down[7:4] & {4{probing_n}}, 1'b0};

    // Trim word latched as SAMP rises
    always_ff @(posedge CLK or negedge enabled) begin
        if (!enabled) begin
            trim_p <= '0;
            trim_n <= '0;
        end else if (upcoming == 4'd0) begin
            trim_p <= TRIMP;
            trim_n <= TRIMN;
        end
    end

    // Trim boxes follow their own C8, bit 3 against it, or take part in a calibration frame's
    // search as plain weights of 1, 1/2, 1/4 and 1/8 LSB
    assign c8_up   = trim_active & up_p[8];
    assign c8_down = trim_active & down_p[8];

    assign TUPP = {trim_p[3] & c8_down, trim_p[2:0] & {3{c8_up}}}   | probe_up[3:0] & {4{probing_p}};
    assign TDNP = {trim_p[3] & c8_up,   trim_p[2:0] & {3{c8_down}}} | probe_down[3:0] & {4{probing_p}};
    assign TUPN = {trim_n[3] & c8_up,   trim_n[2:0] & {3{c8_down}}} | probe_up[3:0] & {4{probing_n}};
    assign TDNN = {trim_n[3] & c8_down, trim_n[2:0] & {3{c8_up}}}   | probe_down[3:0] & {4{probing_n}};

    // Calibration result
    // r is the measuring array's own plate movement in 1/16 LSB, positive when its caps went
    // up: 2 x (+-64 +-32 +-16 +-8 +-8 +-4 +-2 +-1) eighths, and +-1 from the last decision.
    // A measured array moves its top plate by -2e for polarity + and +2e for -, so
    // r(-) - r(+) = 4e on both sides and the offset cancels.
    assign probe_weight = {1'b0, probe_up[7:4], 3'b000} + {4'b0000, probe_up[3:0]};
    assign result = $signed({1'b0, probe_weight, 2'b00}) + $signed({9'b0, follow_up, 1'b0})
                    - 11'sd271;

    // Each count starts at 4K and takes r(+) - r(-) from every pair of frames, so it ends at
    // 4K - 64K e: its whole part over 8K is round(-8e), and the rest is a fraction.
    assign count_measured = measure_n ? count_n : count_p;
    assign count_next = negative ? count_measured - SUM_BITS'(result)
                                 : count_measured + SUM_BITS'(result);

    always_ff @(posedge CLK or negedge enabled) begin
        if (!enabled) begin
            count_p <= SUM_BITS'(4 * K);
            count_n <= SUM_BITS'(4 * K);
        end else if (upcoming == 4'd0 && frame_next == '0) begin
            count_p <= SUM_BITS'(4 * K);
            count_n <= SUM_BITS'(4 * K);
        end else if (measuring_next && upcoming == 4'd12) begin
            if (measure_n)
                count_n <= count_next;
            else
                count_p <= count_next;
        end
    end

    // Codes
    // Each code is round(-8e) clamped to -8 to +7, and the side whose own residue lies furthest
    // the way of the sum steps until the codes add up to round(-8 (e_P + e_N)), clamped to -16
    // to +14. With neither code clamped that is one step at most, taken by the side with the
    // smaller fraction going down or the larger going up (P on a tie). A clamped code can't move
    // the way the sum needs, so the other code takes every step and lands on the target less
    // the clamped one.
    function automatic logic signed [3:0] clamped(input logic signed [7:0] code);
        if (code > 7)
            return 4'sd7;
        else if (code < -8)
            return -4'sd8;
        return 4'(code);
    endfunction

    assign whole_p = 8'(count_p >>> (LOG2K + 3));
    assign whole_n = 8'(count_n >>> (LOG2K + 3));
    assign part_p = count_p[LOG2K+2:0];
    assign part_n = count_n[LOG2K+2:0];
    assign part_total = (LOG2K+4)'(part_p) + (LOG2K+4)'(part_n);

    // the fractions add up to under 1/2, under 3/2, or more
    assign whole_total = 9'(whole_p) + 9'(whole_n)
                         + (part_total[LOG2K+3:LOG2K+2] == 2'b00 ? -9'sd1
                            : part_total[LOG2K+3:LOG2K+2] == 2'b11 ? 9'sd1 : 9'sd0);

    always_comb begin
        if (whole_total > 14)
            target = 5'sd14;
        else if (whole_total < -16)
            target = -5'sd16;
        else
            target = 5'(whole_total);

        rounded_p = clamped(whole_p);
        rounded_n = clamped(whole_n);
        rounded_total = 6'(rounded_p) + 6'(rounded_n);
        raise = rounded_total < 6'(target);
        lower = rounded_total > 6'(target);
        movable_p = raise ? rounded_p != 4'sd7 : rounded_p != -4'sd8;
        movable_n = raise ? rounded_n != 4'sd7 : rounded_n != -4'sd8;

        code_p = rounded_p;
        code_n = rounded_n;
        if ((raise || lower) && movable_p && movable_n) begin
            if (raise ? part_p >= part_n : part_p <= part_n)
                code_p = raise ? rounded_p + 4'sd1 : rounded_p - 4'sd1;
            else
                code_n = raise ? rounded_n + 4'sd1 : rounded_n - 4'sd1;
        end else if ((raise || lower) && movable_p) begin
            code_p = 4'(target - 5'(rounded_n));
        end else if (raise || lower) begin
            code_n = 4'(target - 5'(rounded_p));
        end
    end

    // Output code
    // DNP[8] holds the sign decision and DNP[k-1] the decision taken after C_k switched.
    // The code is held through EN low, so only RST_N clears it. Its load enable stays low for
    // two edges after RST_N rises, so the release needs no synchronizer.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            SIGN <= 1'b0;
            MAG  <= '0;
        end else if (enabled && cycle == 4'd12 && !calibrating) begin
            SIGN <= DNP[8];
            MAG  <= {DNP[7:0] ~^ {8{DNP[8]}}, DEC ~^ DNP[8]};
        end else if (enabled && cycle == 4'd12 && result_frame) begin
            SIGN <= 1'b0;
            MAG  <= {1'b0, code_p, code_n};
        end
    end

    // DONE is cleared with the enable, so a dropped conversion never raises it. EN falling
    // during cycle 13 cuts DONE short after a complete code, and a reader that samples DONE on
    // rising edges never sees it, just as for a dropped conversion.
    always_ff @(posedge CLK or negedge enabled) begin
        if (!enabled) begin
            DONE <= 1'b0;
            CAL_DONE <= 1'b0;
        end else begin
            DONE <= cycle == 4'd12 && !calibrating;
            CAL_DONE <= cycle == 4'd12 && result_frame;
        end
    end

endmodule
