// Power-up offset calibration of the Lugtec summer by successive approximation.
// While en or bias_ok is low every flop is held in reset; the reset is released on a clock
// edge through a two-flop synchroniser. The search then ties both summer inputs to VCM, lets
// the chain settle for 8 cycles at mid code and tests the six trim bits MSB first, two cycles
// each, keeping a bit when the comparator says VOUT is still above VCM. The final code holds
// for one more cycle in tie, then the sensor is released and done is raised.
`timescale 1ns/1ps

module sar_cal (
    input  logic       clk,
    input  logic       en,
    input  logic       bias_ok,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       tie,
    output logic       cmp_en,
    output logic       done
);

    localparam int SETTLE_CYCLES = 8;
    localparam logic [5:0] MID_CODE = 6'd32;

    typedef enum logic [1:0] {SETTLE, TRIAL, FINAL, RELEASED} state_t;

    // reset: asserted at once, released on a clock edge
    logic arst_n;
    logic [1:0] sync;
    logic rst_n;

    assign arst_n = en & bias_ok;

    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) sync <= 2'b00;
        else         sync <= {sync[0], 1'b1};
    end

    assign rst_n = sync[1];

    // sequencer
    state_t state;
    logic [2:0] count;
    logic [2:0] bit_index;
    logic second_cycle;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= SETTLE;
            count        <= '0;
            bit_index    <= 3'd5;
            second_cycle <= 1'b0;
            code         <= MID_CODE;
            tie          <= 1'b0;
            cmp_en       <= 1'b0;
            done         <= 1'b0;
        end else begin
            unique case (state)
                SETTLE: begin
                    tie    <= 1'b1;
                    cmp_en <= 1'b1;
                    count  <= count + 3'd1;
                    if (count == 3'(SETTLE_CYCLES - 1)) state <= TRIAL;
                end

                // The comparator fires on the falling edge of the second cycle, so cmp is
                // read here one full cycle after that edge and the next bit goes on at once.
                TRIAL: begin
                    second_cycle <= ~second_cycle;
                    if (second_cycle) begin
                        code[bit_index] <= cmp;
                        if (bit_index == 3'd0) begin
                            state <= FINAL;
                        end else begin
                            code[bit_index - 3'd1] <= 1'b1;
                            bit_index <= bit_index - 3'd1;
                        end
                    end
                end

                FINAL: begin
                    state  <= RELEASED;
                    tie    <= 1'b0;
                    cmp_en <= 1'b0;
                    done   <= 1'b1;
                end

                RELEASED: ;
            endcase
        end
    end

endmodule
