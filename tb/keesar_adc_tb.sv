// Self-checking testbench of keesar_adc_model

`timescale 1ns / 1ps

module keesar_adc_tb;

    import keesar_cal_reference::*;

    localparam real PERIOD = 62.5;
    localparam real HALF = PERIOD / 2.0;
    localparam real FIRST_EDGE = 10.0;
    localparam real RESET_RELEASE = 40.0;
    localparam real VCM = 0.6;
    localparam real LSB = 2.4 / 1024.0;
    localparam real BIAS_RECOVERY = 170.0;
    localparam real SETTLE = 0.1;
    localparam real MARGIN = 0.5;
    localparam real TOLERANCE = 0.001;
    localparam integer EDGE_LIMIT = 12000;
    localparam integer REPORT_LIMIT = 60;
    localparam int K = 4;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b1;
    logic       EN = 1'b1;
    logic       CAL = 1'b0;
    logic [3:0] TRIMP = 4'd0;
    logic [3:0] TRIMN = 4'd0;
    real        VINP = VCM;
    real        VINN = VCM;
    logic       SIGN;
    logic [8:0] MAG;
    logic       DONE;
    logic       CAL_DONE;

    keesar_adc_model #(.K(K)) adc (.*);

    integer failures = 0;
    integer unknown_outputs = 0;
    integer checks = 0;
    integer codes_checked = 0;
    integer rising_edges = 0;
    real    last_rise = -1.0;
    real    level = 0.0;

    // Failures
    task automatic fail(input string what);
        failures++;
        if (failures <= REPORT_LIMIT)
            $display("FAIL %0.3f ns: %s", $realtime, what);
        else if (failures == REPORT_LIMIT + 1)
            $display("FAIL further reports suppressed");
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

    function automatic real first_edge_after(input real time_ns);
        return FIRST_EDGE + ($floor((time_ns - FIRST_EDGE) / PERIOD) + 1.0) * PERIOD;
    endfunction

    // distance to the nearest clock edge of either sense
    function automatic real edge_distance(input real time_ns);
        real phase;
        phase = (time_ns - FIRST_EDGE) - $floor((time_ns - FIRST_EDGE) / HALF) * HALF;
        return phase < HALF / 2.0 ? phase : HALF - phase;
    endfunction

    task automatic set_level(input real x);
        level = x;
        VINP = VCM + x * LSB / 2.0;
        VINN = VCM - x * LSB / 2.0;
    endtask

    // Clock
    initial begin
        #(FIRST_EDGE);
        forever begin
            last_rise = $realtime;
            CLK = 1'b1;
            #(HALF);
            CLK = 1'b0;
            #(HALF);
        end
    end

    always @(posedge CLK) begin
        rising_edges++;
        if (rising_edges >= EDGE_LIMIT) begin
            fail($sformatf("the cases did not finish within %0d clocks", EDGE_LIMIT));
            summary();
        end
    end

    // Ideal code
    // The sign threshold is at zero. Each magnitude threshold (1 ... 511 LSB) lies a further
    // (TRIMP + TRIMN)/8 LSB from zero, because each trim word adds to its own array's C8.
    function automatic logic [9:0] ideal_code(input real x, input logic [3:0] trimp,
                                              input logic [3:0] trimn);
        integer trim_p, trim_n, mag;
        real size;
        trim_p = $signed(trimp);
        trim_n = $signed(trimn);
        size = (x < 0.0 ? -x : x) - (trim_p + trim_n) / 8.0;
        mag = 0;
        for (int threshold = 1; threshold <= 511; threshold++)
            if (size > threshold)
                mag++;
        return {x < 0.0, mag[8:0]};
    endfunction

    // DNP of each capacitor once it has switched. C8 goes to VSS on P for a negative input,
    // and C(k) goes on toward the same rail (VREF on P for positive, VSS for negative) when
    // MAG[k+1] is set.
    function automatic logic [8:0] decisions(input logic sign, input logic [8:0] mag);
        decisions[8] = sign;
        for (int k = 0; k < 8; k++)
            decisions[k] = sign ^ ~mag[k + 1];
    endfunction

    // Expected sequencer state
    // It follows EN and RST_N alone: BIASEN at the second rising edge with both high, cycle 0
    // at the fourth, then 16 cycles a conversion.
    integer     ready = 0;
    logic       running = 1'b0;
    integer     cycle = 0;
    integer     clears = 0;
    logic [3:0] held_trimp = '0;
    logic [3:0] held_trimn = '0;
    logic       conversion_sign = 1'b0;
    logic [8:0] conversion_mag = '0;
    logic       code_sign = 1'b0;
    logic [8:0] code_mag = '0;
    integer     dones = 0;
    event       ticked;

    // Expected calibration state
    // moves[c] is the measuring array's move (1 is up) at the edge that opens cycle c.
    logic        calibrating = 1'b0;
    integer      frame = 0;
    logic [15:0] moves = '0;
    integer      sum_p = 0;
    integer      sum_n = 0;
    logic [7:0]  calibration_codes = '0;
    integer      cal_dones = 0;
    integer      calibration_frames = 0;
    integer      strobes = 0;
    real         frame_start = -1.0;
    real         calibration_start = -1.0;

    // DONE is counted as a reader sees it, high at a rising edge
    always @(posedge CLK) begin
        if (DONE === 1'b1)
            dones++;
        if (CAL_DONE === 1'b1)
            cal_dones++;
        if (EN && RST_N)
            ready++;
        running = ready >= 4;
        cycle = running ? (ready - 4) % 16 : 0;
        if (running && cycle == 0) begin
            held_trimp = TRIMP;
            held_trimn = TRIMN;
            frame = CAL && calibrating && frame != 4 * K ? frame + 1 : 0;
            calibrating = CAL;
            moves = '0;
            frame_start = $realtime;
            if (calibrating) begin
                calibration_frames++;
                strobes = 0;
            end
            if (calibrating && frame == 0) begin
                sum_p = 0;
                sum_n = 0;
                calibration_start = $realtime;
            end
        end
        if (running && calibrating && frame < 4 * K && cycle >= 4 && cycle <= 12)
            take_move();
        if (running && calibrating && frame == 4 * K - 1 && cycle == 13)
            calibration_codes = codes(sum_p, sum_n, K);
        if (running && cycle == 13 && !calibrating)
            {code_sign, code_mag} = {conversion_sign, conversion_mag};
        if (running && cycle == 13 && calibrating && frame == 4 * K)
            {code_sign, code_mag} = {2'b00, calibration_codes};
        -> ticked;
        #(SETTLE);
        check_outputs(1'b1);
    end

    // a calibration frame's decision, which must be known
    task automatic take_move();
        checks++;
        if (adc.DEC !== 1'b0 && adc.DEC !== 1'b1)
            fail($sformatf("DEC is %b at the edge of cycle %0d of calibration frame %0d", adc.DEC,
                           cycle, frame));
        take_decision(frame, cycle, adc.DEC, moves, sum_p, sum_n);
    endtask

    always @(negedge CLK) begin
        if (running && cycle == 2 && !calibrating)
            {conversion_sign, conversion_mag} = ideal_code(level, held_trimp, held_trimn);
        #(SETTLE);
        check_outputs(1'b0);
    end

    task automatic check_outputs(input logic rising);
        logic [8:0] up_p, down_p, up_n, down_n, switched;
        logic [3:0] trim_up_p, trim_down_p, trim_up_n, trim_down_n;
        logic       high_p, high_n;
        logic       sampling, idle;
        logic       samp_wanted, sampe_wanted, strobe_wanted, done_wanted;
        controls_t  calibration;

        sampling = running && cycle <= 2;
        idle = !running || cycle == 3 || cycle >= 13;
        up_p = {9{sampling}};
        down_p = {9{sampling}};
        up_n = {9{sampling}};
        down_n = {9{sampling}};
        trim_up_p = '0;
        trim_down_p = '0;
        trim_up_n = '0;
        trim_down_n = '0;
        if (!sampling && !idle) begin
            // C8 at edge 4 ... C0 at edge 12; N mirrors P, and its C0 stays at VCM
            switched = 9'h1ff << (12 - cycle);
            down_p = decisions(conversion_sign, conversion_mag) & switched;
            up_p = ~decisions(conversion_sign, conversion_mag) & switched;
            up_n = {down_p[8:1], 1'b0};
            down_n = {up_p[8:1], 1'b0};

            // trim caps follow their own array's C8, bit 3 against it
            high_p = !conversion_sign;
            high_n = conversion_sign;
            trim_up_p = {held_trimp[3] & !high_p, held_trimp[2:0] & {3{high_p}}};
            trim_down_p = {held_trimp[3] & high_p, held_trimp[2:0] & {3{!high_p}}};
            trim_up_n = {held_trimn[3] & !high_n, held_trimn[2:0] & {3{high_n}}};
            trim_down_n = {held_trimn[3] & high_n, held_trimn[2:0] & {3{!high_n}}};
        end

        samp_wanted = sampling;
        sampe_wanted = !running || cycle <= (rising ? 2 : 1) || cycle >= 13;
        strobe_wanted = !rising && running && cycle >= 3 && cycle <= 12;
        done_wanted = running && cycle == 13;

        // calibration frames: no sample, no DONE, and the pattern of their frame
        if (running && calibrating) begin
            calibration = frame_controls(frame, K, cycle, rising, moves);
            samp_wanted = calibration.samp;
            sampe_wanted = calibration.sampe;
            strobe_wanted = calibration.strobe;
            up_p = calibration.up_p;
            down_p = calibration.down_p;
            up_n = calibration.up_n;
            down_n = calibration.down_n;
            trim_up_p = calibration.trim_up_p;
            trim_down_p = calibration.trim_down_p;
            trim_up_n = calibration.trim_up_n;
            trim_down_n = calibration.trim_down_n;
            done_wanted = 1'b0;
        end

        expect_bits("BIASEN", adc.sar.BIASEN, ready >= 2);
        expect_bits("SAMP", adc.sar.SAMP, samp_wanted);
        expect_bits("SAMPE", adc.sar.SAMPE, sampe_wanted);
        expect_bits("STROBE", adc.sar.STROBE, strobe_wanted);
        expect_bits("UPP", adc.sar.UPP, up_p);
        expect_bits("DNP", adc.sar.DNP, down_p);
        expect_bits("UPN", adc.sar.UPN, up_n);
        expect_bits("DNN", adc.sar.DNN, down_n);
        expect_bits("TUPP", adc.sar.TUPP, trim_up_p);
        expect_bits("TDNP", adc.sar.TDNP, trim_down_p);
        expect_bits("TUPN", adc.sar.TUPN, trim_up_n);
        expect_bits("TDNN", adc.sar.TDNN, trim_down_n);
        expect_bits("DONE", DONE, done_wanted);
        expect_bits("CAL_DONE", CAL_DONE, running && calibrating && frame == 4 * K && cycle == 13);
        expect_bits("SIGN", SIGN, code_sign);
        expect_bits("MAG", MAG, code_mag);
    endtask

    // Enable or reset low
    // The sequencer must be cleared at once, the code held through EN and cleared by RST_N.
    always @(negedge EN or negedge RST_N) begin
        logic       sign_before;
        logic [8:0] mag_before;

        clears++;
        ready = 0;
        running = 1'b0;
        calibrating = 1'b0;
        frame = 0;
        if (!RST_N)
            {code_sign, code_mag} = '0;
        sign_before = SIGN;
        mag_before = MAG;
        #(SETTLE / 2.0);
        expect_bits("BIASEN after the clear", adc.sar.BIASEN, 1'b0);
        expect_bits("SAMP after the clear", adc.sar.SAMP, 1'b0);
        expect_bits("SAMPE after the clear", adc.sar.SAMPE, 1'b1);
        expect_bits("STROBE after the clear", adc.sar.STROBE, 1'b0);
        expect_bits("DONE after the clear", DONE, 1'b0);
        expect_bits("CAL_DONE after the clear", CAL_DONE, 1'b0);
        expect_bits("plates after the clear",
                    |{adc.sar.UPP, adc.sar.DNP, adc.sar.UPN, adc.sar.DNN}, 1'b0);
        expect_bits("trim boxes after the clear",
                    |{adc.sar.TUPP, adc.sar.TDNP, adc.sar.TUPN, adc.sar.TDNN}, 1'b0);
        if (RST_N) begin
            expect_bits("SIGN held through EN low", SIGN, sign_before);
            expect_bits("MAG held through EN low", MAG, mag_before);
        end else begin
            expect_bits("SIGN after RST_N", SIGN, 1'b0);
            expect_bits("MAG after RST_N", MAG, 9'd0);
        end
    end

    // Event timing
    real    done_rise = -1.0;
    real    samp_rise = -1.0;
    real    biasen_rise = -1.0;
    integer clears_at_samp = -1;
    real    cal_done_rise = -1.0;

    always @(posedge adc.sar.BIASEN)
        biasen_rise = $realtime;

    // Calibration frames between two conversions add 16 clocks each
    always @(posedge adc.sar.SAMP) begin
        checks++;
        if (calibrating)
            fail("SAMP rose in a calibration frame");
        if (clears == clears_at_samp)
            expect_time("SAMP rise, 16 clocks a frame after the last", $realtime,
                        samp_rise + 16.0 * (1 + calibration_frames) * PERIOD);
        expect_time("SAMP rise on a rising edge", $realtime, last_rise);
        samp_rise = $realtime;
        clears_at_samp = clears;
        calibration_frames = 0;
        strobes = 0;
    end

    always @(negedge adc.sar.SAMPE)
        if (RST_N && EN)
            expect_time("SAMPE fall", $realtime, (calibrating ? frame_start : samp_rise)
                                                 + 2.5 * PERIOD);

    always @(negedge adc.sar.SAMP)
        if (RST_N && EN)
            expect_time("SAMP fall", $realtime, samp_rise + 3.0 * PERIOD);

    always @(posedge adc.sar.STROBE) begin
        expect_time("STROBE rise", $realtime, (calibrating ? frame_start : samp_rise)
                                              + (3.5 + strobes) * PERIOD);
        checks++;
        if (CLK !== 1'b0 || strobes >= 10)
            fail("STROBE outside its window");
        if (adc.sar.BIASEN !== 1'b1 || $realtime - biasen_rise < BIAS_RECOVERY)
            fail("STROBE before the bias recovered");
        strobes++;
    end

    always @(posedge DONE) begin
        done_rise = $realtime;
        expect_time("DONE rise", $realtime, samp_rise + 13.0 * PERIOD);
        checks++;
        if (strobes != 10)
            fail($sformatf("DONE after %0d strobes", strobes));
    end

    always @(negedge DONE)
        if (RST_N && EN)
            expect_time("DONE fall", $realtime, done_rise + PERIOD);

    // CAL_DONE comes at cycle 13 of the (4K+1)th frame after CAL was seen, for one clock, with
    // the codes on MAG[7:0] and DONE low
    always @(posedge CAL_DONE) begin
        cal_done_rise = $realtime;
        expect_time("CAL_DONE rise", $realtime, calibration_start + (64.0 * K + 13.0) * PERIOD);
        #(SETTLE);
        checks++;
        if (DONE !== 1'b0 || SIGN !== 1'b0 || MAG[8] !== 1'b0)
            fail($sformatf("CAL_DONE with DONE %b, SIGN %b, MAG[8] %b", DONE, SIGN, MAG[8]));
    end

    always @(negedge CAL_DONE)
        if (RST_N && EN)
            expect_time("CAL_DONE fall", $realtime, cal_done_rise + PERIOD);

    // Nothing moves while the sequencer is disabled. The check waits 5 ps because the clear
    // reaches the registers one at a time within its time step.
    always @(adc.sar.UPP or adc.sar.DNP or adc.sar.UPN or adc.sar.DNN or adc.sar.TUPP
             or adc.sar.TDNP or adc.sar.TUPN or adc.sar.TDNN or adc.sar.SAMP
             or adc.sar.STROBE or DONE or CAL_DONE) begin
        #0.005;
        if (adc.sar.BIASEN === 1'b0 && |{adc.sar.UPP, adc.sar.DNP, adc.sar.UPN, adc.sar.DNN,
                                         adc.sar.TUPP, adc.sar.TDNP, adc.sar.TUPN, adc.sar.TDNN,
                                         adc.sar.SAMP, adc.sar.STROBE, DONE, CAL_DONE})
            fail("sequencer active while disabled");
    end

    // The code moves only on a rising edge, and never while disabled
    always @(SIGN or MAG)
        if (RST_N) begin
            checks++;
            if (adc.sar.BIASEN !== 1'b1 || $realtime != last_rise)
                fail("SIGN or MAG moved while disabled or between edges");
        end

    // Unknown outputs
    // Every output of keesar_sar is checked just after each clock edge from the first reset on.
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

    // Case steps
    logic [8:0] mag_set [0:1];
    logic [8:0] mag_clear [0:1];

    initial begin
        mag_set[0] = '0;
        mag_set[1] = '0;
        mag_clear[0] = '0;
        mag_clear[1] = '0;
    end

    // wait for the rising edge that opens cycle `target` of a running conversion
    task automatic at_cycle(input integer target);
        do
            @ticked;
        while (!(running && cycle == target));
    endtask

    task automatic expect_code(input string what, input logic sign, input integer mag);
        checks++;
        codes_checked++;
        if (DONE !== 1'b1 || SIGN !== sign || MAG !== mag[8:0])
            fail($sformatf("%s: DONE %b, code %b/%0d, expected %b/%0d", what, DONE, SIGN, MAG,
                           sign, mag));
        mag_set[sign] |= mag[8:0];
        mag_clear[sign] |= ~mag[8:0];
    endtask

    // Sets the level and trim words of the next conversion and checks its code. It is called in
    // cycle 13 or while idle, and returns in cycle 13 of that conversion.
    task automatic convert(input real x, input integer trim_p, input integer trim_n,
                           input logic sign, input integer mag);
        set_level(x);
        TRIMP = trim_p[3:0];
        TRIMN = trim_n[3:0];
        at_cycle(0);
        at_cycle(13);
        #(SETTLE);
        expect_code($sformatf("level %0.2f LSB, trims %0d %0d", x, trim_p, trim_n), sign, mag);
    endtask

    // Trim words changed in cycle `when` of a conversion, which keeps its own, while the next
    // one takes the new words
    task automatic trim_change(input real x, input integer when,
                               input integer from_p, input integer from_n, input integer mag_from,
                               input integer to_p, input integer to_n, input integer mag_to);
        string what;
        what = $sformatf("level %0.2f LSB, trims %0d %0d to %0d %0d in cycle %0d", x, from_p,
                         from_n, to_p, to_n, when);
        set_level(x);
        TRIMP = from_p[3:0];
        TRIMN = from_n[3:0];
        at_cycle(0);
        if (when <= 12) begin
            if (when > 0)
                at_cycle(when);
            #(PERIOD / 4.0);
            TRIMP = to_p[3:0];
            TRIMN = to_n[3:0];
            at_cycle(13);
            #(SETTLE);
            expect_code({what, ", before"}, x < 0.0, mag_from);
        end else begin
            at_cycle(13);
            #(SETTLE);
            expect_code({what, ", before"}, x < 0.0, mag_from);
            at_cycle(when);
            #(PERIOD / 4.0);
            TRIMP = to_p[3:0];
            TRIMN = to_n[3:0];
        end
        at_cycle(13);
        #(SETTLE);
        expect_code({what, ", after"}, x < 0.0, mag_to);
    endtask

    // Drives EN (or RST_N) low at `start` for `width` and gives the conversion after the
    // release the level `next`. Neither end may touch a clock edge, so a stray placement
    // counts as a failure rather than testing something else.
    task automatic pulse(input logic reset, input real start, input real width, input real next,
                         output real released);
        checks++;
        if (start < $realtime || edge_distance(start) < MARGIN
            || edge_distance(start + width) < MARGIN)
            fail($sformatf("pulse from %0.3f ns for %0.3f ns touches a clock edge", start, width));
        #(start - $realtime);
        if (reset)
            RST_N = 1'b0;
        else
            EN = 1'b0;
        set_level(next);
        #(width);
        if (reset)
            RST_N = 1'b1;
        else
            EN = 1'b1;
        released = $realtime;
    endtask

    // After a release the code must come at the 17th rising edge: BIASEN at the 2nd, a full
    // idle frame, cycle 0 at the 4th, and the code at cycle 13.
    task automatic expect_restart(input string what, input real released, input real x,
                                  input integer mag);
        at_cycle(13);
        expect_time({what, ", code edge"}, $realtime, first_edge_after(released) + 16.0 * PERIOD);
        #(SETTLE);
        expect_code({what, ", first code"}, x < 0.0, mag);
    endtask

    // Spot levels and their codes
    real    spot_level [0:7];
    integer spot_mag [0:7];
    integer spot = 0;

    initial begin
        spot_level[0] = 94.5;
        spot_mag[0] = 94;
        spot_level[1] = -288.5;
        spot_mag[1] = 288;
        spot_level[2] = 479.5;
        spot_mag[2] = 479;
        spot_level[3] = -0.5;
        spot_mag[3] = 0;
        spot_level[4] = 255.5;
        spot_mag[4] = 255;
        spot_level[5] = -479.5;
        spot_mag[5] = 479;
        spot_level[6] = 10.5;
        spot_mag[6] = 10;
        spot_level[7] = -94.5;
        spot_mag[7] = 94;
    end

    // One EN or RST_N pulse in cycle `when` of a conversion, `delay` after its edge. A
    // conversion cleared before its code edge gives no DONE, the one after the release samples
    // the next spot level, and the conversion after that runs free again.
    task automatic drop_case(input logic reset, input integer when, input real delay,
                             input real width);
        string  what;
        integer dones_before, first, second;
        real    start, released;

        what = $sformatf("%s low in cycle %0d, %0.1f ns for %0.1f ns", reset ? "RST_N" : "EN",
                         when, delay, width);
        first = spot % 8;
        second = (spot + 1) % 8;
        spot += 2;
        set_level(spot_level[first]);
        at_cycle(0);
        dones_before = dones;
        if (when > 0)
            at_cycle(when);
        start = $realtime + delay;
        #(SETTLE);
        checks++;
        if ({SIGN, MAG} == 10'd0)
            fail({what, ": the case has no code to hold or clear"});
        pulse(reset, start, width, spot_level[second], released);
        expect_restart(what, released, spot_level[second], spot_mag[second]);
        checks++;
        if (dones - dones_before != (when >= 14 ? 1 : 0))
            fail($sformatf("%s: %0d DONE seen for the cleared conversion", what,
                           dones - dones_before));
    endtask

    // EN pulse at `offset` after the edge that opens cycle 14: the next conversion is read only
    // if EN stays high from its cycle 0 to its read edge 16 clocks on.
    task automatic sweep_case(input real offset, input real width);
        string  what;
        integer dones_before, next;
        real    opened, released;
        logic   whole;

        what = $sformatf("EN low at %0.1f ns after cycle 14 for %0.1f ns", offset, width);
        next = spot % 8;
        spot += 1;
        at_cycle(14);
        opened = $realtime;
        dones_before = dones;
        pulse(1'b0, opened + offset, width, spot_level[next], released);
        whole = offset > 16.0 * PERIOD;
        expect_restart(what, released, spot_level[next], spot_mag[next]);
        checks++;
        if (dones - dones_before != whole)
            fail($sformatf("%s: %0d DONE seen, expected %0d", what, dones - dones_before, whole));
    endtask

    // EN pulsed again in the idle frame after a release, `edges` rising edges on
    task automatic idle_frame_case(input integer edges);
        string  what;
        integer next;
        real    released;

        what = $sformatf("EN low again %0d edges after a release", edges);
        next = spot % 8;
        spot += 1;
        at_cycle(5);
        pulse(1'b0, $realtime + 20.0, 10.0, spot_level[next], released);
        repeat (edges)
            @(posedge CLK);
        pulse(1'b0, $realtime + 15.0, 5.0, spot_level[next], released);
        expect_restart(what, released, spot_level[next], spot_mag[next]);
    endtask

    // RST_N pulsed while EN is low: the code is cleared and the start waits for EN
    task automatic reset_in_enable_case();
        real released, reset_released;
        at_cycle(6);
        fork
            pulse(1'b0, $realtime + 10.0, 300.0, 341.5, released);
            pulse(1'b1, $realtime + 110.0, 20.0, 341.5, reset_released);
        join
        expect_restart("RST_N low inside EN low", released, 341.5, 341);
    endtask

    // Calibration on the ideal arrays
    // The errors are zero, so the codes are 0 and 0 whichever way the comparator's ties fall.

    // wait for the rising edge that opens cycle `target` of calibration frame `number`
    task automatic at_frame(input integer number, input integer target);
        do
            @ticked;
        while (!(running && calibrating && frame == number && cycle == target));
    endtask

    task automatic expect_calibration(input string what, input integer want_p,
                                      input integer want_n);
        integer found_p, found_n;
        found_p = $signed(MAG[7:4]);
        found_n = $signed(MAG[3:0]);
        $display("CAL %s: expected TRIMP %0d TRIMN %0d, found %0d %0d", what, want_p, want_n,
                 found_p, found_n);
        checks++;
        if (CAL_DONE !== 1'b1 || found_p != want_p || found_n != want_n)
            fail($sformatf("CAL %s: CAL_DONE %b, codes %0d %0d", what, CAL_DONE, found_p,
                           found_n));
    endtask

    // CAL raised in cycle 6 of a conversion, which keeps its code, then a whole calibration and
    // the conversions after it. It is called in cycle 13 or while idle.
    task automatic calibration_case();
        integer cal_dones_before;
        set_level(-170.5);
        at_cycle(0);
        at_cycle(6);
        #(PERIOD / 4.0);
        CAL = 1'b1;
        at_cycle(13);
        #(SETTLE);
        expect_code("level -170.50 LSB, CAL raised in cycle 6", 1, 170);
        cal_dones_before = cal_dones;
        at_frame(4 * K, 13);
        #(SETTLE);
        expect_calibration("ideal arrays", 0, 0);
        #(PERIOD / 4.0);
        CAL = 1'b0;
        convert(94.5, 0, 0, 0, 94);
        convert(-10.5, -8, 0, 1, 11);
        checks++;
        if (cal_dones - cal_dones_before != 1)
            fail($sformatf("ideal arrays: %0d CAL_DONE seen, expected 1",
                           cal_dones - cal_dones_before));
    endtask

    // CAL low at the start of frame `number`, after falling in cycle `when` of the frame
    // before: the calibration is dropped and conversions follow
    task automatic calibration_drop_case(input integer number, input integer when);
        string  what;
        integer cal_dones_before;
        what = $sformatf("CAL low from frame %0d of a calibration", number);
        cal_dones_before = cal_dones;
        CAL = 1'b1;
        at_frame(number - 1, when);
        #(PERIOD / 4.0);
        CAL = 1'b0;
        convert(255.5, 0, 0, 0, 255);
        convert(-94.5, 0, 0, 1, 94);
        checks++;
        if (cal_dones != cal_dones_before)
            fail($sformatf("%s: %0d CAL_DONE seen", what, cal_dones - cal_dones_before));
    endtask

    // EN low in cycle `when` of frame `number` with CAL held high: the calibration is dropped,
    // the code held, and a whole one starts at the fourth edge after the release
    task automatic calibration_enable_case(input integer number, input integer when);
        string  what;
        integer cal_dones_before;
        real    released;
        what = $sformatf("EN low in cycle %0d of calibration frame %0d", when, number);
        CAL = 1'b1;
        at_frame(number, when);
        cal_dones_before = cal_dones;
        pulse(1'b0, $realtime + 12.0, 20.0, level, released);
        at_frame(4 * K, 13);
        expect_time({what, ", CAL_DONE edge"}, $realtime,
                    first_edge_after(released) + (3.0 + 64.0 * K + 13.0) * PERIOD);
        #(SETTLE);
        expect_calibration({"after ", what}, 0, 0);
        #(PERIOD / 4.0);
        CAL = 1'b0;
        convert(341.5, 0, 0, 0, 341);
        checks++;
        if (cal_dones - cal_dones_before != 1)
            fail($sformatf("%s: %0d CAL_DONE seen, expected 1", what,
                           cal_dones - cal_dones_before));
    endtask

    // EN or RST_N low in cycle `when` of frame `number`, with CAL lowered while it is low: no
    // CAL_DONE, and the first conversion after the release at its usual edge
    task automatic calibration_clear_case(input logic reset, input integer number,
                                          input integer when);
        string  what;
        integer cal_dones_before;
        real    released;
        what = $sformatf("%s low in cycle %0d of calibration frame %0d", reset ? "RST_N" : "EN",
                         when, number);
        cal_dones_before = cal_dones;
        CAL = 1'b1;
        at_frame(number, when);
        fork
            pulse(reset, $realtime + 20.0, 30.0, -288.5, released);
            #(30.0) CAL = 1'b0;
        join
        expect_restart(what, released, -288.5, 288);
        checks++;
        if (cal_dones != cal_dones_before)
            fail($sformatf("%s: %0d CAL_DONE seen", what, cal_dones - cal_dones_before));
    endtask

    // Calibrations on arrays with errors, each its own model
    // The expected codes are worked by hand from the rule. The search ends with r on the odd
    // 1/16 LSB inside the 1/8 LSB step that holds the measuring array's movement, which is -2e
    // for + and +2e for - (and the offset), so e is resolved to 1/32 LSB. For K = 4 each sum is
    // 4 (r(-) - r(+)) and each code floor((16 - sum) / 32). An offset of 7.5 LSB leaves the sums
    // as they are, and 0.1 LSB of noise moves them by a few counts (+82 and -58 with seed 1).
    //   +0.327, -0.240: r(+), r(-) = -11, +11 and +7, -7, sums +88, -56, codes -3, +2, target -1
    //   -0.204, -0.340: r(+), r(-) = +7, -7 and +11, -11, sums -56, -88, codes +2, +3, and
    //     the target floor((16 + 56 + 88) / 32) = 5 is a half code rounded up, so both stay
    //     (2, 3). On the exact errors the target is round(4.352) = 4 and P, with the larger
    //     residue, would step to 1.
    //   +1.3, -0.3: sums +328, -72, codes -10 clamped to -8 and +2, target -8, N steps to 0
    //   -0.3, +1.3: the same mirrored, and P steps to 0
    //   -1.2, +0.35: sums -312, +88, codes +10 clamped to +7 and -3, target 7, N steps to 0
    //   -1.2, +0.3: sums -312, +72, codes +10 clamped to +7 and -2, and the target
    //     256 / 32 = 8 is again a half code rounded up, so N steps to +1. On the exact errors
    //     the target is round(7.2) = 7 and N would step to 0.
    //   -1.05, -1.05: sums -264, codes +8 clamped to +7, target 17 clamped to 14, no step
    //   +0.0625, +0.0625 with a 1/32 LSB offset, which puts r(+) and r(-) mid-step: r = -3, +1
    //     on P and -1, +3 on N, sums +16, codes 0, 0, target -1, residues equal, P steps to -1
    //   -0.15625, -0.15625: r = +5, -5 on both, sums -40, codes +1, +1, target 3, residues
    //     equal, P steps to +2
    localparam int CAL_CASES = 14;

    integer case_failures [0:CAL_CASES-1];
    integer case_unknown [0:CAL_CASES-1];
    integer case_checks [0:CAL_CASES-1];
    logic   case_finished [0:CAL_CASES-1];

    keesar_cal_case #(.NAME("unequal errors of both signs"), .ERROR_P(0.327), .ERROR_N(-0.240),
                      .EXPECT_P(-3), .EXPECT_N(2))
        both_signs (.CLK, .failures(case_failures[0]), .unknown_outputs(case_unknown[0]),
                    .checks(case_checks[0]), .finished(case_finished[0]));

    keesar_cal_case #(.NAME("unequal errors, target on a half code"), .ERROR_P(-0.204),
                      .ERROR_N(-0.340), .EXPECT_P(2), .EXPECT_N(3))
        half_code (.CLK, .failures(case_failures[1]), .unknown_outputs(case_unknown[1]),
                   .checks(case_checks[1]), .finished(case_finished[1]));

    keesar_cal_case #(.NAME("comparator offset +7.5 LSB"), .ERROR_P(0.327), .ERROR_N(-0.240),
                      .OFFSET_LSB(7.5), .EXPECT_P(-3), .EXPECT_N(2))
        offset_up (.CLK, .failures(case_failures[2]), .unknown_outputs(case_unknown[2]),
                   .checks(case_checks[2]), .finished(case_finished[2]));

    keesar_cal_case #(.NAME("comparator offset -7.5 LSB"), .ERROR_P(0.327), .ERROR_N(-0.240),
                      .OFFSET_LSB(-7.5), .EXPECT_P(-3), .EXPECT_N(2))
        offset_down (.CLK, .failures(case_failures[3]), .unknown_outputs(case_unknown[3]),
                     .checks(case_checks[3]), .finished(case_finished[3]));

    keesar_cal_case #(.NAME("P code clamped at -8"), .ERROR_P(1.3), .ERROR_N(-0.3),
                      .EXPECT_P(-8), .EXPECT_N(0))
        p_low (.CLK, .failures(case_failures[4]), .unknown_outputs(case_unknown[4]),
               .checks(case_checks[4]), .finished(case_finished[4]));

    keesar_cal_case #(.NAME("N code clamped at -8"), .ERROR_P(-0.3), .ERROR_N(1.3),
                      .EXPECT_P(0), .EXPECT_N(-8))
        n_low (.CLK, .failures(case_failures[5]), .unknown_outputs(case_unknown[5]),
               .checks(case_checks[5]), .finished(case_finished[5]));

    keesar_cal_case #(.NAME("P code clamped at +7"), .ERROR_P(-1.2), .ERROR_N(0.35),
                      .EXPECT_P(7), .EXPECT_N(0))
        p_high (.CLK, .failures(case_failures[6]), .unknown_outputs(case_unknown[6]),
                .checks(case_checks[6]), .finished(case_finished[6]));

    keesar_cal_case #(.NAME("P code clamped at +7, target on a half code"), .ERROR_P(-1.2),
                      .ERROR_N(0.3), .EXPECT_P(7), .EXPECT_N(1))
        p_high_half_code (.CLK, .failures(case_failures[7]), .unknown_outputs(case_unknown[7]),
                          .checks(case_checks[7]), .finished(case_finished[7]));

    keesar_cal_case #(.NAME("noisy comparator, 0.1 LSB rms, seed 1"), .ERROR_P(0.327),
                      .ERROR_N(-0.240), .NOISE_MILLI_LSB(100), .SEED(1), .EXPECT_P(-3),
                      .EXPECT_N(2))
        noisy (.CLK, .failures(case_failures[8]), .unknown_outputs(case_unknown[8]),
               .checks(case_checks[8]), .finished(case_finished[8]));

    keesar_cal_case #(.NAME("one frame a side and polarity, K = 1"), .ERROR_P(0.327),
                      .ERROR_N(-0.240), .K(1), .EXPECT_P(-3), .EXPECT_N(2))
        single_frames (.CLK, .failures(case_failures[9]), .unknown_outputs(case_unknown[9]),
                       .checks(case_checks[9]), .finished(case_finished[9]));

    keesar_cal_case #(.NAME("comparator offset +7.5 LSB, K = 1"), .ERROR_P(0.327),
                      .ERROR_N(-0.240), .OFFSET_LSB(7.5), .K(1), .EXPECT_P(-3), .EXPECT_N(2))
        single_frames_offset (.CLK, .failures(case_failures[10]),
                              .unknown_outputs(case_unknown[10]), .checks(case_checks[10]),
                              .finished(case_finished[10]));

    keesar_cal_case #(.NAME("both codes clamped at +7, target clamped at 14"), .ERROR_P(-1.05),
                      .ERROR_N(-1.05), .EXPECT_P(7), .EXPECT_N(7))
        both_high (.CLK, .failures(case_failures[11]), .unknown_outputs(case_unknown[11]),
                   .checks(case_checks[11]), .finished(case_finished[11]));

    keesar_cal_case #(.NAME("equal residues above the target, P steps"), .ERROR_P(0.0625),
                      .ERROR_N(0.0625), .OFFSET_LSB(0.03125), .EXPECT_P(-1), .EXPECT_N(0))
        tie_above (.CLK, .failures(case_failures[12]), .unknown_outputs(case_unknown[12]),
                   .checks(case_checks[12]), .finished(case_finished[12]));

    keesar_cal_case #(.NAME("equal residues below the target, P steps"), .ERROR_P(-0.15625),
                      .ERROR_N(-0.15625), .EXPECT_P(2), .EXPECT_N(1))
        tie_below (.CLK, .failures(case_failures[13]), .unknown_outputs(case_unknown[13]),
                   .checks(case_checks[13]), .finished(case_finished[13]));

    // one count of each kind, summed over every model
    task automatic summary();
        for (int index = 0; index < CAL_CASES; index++) begin
            checks++;
            if (case_finished[index] !== 1'b1)
                fail($sformatf("calibration case %0d did not finish", index));
            failures += case_failures[index];
            unknown_outputs += case_unknown[index];
            checks += case_checks[index];
        end
        $display("checks: %0d, codes checked: %0d, rising edges: %0d", checks, codes_checked,
                 rising_edges);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    endtask

    // Cases
    initial begin
        set_level(94.5);
        #0.5 RST_N = 1'b0;
        #(RESET_RELEASE - 0.5) RST_N = 1'b1;
        expect_restart("first conversion after reset", RESET_RELEASE, 94.5, 94);

        // codes over every region, trims at zero
        convert(-288.5, 0, 0, 1, 288);
        convert(479.5, 0, 0, 0, 479);
        convert(-0.5, 0, 0, 1, 0);
        convert(0.5, 0, 0, 0, 0);
        convert(-479.5, 0, 0, 1, 479);
        convert(10.5, 0, 0, 0, 10);
        convert(-94.5, 0, 0, 1, 94);
        convert(1.5, 0, 0, 0, 1);
        convert(-1.5, 0, 0, 1, 1);
        convert(2.5, 0, 0, 0, 2);
        convert(-2.5, 0, 0, 1, 2);
        convert(170.5, 0, 0, 0, 170);
        convert(-170.5, 0, 0, 1, 170);
        convert(341.5, 0, 0, 0, 341);
        convert(-341.5, 0, 0, 1, 341);
        convert(255.5, 0, 0, 0, 255);
        convert(-255.5, 0, 0, 1, 255);
        convert(256.5, 0, 0, 0, 256);
        convert(-256.5, 0, 0, 1, 256);
        convert(100.25, 0, 0, 0, 100);
        convert(-100.75, 0, 0, 1, 100);
        convert(510.5, 0, 0, 0, 510);
        convert(-510.5, 0, 0, 1, 510);

        // over-range saturates at 511
        convert(511.5, 0, 0, 0, 511);
        convert(-511.5, 0, 0, 1, 511);
        convert(530.0, 0, 0, 0, 511);
        convert(-530.0, 0, 0, 1, 511);
        convert(600.0, 0, 0, 0, 511);
        convert(-600.0, 0, 0, 1, 511);

        // trim words: -8 on one array moves a mid-bin level one code out, and smaller words move
        // levels near a threshold, with each bit of each array set at least once
        convert(10.5, -8, 0, 0, 11);
        convert(10.5, 0, -8, 0, 11);
        convert(-10.5, -8, 0, 1, 11);
        convert(-10.5, 0, -8, 1, 11);
        convert(10.95, 0, 0, 0, 10);
        convert(10.95, -1, 0, 0, 11);
        convert(11.05, 0, 1, 0, 10);
        convert(-11.05, 1, 0, 1, 10);
        convert(10.3, 4, 0, 0, 9);
        convert(-10.2, 0, 2, 1, 9);
        convert(-10.2, 2, 0, 1, 9);
        convert(-10.3, 0, 4, 1, 9);
        convert(10.8, -1, -1, 0, 11);
        convert(-10.6, -8, 4, 1, 11);
        convert(300.9, 7, 7, 0, 299);
        convert(-300.2, -8, -8, 1, 302);
        convert(0.5, 7, 0, 0, 0);
        convert(0.5, -8, -8, 0, 2);
        convert(530.0, -8, -8, 0, 511);
        convert(511.5, 7, 0, 0, 510);

        // trim words changed in mid-conversion
        trim_change(10.5, 0, 0, 0, 10, -8, 0, 11);
        trim_change(10.5, 1, -8, 0, 11, 0, 0, 10);
        trim_change(10.5, 2, 0, 0, 10, 0, -8, 11);
        trim_change(-10.5, 3, 0, 0, 10, -8, 0, 11);
        trim_change(-10.5, 4, 0, -8, 11, 0, 0, 10);
        trim_change(10.5, 5, 0, -8, 11, 0, 0, 10);
        trim_change(-10.5, 8, 0, 0, 10, 0, -8, 11);
        trim_change(-10.5, 12, -8, 0, 11, 0, 0, 10);
        trim_change(10.5, 14, 0, 0, 10, -8, 0, 11);
        trim_change(10.5, 15, -8, 0, 11, 0, 0, 10);
        TRIMP = 4'd0;
        TRIMN = 4'd0;

        // EN low in every cycle: short in the high phase, short across a strobe, and long
        for (int when = 0; when < 16; when++) begin
            drop_case(1'b0, when, 12.0, 3.0);
            drop_case(1'b0, when, 43.0, 4.0);
            drop_case(1'b0, when, 20.0, 150.0);
        end

        // EN low for 20 ns and for over five clocks from mid-conversion
        drop_case(1'b0, 6, 15.0, 20.0);
        drop_case(1'b0, 6, 15.0, 340.0);

        // EN low again in the idle frame after a release
        for (int edges = 1; edges <= 3; edges++)
            idle_frame_case(edges);

        // EN pulses anywhere from two cycles before a conversion to the end of its frame
        for (int width = 0; width < 3; width++)
            for (int step = 0; step < 22; step++)
                sweep_case(1.3 + 51.1 * step, width == 0 ? 1.0 : width == 1 ? 20.0 : 200.0);

        // RST_N in mid-conversion, in the DONE cycle, across edges, and inside EN low
        drop_case(1'b1, 6, 15.0, 20.0);
        drop_case(1'b1, 7, 20.0, 20.0);
        drop_case(1'b1, 13, 10.0, 5.0);
        drop_case(1'b1, 2, 40.0, 200.0);
        drop_case(1'b1, 0, 5.0, 1.0);
        reset_in_enable_case();

        // calibration: a whole one, CAL falling, EN and RST_N low, and the conversions after
        calibration_case();
        calibration_drop_case(5, 6);
        calibration_drop_case(4 * K, 14);
        calibration_enable_case(6, 9);
        calibration_enable_case(4 * K, 10);
        calibration_clear_case(1'b0, 3, 5);
        calibration_clear_case(1'b1, 9, 4);
        calibration_clear_case(1'b1, 4 * K, 7);

        // free running again
        convert(94.5, 0, 0, 0, 94);
        convert(-94.5, 0, 0, 1, 94);

        checks++;
        if (mag_set[0] !== 9'h1ff || mag_clear[0] !== 9'h1ff || mag_set[1] !== 9'h1ff
            || mag_clear[1] !== 9'h1ff)
            fail("some MAG bit was not seen both set and clear for each sign");
        summary();
    end

endmodule
