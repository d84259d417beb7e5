//------------------------------------------------------------------------------
// model_tb_mash.sv  Prints the MASH's ratio and eps_acc each cycle
//------------------------------------------------------------------------------
`timescale 1ps/1fs

module model_tb_mash;
    logic clk = 0, rst_n = 0, en = 0;
    logic [4:0] n_int;
    logic [19:0] frac;
    logic [4:0] r;
    logic signed [20:0] eps_acc;
    int nint_v, frac_v, ncyc;

    conrill_mash dut (.clk(clk), .rst_n(rst_n), .en(en), .n_int(n_int), .frac(frac), .r(r), .eps_acc(eps_acc));

    always #2000 clk = ~clk;

    initial begin
        if (!$value$plusargs("nint=%d", nint_v)) nint_v = 20;
        if (!$value$plusargs("frac=%d", frac_v)) frac_v = 1024;
        if (!$value$plusargs("ncyc=%d", ncyc)) ncyc = 256;
        n_int = 5'(nint_v);
        frac = 20'(frac_v);
        repeat (3) @(posedge clk);
        rst_n = 1;
        repeat (2) @(posedge clk);
        @(negedge clk) en = 1;
        for (int k = 0; k < ncyc; k++) begin
            @(posedge clk); #1;
            $display("STEP %0d %0d", r, eps_acc);
        end
        $finish;
    end
endmodule
