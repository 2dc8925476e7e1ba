`timescale 1ns/1ps
// Behavioural integrator, DAC and comparator around the SAR logic
module kaudet_pixel_model (
    input  logic [5:0] sp,     // {mag, half} of the pMOS source array
    input  logic [5:0] sn,     // {mag, half} of the nMOS sink array
    output logic       clk,
    output logic       sclk,
    output logic       cmp
);

    localparam realtime FRAME_NS = 100_000.0;
    localparam realtime HIGH_NS  = 10_000.0;
    localparam realtime START_NS = 20_000.0;   // first CLK rising edge
    localparam realtime CMP_NS   = 20.0;       // comparator decision and latch

    real     lsb_pa  = 25.0;
    real     cf_ff   = 100.0;
    real     t_d_ns  = 500.0;
    // Current drawn out of INN. A positive one makes OUT rise and needs the source array
    // (sign 1), as a positive offset across the detector does.
    real     dark_pa = 0.0;

    real     charge_pa_ns;   // charge drawn out of INN since PHI_R fell
    real     net_pa;         // current drawn out of INN now
    realtime t_last;
    logic    phi_r;
    logic    decision;

    initial begin
        clk          = 1'b0;
        sclk         = 1'b0;
        phi_r        = 1'b1;
        cmp          = 1'b0;
        charge_pa_ns = 0.0;
        net_pa       = 0.0;
        t_last       = 0.0;
    end

    function automatic real array_pa(input logic [5:0] lines);
        return (lines[5:1] + 0.5 * lines[0]) * lsb_pa;
    endfunction

    // charge since the last event
    task automatic accumulate();
        if (!phi_r)
            charge_pa_ns += net_pa * ($realtime - t_last);
        t_last = $realtime;
    endtask

    task automatic update_current();
        accumulate();
        net_pa = dark_pa - array_pa(sp) + array_pa(sn);
    endtask

    task automatic set_dark(input real pa);
        dark_pa = pa;
        update_current();
    endtask

    function automatic real out_mv();
        return charge_pa_ns * 1e-21 / (cf_ff * 1e-15) * 1e3;
    endfunction

    // 100 us frames, CLK high 10 us
    initial begin
        #(START_NS);
        forever begin
            clk = 1'b1;
            #(HIGH_NS);
            clk = 1'b0;
            #(FRAME_NS - HIGH_NS);
        end
    end

    // PHI_R and SCLK are CLK delayed by t_d. We integrate while PHI_R is low, so the code
    // that SCLK sets lands inside the reset phase, as in the pixel.
    always @(posedge clk) begin
        #(t_d_ns);
        update_current();
        phi_r = 1'b1;
        charge_pa_ns = 0.0;
        sclk = 1'b1;
    end
    always @(negedge clk) begin
        #(t_d_ns);
        update_current();
        phi_r = 1'b0;
        charge_pa_ns = 0.0;
        sclk = 1'b0;
    end

    // comparator at CLK rising, held by its latch
    always @(posedge clk) begin
        update_current();
        decision = (out_mv() > 0.0);
        #(CMP_NS);
        cmp = decision;
    end

    always @(sp or sn) update_current();

endmodule
