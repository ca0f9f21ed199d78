// Calibration frames as the logic testbenches expect them, and one calibration case

`timescale 1ns / 1ps

package keesar_cal_reference;

    typedef struct packed {
        logic       samp;
        logic       sampe;
        logic       strobe;
        logic [8:0] up_p;
        logic [8:0] down_p;
        logic [8:0] up_n;
        logic [8:0] down_n;
        logic [3:0] trim_up_p;
        logic [3:0] trim_down_p;
        logic [3:0] trim_up_n;
        logic [3:0] trim_down_n;
    } controls_t;

    // Controls just after a clock edge in `cycle` of calibration frame `frame`. moves[c] is the
    // measuring array's move at the edge that opens cycle c (1 is up), for c = 4 ... 11.
    function automatic controls_t frame_controls(input integer frame, input integer k,
                                                 input integer cycle, input logic rising,
                                                 input logic [15:0] moves);
        controls_t  wanted;
        logic       measured_n;
        logic       negative;
        logic [8:0] state_up;
        logic [8:0] state_down;
        logic [8:0] move_up;
        logic [8:0] move_down;
        logic [3:0] probe_up;
        logic [3:0] probe_down;

        // result frame: every box at VCM, the top plates closed
        wanted = '0;
        wanted.sampe = 1'b1;
        if (frame >= 4 * k)
            return wanted;

        wanted.sampe = cycle <= (rising ? 2 : 1) || cycle >= 13;
        wanted.strobe = !rising && cycle >= 3 && cycle <= 12;
        if (cycle >= 13)
            return wanted;

        // frames measure (P,+), (P,-), (N,+), (N,-) in turn
        measured_n = frame % 4 >= 2;
        negative = frame % 2 == 1;

        // measured array: state A is C8 up and C7 ... C0 down for +, the reverse for -, and
        // state B from cycle 3 is state A reversed
        state_up = negative ? 9'h0ff : 9'h100;
        if (cycle >= 3)
            state_up = ~state_up;
        state_down = ~state_up;

        // measuring array: C4 ... C1 at edges 4 ... 7, then trim caps 3 ... 0 at edges 8 ... 11
        move_up = '0;
        move_down = '0;
        probe_up = '0;
        probe_down = '0;
        for (int step = 4; step <= 7; step++)
            if (cycle >= step) begin
                move_up[8 - step] = moves[step];
                move_down[8 - step] = !moves[step];
            end
        for (int step = 8; step <= 11; step++)
            if (cycle >= step) begin
                probe_up[11 - step] = moves[step];
                probe_down[11 - step] = !moves[step];
            end

        if (measured_n) begin
            wanted.up_n = state_up;
            wanted.down_n = state_down;
            wanted.up_p = move_up;
            wanted.down_p = move_down;
            wanted.trim_up_p = probe_up;
            wanted.trim_down_p = probe_down;
        end else begin
            wanted.up_p = state_up;
            wanted.down_p = state_down;
            wanted.up_n = move_up;
            wanted.down_n = move_down;
            wanted.trim_up_n = probe_up;
            wanted.trim_down_n = probe_down;
        end
        return wanted;
    endfunction

    // The measuring array's movement in 1/16 LSB: its up moves in eighths of a unit, and half a
    // step either way from the decision taken at edge 12 (moves[12])
    function automatic integer result(input logic [15:0] moves);
        integer up_eighths;
        up_eighths = 64 * int'(moves[4]) + 32 * int'(moves[5]) + 16 * int'(moves[6])
                   + 8 * int'(moves[7]) + 8 * int'(moves[8]) + 4 * int'(moves[9])
                   + 2 * int'(moves[10]) + int'(moves[11]);
        return 4 * up_eighths + 2 * int'(moves[12]) - 271;
    endfunction

    // round(-8e) from a sum of 64K e, that is (4K - sum) / 8K rounded down
    // The decision taken at the edge that opens `cycle` of `frame`, as the measuring array's move
    // (N goes up when P is above, P when it is below), and the frame's result summed at edge 12
    task automatic take_decision(input integer frame, input integer cycle, input logic dec,
                                 inout logic [15:0] moves, inout integer sum_p,
                                 inout integer sum_n);
        moves[cycle] = frame % 4 >= 2 ? !dec : dec;
        if (cycle == 12)
            case (frame % 4)
                0: sum_p -= result(moves);
                1: sum_p += result(moves);
                2: sum_n -= result(moves);
                default: sum_n += result(moves);
            endcase
    endtask

    function automatic integer rounded(input integer sum, input integer k);
        integer size;
        size = 4 * k - sum;
        return size >= 0 ? size / (8 * k) : -((-size + 8 * k - 1) / (8 * k));
    endfunction

    function automatic integer clamp(input integer value, input integer low, input integer high);
        return value < low ? low : value > high ? high : value;
    endfunction

    // Both trim codes, {TRIMP, TRIMN}: each side rounded alone, then one step at a time on the
    // side whose residue lies furthest the way of the rounded sum, P on a tie
    function automatic logic [7:0] codes(input integer sum_p, input integer sum_n,
                                         input integer k);
        integer code_p;
        integer code_n;
        integer target;
        integer residue_p;
        integer residue_n;

        code_p = clamp(rounded(sum_p, k), -8, 7);
        code_n = clamp(rounded(sum_n, k), -8, 7);
        target = clamp(rounded(sum_p + sum_n, k), -16, 14);
        while (code_p + code_n != target) begin
            residue_p = sum_p + 8 * k * code_p;
            residue_n = sum_n + 8 * k * code_n;
            if (code_p + code_n > target) begin
                if (code_p > -8 && (code_n == -8 || residue_p >= residue_n))
                    code_p--;
                else
                    code_n--;
            end else begin
                if (code_p < 7 && (code_n == 7 || residue_p <= residue_n))
                    code_p++;
                else
                    code_n++;
            end
        end
        return {code_p[3:0], code_n[3:0]};
    endfunction

endpackage

// One calibration from reset on a model with its own array errors, comparator offset and
// noise. Every output of keesar_sar is checked after each clock edge until the case ends, and
// the codes are held both against the hand-worked ones and against the rule applied to the
// comparator's own decisions.
module keesar_cal_case #(
    parameter string NAME = "",
    parameter real ERROR_P = 0.0,
    parameter real ERROR_N = 0.0,
    parameter real OFFSET_LSB = 0.0,
    parameter integer NOISE_MILLI_LSB = 0,
    parameter integer SEED = 1,
    parameter int K = 4,
    parameter integer EXPECT_P = 0,
    parameter integer EXPECT_N = 0
) (
    input  logic   CLK,
    output integer failures,
    output integer unknown_outputs,
    output integer checks,
    output logic   finished
);

    import keesar_cal_reference::*;

    localparam real PERIOD = 62.5;
    localparam real SETTLE = 0.1;
    localparam real TOLERANCE = 0.001;
    localparam real RESET_RELEASE = 40.0;
    localparam real VCM = 0.6;
    localparam integer REPORT_LIMIT = 20;

    logic       RST_N = 1'b1;
    logic       EN = 1'b1;
    logic       CAL = 1'b1;
    logic [3:0] TRIMP = 4'd0;
    logic [3:0] TRIMN = 4'd0;
    real        VINP = VCM;
    real        VINN = VCM;
    logic       SIGN;
    logic [8:0] MAG;
    logic       DONE;
    logic       CAL_DONE;

    keesar_adc_model #(.ERROR_P(ERROR_P), .ERROR_N(ERROR_N), .OFFSET_LSB(OFFSET_LSB),
                       .NOISE_MILLI_LSB(NOISE_MILLI_LSB), .SEED(SEED), .K(K)) adc (.*);

    initial begin
        failures = 0;
        unknown_outputs = 0;
        checks = 0;
        finished = 1'b0;
    end

    task automatic fail(input string what);
        failures++;
        if (failures <= REPORT_LIMIT)
            $display("FAIL %0.3f ns: CAL %s: %s", $realtime, NAME, what);
        else if (failures == REPORT_LIMIT + 1)
            $display("FAIL CAL %s: further reports suppressed", NAME);
    endtask

    task automatic expect_bits(input string name, input logic [8:0] actual,
                               input logic [8:0] wanted);
        checks++;
        if (actual !== wanted)
            fail($sformatf("%s is %b, expected %b", name, actual, wanted));
    endtask

    task automatic expect_time(input string what, input real actual, input real wanted);
        checks++;
        if (actual - wanted > TOLERANCE || wanted - actual > TOLERANCE)
            fail($sformatf("%s at %0.3f ns, expected %0.3f ns", what, actual, wanted));
    endtask

    // Expected state
    integer      ready = 0;
    logic        running = 1'b0;
    integer      cycle = 0;
    logic        calibrating = 1'b0;
    integer      frame = 0;
    logic [15:0] moves = '0;
    integer      sum_p = 0;
    integer      sum_n = 0;
    logic [7:0]  codes_wanted = '0;
    logic [8:0]  mag_wanted = '0;
    logic        checking = 1'b0;
    integer      cal_dones = 0;
    real         calibration_start = -1.0;
    real         cal_done_rise = -1.0;

    always @(posedge CLK) begin
        if (CAL_DONE === 1'b1)
            cal_dones++;
        if (EN && RST_N)
            ready++;
        running = ready >= 4;
        cycle = running ? (ready - 4) % 16 : 0;

        // CAL is read at the edge that opens a frame
        if (running && cycle == 0) begin
            frame = CAL && calibrating && frame != 4 * K ? frame + 1 : 0;
            calibrating = CAL;
            moves = '0;
            if (calibrating && frame == 0) begin
                sum_p = 0;
                sum_n = 0;
                calibration_start = $realtime;
            end
        end

        // The measuring array follows the measured one's top plate: N goes up when DEC says P
        // is above N, P when it says P is below.
        if (running && calibrating && frame < 4 * K && cycle >= 4 && cycle <= 12) begin
            checks++;
            if (adc.DEC !== 1'b0 && adc.DEC !== 1'b1)
                fail($sformatf("DEC is %b at the edge of cycle %0d of frame %0d", adc.DEC, cycle,
                               frame));
            take_decision(frame, cycle, adc.DEC, moves, sum_p, sum_n);
        end
        if (running && calibrating && frame == 4 * K - 1 && cycle == 13)
            codes_wanted = codes(sum_p, sum_n, K);
        if (running && calibrating && frame == 4 * K && cycle == 13)
            mag_wanted = {1'b0, codes_wanted};

        #(SETTLE);
        check_outputs(1'b1);
    end

    always @(negedge CLK) begin
        #(SETTLE);
        check_outputs(1'b0);
    end

    always @(negedge EN or negedge RST_N) begin
        ready = 0;
        running = 1'b0;
        calibrating = 1'b0;
        frame = 0;
        if (!RST_N)
            mag_wanted = '0;
    end

    task automatic check_outputs(input logic rising);
        controls_t wanted;

        if (!checking)
            return;
        wanted = '0;
        wanted.sampe = 1'b1;
        if (running) begin
            checks++;
            if (!calibrating)
                fail("a frame started as a conversion with CAL high");
            else
                wanted = frame_controls(frame, K, cycle, rising, moves);
        end

        expect_bits("BIASEN", adc.sar.BIASEN, ready >= 2);
        expect_bits("SAMP", adc.sar.SAMP, wanted.samp);
        expect_bits("SAMPE", adc.sar.SAMPE, wanted.sampe);
        expect_bits("STROBE", adc.sar.STROBE, wanted.strobe);
        expect_bits("UPP", adc.sar.UPP, wanted.up_p);
        expect_bits("DNP", adc.sar.DNP, wanted.down_p);
        expect_bits("UPN", adc.sar.UPN, wanted.up_n);
        expect_bits("DNN", adc.sar.DNN, wanted.down_n);
        expect_bits("TUPP", adc.sar.TUPP, wanted.trim_up_p);
        expect_bits("TDNP", adc.sar.TDNP, wanted.trim_down_p);
        expect_bits("TUPN", adc.sar.TUPN, wanted.trim_up_n);
        expect_bits("TDNN", adc.sar.TDNN, wanted.trim_down_n);
        expect_bits("DONE", DONE, 1'b0);
        expect_bits("CAL_DONE", CAL_DONE, running && calibrating && frame == 4 * K && cycle == 13);
        expect_bits("SIGN", SIGN, 1'b0);
        expect_bits("MAG", MAG, mag_wanted);
    endtask

    // CAL_DONE comes at cycle 13 of the (4K+1)th frame after CAL was seen, for one clock
    always @(posedge CAL_DONE) begin
        cal_done_rise = $realtime;
        expect_time("CAL_DONE rise", $realtime, calibration_start + (64.0 * K + 13.0) * PERIOD);
    end

    always @(negedge CAL_DONE)
        if (RST_N && EN)
            expect_time("CAL_DONE fall", $realtime, cal_done_rise + PERIOD);

    always @(posedge adc.sar.SAMP)
        fail("SAMP rose during a calibration");

    // Unknown outputs, from the first reset on
    logic reset_seen = 1'b0;

    always @(negedge RST_N)
        reset_seen = 1'b1;

    always @(CLK) begin
        #(SETTLE);
        if (reset_seen) begin
            unknown_outputs += $isunknown(adc.sar.BIASEN) + $isunknown(adc.sar.SAMP)
                             + $isunknown(adc.sar.SAMPE) + $isunknown(adc.sar.STROBE)
                             + $isunknown(adc.sar.UPP) + $isunknown(adc.sar.DNP)
                             + $isunknown(adc.sar.UPN) + $isunknown(adc.sar.DNN)
                             + $isunknown(adc.sar.TUPP) + $isunknown(adc.sar.TDNP)
                             + $isunknown(adc.sar.TUPN) + $isunknown(adc.sar.TDNN)
                             + $isunknown(adc.sar.SIGN) + $isunknown(adc.sar.MAG)
                             + $isunknown(adc.sar.DONE) + $isunknown(adc.sar.CAL_DONE);
        end
    end

    // Case
    // CAL is high from reset, so the calibration starts with the first frame. EN falls with
    // CAL in cycle 14 of the result frame, once a reader has seen CAL_DONE, and the checks run
    // two more clocks into the idle.
    integer found_p;
    integer found_n;

    initial begin
        #0.5 RST_N = 1'b0;
        checking = 1'b1;
        #(RESET_RELEASE - 0.5) RST_N = 1'b1;

        @(posedge CAL_DONE);
        #(PERIOD / 4.0);
        found_p = $signed(MAG[7:4]);
        found_n = $signed(MAG[3:0]);
        $display("CAL %s: expected TRIMP %0d TRIMN %0d, found %0d %0d", NAME, EXPECT_P, EXPECT_N,
                 found_p, found_n);
        checks += 2;
        if (found_p != EXPECT_P || found_n != EXPECT_N)
            fail("the codes differ from the hand-worked ones");
        if (MAG !== {1'b0, codes_wanted})
            fail($sformatf("the codes differ from the rule on the decisions, %0d %0d",
                           $signed(codes_wanted[7:4]), $signed(codes_wanted[3:0])));
        @(posedge CLK);
        #(PERIOD / 4.0);
        EN = 1'b0;
        CAL = 1'b0;

        repeat (2)
            @(posedge CLK);
        #(2.0 * SETTLE);
        checks++;
        if (cal_dones != 1)
            fail($sformatf("%0d CAL_DONE seen, expected 1", cal_dones));
        checking = 1'b0;
        finished = 1'b1;
    end

endmodule
