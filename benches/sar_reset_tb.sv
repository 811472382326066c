// sar_cal from unknown flops: en high and bias_ok low at the start, then bias_ok raised
`timescale 1ns/1ps

module sar_reset_tb;

    localparam real PERIOD = 1000.0;

    logic clk = 1'b0;
    logic en = 1'b1;
    logic bias_ok = 1'b0;
    logic cmp = 1'b0;
    logic [5:0] code;
    logic tie, cmp_en, done;
    int unknowns = 0;

    sar_cal dut (.clk, .en, .bias_ok, .cmp, .code, .tie, .cmp_en, .done);

    always #(PERIOD / 2) clk = ~clk;

    task automatic count_unknowns(input string label);
        logic [8:0] outputs;
        int found;
        outputs = {done, cmp_en, tie, code};
        found = 0;
        foreach (outputs[bit_index])
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) found++;
        $display("%s: outputs %b, %0d unknown", label, outputs, found);
        unknowns += found;
    endtask

    initial begin
        #(5 * PERIOD + PERIOD / 4);
        count_unknowns("bias_ok low");
        bias_ok = 1'b1;
        #(5 * PERIOD);
        count_unknowns("bias_ok high");
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
