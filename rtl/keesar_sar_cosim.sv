// d_cosim view of keesar_sar for Icarus
// The Icarus shim passes at most 32 bits a port and keeps the declaration order, so the
// outputs are split into four vectors. Bits are listed MSB first in the instance line.

`timescale 1ns / 1ps

module keesar_sar_cosim #(
    parameter int K = 4
) (
    input  logic [12:0] digital_in,
    output logic [21:0] sequence_p,
    output logic [17:0] plates_n,
    output logic [15:0] trims,
    output logic [11:0] code
);

    keesar_sar #(.K(K)) sar (
        .CLK     (digital_in[12]),
        .RST_N   (digital_in[11]),
        .EN      (digital_in[10]),
        .CAL     (digital_in[9]),
        .TRIMP   (digital_in[8:5]),
        .TRIMN   (digital_in[4:1]),
        .DEC     (digital_in[0]),
        .BIASEN  (sequence_p[21]),
        .SAMP    (sequence_p[20]),
        .SAMPE   (sequence_p[19]),
        .STROBE  (sequence_p[18]),
        .UPP     (sequence_p[17:9]),
        .DNP     (sequence_p[8:0]),
        .UPN     (plates_n[17:9]),
        .DNN     (plates_n[8:0]),
        .TUPP    (trims[15:12]),
        .TDNP    (trims[11:8]),
        .TUPN    (trims[7:4]),
        .TDNN    (trims[3:0]),
        .SIGN    (code[11]),
        .MAG     (code[10:2]),
        .DONE    (code[1]),
        .CAL_DONE(code[0])
    );

endmodule
