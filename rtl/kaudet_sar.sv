`timescale 1ns/1ps
// kaudet_sar: start-up successive-approximation search of the KAUDET dark-current DAC.
//
// Sign-magnitude code: sign (1 = pMOS source array, 0 = nMOS sink array), a 5-bit
// binary magnitude and a half-LSB cell. One decision per SCLK rising edge (SCLK is CLK
// delayed by t_d, so cmp holds the decision the comparator latched at the end of the
// integration that the edge closes).
//
//   release of rst_n  DAC off, nothing decided
//   edge 1            arms the search only: the frame it ends was partly integrated
//                     with the old code (second review)
//   edge 2            sign = cmp (that frame was integrated with the DAC off);
//                     trial magnitude 10000 in that polarity
//   edges 3..7        magnitude bits 4..0: keep the trial bit if cmp still equals sign,
//                     else clear it; set the next trial bit
//   edge 7            also: half cell on, done = 1, sat = 1 if the magnitude is 31
// Six decisions in all (at most eight allowed). The code holds until rst_n falls; rst_n
// low at any time, mid-search too, resets everything (DAC off, done = sat = 0).
//
// cmp = 1 means OUT > VREF: net current was drawn out of the integrator input, so the
// DAC must source it (sign 1). Keeping a bit while cmp == sign adds current in the same
// direction.
//
// Port order matters to the simulation view (ip/kaudet_logic.sp): d_cosim maps its input
// list to the inputs in declaration order, its output list to the outputs in declaration
// order, each vector most significant bit first.
module kaudet_sar (
    input  logic       rst_n,   // asynchronous reset, active low
    input  logic       sclk,    // logic clock: CLK delayed by t_d
    input  logic       cmp,     // comparator decision, 1 = OUT above VREF
    output logic [5:0] sp,      // {mag, half} to the pMOS source array when sign = 1
    output logic [5:0] sn,      // {mag, half} to the nMOS sink array when sign = 0
    output logic       done,    // search finished, code final
    output logic       sat,     // magnitude ended at 31: dark current beyond the span
    output logic [5:0] code     // {sign, mag}
);

    typedef enum logic [1:0] {
        IDLE   = 2'd0,   // released, waiting for the arming edge
        ARMED  = 2'd1,   // next edge takes the sign
        SEARCH = 2'd2,   // magnitude bits, one per edge
        HOLD   = 2'd3    // done: code holds
    } state_t;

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
                default: ;  // HOLD: the code holds until rst_n falls
            endcase
        end
    end

    // DAC switches: only the sign's array is steered to INN; all off before the sign.
    assign sp   = (on &&  sign) ? {mag, half} : 6'd0;
    assign sn   = (on && !sign) ? {mag, half} : 6'd0;
    assign code = {sign, mag};

endmodule
