//------------------------------------------------------------------------------
// tb_pi.sv  Unit bench of conrill_pi: constant word, one line a cycle
//------------------------------------------------------------------------------
`timescale 1ps/1fs

module tb_pi;
    logic ckl = 1, rst_n = 0, en = 0, hold = 0, freeze = 0, gear = 0;
    logic        [6:0] y_cnt;                                   // y = +-(10 y_cnt + y_st)
    logic signed [5:0] y_st;
    logic              y_neg;
    logic [15:0] gain;
    logic signed [23:0] off;
    logic [7:0] fine;
    logic [20:0] integ;
    int y_v, gain_v, off_v, ncyc, hold_v, init_v, freeze_v, gear_v;

    conrill_pi dut (.ckl(ckl), .rst_n(rst_n), .en(en), .hold(hold), .freeze(freeze), .shift(1'b0),
                    .gear(gear), .jump(9'sd0), .y_cnt(y_cnt), .y_st(y_st), .y_neg(y_neg),
                    .gain(gain), .off(off), .fine_init(8'(init_v)),
                    .integ_init(8'(init_v)), .fine(fine), .integ(integ));

    always #2000 ckl = ~ckl;

    initial begin
        if (!$value$plusargs("y=%d", y_v)) y_v = 0;              // steps
        if (!$value$plusargs("gain=%d", gain_v)) gain_v = 320;   // Q4.12
        if (!$value$plusargs("off=%d", off_v)) off_v = 0;        // Q.10
        if (!$value$plusargs("ncyc=%d", ncyc)) ncyc = 64;
        if (!$value$plusargs("hold=%d", hold_v)) hold_v = 0;
        if (!$value$plusargs("init=%d", init_v)) init_v = 128;
        if (!$value$plusargs("freeze=%d", freeze_v)) freeze_v = 0;
        if (!$value$plusargs("gear=%d", gear_v)) gear_v = 0;
        y_cnt = 0; y_st = 0; y_neg = 0; gain = 16'(gain_v); off = 24'(off_v); hold = hold_v[0];
        freeze = freeze_v[0];
        gear = gear_v[0];
        repeat (2) @(posedge ckl);
        rst_n = 1;
        @(posedge ckl);                   // open loop: presets load
        #1 $display("OPEN fine=%0d integ=%0d", fine, integ);
        @(negedge ckl); en = 1;
        y_neg = y_v < 0; y_cnt = 7'((y_neg ? -y_v : y_v) / 10); y_st = 6'((y_neg ? -y_v : y_v) % 10);
        for (int k = 0; k < ncyc; k++) begin
            @(posedge ckl); #1;
            $display("CYC %0d fine=%0d integ=%0d", k, fine, integ);
        end
        $finish;
    end
endmodule
