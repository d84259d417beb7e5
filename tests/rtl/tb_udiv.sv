//------------------------------------------------------------------------------
// tb_udiv.sv  Unit bench of conrill_udiv: one division from plusargs
//------------------------------------------------------------------------------
`timescale 1ps/1fs

module tb_udiv;
    logic clk = 0, rst_n = 0, start = 0, busy, done;
    logic [39:0] num, quo;
    logic [23:0] den;
    longint n_v, d_v;
    int e_v;
    int cycles = 0;

    conrill_udiv #(.WN(40), .WD(24)) dut (.clk(clk), .rst_n(rst_n), .start(start), .num(num), .den(den),
                                         .ext(3'(e_v)), .quo(quo), .busy(busy), .done(done));
    always #2000 clk = ~clk;

    initial begin
        if (!$value$plusargs("num=%d", n_v)) n_v = 0;
        if (!$value$plusargs("den=%d", d_v)) d_v = 1;
        if (!$value$plusargs("ext=%d", e_v)) e_v = 0;
        num = 40'(n_v); den = 24'(d_v);
        #1 rst_n = 0;
        #5000 rst_n = 1;
        @(negedge clk) start = 1;
        @(negedge clk) start = 0;
        while (!done && cycles < 100) begin @(negedge clk); cycles++; end
        $display("QUO %0d CYCLES %0d", quo, cycles);
        $finish;
    end
endmodule
