//------------------------------------------------------------------------------
// tb_reset.sv  Unknown outputs of conrill_core after reset
//------------------------------------------------------------------------------
`timescale 1ps/1fs

module tb_reset;
    logic        ckl = 1'b0, rst_n, we = 1'b0, div_rt = 1'b0;
    logic [4:0]  addr = '0;
    logic [31:0] wdata = '0;
    logic [20:0] raw = '0;
    logic [9:0]  q = '0;
    logic [31:0] rdata, phi;
    logic [4:0]  r, band;
    logic [7:0]  fine;
    logic [2:0]  trim;
    logic        mmd_rst, cnt_en, tdc_cal, out_en, lock, lol, dco_rel;

    conrill_core dut (.ckl(ckl), .rst_n(rst_n), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
                      .raw(raw), .q(q), .div_rt(div_rt), .r(r), .mmd_rst(mmd_rst), .cnt_en(cnt_en),
                      .band(band), .fine(fine), .trim(trim), .tdc_cal(tdc_cal), .out_en(out_en), .lock(lock),
                      .lol(lol), .dco_rel(dco_rel), .phi(phi));

    function automatic int unknown_bits(input logic [31:0] v, input int width);
        int n = 0;
        for (int i = 0; i < width; i++) if ($isunknown(v[i])) n++;
        return n;
    endfunction

    function automatic int count_all();
        return unknown_bits(rdata, 32) + unknown_bits(phi, 32) + unknown_bits(32'(r), 5) +
               unknown_bits(32'(band), 5) + unknown_bits(32'(fine), 8) + unknown_bits(32'(trim), 3) + unknown_bits(32'(mmd_rst), 1) +
               unknown_bits(32'(cnt_en), 1) + unknown_bits(32'(tdc_cal), 1) + unknown_bits(32'(out_en), 1) +
               unknown_bits(32'(lock), 1) + unknown_bits(32'(lol), 1) + unknown_bits(32'(dco_rel), 1);
    endfunction

    always #2000 ckl = ~ckl;

    int during, after;
    initial begin
        #1 rst_n = 1'b0;                     // an edge: the flops reset asynchronously
        #999;
        during = count_all();
        #9000 rst_n = 1'b1;
        #16000;
        after = count_all();
        for (int a = 0; a < 32; a++) begin
            addr = 5'(a);
            #10 after += unknown_bits(rdata, 32);
        end
        $display("unknown_during_reset = %0d", during);
        $display("unknown_outputs = %0d", during + after);
        $finish;
    end
endmodule
