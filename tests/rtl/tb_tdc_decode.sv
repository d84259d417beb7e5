//------------------------------------------------------------------------------
// tb_tdc_decode.sv  Unit bench of the converter decode
//------------------------------------------------------------------------------
// Drives NCYC seeded random raw words into both orders of conrill_tdc_decode and prints, after each
// capture, the raw word and both decodes (tests/test_rtl_tdc_decode.py checks them).
`timescale 1ps/1fs

module tb_tdc_decode;
    logic clk = 0, rst_n = 0;
    logic [20:0] raw = '0;
    logic signed [10:0] y1o, y2o;
    logic sat1, sat2;
    logic [9:0] cal1, cal2, abs1, abs2;
    logic [6:0] cnt1, cnt2;
    logic signed [5:0] st1, st2;
    logic neg1, neg2;
    int ncyc, seed;

    conrill_tdc_decode #(.SECOND_ORDER(1'b0)) u1 (.clk(clk), .rst_n(rst_n), .raw(raw), .y(y1o), .sat(sat1),
                                                  .cal_steps(cal1), .y_cnt(cnt1), .y_st(st1), .y_neg(neg1),
                                                  .y_abs(abs1));
    conrill_tdc_decode #(.SECOND_ORDER(1'b1)) u2 (.clk(clk), .rst_n(rst_n), .raw(raw), .y(y2o), .sat(sat2),
                                                  .cal_steps(cal2), .y_cnt(cnt2), .y_st(st2), .y_neg(neg2),
                                                  .y_abs(abs2));

    always #2000 clk = ~clk;

    initial begin
        if (!$value$plusargs("ncyc=%d", ncyc)) ncyc = 300;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        repeat (2) @(posedge clk);
        @(negedge clk) rst_n = 1;
        repeat (ncyc) begin
            @(negedge clk) raw = 21'($urandom(seed));
            seed = seed + 1;
            @(posedge clk) #1;
            $display("W raw=%0d y1=%0d y2=%0d sat=%0d cal=%0d sat2=%0d cal2=%0d", raw, y1o, y2o, sat1, cal1,
                     sat2, cal2);
            $display("P cnt1=%0d st1=%0d neg1=%0d abs1=%0d cnt2=%0d st2=%0d neg2=%0d abs2=%0d", cnt1, st1,
                     neg1, abs1, cnt2, st2, neg2, abs2);
        end
        $finish;
    end
endmodule
