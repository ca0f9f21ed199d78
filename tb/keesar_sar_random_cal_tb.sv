// keesar_sar through calibrations whose decisions are drawn at random, for the model's rule

`timescale 1ns / 1ps

module keesar_sar_random_cal_tb #(
    parameter int K = 4,
    parameter integer SEED = 1,
    parameter integer CALIBRATIONS = 200
);

    logic       CLK = 1'b0;
    logic       RST_N = 1'b0;
    logic       EN = 1'b0;
    logic       CAL = 1'b1;
    logic       DEC = 1'b0;
    logic [3:0] TRIMP = '0;
    logic [3:0] TRIMN = '0;
    logic       BIASEN, SAMP, SAMPE, STROBE, SIGN, DONE, CAL_DONE;
    logic [8:0] UPP, DNP, UPN, DNN, MAG;
    logic [3:0] TUPP, TDNP, TUPN, TDNN;
    integer     seed = SEED;
    integer     calibrations = 0;

    keesar_sar #(.K(K)) sar (.*);

    always #31.25 CLK = ~CLK;

    initial begin
        #100;
        RST_N = 1'b1;
        EN = 1'b1;
    end

    always @(negedge CLK)
        DEC <= $random(seed);

    // Each decision the logic captures, with the frame's result once the last is in, then the
    // codes. Lines: "decision FRAME CYCLE DEC", "result FRAME R", "codes TRIMP TRIMN".
    always @(posedge CLK) begin
        if (sar.calibrating && sar.frame < 4 * K && sar.cycle >= 3 && sar.cycle <= 11)
            $display("decision %0d %0d %0d", sar.frame, sar.cycle, DEC);
        if (sar.calibrating && sar.frame < 4 * K && sar.cycle == 11)
            $display("result %0d %0d", sar.frame, sar.result);
        if (CAL_DONE) begin
            $display("codes %0d %0d", $signed(MAG[7:4]), $signed(MAG[3:0]));
            calibrations++;
            if (calibrations == CALIBRATIONS)
                $finish;
        end
    end

endmodule
