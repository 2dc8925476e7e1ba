`timescale 1ns/1ps
// Reset test of the SAR logic with unknown inputs and history
module kaudet_sar_reset_tb;

    localparam realtime HALF_NS      = 50.0;
    localparam int      REPORT_LIMIT = 40;

    logic       rst_n, sclk, cmp;
    logic [5:0] sp, sn, code;
    logic       done, sat;

    kaudet_sar dut (
        .rst_n(rst_n), .sclk(sclk), .cmp(cmp),
        .sp(sp), .sn(sn), .done(done), .sat(sat), .code(code)
    );

    int    unknown_outputs = 0;
    int    samples = 0;
    string case_text = "start";

    // one count for each output port that holds an X or Z bit
    task automatic sample(input string where);
        string names [5] = '{"sp", "sn", "done", "sat", "code"};
        logic [5:0] values [5];
        #1;
        values = '{sp, sn, {5'd0, done}, {5'd0, sat}, code};
        samples++;
        for (int i = 0; i < 5; i++) begin
            if ($isunknown(values[i])) begin
                unknown_outputs++;
                if (unknown_outputs <= REPORT_LIMIT)
                    $display("UNKNOWN %s %b (%s, %s)", names[i], values[i], case_text, where);
            end
        end
    endtask

    task automatic edge_sclk(input logic level_after, input string where);
        #(HALF_NS);
        sclk = level_after;
        sample(where);
    endtask

    // full SCLK cycles with the given cmp, sampling after each edge
    task automatic clock(input int cycles, input logic cmp_value, input string where);
        for (int i = 0; i < cycles; i++) begin
            cmp = cmp_value;
            edge_sclk(1'b1, $sformatf("%s, edge %0d", where, i + 1));
            edge_sclk(1'b0, $sformatf("%s, edge %0d low", where, i + 1));
        end
    endtask

    // Unknown history. The logic is clocked with cmp unknown and RST_N at rst_level, so its
    // state is unknown when RST_N falls.
    task automatic spoil_state(input logic rst_level);
        rst_n = rst_level;
        for (int i = 0; i < 9; i++) begin
            cmp = 1'bx;
            #(HALF_NS) sclk = 1'b1;
            #(HALF_NS) sclk = 1'b0;
        end
        // sclk itself unknown too
        #(HALF_NS) sclk = 1'bx;
    endtask

    // RST_N falls from from_level and is held with SCLK and cmp unknown. After release cmp
    // is unknown only at the arming edge, where the logic ignores it.
    task automatic reset_case(input string name, input logic from_level, input logic sclk_level,
                              input logic [31:0] seed);
        logic [31:0] state;
        case_text = name;
        state = seed;
        rst_n = from_level;
        #(HALF_NS);
        rst_n = 1'b0;
        sample("RST_N just fell");
        // held low: SCLK toggles through unknown, cmp unknown
        sclk = sclk_level;
        cmp = 1'bx;
        sample("RST_N low, SCLK and cmp unknown");
        for (int i = 0; i < 3; i++) begin
            #(HALF_NS) sclk = 1'bx;
            sample("RST_N low, SCLK unknown");
            #(HALF_NS) sclk = 1'b1;
            sample("RST_N low, SCLK high");
            #(HALF_NS) sclk = 1'b0;
            sample("RST_N low, SCLK low");
        end
        // release: cmp still unknown at the arming edge
        #(HALF_NS) rst_n = 1'b1;
        sample("released");
        clock(1, 1'bx, "arming edge");
        // known decisions from the sign edge on, through DONE and the hold
        for (int i = 0; i < 9; i++) begin
            state = state * 32'd1103515245 + 32'd12345;
            clock(1, state[16], "search");
        end
    endtask

    initial begin
        rst_n = 1'bx;
        sclk = 1'bx;
        cmp = 1'bx;
        #(4 * HALF_NS);

        // power-up: nothing known before RST_N falls
        reset_case("power-up, RST_N from X", 1'bx, 1'bx, 32'd1);

        // unknown history with RST_N unknown, then RST_N from X, from Z, from 1
        spoil_state(1'bx);
        reset_case("clocked with RST_N unknown, RST_N from X", 1'bx, 1'b1, 32'd2);
        spoil_state(1'bx);
        reset_case("clocked with RST_N unknown, RST_N from Z", 1'bz, 1'b0, 32'd3);
        spoil_state(1'b1);
        reset_case("clocked with cmp unknown, RST_N from 1", 1'b1, 1'bx, 32'd4);
        spoil_state(1'bz);
        reset_case("clocked with RST_N floating, RST_N from 1", 1'b1, 1'b1, 32'd5);

        // mid-search with known inputs, then a reset while SCLK is unknown
        case_text = "mid-search";
        clock(3, 1'b1, "mid-search");
        sclk = 1'bx;
        reset_case("mid-search, SCLK unknown, RST_N from 1", 1'b1, 1'bx, 32'd6);

        $display("reset test: %0d samples", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
