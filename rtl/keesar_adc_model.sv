// Behavioural model of the KEESAR macro, for integrators and for the logic testbench.
// It runs the SAR logic (keesar_sar) on a pair of capacitor arrays. Every bottom plate's level
// is held as SAMPE falls (the input on the sampler, or the level its box gives), each top plate
// follows from the charge its switched bottom plates put on it, and the comparator decides on
// every STROBE rise. Weights, each array's C8 error, references, the comparator offset and its
// noise are parameters, so mismatch, offset and calibration cases can be run without SPICE.

`timescale 1ns / 1ps

module keesar_adc_model #(
    parameter real VREF = 1.2,
    parameter real VCM = 0.6,
    // array units, C8 down to C0
    parameter real C8 = 128.0,
    parameter real C7 = 64.0,
    parameter real C6 = 32.0,
    parameter real C5 = 16.0,
    parameter real C4 = 8.0,
    parameter real C3 = 4.0,
    parameter real C2 = 2.0,
    parameter real C1 = 1.0,
    parameter real C0 = 1.0,
    // trim bit 0 in array units, so 1/8 LSB
    parameter real TRIM_STEP = 0.125,
    parameter real OFFSET_LSB = 0.0,
    parameter real BIAS_RECOVERY_NS = 170.0,
    // each array's C8 error against C7 ... C0, in units
    parameter real ERROR_P = 0.0,
    parameter real ERROR_N = 0.0,
    // comparator noise, rms in 1/1000 LSB, and its seed
    parameter integer NOISE_MILLI_LSB = 0,
    parameter integer SEED = 1,
    parameter int K = 4
) (
    // Icarus takes real ports, so the two inputs are plain voltages in volts
    input  real        VINP,
    input  real        VINN,
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    input  logic       CAL,
    input  logic [3:0] TRIMP,
    input  logic [3:0] TRIMN,
    output logic       SIGN,
    output logic [8:0] MAG,
    output logic       DONE,
    output logic       CAL_DONE
);

    localparam real LSB = 2.0 * VREF / 1024.0;
    localparam real C_REST = C7 + C6 + C5 + C4 + C3 + C2 + C1 + C0;

    logic       DEC;
    logic       BIASEN;
    logic       SAMP;
    logic       SAMPE;
    logic       STROBE;
    logic [8:0] UPP;
    logic [8:0] DNP;
    logic [8:0] UPN;
    logic [8:0] DNN;
    logic [3:0] TUPP;
    logic [3:0] TDNP;
    logic [3:0] TUPN;
    logic [3:0] TDNN;

    real    held_p [0:8];
    real    held_n [0:8];
    real    held_trim_p [0:3];
    real    held_trim_n [0:3];
    real    bias_rise = 0.0;
    real    noise;
    integer seed = SEED;

    keesar_sar #(.K(K)) sar (.*);

    initial begin
        for (int k = 0; k < 9; k++) begin
            held_p[k] = VCM;
            held_n[k] = VCM;
        end
        for (int k = 0; k < 4; k++) begin
            held_trim_p[k] = VCM;
            held_trim_n[k] = VCM;
        end
    end

    // Sampling
    // A plate whose box is open holds its pin, any other the level its box gives it.
    always @(negedge SAMPE) begin
        for (int k = 0; k < 9; k++) begin
            held_p[k] = plate(UPP[k], DNP[k], VINP);
            held_n[k] = plate(UPN[k], DNN[k], VINN);
        end
        for (int k = 0; k < 4; k++) begin
            held_trim_p[k] = plate(TUPP[k], TDNP[k], VCM);
            held_trim_n[k] = plate(TUPN[k], TDNN[k], VCM);
        end
    end

    // Array
    function automatic real weight(input integer index, input real error);
        case (index)
            8:       return C8 + error;
            7:       return C7;
            6:       return C6;
            5:       return C5;
            4:       return C4;
            3:       return C3;
            2:       return C2;
            1:       return C1;
            default: return C0;
        endcase
    endfunction

    // With both controls high a box connects nothing, so its plate is on the sampler or
    // floats at the voltage it sampled. Trim plates sample VCM.
    function automatic real plate(input logic up, input logic down, input real sampled);
        case ({up, down})
            2'b10:   return VREF;
            2'b01:   return 0.0;
            2'b00:   return VCM;
            default: return sampled;
        endcase
    endfunction

    // The top plate floats from the SAMPE fall, so it moves from VCM by each bottom plate's step
    // from its held level, weighted by its share of the array. The trim caps reach the top
    // plate through a series cap, so they carry their effective weight and add no load.
    function automatic real top(input logic side_n);
        real charge, error, level, trim_level;
        charge = 0.0;
        error = side_n ? ERROR_N : ERROR_P;
        for (int k = 0; k < 9; k++) begin
            level = side_n ? held_n[k] : held_p[k];
            charge += weight(k, error) * (side_n ? plate(UPN[k], DNN[k], level)
                                                 : plate(UPP[k], DNP[k], level)) - weight(k, error) * level;
        end
        for (int k = 0; k < 4; k++) begin
            trim_level = side_n ? held_trim_n[k] : held_trim_p[k];
            charge += TRIM_STEP * 2.0 ** k * ((side_n ? plate(TUPN[k], TDNN[k], trim_level)
                                                      : plate(TUPP[k], TDNP[k], trim_level))
                                              - trim_level);
        end
        return VCM + charge / (C8 + error + C_REST);
    endfunction

    // Comparator
    // The latch holds its decision between strobes. A strobe with the bias off or still
    // recovering, or with an unknown plate control, decides X, so such a slip reaches the code.
    // Unknown controls are found by XOR reduction, because $isunknown of a concatenation wider
    // than 32 bits reads 1 in Icarus 13.
    always @(posedge BIASEN)
        bias_rise = $realtime;

    always @(posedge STROBE) begin
        noise = NOISE_MILLI_LSB > 0 ? $dist_normal(seed, 0, NOISE_MILLI_LSB) / 1000.0 * LSB : 0.0;
        if (BIASEN !== 1'b1 || $realtime - bias_rise < BIAS_RECOVERY_NS
            || ^{UPP, DNP, UPN, DNN, TUPP, TDNP, TUPN, TDNN} === 1'bx)
            DEC <= 1'bx;
        else
            DEC <= top(1'b0) - top(1'b1) + noise > OFFSET_LSB * LSB;
    end

endmodule
