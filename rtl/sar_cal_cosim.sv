// d_cosim wrapper: vlnggen reorders ports, so the logic sees one input and one output vector.
`timescale 1ns/1ps

module sar_cal_cosim (
    input  logic [3:0] digital_in,   // {bias_ok, cmp, en, clk}
    output logic [8:0] digital_out   // {done, cmp_en, tie, code[5:0]}
);

    sar_cal core (
        .clk     (digital_in[0]),
        .en      (digital_in[1]),
        .cmp     (digital_in[2]),
        .bias_ok (digital_in[3]),
        .code    (digital_out[5:0]),
        .tie     (digital_out[6]),
        .cmp_en  (digital_out[7]),
        .done    (digital_out[8])
    );

endmodule
