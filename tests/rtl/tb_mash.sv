//------------------------------------------------------------------------------
// tb_mash.sv  Unit bench of conrill_mash
//------------------------------------------------------------------------------
`timescale 1ps/1fs

module tb_mash;
    logic clk = 0, rst_n = 0, en = 0;
    logic [4:0] n_int;
    logic [19:0] frac;
    logic [4:0] r;
    logic signed [20:0] eps_acc;
    int nint_v, frac_v, ncyc;
    longint sum_r, acc_err;   // sum of r; sum of (r - N) in 2^-20 units
    int rmin, rmax, bad_eps, bad_range;

    conrill_mash dut (.clk(clk), .rst_n(rst_n), .en(en), .n_int(n_int), .frac(frac), .r(r), .eps_acc(eps_acc));

    always #2000 clk = ~clk;

    initial begin
        if (!$value$plusargs("nint=%d", nint_v)) nint_v = 23;
        if (!$value$plusargs("frac=%d", frac_v)) frac_v = 786432;
        if (!$value$plusargs("ncyc=%d", ncyc)) ncyc = 4096;
        n_int = 5'(nint_v); frac = 20'(frac_v);
        sum_r = 0; acc_err = 0; rmin = 99; rmax = 0; bad_eps = 0; bad_range = 0;
        repeat (3) @(posedge clk);
        rst_n = 1;
        repeat (2) @(posedge clk);
        if (r != n_int || eps_acc != 0) $display("HELD_WRONG r=%0d eps=%0d", r, eps_acc);
        @(posedge clk) #1 en = 1;            // as the sequencer's: after a rising edge
        for (int k = 0; k < ncyc; k++) begin
            @(posedge clk); #1;
            if ($test$plusargs("trace")) $display("STEP %0d %0d", r, eps_acc);
            sum_r += r;
            acc_err += (longint'(r) <<< 20) - ((longint'(nint_v) <<< 20) + frac_v);
            if (r < rmin) rmin = r;
            if (r > rmax) rmax = r;
            if (r < nint_v - 1 || r > nint_v + 2) bad_range++;
            if (longint'(eps_acc) != acc_err) bad_eps++;
            if (longint'(eps_acc) <= -longint'(1 << 20) || longint'(eps_acc) >= longint'(1 << 20)) bad_eps++;
        end
        $display("RESULT ncyc=%0d sum_r=%0d rmin=%0d rmax=%0d bad_range=%0d bad_eps=%0d",
                 ncyc, sum_r, rmin, rmax, bad_range, bad_eps);
        $finish;
    end
endmodule
