`timescale 1ns/1ps
// Self-checking bench of the SAR logic around the behavioural pixel
module kaudet_sar_tb;

    localparam realtime FRAME_NS     = 100_000.0;
    localparam realtime DONE_MAX_NS  = 701_000.0;
    localparam int      DONE_EDGE    = 7;
    localparam int      HOLD_FRAMES  = 4;
    localparam int      REPORT_LIMIT = 40;

    logic       rst_n;
    logic       clk, sclk, cmp;
    logic [5:0] sp, sn, code;
    logic       done, sat;

    kaudet_sar dut (
        .rst_n(rst_n), .sclk(sclk), .cmp(cmp),
        .sp(sp), .sn(sn), .done(done), .sat(sat), .code(code)
    );

    kaudet_pixel_model pixel (.sp(sp), .sn(sn), .clk(clk), .sclk(sclk), .cmp(cmp));

    int      failures = 0;
    int      checks   = 0;
    int      searches = 0;
    int      edges    = 0;       // SCLK rising edges since the last release
    realtime t_release = 0.0;
    realtime t_edge_done = 0.0;
    logic [5:0] code_at_done;
    string   context_text = "start";

    task automatic fail(input string message);
        failures++;
        if (failures <= REPORT_LIMIT)
            $display("FAIL at %0.3f us (%s): %s", $realtime / 1000.0, context_text, message);
    endtask

    task automatic check(input bit ok, input string message);
        checks++;
        if (!ok) fail(message);
    endtask

    // ---- monitors ----

    // both arrays on at once would fight at INN
    always @(sp or sn)
        if (sp !== 6'd0 && sn !== 6'd0)
            fail($sformatf("both arrays on, sp %b sn %b", sp, sn));

    // every output low as soon as RST_N falls, and while it stays low
    always @(negedge rst_n) begin
        edges = 0;
        #0.001;
        check({sp, sn, done, sat, code} === 20'd0,
              $sformatf("outputs not cleared by RST_N: sp %b sn %b done %b sat %b code %b",
                        sp, sn, done, sat, code));
    end
    // sampled 1 ps after a change, once the reset's own updates have all landed
    always @(sp or sn or done or sat or code) begin
        #0.001;
        if (rst_n === 1'b0 && {sp, sn, done, sat, code} !== 20'd0)
            fail("an output moved while RST_N was low");
    end

    always @(posedge rst_n) begin
        edges = 0;
        t_release = $realtime;
    end

    // each SCLK edge after release, checked once the logic has moved
    always @(posedge sclk) begin
        if (rst_n === 1'b1) begin
            edges++;
            if (edges == DONE_EDGE) t_edge_done = $realtime;
            #1;
            if (rst_n === 1'b1) check_edge(edges);
        end
    end

    task automatic check_edge(input int edge_number);
        if (edge_number <= 1)
            check(sp === 6'd0 && sn === 6'd0,
                  $sformatf("DAC on at edge %0d, before the sign frame", edge_number));
        else
            check((sp !== 6'd0) != (sn !== 6'd0),
                  $sformatf("not exactly one array on at edge %0d: sp %b sn %b",
                            edge_number, sp, sn));
        if (edge_number < DONE_EDGE)
            check(done === 1'b0, $sformatf("DONE high at edge %0d", edge_number));
        else
            check(done === 1'b1, $sformatf("DONE low at edge %0d", edge_number));
        if (edge_number == DONE_EDGE) code_at_done = code;
        if (edge_number > DONE_EDGE)
            check(code === code_at_done && done === 1'b1,
                  $sformatf("code moved after DONE: %b, was %b", code, code_at_done));
    endtask

    // DONE rises at the 7th edge and nowhere else
    always @(posedge done) begin
        check(rst_n === 1'b1 && edges == DONE_EDGE && $realtime == t_edge_done,
              $sformatf("DONE rose after %0d edges", edges));
        check($realtime - t_release <= DONE_MAX_NS,
              $sformatf("DONE %0.3f us after release", ($realtime - t_release) / 1000.0));
    end

    // ---- the bin that a dark current belongs to ----

    // Sign 1 sources current, and the magnitude is floor(|I| / LSB) up to 31. A current on a
    // bin edge is decided by the comparator's tie, so the sweep keeps off the edges.
    function automatic logic [5:0] expected_code(input real dark_pa);
        real magnitude_lsb;
        int  magnitude;
        magnitude_lsb = (dark_pa < 0.0 ? -dark_pa : dark_pa) / pixel.lsb_pa;
        magnitude = (magnitude_lsb >= 31.0) ? 31 : $floor(magnitude_lsb);
        return {dark_pa > 0.0, magnitude[4:0]};
    endfunction

    // ---- stimulus ----

    task automatic enter_reset(input real dark_pa);
        rst_n = 1'b0;
        pixel.set_dark(dark_pa);
    endtask

    // release RST_N at phase_ns after a CLK rising edge
    task automatic release_at(input realtime phase_ns);
        @(posedge clk);
        #(phase_ns);
        rst_n = 1'b1;
    endtask

    // wait for edge number edge_number after release, with a time-out
    task automatic wait_edges(input int edge_number);
        fork
            wait (rst_n === 1'b1 && edges >= edge_number);
            #((edge_number + 2) * FRAME_NS);
        join_any
        disable fork;
        #2;
        check(edges >= edge_number, $sformatf("only %0d SCLK edges seen", edges));
    endtask

    task automatic check_result(input real dark_pa);
        logic [5:0] want;
        real residual_pa;
        want = expected_code(dark_pa);
        check(code === want, $sformatf("code %b, expected %b", code, want));
        check(sat === (want[4:0] == 5'd31), $sformatf("SAT %b with magnitude %0d", sat, code[4:0]));
        check(done === 1'b1, "DONE low at the end of the search");
        // {mag, half} in the sign's array only
        check(sp === (code[5] ? {code[4:0], 1'b1} : 6'd0) &&
              sn === (code[5] ? 6'd0 : {code[4:0], 1'b1}),
              $sformatf("switch lines sp %b sn %b do not carry code %b", sp, sn, code));
        // Within half an LSB up to the end of the last bin. Beyond it, what is left keeps
        // the dark current's sign.
        residual_pa = pixel.net_pa;
        if (dark_pa < 32.0 * pixel.lsb_pa && dark_pa > -32.0 * pixel.lsb_pa)
            check(residual_pa <= 0.5 * pixel.lsb_pa && residual_pa >= -0.5 * pixel.lsb_pa,
                  $sformatf("residual %0.2f pA outside the half LSB", residual_pa));
        else
            check(dark_pa > 0.0 ? residual_pa > 0.5 * pixel.lsb_pa
                                : residual_pa < -0.5 * pixel.lsb_pa,
                  $sformatf("residual %0.2f pA beyond the span, dark %0.2f pA",
                            residual_pa, dark_pa));
    endtask

    // one whole search and four frames of hold
    task automatic search(input real dark_pa, input realtime phase_ns);
        searches++;
        context_text = $sformatf("dark %0.3f pA, release %0.1f us after CLK rises, t_d %0.0f ns",
                                 dark_pa, phase_ns / 1000.0, pixel.t_d_ns);
        enter_reset(dark_pa);
        #(1000);
        release_at(phase_ns);
        wait_edges(DONE_EDGE);
        check_result(dark_pa);
        wait_edges(DONE_EDGE + HOLD_FRAMES);
        check_result(dark_pa);
    endtask

    // Release phases. Between CLK and SCLK, just after SCLK, mid-integration, and just
    // before CLK rises.
    function automatic realtime phase(input int index);
        case (index % 4)
            0: return pixel.t_d_ns / 2.0;
            1: return pixel.t_d_ns + 10.0;
            2: return 50_000.0;
            default: return FRAME_NS - 100.0;
        endcase
    endfunction

    // An RST_N pulse after edges_before SCLK edges of a search of dark_pa, ending before_ns
    // ahead of CLK's rising edge, then a whole search of dark_after_pa.
    task automatic reset_pulse(input real dark_pa, input real dark_after_pa,
                               input int edges_before, input realtime width_ns,
                               input realtime before_ns);
        searches++;
        context_text = $sformatf("RST_N pulse of %0.0f ns, %0.0f ns before CLK rises, after %0d edges, dark %0.1f then %0.1f pA, t_d %0.0f ns",
                                 width_ns, before_ns, edges_before, dark_pa, dark_after_pa,
                                 pixel.t_d_ns);
        enter_reset(dark_pa);
        #(1000);
        release_at(50_000.0);
        wait_edges(edges_before);
        @(posedge clk);
        #(FRAME_NS - before_ns - width_ns);
        rst_n = 1'b0;
        pixel.set_dark(dark_after_pa);
        #(width_ns / 2.0);
        check({sp, sn, done, sat, code} === 20'd0, "outputs not low inside the RST_N pulse");
        #(width_ns / 2.0);
        rst_n = 1'b1;
        wait_edges(DONE_EDGE);
        check_result(dark_after_pa);
        wait_edges(DONE_EDGE + 1);
        check_result(dark_after_pa);
    endtask

    initial begin
        real lsb;
        rst_n = 1'b0;
        lsb = pixel.lsb_pa;

        // the span and beyond, both signs, zero
        pixel.t_d_ns = 500.0;
        for (int n = -170; n <= 170; n++)
            search((n * 0.25 + 0.125) * lsb, phase(n + 170));
        search(0.0, phase(0));
        search(0.0, phase(3));

        // both sides of every bin edge
        for (int m = 1; m <= 32; m++) begin
            search((m - 0.02) * lsb, phase(m));
            search((m + 0.02) * lsb, phase(m + 1));
            search(-(m - 0.02) * lsb, phase(m + 2));
            search(-(m + 0.02) * lsb, phase(m + 3));
        end

        // far beyond the span
        search(200.0 * lsb, phase(1));
        search(-200.0 * lsb, phase(2));
        search(1.0e4 * lsb, phase(3));
        search(-1.0e4 * lsb, phase(0));

        // the ends of the t_d range
        for (int k = 0; k < 2; k++) begin
            pixel.t_d_ns = (k == 0) ? 200.0 : 1000.0;
            for (int n = 0; n < 8; n++) begin
                search((n * 9.0 - 31.7) * lsb, phase(n));
                search((31.4 - n * 8.3) * lsb, phase(n + 1));
            end
        end
        pixel.t_d_ns = 500.0;

        // Reset mid-search after each edge, and after DONE, into a dark current of the
        // other sign, so that any state left over shows in the code.
        for (int k = 1; k <= DONE_EDGE + 1; k++) begin
            reset_pulse(17.3 * lsb, -9.6 * lsb, k, 5000.0, 50_000.0);
            reset_pulse(-22.8 * lsb, 4.4 * lsb, k, 5000.0, 50_000.0);
        end

        // Short RST_N pulses just before CLK rises, mid-search and after DONE. Both
        // polarities, and the same polarity again as in the pixel bench.
        for (int k = 2; k <= DONE_EDGE + 1; k++) begin
            reset_pulse(12.6 * lsb, 12.6 * lsb, k, 50.0, 100.0);
            reset_pulse(-7.2 * lsb, 25.9 * lsb, k, 2.0, 20.0);
        end
        for (int k = 0; k < 2; k++) begin
            pixel.t_d_ns = (k == 0) ? 200.0 : 1000.0;
            reset_pulse(3.7 * lsb, -30.2 * lsb, 4, 50.0, 100.0);
            reset_pulse(-3.7 * lsb, -3.7 * lsb, DONE_EDGE + 1, 2.0, 20.0);
        end

        $display("logic bench: %0d searches, %0d checks", searches, checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
