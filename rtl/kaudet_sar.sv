`timescale 1ns/1ps
// kaudet_sar: start-up search of the KAUDET dark-current DAC code.
//
// After rst_n is released and one SCLK edge has armed the search, the module takes one
// comparator decision per SCLK rising edge and sets a sign-magnitude code, the sign from a
// frame integrated with the DAC off and then the five magnitude bits from the top down. At
// the last decision it turns the half-LSB cell on and raises done, and the code holds until
// rst_n falls again (doc/design-notes.md).
// The simulation view maps the ports by declaration order, so keep that order.
module kaudet_sar (
    input  logic       rst_n,   // asynchronous reset, active low
    input  logic       sclk,    // logic clock, CLK delayed by t_d
    input  logic       cmp,     // comparator decision, 1 = OUT above VREF
    output logic [5:0] sp,      // {mag, half} to the pMOS source array when sign = 1
    output logic [5:0] sn,      // {mag, half} to the nMOS sink array when sign = 0
    output logic       done,    // search finished, code final
    output logic       sat,     // magnitude at 31, beyond the span
    output logic [5:0] code     // {sign, mag}
);

    typedef enum logic [1:0] {
        IDLE   = 2'd0,   // released, waiting for the arming edge
        ARMED  = 2'd1,   // next edge takes the sign
        SEARCH = 2'd2,   // magnitude bits, one per edge
        HOLD   = 2'd3    // done: code holds
    } state_t;

    // Binary as written, so that IDLE to ARMED flips one flop. Synthesis had re-encoded it
    // one-hot, where a release of rst_n inside an SCLK edge's recovery window could leave no
    // state flop set and the search stuck until the next reset (doc/design_review.rst, F17).
    (* fsm_encoding = "none" *)
    state_t     state;
    logic       sign;
    logic [4:0] mag;      // magnitude, trial bit included
    logic [4:0] trial;    // one-hot: the bit under test
    logic       half;     // half-LSB cell, on once the search ends
    logic       on;       // DAC steering enabled (after the sign decision)

    logic       keep;
    logic [4:0] mag_dec;  // magnitude after this edge's decision
    assign keep    = (cmp == sign);
    assign mag_dec = keep ? mag : (mag & ~trial);

    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            sign  <= 1'b0;
            mag   <= 5'd0;
            trial <= 5'd0;
            half  <= 1'b0;
            on    <= 1'b0;
            done  <= 1'b0;
            sat   <= 1'b0;
        end else begin
            case (state)
                IDLE: state <= ARMED;
                ARMED: begin
                    sign  <= cmp;
                    mag   <= 5'b10000;
                    trial <= 5'b10000;
                    on    <= 1'b1;
                    state <= SEARCH;
                end
                SEARCH: begin
                    if (trial[0]) begin
                        // last magnitude decision: half cell on, search done
                        mag   <= mag_dec;
                        trial <= 5'd0;
                        half  <= 1'b1;
                        done  <= 1'b1;
                        sat   <= (mag_dec == 5'd31);
                        state <= HOLD;
                    end else begin
                        mag   <= mag_dec | (trial >> 1);
                        trial <= trial >> 1;
                    end
                end
                default: ;  // HOLD until rst_n falls
            endcase
        end
    end

    // only the sign's array to INN, none before the sign
    assign sp   = (on &&  sign) ? {mag, half} : 6'd0;
    assign sn   = (on && !sign) ? {mag, half} : 6'd0;
    assign code = {sign, mag};

endmodule
