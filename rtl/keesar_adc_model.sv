// Behavioural model of the KEESAR macro, for integrators and for the logic testbench.
// It runs the SAR logic (keesar_sar) on an ideal pair of capacitor arrays. Both inputs are held
// as SAMPE falls, each top plate follows from the charge its switched bottom plates put on it,
// and the comparator decides on every STROBE rise. Weights, references and the comparator
// offset are parameters, so mismatch and offset cases can be run without SPICE.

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
    parameter real BIAS_RECOVERY_NS = 170.0
) (
    // Icarus takes real ports, so the two inputs are plain voltages in volts
    input  real        VINP,
    input  real        VINN,
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    input  logic [3:0] TRIMP,
    input  logic [3:0] TRIMN,
    output logic       SIGN,
    output logic [8:0] MAG,
    output logic       DONE
);

    localparam real LSB = 2.0 * VREF / 1024.0;
    localparam real C_TOTAL = C8 + C7 + C6 + C5 + C4 + C3 + C2 + C1 + C0;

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

    real held_p = VCM;
    real held_n = VCM;
    real bias_rise = 0.0;

    keesar_sar sar (.*);

    // Sampling
    always @(negedge SAMPE) begin
        held_p = VINP;
        held_n = VINN;
    end

    // Array
    function automatic real weight(input integer index);
        case (index)
            8:       return C8;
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
    // from its sampled voltage, weighted by its share of the array. The trim caps reach the top
    // plate through a series cap, so they carry their effective weight and add no load.
    function automatic real top(input logic [8:0] up, input logic [8:0] down,
                                input logic [3:0] trim_up, input logic [3:0] trim_down,
                                input real sampled);
        real charge;
        charge = 0.0;
        for (int k = 0; k < 9; k++)
            charge += weight(k) * (plate(up[k], down[k], sampled) - sampled);
        for (int k = 0; k < 4; k++)
            charge += TRIM_STEP * 2.0 ** k * (plate(trim_up[k], trim_down[k], VCM) - VCM);
        return VCM + charge / C_TOTAL;
    endfunction

    // Comparator
    // The latch holds its decision between strobes. A strobe with the bias off or still
    // recovering, or with an unknown plate control, decides X, so such a slip reaches the code.
    // Unknown controls are found by XOR reduction, because $isunknown of a concatenation wider
    // than 32 bits reads 1 in Icarus 13.
    always @(posedge BIASEN)
        bias_rise = $realtime;

    always @(posedge STROBE) begin
        if (BIASEN !== 1'b1 || $realtime - bias_rise < BIAS_RECOVERY_NS
            || ^{UPP, DNP, UPN, DNN, TUPP, TDNP, TUPN, TDNN} === 1'bx)
            DEC <= 1'bx;
        else
            DEC <= top(UPP, DNP, TUPP, TDNP, held_p) - top(UPN, DNN, TUPN, TDNN, held_n)
                   > OFFSET_LSB * LSB;
    end

endmodule
