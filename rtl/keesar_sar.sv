// SAR sequencer of KEESAR with VCM-based switching.
// A 16-cycle counter samples for cycles 0-2, takes the sign at the 3.5 strobe and then steers
// C8 ... C0 at edges 4 ... 12, each toward VREF on one side and VSS on the other by the last
// decision. The code is registered at edge 13 with DONE for one clock, and cycles 13-15 hold
// every plate at VCM. EN reaches the sequencer through a two-flop synchronizer that any EN-low
// pulse clears at once, and its output (BIASEN) both enables the comparator bias and releases
// the sequencer, which then runs a whole idle period with EN high before it starts at cycle 0.

`timescale 1ns / 1ps

module keesar_sar (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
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
    output logic       DONE
);

    // The sequencer waits in cycle 14 while disabled. Released by the second synchronizer edge,
    // it counts 15 and 0 on the next two, so cycle 0 comes at the fourth edge with EN high and
    // BIASEN has been high for two whole cycles when sampling starts.
    localparam logic [3:0] PARK = 4'd14;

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
            SAMP          <= upcoming <= 4'd2;
            sample_top    <= upcoming <= 4'd2 || upcoming >= 4'd13;
            strobe_window <= upcoming >= 4'd3 && upcoming <= 4'd12;
            trim_active   <= upcoming >= 4'd4 && upcoming <= 4'd12;
        end
    end

    // SAMPE falls at 2.5, half a clock before SAMP, so the sample is taken by the top plate
    // switch alone and its charge injection is the same for every code.
    always_ff @(negedge CLK or negedge enabled) begin
        if (!enabled)
            sample_top_late <= 1'b1;
        else
            sample_top_late <= cycle != 4'd2;
    end

    assign SAMPE = sample_top & sample_top_late;

    // Clock gating exception: STROBE is the low phase of CLK inside the window. The window
    // only changes just after a rising edge, while CLK is high, so the gate cannot glitch.
    // A cleared enable can cut a strobe short, but that conversion is dropped anyway.
    assign STROBE = strobe_window & ~CLK;

    // P-side plate drivers
    always_ff @(posedge CLK or negedge enabled) begin
        if (!enabled) begin
            UPP <= '0;
            DNP <= '0;
        end else if (upcoming <= 4'd2) begin
            UPP <= '1;
            DNP <= '1;
        end else if (upcoming == 4'd3 || upcoming >= 4'd13) begin
            UPP <= '0;
            DNP <= '0;
        end else begin
            UPP[4'd12 - upcoming] <= ~DEC;
            DNP[4'd12 - upcoming] <= DEC;
        end
    end

    // N side mirrors P, and BN0 leaves VCM only for sampling
    assign UPN = {DNP[8:1], SAMP};
    assign DNN = {UPP[8:1], SAMP};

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

    // Trim boxes follow their own C8, bit 3 against it
    assign c8_up   = trim_active & UPP[8];
    assign c8_down = trim_active & DNP[8];

    assign TUPP = {trim_p[3] & c8_down, trim_p[2:0] & {3{c8_up}}};
    assign TDNP = {trim_p[3] & c8_up,   trim_p[2:0] & {3{c8_down}}};
    assign TUPN = {trim_n[3] & c8_up,   trim_n[2:0] & {3{c8_down}}};
    assign TDNN = {trim_n[3] & c8_down, trim_n[2:0] & {3{c8_up}}};

    // Output code
    // DNP[8] holds the sign decision and DNP[k-1] the decision taken after C_k switched.
    // The code is held through EN low, so only RST_N clears it. Its load enable stays low for
    // two edges after RST_N rises, so the release needs no synchronizer.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            SIGN <= 1'b0;
            MAG  <= '0;
        end else if (enabled && cycle == 4'd12) begin
            SIGN <= DNP[8];
            MAG  <= {DNP[7:0] ~^ {8{DNP[8]}}, DEC ~^ DNP[8]};
        end
    end

    // DONE is cleared with the enable, so a dropped conversion never raises it. EN falling
    // during cycle 13 cuts DONE short after a complete code, and a reader that samples DONE on
    // rising edges never sees it, just as for a dropped conversion.
    always_ff @(posedge CLK or negedge enabled) begin
        if (!enabled)
            DONE <= 1'b0;
        else
            DONE <= cycle == 4'd12;
    end

endmodule
